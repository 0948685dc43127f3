# OpenROAD-flow-scripts configuration of the row-cell block (keeperbench issue 5).
# The structural netlist row_block.v (our row cells beside kit cells) is placed and routed as
# is (SYNTH_NETLIST_FILES). Run from keeperbench.row_block.build(), which draws our cells from
# source into build/row_block/cells/ and passes RB_GDS_DIR; by hand:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/work/main/row_block/config.mk \
#        WORK_HOME=/work/main/build/row_block/orfs RB_GDS_DIR=/work/main/build/row_block/cells
RB_DIR   := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RB_ROOT  := $(patsubst %/,%,$(dir $(RB_DIR)))
RB_CELLS := okb_clkbuf_1 okb_clkbuf_2 okb_clkbuf_4 okb_clkbuf_8 okb_inv_1 okb_inv_2 okb_inv_4 \
            okb_inv_8 okb_nand2_1 okb_nand3_1 okb_nor2_1

export DESIGN_NAME     = okb_row_block
export DESIGN_NICKNAME = row_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES        = $(RB_DIR)/row_block.v
export SYNTH_NETLIST_FILES  = $(RB_DIR)/row_block.v
export SDC_FILE             = $(RB_DIR)/constraint.sdc

# Our cells: committed LEF, GDS drawn from source by the build, Liberty from our ngspice runs
# on the extracted netlists (tt, ss, ff).
export ADDITIONAL_LEFS      = $(foreach c,$(RB_CELLS),$(RB_ROOT)/lef/$(c).lef)
export ADDITIONAL_GDS       = $(foreach c,$(RB_CELLS),$(RB_GDS_DIR)/$(c).gds)
export ADDITIONAL_TYP_LIBS  = $(RB_ROOT)/liberty/okb_cells_tt.lib
export ADDITIONAL_SLOW_LIBS = $(RB_ROOT)/liberty/okb_cells_ss.lib
export ADDITIONAL_FAST_LIBS = $(RB_ROOT)/liberty/okb_cells_ff.lib

# Fixed floorplan: the kit's PDN needs a core of at least 100 x 100 um (KIT-NOTES), with about
# 17.5 um around it. Core 101.28 x 105.84 um = 211 sites x 28 rows of CoreSite.
export DIE_AREA  = 0 0 141.60 143.64
export CORE_AREA = 20.16 18.90 121.44 124.74
export PLACE_DENSITY = 0.30

export PRE_FLOORPLAN_TCL  = $(RB_DIR)/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(RB_DIR)/release_dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export SKIP_LAST_GASP = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_INCREMENTAL_REPAIR = 1
export TNS_END_PERCENT = 0
# The block has no clock sinks (a virtual clock); CTS still picks its buffers: name a kit buffer
# (ours are precharge drivers placed by hand, not CTS stock).
export CTS_BUF_LIST = sg13g2_buf_4

# No metal fill: DRC is run with --no_density.
export USE_FILL = 0
