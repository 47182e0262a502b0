"""Comparing Liberty: every number of every attribute and table of a
regenerated file within tolerance of the committed one (TIME_ABS_NS or
REL_TOL for times; REL_TOL with a per-quantity absolute floor, FLOORS, for
everything else); strings equal."""
from __future__ import annotations

from pathlib import Path

from .read import Group, numbers, parse_file
from .write import DELAY_TABLES, POWER_TABLES

REL_TOL = 0.01                # 1 %
TIME_ABS_NS = 0.0005          # 0.5 ps
# Absolute floors for non-time figures (below them 1 % is numerical noise):
FLOORS = {
    "capacitance": 1e-5,      # pF  (0.01 fF)
    "energy": 1e-6,           # pJ  (1 aJ)
    "leakage": 1e-5,          # nW  (10 fW)
    "other": 1e-6,            # area um^2, volts, degrees, percentages
}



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


TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")


def _templates_used(groups: list[Group]) -> set[tuple[str, ...]]:
    """The template names (as group args) the tables under `groups` name."""
    out: set[tuple[str, ...]] = set()
    for g in groups:
        if g.args and not g.groups and any(k == "values" for k, _ in g.attrs):
            out.add(g.args[:1])
        out |= _templates_used(g.groups)
    return out


def compare(committed: Path, regenerated: Path, cells: list[str] | None = None) -> list[str]:
    """Every difference beyond tolerance between two Liberty files (empty: they agree).

    Times (delays, slews, slew indices, max_transition): within 1 % or 0.5 ps.
    Other figures: within 1 % or the floor in FLOORS. Strings must be equal.
    `cells` restricts the comparison to those cell groups and the table templates
    they use (library header included): a file written for one gate has no flop
    templates, the committed file of every cell has them.
    """
    a, b = parse_file(committed), parse_file(regenerated)
    if cells is not None:
        keep = {f"cell({c})" for c in cells}
        for g in (a, b):
            g.groups = [x for x in g.groups if x.kind != "cell" or x.key() in keep]
            used = _templates_used([x for x in g.groups if x.kind == "cell"])
            g.groups = [x for x in g.groups if x.kind not in TEMPLATE_KINDS or x.args[:1] in used]
        for c in keep:
            for g, what in ((a, "committed"), (b, "regenerated")):
                if c not in {x.key() for x in g.groups}:
                    return [f"{c} is not in the {what} file"]
    problems: list[str] = []
    if a.args != b.args:
        problems.append(f"library name: committed {a.args}, regenerated {b.args}")
    _compare_groups(a, b, (a.key(),), problems)
    return problems
