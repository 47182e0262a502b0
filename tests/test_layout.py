"""The row generator (distem.layout) on committed netlists: placement and routing
checked without the kit's tools, then the refusals, each naming its cause."""
from __future__ import annotations

import itertools
import re
from pathlib import Path

import pytest

from distem import cells, paths, schematic
from distem.artifacts import Run
from distem.errors import DistemError
from distem.layout import build, frame, netlist, placement, routing
from distem.layout import rules as R
from distem.layout.geometry import Rect, Shape, centred, connectivity, small_pieces, violations

CASES = Path(__file__).parent / "cases"
LAYOUT = CASES / "layout"
PROOFS = CASES / "cells"
REGISTRY = cells.registry()


def fixture_text(name: str) -> str:
    return (LAYOUT / f"{name}.spice").read_text()


def inv_2():
    c = REGISTRY["inv_2"]
    return c, build(c.name, fixture_text(c.name), c.placement, c.inputs, c.outputs)


def _body(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]


@pytest.mark.parametrize("folder", [cells.paths.CELLS / "inv_2", PROOFS / "proof_latch", PROOFS / "proof_dff"],
                         ids=lambda p: p.name)
def test_fixture_netlist_is_current(folder, scratch):
    """The committed netlist is what xschem writes from the schematic today."""
    c = cells.load_cell(folder)
    fresh = schematic.netlist(Run.of(c, scratch)).read_text()
    assert _body(fresh) == _body(fixture_text(c.name))


@pytest.mark.parametrize("key, cuts", [("proof_latch", [0, 2]), ("proof_dff", [2, 4, 6, 8])])
def test_proof_plans_place_one_break_and_no_two_cut_columns_side_by_side(key, cuts):
    """Each row of the proofs needs two chains at least (four nets touch one
    device each in a row): one break; the cut (clock) columns stand apart, since
    two side by side would cross their clock nets in the middle band."""
    c = cells.load_cell(PROOFS / key)
    nl = netlist.parse(fixture_text(c.name), c.name)
    pl = placement.place(nl, placement.read_plan(c.placement), c.pins)
    for row in pl.rows.values():
        assert sum(f.break_before for f in row if f is not None) == 2     # the row's start, one break
    got = [k for k in range(pl.columns) if pl.rows["n"][k].dev.g != pl.rows["p"][k].dev.g]
    assert got == cuts
    assert all(b - a > 1 for a, b in zip(got, got[1:]))


# ---- a drawn cell: connected, no two nets touching, on the grid, inside, pins reachable

def test_inv_2_layout_is_clean():
    c, lay = inv_2()
    drawn = [s for s in lay.shapes if s.layer != "gate" and s.magic]
    assert violations(drawn) == []
    assert small_pieces(drawn) == []
    pieces, shorts = connectivity(drawn)
    assert shorts == []
    assert {n: k for n, k in pieces.items() if k != 1} == {}
    assert set(pieces) == {"A", "Y", "VGND", "VPWR"}
    assert lay.width == 1380 and lay.sites == 3


def test_every_shape_on_the_grid_and_inside_the_cell():
    _, lay = inv_2()
    for s in lay.shapes:
        for v in (s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1):
            assert v % R.GRID == 0, s
        if s.layer in ("li", "m1", "poly", "gatepoly", "ndiff", "pdiff", "pc", "mcon", "dcon"):
            keep = R.EDGE_KEEP.get({"gatepoly": "poly", "ndiff": "diff", "pdiff": "diff"}.get(s.layer, s.layer), 0)
            if "rail" in s.why:
                keep = 0
            assert keep <= s.rect.x0 and s.rect.x1 <= lay.width - keep, s


def test_pins_sit_on_the_hd_li1_track_grid_with_room_for_an_mcon():
    c, lay = inv_2()
    assert set(lay.pins) == set(c.inputs + c.outputs)
    m1 = [s.rect for s in lay.shapes if s.layer == "m1" and s.magic]
    for net, sq in lay.pins.items():
        x, y = (sq.x0 + sq.x1) // 2, (sq.y0 + sq.y1) // 2
        assert (x - R.PIN_X0) % R.PIN_X_PITCH == 0 and (y - R.PIN_Y0) % R.PIN_Y_PITCH == 0, (net, x, y)
        assert sq == centred(x, y, R.LI_W, R.LI_W)
        room = centred(x, y, R.MCON_PAD_LONG, R.MCON_PAD_LONG)
        assert all(room.distance(r) >= R.M1_SPACE for r in m1), net


