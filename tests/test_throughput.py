"""The throughput benchmark's plumbing (distem.throughput): which characteriser a
cell gets, and the report it writes. Timing itself is a measurement, not tested."""
from __future__ import annotations

import dataclasses
import importlib.util

import pytest

from distem import cells, characterize, paths, throughput
from distem.errors import DistemError


@pytest.mark.parametrize("key", sorted(cells.registry()))
def test_every_registered_cell_has_a_characteriser_or_a_named_pending_one(key):
    cell = cells.get(key)
    fn = throughput.characteriser(cell)
    module = throughput.CHARACTERISERS[cell.kind]
    if importlib.util.find_spec(module) is None:
        assert fn is None                       # reported as pending, by module name
        row = throughput.bench_cell(cell, ["tt_025C_0v50"], None)
        assert row == {"cell": key, "pending": module}
    else:
        assert callable(fn) and fn.__module__ == module


def test_gates_get_the_gate_characteriser():
    assert throughput.characteriser(cells.get("inv_2")) is characterize.characterize


def test_unknown_kind_is_refused():
    odd = dataclasses.replace(cells.get("inv_2"), kind="nokit")
    with pytest.raises(DistemError, match="no characteriser for kind 'nokit'"):
        throughput.characteriser(odd)


def test_report_gives_medians_and_flags_counts_that_differ():
    corners = ["tt_025C_0v50", "ss_025C_0v50"]
    row = lambda w, p: {"cell": "inv_2", "wall_s": w, "processes": p, "transients": 6,
                        "other_analyses": 2, "failed": 0}
    res = {"repeats": 3, "corners": corners, "workers": 2,
           "loads": {c: {"full": [6.0, 7.0, 5.0], "trimmed": [0.1, 0.3, 0.2]} for c in corners},
           "rows": {"inv_2": [row(10.0, 8), row(30.0, 8), row(20.0, 8)],
                    "error4_1": [row(1.0, 20), row(1.0, 21), row(1.0, 20)],
                    "dff_1": [{"cell": "dff_1", "pending": "distem.seqchar"}]}}
    text = throughput.report_text(res)
    assert "| tt_025C_0v50 | 6.00 | 0.20 | 30 |" in text
    assert "| inv_2 | 20.0 | 8 | 6 | 2 | 46 |" in text          # 8 processes x 5.8 s
    assert "| error4_1 | 1.0 | 20 / 21 (differ between runs) |" in text
    assert "| dff_1 | pending: its characteriser distem.seqchar is not in this tree" in text
    assert str(paths.REPO) not in text and "medians of 3 runs" in text
