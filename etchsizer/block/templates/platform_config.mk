# etchsizer platform for ORFS: the sky130hs platform settings retargeted to our SITE and cells.
# Written into build/ by etchsizer/block/platform.py; the fields between at-signs are filled at run time.
export PROCESS = 130

# tech LEF = the sky130hs tech LEF with our SITE appended (a basename unlike the cell LEF's)
export TECH_LEF = $(PLATFORM_DIR)/lef/etchsizer_tech.tlef
export SC_LEF = @CELL_LEF@
export LIB_FILES = @LIB_FILES@ $(ADDITIONAL_LIBS)
export GDS_FILES = $(PLATFORM_DIR)/gds/etchsizer_cells.gds $(ADDITIONAL_GDS)

export DONT_USE_CELLS +=
export FILL_CELLS ?= es_fill_8 es_fill_4 es_fill_2 es_fill_1

# synthesis is skipped (SYNTH_NETLIST_FILES), but ORFS reads these variables
export TIEHI_CELL_AND_PORT = es_tie_1 HI
export TIELO_CELL_AND_PORT = es_tie_1 LO
export MIN_BUF_CELL_AND_PORTS = es_buf_1 A Y
export ABC_DRIVER_CELL = es_buf_1
export ABC_LOAD_IN_FF = 5
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch_hs.v
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate_hs.v
export ADDER_MAP_FILE ?=
export MATCH_CELL_FOOTPRINT = 1

export PLACE_SITE = @SITE@
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = es_tap
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40
export PLACE_DENSITY ?= 0.50

export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# KLayout merge: a .lyt laid out like sky130hd's (sky130hs.lyt's lefdef tags are ignored by KLayout 0.30)
export KLAYOUT_TECH_FILE = @HD@/sky130hd.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json

export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
