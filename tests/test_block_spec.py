"""The block's spec (flow/distem_block/spec.toml, distem.block_spec): the
committed SDC, config.mk and STA script agree with it; a copy of each nudged
just past one value, up and down, fails naming that value; a statement the
comparison needs and cannot find raises; a malformed spec is refused by name.

tests/cases/block_6_final.sdc is the routed SDC OpenROAD wrote from
constraint.sdc in a real `distem block` run (the SDC block.sta reads)."""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from distem import block, block_spec, paths
from distem.block_spec import SpecError
from distem.corners import all_corners

CASES = Path(__file__).parent / "cases"
DESIGN = paths.REPO / "flow" / "distem_block"
SPEC = block_spec.load()
SPEC_TEXT = block_spec.spec_path().read_text()
SDC = (DESIGN / "constraint.sdc").read_text()
ROUTED = (CASES / "block_6_final.sdc").read_text()
CONFIG = (DESIGN / "config.mk").read_text()
PORTS = block_spec.design_ports((DESIGN / "distem_block.v").read_text(), "distem_block.v")


def _sdc(text: str) -> list[str]:
    return block_spec.compare_sdc(SPEC, text, "constraint.sdc", PORTS)


def _routed(text: str) -> list[str]:
    return block_spec.compare_sdc(SPEC, text, "6_final.sdc", PORTS, routed=True)


