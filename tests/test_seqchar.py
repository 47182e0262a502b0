"""The flop characteriser's own gates (distem.seqchar): each has a case just
inside and just past its limit. The tables themselves are checked by the
independent bench of the flop's Liberty and the sign-off's regeneration."""
from __future__ import annotations

import pytest

from distem import cells, seqchar
from distem.characterize import SHAPE_LEVELS
from distem.errors import DistemError

V = 0.5
# A driver edge shape: swing fraction -> time in slews from the 50 % point (linear here).
SHAPE = [[lvl, round((lvl - 0.5) / 0.6, 5)] for lvl in SHAPE_LEVELS]


@pytest.mark.parametrize("want", [0, 1])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
def test_q_at_its_rail_within_ten_percent(want, inside):
    off = seqchar.RAIL_FRACTION * V * (0.999 if inside else 1.001)
    vq = want * V + (off if want == 0 else -off)
    assert seqchar._rail(vq, want, V) == inside


@pytest.mark.parametrize("side", [+1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
def test_leakage_must_settle_over_the_hold(side, inside):
    end = 1e-11
    half = end * (1 + side * seqchar.LEAK_SETTLE_REL * (0.999 if inside else 1.001))
    assert seqchar.leak_settled(end, half) == inside


def test_wave_edge_crosses_half_at_its_time_and_refuses_overlap():
    w = seqchar.Wave(0.0)
    w.edge(1e-6, V, 20e-9, SHAPE)
    pts = w.pts[1:]
    assert seqchar._t50(pts, 0.0, V) == pytest.approx(1e-6, abs=1e-15)
    lo = next(t for t, v in pts if v >= 0.2 * V)
    hi = next(t for t, v in pts if v >= 0.8 * V)
    assert hi - lo == pytest.approx(20e-9, rel=1e-3)
    with pytest.raises(DistemError, match="overlaps"):
        w.edge(1e-6, 0.0, 20e-9, SHAPE)       # a second edge on top of the first
    w.edge(2e-6, V, 20e-9, SHAPE)             # no change of level: no edge
    assert w.level == V and len(w.pts) == len(pts) + 1


def test_edge_span_grows_with_the_slew():
    a = seqchar.edge_span(10e-9, SHAPE)
    b = seqchar.edge_span(20e-9, SHAPE)
    assert b[0] == pytest.approx(2 * a[0]) and b[1] == pytest.approx(2 * a[1])


def test_the_clock_to_q_run_switches_q_once_each_way_and_leaves_it_still_twice():
    caps = [u for u in seqchar.U]
    assert caps[seqchar.Q_RISE_EDGE - 1] == 1 and caps[seqchar.Q_RISE_EDGE - 2] == 0
    assert caps[seqchar.Q_FALL_EDGE - 1] == 0 and caps[seqchar.Q_FALL_EDGE - 2] == 1
    for q, k in seqchar.Q_STILL_EDGES.items():
        assert caps[k - 1] == q and caps[k - 2] == q
    # the falls that give CLK's own energy follow a high phase in which D held the master's value
    for k in seqchar.CLK_FALL_STILL_EDGES:
        assert seqchar.V[k - 1] == seqchar.U[k - 1]
    assert {k for k in range(1, len(caps) + 1) if seqchar.V[k - 1] == seqchar.U[k - 1]} == \
        set(seqchar.CLK_FALL_STILL_EDGES)
    # D moves in both phases, both ways (its energy with CLK low and high)
    low = [(a, b) for a, b in zip(seqchar.V, seqchar.U[1:]) if a != b]
    high = [(a, b) for a, b in zip(seqchar.U, seqchar.V) if a != b]
    assert {b for _, b in low} == {0, 1} and {b for _, b in high} == {0, 1}


def test_a_gate_is_refused_and_an_unknown_corner_named():
    with pytest.raises(DistemError, match="not a flop"):
        seqchar.characterize(cells.get("inv_2"), "tt_025C_0v50")
    with pytest.raises(DistemError, match="nokit_corner"):
        seqchar.characterize(cells.get("dff_1"), "nokit_corner")
