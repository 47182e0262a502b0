"""Every entry type of a flop's committed Liberty re-measured by a bench of its own.

The flop counterpart of distem.liberty.verify (which judges the gates), and
independent of the flop's characteriser: none of its decks, waveforms or
sources. This bench:

* drives CLK and D each through two of our own extracted distem__inv_2 in a
  chain (real library edges; a capacitor on the second stage sets the slew
  near a table index), and measures every slew at the pin, where the tables
  are looked up;
* runs every transient of one cell and corner in ONE ngspice process (a
  `.control` script that `alter`s the sources and capacitors between runs);
  where a run must place a pin edge at a given time from another pin's
  edge, the script first measures the chains' delays and the pins' slews in
  a reference run of the same capacitors, reads the constraint table at
  those slews (the chain cannot reach the smallest index: 17 ns against
  11 ns at tt) and computes the source times from them (`let`); every offset
  that is judged is the one measured at the pins afterwards (placement came
  within 2.5 ns of its aim at ss, 0.4 ns at tt);
* reads leakage from long static holds of the same cell, its drivers walking
  it through every (CLK, D, Q) state, with gmin at spice.GMIN_STATIC and ten
  times lower (VPWR's power plus what each driver delivers into its pin). A
  DC operating point cannot hold a latch's state (with CLK high the master
  is bistable and the solver picks one side; a DC sweep does not follow it
  either); the holds are sized from the tables, and each one's current must
  have settled (LEAK_SETTLE) or the run is refused. Where an operating point
  does reach the state, the two agreed within 0.3 % on dff_1 at tt.

What `compare` checks, each against TOL (the deviations measured are in the
comments of TOL): clk-to-Q cell_rise/cell_fall and rise/fall_transition at
the energy runs' points (`energy_points`: every row and column of Q's tables,
and every index of CLK's and D's power tables, at least once);
Q's rise/fall_power, CLK's and D's internal power (each `when`)
under the library's convention and their sum over a closed cycle against
the VPWR energy of that cycle; timing_sense non_unate and timing_type
rising_edge as the runs show them; setup_rising and hold_rising, rise and
fall, by pass/fail runs a margin either side of the table's value at every
row and column of the tables (constraint_points), and the hold table run as
a setup must fail (where the Liberty puts setup farthest above hold);
min_pulse_width_high/low by pulses a margin above and below, both Q edges,
at the CLK slew the header states; pin capacitance of CLK and D; leakage_power in every `when` state and
cell_leakage_power at both gmin values; max_transition/max_capacitance; the
ff group, Q's function and CLK's `clock : true`. `compare` is pure Python on
the measurement record and the parsed Liberty, so a damaged Liberty is
judged without simulating again. The step also refuses a record whose points
leave a row or a column of a table it checks unsampled (`coverage_findings`).

The library's criterion for every constraint and pulse width (the flop's
characterisation): a run passes when Q has reached the captured value at
the end of the cycle and its clk-to-Q is at most (1 + PUSHOUT) x the clk-to-Q
of the same edge with D settled long before (the reference run).

The pin's own energies: CLK's with Q still and D's in each clock state vary
with the state held (dff_1: 7 % between D=Q=0 and D=Q=1 for a CLK edge); the
Liberty's one value (no `when` on the held state) must lie within the
tolerance of the span the states measure. Q's is the switching edge's
energy less the Liberty's own CLK rise_power, the library's convention.

Cost (dff_1): 70 transients in one process (6 clk-to-Q/energy runs), 35 s at
tt and ff, 54 s at ss on 2 cores beside the other steps;
the off-grid step one process of one transient, 6-7 s.
"""
from __future__ import annotations

import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import liberty, paths, spice
from ..artifacts import Run
from ..cells import Cell, registry
from ..corners import Corner, corner as get_corner
from ..errors import DistemError
from ..result import StepResult
from . import coverage
from .offgrid import offgrid_agrees
from .verify import (coverage_finding, leakage_findings, DRIVER, GMINS, MID, SETTLE, SLEW_HI, SLEW_LO, SPEED, SRC_EDGE, STAGE1_CAP, Finding,
                     Script, _driver_cap, _inside, _inst, _on_grid, _sub, aim, corner_binding, parse_output,
                     parse_when, summary, within)

# Tolerances. Relative to the Liberty value for figures; for constraints and
# pulse widths the margin either side of the table's value (relative, with
# MARGIN_FLOOR_TCQ as its least) inside which the pass and the fail run must sit.
# Measured: the largest deviation of this bench from the committed dff_1 Liberty
# over tt, ss and ff (per corner in the comment):
TOL = {
    # cell_rise 2.0 % (ff; tt 1.6, ss 0.5), cell_fall 1.5 % (ff; tt 1.2, ss 0.4). Rise and
    # fall differ by 35 % at one point (tt: 297 / 409 ns): a swapped edge fails.
    "delay": 0.05,
    # rise_transition 0.5 % (tt; 0.2 % at the two points of before), fall_transition 0.5 % (ff)
    "transition": 0.05,
    # the Liberty's value against the span of the held states' edges: CLK rise_power and
    # fall_power inside the span at every corner; D 3.9 % (tt fall when CLK, D slew 15 ns;
    # 2.2 % at the two points of before); Q 1.1 % (ff rise). (With CLK windows that held D's edges the committed CLK fall_power had
    # been 25 % above every state: this tolerance caught it.)
    "energy_edge": 0.05,
    # the closed cycle's Liberty energies against its VPWR energy: 0.6 % (ff; 0.5 % at the
    # two points of before); 12.4 % with the CLK fall_power above
    "energy_sum": 0.05,
    # capacitance 0.2 %, rise_capacitance 0.2 %, fall_capacitance 0.4 % (ff)
    "capacitance": 0.05,
    # leakage_power per state 0.3 % (ss), cell_leakage_power 0.2 % (ss), both gmin values
    "leakage": 0.05,
    # setup/hold margin: every pass run (0.8 margin above the value) met the criterion
    # within PUSHOUT_AGREE at all three corners and every fail run (0.8 below) missed it
    # by more; the 3 x 4 tables' D slews now include 24 ns (a tt hold read between D
    # slews 11 and 53 ns had been 6 ns off a run at 17 ns)
    "constraint": 0.10,
    # min_pulse_width_high/low: pass and fail pulses as expected at tt, ss and ff
    "pulse_width": 0.10,
}
# The least margin of a constraint or pulse width, as a fraction of the group's reference
# clk-to-Q (mean of the Q edges): a constraint is resolved on the time scale of the
# cell's own response, which spans 7x between ff and ss.
MARGIN_FLOOR_TCQ = 0.02
PLACE = 0.8                 # pass/fail runs sit this fraction of the margin from the value
PUSHOUT = 0.10              # the library's criterion: clk-to-Q at most 1.1 x its reference
# How near the criterion two benches' verdicts on one constraint run may fall: a pass
# run must push Q out by at most PUSHOUT + this, a fail run by at least PUSHOUT - this
# (or miss the capture). At 0.5 V a D edge well after CLK still slows Q's switching,
# so the push-out flattens near the criterion: at tt, CLK 53 ns, D rising 17 ns, a D
# edge 14 to 31 ns after CLK pushes Q's fall out by 10.0 % down to 9.4 % only (real
# inv_2 drivers), and the 10 % crossing moves several ns with the edge's shape (the
# characteriser's ideal sources: 19.0 ns; these drivers: 12.8 to 14.5 ns). Judged in
# push-out, the two agree within 0.5 % of the clk-to-Q; a table halved, doubled or
# swapped puts its runs far outside the band.
PUSHOUT_AGREE = 0.01
# The clk-to-Q/energy runs' points: `energy_points`, from low CLK slew with a large
# load to high slew with a small load (a table and its transpose differ there).


def constraint_points(n1: int, n2: int) -> dict[tuple[str, str], tuple[tuple[int, int], ...]]:
    """(CLK slew index, D slew index) of the constraint runs of an n1 x n2 table:
    every row and every column at least once, off the diagonal (a table read
    transposed gives other values there); setup and hold of one D edge at
    disjoint points, so each D edge is tried at twice as many points."""
    n = max(n1, n2)
    a = tuple((k % n1, (k + 1) % n2) for k in range(n))
    b = tuple((k % n1, (k + n2 - 1) % n2) for k in range(n))
    return {("setup_rising", "rise"): a, ("setup_rising", "fall"): b,
            ("hold_rising", "rise"): b, ("hold_rising", "fall"): a}


CONSTRAINT_LOAD_INDEX = 1   # Q load (clk-to-Q table index_2) of the constraint and pulse runs
WINDOW_FACTOR = 6.0         # a slot = this x (driver delay + clk-to-Q), from the Liberty
LEAK_HOLD_FACTOR = 400.0    # a leakage hold = this x the largest clk-to-Q of the tables
LEAK_SETTLE = 0.01          # a hold's current at its middle and end within this (relative)
SLOT_READ = 0.95            # a slot's charges and end levels are read this far into it: at
                            # its very end the next edge has begun (its pin current read nA)
STEPS_PER_SLOT = 50         # tran print step = slot / this (bounds the time step)
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
PIN_POWER = ("rise_power", "fall_power")

