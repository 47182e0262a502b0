# Runs before clock-tree synthesis (ORFS PRE_CTS_TCL hook).
# CTS reconnects every clock sink to a buffer of the tree it builds, and
# OpenROAD refuses to reconnect a pin of a dont_touch instance. So the Distem
# flops (the distem instances with a register clock pin, from their Liberty's
# `clock : true`) are released for CTS alone; post_cts.tcl holds them again
# before anything can resize them (config.mk skips the post-CTS repair that
# would run in between, SKIP_CTS_REPAIR_TIMING).
set distem_flops {}
foreach inst [get_cells -filter "ref_name =~ distem__*" *] {
  foreach pin [get_pins -of_objects $inst] {
    if {[get_property $pin is_register_clock]} {
      lappend distem_flops $inst
      break
    }
  }
}
if {[llength $distem_flops] == 0} {
  error "pre_cts: no distem flop among the distem instances"
}
foreach inst $distem_flops {
  unset_dont_touch $inst
}
puts "pre_cts: [llength $distem_flops] distem flops released for clock-tree synthesis"
