"""Window convergence of the internal-energy tables: characterize cells at a corner with every energy window
as it is and doubled, and print per cell how many entries moved by more than 1 % and 0.2 fJ, and the largest
move. The doubled windows are a deliberate test bug, tests/patches/energy_window_doubled.patch, applied to a
copy of the package (tests/planted.py); the product has no window switch. One subprocess per (cell, window):
the checkout's package, and the patched copy.

    python scripts/energy_doubling.py CORNER CELL [CELL ...]
"""
from __future__ import annotations

import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

PROJECT = Path(__file__).resolve().parent.parent
REL, ABS_FJ = 0.01, 0.2


def energies(cell: str, corner: str, wd: str) -> dict:
    """One characterization's energy tables (run by tests/planted.py in a subprocess: the checkout or a copy)."""
    from etchsizer.char import engine, specs
    spec = specs.library_spec(cell, corner, Path(wd) / "vl")
    r = engine.characterize(spec, corner, Path(wd) / "run")
    return {"energy": {a["key"]: a["energy"] for a in r["arcs"]}, "unconverged": len(r["unconverged"])}


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    corner, cells = argv[0], argv[1:]
    sys.path[:0] = [str(PROJECT), str(PROJECT / "tests")]
    import planted
    from etchsizer.char import specs
    from etchsizer.tools import nproc
    for c in cells:
        specs.extracted_netlist(c)
    wd = Path(tempfile.mkdtemp(prefix="etchsizer-doubling-"))
    pkg = {1.0: planted.ROOT, 2.0: planted.patched_copy(wd / "pkg_doubled", "energy_window_doubled.patch")}
    jobs = [(c, s) for c in cells for s in (1.0, 2.0)]
    with ThreadPoolExecutor(min(len(jobs), nproc())) as ex:
        futs = {j: ex.submit(planted.call, pkg[j[1]], energies, j[0], corner, str(wd / f"{j[0]}_{j[1]}")) for j in jobs}
        res = {j: f.result() for j, f in futs.items()}
    for c in cells:
        a, b = res[(c, 1.0)], res[(c, 2.0)]
        n, worst, wrel = 0, 0.0, 0.0
        for k in a["energy"]:
            x, y = np.array(a["energy"][k]) * 1e3, np.array(b["energy"][k]) * 1e3
            d = np.abs(x - y)
            bad = (d > ABS_FJ) & (d > REL * np.abs(y))
            n += int(bad.sum())
            if bad.any():
                wrel = max(wrel, float((d[bad] / np.abs(y[bad])).max()))
            worst = max(worst, float(d.max()))
        print(f"{c} {corner}: {n} entries moved by more than 1 % and 0.2 fJ (largest move {worst:.3f} fJ"
              + (f", {100 * wrel:.2f} % of its entry" if n else "") + f"); {a['unconverged']} entries reported "
              "unconverged")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