# The clk-to-Q/energy run: one event a slot (pin, new level, what it measures). From
# slot 2 to the end it is a closed cycle (CLK low, D 0, Q 0 at both ends).
SLOTS = (("CLK", 1, "init"), ("CLK", 0, "init"),
         ("D", 1, "d_rise_clk0"), ("CLK", 1, "q_rise"), ("D", 0, "d_fall_clk1"), ("D", 1, "d_rise_clk1"),
         ("CLK", 0, "clk_fall"), ("CLK", 1, "clk_rise"), ("CLK", 0, "clk_fall"), ("D", 0, "d_fall_clk0"),
         ("CLK", 1, "q_fall"), ("D", 1, "d_rise_clk1"), ("D", 0, "d_fall_clk1"), ("CLK", 0, "clk_fall"),
         ("CLK", 1, "clk_rise"), ("CLK", 0, "clk_fall"))
CYCLE_FROM = 2
# (CLK, D) walk of the leakage holds; Q follows from the flop's function. Every hold
# is read (the first CLK edge sets Q; the walk reaches all 8 states).
LEAK_WALK = ((1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1))


# ---------------------------------------------------------------- the Liberty read

@dataclass(frozen=True)
class Table1:
    """A one-index table (energy_5): linear interpolation, extrapolated beyond the ends."""
    index: list[float]
    values: list[float]

    def at(self, x: float) -> float:
        idx, v = self.index, self.values
        if len(idx) == 1:
            return v[0]
        i = max(0, min(len(idx) - 2, sum(1 for t in idx[1:-1] if t <= x)))
        f = (x - idx[i]) / (idx[i + 1] - idx[i])
        return v[i] + f * (v[i + 1] - v[i])


def _read(t: liberty.Group, where: str) -> liberty.Table | Table1:
    vals = [liberty.numbers((r,)) for r in t.attr("values")]
    i1 = liberty.numbers(t.attr("index_1"))
    if any(k == "index_2" for k, _ in t.attrs):
        i2 = liberty.numbers(t.attr("index_2"))
        if len(vals) != len(i1) or any(r is None or len(r) != len(i2) for r in vals):
            raise DistemError(f"{where}: {t.kind} holds {len(vals)} x {'/'.join(str(len(r or [])) for r in vals)} "
                              f"values for {len(i1)} x {len(i2)} index points")
        return liberty.Table(i1, i2, vals)
    flat = [x for r in vals for x in (r or [None])]
    if len(flat) != len(i1) or None in flat:
        raise DistemError(f"{where}: {t.kind} holds {len(flat)} values for {len(i1)} index points")
    return Table1(i1, flat)


def _cell(lib: liberty.Group, cell: Cell) -> liberty.Group:
    return lib.find("cell", cell.name)


def _data_pin(cell: Cell) -> str:
    if cell.kind != "flop" or not cell.clock or len(cell.data_inputs) != 1 or len(cell.outputs) != 1:
        raise DistemError(f"{cell.name}: this bench takes a flop with one clock, one data input and one "
                          f"output (kind {cell.kind}, clock {cell.clock}, inputs {cell.inputs})")
    return cell.data_inputs[0]


def q_table(lib: liberty.Group, cell: Cell, name: str) -> liberty.Table:
    """A clk-to-Q table (delay_5x6 / energy_5x6) of the flop's output."""
    return liberty.table(lib, cell.name, cell.outputs[0], cell.clock, name)


def constraint_table(lib: liberty.Group, cell: Cell, timing_type: str, name: str) -> liberty.Table:
    """rise/fall_constraint of the data pin's timing group of `timing_type`."""
    d = _data_pin(cell)
    p = _cell(lib, cell).find("pin", d)
    groups = [g for g in p.groups if g.kind == "timing" and g.attr("timing_type") == (timing_type,)]
    if len(groups) != 1:
        raise DistemError(f"{cell.name}: pin {d} has {len(groups)} timing groups of type {timing_type}")
    g = groups[0]
    if g.attr("related_pin") != (cell.clock,):
        raise DistemError(f"{cell.name}: {timing_type} of {d} is related to {g.attr('related_pin')}, not {cell.clock}")
    for t in g.groups:
        if t.kind == name:
            tab = _read(t, f"{cell.name} {d} {timing_type}")
            if not isinstance(tab, liberty.Table):
                raise DistemError(f"{cell.name}: {timing_type} {name} has no index_2")
            return tab
    raise DistemError(f"{cell.name}: {timing_type} of {d} has no {name}")


def pin_power(lib: liberty.Group, cell: Cell, pin: str, when: str | None, name: str) -> Table1:
    """rise/fall_power of an input pin's own internal_power group (the one with this
    `when`, or the one without)."""
    p = _cell(lib, cell).find("pin", pin)
    groups = [g for g in p.groups if g.kind == "internal_power"
              and ([v[0] for k, v in g.attrs if k == "when"] or [None])[0] == when]
    if len(groups) != 1:
        raise DistemError(f"{cell.name}: pin {pin} has {len(groups)} internal_power groups with when {when}")
    for t in groups[0].groups:
        if t.kind == name:
            tab = _read(t, f"{cell.name} {pin} internal_power")
            if not isinstance(tab, Table1):
                raise DistemError(f"{cell.name}: {pin} {name} is two-dimensional; the pin's own energy has one index")
            return tab
    raise DistemError(f"{cell.name}: pin {pin} internal_power (when {when}) has no {name}")


def _attr(g: liberty.Group, name: str) -> float:
    return float(g.attr(name)[0])


def lib_leakage(lib: liberty.Group, cell: Cell) -> dict[str, tuple[str, float]]:
    """The flop's leakage_power groups: state key over (inputs, output) -> (its `when`, value)."""
    names = cell.inputs + cell.outputs
    out = {}
    for g in _cell(lib, cell).groups:
        if g.kind == "leakage_power":
            when = g.attr("when")[0]
            st = parse_when(when, names)
            out["".join(str(st[p]) for p in names)] = (when, float(g.attr("value")[0]))
    return out


_PW_SLEW = re.compile(r"min_pulse_width_high/low at CLK slew ([-+\d.eE]+) ns")


def pulse_width_slew(text: str, where: str) -> float:
    """The CLK slew (ns) the Liberty's header states for min_pulse_width_high/low."""
    m = _PW_SLEW.search(text)
    if not m:
        raise DistemError(f"{where}: the header states no CLK slew for min_pulse_width_high/low "
                          "('min_pulse_width_high/low at CLK slew <ns> ns')")
    return float(m.group(1))


def margin(value: float, kind: str, ref_tcq_ns: dict[str, float]) -> float:
    """The margin either side of a constraint or pulse width (ns): TOL[kind] of the
    value, at least MARGIN_FLOOR_TCQ of the reference clk-to-Q (mean of both Q edges)."""
    ref = sum(ref_tcq_ns.values()) / len(ref_tcq_ns)
    return max(TOL[kind] * abs(value), MARGIN_FLOOR_TCQ * ref)


# ---------------------------------------------------------------- the points

def energy_points(L: liberty.Group, cell: Cell) -> tuple[tuple[int, int, int], ...]:
    """(CLK slew index, Q load index, D slew index) of each clk-to-Q/energy run: every
    row and column of Q's tables (coverage.spread_points) and every index of D's power
    tables at least once, D's slew rising with CLK's (a slow D edge beside a slow CLK)."""
    t = q_table(L, cell, "cell_rise")
    nd = len(pin_power(L, cell, _data_pin(cell), f"!{cell.clock}", "rise_power").index)
    pts = coverage.spread_points(len(t.index_1), len(t.index_2), nd)
    return tuple((i, j, coverage.spread_index(k, len(pts), nd)) for k, (i, j) in enumerate(pts))


def _checked_tables(lib: liberty.Group, cell: Cell) -> list[tuple[str, str, object]]:
    """Every table this bench checks: (name, what indexes its points, the table),
    the kind one of "q" (energy runs' (CLK slew, load)), "clk" (their CLK slew),
    "d" (their D slew), or a constraint's (timing_type, edge)."""
    clk, d, q = cell.clock, _data_pin(cell), cell.outputs[0]
    out = [(f"{clk}->{q} {n}", "q", q_table(lib, cell, n)) for n in TABLE_KINDS + PIN_POWER]
    out += [(f"{clk} {n}", "clk", pin_power(lib, cell, clk, None, n)) for n in PIN_POWER]
    out += [(f"{d} {n} when {w}", "d", pin_power(lib, cell, d, w, n)) for w in (f"!{clk}", clk) for n in PIN_POWER]
    out += [(f"{tt} {edge}_constraint", (tt, edge), constraint_table(lib, cell, tt, f"{edge}_constraint"))
            for (tt, edge) in constraint_points(1, 1)]
    return out


def planned(L: liberty.Group, cell: Cell) -> dict[str, dict]:
    """The points this bench measures of every table it checks: table name ->
    {"points": (row, column) pairs, or rows of a one-index table, "shape": its
    (rows, columns) or (rows,)}."""
    ep = energy_points(L, cell)
    out = {}
    for name, kind, t in _checked_tables(L, cell):
        if isinstance(t, Table1):
            pts = [i if kind == "clk" else jd for i, _, jd in ep]
            out[name] = {"points": pts, "shape": (len(t.index),)}
        else:
            pts = ([(i, j) for i, j, _ in ep] if kind == "q"
                   else list(constraint_points(len(t.index_1), len(t.index_2))[kind]))
            out[name] = {"points": pts, "shape": (len(t.index_1), len(t.index_2))}
    return out


