"""The independent Liberty bench (distem.liberty.verify): each check's tolerance
with a case just inside and just outside on each side, the mutant set every
committed Liberty must catch, gmin moved ten times lower, the corner order,
and the report's figures against the Liberty."""
from __future__ import annotations

import copy
import json
from pathlib import Path

import pytest

from distem import cells, liberty, spice
from distem.liberty import verify as libverify
from distem.artifacts import Run
from distem.cells import Cell
from distem.corners import all_corners, corner
from conftest import COMBINATIONAL

CASES = Path(__file__).parent / "cases"
REGISTRY = cells.registry()
CORNERS = list(all_corners())
SMALL = json.loads((CASES / "liberty_small.json").read_text())
DELTA = 0.001        # how far inside / outside a tolerance the edge cases sit


def _cell(key: str, inputs: tuple[str, ...], fn: str) -> Cell:
    fields = {"key": key, "name": f"distem__{key}", "inputs": inputs, "outputs": ("Y",),
              "functions": {"Y": fn}, "folder": Path("."), "point": {}}
    extra = {f: None for f in Cell.__dataclass_fields__ if f not in fields}
    return Cell(**fields, **extra)


TCASE = _cell("tcase_1", ("A",), "!A")


def small_lib() -> liberty.Group:
    return liberty.parse(liberty.library_text(corner("tt_025C_0v50"), [SMALL]), "small")


def small_meas(lib: liberty.Group) -> dict:
    """A measurement record that agrees exactly with the small Liberty, at one
    off-grid point (slew 5 ns, load 0.001 pF): pin rise -> Y fall, pin fall -> Y rise."""
    s, c, v = 5.0, 0.001, 0.5

    def at(name):
        return liberty.table(lib, TCASE.name, "Y", "A", name).at(s, c)
    pins = SMALL["pins"]["A"]
    edges = []
    for in_edge, out_edge in (("rise", "fall"), ("fall", "rise")):
        edges.append({"arc": "A->Y", "related_pin": "A", "pin": "Y", "point": [1, 1], "run": "a0p0",
                      "in_edge": in_edge, "out_edge": out_edge, "sense": "negative_unate",
                      "pin_slew_ns": s, "load_pf": c, "delay_ns": at(f"cell_{out_edge}"),
                      "transition_ns": at(f"{out_edge}_transition"), "energy_pj": at(f"{out_edge}_power"),
                      "pin_cap_pf": pins[f"{in_edge}_capacitance"]})
    leak = {"0": SMALL["leakage"][0]["value"], "1": SMALL["leakage"][1]["value"]}
    return {"vdd": v, "edges": edges,
            "cycles": [{"arc": "A->Y", "related_pin": "A", "pin": "Y", "run": "a0p0", "load_pf": c,
                        "slews_ns": {"rise": s, "fall": s},
                        "vpwr_pj": at("rise_power") + at("fall_power") + c * v * v}],
            "leakage": {f"{g:g}": dict(leak) for g in libverify.GMINS}}


def _finding(fs, check: str, where: str = "") -> libverify.Finding:
    got = [f for f in fs if f.check == check and where in f.where]
    assert got, f"no finding {check} {where}: {[f.check for f in fs]}"
    return got[0]


def test_small_measurement_agrees_with_its_liberty():
    lib = small_lib()
    fs = libverify.compare(small_meas(lib), lib, TCASE)
    assert fs and all(f.ok for f in fs), [f.line() for f in fs if not f.ok]
    kinds = {f.check for f in fs}
    assert kinds >= {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                     "fall_power", "rise_power+fall_power", "timing_sense", "capacitance",
                     "rise_capacitance", "fall_capacitance", "leakage_power", "cell_leakage_power",
                     "max_transition", "max_capacitance"}


def _scale_edge(key: str, out_edge: str | None = None, in_edge: str | None = None):
    def edit(m, f):
        for e in m["edges"]:
            if (out_edge is None or e["out_edge"] == out_edge) and (in_edge is None or e["in_edge"] == in_edge):
                e[key] *= f
    return edit


def _scale_sum(m, f):
    cy = m["cycles"][0]
    c, v = cy["load_pf"], m["vdd"]
    cy["vpwr_pj"] = (cy["vpwr_pj"] - c * v * v) * f + c * v * v


