"""Characterise one cell at one corner with ngspice on its extracted netlist.

What is measured (all on build/<cell>/pex/<name>.spice, parasitic C included):

* NLDM tables cell_rise/cell_fall/rise_transition/fall_transition and the
  internal energy tables rise_power/fall_power, on N_SLEW input slews x
  N_LOAD output loads. One ngspice process per arc and output edge: one
  instance of the cell, a transient a (slew, load) point, the input edge and
  the load changed by `alter` between them (measure_arc).
* input pin capacitance from the charge an ideal ramp source delivers into
  the pin over a full transition (Miller charge included), per edge;
* leakage power in every input state, from DC operating points with gmin
  lowered to spice.GMIN_STATIC (the default 1e-12 S is comparable with the
  cell's own leakage at 0.5 V).

Index choice for 0.5 V: a probe deck (independent instances) first measures
the cell's input capacitance and its own output slews at two loads. Loads then
run geometrically from C_MIN to LOAD_FANOUT x the largest input capacitance;
input slews run geometrically from half the cell's own fastest output slew
(at C_MIN) to SLEW_MARGIN x its slowest output slew at the largest load, so a
chain of library cells lands inside the table.

Input waveforms: not ramps. At 0.5 V a gate keeps speeding up as its input
creeps the last tens of mV to the rail, so a ramp with the same 20-80 % slew
as a real edge gives a delay 10-20 % off (measured on distem__inv_2). A deck
of its own (driver_shapes: measured once, then kept by distem.reuse) therefore
runs chains of the DRIVER cell and samples real rising and falling edges,
each with the captured node under one of SHAPE_LOADS; every table input is
the edge whose own slew is nearest the index slew, time-scaled to it (`pick_shape`, `shaped`). Pin capacitance and the probe's own-slew runs use ramps
(charge and index choice do not depend on the shape).

Thresholds: delays at 50 % of VDD, slews 20 %-80 % (reported as measured,
slew_derate 1). Times in ns, capacitances in pF, energies in pJ (V x pF),
leakage in nW.

Energy convention, per output transition, supply leakage removed:
E = VDD x (Q_VPWR + Q_VGND) / 2 - C_load x VDD^2 / 2, where Q_VPWR is the
charge the VPWR (and VPB) source delivers and Q_VGND the charge the VGND (and
VNB) source sinks. Averaging the two rails makes rising and falling outputs
symmetric: each sheds the load's C V^2 / 2 share, and over a full cycle
rise + fall + C V^2 equals the energy VPWR delivers.
"""
from __future__ import annotations

import itertools
import json
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from . import paths, reuse, spice
from .artifacts import Run
from .cells import Cell, registry
from .corners import Corner, corner as get_corner
from .errors import DistemError
from .vectors import evaluate

# Slews x loads. Not square: a table written transposed (values[j][i]) is then
# the wrong shape, which every reader refuses, where a square one would pass
# for a near-symmetric table (error4_1's cell_fall differs from its transpose
# by at most 3-6 %, under any simulation tolerance).
N_SLEW = 5
N_LOAD = 6
SLEW_LO_PCT = 20.0            # slew thresholds, % of VDD
SLEW_HI_PCT = 80.0
DELAY_PCT = 50.0              # input and output delay threshold
C_MIN = 0.5e-15               # smallest load index, F (a short local wire)
LOAD_FANOUT = 10.0            # largest load = this many times the largest pin capacitance
SLEW_MARGIN = 1.5             # largest input slew = this times the slowest own output slew
PROBE_FAST_SLEW = 1e-9        # 20-80 % slew of the probe's input ramps, s
PROBE_LOADS = (C_MIN, 10e-15)
DRIVER = "inv_2"              # the library cell whose output edges shape every input waveform
CHAIN_CAP = 2e-15             # extra load on each node of the waveform-capture chain, F
# Extra load on the captured node of each capture chain, F: one edge shape a
# load. A lightly loaded edge time-scaled to a slow slew is not the edge a
# slow real driver gives (a heavily loaded one, longer in its middle): with
# one light shape for every slew, a real inv_2 driver at 31 ns into 1.4 fF at
# ff gave a rise transition 9.5 % off the table (distem.liberty.verify). Each index
# slew takes the shape whose own slew is nearest (pick_shape).
SHAPE_LOADS = (0.0, 10e-15, 50e-15)
# Swing fractions at which the driver's edge is sampled: dense at the ends, where
# at 0.5 V the slow approach to the rail still moves the driven gate's current.
SHAPE_LEVELS = (0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5,
                0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 0.995, 0.999)
