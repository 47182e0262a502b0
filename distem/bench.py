"""Post-extraction functional and performance bench at 0.5 V.

One bench run = one cell (its SPICE subcircuit) at one corner:

1. Vectors: distem.vectors.sequence(cell.inputs), every input combination and
   every single-input transition from each.
2. Expected outputs: the cell's Verilog model under Icarus (iverilog + vvp),
   with and without USE_POWER_PINS; both must agree with each other and with
   the registry's logic function. Missing lines or X/Z fail loudly.
3. ngspice on the subcircuit (for our cells the extracted netlist with
   parasitic C, Run.pex_spice). Each output carries LOAD_CAP_F plus FANOUT
   inputs of the kit's sky130_fd_sc_hd__inv_2 (powered from their own
   source, so their current is not billed to the cell) behind a 0 V source
   whose charge gives the load's capacitance as the cell sees it (`load`).
4. Each output is sampled at the end of every vector period; it must sit
   within 10% of a rail, must not move by more than SETTLE_TOL of VDD over
   the last SETTLE_WINDOW of the period, and must equal Icarus' value.

Timing window and input edges are sized from measurement, never guessed: a
calibration run drives fast linear steps with a generous period (grown
CAL_GROWTH-fold, at most CAL_TRIES runs, until every output settles), measures the output
20-80% transitions and settling times, then the real run uses
  - input edges shaped like the library's (the driver cell's measured output
    edges, as the Liberty tables are characterised with; a linear ramp of the
    same 20-80% slew gives a delay about 20% shorter at 0.5 V) with the same
    20-80% transition as the cell's own output (rise for rising inputs, fall
    for falling): the slew a chain of the same cell would deliver;
  - period = nice_ceil(longest edge + PERIOD_MARGIN x longest settling time);
  - and, after it, DC operating points of a second copy of the cell in every
    input state with gmin lowered to spice.GMIN_STATIC: the leakage figure.

Figures (thresholds like the kit's Liberty: delay 50%-50%, slew 20%-80%):
  tpd_r / tpd_f   worst delay over edges where the output rises / falls,
                  from the 50% crossing of the switching input
  tpd per arc     the same worst, per input and output edge (tpd_arcs_ns)
  trans_r/trans_f worst output 20-80% transition
  E_r / E_f       energy drawn from the cell's supply source (VPWR and VPB,
                  one source) over the period that starts at an input edge,
                  minus that period's static leakage (mean supply current
                  over its last SETTLE_WINDOW times the period), averaged
                  over edges in the same output direction. E_r includes the
                  C V^2 that charges the load; E_f is short-circuit charge and
                  can be slightly negative: a rising input pushes charge back
                  into VPWR through the pfet gate-source capacitance, which
                  the next falling input draws again.
  E               (E_r + E_f) / 2: energy per output transition, the only
                  split-free figure (a rise-fall pair returns every node).
  P_leak          leakage power, the mean over input states (as the Liberty's
                  cell_leakage_power) of DC operating points at gmin 1e-15 S.
  C_in            per input: the charge its source delivers over an edge's
                  period / VDD, mean over its rising and over its falling
                  edges that move an output (Miller charge included).
  load            LOAD_CAP_F + the fanout's charge over the output's 20-80 %
                  swing / (0.6 VDD): the load its timing sees (the kit
                  inverters' Miller charge comes later, as their own outputs
                  move); load_charge the same over the whole period / VDD.
"""
from __future__ import annotations

import json
import math
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kitcells, paths, spice, vectors
from .characterize import pick_shape, shape_span, shaped_points
from .artifacts import Run
from .corners import Corner, all_corners, corner as get_corner
from .errors import DistemError, ReportError
from .result import StepResult

# ---- bench constants (why each value: see the module docstring) --------------
LOAD_CAP_F = 2e-15          # wire load on every output
FANOUT = 4                  # kit sky130_fd_sc_hd__inv_2 inputs on every output
FANOUT_CELL = "sky130_fd_sc_hd__inv_2"
RAIL_FRACTION = 0.10        # settled output within 10% of VDD of a rail
SETTLE_TOL = 0.01           # max movement (fraction of VDD) near the sample point
SETTLE_WINDOW = 0.10        # ... over this last fraction of the period
SLEW_LO, SLEW_HI = 0.20, 0.80
CAL_RAMP_S = 1e-9           # calibration input edge (0-100%)
CAL_PERIOD_S = 1e-6         # first calibration period; x CAL_GROWTH if unsettled
CAL_GROWTH = 4
CAL_TRIES = 5               # 1 us .. 256 us
PERIOD_MARGIN = 3.0         # period >= ramp + margin x measured settling time
# Time steps: bounded loosely (shortest ramp / POINTS_PER_RAMP or period /
# POINTS_PER_PERIOD, the shorter), the edges resolved by truncation error at
# spice.TRTOL. On error4_1 at tt every figure (tpd, slews, energies, leakage)
# came within 0.04 % of ramp / 40 and period / 1000 (2000 for the calibration)
# at the default trtol, in 10 s instead of 55 s.
POINTS_PER_RAMP = 4
POINTS_PER_PERIOD = 100
CAL_POINTS_PER_PERIOD = 100  # calibration max step = period / this (only sizes the bench)
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
TB_STEP_NS = 100000         # Icarus vector period: zero delay (no -gspecify), but long
                            # enough for any 0.5 V path delay if specify is ever on


