"""CI summary: one line per stage (a test module is a stage of the sign-off) with its test counts and
its wall time (set-up, call and tear-down of its tests, fixtures included), then `N passed, N failed`.
The same lines go to <build>/reports/ci_stages.json for the library report (etchsizer.tools.ci_stages_path),
written by the controller only: with -n, every worker has a build folder of its own (../conftest.py).

No test may be skipped: a run with a skipped, xfailed or xpassed test fails (exit status 1)."""
from __future__ import annotations

import json
import time
from pathlib import Path

STAGES = {  # module -> what it signs off (issue 7's CI stages)
    "test_rules": "rule table and PCells",
    "test_signoff": "sign-off wrappers (Magic, KLayout, netgen) on planted cases",
    "test_cells": "cells: DRC, relaxed rules, LVS, extracted sim, abutment array",
    "test_sim": "ngspice session and benches",
    "test_dynamic": "dynamic benches and margin tests",
    "test_size": "sizing loop",
    "test_char": "Liberty characterization, re-simulation, OpenSTA",
    "test_char_dynamic": "dynamic-cell Liberty arcs",
    "test_views": "views: LEF, CDL, KLayout LVS, kit XOR, regeneration compare",
    "test_verilog": "Verilog models and specify",
    "test_datasheet": "datasheets",
    "test_damage": "damage campaign",
    "test_ci_summary": "CI summary (planted failure), no skipped test",
    "test_report": "library report and kit reference (pure parts)",
    "test_unmet": "the unmet list and the release gate",
    "test_extraction": "RC extraction: each capacitance counted once",
    "test_char_energy": "internal power: the energy window converges",
    "test_planted": "planted bugs: patches applied to copies of the package",
    "test_repeat": "repeatable runs: one thread, a fixed seed, no wall-clock verdict",
    "test_tools": "the tools and kit check",
    "test_parallel": "parallel drivers: a fresh process per task, make size on two processes",
    "test_block": "blocks: allcells through ORFS, DRC, LVS, STA",
    "test_shifter": "shifters (D3L, domino): mapping, gate level, ORFS, DRC, LVS, STA",
    "test_runfolders": "run folders: one per xdist worker, parallel jobs write apart",
    "test_registry": "family records, typed parameters, package shape",
    "test_newfamily": "a new family from a folder of its own: build, check, char, views, allcells",
    "test_routed": "the mux beside its kit cell at the routed shifters' worst load (planted files)",
    "test_lvt": "lvt N devices: lvtn rules, the lvtn band and its refusal, Vt in schematics and LVS, lvt variants",
    "test_twin": "the shifter's static twin: RTL against golden, hs menu, idle power refuses a negative",
}

# `make test` runs two pytest-xdist workers (--dist loadgroup): the place-and-route blocks (ORFS, Magic and
# netgen on whole blocks, mostly one thread) in one, every other stage in the other, each in file order
# (test_char reads the extractions of test_cells). Each module stays whole on one worker, so its module
# fixtures run once. Without -n the groups are ignored and everything runs in file order.
# test_runfolders (its inner pytest sessions and audited parallel drivers, two processes at a time) goes with
# the blocks: that worker ends long before the other; so does test_newfamily (a family from a folder of its own).
# Measured balance (issue 32's cost model, 8 cores, b440586): the main worker's stages took 1,100 s and the
# flow worker's 645 s, so the KLayout LVS and views (test_views), the energy-window convergence
# (test_char_energy: it extracts its three cells itself) and the sign-off wrappers' planted cases (test_signoff),
# none of which reads what test_cells built, run beside the blocks.
FLOW_STAGES = ("test_block", "test_shifter", "test_runfolders", "test_parallel", "test_newfamily", "test_views",
               "test_char_energy", "test_signoff")


def pytest_collection_modifyitems(config, items):
    import pytest
    for item in items:
        item.add_marker(pytest.mark.xdist_group("flow" if _stage(item.nodeid) in FLOW_STAGES else "main"))


