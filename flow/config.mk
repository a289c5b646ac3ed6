flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = outifa_encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/outifa_encoder.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair aims 0.1 ns past zero, because flow/timing.tcl scales the extracted capacitance by 12%.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(flow_dir)/tracks.tcl

# fill cells only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Liberty's fanout limit of 8 holds on the clock tree too. With buffers every 40 um the root drives
# four branches; at 100 um it drove all sixteen leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 40

export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
