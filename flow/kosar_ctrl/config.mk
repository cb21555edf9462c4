export DESIGN_NAME = kosar_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../../rtl/kosar_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Every clock net keeps within the Liberty fanout limit of 8 by design (one inverter, then clock gates),
# so no tree is built: buffers on the ungated net would toggle every cycle. CTS only meets the port net,
# which drives the inverter alone.
export CTS_ARGS    = -clk_nets CLK
export PRE_CTS_TCL = $(DESIGN_DIR)/pre_cts.tcl

# Port delays follow the built tree, so timing is repaired in POST_CTS_TCL after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export CTRL_SDC               = $(SDC_FILE)

# ROUTING
# The platform's tracks miss the cell grid and its layer adjustment of 0.05 slows global routing.
export MAKE_TRACKS              = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3
export OR_SEED                  = 1

# Fill goes in after detailed routing, where the decaps' Metal1 could short a route.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
