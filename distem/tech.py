"""SKY130 numbers the generator draws with, each with the kit rule it comes from.

All lengths in um. Rule names are those of the SkyWater periphery rules as the
kit's Magic tech file ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech) and
KLayout deck name them. Nothing else in the project writes a design-rule number.
"""

GRID = 0.005                 # manufacturing grid (x.1: all shapes on a 5 nm grid)

# --- row, from sky130_fd_sc_hd (placement site unithd) ---
ROW_HEIGHT = 2.72            # unithd site height
SITE_WIDTH = 0.46            # unithd site width
RAIL_WIDTH = 0.48            # met1 VPWR/VGND rails, centred on the row edges
LI_RAIL_WIDTH = 0.17         # li1 rail under each met1 rail (li.1 width)
NWELL_Y0 = 1.305             # n-well bottom edge of the hd row (row convention)
NWELL_OVERHANG = 0.19        # n-well beyond the cell's left/right/top edge (row convention)

# --- diffusion (diff/tap) ---
DIFF_W_MIN = 0.15            # diff/tap.1  diffusion width
DIFF_SPACE = 0.27            # diff/tap.3  diffusion spacing
NWELL_ENC_PDIFF = 0.18       # diff/tap.8  n-well enclosure of p diffusion
NDIFF_NWELL_SPACE = 0.34     # diff/tap.9  n diffusion to n-well spacing
NWELL_W_MIN = 0.84           # nwell.1     n-well width

# --- poly ---
POLY_W = 0.15                # poly.1a     poly width = gate length
POLY_SPACE = 0.21            # poly.2      poly spacing
POLY_DIFF_SPACE = 0.075      # poly.4      poly to diffusion spacing
DIFF_EXT_GATE = 0.25         # poly.7      diffusion extension past the gate
POLY_EXT_GATE = 0.13         # poly.8      poly extension past diffusion (end cap)

# --- licon ---
LICON = 0.17                 # licon.1     contact size (square)
LICON_SPACE = 0.17           # licon.2     contact spacing
DIFF_ENC_LICON = 0.04        # licon.5a    diffusion enclosure of contact
DIFF_ENC_LICON_1D = 0.06     # licon.5c    ... in one direction
POLY_ENC_LICON = 0.05        # licon.8     poly enclosure of poly contact
POLY_ENC_LICON_1D = 0.08     # licon.8a    ... in one direction
LICON_GATE_SPACE = 0.055     # licon.11    diffusion contact to gate
PC_DIFF_SPACE = 0.19         # licon.14    poly contact to diffusion
PC_PDIFF_SPACE = 0.235       # licon.9 + psdm.5a  poly contact to p diffusion (Magic's sky130A.tech)

# --- li1 ---
LI_W = 0.17                  # li.1        li1 width
LI_SPACE = 0.17              # li.3        li1 spacing
LI_ENC_LICON_1D = 0.08       # li.5        li1 enclosure of licon in one direction
LI_AREA_MIN = 0.0561         # li.6        li1 minimum area (um^2)

# --- mcon / met1 ---
MCON = 0.17                  # ct.1        mcon size
MCON_SPACE = 0.19            # ct.2        mcon spacing
M1_ENC_MCON = 0.03           # met1.4      met1 enclosure of mcon
M1_ENC_MCON_1D = 0.06        # met1.5      ... in one direction
M1_W = 0.14                  # met1.1      met1 width
M1_SPACE = 0.14              # met1.2      met1 spacing
M1_AREA_MIN = 0.083          # met1.6      met1 minimum area (um^2)

