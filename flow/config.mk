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
# The core (53.76 um by 60.48 um) is the smallest that the platform's power grid takes:
# its TopMetal stripes need 53.6 um each way (PDN-0185). Core and die edges sit on the
# 0.48 um site and 0.42 um track grid, and the 17.2 um margin holds the power ring.
export DIE_AREA = 0 0 88.32 94.92
export CORE_AREA = 17.28 17.22 71.04 77.70
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner on the extracted parasitics
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
