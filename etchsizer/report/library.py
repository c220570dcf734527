"""reports/library.md (and .json): the library report of issue 7, every number from this run.

    python -m etchsizer report        (make report)

Sources, all of this run:
* per cell: build/reports/<cell>.json (``make check``: area, sign-off stages, extracted-sim and margin
  status) and the cell's extracted LVS netlist (transistor count);
* delay and energy at one stated point, ours and the kit's nearest cell's, from the SAME bench: the
  characterization engine (etchsizer.char.engine, one session per (cell, corner)) on a 2 x 2 table
  (slews SLEWS_NS, loads LOADS_PF), read at (POINT_SLEW_NS, POINT_LOAD_PF); our cells on their own RC
  extraction, the kit's cell on its own GDS extracted by the same Magic RC flow (char.kit.extract_kit);
* es_mux2_1's A -> Y delay beside sky130_fd_sc_hd__mux2_1 on the same bench at the point load and at the
  largest load an es_mux2_1 output drives in the routed shifters (report/routed.py; ``make array`` first);
* the qmux forms beside sky130_fd_sc_hd__a22o_1 on the dynamic cells' `measure` bench (the sizing
  loop's bench; kitref.qmux_reference) at tt and ss;
* the paper (Data-Driven Dynamic Logic, Tables 1-3; block.report.PAPER): its ratios recomputed from its own numbers,
  beside ours from reports/shifter.json (``make array``), without a pass mark;
* the CI stage times: build/reports/ci_stages.json (written by the last ``make test``).
"""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

from ..cells import library
from ..errors import EtchError
from ..tools import BUILD, PROJECT, ci_stages_path
from ..cells.ports import subckt_ports
from ..tech.template import SITE
from . import routed
from .samebench import CORNERS, LOADS_PF, POINT_LOAD_PF, POINT_SLEW_NS, SLEWS_NS, spec_file as _spec_file

OUT = PROJECT / "reports" / "library.md"
QMUX = ("es_qmux_d3lin_1", "es_qmux_d3lci_1", "es_qmux_dom_1")


# ------------------------------------------------------------------ the same bench, ours and the kit's

def kit_cell(name: str) -> str:
    from ..views.datasheet import kit_nearest
    return kit_nearest(name)[0]


def has_arcs(name: str) -> bool:
    return library.info(name).record.role == "logic"


def point(r: dict, vdd: float) -> dict:
    """Worst delay over the arcs at the stated point, and the energy of one output cycle: the largest
    internal energy of a rising and of a falling output edge over all arcs (for a dynamic cell: an evaluate
    and a precharge edge, on whichever pins they are) + C_load vdd^2."""
    i, j = list(r["slew_index"]).index(POINT_SLEW_NS), list(r["load_index"]).index(POINT_LOAD_PF)
    best = None
    for a in r["arcs"]:
        d = a["delay"][i][j]
        if best is None or d > best[0]:
            best = (d, a)
    if best is None:
        return {}
    d, a = best
    e = {}
    for b in r["arcs"]:
        k = b["arc"]["out_edge"]
        e[k] = max(e.get(k, -1e9), b["energy"][i][j])
    energy = sum(e.values()) + POINT_LOAD_PF * vdd ** 2 if len(e) == 2 else None
    return {"delay_ps": round(d * 1e3, 1), "arc": a["key"], "energy_fj": None if energy is None else round(energy * 1e3, 2),
            "edges": sorted(e)}


def bench(names: list[str], corners=CORNERS, jobs: int | None = None, out=sys.stdout) -> dict:
    """{corner: {cell: point(...)}} for our cells with arcs and their kit cells (same engine, same table)."""
    from ..char import run
    wd = BUILD / "report" / "bench"
    ours = [n for n in names if has_arcs(n)]
    kits = sorted({kit_cell(n) for n in ours})
    tasks = []
    for c in corners:
        tasks += [(str(_spec_file("ours", n, c, wd)), n, c) for n in ours]
        tasks += [(str(_spec_file("kit", k, c, wd)), k, c) for k in kits]
    t0 = time.perf_counter()
    res = run.run_tasks(tasks, jobs, out, workdir=wd)
    outp: dict = {"wall_s": round(time.perf_counter() - t0, 1), "sessions": len(tasks),
                  "sims": sum(r["stats"]["sims"] for r in res)}
    for r in res:
        outp.setdefault(r["corner"], {})[r["cell"]] = point(r, r["vdd"])
    return outp


