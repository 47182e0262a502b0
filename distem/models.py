"""Device models trimmed to the devices the benches use, generated from the kit's own.

Loading $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice costs ngspice about
6 s a process, almost all of it the thousands of model cards of devices no bench
here places (20 V, ESD, RF, SONOS ...). `model_file(section)` flattens one section
of that library (every `.include` and nested `.lib` read in place, comments
dropped), keeps every `.param` and `.option` statement in its order, and keeps
only the `.subckt` and `.model` definitions that DEVICES reach (with whatever
those definitions name in turn). The result is written under build/models/,
named by a hash of the content of every file the section reads, the device list
and this module's FORMAT: a changed kit file gives a new name, so a stale copy is
never read.

A deck that places a device outside DEVICES then fails in ngspice, and
distem.spice.run names the device (`unknown_devices`); it is never quietly
modelled by something else.
"""
from __future__ import annotations

import hashlib
import os
import re
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

from . import paths
from .errors import DistemError

# Every device a bench places, and who places it.
DEVICES = (
    "sky130_fd_pr__nfet_01v8_lvt",    # every distem cell's nfet (Magic layer nfetlvt)
    "sky130_fd_pr__pfet_01v8",        # every distem cell's pfet (Magic layer pfet)
    "sky130_fd_pr__nfet_01v8",        # kit hd cells (pre-layout and extracted): inv_2, or4_1, dfxtp_1 ...
    "sky130_fd_pr__pfet_01v8_hvt",    # kit hd cells' pfets
    "sky130_fd_pr__special_nfet_01v8",  # kit hd latches and flops (dfxtp_1, dlxtp_1): feedback pass devices
)

# Bump when the trimming itself changes (the name of every generated file changes with it).
FORMAT = 1

_INCLUDE = re.compile(r"""^\.inc(?:lude)?\s+["']?([^"'\s]+)["']?""", re.I)
_LIB = re.compile(r"""^\.lib\s+["']?([^"'\s]+)["']?\s+(\S+)""", re.I)
_WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")


@dataclass
class _Stmt:
    text: str        # the statement's lines, continuation lines included, comments dropped
    head: str        # its first word, lower case ('.param', '.subckt', 'xname' ...)
    name: str        # for .subckt/.model: the defined name, lower case; else ''


def _statements(path: Path, files: list[Path]) -> list[str]:
    """Logical statements of one file (a line plus its '+' continuations; full-line
    comments and blank lines dropped). Appends the file to `files` (for the hash)."""
    if not path.is_file():
        raise DistemError(f"model file {path} (read by the kit's model library) does not exist")
    files.append(path)
    out: list[list[str]] = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.rstrip()
        s = line.lstrip()
        if not s or s[0] == "*":
            continue
        if s[0] == "+":
            if not out:
                raise DistemError(f"{path}: continuation line before any statement: {s[:60]}")
            out[-1].append(line)
        else:
            out.append([line])
    return ["\n".join(x) for x in out]


def _section(path: Path, section: str, files: list[Path], depth: int = 0) -> list[str]:
    """Statements of `.lib section` in `path`, includes expanded."""
    stmts = _statements(path, files)
    inside, found, body = False, False, []
    for st in stmts:
        first = st.split()[0].lower()
        words = st.split()
        if first == ".lib" and len(words) == 2:              # a section header
            inside = words[1].lower() == section.lower()
            found |= inside
        elif first == ".endl":
            inside = False
        elif inside:
            body.append(st)
    if not found:
        raise DistemError(f"{path}: no section '.lib {section}'")
    return _expand(body, path.parent, files, depth + 1)


def _expand(stmts: list[str], folder: Path, files: list[Path], depth: int) -> list[str]:
    if depth > 20:
        raise DistemError(f"model includes nested deeper than 20 under {folder}")
    out = []
    for st in stmts:
        m_inc, m_lib = _INCLUDE.match(st.lstrip()), _LIB.match(st.lstrip())
        if m_inc:
            p = (folder / m_inc.group(1)).resolve()
            out += _expand(_statements(p, files), p.parent, files, depth + 1)
        elif m_lib:
            out += _section((folder / m_lib.group(1)).resolve(), m_lib.group(2), files, depth + 1)
        else:
            out.append(st)
    return out


def _blocks(stmts: list[str]) -> list[_Stmt]:
    """Top-level statements, each .subckt ... .ends block as one."""
    out: list[_Stmt] = []
    depth, cur = 0, []
    for st in stmts:
        words = st.split()
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        if depth:
            cur.append(st)
            if head == ".ends":
                depth -= 1
                if depth == 0:
                    first = cur[0].split()
                    out.append(_Stmt("\n".join(cur), ".subckt", first[1].lower()))
                    cur = []
            continue
        if head == ".ends":
            raise DistemError(f"model library: '.ends' without '.subckt': {st[:60]}")
        name = words[1].lower() if head == ".model" and len(words) > 1 else ""
        out.append(_Stmt(st, head, name))
    if depth:
        raise DistemError(f"model library: '.subckt' without '.ends': {cur[0][:60]}")
    return out