def reach_text(meas: dict, lib: liberty.Group, cell: Cell) -> str:
    """How well the driver's real CLK edges read each CLK slew row of the
    clk-to-Q tables (coverage.reach, as the gates' verify.reach_text)."""
    tables = {}
    for q in cell.outputs:
        for edge in ("rise", "fall"):
            t = liberty.table(lib, cell.name, q, cell.clock, f"cell_{edge}")
            vals = [s["slew_ns"] for er in meas["energy_runs"] for s in er.get("slots", [])
                    if s["what"] == f"q_{edge}" and "slew_ns" in s]
            tables[f"{cell.clock}->{q} cell_{edge}"] = (vals, t.index_1)
    w, where = coverage.least_reach(tables)
    return coverage.REACH_WORDS.format(pct=100 * w, where=where)


def coverage_findings(meas: dict, lib: liberty.Group, cell: Cell) -> list[Finding]:
    """One finding per table the bench checks: the record's points of it (energy runs
    for Q's, CLK's and D's tables; the pass/fail constraint groups for setup and hold),
    each aimed at the table's own index values, sample every row and every column. A
    missing row or column is named by its index."""
    out = []
    try:
        tables = _checked_tables(lib, cell)
    except DistemError as exc:
        return [Finding("coverage", cell.name, "readable tables", str(exc), 0, False)]
    for name, kind, t in tables:
        pts, off = [], []
        if kind in ("q", "clk", "d"):
            for er in meas["energy_runs"]:
                tgt = er.get("target_slew_ns", {})
                i, j = er["point"]
                if kind == "q":
                    p, ok = (i, j), (_on_grid(tgt.get("clk", math.nan), t.index_1, i)
                                     and _on_grid(er["load_pf"], t.index_2, j))
                else:
                    k = i if kind == "clk" else er.get("d_index", -1)
                    p, ok = k, _on_grid(tgt.get(kind, math.nan), t.index, k)
                (pts if ok else off).append(p)
        else:
            tt, edge = kind
            for g in meas["constraints"]:
                if (g["timing_type"], g["constraint"]) != (tt, f"{edge}_constraint") or \
                        not any(r["role"] in ("pass", "fail") for r in g["runs"]):
                    continue
                tgt, (i, j) = g.get("target_slew_ns", {}), g["point"]
                ok = _on_grid(tgt.get("clk", math.nan), t.index_1, i) and _on_grid(tgt.get("d", math.nan), t.index_2, j)
                (pts if ok else off).append((i, j))
        if isinstance(t, Table1):
            probs = coverage.problems(name, pts, len(t.index), None, "slew")
        else:
            probs = coverage.problems(name, pts, len(t.index_1), len(t.index_2),
                                      "CLK slew", "load" if kind == "q" else "D slew")
        out.append(coverage_finding(name, probs, pts, off))
    return out


# ---------------------------------------------------------------- the deck

class _Deck:
    """The one ngspice process: the circuit, the script, and how to read it back."""

    def __init__(self, cell: Cell, corner: Corner, L: liberty.Group, folder: Path):
        run = Run.of(cell)
        self.cell, self.corner, self.L, self.folder = cell, corner, L, folder
        self.v = corner.vdd
        self.drv = registry()[DRIVER]
        self.dut = _sub(run.pex_spice, cell.name, folder)
        self.dsub = _sub(Run.of(self.drv).pex_spice, self.drv.name, folder)
        self.sc = Script()
        self.optional: list[str] = []
        self.d = _data_pin(cell)
        self.q = cell.outputs[0]
        c = _cell(L, cell)
        self.pin_cap = {p: _attr(c.find("pin", p), "capacitance") for p in cell.inputs}
        self.lets = 0

    def lines(self) -> list[str]:
        cell, drv, v = self.cell, self.drv, self.v
        out = [f"* distem.liberty.verify_seq: {cell.name} at {self.corner.name}, generated",
               *sorted({f".include {s.path}" for s in (self.dut, self.dsub)}),
               spice.model_lines(self.corner).rstrip(),
               f"vdrv vdrv 0 {v}", f"vdp dp 0 {v}", "vdn dn 0 0"]
        dconn = {"VPWR": "vdrv", "VPB": "vdrv", "VGND": "0", "VNB": "0"}
        conn = {"VPWR": "dp", "VPB": "dp", "VGND": "dn", "VNB": "dn"}
        for p in cell.inputs:
            n = p.lower()
            out += [f"vs_{n} s_{n} 0 pwl(0 0 1 0)",
                    _inst(f"xd1_{n}", self.dsub, {**dconn, drv.inputs[0]: f"s_{n}", drv.outputs[0]: f"n1_{n}"}),
                    f"c1_{n} n1_{n} 0 {STAGE1_CAP:.3e}",
                    _inst(f"xd2_{n}", self.dsub, {**dconn, drv.inputs[0]: f"n1_{n}", drv.outputs[0]: f"d_{n}"}),
                    f"cdrv_{n} d_{n} 0 1e-18",
                    f"vam_{n} d_{n} pin_{n} 0"]
            conn[p] = f"pin_{n}"
        q = self.q.lower()
        out.append(f"cload_{q} out_{q} 0 1e-15")
        conn[self.q] = f"out_{q}"
        out.append(_inst("xdut", self.dut, conn))
        return out

    # -- script helpers
    def meas(self, name: str, text: str, optional: bool = False):
        if optional:
            self.sc.lines += [f"meas tran {name} {text}", f'echo "M {name} $&{name}"']
            self.optional.append(name)
        else:
            self.sc.meas(name, text)

    def let(self, expr: str) -> str:
        """A script variable holding `expr` (seconds), as the token that reads it. A `let`
        vector lives in the current plot, which the next `tran` replaces: its value is
        kept in a `set` variable, read anywhere as $name."""
        self.lets += 1
        name = f"t{self.lets}"
        self.sc.lines += [f"let {name} = {expr}", f"set v{name} = $&{name}"]
        return f"$v{name}"

    def place(self, value: liberty.Table | float, ij: tuple[int, int] | None, cs: str, ds: str, floor: str,
              kind: str, sign: int) -> str:
        """Script token (s) of value + sign x PLACE x margin (`margin`, its floor the
        token `floor`, ns). A table's value is read at the slews the reference run
        measured (`cs`, `ds`, ns): the bilinear plane of the index cell next to point
        ij, so a measured slew off the index still gets the table's value there."""
        if isinstance(value, liberty.Table):
            tab = value
            i, j = min(ij[0], len(tab.index_1) - 2), min(ij[1], len(tab.index_2) - 2)
            x0, x1, y0, y1 = tab.index_1[i], tab.index_1[i + 1], tab.index_2[j], tab.index_2[j + 1]
            z = tab.values
            z00, z10, z01, z11 = z[i][j], z[i + 1][j], z[i][j + 1], z[i + 1][j + 1]
            u = self.let(f"({cs} - {x0:.9g}) / {x1 - x0:.9g}")
            w = self.let(f"({ds} - {y0:.9g}) / {y1 - y0:.9g}")
            val = self.let(f"{z00:.9g} + ({z10 - z00:.9g}) * {u} + ({z01 - z00:.9g}) * {w} "
                           f"+ ({z11 - z10 - z01 + z00:.9g}) * {u} * {w}")
        else:
            val = f"{value:.9g}"
        rel = self.let(f"{TOL[kind]:g} * abs({val})")
        mg = self.let(f"({rel} + {floor} + abs({rel} - {floor})) / 2")      # the larger
        return self.let(f"({val} {'+' if sign > 0 else '-'} {PLACE:g} * {mg}) * 1e-9")

    def echo(self, name: str, token: str):
        """Print a script variable as a measure the record reads."""
        self.sc.lines.append(f'echo "M {name} {token}"')
        self.sc.names.append(name)

    def wave(self, src: str, level0: int, edges: list[tuple[float | str, int]]):
        """`alter` a PWL source: level0 (0/1), then each (time, level) a SRC_EDGE ramp;
        a time is seconds or a script variable's name."""
        v = self.v
        pts = [f"0 {level0 * v:g}"]
        lvl = level0
        for t, new in edges:
            if isinstance(t, str):
                b = self.let(f"{t} + {SRC_EDGE:g}")
                pts += [f"{t} {lvl * v:g}", f"{b} {new * v:g}"]
            else:
                pts += [f"{t:.9e} {lvl * v:g}", f"{t + SRC_EDGE:.9e} {new * v:g}"]
            lvl = new
        self.sc.lines.append(f"alter @{src}[pwl] = [ {' '.join(pts)} ]")

    def caps(self, c_clk: float, c_d: float, load: float):
        self.sc.lines += [f"alter @cdrv_{self.cell.clock.lower()}[capacitance] = {max(c_clk, 1e-6) * 1e-12:.6e}",
                          f"alter @cdrv_{self.d.lower()}[capacitance] = {max(c_d, 1e-6) * 1e-12:.6e}",
                          f"alter @cload_{self.q.lower()}[capacitance] = {load * 1e-12:.6e}"]

    def tran(self, slot: float, tstop: float):
        self.sc.lines.append(f"tran {slot / STEPS_PER_SLOT:.4e} {tstop * (1 + 1e-4):.6e}")

    def cross(self, name: str, node: str, edge: str, td: float, optional: bool = False, last: bool = False):
        """Time (s) `node` crosses VDD/2 on `edge` (or last, either way) after td."""
        which = "cross=last" if last else f"{edge}=1"
        self.meas(name, f"when {node}={MID * self.v:g} td={td:.9e} {which}", optional)

    def slew(self, name: str, node: str, edge: str, td: float, optional: bool = False):
        lo, hi = self.v * SLEW_LO, self.v * SLEW_HI
        x, y = (lo, hi) if edge == "rise" else (hi, lo)
        self.meas(name, f"trig {node} val={x:g} td={td:.9e} {edge}=1 targ {node} val={y:g} td={td:.9e} {edge}=1",
                  optional)

    def at(self, name: str, expr: str, t: float):
        self.meas(name, f"find {expr} at={t:.9e}")


