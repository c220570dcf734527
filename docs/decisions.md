# Decisions and lab notes

Short dated sections, one per topic: what was measured, and why the code is as it is.

## 2026-12-16 — One OpenMP thread per ngspice run (issue 11, part 4)

ngspice 45 (libngspice and the executable both link libgomp) calls `omp_set_num_threads` at circuit
set-up with its variable `num_threads`, 2 when it is unset. The kit's spinit
(`libs.tech/combined/spinit`: `set ngbehavior=hsa`, `set ng_nomodcheck`) does not set it, and
`OMP_NUM_THREADS=1` does not stop it. Measured on this machine, an inverter with 5 fF, `.tran 5p 2n`:

| run | `.spiceinit` | OMP_NUM_THREADS | before the tran | after the tran |
|---|---|---|---|---|
| libngspice session (`omp_get_max_threads()` in the process) | kit spinit alone (old `session.py`) | 1 | 1 | **2** |
| libngspice session | kit spinit alone | unset | 8 | **2** |
| libngspice session | kit spinit + `set num_threads=1` | 1 | 1 | 1 |
| `ngspice -b` (`Threads:` of the ngspice process) | kit spinit alone | 1 | 1 | **2** |
| `ngspice -b` | kit spinit alone | unset | 1 | **2** |
| `ngspice -b` | kit spinit + `set num_threads=1` | 1 | 1 | 1 |

The process's OS thread count in the session case followed the same figures (2 vs 1). The `ngspice -b`
figure is read from the deck itself: `shell sh threads.sh`, a script that walks up from the shell to the
ngspice process and greps `Threads:` in its `/proc/<pid>/status` (`$PPID` cannot be written in the deck:
ngspice expands `$PPID` as its own variable, also inside quotes).

Before: `sim/session.py` copied the kit spinit verbatim (every libngspice session of `sim/bench.py`,
`sim/dynamic.py`, `size.py` ran 2 threads); `char/engine.py` set `num_threads=1` by a command;
`char/kit.py` wrote a `.spiceinit` without it; `char/resim.py` and `block/transient.py` wrote their own
copies with it. Now one module, `etchsizer/sim/spiceinit.py`, makes the text (the kit spinit, then
`set num_threads=1`), writes it, and runs every `ngspice -b` deck (`run_batch`); all of the above use it.
`tests/test_repeat.py` measures both counts above and scans the package for any other writer.

