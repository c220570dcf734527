"""python -m etchsizer build|check|array-check|bench ...  (thin: the library does the work)."""
from __future__ import annotations

import argparse
import json
import os
import sys
import time

from .errors import EtchError
from .tools import nproc


def _names(args) -> list[str]:
    from .cells import library
    names = args.cells or library.names()
    for n in names:
        library.info(n)
    return names


def cmd_build(args) -> int:
    from .signoff import check
    names = _names(args)
    t0 = time.perf_counter()
    for i, n in enumerate(names, 1):
        r = check.build(n)
        print(f"[{i}/{len(names)}] {n}: {r['sites']} sites, {r['area_um2']} um2 -> {r['gds']} ({r['seconds']:.2f} s)")
    print(f"built {len(names)} cells in {time.perf_counter() - t0:.1f} s")
    return 0


def cmd_check(args) -> int:
    from .signoff import check
    names = _names(args)
    rs = check.check_all(names, jobs=args.jobs, sims=not args.no_sim, verbose=True)
    print(check.table(rs))
    bad = [r["cell"] for r in rs if not r["passed"]]
    if bad:
        print(f"FAILED: {' '.join(bad)} (see build/reports/<cell>.json)")
    return 1 if bad else 0


def cmd_array(args) -> int:
    from .signoff import abutment
    r = abutment.check_abutment(_names(args))
    print(json.dumps({k: v for k, v in r.items() if k != "by_rule"}, indent=1))
    return 0 if r["passed"] else 1


def cmd_bench(args) -> int:
    from .report import benchmark
    benchmark.run(_names(args), jobs=args.jobs)
    return 0


def cmd_cost(args) -> int:
    """Print the CI cost model of the last `make test` (build/reports/ci_stages.json, or --file)."""
    from pathlib import Path
    from .report import cost
    from .tools import ci_stages_path
    f = Path(args.file) if args.file else ci_stages_path()
    for line in cost.lines(cost.from_file(f)):
        print(line)
    print(f"(from {f})")
    return 0


def cmd_char(args) -> int:
    """Characterize cells at the corners and write views/etchsizer__<corner>.lib (or --views DIR)."""
    from pathlib import Path
    from .char import run
    from .cells import library
    names = args.cells or library.liberty_names()
    views = Path(args.views) if args.views else None
    t0 = time.perf_counter()
    r = run.characterize_library(names, corners=tuple(args.corners.split(",")), jobs=args.jobs, views=views)
    wall = time.perf_counter() - t0
    for c, f in r["files"].items():
        print(f"{c}: {f}")
    if args.bench:
        print(f"bench-char: {len(names)} cells x {len(r['files'])} corners = {r['tasks']} (cell, corner) sessions "
              f"on {r['jobs']} processes: {r['sims']} simulations in {r['wall_s']:.1f} s sweep wall "
              f"= {r['sims_per_s']:.1f} sims/s; {wall:.1f} s wall in all")
    return 0


def cmd_views(args) -> int:
    from . import views
    from .views import digest
    out = views.write_all()
    out["digest"] = digest.write_all()
    for k, p in out.items():
        print(f"{k}: {p}")
    if not args.check:
        return 0
    from .views import verify
    r = verify.verify(jobs=args.jobs)
    lv = r["lef_vs_layout"]
    print(f"LEF vs layout: {'pass' if lv['passed'] else 'FAIL'} ({lv['seconds']} s)")
    for p in lv["problems"]:
        print(f"    {p}")
    kl = r["klayout_lvs"]
    print(f"KLayout LVS (kit deck): {'pass' if kl['passed'] else 'FAIL'} ({kl['seconds']} s)")
    for row in kl["cells"]:
        print(f"    {row['cell']}: {row['verdict']} ({row['seconds']} s)")
    x = r["kit_xor"]
    print(f"kit XOR: {'pass' if x['passed'] else 'FAIL'} ({x['kit_cells']} kit cells, {x['xors']} XORs, {x['seconds']} s)")
    for row in x["cells"]:
        if row["equal_to"]:
            print(f"    {row['cell']} equals {row['equal_to']}")
    return 0 if r["passed"] else 1


