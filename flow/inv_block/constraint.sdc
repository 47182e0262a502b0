# inv_block timing constraints.
# The period is set by the slowest stage: a distem__inv_2 timed from its
# 0.5 V Liberty (tens to a few hundred ns) between two hd flops timed from
# hd's tt_025C_1v80 Liberty (sub-ns). 1000 ns leaves room for the inverter's
# slow corner tables without hiding a broken arc (a missing or absurd arc
# still shows in report_checks).
current_design inv_block

set clk_name      core_clock
set clk_port_name clk
set clk_period    1000.0
set clk_io_pct    0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
