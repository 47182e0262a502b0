"""LEF checks: the committed LEF equals the regenerated one, and every pin
rectangle of the LEF lies on drawn geometry of the GDS.

The LEF parser here reads only what the checks need (MACRO, ORIGIN, SIZE,
PIN, PORT, LAYER, RECT) and fails loudly on port geometry it does not
understand, rather than skipping it.
"""
from __future__ import annotations

import difflib
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import paths
from .artifacts import Run
from .errors import DistemError
from .klayout_drc import run_klayout_python
from .result import StepResult


@dataclass
class Pin:
    name: str
    rects: list[tuple[str, float, float, float, float]] = field(default_factory=list)  # layer, x1 y1 x2 y2


@dataclass
class Macro:
    name: str
    size: tuple[float, float] | None = None
    origin: tuple[float, float] = (0.0, 0.0)
    pins: dict[str, Pin] = field(default_factory=dict)


# ---------------------------------------------------------------- parsing

def _tokens(text: str) -> list[str]:
    out = []
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        out.extend(line.replace(";", " ; ").split())
    return out


class _Stream:
    def __init__(self, toks: list[str], path: Path):
        self.t, self.i, self.path = toks, 0, path

    def peek(self) -> str | None:
        return self.t[self.i] if self.i < len(self.t) else None

    def next(self) -> str:
        if self.i >= len(self.t):
            raise DistemError(f"{self.path}: LEF ends inside a block")
        tok = self.t[self.i]
        self.i += 1
        return tok

    def to_semicolon(self) -> list[str]:
        words = []
        while (tok := self.next()) != ";":
            words.append(tok)
        return words

    def num(self, where: str) -> float:
        tok = self.next()
        try:
            return float(tok)
        except ValueError:
            raise DistemError(f"{self.path}: expected a number in {where}, got '{tok}'") from None


def _skip_block(s: _Stream, end_name: str) -> None:
    while True:
        tok = s.next()
        if tok == "END" and s.peek() == end_name:
            s.next()
            return


def _parse_port(s: _Stream, pin: Pin, macro: str) -> None:
    layer = None
    while True:
        tok = s.next()
        if tok == "END":
            return
        if tok == "LAYER":
            layer = s.to_semicolon()[0]
        elif tok == "RECT":
            words = s.to_semicolon()
            if words[:1] == ["MASK"]:
                words = words[2:]
            if len(words) != 4 or layer is None:
                raise DistemError(f"{s.path}: bad RECT in {macro}/{pin.name}: {' '.join(words)}")
            try:
                x1, y1, x2, y2 = map(float, words)
            except ValueError:
                raise DistemError(f"{s.path}: bad RECT in {macro}/{pin.name}: {' '.join(words)}") from None
            pin.rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        elif tok in ("CLASS",):
            s.to_semicolon()
        else:
            # POLYGON, PATH, VIA ...: a pin shape this checker cannot test.
            raise DistemError(f"{s.path}: {macro}/{pin.name}: port statement '{tok}' is not supported")


def _parse_pin(s: _Stream, name: str, macro: str) -> Pin:
    pin = Pin(name)
    while True:
        tok = s.next()
        if tok == "END":
            end = s.next()
            if end != name:
                raise DistemError(f"{s.path}: PIN {name} of {macro} closed by 'END {end}'")
            return pin
        if tok == "PORT":
            _parse_port(s, pin, macro)
        else:
            s.to_semicolon()


