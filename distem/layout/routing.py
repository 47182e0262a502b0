"""Routing inside the cell: a maze router on poly, li1 and met1, with
negotiated congestion.

The grid's x are the cell's gate and contact columns, the middles of the
gaps between gate columns and the sky130hd li1 track x; its y are every half
li1 track (85 nm) and the lowest and highest poly-contact heights each finger
width allows. A wire is a rectangle of the layer's minimum width centred on
grid lines; a via (mcon li1-met1, poly contact poly-li1) draws its cut and
the pads the rules ask around it.

Two kinds of obstruction. Hard: what the placement drew (diffusion, gates,
contact straps, rails) and the room kept for poly contacts that have one
place to go; kept in a blocking map a probe (a wire square, a
segment, a via pad or cut) and grid node, so a move that would break a
spacing rule against them is never made. Soft: the other nets' routed shapes,
kept as occupancy counts on the same probes. A move into occupied room is
allowed at a price; while any two nets conflict after a pass, every net is
ripped up and routed again, the price of occupancy rising each pass and every
node of a conflict remembering it (PathFinder), up to a bounded number of
passes; then the generator refuses, naming the nets still in conflict.

Each net is a tree grown terminal by terminal with A* (sources: the tree;
targets: every node of the terminals still open); a port's last target is
any point of the hd li1 track grid, priced by the other nets' met1 near the
block router's mcon pad there, whose room then counts as the net's met1. Gaps
between a net's own shapes narrower than the spacing rule (notches) are
filled as each path is drawn (fills are not priced, so they are kept off
other nets' shapes where any path allows), and once more when the net is
done; a path whose fills would touch a hard obstruction is searched again
avoiding the nodes that made the gap. A net that hard obstructions leave no
way is refused by name at once.
"""
from __future__ import annotations

import bisect
import heapq
from dataclasses import dataclass, field

from ..errors import DistemError
from . import rules as R
from .geometry import Rect, Shape, centred, gap_region, is_notch, merged
from .placement import Placement, Terminal

LAYERS = ("poly", "li", "m1")
WIRE = {"poly": R.POLY_W, "li": R.LI_W, "m1": R.M1_W}
MAGIC = {"poly": "poly", "li": "locali", "m1": "metal1"}
# Cost per nm of wire, and per via: poly is resistive and blocks gates, so it
# is used for short hops only; met1 costs a little more than li1 so that the
# block router keeps as much met1 as possible.
COST = {"poly": 6, "li": 1, "m1": 2}
VIA_COST = 600
BEND_COST = 60
# Negotiation (PathFinder): a move costs (base + HISTORY x the node's history)
# x (1 + pressure x the other nets' shapes it meets); pressure starts at
# PRESSURE and grows PRESSURE_GROWTH-fold a pass, and each node of a conflict
# adds one to its history each pass.
PRESSURE = 0.5
PRESSURE_GROWTH = 1.5
HISTORY = 200
MAX_PASSES = 50                  # negotiation passes
MAX_EXPANSIONS = 400_000         # per search
MAX_FILLS = 40                   # notch fills a net may need
MAX_RETRIES = 12                 # searches of one connection, avoiding the nodes of unfillable gaps

FREE, ALL = -1, -2
H, V, VIA, START, DONE = 1, 2, 3, 0, 4
CUTS = ("mcon", "pc")

# probe -> (model layer, kind, (w, h)); kind "n": node square, "h"/"v": segment
PROBES = {
    "li.n": ("li", "n", (R.LI_W, R.LI_W)), "li.h": ("li", "h", (R.LI_W, R.LI_W)),
    "li.v": ("li", "v", (R.LI_W, R.LI_W)),
    "m1.n": ("m1", "n", (R.M1_W, R.M1_W)), "m1.h": ("m1", "h", (R.M1_W, R.M1_W)),
    "m1.v": ("m1", "v", (R.M1_W, R.M1_W)),
    "poly.n": ("poly", "n", (R.POLY_W, R.POLY_W)), "poly.h": ("poly", "h", (R.POLY_W, R.POLY_W)),
    "poly.v": ("poly", "v", (R.POLY_W, R.POLY_W)),
    "mcon": ("mcon", "n", (R.MCON, R.MCON)),
    "m1.padh": ("m1", "n", (R.MCON_PAD_LONG, R.MCON_PAD_SHORT)),
    "m1.padv": ("m1", "n", (R.MCON_PAD_SHORT, R.MCON_PAD_LONG)),
    "pc": ("pc", "n", (R.LICON, R.LICON)),
    # licon.8a / li.5 ask the larger enclosure in one direction: either way round
    "poly.padv": ("poly", "n", (R.PC_POLY_W, R.PC_POLY_H)),
    "poly.padh": ("poly", "n", (R.PC_POLY_H, R.PC_POLY_W)),
    "li.padv": ("li", "n", (R.LICON, R.PC_LI_H)),
    "li.padh": ("li", "n", (R.PC_LI_H, R.LICON)),
    "pin": ("m1", "n", (R.MCON_PAD_LONG, R.MCON_PAD_LONG)),
}