@dataclass(frozen=True)
class Edges:
    """The input edges of a bench run.

    Calibration: linear ramps of `rise` / `fall` s (0-100 %). The measured run:
    the library's input waveform (`shapes`, the driver cell's real output edges
    as distem.characterize records them, [swing fraction, time in slews]) scaled
    to a 20-80 % slew of `rise` / `fall` s, so the bench's edges are those the
    Liberty tables are measured with, not ramps (at 0.5 V a ramp of the same
    20-80 % slew gives a delay about 20 % shorter)."""
    rise: float
    fall: float
    shapes: dict | None = None

    def points(self, v0: float, v1: float, t0: float) -> list[tuple[float, float]]:
        rising = v1 > v0
        t = self.rise if rising else self.fall
        if self.shapes is None:
            return [(t0, v0), (t0 + t, v1)]
        return shaped_points(v0, v1, t0, t, self._shape("rise" if rising else "fall"))

    def _shape(self, edge: str) -> list[list[float]]:
        return pick_shape(self.shapes[edge], (self.rise if edge == "rise" else self.fall) * 1e9)

    def duration(self) -> float:
        """Longest edge, start of swing to end (s)."""
        if self.shapes is None:
            return max(self.rise, self.fall)
        return max(self.rise * shape_span(self._shape("rise")), self.fall * shape_span(self._shape("fall")))


@dataclass(frozen=True)
class Dut:
    """The device under test: a SPICE subcircuit plus its Verilog model."""
    name: str                           # subckt and Verilog module name
    netlist: Path                       # SPICE file holding `.subckt name`
    verilog: tuple[Path, ...]           # Verilog sources of the model
    defines: tuple[str, ...]            # extra `-D` for iverilog
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str] = field(hash=False)
    parasitics: bool                    # netlist carries extracted parasitics
    clean: bool                         # pass through spice.clean_netlist first
    subckt: str = ""                    # the netlist's subcircuit, when not `name`

    @property
    def spice_name(self) -> str:
        return self.subckt or self.name


def dut_of(run: Run) -> Dut:
    """Our cell as extracted (Run.pex_spice) with its committed Verilog model."""
    c = run.cell
    if c.kind != "combinational":
        raise DistemError(f"{c.name} is a {c.kind}: this bench applies combinational vectors; "
                          "a sequential cell's functional bench is distem.seqfunc")
    if not run.pex_spice.is_file():
        raise DistemError(f"{c.name}: extracted netlist {run.pex_spice} is missing "
                          "(run the extraction first)")
    if not c.verilog.is_file():
        raise DistemError(f"{c.name}: Verilog model {c.verilog} is missing")
    return Dut(c.name, run.pex_spice, (c.verilog,), (), c.inputs, c.outputs,
               dict(c.functions), parasitics=True, clean=True)


def kit_dut(name: str = "sky130_fd_sc_hd__inv_2", inputs: tuple[str, ...] = ("A",),
            outputs: tuple[str, ...] = ("Y",), functions: dict[str, str] | None = None,
            extracted: bool = False) -> Dut:
    """A kit hd cell with the kit's functional Verilog model: its pre-layout
    netlist read in place (no parasitics), or (extracted) its layout extracted
    by Magic with parasitic C, as our own cells are (kitcells.extracted)."""
    ref = paths.hd_ref()
    vdir = ref / "verilog"
    if functions is None:
        if (tuple(inputs), tuple(outputs)) != (("A",), ("Y",)):
            raise DistemError(f"kit cell {name}: give the logic function of {', '.join(outputs)}")
        functions = {"Y": "!A"}
    common = dict(verilog=(vdir / "primitives.v", vdir / "sky130_fd_sc_hd.v"),
                  defines=("FUNCTIONAL", "UNIT_DELAY="), inputs=tuple(inputs),
                  outputs=tuple(outputs), functions=dict(functions))
    if extracted:
        return Dut(name, kitcells.extracted(name), parasitics=True, clean=False,
                   subckt=name + kitcells.PEX_SUFFIX, **common)
    return Dut(name, ref / "spice" / "sky130_fd_sc_hd.spice", parasitics=False, clean=False, **common)


# ---- netlist ------------------------------------------------------------------


def _node(pin: str) -> str:
    return pin.lower()


def _pin_nodes(dut: Dut, pins: tuple[str, ...]) -> list[str]:
    """The deck node for every subckt pin; every pin must be known and present."""
    known = {**{p: _node(p) for p in dut.inputs + dut.outputs},
             "VPWR": "vdut", "VPB": "vdut", "VGND": "0", "VNB": "0"}
    spice.require_pins(dut.spice_name, pins, known)
    return [known[p] for p in pins]


# ---- Icarus -------------------------------------------------------------------

