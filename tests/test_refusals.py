"""Every refusal of the row generator (distem.layout) has a case only it
catches, in words only it uses (specification, "Guards that cannot weaken
unseen").

Two parts:

* build's own checks (distem.layout.refuse): each planted fault, on a few
  hand-drawn rectangles, is refused in that check's words; with that one check
  replaced by a no-op, nothing else refuses it. A check removed or weakened is
  then seen, never covered up by another check refusing the same damage.

* every `raise` in distem/layout/: a table gives each one a planted case.
  The case is refused in the words of that raise and of no other (a reader
  can tell which check refused); with that one raise removed from its
  function (the function's code swapped for a copy compiled without it), the
  case is no longer refused in those words. A raise added without a case
  fails the table test.

Kit-free and fast: the committed netlists of tests/cases/layout, no Magic.
"""
from __future__ import annotations

import ast
import importlib
import re
import types
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import pytest

import distem.layout as L
from distem import cells
from distem.layout import frame, netlist, placement, refuse, routing, template
from distem.layout import rules as R
from distem.layout.geometry import Rect, Shape, centred

CASES = Path(__file__).parent / "cases"
LAYOUT_DIR = Path(L.__file__).parent
REGISTRY = cells.registry()


def li(x0, y0, x1, y1, net):
    return Shape("li", Rect(x0, y0, x1, y1), net, "locali", f"{net} planted")


# ---- build's checks: one planted fault each, on shapes that break nothing else

# Each li1 rectangle is 0.17 um wide (li.1) and 0.085 um2 or more (li.6 asks 0.0561).
PLANTED = {
    # two nets' li1 overlapping: one conductor
    "short": [li(0, 0, 170, 500, "A"), li(100, 0, 270, 500, "B")],
    # a net in two pieces, far apart
    "open_net": [li(0, 0, 170, 500, "A"), li(1000, 0, 1170, 500, "A")],
    # two nets 0.165 um apart (li.3 asks 0.17)
    "spacing": [li(0, 0, 170, 500, "A"), li(335, 0, 505, 500, "B")],
    # a U of one net: the slot between its arms is 0.13 um wide (li.3)
    "notch": [li(0, 0, 170, 500, "A"), li(300, 0, 470, 500, "A"), li(0, 0, 470, 170, "A")],
    # one li1 pad of 0.17 x 0.325 um: 0.05525 um2 < li.6's 0.0561
    "min_area": [li(0, 0, 170, 325, "A")],
}
WORDS = {
    "short": "x: refusing to draw a short between A and B",
    "open_net": "x: refusing to draw an open net, in several pieces: A",
    "spacing": "x: refusing to draw, 1 spacing fault(s) between shapes: space 0.165 um < 0.170 um (li.3)",
    "notch": "x: refusing to draw, 1 notch(es) inside a net: notch 0.130 um < 0.170 um (li.3)",
    "min_area": "x: refusing to draw, 1 piece(s) under the minimum area: li piece of A",
}
DRAWN_CHECKS = list(PLANTED)
PREFIX = {"short": "x: refusing to draw a short between A and B",
          "spacing": "x: refusing to draw, 1 spacing fault(s) between shapes: space 0.000 um < 0.170 um (li.3)"}


def refusal(fn: Callable[[], object]) -> str | None:
    """The message `fn` refuses with, None when it accepts."""
    try:
        fn()
    except Exception as exc:        # noqa: BLE001 - a removed guard may fail in any way
        return str(exc)
    return None


@pytest.mark.parametrize("check", DRAWN_CHECKS)
def test_planted_fault_is_refused_by_its_own_check(check):
    got = refusal(lambda: refuse.drawn("x", PLANTED[check]))
    assert got is not None and got.startswith(WORDS[check]), got


@pytest.mark.parametrize("check", DRAWN_CHECKS)
def test_planted_fault_passes_when_its_check_is_gone(check, monkeypatch):
    """No other check of build refuses the fault: with its own check a no-op,
    the planted shapes pass every check."""
    monkeypatch.setattr(refuse, check, lambda name, shapes: None)
    assert refusal(lambda: refuse.drawn("x", PLANTED[check])) is None


@pytest.mark.parametrize("check", DRAWN_CHECKS)
def test_each_check_passes_the_other_checks_faults(check):
    """Each check, called alone, refuses its own planted fault only."""
    for fault, shapes in PLANTED.items():
        got = refusal(lambda: getattr(refuse, check)("x", shapes))
        if fault == check:
            assert got is not None and got.startswith(WORDS[check]), got
        else:
            assert got is None, (check, fault, got)


