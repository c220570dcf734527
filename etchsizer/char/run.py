"""Characterize many (cell, corner) pairs in parallel, one process (one ngspice session) each,
and write the library's Liberty files.

Every task runs in a fresh "spawn" process (max_tasks_per_child=1): the process builds the
CellSpec, loads the models once, sweeps with alterparam + reset and returns a dict.  Up to
`jobs` (default nproc) tasks run at once; the longest (most arcs) start first.
"""
from __future__ import annotations

import json
import os
import sys
import time
from concurrent.futures import as_completed
from pathlib import Path

from ..errors import EtchError
from ..parallel import fresh_process_pool
from ..tools import BUILD, PROJECT
from . import liberty
from ..tools import nproc

CORNERS = ("tt", "ss")
VIEWS = PROJECT / "views"


def _init_worker():
    # libngspice is linked with OpenMP: one thread per session, the parallelism is across processes
    os.environ["OMP_NUM_THREADS"] = "1"


def _task(kind: str, name: str, corner: str, workdir: str) -> dict:
    from . import engine, specs
    t0 = time.perf_counter()
    wd = Path(workdir)
    if kind == "lib":
        spec = specs.library_spec(name, corner, wd / "vl")
    elif kind == "kit":
        spec = specs.kit_spec(name, corner, wd / "kit")
    elif kind.startswith("kit:"):   # kit cell from another netlist (kind = "kit:<path>")
        spec = specs.kit_spec(name, corner, wd / "kit", netlist=Path(kind[4:]))
    else:  # a pickled CellSpec path
        import pickle
        spec = pickle.loads(Path(kind).read_bytes())
    t_spec = time.perf_counter() - t0
    import tempfile
    with tempfile.TemporaryDirectory(prefix=f"etchsizer-char-{name}-{corner}-") as rd:
        r = engine.characterize(spec, corner, Path(rd))
    r["stats"]["spec_s"] = t_spec
    r["stats"]["process_s"] = time.perf_counter() - t0
    return r


def _work_guess(task: tuple[str, str, str]) -> tuple:
    kind, name, corner = task
    dynamic, n_in = False, 0
    if kind == "lib":
        try:
            from ..cells.ports import model_ports
            from ..cells import library
            ci = library.info(name)
            dynamic = ci.record.dynamic
            n_in = len(model_ports(ci.verilog, name)[0])
        except Exception:       # a guess only: the worker reports the real problem
            pass
    return (not kind.startswith("kit"), not dynamic, -n_in, corner != "ss", name, corner)


def run_tasks(tasks: list[tuple[str, str, str]], jobs: int | None = None, out=sys.stdout,
              workdir: Path | None = None) -> list[dict]:
    """tasks: (kind 'lib' | 'kit' | 'kit:<netlist>', cell, corner).  Returns the result dicts in task order."""
    jobs = max(1, min(jobs or nproc() or 1, len(tasks)))
    workdir = Path(workdir or BUILD / "char")
    # a 'lib' task reads its cell's extraction (build/cells/<cell>/extract): extract the missing ones here,
    # once each, before the pool; the tasks of one cell at two corners would otherwise both extract it into
    # the same folder at once
    from . import specs
    for name in dict.fromkeys(n for kind, n, _ in tasks if kind == "lib"):
        specs.extracted_netlist(name)
    results: dict[int, dict] = {}
    t0 = time.perf_counter()
    # the arc count is known only in the worker: longest first by a guess (kit cells, then dynamic cells,
    # then more inputs, then the slow corner), so that the longest task does not start last
    order = sorted(range(len(tasks)), key=lambda k: _work_guess(tasks[k]))
    os.environ["OMP_NUM_THREADS"] = "1"   # before the workers start: OpenMP reads it when libngspice loads
    with fresh_process_pool(jobs, initializer=_init_worker) as ex:
        futs = {ex.submit(_task, *tasks[k], str(workdir / tasks[k][1] / tasks[k][2] / str(k))): k for k in order}
        for n, f in enumerate(as_completed(futs), 1):
            k = futs[f]
            try:
                r = f.result()
            except EtchError:
                raise
            results[k] = r
            if out is not None:
                s = r["stats"]
                print(f"[{n}/{len(tasks)}] {r['cell']} {r['corner']}: {len(r['arcs'])} arcs, {s['sims']} sims "
                      f"(load {s['load_s']:.1f} s, sims {s['sim_s']:.1f} s, process {s['process_s']:.1f} s; "
                      f"elapsed {time.perf_counter() - t0:.1f} s)", file=out, flush=True)
    return [results[k] for k in range(len(tasks))]


def characterize_library(names: list[str] | None = None, corners=CORNERS, jobs: int | None = None,
                         views: Path | None = None, out=sys.stdout) -> dict:
    """Characterize the library's cells at `corners` and write views/etchsizer__<corner>.lib."""
    from ..cells import library
    names = names or library.liberty_names()
    for n in names:
        library.info(n)
    from . import specs
    for n in names:          # extract missing netlists before the timed sweep (run_tasks would, inside it)
        specs.extracted_netlist(n)
    t0 = time.perf_counter()
    tasks = [("lib", n, c) for c in corners for n in names]
    res = run_tasks(tasks, jobs, out)
    wall = time.perf_counter() - t0
    views = Path(views or VIEWS)
    files = {}
    for c in corners:
        rc = [r for r in res if r["corner"] == c]
        comment = ("characterized by etchsizer.char from the extracted netlists build/cells/<cell>/extract/"
                   "<cell>.rc.spice (.pex.spice without devices); no date line: the file is a function of the "
                   "netlists, the kit models and the engine")
        files[c] = liberty.write(rc, c, views / liberty.lib_filename(c), comment=comment)
        dump = BUILD / "char" / f"results_{c}.json"
        dump.parent.mkdir(parents=True, exist_ok=True)
        dump.write_text(json.dumps(rc, indent=0, default=str))
    sims = sum(r["stats"]["sims"] for r in res)
    return {"files": files, "results": res, "wall_s": wall, "sims": sims, "sims_per_s": sims / wall,
            "tasks": len(tasks), "jobs": min(jobs or nproc() or 1, len(tasks))}
