"""Routing inside the cell: a maze router on poly, li1 and met1 over a grid.

The grid's x are the cell's gate and contact columns and the sky130hd li1
track x; its y are every half li1 track (85 nm). A wire is a rectangle of the
layer's minimum width centred on grid lines; a via (mcon li1-met1, poly
contact poly-li1) draws its cut and the pads the rules ask around it.

Legality is kept in one blocking map a probe (a wire square, a segment, a via
pad or cut) and grid node: which net's shapes forbid it (any net, or every
net but one). Each shape added, fixed or routed, updates the maps around it,
so every move of the search is one look-up, and no move can draw a shape
closer to another net than the rules of distem.layout.rules allow. After a
net is routed, gaps between its own shapes narrower than the spacing rule
(notches) are filled, or the net fails.

Nets are routed one at a time, each tree grown terminal by terminal with A*
(sources: all of the tree; targets: every node of the terminals still open);
a port net then reaches a point of the hd li1 track grid whose met1 pad room
is free. A net that fails moves to the front and routing starts again, a
bounded number of times; then the generator refuses, naming the net.
"""
from __future__ import annotations

import bisect
import heapq
from dataclasses import dataclass, field

from ..errors import DistemError
from . import rules as R
from .geometry import Rect, Shape, centred, covered, gap_region
from .placement import Placement, Terminal

LAYERS = ("poly", "li", "m1")
WIRE = {"poly": R.POLY_W, "li": R.LI_W, "m1": R.M1_W}
MAGIC = {"poly": "poly", "li": "locali", "m1": "metal1"}
# Cost per nm of wire, and per via: poly is resistive and blocks gates, so it
# is used for short hops only; met1 costs a little more than li1 so that the
# block router keeps as much met1 as possible.
COST = {"poly": 4, "li": 1, "m1": 2}
VIA_COST = 600
BEND_COST = 60
MAX_EXPANSIONS = 400_000         # per search: a limit by count
MAX_ROUNDS = 24                  # rip-up rounds (reorderings) before refusing

FREE, ALL = -1, -2
H, V, VIA, START = 1, 2, 3, 0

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
    return R.SPACING.get((a, b)) or R.SPACING.get((b, a))


@dataclass
class Routed:
    shapes: list[Shape]
    pins: dict[str, Rect]                       # port net -> li1 square on a track point
    stats: dict = field(default_factory=dict)


