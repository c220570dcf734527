"""Accuracy of the engine against the kit: characterize kit hd cells from the kit's own SPICE
netlist (read where it lies) with the same engine and writer, compare with the kit's Liberty.

    python -m etchsizer.char.kit [-o reports/char_accuracy.md] [cells...]

The kit netlist writes sizes as w=650000u l=150000u: with the models' scale of 1e-6 that is
0.65 um; `device_sizes` checks it by asking ngspice (`show`) for every device's W and L.
"""
from __future__ import annotations

import argparse
import re
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from ..sim.spiceinit import run_batch
from ..tools import BUILD, PROJECT, spice_models
from . import libparse, liberty, run, specs
from .engine import subckt_block

CELLS = ("sky130_fd_sc_hd__a22o_1", "sky130_fd_sc_hd__inv_1")
CORNERS = ("tt", "ss")
REPORT = PROJECT / "reports" / "char_accuracy.md"


def _units(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    mult = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "k": 1e3}[m.group(2).lower()]
    return float(m.group(1)) * mult


def device_sizes(cell: str, corner: str = "tt") -> list[dict]:
    """Per device: W and L written in the kit netlist and as ngspice sees them (metres)."""
    block, ports = subckt_block(specs.kit_spice(), cell)
    devs = []
    for line in block[1:-1]:
        toks = line.split()
        if toks and toks[0][0] in "xX":
            kv = dict(t.split("=", 1) for t in toks if "=" in t)
            devs.append({"name": toks[0].lower(), "model": [t for t in toks if "=" not in t][-1],
                         "w_written": _units(kv["w"]), "l_written": _units(kv["l"])})
    conn = " ".join("vp" if p in ("VPWR", "VPB") else "0" for p in ports)
    deck = ["* sizes", f".lib {spice_models()} {corner}"] + block + \
           ["vp vp 0 1.8", f"xdut {conn} {cell}", ".control", "op", "show all", ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="etchsizer-sizes-") as wd:
        Path(wd, "d.spice").write_text("\n".join(deck) + "\n")
        out = run_batch(wd, "d.spice").stdout
    # `show all` prints blocks: a 'device' row naming the devices, then one row per parameter
    seen: dict[str, dict] = {}
    names: list[str] = []
    for line in out.splitlines():
        toks = line.split()
        if not toks:
            continue
        if toks[0] == "device":
            names = toks[1:]
        elif toks[0] in ("w", "l") and names and len(toks) == len(names) + 1:
            for n, v in zip(names, toks[1:]):
                m = re.match(r"m\.xdut\.(x[^.]+)\.", n)
                if m:
                    seen.setdefault(m.group(1), {})[toks[0]] = float(v)
    for d in devs:
        got = seen.get(d["name"], {})
        d["w_sim"], d["l_sim"] = got.get("w"), got.get("l")
    return devs


def _rel(ours: np.ndarray, kit: np.ndarray, power: bool) -> np.ndarray:
    if power:  # near-zero and sign-changing entries: relative to the table's largest |kit| value
        return (ours - kit) / np.max(np.abs(kit))
    return (ours - kit) / np.abs(kit)


