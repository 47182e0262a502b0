"""The layouts both DRC decks read (distem.compose), built in KLayout from the
cell's own GDS and the kit's: what ships is what is checked. Small GDS drawn
at test time for the refusals; every registered cell's built GDS for the
rest."""
from __future__ import annotations


import pytest

from distem import cells, compose, kitcells
from distem import tech as T
from distem.artifacts import Run
from distem.errors import DistemError
from distem.klayout_drc import run_klayout_python
from gdscases import make_gds

REGISTRY = cells.registry()
TAP_W = kitcells.size(compose.TAP)[0]
BOUNDARY = [235, 4, 0.0, 0.0, 1.38, 2.72]


def built(key: str) -> Run:
    run = Run.of(REGISTRY[key])
    assert run.gds.is_file(), f"{run.gds} missing: run `distem layout {key}` first"
    return run


def test_every_layout_holds_the_cell_between_taps():
    lay = compose.layouts()
    assert tuple(lay) == compose.LAYOUTS
    for which, rows in lay.items():
        ours = [s for r in rows for s in r.slots if s.cell is None]
        assert ours, which
        names = [s.name for r in rows for s in r.slots]
        assert len(names) == len(set(names)), which
        if which != "lone":
            assert all(r.slots[0].cell == r.slots[-1].cell == compose.TAP for r in rows), which
    # the array abuts the cell to itself in all three ways: left edge to mirrored
    # left edge, right to left, right edge to mirrored right edge; its rows meet
    # at a VPWR rail (row 0 up, row 1 flipped) and at a VGND rail (rows 1 and 2)
    meet = set()
    for r in lay["array"]:
        flips = [s.flip_x for s in r.slots if s.cell is None]
        meet |= {("L" if a else "R") + ("R" if b else "L") for a, b in zip(flips, flips[1:])}
    assert meet == {"LL", "RL", "RR"}
    assert [r.flip_y for r in lay["array"]] == [False, True, False]


# ---- every registered cell

@pytest.mark.parametrize("key", sorted(REGISTRY))
def test_composed_sizes(key, scratch):
    run = built(key)
    name = run.cell.name
    made = compose.compose(run.gds, name, {w: scratch / w for w in compose.LAYOUTS}, scratch)
    w = made["lone"].width
    assert (w, made["lone"].height) == (pytest.approx(w), pytest.approx(T.ROW_HEIGHT))
    assert made["tapped"].width == pytest.approx(w + 2 * TAP_W)
    assert made["array"].width == pytest.approx(2 * w + 2 * TAP_W)
    assert made["array"].height == pytest.approx(3 * T.ROW_HEIGHT)
    for which, c in made.items():
        assert c.gds == (scratch / which / f"{name}_{which}.gds").resolve() and c.gds.is_file()
        assert c.top == f"{name}_{which}"


# Runs under $PYTHON_EXE: the lone layout flattened, XORed with the cell's
# GDS on every layer (texts aside): the composed file is the shipped geometry.
_XOR = r'''
import json, sys
import klayout.db as db
a = json.load(open(sys.argv[1]))
def flat(path, cell):
    ly = db.Layout()
    ly.read(path)
    c = ly.cell(cell)
    c.flatten(True)
    return ly, c
la, ca = flat(a["cell_gds"], a["cell"])
lb, cb = flat(a["lone_gds"], a["lone"])
diff, layers = [], 0
keys = {(i.layer, i.datatype) for ly in (la, lb) for i in (ly.get_info(k) for k in ly.layer_indexes())}
for l, d in sorted(keys):
    ra = db.Region(ca.shapes(la.layer(l, d)))
    rb = db.Region(cb.shapes(lb.layer(l, d)))
    layers += 1
    if not (ra ^ rb).is_empty():
        diff.append("%d/%d" % (l, d))
json.dump({"layers": layers, "differ": diff}, open(sys.argv[2], "w"))
'''


@pytest.mark.parametrize("key", sorted(REGISTRY))
def test_lone_layout_is_the_cells_own_gds(key, scratch):
    run = built(key)
    made = compose.compose(run.gds, run.cell.name, {"lone": scratch / "lone"}, scratch)
    res = run_klayout_python(_XOR, {"cell_gds": str(run.gds), "cell": run.cell.name,
                                    "lone_gds": str(made["lone"].gds), "lone": made["lone"].top},
                             scratch, "xor")
    assert res["layers"] >= 10 and res["differ"] == [], res


# ---- refusals, each naming its cause

def test_missing_gds_is_named(scratch):
    with pytest.raises(DistemError, match="no GDS .*nothing.gds"):
        compose.compose(scratch / "nothing.gds", "distem__x", {"lone": scratch / "lone"}, scratch)


def test_gds_without_the_cell_is_named(scratch):
    gds = make_gds(scratch, {"top": "distem__other", "rects": [BOUNDARY]})
    with pytest.raises(DistemError, match="no cell distem__x in"):
        compose.compose(gds, "distem__x", {"lone": scratch / "lone"}, scratch)


def test_cell_without_a_boundary_is_refused(scratch):
    gds = make_gds(scratch, {"top": "distem__x", "rects": [[67, 20, 0, 0, 1, 1]]})
    with pytest.raises(DistemError, match="no placement boundary on 235/4"):
        compose.compose(gds, "distem__x", {"tapped": scratch / "tapped"}, scratch)


@pytest.mark.parametrize("box", [[0.005, 0.0, 1.385, 2.72], [0.0, 0.0, 1.38, 2.725]],
                         ids=["off_origin", "not_one_row"])
def test_boundary_off_the_row_is_refused(scratch, box):
    gds = make_gds(scratch, {"top": "distem__x", "rects": [[235, 4, *box]]})
    with pytest.raises(DistemError, match="not at the origin"):
        compose.compose(gds, "distem__x", {"tapped": scratch / "tapped"}, scratch)


def test_cell_named_like_a_kit_cell_is_refused(scratch):
    gds = make_gds(scratch, {"top": "sky130_fd_sc_hd__inv_2", "rects": [BOUNDARY]})
    with pytest.raises(DistemError, match="name of a kit cell"):
        compose.compose(gds, "sky130_fd_sc_hd__inv_2", {"lone": scratch / "lone"}, scratch)


def test_unknown_layout_is_named(scratch):
    gds = make_gds(scratch, {"top": "distem__x", "rects": [BOUNDARY]})
    with pytest.raises(DistemError, match="unknown layout.*diagonal"):
        compose.compose(gds, "distem__x", {"diagonal": scratch / "d"}, scratch)
