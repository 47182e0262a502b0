"""The one template (distem/templates/cell.tcl.j2) fed from a CellLayout."""
from __future__ import annotations

from dataclasses import dataclass

from . import CellLayout
from .geometry import Rect

# Paint order: wells, diffusion, poly, then gates repainted with their device
# type, contacts, li1, met1, and the mcons last (a contact painted before the
# metal it joins could be overwritten).
ORDER = ("nwell", "pwell", "ndiff", "pdiff", "poly", "nfetlvt", "nfet", "pfet", "pfethvt",
         "ndc", "pdc", "pc", "locali", "metal1", "viali")


@dataclass(frozen=True)
class Port:
    name: str
    rect: Rect
    magic: str
    cls: str
    use: str
    abutment: bool = False


def paint_groups(lay: CellLayout) -> list[dict]:
    by: dict[str, list[Rect]] = {}
    for s in lay.shapes + lay.frame.wells:
        if s.magic:
            by.setdefault(s.magic, []).append(s.rect)
    unknown = sorted(set(by) - set(ORDER))
    if unknown:
        raise ValueError(f"no paint order for Magic type(s) {unknown}")
    return [{"magic": m, "what": m, "boxes": sorted(set(by[m]))} for m in ORDER if m in by]


def ports(lay: CellLayout, inputs, outputs) -> list[Port]:
    rails = {s.net: s.rect for s in lay.frame.conducting if s.layer == "m1"}
    wells = {s.net: s.rect for s in lay.frame.wells}
    out = [Port(p, lay.pins[p], "locali", "input", "signal") for p in inputs]
    out += [Port(p, lay.pins[p], "locali", "output", "signal") for p in outputs]
    out += [Port("VGND", rails["VGND"], "metal1", "inout", "ground", True),
            Port("VNB", wells["VNB"], "pwell", "inout", "ground"),
            Port("VPB", wells["VPB"], "nwell", "inout", "power"),
            Port("VPWR", rails["VPWR"], "metal1", "inout", "power", True)]
    return out


def render(lay: CellLayout, inputs, outputs, *, provenance: str, outdir: str, gds: str, lef: str) -> str:
    from ..generate import environment
    return environment().get_template("cell.tcl.j2").render(
        provenance=provenance, name=lay.name, outdir=outdir, gds=gds, lef=lef,
        paints=paint_groups(lay), ports=ports(lay, inputs, outputs), bbox=lay.frame.bbox, hints=list(lay.frame.hints.items()))