PROBE_WINDOW0 = 2e-6          # first probe window; doubled up to PROBE_TRIES times
PROBE_TRIES = 5
SETTLE_TOL = 0.02             # an output at the window's end must be this close (x VDD) to its rail
STEPS_PER_WINDOW = 4000       # .tran print step = window / this (the probe)
# A table point's own transient: the largest step its window / STEPS_PER_POINT,
# the edges resolved by truncation error (spice.TRTOL). The 30 points of
# error4_1's A->X rise at tt so took 1.6 s; as 30 instances in one transient at
# window / 4000, 13.3 s, no closer to window / 16000.
STEPS_PER_POINT = 100
JOBS = 2                      # corners simulated at once (one ngspice thread each)

SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")


# ---------------------------------------------------------------- netlist

@dataclass(frozen=True)
class Netlist:
    path: Path            # file the deck includes
    subckt: str           # subcircuit name
    pins: tuple[str, ...] # port order from the .subckt line
    source: str           # provenance text: repo-relative or $PDK_ROOT path


def subckt_pins(path: Path, name: str) -> tuple[str, ...]:
    """Port order of `.subckt name ...` in a netlist file (distem.spice.subckt_pins)."""
    if not path.is_file():
        raise DistemError(f"netlist {path} does not exist")
    return spice.subckt_pins(path.read_text(), name)


def provenance_path(path: Path) -> str:
    """A path without machine prefixes: repo-relative, or under $PDK_ROOT."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(paths.REPO))
    except ValueError:
        pass
    try:
        return "$PDK_ROOT/" + str(path.relative_to(paths.pdk_root().resolve()))
    except ValueError:
        raise DistemError(f"{path} is neither in the repository nor under $PDK_ROOT")


def netlist(path: Path, name: str, cell: Cell | None = None) -> Netlist:
    pins = subckt_pins(path, name)
    need = set(SUPPLY_PINS) | (set(cell.pins) if cell else set())
    missing = sorted(need - set(pins))
    if missing:
        raise DistemError(f"{path}: .subckt {name} lacks port(s) {', '.join(missing)} (has {' '.join(pins)})")
    return Netlist(Path(path), name, pins, provenance_path(path))


def extracted(run: Run) -> Netlist:
    """The cell's extracted netlist with parasitics (distem.lvs.extract_pex writes it)."""
    return netlist(run.pex_spice, run.cell.name, run.cell)


# ---------------------------------------------------------------- logic

def arcs_of(cell: Cell) -> list[dict]:
    """One timing arc per (input, output): the first sensitising side-input vector
    (in truth-table order) and the sense it gives. A pin whose output never follows
    it is an error: every input of a combinational cell must matter."""
    arcs = []
    for out in cell.outputs:
        fn = cell.functions[out]
        for pin in cell.inputs:
            others = [p for p in cell.inputs if p != pin]
            found = None
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                y0 = evaluate(fn, {**side, pin: 0})
                y1 = evaluate(fn, {**side, pin: 1})
                if y0 != y1:
                    found = (side, "positive_unate" if y1 == 1 else "negative_unate")
                    break
            if found is None:
                raise DistemError(f"{cell.name}: output {out} = {fn} does not depend on input {pin}")
            arcs.append({"pin": out, "related_pin": pin, "side": found[0], "timing_sense": found[1]})
    return arcs


