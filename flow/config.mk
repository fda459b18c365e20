# SAR sequencer on sg13g2_stdcell

export DESIGN_NAME = sar_logic
export PLATFORM    = ihp-sg13g2

# The run folder holds this file and every file below.
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# Yosys reads the SystemVerilog through its built-in slang front end.
export VERILOG_FILES      = $(FLOW_DIR)/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Liberty from the kit, typical for synthesis, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) for repair
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS        = slow fast

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# Count the final design's unrouted nets in the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl

# Clock tree and hold repair
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# The fill comes after detailed routing and nothing checks it again, so it uses no decap cells,
# whose Metal1 reaches well into the cell.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
