"""The row frame every cell shares: rails, wells, implant stripes, npc, hvtp.

Rules and row conventions from distem.tech (the block's first DRC runs found them):
met1 rails over li1 rails with one mcon a site; the hd n-well line; nsdm and
psdm as full-width stripes reaching the tap cell's; the npc stripe in hd's
band; hvtp strips centred on the side edges; lvtn kept inside the edges
(placement keeps the gates there).
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import tech as T
from ..errors import DistemError
from . import rules as R
from .geometry import Rect, Shape, centred


@dataclass(frozen=True)
class Frame:
    width: int
    conducting: list[Shape]     # met1 rails and their mcons (li1 rails are the placement's)
    wells: list[Shape]          # nwell, pwell
    hints: dict[str, list[Rect]]   # MASKHINTS_<layer> rectangles
    bbox: Rect


def frame(width: int) -> Frame:
    H = R.ROW_H
    r = R.RAIL_M1_HALF
    conducting = [Shape("m1", Rect(0, -r, width, r), "VGND", "metal1", "VGND rail"),
                  Shape("m1", Rect(0, H - r, width, H + r), "VPWR", "metal1", "VPWR rail")]
    # One mcon a site, centred in the site (ct.2 holds at the 0.46 um pitch).
    for k in range(width // R.SITE):
        x = R.SITE * k + R.SITE // 2
        conducting.append(Shape("mcon", centred(x, 0, R.MCON, R.MCON), "VGND", "viali", "VGND rail mcon"))
        conducting.append(Shape("mcon", centred(x, H, R.MCON, R.MCON), "VPWR", "viali", "VPWR rail mcon"))
    o = R.nm(T.NWELL_OVERHANG)
    wells = [Shape("nwell", Rect(-o, R.NWELL_Y0, width + o, H + o), "VPB", "nwell", "n-well"),
             Shape("pwell", Rect(0, 0, width, R.nm(T.PWELL_Y1)), "VNB", "pwell", "p-well marker")]
    sdm = R.nm(T.SDM_OVERHANG)
    e = R.nm(T.HVTP_EDGE)
    hints = {
        # full-width implant stripes (nsd.5a/psd.5a) meeting the tap cell's
        "NSDM": [Rect(0, -sdm, width, R.nm(T.NSDM_Y1))],
        "PSDM": [Rect(0, R.nm(T.PSDM_Y0), width, H + sdm)],
        # hd's npc band, so a neighbour's stripe merges with ours (npc.1/npc.2)
        "NPC": [Rect(0, R.NPC_Y0, width, R.NPC_Y1)],
        # hvtp one width wide on each side edge, over hd's hvtp rows (hvtp.1/hvtp.2)
        "HVTP": [Rect(-e, R.nm(T.HVTP_Y0), e, H), Rect(width - e, R.nm(T.HVTP_Y0), width + e, H)],
    }
    return Frame(width, conducting, wells, hints, Rect(0, 0, width, H))


def npc_bridges(pcs: list[Rect], width: int) -> list[Rect]:
    """npc joining each poly contact's npc to the row's npc stripe where the gap
    between them is under npc.2.

    Magic grows npc around every poly contact (licon.15) and bridges the gaps
    between contacts, but adds the stripe (a mask hint) afterwards, so a
    contact just above or below the stripe would leave a slot narrower than
    npc.2. A bridge spans the contact's npc width across the slot; bridges
    closer than npc.2 to each other are joined into one.
    """
    stripe = Rect(0, R.NPC_Y0, width, R.NPC_Y1)
    above: list[Rect] = []
    below: list[Rect] = []
    for pc in pcs:
        npc = pc.grow(R.NPC_ENC)
        if npc.y0 > stripe.y1 and npc.y0 - stripe.y1 < R.NPC_SPACE:
            above.append(Rect(npc.x0, stripe.y1, npc.x1, npc.y0))
        elif npc.y1 < stripe.y0 and stripe.y0 - npc.y1 < R.NPC_SPACE:
            below.append(Rect(npc.x0, npc.y1, npc.x1, stripe.y0))
    out: list[Rect] = []
    for side in (above, below):
        joined: list[Rect] = []
        for b in sorted(side):
            if joined and b.x0 - joined[-1].x1 < R.NPC_SPACE:
                joined[-1] = joined[-1].hull(b)
            else:
                joined.append(b)
        out += joined
    return out


def npc_edge_fills(pieces: list[Rect], width: int, dcons: list[Rect] = ()) -> list[Rect]:
    """npc carrying each piece that sticks out of the row's npc stripe out to
    the side edge it stands closer to than npc.2.

    hd cells end their npc at the side edges at several heights (clkbuf_1
    reaches 1.41 um, most cells stop at the stripe's 1.345). A poly contact's
    npc (or a bridge) that rises above our stripe, or dips below it, a little
    inside our edge leaves a slot narrower than npc.2 between its side and a
    taller neighbour's npc: the block placed distem__inv_2 beside clkbuf_1
    and the kit deck found npc.2 at 0.075 um (the contact npc's 5 nm rise at
    x 0.075). Carried to the edge, the step sits on the edge, where the
    neighbour's npc meets it side by side. A fill that would come within
    licon.4 of a diffusion contact (`dcons`) raises instead.
    """
    stripe = Rect(0, R.NPC_Y0, width, R.NPC_Y1)
    out: list[Rect] = []
    for p in pieces:
        spans = []
        if p.y1 > stripe.y1:
            spans.append((max(p.y0, stripe.y1), p.y1))
        if p.y0 < stripe.y0:
            spans.append((p.y0, min(p.y1, stripe.y0)))
        for y0, y1 in spans:
            if 0 < p.x0 < R.NPC_SPACE:
                out.append(Rect(0, y0, p.x0, y1))
            if 0 < width - p.x1 < R.NPC_SPACE:
                out.append(Rect(p.x1, y0, width, y1))
    for f in out:
        for d in dcons:
            if f.overlaps(d) or f.distance(d) < R.NPC_DCON:
                raise DistemError(f"layout: npc edge fill {f.um()} comes within licon.4 of a diffusion "
                                  f"contact at {d.um()}")
    return out
