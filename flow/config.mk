export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_sar.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners that sign-off times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# the clock is slow, so timing-driven placement and last-gasp repair buy nothing
export GPL_TIMING_DRIVEN = 0
export SKIP_LAST_GASP = 1
export DETAILED_ROUTE_END_ITERATION = 20

# one thread: the machine is shared, and for a block this small more threads only wait on each other
export NUM_CORES = 1