def qmux_vs_a22o(corners=CORNERS) -> dict:
    """The three qmux forms (committed sizes) and a22o_1 on the dynamic `measure` bench."""
    from . import kitref
    from ..char.specs import extracted_netlist
    from ..sim import dynamic
    out: dict = {}
    for c in corners:
        row = {}
        for n in QMUX:
            sch = library.info(n).schematic
            r = dynamic.corner_suite(extracted_netlist(n), n, subckt_ports(sch, n), c,
                                     BUILD / "report" / "measure" / n / c, tests=("measure",))
            row[n] = _measure_row(r)
        r = kitref.qmux_reference(c, BUILD / "report" / "measure" / "a22o" / c)
        row[r["kit_cell"]] = _measure_row(r)
        out[c] = row
    return out


def _measure_row(r: dict) -> dict:
    m = r["measure"]
    return {"precharge_ps": m["precharge"]["z_ps"], "eval_ps": m["eval_delay"]["worst_ps"],
            "energy_fj": m["energy"]["evaluating"]["fj"], "energy_idle_fj": m["energy"]["idle"]["fj"],
            "load_ff": m["load_ff"], "slew_ps": m["slew_ps"]}


# ------------------------------------------------------------------ per-cell facts

def kit_area(kit: str) -> float | None:
    from ..views.datasheet import KIT_LEFS, lef_sizes
    from ..tools import pdk_root
    s = lef_sizes([pdk_root() / p for p in KIT_LEFS]).get(kit)
    return round(s[0] * s[1], 4) if s else None


def transistor_count(name: str) -> int | None:
    f = BUILD / "cells" / name / "extract" / f"{name}.lvs.spice"
    if not f.is_file():
        return None
    return sum(1 for l in f.read_text().splitlines() if l[:1] in "xXmM" and "sky130_fd_pr__" in l)


def status(name: str) -> dict:
    from ..signoff.check import _col
    f = BUILD / "reports" / f"{name}.json"
    if not f.is_file():
        raise EtchError(f"{f} is missing: run `make check` first")
    r = json.loads(f.read_text())
    return {"area_um2": r.get("area_um2"), "sites": r.get("sites"),
            **{k: _col(r, k) for k in ("magic_drc", "klayout_drc", "relaxed", "lvs", "sim_tt", "sim_ss",
                                       "margins_ff", "hold_ff100")}}


# ------------------------------------------------------------------ paper

def paper(shifter_json: Path | None = None) -> dict:
    from ..block.report import PAPER
    p = PAPER
    t1 = p["table1_mw"]
    rp = lambda a, b: round(a / b, 2)
    out = {"paper": {
        "qmux_area_dom_over_d3l": rp(p["table2_qmux_um2"]["dom"], p["table2_qmux_um2"]["d3l"]),
        "power_dom_over_d3l_ones": rp(t1["ones"]["dom"]["total"], t1["ones"]["d3l"]["total"]),
        "power_dom_over_d3l_zeros": rp(t1["zeros"]["dom"]["total"], t1["zeros"]["d3l"]["total"]),
        "precharge_dom_over_d3l": rp(p["table3_ps"]["dom"]["precharge"], p["table3_ps"]["d3l"]["precharge"]),
        "evaluation_dom_over_d3l": rp(p["table3_ps"]["dom"]["evaluation"], p["table3_ps"]["d3l"]["evaluation"])},
        "source": PAPER}
    try:
        areas = {n: status(n)["area_um2"] for n in QMUX}
        out["ours_cells"] = {f"qmux_area_dom_over_{k}": rp(areas["es_qmux_dom_1"], areas[f"es_qmux_{k}_1"])
                             for k in ("d3lin", "d3lci")}
    except EtchError:            # not checked yet: the report says so
        out["ours_cells"] = None
    f = Path(shifter_json or PROJECT / "reports" / "shifter.json")
    if f.is_file():
        s = json.loads(f.read_text())
        ours = {}
        for c, o in s.get("ours", {}).get("corners", {}).items():
            d, m = o["d3l"], o["dom"]
            ours[c] = {"power_dom_over_d3l_ones": rp(m["power_mw"]["ones"]["total_mw"], d["power_mw"]["ones"]["total_mw"]),
                       "power_dom_over_d3l_zeros": rp(m["power_mw"]["zeros"]["total_mw"], d["power_mw"]["zeros"]["total_mw"]),
                       "precharge_dom_over_d3l": rp(m["precharge_ps"], d["precharge_ps"]),
                       "evaluation_dom_over_d3l": rp(m["evaluation_ps"], d["evaluation_ps"])}
        out["ours_shifters"] = ours
        out["shifter_source"] = str(f.relative_to(PROJECT)) if PROJECT in f.parents else str(f)
    return out