def when_text(state: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


# ---------------------------------------------------------------- decks

def ramp(v0: float, v1: float, t0: float, slew: float) -> str:
    """PWL source whose 20-80 % time is `slew` (the full swing takes slew / 0.6)."""
    full = slew / ((SLEW_HI_PCT - SLEW_LO_PCT) / 100.0)
    return f"pwl(0 {v0} {t0:.6e} {v0} {t0 + full:.6e} {v1})"


class Deck:
    """Independent copies of the cell, each with its own sources and load.

    Instance k: supplies vp<k> (VPWR, VPB) and vn<k> (VGND, VNB), input
    sources vi<k>_<pin>, output nodes o<k>_<pin>, load cl<k>.
    """

    def __init__(self, nl: Netlist, corner: Corner, title: str, extra: tuple[Netlist, ...] = ()):
        self.nl, self.corner, self.title = nl, corner, title
        self.netlists = [nl] + [x for x in extra if x.path.resolve() != nl.path.resolve()]
        self.body: list[str] = []
        self.meas: list[str] = []
        self.names: list[str] = []
        self.sc: list[str] = []           # a .control script (run_control)
        self.n = 0

    def instance(self, inputs: dict[str, str], outputs: list[str], load: float) -> int:
        k, v = self.n, self.corner.vdd
        self.n += 1
        nodes = {"VPWR": f"p{k}", "VPB": f"p{k}", "VGND": f"n{k}", "VNB": f"n{k}"}
        self.body.append(f"vp{k} p{k} 0 {v}")
        self.body.append(f"vn{k} n{k} 0 0")
        for pin, src in inputs.items():
            nodes[pin] = f"i{k}_{pin}"
            self.body.append(f"vi{k}_{pin} i{k}_{pin} 0 {src}")
        for pin in outputs:
            nodes[pin] = f"o{k}_{pin}"
            self.body.append(f"cl{k}_{pin} o{k}_{pin} 0 {load:.6e}")
        unknown = [p for p in self.nl.pins if p not in nodes]
        if unknown:
            raise DistemError(f"{self.nl.source}: port(s) {', '.join(unknown)} of {self.nl.subckt} "
                              "are not supplies, inputs or outputs of the cell")
        self.body.append(f"x{k} " + " ".join(nodes[p] for p in self.nl.pins) + f" {self.nl.subckt}")
        return k

    def measure(self, name: str, text: str):
        self.names.append(name.lower())
        self.meas.append(f".meas tran {name} {text}")

    def text(self, includes: list[str], tstop: float, fast: bool = False) -> str:
        """The deck; `fast`: the step bounded by STEPS_PER_POINT and the edges by
        TRTOL, as every table point runs (else the print step STEPS_PER_WINDOW)."""
        step = tstop / (STEPS_PER_POINT if fast else STEPS_PER_WINDOW)
        return "\n".join([
            f"* {self.title}",
            *includes,
            spice.model_lines(self.corner).rstrip(),
            *([f".option trtol={spice.TRTOL:g}"] if fast else []),
            *self.body,
            # a little past tstop, so measures AT=tstop lie inside the simulated interval
            f".tran {step:.4e} {tstop * (1 + 1e-4):.6e}" + (f" 0 {step:.4e}" if fast else ""),
            *self.meas,
            ".end", ""])

    def run_control(self, folder: Path, name: str) -> dict[str, float]:
        """Run the deck's `.control` script (its transients and measures)."""
        folder.mkdir(parents=True, exist_ok=True)
        return self._run(folder, name, "\n".join([
            f"* {self.title}", *include_lines(self.netlists, folder),
            spice.model_lines(self.corner).rstrip(), *self.body,
            ".control", *self.sc, "quit", ".endc", ".end", ""]))

    def run(self, folder: Path, name: str, tstop: float, fast: bool = False) -> dict[str, float]:
        """Run the deck's .tran and .meas cards."""
        folder.mkdir(parents=True, exist_ok=True)
        return self._run(folder, name, self.text(include_lines(self.netlists, folder), tstop, fast))

    def _run(self, folder: Path, name: str, text: str) -> dict[str, float]:
        """Write and run `text`; every measure named must give a number, else
        DistemError naming the failures."""
        deck = folder / f"{name}.spice"
        deck.write_text(text)
        out = spice.run(deck, log=folder / f"{name}.log")
        return parse_measures(out, self.names, deck)


_PRINTED = re.compile(r"^i\(([a-z0-9_]+)\)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def op_currents(deck: Deck, folder: Path, name: str, sources: list[str], gmin: float) -> dict[str, float]:
    """Run the deck's DC operating point with `gmin` and return the current of
    every named source (A, ngspice's sign: + to - through the source); a source
    whose current is not printed raises, naming it."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    text = "\n".join([
        f"* {deck.title}",
        *include_lines(deck.netlists, folder),
        spice.model_lines(deck.corner).rstrip(),
        f".option gmin={gmin:g}",
        *deck.body,
        ".control", "op", *[f"print i({s})" for s in sources], ".endc", ".end", ""])
    path.write_text(text)
    out = spice.run(path, log=folder / f"{name}.log")
    got = {m.group(1).lower(): float(m.group(2)) for m in _PRINTED.finditer(out)}
    missing = [s for s in sources if s.lower() not in got]
    if missing:
        raise DistemError(f"{path}: no current printed for {', '.join(missing[:8])}")
    return {s.lower(): got[s.lower()] for s in sources}


def include_lines(nls: list[Netlist], folder: Path) -> list[str]:
    """.include lines; a netlist with ext2spice's '**FLOATING' tags (ngspice rejects
    them) is included from a cleaned copy in `folder`."""
    out = []
    for nl in nls:
        text = nl.path.read_text()
        clean = spice.clean_netlist(text)
        inc = nl.path.resolve()
        if clean != text:
            inc = folder / f"{nl.subckt}.clean.spice"
            inc.write_text(clean)
        out.append(f".include {inc}")
    return out


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)


def parse_measures(out: str, names: list[str], deck: Path) -> dict[str, float]:
    vals = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(out)}
    failed = [n for n in names if n not in vals or not math.isfinite(vals[n])]
    if failed:
        raise DistemError(f"{deck}: {len(failed)} .meas failed: {', '.join(failed[:12])}")
    return {n: vals[n] for n in names}


def shaped_points(v0: float, v1: float, t0: float, slew: float,
                  shape: list[list[float]]) -> list[tuple[float, float]]:
    """The (time, voltage) points of one edge following a measured driver waveform
    (`shape`: [swing fraction, time in 20-80 % slews from the 50 % point], ascending),
    time-scaled to `slew` and starting its swing at t0. The ends are extended by one
    interval to 0 and 1."""
    lv = [p[0] for p in shape]
    tn = [p[1] for p in shape]
    lv = [0.0] + lv + [1.0]
    tn = [tn[0] - (tn[1] - tn[0])] + tn + [tn[-1] + (tn[-1] - tn[-2])]
    return [(t0 + (t - tn[0]) * slew, v0 + l * (v1 - v0)) for l, t in zip(lv, tn)]


def shaped(v0: float, v1: float, t0: float, slew: float, shape: list[list[float]]) -> str:
    """PWL source holding v0 from time 0, then one shaped edge (shaped_points)."""
    pts = [(0.0, v0)] + shaped_points(v0, v1, t0, slew, shape)
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def shape_span(shape: list[list[float]]) -> float:
    """Duration of a shaped edge, in slews (ends extended as in `shaped`)."""
    tn = [p[1] for p in shape]
    return (tn[-1] - tn[0]) + (tn[1] - tn[0]) + (tn[-1] - tn[-2])


def add_driver_chains(d: Deck, drv: Netlist, drv_in: str, drv_out: str, t0: float) -> dict:
    """Chains of the driver cell, one per captured edge and SHAPE_LOADS entry:
    src -> s1 -> s2 -> s3 -> s4, each node loaded by CHAIN_CAP, s3 also by the
    fourth driver and the entry's load. The s3 waveform is a real library-cell
    edge with a real input and a real load; returns measure names per
    (edge, load index)."""
    v = d.corner.vdd
    d.body.append(f"vdrv drv 0 {v}")
    names = {}
    for e in ("rise", "fall"):
        src_edge = "fall" if e == "rise" else "rise"        # three inversions
        a, b = edge_levels(v, src_edge)
        for k, extra in enumerate(SHAPE_LOADS):
            w = f"w{e}{k}_"
            d.body.append(f"vsrc_{e}{k} {w}0 0 {ramp(a, b, t0, PROBE_FAST_SLEW)}")
            for j in range(1, 5):
                m = {"VPWR": "drv", "VPB": "drv", "VGND": "0", "VNB": "0", drv_in: f"{w}{j - 1}", drv_out: f"{w}{j}"}
                d.body.append(f"x{w}{j} " + " ".join(m[p] for p in drv.pins) + f" {drv.subckt}")
                d.body.append(f"c{w}{j} {w}{j} 0 {CHAIN_CAP + (extra if j == 3 else 0.0):.6e}")
            names[(e, k)] = []
            for i, lvl in enumerate(SHAPE_LEVELS):
                val = lvl * v if e == "rise" else (1 - lvl) * v
                # the last crossing: a coupling wiggle before the edge may cross the outer levels
                d.measure(f"s{e}{k}_{i}", f"when v({w}3)={val:.6g} {e}=last")
                names[(e, k)].append(f"s{e}{k}_{i}")
    return names


def shapes_from(m: dict, names: dict) -> dict[str, list[dict]]:
    """edge -> [{"slew_ns": the edge's own 20-80 % slew, "points": [[swing
    fraction, time in slews from the 50 % point], ...]}, ...], by slew."""
    out: dict[str, list[dict]] = {}
    for (e, k), ns in sorted(names.items()):
        t = dict(zip(SHAPE_LEVELS, (m[n] for n in ns)))
        t50, slew = t[0.5], t[SLEW_HI_PCT / 100] - t[SLEW_LO_PCT / 100]
        pts = [[lvl, round((t[lvl] - t50) / slew, 5)] for lvl in SHAPE_LEVELS]
        if any(b[1] <= a[1] for a, b in zip(pts, pts[1:])):
            raise DistemError(f"driver waveform ({e}, load {SHAPE_LOADS[k]:g} F) is not monotonic: {pts}")
        out.setdefault(e, []).append({"slew_ns": round(slew * 1e9, 6), "points": pts})
    for e in out:
        out[e].sort(key=lambda x: x["slew_ns"])
    return out


def pick_shape(family: list[dict], slew_ns: float) -> list[list[float]]:
    """The points of the shape whose own slew is nearest `slew_ns` (in ratio)."""
    if not family:
        raise DistemError("no driver edge shapes to pick from")
    return min(family, key=lambda x: abs(math.log(x["slew_ns"] / slew_ns)))["points"]


def edge_levels(vdd: float, edge: str) -> tuple[float, float]:
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


def add_timing_measures(d: Deck, k: int, inp: str, in_edge: str, out: str, out_edge: str,
                        t0: float, tstop: float, prefix: str = ""):
    v = d.corner.vdd
    lo, hi = v * SLEW_LO_PCT / 100, v * SLEW_HI_PCT / 100
    mid = v * DELAY_PCT / 100
    ie, oe = in_edge, out_edge
    o = f"v(o{k}_{out})"
    d.measure(f"{prefix}d{k}", f"trig v(i{k}_{inp}) val={mid} {ie}=1 targ {o} val={mid} {oe}=1")
    a, b = (lo, hi) if oe == "rise" else (hi, lo)
    d.measure(f"{prefix}t{k}", f"trig {o} val={a} {oe}=1 targ {o} val={b} {oe}=1")
    d.measure(f"{prefix}vo{k}", f"find {o} at={tstop:.6e}")


def add_charge_measures(d: Deck, k: int, inp: str, t0: float, tstop: float, prefix: str = ""):
    for tag, src in (("qp", f"vp{k}"), ("qn", f"vn{k}"), ("qi", f"vi{k}_{inp}")):
        d.measure(f"{prefix}{tag}{k}", f"integ i({src}) from={t0:.6e} to={tstop:.6e}")
        d.measure(f"{prefix}{tag}e{k}", f"find i({src}) at={tstop:.6e}")


def charges(m: dict, k: int, t0: float, tstop: float, prefix: str = "") -> dict[str, float]:
    """Charges over [t0, tstop] with each source's end-state leakage removed:
    delivered by VPWR (qp), sunk by VGND (qn), delivered by the input (qi)."""
    w = tstop - t0
    q = {tag: m[f"{prefix}{tag}{k}"] - m[f"{prefix}{tag}e{k}"] * w for tag in ("qp", "qn", "qi")}
    # ngspice's i(V) runs from + to - through the source: a delivering supply is negative.
    return {"qp": -q["qp"], "qn": q["qn"], "qi": -q["qi"]}


def settled(m: dict, k: int, vdd: float, out_edge: str, where: str, prefix: str = ""):
    want = vdd if out_edge == "rise" else 0.0
    got = m[f"{prefix}vo{k}"]
    if abs(got - want) > SETTLE_TOL * vdd:
        raise DistemError(f"{where}: instance {k} output at the window's end is {got:.4f} V, "
                          f"not settled to {want} V: the window is too short")


# ---------------------------------------------------------------- probe

def nice(x: float, digits: int = 2) -> float:
    """Round to `digits` significant figures, so indices read well in the Liberty."""
    return float(f"{x:.{digits}g}")


def geometric(lo: float, hi: float, n: int) -> list[float]:
    r = (hi / lo) ** (1.0 / (n - 1))
    return [nice(lo * r ** i) for i in range(n)]


def driver_shapes(corner: Corner, drv: Netlist, drv_cell: Cell, folder: Path) -> dict[str, list[dict]]:
    """The driver cell's real output edges at `corner` (shapes_from): chains of
    it in a deck of their own, measured once for every cell and step that asks
    with the same deck (distem.reuse: keyed by the deck's text and the
    contents of its netlist and model file). The window starts at
    PROBE_WINDOW0 and doubles while an edge has not finished in it."""
    window = PROBE_WINDOW0
    for attempt in range(PROBE_TRIES):
        d = Deck(drv, corner, f"driver edge shapes {drv.subckt} {corner.name}")
        names = add_driver_chains(d, drv, drv_cell.inputs[0], drv_cell.outputs[0], window * 0.01)
        text = d.text(include_lines(d.netlists, folder), window)

        def compute() -> dict:
            m = d.run(folder, "shapes", window)
            return {"window_ns": window * 1e9, "shapes": shapes_from(m, names)}
        try:
            return reuse.once("shapes", text, folder, compute)["shapes"]
        except DistemError:
            if attempt == PROBE_TRIES - 1:
                raise
            window *= 2
    raise AssertionError("unreachable")


def probe(nl: Netlist, cell: Cell, corner: Corner, folder: Path, drv: Netlist, drv_cell: Cell) -> dict:
    """Pin capacitance, own output slew/delay at two loads, and the
    driver cell's real output edges (the shape of every table's input waveform)."""
    v = corner.vdd
    arcs = arcs_of(cell)
    window = PROBE_WINDOW0
    for attempt in range(PROBE_TRIES):
        t0 = window * 0.01
        d = Deck(nl, corner, f"probe {cell.name} {corner.name}")
        plan = []
        for arc in arcs:
            for out_edge in ("rise", "fall"):
                in_edge = out_edge if arc["timing_sense"] == "positive_unate" else \
                    ("fall" if out_edge == "rise" else "rise")
                v0, v1 = edge_levels(v, in_edge)
                for load in PROBE_LOADS:
                    srcs = {p: str(v * b) for p, b in arc["side"].items()}
                    srcs[arc["related_pin"]] = ramp(v0, v1, t0, PROBE_FAST_SLEW)
                    k = d.instance(srcs, list(cell.outputs), load)
                    add_timing_measures(d, k, arc["related_pin"], in_edge, arc["pin"], out_edge, t0, window)
                    add_charge_measures(d, k, arc["related_pin"], t0, window)
                    plan.append((arc, in_edge, out_edge, load, k))
        try:
            m = d.run(folder, "probe", window, fast=True)
            for arc, ie, oe, load, k in plan:
                settled(m, k, v, oe, f"{folder}/probe.spice")
            break
        except DistemError:
            # The window is sized from nothing yet: double it a fixed number of times.
            if attempt == PROBE_TRIES - 1:
                raise
            window *= 2
    pincap: dict[str, dict[str, float]] = {}
    own: dict = {}
    for arc, ie, oe, load, k in plan:
        if load == PROBE_LOADS[0]:
            q = charges(m, k, t0, window)
            pincap.setdefault(arc["related_pin"], {})[ie] = abs(q["qi"]) / v
        own.setdefault((arc["related_pin"], arc["pin"], oe), {})[load] = (m[f"d{k}"], m[f"t{k}"])
    return {"window": window, "t0": t0, "pincap": pincap, "own": own,
            "shapes": driver_shapes(corner, drv, drv_cell, folder)}


def leakage(nl: Netlist, cell: Cell, corner: Corner, folder: Path,
            gmin: float = spice.GMIN_STATIC) -> list[dict]:
    """Leakage power (nW) in every input state: one DC operating point with gmin
    lowered (spice.GMIN_STATIC), one instance a state. The power is what the
    VPWR/VPB source and the inputs held high deliver into the cell."""
    v = corner.vdd
    d = Deck(nl, corner, f"leakage {cell.name} {corner.name} gmin {gmin:g}")
    states = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = dict(zip(cell.inputs, bits))
        states.append((state, d.instance({p: str(v * b) for p, b in state.items()}, list(cell.outputs), C_MIN)))
    probes = [f"vp{k}" for _, k in states] + [f"vi{k}_{p}" for _, k in states for p in cell.inputs]
    currents = op_currents(d, folder, "leakage", probes, gmin)
    out = []
    for state, k in states:
        p = -currents[f"vp{k}"] * v - sum(currents[f"vi{k}_{pin}".lower()] * v * b for pin, b in state.items())
        out.append({"when": when_text(state), "value": p * 1e9})   # nW
    return out


def linear_at(points: dict[float, float], c: float) -> float:
    (c0, y0), (c1, y1) = sorted(points.items())
    return y0 + (y1 - y0) * (c - c0) / (c1 - c0)


def choose_indices(pr: dict) -> dict:
    cmax_pin = max(max(e.values()) for e in pr["pincap"].values())
    c_hi = LOAD_FANOUT * cmax_pin
    loads = geometric(C_MIN * 1e12, c_hi * 1e12, N_LOAD)              # pF
    fast = min(vals[C_MIN][1] for vals in pr["own"].values())
    slow = max(linear_at({c: dt[1] for c, dt in vals.items()}, c_hi) for vals in pr["own"].values())
    slews = geometric(fast / 2 * 1e9, SLEW_MARGIN * slow * 1e9, N_SLEW)  # ns
    dmax = max(linear_at({c: dt[0] for c, dt in vals.items()}, c_hi) for vals in pr["own"].values())
    return {"slews": slews, "loads": loads, "own_slew_fast_ns": fast * 1e9,
            "own_slew_slow_ns": slow * 1e9, "delay_max_est_ns": dmax * 1e9}


# ---------------------------------------------------------------- tables

def arc_window(idx: dict, family: list[dict]) -> tuple[float, float]:
    """t0 and tstop for an arc's points: the slowest input edge, then 4x the slowest response
    estimated from the probe (the settle check catches an estimate that is short). One
    window for every point: a point's energy integrates the supply's slow tail (a stack's
    inner nodes settle for microseconds at 0.5 V), and a window cut to the point's own
    response dropped error4_1's rise energy by up to 6 %."""
    smax = max(idx["slews"]) * 1e-9
    full = max(s * 1e-9 * shape_span(pick_shape(family, s)) for s in idx["slews"])
    resp = (idx["delay_max_est_ns"] + idx["own_slew_slow_ns"]) * 1e-9
    t0 = 0.02 * full + 1e-9
    return t0, t0 + full + 4 * (resp + smax)


