"""Capture check of a sequential cell (flip-flop or latch) at 0.5 V.

One ngspice process drives a fixed D sequence into the cell and measures Q
with `.meas` cards; Python compares each sample with what the cell must
hold. The check can fail: a Q sampled on the wrong value, a Q stuck between
the rails or an expected transition that never happens all make `ok` False.

Stimulus (ideal PWL sources, EDGE_S from 0 % to 100 %, every edge of the
clock and of D the same):

    cycle k, period T:  [kT, kT+T/2) clock low,  [kT+T/2, (k+1)T) clock high
    D changes (when the value differs) at kT + T/4 to u_k (clock low)
                                       and kT + 3T/4 to v_k (clock high)

so D moves in both clock phases, a quarter period from every clock edge.
  flop  (pins D, CLK, Q; rising edge): the edge at kT+T/2 captures u_k; the
        change to v_k (slave transparent, master closed) and the change to
        u_{k+1} (master transparent, slave closed) must not reach Q.
  latch (pins D, GATE, Q; transparent while GATE=1): at the opening edge Q
        takes u_k, follows D to v_k while open, and holds v_k after the
        closing edge (k+1)T while D moves to u_{k+1}.

Q is sampled SAMPLE_LEAD_S before three events of every cycle: the high-phase
D change (kT+3T/4, "after_edge": the value just captured / passed), the
falling clock edge ((k+1)T, "before_fall") and the next rising edge
((k+1)T+T/2, "held": the value held into the next active edge). A sample is
a 0 or 1 only within RAIL_FRACTION of a rail. The D table (U, V below) holds
and toggles the captured value and captures both values, for both kinds.

Timing (50 %-50 %, from the clock or D crossing VDD/2 to Q crossing VDD/2 in
the expected direction): clk_to_q of every edge where Q must change (flop:
rising CLK; latch: GATE opening) and, for a latch, d_to_q of every D change
that must pass while the latch is open. A timing measure that ngspice reports
as failed (Q never made the transition) is a fault; one that is absent from
the output is a ReportError, as is any absent Q sample.

Sizing (measured, see PERIOD_S): the pre-layout proof_dff (24 devices,
tests/cases/cells/proof_dff, committed point) driven as here with 20 ns
edges and 5 fF on Q, run with a 40 us period, measured at 0.5 V, 25 C:
    clk-to-Q (50 %-50 %)          tt 0.18 / 0.20 us (rise / fall)
                                  ss 0.70 / 0.87 us
    CLK 50 % to Q within 10 % of the rail   tt 0.23 us, ss 1.05 us
    D 50 % to the master's MB within 10 %   tt 0.10 us, ss 0.43 us
(the proof_latch: GATE-to-Q 0.13 us tt, 0.51 us ss; D-to-Q 0.11 / 0.40 us).
Every sample and every D change sits a quarter period from the edge before
it, so T/4 must hold the slowest settling with margin: T/4 = 3 us, about 3x
the ss settling of 1.05 us (13x at tt), gives PERIOD_S = 12 us at every
corner. A cell slower than that fails the check by design; it needs a longer
PERIOD_S, never a looser check.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import paths, spice
from .corners import corner as get_corner
from .errors import DistemError, ReportError

EDGE_S = 20e-9            # 0-100 % edge of every PWL source (D and clock)
LOAD_F = 5e-15            # capacitor on Q
PERIOD_S = 12e-6          # clock period (sizing: module docstring)
SAMPLE_LEAD_S = 20e-9     # Q sampled this long before the event it precedes
RAIL_FRACTION = 0.10      # a sample reads 0/1 only within 10 % of VDD of a rail
STEP_MAX_S = EDGE_S       # ngspice max time step, edges and flat stretches alike
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
KINDS = ("flop", "latch")

# D during the low phase (u_k) and the high phase (v_k) of cycle k.
# flop captures u:  1 1 0 0 1 0 1 1 0 0  (holds at 1->1, 0->0; toggles)
# latch captures v: 0 1 1 0 0 0 1 0 1 0  (holds at 1->1, 0->0->0; toggles)
# v_k != u_k (D moves while the clock is high) in cycles 0, 2, 4, 7, 8, and
# u_{k+1} != v_k (D moves while the clock is low) after cycles 0, 1, 2, 3, 5, 8.
U = (1, 1, 0, 0, 1, 0, 1, 1, 0, 0)
V = (0, 1, 1, 0, 0, 0, 1, 0, 1, 0)

_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")
_FAILED = re.compile(r"^Error: measure\s+(\w+)\s")
_MEAS_HEADER = "Measurements for Transient Analysis"


def expected_q(kind: str, u=U, v=V) -> list[dict[str, int | None]]:
    """Per cycle: the Q each sample must read (None: unknown, the power-up state)."""
    if kind not in KINDS:
        raise DistemError(f"unknown sequential kind '{kind}' (known: {', '.join(KINDS)})")
    if len(u) != len(v) or len(u) < 8:
        raise DistemError("the D table needs equal u and v of at least 8 cycles")
    rows = []
    for k in range(len(u)):
        if kind == "flop":
            rows.append({"after_edge": u[k], "before_fall": u[k], "held": u[k],
                         "captured": u[k], "before_edge": u[k - 1] if k else None})
        else:
            rows.append({"after_edge": u[k], "before_fall": v[k], "held": v[k],
                         "captured": v[k], "before_edge": v[k - 1] if k else None})
    return rows


def edges(period: float) -> dict[str, tuple[int, list[tuple[float, int]]]]:
    """The stimulus as logic: signal ("d", "clk") -> (value at t=0, [(start of
    an edge, the value it goes to), ...]). Each edge is a linear EDGE_S ramp
    in the deck (its 50 % point EDGE_S / 2 after its start); a model under a
    logic simulator sees the same changes at those 50 % points."""
    d, level = [], U[0]
    for k in range(len(U)):
        for t, val in ((k * period + period / 4, U[k]), (k * period + 3 * period / 4, V[k])):
            if val != level:
                d.append((t, val))
                level = val
    clk = []
    for k in range(len(U)):
        clk += [(k * period + period / 2, 1), ((k + 1) * period, 0)]
    return {"d": (U[0], d), "clk": (0, clk)}


def _pwl_points(initial: int, changes: list[tuple[float, int]], vdd: float) -> str:
    pts, level = [(0.0, initial * vdd)], initial
    for t, val in changes:
        pts += [(t, level * vdd), (t + EDGE_S, val * vdd)]
        level = val
    return " ".join(f"{t:.6e} {x:.4g}" for t, x in pts)


def _d_points(period: float, vdd: float) -> str:
    return _pwl_points(*edges(period)["d"], vdd)


def _clk_points(period: float, vdd: float) -> str:
    return _pwl_points(*edges(period)["clk"], vdd)


def _sample_times(period: float) -> list[dict[str, float]]:
    return [{"after_edge": k * period + 3 * period / 4 - SAMPLE_LEAD_S,
             "before_fall": (k + 1) * period - SAMPLE_LEAD_S,
             "held": (k + 1) * period + period / 2 - SAMPLE_LEAD_S}
            for k in range(len(U))]


def timing_plan(kind: str, period: float) -> list[dict]:
    """The timing measures: name, trigger signal, its edge time, Q direction, cycle."""
    exp = expected_q(kind)
    plan = []
    for k, row in enumerate(exp):
        edge = k * period + period / 2
        if row["before_edge"] is not None and row["after_edge"] != row["before_edge"]:
            plan.append({"name": f"tcq{k}", "what": "clk_to_q", "cycle": k, "trig": "clk",
                         "trig_rise": True, "t0": edge, "q_rise": bool(row["after_edge"])})
        if kind == "latch" and row["before_fall"] != row["after_edge"]:
            t0 = k * period + 3 * period / 4
            plan.append({"name": f"tdq{k}", "what": "d_to_q", "cycle": k, "trig": "d",
                         "trig_rise": bool(V[k]), "t0": t0, "q_rise": bool(V[k])})
    return plan


def deck_text(netlist: Path, subckt: str, pin_order: tuple[str, ...], roles: dict[str, str],
              corner, kind: str, period: float = PERIOD_S) -> str:
    """The ngspice deck: sources, the cell, the load, the .meas cards."""
    nodes = {**SUPPLIES, roles["d"]: "d", roles["clk"]: "clk", roles["q"]: "q"}
    spice.require_pins(subckt, pin_order, nodes)
    vdd = corner.vdd
    tstop = len(U) * period + period / 2
    lines = [f"* distem.seqbench: {kind} {subckt} at {corner.name}, generated",
             spice.model_lines(corner).rstrip(),
             f".include {netlist}",
             f"VDD vdd 0 {vdd}",
             f"VD d 0 PWL({_d_points(period, vdd)})",
             f"VCLK clk 0 PWL({_clk_points(period, vdd)})",
             f"XDUT {' '.join(nodes[p] for p in pin_order)} {subckt}",
             f"CLOAD q 0 {LOAD_F:.3e}",
             f".tran {STEP_MAX_S:.3e} {tstop:.6e} 0 {STEP_MAX_S:.3e}"]
    for k, times in enumerate(_sample_times(period)):
        for key, t in times.items():
            lines.append(f".meas tran q_{key}{k} FIND v(q) AT={t:.6e}")
    half = vdd / 2
    for m in timing_plan(kind, period):
        trig = "RISE" if m["trig_rise"] else "FALL"
        targ = "RISE" if m["q_rise"] else "FALL"
        td = m["t0"] - EDGE_S
        lines.append(f".meas tran {m['name']} TRIG v({m['trig']}) VAL={half:g} TD={td:.6e} {trig}=1 "
                     f"TARG v(q) VAL={half:g} TD={td:.6e} {targ}=1")
    lines += [".end", ""]
    return "\n".join(lines)


def measure_names(kind: str, period: float = PERIOD_S) -> list[str]:
    """Every .meas the deck of `kind` writes: the Q samples, then the timings."""
    names = [f"q_{key}{k}" for k in range(len(U)) for key in ("after_edge", "before_fall", "held")]
    return names + [m["name"] for m in timing_plan(kind, period)]


def parse_measures(text: str, names: list[str]) -> dict[str, float | None]:
    """Each named .meas result from ngspice's output: a number (read from the
    lines after "Measurements for Transient Analysis"), or None when ngspice
    reports that measure as failed ("Error: measure NAME ..." on stderr).
    ReportError when a name is neither printed nor reported failed (output
    truncated, simulation cut short or deck wrong)."""
    values: dict[str, float] = {}
    failed: set[str] = set()
    in_block = False
    for line in text.splitlines():
        if line.strip() == _MEAS_HEADER:
            in_block = True
            continue
        m = _MEAS.match(line) if in_block else None
        if m:
            try:
                values[m.group(1).lower()] = float(m.group(2))
            except ValueError as exc:
                raise ReportError(f"ngspice measure line is not a number: {line.strip()}") from exc
            continue
        f = _FAILED.match(line)
        if f:
            failed.add(f.group(1).lower())
    out: dict[str, float | None] = {}
    absent = []
    for n in names:
        key = n.lower()
        if key in values and key in failed:
            raise ReportError(f"ngspice measure {n} is both printed and reported failed")
        if key in values:
            out[n] = values[key]
        elif key in failed:
            out[n] = None
        else:
            absent.append(n)
    if absent:
        raise ReportError(f"ngspice output lacks the measure(s) {', '.join(absent[:5])}"
                          + (f" and {len(absent) - 5} more" if len(absent) > 5 else ""))
    return out


def _logic(v: float, vdd: float) -> int | None:
    if v >= (1 - RAIL_FRACTION) * vdd:
        return 1
    if v <= RAIL_FRACTION * vdd:
        return 0
    return None


def evaluate(meas: dict[str, float | None], kind: str, vdd: float,
             period: float = PERIOD_S) -> dict:
    """Compare the measures with the expected Q; the verdict and the records."""
    exp = expected_q(kind)
    times = _sample_times(period)
    faults, cycles = [], []
    for k, row in enumerate(exp):
        samples = []
        for key in ("after_edge", "before_fall", "held"):
            name = f"q_{key}{k}"
            v = meas[name]
            if v is None:
                raise ReportError(f"ngspice could not sample Q ({name} at {times[k][key]:.4e} s)")
            val = _logic(v, vdd)
            ok = val == row[key]
            if val is None:
                faults.append(f"cycle {k} {key}: Q = {v:.3f} V is not within "
                              f"{RAIL_FRACTION:.0%} of a rail")
            elif not ok:
                faults.append(f"cycle {k} {key}: Q = {val}, expected {row[key]}")
            samples.append({"at": key, "t_s": times[k][key], "v": v, "value": val,
                            "expected": row[key], "ok": ok})
        cycles.append({"cycle": k, "d_low": U[k], "d_high": V[k], "captured": row["captured"],
                       "samples": samples, "ok": all(s["ok"] for s in samples)})
    timings = []
    for m in timing_plan(kind, period):
        t = meas[m["name"]]
        late = t is not None and t > period / 4 - SAMPLE_LEAD_S
        if t is None:
            faults.append(f"cycle {m['cycle']}: Q never {'rises' if m['q_rise'] else 'falls'} "
                          f"after the {m['what']} edge")
        elif t <= 0 or late:
            faults.append(f"cycle {m['cycle']}: {m['what']} = {t:.4e} s is outside (0, "
                          f"{period / 4 - SAMPLE_LEAD_S:.3e}) s")
        timings.append({"cycle": m["cycle"], "what": m["what"], "q_rise": m["q_rise"],
                        "delay_s": t})
        cycles[m["cycle"]].setdefault(m["what"] + "_s", t)
    return {"cycles": cycles, "timings": timings, "faults": faults, "ok": not faults}


def capture_check(netlist: Path, subckt: str, pins: tuple[str, ...], corner: str,
                  folder: Path, kind: str = "flop") -> dict:
    """Run the capture check of `subckt` (in `netlist`) at one corner in `folder`.

    pins: the cell's names of (data, clock, output), e.g. ("D", "CLK", "Q")
    for a flop, ("D", "GATE", "Q") for a latch; every other subckt pin must be
    a supply (VPWR VPB VGND VNB). Returns the record (key "ok": the verdict).
    """
    if kind not in KINDS:
        raise DistemError(f"unknown sequential kind '{kind}' (known: {', '.join(KINDS)})")
    if len(pins) != 3 or len(set(pins)) != 3:
        raise DistemError(f"pins must name (data, clock, output), three distinct pins: {pins}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DistemError(f"netlist {netlist} is missing")
    c = get_corner(corner)
    text = netlist.read_text()
    pin_order = spice.subckt_pins(text, subckt)
    roles = dict(zip(("d", "clk", "q"), pins))
    folder.mkdir(parents=True, exist_ok=True)
    local = folder / f"{subckt}.spice"
    local.write_text(spice.clean_netlist(text))
    deck = folder / "seqbench.spice"
    deck.write_text(deck_text(Path(local.name), subckt, pin_order, roles, c, kind))
    out = spice.run(deck, log=folder / "seqbench.ngspice.log")
    res = evaluate(parse_measures(out, measure_names(kind)), kind, c.vdd)
    cq = [t["delay_s"] for t in res["timings"] if t["what"] == "clk_to_q" and t["delay_s"]]
    return {
        "cell": subckt, "kind": kind, "pins": dict(roles),
        "corner": c.name, "model": c.model, "vdd": c.vdd, "temp": c.temp,
        "models": "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (continuous)",
        "netlist": paths.portable(netlist),
        "edge_s": EDGE_S, "period_s": PERIOD_S, "load_f": LOAD_F,
        "sample_lead_s": SAMPLE_LEAD_S, "rail_fraction": RAIL_FRACTION,
        "thresholds": {"delay": "50%-50%"},
        "d_low": list(U), "d_high": list(V),
        **res,
        "clk_to_q_max_s": max(cq) if cq else None,
        "clk_to_q_min_s": min(cq) if cq else None,
    }