Effect on results: characterization was already on one thread (engine.py's command), and a fresh
characterization of es_inv_1 and es_aog_dom_1 at tt gives cell groups identical to the committed
Liberty. A 40-inverter chain in a session gave bit-identical waveforms at 2 and at 1 thread here; the
Makefile's note (7th-digit run-to-run differences with more threads) was measured by others on larger
benches.

## 2026-12-16 — A fixed OpenROAD seed (issue 11, part 4)

ORFS has one seed variable, `OR_SEED`: `scripts/detail_route.tcl` passes it as
`detailed_route -or_seed` when set (`append_env_var additional_args OR_SEED -or_seed 1`); it is not in
`variables.yaml`, so `erase_non_stage_variables` leaves it alone. Unset, the router's own default (-1)
applies. `block/flow.py` now holds `OR_SEED = 42` and every block's `config.mk` exports it, with
`DETAILED_ROUTE_END_ITERATION = 64` (ORFS's default, written out: the route is bounded by a count).
Both appear on the `detailed_route` line of `5_2_route.log` (checked in tests/test_block.py). Runs with
the seed: allcells DRC 0, LVS unique match, 38 s for the whole test module; shifter_dom DRC 0, LVS
unique match, gate-level 4096 vectors with 0 mismatches, 63 s.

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

## 2026-12-16: run folders (issue 11)

- Each pytest-xdist worker builds under `build/test-<worker id>/` (gw0, gw1), set in the root `conftest.py`'s
  `pytest_configure` from xdist's `config.workerinput` (not from the environment at import: a pytest started
  from inside a worker inherits `PYTEST_XDIST_WORKER`). The worker id, not the xdist group, names the folder:
  a worker learns its group only when tests reach it, after collection has imported etchsizer (which reads
  `ETCHSIZER_BUILD` once). The controller and a run without `-n` keep `build/`.
- What the blocks' worker read from the main worker's build: nothing. `flow.run` draws the cells' GDS into its
  own platform (`platform.write_cells_gds`) and takes LEF, Liberty and Verilog models from the committed
  `views/` and `cells/`. Checked by running test_block and test_shifter alone (`-n 1`) from an empty `build/`.
- Before: both workers and the controller wrote `build/reports/ci_stages.json` (three writers seen with strace
  on a two-worker run of a planted case), at a path fixed to `<project>/build` whatever `ETCHSIZER_BUILD`
  said, while the library report read `$ETCHSIZER_BUILD/reports`. Now the controller alone writes it, at
  `tools.ci_stages_path()`, which the report reads. test_ci_summary's inner run wrote the same file; it now
  runs with a build folder of its own.
- Parallel drivers: `etchsizer/runaudit.py` logs, through an audit hook installed by a `sitecustomize.py` on
  PYTHONPATH, every file each Python process of a run writes and every tool's working folder, and names two
  jobs on one path. The machine's own `sitecustomize` (OpenBLAS core type on some Intel CPUs) is run after
  ours, not hidden. strace would also see tools' own files, but needs a Debian package and ptrace; the tools
  write into the working folder our code gives them, which the audit records. Found: `char.run_tasks` let the
  two tasks of a cell at two corners both sign the cell off into `build/cells/<cell>/` when its extraction was
  missing (now extracted once before the pool); the damage campaign's driver emptied each job's folder before
  submitting it (now the job does, in its worker). check_all, klayout_lvs_all, dynamic_signoff and size_many
  were clean, and so were `make array`'s two shifter blocks started at once (`build/block/<design>/` each:
  ORFS's WORK_HOME and the platform are per design; in the tests without --spice, one thread each, 85 s).
- No skipped tests: the planted LVS cut of test_shifter is parametrized indirectly on `shifter_d3l` (the D3L
  module fixture instance is reused, one flow run per design as before); tests/conftest.py fails a run with a
  skipped, xfailed or xpassed test (exit 1, one line).
- test_runfolders runs on the blocks' worker, which ended long before the main one. Measured in one
  `make test` on this branch (8 cores, shared with other jobs): 304 passed, none skipped, 874 s of pytest;
  blocks' worker test_block 157 s + test_shifter 192 s + test_runfolders 375 s (the two shifters 199 s of it)
  = 724 s, still inside the main worker's time.

## 2026-12-16 — Each capacitance counted once in the RC netlist (issue 12)

- Magic 8.3.629's `extresist` + `ext2spice extresist on` writes, for every net, a capacitance to the substrate
  equal to the `.ext` node capacitance plus all the net's couplings, and keeps the coupling capacitors too
  (Magic issue #550). It does so even for a net without a resistor network: two parallel li1 wires, 20 um
  long, 0.17 um wide and apart (tests/test_extraction.py draws them), `.ext`: 1.018 fF to the substrate each
  and 1.645 fF between them; the RC netlist gave 2.664 fF to the substrate each. es_mux2_1 net Yb: 0.350 fF in
  the `.ext`, 2.338 fF over its eleven sub-nodes. The sum of all substrate capacitors of es_mux2_1's RC netlist
  went from 14.02 fF to 4.70 fF with the fix.
- The fix (`signoff.magic.count_capacitance_once`): the substrate capacitors of a net's sub-nodes
  (`<net>`, `<net>.n<k>`, `<net>.t<k>`) are scaled together to the `.ext` node capacitance, so their split over
  the sub-nodes stays Magic's. The coupling capacitors are kept. The RC stage now writes every coupling
  (`ext2spice cthresh 0`): with 0.01 fF, es_mux2_1 lost up to 14 % of a small net's total (n0: 0.128 of
  0.150 fF) in couplings of 6-7 aF each, so no per-net total could be checked within 1 %.
- The block transient's extraction (`block/transient.py`) uses no `extresist`, so #550 does not apply; #557
  (totals lost when capacitance is re-enabled after `ext2spice lvs`) does not either, since that script never
  calls `ext2spice lvs`. Checked on two es_inv_1 placed 2 um apart: the hierarchical netlist's capacitors sum
  to 3.996 fF (2 x 1.984 in the cell + 0.028 in the top), a flat extraction of the same layout to 3.857 fF:
  nothing dropped or doubled (3.6 % apart, the flat run sees the neighbours' wells and shielding).

## 2026-12-16 — Internal power by a converged window (issue 12)

- Before: each edge's energy window ended 1.5 x the output's 1 % settling time after the ramp, and the supply
  current at the window's end times the window was subtracted as leakage. Where current still flowed there
  (the load's tail: at 1 % the load still draws 1 % of its peak current), the subtraction took out energy that
  belongs to the edge. Doubling every window moved es_inv_1 at ss by up to 5.5 fJ (3 entries beyond 1 % and
  0.2 fJ) and es_buf_2 at ss by up to 9.3 fJ (7 entries).
- Now: the baseline is the DC supply current of the post-edge input state (an `op`, cached per state; the
  leakage states' `op`s are reused), the window runs tr + 3 x the time to 0.05 % of the rail + 20 ps, and a
  point whose supply current has not settled (`tail_settled`) is re-run with a doubled gap.
- The tail criterion: the energy drawn above the DC current in the window's last quarter, at most 0.05 fJ or
  0.3 % of the edge's supply energy. A single sample of the current at the window's end does not work: the
  simulator's current rings from step to step (es_buf_2 at ss: -27 nA to +78 nA around a 1.7 nA DC value at
  the end of successive windows), and an integral cancels that. A fixed bound alone does not work either: a
  stack's inner node charging through a device in subthreshold draws a current falling as 1/t, the same
  energy in every last quarter (es_nand2_1 at ss: 0.020-0.030 fJ; es_mux2_1 at tt: 0.040-0.057 fJ; es_ctlif_1
  at tt: 0.058-0.091 fJ, over six doublings), so the window would grow without end. For such a tail a doubled
  window adds ln 2 / ln(4/3) = 2.4 times the last quarter's energy.
- ENERGY_GAP: with 1.2 and 1.6 x the 0.05 % settling, points re-ran often (es_mux2_1 at tt: 78 re-runs of
  265 points) and es_mux2_1 at tt still moved one entry 0.206-0.244 fJ (1.1 %) when doubled; with 3.0 it moved
  at most 0.192 fJ (tt) and 0.149 fJ (ss), with 3 and 34 re-runs.
- Measured doubling (every entry, 1 x against 2 x the window): es_inv_1 tt 0.009 fJ; es_buf_2 ss 0.046 fJ;
  es_nand2_1 ss 0.097 fJ; es_and2_1 tt 0.089 fJ; es_mux2_1 tt 0.192 fJ, ss 0.149 fJ; es_ctlif_1 tt 0.207 fJ
  (within 1 %). Not met by the dynamic cells' precharge arcs at large loads, where the previous (evaluate)
  edge's window decides the state the precharge starts from: es_qmux_d3lci_1 tt 19 entries, at most 0.577 fJ
  (1.1-1.9 %); es_aog_dom_1 ss 4 entries, 0.486 fJ; es_ctlif_2 tt 2 entries, 0.265 fJ (1.2 %). That is a row of
  the unmet list.
- Cost: a characterization of the whole library at tt and ss took 1209 s on 4 cores shared with other work
  (`python -m etchsizer char -j 4`); the dynamic cells dominate (es_qmux_dom_1 at tt: 417 simulations, 403 s;
  es_qmux_d3lci_1 at ss: 247, 335 s). With the entries whose current still falls as 1/t after one doubled window
  kept and listed in the Liberty header (engine `unconverged`; unmet row energy-converged) instead of doubled
  up to six times: es_qmux_dom_1 at ss took 271 s instead of 460 s.
- What moved (reports/char_moves.md, new / old at the tables' middle transition): pin capacitance 0.86-0.92,
  delay at the smallest load 0.81-0.94 and at the largest 0.91-1.00, internal energy at the smallest load
  0.83-0.92 and at the largest 0.98-1.01. The kit's a22o_1, extracted by the same flow, moved too (the qmux
  bench: evaluation 159.6 -> 157.2 ps at tt). The sizing loop's calibration (lumped / RC delay at ss) rose, so its
  limits loosened: es_qmux_d3lin_1 and es_qmux_dom_1 have feasible points now (reports/pareto, same seeds and
  budgets as before).

## 2026-12-17 — Lab notes moved out of the code (issue 13)

The measurements that stood in docstrings and comments, as they were written there (the code keeps one line
per constant and points here). Measured on this 8-core machine in earlier stops; not re-measured by the move.

- Sessions (`sim/bench.py`, `sim/session.py`; ngspice-45 shared library, kit models from
  `libs.tech/combined`; "alone" = nothing else running): model load (ngSpice_Circ of a deck with `.lib ...
  <corner>`) 4.9-6.0 s (the ngspice executable loads the same deck in 3.4-3.9 s); inverter, .tran 4 ns, 5 ps
  step and maximum step 0.01 s alone, 0.05-0.3 s with 8 loads in parallel; NAND2, 4 vectors (.tran 8 ns) +
  leakage instance (op) 0.06 s alone, 0.26 s in parallel; DC op of tie / leakage decks < 0.002 s alone; an
  isolated call's overhead (spawn + imports + pool) 0.3-0.4 s; one isolated bench end to end 5.2-5.9 s; 11
  isolated benches started from 8 threads (tests/test_sim) 11.2 s wall. The model load is about 95 % of every
  bench. Sourcing a second deck with the model `.lib` in the same session piled the models up: 15 s, then
  37 s, instead of about 3 s. `alterparam` + `reset` rebuilds the circuit in 0.06-0.08 s. 8 sessions of 8
  OpenMP threads each on 8 cores ran 20-60x slower than one thread each.
- The dynamic suites' time step (`sim/settings.py`: `SUITE_STEP_PS`, `SUITE_MAX_STEP_PS` = 10 / 20 ps): step
  study on the RC extractions of the seven dynamic cells at tt and ss against `STEP_PS` (5 ps), logic, measure,
  glitch, charge sharing and wave: evaluation delay within 1.7 ps (0.91 %), precharge within 0.9 ps, evaluating
  energy within 0.38 % (idle energy, at most 0.47 fJ, within 0.09 fJ), glitch level within 1.1 mV,
  charge-sharing level within 6.3 mV, five-row wave within 0.2 ps, the same logic and margin verdicts; the
  main .tran 2.65-3.81x faster. `tests/test_dynamic.py::test_step_study` keeps es_qmux_d3lci_1 at ss checked.
- The suites' solver (`SOLVER = ".options klu"`), on es_qmux_dom_1's tt deck (logic, measure, glitch,
  charge sharing; one core): an .op 0.72 s instead of 2.06 s, 2 ns of .tran at the suite step 8.2 s instead
  of 21.7 s (Sparse 1.3, the default).
- The switching-point search (nine `op` runs) took 8.4 s on es_qmux_d3lin_1's 51-instance tt deck: a session
  runs it only when one of its tests is judged against it (`margins.py`: `needs_vm`; not the strong-keeper
  session).
- The characterizer's pre-edge hold (`char/engine.py: PRE_HOLD` = 1.5 ns): inner stack nodes keep taking
  charge from the held node (es_and2_d3l_1 B at tt: holding 0.5 / 1.5 / 4 ns moved the delay by +1.3 /
  +0.4 ps); sim.dynamic's bench also holds 1.5 ns.
- The re-simulation's step (`char/resim.py`: 0.1 ps print, 2 ps maximum): on both committed Liberty files a
  2 ps maximum step gives every re-simulated delay within 0.042 % of a 0.5 ps one (against the 10 %
  tolerance), in 37 s instead of 48 s (tt) and 70 s instead of 80 s (ss) on 8 processes.
- Fingers in the canonical netlist (`sizing/canonical.py`): BSIM4 `nf=2` draws exactly twice the current of
  one finger.
- Reproducible extraction (`signoff/_run.py`): without address randomisation es_ctlif_1's .ext and .res.ext
  were identical across runs and folders; with a different environment (a longer PATH, PYTEST_CURRENT_TEST)
  C97 read 0.40738f in one folder and 0.40739f in another.
- Block LVS extraction (`block/flow.py`, `extract no all`): the routed shifter_dom of a CI run extracted in
  5 s instead of 110 s (one core), with a byte-identical LVS netlist.
- The shifters' lowest routing layer (`block/shifter.py: MIN_ROUTING_LAYER`; ORFS route on 2 threads, the
  same netlist, 2026-12-16): D3L 1030 s with met1, 60 s with met2; domino 51 s with met1, 490 s with met2
  (the detailed router's repair of same-net met2 slivers at the qmux pins). The result is deterministic for
  a thread count.

## 2026-12-17 — One record per family (issue 13)

- The registry (`cells/registry.py`) is found by discovery, not by a list: every module of `etchsizer/cells/`
  is imported, and so is every `*.py` of the folders in `$ETCHSIZER_CELL_PATH`; a module registers its
  families with `@family(...)`. A second declaration of one name from another module is refused. The
  variable is read at each call, so a test can add a folder for its own duration (`tests/test_newfamily.py`);
  spawned workers inherit it.
- Typed parameters: the raw params.yaml mapping is kept (`CellInfo.params`, what the schematics' placeholders
  and the reports read) beside its typed copy (`CellInfo.typed`), so no output changed. `synthesis: false`
  left the ten params.yaml files for the record (`synthesis=False` of the families hsinv, ctlif and the seven
  dynamic ones); `sized: hand` stayed per cell, now a typed field (`'hand'` or absent).
- Checked before the change and after (a script, not committed): every cell's GDS (SHA-256), the allcells
  Verilog and SDC, and per cell the old tables' entries (sim.dynamic.FAMILIES, views/datasheet.KIT_NEAREST,
  damage.SWAPS, block/allcells.CLOCK_PINS, char.providers.DYNAMIC_FAMILIES, params.yaml synthesis and sized,
  the tap/fill/tie tests, size.variables) against the records: identical for all 26 cells. A characterization
  of es_inv_1, es_and2_d3l_1, es_ctlif_1 and es_mux2_1 at tt gave cell groups identical to the committed
  Liberty.
- The protocol check: the models include `cells/es_protocol.vh` (macros `ES_PROTOCOL_CHECK` and `ES_NBLOCK`;
  iverilog 13 expands `"...`" strings, comments and an `ifndef SYNTHESIS` inside a macro and commas inside
  braces in an argument). `views/etchsizer.v` holds each model with the macros written out by
  `cells/models.py` (textual substitution, comments kept), so it stayed byte-identical. Only the P-block OR
  keeps its own body around the shared check: it is the one P-block family.
- The duplicates left by `duplicates --most 40` are generated files (views/etchsizer.v holds the expanded
  models, the stub repeats its shape per cell), the parameter dataclasses' field lists (alike in shape by
  nature), and pairs older than this issue in the generators, ORFS wrappers and tests.

## 2026-12-17 — The compact layout kit (issue 14)

- Geometry (relaxed table; nm): contacted gate pitch 480 (l + 2 licon.11 + licon.1), an uncontacted inner
  series node 390 (l + poly.2), outer S/D centre 315 from the cell edge (half of difftap.3 rounded up to the
  grid, plus licon.1 / 2 + licon.5c), so two compact cells' diffusions abut at exactly difftap.3.
- The side-extended gate contact: li1 1245-1825 (li.5 past the licons at the sides, li.5o above and below),
  licons 1265-1805, poly 1165-1905. To the N straps (top 1045) exactly li.3; top licon to the P diffusion
  (2065) exactly licon.9 (260); to the P straps (2045) 220. li.3 and licon.9 bind together with zero slack;
  the rule table states it (`template: side_contact_slack: 0.0`) and the loader recomputes it, so a template
  change of 5 nm either way is refused (tests/test_rules.py). Nothing was taken off either rule's margin.
- Where it may stand: its poly (310 wide) leaves 10 nm to a gate one half pitch away, so it sits over an
  outer (rail) S/D column, in line with its own gate, or between two gates of its own net; never over an
  inner column between gates of another net. A signal net crosses the band in a li1 column (li.1 wide) on
  its strap, li.3 from the contacts, with a jog at strap height to a strap of the other side that it does not
  stand on (nand2/nor2: the series side's end column).
- The search (`Plan.side_pad`): every 5 nm position, nearest to the net's gates first; a position is taken
  when the contact's li1 and poly, its poly bar to every gate of the net and its li1 link (to a column
  beside it, or straight down/up to a strap) keep their spacings and the poly keeps half poly.2 to the cell
  edge. `Plan.check` then re-checks every shape of the cell.
- A side contact's li1 (580 tall, 370 wide) does not hold two stacked mcons (600 with ct.2 relaxed) nor a row
  of two (600 wide). A 5-site es_buf_2 (N X -A- VGND -X- Y -X- VGND, X landed in met1 on a row of two mcons
  widening the contact's li1, `Plan.li_m1_row`, and joined to X's drain straps through the P region,
  `Plan.m1_join`) signed off (Magic, KLayout, relaxed, LVS, sim tt/ss, abutment array) but failed in the
  routed shifter_d3l: 18 met1 spacing violations left by the detailed router, one per es_buf_2 (18 in the
  block). Its A pin (li1 0.615-0.825) sits 0.135 from the X met1 column (0.150-0.480); `pins.via_clear`
  admits an L1M1 via there (its met1 0.115 half wide, moved 20 nm right), but with met2 as the lowest
  routing layer the router stacks an M1M2 via whose met1 (via.4a/5a) is wider. So es_buf_2 stays at 6 sites
  (two compact inverters and a diffusion break; no met1), in the unmet list. `via_clear` should check the
  M1M2 stack where a block routes from met2: left for the next layout issue (the composite cells use met1).
- The inner series node: the relaxed check groups licons by the S/D polygon (diffusion minus poly) they
  land on; a node without a licon forms no group, so it is not a connection at all, and one licon planted on
  es_nand2_1's n1 (with its li1) is a group of one: `two-cuts.licon1` (tests/test_cells.py). The node is
  240 wide, less than licon.1 + 2 licon.11 (330), so no contact fits there at the rule either.
- The tap cell: the P-tap is a row psd.5a inside the cell's sides (0.66 of its 0.96 um: exactly two licons
  at licon.5a); the N-tap is a column of two stacked licons (0.29 wide) difftap.10 inside the sides, since at a
  row end the nwell ends at the tap's edge. 2 sites (0.96 um) instead of 3. The tap pitch stays 56 sites
  (LU.2 relaxed 14 um: 56 x 0.48 / 2 = 13.44 um); no pitch change, so the block is not measured both ways.
