# distem__proof_latch: test case of the row layout generator, not a library
# cell. Positive D latch (transparent while GATE = 1) with its own clock
# inverter, a clocked-inverter feedback and an output inverter, 12 devices.
name = "distem__proof_latch"
inputs = ["D", "GATE"]
outputs = ["Q"]
# The kit cell of the same function (for comparisons only).
kit_peer = "sky130_fd_sc_hd__dlxtp_1"
# Sequential: Q is not a combinational function of the inputs. kind: a
# transparent-high latch (Q follows D while GATE = 1 and holds the last value
# after GATE falls); clock: its gate input. distem.proofs checks it with
# distem.seqbench (capture_check(..., pins=("D", "GATE", "Q"), kind="latch")).
kind = "latch"
clock = "GATE"

[function]
# left empty on purpose: Q = "D" would claim a combinational buffer; see kind.
