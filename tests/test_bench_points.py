"""The points the independent Liberty benches (distem.liberty.verify for gates,
distem.liberty.verify_seq for flops) re-measure: every row and every column of
every table they check, on every committed cell and corner (the specification's
"Guards that cannot weaken unseen"). Pure Python on the committed Liberty: the
planning functions, the coverage check with a planted missing row and column,
and the sign-off step refusing a record whose points leave a table uncovered."""
from __future__ import annotations

import copy

import pytest

from distem import cells, liberty
from distem.artifacts import Run
from distem.corners import all_corners
from distem.liberty import coverage
from distem.liberty import verify as lv
from distem.liberty import verify_seq as vs
from scratchdirs import scratch_dir

REGISTRY = cells.registry()
CORNERS = list(all_corners())
GATE_TABLES = liberty.DELAY_TABLES + liberty.POWER_TABLES
# Every table the flop bench checks, by the name its plan and findings give it.
FLOP_TABLES = ([f"CLK->Q {n}" for n in vs.TABLE_KINDS + vs.PIN_POWER] + [f"CLK {n}" for n in vs.PIN_POWER]
               + [f"D {n} when {w}" for w in ("!CLK", "CLK") for n in vs.PIN_POWER]
               + [f"{tt} {k}" for tt in ("setup_rising", "hold_rising") for k in vs.CONSTRAINT_KINDS])
SHAPES = [(1, 1), (1, 6), (6, 1), (2, 2), (3, 4), (4, 3), (5, 5), (5, 6), (6, 5), (7, 2)]


def _lib(corner_name: str) -> liberty.Group:
    return liberty.parse_file(liberty.lib_path(corner_name))


def _plan(cell, lib) -> dict:
    return (vs if cell.kind == "flop" else lv).planned(lib, cell)


def _problems(name, entry) -> list[str]:
    return coverage.problems(str(name), entry["points"], *entry["shape"])


# ---- the points a table's shape gives

@pytest.mark.parametrize("rows,cols", SHAPES)
def test_spread_points_cover_every_row_and_column(rows, cols):
    pts = coverage.spread_points(rows, cols)
    assert len(pts) == max(rows, cols)
    assert {i for i, _ in pts} == set(range(rows)) and {j for _, j in pts} == set(range(cols))
    # the two corners where rise and fall, and a table and its transpose, differ most
    assert (0, cols - 1) in pts and (rows - 1, 0) in pts
    assert coverage.problems("t", pts, rows, cols) == []


@pytest.mark.parametrize("n", [2, 3, 4, 5, 6])
def test_a_square_table_read_transposed_differs_at_all_points_but_one(n):
    """On the anti-diagonal a point's transposed partner is another point; only the
    centre of an odd square sits on the diagonal, where the transpose reads the same."""
    pts = coverage.spread_points(n, n)
    assert sum(1 for i, j in pts if i == j) == n % 2


@pytest.mark.parametrize("rows,cols,n", [(5, 6, 8), (3, 4, 5), (5, 5, 6)])
def test_more_runs_than_rows_or_columns_still_cover(rows, cols, n):
    pts = coverage.spread_points(rows, cols, n)
    assert len(pts) == n and coverage.problems("t", pts, rows, cols) == []
    assert {coverage.spread_index(k, n, rows) for k in range(n)} == set(range(rows))


def test_more_index_points_than_runs_is_refused():
    with pytest.raises(ValueError, match="3 runs cannot sample 5"):
        coverage.spread_index(0, 3, 5)
    with pytest.raises(ValueError, match="0 x 4"):
        coverage.spread_points(0, 4)


# ---- the committed cells: every table each bench checks, at every corner

@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("key", list(REGISTRY))
def test_the_bench_plans_cover_every_table(key, corner_name):
    cell, lib = REGISTRY[key], _lib(corner_name)
    plan = _plan(cell, lib)
    if cell.kind == "flop":
        assert sorted(plan) == sorted(FLOP_TABLES)
    else:
        arcs = [(a["related_pin"], a["pin"]) for a in lv.sensitising(cell)]
        assert sorted(plan) == sorted((r, p, n) for r, p in arcs for n in GATE_TABLES)
    for name, entry in plan.items():
        assert _problems(name, entry) == [], (key, corner_name, name)


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("key", list(REGISTRY))
def test_the_plans_shapes_are_the_liberty_tables(key, corner_name):
    """The shape each plan covers is the committed table's own, not an assumed 5 x 6."""
    cell, lib = REGISTRY[key], _lib(corner_name)
    for name, entry in _plan(cell, lib).items():
        if cell.kind == "flop":
            t = next(t for n, _, t in vs._checked_tables(lib, cell) if n == name)
            shape = (len(t.index),) if isinstance(t, vs.Table1) else (len(t.index_1), len(t.index_2))
        else:
            rel, pin, table = name
            t = liberty.table(lib, cell.name, pin, rel, table)
            shape = (len(t.index_1), len(t.index_2))
        assert entry["shape"] == shape, (key, corner_name, name)