- Sites before -> after and the area ratio to sky130_fd_sc_hs (same 3.33 um template and 0.48 um site):
  es_inv_1 4 -> 3 (hs inv_1 3: 1.33 -> 1.00), es_inv_2 5 -> 4 (hs 3: 1.67 -> 1.33), es_buf_1 7 -> 5 (hs 4:
  1.75 -> 1.25), es_buf_2 8 -> 6 (hs 5: 1.60 -> 1.20), es_nand2_1 6 -> 4 (hs 3: 2.00 -> 1.33), es_nor2_1
  6 -> 4 (hs 3: 2.00 -> 1.33), es_tie_1 7 -> 4 (hs conb_1 3: 2.33 -> 1.33), es_tie_2 9 (not redrawn: 3.00),
  es_tap 3 -> 2 (hs tap 1: 3.00 -> 2.00). es_tie_1 cannot reach 3 sites with its four devices: two gates
  with a contacted rail between need 0.315 + 2 x 0.48 + 0.315 = 1.59 um > 1.44.

## 2026-12-17 — The composite static cells and the small dynamic cells on the compact kit (issue 15)

- es_and2_1, es_or2_1: 9 -> 5 sites (hs and2_1 / or2_1: 5; target 6). and2: N  Y -X- VGND -A- n1 -B- X,
  P  Y -X- VPWR -A- X -B- VPWR (or2 the dual). Each side is the inverter strip and the gate strip on one
  diffusion: the gate strip's rail S/D has no licons and lies on the inverter's contacted rail column
  (`draw_mos` takes one outer S/D without licons; `Plan.strip` refuses it unless a contacted S/D of the same
  net lies inside it). X-to-A gate distance 580 nm (240 half pitch + 165 diffusion end + 100 poly.4 + 75 half
  gate), so the committed unequal widths (N 0.74/0.70, P 0.98/0.70) step inside the shared rail S/D: 330 nm
  from X's gate (poly.7 needs 280) and 100 nm from A's (poly.4). The inner node n1 (p1) is contacted at the
  full pitch: uncontacted at 390 nm, B's gate comes too close to A's for A's contact in line with A (160 nm of
  poly space against 240). X joins its drain straps and its contact in met1 around A's contact (about
  1.15 um2 of met1); A's pin stays reachable by the router's via stack. With both rail columns contacted the
  cell needed a bridge and 940 nm from X to A: 6 sites. Against the 9-site cells at tt (`char.libdiff`, new /
  old): input capacitance 0.94, delay 0.99-1.00, energy 0.97-1.00.
- es_hsinv_1: 5 -> 3 sites: one P finger (0.985) and one N (0.70); skew 1.41 (was 2.81). Two P fingers need
  2 x 0.48 + 2 x 0.315 = 1.59 um > 1.44. The skew test's lower bound is es_qmux_d3lin_1's 1.32.
- es_ctlif_1: 15 -> 8 sites; es_ctlif_2: 21 -> 10 (targets 8 and 11). P is one strip, VPWR -CK- nz -A- VPWR
  then the inverter sharing the VPWR column; N the stack VGND -CK- ns -A- nz (ns uncontacted), a break, then
  the inverter Z -nz- VGND -nz- Z. Width 0.315 + (2 + nf_invp) x 0.48 + 0.315. nz runs in met1 along the N
  region (its P strap is boxed in by the CK and A contacts: 0.34 um between their li1, a riser needs 0.60); the
  li1-only plan fits 3 P fingers in 8 sites, and 3 fingers fail the rise/fall balance (1.30-1.40). Resized to
  fit: nand N 1 x 0.745, P 1 x 0.985; ctlif_1 inverter P 4 x 0.985, N 2 x 0.70; ctlif_2 P 6 x 0.985, N 3 x 0.745.
  At the 16-load (16 es_qmux_d3lci_1 CI inputs, 64.3 fF, tt, schematic): rise/fall 20-80 % ratio 1.057
  (ctlif_1) and 1.086 (ctlif_2), within 1.2; the drive lost: tpd rise/fall from A 128.2/162.1 -> 164.9/192.4 ps
  (ctlif_1) and 102.6/124.7 -> 158.3/186.9 ps (ctlif_2); ctlif_2 is still the faster, by 5-7 ps. Measured and
  rejected for ctlif_2: nand P 2+2 with a 4-finger inverter (rise tpd 170.5 ps); nand N in 2 fingers (121 ps, but
  it splits the series stack, which netgen does not merge); a 7-finger P inverter (odd: nz's contact loses its
  VPWR column).
- Row ends: a compact cell's P diffusion is 150 nm from its side (edge_sd), less than difftap.8 (0.21 relaxed)
  where a row ends with it and the nwell ends at the cell's side; the routed allcells found it three times
  (es_buf_1, es_mux2_1, es_or2p_d3l_1 at a row start: 12 Magic diff/tap.8 boxes each). Three fixes were tried
  apart: es_tap as an endcap on every row (block flow), P diffusion kept difftap.8 from the sides (costs a site
  on some cells), and the logic cells' nwell reaching `nwell_overhang()` = difftap.8 - difftap.3/2 = 60 nm past
  their sides. Kept: the overhang (the kit's cells carry their nwell past their sides too): every cell is clean
  at an open row end on its own, and the blocks keep their area. The abutment array now also places every cell
  at open row ends, and the relaxed check has difftap.8.
- es_mux2_1: 16 -> 10 sites (hs mux2_1: 9). Where one side uses parallel pairs, that side's strip ends on the
  shared node (pm/nm), so an inverter cannot share a rail there; with series stacks on both sides (hd's form)
  N pairs A0 with SB while P pairs A0 with S, so no gate order serves both; four gate nets in a row at the
  480 nm pitch cannot each take a contact (contacts need 570 nm centre to centre). So the circuit changed: Yb's
  pull-up is two P stacks VPWR -S- p0 -A0- Yb and VPWR -SB- p1 -A1- Yb, the pull-down their dual (A0 | S) from
  VGND to nm, then (SB | A1) from nm to Yb; the gate is split in two halves around the S inverter (output
  inverter | A0 S S(inv) | SB A1), which shares the gate's strips at 0.70 / 0.84 (wn_s, wp_s gone). p0 and p1 are
  uncontacted at the contacted pitch (`draw_mos` WIDE terminals), since the N nodes across from them are
  contacted. Width 315 + 480 + 650 + 1440 + 630 + 960 + 315 = 4790 nm (the search widened the first gap by
  20 nm), 10 nm under 10 sites. nm and Yb cross the S inverter in met1 through the N and P regions.
- es_mux2_1 against sky130_fd_sc_hd__mux2_1 on the report's bench (`report/routed.py`): at 5 fF and at the
  largest load an es_mux2_1 output drives in the routed shifters, taken from the routed SPEF (wire) and the
  Liberty (pins) and compared with OpenSTA's report_net on the same nets (the report stops when they
  disagree). The issue's "2x in a routed block" came from a synthesized block's STA on the old Liberty, not
  from this bench: on it the 16-site mux was already 0.998 at 5 fF and 0.907 at its routed load (22.17 fF).
- Extraction: Magic's ext2spice dropped the couplings of an unnamed node that extresist splits (an uncontacted
  inner series node): es_nand2_1, es_nor2_1 and es_mux2_1 had Y, Yb and a rail 1.4-2.1 % short of their .ext
  totals, and the kit's cells too (test_extraction's es_mux2_1 case caught it); `count_capacitance_once` puts
  them back (planted unit test).
- es_and2_d3l_1: 17 -> 9 sites; es_or2p_d3l_1: 17 -> 11 (target 9, in the unmet list). The dynamic cells use
  two poly tracks: N gates end on a low track (1165-1335), P gates start on a high one (1735-1905), 400 nm
  apart, so an N and a P gate of different nets may share a column and N devices sit under the P keeper
  (`Plan.tstrip`, `fit_tstrip`, `track_pad`). A side contact keeps a gate of another net 470 nm away (155 + 240
  + 75) and a keeper edge 395 nm; in or2p the chain "other gate -> contact -> keeper" (865 nm) sets the width,
  and its P row alone holds 7 fingers (3 A, 3 B, the inverter): its shapes need 4.93 um, 10 sites are 4.80.
  S/D shared between strips of different widths: at the same position only for equal widths (at 0.74 / 0.70
  the narrower gate's endcap meets the wider diffusion, poly.4); from poly.4 (100 nm) to licon.1 + licon.2
  (370 nm) the new strip's outer S/D has no licons and the neighbour's strap serves both (`Plan.share`,
  `bridge`); one check (`Plan.check_sd_nodes`) takes every S/D without licons through the side's diffusion
  less the gates to a contacted S/D of its net. n1 (and2_d3l) and p1 (or2p) stay contacted and joined in metal
  at every finger count, so the schematics' m={nf} hold. `nblock_tail` is the compact N-block tail (hvt keeper,
  its Z contact, the output inverter, X's contact) for the qmux and aog cells of issue 16. Both cells draw at
  four points of the sizing box (every size at both ends; DRC, LVS: tests/test_cells.py); their range is 8-15
  (and2_d3l) and 9-16 (or2p) sites. On the RC extraction (`make check`, this merge), before -> after: evaluation tt 101.8 -> 102.5 ps
  (and2_d3l), 163.1 -> 160.7 (or2p); energy tt 70.84 -> 72.08 fJ, 96.06 -> 92.78; every margin passes.
- The shifters' floorplan: with the compact control cells (es_ctlif_1/2, es_and2_1, es_or2_1, es_mux2_1) the
  D3L block's cell area fell and at a core utilization of 0.30 its die went from 136.8 x 139.5 um (each branch
  alone) to 130.1 x 132.8 um; its detailed route (lowest layer met2) then stalled at 47 met2 spacing faults
  after 8 iterations, all at CI pins of the (old, column-model) es_qmux_d3lci_1 cells, driven by the ctlif
  rows. Measured this stop on the merged tree: utilization 0.27 (die 136.8 x 139.5) routes with 0 faults
  (Magic DRC 0, LVS match, 4,096 vectors, 227.5 s for the whole block on 3 threads); met1 as the lowest layer
  at 0.30 stood at 334-338 faults after its first iterations. Both forms take 0.27 (one floorplan rule for
  the comparison); the qmux redraw of issue 16 revisits it.

## 2026-12-17 — LVS against an independent port order; the netgen size tolerance (issue 31)

