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
    assert (by["a"].processes, by["a"].transients, by["a"].others) == (1, 3, 2)
    assert (by["b"].processes, by["b"].transients, by["b"].others) == (1, 2, 1)
    assert (by["c"].processes, by["c"].transients) == (0, 0)      # a crash is timed too
    assert all(t.phase == 3 and t.seconds >= 0 for t in timings)
    table = check.timing_table(timings)
    assert "a " in table and "= " in table and "2 processes, 5 transients" in table


def test_the_phase_sum_is_the_slowest_step_of_each_phase():
    t = [check.Timing("x", 0, 2.0, 1, 1, 0), check.Timing("y", 0, 5.0, 0, 0, 0),
         check.Timing("z", 1, 1.5, 2, 4, 0)]
    assert "5.0 + 1.5 = 6.5 s; 3 processes, 5 transients" in check.timing_table(t)


def test_a_record_without_timings_is_refused_by_name(scratch):
    old = scratch / "check.json"
    old.write_text(json.dumps([{"step": "draw", "ok": True, "figure": "", "detail": ""}]))
    with pytest.raises(DistemError, match=r"check\.json: not a sign-off record"):
        check.load(old)
