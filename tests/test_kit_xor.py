"""No kit cell copied, not even nearly (distem.kit_xor): an exact, moved or
mirrored copy and a copy with a small edit fail; a copy edited to just below
NEAR_COPY_FRACTION fails and to just above passes, for each kind of edit;
every kit width is compared, narrow cells without a GDS boundary included;
our cells pass; nothing compared, no boundary and no GDS are errors."""
from __future__ import annotations

from pathlib import Path

import pytest

from distem import cells, kit_xor
from distem.artifacts import Run
from distem.errors import DistemError
from gdscases import layer_areas, make_gds

INV2 = "sky130_fd_sc_hd__inv_2"
LIMIT = kit_xor.NEAR_COPY_FRACTION
# The edited copies sit this far below and above the limit (in fraction).
MARGIN = 0.002
DIFF, POLY, MET1 = (65, 20), (66, 20), (68, 20)
# met1 between the rails of a one-row cell (rails 0.48 um wide on y = 0 and 2.72).
OFF_RAILS = [-1.0, 0.24, 3.0, 2.48]


def kit_copy(folder: Path, top: str, cell: str = INV2, rects=(), cuts=(), **copy) -> Path:
    """Kit cell `cell`, read in place, written as `top` into build/ (a temp file)."""
    return make_gds(folder, {"top": top, "copy": {"gds": str(kit_xor.kit_gds()), "cell": cell, **copy},
                             "rects": list(rects), "cuts": list(cuts)})


def kit_sizes() -> dict[str, tuple[float, float]]:
    """Kit cell -> LEF SIZE, read from the kit LEF independently of the module."""
    sizes, cur = {}, None
    for line in kit_xor.kit_lef().read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            cur = words[1]
        elif words[:1] == ["SIZE"] and cur:
            sizes[cur] = (float(words[1]), float(words[3]))
    return sizes


def same_width_kit_cells(w: float) -> set[str]:
    return {n for n, (kw, _) in kit_sizes().items() if abs(kw - w) < 1e-6}


def inv2_union(folder: Path) -> float:
    """diff + poly + met1 off the rails of the kit's inv_2: the union of an exact copy."""
    return sum(layer_areas(folder, "inv2", kit_xor.kit_gds(), INV2,
                           [[*DIFF, None], [*POLY, None], [*MET1, OFF_RAILS]]))


def test_fraction_sums_areas_over_layers():
    # Summed, a tiny shape on a layer the kit cell leaves empty stays tiny
    # (a per-layer max would call it 1.0 and let the copy through).
    assert kit_xor.fraction([(0.0, 2.0), (0.0, 1.0), (0.01, 0.01)]) == pytest.approx(0.01 / 3.01)
    assert kit_xor.fraction([(1.0, 2.0), (0.0, 0.0), (0.5, 2.0)]) == pytest.approx(0.375)
    assert kit_xor.fraction([(0.0, 0.0)] * 3) == 0.0      # both empty: nothing tells them apart


def test_kit_cell_is_found_equal_to_itself(scratch):
    gds = kit_copy(scratch, "xor_copy")
    res = kit_xor.run(gds, "xor_copy", root=scratch)
    assert res.compared == len(same_width_kit_cells(1.38)) > 0
    assert INV2 in res.names
    assert f"{INV2}:r0" in res.equal
    assert (res.nearest.cell, res.nearest.orientation, res.nearest.fraction) == (INV2, "r0", 0.0)
    step = kit_xor.check(gds, "xor_copy", root=scratch)
    assert step.step == "kit_xor" and not step.ok
    assert step.figure == f"compared {res.compared}, nearest {INV2}:r0 fraction 0.0000 (limit {LIMIT})"
    assert INV2 in step.detail


def test_moved_and_mirrored_copy_is_found(scratch):
    gds = kit_copy(scratch, "xor_mirror", dx=3.5, dy=-7.25, mirror_x=True)
    res = kit_xor.run(gds, "xor_mirror", root=scratch)
    assert f"{INV2}:mx" in res.equal
    assert res.nearest.label() == f"{INV2}:mx" and res.nearest.fraction == 0.0
    assert not kit_xor.check(gds, "xor_mirror", root=scratch).ok


