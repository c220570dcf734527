# etchsizer block @DESIGN@: a Python-generated structural netlist, handed to ORFS without synthesis.
# Written into build/ by etchsizer/block/flow.py; the fields between at-signs are filled at run time.
export DESIGN_NAME = @DESIGN@
export DESIGN_NICKNAME = @DESIGN@
export PLATFORM = etchsizer
export PLATFORM_DIR = @PLATFORM_DIR@

export SYNTH_NETLIST_FILES = @NETLIST@
export VERILOG_FILES = @NETLIST@
export SDC_FILE = @SDC@

export DIE_AREA = @DIE_AREA@
export CORE_AREA = @CORE_AREA@
export PLACE_DENSITY = @PLACE_DENSITY@
# lowest signal routing layer (met1 stays the pins' access layer either way)
export MIN_ROUTING_LAYER = @MIN_ROUTING_LAYER@

# keep the netlist as written: no port buffers, no tie repair, no timing repair, no antenna diodes
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export TNS_END_PERCENT = 0
# the same routes on every machine: a fixed detailed-routing seed and an iteration limit (a count, not a clock)
export OR_SEED = @OR_SEED@
export DETAILED_ROUTE_END_ITERATION = @DETAILED_ROUTE_END_ITERATION@
export CTS_BUF_LIST = es_buf_2
export POST_SYNTH_TCL = @DIR@/post_synth.tcl
export PRE_CTS_TCL = @DIR@/pre_cts.tcl
export POST_CTS_TCL = @DIR@/post_cts.tcl
