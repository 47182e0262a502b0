"""Every Liberty table checked whole, by shape (distem.liberty.shape): the
committed tables pass; one entry doubled or halved anywhere in any table of
lib/ fails; each smoothness limit and each monotone direction has a case just
inside and just past it on each side; one bad table among many is the one
named. Pure Python, no simulation."""
from __future__ import annotations

import copy
import json
import math
from pathlib import Path

import pytest

from distem import cells, liberty
from distem.corners import all_corners, corner
from distem.errors import DistemError
from distem.liberty import shape
from distem.liberty.read import Table, table_of

CASES = Path(__file__).parent / "cases"
REGISTRY = cells.registry()
CORNERS = list(all_corners())
DELTA = 0.001        # how far inside / past a limit the edge cases sit (fraction)
LIBS = {c: liberty.parse_file(liberty.lib_path(c)) for c in CORNERS}
# A constraint entry is claimed caught when it moves by more than the limit, 15 % of
# its table's span (shape.RULES; the largest move unseen in lib/ was 13.8 %). Smaller
# moves (a doubled entry near zero) are not claimed.
CONSTRAINT_RESOLUTION = shape.RULES["setup"].limit


def _tables():
    out = []
    for c in CORNERS:
        for cell in REGISTRY.values():
            for where, kind, _ in shape.tables(LIBS[c].find("cell", cell.name)):
                out.append((c, cell.name, where, kind))
    return out


TABLES = _tables()


def _group(c: str, cell: str, where: str) -> liberty.Group:
    return next(t for w, _, t in shape.tables(LIBS[c].find("cell", cell)) if w == where)


@pytest.mark.parametrize("c", CORNERS)
@pytest.mark.parametrize("key", list(REGISTRY))
def test_every_committed_table_passes(c, key):
    fs = shape.cell_findings(LIBS[c], REGISTRY[key].name)
    assert fs and all(f.ok for f in fs), "\n".join(f.line() for f in fs if not f.ok)
    judged = {f.where for f in fs}
    assert judged == {w for w, _, _ in shape.tables(LIBS[c].find("cell", REGISTRY[key].name))}


def test_every_kind_of_table_is_in_lib():
    """Each rule is exercised by a committed table (a rule nothing uses is untested)."""
    assert {k for *_, k in TABLES} == set(shape.RULES)


def _with(t: Table, idx: tuple[int, ...], value: float) -> Table:
    vals = [list(r) for r in t.values]
    if t.index_2:
        vals[idx[0]][idx[1]] = value
    else:
        vals[0][idx[0]] = value
    return Table(t.index_1, t.index_2, vals)


def _entries(t: Table) -> list[tuple[int, ...]]:
    if t.index_2:
        return [(i, j) for i in range(len(t.index_1)) for j in range(len(t.index_2))]
    return [(i,) for i in range(len(t.index_1))]


@pytest.mark.parametrize("c,cell,where,kind", TABLES, ids=[f"{c[:2]}-{w}" for c, _, w, _ in TABLES])
def test_one_entry_doubled_or_halved_anywhere_is_caught(c, cell, where, kind):
    """Every entry of the table (corners and edges included, the benches' points
    and the rest), doubled and halved in turn: the table fails. For delay,
    transition and energy tables the planted entry itself is named off its
    neighbours' surface; a constraint entry is caught wherever it moves by more
    than CONSTRAINT_RESOLUTION of the table's span."""
    t = table_of(_group(c, cell, where), where)
    flat = [x for r in t.values for x in r]
    span = max(flat) - min(flat)
    missed, unresolved = [], 0
    for idx in _entries(t):
        v = t.values[idx[0]][idx[1]] if t.index_2 else t.values[0][idx[0]]
        for f in (2.0, 0.5):
            bad = [x for x in shape.table_findings(_with(t, idx, v * f), kind, where) if not x.ok]
            if shape.RULES[kind].scale == "value":
                if not any(x.check == "smooth" and x.index == idx for x in bad):
                    missed.append(f"{idx} x{f:g}: " + "; ".join(x.line() for x in bad[:3]))
            elif abs(v * (f - 1)) >= CONSTRAINT_RESOLUTION * span:
                if not bad:
                    missed.append(f"{idx} x{f:g} (moves {abs(v * (f - 1)) / span:.2f} of the span)")
            else:
                unresolved += 1
    assert not missed, f"{where}: not caught:\n" + "\n".join(missed)
    # not a pass for want of claims: every table has mutants it must catch
    assert unresolved < 2 * len(_entries(t))


