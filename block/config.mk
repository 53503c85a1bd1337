# ixo_slice on ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
VIEWS := $(abspath $(BLOCK_DIR)/../build)

export DESIGN_NAME = ixo_slice
export DESIGN_NICKNAME = ixo_slice
export PLATFORM = ihp-sg13g2

# Take the structural top as it is written
export VERILOG_FILES = $(BLOCK_DIR)/ixo_slice.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/ixo_slice.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# Add the ixolap views to the kit's at both corners
# Take the kit's own Liberty: the platform's copy is an older revision whose tables differ.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export ADDITIONAL_LEFS = $(VIEWS)/lef/ixolap.lef
export ADDITIONAL_GDS = $(wildcard $(VIEWS)/gds/ixo_*.gds)
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib $(VIEWS)/lib/ixolap_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib $(VIEWS)/lib/ixolap_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib $(VIEWS)/lib/ixolap_fast_1p32V_m40C.lib
export CORNERS = slow fast

# Floorplan with room for a narrow supply ring
export DIE_AREA = 0 0 59.52 56.7
export CORE_AREA = 9.6 11.34 49.92 45.36
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(BLOCK_DIR)/fastroute.tcl
export PLACE_DENSITY = 0.5

# Keep every clock net within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# Repair hold at both corners with some margin
export HOLD_SLACK_MARGIN = 0.05

# Fill without decap cells, which break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
