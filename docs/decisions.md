# Decisions and lab notes

Short dated sections, one per topic: what was measured, and why the code is as it is.

## 2026-12-16 — No verdict depends on wall-clock time (issue 11, part 4)

Removed every time limit: `run_stage`'s `timeout` parameter and the per-tool constants
(signoff/magic.py, netgen.py, klayout_drc.py, klayout_lvs.py, block/flow.py ORFS_TIMEOUT and
TOOL_TIMEOUT, block/transient.py EXTRACT_TIMEOUT and SIM_TIMEOUT), the `timeout=` of shifter_sim.py
(vvp), char/resim.py (ngspice), char/sta.py (sta), `NgSpice.run(timeout=)` and its polling limit, and
the test helpers' `timeout=` (test_verilog, test_cells, test_views, test_datasheet, test_signoff,
test_sim). What bounds each run instead is a count the tool already has: ngspice analyses by their stop
time and maximum step (an analysis that cannot step aborts with "timestep too small"), the detailed
router by DETAILED_ROUTE_END_ITERATION, global routing by ORFS's `-congestion_iterations 30`, the sizing
loop by its candidate budget, the gate-level bench by its vector count; a hang is left to CI's own hard
limit.

Duration assertions moved out of the tests: `assert secs < 30` on the kit XOR (test_views.py) is now a
printed figure of `make bench` (`benchmark.kit_xor`: 26 cells against 827 kit cells, 1.0 s wall here),
and `t_load > 0.5` on the session's model load (test_sim.py) is gone (`model_loads == 1` and the
operating point prove the load). `tests/test_repeat.py::test_no_verdict_depends_on_wall_clock_time`
parses etchsizer/, tests/, scripts/ and conftest.py and fails on a `timeout=` keyword, a `timeout`
parameter, a *TIMEOUT constant, `signal.alarm`, a pytest timeout mark, or an ordering comparison on a
duration-named value or a `time.*` clock reading. Run on the tree before this change it flags every
item listed above (28 findings in 16 files).
