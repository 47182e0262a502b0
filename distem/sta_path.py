"""sta.path: OpenSTA times a flop-to-flop path through a flop cell at every
corner, and what it reports must be what the cell's Liberty says.

The netlist is two instances of the flop, `launch` and `capture`, on one
clock, launch's output driving capture's data input (and an extra load on
that net). At each corner OpenSTA reads lib/distem__<corner>.lib alone and
reports, for the data input rising and falling:

  max  launch/CLK -> capture/D: clk-to-Q (cell_rise / cell_fall) and the
       library setup time (setup_rising rise_constraint / fall_constraint)
  min  the same path: the library hold time (hold_rising)

The check reads every figure off the report (report_checks -fields {slew cap}
-format full_clock_expanded) and computes each one from the Liberty's own
tables at the conditions the script set, independently of the report:

  clock slew   the set_input_transition on the clock port, at both CLK pins
  Q load       set_load + the data input's rise/fall_capacitance
  clk-to-Q     cell_rise/cell_fall at (clock slew, Q load)
  Q slew       rise/fall_transition at (clock slew, Q load), at capture/D too
  setup, hold  rise/fall_constraint at (clock slew, that Q slew)

Each must agree within REL_TOL (relative) or ABS_TOL (one unit of the last
decimal printed), whichever is larger. Why so tight: OpenSTA interpolates the same tables bilinearly (and
extrapolates linearly) as distem.liberty.Table.at does, in 32-bit floats, so
the two differ by about 1e-7 of the value; the report prints DIGITS decimals.
A wrong table (a swapped edge, setup read for hold, transposed axes, a load
left out) moves a figure by percents, far outside the tolerance.

The conditions are chosen from the corner's own tables so that the lookups
are interpolations in both axes, never at an index point: the clock slew is
the geometric mean of the second and third CLK-slew index points of the Q
delay table, the extra load the geometric mean of its second and third load
index points.

A report that lacks a line the check reads raises ReportError naming the line
and the section. The step handles a rising-edge flop (kind "flop") with one
data input and one output; any other cell is refused by name.
"""
from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import liberty, paths
from .artifacts import Run
from .cells import Cell
from .corners import all_corners
from .errors import DistemError, ReportError
from .result import StepResult

STEP = "sta.path"
REL_TOL = 1e-4        # relative agreement of each figure with its Liberty value
DIGITS = 6            # decimals report_checks prints
ABS_TOL = 10.0 ** -DIGITS   # one unit of the last printed decimal (ns, pF): the floor
                            # for a figure near zero (a hold of 0) and for the load's rounding
PERIOD_NS = 100000.0  # the clock period: longer than any path, it sets no figure checked
LAUNCH, CAPTURE = "launch", "capture"
NET = "q_launch"      # launch's output net, capture's data input
MODULE = "sta_path"
EDGES = ("rise", "fall")
MARK = "DISTEM_PATH"

NETLIST = """\
// {cell}: one flop-to-flop path for OpenSTA (distem.sta_path)
module {module} ({clk}, d, q);
  input {clk}, d;
  output q;
  wire {net};
  {cell} {launch} (.{clk}({clk}), .{data}(d), .{out}({net}));
  {cell} {capture} (.{clk}({clk}), .{data}({net}), .{out}(q));
endmodule
"""

SCRIPT = """\
# sta.path of {cell} at {corner} (distem.sta_path): {lib_name} alone.
read_liberty {lib}
read_verilog {netlist}
link_design {module}
create_clock -name clk -period {period} [get_ports {clk}]
set_propagated_clock [all_clocks]
set_input_transition {clk_slew!r} [get_ports {clk}]
set_load {load!r} [get_nets {net}]
puts "{mark} settings clk_slew {clk_slew!r} load {load!r}"
{reports}puts "{mark} done"
"""
REPORT = """\
puts "{mark} {kind} {edge}"
report_checks -path_delay {kind} -from [get_pins {launch}/{clk}] -{edge}_to [get_pins {capture}/{data}] \
-fields {{slew cap}} -digits {digits} -format full_clock_expanded
"""


