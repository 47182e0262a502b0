"""Rectangles in integer nanometres, the shapes a cell is drawn from, and the
spacing check every router move and every drawn cell goes through.

Coordinates are integers (1 nm) so that equality and the 5 nm manufacturing
grid are exact; `Rect.um()` writes them for Magic with the `um` unit.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..errors import DistemError
from . import rules as R


@dataclass(frozen=True, order=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for v in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(v, int) or v % R.GRID:
                raise DistemError(f"layout: coordinate {v} nm is off the {R.GRID} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise DistemError(f"layout: empty rectangle {self.x0} {self.y0} {self.x1} {self.y1} nm")

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0

    @property
    def area(self) -> int:
        return self.w * self.h

    def um(self) -> str:
        """'x0um y0um x1um y1um' for Magic's box command."""
        return " ".join(f"{v / 1000:.3f}um" for v in (self.x0, self.y0, self.x1, self.y1))

    def grow(self, dx: int, dy: int | None = None) -> "Rect":
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def overlaps(self, o: "Rect") -> bool:
        """A common area (touching along an edge or at a corner is not overlap)."""
        return self.x0 < o.x1 and o.x0 < self.x1 and self.y0 < o.y1 and o.y0 < self.y1

    def contains(self, o: "Rect") -> bool:
        return self.x0 <= o.x0 and self.y0 <= o.y0 and o.x1 <= self.x1 and o.y1 <= self.y1

    def gap(self, o: "Rect") -> tuple[int, int]:
        """(dx, dy): the empty distance between the two along x and y (0 where the
        projections overlap or touch)."""
        return max(0, o.x0 - self.x1, self.x0 - o.x1), max(0, o.y0 - self.y1, self.y0 - o.y1)

    def distance(self, o: "Rect") -> float:
        """Euclidean edge-to-edge distance (0 when they overlap or touch), as the
        decks measure spacing (`drc euclidean on`, KLayout `euclidian`)."""
        dx, dy = self.gap(o)
        return math.hypot(dx, dy)

    def hull(self, o: "Rect") -> "Rect":
        return Rect(min(self.x0, o.x0), min(self.y0, o.y0), max(self.x1, o.x1), max(self.y1, o.y1))


def rect(x0, y0, x1, y1) -> Rect:
    """A Rect from numbers already on the grid (ints, or floats of whole nm)."""
    return Rect(*(int(round(v)) for v in (x0, y0, x1, y1)))


