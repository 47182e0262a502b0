"""The post-extraction bench: vector generator, logic functions, Icarus and
waveform parsers (on recorded outputs in tests/cases/bench_*), the
measurements on a synthetic waveform with known answers, and the real bench
of every registered cell at every corner (the records of the session's
sign-off run, see conftest), plus damaged inputs it must reject."""
from __future__ import annotations

import itertools
import json
import re
from pathlib import Path

import numpy as np
import pytest

from distem import characterize as ch
from distem import bench, cells, paths, spice, vectors
from distem.artifacts import Run
from distem.corners import all_corners
from scratchdirs import scratch_dir
from distem.errors import DistemError, ReportError
from conftest import COMBINATIONAL, FLOPS

CASES = Path(__file__).parent / "cases"
REGISTRY = cells.registry()
CORNERS = list(all_corners())
VDD = 0.5


def _scratch(*parts: str) -> Path:
    return scratch_dir(__file__, *parts)


# ---- vector sequence ------------------------------------------------------------

def test_one_input_sequence():
    assert vectors.sequence(["A"]) == [{"A": 0}, {"A": 1}, {"A": 0}]


@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_sequence_covers_every_combination_and_single_input_transition_once(n):
    names = [f"I{i}" for i in range(n)]
    seq = vectors.sequence(names)
    m = 1 << n
    assert all(list(v) == names for v in seq)
    assert {tuple(v.values()) for v in seq} == set(itertools.product((0, 1), repeat=n))
    pairs = [(tuple(a.values()), tuple(b.values())) for a, b in zip(seq, seq[1:])]
    assert all(sum(x != y for x, y in zip(a, b)) == 1 for a, b in pairs), \
        "a step changes no input or several"
    assert len(pairs) == len(set(pairs)) == m * n
    assert seq[0] == seq[-1] == dict.fromkeys(names, 0)
    assert vectors.transitions(seq) == set(pairs)
    # each input's both edges with every other input at 0
    zero = (0,) * n
    for i in range(n):
        one = tuple(int(k == i) for k in range(n))
        assert (zero, one) in pairs and (one, zero) in pairs
    assert vectors.sequence(names) == seq        # deterministic


@pytest.mark.parametrize("inputs", [[], ["A", "A"], ["A", "B", "C", "D", "E"]])
def test_sequence_refuses_bad_inputs(inputs):
    with pytest.raises(DistemError, match="vector sequence"):
        vectors.sequence(inputs)


# ---- logic functions ------------------------------------------------------------

