export DESIGN_NAME = locsine_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = rtl/locsine_seq.sv
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path is passed again under its own name
export SDC_FILE     = flow/locsine_seq.sdc
export LOCSINE_SDC  = flow/locsine_seq.sdc

# repair against both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export DIE_AREA      = 0 0 95 95
export CORE_AREA     = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/post_cts.tcl

# routing
export MAKE_TRACKS   = flow/make_tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