def compare_cell(ours: libparse.Group, kit: libparse.Group) -> list[dict]:
    rows = []
    for pin in kit.find("pin"):
        if pin.attr("direction") == "input":
            op = ours.one("pin", pin.name)
            for a in ("rise_capacitance", "fall_capacitance"):
                k, o = float(pin.attr(a)), float(op.attr(a))
                rows.append({"pin": pin.name, "table": a, "kind": "cap", "mean": (o - k) / k, "max": (o - k) / k,
                             "bias": (o - k) / k, "kit": k, "ours": o})
            continue
        opin = ours.one("pin", pin.name)
        for t in pin.find("timing"):
            rp = t.attr("related_pin")
            ot = next(x for x in opin.find("timing") if x.attr("related_pin") == rp)
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                kt, ou = t.table(kind), ot.table(kind)
                assert np.allclose(kt["index_1"], ou["index_1"]) and np.allclose(kt["index_2"], ou["index_2"])
                r = _rel(np.array(ou["values"]), np.array(kt["values"]), False)
                rows.append({"pin": f"{rp}->{pin.name}", "table": kind, "kind": "timing", "mean": float(np.mean(np.abs(r))),
                             "max": float(np.max(np.abs(r))), "bias": float(np.mean(r)),
                             "worst_at": np.unravel_index(np.argmax(np.abs(r)), r.shape)})
        for ip in pin.find("internal_power"):
            rp = ip.attr("related_pin")
            oi = next(x for x in opin.find("internal_power") if x.attr("related_pin") == rp)
            for kind in ("rise_power", "fall_power"):
                kt, ou = ip.table(kind), oi.table(kind)
                r = _rel(np.array(ou["values"]), np.array(kt["values"]), True)
                rows.append({"pin": f"{rp}->{pin.name}", "table": kind, "kind": "power", "mean": float(np.mean(np.abs(r))),
                             "max": float(np.max(np.abs(r))), "bias": float(np.mean(r)),
                             "worst_at": np.unravel_index(np.argmax(np.abs(r)), r.shape)})
    kl = float(kit.attr("cell_leakage_power"))
    ol = float(ours.attr("cell_leakage_power"))
    rows.append({"pin": "-", "table": "cell_leakage_power", "kind": "leak", "mean": (ol - kl) / kl, "max": (ol - kl) / kl,
                 "bias": (ol - kl) / kl, "kit": kl, "ours": ol})
    return rows


SOURCES = {"spice": "kit SPICE netlist", "gds_rc": "kit GDS, our Magic RC extraction"}


