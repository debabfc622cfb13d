# ec_cells through OpenROAD-flow-scripts on sky130hd with the library's recipe:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<a work folder>
# (orfs/run.py does so, and runs the recipe's checks after).
export DESIGN_NAME = ec_cells
export PLATFORM    = sky130hd

EC_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(EC_DESIGN_DIR)/ec_cells.v
export SDC_FILE      = $(EC_DESIGN_DIR)/constraint.sdc

# a core large enough for the platform's met4 and met5 straps (27.2 um pitch)
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

include $(EC_DESIGN_DIR)/../../ectype_ring.mk
