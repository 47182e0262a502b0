"""The lowest supply at which a flop still captures, beside its kit peer.

One ngspice process per flop and corner (the report bench's circuit,
distem.seqreport.circuit: our distem__inv_2 chains on CLK and D, Q loaded
as the gate bench), every supply (the flop's, the drivers' and the load's)
moved together with `alter`. A supply V passes when the flop runs the
capture sequence of distem.seqbench (its U/V table: both values captured,
held and toggled, D moving in both clock phases) with every Q sample within
RAIL_FRACTION of the right rail and every clk-to-Q inside its quarter period
(distem.seqbench.evaluate, the one verdict). Python replays each step's
verdict from the echoed samples and refuses a record whose steps disagree.

The clock period follows the supply by measurement, inside the process: at
each V a calibration toggle run (period CAL_MARGIN x the 0.5 V period of the
report bench's record, scaled by exp((0.5 V - V) / CAL_SLOPE_V)) gives Q's
settling after the CLK pin's 50 % (to within RAIL_FRACTION of the rail); the
capture sequence then runs at SETTLE_PERIODS x that settling. The sources'
edges are EDGE_FRACTION of the period; the time step is bounded (T /
STEPS_PER_PERIOD) and trtol=1: with the default the step ran across slow
clock edges at 0.2 V and flipped latches (false failures).

The search: supplies on a 10 mV grid between FLOOR_V and the corner's VDD;
both ends checked first (the corner's VDD must pass, FLOOR_V must fail),
then SEARCH_STEPS halvings (40 grid steps need 6). The figure is the lowest
passing grid supply found; the one 10 mV below it failed.
"""
from __future__ import annotations

import json
import math
import re
import time
from pathlib import Path

from . import paths, seqbench, seqreport, spice
from .cells import Cell
from .corners import Corner, all_corners, corner as get_corner
from .errors import DistemError

GRID_V = 0.01               # supply step
FLOOR_V = 0.10              # the search's lower end (must fail)
SEARCH_STEPS = 6            # halvings: ceil(log2((0.50 - 0.10) / 0.01)) = 6
CAL_SLOPE_V = 0.03          # calibration period x exp((0.5 V - V) / this). Q's settling measured
                            # from 0.5 V down grows as exp(-V / S) with S 0.051 V (dff_1 tt), 0.046 V
                            # (dff_1 ss), 0.039 V (dfxtp_1 tt), 0.036 V (dfxtp_1 ss): a smaller S
                            # keeps the calibration period ahead of the settling
CAL_MARGIN = 4.0            # calibration period = this x the report bench's period, scaled
SETTLE_PERIODS = 10.0       # capture period = this x Q's measured settling at that supply
EDGE_FRACTION = 1e-3        # source edges, fraction of the period
STEPS_PER_PERIOD = 400      # max time step = T / this
SAMPLE_LEAD = 0.01          # Q sampled this fraction of T before the event it precedes
RAIL_FRACTION = seqbench.RAIL_FRACTION


def targets(cell: Cell, spec_path=None) -> dict[str, float]:
    """The specification's lowest working supply of the cell per model section
    (spec/library.toml, measure vmin at each corner); empty when it names none."""
    from . import spec
    sp = spec.load(spec_path)
    limits = {name: sp.limit(cell.key, "vmin", name) for name in sp.first_corners()}
    return {get_corner(name).model: float(v) for name, v in limits.items() if v is not None}


def _grid(v: float) -> int:
    return int(round(v / GRID_V))


class _Pwl:
    """PWL points of the sequence in multiples of the period (`$p_<i>`
    substitutions) and levels 0 / `$vv`."""

    def __init__(self, prefix: str):
        self.prefix = prefix
        self.f: dict[float, str] = {}

    def t(self, f: float) -> str:
        if f not in self.f:
            self.f[f] = f"{self.prefix}{len(self.f)}"
        return f"${self.f[f]}"

    def vector(self, pts: list[tuple[float, int]]) -> str:
        return "[ " + " ".join(f"{self.t(f) if f else '0'} {'$vv' if lv else '0'}" for f, lv in pts) + " ]"

    def define(self, per: str) -> list[str]:
        out = []
        for f, name in self.f.items():
            out += [f"let tmp = {f!r} * {per}", f'set {name} = "$&tmp"']
        return out


