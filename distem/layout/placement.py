"""Placement: the column plan of a cell's folder turned into devices at x.

`placement.toml` lists, left to right, one entry a gate column for the n row
and for the p row (an instance name is one finger; `NAME*` is every finger
of NAME; `-` leaves the row empty in that column; `|` between two entries
breaks the diffusion there; `+` before a column widens the gap before it by
one li1 track for the router, diffusion and contact stretching across). From it and the netlist this module decides
each finger's orientation (its source or drain faces the neighbour it shares
a net with), where the diffusion is shared, contacted or broken, the x of
every gate, and the fixed shapes: diffusion, gates, contact stripes with
their li1 straps, the rails. Everything else is the router's.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DistemError
from . import rules as R
from .geometry import Rect, Shape
from .netlist import Device, Netlist

RAILS = {"n": "VGND", "p": "VPWR"}


@dataclass
class Finger:
    dev: Device
    index: int            # finger number of its device
    w: int                # nm
    col: int
    left: str = ""        # net of the diffusion left of the gate
    right: str = ""
    x: int = 0            # gate centre
    break_before: bool = False

    @property
    def row(self) -> str:
        return self.dev.row

    @property
    def label(self) -> str:
        return self.dev.name if self.dev.m == 1 and self.index == 0 else f"{self.dev.name}.{self.index}"


@dataclass(frozen=True)
class Terminal:
    net: str
    layer: str            # "li" (contact strap, rail) or "gatepoly" (a gate)
    rect: Rect
    what: str


@dataclass
class Placement:
    cell: str
    width: int
    rows: dict[str, list[Finger | None]]         # per row, one entry a column
    columns: int
    shapes: list[Shape] = field(default_factory=list)
    terminals: list[Terminal] = field(default_factory=list)
    col_x: list[int] = field(default_factory=list)
    contact_x: list[int] = field(default_factory=list)
    n_top: int = 0          # highest n diffusion edge
    p_bottom: int = 0       # lowest p diffusion edge

    @property
    def sites(self) -> int:
        return self.width // R.SITE


def read_plan(path: Path) -> dict[str, list[str]]:
    """The raw column plan; a fault names the file."""
    if not path.is_file():
        raise DistemError(f"{path}: placement file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise DistemError(f"{path}: malformed placement: {exc}") from None
    out = {}
    for row in ("n", "p"):
        v = data.get(row)
        if not isinstance(v, list) or not all(isinstance(x, str) for x in v) or not v:
            raise DistemError(f"{path}: '{row}' must be a list of instance names, '-' or '|'")
        out[row] = v
    unknown = sorted(set(data) - {"n", "p", "route"})
    if unknown:
        raise DistemError(f"{path}: unknown key(s) {', '.join(unknown)}")
    route = data.get("route", {})
    if not isinstance(route, dict):
        raise DistemError(f"{path}: [route] must be a table")
    out["route"] = route
    return out


def _expand(row: str, tokens: list[str], nl: Netlist) -> tuple[list[Finger | None], dict[int, int]]:
    """Tokens -> one entry a column (None = empty), fingers numbered per device,
    and the routing spacers ("+") standing before each column."""
    out: list[Finger | None] = []
    spacers: dict[int, int] = {}
    brk = False
    count: dict[str, int] = {}
    listed: dict[str, int] = {}
    for t in tokens:
        if t == "|":
            brk = True
            continue
        if t == "+":
            spacers[len(out)] = spacers.get(len(out), 0) + 1
            continue
        if t == "-":
            out.append(None)
            brk = False
            continue
        star = t.endswith("*")
        name = t[:-1] if star else t
        dev = nl.device(name)
        if dev.row != row:
            raise DistemError(f"{nl.cell}: placement puts {name} ({dev.model}) in the {row} row")
        band = R.N_W_MAX if row == "n" else R.P_W_MAX
        k = dev.m
        if star:
            if dev.m == 1 and dev.w > band:
                k = math.ceil(dev.w / band)
            n_new = k
        else:
            n_new = 1
        listed[name] = listed.get(name, 0) + n_new
        for _ in range(n_new):
            f = Finger(dev, count.get(name, 0), dev.w, len(out), break_before=brk)
            count[name] = count.get(name, 0) + 1
            out.append(f)
            brk = False
    # Each device appears as m fingers of W, or (m = 1) as k fingers of W / k.
    for name, k in listed.items():
        dev = nl.device(name)
        if k == dev.m:
            continue
        if dev.m == 1:
            if dev.w % (k * R.GRID):
                raise DistemError(f"{nl.cell}: {name} W = {dev.w / 1000} um ({dev.w_param or 'literal'}) "
                                  f"cannot be cut into {k} fingers on the {R.GRID} nm grid")
            for f in out:
                if f is not None and f.dev.name == name:
                    f.w = dev.w // k
        else:
            raise DistemError(f"{nl.cell}: placement lists {name} {k} time(s); it has m = {dev.m} fingers")
    if any(c >= len(out) for c in spacers):
        raise DistemError(f"{nl.cell}: placement ends the {row} row with a spacer '+': it stands before a column")
    return out, spacers


def _check_widths(rows, nl: Netlist):
    for row, fingers in rows.items():
        band = R.N_W_MAX if row == "n" else R.P_W_MAX
        for f in fingers:
            if f is None:
                continue
            what = f"{f.dev.name} W = {f.w / 1000} um" + (f" (point key '{f.dev.w_param}')" if f.dev.w_param else "")
            if f.w > band:
                raise DistemError(f"{nl.cell}: {what} exceeds the {row} row's {band / 1000} um band: "
                                  f"give it fingers (m, or NAME* in the placement)")
            if f.w < R.W_MIN:
                raise DistemError(f"{nl.cell}: {what} is narrower than a contact needs ({R.W_MIN / 1000} um)")


def _usage(nl: Netlist, ports: tuple[str, ...]) -> dict[str, int]:
    """How many device terminals, gates included, and ports each net has."""
    use: dict[str, int] = {}
    for d in nl.devices:
        for n in (d.d, d.s):
            use[n] = use.get(n, 0) + d.m
        use[d.g] = use.get(d.g, 0) + 1
    for p in ports + ("VGND", "VPWR"):
        use[p] = use.get(p, 0) + 1
    return use


def _orient(fingers: list[Finger | None]) -> None:
    """Give each finger left/right nets so neighbours share diffusion where they can."""
    for i, f in enumerate(fingers):
        if f is None:
            continue
        prev = fingers[i - 1] if i > 0 else None
        nxt = fingers[i + 1] if i + 1 < len(fingers) else None
        a, b = f.dev.s, f.dev.d
        if prev is not None and not f.break_before and prev.right in (a, b):
            f.left = prev.right
            f.right = b if prev.right == a else a
            continue
        f.break_before = True
        if nxt is not None and not nxt.break_before and (a in (nxt.dev.s, nxt.dev.d)) and b not in (nxt.dev.s, nxt.dev.d):
            f.left, f.right = b, a
        else:
            f.left, f.right = a, b


def _shares(f: Finger | None, g: Finger | None) -> bool:
    return f is not None and g is not None and not g.break_before and f.right == g.left


def place(nl: Netlist, plan: dict[str, list[str]], ports: tuple[str, ...]) -> Placement:
    expanded = {r: _expand(r, plan[r], nl) for r in ("n", "p")}
    rows = {r: expanded[r][0] for r in expanded}
    spacers = {c: max(expanded[r][1].get(c, 0) for r in expanded)
               for c in set(expanded["n"][1]) | set(expanded["p"][1])}
    ncol = max(len(rows["n"]), len(rows["p"]))
    for r in rows:
        rows[r] += [None] * (ncol - len(rows[r]))
    for c in range(ncol):
        if rows["n"][c] is None and rows["p"][c] is None:
            raise DistemError(f"{nl.cell}: placement column {c} holds no device")
    placed = {f.dev.name: 0 for r in rows.values() for f in r if f is not None}
    missing = [d.name for d in nl.devices if d.name not in placed]
    if missing:
        raise DistemError(f"{nl.cell}: placement leaves out {', '.join(missing)}")
    _check_widths(rows, nl)
    for r in rows.values():
        _orient(r)
    use = _usage(nl, ports)

    def contacted(f: Finger, g: Finger) -> bool:
        # A node shared by exactly these two terminals (and no gate, port or rail)
        # needs no contact: the series node of a stack.
        return use.get(f.right, 0) > 2

    def cut(c: int) -> bool:
        n, p = rows["n"][c], rows["p"][c]
        return n is not None and p is not None and n.dev.g != p.dev.g

    # Gate lengths per column (n and p may differ; both centre on the column's x).
    glen = [max((rows[r][c].dev.l for r in rows if rows[r][c] is not None)) for c in range(ncol)]
    # x of each gate centre, left to right, from the gaps each row needs.
    xs: list[int] = []
    for c in range(ncol):
        need = R.GATE_EDGE_KEEP + glen[c] // 2
        for r in rows:
            f = rows[r][c]
            if f is None:
                continue
            prev_c = next((k for k in range(c - 1, -1, -1) if rows[r][k] is not None), None)
            if prev_c is None:
                need = max(need, R.EDGE_KEEP["diff"] + R.END_GAP + f.dev.l // 2)
                continue
            g = rows[r][prev_c]
            if prev_c == c - 1 and _shares(g, f):
                gap = R.CONTACT_GAP if contacted(g, f) else R.PLAIN_GAP
                if g.w != f.w:
                    gap = max(gap, R.JOG_GAP)
            else:
                gap = 2 * R.END_GAP + R.DIFF_SPACE
            need = max(need, xs[prev_c] + g.dev.l // 2 + gap + f.dev.l // 2)
        if c > 0:
            gap = R.CUT_GAP if cut(c) or cut(c - 1) else R.PLAIN_GAP
            need = max(need, xs[c - 1] + (glen[c - 1] + glen[c]) // 2 + gap)
        if c in spacers:                    # room the plan asks for the router
            need += spacers[c] * R.SPACER
        xs.append(_up(need, 2 * R.GRID if glen[c] // 2 % (2 * R.GRID) == 0 else R.GRID))
    right = 0
    for c in range(ncol):
        right = max(right, xs[c] + glen[c] // 2 + R.GATE_EDGE_KEEP)
    for r in rows:
        last = next((f for f in reversed(rows[r]) if f is not None), None)
        if last is not None:
            right = max(right, xs[last.col] + last.dev.l // 2 + R.END_GAP + R.EDGE_KEEP["diff"])
    sites = math.ceil(right / R.SITE)
    width = sites * R.SITE
    shift = (width - right) // 2 // R.GRID * R.GRID
    xs = [x + shift for x in xs]
    for r in rows:
        for f in rows[r]:
            if f is not None:
                f.x = xs[f.col]
    pl = Placement(nl.cell, width, rows, ncol, col_x=xs)
    _draw(pl, nl, contacted)
    return pl


def _up(v: int, step: int) -> int:
    return -(-v // step) * step


def _y(row: str, w: int) -> tuple[int, int]:
    return (R.N_Y0, R.N_Y0 + w) if row == "n" else (R.P_Y1 - w, R.P_Y1)


def _contact_y(row: str, w: int) -> tuple[int, int]:
    y0, y1 = _y(row, w)
    if row == "n":
        return max(y0 + R.DIFF_ENC_1D, R.N_CONTACT_BOTTOM_MIN), min(y1 - R.DIFF_ENC_1D, R.N_CONTACT_TOP)
    return max(y0 + R.DIFF_ENC_1D, R.P_CONTACT_BOTTOM), min(y1 - R.DIFF_ENC_1D, R.P_CONTACT_TOP_MAX)


def _draw(pl: Placement, nl: Netlist, contacted) -> None:
    S, T = pl.shapes, pl.terminals
    W, H = pl.width, R.ROW_H
    # li1 rails (the met1 rails, mcons and wells are the frame's).
    li = R.LI_RAIL_HALF
    for net, y in (("VGND", 0), ("VPWR", H)):
        r = Rect(0, y - li, W, y + li)
        S.append(Shape("li", r, net, "locali", f"{net} rail"))
        T.append(Terminal(net, "li", r, f"{net} rail"))
    contacts_x: set[int] = set()

    def contact(row: str, x: int, widths: list[int], net: str, what: str):
        y0, y1 = _contact_y(row, min(widths))
        if y1 - y0 < R.LICON:
            raise DistemError(f"{nl.cell}: no room for a contact at {what}: "
                              f"width {min(widths) / 1000} um leaves {max(0, y1 - y0) / 1000} um")
        c = Rect(x - R.LICON // 2, y0, x + R.LICON // 2, y1)
        S.append(Shape("dcon", c, net, "ndc" if row == "n" else "pdc", what))
        strap = Rect(c.x0, c.y0 - R.LI_ENC_1D, c.x1, c.y1 + R.LI_ENC_1D)
        S.append(Shape("li", strap, net, "locali", what))
        T.append(Terminal(net, "li", strap, what))
        contacts_x.add(x)

    for row, fingers in pl.rows.items():
        for i, f in enumerate(fingers):
            if f is None:
                continue
            y0, y1 = _y(row, f.w)
            xl, xr = f.x - f.dev.l // 2, f.x + f.dev.l // 2
            prev = fingers[i - 1] if i > 0 else None
            nxt = fingers[i + 1] if i + 1 < len(fingers) else None
            if _shares(prev, f):
                pxr = prev.x + prev.dev.l // 2
                # equal widths meet half way; a wider finger runs poly.7 past its own
                # gate and the narrower one reaches under it (see rules.JOG_GAP)
                left = {0: (pxr + xl) // 2 // R.GRID * R.GRID, 1: pxr, -1: xl - R.DIFF_EXT}[
                    (prev.w > f.w) - (prev.w < f.w)]
            else:
                left = xl - R.END_GAP
                contact(row, xl - R.CONTACT_HALF, [f.w], f.left, f"{f.label} {f.left} end")
            if _shares(f, nxt):
                nxl = nxt.x - nxt.dev.l // 2
                right = {0: (xr + nxl) // 2 // R.GRID * R.GRID, 1: xr + R.DIFF_EXT, -1: nxl}[
                    (f.w > nxt.w) - (f.w < nxt.w)]
                if contacted(f, nxt):
                    contact(row, (xr + nxl) // 2 // R.GRID * R.GRID, [f.w, nxt.w], f.right,
                            f"{f.label}/{nxt.label} {f.right}")
            else:
                right = xr + R.END_GAP
                contact(row, xr + R.CONTACT_HALF, [f.w], f.right, f"{f.label} {f.right} end")
            S.append(Shape(row + "diff", Rect(left, y0, right, y1), None, row + "diff",
                           f"{f.label} diffusion"))
            S.append(Shape("gate", Rect(xl, y0, xr, y1), f.dev.g, f.dev.magic, f"{f.label} gate"))
    pl.contact_x = sorted(contacts_x)
    pl.n_top = max((R.N_Y0 + f.w for f in pl.rows["n"] if f is not None), default=R.N_Y0)
    pl.p_bottom = min((R.P_Y1 - f.w for f in pl.rows["p"] if f is not None), default=R.P_Y1)
    _gate_poly(pl, nl)


def _gate_poly(pl: Placement, nl: Netlist) -> None:
    """Each column's gate poly: one strip when the n and p gates carry one net,
    else a stub from each diffusion into the middle band, cut between them."""
    step = R.Y_STEP
    half_node = R.POLY_W // 2
    for c in range(pl.columns):
        n, p = pl.rows["n"][c], pl.rows["p"][c]
        x = pl.col_x[c]
        stubs = []
        if n is not None:
            y1 = R.N_Y0 + n.w
            # first router node whose poly square keeps poly.4 from the diffusion
            top = _up(y1 + R.POLY_DIFF + half_node, step)
            stubs.append((n, Rect(x - n.dev.l // 2, R.N_Y0 - R.POLY_EXT, x + n.dev.l // 2, top + half_node)))
        if p is not None:
            y0 = R.P_Y1 - p.w
            bot = (y0 - R.POLY_DIFF - half_node) // step * step
            stubs.append((p, Rect(x - p.dev.l // 2, bot - half_node, x + p.dev.l // 2, R.P_Y1 + R.POLY_EXT)))
        if n is not None and p is not None and n.dev.g == p.dev.g:
            (fn, rn), (fp, rp) = stubs
            mid = (rn.y1 + rp.y0) // 2 // R.GRID * R.GRID
            rn = Rect(rn.x0, rn.y0, rn.x1, max(rn.y1, mid + R.GRID * 2))
            rp = Rect(rp.x0, min(rp.y0, mid), rp.x1, rp.y1)
            stubs = [(fn, rn), (fp, rp)]
        elif n is not None and p is not None:
            gap = stubs[1][1].y0 - stubs[0][1].y1
            band = (R.P_Y1 - p.w) - (R.N_Y0 + n.w)
            if band < R.CUT_BAND:
                raise DistemError(
                    f"{nl.cell}: column {c} cuts the gate between {n.label} ({n.dev.g}, W {n.w / 1000} um"
                    f"{', ' + n.dev.w_param if n.dev.w_param else ''}) and {p.label} ({p.dev.g}, W {p.w / 1000} um"
                    f"{', ' + p.dev.w_param if p.dev.w_param else ''}): the middle band is {band / 1000} um, "
                    f"two stacked poly contacts need {R.CUT_BAND / 1000} um")
            if gap < R.POLY_SPACE:
                raise DistemError(
                    f"{nl.cell}: column {c} cuts the gate between {n.label} ({n.dev.g}, W {n.w / 1000} um"
                    f"{', ' + n.dev.w_param if n.dev.w_param else ''}) and {p.label} ({p.dev.g}, W {p.w / 1000} um"
                    f"{', ' + p.dev.w_param if p.dev.w_param else ''}): the middle band leaves "
                    f"{gap / 1000} um between the stubs, poly.2 asks {R.POLY_SPACE / 1000}")
        for f, r in stubs:
            pl.shapes.append(Shape("gatepoly", r, f.dev.g, "poly", f"{f.label} gate poly"))
            pl.terminals.append(Terminal(f.dev.g, "gatepoly", r, f"{f.label} gate"))
