"""Characterise a rising-edge flop at one corner with ngspice on its extracted netlist.

Four ngspice processes a corner (and the driver's edge shapes,
distem.characterize.driver_shapes, measured once a corner for every cell):

* the probe (a deck of independent instances, distem.characterize.Deck): the
  pin capacitance of CLK and D from ramps, and Q's own clk-to-Q and slew at
  two loads, which size the tables' indices and the windows;
* three processes of one instance of the cell each (clk-to-Q, energies,
  pulse widths and leakage; setup; hold), every measurement a `tran` of a
  `.control` script that `alter`s the sources and the load between runs; the
  searches (setup, hold, pulse widths) are bisections inside the script,
  bounded by a count of steps (SEARCH_STEPS), never by time.

What each run measures (CLK and D edges follow the driver's shapes, scaled
to the index slews):

* clk-to-Q (N_SLEW CLK slews x N_LOAD Q loads): one run a point, five clock
  periods with D's low-phase values U and high-phase values V (module
  constants): rising edge 3 switches Q up, 5 down (cell_rise, cell_fall,
  rise/fall_transition); 2 and 4 leave Q still (CLK's own rise energy, Q at
  0 and 1); the falls whose master already holds D give CLK's fall energy
  (CLK_FALL_STILL_EDGES); D moves once in each phase each way (D's energy
  with CLK low and with CLK high), with the D slew equal to the run's CLK
  slew. Each CLK edge's window ends a quarter period after it, where a D
  edge of its phase may begin. Energies:
  VDD x (charge from VPWR + charge into VGND) / 2 over a window, the end
  state's leakage removed; Q's rise/fall_power is the event's energy minus
  CLK's own rise energy with Q still and minus the load's C VDD^2 / 2 share,
  so CLK's pin power plus Q's equals the event.
* setup_rising / hold_rising (CONSTRAINT_CLK_SLEW_INDEX CLK slews x
  CONSTRAINT_D_SLEW_INDEX D slews, both D edges): bisection of the D edge's
  time against the CLK edge. Criterion (one for every constraint and pulse width): Q has crossed
  50 % towards its new value by the CLK 50 % time + (1 + PUSHOUT) x the
  nominal clk-to-Q (measured in the same process with D far from the edge),
  and Q is within RAIL_FRACTION of its rail at the end of the cycle; a
  missed capture is a failure, never a long delay. The reported value is
  the passing end of the final bracket (pessimistic by at most the bracket).
* min_pulse_width_high / _low: bisection of the CLK high (low) phase's
  50 %-50 % width, both Q directions, the larger kept; CLK slew index
  MPW_SLEW_INDEX.
* leakage in every state of (CLK, D, Q): each state set up by clock edges,
  then held for LEAK_HOLD_S with gmin lowered (spice.GMIN_STATIC); the power
  the supply and the inputs held high deliver, read at the end and checked
  against the value at half the hold (LEAK_SETTLE_REL), since internal
  stack nodes at 0.5 V settle on leakage currents.

Times ns, capacitances pF, energies pJ, leakage nW, as the gates.
"""
from __future__ import annotations

import itertools
import json
import math
import time
from pathlib import Path

from . import characterize as ch
from . import spice
from .artifacts import Run
from .cells import Cell, registry
from .corners import Corner, corner as get_corner
from .errors import DistemError

# Which clk-to-Q slew indices the constraint tables use: 3 CLK slews x 4 D
# slews. Not square (a table written transposed is the wrong shape), and the D
# slews dense at the fast end, where a real driver's edges lie and the hold
# time bends most (with D slews 11, 53, 240 ns at tt, a hold read between the
# first two was 6 ns, 30 %, off a run at 17 ns).
CONSTRAINT_CLK_SLEW_INDEX = (0, 2, 4)
CONSTRAINT_D_SLEW_INDEX = (0, 1, 2, 4)
MPW_SLEW_INDEX = 1            # CLK slew index of the pulse-width searches
PUSHOUT = 0.10                # 10 % clk-to-Q push-out criterion
RAIL_FRACTION = 0.10          # Q at the end of the cycle within 10 % of its rail
SEARCH_STEPS = 10             # bisection steps of every search (bracket / 1024)
CONSTRAINT_LOAD_INDEX = 1     # Q load of the searches (a load index)
LEAK_HOLD_S = 20e-3           # hold time of a leakage state
LEAK_SETTLE_REL = 0.02        # leakage at the hold's end within 2 % of its value at half the hold
LEAK_EDGE_S = 100e-9          # source edges of the leakage runs (gmin lowered: slow edges converge)
PROBE_PHASE0 = 2e-6           # first probe half-period; doubled up to PROBE_TRIES times
PROBE_TRIES = 5
PHASE_FACTOR = 4.0            # half-period = two whole edges + this x (clk-to-Q + slew), estimated

# The clk-to-Q run: per period k, the D value during the low phase before
# rising edge k (captured by it) and during the high phase after it.
#   edge:   1  2  3  4  5
U = (0, 0, 1, 1, 0)           # captured: Q 0, still 0, rises, still 1, falls
V = (1, 0, 1, 0, 0)           # high phase: D rises (k=1), falls (k=4) with CLK high
# D low-phase edges: falls before edge 2 (after V[0]=1), rises before edge 3.
Q_RISE_EDGE, Q_FALL_EDGE = 3, 5
Q_STILL_EDGES = {0: 2, 1: 4}  # Q value -> the edge that leaves Q at it
# The falling CLK edges whose master holds D's value: after rising edges 1 and
# 4, D moved while CLK was high, and the master flips as CLK falls (that is
# the deferred cost of D's high-phase edge, not the clock's own energy).
CLK_FALL_STILL_EDGES = (2, 3, 5)