def extract_kit(cell: str, workdir: Path) -> Path:
    """RC netlist of a kit cell: our Magic flow (signoff.magic.extract) on the kit's GDS where it lies."""
    from ..signoff import magic
    from ..tools import kit_file
    gds = kit_file("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    return Path(magic.extract(gds, cell, None, Path(workdir) / cell)["rc"])


def drive_ratio(ours: libparse.Group, kit: libparse.Group) -> dict:
    """ours / kit at the fastest slew and the largest load (the load-dominated corner of the tables,
    where the delay is set by the driving device's current), for the first output's first arc."""
    out = next(p for p in kit.find("pin") if p.attr("direction") == "output")
    kt = out.find("timing")[0]
    ot = next(t for t in ours.one("pin", out.name).find("timing") if t.attr("related_pin") == kt.attr("related_pin"))
    r = {"arc": f"{kt.attr('related_pin')}->{out.name}"}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        r[kind] = ot.table(kind)["values"][0][-1] / kt.table(kind)["values"][0][-1]
    return r


def accuracy(cells=CELLS, corners=CORNERS, jobs: int | None = None, out=sys.stdout) -> dict:
    t0 = time.perf_counter()
    wd = BUILD / "char" / "kit"
    rc = {c: extract_kit(c, wd / "extract") for c in cells}
    tasks = [("kit", c, k) for k in corners for c in cells] + [(f"kit:{rc[c]}", c, k) for k in corners for c in cells]
    res = run.run_tasks(tasks, jobs, out, workdir=wd)
    wall = time.perf_counter() - t0
    report = {"wall_s": wall, "sims": sum(r["stats"]["sims"] for r in res), "corners": {}, "sizes": {},
              "tasks": len(tasks)}
    for k in corners:
        report["corners"][k] = {}
        for src in SOURCES:
            rk = [r for t, r in zip(tasks, res) if t[2] == k and (t[0] == "kit") == (src == "spice")]
            path = liberty.write(rk, k, wd / liberty.lib_filename(k, f"kitchar_{src}"), prefix=f"kitchar_{src}")
            ours = libparse.read(path)
            for c in cells:
                kit = libparse.cell_block(specs.kit_lib(k), c)
                report["corners"][k].setdefault(c, {})[src] = compare_cell(ours.one("cell", c), kit)
                report.setdefault("drive", []).append(dict(corner=k, cell=c, source=src,
                                                           **drive_ratio(ours.one("cell", c), kit)))
    for c in cells:
        report["sizes"][c] = device_sizes(c)
    report["results"] = res
    return report


def _pct(x: float) -> str:
    return f"{x * 100:.1f} %"


def markdown(rep: dict, notes: str = "") -> str:
    L = ["# Characterization accuracy against the kit (issue 5)", "",
         "Generated by `python -m etchsizer.char.kit` (writes this file; the numbers below are measured by that run). "
         f"The kit's hd cells {', '.join('`' + c + '`' for c in CELLS)} were characterized with the same engine and "
         "Liberty writer as our cells (`etchsizer.char.engine`, `etchsizer.char.liberty`: worst case over the "
         "sensitising side conditions, 20/80 % slews, 50 % delays), their function from the kit's Verilog "
         "(iverilog), at the kit's own table indices, and compared point by point with the kit's Liberty "
         "(`sky130_fd_sc_hd__tt_025C_1v80.lib`, `sky130_fd_sc_hd__ss_100C_1v60.lib`). Two netlists per cell:", "",
         "- **spice**: the kit's own `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, read where it lies "
         "(devices only: no wiring parasitics, and ad = as = pd = ps = 0, so no junction capacitance);",
         "- **gds_rc**: the kit's GDS extracted with our own Magic RC flow (the one our cells use), as a measure of "
         "what the layout parasitics add.", "",
         f"Run: {rep['tasks']} (cell, corner, netlist) sessions, {rep['sims']} simulations, {rep['wall_s']:.0f} s wall "
         "(on a shared machine).", "",
         "## Device sizes as simulated (kit netlist)", "",
         "The kit netlist writes `w=650000u l=150000u`; with the models' scale of 1e-6 that is 0.65 um. "
         "ngspice's `show` after `op` reports:", "",
         "| cell | device | model | W written (scaled) | W simulated (m) | L simulated (m) |", "|---|---|---|---|---|---|"]
    for c, devs in rep["sizes"].items():
        for d in devs:
            L.append(f"| {c} | {d['name']} | {d['model']} | {d['w_written']:.4g} | {d['w_sim']:.4g} | {d['l_sim']:.4g} |")
    L += ["", "## Differences per table", "",
          "Relative difference = (ours - kit) / |kit| per table point: mean of |.|, max of |.|, and the signed mean "
          "(bias; negative = ours faster / smaller). Power tables change sign and pass through zero, so there the "
          "difference is divided by the table's largest |kit| value instead. Capacitance and leakage are single "
          "numbers: the three columns are |d|, |d| and d.", ""]
    for k, cells in rep["corners"].items():
        for c, by in cells.items():
            L += [f"### {c}, {k}", "",
                  "| arc / pin | table | spice mean | spice max | spice bias | gds_rc mean | gds_rc max | gds_rc bias |",
                  "|---|---|---|---|---|---|---|---|"]
            for r1, r2 in zip(by["spice"], by["gds_rc"]):
                assert (r1["pin"], r1["table"]) == (r2["pin"], r2["table"])
                cells_ = []
                for r in (r1, r2):
                    cells_ += [_pct(abs(r["mean"])), _pct(abs(r["max"])), f"{r['bias'] * 100:+.1f} %"]
                extra = f" (kit {r1['kit']:.4g}; ours {r1['ours']:.4g} / {r2['ours']:.4g})" if "kit" in r1 else ""
                L.append(f"| {r1['pin']} | {r1['table']}{extra} | " + " | ".join(cells_) + " |")
            L.append("")
    L += ["## Summary", "", "| corner | netlist | delay+transition: mean / max / bias | internal power: mean / max / bias | "
          "pin cap: mean abs / bias | leakage (ours / kit) |", "|---|---|---|---|---|---|"]
    for k, cells in rep["corners"].items():
        for src in SOURCES:
            rows = [r for by in cells.values() for r in by[src]]
            t = [r for r in rows if r["kind"] == "timing"]
            p = [r for r in rows if r["kind"] == "power"]
            cp = [r for r in rows if r["kind"] == "cap"]
            lk = [r for r in rows if r["kind"] == "leak"]
            L.append(f"| {k} | {src} | {_pct(np.mean([r['mean'] for r in t]))} / {_pct(max(r['max'] for r in t))} / "
                     f"{np.mean([r['bias'] for r in t]) * 100:+.1f} % | {_pct(np.mean([r['mean'] for r in p]))} / "
                     f"{_pct(max(r['max'] for r in p))} / {np.mean([r['bias'] for r in p]) * 100:+.1f} % | "
                     f"{_pct(np.mean([abs(r['bias']) for r in cp]))} / {np.mean([r['bias'] for r in cp]) * 100:+.1f} % | "
                     + ", ".join(f"{r['ours']:.3g} / {r['kit']:.3g} nW" for r in lk) + " |")
    L.append("")
    L += ["## Load-dominated corner (fastest slew, largest load): ours / kit", "",
          "| corner | cell | arc | netlist | cell_rise | cell_fall | rise_transition | fall_transition |",
          "|---|---|---|---|---|---|---|---|"]
    for d in rep["drive"]:
        L.append(f"| {d['corner']} | {d['cell']} | {d['arc']} | {d['source']} | {d['cell_rise']:.3f} | "
                 f"{d['cell_fall']:.3f} | {d['rise_transition']:.3f} | {d['fall_transition']:.3f} |")
    L.append("")
    if notes:
        L += [notes, ""]
    return "\n".join(L)


NOTES = """## What explains the differences

The statements below read the tables above; where a cause is inferred rather than measured, it says so.

- **Device sizes are right.** The kit netlist's `w=650000u` simulates as 0.65 um (table "Device sizes"), so
  the differences do not come from a units error.
- **Parasitics explain a large part.** The kit SPICE netlist has no wiring R/C and zero junction areas, and it
  comes out faster than the kit's Liberty at both corners ("spice" bias negative for a22o_1). With our Magic RC
  extraction of the kit's own GDS ("gds_rc") the same cells get slower by tens of percent and the input
  capacitance rises above the kit's. So the kit's tables sit between a netlist without parasitics and our
  extraction of its layout. Our extraction (extresist plus every coupling cap down to 0.01 fF) may be heavier
  than the one the kit was characterized from (inferred).
- **The models differ too (inferred).** After RC extraction the sign of the remaining bias differs between
  the corners: at tt we are slower than the kit, at ss faster. In the load-dominated corner (table above) the
  delay follows the driving transistor's current. There rise and fall differ in opposite directions,
  with or without parasitics: the pull-up (pfet_01v8_hvt) is weaker relative to the kit than the pull-down
  (nfet_01v8). RC extraction cannot cause that. The likely cause is that the kit's Liberty was characterized
  with a model release other than the one installed here.
- **Near-zero delays.** At the slowest input slews with the smallest loads the delay passes through zero (the
  output switches before the input reaches 50 %). There a small absolute difference is a large relative one,
  and most of the large "max" entries of the inv_1 timing tables come from those points.
- **Internal power agrees best.** It is dominated by the 1/2 C V^2 split-model term and the short-circuit
  charge, and both follow the kit's convention (energy from VPWR and VPB, less 1/2 C_load V^2).
- **Leakage is what the installed models give.** At ss 100C they give orders of magnitude less off-current
  than the kit's Liberty states, so the kit value cannot come from these models at that corner. Ours is the
  models' own DC operating point. At tt the two are of the same order.
- **Pin capacitance** is the charge drawn through the input over the whole edge, divided by vdd (Miller charge
  included). It falls below the kit's value without parasitics and above it with our extraction.
"""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m etchsizer.char.kit")
    ap.add_argument("cells", nargs="*", default=list(CELLS))
    ap.add_argument("-o", "--output", default=str(REPORT))
    ap.add_argument("-j", "--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    rep = accuracy(tuple(a.cells), jobs=a.jobs)
    text = markdown(rep, NOTES)
    Path(a.output).parent.mkdir(parents=True, exist_ok=True)
    Path(a.output).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
