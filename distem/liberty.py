"""Liberty files of the Distem cells, from our own ngspice characterisation.

`library_text` turns the characterisation data (distem.characterize JSON,
plus the cell's area from its LEF and its function from cell.toml) of every
registered cell at one corner into lib/distem__<corner>.lib. The text is a
pure function of the data: no timestamps, no machine paths.

Checks:
* `compare`: every number of every attribute and table of a regenerated file
  within tolerance of the committed one (TIME_ABS_NS or REL_TOL for times;
  REL_TOL with a per-quantity absolute floor, FLOORS, for everything else);
* `offgrid_check`: one arc re-simulated between index points, driven by a
  chain of our own extracted distem__inv_2, against the table's bilinear
  interpolation at the measured pin slew;
* `sta_check`: OpenSTA reads every Liberty file without an error or warning.
"""
from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import characterize as ch
from . import lef_check, paths
from .artifacts import Run
from .cells import Cell, registry
from .corners import Corner, corner as get_corner
from .errors import DistemError, ReportError
from .result import StepResult

PROCESS = 1.0                 # Liberty's nom_process: the process corner is the model section
REL_TOL = 0.01                # 1 %
TIME_ABS_NS = 0.0005          # 0.5 ps
# Absolute floors for non-time figures (below them 1 % is numerical noise):
FLOORS = {
    "capacitance": 1e-5,      # pF  (0.01 fF)
    "energy": 1e-6,           # pJ  (1 aJ)
    "leakage": 1e-5,          # nW  (10 fW)
    "other": 1e-6,            # area um^2, volts, degrees, percentages
}
OFFGRID_REL = 0.05
OFFGRID_ABS_NS = 0.002
DRIVER = "inv_2"              # the real driver cell of the off-grid check
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
PG_PINS = (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell"))


def lib_path(corner: str, root: Path | None = None) -> Path:
    return (root or paths.LIB) / f"distem__{corner}.lib"


# ---------------------------------------------------------------- data

def cell_area(run: Run) -> float:
    """Area in um^2 from the LEF SIZE of the cell (build/<cell>/<name>.lef)."""
    m = lef_check.macro(run.lef, run.cell.name)
    if m.size is None:
        raise DistemError(f"{run.lef}: MACRO {run.cell.name} has no SIZE")
    return round(m.size[0] * m.size[1], 6)


def cell_data(cell: Cell, corner: str, data: dict | None = None) -> dict:
    """Characterisation data completed with the LEF area and the cell.toml functions."""
    d = dict(data if data is not None else ch.load(cell, corner))
    if d.get("cell") != cell.name or d.get("corner") != corner:
        raise DistemError(f"characterisation data for {d.get('cell')} {d.get('corner')} "
                          f"given as {cell.name} {corner}")
    d["area"] = cell_area(Run.of(cell))
    pins = {k: dict(v) for k, v in d["pins"].items()}
    for out in cell.outputs:
        if out not in pins or out not in cell.functions:
            raise DistemError(f"{cell.name}: output {out} missing from the data or from cell.toml [function]")
        pins[out]["function"] = cell.functions[out]
    d["pins"] = pins
    return d


# ---------------------------------------------------------------- writer

def num(x: float) -> str:
    """Six significant figures: well under the 0.5 ps / 1 % compare tolerance."""
    if not math.isfinite(x):
        raise DistemError(f"non-finite number {x} in Liberty data")
    s = f"{x:.6g}"
    return "0" if s == "-0" else s


def _row(xs) -> str:
    return '"' + ", ".join(num(x) for x in xs) + '"'


def _table(name: str, template: str, i1, i2, values, ind: str) -> list[str]:
    if len(values) != len(i1) or any(len(r) != len(i2) for r in values):
        raise DistemError(f"table {name}: {len(values)}x{len(values[0]) if values else 0} values "
                          f"for {len(i1)}x{len(i2)} index points")
    rows = (",\\\n" + ind + "         ").join(_row(r) for r in values)
    return [f'{ind}{name} ("{template}") {{',
            f"{ind}  index_1 ({_row(i1)});",
            f"{ind}  index_2 ({_row(i2)});",
            f"{ind}  values ({rows});",
            f"{ind}}}"]


def _shape(cells: list[dict]) -> tuple[int, int]:
    shapes = {(len(a["index_1"]), len(a["index_2"])) for c in cells for a in c["arcs"]}
    if len(shapes) != 1:
        raise DistemError(f"Liberty tables of different shapes {sorted(shapes)}: one template each is needed")
    return shapes.pop()


def library_text(corner: Corner, cells: list[dict]) -> str:
    """The Liberty text of `cells` (cell_data dicts) at `corner`."""
    if not cells:
        raise DistemError("no cells to write a Liberty file for")
    name = f"distem__{corner.name}"
    for c in cells:
        if (c["corner"] != corner.name or abs(c["vdd"] - corner.vdd) > 1e-9 or c["temp"] != corner.temp
                or c["model"] != corner.model):
            raise DistemError(f"{c['cell']}: data is for {c['corner']} (models {c['model']}, {c['vdd']} V, "
                              f"{c['temp']} C), not {corner.name}")
    th = cells[0]["thresholds"]
    if any(c["thresholds"] != th for c in cells):
        raise DistemError("cells characterised with different thresholds cannot share one Liberty file")
    n1, n2 = _shape(cells)
    dtmpl, ptmpl = f"delay_{n1}x{n2}", f"energy_{n1}x{n2}"
    v = corner.vdd
    L = [
        "/* " + name + ": Liberty of the Distem cells.",
        " * Generated by distem.liberty from ngspice runs (distem.characterize) on the extracted",
        " * netlists with parasitic capacitance (Magic, each cell read from its GDS):",
        *[f" *   {c['cell']}: {c['netlist']}" for c in cells],
        f" * Corner {corner.name}: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section "
        f"{corner.model}, {num(v)} V, {num(corner.temp)} C.",
        " * models: sky130A combined continuous models.",
        f" * Delays {num(th['input'])} % in to {num(th['output'])} % out; slews {num(th['slew_lower'])} %-"
        f"{num(th['slew_upper'])} % as measured (slew_derate 1).",
        " * Table index_1: input pin slew (ns); index_2: output load (pF). Input edges are not",
        " * ramps: each is a real output edge of the driver cell in a chain, measured at this",
        " * corner under several loads, the one whose own slew is nearest the index slew",
        " * time-scaled to it (at 0.5 V the slow approach to the rail moves the delay by",
        " * 10-20 % against a ramp of the same 20-80 % slew). Driver:",
        *sorted({f" *   {c['input_waveform']['driver']}" for c in cells}),
        " * rise_power/fall_power: internal energy per output transition in pJ (V x pF):",
        " * VDD x (charge from VPWR + charge into VGND) / 2 minus the load's C VDD^2 / 2,",
        " * end-state leakage removed. Leakage in nW: DC operating points in every input state",
        " * with ngspice's gmin lowered to " + ", ".join(sorted({f"{c['leakage_gmin']:g} S" for c in cells}))
        + "; cell_leakage_power is the mean over the states.",
        " */",
        f'library ("{name}") {{',
        '  delay_model : "table_lookup";',
        '  technology ("cmos");',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        f"  nom_process : {num(PROCESS)};",
        f"  nom_temperature : {num(corner.temp)};",
        f"  nom_voltage : {num(v)};",
        f'  default_operating_conditions : "{corner.name}";',
        f'  operating_conditions ("{corner.name}") {{',
        f"    process : {num(PROCESS)};",
        f"    temperature : {num(corner.temp)};",
        f"    voltage : {num(v)};",
        '    tree_type : "balanced_tree";',
        "  }",
        *[f"  voltage_map ({p}, {num(v if 'power' in t or t == 'nwell' else 0.0)});" for p, t in PG_PINS],
        f"  input_threshold_pct_rise : {num(th['input'])};",
        f"  input_threshold_pct_fall : {num(th['input'])};",
        f"  output_threshold_pct_rise : {num(th['output'])};",
        f"  output_threshold_pct_fall : {num(th['output'])};",
        f"  slew_lower_threshold_pct_rise : {num(th['slew_lower'])};",
        f"  slew_lower_threshold_pct_fall : {num(th['slew_lower'])};",
        f"  slew_upper_threshold_pct_rise : {num(th['slew_upper'])};",
        f"  slew_upper_threshold_pct_fall : {num(th['slew_upper'])};",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f'  lu_table_template ("{dtmpl}") {{',
        '    variable_1 : "input_net_transition";',
        '    variable_2 : "total_output_net_capacitance";',
        f"    index_1 ({_row(range(1, n1 + 1))});",
        f"    index_2 ({_row(range(1, n2 + 1))});",
        "  }",
        f'  power_lut_template ("{ptmpl}") {{',
        '    variable_1 : "input_transition_time";',
        '    variable_2 : "total_output_net_capacitance";',
        f"    index_1 ({_row(range(1, n1 + 1))});",
        f"    index_2 ({_row(range(1, n2 + 1))});",
        "  }",
    ]
    for c in sorted(cells, key=lambda c: c["cell"]):
        L += _cell_lines(c, dtmpl, ptmpl)
    L.append("}")
    return "\n".join(L) + "\n"


def _cell_lines(c: dict, dtmpl: str, ptmpl: str) -> list[str]:
    L = [f'  cell ("{c["cell"]}") {{',
         f"    area : {num(c['area'])};",
         f"    cell_leakage_power : {num(c['cell_leakage_power'])};"]
    for lk in sorted(c["leakage"], key=lambda x: x["when"]):
        L += ["    leakage_power () {", f'      when : "{lk["when"]}";',
              f"      value : {num(lk['value'])};", "    }"]
    for p, t in PG_PINS:
        L += [f'    pg_pin ("{p}") {{', f'      pg_type : "{t}";', f'      voltage_name : "{p}";', "    }"]
    pins = c["pins"]
    for p in sorted(pins, key=lambda p: (pins[p]["direction"] != "input", p)):
        d = pins[p]
        L += [f'    pin ("{p}") {{', f'      direction : "{d["direction"]}";',
              '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
        if d["direction"] == "input":
            for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition"):
                L.append(f"      {k} : {num(d[k])};")
        else:
            if "function" not in d:
                raise DistemError(f"{c['cell']}: output {p} has no function")
            L.append(f'      function : "{d["function"]}";')
            L.append(f"      max_capacitance : {num(d['max_capacitance'])};")
            arcs = sorted((a for a in c["arcs"] if a["pin"] == p), key=lambda a: a["related_pin"])
            for a in arcs:
                L += ["      timing () {", f'        related_pin : "{a["related_pin"]}";',
                      f'        timing_sense : "{a["timing_sense"]}";', '        timing_type : "combinational";']
                for t in DELAY_TABLES:
                    L += _table(t, dtmpl, a["index_1"], a["index_2"], a[t], "        ")
                L.append("      }")
            for a in arcs:
                L += ["      internal_power () {", f'        related_pin : "{a["related_pin"]}";']
                for t in POWER_TABLES:
                    L += _table(t, ptmpl, a["index_1"], a["index_2"], a[t], "        ")
                L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def collect(corner: str, cells: list[Cell] | None = None) -> list[dict]:
    cells = cells if cells is not None else list(registry().values())
    return [cell_data(c, corner) for c in cells]


def write(corner: str, out: Path | None = None, cells: list[Cell] | None = None) -> Path:
    """Write the Liberty file of every registered cell at `corner` (default: lib/)."""
    out = out or lib_path(corner)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(library_text(get_corner(corner), collect(corner, cells)))
    return out


# ---------------------------------------------------------------- parser

@dataclass
class Group:
    kind: str
    args: tuple[str, ...]
    attrs: list[tuple[str, tuple[str, ...]]] = field(default_factory=list)   # simple and complex
    groups: list["Group"] = field(default_factory=list)

    def key(self) -> str:
        return f"{self.kind}({','.join(self.args)})"

    def attr(self, name: str) -> tuple[str, ...]:
        for k, v in self.attrs:
            if k == name:
                return v
        raise DistemError(f"Liberty group {self.key()} has no attribute '{name}'")

    def find(self, kind: str, *args: str) -> "Group":
        for g in self.groups:
            if g.kind == kind and (not args or g.args == tuple(args)):
                return g
        raise DistemError(f"Liberty group {self.key()} has no {kind}({','.join(args)})")


_TOK = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"((?:[^"\\]|\\.)*)"|([^\s{}();:,"]+)|([{}();:,])', re.S)


