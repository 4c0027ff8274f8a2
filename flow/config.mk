# Decimator on sky130hd

export DESIGN_NAME = decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/decimator.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Give ABC the modulator period in ps, because the SDC's number is read as ps otherwise.
export ABC_CLOCK_PERIOD_IN_PS = 390625
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# A site between neighbours cut the router's pin access, made once in global and once in detailed
# routing, from 108 s to 48 s of CPU each, because abutted cells are analysed as one group.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair at both corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Input budgets follow the built tree, so the SDC is read again after it and timing is repaired there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export DECIMATOR_SDC = $(SDC_FILE)

# Tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_CTS_TCL = $(PROJECT_DIR)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/padding.tcl

# Leave out what the figures don't use
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
