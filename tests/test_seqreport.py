"""The flop report bench (distem.seqreport), its lowest-supply search
(distem.seqvmin) and the report's comparison with the Liberty: every
tolerance with a case just inside and just outside on each side, a planted
single failing item among passing ones, the criteria of the setup/hold
bisection and of the capture search on recorded measurements
(tests/cases/seqreport_*.json, written by the benches), bad input.

The recorded measurements are those of the benches at the commit that
recorded them; the sign-off steps (report.liberty.<corner>) compare fresh
ones with the committed Liberty.
"""
from __future__ import annotations

import copy
import dataclasses
import json
from pathlib import Path

import pytest

from distem import cells, flopreport, liberty, seqbench, seqreport, seqvmin, spec
from distem.artifacts import Run
from distem.corners import all_corners, corner as get_corner
from distem.errors import DistemError

from conftest import FLOPS

CASES = Path(__file__).parent / "cases"
REGISTRY = cells.registry()
CORNERS = list(all_corners())
DELTA = 0.001        # how far inside / outside a tolerance the edge cases sit


def record(key: str, corner: str, which: str = "ours") -> dict:
    """A recorded report bench record (which: ours, kit, vmin_ours, vmin_kit)."""
    path = CASES / f"seqreport_{key}_{which}_{corner}.json"
    if not path.is_file():
        raise AssertionError(f"{path.name} is missing: record it from build/ after a bench run "
                             "(tests/cases holds one per registered flop and corner)")
    return json.loads(path.read_text())


# ---------------------------------------------------------------- a Liberty that agrees with a record

def _lin2(fig: float, s: float, c: float) -> str:
    """A 2 x 2 table, linear in both indexes, worth `fig` at (s, c)."""
    i1, i2 = (s / 2, 2 * s), (c / 2, 2 * c)
    rows = [", ".join(f"{fig * (1 + 0.2 * (x - s) / s + 0.3 * (y - c) / c):.9g}" for y in i2) for x in i1]
    return (f'index_1 ("{i1[0]:.9g}, {i1[1]:.9g}"); index_2 ("{i2[0]:.9g}, {i2[1]:.9g}"); '
            f'values ({", ".join(chr(34) + r + chr(34) for r in rows)});')


def _flat(fig: float, s: float) -> str:
    return f'index_1 ("{s / 2:.9g}, {2 * s:.9g}"); values ("{fig:.9g}, {fig:.9g}");'


