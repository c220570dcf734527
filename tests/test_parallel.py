"""Parallel drivers give every task a fresh process (issue 27: `make all` on fewer processes than cells).

- no ProcessPoolExecutor is made in the package but etchsizer.parallel.fresh_process_pool (a planted plain
  pool in a copy of a source is flagged by the same scan);
- the fresh pool runs three tasks on two processes, each loading the sky130 models in its own session; a plain
  pool of two processes (the old sizing driver) hands the third task a worker whose session has loaded them
  already, and the task fails with the sizing loop's message;
- the smoke run of the main job's sizing stage: `make size` on every dynamic cell with NPROC=2 and a budget of
  one candidate, into a folder of the test's own (the committed Pareto files are not touched).
"""
from __future__ import annotations

import json
import multiprocessing as mp
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from etchsizer.cells import library
from etchsizer import parallel
from etchsizer.errors import EtchError

PROJECT = Path(__file__).resolve().parent.parent
POOL = re.compile(r"\bProcessPoolExecutor\s*\(")


def plain_pools(text: str) -> list[int]:
    """Line numbers of process pools made directly (not through etchsizer.parallel)."""
    return [k for k, l in enumerate(text.splitlines(), 1) if POOL.search(l) and not l.lstrip().startswith("#")]


def test_every_driver_uses_the_fresh_pool():
    found = {}
    for f in sorted((PROJECT / "etchsizer").rglob("*.py")):
        if f.name == "parallel.py":
            continue
        lines = plain_pools(f.read_text())
        if lines:
            found[str(f.relative_to(PROJECT))] = lines
    assert found == {}, f"process pools made outside etchsizer/parallel.py: {found}"
    # the scan sees the old sizing driver's pool (planted in a copy of its text)
    old = ('    with ProcessPoolExecutor(max_workers=jobs, mp_context=mp.get_context("spawn")) as ex:\n'
           '        return list(ex.map(_job, args))\n')
    assert plain_pools(old) == [1]
    # and the drivers that hold a session do use it
    for mod in ("sizing/size.py", "signoff/check.py", "qa/damage.py", "char/run.py", "sim/dynamic.py", "sim/bench.py",
                "views/verify.py"):
        assert "fresh_process_pool(" in (PROJECT / "etchsizer" / mod).read_text(), mod


def _load_models(rundir: str) -> dict:
    """A task that holds a session: load the sky130 models once, as the Sizer does."""
    from etchsizer.sim import session
    from etchsizer.tools import spice_models
    ng = session.get_session(Path(rundir) / str(os.getpid()))
    if ng.model_loads:
        raise EtchError("this process already loaded the models: run one Sizer per process")
    ng.load(["* one model load", f".lib {spice_models()} tt", "R1 a 0 1k", "V1 a 0 1"])
    return {"pid": os.getpid(), "model_loads": ng.model_loads}


def test_fresh_pool_gives_each_task_its_own_session(tmp_path):
    with parallel.fresh_process_pool(2) as ex:
        res = list(ex.map(_load_models, [str(tmp_path)] * 3))
    assert [r["model_loads"] for r in res] == [1, 1, 1]
    assert len({r["pid"] for r in res}) == 3
    # planted: the old driver's pool (two reused spawn processes) fails the third task
    with ProcessPoolExecutor(max_workers=2, mp_context=mp.get_context("spawn")) as ex:
        futs = [ex.submit(_load_models, str(tmp_path / "old")) for _ in range(3)]
        errs = [f.exception() for f in futs]
    msgs = [str(e) for e in errs if e is not None]
    assert msgs and set(msgs) == {"this process already loaded the models: run one Sizer per process"}, errs


def test_make_size_on_two_processes(tmp_path):
    """The main job's sizing stage as `make all` runs it, on two processes: seven cells, a fresh process each;
    one candidate each, and at tt instead of the Makefile's ss (at ss each cell's calibration extracts and
    simulates its RC netlist too, which this smoke run of the pool does not need)."""
    cells = library.names(dynamic=True)
    assert len(cells) > 2
    r = subprocess.run(["make", "-s", "size", "NPROC=2", "SIZE_BUDGET=1", "SIZE_CORNER=tt", f"PARETO_DIR={tmp_path}"],
                       cwd=PROJECT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    assert f"sized {len(cells)} cells" in r.stdout
    for c in cells:
        d = json.loads((tmp_path / f"{c}_tt.json").read_text())
        assert d["model_loads"] == 1 and d["evaluated"] == 1, (c, d)
