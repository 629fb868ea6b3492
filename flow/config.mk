# wake_sequencer through the stock flow on sg13g2_stdcell

export DESIGN_NAME = wake_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# both corners repaired and reported
# Hold is repaired to 0.1 ns on the wiring estimates, which leaves margin for the
# extracted wiring of the final report.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core (53.76 um by 15 rows of 3.78 um) is about the smallest that the platform's
# power grid takes: PDN-0185 asks for a strap offset of 13.6 um and 40 um of straps in
# each direction. The core starts on the 0.48 um site grid and on a whole row from the
# die's origin, so the tracks meet the cells' pins, and the margins hold the power ring.
export DIE_AREA = 0 0 88.32 94.92
export CORE_AREA = 17.28 18.90 71.04 75.60
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner on the extracted parasitics
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
