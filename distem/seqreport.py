"""The flop report's bench: a library flop beside its kit peer, run the same way.

A bench of its own (not the characteriser's decks): one ngspice process per
cell and corner, a `.control` script that `alter`s the sources and reruns
`tran`, the bisections inside the process with a fixed count of steps.

The circuit, identical for our flop (build/<key>/pex, Magic with parasitic C)
and the kit's (distem.kitcells.extracted, its layout extracted by Magic with
parasitic C):

* CLK and D each driven through two of our extracted distem__inv_2 in a chain
  (distem.liberty.verify's pattern: an ideal source with 1 ns edges into the
  first, STAGE1_CAP on its output, the second drives the pin), powered from
  their own source so that their current is not the flop's; a 0 V source
  between the chain and the pin reads the pin's charge;
* Q carries LOAD_CAP_F plus FANOUT inputs of the kit's sky130_fd_sc_hd__inv_2
  (pre-layout, on their own supply) behind a 0 V source, as distem.bench;
* the flop's VPWR/VPB and VGND/VNB on sources of their own.

Clock period T, measured in the process: a calibration run (the toggle run
below at CAL_PERIOD_S of the corner's model section) gives Q's settling
after the CLK pin's 50 % (to within RAIL_FRACTION of the rail), and T =
SETTLE_PERIODS x the longer of its rise and fall; every later time is a
multiple of T. So each flop runs at a period of its own speed (at ss the
kit's dfxtp_1 settles 30 times slower than dff_1) and the bisections'
resolution is a fixed fraction of it. Cycle k: CLK low [kT, kT + T/2), high
[kT + T/2, (k+1)T) (source times; the pins lag by the chain's delay). Runs:

* toggle: D rises at 1.25T and falls at 2.25T (activity 1: D changes every
  cycle, a quarter period before the capturing edge). clk-to-Q rise (edge at
  1.5T) and fall (2.5T), 50 % of the CLK pin to 50 % of Q; slews 20-80 %;
  the effective load (LOAD_CAP_F + the fanout's charge over Q's 20-80 % swing
  / 0.6 VDD, as distem.bench); the pin charges (rise and fall capacitance of
  CLK and D); the energy per cycle: VPWR's charge x VDD over the two cycles
  [T, 3T] / 2, less the static current at each half's end times the half
  (dynamic energy: leakage and gmin current removed, as the Liberty's
  internal energies are);
* d0, d1: D held at 0 and at 1, the same clock: the energy per cycle with D
  constant (mean of the two);
* setup / hold, for D rising and D falling: D's edge x before (setup) or
  after (hold) the capturing CLK source edge at 1.5T; a run passes when Q
  makes the expected transition with a clk-to-Q at most PUSH_OUT over the
  toggle run's of the same Q edge, and Q is within RAIL_FRACTION of VDD of
  the expected rail at the cycle's end (2.5T: a missed capture fails).
  Bisection on x: the bracket's two ends checked first (pass and fail),
  then BISECT_STEPS halvings. The figure is the pin-to-pin offset (D pin 50 %
  to CLK pin 50 %) of the last passing run. Setup for D rising: Q old 0,
  D 0 -> 1 before the edge, Q must rise; hold for D rising: Q old 1, D 1 -> 0
  at 1.25T, captured 0, D 0 -> 1 after the edge, Q must fall and stay 0;
* leakage: the 8 (CLK, D, Q) states, each written by a clock edge, then held
  LEAK_HOLD_PERIODS x T with gmin at spice.GMIN_STATIC (slower source edges
  LEAK_EDGE: with gmin lowered the 1 ns ones do not converge); the power the
  flop's VPWR and the pins held high deliver at the end; staticness checked
  against the same at 3/4 of the hold (within LEAK_STATIC).

Python replays every bisection from the echoed figures with `passes` (the
criterion's one definition) and refuses a record whose steps disagree.
"""
from __future__ import annotations

import json
import math
import re
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from . import bench, kitcells, paths, spice
from .artifacts import Run
from .cells import Cell, registry
from .characterize import DRIVER
from .corners import Corner, all_corners, corner as get_corner
from .errors import DistemError
from .liberty.verify import Script, _inst, _sub, parse_output

LOAD_CAP_F = bench.LOAD_CAP_F     # wire load on Q, as the gate bench
FANOUT = bench.FANOUT             # kit inv_2 inputs on Q, as the gate bench
FANOUT_CELL = bench.FANOUT_CELL
STAGE1_CAP = 2e-15                # load of each driver chain's first stage, F
SRC_EDGE = 1e-9                   # the ideal sources' edges into the first stage, s
PUSH_OUT = 0.10                   # setup/hold criterion: clk-to-Q at most 10 % over the reference
RAIL_FRACTION = 0.10              # Q right: within 10 % of VDD of the expected rail
SLEW_LO, SLEW_HI, MID = 0.2, 0.8, 0.5
BISECT_STEPS = 14                 # halvings after the bracket check (resolution T x 0.325 / 2^14)
# x brackets, fractions of T, (failing end, passing end): the D edge stays inside
# the low phase before the edge and well clear of the cycle's end after it.
BRACKET = {"setup": (-0.125, 0.2), "hold": (-0.2, 0.125)}
STEPS_PER_PERIOD = 200            # max time step T / this
# The period is measured in the process: a calibration toggle run at CAL_PERIOD_S
# (per model section) gives Q's settling after the CLK pin's 50 % (to within
# RAIL_FRACTION of the rail), and T = SETTLE_PERIODS x the longer of rise and fall.
# CAL_PERIOD_S holds the slowest flop benched with margin; measured settling at
# 0.5 V, 25 C: distem__dff_1 0.54 us tt, 2.5 us ss; the kit's dfxtp_1 72 us at ss.
CAL_PERIOD_S = {"tt": 400e-6, "ss": 2e-3, "ff": 100e-6}
SETTLE_PERIODS = 10.0
SETTLE_FRACTION = 0.125           # Q must settle within T/8 of the CLK pin's 50 % at T (T/4 is
                                  # the distance to the next D change)
LEAK_HOLD_PERIODS = 2000          # leakage: the state held this many periods (at 20 the kit's
                                  # dfxtp_1 at tt still fell 3-5 % over the last quarter)
LEAK_EDGE = 100e-9                # leakage runs' source edges
LEAK_STATIC = 0.02                # the held power at 3/4 and at the end agree within this
CONSTRAINTS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
STATES = [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]


# ---------------------------------------------------------------- the two flops