def cmd_size(args) -> int:
    """Size dynamic cells against their extracted layout; write <out>/<cell>_<corner>.json (default build/pareto)."""
    from .cells import library
    from .sizing import size
    names = args.cells or library.names(drafts=True, dynamic=True)
    for n in names:
        library.info(n)
    t0 = time.perf_counter()
    res = size.size_many(names, args.corner, args.budget, args.seed, jobs=args.jobs, fixed=tuple(args.fixed))
    for r in res:
        rep = size.write_report(r, args.out)
        ch = next((p for p in r["points"] if p["index"] == r["chosen"]), None)
        line = (f"{r['cell']} {r['corner']}: {len(r['points'])} candidates, {len(r['pareto'])} on the Pareto set, "
                f"model loads {r['model_loads']}, {r['wall_s']:.0f} s -> {rep}")
        if ch:
            line += (f"; chosen #{ch['index']}: delay {ch['delay_ps']} ps, precharge {ch['precharge_ps']} ps, "
                     f"energy {ch['energy_fj']} fJ, area {ch['area_um2']} um2")
        print(line)
        if args.apply and ch:
            print(f"    sizes written to {size.apply_chosen(r)}")
    print(f"sized {len(names)} cells in {time.perf_counter() - t0:.0f} s")
    return 0


def cmd_bench_size(args) -> int:
    from .sizing import size
    size.bench(args.cells[0] if args.cells else "es_qmux_d3lin_1", candidates=args.candidates,
               jobs=args.jobs, all_budget=args.all_budget)
    return 0


def cmd_verilog(args) -> int:
    """Write views/etchsizer.v (models + specify from the Liberty) and views/etchsizer_stub.v."""
    from pathlib import Path
    from .views import verilog
    out = verilog.write_all(Path(args.out) if args.out else None, args.cells or None,
                            Path(args.views) if args.views else None)
    for k, p in out.items():
        print(f"{k}: {p}")
    return 0


def cmd_datasheets(args) -> int:
    """Write build/datasheets/<cell>.md, <cell>.png (layout) and <cell>_delay.png per cell."""
    from pathlib import Path
    from .views import datasheet
    names = _names(args)
    for n in names:
        r = datasheet.write(n, Path(args.out) if args.out else None)
        print(f"{n}: {r['md']}")
    return 0


def cmd_damage(args) -> int:
    """Issue 7's damage campaign: build/reports/damage.md and damage.json; 1 if a damage escapes."""
    from .qa import damage
    r = damage.run(jobs=args.jobs, only=args.damages or None)
    print(damage.table(r))
    print(f"damage campaign: {len(r['rows'])} damages, {len(r['rows']) - len(r['not_caught'])} caught, "
          f"{r['wall_s']} s wall on {r['jobs']} processes -> build/reports/damage.md, damage.json")
    for what, ids in (("NOT CAUGHT", r["not_caught"]), ("UNDAMAGED COPY FAILS", r["undamaged_failing"]),
                      ("ERROR", list(r["errors"]))):
        if ids:
            print(f"{what}: {', '.join(ids)}")
    return 0 if r["passed"] else 1


def cmd_block(args) -> int:
    """Issue 6: a block through ORFS on our platform, then Magic DRC, netgen LVS and OpenSTA."""
    from .block import flow
    corners = [c for c in (args.spice or "").split(",") if c]
    if args.design == "shifter_static":
        from .block import twin
        return 0 if twin.passed(twin.run(args.platform, threads=args.threads, spice_corners=corners)) else 1
    if args.platform != "ours":
        raise EtchError(f"--platform {args.platform}: only shifter_static runs on a platform other than ours")
    r = flow.run(args.design, threads=args.threads, trial=args.trial, spice_corners=corners)
    ok = r["drc_count"] == 0 and r["lvs_match"] and (r["gate"] is None or r["gate"]["passed"])
    ok = ok and all(x["passed"] for x in (r["spice"] or {}).values())
    return 0 if ok else 1


def cmd_shifter_report(args) -> int:
    """Issue 6: reports/shifter.md from the two routed shifters' build/block/<design>/report.json."""
    from .block import report
    p = report.write()
    print(f"wrote {p} and {p.with_suffix('.json')}")
    return 0


def cmd_report(args) -> int:
    """Issue 7: reports/library.md and .json (every number from this run)."""
    from .report import library as libreport, dynamic as reports
    print(f"wrote {reports.dynamic_md(before_rev=args.before)}")
    d = libreport.collect(jobs=args.jobs, before_rev=args.before)
    p = libreport.write(d)
    print(f"wrote {p} and {p.with_suffix('.json')} ({d['wall_s']} s)")
    return 0


