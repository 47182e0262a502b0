"""Generator, width vectors and layout plans: unit checks that can fail."""
from pathlib import Path

import pytest

from distem import cells, draw, generate
from distem.artifacts import Run
from distem.corners import corner
from distem.drc_magic import parse
from distem.errors import DistemError, ReportError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("case, word", [
    ("wp_string", "'wp'"), ("wn_offgrid", "grid"), ("wp_missing", "'wp' is missing"),
    ("unknown_key", "wx"), ("not_toml", "malformed"), ("wn_too_wide", "outside"),
    ("nf_float", "not an integer"), ("wn_just_past", "outside [0.42, 0.515]"),
    ("nf_no_bounds", "no [bounds] entry"), ("bounds_reversed", "low 0.515 above high 0.42"),
])
def test_malformed_point_is_named(case, word):
    path = CASES / "points" / f"{case}.toml"
    with pytest.raises(DistemError) as exc:
        cells.load_point(path)
    assert word in str(exc.value) and case in str(exc.value)


def test_a_point_at_its_bound_loads():
    point, bounds = cells.load_point(CASES / "points" / "wn_at_bound.toml")
    assert point == {"wn": 0.515, "wp": 1.0, "nf": 2} and bounds["nf"] == (1, 2)


def test_unknown_corner_and_cell_are_named():
    with pytest.raises(DistemError, match="ff_999C"):
        corner("ff_999C_0v50")
    with pytest.raises(DistemError, match="nand9_7"):
        cells.get("nand9_7")


@pytest.mark.parametrize("line", [
    "box 0um 0um 1.38 2.72um",
    "box 0.1 0um 1um 1um",
    "property FIXED_BBOX \"0um 0um 1.38um 2\"",
    "property MASKHINTS_NSDM 0um 0um 1.38um 1.015",
])
def test_bare_number_refused_with_line(line):
    text = "load x\n" + line + "\nquit -noprompt\n"
    with pytest.raises(DistemError) as exc:
        generate.check_units(text, "t.tcl")
    assert "t.tcl:2" in str(exc.value)


def test_lengths_with_um_accepted():
    """Accepted, and every one of the eight lengths read (none skipped)."""
    assert generate.check_units("box 0um -0.24um 1.38um 0.24um\nproperty FIXED_BBOX \"0um 0um 1.38um 2.72um\"\n") == 8


def test_rendered_script_has_um_everywhere(cell, tmp_path):
    run = Run.of(cell, tmp_path / "run")
    script = generate.render(run, tmp_path).read_text()
    boxes = [ln for ln in script.splitlines() if ln.startswith("box ")]
    assert len(boxes) > 20
    for ln in boxes:
        assert all(w.endswith("um") for w in ln.split()[1:]), ln
    assert f"cells/{cell.key}/point.toml" in script.splitlines()[0]


def test_failed_draw_keeps_last_layout(cell, tmp_path):
    run = Run.of(cell, tmp_path / "run")
    draw.draw(run)
    before = {p: p.read_bytes() for p in (run.mag, run.gds, run.lef)}
    bad = cells.Cell(**{**cell.__dict__, "point": {**cell.point, "wn": 0.90}})
    with pytest.raises(DistemError):
        draw.draw(Run(bad, run.root))
    assert {p: p.read_bytes() for p in before} == before


def test_drc_parser_fails_loudly():
    with pytest.raises(ReportError):
        parse("nothing here\n", "tapped")
    with pytest.raises(ReportError):
        parse("DISTEM_DRC_LIST_TOTAL 0\nTotal DRC errors found: 3\nDISTEM_DRC_WHY_END\n", "tapped")
    n, rules = parse("DISTEM_DRC_LIST_TOTAL 2\nTotal DRC errors found: 2\nDISTEM_DRC_WHY_BEGIN\n"
                     "DISTEM_DRC_RULE 2 li spacing (li.3)\nDISTEM_DRC_WHY_END\n", "tapped")
    assert n == 2 and rules == {"li spacing (li.3)": 2}