def _pin_node(p: str) -> str:
    return f"v(pin_{p.lower()})"


def _drv_delay(L: liberty.Group, drv: Cell, c_total: float) -> float:
    """The driver's slowest delay (ns) into c_total pF, its input slew its index point 1."""
    worst = 0.0
    for name in ("cell_rise", "cell_fall"):
        t = liberty.table(L, drv.name, drv.outputs[0], drv.inputs[0], name)
        worst = max(worst, t.at(t.index_1[1], c_total))
    return worst


def _tcq_max(L: liberty.Group, cell: Cell, slew: float, load: float) -> float:
    return max(q_table(L, cell, n).at(slew, load) for n in ("cell_rise", "cell_fall"))


def _slot(dk: _Deck, slew: float, c_clk: float, load: float, extra_ns: float = 0.0) -> float:
    """A slot (s): WINDOW_FACTOR x (driver + clk-to-Q) from the Liberty, at least 4 x extra_ns."""
    d = _drv_delay(dk.L, dk.drv, c_clk + dk.pin_cap[dk.cell.clock])
    return max(WINDOW_FACTOR * (d + _tcq_max(dk.L, dk.cell, slew, load)), 4 * extra_ns) * 1e-9


# ---------------------------------------------------------------- runs

def _energy_run(dk: _Deck, key: str, i: int, j: int, jd: int) -> dict:
    """The clk-to-Q/energy run at CLK slew index i, Q load index j (Q's tables) and
    D slew index jd (D's power tables): SLOTS, one event each."""
    cell, L = dk.cell, dk.L
    t_rise = q_table(L, cell, "cell_rise")
    d_index = pin_power(L, cell, dk.d, f"!{cell.clock}", "rise_power").index
    # the last row aimed inside (verify.aim): a CLK slew beyond the table is refused
    s_clk, load, s_d = aim(t_rise.index_1, i), t_rise.index_2[j], aim(d_index, jd)
    c_clk = _driver_cap(L, dk.drv, s_clk, dk.pin_cap[cell.clock], "rise")
    c_d = _driver_cap(L, dk.drv, s_d, dk.pin_cap[dk.d], "rise")
    # the slot holds the slower chain's edge (a slow D beside a fast CLK)
    P = _slot(dk, s_clk, max(c_clk, c_d), load)
    t0 = SRC_EDGE
    dk.caps(c_clk, c_d, load)
    edges: dict[str, list] = {cell.clock: [], dk.d: []}
    for k, (pin, lvl, _) in enumerate(SLOTS):
        edges[cell.clock if pin == "CLK" else dk.d].append((t0 + k * P, lvl))
    dk.wave(f"vs_{cell.clock.lower()}", 0, edges[cell.clock])
    dk.wave(f"vs_{dk.d.lower()}", 0, edges[dk.d])
    tstop = t0 + len(SLOTS) * P
    dk.tran(P, tstop)
    q = f"v(out_{dk.q.lower()})"
    slots = []
    for k, (pin, lvl, what) in enumerate(SLOTS):
        ta, tb = t0 + k * P, t0 + (k + SLOT_READ) * P
        name = cell.clock if pin == "CLK" else dk.d
        edge = "rise" if lvl else "fall"
        f = f"{key}s{k}"
        dk.at(f"{f}_q", q, tb)
        dk.at(f"{f}_p", _pin_node(name), tb)
        if k < CYCLE_FROM:
            slots.append({"slot": k, "what": what, "pin": name, "edge": edge, "t": [ta, tb]})
            continue
        dk.slew(f"{f}_ps", _pin_node(name), edge, ta)
        for tag, src in (("qa", f"vam_{name.lower()}"), ("qp", "vdp"), ("qn", "vdn")):
            dk.meas(f"{f}_{tag}", f"integ i({src}) from={ta:.9e} to={tb:.9e}")
            dk.at(f"{f}_{tag}e", f"i({src})", tb)
        if what in ("q_rise", "q_fall"):
            qe = "rise" if what == "q_rise" else "fall"
            dk.cross(f"{f}_tp", _pin_node(name), edge, ta)
            dk.cross(f"{f}_tq", q, qe, ta)
            dk.slew(f"{f}_qs", q, qe, ta)
        slots.append({"slot": k, "what": what, "pin": name, "edge": edge, "t": [ta, tb]})
    return {"key": key, "point": [i, j], "d_index": jd, "load_pf": load, "slot_s": P, "c_clk_pf": c_clk,
            "c_d_pf": c_d, "target_slew_ns": {"clk": t_rise.index_1[i], "d": d_index[jd]},
            "aim_slew_ns": {"clk": s_clk, "d": s_d}, "slots": slots}


def _read_energy_run(m: dict, pl: dict, v: float, rec: dict) -> dict:
    k0 = pl["key"]
    out = {"point": pl["point"], "d_index": pl["d_index"], "target_slew_ns": pl["target_slew_ns"],
           "aim_slew_ns": pl["aim_slew_ns"], "load_pf": pl["load_pf"], "slots": []}
    for s in pl["slots"]:
        f = f"{k0}s{s['slot']}"
        row = {"slot": s["slot"], "what": s["what"], "pin": s["pin"], "edge": s["edge"],
               "q_end_v": m[f"{f}_q"]}
        ta, tb = s["t"]
        want = v if s["edge"] == "rise" else 0.0
        if abs(m[f"{f}_p"] - want) > SETTLE * v:
            raise DistemError(f"{rec['cell']} {rec['corner']} {k0} slot {s['slot']}: pin {s['pin']} has not "
                              f"settled at {tb:.3e} s")
        if min(abs(row["q_end_v"]), abs(row["q_end_v"] - v)) > SETTLE * v:
            raise DistemError(f"{rec['cell']} {rec['corner']} {k0} slot {s['slot']}: Q at {row['q_end_v']:.4f} V, "
                              "not settled at the slot's end: the slot is too short")
        if s["slot"] >= CYCLE_FROM:
            q = {tag: m[f"{f}_{tag}"] - m[f"{f}_{tag}e"] * (tb - ta) for tag in ("qa", "qp", "qn")}
            q_vpwr, q_vgnd = -q["qp"], q["qn"]          # + to - through a source: delivering is negative
            row.update({"slew_ns": m[f"{f}_ps"] * 1e9, "pin_cap_pf": abs(q["qa"]) / v * 1e12,
                        "energy_pj": v * (q_vpwr + q_vgnd) / 2 * 1e12, "vpwr_pj": v * q_vpwr * 1e12})
            if s["what"] in ("q_rise", "q_fall"):
                row["tcq_ns"] = (m[f"{f}_tq"] - m[f"{f}_tp"]) * 1e9
                row["q_slew_ns"] = abs(m[f"{f}_qs"]) * 1e9
        out["slots"].append(row)
    return out