def cmd_unmet(args) -> int:
    """Print the one list of unmet figures (etchsizer/data/unmet.yaml); --check also compares it with the
    committed files (exit 1 on a disagreement)."""
    from .qa import unmet
    rows = unmet.load(args.file) if args.file else unmet.load()
    print(unmet.table(rows))
    if args.check:
        bad = unmet.check_consistent(rows)
        for b in bad:
            print(f"unmet list: {b}", file=sys.stderr)
        return 1 if bad else 0
    return 0


def cmd_release(args) -> int:
    """Tag a release only when the tree is clean and the unmet list is empty."""
    from .qa import unmet
    try:
        print(unmet.release(args.version, unmet_file=args.unmet or unmet.UNMET_FILE, dry_run=args.dry_run))
    except EtchError:
        if args.unmet is None:
            print(unmet.table(unmet.load()))
        raise
    return 0


# commands that read no file of the process kit
NO_KIT = {"build", "unmet", "release", "verilog"}


class _Parser(argparse.ArgumentParser):
    """Bad arguments give one line naming the problem (and `-h` for the rest), exit 2."""

    def error(self, message: str):
        self.exit(2, f"{self.prog}: error: {message} (see `{self.prog} -h`)\n")


def count(text: str) -> int:
    """A count on the command line (candidates, jobs, threads): a whole number >= 1."""
    try:
        v = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number: give a count >= 1") from None
    if v < 1:
        raise argparse.ArgumentTypeError(f"{v}: give a count >= 1")
    return v


def count_or_none(text: str) -> int:
    """0 (none) or a count."""
    return 0 if text.strip() == "0" else count(text)