def test_shape_check_sees_a_space_and_a_notch_and_leaves_a_short_to_connectivity():
    a = Shape("li", Rect(0, 0, 170, 500), "A", "locali", "a")
    overlap = [a, Shape("li", Rect(100, 0, 270, 500), "B", "locali", "b")]
    assert violations(overlap) == [] and connectivity(overlap)[1] == [{"A", "B"}]     # one conductor: a short
    corner = [a, Shape("li", Rect(170, 500, 340, 670), "B", "locali", "b")]
    assert violations(corner)[0].startswith("space 0.000") and connectivity(corner)[1] == []
    assert violations([a, Shape("li", Rect(335, 0, 505, 500), "B", "locali", "b")])[0].startswith("space")
    assert violations([a, Shape("li", Rect(340, 0, 510, 500), "B", "locali", "b")]) == []
    notch = Shape("li", Rect(300, 0, 470, 500), "A", "locali", "c")
    assert violations([a, notch])[0].startswith("notch")
    bridge = Shape("li", Rect(0, 0, 470, 170), "A", "locali", "d")
    assert violations([a, notch, bridge])[0].startswith("notch")      # a U: the slot stays
    full = Shape("li", Rect(170, 0, 300, 500), "A", "locali", "e")
    assert violations([a, notch, full]) == []


def test_a_concave_corner_is_no_notch_but_a_facing_corner_is():
    """An L of one net: the pin square on the bar and the post below the bar sit
    corner to corner across the inside of the bend (no spacing there); the same
    two squares without the bar face each other across empty space."""
    post = Shape("li", Rect(820, 765, 990, 1020), "Y", "locali", "post")
    pin = Shape("li", Rect(605, 1105, 775, 1275), "Y", "locali", "pin")
    bar = Shape("li", Rect(605, 1105, 990, 1275), "Y", "locali", "bar")
    up = Shape("li", Rect(820, 765, 990, 1275), "Y", "locali", "up")
    assert violations([post, pin, bar, up]) == []
    assert violations([post, pin])[0].startswith("notch")
    assert violations([post, pin, bar])[0].startswith("notch")     # the bend's post ends short of the bar


def test_area_check_sees_a_small_piece():
    pad = Shape("li", Rect(0, 0, 170, 330), "A", "locali", "")          # 0.0561 um2: li.6 exactly
    assert small_pieces([pad]) == []
    assert small_pieces([Shape("li", Rect(0, 0, 170, 325), "A", "locali", "")])[0].startswith("li piece of A")
    m1 = [Shape("m1", Rect(0, 0, 290, 230), "A", "metal1", ""), Shape("m1", Rect(200, 0, 490, 230), "A", "metal1", "")]
    assert small_pieces(m1) == []                                        # one piece, 0.1127 um2
    assert len(small_pieces([m1[0]])) == 1                               # 0.0667 um2 alone
    assert small_pieces([m1[0], Shape("m1", Rect(200, 0, 490, 230), "B", "metal1", "")])


def test_connectivity_sees_an_open_and_a_short():
    li = lambda x0, net: Shape("li", Rect(x0, 0, x0 + 170, 500), net, "locali", "")
    pieces, shorts = connectivity([li(0, "A"), li(500, "A")])
    assert pieces == {"A": 2} and shorts == []
    pieces, shorts = connectivity([li(0, "A"), li(100, "B")])
    assert shorts == [{"A", "B"}]
    via = [li(0, "A"), Shape("mcon", Rect(0, 0, 170, 170), "A", "viali", ""),
           Shape("m1", Rect(-30, -60, 600, 230), "A", "metal1", ""), Shape("mcon", Rect(500, 0, 670, 170), "A", "viali", ""),
           li(500, "A")]
    assert connectivity(via) == ({"A": 1}, [])