def _scale_state(state: str):
    def edit(m, f):
        for g in m["leakage"].values():
            g[state] *= f
    return edit


def _scale_all_states(m, f):
    for g in m["leakage"].values():
        for k in g:
            g[k] *= f


# (finding, where it is, the tolerance it is judged by, how to move the simulated figure)
PAIRS = [
    ("cell_rise", "", "delay", _scale_edge("delay_ns", out_edge="rise")),
    ("cell_fall", "", "delay", _scale_edge("delay_ns", out_edge="fall")),
    ("rise_transition", "", "transition", _scale_edge("transition_ns", out_edge="rise")),
    ("fall_transition", "", "transition", _scale_edge("transition_ns", out_edge="fall")),
    ("rise_power", "", "energy_edge", _scale_edge("energy_pj", out_edge="rise")),
    ("fall_power", "", "energy_edge", _scale_edge("energy_pj", out_edge="fall")),
    ("rise_power+fall_power", "", "energy_sum", _scale_sum),
    ("rise_capacitance", "", "capacitance", _scale_edge("pin_cap_pf", in_edge="rise")),
    ("fall_capacitance", "", "capacitance", _scale_edge("pin_cap_pf", in_edge="fall")),
    ("capacitance", "", "capacitance", _scale_edge("pin_cap_pf")),
    ("leakage_power", "when A ", "leakage", _scale_state("1")),
    ("leakage_power", "when !A ", "leakage", _scale_state("0")),
    ("cell_leakage_power", "", "leakage", _scale_all_states),
]


@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
@pytest.mark.parametrize("check,where,kind,edit", PAIRS, ids=[f"{p[0]}{p[1].strip()}" for p in PAIRS])
def test_each_tolerance_has_a_case_on_each_side(check, where, kind, edit, side, inside):
    lib = small_lib()
    m = small_meas(lib)
    tol = libverify.TOL[kind]
    edit(m, 1 + side * (tol - DELTA if inside else tol + DELTA))
    f = _finding(libverify.compare(m, lib, TCASE), check, where)
    assert f.ok == inside, f.line()
    assert f.dev == pytest.approx(side * (tol - DELTA if inside else tol + DELTA), rel=1e-6)


def test_unate_sense_and_limits_are_exact():
    lib = small_lib()
    m = small_meas(lib)
    for e in m["edges"]:
        e["sense"] = "positive_unate"
    assert not _finding(libverify.compare(m, lib, TCASE), "timing_sense").ok
    # a limit is the tables' largest index; the smallest in its place fails
    text = liberty.library_text(corner("tt_025C_0v50"), [SMALL])
    low = liberty.parse(text.replace("max_transition : 50;", "max_transition : 2;"), "min")
    assert not _finding(libverify.compare(small_meas(lib), low, TCASE), "max_transition").ok
    low = liberty.parse(text.replace("max_capacitance : 0.008;", "max_capacitance : 0.0005;"), "min")
    assert not _finding(libverify.compare(small_meas(lib), low, TCASE), "max_capacitance").ok


def test_a_pin_slew_outside_the_table_fails():
    lib = small_lib()
    m = small_meas(lib)
    m["edges"][0]["pin_slew_ns"] = 60.0          # the index ends at 50 ns
    assert not _finding(libverify.compare(m, lib, TCASE), "pin_slew").ok


def test_when_parser():
    assert libverify.parse_when("A&!B", ("A", "B")) == {"A": 1, "B": 0}
    with pytest.raises(libverify.DistemError):
        libverify.parse_when("A", ("A", "B"))
    with pytest.raises(libverify.DistemError):
        libverify.parse_when("A&!C", ("A", "B"))


def test_sensitising_states_are_found_and_non_unate_refused():
    assert [(a["related_pin"], a["side"]) for a in libverify.sensitising(_cell("n", ("A", "B"), "!(A&B)"))] \
        == [("A", {"B": 1}), ("B", {"A": 1})]
    with pytest.raises(libverify.DistemError, match="not unate"):
        libverify.sensitising(_cell("x", ("A", "B"), "(A&!B)|(!A&B)"))