def _tokens(text: str, where: str) -> list[tuple[str, str]]:
    out, pos = [], 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if m is None:
            raise DistemError(f"{where}: cannot read Liberty at offset {pos}: {text[pos:pos + 30]!r}")
        pos = m.end()
        if m.group(1) is not None:
            out.append(("str", m.group(1).replace("\\\n", "")))
        elif m.group(2) is not None:
            out.append(("word", m.group(2)))
        elif m.group(3) is not None:
            out.append(("p", m.group(3)))
    return out


def parse(text: str, where: str = "Liberty") -> Group:
    """The library group of a Liberty text; malformed text raises DistemError."""
    toks = _tokens(text, where)
    pos = 0

    def fail(msg):
        raise DistemError(f"{where}: {msg} (token {pos})")

    def take(kind=None, val=None):
        nonlocal pos
        if pos >= len(toks):
            fail("unexpected end of file")
        t = toks[pos]
        if (kind and t[0] != kind) or (val and t[1] != val):
            fail(f"expected {val or kind}, got {t[1]!r}")
        pos += 1
        return t

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def body(g: Group):
        while peek()[1] != "}":
            if peek()[0] is None:
                fail(f"unterminated group {g.key()}")
            name = take()[1]
            if peek()[1] == ":":
                take()
                vals = []
                while peek()[1] != ";":
                    vals.append(take()[1])
                take("p", ";")
                g.attrs.append((name, tuple(vals)))
            elif peek()[1] == "(":
                take()
                args = []
                while peek()[1] != ")":
                    t = take()
                    if t[1] != ",":
                        args.append(t[1])
                take("p", ")")
                if peek()[1] == "{":
                    take()
                    sub = Group(name, tuple(args))
                    body(sub)
                    take("p", "}")
                    g.groups.append(sub)
                else:
                    if peek()[1] == ";":
                        take()
                    g.attrs.append((name, tuple(args)))
            else:
                fail(f"unexpected {peek()[1]!r} after {name!r}")

    name = take("word")[1]
    if name != "library":
        fail(f"expected 'library', got {name!r}")
    take("p", "(")
    lib = Group("library", (take()[1],))
    take("p", ")")
    take("p", "{")
    body(lib)
    take("p", "}")
    if pos != len(toks):
        fail("text after the library group")
    return lib


