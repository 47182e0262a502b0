"""Geometry plans: a width vector in, named boxes (um) out, for a template to paint.

The plan only computes coordinates from distem.tech rules; the jinja2
template (distem/templates/<template>.tcl.j2) says what is painted with them.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from . import tech as T
from .errors import DistemError


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        for v in (self.x0, self.y0, self.x1, self.y1):
            if not T.on_grid(v):
                raise DistemError(f"layout: coordinate {v} um is off the {T.GRID} um grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise DistemError(f"layout: empty box {self}")

    @property
    def w(self) -> float:
        return round(self.x1 - self.x0, 3)

    @property
    def h(self) -> float:
        return round(self.y1 - self.y0, 3)

    def um(self) -> str:
        """'x0um y0um x1um y1um' for Magic's box command."""
        return " ".join(f"{v:.3f}um" for v in (self.x0, self.y0, self.x1, self.y1))


def B(x0, y0, x1, y1) -> Box:
    return Box(T.snap(x0), T.snap(y0), T.snap(x1), T.snap(y1))


def row_frame(width: float) -> dict:
    """Rails, wells, implant stripes and the outline shared by every cell of the row."""
    H = T.ROW_HEIGHT
    r = T.RAIL_WIDTH / 2
    li = T.LI_RAIL_WIDTH / 2
    # One mcon a site, centred in the site (ct.2 spacing holds at the 0.46 pitch).
    mcon_x = [T.SITE_WIDTH * (i + 0.5) for i in range(round(width / T.SITE_WIDTH))]
    m = T.MCON / 2
    return {
        "width": width,
        "height": H,
        "bbox": B(0, 0, width, H),
        "vgnd_m1": B(0, -r, width, r),
        "vpwr_m1": B(0, H - r, width, H + r),
        "vgnd_li": B(0, -li, width, li),
        "vpwr_li": B(0, H - li, width, H + li),
        "vgnd_mcon": [B(x - m, -m, x + m, m) for x in mcon_x],
        "vpwr_mcon": [B(x - m, H - m, x + m, H + m) for x in mcon_x],
        "nwell": B(-T.NWELL_OVERHANG, T.NWELL_Y0, width + T.NWELL_OVERHANG, H + T.NWELL_OVERHANG),
        "pwell": B(0, 0, width, T.PWELL_Y1),
    }


