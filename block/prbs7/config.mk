# PRBS7 block flow configuration

export DESIGN_NAME = prbs7
export PLATFORM = ihp-sg13g2

# Find the project from this file, so that the flow runs in any clone
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)

# Netlist of the block's own Yosys script
export SYNTH_NETLIST_FILES ?= $(PROJECT_DIR)/build/block/prbs7_synth.v
export SDC_FILE = $(BLOCK_DIR)/prbs7.sdc

# Add the lm_ cells to the kit's
# The platform builds its corner lists from ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS,
# and the flow times with the typical one.
LM_CELLS := $(sort $(basename $(notdir $(wildcard $(PROJECT_DIR)/lef/lm_*.lef))))
export ADDITIONAL_LEFS += $(foreach cell,$(LM_CELLS),$(PROJECT_DIR)/lef/$(cell).lef)
export ADDITIONAL_GDS += $(foreach cell,$(LM_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS += $(PROJECT_DIR)/lib/leakmux_tt_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS += $(PROJECT_DIR)/lib/leakmux_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(PROJECT_DIR)/lib/leakmux_ss_1p08V_125C.lib

# Hold the lm_ instances and the shared outputs, releasing the instances only where
# the flow must rewire their pins
export POST_SYNTH_TCL = $(BLOCK_DIR)/dont_touch.tcl
export PRE_GLOBAL_PLACE_TCL = $(BLOCK_DIR)/release.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/release.tcl

# Build the clock tree of sg13g2_buf_8. The clock's arrival at the flops counts in full
# against the 90 % of the period in which out_p and out_n must settle, and with the
# platform's sg13g2_buf_2 it took 0.26 ns at ss.
export CTS_BUF_LIST = sg13g2_buf_8

# Place the die and core on the track grid (x = 0.48 k, y = 0.42 k), 11 rows of 3.78
# The supply ring takes 16.5 um beside the core. The margin leaves the pins at the die
# edge clear of its via stacks, which came too close to a Metal3 pin with 17.5 um.
export DIE_AREA = 0 0 84.48 86.94
export CORE_AREA = 20.16 22.68 64.32 64.26
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(BLOCK_DIR)/tracks.tcl
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl

# Run OpenROAD on two threads. The block is small, and eight threads on a busy machine
# made global placement 60 times slower than one.
export NUM_CORES ?= 2