def parse_file(path: Path) -> Group:
    if not Path(path).is_file():
        raise DistemError(f"Liberty file {path} does not exist")
    return parse(Path(path).read_text(), str(path))


def numbers(vals: tuple[str, ...]) -> list[float] | None:
    """The numbers of an attribute (a table's quoted comma lists included), or None if not numeric."""
    out = []
    for v in vals:
        for part in v.split(","):
            part = part.strip()
            if not part:
                continue
            try:
                out.append(float(part))
            except ValueError:
                return None
    return out


# ---------------------------------------------------------------- compare

def quantity(path: tuple[str, ...], attr: str) -> str:
    """'time' or a FLOORS key, from where a number sits."""
    group = path[-1] if path else ""
    if group in DELAY_TABLES:
        return "capacitance" if attr == "index_2" else "time"
    if group in POWER_TABLES:
        return {"index_1": "time", "index_2": "capacitance"}.get(attr, "energy")
    if attr in ("max_transition",):
        return "time"
    if attr.endswith("capacitance"):
        return "capacitance"
    if attr.endswith("leakage_power") or (group == "leakage_power" and attr == "value"):
        return "leakage"
    return "other"


def within(a: float, b: float, q: str) -> bool:
    floor = TIME_ABS_NS if q == "time" else FLOORS[q]
    return abs(a - b) <= max(REL_TOL * abs(a), floor)


