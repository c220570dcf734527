"""python -m etchsizer build|check|array-check|bench ...  (thin: the library does the work)."""
from __future__ import annotations

import argparse
import json
import os
import sys
import time

from .errors import EtchError


def _names(args) -> list[str]:
    from . import library
    names = args.cells or library.names()
    for n in names:
        library.info(n)
    return names


def cmd_build(args) -> int:
    from . import check
    names = _names(args)
    t0 = time.perf_counter()
    for i, n in enumerate(names, 1):
        r = check.build(n)
        print(f"[{i}/{len(names)}] {n}: {r['sites']} sites, {r['area_um2']} um2 -> {r['gds']} ({r['seconds']:.2f} s)")
    print(f"built {len(names)} cells in {time.perf_counter() - t0:.1f} s")
    return 0


def cmd_check(args) -> int:
    from . import check
    names = _names(args)
    rs = check.check_all(names, jobs=args.jobs, sims=not args.no_sim, verbose=True)
    print(check.table(rs))
    bad = [r["cell"] for r in rs if not r["passed"]]
    if bad:
        print(f"FAILED: {' '.join(bad)} (see build/reports/<cell>.json)")
    return 1 if bad else 0


def cmd_array(args) -> int:
    from . import signoff_array
    r = signoff_array.check_abutment(_names(args))
    print(json.dumps({k: v for k, v in r.items() if k != "by_rule"}, indent=1))
    return 0 if r["passed"] else 1


def cmd_bench(args) -> int:
    from . import benchmark
    benchmark.run(_names(args), jobs=args.jobs)
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="etchsizer", description="sky130A dynamic-gate cell library: build, sign off, size")
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, fn, hlp in (("build", cmd_build, "draw every cell's GDS under build/cells"),
                          ("check", cmd_check, "sign off cells: DRC, relaxed check, LVS, extracted simulation"),
                          ("array", cmd_array, "DRC of the abutment array of all cells"),
                          ("bench", cmd_bench, "print per-stage timing figures")):
        p = sub.add_parser(name, help=hlp)
        p.add_argument("cells", nargs="*", help="cell names (default: all)")
        p.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help="parallel cells (default nproc)")
        p.add_argument("--no-sim", action="store_true", help="skip the ngspice stages (check only)")
        p.set_defaults(fn=fn)
    args = ap.parse_args(argv)
    try:
        return args.fn(args)
    except EtchError as e:
        print(f"etchsizer: error: {e}", file=sys.stderr)
        return 2
