# Column plan of distem__proof_latch for the row generator (distem.layout.placement).
# One entry a gate column, n row and p row; MNk/MPk are the n and p device of a stage.
#
#   col      0       1      2       3    |   4      5
#   n      MN2     MN4    MN5     MN1    |  MN3    MN6
#   p      MP2     MP4    MP5     MP1    |  MP3    MP6
#   gate   GATE/GN QN     GN/GATE GATE      X      QN      (n/p where the poly is cut)
#   diff   D  X  nfb  VGND  GN   |   QN  VGND  Q         (n; p the same with pfb, VPWR)
#
# Why this order: the input transmission gate (col 0) and the feedback stack's
# clock devices (col 2) take opposite clock phases on their n and p gates, so
# their poly is cut and each half contacted; two such columns side by side
# would have to cross GATE and GN in the middle band, which one li1 track and
# the row's height cannot hold. The stack's data device (col 1, gate QN, poly
# through) stands between them; the stack keeps its clock device by the rail
# (see the schematic) so that it shares the rail with the clock inverter
# (col 3), which drives GN right beside the column that needs it. One break:
# the forward and output inverters share the rail after it.
#
# A spacer ("+") stands before every column: one li1 track of room more in
# each gap. The middle band between the two cut columns must carry GATE and
# GN across each other and QN's contact; the row's ends hold D's and Q's pins.
# With fewer spacers (the sets tried, of up to five) the router found no way
# through; the latch is then 9 sites, with them 13 (dlxtp_1: 12).
n = ["+", "MN2", "+", "MN4", "+", "MN5", "+", "MN1", "+", "MN3", "+", "MN6"]
p = ["+", "MP2", "+", "MP4", "+", "MP5", "+", "MP1", "+", "MP3", "+", "MP6"]