@dataclass(frozen=True)
class Flop:
    """One flop as benched: our cell or its kit peer."""
    label: str          # "ours" or "kit"
    name: str           # library name shown in the report
    netlist: Path       # extracted netlist with parasitic C
    subckt: str
    area_um2: float     # LEF SIZE
    extraction: str
    out_dir: Path       # records: <out_dir>/<corner>.json

    def record(self, corner: str) -> Path:
        return self.out_dir / f"{corner}.json"


EXTRACTION_OURS = "our GDS extracted by Magic, parasitic C"
EXTRACTION_KIT = "kit layout extracted by Magic, parasitic C"


def _require_flop(cell: Cell):
    if cell.kind != "flop":
        raise DistemError(f"{cell.name} is a {cell.kind} cell, not a flop: the flop report bench does not apply")
    if len(cell.data_inputs) != 1 or len(cell.outputs) != 1:
        raise DistemError(f"{cell.name}: the flop bench drives one data input and loads one output "
                          f"(has {', '.join(cell.data_inputs)} -> {', '.join(cell.outputs)})")


def ours(cell: Cell) -> Flop:
    from . import lef_check
    _require_flop(cell)
    run = Run.of(cell)
    lef = paths.LIB / f"{cell.name}.lef"
    if lef.is_file():
        w, h = lef_check.macro(lef, cell.name).size
    else:
        # not yet committed: the LEF this run writes
        if not run.lef.is_file():
            raise DistemError(f"{cell.name}: no LEF ({paths.portable(lef)} nor the run's); draw the cell first")
        w, h = lef_check.macro(run.lef, cell.name).size
    return Flop("ours", cell.name, run.pex_spice, cell.name, round(w * h, 6), EXTRACTION_OURS,
                run.sub("seqreport"))


def kit(cell: Cell, extract: bool = True) -> Flop:
    """The kit peer extracted by Magic (afresh unless `extract` is False and the
    extraction exists)."""
    _require_flop(cell)
    if not cell.kit_peer:
        raise DistemError(f"{cell.name} names no kit_peer in its cell.toml")
    w, h = kitcells.size(cell.kit_peer)
    net = paths.BUILD / "kit" / cell.kit_peer / "pex" / f"{cell.kit_peer}.spice"
    if extract or not net.is_file():
        net = kitcells.extracted(cell.kit_peer)
    return Flop("kit", cell.kit_peer, net, cell.kit_peer + kitcells.PEX_SUFFIX, round(w * h, 6),
                EXTRACTION_KIT, paths.run_dir("kit", cell.kit_peer, "seqreport"))


# ---------------------------------------------------------------- the criterion

def passes(tcq: float, ref: float, q_end: float, expected: int, vdd: float) -> bool:
    """One run of a setup or hold bisection passes: Q made its transition (a
    measured clk-to-Q, > 0) no more than PUSH_OUT later than the reference
    clk-to-Q of the same Q edge, and Q sits within RAIL_FRACTION x VDD of the
    expected rail at the end of the cycle."""
    if not (math.isfinite(tcq) and math.isfinite(ref) and math.isfinite(q_end)) or ref <= 0:
        return False
    return 0 < tcq <= (1 + PUSH_OUT) * ref and abs(q_end - expected * vdd) <= RAIL_FRACTION * vdd


def constraint_plan(kind: str, d_edge: str) -> dict:
    """D's old value a, its constrained edge to b, the value the edge must
    capture, and Q's edge (whose clk-to-Q is the reference)."""
    if kind not in ("setup", "hold") or d_edge not in ("rise", "fall"):
        raise DistemError(f"unknown constraint {kind} D {d_edge}")
    a, b = (0, 1) if d_edge == "rise" else (1, 0)
    captured = b if kind == "setup" else a
    q_edge = "rise" if captured == 1 else "fall"
    return {"a": a, "b": b, "captured": captured, "q_edge": q_edge}


def replay(steps: list[dict], lo: float, hi: float, ref: float, expected: int, vdd: float,
           where: str) -> dict:
    """Re-run one bisection from its echoed steps with `passes`: the bracket's
    passing end must pass, its failing end fail, every halving must sit at the
    midpoint of the interval the criterion leaves, and the step count must be
    BISECT_STEPS. Returns the last passing step (the figure) and the interval."""
    by = {s["step"]: s for s in steps}
    for end, want in (("hi", True), ("lo", False)):
        s = by.get(end)
        if s is None:
            raise DistemError(f"{where}: the bracket's {end} run is missing")
        got = passes(s["tcq"], ref, s["q_end"], expected, vdd)
        if got != want:
            raise DistemError(f"{where}: the bracket's {'passing' if want else 'failing'} end x = {s['x']:.4g} s "
                              f"{'fails' if want else 'passes'} (clk-to-Q {s['tcq']:.4g} s, Q {s['q_end']:.3f} V): "
                              "widen the bracket or lengthen the period")
    best = by["hi"]
    halvings = [s for s in steps if isinstance(s["step"], int)]
    if len(halvings) != BISECT_STEPS:
        raise DistemError(f"{where}: {len(halvings)} bisection steps recorded, {BISECT_STEPS} expected")
    tol = 1e-4 * abs(hi - lo)
    for s in sorted(halvings, key=lambda s: s["step"]):
        mid = (lo + hi) / 2
        if abs(s["x"] - mid) > tol:
            raise DistemError(f"{where}: step {s['step']} at x = {s['x']:.6g} s, the interval's midpoint is "
                              f"{mid:.6g} s")
        ok = passes(s["tcq"], ref, s["q_end"], expected, vdd)
        if bool(s["ok"]) != ok:
            raise DistemError(f"{where}: step {s['step']}: the deck judged {'pass' if s['ok'] else 'fail'}, "
                              f"the criterion {'pass' if ok else 'fail'}")
        if ok:
            hi, best = s["x"], s
        else:
            lo = s["x"]
    return {"x_pass_s": hi, "x_fail_s": lo, "offset_s": best["offset"], "tcq_s": best["tcq"]}


# ---------------------------------------------------------------- the deck

