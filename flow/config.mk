# ==============================================================================================
# config.mk: the sinc2 decimator in the kit's stock OpenROAD flow
# ==============================================================================================
# comments stand above their lines: make keeps the blanks before a trailing '#' in the value
# every path absolute from this file's folder, so that the flow runs from any work folder
SINC2_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SINC2_ROOT := $(abspath $(SINC2_FLOW)/..)

export DESIGN_NAME     = sinc2
export DESIGN_NICKNAME = sinc2
export PLATFORM        = ihp-sg13g2

# SystemVerilog, by Yosys' built-in read_slang
export VERILOG_FILES      = $(SINC2_ROOT)/rtl/sinc2.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SINC2_FLOW)/sinc2.sdc

# ---- corners: the flow times and repairs each corner listed, each with its own Liberty ----
# slow: 1.08 V, 125 C; fast: 1.32 V, -40 C (the 1.2 V cells +-10 %)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 50 ps over zero, so that routing's detours leave it positive
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0

# ---- floorplan ----
# share of the core in cells (the die follows from it)
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
# tracks on the cells' grid: 0.48 um in x, 0.42 um in y on Metal1-Metal5
export MAKE_TRACKS      = $(SINC2_FLOW)/make_tracks.tcl

# ---- clock tree: Liberty's fanout limit of 8 binds the tree too ----
# sinks per leaf buffer: at most the fanout limit
export CTS_CLUSTER_SIZE = 8
# um between the root's buffers (50 to 200 served on IHP)
export CTS_BUF_DISTANCE = 100

# ---- routing: layer adjustment 0.3 on Metal2-Metal5 ----
export FASTROUTE_TCL = $(SINC2_FLOW)/fastroute.tcl

# ---- finish: fill without decap cells ----
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread, so that the flow's CPU time is one thread's
export NUM_CORES = 1

# the final report's worst slack at each corner alone (the stock one gives the worst of all)
export POST_FINAL_REPORT_TCL = $(SINC2_FLOW)/corner_slack.tcl
