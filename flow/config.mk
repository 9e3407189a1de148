# Loop logic through the kit's stock ORFS flow
export DESIGN_NAME = npath_fll
export DESIGN_NICKNAME = npath_fll
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NPATH_ROOT)/rtl/npath_fll.sv
export SDC_FILE = $(NPATH_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The loop logic is a few hundred cells, so a small fixed die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.6
export IO_CONSTRAINTS = $(NPATH_ROOT)/flow/pins.tcl

# Both library corners in one run, and the IHP settings that the stock
# platform lacks: clock-tree fanout, tracks on the cells' grid, and fill
# without decaps
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $(NPATH_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(NPATH_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export USE_FILL = 1
export OR_SEED = 1
