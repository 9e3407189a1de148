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
# Clock trees for ckdiv and the gated reference only, of small buffers and
# with no dummy loads. The free reference clocks just two flops and the clock
# gate, and keeps running in power-down, where the stock tree of ten buffers
# on it drew about 11 uA at ff_hot.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -buf_list {sg13g2_buf_1 sg13g2_buf_2} -clk_nets {ckdiv gclk} \
  -dont_use_dummy_load -no_insertion_delay
export MAKE_TRACKS = $(NPATH_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(NPATH_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export USE_FILL = 1
export OR_SEED = 1