def _moved(entry, axis: int, lost: int) -> list:
    """The plan's points with index `lost` of `axis` moved to its neighbour: every other
    row and column stays sampled."""
    n = entry["shape"][axis]
    to = lost + 1 if lost + 1 < n else lost - 1
    if len(entry["shape"]) == 1:
        return [to if p == lost else p for p in entry["points"]]
    return [tuple(to if k == axis and x == lost else x for k, x in enumerate(p)) for p in entry["points"]]


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("key", list(REGISTRY))
def test_a_plan_missing_one_row_or_column_is_refused_naming_table_and_index(key, axis):
    cell, lib = REGISTRY[key], _lib(CORNERS[0])
    tried = 0
    for name, entry in _plan(cell, lib).items():
        if axis >= len(entry["shape"]):
            continue
        for lost in range(entry["shape"][axis]):
            got = coverage.problems(str(name), _moved(entry, axis, lost), *entry["shape"])
            assert len(got) == 1, got
            assert got[0].startswith(str(name)), got
            assert got[0].endswith(f"{'row' if axis == 0 else 'column'} index {lost} not sampled"), got
            tried += 1
    assert tried


def test_a_point_outside_the_table_is_named():
    got = coverage.problems("t", [(0, 0), (1, 1), (2, 1), (3, 1)], 3, 2)
    assert got == ["t (3 x 2): point(s) (3, 1) outside the table"]


# ---- the records: what the sign-off step judges

def gate_record(cell, lib) -> dict:
    """The points of a gate bench's record as `measure` writes them: each planned point
    run with the pin rising and falling (both output edges), its slew aimed at the
    table's index value, its load the index value."""
    edges = []
    for (rel, pin, name), entry in lv.planned(lib, cell).items():
        if name not in ("cell_rise", "cell_fall"):
            continue
        t = liberty.table(lib, cell.name, pin, rel, name)
        for i, j in entry["points"]:
            edges.append({"related_pin": rel, "pin": pin, "out_edge": name[5:], "point": [i, j],
                          "target_slew_ns": t.index_1[i], "load_pf": t.index_2[j]})
    return {"edges": edges}


def flop_record(cell, lib) -> dict:
    """The points of a flop bench's record: its energy runs and its constraint groups
    (a pass and a fail run each), aimed at the tables' index values."""
    tq = vs.q_table(lib, cell, "cell_rise")
    dpow = vs.pin_power(lib, cell, "D", "!CLK", "rise_power")
    runs = [{"point": [i, j], "d_index": jd, "load_pf": tq.index_2[j],
             "target_slew_ns": {"clk": tq.index_1[i], "d": dpow.index[jd]}}
            for i, j, jd in vs.energy_points(lib, cell)]
    groups = []
    for (tt, edge) in vs.constraint_points(1, 1):
        tab = vs.constraint_table(lib, cell, tt, f"{edge}_constraint")
        for i, j in vs.constraint_points(len(tab.index_1), len(tab.index_2))[(tt, edge)]:
            groups.append({"timing_type": tt, "constraint": f"{edge}_constraint", "point": [i, j],
                           "target_slew_ns": {"clk": tab.index_1[i], "d": tab.index_2[j]},
                           "runs": [{"role": "pass"}, {"role": "fail"}]})
    return {"energy_runs": runs, "constraints": groups}


def _record(cell, lib) -> dict:
    return (flop_record if cell.kind == "flop" else gate_record)(cell, lib)


def _cover(cell, rec, lib):
    return (vs if cell.kind == "flop" else lv).coverage_findings(rec, lib, cell)


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("key", list(REGISTRY))
def test_a_record_at_the_planned_points_covers_every_table(key, corner_name):
    cell, lib = REGISTRY[key], _lib(corner_name)
    fs = _cover(cell, _record(cell, lib), lib)
    n_tables = len(_plan(cell, lib))
    assert len(fs) == n_tables and all(f.ok for f in fs), [f.line() for f in fs if not f.ok]


def _drop(cell, rec: dict, row: int) -> dict:
    """The record without the runs at the plan's first point in row `row` (CLK slew for a
    flop's energy runs, slew for a gate's): that row is no longer sampled."""
    rec = copy.deepcopy(rec)
    if cell.kind == "flop":
        rec["energy_runs"] = [r for r in rec["energy_runs"] if r["point"][0] != row]
    else:
        rec["edges"] = [e for e in rec["edges"] if e["point"][0] != row]
    return rec