def testbench(dut: Dut, seq: list[vectors.Vector]) -> str:
    """A Verilog testbench that applies seq and prints one line per vector."""
    ins, outs = dut.inputs, dut.outputs
    conns = [f".{p}({p})" for p in ins + outs]
    pp = ", ".join(f".{p}({'vpwr' if p in ('VPWR', 'VPB') else 'vgnd'})" for p in SUPPLIES)
    fmt = " ".join(f"{p}=%b" for p in ins + outs)
    lines = ["// Generated by distem.bench: applies the bench vectors to the model.",
             "`timescale 1ns / 1ps", "module distem_bench_tb;",
             "    supply1 vpwr;", "    supply0 vgnd;"]
    lines += [f"    reg {p};" for p in ins] + [f"    wire {p};" for p in outs]
    lines += [f"    {dut.name} dut ({', '.join(conns)}",
              "`ifdef USE_POWER_PINS", f"        , {pp}", "`endif", "    );",
              "    initial begin"]
    for k, vec in enumerate(seq):
        lines += [f"        {p} = 1'b{vec[p]};" for p in ins]
        lines += [f"        #{TB_STEP_NS} $display(\"VEC {k} {fmt}\", "
                  f"{', '.join(ins + outs)});"]
    lines += [f"        $display(\"END {len(seq)}\");", "        $finish;",
              "    end", "endmodule", ""]
    return "\n".join(lines)


def parse_icarus(text: str, n: int, inputs: tuple[str, ...], outputs: tuple[str, ...],
                 seq: list[vectors.Vector] | None = None) -> list[dict[str, int]]:
    """Output values per vector from the testbench's printout.

    ReportError when the END line or any vector line is missing, repeated or
    out of order, when an input echo disagrees with seq, or when a value is
    not 0/1 (X or Z).
    """
    if f"END {n}" not in text.splitlines():
        raise ReportError(f"Icarus output lacks 'END {n}' (simulation did not finish)")
    rows = [ln.split() for ln in text.splitlines() if ln.startswith("VEC ")]
    if len(rows) != n:
        raise ReportError(f"Icarus printed {len(rows)} vector lines, expected {n}")
    out = []
    for k, row in enumerate(rows):
        if row[1] != str(k):
            raise ReportError(f"Icarus vector line {k} is numbered {row[1]}")
        vals = {}
        for item in row[2:]:
            pin, _, v = item.partition("=")
            vals[pin] = v
        for pin in inputs + outputs:
            if pin not in vals:
                raise ReportError(f"Icarus vector {k}: no value for {pin}")
            if vals[pin] not in ("0", "1"):
                raise ReportError(f"Icarus vector {k}: {pin}={vals[pin]} is not 0/1 (X or Z)")
        if seq is not None and any(int(vals[p]) != seq[k][p] for p in inputs):
            raise ReportError(f"Icarus vector {k}: inputs echo {row[2:]} differ from {seq[k]}")
        out.append({p: int(vals[p]) for p in outputs})
    return out


def icarus_variants(module: str, sources: tuple[Path, ...], defines: tuple[str, ...], tb_text: str,
                    folder: Path, n: int, inputs: tuple[str, ...], outputs: tuple[str, ...],
                    seq: list[vectors.Vector] | None = None) -> list[dict[str, int]]:
    """The testbench `tb_text` (one 'VEC k pin=v ...' line per row, then
    'END n') compiled with the model sources and run under Icarus, with and
    without USE_POWER_PINS; each printout read by parse_icarus (missing lines
    or X/Z fail loudly); the two must agree. Returns the rows' outputs."""
    tb = folder / "tb.v"
    tb.write_text(tb_text)
    results = []
    for variant, defs in (("pp", defines + ("USE_POWER_PINS",)), ("nopp", defines)):
        exe = folder / f"tb_{variant}.vvp"
        cmd = [paths.tool("iverilog"), "-g2005", "-o", str(exe)]
        cmd += [f"-D{d}" for d in defs] + [str(p) for p in sources] + [str(tb)]
        comp = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if comp.returncode != 0:
            raise DistemError(f"iverilog failed on {module} ({variant}):\n"
                              + (comp.stdout + comp.stderr)[-2000:])
        sim = subprocess.run([paths.tool("vvp"), "-n", str(exe)], capture_output=True,
                             text=True, stdin=subprocess.DEVNULL, cwd=folder)
        (folder / f"tb_{variant}.log").write_text(sim.stdout + sim.stderr)
        if sim.returncode != 0:
            raise DistemError(f"vvp failed on {module} ({variant}, exit {sim.returncode}):\n"
                              + (sim.stdout + sim.stderr)[-2000:])
        results.append(parse_icarus(sim.stdout, n, inputs, outputs, seq))
    if results[0] != results[1]:
        raise DistemError(f"{module}: Verilog model differs with and without USE_POWER_PINS")
    return results[0]


def icarus_expected(dut: Dut, seq: list[vectors.Vector], folder: Path) -> list[dict[str, int]]:
    """Expected outputs: the model with and without power pins must agree with
    each other and with the logic function."""
    got_rows = icarus_variants(dut.name, dut.verilog, dut.defines, testbench(dut, seq), folder,
                               len(seq), dut.inputs, dut.outputs, seq)
    for k, (vec, got) in enumerate(zip(seq, got_rows)):
        for o in dut.outputs:
            want = vectors.evaluate(dut.functions[o], vec)
            if got[o] != want:
                raise DistemError(f"{dut.name}: Verilog model gives {o}={got[o]} for {vec}, "
                                  f"function {o} = {dut.functions[o]} gives {want}")
    return got_rows


