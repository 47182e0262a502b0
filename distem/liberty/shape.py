"""Every table of a Liberty cell checked whole, by its shape (the specification's
"Guards that cannot weaken unseen").

The independent benches (distem.liberty.verify, verify_seq) re-measure a
table at a few points; an entry the characteriser got wrong elsewhere (one
value doubled) would pass them, and once `distem views` has written it from
the same records the regeneration step agrees with it too. This module reads
nothing but the Liberty and judges every entry of every table of a cell:

* monotone where the physics says so (RULES: per table kind and index, the
  direction required and how far a step may go against it);
* smooth: each entry against what its neighbours predict (lines through two
  neighbours along each index, or the planes of the adjacent grid cells),
  off by at most the kind's limit. An entry is off the surface only when it
  is off every prediction, so a real bend along one index is not an error,
  while a single wrong entry is off all of them: its predictions are made
  from its neighbours, not from itself.

Pure Python on the parsed Liberty; `check` is the sign-off step
liberty.shape.<corner> (distem.check).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..errors import DistemError
from ..result import StepResult
from .read import Group, Table, parse_file, table_of


@dataclass(frozen=True)
class Rule:
    """How one kind of table is judged.

    axes: the scale of index_1 and index_2 a line is drawn on ("lin" or "log");
    predict: "lines" (through two neighbours along each index: interpolation
      inside, extrapolation from the next two at an edge) or "planes" (the
      plane through the other three corners of each grid cell the entry is a
      corner of);
    scale: what a deviation is a fraction of: "value" (the predicted value) or
      "span" (the table's largest minus its smallest value, for tables that
      cross zero);
    limit: the largest deviation allowed, as that fraction;
    direction: per index, +1 non-decreasing, -1 non-increasing, 0 not required;
    slack: per index, how far one step may go against the direction, as a
      fraction of the value it steps from.
    """
    axes: tuple[str, str]
    predict: str
    scale: str
    limit: float
    direction: tuple[int, int]
    slack: tuple[float, float]
    why: str


# Measured on the committed lib/ (inv_2, error4_1, dff_1 at tt, ss and ff): the
# worst smoothness deviation and the steps against each direction, per kind.
RULES = {
    # cell_rise/cell_fall of gates and clk-to-Q: a slower input edge or a larger load
    # never makes the output earlier. Every one of the 1764 steps along either index
    # rises (the least by 0.6 %). Smoothness on linear indices (delay is close to
    # linear in load and, past the fastest slews, in slew): worst 7.9 % (inv_2 ff
    # cell_fall, slowest slew and largest load, a corner); a doubled entry anywhere
    # is off by at least 25.6 %, a halved one by 33.7 %.
    "delay": Rule(("lin", "lin"), "lines", "value", 0.16, (+1, +1), (0.0, 0.0),
                  "delay rises with input slew and with load"),
    # rise/fall_transition: the output's slew rises with its load (all 900 steps rise,
    # the least by 4.8 %). Along the input slew it rises where the input edge shapes
    # the output's, and is flat where the load sets it: a gate's transition at a large
    # load falls by up to 0.15 % (tt error4_1) and the flop's clk-to-Q transition does
    # not depend on CLK's slew at all (the slave drives Q after the clock has switched),
    # its steps scatter by +-0.74 % (ss). So non-decreasing in slew within 1 %, strict
    # in load. Smoothness on linear indices: worst 5.4 % (inv_2 ss, a far edge); a
    # doubled entry is off by at least 65 %, a halved one by 28 %.
    "transition": Rule(("lin", "lin"), "lines", "value", 0.12, (+1, +1), (0.01, 0.0),
                       "the output slew rises with load; with input slew it rises or stays flat"),
    # rise/fall_power (internal energy per event): no direction is required. Against
    # input slew the gates' energy mostly falls (713 of 720 steps: at 0.5 V a slow edge
    # spends longer with both networks weakly on, but the tables' reference removes the
    # load's charge) yet rises at 7 (up to 8.2 %, inv_2 at slow slews); the flop's pin
    # energies go both ways (62 of 216 steps up). Against load 12 of 900 steps fall (by
    # at most 0.5 %: inv_2 ff and dff_1 Q rise_power at a large load, where the output's
    # short-circuit share shrinks). Smoothness on log indices (energy varies slowly
    # over the geometric index): worst 16.6 % (dff_1 ff D rise_power when CLK at the
    # fastest slew, a one-index table: the first point's extrapolation from the next
    # two); a doubled entry is off by at least 67 %, a halved one by 42 %.
    "energy": Rule(("log", "log"), "lines", "value", 0.25, (0, 0), (0.0, 0.0),
                   "internal energy is not monotone in slew or load"),
    # setup_rising: index_1 CLK slew, index_2 D slew. A slower D edge needs more setup
    # (its tail settles later), a slower CLK edge gives more (the latch closes later
    # after CLK's 50 %): all 102 steps of the committed setup tables keep these
    # directions (the least by 5.6 % of the value). The values cross zero, so the
    # deviation is a fraction of the table's span; lines along CLK slew (3 points
    # over 22x, where the constraint bends) miss by up to 15 % of the span at the far
    # corner, the planes of the grid cells by at most 9.9 % (ff hold fall_constraint,
    # the far corner). An entry is resolved when it moves by more than the limit:
    # doubled or halved one at a time, every committed entry whose move exceeded 15 %
    # of the span was caught (226 of the 288 such mutants over the three corners);
    # the largest move unseen was 13.8 % (ff setup fall_constraint, 19 ns). An entry
    # near zero moves too little when doubled to be told from the table's own bend;
    # the bench (verify_seq.constraint_points) runs every row and column.
    "setup": Rule(("lin", "lin"), "planes", "span", 0.15, (-1, +1), (0.0, 0.0),
                  "setup falls with CLK slew and rises with D slew"),
    # hold_rising: the reverse directions (a slower CLK edge closes the latch later,
    # so D must hold longer; a slower D edge disturbs it later): all 102 steps.
    "hold": Rule(("lin", "lin"), "planes", "span", 0.15, (+1, -1), (0.0, 0.0),
                 "hold rises with CLK slew and falls with D slew"),
}

TABLE_KINDS = {"cell_rise": "delay", "cell_fall": "delay",
               "rise_transition": "transition", "fall_transition": "transition",
               "rise_power": "energy", "fall_power": "energy"}


@dataclass(frozen=True)
class Finding:
    """One entry judged: the cell, pin and table it belongs to, its index, what
    was checked (monotone or smooth) and by how much."""
    where: str          # "distem__inv_2 pin Y (A -> Y combinational) cell_rise"
    kind: str           # the RULES key
    index: tuple[int, ...]
    check: str          # "monotone index_1", "monotone index_2", "smooth"
    value: float
    dev: float          # smooth: the deviation (fraction); monotone: the step against the direction (fraction)
    limit: float
    note: str

    @property
    def ok(self) -> bool:
        return self.dev <= self.limit

    def line(self) -> str:
        idx = "][".join(str(k) for k in self.index)
        return (f"{'ok ' if self.ok else 'BAD'} {self.where} [{idx}] {self.check}: {self.note} "
                f"({100 * self.dev:.1f} %, limit {100 * self.limit:g} %)")


def kind_of(timing_type: str, name: str, where: str) -> str:
    """The RULES key of a table; a table without a rule is an error naming it (a
    new kind of table must be given its rule, never passed unjudged)."""
    if name in TABLE_KINDS:
        return TABLE_KINDS[name]
    if name in ("rise_constraint", "fall_constraint"):
        for k in ("setup", "hold"):
            if timing_type.startswith(k):
                return k
    raise DistemError(f"{where}: no shape rule for table {name} (timing_type {timing_type or 'none'})")


def _x(v: float, axis: str, where: str) -> float:
    if axis == "log":
        if v <= 0:
            raise DistemError(f"{where}: index value {v:g} on a log axis")
        return math.log(v)
    return v


def _line(xs: list[float], vs: list[float], k: int) -> float:
    """vs[k] as the line through two neighbours predicts it: the one on each side
    inside, the next two at an edge."""
    n = len(xs)
    a, b = (k - 1, k + 1) if 0 < k < n - 1 else ((1, 2) if k == 0 else (n - 2, n - 3))
    return vs[a] + (vs[b] - vs[a]) * (xs[k] - xs[a]) / (xs[b] - xs[a])


def _grid(t: Table) -> tuple[list[list[float]], list[float], list[float]]:
    """values[i][j], index_1, index_2 of a table; a one-index table is one column."""
    if t.index_2:
        return t.values, t.index_1, t.index_2
    return [[v] for v in t.values[0]], t.index_1, []


def predictions(t: Table, rule: Rule, i: int, j: int, where: str) -> list[float]:
    """What the neighbours of entry [i][j] predict for it under `rule`."""
    z, x1, x2 = _grid(t)
    out = []
    if rule.predict == "lines" or not x2:
        if len(x1) >= 3:
            out.append(_line([_x(v, rule.axes[0], where) for v in x1], [r[j] for r in z], i))
        if len(x2) >= 3:
            out.append(_line([_x(v, rule.axes[1], where) for v in x2], z[i], j))
    else:
        for a in (i - 1, i + 1):
            for b in (j - 1, j + 1):
                if 0 <= a < len(x1) and 0 <= b < len(x2):
                    out.append(z[a][j] + z[i][b] - z[a][b])
    if not out:
        raise DistemError(f"{where}: {len(x1)} x {len(x2) or 1} points: too few to judge the table's shape")
    return out


def _frac(diff: float, of: float) -> float:
    return abs(diff) / abs(of) if of else (0.0 if diff == 0 else math.inf)


def deviation(t: Table, rule: Rule, i: int, j: int, where: str, preds: list[float] | None = None) -> float:
    """How far entry [i][j] lies off the surface its neighbours span: the least
    deviation over the predictions, as a fraction of the predicted value or of
    the table's span (rule.scale)."""
    z, _, _ = _grid(t)
    v = z[i][j]
    ps = preds if preds is not None else predictions(t, rule, i, j, where)
    if rule.scale == "span":
        flat = [x for r in z for x in r]
        return min(_frac(v - p, max(flat) - min(flat)) for p in ps)
    return min(_frac(v - p, p) for p in ps)


