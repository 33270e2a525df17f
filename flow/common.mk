# Settings shared by the logic blocks

export PLATFORM = asap7
export DESIGN_NICKNAME = $(DESIGN_NAME)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
# OPENROAD_CLKGATE turns clock_gate into the platform's ICG cell, and ASAP7_CELLS brings in
# the inverter that carries lane_rx's word clock; without them the gating and that clock's
# pin disappear from the netlist.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE -D ASAP7_CELLS
export SDC_FILE = $(BLOCK_DIR)/$(DESIGN_NAME).sdc

# Map at the slow corner and repair at both ends
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Margins in ps, the units of the ASAP7 Liberty
export SETUP_SLACK_MARGIN ?= 10
export HOLD_SLACK_MARGIN ?= 10

export CORE_ASPECT_RATIO ?= 1
export CORE_MARGIN ?= 2
