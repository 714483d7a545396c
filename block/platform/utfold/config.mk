# utfold platform

# Technology and cells
export TECH_LEF = $(PLATFORM_DIR)/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/utfold.lef
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds)) $(ADDITIONAL_GDS)

# Corners
export CORNERS = ss tt
export SS_LIB_FILES = $(PLATFORM_DIR)/lib/utfold_ss.lib
export TT_LIB_FILES = $(PLATFORM_DIR)/lib/utfold_tt.lib
export LIB_FILES = $(SS_LIB_FILES) $(TT_LIB_FILES)

# Every timed cell may be used, and the flow asks for the list
export DONT_USE_CELLS ?=
export FILL_CELLS ?= uf_fill_8 uf_fill_4 uf_fill_2 uf_fill_1

# Ties and buffers
export TIEHI_CELL_AND_PORT = uf_tie_1 HI
export TIELO_CELL_AND_PORT = uf_tie_1 LO
export MIN_BUF_CELL_AND_PORTS = uf_buf_1 A Y
export ABC_DRIVER_CELL = uf_buf_1
export ABC_LOAD_IN_FF = 5
export CTS_BUF_LIST ?= uf_buf_4

# Floorplan
export PLACE_SITE = utfold_hv
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl

# Taps come from the platform's own script, never from tapcell
export TAP_CELL_NAME = uf_tap_1
export TAP_PITCH_SITES = 58
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

# Place
export PLACE_DENSITY ?= 0.60

# Route
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met2
export MAX_ROUTING_LAYER ?= met4
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# Extraction and stream out
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/utfold.lyt

# Leave out the flow's IR-drop analysis
export PWR_NETS_VOLTAGES ?=
export GND_NETS_VOLTAGES ?=
