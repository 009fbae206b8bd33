# larix_top on asap7 through the stock OpenROAD flow scripts

LARIX_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LARIX_ROOT := $(abspath $(LARIX_FLOW)/..)

export PLATFORM         = asap7
export DESIGN_NAME      = larix_top
export DESIGN_NICKNAME  = larix_top

# slang reads the package and the modules in one go
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(LARIX_ROOT)/rtl/*.sv))
export SDC_FILE           = $(LARIX_FLOW)/larix_top.sdc
export LARIX_SDC          = $(SDC_FILE)

# The SDC derives its periods from named values, which the flow's own period scan can't
# read, so abc gets the lane clock's period here.
export ABC_CLOCK_PERIOD_IN_PS = 500

# corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# The lanes reach mux4's data gates over a short wire. An output buffer costs them 30 ps at
# the slow corner, more than the mux4 window leaves, so only the inputs are buffered.
export BUFFER_PORTS_ARGS = -inputs

# timing repair, in ps
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LARIX_FLOW)/post_cts.tcl

# routing
export DETAILED_ROUTE_END_ITERATION = 20
