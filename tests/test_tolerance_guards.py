"""Tolerances that cannot be raised unseen (the specification's "Guards that
cannot weaken unseen"): for every entry type of each independent bench's TOL,
a mutant just past the committed constant, its deviation pinned here as a
number, is caught with the committed constant and slips under a raised one. A
constant raised past the pinned deviation fails (a); a new TOL key without a
guard here fails the coverage test. Pure Python on the small fixtures (the
gates' Liberty and record of tests/test_libverify.py, the flop's of
tests/test_verify_seq.py)."""
from __future__ import annotations

import pytest

from distem import liberty
from distem.liberty import verify as libverify
from distem.liberty import verify_seq as vs
from test_libverify import SMALL, TCASE, _scale_all_states, _scale_edge, _scale_sum, small_lib, small_meas
from test_verify_seq import REF, TC, _scale, _scale_cap, _scale_state, fixture_lib, synth
from test_verify_seq import _scale_sum as _seq_scale_sum

# entry type -> (the mutant's deviation, pinned: just above the committed constant;
#                a raised constant the mutant slips under). Raising a TOL entry to or past
#                the pinned deviation makes (a) fail.
GATE_GUARDS = {
    "delay": (0.102, 0.11),
    "transition": (0.102, 0.11),
    "energy_edge": (0.052, 0.06),
    "energy_sum": (0.052, 0.06),
    "capacitance": (0.102, 0.11),
    "leakage": (0.052, 0.06),
    "report_delay": (0.052, 0.06),
}
FLOP_GUARDS = {
    "delay": (0.052, 0.06),
    "transition": (0.052, 0.06),
    "energy_edge": (0.052, 0.06),
    "energy_sum": (0.052, 0.06),
    "capacitance": (0.052, 0.06),
    "leakage": (0.052, 0.06),
    "constraint": (0.102, 0.11),
    "pulse_width": (0.102, 0.11),
}
JUST_PAST = 0.005     # a pinned deviation is at most this above its constant ("just past")


def test_every_gate_tolerance_has_a_guard():
    assert set(GATE_GUARDS) == set(libverify.TOL)


def test_every_flop_tolerance_has_a_guard():
    assert set(FLOP_GUARDS) == set(vs.TOL)


# ---- the gates' bench (distem.liberty.verify) ---------------------------------------------

def _report_record(lib: liberty.Group) -> dict:
    """A report bench record (distem.bench) that agrees exactly with the small Liberty:
    one edge each way on A -> Y at slew 5 ns and load 0.001 pF."""
    s, c, v = 5.0, 0.001, 0.5

    def at(name):
        return liberty.table(lib, TCASE.name, "Y", "A", name).at(s, c)
    edges = [{"inputs": ["A"], "output": "Y", "rising": r, "tpd_s": at(f"cell_{e}") * 1e-9,
              "in_slew_s": [s * 1e-9], "load_f": c * 1e-12, "load_charge_f": c * 1e-12}
             for r, e in ((True, "rise"), (False, "fall"))]
    energy = (at("rise_power") * 1e-12 + c * 1e-12 * v * v + at("fall_power") * 1e-12) / 2 * 1e15
    pins = SMALL["pins"]["A"]
    return {"vdd": v, "edges": edges,
            "tpd_arcs_ns": {"A": {"Y": {"rise": at("cell_rise"), "fall": at("cell_fall")}}},
            "tpd_rise_ns": at("cell_rise"), "tpd_fall_ns": at("cell_fall"), "energy_fj": energy,
            "leakage_nw": float(lib.find("cell", TCASE.name).attr("cell_leakage_power")[0]),
            "pin_cap_ff": {"A": {"rise": pins["rise_capacitance"] * 1e3, "fall": pins["fall_capacitance"] * 1e3,
                                 "mean": pins["capacitance"] * 1e3}}}


def _gate_compare(edit, check: str):
    def judge(dev: float) -> libverify.Finding:
        lib = small_lib()
        m = small_meas(lib)
        edit(m, 1 + dev)
        return next(f for f in libverify.compare(m, lib, TCASE) if f.check == check)
    return judge


def _gate_report(dev: float) -> libverify.Finding:
    lib = small_lib()
    rec = _report_record(lib)
    rec["tpd_arcs_ns"]["A"]["Y"]["rise"] *= 1 + dev
    return next(f for f in libverify.report_findings(rec, lib, TCASE) if f.check == "report tpd rise")


GATE_MUTANTS = {
    "delay": _gate_compare(_scale_edge("delay_ns", out_edge="rise"), "cell_rise"),
    "transition": _gate_compare(_scale_edge("transition_ns", out_edge="rise"), "rise_transition"),
    "energy_edge": _gate_compare(_scale_edge("energy_pj", out_edge="rise"), "rise_power"),
    "energy_sum": _gate_compare(_scale_sum, "rise_power+fall_power"),
    "capacitance": _gate_compare(_scale_edge("pin_cap_pf", in_edge="rise"), "rise_capacitance"),
    "leakage": _gate_compare(_scale_all_states, "cell_leakage_power"),
    "report_delay": _gate_report,
}