@pytest.mark.parametrize("shapes, refused_by", [
    # abutting along an edge of positive length: one conductor, a short
    ([li(0, 0, 170, 500, "A"), li(170, 0, 340, 500, "B")], "short"),
    # meeting at a corner only: not joined, a spacing fault of 0 um
    ([li(0, 0, 170, 500, "A"), li(170, 500, 340, 1000, "B")], "spacing"),
    # an mcon of A standing on B's li1: a short through a cut, no spacing rule sees it
    ([li(0, 0, 170, 500, "B"), Shape("mcon", Rect(0, 0, 170, 170), "A", "viali", "A planted")], "short"),
    # at li.3 exactly: clean
    ([li(0, 0, 170, 500, "A"), li(340, 0, 510, 500, "B")], None),
    # the U's slot at li.3 exactly: clean
    ([li(0, 0, 170, 500, "A"), li(340, 0, 510, 500, "A"), li(0, 0, 510, 170, "A")], None),
    # li.6 exactly: clean
    ([li(0, 0, 170, 330, "A")], None),
])
def test_each_side_of_the_short_and_spacing_limit(shapes, refused_by):
    got = refusal(lambda: refuse.drawn("x", shapes))
    if refused_by is None:
        assert got is None, got
    else:
        assert got is not None and got.startswith(PREFIX[refused_by]), got


PLACEMENT_PLANTED = {"placement_short": PLANTED["short"], "placement_rules": PLANTED["spacing"]}
PLACEMENT_WORDS = {"placement_short": "x: the placement itself joins nets into one conductor: A and B",
                   "placement_rules": "x: the placement itself breaks a rule: space 0.165 um < 0.170 um (li.3)"}


@pytest.mark.parametrize("check", list(PLACEMENT_PLANTED))
def test_placement_fault_is_refused_by_its_own_check_alone(check, monkeypatch):
    got = refusal(lambda: refuse.placement("x", PLACEMENT_PLANTED[check]))
    assert got is not None and got.startswith(PLACEMENT_WORDS[check]), got
    monkeypatch.setattr(refuse, check, lambda name, shapes: None)
    assert refusal(lambda: refuse.placement("x", PLACEMENT_PLANTED[check])) is None


def _inv_2_text() -> str:
    return (CASES / "layout" / "distem__inv_2.spice").read_text()


def _shorting(pl, fixed, ports, order=None):
    """The router's own route, then li1 from A's pin to Y's (the forced_short drill's damage)."""
    r = routing.route(pl, fixed, ports, order)
    r.shapes.append(Shape("li", r.pins["A"].hull(r.pins["Y"]), "A", "locali", "short"))
    return r


def test_build_refuses_a_routed_short_by_the_short_check(monkeypatch):
    """build runs refuse.drawn on what the router drew: the drill's short is
    refused in the short check's words; with that check gone it is not refused
    as a short by any other (the spacing check sees only where the pasted li1
    comes near, without touching, another net's li1)."""
    c = REGISTRY["inv_2"]

    def run():
        return L.build(c.name, _inv_2_text(), c.placement, c.inputs, c.outputs, route=_shorting)
    got = refusal(run)
    # the li1 from pin to pin crosses VGND's li1 too
    assert got == f"{c.name}: refusing to draw a short between A and VGND and Y", got
    monkeypatch.setattr(refuse, "short", lambda name, shapes: None)
    got = refusal(run)
    assert got is not None and got.startswith(f"{c.name}: refusing to draw, 1 spacing fault(s)"), got
    assert "li A [short]" in got                      # the pasted li1, near Y's wire


def test_build_refuses_a_placement_fault_before_routing(monkeypatch):
    """A placement whose li1 strap comes 0.165 um from another net's is refused
    in the placement's words, and the router is never asked."""
    c = REGISTRY["inv_2"]
    real = placement.place

    def place(nl, plan, ports):
        pl = real(nl, plan, ports)
        strap = next(s for s in pl.shapes if s.layer == "li" and s.net == "Y")
        pl.shapes.append(li(strap.rect.x1 + 165, strap.rect.y0, strap.rect.x1 + 335, strap.rect.y1, "VGND"))
        return pl
    monkeypatch.setattr(placement, "place", place)
    asked = []

    def router(*args):
        asked.append(1)
        return routing.route(*args)
    got = refusal(lambda: L.build(c.name, _inv_2_text(), c.placement, c.inputs, c.outputs, route=router))
    assert got is not None and got.startswith(f"{c.name}: the placement itself breaks a rule: space 0.165 um"), got
    assert asked == []