@pytest.mark.parametrize("layer", [DIFF, POLY, MET1], ids=["diff", "poly", "met1"])
def test_copy_changed_on_one_layer_is_a_near_copy(scratch, layer):
    # A 0.05 um square where inv_2 has no diff, poly or met1 (x > 1.235,
    # mid-height): no longer equal, but 0.0025 um2 off the kit cell.
    gds = kit_copy(scratch, "xor_changed", rects=[[*layer, 1.30, 1.30, 1.35, 1.35]])
    res = kit_xor.run(gds, "xor_changed", root=scratch)
    assert not [e for e in res.equal if e.startswith(INV2)]
    assert res.nearest.label() == f"{INV2}:r0"
    u = inv2_union(scratch)
    assert res.nearest.fraction == pytest.approx(0.0025 / (u + 0.0025), abs=1e-6)
    assert INV2 in [m.cell for m in res.near]
    assert not kit_xor.check(gds, "xor_changed", root=scratch).ok


# Edits of the kit's inv_2 sized from the limit: a rectangle of fixed height
# and computed width, added where the layer is empty, or cut out of the
# p diffusion (0.145..1.235 x 1.485..2.485 in the kit).  (layer, op, x0, y0, height)
EDITS = {"met1_added": (MET1, "add", 0.20, 1.00, 0.40),
         "poly_added": (POLY, "add", 1.00, 0.90, 0.90),
         "diff_cut": (DIFF, "cut", 0.20, 1.60, 0.40)}


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("kind", sorted(EDITS))
def test_near_copy_limit(scratch, kind, side):
    (layer, op, x0, y0, h) = EDITS[kind]
    u = inv2_union(scratch)
    target = LIMIT - MARGIN if side == "below" else LIMIT + MARGIN
    # Added area a: fraction a / (u + a); cut area a: fraction a / u.
    a = target * u / (1 - target) if op == "add" else target * u
    w = round(a / h, 3)                       # on the 1 nm grid
    box = [x0, y0, round(x0 + w, 3), round(y0 + h, 3)]
    on_layer = layer_areas(scratch, "edit", kit_xor.kit_gds(), INV2, [[*layer, box]])[0]
    if op == "add":
        assert on_layer == 0.0, f"{kind}: the kit's inv_2 already has shapes in {box}"
        gds = kit_copy(scratch, "xor_edit", rects=[[*layer, *box]])
        expected = w * h / (u + w * h)
    else:
        assert on_layer == pytest.approx(w * h, abs=1e-9), f"{kind}: {box} is not inside the diffusion"
        gds = kit_copy(scratch, "xor_edit", cuts=[[*layer, *box]])
        expected = w * h / u
    res = kit_xor.run(gds, "xor_edit", root=scratch)
    assert res.nearest.label() == f"{INV2}:r0"
    assert res.nearest.fraction == pytest.approx(expected, abs=2e-4)
    assert res.nearest.fraction == pytest.approx(target, abs=5e-4)
    step = kit_xor.check(gds, "xor_edit", root=scratch)
    assert step.ok is (side == "above"), step.figure
    assert f"nearest {INV2}:r0 fraction {res.nearest.fraction:.4f}" in step.figure


def kit_box(cell: str) -> list:
    """A placement boundary (235/4) of the kit cell's LEF SIZE at (0, 0), the
    kit's origin (its GDS boundaries, where drawn, start there)."""
    w, h = kit_sizes()[cell]
    return [235, 4, 0.0, 0.0, w, h]


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__fill_1",
                                  "sky130_fd_sc_hd__probec_p_8"])
