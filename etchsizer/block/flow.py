"""A block through OpenROAD-flow-scripts on our platform, then our sign-off of the routed GDS.

Stages (each timed): netlist + platform, ORFS synth (skipped: SYNTH_NETLIST_FILES), floorplan, place,
cts, route, finish (GDS merged by KLayout), Magic DRC drc(full) of the merged GDS, OpenROAD's powered
netlist, Magic extraction, netgen LVS against the powered netlist with our cells' schematics, OpenSTA
with our Liberty and the routed SPEF (tt and ss).

Everything goes to build/block/<design>/: platform/ (our platform), design/ (config, netlist, SDC),
orfs/ (ORFS's WORK_HOME), signoff/ and report.json.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ..cells import library, schematic
from ..errors import EtchError
from ..signoff import magic as smagic
from ..signoff import netgen as snetgen
from ..signoff._run import run_stage, tail
from ..tools import BUILD, netgen_setup, which
from . import allcells, platform, shifter

ORFS_STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
# ORFS's one seed variable (scripts/detail_route.tcl: detailed_route -or_seed): fixed, so that every block run
# routes the same way on any machine
OR_SEED = 42
# the detailed router's iteration limit (ORFS's default, written out): the flow is bounded by a count, not a clock
DETAILED_ROUTE_END_ITERATION = 64
BLOCKS = ("allcells", "shifter_d3l", "shifter_dom")


def block_dir(design: str) -> Path:
    return BUILD / "block" / design


def _say(out, msg: str) -> None:
    if out is not None:
        print(msg, file=out, flush=True)


def prepare(design: str = "allcells", cells: list[str] | None = None, trial: bool = False, out=sys.stdout) -> dict:
    """Write the platform and the design (netlist, SDC, config.mk) under build/block/<design>/."""
    if design not in BLOCKS:
        raise EtchError(f"unknown block '{design}': use one of {', '.join(BLOCKS)}")
    bd = block_dir(design)
    pdir, ddir = bd / "platform", bd / "design"
    ddir.mkdir(parents=True, exist_ok=True)
    libs = [platform.LIBS["tt"]]
    if design in shifter.FORMS:
        nl = shifter.plan(design, libs, trial)
    else:
        nl = allcells.plan(libs, cells, trial)
    for c, why in nl.skipped.items():
        _say(out, f"block {design}: NOTICE: {c} left out: {why}")
    if trial:
        for c in nl.cells:
            if c not in platform.liberty_cells(libs[0]):
                _say(out, f"block {design}: NOTICE: {c} is not in {libs[0].name}: placed and routed without timing")
    platform.write(pdir, libs)
    (ddir / f"{design}.v").write_text(nl.verilog)
    (ddir / f"{design}.sdc").write_text(nl.sdc)
    for t in ("post_synth.tcl", "pre_cts.tcl", "post_cts.tcl"):
        shutil.copyfile(platform.TEMPLATES / t, ddir / t)
    die, core = allcells.floorplan(nl, shifter.UTILIZATION if design in shifter.FORMS else allcells.UTILIZATION)
    (ddir / "config.mk").write_text(platform.fill(
        "design_config.mk", DESIGN=design, PLATFORM_DIR=pdir.resolve(), NETLIST=(ddir / f"{design}.v").resolve(),
        SDC=(ddir / f"{design}.sdc").resolve(), DIE_AREA=die, CORE_AREA=core,
        PLACE_DENSITY=shifter.PLACE_DENSITY if design in shifter.FORMS else "0.40",
        MIN_ROUTING_LAYER=shifter.MIN_ROUTING_LAYER[design] if design in shifter.FORMS else "met1",
        OR_SEED=OR_SEED, DETAILED_ROUTE_END_ITERATION=DETAILED_ROUTE_END_ITERATION, DIR=ddir.resolve()))
    return {"dir": bd, "platform": pdir, "design": ddir, "netlist": nl, "die": die, "core": core}


STAGE_OF_STEP = {"1": "synth", "2": "floorplan", "3": "place", "4": "cts", "5": "route", "6": "finish"}


def _stage_seconds(logdir: Path) -> dict[str, float]:
    """Seconds per ORFS stage: the "Elapsed time" of each step log (1_*.log synth ... 6_*.log finish)."""
    out = {st: 0.0 for st in ORFS_STAGES}
    for log in sorted(logdir.glob("[1-6]_*.log")):
        m = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", log.read_text(errors="replace"))
        if m:
            h, mi, se = m[-1]
            out[STAGE_OF_STEP[log.name[0]]] += int(h or 0) * 3600 + int(mi) * 60 + float(se)
    return {k: round(v, 1) for k, v in out.items()}


def run_orfs(bd: Path, design: str, threads: int, out=sys.stdout, plat: str = "etchsizer") -> dict:
    """ORFS from synth to finish in ONE make call (with SYNTH_NETLIST_FILES, ORFS's synth targets are
    never up to date, so a make per stage would redo every earlier stage). Returns {stage: seconds}
    (each stage's tool time from ORFS's step logs) and "orfs_make" (the call's wall time, make's own
    overhead included); raises with the log's tail on a failure. ``plat``: the config's PLATFORM (ORFS's
    folder name under logs/ and results/)."""
    fh = platform.flow_home()
    work = (bd / "orfs").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ)
    for k in ("PLATFORM", "DESIGN_NAME", "DESIGN_CONFIG", "PLATFORM_DIR", "MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(k, None)
    env["FLOW_HOME"] = str(fh)
    cmd = ["make", "-C", str(fh), f"DESIGN_CONFIG={(bd / 'design' / 'config.mk').resolve()}",
           f"WORK_HOME={work}", f"NUM_CORES={threads}", "finish"]
    log = work / "make_finish.log"
    t0 = time.perf_counter()
    with open(log, "w") as f:
        p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
    wall = round(time.perf_counter() - t0, 1)
    logdir = work / "logs" / plat / design / "base"
    times = _stage_seconds(logdir)
    for st in ORFS_STAGES:
        _say(out, f"block {design}: orfs {st:<9} {times[st]:7.1f} s")
    times["orfs_make"] = wall
    _say(out, f"block {design}: orfs make      {wall:7.1f} s (wall of the one make call, make's overhead included)")
    if p.returncode != 0:
        text = log.read_text(errors="replace")
        errs = [ln for ln in text.splitlines() if "ERROR" in ln or "Error" in ln][-5:]
        raise EtchError(f"ORFS failed (exit {p.returncode}): {' | '.join(errs) or tail(text)}; "
                        f"see {log} and {logdir}")
    return times


def results_dir(bd: Path, design: str, plat: str = "etchsizer") -> Path:
    return (bd / "orfs" / "results" / plat / design / "base").resolve()


def powered_netlist(res: Path, design: str, wd: Path) -> Path:
    """OpenROAD's netlist of the final database with the power pins connected."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / f"{design}.pwr.v"
    tcl = wd / "write_pwr.tcl"
    tcl.write_text(f"read_db {res / '6_final.odb'}\nwrite_verilog -include_pwr_gnd {out}\nexit\n")
    log_text, _ = run_stage([which("openroad"), "-no_init", "-exit", str(tcl)], wd, "openroad_pwr")
    if not out.is_file():
        raise EtchError(f"OpenROAD wrote no powered netlist ({tail(log_text)}): see {wd}/openroad_pwr.log")
    return out