def test_parse_output_fails_on_a_failed_measure():
    out = "M a0_d 1.2E-07\nM a0_t \nL 1e-15 0 vlkp -1.5E-12\n"
    with pytest.raises(libverify.DistemError, match="a0_t"):
        libverify.parse_output(out, ["a0_d", "a0_t"], [("1e-15", "0", "vlkp")], Path("x.spice"))
    with pytest.raises(libverify.DistemError, match="1e-15/1/vlkp"):
        libverify.parse_output(out, ["a0_d"], [("1e-15", "1", "vlkp")], Path("x.spice"))
    m, lk = libverify.parse_output(out, ["a0_d"], [("1e-15", "0", "vlkp")], Path("x.spice"))
    assert m == {"a0_d": 1.2e-07} and lk == {("1e-15", "0", "vlkp"): -1.5e-12}


# ---- the real cells: mutants of the committed Liberty --------------------------------------

@pytest.fixture(scope="session")
def measured(signoff) -> dict[str, dict[str, dict]]:
    """cell key -> corner -> the sign-off's verification record."""
    out = {}
    for key in COMBINATIONAL:
        cell = REGISTRY[key]
        for c in CORNERS:
            assert f"liberty.verify.{c}" in signoff[key], f"{cell.name}: liberty.verify.{c} did not run"
        out[key] = {c: libverify.load(cell, c) for c in CORNERS}
    return out


def _tables(cg: liberty.Group, kind: str) -> list[liberty.Group]:
    return [t for p in cg.groups if p.kind == "pin" for g in p.groups
            if g.kind in ("timing", "internal_power") for t in g.groups if t.kind == kind]


def _rows(t: liberty.Group) -> list[list[float]]:
    return [liberty.numbers((r,)) for r in t.attr("values")]


def _set_rows(t: liberty.Group, rows: list[list[float]]):
    vals = tuple(", ".join(f"{x:.6g}" for x in r) for r in rows)
    t.attrs = [(k, vals if k == "values" else v) for k, v in t.attrs]


def _set_attr(g: liberty.Group, name: str, value: str):
    assert any(k == name for k, _ in g.attrs), name
    g.attrs = [(k, (value,) if k == name else v) for k, v in g.attrs]


def _times(kinds, f):
    def m(cg, _):
        for k in kinds:
            for t in _tables(cg, k):
                _set_rows(t, [[x * f for x in r] for r in _rows(t)])
    return m


def _swap(a, b):
    def m(cg, _):
        for p in cg.groups:
            for g in p.groups:
                for t in g.groups:
                    t.kind = {a: b, b: a}.get(t.kind, t.kind)
    return m


def _transpose(kind):
    def m(cg, _):
        for t in _tables(cg, kind):
            _set_rows(t, [list(r) for r in zip(*_rows(t))])
    return m


def _unate(cg, _):
    for p in cg.groups:
        for g in p.groups:
            if g.kind == "timing":
                s = g.attr("timing_sense")[0]
                _set_attr(g, "timing_sense", {"negative_unate": "positive_unate",
                                              "positive_unate": "negative_unate"}[s])


def _input_slew_as_output(cg, _):
    for k in ("rise_transition", "fall_transition"):
        for t in _tables(cg, k):
            idx = liberty.numbers(t.attr("index_1"))
            _set_rows(t, [[s] * len(r) for s, r in zip(idx, _rows(t))])


def _pw_for_nw(cg, _):
    _set_attr(cg, "cell_leakage_power", f"{float(cg.attr('cell_leakage_power')[0]) * 1000:g}")
    for g in cg.groups:
        if g.kind == "leakage_power":
            _set_attr(g, "value", f"{float(g.attr('value')[0]) * 1000:g}")


def _when_swapped(cg, _):
    lk = [g for g in cg.groups if g.kind == "leakage_power"]
    lo = min(lk, key=lambda g: float(g.attr("value")[0]))
    hi = max(lk, key=lambda g: float(g.attr("value")[0]))
    a, b = lo.attr("when")[0], hi.attr("when")[0]
    _set_attr(lo, "when", b)
    _set_attr(hi, "when", a)