def _edges(events: list[tuple[float, int]], start: int) -> list[tuple[float, int]]:
    """PWL points (fraction of T, level) of a signal that starts at `start` and
    moves to each event's level at its time, over EDGE_FRACTION."""
    pts, level = [(0.0, start)], start
    for f, lv in events:
        if lv != level:
            pts += [(f, level), (f + EDGE_FRACTION, lv)]
            level = lv
    return pts


def capture_waves() -> tuple[list[tuple[float, int]], list[tuple[float, int]]]:
    """CLK and D of seqbench's sequence, times in periods."""
    n = len(seqbench.U)
    clk = _edges([(f, lv) for k in range(n) for f, lv in ((k + 0.5, 1), (k + 1.0, 0))], 0)
    d = _edges([(f, lv) for k in range(n) for f, lv in ((k + 0.25, seqbench.U[k]), (k + 0.75, seqbench.V[k]))],
               seqbench.U[0])
    return clk, d


def cal_waves() -> tuple[list[tuple[float, int]], list[tuple[float, int]]]:
    """The calibration toggle: CLK rising at 0.5, 1.5, 2.5; D rising at 1.25, falling at 2.25."""
    clk = _edges([(0.5, 1), (1.0, 0), (1.5, 1), (2.0, 0), (2.5, 1)], 0)
    d = _edges([(1.25, 1), (2.25, 0)], 0)
    return clk, d


def sample_names() -> list[tuple[str, float]]:
    """(measure name, time in periods) of every Q sample, as seqbench names them."""
    out = []
    for k in range(len(seqbench.U)):
        for key, f in (("after_edge", k + 0.75), ("before_fall", k + 1.0), ("held", k + 1.5)):
            out.append((f"q_{key}{k}", f - SAMPLE_LEAD))
    return out


