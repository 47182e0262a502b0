# Column plan of distem__proof_dff for the row generator (distem.layout.placement).
# One entry a gate column, n row and p row; MNk/MPk are the n and p device of a stage.
#
#   col     0     1     2          3     4          5     6          7      8          9    |  10    11
#   n      MN2   MN3   MN4        MN6   MN7        MN5   MN8        MN10   MN11       MN9  |  MN1   MN12
#   gate   CLKN  D     CLKN/CLKP  MB    CLKP/CLKN  M     CLKP/CLKN  SB     CLKN/CLKP  S    |  CLK   SB
#   diff  CLKP VGND  DN      M     nm      VGND   MB    S      ns     VGND    SB | CLKN VGND Q
#
# Why this order: the four cut columns (the two transmission gates and the
# clock devices of the two feedback stacks, n and p gates on opposite clock
# phases) never stand side by side: between two of them a column whose poly
# runs through (MB, M, SB) leaves the middle band room for both clock nets.
# The feedback stacks keep their clock device by the rail (see the schematic),
# so each stack's data device shares the stored node with its transmission
# gate. The long chain runs clock inverter 2, input inverter, master TG,
# master stack, master forward inverter, slave TG, slave stack, slave forward
# inverter; CLK's inverter and the output inverter share the rail after the
# one break (four nets touch one device each in a row: two chains at least).
#
# A spacer ("+") stands before each column from 3 to 9: one li1 track of
# room more in each gap of the stretch between the first and the last cut
# column. There the middle band must carry both clock nets across each
# other, a contact for each column between two cut ones and the stored
# nodes' ways out. Without spacers the router finds no way through (15
# sites); with these seven, 20 sites; no set of six was found that routes
# (see KNOWN_GAPS.md).
n = ["MN2", "MN3", "MN4", "+", "MN6", "+", "MN7", "+", "MN5", "+", "MN8", "+", "MN10", "+", "MN11", "+", "MN9", "MN1", "MN12"]
p = ["MP2", "MP3", "MP4", "+", "MP6", "+", "MP7", "+", "MP5", "+", "MP8", "+", "MP10", "+", "MP11", "+", "MP9", "MP1", "MP12"]
