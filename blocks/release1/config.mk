# release1, the Release 1 block, through OpenROAD-flow-scripts on sky130hd with the
# library's recipe:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<a work folder>
# (python -m block.signoff blocks/release1 runs it and signs the result off).
export DESIGN_NAME = release1
export PLATFORM    = sky130hd

EC_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(EC_BLOCK_DIR)/release1.v
export SDC_FILE      = $(EC_BLOCK_DIR)/constraint.sdc

# six rows: three double rows for the eight flip-flops and the mutex
export DIE_AREA  = 0 0 51.06 27.2
export CORE_AREA = 5.52 5.44 45.54 21.76
export PDN_TCL   = $(EC_BLOCK_DIR)/pdn.tcl
# the cells it uses, the Release 1 cells: only their views are read (and needed)
EC_CELLS = ec_c2_1 ec_c2a_1 ec_dff_c2mos_1 ec_mutex_1
# a kit inverter fixed in every row before placement (the mission's Template)
export POST_TAPCELL_TCL = $(EC_BLOCK_DIR)/../../block/row_inverters.tcl

include $(EC_BLOCK_DIR)/../../orfs/ectype_ring.mk
