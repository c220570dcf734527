"""Cell datasheets: build/datasheets/<cell>.md, <cell>.png (layout with pin names), <cell>_delay.png.

Every number comes from a measured or generated file, never typed here:
- function, pin capacitance, area, delays, transitions, internal energies, leakage: the committed
  Liberty views/etchsizer__tt_025C_1v80.lib and views/etchsizer__ss_100C_1v60.lib, at the stated
  table point of etchsizer.views.verilog (entry nearest 50 ps / 5 fF on a log scale);
- size: views/etchsizer.lef (SIZE); transistors: the cell's schematic rendered with its params;
- dynamic measurements and margin tests: build/reports/<cell>.json (`python -m etchsizer check`),
  "not run" when the report is missing;
- the kit's nearest cell: its LEF SIZE and its Liberty (sky130_fd_sc_hd tt_025C_1v80), read only.
The layout PNG is drawn by klayout.lay.LayoutView (headless) from library.build_cell; the
delay-versus-load plot is drawn the same way from the Liberty tables.
"""
from __future__ import annotations

import json
import math
import re
import tempfile
from pathlib import Path

import klayout.db as db

from ..cells import library
from ..errors import EtchError
from ..tools import BUILD, pdk_root
from . import VIEWS_DIR
from ..sim.margins import NOT_APPLICABLE, TESTS, status
from .verilog import LIB_SS, LIB_TT, POINT_LOAD_PF, POINT_SLEW_NS, arcs, liberty_cells, nearest_entry

DATASHEETS = BUILD / "datasheets"
LEF_NAME = "etchsizer.lef"
KIT = "sky130_fd_sc_hd"
KIT_LIB = f"libs.ref/{KIT}/lib/{KIT}__tt_025C_1v80.lib"
KIT_LEFS = (f"libs.ref/{KIT}/lef/{KIT}.lef", f"libs.ref/{KIT}/lef/sky130_ef_sc_hd.lef")
LYP = "libs.tech/klayout/tech/sky130A.lyp"



# ---------------------------------------------------------------- sources

def lef_sizes(paths) -> dict[str, tuple[float, float]]:
    out, cur = {}, None
    for p in paths:
        for line in Path(p).read_text().splitlines():
            t = line.split()
            if len(t) >= 2 and t[0] == "MACRO":
                cur = t[1]
            elif cur and len(t) >= 4 and t[0] == "SIZE" and t[2] == "BY":
                out.setdefault(cur, (float(t[1]), float(t[3])))
    return out


def transistors(name: str) -> list[dict]:
    """Devices of the cell's schematic rendered with its params (etchsizer.cells.schematic.render)."""
    from ..cells import schematic
    with tempfile.TemporaryDirectory() as td:
        text = schematic.render(name, Path(td) / f"{name}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    out = []
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0][0] not in "xXmM" or len(tok) < 6:
            continue
        kv = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        pos = [t for t in tok[1:] if "=" not in t]
        if "w" not in kv or len(pos) < 5:
            continue
        w, m = float(kv["w"]), int(float(kv.get("m", 1)))
        out.append({"name": tok[0], "d": pos[0], "g": pos[1], "s": pos[2], "b": pos[3], "model": pos[4],
                    "w": w, "l": float(kv.get("l", 0)), "m": m, "w_total": w * m})
    return out


def report(name: str, reports: Path | None = None) -> dict | None:
    f = Path(reports or BUILD / "reports") / f"{name}.json"
    return json.loads(f.read_text()) if f.is_file() else None


MARGIN_STAGES = ("sim_tt", "sim_ss", "margins_ff", "hold_ff100")


def _fmt(v) -> str:
    if isinstance(v, dict):
        return ", ".join(f"{k} {_fmt(x)}" for k, x in v.items())
    if isinstance(v, list):
        return "[" + ", ".join(_fmt(x) for x in v) + "]"
    return "none passes" if v is None else f"{v:g}" if isinstance(v, float) else str(v)


