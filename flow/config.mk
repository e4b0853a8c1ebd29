export DESIGN_NAME     = virlo_ctrl
export DESIGN_NICKNAME = virlo_ctrl
export PLATFORM        = sky130hd

VIRLO_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES      = $(abspath $(VIRLO_FLOW)/../rtl/virlo_ctrl.sv)
export SDC_FILE           = $(VIRLO_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# CORNERS
VIRLO_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(VIRLO_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(VIRLO_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

export NUM_CORES = 2

# CLOCK TREE
# Stock CTS built the CLK tree from clkbuf_16 with dummy loads (one a bufinv_16)
# for 39 flops at 32 kHz, which more than doubled the asleep logic current in
# the idle bench. CTS_ARGS replaces the stock arguments, so those are repeated.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -buf_list sky130_fd_sc_hd__clkbuf_1 -dont_use_dummy_load
