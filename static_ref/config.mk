# OpenROAD-flow-scripts configuration of the static reference read column (keeperbench issues 6, 12).
# Synthesis is done by synth.tcl (Yosys + ABC onto nand4/nor4/or4 for the read logic, dlhq_1
# latches for the storage, the instantiated buf_4 select drivers; proven equal to the RTL);
# ORFS takes that netlist as is (SYNTH_NETLIST_FILES) and only places and routes it.
# Run from keeperbench.static_ref.build(), which sets WORK_HOME=build/static_ref/orfs and
# SR_NETLIST; by hand:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/work/main/static_ref/config.mk \
#        WORK_HOME=/work/main/build/static_ref/orfs \
#        SR_NETLIST=/work/main/build/static_ref/synth/column_mapped.v
SR_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = static_ref_column
export DESIGN_NICKNAME = static_ref
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES        = $(SR_DIR)/column.v
export SYNTH_NETLIST_FILES  = $(SR_NETLIST)
export SDC_FILE             = $(SR_DIR)/constraint.sdc

# Fixed floorplan. Core 101.28 x 105.84 um (211 sites x 28 rows of CoreSite 0.48 x 3.78):
# the kit's PDN (ring 4.5 um off the core, two 5 um TopMetal rings) needs a core of at least
# 100 x 100 um and about 17.5 um around it.
export DIE_AREA  = 0 0 141.60 143.64
export CORE_AREA = 20.16 18.90 121.44 124.74
# 213 cells, about 3.8e3 um2 (36 % of the core): the placer packs them at 0.55 density.
export PLACE_DENSITY = 0.55

# Keep the mapped cells: nothing but sg13g2_nand4_1 / nor4_1 / or4_1 may be used for logic,
# so the resizer can neither buffer nor swap (dont_use.tcl lists the rest of the library);
# the latches and drivers are dont_touch (dont_use.tcl).
export PRE_FLOORPLAN_TCL = $(SR_DIR)/dont_use.tcl
export DONT_USE_CELLS += $(shell sed -n 's/^ *\(sg13g2_[a-z0-9_]*\) *\\\?$$/\1/p' $(SR_DIR)/dont_use.tcl)
export DONT_BUFFER_PORTS = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export SKIP_LAST_GASP = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_INCREMENTAL_REPAIR = 1
export TNS_END_PERCENT = 0

# No metal fill: DRC is run with --no_density, and fill would only add coupling.
export USE_FILL = 0