def margin_rows(rep: dict) -> list[list[str]]:
    """One row per margin test of a dynamic cell's report: stage, test, pass/FAIL, figure, limit."""
    rows = []
    for st in MARGIN_STAGES:
        d = rep.get("stages", {}).get(st)
        if not isinstance(d, dict):
            continue
        for test, v in d.items():
            if not isinstance(v, dict):
                continue
            if test not in TESTS:
                continue
            verdict = status(v)
            if verdict == NOT_APPLICABLE:
                rows.append([st, test, "not applicable", "-", str(v.get("reason") or "-").replace("|", "/")])
            elif "figure" in v and "limit" in v:
                fig, lim = _fmt(v["figure"]), _fmt(v["limit"])
                if "z_move" in v:
                    fig += f" (Z moves {_fmt(v['z_move'])})"
                    lim += f" (Z {_fmt(v['z_limit'])})"
                fig += f": {v['figure_name']}" if v.get("figure_name") else ""
                lim += f": {v['limit_name']}" if v.get("limit_name") else ""
                rows.append([st, test, verdict, fig.replace("|", "/"), lim.replace("|", "/")])
            else:       # a test without figures (measure), or one that failed before it had any
                rows.append([st, test, verdict, "-", str(v.get("reason") or "-").replace("|", "/")])
    return rows


def _power(cell) -> dict:
    """{(output, related pin): {rise_power, fall_power: nearest entry}}"""
    out = {}
    for p in cell.find("pin"):
        for ip in p.find("internal_power"):
            d = out.setdefault((p.name, ip.attr("related_pin")), {})
            for k in ("rise_power", "fall_power"):
                if ip.find(k):
                    d[k] = nearest_entry(ip.table(k))
    return out


def _arcs_full(cell) -> list[dict]:
    """Arcs with delays and output transitions at the stated point."""
    res = arcs(cell)
    for p in cell.find("pin"):
        for t in p.find("timing"):
            a = next(x for x in res if x["out"] == p.name and x["in"] == t.attr("related_pin")
                     and x["when"] == t.attr("when"))
            for k in ("rise_transition", "fall_transition"):
                if t.find(k):
                    a[k] = nearest_entry(t.table(k))
            a["tables"] = {k: t.table(k) for k in ("cell_rise", "cell_fall") if t.find(k)}
    return res


def kit_nearest(name: str) -> tuple[str, dict]:
    """The kit's nearest cell (its family record's ``kit``) and our pin -> its pin."""
    ci = library.info(name)
    m = re.search(r"_(\d+)$", name)
    return f"{KIT}__" + ci.record.kit.cell.format(d=m.group(1) if m else "1", s=ci.typed.get("sites", 1)), \
        dict(ci.record.kit.pins)


def kit_liberty(cell: str):
    from ..char import libparse
    try:
        return libparse.cell_block(pdk_root() / KIT_LIB, cell)
    except EtchError:
        return None      # e.g. tap and fill cells have no Liberty entry


# ---------------------------------------------------------------- formatting

def ps(v_ns: float) -> str:
    return f"{v_ns * 1e3:.1f}"


def ff(v_pf: float) -> str:
    return f"{v_pf * 1e3:.3f}"


def fj(v_pj: float) -> str:
    return f"{v_pj * 1e3:.2f}"


def point(e: dict) -> str:
    return f"[{e['i']}][{e['j']}] ({ps(e['slew'])} ps, {ff(e['load'])} fF)"


def _table(head: list[str], rows: list[list]) -> list[str]:
    out = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return out


# ---------------------------------------------------------------- the sheet

def _protocol_lines(ci, tt) -> list[str]:
    """A dynamic cell's precharge protocol (its family record) and whether the Liberty marks it dont_use."""
    pr = ci.record.protocol
    out = []
    if pr is not None:
        node = "high (Z = 0)" if pr.kind == "N" else "low (Z = 1)"
        pre = ", ".join(f"{k} = {v}" for k, v in pr.precharge.items())
        rest = ", ".join(f"{k} = {v}" for k, v in pr.rest.items())
        edge = "rising" if pr.active == 1 else "falling"
        out += ["## Precharge protocol", "",
                f"- precharge: the dynamic node {pr.node} is {'precharged' if pr.kind == 'N' else 'discharged'} "
                f"{node} while {pre};",
                f"- rest: every precharge returns {rest}; the other inputs take their next value meanwhile;",
                f"- evaluate: inputs leave their rest value {pr.inactive} on a {edge} edge, and Z "
                f"{'rises' if pr.kind == 'N' else 'falls'} when the function becomes {'true' if pr.kind == 'N' else 'false'}; "
                f"Z {'falls' if pr.kind == 'N' else 'rises'} only in the precharge.", ""]
    if tt is not None:
        du = str(tt.attr("dont_use") or "").strip('"').lower() == "true"
        out += [f"Synthesis: {'dont_use (placed by hand or by a generator, not by synthesis)' if du else 'available to synthesis'} "
                f"in views/{LIB_TT}.", ""]
    return out


