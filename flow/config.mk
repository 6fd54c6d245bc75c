export DESIGN_NAME = sar_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_cal.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring needs a core of 100 um or more and sits in the 20 um margin. The core's
# corners lie on the grid of 0.48 um sites and 3.78 um rows, so that none is snapped inwards.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20.16 22.68 120.96 124.74

# tracks on the cells' own grid
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# clock tree
# Liberty allows a fanout of 8, on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill after routing takes no decap cells, which are clean only when placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
