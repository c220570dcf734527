# etchsizer: build, sign off and test the sky130A cell library.
# `make all` installs what is needed and runs the main job; `make test` runs the tests.
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
NPROC := $(shell nproc)
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
# libngspice is linked with OpenMP: one thread per ngspice session (parallelism is across processes);
# more threads also make results differ in the 7th digit from run to run
export OMP_NUM_THREADS := 1
PYPKGS := klayout==0.30.12 numpy scipy PyYAML pytest pytest-xdist

.PHONY: all venv tools cells check array bench test clean report

# the main job: build and sign off every cell, the sizing loop's Pareto sets,
# the views (LEF, CDL), the Liberty files and the Verilog views, then the abutment array and the blocks
all: venv tools cells check size views char verilog array report

# re-made when the Makefile (its package list) changes
$(VENV)/.done: Makefile
	@$(PYTHON) -c 'import sys; assert sys.version_info[:2] >= (3, 11), "need Python 3.11+"' \
	  || { echo "etchsizer: python3 is older than 3.11: install Python 3.11 or set PYTHON=" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet $(PYPKGS)
	touch $@

venv: $(VENV)/.done

# The EDA tools and the kit are used where they lie; say clearly which one is missing.
tools:
	@for t in magic netgen klayout ngspice iverilog vvp openroad sta; do \
	  command -v $$t >/dev/null || { echo "etchsizer: tool '$$t' not found on PATH: install it or add its folder to PATH" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/$(PDK)/libs.tech" || { echo "etchsizer: kit $(PDK_ROOT)/$(PDK) not found: set PDK_ROOT" >&2; exit 1; }
	@test -e /usr/local/lib/libngspice.so || ldconfig -p | grep -q libngspice || { echo "etchsizer: libngspice not found: install ngspice's shared library" >&2; exit 1; }
	@echo "tools: magic netgen klayout ngspice(+libngspice) iverilog and $(PDK_ROOT)/$(PDK) found"

cells: venv
	$(PY) -m etchsizer build

check: venv tools
	$(PY) -m etchsizer check -j $(NPROC)

# issue 6: the abutment array, then the three blocks through ORFS with their sign-off (the two shifters
# also simulated with parasitics in ngspice at tt and ss), then reports/shifter.md
array: venv tools
	$(PY) -m etchsizer array
	$(PY) -m etchsizer block allcells --threads $(NPROC)
	$(PY) -m etchsizer block shifter_d3l --threads 2 --spice tt,ss & p1=$$!; \
	$(PY) -m etchsizer block shifter_dom --threads 2 --spice tt,ss & p2=$$!; \
	wait $$p1 && wait $$p2
	$(PY) -m etchsizer shifter-report

# issue 39: the shifter's static twin (RTL, ORFS's own synthesis) on our platform, on sky130hs and on sky130hs
# restricted to our static cells' functions, each signed off (Magic DRC, netgen LVS, gate level, STA at tt and,
# ours only, ss: ORFS's sky130hs has no ss Liberty) and simulated at transistor level (energy per operation; ours
# at tt and ss, one ngspice process per corner). One block after the other (ORFS threads 2). Then
# reports/shifter.md (it needs `make array`'s two arrays).
.PHONY: twin
twin: venv tools
	$(PY) -m etchsizer block shifter_static --platform ours --threads 2 --spice tt,ss
	$(PY) -m etchsizer block shifter_static --platform hs --threads 2 --spice tt
	$(PY) -m etchsizer block shifter_static --platform hs_menu --threads 2 --spice tt
	$(PY) -m etchsizer shifter-report

# issue 7: reports/library.md (every cell beside the kit's nearest cell on the same bench, the paper's
# ratios, the CI stage times of the last `make test`: run it after `make test` to include them)
# REPORT_BEFORE: the commit whose committed figures stand beside this run's (9836b23: before issue 15's redraw)
REPORT_BEFORE ?= 9836b23
report: venv tools
	$(PY) -m etchsizer report -j $(NPROC) $(if $(REPORT_BEFORE),--before $(REPORT_BEFORE))

# the CI cost model of the last `make test` (etchsizer/report/cost.py), then the per-cell sign-off bench
bench: venv tools
	$(PY) -m etchsizer cost
	$(PY) -m etchsizer bench -j $(NPROC)

# two workers: the place-and-route blocks (mostly one thread: ORFS stages, Magic, netgen) beside every other
# stage (tests/conftest.py: FLOW_STAGES), so that the blocks' single-thread stretches do not leave a core idle;
# each worker writes only build/test-<worker>/ (conftest.py), the controller build/reports/ci_stages.json.
# A skipped or xfailed test fails the run.
# The one list of unmet figures is printed after the stage summary, whatever pytest's verdict.
test: venv tools
	@rc=0; $(PY) -m pytest -q -n 2 --dist loadgroup --durations=20 tests || rc=$$?; \
	echo; echo "== the unmet list (etchsizer/data/unmet.yaml) =="; \
	$(PY) -m etchsizer unmet || rc=$$?; exit $$rc

# the release gate: tags vVERSION only when the tree is clean and the unmet list is empty
.PHONY: unmet release
unmet: venv
	$(PY) -m etchsizer unmet --check

release: venv
	@test -n "$(VERSION)" || { echo "etchsizer: release needs VERSION=X.Y.Z: run make release VERSION=1.2.3" >&2; exit 2; }
	$(PY) -m etchsizer release $(VERSION)

clean:
	rm -rf build

# Characterization (issue 5): NLDM tables of every cell at tt and ss -> views/etchsizer__<corner>.lib
.PHONY: char bench-char
char: venv tools
	$(PY) -m etchsizer char -j $(NPROC)

bench-char: venv tools
	$(PY) -m etchsizer char -j $(NPROC) --views build/char/views --bench

# views/: the cell LEF, the SITE tech LEF addendum and the CDL, regenerated from the cells (committed).
.PHONY: views verilog datasheets
views: venv
	$(PY) -m etchsizer views
	$(PY) -m etchsizer verilog

# views/etchsizer.v (models + specify delays from the committed Liberty) and views/etchsizer_stub.v
verilog: venv
	$(PY) -m etchsizer verilog

# build/datasheets/<cell>.md with the layout and delay-versus-load PNGs (uses build/reports when present)
datasheets: venv
	$(PY) -m etchsizer datasheets

# Sizing loop (issue 4): every dynamic cell against its extracted layout; Pareto sets in reports/pareto.
# `make size-apply` also writes each cell's chosen point into cells/<cell>/params.yaml.
.PHONY: size size-apply bench-size
# the committed Pareto sets (reports/pareto/<cell>_ss.json): every dynamic cell at ss, where sign-off's
# evaluation-delay limit (and qmux_d3lin's five-row wave) bind, 60 candidates, seed 1
SIZE_BUDGET ?= 60
SIZE_CORNER ?= ss
PARETO_DIR ?= reports/pareto
size: venv tools
	$(PY) -m etchsizer size --corner $(SIZE_CORNER) --budget $(SIZE_BUDGET) --out $(PARETO_DIR) -j $(NPROC)

size-apply: venv tools
	$(PY) -m etchsizer size --corner $(SIZE_CORNER) --budget $(SIZE_BUDGET) --out $(PARETO_DIR) --apply -j $(NPROC)

bench-size: venv tools
	$(PY) -m etchsizer bench-size --candidates 10 --all-budget 10 -j $(NPROC)

# Damage campaign (issue 7): every planted fault must be caught, every undamaged copy must pass;
# writes build/reports/damage.md and damage.json.
.PHONY: damage
DAMAGE_JOBS ?= 3
damage: venv tools
	$(PY) -m etchsizer damage -j $(DAMAGE_JOBS)

# Blocks (issue 6): `allcells` through ORFS ($FLOW_HOME) on our platform generated under build/block/,
# then Magic DRC (full), netgen LVS and OpenSTA; prints each stage's time.
.PHONY: block
BLOCK ?= allcells
block: venv tools
	$(PY) -m etchsizer block $(BLOCK)
