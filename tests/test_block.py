"""The OpenROAD block with every Distem cell (distem.block): one real run
per session, each sign-off step must pass; the report parsers fail loudly on
truncated or damaged reports (tests/cases/block_*, cut from real runs); the
STA gates (every slack >= 0, no limit violation but hd's known one) each have
a case on their limit and one just past it."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from distem import block, block_spec, cells, paths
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


# The CLK slew at a Distem flop in the committed block report against a fresh
# run: the flow is seeded and repeats on one machine; 10 % allows another
# machine's thread order and still tells a clock tree rebuilt.
CLK_SLEW_AGREE = 0.10


def test_committed_block_report_is_the_fresh_run(block_run):
    """KNOWN_GAPS.md reads flow/distem_block/report.md: the same steps with the
    same verdicts as a fresh run, the same count of known hd slew violations
    at each corner, and each Distem flop's CLK slew within CLK_SLEW_AGREE."""
    from distem import gaps
    committed = gaps.signoff_table(block.report_path())
    assert {s: ok for s, (ok, _) in committed.items()} == {s: r.ok for s, r in block_run.items()}, \
        "run `distem block` and commit flow/distem_block/report.md"
    for c in all_corners():
        step = f"block.sta.{c}"
        old, new = committed[step][1], block_run[step].figure
        assert gaps.hd_slew_count(old) == gaps.hd_slew_count(new), step
        for flop in block.block_flops():
            key = flop.removeprefix("distem__")
            a, b = gaps.clk_slew(old, key, step), gaps.clk_slew(new, key, step)
            assert abs(a - b) <= CLK_SLEW_AGREE * b, f"{step} CLK slew at {key}: {a} vs {b}"


def test_block_report_text_has_every_step(block_run):
    text = block.report_text(list(block_run.values()))
    assert [ln.split(" | ")[0].strip("| ") for ln in text.splitlines() if ln.startswith("| block.")] == list(STEPS)


def test_block_routed_sdc_agrees_with_the_spec(block_run):
    res = block.results_dir(paths.BUILD / "block")
    spec = block_spec.load()
    ports = block_spec.design_ports((block.design_dir() / f"{block.DESIGN}.v").read_text(), "v")
    assert block_spec.compare_sdc(spec, (res / spec.routed_sdc).read_text(), spec.routed_sdc, ports,
                                  routed=True) == []


def test_block_keeps_every_distem_instance(block_run):
    want = block.design_instances()
    assert set(want) == {c.name for c in cells.registry().values()}
    assert len(want["distem__inv_2"]) == 8 and len(want["distem__error4_1"]) == 2
    assert len(want["distem__dff_1"]) == 13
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


# ---- the STA verdict (block.judge_sta): the slack gate and the limit gate.
# block_sta_ss.txt is block.sta.ss_025C_0v50 of a real run and block_6_final.v
# that run's routed netlist. The block_sta_slack_* and block_sta_limit_* cases
# are copies of block_sta_ss.txt with one line edited or one table row added;
# each says so on its first line.

SPEC = block_spec.load()
NETLIST = (CASES / "block_6_final.v").read_text()
REAL = (CASES / "block_sta_ss.txt").read_text()


def _judge(text: str, log: Path = CASES / "block_sta_ss.txt"):
    return block.judge_sta(text, log, CELL_NAMES, NETLIST, SPEC, "block.sta.ss_025C_0v50")


def _case(name: str):
    return _judge((CASES / name).read_text(), CASES / name)


def _row(table_title: str, row: str, text: str = REAL) -> str:
    """`text` with `row` added under the column rule of the table `table_title`."""
    i = text.index(f"DISTEM_STA limits\n{table_title}\n")
    j = text.index("-" * 20, i)
    k = text.index("\n", j) + 1
    return text[:k] + row + "\n" + text[k:]


def test_real_sta_log_passes_and_counts_the_known_hd_gap():
    r = _judge(REAL)
    assert r.ok, r.detail
    assert "setup 551.112 ns" in r.figure
    assert "limit violations 0 (+10 max slew at hd pins against hd's 1.8 V limits, known gap)" in r.figure
    assert r.detail.startswith("known gap: err_any[0]$_DFF_P_/D max slew 383.892 > 1.5")