def _reached(blocks: list[_Stmt], devices: tuple[str, ...], where: str) -> set[int]:
    """Indices of the .subckt/.model definitions the devices reach, transitively.
    A model referred to as `name` also reaches its bins `name.0`, `name.1` ..."""
    defs: dict[str, list[int]] = {}
    for i, b in enumerate(blocks):
        if b.name:
            defs.setdefault(b.name, []).append(i)
            base = re.sub(r"\.\d+$", "", b.name)
            if base != b.name:
                defs.setdefault(base, []).append(i)
    missing = [d for d in devices if d.lower() not in defs]
    if missing:
        raise DistemError(f"{where}: device(s) {', '.join(missing)} not defined in the kit's model library")
    keep: set[int] = set()
    todo = [d.lower() for d in devices]
    while todo:
        for i in defs.get(todo.pop(), []):
            if i in keep:
                continue
            keep.add(i)
            for w in _WORD.findall(blocks[i].text.split("\n", 1)[-1] if blocks[i].head == ".subckt"
                                   else blocks[i].text):
                w = w.lower()
                if w in defs and w != blocks[i].name:
                    todo.append(w)
    return keep


def trim(source: Path, section: str, devices: tuple[str, ...] = DEVICES,
         folder: Path | None = None) -> Path:
    """The trimmed copy of `.lib source section` (made if missing): build/models/ by default."""
    return _trim(source, section, devices, folder)[0]


def _trim(source: Path, section: str, devices: tuple[str, ...],
          folder: Path | None) -> tuple[Path, list[Path]]:
    files: list[Path] = []
    stmts = _section(Path(source).resolve(), section, files)
    key = hashlib.sha256(f"format {FORMAT}\nsection {section}\ndevices {' '.join(devices)}\n".encode())
    for f in files:
        key.update(f.read_bytes())
    digest = key.hexdigest()[:16]
    folder = folder or paths.run_dir("models")
    out = folder / f"{Path(source).stem}.{section}.{digest}.spice"
    if out.is_file():
        return out, files
    blocks = _blocks(stmts)
    where = f"{paths.portable(source)} section {section}"
    keep = _reached(blocks, devices, where)
    kept = [b.text for i, b in enumerate(blocks) if not b.name or i in keep]
    header = [f"* Generated by distem.models from {where}: the section flattened, every .param and",
              f"* .option kept, .subckt/.model definitions only those reached from: {' '.join(devices)}.",
              f"* Key (sha256 of the {len(files)} files read, the device list, format {FORMAT}): {digest}"]
    folder.mkdir(parents=True, exist_ok=True)
    # Written whole then renamed: parallel runs may make the same file at once.
    fd, tmp = tempfile.mkstemp(dir=folder, suffix=".tmp")
    with os.fdopen(fd, "w") as fh:
        fh.write("\n".join(header + kept) + "\n")
    os.chmod(tmp, 0o644)
    os.replace(tmp, out)
    return out, files


_MADE: dict[tuple[str, str], tuple[Path, tuple, list[Path]]] = {}
_MADE_LOCK = threading.Lock()


def _stamp(files: list[Path]) -> tuple:
    return tuple((str(f), f.stat().st_mtime_ns, f.stat().st_size) for f in files)


def model_file(section: str) -> Path:
    """The trimmed copy of the kit's combined library, section `section` (tt, ss, ff ...).
    Within a process the flattening is redone only when a file it read has changed."""
    source = paths.spice_models()
    key = (str(source), section)
    with _MADE_LOCK:
        made = _MADE.get(key)
        try:
            if made and made[0].is_file() and _stamp(made[2]) == made[1]:
                return made[0]
        except OSError:
            pass
        out, files = _trim(source, section, DEVICES, None)
        _MADE[key] = (out, _stamp(files), files)
        return out


_UNKNOWN_SUBCKT = re.compile(r"unknown subckt:\s*(.*)$", re.I | re.M)
_UNKNOWN_MODEL = re.compile(r"can't find model '([^']+)'", re.I)


def unknown_devices(out: str) -> list[str]:
    """Device names ngspice's output says it has no definition for: the subcircuit
    of an `unknown subckt` instance line (its last word that is not a parameter),
    or the model of a `can't find model` warning."""
    found: list[str] = []
    for m in _UNKNOWN_SUBCKT.finditer(out):
        words = [w for w in m.group(1).split() if "=" not in w]
        if len(words) < 2:
            continue
        # inside a subcircuit ngspice prefixes the names with the instance path ('x1.')
        prefix = words[0].rsplit(".", 1)[0] + "." if "." in words[0] else ""
        name = words[-1][len(prefix):] if prefix and words[-1].startswith(prefix) else words[-1]
        if name not in found:
            found.append(name)
    for m in _UNKNOWN_MODEL.finditer(out):
        if m.group(1) not in found:
            found.append(m.group(1))
    return found
