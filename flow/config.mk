# ----------------------------------------------------------------------------
# config.mk   ORFS design configuration of caytune_cal
# ----------------------------------------------------------------------------

CAYTUNE_FLOW := $(dir $(abspath $(DESIGN_CONFIG)))
CAYTUNE_ROOT := $(abspath $(CAYTUNE_FLOW)..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME           = caytune_cal
export DESIGN_NICKNAME       = caytune_cal
export PLATFORM              = ihp-sg13g2
export VERILOG_FILES         = $(CAYTUNE_ROOT)/rtl/caytune_cal.sv
export SYNTH_HDL_FRONTEND    = slang
export SDC_FILE              = $(CAYTUNE_FLOW)caytune_cal.sdc
export DONT_USE_CELLS        = $(shell grep -v '^\#' $(CAYTUNE_FLOW)dont_use.txt)
export CORNERS               = slow fast

# The area script maps to about 80 fewer cells than the speed script, so
# the logic leaks about 7% less in power-down, and setup still closes.
export ABC_AREA              = 1

# Decap cells are kept out of the fill because they leak, and the logic
# stays powered through power-down.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Floorplan, placement and routing
# ----------------------------------------------------------------------------

export CORE_UTILIZATION      = 40
export PLACE_DENSITY         = 0.60
export MAKE_TRACKS           = $(CAYTUNE_FLOW)make_tracks.tcl
export FASTROUTE_TCL         = $(CAYTUNE_FLOW)fastroute.tcl
export POST_FINAL_REPORT_TCL = $(CAYTUNE_FLOW)final_checks.tcl

# The port buffers would otherwise be a delay cell that leaks 3.4 times as
# much as sg13g2_buf_1.
export BUFFER_PORTS_ARGS     = -buffer_cell sg13g2_buf_1

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE      = 8
export CTS_BUF_DISTANCE      = 100
export HOLD_SLACK_MARGIN     = 0.05