def flop_lib(cell: cells.Cell, rec: dict) -> str:
    """The flop's Liberty cell group in the project's format, its tables
    built to give exactly the record's figures at the record's bench point."""
    clk, d, q = cell.clock, cell.data_inputs[0], cell.outputs[0]
    cs, ds, ld, v = rec["clk_slew_ns"], rec["d_slew_ns"], rec["load_pf"], rec["vdd"]
    con = rec["constraints"]
    e_clk = rec["energy_fj"]["d_constant"] * 1e-3                      # pJ
    rest = 2 * rec["energy_fj"]["activity1"] * 1e-3 - 2 * e_clk - rec["load_charge_pf"]["rise"] * v * v
    leak = "\n".join(f'leakage_power () {{ when : "{seqreport.lib_state_when(cell, k)}"; value : {x:.9g}; }}'
                     for k, x in rec["leakage_states_nw"].items())
    caps = {p: rec["pin_cap_ff"][p] for p in (clk, d)}

    def pin_caps(p):
        r, f = caps[p]["rise"] * 1e-3, caps[p]["fall"] * 1e-3
        return f"capacitance : {(r + f) / 2:.9g}; rise_capacitance : {r:.9g}; fall_capacitance : {f:.9g};"

    def constraint(kind):
        return (f'timing () {{ related_pin : "{clk}"; timing_type : "{kind}_rising"; '
                f'rise_constraint ("constraint_3x3") {{ {_lin2(con[kind + "_rise"]["ns"], cs["rise"], ds["rise"])} }} '
                f'fall_constraint ("constraint_3x3") {{ {_lin2(con[kind + "_fall"]["ns"], cs["rise"], ds["fall"])} }} }}')
    return f"""library ("test") {{
cell ("{cell.name}") {{
  area : {rec['area_um2']:.9g};
  cell_leakage_power : {rec['leakage_nw']:.9g};
  {leak}
  ff ("IQ","IQ_N") {{ clocked_on : "{clk}"; next_state : "{d}"; }}
  pin ("{clk}") {{ direction : "input"; clock : true; {pin_caps(clk)}
    internal_power () {{ rise_power ("energy_5") {{ {_flat(0.6 * e_clk, cs['rise'])} }}
                        fall_power ("energy_5") {{ {_flat(0.4 * e_clk, cs['fall'])} }} }} }}
  pin ("{d}") {{ direction : "input"; {pin_caps(d)}
    internal_power () {{ when : "!{clk}"; rise_power ("energy_5") {{ {_flat(rest / 4, ds['rise'])} }}
                        fall_power ("energy_5") {{ {_flat(rest / 4, ds['fall'])} }} }}
    internal_power () {{ when : "{clk}"; rise_power ("energy_5") {{ {_flat(9.0, ds['rise'])} }}
                        fall_power ("energy_5") {{ {_flat(9.0, ds['fall'])} }} }}
    {constraint('setup')}
    {constraint('hold')} }}
  pin ("{q}") {{ direction : "output"; function : "IQ";
    timing () {{ related_pin : "{clk}"; timing_sense : "non_unate"; timing_type : "rising_edge";
      cell_rise ("delay_5x6") {{ {_lin2(rec['clk_to_q_ns']['rise'], cs['rise'], ld['rise'])} }}
      cell_fall ("delay_5x6") {{ {_lin2(rec['clk_to_q_ns']['fall'], cs['rise'], ld['fall'])} }} }}
    internal_power () {{ related_pin : "{clk}";
      rise_power ("energy_5x6") {{ {_lin2(rest / 4, cs['rise'], ld['rise'])} }}
      fall_power ("energy_5x6") {{ {_lin2(rest / 4, cs['rise'], ld['fall'])} }} }} }}
}}
}}
"""


def parsed(cell, rec):
    return liberty.parse(flop_lib(cell, rec), "test flop Liberty")


def bad(findings):
    return [f for f in findings if not f.ok]


@pytest.fixture(params=FLOPS)
def cell(request):
    return REGISTRY[request.param]


# ---------------------------------------------------------------- the comparison's tolerances

@pytest.mark.parametrize("corner", CORNERS)
def test_agreeing_liberty_passes_every_item(cell, corner):
    rec = record(cell.key, corner)
    fs = seqreport.report_findings(rec, parsed(cell, rec), cell)
    assert not bad(fs), [f.line() for f in bad(fs)]
    assert len(fs) == len(seqreport.items(cell))
    for f in fs:
        assert abs(f.dev) < 1e-6, f.line()


def _items_of(cell):
    return [n for n in seqreport.items(cell) if n != "area"]


@pytest.mark.parametrize("side", (+1, -1))
@pytest.mark.parametrize("inside", (True, False))
def test_each_item_just_inside_passes_just_outside_fails_alone(cell, side, inside):
    """Every item, moved just inside / outside its tolerance on each side,
    the others left agreeing: exactly that one item fails when outside."""
    rec0 = record(cell.key, CORNERS[0])
    lib = parsed(cell, rec0)
    ref = seqreport.lib_figures(rec0, lib, cell)
    for name in _items_of(cell):
        kind, path = seqreport.items(cell)[name]
        lv, tol, _ = ref[name]
        rec = copy.deepcopy(rec0)
        node = rec
        for k in path[:-1]:
            node = node[k]
        node[path[-1]] = lv + side * abs(lv) * tol * (1 - DELTA if inside else 1 + DELTA)
        fs = seqreport.report_findings(rec, lib, cell)
        failing = [f.where.split(":")[0] for f in bad(fs)]
        assert failing == ([] if inside else [name]), (name, failing)


def test_area_exact(cell):
    rec = record(cell.key, CORNERS[0])
    lib = parsed(cell, rec)
    assert not bad(seqreport.report_findings(rec, lib, cell))
    for d in (+1e-5, -1e-5):
        r = copy.deepcopy(rec)
        r["area_um2"] += d
        assert [f.check for f in bad(seqreport.report_findings(r, lib, cell))] == ["area"]


