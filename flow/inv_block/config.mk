# ORFS design config for inv_block (sky130hd) with the Distem inverter.
#
# DISTEM_REPO is the Distem repository; distem/block.py exports it. Without it
# the repo is found from this file's own place (flow/inv_block/ -> ../..), so
# no machine path is written here.
#
# Corners: the hd cells are timed from hd's tt_025C_1v80 Liberty (the
# platform's LIB_FILES; hd has no Liberty near 0.5 V, the lowest is
# ss_n40C_1v28). The distem cells are timed from their own 0.5 V Liberty.
DISTEM_REPO ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
DISTEM_BLOCK = $(DISTEM_REPO)/flow/inv_block

export DESIGN_NAME     = inv_block
export DESIGN_NICKNAME = inv_block
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DISTEM_BLOCK)/inv_block.v
export SDC_FILE      = $(DISTEM_BLOCK)/constraint.sdc

export ADDITIONAL_LEFS = $(DISTEM_REPO)/build/inv_2/distem__inv_2.lef
export ADDITIONAL_GDS  = $(DISTEM_REPO)/build/inv_2/distem__inv_2.gds
export ADDITIONAL_LIBS = $(DISTEM_REPO)/lib/distem__tt_025C_0v50.lib

# The tools never pick a distem cell on their own: only the hand instances.
export DONT_USE_CELLS += distem__*

export PRE_FLOORPLAN_TCL = $(DISTEM_BLOCK)/pre_floorplan.tcl

# A small die sized from utilisation: 16 flops and 8 inverters (plus I/O buffers).
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100
# The adder map and equivalence check are not needed for this block.
export ADDER_MAP_FILE :=
export EQUIVALENCE_CHECK = 0
