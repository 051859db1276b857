# ORFS design config of the readout block

HAPUF := $(realpath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = puf_readout
export DESIGN_NICKNAME = puf_readout
export PLATFORM = sky130hd

export VERILOG_FILES = $(HAPUF)/block/puf_readout.v
export SDC_FILE = $(HAPUF)/block/constraint.sdc

# hapuf cells
export ADDITIONAL_LEFS = $(HAPUF)/lef/rcsff_1.lef $(HAPUF)/lef/rcdrv_a1_4.lef
export ADDITIONAL_LIBS = $(HAPUF)/lib/hapuf__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(HAPUF)/build/cells/gds/rcsff_1.gds $(HAPUF)/build/cells/gds/rcdrv_a1_4.gds

# The resizer and CTS would otherwise take rcdrv_a1_4 for a buffer.
export DONT_USE_CELLS += rcdrv_a1_4 rcsff_1

export PRE_FLOORPLAN_TCL = $(HAPUF)/block/floorplan.tcl
export PRE_PDN_TCL = $(HAPUF)/block/pdn_before.tcl
export POST_PDN_TCL = $(HAPUF)/block/pdn_after.tcl
export POST_DETAIL_PLACE_TCL = $(HAPUF)/block/detail_place.tcl
export PRE_CTS_TCL = $(HAPUF)/block/cts.tcl

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export OR_SEED = 1
