"""No kit cell copied: XOR our cell against every sky130_fd_sc_hd cell of the
same size, on diff, poly and met1.

A kit cell is "equal" when all three XORs are empty, compared in cell
coordinates (origin at the lower-left of each cell's placement boundary).
Beyond the plain orientation the candidate is also compared mirrored in X,
in Y and rotated 180 degrees (the hd cells are SYMMETRY X Y, so a mirrored
copy is still a copy); `equal` names the orientation that matched.
The kit is read in place: sizes from its LEF, geometry from its GDS.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import kitcells, paths
from .artifacts import Run
from .errors import DistemError
from .klayout_drc import run_klayout_python
from .lef_check import parse_lef
from .result import StepResult

# (name, GDS layer, datatype): the layers that give a cell away.
XOR_LAYERS = (("diff", 65, 20), ("poly", 66, 20), ("met1", 68, 20))
# Placement boundary: Magic writes prBoundary 235/4, the kit's hd GDS 236/0.
BOUNDARY_LAYERS = ((235, 4), (236, 0))


@dataclass(frozen=True)
class XorResult:
    compared: int                 # same-size kit cells XORed
    names: tuple[str, ...]        # their names
    equal: tuple[str, ...]        # "kitcell:orientation" equal on all three layers


def kit_lef() -> Path:
    return paths.hd_ref() / "lef" / "sky130_fd_sc_hd.lef"


def kit_gds() -> Path:
    return kitcells.library_gds()


_XOR_SCRIPT = r'''
import json, sys
import klayout.db as db
a = json.load(open(sys.argv[1]))

def load(path):
    ly = db.Layout()
    ly.read(path)
    return ly

def boundary(ly, cell):
    for l, d in a["boundary_layers"]:
        li = ly.find_layer(l, d)
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
            if not r.is_empty():
                return r.bbox()
    return None

def regions(ly, cell, origin):
    out = []
    for _, l, d in a["layers"]:
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out.append(r.merged().moved(-origin.left, -origin.bottom))
    return out

cand = load(a["candidate"])
if not cand.has_cell(a["top"]):
    sys.exit("no cell %s in %s" % (a["top"], a["candidate"]))
ctop = cand.cell(a["top"])
cb = boundary(cand, ctop)
if cb is None:
    sys.exit("cell %s of %s has no placement boundary on %s" % (a["top"], a["candidate"], a["boundary_layers"]))
kit = load(a["kit_gds"])
if abs(kit.dbu - cand.dbu) > 1e-12:
    sys.exit("database units differ: candidate %g, kit %g" % (cand.dbu, kit.dbu))
w, h = cb.width(), cb.height()
base = regions(cand, ctop, cb)
# Orientations of the candidate, re-anchored to the boundary at (0,0).
orients = {"r0": db.Trans(db.Trans.R0, 0, 0), "mx": db.Trans(db.Trans.M0, 0, h),
           "my": db.Trans(db.Trans.M90, w, 0), "r180": db.Trans(db.Trans.R180, w, h)}
cands = {o: [r.transformed(t) for r in base] for o, t in orients.items()}
names, equal, errors = [], [], []
for name, (kw, kh) in sorted(a["kit_sizes"].items()):
    if (kw, kh) != (w, h):
        continue
    if not kit.has_cell(name):
        errors.append("kit LEF cell %s has no GDS cell" % name)
        continue
    kc = kit.cell(name)
    kb = boundary(kit, kc)
    if kb is None or (kb.width(), kb.height()) != (kw, kh):
        errors.append("kit cell %s: GDS boundary %s does not match its LEF SIZE" % (name, kb))
        continue
    ref = regions(kit, kc, kb)
    names.append(name)
    for o, rs in cands.items():
        if all((x ^ y).is_empty() for x, y in zip(rs, ref)):
            equal.append(name + ":" + o)
json.dump({"size_dbu": [w, h], "dbu": cand.dbu, "compared": names, "equal": equal, "errors": errors},
          open(sys.argv[2], "w"))
'''


def run(gds: Path, top: str, root: Path | None = None) -> XorResult:
    """XOR cell `top` of `gds` against every same-size hd kit cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise DistemError(f"kit XOR: GDS file {gds} does not exist")
    macros = parse_lef(kit_lef())
    # Sizes in database units (1 nm, as the kit GDS), so equality is exact.
    sizes = {n: [round(m.size[0] * 1000), round(m.size[1] * 1000)]
             for n, m in macros.items() if m.size is not None}
    if not sizes:
        raise DistemError(f"kit XOR: no SIZE read from {kit_lef()}")
    folder = (Path(root) if root is not None else paths.BUILD / "kit_xor") / top
    res = run_klayout_python(_XOR_SCRIPT, {
        "candidate": str(gds.resolve()), "top": top, "kit_gds": str(kit_gds()),
        "kit_sizes": sizes, "layers": [list(x) for x in XOR_LAYERS],
        "boundary_layers": [list(x) for x in BOUNDARY_LAYERS]}, folder, "kit_xor")
    if abs(res["dbu"] - 0.001) > 1e-12:
        raise DistemError(f"kit XOR: {gds} has database unit {res['dbu']} um, the kit 0.001 um")
    if res["errors"]:
        raise DistemError("kit XOR: " + "; ".join(res["errors"]))
    if not res["compared"]:
        w, h = (v / 1000 for v in res["size_dbu"])
        raise DistemError(f"kit XOR: no sky130_fd_sc_hd cell is {w:.3f} x {h:.3f} um like {top}: "
                          "nothing was compared")
    return XorResult(len(res["compared"]), tuple(res["compared"]), tuple(res["equal"]))


def check(what: "Run | Path", top: str | None = None, root: Path | None = None) -> StepResult:
    """Step "kit_xor": PASS when no same-size kit cell equals the cell.

    `what` is a cell's Run (its GDS, cell name, folder kit_xor/ in the run)
    or a GDS path with its top cell name `top`.
    """
    if isinstance(what, Run):
        gds, top, root = what.gds, what.cell.name, (root or what.sub("kit_xor"))
    else:
        gds = Path(what)
        if not top:
            raise DistemError(f"kit XOR: no top cell named for {gds}")
    r = run(gds, top, root)
    return StepResult("kit_xor", not r.equal, f"compared {r.compared} equal {len(r.equal)}",
                      ", ".join(r.equal) if r.equal else "compared: " + ", ".join(r.names))
