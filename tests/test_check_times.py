"""Every sign-off step's wall time and ngspice work, recorded in check.json
and printed as a table (distem.check)."""
from __future__ import annotations

import json

import pytest

from distem import check, spice
from distem.errors import DistemError
from distem.result import StepResult
from test_spice_count import _live_deck


def test_each_step_of_a_phase_is_timed_and_counted_as_its_own(scratch):
    for d in ("tran_loop", "tran_uic"):
        (scratch / d).mkdir()

    def sim(d):
        return lambda: (spice.run(_live_deck(scratch / d, d)), StepResult(d, True, "ran"))[1]

    def crash():
        raise ValueError("planted")
    timings: list[check.Timing] = []
    res = check._phase([("a", sim("tran_loop")), ("b", sim("tran_uic")), ("c", crash)], 3, timings)
    assert [(r.step, r.ok) for r in res] == [("tran_loop", True), ("tran_uic", True), ("c", False)]
    by = {t.step: t for t in timings}
    assert by[check.PHASE].seconds >= max(by[k].seconds for k in "abc")
    assert (by[check.PHASE].processes, by[check.PHASE].transients) == (2, 5)
    assert (by["a"].processes, by["a"].transients, by["a"].others) == (1, 3, 2)
    assert (by["b"].processes, by["b"].transients, by["b"].others) == (1, 2, 1)
    assert (by["c"].processes, by["c"].transients) == (0, 0)      # a crash is timed too
    assert all(t.phase == 3 and t.seconds >= 0 for t in timings) and len(timings) == 4
    table = check.timing_table(timings)
    assert "a " in table and "= " in table and "2 processes, 5 transients" in table


def test_the_total_is_the_sum_of_the_phases_own_walls_and_counts_each_step_once():
    t = [check.Timing("x", 0, 2.0, 1, 1, 0), check.Timing("y", 0, 5.0, 0, 0, 0),
         check.Timing(check.PHASE, 0, 6.0, 1, 1, 0),
         check.Timing("z", 1, 1.5, 2, 4, 0), check.Timing(check.PHASE, 1, 1.6, 2, 4, 0)]
    assert "6.0 + 1.6 = 7.6 s wall; 3 processes, 5 transients" in check.timing_table(t)


def test_a_record_without_timings_is_refused_by_name(scratch):
    old = scratch / "check.json"
    old.write_text(json.dumps([{"step": "draw", "ok": True, "figure": "", "detail": ""}]))
    with pytest.raises(DistemError, match=r"check\.json: not a sign-off record"):
        check.load(old)


# ---- the driver cell, drawn and extracted once a run

def test_the_driver_key_follows_every_source_of_the_drawn_cell(tmp_path):
    import dataclasses
    import shutil
    from distem import cells
    cell = cells.get("inv_2")
    copy = tmp_path / "inv_2"
    shutil.copytree(cell.folder, copy)
    twin = dataclasses.replace(cell, folder=copy)
    code = tmp_path / "generator.py"
    code.write_text("# v1\n")
    base = check.driver_key(twin, (code,))
    assert base == check.driver_key(twin, (code,)) == check.driver_key(cell, (code,))
    (copy / "report.md").write_text("a report is an output, not a source\n")
    assert check.driver_key(twin, (code,)) == base
    pt = copy / "point.toml"
    pt.write_text(pt.read_text() + "\n# an edited point\n")
    assert check.driver_key(twin, (code,)) != base
    shutil.copy(cell.folder / "point.toml", pt)
    assert check.driver_key(twin, (code,)) == base
    code.write_text("# v2\n")
    assert check.driver_key(twin, (code,)) != base
    assert "layout/*.py" in check._DRAWN_FROM and "lvs.py" in check._DRAWN_FROM
