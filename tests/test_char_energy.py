"""Internal power by a converged window (issue 12).

The characterizer integrates each edge's supply charge until the outputs are within 0.05 % of their rail and
the supply current has settled to the post-edge state's DC current, and subtracts that DC current. Proof of
convergence: with every window doubled, no energy entry moves by more than 1 %, or 0.2 fJ (the spec of the
issue), on es_inv_1 at tt and ss, es_nand2_1 at ss (a stack with a slow inner node) and es_mux2_1 at tt (the
slowest inner-node tails of the library; docs/decisions.md has the other corners, measured once). The recipe before
issue 12 (1.5 x the 1 % settling, the current at the window's end as the baseline) fails the same comparison
on es_inv_1 and es_buf_2 at ss (where it was found).

The product has no window or recipe switch: the doubled windows and the old recipe are deliberate test bugs,
patches (tests/patches/energy_window_doubled.patch, energy_old_recipe.patch) applied to copies of the package
that run in subprocesses (tests/planted.py); the product itself runs the same way from the checkout.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

import planted

REL, ABS_FJ = 0.01, 0.2
NEW = [("es_inv_1", "tt"), ("es_inv_1", "ss"), ("es_nand2_1", "ss"), ("es_mux2_1", "tt")]
OLD = [("es_inv_1", "ss"), ("es_buf_2", "ss")]
DOUBLED = "energy_window_doubled.patch"
OLD_RECIPE = "energy_old_recipe.patch"
# each variant: the patches applied to its copy of the package, in order (none: the checkout's own package)
VARIANTS = {"product": (), "doubled": (DOUBLED,), "old": (OLD_RECIPE,), "old_doubled": (OLD_RECIPE, DOUBLED)}


def energies(cell: str, corner: str, wd: str) -> dict:
    """Energy tables {arc key: pJ table} of one characterization (run in a subprocess by planted.call)."""
    from etchsizer.char import engine, specs
    spec = specs.library_spec(cell, corner, Path(wd) / "vl")
    r = engine.characterize(spec, corner, Path(wd) / "run")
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
    from etchsizer.tools import nproc
    wd = tmp_path_factory.mktemp("energy")
    for c in sorted({c for c, _ in NEW + OLD}):   # extract once, before the parallel jobs read the netlists
        specs.extracted_netlist(c)
    # a patch that no longer applies fails here, before any simulation
    copies = {v: planted.patched_copy(wd / f"pkg_{v}", *p) if p else planted.ROOT for v, p in VARIANTS.items()}
    jobs = [(c, k, v) for c, k in NEW for v in ("product", "doubled")] + \
           [(c, k, v) for c, k in OLD for v in ("old", "old_doubled")]
    # each job is a subprocess with one ngspice session (the same processes as a pool of fresh ones)
    with ThreadPoolExecutor(max_workers=min(8, nproc())) as ex:
        futs = {j: ex.submit(planted.call, copies[j[2]], energies, j[0], j[1], str(wd / "_".join(j))) for j in jobs}
        return {j: f.result() for j, f in futs.items()}


@pytest.mark.parametrize("cell,corner", NEW)
def test_doubled_window_moves_no_entry(runs, cell, corner):
    a, b = runs[(cell, corner, "product")], runs[(cell, corner, "doubled")]
    assert set(a) == set(b) and a
    assert a != b, "the doubled copy gave the product's tables to the last digit: the patch changed nothing"
    assert moved(a, b) == []


@pytest.mark.parametrize("cell,corner", OLD)
def test_old_window_does_not_converge(runs, cell, corner):
    a, b = runs[(cell, corner, "old")], runs[(cell, corner, "old_doubled")]
    assert set(a) == set(b) and a
    assert moved(a, b), "the old recipe converged: this planted case no longer shows the fault"