def markdown(name: str, views: Path | None = None, png: str | None = None, plot: str | None = None,
             reports: Path | None = None) -> str:
    views = Path(views or VIEWS_DIR)
    ci = library.info(name)
    libs = {"tt": liberty_cells(views / LIB_TT), "ss": liberty_cells(views / LIB_SS)}
    cells = {c: libs[c].get(name) for c in libs}
    tt = cells["tt"]
    sizes = lef_sizes([views / LEF_NAME])
    L = [f"# {name}", "",
         f"Generated by `python -m etchsizer datasheets` (etchsizer/views/datasheet.py) from views/{LIB_TT}, "
         f"views/{LIB_SS}, views/{LEF_NAME}, cells/{name}/ and build/reports/{name}.json; do not edit.", "",
         f"Family `{ci.family}`" + (" (draft: not yet in the library)" if ci.params.get("draft") else "") + ".", ""]
    if tt is None:
        L += [f"**Not characterized**: {name} is not in views/{LIB_TT}"
              + (" (a draft cell: kept out of the views until its margin tests pass)" if ci.params.get("draft")
                 else " (run `make char`)")
              + ". Function, pin capacitances, Liberty delays and energies are missing below; the size comes from "
              "the layout, the transistors from the schematic.", ""]

    # function
    L += ["## Function", ""]
    if tt is None:
        L += [f"Not characterized (see above); cells/{name}/{name}.v states the behaviour.", ""]
    else:
        fns = [(p.name, p.attr("function")) for p in tt.find("pin") if p.attr("direction") == "output"]
        L += [f"- {o} = `{f}`" for o, f in fns if f] or ["- no logic outputs (physical cell)"]
        L.append("")
    L += _protocol_lines(ci, tt)

    # pins
    L += ["## Pins", ""]
    if tt is not None and tt.find("pin"):
        rows = []
        for p in tt.find("pin"):
            sp = cells["ss"].one("pin", p.name) if cells["ss"] is not None else None
            cap = lambda g: ff(float(g.attr("capacitance"))) if g is not None and g.attr("capacitance") else "-"
            rows.append([p.name, p.attr("direction"), cap(p), cap(sp),
                         ff(float(p.attr("max_capacitance"))) if p.attr("max_capacitance") else "-"])
        L += _table(["pin", "direction", "capacitance tt (fF)", "capacitance ss (fF)", "max load tt (fF)"], rows)
    elif tt is None:
        from ..cells.ports import model_ports
        ins, outs = model_ports(ci.verilog, name)
        L += _table(["pin", "direction", "capacitance tt (fF)", "capacitance ss (fF)", "max load tt (fF)"],
                    [[n, d, "not characterized", "not characterized", "-"]
                     for d, ns_ in (("input", ins), ("output", outs)) for n in ns_])
    else:
        L.append("- signal pins: none")
    L += ["", "Supply pins: VPWR, VGND (rails), VPB, VNB (wells).", ""]

    # size
    L += ["## Size", ""]
    if name in sizes:
        w, h = sizes[name]
        L.append(f"- LEF SIZE {w:.3f} x {h:.3f} um = {w * h:.4f} um2")
    else:
        from . import lef
        b = lef.geometry(name).size
        w, h = b.width() * 0.001, b.height() * 0.001
        L.append(f"- layout prBoundary {w:.3f} x {h:.3f} um = {w * h:.4f} um2 ({name} is not in views/{LEF_NAME})")
    if tt is not None:
        L.append(f"- Liberty area: {tt.attr('area')} um2")
        L.append(f"- leakage (Liberty cell_leakage_power): tt {tt.attr('cell_leakage_power')} nW, "
                 f"ss {cells['ss'].attr('cell_leakage_power') if cells['ss'] is not None else '-'} nW")
    L.append("")

    # transistors
    L += ["## Transistors", "", f"From cells/{name}/{name}.spice rendered with cells/{name}/params.yaml.", ""]
    tr = transistors(name)
    if tr:
        L += _table(["device", "model", "D", "G", "S", "B", "W (um)", "L (um)", "m", "W x m (um)"],
                    [[t["name"], t["model"], t["d"], t["g"], t["s"], t["b"], f"{t['w']:g}", f"{t['l']:g}",
                      t["m"], f"{t['w_total']:g}"] for t in tr])
        tn = sum(t["w_total"] for t in tr if "nfet" in t["model"])
        tp = sum(t["w_total"] for t in tr if "pfet" in t["model"])
        L += ["", f"Total width: nfet {tn:g} um, pfet {tp:g} um ({len(tr)} devices)."]
    else:
        L.append("No devices.")
    L.append("")

    # timing
    L += ["## Delays and energies", "",
          f"Liberty tables at the stated point: the entry nearest {POINT_SLEW_NS * 1e3:g} ps input transition and "
          f"{POINT_LOAD_PF * 1e3:g} fF load on a log scale (the same point as the specify delays of "
          "views/etchsizer.v); [index_1][index_2] and the entry's (transition, load) are given per row. "
          "Energies: Liberty internal_power (rise/fall = the output edge), in fJ per transition; as in the kit's "
          "Liberty it excludes the energy of the output load, so a value can be negative.", ""]
    arcrows = {}
    if tt is not None and arcs(tt):
        rows = []
        for c in ("tt", "ss"):
            if cells[c] is None:
                continue
            pw = _power(cells[c])
            for a in _arcs_full(cells[c]):
                e = pw.get((a["out"], a["in"]), {})
                arcrows.setdefault((a["in"], a["out"]), {})[c] = a
                # a dynamic cell's input that only evaluates (or only precharges) has one edge: "-" for the other
                has = {"rise": a.get("one_edge") != "cell_fall", "fall": a.get("one_edge") != "cell_rise"}
                rows.append([c, f"{a['in']} -> {a['out']}", a["sense"], point(a["cell_rise"]),
                             *(ps(a[f"cell_{e}"]["value"]) if has[e] else "-" for e in ("rise", "fall")),
                             *(ps(a[f"{e}_transition"]["value"]) if has[e] and f"{e}_transition" in a else "-"
                               for e in ("rise", "fall")),
                             fj(e["rise_power"]["value"]) if "rise_power" in e else "-",
                             fj(e["fall_power"]["value"]) if "fall_power" in e else "-"])
        L += _table(["corner", "arc", "sense", "entry (transition, load)", "rise delay (ps)", "fall delay (ps)",
                     "rise transition (ps)", "fall transition (ps)", "rise energy (fJ)", "fall energy (fJ)"], rows)
        if plot:
            L += ["", f"Delay versus load (Liberty cell_rise / cell_fall at the stated transition index, tt and ss):",
                  "", f"![delay versus load]({plot})"]
    elif tt is not None:
        L.append("No timing arcs (constant or physical cell).")
    else:
        L.append("Not characterized.")
    L.append("")

    # report
    rep = report(name, reports)
    L += ["## Measurements and margin tests", ""]
    if rep is None:
        L += [f"Margin tests: not run (no build/reports/{name}.json: run `python -m etchsizer check {name}`).", ""]
    else:
        meas = [(c, rep["stages"].get(f"sim_{c}", {}).get("measure")) for c in ("tt", "ss")]
        meas = [(c, m) for c, m in meas if m]
        if meas:
            L += ["Dynamic-cell measurements (build/reports, extracted layout):", ""]
            rows = []
            for c, m in meas:
                en = m.get("energy_fj", {})
                rows.append([c, m.get("eval_delay_ps", "-"), m.get("precharge_z_ps", "-"),
                             en.get("evaluating", "-"), en.get("idle", "-"), m.get("load_ff", "-"),
                             ", ".join(f"{k} {v}" for k, v in m.get("cin_ff", {}).items())])
            L += _table(["corner", "evaluate delay (ps)", "precharge Z (ps)", "energy evaluating (fJ)",
                         "energy idle (fJ)", "load (fF)", "input capacitance (fF)"], rows) + [""]
        margins = margin_rows(rep)
        if margins:
            L += ["Margin tests (build/reports, extracted RC netlist; each figure against its limit, as the report names them):", ""]
            L += _table(["stage (corner)", "test", "result", "figure", "limit"], margins) + [""]
            L += ["glitch, charge_share, hold: the worst dynamic-node voltage (V) against the output inverter's "
                  "switching point VM (V) (an N block's node must stay above it, a P block's below), and the "
                  "largest move of Z (V) against its limit. keeper_weak / keeper_strong: the weakest / strongest "
                  "keeper (l, w in um) of the sweep that still passes, against the nominal keeper "
                  "(\"none passes\": no sweep point does).", ""]
        else:
            L += ["Margin tests: none for this cell (a static cell signs off by DRC, LVS and its logic against "
                  "the model at tt and ss, below).", ""]
        L += [f"Sign-off stages (build/reports/{name}.json): overall **{'pass' if rep.get('passed') else 'FAIL'}**.", ""]
        rows = []
        for st, d in rep.get("stages", {}).items():
            if not isinstance(d, dict):
                continue
            ok = d.get("passed")
            verdict = d.get("verdict", "")
            if not verdict:
                subs = [f"{k}: {'pass' if v.get('passed') else 'FAIL'} ({v['figure']} vs {v['limit']})"
                        for k, v in d.items() if isinstance(v, dict) and "figure" in v and "limit" in v
                        and not isinstance(v["figure"], dict)]
                verdict = "; ".join(subs)
            # a stage without a verdict is no pass (check._finish fails it too)
            rows.append([st, "FAIL (no verdict)" if ok is None else ("pass" if ok is True else "FAIL"),
                         str(verdict).replace("|", "/")])
        L += _table(["stage", "result", "verdict / figures"], rows) + [""]

    # kit
    kc, pinmap = kit_nearest(name)
    ksz = lef_sizes([pdk_root() / p for p in KIT_LEFS if (pdk_root() / p).is_file()])
    kl = kit_liberty(kc)
    L += ["## Kit's nearest cell", ""]
    parts = [f"**{kc}**"]
    if kc in ksz:
        w, h = ksz[kc]
        parts.append(f"area {w * h:.4f} um2 (LEF SIZE {w:.3f} x {h:.3f})")
    if kl is not None:
        parts.append(f"Liberty area {float(kl.attr('area')):g} um2")
    L.append("Kit's nearest cell: " + ", ".join(parts) + ".")
    if kl is not None and arcs(kl):
        rows = []
        back = {v: k for k, v in pinmap.items()}
        for k in arcs(kl):
            if "cell_rise" not in k or "cell_fall" not in k:
                continue
            if k["when"] and any(x["in"] == k["in"] and x["out"] == k["out"] and not x["when"] for x in arcs(kl)):
                continue
            i, o = back.get(k["in"], "-"), back.get(k["out"], "-")
            a = arcrows.get((i, o), {}).get("tt")
            # a one-edge arc of a dynamic cell (one_edge: the table it lacks): its figure and a dash
            ours = tuple(ps(a[f"cell_{e}"]["value"]) if a.get("one_edge") != f"cell_{e}" else "-"
                         for e in ("rise", "fall")) if a else \
                (("not characterized",) * 2 if tt is None else ("-", "-"))
            rows.append([f"{i} -> {o}", f"{k['in']} -> {k['out']} {k['sense'] or ''}".rstrip() + (f" when {k['when']}" if k["when"] else ""),
                         point(k["cell_rise"]), ps(k["cell_rise"]["value"]), ps(k["cell_fall"]["value"]), *ours])
        if rows:
            L += ["", f"Kit Liberty {KIT}__tt_025C_1v80 at its entry nearest the same point, against ours at tt:", ""]
            L += _table(["our arc", "kit arc", "kit entry (transition, load)", "kit rise (ps)", "kit fall (ps)",
                         "our rise (ps)", "our fall (ps)"], rows)
    elif kl is None:
        L.append(f"({kc} has no timing in the kit Liberty.)")
    L.append("")

    if png:
        L += ["## Layout", "", f"Drawn by etchsizer.cells.library.build_cell; pin names in black.", "",
              f"![layout]({png})", ""]
    return "\n".join(L)


