"""Sign-off of every cell: build, DRC (Magic full, kit KLayout deck, our relaxed check) between taps,
extraction (LVS, C, RC), netgen LVS against the hand-written schematic, ngspice on the extracted
netlist at tt and ss against the Verilog model (iverilog), DC tests for tie, tap and fill cells.

``check_cell`` returns a dict and writes build/reports/<cell>.json, running its own Magic and KLayout DRC.
``check_all`` builds every cell in parallel (up to nproc processes), runs Magic DRC and the kit deck once
over all the contexts (signoff/batch.py), then each cell's other stages in parallel, with progress lines.
"""
from __future__ import annotations

import json
import os
import re
import sys
import time
from concurrent.futures import as_completed
from pathlib import Path

from . import arrays, rulecheck
from ..cells import library, schematic
from ..errors import EtchError
from ..parallel import fresh_process_pool
from . import batch, klayout_drc, magic, netgen
from ..sim import bench
from ..tech.template import HEIGHT, SITE
from ..tools import BUILD, nproc
from ..cells.ports import model_ports, reference_ports, subckt_ports

CORNERS = ("tt", "ss")
LEAK_LIMIT_NA = 1.0          # tap and fill: VPWR + VPB current with everything at rest
TIE_TOL = bench.TIE_TOL      # tie output within 5 % of its rail at the stated current


def cell_dir(name: str) -> Path:
    return BUILD / "cells" / name


def build(name: str) -> dict:
    """Write build/cells/<name>/<name>.gds (the cell) and ctx.gds (tap | cell | tap)."""
    t0 = time.perf_counter()
    wd = cell_dir(name)
    ly, c = library.build_cell(name)
    gds = library.write_gds(ly, c, wd / f"{name}.gds")
    width = arrays.width(c)
    cly, ctop = arrays.between_taps(name)
    ctx = library.write_gds(cly, ctop, wd / "ctx.gds")
    ok = Path(gds).is_file() and Path(ctx).is_file()      # the stage's verdict: both layouts were written
    return {"gds": str(gds), "ctx": str(ctx), "ctx_top": ctop.name, "width_um": width / 1000,
            "sites": width // SITE, "area_um2": round(width * HEIGHT / 1e6, 4), "passed": ok,
            "verdict": "cell and tap | cell | tap written" if ok else "a GDS file was not written",
            "seconds": round(time.perf_counter() - t0, 3)}


def lvs_no_devices(name: str, sch: Path, ext: dict, reference: list[str] | None = None) -> dict:
    """A cell without devices: the ports that the layout shorts must be exactly the ones the schematic
    ties (``* connect: A B`` lines), and the extraction must have no device. With ``reference`` the
    schematic's ``.subckt`` line must also list the reference port order."""
    order = netgen.port_order_problem(subckt_ports(sch, name), reference, name) if reference is not None else None
    want = set()
    for line in sch.read_text().splitlines():
        m = re.match(r"\*\s*connect:\s*(.+)", line)
        if m:
            want.add(tuple(sorted(m.group(1).split())))
    got = set(tuple(s) for s in ext["shorts"])
    ok = got == want and ext["devices"] == 0
    verdict = "Port connections match." if ok else f"Port connections differ: layout {sorted(got)}, schematic {sorted(want)}"
    problems = ([order] if order else []) + ([] if ok else [verdict])
    return {"match": not problems, "verdict": verdict, "problems": problems, "passed": not problems}


def _sim(name: str, netlist: Path, ports: list[str], ins: list[str], outs: list[str], ci: library.CellInfo,
         corner: str, wd: Path) -> dict:
    ties = []
    if ci.record.role == "tie":
        ties = [("HI", 1, ci.typed.tie_current_ua), ("LO", 0, ci.typed.tie_current_ua)]
    leak = LEAK_LIMIT_NA if not ci.record.has_devices else None
    logic = bool(outs)
    r = bench.cell_benches(netlist, name, ports, corner, wd / f"sim_{corner}", inputs=ins, outputs=outs,
                           logic=logic, ties=ties, leakage_limit_na=leak, isolate=True)
    out = {"model_loads": r.get("model_loads"), "seconds": round(sum(v for k, v in r["seconds"].items()
                                                                        if k == "isolated_total"), 3)}
    fails = []
    if logic:
        rows = bench.verilog_eval(library.info(name).verilog, name, ins, outs, r["logic"]["vectors"], wd / f"vl_{corner}")
        mism = bench.compare(r["logic"], rows, outs)
        out["vectors"] = len(rows)
        out["mismatches"] = mism[:8]
        if mism:
            fails.append(f"{len(mism)} mismatch(es) with the Verilog model")
    for t in r.get("ties") or []:
        out.setdefault("ties", []).append(t)
        if not t["passed"]:
            fails.append(f"tie {t.get('output')} at {t.get('v_out')} V outside {TIE_TOL:.0%} of its rail")
    if r.get("leakage"):
        out["leakage"] = r["leakage"]
        if not r["leakage"]["passed"]:
            fails.append(f"leakage {r['leakage'].get('i_leak')} above {leak} nA")
    out["passed"] = not fails
    out["verdict"] = "matches the model" if not fails else "; ".join(fails)
    return out


