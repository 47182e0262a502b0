"""No kit cell copied, not even nearly (distem.kit_xor): an exact, moved or
mirrored copy and a copy with a small edit fail; a copy edited to just below
NEAR_COPY_FRACTION fails and to just above passes, for each kind of edit, in
a cell of its own width and embedded in a wider one; a kit cell padded by a
site, with about 10 % unrelated area in its footprint, or beside another kit
cell fails; a kit cell planted at a known offset and orientation is found
there; every kit cell that fits is compared, narrow cells without a GDS
boundary included; our cells pass; nothing compared, no boundary and no GDS
are errors. Every GDS is drawn here from the kit's, read in place."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import pytest

from distem import cells, kit_xor, paths
from distem.artifacts import Run
from distem.errors import DistemError
from distem.lef_check import macro as lef_macro
from gdscases import layer_areas, make_gds

INV2 = "sky130_fd_sc_hd__inv_2"
LIMIT = kit_xor.NEAR_COPY_FRACTION
# The edited copies sit this far below and above the limit (in fraction).
MARGIN = 0.002
DIFF, POLY, MET1 = (65, 20), (66, 20), (68, 20)
# met1 between the rails of a one-row cell (rails 0.48 um wide on y = 0 and 2.72).
OFF_RAILS = [-1.0, 0.24, 3.0, 2.48]


SITE = 0.46
ROW = 2.72


def kit_copy(folder: Path, top: str, cell: str = INV2, rects=(), cuts=(), **copy) -> Path:
    """Kit cell `cell`, read in place, written as `top` into build/ (a temp file)."""
    return make_gds(folder, {"top": top, "copy": {"gds": str(kit_xor.kit_gds()), "cell": cell, **copy},
                             "rects": list(rects), "cuts": list(cuts)})


def placed(cell: str, x: float, y: float = 0.0, orientation: str = "r0") -> dict:
    """A copy spec putting kit cell `cell` (its box at the kit's origin) with
    its box's lower-left at (x, y) under `orientation` (of the kit cell in its box)."""
    w, h = kit_sizes()[cell]
    mirror, angle, dx, dy = {"r0": (False, 0, x, y), "mx": (True, 0, x, y + h),
                             "my": (True, 180, x + w, y), "r180": (False, 180, x + w, y + h)}[orientation]
    return {"gds": str(kit_xor.kit_gds()), "cell": cell, "mirror_x": mirror, "angle": angle, "dx": dx, "dy": dy}


def kit_in_cell(folder: Path, top: str, width: float, copies: list, height: float = ROW,
                rects=(), cuts=()) -> Path:
    """Our cell `top`: a placement boundary (235/4) width x height at (0, 0) holding kit cells."""
    return make_gds(folder, {"top": top, "copies": copies, "cuts": list(cuts),
                             "rects": [[235, 4, 0.0, 0.0, width, height], *rects]})


@lru_cache(maxsize=None)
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


@lru_cache(maxsize=None)
def empty_kit_cells() -> frozenset[str]:
    """Kit cells with nothing on diff, poly or met1 off the rails (fill and tap cells),
    measured here apart from the module."""
    from scratchdirs import scratch_dir
    names = sorted(kit_sizes())
    areas = layer_areas(scratch_dir("test_kit_xor.py", "empty_kit_cells"), "empty", kit_xor.kit_gds(), names,
                        [[*DIFF, None], [*POLY, None], [*MET1, OFF_RAILS]])
    return frozenset(n for n in names if sum(areas[n]) == 0)


def fitting_kit_cells(w: float, h: float = ROW) -> set[str]:
    """Kit cells no wider and no taller than a w x h cell: those compared with it,
    but for the empty ones, compared only when of its very size."""
    return {n for n, (kw, kh) in kit_sizes().items() if kw <= w + 1e-6 and kh <= h + 1e-6
            and (n not in empty_kit_cells() or (abs(kw - w) < 1e-6 and abs(kh - h) < 1e-6))}


def um(v: float) -> str:
    """An offset as labels print it: 0, 0.46, 0.235."""
    return f"{v:.3f}".rstrip("0").rstrip(".")


def figure(res) -> str:
    return (f"compared {res.compared} kit cells at {res.placements} placements, nearest {res.nearest.label()} "
            f"fraction {res.nearest.fraction:.4f} (limit {LIMIT})")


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
    assert set(res.names) == fitting_kit_cells(1.38) and res.compared == len(res.names)
    assert INV2 in res.names
    assert f"{INV2}:r0@0,0" in res.equal
    assert (res.nearest.label(), res.nearest.fraction) == (f"{INV2}:r0@0,0", 0.0)
    step = kit_xor.check(gds, "xor_copy", root=scratch)
    assert step.step == "kit_xor" and not step.ok
    assert step.figure == figure(res)
    assert f"nearest {INV2}:r0@0,0 fraction 0.0000" in step.figure
    assert INV2 in step.detail


def test_moved_and_mirrored_copy_is_found(scratch):
    gds = kit_copy(scratch, "xor_mirror", dx=3.5, dy=-7.25, mirror_x=True)
    res = kit_xor.run(gds, "xor_mirror", root=scratch)
    assert f"{INV2}:mx@0,0" in res.equal
    assert res.nearest.label() == f"{INV2}:mx@0,0" and res.nearest.fraction == 0.0
    assert not kit_xor.check(gds, "xor_mirror", root=scratch).ok


@pytest.mark.parametrize("layer", [DIFF, POLY, MET1], ids=["diff", "poly", "met1"])
def test_copy_changed_on_one_layer_is_a_near_copy(scratch, layer):
    # A 0.05 um square where inv_2 has no diff, poly or met1 (x > 1.235,
    # mid-height): no longer equal, but 0.0025 um2 off the kit cell.
    gds = kit_copy(scratch, "xor_changed", rects=[[*layer, 1.30, 1.30, 1.35, 1.35]])
    res = kit_xor.run(gds, "xor_changed", root=scratch)
    assert not [e for e in res.equal if e.startswith(INV2)]
    assert res.nearest.label() == f"{INV2}:r0@0,0"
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


def inv2_edit(folder: Path, kind: str, target: float, x: float = 0.0) -> tuple[str, list, float]:
    """The edit `kind` of the kit's inv_2 (its box at x) sized to give `target`:
    ("rects" or "cuts", [layer, datatype, box], the fraction it gives)."""
    (layer, op, x0, y0, h) = EDITS[kind]
    u = inv2_union(folder)
    # Added area a: fraction a / (u + a); cut area a: fraction a / u.
    a = target * u / (1 - target) if op == "add" else target * u
    w = round(a / h, 3)                       # on the 1 nm grid
    box = [x0, y0, round(x0 + w, 3), round(y0 + h, 3)]
    on_layer = layer_areas(folder, "edit", kit_xor.kit_gds(), INV2, [[*layer, box]])[0]
    if op == "add":
        assert on_layer == 0.0, f"{kind}: the kit's inv_2 already has shapes in {box}"
        expected = w * h / (u + w * h)
    else:
        assert on_layer == pytest.approx(w * h, abs=1e-9), f"{kind}: {box} is not inside the diffusion"
        expected = w * h / u
    assert expected == pytest.approx(target, abs=5e-4)
    moved = [round(box[0] + x, 3), box[1], round(box[2] + x, 3), box[3]]
    return ("rects" if op == "add" else "cuts"), [*layer, *moved], expected


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("kind", sorted(EDITS))
def test_near_copy_limit(scratch, kind, side):
    target = LIMIT - MARGIN if side == "below" else LIMIT + MARGIN
    how, shape, expected = inv2_edit(scratch, kind, target)
    gds = kit_copy(scratch, "xor_edit", **{how: [shape]})
    res = kit_xor.run(gds, "xor_edit", root=scratch)
    assert res.nearest.label() == f"{INV2}:r0@0,0"
    assert res.nearest.fraction == pytest.approx(expected, abs=2e-4)
    step = kit_xor.check(gds, "xor_edit", root=scratch)
    assert step.ok is (side == "above"), step.figure
    assert f"nearest {INV2}:r0@0,0 fraction {res.nearest.fraction:.4f}" in step.figure


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("kind", sorted(EDITS))
@pytest.mark.parametrize("x", [SITE, 0.235], ids=["site", "half_site"])
def test_near_copy_limit_in_a_wider_cell(scratch, kind, side, x):
    # The edited inv_2 one site (or half a site) in from the left of a cell
    # two sites wider: the fraction over its footprint is the same as in a
    # cell of its own, on the site grid or off it.
    target = LIMIT - MARGIN if side == "below" else LIMIT + MARGIN
    how, shape, expected = inv2_edit(scratch, kind, target, x=x)
    gds = kit_in_cell(scratch, "xor_wide_edit", 1.38 + 2 * SITE, [placed(INV2, x)], **{how: [shape]})
    res = kit_xor.run(gds, "xor_wide_edit", root=scratch)
    inv = [m for m in res.ranked if m.cell == INV2][0]
    if side == "below" or x == SITE:
        # Every site is compared; off the site grid, offsets that could fail.
        assert inv.label() == f"{INV2}:r0@{um(x)},0"
        assert inv.fraction == pytest.approx(expected, abs=2e-4)
    else:
        # Half a site in and just above the limit: the bound ruled the offset out.
        assert inv.fraction >= LIMIT
    if side == "below":
        assert res.nearest == inv
    # Below the limit inv_2 is a near copy (poly added also brings nand2_1 under it).
    assert (INV2 in [m.cell for m in res.near]) is (side == "below")
    assert side == "below" or res.near == ()
    step = kit_xor.check(gds, "xor_wide_edit", root=scratch)
    assert step.ok is (side == "above"), step.figure


@pytest.mark.parametrize("pad", [(1, 0), (0, 1), (1, 1)], ids=["left", "right", "both"])
@pytest.mark.parametrize("cell", [INV2, "sky130_fd_sc_hd__dfxtp_1"])
def test_padded_kit_cell_fails(scratch, cell, pad):
    # The kit cell with an empty site beside it: a cell of another width, so a
    # comparison of same-width cells only never saw it.
    left, right = pad
    w = kit_sizes()[cell][0]
    gds = kit_in_cell(scratch, "xor_pad", round(w + (left + right) * SITE, 3), [placed(cell, left * SITE)])
    step = kit_xor.check(gds, "xor_pad", root=scratch)
    label = f"{cell}:r0@{um(left * SITE)},0"
    assert not step.ok and f"nearest {label} fraction 0.0000" in step.figure
    assert label in step.detail


@pytest.mark.parametrize("share", [0.10, 0.11])
def test_kit_cell_with_unrelated_area_in_its_footprint_fails(scratch, share):
    # inv_2 padded by a site on each side, plus met1 of `share` of its
    # diff+poly+met1 area (off the rails) inside its footprint where it has
    # none: the footprint's fraction is share / (1 + share).
    u = inv2_union(scratch)
    h = 0.40
    w = round(share * u / h, 3)
    box = [0.20, 1.00, round(0.20 + w, 3), 1.00 + h]
    assert layer_areas(scratch, "free", kit_xor.kit_gds(), INV2, [[*MET1, box]])[0] == 0.0
    assert box[2] <= 1.38
    gds = kit_in_cell(scratch, "xor_plus", 1.38 + 2 * SITE, [placed(INV2, SITE)],
                      rects=[[*MET1, box[0] + SITE, box[1], box[2] + SITE, box[3]]])
    res = kit_xor.run(gds, "xor_plus", root=scratch)
    assert res.nearest.label() == f"{INV2}:r0@0.46,0"
    assert res.nearest.fraction == pytest.approx(w * h / (u + w * h), abs=1e-6)
    assert res.nearest.fraction == pytest.approx(share / (1 + share), abs=5e-4)
    assert not kit_xor.check(gds, "xor_plus", root=scratch).ok


def test_two_kit_cells_side_by_side_fail(scratch):
    # inv_2 (3 sites) and dfxtp_1 (16 sites, mirrored about its vertical axis)
    # abutted in a cell of 19 sites: each is found in its own footprint.
    flop = "sky130_fd_sc_hd__dfxtp_1"
    w = round(1.38 + kit_sizes()[flop][0], 3)
    gds = kit_in_cell(scratch, "xor_pair", w, [placed(INV2, 0.0), placed(flop, 1.38, orientation="my")])
    res = kit_xor.run(gds, "xor_pair", root=scratch)
    assert {f"{INV2}:r0@0,0", f"{flop}:my@1.38,0"} <= set(res.equal)
    assert {INV2, flop} <= {m.cell for m in res.near}
    assert not kit_xor.check(gds, "xor_pair", root=scratch).ok


@pytest.mark.parametrize("second", ["below", "above"])
def test_two_edited_kit_cells_one_past_the_limit(scratch, second):
    # Two inv_2 side by side, the left edited to just above the limit, the
    # right to just below or just above: the cell fails only through the right one.
    _, left, _ = inv2_edit(scratch, "met1_added", LIMIT + MARGIN, x=0.0)
    target = LIMIT - MARGIN if second == "below" else LIMIT + MARGIN
    _, right, expected = inv2_edit(scratch, "poly_added", target, x=1.38)
    gds = kit_in_cell(scratch, "xor_two", 2.76, [placed(INV2, 0.0), placed(INV2, 1.38)], rects=[left, right])
    res = kit_xor.run(gds, "xor_two", root=scratch)
    fractions = {m.label(): m.fraction for m in res.ranked}
    assert res.ranked[0].cell == INV2
    inv = [m for m in res.ranked if m.cell == INV2][0]
    if second == "below":
        assert inv.label() == f"{INV2}:r0@1.38,0" and inv.fraction == pytest.approx(expected, abs=2e-4)
        assert [m.cell for m in res.near] == [INV2]
    else:
        assert inv.fraction >= LIMIT and res.near == (), fractions
    assert kit_xor.check(gds, "xor_two", root=scratch).ok is (second == "above")


# Planted kit cells: (kit cell, x in um, row, orientation, sites, rows): the
# kit cell's box at (x, row) in a cell of `sites` x `rows`, among unrelated
# shapes outside its footprint. x off the site grid: half a site, 5 nm.
PLANTED = [("sky130_fd_sc_hd__nand2_1", 0.0, 0, "r0", 9, 1),
           ("sky130_fd_sc_hd__nand2_1", 2.3, 0, "my", 9, 1),
           ("sky130_fd_sc_hd__a21oi_1", 1.38, 0, "r180", 9, 1),
           ("sky130_fd_sc_hd__xor2_1", 0.92, 0, "mx", 12, 1),
           ("sky130_fd_sc_hd__a21oi_1", 1.84, 1, "mx", 8, 2),
           ("sky130_fd_sc_hd__nand2_1", 1.15, 0, "r0", 9, 1),
           ("sky130_fd_sc_hd__xor2_1", 0.465, 0, "my", 12, 1)]


@pytest.mark.parametrize("cell,x,row,orientation,sites,rows", PLANTED,
                         ids=[f"{c[17:]}-{x}-{r}-{o}" for c, x, r, o, _, _ in PLANTED])
def test_offset_search_finds_planted_kit_cell(scratch, cell, x, row, orientation, sites, rows):
    kw, kh = kit_sizes()[cell]
    y = round(row * ROW, 3)
    w, h = round(sites * SITE, 3), round(rows * ROW, 3)
    # Unrelated diff and poly in every site column, but inside the footprint.
    noise = []
    for k in range(sites):
        x0 = round(k * SITE, 3)
        if x0 + 0.30 > x and x0 + 0.10 < x + kw:
            continue
        for r in range(rows):
            noise += [[*DIFF, x0 + 0.10, r * ROW + 0.40, x0 + 0.30, r * ROW + 0.90],
                      [*POLY, x0 + 0.15, r * ROW + 0.30, x0 + 0.30, r * ROW + 2.40]]
    gds = kit_in_cell(scratch, "xor_plant", w, [placed(cell, x, y, orientation)], height=h, rects=noise)
    res = kit_xor.run(gds, "xor_plant", root=scratch)
    assert set(res.names) == fitting_kit_cells(w, h)
    label = f"{cell}:{orientation}@{um(x)},{um(y)}"
    assert (res.nearest.label(), res.nearest.fraction) == (label, 0.0)
    # Every site and row at which a kit cell fits, four orientations each, and
    # each offset off the site grid that the bound kept, under its mirror pair.
    offsets = sum((round((w - kit_sizes()[n][0]) / SITE) + 1) * (round((h - kit_sizes()[n][1]) / ROW) + 1)
                  for n in res.names)
    assert res.placements == 4 * offsets + 2 * res.offgrid
    on_site = abs(x / SITE - round(x / SITE)) < 1e-9
    assert res.offgrid >= (0 if on_site else 1)
    assert f"nearest {label} fraction 0.0000" in kit_xor.check(gds, "xor_plant", root=scratch).figure


def test_non_box_shape_gets_every_offset_compared(scratch):
    # A 45-degree poly triangle outside the footprint: the strip bound needs
    # boxes, so every offset off the site grid is compared exactly, and the
    # kit's diode_2 half a site in is found there.
    diode = "sky130_fd_sc_hd__diode_2"
    gds = make_gds(scratch, {"top": "xor_slant", "copies": [placed(diode, 0.235)],
                             "rects": [[235, 4, 0.0, 0.0, 1.38, 2.72]],
                             "polygons": [[*POLY, [1.20, 1.00, 1.35, 1.00, 1.35, 1.15]]]})
    res = kit_xor.run(gds, "xor_slant", root=scratch)
    assert (res.nearest.label(), res.nearest.fraction) == (f"{diode}:r0@0.235,0", 0.0)
    w = 1380
    off_site = sum(len([x for x in range(0, w - round(kit_sizes()[n][0] * 1000) + 1, 5) if x % 460])
                   for n in res.names)
    assert res.offgrid == 2 * off_site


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
    assert set(res.names) == fitting_kit_cells(box[4], box[5])
    assert f"{cell}:r0@0,0" in res.equal
    assert res.nearest.fraction == 0.0
    assert not kit_xor.check(gds, "xor_narrow", root=scratch).ok


def test_empty_kit_cell_is_compared_only_at_its_own_size(scratch):
    # An empty site column (no diff, poly, met1 off the rails) is no copy of
    # fill_1 or a tap cell, whose only likeness is emptiness on these layers.
    gds = make_gds(scratch, {"top": "xor_gap", "rects": [
        [235, 4, 0.0, 0.0, 1.38, 2.72], [65, 20, 0.6, 0.3, 1.2, 0.8], [66, 20, 0.8, 0.1, 0.95, 2.6]]})
    res = kit_xor.run(gds, "xor_gap", root=scratch)
    assert "sky130_fd_sc_hd__fill_1" in empty_kit_cells()
    assert not set(res.names) & empty_kit_cells()
    assert res.equal == () and res.near == ()


KIT_WIDTHS = sorted({w for w, _ in kit_sizes().values()})
# A whole run at the narrowest and the widest kit width (the ends of the
# selection) and at each kit width a registered cell has (the windows our cells
# are judged in); a run at a wide kit cell costs about 10 s, so not at all 30.
OUR_WIDTHS = {round(float(lef_macro(paths.LIB / f"{c.name}.lef", c.name).size[0]), 2)
              for c in cells.registry().values()}
WIDTHS = sorted({KIT_WIDTHS[0], KIT_WIDTHS[-1]} | {w for w in KIT_WIDTHS if round(w, 2) in OUR_WIDTHS})


@pytest.mark.parametrize("width", WIDTHS, ids=[f"{w:.2f}" for w in WIDTHS])
def test_the_kit_cells_that_fit_a_width_are_compared(scratch, width):
    # The first kit cell of each width, copied with a boundary of its LEF SIZE:
    # every kit cell that fits in it is compared, and the copy is caught.
    cell = min(n for n, (kw, _) in kit_sizes().items() if abs(kw - width) < 1e-6)
    gds = kit_copy(scratch, "xor_width", cell=cell, rects=[kit_box(cell)])
    res = kit_xor.run(gds, "xor_width", root=scratch)
    assert set(res.names) == fitting_kit_cells(*kit_sizes()[cell])
    assert f"{cell}:r0@0,0" in res.equal and res.nearest.fraction == 0.0
    assert cell in [m.cell for m in res.near]      # what fails the step (the step: tests above)


def test_unrelated_cell_of_kit_width_passes(scratch):
    gds = make_gds(scratch, {"top": "xor_new", "rects": [
        [235, 4, 0.0, 0.0, 1.38, 2.72],
        [65, 20, 0.2, 0.3, 1.1, 0.8], [66, 20, 0.6, 0.1, 0.75, 2.6], [68, 20, 0.0, -0.24, 1.38, 0.24]]})
    res = kit_xor.run(gds, "xor_new", root=scratch)
    assert res.nearest.fraction > LIMIT and res.near == () and res.equal == ()
    assert set(res.names) == fitting_kit_cells(1.38)
    step = kit_xor.check(gds, "xor_new", root=scratch)
    assert step.ok
    assert step.figure == figure(res)


def test_no_fitting_kit_cell_fails(scratch):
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
    # The committed LEF's SIZE: the cell's box, as the block places it.
    lef = (paths.LIB / f"{cell.name}.lef").read_text()
    w, h = (float(v) for v in lef.split(" SIZE ", 1)[1].split(";")[0].split("BY"))
    assert set(res.names) == fitting_kit_cells(w, h)
    assert res.equal == () and res.near == (), f"{cell.name} is a near copy of {res.near}"
    assert res.nearest.fraction >= LIMIT
    step = kit_xor.check(run)
    assert step.step == "kit_xor" and step.ok
    assert step.figure == figure(res)
