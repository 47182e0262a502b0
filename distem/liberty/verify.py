"""Every entry type of the committed Liberty re-measured by a bench of its own.

Independent of distem.characterize: none of its decks, waveforms or
sources. The characteriser puts many instances in one transient deck, drives
each pin with an ideal source following a recorded edge shape, reads charges
from ideal sources and leakage from its own operating points. This bench:

* drives the related pin through two of our own extracted distem__inv_2 in a
  chain (a real library edge; a capacitor on the second stage sets its slew),
  holds the other inputs at a sensitising state this module finds from the
  cell's function, and gives the pin a rising and a falling edge in one run;
* measures the charge into the pin through a 0 V source between the driver
  and the pin (pin capacitance, per edge), the output's 50 % delay from the
  pin's 50 % and its 20-80 % transition, and the charges the cell's VPWR and
  VGND sources deliver over each half of the run (internal energy per edge
  under the library's convention, and the full cycle's VPWR energy);
* re-runs the one process's circuit with `alter` between runs (a `.control`
  script), and reads leakage from DC operating points of a second instance in
  every input state, with gmin at spice.GMIN_STATIC and again ten times lower.

Each arc is re-measured at the points `points` plans from its tables' shape
(a slew index and a load index each, every row and every column of the
tables at least once: distem.liberty.coverage): the load is the index value,
the slew whatever the driver gives near the index value (measured at the pin
and looked up there; the chain's fastest edge at the pin does not reach
inv_2's first slew row, 3.8 ns at tt, 20 ns measured: that row is aimed at
but read with no interpolation weight). The step refuses a record whose points leave a row or
a column of a table it checks unsampled (`coverage_findings`). The stimulus
(driver capacitor, window) is sized from the committed Liberty; the
comparison (`compare`) is pure Python on the recorded measurement, so a
damaged Liberty is judged without simulating again.

What `compare` checks, each against TOL (the README's "Truth of the views"
gives the measurement behind each): cell_rise/cell_fall at the output's own edge,
rise/fall_transition (output slews), rise/fall_power each under the library's
convention and their sum against the full cycle's VPWR energy, the
timing_sense of every arc, pin capacitance (rise, fall and their mean), and
leakage_power in every `when` state and cell_leakage_power at both gmin
values. `order` checks across corners: at every table point ss is slower
than tt and tt than ff, and leakage orders as the simulations of the corners
do.
"""
from __future__ import annotations

import itertools
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import paths, spice
from .. import liberty
from . import coverage
from ..artifacts import Run
from ..cells import Cell, registry
from ..characterize import DRIVER as CHAR_DRIVER
from ..corners import Corner, corner as get_corner
from ..errors import DistemError
from ..result import StepResult
from ..vectors import evaluate

# Tolerances, relative to the Liberty value. Measured: the largest deviation over
# inv_2 and error4_1 at tt, ss and ff (this bench at every row and column of the
# tables, `points` / the report's bench; in brackets at the two points of before):
TOL = {
    # cell_rise, cell_fall: 5.3 % (error4_1 C->X rise at ff, slew 18 ns into 1.8 fF) [4.8 %];
    # report tpd 2.6 %. (With one
    # light driver edge time-scaled to every slew the tables were 7.9 % off at a slow
    # slew into a small load: distem.characterize.SHAPE_LOADS.)
    "delay": 0.10,
    # rise_transition, fall_transition: 5.1 % (inv_2 fall at ff, slew 8.6 ns into 14 fF)
    # [2.5 %; 9.3 % with the one edge shape]
    "transition": 0.10,
    # rise_power, fall_power, each under the library's convention: 2.7 % (inv_2 ff) [2.0 %]
    "energy_edge": 0.05,
    # rise_power + fall_power against the full cycle's VPWR energy: 1.8 % (inv_2 tt) [0.9 %];
    # report E 0.1 %
    "energy_sum": 0.05,
    # capacitance, rise_capacitance, fall_capacitance: 0.4 %; report 0.6 %
    "capacitance": 0.10,
    # leakage_power per state, cell_leakage_power, at both gmin values: 2.0 %; report 0.0 %
    "leakage": 0.05,
    # the report's tpd (worst per arc and overall): 2.6 % (inv_2 ss). Its bench drives the
    # tables' own input edges, so it agrees more closely than a real driver's; 5 %, not 10,
    # tells a swapped edge of a balanced cell (inv_2 at ss: rise and fall 9 % apart).
    "report_delay": 0.05,
}
# The re-measured points of an arc's tables: `points` (coverage.spread_points of the
# tables' shape), from low slew with a large load to high slew with a small load,
# where rise and fall, and a table and its transpose, differ most.
CHECKED_TABLES = liberty.DELAY_TABLES + liberty.POWER_TABLES
GRID_REL = 1e-6               # a point's slew aim and load are its table's index values within this
# The last slew row is aimed this fraction of its index value: the chain's edge at the pin
# overshot its aim there by up to 1.3 % (inv_2 at ss, 950 ns), and a slew beyond the table is
# refused (pin_slew). The row still carries 95 % or more of the interpolation weight.
TOP_AIM = 0.97
GMINS = (spice.GMIN_STATIC, spice.GMIN_STATIC / 10)
DRIVER = CHAR_DRIVER          # the library cell that drives every related pin (as the tables assume)
STAGE1_CAP = 2e-15            # load of the chain's first stage, F
SRC_EDGE = 1e-9               # the ideal source's edge into the first stage, s
WINDOW_FACTOR = 6.0           # half window = this x (driver + cell delay and slew), estimated
SETTLE = 0.02                 # an output at a half's end within this x VDD of its rail
STEPS = 100                   # a run's largest step = its window / this, edges resolved at spice.TRTOL:
                              # 2-3 times faster than window / 2000 at the default trtol; on error4_1
                              # each entry type's worst deviation from the Liberty moved by at most
                              # 0.2 points of %, but one (rise slew at ss, +1.4 % to +0.3 %)
SLEW_LO, SLEW_HI, MID = 0.2, 0.8, 0.5
SPEED = {"ss": 0, "tt": 1, "ff": 2}   # process corners ordered slow to fast


# ---------------------------------------------------------------- logic