@pytest.mark.parametrize("function,table", [
    ("!A", {(0,): 1, (1,): 0}),
    ("A'", {(0,): 1, (1,): 0}),
    ("A&B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A|B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
    ("A^B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("!(A*B)+0", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("A|B&!B", {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 1}),   # & binds tighter
])
def test_evaluate_truth_tables(function, table):
    names = ["A", "B"][:len(next(iter(table)))]
    for combo, want in table.items():
        assert vectors.evaluate(function, dict(zip(names, combo))) == want, (function, combo)


@pytest.mark.parametrize("function", ["!C", "A&", "(A", "A)", "A # B", ""])
def test_evaluate_refuses_bad_functions(function):
    with pytest.raises(DistemError, match="logic function"):
        vectors.evaluate(function, {"A": 1, "B": 0})


# ---- Icarus printout --------------------------------------------------------------

SEQ1 = [{"A": 0}, {"A": 1}, {"A": 0}]


def _icarus(name: str):
    return bench.parse_icarus((CASES / name).read_text(), 3, ("A",), ("Y",), SEQ1)


def test_parse_icarus_ok():
    assert _icarus("bench_icarus_ok.txt") == [{"Y": 1}, {"Y": 0}, {"Y": 1}]


@pytest.mark.parametrize("case,msg", [("bench_icarus_x.txt", "Y=x is not 0/1"),
                                      ("bench_icarus_z.txt", "Y=z is not 0/1"),
                                      ("bench_icarus_noend.txt", "lacks 'END 3'")])
def test_parse_icarus_fails_loudly(case, msg):
    with pytest.raises(ReportError, match=re.escape(msg)):
        _icarus(case)


def test_parse_icarus_missing_output_and_lines():
    with pytest.raises(ReportError, match="lacks"):
        bench.parse_icarus("", 3, ("A",), ("Y",))
    with pytest.raises(ReportError, match="printed 2 vector lines"):
        bench.parse_icarus("VEC 0 A=0 Y=1\nVEC 1 A=1 Y=0\nEND 3\n", 3, ("A",), ("Y",))
    with pytest.raises(ReportError, match="no value for Y"):
        bench.parse_icarus("VEC 0 A=0\nEND 1\n", 1, ("A",), ("Y",))
    with pytest.raises(ReportError, match="differ from"):
        bench.parse_icarus("VEC 0 A=1 Y=0\nEND 1\n", 1, ("A",), ("Y",), [{"A": 0}])


# ---- ngspice waveform ----------------------------------------------------------------

NAMES = ["v(a)", "v(y)", "i(vdut)"]


def test_parse_wave_ok():
    w = bench.parse_wave(CASES / "bench_wave_ok.txt", NAMES)
    assert list(w) == ["time"] + NAMES
    assert len(w["time"]) == 5 and w["v(y)"][0] == pytest.approx(0.4999988156)


@pytest.mark.parametrize("case,msg", [("bench_wave_badheader.txt", "columns"),
                                      ("bench_wave_nan.txt", "malformed rows"),
                                      ("bench_wave_truncated.txt", "malformed rows"),
                                      ("bench_wave_empty.txt", "is empty"),
                                      ("no_such_wave.txt", "no waveform file")])
def test_parse_wave_fails_loudly(case, msg):
    with pytest.raises(ReportError, match=msg):
        bench.parse_wave(CASES / case, NAMES)


# ---- netlist pins and stimulus ----------------------------------------------------

def _dut(inputs=("A",), outputs=("Y",), functions=None) -> bench.Dut:
    return bench.Dut("dut", Path("dut.spice"), (), (), inputs, outputs,
                     functions or {"Y": "!A"}, parasitics=False, clean=False)


def test_subckt_pins_with_continuation_and_parameters():
    text = "* x\n.subckt other P Q\n.ends\n.SUBCKT dut A Y\n+ VGND VNB\n+ VPB VPWR W=1\nX0 a b\n"
    assert spice.subckt_pins(text, "dut") == ("A", "Y", "VGND", "VNB", "VPB", "VPWR")
    with pytest.raises(DistemError, match="no '.subckt missing'"):
        spice.subckt_pins(text, "missing")


def test_pin_nodes_refuse_unknown_or_missing_pins():
    d = _dut()
    assert bench._pin_nodes(d, ("A", "VGND", "VNB", "VPB", "VPWR", "Y")) == \
        ["a", "0", "0", "vdut", "vdut", "y"]
    with pytest.raises(DistemError, match=r"unknown \['B'\]"):
        bench._pin_nodes(d, ("A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"))
    with pytest.raises(DistemError, match=r"missing \['VNB'\]"):
        bench._pin_nodes(d, ("A", "Y", "VGND", "VPB", "VPWR"))


def test_pwl_ramps_only_on_changes():
    text = bench.pwl([0, 1, 1, 0], 1e-6, bench.Edges(2e-8, 4e-8), VDD)
    pts = [float(x) for x in text.split()]
    assert pts == pytest.approx([0, 0, 1e-6, 0, 1.02e-6, 0.5, 3e-6, 0.5, 3.04e-6, 0])


SHAPE = [[0.001, -0.9], [0.1, -0.6], [0.2, -0.45], [0.5, 0.0], [0.8, 0.55], [0.9, 0.8], [0.999, 2.0]]


@pytest.mark.parametrize("rising", [True, False])
def test_shaped_edges_have_the_asked_slew_and_shape(rising):
    """The measured run's edges follow the library's input shape, scaled to
    the asked 20-80 % slew (rise for rising inputs, fall for falling)."""
    family = [{"slew_ns": 40.0, "points": SHAPE}]
    e = bench.Edges(30e-9, 50e-9, {"rise": family, "fall": family})
    values = [0, 1] if rising else [1, 0]
    pts = [float(x) for x in bench.pwl(values, 1e-6, e, VDD).split()]
    t, v = np.array(pts[0::2]), np.array(pts[1::2])
    assert np.all(np.diff(t) > 0) and len(t) == len(SHAPE) + 3
    lv = (v / VDD) if rising else (1 - v / VDD)

    def cross(x):
        return float(np.interp(x, lv, t))
    assert cross(0.8) - cross(0.2) == pytest.approx(30e-9 if rising else 50e-9, rel=1e-9)
    assert e.duration() == pytest.approx(50e-9 * ch.shape_span(SHAPE))


def test_pwl_keeps_a_short_ramp_distinct_late_in_a_long_run():
    """A 1 ns calibration ramp after 65 vectors of 256 us (16.6 ms): its two
    time points must stay distinct and increasing (ngspice stalls otherwise)."""
    text = bench.pwl([0] * 65 + [1], 256e-6, bench.Edges(1e-9, 1e-9), VDD)
    t = [float(x) for x in text.split()[::2]]
    assert all(b > a for a, b in zip(t, t[1:])), t
    assert t[-1] - t[-2] == pytest.approx(1e-9, rel=1e-3)


# ---- measurements on a synthetic inverter with known answers -----------------------

P = 1e-6


C_PIN, C_FO = 3e-15, 8e-15


def _synthetic(y_fall=(1.02e-6, 1.06e-6), y_rise=(2.03e-6, 2.07e-6), pulse=1e-7, leak=1e-12):
    """Input ramps 10 ns at 1 us (rise) and 2 us (fall); the output moves
    linearly over the given windows; the supply gives `pulse` A while the
    output rises plus a constant `leak` A; the pin is a C_PIN capacitor and
    the fanout a C_FO one."""
    t = np.round(np.arange(0, 3 * P + 1e-12, 1e-9), 15)
    a = np.interp(t, [0, 1e-6, 1.01e-6, 2e-6, 2.01e-6, 3e-6], [0, 0, VDD, VDD, 0, 0])
    y = np.interp(t, [0, *y_fall, *y_rise, 3e-6], [VDD, VDD, 0, 0, VDD, VDD])
    i = leak + np.where((t >= y_rise[0]) & (t <= y_rise[1]), pulse, 0.0)
    # sources: + to - through them, so the input source's current into the pin is negative
    return {"time": t, "v(a)": a, "v(y)": y, "i(vdut)": -i,
            "i(v_a)": -C_PIN * np.gradient(a, t), "i(v_fo_y)": C_FO * np.gradient(y, t)}


def test_analyse_measures_known_delays_slews_energy():
    res = bench.analyse(_synthetic(), _dut(), SEQ1, [{"Y": 1}, {"Y": 0}, {"Y": 1}], P, VDD)
    assert res.faults == []
    assert res.sampled == [{"Y": 1}, {"Y": 0}, {"Y": 1}]
    fall, rise = res.edges
    assert not fall["rising"] and rise["rising"]
    assert fall["tpd_s"] == pytest.approx(1.04e-6 - 1.005e-6, abs=1e-12)
    assert rise["tpd_s"] == pytest.approx(2.05e-6 - 2.005e-6, abs=1e-12)
    assert fall["trans_s"] == pytest.approx(0.6 * 40e-9, abs=1e-12)
    # 100 nA for 40 ns at 0.5 V (trapezoid edges at 1 ns add one step: 41 ns)
    assert rise["energy_j"] == pytest.approx(VDD * 1e-7 * 40e-9, rel=0.03)
    assert fall["energy_j"] == pytest.approx(0.0, abs=1e-20)     # leakage subtracted
    assert res.leak_w == pytest.approx(VDD * 1e-12)
    # the pin's and the fanout's charge give their capacitance (within one 1 ns
    # sample of the synthetic 10 ns ramps: the falling ramp starts on the
    # period boundary, where the sampled derivative is half the slope)
    assert [e["cap_f"] for e in res.pin_edges] == pytest.approx([C_PIN, C_PIN], rel=0.1)
    for e in (fall, rise):
        assert e["load_f"] == pytest.approx(bench.LOAD_CAP_F + C_FO, rel=0.02)
        assert e["load_charge_f"] == pytest.approx(bench.LOAD_CAP_F + C_FO, rel=0.02)
        assert e["in_slew_s"] == [pytest.approx(0.6 * 10e-9, rel=1e-6)]
    caps = bench.pin_caps(res.pin_edges, ("A",))["A"]
    assert caps["rise"] == pytest.approx(C_PIN * 1e15, rel=0.1)
    assert caps["mean"] == pytest.approx((caps["rise"] + caps["fall"]) / 2)


def test_analyse_catches_a_wrong_expected_vector():
    res = bench.analyse(_synthetic(), _dut(), SEQ1, [{"Y": 1}, {"Y": 1}, {"Y": 1}], P, VDD)
    assert any("vector 1" in m and "1 expected" in m for m in res.mismatches)
    assert res.faults


def test_analyse_catches_output_still_moving():
    # The rise ends 10 ns before the sample point: inside the settle window.
    res = bench.analyse(_synthetic(y_rise=(2.5e-6, 2.99e-6)), _dut(), SEQ1,
                        [{"Y": 1}, {"Y": 0}, {"Y": 1}], P, VDD)
    assert any("still moves" in u for u in res.unsettled)


def test_analyse_catches_output_off_the_rails():
    w = _synthetic()
    w["v(y)"] = np.where(w["time"] > 1.5e-6, np.minimum(w["v(y)"], 0.3), w["v(y)"])
    res = bench.analyse(w, _dut(), SEQ1, [{"Y": 1}, {"Y": 0}, {"Y": 1}], P, VDD)
    assert any("0.300 V is not within 10% of a rail" in u for u in res.unsettled)


def test_analyse_refuses_short_waveform():
    w = {k: v[:1000] for k, v in _synthetic().items()}
    with pytest.raises(ReportError, match="waveform ends"):
        bench.analyse(w, _dut(), SEQ1, [{"Y": 1}, {"Y": 0}, {"Y": 1}], P, VDD)


# ---- the Verilog model under Icarus ------------------------------------------------

@pytest.mark.parametrize("key", COMBINATIONAL)
def test_verilog_model_matches_function(key, scratch):
    c = REGISTRY[key]
    d = bench.Dut(c.name, Path("unused"), (c.verilog,), (), c.inputs, c.outputs,
                  dict(c.functions), parasitics=True, clean=True)
    seq = vectors.sequence(c.inputs)
    got = bench.icarus_expected(d, seq, scratch)
    assert got == [{o: vectors.evaluate(c.functions[o], v) for o in c.outputs} for v in seq]
    text = c.verilog.read_text()
    assert "// BEGIN specify" in text and "// END specify" in text


def _model_variant(scratch: Path, old: str, new: str) -> bench.Dut:
    c = REGISTRY["inv_2"]
    src = c.verilog.read_text()
    assert old in src
    bad = scratch / c.verilog.name
    bad.write_text(src.replace(old, new))
    return bench.Dut(c.name, Path("unused"), (bad,), (), c.inputs, c.outputs,
                     dict(c.functions), parasitics=True, clean=True)


def test_wrong_verilog_model_is_caught(scratch):
    d = _model_variant(scratch, "not inv0 (y_logic, A);", "buf inv0 (y_logic, A);")
    with pytest.raises(DistemError, match=re.escape("Verilog model gives Y=0 for {'A': 0}")):
        bench.icarus_expected(d, SEQ1, scratch)


def test_verilog_model_x_output_fails_loudly(scratch):
    d = _model_variant(scratch, "assign Y = power_good ? y_logic : 1'bx;",
                       "assign Y = power_good ? 1'bx : y_logic;")
    with pytest.raises(ReportError, match="is not 0/1"):
        bench.icarus_expected(d, SEQ1, scratch)


# ---- the real bench: every registered cell, every corner ---------------------------

@pytest.fixture(scope="session")
def benched(signoff) -> dict[str, tuple[Run, dict]]:
    """key -> (run, corner -> StepResult): the benches of the session's sign-off
    (every cell drawn, extracted and benched at every corner once)."""
    return {key: (Run.of(REGISTRY[key]), {c: signoff[key][f"sim.{c}"] for c in CORNERS})
            for key in COMBINATIONAL}


@pytest.mark.parametrize("key", COMBINATIONAL)
@pytest.mark.parametrize("corner", CORNERS)
def test_bench_passes(benched, key, corner):
    run, results = benched[key]
    r = results[corner]
    print(r.line())
    assert r.step == f"sim.{corner}"
    assert r.ok, f"{r.figure}\n{r.detail}"
    rec = json.loads((run.root / "sim" / f"{corner}.json").read_text())
    assert rec["ok"] and rec["parasitics"] and rec["faults"] == []
    assert rec["sampled"] == rec["expected"]
    cell = REGISTRY[key]
    assert rec["expected"] == [{o: vectors.evaluate(cell.functions[o], v) for o in cell.outputs}
                               for v in rec["vectors"]]
    for k in ("tpd_rise_ns", "tpd_fall_ns", "trans_rise_ns", "trans_fall_ns", "energy_fj"):
        assert rec[k] > 0, k
    # the period leaves the measured settling time PERIOD_MARGIN-fold room
    assert rec["period_ns"] >= bench.PERIOD_MARGIN * rec["step_input"]["tpd_rise_ns"]
    assert re.fullmatch(r"tpd_r=\d+\.\dns tpd_f=\d+\.\dns E=\d+\.\d\dfJ", r.figure)


@pytest.mark.parametrize("key", COMBINATIONAL)
def test_real_waveform_comparison_catches_wrong_expected(benched, key):
    """The recorded bench waveform, judged against flipped expectations."""
    run, _ = benched[key]
    corner = CORNERS[0]
    rec = json.loads((run.root / "sim" / f"{corner}.json").read_text())
    cell = REGISTRY[key]
    d = bench.dut_of(run)
    w = bench.parse_wave(run.root / "sim" / corner / "bench.wave.txt", bench.probe_names(d))
    ok = bench.analyse(w, d, rec["vectors"], rec["expected"], rec["period_ns"] * 1e-9, VDD)
    assert ok.faults == []
    flipped = [{o: 1 - v for o, v in e.items()} for e in rec["expected"]]
    bad = bench.analyse(w, d, rec["vectors"], flipped, rec["period_ns"] * 1e-9, VDD)
    assert len(bad.mismatches) == len(rec["vectors"]) * len(cell.outputs)


def test_bench_fails_on_a_netlist_without_pulldown(benched):
    """inv_2 with its nfets removed: Y never falls, the bench must say so."""
    run, _ = benched["inv_2"]
    broken = Run.of(run.cell, _scratch("inv_2_no_nfet"))
    broken.pex_spice.parent.mkdir(parents=True, exist_ok=True)
    lines = run.pex_spice.read_text().splitlines()
    kept = [ln for ln in lines if "nfet" not in ln]
    assert len(kept) < len(lines)
    broken.pex_spice.write_text("\n".join(kept) + "\n")
    r = bench.check(broken, CORNERS[0])
    assert not r.ok
    # A stuck output cannot be told from a very slow one by a bounded run:
    # the calibration grows the period CAL_TRIES times, then names the edge.
    assert "do not settle" in r.detail and "Y does not complete its fall" in r.detail
    rec = json.loads((broken.root / "sim" / f"{CORNERS[0]}.json").read_text())
    assert rec["ok"] is False


def test_check_reports_missing_extraction():
    run = Run.of(REGISTRY["inv_2"], _scratch("no_pex"))
    r = bench.check(run, CORNERS[0])
    assert not r.ok and "extracted netlist" in r.detail


@pytest.mark.parametrize("key", FLOPS)
def test_check_refuses_a_sequential_cell(key):
    r = bench.check(Run.of(REGISTRY[key], _scratch("seq", key)), CORNERS[0])
    assert not r.ok and "distem.seqfunc" in r.detail


def test_kit_inv_2_same_bench():
    """The bench is not tied to our pin order: the kit's pre-layout inv_2
    (pins A VGND VNB VPB VPWR Y) passes at tt."""
    r = bench.check_kit(CORNERS[0])
    assert r.ok, f"{r.figure}\n{r.detail}"
    rec = json.loads((paths.BUILD / "kit" / "sky130_fd_sc_hd__inv_2" / "sim"
                      / f"{CORNERS[0]}.json").read_text())
    assert rec["parasitics"] is False and rec["sampled"] == rec["expected"]


def test_kit_peer_is_benched_as_drawn():
    """The report's kit peer: its layout extracted by Magic with parasitic C,
    under its own subcircuit name beside the pre-layout netlist."""
    from distem import kitcells
    name = REGISTRY["error4_1"].kit_peer
    d = bench.kit_dut(name, ("A", "B", "C", "D"), ("X",), {"X": "A|B|C|D"}, extracted=True)
    assert d.parasitics and d.spice_name == name + kitcells.PEX_SUFFIX
    text = d.netlist.read_text()
    assert spice.subckt_pins(text, d.spice_name) == ("A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "X")
    assert len(re.findall(r"^C\d+ ", text, re.M)) > 20
    assert len(re.findall(r"sky130_fd_pr__[np]fet", text)) == 10
    with pytest.raises(DistemError, match="sky130_fd_sc_hd__nosuch_1 is not a cell"):
        kitcells.extracted("sky130_fd_sc_hd__nosuch_1")
    with pytest.raises(DistemError, match="give the logic function"):
        bench.kit_dut(name, ("A", "B", "C", "D"), ("X",))