def measure_arc(nl: Netlist, cell: Cell, corner: Corner, arc: dict, out_edge: str,
                idx: dict, shapes: dict, folder: Path) -> dict:
    """The tables of one arc and output edge: every (slew, load) point a
    transient of its own in one ngspice process (`alter` of the input edge and
    the load between runs) over the arc's window (arc_window), its step bounded
    by STEPS_PER_POINT and the truncation error by spice.TRTOL. An output not
    settled at the window's end fails, naming the point (settled)."""
    v = corner.vdd
    in_edge = out_edge if arc["timing_sense"] == "positive_unate" else ("fall" if out_edge == "rise" else "rise")
    v0, v1 = edge_levels(v, in_edge)
    t0, tstop = arc_window(idx, shapes[in_edge])
    name = f"{arc['related_pin']}_{arc['pin']}_{out_edge}"
    d = Deck(nl, corner, f"{cell.name} {corner.name} {arc['related_pin']} {in_edge} -> {arc['pin']} {out_edge}")
    srcs = {p: str(v * b) for p, b in arc["side"].items()}
    srcs[arc["related_pin"]] = "pwl(0 0 1 0)"          # every run alters it
    d.instance(srcs, list(cell.outputs), C_MIN)
    tmax = tstop / STEPS_PER_POINT
    d.sc.append(f"option trtol={spice.TRTOL:g}")
    for i, s in enumerate(idx["slews"]):
        src = shaped(v0, v1, t0, s * 1e-9, pick_shape(shapes[in_edge], s))
        for j, c in enumerate(idx["loads"]):
            d.sc.append(f"alter @vi0_{arc['related_pin']}[pwl] = [ {src[4:-1]} ]")
            d.sc += [f"alter @cl0_{o}[capacitance] = {c * 1e-12:.6e}" for o in cell.outputs]
            d.sc.append(f"tran {tmax:.4e} {tstop * (1 + 1e-4):.6e} 0 {tmax:.4e}")
            n0 = len(d.meas)
            pre = f"p{i}_{j}_"
            add_timing_measures(d, 0, arc["related_pin"], in_edge, arc["pin"], out_edge, t0, tstop, pre)
            add_charge_measures(d, 0, arc["related_pin"], t0, tstop, pre)
            # this point's measures run in the script, after its transient
            d.sc += [line[1:] for line in d.meas[n0:]]
            del d.meas[n0:]
    m = d.run_control(folder, name)
    delay = [[0.0] * N_LOAD for _ in range(N_SLEW)]
    trans = [[0.0] * N_LOAD for _ in range(N_SLEW)]
    energy = [[0.0] * N_LOAD for _ in range(N_SLEW)]
    for i in range(N_SLEW):
        for j, c in enumerate(idx["loads"]):
            pre = f"p{i}_{j}_"
            settled(m, 0, v, out_edge, f"{folder / name}.spice, point (slew {idx['slews'][i]} ns, "
                                       f"load {c} pF)", pre)
            delay[i][j] = m[f"{pre}d0"] * 1e9
            trans[i][j] = m[f"{pre}t0"] * 1e9
            q = charges(m, 0, t0, tstop, pre)
            e = v * (q["qp"] + q["qn"]) / 2 - c * 1e-12 * v * v / 2
            energy[i][j] = e * 1e12                                  # pJ
    return {"delay": delay, "transition": trans, "energy": energy, "window_ns": tstop * 1e9}


