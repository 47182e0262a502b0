# met.toml with one entry unmet: distem__inv_2 (3 sites) against an area target
# of 2 sites. tests/test_gaps.py: the release is refused, naming one row.

[library]
name = "distem"
version = "0.0.1-test"
section = "The library as data, release"

[[cell]]
key = "inv_2"
function = "Y = !A"
drive = 2
kind = "combinational"
kit_peer = "sky130_fd_sc_hd__inv_2"
central = true
section = "The mission, cells"

[[corner]]
name = "tt_025C_0v50"
section = "The error merge, three corners"

[[corner]]
name = "ss_025C_0v50"
section = "The error merge, three corners"

[[corner]]
name = "ff_025C_0v50"
section = "The error merge, three corners"

[[target]]
measure = "area"
cell = "inv_2"
max = 2
unit = "sites"
section = "The mission, worth"

[[target]]
measure = "delay_ratio"
cell = "inv_2"
corner = "tt_025C_0v50"
max = 0.10
unit = "x kit peer"
section = "The mission, worth"

[[target]]
measure = "energy_ratio"
cell = "inv_2"
corner = "tt_025C_0v50"
max = 1.10
unit = "x kit peer"
section = "The mission, worth"

[[acceptance]]
measure = "signed_off"
cells = "central"
corners = ["tt_025C_0v50", "ss_025C_0v50"]
what = "each central cell checked end to end at tt and ss"
section = "Use cases, the central cells end to end"

[[acceptance]]
measure = "liberty_arcs"
cells = "central"
what = "the views of every central cell, an arc to every output"
section = "Use cases, the views"

[[drill]]
name = "spacing_cut"
cell = "inv_2"
what = "a flat cell with a spacing cut: read from drc count total"
section = "Use cases, fault drills"

[[drill]]
name = "halved_delay"
cell = "inv_2"
what = "a Liberty delay halved: the Liberty check fails"
section = "The spine, fault drills"