# ---- the limits: synthetic tables whose every entry lies on its neighbours' surface -------

I1 = [10.0, 20.0, 40.0, 80.0, 160.0]
I2 = [0.001, 0.002, 0.004, 0.008, 0.016, 0.032]


def _plane(kind: str) -> Table:
    """A table exact under the kind's predictions: linear in both indices (on the
    kind's axes), steep enough that a planted move keeps every step's direction."""
    rule = shape.RULES[kind]
    if rule.scale == "span":      # a 3 x 4 constraint table, a plane crossing zero
        i1, i2 = [10.0, 50.0, 250.0], [10.0, 25.0, 50.0, 250.0]
        d1, d2 = rule.direction
        return Table(i1, i2, [[-100.0 + d1 * 1.0 * x + d2 * 2.0 * y for y in i2] for x in i1])
    if rule.axes == ("log", "log"):
        return Table(I1, I2, [[100.0 + 30.0 * math.log(x / I1[0]) + 30.0 * math.log(y / I2[0]) for y in I2]
                              for x in I1])
    assert rule.axes == ("lin", "lin")
    return Table(I1, I2, [[100.0 + (x - I1[0]) + 5000.0 * (y - I2[0]) for y in I2] for x in I1])


def _point_value(t: Table, idx) -> float:
    return t.values[idx[0]][idx[1]]


SMOOTH_CASES = [(k, idx) for k, r in shape.RULES.items()
                for idx in ([(1, 2)] if r.scale == "span" else [(0, 0), (2, 3), (4, 5), (0, 3)])]


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
@pytest.mark.parametrize("side", [+1, -1], ids=["up", "down"])
@pytest.mark.parametrize("kind,idx", SMOOTH_CASES, ids=[f"{k}-{i}" for k, i in SMOOTH_CASES])
def test_smoothness_limit_has_a_case_on_each_side(kind, idx, side, inside):
    rule = shape.RULES[kind]
    t = _plane(kind)
    p = _point_value(t, idx)
    step = rule.limit - DELTA if inside else rule.limit + DELTA
    if rule.scale == "value":
        v = p * (1 + side * step)
    else:
        flat = [x for r in t.values for x in r]
        v = p + side * step * (max(flat) - min(flat))     # the planted entry stays inside the span
    fs = [f for f in shape.table_findings(_with(t, idx, v), kind, "plane") if f.check == "smooth"]
    mine = next(f for f in fs if f.index == idx)
    assert mine.dev == pytest.approx(step, rel=1e-6)
    assert mine.ok == inside, mine.line()
    assert all(f.ok for f in fs) == inside, [f.line() for f in fs if not f.ok]


MONO_CASES = [(k, a) for k, r in shape.RULES.items() for a in (0, 1) if r.direction[a]]


def test_every_table_kind_states_its_directions():
    """Energy is the one kind with no direction; the others are monotone on both indices."""
    assert {k for k, _ in MONO_CASES} == set(shape.RULES) - {"energy"}
    assert all(shape.RULES[k].direction[0] and shape.RULES[k].direction[1] for k, _ in MONO_CASES)


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
@pytest.mark.parametrize("kind,axis", MONO_CASES, ids=[f"{k}-index_{a + 1}" for k, a in MONO_CASES])
def test_monotone_direction_has_a_case_one_step_each_side(kind, axis, inside):
    """One entry set against its index's direction by the slack less / more than
    DELTA (a strict direction: level with its predecessor, or DELTA past it)."""
    rule = shape.RULES[kind]
    t = _plane(kind)
    prev = (1, 2)
    idx = (2, 2) if axis == 0 else (1, 3)
    a = _point_value(t, prev)
    d = rule.direction[axis]
    against = rule.slack[axis] + (-DELTA if inside else DELTA)
    v = a - d * max(0.0, against) * abs(a)
    if inside and rule.slack[axis] == 0:
        v = a                                  # level: not against a non-strict direction
    fs = [f for f in shape.table_findings(_with(t, idx, v), kind, "plane")
          if f.check == f"monotone index_{axis + 1}"]
    bad = [f for f in fs if not f.ok]
    if inside:
        assert not bad, [f.line() for f in bad]
    else:
        assert [f.index for f in bad] == [idx], [f.line() for f in bad]


# ---- a whole cell: one bad table among many is the one named ---------------------------

def _scale_entry(g: liberty.Group, idx: tuple[int, ...], f: float):
    """The table group's values with one entry times f (in place)."""
    rows = [liberty.numbers((r,)) for r in g.attr("values")]
    i, j = (idx[0], idx[1]) if len(idx) == 2 else (0, idx[0])
    rows[i][j] *= f
    g.attrs[:] = [(k, tuple(", ".join(repr(x) for x in r) for r in rows) if k == "values" else v)
                  for k, v in g.attrs]