def test_sta_slack_zero_passes_and_minus_one_ps_fails():
    assert _case("block_sta_slack_zero.txt").ok
    r = _case("block_sta_slack_minus.txt")
    assert not r.ok and "slack below 0 in the setup report" in r.detail


@pytest.mark.parametrize("section, old", [("hold", "39.706"), ("through distem__inv_2", "2390.973")])
def test_sta_slack_gate_holds_for_hold_and_each_cell_path(section, old):
    """In-test edits of the real log: the first slack line of `section`."""
    i = REAL.index(f"DISTEM_STA {section}\n")
    j = REAL.index(f"{old}   slack (MET)", i)
    def at(new: str) -> str:
        return REAL[:j] + new + REAL[j + len(f"{old}   slack (MET)"):]
    assert _judge(at("0.000   slack (MET)")).ok
    assert not _judge(at("-0.001   slack (VIOLATED)")).ok
    # a violation OpenSTA rounds to -0.000 still fails: the report says VIOLATED
    assert not _judge(at("-0.000   slack (VIOLATED)")).ok


def test_limit_at_a_distem_pin_zero_slack_passes_and_minus_one_ps_fails():
    assert _case("block_sta_limit_distem_zero.txt").ok
    r = _case("block_sta_limit_distem_minus.txt")
    assert not r.ok
    assert "u_err0/X max slew 950.001 > 950 at a Distem pin (distem__error4_1)" in r.detail
    assert "limit violations 1 " in r.figure


def test_limit_against_the_design_limit_at_an_hd_pin_zero_passes_and_past_fails():
    assert _case("block_sta_limit_design_zero.txt").ok
    r = _case("block_sta_limit_design_minus.txt")
    assert not r.ok
    assert "clkbuf_0_clk/X max capacitance 0.0311 > 0.031 against the spec's design limit" in r.detail


@pytest.mark.parametrize("actual, slack, ok", [("910.0000", "-908.5000", True), ("910.0010", "-908.5010", False)])
def test_hd_pin_past_its_own_limit_is_the_gap_only_within_the_design_limit(actual, slack, ok):
    text = _row("max slew", f"q_in[2]$_DFF_P_/D                       1.5000  {actual} {slack} (VIOLATED)")
    r = _judge(text)
    assert r.ok is ok, r.detail
    assert ("q_in[2]$_DFF_P_/D max slew 910.001 > 1.5 beyond the spec's design limit 910" in r.detail) is not ok


def test_limit_at_a_port_fails():
    r = _judge(_row("max slew", "dout[3]                                 910.0000  910.0010   -0.0010 (VIOLATED)"))
    assert not r.ok and "dout[3] max slew 910.001 > 910 at a port" in r.detail


def test_fanout_violation_fails():
    table = ("max fanout\n\nPin                                      Limit    Fanout     Slack\n" + "-" * 66 +
             "\nclkbuf_0_clk/X                               8         9        -1 (VIOLATED)\n\n")
    r = _judge(REAL.replace("DISTEM_STA done", table + "DISTEM_STA done"))
    assert not r.ok and "clkbuf_0_clk/X max fanout 9 > 8" in r.detail


@pytest.mark.parametrize("row, words", [
    ("u_err0/X                              950.0000  abc   -0.0010 (VIOLATED)", "cannot read"),
    ("u_err0/X                              950.0000  950.0010   -0.0100 (VIOLATED)", "is not limit"),
    ("nosuch/X                              950.0000  950.0010   -0.0010 (VIOLATED)", "instance nosuch"),
])
def test_limit_rows_that_cannot_be_read_raise(row, words):
    with pytest.raises(ReportError, match=words):
        _judge(_row("max slew", row))


