"""The OpenROAD block with distem__inv_2 (distem.block): one real run per
session, each sign-off step must pass; the report parsers fail loudly on
truncated or damaged reports (tests/cases/block_*, cut from real runs)."""
from __future__ import annotations

from pathlib import Path

import pytest

from distem import block, paths
from distem.errors import ReportError

CASES = Path(__file__).parent / "cases"
STEPS = ("block.flow", "block.drc.klayout", "block.drc.magic", "block.lvs", "block.sta")


@pytest.fixture(scope="session")
def block_run() -> dict:
    """step -> StepResult of one fresh `make block` run in build/block/
    (run_all redraws the cell and rewrites its schematic netlist first)."""
    results = block.run_all()
    return {r.step: r for r in results}


def test_block_runs_every_step(block_run):
    assert tuple(block_run) == STEPS


@pytest.mark.parametrize("step", STEPS)
def test_block_step_passes(block_run, step):
    r = block_run[step]
    assert r.ok, f"{r.line()}  {r.detail}"


def test_block_keeps_every_inverter(block_run):
    want = block.distem_instances((block.design_dir() / "inv_block.v").read_text())
    assert len(want) == 8
    got = block.distem_instances((block.results_dir(paths.BUILD / "block") / "6_final.v").read_text())
    assert got == want


def test_block_lvs_uses_schematic_reference(block_run):
    assert "EXTRACTED" not in block_run["block.lvs"].detail


# ---- netgen report parser

def _netgen(name: str):
    p = CASES / name
    return block.parse_netgen(p.read_text(), p, ("inv_block", "distem__inv_2"),
                              block.empty_subckts(block.hd_spice()))


def test_netgen_match_passes():
    ok, fig, detail = _netgen("block_netgen_match.rpt")
    assert ok, detail
    assert fig.startswith("match uniquely")
    assert "sky130_fd_sc_hd__tapvpwrvgnd_1" in detail


def test_netgen_truncated_raises():
    with pytest.raises(ReportError, match="Final result"):
        _netgen("block_netgen_truncated.rpt")


def test_netgen_flattened_cell_with_devices_fails():
    ok, _, detail = _netgen("block_netgen_flattened.rpt")
    assert not ok
    assert "flattened cells with devices: distem__inv_2" in detail
    assert "distem__inv_2 was never compared" in detail


def test_netgen_property_error_fails():
    text = (CASES / "block_netgen_match.rpt").read_text() + "\nThe following cells had property errors:\n"
    ok, _, detail = block.parse_netgen(text, CASES / "x", ("inv_block",), set())
    assert not ok and "property errors" in detail


def test_empty_subckts_are_fill_and_tap_only():
    empty = block.empty_subckts(block.hd_spice())
    assert {"sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"} <= empty
    assert "sky130_fd_sc_hd__decap_3" not in empty
    assert "sky130_fd_sc_hd__dfxtp_1" not in empty


# ---- OpenSTA log parser

def _sta(name: str) -> dict:
    p = CASES / name
    return block.parse_sta(p.read_text(), p)


def test_sta_parses_slacks():
    r = _sta("block_sta_ok.txt")
    assert r["errors"] == [] and r["unannotated"] == 0
    assert r["setup"] == pytest.approx(798.961)
    assert r["hold"] > 0 and r["distem_setup"] > 0
    assert r["limit_violations"] == 8


def test_sta_truncated_raises():
    with pytest.raises(ReportError, match="DISTEM_STA"):
        _sta("block_sta_truncated.txt")


def test_sta_missing_slack_raises():
    with pytest.raises(ReportError, match="no slack line in the setup report"):
        _sta("block_sta_noslack.txt")


def test_sta_counts_unannotated():
    assert _sta("block_sta_unannotated.txt")["unannotated"] == 3


# ---- Magic DRC log parser

def test_magic_drc_parses_count():
    p = CASES / "block_magic_drc_ok.txt"
    n, why, _ = block.parse_magic_drc(p.read_text(), p)
    assert n == 0 and why == {}


def test_magic_drc_truncated_raises():
    p = CASES / "block_magic_drc_truncated.txt"
    with pytest.raises(ReportError, match="DISTEM_DRC"):
        block.parse_magic_drc(p.read_text(), p)


def test_instance_counter():
    text = "(* keep *) distem__inv_2 u_a (.A(x), .Y(y));\n distem__inv_2 \\u_b[0]  (.A(y));\n"
    assert block.distem_instances(text) == ["\\u_b[0]", "u_a"]


def test_unconnected_output_is_told_from_a_routed_one():
    netlist = (" sky130_fd_sc_hd__clkbuf_8 clkload0 (.A(clknet_1_0__leaf_clk));\n"
               " sky130_fd_sc_hd__clkbuf_8 clkbuf0 (.A(clk),\n    .X(clknet_0_clk));\n")
    assert block._unconnected(netlist, "clkload0/X")
    assert not block._unconnected(netlist, "clkbuf0/X")
    with pytest.raises(ReportError):
        block._unconnected(netlist, "nosuch/X")