def _group_runs(dk: _Deck, key: str, s_clk: float, s_d: float, d_edge: str, load: float,
                tests: list[dict], c_clk: float | None = None, c_d: float | None = None,
                extra_ns: float = 0.0) -> dict:
    """A reference run and the test runs of one (CLK slew, D edge and slew).

    The reference: CLK rises at 1, 4 and 7 slots (falls a slot later), D moves to
    the tested edge's level at 2.5 slots and back at 5.5: the chains' delays (the
    4-slot CLK rise and fall, the 2.5-slot D edge) and the clk-to-Q of both Q edges
    with D settled long before. Each test: CLK rises at 1 and 4 slots; the D edge
    and (for a pulse) the CLK edge placed from the reference's chain delays."""
    cell, v = dk.cell, dk.v
    clk, d = cell.clock, dk.d
    if c_clk is None:
        c_clk = _driver_cap(dk.L, dk.drv, s_clk, dk.pin_cap[clk], "rise")
    if c_d is None:
        c_d = _driver_cap(dk.L, dk.drv, s_d, dk.pin_cap[d], d_edge)
    P = _slot(dk, s_clk, max(c_clk, c_d), load, extra_ns)
    t0 = SRC_EDGE
    T = lambda x: t0 + x * P                         # noqa: E731  slot times
    q = f"v(out_{dk.q.lower()})"
    e1 = 1 if d_edge == "rise" else 0                # D's level after the tested edge
    dk.caps(c_clk, c_d, load)
    r = f"{key}r"
    dk.wave(f"vs_{clk.lower()}", 0, [(T(1), 1), (T(2), 0), (T(4), 1), (T(5), 0), (T(7), 1), (T(8), 0)])
    dk.wave(f"vs_{d.lower()}", 1 - e1, [(T(2.5), e1), (T(5.5), 1 - e1)])
    dk.tran(P, T(9))
    dk.cross(f"{r}_cr", _pin_node(clk), "rise", T(4))
    dk.cross(f"{r}_cf", _pin_node(clk), "fall", T(5))
    dk.cross(f"{r}_de", _pin_node(d), d_edge, T(2.5))
    dk.slew(f"{r}_cs", _pin_node(clk), "rise", T(4))
    dk.slew(f"{r}_cfs", _pin_node(clk), "fall", T(5))
    dk.slew(f"{r}_ds", _pin_node(d), d_edge, T(2.5))
    qe1 = "rise" if e1 else "fall"
    qe2 = "fall" if e1 else "rise"
    dk.cross(f"{r}_q1", q, qe1, T(4))
    dk.cross(f"{r}_cr2", _pin_node(clk), "rise", T(7))
    dk.cross(f"{r}_q2", q, qe2, T(7))
    dk.at(f"{r}_qe1", q, T(7))
    dk.at(f"{r}_qe2", q, T(9))
    # chain delays (source 50 % to pin 50 %) as script variables
    half = SRC_EDGE / 2
    dcr = dk.let(f"{r}_cr - {T(4) + half:.9e}")
    dcf = dk.let(f"{r}_cf - {T(5) + half:.9e}")
    dde = dk.let(f"{r}_de - {T(2.5) + half:.9e}")
    t_cpin = dk.let(f"{T(4) + half:.9e} + {dcr}")   # CLK pin 50 % of the tested edge (the reference's)
    cs = dk.let(f"{r}_cs * 1e9")
    ds = dk.let(f"abs({r}_ds) * 1e9")
    floor = dk.let(f"{MARGIN_FLOOR_TCQ:g} * (({r}_q1 - {r}_cr) + ({r}_q2 - {r}_cr2)) / 2 * 1e9")
    runs = []
    for n, t in enumerate(tests):
        k = f"{key}t{n}"
        o = dk.place(t["value"], t.get("ij"), cs, ds, floor, t["kind"], t["sign"])
        dk.echo(f"{k}_placed", o)
        if t["bench"] in ("setup", "hold"):
            if t["bench"] == "setup":                   # D from 1-e to e, `o` before the CLK pin edge
                d0, dedges = 1 - t["e"], [(dk.let(f"{t_cpin} - ({o}) - {dde} - {half:.9e}"), t["e"])]
            else:                                       # D e, to 1-e at 2.5 slots, back to e `o` after
                d0 = t["e"]
                dedges = [(T(2.5), 1 - t["e"]), (dk.let(f"{t_cpin} + ({o}) - {dde} - {half:.9e}"), t["e"])]
            dk.wave(f"vs_{clk.lower()}", 0, [(T(1), 1), (T(2), 0), (T(4), 1), (T(5), 0)])
            dk.wave(f"vs_{d.lower()}", d0, dedges)
            dk.tran(P, T(6))
            dk.cross(f"{k}_c", _pin_node(clk), "rise", T(4))
            # the tested D edge: the first of its direction after 2 slots (setup) or after
            # the opposite-going edge at 2.5 slots (hold)
            dk.cross(f"{k}_d", _pin_node(d), "rise" if t["e"] else "fall", T(2) if t["bench"] == "setup" else T(2.5))
            dk.slew(f"{k}_ds", _pin_node(d), "rise" if t["e"] else "fall", T(2.2) if t["bench"] == "setup" else T(3))
        else:                                           # a CLK pulse of width o, Q to level e
            if t["bench"] == "high":                    # rises at 4 slots, falls o later
                fall = dk.let(f"{t_cpin} + ({o}) - {dcf} - {half:.9e}")
                dk.wave(f"vs_{clk.lower()}", 0, [(T(1), 1), (T(2), 0), (T(4), 1), (fall, 0)])
                dk.wave(f"vs_{d.lower()}", 1 - t["e"], [(T(2.5), t["e"])])
            else:                                       # high from 1 slot, low for o before 4 slots
                fall = dk.let(f"{t_cpin} - ({o}) - {dcf} - {half:.9e}")
                dk.wave(f"vs_{clk.lower()}", 0, [(T(1), 1), (fall, 0), (T(4), 1)])
                dk.wave(f"vs_{d.lower()}", 1 - t["e"], [(T(2), t["e"])])
            dk.tran(P, T(6))
            dk.cross(f"{k}_c", _pin_node(clk), "rise", T(4))
            dk.cross(f"{k}_d", _pin_node(clk), "fall", T(4) if t["bench"] == "high" else T(1.5))
        dk.cross(f"{k}_q", q, "rise" if _expect(t) else "fall", T(3.5), optional=True, last=True)
        dk.at(f"{k}_qe", q, T(6))
        runs.append({**{a: b for a, b in t.items() if a != "value"}, "key": k})
    return {"key": key, "load_pf": load, "d_edge": d_edge, "slot_s": P, "c_clk_pf": c_clk, "c_d_pf": c_d,
            "target_slew_ns": {"clk": s_clk, "d": s_d}, "runs": runs}


def _expect(t: dict) -> int:
    """The level Q must take: D's new level, or for a hold run the old one."""
    return 1 - t["e"] if t["bench"] == "hold" else t["e"]


def _read_group(m: dict, g: dict, v: float, rec: dict) -> dict:
    r = f"{g['key']}r"
    e1 = g["d_edge"] == "rise"
    for name, want in ((f"{r}_qe1", v if e1 else 0.0), (f"{r}_qe2", 0.0 if e1 else v)):
        if abs(m[name] - want) > SETTLE * v:
            raise DistemError(f"{rec['cell']} {rec['corner']} {g['key']}: the reference run's Q is {m[name]:.4f} V "
                              f"where it must hold {want:g} V: the slot is too short or the flop does not capture")
    ref = {("rise" if e1 else "fall"): (m[f"{r}_q1"] - m[f"{r}_cr"]) * 1e9,
           ("fall" if e1 else "rise"): (m[f"{r}_q2"] - m[f"{r}_cr2"]) * 1e9}
    out = {"load_pf": g["load_pf"], "d_edge": g["d_edge"], "ref_tcq_ns": ref,
           "clk_slew_ns": m[f"{r}_cs"] * 1e9, "clk_fall_slew_ns": m[f"{r}_cfs"] * 1e9,
           "d_slew_ns": abs(m[f"{r}_ds"]) * 1e9, "runs": []}
    for t in g["runs"]:
        k = t["key"]
        tc, td = m[f"{k}_c"], m[f"{k}_d"]
        if t["bench"] == "setup":
            off = tc - td
        elif t["bench"] == "hold":
            off = td - tc
        elif t["bench"] == "high":
            off = td - tc                    # CLK pin rise to its fall
        else:
            off = tc - td                    # CLK pin fall to the next rise
        tq = m.get(f"{k}_q")
        placed = m[f"{k}_placed"] * 1e9
        run = {"role": t["role"], "bench": t["bench"], "q_edge": "rise" if _expect(t) else "fall",
               "expect": _expect(t), "d_level": t["e"], "placed_ns": placed, "offset_ns": off * 1e9,
               "q_end_v": m[f"{k}_qe"],
               "tcq_ns": None if tq is None else (tq - tc) * 1e9}
        if f"{k}_ds" in m:
            run["d_slew_ns"] = abs(m[f"{k}_ds"]) * 1e9
        out["runs"].append(run)
    return out


def _leak_walk(dk: _Deck, hold: float) -> tuple[list[tuple[float, dict]], float]:
    """The cell's walk over LEAK_WALK through its drivers (no added capacitor), one hold
    a step: (end time, state) of each hold read, and the end of the run."""
    clk, d = dk.cell.clock, dk.d
    ce, de = [], []
    c_lvl, d_lvl = 0, 0
    reads = []
    t = hold
    for n, (c, dv) in enumerate(LEAK_WALK):
        if c != c_lvl:
            ce.append((t, c))
        if dv != d_lvl:
            de.append((t, dv))
        c_lvl, d_lvl = c, dv
        t += hold
        reads.append((t, {clk: c, d: dv}))
    dk.caps(0.0, 0.0, q_table(dk.L, dk.cell, "cell_rise").index_2[0])
    dk.wave(f"vs_{clk.lower()}", 0, ce)
    dk.wave(f"vs_{d.lower()}", 0, de)
    return reads, t


def _flop_q(walk: list[tuple[int, int]]) -> list[int | None]:
    """Q after each step of a (CLK, D) walk of a rising-edge flop (None before the first capture)."""
    q, c_prev, out = None, 0, []
    for c, dv in walk:
        if c and not c_prev:
            q = dv
        c_prev = c
        out.append(q)
    return out


# ---------------------------------------------------------------- measure

def bench_sha256() -> str:
    """This bench's source: a record made by other code is not reused."""
    return hashlib.sha256(Path(__file__).read_bytes()).hexdigest()


