# distem__proof_dff: test case of the row layout generator, not a library
# cell. Rising-edge master-slave D flip-flop of the form of
# sky130_fd_sc_hd__dfxtp_1 (clock inverters CLK -> CLKN -> CLKP, input
# inverter, transmission-gate master and slave with clocked-inverter
# feedback, output inverter), 24 devices.
name = "distem__proof_dff"
inputs = ["CLK", "D"]
outputs = ["Q"]
# The kit cell of the same function (for comparisons only).
kit_peer = "sky130_fd_sc_hd__dfxtp_1"
# Sequential: kind, a rising-edge flop (Q takes D at each rising CLK edge and
# holds it otherwise); clock, its clock input. distem.proofs checks it with
# distem.seqbench (capture_check(..., pins=("D", "CLK", "Q"), kind="flop")).
kind = "flop"
clock = "CLK"

[function]
# Q is the stored state (the ff group below).
Q = "IQ"

[ff]
state = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "D"