# ---- every raise in distem/layout: a planted case each, caught by it alone

@dataclass
class Ctx:
    monkeypatch: pytest.MonkeyPatch
    tmp: Path


def _netlist(text: str | None = None, cell: str = "distem__inv_2"):
    return netlist.parse(_inv_2_text() if text is None else text, cell)


def _edit(old: str, new: str, count: int = 1) -> str:
    text = _inv_2_text()
    assert old in text, old
    return text.replace(old, new, count)


def _plan(ctx: Ctx, plan: str) -> dict:
    f = ctx.tmp / "placement.toml"
    f.write_text(plan)
    return placement.read_plan(f)


def _place(ctx: Ctx, plan: str = 'n = ["MN*"]\np = ["MP*"]\n', text: str | None = None):
    c = REGISTRY["inv_2"]
    return placement.place(_netlist(text), _plan(ctx, plan), c.pins)


def _latch(wp: float):
    c = cells.load_cell(CASES / "cells" / "proof_latch")
    text = (CASES / "layout" / f"{c.name}.spice").read_text()
    text = re.sub(r"(?<=\s)WP=\S+", f"WP={wp}", text, count=1)
    return c, netlist.parse(text, c.name)


def _place_latch(wp: float):
    c, nl = _latch(wp)
    return placement.place(nl, placement.read_plan(c.placement), c.pins)


def _routable(key: str = "inv_2"):
    c = cells.load_cell(CASES / "cells" / key) if key.startswith("proof") else REGISTRY[key]
    nl = netlist.parse((CASES / "layout" / f"{c.name}.spice").read_text(), c.name)
    pl = placement.place(nl, placement.read_plan(c.placement), c.pins)
    return c, pl, pl.shapes + frame.frame(pl.width).conducting


def _wall(pl) -> list[Shape]:
    """A foreign net across the middle band on every layer: no net crosses it."""
    return [Shape(layer, Rect(0, 1300, pl.width, 1400), "WALL", "", "wall") for layer in ("li", "m1", "poly")]


def _route_with_wall(ctx):
    c, pl, fixed = _routable()
    routing.route(pl, fixed + _wall(pl), ())


def _route_tiny_terminal(ctx):
    c, pl, fixed = _routable()
    pl.terminals.append(placement.Terminal("A", "li", Rect(700, 1300, 800, 1400), "a 0.1 um square"))
    routing.route(pl, fixed, ())


def _route_under_a_met1_sheet(ctx):
    """Another net's met1 over the whole middle of the cell: no track point
    keeps met1.2 from a block router's mcon pad."""
    c, pl, fixed = _routable()
    sheet = Shape("m1", Rect(0, 400, pl.width, 2320), "SHEET", "", "sheet")
    routing.route(pl, fixed + [sheet], c.inputs + c.outputs)


def _route_in_one_pass(ctx):
    """The latch's nets still conflict after the first negotiation pass."""
    ctx.monkeypatch.setattr(routing, "MAX_PASSES", 1)
    c, pl, fixed = _routable("proof_latch")
    routing.route(pl, fixed, c.inputs + c.outputs)


def _route_with_few_steps(ctx):
    ctx.monkeypatch.setattr(routing, "MAX_EXPANSIONS", 5)
    c, pl, fixed = _routable()
    routing.route(pl, fixed, c.inputs + c.outputs)


def _paint_unknown_type(ctx):
    c = REGISTRY["inv_2"]
    lay = L.build(c.name, _inv_2_text(), c.placement, c.inputs, c.outputs)
    lay.shapes.append(Shape("li", Rect(0, 0, 170, 500), "A", "nokit", "a type the template does not paint"))
    template.paint_groups(lay)


def _thin_finger_without_the_width_check(ctx):
    """W 0.25 um leaves no contact room; the width check (which names the point
    key first) set aside, the contact's own guard must still refuse."""
    ctx.monkeypatch.setattr(placement, "_check_widths", lambda rows, nl: None)
    _place(ctx, text=_edit("WN=0.5 ", "WN=0.25 "))


def _stubs_too_close_without_the_band_rule(ctx):
    """With the cut-band rule number set aside, a latch whose p gate is 0.9 um
    wide leaves its two gate stubs 0.19 um apart: poly.2's own guard refuses."""
    ctx.monkeypatch.setattr(R, "CUT_BAND", 0)
    _place_latch(0.9)


