export DESIGN_NAME = sar_control
export PLATFORM = ihp-sg13g2

PDK_ROOT ?= /opt/pdk
PROJECT_ROOT = $(abspath $(DESIGN_DIR)/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# libraries
# The flow repairs against the kit's own Liberty, which the reports read too.
# The platform's copy is an older revision.
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# The platform's list without sg13g2_lgcp_1, the comparator gate. The platform appends
# to the list after this file is read, so only override keeps the cell usable.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

# floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die. The core's
# corners lie on the site and row grid (0.48 um by 3.78 um).
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# clock tree
# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so the rows get filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# run
export OR_SEED = 7
export NUM_CORES = 2