def script(v0: float, base_period: float) -> list[str]:
    """The search: for a grid supply n (shell variable `n`), a calibration run
    and the capture run; both ends, then SEARCH_STEPS halvings."""
    cal_clk, cal_d = cal_waves()
    cap_clk, cap_d = capture_waves()
    pc, pm = _Pwl("c"), _Pwl("p")
    body = [
        "let vv = $n * " + f"{GRID_V!r}", 'set vv = "$&vv"',
        *(f"alter @{src}[dc] = $vv" for src in ("vdrv", "vdp", "vload")),
        # calibration period: the 0.5 V period scaled by the supply, with margin
        f"let tc = {CAL_MARGIN * base_period!r} * exp(({v0!r} - $vv) / {CAL_SLOPE_V!r})", 'set tc = "$&tc"',
    ]
    cal_lines = [f"alter @vs_clk[pwl] = {pc.vector(cal_clk)}", f"alter @vs_d[pwl] = {pc.vector(cal_d)}",
                 f"tran {pc.t(0.1 / STEPS_PER_PERIOD)} {pc.t(3.0 * (1 + 1e-4))} 0 {pc.t(1 / STEPS_PER_PERIOD)}",
                 "let sr = -1", "let sf = -1", "let h = $vv / 2", "let hi = $vv * " + f"{1 - RAIL_FRACTION!r}",
                 "let lo = $vv * " + f"{RAIL_FRACTION!r}",
                 f"meas tran sr trig v(pin_clk) val=$&h td={pc.t(1.25)} rise=1 targ v(q) val=$&hi td={pc.t(1.25)} rise=1",
                 f"meas tran sf trig v(pin_clk) val=$&h td={pc.t(2.25)} rise=1 targ v(q) val=$&lo td={pc.t(2.25)} fall=1",
                 # the pins' levels mid-phase: a driver that no longer reaches its rails is told
                 # apart from a flop that fails (CLK high at 1.75, D high at 2.0, CLK low at 2.25)
                 f"meas tran ch find v(pin_clk) at={pc.t(1.75)}", f"meas tran dh find v(pin_d) at={pc.t(2.0)}",
                 f"meas tran cl find v(pin_clk) at={pc.t(2.25)}",
                 "let per = $tc", "let calok = (sr gt 0) and (sf gt 0)",
                 "if calok", f"let per = {SETTLE_PERIODS!r} * ((sr gt sf) * sr + (sr le sf) * sf)", "end",
                 'set per = "$&per"', 'set calok = "$&calok"', 'echo "C $n $&sr $&sf $per $tc $&ch $&dh $&cl"', "destroy all"]
    n_cyc = len(seqbench.U)
    timing = seqbench.timing_plan("flop", 1.0)
    cap_lines = [f"alter @vs_clk[pwl] = {pm.vector(cap_clk)}", f"alter @vs_d[pwl] = {pm.vector(cap_d)}",
                 f"tran {pm.t(0.1 / STEPS_PER_PERIOD)} {pm.t((n_cyc + 0.5) * (1 + 1e-4))} 0 "
                 f"{pm.t(1 / STEPS_PER_PERIOD)}", "let h = $vv / 2", "let ok = $calok"]
    exp = seqbench.expected_q("flop")
    for name, f in sample_names():
        key, k = re.match(r"q_(\w+?)(\d+)$", name).groups()
        want = exp[int(k)][key]
        cap_lines += [f"meas tran {name} find v(q) at={pm.t(f)}", f'echo "S $n {name} $&{name}"']
        if want is not None:
            cap_lines.append(f"let ok = ok and (abs({name} - {want} * $vv) le {RAIL_FRACTION!r} * $vv)")
    for m in timing:
        td = pm.t(m["t0"] - 0.25)
        cap_lines += [f"let {m['name']} = -1",
                      f"meas tran {m['name']} trig v(pin_clk) val=$&h td={td} rise=1 "
                      f"targ v(q) val=$&h td={td} {'rise' if m['q_rise'] else 'fall'}=1",
                      f'echo "S $n {m["name"]} $&{m["name"]}"',
                      f"let ok = ok and ({m['name']} gt 0) and ({m['name']} le $per * 0.25 - {seqbench.SAMPLE_LEAD_S!r})"]
    cap_lines += ['echo "V $n $&ok $per"', 'set ok = "$&ok"', "destroy all"]
    step = body + pc.define("$tc") + cal_lines + pm.define("$per") + cap_lines
    hi, lo = _grid(v0), _grid(FLOOR_V)
    lines = ["option trtol=1", f"set vhi = {hi}", f"set vlo = {lo}"]
    for end in ("$vhi", "$vlo"):
        lines += [f"set n = {end}"] + step
    lines += [f"repeat {SEARCH_STEPS}", "let gap = $vhi - $vlo", "if gap gt 1",
              "let nn = floor(($vhi + $vlo) / 2)", 'set n = "$&nn"'] + step
    lines += ["if $ok", "set vhi = $n", "else", "set vlo = $n", "end", "end", "end"]
    return lines


