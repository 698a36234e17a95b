export DESIGN_NAME = betdll_ctrl
export DESIGN_NICKNAME = betdll_ctrl
export PLATFORM = ihp-sg13g2

BETDLL_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
BETDLL_ROOT := $(patsubst %/,%,$(dir $(BETDLL_FLOW)))

# synthesis through the slang front end of the stock scripts
export VERILOG_FILES = $(sort $(wildcard $(BETDLL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BETDLL_FLOW)/constraint.sdc

# repair and sign at both extremes
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# one thread, beside the ngspice runs of CI
export NUM_CORES = 1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the kit's tracks miss the cell grid; these follow the 0.48 um site and the 0.42 um row pitch
export MAKE_TRACKS = $(BETDLL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(BETDLL_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the tree changes the port budgets, so repair runs once the SDC has been read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BETDLL_FLOW)/post_cts.tcl
export BETDLL_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# crossing census after the final report
export POST_FINAL_REPORT_TCL = $(BETDLL_FLOW)/final_report.tcl
