"""No kit cell copied, not even nearly: every sky130_fd_sc_hd cell that fits
in our cell, at every offset, against the window of our cell under it, on
diff, poly and met1.

What is compared: for each kit cell no wider and no taller than our cell,
its box is placed inside ours at every offset on the 5 nm manufacturing grid
(x) and every row (y; our cells are one row, so y = 0), under each of four
orientations (as drawn, mirrored in X, in Y, rotated 180 degrees: the hd
cells are SYMMETRY X Y, so a mirrored copy is still a copy). At each such
placement the difference fraction is taken over the KIT CELL'S FOOTPRINT,
the window of our cell under the kit cell's box:

    fraction = (sum of the XOR areas) / (sum of the union areas)

over diff (65/20), poly (66/20) and met1 (68/20) of the kit cell and of our
cell clipped to the window. 0 is an exact copy, 1 shares nothing. The cell
fails when the fraction of its nearest placement (lowest over kit cells,
offsets and orientations) is below NEAR_COPY_FRACTION; the step's figure
names that kit cell, orientation and offset (cell:orientation@x,y in um).

Why every offset and the footprint, not same-width cells only: a kit cell
padded by a site on either side, a kit cell beside other shapes or beside
another kit cell, makes a cell of another width, which a same-width check
never compares. In the kit cell's own footprint the padding and the
neighbours are outside the window, so such a cell is found as the kit cell
itself (fraction 0). What the window does not hide: shapes added inside the
footprint, or kit shapes removed, count as difference, as before.

Why every 5 nm offset, not only the site grid: a kit cell shifted half a
site (or 5 nm) in a wider cell misses every window on the 0.46 um site grid.
Offsets on the site grid are all compared exactly. Elsewhere each offset is
first bounded from below: in each BOUND_STRIP_DBU-wide column strip of the
footprint the XOR area is at least the difference of the two cells' areas
in that strip, and the fraction, 2 X / (S + X) with S the kit cell's plus the
window's area, grows with the XOR area X. Offsets whose bound is already at
or above the limit cannot fail and are skipped; the rest are compared
exactly (none remain for our three cells: distem__dff_1 bounds 649120
offsets). The bound needs box-shaped pieces; a cell with a non-box shape on
the three layers gets every offset compared exactly. So the verdict and a
nearest placement below the limit are exact over every offset; a nearest
placement at or above the limit is the nearest of those compared (all on the
site grid, and the few off it that the bound kept).

Why summed areas, not a per-layer max, min or mean: a copier's edit is an
area; summed, every um2 changed, added or removed counts once whatever its
layer, so only an edit of about NEAR_COPY_FRACTION of the kit cell's whole
diff+poly+met1 area gets a copy past the gate. A per-layer max is escaped by
one small shape on a layer the kit cell leaves empty (that layer's fraction
jumps to 1), a mean likewise by a third; a per-layer min calls equal every
pair of cells whose met1 is rails only, as it is in most hd cells.

Why met1 off the rails: every hd row cell has the same 0.48 um VPWR/VGND
rails across its full width, so met1 inside the rail bands (RAIL_WIDTH about
each multiple of ROW_HEIGHT) is cut before comparing; kept, the rails are
most of a small cell's met1 and pull every pair of cells towards "equal".

Heights, boxes, empty cells: all hd cells are one row (2.72 um) tall but
seven double-height lpflow level shifters, which fit only in a cell of two
rows or more. A kit cell's box is its LEF SIZE placed at the lower-left of
its GDS boundary (236/0), or at (0, 0) when the kit GDS draws none (fill_*,
tap_*, tapvgnd*_1, tapvpwrvgnd_1, probec_p_8). The boundary must agree with
the LEF width; its height may be a whole fraction of the LEF height, as the
double-height cells draw it over their lower row only. Our cell's box is its
own placement boundary (235/4). A kit cell with nothing on the three layers
(fill and tap cells) is compared only with a cell of its very size, where
both empty gives fraction 0 (on these layers the cell is that kit cell); in
a larger cell its window would call every empty site column a copy of it.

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
# Width (nm) of the column strips whose areas bound the XOR at offsets off
# the site grid (see the module text). Any width gives a true bound; narrower
# rules out more offsets but costs more: at 100 nm no offset off the site grid
# of our three cells survives (dff_1: 1.2 s for its 649120 offsets).
BOUND_STRIP_DBU = 100

# A cell whose fraction to a kit cell is below this is a near copy of it.
# Measured (this module's definition, nearest over placements):
#  - our cells: distem__inv_2 0.129 to sky130_fd_sc_hd__inv_2 at 0,0 (a
#    rule-driven two-finger inverter lands close to the kit's),
#    distem__error4_1 0.452 to o21ai_0:r180@0.92,0, distem__dff_1 0.542 to
#    nor2_1:r0@7.82,0;
#  - kit cells against each other, same size (the old same-width check),
#    9262 ordered pairs: 1.04 % below 0.08, 1.51 % below 0.10, 5 % below
#    0.21, median 0.44; the pairs below 0.08 are the kit's own variants
#    (lpflow_inputiso/isobufsrc = and2/or2/nor2b, n/p-clock flops and
#    latches, lpflow kapwr buffers, fill = tap on these layers) and pairs with
#    one diffusion/poly plan and different li1 wiring (nand2_1/nor2_1 0.0795);
#    those from 0.08 to 0.10 are more of the same (lpflow kapwr clock
#    buffers and inverters, nand4_1/nor4_1 0.091, decap_3/decapkapwr_3);
#  - kit cells in the footprints of the others, every site offset and orientation,
#    96179 ordered pairs (each kit cell in every kit cell it fits in): 0.26 %
#    below 0.08, 0.43 % below 0.10, 1 % below 0.146, median 0.46. Per pair
#    compared that is fewer than the same-width check called copies; per
#    kit cell more are caught (234 of 437 have another kit cell in a window
#    below 0.10; with same-size pairs at 0.08, 83), and those are the kit
#    reusing its own layouts: dfxtp_1 in dfxbp_1 0.014, nand2_2 in nor4b_2 0,
#    sdfrtp_1 in sdfrbp_1 0.006, inv/nand2/nor2 output stages in a2x/o2x cells;
#  - near copies, each of the 428 kit cells with diff or poly edited and
#    compared with itself: mirrored 0; a poly contact pad moved 0.1 um
#    <= 0.032; one gate's poly shape widened 0.03 um <= 0.055; all poly
#    widened 0.03 um <= 0.071; one diff rectangle widened 0.1 um <= 0.040,
#    made 0.1 um taller <= 0.056, except diode_2 (its one rectangle is the
#    cell: 0.137, 0.127) and bleeder_1 (taller: 0.108); pad, gate and diff
#    edits at once and mirrored: 422 of 426 below 0.08 (worst inv_1, 0.101);
#  - unrelated area added inside a kit cell's footprint, a of its area u:
#    fraction a / (u + a), 0.0909 for 10 %; area removed: a / u.
# 0.10 catches a kit cell with up to 11 % of its area added (10 %: 0.0909)
# or under 10 % removed, every single edit above but diode_2's and
# bleeder_1's taller diffusion (0.108), and keeps our nearest cell (0.129)
# clear; 0.08 let a 10 % addition (0.091) through.
NEAR_COPY_FRACTION = 0.10


@dataclass(frozen=True)
class Match:
    cell: str                     # kit cell
    orientation: str              # of the kit cell as it lies in ours: r0, mx, my, r180
    offset_um: tuple[float, float]  # lower-left of the kit cell's box in our box (x, y)
    fraction: float               # XOR area / union area over the kit cell's footprint, summed over the layers
    areas_um2: tuple[tuple[float, float], ...]  # (xor, union) per XOR_LAYERS

    def label(self) -> str:
        x, y = self.offset_um
        return f"{self.cell}:{self.orientation}@{_um(x)},{_um(y)}"


def _um(v: float) -> str:
    """An offset on the 5 nm grid, as short as exact: 0, 0.46, 0.235."""
    return f"{v:.3f}".rstrip("0").rstrip(".")


@dataclass(frozen=True)
class XorResult:
    compared: int                 # kit cells compared (no wider and no taller than ours)
    placements: int               # (kit cell, offset, orientation) windows compared
    offgrid: int                  # of them, (kit cell, offset, mirror pair) off the site grid the bound kept
    names: tuple[str, ...]        # the kit cells compared
    nearest: Match                # the lowest fraction over cells, offsets and orientations
    near: tuple[Match, ...]       # every kit cell below NEAR_COPY_FRACTION (its best placement)
    equal: tuple[str, ...]        # labels of the placements with all three XORs empty
    ranked: tuple[Match, ...]     # every kit cell compared (its best placement), nearest first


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
import numpy as np
import klayout.db as db
a = json.load(open(sys.argv[1]))
ROW, RAIL, SITE, GRID, BLOCK = a["row_dbu"], a["rail_dbu"], a["site_dbu"], a["grid_dbu"], a["block_dbu"]
LIMIT = a["limit"]
if BLOCK % GRID:
    sys.exit("strip width %d nm is not a multiple of the grid %d nm" % (BLOCK, GRID))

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
ours = regions(cand, ctop, cb)

def column_areas(regs, y0, y1, width):
    # F[l][i]: area of layer l left of x = i (1 dbu steps) between y0 and y1;
    # None when a shape is not a box (the bound below then rules nothing out).
    out = np.zeros((len(regs), width + 1), dtype=np.int64)
    for i, r in enumerate(regs):
        step = np.zeros(width + 1, dtype=np.int64)
        for t in (r & db.Region(db.Box(0, y0, width, y1))).decompose_trapezoids_to_region(1).each():
            if not t.is_box():
                return None
            b = t.bbox()
            step[b.left] += b.height()
            step[b.right] -= b.height()
        out[i, 1:] = np.cumsum(np.cumsum(step)[:-1])
    return out

def offgrid_offsets(fk, kw, kit_total, fc, w, on_site):
    # Offsets on the manufacturing grid, off the site grid, that a lower
    # bound cannot rule out: in each BLOCK-wide column strip of the kit
    # cell's footprint the XOR area is at least the difference of the two
    # cells' areas there, and the fraction 2X/(S+X) (S = kit area + window
    # area; the kit cell's whole area, also any part outside its box) grows
    # with the XOR area X.
    xs = np.arange(0, w - kw + 1, GRID)
    if fk is None or fc is None:
        return [int(x) for x in xs if int(x) not in on_site]
    nb, per = kw // BLOCK, BLOCK // GRID
    low = np.zeros(len(xs))
    for l in range(fk.shape[0]):
        kit_blocks = fk[l, BLOCK:nb * BLOCK + 1:BLOCK] - fk[l, 0:nb * BLOCK:BLOCK]
        if nb:
            starts = (fc[l, BLOCK:] - fc[l, :-BLOCK])[::GRID]       # our strip area from each grid x
            strips = np.lib.stride_tricks.sliding_window_view(starts, (nb - 1) * per + 1)[:len(xs), ::per]
            low += np.abs(strips - kit_blocks).sum(axis=1)
        low += np.abs((fc[l, xs + kw] - fc[l, xs + nb * BLOCK]) - (fk[l, kw] - fk[l, nb * BLOCK]))
    s = (fc[:, xs + kw] - fc[:, xs]).sum(axis=0) + kit_total
    keep = 2 * low <= LIMIT * (s + low)
    return [int(x) for x in xs[keep] if int(x) not in on_site]

ours_columns = {}
# Our cell under each kit cell's box: the window, clipped, and its areas, by box.
windows = {}
def window(x, y, kw, kh):
    key = (x, y, kw, kh)
    if key not in windows:
        box = db.Region(db.Box(x, y, x + kw, y + kh))
        rs = [r & box for r in ours]
        windows[key] = (rs, [r.area() for r in rs])
    return windows[key]

areas, errors, placements, offgrid = {}, [], 0, 0
for name, (kw, kh) in sorted(a["kit_sizes"].items()):
    if kw > w or kh > h:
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
    empty = all(r.is_empty() for r in ref)
    if empty and (kw, kh) != (w, h):
        # Nothing on the three layers (fill, tap): only our whole cell can be it.
        continue
    # The kit cell under each orientation, re-anchored to its box at (0,0).
    orients = {"r0": db.Trans(db.Trans.R0, 0, 0), "mx": db.Trans(db.Trans.M0, 0, kh),
               "my": db.Trans(db.Trans.M90, kw, 0), "r180": db.Trans(db.Trans.R180, kw, kh)}
    refs = {o: [r.transformed(t) for r in ref] for o, t in orients.items()}
    kit_area = [r.area() for r in ref]
    # x-mirrored orientations share their column areas: r0 with mx, my with r180.
    kit_columns = {o: column_areas(refs[o], 0, kh, kw) for o in ("r0", "my")}
    rows = []

    def place(o, x, y):
        global placements
        win, win_area = window(x, y, kw, kh)
        ov = [(k.moved(x, y) & c).area() for k, c in zip(refs[o], win)]
        rows.append([o, x, y] + [[ka + ca - 2 * v, ka + ca - v] for ka, ca, v in zip(kit_area, win_area, ov)])
        placements += 1

    for y in range(0, h - kh + 1, ROW):
        # Every site at which the kit box lies inside ours, under each orientation.
        sites = list(range(0, w - kw + 1, SITE))
        for x in sites:
            for o in a["orientations"]:
                place(o, x, y)
        # Every other offset on the manufacturing grid that the bound keeps.
        if (y, kh) not in ours_columns:
            ours_columns[(y, kh)] = column_areas([r.moved(0, -y) for r in ours], 0, kh, w)
        for group in (("r0", "mx"), ("my", "r180")):
            for x in offgrid_offsets(kit_columns[group[0]], kw, sum(kit_area), ours_columns[(y, kh)], w,
                                      set(sites)):
                offgrid += 1
                for o in group:
                    place(o, x, y)
    areas[name] = rows
json.dump({"size_dbu": [w, h], "dbu": cand.dbu, "areas_dbu2": areas, "errors": errors,
           "placements": placements, "offgrid": offgrid}, open(sys.argv[2], "w"))
'''


def run(gds: Path, top: str, root: Path | None = None) -> XorResult:
    """Compare cell `top` of `gds` with every hd kit cell that fits in it,
    at every site and row offset and under four orientations."""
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
        "boundary_layers": [list(x) for x in BOUNDARY_LAYERS], "orientations": list(ORIENTATIONS),
        "row_dbu": round(tech.ROW_HEIGHT * 1000), "rail_dbu": round(tech.RAIL_WIDTH * 1000),
        "site_dbu": round(tech.SITE_WIDTH * 1000), "grid_dbu": round(tech.GRID * 1000),
        "block_dbu": BOUND_STRIP_DBU, "limit": NEAR_COPY_FRACTION},
        folder, "kit_xor")
    if abs(res["dbu"] - 0.001) > 1e-12:
        raise DistemError(f"kit XOR: {gds} has database unit {res['dbu']} um, the kit 0.001 um")
    if res["errors"]:
        raise DistemError("kit XOR: " + "; ".join(res["errors"]))
    if not res["areas_dbu2"]:
        w, h = (v / 1000 for v in res["size_dbu"])
        raise DistemError(f"kit XOR: no sky130_fd_sc_hd cell fits in {top} ({w:.3f} x {h:.3f} um): "
                          "nothing was compared")
    best, equal, placements = [], [], 0
    for name, rows in sorted(res["areas_dbu2"].items()):
        if not rows or {r[0] for r in rows} != set(ORIENTATIONS):
            raise DistemError(f"kit XOR: {name} compared under {sorted({r[0] for r in rows})}, "
                              f"not {list(ORIENTATIONS)}")
        matches = [Match(name, o, (x / 1000, y / 1000), fraction(areas),
                         tuple((a * 1e-6, u * 1e-6) for a, u in areas)) for o, x, y, *areas in rows]
        placements += len(matches)
        equal += [m.label() for m in matches if all(a == 0 for a, _ in m.areas_um2)]
        best.append(min(matches, key=lambda m: m.fraction))   # first placement on a tie
    if placements != res["placements"]:
        raise DistemError(f"kit XOR: {placements} placements read, the script counted {res['placements']}")
    ranked = tuple(sorted(best, key=lambda m: (m.fraction, m.cell)))
    return XorResult(len(best), placements, res["offgrid"], tuple(m.cell for m in best), ranked[0],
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
    figure = (f"compared {r.compared} kit cells at {r.placements} placements, nearest {n.label()} "
              f"fraction {n.fraction:.4f} (limit {NEAR_COPY_FRACTION})")
    shown = r.near if r.near else r.ranked[:5]
    detail = (("near copies (fraction below the limit): " if r.near else "nearest: ")
              + ", ".join(f"{m.label()} {m.fraction:.4f}" for m in shown)
              + f"; XOR/union um2 in the footprint of {n.label()}: {_layers(n)} (met1 off the rails)"
              + f"; offsets off the site grid compared exactly: {r.offgrid} (the rest ruled out by strip areas)")
    return StepResult("kit_xor", not r.near, figure, detail)