def test_copy_of_kit_cell_without_boundary_is_caught(scratch, cell):
    # These kit cells have no outline in the kit GDS: their box is their LEF SIZE at (0,0).
    # The copy is moved: compared in cell coordinates it is still the kit cell.
    box = kit_box(cell)
    gds = kit_copy(scratch, "xor_narrow", cell=cell, dx=1.0, dy=2.0,
                   rects=[[235, 4, box[2] + 1.0, box[3] + 2.0, box[4] + 1.0, box[5] + 2.0]])
    res = kit_xor.run(gds, "xor_narrow", root=scratch)
    assert cell in res.names
    assert res.compared == len(same_width_kit_cells(box[4]))
    assert f"{cell}:r0" in res.equal
    assert res.nearest.fraction == 0.0
    assert not kit_xor.check(gds, "xor_narrow", root=scratch).ok


WIDTHS = sorted({w for w, _ in kit_sizes().values()})


@pytest.mark.parametrize("width", WIDTHS, ids=[f"{w:.2f}" for w in WIDTHS])
def test_every_kit_width_is_compared(scratch, width):
    # The first kit cell of each width, copied with a boundary of its LEF SIZE:
    # every kit cell of that width is compared, and the copy is caught.
    names = same_width_kit_cells(width)
    cell = min(names)
    gds = kit_copy(scratch, "xor_width", cell=cell, rects=[kit_box(cell)])
    res = kit_xor.run(gds, "xor_width", root=scratch)
    assert set(res.names) == names
    assert f"{cell}:r0" in res.equal and res.nearest.fraction == 0.0
    assert not kit_xor.check(gds, "xor_width", root=scratch).ok


def test_unrelated_cell_of_kit_width_passes(scratch):
    gds = make_gds(scratch, {"top": "xor_new", "rects": [
        [235, 4, 0.0, 0.0, 1.38, 2.72],
        [65, 20, 0.2, 0.3, 1.1, 0.8], [66, 20, 0.6, 0.1, 0.75, 2.6], [68, 20, 0.0, -0.24, 1.38, 0.24]]})
    res = kit_xor.run(gds, "xor_new", root=scratch)
    assert res.nearest.fraction > LIMIT and res.near == () and res.equal == ()
    step = kit_xor.check(gds, "xor_new", root=scratch)
    assert step.ok
    assert step.figure == (f"compared {len(same_width_kit_cells(1.38))}, nearest {res.nearest.label()} "
                           f"fraction {res.nearest.fraction:.4f} (limit {LIMIT})")


def test_no_same_width_kit_cell_fails(scratch):
    gds = make_gds(scratch, {"top": "xor_odd", "rects": [[235, 4, 0, 0, 0.5, 0.5], [68, 20, 0, 0, 0.5, 0.5]]})
    with pytest.raises(DistemError, match="nothing was compared"):
        kit_xor.run(gds, "xor_odd", root=scratch)


def test_no_boundary_fails(scratch):
    gds = make_gds(scratch, {"top": "xor_nob", "rects": [[68, 20, 0, 0, 1.38, 2.72]]})
    with pytest.raises(DistemError, match="placement boundary"):
        kit_xor.run(gds, "xor_nob", root=scratch)


def test_missing_gds_is_named(scratch):
    with pytest.raises(DistemError, match="does not exist"):
        kit_xor.run(scratch / "none.gds", "x", root=scratch)


@pytest.mark.parametrize("key", sorted(cells.registry()))
def test_built_cell_is_no_near_copy(key):
    cell = cells.registry()[key]
    run = Run.of(cell)
    assert run.gds.is_file(), f"{run.gds} missing: run `python3 -m distem.cli layout {key}` first"
    res = kit_xor.run(run.gds, cell.name, root=run.sub("kit_xor"))
    widths = {kit_sizes()[n][0] for n in res.names}
    assert len(widths) == 1 and set(res.names) == same_width_kit_cells(widths.pop())
    assert res.equal == () and res.near == (), f"{cell.name} is a near copy of {res.near}"
    assert res.nearest.fraction >= LIMIT
    step = kit_xor.check(run)
    assert step.step == "kit_xor" and step.ok
    assert step.figure == (f"compared {res.compared}, nearest {res.nearest.label()} "
                           f"fraction {res.nearest.fraction:.4f} (limit {LIMIT})")