@dataclass(frozen=True)
class FlopPins:
    clock: str
    data: str
    out: str


def flop_pins(cell: Cell) -> FlopPins:
    """The clock, data and output pin of a rising-edge flop with one of each."""
    if cell.kind != "flop":
        raise DistemError(f"{STEP}: {cell.name} is a {cell.kind} cell; the step times flops")
    if len(cell.data_inputs) != 1 or len(cell.outputs) != 1:
        raise DistemError(f"{STEP}: {cell.name} has data inputs {list(cell.data_inputs)} and outputs "
                          f"{list(cell.outputs)}; the step times a flop with one of each")
    return FlopPins(cell.clock, cell.data_inputs[0], cell.outputs[0])


@dataclass(frozen=True)
class Settings:
    clk_slew: float   # ns, set_input_transition on the clock port
    load: float       # pF, set_load on launch's output net


def _timing(lib: liberty.Group, cell: str, pin: str, timing_type: str) -> liberty.Group:
    c = lib.find("cell", cell).find("pin", pin)
    found = [g for g in c.groups if g.kind == "timing" and g.attrs and
             dict(g.attrs).get("timing_type") == (timing_type,)]
    if len(found) != 1:
        raise DistemError(f"{cell}: pin {pin} has {len(found)} timing groups of type {timing_type}, expected one")
    return found[0]


def _table(lib: liberty.Group, cell: str, pin: str, timing_type: str, name: str) -> liberty.Table:
    g = _timing(lib, cell, pin, timing_type)
    for t in g.groups:
        if t.kind == name:
            vals = [liberty.numbers((r,)) for r in t.attr("values")]
            i1, i2 = liberty.numbers(t.attr("index_1")), liberty.numbers(t.attr("index_2"))
            if not i1 or not i2 or len(vals) != len(i1) or any(r is None or len(r) != len(i2) for r in vals):
                raise DistemError(f"{cell}: {timing_type} {name} of pin {pin} is not a "
                                  f"len(index_1) x len(index_2) table")
            return liberty.Table(i1, i2, vals)
    raise DistemError(f"{cell}: pin {pin} {timing_type} timing has no {name} table")


def settings(lib: liberty.Group, cell: Cell) -> Settings:
    """The clock slew and extra load of the corner (see the module doc)."""
    p = flop_pins(cell)
    t = _table(lib, cell.name, p.out, "rising_edge", "cell_rise")
    if len(t.index_1) < 3 or len(t.index_2) < 3:
        raise DistemError(f"{cell.name}: the Q delay table needs 3 index points a side to be interpolated")
    return Settings(round(math.sqrt(t.index_1[1] * t.index_1[2]), 6),
                    round(math.sqrt(t.index_2[1] * t.index_2[2]), 8))


@dataclass(frozen=True)
class Expected:
    """What the Liberty says of one edge of the path at the script's settings."""
    load: float
    clk_to_q: float
    q_slew: float
    setup: float
    hold: float


def expected(lib: liberty.Group, cell: Cell, s: Settings, edge: str) -> Expected:
    p = flop_pins(cell)
    d = lib.find("cell", cell.name).find("pin", p.data)
    cap = liberty.numbers(d.attr(f"{edge}_capacitance"))
    if not cap or len(cap) != 1:
        raise DistemError(f"{cell.name}: pin {p.data} {edge}_capacitance is not one number")
    load = s.load + cap[0]
    delay = _table(lib, cell.name, p.out, "rising_edge", f"cell_{edge}").at(s.clk_slew, load)
    slew = _table(lib, cell.name, p.out, "rising_edge", f"{edge}_transition").at(s.clk_slew, load)
    setup = _table(lib, cell.name, p.data, "setup_rising", f"{edge}_constraint").at(s.clk_slew, slew)
    hold = _table(lib, cell.name, p.data, "hold_rising", f"{edge}_constraint").at(s.clk_slew, slew)
    return Expected(load, delay, slew, setup, hold)


# ------------------------------------------------------------------ running