@pytest.mark.parametrize("key", list(REGISTRY))
def test_a_record_missing_a_row_fails_each_table_it_feeds(key):
    cell, lib = REGISTRY[key], _lib(CORNERS[0])
    fs = _cover(cell, _drop(cell, _record(cell, lib), 1), lib)
    bad = [f for f in fs if not f.ok]
    if cell.kind == "flop":
        # Q's tables and CLK's power over CLK slew, D's power over the runs' D slews
        want = [n for n in FLOP_TABLES if not n.endswith("_constraint")]
        assert sorted(f.where for f in bad) == sorted(want)
        assert all("index 1 not sampled" in f.sim for f in bad)
    else:
        assert len(bad) == len(fs)
        assert all("slew index 1 not sampled" in f.sim and f.where in f.sim for f in bad), [f.line() for f in bad]


@pytest.mark.parametrize("tt", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_flop_record_missing_a_constraint_column_fails_that_table_alone(tt, edge):
    key = next(k for k, c in REGISTRY.items() if c.kind == "flop")
    cell, lib = REGISTRY[key], _lib(CORNERS[0])
    rec = flop_record(cell, lib)
    rec["constraints"] = [g for g in rec["constraints"]
                          if not ((g["timing_type"], g["constraint"]) == (tt, f"{edge}_constraint")
                                  and g["point"][1] == 0)]
    bad = [f for f in vs.coverage_findings(rec, lib, cell) if not f.ok]
    assert [f.where for f in bad] == [f"{tt} {edge}_constraint"]
    assert "D slew index 0 not sampled" in bad[0].sim


def test_a_sense_group_alone_does_not_sample_a_constraint_table():
    """The hold table run as a setup checks another thing: it is no pass/fail point."""
    key = next(k for k, c in REGISTRY.items() if c.kind == "flop")
    cell, lib = REGISTRY[key], _lib(CORNERS[0])
    rec = flop_record(cell, lib)
    for g in rec["constraints"]:
        if g["timing_type"] == "hold_rising" and g["constraint"] == "rise_constraint" and g["point"][0] == 0:
            g["runs"] = [{"role": "sense"}]
    bad = [f for f in vs.coverage_findings(rec, lib, cell) if not f.ok]
    assert [f.where for f in bad] == ["hold_rising rise_constraint"] and "CLK slew index 0" in bad[0].sim


@pytest.mark.parametrize("key", list(REGISTRY))
def test_a_point_off_the_tables_index_is_refused(key):
    """A run aimed between index values samples no row: it is named, not counted."""
    cell, lib = REGISTRY[key], _lib(CORNERS[0])
    rec = _record(cell, lib)
    if cell.kind == "flop":
        rec["energy_runs"][0]["target_slew_ns"]["clk"] *= 1.1
    else:
        for e in rec["edges"]:
            if e["point"] == [0, lv.planned(lib, cell)[(e["related_pin"], e["pin"], "cell_rise")]["shape"][1] - 1]:
                e["target_slew_ns"] *= 1.1
    bad = [f for f in _cover(cell, rec, lib) if not f.ok]
    assert bad and all("not at the table's index values" in f.sim for f in bad), [f.line() for f in bad]
    assert all("index 0 not sampled" in f.sim for f in bad)


# ---- the sign-off step itself

@pytest.mark.parametrize("key", list(REGISTRY))
def test_the_signoff_step_refuses_a_record_that_leaves_a_row_unsampled(key, monkeypatch):
    """Step liberty.verify.<corner> judged on a record at the planned points (the
    figures' comparison stubbed out: it has its own tests) passes; the same record
    without one row's runs fails, naming the table and the row."""
    cell, corner_name = REGISTRY[key], CORNERS[0]
    lib = _lib(corner_name)
    mod = vs if cell.kind == "flop" else lv
    run = Run.of(cell, scratch_dir(__file__, key))
    full = _record(cell, lib)
    for rec, ok in ((full, True), (_drop(cell, full, 2), False)):
        monkeypatch.setattr(mod, "measure", lambda *a, rec=rec, **k: {**rec, "transients": 0})
        monkeypatch.setattr(mod, "compare", lambda *a, **k: [])
        r = mod.check(run, corner_name)
        assert r.ok is ok, (r.figure, r.detail)
        assert "coverage ok" in r.figure if ok else "coverage BAD" in r.figure
        if not ok:
            assert "index 2 not sampled" in r.detail and ("cell_rise" in r.detail), r.detail


# ---- a run's other edge beyond the table (the last slew row)

def _small():
    from test_libverify import TCASE, small_lib, small_meas
    lib = small_lib()
    return TCASE, lib, small_meas(lib), liberty.table(lib, TCASE.name, "Y", "A", "rise_power").index_1


def _cycle(m, lib, cell, slew_fall: float, off: float = 1.0) -> dict:
    """A cycle of the small cell at load 0.001 pF, its Y-fall edge at slew_fall, its
    VPWR energy the Liberty's sum times `off`."""
    c, v = 0.001, m["vdd"]
    at = {e: liberty.table(lib, cell.name, "Y", "A", f"{e}_power") for e in ("rise", "fall")}
    sl = {"rise": 5.0, "fall": slew_fall}
    return {"arc": "A->Y", "related_pin": "A", "pin": "Y", "run": "a0p1", "load_pf": c, "slews_ns": sl,
            "vpwr_pj": (at["rise"].at(sl["rise"], c) + at["fall"].at(sl["fall"], c)) * off + c * v * v}


@pytest.mark.parametrize("beyond", [True, False])
def test_a_cycle_with_an_edge_beyond_the_table_is_not_judged_but_one_just_inside_is(beyond):
    cell, lib, m, idx = _small()
    top = idx[-1] * (1.001 if beyond else 0.999)
    m["cycles"].append(_cycle(m, lib, cell, top, off=1.5))          # 50 % off the Liberty's sum
    fs = [f for f in lv.compare(m, lib, cell) if f.check == "rise_power+fall_power"]
    assert len(fs) == (1 if beyond else 2)
    assert all(f.ok for f in fs) is beyond, [f.line() for f in fs]


def test_an_arc_whose_every_cycle_lies_beyond_the_table_fails():
    cell, lib, m, idx = _small()
    m["cycles"] = [_cycle(m, lib, cell, idx[-1] * 1.5)]
    fs = [f for f in lv.compare(m, lib, cell) if f.check == "rise_power+fall_power"]
    assert len(fs) == 1 and not fs[0].ok and "none of 1" in fs[0].sim, [f.line() for f in fs]


def test_the_last_row_is_aimed_inside_the_table_and_every_other_at_its_index():
    idx = [3.8, 11.0, 32.0, 91.0, 260.0]
    assert [lv.aim(idx, i) for i in range(4)] == idx[:4]
    assert idx[-2] < lv.aim(idx, 4) < idx[-1]
    # the row still carries most of the interpolation weight
    assert (lv.aim(idx, 4) - idx[-2]) / (idx[-1] - idx[-2]) >= 0.95


# ---------------------------------------------------------------- how well real edges read each slew row

IDX = [4.0, 10.0, 20.0, 40.0]


@pytest.mark.parametrize("values, weights", [
    ([4.0, 10.0, 20.0, 40.0], [1, 1, 1, 1]),          # at every point: each read whole
    ([7.0], [0.5, 0.5, 0, 0]),                        # half-way: each neighbour half
    ([10.0 - 1e-9 * 6], [1e-9, 1 - 1e-9, 0, 0]),      # just inside row 0's reach
    ([3.999], [0, 0, 0, 0]),                          # below the table: nothing read
    ([40.001], [0, 0, 0, 0]),                         # above it: nothing read
    ([12.0, 35.0], [0, 0.8, 0.25, 0.75]),             # each point its best weight
])
def test_reach_weighs_each_index_point_linearly(values, weights):
    assert coverage.reach(values, IDX) == pytest.approx(weights, abs=1e-9)


def test_least_reach_names_the_row_a_real_edge_misses():
    w, where = coverage.least_reach({"A->Y cell_rise": ([4.0, 10.0, 20.0, 40.0], IDX),
                                     "A->Y cell_fall": ([12.0, 20.0, 40.0], IDX)})
    assert (w, where) == (0.0, "A->Y cell_fall row 0")
    w, where = coverage.least_reach({"A->Y cell_fall": ([7.0, 10.0, 20.0, 40.0], IDX)})
    assert (w, where) == (0.5, "A->Y cell_fall row 0")
    with pytest.raises(ValueError):
        coverage.least_reach({})


def test_reach_text_reads_the_records_pin_slews():
    """The gate bench's figure from a record: every edge at its table's own
    slew index reads each row whole; moved above row 0, row 0 is unread."""
    cell = cells.get("inv_2")
    lib = liberty.parse_file(liberty.lib_path("tt_025C_0v50"))
    edges = []
    for out in ("rise", "fall"):
        t = liberty.table(lib, cell.name, "Y", "A", f"cell_{out}")
        edges += [{"related_pin": "A", "pin": "Y", "out_edge": out, "pin_slew_ns": s} for s in t.index_1]
    assert lv.reach_text({"edges": edges}, lib, cell).startswith("slew rows read with at least 100 %")
    moved = [dict(e, pin_slew_ns=max(e["pin_slew_ns"], t.index_1[1])) for e in edges]
    assert lv.reach_text({"edges": moved}, lib, cell) == \
        "slew rows read with at least 0 % of the interpolation weight (A->Y cell_rise row 0)"