def _build_with_pin(ctx):
    c = REGISTRY["inv_2"]
    L.build(c.name, _inv_2_text(), c.placement, c.inputs, ("Z",))


def _npc_fill_near_contact(ctx):
    rise = Rect(75, R.NPC_Y0 + 100, 445, R.NPC_Y1 + 5)
    near = Rect(0, R.NPC_Y1 + 5 + R.NPC_DCON - 5, 170, R.NPC_Y1 + 5 + R.NPC_DCON + 165)
    frame.npc_edge_fills([rise], 1380, [near])


@dataclass(frozen=True)
class Site:
    module: str          # file stem in distem/layout
    function: str        # qualified name of the function holding the raise
    text: str            # a piece of the raise's message text that tells it apart
    case: Callable[[Ctx], object]


SITES = [
    # netlist: the schematic's transistors
    Site("netlist", "Netlist.device", "no device", lambda ctx: _netlist().device("MX")),
    Site("netlist", "_size", "neither a number", lambda ctx: _netlist(_edit("W=WN", "W=WQ"))),
    Site("netlist", "_size", "nm grid", lambda ctx: _netlist(_edit("WN=0.5 ", "WN=0.502 "))),
    Site("netlist", "parse", "netlist has no", lambda ctx: _netlist(cell="nope")),
    Site("netlist", "parse", "not a transistor",
         lambda ctx: _netlist(_edit("XMP ", "R1 Y VGND 1k\nXMP "))),
    Site("netlist", "parse", "the generator draws",
         lambda ctx: _netlist(_edit("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_g5v0d10v5"))),
    Site("netlist", "parse", "has bulk", lambda ctx: _netlist(_edit("VGND VNB sky130", "VGND VPB sky130"))),
    Site("netlist", "parse", "has no {}=", lambda ctx: _netlist(_edit(" W=WN", ""))),
    Site("netlist", "parse", "nf=", lambda ctx: _netlist(_edit("W=WN nf=1", "W=WN nf=2"))),
    Site("netlist", "parse", "not a whole number", lambda ctx: _netlist(_edit("W=WN nf=1 m=NF", "W=WN nf=1 m=1.5"))),
    Site("netlist", "parse", "one finger at least", lambda ctx: _netlist(_edit("W=WN nf=1 m=NF", "W=WN nf=1 m=0"))),
    Site("netlist", "parse", "has no .ends", lambda ctx: _netlist(_edit(".ends", ""))),
    Site("netlist", "parse", "no transistors",
         lambda ctx: _netlist("\n".join(ln for ln in _inv_2_text().splitlines() if not ln.startswith("X")))),
    Site("netlist", "parse", "names repeat", lambda ctx: _netlist(_edit("XMN ", "XMP "))),
    # placement: the column plan
    Site("placement", "read_plan", "is missing", lambda ctx: placement.read_plan(ctx.tmp / "none.toml")),
    Site("placement", "read_plan", "malformed", lambda ctx: _plan(ctx, "n = [\n")),
    Site("placement", "read_plan", "must be a list", lambda ctx: _plan(ctx, 'n = "MN"\np = ["MP*"]\n')),
    Site("placement", "read_plan", "unknown key", lambda ctx: _plan(ctx, 'n = ["MN*"]\np = ["MP*"]\nwidth = 3\n')),
    Site("placement", "read_plan", "must be a table", lambda ctx: _plan(ctx, 'route = 3\nn = ["MN*"]\np = ["MP*"]\n')),
    Site("placement", "_expand", "placement puts", lambda ctx: _place(ctx, 'n = ["MP*"]\np = ["MN*"]\n')),
    Site("placement", "_expand", "cannot be cut",
         lambda ctx: _place(ctx, 'n = ["MN", "MN"]\np = ["MP*"]\n',
                            _edit("WN=0.5 WP=1 NF=2", "WN=0.505 WP=1 NF=1"))),
    Site("placement", "_expand", "time(s)", lambda ctx: _place(ctx, 'n = ["MN", "MN", "MN"]\np = ["MP*"]\n')),
    Site("placement", "_expand", "spacer", lambda ctx: _place(ctx, 'n = ["MN*", "+"]\np = ["MP*"]\n')),
    Site("placement", "_check_widths", "band", lambda ctx: _place(ctx, text=_edit("WN=0.5 ", "WN=0.6 "))),
    Site("placement", "_check_widths", "narrower", lambda ctx: _place(ctx, text=_edit("WN=0.5 ", "WN=0.285 "))),
    Site("placement", "place", "holds no device", lambda ctx: _place(ctx, 'n = ["MN*", "-"]\np = ["MP*", "-"]\n')),
    Site("placement", "place", "leaves out", lambda ctx: _place(ctx, 'n = ["MN*"]\np = ["-"]\n')),
    Site("placement", "_draw.contact", "no room for a contact", _thin_finger_without_the_width_check),
    Site("placement", "_gate_poly", "contacts need", lambda ctx: _place_latch(0.625)),
    Site("placement", "_gate_poly", "poly.2 asks", _stubs_too_close_without_the_band_rule),
    # geometry and frame
    Site("geometry", "Rect.__post_init__", "off the", lambda ctx: Rect(0, 0, 3, 5)),
    Site("geometry", "Rect.__post_init__", "empty rectangle", lambda ctx: Rect(0, 0, 0, 5)),
    Site("geometry", "centred", "cannot be centred", lambda ctx: centred(0, 0, 15, 20)),
    Site("frame", "npc_edge_fills", "licon.4", _npc_fill_near_contact),
    # routing
    Site("routing", "Router.search", "search limit", _route_with_few_steps),
    Site("routing", "Router._connect", "no path to", _route_with_wall),
    Site("routing", "Router.route_net", "holds no grid node", _route_tiny_terminal),
    Site("routing", "Router.route_net", "track point is free", _route_under_a_met1_sheet),
    Site("routing", "route", "touches no contact", lambda ctx: routing.route(*_routable()[1:], ("NOPE",))),
    Site("routing", "route", "order names", lambda ctx: routing.route(*_routable()[1:], (), ["NOPE"])),
    Site("routing", "route", "cannot route the cell; ", _route_with_wall),
    Site("routing", "route", "negotiation passes", _route_in_one_pass),
    # template
    Site("template", "paint_groups", "no paint order", _paint_unknown_type),
    # build and its checks
    Site("__init__", "build", "not on the schematic", _build_with_pin),
    Site("refuse", "placement_short", "one conductor", lambda ctx: refuse.placement("x", PLANTED["short"])),
    Site("refuse", "placement_rules", "breaks a rule", lambda ctx: refuse.placement("x", PLANTED["spacing"])),
    Site("refuse", "short", "a short between", lambda ctx: refuse.drawn("x", PLANTED["short"])),
    Site("refuse", "open_net", "open net", lambda ctx: refuse.drawn("x", PLANTED["open_net"])),
    Site("refuse", "spacing", "spacing fault", lambda ctx: refuse.drawn("x", PLANTED["spacing"])),
    Site("refuse", "notch", "notch(es)", lambda ctx: refuse.drawn("x", PLANTED["notch"])),
    Site("refuse", "min_area", "minimum area", lambda ctx: refuse.drawn("x", PLANTED["min_area"])),
]
SITE_IDS = [f"{s.module}.{s.function}:{s.text}" for s in SITES]
# A raise that passes a lower refusal's words on (routing.route names the cell
# and quotes the net's own refusal): its words stand beside that refusal's.
WRAPPER = ("routing", "route", "cannot route the cell; ")