def _edit(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, f"the edit's anchor {old!r} is not once in the text"
    return text.replace(old, new)


def _sta(corner: str) -> str:
    return block.sta_script(SPEC, corner, Path("results"))


# ---- the spec itself

def test_spec_corners_are_those_of_corners_toml_each_with_its_rc_corner():
    assert list(SPEC.corners) == list(all_corners())
    for name, c in SPEC.corners.items():
        assert c.distem_liberty == f"distem__{name}.lib" and (paths.LIB / c.distem_liberty).is_file()
        assert c.rc in SPEC.rc
    assert SPEC.design == block.DESIGN


def test_spec_design_limits_follow_their_rule_from_the_distem_liberty():
    """The comment in spec.toml says how the limits were chosen; recompute them."""
    libs = {c: paths.LIB / s.distem_liberty for c, s in SPEC.corners.items()}
    tr, cap = block_spec.derived_limits(libs, SPEC.slew_corner)
    assert block_spec.same(tr, SPEC.max_transition), tr
    assert block_spec.same(cap, SPEC.max_capacitance), cap


def test_spec_rc_corner_is_the_one_extraction_orfs_writes():
    fh = Path(os.environ["FLOW_HOME"])
    plat = fh / "platforms" / SPEC.platform
    rules = plat / SPEC.rc["X"].rules
    args = (rules.read_text(), (fh / "scripts" / "final_report.tcl").read_text(), (plat / "config.mk").read_text())
    assert block_spec.compare_rc(SPEC, *args) == []
    # a second extraction corner in the flow, one the spec does not pair, is a problem
    two = args[1].replace("define_process_corner -ext_model_index 0 X",
                          "define_process_corner -ext_model_index 0 X\n  define_process_corner -ext_model_index 1 Y")
    assert any("Y that the spec does not pair" in p for p in block_spec.compare_rc(SPEC, args[0], two, args[2]))
    # the spec naming a model the rules file does not hold
    spec1 = block_spec.parse(_edit(SPEC_TEXT, "model_index = 0", "model_index = 1"))
    assert any("model_index 1" in p for p in block_spec.compare_rc(spec1, *args))
    with pytest.raises(SpecError, match="DensityRate"):
        block_spec.compare_rc(SPEC, args[0].replace("DensityRate", "Density"), *args[1:])
    with pytest.raises(SpecError, match="define_process_corner"):
        block_spec.compare_rc(SPEC, args[0], args[1].replace("define_process_corner", "# dpc"), args[2])


@pytest.mark.parametrize("old, new, words", [
    ("period = 5500.0\n", "", "[clock] lacks 'period'"),
    ("period = 5500.0", "period = 5500.0\nperod = 1", "unknown key(s) perod"),
    ("period = 5500.0", 'period = "fast"', "period = 'fast' is not a number"),
    ("max_fanout = 8", "max_fanout = 8.5", "max_fanout = 8.5 is not an integer"),
    ("period = 5500.0", "period = 0.0", "clock.period = 0.0 must be positive"),
    ("early = 0.90", "early = 1.01", "derate.early = 1.01"),
    ("late = 1.10", "late = 0.99", "derate.late = 0.99"),
    ("input_delay = 1100.0", "input_delay = 5500.0", "io.input_delay = 5500.0"),
    ('time = "ns"', 'time = "ps"', "[units] time = 'ps'"),
    ('[corners.ff_025C_0v50]\ndistem_liberty = "distem__ff_025C_0v50.lib"\n'
     'hd_liberty = "sky130_fd_sc_hd__tt_025C_1v80.lib"\nrc = "X"\n', "",
     "corner(s) ff_025C_0v50 of distem/corners.toml are not in the spec"),
    ("[corners.ff_025C_0v50]", '[corners.xx_025C_0v50]\ndistem_liberty = "a"\nhd_liberty = "b"\nrc = "X"\n'
     "[corners.ff_025C_0v50]", "corner(s) xx_025C_0v50 in the spec are not in distem/corners.toml"),
    ('corner = "tt_025C_0v50"', 'corner = "tt_025C_1v80"', "flow.corner = 'tt_025C_1v80'"),
    ('hd_liberty = "sky130_fd_sc_hd__tt_025C_1v80.lib"\nrc = "X"\n\n[corners.ss',
     'hd_liberty = "sky130_fd_sc_hd__tt_025C_1v80.lib"\nrc = "Y"\n\n[corners.ss',
     "rc = 'Y' is not an [rc.*] table"),
    ("[rc.X]", "[rcx]", "unknown table(s) rcx"),
    ("[clock]", "[clock", "not valid TOML"),
])
def test_malformed_spec_is_refused_by_name(old, new, words):
    with pytest.raises(SpecError) as exc:
        block_spec.parse(_edit(SPEC_TEXT, old, new))
    assert words in str(exc.value)


def test_missing_spec_file_is_named(tmp_path):
    with pytest.raises(SpecError, match="nosuch.toml does not exist"):
        block_spec.load(tmp_path / "nosuch.toml")


# ---- the committed files agree

def test_constraint_sdc_agrees_with_the_spec():
    assert _sdc(SDC) == []


def test_routed_sdc_agrees_with_the_spec():
    assert _routed(ROUTED) == []


def test_config_agrees_with_the_spec():
    assert block_spec.compare_config(SPEC, CONFIG, "config.mk") == []


@pytest.mark.parametrize("corner", list(all_corners()))
def test_sta_script_agrees_with_the_spec(corner):
    assert block_spec.compare_sta(SPEC, corner, _sta(corner), "sta.tcl") == []


# ---- each value nudged just past, up and down, fails naming it; the same
# value written another way passes

# (spec key, anchor in constraint.sdc, same value written otherwise, up, down)
SDC_NUDGES = [
    ("clock.period", "set clk_period    5500.0", "set clk_period 5500",
     "set clk_period 5500.001", "set clk_period 5499.999"),
    ("io.input_delay", "set_input_delay  [expr {$clk_period * $clk_io_pct}]",
     "set_input_delay 1100.0000",
     "set_input_delay [expr {$clk_period * $clk_io_pct + 0.001}]",
     "set_input_delay [expr {$clk_period * $clk_io_pct - 0.001}]"),
    ("io.output_delay", "set_output_delay [expr {$clk_period * $clk_io_pct}]",
     "set_output_delay [expr {$clk_period / 5}]",
     "set_output_delay 1100.001", "set_output_delay 1099.999"),
    ("derate.early", "-early 0.90", "-early 0.9000", "-early 0.901", "-early 0.899"),
    ("derate.late", "-late  1.10", "-late 1.1", "-late 1.101", "-late 1.099"),
    ("limits.max_transition", "set_max_transition  910.0", "set_max_transition 910",
     "set_max_transition 910.001", "set_max_transition 909.999"),
    # write_sdc prints 4 decimals: 0.0001 pF is the step the routed SDC can show
    ("limits.max_capacitance", "set_max_capacitance 0.031", "set_max_capacitance 0.0310",
     "set_max_capacitance 0.0311", "set_max_capacitance 0.0309"),
    ("limits.max_fanout", "set_max_fanout      8 ", "set_max_fanout 8.0 ",
     "set_max_fanout 9 ", "set_max_fanout 7 "),
]


def test_every_spec_value_has_its_nudge():
    assert sorted(k for k, *_ in SDC_NUDGES) == sorted(SPEC.values())


@pytest.mark.parametrize("key, anchor, same, up, down", SDC_NUDGES, ids=[n[0] for n in SDC_NUDGES])
def test_sdc_value_nudged_fails_and_same_passes(key, anchor, same, up, down):
    assert _sdc(_edit(SDC, anchor, same)) == []
    for new in (up, down):
        probs = _sdc(_edit(SDC, anchor, new))
        assert probs and any(f"spec {key}" in p for p in probs), (new, probs)


# (spec key, anchor in the routed 6_final.sdc, up, down)
ROUTED_NUDGES = [
    ("clock.period", "-period 5500.0000", "-period 5500.0010", "-period 5499.9990"),
    ("io.input_delay", "set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {din[3]}]",
     "set_input_delay 1100.0010 -clock [get_clocks {core_clock}] -add_delay [get_ports {din[3]}]",
     "set_input_delay 1099.9990 -clock [get_clocks {core_clock}] -add_delay [get_ports {din[3]}]"),
    ("io.output_delay", "set_output_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {err_any[1]}]",
     "set_output_delay 1100.0010 -clock [get_clocks {core_clock}] -add_delay [get_ports {err_any[1]}]",
     "set_output_delay 1099.9990 -clock [get_clocks {core_clock}] -add_delay [get_ports {err_any[1]}]"),
    ("derate.early", "-early 0.9000", "-early 0.9010", "-early 0.8990"),
    ("derate.late", "-late 1.1000", "-late 1.1010", "-late 1.0990"),
    ("limits.max_transition", "set_max_transition 910.0000", "set_max_transition 910.0010",
     "set_max_transition 909.9990"),
    ("limits.max_capacitance", "set_max_capacitance 0.0310", "set_max_capacitance 0.0311",
     "set_max_capacitance 0.0309"),
    ("limits.max_fanout", "set_max_fanout 8", "set_max_fanout 9", "set_max_fanout 7"),
]


@pytest.mark.parametrize("key, anchor, up, down", ROUTED_NUDGES, ids=[n[0] for n in ROUTED_NUDGES])
def test_routed_sdc_value_nudged_fails(key, anchor, up, down):
    for new in (up, down):
        probs = _routed(_edit(ROUTED, anchor, new))
        assert probs and any(f"spec {key}" in p for p in probs), (new, probs)


@pytest.mark.parametrize("old, new, words", [
    ("set clk_name      core_clock", "set clk_name core_clk", "spec clock.name 'core_clock'"),
    ("set clk_port_name clk", "set clk_port_name din", "spec clock.port clk"),
    ("set_units -time ns -capacitance pF", "set_units -time ps -capacitance pF", "spec units.time ns"),
    ("set_timing_derate -early 0.90", "set_timing_derate -early -data 0.90", "restricted by -data"),
    ("set_max_transition  910.0 [current_design]", "set_max_transition 910.0 [all_outputs]",
     "is not on the design alone (limits.max_transition"),
    ("current_design distem_block", "current_design other_block", "spec flow.design distem_block"),
    ("set non_clock_inputs [all_inputs -no_clocks]", "set non_clock_inputs [get_ports {din[0] din[1]}]",
     "no set_input_delay on din[2]"),
    ("[all_inputs -no_clocks]", "[all_inputs]", "set_input_delay on clk: spec io.input_delay is for the non-clock"),
    ("[all_outputs]\n", "[all_outputs]\nset_false_path -from [get_ports {din[0]}]\n",
     "a statement the spec does not cover"),
    ("create_clock -name $clk_name -period $clk_period $clk_port",
     "create_clock -name $clk_name -period $clk_period $clk_port\ncreate_clock -name c2 -period 10 [get_ports {din[0]}]",
     "2 clocks, the spec has one"),
])
def test_sdc_other_disagreements_are_named(old, new, words):
    probs = _sdc(_edit(SDC, old, new))
    assert any(words in p for p in probs), probs


@pytest.mark.parametrize("drop, words", [
    ("set_timing_derate -late  1.10\n", "no set_timing_derate -late statement"),
    ("set_max_fanout      8     [current_design]\n", "no set_max_fanout statement"),
    ("create_clock -name $clk_name -period $clk_period $clk_port\n", "no create_clock statement"),
    ("set_units -time ns -capacitance pF\n", "no set_units statement"),
    ("set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]\n",
     "no set_output_delay statement"),
])
def test_sdc_missing_statement_raises(drop, words):
    with pytest.raises(SpecError, match=re.escape(words)):
        _sdc(_edit(SDC, drop, ""))


def test_routed_sdc_may_lack_set_units_but_not_a_port_delay():
    assert "set_units" not in ROUTED and _routed(ROUTED) == []
    cut = _edit(ROUTED, "set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay "
                        "[get_ports {err[5]}]\n", "")
    assert any("no set_input_delay on err[5]" in p for p in _routed(cut))


@pytest.mark.parametrize("old, new, words", [
    ("set clk_io_pct    0.2\n", "", "variable $clk_io_pct is used before it is set"),
    ("[all_outputs]", "[all_outputs", "never closes its bracket"),
    ("{$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]",
     "{$clk_period ** $clk_io_pct}] -clock $clk_name [all_outputs]", "is not plain arithmetic"),
    ("[all_inputs -no_clocks]", "[all_registers]", "cannot evaluate [all_registers]"),
])
def test_sdc_the_reader_cannot_follow_raises(old, new, words):
    with pytest.raises(SpecError, match=re.escape(words)):
        _sdc(_edit(SDC, old, new))


# ---- config.mk

@pytest.mark.parametrize("old, new, key", [
    ("lib/distem__tt_025C_0v50.lib", "lib/distem__ss_025C_0v50.lib", "spec flow.corner"),
    ("$(DISTEM_BLOCK)/constraint.sdc", "$(DISTEM_BLOCK)/other.sdc", "spec flow.sdc"),
    ("PLATFORM        = sky130hd", "PLATFORM        = sky130hs", "spec flow.platform"),
    ("DESIGN_NAME     = distem_block", "DESIGN_NAME     = other", "spec flow.design"),
    ("export EQUIVALENCE_CHECK = 0", "export EQUIVALENCE_CHECK = 0\nexport RCX_RULES = $(DISTEM_BLOCK)/my.rules",
     "spec rc rules"),
])
def test_config_disagreement_names_the_value(old, new, key):
    probs = block_spec.compare_config(SPEC, _edit(CONFIG, old, new), "config.mk")
    assert any(key in p for p in probs), probs


def test_config_missing_assignment_raises():
    text = "\n".join(ln for ln in CONFIG.splitlines() if "SDC_FILE" not in ln)
    with pytest.raises(SpecError, match="no SDC_FILE assignment"):
        block_spec.compare_config(SPEC, text, "config.mk")


# ---- the STA script

@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("lib/distem__tt_025C_0v50.lib", "lib/distem__ss_025C_0v50.lib"),
     "spec corners.tt_025C_0v50"),
    (lambda t: t.replace("results/6_final.spef", "results/5_route.spef"), "spec corners.tt_025C_0v50 rc X"),
    (lambda t: t.replace("results/6_final.sdc", "results/4_cts.sdc"), "spec flow.routed_sdc"),
    (lambda t: t.replace("link_design distem_block", "link_design other"), "spec flow.design"),
    (lambda t: t.replace("read_sdc", "set_timing_derate -late 1.0\nread_sdc"), "outside the SDC the spec checks"),
    (lambda t: re.sub(r"^(read_spef .*)\n", "", t, flags=re.M).replace('puts "DISTEM_STA done"',
                                                                       'read_spef results/6_final.spef\nputs "x"'),
     "read_spef results/6_final.spef comes after the first report"),
])
def test_sta_script_disagreement_names_the_value(edit, words):
    text = _sta("tt_025C_0v50")
    changed = edit(text)
    assert changed != text
    probs = block_spec.compare_sta(SPEC, "tt_025C_0v50", changed, "sta.tcl")
    assert any(words in p for p in probs), probs