def cell_schematics(cells: list[str], wd: Path) -> Path:
    """Every library cell's schematic (rendered with its sizes) in one SPICE file."""
    parts = []
    for name in library.names():
        parts.append(schematic.render(name, wd / "cells" / f"{name}.spice").read_text())
    p = wd / "cells.spice"
    p.write_text("\n".join(parts))
    return p


def extract(gds: Path, design: str, wd: Path) -> Path:
    """Magic LVS extraction of the routed block (cells extracted once each, as subcircuits).

    `extract no all` first: LVS reads devices and connectivity only; without the capacitance and coupling
    passes the extraction is many times faster with a byte-identical LVS netlist (docs/decisions.md)."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / f"{design}.lvs.spice"
    out.unlink(missing_ok=True)
    script = f"""
gds read {smagic._tcl_path(gds)}
load {design} -dereference
select top cell
extract no all
extract do local
extract unique
extract all
ext2spice lvs
ext2spice -o {smagic._tcl_path(out)}
quit -noprompt
"""
    return smagic.run_script(script, wd, "magic_extract", out)


def lvs(layout_spice: Path, cells_spice: Path, pwr_v: Path, design: str, wd: Path) -> dict:
    """netgen: the extracted block against the powered netlist with our cells' schematics."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    report = wd / f"{design}.lvs.txt"
    jreport = report.with_suffix(".json")
    for p in (report, jreport):
        p.unlink(missing_ok=True)
    tcl = wd / "lvs.tcl"
    tcl.write_text(f"""
set c1 [readnet spice {{{layout_spice}}}]
set c2 [readnet spice {{{cells_spice}}}]
readnet verilog {{{pwr_v}}} $c2
lvs "$c1 {design}" "$c2 {design}" {{{netgen_setup()}}} {{{report}}} -json
quit
""")
    log_text, secs = run_stage([which("netgen"), "-batch", "source", str(tcl)], wd, "netgen_lvs")
    if not report.is_file():
        raise EtchError(f"netgen wrote no report ({tail(log_text)}): see {wd}/netgen_lvs.log")
    # the verdict from the report itself (never from the log) and the JSON's mismatches
    verdict, problems = snetgen.report_problems(report, jreport, wd / "netgen_lvs.log")
    return {"match": not problems, "verdict": verdict, "problems": problems, "report": str(report),
            "seconds": round(secs, 2)}