# ---- the raises, read from the source

@dataclass(frozen=True)
class Raise:
    path: Path
    function: str        # qualified name of the enclosing def
    lineno: int
    col: int
    kind: str            # the exception raised
    text: str            # the message's literal text, formatted parts as {}
    pattern: str         # a regular expression the whole message matches


def _message(exc: ast.expr) -> ast.expr | None:
    if isinstance(exc, ast.Call) and exc.args:
        name = exc.func.id if isinstance(exc.func, ast.Name) else ""
        return exc.args[1] if name == "_NetFailed" else exc.args[0]
    return None


def _pieces(node: ast.expr) -> list[str | None]:
    """Literal text of a message, None for each part computed at run time."""
    if isinstance(node, ast.Constant) and isinstance(node.value, str):
        return [node.value]
    if isinstance(node, ast.JoinedStr):
        return [v.value if isinstance(v, ast.Constant) else None for v in node.values]
    if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Add):
        return _pieces(node.left) + _pieces(node.right)
    return [None]


def raises() -> list[Raise]:
    out = []
    for path in sorted(LAYOUT_DIR.glob("*.py")):
        tree = ast.parse(path.read_text())

        def visit(node, names):
            for child in ast.iter_child_nodes(node):
                if isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
                    visit(child, names + [child.name])
                    continue
                if isinstance(child, ast.Raise):
                    msg = _message(child.exc) if child.exc is not None else None
                    pieces = _pieces(msg) if msg is not None else [None]
                    kind = ast.unparse(child.exc.func) if isinstance(child.exc, ast.Call) else ""
                    if kind == "_NetFailed":
                        pieces = [None, ": "] + pieces        # "<net>: <why>", quoted by route()
                    text = "".join("{}" if p is None else p for p in pieces)
                    pattern = "".join(".*" if p is None else re.escape(p) for p in pieces)
                    pattern = re.sub(r"(\.\*)+", ".*", pattern)
                    out.append(Raise(path, ".".join(names), child.lineno, child.col_offset, kind, text, pattern))
                visit(child, names)
        visit(tree, [])
    return out


