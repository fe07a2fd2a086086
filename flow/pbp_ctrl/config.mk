# pbp_ctrl on sky130hd

export DESIGN_NAME = pbp_ctrl
export PLATFORM    = sky130hd

PBP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# place the netlist that the whole-filter benches run
# The flow copies it in place of its own synthesis. VERILOG_FILES only enters
# the flow's make dependencies and is never read.
export VERILOG_FILES       = $(PBP_ROOT)/rtl/pbp_ctrl.sv
export SYNTH_NETLIST_FILES = $(PBP_ROOT)/build/ctrl/pbp_ctrl.v
export SDC_FILE            = $(PBP_ROOT)/flow/pbp_ctrl/pbp_ctrl.sdc

# repair at both timing corners
# The kit has no Liberty at 1.62 V or 1.98 V, nor inside 0 to 70 C. At the
# nearest voltages, 1.60 V and 1.95 V, the -40 C files gave less setup and
# hold slack than the 100 C ones on this design.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# size the macro
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# build the clock tree without dummy loads
# The final report's image step stops at a dummy load's unconnected output
# (GUI-0111) and then never exits.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