# ---------------------------------------------------------------- pictures (klayout.lay, headless)

def _view(layout: db.Layout):
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("text-font", "2")
    lv.set_config("grid-visible", "false")
    lv.show_layout(layout, False)
    return lv


def _add_layer(lv, src: str, color: int, name: str, width: int = 1, fill: bool = False):
    import klayout.lay as lay
    lp = lay.LayerPropertiesNode()
    lp.source = src
    lp.frame_color = color
    lp.fill_color = color
    lp.width = width
    lp.dither_pattern = 0 if fill else 1
    lp.name = name
    lv.insert_layer(lv.end_layers(), lp)


def layout_png(name: str, out: Path, width: int = 1200) -> Path:
    """The cell's layout (kit layer colours) with its pin names large, as a PNG."""
    from . import lef
    ly, c = library.build_cell(name)
    g = lef.geometry(name, ly, c)
    li = ly.layer(1000, 0)
    size = int(0.3 / ly.dbu)
    for n, p in sorted(g.pins.items()):
        b = max(p.rects, key=lambda r: (r.area(), r.left, r.bottom))
        t = db.Text(n, db.Trans(b.center()))
        t.size = size
        t.halign = db.Text.HAlignCenter
        t.valign = db.Text.VAlignCenter
        c.shapes(li).insert(t)
    bb = c.dbbox()
    lv = _view(ly)
    lv.load_layer_props(str(pdk_root() / LYP))
    _add_layer(lv, "1000/0@1", 0x000000, "pin names", 2)
    lv.max_hier()
    m = 0.4
    box = db.DBox(bb.left - m, bb.bottom - m, bb.right + m, bb.top + m)
    height = max(200, int(width * box.height() / box.width()))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lv.save_image_with_options(str(out), width, height, 0, 0, 0, box, False)
    return out