def _fanout_sub(folder: Path) -> tuple[Path, tuple[str, ...]]:
    """The kit's pre-layout inv_2 alone, copied from the kit's hd netlist."""
    kit_hd = paths.hd_ref() / "spice" / "sky130_fd_sc_hd.spice"
    text = kit_hd.read_text()
    m = re.search(rf"^\.subckt {FANOUT_CELL} .*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise DistemError(f"{kit_hd}: no .subckt {FANOUT_CELL}")
    out = folder / f"{FANOUT_CELL}.spice"
    out.write_text(f"* {FANOUT_CELL} from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice (pre-layout)\n"
                   + m.group(0) + "\n")
    return out, spice.subckt_pins(m.group(0), FANOUT_CELL)


def circuit(flop: Flop, cell: Cell, corner: Corner, folder: Path, vdd: float | None = None,
            title: str = "distem.seqreport", sources: str = "pulse") -> list[str]:
    """The deck's circuit lines (no analysis): drivers, the flop, its load.
    `vdd` (default the corner's) powers the flop, the drivers and the fanout;
    the CLK and D sources are `pulse` or `pwl` (the script alters them)."""
    if sources not in ("pulse", "pwl"):
        raise DistemError(f"source kind '{sources}' is not pulse or pwl")
    v = corner.vdd if vdd is None else vdd
    if not Path(flop.netlist).is_file():
        raise DistemError(f"{flop.name}: extracted netlist {flop.netlist} is missing (run the extraction first)")
    drv = registry()[DRIVER]
    dsub = _sub(Run.of(drv).pex_spice, drv.name, folder)
    dut = _sub(flop.netlist, flop.subckt, folder)
    fo_path, fo_pins = _fanout_sub(folder)
    clk, d, q = cell.clock, cell.data_inputs[0], cell.outputs[0]
    lines = [f"* {title}: {flop.name} at {corner.name}, VDD {v:g} V, generated",
             *sorted({f".include {s.path.name}" for s in (dut, dsub)}), f".include {fo_path.name}",
             spice.model_lines(corner).rstrip(),
             f"vdrv vdrv 0 {v:g}", f"vdp dp 0 {v:g}", "vdn dn 0 0", f"vload vload 0 {v:g}"]
    dconn = {"VPWR": "vdrv", "VPB": "vdrv", "VGND": "0", "VNB": "0"}
    conn = {"VPWR": "dp", "VPB": "dp", "VGND": "dn", "VNB": "dn", q: "q"}
    for pin, n in ((clk, "clk"), (d, "d")):
        src = f"pulse(0 0 0 {SRC_EDGE:g} {SRC_EDGE:g} 1 2)" if sources == "pulse" else "pwl(0 0 1 0)"
        lines += [f"vs_{n} s_{n} 0 {src}",
                  _inst(f"xd1_{n}", dsub, {**dconn, drv.inputs[0]: f"s_{n}", drv.outputs[0]: f"n1_{n}"}),
                  f"c1_{n} n1_{n} 0 {STAGE1_CAP:.3e}",
                  _inst(f"xd2_{n}", dsub, {**dconn, drv.inputs[0]: f"n1_{n}", drv.outputs[0]: f"d_{n}"}),
                  f"vam_{n} d_{n} pin_{n} 0"]
        conn[pin] = f"pin_{n}"
    lines.append(_inst("xdut", dut, conn))
    lines += [f"cload q 0 {LOAD_CAP_F:.3e}", "v_fo q fi 0"]
    for i in range(FANOUT):
        nodes = {"A": "fi", "Y": f"fo{i}", "VPWR": "vload", "VPB": "vload", "VGND": "0", "VNB": "0"}
        lines.append(f"xfo{i} {' '.join(nodes[p] for p in fo_pins)} {FANOUT_CELL}")
    return lines


def _pulse(v1: float, v2: float, td, pw, per, edge: float = SRC_EDGE) -> str:
    """Vector for `alter @v[pulse]`; times are numbers or control-language
    substitutions ($t_... of Times)."""
    def f(x):
        return x if isinstance(x, str) else f"{x:.6e}"
    return f"[ {v1:g} {v2:g} {f(td)} {edge:g} {edge:g} {f(pw)} {f(per)} ]"


class Times:
    """Multiples of the clock period as shell variables of the script: the
    period is measured inside the process (the calibration run), so every time
    after it is `$t_<n>`, set once the period is known."""

    def __init__(self):
        self.f: dict[float, str] = {}

    def __call__(self, f: float) -> str:
        if f not in self.f:
            self.f[f] = f"t_{len(self.f)}"
        return f"${self.f[f]}"

    def define(self) -> list[str]:
        out = []
        for f, name in self.f.items():
            out += [f"let tmp = {f!r} * $per", f'set {name} = "$&tmp"']
        return out


def _tran(t: Times, stop: float) -> str:
    """A run to `stop` x T, just past its last sample (a `find at=` the stop
    time itself fails), the step bounded by T / STEPS_PER_PERIOD."""
    return f"tran {t(0.1 / STEPS_PER_PERIOD)} {t(stop * (1 + 1e-4))} 0 {t(1 / STEPS_PER_PERIOD)}"


def script(v: float, t_cal: float) -> tuple[Script, list[str], dict]:
    """The .control script: the calibration run (toggle at `t_cal`, which sets
    the period T = SETTLE_PERIODS x Q's longest settling), then at T the
    toggle and D-constant runs, the four bisections and the leakage states.
    Returns the script, the bisection keys, and the plan."""
    sc = Script()
    mid, lo, hi = v * MID, v * SLEW_LO, v * SLEW_HI
    # -- calibration: the toggle run at t_cal; Q's settling (CLK pin 50 % to Q
    # within RAIL_FRACTION of its rail) after the rising and the falling capture
    cal_tran = (f"tran {t_cal / STEPS_PER_PERIOD / 10:.4e} {3 * t_cal * (1 + 1e-4):.6e} 0 "
                f"{t_cal / STEPS_PER_PERIOD:.4e}")
    sc.lines += [f"alter @vs_clk[pulse] = {_pulse(0, v, t_cal / 2, t_cal / 2 - SRC_EDGE, t_cal)}",
                 f"alter @vs_d[pulse] = {_pulse(0, v, 1.25 * t_cal, t_cal - SRC_EDGE, 2 * t_cal)}", cal_tran]
    for e, t_clk in (("rise", 1.5 * t_cal), ("fall", 2.5 * t_cal)):
        td = t_clk - 0.25 * t_cal
        sc.lines.append(f"let cal_{e} = -1")
        sc.meas(f"cal_{e}", f"trig v(pin_clk) val={mid:g} td={td:.6e} rise=1 targ v(q) "
                f"val={(1 - RAIL_FRACTION) * v if e == 'rise' else RAIL_FRACTION * v:g} td={td:.6e} {e}=1")
    sc.lines += ["let per = " + f"{t_cal:.6e}",
                 "if (cal_rise gt 0) and (cal_fall gt 0)",
                 f"let per = {SETTLE_PERIODS:g} * ((cal_rise gt cal_fall) * cal_rise + (cal_rise le cal_fall) * cal_fall)",
                 "end", 'echo "M period $&per"', 'set per = "$&per"', "destroy all"]
    sc.names.append("period")
    t = Times()
    main: list[str] = []
    sc_main = Script()
    # -- toggle: D rises at 1.25T, falls at 2.25T, period 2T
    sc_main.lines += [f"alter @vs_clk[pulse] = {_pulse(0, v, t(0.5), t(0.5), t(1))}",
                      f"alter @vs_d[pulse] = {_pulse(0, v, t(1.25), t(1), t(2))}", _tran(t, 3)]
    for e, f_clk, f_d in (("rise", 1.5, 1.25), ("fall", 2.5, 2.25)):
        td = t(f_clk - 0.25)
        sc_main.meas(f"tcq_{e}", f"trig v(pin_clk) val={mid:g} td={td} rise=1 targ v(q) val={mid:g} td={td} {e}=1")
        a, b = (lo, hi) if e == "rise" else (hi, lo)
        sc_main.meas(f"q{e}_a", f"when v(q)={a:g} td={td} {e}=1")
        sc_main.meas(f"q{e}_b", f"when v(q)={b:g} td={td} {e}=1")
        sc_main.meas(f"q{e}_settle", f"when v(q)={(1 - RAIL_FRACTION) * v if e == 'rise' else RAIL_FRACTION * v:g} "
                     f"td={td} {e}=1")
        sc_main.meas(f"clk{e}_50", f"when v(pin_clk)={mid:g} td={td} rise=1")
        sc_main.meas(f"qfo_{e}", f"integ i(v_fo) from=$&q{e}_a to=$&q{e}_b")
        sc_main.meas(f"qfo_full_{e}", f"integ i(v_fo) from={t(f_clk)} to={t(f_clk + 0.5)}")
        # D's slew and charge over a window holding its edge alone
        sc_main.meas(f"d{e}_slew", f"trig v(pin_d) val={a:g} td={t(f_d - 0.25)} {e}=1 "
                     f"targ v(pin_d) val={b:g} td={t(f_d - 0.25)} {e}=1")
        sc_main.meas(f"qd_{e}", f"integ i(vam_d) from={t(f_d)} to={t(f_d + 0.25)}")
    for e, f0 in (("rise", 1.5), ("fall", 2.0)):
        a, b = (lo, hi) if e == "rise" else (hi, lo)
        sc_main.meas(f"clk{e}_slew", f"trig v(pin_clk) val={a:g} td={t(f0 - 0.25)} {e}=1 "
                     f"targ v(pin_clk) val={b:g} td={t(f0 - 0.25)} {e}=1")
        sc_main.meas(f"qclk_{e}", f"integ i(vam_clk) from={t(f0)} to={t(f0 + 0.5)}")
    _energy(sc_main, "tog", t)
    for f in (1.5, 2.5, 3.0):
        sc_main.meas(f"tog_q{int(f * 10)}", f"find v(q) at={t(f)}")
    sc_main.lines += ['set ref_rise = "$&tcq_rise"', 'set ref_fall = "$&tcq_fall"', "destroy all"]
    # -- D constant at 0 and at 1
    for dv in (0, 1):
        sc_main.lines += [f"alter @vs_d[pulse] = {_pulse(dv * v, dv * v, t(1), t(1), t(2))}", _tran(t, 3)]
        _energy(sc_main, f"d{dv}", t)
        for f in (1.5, 2.5, 3.0):
            sc_main.meas(f"d{dv}_q{int(f * 10)}", f"find v(q) at={t(f)}")
        sc_main.lines.append("destroy all")
    # -- setup and hold bisections
    keys = []
    for kind, d_edge in CONSTRAINTS:
        k = f"{kind}_{d_edge}"
        keys.append(k)
        _bisection(sc_main, k, kind, d_edge, v, t)
    # -- leakage: 8 states at lowered gmin, slower source edges
    sc_main.lines.append(f"option gmin={spice.GMIN_STATIC:g}")
    n = LEAK_HOLD_PERIODS
    ltran = f"tran {t(n / 5000)} {t(n * (1 + 1e-4))} 0 {t(n / 50)}"
    for c, dv, qv in STATES:
        k = f"leak{c}{dv}{qv}"
        # Q written at T/2 (D = q), CLK back low at T when c = 0; D to d at 1.25T
        clk = _pulse(0, v, t(0.5), t(0.5) if c == 0 else t(10 * n), t(20 * n), LEAK_EDGE)
        dsrc = _pulse(qv * v, dv * v, t(1.25), t(10 * n), t(20 * n), LEAK_EDGE)
        sc_main.lines += [f"alter @vs_clk[pulse] = {clk}", f"alter @vs_d[pulse] = {dsrc}", ltran]
        for tag, f in (("a", 0.75 * n), ("b", n)):
            for src in ("vdp", "vam_clk", "vam_d"):
                sc_main.meas(f"{k}_{src}_{tag}", f"find i({src}) at={t(f)}")
        sc_main.meas(f"{k}_q", f"find v(q) at={t(n)}")
        sc_main.lines.append("destroy all")
    sc.lines += t.define() + sc_main.lines
    sc.names += sc_main.names
    return sc, keys, {"t_cal_s": t_cal, "leak_hold_periods": n}


def _energy(sc: Script, k: str, t: Times):
    """VPWR's charge over [T, 3T] and its current near the end of each half
    (a hundredth of T before the next source edge: at the edge itself the
    chain's coupling already moves it, 4 nA on the kit's dfxtp_1 at tt)."""
    sc.meas(f"{k}_qvpwr", f"integ i(vdp) from={t(1)} to={t(3)}")
    for j, f in enumerate((1.49, 1.99, 2.49, 2.99)):
        sc.meas(f"{k}_istat{j}", f"find i(vdp) at={t(f)}")


def _bisection(sc: Script, k: str, kind: str, d_edge: str, v: float, t: Times):
    p = constraint_plan(kind, d_edge)
    a, b = p["a"] * v, p["b"] * v
    mid = v * MID
    f_fail, f_pass = BRACKET[kind]
    ref = f"$ref_{p['q_edge']}"
    dr = d_edge
    lines = [f"let tmp = {f_fail!r} * $per", f'set {k}_lo = "$&tmp"',
             f"let tmp = {f_pass!r} * $per", f'set {k}_hi = "$&tmp"']

    def one(step: str, x: str) -> list[str]:
        # x: a control-language expression for the offset
        out = [f"let xx = {x}"]
        if kind == "setup":
            # D a -> b at 1.5T - x, held to the run's end
            out += [f"let tdd = {t(1.5)} - xx",
                    f"alter @vs_d[pulse] = {_pulse(a, b, '$&tdd', t(10), t(20))}"]
        else:
            # D b until 1.25T (captured at T/2: Q old = b), then a, back to b at 1.5T + x
            out += [f"let pw = {t(0.25)} - {SRC_EDGE:g} + xx",
                    f"alter @vs_d[pulse] = {_pulse(b, a, t(1.25), '$&pw', t(20))}"]
        out += [_tran(t, 2.5), "let tcq = -1", "let off = -1e9",
                f"meas tran tcq trig v(pin_clk) val={mid:g} td={t(1.25)} rise=1 "
                f"targ v(q) val={mid:g} td={t(1.25)} {p['q_edge']}=1"]
        if kind == "setup":
            out.append(f"meas tran off trig v(pin_d) val={mid:g} td={t(1)} {dr}=1 "
                       f"targ v(pin_clk) val={mid:g} td={t(1.25)} rise=1")
        else:
            out.append(f"meas tran off trig v(pin_clk) val={mid:g} td={t(1.25)} rise=1 "
                       f"targ v(pin_d) val={mid:g} td={t(1.25)} {dr}=1")
        out += [f"meas tran qe find v(q) at={t(2.5)}",
                f"let ok = (tcq gt 0) and (tcq le {1 + PUSH_OUT:g} * {ref}) and "
                f"(abs(qe - {p['captured'] * v:g}) le {RAIL_FRACTION * v:g})",
                f'echo "B {k} {step} $&xx $&tcq $&off $&qe $&ok"']
        return out

    lines += one("hi", f"${k}_hi") + ["destroy all"] + one("lo", f"${k}_lo") + ["destroy all"]
    # the halvings: the step count and the interval live on as shell variables
    # (`destroy all` after each run drops the vectors)
    lines += ["set nstep = 0", f"repeat {BISECT_STEPS}"]
    lines += one("$nstep", f"(${k}_lo + ${k}_hi) / 2")
    lines += ["if ok", f'set {k}_hi = "$&xx"', "else", f'set {k}_lo = "$&xx"', "end",
              "let nn = $nstep + 1", 'set nstep = "$&nn"', "destroy all", "end"]
    sc.lines += lines


_B = re.compile(r"^B (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


def parse_bisections(out: str, keys: list[str], deck: Path) -> dict[str, list[dict]]:
    """The echoed steps of every bisection: key -> [{step, x, tcq, offset, q_end, ok}]."""
    got: dict[str, list[dict]] = {k: [] for k in keys}
    for m in _B.finditer(out):
        k, step = m.group(1), m.group(2)
        if k not in got:
            continue
        try:
            vals = [float(m.group(i)) for i in range(3, 8)]
        except ValueError:
            raise DistemError(f"{deck}: bisection {k} step {step}: a figure is not a number: {m.group(0)}")
        got[k].append({"step": step if step in ("hi", "lo") else int(float(step)), "x": vals[0],
                       "tcq": vals[1], "offset": vals[2], "q_end": vals[3], "ok": bool(round(vals[4]))})
    missing = [k for k, s in got.items() if len(s) != BISECT_STEPS + 2]
    if missing:
        raise DistemError(f"{deck}: bisection(s) {', '.join(missing)} did not echo "
                          f"{BISECT_STEPS + 2} runs each")
    return got


# ---------------------------------------------------------------- one process

def cal_period(corner: Corner) -> float:
    if corner.model not in CAL_PERIOD_S:
        raise DistemError(f"corner {corner.name}: no calibration period for model section '{corner.model}' "
                          f"(known: {', '.join(CAL_PERIOD_S)})")
    return CAL_PERIOD_S[corner.model]


def measure(cell: Cell, corner: Corner | str, flop: Flop | None = None, out: Path | None = None) -> dict:
    """Run the bench on `flop` (default our cell) at `corner`, one ngspice
    process; write and return its record."""
    corner = get_corner(corner) if isinstance(corner, str) else corner
    flop = flop or ours(cell)
    folder = flop.out_dir / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    v = corner.vdd
    lines = circuit(flop, cell, corner, folder)
    sc, keys, plan = script(v, cal_period(corner))
    deck = folder / "seqreport.spice"
    deck.write_text("\n".join(lines + [".control", *sc.lines, "quit", ".endc", ".end", ""]))
    t0 = time.monotonic()
    text = spice.run(deck, log=folder / "seqreport.log")
    wall = time.monotonic() - t0
    m, _ = parse_output(text, sc.names, [], deck)
    steps = parse_bisections(text, keys, deck)
    try:
        rec = analyse(m, steps, v, plan)
    except DistemError as exc:
        raise DistemError(f"{flop.name} at {corner.name} ({paths.portable(deck)}): {exc}") from None
    rec.update({"cell": flop.name, "label": flop.label, "corner": corner.name, "model": corner.model,
                "vdd": v, "temp": corner.temp, "netlist": paths.portable(flop.netlist),
                "extraction": flop.extraction, "area_um2": flop.area_um2, "driver": DRIVER,
                "models": "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (continuous)",
                "load": f"{LOAD_CAP_F * 1e15:g} fF + {FANOUT} x {FANOUT_CELL} input (pre-layout kit netlist)",
                "cost": {"ngspice_processes": 1, "transients": text.count("No. of Data Rows"),
                         "wall_s": round(wall, 2)}})
    (out or flop.record(corner.name)).write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    return rec


def analyse(m: dict, steps: dict[str, list[dict]], v: float, plan: dict) -> dict:
    """The record's figures from the echoed measures (pure Python: the tests
    feed it recorded measurements)."""
    ns, fj = 1e9, 1e15
    if not (m["cal_rise"] > 0 and m["cal_fall"] > 0):
        raise DistemError(f"calibration run at {plan['t_cal_s']:.3e} s: Q did not settle after both "
                          f"captures (CLK to Q within {RAIL_FRACTION:.0%} of the rail: {m['cal_rise']:.4g} / "
                          f"{m['cal_fall']:.4g} s); lengthen CAL_PERIOD_S")
    T = m["period"]
    if T > plan["t_cal_s"] / 2:
        raise DistemError(f"the measured period {T:.3e} s exceeds half the calibration period "
                          f"{plan['t_cal_s']:.3e} s; lengthen CAL_PERIOD_S")
    # the runs' Q levels: each must sit at its rail
    want = {"tog": (0, 1, 0), "d0": (0, 0, 0), "d1": (1, 1, 1)}
    for run, levels in want.items():
        for t, q in zip((15, 25, 30), levels):
            got = m[f"{run}_q{t}"]
            if abs(got - q * v) > RAIL_FRACTION * v:
                raise DistemError(f"{run} run: Q = {got:.3f} V at {t / 10:g} T, expected {q} "
                                  "(the flop does not capture at this period)")
    rec: dict = {"period_s": T, "push_out": PUSH_OUT, "rail_fraction": RAIL_FRACTION,
                 "bisect_steps": BISECT_STEPS, "thresholds": {"delay": "50%-50%", "slew": "20%-80%"}}
    tcq = {e: m[f"tcq_{e}"] for e in ("rise", "fall")}
    rec["clk_to_q_ns"] = {e: x * ns for e, x in tcq.items()}
    settle = {e: m[f"q{e}_settle"] - m[f"clk{e}_50"] for e in ("rise", "fall")}
    rec["q_settle_ns"] = {e: x * ns for e, x in settle.items()}
    if max(settle.values()) > SETTLE_FRACTION * T:
        raise DistemError(f"Q settles {max(settle.values()):.3e} s after the CLK pin's 50 %, more than "
                          f"{SETTLE_FRACTION:g} T = {SETTLE_FRACTION * T:.3e} s: raise SETTLE_PERIODS")
    rec["q_slew_ns"] = {e: abs(m[f"q{e}_b"] - m[f"q{e}_a"]) * ns for e in ("rise", "fall")}
    rec["clk_slew_ns"] = {e: m[f"clk{e}_slew"] * ns for e in ("rise", "fall")}
    rec["d_slew_ns"] = {e: m[f"d{e}_slew"] * ns for e in ("rise", "fall")}
    rec["load_pf"] = {e: (LOAD_CAP_F + abs(m[f"qfo_{e}"]) / ((SLEW_HI - SLEW_LO) * v)) * 1e12
                      for e in ("rise", "fall")}
    rec["load_charge_pf"] = {e: (LOAD_CAP_F + abs(m[f"qfo_full_{e}"]) / v) * 1e12 for e in ("rise", "fall")}
    rec["pin_cap_ff"] = {"CLK": {"rise": m["qclk_rise"] / v * fj, "fall": -m["qclk_fall"] / v * fj},
                         "D": {"rise": m["qd_rise"] / v * fj, "fall": -m["qd_fall"] / v * fj}}
    energy = {}
    for run in ("tog", "d0", "d1"):
        # sources deliver negative current: VPWR's energy is -V x integral
        raw = -v * m[f"{run}_qvpwr"]
        static = -v * sum(m[f"{run}_istat{j}"] for j in range(4)) * T / 2
        energy[run] = {"raw_fj": raw / 2 * fj, "static_fj": static / 2 * fj, "fj": (raw - static) / 2 * fj}
    rec["energy_runs"] = energy
    rec["energy_fj"] = {"activity1": energy["tog"]["fj"],
                        "d_constant": (energy["d0"]["fj"] + energy["d1"]["fj"]) / 2}
    rec["constraints"] = {}
    for (kind, d_edge) in CONSTRAINTS:
        k = f"{kind}_{d_edge}"
        p = constraint_plan(kind, d_edge)
        x_fail, x_pass = (f * T for f in BRACKET[kind])
        res = replay(steps[k], x_fail, x_pass, tcq[p["q_edge"]], p["captured"], v, k)
        rec["constraints"][k] = {"ns": res["offset_s"] * ns, "x_pass_ns": res["x_pass_s"] * ns,
                                 "x_fail_ns": res["x_fail_s"] * ns, "tcq_ns": res["tcq_s"] * ns,
                                 "ref_tcq_ns": tcq[p["q_edge"]] * ns, "q_edge": p["q_edge"],
                                 "steps": steps[k]}
    leak = {}
    for c, dv, qv in STATES:
        k = f"leak{c}{dv}{qv}"
        if abs(m[f"{k}_q"] - qv * v) > RAIL_FRACTION * v:
            raise DistemError(f"leakage state CLK={c} D={dv} Q={qv}: Q = {m[f'{k}_q']:.3f} V")
        p = {}
        for tag in ("a", "b"):
            p[tag] = (-m[f"{k}_vdp_{tag}"] * v + m[f"{k}_vam_clk_{tag}"] * v * c
                      + m[f"{k}_vam_d_{tag}"] * v * dv)
        if abs(p["b"] - p["a"]) > LEAK_STATIC * abs(p["b"]):
            raise DistemError(f"leakage state CLK={c} D={dv} Q={qv} not static: {p['a']:.4g} W at 3/4 of "
                              f"the hold, {p['b']:.4g} W at its end; lengthen LEAK_HOLD_PERIODS")
        leak[f"{c}{dv}{qv}"] = p["b"] * 1e9
    rec["leakage_states_nw"] = leak
    rec["leakage_nw"] = sum(leak.values()) / len(leak)
    rec["leakage_gmin"] = spice.GMIN_STATIC
    rec["t_leak_s"] = plan["leak_hold_periods"] * T
    rec["calibration"] = {"period_s": plan["t_cal_s"], "settle_ns": {e: m[f"cal_{e}"] * ns for e in ("rise", "fall")}}
    return rec


JOBS = 2                          # ngspice processes at once (one thread each)


def measure_all(cell: Cell, corners: list[str] | None = None, which: tuple[str, ...] = ("ours", "kit"),
                extract: bool = True) -> dict[tuple[str, str], dict]:
    """Every (flop, corner) record, JOBS processes at a time; the kit peer is
    extracted once before its corners run."""
    corners = corners or list(all_corners())
    for c in corners:
        get_corner(c)                       # an unknown corner fails before anything runs
    flops = {"ours": ours(cell)} if "ours" in which else {}
    if "kit" in which:
        flops["kit"] = kit(cell, extract)
    jobs = [(w, c) for w in flops for c in corners]
    with spice.pool(max_workers=JOBS) as pool:
        recs = list(pool.map(lambda j: measure(cell, j[1], flops[j[0]]), jobs))
    return dict(zip(jobs, recs))


# ---------------------------------------------------------------- against the Liberty

# Tolerances of the report's figures against the committed Liberty, at the
# bench's own CLK and D slews and Q load (relative to the Liberty value unless
# stated). Measured deviations: see each entry.
# Measured on distem__dff_1 at tt, ss, ff against the characteriser's Liberty:
TOL = {
    # cell_rise / cell_fall: 0.95 % (rise at ff). 5 % tells rise from fall (dff_1: 15-40 % apart).
    "clk_to_q": 0.05,
    # setup / hold: 8.8 % (setup D rise, ff) where the relative figure applies; or
    # CONSTRAINT_ABS x the Liberty's clk-to-Q if larger
    "constraint": 0.10,
    # energy per cycle against the internal energies' sum + the load's C V^2: the D and Q
    # parts agree within 2.6 %
    "energy": 0.05,
    # cell_leakage_power and every state's leakage_power: 0.00 %
    "leakage": 0.05,
    # rise_capacitance / fall_capacitance of CLK and D: 1.3 % (D fall, ff)
    "capacitance": 0.10,
}
# A setup or hold near zero has no useful relative tolerance: the floor is this
# fraction of the Liberty's clk-to-Q at the bench point (the timing's scale).
# Measured: at most 1.7 % of it (hold D rise at tt, 7.3 ns of 422 ns). At 2 % a
# halved or doubled constraint fails down to |constraint| = 4 % of the clk-to-Q
# (the smallest of dff_1: 5.3 %, hold D rise at tt).
CONSTRAINT_ABS = 0.02


def _table(g, name: str):
    """Table `name` in group g, a 1-D table as a 2-D one flat along index_2."""
    from .liberty import Table, numbers
    for t in g.groups:
        if t.kind == name:
            i1 = numbers(t.attr("index_1"))
            vals = [numbers((r,)) for r in t.attr("values")]
            idx2 = t.attr("index_2") if any(k == "index_2" for k, _ in t.attrs) else None
            if idx2 is None:
                row = [x for r in vals for x in r]
                if len(row) != len(i1):
                    raise DistemError(f"table {name}: {len(row)} values for {len(i1)} index points")
                return Table(i1, [0.0, 1.0], [[x, x] for x in row])
            i2 = numbers(idx2)
            if len(vals) != len(i1) or any(r is None or len(r) != len(i2) for r in vals):
                raise DistemError(f"table {name}: values are not {len(i1)} x {len(i2)}")
            return Table(i1, i2, vals)
    raise DistemError(f"no table {name} in {g.kind} ({', '.join(g.args)})")


def _timing(pin, related: str, timing_type: str):
    for g in pin.groups:
        if g.kind == "timing" and g.attr("related_pin") == (related,) and \
                any(k == "timing_type" for k, _ in g.attrs) and g.attr("timing_type") == (timing_type,):
            return g
    raise DistemError(f"pin {pin.args[0]}: no timing group {timing_type} related to {related}")


def _power(pin, when: str | None = None, related: str | None = None):
    for g in pin.groups:
        if g.kind != "internal_power":
            continue
        has_when = any(k == "when" for k, _ in g.attrs)
        if when is not None and not (has_when and g.attr("when") == (when,)):
            continue
        if related is not None and g.attr("related_pin") != (related,):
            continue
        if when is None and has_when:
            continue
        return g
    raise DistemError(f"pin {pin.args[0]}: no internal_power"
                      + (f" when \"{when}\"" if when else "") + (f" related to {related}" if related else ""))


def lib_state_when(cell: Cell, state: str) -> str:
    """The Liberty `when` of a (CLK, D, Q) state key such as "010"."""
    pins = (cell.clock, cell.data_inputs[0], cell.outputs[0])
    return "&".join(p if b == "1" else f"!{p}" for p, b in zip(pins, state))


def items(cell: Cell) -> dict[str, tuple[str, tuple]]:
    """Every figure the report prints for our flop that the Liberty also holds:
    name -> (tolerance kind, its path in a `measure` record)."""
    clk, d = cell.clock, cell.data_inputs[0]
    out = {"area": ("area", ("area_um2",))}
    for e in ("rise", "fall"):
        out[f"clk-to-Q {e}"] = ("clk_to_q", ("clk_to_q_ns", e))
    for kind in ("setup", "hold"):
        for e in ("rise", "fall"):
            out[f"{kind} D {e}"] = ("constraint", ("constraints", f"{kind}_{e}", "ns"))
    out["energy activity 1"] = ("energy", ("energy_fj", "activity1"))
    out["energy D constant"] = ("energy", ("energy_fj", "d_constant"))
    out["leakage mean"] = ("leakage", ("leakage_nw",))
    for c, dv, qv in STATES:
        out[f"leakage {c}{dv}{qv}"] = ("leakage", ("leakage_states_nw", f"{c}{dv}{qv}"))
    for p in (clk, d):
        for e in ("rise", "fall"):
            out[f"{p} {e}_capacitance"] = ("capacitance", ("pin_cap_ff", p, e))
    return out


def get(rec: dict, path: tuple):
    for k in path:
        rec = rec[k]
    return rec


def lib_figures(rec: dict, lib, cell: Cell) -> dict[str, tuple[float, float, str]]:
    """What the Liberty `lib` gives for every item at the record's own bench
    point: name -> (value in the record's units, relative tolerance, where)."""
    c = lib.find("cell", cell.name)
    clk, d, q = cell.clock, cell.data_inputs[0], cell.outputs[0]
    pq, pd, pc = c.find("pin", q), c.find("pin", d), c.find("pin", clk)
    edge = _timing(pq, clk, "rising_edge")
    cs, ds, ld = rec["clk_slew_ns"], rec["d_slew_ns"], rec["load_pf"]
    out = {"area": (float(c.attr("area")[0]), 0.0, "Liberty area against the LEF SIZE, um2")}
    tcq = {}
    for e in ("rise", "fall"):
        tcq[e] = _table(edge, f"cell_{e}").at(cs["rise"], ld[e])
        out[f"clk-to-Q {e}"] = (tcq[e], TOL["clk_to_q"], f"cell_{e} at CLK slew {cs['rise']:.4g} ns, "
                                f"load {ld[e]:.4g} pF (ns)")
    scale = (tcq["rise"] + tcq["fall"]) / 2
    for kind in ("setup", "hold"):
        g = _timing(pd, clk, f"{kind}_rising")
        for e in ("rise", "fall"):
            lv = _table(g, f"{e}_constraint").at(cs["rise"], ds[e])
            tol = max(TOL["constraint"], CONSTRAINT_ABS * scale / abs(lv) if lv else math.inf)
            out[f"{kind} D {e}"] = (lv, tol, f"{kind}_rising {e}_constraint at CLK slew {cs['rise']:.4g} ns, "
                                    f"D slew {ds[e]:.4g} ns (ns)")
    # energy per cycle: the Liberty's internal energies of the cycle's events
    # plus the load's C V^2 per Q rise (pJ -> fJ)
    v = rec["vdd"]
    pclk = _power(pc)
    e_clk = _table(pclk, "rise_power").at(cs["rise"], 0) + _table(pclk, "fall_power").at(cs["fall"], 0)
    pdl = _power(pd, when=f"!{clk}")
    e_d = _table(pdl, "rise_power").at(ds["rise"], 0) + _table(pdl, "fall_power").at(ds["fall"], 0)
    pqg = _power(pq, related=clk)
    e_q = (_table(pqg, "rise_power").at(cs["rise"], ld["rise"])
           + _table(pqg, "fall_power").at(cs["rise"], ld["fall"]))
    c_v2 = rec["load_charge_pf"]["rise"] * v * v
    out["energy activity 1"] = ((e_d + 2 * e_clk + e_q + c_v2) / 2 * 1e3, TOL["energy"],
                                "(D !CLK rise+fall + 2 x CLK rise+fall + Q rise+fall + C V^2) / 2 (fJ)")
    out["energy D constant"] = (e_clk * 1e3, TOL["energy"], "CLK rise_power + fall_power (fJ)")
    out["leakage mean"] = (float(c.attr("cell_leakage_power")[0]), TOL["leakage"], "cell_leakage_power (nW)")
    states = {g.attr("when")[0]: float(g.attr("value")[0]) for g in c.groups if g.kind == "leakage_power"}
    for cc, dv, qv in STATES:
        when = lib_state_when(cell, f"{cc}{dv}{qv}")
        if when not in states:
            raise DistemError(f"{cell.name}: no leakage_power when \"{when}\"")
        out[f"leakage {cc}{dv}{qv}"] = (states[when], TOL["leakage"], f"leakage_power when {when} (nW)")
    for p, g in ((clk, pc), (d, pd)):
        for e in ("rise", "fall"):
            out[f"{p} {e}_capacitance"] = (float(g.attr(f"{e}_capacitance")[0]) * 1e3, TOL["capacitance"],
                                          f"pin {p} {e}_capacitance (fF)")
    return out


def report_findings(rec: dict, lib, cell: Cell) -> list:
    """Every figure the flop report prints for our cell (a `measure` record)
    against the Liberty `lib` (parsed); a group or table that cannot be read
    is one failing finding."""
    from .liberty.verify import Finding, within
    try:
        ref = lib_figures(rec, lib, cell)
    except DistemError as exc:
        return [Finding("tables", cell.name, "readable groups and tables", str(exc), 0, False)]
    out = []
    for name, (kind, path) in items(cell).items():
        lv, tol, where = ref[name]
        sim = get(rec, path)
        ok = abs(sim - lv) <= 1e-6 if kind == "area" else within(lv, sim, tol)
        out.append(Finding(kind, f"{name}: {where}", lv, sim, tol, ok))
    return out


def load(path: Path, what: str) -> dict:
    if not path.is_file():
        raise DistemError(f"{paths.portable(path)} is missing: {what}")
    return json.loads(path.read_text())


def report_check(run: Run, corner: str, lib_path: Path | None = None) -> "StepResult":
    """Step report.liberty.<corner> of a flop: the report bench's record of our
    cell (build/<key>/seqreport/<corner>.json) against the committed Liberty."""
    from .liberty import lib_path as default_lib, parse_file
    from .liberty.verify import summary
    from .result import StepResult
    get_corner(corner)
    _require_flop(run.cell)
    rec = load(run.root / "seqreport" / f"{corner}.json",
               f"run distem.seqreport.measure for {run.cell.name} at {corner}")
    fs = report_findings(rec, parse_file(lib_path or default_lib(corner)), run.cell)
    bad = [f for f in fs if not f.ok]
    return StepResult(f"report.liberty.{corner}", not bad, summary(fs), "\n".join(f.line() for f in bad[:30]))


_KIT_LOCK = threading.Lock()
_KIT_EXTRACTED: set[str] = set()


def kit_once(cell: Cell) -> Flop:
    """The kit peer, extracted afresh once per process (corners run in threads:
    one extraction, not one per corner into the same folder)."""
    with _KIT_LOCK:
        fresh = cell.kit_peer not in _KIT_EXTRACTED
        f = kit(cell, extract=fresh)
        _KIT_EXTRACTED.add(cell.kit_peer)
    return f


def side_by_side(measure_fn, cell: Cell, corner, kit_flop: Flop) -> tuple[dict, dict]:
    """`measure_fn(cell, corner)` of our flop and `measure_fn(cell, corner,
    kit_flop)` of its kit peer, two ngspice processes at once."""
    with spice.pool(max_workers=2) as pool:
        ours = pool.submit(measure_fn, cell, corner)
        kit = pool.submit(measure_fn, cell, corner, kit_flop)
        return ours.result(), kit.result()


def bench_check(run: Run, corner: str) -> "StepResult":
    """Step seqreport.<corner>: the report bench of our flop and of its kit
    peer at one corner (two ngspice processes, measured afresh). A bench that
    fails (a missed capture at the measured period, a bracket that does not
    hold the figure, a leakage state that does not settle) raises: the step's FAIL."""
    from .result import StepResult
    get_corner(corner)
    ours_rec, kit_rec = side_by_side(measure, run.cell, corner, kit_once(run.cell))
    return StepResult(f"seqreport.{corner}", True, f"{figure(ours_rec)}; {run.cell.kit_peer}: {figure(kit_rec)}")


def figure(rec: dict) -> str:
    c = rec["constraints"]
    return (f"tcq {rec['clk_to_q_ns']['rise']:.4g}/{rec['clk_to_q_ns']['fall']:.4g} ns "
            f"setup {c['setup_rise']['ns']:.4g}/{c['setup_fall']['ns']:.4g} ns "
            f"hold {c['hold_rise']['ns']:.4g}/{c['hold_fall']['ns']:.4g} ns "
            f"E {rec['energy_fj']['activity1']:.3g}/{rec['energy_fj']['d_constant']:.3g} fJ "
            f"leak {rec['leakage_nw'] * 1e3:.3g} pW")