def main(argv: list[str] | None = None) -> int:
    ap = _Parser(prog="etchsizer", description="sky130A dynamic-gate cell library: build, sign off, size")
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, fn, hlp in (("build", cmd_build, "draw every cell's GDS under build/cells"),
                          ("check", cmd_check, "sign off cells: DRC, relaxed check, LVS, extracted simulation"),
                          ("array", cmd_array, "DRC of the abutment array of all cells"),
                          ("bench", cmd_bench, "print per-stage timing figures")):
        p = sub.add_parser(name, help=hlp)
        p.add_argument("cells", nargs="*", help="cell names (default: all)")
        p.add_argument("-j", "--jobs", type=count, default=nproc(), help="parallel cells (default nproc)")
        p.add_argument("--no-sim", action="store_true", help="skip the ngspice stages (check only)")
        p.set_defaults(fn=fn)
    p = sub.add_parser("cost", help="print the CI cost model of the last `make test` (seconds per cell, projection)")
    p.add_argument("--file", default=None, help="a ci_stages.json (default: build/reports/ci_stages.json)")
    p.set_defaults(fn=cmd_cost)
    p = sub.add_parser("size", help="size dynamic cells against their extracted layout (Pareto set)")
    p.add_argument("cells", nargs="*", help="cell names (default: every dynamic cell)")
    p.add_argument("--corner", default="tt", choices=["tt", "ss"], help="corner of the loop (default tt)")
    p.add_argument("--budget", type=count, default=40, help="candidates per cell (default 40)")
    p.add_argument("--seed", type=int, default=1, help="optimizer seed (default 1)")
    p.add_argument("--apply", action="store_true", help="write the chosen sizes into cells/<cell>/params.yaml")
    p.add_argument("--fixed", nargs="*", default=[], metavar="SIZE",
                   help="sizes kept at the cell's size file (e.g. w_keep l_keep)")
    p.add_argument("--out", default=None, help="folder of the Pareto files (default build/pareto; `make size` publishes to reports/pareto)")
    p.add_argument("-j", "--jobs", type=count, default=nproc(), help="cells in parallel (default nproc)")
    p.set_defaults(fn=cmd_size)
    p = sub.add_parser("bench-size", help="print the sizing loop's timing figures")
    p.add_argument("cells", nargs="*", help="the cell to time (default es_qmux_d3lin_1)")
    p.add_argument("--candidates", type=count, default=10)
    p.add_argument("--all-budget", type=count_or_none, default=0, help="also time a full sizing of every dynamic cell")
    p.add_argument("-j", "--jobs", type=count, default=nproc())
    p.set_defaults(fn=cmd_bench_size)
    p = sub.add_parser("char", help="characterize cells (NLDM) and write the Liberty views")
    p.add_argument("cells", nargs="*", help="cell names (default: all)")
    p.add_argument("-j", "--jobs", type=count, default=nproc(), help="parallel (cell, corner) sessions")
    p.add_argument("--corners", default="tt,ss", help="comma-separated corners (default tt,ss)")
    p.add_argument("--views", default=None, help="output folder (default views/)")
    p.add_argument("--bench", action="store_true", help="print simulations per second and wall time")
    p.set_defaults(fn=cmd_char)
    p = sub.add_parser("views", help="write views/ (cell LEF, SITE tech LEF, CDL); --check: verify them")
    p.add_argument("--check", action="store_true", help="also LEF vs layout, kit KLayout LVS, kit XOR")
    p.add_argument("-j", "--jobs", type=count, default=nproc(), help="parallel cells (default nproc)")
    p.set_defaults(fn=cmd_views)
    p = sub.add_parser("verilog", help="write views/etchsizer.v (specify from the Liberty) and views/etchsizer_stub.v")
    p.add_argument("cells", nargs="*", help="cell names (default: all)")
    p.add_argument("--out", default=None, help="output folder (default views/)")
    p.add_argument("--views", default=None, help="folder of the Liberty files read (default views/)")
    p.set_defaults(fn=cmd_verilog)
    p = sub.add_parser("datasheets", help="write build/datasheets/<cell>.md and its PNGs")
    p.add_argument("cells", nargs="*", help="cell names (default: all)")
    p.add_argument("--out", default=None, help="output folder (default build/datasheets)")
    p.set_defaults(fn=cmd_datasheets)
    p = sub.add_parser("damage", help="the damage campaign: plant each fault on a copy, check it is caught")
    p.add_argument("damages", nargs="*", help="damage ids (default: all), e.g. drc_below keeper:es_aog_d3l_1")
    p.add_argument("-j", "--jobs", type=count, default=min(3, nproc() or 1), help="parallel jobs (default 3)")
    p.set_defaults(fn=cmd_damage)
    p = sub.add_parser("report", help="write reports/library.md: every cell beside the kit's nearest, the paper, CI times")
    p.add_argument("-j", "--jobs", type=count, default=nproc(), help="parallel sessions (default nproc)")
    p.add_argument("--before", default=None, metavar="REV",
                   help="a commit whose committed figures go beside this run's (sites, delay, energy)")
    p.set_defaults(fn=cmd_report)
    p = sub.add_parser("block", help="place and route a block with ORFS on our platform and sign it off")
    p.add_argument("design", choices=["allcells", "shifter_d3l", "shifter_dom", "shifter_static"], help="the block")
    p.add_argument("--platform", choices=["ours", "hs", "hs_menu"], default="ours",
                   help="shifter_static (the RTL static twin): our platform, sky130hs, or sky130hs restricted to "
                        "the functions of our static cells (default ours)")
    p.add_argument("--threads", type=count, default=2, help="OpenROAD threads (default 2)")
    p.add_argument("--spice", default="", metavar="CORNERS",
                   help="shifters: also simulate the routed block with parasitics in ngspice (e.g. tt,ss)")
    p.add_argument("--trial", action="store_true",
                   help="layout trial: also place cells missing from the Liberty (no timing through them), "
                        "leave out cells with pins unreachable from met1")
    p.set_defaults(fn=cmd_block)
    p = sub.add_parser("shifter-report", help="write reports/shifter.md (the two shifters beside the paper)")
    p.set_defaults(fn=cmd_shifter_report)
    p = sub.add_parser("unmet", help="print the one list of unmet figures (etchsizer/data/unmet.yaml)")
    p.add_argument("--file", default=None, help="another list file (default etchsizer/data/unmet.yaml)")
    p.add_argument("--check", action="store_true", help="also compare the list with the committed files")
    p.set_defaults(fn=cmd_unmet)
    p = sub.add_parser("release", help="tag vVERSION when the tree is clean and the unmet list is empty")
    p.add_argument("version", help="X.Y.Z")
    p.add_argument("--dry-run", action="store_true", help="say what would be tagged, tag nothing")
    p.add_argument("--unmet", default=None, help="the list to judge (default etchsizer/data/unmet.yaml)")
    p.set_defaults(fn=cmd_release)
    args = ap.parse_args(argv)
    try:
        if args.cmd not in NO_KIT:
            from .tools import pdk_root
            pdk_root()   # a missing kit: one line naming it, before any stage starts
        return args.fn(args)
    except EtchError as e:
        print(f"etchsizer: error: {e}", file=sys.stderr)
        return 2
