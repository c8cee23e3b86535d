# ------------------------------------------------------------------------------
# config.mk  ORFS settings of ts_testmode on sky130hd
# ------------------------------------------------------------------------------

export DESIGN_NAME     = ts_testmode
export DESIGN_NICKNAME = ts_testmode
export PLATFORM        = sky130hd

# ---------------------------------------------------------------- sources
# ts_clkgate is the kit's latch clock gate here, and its behaviour in Icarus.
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ts_testmode.sv \
                       $(DESIGN_DIR)/ts_clkgate.v
export SDC_FILE      = $(DESIGN_DIR)/ts_testmode.sdc

# ---------------------------------------------------------------- corners
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export DIE_AREA         = 0 0 90 90
export CORE_AREA        = 5.52 5.44 84.64 84.32
export PLACE_DENSITY    = 0.55

# ---------------------------------------------------------------- repair
# The tree is built without repair. Setup and hold are repaired once after
# it, with the SDC read again, so that port budgets see the built tree.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export TS_TESTMODE_SDC        = $(DESIGN_DIR)/ts_testmode.sdc
