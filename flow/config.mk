# arasnap_ctrl through the stock OpenROAD flow; run by arasnap/flow.py
export DESIGN_NAME = arasnap_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ARASNAP_ROOT)/rtl/arasnap_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ARASNAP_ROOT)/flow/constraint.sdc
export ARASNAP_SDC = $(ARASNAP_ROOT)/flow/constraint.sdc

# slow and fast Liberty, both repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# The stock power grid needs a core of about 55 um or more for its TopMetal1 straps.
export DIE_AREA = 0 0 96 96
export CORE_AREA = 18 18 78 78
export PLACE_DENSITY = 0.60

# The kit's cells have a fanout limit of 8 in Liberty, which binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_LIST = sg13g2_buf_8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ARASNAP_ROOT)/flow/post_cts.tcl

# The platform's tracks miss the cell grid: 0.48 um across and 0.42 um up on Metal1 to Metal5.
export MAKE_TRACKS = $(ARASNAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ARASNAP_ROOT)/flow/fastroute.tcl

# Outputs go straight from their flip-flops: a port buffer costs about 0.15 ns of the WLEN
# margin at the slow corner.
export BUFFER_PORTS_ARGS = -inputs

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
