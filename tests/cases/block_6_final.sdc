###############################################################################
# Created by write_sdc
###############################################################################
current_design distem_block
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name core_clock -period 5500.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {core_clock}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {din[0]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {din[1]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {din[2]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {din[3]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {din[4]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {din[5]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {din[6]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {din[7]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {err[0]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {err[1]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {err[2]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {err[3]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {err[4]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {err[5]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {err[6]}]
set_input_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {err[7]}]
set_output_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {dout[0]}]
set_output_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {dout[1]}]
set_output_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {dout[2]}]
set_output_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {dout[3]}]
set_output_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {dout[4]}]
set_output_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {dout[5]}]
set_output_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {dout[6]}]
set_output_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {dout[7]}]
set_output_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {err_any[0]}]
set_output_delay 1100.0000 -clock [get_clocks {core_clock}] -add_delay [get_ports {err_any[1]}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9000
set_timing_derate -late 1.1000
###############################################################################
# Design Rules
###############################################################################
set_max_transition 910.0000 [current_design]
set_max_capacitance 0.0310 [current_design]
set_max_fanout 8.0000 [current_design]
