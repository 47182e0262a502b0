"""The kit's KLayout deck through distem.klayout_drc: report parsing, small
GDS made at test time (klayout runs as a subprocess), the kit's inv_2 read
in place, and every registered cell's built GDS."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from distem import cells, klayout_drc, paths
from distem.artifacts import Run
from gdscases import make_gds
from distem.errors import DistemError, ReportError

CASES = Path(__file__).parent / "cases"


# ---- parser

def test_parse_sample_counts_items_per_category():
    res = klayout_drc.parse_lyrdb(CASES / "klayout_report_sample.xml")
    assert res.rules == {"li_OFFGRID": 1, "m1.1": 3}
    assert res.count == 4


def test_parse_missing_report_fails_loudly(scratch):
    with pytest.raises(ReportError, match="missing"):
        klayout_drc.parse_lyrdb(scratch / "none.lyrdb")


def test_parse_non_xml_fails_loudly(scratch):
    bad = scratch / "bad.lyrdb"
    bad.write_text("DRC finished: 0 errors\n")
    with pytest.raises(ReportError, match="not a valid report database"):
        klayout_drc.parse_lyrdb(bad)


def test_parse_other_xml_fails_loudly(scratch):
    bad = scratch / "other.lyrdb"
    bad.write_text("<?xml version='1.0'?><netlist><items/></netlist>")
    with pytest.raises(ReportError, match="report-database"):
        klayout_drc.parse_lyrdb(bad)


def test_parse_truncated_database_fails_loudly(scratch):
    bad = scratch / "trunc.lyrdb"
    bad.write_text("<?xml version='1.0'?><report-database><categories/></report-database>")
    with pytest.raises(ReportError, match="lacks"):
        klayout_drc.parse_lyrdb(bad)


def test_parse_undeclared_category_fails_loudly(scratch):
    text = (CASES / "klayout_report_sample.xml").read_text().replace("<category>li_OFFGRID</category>",
                                                                    "<category>zz.9</category>")
    bad = scratch / "undeclared.lyrdb"
    bad.write_text(text)
    with pytest.raises(ReportError, match="zz.9"):
        klayout_drc.parse_lyrdb(bad)


# ---- the count-0 gate: no item passes, one item fails

def test_report_without_items_passes():
    res = klayout_drc.parse_lyrdb(CASES / "klayout_report_empty.xml")
    assert res.count == 0 and res.rules == {}
    step = klayout_drc.judge(res, "drc.klayout.tapped")
    assert step.ok and step.figure == "count 0"


def test_report_with_one_item_fails():
    res = klayout_drc.parse_lyrdb(CASES / "klayout_report_one.xml")
    assert res.count == 1 and res.rules == {"li.3": 1}
    step = klayout_drc.judge(res, "drc.klayout.tapped")
    assert not step.ok and step.figure == "count 1" and step.detail == "li.3 1"


# ---- the deck on small GDS

def test_deck_finds_width_and_offgrid_errors(scratch):
    # met1 0.10 um wide (m1.1 wants 0.14) and a met1 edge at x = 2.001 (off the 5 nm grid).
    gds = make_gds(scratch, {"top": "klayout_bad", "rects": [
        [68, 20, 0.0, 0.0, 0.10, 2.0],
        [68, 20, 1.0, 0.0, 2.001, 1.0],
        [67, 20, 0.0, 3.0, 1.0, 4.0]]})
    res = klayout_drc.run_deck(gds, "klayout_bad", scratch / "run" / "r.lyrdb")
    assert res.rules.get("m1.1", 0) >= 1
    assert res.rules.get("m1_OFFGRID", 0) >= 1
    assert res.count == sum(res.rules.values())
    assert (scratch / "run" / "klayout_drc.log").is_file()
    step = klayout_drc.check(gds, "klayout_bad", "drc.klayout.bad", root=scratch)
    assert step.step == "drc.klayout.bad" and not step.ok
    assert (scratch / "drc.klayout.bad" / "klayout_bad.lyrdb").is_file()
    assert step.figure == f"count {res.count}"
    assert "m1.1" in step.detail


def test_deck_passes_clean_shapes(scratch):
    gds = make_gds(scratch, {"top": "klayout_clean", "rects": [
        [68, 20, 0.0, 0.0, 1.0, 1.0], [67, 20, 0.0, 2.0, 1.0, 3.0]]})
    step = klayout_drc.check(gds, "klayout_clean", "drc.klayout.clean", root=scratch)
    assert step.ok, step.detail
    assert step.figure == "count 0"


@pytest.mark.parametrize("case, clean", [("gds_li_space_0p170", True), ("gds_li_space_0p165", False)])
def test_li1_spacing_at_the_rule_and_one_step_under(case, clean, scratch):
    """li.3 (0.17 um) exactly met passes; 5 nm (one grid step) under fails."""
    spec = json.loads((CASES / f"{case}.json").read_text())
    gds = make_gds(scratch, spec)
    step = klayout_drc.check(gds, spec["top"], "drc.klayout.case", root=scratch)
    assert step.ok == clean, step.detail
    if not clean:
        assert step.detail.startswith("li.3 "), step.detail


def test_deck_names_missing_gds(scratch):
    with pytest.raises(DistemError, match="does not exist"):
        klayout_drc.run_deck(scratch / "nothing.gds", "X", scratch / "r.lyrdb")


def test_deck_names_wrong_top_cell(scratch):
    gds = make_gds(scratch, {"top": "klayout_one", "rects": [[68, 20, 0, 0, 1, 1]]})
    with pytest.raises(DistemError, match="NOPE"):
        klayout_drc.run_deck(gds, "NOPE", scratch / "r.lyrdb")


def test_kit_inv_2_in_place_is_clean(scratch):
    # Baseline: the kit's own hd inv_2, read in place from the kit library.
    gds = paths.hd_ref() / "gds" / "sky130_fd_sc_hd.gds"
    res = klayout_drc.run_deck(gds, "sky130_fd_sc_hd__inv_2", scratch / "r.lyrdb")
    assert res.count == 0, res.rules


# ---- every registered cell

@pytest.mark.parametrize("key", sorted(cells.registry()))
def test_built_cell_is_drc_clean(key):
    cell = cells.registry()[key]
    run = Run.of(cell)
    assert run.gds.is_file(), f"{run.gds} missing: run `python3 -m distem.cli layout {key}` first"
    step = klayout_drc.check(run.gds, cell.name, "drc.klayout.cell")
    assert step.step == "drc.klayout.cell"
    assert (run.root / "klayout_drc" / "drc.klayout.cell" / f"{cell.name}.lyrdb").is_file()
    assert step.ok, f"{step.line()}: {step.detail}"