# ---------------------------------------------------------------- waveforms

class Wave:
    """A PWL waveform built edge by edge, each edge one driver shape scaled to a slew."""

    def __init__(self, v0: float):
        self.pts = [(0.0, v0)]
        self.level = v0

    def edge(self, t50: float, v1: float, slew: float, shape: list[list[float]]):
        """An edge whose 50 % point is at t50."""
        if v1 == self.level:
            return
        pts = ch.shaped_points(self.level, v1, 0.0, slew, shape)
        # shaped_points starts the swing at 0; move it so the 50 % crossing is t50
        mid = _t50(pts, self.level, v1)
        pts = [(t + t50 - mid, v) for t, v in pts]
        if pts[0][0] <= self.pts[-1][0]:
            raise DistemError(f"PWL edge at {t50:.4e} s overlaps the previous point")
        self.pts += pts
        self.level = v1

    def text(self) -> str:
        return " ".join(f"{t:.12e} {v:.6g}" for t, v in self.pts)


def _t50(pts: list[tuple[float, float]], v0: float, v1: float) -> float:
    mid = (v0 + v1) / 2
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if (va - mid) * (vb - mid) <= 0 and va != vb:
            return ta + (mid - va) * (tb - ta) / (vb - va)
    raise DistemError("edge never crosses 50 %")


def edge_span(slew: float, shape: list[list[float]]) -> tuple[float, float]:
    """How long before and after its 50 % point an edge of `slew` starts and ends."""
    pts = ch.shaped_points(0.0, 1.0, 0.0, slew, shape)
    mid = _t50(pts, 0.0, 1.0)
    return mid - pts[0][0], pts[-1][0] - mid


# ---------------------------------------------------------------- probe

def probe(nl: ch.Netlist, cell: Cell, corner: Corner, folder: Path, drv: ch.Netlist, drv_cell: Cell) -> dict:
    """Driver shapes, pin capacitances (ideal ramps) and Q's own clk-to-Q and
    slew at ch.PROBE_LOADS (two captures: the second edge switches Q)."""
    v = corner.vdd
    clk, d, q = cell.clock, cell.ff["next_state"], cell.outputs[0]
    phase = PROBE_PHASE0
    for attempt in range(PROBE_TRIES):
        t0 = phase * 0.01
        dk = ch.Deck(nl, corner, f"probe {cell.name} {corner.name}")
        caps = {}
        for pin, other in ((clk, d), (d, clk)):
            for e in ("rise", "fall"):
                a, b = ch.edge_levels(v, e)
                k = dk.instance({pin: ch.ramp(a, b, t0, ch.PROBE_FAST_SLEW), other: "0"}, [q], ch.C_MIN)
                ch.add_charge_measures(dk, k, pin, t0, phase)
                caps[(pin, e)] = k
        own = {}
        for qe in ("rise", "fall"):
            first, second = (0, 1) if qe == "rise" else (1, 0)
            for load in ch.PROBE_LOADS:
                full = ch.PROBE_FAST_SLEW / ((ch.SLEW_HI_PCT - ch.SLEW_LO_PCT) / 100)
                # CLK rises at t0 (captures `first`), falls at t0 + phase, rises at t0 + 2 phase
                cpts = [(0, 0), (t0, 0), (t0 + full, v), (t0 + phase, v), (t0 + phase + full, 0),
                        (t0 + 2 * phase, 0), (t0 + 2 * phase + full, v)]
                dpts = [(0, first * v), (t0 + 1.5 * phase, first * v), (t0 + 1.5 * phase + full, second * v)]
                src = {clk: "pwl(" + " ".join(f"{t:.6e} {x:g}" for t, x in cpts) + ")",
                       d: "pwl(" + " ".join(f"{t:.6e} {x:g}" for t, x in dpts) + ")"}
                k = dk.instance(src, [q], load)
                td = t0 + 2 * phase - full
                mid, lo, hi = v / 2, v * ch.SLEW_LO_PCT / 100, v * ch.SLEW_HI_PCT / 100
                x, y = (lo, hi) if qe == "rise" else (hi, lo)
                dk.measure(f"d{k}", f"trig v(i{k}_{clk}) val={mid} td={td:.6e} rise=1 "
                                    f"targ v(o{k}_{q}) val={mid} td={td:.6e} {qe}=1")
                dk.measure(f"t{k}", f"trig v(o{k}_{q}) val={x} td={td:.6e} {qe}=1 "
                                    f"targ v(o{k}_{q}) val={y} td={td:.6e} {qe}=1")
                dk.measure(f"vo{k}", f"find v(o{k}_{q}) at={t0 + 3 * phase:.6e}")
                own[(qe, load)] = k
        tstop = t0 + 3 * phase
        try:
            m = dk.run(folder, "probe", tstop)
            for (qe, _), k in own.items():
                ch.settled(m, k, v, qe, f"{folder}/probe.spice")
            break
        except DistemError:
            if attempt == PROBE_TRIES - 1:
                raise
            phase *= 2
    pincap = {}
    for (pin, e), k in caps.items():
        qq = ch.charges(m, k, t0, phase)
        pincap.setdefault(pin, {})[e] = abs(qq["qi"]) / v
    own_t = {key: (m[f"d{k}"], m[f"t{k}"]) for key, k in own.items()}
    return {"phase": phase, "pincap": pincap, "own": own_t,
            "shapes": ch.driver_shapes(corner, drv, drv_cell, folder)}