def _keyed(groups: list[Group]) -> dict[str, Group]:
    """Groups by a unique name: kind(args), the when/related_pin that tells unnamed
    groups apart, and an occurrence count for anything still repeated."""
    out: dict[str, Group] = {}
    for g in groups:
        k = g.key()
        for a in ("related_pin", "when"):
            vals = [v for n, v in g.attrs if n == a]
            if vals:
                k += f"[{a}={' '.join(vals[0])}]"
        base, n = k, 1
        while k in out:
            n += 1
            k = f"{base}#{n}"
        out[k] = g
    return out


def _compare_groups(a: Group, b: Group, path: tuple[str, ...], problems: list[str]):
    where = "/".join(path)
    akeys = [k for k, _ in a.attrs]
    bkeys = [k for k, _ in b.attrs]
    if akeys != bkeys:
        problems.append(f"{where}: attributes differ: committed {akeys}, regenerated {bkeys}")
    # attribute-by-attribute comparison needs the same attributes in the same order
    pairs = zip(a.attrs, b.attrs) if akeys == bkeys else []
    for (k, av), (_, bv) in pairs:
        an, bn = numbers(av), numbers(bv)
        if an is None or bn is None:
            if av != bv:
                problems.append(f"{where}/{k}: committed {' '.join(av)!r}, regenerated {' '.join(bv)!r}")
            continue
        if len(an) != len(bn):
            problems.append(f"{where}/{k}: {len(an)} numbers committed, {len(bn)} regenerated")
            continue
        q = quantity(tuple(g.split("(")[0] for g in path), k)
        for i, (x, y) in enumerate(zip(an, bn)):
            if not within(x, y, q):
                problems.append(f"{where}/{k}[{i}]: committed {x:g}, regenerated {y:g} ({q})")
    ag, bg = _keyed(a.groups), _keyed(b.groups)
    for k in ag:
        if k not in bg:
            problems.append(f"{where}: group {k} missing from the regenerated file")
    for k in bg:
        if k not in ag:
            problems.append(f"{where}: group {k} not in the committed file")
    for k, g in ag.items():
        if k in bg:
            _compare_groups(g, bg[k], path + (k,), problems)


