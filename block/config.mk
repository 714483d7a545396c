# PRBS17 block

export BLOCK_BUILD ?= $(abspath build/block)

export DESIGN_NAME = prbs17
export PLATFORM = utfold
export PLATFORM_DIR = $(BLOCK_BUILD)/platform/utfold

# The netlist is structural, so synthesis only copies it
export VERILOG_FILES = $(BLOCK_BUILD)/prbs17.v
export SYNTH_NETLIST_FILES = $(BLOCK_BUILD)/prbs17.v
export SDC_FILE = $(abspath block/constraint.sdc)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Keep the netlist's own buffers and ports as written
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1

export OR_SEED = 1

# keep the tie cell through the dead-logic pass of floorplan, then release it
export PRE_FLOORPLAN_TCL = $(abspath block/keep_tie.tcl)
export POST_FLOORPLAN_TCL = $(abspath block/release_tie.tcl)
