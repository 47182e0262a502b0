"""The block's spec (flow/distem_block/spec.toml) and the files that carry it.

The spec says what distem_block is meant to be timed with: the clock, the
input and output delays, the on-chip-variation derates, the design limits
(max transition, capacitance and fanout), and which parasitic (RC) corner goes
with each Liberty corner. Three files carry those values and each is compared
with it here:

  constraint.sdc      (and the routed 6_final.sdc OpenROAD writes from it)
  config.mk           the platform, the SDC and the Liberty the flow reads
  the STA script      distem/block.py's, rendered for each corner: the
                      Liberty files, the SDC and the SPEF it reads

load() refuses a malformed spec with a SpecError naming the key (a missing,
unknown or mistyped key, a corner that is in the spec and not in
distem/corners.toml or the other way round). The compare_* functions return
a list of problems, each naming the spec value it disagrees with (empty: the
file agrees); a statement they need and cannot find raises SpecError.

The SDC is read by a small Tcl reader that knows our files' statements: `set`
variables, `[expr {...}]` arithmetic, get_ports/get_clocks/all_inputs/
all_outputs/current_design, and the SDC commands below. Any other statement is
a problem: the spec does not cover it.
"""
from __future__ import annotations

import ast
import math
import operator
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import paths
from .corners import all_corners
from .errors import DistemError

SPEC_FILE = "spec.toml"


class SpecError(DistemError):
    """A malformed spec, or a file that lacks a statement the spec needs."""


# ------------------------------------------------------------------ the spec

@dataclass(frozen=True)
class RcCorner:
    name: str
    rules: str            # the OpenRCX rules file (platform folder)
    model_index: int      # the model of that file the extraction used
    spef: str             # the SPEF file (results folder) that holds it


@dataclass(frozen=True)
class SpecCorner:
    name: str
    distem_liberty: str
    hd_liberty: str
    rc: str


@dataclass(frozen=True)
class Spec:
    where: str
    time_unit: str
    cap_unit: str
    clock_name: str
    clock_port: str
    period: float
    input_delay: float
    output_delay: float
    derate_early: float
    derate_late: float
    max_transition: float
    max_capacitance: float
    max_fanout: float
    slew_corner: str
    design: str
    platform: str
    sdc: str
    flow_corner: str
    routed_sdc: str
    rc: dict[str, RcCorner]
    corners: dict[str, SpecCorner]

    def values(self) -> dict[str, float]:
        """The spec's numbers by their key, as problems name them."""
        return {"clock.period": self.period, "io.input_delay": self.input_delay,
                "io.output_delay": self.output_delay, "derate.early": self.derate_early,
                "derate.late": self.derate_late, "limits.max_transition": self.max_transition,
                "limits.max_capacitance": self.max_capacitance, "limits.max_fanout": self.max_fanout}


# table -> key -> type; every key is required and no other key is allowed.
_SCHEMA: dict[str, dict[str, type]] = {
    "units": {"time": str, "capacitance": str},
    "clock": {"name": str, "port": str, "period": float},
    "io": {"input_delay": float, "output_delay": float},
    "derate": {"early": float, "late": float},
    "limits": {"max_transition": float, "max_capacitance": float, "max_fanout": int,
               "from_corner": str},
    "flow": {"design": str, "platform": str, "sdc": str, "corner": str, "routed_sdc": str},
}
_RC_KEYS = {"rules": str, "model_index": int, "spef": str}
_CORNER_KEYS = {"distem_liberty": str, "hd_liberty": str, "rc": str}
# The units the block's Liberty files are written in (hd's and ours).
UNITS = {"time": "ns", "capacitance": "pF"}


def spec_path() -> Path:
    return paths.REPO / "flow" / "distem_block" / SPEC_FILE


def _table(data: dict, name: str, keys: dict[str, type], where: str) -> dict:
    t = data.get(name)
    if t is None:
        raise SpecError(f"{where}: no [{name}] table")
    if not isinstance(t, dict):
        raise SpecError(f"{where}: [{name}] is not a table")
    unknown = sorted(set(t) - set(keys))
    if unknown:
        raise SpecError(f"{where}: [{name}] has unknown key(s) {', '.join(unknown)}")
    out = {}
    for k, typ in keys.items():
        if k not in t:
            raise SpecError(f"{where}: [{name}] lacks '{k}'")
        v = t[k]
        if typ is float:
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise SpecError(f"{where}: [{name}] {k} = {v!r} is not a number")
            v = float(v)
        elif typ is int:
            if isinstance(v, bool) or not isinstance(v, int):
                raise SpecError(f"{where}: [{name}] {k} = {v!r} is not an integer")
        elif not isinstance(v, str) or not v.strip():
            raise SpecError(f"{where}: [{name}] {k} = {v!r} is not a non-empty string")
        out[k] = v
    return out