def test_the_report_record_agrees_with_its_liberty():
    lib = small_lib()
    fs = libverify.report_findings(_report_record(lib), lib, TCASE)
    assert fs and all(f.ok for f in fs), [f.line() for f in fs if not f.ok]


@pytest.mark.parametrize("key", list(GATE_GUARDS))
def test_a_gate_mutant_just_past_the_tolerance_is_caught_and_slips_under_a_raised_one(key, monkeypatch):
    dev, raised = GATE_GUARDS[key]
    tol = libverify.TOL[key]
    assert tol < dev <= tol + JUST_PAST, f"TOL[{key!r}] = {tol:g} moved against the pinned mutant {dev:g}"
    f = GATE_MUTANTS[key](dev)
    assert f.dev == pytest.approx(dev, rel=1e-6) and f.tol == tol
    assert not f.ok, f.line()                                  # (a) caught with the committed constant
    assert raised > dev
    monkeypatch.setitem(libverify.TOL, key, raised)
    f = GATE_MUTANTS[key](dev)
    assert f.ok and f.tol == raised, f.line()                  # (b) unseen under a raised one


# ---- the flop's bench (distem.liberty.verify_seq) ------------------------------------------

def _flop_compare(edit, check: str, where: str = ""):
    def judge(dev: float):
        lib = fixture_lib()
        m = synth(lib)
        edit(m, 1 + dev)
        return next(f for f in vs.compare(m, lib, TC) if f.check == check and where in f.where)
    return judge


def _largest_constraint(lib, m) -> tuple[dict, float]:
    """The constraint group of largest table value (its margin relative, not the floor)."""
    def val(g):
        return vs.constraint_table(lib, TC, g["timing_type"], g["constraint"]).at(g["clk_slew_ns"], g["d_slew_ns"])
    g = max(m["constraints"], key=lambda x: abs(val(x)))
    return g, val(g)


def _flop_constraint(dev: float):
    """The pass run of a setup/hold group placed `dev` x |value| beyond the table's value."""
    lib = fixture_lib()
    m = synth(lib)
    g, val = _largest_constraint(lib, m)
    floor = vs.MARGIN_FLOOR_TCQ * (REF["rise"] + REF["fall"]) / 2
    assert vs.TOL["constraint"] * abs(val) > floor and dev * abs(val) > floor   # the relative regime
    r = next(x for x in g["runs"] if x["role"] == "pass")
    r["offset_ns"] = val + dev * abs(val)
    return next(f for f in vs.compare(m, lib, TC)
                if f.check == f"{g['timing_type']} {g['constraint']}" and f.where.startswith("pass"))


def _flop_pulse(dev: float):
    """Both pass pulses of min_pulse_width_high `dev` x the width above it."""
    lib = fixture_lib()
    m = synth(lib)
    w = float(lib.find("cell", TC.name).find("pin", "CLK").attr("min_pulse_width_high")[0])
    assert vs.TOL["pulse_width"] * w > vs.MARGIN_FLOOR_TCQ * (REF["rise"] + REF["fall"]) / 2
    g = next(x for x in m["pulse_width"] if x["which"] == "high")
    for r in g["runs"]:
        if r["role"] == "pass":
            r["offset_ns"] = w * (1 + dev)
    return next(f for f in vs.compare(m, lib, TC) if f.check == "min_pulse_width_high" and f.where.startswith("pass"))


FLOP_MUTANTS = {
    "delay": _flop_compare(_scale("q_rise", "tcq_ns"), "cell_rise"),
    "transition": _flop_compare(_scale("q_fall", "q_slew_ns"), "fall_transition"),
    "energy_edge": _flop_compare(_scale("clk_rise", "energy_pj"), "CLK rise_power"),
    "energy_sum": _flop_compare(_seq_scale_sum, "internal_power sum"),
    "capacitance": _flop_compare(_scale_cap("D", "fall"), "fall_capacitance", "pin D"),
    "leakage": _flop_compare(_scale_state(None), "cell_leakage_power"),
    "constraint": _flop_constraint,
    "pulse_width": _flop_pulse,
}


@pytest.mark.parametrize("key", list(FLOP_GUARDS))
def test_a_flop_mutant_just_past_the_tolerance_is_caught_and_slips_under_a_raised_one(key, monkeypatch):
    dev, raised = FLOP_GUARDS[key]
    tol = vs.TOL[key]
    assert tol < dev <= tol + JUST_PAST, f"TOL[{key!r}] = {tol:g} moved against the pinned mutant {dev:g}"
    f = FLOP_MUTANTS[key](dev)
    assert f.dev == pytest.approx(dev, rel=1e-6), f.line()
    assert not f.ok, f.line()                                  # (a) caught with the committed constant
    assert raised > dev
    monkeypatch.setitem(vs.TOL, key, raised)
    f = FLOP_MUTANTS[key](dev)
    assert f.ok, f.line()                                      # (b) unseen under a raised one
