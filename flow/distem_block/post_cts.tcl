# Runs after clock-tree synthesis (ORFS POST_CTS_TCL hook): every Distem
# instance is dont_touch again (see pre_floorplan.tcl and pre_cts.tcl), so no
# later resizing step swaps a Distem flop for a kit one of the same function.
set distem_insts [get_cells -filter "ref_name =~ distem__*" *]
foreach inst $distem_insts {
  set_dont_touch $inst
}
puts "post_cts: [llength $distem_insts] distem instances dont_touch again"
