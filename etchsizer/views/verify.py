"""Checks of the views against the layouts: LEF vs layout pins, the kit's KLayout LVS on every cell
against the CDL, and the kit-XOR check. ``python -m etchsizer views --check`` runs them all.
"""
from __future__ import annotations

import os
import time
from pathlib import Path

from ..signoff import check, xor
from ..cells import library
from ..signoff import klayout_lvs
from ..tools import BUILD
from . import VIEWS_DIR, cdl, lef, lefcheck
from ..parallel import fresh_process_pool
from ..tools import nproc


def _lvs_one(args: tuple[str, str, str]) -> dict:
    name, gds, cdl_path = args
    r = klayout_lvs.lvs(Path(gds), name, Path(cdl_path), BUILD / "cells" / name / "klayout_lvs")
    return {"cell": name, "match": r["match"], "verdict": r["verdict"], "seconds": r["seconds"]}


def klayout_lvs_all(names: list[str], cdl_path: Path, jobs: int | None = None,
                    gds: dict[str, Path] | None = None) -> list[dict]:
    """The kit's KLayout LVS on every cell in parallel (building the GDS unless given)."""
    gds = gds or {n: check.build(n)["gds"] for n in names}
    jobs = max(1, min(jobs or nproc() or 1, len(names)))
    with fresh_process_pool(jobs) as ex:
        return list(ex.map(_lvs_one, [(n, gds[n], str(cdl_path)) for n in names]))


def verify(names: list[str] | None = None, views_dir: Path | None = None, jobs: int | None = None) -> dict:
    names = names or library.names()
    d = Path(views_dir or VIEWS_DIR)
    out: dict = {}
    t0 = time.perf_counter()
    gds = {n: Path(check.build(n)["gds"]) for n in names}
    probs = lefcheck.check_files(d / lef.LEF_NAME, gds)
    out["lef_vs_layout"] = {"passed": not probs, "problems": probs, "seconds": round(time.perf_counter() - t0, 2)}
    t0 = time.perf_counter()
    rows = klayout_lvs_all(names, d / cdl.CDL_NAME, jobs, gds)
    out["klayout_lvs"] = {"passed": all(r["match"] for r in rows), "cells": rows,
                          "seconds": round(time.perf_counter() - t0, 2)}
    out["kit_xor"] = xor.run(names)
    out["passed"] = all(v["passed"] for v in out.values())
    return out