_COLORS = {"tt rise": 0xd62728, "tt fall": 0x1f77b4, "ss rise": 0xff9896, "ss fall": 0x9ecae1}


def _nice(lo: float, hi: float, n: int = 5) -> list[float]:
    span = hi - lo
    step = 10 ** math.floor(math.log10(span / n))
    for f in (1, 2, 5, 10):
        if span / (step * f) <= n:
            step *= f
            break
    k = math.ceil(lo / step)
    out = []
    while k * step <= hi + 1e-12:
        out.append(k * step)
        k += 1
    return out


def delay_plot_png(name: str, out: Path, views: Path | None = None, width: int = 1000) -> Path | None:
    """Delay versus load (log load axis) of every arc at tt and ss, at the stated transition index."""
    views = Path(views or VIEWS_DIR)
    series = []
    for c, lib in (("tt", LIB_TT), ("ss", LIB_SS)):
        cell = liberty_cells(views / lib).get(name)
        if cell is None:
            continue
        for a in _arcs_full(cell):
            for edge in ("rise", "fall"):
                t = a["tables"].get(f"cell_{edge}")
                if not t:
                    continue
                i = a[f"cell_{edge}"]["i"]
                series.append((f"{c} {edge}", f"{a['in']}->{a['out']}", [x * 1e3 for x in t["index_2"]],
                               [v * 1e3 for v in t["values"][i]], t["index_1"][i] * 1e3))
    if not series:
        return None
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("plot")
    W, H = 160.0, 100.0
    xs = [x for s in series for x in s[2]]
    ys = [y for s in series for y in s[3]]
    lx0, lx1 = math.floor(math.log10(min(xs))), math.ceil(math.log10(max(xs)))
    y1 = max(ys) * 1.05
    yt = _nice(0.0, y1)
    y1 = max(y1, yt[-1])
    X = lambda x: (math.log10(x) - lx0) / (lx1 - lx0) * W
    Y = lambda y: y / y1 * H
    axis = ly.layer(1, 0)
    txt = ly.layer(2, 0)
    grid = ly.layer(3, 0)
    S = top.shapes
    S(axis).insert(db.DPath([db.DPoint(0, H), db.DPoint(0, 0), db.DPoint(W, 0)], 0))
    def T(s, x, y, h=db.Text.HAlignCenter, size=3.2):
        S(txt).insert(_dtext(s, x, y, h, db.Text.VAlignCenter, size))
    for d in range(lx0, lx1 + 1):
        x = X(10 ** d)
        S(grid).insert(db.DPath([db.DPoint(x, 0), db.DPoint(x, H)], 0))
        T(f"{10 ** d:g}", x, -4)
        for k in range(2, 10):
            if d < lx1:
                xx = X(k * 10 ** d)
                S(axis).insert(db.DPath([db.DPoint(xx, 0), db.DPoint(xx, 1.2)], 0))
    for y in yt:
        S(grid).insert(db.DPath([db.DPoint(0, Y(y)), db.DPoint(W, Y(y))], 0))
        T(f"{y:g}", -2, Y(y), db.Text.HAlignRight)
    T("output load (fF)", W / 2, -10)
    T("delay (ps)", 0, H + 4, db.Text.HAlignLeft)
    tsl = sorted({round(s[4], 1) for s in series})
    T(f"{name}: cell_rise / cell_fall vs load at input transition "
      f"{' / '.join(f'{t:g}' for t in tsl)} ps (tt / ss)", W / 2, H + 11, size=3.0)
    layers = {}
    arcs_seen = sorted({s[1] for s in series})
    for lab, arc, x, y, _ in series:
        key = lab
        if key not in layers:
            layers[key] = ly.layer(10 + len(layers), 0)
        li = layers[key]
        pts = [db.DPoint(X(a), Y(b)) for a, b in zip(x, y)]
        S(li).insert(db.DPath(pts, 0))
        for p in pts:
            S(li).insert(db.DBox(p.x - 0.7, p.y - 0.7, p.x + 0.7, p.y + 0.7))
        if len(arcs_seen) > 1:
            e = pts[-1]
            S(txt).insert(_dtext(arc, e.x + 1.5, e.y, db.Text.HAlignLeft, db.Text.VAlignCenter, 2.4))
    ly_y = H - 4
    for key, li in layers.items():
        S(li).insert(db.DPath([db.DPoint(4, ly_y), db.DPoint(12, ly_y)], 0))
        S(li).insert(db.DBox(7.3, ly_y - 0.7, 8.7, ly_y + 0.7))
        S(txt).insert(_dtext(key, 14, ly_y, db.Text.HAlignLeft, db.Text.VAlignCenter, 3.0))
        ly_y -= 5
    lv = _view(ly)
    _add_layer(lv, "3/0@1", 0xdddddd, "grid", 1)
    _add_layer(lv, "1/0@1", 0x000000, "axes", 2)
    _add_layer(lv, "2/0@1", 0x000000, "text", 1)
    for key, li in layers.items():
        info = ly.get_info(li)
        _add_layer(lv, f"{info.layer}/{info.datatype}@1", _COLORS.get(key, 0x444444), key, 3, fill=True)
    lv.max_hier()
    box = db.DBox(-20, -14, W + 24, H + 16)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lv.save_image_with_options(str(out), width, int(width * box.height() / box.width()), 0, 0, 0, box, False)
    return out


def _dtext(s, x, y, h, v, size):
    t = db.DText(s, db.DTrans(db.DVector(x, y)))
    t.size = size
    t.halign = h
    t.valign = v
    return t


def write(name: str, out_dir: Path | None = None, views: Path | None = None, reports: Path | None = None) -> dict:
    out_dir = Path(out_dir or DATASHEETS)
    out_dir.mkdir(parents=True, exist_ok=True)
    png = layout_png(name, out_dir / f"{name}.png")
    plot = delay_plot_png(name, out_dir / f"{name}_delay.png", views)
    md = out_dir / f"{name}.md"
    md.write_text(markdown(name, views, png.name, plot.name if plot else None, reports))
    characterized = name in liberty_cells(Path(views or VIEWS_DIR) / LIB_TT)
    if not characterized:
        import sys
        why = "a draft cell" if library.info(name).params.get("draft") else "run `make char`"
        print(f"etchsizer datasheets: {name} is not in views/{LIB_TT} ({why}): its datasheet has no Liberty "
              "function, capacitances, delays or energies", file=sys.stderr)
    return {"md": md, "png": png, "plot": plot, "characterized": characterized}