_C = re.compile(r"^C (\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
_S = re.compile(r"^S (\d+) (\w+) ?(\S*)\s*$", re.M)
_V = re.compile(r"^V (\d+) (\S+) (\S+)\s*$", re.M)


def parse(out: str, deck: Path) -> list[dict]:
    """Every supply step run, in order: n, calibration, samples, the deck's verdict."""
    cals = {int(m.group(1)): m for m in _C.finditer(out)}
    samples: dict[int, dict] = {}
    for m in _S.finditer(out):
        try:
            val = float(m.group(3))
        except ValueError:
            val = None      # a measure ngspice could not take: Q never made that transition
        samples.setdefault(int(m.group(1)), {})[m.group(2)] = val
    steps = []
    for m in _V.finditer(out):
        n = int(m.group(1))
        c = cals.get(n)
        if c is None:
            raise DistemError(f"{deck}: supply step {n * GRID_V:.2f} V has no calibration line")
        steps.append({"n": n, "vdd": round(n * GRID_V, 4), "deck_ok": bool(round(float(m.group(2)))),
                      "period_s": float(m.group(3)), "cal_settle_s": [float(c.group(2)), float(c.group(3))],
                      "cal_period_s": float(c.group(5)),
                      "cal_pins_v": {"clk_high": float(c.group(6)), "d_high": float(c.group(7)),
                                     "clk_low": float(c.group(8))},
                      "samples": samples.get(n, {})})
    if len(steps) < 2:
        raise DistemError(f"{deck}: {len(steps)} supply step(s) echoed; the search's two ends are missing")
    return steps


def verdict(step: dict) -> dict:
    """seqbench's verdict on one step's samples (None for a failed calibration)."""
    if not all(x > 0 for x in step["cal_settle_s"]):
        pins = step.get("cal_pins_v", {})
        v = step["vdd"]
        drv = [f"{k} {x:.3f} V" for k, x in pins.items()
               if abs(x - (0 if k.endswith("low") else v)) > RAIL_FRACTION * v]
        return {"ok": False, "faults": ["calibration: Q did not settle after both captures "
                                        f"(settling {step['cal_settle_s']} s at a {step['cal_period_s']:.3e} s period)"
                                        + (f"; the drivers miss their rails: {', '.join(drv)}" if drv else
                                           "; the drivers reach their rails")]}
    names = [n for n, _ in sample_names()] + [m["name"] for m in seqbench.timing_plan("flop", 1.0)]
    meas = {}
    for n in names:
        if n not in step["samples"]:
            raise DistemError(f"supply {step['vdd']:.2f} V: sample {n} was not echoed")
        x = step["samples"][n]
        meas[n] = None if x is None or (n.startswith("tcq") and x < 0) else x
    # a Q sample that could not be taken is a fault of the run, not a pass
    if any(meas[n] is None for n, _ in sample_names()):
        return {"ok": False, "faults": ["Q could not be sampled"]}
    res = seqbench.evaluate(meas, "flop", step["vdd"], step["period_s"])
    return {"ok": res["ok"], "faults": res["faults"][:5]}


def replay(steps: list[dict], v0: float) -> dict:
    """The search again in Python: the ends first, then each halving at the
    grid midpoint of what the verdicts leave."""
    hi, lo = _grid(v0), _grid(FLOOR_V)
    for s in steps:
        s.update(verdict(s))
        if s["ok"] != s["deck_ok"]:
            raise DistemError(f"supply {s['vdd']:.2f} V: the deck judged {'pass' if s['deck_ok'] else 'fail'}, "
                              f"seqbench.evaluate {'pass' if s['ok'] else 'fail'}: {s['faults']}")
    if steps[0]["n"] != hi or steps[1]["n"] != lo:
        raise DistemError("the search did not start at its two ends")
    if not steps[0]["ok"]:
        raise DistemError(f"the flop fails at the corner's own supply {v0:.2f} V: {steps[0]['faults']}")
    floor_passes = steps[1]["ok"]
    if not floor_passes:
        for s in steps[2:]:
            if s["n"] != (hi + lo) // 2:
                raise DistemError(f"step at {s['vdd']:.2f} V, the grid midpoint is {(hi + lo) // 2 * GRID_V:.2f} V")
            hi, lo = (s["n"], lo) if s["ok"] else (hi, s["n"])
        if hi - lo != 1:
            raise DistemError(f"the search ended {lo * GRID_V:.2f}-{hi * GRID_V:.2f} V apart after "
                              f"{len(steps) - 2} halvings")
    return {"vmin_v": round((lo if floor_passes else hi) * GRID_V, 4),
            "failed_v": None if floor_passes else round(lo * GRID_V, 4), "below_floor": floor_passes}


def measure(cell: Cell, corner: Corner | str, flop: "seqreport.Flop | None" = None,
            out: Path | None = None) -> dict:
    """The search for one flop (default our cell) at one corner, one ngspice
    process; needs that flop's report bench record (its 0.5 V period)."""
    corner = get_corner(corner) if isinstance(corner, str) else corner
    flop = flop or seqreport.ours(cell)
    rec_path = flop.record(corner.name)
    if not rec_path.is_file():
        raise DistemError(f"{paths.portable(rec_path)}: no report bench record of {flop.name} at {corner.name} "
                          "(run distem.seqreport.measure first: it gives the 0.5 V period)")
    base = json.loads(rec_path.read_text())["period_s"]
    folder = flop.out_dir / f"vmin_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    lines = seqreport.circuit(flop, cell, corner, folder, title="distem.seqvmin", sources="pwl")
    deck = folder / "seqvmin.spice"
    deck.write_text("\n".join(lines + [".control", *script(corner.vdd, base), "quit", ".endc", ".end", ""]))
    t0 = time.monotonic()
    text = spice.run(deck, log=folder / "seqvmin.log")
    wall = time.monotonic() - t0
    steps = parse(text, deck)
    try:
        res = replay(steps, corner.vdd)
    except DistemError as exc:
        raise DistemError(f"{flop.name} at {corner.name} ({paths.portable(deck)}): {exc}") from None
    rec = {"cell": flop.name, "label": flop.label, "corner": corner.name, "model": corner.model,
           "nominal_vdd": corner.vdd, **res, "grid_v": GRID_V, "floor_v": FLOOR_V,
           "search_steps": SEARCH_STEPS, "settle_periods": SETTLE_PERIODS, "cal_slope_v": CAL_SLOPE_V,
           "period_rule": f"T = {SETTLE_PERIODS:g} x Q's settling measured at that supply "
                          f"(calibration at {CAL_MARGIN:g} x the 0.5 V period x exp((0.5 V - V) / {CAL_SLOPE_V} V))",
           "numerics": f"trtol=1, max step T/{STEPS_PER_PERIOD}, source edges T x {EDGE_FRACTION:g}",
           "sequence": {"d_low": list(seqbench.U), "d_high": list(seqbench.V)},
           "steps": [{k: s[k] for k in ("n", "vdd", "ok", "deck_ok", "faults", "period_s", "cal_settle_s",
                                        "cal_period_s", "cal_pins_v", "samples")} for s in steps],
           "cost": {"ngspice_processes": 1, "transients": text.count("No. of Data Rows"), "wall_s": round(wall, 2)}}
    (out or folder.parent / f"vmin_{corner.name}.json").write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    return rec


def measure_all(cell: Cell, corners: list[str] | None = None, which: tuple[str, ...] = ("ours", "kit")) -> dict:
    corners = corners or list(all_corners())
    for c in corners:
        get_corner(c)
    flops = {}
    if "ours" in which:
        flops["ours"] = seqreport.ours(cell)
    if "kit" in which:
        flops["kit"] = seqreport.kit(cell, extract=False)
    jobs = [(w, c) for w in flops for c in corners]
    with spice.pool(max_workers=seqreport.JOBS) as pool:
        recs = list(pool.map(lambda j: measure(cell, j[1], flops[j[0]]), jobs))
    return dict(zip(jobs, recs))


def meets(vmin: float, target: float) -> bool:
    """A lowest working supply at or below its target (both on the 10 mV grid)."""
    return vmin <= target + GRID_V / 100


def check(run, corner: str) -> "StepResult":
    """Step seqvmin.<corner>: the lowest working supply of our flop and of its
    kit peer (after their seqreport.<corner> records); fails when our flop's
    is above the specification's target for the corner's model section, or
    when a flop fails at the corner's own supply (the search raises)."""
    from .result import StepResult
    c = get_corner(corner)
    ours, kit = seqreport.side_by_side(measure, run.cell, c, seqreport.kit(run.cell, extract=False))
    tgt = targets(run.cell).get(c.model)
    ok = tgt is None or meets(ours["vmin_v"], tgt)
    fig = (f"{run.cell.name} {ours['vmin_v']:.2f} V"
           + (f" (target <= {tgt:.2f} V)" if tgt is not None else " (no target at this model section)")
           + f"; {kit['cell']} {kit['vmin_v']:.2f} V")
    return StepResult(f"seqvmin.{corner}", ok, fig)