def netlist_text(cell: Cell) -> str:
    p = flop_pins(cell)
    return NETLIST.format(cell=cell.name, module=MODULE, clk=p.clock, data=p.data, out=p.out, net=NET,
                          launch=LAUNCH, capture=CAPTURE)


def script_text(cell: Cell, corner: str, lib: Path, netlist: Path, s: Settings) -> str:
    p = flop_pins(cell)
    reports = "".join(REPORT.format(mark=MARK, kind=k, edge=e, launch=LAUNCH, capture=CAPTURE, clk=p.clock,
                                    data=p.data, digits=DIGITS)
                      for e in EDGES for k in ("max", "min"))
    return SCRIPT.format(cell=cell.name, corner=corner, lib_name=lib.name, lib=lib, netlist=netlist,
                         module=MODULE, period=PERIOD_NS, clk=p.clock, clk_slew=s.clk_slew, load=s.load,
                         net=NET, mark=MARK, reports=reports)


def run_corner(cell: Cell, corner: str, lib_path: Path, folder: Path) -> str:
    """OpenSTA's log of the corner's script (written beside it)."""
    lib = liberty.parse_file(lib_path)
    folder.mkdir(parents=True, exist_ok=True)
    net = folder / f"{MODULE}.v"
    net.write_text(netlist_text(cell))
    tcl = folder / f"{corner}.tcl"
    tcl.write_text(script_text(cell, corner, Path(lib_path).resolve(), net.resolve(), settings(lib, cell)))
    proc = subprocess.run([paths.tool("sta"), "-exit", str(tcl.resolve())], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=600)
    out = proc.stdout + proc.stderr
    (folder / f"{corner}.log").write_text(out)
    if proc.returncode != 0:
        raise DistemError(f"{STEP}: OpenSTA failed at {corner} (exit {proc.returncode}), log "
                          f"{folder / f'{corner}.log'}:\n{out[-800:]}")
    return out


# ------------------------------------------------------------------ reading

NUM = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
# A pin row of report_checks: [cap] slew delay time, edge, pin, (cell or in/out).
PIN_ROW_RE = re.compile(rf"^\s*((?:{NUM}\s+){{3,4}})([v^])\s+(\S+)\s+\((\S+)\)\s*$")
LIB_ROW_RE = re.compile(rf"^\s*({NUM})\s+({NUM})\s+library (setup|hold) time\s*$")
SLACK_RE = re.compile(rf"^\s*{NUM}\s+slack \((MET|VIOLATED)\)\s*$", re.M)
SETTINGS_RE = re.compile(rf"^{MARK} settings clk_slew ({NUM}) load ({NUM})$", re.M)


@dataclass(frozen=True)
class PinRow:
    cap: float | None
    slew: float
    delay: float
    edge: str       # "rise" or "fall"


@dataclass(frozen=True)
class PathReport:
    """One report_checks path: the launch, its output, the capture pins and
    the library check (setup for max, hold for min)."""
    launch_clk: PinRow
    q: PinRow
    d: PinRow
    capture_clk: PinRow
    check: float     # the setup (positive: before the edge) or hold time


def _pin_rows(text: str) -> dict[str, list[PinRow]]:
    rows: dict[str, list[PinRow]] = {}
    for ln in text.splitlines():
        m = PIN_ROW_RE.match(ln)
        if not m:
            continue
        nums = [float(x) for x in m.group(1).split()]
        cap = nums[0] if len(nums) == 4 else None
        rows.setdefault(m.group(3), []).append(
            PinRow(cap, nums[-3], nums[-2], "rise" if m.group(2) == "^" else "fall"))
    return rows


