export DESIGN_NAME = alrif_ctrl
export DESIGN_NICKNAME = alrif_ctrl
export PLATFORM = ihp-sg13g2

export ALRIF_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(ALRIF_FLOW)/../rtl/alrif_ctrl.sv
export SDC_FILE = $(ALRIF_FLOW)/alrif_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of about 100 um, far more than the logic fills.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks are off the cells' grid, so they are laid again here.
export MAKE_TRACKS = $(ALRIF_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ALRIF_FLOW)/fastroute.tcl

# FILLERS
# Fillers without decaps are placed before detailed routing, where they route
# clean. The flow's own filler step after routing is left empty.
export FILL_CELLS =
export ALRIF_FILLERS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(ALRIF_FLOW)/place_fillers.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(ALRIF_FLOW)/corner_slack.tcl
