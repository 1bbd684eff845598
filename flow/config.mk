# ----------------------------------------------------------------------------
# config.mk  --  stock OpenROAD flow settings for rx_logic
# ----------------------------------------------------------------------------
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ---- design
export DESIGN_NAME        = rx_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_CONFIG_DIR)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_CONFIG_DIR)/rx_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -DSG13G2_CELLS

# ---- corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan and placement
# Two free sites beside every cell give the pin vias room on Metal2. With the
# cells packed, pin access alone took about three CPU-minutes a pass.
export CORE_UTILIZATION                   = 40
export PLACE_DENSITY                      = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
export MAKE_TRACKS                        = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# ---- clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaf clusters stay at 8.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(FLOW_CONFIG_DIR)/pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_CONFIG_DIR)/post_cts.tcl
export RX_SDC_FILE            = $(SDC_FILE)

# ---- routing and fill
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ---- run
# The flow's own timing and power reports and its power-grid drop analysis are
# left out, since no row reads them. Two threads are fixed, because the router
# summed 647 CPU-s on eight threads against 402 on two, for 3.2 against 3.8
# minutes of wall time, and nproc would give one under the sign-off, which sets
# OMP_NUM_THREADS to 1.
export NUM_CORES           = 2
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
