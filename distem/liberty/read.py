"""Reading Liberty: the text parsed into groups and attributes, and a
table of a cell read back as numbers (refused when its shape is not its
index's)."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DistemError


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


def table_of(t: Group, where: str) -> Table:
    """A table group (cell_rise ("delay_5x6") { index_1; index_2; values }) as
    numbers; DistemError naming `where` when its values are not len(index_1)
    rows of len(index_2) numbers (a transposed table, for one). A table of one
    index (energy_5) reads as one row over index_1, index_2 empty."""
    rows = [numbers((r,)) for r in t.attr("values")]
    i1 = numbers(t.attr("index_1"))
    i2 = numbers(t.attr("index_2")) if any(k == "index_2" for k, _ in t.attrs) else None
    if i1 is None or (i2 is None and len(rows) != 1):
        raise DistemError(f"{where}: table {t.kind} has malformed indices")
    if i2 is None:
        if rows[0] is None or len(rows[0]) != len(i1):
            raise DistemError(f"{where}: table {t.kind} holds {len(rows[0] or [])} values "
                              f"for {len(i1)} index points")
        return Table(i1, [], [rows[0]])
    if len(rows) != len(i1) or any(r is None or len(r) != len(i2) for r in rows):
        shape = f"{len(rows)} x {'/'.join(str(len(r or [])) for r in rows)}"
        raise DistemError(f"{where}: table {t.kind} holds {shape} values "
                          f"for {len(i1)} x {len(i2)} index points")
    return Table(i1, i2, rows)


def table(lib: Group, cell: str, pin: str, related: str, name: str) -> Table:
    """A table of `cell`; DistemError when it is missing or its values are not
    len(index_1) rows of len(index_2) numbers (a transposed table, for one)."""
    c = lib.find("cell", cell)
    p = c.find("pin", pin)
    for g in p.groups:
        if g.kind in ("timing", "internal_power") and g.attr("related_pin") == (related,):
            for t in g.groups:
                if t.kind == name:
                    return table_of(t, f"{cell}: {related} -> {pin}")
    raise DistemError(f"{cell}: no table {name} for {related} -> {pin}")
