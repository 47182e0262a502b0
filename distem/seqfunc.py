"""Post-extraction functional bench of a flop (step sim.<corner>).

The cell's extracted netlist (Run.pex_spice, parasitic C) runs the capture
bench of distem.seqbench at the corner: its deck, D table (D held and
toggled, both values captured, D moving in both clock phases), load and
period, Q sampled three times a cycle and judged there (a sample counts as
0 or 1 only within seqbench.RAIL_FRACTION, 10 %, of a rail; every
clock-to-Q of a toggling edge must complete in time).

The same stimulus drives the cell's Verilog model under Icarus, with and
without USE_POWER_PINS: every D and CLK change at the 50 % point of the
deck's edge (seqbench.edges), Q printed at the deck's sample times (the
echo of CLK and D on each line is checked against the stimulus). Icarus' Q
must be the [ff] group's next state captured at the edge before (the
model against the cell's data), and every SPICE sample must equal Icarus'
Q at that time (the layout against the model). A missing line, a missing
END or an X/Z fails loudly (bench.parse_icarus).

Window (seqbench.PERIOD_S, sized there on the pre-layout proof flop), as
measured on the extracted dff_1 with this deck: clock-to-Q (50 %-50 %,
rise / fall) tt 326 / 431 ns, ss 1371 / 1910 ns, ff 97 / 120 ns; every Q
sample, 2.98 us after the edge, sat within 0.02 mV of its rail. The ss fall
leaves 1.07 us of those 2.98 us: a flop about 1.5x slower at ss fails the
bench by design and needs a longer PERIOD_S, never a looser check. The same
figures read from the committed Liberty at this deck's point (CLK 12 ns
20-80 %, 5 fF) agree within 1.5 % at tt (tests/test_seqfunc.py).

Record: build/<cell>/sim/<corner>.json (clock-to-Q of every toggling edge,
every sample with both values, faults, ok); work files in
build/<cell>/sim/<corner>/.
"""
from __future__ import annotations

import json
import time
from pathlib import Path

from . import bench, paths, seqbench, vectors
from .artifacts import Run
from .cells import Cell
from .corners import corner as get_corner
from .errors import DistemError
from .result import StepResult

SAMPLE_KEYS = ("after_edge", "before_fall", "held")


def roles(cell: Cell) -> tuple[str, str, str]:
    """(data, clock, output) of a rising-edge flop, from its cell data: the
    [ff] next state (a data input), the clock it is clocked on, and the
    output whose function is the state variable (Q = IQ)."""
    if cell.kind != "flop":
        raise DistemError(f"{cell.name}: the flop functional bench needs kind 'flop', not '{cell.kind}'")
    data = cell.ff["next_state"]
    if data not in cell.data_inputs:
        raise DistemError(f"{cell.name}: next_state '{data}' is not one data input; the bench "
                          "drives one data pin")
    outs = [o for o in cell.outputs if cell.functions[o] == cell.ff["state"][0]]
    if len(outs) != 1 or len(cell.outputs) != 1 or len(cell.inputs) != 2:
        raise DistemError(f"{cell.name}: the bench drives one data and one clock input and reads one "
                          f"output equal to {cell.ff['state'][0]}; pins are {cell.inputs} -> {cell.outputs}")
    return data, cell.clock, outs[0]


def sample_plan(period: float = seqbench.PERIOD_S) -> list[tuple[int, str, float]]:
    """(cycle, sample key, time s) of every Q sample, in time order."""
    plan = [(k, key, t[key]) for k, t in enumerate(seqbench._sample_times(period)) for key in SAMPLE_KEYS]
    return sorted(plan, key=lambda s: s[2])


def _ps(t: float) -> int:
    return round(t * 1e12)


def stimulus(period: float = seqbench.PERIOD_S) -> list[tuple[int, str, int]]:
    """Every logic change of the deck's sources at its edge's 50 % point:
    (time ps, "d" or "clk", value), in time order."""
    half = seqbench.EDGE_S / 2
    ev = [(_ps(t + half), sig, v) for sig, (_, ch) in seqbench.edges(period).items() for t, v in ch]
    return sorted(ev)


def levels_at(t_ps: int, period: float = seqbench.PERIOD_S) -> dict[str, int]:
    """The logic level of "d" and "clk" at t_ps (after every change before it)."""
    out = {sig: init for sig, (init, _) in seqbench.edges(period).items()}
    for t, sig, v in stimulus(period):
        if t <= t_ps:
            out[sig] = v
    return out


