# azumo_cal on the kit's stock OpenROAD flow
export DESIGN_NAME = azumo_cal
export PLATFORM    = ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/azumo_cal.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty from the kit
# The platform keeps an older copy of the same views, so we point every step at the kit's files
# to repair against what the sign-off reading loads.
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS        = slow fast

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_SOURCE)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl
