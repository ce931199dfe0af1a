export DESIGN_NAME = pll_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT)/rtl/pll_ctrl.sv
export SDC_FILE = $(PROJECT)/flow/pll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ORFS would hand ABC the SDC's first period, which is REF's, so FB's 6.7 ns is set here
export ABC_CLOCK_PERIOD_IN_PS = 6700

# no half-adder chains, so that ABC builds the 16-bit FB counter's carry for speed
export ADDER_MAP_FILE =

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree is built, with the port delays sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT)/flow/post_cts.tcl
export PLL_CTRL_SDC = $(SDC_FILE)

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