def _rule(a: str, b: str):
    return _RULES.get((a, b))


_RULES = {**{(b, a): r for (a, b), r in R.SPACING.items()}, **R.SPACING}
# For each layer of a shape, the probes a spacing rule ties it to.
_PROBE_RULES: dict[str, list] = {}


@dataclass
class Routed:
    shapes: list[Shape]
    pins: dict[str, Rect]                       # port net -> li1 square on a track point
    stats: dict = field(default_factory=dict)


class _NetFailed(Exception):
    """A net that hard obstructions leave no way."""
    def __init__(self, net: str, why: str):
        super().__init__(f"{net}: {why}")


class Router:
    def __init__(self, pl: Placement, fixed: list[Shape]):
        self.pl = pl
        self.W = pl.width
        xs = set(pl.col_x) | set(pl.contact_x)
        # the middle of every gap between two gate columns (a contact column, or the
        # uncontacted node of a stack, or a break): room for a jog or a contact
        xs |= {(a + b) // 2 // R.GRID * R.GRID for a, b in zip(pl.col_x, pl.col_x[1:])}
        xs |= set(range(R.PIN_X0, self.W, R.PIN_X_PITCH))
        self.xs = sorted(xs)
        # Every half li1 track, and the lowest and highest poly-contact centre the
        # middle band of each finger width allows (licon.14 / licon.9), which the
        # half-track grid may miss by a few nm.
        ys = set(range(0, R.ROW_H + 1, R.Y_STEP))
        for f in pl.rows["n"]:
            if f is not None:
                ys.add(_up(R.N_Y0 + f.w + R.PC_DIFF + R.LICON // 2, R.GRID))
        for f in pl.rows["p"]:
            if f is not None:
                ys.add((R.P_Y1 - f.w - R.PC_PDIFF - R.LICON // 2) // R.GRID * R.GRID)
        self.ys = sorted(ys)
        self.nx, self.ny = len(self.xs), len(self.ys)
        self.nets: list[str] = []
        self.shapes: list[Shape] = []                       # hard shapes
        self.block = {p: [[FREE] * self.ny for _ in range(self.nx)] for p in PROBES}
        self.occ: dict[str, dict[tuple[int, int], dict[int, int]]] = {p: {} for p in PROBES}
        self.history: dict[tuple[int, int, int], int] = {}
        self.routed: dict[str, list[tuple[Shape, tuple[int, int, int] | None]]] = {}
        self.index: dict[tuple[str, int, int], list[Shape]] = {}
        self.hard: set[int] = set()
        self.strict = True
        self._edges()
        for s in fixed:
            self.add_hard(s)

    # ---------------------------------------------------------------- the grid
    def nid(self, net: str | None) -> int:
        if net is None:
            return ALL
        if net not in self.nets:
            self.nets.append(net)
        return self.nets.index(net)

    def rect(self, probe: str, i: int, j: int) -> Rect:
        _, kind, (w, h) = PROBES[probe]
        x, y = self.xs[i], self.ys[j]
        if kind == "h":
            return Rect(x - w // 2, y - h // 2, self.xs[i + 1] + w // 2, y + h // 2)
        if kind == "v":
            return Rect(x - w // 2, y - h // 2, x + w // 2, self.ys[j + 1] + h // 2)
        return centred(x, y, w, h)

    def _touching(self, probe: str, s: Shape, space: int):
        """The nodes where `probe` comes closer to s than `space`."""
        _, kind, (w, h) = PROBES[probe]
        r = s.rect
        i0 = bisect.bisect_left(self.xs, r.x0 - space - w // 2)
        i1 = bisect.bisect_right(self.xs, r.x1 + space + w // 2)
        j0 = bisect.bisect_left(self.ys, r.y0 - space - h // 2)
        j1 = bisect.bisect_right(self.ys, r.y1 + space + h // 2)
        if kind == "h":
            i0, i1 = max(0, i0 - 1), min(self.nx - 1, i1)
        elif kind == "v":
            j0, j1 = max(0, j0 - 1), min(self.ny - 1, j1)
        for i in range(i0, i1):
            for j in range(j0, j1):
                q = self.rect(probe, i, j)
                if q.overlaps(r) or q.distance(r) < space:
                    yield i, j

    def _edges(self):
        """Keep each layer half its spacing inside the side edges (abutment),
        poly off the top and bottom edges too."""
        for probe, (layer, kind, _) in PROBES.items():
            keep = R.EDGE_KEEP.get(layer)
            if keep is None:
                continue
            for i in range(self.nx - (kind == "h")):
                for j in range(self.ny - (kind == "v")):
                    r = self.rect(probe, i, j)
                    bad = r.x0 < keep or r.x1 > self.W - keep
                    if layer == "poly":
                        bad |= r.y0 < keep or r.y1 > R.ROW_H - keep
                    if bad:
                        self.block[probe][i][j] = ALL

    def _index(self, s: Shape, add: bool):
        group = GROUP.get(s.layer)
        if group:
            for b in _buckets(s.rect):
                lst = self.index.setdefault((group, *b), [])
                if add:
                    lst.append(s)
                else:
                    lst.remove(s)

    # ---------------------------------------------------------------- obstructions
    def add_hard(self, s: Shape):
        """A shape no other net may come near: blocks the probes around it."""
        self.shapes.append(s)
        self.hard.add(id(s))
        self._index(s, True)
        v_net = self.nid(s.net) if s.net is not None else ALL
        for probe, rule in _PROBE_RULES.get(s.layer, ()):
            v = v_net if rule.kind == "conductor" else ALL
            for i, j in self._touching(probe, s, rule.space):
                cur = self.block[probe][i][j]
                self.block[probe][i][j] = v if cur == FREE else (cur if cur == v else ALL)

    def occupy(self, net: str, s: Shape, node, sign: int = 1):
        """Count (or uncount) a routed shape on the probes it would conflict with."""
        n = self.nid(net)
        self._index(s, sign > 0)
        if sign > 0:
            self.routed.setdefault(net, []).append((s, node))
        for probe, rule in _PROBE_RULES.get(s.layer, ()):
            occ = self.occ[probe]
            for i, j in self._touching(probe, s, rule.space):
                d = occ.setdefault((i, j), {})
                d[n] = d.get(n, 0) + sign
                if not d[n]:
                    del d[n]

    def rip_up(self, net: str):
        for s, node in self.routed.pop(net, []):
            self.occupy(net, s, node, -1)

    def cost(self, probe: str, i: int, j: int, n: int) -> int | None:
        """None where a hard obstruction (or a cut of the net's own) forbids the
        probe; else how many other nets' routed shapes it would conflict with."""
        b = self.block[probe][i][j]
        if b != FREE and b != n:
            return None
        d = self.occ[probe].get((i, j))
        if not d:
            return 0
        if PROBES[probe][0] in CUTS:
            if d.get(n):
                return None
            return sum(d.values())
        return sum(v for k, v in d.items() if k != n)

    def free(self, probe: str, i: int, j: int, n: int) -> bool:
        """No hard obstruction (the pins are chosen on this alone)."""
        b = self.block[probe][i][j]
        return b == FREE or b == n

    # ---------------------------------------------------------------- notches
    def near(self, group: str, r: Rect, d: int) -> list[Shape]:
        seen: dict[int, Shape] = {}
        for b in _buckets(r.grow(d)):
            for s in self.index.get((group, *b), ()):
                seen[id(s)] = s
        return list(seen.values())

    def own(self, net: str, group: str, r: Rect, d: int) -> list[Shape]:
        return [o for o in self.near(group, r, d) if o.net == net and o.magic]

    def shape_ok(self, net: str, group: str, r: Rect) -> bool:
        """A new shape of `net` either joins each of its own shapes nearby, keeps the
        spacing rule from it, or leaves a gap that a fill can close without
        touching a hard obstruction."""
        space = _rule(group, group).space
        close = [o.rect for o in self.own(net, group, r, space) if o.rect.distance(r) < space]
        if not close:
            return True
        own = merged([o.rect for o in self.own(net, group, r, 2 * space)])
        for o in own:
            if r.distance(o) >= space or not is_notch(r, o, own + [r]):
                continue
            fill = _bridge(r, o, WIRE[group])
            if fill is None or not self.fill_ok(net, group, fill):
                return False
        return True

    def fill_ok(self, net: str, group: str, fill: Rect) -> bool:
        """A fill keeps every rule from hard shapes, and (while `strict`) from
        other nets' routed shapes: the search cannot price a fill, so a path
        needing one that meets another net is avoided when any other path
        exists."""
        if self.strict:
            space = _rule(group, group).space
            if any(o.net != net and id(o) not in self.hard and (o.rect.overlaps(fill) or o.rect.distance(fill) < space)
                   for o in self.near(group, fill, space)):
                return False
        return (self.hard_near(Shape(group, fill, net, MAGIC[group], "notch fill")) is None
                and R.EDGE_KEEP[group] <= fill.x0 and fill.x1 <= self.W - R.EDGE_KEEP[group])

    def hard_near(self, s: Shape) -> Shape | None:
        """The first hard shape s comes closer to than a rule allows, or None."""
        for o in self.shapes:
            rule = _rule(s.layer, o.layer)
            if rule is None or (o.net == s.net and rule.kind == "conductor"):
                continue
            if o.rect.overlaps(s.rect) or o.rect.distance(s.rect) < rule.space:
                return o
        return None

    def plan_fills(self, net: str, drawn):
        """The notch fills the net needs once a path's shapes join it, fills of
        fills included: (fills, set()) when none touches a hard obstruction,
        else (fills so far, the path nodes whose shapes made the gap)."""
        # Cuts of one path keep their spacing from each other (the search sees
        # only cuts already drawn): a pair too close sends the search elsewhere.
        cuts = [(s, node) for s, node in drawn if s.layer in CUTS]
        for a_k, (a, na) in enumerate(cuts):
            for b, nb in cuts[:a_k]:
                rule = _rule(a.layer, b.layer)
                if rule and (a.rect.overlaps(b.rect) or a.rect.distance(b.rect) < rule.space):
                    return [], {na}
        origin: dict[int, frozenset] = {}
        fills: list[tuple[Shape, tuple | None]] = []
        new: dict[str, list[Shape]] = {}
        for s, node in drawn:
            group = GROUP.get(s.layer)
            if group in ("li", "m1", "poly"):
                new.setdefault(group, []).append(s)
                origin[id(s)] = frozenset({node})
        for group in ("li", "m1", "poly"):
            fresh = new.get(group, [])
            if not fresh:
                continue
            space = _rule(group, group).space
            old = [Shape(group, m, net, MAGIC[group], "own") for m in merged(
                [o.rect for o in self.near(group, Rect(0, -500, self.W, R.ROW_H + 500), 0)
                 if o.net == net and o.magic])]
            for _ in range(MAX_FILLS):
                rects = [o.rect for o in old] + [o.rect for o in fresh]
                gap = None
                for a_k, a in enumerate(fresh):
                    for b in [*fresh[:a_k], *(o for o in old if o.rect.distance(a.rect) < space)]:
                        if a.rect.distance(b.rect) < space and is_notch(a.rect, b.rect, rects):
                            gap = (a, b)
                            break
                    if gap:
                        break
                if gap is None:
                    break
                a, b = gap
                why = origin.get(id(a), frozenset()) | origin.get(id(b), frozenset())
                fill = _bridge(a.rect, b.rect, WIRE[group])
                s = fill and Shape(group, fill, net, MAGIC[group], "notch fill")
                if s is None or not self.fill_ok(net, group, fill):
                    return fills, set(why) or {None}
                origin[id(s)] = why
                fresh.append(s)
                fills.append((s, min(why, default=None)))   # history goes to a node that made it
            else:
                return fills, set().union(*origin.values()) or {None}
        return fills, set()

    # ---------------------------------------------------------------- terminals
    def nodes_in(self, t: Terminal) -> set[tuple[int, int, int]]:
        layer = "li" if t.layer == "li" else "poly"
        L = LAYERS.index(layer)
        w = WIRE[layer]
        out = set()
        i0, i1 = bisect.bisect_left(self.xs, t.rect.x0), bisect.bisect_right(self.xs, t.rect.x1)
        j0, j1 = bisect.bisect_left(self.ys, t.rect.y0), bisect.bisect_right(self.ys, t.rect.y1)
        for i in range(i0, i1):
            for j in range(j0, j1):
                if t.rect.contains(centred(self.xs[i], self.ys[j], w, w)):
                    out.add((L, i, j))
        return out

    # ---------------------------------------------------------------- search
    def _pc_pads(self, i, j, n) -> tuple[str, str, int] | None:
        """The poly and li1 pads a poly contact at (i, j) takes (the less
        crowded way round), and the contact's occupancy; None if forbidden."""
        base = [self.cost(p, i, j, n) for p in ("pc", "poly.n", "li.n")]
        if None in base:
            return None
        best = []
        for pair in (("poly.padv", "poly.padh"), ("li.padv", "li.padh")):
            opts = [(c, p) for p in pair if (c := self.cost(p, i, j, n)) is not None]
            if not opts:
                return None
            best.append(min(opts))
        return best[0][1], best[1][1], sum(base) + best[0][0] + best[1][0]

    def search(self, n: int, sources: set, targets, what: str, pressure: float,
               forbid: frozenset = frozenset()):
        """Cheapest path (list of states) from any source node to any target node:
        wire and vias, plus `pressure` a net whose routed room it shares, plus
        each node's history; never through hard obstructions or `forbid`.
        `targets` is a set of nodes or a dict node -> the price of ending there."""
        net = self.nets[n]
        finish = targets if isinstance(targets, dict) else dict.fromkeys(targets, 0)
        if sources & finish.keys():
            hit = min(sorted(sources & finish.keys()), key=lambda t: finish[t])
            return [(*hit, START)]
        tx0 = min(self.xs[t[1]] for t in targets)
        tx1 = max(self.xs[t[1]] for t in targets)
        ty0 = min(self.ys[t[2]] for t in targets)
        ty1 = max(self.ys[t[2]] for t in targets)

        def h(i, j):
            x, y = self.xs[i], self.ys[j]
            return max(0, tx0 - x, x - tx1) + max(0, ty0 - y, y - ty1)

        ok_memo: dict[tuple[str, int, int], bool] = {}

        def ok(probe: str, i: int, j: int) -> bool:
            key = (probe, i, j)
            if key not in ok_memo:
                ok_memo[key] = self.shape_ok(net, PROBES[probe][0], self.rect(probe, i, j))
            return ok_memo[key]

        def price(*items) -> int | None:
            """Occupancy of the probes (probe, i, j) of a move, or None if forbidden."""
            total = 0
            for probe, i, j in items:
                c = self.cost(probe, i, j, n)
                if c is None or not ok(probe, i, j):
                    return None
                total += c
            return total

        heap, best, parent = [], {}, {}
        k = 0
        for s in sorted(sources):
            st = (*s, START)
            best[st] = 0
            heapq.heappush(heap, (h(s[1], s[2]), 0, k, st))
            k += 1
        expansions = 0
        while heap:
            f, g, _, st = heapq.heappop(heap)
            if st[3] == DONE:                      # a target, its price paid
                path = [parent[st]]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1]
            if g > best.get(st, 1 << 60):
                continue
            L, i, j, a = st
            if (L, i, j) in finish and a != START:
                done = (L, i, j, DONE)
                ng = g + finish[(L, i, j)]
                if ng < best.get(done, 1 << 60):
                    best[done] = ng
                    parent[done] = st
                    heapq.heappush(heap, (ng, ng, k, done))
                    k += 1
                continue
            expansions += 1
            if expansions > MAX_EXPANSIONS:
                raise DistemError(f"routing {what}: search limit of {MAX_EXPANSIONS} steps reached")
            layer = LAYERS[L]
            moves = []
            for di, dj, kind in ((1, 0, H), (-1, 0, H), (0, 1, V), (0, -1, V)):
                ni, nj = i + di, j + dj
                if not (0 <= ni < self.nx and 0 <= nj < self.ny):
                    continue
                items = [(f"{layer}.{'h' if kind == H else 'v'}", min(i, ni), min(j, nj))]
                if layer == "m1" and a == VIA:
                    items.append(("m1.padh" if kind == H else "m1.padv", i, j))
                p = price(*items)
                if p is None:
                    continue
                dist = abs(self.xs[ni] - self.xs[i]) + abs(self.ys[nj] - self.ys[j])
                moves.append(((L, ni, nj, kind), dist * COST[layer]
                              + (BEND_COST if a in (H, V) and a != kind else 0), p))
            if a != VIA:
                if layer in ("li", "poly"):
                    pads = self._pc_pads(i, j, n)
                    if pads and ok(pads[0], i, j) and ok(pads[1], i, j) and ok("poly.n", i, j) and ok("li.n", i, j):
                        moves.append(((1 if layer == "poly" else 0, i, j, VIA), VIA_COST, pads[2]))
                if layer == "li":
                    p = price(("mcon", i, j), ("m1.n", i, j))
                    if p is not None:
                        moves.append(((2, i, j, VIA), VIA_COST, p))
                elif layer == "m1" and a in (H, V):
                    p = price(("mcon", i, j), ("li.n", i, j), ("m1.padh" if a == H else "m1.padv", i, j))
                    if p is not None:
                        moves.append(((1, i, j, VIA), VIA_COST, p))
            for nst, base, occupancy in moves:
                if nst[:3] in forbid:
                    continue
                # PathFinder: (base + history) x (1 + pressure x occupancy)
                ng = g + (base + HISTORY * self.history.get(nst[:3], 0)) * (1 + pressure * occupancy)
                if ng < best.get(nst, 1 << 60):
                    best[nst] = ng
                    parent[nst] = st
                    heapq.heappush(heap, (ng + h(nst[1], nst[2]), ng, k, nst))
                    k += 1
        return None

    # ---------------------------------------------------------------- path -> shapes
    def shapes_at(self, path, net: str) -> list[tuple[Shape, tuple[int, int, int]]]:
        """The shapes a path draws, each with the path node that drew it."""
        n = self.nid(net)
        out: list[tuple[Shape, tuple[int, int, int]]] = []
        for k in range(1, len(path)):
            L0, i0, j0, _ = path[k - 1]
            L1, i1, j1, a1 = path[k]
            node = (L1, i1, j1)
            if L0 == L1:
                layer = LAYERS[L0]
                probe = f"{layer}.{'h' if a1 == H else 'v'}"
                r = self.rect(probe, min(i0, i1), min(j0, j1))
                out.append((Shape(layer, r, net, MAGIC[layer], "wire"), node))
                continue
            if {L0, L1} == {1, 2}:          # mcon
                if L1 == 2:                 # going up: the next move sets the pad
                    nxt = path[k + 1][3] if k + 1 < len(path) else H
                else:
                    nxt = path[k - 1][3]
                pad = "m1.padh" if nxt == H else "m1.padv"
                out += [(Shape("mcon", self.rect("mcon", i1, j1), net, "viali", "mcon"), node),
                        (Shape("m1", self.rect(pad, i1, j1), net, "metal1", "mcon pad"), node),
                        (Shape("li", self.rect("li.n", i1, j1), net, "locali", "mcon pad"), node)]
            else:                           # poly contact
                ppad, lpad, _ = self._pc_pads(i1, j1, n)
                out += [(Shape("poly", self.rect(ppad, i1, j1), net, "poly", "poly contact pad"), node),
                        (Shape("pc", self.rect("pc", i1, j1), net, "pc", "poly contact"), node),
                        (Shape("li", self.rect(lpad, i1, j1), net, "locali", "poly contact pad"), node)]
        return out

    # ---------------------------------------------------------------- one net
    def _connect(self, n, net, tree, targets, pressure, terms, open_):
        """One path from the tree to the targets and the fills it needs. First
        with fills kept off other nets' routed shapes (a fill is not priced),
        then, if no path allows that, fills may meet them as priced conflicts.
        A path whose fills would touch a hard obstruction is searched again
        avoiding the nodes that made the gap."""
        for strict in (True, False):
            self.strict = strict
            forbid: set = set()
            for _ in range(MAX_RETRIES):
                path = self.search(n, tree, targets, net, pressure, frozenset(forbid))
                if path is None:
                    break
                drawn = self.shapes_at(path, net)
                fills, bad = self.plan_fills(net, drawn)
                if not bad:
                    self.strict = True
                    return drawn, fills, path
                if None in bad or bad <= forbid:
                    break
                forbid |= bad
        self.strict = True
        left = ", ".join(terms[k].what for k in sorted(open_)) or "a pin point"
        raise _NetFailed(net, f"no path to {left} whose notches a fill can close")

    def pin_points(self, n: int, pressure: float) -> dict[tuple[int, int, int], float]:
        """The sky130hd li1 track points a port may take its pin at, each with its
        price: the other nets' met1 within met1.2 of a block router's mcon pad
        there (the rails' met1 stays out of reach by the y range)."""
        L = LAYERS.index("li")
        ylo = R.RAIL_M1_HALF + R.M1_SPACE + R.MCON_PAD_LONG // 2
        out = {}
        for i, x in enumerate(self.xs):
            if (x - R.PIN_X0) % R.PIN_X_PITCH:
                continue
            for j, y in enumerate(self.ys):
                if (y - R.PIN_Y0) % R.PIN_Y_PITCH or not ylo <= y <= R.ROW_H - ylo:
                    continue
                c1, c2 = self.cost("li.n", i, j, n), self.cost("pin", i, j, n)
                if c1 is not None and c2 is not None and self.shape_ok(self.nets[n], "li", self.rect("li.n", i, j)):
                    out[(L, i, j)] = VIA_COST * pressure * (c1 + c2)
        return out

    def route_net(self, net: str, terms: list[Terminal], pressure: float, port: bool):
        """Grow the net's tree over all its terminals, then (a port) to a pin
        point; its old shapes ripped up first."""
        self.rip_up(net)
        n = self.nid(net)
        tree = self.nodes_in(terms[0])
        open_ = {k: self.nodes_in(t) for k, t in enumerate(terms) if k}
        for k, t in enumerate(terms):
            if not (tree if k == 0 else open_[k]):
                raise _NetFailed(net, f"terminal {t.what} holds no grid node")
        pin = None
        while open_ or (port and pin is None):
            if open_:
                targets = set().union(*open_.values())
            else:
                targets = self.pin_points(n, pressure)
                if not targets:
                    raise _NetFailed(net, "no sky130hd li1 track point is free for its pin")
            drawn, fills, path = self._connect(n, net, tree, targets, pressure, terms, open_)
            for s, node in drawn + fills:
                self.occupy(net, s, node)
            tree |= {(L, i, j) for L, i, j, _ in path}
            end = path[-1][:3]
            if not open_:
                _, i, j = pin = end
                self.occupy(net, Shape("li", self.rect("li.n", i, j), net, "locali", f"{net} pin"), end)
                # the block router's mcon pad room: our own met1 keeps met1.2 from it
                self.occupy(net, Shape("m1", self.rect("pin", i, j), net, "", f"{net} pin met1 room"), end)
            for k in [k for k, nodes in open_.items() if end in nodes]:
                tree |= open_.pop(k)
        self.close_notches(net)

    def close_notches(self, net: str):
        """Fill what gaps between the net's shapes the paths' own fills left
        (between shapes of different paths and the terminals), as the final
        check judges them; a fill that would touch a hard obstruction is left
        out, and the check refuses the cell."""
        whole = Rect(0, -500, self.W, R.ROW_H + 500)
        for _ in range(MAX_FILLS):
            gap = None
            for group in ("li", "m1", "poly"):
                space = _rule(group, group).space
                mine = [o for o in self.near(group, whole, 0) if o.net == net and o.magic]
                rects = merged([o.rect for o in mine])
                for a_k, a in enumerate(mine):
                    for b in mine[a_k + 1:]:
                        if a.rect.distance(b.rect) < space and is_notch(a.rect, b.rect, rects):
                            gap = (group, a.rect, b.rect)
                            break
                    if gap:
                        break
                if gap:
                    break
            if gap is None:
                return
            group, a, b = gap
            fill = _bridge(a, b, WIRE[group])
            if fill is None or self.hard_near(Shape(group, fill, net, MAGIC[group], "notch fill")):
                return
            self.occupy(net, Shape(group, fill, net, MAGIC[group], "notch fill"), None)

    # ---------------------------------------------------------------- conflicts
    def conflicts(self) -> list[tuple[tuple[str, Shape, object], tuple[str, Shape, object]]]:
        """Pairs of routed shapes of two nets closer than a rule allows."""
        mine = {id(s): (net, s, node) for net, items in self.routed.items() for s, node in items}
        out = []
        for net, items in self.routed.items():
            for s, node in items:
                group = GROUP.get(s.layer)
                if not group:
                    continue
                for o in self.near(group, s.rect, SPACE_MAX):
                    other = mine.get(id(o))
                    if other is None or other[0] == net or id(o) < id(s):
                        continue
                    rule = _rule(s.layer, o.layer)
                    if rule and (o.rect.overlaps(s.rect) or o.rect.distance(s.rect) < rule.space):
                        out.append(((net, s, node), other))
        return out


for _layer in {x for pair in R.SPACING for x in pair}:
    _PROBE_RULES[_layer] = [(p, _rule(spec[0], _layer)) for p, spec in PROBES.items() if _rule(spec[0], _layer)]

GROUP = {"li": "li", "m1": "m1", "poly": "poly", "gatepoly": "poly", "ndiff": "diff", "pdiff": "diff",
         "mcon": "mcon", "pc": "pc"}
SPACE_MAX = max(rule.space for rule in R.SPACING.values())
BUCKET = 1000


def _buckets(r: Rect):
    for bx in range(r.x0 // BUCKET, r.x1 // BUCKET + 1):
        for by in range(r.y0 // BUCKET, r.y1 // BUCKET + 1):
            yield bx, by


def _up(v: int, step: int) -> int:
    return -(-v // step) * step


def _bridge(a: Rect, b: Rect, w: int) -> Rect | None:
    """The rectangle closing the gap between a and b: across their common span
    when it is at least a wire wide, else a wire-wide patch overlapping both
    around the gap (the facing corners)."""
    g = gap_region(a, b)
    if g is None:
        return None
    if (g.w == a.gap(b)[0] and g.h >= w) or (g.h == a.gap(b)[1] and g.w >= w):
        return g
    h = a.hull(b)
    x0, x1 = max(h.x0, g.x0 - w), min(h.x1, g.x1 + w)
    y0, y1 = max(h.y0, g.y0 - w), min(h.y1, g.y1 + w)
    return Rect(x0, y0, x1, y1)



def route(pl: Placement, fixed: list[Shape], ports: tuple[str, ...], order: list[str] | None = None) -> Routed:
    """Route every net of the placement; port nets also reach a pin point."""
    by_net: dict[str, list[Terminal]] = {}
    for t in pl.terminals:
        by_net.setdefault(t.net, []).append(t)
    for p in ports:
        if p not in by_net:
            raise DistemError(f"{pl.cell}: port {p} touches no contact or gate")
    nets = [n for n, ts in by_net.items() if len(ts) > 1 or n in ports]
    unknown = [n for n in (order or []) if n not in nets]
    if unknown:
        raise DistemError(f"{pl.cell}: [route] order names {', '.join(unknown)}, not a routed net")
    span = {n: max(t.rect.x1 for t in by_net[n]) - min(t.rect.x0 for t in by_net[n]) for n in nets}
    gates = {n: sum(t.layer == "gatepoly" for t in by_net[n]) for n in nets}
    rails = [n for n in ("VGND", "VPWR") if n in nets]
    hint = [n for n in (order or []) if n not in rails]
    # First a net whose n-row and p-row contacts share a column (its straight li1
    # strap across the middle band is the scarcest room), then the nets with the
    # most gates (a gate's contact has few places it fits).
    straps = {n: {t.rect.x0 for t in by_net[n] if t.layer == "li"} for n in nets}
    aligned = {n: any(sum(t.rect.x0 == x and t.layer == "li" for t in by_net[n]) > 1 for x in straps[n])
               for n in nets}
    rest = sorted((n for n in nets if n not in rails and n not in hint),
                  key=lambda n: (not aligned[n], -gates[n], span[n], n))
    sequence = rails + hint + rest
    r = Router(pl, fixed)
    for room in _contact_rooms(r, pl):
        r.add_hard(room)
    # Negotiation: every net each pass, dearer each pass, until none conflicts.
    pressure = PRESSURE
    for _ in range(MAX_PASSES):
        for net in sequence:
            try:
                r.route_net(net, by_net[net], pressure, net in ports)
            except _NetFailed as exc:
                raise DistemError(f"{pl.cell}: cannot route the cell; {exc}") from None
        clash = r.conflicts()
        if not clash:
            shapes = [s for net in sequence for s, _ in r.routed.get(net, []) if s.magic]
            pins = {net: s.rect for net in ports for s, _ in r.routed[net] if s.why == f"{net} pin"}
            return Routed(shapes, pins, _stats(shapes))
        for a, b in clash:
            for net, s, node in (a, b):
                if node is not None:
                    r.history[node] = r.history.get(node, 0) + 1
        pressure *= PRESSURE_GROWTH
    worst = sorted({a[0] for a, _ in clash} | {b[0] for _, b in clash})
    raise DistemError(f"{pl.cell}: cannot route the cell: nets {', '.join(worst)} still share room "
                      f"after {MAX_PASSES} negotiation passes")


def _contact_rooms(r: "Router", pl: Placement) -> list[Shape]:
    """Room for the poly contacts that have one place to go, kept from every
    other net before any is routed (rooms: not drawn; the net's own contact
    covers them). In a cut column (n and p gates on different nets) licon.14 /
    licon.9 from the diffusion and poly.2 between the two stubs leave each
    stub's contact one place, the stub's end; a gate through the band has one
    place too when its diffusions leave less than a grid step between the
    lowest and the highest contact centre, which matters when a neighbouring
    column of another gate net stands too close for two contact pads side by
    side. A room is the contact's poly pad and li1 square."""
    def gates(c):
        return {f.dev.g for f in (pl.rows["n"][c], pl.rows["p"][c]) if f is not None}

    def crowded(c):
        return any(0 <= k < pl.columns and abs(pl.col_x[k] - pl.col_x[c]) < R.PC_POLY_W + R.POLY_SPACE
                   and gates(k) - gates(c) for k in (c - 1, c + 1))
    out = []
    for c in range(pl.columns):
        n, p = pl.rows["n"][c], pl.rows["p"][c]
        if n is None or p is None:
            continue
        lo = _up(R.N_Y0 + n.w + R.PC_DIFF + R.LICON // 2, R.GRID)
        hi = (R.P_Y1 - p.w - R.PC_PDIFF - R.LICON // 2) // R.GRID * R.GRID
        if n.dev.g != p.dev.g:
            places = [(n, lo), (p, hi)]
        elif hi - lo < R.Y_STEP and crowded(c):
            places = [(n, lo)]
        else:
            continue
        i = r.xs.index(pl.col_x[c])
        for f, y in places:
            j = r.ys.index(y)
            out += [Shape("poly", r.rect("poly.padv", i, j), f.dev.g, "", f"{f.label} contact room"),
                    Shape("li", r.rect("li.n", i, j), f.dev.g, "", f"{f.label} contact room")]
    return out


def _stats(shapes: list[Shape]) -> dict:
    out = {"li_um": 0.0, "m1_um": 0.0, "poly_um": 0.0, "mcon": 0, "pc": 0}
    rows = {"li": set(), "m1": set()}
    for s in shapes:
        if s.why == "wire":
            length = max(s.rect.w, s.rect.h) - min(s.rect.w, s.rect.h)
            out[f"{s.layer}_um"] = round(out[f"{s.layer}_um"] + length / 1000, 3)
            if s.layer in rows and s.rect.w > s.rect.h:
                rows[s.layer].add((s.rect.y0 + s.rect.y1) // 2)
        elif s.layer in ("mcon", "pc"):
            out[s.layer] += 1
    out["li_tracks"] = len(rows["li"])
    out["m1_tracks"] = len(rows["m1"])
    return out
