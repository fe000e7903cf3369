export DESIGN_NAME = lo_ctrl
export PLATFORM = sky130hd

export PROJECT_DIR ?= $(abspath $(dir $(DESIGN_CONFIG))/../..)
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,lo_channel_pkg.sv lo_dsm.sv lo_clock_gate.sv lo_freq_counter.sv \
  lo_band_search.sv lo_gain_trim.sv lo_tail_trim.sv lo_lock_detect.sv lo_sequencer.sv lo_regs.sv \
  lo_preemph.sv lo_tx.sv lo_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/lo_ctrl/constraint.sdc

# SDC_FILE is unset once CTS starts, so the post-CTS step reads the constraints under this name.
export LO_CTRL_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# abc maps against the pre_clk period, the shortest of the three clocks.
export ABC_CLOCK_PERIOD_IN_PS = 4340

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
# The right edge's met3 pins came within spacing of the power shapes at the core edge when the core
# ended 1.4 um from the die edge, so the margin is 2 um.
export CORE_MARGIN = 2
# The cells are placed at 0.70 rather than spread over the core, which shortens the clock and
# modulator nets.
export PLACE_DENSITY = 0.70

# CLOCK TREE
# The tree is built from clkbuf_1 and 2 under a clkbuf_1 root, with no dummy loads, because
# clkbuf_8 roots and leaves took a quarter of the logic's power in lock. The clock gates' latency is
# not balanced, because the delay buffers that balanced the pre_clk gate ran at the prescaler's rate
# in lock. pre_cts.tcl names the roots, which leaves pre_clk ahead of its gates without a tree. The
# repair after the tree fixes the hold paths that the skew leaves.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
  -root_buf sky130_fd_sc_hd__clkbuf_1 \
  -buf_list "sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2"
export PRE_CTS_TCL = $(PROJECT_DIR)/flow/lo_ctrl/pre_cts.tcl

# TIMING REPAIR
# The tree's repair is redone after the SDC is read again with propagated clocks (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/lo_ctrl/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ROUTING
# Detailed routing reuses the pin access points that global routing stored. A diode that the
# antenna repair inserts after the first pass has none, so pre_detail_route.tcl drops
# -no_pin_access from any pass that would meet such a pin.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -no_pin_access
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_DIR)/flow/lo_ctrl/pre_detail_route.tcl

# REPORTS
# No stage reports and no IR drop analysis. The timing that counts is flow/lo_ctrl/sta.tcl's.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
