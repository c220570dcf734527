"""Issue 11: every pytest-xdist worker and every parallel job writes only its own run folder.

* a planted `pytest -n 2 --dist loadgroup` session (tests/cases/runfolders/two_workers.py: one test in the
  blocks' group, one in the main group, both building the same cell) under the write audit: each worker's
  etchsizer.tools.BUILD is <build>/test-<worker>, each writes only there, no path is written by two of them,
  and the controller alone writes <build>/reports/ci_stages.json;
* the write audit (etchsizer.qa.runaudit) itself: a planted driver whose two jobs write one file and run a tool
  in one folder is flagged on both counts; the same driver with a folder per job is not;
* real parallel drivers under the audit, each from an empty build folder, on two processes and with more
  tasks than processes (issue 27): check.check_all (three cells), char.run.run_tasks (one cell at two corners,
  whose two tasks used to sign the cell off into one folder at once, and a second cell), views.verify.
  klayout_lvs_all (three cells in three batches, one KLayout LVS run each), sim.dynamic.dynamic_signoff (one dynamic cell: six sessions),
  size.size_many (one cell three times: the old pool failed the third), damage.run (the campaign, whose
  driver used to empty the jobs' folders): every task passes and no path is written by two jobs;
(`make array`'s two shifter blocks started at once were audited once by hand, docs/decisions.md: each writes
only its build/block/<design>/; not repeated here, since it routes both shifters a second time.)
"""
from __future__ import annotations

import json
import os
import sys
import tempfile
from pathlib import Path

import pytest

from etchsizer.qa import runaudit

HERE = Path(__file__).parent
PROJECT = HERE.parent
CASES = HERE / "cases" / "runfolders"
DRIVER = "driver thread MainThread"


def _env(build: Path) -> dict:
    """A run of its own: its build folder, none of this worker's xdist variables."""
    env = {k: v for k, v in os.environ.items() if not k.startswith(("PYTEST_XDIST", "PYTEST_CURRENT_TEST"))}
    env.pop("PYTEST_ADDOPTS", None)
    env["ETCHSIZER_BUILD"] = str(build)
    return env


def _under(p: str, folder: Path) -> bool:
    return Path(p).is_relative_to(folder)


def test_each_worker_writes_only_its_own_build_folder(tmp_path):
    build = tmp_path / "build"
    a = runaudit.audit([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-n", "2", "--dist",
                        "loadgroup", str(CASES / "two_workers.py"), "--rootdir", str(PROJECT)],
                       roots=[tmp_path], env=_env(build), cwd=PROJECT)
    assert a.returncode == 0, a.stdout + a.stderr
    recs = {}
    for tag in ("blocks", "main"):
        found = sorted(build.rglob(f"{tag}.json"))
        assert len(found) == 1, found
        recs[tag] = json.loads(found[0].read_text())
    workers = {r["worker"] for r in recs.values()}
    assert len(workers) == 2 and None not in workers, recs       # the two groups ran on two workers
    for tag, r in recs.items():
        own = build / f"test-{r['worker']}"
        assert Path(r["build"]) == own, (tag, r)
        mine = a.written_by(f"process {r['pid']}")
        assert (own / "cells" / "es_inv_1" / "es_inv_1.gds").as_posix() in mine, (tag, mine)
        assert [p for p in mine if not _under(p, own)] == [], tag
    assert a.problems() == []
    # the CI summary: once, by the controller (the audited run's driver), where the library report reads it
    ci = build / "reports" / "ci_stages.json"
    assert {p: js for p, js in a.files.items() if p.endswith("ci_stages.json")} == {str(ci): {DRIVER}}
    assert json.loads(ci.read_text())["passed"] == 2


def test_audit_flags_two_jobs_writing_one_path(tmp_path):
    runs = {}
    for mode in ("apart", "shared"):
        root = tmp_path / mode
        root.mkdir()
        a = runaudit.audit([sys.executable, str(CASES / "toy_driver.py"), str(root), mode], roots=[root],
                           cwd=root)
        assert a.returncode == 0, a.stderr
        runs[mode] = (root, a)
    root, a = runs["apart"]
    assert a.problems() == []
    jobs = {next(iter(a.files[str(root / f"job{k}" / "out.txt")])) for k in (0, 1)}
    assert len(jobs) == 2 and DRIVER not in jobs
    assert a.files[str(root / "summary.txt")] == {DRIVER}
    assert str(root / "scratch0" / "x.txt") in a.files     # rmtree's unlinks, at their own path
    assert {str(root / f"job{k}" / "tool") for k in (0, 1)} <= set(a.folders)
    root, a = runs["shared"]
    bad = a.shared()
    assert len(bad) == 2, bad
    assert bad[0].startswith(f"{root / 'shared' / 'out.txt'}: written by process ")
    assert bad[1].startswith(f"{root / 'shared' / 'tool'}/: working folder of process ")


