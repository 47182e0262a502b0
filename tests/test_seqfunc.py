"""The flop's functional bench (distem.seqfunc, step sim.<corner>): the
Icarus testbench of seqbench's stimulus, the readers on recorded outputs of
the tt run of dff_1 (tests/cases/seqfunc: ngspice_tt.out and icarus_ok.txt,
and copies damaged one line each: END missing, a line missing, Q = x, a
wrong Q, a wrong CLK echo), the SPICE-to-Icarus compare with a planted
sample on each side of the 10 % rail limit, and one real run of the
extracted dff_1 at tt (drawn and extracted here, in a scratch run)."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from distem import cells, draw, liberty, lvs, seqbench, seqfunc
from distem.corners import all_corners
from distem.artifacts import Run
from distem.errors import DistemError, ReportError
from scratchdirs import scratch_dir
from conftest import FLOPS

CASES = Path(__file__).parent / "cases" / "seqfunc"
REGISTRY = cells.registry()

TT = "tt_025C_0v50"
CORNERS = list(all_corners())
VDD = 0.5
DFF = REGISTRY["dff_1"]          # the recorded outputs are this cell's


# ---- the stimulus as Icarus sees it --------------------------------------------

def test_icarus_events_are_the_decks_edges_at_50_percent():
    ev = seqfunc.stimulus()
    for sig, (init, changes) in seqbench.edges(seqbench.PERIOD_S).items():
        mine = [(t, v) for t, s, v in ev if s == sig]
        assert mine == [(round((t + seqbench.EDGE_S / 2) * 1e12), v) for t, v in changes]
        # the deck's PWL crosses VDD/2 at the same instants
        pts = [float(x) for x in (seqbench._d_points if sig == "d" else seqbench._clk_points)(
            seqbench.PERIOD_S, VDD).split()]
        pairs = list(zip(pts[::2], pts[1::2]))
        mids = [round((a[0] + b[0]) / 2 * 1e12) for a, b in zip(pairs, pairs[1:]) if a[1] != b[1]]
        assert mids == [t for t, _ in mine]
    # D held and toggled across captures, both values captured
    caps = [seqfunc.levels_at(t - 1)["d"] for t, s, v in ev if s == "clk" and v == 1]
    assert set(caps) == {0, 1}
    assert any(a == b for a, b in zip(caps, caps[1:])) and any(a != b for a, b in zip(caps, caps[1:]))


@pytest.mark.parametrize("key", FLOPS)
def test_testbench_samples_at_the_decks_sample_times(key):
    tb, echo = seqfunc.testbench(REGISTRY[key])
    plan = seqfunc.sample_plan()
    assert len(echo) == len(plan) == 3 * len(seqbench.U)
    t, times = 0, []
    for line in tb.splitlines():
        m = re.match(r"\s*#([\d.]+) (.*)", line)
        if m:
            t += round(float(m.group(1)) * 1000)
            if "$display(\"VEC" in m.group(2):
                times.append(t)
    assert times == [round(ts * 1e12) for _, _, ts in plan]


def test_bench_refuses_a_gate():
    with pytest.raises(DistemError, match="needs kind 'flop'"):
        seqfunc.roles(REGISTRY["inv_2"])


# ---- recorded outputs --------------------------------------------------------------

def _icarus(name: str) -> list[int]:
    data, clk, out = seqfunc.roles(DFF)
    _, echo = seqfunc.testbench(DFF)
    rows = seqfunc.bench.parse_icarus((CASES / name).read_text(), len(echo), (clk, data), (out,), echo)
    return [r[out] for r in rows]


def _cycles(text: str | None = None) -> list[dict]:
    text = text if text is not None else (CASES / "ngspice_tt.out").read_text()
    meas = seqbench.parse_measures(text, seqbench.measure_names("flop"))
    return seqbench.evaluate(meas, "flop", VDD)


def test_recorded_run_matches():
    q = _icarus("icarus_ok.txt")
    seqfunc.model_against_ff(DFF, q)
    res = _cycles()
    samples, faults = seqfunc.compare(res["cycles"], q)
    assert res["faults"] == [] and faults == []
    assert len(samples) == 30 and all(s["ok"] and s["spice"] == s["icarus"] for s in samples)
    cq = [t["delay_s"] for t in res["timings"]]
    assert len(cq) == 5 and all(3e-7 < x < 5e-7 for x in cq)


@pytest.mark.parametrize("case, msg", [
    ("icarus_noend.txt", "lacks 'END 30'"),
    ("icarus_missing.txt", "printed 29 vector lines, expected 30"),
    ("icarus_x.txt", "Q=x is not 0/1"),
    ("icarus_echo.txt", "inputs echo"),
])
def test_icarus_reader_fails_loudly(case, msg):
    with pytest.raises(ReportError, match=re.escape(msg)):
        _icarus(case)


def test_a_wrong_icarus_sample_is_one_fault_and_a_model_error():
    q = _icarus("icarus_wrong.txt")
    samples, faults = seqfunc.compare(_cycles()["cycles"], q)
    assert len(faults) == 1 and faults[0].startswith("cycle 2 before_fall"), faults
    assert "Q = 0 (0.000 V) in SPICE, 1 in Icarus" in faults[0]
    assert [s["ok"] for s in samples].count(False) == 1
    with pytest.raises(DistemError, match="Verilog model gives Q=1 at cycle 2 before_fall"):
        seqfunc.model_against_ff(DFF, q)


def _set(text: str, name: str, v: float) -> str:
    new, n = re.subn(rf"^({name}\s*=\s*)\S+", rf"\g<1>{v:.6e}", text, flags=re.M)
    assert n == 1
    return new


@pytest.mark.parametrize("name, v, ok", [
    ("q_held0", (1 - seqbench.RAIL_FRACTION) * VDD - 1e-3, False),    # a 1, just below 90 %
    ("q_held0", (1 - seqbench.RAIL_FRACTION) * VDD + 1e-3, True),
    ("q_held2", seqbench.RAIL_FRACTION * VDD + 1e-3, False),          # a 0, just above 10 %
    ("q_held2", seqbench.RAIL_FRACTION * VDD - 1e-3, True),
    ("q_after_edge4", 0.0, False),                                    # a 1 read as 0
])
def test_one_planted_sample_on_each_side_of_the_rail_limit(name, v, ok):
    text = _set((CASES / "ngspice_tt.out").read_text(), name, v)
    res = _cycles(text)
    samples, mismatch = seqfunc.compare(res["cycles"], _icarus("icarus_ok.txt"))
    bad = [s for s in samples if not s["ok"]]
    if ok:
        assert res["faults"] == [] and mismatch == [] and bad == []
    else:
        # only the planted sample fails, the other 29 pass
        assert len(bad) == 1 and f"{bad[0]['at']}{bad[0]['cycle']}" == name[2:]
        assert len(mismatch) == 1 and len(res["faults"]) == 1


# ---- one real run ------------------------------------------------------------------

@pytest.fixture(scope="module")
def dff_run() -> Run:
    """dff_1 drawn and extracted (parasitic C) in a scratch run of its own."""
    run = Run.of(DFF, scratch_dir(__file__, "dff_1"))
    assert draw.draw(run).ok
    lvs.extract_pex(run)
    return run


def test_real_run_at_tt(dff_run):
    r = seqfunc.check(dff_run, TT)
    print(r.line())
    assert r.step == f"sim.{TT}" and r.ok, f"{r.figure}\n{r.detail}"
    rec = json.loads((dff_run.root / "sim" / f"{TT}.json").read_text())
    assert rec["ok"] and rec["faults"] == [] and rec["parasitics"]
    assert len(rec["samples"]) == 30 and all(s["spice"] == s["icarus"] for s in rec["samples"])
    assert rec["clk_to_q_rise_ns"] and rec["clk_to_q_fall_ns"]
    assert all(0 < x < seqbench.PERIOD_S / 4 * 1e9 for x in rec["clk_to_q_rise_ns"] + rec["clk_to_q_fall_ns"])
    assert re.fullmatch(r"tcq_r=\d+\.\dns tcq_f=\d+\.\dns 30/30 samples match", r.figure)
    # Against the committed Liberty (another bench: the characteriser's, with the
    # driver's edge shapes) at this bench's point: a 20 ns linear CLK ramp (12 ns
    # 20-80 %) and LOAD_F on Q. Measured 1.5 % apart at tt; rise and fall differ
    # by 30 %, so 10 % catches a swapped edge or a factor of 2.
    lib = liberty.parse_file(liberty.lib_path(TT))
    slew_ns, load_pf = 0.6 * rec["edge_ns"], seqbench.LOAD_F * 1e12
    for edge in ("rise", "fall"):
        want = liberty.table(lib, DFF.name, "Q", "CLK", f"cell_{edge}").at(slew_ns, load_pf)
        got = rec[f"clk_to_q_{edge}_max_ns"]
        assert abs(got - want) <= 0.10 * want, f"clk-to-Q {edge}: bench {got:.1f} ns, Liberty {want:.1f} ns"
    other = liberty.table(lib, DFF.name, "Q", "CLK", "cell_fall").at(slew_ns, load_pf)
    assert abs(rec["clk_to_q_rise_max_ns"] - other) > 0.10 * other      # the edges are told apart


def test_real_run_with_a_wrong_model_fails(dff_run):
    """The model with D inverted at the UDP: Icarus no longer gives the [ff]
    next state, and the step fails naming the model."""
    import dataclasses
    folder = scratch_dir(__file__, "wrong_model")
    text = DFF.verilog.read_text()
    bad = text.replace("dff0 (iq, D, CLK,", "dff0 (iq, !D, CLK,")
    assert bad.count("!D") == 2
    (folder / DFF.verilog.name).write_text(bad)
    run = Run(dataclasses.replace(DFF, folder=folder), dff_run.root)
    r = seqfunc.check(run, TT)
    assert not r.ok and "Verilog model gives Q=0" in r.detail, r.detail


def test_check_names_a_missing_extraction_and_an_unknown_corner():
    run = Run.of(DFF, scratch_dir(__file__, "no_pex"))
    r = seqfunc.check(run, TT)
    assert not r.ok and "extracted netlist" in r.detail
    r = seqfunc.check(run, "nokit_corner")
    assert not r.ok and "nokit_corner" in r.detail


@pytest.mark.parametrize("key", FLOPS)
def test_flop_model_gives_the_ff_next_state(key):
    """The committed model under the bench's stimulus, with and without power
    pins: Q at every sample is the [ff] next state captured at the last edge."""
    q = seqfunc.icarus_q(REGISTRY[key], scratch_dir(__file__, "model", key))
    assert len(q) == 30 and set(q) == {0, 1}


# ---- the sign-off's step ------------------------------------------------------------

@pytest.mark.parametrize("key", FLOPS)
@pytest.mark.parametrize("corner", CORNERS)
def test_signoff_sim_of_a_flop(signoff, key, corner):
    r = signoff[key][f"sim.{corner}"]
    print(r.line())
    assert r.ok, f"{r.figure}\n{r.detail}"
    rec = json.loads((Run.of(REGISTRY[key]).root / "sim" / f"{corner}.json").read_text())
    assert rec["kind"] == "flop" and rec["ok"] and rec["faults"] == []
    assert all(s["spice"] == s["icarus"] for s in rec["samples"]) and len(rec["samples"]) == 30
