"""sta.path (distem.sta_path): OpenSTA's flop-to-flop path through each flop
of the registry agrees with the flop's Liberty at every corner.

tests/cases/sta_path/ holds OpenSTA logs of a real path_check run on
distem__dff_1 and the Liberty each is judged against (cut to the flop), and
edited copies (tests/cases/sta_path/record.py writes them all): a truncated
log, and the tt log with the clk-to-Q just past the tolerance above and below.
The other gates (setup, hold, Q slew, load, clock slew), the just-inside cases
and the one-corner-wrong cases are edits of the real logs made here.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from distem import cells, liberty, sta_path
from distem.artifacts import Run
from distem.corners import all_corners
from distem.errors import DistemError, ReportError

CASES = Path(__file__).parent / "cases" / "sta_path"
CORNERS = list(all_corners())
FLOP = cells.get("dff_1")
FLOPS = [c for c in cells.registry().values() if c.kind == "flop"]
LIBS = {c: liberty.parse_file(CASES / f"{c}.lib") for c in CORNERS}
LOGS = {c: (CASES / f"{c}.log").read_text() for c in CORNERS}
TT = CORNERS[0]


def _judge(logs: dict[str, str], libs=LIBS):
    return sta_path.judge({c: (t, f"{c}.log") for c, t in logs.items()}, libs, FLOP)


def _with(corner: str, text: str) -> dict[str, str]:
    return {**LOGS, corner: text}


ROW_RES = {
    # (section, figure) -> regex whose group 2 is the number edited
    "clk_to_q": r"^(\s*\S+\s+\S+\s+)(\S+)(\s+\S+\s+[v^]\s+launch/Q )",
    "q_slew": r"^(\s*\S+\s+)(\S+)(\s+\S+\s+\S+\s+[v^]\s+launch/Q )",
    "load": r"^(\s*)(\S+)(\s+\S+\s+\S+\s+\S+\s+[v^]\s+launch/Q )",
    "d_slew": r"^(\s*)(\S+)(\s+\S+\s+\S+\s+[v^]\s+capture/D )",
    "clk_slew": r"^(\s*)(\S+)(\s+\S+\s+\S+\s+[v^]\s+launch/CLK )",
    "check": r"^(\s*)(\S+)(\s+\S+\s+library (?:setup|hold) time)",
}


def _edit(text: str, section: str, figure: str, factor: float) -> str:
    """`text` with one number of `section` ("max rise", ...) multiplied by `factor`."""
    i = text.index(f"{sta_path.MARK} {section}\n")
    m = re.compile(ROW_RES[figure], re.M).search(text, i)
    assert m, f"no {figure} row in {section}"
    new = f"{float(m.group(2)) * factor:.6f}"
    return text[:m.start(2)] + new + text[m.end(2):]


# ---- the real logs

def test_recorded_logs_agree_at_every_corner():
    r = _judge(LOGS)
    assert r.ok, r.detail
    assert r.figure.startswith(f"{len(CORNERS)}/{len(CORNERS)} corners agree")
    # every corner's clk-to-Q is in the figure, and it is the Liberty's
    for c in CORNERS:
        e = sta_path.expected(LIBS[c], FLOP, sta_path.settings(LIBS[c], FLOP), "rise")
        assert f"{c.split('_')[0]} clk-to-Q {e.clk_to_q:.4g}/" in r.figure


def test_settings_interpolate_between_index_points():
    for c in CORNERS:
        s = sta_path.settings(LIBS[c], FLOP)
        t = sta_path._table(LIBS[c], FLOP.name, "Q", "rising_edge", "cell_rise")
        assert t.index_1[1] < s.clk_slew < t.index_1[2]
        for edge in sta_path.EDGES:
            e = sta_path.expected(LIBS[c], FLOP, s, edge)
            assert t.index_2[1] < e.load < t.index_2[-1]
            assert e.load not in t.index_2


# ---- reports the parser refuses

def test_truncated_log_raises():
    with pytest.raises(ReportError, match="max fall|min fall|done"):
        _judge(_with(CORNERS[1], (CASES / "truncated.log").read_text()))


@pytest.mark.parametrize("pattern, words", [
    (r"^.*library setup time.*\n", "library setup"),
    (r"^.*library hold time.*\n", "library hold"),
    (r"^.*\^ launch/Q .*\n", "launch/Q"),
    (r"^.*capture/D .*\n", "capture/D"),
    (r"^DISTEM_PATH settings.*\n", "settings"),
    (r"^.*slack \((MET|VIOLATED)\).*\n", "slack"),
])
def test_a_missing_line_raises_naming_it(pattern, words):
    text = re.sub(pattern, "", LOGS[TT], count=1, flags=re.M)
    assert text != LOGS[TT]
    with pytest.raises(ReportError, match=words):
        _judge(_with(TT, text))


# ---- the clk-to-Q gate: recorded cases just past the tolerance, each side

@pytest.mark.parametrize("case", ["clkq_high", "clkq_low"])
def test_clk_to_q_just_past_the_tolerance_fails(case):
    r = _judge(_with(TT, (CASES / f"{case}.log").read_text()))
    assert not r.ok
    assert r.detail.startswith(f"{TT}: max rise: clk-to-Q (cell_rise)")
    assert r.detail.count(";") == 0          # that one figure, nothing else
    assert r.figure.startswith(f"{len(CORNERS) - 1}/{len(CORNERS)} corners agree")


@pytest.mark.parametrize("corner", CORNERS)
def test_one_corner_wrong_while_the_others_pass(corner):
    text = _edit(LOGS[corner], "max fall", "clk_to_q", 1 + 1.05 * sta_path.REL_TOL)
    r = _judge(_with(corner, text))
    assert not r.ok
    assert r.detail.startswith(f"{corner}: max fall: clk-to-Q (cell_fall)")
    assert all(p.startswith(f"{corner}:") for p in r.detail.split("; "))


# ---- every figure's gate: just inside passes, just past fails, on each side

@pytest.mark.parametrize("section, figure", [
    ("max rise", "clk_to_q"), ("max fall", "clk_to_q"), ("min rise", "clk_to_q"),
    ("max rise", "check"), ("max fall", "check"),      # setup rise/fall_constraint
    ("min rise", "check"), ("min fall", "check"),      # hold rise/fall_constraint
    ("max rise", "q_slew"), ("min fall", "d_slew"), ("max fall", "clk_slew"),
])
@pytest.mark.parametrize("side", [1, -1])
def test_each_figure_has_its_edge_pair(section, figure, side):
    corner = CORNERS[1]
    inside = _edit(LOGS[corner], section, figure, 1 + side * 0.9 * sta_path.REL_TOL)
    past = _edit(LOGS[corner], section, figure, 1 + side * 1.1 * sta_path.REL_TOL)
    assert _judge(_with(corner, inside)).ok
    r = _judge(_with(corner, past))
    assert not r.ok and r.detail.startswith(f"{corner}: {section}:")


def test_the_load_gate_holds_one_printed_unit():
    """The load prints 6 decimals (pF): one unit past the tolerance fails."""
    text = LOGS[TT]
    i = text.index(f"{sta_path.MARK} max rise\n")
    m = re.compile(ROW_RES["load"], re.M).search(text, i)
    e = sta_path.expected(LIBS[TT], FLOP, sta_path.settings(LIBS[TT], FLOP), "rise")
    tol = max(sta_path.REL_TOL * e.load, sta_path.ABS_TOL)
    for value, ok in ((e.load + 0.9 * tol, True), (e.load + 1.1 * tol + 1e-6, False),
                      (e.load - 1.1 * tol - 1e-6, False)):
        edited = text[:m.start(2)] + f"{value:.6f}" + text[m.end(2):]
        r = _judge(_with(TT, edited))
        assert r.ok is ok, (value, r.detail)


# ---- what the check is for: a Liberty OpenSTA reads otherwise than it says

def _section(text: str, name: str) -> tuple[int, int]:
    i = text.index(f"{sta_path.MARK} {name}\n") + len(f"{sta_path.MARK} {name}\n")
    return i, text.index(f"{sta_path.MARK} ", i)


@pytest.mark.parametrize("kind", ["max", "min"])
def test_swapped_edges_fail(kind):
    """The rise and fall reports exchanged: the Q edge is not the one asked for."""
    text = LOGS[TT]
    (a0, a1), (b0, b1) = _section(text, f"{kind} rise"), _section(text, f"{kind} fall")
    swapped = text[:a0] + text[b0:b1] + text[a1:b0] + text[a0:a1] + text[b1:]
    r = _judge(_with(TT, swapped))
    assert not r.ok
    assert f"{kind} rise: the path's Q falls and D falls, asked for rise" in r.detail
    assert f"{kind} fall: the path's Q rises and D rises, asked for fall" in r.detail


def _mutated(corner: str, fn) -> dict:
    text = (CASES / f"{corner}.lib").read_text()
    return {**LIBS, corner: liberty.parse(fn(text), "mutated")}


def _table_block(text: str, pin: str, timing_type: str, table: str) -> tuple[int, int]:
    i = text.index(f'pin ("{pin}")')
    j = text.index(f'timing_type : "{timing_type}"', i)
    k = text.index(f"{table} (", j)
    return k, text.index("}", k) + 1


def test_a_liberty_with_cell_rise_and_cell_fall_swapped_fails():
    def swap(text):
        a0, a1 = _table_block(text, "Q", "rising_edge", "cell_rise")
        b0, b1 = _table_block(text, "Q", "rising_edge", "cell_fall")
        rise, fall = text[a0:a1], text[b0:b1]
        return (text[:a0] + fall.replace("cell_fall", "cell_rise", 1) + text[a1:b0]
                + rise.replace("cell_rise", "cell_fall", 1) + text[b1:])
    r = _judge(LOGS, _mutated(TT, swap))
    assert not r.ok and "clk-to-Q (cell_rise)" in r.detail


def test_a_liberty_with_setup_read_for_hold_fails():
    def swap(text):
        return (text.replace('timing_type : "setup_rising"', "@@")
                .replace('timing_type : "hold_rising"', 'timing_type : "setup_rising"')
                .replace("@@", 'timing_type : "hold_rising"'))
    r = _judge(LOGS, _mutated(TT, swap))
    assert not r.ok and "setup (rise_constraint)" in r.detail and "hold (rise_constraint)" in r.detail


def test_a_liberty_with_the_pin_capacitance_halved_fails():
    def halve(text):
        i = text.index('pin ("D")')
        m = re.compile(r"rise_capacitance : ([0-9.eE+-]+);").search(text, i)
        return text[:m.start(1)] + repr(float(m.group(1)) / 2) + text[m.end(1):]
    r = _judge(LOGS, _mutated(TT, halve))
    assert not r.ok and "Q load" in r.detail


# ---- refusals

def test_a_combinational_cell_is_refused_by_name():
    with pytest.raises(DistemError, match="distem__inv_2 is a combinational cell"):
        sta_path.path_check(Run.of(cells.get("inv_2")))


def test_a_missing_corner_is_refused_by_name():
    logs = {c: (t, c) for c, t in LOGS.items() if c != CORNERS[-1]}
    with pytest.raises(DistemError, match=f"corner\\(s\\) {CORNERS[-1]}"):
        sta_path.judge(logs, LIBS, FLOP)


def test_a_log_of_another_liberty_fails():
    r = _judge(_with(TT, LOGS[CORNERS[1]]))
    assert not r.ok and "a log of another Liberty" in r.detail


def test_cut_library_keeps_one_cell_and_refuses_a_missing_one():
    text = (CASES / f"{TT}.lib").read_text()
    assert [g.args for g in liberty.parse(text).groups if g.kind == "cell"] == [(FLOP.name,)]
    with pytest.raises(DistemError, match="no cell group distem__nosuch"):
        sta_path.cut_library(text, "distem__nosuch")


# ---- the step on the committed Liberty (OpenSTA, three short runs)

@pytest.mark.parametrize("flop", FLOPS, ids=[c.key for c in FLOPS])
def test_path_check_passes_on_the_committed_liberty(flop):
    r = sta_path.path_check(Run.of(flop))
    assert r.ok, f"{r.line()}  {r.detail}"
