"""The library's specification as data (spec/library.toml): its cells,
corners, figure targets, use-case acceptances and fault drills.

`load` reads and checks the file whole before anything uses it: every entry
names its section of the specification in words, no key is unknown, a
target carries a unit its measure allows, a cell named by a target or drill
is a cell of the specification. A malformed file is a SpecError naming the
file and the entry's key; nothing is written from it.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import paths
from .errors import DistemError

SPEC = paths.REPO / "spec" / "library.toml"


class SpecError(DistemError):
    """The specification file is malformed; the message names file and key."""


RELEASES = ("first", "later")
KINDS = ("combinational", "flop", "latch")

# measure -> (the units its limit may be given in, the keys that give the limit)
TARGET_MEASURES: dict[str, tuple[tuple[str, ...], tuple[str, ...]]] = {
    "area": (("sites", "x kit peer"), ("max",)),
    "delay_ratio": (("x kit peer",), ("max",)),
    "energy_ratio": (("x kit peer",), ("max",)),
    "vmin": (("V",), ("max",)),
    "window": (("% of period",), ("min",)),
    "slew_reach": (("%",), ("min",)),
    "signoff_s": (("s",), ("max",)),
    "char_s": (("s",), ("max",)),
    "bounds": (("um",), ("span",)),
    "ci_minutes": (("min",), ("max",)),
    "proof_sites": (("sites",), ("max",)),
    "generator_s": (("s",), ("max",)),
    "block_hd_corner": (("corner",), ("want",)),
    "block_hd_slew": (("violations",), ("max",)),
    "block_rc_corners": (("corner",), ("want",)),
    "block_derate": (("source",), ("want",)),
    "block_clk_slew": (("ns",), ()),
    "block_free_placement": (("placement",), ()),
    "lef_contacts": (("layer",), ()),
}
# Measures read at a corner, and those of one cell.
PER_CORNER = {"delay_ratio", "energy_ratio", "vmin", "window", "slew_reach"}
PER_CELL = {"area", "delay_ratio", "energy_ratio", "vmin", "window", "slew_reach", "signoff_s", "char_s", "bounds",
            "block_clk_slew"}
ACCEPTANCE_MEASURES = ("signed_off", "window_test", "report", "liberty_arcs", "block_design")

_KEYS = {
    "library": {"name", "version", "section"},
    "cell": {"key", "function", "drive", "kind", "clock", "kit_peer", "central", "release", "section"},
    "corner": {"name", "release", "section"},
    "target": {"measure", "cell", "proof", "corner", "max", "min", "want", "span", "unit", "release",
               "section"},
    "acceptance": {"measure", "cells", "corners", "path", "design", "what", "release", "section"},
    "drill": {"name", "cell", "what", "release", "section"},
}
_CORNER_RE = re.compile(r"^(tt|ss|ff|sf|fs)_(n\d{2}|\d{3})C_(\d)v(\d{2})$")


@dataclass(frozen=True)
class Entry:
    kind: str            # cell, corner, target, acceptance, drill
    index: int           # its place among the file's entries of that kind (0-based)
    data: dict = field(hash=False, compare=False)

    @property
    def section(self) -> str:
        return self.data["section"]

    @property
    def release(self) -> str:
        return self.data.get("release", "first")

    def get(self, key: str, default=None):
        return self.data.get(key, default)


@dataclass(frozen=True)
class Spec:
    path: Path
    library: dict
    cells: tuple[Entry, ...]
    corners: tuple[Entry, ...]
    targets: tuple[Entry, ...]
    acceptances: tuple[Entry, ...]
    drills: tuple[Entry, ...]

    def cell(self, key: str) -> Entry:
        for c in self.cells:
            if c.data["key"] == key:
                return c
        raise SpecError(f"{self.path}: no [[cell]] with key '{key}'")

    def first_cells(self) -> list[Entry]:
        return [c for c in self.cells if c.release == "first"]

    def first_corners(self) -> list[str]:
        return [c.data["name"] for c in self.corners if c.release == "first"]

    def central(self) -> list[str]:
        return [c.data["key"] for c in self.first_cells() if c.data["central"]]

    def cell_targets(self, key: str) -> list[Entry]:
        """The targets that bind cell `key`: its own, and each "*" one no own
        target of the same measure and corner replaces."""
        own = [t for t in self.targets if t.get("cell") == key and t.data["measure"] in PER_CELL]
        have = {(t.data["measure"], t.get("corner")) for t in own}
        star = [t for t in self.targets if t.get("cell") == "*" and t.data["measure"] in PER_CELL
                and (t.data["measure"], t.get("corner")) not in have]
        return own + star if key in {c.data["key"] for c in self.first_cells()} else own

    def limit(self, key: str, measure: str, corner: str | None = None) -> float | None:
        """The max (or min) of `measure` for cell `key` at `corner`, or None."""
        for t in self.cell_targets(key):
            if t.data["measure"] == measure and t.get("corner") == corner:
                return t.get("max", t.get("min"))
        return None


def _where(path: Path, kind: str, i: int, data: dict) -> str:
    name = data.get("key") or data.get("name") or data.get("measure") or "?"
    extra = "".join(f" {data[k]}" for k in ("cell", "proof", "corner") if isinstance(data.get(k), str))
    return f"{path}: [[{kind}]] {i + 1} ({name}{extra})"


def _fail(path: Path, kind: str, i: int, data: dict, msg: str):
    raise SpecError(f"{_where(path, kind, i, data)}: {msg}")


def _check_common(path: Path, kind: str, i: int, d: dict):
    unknown = sorted(set(d) - _KEYS[kind])
    if unknown:
        _fail(path, kind, i, d, f"unknown key '{unknown[0]}' (known: {', '.join(sorted(_KEYS[kind]))})")
    sec = d.get("section")
    if not isinstance(sec, str) or not sec.strip():
        _fail(path, kind, i, d, "'section' is missing: every entry names its section of the specification")
    if re.search(r"#\d", sec):
        _fail(path, kind, i, d, f"section '{sec}' must be the specification's words, not a number")
    if d.get("release", "first") not in RELEASES:
        _fail(path, kind, i, d, f"release '{d['release']}' is not one of {', '.join(RELEASES)}")


def _need(path, kind, i, d, key, typ, what):
    if key not in d:
        _fail(path, kind, i, d, f"'{key}' is missing")
    if not isinstance(d[key], typ) or isinstance(d[key], bool) and typ is not bool:
        _fail(path, kind, i, d, f"'{key}' must be {what}")


def _check_cell(path, i, d):
    for key, typ, what in (("key", str, "a cell key"), ("function", str, "text"),
                           ("drive", int, "an integer"), ("kind", str, "text"),
                           ("kit_peer", str, "a kit cell name"), ("central", bool, "true or false")):
        _need(path, "cell", i, d, key, typ, what)
    if not re.fullmatch(r"[a-z0-9]+(?:_[a-z0-9]+)*_\d+", d["key"]):
        _fail(path, "cell", i, d, f"key '{d['key']}' is not <func>_<drive>")
    if not d["key"].endswith(f"_{d['drive']}"):
        _fail(path, "cell", i, d, f"drive {d['drive']} is not the drive its key '{d['key']}' names")
    if d["kind"] not in KINDS:
        _fail(path, "cell", i, d, f"kind '{d['kind']}' is not one of {', '.join(KINDS)}")
    if (d["kind"] != "combinational") != ("clock" in d):
        _fail(path, "cell", i, d, "a sequential cell names its clock, a combinational one none")
    if not d["kit_peer"].startswith("sky130_fd_sc_hd__"):
        _fail(path, "cell", i, d, f"kit_peer '{d['kit_peer']}' is not a sky130_fd_sc_hd cell name")


def _check_corner(path, i, d):
    _need(path, "corner", i, d, "name", str, "a corner name")
    if not _CORNER_RE.match(d["name"]):
        _fail(path, "corner", i, d, f"name '{d['name']}' is not named like the kit's corners (tt_025C_0v50)")


def _number(path, kind, i, d, key):
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        _fail(path, kind, i, d, f"'{key}' must be a number")


def _check_target(path, i, d, cell_keys: set[str], corners: set[str]):
    _need(path, "target", i, d, "measure", str, "a measure name")
    m = d["measure"]
    if m not in TARGET_MEASURES:
        _fail(path, "target", i, d, f"unknown measure '{m}' (known: {', '.join(sorted(TARGET_MEASURES))})")
    units, limits = TARGET_MEASURES[m]
    if "unit" not in d:
        _fail(path, "target", i, d, f"'unit' is missing: the limit's unit ({' or '.join(units)})")
    if d["unit"] not in units:
        _fail(path, "target", i, d, f"unit '{d['unit']}' is not one {m} is given in ({' or '.join(units)})")
    given = [k for k in ("max", "min", "want", "span") if k in d]
    if sorted(given) != sorted(limits):
        _fail(path, "target", i, d, f"{m} is limited by {' and '.join(limits) or 'nothing but its measure'}"
              f", not {', '.join(given) or 'nothing'}")
    for k in ("max", "min"):
        if k in d:
            _number(path, "target", i, d, k)
    if m in PER_CELL:
        if "cell" not in d:
            _fail(path, "target", i, d, f"'cell' is missing: {m} is a figure of a cell")
        if d["cell"] != "*" and d["cell"] not in cell_keys:
            _fail(path, "target", i, d, f"cell '{d['cell']}' is not a [[cell]] of the specification")
    elif m in ("proof_sites",) or (m == "generator_s" and "cell" not in d):
        _need(path, "target", i, d, "proof", str, "a proof case name")
    if m in PER_CORNER:
        if "corner" not in d:
            _fail(path, "target", i, d, f"'corner' is missing: {m} is read at a corner")
    if "corner" in d and d["corner"] not in corners:
        _fail(path, "target", i, d, f"corner '{d['corner']}' is not a [[corner]] of the specification")
    if m == "bounds":
        span = d["span"]
        if not isinstance(span, dict) or not span or not all(
                isinstance(v, list) and len(v) == 2 and all(isinstance(x, (int, float)) for x in v)
                and v[0] <= v[1] for v in span.values()):
            _fail(path, "target", i, d, "'span' must map width keys to [low, high] in um")


def _check_acceptance(path, i, d, cell_keys, corners):
    for key, typ, what in (("measure", str, "a measure name"), ("what", str, "text")):
        _need(path, "acceptance", i, d, key, typ, what)
    m = d["measure"]
    if m not in ACCEPTANCE_MEASURES:
        _fail(path, "acceptance", i, d, f"unknown measure '{m}' (known: {', '.join(ACCEPTANCE_MEASURES)})")
    if m in ("signed_off", "window_test", "liberty_arcs"):
        cs = d.get("cells")
        if cs != "central" and not (isinstance(cs, list) and cs and all(c in cell_keys for c in cs)):
            _fail(path, "acceptance", i, d, "'cells' must be \"central\" or a list of the specification's cells")
    if m == "signed_off":
        cs = d.get("corners")
        if not (isinstance(cs, list) and cs and all(c in corners for c in cs)):
            _fail(path, "acceptance", i, d, "'corners' must list corners of the specification")
    if m == "report":
        _need(path, "acceptance", i, d, "path", str, "a path in the repository")
    if m == "block_design":
        _need(path, "acceptance", i, d, "design", str, "a design name under flow/")


def _check_drill(path, i, d, cell_keys):
    for key, typ, what in (("name", str, "a drill name"), ("cell", str, "a cell key"), ("what", str, "text")):
        _need(path, "drill", i, d, key, typ, what)
    if d["cell"] not in cell_keys:
        _fail(path, "drill", i, d, f"cell '{d['cell']}' is not a [[cell]] of the specification")


def load(path: Path | None = None) -> Spec:
    """The specification at `path` (default spec/library.toml), checked whole."""
    path = Path(path) if path is not None else SPEC
    try:
        raw = tomllib.loads(path.read_text())
    except OSError as exc:
        raise SpecError(f"{path}: cannot be read ({exc.strerror})") from exc
    except tomllib.TOMLDecodeError as exc:
        raise SpecError(f"{path}: not TOML: {exc}") from exc
    unknown = sorted(set(raw) - set(_KEYS))
    if unknown:
        raise SpecError(f"{path}: unknown table '{unknown[0]}' (known: {', '.join(sorted(_KEYS))})")
    lib = raw.get("library")
    if not isinstance(lib, dict):
        raise SpecError(f"{path}: [library] is missing")
    for k in sorted(set(lib) - _KEYS["library"]):
        raise SpecError(f"{path}: [library]: unknown key '{k}'")
    for k in ("name", "version", "section"):
        if not isinstance(lib.get(k), str) or not lib[k]:
            raise SpecError(f"{path}: [library]: '{k}' is missing")
    lists = {}
    for kind in ("cell", "corner", "target", "acceptance", "drill"):
        items = raw.get(kind, [])
        if not isinstance(items, list) or not all(isinstance(x, dict) for x in items):
            raise SpecError(f"{path}: '{kind}' must be an array of tables ([[{kind}]])")
        for i, d in enumerate(items):
            _check_common(path, kind, i, d)
        lists[kind] = items
    for i, d in enumerate(lists["cell"]):
        _check_cell(path, i, d)
    keys = [d["key"] for d in lists["cell"]]
    for k in keys:
        if keys.count(k) > 1:
            raise SpecError(f"{path}: [[cell]] key '{k}' is given {keys.count(k)} times")
    for i, d in enumerate(lists["corner"]):
        _check_corner(path, i, d)
    corners = {d["name"] for d in lists["corner"]}
    for i, d in enumerate(lists["target"]):
        _check_target(path, i, d, set(keys), corners)
    for i, d in enumerate(lists["acceptance"]):
        _check_acceptance(path, i, d, set(keys), corners)
    for i, d in enumerate(lists["drill"]):
        _check_drill(path, i, d, set(keys))

    def entries(kind):
        return tuple(Entry(kind, i, d) for i, d in enumerate(lists[kind]))
    return Spec(path, lib, entries("cell"), entries("corner"), entries("target"), entries("acceptance"),
                entries("drill"))