def testbench(cell: Cell, period: float = seqbench.PERIOD_S) -> tuple[str, list[dict[str, int]]]:
    """The Icarus testbench of the deck's stimulus, and the CLK/D levels each
    sample line must echo."""
    data, clk, out = roles(cell)
    pin = {"d": data, "clk": clk}
    init = {sig: i for sig, (i, _) in seqbench.edges(period).items()}
    plan = sample_plan(period)
    events = [(t, 0, sig, v) for t, sig, v in stimulus(period)]
    events += [(_ps(ts), 1, n, None) for n, (_, _, ts) in enumerate(plan)]
    events.sort(key=lambda e: (e[0], e[1]))
    if len({e[0] for e in events}) != len(events):
        raise DistemError("seqfunc: a Q sample falls on a stimulus change")
    pp = ", ".join(f".{p}({'vpwr' if p in ('VPWR', 'VPB') else 'vgnd'})" for p in bench.SUPPLIES)
    fmt = f"{clk}=%b {data}=%b {out}=%b"
    lines = [f"// Generated by distem.seqfunc: the seqbench stimulus of {cell.name}, events at",
             "// each source edge's 50 % point, Q printed at the deck's sample times.",
             "`timescale 1ns / 1ps", "module distem_seqfunc_tb;",
             "    supply1 vpwr;", "    supply0 vgnd;",
             f"    reg {clk};", f"    reg {data};", f"    wire {out};",
             f"    {cell.name} dut (.{out}({out}), .{clk}({clk}), .{data}({data})",
             "`ifdef USE_POWER_PINS", f"        , {pp}", "`endif", "    );",
             "    initial begin",
             f"        {clk} = 1'b{init['clk']};", f"        {data} = 1'b{init['d']};"]
    now, echo = 0, []
    for t, is_sample, what, v in events:
        delay = f"#{(t - now) / 1000:.3f} "
        now = t
        if is_sample:
            lines.append(f"        {delay}$display(\"VEC {what} {fmt}\", {clk}, {data}, {out});")
            lv = levels_at(t, period)
            echo.append({clk: lv["clk"], data: lv["d"]})
        else:
            lines.append(f"        {delay}{pin[what]} = 1'b{v};")
    lines += [f"        $display(\"END {len(plan)}\");", "        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines), echo


def icarus_q(cell: Cell, folder: Path, period: float = seqbench.PERIOD_S) -> list[int]:
    """Q of the cell's Verilog model at every sample (sample_plan order), with
    and without USE_POWER_PINS (they must agree); the model must give the
    [ff] next state captured at the rising edge before each sample."""
    data, clk, out = roles(cell)
    if not cell.verilog.is_file():
        raise DistemError(f"{cell.name}: Verilog model {cell.verilog} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    tb, echo = testbench(cell, period)
    rows = bench.icarus_variants(cell.name, (cell.verilog,), (), tb, folder, len(echo),
                                 (clk, data), (out,), echo)
    q = [r[out] for r in rows]
    model_against_ff(cell, q, period)
    return q


def model_against_ff(cell: Cell, q: list[int], period: float = seqbench.PERIOD_S) -> None:
    """DistemError unless the model's Q at every sample is what the cell's
    [ff] group says: the next state (its data input) captured at the last
    rising clock edge, seqbench's D table read through the cell's data."""
    data, clk, out = roles(cell)
    edges = [t for t, sig, v in stimulus(period) if sig == "clk" and v == 1]
    plan = sample_plan(period)
    if len(q) != len(plan):
        raise DistemError(f"{cell.name}: {len(q)} model samples for {len(plan)} sample times")
    for (k, key, ts), got in zip(plan, q):
        last = max(t for t in edges if t < _ps(ts))
        d_then = levels_at(last - 1, period)["d"]      # D just before the capturing edge
        want = vectors.evaluate(cell.ff["next_state"], {data: d_then})
        if got != want:
            raise DistemError(f"{cell.name}: Verilog model gives {out}={got} at cycle {k} {key}; "
                              f"the [ff] group ({out} = {cell.functions[out]}, next state "
                              f"{cell.ff['next_state']}) gives {want}")


def compare(cycles: list[dict], icarus: list[int], period: float = seqbench.PERIOD_S) -> tuple[list[dict], list[str]]:
    """Every SPICE sample of seqbench's record (`cycles`) beside Icarus' Q at
    the same time; the samples and a fault for each one that differs."""
    plan = sample_plan(period)
    if len(icarus) != len(plan):
        raise DistemError(f"seqfunc: {len(icarus)} Icarus samples for {len(plan)} sample times")
    at = {(k, key): q for (k, key, _), q in zip(plan, icarus)}
    samples, faults = [], []
    for c in cycles:
        for s in c["samples"]:
            ic = at[(c["cycle"], s["at"])]
            same = s["value"] == ic
            samples.append({"cycle": c["cycle"], "at": s["at"], "t_s": s["t_s"], "v": s["v"],
                            "spice": s["value"], "icarus": ic, "ok": same and s["ok"]})
            if not same:
                faults.append(f"cycle {c['cycle']} {s['at']} at {s['t_s'] * 1e6:.3f} us: Q = "
                              f"{'X' if s['value'] is None else s['value']} ({s['v']:.3f} V) in SPICE, "
                              f"{ic} in Icarus")
    if len(samples) != len(plan):
        raise DistemError(f"seqfunc: {len(samples)} SPICE samples for {len(plan)} sample times")
    return samples, faults


def bench_flop(run: Run, corner_name: str, folder: Path) -> dict:
    """The bench of run's flop at one corner in folder; the record."""
    start = time.monotonic()
    cell = run.cell
    data, clk, out = roles(cell)
    c = get_corner(corner_name)
    if not run.pex_spice.is_file():
        raise DistemError(f"{cell.name}: extracted netlist {run.pex_spice} is missing "
                          "(run the extraction first)")
    folder.mkdir(parents=True, exist_ok=True)
    icarus = icarus_q(cell, folder / "icarus")
    cap = seqbench.capture_check(run.pex_spice, cell.name, (data, clk, out), c.name, folder / "spice", "flop")
    samples, mismatches = compare(cap["cycles"], icarus, cap["period_s"])
    cq = {edge: [t["delay_s"] for t in cap["timings"] if t["what"] == "clk_to_q"
                 and t["q_rise"] == (edge == "rise") and t["delay_s"] is not None]
          for edge in ("rise", "fall")}
    faults = cap["faults"] + mismatches
    ns = 1e9
    return {
        "cell": cell.name, "kind": cell.kind, "pins": {"data": data, "clock": clk, "output": out},
        "corner": c.name, "model": c.model, "vdd": c.vdd, "temp": c.temp,
        "netlist": paths.portable(run.pex_spice), "parasitics": True,
        "models": cap["models"], "verilog": paths.portable(cell.verilog),
        "icarus": "with and without USE_POWER_PINS, events at each source edge's 50 % point",
        "edge_ns": seqbench.EDGE_S * ns, "period_ns": cap["period_s"] * ns, "load_ff": cap["load_f"] * 1e15,
        "rail_fraction": cap["rail_fraction"], "thresholds": cap["thresholds"],
        "d_low": cap["d_low"], "d_high": cap["d_high"],
        "clk_to_q_rise_ns": [x * ns for x in cq["rise"]], "clk_to_q_fall_ns": [x * ns for x in cq["fall"]],
        "clk_to_q_rise_max_ns": max(cq["rise"]) * ns if cq["rise"] else None,
        "clk_to_q_fall_max_ns": max(cq["fall"]) * ns if cq["fall"] else None,
        "samples": samples, "timings": cap["timings"],
        "faults": faults,
        "ok": not faults and bool(cq["rise"]) and bool(cq["fall"]),
        "runtime_s": round(time.monotonic() - start, 1),
    }


def figure(rec: dict) -> str:
    def f(x):
        return "n/a" if x is None else f"{x:.1f}"
    good = sum(s["ok"] for s in rec["samples"])
    return (f"tcq_r={f(rec['clk_to_q_rise_max_ns'])}ns tcq_f={f(rec['clk_to_q_fall_max_ns'])}ns "
            f"{good}/{len(rec['samples'])} samples match")


def check(run: Run, corner: str) -> StepResult:
    """Step 'sim.<corner>' of a flop: the record in build/<cell>/sim/<corner>.json."""
    step = f"sim.{corner}"
    sim = run.sub("sim")
    json_path = sim / f"{corner}.json"
    try:
        get_corner(corner)
        rec = bench_flop(run, corner, sim / corner)
    except DistemError as exc:
        json_path.write_text(json.dumps({"cell": run.cell.name, "corner": corner, "ok": False,
                                         "error": str(exc)}, indent=1) + "\n")
        return StepResult(step, False, "error", str(exc))
    json_path.write_text(json.dumps(rec, indent=1) + "\n")
    return StepResult(step, rec["ok"], figure(rec), "; ".join(rec["faults"][:5]))