def table_findings(t: Table, kind: str, where: str) -> list[Finding]:
    """Every entry of one table judged: each step along each index against the
    kind's direction, and each entry's smoothness."""
    rule = RULES[kind]
    z, x1, x2 = _grid(t)
    out: list[Finding] = []
    for axis, d in enumerate(rule.direction):
        if not d or (axis == 1 and not x2):
            continue
        idx = (x1, x2)[axis]
        for i in range(len(z) - (axis == 0)):
            for j in range(len(z[0]) - (axis == 1)):
                a = z[i][j]
                b = z[i + 1][j] if axis == 0 else z[i][j + 1]
                k = (i + 1, j) if axis == 0 else (i, j + 1)
                against = _frac(min(0.0, (b - a) * d), a)
                out.append(Finding(where, kind, k if x2 else k[:1], f"monotone index_{axis + 1}", b, against,
                                   rule.slack[axis],
                                   f"{b:.6g} after {a:.6g} (index_{axis + 1} {idx[k[axis] - 1]:g} -> "
                                   f"{idx[k[axis]]:g}), against the direction by; required: {rule.why}"))
    for i in range(len(z)):
        for j in range(len(z[0])):
            ps = predictions(t, rule, i, j, where)
            dev = deviation(t, rule, i, j, where, ps)
            at = f"index_1 {x1[i]:g}" + (f", index_2 {x2[j]:g}" if x2 else "")
            out.append(Finding(where, kind, (i, j) if x2 else (i,), "smooth", z[i][j], dev, rule.limit,
                               f"{z[i][j]:.6g} at {at}; neighbours predict "
                               f"{', '.join(f'{p:.6g}' for p in ps)} (of the {rule.scale})"))
    return out


