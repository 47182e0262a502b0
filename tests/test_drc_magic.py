"""Magic full-style DRC (distem.drc_magic): the judge on logs just inside and
just past each of its gates (tests/cases/magic_drc_*.txt), and Magic on a
small GDS with li1 bars exactly at li.3 and one grid step under it
(tests/cases/gds_li_space_*.json, drawn at test time)."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from distem import drc_magic
from distem.errors import ReportError
from gdscases import make_gds

CASES = Path(__file__).parent / "cases"
COUNT_ZERO_LAYOUTS = ("tapped", "array", "mixed")


def judged(case: str, layout: str):
    text = (CASES / f"{case}.txt").read_text()
    count, rules = drc_magic.parse(text, layout)
    return drc_magic.judge(drc_magic.DrcResult(layout, count, rules, CASES / f"{case}.txt", "T"))


# ---- the count-0 gate of the tapped, array and mixed layouts

@pytest.mark.parametrize("layout", COUNT_ZERO_LAYOUTS)
def test_count_zero_passes(layout):
    r = judged("magic_drc_zero", layout)
    assert r.ok and r.step == f"drc.magic.{layout}" and r.figure == "count total 0"


@pytest.mark.parametrize("layout", COUNT_ZERO_LAYOUTS)
def test_count_one_fails(layout):
    r = judged("magic_drc_one", layout)
    assert not r.ok and r.figure == "count total 1 (li.3)"


@pytest.mark.parametrize("layout", COUNT_ZERO_LAYOUTS)
def test_tap_rules_are_not_allowed_beside_taps(layout):
    """What a lone cell may show is a failure once the taps are there."""
    assert not judged("magic_drc_lone_taps", layout).ok


# ---- the lone cell: only the rules the row's tap cells answer may fire

def test_lone_with_only_tap_rules_passes():
    r = judged("magic_drc_lone_taps", "lone")
    assert r.ok and r.figure == "count total 4 (LU.2, LU.3, nwell.4)"


def test_lone_with_one_other_rule_fails():
    r = judged("magic_drc_lone_other", "lone")
    assert not r.ok and "li.3" in r.figure


def test_lone_clean_passes():
    assert judged("magic_drc_zero", "lone").ok


def test_lone_count_without_a_named_rule_fails():
    r = drc_magic.judge(drc_magic.DrcResult("lone", 2, {}, CASES, "T"))
    assert not r.ok


def test_counts_that_disagree_fail_loudly():
    text = (CASES / "magic_drc_one.txt").read_text().replace("Total DRC errors found: 1",
                                                             "Total DRC errors found: 2")
    with pytest.raises(ReportError, match="!= drc count total 2"):
        drc_magic.parse(text, "tapped")


def test_unfinished_rule_list_fails_loudly():
    text = (CASES / "magic_drc_one.txt").read_text().replace("DISTEM_DRC_WHY_END\n", "")
    with pytest.raises(ReportError, match="did not finish"):
        drc_magic.parse(text, "tapped")


# ---- Magic on real geometry read from GDS: li.3 at the rule and 5 nm under

@pytest.mark.parametrize("case, clean", [("gds_li_space_0p170", True), ("gds_li_space_0p165", False)])
def test_li1_spacing_at_the_rule_and_one_step_under(case, clean, scratch):
    spec = json.loads((CASES / f"{case}.json").read_text())
    gds = make_gds(scratch, spec)
    r = drc_magic.magic_drc(gds, spec["top"], scratch / "magic", "tapped")
    step = drc_magic.judge(r)
    assert step.ok == clean, (r.count, r.rules)
    if clean:
        assert r.count == 0 and r.rules == {}
    else:
        assert r.count >= 1 and any("(li.3)" in k for k in r.rules), r.rules


def test_gds_without_the_top_cell_is_refused(scratch):
    from distem.errors import DistemError
    spec = json.loads((CASES / "gds_li_space_0p170.json").read_text())
    gds = make_gds(scratch, spec)
    with pytest.raises(DistemError, match="has no cell nope"):
        drc_magic.magic_drc(gds, "nope", scratch / "magic", "tapped")
