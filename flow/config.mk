SILGAM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SILGAM_ROOT := $(abspath $(SILGAM_FLOW)/..)

export DESIGN_NAME = silgam_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SILGAM_ROOT)/rtl/silgam_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SILGAM_FLOW)/constraint.sdc

# the flow clears SDC_FILE before the clock tree, and the tree step sources the SDC again
export SILGAM_SDC = $(SDC_FILE)

# both Liberty corners in every step, because repair at one corner misses the other's checks
export CORNERS = slow fast

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

export MAKE_TRACKS = $(SILGAM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SILGAM_FLOW)/fastroute.tcl

# cell fanout is limited to 8 in the Liberty, the clock tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets count from the built tree, so timing repair after the tree runs in the hook
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SILGAM_FLOW)/post_cts.tcl

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0

export POST_FINAL_REPORT_TCL = $(SILGAM_FLOW)/corner_report.tcl