# ---- SPICE deck ---------------------------------------------------------------

def pwl(values: list[int], period: float, edge: "Edges", vdd: float) -> str:
    """PWL points: value k held from k*period; each change is one edge of `edge`."""
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            pts += edge.points(values[k - 1] * vdd, values[k] * vdd, k * period)
    # 12 digits: a 1 ns ramp after milliseconds of slow vectors must stay a
    # distinct time point (6 digits merged them at 12 ms, and ngspice stalled).
    return " ".join(f"{t:.12e} {v:.4g}" for t, v in pts)


def probe_names(dut: Dut) -> list[str]:
    """The waveform columns a bench run writes: pin voltages, the cell's supply
    current, each input source's current (its pin charge) and the current into
    each output's fanout (the fanout's charge: the load's capacitance)."""
    return ([f"v({_node(p)})" for p in dut.inputs + dut.outputs] + ["i(vdut)"]
            + [f"i(v_{_node(p)})" for p in dut.inputs] + [f"i(v_fo_{_node(o)})" for o in dut.outputs])


def leak_states(dut: Dut) -> list[vectors.Vector]:
    """Every input state, in truth-table order: the states the leakage figure averages."""
    n = len(dut.inputs)
    return [{p: (code >> (n - 1 - i)) & 1 for i, p in enumerate(dut.inputs)} for code in range(1 << n)]


def _state(v: vectors.Vector, inputs: tuple[str, ...]) -> str:
    return "".join(str(v[p]) for p in inputs)


