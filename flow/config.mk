# Bugtick logic on sky130hd
export DESIGN_NAME = bugtick_logic_top
export DESIGN_NICKNAME = bugtick
export PLATFORM = sky130hd

export BUGTICK_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export BUGTICK_ROOT := $(patsubst %/,%,$(dir $(BUGTICK_FLOW)))

# Sources
export VERILOG_FILES = $(BUGTICK_FLOW)/bugtick_logic_top.sv \
                       $(BUGTICK_ROOT)/rtl/bugtick_wake.sv \
                       $(BUGTICK_ROOT)/rtl/bugtick_clock_gate.sv \
                       $(BUGTICK_ROOT)/rtl/bugtick_ctrl.sv \
                       $(BUGTICK_ROOT)/rtl/bugtick_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BUGTICK_FLOW)/constraint.sdc

# Keep the wake reset as its own module, named as slang elaborates it. It sits on VDD
# apart from the rest, and its leakage is read from its own instances.
export SYNTH_KEEP_MODULES = bugtick_wake$$bugtick_logic_top.wake

# Map for area. The clock is slow, and ABC reads the period in ps.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 81380

# Corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100

# Repair timing once the tree is built, against port budgets taken from the tree
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BUGTICK_FLOW)/post_cts.tcl
export BUGTICK_SDC = $(SDC_FILE)
export PRE_GLOBAL_ROUTE_TCL = $(BUGTICK_FLOW)/derate.tcl

# Build a small clock tree. The clock is slow, and the stock list starts at clkbuf_16,
# which drew about a third of the block's power.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE = 30
export CTS_CLUSTER_DIAMETER = 60

# Routing
export OR_SEED = 7