class Router:
    def __init__(self, pl: Placement, fixed: list[Shape], ports: tuple[str, ...]):
        self.pl = pl
        self.W = pl.width
        xs = set(pl.col_x) | set(pl.contact_x)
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
        self.ports = ports
        self.nets: list[str] = []
        self.shapes: list[Shape] = []
        self.block = {p: [[FREE] * self.ny for _ in range(self.nx)] for p in PROBES}
        self._edges()
        for s in fixed:
            self.add(s)

    # ---------------------------------------------------------------- maps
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

    def _range(self, probe: str, r: Rect, d: int):
        _, kind, (w, h) = PROBES[probe]
        hx, hy = w // 2, h // 2
        i0 = bisect.bisect_left(self.xs, r.x0 - d - hx)
        i1 = bisect.bisect_right(self.xs, r.x1 + d + hx)
        j0 = bisect.bisect_left(self.ys, r.y0 - d - hy)
        j1 = bisect.bisect_right(self.ys, r.y1 + d + hy)
        if kind == "h":
            i0, i1 = max(0, i0 - 1), min(self.nx - 1, i1)
        elif kind == "v":
            j0, j1 = max(0, j0 - 1), min(self.ny - 1, j1)
        return range(i0, i1), range(j0, j1)

    def _mark(self, probe: str, i: int, j: int, v: int):
        cur = self.block[probe][i][j]
        if cur == FREE:
            self.block[probe][i][j] = v
        elif cur != v:
            self.block[probe][i][j] = ALL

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

    def add(self, s: Shape):
        self.shapes.append(s)
        v_net = self.nid(s.net) if s.net is not None else ALL
        for probe, (layer, kind, _) in PROBES.items():
            rule = _rule(layer, s.layer)
            if rule is None:
                continue
            v = v_net if rule.kind == "conductor" else ALL
            ii, jj = self._range(probe, s.rect, rule.space)
            for i in ii:
                if kind == "h" and i >= self.nx - 1:
                    continue
                for j in jj:
                    if kind == "v" and j >= self.ny - 1:
                        continue
                    r = self.rect(probe, i, j)
                    if r.overlaps(s.rect) or r.distance(s.rect) < rule.space:
                        self._mark(probe, i, j, v)

    def free(self, probe: str, i: int, j: int, n: int) -> bool:
        b = self.block[probe][i][j]
        return b == FREE or b == n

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
    def _pc_pads(self, i, j, n) -> tuple[str, str] | None:
        """The poly and li1 pads a poly contact at (i, j) can take, or None."""
        if not (self.free("pc", i, j, n) and self.free("poly.n", i, j, n) and self.free("li.n", i, j, n)):
            return None
        poly = next((p for p in ("poly.padv", "poly.padh") if self.free(p, i, j, n)), None)
        li = next((p for p in ("li.padv", "li.padh") if self.free(p, i, j, n)), None)
        return (poly, li) if poly and li else None

    def search(self, n: int, sources: set, targets: set, what: str):
        """Cheapest path (list of states) from any source node to any target node."""
        if sources & targets:
            hit = next(iter(sorted(sources & targets)))
            return [(*hit, START)]
        tx0 = min(self.xs[t[1]] for t in targets)
        tx1 = max(self.xs[t[1]] for t in targets)
        ty0 = min(self.ys[t[2]] for t in targets)
        ty1 = max(self.ys[t[2]] for t in targets)

        def h(i, j):
            x, y = self.xs[i], self.ys[j]
            return max(0, tx0 - x, x - tx1) + max(0, ty0 - y, y - ty1)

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
            if g > best.get(st, 1 << 60):
                continue
            L, i, j, a = st
            if (L, i, j) in targets and a != START:
                path = [st]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1]
            expansions += 1
            if expansions > MAX_EXPANSIONS:
                raise DistemError(f"routing {what}: search limit of {MAX_EXPANSIONS} steps reached")
            layer = LAYERS[L]
            moves = []
            for di, dj, kind in ((1, 0, H), (-1, 0, H), (0, 1, V), (0, -1, V)):
                ni, nj = i + di, j + dj
                if not (0 <= ni < self.nx and 0 <= nj < self.ny):
                    continue
                si, sj = min(i, ni), min(j, nj)
                if not self.free(f"{layer}.{'h' if kind == H else 'v'}", si, sj, n):
                    continue
                if layer == "m1" and a == VIA and not self.free("m1.padh" if kind == H else "m1.padv", i, j, n):
                    continue
                dist = abs(self.xs[ni] - self.xs[i]) + abs(self.ys[nj] - self.ys[j])
                cost = dist * COST[layer] + (BEND_COST if a in (H, V) and a != kind else 0)
                moves.append(((L, ni, nj, kind), cost))
            if a != VIA:
                if layer == "li":
                    if self.free("mcon", i, j, n) and self.free("m1.n", i, j, n):
                        moves.append(((2, i, j, VIA), VIA_COST))
                    if self._pc_pads(i, j, n):
                        moves.append(((0, i, j, VIA), VIA_COST))
                elif layer == "m1" and a in (H, V):
                    if (self.free("mcon", i, j, n) and self.free("li.n", i, j, n)
                            and self.free("m1.padh" if a == H else "m1.padv", i, j, n)):
                        moves.append(((1, i, j, VIA), VIA_COST))
                elif layer == "poly" and self._pc_pads(i, j, n):
                    moves.append(((1, i, j, VIA), VIA_COST))
            for nst, cost in moves:
                ng = g + cost
                if ng < best.get(nst, 1 << 60):
                    best[nst] = ng
                    parent[nst] = st
                    heapq.heappush(heap, (ng + h(nst[1], nst[2]), ng, k, nst))
                    k += 1
        return None

    # ---------------------------------------------------------------- path -> shapes
    def shapes_of(self, path, net: str) -> list[Shape]:
        n = self.nid(net)
        out: list[Shape] = []
        for k in range(1, len(path)):
            L0, i0, j0, _ = path[k - 1]
            L1, i1, j1, a1 = path[k]
            if L0 == L1:
                layer = LAYERS[L0]
                probe = f"{layer}.{'h' if a1 == H else 'v'}"
                r = self.rect(probe, min(i0, i1), min(j0, j1))
                out.append(Shape(layer, r, net, MAGIC[layer], "wire"))
                continue
            lo, hi = sorted((L0, L1))
            if (lo, hi) == (1, 2):          # mcon
                if L1 == 2:                 # going up: the next move sets the pad
                    nxt = path[k + 1][3] if k + 1 < len(path) else H
                else:
                    nxt = path[k - 1][3]
                pad = "m1.padh" if nxt == H else "m1.padv"
                out += [Shape("mcon", self.rect("mcon", i1, j1), net, "viali", "mcon"),
                        Shape("m1", self.rect(pad, i1, j1), net, "metal1", "mcon pad"),
                        Shape("li", self.rect("li.n", i1, j1), net, "locali", "mcon pad")]
            else:                           # poly contact
                ppad, lpad = self._pc_pads(i1, j1, n)
                out += [Shape("poly", self.rect(ppad, i1, j1), net, "poly", "poly contact pad"),
                        Shape("pc", self.rect("pc", i1, j1), net, "pc", "poly contact"),
                        Shape("li", self.rect(lpad, i1, j1), net, "locali", "poly contact pad")]
        return out

    def path_nodes(self, path) -> set:
        return {(L, i, j) for L, i, j, _ in path}

    # ---------------------------------------------------------------- notches
    def fill_notches(self, net: str) -> list[Shape]:
        """Fill each gap narrower than the spacing rule between two shapes of `net`
        on one conducting layer; raise when a fill would come near another net."""
        added: list[Shape] = []
        for _ in range(8):
            found = False
            for layer in ("li", "m1", "poly"):
                group = [s for s in self.shapes if s.net == net and s.magic and
                         (s.layer == layer or (layer == "poly" and s.layer == "gatepoly"))]
                space = _rule(layer, layer).space
                rects = [g.rect for g in group]
                for a_i, a in enumerate(group):
                    for b in group[a_i + 1:]:
                        d = a.rect.distance(b.rect)
                        if d >= space or _touch(a.rect, b.rect):
                            continue
                        if covered(gap_region(a.rect, b.rect), rects):
                            continue
                        fill = _bridge(a.rect, b.rect, WIRE[layer])
                        if fill is None:
                            raise DistemError(f"routing {net}: {layer} shapes {a.why} and {b.why} "
                                              f"{d / 1000:.3f} um apart cannot be merged")
                        s = Shape(layer, fill, net, MAGIC[layer], "notch fill")
                        self._check_against_others(s)
                        self.add(s)
                        added.append(s)
                        found = True
                        break
                    if found:
                        break
                if found:
                    break
            if not found:
                return added
        raise DistemError(f"routing {net}: notches remain after 8 fills")

    def _check_against_others(self, s: Shape):
        for o in self.shapes:
            rule = _rule(s.layer, o.layer)
            if rule is None or o.net == s.net and rule.kind == "conductor":
                continue
            if o.rect.overlaps(s.rect) or o.rect.distance(s.rect) < rule.space:
                raise DistemError(f"routing {s.net}: a notch fill would come "
                                  f"{o.rect.distance(s.rect) / 1000:.3f} um from {o.layer} {o.net} ({o.why})")


