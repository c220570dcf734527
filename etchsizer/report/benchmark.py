"""`make bench`: per-cell stage seconds and whole-library wall time at nproc and at 2 processes.

Figures are measured in this run and printed; nothing is asserted about them.
"""
from __future__ import annotations

import os
import time

from ..signoff import check
from ..tools import nproc

STAGES = ["build", "magic_drc", "klayout_drc", "relaxed", "extract", "lvs", "sim_tt", "sim_ss"]


def run(names: list[str], jobs: int | None = None) -> dict:
    jobs = jobs or nproc() or 1
    walls = {}
    results = None
    for j in sorted({jobs, 2}, reverse=True):
        t0 = time.perf_counter()
        rs = check.check_all(names, jobs=j, out=open(os.devnull, "w"))
        walls[j] = time.perf_counter() - t0
        if results is None:
            results = rs
    print("| cell | " + " | ".join(STAGES) + " | total |")
    print("|---" * (len(STAGES) + 2) + "|")
    for r in results:
        cells = [f"{r['stages'].get(s, {}).get('seconds', float('nan')):.2f}" for s in STAGES]
        print(f"| {r['cell']} | " + " | ".join(cells) + f" | {r['seconds']:.2f} |")
    print("(seconds per stage; build = draw both GDS files; magic_drc / klayout_drc = the cell's share of the one "
          "batch run over all contexts; extract = LVS + C + RC netlists; "
          "sim_* = one ngspice session per corner including its model load)")
    for j, w in walls.items():
        print(f"library of {len(names)} cells at {j} processes: {w:.1f} s wall, "
              f"{len(names) / w * 60:.1f} cells per minute")
    walls["kit_xor"] = kit_xor(names)
    return {"walls": walls}


def kit_xor(names: list[str]) -> float:
    """Print the kit XOR's wall time (tests/test_views.py checks its verdict only); return it."""
    from ..signoff import xor
    t0 = time.perf_counter()
    x = xor.run(names)
    wall = time.perf_counter() - t0
    print(f"kit XOR of {len(names)} cells against {x['kit_cells']} kit cells ({x['xors']} XORs, "
          f"{'pass' if x['passed'] else 'FAIL'}): {wall:.1f} s wall, of which kit load {x['seconds_kit_load']:.1f} s")
    return wall