def test_constraint_floor_is_the_liberty_clk_to_q_scale(cell):
    """A setup or hold near zero: the tolerance is CONSTRAINT_ABS x the
    Liberty's clk-to-Q at the point, both sides, just inside and outside."""
    rec0 = record(cell.key, CORNERS[0])
    lib = parsed(cell, rec0)
    ref = seqreport.lib_figures(rec0, lib, cell)
    scale = (ref["clk-to-Q rise"][0] + ref["clk-to-Q fall"][0]) / 2
    for name in ("setup D rise", "setup D fall", "hold D rise", "hold D fall"):
        lv, tol, _ = ref[name]
        assert tol == pytest.approx(max(seqreport.TOL["constraint"], seqreport.CONSTRAINT_ABS * scale / abs(lv)))


@pytest.mark.parametrize("corner", CORNERS)
def test_tolerances_catch_factor_two_and_swaps(cell, corner):
    """On the measured figures: any figure doubled or halved, rise and fall
    swapped, setup and hold swapped: each fails at least one item."""
    rec0 = record(cell.key, corner)
    lib = parsed(cell, rec0)

    def fails(mutate):
        r = copy.deepcopy(rec0)
        mutate(r)
        return bool(bad(seqreport.report_findings(r, lib, cell)))

    def swap(d, a, b):
        d[a], d[b] = d[b], d[a]
    c = rec0["constraints"]
    mutants = {
        "clk-to-Q rise/fall swapped": lambda r: swap(r["clk_to_q_ns"], "rise", "fall"),
        "setup rise/fall swapped": lambda r: swap(r["constraints"], "setup_rise", "setup_fall"),
        "hold rise/fall swapped": lambda r: swap(r["constraints"], "hold_rise", "hold_fall"),
        "setup/hold swapped (D rise)": lambda r: swap(r["constraints"], "setup_rise", "hold_rise"),
        "setup/hold swapped (D fall)": lambda r: swap(r["constraints"], "setup_fall", "hold_fall"),
    }
    for name, (kind, path) in seqreport.items(cell).items():
        if kind in ("area",):
            continue
        for factor in (2.0, 0.5):
            def scale(r, path=path, factor=factor):
                node = r
                for k in path[:-1]:
                    node = node[k]
                node[path[-1]] *= factor
            mutants[f"{name} x {factor:g}"] = scale
    for name, m in mutants.items():
        # a swap of two equal figures is no swap
        if "swapped" in name:
            r = copy.deepcopy(rec0)
            m(r)
            if r == rec0:
                continue
        assert fails(m), f"{corner}: {name} passes the comparison"
    assert c  # the record holds the constraints the mutants move


def test_missing_group_is_one_failing_finding(cell):
    rec = record(cell.key, CORNERS[0])
    text = flop_lib(cell, rec).replace('timing_type : "hold_rising"', 'timing_type : "hold_falling"')
    fs = seqreport.report_findings(rec, liberty.parse(text, "t"), cell)
    assert len(fs) == 1 and not fs[0].ok and "hold_rising" in fs[0].sim


def test_missing_leakage_state_fails(cell):
    rec = record(cell.key, CORNERS[0])
    when = seqreport.lib_state_when(cell, "101")
    text = flop_lib(cell, rec).replace(f'when : "{when}"', 'when : "nostate"')
    fs = seqreport.report_findings(rec, liberty.parse(text, "t"), cell)
    assert len(fs) == 1 and not fs[0].ok and when in fs[0].sim


# ---------------------------------------------------------------- the setup/hold criterion