def parse_path(text: str, kind: str, where: str, pins: FlopPins) -> PathReport:
    """The figures of one report_checks section; ReportError naming what is missing."""
    rows = _pin_rows(text)

    def one(pin: str, n: int = 0) -> PinRow:
        got = rows.get(pin, [])
        if len(got) <= n:
            raise ReportError(f"{where}: no '{pin}' row in the report (truncated?)")
        return got[n]

    # The launch clock pin is in the data path, the capture's in the clock path after it.
    launch_clk = one(f"{LAUNCH}/{pins.clock}")
    q = one(f"{LAUNCH}/{pins.out}")
    if q.cap is None:
        raise ReportError(f"{where}: the '{LAUNCH}/{pins.out}' row carries no load (cap) column")
    d = one(f"{CAPTURE}/{pins.data}")
    capture_clk = one(f"{CAPTURE}/{pins.clock}")
    want = "setup" if kind == "max" else "hold"
    checks = [m for m in (LIB_ROW_RE.match(ln) for ln in text.splitlines()) if m]
    if len(checks) != 1 or checks[0].group(3) != want:
        raise ReportError(f"{where}: expected one 'library {want} time' row, found "
                          f"{[c.group(3) for c in checks] or 'none'}")
    if not SLACK_RE.search(text):
        raise ReportError(f"{where}: no slack line (truncated?)")
    value = float(checks[0].group(1))
    # The setup time is subtracted from the required time: its row shows -setup.
    return PathReport(launch_clk, q, d, capture_clk, -value if want == "setup" else value)


def parse_log(text: str, where: str, pins: FlopPins) -> tuple[Settings, dict[tuple[str, str], PathReport]]:
    """(settings echoed, (kind, edge) -> path) of one corner's OpenSTA log."""
    m = SETTINGS_RE.search(text)
    if not m:
        raise ReportError(f"{where}: no '{MARK} settings' line: the script did not start")
    names = [f"{k} {e}" for e in EDGES for k in ("max", "min")] + ["done"]
    pos = []
    for name in names:
        mm = re.search(rf"^{MARK} {name}$", text, re.M)
        if not mm:
            raise ReportError(f"{where}: no '{MARK} {name}' line: the run stopped early")
        pos.append((name, mm.start(), mm.end()))
    out = {}
    for (name, _, end), (_, nxt, _) in zip(pos, pos[1:]):
        kind, edge = name.split()
        out[(kind, edge)] = parse_path(text[end:nxt], kind, f"{where} [{name}]", pins)
    return Settings(float(m.group(1)), float(m.group(2))), out


# ------------------------------------------------------------------ judging

def agrees(got: float, want: float) -> bool:
    return abs(got - want) <= max(REL_TOL * abs(want), ABS_TOL)


def judge_corner(text: str, where: str, lib: liberty.Group, cell: Cell) -> tuple[list[str], dict]:
    """(problems, figures) of one corner's log against its Liberty."""
    pins = flop_pins(cell)
    s = settings(lib, cell)
    echoed, paths_ = parse_log(text, where, pins)
    problems = [ln.strip() for ln in text.splitlines() if re.match(r"^\s*(Error|Warning)\b", ln)]
    if not (agrees(echoed.clk_slew, s.clk_slew) and agrees(echoed.load, s.load)):
        problems.append(f"the log ran clk_slew {echoed.clk_slew:g} load {echoed.load:g}, the Liberty's "
                        f"settings are {s.clk_slew:g} / {s.load:g} (a log of another Liberty)")
    figs: dict[str, float] = {}
    worst = 0.0

    def cmp(what: str, got: float, want: float, time: bool = True):
        nonlocal worst
        if time:
            worst = max(worst, abs(got - want) / max(abs(want), ABS_TOL))
        if not agrees(got, want):
            problems.append(f"{what} {got:.6g}, Liberty {want:.6g} ({100 * (got - want) / want:+.4f} %)"
                            if want else f"{what} {got:.6g}, Liberty {want:.6g}")

    for edge in EDGES:
        e = expected(lib, cell, s, edge)
        for kind in ("max", "min"):
            r = paths_[(kind, edge)]
            tag = f"{kind} {edge}:"
            if r.q.edge != edge or r.d.edge != edge:
                problems.append(f"{tag} the path's {pins.out} {r.q.edge}s and {pins.data} {r.d.edge}s, "
                                f"asked for {edge}")
            if r.launch_clk.edge != "rise" or r.capture_clk.edge != "rise":
                problems.append(f"{tag} a clock pin edge is not rising")
            cmp(f"{tag} {LAUNCH}/{pins.clock} slew", r.launch_clk.slew, s.clk_slew)
            cmp(f"{tag} {CAPTURE}/{pins.clock} slew", r.capture_clk.slew, s.clk_slew)
            cmp(f"{tag} {pins.out} load", r.q.cap, e.load, time=False)
            cmp(f"{tag} clk-to-{pins.out} (cell_{edge})", r.q.delay, e.clk_to_q)
            cmp(f"{tag} {pins.out} slew ({edge}_transition)", r.q.slew, e.q_slew)
            cmp(f"{tag} {CAPTURE}/{pins.data} slew", r.d.slew, e.q_slew)
            if kind == "max":
                cmp(f"{tag} setup ({edge}_constraint)", r.check, e.setup)
                figs[f"setup_{edge}"] = r.check
            else:
                cmp(f"{tag} hold ({edge}_constraint)", r.check, e.hold)
                figs[f"hold_{edge}"] = r.check
            figs[f"clk_to_q_{edge}"] = r.q.delay
    figs["worst_rel"] = worst
    return problems, figs