def test_audit_errors_fail_the_audit(tmp_path, capsys):
    """What the audit cannot record is an audit error that fails it, never dropped: a path the hook cannot
    resolve (planted: a remove relative to a folder descriptor that is not open), and a log line that is
    not a record (planted in a copy of a log folder)."""
    root = tmp_path / "err"
    root.mkdir()
    cmd = [sys.executable, "-c", "import os\ntry:\n    os.remove('x', dir_fd=987654)\nexcept OSError:\n    pass\n"
                                 f"open({str(root / 'ok.txt')!r}, 'w').write('ok')\n"]
    a = runaudit.audit(cmd, roots=[root], cwd=root)
    assert a.returncode == 0, a.stderr
    assert a.shared() == [] and str(root / "ok.txt") in a.files       # the run itself was audited
    assert len(a.errors) == 1 and "os.remove" in a.errors[0] and "987654" in a.errors[0], a.errors
    assert a.problems() == [f"audit error: {a.errors[0]}"]
    assert runaudit.main(["--root", str(root), "--", *cmd]) == 1
    assert "runaudit: ERROR: " in capsys.readouterr().out
    # a garbled log line
    logs = tmp_path / "logs"
    logs.mkdir()
    (logs / "1.jsonl").write_text(json.dumps({"pid": 1, "ancestors": [], "start": True}) + "\n"
                                  + json.dumps({"pid": 1, "thread": "MainThread", "file": str(root / "a")}) + "\n"
                                  + '{"pid": 1, "file": "/trunc\n')
    errors: list[str] = []
    files, _, _, _ = runaudit.read_logs(logs, [root], errors)
    assert files == {str(root / "a"): {"driver thread MainThread"}}
    assert len(errors) == 1 and errors[0].startswith("1.jsonl line 3 is not an audit record"), errors


# every driver runs more tasks than processes (issue 27): a pool that reused a worker would hand a task a
# process whose ngspice session has loaded the models already (the sizing driver failed so on two processes)
DRIVERS = {
    "check_all": """
from etchsizer.signoff import check
rs = check.check_all(['es_inv_1', 'es_buf_1', 'es_nand2_1'], jobs=2)
assert all(r['passed'] for r in rs), [r['cell'] for r in rs if not r['passed']]
""",
    # one cell at two corners: both tasks read its extraction, which is not there yet
    "char_run_tasks": """
from etchsizer import tools
from etchsizer.char import run
rs = run.run_tasks([('lib', 'es_inv_1', 'tt'), ('lib', 'es_inv_1', 'ss'), ('lib', 'es_buf_1', 'tt')], jobs=2,
                   out=None, workdir=tools.BUILD / 'char')
assert [(r['cell'], r['corner']) for r in rs] == [('es_inv_1', 'tt'), ('es_inv_1', 'ss'), ('es_buf_1', 'tt')]
assert all(r['arcs'] for r in rs)
""",
    "klayout_lvs_all": """
from etchsizer.views import VIEWS_DIR, cdl, verify
from etchsizer.signoff import klayout_lvs
cells = ['es_inv_1', 'es_buf_1', 'es_nand2_1']
assert len(klayout_lvs.plan(cells, VIEWS_DIR / cdl.CDL_NAME, 3)) == 3     # three batches (deck runs), two at once
rs = verify.klayout_lvs_all(cells, VIEWS_DIR / cdl.CDL_NAME, jobs=2, batches=3)
assert all(r['match'] for r in rs), rs
""",
    # a dynamic cell's sign-off sessions (one per corner and keeper sweep), two at a time
    "dynamic_signoff": """
from pathlib import Path
from etchsizer import tools
from etchsizer.cells import library
from etchsizer.cells.ports import subckt_ports
from etchsizer.signoff import check
from etchsizer.sim import dynamic
n = 'es_and2_d3l_1'
rep = check.check_cell(n, sims=False)
ports = subckt_ports(library.info(n).schematic, n)
r = dynamic.dynamic_signoff(Path(rep['stages']['extract']['rc']), n, ports, tools.BUILD / 'dyn', jobs=2)
assert r['passed'], r['failures']
""",
    # two sizing runs of one cell (as tests/test_size.py's reproducibility check runs them)
    "size_many": """
from etchsizer.sizing import size
rs = size.size_many(['es_and2_d3l_1', 'es_and2_d3l_1', 'es_and2_d3l_1'], 'tt', budget=2, seed=3, jobs=2)
assert [len(r['points']) for r in rs] == [2, 2, 2] and all(r['model_loads'] == 1 for r in rs), rs
""",
    # the damage campaign's driver (it used to empty each job's folder itself before the job started), on a
    # fixed set of damages that runs every kind of job it has (context DRC, two cuts, LVS, LVS with the logic
    # bench, schematic LVS, LEF check, extraction, re-simulation, regeneration); the whole campaign runs in
    # tests/test_damage.py
    "damage": """
from etchsizer.qa import damage
only = ['drc_below', 'one_of_two', 'only_contact', 'swap:es_qmux_d3lci_1', 'port_swap:es_nand2_1',
        'lef_pin_moved', 'lib_halved']
s = damage.run(jobs=2, only=only)
assert s['passed'], (s['not_caught'], s['undamaged_failing'], s['errors'])
kinds = {k[0] for d in damage.plan() if d['id'] in only for c in d['checks'] for k in c[3:5]}
every = {k[0] for d in damage.plan() for c in d['checks'] for k in c[3:5]}
assert kinds == every, every - kinds
""",
}


@pytest.mark.parametrize("driver", list(DRIVERS))
def test_parallel_driver_jobs_write_apart(driver, tmp_path):
    build = tmp_path / "build"
    a = runaudit.audit([sys.executable, "-c", DRIVERS[driver]], roots=[build, Path(tempfile.gettempdir())],
                       env=_env(build), cwd=PROJECT)
    assert a.returncode == 0, a.stderr[-3000:]
    # the audit saw the jobs write: at least two pool processes wrote under the build folder
    writers = {j for p, js in a.files.items() if _under(p, build) for j in js}
    assert len(writers - {DRIVER}) >= 2, writers
    assert a.problems() == []
