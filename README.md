# etchsizer

A standard-cell library for SkyWater **sky130A**, and the Python package that draws, signs off and
(later) sizes it. etchsizer exists to size *data-driven dynamic* gates (D3L) against their own extracted layout. D3L is domino
logic without the clocked foot: it precharges from inputs that the domino protocol already holds
at 0. The first increment (issue 2, the foundation) is complete. It gives:

- our own **relaxed rule table**: the sky130A minimum plus a margin for each rule, in one YAML file;
- our own **device PCells** (klayout.db, registered as the KLayout library `etchsizer`);
- the **cell template**: 3.33 um rows on our SITE `etchsizer_site`, 0.48 um wide;
- a **sign-off harness**: Magic DRC (full), the kit's KLayout deck, our relaxed-rule check, Magic
  extraction, netgen LVS, and ngspice on the extracted netlist against iverilog and the Verilog model;
- the first **static cells**: tap, fill 1/2/4/8, inv and buf at two drives, and tie (HI and LO) at two drives.

Every layout is drawn by our own code. No kit cell is copied or used as a starting point, and the kit's PCell
library is not used.

## Set-up and the two commands

```
make all     # installs the venv, builds and signs off every cell, the abutment array, the sizing loop's Pareto sets, the views and the Liberty files
make test    # the tests (CI runs this through .ci/run)
```

### Dependencies

| what | from where |
|---|---|
| Python 3.11 (`python3`) | the machine |
| klayout (the `klayout.db` module, 0.30.12), numpy, scipy, PyYAML, pytest, pytest-xdist | PyPI, installed by the Makefile into `.venv/` (again whenever the Makefile changes) |
| Magic 8.3, netgen, KLayout (the `klayout` batch binary), ngspice 45 with libngspice, iverilog/vvp, OpenROAD and OpenSTA (`sta`) | the machine's EDA install, used where they lie |
| sky130A kit | `$PDK_ROOT/sky130A` (default `/opt/pdk`) |

| make, python3-venv, git (Debian packages) | `.ci/run` installs any that is missing (`apt-get update` once, then `apt-get install -y --no-install-recommends`); on a machine of your own install them the same way |

`make tools` stops with a one-line message naming any tool or kit that is missing (`make tools PDK=nokit`
shows it).

## The unmet list and releases

`etchsizer/data/unmet.yaml` is the one list of what the project states and does not meet yet: every figure
missed (with the last measured value, the command that measured it and the day), and every cell or part of
the brief not built yet. `python -m etchsizer unmet` prints it; `make test` (and so CI) prints it after the
stage summary, ending with `unmet: N rows`. `make unmet` also re-measures every row that the committed files
can answer (a cell's site count from the LEF, a corner's Liberty file, the Pareto sets, the cells sized by
hand, dont_use) and fails when the list and the files disagree; `tests/test_unmet.py` does the same in CI.
`make release VERSION=x.y.z` tags `vx.y.z` only when the tree is clean and the list is empty; otherwise it
prints the rows and exits non-zero.
A test that fails because of a listed miss stays in and is named by its row (`tests: [node id]`):
`tests/conftest.py` still runs it; failing, it is a listed miss (printed after the stage summary with its row
and the assertion, kept in `build/reports/ci_stages.json`, not counted as a failure); passing, it fails the run
until its row is updated (`tests/test_ci_summary.py` plants both). Today two tests are listed this way
(`ctlif-2-stronger-than-ctlif-1`, `hsinv-skew-in-nblock-range`: what the loop's new sizes did to two design
claims of issue 15).

## Make targets

| target | what it does |
|---|---|
| `venv` | creates `.venv` and installs the PyPI packages |
| `tools` | checks that the EDA tools, libngspice and the kit are present |
| `cells` | draws every cell's GDS (`build/cells/<cell>/<cell>.gds` and `ctx.gds` = tap \| cell \| tap) |
| `check` | signs off every cell in parallel (up to nproc): builds every cell, runs Magic DRC and the kit's KLayout deck once over all the cells' contexts (`signoff/batch.py`), then each cell's other stages. Writes `build/reports/<cell>.json` and prints the table |
| `array` | the abutment array with Magic DRC, KLayout DRC and our check (`build/reports/abut_array.json`), then the blocks `allcells`, `shifter_d3l`, `shifter_dom` through ORFS and sign-off (the shifters also in ngspice at tt and ss), then `reports/shifter.md` |
| `block` | one block (`BLOCK=allcells`, `shifter_d3l` or `shifter_dom`) through ORFS and its sign-off |
| `twin` | the shifter's static twin (issue 39): its RTL through ORFS's own synthesis on our platform, on sky130hs and on sky130hs restricted to our static cells' functions, each signed off and simulated at transistor level, then `reports/shifter.md` (after `make array`) and `reports/shifter_static.json` |
| `bench` | prints the CI cost model of the last `make test` (`python -m etchsizer cost`: CPU seconds per stage, per cell, and the two-core time projected at 100 cells), then the seconds per cell and stage of the sign-off, and the whole library's wall time at nproc and at 2 processes |
| `size` / `size-apply` | the sizing loop on every dynamic cell (Pareto sets published to `reports/pareto/`; `size-apply` also writes the chosen sizes; `python -m etchsizer size` alone writes under `build/pareto/`) |
| `bench-size` | prints the sizing loop's seconds per candidate (draw, extract, simulate), candidates per minute, model loads, and a full sizing's wall time |
| `views` | writes `views/` (cell LEF, SITE tech LEF addendum, CDL, the geometry digest `views/digest/<cell>.txt`) and the Verilog views |
| `verilog` | writes `views/etchsizer.v` (each cell's model plus a specify block: (tt:tt:ss) path delays from the committed Liberty at the entry nearest 50 ps / 5 fF; `iverilog -gspecify -Ttyp` or `-Tmax`) and `views/etchsizer_stub.v` (blackboxes for Yosys `read_verilog -lib`; OpenROAD takes the cells from the LEF and Liberty). A library cell not in the Liberty yet stops it with a one-line error naming the cell and `make char` |
| `datasheets` | writes `build/datasheets/<cell>.md`, `<cell>.png` (layout, pins labelled) and `<cell>_delay.png`; uses `build/reports/<cell>.json` for margin tests when present; uncharacterized cells get a sheet marked so |
| `char` / `bench-char` | characterizes every cell and writes the Liberty files; `bench-char` prints simulations per second |
| `test` | pytest: every cell signs off, the array is clean, builds are deterministic, planted faults are caught, views and Liberty equal their regeneration, the sizing loop is reproducible, parallel jobs write apart. Two pytest-xdist workers: the place-and-route blocks (`test_block`, `test_shifter`, with `test_runfolders`, `test_parallel`, `test_newfamily`, `test_views`, `test_char_energy` and `test_signoff`) beside every other stage in file order (`tests/conftest.py: FLOW_STAGES`), each worker in a build folder of its own (`build/test-gw0/`, `build/test-gw1/`); the 20 slowest tests are listed at the end. A skipped, xfailed or xpassed test fails the run |
| `report` | writes `reports/library.md` and `.json`: every cell's area, transistors and sign-off status beside the kit's nearest cell, delay and energy of both on the same bench (ours on our extraction, the kit's on its own GDS extracted by our Magic flow), the qmux forms beside `sky130_fd_sc_hd__a22o_1` on the sizing loop's bench, the paper's ratios beside ours, and the CI stage times of the last `make test` |
| `clean` | removes `build/` |

The command line is thin: `python -m etchsizer build|check|array|bench [cells...] [-j N]`.

All outputs go to `build/`, which git ignores: GDS, extraction netlists, reports and logs
(`$ETCHSIZER_BUILD` moves it). Parallel jobs write apart: a cell's sign-off into `build/cells/<cell>/` (and
its `build/reports/<cell>.json`), a characterization task into `build/char/<cell>/<corner>/<n>/`, a dynamic
cell's sign-off session into `build/cells/<cell>/dyn/dyn_<corner>/<tests>/`, a sizing run into
`build/size/<cell>_<corner>_s<seed>_<n>/`, a damage job into `build/damage/<job>/`, a block into
`build/block/<design>/` (`make array` runs the two shifters at once). `make test` gives each pytest-xdist
worker its own `build/test-<worker>/` (the root `conftest.py` sets `ETCHSIZER_BUILD` there), in which the
worker builds whatever its tests read; only the controller writes `build/reports/ci_stages.json`.
`python -m etchsizer.qa.runaudit -- CMD` runs a command and lists every path two of its jobs write (an audit
hook in each of its Python processes; `tests/test_runfolders.py` runs the parallel drivers under it).

## Layout of the sources

The package's folders follow the pipeline, one line each:

- `etchsizer/tech/`: the process as we use it: rule table and layer map loaders (`rules.py`, `layers.py`), our device PCells (`pcells.py`), the row template (`template.py`).
- `etchsizer/cells/`: the cell families: one decorated generator per family with its record (`registry.py`) and typed parameters (`params.py`), the drawing primitives (`plan.py`, `cmos.py`, `pins.py`), the cells' sources (`library.py`, `schematic.py`).
- `etchsizer/signoff/`: Magic, the kit's KLayout deck, netgen, our relaxed-rule check (`rulecheck.py`), a cell's whole sign-off (`check.py`), one DRC session over many contexts (`batch.py`), the kit's KLayout LVS deck on one cell or in one run over many cells against the CDL (`klayout_lvs.py`: `lvs`, `lvs_batch`), the placement contexts and abutment array (`arrays.py`, `abutment.py`), the kit XOR (`xor.py`).
- `etchsizer/sim/`: libngspice sessions (one per process, models loaded once), the static benches and the dynamic cells' protocol benches.
- `etchsizer/char/`: characterization (NLDM, power, leakage) and the Liberty files, their re-simulation and the accuracy against the kit.
- `etchsizer/sizing/`: the sizing loop (`size.py`), its canonical netlist (`canonical.py`) and Pareto sets (`pareto.py`).
- `etchsizer/views/`: LEF, CDL, Verilog and datasheets from the cells' sources and the Liberty; the geometry digest (`digest.py`: per cell and GDS layer the merged shapes' count, area and hash, committed as `views/digest/<cell>.txt`; `tests/test_views.py` rebuilds every cell against it, so a change meant to move no shape shows it by these files staying as they are).
- `etchsizer/block/`: blocks through ORFS on our platform (allcells, the shifters) and their sign-off.
- `etchsizer/report/`: the library report (`library.py`), the kit reference (`kitref.py`), the benchmarks and reports/dynamic_cells.md.
- `etchsizer/qa/`: the damage campaign (`damage.py`) and its damages to copies of data (`faults.py`: a Liberty value halved, a routed net cut), the write audit of parallel runs (`runaudit.py`), the unmet list and release gate (`unmet.py`).

