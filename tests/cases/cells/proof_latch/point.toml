# Sizing point of this generator test case (widths in um, one finger each;
# L = 0.15 um). Keys are the schematic's width parameters in lower case:
#   wn  nfet_01v8_lvt of every stage but the output (clock and data inverters,
#       transmission gates, clocked feedback inverters)
#   wp  pfet_01v8 of the same stages
#   wno / wpo  nfet / pfet of the output inverter that drives Q
# At 0.5 V the lvt nfet carries about 1.7x the pfet's current per um, so the
# pfets are drawn wider; the output inverter matches distem__inv_2's point
# (0.50 / 1.00, rise and fall within about 10 %). wn stays at the minimum to
# keep the internal nodes light. wp = 0.55 leaves the middle band (n diffusion
# top to p diffusion bottom) 1.145 um tall: a cut gate column stacks two poly
# contacts there (licon.14 + pad + poly.2 + pad + licon.9 asks 1.075 um).
[widths]
wn = 0.42
wp = 0.55
wno = 0.50
wpo = 1.00

# Range the sizing loop may move each width in, within the row's limits
# (n diffusion <= 0.515 um; p diffusion <= 1.0 um:
# diff/tap.8 to the n-well edge; 0.42 um: the kit's minimum device width).
# wn + wp stay within 1.04 um: a cut gate column stacks two poly contacts in
# the middle band (1.075 um: distem.layout.rules.CUT_BAND); beyond it the
# generator refuses, naming the column and the width keys.
[bounds]
wn = [0.42, 0.46]
wp = [0.42, 0.58]
wno = [0.42, 0.515]
wpo = [0.42, 1.00]
