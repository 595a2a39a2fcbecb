# Foretune lookup on sky130hd

export DESIGN_NAME = foretune_lookup
export PLATFORM    = sky130hd

LOOKUP_ROOT := $(realpath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(LOOKUP_ROOT)/rtl/foretune_lookup.sv
export SDC_FILE      = $(LOOKUP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair at both corners, not only the typical library
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair hold to 0.25 ns, because a 0.1 ns margin left 35 ps at the fast
# corner once the routed wiring was extracted
export HOLD_SLACK_MARGIN  = 0.25
export SETUP_SLACK_MARGIN = 0.5
