BASIL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = basil_sequencer
export DESIGN_NICKNAME = basil_sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(BASIL_ROOT)/rtl/basil_sequencer.sv
export SDC_FILE = $(BASIL_ROOT)/flow/constraint.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
# the kit's half adders ripple through the 16-bit decrement in about 6 ns at slow, so abc maps it instead
export ADDER_MAP_FILE :=

# corners: ss_n40C_1v60 is slower than ss_100C_1v60 at 1.6 V (temperature inversion), and ff_n40C_1v95 is the fastest view the kit has, none being given at 1.98 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

# The ungated part of the tree runs through every receive, so it is built from small buffers and without
# latency balancing. The stock tree (clkbuf_16 and balancing delay buffers) drew 2.8 times the receive current.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
    -sink_buffer_max_cap_derate 1 -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

export OR_SEED = 7
export NUM_CORES = 2
