"""Internal power by a converged window (issue 12).

The characterizer integrates each edge's supply charge until the outputs are within 0.05 % of their rail and
the supply current has settled to the post-edge state's DC current, and subtracts that DC current. Proof of
convergence: with every window doubled, no energy entry moves by more than 1 %, or 0.2 fJ (the spec of the
issue), on es_inv_1 at tt and ss, es_nand2_1 at ss (a stack with a slow inner node) and es_mux2_1 at tt (the
slowest inner-node tails of the library; docs/decisions.md has the other corners, measured once). The recipe before
issue 12 (1.5 x the 1 % settling, the current at the window's end as the baseline) fails the same comparison
on es_inv_1 and es_buf_2 at ss (where it was found).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from etchsizer.parallel import fresh_process_pool
from etchsizer.tools import nproc

REL, ABS_FJ = 0.01, 0.2
NEW = [("es_inv_1", "tt"), ("es_inv_1", "ss"), ("es_nand2_1", "ss"), ("es_mux2_1", "tt")]
OLD = [("es_inv_1", "ss"), ("es_buf_2", "ss")]


def _energies(cell: str, corner: str, scale: float, recipe: str, wd: str) -> dict:
    from etchsizer.char import engine, specs
    spec = specs.library_spec(cell, corner, Path(wd) / "vl")
    r = engine.characterize(spec, corner, Path(wd) / "run", window_scale=scale, recipe=recipe)
    return {a["key"]: a["energy"] for a in r["arcs"]}


def moved(a: dict, b: dict) -> list[str]:
    """Entries that differ by more than 1 % and more than 0.2 fJ (energies in pJ)."""
    out = []
    for k in a:
        x, y = np.array(a[k]) * 1e3, np.array(b[k]) * 1e3
        d = np.abs(x - y)
        for i, j in zip(*np.nonzero((d > ABS_FJ) & (d > REL * np.abs(y)))):
            out.append(f"{k}[{i},{j}]: {x[i, j]:.3f} -> {y[i, j]:.3f} fJ")
    return out


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    from etchsizer.char import specs
    wd = tmp_path_factory.mktemp("energy")
    for c in sorted({c for c, _ in NEW + OLD}):   # extract once, before the parallel jobs read the netlists
        specs.extracted_netlist(c)
    jobs = [(c, k, s, "converged") for c, k in NEW for s in (1.0, 2.0)] + \
           [(c, k, s, "old") for c, k in OLD for s in (1.0, 2.0)]
    with fresh_process_pool(min(8, nproc())) as ex:
        futs = {j: ex.submit(_energies, *j, str(wd / "_".join(map(str, j)))) for j in jobs}
        return {j: f.result() for j, f in futs.items()}


@pytest.mark.parametrize("cell,corner", NEW)
def test_doubled_window_moves_no_entry(runs, cell, corner):
    a, b = runs[(cell, corner, 1.0, "converged")], runs[(cell, corner, 2.0, "converged")]
    assert set(a) == set(b) and a
    assert moved(a, b) == []


@pytest.mark.parametrize("cell,corner", OLD)
def test_old_window_does_not_converge(runs, cell, corner):
    a, b = runs[(cell, corner, 1.0, "old")], runs[(cell, corner, 2.0, "old")]
    assert moved(a, b), "the old recipe converged: this planted case no longer shows the fault"
