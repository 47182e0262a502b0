# Runs before floorplan (ORFS PRE_FLOORPLAN_TCL hook).
# The distem cells must be dont_touch, or global placement/resizing removes or
# swaps them (they look like plain inverters). The power-grid step skips
# dont_touch instances when it connects supply pins, so connect their power
# pins here first, with the same net names as the platform's pdn.tcl.
set distem_insts [get_cells -filter "ref_name =~ distem__*" *]
if {[llength $distem_insts] == 0} {
  error "pre_floorplan: no distem__* instances in the synthesized netlist"
}
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
# Their signal nets are dont_touch too: the block tests a distem cell driving
# an hd flop and driven by one, with nothing in between. Left open, the
# resizer tries to cure the inverter's 0.5 V output slew at the hd flop's D
# pin (hd limit 1.5 ns, from its 1.8 V Liberty) by buffering, cannot, and
# (OpenROAD 26Q2) loops in repair_design until it crashes. STA sign-off still
# reports those slews: block.sta counts them as the known gap (hd has no 0.5 V
# Liberty) and fails on any other limit violation (distem/block.py).
# A flop's clock pin (its Liberty `clock : true`) is the exception: the clock
# net belongs to clock-tree synthesis, which must buffer it like any other
# sink's, so it is left free.
set n_nets 0
set n_clock 0
foreach inst $distem_insts {
  set_dont_touch $inst
  foreach pin [get_pins -of_objects $inst] {
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq ""} {
      continue
    }
    if {[get_property $pin is_register_clock]} {
      incr n_clock
      continue
    }
    set_dont_touch $net
    incr n_nets
  }
}
puts "pre_floorplan: [llength $distem_insts] distem instances connected and dont_touch ($n_nets signal pins' nets dont_touch, $n_clock clock pins left to CTS)"
