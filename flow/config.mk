export DESIGN_NAME = hoist_logic
export PLATFORM    = sky130hd

HOIST_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(HOIST_ROOT)/rtl/hoist_counter.sv \
                       $(HOIST_ROOT)/rtl/hoist_ctrl.sv \
                       $(HOIST_ROOT)/rtl/hoist_logic.sv
export SDC_FILE      = $(HOIST_ROOT)/flow/constraint.sdc
export HOIST_SDC     = $(SDC_FILE)

# CORNERS
# The stock flow repairs only the typical library unless both ends are named.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A compact core keeps the free-running clk wire to the clock gate short,
# which is most of the logic's idle power.
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70

# Pins stay on met2 at the top and bottom edges. The stream-out writes a pin
# shape only on the pin purpose, so a met3 pin on the side edges kept just
# the router's via landing as drawn metal and broke m3.6 (minimum area).
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE AND REPAIR
# Small buffers and no dummy loads, because the gated tree toggles only while
# converting and its balance matters little at 50 ns. Timing is repaired
# after the tree, once post_cts.tcl has read the SDC again.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -buf_list sky130_fd_sc_hd__clkbuf_4
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HOIST_ROOT)/flow/post_cts.tcl
