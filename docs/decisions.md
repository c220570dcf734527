# Decisions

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
