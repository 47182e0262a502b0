"""The sign-off benchmark's plumbing (distem.throughput): which characteriser a
cell gets, where a step's time is counted, the targets read and judged, and
the report it writes. Timing itself is a measurement, not tested."""
from __future__ import annotations

import dataclasses
import importlib.util

import pytest

from distem import cells, characterize, check, paths, spec, throughput
from distem.errors import DistemError


@pytest.mark.parametrize("key", sorted(cells.registry()))
def test_every_registered_cell_has_a_characteriser_or_a_named_pending_one(key):
    cell = cells.get(key)
    fn = throughput.characteriser(cell)
    module = throughput.CHARACTERISERS[cell.kind]
    if importlib.util.find_spec(module) is None:
        assert fn is None                       # reported as pending, by module name
        assert throughput.signoff_cell(cell, None) == {"cell": key, "pending": module}
        assert throughput.bench_cell(cell, ["tt_025C_0v50"], None) == {"cell": key, "pending": module}
    else:
        assert callable(fn) and fn.__module__ == module


def test_gates_get_the_gate_characteriser():
    assert throughput.characteriser(cells.get("inv_2")) is characterize.characterize


def test_unknown_kind_is_refused():
    odd = dataclasses.replace(cells.get("inv_2"), kind="nokit")
    with pytest.raises(DistemError, match="no characteriser for kind 'nokit'"):
        throughput.characteriser(odd)


def _row(key, wall, procs=8, ok=True):
    groups = {g: 0.0 for g in throughput.GROUPS}
    groups["characterize"] = wall / 2
    return {"cell": key, "wall_s": wall, "ok": ok, "processes": procs, "transients": 6,
            "other_analyses": 2, "groups": groups}


def _res(rows, targets):
    corners = ["tt_025C_0v50", "ss_025C_0v50"]
    return {"repeats": 3, "corners": corners, "workers": 2,
            "loads": {c: {"full": [6.0, 7.0, 5.0], "trimmed": [0.1, 0.3, 0.2]} for c in corners},
            "rows": rows, "targets": targets,
            "chars": {"inv_2": [{"cell": "inv_2", "wall_s": w, "processes": 13, "transients": 180,
                                 "other_analyses": 3, "failed": 0} for w in (3.0, 1.0, 2.0)]}}


def test_report_gives_medians_targets_and_flags_counts_that_differ():
    res = _res({"inv_2": [_row("inv_2", 10.0), _row("inv_2", 30.0), _row("inv_2", 20.0)],
                "error4_1": [_row("error4_1", 1.0, 20), _row("error4_1", 1.0, 21), _row("error4_1", 1.0, 20, False)],
                "dff_1": [{"cell": "dff_1", "pending": "distem.seqchar"}]},
               {"inv_2": 15.0, "error4_1": 180.0, "dff_1": 300.0})
    text = throughput.report_text(res)
    assert "| tt_025C_0v50 | 6.00 | 0.20 | 30 |" in text
    assert "| inv_2 | 20.0 | 10.0-30.0 | 15 | no | yes | 8 | 6 | 0.0 | 0.0 | 0.0 | 10.0 |" in text
    assert "| error4_1 | 1.0 | 1.0-1.0 | 180 | yes | NO | 20 / 21 (differ between runs) |" in text
    assert "| dff_1 | pending: its characteriser distem.seqchar is not in this tree" in text
    assert "| inv_2 | 2.0 | 13 | 180 | 3 |" in text                # characterisation alone, median
    assert str(paths.REPO) not in text and "medians of 3 runs" in text


@pytest.mark.parametrize("walls, target, missed", [
    ((60.0, 60.0, 61.0), 60.0, False),      # the median exactly at the target
    ((60.1, 60.1, 10.0), 60.0, True),       # just over
    ((59.9, 200.0, 1.0), 60.0, False),      # just under, whatever one run did
    ((61.0, 61.0, 61.0), None, False)])     # no target: never missed
def test_a_cell_is_missed_only_when_its_median_is_over_its_target(walls, target, missed):
    res = _res({"inv_2": [_row("inv_2", w) for w in walls],
                "error4_1": [_row("error4_1", 1.0)] * 3}, {"inv_2": target, "error4_1": 180.0})
    assert throughput.missed(res) == (["inv_2"] if missed else [])


def test_steps_are_counted_in_their_group_and_a_phase_line_nowhere():
    rec = {"timings": [{"step": "draw", "phase": 0, "seconds": 2.0, "processes": 0, "transients": 0, "others": 0},
                       {"step": "characterize.tt_025C_0v50", "phase": 2, "seconds": 5.0, "processes": 3,
                        "transients": 40, "others": 1},
                       {"step": "seqvmin.ss_025C_0v50", "phase": 4, "seconds": 7.0, "processes": 2,
                        "transients": 9, "others": 0},
                       {"step": "verilog.specify", "phase": 3, "seconds": 0.5, "processes": 0,
                        "transients": 0, "others": 0},
                       {"step": check.PHASE, "phase": 2, "seconds": 99.0, "processes": 3, "transients": 40,
                        "others": 1}]}
    row = throughput.summarise(cells.get("inv_2"), rec, 20.0, True)
    assert (row["processes"], row["transients"], row["other_analyses"]) == (5, 49, 1)
    g = row["groups"]
    assert (g["draw"], g["characterize"], g["vmin"], g["other"]) == (2.0, 5.0, 7.0, 0.5)
    assert sum(g.values()) == 14.5


def test_the_signoff_target_is_data_of_the_specification(tmp_path):
    sp = spec.load()
    for key in cells.registry():
        assert throughput.target_s(cells.get(key)) == sp.limit(key, "signoff_s")
    assert throughput.target_s(cells.get("inv_2")) == 60
    moved = tmp_path / "library.toml"
    moved.write_text(spec.SPEC.read_text().replace('cell = "inv_2"\nmax = 60', 'cell = "inv_2"\nmax = 61'))
    assert throughput.target_s(cells.get("inv_2"), moved) == 61




@pytest.mark.parametrize("text, n", [
    ("PASSED tests/test_a.py::test_b\n1914 passed in 1506.30s (0:25:06)\n", 1914),
    ("==== 3 failed, 1911 passed in 1506.30s (0:25:06) ====\n", 1911),
    ("PASSED tests/test_a.py::test_b\n==== 2 errors in 3.00s ====\n", None),
    ("", None),
])
def test_the_ci_benchmark_reads_pytests_summary_line(text, n):
    from distem import cibench
    assert cibench.passed(text) == n
