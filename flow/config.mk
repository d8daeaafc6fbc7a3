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

# Size the core for the power grid, whose TopMetal2 straps need a core about
# 55 um wide. At the usual utilization the core is 44 um wide. The die is fixed
# rather than set by a utilization, so that a netlist of a few cells fewer
# still gets its straps: this is the die that 15% utilization gave 32 cells.
export DIE_AREA = 0 0 96.235 96.235
export CORE_AREA = 17.5 17.5 78.735 78.735

# Keep the RD clamp gates
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_clamps.tcl

# Put the routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Build no clock tree, since CLK drives 6 loads within the Liberty's fanout
# limit of 8 and every tree buffer leaks while asleep. The tree builder works
# on a design without its clock, and the stage's timing repair runs after it
# with the constraints read again (SDC_FILE is unset by then).
export PRE_CTS_TCL = $(FLOW_DIR)/skip_clock_tree.tcl
export POST_CTS_TCL = $(FLOW_DIR)/restore_clock.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

# Leave the ports unbuffered, because each port buffer leaks while asleep and
# every pin's load and slew are within the Liberty's limits without one
export DONT_BUFFER_PORTS = 1

# Let one tie cell drive the seven flip-flops' resets, within the fanout limit
export SKIP_REPAIR_TIE_FANOUT = 1

# Repair hold to zero. Without a clock tree the flow's two-corner session and
# the one-corner timing agree within a few ps, and a margin only puts a buffer
# on PD that leaks and costs PD setup time.
export HOLD_SLACK_MARGIN = 0

# Repair hold with plain buffers. A delay cell adds about 0.5 ns to PD at the
# slow corner, far more than hold needs, and eats into its setup time.
export DONT_USE_CELLS += sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# Place fillers without decaps, ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/place_fillers.tcl