# ---- refusals, each naming its cause

def _build_with(text: str, plan: str, tmp: Path, c=None):
    c = c or REGISTRY["inv_2"]
    f = tmp / "placement.toml"
    f.write_text(plan)
    return build(c.name, text, f, c.inputs, c.outputs)


@pytest.mark.parametrize("plan, words", [
    ('n = ["MX*"]\np = ["MP*"]\n', ["MX"]),
    ('n = ["MN*"]\np = ["-"]\n', ["leaves out MP"]),
    ('n = ["MN", "MN", "MN"]\np = ["MP*"]\n', ["MN", "3 time"]),
    ('n = ["MP*"]\np = ["MN*"]\n', ["MP", "n row"]),
    ('n = ["MN*"]\np = ["MP*"]\nwidth = 3\n', ["unknown key", "width"]),
    ('n = "MN"\np = ["MP*"]\n', ["'n' must be a list"]),
])
def test_bad_placement_is_named(plan, words, tmp_path):
    with pytest.raises(DistemError) as exc:
        _build_with(fixture_text("distem__inv_2"), plan, tmp_path)
    for w in words:
        assert w in str(exc.value), str(exc.value)


def test_width_beyond_the_row_band_names_the_point_key():
    text = fixture_text("distem__inv_2").replace("WN=0.5 ", "WN=0.6 ")
    c = REGISTRY["inv_2"]
    with pytest.raises(DistemError, match=r"MN.*'wn'.*band"):
        build(c.name, text, c.placement, c.inputs, c.outputs)


def test_cut_gate_column_without_room_names_column_and_key():
    c = cells.load_cell(PROOFS / "proof_latch")
    text = fixture_text(c.name).replace("WP=0.55", "WP=0.75")
    with pytest.raises(DistemError, match=r"column \d+ cuts the gate.*wp\).*middle band"):
        build(c.name, text, c.placement, c.inputs, c.outputs)


def test_unroutable_cell_names_the_net():
    """A foreign net across the middle band on every layer: neither Y's n and p
    contacts nor A's n and p gate halves can meet across it. No pins asked: the
    search alone must fail and say for which net."""
    c = REGISTRY["inv_2"]
    nl = netlist.parse(fixture_text(c.name), c.name)
    pl = placement.place(nl, placement.read_plan(c.placement), c.pins)
    fr = frame.frame(pl.width)
    wall = [Shape(layer, Rect(0, 1300, pl.width, 1400), "WALL", "", "wall") for layer in ("li", "m1", "poly")]
    with pytest.raises(DistemError, match=r"cannot route the cell; (A|Y): no path to M[NP]"):
        routing.route(pl, pl.shapes + fr.conducting + wall, ())


def test_a_router_that_shorts_is_refused():
    c = REGISTRY["inv_2"]

    def shorting(pl, fixed, ports, order=None):
        r = routing.route(pl, fixed, ports, order)
        r.shapes.append(Shape("li", r.pins["A"].hull(r.pins["Y"]), "A", "locali", "short"))
        return r
    with pytest.raises(DistemError, match="refusing to draw a short between A and .*Y$"):
        build(c.name, fixture_text(c.name), c.placement, c.inputs, c.outputs, route=shorting)


# ---- the contract over each cell's bounds: draw clean or refuse clearly

def corners(cell) -> list[dict]:
    keys = sorted(cell.bounds)
    return [dict(zip(keys, vals)) for vals in itertools.product(*(cell.bounds[k] for k in keys))]


@pytest.mark.parametrize("key", sorted(REGISTRY))
def test_every_corner_of_the_bounds_draws_clean_or_refuses(key, scratch):
    from distem import drc_magic, draw, lvs
    import dataclasses
    cell = REGISTRY[key]
    drawn = 0
    for k, point in enumerate(corners(cell)):
        run = Run.of(dataclasses.replace(cell, point=point), scratch / f"c{k}")
        try:
            draw.draw(run)
        except DistemError as exc:
            # a refusal names a device, a net, a column or a point key
            assert re.search(r"(M[NP]\w*|column|net|'\w+')", str(exc)), str(exc)
            continue
        drawn += 1
        r = drc_magic.run_layout(run, "tapped")
        assert r.count == 0, (point, r.rules)
        res = lvs.check(run)
        assert res.ok, (point, res.figure)
    assert drawn >= 1, f"{cell.name}: no corner of its bounds draws"


