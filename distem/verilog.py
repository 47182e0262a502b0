"""The specify block of each cell's Verilog model, from the typical-corner Liberty.

The model (cells/<key>/<name>.v) is written by hand except for the region
between a line starting `// BEGIN specify (generated` and the line
`// END specify`; this module owns that region. Every number is a Liberty
value at a stated table point, rounded to the model's `timescale precision:

* a gate: each arc's path delay `(A => Y) = (rise, fall)` from cell_rise /
  cell_fall at SPEC_POINT (slew index, load index, counted from 0);
* a flop (kind "flop", clocked on the rising edge of its clock): the output's
  `(posedge CLK => (Q +: D))` from the rising_edge arc's cell_rise /
  cell_fall at SPEC_POINT; per data input `$setuphold(posedge CLK, posedge D,
  setup, hold, notifier)` from setup_rising / hold_rising rise_constraint (D
  rising) and `negedge D` from their fall_constraint, at CONSTRAINT_POINT
  (CLK slew index, D slew index); `$width(posedge CLK, ...)` from the clock
  pin's min_pulse_width_high and `$width(negedge CLK, ...)` from
  min_pulse_width_low. The model declares the `reg` NOTIFIER, which the
  checks toggle.

The Liberty is parsed once per check, and each cell's group is walked once
(cell_tables) for every table and pin attribute the block needs.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty, paths
from .cells import Cell, registry
from .errors import DistemError
from .result import StepResult

CORNER = "tt_025C_0v50"
SPEC_POINT = (2, 2)          # (slew index, load index): mid-table of the 5 x 6 tables
CONSTRAINT_POINT = (1, 1)    # (clock slew index, data slew index): mid-table of the 3 x 3 tables
NOTIFIER = "notifier"        # the flop model's reg the timing checks toggle
BEGIN = "// BEGIN specify (generated"
END = "// END specify"
_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


def timescale(text: str, where: str) -> tuple[float, float]:
    """(unit, precision) of the model's `timescale, in ns."""
    m = re.search(r"`timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*/\s*(\d+)\s*(s|ms|us|ns|ps|fs)", text)
    if m is None:
        raise DistemError(f"{where}: no `timescale directive")
    return int(m.group(1)) * _UNITS[m.group(2)], int(m.group(3)) * _UNITS[m.group(4)]