def sta(res: Path, design: str, lib: Path, wd: Path, corner: str, sdc: Path | None = None) -> dict:
    """OpenSTA on the routed netlist with our Liberty and the routed SPEF: the worst setup path from a
    data input (the first path of the report; the design's worst and hold paths follow it)."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    rep = wd / f"sta_{corner}.rpt"
    spef = res / "6_final.spef"
    # every input of the sign-off STA must be there: without the SPEF it would time the block without its wires
    for f, what in ((Path(lib), "Liberty"), (res / "6_final.v", "routed netlist"),
                    (Path(sdc) if sdc else res / "6_final.sdc", "SDC"), (spef, "routed SPEF")):
        if not f.is_file():
            raise EtchError(f"STA ({corner}) of {design}: the {what} {f} is missing: rerun the block flow "
                            f"(python -m etchsizer block) so that ORFS writes it")
    rep.unlink(missing_ok=True)
    tcl = wd / f"sta_{corner}.tcl"
    tcl.write_text(f"""
read_liberty {{{lib}}}
read_verilog {{{res / '6_final.v'}}}
link_design {design}
read_sdc {{{sdc or res / '6_final.sdc'}}}
set_propagated_clock [all_clocks]
read_spef {{{spef}}}
set data_in [all_inputs -no_clocks]
if {{[llength $data_in] > 0}} {{
  report_checks -path_delay max -from $data_in -fields {{slew cap input_pins}} -digits 3 > {{{rep}}}
}} else {{
  report_checks -path_delay max -fields {{slew cap input_pins}} -digits 3 > {{{rep}}}
}}
puts "etchsizer: worst path of the design"
report_checks -path_delay max -digits 3 >> {{{rep}}}
report_checks -path_delay min -digits 3 >> {{{rep}}}
exit
""")
    log_text, secs = run_stage([which("sta"), "-no_init", "-no_splash", "-exit", str(tcl)], wd, f"sta_{corner}")
    errs = [ln.strip() for ln in log_text.splitlines() if ln.lstrip().startswith("Error")]
    if errs:
        raise EtchError(f"OpenSTA ({corner}) of {design} stopped with an error ({errs[0][:160]}): see {wd}/sta_{corner}.log")
    text = rep.read_text(errors="replace") if rep.is_file() else ""
    m = re.search(r"^Startpoint:\s*(\S+).*?^Endpoint:\s*(\S+).*?^\s*(-?[\d.]+)\s+data arrival time.*?"
                  r"^\s*(-?[\d.]+)\s+slack", text, re.M | re.S)
    if not m:
        raise EtchError(f"OpenSTA ({corner}) reported no path ({tail(log_text)}): see {rep} and {wd}/sta_{corner}.log")
    return {"corner": corner, "startpoint": m.group(1), "endpoint": m.group(2), "arrival_ns": float(m.group(3)),
            "slack_ns": float(m.group(4)), "spef": str(spef), "report": str(rep), "seconds": round(secs, 2)}


def instance_counts(res: Path) -> dict[str, int]:
    """Masters of the final DEF's components, counted."""
    f = res / "6_final.def"
    if not f.is_file():
        raise EtchError(f"the final DEF {f} is missing: rerun the block flow")
    text = f.read_text(errors="replace")
    m = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not m:
        raise EtchError(f"{f} has no COMPONENTS ... END COMPONENTS section (truncated or garbled): rerun the block flow")
    counts: dict[str, int] = {}
    for name, master in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", m.group(2), re.M):
        counts[master] = counts.get(master, 0) + 1
    if sum(counts.values()) != int(m.group(1)):
        raise EtchError(f"{f}: COMPONENTS says {m.group(1)} but lists {sum(counts.values())}: the DEF is garbled, "
                        "rerun the block flow")
    return dict(sorted(counts.items()))