@pytest.mark.parametrize("which", ("ours", "kit"))
@pytest.mark.parametrize("corner", CORNERS)
def test_bisection_steps_on_recorded_measurements(cell, which, corner):
    """A D edge a margin before the found setup (hold: after) captures; a
    margin on the other side fails, by the recorded measurements; the
    recorded bisection replays to the recorded figure."""
    rec = record(cell.key, corner, which)
    v = rec["vdd"]
    for key, c in rec["constraints"].items():
        kind, d_edge = key.split("_")
        p = seqreport.constraint_plan(kind, d_edge)
        ref = c["ref_tcq_ns"] * 1e-9
        assert c["x_fail_ns"] < c["x_pass_ns"]
        for s in c["steps"]:
            ok = seqreport.passes(s["tcq"], ref, s["q_end"], p["captured"], v)
            if s["x"] * 1e9 >= c["x_pass_ns"] - 1e-6:
                assert ok, (key, s)
            if s["x"] * 1e9 <= c["x_fail_ns"] + 1e-6:
                assert not ok, (key, s)
        lo, hi = (f * rec["period_s"] for f in seqreport.BRACKET[kind])
        got = seqreport.replay(c["steps"], lo, hi, ref, p["captured"], v, key)
        assert got["offset_s"] * 1e9 == pytest.approx(c["ns"])
        assert got["x_pass_s"] * 1e9 == pytest.approx(c["x_pass_ns"])


def test_passes_limits():
    v, ref = 0.5, 400e-9
    lim = (1 + seqreport.PUSH_OUT) * ref
    assert seqreport.passes(lim * (1 - 1e-6), ref, 0.5, 1, v)
    assert not seqreport.passes(lim * (1 + 1e-6), ref, 0.5, 1, v)
    rail = seqreport.RAIL_FRACTION * v
    assert seqreport.passes(ref, ref, v - rail * (1 - 1e-6), 1, v)
    assert not seqreport.passes(ref, ref, v - rail * (1 + 1e-6), 1, v)
    assert seqreport.passes(ref, ref, rail * (1 - 1e-6), 0, v)
    assert not seqreport.passes(ref, ref, rail * (1 + 1e-6), 0, v)
    assert not seqreport.passes(-1, ref, v, 1, v)          # Q never made its transition
    assert not seqreport.passes(ref, ref, 0.0, 1, v)       # captured the wrong value
    assert not seqreport.passes(float("nan"), ref, v, 1, v)


def test_replay_refuses_disagreeing_steps(cell):
    rec = record(cell.key, CORNERS[0])
    c = rec["constraints"]["setup_rise"]
    lo, hi = (f * rec["period_s"] for f in seqreport.BRACKET["setup"])
    args = (lo, hi, c["ref_tcq_ns"] * 1e-9, 1, rec["vdd"], "setup_rise")
    steps = copy.deepcopy(c["steps"])
    k = next(i for i, s in enumerate(steps) if isinstance(s["step"], int))
    steps[k]["ok"] = not steps[k]["ok"]
    with pytest.raises(DistemError, match="the deck judged"):
        seqreport.replay(steps, *args)
    with pytest.raises(DistemError, match="bisection steps recorded"):
        seqreport.replay(c["steps"][:-1], *args)
    steps = copy.deepcopy(c["steps"])
    hi_run = next(s for s in steps if s["step"] == "hi")
    hi_run["q_end"] = 0.0
    with pytest.raises(DistemError, match="passing end"):
        seqreport.replay(steps, *args)


# ---------------------------------------------------------------- the capture search

@pytest.mark.parametrize("which", ("ours", "kit"))
def test_vmin_search_replays(cell, which):
    rec = record(cell.key, CORNERS[0], f"vmin_{which}")
    steps = copy.deepcopy(rec["steps"])
    got = seqvmin.replay(steps, rec["nominal_vdd"])
    assert got["vmin_v"] == rec["vmin_v"]
    passing = [s["vdd"] for s in steps if s["ok"]]
    assert min(passing) == rec["vmin_v"]
    if not rec["below_floor"]:
        assert round(rec["vmin_v"] - seqvmin.GRID_V, 4) in [s["vdd"] for s in steps if not s["ok"]]


