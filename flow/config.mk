export DESIGN_NAME = rgs_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(RGS_ROOT)/rtl/rgs_bist.sv
export SDC_FILE = $(RGS_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's libraries nearest the ss (1.62 V, -40 C) and ff (1.98 V, 125 C) corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 1
export OR_SEED = 1

# q goes straight to its and gates, so q activity with tm low reaches no buffer
export DONT_BUFFER_PORTS = 1

# only the gated clock gets a tree. A tree on clk toggled about 70 uA of buffers with tm low, and its delay
# buffers pushed the tm latch's closing edge 1.2 ns past the clk pin, against tm's 0.3 ns hold
export CTS_ARGS = -clk_nets gclk -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 \
  -dont_use_dummy_load
