# Calibration engine flow settings

export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = bunif_cal

# Sources, taken from the project root that run.sh exports
export VERILOG_FILES      = $(BUNIF_ROOT)/rtl/bunif_cal.sv
export SDC_FILE           = $(BUNIF_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Tracks and routing
# The platform's tracks miss the cell grid, so Metal1 to Metal5 get tracks on
# the 0.48 by 0.42 grid of the cells.
export MAKE_TRACKS   = $(BUNIF_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(BUNIF_ROOT)/flow/fastroute.tcl

# Repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty limits every net to a fanout of 8, the clock included. At 100 um the
# root drove 16 branches and dummy loads, so buffers go every 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Filler without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Repeatability
export NUM_CORES = 1
export OR_SEED   = 1
