"""The row generator: any cell of the row from its schematic netlist, its
width vector and its column plan.

Stages, one module each:
  netlist    the transistors of the xschem LVS reference (sizes from the point)
  placement  the column plan -> fingers at x, diffusion, gates, contacts, rails
  frame      rails, wells, implant/npc stripes, hvtp strips of the row
  routing    maze router on poly, li1, met1; pins on the hd li1 track grid
  geometry   rectangles in nm and the spacing check every layout passes
  template   the one jinja2 template that writes the Magic Tcl
  refuse     the checks build refuses a layout by, one kind of fault each

`build` runs them and refuses, naming the net, device or width entry, rather
than return a layout whose shapes short or break a net, break a spacing rule,
leave a notch or a piece under its minimum area.
"""
from __future__ import annotations

import copy
import hashlib
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DistemError
from . import frame as F
from . import netlist as N
from . import placement as P
from . import refuse
from . import routing
from . import rules as R
from .geometry import Rect, Shape


@dataclass
class CellLayout:
    name: str
    width: int                      # nm
    placement: P.Placement
    frame: F.Frame
    shapes: list[Shape]             # every drawn shape with a net or a Magic type
    pins: dict[str, Rect]           # port -> li1 pin square
    stats: dict = field(default_factory=dict)

    @property
    def sites(self) -> int:
        return self.placement.sites

    def of(self, net: str, layer: str | None = None) -> list[Shape]:
        return [s for s in self.shapes if s.net == net and (layer is None or s.layer == layer)]


# The routes this process found, by everything a route depends on: the cell's
# name, its sized netlist, its column plan's text and its ports. The router is
# deterministic, and a flop takes it tens of seconds; the sign-off's draw and
# every fault drill of that cell ask for the same route.
_ROUTES: dict[str, "routing.Routed"] = {}


def _route_key(name: str, netlist_text: str, plan_path: Path, ports: tuple[str, ...]) -> str:
    h = hashlib.sha256()
    for part in (name, netlist_text, Path(plan_path).read_text(), " ".join(ports)):
        h.update(part.encode() + b"\0")
    return h.hexdigest()


def build(name: str, netlist_text: str, plan_path: Path, inputs: tuple[str, ...],
          outputs: tuple[str, ...], route=None) -> CellLayout:
    """The cell's layout as data. `route` replaces the router (the fault drill
    hands in one that shorts two nets, which build must refuse); the project's
    own router's routes are kept for the process (_ROUTES)."""
    key = None if route else _route_key(name, netlist_text, plan_path, tuple(inputs) + tuple(outputs))
    route = route or routing.route
    t0 = time.perf_counter()
    nl = N.parse(netlist_text, name)
    ports = tuple(inputs) + tuple(outputs)
    for p in ports + ("VGND", "VPWR", "VPB", "VNB"):
        if p not in nl.pins:
            raise DistemError(f"{name}: pin {p} is not on the schematic's .subckt line ({' '.join(nl.pins)})")
    plan = P.read_plan(plan_path)
    pl = P.place(nl, plan, ports)
    fr = F.frame(pl.width)
    fixed = pl.shapes + fr.conducting
    refuse.placement(name, [s for s in fixed if s.layer != "gate"])
    order = plan["route"].get("order")
    if key is not None and key in _ROUTES:
        routed = copy.deepcopy(_ROUTES[key])
    else:
        routed = route(pl, fixed, ports, order)
        if key is not None:
            _ROUTES[key] = copy.deepcopy(routed)
    shapes = fixed + routed.shapes
    refuse.drawn(name, [s for s in shapes if s.layer != "gate" and s.magic])
    pcs = [s.rect for s in routed.shapes if s.layer == "pc"]
    bridges = F.npc_bridges(pcs, pl.width)
    fills = F.npc_edge_fills([pc.grow(R.NPC_ENC) for pc in pcs] + bridges, pl.width,
                             [s.rect for s in shapes if s.layer == "dcon"])
    if bridges or fills:
        fr.hints["NPC"] = fr.hints["NPC"] + bridges + fills
    stats = dict(routed.stats, seconds=round(time.perf_counter() - t0, 3), sites=pl.sites,
                 devices=len(nl.devices), columns=pl.columns)
    return CellLayout(name, pl.width, pl, fr, shapes, routed.pins, stats)