def _parse_macro(s: _Stream, name: str) -> Macro:
    m = Macro(name)
    while True:
        tok = s.next()
        if tok == "END":
            end = s.next()
            if end != name:
                raise DistemError(f"{s.path}: MACRO {name} closed by 'END {end}'")
            return m
        if tok == "SIZE":
            w = s.num(f"SIZE of {name}")
            if s.next() != "BY":
                raise DistemError(f"{s.path}: SIZE of {name} lacks BY")
            h = s.num(f"SIZE of {name}")
            s.to_semicolon()
            m.size = (w, h)
        elif tok == "ORIGIN":
            m.origin = (s.num(f"ORIGIN of {name}"), s.num(f"ORIGIN of {name}"))
            s.to_semicolon()
        elif tok == "PIN":
            pname = s.next()
            m.pins[pname] = _parse_pin(s, pname, name)
        elif tok == "OBS":
            while True:
                t = s.next()
                if t == "END":
                    break
                if t != ";":
                    s.to_semicolon()
        else:
            s.to_semicolon()


def parse_lef(lef: Path) -> dict[str, Macro]:
    """Every MACRO of a LEF file, by name."""
    lef = Path(lef)
    if not lef.is_file():
        raise DistemError(f"LEF file {lef} does not exist")
    s = _Stream(_tokens(lef.read_text()), lef)
    macros: dict[str, Macro] = {}
    while (tok := s.peek()) is not None:
        s.next()
        if tok == "MACRO":
            name = s.next()
            macros[name] = _parse_macro(s, name)
        elif tok in ("PROPERTYDEFINITIONS", "UNITS"):
            _skip_block(s, tok)
        elif tok in ("SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"):
            _skip_block(s, s.next())    # tech LEF blocks: END <name>
        elif tok == "END":
            s.next()          # END LIBRARY
        else:
            s.to_semicolon()
    return macros


def macro(lef: Path, name: str) -> Macro:
    """One macro of a LEF, or DistemError naming the file and the macro."""
    macros = parse_lef(lef)
    if name not in macros:
        raise DistemError(f"{lef}: LEF has no MACRO {name} (has: {', '.join(sorted(macros)[:5]) or 'none'})")
    return macros[name]


# ---------------------------------------------------------------- equality

def _normalised(text: str) -> list[str]:
    out = []
    for line in text.splitlines():
        if line.lstrip().startswith("#"):
            continue          # provenance header and comments
        words = line.split()
        if words:
            out.append(" ".join(words))
    return out


def compare_lef(committed: Path, regenerated: Path) -> tuple[bool, str]:
    """(equal, unified diff) after dropping '#' lines and normalising whitespace."""
    for p in (committed, regenerated):
        if not Path(p).is_file():
            raise DistemError(f"LEF file {p} does not exist")
    a = _normalised(Path(committed).read_text())
    b = _normalised(Path(regenerated).read_text())
    if not a:
        raise DistemError(f"LEF file {committed} is empty")
    diff = "\n".join(difflib.unified_diff(a, b, str(committed), str(regenerated), lineterm=""))
    return a == b, diff


# ---------------------------------------------------------------- pins on geometry

def lef_layer_map() -> dict[str, tuple[int, int]]:
    """LEF layer name -> GDS (layer, datatype) of its drawing purpose.

    Read from the kit's KLayout layer properties ("li1.drawing - 67/20").
    """
    lyp = paths.sky130a() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not lyp.is_file():
        raise DistemError(f"kit layer properties {lyp} are missing")
    found = re.findall(r"<name>\s*([A-Za-z0-9_]+)\.drawing\s*-\s*(\d+)/(\d+)\s*</name>", lyp.read_text())
    if not found:
        raise DistemError(f"{lyp}: no '<layer>.drawing - L/D' names found")
    return {n: (int(l), int(d)) for n, l, d in found}