def test_vmin_sample_just_outside_the_rail_fails(cell):
    """The capture verdict on a recorded passing step: one Q sample moved just
    inside the rail band passes, just outside fails; the replay then refuses
    the deck's verdict."""
    rec = record(cell.key, CORNERS[0], "vmin_ours")
    step = next(s for s in rec["steps"] if s["ok"] and s["vdd"] == rec["vmin_v"])
    v = step["vdd"]
    name = "q_held3"
    want = seqbench.expected_q("flop")[3]["held"]
    for frac, ok in ((1 - DELTA, True), (1 + DELTA, False)):
        s = copy.deepcopy(step)
        s["samples"][name] = abs(want * v - seqvmin.RAIL_FRACTION * v * frac)
        assert seqvmin.verdict(s)["ok"] is ok
    s = copy.deepcopy(step)
    s["samples"][seqbench.timing_plan("flop", 1.0)[0]["name"]] = None     # Q never made that transition
    assert not seqvmin.verdict(s)["ok"]
    steps = copy.deepcopy(rec["steps"])
    k = steps.index(next(x for x in steps if x["vdd"] == rec["vmin_v"]))
    steps[k]["samples"][name] = 0.5 * v
    with pytest.raises(DistemError, match="the deck judged pass"):
        seqvmin.replay(steps, rec["nominal_vdd"])


# ---------------------------------------------------------------- the report text

def test_report_text(cell):
    c = CORNERS[0]
    recs = {c: {w: record(cell.key, c, w) for w in ("ours", "kit", "vmin_ours", "vmin_kit")}}
    text = flopreport.text(cell, recs, None)
    assert text.startswith(f"# {cell.name}\n\nGenerated by `distem report {cell.key}`")
    assert "extracted by Magic, parasitic C" in text and cell.kit_peer in text
    o = recs[c]["ours"]
    for fig in (f"{o['clk_to_q_ns']['rise']:.4g}", f"{o['constraints']['hold_fall']['ns']:.4g}",
                f"{o['energy_fj']['activity1']:.3f}", f"{recs[c]['vmin_ours']['vmin_v']:.2f}"):
        assert fig in text


# ---------------------------------------------------------------- bad input

def test_unknown_corner_is_named(cell):
    with pytest.raises(DistemError, match="unknown corner 'xx_025C_0v50'"):
        seqreport.report_check(Run.of(cell), "xx_025C_0v50")
    with pytest.raises(DistemError, match="unknown corner 'xx_025C_0v50'"):
        seqreport.measure_all(cell, ["xx_025C_0v50"])


def test_missing_netlist_is_named(cell, tmp_path):
    f = dataclasses.replace(seqreport.ours(cell), netlist=tmp_path / "none.spice", out_dir=tmp_path)
    with pytest.raises(DistemError, match="none.spice is missing"):
        seqreport.measure(cell, CORNERS[0], f)


def test_missing_record_is_named(cell, tmp_path):
    f = dataclasses.replace(seqreport.ours(cell), out_dir=tmp_path)
    with pytest.raises(DistemError, match="no report bench record"):
        seqvmin.measure(cell, CORNERS[0], f)


def test_nokit_peer_is_named(cell):
    with pytest.raises(DistemError, match="nokit"):
        seqreport.kit(dataclasses.replace(cell, kit_peer="nokit"))


def test_not_a_flop_is_refused():
    comb = next(c for c in REGISTRY.values() if c.kind == "combinational")
    with pytest.raises(DistemError, match="not a flop"):
        seqreport.ours(comb)
    with pytest.raises(DistemError, match="not a flop"):
        seqreport.report_check(Run.of(comb), CORNERS[0])


def test_vmin_target_limits(cell):
    rec = record(cell.key, CORNERS[0], "vmin_ours")
    v = rec["vmin_v"]
    assert seqvmin.meets(v, v)
    assert seqvmin.meets(v, round(v + seqvmin.GRID_V, 4))
    assert not seqvmin.meets(v, round(v - seqvmin.GRID_V, 4))


def test_vmin_targets_are_data(cell, tmp_path):
    """The lowest-supply targets come from the specification, per model section."""
    t = seqvmin.targets(cell)
    sp = spec.load()
    assert t == {get_corner(c).model: sp.limit(cell.key, "vmin", c) for c in sp.first_corners()
                 if sp.limit(cell.key, "vmin", c) is not None}
    assert all(m in {c.model for c in all_corners().values()} for m in t)
    moved = tmp_path / "library.toml"
    moved.write_text(spec.SPEC.read_text().replace("max = 0.27\nunit = \"V\"", "max = 0.31\nunit = \"V\""))
    assert seqvmin.targets(cell, moved)["ss"] == 0.31