def tables(cell: Group) -> list[tuple[str, str, Group]]:
    """(where, kind, table group) of every table of a cell: every group under a
    pin's timing or internal_power group that holds values."""
    out = []
    for p in cell.groups:
        if p.kind != "pin":
            continue
        for g in p.groups:
            if g.kind not in ("timing", "internal_power"):
                continue
            attrs = dict(g.attrs)
            rel = attrs.get("related_pin", ("",))[0]
            tt = attrs.get("timing_type", ("",))[0]
            when = attrs.get("when", ("",))[0]
            head = f"{rel} -> {p.args[0]} {tt or g.kind}" if rel else f"{g.kind}"
            for t in g.groups:
                if not any(k == "values" for k, _ in t.attrs):
                    continue
                where = (f"{cell.args[0]} pin {p.args[0]} ({head}{f' when {when}' if when else ''}) "
                         f"{t.kind}")
                out.append((where, kind_of(tt, t.kind, where), t))
    return out


def cell_findings(lib: Group, cell: str) -> list[Finding]:
    """Every entry of every table of `cell` in the parsed Liberty `lib`."""
    c = lib.find("cell", cell)
    out: list[Finding] = []
    for where, kind, t in tables(c):
        out.extend(table_findings(table_of(t, where), kind, where))
    return out


def worst(findings: list[Finding]) -> dict[tuple[str, str], Finding]:
    """Per (kind, check) the finding of largest deviation."""
    out: dict[tuple[str, str], Finding] = {}
    for f in findings:
        k = (f.kind, f.check)
        if k not in out or f.dev > out[k].dev:
            out[k] = f
    return out


def summary(findings: list[Finding]) -> str:
    bad = [f for f in findings if not f.ok]
    w = worst([f for f in findings if f.check == "smooth"])
    parts = [f"{k[0]} {100 * f.dev:.1f}/{100 * f.limit:g} %" for k, f in sorted(w.items())]
    return (f"{len(findings)} checked, {len(bad)} outside; worst smoothness " + ", ".join(parts))


def check(lib_path: Path, cells: list[str], step: str) -> StepResult:
    """Step liberty.shape.<corner>: every table of `cells` in the Liberty file."""
    lib = parse_file(lib_path)
    fs = [f for c in cells for f in cell_findings(lib, c)]
    bad = [f for f in fs if not f.ok]
    return StepResult(step, not bad, summary(fs), "\n".join(f.line() for f in bad[:30]))
