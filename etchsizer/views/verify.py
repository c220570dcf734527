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


def _lvs_batch(args: tuple[int, dict[str, str], str]) -> dict[str, dict]:
    i, gds, cdl_path = args
    return klayout_lvs.lvs_batch({n: Path(g) for n, g in gds.items()}, Path(cdl_path), BUILD / "klayout_lvs" / f"batch{i}")


def klayout_lvs_all(names: list[str], cdl_path: Path, jobs: int | None = None,
                    gds: dict[str, Path] | None = None, batches: int | None = None) -> list[dict]:
    """The kit's KLayout LVS on every cell (building the GDS unless given): the cells in batches
    (klayout_lvs.plan: those with devices apart from the device-less ones, split further up to ``batches``,
    by default ``jobs``), one deck run each, at most ``jobs`` at once, each batch in build/klayout_lvs/batch<i>/."""
    gds = gds or {n: check.build(n)["gds"] for n in names}
    jobs = max(1, jobs or nproc() or 1)
    plan = klayout_lvs.plan(names, Path(cdl_path), batches or jobs)
    with fresh_process_pool(min(jobs, len(plan))) as ex:
        res = {}
        for r in ex.map(_lvs_batch, [(i, {n: str(gds[n]) for n in b}, str(cdl_path)) for i, b in enumerate(plan)]):
            res.update(r)
    return [{"cell": n, "match": res[n]["match"], "verdict": res[n]["verdict"], "seconds": res[n]["seconds"]}
            for n in names]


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