def judge(logs: dict[str, tuple[str, str]], libs: dict[str, liberty.Group], cell: Cell) -> StepResult:
    """The step's verdict over the corners: logs corner -> (text, where),
    libs corner -> its Liberty. Every corner of distem/corners.toml must be
    there; PASS when every figure of every corner agrees."""
    corners = list(all_corners())
    missing = [c for c in corners if c not in logs or c not in libs]
    if missing:
        raise DistemError(f"{STEP}: no log or Liberty for corner(s) {', '.join(missing)}")
    problems, parts, worst = [], [], 0.0
    for c in corners:
        text, where = logs[c]
        probs, f = judge_corner(text, where, libs[c], cell)
        problems += [f"{c}: {p}" for p in probs]
        worst = max(worst, f["worst_rel"])
        parts.append(f"{c.split('_')[0]} clk-to-Q {f['clk_to_q_rise']:.4g}/{f['clk_to_q_fall']:.4g} "
                     f"setup {f['setup_rise']:.4g}/{f['setup_fall']:.4g} hold {f['hold_rise']:.4g}/"
                     f"{f['hold_fall']:.4g}")
    bad = sorted({p.split(":")[0] for p in problems})
    fig = (f"{len(corners) - len(bad)}/{len(corners)} corners agree with the Liberty "
           f"(worst time {100 * worst:.5f} %, tolerance {100 * REL_TOL:g} %); ns r/f: " + "; ".join(parts))
    return StepResult(STEP, not problems, fig, "; ".join(problems))


def path_check(run: Run) -> StepResult:
    """sta.path of the run's flop: OpenSTA at every corner on lib/distem__<corner>.lib."""
    flop_pins(run.cell)
    folder = run.sub("sta_path")
    logs, libs = {}, {}
    for c in all_corners():
        p = liberty.lib_path(c)
        libs[c] = liberty.parse_file(p)
        logs[c] = (run_corner(run.cell, c, p, folder), str(paths.portable(folder / f"{c}.log")))
    return judge(logs, libs, run.cell)


# ------------------------------------------------------------------ test cases

CELL_GROUP_RE = re.compile(r'^[ \t]*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', re.M)


def cut_library(text: str, cell: str, where: str = "Liberty") -> str:
    """A Liberty text with every cell group but `cell`'s removed (the header,
    templates and that cell kept): the Liberty a recorded test case of this
    step is judged against. DistemError when `cell` is not in it."""
    out, pos, found = [], 0, False
    for m in CELL_GROUP_RE.finditer(text):
        if m.start() < pos:
            continue
        depth, i = 0, m.end() - 1
        while i < len(text):
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            if depth == 0:
                break
            i += 1
        if depth:
            raise DistemError(f"{where}: cell group {m.group(1)} never closes")
        end = text.find("\n", i) + 1 or len(text)
        if m.group(1) == cell:
            found = True
        else:
            out.append(text[pos:m.start()])
            pos = end
    if not found:
        raise DistemError(f"{where}: no cell group {cell}")
    out.append(text[pos:])
    return f"/* {where} cut to {cell} by distem.sta_path.cut_library */\n" + "".join(out)