def check_cell(name: str, sims: bool = True, progress=None, built: dict | None = None,
               drc: dict | None = None) -> dict:
    """Every check of one cell; writes build/reports/<name>.json and returns the report.

    ``built`` (build()'s result) and ``drc`` ({"magic_drc": ..., "klayout_drc": ...}: batch.drc's entry for the
    cell) come from check_all; without them the cell is built and its context checked here, by its own runs."""
    t_all = time.perf_counter()
    ci = library.info(name)
    wd = cell_dir(name)
    rep: dict = {"cell": name, "family": ci.family, "params": ci.params, "stages": {}}

    def stage(key, fn):
        if progress:
            progress(name, key)
        t0 = time.perf_counter()
        try:
            res = fn()
        except EtchError as e:
            res = {"error": str(e), "passed": False}
        res.setdefault("seconds", round(time.perf_counter() - t0, 3))
        rep["stages"][key] = res
        return res

    if built is None:
        b = stage("build", lambda: build(name))
    else:
        b = rep["stages"]["build"] = dict(built)
    if "error" in b:
        return _finish(rep, t_all)
    rep["area_um2"], rep["sites"] = b["area_um2"], b["sites"]
    ctx, ctop = Path(b["ctx"]), b["ctx_top"]
    if drc is None:
        stage("magic_drc", lambda: _drc(magic.drc(ctx, ctop, wd / "magic_drc")))
        stage("klayout_drc", lambda: _drc(klayout_drc.drc(ctx, ctop, wd / "klayout_drc")))
    else:
        for key in ("magic_drc", "klayout_drc"):
            r = drc.get(key)
            if not isinstance(r, dict):
                r = {"error": f"the batch DRC gave {name} no {key} result: rerun check_all", "passed": False}
            rep["stages"][key] = dict(r) if "error" in r else _drc(r)
    stage("relaxed", lambda: _drc(rulecheck.check_gds(ctx, ctop)))
    sch = schematic.render(name, wd / f"{name}.sch.spice")
    ports = ref = reference_ports(name)      # the extraction's port order (magic.extract's stub)
    has_dev = ci.record.has_devices
    ext = stage("extract", lambda: _ext(magic.extract(Path(b["gds"]), name, ref, wd / "extract", rc=has_dev)))
    if "error" not in ext:
        if has_dev:
            stage("lvs", lambda: _lvs(netgen.lvs(Path(ext["lvs"]), name, sch, name, wd / "lvs", reference=ref)))
        else:
            stage("lvs", lambda: lvs_no_devices(name, sch, ext, reference=ref))
        if sims:
            netlist = Path(ext["rc"] or ext["pex"])
            if ci.record.dynamic:
                _dynamic_stages(name, netlist, ports, wd, stage)
                return _finish(rep, t_all)
            ins, outs = model_ports(ci.verilog, name)
            if not has_dev:
                # the layout merges tied ports (VPWR=VPB in a tap): simulate the netlist's own ports
                ports = subckt_ports(netlist, name)
            for corner in CORNERS:
                stage(f"sim_{corner}", lambda c=corner: _sim(name, netlist, ports, ins, outs, ci, c, wd))
    return _finish(rep, t_all)


DYN_STAGES = {"tt": "sim_tt", "ss": "sim_ss", "ff": "margins_ff", "ff100": "hold_ff100"}