def deck_text(dut: Dut, netlist: Path, pins: tuple[str, ...], seq: list[vectors.Vector],
              corner: Corner, period: float, edges: Edges, tmax: float,
              gmin: float | None = None) -> str:
    """The bench deck. With `gmin` (the measured run) it also holds a second
    copy of the cell on DC inputs, whose operating point in every input state,
    at that gmin after the transient, gives the leakage figure: a transient's
    static windows are not yet static at 0.5 V (a series stack's inner nodes
    settle through sub-pA currents for much longer than a vector period)."""
    vdd = corner.vdd
    tstop = len(seq) * period
    kit_hd = paths.hd_ref() / "spice" / "sky130_fd_sc_hd.spice"
    lines = [f"* distem.bench: {dut.name} at {corner.name}, generated",
             spice.model_lines(corner).rstrip()]
    if gmin is not None:
        lines.append(f".option gmin={gmin:g}")
    lines.append(f".option trtol={spice.TRTOL:g}")
    lines.append(f".include {kit_hd}")
    if netlist != kit_hd:
        lines.append(f".include {netlist}")
    lines += [f"VDUT vdut 0 {vdd}", f"VLOAD vload 0 {vdd}"]
    for p in dut.inputs:
        points = pwl([v[p] for v in seq], period, edges, vdd)
        lines.append(f"V_{p} {_node(p)} 0 PWL({points})")
    lines.append(f"XDUT {' '.join(_pin_nodes(dut, pins))} {dut.spice_name}")
    fo_pins = spice.subckt_pins(kit_hd.read_text(), FANOUT_CELL)
    for o in dut.outputs:
        n = _node(o)
        lines.append(f"CLOAD_{o} {n} 0 {LOAD_CAP_F:.3e}")
        # a 0 V source between the output and its fanout: its charge per edge is
        # the fanout's capacitance as the cell sees it (Miller charge included)
        lines.append(f"V_FO_{o} {n} fi_{n} 0")
        for i in range(FANOUT):
            nodes = {"A": f"fi_{n}", "Y": f"fo_{n}_{i}", "VPWR": "vload", "VPB": "vload",
                     "VGND": "0", "VNB": "0"}
            lines.append(f"XFO_{o}_{i} {' '.join(nodes[q] for q in fo_pins)} {FANOUT_CELL}")
    control = []
    if gmin is not None:
        known = {"VPWR": "vlkp", "VPB": "vlkp", "VGND": "0", "VNB": "0",
                 **{p: f"lk_{_node(p)}" for p in dut.inputs}, **{o: f"lko_{_node(o)}" for o in dut.outputs}}
        lines += [f"VLKP vlkp 0 {vdd}", *[f"VLK_{p} lk_{_node(p)} 0 0" for p in dut.inputs],
                  f"XLK {' '.join(known[q] for q in pins)} {dut.spice_name}"]
        control.append(f"option gmin={gmin:g}")
        for st in leak_states(dut):
            control += [f"alter @vlk_{_node(p)}[dc] = {vdd * st[p]:g}" for p in dut.inputs] + ["op"]
            for src in ["vlkp"] + [f"vlk_{_node(p)}" for p in dut.inputs]:
                control += [f"let lk = {src}#branch", f'echo "LEAK {_state(st, dut.inputs)} {src} $&lk"']
    lines += [f".tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "run", f"wrdata wave.txt {' '.join(probe_names(dut))}", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_leakage(out: str, dut: Dut, vdd: float) -> dict[str, float]:
    """Leakage power (W) per input state from the deck's LEAK lines: what the
    VPWR/VPB source and the inputs held high deliver. A missing or empty line
    raises, naming the state and source."""
    got = {}
    for m in re.finditer(r"^LEAK (\d+) (\S+) ?(\S*)\s*$", out, re.M):
        try:
            got[(m.group(1), m.group(2))] = float(m.group(3))
        except ValueError:
            pass
    power = {}
    for st in leak_states(dut):
        k = _state(st, dut.inputs)
        srcs = ["vlkp"] + [f"vlk_{_node(p)}" for p in dut.inputs]
        missing = [s for s in srcs if (k, s) not in got]
        if missing:
            raise ReportError(f"bench leakage: no current for state {k} from {', '.join(missing)}")
        power[k] = -got[(k, "vlkp")] * vdd - sum(got[(k, f"vlk_{_node(p)}")] * vdd * st[p] for p in dut.inputs)
    return power


def parse_wave(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Columns of an ngspice `wrdata` file (wr_singlescale, wr_vecnames)."""
    if not path.is_file():
        raise ReportError(f"ngspice wrote no waveform file {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ReportError(f"waveform {path.name} is empty")
    header = [h.lower() for h in lines[0].split()]
    want = ["time"] + [n.lower() for n in names]
    if header != want:
        raise ReportError(f"waveform {path.name} columns {header}, expected {want}")
    rows = [ln.split() for ln in lines[1:] if ln.strip()]
    short = [i + 2 for i, r in enumerate(rows) if len(r) != len(want)]
    if short:
        raise ReportError(f"waveform {path.name}: malformed rows (line {short[0]} has the wrong "
                          f"number of columns)")
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as exc:
        raise ReportError(f"waveform {path.name}: non-numeric data ({exc})") from exc
    if data.ndim != 2 or data.shape[1] != len(want) or not np.all(np.isfinite(data)):
        raise ReportError(f"waveform {path.name}: malformed rows")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ReportError(f"waveform {path.name}: time is not monotonic")
    return {n: data[:, i] for i, n in enumerate(want)}


# ---- analysis -----------------------------------------------------------------

def _crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, t_from: float,
              t_to: float) -> float | None:
    """First time in [t_from, t_to] v crosses level in the given direction."""
    i0, i1 = np.searchsorted(t, t_from), np.searchsorted(t, t_to, side="right")
    tt, vv = t[max(i0 - 1, 0):i1], v[max(i0 - 1, 0):i1]
    s = (vv >= level) if rising else (vv <= level)
    idx = np.nonzero(~s[:-1] & s[1:])[0]
    for j in idx:
        a, b = vv[j], vv[j + 1]
        tc = tt[j] + (level - a) / (b - a) * (tt[j + 1] - tt[j])
        if t_from <= tc <= t_to:
            return float(tc)
    return None


def _integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoid integral of y over [a, b] with the ends interpolated."""
    i0, i1 = np.searchsorted(t, a, side="right"), np.searchsorted(t, b)
    tt = np.concatenate(([a], t[i0:i1], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[i0:i1], [np.interp(b, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


@dataclass
class Analysis:
    sampled: list[dict[str, int | None]]
    unsettled: list[str]          # output moving, off the rails or edge incomplete
    mismatches: list[str]         # settled value differs from Icarus
    edges: list[dict]             # one per output change
    settle_s: float               # longest edge start -> output within SETTLE_TOL of final
    leak_w: float                 # mean static power: the transient's static windows, or (the
                                  # measured run) the mean over input states of DC operating points
    pin_edges: list[dict] = field(default_factory=list)   # one per input change
    leak_states_w: dict[str, float] = field(default_factory=dict)   # state -> W (measured run)

    @property
    def faults(self) -> list[str]:
        return self.unsettled + self.mismatches


def analyse(w: dict[str, np.ndarray], dut: Dut, seq: list[vectors.Vector],
            expected: list[dict[str, int]], period: float, vdd: float) -> Analysis:
    t = w["time"]
    i_supply = -w["i(vdut)"]          # ngspice: source current flows + to -
    if t[-1] < len(seq) * period * (1 - 1e-6):
        raise ReportError(f"waveform ends at {t[-1]:.3e} s, before {len(seq) * period:.3e} s")
    unsettled, mismatches, sampled, edges, pin_edges = [], [], [], [], []
    leaks = []
    settle = 0.0
    for k in range(len(seq)):
        ts = (k + 1) * period
        tw = ts - SETTLE_WINDOW * period
        leaks.append(_integral(t, i_supply, tw, ts) / (ts - tw))
        row = {}
        for o in dut.outputs:
            v = w[f"v({_node(o)})"]
            vs = float(np.interp(ts, t, v))
            sel = (t >= tw) & (t <= ts)
            move = float(np.max(np.abs(v[sel] - vs))) if np.any(sel) else 0.0
            if move > SETTLE_TOL * vdd:
                unsettled.append(f"vector {k}: {o} still moves {move * 1e3:.1f} mV in the last "
                              f"{SETTLE_WINDOW:.0%} of the period")
            if vs >= (1 - RAIL_FRACTION) * vdd:
                val = 1
            elif vs <= RAIL_FRACTION * vdd:
                val = 0
            else:
                val = None
                unsettled.append(f"vector {k}: {o} = {vs:.3f} V is not within "
                              f"{RAIL_FRACTION:.0%} of a rail")
            if val is not None and val != expected[k][o]:
                mismatches.append(f"vector {k} {seq[k]}: {o} = {val} in SPICE, "
                              f"{expected[k][o]} expected (Icarus)")
            row[o] = val
        sampled.append(row)
        if k == 0:
            continue
        t0 = k * period
        changed = [p for p in dut.inputs if seq[k][p] != seq[k - 1][p]]
        t_in, slews = [], {}
        for p in changed:
            rising_in = bool(seq[k][p])
            vp = w[f"v({_node(p)})"]
            tc = _crossing(t, vp, vdd / 2, rising_in, t0, ts)
            lo, hi = (SLEW_LO, SLEW_HI) if rising_in else (SLEW_HI, SLEW_LO)
            ta, tb = (_crossing(t, vp, x * vdd, rising_in, t0, ts) for x in (lo, hi))
            if tc is None or ta is None or tb is None:
                raise ReportError(f"vector {k}: input {p} never completes its edge")
            t_in.append(tc)
            slews[p] = tb - ta
            # the source's current flows + to - through it: into the pin is negative
            q = -_integral(t, w[f"i(v_{_node(p)})"], t0, ts)
            pin_edges.append({"vector": k, "input": p, "rising": rising_in, "slew_s": tb - ta,
                              "charge_c": q, "cap_f": abs(q) / vdd,
                              "output_moves": any(expected[k][o] != expected[k - 1][o] for o in dut.outputs)})
        for o in dut.outputs:
            if expected[k][o] == expected[k - 1][o]:
                continue
            rising = bool(expected[k][o])
            v = w[f"v({_node(o)})"]
            t50 = _crossing(t, v, vdd / 2, rising, t0, ts)
            lo, hi = (SLEW_LO, SLEW_HI) if rising else (SLEW_HI, SLEW_LO)
            ta = _crossing(t, v, lo * vdd, rising, t0, ts)
            tb = _crossing(t, v, hi * vdd, rising, t0, ts)
            if t50 is None or ta is None or tb is None:
                unsettled.append(f"vector {k}: {o} does not complete its "
                              f"{'rise' if rising else 'fall'} within the period")
                continue
            final = vdd if rising else 0.0
            sel = (t >= t0) & (t <= ts) & (np.abs(v - final) > SETTLE_TOL * vdd)
            t_settle = (float(t[sel][-1]) if np.any(sel) else t0) - t0
            settle = max(settle, t_settle)
            energy = vdd * (_integral(t, i_supply, t0, ts) - leaks[k] * (ts - t0))
            # The fanout's charge: over the output's 20-80 % swing it is the load the
            # edge's timing sees; over the whole period (the fanout's own slow Miller
            # charge included) it is the load whose C V^2 the supply pays.
            i_fo = w[f"i(v_fo_{_node(o)})"]
            q_edge = _integral(t, i_fo, min(ta, tb), max(ta, tb))
            q_full = _integral(t, i_fo, t0, ts)
            edges.append({"vector": k, "output": o, "rising": rising,
                          "inputs": changed, "tpd_s": t50 - max(t_in),
                          "in_slew_s": [slews[p] for p in changed],
                          "trans_s": tb - ta, "energy_j": energy, "settle_s": t_settle,
                          "load_f": LOAD_CAP_F + abs(q_edge) / ((SLEW_HI - SLEW_LO) * vdd),
                          "load_charge_f": LOAD_CAP_F + abs(q_full) / vdd})
    return Analysis(sampled, unsettled, mismatches, edges, settle, float(np.mean(leaks)) * vdd,
                    pin_edges)


# ---- one bench run ------------------------------------------------------------

def _nice_ceil(x: float) -> float:
    """Round up to 1, 2 or 5 times a power of ten (readable periods)."""
    e = 10 ** math.floor(math.log10(x))
    for m in (1, 2, 5, 10):
        if m * e >= x * (1 - 1e-9):
            return m * e
    return 10 * e


def _simulate(dut, netlist, pins, seq, expected, corner, period, edges: Edges, tmax,
              folder, tag, gmin: float | None = None):
    deck = folder / f"{tag}.spice"
    wave = folder / "wave.txt"
    if wave.exists():
        wave.unlink()
    deck.write_text(deck_text(dut, netlist, pins, seq, corner, period, edges, tmax, gmin))
    out = spice.run(deck, log=folder / f"{tag}.ngspice.log")
    w = parse_wave(wave, probe_names(dut))
    wave.rename(folder / f"{tag}.wave.txt")
    res = analyse(w, dut, seq, expected, period, corner.vdd)
    if gmin is not None:
        res.leak_states_w = parse_leakage(out, dut, corner.vdd)
        res.leak_w = float(np.mean(list(res.leak_states_w.values())))
    return res


def arc_delays(edges: list[dict], inputs: tuple[str, ...], outputs: tuple[str, ...]) -> dict:
    """Worst tpd (ns) per arc: input -> output -> {"rise", "fall"} (the output's
    edge), over the edges where that input alone switched."""
    out: dict = {}
    for p in inputs:
        for o in outputs:
            for rising, name in ((True, "rise"), (False, "fall")):
                vals = [e["tpd_s"] for e in edges
                        if e["inputs"] == [p] and e["output"] == o and e["rising"] == rising]
                if vals:
                    out.setdefault(p, {}).setdefault(o, {})[name] = max(vals) * 1e9
    return out


def pin_caps(pin_edges: list[dict], inputs: tuple[str, ...]) -> dict:
    """Input pin capacitance (fF) per input: the mean charge its source delivers
    over an edge's period / VDD, over the edges that move an output (Miller
    charge included, as the Liberty's pin capacitance is measured on its arcs),
    per input edge and their mean."""
    out = {}
    for p in inputs:
        row = {}
        for rising, name in ((True, "rise"), (False, "fall")):
            vals = [e["cap_f"] for e in pin_edges
                    if e["input"] == p and e["rising"] == rising and e["output_moves"]]
            if vals:
                row[name] = float(np.mean(vals)) * 1e15
        if len(row) == 2:
            row["mean"] = (row["rise"] + row["fall"]) / 2
        out[p] = row
    return out


def _per_output(edges: list[dict], outputs: tuple[str, ...], key: str, scale: float) -> dict:
    """Mean of `key` over each output's edges, times `scale`."""
    return {o: float(np.mean([e[key] for e in edges if e["output"] == o])) * scale
            for o in outputs if any(e["output"] == o for e in edges)}


def _worst(edges, rising, key):
    vals = [e[key] for e in edges if e["rising"] == rising]
    return max(vals) if vals else None


def _mean(edges, rising, key):
    vals = [e[key] for e in edges if e["rising"] == rising]
    return float(np.mean(vals)) if vals else None


def bench(dut: Dut, corner_name: str, folder: Path, shapes: dict) -> dict:
    """Run the bench of dut at one corner in folder; return the result record.
    `shapes`: the library's input edge shapes at this corner (input_shapes)."""
    start = time.monotonic()
    corner = get_corner(corner_name)
    folder.mkdir(parents=True, exist_ok=True)
    seq = vectors.sequence(dut.inputs)
    expected = icarus_expected(dut, seq, folder)
    if not any(expected[k] != expected[k - 1] for k in range(1, len(seq))):
        raise DistemError(f"{dut.name}: no output ever changes on the bench vectors")
    src = dut.netlist
    if not src.is_file():
        raise DistemError(f"{dut.name}: netlist {src} is missing")
    netlist = src
    if dut.clean:
        netlist = folder / f"{dut.name}.spice"
        netlist.write_text(spice.clean_netlist(src.read_text()))
    pins = spice.subckt_pins(netlist.read_text(), dut.spice_name)

    # Calibration: fast steps, period doubled until every output settles.
    period = CAL_PERIOD_S
    steps = Edges(CAL_RAMP_S, CAL_RAMP_S)
    for _ in range(CAL_TRIES):
        cal = _simulate(dut, netlist, pins, seq, expected, corner, period,
                        steps, period / CAL_POINTS_PER_PERIOD, folder, "cal")
        if not cal.unsettled:
            if cal.mismatches:      # settled on the wrong value: no longer period helps
                raise DistemError(f"{dut.name} at {corner_name}: SPICE disagrees with the "
                                  f"Verilog model: {cal.mismatches[:3]}")
            break
        period *= CAL_GROWTH
    else:
        raise DistemError(f"{dut.name} at {corner_name}: outputs do not settle even with a "
                          f"{period / CAL_GROWTH * 1e6:.0f} us period: {cal.unsettled[:3]}")
    edges = Edges(_worst(cal.edges, True, "trans_s"), _worst(cal.edges, False, "trans_s"), shapes)
    final_period = _nice_ceil(edges.duration() + PERIOD_MARGIN * cal.settle_s)

    tmax = min(min(edges.rise, edges.fall) / POINTS_PER_RAMP, final_period / POINTS_PER_PERIOD)
    # gmin lowered: the leakage figure (operating points after the transient)
    res = _simulate(dut, netlist, pins, seq, expected, corner, final_period,
                    edges, tmax, folder, "bench", spice.GMIN_STATIC)
    ns, fj = 1e9, 1e15
    e_r, e_f = _mean(res.edges, True, "energy_j"), _mean(res.edges, False, "energy_j")
    record = {
        "cell": dut.name,
        "corner": corner.name, "model": corner.model, "vdd": corner.vdd, "temp": corner.temp,
        "netlist": paths.portable(src),
        "parasitics": dut.parasitics,
        "models": "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (continuous)",
        "load": f"{LOAD_CAP_F * fj:g} fF + {FANOUT} x {FANOUT_CELL} input (pre-layout kit netlist)",
        "thresholds": {"delay": "50%-50%", "slew": f"{SLEW_LO:.0%}-{SLEW_HI:.0%}"},
        "energy_definition": "E_r/E_f: energy from the cell's VPWR/VPB source over the period "
                             "after an input edge minus that period's leakage, mean over edges "
                             "of one output direction; E = (E_r + E_f) / 2",
        "calibration_period_ns": period * ns,
        # Same cell, same load, inputs stepped in CAL_RAMP_S: compares cells
        # independently of the slew each one produces.
        "step_input": {"ramp_ns": CAL_RAMP_S * ns,
                       "tpd_rise_ns": _worst(cal.edges, True, "tpd_s") * ns,
                       "tpd_fall_ns": _worst(cal.edges, False, "tpd_s") * ns,
                       "trans_rise_ns": _worst(cal.edges, True, "trans_s") * ns,
                       "trans_fall_ns": _worst(cal.edges, False, "trans_s") * ns},
        "input_waveform": "the driver cell's measured output edges (distem.characterize shapes), "
                          "scaled to the cell's own worst output transition",
        "input_slew_ns": {"rise": edges.rise * ns, "fall": edges.fall * ns},
        "leakage_gmin": spice.GMIN_STATIC,
        "pin_cap_ff": pin_caps(res.pin_edges, dut.inputs),
        "load_ff": _per_output(res.edges, dut.outputs, "load_f", fj),
        "load_charge_ff": _per_output(res.edges, dut.outputs, "load_charge_f", fj),
        "pin_edges": res.pin_edges,
        "period_ns": final_period * ns,
        "vectors": seq, "expected": expected, "sampled": res.sampled,
        "tpd_arcs_ns": arc_delays(res.edges, dut.inputs, dut.outputs),
        "tpd_rise_ns": _worst(res.edges, True, "tpd_s") * ns if res.edges else None,
        "tpd_fall_ns": _worst(res.edges, False, "tpd_s") * ns if res.edges else None,
        "trans_rise_ns": _worst(res.edges, True, "trans_s") * ns if res.edges else None,
        "trans_fall_ns": _worst(res.edges, False, "trans_s") * ns if res.edges else None,
        "energy_rise_fj": e_r * fj if e_r is not None else None,
        "energy_fall_fj": e_f * fj if e_f is not None else None,
        "energy_fj": (e_r + e_f) / 2 * fj if e_r is not None and e_f is not None else None,
        "leakage_nw": res.leak_w * 1e9,
        "leakage_states_nw": {k: x * 1e9 for k, x in res.leak_states_w.items()},
        "settle_ns": res.settle_s * ns,
        "edges": res.edges,
        "faults": res.faults,
        "ok": not res.faults and e_r is not None and e_f is not None,
        "runtime_s": round(time.monotonic() - start, 1),
    }
    return record


def figure(rec: dict) -> str:
    def f(x, fmt):
        return "n/a" if x is None else format(x, fmt)
    return (f"tpd_r={f(rec['tpd_rise_ns'], '.1f')}ns tpd_f={f(rec['tpd_fall_ns'], '.1f')}ns "
            f"E={f(rec['energy_fj'], '.2f')}fJ")


def input_shapes(cell, corner: str) -> dict:
    """The library's input edge shapes at `corner`: the driver cell's real output
    edges that distem.characterize measured for `cell` (its build/<cell>/lib/
    <corner>.json), so the bench drives the edges the Liberty tables assume."""
    from . import characterize
    return characterize.load(cell, corner)["input_waveform"]["shapes"]


def _step(step: str, dut: Dut, corner_name: str, folder: Path, json_path: Path,
          shapes: dict) -> StepResult:
    try:
        rec = bench(dut, corner_name, folder, shapes)
    except DistemError as exc:
        json_path.write_text(json.dumps({"cell": dut.name, "corner": corner_name, "ok": False,
                                         "error": str(exc)}, indent=1) + "\n")
        return StepResult(step, False, "error", str(exc))
    json_path.write_text(json.dumps(rec, indent=1) + "\n")
    return StepResult(step, rec["ok"], figure(rec), "; ".join(rec["faults"][:5]))


def check(run: Run, corner: str) -> StepResult:
    """Bench our extracted cell at one corner: step 'sim.<corner>'.

    Work files in build/<cell>/sim/<corner>/, the record in
    build/<cell>/sim/<corner>.json.
    """
    sim = run.sub("sim")
    get_corner(corner)
    try:
        dut = dut_of(run)
        shapes = input_shapes(run.cell, corner)
    except DistemError as exc:
        return StepResult(f"sim.{corner}", False, "error", str(exc))
    return _step(f"sim.{corner}", dut, corner, sim / corner, sim / f"{corner}.json", shapes)


def check_kit(corner: str, dut: Dut | None = None, shapes: dict | None = None) -> StepResult:
    """The same bench on a kit hd cell (default inv_2, pre-layout netlist):
    build/kit/<name>/sim/<corner>.json (sim_pex/ for the extracted layout),
    step 'sim.kit.<name>.<corner>'. `shapes` default: those characterised
    with the library's driver cell."""
    from .cells import registry
    from .characterize import DRIVER
    dut = dut or kit_dut()
    get_corner(corner)
    shapes = shapes or input_shapes(registry()[DRIVER], corner)
    sim = paths.run_dir("kit", dut.name, "sim_pex" if dut.parasitics else "sim")
    return _step(f"sim.kit.{dut.name}.{corner}", dut, corner, sim / corner, sim / f"{corner}.json", shapes)
