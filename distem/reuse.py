"""Work done once: a simulation's result kept under build/cache/<kind>/ and
reused by every step that would run the same deck again.

The key is the deck itself: its whole text (sources, supply, `.temp`, options,
measures: the bench) with every `.include` and `.lib` path replaced by the
SHA-256 of that file's content (the netlist, the model section's file). A
change of corner, supply, temperature, model section, netlist or bench
changes the key, so a stale result is never read; the same deck written for
another cell's sign-off, or in another run folder, finds it.

A result is written whole (a temporary file renamed over the key), so a run
that dies midway leaves no half record; a record that does not parse is an
error naming it, never a miss that hides it.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
from contextlib import contextmanager
from pathlib import Path
from typing import Callable, Iterator

from . import paths
from .errors import DistemError

_INCLUDE = re.compile(r"^(\s*\.(?:include|lib)\s+)(\S+)(.*)$", re.I | re.M)


def _file_hash(path: Path) -> str:
    if not path.is_file():
        raise DistemError(f"a deck includes {path}, which does not exist")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def deck_key(text: str, folder: Path) -> str:
    """The SHA-256 of a deck with its included files' paths replaced by their
    contents' hashes (relative paths are read from `folder`, the deck's)."""
    def sub(m: re.Match) -> str:
        p = Path(m.group(2).strip("'\""))
        p = p if p.is_absolute() else folder / p
        return f"{m.group(1)}sha256:{_file_hash(p)}{m.group(3)}"
    return hashlib.sha256(_INCLUDE.sub(sub, text).encode()).hexdigest()


_ROOT: list[Path] = []         # a folder set by `elsewhere`, innermost last


def root() -> Path:
    return _ROOT[-1] if _ROOT else paths.BUILD / "cache"


@contextmanager
def elsewhere(folder: Path) -> Iterator[None]:
    """Keep and look up results in `folder` while the block runs (a benchmark's
    cold run: nothing kept by an earlier run is found)."""
    _ROOT.append(folder)
    try:
        yield
    finally:
        _ROOT.remove(folder)


def get(kind: str, key: str) -> dict | None:
    f = root() / kind / f"{key}.json"
    if not f.is_file():
        return None
    try:
        return json.loads(f.read_text())
    except json.JSONDecodeError as exc:
        raise DistemError(f"{f}: a kept result that does not parse ({exc}); remove it") from None


def put(kind: str, key: str, data: dict) -> None:
    d = root() / kind
    d.mkdir(parents=True, exist_ok=True)
    tmp = d / f".{key}.{os.getpid()}.tmp"
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    tmp.replace(d / f"{key}.json")


def once(kind: str, text: str, folder: Path, compute: Callable[[], dict]) -> dict:
    """The kept result of this deck, or `compute()` run now and kept."""
    key = deck_key(text, folder)
    got = get(kind, key)
    if got is None:
        got = compute()
        put(kind, key, got)
    return got