def test_limit_row_before_its_title_raises():
    text = REAL.replace("DISTEM_STA limits\nmax slew\n", "DISTEM_STA limits\nu_inv0/Y 1.5 2.0 -0.5 (VIOLATED)\nmax slew\n")
    with pytest.raises(ReportError, match="before any max slew/capacitance/fanout title"):
        _judge(text)


def test_sta_units_warning_fails():
    text = REAL.replace("DISTEM_STA annotation",
                        "Warning 345: 6_final.sdc line 1, time scale 1e-12 does not match library scale 1e-09.\n"
                        "DISTEM_STA annotation", 1)
    r = _judge(text)
    assert not r.ok and "does not match library scale" in r.detail


def test_sta_step_refuses_a_routed_sdc_that_left_the_spec(scratch):
    """block.sta compares the routed SDC with the spec before it times: a
    derate the flow lost or changed fails the step, naming the value."""
    res = block.results_dir(scratch)
    res.mkdir(parents=True)
    (res / "6_final.v").write_text(NETLIST)
    (res / "6_final.spef").write_text("")        # never read: the step stops before OpenSTA
    sdc = (CASES / "block_6_final.sdc").read_text()
    (res / "6_final.sdc").write_text(sdc.replace("set_timing_derate -late 1.1000", "set_timing_derate -late 1.0990"))
    r = block.sta(scratch, "tt_025C_0v50")
    assert not r.ok and "spec derate.late 1.1" in r.detail
    assert not (scratch / "sta" / "tt_025C_0v50" / "sta.log").exists()


# ---- the cell abstracts the flow reads (block.lef_with_cuts)

LEF_TAIL = "  PIN A\n    PORT\n      LAYER li1 ;\n        RECT 0.1 0.1 0.3 0.3 ;\n    END\n  END A\n"


def test_cuts_join_an_existing_obs_section():
    lef = ("MACRO distem__x\n" + LEF_TAIL + "  OBS\n      LAYER met1 ;\n        RECT 0 0 1 1 ;\n  END\n"
           "END distem__x\nEND LIBRARY\n")
    out = block.lef_with_cuts(lef, "distem__x", [[0.145, 1.105, 0.315, 1.275]], "mcon")
    assert out.count("  OBS\n") == 1
    obs = out[out.index("  OBS\n"):out.index("END distem__x")]
    assert "LAYER met1" in obs and "      LAYER mcon ;\n        RECT 0.145 1.105 0.315 1.275 ;\n" in obs
    assert out.endswith("  END\nEND distem__x\nEND LIBRARY\n")


def test_cuts_open_an_obs_section_when_there_is_none():
    lef = "MACRO distem__x\n" + LEF_TAIL + "END distem__x\nEND LIBRARY\n"
    out = block.lef_with_cuts(lef, "distem__x", [[0.0, 0.0, 0.17, 0.17]], "mcon")
    assert out.endswith("  END A\n  OBS\n      LAYER mcon ;\n        RECT 0.000 0.000 0.170 0.170 ;\n"
                        "  END\nEND distem__x\nEND LIBRARY\n")
    assert block.lef_with_cuts(lef, "distem__x", [], "mcon") == lef


def test_cuts_refuse_a_lef_without_the_macro_end():
    with pytest.raises(DistemError, match="no 'END distem__x' line"):
        block.lef_with_cuts("MACRO distem__x\n" + LEF_TAIL, "distem__x", [[0, 0, 0.17, 0.17]], "mcon")


# ---- the Distem flop's checks in the block (block._flop_paths). block_sta_dff_ss.txt
# is block.sta.ss_025C_0v50 of a real run with distem__dff_1 registering half the
# logic, block_6_final_dff.v that run's routed netlist.

DFF_CELLS = ("distem__dff_1", "distem__error4_1", "distem__inv_2")
DFF_FLOPS = {"distem__dff_1": "CLK"}
DFF_NETLIST = (CASES / "block_6_final_dff.v").read_text()
DFF_REAL = (CASES / "block_sta_dff_ss.txt").read_text()


def _judge_dff(text: str):
    return block.judge_sta(text, CASES / "block_sta_dff_ss.txt", DFF_CELLS, DFF_NETLIST, SPEC,
                           "block.sta.ss_025C_0v50", DFF_FLOPS)


