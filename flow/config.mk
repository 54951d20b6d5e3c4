# =============================================================================
# config.mk  ORFS settings for adc_logic on ihp-sg13g2
# =============================================================================

SOURCE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME        = adc_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SOURCE_ROOT)/rtl/adc_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SOURCE_ROOT)/flow/constraint.sdc

# Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
# The power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.65

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid. run.sh writes tracks on a
# 0.48 um by 0.42 um grid into the build folder.
export MAKE_TRACKS              = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill
# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
