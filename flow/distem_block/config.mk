# ORFS design config for distem_block (sky130hd): every registered Distem cell,
# registered by Distem flops (distem__dff_1) and by hd flops.
#
# DISTEM_REPO is the Distem repository; distem/block.py exports it. Without it
# the repo is found from this file's own place (flow/distem_block/ -> ../..),
# so no machine path is written here.
#
# The cells are the registry: every folder of cells/ with a cell.toml. Their
# LEF and GDS are the ones `distem block` has just drawn in build/<cell>/ (the
# GDS the block merges is the GDS that is signed off; the LEF gains the cell's
# mcon cuts, see ADDITIONAL_LEFS); their Liberty is the
# committed lib/ file of the corner the flow is given (tt unless block.py
# passes another). distem/block.py refuses a block whose Verilog leaves a
# registered cell out.
#
# Corners: the hd cells are timed from hd's tt_025C_1v80 Liberty (the
# platform's LIB_FILES; hd has no Liberty near 0.5 V, the lowest is
# ss_n40C_1v28). The distem cells are timed from their own 0.5 V Liberty.
DISTEM_REPO ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
DISTEM_BLOCK = $(DISTEM_REPO)/flow/distem_block
DISTEM_CELLS := $(notdir $(patsubst %/cell.toml,%,$(wildcard $(DISTEM_REPO)/cells/*/cell.toml)))

export DESIGN_NAME     = distem_block
export DESIGN_NICKNAME = distem_block
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DISTEM_BLOCK)/distem_block.v
export SDC_FILE      = $(DISTEM_BLOCK)/constraint.sdc

# The cells' abstracts: DISTEM_LEFS is the folder distem/block.py writes them
# to (each cell's Magic LEF from build/<cell>/ with its mcon cuts added, so
# the router keeps its vias off them); without it, Magic's LEFs as drawn.
DISTEM_LEFS ?=
export ADDITIONAL_LEFS = $(foreach c,$(DISTEM_CELLS),$(if $(DISTEM_LEFS),$(DISTEM_LEFS),$(DISTEM_REPO)/build/$(c))/distem__$(c).lef)
export ADDITIONAL_GDS  = $(foreach c,$(DISTEM_CELLS),$(DISTEM_REPO)/build/$(c)/distem__$(c).gds)
export ADDITIONAL_LIBS ?= $(DISTEM_REPO)/lib/distem__tt_025C_0v50.lib

# The tools never pick a distem cell on their own: only the hand instances.
export DONT_USE_CELLS += distem__*

export PRE_FLOORPLAN_TCL = $(DISTEM_BLOCK)/pre_floorplan.tcl
# The Distem cells are placed and fixed in one column a cell type before
# global placement (place_distem.tcl says why: hvtp across rows).
export POST_TAPCELL_TCL = $(DISTEM_BLOCK)/place_distem.tcl
# CTS must reconnect the Distem flops' clock pins: they are released from
# dont_touch for clock-tree synthesis alone and held again after it. The
# post-CTS timing repair, which runs between the two hooks and could swap a
# released Distem flop for an hd flop of the same function, is skipped: the
# block has no setup or hold violation for it to mend (block.sta gates every
# slack at every corner).
export PRE_CTS_TCL  = $(DISTEM_BLOCK)/pre_cts.tcl
export POST_CTS_TCL = $(DISTEM_BLOCK)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# A small die sized from utilisation: 13 distem__dff_1 (4 + 4 input, 4 + 1
# output), 13 hd flops (4 + 4 input, 4 + 1 output), 8 distem__inv_2,
# 2 distem__error4_1, and the I/O buffers and the clock tree the flow adds.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100
# The adder map and equivalence check are not needed for this block.
export ADDER_MAP_FILE :=
export EQUIVALENCE_CHECK = 0
