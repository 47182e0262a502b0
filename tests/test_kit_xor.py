"""No kit cell copied (distem.kit_xor): the check finds a kit cell equal to
itself, moved and mirrored; finds nothing for a changed copy or our cells;
refuses to pass when nothing was compared."""
from __future__ import annotations

from pathlib import Path

import pytest

from distem import cells, kit_xor
from distem.artifacts import Run
from gdscases import make_gds
from distem.errors import DistemError

CASES = Path(__file__).parent / "cases"
INV2 = "sky130_fd_sc_hd__inv_2"


def kit_copy(folder: Path, top: str, **copy) -> Path:
    """The kit's inv_2, read in place, written as `top` into build/ (a temp file)."""
    rects = copy.pop("rects", [])
    return make_gds(folder, {"top": top, "copy": {"gds": str(kit_xor.kit_gds()), "cell": INV2, **copy},
                             "rects": rects})


def same_size_kit_cells(w: float, h: float) -> set[str]:
    """Kit cells of a size, read from the kit LEF independently of the module."""
    names, cur = set(), None
    for line in kit_xor.kit_lef().read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            cur = words[1]
        elif words[:1] == ["SIZE"] and cur and abs(float(words[1]) - w) < 1e-6 and abs(float(words[3]) - h) < 1e-6:
            names.add(cur)
    return names


def test_kit_cell_is_found_equal_to_itself(scratch):
    gds = kit_copy(scratch, "xor_copy")
    res = kit_xor.run(gds, "xor_copy", root=scratch)
    assert res.compared == len(same_size_kit_cells(1.38, 2.72)) > 0
    assert INV2 in res.names
    assert f"{INV2}:r0" in res.equal
    step = kit_xor.check(gds, "xor_copy", root=scratch)
    assert step.step == "kit_xor" and not step.ok
    assert INV2 in step.detail


def test_moved_and_mirrored_copy_is_found(scratch):
    gds = kit_copy(scratch, "xor_mirror", dx=3.5, dy=-7.25, mirror_x=True)
    res = kit_xor.run(gds, "xor_mirror", root=scratch)
    assert f"{INV2}:mx" in res.equal
    assert not kit_xor.check(gds, "xor_mirror", root=scratch).ok


@pytest.mark.parametrize("layer", [(65, 20), (66, 20), (68, 20)], ids=["diff", "poly", "met1"])
def test_copy_changed_on_one_layer_is_not_equal(scratch, layer):
    # A 0.05 um square where inv_2 has no diff, poly or met1 (x > 1.235, mid-height)
    # makes exactly that layer's XOR non-empty.
    gds = kit_copy(scratch, "xor_changed", rects=[[*layer, 1.30, 1.30, 1.35, 1.35]])
    res = kit_xor.run(gds, "xor_changed", root=scratch)
    assert res.compared > 0
    assert not [e for e in res.equal if e.startswith(INV2)]


def test_unrelated_cell_of_kit_size_matches_nothing(scratch):
    gds = make_gds(scratch, {"top": "xor_new", "rects": [
        [235, 4, 0.0, 0.0, 1.38, 2.72],
        [65, 20, 0.2, 0.3, 1.1, 0.8], [66, 20, 0.6, 0.1, 0.75, 2.6], [68, 20, 0.0, -0.24, 1.38, 0.24]]})
    step = kit_xor.check(gds, "xor_new", root=scratch)
    assert step.ok
    assert step.figure == f"compared {len(same_size_kit_cells(1.38, 2.72))} equal 0"


def test_no_same_size_kit_cell_fails(scratch):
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
def test_built_cell_copies_no_kit_cell(key):
    cell = cells.registry()[key]
    run = Run.of(cell)
    assert run.gds.is_file(), f"{run.gds} missing: run `python3 -m distem.cli layout {key}` first"
    res = kit_xor.run(run.gds, cell.name, root=run.sub("kit_xor"))
    assert res.compared > 0
    assert res.equal == (), f"{cell.name} equals kit cell(s) {res.equal}"
    step = kit_xor.check(run)
    assert step.step == "kit_xor" and step.ok
    assert step.figure == f"compared {res.compared} equal 0"