def compare(committed: Path, regenerated: Path, cells: list[str] | None = None) -> list[str]:
    """Every difference beyond tolerance between two Liberty files (empty: they agree).

    Times (delays, slews, slew indices, max_transition): within 1 % or 0.5 ps.
    Other figures: within 1 % or the floor in FLOORS. Strings must be equal.
    `cells` restricts the comparison to those cell groups (library header included).
    """
    a, b = parse_file(committed), parse_file(regenerated)
    if cells is not None:
        keep = {f"cell({c})" for c in cells}
        for g in (a, b):
            g.groups = [x for x in g.groups if x.kind != "cell" or x.key() in keep]
        for c in keep:
            for g, what in ((a, "committed"), (b, "regenerated")):
                if c not in {x.key() for x in g.groups}:
                    return [f"{c} is not in the {what} file"]
    problems: list[str] = []
    if a.args != b.args:
        problems.append(f"library name: committed {a.args}, regenerated {b.args}")
    _compare_groups(a, b, (a.key(),), problems)
    return problems


# ---------------------------------------------------------------- tables

@dataclass(frozen=True)
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def at(self, x: float, y: float) -> float:
        """Bilinear interpolation (linear extrapolation beyond the ends), as STA does."""
        def seg(idx, v):
            i = max(0, min(len(idx) - 2, sum(1 for t in idx[1:-1] if t <= v)))
            return i, (v - idx[i]) / (idx[i + 1] - idx[i])
        i, fx = seg(self.index_1, x)
        j, fy = seg(self.index_2, y)
        z = self.values
        return ((1 - fx) * (1 - fy) * z[i][j] + fx * (1 - fy) * z[i + 1][j]
                + (1 - fx) * fy * z[i][j + 1] + fx * fy * z[i + 1][j + 1])


def table(lib: Group, cell: str, pin: str, related: str, name: str) -> Table:
    """A table of `cell`; DistemError when it is missing or its values are not
    len(index_1) rows of len(index_2) numbers (a transposed table, for one)."""
    c = lib.find("cell", cell)
    p = c.find("pin", pin)
    for g in p.groups:
        if g.kind in ("timing", "internal_power") and g.attr("related_pin") == (related,):
            for t in g.groups:
                if t.kind == name:
                    vals = [numbers((r,)) for r in t.attr("values")]
                    i1, i2 = numbers(t.attr("index_1")), numbers(t.attr("index_2"))
                    if len(vals) != len(i1) or any(r is None or len(r) != len(i2) for r in vals):
                        shape = f"{len(vals)} x {'/'.join(str(len(r or [])) for r in vals)}"
                        raise DistemError(f"{cell}: table {name} for {related} -> {pin} holds {shape} values "
                                          f"for {len(i1)} x {len(i2)} index points")
                    return Table(i1, i2, vals)
    raise DistemError(f"{cell}: no table {name} for {related} -> {pin}")