def measure(cell: Cell, corner: Corner | str, lib_path: Path | None = None,
            folder: Path | None = None, out: Path | None = None) -> dict:
    """Run the flop's bench at `corner` (one ngspice process) and write its record
    (build/<cell>/verify/<corner>.json unless `out`). The committed Liberty (or
    `lib_path`) sizes the stimulus and places the constraint runs."""
    corner = get_corner(corner) if isinstance(corner, str) else corner
    run = Run.of(cell)
    folder = Path(folder or (run.sub("verify") / corner.name)).resolve()    # the deck includes by absolute path
    folder.mkdir(parents=True, exist_ok=True)
    out = out or (run.sub("verify") / f"{corner.name}.json")
    lib_file = Path(lib_path or liberty.lib_path(corner.name))
    L = liberty.parse_file(lib_file)
    dk = _Deck(cell, corner, L, folder)
    v = corner.vdd
    lines = dk.lines()
    energy = [_energy_run(dk, f"e{n}", i, j, jd) for n, (i, j, jd) in enumerate(energy_points(L, cell))]
    load = q_table(L, cell, "cell_rise").index_2[CONSTRAINT_LOAD_INDEX]
    groups = []

    def group(tt: str, edge: str, i: int, j: int, tests: list[dict], tab: liberty.Table):
        key = f"g{len(groups)}"
        extra = max(abs(x["offset_ns"]) for x in tests)
        g = _group_runs(dk, key, tab.index_1[i], tab.index_2[j], edge, load, tests, extra_ns=extra)
        g.update({"timing_type": tt, "constraint": f"{edge}_constraint", "point": [i, j]})
        groups.append(g)

    for (tt, edge) in constraint_points(1, 1):
        tab = constraint_table(L, cell, tt, f"{edge}_constraint")
        bench, e = tt.split("_")[0], 1 if edge == "rise" else 0
        for (i, j) in constraint_points(len(tab.index_1), len(tab.index_2))[(tt, edge)]:
            # placed in the script from the table at the measured slews; offset_ns (the
            # value at the index point and a relative margin) only sizes the slot
            val = tab.values[i][j]
            group(tt, edge, i, j, [{"role": role, "bench": bench, "e": e, "value": tab, "ij": (i, j), "sign": sgn,
                                    "kind": "constraint", "offset_ns": val * (1 + sgn * TOL["constraint"])}
                                   for role, sgn in (("pass", 1), ("fail", -1))], tab)
    # The hold table is not the setup table: a setup run with D the hold value plus its
    # margin before CLK must fail, where the Liberty puts setup farthest above hold.
    for edge in ("rise", "fall"):
        st = constraint_table(L, cell, "setup_rising", f"{edge}_constraint")
        ht = constraint_table(L, cell, "hold_rising", f"{edge}_constraint")
        if (st.index_1, st.index_2) != (ht.index_1, ht.index_2):
            raise DistemError(f"{cell.name}: setup_rising and hold_rising {edge}_constraint have different indices")
        i, j = max(((a, b) for a in range(len(st.index_1)) for b in range(len(st.index_2))),
                   key=lambda ab: st.values[ab[0]][ab[1]] - ht.values[ab[0]][ab[1]])
        val = ht.values[i][j]
        group("hold_rising", edge, i, j, [{"role": "sense", "bench": "setup", "e": 1 if edge == "rise" else 0,
                                           "value": ht, "ij": (i, j), "sign": 1, "kind": "constraint",
                                           "offset_ns": val * (1 + TOL["constraint"])}], ht)
    clk_pin = _cell(L, cell).find("pin", cell.clock)
    s_pw = pulse_width_slew(lib_file.read_text(), str(lib_file))
    pw = []
    for which in ("high", "low"):
        w = _attr(clk_pin, f"min_pulse_width_{which}")
        tests = [{"role": role, "bench": which, "e": e, "value": w, "sign": sgn, "kind": "pulse_width",
                  "offset_ns": w * (1 + sgn * TOL["pulse_width"])} for role, sgn in (("pass", 1), ("fail", -1))
                 for e in (1, 0)]
        # CLK at the slew the header states (the driver's capacitor set for it)
        g = _group_runs(dk, f"w{which}", s_pw, s_pw, "rise", load, tests, extra_ns=w * (1 + TOL["pulse_width"]))
        g.update({"which": which})
        pw.append(g)
    # leakage: holds sized from the tables' slowest clk-to-Q
    slowest = max(max(max(r) for r in q_table(L, cell, n).values) for n in ("cell_rise", "cell_fall"))
    hold = LEAK_HOLD_FACTOR * slowest * 1e-9
    leak_reads = []
    for gm in GMINS:
        dk.sc.lines.append(f"option gmin={gm:g}")
        reads, tend = _leak_walk(dk, hold)
        dk.tran(hold, tend)
        for n, (t_end, st) in enumerate(reads):
            t = t_end - (1 - SLOT_READ) * hold            # not at the next step's edge
            k = f"lk{len(leak_reads)}"
            for src in ["vdp"] + [f"vam_{p.lower()}" for p in cell.inputs]:
                dk.at(f"{k}_{src}", f"i({src})", t)
            dk.at(f"{k}_mid", "i(vdp)", t_end - hold / 2)
            dk.at(f"{k}_q", f"v(out_{dk.q.lower()})", t)
            leak_reads.append({"key": k, "gmin": f"{gm:g}", "step": n, "state": st})
    deck = folder / "verify_seq.spice"
    deck.write_text("\n".join(lines + [".control", *dk.sc.lines, "quit", ".endc", ".end", ""]))
    text = spice.run(deck, log=folder / "verify_seq.log")
    m, _ = parse_output(text, dk.sc.names, [], deck)
    # optional measures (a Q that never crosses) are absent, not errors
    rec = {"cell": cell.name, "corner": corner.name, "model": corner.model, "vdd": v, "temp": corner.temp,
           "netlist": paths.portable(run.pex_spice), "driver": DRIVER, "gmins": [f"{g:g}" for g in GMINS],
           "liberty_sha256": hashlib.sha256(lib_file.read_bytes()).hexdigest(),   # the file that sized it
           "bench_sha256": bench_sha256(),
           "pushout": PUSHOUT, "transients": sum(1 for ln in dk.sc.lines if ln.startswith("tran ")),
           "energy_runs": [], "constraints": [], "pulse_width": [], "leakage": {}}
    for pl in energy:
        rec["energy_runs"].append(_read_energy_run(m, pl, v, rec))
    for g in groups:
        r = _read_group(m, g, v, rec)
        r.update({k: g[k] for k in ("timing_type", "constraint", "point", "target_slew_ns")})
        rec["constraints"].append(r)
    for g in pw:
        r = _read_group(m, g, v, rec)
        r["which"] = g["which"]
        rec["pulse_width"].append(r)
    qs = _flop_q(list(LEAK_WALK))
    names = cell.inputs + cell.outputs
    for lr in leak_reads:
        k, st = lr["key"], lr["state"]
        q_want = qs[lr["step"]]
        q_v = m[f"{k}_q"]
        if abs(q_v - q_want * v) > SETTLE * v:
            raise DistemError(f"{cell.name} {corner.name}: the leakage copy's Q is {q_v:.4f} V in state "
                              f"{st}, where the flop holds {q_want}")
        i_end, i_mid = m[f"{k}_vdp"], m[f"{k}_mid"]
        if abs(i_end - i_mid) > LEAK_SETTLE * abs(i_end):
            raise DistemError(f"{cell.name} {corner.name}: the supply current of state {st} moved "
                              f"{100 * abs(i_end - i_mid) / abs(i_end):.2f} % over the hold's second half "
                              f"(limit {100 * LEAK_SETTLE:g} %): the hold is too short to be static")
        # VPWR's power and each driver's into its pin (the ammeter's current flows into the pin)
        p = -i_end * v + sum(m[f"{k}_vam_{q.lower()}"] * v * st[q] for q in cell.inputs)
        full = {**st, dk.q: q_want}
        rec["leakage"].setdefault(lr["gmin"], {})["".join(str(full[n]) for n in names)] = p * 1e9
    out.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    return rec


# ---------------------------------------------------------------- compare

def passes(run: dict, ref_tcq_ns: dict, v: float, pushout: float = PUSHOUT) -> bool:
    """The library's criterion: Q at the captured level at the end of the cycle, and its
    clk-to-Q at most (1 + pushout) x the reference of the same Q edge."""
    at_end = abs(run["q_end_v"] - run["expect"] * v) <= SETTLE * v
    t = run["tcq_ns"]
    return at_end and t is not None and t <= (1 + pushout) * ref_tcq_ns[run["q_edge"]]


def _check(out: list[Finding], check: str, where: str, lib: float, sim: float, kind: str):
    tol = TOL[kind]
    out.append(Finding(check, where, lib, sim, tol, within(lib, sim, tol)))


def _mean(xs: list[float]) -> float:
    if not xs:
        raise DistemError("no measured edge of that kind in the record")
    return sum(xs) / len(xs)


def compare(meas: dict, lib: liberty.Group, cell: Cell) -> list[Finding]:
    """Every re-measured figure of `meas` (a `measure` record) against the Liberty
    `lib` (parsed), for the flop `cell`. Returns every finding, good and bad; a
    table that cannot be read (missing, or the wrong shape) is one bad finding."""
    try:
        return _compare(meas, lib, cell)
    except DistemError as exc:
        return [Finding("tables", cell.name, "readable tables", str(exc), 0, False)]


def _event_energy(lib: liberty.Group, cell: Cell, row: dict, load: float) -> float:
    """The Liberty's energy (pJ) of one slot's event, under the library's convention."""
    clk, d = cell.clock, _data_pin(cell)
    what, s = row["what"], row["slew_ns"]
    if what.startswith("d_"):
        when = clk if what.endswith("clk1") else f"!{clk}"
        return pin_power(lib, cell, d, when, f"{row['edge']}_power").at(s)
    own = pin_power(lib, cell, clk, None, f"{row['edge']}_power").at(s)
    if what in ("q_rise", "q_fall"):
        return own + q_table(lib, cell, f"{what[2:]}_power").at(s, load)
    return own