def choose_indices(pr: dict) -> dict:
    cmax_pin = max(max(e.values()) for e in pr["pincap"].values())
    c_hi = ch.LOAD_FANOUT * cmax_pin
    loads = ch.geometric(ch.C_MIN * 1e12, c_hi * 1e12, ch.N_LOAD)
    by_edge = {qe: {load: dt for (e, load), dt in pr["own"].items() if e == qe} for qe in ("rise", "fall")}
    fast = min(vals[ch.C_MIN][1] for vals in by_edge.values())
    slow = max(ch.linear_at({c: dt[1] for c, dt in vals.items()}, c_hi) for vals in by_edge.values())
    dmax = max(ch.linear_at({c: dt[0] for c, dt in vals.items()}, c_hi) for vals in by_edge.values())
    slews = ch.geometric(fast / 2 * 1e9, ch.SLEW_MARGIN * slow * 1e9, ch.N_SLEW)
    return {"slews": slews, "loads": loads, "own_slew_fast_ns": fast * 1e9, "own_slew_slow_ns": slow * 1e9,
            "delay_max_est_ns": dmax * 1e9,
            "delay_min_est_ns": min(vals[ch.C_MIN][0] for vals in by_edge.values()) * 1e9}


# ---------------------------------------------------------------- main run

class Main:
    """The main run's deck and .control script (one DUT instance)."""

    def __init__(self, nl: ch.Netlist, cell: Cell, corner: Corner, shapes: dict, idx: dict):
        self.nl, self.cell, self.corner, self.shapes, self.idx = nl, cell, corner, shapes, idx
        self.clk, self.d, self.q = cell.clock, cell.ff["next_state"], cell.outputs[0]
        self.sc: list[str] = []
        self.names: list[str] = []
        v = corner.vdd
        s_max = max(idx["slews"]) * 1e-9
        before, after = edge_span(s_max, self._shape("rise", s_max * 1e9))
        self.edge_before = max(before, edge_span(s_max, self._shape("fall", s_max * 1e9))[0])
        self.edge_after = max(after, edge_span(s_max, self._shape("fall", s_max * 1e9))[1])
        resp = (idx["delay_max_est_ns"] + idx["own_slew_slow_ns"]) * 1e-9
        # half-period: room for two whole edges (a D edge a quarter period from a
        # CLK edge), then PHASE_FACTOR x the slowest response
        self.half = 2 * (self.edge_before + self.edge_after) + PHASE_FACTOR * (resp + s_max)
        # the largest time step where nothing moves (PWL corners are breakpoints)
        self.tmax = min(self.half / 20, 1e-6)
        self.v = v

    def _shape(self, edge: str, slew_ns: float):
        return ch.pick_shape(self.shapes[edge], slew_ns)

    def meas(self, name: str, text: str):
        self.sc.append(f"meas tran {name} {text}")
        self.sc.append(f'echo "M {name} $&{name}"')
        self.names.append(name)

    def waves(self, clk_edges: list[tuple[float, int]], d_edges: list[tuple[float, int]],
              clk_slew: float, d_slew: float, clk0: int, d0: int) -> tuple[str, str]:
        v = self.v
        cw, dw = Wave(clk0 * v), Wave(d0 * v)
        for t, val in clk_edges:
            cw.edge(t, val * v, clk_slew, self._shape("rise" if val else "fall", clk_slew * 1e9))
        for t, val in sorted(d_edges):
            dw.edge(t, val * v, d_slew, self._shape("rise" if val else "fall", d_slew * 1e9))
        return cw.text(), dw.text()

    def alter(self, cw: str, dw: str, load: float, tstop: float):
        # PWL vectors keep their point count only within one kind of run; ngspice
        # takes a new length on alter.
        self.sc += [f"alter @vclk[pwl] = [ {cw} ]", f"alter @vd[pwl] = [ {dw} ]",
                    f"alter @cq[capacitance] = {load:.6e}",
                    self.tran(tstop)]

    def tran(self, tstop: float) -> str:
        return f"tran {self.tmax:.4e} {tstop * (1 + 1e-4):.6e} 0 {self.tmax:.4e}"

    # -- the clk-to-Q and energy runs
    def clk_to_q_run(self, i: int, j: int) -> dict:
        """Five periods (U, V above); returns the names of this run's measures by role."""
        s = self.idx["slews"][i] * 1e-9
        c = self.idx["loads"][j] * 1e-12
        T, h = 2 * self.half, self.half
        t_first = self.edge_before + h          # first rising edge's 50 % point
        rise = {k + 1: t_first + k * T for k in range(len(U))}
        fall = {k: rise[k] + h for k in rise}
        clk_edges = sorted([(t, 1) for t in rise.values()] + [(t, 0) for t in fall.values()])
        d_edges, d_windows = [], {}
        level = U[0]
        for k in range(1, len(U) + 1):
            if k > 1 and U[k - 1] != level:                 # low-phase edge, a quarter period before edge k
                t = rise[k] - h / 2
                d_edges.append((t, U[k - 1]))
                d_windows[("low", "rise" if U[k - 1] else "fall")] = (t, rise[k])
                level = U[k - 1]
            if V[k - 1] != level:                           # high-phase edge, a quarter period after edge k
                t = rise[k] + h / 2
                d_edges.append((t, V[k - 1]))
                d_windows[("high", "rise" if V[k - 1] else "fall")] = (t, fall[k])
                level = V[k - 1]
        tstop = fall[len(U)] + h
        cw, dw = self.waves(clk_edges, d_edges, s, s, 0, U[0])
        self.alter(cw, dw, c, tstop)
        v, key = self.v, f"c{i}_{j}"
        mid, lo, hi = v / 2, v * ch.SLEW_LO_PCT / 100, v * ch.SLEW_HI_PCT / 100
        out = {"key": key, "load": c}
        for qe, k in (("rise", Q_RISE_EDGE), ("fall", Q_FALL_EDGE)):
            td = rise[k] - self.edge_before
            x, y = (lo, hi) if qe == "rise" else (hi, lo)
            self.meas(f"{key}d{qe[0]}", f"trig v(clk) val={mid:g} td={td:.6e} rise=1 "
                                      f"targ v(q) val={mid:g} td={td:.6e} {qe}=1")
            self.meas(f"{key}t{qe[0]}", f"trig v(q) val={x:g} td={td:.6e} {qe}=1 "
                                      f"targ v(q) val={y:g} td={td:.6e} {qe}=1")
        # settled Q at the end of every high phase: U[k] within the rail fraction
        for k in rise:
            self.meas(f"{key}q{k}", f"find v(q) at={fall[k] - self.edge_before:.6e}")
        out["q_end"] = {k: U[k - 1] for k in rise}
        # energy windows: [start, end) -> charges (VPWR delivered, VGND sunk, each source's end current)
        windows = {}
        for k in rise:
            # A CLK edge's window ends where a D edge of the same phase may begin
            # (a quarter period later): D's energy is D's, never the clock's.
            windows[f"r{k}"] = (rise[k] - self.edge_before, rise[k] + h / 2 - self.edge_before)
            windows[f"f{k}"] = (fall[k] - self.edge_before, fall[k] + h / 2 - self.edge_before)
        for (ph, e), (a, b) in d_windows.items():
            windows[f"d{ph}{e}"] = (a - self.edge_before, b - self.edge_before)
        for w, (a, b) in windows.items():
            for tag, src in (("p", "vp"), ("n", "vn"), ("c", "vclk"), ("i", "vd")):
                self.meas(f"{key}{w}{tag}", f"integ i({src}) from={a:.6e} to={b:.6e}")
                self.meas(f"{key}{w}{tag}e", f"find i({src}) at={b:.6e}")
        out["windows"] = windows
        return out

    # -- a bisection inside the script
    def edge_pts(self, t50: float, move: int, v0: float, v1: float, slew: float,
                 shaped: bool = True) -> list[tuple[float, int, float]]:
        """One edge as points (a, b, value): time a + b x, x the search variable
        (b = 0: fixed; +1 or -1: moves with x), the 50 % point at t50 + b x.
        shaped: the driver's edge; else a linear ramp of the same 20-80 % slew
        (an edge that only sets a state up: two breakpoints instead of the
        shape's many, each of which costs the simulator time steps)."""
        if shaped:
            pts = ch.shaped_points(v0, v1, 0.0, slew, self._shape("rise" if v1 > v0 else "fall", slew * 1e9))
        else:
            full = slew / ((ch.SLEW_HI_PCT - ch.SLEW_LO_PCT) / 100)
            pts = [(0.0, v0), (full, v1)]
        m = _t50(pts, v0, v1)
        return [(t - m + t50, move, val) for t, val in pts]

    def search_waves(self, kind: str, q_new: int, clk_slew: float, d_slew: float, t1: float, t2: float):
        """The CLK and D points of one search run. t1: the rising edge that
        captures the old value (a ramp: it only sets the state up), t2: the
        test edge (its 50 % point at x = 0). The edges the criterion depends
        on follow the driver's shape."""
        v, h = self.v, self.half
        q_old = 1 - q_new
        e = self.edge_pts
        clk = [(0.0, 0, 0.0)] + e(t1, 0, 0, v, clk_slew, False)
        if kind == "setup":            # D old -> new x before t2
            clk += e(t1 + h, 0, v, 0, clk_slew, False) + e(t2, 0, 0, v, clk_slew) + e(t2 + h, 0, v, 0, clk_slew, False)
            d = [(0.0, 0, q_old * v)] + e(t2, -1, q_old * v, q_new * v, d_slew)
        elif kind == "hold":           # D new from t1's falling edge, back to old x after t2
            clk += e(t1 + h, 0, v, 0, clk_slew, False) + e(t2, 0, 0, v, clk_slew) + e(t2 + h, 0, v, 0, clk_slew, False)
            d = ([(0.0, 0, q_old * v)] + e(t1 + h, 0, q_old * v, q_new * v, d_slew, False)
                 + e(t2, 1, q_new * v, q_old * v, d_slew))
        elif kind == "mpw_high":       # the test edge's high phase lasts x
            clk += e(t1 + h, 0, v, 0, clk_slew, False) + e(t2, 0, 0, v, clk_slew) + e(t2, 1, v, 0, clk_slew)
            d = [(0.0, 0, q_old * v)] + e(t1 + h, 0, q_old * v, q_new * v, d_slew, False)
        elif kind == "mpw_low":        # D moves while CLK is high; the low phase before the test edge lasts x
            clk += e(t1 + h, 0, v, 0, clk_slew) + e(t1 + h, 1, 0, v, clk_slew)
            d = [(0.0, 0, q_old * v)] + e(t1 + h / 2, 0, q_old * v, q_new * v, d_slew, False)
        else:
            raise DistemError(f"unknown search kind '{kind}'")
        return clk, d

    def search(self, key: str, kind: str, q_new: int, clk_slew: float, d_slew: float, load: float) -> dict:
        """One bisection (kind setup, hold, mpw_high or mpw_low) inside the script.

        x: the D edge's lead before the test edge (setup), its lag after it
        (hold), the CLK phase's 50 %-50 % width (pulses). Runs: the nominal
        (x at the passing end of the bracket: clk-to-Q `<key>nom`), the failing
        end (its verdict echoed, `<key>vl`, must be 0), then SEARCH_STEPS
        steps; the script echoes the final bracket `<key>lo` (fails), `<key>hi`
        (passes)."""
        v, h = self.v, self.half
        resp = (self.idx["delay_max_est_ns"] + self.idx["own_slew_slow_ns"]) * 1e-9
        span_c = sum(edge_span(clk_slew, self._shape(e, clk_slew * 1e9))[k] for e, k in (("rise", 1), ("fall", 0)))
        span_d = max(sum(edge_span(d_slew, self._shape(e, d_slew * 1e9))) for e in ("rise", "fall"))
        t1 = self.edge_before + h
        t2 = t1 + 2 * h
        # Brackets from the probe's estimate of the slowest response: the passing
        # end is checked to pass and the failing end run (a bracket that is
        # wrong fails loudly, never silently narrows the search).
        # (measured: setup and hold lie within -0.3 and +0.6 x resp at every corner;
        # the final bracket, (resp + span) / 1024, stays under 1 % of the clk-to-Q)
        if kind in ("setup", "hold"):
            lo, hi = -0.5 * resp, 0.5 * resp + span_d
        elif kind in ("mpw_high", "mpw_low"):
            # at lo the pulse's two edges (nearly) touch
            lo, hi = 1.02 * span_c, min(h, 2 * resp + span_c)
        else:
            raise DistemError(f"unknown search kind '{kind}'")
        # the reference run: the D edge (or the pulse's second edge) as far from
        # the test edge as the phase allows
        nominal = h if kind in ("mpw_high", "mpw_low") else h - 2 * span_d
        # the test edge's 50 % point: t2, except mpw_low, where it is t1 + h + x
        tedge = f"{t1 + h:.12e} + {key}x" if kind == "mpw_low" else f"{t2:.12e}"
        tstop = t2 + 2 * h
        clk, d = self.search_waves(kind, q_new, clk_slew, d_slew, t1, t2)
        mid = v / 2
        qe = "rise" if q_new else "fall"

        # Each tran starts a new plot and hides the vectors of the last one: what
        # a search carries from run to run lives in shell variables (set).
        def run(x_expr: str, indent: str, tag: str):
            self.sc += [f"{indent}let {key}x = {x_expr}", f'{indent}set {key}xv = "$&{key}x"']
            for name, pts in (("c", clk), ("d", d)):
                toks = []
                for n, (a, b, val) in enumerate(pts):
                    if b:
                        self.sc.append(f"{indent}let {key}{name}{n} = {a:.12e} + ({b}) * {key}x")
                        toks.append(f"$&{key}{name}{n}")
                    else:
                        toks.append(f"{a:.12e}")
                    toks.append(f"{val:.6g}")
                src = "vclk" if name == "c" else "vd"
                self.sc.append(f"{indent}alter @{src}[pwl] = [ {' '.join(toks)} ]")
            self.sc += [f"{indent}alter @cq[capacitance] = {load:.6e}", f"{indent}{self.tran(tstop)}"]
            te = f"{t1 + h:.12e} + ${key}xv" if kind == "mpw_low" else f"{t2:.12e}"
            if tag == "nom":
                td = f"{t2 - self.edge_before:.6e}" if kind != "mpw_low" else f"{t1 + h:.6e}"
                self.sc += [f"{indent}meas tran {key}nom trig v(clk) val={mid:g} td={td} rise=1 "
                            f"targ v(q) val={mid:g} td={td} {qe}=1",
                            f'{indent}echo "M {key}nom $&{key}nom"', f'{indent}set {key}nomv = "$&{key}nom"']
                self.names.append(f"{key}nom")
            # pass: Q past 50 % towards q_new at the push-out limit, at its rail at the end
            self.sc += [f"{indent}let {key}tl = {te} + {1 + PUSHOUT:g} * ${key}nomv",
                        f"{indent}meas tran {key}ql find v(q) at=$&{key}tl",
                        f"{indent}meas tran {key}qe find v(q) at={tstop * (1 - 1e-6):.6e}"]
            if q_new:
                ok = f"{key}ql gt {mid:g} and {key}qe gt {(1 - RAIL_FRACTION) * v:g}"
            else:
                ok = f"{key}ql lt {mid:g} and {key}qe lt {RAIL_FRACTION * v:g}"
            self.sc += [f"{indent}let {key}ok = {ok}"]

        # The nominal clk-to-Q with D far from the test edge: for a hold search,
        # D moves back only at the end of the high phase (at the bracket's
        # passing end it would move while Q is still switching and kick the
        # reference it is judged by).
        run(f"{nominal:.12e}", "", "nom")
        run(f"{hi:.12e}", "", "h")
        self.sc.append(f'echo "M {key}vh $&{key}ok"')
        run(f"{lo:.12e}", "", "l")
        self.sc.append(f'echo "M {key}vl $&{key}ok"')
        self.sc += [f'set {key}lo = "{lo:.12e}"', f'set {key}hi = "{hi:.12e}"', f"repeat {SEARCH_STEPS}"]
        run(f"(${key}lo + ${key}hi) / 2", "  ", "s")
        self.sc += [f"  if {key}ok", f'    set {key}hi = "${key}xv"', "  else", f'    set {key}lo = "${key}xv"',
                    "  end", "end", f'echo "M {key}lo ${key}lo"', f'echo "M {key}hi ${key}hi"']
        self.names += [f"{key}vh", f"{key}vl", f"{key}lo", f"{key}hi"]
        return {"key": key, "kind": kind, "q_new": q_new, "clk_slew": clk_slew, "d_slew": d_slew,
                "load": load, "bracket": [lo, hi]}

    # -- leakage states
    def leakage_run(self, state: dict[str, int]) -> str:
        """Reach (CLK, D, Q) with slow edges: D = Q captured by a rising edge,
        CLK back low if the state says so, then D moved to its value (while CLK
        is high the master holds; while it is low the slave does), held
        LEAK_HOLD_S. The currents are read at the end and at half the hold."""
        v, h = self.v, self.half
        key = "k" + "".join(str(state[p]) for p in (self.clk, self.d, self.q))
        t1 = self.edge_before + h
        e = LEAK_EDGE_S
        cpts = [(0.0, 0.0), (t1, 0.0), (t1 + e, v)]
        if not state[self.clk]:
            cpts += [(t1 + h, v), (t1 + h + e, 0.0)]
        td = t1 + (h / 2 if state[self.clk] else 1.5 * h)
        dq, dd = state[self.q] * v, state[self.d] * v
        dpts = [(0.0, dq), (td, dq), (td + e, dd)]
        tstop = t1 + 2 * h + LEAK_HOLD_S
        text = lambda pts: " ".join(f"{t:.12e} {x:.6g}" for t, x in pts)
        self.sc += [f"alter @vclk[pwl] = [ {text(cpts)} ]", f"alter @vd[pwl] = [ {text(dpts)} ]",
                    f"alter @cq[capacitance] = {ch.C_MIN:.6e}",
                    f"tran {tstop / 1000:.4e} {tstop:.6e}"]
        for tag, at in (("e", tstop * (1 - 1e-6)), ("m", t1 + 2 * h + LEAK_HOLD_S / 2)):
            for src in ("vp", "vclk", "vd"):
                self.meas(f"{key}{tag}{src}", f"find i({src}) at={at:.6e}")
        self.meas(f"{key}q", f"find v(q) at={tstop * (1 - 1e-6):.6e}")
        return key

    def take(self) -> tuple[list[str], list[str]]:
        """The script and measure names written so far (one process's part); starts afresh."""
        part = (self.sc, self.names)
        self.sc, self.names = [], []
        return part

    def deck(self, includes: list[str], script: list[str], title: str) -> str:
        v = self.v
        nodes = {"VPWR": "p", "VPB": "p", "VGND": "n", "VNB": "n", self.clk: "clk", self.d: "d", self.q: "q"}
        unknown = [x for x in self.nl.pins if x not in nodes]
        if unknown:
            raise DistemError(f"{self.nl.source}: port(s) {', '.join(unknown)} of {self.nl.subckt} are not "
                              "supplies, the clock, the data input or the output")
        return "\n".join([
            f"* distem.seqchar: {self.cell.name} at {self.corner.name}, {title}, generated",
            *includes, spice.model_lines(self.corner).rstrip(),
            f"vp p 0 {v}", "vn n 0 0", "vclk clk 0 pwl(0 0 1 0)", "vd d 0 pwl(0 0 1 0)",
            "x1 " + " ".join(nodes[x] for x in self.nl.pins) + f" {self.nl.subckt}",
            f"cq q 0 {ch.C_MIN:.6e}",
            ".control", *script, ".endc", ".end", ""])