# Runs under $PYTHON_EXE. sky130 draws no p-well in a standard cell (64/44
# is absent from the kit's hd cells and from Magic's output): the p-well is
# the substrate outside the n-well. So a pwell pin is tested against 64/44
# if the cell has any, else against (extent of all drawn shapes) - nwell.
_PINS_SCRIPT = r'''
import json, sys
import klayout.db as db
args = json.load(open(sys.argv[1]))
ly = db.Layout()
ly.read(args["gds"])
if not ly.has_cell(args["cell"]):
    sys.exit("no cell %s in %s" % (args["cell"], args["gds"]))
top = ly.cell(args["cell"])
dbu = ly.dbu
def region(l, d):
    li = ly.find_layer(l, d)
    r = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
    return r.merged()
cache = {}
def drawn(key):
    if key not in cache:
        l, d = key
        r = region(l, d)
        if key == tuple(args["pwell"]) and r.is_empty():
            ext = db.Region(top.bbox())
            r = ext - region(*args["nwell"])
        cache[key] = r
    return cache[key]
out = []
for pin, layer, l, d, x1, y1, x2, y2 in args["rects"]:
    box = db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))
    rest = db.Region(box) - drawn((l, d))
    out.append(rest.area() * dbu * dbu)
json.dump({"uncovered_um2": out}, open(sys.argv[2], "w"))
'''


def pins_on_geometry(lef: Path, gds: Path, cell: str, root: Path | None = None) -> list[str]:
    """Problems with the pins of MACRO `cell`: each PORT RECT must be fully
    covered by the same layer's drawn shapes of GDS cell `cell` (flattened).
    Empty list = every pin rectangle sits on geometry."""
    m = macro(lef, cell)
    gds = Path(gds)
    if not gds.is_file():
        raise DistemError(f"GDS file {gds} does not exist")
    lmap = lef_layer_map()
    problems, rects = [], []
    if not m.pins:
        problems.append(f"{cell}: MACRO has no PIN")
    for pin in m.pins.values():
        if not pin.rects:
            problems.append(f"{cell}/{pin.name}: pin has no PORT RECT")
        for layer, x1, y1, x2, y2 in pin.rects:
            if layer not in lmap:
                raise DistemError(f"{lef}: {cell}/{pin.name}: LEF layer '{layer}' has no drawing layer in the kit map")
            # LEF geometry is in the cell's own coordinates; ORIGIN only says
            # how to shift it for placement (LEF 5.8 reference; the kit's
            # sky130_fd_pr LEF has ORIGIN 0.44 with shapes at x = -0.44).
            rects.append([pin.name, layer, *lmap[layer], x1, y1, x2, y2])
    if rects:
        folder = (Path(root) if root is not None else paths.BUILD / "lef_check") / cell
        res = run_klayout_python(_PINS_SCRIPT, {"gds": str(gds.resolve()), "cell": cell, "rects": rects,
                                                "pwell": lmap["pwell"], "nwell": lmap["nwell"]},
                                 folder, "pins_on_geometry")
        for r, area in zip(rects, res["uncovered_um2"]):
            if area > 0:
                problems.append(f"{cell}/{r[0]}: {r[1]} RECT {r[4]:.3f} {r[5]:.3f} {r[6]:.3f} {r[7]:.3f} "
                                f"not on drawn {r[2]}/{r[3]} ({area:.6f} um2 uncovered)")
    return problems


# ---------------------------------------------------------------- steps

def check_equal(committed: Path, regenerated: Path) -> StepResult:
    ok, diff = compare_lef(committed, regenerated)
    n = sum(1 for ln in diff.splitlines() if ln[:1] in "+-" and not ln.startswith(("+++", "---")))
    return StepResult("lef.equal", ok, f"differing lines {n}", diff)


def check_pins(lef: Path, gds: Path, cell: str, root: Path | None = None) -> StepResult:
    problems = pins_on_geometry(lef, gds, cell, root)
    n_rects = sum(len(p.rects) for p in macro(lef, cell).pins.values())
    return StepResult("lef.pins", not problems, f"rects {n_rects} off geometry {len(problems)}",
                      "\n".join(problems))


def check(run: Run) -> list[StepResult]:
    """Steps lef.equal (lib/<name>.lef vs the run's regenerated LEF) and
    lef.pins (the committed LEF's pins on the run's GDS)."""
    committed = paths.LIB / f"{run.cell.name}.lef"
    return [check_equal(committed, run.lef),
            check_pins(committed, run.gds, run.cell.name, run.sub("lef_check"))]
