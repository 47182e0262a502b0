"""No kit cell copied, not even nearly: our cell against every
sky130_fd_sc_hd cell of the same width, on diff, poly and met1.

For each kit cell of our cell's width, and each of four orientations of our
cell (as drawn, mirrored in X, in Y, rotated 180 degrees: the hd cells are
SYMMETRY X Y, so a mirrored copy is still a copy), the difference fraction is

    fraction = (sum of the XOR areas) / (sum of the union areas)

over diff (65/20), poly (66/20) and met1 (68/20), compared in cell
coordinates (origin at the lower-left of each cell's box). 0 is an exact
copy, 1 shares nothing. The cell fails when the fraction to its nearest kit
cell (lowest over kit cells and orientations) is below NEAR_COPY_FRACTION.

Why summed areas, not a per-layer max, min or mean: a copier's edit is an
area; summed, every um2 changed, added or removed counts once whatever its
layer, so only an edit of about NEAR_COPY_FRACTION of the cell's whole
diff+poly+met1 area gets a copy past the gate. A per-layer max is escaped by
one small shape on a layer the kit cell leaves empty (that layer's fraction
jumps to 1), a mean likewise by a third; a per-layer min calls equal every
pair of cells whose met1 is rails only, as it is in most hd cells.

Why met1 off the rails: every hd row cell has the same 0.48 um VPWR/VGND
rails across its full width, so met1 inside the rail bands (RAIL_WIDTH about
each multiple of ROW_HEIGHT) is cut before comparing; kept, the rails are
most of a small cell's met1 and pull every pair of cells towards "equal".

Widths, heights, boxes: kit cells are chosen by width alone. All hd cells are
one row (2.72 um) tall but seven double-height lpflow level shifters; a kit
cell of our width and another height is still compared, its extra row
counting as difference. A kit cell's box is its LEF SIZE placed at the
lower-left of its GDS boundary (236/0), or at (0, 0) when the kit GDS draws
none (fill_*, tap_*, tapvgnd*_1, tapvpwrvgnd_1, probec_p_8). The boundary
must agree with the LEF width; its height may be a whole fraction of the LEF
height, as the double-height cells draw it over their lower row only. Our
cell's box is its own placement boundary (235/4). When neither cell has
anything on the three layers (fill and tap cells), the fraction is 0: on
these layers the cell is that kit cell.

The kit is read in place: sizes from its LEF, geometry from its GDS; our
cell from the GDS a block merges (its Run's GDS).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import kitcells, paths, tech
from .artifacts import Run
from .errors import DistemError
from .klayout_drc import run_klayout_python
from .lef_check import parse_lef
from .result import StepResult

# (name, GDS layer, datatype): the layers that give a cell away.
XOR_LAYERS = (("diff", 65, 20), ("poly", 66, 20), ("met1", 68, 20))
# Placement boundary: Magic writes prBoundary 235/4, the kit's hd GDS 236/0.
BOUNDARY_LAYERS = ((235, 4), (236, 0))
ORIENTATIONS = ("r0", "mx", "my", "r180")

# A cell whose fraction to a kit cell is below this is a near copy of it.
# Measured (this module's definition, nearest over the four orientations):
#  - our cells: distem__inv_2 0.129 to sky130_fd_sc_hd__inv_2 (a rule-driven
#    two-finger inverter lands close to the kit's), distem__error4_1 0.476 to
#    sky130_fd_sc_hd__and2b_1;
#  - kit cells against each other, 4730 same-width pairs: 1 % below 0.080,
#    5 % below 0.21, median 0.45; the 48 pairs below 0.08 are the kit's own
#    variants (lpflow_inputiso/isobufsrc = and2/or2/nor2b, n/p-clock flops and
#    latches, lpflow kapwr buffers, fill = tap on these layers) and pairs
#    with one diffusion/poly plan and different li1 wiring (nand2_1/nor2_1
#    0.0795, a21oi_1/nand3_1 0.070);
#  - near copies, each of the 428 kit cells with diff or poly edited and
#    compared with itself: mirrored 0; a poly contact pad moved 0.1 um
#    <= 0.032; one gate's poly shape widened 0.03 um <= 0.055; all poly
#    widened 0.03 um <= 0.071; one diff rectangle widened 0.1 um <= 0.040,
#    made 0.1 um taller <= 0.056, except diode_2 (its one rectangle is the
#    cell: 0.137, 0.127) and bleeder_1 (taller: 0.108); pad, gate and diff
#    edits at once and mirrored: 422 of 426 below 0.08 (worst inv_1, 0.101).
# 0.08 sits between the single edits (<= 0.071 but for those two cells) and
# our nearest cell (0.129), and passes 4682 of the kit's 4730 pairs (99 %).
NEAR_COPY_FRACTION = 0.08


@dataclass(frozen=True)
class Match:
    cell: str                     # kit cell
    orientation: str              # of our cell against it: r0, mx, my, r180
    fraction: float               # XOR area / union area, summed over the layers
    areas_um2: tuple[tuple[float, float], ...]  # (xor, union) per XOR_LAYERS

    def label(self) -> str:
        return f"{self.cell}:{self.orientation}"


@dataclass(frozen=True)
class XorResult:
    compared: int                 # same-width kit cells compared
    names: tuple[str, ...]        # their names
    nearest: Match                # the lowest fraction over cells and orientations
    near: tuple[Match, ...]       # every kit cell below NEAR_COPY_FRACTION (its best orientation)
    equal: tuple[str, ...]        # "kitcell:orientation" with all three XORs empty
    ranked: tuple[Match, ...]     # every kit cell compared, nearest first


def kit_lef() -> Path:
    return paths.hd_ref() / "lef" / "sky130_fd_sc_hd.lef"


def kit_gds() -> Path:
    return kitcells.library_gds()


def fraction(areas: "list[tuple[float, float]]") -> float:
    """XOR over union, areas summed over the layers (see the module text);
    0 when both cells are empty on every layer."""
    union = sum(u for _, u in areas)
    return 0.0 if union == 0 else sum(x for x, _ in areas) / union


_XOR_SCRIPT = r'''
import json, sys
import klayout.db as db
a = json.load(open(sys.argv[1]))
ROW, RAIL = a["row_dbu"], a["rail_dbu"]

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

def rail_bands(h):
    # met1 VPWR/VGND rails, centred on y = 0, h and every row edge between.
    ys = sorted(set([0, h] + list(range(ROW, h, ROW))))
    bands = db.Region()
    for y in ys:
        bands.insert(db.Box(-10**7, y - RAIL // 2, 10**7, y + RAIL // 2))
    return bands

def regions(ly, cell, box):
    out = []
    for name, l, d in a["layers"]:
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        r = r.merged().moved(-box.left, -box.bottom)
        if name == "met1":
            r = r - rail_bands(box.height())
        out.append(r)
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
# Orientations of the candidate, re-anchored to its box at (0,0).
orients = {"r0": db.Trans(db.Trans.R0, 0, 0), "mx": db.Trans(db.Trans.M0, 0, h),
           "my": db.Trans(db.Trans.M90, w, 0), "r180": db.Trans(db.Trans.R180, w, h)}
cands = {o: [r.transformed(t) for r in base] for o, t in orients.items()}
areas, errors = {}, []
for name, (kw, kh) in sorted(a["kit_sizes"].items()):
    if kw != w:
        continue
    if not kit.has_cell(name):
        errors.append("kit LEF cell %s has no GDS cell" % name)
        continue
    kc = kit.cell(name)
    kb = boundary(kit, kc)
    if kb is None:
        # fill, tap, tapvpwrvgnd, probec: no boundary shape; the LEF SIZE at (0,0).
        box = db.Box(0, 0, kw, kh)
    elif kb.width() != kw or kb.height() == 0 or kh % kb.height() != 0:
        errors.append("kit cell %s: GDS boundary %s does not match its LEF SIZE %d x %d nm" % (name, kb, kw, kh))
        continue
    else:
        box = db.Box(kb.left, kb.bottom, kb.left + kw, kb.bottom + kh)
    ref = regions(kit, kc, box)
    areas[name] = {o: [[(x ^ y).area(), (x | y).area()] for x, y in zip(rs, ref)] for o, rs in cands.items()}
json.dump({"size_dbu": [w, h], "dbu": cand.dbu, "areas_dbu2": areas, "errors": errors},
          open(sys.argv[2], "w"))
'''


def run(gds: Path, top: str, root: Path | None = None) -> XorResult:
    """Compare cell `top` of `gds` with every same-width hd kit cell."""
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
        "boundary_layers": [list(x) for x in BOUNDARY_LAYERS],
        "row_dbu": round(tech.ROW_HEIGHT * 1000), "rail_dbu": round(tech.RAIL_WIDTH * 1000)},
        folder, "kit_xor")
    if abs(res["dbu"] - 0.001) > 1e-12:
        raise DistemError(f"kit XOR: {gds} has database unit {res['dbu']} um, the kit 0.001 um")
    if res["errors"]:
        raise DistemError("kit XOR: " + "; ".join(res["errors"]))
    if not res["areas_dbu2"]:
        w, h = (v / 1000 for v in res["size_dbu"])
        raise DistemError(f"kit XOR: no sky130_fd_sc_hd cell is {w:.3f} um wide like {top} "
                          f"({w:.3f} x {h:.3f} um): nothing was compared")
    best, equal = [], []
    for name, per_orient in sorted(res["areas_dbu2"].items()):
        if sorted(per_orient) != sorted(ORIENTATIONS):
            raise DistemError(f"kit XOR: {name} compared under {sorted(per_orient)}, not {list(ORIENTATIONS)}")
        matches = [Match(name, o, fraction(per_orient[o]),
                         tuple((x * 1e-6, u * 1e-6) for x, u in per_orient[o])) for o in ORIENTATIONS]
        equal += [m.label() for m in matches if all(x == 0 for x, _ in m.areas_um2)]
        best.append(min(matches, key=lambda m: m.fraction))   # first orientation on a tie
    ranked = tuple(sorted(best, key=lambda m: (m.fraction, m.cell)))
    return XorResult(len(best), tuple(m.cell for m in best), ranked[0],
                     tuple(m for m in ranked if m.fraction < NEAR_COPY_FRACTION), tuple(equal), ranked)


def _layers(m: Match) -> str:
    return " ".join(f"{n} {x:.3f}/{u:.3f}" for (n, _, _), (x, u) in zip(XOR_LAYERS, m.areas_um2))


def check(what: "Run | Path", top: str | None = None, root: Path | None = None) -> StepResult:
    """Step "kit_xor": PASS when no same-width kit cell is within
    NEAR_COPY_FRACTION of the cell.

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
    n = r.nearest
    figure = (f"compared {r.compared}, nearest {n.label()} fraction {n.fraction:.4f} "
              f"(limit {NEAR_COPY_FRACTION})")
    shown = r.near if r.near else r.ranked[:5]
    detail = (("near copies (fraction below the limit): " if r.near else "nearest: ")
              + ", ".join(f"{m.label()} {m.fraction:.4f}" for m in shown)
              + f"; XOR/union um2 against {n.label()}: {_layers(n)} (met1 off the rails)")
    return StepResult("kit_xor", not r.near, figure, detail)