Port order. `magic.extract` used to run `readspice` on the schematic under test, so the layout netlist took
its port order from that schematic: two ports swapped in its `.subckt` line came out swapped in the layout
netlist too, and LVS matched (netgen pairs top-level pins by name; `tests/test_signoff.py::
test_port_swap_in_the_schematic_fails_lvs` shows that old flow matching). Now the order comes from
`cells/ports.py: reference_ports(cell)`: the module header of the cell's Verilog model, in header order, then
`VPWR VGND VPB VNB`. One rule for every role: the tie cells' models list `HI LO`, the tap and fill models have
an empty header (power ports alone); every committed schematic (26 cells and tests/cases/newfamily's OR3)
already obeyed it, none was edited. `magic.extract(gds, top, ports, ...)` writes the stub `.subckt <top>
<ports>` / `.ends` to `ports.spice` and runs `readspice ports.spice` (Magic prints "Annotating port orders
from ports.spice"). Measured on es_nand2_1: the reference order, B A Y ..., and the full reverse each come out
exactly as given in the LVS and the C netlists; with no stub Magic writes VGND VPWR VPB VNB A B Y; a port the
stub lacks is appended at the end; a stub name the layout lacks is ignored; es_tap (VPWR=VPB, VGND=VNB shorted
in the layout) comes out `VPB VNB`, as before. `netgen.lvs(..., reference=ports)` fails with "schematic port
order differs from the reference: ..." when the schematic's `.subckt` line differs (the layout-vs-schematic
order compare stays); the device-less cells' check (`check.lvs_no_devices`) applies the same line.

Size tolerance. The kit's `libs.tech/netgen/sky130A_setup.tcl` gives, for the MOS devices (nfet_01v8,
nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, ...), `property "-circuitN $dev" tolerance {w 0.01} {l 0.01}` with
`parallel {l critical} {w add}` (ESD fets: `{w 0.07}`). `netgen.setup_tolerances()` parses every block of the
file; `netgen.mos_tolerance(device)` refuses a device without both. How netgen applies it, measured with
`PYTHONPATH=. .venv/bin/python scripts/netgen_tolerance.py` (netgen 1.5.321; a one-nfet subcircuit, one w or l
scaled by 1 +/- x, bisected):

| change | matches up to x |
|---|---|
| w +x, in the schematic or in the layout | 0.0100503 |
| w -x, in the schematic or in the layout | 0.0099502 |
| l +x / -x | 0.0100502 / 0.0099502 |
| layout 2 fingers w=0.5, schematic one w=1+x (or w=0.5(1+x) m=2) | 0.0100503 |
| layout 2 fingers w=0.5, schematic 2 fingers, one of them w=0.5(1+x) | 0.0201005 |

So a property fails when |a - b| > tol x (a + b) / 2: relative to the mean of the two values, symmetric in
the two netlists (+1.005 % / -0.995 % at tol 0.01); the report prints `(delta=1.98%, cutoff=1%)` with delta
= |a - b| / mean. Parallel devices (same terminals, same l; m=2 counts as two) are merged by adding w before
the compare, so a change to one finger of n is diluted n times. The damage campaign's size damages therefore
use es_nand2_1's XMPA (w 0.98) and XMNA (l 0.15), neither with a parallel partner: 1 +/- 1.2 x tol gives delta
1.19 % / 1.21 % (caught), 1 +/- 0.5 x tol gives 0.50 % (clean); values are written with 6 significant digits
(0.99176, 0.1518), so no rounding moves them across the cutoff.

## 2026-12-17 — No verdict from nothing (issue 31)

- A dynamic test that the family record rules out (charge sharing with `Protocol.charge_share_na`, the five-row
  wave on any cell but qmux_d3lin) returns `{"applicable": False, "status": "not applicable", "reason"}` and
  no `passed`: `margins.status()` calls it "not applicable", never "pass"; an `applicable: False` with a verdict,
  or without the status and reason, is a FAIL. A record with neither charge-sharing phases nor a reason fails.
- Glitch and hold apply to every dynamic cell (every protocol has evaluate vectors with the function false, and
  an input that makes it true), so `_judge` with no case fails with its reason. `measure` now has a verdict:
  every figure measured (precharge, evaluation delay, energy). `dynamic.summarize` fails a test without a
  verdict, a test of the session plan that gave no result, and a run in which no test applied.
- `check._finish` fails a stage without a `passed` key ("stage X gave no verdict"); the first run found one:
  `build` had none, and now gives it (both layouts written). `_col` prints NO VERDICT for such a stage.
- Readers: Magic's DRC result has a head line and a closing `DONE <rules>` line, every line between is parsed
  (the old file began with DONE, so a truncated file read as clean); the KLayout report must load, name the
  top cell checked, and give each item a category; netgen's verdict comes from the report only (the log's
  "Final result" no longer stands in for a truncated report), and blocks also read the JSON
  (`netgen.report_problems`); block STA refuses a missing SPEF, netlist, SDC or Liberty and an OpenSTA "Error"
  line; the final DEF must have its COMPONENTS section with the count it states; a Liberty table without
  values or not fitting its indices raises (`libparse.Group.table`), and the re-simulation refuses a timing
  group without a delay table and a cell with inputs and outputs but no timing; the write audit records a
  hook failure, a path it cannot resolve, or an unreadable log line as an audit error that fails the audit.