# --- implants and wells ---
SDM_ENC_DIFF = 0.125         # nsd.5a/psd.5a implant enclosure of diffusion
SDM_SPACE = 0.38             # nsd.2/psd.2 implant spacing
# The kit's tap cell (sky130_fd_sc_hd__tapvpwrvgnd_1) puts psdm up to 0.975 and
# nsdm from 1.395: a neighbour's nsdm must stop 0.38 (nsd.2) below the tap's nsdm,
# its psdm start 0.38 (psd.2) above the tap's psdm.
TAP_PSDM_Y1 = 0.975
TAP_NSDM_Y0 = 1.395
NSDM_Y1 = round(TAP_NSDM_Y0 - SDM_SPACE, 3)   # 1.015
# The tap cell's GDS also has nsdm under VGND and psdm under VPWR, 0.19 past the
# row edge: our stripes run to the same lines so they merge with it (nsd.2/psd.2).
SDM_OVERHANG = 0.19
PSDM_Y0 = round(TAP_PSDM_Y1 + SDM_SPACE, 3)   # 1.355
LVTN_ENC_GATE = 0.18         # lvtn.4b     lvtn enclosure of the lvt gate (Magic draws lvtn so)
LVTN_SPACE = 0.38            # lvtn.2      lvtn spacing
# Every cell keeps its lvtn half a spacing inside each edge, so two distem cells
# placed side by side, mirrored across a rail or corner to corner keep lvtn.2,
# and the lvtn stays clear of a neighbouring row's hd gates.
LVTN_KEEP_IN = round(LVTN_SPACE / 2, 3)
PWELL_Y1 = NSDM_Y1

# hvtp: every hd cell, fill and tap included, carries hvtp from y = 1.25 up to the
# VPWR edge across its whole width. Ours has none over its pfet_01v8 devices, so
# two hd cells could meet corner to corner at ours (hvtp.1/hvtp.2, 0.38). A strip
# one hvtp width wide, centred on each side edge over the same rows, merges with
# the neighbour's hvtp (a distem neighbour has the same strip there) and stands
# alone at a row end; it stays clear of our gates (hvtp.4).
# sky130hd routing tracks ($FLOW_HOME/platforms/sky130hd/make_tracks.tcl): the
# block router's li1 grid. The hd cells put their pins on its points.
LI_TRACK_X0, LI_TRACK_X_PITCH = 0.23, 0.46
LI_TRACK_Y0, LI_TRACK_Y_PITCH = 0.17, 0.34

HVTP_W = 0.38                # hvtp.1      hvtp width
HVTP_Y0 = 1.25               # row convention: hd hvtp bottom edge
HVTP_EDGE = round(HVTP_W / 2, 3)
HVTP_GATE_SPACE = 0.18       # hvtp.4      hvtp to a non-hvt pfet gate

# npc: the hd cells draw it as a full-width stripe, most of them (289 of 432)
# from 0.975 to 1.345; ours is the same stripe so it merges with theirs
# (npc.1 width / npc.2 spacing 0.27) and the A poly contact sits inside it.
NPC_ENC_PC = 0.10            # licon.15    npc enclosure of poly contact
NPC_W = 0.27                 # npc.1       npc width
NPC_SPACE = 0.27             # npc.2       npc spacing (merge when closer)
NPC_DIFF_LICON_SPACE = 0.09  # licon.4     diffusion contact to npc
NPC_Y0 = 0.975
NPC_Y1 = 1.345           # p-well marker (VNB) covers the n half of the row


def on_grid(x: float) -> bool:
    return abs(round(x / GRID) * GRID - x) < 1e-9


def snap(x: float) -> float:
    """Round to the 5 nm grid (coordinates are computed, then snapped once)."""
    return round(round(x / GRID) * GRID, 3)

# --- the cut a cell's LEF must carry for the router (block flow) ---
# mcon (li1 to met1 contact) is GDS layer 67/44 in the kit's layer map and the
# CUT layer "mcon" of the sky130hd technology LEF; ct.1: exactly 0.17 square,
# ct.2: 0.19 spacing. Magic's `lef write` leaves a cell's cuts out, so a router
# that reaches a pin on li1 may drop its own mcon onto the cell's.
MCON_GDS = (67, 44)
MCON_LEF = "mcon"