At the top: `cli.py` (`python -m etchsizer ...`), `errors.py`, `tools.py` (paths, the kit, the build folder) and
`parallel.py` (the one process pool). Data: `etchsizer/data/rules.yaml` is the rule table (every rule with the
kit's name, its sky130A minimum, a margin and a kind; the loader computes relaxed = minimum + margin and refuses
a bad table; `template:` holds the fixed heights and the tap pitch; `tests/test_rules.py` checks every minimum
against the kit's Magic tech file and KLayout deck); `etchsizer/data/layers.yaml` is the layer map (checked
against the kit's `sky130A.lyp`). Every connection our PCells draw has at least two cuts; a device too narrow
for two licons is refused. Our relaxed check flags every width, spacing and enclosure below its relaxed value
and every connection made through a single licon, mcon or via. In the abutment array every cell sits beside
every other and itself, also mirrored, rows are flipped to share rails, and taps are placed at the table's pitch.

`cells/<name>/` holds each cell's sources: `params.yaml` (family and sizes), the hand-written schematic
`<name>.spice` (X cards to `sky130_fd_pr__*`, with widths `{wn}` taken from params.yaml) and the behavioural
Verilog model `<name>.v` (the dynamic cells' models include `cells/es_protocol.vh`, the precharge protocol
check written once).

### A cell family: one record beside its generator

A family is a generator decorated with its record (`etchsizer/cells/registry.py`):

```python
@dataclass(frozen=True, kw_only=True)
class Or3Params(params.Params):          # typed: a misspelt key in params.yaml fails at load, naming key and file
    w_pd: float = params.width()          # size fields carry the sizing loop's bounds in their metadata
    nf_pd: int = params.fingers()
    ...

@family("or3_d3l", params=Or3Params, function="Z = (A) | (B) | (C)", kit=Kit("or3_1", {...}),
        protocol=Protocol("N", {"A": 0, "B": 0, "C": 0}, {"A": 0, "B": 0, "C": 0}), synthesis=False)
def or3_d3l(name, p): ...                 # widths in, (layout, cell) out
```

The record holds the role in a block (`logic`, `tap`, `fill`, `tie`, `diode`), the function, the precharge
protocol of a dynamic family, the kit's nearest cell, the clock pins, the damage campaign's pin swap, whether
synthesis may use the cell and the kit cell whose load index the characterization takes. Every stage reads it
(`library.info(cell).record`): build, check (a tie's current test, the dynamic benches), char (the protocol's
arcs, dont_use), views (LEF class), datasheets and the report (the kit's nearest cell), the damage campaign,
the blocks (physical-only cells, the clock port) and the sizing loop; the tests are parametrized from it.
Families are found by discovery: every module of `etchsizer/cells/`, and every `*.py` in the folders named by
`$ETCHSIZER_CELL_PATH` (os.pathsep between them), whose sub-folders are cell sources like `cells/<name>/`. A
new family is therefore its cells' three sources and one decorated generator, nothing else
(`tests/test_newfamily.py` adds a D3L OR3 in a temporary folder this way).

## The template

- Cells are 3.33 um tall and a whole number of 0.48 um sites wide.
- There are nine 0.37 um met1 tracks, offset 0.185 um.
- VGND and VPWR rails run on met1 (0.48 um) and li1, centred on the cell edges.
- Pins are on li1, over a point of the 0.48 x 0.37 um li1 grid.
- N diffusions hang from y = 1.025 um and P diffusions stand on y = 2.065 um. The nwell and the
  implant boundary are at 1.635 um.
- Gate contacts, each with two licons stacked vertically, sit in the middle band, in columns free of
  diffusion straps.
- A 0.15 um gate's pitch is exactly one site with the relaxed rules.
- The compact kit (issue 14; `cells/plan.py`: `cstrip`, `side_pad`, `riser`, `m1_join`, `edge_sd`): one N
  strip and one P strip along an Euler path with shared diffusion; an inner series node without a contact
  (gates 0.39 um apart: l + poly.2); the outer S/D centre 0.315 um from the cell edge (half difftap.3 plus
  the diffusion end); side-extended gate contacts (li1 past the licons by li.5 at the sides, li.5o above and
  below, li.3 above the N straps; li.3 and licon.9 bind together, `side_contact_slack: 0.0` in the rule table)
  placed by a small search (nearest free position to the net's gates) over a rail column or in line with a
  gate; signal nets cross the band in a li1 column beside the contacts. Issue 15 added: an outer S/D without
  licons on a neighbour's contacted S/D of its net and an uncontacted inner node at the contacted pitch
  (`draw_mos` contacts True / False / WIDE; `Plan.check_sd_nodes` takes every S/D without licons through the
  diffusion less the gates to a contacted S/D of its net), two poly tracks (N gates end low, P gates start
  high, so N devices may stand under a P keeper: `tstrip`, `fit_tstrip`, `share`, `bridge`, `track_pad`), met1
  landings on side contacts, straps and under contacts (`side_pad_m1`, `pad_m1`, `strap_m1`, `li_m1_below`,
  `m1_straps`), `join_across`, `pin_tab`, and the compact N-block tail `fam_misc.nblock_tail`. Issue 16 drew
  the qmux D3L and aog cells with it too (`nblock_tail` options `x_min`, `z_in_band`); every logic cell
  but es_tie_2 is drawn with it (es_qmux_dom_1 since issue 16's leftover); es_tie_2 keeps the column model.
- A logic cell's nwell reaches `template.nwell_overhang()` (difftap.8 - difftap.3/2 = 60 nm) past its sides,
  so that a compact cell whose P diffusion is 150 nm from its side keeps difftap.8 at an open row end; the
  abutment array also places every cell at open row ends.
- Logic cells have no taps. The tap cell (2 sites) carries the P-tap (a row) and the N-tap (a column, licons
  stacked, difftap.10 inside the cell's sides for a row end). At both rails it carries the logic cells'
  implant, so that any two cells meet there with the same implant.

## Dynamic cells (issue 3)

Ten cells besides the foundation's: `es_qmux_dom_1`, `es_qmux_d3lin_1`, `es_qmux_d3lci_1`, `es_and2_d3l_1`,
`es_aog_dom_1`, `es_aog_d3l_1` (N-block domino/D3L gates with a pfet_01v8_hvt keeper and a high-skew output
inverter), `es_or2p_d3l_1` (the P-block OR), `es_ctlif_1/2` (the static-to-dynamic interface Z = A & CK)
and `es_hsinv_1`. Each has a hand-written schematic, a stateful Verilog model that prints
`PROTOCOL VIOLATION` when its precharge protocol is broken, and a layout generator in
`etchsizer/cells/fam_*.py` built on the plan primitives of `etchsizer/cells/plan.py`.

- All ten are clean in Magic DRC (full), the kit's KLayout deck and our relaxed check, between taps and in
  the abutment array with the library, and match their schematics in netgen LVS (`tests/test_cells.py`).
- The benches (`etchsizer/sim/dynamic.py`: the suite; `protocol.py`, `decks.py`, `waves.py`, and `margins.py` with one registered function per test) run on the extracted RC netlist, one ngspice session per corner:
  protocol-aware logic against the model, precharge time, evaluation delay, energy per cycle, input
  capacitance, the keeper's glitch and charge-sharing margins (tt, ss, ff), the weakest/strongest keeper,
  the five-row precharge wave (ss) and a 10 us leakage hold (ff 100C). `reports/dynamic_cells.md` holds the
  extracted figures of the last `make check`.
- Time step: every `.tran` of the suites (main run, keeper sweeps, the sizing loop) uses a 10 ps print step
  and a 20 ps maximum step (`SUITE_STEP_PS`, `SUITE_MAX_STEP_PS`). Step study on the RC extractions of the
  seven cells at tt and ss against a 5 ps step (measured this stop; logic, measure, glitch, charge sharing and,
  at ss, the wave): evaluation delay within 1.7 ps (at most 0.91 %), precharge time within 0.9 ps, evaluating
  energy per cycle within 0.38 % (the idle cycle's energy, at most 0.47 fJ, within 0.09 fJ), glitch level
  within 1.1 mV, charge-sharing level within 6.3 mV, the five-row wave within 0.2 ps, the same logic and
  margin verdicts; the main `.tran` ran 2.65-3.81x faster (es_qmux_d3lci_1 at ss: 53.4 s -> 17.7 s, 8
  sessions at once on 8 cores). `tests/test_dynamic.py::test_step_study` repeats it on es_qmux_d3lci_1 at
  ss with bounds of 2 ps and 0.5 % (and a planted 3 ps deviation that it must catch). The suites' decks use
  KLU (`.options klu`): on es_qmux_dom_1's tt deck an `.op` took 0.72 s instead of 2.06 s and 2 ns of
  `.tran` 8.2 s instead of 21.7 s (one core, this stop).
- All seven dynamic-family cells pass every stated limit on their extracted RC netlists at tt, ss, ff and
  ff 100C (`make check`; figures in `reports/dynamic_cells.md`) and are in the library and its views.
  Their sizes are the sizing loop's knees at ss on the compact layouts (`make size-apply`: 60 candidates per
  cell, seed 1; reports/pareto/<cell>_ss.json). For es_and2_d3l_1, es_aog_d3l_1, es_or2p_d3l_1, es_aog_dom_1
  and es_qmux_dom_1 the knee is the start point, the size file as it was (the last two had been set by hand);
  es_qmux_d3lin_1 (nf_pd 1, nf_pre 2, nf_invp 2, keeper 0.75/0.54 um) and es_qmux_d3lci_1 (nf_pre 1) moved, to
  16 sites each. Every chosen point was then signed off on its RC extraction (`python -m etchsizer check`).

### The qmux and (A+B)G cells on the compact kit (issue 16)

The five cells are drawn with the compact kit's primitives (`cells/fam_qmux.py`, `cells/fam_aog.py`; the
old column generators `Fit` and `QPlan` are gone). Sites (`python -m etchsizer check -j 8` on the landing's commit;
docs/decisions.md has what sets each width): es_qmux_d3lci_1 18 (was 23, target 12), es_qmux_d3lin_1 19 (26,
target 13), es_aog_d3l_1 11 (18, target 10), es_aog_dom_1 19 (23, target 12). es_qmux_dom_1 20 (33, target 16;
nf_pd 2, nf_foot 2), under the pin model OpenROAD's pin access and detailed route were measured to need (a met1
stub from the pin's centre, the M1M2 via long in x; docs/decisions.md). Every target is missed and each miss is a row of
the unmet list.
The pin model is stricter now (`pins.via_clear`): the router's via stack (an M1M2 via on the L1M1 via) at the pin's
centre keeps the met1 spacing to the cell's own met1. A first draw of these cells (d3lci 16, d3lin 19, aog_dom 17
sites) had pins reachable only off centre: the allcells block stopped with DRT-0073 on two of them and the
shifter_dom block's detailed route crawled; clearing the band pins cost d3lci two sites and aog_dom two.
Every dynamic cell draws across the sizing loop's box (`tests/test_cells.py::
test_compact_dynamic_cells_draw_across_the_sizing_box`: four points of the box, each drawn between taps, clean
in our relaxed check and Magic DRC, and matching its schematic rendered at the same sizes in LVS).

The sizing loop's box is listed per cell and device group in `reports/dynamic_cells.md` (`sizing/size.py:
spans`): an nfet's per-finger width is 0.70-0.745 um and a standard-Vt pfet's 0.70-0.985 um, so with 1-3
fingers an nfet group's total width moves over three separate intervals (longest run 1:1.06) and a pfet
group over 1.40-2.955 um (1:2.11), against the issue's 1:3 with no gap over 10 %. The two ways to widen it
(narrow fingers with side-by-side licons; a shorter middle band) are worked out in docs/decisions.md with
their numbers; neither is built, and the range is a row of the unmet list.

The sizing loop then moved two of these cells (section "The sizing loop"): es_qmux_d3lci_1 and es_qmux_d3lin_1
are 16 sites each at their knees (18 and 19 at the sizes above). `reports/library.md` (the cells beside the kit,
the qmux forms beside a22o_1 on the sizing loop's bench), `reports/shifter.md` (the routed shifters, the paper's
table 2 ratio) and `reports/dynamic_cells.md` are regenerated on the sized cells: `python -m etchsizer check -j 6`,
`array`, `block allcells`, `block shifter_d3l|shifter_dom --threads 2 --spice tt,ss`, `shifter-report` and
`report -j 6 --before 8884de3`, run on the cell sources of commit 2b04ffb (the sized cells; no later commit of
this landing changes a cell, as views/digest shows). At tt on the sizing loop's bench against sky130_fd_sc_hd__a22o_1 (160.5 ps, 48.66 fJ):
evaluation d3lin 0.99x, d3lci 0.81x, dom 0.95x (target 0.8x); energy per evaluating cycle d3lin 1.35x (meets
1.5x), d3lci 1.87x, dom 2.45x; idle d3lin 0.16 fJ (target 0.1), d3lci 0.05 fJ. The misses are rows of the unmet
list. The routed shifters: D3L 122.9 x 122.8 um, evaluation 991 ps and precharge 827 ps at tt (1151 and 678 ps
before); domino 132.5 x 132.8 um; table 2's domino/D3L area ratio 1.25 (paper 1.09).

## The sizing loop (issue 4)

`python -m etchsizer size CELL [--corner tt|ss] [--budget N] [--seed S] [--apply]` and `make size`:
widths and finger counts (bounds from the rule table and the template) -> our layout -> Magic C extraction
-> netgen LVS -> ngspice, in ONE session per cell. The session loads the models and the cell's canonical
netlist once (`etchsizer/sizing/canonical.py`: the schematic's topology with every width, finger count, diffusion
area and net-to-net capacitance as a `.param`); each candidate is applied with `alterparam` + `reset`.
Fingers are BSIM4 `nf` with the total width (ngspice does not re-evaluate an instance's `m` after
`alterparam`; `nf` reproduces n parallel fingers exactly). scipy's differential_evolution (seeded, with
integrality) moves the sizes; every point is kept; the Pareto set over (delay, energy, area) of the points
that pass the glitch and charge-sharing margins goes to `build/pareto/<cell>_<corner>.json` (`--out DIR`; `make size`
publishes to `reports/pareto/`), and the
knee (smallest normalised energy-delay-area product) is the chosen point (`--apply` or `make size-apply`
writes it into `cells/<cell>/params.yaml`). `make bench-size` prints the timing figures.

At ss the loop's constraints are sign-off's own limits (evaluation delay 250 ps, and for qmux_d3lin the
five-row precharge wave within the 1500 ps phase). The loop simulates a lumped-C netlist while sign-off
simulates the RC extraction, so `Sizer.calibrate` runs sign-off's benches on the start layout's RC extraction
once and scales the limits by the measured ratio lumped/RC (0.73-0.77 for the four cells sized at ss); the
ratio moves a little with the sizes, so the chosen point is always signed off again with `make check`.
`--fixed w_keep l_keep` keeps the keeper at its size file (the keeper range test sweeps around it).

Measured this stop by `python -m etchsizer bench-size --candidates 10` on this 8-core machine with nothing else
running: es_qmux_d3lin_1, 10 candidates in one session, 1 model load; per candidate (median) draw 0.143 s,
extract 0.459 s, simulate 3.271 s, total 3.873 s, i.e. 15.5 candidates per minute per core. The same command
run twice more later (also with nothing else running; this machine's speed varies from run to run) gave
6.327 s and 5.727 s per candidate. The simulation (all of the cell's bench instances in one `.tran`, plus
the output inverter's switching point: nine `op` runs of 0.8-1.4 s each, a fixed cost per analysis on a deck
of this size) dominates; the issue's target of 2 s per candidate is not met yet. `make bench-size` also
sized all 7 dynamic cells with 10 candidates each in 88 s wall at 8 processes (this stop).

## Blocks (issue 6)

`python -m etchsizer block allcells|shifter_d3l|shifter_dom [--spice tt,ss]` (`make array` runs all three,
the shifters with `--spice tt,ss`, then `python -m etchsizer shifter-report`) runs a block through ORFS
(`$FLOW_HOME`) on a platform of our own, written at run time into `build/block/<design>/platform/` by
`etchsizer/block/platform.py` from the templates in `etchsizer/block/templates/`: the sky130hs tech LEF with
our SITE appended (`etchsizer_tech.tlef`), sky130hs's tracks, pdn, setRC, fastroute and rcx rules, tapcell
with `es_tap`, fill cells `es_fill_*`, our LEF and Liberty from `views/`, and our cells' GDS drawn by
`library.build_cell`. The netlist goes to ORFS without synthesis (`SYNTH_NETLIST_FILES`) under dont_touch.
Tap and fill cells are placed by the flow. Sign-off of the merged GDS: Magic DRC drc(full), netgen LVS of
the Magic extraction against OpenROAD's powered netlist with our cells' schematics, OpenSTA (tt, ss) with
the routed SPEF. Each stage's time is printed; `build/block/<design>/report.json` has the results.
The LVS extraction runs with `extract no all` (devices and connectivity only): measured this stop on the
routed shifter_dom of a CI run, 5 s instead of 110 s on one core, with a byte-identical LVS netlist; the
planted cut nets (allcells, shifter_d3l) still fail LVS.

- `allcells` (`etchsizer/block/allcells.py`) instantiates every logic cell once (now all 22, the dynamic
  cells too), inputs and outputs on ports, CK pins on the clock port `ck`.
- `shifter_d3l` and `shifter_dom` (`etchsizer/block/shifter.py`, one generator): the paper's 16-bit
  shift/rotate array, five rows of 16 qmux cells (`es_qmux_d3lci_1`, the paper's form 2, or `es_qmux_dom_1`
  with the clock on its foot), a static control unit of our cells (inv, and2, or2, mux2, buf_2), and 40
  interfaces `es_ctlif` (Z = A & pck) that hold every CI at 0 while pck = 0. Ports: `d0..d15`, `amt0..amt3`,
  `dir` (0 left, 1 right), `rot` (0 shift with zero fill, 1 rotate), `pck`, `y0..y15`.
  - Mapping (the module's docstring has it in full): every row's IN1 is the bit in place, IN2 a moved bit.
    Row 0 (the right-shift row) rotates left by 1, rows 1-4 by 1, 2, 4, 8. A right rotate by k is a left
    rotate by 1 + (~k & 15): row 0 plus rows 1-4 on the bits of ~k; a left rotate by k skips row 0 and uses
    the bits of k, so row r selects with amt[r-1] XOR dir (one ctlif pair per row, `es_ctlif_2`, sized for
    16 loads). Zero fill is applied at the source, cell by cell in row 0: a left shift keeps d[j] when
    j + k <= 15, a right shift when j >= k; with t_c = (k <= c), CI1 of cell i is !dir & (rot | t_(15-i)) and
    CI2 is dir & (rot | t_((i-1) mod 16)) (32 `es_ctlif_1`).
  - pck reaches the interfaces (and the domino feet) through our own es_buf_2 tree (the paper's clock
    buffers): TritonCTS takes a cell on a clock net that is not a register for a clock gate and rebuilds
    the nets behind it, here the CI nets the sized interfaces drive (ODB-0370 on the dont_touch qmux pins).
    So the flow's SDC times pck against a virtual clock, and sign-off STA reads an SDC with pck as the real
    clock on its port (`shifter.sdc`).
  - The lowest routing layer is set per form from measured route times on 2 threads (the same netlist):
    D3L 1030 s on met1, 60 s on met2; domino 51-72 s on met1, 490 s on met2 (`shifter.MIN_ROUTING_LAYER`).
  - Gate level (`etchsizer/block/shifter_sim.py`): iverilog runs the generated netlist and the routed
    `6_final.v` with our cells' Verilog models against the Python golden model, every amount, direction and
    type on 64 words (4,096 vectors) under the precharge protocol: 0 mismatches, 0 protocol violations for
    both forms. Planted faults (a row-2 IN2 one bit off, a row's control pair swapped) fail.
  - Transistor level (`etchsizer/block/transient.py`, `--spice`): Magic extracts the merged GDS with
    parasitic C (cells as subcircuits), ngspice (KLU) runs a warm-up cycle, the paper's two cases twice
    (d = 0000 and FFFF, amount 0, left, shift) and 16 seeded random vectors at tt and ss; the es_buf_2 tree
    on pck gets its own supply so that its energy is split from the logic's. `reports/shifter.md` sets the
    results beside the paper's tables 1-3 (ratios only; no pass mark).
    The idle power is the supply power over the rest of the paper's 100 ns period, in a run of its own per
    case; a negative figure stops the run (issue 39, docs/decisions.md).
- `shifter_static` (`etchsizer/block/twin.py`, `--platform ours|hs|hs_menu`, issue 39): the static twin, the
  same function as RTL (`etchsizer/block/rtl/shifter_static.v`, 4,000 seeded vectors against the golden model
  in CI) synthesized by ORFS's Yosys/ABC on our static cells, on sky130hs, or on the hs cells whose Liberty
  functions are those of our static cells; Magic DRC, netgen LVS (hs: against the cells' own extraction, the
  kit here has no hs schematics), the routed netlist at gate level, OpenSTA with the routed SPEF (tt and ss;
  hs tt only), energy per operation at transistor level (`block/twin_spice.py`, the arrays' vectors).
  `reports/shifter.md` sets the twins beside the arrays.

## LVS port order and device sizes (issue 31)

The layout netlist takes its port order from `cells/ports.py: reference_ports(cell)` (the Verilog model's
module header, then `VPWR VGND VPB VNB`), never from the schematic under test: `magic.extract` gets that list
and feeds Magic's `readspice` a generated stub `.subckt <cell> <ports>`. `netgen.lvs(..., reference=...)`
fails when the schematic's `.subckt` line differs from it; `tests/test_signoff.py` asserts every cell's
schematic lists it. netgen's w/l tolerance is read from the kit setup (`netgen.mos_tolerance`: `{w 0.01}
{l 0.01}` for the MOS devices; netgen flags |a - b| > tol x mean, docs/decisions.md). The damage campaign
adds, on copies of the rendered schematic against the intact layout, LVS only: `port_swap:es_nand2_1` (A <-> B)
and `port_swap:es_qmux_d3lin_1` (CI1 <-> IN2) in the `.subckt` line; `w_past_hi/lo` and `l_past_hi/lo` (one
device's W, another's L of es_nand2_1 at 1 +/- 1.2 x tolerance, caught) and `w_inside_hi/lo`,
`l_inside_hi/lo` (1 +/- 0.5 x tolerance, must stay clean). Each cell's schematic damages share one extraction.

## Library report (issue 7)

`make report` (`python -m etchsizer report`) writes `reports/library.md` and `.json` from this run's files:
per cell its area, transistor count and sign-off status (`build/reports/<cell>.json` of `make check`) beside
the kit's nearest cell (its family record's `kit`); the delay and energy of both at 50 ps / 5 fF from
the SAME bench (the characterization engine on a 2 x 2 table; our cells on their RC extraction, the kit's cell
on its own GDS extracted by our Magic RC flow, `char/kit.py: extract_kit`); the three qmux forms beside
`sky130_fd_sc_hd__a22o_1` on the sizing loop's `measure` bench (`etchsizer/report/kitref.py` wraps the extracted
a22o_1 on the qmux pins and gives it qmux_d3lin's protocol); the paper's table 1-3 ratios recomputed from its
own numbers beside ours (no pass mark); es_mux2_1 beside `sky130_fd_sc_hd__mux2_1` on the same bench at 5 fF
and at the largest load an es_mux2_1 output drives in the routed shifters (`etchsizer/report/routed.py`: the
wire from the routed SPEF, the pins from the Liberty, checked against OpenSTA's report_net; pass mark 1.2x);
the figures of an earlier commit beside this run's (`REPORT_BEFORE=REV`, default 9836b23, the commit before
issue 15: sites, delay and energy, and the sky130_fd_sc_hs sites of each kit cell); and the CI stage times of
the last `make test` (`build/reports/ci_stages.json`). It also rewrites `reports/dynamic_cells.md` (and its
JSON), with the same earlier commit's figures beside this run's. The committed report was
written by one run of `python -m etchsizer report -j 6 --before 8884de3` on this 8-core machine (415.3 s wall, beside a helper's runs on two cores), on the cell sources of 2b04ffb (issue 4's sized cells), with the stage times of the clean-clone `make test` of 90e0022 (509 passed, 0 failed; the file records its commit since this landing); run it after `make test` to include that run's stage times.

## Planted faults

A planted bug is never a switch or mode of the product. A bug in the code is a patch under `tests/patches/`:
`magic_count_twice.patch` (the RC extraction without `count_capacitance_once`), `energy_old_recipe.patch` (the
energy window before issue 12) and `energy_window_doubled.patch` (every table point's window doubled, the
convergence probe); each one's first lines say `DELIBERATE TEST BUG:` and what it breaks. `tests/planted.py`
copies `etchsizer/`, `cells/` and `views/` into a folder of the test's own, applies the patches there with
`git apply` (a patch that does not apply fails the test) and runs a function of the test in a subprocess whose
PYTHONPATH is the copy (the subprocess checks that it imported the copy's package, not the checkout's).
`tests/test_extraction.py` and `tests/test_char_energy.py` run their planted cases this way (only those
cases; the product's side runs from the checkout), and `scripts/energy_doubling.py` its doubled windows;
`tests/test_planted.py` checks that every patch carries the header, applies to the current source and is used
by a test, that a stale or unmarked patch fails, and that the copy, not the checkout, runs. Damages that touch
only copies of data (a Liberty value halved, a routed net cut) are in `etchsizer/qa/faults.py`, beside the
damage campaign (`etchsizer/qa/damage.py`), which also plants its layout damages on copies.

## Test time

The stage summary at the end of `make test` prints each stage's count and time (also
build/reports/ci_stages.json, written by the controller), then pytest lists the 20 slowest tests. `make test`
runs two pytest-xdist workers, each in its own `build/test-<worker>/`: the place-and-route blocks (test_block,
test_shifter, and test_runfolders, added after the measurements below) beside all other stages, so the two
groups' stage seconds overlap.

Measured with `d=$(mktemp -d); git clone . $d/p && cp -r ../shared $d/ && cd $d/p && HOME=$(mktemp -d) CI=true
taskset -c 0,1 bash .ci/run` on clean clones (2 cores; other runs used the other six), or without `taskset` (8
cores). The workers' columns name the stages as they were grouped then:

| cores | commit | `.ci/run` | pytest | blocks worker: test_block, test_parallel, test_runfolders, test_shifter | main worker: test_cells, test_char, test_dynamic, test_views |
|---|---|---|---|---|---|
| 2 (`taskset -c 0,1`) | ca7562f | 1993 s (33.2 min) | 1981 s, 334 passed | 100, 69, 331, 313 s | 597, 1002, 109, 109 s |
| 2 (`taskset -c 0,1`; a 6-process `make all` and a layout job on the other cores) | 37845d1 | 2402 s (40.0 min) | 2383 s, 404 passed | 189, 102, 358, 374 s | 747, 1188, 79, 103 s |
| 8 (a helper's pytest on two of them for the first 13 min) | e56de2c (issue 15) | 2114 s (35.2 min) | 2090 s, 424 passed | 272, -, -, 465 s | 624, 787, -, - s |
| 2 (`taskset -c 0,1`; figures quoted from issue 32's text, not re-measured in this session) | 348c38e (before issues 31 and 32) | 4948 s (82.5 min) | 424 passed | 265, 221, 1047, 501 s | 1807, 2114, 222, 244 s |
| 2 (`taskset -c 0,1`; `make bench-char` and a characterizer trial on cores 2-7 for part of the run) | eb53a0a (issues 31 and 32) | 2191 s (36.5 min) | 2175 s, 501 passed | 193, 72, 177, 394 s | 541, 1439, 43, 144 s (test_views now in the blocks worker) |
| 8 (nothing else running) | c7d0d2a (issues 31 and 32: eb53a0a plus documents and two unmet rows) | 925 s (15.4 min) | 905 s, 501 passed | 99, 59, 147, 269 s | 266, 391, 17, 99 s (test_views in the blocks worker) |

The largest single items of the 37845d1 run (pytest's durations list): the Liberty regeneration 1056 s (the
converged energy window of issue 12 lengthens the dynamic cells' transients), every cell's sign-off 632 s, the
shifter_dom flow 239 s, the re-simulation 132 s, the energy-window convergence test 125 s. The time fell from
73.4 min (46357e0) to 33.2 min mostly because every ngspice run now has one OpenMP thread
(`etchsizer/sim/spiceinit.py`, docs/decisions.md): before, each session ran two, and two xdist workers with up
to nproc sessions each oversubscribed the cores.

`make all` (the main job) on clean clones with an empty HOME: 62 min 14 s on 2 processes
(`taskset -c 2,3 make all`, ca7562f, before issue 12's longer energy windows); 36 min 10 s at nproc = 6
(`taskset -c 2-7 make all`, 37845d1, with a layout job sharing two of the six cores). It rewrites the committed
Pareto sets at tt, the Liberty (byte-identical to the committed files in that run), the views and the reports.

Reproducibility: a cell's extraction is a function of its layout only. Magic runs without address-space
randomisation (`signoff/_run.py: no_aslr`), in a sandbox folder of fixed path length
(`/tmp/etchsizer-mx-XXXXXXXX`) with relative file names and a canonical environment (`canonical_env`):
otherwise the order of coupling capacitances in a .ext followed node addresses, and the heap followed the
working folder's path and the environment (Tcl copies both), which moved extresist's last digits and with
them the Liberty's last digits (the cause of the regeneration compare failing in earlier CI runs).
`tests/test_signoff.py` checks es_ctlif_1's extraction byte for byte in two folders and that the child sees
only the canonical environment. This stop, the regeneration compare passed in fresh clones in three other
folders (/tmp/ci6, /tmp/ci2, /tmp/ci8 on 6, 2 and 8 cores).

### The cost model (issue 32)

`tests/conftest.py` measures the CPU seconds of each test phase (set-up, call, tear-down) in the worker that
runs it: the worker's own and those of the child processes it reaped (Magic, netgen, KLayout, ngspice, ORFS, the
process pools). The stage summary prints, per stage, its CPU and wall seconds and its CPU seconds per cell (a
stage whose work grows with the library), per dynamic cell, or per run (a fixed set of cases), as
`etchsizer/report/cost.py: SCALE` says each stage grows, and then a line projecting the two-core wall time at
this library and at 100 cells: the stages' CPU seconds (scaled to 100 cells), over two cores, divided by the
run's own utilization when the run had two cores, otherwise at utilization 1, which is a bound below (the line
says which). `python -m etchsizer cost` (the first half of `make bench`) prints the same from
build/reports/ci_stages.json. A stage of tests/ that has no scale fails the run.

The same checks, made cheaper (every figure and its command in docs/decisions.md):
- every ngspice deck of ours loads the corner's continuous models of the kit's `.lib` section, without its legacy
  discrete models (a model load of 6.9-9.6 s measured here under load becomes 0.15 s; the same waveforms to every printed digit, checked in
  CI); the independent re-simulation keeps the whole section;
- the re-simulation check puts every side condition of every pick into four decks a corner (one model load
  each) instead of one run per condition;
- `check_all` runs Magic DRC and the kit's KLayout deck once over every cell's context (`signoff/batch.py`);
- the kit's KLayout LVS runs over the library in two runs (cells with devices, cells without) and the planted
  faults in a third (`signoff/klayout_lvs.py: lvs_batch`), not once per cell and fault;
- the run-folder audit runs the damage driver on seven damages that cover every kind of campaign job (the
  whole campaign runs in test_damage);
- test_views, test_char_energy and test_signoff run in the flow worker (the main worker took 1,100 s against
  the flow worker's 645 s on 8 cores).

CPU seconds of the largest stages on 8 cores, clean clones with an empty HOME, `CI=true bash .ci/run` (other
jobs of this session beside the first run):

| stage | 6a67818 (issue 31 and the cost model, before the speed-ups) | b440586 (after the first four speed-ups) |
|---|---|---|
| test_char | 3417 | 2227 |
| test_cells | 2053 | 835 |
| test_runfolders | 455 | 193 |
| test_char_energy | 452 | 249 |
| test_views | 441 | 393 |
| test_shifter | 355 | 342 |
| test_dynamic | 334 | 76 |
| every stage | 8274 (wall 1722 s, 486 passed, 1 failed: the duration scan on cost.py, fixed in 40237a2) | 4796 (wall 1143 s, 495 passed) |
| projected 2-core wall at 26 / 100 cells (bound below) | 68.9 / 223.9 min | 40.0 / 128.4 min |

On two cores (`taskset -c 0,1`, eb53a0a, the run in the table above) the cost model gave 4161 cpu-s for 26 cells at
a utilization of 0.96: a projected 36.3 min at 26 cells (the run itself: 36.5 min) and 112.7 min at 100 cells,
against the issue's 60 min (the unmet list's row ci-two-core-at-100-cells). What costs what at 100 cells
(cpu-s): the Liberty regeneration and re-simulation (test_char) 7537, every cell's sign-off (test_cells) 2821,
the views and KLayout LVS 495, the blocks 303 + the shifters 356, the dynamic benches 306, the damage campaign
305. The characterizer is the miss: `make bench-char` gave 1.11 x the simulations per second of 348c38e
(14.2 -> 15.7, the row char-sims-per-second), against the issue's 4 x; docs/decisions.md says where its time
goes (its transients' settling tails at the 10 ps step cap) and what a coarser cap did to the tables.

## Status

- Issue 2 (foundation): done. Five more static cells (nand2, nor2, and2, or2, mux2) for the control unit.
- Issue 3 (dynamic cells): done. All ten cells sign off on their extracted RC netlists at tt, ss, ff and
  ff 100C and are in the library (`reports/dynamic_cells.md`); the planted faults of the issue are tests.
- Issue 4 (sizing loop): runs, calibrated at ss against sign-off's RC benches; not done. Every dynamic cell
  has a committed Pareto set at ss with feasible points (`make size`: SIZE_CORNER ss, SIZE_BUDGET 60) and its
  size file is the knee (no cell is sized by hand); the seconds per candidate miss their target and the width
  box gives each group less than the 1:3 range (the unmet list has both rows).
- Issue 5 (views): done. LEF, CDL, KLayout LVS, kit XOR, Liberty at tt and ss with every cell (the seven
  dynamic cells too, evaluate and precharge arcs, dont_use), Verilog with specify, datasheets, regeneration
  compare and independent re-simulation in CI, the accuracy report against the kit.
- Issue 6: done. `allcells` (every logic cell, dynamic ones included) and the two shifter arrays through ORFS
  on our platform, Magic DRC 0, netgen LVS unique match, OpenSTA at tt and ss; the shifters pass 4,096
  gate-level vectors on their routed netlists; the transistor-level bench of the routed shifters and
  `reports/shifter.md` are in `make array` (not in CI). The three
  blocks' flow and sign-off take the times under Test time (the blocks worker).
- Issue 7: the damage campaign (`make damage`, 16 damages, all caught), the CI stage summary and the library
  report (`make report`) are done; the whole check took 33.2 minutes on 2 cores at ca7562f (Test time; it
  grew to 82.5 minutes by 348c38e, issue 32).
- Issue 11: the unmet list (`python -m etchsizer unmet`, printed at the end of `make test`), no skipped test,
  the release gate (`make release VERSION=x.y.z`), one OpenMP thread per ngspice run, a build folder per
  xdist worker, a fixed OpenROAD seed, no wall-clock verdict, `.ci/run` installs its Debian packages.
- Issue 31 (LVS port order and sizes): the extraction's port order comes from the Verilog model (never the
  schematic under test), LVS fails on a schematic `.subckt` line that differs from it, and the damage
  campaign has 26 damages: the two schematic port swaps and the W/L damages past and inside the kit netgen
  tolerance are caught (or stay clean) by LVS alone.
- Issue 31 (faults out of the product): no fault switch in the product (the energy recipe and window switches
  of `char/engine.characterize` and `count_once` of `signoff/magic.extract` are gone); the planted bugs are
  patches in `tests/patches/` applied to copies (Planted faults), and the data damages live in
  `etchsizer/qa/faults.py`.
- Issue 32 (CI time): the stage summary prints the cost model (Test time); the two-core clean-clone CI took
  36.5 min at eb53a0a (target 40 min: met); the projection at 100 cells (112.7 min against 60) and the
  characterizer's speed-up (1.11 x against 4 x) are in the unmet list.
- Issue 27: every process pool is `etchsizer.parallel.fresh_process_pool` (a fresh process per task);
  `tests/test_parallel.py` runs `make size` on two processes in CI.
- Issue 12: the RC extraction counts each capacitance once (`signoff/magic.py: count_capacitance_once`;
  `tests/test_extraction.py` on two planted wires and on es_mux2_1, failing on Magic's netlist as written,
  `tests/patches/magic_count_twice.patch`);
  internal power by a converged window (`char/engine.py`; `tests/test_char_energy.py`: doubling every window
  moves no entry of es_inv_1, es_nand2_1 and es_mux2_1 by more than 1 % or 0.2 fJ, and the old window fails;
  both variants are patches under `tests/patches/`, see Planted faults);
  the Liberty, Verilog, reports and Pareto sets regenerated; `reports/char_moves.md` says how far each cell's
  figures moved. The dynamic cells' entries that do not converge are listed in the Liberty header and the
  unmet list.
- Issue 13 (one record per family): each family's record sits on its generator (`@family`, found by discovery,
  also from `$ETCHSIZER_CELL_PATH` folders) with typed parameters; every stage and the tests read it; the
  protocol check is one include, the port parser, the wave measurements and the dynamic tests are each
  written once; the package's folders follow the pipeline. `tests/test_newfamily.py` adds a D3L OR3 from a
  temporary folder (three sources, one generator) through build, sign-off, a 2x2 characterization, the views
  and the allcells netlist.
- Issue 14 (compact kit, static cells): the compact kit in `cells/plan.py`; es_inv_1 4 -> 3 sites, es_inv_2
  5 -> 4, es_buf_1 7 -> 5, es_buf_2 8 -> 6 (target 5), es_nand2_1 6 -> 4, es_nor2_1 6 -> 4, es_tie_1 7 -> 4
  (target 3), es_tap 3 -> 2 (tap pitch unchanged); the misses and es_tie_2 (9 sites, not redrawn yet) are in
  the unmet list. LEF, Liberty and Verilog regenerated.
- Issue 15 (compact kit, composite static and small dynamic cells): es_and2_1 9 -> 5 sites, es_or2_1 9 -> 5,
  es_mux2_1 16 -> 10 (a new topology: two P stacks and their dual, split around the S inverter), es_hsinv_1
  5 -> 3, es_ctlif_1 15 -> 8 and es_ctlif_2 21 -> 10 (resized to fit; rise/fall balance kept, drive lost: see
  docs/decisions.md), es_and2_d3l_1 17 -> 9, es_or2p_d3l_1 17 -> 11 (target 9, in the unmet list); es_mux2_1
  beside sky130_fd_sc_hd__mux2_1 at 5 fF and at the routed shifters' worst mux load in `reports/library.md`;
  the logic cells' nwell overhang for open row ends; the RC extraction puts back the couplings Magic dropped
  on split unnamed nodes. LEF, Liberty, Verilog and the reports regenerated, the figures before (9836b23)
  beside the new ones and the kit's.
- Issue 16 (qmux and (A+B)G on the compact kit): all five cells redrawn (es_qmux_d3lci_1 23 -> 16 sites after
  sizing, es_qmux_d3lin_1 26 -> 16, es_qmux_dom_1 33 -> 20, es_aog_d3l_1 18 -> 11, es_aog_dom_1 23 -> 19), every
  site target missed and listed; the pin model measured on OpenROAD's pin access (a met1 stub, the M1M2 via long
  in x); the sizing loop's box per group in `reports/dynamic_cells.md` (the 1:3 range is not reached: listed, with
  the two routes worked out in docs/decisions.md); the reports regenerated; the figures against a22o_1 that miss
  are in the unmet list.
- Issue 33 (lvt pull-down): not built. The lvtn rules are in the rule table and our relaxed check, the schematics'
  N model follows `pd_lvt`, LVS tells the two Vt apart, and `cells/variants.lvt_variant` makes an lvt copy of a
  cell in a run folder; but under the compact template no lvt N finger fits (0.625 um where two licons need 0.70,
  docs/decisions.md), so `pd_lvt: true` is refused with those figures and the unmet list has the row.
- The geometry digest of issue 34 (views/digest/, `tests/test_views.py`) is in; the rest of issue 34 is not.
- Issue 39 (the shifter's static twin), in part: the twin as RTL through ORFS on our platform, sky130hs and the hs
  menu, signed off, timed and simulated at transistor level (`make twin`), and the arrays' idle power measured
  over the rest of the period (it was negative: docs/decisions.md). `reports/shifter.md`'s twin section: the
  arrays rerun on the sized cells (`python -m etchsizer block shifter_d3l|shifter_dom --threads 1 --spice tt,ss`,
  cell sources of 2b04ffb, code of fc93664), the twins from a helper's runs of `block shifter_static --platform
  ours|hs|hs_menu` on branch i39-twin (287a7ec, views of 8884de3: the static cells they use are the same today,
  views/digest), then `shifter-report`. Against the full-hs twin at tt the D3L array's full cycle is 0.80x its
  worst path (target 0.7x), its area 1.49x (1.1x) and its energy per operation 1.43x (1.0x): the unmet list has
  the three, the hs twins' missing ss STA and schematic LVS, and the loop's cycle objective (not built).
  `reports/library.md` was not rerun after the idle fix: its two power ratios of the paper's table 1 (domino/D3L,
  1.33 and 1.56-1.57) are from the shifter figures before it; `reports/shifter.md` now gives 1.35-1.36 and
  1.57-1.58.

## Characterization and Liberty (issue 5)

`make char` (`python -m etchsizer char`) characterizes every cell at tt_025C_1v80 and ss_100C_1v60 from its
extracted RC netlist and writes `views/etchsizer__tt_025C_1v80.lib` and `views/etchsizer__ss_100C_1v60.lib`
(7x7 NLDM tables at the kit hd indices, 20/80 % slews, 50 % delays, internal power, rise/fall pin
capacitance, leakage per input state, area, pg_pins). Each (cell, corner) runs in its own process with one
ngspice session (models loaded once, sweeps by alterparam + reset). `make bench-char` prints simulations per
second and wall time. The arc model and the hook for dynamic cells are described in `etchsizer/char/model.py`
and `etchsizer/char/providers.py`; the accuracy against the kit is in `reports/char_accuracy.md`
(`python -m etchsizer.char.kit`). `tests/test_char.py` checks that a fresh run reproduces the committed views,
re-simulates one seeded table point per cell independently, and reads both files with OpenSTA. The views
depend on the extracted netlists in build/: after a layout change, run `make check char`.

### Dynamic cells in the characterizer

`etchsizer/char/providers.py` holds one provider, which every family with a precharge protocol takes (`char/specs.arc_provider`); all of them are in the
committed Liberty (`library.liberty_names()` is every cell) and so in the Verilog views and the blocks. Nothing is written per
cell or depends on the sizes: the protocol (N/P block, precharge condition, rest inputs) is
the family record's `protocol` (`etchsizer/cells/registry.py`); the function under the protocol is read from the cell's Verilog model run on the
protocol's rest / set-up / evaluate sequence; the arcs follow from both (`model.protocol_arcs`): evaluate arcs
(input rising -> Z rising, falling -> falling for the P-block `or2p_d3l`; every sensitising side condition,
the worst recorded) as `combinational_rise` (`_fall`), precharge arcs (the precharging input or CK falling ->
Z falling; rising -> rising for the P-block) as `combinational_fall` (`_rise`), all `positive_unate`;
`dont_use : true`; leakage only in states with a driven dynamic node. `CellSpec.check` refuses a timing_sense
or timing_type that contradicts the edges, and any arc that breaks the protocol (unsensitised side input,
precharge arc from a state that never evaluated, ...); each group's stimulus is also replayed on the
Verilog model (no PROTOCOL VIOLATION, the expected Z at each step). The engine gives a dynamic cell a
precharge phase in each transient: DC point in the set-up state (the cell precharges), rest inputs to the
pre-edge state, held >= 1.5 ns and until Z settles, then the edge; it checks that every arc starts from the
opposite rail (precharged / evaluated). A group with no arc on the return edge stops after the first edge.
Static cells' decks and results are unchanged (bit-identical tables for es_mux2_1 and es_inv_1 against the
previous engine). The modelling is stated in the Liberty header.

Two changes made the dynamic cells fit the CI (both apply to every cell, static too; `engine.py`):
- side-condition screening (`screen_sides`): every sensitising side condition of an arc is still simulated,
  in the two calibration transients (fastest slew, smallest and largest load); only the worst there (largest
  delay) is swept over the 7x7 table; the result lists the screened-out ones. es_qmux_d3lci_1 at tt keeps 4 of
  its 12 arc groups.
- the maximum time step is 1/40 of the longer (was: shorter) of the input ramp and the output's settling time:
  the ramp's corners are PWL breakpoints, where ngspice cuts its step anyway. Against the old rule on
  es_qmux_d3lci_1 at tt (4 arcs): delay within 0.32 %, output transition within 1.2 %, energy within 0.44 %,
  pin capacitance within 2.4 %, in 23 s instead of 53 s.
Together, es_qmux_dom_1 at ss went from 1012 s to 152 s and es_qmux_d3lci_1 at tt from 355 s to 48 s.
`python -m etchsizer char -j 8` (26 cells x 2 corners) on this 8-core machine with nothing else running,
this stop: 5468 simulations in 376 s wall, 14.5 sims/s, 40 CPU-minutes in all (the CI runs of this stop took
331 s for the same regeneration). The independent re-simulation
(`char/resim.py`) gives a dynamic cell (`dont_use`) a precharge phase of its own, derived from the arc alone,
and drops a side condition under which the output never crosses 50 % (the protocol holds the node, e.g.
CI2 = 1 keeps a D3L cell from precharging); of the 19 picks per corner the worst differs from its table by
3.0 % at tt (es_qmux_dom_1) and 5.0 % at ss (es_aog_dom_1) (this stop, at the re-simulation's 2 ps step; the
tolerance is 10 %).
`python -m etchsizer.char.dyncheck`
compares one evaluate arc per cell with `sim.dynamic`'s `measure` bench on the same netlist (SHA-256
checked): within 0.3 % at tt and ss at the bench's 30 ps / 5 fF (`build/reports/char_dynamic_check_*.md`).
`tests/test_char_dynamic.py` (about 30 s) covers the providers, the planted faults, a 2x2 run of
es_and2_d3l_1 at tt, its Liberty with OpenSTA, and the bench comparison.
