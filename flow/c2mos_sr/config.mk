export DESIGN_NAME = c2mos_sr
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)
C2MOS_CELLS = c2mos_latp c2mos_latn gdrv_x4 gdrv_x16

# the structural netlist goes to floorplan as written, with no synthesis
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/c2mos_sr.v
export VERILOG_FILES = $(BLOCK_DIR)/c2mos_sr.v
export SDC_FILE = $(BLOCK_DIR)/c2mos_sr.sdc

# project cells
export ADDITIONAL_LEFS = $(foreach cell,$(C2MOS_CELLS),$(PROJECT_DIR)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(C2MOS_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/lib/c2mos_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/lib/c2mos_slow_1p08V_125C.lib

# kit fill cells only: the decap cells break rule M1.b, and the kit has no tap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# nothing may change the netlist: every instance and signal net is dont_touch from floorplan on,
# and each step that would buffer, resize or insert cells is switched off
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# floorplan otherwise runs repair_timing; with this (deprecated) switch it runs remove_buffers,
# which finds no buffer to remove
export REMOVE_ABC_BUFFERS = 1

# the gdrv cells are the clock tree, so CTS is told to skip it
export PRE_CTS_TCL = $(BLOCK_DIR)/cts.tcl

export POST_FINAL_REPORT_TCL = $(BLOCK_DIR)/final.tcl

# floorplan: the platform's TopMetal straps (offset 13.6 um, a VDD and VSS pair 40 um wide)
# need a core of at least 53.6 um each way, which is 112 sites by 15 rows
export CORE_AREA = 17.76 18.90 71.52 75.60
export DIE_AREA = 0 0 89.28 94.50
export PLACE_DENSITY = 0.3
