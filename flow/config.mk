# test_controller on sky130hd through the stock OpenROAD flow (run by flow/run.sh)

export DESIGN_NAME     = test_controller
export DESIGN_NICKNAME = test_controller
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(JULLOWPASS_ROOT)/rtl/test_controller.sv
export SDC_FILE           = $(JULLOWPASS_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty, as sign-off times the block
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 4

# timing repair
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT    = 100

export EQUIVALENCE_CHECK = 0

# The kit's Magic deck flags licon.8a inside these two cells as drawn, so the
# final GDS would carry their errors. The flow must not pick them.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__a2111oi_0
