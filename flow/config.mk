export DESIGN_NAME = sd_seq
export DESIGN_NICKNAME = sd_seq
export PLATFORM = ihp-sg13g2

SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
SEQ_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SYNTHESIS
export VERILOG_FILES = $(abspath $(SEQ_FLOW_DIR)/../rtl/sd_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/sd_seq.sdc
# The flow unsets SDC_FILE before the clock tree step, where POST_CTS_TCL reads the SDC again.
export SEQ_SDC = $(SDC_FILE)

# CORNERS
export LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# The kit's power grid puts two TopMetal2 straps across the core, which needs a core about
# 54 um wide, so a 52-cell block is placed at 30% utilisation.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl
# Decap cells inserted as fill after routing can break M1.b, so the fill is plain.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
