# Sequencer on sg13g2_stdcell through the stock OpenROAD flow
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

export WORK_HOME ?= $(PROJECT_DIR)/build/flow

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's power ring sits in the 20 um between core and die and needs a core of at least
# 100 um on a side.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Clock tree
# Liberty limits fanout to 8, so clusters of more sinks leave a fanout violation.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells, which can break rule M1.b beside some neighbours
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# Slack of each corner alone, for flow/flow_figures.py
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_reports.tcl

# write_cdl takes the kit's CDL as masters, in the pin order of the kit's SPICE
export CDL_FILE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
