"""Window convergence of the internal-energy tables: characterize cells at a corner with every energy window
as it is and doubled, and print per cell how many entries moved by more than 1 % and 0.2 fJ, and the largest
move. One fresh process per (cell, window).

    python scripts/energy_doubling.py CORNER CELL [CELL ...]
"""
from __future__ import annotations

import sys
import tempfile
from pathlib import Path

import numpy as np

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT))

from etchsizer.parallel import fresh_process_pool  # noqa: E402
from etchsizer.tools import nproc  # noqa: E402

REL, ABS_FJ = 0.01, 0.2


def energies(cell: str, corner: str, scale: float, wd: str) -> dict:
    from etchsizer.char import engine, specs
    spec = specs.library_spec(cell, corner, Path(wd) / "vl")
    r = engine.characterize(spec, corner, Path(wd) / "run", window_scale=scale)
    return {"energy": {a["key"]: a["energy"] for a in r["arcs"]}, "unconverged": len(r["unconverged"])}


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    corner, cells = argv[0], argv[1:]
    from etchsizer.char import specs
    for c in cells:
        specs.extracted_netlist(c)
    wd = Path(tempfile.mkdtemp(prefix="etchsizer-doubling-"))
    jobs = [(c, s) for c in cells for s in (1.0, 2.0)]
    with fresh_process_pool(min(len(jobs), nproc())) as ex:
        futs = {j: ex.submit(energies, j[0], corner, j[1], str(wd / f"{j[0]}_{j[1]}")) for j in jobs}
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
