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
make all     # installs the Python venv, then builds, signs off and checks the abutment array of every cell
make test    # the tests (CI runs this through .ci/run)
```

### Dependencies

| what | from where |
|---|---|
| Python 3.11 (`python3`) | the machine |
| klayout (the `klayout.db` module, 0.30.12), numpy, scipy, PyYAML, pytest | PyPI, installed by the Makefile into `.venv/` |
| Magic 8.3, netgen, KLayout (the `klayout` batch binary), ngspice 45 with libngspice, iverilog/vvp | the machine's EDA install, used where they lie |
| sky130A kit | `$PDK_ROOT/sky130A` (default `/opt/pdk`) |

Nothing here needs a Debian package. `make tools` stops with a one-line message naming any tool or
kit that is missing.

## Make targets

| target | what it does |
|---|---|
| `venv` | creates `.venv` and installs the PyPI packages |
| `tools` | checks that the EDA tools, libngspice and the kit are present |
| `cells` | draws every cell's GDS (`build/cells/<cell>/<cell>.gds` and `ctx.gds` = tap \| cell \| tap) |
| `check` | signs off every cell in parallel (up to nproc). Writes `build/reports/<cell>.json` and prints the table |
| `array` | builds the abutment array and runs Magic DRC, KLayout DRC and our check on it (`build/reports/abut_array.json`) |
| `bench` | prints the seconds per cell and stage, and the whole library's wall time at nproc and at 2 processes |
| `test` | pytest: every cell signs off, the array is clean, builds are deterministic, and planted faults are caught |
| `clean` | removes `build/` |

The command line is thin: `python -m etchsizer build|check|array|bench [cells...] [-j N]`.

All outputs go to `build/`, which git ignores: GDS, extraction netlists, reports and logs.

## Layout of the sources

- `etchsizer/data/rules.yaml` is the rule table. Every rule has the kit's rule name, its sky130A minimum, a
  margin and a kind. The loader computes relaxed = minimum + margin and refuses a bad table. The
  `template:` section holds the fixed heights (diffusion edges, well edge, rails) and the tap pitch.
  `tests/test_rules.py` checks every minimum against the kit's Magic tech file and KLayout deck.
- `etchsizer/data/layers.yaml` is the layer map. It is checked against the kit's `sky130A.lyp`.
- `etchsizer/pcells.py` holds the devices: fingered `sky130_fd_pr__nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`
  and `pfet_01v8_hvt`, the long-channel keeper, ntap/ptap, the two-licon gate contact, and li1-met1-met2 via
  stacks. Every connection has at least two cuts. A device too narrow for two licons is refused.
- `etchsizer/template.py` draws the row frame: prBoundary, areaid.standardc, the met1 and li1 rails,
  the nwell, and the implant bands at fixed heights.
- `etchsizer/cells/` has one generator per family (widths in, layout out).
- `cells/<name>/` holds each cell's sources: `params.yaml` (family and sizes), the hand-written
  schematic `<name>.spice` (X cards to `sky130_fd_pr__*`, with widths `{wn}` taken from params.yaml)
  and the behavioural Verilog model `<name>.v`.
- `etchsizer/rulecheck.py` is our own check. It flags every width, spacing and enclosure below its relaxed
  value, and every connection made through a single licon, mcon or via.
- `etchsizer/signoff/` wraps Magic, the kit's KLayout deck and netgen.
- `etchsizer/sim/` wraps libngspice: one session per process, models loaded once.
- `etchsizer/check.py` runs every stage on a cell.
- `etchsizer/arrays.py` builds the placement contexts: tap \| cell \| tap, and the abutment array. In the
  array every cell sits beside every other and itself, also mirrored, rows are flipped to share
  rails, and taps are placed at the table's pitch.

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
- Logic cells have no taps. The tap cell (3 sites) carries the N-tap and P-tap. At both rails it
  carries the logic cells' implant, so that any two cells meet there with the same implant.

## Test time

`make test` runs 59 tests. Time measured on this machine with the venv already installed:

| machine | wall time |
|---|---|
| 8 cores | 1 min 33 s |
| 2 cores (`taskset -c 0,1 make test`) | 4 min 04 s |

## Status

The foundation issue is done: `make test` passes on this machine.

The CI stages (issue 7), the dynamic cells (issue 3), the sizing loop (issue 4), the views (issue 5)
and the shifter array (issue 6) come next.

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
