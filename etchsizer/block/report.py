"""reports/shifter.md (and .json): the two routed shifters beside the paper (Data-Driven Dynamic Logic,
Tables 1-3).

Every number of ours is read from this run's build/block/<design>/report.json (written by
`python -m etchsizer block <design> --spice tt,ss`); the paper's are its own table entries, from which
only the ratios are recomputed. No pass mark.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

from ..errors import EtchError
from ..tools import PROJECT
from . import flow, platform, shifter

OUT = PROJECT / "reports" / "shifter.md"

# The paper, cited by its title and its tables (never by a file name or a line): its own numbers below, each
# entry with the table that prints it (tests/test_report.py finds each table by its caption in ../shared/seeds,
# through INDEX.md, and every number of the entry in that table).
PAPER_TITLE = "Data-Driven Dynamic Logic"
PAPER_TABLES = {"table1_mw": 1, "table2_qmux_um2": 2, "table3_ps": 3}
# its chip's process, as its abstract states it
PAPER_PROCESS = "0.6 um 5 V CMOS"
PAPER_PROCESS_WHERE = "Abstract"
PAPER = {
    "table1_mw": {"ones": {"d3l": {"logic": 3.37, "clock_buffers": 0.0, "total": 3.37},
                           "dom": {"logic": 2.91, "clock_buffers": 0.74, "total": 3.65}},
                  "zeros": {"d3l": {"logic": 0.67, "clock_buffers": 0.0, "total": 0.67},
                            "dom": {"logic": 0.34, "clock_buffers": 0.74, "total": 1.08}}},
    "table2_qmux_um2": {"d3l": 231.14, "dom": 251.64},
    "table3_ps": {"d3l": {"precharge": 418, "evaluation": 1843}, "dom": {"precharge": 302, "evaluation": 2380}},
}
FORM = {"d3l": "shifter_d3l", "dom": "shifter_dom"}


def _load(design: str) -> dict:
    p = flow.block_dir(design) / "report.json"
    if not p.is_file():
        raise EtchError(f"{p} is missing: run `python -m etchsizer block {design} --spice tt,ss` (make array)")
    r = json.loads(p.read_text())
    if not r.get("spice"):
        raise EtchError(f"{p} has no transistor-level results: rerun the block with --spice tt,ss")
    return r


def _r(a, b):
    return round(a / b, 2) if a is not None and b else None


def collect() -> dict:
    rs = {k: _load(d) for k, d in FORM.items()}
    macros = platform.lef_macros()
    area = {k: macros[shifter.FORMS[d]]["w"] * macros[shifter.FORMS[d]]["h"] for k, d in FORM.items()}
    corners = sorted(set(rs["d3l"]["spice"]) & set(rs["dom"]["spice"]))
    ours = {"qmux_um2": area, "corners": {}}
    for c in corners:
        o = {}
        for k in FORM:
            s = rs[k]["spice"][c]
            o[k] = {"precharge_ps": s["precharge_ps_worst"], "evaluation_ps": s["eval_ps_worst"],
                    "vectors": s["vectors"], "mismatches": s["mismatches"],
                    "power_mw": {"ones": s["power_10mhz_ones"], "zeros": s["power_10mhz_zeros"]},
                    "energy_pj": {"ones": s["energy_ones_pj"], "zeros": s["energy_zeros_pj"]},
                    "half_period_ns": s["half_period_ns"], "sim_s": s["seconds"]["simulate"]}
        ours["corners"][c] = o
    blocks = {k: {"design": r["design"], "die": r["die"], "drc": r["drc_count"], "lvs": r["lvs_verdict"],
                  "gate_vectors": (r.get("gate") or {}).get("vectors"),
                  "gate_passed": (r.get("gate") or {}).get("passed"),
                  "sta": {c: {"path": f"{v['startpoint']} -> {v['endpoint']}", "arrival_ns": v["arrival_ns"]}
                          for c, v in r["sta"].items()},
                  "instances": sum(n for m, n in r["instances"].items() if not m.startswith(("es_fill", "es_tap"))),
                  "seconds": r["seconds"]} for k, r in rs.items()}
    return {"paper": PAPER, "ours": ours, "blocks": blocks, "arrays": arrays(rs, macros), "twins": twins()}


ARRAY_COMMAND = "python -m etchsizer block {design} --spice tt,ss"


def arrays(rs: dict, macros: dict) -> dict:
    """The arrays' evaluation, precharge and full cycle (precharge + evaluation, worst of each), their
    std-cell area (every instance but tap and fill, LEF sizes) and energy per operation (the mean over the
    seeded random vectors of the energy per cycle, logic and pck tree), per corner."""
    out = {}
    for k, r in rs.items():
        inst = {m: n for m, n in r["instances"].items() if not m.startswith(("es_fill", "es_tap"))}
        a = {"design": r["design"], "command": ARRAY_COMMAND.format(design=r["design"]),
             "cells": sum(inst.values()), "area_um2": round(sum(macros[m]["w"] * macros[m]["h"] * n
                                                               for m, n in inst.items()), 4), "corners": {}}
        for c, sp in r["spice"].items():
            rand = [x["energy_pj"]["logic"] + x["energy_pj"]["clock_buffers"] for x in sp["rows"]
                    if x["tag"].startswith("random")]
            ev, pre = sp["eval_ps_worst"], sp["precharge_ps_worst"]
            a["corners"][c] = {"evaluation_ns": ev / 1e3 if ev is not None else None,
                               "precharge_ns": pre / 1e3 if pre is not None else None,
                               "cycle_ns": (ev + pre) / 1e3 if ev is not None and pre is not None else None,
                               "energy_op_pj": sum(rand) / len(rand) if rand else None,
                               "sta_arrival_ns": r["sta"].get(c, {}).get("arrival_ns")}
        out[k] = a
    return out


def twins() -> dict:
    """The static twins' figures from build/block/shifter_static_<platform>/report.json (twin.py); a twin
    not run is listed with the command that makes it."""
    from . import twin
    out = {}
    for plat in twin.PLATFORMS:
        p = flow.block_dir(twin.block_name(plat)) / "report.json"
        if not p.is_file():
            out[plat] = {"run": False, "command": f"python -m etchsizer block {twin.DESIGN} --platform {plat}"}
            continue
        r = json.loads(p.read_text())
        sta = {c: {g: v[g]["arrival_ns"] for g in twin.STA_GROUPS} | {"worst_path": v["worst"]["path"]}
               for c, v in r["sta"].items()}
        sp = {c: {"energy_op_pj": v["energy_op_pj"], "energy_zeros_pj": v["energy_zeros_pj"],
                  "energy_ones_pj": v["energy_ones_pj"], "settle_ns_worst": (v["settle_ps_worst"] or 0) / 1e3,
                  "vectors": v["vectors"], "mismatches": v["mismatches"]} for c, v in (r.get("spice") or {}).items()}
        out[plat] = {"run": True, "design": r["design"], "command": r["command"], "cells": r["cells"],
                     "area_um2": r["area_um2"], "drc": r["drc_count"], "lvs": r["lvs_verdict"],
                     "lvs_cells_side": r["lvs_cells_side"], "gate_vectors": r["gate"]["vectors"],
                     "gate_passed": r["gate"]["passed"], "passed": twin.passed(r), "sta": sta,
                     "sta_note": r.get("sta_note"), "spice": sp, "instances": r["instances"]}
    return out


def twin_markdown(d: dict) -> list[str]:
    """The static twins beside the arrays (issue 39)."""
    A, T = d["arrays"], d["twins"]
    f = lambda v, n=3: "-" if v is None else f"{v:.{n}f}"
    L = ["", "## The static twins beside the arrays", "",
         "The static twin: the shifter's function as RTL (`etchsizer/block/rtl/shifter_static.v`), synthesized by "
         "ORFS's own Yosys/ABC onto our static cells (ours), onto sky130_fd_sc_hs (hs) and onto sky130_fd_sc_hs "
         "restricted to the functions of our static cells (hs menu; the mapping: `etchsizer/block/twin.py`); a "
         "virtual clock of 10 ns, input and output delays 0, 5 fF on every output; STA with the routed SPEF "
         "(OpenRCX). Worst path: any input to y; data path: d to y. Energy per operation: transistor level "
         "(Magic extraction with parasitic C, ngspice), the mean over the arrays' 16 seeded random vectors, "
         "each held one cycle of the arrays' period (6 ns at tt). The arrays: evaluation and precharge as "
         "in table 3 (worst), the full cycle is their sum; their energy per operation: the mean energy per "
         "cycle (logic and pck tree) over the same vectors. Std-cell area: every instance but tap and fill "
         "(and hs decap) at its LEF size.", "",
         "| form | cells | std-cell area (um2) | corner | worst path (ns) | data path d->y (ns) | amt->y (ns) | "
         "evaluation (ns) | precharge (ns) | full cycle (ns) | energy/op (pJ) | sign-off | command |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for k, a in A.items():
        for c, v in a["corners"].items():
            L.append(f"| {a['design']} array | {a['cells']} | {a['area_um2']:.1f} | {c} | - | - | - | "
                     f"{f(v['evaluation_ns'])} | {f(v['precharge_ns'])} | {f(v['cycle_ns'])} | "
                     f"{f(v['energy_op_pj'])} | see the blocks table | `{a['command']}` |")
    for plat, t in T.items():
        if not t["run"]:
            L.append(f"| static twin, {plat} | not run | | | | | | | | | | | `{t['command']}` |")
            continue
        so = (f"DRC {t['drc']}, LVS {t['lvs'] or 'no verdict'}, gate {t['gate_vectors']} "
              f"{'pass' if t['gate_passed'] else 'FAIL'}" + ("" if t["passed"] else " (FAILED)"))
        corners = ["tt", "ss"] + sorted(set(t["sta"]) - {"tt", "ss"})
        for c in corners:
            s = t["sta"].get(c)
            e = t["spice"].get(c, {}).get("energy_op_pj")
            if s is None:
                L.append(f"| static twin, {plat} | {t['cells']} | {t['area_um2']:.1f} | {c} | "
                         f"{t['sta_note'] or 'not timed'} | | | | | | {f(e)} | {so} | `{t['command']}` |")
                continue
            L.append(f"| static twin, {plat} | {t['cells']} | {t['area_um2']:.1f} | {c} | {f(s['worst'])} | "
                     f"{f(s['d'])} | {f(s['amt'])} | - | - | - | {f(e)} | {so} | `{t['command']}` |")
    hs = T.get("hs", {})
    if hs.get("run") and "tt" in hs["sta"]:
        w = hs["sta"]["tt"]["worst"]
        L += ["", f"Against the full-hs twin at tt (worst path {w:.3f} ns, {hs['area_um2']:.1f} um2"
              + (f", {hs['spice']['tt']['energy_op_pj']:.3f} pJ/op" if "tt" in hs["spice"] else "") + "):", "",
              "| form | full cycle / hs worst path | area / hs area | energy/op / hs energy/op |", "|---|---|---|---|"]
        eh = hs["spice"].get("tt", {}).get("energy_op_pj")
        for k, a in A.items():
            v = a["corners"].get("tt", {})
            L.append(f"| {a['design']} | {_r(v.get('cycle_ns'), w)} | {_r(a['area_um2'], hs['area_um2'])} | "
                     f"{_r(v.get('energy_op_pj'), eh)} |")
        for plat, t in T.items():
            if t["run"] and plat != "hs" and "tt" in t["sta"]:
                L.append(f"| static twin, {plat} (worst path) | {_r(t['sta']['tt']['worst'], w)} | "
                         f"{_r(t['area_um2'], hs['area_um2'])} | {_r(t['spice'].get('tt', {}).get('energy_op_pj'), eh)} |")
    for plat, t in T.items():
        if t["run"]:
            L.append("")
            L.append(f"- {plat}: LVS cells' side: {t['lvs_cells_side']}; worst path at tt: "
                     f"{t['sta'].get('tt', {}).get('worst_path', '-')}"
                     + (f"; {t['sta_note']}" if t["sta_note"] else ""))
    return L


def markdown(d: dict) -> str:
    P, O, B = d["paper"], d["ours"], d["blocks"]
    L = ["# The 16-bit shifter, domino and D3L, beside the paper",
         "",
         "Generated by `python -m etchsizer shifter-report` from this run's `build/block/shifter_{d3l,dom}/report.json` "
         "(`make array`). Ours: the routed blocks (ORFS on our platform), extracted by Magic with parasitic C "
         "(cells as subcircuits), simulated in ngspice with the kit's models; the paper: a 0.6 um 5 V chip, its "
         "tables 1-3, of which only the ratios are comparable. No pass mark. Mapping of rows and control: "
         "`etchsizer/block/shifter.py`.",
         "",
         "## The blocks",
         "",
         "| form | cells (no tap/fill) | die (um) | Magic DRC | netgen LVS | gate-level vectors | STA tt (arrival, path) | STA ss |",
         "|---|---|---|---|---|---|---|---|"]
    for k, b in B.items():
        L.append(f"| {b['design']} | {b['instances']} | {b['die']} | {b['drc']} | {b['lvs']} | "
                 f"{b['gate_vectors']} ({'pass' if b['gate_passed'] else 'FAIL'}) | "
                 f"{b['sta']['tt']['arrival_ns']:.3f} ns ({b['sta']['tt']['path']}) | {b['sta']['ss']['arrival_ns']:.3f} ns |")
    L += ["", "## Table 3: precharge and evaluation time (ps)", "",
          "Ours: evaluation = pck rising to the last output rising (50 %), precharge = pck falling to the last output "
          "falling (50 %), worst over the vectors (the paper's two cases and 16 seeded random ones).", "",
          "| | paper D3L | paper domino | paper domino/D3L | " +
          " | ".join(f"ours D3L {c} | ours domino {c} | ours domino/D3L {c}" for c in O["corners"]) + " |",
          "|---|---|---|---|" + "---|---|---|" * len(O["corners"])]
    for key, name in (("precharge", "precharge"), ("evaluation", "evaluation")):
        pd3, pdo = P["table3_ps"]["d3l"][key], P["table3_ps"]["dom"][key]
        row = f"| {name} | {pd3} | {pdo} | {_r(pdo, pd3)} |"
        for c, o in O["corners"].items():
            a, b = o["d3l"][f"{key}_ps"], o["dom"][f"{key}_ps"]
            row += f" {a:.0f} | {b:.0f} | {_r(b, a)} |"
        L.append(row)
    L += ["", "## Table 1: power at 10 MHz (mW)", "",
          "Ours: energy per cycle of the steady second cycle of each case x 10 MHz, plus the idle power for the rest "
          "of the 100 ns period; 'clock buffers' is our es_buf_2 tree on pck (its own supply in the simulation); in "
          "the D3L block it drives only the interfaces, in the domino block also the 80 qmux feet.", ""]
    for c, o in O["corners"].items():
        L += [f"### {c}", "", "| inputs | part | paper D3L | paper domino | ours D3L | ours domino |", "|---|---|---|---|---|---|"]
        for case, lab in (("ones", "all 1"), ("zeros", "all 0")):
            for part, pl in (("logic", "logic"), ("clock_buffers", "clock buffers"), ("total", "total")):
                pp = P["table1_mw"][case]
                od, oo = o["d3l"]["power_mw"][case], o["dom"]["power_mw"][case]
                key = "total_mw" if part == "total" else f"{part}_mw"
                L.append(f"| {lab} | {pl} | {pp['d3l'][part]} | {pp['dom'][part]} | {od[key]:.4f} | {oo[key]:.4f} |")
            pp = P["table1_mw"][case]
            L.append(f"| {lab} | domino/D3L total | {_r(pp['dom']['total'], pp['d3l']['total'])} | | "
                     f"{_r(o['dom']['power_mw'][case]['total_mw'], o['d3l']['power_mw'][case]['total_mw'])} | |")
        L.append("")
    a = O["qmux_um2"]
    L += ["## Table 2: qmux cell area (um2)", "",
          "| | D3L | domino | domino/D3L |", "|---|---|---|---|",
          f"| paper | {P['table2_qmux_um2']['d3l']} | {P['table2_qmux_um2']['dom']} | "
          f"{_r(P['table2_qmux_um2']['dom'], P['table2_qmux_um2']['d3l'])} |",
          f"| ours (es_qmux_d3lci_1, es_qmux_dom_1) | {a['d3l']:.4f} | {a['dom']:.4f} | {_r(a['dom'], a['d3l'])} |", "",
          "## Stage times (s)", "", "| form | " + " | ".join(sorted(B['d3l']['seconds'])) + " |",
          "|---|" + "---|" * len(B["d3l"]["seconds"])]
    for k, b in B.items():
        L.append(f"| {b['design']} | " + " | ".join(str(b["seconds"].get(s, "")) for s in sorted(B["d3l"]["seconds"])) + " |")
    L += twin_markdown(d)
    return "\n".join(L) + "\n"


TWINS_JSON = PROJECT / "reports" / "shifter_static.json"


def write(out: Path = OUT) -> Path:
    """reports/shifter.md and .json, and the static twins' figures alone in reports/shifter_static.json."""
    d = collect()
    out.parent.mkdir(parents=True, exist_ok=True)
    tw = out.parent / TWINS_JSON.name
    for path, text in ((out, markdown(d)), (out.with_suffix(".json"), json.dumps(d, indent=1) + "\n"),
                       (tw, json.dumps({"twins": d["twins"]}, indent=1) + "\n")):
        tmp = path.with_suffix(path.suffix + ".tmp")
        tmp.write_text(text)
        os.replace(tmp, path)
    return out