# ---------------------------------------------------------------- assemble

def _energy(m: dict, key: str, w: str, win: tuple[float, float], v: float) -> dict[str, float]:
    """Charges over a window, the end state's leakage removed: VPWR delivered,
    VGND sunk, into CLK and into D; and the window's energy V (Qp + Qn) / 2."""
    a, b = win
    q = {t: m[f"{key}{w}{t}"] - m[f"{key}{w}{t}e"] * (b - a) for t in ("p", "n", "c", "i")}
    qp, qn, qc, qd = -q["p"], q["n"], -q["c"], -q["i"]
    return {"qp": qp, "qn": qn, "qclk": qc, "qd": qd, "e": v * (qp + qn) / 2}


def characterize(cell: Cell, corner: Corner | str, nl: ch.Netlist | None = None,
                 out: Path | None = None, folder: Path | None = None) -> dict:
    """Measure flop `cell` at `corner`; write build/<cell>/lib/<corner>.json (or `out`)."""
    if cell.kind != "flop":
        raise DistemError(f"{cell.name} is {cell.kind}, not a flop: distem.characterize measures it")
    corner = get_corner(corner) if isinstance(corner, str) else corner
    run = Run.of(cell)
    nl = nl or ch.extracted(run)
    folder = folder or (run.sub("lib") / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    out = out or (run.sub("lib") / f"{corner.name}.json")
    start = time.monotonic()
    drv_cell = registry()[ch.DRIVER]
    drv = ch.extracted(Run.of(drv_cell))
    pr = probe(nl, cell, corner, folder, drv, drv_cell)
    idx = choose_indices(pr)
    mn = Main(nl, cell, corner, pr["shapes"], idx)
    v = corner.vdd
    # Three processes a corner, each one ngspice load and about a third of the
    # runs: the clk-to-Q and energy runs with the pulse-width searches (the
    # leakage states last, gmin lowered), the setup searches, the hold searches.
    parts = {}
    c_search = idx["loads"][CONSTRAINT_LOAD_INDEX] * 1e-12
    searches = {}
    grid = [[mn.clk_to_q_run(i, j) for j in range(ch.N_LOAD)] for i in range(ch.N_SLEW)]
    mpw_slew = idx["slews"][MPW_SLEW_INDEX] * 1e-9
    for kind in ("mpw_high", "mpw_low"):
        for q_new in (1, 0):
            searches[(kind, q_new)] = mn.search(f"{kind[4]}w{q_new}", kind, q_new, mpw_slew, mpw_slew, c_search)
    mn.sc.append(f"option gmin={spice.GMIN_STATIC:g}")
    leak_keys = [(st, mn.leakage_run(st)) for st in
                 ({cell.clock: c_, mn.d: d_, mn.q: q_} for c_, d_, q_ in itertools.product((0, 1), repeat=3))]
    parts["clk_to_q"] = mn.take()
    cslews = [idx["slews"][i] for i in CONSTRAINT_CLK_SLEW_INDEX]
    dslews = [idx["slews"][i] for i in CONSTRAINT_D_SLEW_INDEX]
    for kind in ("setup", "hold"):
        for q_new, de in ((1, "rise"), (0, "fall")):
            for a, cs in enumerate(cslews):
                for b, ds in enumerate(dslews):
                    # hold_rising's rise_constraint is the D rise that must wait: the captured value is 0
                    qn = q_new if kind == "setup" else 1 - q_new
                    searches[(kind, de, a, b)] = mn.search(f"{kind[0]}{de[0]}{a}{b}", kind, qn,
                                                           cs * 1e-9, ds * 1e-9, c_search)
        parts[kind] = mn.take()
    includes = ch.include_lines([nl], folder)

    def one(name: str) -> dict[str, float]:
        script, names = parts[name]
        deck = folder / f"{name}.spice"
        deck.write_text(mn.deck(includes, script, name))
        return _echoed(spice.run(deck, log=folder / f"{name}.log"), names, deck)

    m: dict[str, float] = {}
    with spice.pool(max_workers=len(parts)) as pool:
        for got in pool.map(one, sorted(parts)):
            m.update(got)
    return _assemble(cell, corner, nl, drv, pr, idx, mn, grid, searches, leak_keys, m, out, start)


def _echoed(out: str, names: list[str], deck: Path) -> dict[str, float]:
    from .liberty.verify import parse_output
    return parse_output(out, names, [], deck)[0]


def _rail(vq: float, want: int, v: float) -> bool:
    """Q within RAIL_FRACTION x VDD of the rail it must be at."""
    return abs(vq - want * v) <= RAIL_FRACTION * v


def leak_settled(end: float, half: float) -> bool:
    """A state's leakage at the hold's end within LEAK_SETTLE_REL of its value at half the hold."""
    return abs(end - half) <= LEAK_SETTLE_REL * abs(end)


def _assemble(cell, corner, nl, drv, pr, idx, mn, grid, searches, leak_keys, m, out, start) -> dict:
    v = corner.vdd
    ns, pj = 1e9, 1e12
    nsl, nld = ch.N_SLEW, ch.N_LOAD
    tab = {t: [[0.0] * nld for _ in range(nsl)] for t in
           ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    clk_rise_e = [0.0] * nsl
    clk_fall_e = [0.0] * nsl
    d_e = {("low", "rise"): [0.0] * nsl, ("low", "fall"): [0.0] * nsl,
           ("high", "rise"): [0.0] * nsl, ("high", "fall"): [0.0] * nsl}
    for i in range(nsl):
        for j in range(nld):
            r = grid[i][j]
            key, c = r["key"], r["load"]
            for k, want in r["q_end"].items():
                got = m[f"{key}q{k}"]
                if not _rail(got, want, v):
                    raise DistemError(f"{cell.name} {corner.name}: clk-to-Q run slew {i} load {j}: Q after edge "
                                      f"{k} is {got:.4f} V, not {want}: the window is too short or the cell fails")
            en = {w: _energy(m, key, w, win, v) for w, win in r["windows"].items()}
            still_r = (en[f"r{Q_STILL_EDGES[0]}"]["e"] + en[f"r{Q_STILL_EDGES[1]}"]["e"]) / 2
            tab["cell_rise"][i][j] = m[f"{key}dr"] * ns
            tab["cell_fall"][i][j] = m[f"{key}df"] * ns
            tab["rise_transition"][i][j] = m[f"{key}tr"] * ns
            tab["fall_transition"][i][j] = m[f"{key}tf"] * ns
            half_cv2 = c * v * v / 2
            tab["rise_power"][i][j] = (en[f"r{Q_RISE_EDGE}"]["e"] - still_r - half_cv2) * pj
            tab["fall_power"][i][j] = (en[f"r{Q_FALL_EDGE}"]["e"] - still_r - half_cv2) * pj
            if j == 0:
                clk_rise_e[i] = still_r * pj
                falls = [en[f"f{k}"]["e"] for k in CLK_FALL_STILL_EDGES]
                clk_fall_e[i] = sum(falls) / len(falls) * pj
                for ph_e in d_e:
                    d_e[ph_e][i] = en[f"d{ph_e[0]}{ph_e[1]}"]["e"] * pj
    constraints = {}
    search_rec = []
    for key, sr in searches.items():
        k = sr["key"]
        if m[f"{k}vh"] != 1:
            raise DistemError(f"{cell.name} {corner.name}: search {key}: the passing end of the bracket "
                              f"({sr['bracket'][1] * ns:.4g} ns) fails the criterion")
        lo_ok = m[f"{k}vl"] == 1
        val = sr["bracket"][0] if lo_ok else m[f"{k}hi"]
        search_rec.append({"search": "/".join(str(x) for x in key), "bracket_ns": [b * ns for b in sr["bracket"]],
                           "final_ns": [m[f"{k}lo"] * ns, m[f"{k}hi"] * ns], "failing_end_passes": lo_ok,
                           "nominal_clk_to_q_ns": m[f"{k}nom"] * ns, "value_ns": val * ns})
        constraints[key] = val * ns
    cidx = [idx["slews"][i] for i in CONSTRAINT_CLK_SLEW_INDEX]
    didx = [idx["slews"][i] for i in CONSTRAINT_D_SLEW_INDEX]
    cons = []
    for kind in ("setup", "hold"):
        g = {"pin": mn.d, "related_pin": cell.clock, "timing_type": f"{kind}_rising",
             "index_1": cidx, "index_2": didx}
        for de in ("rise", "fall"):
            g[f"{de}_constraint"] = [[constraints[(kind, de, a, b)] for b in range(len(didx))]
                                     for a in range(len(cidx))]
        cons.append(g)
    mpw_h = max(constraints[("mpw_high", q)] for q in (0, 1))
    mpw_l = max(constraints[("mpw_low", q)] for q in (0, 1))
    leak = []
    for st, key in leak_keys:
        if not _rail(m[f"{key}q"], st[mn.q], v):
            raise DistemError(f"{cell.name} {corner.name}: leakage state {st} not reached (Q {m[f'{key}q']:.4f} V)")
        vals = {}
        for tag in ("e", "m"):
            vals[tag] = (-m[f"{key}{tag}vp"] * v - m[f"{key}{tag}vclk"] * v * st[cell.clock]
                         - m[f"{key}{tag}vd"] * v * st[mn.d])
        if not leak_settled(vals["e"], vals["m"]):
            raise DistemError(f"{cell.name} {corner.name}: leakage in state {st} still moves over the hold "
                              f"({vals['m'] * 1e9:.4g} -> {vals['e'] * 1e9:.4g} nW)")
        when = "&".join(p if st[p] else f"!{p}" for p in (cell.clock, mn.d, mn.q))
        leak.append({"when": when, "value": vals["e"] * 1e9})
    pins = {}
    for pin in (cell.clock, mn.d):
        rc, fc = pr["pincap"][pin]["rise"] * 1e12, pr["pincap"][pin]["fall"] * 1e12
        pins[pin] = {"direction": "input", "rise_capacitance": rc, "fall_capacitance": fc,
                     "capacitance": (rc + fc) / 2, "max_transition": max(idx["slews"])}
    pins[cell.clock].update({"clock": True, "min_pulse_width_high": mpw_h, "min_pulse_width_low": mpw_l})
    pins[mn.q] = {"direction": "output", "function": cell.functions[mn.q], "max_capacitance": max(idx["loads"])}
    arc = {"pin": mn.q, "related_pin": cell.clock, "timing_type": "rising_edge", "timing_sense": "non_unate",
           "index_1": idx["slews"], "index_2": idx["loads"], **tab}
    input_power = [{"pin": cell.clock, "when": None, "index_1": idx["slews"],
                    "rise_power": clk_rise_e, "fall_power": clk_fall_e}]
    for ph, when in (("low", f"!{cell.clock}"), ("high", cell.clock)):
        input_power.append({"pin": mn.d, "when": when, "index_1": idx["slews"],
                            "rise_power": d_e[(ph, "rise")], "fall_power": d_e[(ph, "fall")]})
    data = {
        "cell": cell.name, "corner": corner.name, "model": corner.model, "kind": "flop",
        "vdd": corner.vdd, "temp": corner.temp, "netlist": nl.source,
        "units": {"time": "ns", "capacitance": "pF", "energy": "pJ", "leakage": "nW"},
        "thresholds": {"slew_lower": ch.SLEW_LO_PCT, "slew_upper": ch.SLEW_HI_PCT,
                       "input": ch.DELAY_PCT, "output": ch.DELAY_PCT},
        "input_waveform": {"driver": drv.source, "chain_cap_pF": ch.CHAIN_CAP * 1e12,
                           "shape_loads_pF": [x * 1e12 for x in ch.SHAPE_LOADS], "shapes": pr["shapes"]},
        "ff": dict(cell.ff),
        "pins": pins, "arcs": [arc], "constraints": cons, "input_power": input_power,
        "leakage": leak, "leakage_gmin": spice.GMIN_STATIC,
        "cell_leakage_power": sum(x["value"] for x in leak) / len(leak),
        "criterion": {"pushout": PUSHOUT, "rail_fraction": RAIL_FRACTION, "search_steps": SEARCH_STEPS,
                      "search_load_pF": idx["loads"][CONSTRAINT_LOAD_INDEX],
                      "mpw_clk_slew_ns": idx["slews"][MPW_SLEW_INDEX], "leak_hold_ms": LEAK_HOLD_S * 1e3},
        "searches": search_rec,
        "probe": {k: idx[k] for k in ("own_slew_fast_ns", "own_slew_slow_ns", "delay_max_est_ns")},
        "half_period_ns": mn.half * ns,
        "runtime_s": round(time.monotonic() - start, 1),
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return data
