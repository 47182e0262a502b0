"""The generator's rules in integer nanometres, derived from distem.tech.

distem.tech holds every design-rule number with the rule it comes from; this
module only converts them and combines them into the shapes a via or a wire
takes and the spacings the router and the shape check keep. Nothing here is
a new rule number.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import tech as T


def nm(um: float) -> int:
    return int(round(um * 1000))


GRID = nm(T.GRID)                       # 5
ROW_H = nm(T.ROW_HEIGHT)                # 2720
SITE = nm(T.SITE_WIDTH)                 # 460

# --- wires the router draws --------------------------------------------------
LI_W = nm(T.LI_W)                       # li.1
LI_SPACE = nm(T.LI_SPACE)               # li.3
M1_W = nm(T.M1_W)                       # met1.1
M1_SPACE = nm(T.M1_SPACE)               # met1.2
POLY_W = nm(T.POLY_W)                   # poly.1a
POLY_SPACE = nm(T.POLY_SPACE)           # poly.2
POLY_DIFF = nm(T.POLY_DIFF_SPACE)       # poly.4

# --- contacts -----------------------------------------------------------------
LICON = nm(T.LICON)                     # licon.1
LICON_SPACE = nm(T.LICON_SPACE)         # licon.2
PC_DIFF = nm(T.PC_DIFF_SPACE)           # licon.14: poly contact to diffusion
PC_PDIFF = nm(T.PC_PDIFF_SPACE)         # licon.9 + psdm.5a: poly contact to p diffusion
DIFF_ENC = nm(T.DIFF_ENC_LICON)         # licon.5a
DIFF_ENC_1D = nm(T.DIFF_ENC_LICON_1D)   # licon.5c
GATE_LICON = nm(T.LICON_GATE_SPACE)     # licon.11
POLY_ENC = nm(T.POLY_ENC_LICON)         # licon.8
POLY_ENC_1D = nm(T.POLY_ENC_LICON_1D)   # licon.8a
LI_ENC_1D = nm(T.LI_ENC_LICON_1D)       # li.5
LI_AREA = int(round(T.LI_AREA_MIN * 1e6))   # li.6, nm^2
MCON = nm(T.MCON)                       # ct.1
MCON_SPACE = nm(T.MCON_SPACE)           # ct.2
M1_ENC = nm(T.M1_ENC_MCON)              # met1.4
M1_ENC_1D = nm(T.M1_ENC_MCON_1D)        # met1.5
M1_AREA = int(round(T.M1_AREA_MIN * 1e6))   # met1.6, nm^2
NPC_ENC = nm(T.NPC_ENC_PC)              # licon.15 (Magic's npc enclosure of a poly contact)
NPC_W = nm(T.NPC_W)                     # npc.1
NPC_SPACE = nm(T.NPC_SPACE)             # npc.2
NPC_DCON = nm(T.NPC_DIFF_LICON_SPACE)   # licon.4: diffusion contact to npc

# --- devices --------------------------------------------------------------------
DIFF_SPACE = nm(T.DIFF_SPACE)           # diff/tap.3
DIFF_EXT = nm(T.DIFF_EXT_GATE)          # poly.7
POLY_EXT = nm(T.POLY_EXT_GATE)          # poly.8
# Gate edge to the centre of a contacted source/drain column (licon.11 + half a licon)
CONTACT_HALF = GATE_LICON + LICON // 2              # 140
CONTACT_GAP = 2 * GATE_LICON + LICON                # 280 between two gates sharing a contact
END_GAP = GATE_LICON + LICON + DIFF_ENC             # 265 gate edge to diffusion end, contacted
# Between gates sharing an uncontacted node: poly.2, widened so that a poly
# contact pad centred on either gate (licon.8) keeps poly.2 from the other gate;
# every gate needs its contact somewhere in the middle band, where both run.
PLAIN_GAP = (LICON + 2 * POLY_ENC - POLY_W) // 2 + POLY_SPACE   # 270
# Two fingers of different widths sharing diffusion: the wider one's diffusion runs
# poly.7 past its gate at full width, and the narrower gate's poly keeps poly.4 from it.
JOG_GAP = DIFF_EXT + POLY_DIFF                      # 325
assert END_GAP >= DIFF_EXT, "a contacted diffusion end must reach poly.7"

# A routing spacer ("+" in a column plan) widens a gap by one li1 track (li.1 + li.3).
SPACER = LI_W + LI_SPACE                            # 340

# --- vias as the router draws them (centred on a grid node) ---------------------
MCON_PAD_LONG = MCON + 2 * M1_ENC_1D    # 290: met1 over mcon along the wire
MCON_PAD_SHORT = MCON + 2 * M1_ENC      # 230: ... across it
PC_POLY_W = LICON + 2 * POLY_ENC        # 270: poly pad over a poly contact (x)
PC_POLY_H = LICON + 2 * POLY_ENC_1D     # 330: ... (y)
PC_LI_H = LICON + 2 * LI_ENC_1D         # 330: li1 pad over a poly contact (y; 170 in x)
PC_NPC = LICON + 2 * NPC_ENC            # 370: npc square Magic grows around a poly contact
# A cut gate column stacks its two poly contacts in the middle band: licon.14 from
# the n diffusion, a pad (licon.8), poly.2, a pad, licon.9 from the p diffusion.
CUT_BAND = PC_DIFF + LICON + POLY_ENC + POLY_SPACE + POLY_ENC + LICON + PC_PDIFF   # 1075
# Those two heights are forced, so a neighbouring gate's contact cannot dodge them
# vertically: gates beside a cut column stand far enough that two contact pads
# centred on them keep poly.2 side by side.
CUT_GAP = PC_POLY_W - POLY_W + POLY_SPACE                                         # 330
assert PC_LI_H * LICON >= LI_AREA, "a lone poly-contact li1 pad must meet li.6"

# --- keep-ins at the cell's side edges, so an abutting neighbour keeps each
# spacing (half a spacing each side) ---------------------------------------------
EDGE_KEEP = {"li": LI_SPACE // 2, "m1": M1_SPACE // 2, "poly": POLY_SPACE // 2,
             "diff": DIFF_SPACE // 2}
# lvtn kept LVTN_KEEP_IN inside each edge (lvtn.4b around the gate) and the
# p gates kept hvtp.4 from the hvtp edge strips: both give the same gate keep-in.
GATE_EDGE_KEEP = max(nm(T.LVTN_KEEP_IN + T.LVTN_ENC_GATE), nm(T.HVTP_EDGE + T.HVTP_GATE_SPACE))

# --- the row, vertically ----------------------------------------------------------
# n diffusion starts where its lvtn (lvtn.4b) stays LVTN_KEEP_IN above the VGND edge
# and the poly end cap (poly.8) stays half a poly space (poly.2) from it.
N_Y0 = max(nm(T.LVTN_KEEP_IN + T.LVTN_ENC_GATE), POLY_SPACE // 2 + POLY_EXT)
# p diffusion ends where its poly end cap stays half a poly space below the VPWR edge.
P_Y1 = ROW_H - (POLY_SPACE // 2 + POLY_EXT)
NWELL_Y0 = nm(T.NWELL_Y0)
# n diffusion top: diff/tap.9 from the n-well; p diffusion bottom: diff/tap.8 inside it.
N_Y1_MAX = NWELL_Y0 - nm(T.NDIFF_NWELL_SPACE)
P_Y0_MIN = NWELL_Y0 + nm(T.NWELL_ENC_PDIFF)
NPC_Y0, NPC_Y1 = nm(T.NPC_Y0), nm(T.NPC_Y1)
# Diffusion contacts keep licon.4 from the row's npc stripe.
N_CONTACT_TOP = NPC_Y0 - NPC_DCON
P_CONTACT_BOTTOM = NPC_Y1 + NPC_DCON
LI_RAIL_HALF = nm(T.LI_RAIL_WIDTH) // 2   # 85
# A contact stripe not on a rail ends li.5 + li.3 short of the li1 rail.
N_CONTACT_BOTTOM_MIN = LI_RAIL_HALF + LI_SPACE + LI_ENC_1D
P_CONTACT_TOP_MAX = ROW_H - N_CONTACT_BOTTOM_MIN
assert N_Y0 + DIFF_ENC_1D >= N_CONTACT_BOTTOM_MIN
# The widest device a row holds: the n contact stripe stays licon.4 below the npc
# stripe (and diff/tap.9 holds), the p diffusion stays diff/tap.8 inside the n-well.
N_W_MAX = min(N_Y1_MAX, N_CONTACT_TOP + DIFF_ENC_1D) - N_Y0
P_W_MAX = P_Y1 - max(P_Y0_MIN, P_CONTACT_BOTTOM - DIFF_ENC_1D)
W_MIN = LICON + 2 * DIFF_ENC_1D          # a contact stripe fits (licon.1, licon.5c)

# --- the routing grid -----------------------------------------------------------
Y_STEP = LI_W // 2                       # 85: half an li1 track
# sky130hd routing tracks ($FLOW_HOME/platforms/sky130hd/make_tracks.tcl): li1 x
# 0.23 + 0.46k, y 0.17 + 0.34k. Pins cover one such point with room for an mcon.
PIN_X0, PIN_X_PITCH = nm(T.LI_TRACK_X0), nm(T.LI_TRACK_X_PITCH)
PIN_Y0, PIN_Y_PITCH = nm(T.LI_TRACK_Y0), nm(T.LI_TRACK_Y_PITCH)
# A pin point keeps a block router's met1 pad (ct.1 + met1.5 each way) plus met1.2
# clear of our own met1, and stays off the met1 rails.
PIN_M1_KEEP = MCON_PAD_LONG // 2 + M1_SPACE
RAIL_M1_HALF = nm(T.RAIL_WIDTH) // 2


@dataclass(frozen=True)
class Spacing:
    space: int
    name: str
    kind: str     # "conductor": nets may not meet, one net may not notch;
                  # "cut": every pair, whatever the net; "plain": every pair


# Model layers: ndiff, pdiff, gatepoly (device gates and their fixed extensions), poly
# (router poly: wires and contact pads), pc (poly contact cuts), dcon (diffusion
# contact cut regions), li, mcon, m1, npc.
SPACING: dict[tuple[str, str], Spacing] = {
    ("li", "li"): Spacing(LI_SPACE, "li.3", "conductor"),
    ("m1", "m1"): Spacing(M1_SPACE, "met1.2", "conductor"),
    ("poly", "poly"): Spacing(POLY_SPACE, "poly.2", "conductor"),
    ("poly", "gatepoly"): Spacing(POLY_SPACE, "poly.2", "conductor"),
    ("gatepoly", "gatepoly"): Spacing(POLY_SPACE, "poly.2", "conductor"),
    ("poly", "ndiff"): Spacing(POLY_DIFF, "poly.4", "plain"),
    ("poly", "pdiff"): Spacing(POLY_DIFF, "poly.4", "plain"),
    ("pc", "pc"): Spacing(LICON_SPACE, "licon.2", "cut"),
    ("pc", "dcon"): Spacing(LICON_SPACE, "licon.2", "cut"),
    ("dcon", "dcon"): Spacing(LICON_SPACE, "licon.2", "cut"),
    ("pc", "ndiff"): Spacing(PC_DIFF, "licon.14", "plain"),
    ("pc", "pdiff"): Spacing(PC_PDIFF, "licon.9", "plain"),
    ("mcon", "mcon"): Spacing(MCON_SPACE, "ct.2", "cut"),
    ("npc", "dcon"): Spacing(NPC_DCON, "licon.4", "plain"),
    ("npc", "npc"): Spacing(NPC_SPACE, "npc.2", "conductor"),
}
CONDUCTORS = ("li", "m1", "poly", "gatepoly")