def _compare(meas: dict, lib: liberty.Group, cell: Cell) -> list[Finding]:
    out: list[Finding] = []
    c = _cell(lib, cell)
    v = meas["vdd"]
    clk, d, qn = cell.clock, _data_pin(cell), cell.outputs[0]
    caps: dict[str, dict[str, list[float]]] = {}
    q_moves: list[tuple[str, str, str]] = []       # (pin, pin edge, Q edge) of every Q change
    for er in meas["energy_runs"]:
        ld = er["load_pf"]
        rows = er["slots"]
        pt = f"point {er['point']}, load {ld:g} pF"
        for prev, row in zip(rows, rows[1:]):
            q0, q1 = prev["q_end_v"] > v / 2, row["q_end_v"] > v / 2
            if q0 != q1:
                q_moves.append((row["pin"], row["edge"], "rise" if q1 else "fall"))
        rows = [r for r in rows if r["slot"] >= CYCLE_FROM]
        for r in rows:
            caps.setdefault(r["pin"], {}).setdefault(r["edge"], []).append(r["pin_cap_pf"])
        by = lambda what: [r for r in rows if r["what"] == what]          # noqa: E731
        for what in ("q_rise", "q_fall"):
            r = by(what)[0]
            e = what[2:]
            t = q_table(lib, cell, f"cell_{e}")
            s = r["slew_ns"]
            where = f"{clk}->{qn} {e} ({pt}, CLK slew {s:.4g} ns)"
            if not t.index_1[0] <= s <= t.index_1[-1]:
                out.append(Finding("pin_slew", where, f"{t.index_1[0]:g}-{t.index_1[-1]:g} ns", f"{s:.4g} ns",
                                   0, False))
                continue
            _check(out, f"cell_{e}", where, t.at(s, ld), r["tcq_ns"], "delay")
            _check(out, f"{e}_transition", where, q_table(lib, cell, f"{e}_transition").at(s, ld), r["q_slew_ns"],
                   "transition")
        # The pin's own energies: CLK's edges with Q still, D's edges in each clock state.
        # The edges of one kind differ with the held state (dff_1: 7 % between Q=0 and Q=1
        # for CLK); the Liberty's one value must lie within the tolerance of their span.
        def span(check, where, lib_v, rs):
            es = [r["energy_pj"] for r in rs]
            nearest = min(max(lib_v, min(es)), max(es))
            _check(out, check, f"{where}, {len(rs)} edge(s) {' '.join(f'{x:.4g}' for x in es)} pJ ({pt})",
                   lib_v, nearest, "energy_edge")
        for e in ("rise", "fall"):
            rs = by(f"clk_{e}")
            s = _mean([r["slew_ns"] for r in rs])
            span(f"{clk} {e}_power", f"Q still, slew {s:.4g} ns",
                 pin_power(lib, cell, clk, None, f"{e}_power").at(s), rs)
        for when, tag in ((f"!{clk}", "clk0"), (clk, "clk1")):
            for e in ("rise", "fall"):
                rs = by(f"d_{e}_{tag}")
                s = _mean([r["slew_ns"] for r in rs])
                span(f"{d} {e}_power", f"when {when}, slew {s:.4g} ns",
                     pin_power(lib, cell, d, when, f"{e}_power").at(s), rs)
        # Q's: the switching edge's energy less the Liberty's own CLK rise_power (the
        # library's convention: CLK's pin power plus Q's is the event's energy)
        for what in ("q_rise", "q_fall"):
            r = by(what)[0]
            e, s = what[2:], r["slew_ns"]
            own = pin_power(lib, cell, clk, None, "rise_power").at(s)
            _check(out, f"{qn} {e}_power", f"CLK rise switching Q less the Liberty's CLK rise_power "
                   f"{own:.4g} pJ ({pt}, slew {s:.4g} ns)", q_table(lib, cell, f"{e}_power").at(s, ld),
                   r["energy_pj"] - ld * v * v / 2 - own, "energy_edge")
        lib_sum = sum(_event_energy(lib, cell, r, ld) for r in rows)
        _check(out, "internal_power sum", f"closed cycle of {len(rows)} events ({pt})", lib_sum,
               sum(r["vpwr_pj"] for r in rows) - ld * v * v, "energy_sum")
    # timing_sense / timing_type as the runs show them
    rises = {(p, pe) for p, pe, qe in q_moves if qe == "rise"}
    falls = {(p, pe) for p, pe, qe in q_moves if qe == "fall"}
    if rises & falls:
        sense = "non_unate"
    elif rises and falls and len({pe for _, pe, _ in q_moves}) == 2:
        sense = "positive_unate" if all(pe == "rise" for _, pe in rises) else "negative_unate"
    else:
        sense = "no arc"
    causes = {(p, pe) for p, pe, _ in q_moves}
    ttype = "rising_edge" if causes == {(clk, "rise")} else ("falling_edge" if causes == {(clk, "fall")}
                                                             else "/".join(sorted(f"{p} {e}" for p, e in causes)))
    tg = [g for g in c.find("pin", qn).groups if g.kind == "timing" and g.attr("related_pin") == (clk,)]
    for attr, sim in (("timing_sense", sense), ("timing_type", ttype)):
        got = tg[0].attr(attr)[0] if tg else "no timing group"
        out.append(Finding(attr, f"{clk}->{qn}", got, sim, 0, got == sim))
    for p, by_e in sorted(caps.items()):
        g = c.find("pin", p)
        sim = {e: _mean(x) for e, x in by_e.items()}
        sim["mean"] = (sim["rise"] + sim["fall"]) / 2
        for attr, key in (("rise_capacitance", "rise"), ("fall_capacitance", "fall"), ("capacitance", "mean")):
            _check(out, attr, f"pin {p}", _attr(g, attr), sim[key], "capacitance")
    # setup and hold: a pass run a margin on the safe side, a fail run a margin inside
    for g in meas["constraints"]:
        tab = constraint_table(lib, cell, g["timing_type"], g["constraint"])
        for r in g["runs"]:
            s_d = r.get("d_slew_ns", g["d_slew_ns"])
            val = tab.at(g["clk_slew_ns"], s_d)
            mg = margin(val, "constraint", g["ref_tcq_ns"])
            ok_run = passes(r, g["ref_tcq_ns"], v, meas["pushout"])
            near = {"pass": passes(r, g["ref_tcq_ns"], v, meas["pushout"] + PUSHOUT_AGREE),
                    "fail": passes(r, g["ref_tcq_ns"], v, meas["pushout"] - PUSHOUT_AGREE)}
            where = (f"{r['role']} run at point {g['point']} (CLK slew {g['clk_slew_ns']:.4g} ns, D {g['d_edge']} "
                     f"slew {s_d:.4g} ns): D {r['offset_ns']:.4g} ns "
                     f"{'before' if r['bench'] == 'setup' else 'after'} CLK, "
                     f"{'captured' if ok_run else 'not captured in time'}; margin {mg:.3g} ns")
            if r["role"] == "pass":
                ok = near["pass"] and r["offset_ns"] <= val + mg
                check = f"{g['timing_type']} {g['constraint']}"
            elif r["role"] == "fail":
                ok = not near["fail"] and r["offset_ns"] >= val - mg
                check = f"{g['timing_type']} {g['constraint']}"
            else:
                # the hold table run as a setup: D that far before CLK must not be captured
                ok = not ok_run and r["offset_ns"] >= val
                check = f"{g['timing_type']} {g['constraint']} as setup"
            out.append(Finding(check, where, val, r["offset_ns"], mg / abs(val) if val else math.inf, ok))
    clk_pin = c.find("pin", clk)
    for g in meas["pulse_width"]:
        w = _attr(clk_pin, f"min_pulse_width_{g['which']}")
        mg = margin(w, "pulse_width", g["ref_tcq_ns"])
        for role in ("pass", "fail"):
            rs = [r for r in g["runs"] if r["role"] == role]
            res = [passes(r, g["ref_tcq_ns"], v, meas["pushout"]) for r in rs]
            widths = [r["offset_ns"] for r in rs]
            if role == "pass":
                ok, sim = bool(rs) and all(res) and max(widths) <= w + mg, max(widths)
            else:
                ok, sim = bool(rs) and not all(res) and min(widths) >= w - mg, min(widths)
            where = (f"{role} pulses ({', '.join(f'{x:.4g}' for x in widths)} ns, CLK slew "
                     f"{g['clk_slew_ns']:.4g}/{g['clk_fall_slew_ns']:.4g} ns): "
                     f"{'/'.join('met' if x else 'missed' for x in res)}; margin {mg:.3g} ns")
            out.append(Finding(f"min_pulse_width_{g['which']}", where, w, sim, mg / w if w else math.inf, ok))
    # the state and its function
    ff = [g for g in c.groups if g.kind == "ff"]
    want_ff = (tuple(cell.ff.get("state", ())), cell.ff.get("clocked_on"), cell.ff.get("next_state"))
    got_ff = ((ff[0].args, ff[0].attr("clocked_on")[0], ff[0].attr("next_state")[0]) if len(ff) == 1
              else (f"{len(ff)} ff groups", None, None))
    for n, name in enumerate(("ff state", "ff clocked_on", "ff next_state")):
        out.append(Finding(name, cell.name, str(got_ff[n]), str(want_ff[n]), 0, got_ff[n] == want_ff[n]))
    got = c.find("pin", qn).attr("function")[0]
    out.append(Finding("function", f"pin {qn}", got, cell.functions[qn], 0, got == cell.functions[qn]))
    clock_attr = [val[0] for k, val in clk_pin.attrs if k == "clock"]
    out.append(Finding("clock", f"pin {clk}", clock_attr[0] if clock_attr else "absent", "true", 0,
                       clock_attr == ["true"]))
    # design limits: the tables' largest index
    dtabs = [q_table(lib, cell, n) for n in TABLE_KINDS]
    ctabs = [constraint_table(lib, cell, tt, n) for tt in ("setup_rising", "hold_rising") for n in CONSTRAINT_KINDS]
    for pin, attr, top in ((clk, "max_transition", max(t.index_1[-1] for t in dtabs)),
                           (d, "max_transition", max(t.index_2[-1] for t in ctabs)),
                           (qn, "max_capacitance", max(t.index_2[-1] for t in dtabs))):
        got = _attr(c.find("pin", pin), attr)
        out.append(Finding(attr, f"pin {pin}", got, top, 0, abs(got - top) <= 1e-9 * top))
    return out + leakage_findings(meas["leakage"], lib_leakage(lib, cell), _attr(c, "cell_leakage_power"),
                                  TOL["leakage"])