def signoff(gds: Path, res: Path, design: str, cells: list[str], wd: Path, times: dict, out=sys.stdout) -> dict:
    def timed(key, fn):
        t0 = time.perf_counter()
        r = fn()
        times[key] = round(time.perf_counter() - t0, 1)
        _say(out, f"block {design}: {key:<14} {times[key]:7.1f} s")
        return r

    drc = timed("magic_drc", lambda: smagic.drc(gds, design, wd / "drc"))
    _say(out, f"block {design}: {drc['verdict']}")
    pwr = timed("powered_netlist", lambda: powered_netlist(res, design, wd / "lvs"))
    ext = timed("magic_extract", lambda: extract(gds, design, wd / "lvs"))
    cs = cell_schematics(cells, wd / "lvs")
    lv = timed("netgen_lvs", lambda: lvs(ext, cs, pwr, design, wd / "lvs"))
    _say(out, f"block {design}: LVS {lv['verdict'] or 'no verdict'}"
         + ("" if lv["match"] else f" ({'; '.join(lv['problems'])})"))
    stas = {}
    sdc = None
    if design in shifter.FORMS:
        # sign-off STA: pck as the real clock on its port (the flow's SDC has a virtual one; shifter.sdc)
        sdc = wd / "sta" / f"{design}.signoff.sdc"
        sdc.parent.mkdir(parents=True, exist_ok=True)
        sdc.write_text(shifter.sdc(design, shifter.build(design)[1], ideal=True))
    for corner, lib in platform.LIBS.items():
        r = timed(f"sta_{corner}", lambda: sta(res, design, lib, wd / "sta", corner, sdc))
        stas[corner] = r
        _say(out, f"block {design}: STA {corner}: {r['startpoint']} -> {r['endpoint']}: arrival "
                  f"{r['arrival_ns']:.3f} ns, slack {r['slack_ns']:.3f} ns")
    gate = None
    if design in shifter.FORMS:
        from . import shifter_sim
        gate = timed("gate_sim", lambda: shifter_sim.run(design, res / "6_final.v", wd / "gate"))
        _say(out, f"block {design}: gate-level (routed netlist, our Verilog models): {gate['vectors']} vectors, "
                  f"{gate['mismatches']} mismatches, {gate['violations']} protocol violations")
    return {"drc": drc, "lvs": lv, "sta": stas, "powered_netlist": str(pwr), "layout_netlist": str(ext),
            "cells_spice": str(cs), "gate": gate}