def centred(x: int, y: int, w: int, h: int) -> Rect:
    if w % (2 * R.GRID) or h % (2 * R.GRID):
        raise DistemError(f"layout: a {w} x {h} nm shape cannot be centred on the {R.GRID} nm grid")
    return Rect(x - w // 2, y - h // 2, x + w // 2, y + h // 2)


@dataclass(frozen=True)
class Shape:
    """One drawn rectangle: model layer (rules.LAYERS), net (None for layers
    without connectivity: wells, implants), and the Magic type painted."""
    layer: str
    rect: Rect
    net: str | None
    magic: str
    why: str = ""            # what drew it, for error messages and tests


def violations(shapes: list[Shape]) -> list[str]:
    """Every pair of shapes closer than a spacing rule of distem.layout.rules.

    Conductors: shapes of different nets may not come closer than the rule;
    two shapes of one net that are not joined (sharing area or an edge) must
    keep it too (else a notch). Two nets' shapes that join (overlap or abut
    along an edge on layers that connect) are one conductor: a short, which
    `connectivity` reports and this check leaves to it, so that each fault has
    one check that sees it. Shapes of two nets meeting at a corner only are
    not joined: a spacing fault of 0 um. Cuts keep their spacing whatever the
    net. "plain" rules hold between every pair of the two layers. Returns one
    line per fault, starting with its kind ("space" or "notch") and naming
    both shapes; empty when clean.
    """
    out: list[str] = []
    by_layer: dict[str, list[Shape]] = {}
    for s in shapes:
        by_layer.setdefault(s.layer, []).append(s)
    by_net: dict[tuple[str, str | None], list[Rect]] = {}
    for s in shapes:
        if s.layer in R.CONDUCTORS or s.layer == "npc":
            key = ("poly" if s.layer == "gatepoly" else s.layer, s.net)
            by_net.setdefault(key, []).append(s.rect)
    by_net = {k: merged(v) for k, v in by_net.items()}
    for (la, lb), rule in R.SPACING.items():
        A, B = by_layer.get(la, []), by_layer.get(lb, [])
        for i, a in enumerate(A):
            for j, b in enumerate(B):
                if la == lb and j <= i:
                    continue
                d = a.rect.distance(b.rect)
                if d >= rule.space and not a.rect.overlaps(b.rect):
                    continue
                if rule.kind == "conductor":
                    if a.net != b.net:
                        if a.net is not None and b.net is not None and _connects(a, b):
                            continue            # one conductor of two nets: connectivity's short
                        out.append(_fault(la, lb, a, b, d, rule, "space"))
                    elif is_notch(a.rect, b.rect, by_net[("poly" if la == "gatepoly" else la, a.net)]):
                        out.append(_fault(la, lb, a, b, d, rule, "notch"))
                else:
                    out.append(_fault(la, lb, a, b, d, rule, "space"))
    return out


def gap_region(a: Rect, b: Rect) -> Rect | None:
    """The empty rectangle between two disjoint rectangles: across their common
    span when their projections overlap, else between their facing corners.
    None when they touch or overlap."""
    lo_x, hi_x = (a, b) if a.x1 <= b.x0 else (b, a)
    lo_y, hi_y = (a, b) if a.y1 <= b.y0 else (b, a)
    ox0, ox1 = max(a.x0, b.x0), min(a.x1, b.x1)
    oy0, oy1 = max(a.y0, b.y0), min(a.y1, b.y1)
    if ox1 > ox0 and lo_y.y1 < hi_y.y0:
        return Rect(ox0, lo_y.y1, ox1, hi_y.y0)
    if oy1 > oy0 and lo_x.x1 < hi_x.x0:
        return Rect(lo_x.x1, oy0, hi_x.x0, oy1)
    if lo_x.x1 < hi_x.x0 and lo_y.y1 < hi_y.y0:
        return Rect(lo_x.x1, lo_y.y1, hi_x.x0, hi_y.y0)
    return None


def is_notch(a: Rect, b: Rect, rects: list[Rect]) -> bool:
    """Whether two shapes of one net leave an empty gap between them that a
    spacing rule sees: not when they join, not when the net's other shapes
    fill the gap, and not when the gap is only the inside of a concave corner
    (two sides of the corner gap, meeting at one of its corners, are the net's
    own edges: the shapes join round it, and edges meeting at a corner are
    not spaced)."""
    if _joined(a, b):
        return False
    g = gap_region(a, b)
    if g is None or covered(g, rects):
        return False
    if not (min(a.x1, b.x1) > max(a.x0, b.x0) or min(a.y1, b.y1) > max(a.y0, b.y0)):
        t = GRID_NM
        above, below = Rect(g.x0, g.y1, g.x1, g.y1 + t), Rect(g.x0, g.y0 - t, g.x1, g.y0)
        left, right = Rect(g.x0 - t, g.y0, g.x0, g.y1), Rect(g.x1, g.y0, g.x1 + t, g.y1)
        side = {k: covered(r, rects) for k, r in (("a", above), ("b", below), ("l", left), ("r", right))}
        if (side["a"] or side["b"]) and (side["l"] or side["r"]) and sum(side.values()) == 2:
            return False
    return True


GRID_NM = R.GRID


def subtract(r: Rect, o: Rect) -> list[Rect]:
    """r minus o, as up to four rectangles."""
    if not r.overlaps(o):
        return [r]
    out = []
    if o.y0 > r.y0:
        out.append(Rect(r.x0, r.y0, r.x1, o.y0))
    if o.y1 < r.y1:
        out.append(Rect(r.x0, o.y1, r.x1, r.y1))
    y0, y1 = max(r.y0, o.y0), min(r.y1, o.y1)
    if o.x0 > r.x0:
        out.append(Rect(r.x0, y0, o.x0, y1))
    if o.x1 < r.x1:
        out.append(Rect(o.x1, y0, r.x1, y1))
    return out


def covered(r: Rect | None, rects: list[Rect]) -> bool:
    """Whether the union of `rects` covers r entirely (None counts as covered)."""
    if r is None:
        return True
    left = [r]
    for o in rects:
        left = [piece for x in left for piece in subtract(x, o)]
        if not left:
            return True
    return not left


def _joined(a: Rect, b: Rect) -> bool:
    """Two shapes that share area or abut along an edge of positive length."""
    if a.overlaps(b):
        return True
    dx, dy = a.gap(b)
    if dx or dy:
        return False
    ox = min(a.x1, b.x1) - max(a.x0, b.x0)
    oy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return ox > 0 or oy > 0


def _fault(la, lb, a: Shape, b: Shape, d: float, rule, kind: str) -> str:
    return (f"{kind} {d / 1000:.3f} um < {rule.space / 1000:.3f} um ({rule.name}) between "
            f"{la} {a.net or '-'} [{a.why}] at {a.rect.um()} and {lb} {b.net or '-'} [{b.why}] at {b.rect.um()}")


# Layers whose overlapping (or abutting) shapes are one conductor.
JOINS = {("li", "li"), ("m1", "m1"), ("poly", "poly"), ("poly", "gatepoly"), ("gatepoly", "gatepoly"),
         ("pc", "poly"), ("pc", "gatepoly"), ("pc", "li"), ("mcon", "li"), ("mcon", "m1"), ("dcon", "li")}


def _connects(a: Shape, b: Shape) -> bool:
    if (a.layer, b.layer) not in JOINS and (b.layer, a.layer) not in JOINS:
        return False
    return _joined(a.rect, b.rect)


def connectivity(shapes: list[Shape]) -> tuple[dict[str, int], list[set[str]]]:
    """(pieces per net, the net sets of pieces that join more than one net).

    Shapes join when they overlap or abut on one conducting layer, or through a
    contact (poly contact, mcon, diffusion contact). A net drawn in one piece
    counts 1; a short is a piece holding two nets."""
    items = [s for s in shapes if s.net is not None and any(s.layer in j for j in JOINS)]
    pieces = [{s.net for s in group} for group in _groups(items, _connects)]
    count: dict[str, int] = {}
    for nets in pieces:
        for n in nets:
            count[n] = count.get(n, 0) + 1
    return count, [nets for nets in pieces if len(nets) > 1]


def _groups(items: list[Shape], linked) -> list[list[Shape]]:
    """The items in groups of those linked, directly or through others (union-find)."""
    parent = list(range(len(items)))

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for a in range(len(items)):
        for b in range(a + 1, len(items)):
            if linked(items[a], items[b]):
                parent[find(a)] = find(b)
    groups: dict[int, list[Shape]] = {}
    for k, s in enumerate(items):
        groups.setdefault(find(k), []).append(s)
    return list(groups.values())


def union_area(rects: list[Rect]) -> int:
    """Area of the union of rectangles (nm^2)."""
    disjoint: list[Rect] = []
    for r in rects:
        pieces = [r]
        for d in disjoint:
            pieces = [p for q in pieces for p in subtract(q, d)]
        disjoint += pieces
    return sum(p.area for p in disjoint)


MIN_AREA = {"li": R.LI_AREA, "m1": R.M1_AREA}


def small_pieces(shapes: list[Shape]) -> list[str]:
    """Each li1 or met1 piece (one net's shapes joined on one layer) below the
    layer's minimum area (li.6, met1.6)."""
    out = []
    for layer, least in MIN_AREA.items():
        items = [s for s in shapes if s.layer == layer and s.magic]
        for g in _groups(items, lambda a, b: a.net == b.net and _joined(a.rect, b.rect)):
            area = union_area([s.rect for s in g])
            if area < least:
                out.append(f"{layer} piece of {g[0].net} at {g[0].rect.um()} has {area / 1e6:.4f} um2 "
                           f"< {least / 1e6:.4f} ({'li.6' if layer == 'li' else 'met1.6'})")
    return out


def merged(rects: list[Rect]) -> list[Rect]:
    """Rectangles with the same x span whose y spans meet (or the same y span
    whose x spans meet) joined into one, repeatedly: a column's n and p gate
    stubs become its one strip, so a gap beside it is judged against the strip."""
    out = list(rects)
    changed = True
    while changed:
        changed = False
        for a_k in range(len(out)):
            for b_k in range(a_k + 1, len(out)):
                a, b = out[a_k], out[b_k]
                if ((a.x0, a.x1) == (b.x0, b.x1) and a.y0 <= b.y1 and b.y0 <= a.y1) or \
                   ((a.y0, a.y1) == (b.y0, b.y1) and a.x0 <= b.x1 and b.x0 <= a.x1):
                    out[a_k] = a.hull(b)
                    del out[b_k]
                    changed = True
                    break
            if changed:
                break
    return out
