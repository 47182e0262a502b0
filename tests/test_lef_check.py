"""LEF checks (distem.lef_check): the parser, committed-vs-regenerated
equality, and pin rectangles lying on drawn GDS geometry, on a small
hand-written LEF with a GDS drawn at test time, on the kit's inv_2 (in
place) and on every registered cell."""
from __future__ import annotations

from pathlib import Path

import pytest

from distem import cells, lef_check, paths
from distem.artifacts import Run
from gdscases import make_gds
from distem.errors import DistemError

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "lef_small.lef"
# Drawn shapes for MACRO lef_t of lef_small.lef. Pin Y's first RECT is covered
# only by the union of two li1 shapes; pwell is not drawn (as in sky130 cells):
# VNB is tested against the cell extent minus nwell.
LEF_T_RECTS = [
    [235, 4, 0.0, 0.0, 2.0, 2.72],
    [67, 20, 0.1, 1.0, 0.5, 1.4],                               # A
    [67, 20, 1.0, 0.5, 1.7, 0.8], [67, 20, 1.0, 0.8, 1.3, 2.0],  # Y
    [68, 20, 0.0, -0.24, 2.0, 0.24], [68, 20, 0.0, 2.48, 2.0, 2.96],
    [64, 20, -0.19, 1.305, 2.19, 2.91],
    [67, 20, 0.0, 2.635, 2.0, 2.805],
]


def damaged(src: Path, dst: Path, pin: str, dx: float) -> Path:
    """A copy of a LEF with the first RECT of `pin` moved right by dx um."""
    out, in_pin, done = [], False, False
    for line in src.read_text().splitlines():
        words = line.split()
        if words[:2] == ["PIN", pin]:
            in_pin = True
        elif words[:2] == ["END", pin]:
            in_pin = False
        elif in_pin and not done and words[:1] == ["RECT"]:
            x1, y1, x2, y2 = map(float, words[1:5])
            line = f"        RECT {x1 + dx:.3f} {y1:.3f} {x2 + dx:.3f} {y2:.3f} ;"
            done = True
        out.append(line)
    assert done, f"no RECT for pin {pin} in {src}"
    dst.write_text("\n".join(out) + "\n")
    return dst


# ---- parser

def test_parse_small_lef():
    m = lef_check.macro(SMALL, "lef_t")
    assert m.size == (2.0, 2.72)
    assert sorted(m.pins) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert m.pins["Y"].rects == [("li1", 1.0, 0.5, 1.3, 2.0), ("li1", 1.3, 0.5, 1.7, 0.8)]
    assert m.pins["VPB"].rects == [("nwell", -0.19, 1.305, 2.19, 2.91)]


def test_parse_kit_lef_reads_every_macro():
    lef = paths.hd_ref() / "lef" / "sky130_fd_sc_hd.lef"
    macros = lef_check.parse_lef(lef)
    assert len(macros) == lef.read_text().count("\nMACRO ")
    inv = macros["sky130_fd_sc_hd__inv_2"]
    assert inv.size == (1.38, 2.72)
    assert inv.pins["A"].rects == [("li1", 0.105, 1.075, 0.435, 1.325)]


def test_lef_without_the_macro_fails_loudly():
    with pytest.raises(DistemError, match="no MACRO nope"):
        lef_check.macro(SMALL, "nope")


def test_missing_lef_is_named(scratch):
    with pytest.raises(DistemError, match="does not exist"):
        lef_check.parse_lef(scratch / "none.lef")


def test_unsupported_port_shape_fails_loudly(scratch):
    lef = scratch / "poly.lef"
    lef.write_text(SMALL.read_text().replace("RECT 0.100 1.000 0.500 1.400 ;",
                                             "POLYGON 0.1 1.0 0.5 1.0 0.5 1.4 ;"))
    with pytest.raises(DistemError, match="POLYGON"):
        lef_check.parse_lef(lef)


def test_truncated_lef_fails_loudly(scratch):
    lef = scratch / "cut.lef"
    lef.write_text(SMALL.read_text().split("  END VGND")[0])
    with pytest.raises(DistemError, match="ends inside"):
        lef_check.parse_lef(lef)


