# distem_block timing constraints.
# Every value here is a value of flow/distem_block/spec.toml, where each one's
# reason is written; tests/test_block_spec.py compares the two (and block.sta
# compares the routed 6_final.sdc OpenROAD writes from this file). Change the
# spec first, then this file.
current_design distem_block

# The units of every Liberty the block reads; OpenSTA warns when they differ.
set_units -time ns -capacitance pF

set clk_name      core_clock
set clk_port_name clk
set clk_period    5500.0
set clk_io_pct    0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]

# On-chip variation: every cell and net delay, clock and data.
set_timing_derate -early 0.90
set_timing_derate -late  1.10

# Design limits; a pin's own Liberty limit still binds where it is smaller.
set_max_transition  910.0 [current_design]
set_max_capacitance 0.031 [current_design]
set_max_fanout      8     [current_design]
