"""The layouts a cell is checked in, composed in KLayout from GDS: the cell's
own GDS (build/<key>/<name>.gds, the file the block merges through
ADDITIONAL_GDS) and the kit's hd GDS (the file the block merges for kit
cells), so that both DRC decks see the bytes that ship, not a Magic view of
them.

Each layout is rows of cells abutted left to right, as a placer puts them:
the lone cell; the tapped cell (a kit tap cell each side); an array (three
rows, alternately flipped, each holding two copies of the cell between taps
so that it meets itself in every way a placer can abut it: mirrored at the
left edge, unmirrored, mirrored at the right edge); and a mixed block (kit
neighbours around two copies of the cell, corner to corner across the row
boundary, the placement an OpenROAD block produced). Kit widths come from
the kit's LEF (some narrow kit cells have no outline in its GDS); the cell's
width from its placement boundary (235/4) in its own GDS, which must start
at the origin and be one row high.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import kitcells
from . import tech as T
from .errors import DistemError
from .klayout_drc import run_klayout_python

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
# Kit neighbours for the mixed layout: a full-width npc stripe (clkbuf_4), a
# flop, an inverter with hvt pfets. None stands for the cell under test.
MIXED_ROW1 = ("sky130_fd_sc_hd__clkbuf_4", None, "sky130_fd_sc_hd__dfxtp_1")
MIXED_ROW2 = ("sky130_fd_sc_hd__inv_2", None, "sky130_fd_sc_hd__clkbuf_4")
# Row 3 puts clkbuf_1 on both sides, whose npc meets the side edges taller than
# ours (to 1.41 um against 1.345): the block found npc.2 between it and a poly
# contact's npc rising just inside our edge.
MIXED_ROW3 = ("sky130_fd_sc_hd__clkbuf_1", None, "sky130_fd_sc_hd__clkbuf_1")
MIXED_ROWS = (MIXED_ROW1, MIXED_ROW2, MIXED_ROW3)
LAYOUTS = ("lone", "tapped", "array", "mixed")
# Magic writes the placement boundary (FIXED_BBOX) as prBoundary 235/4.
BOUNDARY = (235, 4)


@dataclass(frozen=True)
class Slot:
    name: str                # instance name
    cell: str | None         # a kit cell, or None: the cell under test
    flip_x: bool = False     # mirrored left-right in its slot


@dataclass(frozen=True)
class Row:
    flip_y: bool             # mirrored top-bottom (every other row of a block)
    slots: tuple[Slot, ...]


def _tapped_row(tag: str, flip_y: bool) -> Row:
    return Row(flip_y, (Slot(f"tapL{tag}", TAP), Slot(f"c0{tag}", None), Slot(f"tapR{tag}", TAP)))


# A placer may mirror any cell left-right (ORFS's detailed placement runs
# optimize_mirroring), so a cell meets copies of itself in three ways: left
# edge to a mirrored left edge, right edge to left edge, right edge to a
# mirrored right edge. The array gives each its own row of two copies
# between taps (the taps then stay within the latch-up reach of a wide cell,
# as the block's tap rows every 14 um do), the rows alternately flipped so
# that rows meet at a shared VPWR rail and at a shared VGND rail.
ARRAY_ROWS = ((True, False), (False, False), (False, True))   # flip_x of each copy, per row


def _array_row(r: int, flips: tuple[bool, ...]) -> Row:
    tag = "abc"[r]
    cells = [Slot(f"c{i}{tag}", None, flip_x=f) for i, f in enumerate(flips)]
    return Row(r % 2 == 1, (Slot(f"tapL{tag}", TAP), *cells, Slot(f"tapR{tag}", TAP)))


def _mixed_row(r: int, names) -> Row:
    slots = [Slot(f"tapL{r}", TAP)] + [Slot(f"m{r}_{i}", n) for i, n in enumerate(names)]
    return Row(r % 2 == 1, tuple(slots + [Slot(f"tapR{r}", TAP)]))


def layouts() -> dict[str, list[Row]]:
    """name -> rows (bottom first) of lone, tapped, array and mixed."""
    return {
        "lone": [Row(False, (Slot("c0", None),))],
        "tapped": [_tapped_row("", False)],
        "array": [_array_row(r, f) for r, f in enumerate(ARRAY_ROWS)],
        "mixed": [_mixed_row(r, names) for r, names in enumerate(MIXED_ROWS)],
    }


def top_name(cell: str, which: str) -> str:
    return f"{cell}_{which}"


# Runs under $PYTHON_EXE. The cell's tree is copied into the kit library's
# layout (refusing a cell name the kit also has, which would merge two
# different cells), each layout is built as a new top cell of instances, and
# each is written alone (its own tree only).
_SCRIPT = r'''
import json, sys
import klayout.db as db
a = json.load(open(sys.argv[1]))
cell, H = a["cell"], a["row_height_nm"]

src = db.Layout()
src.read(a["cell_gds"])
if not src.has_cell(cell):
    sys.exit("no cell %s in %s (has: %s)" % (cell, a["cell_gds"],
             ", ".join(src.cell(i).name for i in src.each_top_cell()) or "none"))
if abs(src.dbu - 0.001) > 1e-12:
    sys.exit("%s has database unit %g um, the kit 0.001 um" % (a["cell_gds"], src.dbu))
ly = db.Layout()
ly.read(a["kit_gds"])
tree = [src.cell(i).name for i in src.cell(cell).called_cells()] + [cell]
clash = sorted(n for n in tree if ly.has_cell(n))
if clash:
    sys.exit("%s: cell(s) %s carry the name of a kit cell" % (a["cell_gds"], ", ".join(clash)))
ours = ly.create_cell(cell)
ours.copy_tree(src.cell(cell))
bl = ly.find_layer(*a["boundary"])
b = db.Region() if bl is None else db.Region(ours.begin_shapes_rec(bl))
if b.is_empty():
    sys.exit("cell %s of %s has no placement boundary on %d/%d" % ((cell, a["cell_gds"]) + tuple(a["boundary"])))
bb = b.bbox()
if (bb.left, bb.bottom, bb.height()) != (0, 0, H):
    sys.exit("cell %s of %s: placement boundary %s is not at the origin and %d nm high"
             % (cell, a["cell_gds"], bb, H))
W = bb.width()

out = {"width_nm": W, "layouts": {}}
for which, spec in a["layouts"].items():
    if ly.has_cell(spec["top"]):
        sys.exit("layout %s: top cell %s already exists" % (which, spec["top"]))
    top = ly.create_cell(spec["top"])
    placed, width = [], 0
    for r, row in enumerate(spec["rows"]):
        y, x = r * H, 0
        for name, kit, kit_w, flip_x in row["slots"]:
            if kit is not None and not ly.has_cell(kit):
                sys.exit("kit GDS %s has no cell %s" % (a["kit_gds"], kit))
            c = ours if kit is None else ly.cell(kit)
            w = W if kit is None else kit_w
            # The instance's lower-left corner lands on (x, y) after the flips.
            code = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                    (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(flip_x, row["flip_y"])]
            t = db.Trans(code, x + (w if flip_x else 0), y + (H if row["flip_y"] else 0))
            top.insert(db.CellInstArray(c.cell_index(), t))
            placed.append([name, c.name, x, y, flip_x, row["flip_y"]])
            x += w
        width = max(width, x)
    opts = db.SaveLayoutOptions()
    opts.gds2_libname = spec["top"]
    opts.select_cell(top.cell_index())
    ly.write(spec["gds"], opts)
    out["layouts"][which] = {"placed": placed, "width_nm": width, "height_nm": len(spec["rows"]) * H}
json.dump(out, open(sys.argv[2], "w"), indent=1)
'''


@dataclass(frozen=True)
class Composed:
    which: str
    gds: Path
    top: str
    width: float              # um
    height: float             # um


def compose(cell_gds: Path, cell: str, folders: dict[str, Path], work: Path) -> dict[str, Composed]:
    """Write folders[w]/<cell>_<w>.gds for each layout w of `folders`.

    One KLayout run (its script and answer kept in `work`) reads the kit GDS
    once for all of them; a GDS already there is removed first, so an old
    file is never read as the new one.
    """
    cell_gds = Path(cell_gds)
    if not cell_gds.is_file():
        raise DistemError(f"no GDS {cell_gds} for {cell}: draw the cell first")
    every = layouts()
    unknown = [w for w in folders if w not in every]
    if unknown:
        raise DistemError(f"unknown layout(s) {', '.join(unknown)} (known: {', '.join(every)})")
    specs, outs = {}, {}
    for w, folder in folders.items():
        Path(folder).mkdir(parents=True, exist_ok=True)
        gds = (Path(folder) / f"{top_name(cell, w)}.gds").resolve()
        gds.unlink(missing_ok=True)
        outs[w] = gds
        specs[w] = {"top": top_name(cell, w), "gds": str(gds), "rows": [
            {"flip_y": row.flip_y,
             "slots": [[s.name, s.cell, None if s.cell is None else _nm(kitcells.size(s.cell)[0]), s.flip_x]
                       for s in row.slots]}
            for row in every[w]]}
    res = run_klayout_python(_SCRIPT, {
        "cell_gds": str(cell_gds.resolve()), "cell": cell, "kit_gds": str(kitcells.library_gds()),
        "row_height_nm": _nm(T.ROW_HEIGHT), "boundary": list(BOUNDARY), "layouts": specs},
        work, "compose")
    got = {}
    for w in folders:
        r = res["layouts"].get(w)
        if r is None or not outs[w].is_file():
            raise DistemError(f"compose: KLayout wrote no {w} layout of {cell} ({outs[w]})")
        got[w] = Composed(w, outs[w], top_name(cell, w), r["width_nm"] / 1000, r["height_nm"] / 1000)
    return got


def _nm(um: float) -> int:
    return round(um * 1000)