def parse(text: str, where: str = SPEC_FILE) -> Spec:
    """The spec of a spec.toml text; SpecError naming the key if it is malformed."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise SpecError(f"{where}: not valid TOML: {exc}") from None
    unknown = sorted(set(data) - set(_SCHEMA) - {"rc", "corners"})
    if unknown:
        raise SpecError(f"{where}: unknown table(s) {', '.join(unknown)}")
    t = {name: _table(data, name, keys, where) for name, keys in _SCHEMA.items()}

    for k, want in UNITS.items():
        if t["units"][k] != want:
            raise SpecError(f"{where}: [units] {k} = '{t['units'][k]}', but the block's Liberty files are in {want}")
    positive = {"clock.period": t["clock"]["period"], "limits.max_transition": t["limits"]["max_transition"],
                "limits.max_capacitance": t["limits"]["max_capacitance"],
                "limits.max_fanout": t["limits"]["max_fanout"]}
    for k, v in positive.items():
        if v <= 0:
            raise SpecError(f"{where}: {k} = {v} must be positive")
    for k in ("input_delay", "output_delay"):
        v = t["io"][k]
        if not 0 <= v < t["clock"]["period"]:
            raise SpecError(f"{where}: io.{k} = {v} must lie in [0, clock.period)")
    early, late = t["derate"]["early"], t["derate"]["late"]
    if not 0 < early <= 1:
        raise SpecError(f"{where}: derate.early = {early} must lie in (0, 1]: it shrinks the early paths")
    if late < 1:
        raise SpecError(f"{where}: derate.late = {late} must be at least 1: it stretches the late paths")

    rc_data = data.get("rc")
    if not isinstance(rc_data, dict) or not rc_data:
        raise SpecError(f"{where}: no [rc.<name>] table: which RC corner does the SPEF hold?")
    rc = {}
    for name in rc_data:
        v = _table(rc_data, name, _RC_KEYS, f"{where} rc")
        if v["model_index"] < 0:
            raise SpecError(f"{where}: [rc.{name}] model_index = {v['model_index']} is negative")
        rc[name] = RcCorner(name, v["rules"], v["model_index"], v["spef"])

    known = all_corners()
    c_data = data.get("corners")
    if not isinstance(c_data, dict):
        raise SpecError(f"{where}: no [corners.<name>] tables")
    extra = sorted(set(c_data) - set(known))
    if extra:
        raise SpecError(f"{where}: corner(s) {', '.join(extra)} in the spec are not in distem/corners.toml")
    missing = sorted(set(known) - set(c_data))
    if missing:
        raise SpecError(f"{where}: corner(s) {', '.join(missing)} of distem/corners.toml are not in the spec")
    corners = {}
    for name in known:          # corners.toml's order
        v = _table(c_data, name, _CORNER_KEYS, f"{where} corners")
        if v["rc"] not in rc:
            raise SpecError(f"{where}: [corners.{name}] rc = '{v['rc']}' is not an [rc.*] table "
                            f"(known: {', '.join(sorted(rc))})")
        corners[name] = SpecCorner(name, v["distem_liberty"], v["hd_liberty"], v["rc"])
    for k, v in (("limits.from_corner", t["limits"]["from_corner"]), ("flow.corner", t["flow"]["corner"])):
        if v not in known:
            raise SpecError(f"{where}: {k} = '{v}' is not a corner of distem/corners.toml")

    return Spec(where=where, time_unit=t["units"]["time"], cap_unit=t["units"]["capacitance"],
                clock_name=t["clock"]["name"], clock_port=t["clock"]["port"], period=t["clock"]["period"],
                input_delay=t["io"]["input_delay"], output_delay=t["io"]["output_delay"],
                derate_early=early, derate_late=late,
                max_transition=t["limits"]["max_transition"], max_capacitance=t["limits"]["max_capacitance"],
                max_fanout=float(t["limits"]["max_fanout"]), slew_corner=t["limits"]["from_corner"],
                design=t["flow"]["design"], platform=t["flow"]["platform"], sdc=t["flow"]["sdc"],
                flow_corner=t["flow"]["corner"], routed_sdc=t["flow"]["routed_sdc"], rc=rc, corners=corners)


def load(path: Path | None = None) -> Spec:
    p = Path(path) if path is not None else spec_path()
    if not p.is_file():
        raise SpecError(f"block spec {p} does not exist")
    return parse(p.read_text(), p.name)


def same(a: float, b: float) -> bool:
    """Equal up to the decimal rounding a tool writes them with (write_sdc: 4 places)."""
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)


# ------------------------------------------------------------- Tcl reading

@dataclass(frozen=True)
class Obj:
    """An SDC object query: kind ports/clocks/all_inputs/all_outputs/design."""
    kind: str
    names: tuple[str, ...] = ()


def commands(text: str, where: str) -> list[tuple[int, str]]:
    """(line, text) of each top-level Tcl command; comments dropped,
    backslash-newlines joined. Unbalanced braces, brackets or quotes raise."""
    out: list[tuple[int, str]] = []
    cur: list[str] = []
    line, start = 1, 0
    brace = bracket = 0
    quote = False
    fresh = True
    i, n = 0, len(text)
    while i < n:
        c = text[i]
        if fresh:
            if c in " \t\r":
                i += 1
                continue
            if c in "\n;":
                line += c == "\n"
                i += 1
                continue
            if c == "#":
                while i < n and text[i] != "\n":
                    if text[i] == "\\" and i + 1 < n and text[i + 1] == "\n":
                        line += 1
                        i += 1
                    i += 1
                continue
            fresh, start = False, line
        if c == "\\" and i + 1 < n:
            if text[i + 1] == "\n":
                cur.append(" ")
                line += 1
            else:
                cur.append(text[i:i + 2])
            i += 2
            continue
        if c == '"' and brace == 0:
            quote = not quote
        elif c == "{" and not quote:
            brace += 1
        elif c == "}" and not quote:
            brace -= 1
            if brace < 0:
                raise SpecError(f"{where} line {line}: unmatched '}}'")
        elif c == "[" and brace == 0:
            bracket += 1
        elif c == "]" and brace == 0 and bracket > 0:
            bracket -= 1
        if c in "\n;" and brace == 0 and bracket == 0 and not quote:
            out.append((start, "".join(cur).strip()))
            cur, fresh = [], True
            line += c == "\n"
            i += 1
            continue
        line += c == "\n"
        cur.append(c)
        i += 1
    if brace or bracket or quote:
        raise SpecError(f"{where}: the command from line {start} never closes its "
                        f"{'brace' if brace else 'bracket' if bracket else 'quote'}")
    if "".join(cur).strip():
        out.append((start, "".join(cur).strip()))
    return out


def _balanced(s: str, i: int, open_: str, close: str, where: str) -> int:
    """Index just past the `close` matching the `open_` at s[i]."""
    depth = 0
    while i < len(s):
        c = s[i]
        if c == "\\":
            i += 2
            continue
        if c == open_:
            depth += 1
        elif c == close:
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise SpecError(f"{where}: no '{close}' closes '{open_}' in: {s}")


# A word is a list of parts: ("lit", text) | ("var", name) | ("cmd", text) | ("brace", text).
def words(cmd: str, where: str) -> list[list[tuple[str, str]]]:
    out = []
    i, n = 0, len(cmd)
    while i < n:
        if cmd[i].isspace():
            i += 1
            continue
        if cmd[i] == "{":
            j = _balanced(cmd, i, "{", "}", where)
            out.append([("brace", cmd[i + 1:j - 1])])
            i = j
            continue
        parts: list[tuple[str, str]] = []
        quoted = cmd[i] == '"'
        if quoted:
            i += 1
        lit = []
        while i < n:
            c = cmd[i]
            if (quoted and c == '"') or (not quoted and c.isspace()):
                break
            if c == "\\" and i + 1 < n:
                lit.append(cmd[i + 1])
                i += 2
            elif c == "$":
                m = re.match(r"\$(?:\{([^}]*)\}|([A-Za-z0-9_:]+))", cmd[i:])
                if not m:
                    lit.append(c)
                    i += 1
                    continue
                if lit:
                    parts.append(("lit", "".join(lit)))
                    lit = []
                parts.append(("var", m.group(1) or m.group(2)))
                i += m.end()
            elif c == "[":
                j = _balanced(cmd, i, "[", "]", where)
                if lit:
                    parts.append(("lit", "".join(lit)))
                    lit = []
                parts.append(("cmd", cmd[i + 1:j - 1]))
                i = j
            else:
                lit.append(c)
                i += 1
        if quoted:
            if i >= n:
                raise SpecError(f"{where}: unterminated quote in: {cmd}")
            i += 1
        if lit or not parts:
            parts.append(("lit", "".join(lit)))
        out.append(parts)
    return out


def raw(word: list[tuple[str, str]]) -> str:
    """A word's text without substitution (the STA script's words)."""
    return "".join({"lit": "{}", "var": "${}", "cmd": "[{}]", "brace": "{}"}[k].format(v) for k, v in word)


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def _arith(expr: str, where: str) -> float:
    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            v = ev(node.operand)
            return -v if isinstance(node.op, ast.USub) else v
        raise SpecError(f"{where}: expr '{expr}' is not plain arithmetic")
    try:
        tree = ast.parse(expr.strip(), mode="eval")
    except SyntaxError:
        raise SpecError(f"{where}: expr '{expr}' is not plain arithmetic") from None
    return ev(tree)


class _Tcl:
    """Evaluates the words of our SDC files: variables, expr, object queries."""

    def __init__(self, where: str):
        self.where = where
        self.vars: dict[str, object] = {}

    def var(self, name: str, at: str):
        if name not in self.vars:
            raise SpecError(f"{at}: variable ${name} is used before it is set")
        return self.vars[name]

    def word(self, w: list[tuple[str, str]], at: str):
        if len(w) == 1:
            k, v = w[0]
            if k == "brace" or k == "lit":
                return v
            if k == "var":
                return self.var(v, at)
            return self.call(v, at)
        out = []
        for k, v in w:
            val = v if k in ("lit", "brace") else self.var(v, at) if k == "var" else self.call(v, at)
            if isinstance(val, Obj):
                raise SpecError(f"{at}: an object query inside a longer word: {raw(w)}")
            out.append(_text(val))
        return "".join(out)

    def call(self, cmd: str, at: str):
        ws = words(cmd, at)
        if not ws:
            raise SpecError(f"{at}: empty command substitution []")
        name = raw(ws[0])
        args = [self.word(w, at) for w in ws[1:]]
        if name == "expr":
            text = " ".join(_text(a) for a in args)
            text = re.sub(r"\$(?:\{([^}]*)\}|([A-Za-z0-9_:]+))",
                          lambda m: _text(self.var(m.group(1) or m.group(2), at)), text)
            return _arith(text, at)
        if name in ("get_ports", "get_clocks"):
            names = []
            for a in args:
                if isinstance(a, Obj):
                    raise SpecError(f"{at}: {name} of an object query")
                if a == "-quiet":
                    continue
                if a.startswith("-"):
                    raise SpecError(f"{at}: {name} option {a} is not understood")
                names += a.split()
            return Obj("ports" if name == "get_ports" else "clocks", tuple(names))
        if name == "all_inputs":
            if args not in ([], ["-no_clocks"]):
                raise SpecError(f"{at}: all_inputs {' '.join(map(str, args))} is not understood")
            return Obj("all_inputs", tuple(args))
        if name in ("all_outputs", "current_design") and not args:
            return Obj("all_outputs" if name == "all_outputs" else "design")
        raise SpecError(f"{at}: cannot evaluate [{cmd}]")


def _text(v) -> str:
    if isinstance(v, float):
        return repr(v)
    return str(v)


def _num(v, at: str, what: str) -> float:
    try:
        return float(v) if not isinstance(v, Obj) else float("nan")
    except ValueError:
        raise SpecError(f"{at}: {what} '{v}' is not a number") from None


# -------------------------------------------------------------- the SDC

@dataclass
class Sdc:
    """What an SDC text says, statement by statement."""
    where: str
    design: list[str] = field(default_factory=list)
    units: list[dict[str, str]] = field(default_factory=list)
    clocks: list[tuple[str, float, Obj, str]] = field(default_factory=list)         # name, period, obj, at
    input_delays: list[tuple[float, str, Obj, list[str], str]] = field(default_factory=list)
    output_delays: list[tuple[float, str, Obj, list[str], str]] = field(default_factory=list)
    derates: list[tuple[str, float, list[str], str]] = field(default_factory=list)  # early/late, value, extra, at
    limits: dict[str, list[tuple[float, Obj | None, list[str], str]]] = field(default_factory=dict)
    other: list[str] = field(default_factory=list)     # statements the spec does not cover


LIMIT_CMDS = {"set_max_transition": "limits.max_transition", "set_max_capacitance": "limits.max_capacitance",
              "set_max_fanout": "limits.max_fanout"}


def read_sdc(text: str, where: str) -> Sdc:
    """The statements of an SDC text (ours or OpenROAD's write_sdc)."""
    tcl = _Tcl(where)
    sdc = Sdc(where)
    for line, cmd in commands(text, where):
        at = f"{where} line {line}"
        ws = words(cmd, at)
        name = raw(ws[0])
        if name == "set":
            if len(ws) != 3:
                raise SpecError(f"{at}: set takes a name and a value: {cmd}")
            tcl.vars[raw(ws[1])] = tcl.word(ws[2], at)
            continue
        args = [tcl.word(w, at) for w in ws[1:]]
        if name == "current_design":
            sdc.design.append(" ".join(map(_text, args)))
        elif name == "set_units":
            opts = _options(args, at, {"-time", "-capacitance", "-resistance", "-voltage", "-current",
                                       "-power", "-distance"}, set())
            sdc.units.append({k.lstrip("-"): v for k, v in opts[0].items()})
        elif name == "create_clock":
            opts, pos = _options(args, at, {"-name", "-period", "-waveform"}, {"-add"})
            if "-period" not in opts or len(pos) != 1 or not isinstance(pos[0], Obj):
                raise SpecError(f"{at}: create_clock needs -period and one source object: {cmd}")
            sdc.clocks.append((str(opts.get("-name", "")), _num(opts["-period"], at, "period"), pos[0], at))
        elif name == "set_propagated_clock":
            pass                          # CTS's: the routed clock is propagated, no value to compare
        elif name in ("set_input_delay", "set_output_delay"):
            opts, pos = _options(args, at, {"-clock"}, {"-add_delay", "-max", "-min", "-rise", "-fall",
                                                        "-clock_fall", "-network_latency_included",
                                                        "-source_latency_included"})
            if len(pos) != 2 or not isinstance(pos[1], Obj):
                raise SpecError(f"{at}: {name} needs a delay and one object: {cmd}")
            clk = opts.get("-clock", "")
            clk = " ".join(clk.names) if isinstance(clk, Obj) else str(clk)
            flags = sorted(f for f in opts if f not in ("-clock", "-add_delay"))
            entry = (_num(pos[0], at, "delay"), clk, pos[1], flags, at)
            (sdc.input_delays if name == "set_input_delay" else sdc.output_delays).append(entry)
        elif name == "set_timing_derate":
            opts, pos = _options(args, at, set(), {"-early", "-late", "-rise", "-fall", "-clock", "-data",
                                                   "-net_delay", "-cell_delay", "-cell_check"})
            which = [k for k in ("-early", "-late") if k in opts]
            if len(which) != 1 or not pos:
                raise SpecError(f"{at}: set_timing_derate needs one of -early/-late and a factor: {cmd}")
            extra = sorted(f for f in opts if f not in ("-early", "-late")) + [_text(p) for p in pos[1:]]
            sdc.derates.append((which[0].lstrip("-"), _num(pos[0], at, "derate"), extra, at))
        elif name in LIMIT_CMDS:
            opts, pos = _options(args, at, set(), {"-clock_path", "-data_path", "-rise", "-fall"})
            if not pos:
                raise SpecError(f"{at}: {name} needs a value: {cmd}")
            obj = pos[1] if len(pos) > 1 and isinstance(pos[1], Obj) else None
            extra = sorted(opts) + [_text(p) for p in pos[2:]]
            sdc.limits.setdefault(name, []).append((_num(pos[0], at, "limit"), obj, extra, at))
        else:
            sdc.other.append(f"{at}: {cmd}")
    return sdc


def _options(args: list, at: str, valued: set[str], flags: set[str]) -> tuple[dict, list]:
    opts: dict[str, object] = {}
    pos = []
    i = 0
    while i < len(args):
        a = args[i]
        if isinstance(a, str) and a.startswith("-") and not _is_number(a):
            if a in valued:
                if i + 1 >= len(args):
                    raise SpecError(f"{at}: option {a} has no value")
                opts[a] = args[i + 1]
                i += 2
                continue
            if a in flags:
                opts[a] = True
                i += 1
                continue
            raise SpecError(f"{at}: option {a} is not understood")
        pos.append(a)
        i += 1
    return opts, pos


def _is_number(s: str) -> bool:
    try:
        float(s)
        return True
    except ValueError:
        return False


# ---------------------------------------------------------- design ports

PORT_RE = re.compile(r"\b(input|output|inout)\s+(?:wire\s+|reg\s+|logic\s+)*(?:\[(\d+)\s*:\s*(\d+)\]\s*)?"
                     r"([A-Za-z_]\w*)")


def design_ports(verilog_text: str, where: str) -> tuple[set[str], set[str]]:
    """(inputs, outputs) bit by bit, from the ANSI header of the one module."""
    text = re.sub(r"/\*.*?\*/", " ", verilog_text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    heads = re.findall(r"\bmodule\s+\w+\s*\((.*?)\)\s*;", text, re.S)
    if len(heads) != 1:
        raise SpecError(f"{where}: {len(heads)} module headers, expected one")
    ins, outs = set(), set()
    for m in PORT_RE.finditer(heads[0]):
        kind, hi, lo, name = m.groups()
        if hi is None:
            bits = [name]
        else:
            a, b = int(hi), int(lo)
            bits = [f"{name}[{k}]" for k in range(min(a, b), max(a, b) + 1)]
        if kind == "inout":
            raise SpecError(f"{where}: inout port {name}: the spec has no delay for it")
        (ins if kind == "input" else outs).update(bits)
    if not ins or not outs:
        raise SpecError(f"{where}: no input/output ports found in the module header")
    return ins, outs


def _covered(obj: Obj, ins: set[str], outs: set[str], clock_ports: set[str], at: str) -> set[str]:
    if obj.kind == "ports":
        unknown = sorted(set(obj.names) - ins - outs)
        if unknown:
            raise SpecError(f"{at}: no port {', '.join(unknown)} in the design")
        return set(obj.names)
    if obj.kind == "all_inputs":
        return ins - clock_ports if "-no_clocks" in obj.names else set(ins)
    if obj.kind == "all_outputs":
        return set(outs)
    raise SpecError(f"{at}: an I/O delay on a {obj.kind} object")


# ------------------------------------------------------------- compare

def compare_sdc(spec: Spec, text: str, where: str, ports: tuple[set[str], set[str]],
                routed: bool = False) -> list[str]:
    """Problems of an SDC text against the spec. `routed`: OpenROAD's
    write_sdc output, which drops set_units and lists each port."""
    sdc = read_sdc(text, where)
    ins, outs = ports
    p: list[str] = []

    def need(what: str, found):
        if not found:
            raise SpecError(f"{where}: no {what} statement (the spec sets it)")

    need("current_design", sdc.design)
    if any(d != spec.design for d in sdc.design):
        p.append(f"{where}: current_design {', '.join(sdc.design)}, spec flow.design {spec.design}")

    if not routed:
        need("set_units", sdc.units)
    for u in sdc.units:
        for k, want in (("time", spec.time_unit), ("capacitance", spec.cap_unit)):
            if k not in u:
                p.append(f"{where}: set_units does not state -{k}; spec units.{k} is {want}")
            elif u[k].lower() != want.lower():
                p.append(f"{where}: set_units -{k} {u[k]}, spec units.{k} {want}")

    need("create_clock", sdc.clocks)
    if len(sdc.clocks) != 1:
        p.append(f"{where}: {len(sdc.clocks)} clocks, the spec has one ({spec.clock_name})")
    for name, period, obj, at in sdc.clocks:
        if name != spec.clock_name:
            p.append(f"{at}: clock name '{name}', spec clock.name '{spec.clock_name}'")
        if not same(period, spec.period):
            p.append(f"{at}: clock period {period:g} {spec.time_unit}, spec clock.period {spec.period:g}")
        if obj.kind != "ports" or obj.names != (spec.clock_port,):
            p.append(f"{at}: clock source {obj.kind} {' '.join(obj.names)}, spec clock.port {spec.clock_port}")
    clock_ports = {spec.clock_port}

    for kind, entries, want, key, bits in (
            ("set_input_delay", sdc.input_delays, spec.input_delay, "io.input_delay", ins - clock_ports),
            ("set_output_delay", sdc.output_delays, spec.output_delay, "io.output_delay", outs)):
        need(kind, entries)
        seen: dict[str, int] = {}
        for value, clk, obj, flags, at in entries:
            if not same(value, want):
                p.append(f"{at}: {kind} {value:g}, spec {key} {want:g}")
            if clk != spec.clock_name:
                p.append(f"{at}: {kind} -clock '{clk}', spec clock.name '{spec.clock_name}'")
            if flags:
                p.append(f"{at}: {kind} {' '.join(flags)}: the spec's delay is one value for rise/fall, min/max")
            for b in _covered(obj, ins, outs, clock_ports, at):
                seen[b] = seen.get(b, 0) + 1
        wrong = sorted(set(seen) - bits)
        if wrong:
            p.append(f"{where}: {kind} on {', '.join(wrong)}: spec {key} is for the "
                     f"{'non-clock inputs' if 'input' in key else 'outputs'} only")
        missing = sorted(bits - set(seen))
        if missing:
            p.append(f"{where}: no {kind} on {', '.join(missing)} ({key} {want:g})")

    for side, want in (("early", spec.derate_early), ("late", spec.derate_late)):
        found = [d for d in sdc.derates if d[0] == side]
        need(f"set_timing_derate -{side}", found)
        for _, value, extra, at in found:
            if not same(value, want):
                p.append(f"{at}: set_timing_derate -{side} {value:g}, spec derate.{side} {want:g}")
            if extra:
                p.append(f"{at}: set_timing_derate -{side} restricted by {' '.join(extra)}; "
                         f"spec derate.{side} derates every delay")

    want_lim = {"set_max_transition": spec.max_transition, "set_max_capacitance": spec.max_capacitance,
                "set_max_fanout": spec.max_fanout}
    for cmd, key in LIMIT_CMDS.items():
        found = sdc.limits.get(cmd, [])
        need(cmd, found)
        for value, obj, extra, at in found:
            if not same(value, want_lim[cmd]):
                p.append(f"{at}: {cmd} {value:g}, spec {key} {want_lim[cmd]:g}")
            if obj is None or obj.kind != "design" or extra:
                p.append(f"{at}: {cmd} is not on the design alone ({key} is a design limit)")

    p += [f"{o}: a statement the spec does not cover" for o in sdc.other]
    return p


MK_RE = re.compile(r"^\s*(?:export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*(\?=|:=|\+=|=)\s*(.*?)\s*$")


def read_config(text: str) -> dict[str, tuple[str, int]]:
    """Variable -> (value, line) of a config.mk (the last assignment; += appends)."""
    out: dict[str, tuple[str, int]] = {}
    for n, ln in enumerate(text.splitlines(), 1):
        if ln.lstrip().startswith("#"):
            continue
        m = MK_RE.match(ln)
        if not m:
            continue
        name, op, value = m.groups()
        if op == "+=" and name in out:
            value = f"{out[name][0]} {value}"
        out[name] = (value, n)
    return out


def compare_config(spec: Spec, text: str, where: str) -> list[str]:
    """Problems of the design config.mk against the spec ([flow] and the RC rules)."""
    mk = read_config(text)
    p = []

    def get(var: str) -> tuple[str, int]:
        if var not in mk:
            raise SpecError(f"{where}: no {var} assignment (the spec sets it)")
        return mk[var]

    for var, want, key in (("DESIGN_NAME", spec.design, "flow.design"), ("PLATFORM", spec.platform, "flow.platform")):
        v, n = get(var)
        if v != want:
            p.append(f"{where} line {n}: {var} = {v}, spec {key} {want}")
    v, n = get("SDC_FILE")
    if Path(v).name != spec.sdc:
        p.append(f"{where} line {n}: SDC_FILE names {Path(v).name}, spec flow.sdc {spec.sdc}")
    v, n = get("ADDITIONAL_LIBS")
    want = spec.corners[spec.flow_corner].distem_liberty
    if [Path(w).name for w in v.split()] != [want]:
        p.append(f"{where} line {n}: ADDITIONAL_LIBS = {v}, spec flow.corner {spec.flow_corner} ({want})")
    if "RCX_RULES" in mk:
        v, n = mk["RCX_RULES"]
        rules = {r.rules for r in spec.rc.values()}
        if Path(v).name not in rules:
            p.append(f"{where} line {n}: RCX_RULES = {v}, spec rc rules {', '.join(sorted(rules))}")
    return p


def compare_sta(spec: Spec, corner: str, text: str, where: str) -> list[str]:
    """Problems of the STA script rendered for `corner` against the spec: it
    reads that corner's two Liberty files, the routed SDC (which carries the
    derates and limits) and the SPEF of the corner's RC corner, all before
    its first report; it sets no timing value of its own that disagrees."""
    if corner not in spec.corners:
        raise SpecError(f"{where}: corner '{corner}' is not in the spec")
    c = spec.corners[corner]
    reads: dict[str, list[tuple[str, int]]] = {}
    first_report = None
    p = []
    for k, (line, cmd) in enumerate(commands(text, where)):
        ws = words(cmd, f"{where} line {line}")
        name = raw(ws[0])
        if name.startswith("report_") and first_report is None:
            first_report = k
        if name in ("read_liberty", "read_sdc", "read_spef", "read_verilog", "link_design"):
            args = [raw(w) for w in ws[1:] if not raw(w).startswith("-")]
            if len(args) != 1:
                raise SpecError(f"{where} line {line}: {name} takes one file here: {cmd}")
            reads.setdefault(name, []).append((args[0], k))
        elif name in LIMIT_CMDS or name in ("set_timing_derate", "create_clock", "set_input_delay",
                                            "set_output_delay", "set_units"):
            p.append(f"{where} line {line}: '{cmd}' sets a timing value outside the SDC the spec checks")
    for name in ("read_liberty", "read_sdc", "read_spef", "link_design"):
        if name not in reads:
            raise SpecError(f"{where}: no {name} statement")
        late = [a for a, k in reads[name] if first_report is not None and k > first_report]
        if late:
            p.append(f"{where}: {name} {late[0]} comes after the first report")
    libs = sorted(Path(a).name for a, _ in reads["read_liberty"])
    if libs != sorted([c.distem_liberty, c.hd_liberty]):
        p.append(f"{where}: reads Liberty {', '.join(libs)}, spec corners.{corner} "
                 f"{c.hd_liberty} + {c.distem_liberty}")
    sdcs = [Path(a).name for a, _ in reads["read_sdc"]]
    if sdcs != [spec.routed_sdc]:
        p.append(f"{where}: reads SDC {', '.join(sdcs)}, spec flow.routed_sdc {spec.routed_sdc}")
    rc = spec.rc[c.rc]
    spefs = [Path(a).name for a, _ in reads["read_spef"]]
    if spefs != [rc.spef]:
        p.append(f"{where}: reads SPEF {', '.join(spefs)}, spec corners.{corner} rc {c.rc} ({rc.spef})")
    designs = [a for a, _ in reads["link_design"]]
    if designs != [spec.design]:
        p.append(f"{where}: links {', '.join(designs)}, spec flow.design {spec.design}")
    return p


def compare_rc(spec: Spec, rules_text: str, final_report_text: str, platform_config_text: str,
               where: str = "platform") -> list[str]:
    """Problems of the spec's RC corners against what ORFS does: the platform's
    RCX_RULES file, the models that file holds, and the extraction corner(s)
    final_report.tcl defines and writes into the SPEF."""
    p = []
    mk = read_config(platform_config_text)
    if "RCX_RULES" not in mk:
        raise SpecError(f"{where} config.mk: no RCX_RULES assignment")
    rules_name = Path(mk["RCX_RULES"][0]).name
    m = re.search(r"^DensityRate\s+(\d+)((?:\s+\S+)*)\s*$", rules_text, re.M)
    if not m:
        raise SpecError(f"{where} {rules_name}: no 'DensityRate' line (is it an OpenRCX rules file?)")
    n_models = int(m.group(1))
    blocks = sorted(int(x) for x in re.findall(r"^DensityModel\s+(\d+)\s*$", rules_text, re.M))
    if blocks != list(range(n_models)):
        raise SpecError(f"{where} {rules_name}: DensityRate says {n_models} model(s), "
                        f"DensityModel blocks {blocks}")
    defined = dict((int(i), name) for i, name in
                   re.findall(r"^\s*define_process_corner\s+-ext_model_index\s+(\d+)\s+(\S+)", final_report_text, re.M))
    if not defined:
        raise SpecError(f"{where} final_report.tcl: no define_process_corner statement")
    spefs = [Path(s).name for s in re.findall(r"^\s*write_spef\s+(\S+)", final_report_text, re.M)]
    if not spefs:
        raise SpecError(f"{where} final_report.tcl: no write_spef statement")
    for rc in spec.rc.values():
        if rc.rules != rules_name:
            p.append(f"spec rc.{rc.name}.rules {rc.rules}, the platform's RCX_RULES is {rules_name}")
        if rc.model_index >= n_models:
            p.append(f"spec rc.{rc.name}.model_index {rc.model_index}: {rules_name} holds {n_models} model(s)")
        if defined.get(rc.model_index) != rc.name:
            p.append(f"spec rc.{rc.name} (model {rc.model_index}): final_report.tcl defines "
                     + ", ".join(f"{name} = model {i}" for i, name in sorted(defined.items())))
        if rc.spef not in spefs:
            p.append(f"spec rc.{rc.name}.spef {rc.spef}: final_report.tcl writes {', '.join(spefs)}")
    extracted = sorted(set(defined.values()) - set(spec.rc))
    if extracted:
        p.append(f"final_report.tcl extracts RC corner(s) {', '.join(extracted)} that the spec does not pair")
    return p


CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def derived_limits(libs: dict[str, Path], slew_corner: str) -> tuple[float, float]:
    """(max_transition, max_capacitance) by the spec's rule, from the distem
    Liberty of each corner: the largest input-slew index that every input pin
    of every cell reaches at `slew_corner` (a pin's slews are the index_1 of
    the delay and constraint tables related to it, and the index_2 of the
    constraint tables it is constrained by: a flop's data slews), and the
    largest output-load index that the widest cell's tables reach at every
    corner."""
    from . import liberty
    slew: dict[tuple[str, str], dict[str, float]] = {}
    load: dict[str, dict[str, float]] = {}
    for corner, path in libs.items():
        lib = liberty.parse_file(path)
        for cell in (g for g in lib.groups if g.kind == "cell"):
            name = cell.args[0]
            s: dict[str, list[float]] = {}
            c: list[float] = []
            for pin in (g for g in cell.groups if g.kind == "pin"):
                for t in (g for g in pin.groups if g.kind == "timing"):
                    related = t.attr("related_pin")[0]
                    for tab in t.groups:
                        if tab.kind in liberty.DELAY_TABLES:
                            s.setdefault(related, []).extend(liberty.numbers(tab.attr("index_1")) or [])
                            c += liberty.numbers(tab.attr("index_2")) or []
                        elif tab.kind in CONSTRAINT_TABLES:
                            s.setdefault(related, []).extend(liberty.numbers(tab.attr("index_1")) or [])
                            s.setdefault(pin.args[0], []).extend(liberty.numbers(tab.attr("index_2")) or [])
            if not c or not any(s.values()):
                raise SpecError(f"{path}: cell {name} has no delay table")
            for pin_name, v in s.items():
                if not v:
                    raise SpecError(f"{path}: cell {name} pin {pin_name}: a table without index values")
                slew.setdefault((name, pin_name), {})[corner] = max(v)
            load.setdefault(name, {})[corner] = max(c)
    if slew_corner not in libs:
        raise SpecError(f"no Liberty of corner {slew_corner} given")
    max_tr = min(v[slew_corner] for v in slew.values() if slew_corner in v)
    max_cap = max(min(v.values()) for v in load.values())
    return max_tr, max_cap
