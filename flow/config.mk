export DESIGN_NAME = robslip_logic
export DESIGN_NICKNAME = robslip_logic
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# rtl/clock_buffer.sv is replaced by a kept cell
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,$(filter-out clock_buffer.sv,$(shell cat $(RTL_DIR)/files.f))) \
                       $(FLOW_DIR)clock_buffer.v
export SDC_FILE = $(FLOW_DIR)robslip_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# the lane count of the routed logic, which flow/run.py sets
export LANES ?= 8
export VERILOG_TOP_PARAMS = LANES $(LANES)

# the kit's full-adder cells chain into the slowest paths at slow (the PRBS
# error count), so adders are left to ABC
export ADDER_MAP_FILE :=
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)keep_registers.tcl
export POST_SYNTH_TCL = $(FLOW_DIR)dont_touch.tcl

LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a set flop's output rises about 0.5 ns later than it falls at slow, which
# would spread dly's bits (reset to 127) at a carry, so every set flop is
# mapped to a reset flop between inverters
export DONT_USE_CELLS = sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
                        sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
                        sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# the eight-lane build's clock trees span the die, so it is packed closer
# than the stock density to keep clk_hw's insertion and the word clock's
# tree short
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# pin access runs in global route and stores every pin's access points in
# the database, so detailed route reuses them (-no_pin_access) instead of
# repeating the same analysis; the rest are ORFS's default arguments
# (DETAILED_ROUTE_END_ITERATION 64), and the hook runs pin access again if a
# connected pin has no stored access point and for the reroute after antenna
# repair, whose diodes have none
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)reuse_pin_access.tcl