def _cap_halved(cg, _):
    for p in cg.groups:
        if p.kind == "pin" and p.attr("direction")[0] == "input":
            for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
                _set_attr(p, a, f"{float(p.attr(a)[0]) / 2:g}")


def _other_corner(cg, corner_name):
    other = CORNERS[(CORNERS.index(corner_name) + 1) % len(CORNERS)]
    og = liberty.parse_file(liberty.lib_path(other)).find("cell", cg.args[0])
    cg.attrs, cg.groups = og.attrs, og.groups


TABLES = liberty.DELAY_TABLES + liberty.POWER_TABLES
MUTANTS = {
    **{f"times2_{t}": _times([t], 2.0) for t in TABLES},
    "swap_cell_rise_fall": _swap("cell_rise", "cell_fall"),
    "swap_transitions": _swap("rise_transition", "fall_transition"),
    "swap_powers": _swap("rise_power", "fall_power"),
    "positive_for_negative_unate": _unate,
    "input_slew_as_output_slew": _input_slew_as_output,
    **{f"transposed_{t}": _transpose(t) for t in TABLES},
    "ps_for_ns": _times(liberty.DELAY_TABLES, 1000.0),
    "pw_for_nw": _pw_for_nw,
    "leakage_when_swapped": _when_swapped,
    "capacitance_halved": _cap_halved,
    "other_corners_tables": _other_corner,
}


@pytest.mark.parametrize("mutant", list(MUTANTS))
@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("key", COMBINATIONAL)
def test_every_mutant_of_the_committed_liberty_is_caught(measured, key, corner_name, mutant):
    cell = REGISTRY[key]
    lib = liberty.parse_file(liberty.lib_path(corner_name))
    m = measured[key][corner_name]
    assert all(f.ok for f in libverify.compare(m, lib, cell)), "the unmutated Liberty must pass"
    bad = copy.deepcopy(lib)
    MUTANTS[mutant](bad.find("cell", cell.name), corner_name)
    caught = [f for f in libverify.compare(m, bad, cell) if not f.ok]
    assert caught, f"{cell.name} {corner_name}: mutant {mutant} went through"


@pytest.mark.parametrize("key", COMBINATIONAL)
def test_corners_swapped_break_the_order(measured, key):
    cell = REGISTRY[key]
    libs = {c: liberty.parse_file(liberty.lib_path(c)) for c in CORNERS}
    meas = {c: {cell.name: measured[key][c]} for c in CORNERS}
    good = libverify.order(libs, meas, [cell])
    assert good and all(f.ok for f in good), [f.line() for f in good if not f.ok]
    assert any(f.check == "corner_order" for f in good)
    swapped = dict(libs)
    swapped["tt_025C_0v50"], swapped["ss_025C_0v50"] = libs["ss_025C_0v50"], libs["tt_025C_0v50"]
    bad = [f for f in libverify.order(swapped, meas, [cell]) if not f.ok]
    assert bad, "tt and ss swapped went through the order check"


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("key", COMBINATIONAL)
def test_leakage_does_not_move_with_gmin_ten_times_lower(measured, key, corner_name):
    """The committed leakage (gmin spice.GMIN_STATIC) against the bench's at
    ten times lower gmin: within the leakage tolerance, state by state."""
    cell = REGISTRY[key]
    m = measured[key][corner_name]
    low = f"{spice.GMIN_STATIC / 10:g}"
    assert low in m["leakage"] and f"{spice.GMIN_STATIC:g}" in m["leakage"]
    committed = libverify.lib_leakage(liberty.parse_file(liberty.lib_path(corner_name)), cell)
    assert set(committed) == set(m["leakage"][low])
    for sk, (when, value) in committed.items():
        assert libverify.within(value, m["leakage"][low][sk], libverify.TOL["leakage"]), (when, value, m["leakage"][low][sk])


# ---- the report's figures ----------------------------------------------------------------------

def _bench_record(key: str, corner_name: str) -> dict:
    return json.loads((Run.of(REGISTRY[key]).root / "sim" / f"{corner_name}.json").read_text())


@pytest.fixture(scope="session")
def benched(signoff) -> dict:
    for key in COMBINATIONAL:
        for c in CORNERS:
            assert signoff[key][f"sim.{c}"].ok, f"{key}: sim.{c} failed"
    return {key: {c: _bench_record(key, c) for c in CORNERS} for key in COMBINATIONAL}


