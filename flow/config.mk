FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

# SOURCES
SEQUENCER_RTL ?= $(PROJECT_DIR)/rtl/sequencer.sv
export VERILOG_FILES = $(SEQUENCER_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# No decap cells, because the flow fills after detailed routing, where decaps can break spacing to wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