_stats: dict[str, dict] = {}
_t0 = time.perf_counter()


def _cpu_seconds() -> float:
    """This process's CPU seconds plus those of its reaped children (the tools and process pools a test ran)."""
    import resource
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


_cpu_mark = [0.0]


def pytest_runtest_logstart(nodeid, location):
    _cpu_mark[0] = _cpu_seconds()


import pytest as _pytest  # noqa: E402


_listed: dict[str, str] | None = None


def _listed_tests() -> dict[str, str]:
    """{node id: unmet row id}: the tests the unmet list names as failing because of a listed miss
    (etchsizer/data/unmet.yaml, or $ETCHSIZER_UNMET_FILE for the planted runs of tests/test_ci_summary.py)."""
    global _listed
    if _listed is None:
        import os
        from etchsizer.qa import unmet
        _listed = unmet.listed_tests(os.environ.get("ETCHSIZER_UNMET_FILE") or unmet.UNMET_FILE)
    return _listed


@_pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """Each phase's report (set-up, call, tear-down) carries the CPU seconds spent since the last one in the
    worker that ran it (fixtures included): the cost model's input (etchsizer/report/cost.py).
    A test the unmet list names (a row's ``tests``): failing in its call, it is reported as a listed miss (not a
    failure; the summary lists it with its row and first line); passing, it fails, since its row says it fails."""
    outcome = yield
    rep = outcome.get_result()
    now = _cpu_seconds()
    rep.user_properties.append(("cpu_s", now - _cpu_mark[0]))
    _cpu_mark[0] = now
    row = _listed_tests().get(item.nodeid)
    if row is None or rep.when != "call":
        return
    if rep.failed:
        first = str(rep.longrepr).strip().splitlines()
        msg = next((l for l in first if l.startswith("E ")), first[-1] if first else "")
        rep.user_properties.append(("listed_miss", f"{row}: {msg.strip()[:200]}"))
        rep.sections.append(("listed miss", str(rep.longrepr)))
        rep.outcome, rep.longrepr = "passed", None
    elif rep.passed:
        rep.outcome = "failed"
        rep.longrepr = (f"{item.nodeid} passes, but unmet row {row} lists it as failing: take it off the row's "
                        "tests (and the row off the list if nothing of it is unmet)")


def _stage(nodeid: str) -> str:
    return Path(nodeid.split("::")[0]).stem


_top: set[str] = set()      # stages that are test modules of tests/ itself (the cost model's)


def _note_top(nodeid: str) -> None:
    path = Path(nodeid.split("::")[0])
    if path.parent.name in ("tests", "") and (Path(__file__).parent / path.name).is_file():
        _top.add(path.stem)


def pytest_runtest_logreport(report):
    s = _stats.setdefault(_stage(report.nodeid), {"passed": 0, "failed": 0, "skipped": 0, "seconds": 0.0,
                                                   "cpu_s": 0.0})
    s["seconds"] += report.duration
    s["cpu_s"] += sum(v for k, v in getattr(report, "user_properties", []) if k == "cpu_s")
    _note_top(report.nodeid)
    for k, v in getattr(report, "user_properties", []):
        if k == "listed_miss":
            _misses.append(f"{report.nodeid} ({v})")
    # a test counts once: by its call, or by a set-up / tear-down that failed or skipped it
    if report.when == "call" or report.outcome != "passed":
        s[report.outcome] += 1


_misses: list[str] = []     # listed misses: failing tests named by an unmet row (they do not fail the run)
NOT_RUN = ("skipped", "xfailed", "xpassed")   # outcomes that are not a pass: the run fails on any of them
_not_run: dict[str, int] = {}


def _is_worker(config) -> bool:
    return hasattr(config, "workerinput")    # set by pytest-xdist in its workers only