# ---------------------------------------------------------------- off-grid

def offgrid_agrees(sim_ns: float, table_ns: float) -> tuple[bool, float]:
    """(agrees, tolerance in ns): the simulated delay within OFFGRID_REL of the
    table's interpolation, or OFFGRID_ABS_NS where that is larger."""
    tol = max(OFFGRID_REL * abs(table_ns), OFFGRID_ABS_NS)
    return abs(sim_ns - table_ns) <= tol, tol


def offgrid_check(run: Run, corner: str, lib: Path | None = None, folder: Path | None = None,
                  out_edge: str = "fall") -> StepResult:
    """Re-simulate the cell's first arc (output edge `out_edge`) between index points.

    The input is driven by two of our own extracted distem__inv_2 in a chain,
    so its waveform is a real one; a capacitor on the pin sets the slew near
    the geometric mean of slew index points 1 and 2 (chosen from the driver's
    own table), the load is the geometric mean of load points 2 and 3. The
    measured 50 % delay is compared with the table's bilinear interpolation at
    the slew measured at the pin: within 5 % or 2 ps, the larger.
    """
    step = f"liberty.offgrid.{corner}"
    cn = get_corner(corner)
    lib = lib or lib_path(corner)
    L = parse_file(lib)
    cell = run.cell
    arc = ch.arcs_of(cell)[0]
    flip = {"rise": "fall", "fall": "rise"}
    in_edge = flip[out_edge] if arc["timing_sense"] == "negative_unate" else out_edge
    t_cell = table(L, cell.name, arc["pin"], arc["related_pin"], f"cell_{out_edge}")
    drv_cell = registry()[DRIVER]
    drv_nl = ch.extracted(Run.of(drv_cell))
    drv_in = drv_cell.inputs[0]
    drv_out = drv_cell.outputs[0]
    # the driver's output edge is the cell's input edge
    t_drv = table(L, drv_cell.name, drv_out, drv_in, f"{in_edge}_transition")
    s = t_cell.index_1
    c = t_cell.index_2
    s_target = math.sqrt(s[1] * s[2])
    load = math.sqrt(c[2] * c[3])
    pin_cap = float(L.find("cell", cell.name).find("pin", arc["related_pin"]).attr("capacitance")[0])
    # total load on the driver giving s_target (its own input slew taken as s_target too)
    lo, hi = 0.0, t_drv.index_2[-1] * 4
    for _ in range(60):                  # bisection, fixed count
        mid = (lo + hi) / 2
        if t_drv.at(s_target, mid) < s_target:
            lo = mid
        else:
            hi = mid
    c_extra = max(0.0, lo - pin_cap)

    v = cn.vdd
    mid_v = v / 2
    lo_v, hi_v = v * ch.SLEW_LO_PCT / 100, v * ch.SLEW_HI_PCT / 100
    # a fast-ish source ramp into the first driver; its slew does not reach the pin
    src_slew = s[1] * 1e-9
    t0 = 1e-9
    window = t0 + src_slew / 0.6 + 4 * (2 * max(max(r) for r in t_drv.values) + max(max(r) for r in t_cell.values)) * 1e-9
    folder = folder or (run.sub("lib") / corner / "offgrid")
    folder.mkdir(parents=True, exist_ok=True)
    v0, v1 = ch.edge_levels(v, in_edge)      # the source edge: two inversions keep it
    nodes = ["src", "n1", "pin", "out"]
    lines = [f"* off-grid check {cell.name} {arc['related_pin']} {in_edge} -> {arc['pin']} {out_edge} {corner}"]
    includes = {drv_nl.path.resolve(), ch.extracted(run).path.resolve()}
    for inc in sorted(includes):
        text = inc.read_text()
        clean = ch.spice.clean_netlist(text)
        if clean != text:
            p = folder / (inc.stem + ".clean.spice")
            p.write_text(clean)
            inc = p
        lines.append(f".include {inc}")
    lines.append(ch.spice.model_lines(cn).rstrip())
    lines.append(f"vdd vdd 0 {v}")
    lines.append(f"vsrc src 0 {ch.ramp(v0, v1, t0, src_slew)}")

    def inst(name, nl, conn):
        m = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", **conn}
        return f"{name} " + " ".join(m[p] for p in nl.pins) + f" {nl.subckt}"

    dut_nl = ch.extracted(run)
    lines.append(inst("xd1", drv_nl, {drv_in: "src", drv_out: "n1"}))
    lines.append(inst("xd2", drv_nl, {drv_in: "n1", drv_out: "pin"}))
    side = {p: ("vdd" if b else "0") for p, b in arc["side"].items()}
    lines.append(inst("xdut", dut_nl, {**side, arc["related_pin"]: "pin", arc["pin"]: "out",
                                        **{o: f"o_{o}" for o in cell.outputs if o != arc["pin"]}}))
    lines.append(f"cpin pin 0 {c_extra * 1e-12:.6e}")
    lines.append(f"cload out 0 {load * 1e-12:.6e}")
    for o in cell.outputs:
        if o != arc["pin"]:
            lines.append(f"cl_{o} o_{o} 0 {load * 1e-12:.6e}")
    a, b = (lo_v, hi_v) if in_edge == "rise" else (hi_v, lo_v)
    lines += [f".tran {window / ch.STEPS_PER_WINDOW:.4e} {window * (1 + 1e-4):.6e}",
              f".meas tran slew trig v(pin) val={a} {in_edge}=1 targ v(pin) val={b} {in_edge}=1",
              f".meas tran delay trig v(pin) val={mid_v} {in_edge}=1 targ v(out) val={mid_v} {out_edge}=1",
              f".meas tran vend find v(out) at={window:.6e}", ".end", ""]
    deck = folder / "offgrid.spice"
    deck.write_text("\n".join(lines))
    m = ch.parse_measures(ch.spice.run(deck, log=folder / "offgrid.log"), ["slew", "delay", "vend"], deck)
    if abs(m["vend"] - (v if out_edge == "rise" else 0.0)) > ch.SETTLE_TOL * v:
        raise DistemError(f"{deck}: output not settled ({m['vend']:.4f} V at the window's end)")
    slew_ns, delay_ns = m["slew"] * 1e9, m["delay"] * 1e9
    expect = t_cell.at(slew_ns, load)
    agree, tol = offgrid_agrees(delay_ns, expect)
    inside = s[0] < slew_ns < s[-1]
    offgrid = slew_ns not in s and load not in c
    ok = agree and inside and offgrid
    fig = (f"{cell.name} {arc['related_pin']}->{arc['pin']} {out_edge}: sim {delay_ns:.4g} ns, table "
           f"{expect:.4g} ns at slew {slew_ns:.4g} ns, load {load:.4g} pF "
           f"({100 * (delay_ns - expect) / expect:+.2f} %, tol {tol:.3g} ns)")
    if not inside:
        fig += f"; pin slew outside the index {s[0]}-{s[-1]} ns"
    return StepResult(step, ok, fig)


