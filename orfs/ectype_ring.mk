# ectype-ring in OpenROAD-flow-scripts (platform sky130hd): one line in a design's config.mk,
# after the design's own settings,
#
#     include /path/to/ectype-ring/orfs/ectype_ring.mk
#
# adds the library to the flow (README, "Use the library in ORFS"). It needs the cells'
# GDS and reference SPICE, which `make library` builds under build/.
#
# What it sets, in ORFS's own variables:
#   ADDITIONAL_LEFS  tech/ec_sites.lef first (ORFS reads the tech LEF before ADDITIONAL_LEFS,
#                    and a cell's SITE must be known before its MACRO), then every cell's LEF
#   ADDITIONAL_LIBS  the tt Liberty, lib/ectype_ring__tt_025C_1v80.lib (the corner ORFS
#                    times on sky130hd); EC_LIB_SS and EC_LIB_FF name the other two
#   ADDITIONAL_GDS   every cell's GDS, build/<cell>/<cell>.gds
#   ADDITIONAL_SITES the double-height site ec_dbl, for initialize_floorplan
#   PRE_PDN_TCL, POST_PDN_TCL  orfs/pdn_pre.tcl and orfs/pdn_post.tcl: pdngen's followpins
#                    take each met1 rail's net from the orientation of the row under it, so
#                    a double row would get VDD on an outer edge, where its cells have
#                    VGND. The rows of every site but PLACE_SITE are taken out while pdngen
#                    runs and put back after. Hooks the design set before this line still
#                    run (EC_USER_PRE_PDN_TCL, EC_USER_POST_PDN_TCL).
#   DONT_USE_CELLS   the library's flip-flops, only when EC_FLIPFLOPS = 0 (set before this
#                    line); by default synthesis may map the design's flip-flops to them.
#                    And the cells a design leaves out of EC_CELLS (below), when it names them.
#
# Targets it adds, run after `make finish` with the same DESIGN_CONFIG:
#   ec-lvs     Magic extraction of 6_final.gds against a flat power-pin netlist written
#              from 6_final.def, netgen with the kit's setup; exit status 1 on a mismatch
#              or a property error
#   ec-check   ec-lvs and the recipe's other checks of the result (orfs/check.py): router
#              violations, check_power_grid on every supply net, the rails under every
#              multi-row instance, every flip-flop D pin timed; EC_DECKS=1 adds the kit's
#              two KLayout decks and Magic's drc(full)

ifndef EC_RECIPE_INCLUDED
EC_RECIPE_INCLUDED := 1
# the library's root, the folder above orfs/, unless given (make EC_HOME=...)
ifeq ($(origin EC_HOME),undefined)
  EC_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif
EC_BUILD ?= $(EC_HOME)/build
EC_PYTHON ?= $(EC_HOME)/.venv/bin/python
EC_FLIPFLOPS ?= 1

# every folder of cells/ with a description is a cell of the library; a design may name
# the cells it uses (EC_CELLS, set before this line): only theirs are read and built
# first, and the others are kept out of synthesis
EC_ALL_CELLS := $(patsubst $(EC_HOME)/cells/%/,%,$(sort $(dir $(wildcard $(EC_HOME)/cells/*/*.toml))))
EC_CELLS ?= $(EC_ALL_CELLS)
EC_UNKNOWN := $(filter-out $(EC_ALL_CELLS),$(EC_CELLS))
ifneq ($(EC_UNKNOWN),)
  $(error ectype_ring.mk: EC_CELLS names $(firstword $(EC_UNKNOWN)), not a cell of $(EC_HOME)/cells)
endif
EC_FLIPFLOP_CELLS := $(filter $(EC_CELLS),$(patsubst $(EC_HOME)/cells/%/,%,$(dir $(shell \
                       grep -l '^kind *= *"flip-flop"' $(EC_HOME)/cells/*/*.toml))))
EC_SITES := $(shell sed -n 's/^SITE  *\([A-Za-z0-9_]*\).*/\1/p' $(EC_HOME)/tech/ec_sites.lef)
EC_LIB_TT := $(EC_HOME)/lib/ectype_ring__tt_025C_1v80.lib
EC_LIB_SS := $(EC_HOME)/lib/ectype_ring__ss_100C_1v60.lib
EC_LIB_FF := $(EC_HOME)/lib/ectype_ring__ff_n40C_1v95.lib
EC_GDS := $(foreach c,$(EC_CELLS),$(EC_BUILD)/$(c)/$(c).gds)
EC_SPICE := $(foreach c,$(EC_CELLS),$(EC_BUILD)/$(c)/ref.spice)

ifeq ($(EC_CELLS),)
  $(error ectype_ring.mk: no cell description under $(EC_HOME)/cells)
endif
EC_MISSING := $(strip $(foreach f,$(EC_GDS) $(EC_SPICE),$(if $(wildcard $(f)),,$(f))))
ifneq ($(EC_MISSING),)
  $(error ectype_ring.mk: no $(firstword $(EC_MISSING)): run `make library` in $(EC_HOME) first)
endif

export ADDITIONAL_LEFS := $(EC_HOME)/tech/ec_sites.lef $(ADDITIONAL_LEFS) \
                          $(foreach c,$(EC_CELLS),$(EC_HOME)/cells/$(c)/$(c).lef)
export ADDITIONAL_LIBS += $(EC_LIB_TT)
export ADDITIONAL_GDS += $(EC_GDS)
export ADDITIONAL_SITES += $(EC_SITES)

# The design's own PDN hooks, if it set them before this line, run inside ours.
export EC_USER_PRE_PDN_TCL := $(PRE_PDN_TCL)
export EC_USER_POST_PDN_TCL := $(POST_PDN_TCL)
export PRE_PDN_TCL := $(EC_HOME)/orfs/pdn_pre.tcl
export POST_PDN_TCL := $(EC_HOME)/orfs/pdn_post.tcl

ifeq ($(EC_FLIPFLOPS),0)
  export DONT_USE_CELLS += $(EC_FLIPFLOP_CELLS)
endif
export DONT_USE_CELLS += $(filter-out $(EC_CELLS),$(EC_ALL_CELLS))

# The checks run the library's Python (its venv, made by `make library`) in the flow's
# environment: ORFS exports RESULTS_DIR, PLATFORM_DIR, LIB_FILES and the rest to them.
EC_RUN = PYTHONPATH=$(EC_HOME) EC_BUILD=$(EC_BUILD) EC_SPICE="$(EC_SPICE)" $(EC_PYTHON)

.PHONY: ec-lvs ec-check
ec-lvs:
	$(EC_RUN) -m orfs.lvs
ec-check:
	$(EC_RUN) -m orfs.check $(if $(filter 1,$(EC_DECKS)),--decks)
endif
