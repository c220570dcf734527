"""The CI cost model (issue 32): per stage of `make test`, its wall and CPU seconds, the CPU seconds per cell
(or per block, or per run for a stage whose work does not grow with the library), and a projection of the
two-core wall time at a larger library.

The CPU seconds of a stage are measured by tests/conftest.py around each test phase in the worker that ran it:
the worker's own CPU time plus that of its reaped child processes (Magic, netgen, KLayout, ORFS, the process
pools), so they count the work whatever the number of cores it ran on. The projection scales each stage's CPU
seconds by how its work grows (``SCALE``), adds them and divides by the cores, then by the utilization (the
share of the cores' time that held work): this run's own utilization when it ran on the projected number of
cores, else the projection is printed with the utilization 1 as a bound below, and says so.

``python -m etchsizer bench --cost`` prints the same model from the last run's build/reports/ci_stages.json.
"""
from __future__ import annotations

import json
from pathlib import Path

from ..errors import EtchError

# how each stage's work grows with the library: "cells" (every cell: sign-off, Liberty, views, allcells),
# "dynamic" (every dynamic cell: margin benches, dynamic arcs, the keeper damages; projected at the library's
# present share of dynamic cells), "fixed" (a set of cases that does not grow with the library)
SCALE = {
    "test_rules": "fixed", "test_signoff": "fixed", "test_cells": "cells", "test_sim": "fixed",
    "test_dynamic": "dynamic", "test_size": "fixed", "test_char": "cells", "test_char_dynamic": "dynamic",
    "test_views": "cells", "test_verilog": "cells", "test_datasheet": "cells", "test_damage": "dynamic",
    "test_ci_summary": "fixed", "test_report": "fixed", "test_unmet": "fixed", "test_extraction": "fixed",
    "test_char_energy": "fixed", "test_repeat": "fixed", "test_tools": "fixed", "test_parallel": "fixed",
    "test_block": "cells", "test_shifter": "fixed", "test_runfolders": "fixed", "test_registry": "cells",
    "test_newfamily": "fixed", "test_planted": "fixed", "test_routed": "fixed",
    "test_lvt": "fixed",
    "test_twin": "fixed",
}
TARGET_CELLS = 100
TARGET_CORES = 2


def _units(kind: str, cells: int, dynamic: int) -> int:
    return {"cells": cells, "dynamic": dynamic, "fixed": 1}[kind]


def model(stages: list[dict], cells: int, dynamic: int, wall_s: float, cores: int,
          target_cells: int = TARGET_CELLS, target_cores: int = TARGET_CORES) -> dict:
    """The cost model of one run. ``stages``: [{stage, seconds, cpu_s}], ``cells`` / ``dynamic``: the library's
    cells and dynamic cells in that run, ``wall_s`` and ``cores``: the run's wall time and usable cores.
    Refuses a stage without its CPU seconds, or a stage it does not know how to scale."""
    if cells <= 0 or dynamic < 0 or dynamic > cells:
        raise EtchError(f"cost model: {cells} cells with {dynamic} dynamic: give the library's counts")
    if not (wall_s and cores):            # the run's own figures, never zero (a division below)
        raise EtchError(f"cost model: wall {wall_s} s on {cores} cores: give the run's own figures")
    rows, cpu_now, cpu_then = [], 0.0, 0.0
    grow = target_cells / cells            # cells and dynamic cells grow alike (the same share of dynamic cells)
    for s in stages:
        name = s.get("stage")
        if name not in SCALE:
            raise EtchError(f"cost model: stage {name!r} has no scale: add it to etchsizer/report/cost.py SCALE")
        if s.get("cpu_s") is None:
            raise EtchError(f"cost model: stage {name} has no CPU seconds (a run before the cost model, or a "
                            "worker that did not report them): rerun `make test`")
        kind = SCALE[name]
        units = _units(kind, cells, dynamic)
        if units == 0:
            raise EtchError(f"cost model: stage {name} scales with {kind} cells, and the library has none")
        cpu = float(s["cpu_s"])
        then = cpu * (grow if kind != "fixed" else 1.0)
        cpu_now += cpu
        cpu_then += then
        rows.append({"stage": name, "scale": kind, "seconds": round(float(s.get("seconds", 0.0)), 1),
                     "cpu_s": round(cpu, 1), "units": units, "cpu_per_unit_s": round(cpu / units, 2),
                     "cpu_at_target_s": round(then, 1)})
    util = cpu_now / (wall_s * cores)
    measured_util = cores == target_cores
    u = min(util, 1.0) if measured_util else 1.0
    return {"rows": rows, "cells": cells, "dynamic": dynamic, "cores": cores, "wall_s": round(wall_s, 1),
            "cpu_s": round(cpu_now, 1), "utilization": round(util, 3),
            "target_cells": target_cells, "target_cores": target_cores,
            "cpu_at_target_s": round(cpu_then, 1),
            "now_at_target_cores_min": round(cpu_now / target_cores / u / 60, 1),
            "projected_min": round(cpu_then / target_cores / u / 60, 1),
            "utilization_measured": measured_util}


def lines(m: dict) -> list[str]:
    out = ["cost model (CPU seconds of each stage's tests and fixtures, child processes included):"]
    for r in m["rows"]:
        unit = {"cells": "cell", "dynamic": "dynamic cell", "fixed": "run"}[r["scale"]]
        out.append(f"  {r['stage']:20s} {r['cpu_s']:9.1f} cpu-s {r['seconds']:8.1f} s wall  "
                   f"{r['cpu_per_unit_s']:8.2f} cpu-s per {unit} (x{r['units']})  "
                   f"-> {r['cpu_at_target_s']:9.1f} cpu-s at {m['target_cells']} cells")
    how = (f"at this run's utilization {m['utilization']:.2f} on {m['cores']} cores" if m["utilization_measured"]
           else f"a bound below: utilization 1 assumed (this run: {m['utilization']:.2f} on {m['cores']} cores, "
                f"not {m['target_cores']})")
    out.append(f"cost model: {m['cpu_s']:.0f} cpu-s for {m['cells']} cells ({m['dynamic']} dynamic) in "
               f"{m['wall_s']:.0f} s wall on {m['cores']} cores")
    out.append(f"cost model: projected {m['target_cores']}-core wall: {m['now_at_target_cores_min']:.1f} min at "
               f"{m['cells']} cells, {m['projected_min']:.1f} min at {m['target_cells']} cells ({how})")
    return out


def library_counts() -> tuple[int, int]:
    from ..cells import library
    names = library.names()
    return len(names), len(library.names(dynamic=True))


def from_file(path: Path) -> dict:
    """The model of the run recorded in a ci_stages.json (tests/conftest.py writes it)."""
    p = Path(path)
    if not p.is_file():
        raise EtchError(f"{p} does not exist: run `make test` first (it records each stage's seconds)")
    try:
        d = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise EtchError(f"{p} is not valid JSON ({e}): rerun `make test`") from None
    for k in ("stages", "wall_s", "nproc", "cells", "dynamic"):
        if k not in d:
            raise EtchError(f"{p} has no '{k}' (written before the cost model): rerun `make test`")
    return model(d["stages"], d["cells"], d["dynamic"], d["wall_s"], d["nproc"])
