"""The sequential capture check (distem.seqbench) and its two test cases,
tests/cases/cells/proof_dff and proof_latch: the D table, the measure parser on a recorded ngspice
output (tests/cases/cells/proof_dff/seqbench_tt.out), and the real check on
the pre-layout netlists (distem.schematic.netlist of each case):
intact cells pass, a flop with D and CLK swapped at the instance and a latch
checked as a flop fail. One ngspice process per test."""
from __future__ import annotations

from pathlib import Path

import pytest

from distem import cells, schematic, seqbench, spice
from distem.artifacts import Run
from distem.errors import DistemError, ReportError

CASES = Path(__file__).parent / "cases" / "cells"
TT = "tt_025C_0v50"
RECORDED = CASES / "proof_dff" / "seqbench_tt.out"


def prelayout(key: str, folder: Path) -> Path:
    """The case's pre-layout netlist: the LVS reference distem.schematic writes
    from its schematic at its committed point."""
    return schematic.netlist(Run.of(cells.load_cell(CASES / key), folder))


# ---- the D table --------------------------------------------------------------

@pytest.mark.parametrize("kind", seqbench.KINDS)
def test_d_table_holds_toggles_and_captures_both_values(kind):
    exp = seqbench.expected_q(kind)
    cap = [r["captured"] for r in exp]
    assert len(cap) >= 8
    assert set(cap) == {0, 1}
    pairs = list(zip(cap, cap[1:]))
    assert any(a == b for a, b in pairs) and any(a != b for a, b in pairs)
    # D moves in both clock phases, against what the cell must hold.
    u, v = seqbench.U, seqbench.V
    assert any(a != b for a, b in zip(u, v))                  # while the clock is high
    assert any(a != b for a, b in zip(v, u[1:]))              # while the clock is low
    # Q must change on at least one rising and one falling output edge.
    q_rise = [m["q_rise"] for m in seqbench.timing_plan(kind, seqbench.PERIOD_S)
              if m["what"] == "clk_to_q"]
    assert True in q_rise and False in q_rise


def test_unknown_kind_is_refused():
    with pytest.raises(DistemError, match="unknown sequential kind"):
        seqbench.expected_q("register")


# ---- the measure parser, on a recorded ngspice output --------------------------

def _names(kind: str) -> list[str]:
    names = [f"q_{key}{k}" for k in range(len(seqbench.U))
             for key in ("after_edge", "before_fall", "held")]
    return names + [m["name"] for m in seqbench.timing_plan(kind, seqbench.PERIOD_S)]


def test_recorded_output_parses_and_passes():
    meas = seqbench.parse_measures(RECORDED.read_text(), _names("flop"))
    res = seqbench.evaluate(meas, "flop", 0.5)
    assert res["ok"] and not res["faults"]
    delays = [t["delay_s"] for t in res["timings"]]
    assert len(delays) == 5 and all(0 < d < seqbench.PERIOD_S / 4 for d in delays)


def test_missing_measure_raises():
    text = "\n".join(ln for ln in RECORDED.read_text().splitlines()
                     if not ln.startswith("q_held4 "))
    with pytest.raises(ReportError, match="q_held4"):
        seqbench.parse_measures(text, _names("flop"))


def test_output_without_measurement_block_raises():
    text = "\n".join(ln for ln in RECORDED.read_text().splitlines()
                     if "Measurements for Transient Analysis" not in ln)
    with pytest.raises(ReportError, match="lacks the measure"):
        seqbench.parse_measures(text, _names("flop"))


def test_failed_timing_measure_is_a_fault():
    text = RECORDED.read_text().splitlines()
    text = [ln for ln in text if not ln.startswith("tcq4 ")]
    text.append("Error: measure  tcq4  (TARG) : out of interval")
    meas = seqbench.parse_measures("\n".join(text), _names("flop"))
    assert meas["tcq4"] is None
    res = seqbench.evaluate(meas, "flop", 0.5)
    assert not res["ok"]
    assert any("cycle 4" in f and "never rises" in f for f in res["faults"])