def test_one_template_draws_every_cell():
    """No cell has layout code of its own: one cell template, and every cell a column plan."""
    assert sorted(p.name for p in paths.TEMPLATES.iterdir()) == ["cell.tcl.j2", "drc.tcl.j2"]
    for c in REGISTRY.values():
        assert c.placement.is_file(), c.name
        assert not [p for p in c.folder.iterdir() if p.suffix in (".py", ".j2", ".tcl")], c.name


# ---- each placement limit: just inside passes, just past is refused naming its cause

def _place(key: str, **sizes):
    c = cells.load_cell(PROOFS / key) if key.startswith("proof") else REGISTRY[key]
    text = fixture_text(c.name)
    for k, v in sizes.items():
        text = re.sub(rf"(?<=\s){k}=\S+", f"{k}={v}", text, count=1)
    nl = netlist.parse(text, c.name)
    return placement.place(nl, placement.read_plan(c.placement), c.pins)


@pytest.mark.parametrize("inside, past, key, words", [
    ({"WN": 0.575}, {"WN": 0.58}, "WN", ["MN", "'wn'", "band"]),           # n band: licon.4 to the npc stripe
    ({"WP": 1.0}, {"WP": 1.005}, "WP", ["MP", "'wp'", "band"]),             # p band: diff/tap.8
    ({"WN": 0.29}, {"WN": 0.285}, "WN", ["MN", "narrower than a contact"]),  # licon.1 + 2 licon.5c
])
def test_row_band_limits(inside, past, key, words):
    assert _place("inv_2", **inside).width == 1380
    with pytest.raises(DistemError) as exc:
        _place("inv_2", **past)
    for w in words:
        assert w in str(exc.value)


def test_cut_column_band_limit():
    """wn 0.42 and wp 0.62 leave 1.075 um, two stacked poly contacts exactly; 0.625 does not."""
    assert _place("proof_latch", WP=0.62).columns == 6
    with pytest.raises(DistemError, match=r"column 0 cuts the gate.*1.07 um, two stacked poly contacts need 1.075"):
        _place("proof_latch", WP=0.625)


# ---- npc at the side edges

STRIPE_TOP, STRIPE_BOTTOM = R.NPC_Y1, R.NPC_Y0


@pytest.mark.parametrize("x0, fills", [
    (R.NPC_SPACE - 5, True),     # a rise just inside npc.2 of the edge is carried to it
    (R.NPC_SPACE, False),        # at npc.2 a neighbour's npc keeps the rule by itself
])
def test_npc_rise_near_the_left_edge_is_carried_to_it(x0, fills):
    rise = Rect(x0, STRIPE_BOTTOM + 100, x0 + R.PC_NPC, STRIPE_TOP + 5)
    got = frame.npc_edge_fills([rise], 1380)
    assert got == ([Rect(0, STRIPE_TOP, x0, STRIPE_TOP + 5)] if fills else [])


@pytest.mark.parametrize("gap, fills", [(R.NPC_SPACE - 5, True), (R.NPC_SPACE, False)])
def test_npc_dip_near_the_right_edge_is_carried_to_it(gap, fills):
    w = 2760
    dip = Rect(w - gap - R.PC_NPC, STRIPE_BOTTOM - 30, w - gap, STRIPE_BOTTOM + 200)
    got = frame.npc_edge_fills([dip], w)
    assert got == ([Rect(w - gap, STRIPE_BOTTOM - 30, w, STRIPE_BOTTOM)] if fills else [])


def test_npc_within_the_stripe_or_on_the_edge_needs_no_fill():
    assert frame.npc_edge_fills([Rect(75, STRIPE_BOTTOM, 445, STRIPE_TOP)], 1380) == []
    assert frame.npc_edge_fills([Rect(0, STRIPE_BOTTOM, 370, STRIPE_TOP + 5)], 1380) == []