def sensitising(cell: Cell) -> list[dict]:
    """One arc per (input, output): the first side state (truth-table order) in
    which the output follows the input. A cell whose input never moves an
    output, or moves it both ways (non-unate), is refused by name."""
    arcs = []
    for out in cell.outputs:
        fn = cell.functions[out]
        for pin in cell.inputs:
            others = [p for p in cell.inputs if p != pin]
            sides = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                lo, hi = evaluate(fn, {**side, pin: 0}), evaluate(fn, {**side, pin: 1})
                if lo != hi:
                    sides.append((side, hi))
            if not sides:
                raise DistemError(f"{cell.name}: {out} = {fn} does not depend on {pin}")
            if len({hi for _, hi in sides}) > 1:
                raise DistemError(f"{cell.name}: {pin} -> {out} is not unate; this bench handles unate arcs")
            arcs.append({"pin": out, "related_pin": pin, "side": sides[0][0]})
    return arcs


def parse_when(text: str, inputs: tuple[str, ...]) -> dict[str, int]:
    """A Liberty `when` of the form "A&!B&C" as a full input state."""
    state = {}
    for term in text.split("&"):
        term = term.strip()
        name, val = (term[1:], 0) if term.startswith("!") else (term, 1)
        if name not in inputs or name in state:
            raise DistemError(f"when \"{text}\": '{term}' is not one input of {inputs}")
        state[name] = val
    if set(state) != set(inputs):
        raise DistemError(f"when \"{text}\" does not give every input of {inputs}")
    return state


def state_key(state: dict[str, int], inputs: tuple[str, ...]) -> str:
    return "".join(str(state[p]) for p in inputs)


def lib_leakage(lib: liberty.Group, cell: Cell) -> dict[str, tuple[str, float]]:
    """The cell's leakage_power groups: state key -> (its `when`, its value)."""
    out = {}
    for g in lib.find("cell", cell.name).groups:
        if g.kind == "leakage_power":
            when = g.attr("when")[0]
            out[state_key(parse_when(when, cell.inputs), cell.inputs)] = (when, float(g.attr("value")[0]))
    return out


# ---------------------------------------------------------------- the points

def points(t: liberty.Table) -> tuple[tuple[int, int], ...]:
    """(slew index, load index) of each re-measured point of a table of t's shape:
    every row and every column at least once (coverage.spread_points)."""
    return coverage.spread_points(len(t.index_1), len(t.index_2))


def planned(L: liberty.Group, cell: Cell) -> dict[tuple[str, str, str], dict]:
    """The points this bench measures of every table it checks: (related pin, pin,
    table) -> {"points": (i, j) pairs, "shape": (rows, columns)}. Each point is run
    with the pin rising and falling, so both output edges' tables share the arc's
    points (those of its cell_rise table, which sets the stimulus)."""
    out = {}
    for arc in sensitising(cell):
        rel, pin = arc["related_pin"], arc["pin"]
        pts = points(liberty.table(L, cell.name, pin, rel, "cell_rise"))
        for name in CHECKED_TABLES:
            t = liberty.table(L, cell.name, pin, rel, name)
            out[(rel, pin, name)] = {"points": pts, "shape": (len(t.index_1), len(t.index_2))}
    return out


def aim(index: list[float], i: int) -> float:
    """The slew (ns) a run of row i of a table with this slew index aims its driver at."""
    return index[i] * (TOP_AIM if i == len(index) - 1 else 1.0)


def _on_grid(x: float, grid: list[float], k: int) -> bool:
    return 0 <= k < len(grid) and abs(x - grid[k]) <= GRID_REL * abs(grid[k])


def reach_text(meas: dict, lib: liberty.Group, cell: Cell) -> str:
    """How well the driver's real edges read each slew row of the delay tables:
    the least interpolation weight any row gets from the measured pin slews
    (coverage.reach). A row below what a library edge reaches is aimed at but
    not read; KNOWN_GAPS.md reads this figure from the cell's report."""
    tables = {}
    for arc in sensitising(cell):
        rel, pin = arc["related_pin"], arc["pin"]
        for edge in ("rise", "fall"):
            t = liberty.table(lib, cell.name, pin, rel, f"cell_{edge}")
            vals = [e["pin_slew_ns"] for e in meas["edges"]
                    if (e["related_pin"], e["pin"], e["out_edge"]) == (rel, pin, edge) and "pin_slew_ns" in e]
            tables[f"{rel}->{pin} cell_{edge}"] = (vals, t.index_1)
    w, where = coverage.least_reach(tables)
    return coverage.REACH_WORDS.format(pct=100 * w, where=where)


def coverage_findings(meas: dict, lib: liberty.Group, cell: Cell) -> list[Finding]:
    """One finding per table the bench checks (every arc's CHECKED_TABLES): the
    record's points of that table (the edges whose output edge the table is of,
    their slew aimed at and their load the table's own index values) sample every
    row and every column. A missing row or column is named by its index."""
    out = []
    for arc in sensitising(cell):
        rel, pin = arc["related_pin"], arc["pin"]
        for name in CHECKED_TABLES:
            where = f"{rel}->{pin} {name}"
            try:
                t = liberty.table(lib, cell.name, pin, rel, name)
            except DistemError as exc:
                out.append(Finding("coverage", where, "a readable table", str(exc), 0, False))
                continue
            edge = "rise" if "rise" in name else "fall"
            es = [e for e in meas["edges"] if (e["related_pin"], e["pin"], e["out_edge"]) == (rel, pin, edge)]
            pts = [tuple(e["point"]) for e in es]
            off = [p for e, p in zip(es, pts) if not (_on_grid(e.get("target_slew_ns", math.nan), t.index_1, p[0])
                                                      and _on_grid(e["load_pf"], t.index_2, p[1]))]
            probs = coverage.problems(where, [p for p in pts if p not in off], len(t.index_1), len(t.index_2),
                                      "slew", "load")
            out.append(coverage_finding(where, probs, pts, off))
    return out


def coverage_finding(where: str, probs: list[str], pts: list, off: list) -> "Finding":
    """The coverage finding of one table: its missing rows and columns (probs)
    and the points not aimed at the table's own index values (off)."""
    if off:
        probs = probs + [f"{where}: point(s) {', '.join(map(str, sorted(set(off), key=str)))} not at the "
                         "table's index values"]
    return Finding("coverage", where, "every row and column",
                   "; ".join(probs) if probs else f"{len(set(pts))} points", 0, not probs)