PLANTED = [(key, kind) for key in REGISTRY for kind in shape.RULES
           if any(k == kind and cell == REGISTRY[key].name for _, cell, _, k in TABLES)]


@pytest.mark.parametrize("key,kind", PLANTED, ids=[f"{k}-{kd}" for k, kd in PLANTED])
def test_one_table_of_many_fails_and_is_named(key, kind, scratch):
    """One entry of one table of the kind doubled, in a copy of lib/ written out:
    the step fails and names that cell, pin, table and index, every other table passes."""
    c = CORNERS[0]
    lib = copy.deepcopy(LIBS[c])
    cell = REGISTRY[key].name
    where, _, g = next(x for x in shape.tables(lib.find("cell", cell)) if x[1] == kind)
    t = table_of(g, where)
    idx = max(_entries(t), key=lambda k: abs(t.values[k[0]][k[1]] if t.index_2 else t.values[0][k[0]]))
    _scale_entry(g, idx, 2.0)
    fs = shape.cell_findings(lib, cell)
    bad = [f for f in fs if not f.ok]
    assert bad and {f.where for f in bad} == {where}, [f.line() for f in bad]
    assert any(f.index == idx for f in bad), [f.line() for f in bad]
    assert sum(1 for f in fs if f.where != where) > 0
    # the sign-off step on the file: FAIL, its detail naming cell, pin, table and index
    path = scratch / liberty.lib_path(c).name
    path.write_text(_text(lib))
    r = shape.check(path, [cell], f"liberty.shape.{c}")
    assert not r.ok, r.figure
    assert cell in r.detail and where in r.detail and f"[{']['.join(map(str, idx))}]" in r.detail, r.detail
    ok = shape.check(liberty.lib_path(c), [cell], f"liberty.shape.{c}")
    assert ok.ok, ok.detail


def _text(g: liberty.Group, depth: int = 0) -> str:
    """A parsed Liberty group written back (enough for the reader to read it again)."""
    pad = "  " * depth
    out = [f'{pad}{g.kind} ({", ".join(chr(34) + a + chr(34) for a in g.args)}) {{']
    for k, v in g.attrs:
        if len(v) == 1 and k not in ("index_1", "index_2", "values"):
            out.append(f'{pad}  {k} : "{v[0]}";')
        else:
            out.append(f'{pad}  {k} ({", ".join(chr(34) + x + chr(34) for x in v)});')
    out += [_text(s, depth + 1) for s in g.groups]
    out.append(f"{pad}}}")
    return "\n".join(out)


def test_a_characterisation_bug_the_writer_repeats_is_caught(scratch):
    """The damage this check exists for: one entry of a characterisation record
    doubled, written by the same writer as lib/ and as the regeneration: the two
    files agree (liberty.compare finds nothing), the shape check fails on it."""
    rec = json.loads((CASES / "liberty_small.json").read_text())
    bad = copy.deepcopy(rec)
    bad["arcs"][0]["cell_rise"][1][2] *= 2
    text = liberty.library_text(corner(CORNERS[0]), [bad])
    good = shape.cell_findings(liberty.parse(liberty.library_text(corner(CORNERS[0]), [rec]), "ok"), rec["cell"])
    assert good and all(f.ok for f in good)
    committed, regenerated = scratch / "committed.lib", scratch / "regenerated.lib"
    committed.write_text(text)
    regenerated.write_text(text)
    assert liberty.compare(committed, regenerated, [rec["cell"]]) == []
    fs = [f for f in shape.cell_findings(liberty.parse(text, "bad"), rec["cell"]) if not f.ok]
    assert fs and all(f.where.endswith("cell_rise") for f in fs), [f.line() for f in fs]
    assert any(f.check == "smooth" and f.index == (1, 2) for f in fs), [f.line() for f in fs]
    assert not shape.check(committed, [rec["cell"]], "liberty.shape.small").ok


def test_a_table_without_a_rule_or_too_small_is_refused():
    with pytest.raises(DistemError, match="no shape rule for table ocv_sigma_cell_rise"):
        shape.kind_of("combinational", "ocv_sigma_cell_rise", "x pin Y")
    with pytest.raises(DistemError, match="too few to judge"):
        shape.table_findings(Table([1.0, 2.0], [1.0, 2.0], [[1.0, 2.0], [2.0, 3.0]]), "delay", "tiny")