def _in_section(section: str, old: str, new: str, text: str = DFF_REAL) -> str:
    i = text.index(f"DISTEM_STA {section}\n")
    j = text.index(old, i)
    assert j < text.index("DISTEM_STA ", i + 1), f"{old!r} is not in the {section} section"
    return text[:j] + new + text[j + len(old):]


def test_real_dff_log_passes_with_the_flop_checks():
    r = _judge_dff(DFF_REAL)
    assert r.ok, r.detail
    assert ("at dff_1: setup 719.976 ns (library setup 484.214), hold 727.096 ns (library hold 372.579), "
            "clk-to-Q 2098.198 ns (CLK slew 0.064 ns, Q load 0.0050 pF)") in r.figure
    f = block.parse_sta(DFF_REAL, CASES / "x", DFF_CELLS, DFF_FLOPS)["flops"]["distem__dff_1"]
    assert (f.endpoint, f.startpoint) == ("u_eany0", "u_erq0")


@pytest.mark.parametrize("section, old", [("flop distem__dff_1 setup", "719.976"),
                                          ("flop distem__dff_1 hold", "727.096")])
def test_flop_check_slack_zero_passes_and_minus_one_ps_fails(section, old):
    def at(new: str) -> str:
        return _in_section(section, f"{old}   slack (MET)", new)
    assert _judge_dff(at("0.000   slack (MET)")).ok
    for bad in ("-0.001   slack (VIOLATED)", "-0.000   slack (VIOLATED)"):
        r = _judge_dff(at(bad))
        assert not r.ok and f"slack below 0 in the {section} report" in r.detail


@pytest.mark.parametrize("section, old, words", [
    ("flop distem__dff_1 setup", "library setup time", "no single 'library setup time' row"),
    ("flop distem__dff_1 hold", "library hold time", "no single 'library hold time' row"),
    ("flop distem__dff_1 setup", "Endpoint: u_eany0", "endpoint dout_hd"),
    ("flop distem__dff_1 launch", "Startpoint: u_erq0", "startpoint q_err"),
])
def test_flop_reports_that_cannot_be_read_raise(section, old, words):
    new = {"library setup time": "library setup", "library hold time": "library hold",
           "Endpoint: u_eany0": "Endpoint: dout_hd[4]$_DFF_P_",
           "Startpoint: u_erq0": "Startpoint: q_err[4]$_DFF_P_"}[old]
    with pytest.raises(ReportError, match=re.escape(words)):
        _judge_dff(_in_section(section, old, new))


def test_flop_launch_report_without_its_slew_and_cap_columns_raises():
    text = _in_section("flop distem__dff_1 launch",
                       "   0.005  271.720 2098.198 2098.523 v u_erq0/Q (distem__dff_1)",
                       "2098.198 2098.523 v u_erq0/Q (distem__dff_1)")
    with pytest.raises(ReportError, match="lacks the slew and cap columns"):
        _judge_dff(text)


def test_a_missing_flop_section_raises():
    i = DFF_REAL.index("DISTEM_STA flop distem__dff_1 hold\n")
    j = DFF_REAL.index("DISTEM_STA flop distem__dff_1 launch\n")
    with pytest.raises(ReportError, match="DISTEM_STA flop distem__dff_1 hold"):
        _judge_dff(DFF_REAL[:i] + DFF_REAL[j:])


def test_sta_script_reports_every_flop_instance():
    """The flop sections name every distem__dff_1 instance's data and clock pins."""
    script = block.sta_script(SPEC, "ss_025C_0v50", Path("results"))
    insts = block.design_instances()["distem__dff_1"]
    for pin in ("D", "CLK"):
        m = re.search(r"-(?:to|from) \[get_pins \{([^}]*)\}\]", script[script.index(
            f"DISTEM_STA flop distem__dff_1 {'setup' if pin == 'D' else 'launch'}"):])
        assert sorted(m.group(1).split()) == sorted(f"{i}/{pin}" for i in insts)
