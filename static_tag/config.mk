# OpenROAD-flow-scripts configuration of the static reference tag comparator (keeperbench issue 14).
# Synthesis is synth.tcl (Yosys + ABC onto xor2/xnor2 with nand4/nor4/or4, proven equal to tag.v);
# ORFS takes that netlist as is (SYNTH_NETLIST_FILES) and only places and routes it. Run from
# keeperbench.static_tag.build(), which sets WORK_HOME, SR_NETLIST (the variable name is
# static_ref's: keeperbench.static_ref.place_and_route drives both blocks) and ST_CORE_W/H.
ST_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = static_tag
export DESIGN_NICKNAME = static_tag
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES        = $(ST_DIR)/tag.v
export SYNTH_NETLIST_FILES  = $(SR_NETLIST)
export SDC_FILE             = $(ST_DIR)/constraint.sdc

# Fixed floorplan: a core of whole CoreSite rows and sites, sized with the bits by
# keeperbench.static_tag.core_size (ST_CORE_W/H; 34.08 x 34.02 um for 20 bits), and about 17.5 um
# around it for the core ring of pdn.tcl (the platform's grid, whose TopMetal stripes need a
# 100 x 100 um core, is not used). The study's area is the cells'.
ST_CORE_W ?= 30.24
ST_CORE_H ?= 30.24
export DIE_AREA  := 0 0 $(shell awk 'BEGIN {print 20.16 * 2 + $(ST_CORE_W)}') $(shell awk 'BEGIN {print 18.90 * 2 + $(ST_CORE_H)}')
export CORE_AREA := 20.16 18.90 $(shell awk 'BEGIN {print 20.16 + $(ST_CORE_W)}') $(shell awk 'BEGIN {print 18.90 + $(ST_CORE_H)}')
export PLACE_DENSITY = 0.55
export PDN_TCL = $(ST_DIR)/pdn.tcl

export PRE_FLOORPLAN_TCL = $(ST_DIR)/dont_use.tcl
# read once (:=): an exported variable holding $(shell ...) is re-run for every recipe line
ST_DONT_USE := $(shell sed -n 's/^ *\(sg13g2_[a-z0-9_]*\) *\\\?$$/\1/p' $(ST_DIR)/dont_use.tcl)
export DONT_USE_CELLS += $(ST_DONT_USE)
export DONT_BUFFER_PORTS = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export SKIP_LAST_GASP = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_INCREMENTAL_REPAIR = 1
export TNS_END_PERCENT = 0

# No metal fill: DRC runs with --no_density, and fill would only add coupling.
export USE_FILL = 0