@pytest.mark.parametrize("volts,why", [("0.000000e+00", "expected 1"),
                                       ("2.500000e-01", "not within 10%")])
def test_wrong_or_unsettled_sample_fails(volts, why):
    text = [ln if not ln.startswith("q_before_fall6 ") else f"q_before_fall6      =  {volts}"
            for ln in RECORDED.read_text().splitlines()]
    res = seqbench.evaluate(seqbench.parse_measures("\n".join(text), _names("flop")), "flop", 0.5)
    assert not res["ok"]
    assert res["faults"] == [f for f in res["faults"] if "cycle 6 before_fall" in f]
    assert why in res["faults"][0]
    assert not res["cycles"][6]["ok"] and all(c["ok"] for i, c in enumerate(res["cycles"]) if i != 6)


# ---- the real check on the pre-layout netlists (one ngspice run each) ----------

def test_prelayout_dff_passes(scratch):
    folder = scratch
    net = prelayout("proof_dff", folder)
    rec = seqbench.capture_check(net, "distem__proof_dff", ("D", "CLK", "Q"), TT,
                                 folder / "run", "flop")
    assert rec["ok"], rec["faults"]
    assert all(c["ok"] for c in rec["cycles"])
    assert {c["captured"] for c in rec["cycles"]} == {0, 1}
    cq = [t for t in rec["timings"] if t["what"] == "clk_to_q"]
    assert len(cq) == 5 and {t["q_rise"] for t in cq} == {True, False}
    # the edges' clk-to-Q agree with each other (same direction, same state)
    for rise in (True, False):
        d = [t["delay_s"] for t in cq if t["q_rise"] == rise]
        assert max(d) - min(d) < 0.02 * max(d)
    assert 0 < rec["clk_to_q_min_s"] <= rec["clk_to_q_max_s"] < seqbench.PERIOD_S / 4


def test_dff_with_d_and_clk_swapped_fails(scratch):
    folder = scratch
    net = prelayout("proof_dff", folder)
    bad = folder / "swapped.spice"
    bad.write_text(net.read_text() + "\n* the flop with D and CLK swapped at the instance\n"
                   ".subckt swapped CLK D VGND VNB VPB VPWR Q\n"
                   "X1 D CLK VGND VNB VPB VPWR Q distem__proof_dff\n.ends\n")
    assert spice.subckt_pins(bad.read_text(), "swapped") == spice.subckt_pins(
        net.read_text(), "distem__proof_dff")
    rec = seqbench.capture_check(bad, "swapped", ("D", "CLK", "Q"), TT, folder / "run", "flop")
    assert not rec["ok"]
    assert sum(not c["ok"] for c in rec["cycles"]) >= 3


def test_prelayout_latch_passes(scratch):
    folder = scratch
    net = prelayout("proof_latch", folder)
    rec = seqbench.capture_check(net, "distem__proof_latch", ("D", "GATE", "Q"), TT,
                                 folder / "run", "latch")
    assert rec["ok"], rec["faults"]
    whats = {t["what"] for t in rec["timings"] if t["delay_s"]}
    assert whats == {"clk_to_q", "d_to_q"}       # opens onto D, and follows D while open


def test_latch_checked_as_flop_fails(scratch):
    # A transparent latch passes D changes made while GATE is high: the flop
    # check must see that.
    folder = scratch
    net = prelayout("proof_latch", folder)
    rec = seqbench.capture_check(net, "distem__proof_latch", ("D", "GATE", "Q"), TT,
                                 folder / "run", "flop")
    assert not rec["ok"]
    assert any("before_fall" in f for f in rec["faults"])


def test_pins_that_do_not_match_the_subckt_are_refused(scratch):
    folder = scratch
    net = prelayout("proof_dff", folder)
    with pytest.raises(DistemError, match="unknown"):
        seqbench.capture_check(net, "distem__proof_dff", ("D", "GATE", "Q"), TT,
                               folder / "run", "flop")
