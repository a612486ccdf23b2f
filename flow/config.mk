# ORFS design configuration for the SAR logic (run through flow/run.sh)

export DESIGN_NAME = puma_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PUMA_ROOT)/rtl/puma_logic.sv
export SDC_FILE = $(PUMA_ROOT)/flow/puma_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 9625

# kit Liberty, repaired at both extremes
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(PUMA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PUMA_ROOT)/flow/fastroute.tcl

# Liberty allows a fanout of 8, clock pins included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree against the port budgets that count from it. The wide
# setup margin makes repair size up the port drivers, which the routed
# extraction at the slow corner loads more than the placement estimate.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PUMA_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.15

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Output ports get no buffer, because one takes about 0.13 ns of the 0.45 ns
# budget. The flops and gates drive the ports themselves.
export BUFFER_PORTS_ARGS = -inputs

# o21ai comes in one weak size only, which is too slow on a port
export DONT_USE_CELLS += sg13g2_o21ai_1