def pytest_sessionfinish(session, exitstatus):
    """Fail the run (status 1) when a test was skipped, xfailed or xpassed (the controller's counts, which
    hold every worker's reports); a run that already failed keeps its status."""
    if _is_worker(session.config):
        return
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    if tr is None:
        return
    _not_run.clear()
    _not_run.update({k: len(tr.stats.get(k, [])) for k in NOT_RUN if tr.stats.get(k)})
    if _not_run and session.exitstatus == 0:
        session.exitstatus = 1
    if not _cost_model() and session.exitstatus == 0:
        session.exitstatus = 1


_cost: dict = {}


def _cost_model() -> bool:
    """The cost model of this run's stages of tests/ (etchsizer/report/cost.py) into _cost; False when it cannot
    be made (a stage of tests/ without a scale, no CPU seconds): said in the summary, and the run fails. A run
    of planted cases only (tests/cases/) has none, and says so."""
    _cost.clear()
    rows = [dict(stage=m, seconds=s["seconds"], cpu_s=s["cpu_s"]) for m, s in _stats.items() if m in _top]
    if not rows:
        _cost["lines"] = ["cost model: not made (this run holds no test module of tests/)"]
        return True
    import os
    from etchsizer.errors import EtchError
    from etchsizer.report import cost
    try:
        cells, dynamic = cost.library_counts()
        _cost["counts"] = {"cells": cells, "dynamic": dynamic}
        _cost["lines"] = cost.lines(cost.model(rows, cells, dynamic, time.perf_counter() - _t0,
                                               len(os.sched_getaffinity(0))))
        return True
    except EtchError as e:
        _cost["lines"] = [f"cost model: FAILED: {e}"]
        return False


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    if _is_worker(tr.config):
        return      # the controller writes the summary and ci_stages.json once, from every worker's reports
    if _stats:
        _stage_summary(tr)
    if _misses:
        tr.write_line(f"listed misses ({len(_misses)}: failing tests named by the unmet list, not counted as failures):")
        for m in _misses:
            tr.write_line(f"  {m}", yellow=True)
    if _not_run:
        tr.write_line("etchsizer: run FAILED: " + ", ".join(f"{n} {k}" for k, n in _not_run.items())
                      + ": no test may be skipped or xfailed (parametrize a test only where it applies)", red=True)


def _stage_summary(tr) -> None:
    tr.section("etchsizer CI stages")
    rows = []
    for mod, s in _stats.items():
        label = STAGES.get(mod, mod)
        tr.write_line(f"{mod:20s} {label:62s} {s['passed']:4d} passed {s['failed']:3d} failed "
                      f"{s['skipped']:3d} skipped {s['seconds']:8.1f} s")
        rows.append(dict(stage=mod, what=label, **{k: round(v, 1) if isinstance(v, float) else v for k, v in s.items()}))
    n_pass = sum(s["passed"] for s in _stats.values())
    n_fail = sum(s["failed"] for s in _stats.values())
    wall = time.perf_counter() - _t0
    import os
    cores = len(os.sched_getaffinity(0))
    tr.write_line(f"machine: {cores} cores usable (nproc), {os.cpu_count()} on the host; {wall:.0f} s wall")
    import subprocess
    head = subprocess.run(["git", "-C", str(Path(__file__).resolve().parent), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(Path(__file__).resolve().parent), "status", "--porcelain", "-uno"],
                           capture_output=True, text=True)
    commit = (head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")) if head.returncode == 0 else None
    record = {"stages": rows, "passed": n_pass, "failed": n_fail, "wall_s": round(wall, 1), "nproc": cores,
              "commit": commit, "listed_misses": list(_misses)}
    record.update(_cost.get("counts", {}))
    for line in _cost.get("lines", []):
        tr.write_line(line, red=line.startswith("cost model: FAILED"))
    tr.write_line(f"{n_pass} passed, {n_fail} failed")
    from etchsizer.tools import ci_stages_path
    out = ci_stages_path()
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(record, indent=1) + "\n")
    except OSError:
        pass
