# distem_block timing constraints.
# The period is set by the slowest stage: a Distem cell timed from its 0.5 V
# Liberty between two hd flops timed from hd's tt_025C_1v80 Liberty (sub-ns).
# The slowest is distem__error4_1's falling output (the four-high pfet stack)
# at ss_025C_0v50: about 1.5-2.1 us over its tables (0.45-0.7 us at tt).
# 2500 ns leaves every corner's path through each Distem cell positive slack
# without hiding a broken arc (a missing or absurd arc still shows in
# report_checks, which the sign-off reads through each cell type).
current_design distem_block

set clk_name      core_clock
set clk_port_name clk
set clk_period    2500.0
set clk_io_pct    0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