def _report(rec, key, corner_name):
    return libverify.report_findings(rec, liberty.parse_file(liberty.lib_path(corner_name)), REGISTRY[key])


def _set_tpd(rec, f):
    """The first arc's rising tpd (the first 'report tpd rise' finding) times f."""
    p = next(iter(rec["tpd_arcs_ns"]))
    o = next(iter(rec["tpd_arcs_ns"][p]))
    rec["tpd_arcs_ns"][p][o]["rise"] *= f


REPORT_PAIRS = [
    ("report tpd rise", "report_delay", lambda r, f: _set_tpd(r, f)),
    ("report worst tpd fall", "report_delay", lambda r, f: r.__setitem__("tpd_fall_ns", r["tpd_fall_ns"] * f)),
    ("report energy", "energy_sum", lambda r, f: r.__setitem__("energy_fj", r["energy_fj"] * f)),
    ("report leakage", "leakage", lambda r, f: r.__setitem__("leakage_nw", r["leakage_nw"] * f)),
    ("report capacitance", "capacitance",
     lambda r, f: r["pin_cap_ff"][next(iter(r["pin_cap_ff"]))].__setitem__(
         "mean", r["pin_cap_ff"][next(iter(r["pin_cap_ff"]))]["mean"] * f)),
]


@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
@pytest.mark.parametrize("check,kind,edit", REPORT_PAIRS, ids=[p[0] for p in REPORT_PAIRS])
def test_report_checks_have_a_case_on_each_side(benched, check, kind, edit, side, inside):
    key, c = "inv_2", CORNERS[0]
    rec = copy.deepcopy(benched[key][c])
    before = _finding(_report(rec, key, c), check)
    tol = libverify.TOL[kind]
    target = 1 + side * (tol - DELTA if inside else tol + DELTA)
    edit(rec, before.lib * target / before.sim)       # the figure becomes lib x target
    after = _finding(_report(rec, key, c), check)
    assert after.ok == inside, after.line()


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("key", COMBINATIONAL)
def test_report_mutants_are_caught(benched, key, corner_name):
    rec = benched[key][corner_name]
    assert all(f.ok for f in _report(rec, key, corner_name))
    doubled = copy.deepcopy(rec)
    for by_out in doubled["tpd_arcs_ns"].values():
        for by_edge in by_out.values():
            by_edge["rise"] *= 2
    assert any(not f.ok for f in _report(doubled, key, corner_name)), "tpd x 2"
    swapped = copy.deepcopy(rec)
    for by_out in swapped["tpd_arcs_ns"].values():
        for by_edge in by_out.values():
            by_edge["rise"], by_edge["fall"] = by_edge["fall"], by_edge["rise"]
    assert any(not f.ok for f in _report(swapped, key, corner_name)), "rise and fall swapped"
    energy = copy.deepcopy(rec)
    energy["energy_fj"] = rec["energy_rise_fj"]        # the rising edge's energy alone
    assert any(not f.ok for f in _report(energy, key, corner_name)), "E_r for E"


def test_the_least_delay_in_place_of_the_worst_is_caught(benched):
    """The worst tpd is a max over edges. With the least in its place the check
    fails wherever the least lies outside the tolerance of the tables' largest
    (error4_1's outputs: its four pins' delays spread 3-12 %), and at
    least one cell and corner shows it."""
    caught_any = False
    for key in COMBINATIONAL:
        for c in CORNERS:
            rec = benched[key][c]
            for name, rising in (("rise", True), ("fall", False)):
                lib_max = _finding(_report(rec, key, c), f"report worst tpd {name}").lib
                least = copy.deepcopy(rec)
                least[f"tpd_{name}_ns"] = min(e["tpd_s"] * 1e9 for e in rec["edges"] if e["rising"] == rising)
                caught = not _finding(_report(least, key, c), f"report worst tpd {name}").ok
                assert caught == (not libverify.within(lib_max, least[f"tpd_{name}_ns"],
                                                       libverify.TOL["report_delay"]))
                caught_any |= caught
    assert caught_any, "no cell's edges spread enough for a least-for-worst slip to show"
