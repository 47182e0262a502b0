"""The independent bench of a flop's Liberty (distem.liberty.verify_seq): each
tolerance with a case just inside and just outside on each side (pure Python on
a recorded measurement), a planted single failing item in every multi-item
verdict, the corner order, and the mutants every committed flop Liberty must
fail (on the bench's own record of that Liberty)."""
from __future__ import annotations

import copy
import hashlib
from collections import Counter
import json
from pathlib import Path

import pytest

from distem import cells, liberty, spice
from distem.cells import Cell
from distem.corners import all_corners
from distem.errors import DistemError
from distem.liberty import verify_seq as vs

CASES = Path(__file__).parent / "cases"
FIXTURE = CASES / "liberty_flop_fixture.lib"     # written by hand for these tests
CORNERS = list(all_corners())
FLOPS = {k: c for k, c in cells.registry().items() if c.kind == "flop"}
DELTA = 0.001        # how far inside / outside a relative tolerance the edge cases sit
DELTA_NS = 0.01      # the same for a margin in ns
V = 0.5
LOAD = 0.003         # pF, the synthetic record's Q load (off the fixture's grid)
SLEW = {("CLK", "rise"): 20.0, ("CLK", "fall"): 15.0, ("D", "rise"): 25.0, ("D", "fall"): 22.0}
REF = {"rise": 300.0, "fall": 400.0}


