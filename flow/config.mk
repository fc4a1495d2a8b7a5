export DESIGN_NAME = lilcap_trim
export PLATFORM = ihp-sg13g2

LILCAP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(LILCAP_ROOT)/rtl/lilcap_trim.sv
export SDC_FILE = $(LILCAP_ROOT)/flow/lilcap_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the clock tree step, so the hook reads this name
export LILCAP_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# both corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty caps fanout at 8, the tree's too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LILCAP_ROOT)/flow/post_cts.tcl

# the platform's tracks miss the cell grid, which slows routing threefold
export MAKE_TRACKS = $(LILCAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LILCAP_ROOT)/flow/fastroute.tcl

# fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