# ---------------------------------------------------------------- OpenSTA

def sta_check(libs: list[Path], folder: Path | None = None) -> StepResult:
    """OpenSTA reads every file; any 'Error' or a warning naming a file fails it."""
    folder = folder or paths.run_dir("lib_sta")
    script = folder / "read.tcl"
    missing = [str(p) for p in libs if not Path(p).is_file()]
    if missing:
        return StepResult("liberty.sta", False, f"missing: {', '.join(missing)}")
    script.write_text("".join(f"read_liberty {{{Path(p).resolve()}}}\n" for p in libs)
                      + "puts \"distem: read [llength [get_libs *]] libraries\"\n")
    proc = subprocess.run([paths.tool("sta"), "-exit", str(script.resolve())], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=600)
    out = proc.stdout + proc.stderr
    (folder / "sta.log").write_text(out)
    # An Error stops the script (no summary line); a Warning names the file and line.
    bad = [ln for ln in out.splitlines()
           if "error" in ln.lower() or
           ("Warning" in ln and any(Path(p).name in ln for p in libs))]
    summary = re.search(r"distem: read (\d+) libraries", out)
    if summary is None and not bad:
        raise ReportError(f"OpenSTA output lacks the 'distem: read N libraries' line:\n{out[-800:]}")
    n = int(summary.group(1)) if summary else 0
    ok = proc.returncode == 0 and not bad and n == len(libs)
    fig = f"{n}/{len(libs)} libraries read, {len(bad)} errors/warnings"
    return StepResult("liberty.sta", ok, fig, "\n".join(bad[:10]))