def test_sta_script_without_read_spef_raises():
    text = re.sub(r"^read_spef .*\n", "", _sta("ss_025C_0v50"), flags=re.M)
    with pytest.raises(SpecError, match="no read_spef statement"):
        block_spec.compare_sta(SPEC, "ss_025C_0v50", text, "sta.tcl")


def test_sta_script_of_an_unknown_corner_raises():
    with pytest.raises(SpecError, match="corner 'xx_025C_0v50' is not in the spec"):
        block_spec.compare_sta(SPEC, "xx_025C_0v50", _sta("tt_025C_0v50"), "sta.tcl")


# ---- the max_transition rule reaches every input pin, a flop's data input too

def _lib(d_slews: str) -> str:
    delay = ('cell_rise ("t") {{ index_1 ("{s}"); index_2 ("0.001, 0.002, 0.004"); '
             'values ("1, 2, 3", "1, 2, 3", "1, 2, 3"); }}')
    constraint = ('rise_constraint ("c") {{ index_1 ("{s}"); index_2 ("{d}"); '
                  'values ("1, 2, 3", "1, 2, 3", "1, 2, 3"); }}')
    return ('library (x) {\n'
            '  cell ("c_inv") { pin ("Y") { timing () { related_pin : "A"; '
            + delay.format(s="50, 300, 950") + ' } } }\n'
            '  cell ("c_ff") {\n'
            '    pin ("Q") { timing () { related_pin : "CLK"; timing_type : "rising_edge"; '
            + delay.format(s="50, 500, 1300") + ' } }\n'
            '    pin ("D") { timing () { related_pin : "CLK"; timing_type : "setup_rising"; '
            + constraint.format(s="50, 500, 1300", d=d_slews) + ' } }\n'
            '  }\n}\n')


@pytest.mark.parametrize("d_slews, want", [("50, 400, 900", 900.0), ("50, 500, 1000", 950.0)])
def test_derived_max_transition_takes_a_flop_data_pin(tmp_path, d_slews, want):
    p = tmp_path / "x.lib"
    p.write_text(_lib(d_slews))
    tr, cap = block_spec.derived_limits({"c": p}, "c")
    assert tr == want and cap == 0.004