def region(text: str, where: str) -> tuple[int, int]:
    """Character span of the generated region, markers included (end: after END's newline)."""
    starts = [m.start() for m in re.finditer(r"^" + re.escape(BEGIN), text, re.M)]
    ends = [m.end() for m in re.finditer(r"^" + re.escape(END) + r"[^\n]*\n?", text, re.M)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DistemError(f"{where}: needs exactly one '{BEGIN} ...' line followed by one '{END}' line "
                          f"(found {len(starts)} and {len(ends)})")
    return starts[0], ends[0]


def _fmt(x: float, precision: float) -> str:
    decimals = max(0, -int(math.floor(math.log10(precision) + 1e-9)))
    return f"{round(x / precision) * precision:.{decimals}f}"


@dataclass
class CellTables:
    """What one walk of a cell's Liberty group found: every table of its
    timing groups, keyed (pin, related_pin, timing_type, table kind), the
    timing groups' (pin, related_pin, timing_type, timing_sense) in file
    order, and each pin's simple attributes."""
    name: str
    tables: dict[tuple[str, str, str, str], liberty.Table] = field(default_factory=dict)
    arcs: list[tuple[str, str, str, str]] = field(default_factory=list)
    pin_attrs: dict[str, dict[str, tuple[str, ...]]] = field(default_factory=dict)

    def table(self, pin: str, related: str, timing_type: str, kind: str) -> liberty.Table:
        try:
            return self.tables[(pin, related, timing_type, kind)]
        except KeyError:
            raise DistemError(f"{self.name}: no {kind} table in the {timing_type} timing group "
                              f"of pin {pin} related to {related}") from None

    def number(self, pin: str, attr: str) -> float:
        vals = self.pin_attrs.get(pin, {}).get(attr)
        nums = liberty.numbers(vals) if vals else None
        if not nums or len(nums) != 1:
            raise DistemError(f"{self.name}: pin {pin} has no numeric {attr}")
        return nums[0]


def cell_tables(lib: liberty.Group, cell_name: str) -> CellTables:
    """Every timing table and pin attribute of one cell, in one walk of its group."""
    c = lib.find("cell", cell_name)
    out = CellTables(cell_name)
    for pin in (g for g in c.groups if g.kind == "pin"):
        p = pin.args[0]
        out.pin_attrs[p] = dict(pin.attrs)
        for g in (g for g in pin.groups if g.kind == "timing"):
            attrs = dict(g.attrs)
            rel = attrs.get("related_pin", ("",))[0]
            ttype = attrs.get("timing_type", ("combinational",))[0]
            out.arcs.append((p, rel, ttype, attrs.get("timing_sense", ("",))[0]))
            for tab in g.groups:
                key = (p, rel, ttype, tab.kind)
                if key in out.tables:
                    raise DistemError(f"{cell_name}: two {tab.kind} tables for {rel} -> {p} ({ttype})")
                out.tables[key] = liberty.table_of(tab, f"{cell_name}: {rel} -> {p} ({ttype})")
    return out


def _at(t: liberty.Table, point: tuple[int, int], what: str, cell: str) -> float:
    i, j = point
    if i >= len(t.index_1) or j >= len(t.index_2):
        raise DistemError(f"{cell}: {what} table ({len(t.index_1)} x {len(t.index_2)}) is smaller "
                          f"than the table point {point}")
    return t.values[i][j]


def _gate_lines(cell: Cell, ct: CellTables, unit_ns: float, q: float) -> list[str]:
    i, j = SPEC_POINT
    paths_, first = [], None
    for out, rel, ttype, sense in ct.arcs:
        if out not in cell.outputs:
            continue
        rise = ct.table(out, rel, ttype, "cell_rise")
        fall = ct.table(out, rel, ttype, "cell_fall")
        first = first or rise
        if rise.index_1 != fall.index_1 or rise.index_2 != fall.index_2:
            raise DistemError(f"{cell.name} {rel}->{out}: cell_rise and cell_fall indices differ")
        r = _at(rise, SPEC_POINT, "cell_rise", cell.name)
        f = _at(fall, SPEC_POINT, "cell_fall", cell.name)
        paths_.append(f"    ({rel} => {out}) = ({_fmt(r / unit_ns, q)}, {_fmt(f / unit_ns, q)});  // {sense}")
    if not paths_:
        raise DistemError(f"{cell.name}: no timing arcs")
    return [f"// Path delays in units of {unit_ns:g} ns: cell_rise, cell_fall at table point",
            f"// (slew index {i}, load index {j}), counted from 0:",
            f"// input slew {first.index_1[i]:g} ns, load {first.index_2[j]:g} pF.",
            "specify", *paths_, "endspecify"]


def _flop_lines(cell: Cell, ct: CellTables, unit_ns: float, q: float) -> list[str]:
    """A rising-edge flop: clock-to-output paths, setup/hold and pulse-width checks."""
    clk, d = cell.clock, cell.ff["next_state"]
    i, j = SPEC_POINT
    ci, di = CONSTRAINT_POINT
    n = lambda x: _fmt(x / unit_ns, q)      # noqa: E731
    paths_, first = [], None
    for out in cell.outputs:
        rise = ct.table(out, clk, "rising_edge", "cell_rise")
        fall = ct.table(out, clk, "rising_edge", "cell_fall")
        first = first or rise
        if rise.index_1 != fall.index_1 or rise.index_2 != fall.index_2:
            raise DistemError(f"{cell.name} {clk}->{out}: cell_rise and cell_fall indices differ")
        # Q takes D, not its inverse: the ff's state variable names the polarity.
        pol = "+" if cell.functions[out] == cell.ff["state"][0] else "-"
        paths_.append(f"    (posedge {clk} => ({out} {pol}: {d})) = "
                      f"({n(_at(rise, SPEC_POINT, 'cell_rise', cell.name))}, "
                      f"{n(_at(fall, SPEC_POINT, 'cell_fall', cell.name))});  // rising_edge")
    checks, cfirst = [], None
    for pin in cell.data_inputs:
        vals = {}
        for ttype in ("setup_rising", "hold_rising"):
            for kind in ("rise_constraint", "fall_constraint"):
                t = ct.table(pin, clk, ttype, kind)
                cfirst = cfirst or t
                vals[ttype, kind] = _at(t, CONSTRAINT_POINT, f"{ttype} {kind}", cell.name)
        for edge, kind in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            checks.append(f"    $setuphold(posedge {clk}, {edge} {pin}, {n(vals['setup_rising', kind])}, "
                          f"{n(vals['hold_rising', kind])}, {NOTIFIER});")
    checks.append(f"    $width(posedge {clk}, {n(ct.number(clk, 'min_pulse_width_high'))}, 0, {NOTIFIER});")
    checks.append(f"    $width(negedge {clk}, {n(ct.number(clk, 'min_pulse_width_low'))}, 0, {NOTIFIER});")
    return [f"// Path delays in units of {unit_ns:g} ns: the rising_edge arc's cell_rise, cell_fall",
            f"// at table point ({clk} slew index {i}, load index {j}), counted from 0:",
            f"// {clk} slew {first.index_1[i]:g} ns, load {first.index_2[j]:g} pF.",
            f"// $setuphold (setup, hold): setup_rising and hold_rising rise_constraint (data",
            f"// rising, posedge) and fall_constraint (data falling, negedge) at table point",
            f"// ({clk} slew index {ci}, data slew index {di}), counted from 0: {clk} slew "
            f"{cfirst.index_1[ci]:g} ns, data slew {cfirst.index_2[di]:g} ns.",
            f"// $width: {clk}'s min_pulse_width_high (posedge) and min_pulse_width_low (negedge).",
            "specify", *paths_, *checks, "endspecify"]


def specify_text(cell: Cell, lib: liberty.Group, lib_name: str, unit_ns: float, precision_ns: float,
                 tables: CellTables | None = None) -> str:
    """The generated region (markers included) for `cell` from a parsed Liberty
    (`tables`: the cell's group already walked by cell_tables)."""
    ct = tables or cell_tables(lib, cell.name)
    q = precision_ns / unit_ns
    if cell.kind == "combinational":
        body = _gate_lines(cell, ct, unit_ns, q)
    elif cell.kind == "flop":
        body = _flop_lines(cell, ct, unit_ns, q)
    else:
        raise DistemError(f"{cell.name}: no specify writer for a cell of kind '{cell.kind}'")
    return "\n".join([f"{BEGIN} by distem.verilog from {lib_name})", *body, END]) + "\n"


def _lib_name(lib_path: Path) -> str:
    full = Path(lib_path).resolve()
    return str(full.relative_to(paths.REPO) if full.is_relative_to(paths.REPO) else full.name)


def regenerate(cell: Cell, lib_path: Path | None = None, lib: liberty.Group | None = None) -> str:
    """The model text with its specify region regenerated from the Liberty file
    (`lib`: that file already parsed)."""
    lib_path = lib_path or liberty.lib_path(CORNER)
    model = cell.verilog
    if not model.is_file():
        raise DistemError(f"Verilog model {model} does not exist")
    text = model.read_text()
    a, b = region(text, str(model))
    unit, prec = timescale(text, str(model))
    lib = lib if lib is not None else liberty.parse_file(lib_path)
    return text[:a] + specify_text(cell, lib, _lib_name(lib_path), unit, prec) + text[b:]


def write(cell: Cell, lib_path: Path | None = None) -> Path:
    cell.verilog.write_text(regenerate(cell, lib_path))
    return cell.verilog


def check(cells: list[Cell] | None = None, lib_path: Path | None = None) -> StepResult:
    """verilog.specify: each committed model equals the one regenerated from the committed Liberty."""
    cells = cells if cells is not None else list(registry().values())
    lib_path = lib_path or liberty.lib_path(CORNER)
    try:
        lib = liberty.parse_file(lib_path)      # once, for every cell
    except DistemError as exc:
        return StepResult("verilog.specify", False, "Liberty unreadable", str(exc))
    bad = []
    for cell in cells:
        try:
            if cell.verilog.read_text() != regenerate(cell, lib_path, lib):
                bad.append(f"{cell.name}: specify differs from the Liberty")
        except DistemError as exc:
            bad.append(str(exc))
    return StepResult("verilog.specify", not bad, f"{len(cells) - len(bad)}/{len(cells)} models match",
                      "\n".join(bad))