RAISES = raises()


def _site_raise(site: Site) -> Raise:
    found = [r for r in RAISES if r.path.stem == site.module and r.function == site.function and site.text in r.text]
    assert len(found) == 1, (site, [r.text for r in found])
    return found[0]


def test_every_raise_in_the_generator_has_a_planted_case():
    """Each raise of distem/layout is named by exactly one site of the table."""
    claimed = [_site_raise(s) for s in SITES]
    assert len(set(claimed)) == len(claimed)
    missing = [f"{r.path.name}:{r.lineno} {r.function}: {r.text}" for r in RAISES if r not in claimed]
    assert missing == [], "raises without a planted case: " + "; ".join(missing)
    assert len(RAISES) >= 50


def _refused(site: Site, ctx: Ctx) -> str | None:
    return refusal(lambda: site.case(ctx))


@pytest.mark.parametrize("site", SITES, ids=SITE_IDS)
def test_planted_case_is_refused_in_its_own_words_only(site, monkeypatch, tmp_path):
    own = _site_raise(site)
    got = _refused(site, Ctx(monkeypatch, tmp_path))
    assert got is not None, f"{site.module}.{site.function}: the planted case was accepted"
    assert re.fullmatch(own.pattern, got, re.S), (own.text, got)
    others = [r.text for r in RAISES if r is not own and re.fullmatch(r.pattern, got, re.S)]
    wrapper = _site_raise(Site(*WRAPPER, None)).text
    if own.kind == "_NetFailed":
        assert others == [wrapper], (got, others)     # a net's refusal, quoted by route()
    elif (site.module, site.function, site.text) == WRAPPER:
        assert len(others) == 1, (got, others)        # ... and the net's own words beside it
    else:
        assert others == [], (got, others)


def _without(r: Raise):
    """(the live function holding r, its code compiled with r replaced by `pass`)."""
    tree = ast.parse(r.path.read_text())
    for node in ast.walk(tree):
        for field, value in ast.iter_fields(node):
            if isinstance(value, list):
                for k, child in enumerate(value):
                    if isinstance(child, ast.Raise) and (child.lineno, child.col_offset) == (r.lineno, r.col):
                        value[k] = ast.copy_location(ast.Pass(), child)
    code = compile(tree, str(r.path), "exec")
    top = r.function.split(".")
    # the outermost def holding the raise (nested defs are compiled from its code)
    module = importlib.import_module("distem.layout" if r.path.stem == "__init__" else f"distem.layout.{r.path.stem}")
    obj, qual = module, []
    for part in top:
        obj = getattr(obj, part)
        qual.append(part)
        if isinstance(obj, types.FunctionType):
            break
    qualname = ".".join(qual)

    def find(c):
        for k in c.co_consts:
            if isinstance(k, types.CodeType):
                if k.co_qualname == qualname:
                    return k
                got = find(k)
                if got is not None:
                    return got
        return None
    new = find(code)
    assert new is not None and new.co_freevars == obj.__code__.co_freevars, qualname
    return obj, new


@pytest.mark.parametrize("site", SITES, ids=SITE_IDS)
def test_planted_case_passes_its_words_when_its_raise_is_gone(site, monkeypatch, tmp_path):
    """The guard is needed: without that one raise, nothing refuses the planted
    case in its words (it may fail otherwise, or pass)."""
    own = _site_raise(site)
    fn, code = _without(own)
    monkeypatch.setattr(fn, "__code__", code)
    got = _refused(site, Ctx(monkeypatch, tmp_path))
    assert got is None or not re.fullmatch(own.pattern, got, re.S), (own.text, got)