# ---------------------------------------------------------------- driver

def characterize(cell: Cell, corner: Corner | str, nl: Netlist | None = None,
                 out: Path | None = None, folder: Path | None = None) -> dict:
    """Measure `cell` at `corner`; write the data as JSON (build/<cell>/lib/<corner>.json
    unless `out` says otherwise) and return it. `nl` defaults to the extracted netlist."""
    corner = get_corner(corner) if isinstance(corner, str) else corner
    run = Run.of(cell)
    nl = nl or extracted(run)
    folder = folder or (run.sub("lib") / corner.name)
    out = out or (run.sub("lib") / f"{corner.name}.json")
    start = time.monotonic()
    drv_cell = registry()[DRIVER]
    drv = nl if drv_cell.name == cell.name else extracted(Run.of(drv_cell))
    pr = probe(nl, cell, corner, folder, drv, drv_cell)
    leak = leakage(nl, cell, corner, folder)
    idx = choose_indices(pr)
    arcs = []
    for arc in arcs_of(cell):
        tables = {"pin": arc["pin"], "related_pin": arc["related_pin"], "timing_sense": arc["timing_sense"],
                  "side": arc["side"], "index_1": idx["slews"], "index_2": idx["loads"]}
        for oe in ("rise", "fall"):
            r = measure_arc(nl, cell, corner, arc, oe, idx, pr["shapes"], folder)
            tables[f"cell_{oe}"] = r["delay"]
            tables[f"{oe}_transition"] = r["transition"]
            tables[f"{oe}_power"] = r["energy"]
        arcs.append(tables)
    pins = {}
    for p in cell.inputs:
        caps = pr["pincap"][p]
        pins[p] = {"direction": "input", "rise_capacitance": caps["rise"] * 1e12,
                   "fall_capacitance": caps["fall"] * 1e12,
                   "capacitance": (caps["rise"] + caps["fall"]) / 2 * 1e12,
                   "max_transition": max(idx["slews"])}
    for p in cell.outputs:
        pins[p] = {"direction": "output", "function": cell.functions[p], "max_capacitance": max(idx["loads"])}
    data = {
        "cell": cell.name, "corner": corner.name, "model": corner.model,
        "vdd": corner.vdd, "temp": corner.temp, "netlist": nl.source,
        "units": {"time": "ns", "capacitance": "pF", "energy": "pJ", "leakage": "nW"},
        "thresholds": {"slew_lower": SLEW_LO_PCT, "slew_upper": SLEW_HI_PCT,
                       "input": DELAY_PCT, "output": DELAY_PCT},
        "input_waveform": {"driver": drv.source, "chain_cap_pF": CHAIN_CAP * 1e12,
                           "shape_loads_pF": [x * 1e12 for x in SHAPE_LOADS], "shapes": pr["shapes"]},
        "pins": pins, "arcs": arcs, "leakage": leak, "leakage_gmin": spice.GMIN_STATIC,
        "cell_leakage_power": sum(x["value"] for x in leak) / len(leak),
        "probe": {"own_slew_fast_ns": idx["own_slew_fast_ns"], "own_slew_slow_ns": idx["own_slew_slow_ns"],
                  "delay_max_est_ns": idx["delay_max_est_ns"], "window_ns": pr["window"] * 1e9},
        "runtime_s": round(time.monotonic() - start, 1),
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return data


def characterize_corners(cell: Cell, corners: list[str], nl: Netlist | None = None,
                         root: Path | None = None) -> dict[str, dict]:
    """Both corners at once (JOBS ngspice runs in parallel, one thread each)."""
    def one(name: str) -> dict:
        out = folder = None
        if root is not None:
            out, folder = root / f"{name}.json", root / name
        return characterize(cell, name, nl, out, folder)
    with spice.pool(max_workers=JOBS) as pool:
        return dict(zip(corners, pool.map(one, corners)))


def load(cell: Cell, corner: str) -> dict:
    path = Run.of(cell).root / "lib" / f"{corner}.json"
    if not path.is_file():
        raise DistemError(f"{path}: no characterisation data (run distem.characterize for {cell.name} {corner})")
    return json.loads(path.read_text())
