# Pohvim decoder in the stock flow

export DESIGN_NAME = pvs_decoder
export DESIGN_NICKNAME = pvs_decoder
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/pvs_decoder.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl

# Place the row clock gates through the platform's OPENROAD_CLKGATE, which passes the
# clock through ungated unless this is defined. The platform lists sg13g2_lgcp_1 as
# do-not-use, so the gate is not otherwise reachable.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Drop the mapper's buffers and let placement buffer the table's wide nets from their
# placed loads
export REMOVE_ABC_BUFFERS = 1

# Repair at both timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair setup to zero slack. A table latch opens on its row clock as the write word
# register changes, so every latch input borrows (up to 2 ns at the slow corner) and reads 0
# slack, which any margin would have repair chase at all 896 latches without end.
export SETUP_SLACK_MARGIN = 0

# Floorplan and placement
# The latch table's read tree crowds Metal2 and Metal3. At 50 % utilization and 0.6 density
# detailed routing took 1934 CPU-seconds, and at 35 % and 0.45 it took 793 with the same
# cell area, which matters because signoff gives the flow one core.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Pad every cell by one site on each side, so pin access need not check neighbours
# (20 s instead of 2 minutes, and it runs twice). With the layer adjustments in
# fastroute.tcl, this took detailed routing from 36 minutes to 8.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The Liberty fanout limit of 8 holds on the clock tree too, so leaves take at most
# 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build the tree from sg13g2_buf_4. The default tree of sg13g2_buf_16 took 4.2 mW of
# the decoder's 6.9 mW.
export CTS_BUF_LIST = sg13g2_buf_4

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, which break the rules when placed after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