def test_layer_map_from_kit():
    lmap = lef_check.lef_layer_map()
    assert lmap["li1"] == (67, 20) and lmap["met1"] == (68, 20) and lmap["nwell"] == (64, 20)


# ---- equality

def test_equal_ignores_comments_and_whitespace(scratch):
    other = scratch / "other.lef"
    text = "# another provenance header\n" + SMALL.read_text().replace("  SIZE 2.000 BY 2.720 ;",
                                                                       "\tSIZE   2.000 BY 2.720 ;\n\n")
    other.write_text(text)
    ok, diff = lef_check.compare_lef(SMALL, other)
    assert ok and diff == ""
    step = lef_check.check_equal(SMALL, other)
    assert step.step == "lef.equal" and step.ok


def test_identical_lef_is_equal():
    ok, diff = lef_check.compare_lef(SMALL, SMALL)
    assert ok and diff == ""
    step = lef_check.check_equal(SMALL, SMALL)
    assert step.ok and step.figure == "differing lines 0"


@pytest.mark.parametrize("old, new", [
    ("RECT 0.100 1.000 0.500 1.400 ;", "RECT 0.100 1.000 0.505 1.400 ;"),   # a pin edge 5 nm up
    ("RECT 0.100 1.000 0.500 1.400 ;", "RECT 0.100 1.000 0.495 1.400 ;"),   # ... 5 nm down
    ("SIZE 2.000 BY 2.720 ;", "SIZE 2.005 BY 2.720 ;"),                     # the size
    ("SIZE 2.000 BY 2.720 ;", "SIZE 1.995 BY 2.720 ;"),
])
def test_changed_number_is_a_difference(scratch, old, new):
    assert old in SMALL.read_text()
    other = scratch / "other.lef"
    other.write_text(SMALL.read_text().replace(old, new))
    ok, diff = lef_check.compare_lef(SMALL, other)
    assert not ok
    assert f"-{old}" in diff and f"+{new}" in diff
    step = lef_check.check_equal(SMALL, other)
    assert not step.ok and step.figure == "differing lines 2"


# ---- pins on geometry

def test_small_pins_on_geometry(scratch):
    gds = make_gds(scratch, {"top": "lef_t", "rects": LEF_T_RECTS})
    assert lef_check.pins_on_geometry(SMALL, gds, "lef_t", root=scratch) == []


@pytest.mark.parametrize("pin,dx", [("A", 0.3), ("Y", 0.05), ("VGND", 0.1), ("VPB", 0.2), ("VNB", 0.0)])
def test_small_moved_pin_is_a_problem(scratch, pin, dx):
    gds = make_gds(scratch, {"top": "lef_t", "rects": LEF_T_RECTS})
    lef = SMALL
    if pin == "VNB":
        # pwell pin moved up onto the n-well instead of sideways.
        lef = scratch / "vnb.lef"
        lef.write_text(SMALL.read_text().replace("RECT 0.000 0.000 2.000 1.000 ;", "RECT 0.000 1.000 2.000 2.000 ;"))
    else:
        lef = damaged(SMALL, scratch / "moved.lef", pin, dx)
    problems = lef_check.pins_on_geometry(lef, gds, "lef_t", root=scratch)
    assert len(problems) == 1 and f"lef_t/{pin}:" in problems[0], problems
    step = lef_check.check_pins(lef, gds, "lef_t", root=scratch)
    assert step.step == "lef.pins" and not step.ok


# Pin A's RECT of lef_small.lef is exactly its li1 shape in LEF_T_RECTS.
A_RECT = "RECT 0.100 1.000 0.500 1.400 ;"
GROWN = {"left": "RECT 0.095 1.000 0.500 1.400 ;", "right": "RECT 0.100 1.000 0.505 1.400 ;",
         "bottom": "RECT 0.100 0.995 0.500 1.400 ;", "top": "RECT 0.100 1.000 0.500 1.405 ;"}