def _dynamic_stages(name: str, netlist: Path, ports: list[str], wd: Path, stage) -> None:
    """A dynamic cell on its extracted RC netlist: the protocol-aware logic bench, measurements and
    margins at tt and ss, glitch / charge sharing / weakest keeper at ff, the 10 us hold at ff100, and
    the keeper-strength range; one ngspice session per corner, the corners in parallel."""
    from ..sim import dynamic
    holder = {}

    def run_all():
        holder["r"] = dynamic.dynamic_signoff(netlist, name, ports, wd / "dyn", corners=tuple(DYN_STAGES))
        r = holder["r"]
        na = r.get("not_applicable") or []
        return {"passed": r["passed"], "failures": r["failures"], "not_applicable": na,
                "keeper_range": r.get("keeper_range"),
                "verdict": ("every applicable dynamic test passes" + (f" ({len(na)} not applicable by the family "
                                                                      "record)" if na else ""))
                if r["passed"] else "; ".join(r["failures"])}

    stage("dynamic", run_all)
    r = holder.get("r")
    if not r:
        return
    from ..sim.margins import NOT_APPLICABLE, TESTS, failure, status
    for corner, key in DYN_STAGES.items():
        cr = r["corners"].get(corner, {})
        tests = {k: v for k, v in cr.items() if k in TESTS}
        fails = [f for f in r["failures"] if f" at {corner}:" in f or f.startswith(f"corner {corner}:")]
        if all(status(v) == NOT_APPLICABLE for v in tests.values()):
            fails.append(f"no applicable dynamic test gave a result at {corner}")
        summary = {}
        for k, v in tests.items():
            st = status(v)
            summary[k] = {kk: v.get(kk) for kk in ("figure", "limit", "passed", "z_move", "z_limit", "applicable")
                          if isinstance(v, dict) and kk in v}
            summary[k]["status"] = st
            if st == NOT_APPLICABLE:
                summary[k]["reason"] = v.get("reason")
            elif st != "pass":
                summary[k]["reason"] = failure(v) or None
        if "measure" in cr:
            m = cr["measure"]
            summary["measure"] = dict(summary.get("measure", {}),
                                      eval_delay_ps=m["eval_delay"]["worst_ps"], precharge_z_ps=m["precharge"]["z_ps"],
                                      energy_fj={k: v.get("fj") for k, v in m["energy"].items() if isinstance(v, dict)},
                                      cin_ff=m["cin_ff"], load_ff=m["load_ff"])
        if "logic" in cr:
            summary["vectors"] = len(cr["logic"].get("rows", cr["logic"].get("vectors", [])) or [])
        na = [f"{k} not applicable" for k, v in tests.items() if status(v) == NOT_APPLICABLE]
        verdict = ("; ".join(fails) if fails else
                   "pass" + (f" ({', '.join(na)})" if na else ""))
        stage(key, lambda s=summary, f=fails, c=cr, vd=verdict: dict(s, passed=not f, model_loads=c.get("model_loads"),
                                                                      verdict=vd,
                                                                      seconds=c.get("seconds", {}).get("total", 0)))


def _drc(r: dict) -> dict:
    r = dict(r)
    r.pop("items", None)
    r["passed"] = r["count"] == 0
    r.pop("report", None)
    return r


def _ext(r: dict) -> dict:
    """The extraction stage: its verdict is that the LVS and C netlists, and the RC netlist when one was asked
    for, are on disk (magic.extract stops with an error otherwise; this checks it again rather than take the
    call's return for a pass). Whether they hold the right devices is LVS's verdict."""
    out = {k: (str(v) if isinstance(v, Path) else v) for k, v in r.items()}
    want = [k for k in ("lvs", "pex", "rc") if r.get(k) is not None]
    missing = [k for k in ("lvs", "pex") if r.get(k) is None] + [k for k in want if not Path(r[k]).is_file()]
    out["passed"] = not missing
    out["verdict"] = (f"{', '.join(want)} netlists written" if not missing
                      else f"extraction wrote no {', '.join(missing)} netlist")
    return out


def _lvs(r: dict) -> dict:
    return {"match": r["match"], "verdict": r["verdict"], "problems": r["problems"][:8],
            "seconds": r["seconds"], "passed": r["match"]}


def _verdict_true(x) -> bool:
    """A stage's ``passed`` is a pass only when it is a boolean True (numpy's too), never by default."""
    return x is True or (getattr(x, "dtype", None) == bool and bool(x))


def _finish(rep: dict, t0: float) -> dict:
    """The cell's verdict: every stage passed. A stage without a ``passed`` key gave no verdict: it fails
    (its ``passed`` is set to False and its verdict says so); a report without stages fails."""
    for k, s in rep["stages"].items():
        if not isinstance(s, dict):
            rep["stages"][k] = {"passed": False, "verdict": f"stage {k} gave no verdict (result {s!r:.60})"}
        elif "passed" not in s:
            s["passed"] = False
            s["verdict"] = f"stage {k} gave no verdict" + (f" ({s['verdict']})" if s.get("verdict") else "")
    rep["passed"] = bool(rep["stages"]) and all(_verdict_true(s["passed"]) and "error" not in s
                                                for s in rep["stages"].values())
    rep["seconds"] = round(time.perf_counter() - t0, 3)
    out = BUILD / "reports" / f"{rep['cell']}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(rep, indent=1, default=str))
    os.replace(tmp, out)
    return rep


def _progress(name: str, stage: str) -> None:
    print(f"    {name}: {stage} ...", flush=True)


def _worker(name: str, sims: bool, verbose: bool = True, built: dict | None = None, drc: dict | None = None) -> dict:
    return check_cell(name, sims, progress=_progress if verbose else None, built=built, drc=drc)


