"""The OpenROAD block with every Distem cell (distem.block): one real run
per session, each sign-off step must pass; the report parsers fail loudly on
truncated or damaged reports (tests/cases/block_*, cut from real runs)."""
from __future__ import annotations

from pathlib import Path

import pytest

from distem import block, cells, paths
from distem.corners import all_corners
from distem.errors import DistemError, ReportError

CASES = Path(__file__).parent / "cases"
STEPS = ("block.flow", "block.drc.klayout", "block.drc.magic", "block.lvs",
         *(f"block.sta.{c}" for c in all_corners()))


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


def test_block_keeps_every_distem_instance(block_run):
    want = block.design_instances()
    assert set(want) == {c.name for c in cells.registry().values()}
    assert len(want["distem__inv_2"]) == 8 and len(want["distem__error4_1"]) == 2
    got = block.distem_instances((block.results_dir(paths.BUILD / "block") / "6_final.v").read_text())
    assert got == want


def _block_source(tmp: Path, text: str, monkeypatch):
    (tmp / f"{block.DESIGN}.v").write_text(text)
    monkeypatch.setattr(block, "design_dir", lambda: tmp)


def test_block_refuses_a_design_without_a_registered_cell(scratch, monkeypatch):
    src = (block.design_dir() / f"{block.DESIGN}.v").read_text()
    kept = "\n".join(ln for ln in src.splitlines() if "distem__error4_1" not in ln and ".X(merged" not in ln)
    _block_source(scratch, kept, monkeypatch)
    with pytest.raises(DistemError, match="leaves out registered cell.*distem__error4_1"):
        block.design_instances()


def test_block_refuses_an_unregistered_distem_cell(scratch, monkeypatch):
    src = (block.design_dir() / f"{block.DESIGN}.v").read_text()
    _block_source(scratch, src + "\n(* keep *) distem__nosuch_1 u_x (.A(a));\n", monkeypatch)
    with pytest.raises(DistemError, match="distem__nosuch_1, not registered"):
        block.design_instances()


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


CELL_NAMES = ("distem__error4_1", "distem__inv_2")


def test_sta_parses_the_path_through_each_cell_type():
    p = CASES / "block_sta_through_ok.txt"      # block.sta.ss_025C_0v50 of a real run
    r = block.parse_sta(p.read_text(), p, CELL_NAMES)
    assert r["through"] == {"distem__error4_1": pytest.approx(716.931), "distem__inv_2": pytest.approx(2404.249)}
    assert r["setup"] == pytest.approx(716.931) and r["limit_violations"] == 10


def test_sta_without_a_path_through_a_cell_type_raises():
    p = CASES / "block_sta_through_nopath.txt"
    with pytest.raises(ReportError, match="passes no instance of it"):
        block.parse_sta(p.read_text(), p, CELL_NAMES)


def test_sta_missing_a_cell_type_section_raises():
    p = CASES / "block_sta_ok.txt"               # a run from before error4_1 joined
    with pytest.raises(ReportError, match="DISTEM_STA through distem__error4_1"):
        block.parse_sta(p.read_text(), p, CELL_NAMES)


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
    text = ("(* keep *) distem__inv_2 u_a (.A(x), .Y(y));\n distem__inv_2 \\u_b[0]  (.A(y));\n"
            " distem__error4_1 u_e (.A(a), .B(b), .C(c), .D(d), .X(x));\n")
    assert block.distem_instances(text) == {"distem__error4_1": ["u_e"],
                                            "distem__inv_2": ["\\u_b[0]", "u_a"]}


def test_unconnected_output_is_told_from_a_routed_one():
    netlist = (" sky130_fd_sc_hd__clkbuf_8 clkload0 (.A(clknet_1_0__leaf_clk));\n"
               " sky130_fd_sc_hd__clkbuf_8 clkbuf0 (.A(clk),\n    .X(clknet_0_clk));\n")
    assert block._unconnected(netlist, "clkload0/X")
    assert not block._unconnected(netlist, "clkbuf0/X")
    with pytest.raises(ReportError):
        block._unconnected(netlist, "nosuch/X")