def spice(gds: Path, design: str, corners: list[str], wd: Path, times: dict, out=sys.stdout) -> dict:
    """Transistor-level simulation of a routed shifter (block/transient.py): one extraction with
    parasitics, then one ngspice process per corner, in parallel."""
    from concurrent.futures import ThreadPoolExecutor
    from . import transient
    t0 = time.perf_counter()
    pex = transient.extract_pex(gds, design, wd)
    times["magic_pex"] = round(time.perf_counter() - t0, 1)
    _say(out, f"block {design}: {'magic_pex':<14} {times['magic_pex']:7.1f} s")
    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=len(corners)) as ex:
        rs = dict(zip(corners, ex.map(lambda c: transient.run(gds, design, c, wd, pex), corners)))
    times["spice"] = round(time.perf_counter() - t0, 1)
    _say(out, f"block {design}: {'spice':<14} {times['spice']:7.1f} s ({', '.join(corners)} in parallel)")
    for c, r in rs.items():
        _say(out, f"block {design}: ngspice {c}: {r['vectors']} vectors, {r['mismatches']} mismatches; evaluation "
                  f"{r['eval_ps_worst']:.0f} ps, precharge {r['precharge_ps_worst']:.0f} ps (worst); "
                  f"{r['seconds']['simulate']:.0f} s")
    return rs


def run(design: str = "allcells", threads: int = 2, trial: bool = False, out=sys.stdout,
        spice_corners: list[str] | None = None) -> dict:
    """The whole flow and sign-off of a block; writes build/block/<design>/report.json. For a shifter,
    ``spice_corners`` also runs the transistor-level simulation of the routed block at those corners."""
    t_all = time.perf_counter()
    times: dict[str, float] = {}
    t0 = time.perf_counter()
    prep = prepare(design, trial=trial, out=out)
    times["prepare"] = round(time.perf_counter() - t0, 1)
    nl = prep["netlist"]
    _say(out, f"block {design}: prepare        {times['prepare']:7.1f} s ({len(nl.cells)} cells, "
              f"{len(nl.inputs)} inputs, {len(nl.outputs)} outputs; die {prep['die']})")
    bd = prep["dir"]
    times.update(run_orfs(bd, design, threads, out))
    res = results_dir(bd, design)
    gds = res / "6_final.gds"
    if not gds.is_file():
        raise EtchError(f"ORFS wrote no {gds}: see {bd}/orfs/logs")
    so = signoff(gds, res, design, nl.cells, bd / "signoff", times, out)
    sp = None
    if spice_corners:
        if design not in shifter.FORMS:
            raise EtchError(f"--spice: only the shifters ({', '.join(shifter.FORMS)}) have a transistor-level bench")
        sp = spice(gds, design, spice_corners, bd / "signoff" / "spice", times, out)
    counts = instance_counts(res)
    times["total"] = round(time.perf_counter() - t_all, 1)
    rep = {"design": design, "trial": trial, "cells": nl.cells, "skipped": nl.skipped, "instances": counts,
           "gds": str(gds), "results": str(res), "die": prep["die"], "threads": threads,
           "drc_count": so["drc"]["count"], "drc_by_rule": so["drc"]["by_rule"],
           "lvs_match": so["lvs"]["match"], "lvs_verdict": so["lvs"]["verdict"], "lvs_problems": so["lvs"]["problems"],
           "sta": so["sta"], "gate": so["gate"], "spice": sp, "seconds": times, "powered_netlist": so["powered_netlist"],
           "layout_netlist": so["layout_netlist"], "cells_spice": so["cells_spice"]}
    (bd / "report.json").write_text(json.dumps(rep, indent=1, default=str))
    lib_cells = sorted(set(counts) & set(library.names()))
    _say(out, f"block {design}: instances: " + ", ".join(f"{k} x{v}" for k, v in counts.items()))
    _say(out, f"block {design}: total {times['total']:.1f} s; DRC {rep['drc_count']}, "
              f"LVS {'match' if rep['lvs_match'] else 'MISMATCH'}; {len(lib_cells)} library cells placed "
              f"-> {bd / 'report.json'}")
    return rep