# ------------------------------------------------------------------ the report

def collect(names: list[str] | None = None, jobs: int | None = None, out=sys.stdout,
            before_rev: str | None = None) -> dict:
    """Every figure of the report; ``before_rev``: a commit whose committed figures go beside this run's."""
    from . import before
    names = names or library.names()
    t0 = time.perf_counter()
    prev = before.figures(before_rev) if before_rev else None
    hs = before.hs_sizes()
    site = SITE / 1000
    cells = {}
    for n in names:
        k = kit_cell(n)
        cells[n] = dict(status(n), transistors=transistor_count(n), kit=k, kit_area_um2=kit_area(k),
                        kit_hs_sites=before.hs_sites(k, hs, site))
    print(f"[report] bench: {len(names)} cells and their kit cells at {', '.join(CORNERS)}", file=out, flush=True)
    b = bench(names, CORNERS, jobs, out)
    print(f"[report] {routed.CELL} beside its kit cell at the routed shifters' worst load ({time.perf_counter() - t0:.0f} s)",
          file=out, flush=True)
    mr = routed.collect(jobs=jobs, out=out)
    print(f"[report] qmux forms and a22o_1 on the measure bench ({time.perf_counter() - t0:.0f} s)", file=out, flush=True)
    q = qmux_vs_a22o()
    ci = ci_stages_path()
    return {"cells": cells, "bench": b, "mux_routed": mr, "qmux": q, "paper": paper(), "before": prev,
            "ci": json.loads(ci.read_text()) if ci.is_file() else None,
            "point": {"slew_ns": POINT_SLEW_NS, "load_pf": POINT_LOAD_PF},
            "wall_s": round(time.perf_counter() - t0, 1)}


def _f(v, nd=1):
    return "-" if v is None else f"{v:.{nd}f}" if isinstance(v, float) else str(v)


def _ratio(a, b):
    return "-" if a is None or not b else f"{a / b:.2f}"


