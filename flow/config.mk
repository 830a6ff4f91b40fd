project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PDK_ROOT ?= /opt/pdk

export DESIGN_NAME = selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(project)/rtl/selftest.sv $(project)/rtl/reset_synchronizer.sv
export SDC_FILE = $(project)/flow/selftest.sdc

# corners
cell_liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(cell_liberty)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(cell_liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# timing repair
# the flow's own repair after the tree would still time the ports from the clock's source.
# it runs in post_cts.tcl instead, once the SDC has been read again with the tree built
# and counts the port delays from the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(project)/flow/post_cts.tcl
export SELFTEST_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.2

# stage hooks
export PRE_DETAIL_PLACE_TCL = $(project)/flow/stage.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(project)/flow/stage.tcl
export PRE_CTS_TCL = $(project)/flow/stage.tcl
export PRE_GLOBAL_ROUTE_TCL = $(project)/flow/stage.tcl
