# errnull decoder on ihp-sg13g2

export DESIGN_NAME = errnull_decoder
export DESIGN_NICKNAME = errnull_decoder
export PLATFORM = ihp-sg13g2
DECODER_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# Place the gates that the channel benches simulate, so TM_SHORT and TM_ATEST keep their own flops.
export VERILOG_FILES = $(DECODER_FLOW_DIR)/../rtl/errnull_decoder.sv
export SYNTH_NETLIST_FILES = $(DECODER_FLOW_DIR)/../build/errnull_decoder.v
export SDC_FILE = $(DECODER_FLOW_DIR)/errnull_decoder.sdc

# floorplan, room for the platform's rings
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# slow and fast corners, repaired and timed together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree, with the constraints sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECODER_FLOW_DIR)/post_cts.tcl
export DECODER_SDC = $(SDC_FILE)

# tracks on the cells' grid
export MAKE_TRACKS = $(DECODER_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DECODER_FLOW_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
