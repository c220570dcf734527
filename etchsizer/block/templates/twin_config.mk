# etchsizer block @NICK@: the shifter's static twin (etchsizer/block/rtl/shifter_static.v), synthesized by
# ORFS's own Yosys/ABC. Written into build/ by etchsizer/block/twin.py; the fields between at-signs are
# filled at run time.
export DESIGN_NAME = shifter_static
export DESIGN_NICKNAME = @NICK@
export PLATFORM = @PLATFORM@
export PLATFORM_DIR = @PLATFORM_DIR@

export VERILOG_FILES = @RTL@
export SDC_FILE = @SDC@

export CORE_UTILIZATION = @CORE_UTILIZATION@
# room between the core and the die's IO pins (allcells' margin)
export CORE_MARGIN = @CORE_MARGIN@
export PLACE_DENSITY = @PLACE_DENSITY@
# the cells synthesis and repair may not use (twin.py: our static menu, or hs restricted to it)
export DONT_USE_CELLS = @DONT_USE@
# the same routes on every machine: a fixed detailed-routing seed and an iteration limit (a count, not a clock)
export OR_SEED = @OR_SEED@
export DETAILED_ROUTE_END_ITERATION = @DETAILED_ROUTE_END_ITERATION@
@EXTRA@
