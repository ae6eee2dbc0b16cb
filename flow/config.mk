# ORFS's lvs target fails as installed: run.py stops at the final report and never calls it.

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

# DESIGN
export DESIGN_NAME     = qc_logic
export DESIGN_NICKNAME = querycap
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/qc_logic.sv $(PROJECT_ROOT)/rtl/qc_ctrl.sv $(PROJECT_ROOT)/rtl/qc_dec.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/qc_logic.sdc

export NUM_CORES ?= 2

# CORNERS
# The stock flow repairs every listed corner. ORFS sources a derate only from the platform, so the 5% is in the SDC.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# FLOORPLAN
# 511 cells and 7,430 um2 after synthesis: a core about 145 um square, inside the platform's 17.5 um ring margin.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves. Buffers every 50 um put a level of
# buffers between the root and the leaves: at 100 um the H-tree's 60 sinks gave one root
# buffer 16 leaf buffers, a fanout violation.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 50

# ROUTING
# Tracks on the cells' grid (0.48 um sites, 3.78 um rows); global routing holds back 30% of each layer, not 5%.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# No decap cells among the fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
# Each corner's setup and hold slack, on the extracted parasitics of the final report.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