def markdown(d: dict) -> str:
    from ..block.report import PAPER_PROCESS, PAPER_PROCESS_WHERE, PAPER_TITLE
    P = d["point"]
    L = ["# etchsizer library report", "",
         "Generated by `make report` (`python -m etchsizer report`); every number below was measured by this "
         "project's code in the run that wrote this file (sources: etchsizer/report/library.py).", "",
         "## Cells", "",
         "Sign-off status from `make check` (build/reports/<cell>.json): Magic DRC (drc(full)) and the kit's KLayout "
         "deck counts on the cell between taps, our relaxed-rule count, netgen LVS, the extracted (RC) netlist against "
         "the Verilog model at tt and ss, the dynamic cells' margin tests at ff and the leakage hold at ff 100C. "
         "Transistors: devices of the extracted netlist.", "",
         "| cell | area um2 (sites) | transistors | Magic DRC | KLayout DRC | relaxed | LVS | sim tt | sim ss | "
         "margins ff | hold ff100 | kit's nearest | kit area um2 | area ratio |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n, c in d["cells"].items():
        L.append(f"| {n} | {c['area_um2']} ({c['sites']}) | {_f(c['transistors'])} | {c['magic_drc']} | "
                 f"{c['klayout_drc']} | {c['relaxed']} | {c['lvs']} | {c['sim_tt']} | {c['sim_ss']} | "
                 f"{c['margins_ff']} | {c['hold_ff100']} | {c['kit'].split('__')[-1]} | {_f(c['kit_area_um2'], 2)} | "
                 f"{_ratio(c['area_um2'], c['kit_area_um2'])} |")
    b = d["bench"]
    L += ["", f"## Delay and energy beside the kit (same bench)", "",
          f"The characterization engine on a 2 x 2 table (input transitions {', '.join(map(str, SLEWS_NS))} ns "
          f"(20-80 %), loads {', '.join(map(str, LOADS_PF))} pF), read at {P['slew_ns']} ns and {P['load_pf']} pF. "
          "Ours: each cell's RC extraction; the kit's: its own GDS extracted by the same Magic RC flow. Delay: the "
          "worst arc (50 %-50 %; for a dynamic cell its evaluate and precharge arcs both count). Energy: one output "
          "cycle: the largest internal energy of a rising and of a falling output edge over all arcs (a dynamic cell: "
          f"an evaluate and a precharge edge) plus C_load x VDD^2. {b['sessions']} sessions, {b['sims']} simulations, {b['wall_s']} s wall.", ""]
    for c in CORNERS:
        L += [f"### {c}", "", "| cell | worst arc | delay ps | energy fJ | kit cell | kit worst arc | kit delay ps | "
              "kit energy fJ | delay ratio | energy ratio |", "|---|---|---|---|---|---|---|---|---|---|"]
        for n, cd in d["cells"].items():
            o = b.get(c, {}).get(n)
            if not o:
                continue
            k = b[c].get(cd["kit"], {})
            L.append(f"| {n} | {o['arc']} | {_f(o['delay_ps'])} | {_f(o['energy_fj'], 2)} | {cd['kit'].split('__')[-1]} | "
                     f"{k.get('arc', '-')} | {_f(k.get('delay_ps'))} | {_f(k.get('energy_fj'), 2)} | "
                     f"{_ratio(o['delay_ps'], k.get('delay_ps'))} | {_ratio(o['energy_fj'], k.get('energy_fj'))} |")
        L.append("")
    L += before_after(d)
    L += routed.markdown(d["mux_routed"])
    q = d["qmux"]
    any_c = next(iter(q.values()))
    r0 = next(iter(any_c.values()))
    L += ["## The qmux forms beside sky130_fd_sc_hd__a22o_1 (the sizing loop's bench)", "",
          f"`sim.dynamic` `measure` bench (load {r0['load_ff']} fF, input ramps {r0['slew_ps']} ps 0-100 %) on the "
          "RC extractions; a22o_1 from its own GDS by the same Magic flow, wrapped on the qmux pins (CI1=A1, IN1=A2, "
          "CI2=B1, IN2=B2, Z=X) under qmux_d3lin's protocol (its 'precharge' is the output falling when IN1, IN2 fall). "
          "Precharge: last precharge input's 50 % to Z at 10 %; evaluation: worst input 50 % to Z 50 %; energy: one "
          "2 ns cycle with every input evaluating (idle: function false), incl. the load.", "",
          "| corner | cell | area um2 | precharge ps | evaluation ps | energy fJ/cycle | idle fJ/cycle |",
          "|---|---|---|---|---|---|---|"]
    for c, row in q.items():
        for n, r in row.items():
            area = d["cells"][n]["area_um2"] if n in d["cells"] else kit_area(n)
            L.append(f"| {c} | {n} | {area} | {_f(r['precharge_ps'])} | {_f(r['eval_ps'])} | {_f(r['energy_fj'], 2)} | "
                     f"{_f(r['energy_idle_fj'], 2)} |")
    p = d["paper"]
    L += ["", "## The paper's ratios beside ours (no pass mark)", "",
          f"The paper's numbers are its own ({PAPER_TITLE}, Tables 1-3; its chip is {PAPER_PROCESS}, "
          f"{PAPER_PROCESS_WHERE}; its own cells); only the ratios are "
          f"recomputed. Ours: the cells above and the routed shifters ({p.get('shifter_source', 'reports/shifter.json: not present')}).", "",
          "| ratio (domino / D3L) | paper | ours |", "|---|---|---|",
          f"| qmux area (table 2: 251.64 / 231.14 um2) | {p['paper']['qmux_area_dom_over_d3l']} | "
          + (f"{p['ours_cells']['qmux_area_dom_over_d3lin']} (vs d3lin), {p['ours_cells']['qmux_area_dom_over_d3lci']} (vs d3lci) |"
             if p.get("ours_cells") else "not checked (run `make check`) |")]
    for key, label in (("power_dom_over_d3l_ones", "power, inputs all 1 (table 1 totals)"),
                       ("power_dom_over_d3l_zeros", "power, inputs all 0 (table 1 totals)"),
                       ("precharge_dom_over_d3l", "precharge time (table 3)"),
                       ("evaluation_dom_over_d3l", "evaluation time (table 3)")):
        ours = ", ".join(f"{c}: {v[key]}" for c, v in p.get("ours_shifters", {}).items()) or "-"
        L.append(f"| {label} | {p['paper'][key]} | {ours} |")
    ci = d.get("ci")
    L += ["", "## CI stage times", ""]
    if ci:
        made = f"of commit {ci['commit']}" if ci.get("commit") else "its commit not recorded"
        L += [f"From build/reports/ci_stages.json (the last `make test` on this machine, {made}): {ci['passed']} passed, "
              f"{ci['failed']} failed, {ci['wall_s']} s wall" + (f" on {ci['nproc']} cores" if ci.get("nproc") else "") + ".", "",
              "Seconds: the stage's tests and fixtures on its pytest-xdist worker. `make test` runs two workers, the "
              "place-and-route blocks (test_block, test_shifter, with test_runfolders) beside all other stages, so the two groups' seconds "
              "overlap and the wall time is about the larger group's sum.", "",
              "| stage | what | passed | failed | skipped | seconds |", "|---|---|---|---|---|---|"]
        for s in ci["stages"]:
            L.append(f"| {s['stage']} | {s['what']} | {s['passed']} | {s['failed']} | {s['skipped']} | {s['seconds']} |")
    else:
        L.append("No build/reports/ci_stages.json: run `make test` before `make report`.")
    L += ["", f"Report run: {d['wall_s']} s wall.", ""]
    return "\n".join(L)


def before_after(d: dict) -> list[str]:
    """The section that sets this run's sites, delay and energy beside an earlier commit's and the kit's
    (sky130_fd_sc_hs sites: our 3.33 um template and 0.48 um site)."""
    prev = d.get("before")
    if not prev:
        return []
    L = [f"## Before and after: this run beside commit {prev['rev']}", "",
         f"Commit {prev['rev']}'s figures are its committed reports/library.json (`make report REPORT_BEFORE="
         f"{prev['rev']}`); this run's are the tables above. Delay and energy at tt on the same bench and point. "
         "hs: the sites of the same function and drive in sky130_fd_sc_hs.", "",
         "| cell | sites before -> now | hs sites | delay tt ps before -> now | energy tt fJ before -> now | "
         "kit cell | kit delay tt ps | kit energy tt fJ |", "|---|---|---|---|---|---|---|---|"]
    b = d["bench"].get("tt", {})
    for n, c in d["cells"].items():
        o, k = prev["cells"].get(n, {}), b.get(c["kit"], {})
        ot, nt = o.get("tt") or {}, b.get(n) or {}
        L.append(f"| {n} | {_f(o.get('sites'))} -> {c['sites']} | {_f(c.get('kit_hs_sites'))} | "
                 f"{_f(ot.get('delay_ps'))} -> {_f(nt.get('delay_ps'))} | {_f(ot.get('energy_fj'), 2)} -> "
                 f"{_f(nt.get('energy_fj'), 2)} | {c['kit'].split('__')[-1]} | {_f(k.get('delay_ps'))} | "
                 f"{_f(k.get('energy_fj'), 2)} |")
    return L + [""]


def write(d: dict, out: Path | None = None) -> Path:
    out = Path(out or OUT)
    out.parent.mkdir(parents=True, exist_ok=True)
    for path, text in ((out, markdown(d)), (out.with_suffix(".json"), json.dumps(d, indent=1) + "\n")):
        tmp = path.with_suffix(path.suffix + ".tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return out
