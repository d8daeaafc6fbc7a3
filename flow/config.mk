# blerf8 sequencer flow settings

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Read the RTL through slang
export DESIGN_NAME = blerf8_sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/blerf8_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair at the kit's slow and fast Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Size the core for the power grid, whose first TopMetal1 strap needs a core
# about 55 um wide. At the usual utilization the core is 44 um wide.
export CORE_UTILIZATION = 15

# Keep the RD clamp gates
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_clamps.tcl

# Put the routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Build the clock tree within the Liberty's fanout limit of 8
# Leave out dummy loads, which are inverters with a floating output that the
# transistor-level netlist cannot hold.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)

# Repair hold 50 ps past zero, since the figures come from one corner at a time
export HOLD_SLACK_MARGIN = 0.05

# Repair hold with plain buffers. A delay cell adds about 0.5 ns to PD at the
# slow corner, far more than hold needs, and eats into its setup time.
export DONT_USE_CELLS += sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# Place fillers without decaps, ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/place_fillers.tcl