def _build_worker(names: list[str], verbose: bool = True) -> dict[str, dict]:
    """build() of each of ``names`` as check_cell's build stage runs it (an EtchError is the stage's error);
    one process builds several cells, so the build phase starts no more processes than the pool holds."""
    out = {}
    for name in names:
        if verbose:
            _progress(name, "build")
        t0 = time.perf_counter()
        try:
            res = build(name)
        except EtchError as e:
            res = {"error": str(e), "passed": False}
        res.setdefault("seconds", round(time.perf_counter() - t0, 3))
        out[name] = res
    return out


def check_all(names: list[str] | None = None, jobs: int | None = None, sims: bool = True, out=sys.stdout,
              verbose: bool = False) -> list[dict]:
    """Sign off ``names`` (default: the library): build every cell (in parallel), one Magic DRC session and
    one kit-deck run over all the contexts (batch.drc, in BUILD/batch_drc), then every cell's other stages in
    parallel; returns the reports sorted by cell."""
    names = names or library.names()
    for n in names:
        library.info(n)  # unknown cell: clear error before any work
    jobs = jobs or nproc() or 1
    t0 = time.perf_counter()
    built = {}
    n_build = min(jobs, len(names))
    with fresh_process_pool(n_build) as ex:
        for f in as_completed([ex.submit(_build_worker, names[k::n_build], verbose) for k in range(n_build)]):
            built.update(f.result())
    ok = [n for n in names if "error" not in built[n]]
    print(f"built {len(ok)} of {len(names)} cells (elapsed {time.perf_counter() - t0:.1f} s)", file=out, flush=True)
    drcs: dict[str, dict] = {}
    if ok:
        try:
            drcs = batch.drc([(n, built[n]["ctx"], built[n]["ctx_top"]) for n in ok], BUILD / "batch_drc")
        except EtchError as e:      # the composed layout could not be written: every cell's DRC fails
            drcs = {n: {k: {"error": str(e), "passed": False} for k in ("magic_drc", "klayout_drc")} for n in ok}
        some = next(iter(drcs.values()))
        secs = {k: some[k].get("batch", {}).get("seconds") for k in ("magic_drc", "klayout_drc")}
        said = []
        for k in ("magic_drc", "klayout_drc"):
            if "error" in some[k]:
                said.append(f"{k} ERROR: {some[k]['error']}")
            else:
                flagged = [n for n in ok if drcs[n][k]["count"]]
                said.append(f"{k} flags {' '.join(flagged) if flagged else 'none'}")
        print(f"batch DRC of {len(ok)} contexts (Magic {secs['magic_drc']} s, KLayout {secs['klayout_drc']} s; "
              f"elapsed {time.perf_counter() - t0:.1f} s): " + "; ".join(said), file=out, flush=True)
    results = []
    with fresh_process_pool(min(jobs, len(names))) as ex:
        futs = {ex.submit(_worker, n, sims, verbose, built[n], drcs.get(n)): n for n in names}
        for i, f in enumerate(as_completed(futs), 1):
            r = f.result()
            results.append(r)
            stages = " ".join(f"{k} {v.get('seconds', 0):.1f}s" for k, v in r["stages"].items())
            print(f"[{i}/{len(names)}] {r['cell']}: {'PASS' if r['passed'] else 'FAIL'} "
                  f"({r['seconds']:.1f} s: {stages}; elapsed {time.perf_counter() - t0:.1f} s)", file=out, flush=True)
    results.sort(key=lambda r: r["cell"])
    return results


def _col(r: dict, key: str) -> str:
    s = r["stages"].get(key)
    if s is None:
        return "-"
    if "error" in s:
        return "ERROR"
    if "passed" not in s:
        return "NO VERDICT"
    if "count" in s:
        return str(s["count"]) if _verdict_true(s["passed"]) or s["count"] else f"{s['count']} FAIL"
    if key == "lvs":
        return "match" if _verdict_true(s["passed"]) else "MISMATCH"
    return "pass" if _verdict_true(s["passed"]) else "FAIL"


def table(results: list[dict]) -> str:
    head = "| cell | area um2 (sites) | Magic DRC | KLayout DRC | relaxed | LVS | sim tt | sim ss | margins ff | hold ff100 |"
    lines = [head, "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r['cell']} | {r.get('area_um2', '-')} ({r.get('sites', '-')}) | {_col(r, 'magic_drc')} | "
                     f"{_col(r, 'klayout_drc')} | {_col(r, 'relaxed')} | {_col(r, 'lvs')} | {_col(r, 'sim_tt')} | "
                     f"{_col(r, 'sim_ss')} | {_col(r, 'margins_ff')} | {_col(r, 'hold_ff100')} |")
    return "\n".join(lines)