def test_npc_fill_near_a_diffusion_contact_is_refused():
    rise = Rect(75, STRIPE_BOTTOM + 100, 445, STRIPE_TOP + 5)
    near = Rect(0, STRIPE_TOP + 5 + R.NPC_DCON - 5, 170, STRIPE_TOP + 5 + R.NPC_DCON + 165)
    far = Rect(0, STRIPE_TOP + 5 + R.NPC_DCON, 170, STRIPE_TOP + 5 + R.NPC_DCON + 170)
    assert frame.npc_edge_fills([rise], 1380, [far]) == [Rect(0, STRIPE_TOP, 75, STRIPE_TOP + 5)]
    with pytest.raises(DistemError, match="licon.4 of a diffusion contact"):
        frame.npc_edge_fills([rise], 1380, [near])


def _npc_columns(layout) -> dict[int, tuple]:
    """x (every 5 nm) -> the y spans npc covers there: stripe, bridges, fills and
    the square Magic grows around each poly contact."""
    rects = layout.frame.hints["NPC"] + [s.rect.grow(R.NPC_ENC) for s in layout.shapes if s.layer == "pc"]
    out = {}
    for x in range(0, layout.width, 5):
        spans = sorted((r.y0, r.y1) for r in rects if r.x0 <= x < r.x1)
        merged = []
        for y0, y1 in spans:
            if merged and y0 <= merged[-1][1]:
                merged[-1] = (merged[-1][0], max(merged[-1][1], y1))
            else:
                merged.append((y0, y1))
        out[x] = tuple(merged)
    return out


@pytest.mark.parametrize("key", sorted(REGISTRY))
def test_npc_has_no_step_within_npc2_of_a_side_edge(key, scratch):
    """A neighbour's npc meets ours at the edge at any height (clkbuf_1: to
    1.41 um): a step of ours closer than npc.2 to the edge would leave it a
    slot under npc.2. Every registered cell, from its schematic."""
    c = REGISTRY[key]
    text = schematic.netlist(Run.of(c, scratch)).read_text()
    lay = build(c.name, text, c.placement, c.inputs, c.outputs)
    cols = _npc_columns(lay)
    w = lay.width
    for xs in (range(0, R.NPC_SPACE, 5), range(w - R.NPC_SPACE, w, 5)):
        profiles = {cols[x] for x in xs}
        assert len(profiles) == 1, (key, sorted(profiles))


def test_a_route_is_kept_only_for_the_same_netlist_plan_and_ports(scratch):
    """The router is deterministic and a flop's route takes tens of seconds: a
    route found is kept for the process, keyed by everything it depends on. The
    same inputs give the same layout; a changed netlist, column plan or port list
    is routed afresh; a drill's own router is never kept."""
    import distem.layout as L
    c = REGISTRY["inv_2"]
    text = fixture_text(c.name)
    first = build(c.name, text, c.placement, c.inputs, c.outputs)
    key = L._route_key(c.name, text, c.placement, c.inputs + c.outputs)
    assert key in L._ROUTES
    again = build(c.name, text, c.placement, c.inputs, c.outputs)
    assert again.shapes == first.shapes and again.pins == first.pins and again.shapes is not first.shapes
    plan = scratch / "placement.toml"
    plan.write_text(c.placement.read_text() + "# the same plan, another text\n")
    wider = re.sub(r"(?<=\s)WN=\S+", "WN=0.45", text, count=1)
    for other in (L._route_key(c.name, text, plan, c.inputs + c.outputs),
                  L._route_key(c.name, wider, c.placement, c.inputs + c.outputs),
                  L._route_key(c.name, text, c.placement, c.outputs + c.inputs)):
        assert other != key
    n = len(L._ROUTES)
    build(c.name, text, plan, c.inputs, c.outputs)
    assert len(L._ROUTES) == n + 1                       # a new plan text: a new route
    calls = []

    def router(*args):
        calls.append(1)
        return routing.route(*args)
    build(c.name, text, c.placement, c.inputs, c.outputs, route=router)
    assert calls and len(L._ROUTES) == n + 1             # a handed-in router runs, and is not kept