# ---------------------------------------------------------------- the deck

@dataclass(frozen=True)
class Sub:
    path: Path
    name: str
    pins: tuple[str, ...]


def _sub(path: Path, name: str, folder: Path) -> Sub:
    if not path.is_file():
        raise DistemError(f"extracted netlist {path} is missing: run the extraction first")
    text = spice.clean_netlist(path.read_text())
    out = folder / f"{name}.verify.spice"
    out.write_text(text)
    return Sub(out, name, spice.subckt_pins(text, name))


def _inst(name: str, sub: Sub, conn: dict[str, str]) -> str:
    missing = [p for p in sub.pins if p not in conn]
    if missing:
        raise DistemError(f"{sub.name}: port(s) {', '.join(missing)} left unconnected in the verify deck")
    return f"{name} " + " ".join(conn[p] for p in sub.pins) + f" {sub.name}"


def _pulse(v1: float, v2: float, t0: float, width: float) -> str:
    """Vector for `alter @v[pulse]`: v1, an edge to v2 at t0, back after width."""
    return f"[ {v1:g} {v2:g} {t0:.6e} {SRC_EDGE:g} {SRC_EDGE:g} {width:.6e} {4 * width:.6e} ]"


class Script:
    """A .control script: runs and the measures each must print."""

    def __init__(self):
        self.lines: list[str] = []
        self.names: list[str] = []

    def meas(self, name: str, text: str):
        self.lines.append(f"meas tran {name} {text}")
        self.lines.append(f'echo "M {name} $&{name}"')
        self.names.append(name)


_M = re.compile(r"^M (\S+) ?(\S*)\s*$", re.M)
_L = re.compile(r"^L (\S+) (\S+) (\S+) ?(\S*)\s*$", re.M)


