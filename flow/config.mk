# Chopping generator through the stock ORFS flow on ihp-sg13g2

export DESIGN_NAME = chopgen
export DESIGN_NICKNAME = chopgen
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ZINCHOP_ROOT)/rtl/chopgen.sv
export SDC_FILE = $(ZINCHOP_ROOT)/flow/constraint.sdc

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# repair at both library corners, the same views that the script times afterwards
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 holds on the clock tree as well, so leaves are
# clustered by 8 at most and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid and a layer adjustment of 0.3 in global routing, which
# together cut the router's time on this kit to about a third.
export MAKE_TRACKS = $(ZINCHOP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ZINCHOP_ROOT)/flow/fastroute.tcl

# fill after routing: plain filler cells, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