def _up(v: int, step: int) -> int:
    return -(-v // step) * step


def _touch(a: Rect, b: Rect) -> bool:
    if a.overlaps(b):
        return True
    dx, dy = a.gap(b)
    if dx or dy:
        return False
    return min(a.x1, b.x1) > max(a.x0, b.x0) or min(a.y1, b.y1) > max(a.y0, b.y0)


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
    span = {n: max(t.rect.x1 for t in by_net[n]) - min(t.rect.x0 for t in by_net[n]) for n in nets}
    rails = [n for n in ("VGND", "VPWR") if n in nets]
    hint = [n for n in (order or []) if n in nets]
    unknown = [n for n in (order or []) if n not in nets]
    if unknown:
        raise DistemError(f"{pl.cell}: [route] order names {', '.join(unknown)}, not a routed net")
    rest = sorted((n for n in nets if n not in rails and n not in hint), key=lambda n: (span[n], n))
    sequence = rails + hint + rest
    failures: list[str] = []
    for _ in range(MAX_ROUNDS):
        try:
            return _route_once(pl, fixed, ports, by_net, sequence)
        except _NetFailed as exc:
            failures.append(f"{exc.net}: {exc.why}")
            if exc.net in rails:
                break
            sequence = rails + [exc.net] + [n for n in sequence if n != exc.net and n not in rails]
    raise DistemError(f"{pl.cell}: cannot route the cell; last failures: " + "; ".join(failures[-4:]))


class _NetFailed(Exception):
    def __init__(self, net: str, why: str):
        super().__init__(f"{net}: {why}")
        self.net, self.why = net, why


def _route_once(pl, fixed, ports, by_net, sequence) -> Routed:
    r = Router(pl, fixed, ports)
    routed: list[Shape] = []
    pins: dict[str, Rect] = {}
    for net in sequence:
        n = r.nid(net)
        terms = by_net[net]
        tree = r.nodes_in(terms[0])
        if not tree:
            raise _NetFailed(net, f"terminal {terms[0].what} holds no grid node")
        open_ = {k: r.nodes_in(t) for k, t in enumerate(terms) if k}
        for k, t in enumerate(terms):
            if k and not open_[k]:
                raise _NetFailed(net, f"terminal {t.what} holds no grid node")
        while open_:
            targets = set().union(*open_.values())
            path = r.search(n, tree, targets, net)
            if path is None:
                left = ", ".join(terms[k].what for k in sorted(open_))
                raise _NetFailed(net, f"no path to {left}")
            new = r.shapes_of(path, net)
            for s in new:
                r.add(s)
            routed += new
            tree |= r.path_nodes(path)
            end = path[-1][:3]
            for k in [k for k, nodes in open_.items() if end in nodes]:
                tree |= open_.pop(k)
        if net in ports:
            pins[net], new = _pin(r, n, net, tree)
            routed += new
        try:
            routed += r.fill_notches(net)
        except DistemError as exc:
            raise _NetFailed(net, str(exc)) from None
    stats = _stats(routed)
    return Routed(routed, pins, stats)


def _pin(r: Router, n: int, net: str, tree: set) -> tuple[Rect, list[Shape]]:
    """Reach a sky130hd li1 track point with room for a block router's mcon."""
    L = LAYERS.index("li")
    ylo, yhi = R.RAIL_M1_HALF + R.M1_SPACE + R.MCON_PAD_LONG // 2, R.ROW_H - R.RAIL_M1_HALF - R.M1_SPACE - R.MCON_PAD_LONG // 2
    targets = set()
    for i, x in enumerate(r.xs):
        if (x - R.PIN_X0) % R.PIN_X_PITCH:
            continue
        for j, y in enumerate(r.ys):
            if (y - R.PIN_Y0) % R.PIN_Y_PITCH or not ylo <= y <= yhi:
                continue
            if r.free("li.n", i, j, n) and r.free("pin", i, j, n):
                targets.add((L, i, j))
    if not targets:
        raise _NetFailed(net, "no free sky130hd li1 track point left for its pin")
    path = r.search(n, tree, targets, f"{net} pin")
    if path is None:
        raise _NetFailed(net, "no path to a free sky130hd li1 track point")
    new = r.shapes_of(path, net)
    for s in new:
        r.add(s)
    _, i, j, _ = path[-1]
    tree |= r.path_nodes(path)
    square = r.rect("li.n", i, j)
    # Reserve the block router's met1 pad room: our own met1 keeps met1.2 from it.
    r.add(Shape("m1", r.rect("pin", i, j), net, "", "pin met1 room"))
    return square, new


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
