export DESIGN_NAME = wl_cal
export PLATFORM    = sky130hd

WL_CAL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
WL_CAL_ROOT := $(abspath $(WL_CAL_FLOW)/../..)

# SOURCES
export VERILOG_FILES = $(WL_CAL_ROOT)/rtl/wl_cal.sv
export SDC_FILE      = $(WL_CAL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The RTL's clock gates are a latch and an AND each. This hook maps every pair
# to the kit's ICG before synthesis, so that CTS and STA see gated clocks.
export SYNTH_CANONICALIZE_TCL = $(WL_CAL_FLOW)/clock_gates.tcl
export WL_CAL_CLOCK_GATE = $(WL_CAL_FLOW)/clock_gate.v

# CORNERS
# Fast is the ff -40 C 1.95 V view, the kit's fastest and the nearest to the
# macro's top supply of 1.98 V, so hold is repaired where it is shortest.
WL_CAL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WL_CAL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(WL_CAL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS LIBRARY
# The platform maps with its typical library, where an or2 is as quick as a
# nand. At the slow corner, where setup must close, an or2 takes about 0.6 ns
# (the two stacked pfets of its nor), a third of the period. Mapping with the
# slow library makes ABC choose by the delays that bind. The platform sets
# LIB_FILES after this file, hence override; every later stage reads the
# libraries of CORNERS, not LIB_FILES.
override export LIB_FILES = $(SLOW_LIB_FILES)

# FLOORPLAN
# About 5,200 um^2 of cells after repair fill 48% of this core. Denser floorplans
# route clean too, but the detailed router then spends minutes on met1 shorts
# among the pins: 10 minutes at 58% (105 um die), against 4 to 6 here
# (doc/notes/ci-time.md).
export DIE_AREA  = 0 0 115 115
export CORE_AREA = 5 5 110 110
export PLACE_DENSITY = 0.50

# TIMING REPAIR
# Output delays count from the mean clock arrival at the registers, which is
# known only once the tree is built, so the stock repair after CTS is replaced
# by post_cts.tcl, which reads the SDC again first.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL   = $(WL_CAL_FLOW)/post_cts.tcl
export WL_CAL_SDC     = $(SDC_FILE)

# The flow times both corners in one session, and its slack can differ from
# that of one corner a session by some 25 ps, so repair aims 50 ps beyond zero.
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# ROUTING
# Bounds the detailed router's run. Violations it leaves are counted by run.py.
export DETAILED_ROUTE_END_ITERATION = 20