# ---------------------------------------------------------------- corners

def order(libs: dict[str, liberty.Group], meas: dict[str, dict[str, dict]], cells: list[Cell]) -> list[Finding]:
    """Across corners of one supply and temperature, for flops: every clk-to-Q table
    point inside both corners' ranges is slower at ss than at tt and at tt than at
    ff; the setup constraints likewise larger; leakage orders between two corners
    as their simulations do, wherever those differ by more than twice the leakage
    tolerance. `meas`: corner -> cell name -> measure record."""
    out: list[Finding] = []
    cns = {n: get_corner(n) for n in libs}
    for a in sorted(cns):
        for b in sorted(cns):
            ca, cb = cns[a], cns[b]
            if a == b or (ca.vdd, ca.temp) != (cb.vdd, cb.temp) or ca.model not in SPEED or cb.model not in SPEED:
                continue
            if SPEED[ca.model] >= SPEED[cb.model]:
                continue                       # a is the slower corner of the pair
            for cell in cells:
                tabs = [(t, lambda L, t=t: q_table(L, cell, t)) for t in TABLE_KINDS]
                tabs += [(f"setup_rising {k}", lambda L, k=k: constraint_table(L, cell, "setup_rising", k))
                         for k in CONSTRAINT_KINDS]
                for name, get in tabs:
                    try:
                        ta, tb = get(libs[a]), get(libs[b])
                    except DistemError as exc:
                        out.append(Finding("corner_order", f"{cell.name} {name}", "readable tables", str(exc),
                                           0, False))
                        continue
                    xs, cs = _inside(ta.index_1, tb.index_1), _inside(ta.index_2, tb.index_2)
                    worse = [(x, y) for x in xs for y in cs if not ta.at(x, y) > tb.at(x, y)]
                    out.append(Finding("corner_order", f"{cell.name} {name}: {a} above {b} at "
                                       f"{len(xs)} x {len(cs)} points", "every point",
                                       f"{len(worse)} point(s) not above", 0, bool(xs and cs) and not worse))
                la = meas[a][cell.name]["leakage"][f"{GMINS[0]:g}"]
                lb = meas[b][cell.name]["leakage"][f"{GMINS[0]:g}"]
                liba, libb = lib_leakage(libs[a], cell), lib_leakage(libs[b], cell)
                for sk in sorted(la):
                    if abs(la[sk] - lb[sk]) <= 2 * TOL["leakage"] * max(la[sk], lb[sk]):
                        continue
                    sim = "<" if la[sk] < lb[sk] else ">"
                    got = ("no leakage_power" if sk not in liba or sk not in libb
                           else "<" if liba[sk][1] < libb[sk][1] else ">")
                    out.append(Finding("leakage_order", f"{cell.name} state {sk}: {a} vs {b}", got, sim, 0, got == sim))
    return out


# ---------------------------------------------------------------- steps

def record_path(cell: Cell, corner: str) -> Path:
    return Run.of(cell).root / "verify" / f"{corner}.json"


def load(cell: Cell, corner: str) -> dict:
    path = record_path(cell, corner)
    if not path.is_file():
        raise DistemError(f"{path}: no verification record (run distem.liberty.verify_seq.measure for "
                          f"{cell.name} {corner})")
    return json.loads(path.read_text())


def check(run: Run, corner: str, lib_path: Path | None = None, root: Path | None = None) -> StepResult:
    """Step liberty.verify.<corner> of a flop: re-measure, compare with the committed
    Liberty (or `lib_path`; the run's files go under `root` when given, else
    build/<cell>/verify/)."""
    lib_path = lib_path or liberty.lib_path(corner)
    folder = out = None
    if root is not None:
        folder, out = root / corner, root / f"{corner}.json"
    meas = measure(run.cell, corner, lib_path, folder, out)
    text = Path(lib_path).read_text()
    probs = corner_binding(text, corner)
    lib = liberty.parse(text, str(lib_path))
    fs = compare(meas, lib, run.cell) + coverage_findings(meas, lib, run.cell)
    bad = [f for f in fs if not f.ok]
    detail = "\n".join([*probs, *(f.line() for f in bad[:30])])
    return StepResult(f"liberty.verify.{corner}", not bad and not probs,
                      summary(fs) + f"; {meas['transients']} transients, 1 ngspice process; "
                      + reach_text(meas, lib, run.cell)
                      + (f"; corner binding: {len(probs)} problem(s)" if probs else ""), detail)


def order_check(cells: list[Cell] | None = None, corners: list[str] | None = None) -> StepResult:
    """Step liberty.order for flops: the committed corners ordered as the models say."""
    from ..corners import all_corners
    cells = cells or [c for c in registry().values() if c.kind == "flop"]
    corners = corners or list(all_corners())
    libs = {c: liberty.parse_file(liberty.lib_path(c)) for c in corners}
    meas = {c: {cell.name: load(cell, c) for cell in cells} for c in corners}
    fs = order(libs, meas, cells)
    bad = [f for f in fs if not f.ok]
    return StepResult("liberty.order", not bad and bool(fs), f"{len(fs)} orderings checked, {len(bad)} wrong",
                      "\n".join(f.line() for f in bad[:30]))


def offgrid_check(run: Run, corner: str, lib: Path | None = None, folder: Path | None = None) -> StepResult:
    """Step liberty.offgrid.<corner> of a flop: clk-to-Q (both Q edges) re-simulated
    with CLK driven by the inv_2 chain at a slew between index points 1 and 2 (their
    geometric mean) into a load between index points 2 and 3, against the table's
    bilinear interpolation at the CLK slew measured at the pin: within
    liberty.OFFGRID_REL or liberty.OFFGRID_ABS_NS, the larger."""
    step = f"liberty.offgrid.{corner}"
    cn = get_corner(corner)
    cell = run.cell
    L = liberty.parse_file(lib or liberty.lib_path(corner))
    folder = Path(folder or (run.sub("lib") / corner / "offgrid")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    dk = _Deck(cell, cn, L, folder)
    lines = dk.lines()
    t = q_table(L, cell, "cell_rise")
    s = math.sqrt(t.index_1[1] * t.index_1[2])
    load = math.sqrt(t.index_2[2] * t.index_2[3])
    d_slew = pin_power(L, cell, dk.d, f"!{cell.clock}", "rise_power").index[0]
    g = _group_runs(dk, "o", s, d_slew, "rise", load, [])
    deck = folder / "offgrid_seq.spice"
    deck.write_text("\n".join(lines + [".control", *dk.sc.lines, "quit", ".endc", ".end", ""]))
    m, _ = parse_output(spice.run(deck, log=folder / "offgrid_seq.log"), dk.sc.names, [], deck)
    r = _read_group(m, g, cn.vdd, {"cell": cell.name, "corner": corner})
    slew = r["clk_slew_ns"]
    ok, figs = True, []
    for e in ("rise", "fall"):
        expect = q_table(L, cell, f"cell_{e}").at(slew, load)
        agree, tol = offgrid_agrees(r["ref_tcq_ns"][e], expect)
        ok &= agree
        figs.append(f"{e} sim {r['ref_tcq_ns'][e]:.4g} ns, table {expect:.4g} ns "
                    f"({100 * (r['ref_tcq_ns'][e] - expect) / expect:+.2f} %, tol {tol:.3g} ns)")
    inside = t.index_1[1] < slew < t.index_1[2] and t.index_2[2] < load < t.index_2[3]
    fig = (f"{cell.name} {cell.clock}->{cell.outputs[0]} at CLK slew {slew:.4g} ns, load {load:.4g} pF: "
           + "; ".join(figs))
    if not inside:
        fig += f"; not between index points 1-2 / 2-3 ({t.index_1[1]}-{t.index_1[2]} ns)"
    return StepResult(step, ok and inside, fig)