- The committed reports/pareto/*.json of es_aog_d3l_1 and es_or2p_d3l_1 still carry the old not-applicable form
  of charge sharing (`"passed": true`) until `make size` writes them again; the sizing loop now writes the new one.

## 2026-12-17 — Faults out of the product (issue 31)

- Removed: `char/engine.characterize(window_scale=, recipe="old")` (and the `_Runner.baseline = "end"` mode it
  selected) and `signoff/magic.extract(count_once=False)`. Each existed only so that a test could make the
  product wrong; a caller could reach them. The old behaviours are now patches under `tests/patches/`, applied
  by `tests/planted.py` to a copy of `etchsizer/`, `cells/` and `views/` (tools.PROJECT is the package's
  parent, so the copy reads its own cells and views; ETCHSIZER_BUILD is passed, so it reads the test's
  extractions). The copy runs in a subprocess with PYTHONPATH set to it alone, and the subprocess refuses to
  run if `etchsizer.__file__` is not inside the copy.
- `git apply`, not `patch`: `.ci/run` installs git (and make, python3-venv), not the `patch` package.
  `GIT_CEILING_DIRECTORIES` is set to the copy's parent, so that git never takes a repository above a tmp folder
  for the copy's. A patch is refused before copying if its first three lines lack `DELIBERATE TEST BUG`.
- The doubled window (`energy_window_doubled.patch`) doubles `gap` at the top of `_Runner.tran` when `pre_gap`
  is given, i.e. on table points only: that is what `window_scale=2` did (the calibration transients and a
  dynamic cell's precharge hold unchanged, retries doubling from the doubled gap). Placed there, its hunk lies
  apart from `energy_old_recipe.patch`'s three hunks, so the two apply in either order (the old recipe's
  convergence test applies both).
- Cost: the same 12 characterizations (one ngspice session each, one process each, up to min(8, nproc) at
  once) and the same 4 extractions; each planted run adds a Python start and a copy of about 2 MB.
- Moved beside the damage campaign, into `etchsizer/qa/faults.py`: `halve_point` (from qa/damage.py, which
  imports it) and `cut_net` (from block/flow.py). `char/resim.halve` (a second halving helper that rewrote the
  whole values attribute) is gone: tests/test_char.py halves with `faults.halve_point`, which changes one
  number only.
- Kept after a search of every keyword parameter that only tests pass (an AST scan of etchsizer/ against
  tests/): `sim/dynamic.corner_suite(step_ps=)` sets a finer step for the step study's reference, not a fault
  (the study's planted 3 ps deviation is made on a copy of the result, in the test); the rest are folders
  (`workdir`, `out`, `reports`, `repo`, `lef`), filters (`roles`, `cells`), or API of the session and the audit
  (`bg`, `plot`, `env`, `cwd`, `from_port`, `x_from`). `block --trial` is a user's layout trial, asked for by
  name. No environment variable exists for the tests.

## 2026-12-17 — The decks load the kit's continuous models only (issue 32)

The kit's `libs.tech/combined/sky130.lib.spice` section `.lib <corner>` includes the corner's parameters, the
continuous models (`continuous/models_fet.spice` and the BJT, diode, resistor and capacitor files) and then
the legacy discrete models (`corners/<corner>.spice`, `corners/<corner>/specialized_cells.spice`, `rescap/`:
RF devices, vpp capacitors, SONOS, SRAM). Measured here with `ngspice -b` on a two-transistor deck (tt,
8-core machine with a CI run beside it): the whole section 6.9-8.3 s, the same section without its legacy
includes 0.15 s. Our cells use nfet_01v8, pfet_01v8 and pfet_01v8_hvt (and the lvt nfet next), all defined
in `continuous/models_fet.spice` alone. `sim/session.py: models(corner)` therefore writes the section's
`.param` lines and its `continuous/` includes; a transient of all four device types gave the same
`wrdata` output, every digit, as the whole section at tt, ss, ff, sf and fs (tests/test_sim.py repeats it
at tt, ss and ff in CI). A characterization of es_nand2_1 and es_and2_d3l_1 at tt and ss gave Liberty
cell groups identical to the committed ones; es_nand2_1 at tt: model load 9.6 s -> 0.14 s, the session
23.6 s -> 11.2 s (two runs minutes apart, both with CI beside them). The independent re-simulation
(`char/resim.py`) and the kit's size probe (`char/kit.py`) keep the whole `.lib` section.

## 2026-12-17 — The re-simulation check: every pick in a few decks (issue 32)

`char/resim.py` ran one `ngspice -b` per side condition of every seeded pick, each loading the kit's whole
`.lib` section (about 7 s of a run under load). It now puts every side condition of every pick into one deck as
an instance of its own (own sources and load, nodes prefixed, `.save` of its input and output, its own
`.meas`), sorted by stop time and cut into `jobs` decks (default 4). Measured here on the committed tt and ss
Liberty files against one CI run's extractions (19 picks a corner; `/usr/bin/time` around
`resim.check(lib, jobs=J)` for both corners, with a CI run and a helper beside it): one run per condition
(before) 258 s wall, 427 s user; 2 decks by cell 167 s, 244 s; 2 decks by stop time 116 s, 159 s; 4 decks by stop
time 62 s, 151 s. Every row's relative error stayed within 0.0004 of the one-run-per-condition value (the decks'
common time step moves each delay slightly). The check still shares no code with the characterizer and keeps
the whole `.lib` section, the executable and `.meas`.

## 2026-12-17 — One Magic DRC session and one kit-deck run over all the contexts (issue 32)

`check_all` (`make check`, tests/test_cells.py) used to run Magic DRC (about 1 s) and the kit's KLayout deck
(about 5.2 s, mostly start-up and deck set-up) once per cell on its context (tap | cell | tap). Now it builds
every cell in the pool (each pool process builds a share of the cells), then `signoff/batch.py` writes one
GDS (`build/batch_drc/batch.gds`) holding every context in one row and runs Magic DRC (drc(full), euclidean,
the same script as `magic.drc`) and the kit deck (feol, beol, offgrid, as `klayout_drc.drc`) once on it, the
two tools at the same time; then each cell's other stages run in the pool with its DRC stages filled in.
`check_cell(name)` alone still runs its own DRC. The report JSON keeps its stage keys; a batch-filled DRC
stage also carries `batch: {contexts, seconds}`, and its `seconds` is the cell's share of the run.

**How far a rule reaches** (how the spacing was chosen). Read from the kit's files (tests/test_signoff.py,
`test_batch_gap_exceeds_the_reach_of_every_rule_of_both_decks`, does the same reading on every run):
- Magic's `drc` section: the largest distance of any rule is rdl.6, 19.66 um (`spacing glass metrdl 19660`,
  RDL to an unrelated pad, in drc(full)); the next are dnwell.3 (6.3 um) and nwell.7 (4.5 um). Area values
  are not distances.
- Magic's DRC CIF style (`style drc`, the layers its cifmaxwidth / cifspacing rules test): the largest grow
  of a layer, counting the grows of the layers it is made from, is 14.915 um: `ptap_reach`, `ntap_reach`,
  `dptap_reach` (a tap grown by 17 x 0.84 + 0.635 or 11 x 1.27 + 0.945 um) for LU.2, LU.3 and LU.2.1. So a
  neighbour's tap closer than 15 um would satisfy another cell's latch-up rule. `bloat-all` (e.g. nwell.4's
  `nwell_missing_tap`: an nwell that holds no N tap) and `close` follow connected shapes or enclosed holes and
  cannot cross an empty gap.
- The kit deck: the largest distance argument is dnwell.3's `space(6.3)`; `interacting` / `not_interacting`
  need shapes to touch; the deck runs in deep mode with no tiles and has no density or whole-layout rule.
So `batch.REACH_UM` = 20 um bounds every rule. Two contexts' bounding boxes are `GAP_UM` = 40 um apart
(offsets on whole um, so the 5 nm grid and off-grid checks are unchanged); a context's slot is its box grown
by 10 um, and slots stay 20 um apart.

**Attribution.** Magic writes every box of `drc listall why` (internal units, with `cif scale out`: Magic
rescaled this GDS's grid to 0.005 um); the deck's .lyrdb items are placed in the top through their cells'
references. Every marker must lie inside exactly one slot: one touching two slots, or outside every slot,
is an EtchError (the whole tool's stage fails for every cell, never a dropped marker). A garbled, truncated or
missing result is an EtchError too (`magic.read_drc_boxes`, `klayout_drc.read_report`).

**The hierarchy must stay as in the context's own run.** First each context was one instance under the batch
top (one level deeper than in its own run). Magic then counted differently: an li1 box 20 nm below li.3
drawn inside es_inv_1 (not in the context's top) gave 8 boxes in the batch at x = 44 um (one box twice, two
cut at x = 46.40 um) against 4 in the context's own run; at x = 0 it gave 4. With each context's top flattened
one level into the batch top (the tap and cell instances and the top's own shapes sit in the batch top, as
they sit in the context's top), it gave 4 at every offset tried (1 to 800 um, 13 offsets). The kit deck gave
the same item counts both ways. The test fixture keeps that case (the box inside the cell) beside the same box
in the context's top (4 Magic boxes, 1 li.3 item) and two clean contexts: every count equals the context's own
run; with the flattening removed (a copy of the package) the test fails (8 != 4).

**Measured** (`/usr/bin/time` around a script calling `check.check_all(jobs=2)` on the whole library, 26
cells, `ETCHSIZER_BUILD` a scratch folder, `OMP_NUM_THREADS=1`, pinned to two cores with `taskset -c 6,7`;
the machine was shared with other jobs):

```
cd <tree> && ETCHSIZER_BUILD=/tmp/bdrc-build-X OMP_NUM_THREADS=1 PYTHONPATH=<tree> \
  taskset -c 6,7 /usr/bin/time -f "%e s wall %U user %S sys" .venv/bin/python run_all.py
# run_all.py: from etchsizer.signoff import check; check.check_all(jobs=2) under if __name__ == "__main__"
```

| tree | wall | user | sys | CPU (user + sys) |
|---|---|---|---|---|
| before (i32-cost, f50b2e9) | 504.4 s | 945.4 s | 50.5 s | 995.8 s |
| after (this change) | 420.6 s | 779.8 s | 39.0 s | 818.8 s |

177 CPU seconds less (18 %); 84 s less wall. The batch took 2.1 s (Magic) and 5.7 s (KLayout) for the 26
contexts, at the same time; before, the per-cell DRC stages summed to 43 s (Magic) and 225 s (KLayout) of
wall time, stretched by the dynamic cells' simulations sharing the two cores. Both runs: 26 of 26 pass, and
every cell's stage keys, DRC counts, rules and verdicts are the same. The rest of the CPU is the
simulations, mostly the dynamic cells'.

## 2026-12-17 — One KLayout LVS run over many cells (issue 32)

tests/test_views.py's `lvs_results` fixture ran the kit's LVS deck (`libs.tech/klayout/lvs/sky130.lvs`) once per
cell (26) and once per planted fault (4): 30 runs of about 10 s each, nearly all of it the deck's set-up
(about 180 log lines, each of which runs `pmap` through the deck's logger; a run over 21 cells took 9.0 s of
deck time, a run over es_inv_1 alone 10.4 s). `views/verify.klayout_lvs_all` (`views --check`, and the
parallel-driver audit in tests/test_runfolders.py) did the same per cell. Now `signoff/klayout_lvs.lvs_batch`
runs the deck once over many cells and gives each cell the dict `lvs()` gives it alone; `lvs()` stays.

**The layout and schematic of a batch.** `compose` writes one GDS whose top `etchsizer_batch_lvs` holds one
instance of each cell in a row, 20 um between bounding boxes, and a CDL copy with a subcircuit of that name
that instantiates each cell once (the deck's `compare` stops with "Can't find a schematic counterpart for the
top cell" without it; the deck has no switch to compare the cells only). The deck compares hierarchically: each
layout cell against the schematic subcircuit of its name. What had to be handled:
- A cell below the top gets a pin only for a net that connects upward: with nothing in the top, each cell's
  circuit had the substrate pin VNB only, so no schematic pin was paired. So each of the cell's labels that names
  a schematic pin is repeated in the top over the same point as `b<k>_<pin>` (the substrate's aside: the deck's
  global net names it); the schematic top ties the instance's pins to nets of those names. Every cell's pins
  then pair as in its own run.
- Labels of internal nets (es_and2_1's X and n1, es_tie_1's a and b) are not repeated: as extra pins of a
  nested circuit they made es_and2_1 and es_tie_1 NoMatch. Alone, the deck's simplify makes every named net of
  the top circuit a pin, and the wrapper requires such a pin's net to match the schematic net of its name; in
  the batch `compare_xref(..., nested=True)` requires the same of every named net without a pin. Planted (a copy
  of es_and2_1 with its label n1 renamed n1Q): both runs fail with the same two problems.
- A labelled net that touches no device is purged by the deck in both runs (measured: es_and2_1's X label moved
  onto a floating li1 box passes alone and in the batch; the unlabelled X net matches by topology). That is a
  gap of the deck and the wrapper, not of the batch.
- The deck's `connect_implicit("*")` (same-named labels joined): measured on a copy of es_buf_1 whose ground
  (li1, met1 and contacts) is cut in two, each half with a device: with a VGND label on each half both runs
  match; with one label both fail with the same five problems.
- Device-less cells (tap, fill) run in the deck's combine mode, alone and in a batch (`plan` puts them in a batch
  of their own): no label is repeated, and each cell's circuit has no pin and no net, as in its own run. The
  batch's top is then "Skipped" by the comparer.
- The deck's closing line ("Netlists match" / "don't match") covers the batch's top too, so a cell's deck verdict
  is its own circuit pair's status (Match), which is what the closing line of its own run says. The closing
  line must still be there (a run without it is an EtchError).
- A cell the report does not hold fails ("no circuit ... compared" or "missing on the layout side"); a missing,
  unreadable or comparison-less .lvsdb and a run without a closing line are EtchErrors; a device in the batch's
  top or a net of the top joining two cells is an EtchError (tested with a met1 strip across two cells' rails).
- Reading the .lvsdb through `LayoutVsSchematic.netlist()` aborted the Python process at exit
  (`malloc_consolidate(): unaligned fastbin chunk detected`, klayout 0.30.12 here); through `xref()` only, with the
  LayoutVsSchematic object alive until the reading is done, 40 repeated readings ran clean. `read_db` and
  `batch_results` read so.

On the whole library the batch (two runs) gave every cell the same match, problems and device count as its
own run (26 of 26; script comparing both, 2026-12-17). The test compares both on a cell with internal labels
and a device-less one, and on the renamed-label fault.

**Faults in a batch.** The fixture's planted faults (two pins swapped, VPWR/VGND swapped, a wrong width, a
device in a fill cell, and the renamed label) run in one more batch: each fault's subcircuit renamed
`<cell>__<fault>` in one CDL beside the library's own subcircuits, its GDS copy renamed the same, with two
untouched cells in the same run. Each of the four faults that main ran alone fails its own cell with the same
problems and device count as that run (the renamed cell's name aside; compared once by a script); the two
untouched cells pass with the verdict they get in the library's run (tested).

**klayout_lvs_all** runs `plan`'s batches (cells with devices, device-less cells, split further up to `jobs`
or `batches=` batches) in the fresh process pool, each in `build/klayout_lvs/batch<i>/`. The audit of
tests/test_runfolders.py runs three cells as three batches on two processes (more tasks than processes, as
issue 27 asks), so two pool processes still write, apart.

**Measured** (pinned to two cores with `taskset -c 6,7`, `OMP_NUM_THREADS=1`, build folders in /tmp; the
machine was shared with a CI run and other jobs, so wall times are noisy; compare user + sys):

```
# the fixture's work alone: a script that builds the 26 cells, then calls lvs_results.__wrapped__ on a scratch folder
cd <tree> && ETCHSIZER_BUILD=/tmp/blvs/build OMP_NUM_THREADS=1 PYTHONPATH=<tree> \
  taskset -c 6,7 /usr/bin/time -f "%e s wall %U user %S sys" .venv/bin/python fixture.py <tree> /tmp/blvs/<run>
# the LVS tests of test_views (the fixture and every test that reads it)
cd <tree> && ETCHSIZER_BUILD=/tmp/blvs/build-X PYTHONPATH=<tree> OMP_NUM_THREADS=1 taskset -c 6,7 \
  /usr/bin/time -f "%e s wall %U user %S sys" .venv/bin/python -m pytest -q -p no:cacheprovider tests/test_views.py -k klayout_lvs
```

| what | tree | deck runs | wall | user | sys | CPU (user + sys) |
|---|---|---|---|---|---|---|
| fixture | before (main, b440586) | 30 | 215.5 s | 183.9 s | 192.3 s | 376.2 s |
| fixture | after | 3 | 43.3 s | 36.5 s | 19.1 s | 55.6 s |
| `-k klayout_lvs` (28 tests before, 34 after) | before | 30 | 168.8 s | 146.9 s | 171.3 s | 318.2 s |
| `-k klayout_lvs` | after | 7 | 65.8 s | 48.0 s | 38.6 s | 86.6 s |

The fixture: 321 CPU seconds less (85 %). The tests after include the new ones: the per-cell comparison (three
runs of `lvs()`) and the bridged batch (one run). Both trees: every cell passes and every fault is caught.

## 2026-12-17 — Where the characterizer's time goes (issue 32, not changed yet)

`make bench-char` on the same machine, one run after the other on 6 processes (`taskset -c 2-7`, a 2-core CI run
on cores 0-1): 348c38e (this session's start) 5589 simulations in 393.0 s of sweep = 14.2 sims/s (581 s wall in
all, 2236 s user); 70a9208 (continuous models) 356.9 s = 15.7 sims/s (515 s, 2092 s user): 1.11 x, against the
issue's 4 x. The model load was a small part of a session; the transients are the rest. Counted with a wrapper
around `engine._Runner.tran` (`/tmp`-only script, not committed): es_nand2_1 at ss ran 106 transients, median
1,568 time points over a median 15.5 ns (the longest 15,537 points, 155 ns), 0.035 s of ngspice per 1,000 points;
es_and2_d3l_1 at ss 105 transients, median 1,143 points over 11.1 ns. The windows are long because the energy
window runs until the output is within 0.05 % of its rail (ENERGY_SETTLE_TOL) and the supply current has
settled, and the maximum step is at most 10 ps (`_tmax`), so the quiet tails are simulated at 10 ps steps. Next:
a step cap that follows the window's part (the edge, then the tail), or several loads of one slew in one
transient; either changes the tables' last digits, so the Liberty files are regenerated and re-checked
(re-simulation, energy convergence) with it.
One trial (not kept): es_nand2_1 at ss with the cap at 40 ps instead of 10 ps took 5.2 s of ngspice instead of
14.5 s (the session 7.5 s instead of 16.8 s), and moved the tables by at most 0.42 % (delay), 2.3 %
(transition), 1.2 % (energy) and 31 % (input pin capacitance, 0.9 fF): a coarser step is not free; the tail
and the edge need their own steps, and a step study like the dynamic benches' decides the cap.

## 2026-12-17 — The sizing loop's width range: both routes measured, neither taken yet (issue 16)

The issue asks for each device group's total width to move over at least 1:3 across finger counts with no gap
over 10 % (`sim/settings.py: SIZE_SPAN_MIN, SIZE_GAP_MAX`; `reports/dynamic_cells.md` lists every group's box,
`sizing/size.py: spans`). Today, with two stacked licons per S/D (w >= 0.70 um) and the template's diffusion
heights, the per-finger box is 0.70-0.745 um for an nfet and 0.70-0.985 um for a standard-Vt pfet (0.70-0.865
for the hvt keeper); with 1-3 fingers an nfet group's three intervals never meet (longest run 1:1.06) and a
pfet group runs 1.40-2.955 um (1:2.11). Two routes, worked out on the rule table:

- **Narrow fingers, two licons side by side** (no template change). The kit minimum w = 0.42 um holds one licon
  row (licon.1 + 2 licon.5c = 0.33 um), so a contacted S/D takes two licons side by side: the gate-to-gate
  space across it grows from 0.33 um to 0.70 um (2 licon.11 + 2 licon.1 + licon.2), a contacted column costs
  0.85 um of row instead of 0.48 um. Per finger an nfet gets 0.42-0.745 um: the 1- and 2-finger intervals are
  12.8 % apart, so the run starts at 2 fingers, 0.84-2.235 um (1:2.66) with 1-3 fingers, 1:3.5 with 1-4.
  Tried on a branch (draw_mos, `edge_sd(w)`, `Plan.share` for the wider columns, es_and2_d3l_1's precharge
  placement; the diff was not kept): es_and2_d3l_1 drew at w_pd = 0.42 um in 14 sites against 9 but with
  three relaxed-rule flags (ct.2, licon.11), and at w_pre = 0.42 um not at all (the precharge's wider VPWR
  straps meet the pull-down's X columns). Every compact generator places strips on the 0.48 um column grid
  and lines N and P columns up, so this route means reworking all seven dynamic generators for a mixed grid;
  the narrow fingers also give a third of the width per um of row.
- **A shorter middle band** (the issue's suggestion: gate-contact licons side by side). The band is 1.04 um
  (ndiff_top 1.025 to pdiff_bottom 2.065). The compact kit's two poly tracks and poly.4 to both diffusions
  need 0.78 um; a side-by-side licon pair fits in it (licon.14 below, licon.9 above, li.3 to the straps). So
  0.26 um could go to the N diffusion: nfet 0.70-1.005 um per finger, a run from 2 fingers of 1.40-3.015 um
  (1:2.15 with 1-3 fingers). The contact's poly pad is then 0.68 um wide (2 licon.1 + licon.2 + 2 licon.8), more than a site, so neighbouring contacts
  stagger; every cell of the library is redrawn (the template moves for all 26). Not built: its area cost is
  not measured.

Decision: neither is taken in this landing. The narrow route's cost is measured in part (es_and2_d3l_1: +5
sites at the narrowest pull-down, before its flags are fixed) and buys 1:2.66 with three fingers; the band
route buys 1:2.15 for a redraw of the whole library. The target is in the unmet list (`sizing-range`) with
these numbers. The keeper's width and length stay free variables of the box (0.70 um to the hvtp band's top,
0.5-2.0 um), and the box test draws every compact dynamic cell at its corners.

## 2026-12-17 — es_aog_d3l_1 and es_aog_dom_1 on the compact kit: what sets their width (issue 16)

Redrawn with the Plan primitives (fam_aog.py): es_aog_d3l_1 11 sites (was 18, target 10), es_aog_dom_1 17 (was 23,
target 12), at the committed sizes. Why not fewer, worked out in the kit's relaxed numbers (pitch 0.48 um, a
diffusion break costs 0.63 um between S/D centres, a side contact 0.37 um of li1 and 0.31 um of poly):

- A gate contact spans both poly tracks, so every gate within 0.47 um of it (either row) is of its own net; the
  keeper's Z contact has no N gate of its net, so the N row needs a gap (a break) under it. A and B have no P gate,
  so the P row needs a gate-free window over each of their contacts.
- aog_d3l's N row: seven gates and at least one break (INVN shares VGND only with a G group ending on VGND, the
  A/B pair ends on X or n1): 4.62 um of the 4.80 of 10 sites, with Z's contact in the break and X's contact beside
  INVN (its Z strap rises or runs to Z's contact beside it): a contact at a row end costs 0.20 um more, so 10
  sites is out of reach. The inverter-first plan (G, INVN | Z | A, B) fits 11: its P row (precharge, INVP, hvtp.3
  + hvtp.4, the 1.0 um keeper) puts A's contact 3.60 um in (0.41 um past the keeper's gate), and the A and B
  fingers end at 4.79 um with B's contact over the last n1 strap. The pair-first plan (pair | Z | G, INVN | X)
  takes 12 and is drawn where the first one cannot be (even nf_invn, nf_pd = 1, some precharge finger counts).
- aog_dom's N row alone: ten gates, and G (nf_pd = 2, n1 -> f) between the pair and the foot cannot end on n1 at one
  side and f at the other, so at least one break: 6.06 um > 12 sites. f and n1 interleave in G's fingers, so only
  one of them can use the N region's met1 across them; f takes band li1 left of G's last n1 strap, which puts G's
  contact left of the strip and costs a second gap; an inverter-first order gains nothing there (INVP's three
  fingers and the keeper come before the pair's contacts).

Later the same day (the pin-access section below): es_aog_dom_1 became 19 sites so that no met1 lies under its band
pins (f joined in band li1, CK's contact right of the G/foot strip, Z's bar dipping below the pins' via stacks where
n1's landings leave room), and aog_d3l's pair-first plan (box corners) takes the same dip and pin filter.

## 2026-12-17 — es_qmux_dom_1 on the compact kit: drawn at 19 sites, not landed (issue 16, target 16)

**The floor at the formerly committed sizes** (nf_pd 3, nf_foot 3, nf_invn 1: 16 N fingers). n1, n2 and f each touch
more gate sides than two S/D columns hold (n1: 6 at nf_pd 3), so each lies in two or more diffusion segments; the
schematic has one n1 (m=3), so every segment is contacted and joined. With every S/D contacted the N row needs
16 x 0.48 um + 2 x edge_sd (0.315 um) = 8.31 um even as one unbroken strip: 18 sites.

**Which fingers ss allows.** The old generator (QPlan, since removed) with finger counts changed by hand, the full
`check` run (other sizes as committed):

| nf_pd | nf_foot | N fingers | sites (old plan) | ss eval delay | tt eval delay | verdict |
|---|---|---|---|---|---|---|
| 3 | 3 | 16 | 33 | 191.8 ps | 128.2 ps | pass (then committed) |
| 2 | 2 | 11 | 28 | 214.9 ps | 140.3 ps | every stage passes |
| 2 | 1 | 10 | 27 | 272.0 ps | 175.2 ps | sim_ss fails (> 250 ps; keeper_strong) |
| 1 | 2 | 7 | 24 | 263.9 ps | 170.8 ps | sim_ss fails (> 250 ps; keeper_strong) |

So the compact redraw used nf_pd 2, nf_foot 2.

**What was drawn** (branch i16-pdom, commit a003b82; not on main). N: [X -IN1- n1 -IN1- X], then the CI1 fingers ending on f, the foot at w_foot
sharing that f (``fit_tstrip(after=...)``) and the CI2 fingers sharing the foot's last f after an even foot or
standing apart (one more diffusion break) after an odd one, then [n2 -IN2- X -IN2- n2]. Each gate contact stands
over n1, VGND or n2; the precharge over the CK contact. n1 and n2 in met1 through the N region (one track: stack 1
left, stack 2 right); an f strap inside either span rises by li1 to a band landing, the others drop by met1 from N
landings, and a met1 bar joins them; X's N straps rise by li1 columns to the P-region track. The IN2 fingers start
on n2, so the keeper's gate (poly.2 past the IN2 contact) may start over the IN2 strip; ``nblock_tail(x_left=True)``
puts the X contact under the keeper's hvtp gap, joined by a met1 bar under Z's met1 (where it does not fit, the X
contact goes right of the inverter). The foot had been drawn at w_pd inside one strip in a first version of it, an LVS
mismatch whenever w_foot != w_pd: the box test's four points all have w_foot = w_pd, so it did not show; a point
with w_pd 0.70, w_foot 0.745 did.

`check es_qmux_dom_1 -j 2` (a helper's worktree, this session): 19 sites (30.3696 um2), Magic 0, KLayout 0, relaxed
0, LVS match; sim_tt eval 146.4 ps, precharge 405.5 ps, 116.42 fJ evaluating / 0.04 fJ idle; sim_ss eval 226.0 ps
(<= 250), precharge 570.1 ps, 92.32 fJ. Sites at nf_pd x nf_foot (other sizes as committed): 1x1 17, 1x2 16, 1x3
19, 2x1 20, 2x2 19, 2x3 22, 3x1 24, 3x2 24, 3x3 26. It draws across the sizing box
(test_compact_dynamic_cells_draw_across_the_sizing_box).

**What remains between 19 and 16** (the N row alone is 16.25 sites with this strip plan): the inverter's P strip
(3 fingers, 1.77 um) starts only hvtp.4 past the keeper's gate, and the keeper's gate only poly.2 past the IN2
contact, so the P row sets the width and the N row is empty under the keeper's gate. Moving INVP left of the keeper
fails (the P-track bar of its gates would cross the CI2 or CK contacts), and over IN1 it would cross the IN1
contact: a contact has to leave the band first.

**Why it is not landed.** Under the strict pin model (next section) its band pins first failed the model, were
cleared (f joined over the pins in the P region's bottom, branch i16-pdom), and then the allcells block stopped in
OpenROAD's pin access with DRT-0073 on CI2, a pin whose via stack fitted at its centre; with a one-track met1 way
out also required, the generator drew it at 21 sites and the router then refused CI1. With no model that predicts
the router on this cell and the session's time running out, es_qmux_dom_1 keeps its column plan (33 sites, nf_pd
3, nf_foot 3, `cells/fam_qdom.py`, as before issue 16), whose pins the router reaches in both blocks.

## 2026-12-17 — The compact qmux D3L cells: 16 and 19 sites, and what sets the width (issue 16)

es_qmux_d3lci_1 is 16 sites on the compact kit (23 before). es_qmux_d3lin_1 is 19 (26 before). Both use
committed sizes and sign off. The targets were 12 and 13. The numbers below come from the rule table. The
generator's searches and the relaxed check confirmed each one.
- A side contact of net A keeps 470 nm from the centre of any other net's gate: poly.2 240, plus half the
  contact's poly (155), plus half a gate (75). It keeps 395 nm from the keeper gate's edge, 570 nm from
  another contact (li1) and 480 nm from a li1 column. A gate net with devices on one side only (IN in
  d3lci, CI in d3lin) therefore needs a window of ±470 nm free of the other side's gates. In a contacted
  strip that costs 460 nm of width (a long S/D). It costs about 200 nm at a row end, 190 nm in a keeper
  gap, and nothing in a diffusion break.
- With nf_pre 2, every one-diffusion precharge stack that ends on V or X puts one CI net's gates between
  the other's (V..V encloses CI2; X..X splits CI2 around CI1). The split net then needs two contacts joined
  in met1. Neither contact can hold the pin: the router's via pad (`pins.via_clear`) does not clear the
  landing's met1. So the cells use the p1-ended stack (CI1 fingers, then CI2 fingers). That costs a P
  diffusion break before the keeper and forces p1's straps to be joined under X's met1. The precharge
  and the pull-down core stand column on column, with the CI contacts in line over n1/n2 and p1 on met1
  along the band's bottom. With unequal finger counts each contact stands at the core's side instead.
- The N region holds one met1 track (the two-mcon landings fill its height). So the n1 and n2 spans must
  neither cross nor nest: stack 1 on the left, stack 2 on the right. Any X strap inside a span must rise.
- d3lci, left to right (nm): IN1 fingers 0-1440; a diffusion break; the core 2000-4245, of which 255 nm
  puts the in-line CI contacts on li1 grid columns (pins in the band fit only at y = 1665); the IN2
  contact in the P break (4570), which puts the keeper gate at 4965-5965; IN2 fingers under the keeper;
  the Z contact 470 nm past them (5900, joined in band li1, `nblock_tail(z_in_band=True)`); the inverter
  and the X contact, 7680. The keeper gate starts 395 nm past the IN2 contact and has to reach the Z
  contact. So the keeper, not the P row's contents, sets where the inverter starts. 15 sites would need
  480 nm less.
- d3lin: at committed sizes the P row alone needs 6.55 um before any contact. That is nine standard-Vt
  fingers at 480 nm, plus the 1.0 um keeper with its 600 nm hvtp gap: 14 sites. The 13-site target
  needs fewer precharge or inverter fingers, a sizing decision.
- Not built: a poly contact on one track only, so that the other net's gates could pass under it. It
  misses by 10 to 30 nm (poly.2 to the other track, against licon.9/licon.14 to the diffusions).

Later the same day (the pin-access section below): es_qmux_d3lci_1 draws its in-line plan only where its pins pass
the router model (nf 1) and otherwise the plan with the CI contacts at the core's sides, 18 sites at the committed
sizes; es_qmux_d3lin_1 stays at 19 with X over the P-region top track (its own section).

## 2026-12-17 — The router's pin access: the via stack at the pin's centre (issue 16)

`make array` on the redrawn cells stopped in the allcells block's global route with DRT-0073 "No access point"
for es_qmux_d3lci_1 CI2 and es_qmux_d3lin_1 IN2, two li1 pins that `pins.via_clear` had passed. Both sit at the
band's pin row (y 1.56-1.77 um) with a met1 bar of the cell 0.145 um below (p1 and X along the band's bottom).
The old model took the router's via stack (an M1M2 via on the L1M1 via) anywhere on the pin: with the mcon 20 nm
above the centre the stack's pad kept exactly 0.14 um. Models tried in turn, each against an allcells run:
1. the L1M1 via alone at the centre (the bars 5 nm lower): the same two pins failed again;
2. the L1M1 via at the centre and a met1 wire one track long out of it: allcells routed, but the dense shifter_dom
   block (five rows of sixteen compact es_qmux_dom_1) crawled in the detailed route (304, 239, 280, 139 and 100
   violations after the first five iterations, over ten minutes; it had routed in under a minute with the 33-site
   cell) and was stopped;
3. the via stack at the centre (kept): d3lci, d3lin and aog_dom were reworked to it and route; the compact
   es_qmux_dom_1 then failed DRT-0073 on CI2, whose stack fits at the centre, and with a one-track wire also
   required it failed on CI1. So this model is necessary for our blocks but not shown to be sufficient.
`pins.via_clear` (used by the generators) and `block/platform.unreachable_pins` (on the LEF) ask for model 3;
`tests/test_block.py::test_pin_placement_clears_met1` holds each limit just met and just missed. es_qmux_d3lci_1
falls back from its in-line plan (16 sites, its CI2 pin boxed in) to the plan with the CI contacts at the core's
sides (18 sites); es_aog_dom_1 (19 sites, was 17) and es_qmux_d3lin_1 (19) keep met1 out from under their band
pins; es_qmux_dom_1 keeps the column plan (section above). What OpenROAD's pin access needs on a band pin boxed
by the cell's met1 is not known yet: the next step is its pin-access debug output on the compact es_qmux_dom_1.

## 2026-12-17 — es_qmux_d3lin_1 under the strict pin model: X over the P-region top track (issue 16)

With the router's via stack at the pin's centre (`pins.via_clear`), X's met1 bar along the band's bottom (y 1.245-
1.415 um, needed there because the N region's landings end at 1.07 um) blocked IN2, CI2 and Z (the stack's pad with
spacing reaches down to 1.395 um). `_in_plan` no longer draws met1 for X in the band: the core's X li1 bar lands on
the first precharge X strap in it (P-region track, the same landing as the shared end and the keeper) and a bar
along the top track joins it to the tail's X contact; p1 takes the band's bottom instead (`_p1_low`, as in d3lci),
whose bar ends within the precharge, left of IN2's pin window. At nf_pre 1 the precharge's only X is the end it
shares with the keeper: that strap joins the core's X li1 and IN2's contact moves right of it. Z's pin then goes to
the next grid point of the inverter's band li1 (7.92 um). 19 sites at committed sizes (20 with the in2_shift retry,
which is dropped: no finger combination needs it); all 81 finger-count combinations draw with every pin passing.

## 2026-12-17 — lvt N devices do not fit the compact template: the lvtn band against flipped rows (issue 33)

The lvtn band of an lvt cell (`plan.lvtn_band`, `_lvtn`) covers every N device (below) and keeps half the relaxed
lvtn.2 (0.20 um) inside the cell's sides and bottom, as the kit's hs cells keep 0.19 um: flipped rows face their
N regions across the VGND rail. Reaching the bottom edge instead fails some abutment whatever its shape: two lvt
cells in flipped rows whose sides are k sites apart touch along the rail over k x 0.48 um minus both insets, so a
band inset s from the sides makes a 0.48 - 2s neck at k = 1 (0.08 um for s = 0.20) or a corner touch at k = 0
(s = 0); no s keeps both at lvtn.2. KLayout's width and space checks flag both (a corner touch is a 0 um space and
width); crossing the edge is capped at 0.08 um by lvtn.3a (KLayout deck) to a standard-Vt neighbour's gate 0.28 um
below, and makes the same neck. So an lvt gate starts lvtn.2 / 2 + lvtn.4b = 0.40 um above the bottom: under
ndiff_top 1.025 um an lvt N finger is at most 0.625 um wide, and two licons per terminal need 0.700 um (at the
kit's minima, which the table's margins exclude, 0.655 and 0.630 um). `plan.lvt_room` refuses every `pd_lvt: true` with these figures; the six N-block
cells commit 0.70-0.745 um N fingers. The template is full in height (0.28 + 0.745 N + 1.04 middle, bound by
the side contact's zero slack, + 0.985 P + 0.28 = 3.33 um), so room for lvt costs N or P width in every cell:
ndiff_top at 1.100 um (and pdiff_bottom 2.140 um) leaves nominal P fingers 0.91 um (the cells commit 0.985 um).
Every N device or only the pull-down: measured on the committed layouts, the inverter's N gate stands 0.43 um
(gate to gate) from the nearest pull-down gate in es_and2_d3l_1 and es_aog_d3l_1, under Magic's lvtn.3b (0.415,
relaxed 0.45) between an lvt and a standard-Vt FET in the S/D direction, so separating them moves the inverter;
es_aog_dom_1 (0.52), es_qmux_d3lin_1 (0.62) and the others have room. One band over every N device needs no
island spacing and no per-cell search: that is the choice (`_lvtn` refuses a standard-Vt N strip in an lvt cell).
es_or2p_d3l_1 evaluates through its pfets: `pd_lvt: true` is refused there with that reason.

What the lead read and decided (same day). The 0.700 um is `pcells.min_width_two_contacts` (licon.5c's relaxed 0.08 um
above and below the two licons). Inside a strip licon.5c is met along the diffusion, so licon.5a (relaxed 0.06 um)
would do vertically: 2 x 0.17 + 0.20 + 2 x 0.06 = 0.66 um, still above the 0.625 um the lvtn band leaves. So no lvt
N device is drawn in this landing and issue 33 stays open with a row in the unmet list (`lvt-pulldown`). The two
routes that would make room both cost area or width in every cell: narrow fingers with two licons side by side
(the same form the sizing loop's width range needs, section "The sizing loop's width range" above), or a template
with ndiff_top at 1.100 um and P fingers of at most 0.91 um. Neither is measured on a whole cell yet.

## 2026-12-17 — What OpenROAD's pin access needs on a li1 pin: a met1 stub, and the M1M2 via long in x (issue 16)

The compact es_qmux_dom_1 (the generator of 90e0022, restored) ended allcells with DRT-0073 on CI2, whose via stack
fitted at its centre. A setup outside ORFS (the platform's tech LEF, views/etchsizer.lef, one instance placed,
the platform's make_tracks, `set_routing_layers -signal met1-met5`, `pin_access -verbose 1`) gave the same
DRT-0073 on one instance with no neighbours and no power grid, so the cell alone decides. OpenROAD's pin-access
debug drawing needs its GUI, so the evidence below comes from the tool's verdicts on edited copies of the LEF:
- Deleting the cell's met1 OBS rectangles one at a time: CI2 gets an access point when any one of three goes
  (the f column 0.49 um west of its centre, f's band landing 0.57 um east, f's bar over the band pins 0.27 um
  above); the others change nothing. With the stack clear, the pin was boxed in on three sides plus 0.535 um below.
- Test macros (one li1 pin square, met1 walls at set distances; `pin_access -verbose 1` counts 9 candidate
  points, at most one valid, its access UP only): with the other sides at the stack's limit, a wall along met1
  (east or west) must stand 0.61 um from the centre (0.605 fails), 0.63 um when all three others are at the
  limit, and a wall north or south 0.63 um (0.625 fails); walls beside that way out must keep 0.21 um from
  its centre line (0.20 fails). Both north and south at 0.445 um also passed (not modelled).
So the access via needs a 0.14 um met1 stub from the pin's centre to 0.49 um out in one of the four
directions (`template.router_stub`, `pins.router_stub`; the stub keeps m1.2 to the cell's met1), on top of the
stack at the centre. On the committed LEF of main this model flags no pin; on the compact es_qmux_dom_1 only CI2.

With the stub in the model (and qmux_dom's f bar over the band pins raised above the stub where it fits,
`fam_qmux._f_over`), es_qmux_dom_1 drew at 19 sites and passed pin access, and allcells then routed but its
detailed route kept two met1 spacing violations in it for all 64 iterations (Magic: 12 met1.2 errors; 5_route_drc.rpt:
`inst:u_qmux_dom_1 net:clknet_1_1__leaf_ck` and `net:qmux_dom_1_in2`, 0.11 um gaps). Both were the router's
M1M2_PR via, 0.32 x 0.26 um (long in x, via.5a across x: OpenROAD's default via for horizontal met1), beside
met1 0.27 um from the pin's centre where only the via turned round fits (CK beside f's column; IN2 beside the X
landing column, where it moved the via north along the column and still hit it). `pins.router_via_pads` now
takes only that orientation; its spacing counts a corner by Euclidean distance (es_aog_d3l_1's Z, which routes,
has such a corner 0.177 um away; by box overlap it would have grown to 13 sites). es_qmux_dom_1 is then 20 sites
(the tail's X contact right of the inverter: under the keeper's hvtp gap its bar stands 0.27 um beside IN2),
every other cell's LEF is unchanged, and allcells routes: detailed route 1 violation after iteration 0, 0
after iteration 1; Magic DRC 0, LVS match (ORFS route 43.9 s on two threads).

shifter_dom (five rows of sixteen es_qmux_dom_1 at 20 sites, `block shifter_dom --threads 2`): detailed route
violations 177, 129, 132, 34, 9, 5, 5, 0 after iterations 0-7 (the stubborn ones: met1 shorts of signal wires
run along the band's pin row through f's left band landing, beside CI1, whose way out is east), ORFS route
266.8 s, whole block 383 s; Magic DRC 0, LVS match, gate-level 4096 vectors with 0 mismatches. The Liberty views
still hold the 33-site characterization of es_qmux_dom_1 (its area and pin loads): `make char` is due.

## 2026-12-17 — Every dynamic cell sized by the loop at ss on the compact layouts (issue 4)

`python -m etchsizer size <cells> --corner ss --budget 60 -j 5` (seed 1; es_qmux_dom_1 on its own after its
compact redraw), then each knee written to the size file (`size.apply_chosen`). At ss because that is where
sign-off's limits bind (evaluation delay 250 ps, qmux_d3lin's five-row wave 1500 ps); the loop's limits are those
scaled by the start layout's lumped/RC ratio (0.84-0.91 here). Of 60 candidates per cell, feasible / on the
front: d3lin 8 / 6, d3lci 35 / 4, aog_dom 6 / 2, aog_d3l 40 / 4, and2_d3l 51 / 6, or2p_d3l 7 / 1, qmux_dom 4 / 3.
- es_qmux_d3lin_1 moved to nf_pd 1, nf_pre 2, nf_invp 2, w_pre 0.745, w_invp 0.765, keeper 0.75/0.54 um:
  lumped ss delay 218.7 ps (limit 220.5), energy 52.63 fJ, 25.57 um2 (16 sites), against the start's 178.6 ps,
  88.27 fJ and 30.37 um2 (19 sites). The knee rule (the product of the three, normalised) trades 22 % of delay
  for 40 % of energy and 16 % of area.
- es_qmux_d3lci_1 moved to nf_pre 1, w_pre 0.795, w_invp 0.82, keeper 0.745/0.71 um: 173.7 ps, 72.49 fJ,
  25.57 um2 (16 sites) against 179.2 ps, 79.3 fJ, 28.77 um2 (18 sites).
- For the other five the knee is the start point. es_aog_dom_1 and es_qmux_dom_1 had been set by hand; their
  files now say nothing of hand sizing, because the loop chose them over 59 other candidates each.
Both moved cells were then signed off on their RC extraction with `python -m etchsizer check` (every stage,
tt, ss, ff, ff 100C). The earlier Pareto sets at tt (reports/pareto/*_tt.json, of the layouts before issue 16)
are removed; `make size` now runs at SIZE_CORNER ss with SIZE_BUDGET 60, as the committed sets were made.

## 2026-12-18 — The shifter's static twin, and the D3L array's negative idle power (issue 39)

**The twin.** `etchsizer/block/rtl/shifter_static.v` writes the arrays' function as RTL (a right operation is the
left rotate by 16 - amt of the word, a shift then masks the bits that wrapped around); 4,000 seeded vectors
against `shifter.golden` in iverilog (tests/test_twin.py). `block/twin.py` hands it to ORFS's own Yosys/ABC on
three platforms: ours (our platform, DONT_USE: the dynamic cells and the clocked es_ctlif_*), sky130hs as ORFS
ships it (its config copied with KLAYOUT_TECH_FILE pointed at sky130hd.lyt, for the merged GDS's routing
layers), and sky130hs restricted to our static menu. The menu's mapping is decided on the Liberty functions:
a hs cell stays when the set of its outputs' truth tables equals that of one of our static cells under some
order of its inputs; sequential, three-state and wider cells, and every other function, go into DONT_USE (57
hs cells kept: and2, or2, nand2, nor2, mux2, inv/clkinv/delay inverters, buf/clkbuf/delay buffers, conb,
decap, diode; 320 not). Constraint: a virtual clock of the arrays' 10 ns, input and output delays 0 (an
arrival is the path's delay), 5 fF per output; so synthesis and repair are not pushed for speed, as the
arrays are not resized either.

- Floorplan: CORE_UTILIZATION 30 with ORFS's default CORE_MARGIN (1 um) left two met3 spacing violations
  near the die edge that the detailed router did not clear (16 iterations, about a minute per stubborn-tiles
  pass); with allcells' margin of 4.8 um the route is clean in one minute.
- LVS on hs: this machine's kit has no sky130_fd_sc_hs SPICE or CDL. The cells' side is the cells' own
  extraction (the subcircuits of the block's Magic extraction) plus an empty subcircuit for tap and fill
  (no devices, so no subcircuit in the extraction; the first run failed pin matching on them). This checks
  the routing and the instances' connections only, not the cells.
- Gate level on hs: models written from the hs Liberty functions (combinational cells only).
- STA on hs: tt only; ORFS's sky130hs has tt_025C and tt_100C Liberty files, no ss.
- Energy per operation (`block/twin_spice.py`): each of the arrays' vectors (transient.vector_list) held one
  array cycle (6 ns at tt), the energy from VPWR over it; the mean over the 16 seeded random vectors. For a
  static block the energy depends on the transition from the vector before, so each ngspice run starts with
  one period of the vector before its first. The arrays' energy per operation in the report is the mean of
  their random vectors' energy per cycle (logic and pck tree).

Figures (this branch, 2026-12-18; `make twin`'s three commands; reports/shifter_static.json):

| twin | cells | std-cell area um2 | worst path tt / ss (ns) | d -> y tt / ss (ns) | energy/op tt (ss) pJ |
|---|---|---|---|---|---|
| ours | 289 | 2909.1 | 3.555 / 4.878 (amt[1] -> y[15]) | 1.851 / 2.686 | 6.499 (5.142) |
| hs | 234 | 2312.9 | 2.276 / - (amt[1] -> y[9]) | 1.100 / - | 5.485 |
| hs menu | 313 | 2602.2 | 2.270 / - (amt[0] -> y[2]) | 1.153 / - | 6.521 |

Each: Magic DRC 0, netgen "Circuits match uniquely." (hs: routing only, above), 4,000 gate-level vectors of
the routed netlist pass, 20 transistor-level vectors match golden. ORFS make 118-181 s a twin on 2 threads;
the transistor-level run 450-580 s a corner (one process). These differ from the issue's first try (ours 356
cells, 2.78 ns; hs 254 cells, 1.82 ns), which had another constraint; here the 10 ns clock leaves repair_timing
nothing to do. The transistor-level settling time (inputs' 50 % to the last output's 50 %) stays below the
STA worst path: ours 2.85 ns at tt, hs 2.04 ns.

**The negative idle power.** transient.py took the idle power as the supply current averaged over the last
0.5 ns of the 3 ns evaluate half. In the D3L array's all-0 case a current flows back into VPWR after pck rises
(36 uA 1 ns after the edge, halving about every 0.25 ns, +0.36 uA still at the end of the half; the same in a
gear-method run, so not trapezoidal ringing, although the trap runs also ring at +-40 uA from point to point);
its average over the window was -0.83 uA, i.e. a negative idle power. The window was not at rest. The idle
power is now the supply power (VPWR and the pck tree) averaged over the rest of the paper's 100 ns period,
in a run of its own per case (warm-up, the case twice, the second evaluate held to 100 ns), and
`transient.idle_power` refuses a negative figure. On the D3L extraction of the regen worktree at tt: all 0
0.184 uW, all 1 0.724 uW (the vectors' maximum step, 20 ps; 346 and 352 s a run). The all-1 case is far from
rest for tens of ns: its supply current falls from 3.2 uA in the first ns of the hold to 0.17 uA in the last
34 ns, so only the whole hold gives the 10 MHz figure. The step matters: at 200 ps the all-1 run gave 0.354 uW
(its evaluate edge, and so the state the hold starts from, differ), at 50 ps 0.712 uW (125 s). The idle runs
keep the vectors' 20 ps: two more runs of about 6 minutes per corner in `make array` (the corners run in
parallel); 50 ps would take about a third of that at 1.7 % on this figure.