def inv_plan(point: dict) -> dict:
    """An inverter of `nf` fingers; wn, wp per finger (um).

    Diffusion columns alternate source (even, to the rails) and drain (odd,
    the Y strap). The gate poly of all fingers is joined by a bar in the
    band between the diffusions, contacted at the left column for A.
    """
    wn, wp, nf = point["wn"], point["wp"], point["nf"]
    if nf not in (1, 2):
        # More fingers need a second drain column joined over the A band.
        raise DistemError(f"inv template draws nf = 1 or 2, not {nf}")
    H = T.ROW_HEIGHT
    col = T.LICON
    gap = T.LICON_GATE_SPACE
    end = T.DIFF_ENC_LICON
    if end + col + gap < T.DIFF_EXT_GATE:
        raise DistemError("inv: diffusion past the gate shorter than poly.7")
    diff_len = nf * T.POLY_W + (nf + 1) * col + 2 * nf * gap + 2 * end
    # Half a diffusion spacing to each edge, so an abutting neighbour keeps diff/tap.3.
    sites = math.ceil(round((diff_len + T.DIFF_SPACE) / T.SITE_WIDTH, 6))
    width = round(sites * T.SITE_WIDTH, 3)
    x0 = T.snap((width - diff_len) / 2)

    # Poly end caps (poly.8) stay half a poly space (poly.2) from the row edges, so a
    # mirrored row keeps its distance; the lvt gates also keep lvtn.4b inside LVTN_KEEP_IN.
    cap = T.POLY_SPACE / 2 + T.POLY_EXT_GATE
    ny0 = T.snap(max(cap, T.LVTN_KEEP_IN + T.LVTN_ENC_GATE))
    ny1 = T.snap(ny0 + wn)
    py1 = T.snap(H - cap)
    py0 = T.snap(py1 - wp)
    if ny1 > T.NWELL_Y0 - T.NDIFF_NWELL_SPACE + 1e-9:
        raise DistemError(f"inv: wn = {wn} puts n diffusion within diff/tap.9 of the n-well")
    if py0 < T.NWELL_Y0 + T.NWELL_ENC_PDIFF - 1e-9:
        raise DistemError(f"inv: wp = {wp} puts p diffusion outside diff/tap.8 n-well enclosure")

    cols, gates = [], []
    x = x0 + end
    for i in range(nf + 1):
        cols.append(T.snap(x))
        x += col + gap
        if i < nf:
            gates.append(T.snap(x))
            x += T.POLY_W + gap
    ndiff = B(x0, ny0, x0 + diff_len, ny1)
    pdiff = B(x0, py0, x0 + diff_len, py1)
    # Contact stripes: licon.5c (0.06) inside the diffusion, and far enough from
    # the li rails that li1 can pass li.5 (0.08) beyond both ends and keep li.3.
    e1 = T.DIFF_ENC_LICON_1D
    frame = row_frame(width)
    clear = T.LI_SPACE + T.LI_ENC_LICON_1D
    ndc = [B(c, max(ny0 + e1, frame["vgnd_li"].y1 + clear), c + col, ny1 - e1) for c in cols]
    pdc = [B(c, py0 + e1, c + col, min(py1 - e1, frame["vpwr_li"].y0 - clear)) for c in cols]
    for b in ndc + pdc:
        if b.h < T.LICON:
            raise DistemError(f"inv: diffusion too narrow for a contact (licon.1): wn={wn} wp={wp}")
    poly_gates = [B(g, ny0 - T.POLY_EXT_GATE, g + T.POLY_W, py1 + T.POLY_EXT_GATE) for g in gates]
    nfet = [B(g, ny0, g + T.POLY_W, ny1) for g in gates]
    pfet = [B(g, py0, g + T.POLY_W, py1) for g in gates]

    # A: poly contact above column 0, inside the row's npc stripe (licon.15).
    pcy = T.snap(T.NPC_Y0 + T.NPC_ENC_PC)
    pc = B(cols[0], pcy, cols[0] + col, pcy + T.LICON)
    if pc.y1 > T.NPC_Y1 - T.NPC_ENC_PC + 1e-9:
        raise DistemError("inv: poly contact outside the npc stripe (licon.15)")
    if pc.y0 < ny1 + T.PC_DIFF_SPACE - 1e-9 or pc.y1 > py0 - T.PC_DIFF_SPACE + 1e-9:
        raise DistemError(f"inv: poly contact within licon.14 of a diffusion; wn={wn} wp={wp}")
    # Poly pad: licon.8a (0.08) above and below, licon.8 (0.05) at the side.
    pad = B(pc.x0 - T.POLY_ENC_LICON, pc.y0 - T.POLY_ENC_LICON_1D,
            poly_gates[-1].x1, pc.y1 + T.POLY_ENC_LICON_1D)
    # li1 over A: li.5 (0.08) past the contact left and right, flush above and below
    # (the source straps' li ends li.3 below it); li.6 area holds at 0.33 x 0.17.
    a_li = B(pc.x0 - T.LI_ENC_LICON_1D, pc.y0, pc.x1 + T.LI_ENC_LICON_1D, pc.y1)
    if a_li.w * a_li.h < T.LI_AREA_MIN - 1e-9:
        raise DistemError("inv: A pad below li.6 minimum area")

    sources = [i for i in range(nf + 1) if i % 2 == 0]
    drains = [i for i in range(nf + 1) if i % 2 == 1]
    ext = T.LI_ENC_LICON_1D
    # Source columns: li from the li rail to li.5 past the contact stripe's far end.
    gnd_straps = [B(cols[i], frame["vgnd_li"].y1, cols[i] + col, ndc[i].y1 + ext) for i in sources]
    pwr_straps = [B(cols[i], pdc[i].y0 - ext, cols[i] + col, frame["vpwr_li"].y0) for i in sources]
    # Drain column: one li strap from below the n contact to above the p contact (output Y).
    d = drains[0]
    y_strap = B(cols[d], ndc[d].y0 - ext, cols[d] + col, pdc[d].y1 + ext)

    # Implant stripes across the whole width (MASKHINTS), so abutting cells and the
    # kit's tap cells see one continuous nsdm/psdm (nsd.5a/psd.5a around diffusion).
    nsdm = B(0, -T.SDM_OVERHANG, width, T.NSDM_Y1)
    psdm = B(0, T.PSDM_Y0, width, H + T.SDM_OVERHANG)
    npc = B(0, T.NPC_Y0, width, T.NPC_Y1)
    e = T.HVTP_EDGE
    hvtp = [B(-e, T.HVTP_Y0, e, H), B(width - e, T.HVTP_Y0, width + e, H)]
    if min(gates[0] - T.HVTP_EDGE, width - T.HVTP_EDGE - (gates[-1] + T.POLY_W)) < T.HVTP_GATE_SPACE - 1e-9:
        raise DistemError("inv: a p gate within hvtp.4 of the edge hvtp strips")
    if gates[0] - T.LVTN_ENC_GATE < T.LVTN_KEEP_IN - 1e-9:
        raise DistemError("inv: lvtn of the first gate closer than LVTN_KEEP_IN to the cell edge")
    if ny1 + T.SDM_ENC_DIFF > nsdm.y1 + 1e-9 or py0 - T.SDM_ENC_DIFF < psdm.y0 - 1e-9:
        raise DistemError(f"inv: diffusion outside its implant stripe (nsd.5a/psd.5a); wn={wn} wp={wp}")
    return {
        **frame,
        "sites": sites,
        "ndiff": ndiff, "pdiff": pdiff,
        "ndc": ndc, "pdc": pdc,
        "poly_gates": poly_gates, "nfet": nfet, "pfet": pfet,
        "pc": pc, "poly_pad": pad, "a_li": a_li,
        "gnd_straps": gnd_straps, "pwr_straps": pwr_straps, "y_strap": y_strap,
        "nsdm": nsdm, "psdm": psdm, "npc": npc, "hvtp": hvtp,
    }


PLANS = {"inv": inv_plan}


def plan(template: str, point: dict) -> dict:
    if template not in PLANS:
        raise DistemError(f"no layout plan for template '{template}'")
    return PLANS[template](point)
