# Wake sequencer on sky130hd through the stock ORFS flow, run from the project's root

export DESIGN_NAME = raife_seq
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = rtl/raife_seq.sv
export SDC_FILE      = flow/raife_seq.sdc

# Area-driven synthesis, since the clock is 1 MHz
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Timing corners
# The cells are slowest cold at low supply and fastest hot at high supply, so the views
# around 1.62 to 1.98 V and 0 to 70 C are ss at -40 C, 1.60 V and ff at 100 C, 1.95 V.
# The kit has no view above 1.95 V.
PDK_ROOT ?= /opt/pdk
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Small die, about a third of the core filled
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.40
export PLACE_DENSITY = 0.40

# Tie cell padding at every legalisation
export PRE_DETAIL_PLACE_TCL = flow/conb_padding.tcl
export PRE_CTS_TCL          = flow/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = flow/conb_padding.tcl
export PRE_DETAIL_ROUTE_TCL = flow/conb_padding.tcl

export POST_FINAL_REPORT_TCL = flow/corner_reports.tcl