def _flop(key: str) -> Cell:
    fields = {"key": key, "name": f"distem__{key}", "inputs": ("CLK", "D"), "outputs": ("Q",),
              "functions": {"Q": "IQ"}, "folder": Path("."), "point": {}, "kind": "flop", "clock": "CLK",
              "ff": {"state": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D"}}
    extra = {f: None for f in Cell.__dataclass_fields__ if f not in fields}
    return Cell(**fields, **extra)


TC = _flop("tcflop_1")


def fixture_lib(text: str | None = None) -> liberty.Group:
    return liberty.parse(text or FIXTURE.read_text(), "fixture")


def _event(lib, row) -> float:
    """The Liberty energy of one slot's event, read straight from the tables."""
    what, s, e = row["what"], row["slew_ns"], row["edge"]
    if what.startswith("d_"):
        return vs.pin_power(lib, TC, "D", "CLK" if what.endswith("clk1") else "!CLK", f"{e}_power").at(s)
    own = vs.pin_power(lib, TC, "CLK", None, f"{e}_power").at(s)
    return own + (vs.q_table(lib, TC, f"{what[2:]}_power").at(s, LOAD) if what in ("q_rise", "q_fall") else 0.0)


def synth(lib: liberty.Group) -> dict:
    """A measurement record that agrees exactly with `lib`: the slots of one energy
    run, one constraint group per (type, D edge) with its pass, fail and sense runs
    placed PLACE x the margin from the table's value, the pulse runs likewise, and
    the Liberty's leakage in every state at both gmin values."""
    c = lib.find("cell", TC.name)
    rows, q = [], 0
    for k, (pin, lvl, what) in enumerate(vs.SLOTS):
        edge = "rise" if lvl else "fall"
        q = 1 if what == "q_rise" else 0 if what == "q_fall" else q
        row = {"slot": k, "what": what, "pin": pin, "edge": edge, "q_end_v": q * V}
        if k >= vs.CYCLE_FROM:
            row["slew_ns"] = SLEW[(pin, edge)]
            row["pin_cap_pf"] = float(c.find("pin", pin).attr(f"{edge}_capacitance")[0])
            e = _event(lib, row)
            qsw = what in ("q_rise", "q_fall")
            row["energy_pj"] = e + (LOAD * V * V / 2 if qsw else 0.0)
            row["vpwr_pj"] = e + (LOAD * V * V if what == "q_rise" else 0.0)
            if qsw:
                row["tcq_ns"] = vs.q_table(lib, TC, f"cell_{what[2:]}").at(row["slew_ns"], LOAD)
                row["q_slew_ns"] = vs.q_table(lib, TC, f"{what[2:]}_transition").at(row["slew_ns"], LOAD)
        rows.append(row)
    groups = []
    for (tt, edge), pts in vs.constraint_points(3, 3).items():
        i, j = pts[0]
        tab = vs.constraint_table(lib, TC, tt, f"{edge}_constraint")
        s_clk, s_d = tab.index_1[i] * 1.05, tab.index_2[j] * 0.95       # near the index, as measured
        val = tab.at(s_clk, s_d)
        mg = vs.margin(val, "constraint", REF)
        bench = tt.split("_")[0]
        e = 1 if edge == "rise" else 0
        x = 1 - e if bench == "hold" else e
        qe = "rise" if x else "fall"
        runs = [{"role": "pass", "bench": bench, "q_edge": qe, "expect": x, "offset_ns": val + vs.PLACE * mg,
                 "q_end_v": x * V, "tcq_ns": REF[qe] * 1.02, "d_slew_ns": s_d},
                {"role": "fail", "bench": bench, "q_edge": qe, "expect": x, "offset_ns": val - vs.PLACE * mg,
                 "q_end_v": (1 - x) * V, "tcq_ns": None, "d_slew_ns": s_d}]
        if bench == "hold":
            runs.append({"role": "sense", "bench": "setup", "q_edge": "rise" if e else "fall", "expect": e,
                         "offset_ns": val + vs.PLACE * mg, "q_end_v": (1 - e) * V, "tcq_ns": None, "d_slew_ns": s_d})
        groups.append({"timing_type": tt, "constraint": f"{edge}_constraint", "point": [i, j], "load_pf": LOAD,
                       "d_edge": edge, "ref_tcq_ns": dict(REF), "clk_slew_ns": s_clk, "clk_fall_slew_ns": s_clk,
                       "d_slew_ns": s_d, "runs": runs})
    pw = []
    for which in ("high", "low"):
        w = float(c.find("pin", "CLK").attr(f"min_pulse_width_{which}")[0])
        mg = vs.margin(w, "pulse_width", REF)
        runs = [{"role": role, "bench": which, "q_edge": "rise" if e else "fall", "expect": e,
                 "offset_ns": w + sgn * vs.PLACE * mg, "q_end_v": (e if role == "pass" else 1 - e) * V,
                 "tcq_ns": REF["rise" if e else "fall"] if role == "pass" else None}
                for role, sgn in (("pass", 1), ("fail", -1)) for e in (1, 0)]
        pw.append({"which": which, "load_pf": LOAD, "d_edge": "rise", "ref_tcq_ns": dict(REF),
                   "clk_slew_ns": 17.0, "clk_fall_slew_ns": 15.0, "d_slew_ns": 17.0, "runs": runs})
    leak = {sk: val for sk, (_, val) in vs.lib_leakage(lib, TC).items()}
    return {"vdd": V, "pushout": vs.PUSHOUT, "energy_runs": [{"point": [2, 3], "load_pf": LOAD, "slots": rows}],
            "constraints": groups, "pulse_width": pw, "leakage": {g: dict(leak) for g in ("1e-15", "1e-16")}}


def _findings(fs, check: str, where: str = "") -> list:
    got = [f for f in fs if f.check == check and where in f.where]
    assert got, f"no finding {check!r} {where!r}: {sorted({f.check for f in fs})}"
    return got


def _finding(fs, check: str, where: str = ""):
    return _findings(fs, check, where)[0]


def test_synthetic_record_agrees_with_its_liberty():
    lib = fixture_lib()
    fs = vs.compare(synth(lib), lib, TC)
    assert fs and all(f.ok for f in fs), [f.line() for f in fs if not f.ok]
    assert {f.check for f in fs} >= {
        "cell_rise", "cell_fall", "rise_transition", "fall_transition", "CLK rise_power", "CLK fall_power",
        "D rise_power", "D fall_power", "Q rise_power", "Q fall_power", "internal_power sum", "timing_sense",
        "timing_type", "capacitance", "rise_capacitance", "fall_capacitance", "setup_rising rise_constraint",
        "setup_rising fall_constraint", "hold_rising rise_constraint", "hold_rising fall_constraint",
        "hold_rising rise_constraint as setup", "hold_rising fall_constraint as setup", "min_pulse_width_high",
        "min_pulse_width_low", "ff state", "ff clocked_on", "ff next_state", "function", "clock",
        "max_transition", "max_capacitance", "leakage_power", "cell_leakage_power"}


# ---- relative tolerances: a case just inside and just outside on each side ----------------

def _rows(m, what):
    return [r for r in m["energy_runs"][0]["slots"] if r["what"] == what]


def _scale(what: str, key: str):
    def edit(m, f):
        for r in _rows(m, what):
            r[key] *= f
    return edit


def _scale_q_power(what: str):
    def edit(m, f):
        r = _rows(m, what)[0]
        base = LOAD * V * V / 2 + sum(x["energy_pj"] for x in _rows(m, "clk_rise")) / len(_rows(m, "clk_rise"))
        r["energy_pj"] = (r["energy_pj"] - base) * f + base
    return edit


def _scale_sum(m, f):
    rows = [r for r in m["energy_runs"][0]["slots"] if r["slot"] >= vs.CYCLE_FROM]
    total = sum(r["vpwr_pj"] for r in rows) - LOAD * V * V
    rows[0]["vpwr_pj"] += (f - 1) * total


def _scale_cap(pin: str, edge: str | None):
    def edit(m, f):
        for r in m["energy_runs"][0]["slots"]:
            if r["slot"] >= vs.CYCLE_FROM and r["pin"] == pin and edge in (None, r["edge"]):
                r["pin_cap_pf"] *= f
    return edit


def _scale_state(state: str | None):
    def edit(m, f):
        for g in m["leakage"].values():
            for k in g:
                if state in (None, k):
                    g[k] *= f
    return edit


PAIRS = [
    ("cell_rise", "", "delay", _scale("q_rise", "tcq_ns")),
    ("cell_fall", "", "delay", _scale("q_fall", "tcq_ns")),
    ("rise_transition", "", "transition", _scale("q_rise", "q_slew_ns")),
    ("fall_transition", "", "transition", _scale("q_fall", "q_slew_ns")),
    ("CLK rise_power", "", "energy_edge", _scale("clk_rise", "energy_pj")),
    ("CLK fall_power", "", "energy_edge", _scale("clk_fall", "energy_pj")),
    ("D rise_power", "when !CLK", "energy_edge", _scale("d_rise_clk0", "energy_pj")),
    ("D fall_power", "when !CLK", "energy_edge", _scale("d_fall_clk0", "energy_pj")),
    ("D rise_power", "when CLK", "energy_edge", _scale("d_rise_clk1", "energy_pj")),
    ("D fall_power", "when CLK", "energy_edge", _scale("d_fall_clk1", "energy_pj")),
    ("Q rise_power", "", "energy_edge", _scale_q_power("q_rise")),
    ("Q fall_power", "", "energy_edge", _scale_q_power("q_fall")),
    ("internal_power sum", "", "energy_sum", _scale_sum),
    ("rise_capacitance", "pin CLK", "capacitance", _scale_cap("CLK", "rise")),
    ("fall_capacitance", "pin CLK", "capacitance", _scale_cap("CLK", "fall")),
    ("capacitance", "pin CLK", "capacitance", _scale_cap("CLK", None)),
    ("rise_capacitance", "pin D", "capacitance", _scale_cap("D", "rise")),
    ("fall_capacitance", "pin D", "capacitance", _scale_cap("D", "fall")),
    ("capacitance", "pin D", "capacitance", _scale_cap("D", None)),
    ("leakage_power", "when CLK&D&!Q ", "leakage", _scale_state("110")),
    ("leakage_power", "when !CLK&!D&Q ", "leakage", _scale_state("001")),
    ("cell_leakage_power", "", "leakage", _scale_state(None)),
]


@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
@pytest.mark.parametrize("check,where,kind,edit", PAIRS, ids=[f"{p[0]} {p[1]}".strip() for p in PAIRS])
def test_each_tolerance_has_a_case_on_each_side(check, where, kind, edit, side, inside):
    lib = fixture_lib()
    m = synth(lib)
    tol = vs.TOL[kind]
    edit(m, 1 + side * (tol - DELTA if inside else tol + DELTA))
    for f in _findings(vs.compare(m, lib, TC), check, where):
        assert f.ok == inside, f.line()
        assert f.dev == pytest.approx(side * (tol - DELTA if inside else tol + DELTA), rel=1e-6)


# ---- constraints and pulse widths: the margin, the push-out, Q at the end --------------------

GROUPS = list(vs.constraint_points(3, 3))


def _group(m, tt, edge):
    return next(g for g in m["constraints"] if g["timing_type"] == tt and g["constraint"] == f"{edge}_constraint")


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
@pytest.mark.parametrize("role", ["pass", "fail"])
@pytest.mark.parametrize("tt,edge", GROUPS, ids=[f"{a}-{b}" for a, b in GROUPS])
def test_constraint_margin_has_a_case_on_each_side(tt, edge, role, inside):
    """A pass run must sit within the margin above the table's value (upper side), a
    fail run within the margin below it (lower side)."""
    lib = fixture_lib()
    m = synth(lib)
    g = _group(m, tt, edge)
    r = next(x for x in g["runs"] if x["role"] == role)
    val = vs.constraint_table(lib, TC, tt, f"{edge}_constraint").at(g["clk_slew_ns"], r["d_slew_ns"])
    mg = vs.margin(val, "constraint", REF)
    step = mg - DELTA_NS if inside else mg + DELTA_NS
    r["offset_ns"] = val + step if role == "pass" else val - step
    fs = [f for f in vs.compare(m, lib, TC) if not f.ok]
    assert (not fs) == inside, [f.line() for f in fs]
    if not inside:
        assert len(fs) == 1 and fs[0].check == f"{tt} {edge}_constraint", [f.line() for f in fs]


def test_margin_is_relative_with_a_floor():
    floor = vs.MARGIN_FLOOR_TCQ * (REF["rise"] + REF["fall"]) / 2
    assert vs.margin(200.0, "constraint", REF) == pytest.approx(200.0 * vs.TOL["constraint"])
    assert vs.margin(-3.0, "constraint", REF) == pytest.approx(floor)
    lib = fixture_lib()
    m = synth(lib)
    vals = [vs.constraint_table(lib, TC, g["timing_type"], g["constraint"]).at(g["clk_slew_ns"], g["d_slew_ns"])
            for g in m["constraints"]]
    # the fixture's groups exercise both regimes
    assert any(vs.TOL["constraint"] * abs(x) > floor for x in vals)
    assert any(vs.TOL["constraint"] * abs(x) < floor for x in vals)


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
@pytest.mark.parametrize("role", ["pass", "fail"])
def test_pushout_criterion_has_a_case_on_each_side(role, inside):
    """clk-to-Q at (1 + PUSHOUT) x the reference, a hair either way: a pass run just
    inside passes, just outside fails; a fail run (Q at the right level) just
    outside is a failure as required, just inside it passed and the check fails."""
    lib = fixture_lib()
    m = synth(lib)
    g = _group(m, "setup_rising", "rise")
    r = next(x for x in g["runs"] if x["role"] == role)
    r["q_end_v"] = r["expect"] * V
    r["tcq_ns"] = g["ref_tcq_ns"][r["q_edge"]] * (1 + vs.PUSHOUT + (-DELTA if inside else DELTA))
    run_passes = vs.passes(r, g["ref_tcq_ns"], V)
    assert run_passes == inside
    f = [x for x in vs.compare(m, lib, TC) if x.check == "setup_rising rise_constraint" and x.where.startswith(role)]
    assert len(f) == 1 and f[0].ok == (run_passes if role == "pass" else not run_passes), f[0].line()


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
def test_q_at_the_end_of_the_cycle_has_a_case_on_each_side(side, inside):
    lib = fixture_lib()
    m = synth(lib)
    r = next(x for x in _group(m, "setup_rising", "fall")["runs"] if x["role"] == "pass")   # Q to 0
    off = (vs.SETTLE - DELTA if inside else vs.SETTLE + DELTA) * V
    r["q_end_v"] = r["expect"] * V + side * off
    assert vs.passes(r, REF, V) == inside


def test_the_hold_table_run_as_a_setup_must_fail():
    lib = fixture_lib()
    for tt_edge in (("hold_rising", "rise"), ("hold_rising", "fall")):
        m = synth(lib)
        r = next(x for x in _group(m, *tt_edge)["runs"] if x["role"] == "sense")
        r.update({"q_end_v": r["expect"] * V, "tcq_ns": REF[r["q_edge"]]})       # it captured
        f = _finding(vs.compare(m, lib, TC), f"{tt_edge[0]} {tt_edge[1]}_constraint as setup")
        assert not f.ok, f.line()
        m = synth(lib)
        g = _group(m, *tt_edge)
        r = next(x for x in g["runs"] if x["role"] == "sense")
        tab = vs.constraint_table(lib, TC, tt_edge[0], f"{tt_edge[1]}_constraint")
        val = tab.at(g["clk_slew_ns"], r["d_slew_ns"])
        r["offset_ns"] = val - DELTA_NS            # D not even at the hold value: proves nothing
        assert not _finding(vs.compare(m, lib, TC), f"{tt_edge[0]} {tt_edge[1]}_constraint as setup").ok
        r["offset_ns"] = val + DELTA_NS
        assert _finding(vs.compare(m, lib, TC), f"{tt_edge[0]} {tt_edge[1]}_constraint as setup").ok


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
@pytest.mark.parametrize("role", ["pass", "fail"])
@pytest.mark.parametrize("which", ["high", "low"])
def test_pulse_width_margin_has_a_case_on_each_side(which, role, inside):
    """One of the two pulses (Q rising, Q falling) moved just inside / outside the
    margin while the other stays: the planted item alone decides."""
    lib = fixture_lib()
    m = synth(lib)
    g = next(x for x in m["pulse_width"] if x["which"] == which)
    w = float(lib.find("cell", TC.name).find("pin", "CLK").attr(f"min_pulse_width_{which}")[0])
    mg = vs.margin(w, "pulse_width", REF)
    r = [x for x in g["runs"] if x["role"] == role][0]
    step = mg - DELTA_NS if inside else mg + DELTA_NS
    r["offset_ns"] = w + step if role == "pass" else w - step
    f = [x for x in vs.compare(m, lib, TC) if x.check == f"min_pulse_width_{which}" and x.where.startswith(role)]
    assert len(f) == 1 and f[0].ok == inside, f[0].line()


@pytest.mark.parametrize("which", ["high", "low"])
def test_one_missed_pulse_among_met_ones_fails_and_one_met_among_missed_is_enough(which):
    lib = fixture_lib()
    m = synth(lib)
    g = next(x for x in m["pulse_width"] if x["which"] == which)
    p = [x for x in g["runs"] if x["role"] == "pass"]
    p[1]["q_end_v"] = (1 - p[1]["expect"]) * V
    p[1]["tcq_ns"] = None
    f = [x for x in vs.compare(m, lib, TC) if x.check == f"min_pulse_width_{which}" and not x.ok]
    assert len(f) == 1 and f[0].where.startswith("pass"), [x.line() for x in f]
    m = synth(lib)
    g = next(x for x in m["pulse_width"] if x["which"] == which)
    fails = [x for x in g["runs"] if x["role"] == "fail"]
    fails[0].update({"q_end_v": fails[0]["expect"] * V, "tcq_ns": REF[fails[0]["q_edge"]]})   # one was met
    assert all(x.ok for x in vs.compare(m, lib, TC) if x.check == f"min_pulse_width_{which}")
    fails[1].update({"q_end_v": fails[1]["expect"] * V, "tcq_ns": REF[fails[1]["q_edge"]]})   # both met
    bad = [x for x in vs.compare(m, lib, TC) if not x.ok]
    assert len(bad) == 1 and bad[0].where.startswith("fail"), [x.line() for x in bad]


@pytest.mark.parametrize("n1,n2", [(3, 3), (3, 4), (4, 3)])
def test_constraint_points_cover_every_row_and_column_off_the_diagonal(n1, n2):
    pts = vs.constraint_points(n1, n2)
    for key, group in pts.items():
        assert {i for i, _ in group} == set(range(n1)) and {j for _, j in group} == set(range(n2)), key
    for edge in ("rise", "fall"):
        assert not set(pts[("setup_rising", edge)]) & set(pts[("hold_rising", edge)]), edge
    if n1 == n2:
        assert all(i != j for group in pts.values() for i, j in group)


def test_one_constraint_run_outside_among_passing_ones_fails_alone():
    lib = fixture_lib()
    for n_group in range(len(vs.constraint_points(3, 3))):
        m = synth(lib)
        g = m["constraints"][n_group]
        r = g["runs"][0]                                  # its pass run, captured too late
        r["tcq_ns"] = g["ref_tcq_ns"][r["q_edge"]] * (1 + vs.PUSHOUT + DELTA)
        bad = [f for f in vs.compare(m, lib, TC) if not f.ok]
        assert len(bad) == 1 and bad[0].check == f"{g['timing_type']} {g['constraint']}", [f.line() for f in bad]


@pytest.mark.parametrize("gmin", ["1e-15", "1e-16"])
@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
def test_one_leakage_state_past_the_limit_among_passing_ones(gmin, side):
    lib = fixture_lib()
    m = synth(lib)
    m["leakage"][gmin]["010"] *= 1 + side * (vs.TOL["leakage"] + DELTA)
    bad = [f for f in vs.compare(m, lib, TC) if not f.ok]
    assert len(bad) == 1 and bad[0].check == "leakage_power" and "!CLK&D&!Q" in bad[0].where \
        and gmin in bad[0].where, [f.line() for f in bad]


def test_a_missing_leakage_state_fails():
    lib = fixture_lib()
    m = synth(lib)
    del m["leakage"]["1e-15"]["111"]
    assert not _finding(vs.compare(m, lib, TC), "leakage_power", "states").ok


def test_q_moving_on_a_falling_clock_or_a_d_edge_breaks_the_arc_type():
    lib = fixture_lib()
    m = synth(lib)
    rows = m["energy_runs"][0]["slots"]
    i = next(n for n, r in enumerate(rows) if r["what"] == "d_fall_clk1")   # Q=1 there: make D's edge drop it
    for r in rows[i:]:
        if r["what"] == "q_fall":
            break
        r["q_end_v"] = 0.0
    fs = vs.compare(m, lib, TC)
    assert not _finding(fs, "timing_type").ok


@pytest.mark.parametrize("edit,check", [
    (lambda t: t.replace('clocked_on : "CLK"', 'clocked_on : "D"'), "ff clocked_on"),
    (lambda t: t.replace('next_state : "D"', 'next_state : "!D"'), "ff next_state"),
    (lambda t: t.replace('ff ("IQ","IQ_N")', 'ff ("IQN","IQ")'), "ff state"),
    (lambda t: t.replace('function : "IQ"', 'function : "D"'), "function"),
    (lambda t: t.replace("clock : true;", ""), "clock"),
    (lambda t: t.replace('timing_sense : "non_unate"', 'timing_sense : "positive_unate"'), "timing_sense"),
    (lambda t: t.replace('timing_type : "rising_edge"', 'timing_type : "falling_edge"'), "timing_type"),
    (lambda t: t.replace("max_capacitance : 0.009", "max_capacitance : 0.001"), "max_capacitance"),
    (lambda t: t.replace("max_transition : 90", "max_transition : 10", 1), "max_transition"),
], ids=["clocked_on", "next_state", "state", "function", "clock", "sense", "type", "max_cap", "max_tran"])
def test_exact_entries_fail_when_wrong(edit, check):
    text = FIXTURE.read_text()
    lib = fixture_lib()
    bad = fixture_lib(edit(text))
    assert edit(text) != text
    assert all(f.ok for f in vs.compare(synth(lib), lib, TC))
    fs = [f for f in vs.compare(synth(lib), bad, TC) if not f.ok]
    assert fs and all(f.check == check for f in fs), [f.line() for f in fs]


def test_a_missing_or_misshapen_table_is_one_bad_finding():
    text = FIXTURE.read_text()
    lib = fixture_lib()
    no_hold = text.replace('timing_type : "hold_rising"', 'timing_type : "hold_falling"')
    fs = vs.compare(synth(lib), fixture_lib(no_hold), TC)
    assert len(fs) == 1 and fs[0].check == "tables" and "hold_rising" in fs[0].sim
    short = text.replace('values ("0.001538, 0.001534, 0.001522")', 'values ("0.001538, 0.001534")')
    assert short != text
    fs = vs.compare(synth(lib), fixture_lib(short), TC)
    assert len(fs) == 1 and fs[0].check == "tables" and "2 values for 3" in fs[0].sim


def test_a_cell_that_is_not_a_flop_is_refused_by_name():
    inv = cells.get("inv_2")
    with pytest.raises(DistemError, match="distem__inv_2"):
        vs._data_pin(inv)


def test_the_leakage_walk_reaches_every_state():
    qs = vs._flop_q(list(vs.LEAK_WALK))
    assert None not in qs
    assert {(c, d, q) for (c, d), q in zip(vs.LEAK_WALK, qs)} == {(c, d, q) for c in (0, 1) for d in (0, 1)
                                                                  for q in (0, 1)}
    assert vs._flop_q([(0, 1), (1, 1), (1, 0), (0, 0), (1, 0)]) == [None, 1, 1, 1, 0]


# ---- corner order ------------------------------------------------------------------------------

def _scaled_text(f: float) -> str:
    """The fixture with every clk-to-Q table and setup constraint times f."""
    lib = fixture_lib()
    c = lib.find("cell", TC.name)
    for p in c.groups:
        for g in p.groups:
            if g.kind == "timing" and g.attr("timing_type")[0] in ("rising_edge", "setup_rising"):
                for t in g.groups:
                    rows = [liberty.numbers((r,)) for r in t.attr("values")]
                    vals = tuple(", ".join(f"{x * f:.6g}" for x in r) for r in rows)
                    t.attrs = [(k, vals if k == "values" else v) for k, v in t.attrs]
    return lib


def _order_inputs():
    libs = {"ss_025C_0v50": _scaled_text(3.0), "tt_025C_0v50": _scaled_text(1.0), "ff_025C_0v50": _scaled_text(0.5)}
    m = synth(fixture_lib())
    meas = {c: {TC.name: copy.deepcopy(m)} for c in libs}
    return libs, meas


def test_corner_order_passes_and_corners_swapped_fail():
    libs, meas = _order_inputs()
    good = vs.order(libs, meas, [TC])
    assert good and all(f.ok for f in good), [f.line() for f in good if not f.ok]
    assert sum(1 for f in good if f.check == "corner_order") == 3 * 6     # 3 pairs x 6 tables
    swapped = dict(libs)
    swapped["tt_025C_0v50"], swapped["ss_025C_0v50"] = libs["ss_025C_0v50"], libs["tt_025C_0v50"]
    assert any(not f.ok for f in vs.order(swapped, meas, [TC]))


@pytest.mark.parametrize("table", ["cell_rise", "fall_transition", "rise_constraint"])
def test_one_table_point_out_of_order_fails_alone(table):
    libs, meas = _order_inputs()
    c = libs["ss_025C_0v50"].find("cell", TC.name)
    tt = libs["tt_025C_0v50"].find("cell", TC.name)
    kind = "setup_rising" if table.endswith("constraint") else "rising_edge"

    def tab(cell):
        for p in cell.groups:
            for g in p.groups:
                if g.kind == "timing" and g.attr("timing_type")[0] == kind:
                    return next(t for t in g.groups if t.kind == table)
    ss_t, tt_t = tab(c), tab(tt)
    rows = [liberty.numbers((r,)) for r in ss_t.attr("values")]
    rows[1][2] = liberty.numbers((tt_t.attr("values")[1],))[2]        # ss equal to tt at one point
    ss_t.attrs = [(k, tuple(", ".join(f"{x:.6g}" for x in r) for r in rows) if k == "values" else v)
                  for k, v in ss_t.attrs]
    bad = [f for f in vs.order(libs, meas, [TC]) if not f.ok]
    assert len(bad) == 1 and "ss_025C_0v50 above tt_025C_0v50" in bad[0].where and table in bad[0].where \
        and bad[0].sim == "1 point(s) not above", [f.line() for f in bad]


def test_leakage_order_follows_the_simulations():
    libs, meas = _order_inputs()
    for sk in meas["ss_025C_0v50"][TC.name]["leakage"]["1e-15"]:
        meas["ss_025C_0v50"][TC.name]["leakage"]["1e-15"][sk] *= 0.5       # ss simulated lower
        meas["ff_025C_0v50"][TC.name]["leakage"]["1e-15"][sk] *= 3.0
    fs = [f for f in vs.order(libs, meas, [TC]) if f.check == "leakage_order"]
    assert len(fs) == 3 * 8 and not any(f.ok for f in fs if "ss_025C_0v50 vs tt" in f.where)   # the libs are equal
    c = libs["ss_025C_0v50"].find("cell", TC.name)
    for g in c.groups:
        if g.kind == "leakage_power":
            g.attrs = [(k, (f"{float(v[0]) * 0.5:g}",) if k == "value" else v) for k, v in g.attrs]
    fs = [f for f in vs.order(libs, meas, [TC]) if f.check == "leakage_order" and "ss_025C_0v50 vs tt" in f.where]
    assert fs and all(f.ok for f in fs)


# ---- the committed flop Liberty: the bench's own record, and mutants ---------------------------

def _record(cell: Cell, corner: str) -> dict:
    """The bench's record of the committed Liberty: the one on disk when this very
    bench measured it from this very file, else measured now (one ngspice process)."""
    lib_file = liberty.lib_path(corner)
    sha = hashlib.sha256(lib_file.read_bytes()).hexdigest()
    path = vs.record_path(cell, corner)
    if path.is_file():
        rec = json.loads(path.read_text())
        if rec.get("liberty_sha256") == sha and rec.get("bench_sha256") == vs.bench_sha256():
            return rec
    return vs.measure(cell, corner)


@pytest.fixture(scope="session")
def measured() -> dict[str, dict[str, dict]]:
    assert FLOPS, "no flop in the registry"
    return {key: {c: _record(cell, c) for c in CORNERS} for key, cell in FLOPS.items()}


def _cg(lib, cell):
    return lib.find("cell", cell.name)


def _tables(cg, kind: str, timing_type: str | None = None):
    return [t for p in cg.groups if p.kind == "pin" for g in p.groups if g.kind in ("timing", "internal_power")
            and (timing_type is None or (g.kind == "timing" and g.attr("timing_type")[0] == timing_type))
            for t in g.groups if t.kind == kind]


def _rows_of(t):
    return [liberty.numbers((r,)) for r in t.attr("values")]


def _set_rows(t, rows):
    t.attrs = [(k, tuple(", ".join(f"{x:.6g}" for x in r) for r in rows) if k == "values" else v) for k, v in t.attrs]


def _set_attr(g, name, value):
    assert any(k == name for k, _ in g.attrs), name
    g.attrs = [(k, (value,) if k == name else v) for k, v in g.attrs]


def _times(kind, timing_type=None, f=2.0):
    def m(cg, _):
        ts = _tables(cg, kind, timing_type)
        assert ts, kind
        for t in ts:
            _set_rows(t, [[x * f for x in r] for r in _rows_of(t)])
    return m


def _swap_kinds(a, b, timing_type=None):
    def m(cg, _):
        n = 0
        for p in cg.groups:
            for g in p.groups:
                if timing_type is None or (g.kind == "timing" and g.attr("timing_type")[0] == timing_type):
                    for t in g.groups:
                        if t.kind in (a, b):
                            t.kind = {a: b, b: a}[t.kind]
                            n += 1
        assert n >= 2
    return m


def _swap_setup_hold(cg, _):
    d = next(p for p in cg.groups if p.kind == "pin" and p.args == ("D",))
    for g in d.groups:
        if g.kind == "timing":
            other = {"setup_rising": "hold_rising", "hold_rising": "setup_rising"}[g.attr("timing_type")[0]]
            _set_attr(g, "timing_type", other)


def _swap_pulse(cg, _):
    clk = next(p for p in cg.groups if p.kind == "pin" and p.args == ("CLK",))
    h, lo = clk.attr("min_pulse_width_high")[0], clk.attr("min_pulse_width_low")[0]
    _set_attr(clk, "min_pulse_width_high", lo)
    _set_attr(clk, "min_pulse_width_low", h)


def _transpose(kind, timing_type):
    def m(cg, _):
        for t in _tables(cg, kind, timing_type):
            _set_rows(t, [list(r) for r in zip(*_rows_of(t))])
    return m


def _cap_halved(cg, _):
    for p in cg.groups:
        if p.kind == "pin" and p.attr("direction")[0] == "input":
            for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
                _set_attr(p, a, f"{float(p.attr(a)[0]) / 2:g}")


def _when_swapped(cg, _):
    lk = [g for g in cg.groups if g.kind == "leakage_power"]
    lo = min(lk, key=lambda g: float(g.attr("value")[0]))
    hi = max(lk, key=lambda g: float(g.attr("value")[0]))
    a, b = lo.attr("when")[0], hi.attr("when")[0]
    _set_attr(lo, "when", b)
    _set_attr(hi, "when", a)


def _other_corner(cg, corner_name):
    other = CORNERS[(CORNERS.index(corner_name) + 1) % len(CORNERS)]
    og = liberty.parse_file(liberty.lib_path(other)).find("cell", cg.args[0])
    cg.attrs, cg.groups = og.attrs, og.groups


MUTANTS = {
    **{f"times2_{t}": _times(t, "rising_edge") for t in vs.TABLE_KINDS},
    "times2_Q_rise_power": _times("rise_power", None),      # every rise_power: Q's, CLK's, D's
    **{f"times2_{tt}_{k}": _times(k, tt) for tt in ("setup_rising", "hold_rising") for k in vs.CONSTRAINT_KINDS},
    "swap_cell_rise_fall": _swap_kinds("cell_rise", "cell_fall"),
    "swap_transitions": _swap_kinds("rise_transition", "fall_transition"),
    "swap_setup_hold": _swap_setup_hold,
    "swap_rise_fall_constraint_setup": _swap_kinds("rise_constraint", "fall_constraint", "setup_rising"),
    "swap_rise_fall_constraint_hold": _swap_kinds("rise_constraint", "fall_constraint", "hold_rising"),
    "swap_min_pulse_width": _swap_pulse,
    **{f"transposed_{tt}_{k}": _transpose(k, tt) for tt in ("setup_rising", "hold_rising")
       for k in vs.CONSTRAINT_KINDS},
    "capacitance_halved": _cap_halved,
    "leakage_when_swapped": _when_swapped,
    "other_corners_tables": _other_corner,
}


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("key", list(FLOPS))
def test_the_committed_liberty_passes_its_bench(measured, key, corner_name):
    cell = FLOPS[key]
    fs = vs.compare(measured[key][corner_name], liberty.parse_file(liberty.lib_path(corner_name)), cell)
    assert all(f.ok for f in fs), [f.line() for f in fs if not f.ok]


@pytest.mark.parametrize("mutant", list(MUTANTS))
@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("key", list(FLOPS))
def test_every_mutant_of_the_committed_liberty_is_caught(measured, key, corner_name, mutant):
    """Caught: some entry type has more findings outside its tolerance than the
    unmutated Liberty has (which the test above judges on its own)."""
    cell = FLOPS[key]
    lib = liberty.parse_file(liberty.lib_path(corner_name))
    m = measured[key][corner_name]
    base = Counter(f.check for f in vs.compare(m, lib, cell) if not f.ok)
    bad = copy.deepcopy(lib)
    MUTANTS[mutant](_cg(bad, cell), corner_name)
    got = Counter(f.check for f in vs.compare(m, bad, cell) if not f.ok)
    assert any(got[c] > base[c] for c in got), f"{cell.name} {corner_name}: mutant {mutant} went through"


@pytest.mark.parametrize("key", list(FLOPS))
def test_committed_corners_are_ordered(measured, key):
    cell = FLOPS[key]
    libs = {c: liberty.parse_file(liberty.lib_path(c)) for c in CORNERS}
    meas = {c: {cell.name: measured[key][c]} for c in CORNERS}
    good = vs.order(libs, meas, [cell])
    assert good and all(f.ok for f in good), [f.line() for f in good if not f.ok]
    swapped = dict(libs)
    swapped["tt_025C_0v50"], swapped["ss_025C_0v50"] = libs["ss_025C_0v50"], libs["tt_025C_0v50"]
    assert any(not f.ok for f in vs.order(swapped, meas, [cell])), "tt and ss swapped went through"


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("key", list(FLOPS))
def test_leakage_does_not_move_with_gmin_ten_times_lower(measured, key, corner_name):
    cell = FLOPS[key]
    m = measured[key][corner_name]
    low = f"{spice.GMIN_STATIC / 10:g}"
    committed = vs.lib_leakage(liberty.parse_file(liberty.lib_path(corner_name)), cell)
    assert set(committed) == set(m["leakage"][low]) and len(committed) == 8
    for sk, (when, value) in committed.items():
        assert vs.within(value, m["leakage"][low][sk], vs.TOL["leakage"]), (when, value, m["leakage"][low][sk])


# ---- bad input ----------------------------------------------------------------------------------

def test_the_pulse_width_slew_is_read_from_the_header_or_refused():
    assert vs.pulse_width_slew(" * min_pulse_width_high/low at CLK slew 24 ns, the larger", "x") == 24.0
    with pytest.raises(DistemError, match="states no CLK slew"):
        vs.pulse_width_slew("/* no such line */", "nokit.lib")


def test_an_unknown_corner_or_a_missing_liberty_is_named():
    cell = next(iter(FLOPS.values()))
    with pytest.raises(DistemError, match="unknown corner 'xx_025C_0v50'"):
        vs.measure(cell, "xx_025C_0v50")
    with pytest.raises(DistemError, match="missing.lib"):
        vs.measure(cell, CORNERS[0], lib_path=Path("missing.lib"))