def parse_output(out: str, names: list[str], leak_names: list[tuple[str, str, str]], deck: Path) -> tuple[dict, dict]:
    """The numbers the script echoed: measures ("M name value") and leakage
    currents ("L gmin state source value"). A missing or empty one raises,
    naming it (ngspice echoes an empty value for a measure that failed)."""
    got = {}
    for m in _M.finditer(out):
        try:
            got[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    missing = [n for n in names if n not in got or not math.isfinite(got[n])]
    leak = {}
    for m in _L.finditer(out):
        try:
            leak[(m.group(1), m.group(2), m.group(3))] = float(m.group(4))
        except ValueError:
            pass
    missing += ["/".join(k) for k in leak_names if k not in leak]
    if missing:
        raise DistemError(f"{deck}: {len(missing)} figure(s) not measured: {', '.join(missing[:10])}")
    return got, leak


def _window(L: liberty.Group, cell: Cell, drv: Cell, arc: dict, slew: float, load: float,
            c_drv: float) -> float:
    """Half window (s) from the committed Liberty: WINDOW_FACTOR x the slowest of the
    driver's and the cell's delay and slew at the point (the settle check guards it)."""
    def worst(name, pin, rel, s, c):
        return max(liberty.table(L, name, pin, rel, t).at(s, c) for t in liberty.DELAY_TABLES)
    d = worst(drv.name, drv.outputs[0], drv.inputs[0], slew, c_drv)
    return WINDOW_FACTOR * (d + worst(cell.name, arc["pin"], arc["related_pin"], slew, load)) * 1e-9


def _driver_cap(L: liberty.Group, drv: Cell, slew_target: float, pin_cap: float, edge: str) -> float:
    """Extra capacitance (pF) on the driver's output for a pin `edge` (rise or
    fall) slew near `slew_target` ns: bisection (a fixed count) on the driver's
    transition table of that edge, its own input slew taken as its first
    stage's (index point 1)."""
    tr = liberty.table(L, drv.name, drv.outputs[0], drv.inputs[0], f"{edge}_transition")
    s_in = tr.index_1[1]
    lo, hi = 0.0, tr.index_2[-1] * 4
    for _ in range(60):
        mid = (lo + hi) / 2
        if tr.at(s_in, mid) < slew_target:
            lo = mid
        else:
            hi = mid
    return max(0.0, lo - pin_cap)


def measure(cell: Cell, corner: Corner | str, lib_path: Path | None = None,
            folder: Path | None = None, out: Path | None = None) -> dict:
    """Run the bench of `cell` at `corner` (one ngspice process) and write its
    record (build/<cell>/verify/<corner>.json unless `out`). The committed
    Liberty (or `lib_path`) only sizes the stimulus."""
    corner = get_corner(corner) if isinstance(corner, str) else corner
    run = Run.of(cell)
    folder = folder or (run.sub("verify") / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    out = out or (run.sub("verify") / f"{corner.name}.json")
    L = liberty.parse_file(lib_path or liberty.lib_path(corner.name))
    drv = registry()[DRIVER]
    dut = _sub(run.pex_spice, cell.name, folder)
    dsub = dut if drv.name == cell.name else _sub(Run.of(drv).pex_spice, drv.name, folder)
    v = corner.vdd
    lines = [f"* distem.liberty.verify: {cell.name} at {corner.name}, generated",
             *sorted({f".include {s.path}" for s in (dut, dsub)}),
             spice.model_lines(corner).rstrip(),
             f"vdrv vdrv 0 {v}", f"vdp dp 0 {v}", "vdn dn 0 0", f"vlkp lkp 0 {v}"]
    dconn = {"VPWR": "vdrv", "VPB": "vdrv", "VGND": "0", "VNB": "0"}
    conn = {"VPWR": "dp", "VPB": "dp", "VGND": "dn", "VNB": "dn"}
    lconn = {"VPWR": "lkp", "VPB": "lkp", "VGND": "0", "VNB": "0"}
    for p in cell.inputs:
        n = p.lower()
        lines += [f"vs_{n} s_{n} 0 pulse(0 0 0 {SRC_EDGE:g} {SRC_EDGE:g} 1 2)",
                  _inst(f"xd1_{n}", dsub, {**dconn, drv.inputs[0]: f"s_{n}", drv.outputs[0]: f"n1_{n}"}),
                  f"c1_{n} n1_{n} 0 {STAGE1_CAP:.3e}",
                  _inst(f"xd2_{n}", dsub, {**dconn, drv.inputs[0]: f"n1_{n}", drv.outputs[0]: f"d_{n}"}),
                  f"cdrv_{n} d_{n} 0 1e-18",
                  f"vam_{n} d_{n} pin_{n} 0",
                  f"vlk_{n} lk_{n} 0 0"]
        conn[p], lconn[p] = f"pin_{n}", f"lk_{n}"
    for o in cell.outputs:
        lines.append(f"cload_{o.lower()} out_{o.lower()} 0 1e-15")
        conn[o], lconn[o] = f"out_{o.lower()}", f"lko_{o.lower()}"
    lines += [_inst("xdut", dut, conn), _inst("xlk", dut, lconn)]

    sc = Script()
    sc.lines.append(f"option trtol={spice.TRTOL:g}")
    plan = []
    lo, hi, mid = v * SLEW_LO, v * SLEW_HI, v * MID
    for a, arc in enumerate(sensitising(cell)):
        t_cell = liberty.table(L, cell.name, arc["pin"], arc["related_pin"], "cell_rise")
        pin_cap = float(L.find("cell", cell.name).find("pin", arc["related_pin"]).attr("capacitance")[0])
        # One run a point and pin edge: the driver's capacitor puts that edge's slew
        # near the index value (the run's other edge is kept for its energy only),
        # so the table is read close to its own grid, not across a coarse interval.
        for pt, (i, j), use in ((pt, ij, use) for pt, ij in enumerate(points(t_cell)) for use in ("rise", "fall")):
            load, s_aim = t_cell.index_2[j], aim(t_cell.index_1, i)
            c_drv = _driver_cap(L, drv, s_aim, pin_cap, use)
            half = _window(L, cell, drv, arc, s_aim, load, c_drv + pin_cap)
            t0, t1, t2 = SRC_EDGE, SRC_EDGE + half, SRC_EDGE + 2 * half
            k = f"a{a}p{pt}{use[0]}"
            for p in cell.inputs:
                b = v * arc["side"].get(p, 0)
                vec = _pulse(0.0, v, t0, half) if p == arc["related_pin"] else _pulse(b, b, t0, half)
                sc.lines.append(f"alter @vs_{p.lower()}[pulse] = {vec}")
            n, o = arc["related_pin"].lower(), arc["pin"].lower()
            sc.lines += [f"alter @cdrv_{n}[capacitance] = {max(c_drv, 1e-6) * 1e-12:.6e}",
                         f"alter @cload_{o}[capacitance] = {load * 1e-12:.6e}",
                         f"tran {2 * half / 2000:.4e} {t2 * (1 + 1e-4):.6e} 0 {2 * half / STEPS:.4e}"]
            pin, outv = f"v(pin_{n})", f"v(out_{o})"
            for h, (ta, tb, e) in enumerate(((t0, t1, "rise"), (t1, t2, "fall"))):
                f = f"{k}h{h}"
                x, y = (lo, hi) if e == "rise" else (hi, lo)
                sc.meas(f"{f}_ps", f"trig {pin} val={x:g} td={ta:.6e} {e}=1 targ {pin} val={y:g} td={ta:.6e} {e}=1")
                sc.meas(f"{f}_d", f"trig {pin} val={mid:g} td={ta:.6e} {e}=1 targ {outv} val={mid:g} td={ta:.6e} cross=1")
                sc.meas(f"{f}_ta", f"when {outv}={lo:g} td={ta:.6e} cross=1")
                sc.meas(f"{f}_tb", f"when {outv}={hi:g} td={ta:.6e} cross=1")
                sc.meas(f"{f}_vo", f"find {outv} at={tb:.6e}")
                sc.meas(f"{f}_vp", f"find {pin} at={tb:.6e}")
                for tag, src in (("qa", f"vam_{n}"), ("qp", "vdp"), ("qn", "vdn")):
                    sc.meas(f"{f}_{tag}", f"integ i({src}) from={ta:.6e} to={tb:.6e}")
                    sc.meas(f"{f}_{tag}e", f"find i({src}) at={tb:.6e}")
            sc.meas(f"{k}_vo0", f"find {outv} at={t0:.6e}")
            plan.append({"key": k, "arc": arc, "point": [i, j], "use": use, "load_pf": load,
                         "target_slew_ns": t_cell.index_1[i], "aim_slew_ns": s_aim,
                         "c_drv_pf": c_drv, "t": [t0, t1, t2]})
    states = [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]
    leak_names = []
    for g in GMINS:
        sc.lines.append(f"option gmin={g:g}")
        for st in states:
            sk = state_key(st, cell.inputs)
            sc.lines += [f"alter @vlk_{p.lower()}[dc] = {v * st[p]:g}" for p in cell.inputs]
            sc.lines.append("op")
            for src in ["vlkp"] + [f"vlk_{p.lower()}" for p in cell.inputs]:
                sc.lines += [f"let lk = {src}#branch", f'echo "L {g:g} {sk} {src} $&lk"']
                leak_names.append((f"{g:g}", sk, src))
    deck = folder / "verify.spice"
    deck.write_text("\n".join(lines + [".control", *sc.lines, "quit", ".endc", ".end", ""]))
    text = spice.run(deck, log=folder / "verify.log")
    m, lk = parse_output(text, sc.names, leak_names, deck)
    rec = {"cell": cell.name, "corner": corner.name, "model": corner.model, "vdd": v, "temp": corner.temp,
           "netlist": paths.portable(run.pex_spice), "driver": DRIVER, "gmins": list(GMINS),
           "edges": [], "cycles": [], "leakage": {}}
    for pl in plan:
        rec["edges"] += _edges(m, pl, v, rec)
    for g in GMINS:
        rec["leakage"][f"{g:g}"] = {}
        for st in states:
            sk = state_key(st, cell.inputs)
            p = -lk[(f"{g:g}", sk, "vlkp")] * v - sum(lk[(f"{g:g}", sk, f"vlk_{q.lower()}")] * v * st[q]
                                                      for q in cell.inputs)
            rec["leakage"][f"{g:g}"][sk] = p * 1e9     # nW
    out.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    return rec


def _edges(m: dict, pl: dict, v: float, rec: dict) -> list[dict]:
    """The two measured edges of one run, and its full cycle (into rec["cycles"])."""
    k, arc, load = pl["key"], pl["arc"], pl["load_pf"]
    t0, t1, t2 = pl["t"]
    out, vpwr = [], 0.0
    levels = [m[f"{k}_vo0"]]
    for h, (ta, tb) in enumerate(((t0, t1), (t1, t2))):
        f = f"{k}h{h}"
        levels.append(m[f"{f}_vo"])
        if abs(m[f"{f}_vp"] - (v if h == 0 else 0.0)) > SETTLE * v:
            raise DistemError(f"{rec['cell']} {rec['corner']} {k}: the pin has not settled at {tb:.3e} s")
        q = {tag: m[f"{f}_{tag}"] - m[f"{f}_{tag}e"] * (tb - ta) for tag in ("qa", "qp", "qn")}
        q_vpwr, q_vgnd = -q["qp"], q["qn"]          # + to - through a source: delivering is negative
        vpwr += v * q_vpwr
        out.append({"arc": f"{arc['related_pin']}->{arc['pin']}", "related_pin": arc["related_pin"],
                    "pin": arc["pin"], "point": pl["point"], "run": k, "target_slew_ns": pl["target_slew_ns"],
                    "aim_slew_ns": pl["aim_slew_ns"],
                    "in_edge": "rise" if h == 0 else "fall",
                    "pin_slew_ns": m[f"{f}_ps"] * 1e9, "load_pf": load,
                    "delay_ns": m[f"{f}_d"] * 1e9,
                    "transition_ns": abs(m[f"{f}_tb"] - m[f"{f}_ta"]) * 1e9,
                    "energy_pj": (v * (q_vpwr + q_vgnd) / 2 - load * 1e-12 * v * v / 2) * 1e12,
                    "pin_cap_pf": abs(q["qa"]) / v * 1e12})
    for lv in levels:
        if min(abs(lv), abs(lv - v)) > SETTLE * v:
            raise DistemError(f"{rec['cell']} {rec['corner']} {k}: output at {lv:.4f} V, not settled "
                              "at a half's end: the window is too short")
    if abs(levels[1] - levels[0]) < v / 2 or abs(levels[2] - levels[1]) < v / 2:
        raise DistemError(f"{rec['cell']} {rec['corner']} {k}: the output did not follow the pin "
                          f"({', '.join(f'{x:.3f}' for x in levels)} V)")
    rising_first = levels[1] > levels[0]
    out[0]["out_edge"], out[1]["out_edge"] = ("rise", "fall") if rising_first else ("fall", "rise")
    for e in out:
        e["sense"] = "positive_unate" if rising_first else "negative_unate"
    rec["cycles"].append({"arc": out[0]["arc"], "related_pin": arc["related_pin"], "pin": arc["pin"],
                          "run": k, "load_pf": load,
                          "slews_ns": {e["out_edge"]: e["pin_slew_ns"] for e in out},
                          "vpwr_pj": vpwr * 1e12})
    return [e for e in out if e["in_edge"] == pl["use"]]


# ---------------------------------------------------------------- compare

@dataclass(frozen=True)
class Finding:
    check: str          # the entry type (cell_rise, leakage_power, timing_sense, ...)
    where: str
    lib: float | str
    sim: float | str
    tol: float          # relative tolerance (0 for an exact match)
    ok: bool

    @property
    def dev(self) -> float:
        """Relative deviation of the simulation from the Liberty (0 for strings)."""
        if isinstance(self.lib, str):
            return 0.0
        return (self.sim - self.lib) / abs(self.lib) if self.lib else math.inf

    def line(self) -> str:
        if isinstance(self.lib, str):
            return f"{'ok ' if self.ok else 'BAD'} {self.check} {self.where}: Liberty {self.lib}, simulated {self.sim}"
        return (f"{'ok ' if self.ok else 'BAD'} {self.check} {self.where}: Liberty {self.lib:.6g}, simulated "
                f"{self.sim:.6g} ({100 * self.dev:+.2f} %, tol {100 * self.tol:g} %)")


def within(lib: float, sim: float, tol: float) -> bool:
    """|sim - lib| <= tol x |lib|: the one test every figure passes or fails."""
    return abs(sim - lib) <= tol * abs(lib)


def _check(out: list[Finding], check: str, where: str, lib: float, sim: float, kind: str):
    tol = TOL[kind]
    out.append(Finding(check, where, lib, sim, tol, within(lib, sim, tol)))


def compare(meas: dict, lib: liberty.Group, cell: Cell) -> list[Finding]:
    """Every re-measured figure of `meas` (a `measure` record) against the
    Liberty `lib` (parsed), for `cell`. Returns every finding, good and bad;
    a table that cannot be read (missing, or the wrong shape) is one bad finding."""
    try:
        return _compare(meas, lib, cell)
    except DistemError as exc:
        return [Finding("tables", cell.name, "readable tables", str(exc), 0, False)]


def _compare(meas: dict, lib: liberty.Group, cell: Cell) -> list[Finding]:
    out: list[Finding] = []
    c = lib.find("cell", cell.name)
    v = meas["vdd"]
    for e in meas["edges"]:
        where = f"{e['arc']} in {e['in_edge']} (slew {e['pin_slew_ns']:.4g} ns, load {e['load_pf']:g} pF)"
        t = liberty.table(lib, cell.name, e["pin"], e["related_pin"], f"cell_{e['out_edge']}")
        s, ld = e["pin_slew_ns"], e["load_pf"]
        if not t.index_1[0] <= s <= t.index_1[-1]:
            out.append(Finding("pin_slew", where, f"{t.index_1[0]:g}-{t.index_1[-1]:g} ns", f"{s:.4g} ns", 0, False))
            continue
        _check(out, f"cell_{e['out_edge']}", where, t.at(s, ld), e["delay_ns"], "delay")
        tt = liberty.table(lib, cell.name, e["pin"], e["related_pin"], f"{e['out_edge']}_transition")
        _check(out, f"{e['out_edge']}_transition", where, tt.at(s, ld), e["transition_ns"], "transition")
        tp = liberty.table(lib, cell.name, e["pin"], e["related_pin"], f"{e['out_edge']}_power")
        _check(out, f"{e['out_edge']}_power", where, tp.at(s, ld), e["energy_pj"], "energy_edge")
    # A run's other edge (kept for the cycle's energy) has the slew its driver gives at the
    # capacitor set for the aimed edge: at the last slew row it can lie beyond the table
    # (inv_2 at ff: the pin rising in 263 ns where the row is 100 ns), where the Liberty
    # holds no entry to judge. Such a cycle is counted, not judged; every arc keeps a judged one.
    judged: dict[str, list[int]] = {}
    for cy in meas["cycles"]:
        ld = cy["load_pf"]
        sl = cy["slews_ns"]
        tabs = {e: liberty.table(lib, cell.name, cy["pin"], cy["related_pin"], f"{e}_power") for e in ("rise", "fall")}
        n = judged.setdefault(cy["arc"], [0, 0])
        if not all(t.index_1[0] <= sl[e] <= t.index_1[-1] for e, t in tabs.items()):
            n[1] += 1
            continue
        n[0] += 1
        lib_sum = sum(t.at(sl[e], ld) for e, t in tabs.items())
        _check(out, "rise_power+fall_power", f"{cy['arc']} run {cy['run']} (load {ld:g} pF)",
               lib_sum, cy["vpwr_pj"] - ld * 1e-12 * v * v * 1e12, "energy_sum")
    for arc, (n_in, n_out) in sorted(judged.items()):
        if not n_in:
            out.append(Finding("rise_power+fall_power", f"{arc}: cycles with both edges inside the table's slews",
                               "at least one", f"none of {n_out}", 0, False))
    senses = {}
    for e in meas["edges"]:
        senses.setdefault((e["pin"], e["related_pin"]), set()).add(e["sense"])
    for (pin, rel), got in sorted(senses.items()):
        g = c.find("pin", pin)
        attr = [t.attr("timing_sense")[0] for t in g.groups
                if t.kind == "timing" and t.attr("related_pin") == (rel,)]
        sim = "/".join(sorted(got))
        lib_s = attr[0] if attr else "no timing group"
        out.append(Finding("timing_sense", f"{rel}->{pin}", lib_s, sim, 0, lib_s == sim))
    caps: dict[str, dict[str, list[float]]] = {}
    for e in meas["edges"]:
        caps.setdefault(e["related_pin"], {}).setdefault(e["in_edge"], []).append(e["pin_cap_pf"])
    for p, by in sorted(caps.items()):
        g = c.find("pin", p)
        sim = {k: sum(x) / len(x) for k, x in by.items()}
        sim["mean"] = (sim["rise"] + sim["fall"]) / 2
        for attr, key in (("rise_capacitance", "rise"), ("fall_capacitance", "fall"), ("capacitance", "mean")):
            _check(out, attr, f"pin {p}", float(g.attr(attr)[0]), sim[key], "capacitance")
    # The logic function: the one the bench's vectors confirm in SPICE (cell.toml).
    for o in cell.outputs:
        got = c.find("pin", o).attr("function")[0]
        out.append(Finding("function", f"pin {o}", got, cell.functions[o], 0, got == cell.functions[o]))
    # Design limits are the tables' ranges: the largest index, not the smallest.
    for g in c.groups:
        if g.kind != "pin":
            continue
        d = g.attr("direction")[0]
        tabs = [t for q in c.groups if q.kind == "pin" for tg in q.groups if tg.kind == "timing"
                for t in tg.groups if t.kind in liberty.DELAY_TABLES
                and (q.args == g.args if d == "output" else tg.attr("related_pin") == g.args)]
        if not tabs:
            continue
        attr, idx = ("max_transition", "index_1") if d == "input" else ("max_capacitance", "index_2")
        top = max(max(liberty.numbers(t.attr(idx))) for t in tabs)
        got = float(g.attr(attr)[0])
        out.append(Finding(attr, f"pin {g.args[0]}", got, top, 0, abs(got - top) <= 1e-9 * top))
    return out + leakage_findings(meas["leakage"], lib_leakage(lib, cell),
                                  float(c.attr("cell_leakage_power")[0]), TOL["leakage"])


def leakage_findings(measured: dict[str, dict[str, float]], lib_leak: dict[str, tuple[str, float]],
                     mean: float, tol: float) -> list[Finding]:
    """leakage_power in every `when` state (lib_leak: state key -> (when, nW)) and
    cell_leakage_power (`mean`) against a bench's leakage (gmin -> state key ->
    nW), within `tol`; the states must be the Liberty's, every one."""
    out: list[Finding] = []
    for gm, states in measured.items():
        if set(states) != set(lib_leak):
            out.append(Finding("leakage_power", f"gmin {gm}: states", ",".join(sorted(lib_leak)),
                               ",".join(sorted(states)), 0, False))
            continue
        for sk, p in sorted(states.items()):
            when, val = lib_leak[sk]
            out.append(Finding("leakage_power", f"when {when} (gmin {gm} S)", val, p, tol, within(val, p, tol)))
        sim = sum(states.values()) / len(states)
        out.append(Finding("cell_leakage_power", f"mean over states (gmin {gm} S)", mean, sim, tol,
                           within(mean, sim, tol)))
    return out


def summary(findings: list[Finding]) -> str:
    """How many failed, and per entry type the worst finding (a failing one first,
    else the largest deviation)."""
    def rank(f: Finding) -> tuple[bool, float]:
        return (not f.ok, abs(f.dev))
    worst: dict[str, Finding] = {}
    for f in findings:
        if f.check not in worst or rank(f) > rank(worst[f.check]):
            worst[f.check] = f
    bad = sum(1 for f in findings if not f.ok)
    parts = [f"{k} {'ok' if f.ok else 'BAD'}" if isinstance(f.lib, str) else f"{k} {100 * f.dev:+.1f}%"
             for k, f in sorted(worst.items())]
    return f"{len(findings)} checked, {bad} outside: " + ", ".join(parts)


# ---------------------------------------------------------------- corners

def _corner_of(lib: liberty.Group) -> str:
    return lib.attr("default_operating_conditions")[0]


def _inside(a: list[float], b: list[float]) -> list[float]:
    """The index values of a and b that lie inside both ranges."""
    lo, hi = max(a[0], b[0]), min(a[-1], b[-1])
    return sorted(x for x in set(a) | set(b) if lo <= x <= hi)


def order(libs: dict[str, liberty.Group], meas: dict[str, dict[str, dict]], cells: list[Cell]) -> list[Finding]:
    """Across corners of one supply and temperature: every delay and transition
    table point is slower at ss than at tt and at tt than at ff; leakage orders
    between two corners as the simulations of those corners do, wherever they
    differ by more than twice the leakage tolerance. `meas`: corner -> cell name
    -> measure record."""
    out: list[Finding] = []
    cns = {n: get_corner(n) for n in libs}
    for a, b in itertools.permutations(sorted(cns), 2):
        ca, cb = cns[a], cns[b]
        if (ca.vdd, ca.temp) != (cb.vdd, cb.temp) or ca.model not in SPEED or cb.model not in SPEED:
            continue
        if SPEED[ca.model] >= SPEED[cb.model]:
            continue                       # a is the slower corner of the pair
        for cell in cells:
            for arc in sensitising(cell):
                for t in liberty.DELAY_TABLES:
                    ta = liberty.table(libs[a], cell.name, arc["pin"], arc["related_pin"], t)
                    tb = liberty.table(libs[b], cell.name, arc["pin"], arc["related_pin"], t)
                    # Index values differ per corner: compare at every index point of
                    # either table that lies inside both (no extrapolation).
                    xs = _inside(ta.index_1, tb.index_1)
                    cs = _inside(ta.index_2, tb.index_2)
                    worse = [(x, c) for x in xs for c in cs if not ta.at(x, c) > tb.at(x, c)]
                    out.append(Finding("corner_order", f"{cell.name} {arc['related_pin']}->{arc['pin']} {t}: "
                                       f"{a} slower than {b} at {len(xs)} x {len(cs)} points",
                                       "every point", f"{len(worse)} point(s) not slower", 0,
                                       bool(xs and cs) and not worse))
            la = meas[a][cell.name]["leakage"][f"{GMINS[0]:g}"]
            lb = meas[b][cell.name]["leakage"][f"{GMINS[0]:g}"]
            liba, libb = lib_leakage(libs[a], cell), lib_leakage(libs[b], cell)
            for sk in sorted(la):
                if abs(la[sk] - lb[sk]) <= 2 * TOL["leakage"] * max(la[sk], lb[sk]):
                    continue
                sim = "<" if la[sk] < lb[sk] else ">"
                if sk not in liba or sk not in libb:
                    got = "no leakage_power"
                else:
                    got = "<" if liba[sk][1] < libb[sk][1] else ">"
                out.append(Finding("leakage_order", f"{cell.name} state {sk}: {a} vs {b}", got, sim, 0, got == sim))
    return out


def corner_binding(text: str, name: str) -> list[str]:
    """Problems binding a Liberty text to corner `name`: the library name, the
    operating conditions and nominal process/voltage/temperature, the supply
    voltages and the model section its header names must all be the corner's,
    as its name spells them (distem.corners.parse_name) and as corners.toml says."""
    from ..corners import parse_name
    want = parse_name(name)
    cn = get_corner(name)
    probs = []
    if (cn.model, cn.temp, cn.vdd) != (want.model, want.temp, want.vdd):
        probs.append(f"corners.toml gives {name} model {cn.model}, {cn.temp} C, {cn.vdd} V; "
                     f"its name says {want.model}, {want.temp} C, {want.vdd} V")
    lib = liberty.parse(text, name)
    def num(g, a):
        return float(g.attr(a)[0])
    checks = [("library name", lib.args[0], f"distem__{name}"),
              ("default_operating_conditions", lib.attr("default_operating_conditions")[0], name)]
    oc = lib.find("operating_conditions", name)
    for what, got, exp in [("nom_voltage", num(lib, "nom_voltage"), want.vdd),
                           ("nom_temperature", num(lib, "nom_temperature"), want.temp),
                           ("nom_process", num(lib, "nom_process"), liberty.PROCESS),
                           ("operating_conditions voltage", num(oc, "voltage"), want.vdd),
                           ("operating_conditions temperature", num(oc, "temperature"), want.temp),
                           ("operating_conditions process", num(oc, "process"), liberty.PROCESS)]:
        if abs(got - exp) > 1e-9:
            probs.append(f"{what} {got:g}, corner {name} says {exp:g}")
    for what, got, exp in checks:
        if got != exp:
            probs.append(f"{what} {got!r}, corner {name} says {exp!r}")
    vmap = {args[0]: float(args[1]) for k, args in lib.attrs if k == "voltage_map"}
    for pin, exp in (("VPWR", want.vdd), ("VPB", want.vdd), ("VGND", 0.0), ("VNB", 0.0)):
        if abs(vmap.get(pin, math.nan) - exp) > 1e-9 if pin in vmap else True:
            probs.append(f"voltage_map {pin} {vmap.get(pin)}, corner {name} says {exp:g}")
    m = re.search(r"sky130\.lib\.spice section (\w+), ([\d.]+) V, ([-\d.]+) C", text)
    if not m:
        probs.append("the header names no model section, supply and temperature of its runs")
    elif (m.group(1), float(m.group(2)), float(m.group(3))) != (want.model, want.vdd, want.temp):
        probs.append(f"the header's runs used section {m.group(1)}, {m.group(2)} V, {m.group(3)} C; "
                     f"corner {name} says {want.model}, {want.vdd:g} V, {want.temp:g} C")
    return probs


# ---------------------------------------------------------------- steps

def load(cell: Cell, corner: str) -> dict:
    path = Run.of(cell).root / "verify" / f"{corner}.json"
    if not path.is_file():
        raise DistemError(f"{path}: no verification record (run distem.liberty.verify.measure for {cell.name} {corner})")
    return json.loads(path.read_text())


def check(run: Run, corner: str, lib_path: Path | None = None, root: Path | None = None) -> StepResult:
    """Step liberty.verify.<corner>: re-measure, compare with the committed Liberty
    (or `lib_path`; the run's files go under `root` when given, else build/<cell>/verify/)."""
    lib_path = lib_path or liberty.lib_path(corner)
    folder = out = None
    if root is not None:
        folder, out = root / corner, root / f"{corner}.json"
    meas = measure(run.cell, corner, lib_path, folder, out)
    text = Path(lib_path).read_text()
    probs = corner_binding(text, corner)
    lib = liberty.parse(text, str(lib_path))
    fs = compare(meas, lib, run.cell) + coverage_findings(meas, lib, run.cell)
    # the area is the committed LEF's SIZE, the footprint a block places
    from .. import lef_check
    size = lef_check.macro(paths.LIB / f"{run.cell.name}.lef", run.cell.name).size
    area = float(lib.find("cell", run.cell.name).attr("area")[0])
    fs.append(Finding("area", "LEF SIZE", area, round(size[0] * size[1], 6), 0,
                      abs(area - size[0] * size[1]) <= 1e-6))
    bad = [f for f in fs if not f.ok]
    detail = "\n".join([*probs, *(f.line() for f in bad[:30])])
    return StepResult(f"liberty.verify.{corner}", not bad and not probs,
                      summary(fs) + "; " + reach_text(meas, lib, run.cell)
                      + (f"; corner binding: {len(probs)} problem(s)" if probs else ""), detail)


def order_check(cells: list[Cell] | None = None, corners: list[str] | None = None) -> StepResult:
    """Step liberty.order: the committed corners ordered as the models say."""
    from ..corners import all_corners
    cells = cells or list(registry().values())
    corners = corners or list(all_corners())
    libs = {c: liberty.parse_file(liberty.lib_path(c)) for c in corners}
    meas = {c: {cell.name: load(cell, c) for cell in cells} for c in corners}
    fs = order(libs, meas, cells)
    bad = [f for f in fs if not f.ok]
    return StepResult("liberty.order", not bad and bool(fs), f"{len(fs)} orderings checked, {len(bad)} wrong",
                      "\n".join(f.line() for f in bad[:30]))


# ---------------------------------------------------------------- the report's figures

def report_findings(rec: dict, lib: liberty.Group, cell: Cell) -> list[Finding]:
    """Every figure the cell report prints from a bench record (distem.bench)
    against the Liberty at the bench's own input slew and load: the worst tpd
    per arc and output edge (the table at the slew and load of the edge that
    gave it), the energy per output transition E = (E_r + E_f) / 2 (internal
    energy from the tables plus the load's C V^2 / 2), the leakage (the mean
    over the bench's vectors against cell_leakage_power, the mean over states)
    and each input's capacitance."""
    out: list[Finding] = []
    v = rec["vdd"]
    ns = 1e9
    for p, by_out in rec["tpd_arcs_ns"].items():
        for o, by_edge in by_out.items():
            for edge, tpd in by_edge.items():
                rising = edge == "rise"
                cands = [e for e in rec["edges"] if e["inputs"] == [p] and e["output"] == o
                         and e["rising"] == rising]
                if not cands:
                    out.append(Finding("report tpd", f"{p}->{o} {edge}", "an edge", "none", 0, False))
                    continue
                worst = max(cands, key=lambda e: e["tpd_s"])
                s, c = worst["in_slew_s"][0] * ns, worst["load_f"] * 1e12
                t = liberty.table(lib, cell.name, o, p, f"cell_{edge}")
                _check(out, f"report tpd {edge}", f"{p}->{o} (worst of {len(cands)}, slew {s:.4g} ns, "
                       f"load {c:.4g} pF)", t.at(s, c), tpd, "report_delay")
    # The cell's worst tpd (the figure the sign-off and the kit ratios quote): the
    # largest over every edge, against the largest the tables give at those edges.
    for rising, name in ((True, "rise"), (False, "fall")):
        es = [e for e in rec["edges"] if e["rising"] == rising and len(e["inputs"]) == 1]
        if es:
            lib_max = max(liberty.table(lib, cell.name, e["output"], e["inputs"][0], f"cell_{name}")
                          .at(e["in_slew_s"][0] * ns, e["load_f"] * 1e12) for e in es)
            _check(out, f"report worst tpd {name}", f"over {len(es)} edges", lib_max,
                   rec[f"tpd_{name}_ns"], "report_delay")
    parts = {}
    for rising, name in ((True, "rise"), (False, "fall")):
        es = [e for e in rec["edges"] if e["rising"] == rising and len(e["inputs"]) == 1]
        vals = []
        for e in es:
            p, o = e["inputs"][0], e["output"]
            internal = liberty.table(lib, cell.name, o, p, f"{name}_power").at(e["in_slew_s"][0] * ns,
                                                                               e["load_f"] * 1e12)
            # the load's C V^2 is paid from VPWR on the rising edge
            vals.append(internal * 1e-12 + (e["load_charge_f"] * v * v if rising else 0.0))
        parts[name] = sum(vals) / len(vals) if vals else math.nan
    _check(out, "report energy", "E per output transition", (parts["rise"] + parts["fall"]) / 2 * 1e15,
           rec["energy_fj"], "energy_sum")
    c = lib.find("cell", cell.name)
    _check(out, "report leakage", "mean over the input states", float(c.attr("cell_leakage_power")[0]),
           rec["leakage_nw"], "leakage")
    for p, caps in rec["pin_cap_ff"].items():
        g = c.find("pin", p)
        for attr, key in (("rise_capacitance", "rise"), ("fall_capacitance", "fall"), ("capacitance", "mean")):
            _check(out, f"report {attr}", f"pin {p}", float(g.attr(attr)[0]), caps[key] * 1e-3, "capacitance")
    return out


def report_check(run: Run, corner: str, lib_path: Path | None = None) -> StepResult:
    """Step report.liberty.<corner>: the bench record behind the cell report
    (build/<cell>/sim/<corner>.json) against the committed Liberty."""
    path = run.root / "sim" / f"{corner}.json"
    if not path.is_file():
        raise DistemError(f"{path}: no bench record (run the bench first)")
    rec = json.loads(path.read_text())
    if not rec.get("ok"):
        return StepResult(f"report.liberty.{corner}", False, "the bench failed", rec.get("error", ""))
    fs = report_findings(rec, liberty.parse_file(lib_path or liberty.lib_path(corner)), run.cell)
    bad = [f for f in fs if not f.ok]
    return StepResult(f"report.liberty.{corner}", not bad, summary(fs), "\n".join(f.line() for f in bad[:30]))
