"""The specify block of each cell's Verilog model, from the typical-corner Liberty.

The model (cells/<key>/<name>.v) is written by hand except for the region
between a line starting `// BEGIN specify (generated` and the line
`// END specify`; this module owns that region. Each path delay is the
Liberty table value at one stated index point, SPEC_POINT (slew index,
load index, counted from 0), of the arc's cell_rise / cell_fall tables,
rounded to the model's `timescale precision.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from . import liberty, paths
from .cells import Cell, registry
from .errors import DistemError
from .result import StepResult

CORNER = "tt_025C_0v50"
SPEC_POINT = (2, 2)          # (slew index, load index): mid-table of the 5 x 6 tables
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


def specify_text(cell: Cell, lib: liberty.Group, lib_name: str, unit_ns: float, precision_ns: float) -> str:
    """The generated region (markers included) for `cell` from a parsed Liberty."""
    i, j = SPEC_POINT
    c = lib.find("cell", cell.name)
    lines = [f"{BEGIN} by distem.verilog from {lib_name})",
             f"// Path delays in units of {unit_ns:g} ns: cell_rise, cell_fall at table point",
             f"// (slew index {i}, load index {j}), counted from 0:"]
    paths_ = []
    first = None
    for out in cell.outputs:
        pin = c.find("pin", out)
        for g in pin.groups:
            if g.kind != "timing":
                continue
            rel = g.attr("related_pin")[0]
            rise = liberty.table(lib, cell.name, out, rel, "cell_rise")
            fall = liberty.table(lib, cell.name, out, rel, "cell_fall")
            if first is None:
                first = rise
            if rise.index_1 != fall.index_1 or rise.index_2 != fall.index_2:
                raise DistemError(f"{cell.name} {rel}->{out}: cell_rise and cell_fall indices differ")
            if i >= len(rise.index_1) or j >= len(rise.index_2):
                raise DistemError(f"{cell.name}: table smaller than SPEC_POINT {SPEC_POINT}")
            sense = g.attr("timing_sense")[0]
            paths_.append((rel, out, sense, rise.values[i][j] / unit_ns, fall.values[i][j] / unit_ns))
    if not paths_:
        raise DistemError(f"{cell.name}: no timing arcs in {lib_name}")
    lines.append(f"// input slew {first.index_1[i]:g} ns, load {first.index_2[j]:g} pF.")
    lines.append("specify")
    for rel, out, sense, r, f in paths_:
        lines.append(f"    ({rel} => {out}) = ({_fmt(r, precision_ns / unit_ns)}, "
                     f"{_fmt(f, precision_ns / unit_ns)});  // {sense}")
    lines.append("endspecify")
    lines.append(END)
    return "\n".join(lines) + "\n"


def regenerate(cell: Cell, lib_path: Path | None = None) -> str:
    """The model text with its specify region regenerated from the Liberty file."""
    lib_path = lib_path or liberty.lib_path(CORNER)
    model = cell.verilog
    if not model.is_file():
        raise DistemError(f"Verilog model {model} does not exist")
    text = model.read_text()
    a, b = region(text, str(model))
    unit, prec = timescale(text, str(model))
    lib = liberty.parse_file(lib_path)
    full = Path(lib_path).resolve()
    name = full.relative_to(paths.REPO) if full.is_relative_to(paths.REPO) else full.name
    return text[:a] + specify_text(cell, lib, str(name), unit, prec) + text[b:]


def write(cell: Cell, lib_path: Path | None = None) -> Path:
    cell.verilog.write_text(regenerate(cell, lib_path))
    return cell.verilog


def check(cells: list[Cell] | None = None, lib_path: Path | None = None) -> StepResult:
    """verilog.specify: each committed model equals the one regenerated from the committed Liberty."""
    cells = cells if cells is not None else list(registry().values())
    bad = []
    for cell in cells:
        try:
            if cell.verilog.read_text() != regenerate(cell, lib_path):
                bad.append(f"{cell.name}: specify differs from the Liberty")
        except DistemError as exc:
            bad.append(str(exc))
    return StepResult("verilog.specify", not bad, f"{len(cells) - len(bad)}/{len(cells)} models match",
                      "\n".join(bad))