def test_pin_exactly_on_its_shape_passes(scratch):
    assert A_RECT in SMALL.read_text()
    assert LEF_T_RECTS[1] == [67, 20, 0.1, 1.0, 0.5, 1.4]      # A's li1 shape
    gds = make_gds(scratch, {"top": "lef_t", "rects": LEF_T_RECTS})
    step = lef_check.check_pins(SMALL, gds, "lef_t", root=scratch)
    assert step.ok and step.figure.endswith("off geometry 0"), step.detail


@pytest.mark.parametrize("side", sorted(GROWN))
def test_pin_one_grid_step_past_its_shape_fails(scratch, side):
    """The RECT grown by 5 nm (one grid step) past the shape on one side."""
    gds = make_gds(scratch, {"top": "lef_t", "rects": LEF_T_RECTS})
    lef = scratch / f"grown_{side}.lef"
    lef.write_text(SMALL.read_text().replace(A_RECT, GROWN[side]))
    problems = lef_check.pins_on_geometry(lef, gds, "lef_t", root=scratch)
    assert len(problems) == 1 and problems[0].startswith("lef_t/A:"), problems
    assert "(0.002000 um2 uncovered)" in problems[0], problems[0]


def test_pin_without_geometry_is_a_problem(scratch):
    gds = make_gds(scratch, {"top": "lef_t", "rects": [r for r in LEF_T_RECTS if r[:2] != [68, 20]]})
    problems = lef_check.pins_on_geometry(SMALL, gds, "lef_t", root=scratch)
    assert sorted(p.split(":")[0] for p in problems) == ["lef_t/VGND", "lef_t/VPWR"]


def test_gds_without_the_cell_fails(scratch):
    gds = make_gds(scratch, {"top": "other", "rects": LEF_T_RECTS})
    with pytest.raises(DistemError, match="no cell lef_t"):
        lef_check.pins_on_geometry(SMALL, gds, "lef_t", root=scratch)


def test_kit_inv_2_pins_in_place(scratch):
    lef = paths.hd_ref() / "lef" / "sky130_fd_sc_hd.lef"
    gds = paths.hd_ref() / "gds" / "sky130_fd_sc_hd.gds"
    assert lef_check.pins_on_geometry(lef, gds, "sky130_fd_sc_hd__inv_2", root=scratch) == []


# ---- every registered cell

def _built(key: str):
    cell = cells.registry()[key]
    run = Run.of(cell)
    assert run.gds.is_file(), f"{run.gds} missing: run `python3 -m distem.cli layout {key}` first"
    assert run.lef.is_file(), f"{run.lef} missing: run `python3 -m distem.cli layout {key}` first"
    return cell, run


@pytest.mark.parametrize("key", sorted(cells.registry()))
def test_built_cell_pins_on_geometry(key):
    cell, run = _built(key)
    committed = paths.LIB / f"{cell.name}.lef"
    lef = committed if committed.is_file() else run.lef
    step = lef_check.check_pins(lef, run.gds, cell.name, root=run.sub("lef_check"))
    assert step.ok, step.detail


@pytest.mark.parametrize("key", sorted(cells.registry()))
def test_built_cell_damaged_pin_is_found(key, scratch):
    cell, run = _built(key)
    pin = cell.inputs[0]
    bad = damaged(run.lef, scratch / f"{cell.name}.lef", pin, 5.0)
    problems = lef_check.pins_on_geometry(bad, run.gds, cell.name, root=scratch)
    assert any(p.startswith(f"{cell.name}/{pin}:") for p in problems), problems


@pytest.mark.parametrize("key", sorted(cells.registry()))
def test_committed_lef_equals_regenerated(key):
    cell, run = _built(key)
    committed = paths.LIB / f"{cell.name}.lef"
    assert committed.is_file(), f"{committed} is not committed yet"
    steps = lef_check.check(run)
    assert [r.step for r in steps] == ["lef.equal", "lef.pins"]
    assert all(r.ok for r in steps), [r.line() + " " + r.detail for r in steps]
