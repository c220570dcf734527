"""Damage campaign: plant each known fault on a copy, run the check that must catch it, and run the same
check on the undamaged copy (which must pass), so a check that cannot fail, or always fails, shows.

Every damage is made by code on a fresh in-memory layout or on a copy of a view under build/damage/;
the sources in cells/, etchsizer/ and views/ are only read.  ``run()`` runs the independent jobs
(DRC, extraction + LVS, LEF check, re-simulation, re-characterization) in spawn processes, one job per
process, and writes build/reports/damage.md and damage.json.

Damages (target cell, check(s)):

* ``drc_below``     li1 box 20 nm closer to the VGND rail than li.3 (es_inv_1 between taps): Magic DRC
                    and the kit's KLayout DRC flag li.3 (our relaxed check flags it too, not asserted);
* ``relaxed_at_min`` the same box at exactly the kit minimum: only our relaxed check flags li.3; Magic
                    and the kit deck must stay clean (a check marked "must stay clean" in the table);
* ``only_contact``  both licons of es_inv_1's N-side Y drain removed (its only contacts): LVS;
* ``one_of_two``    one of those two licons removed: our two-cut check (two-cuts.licon1);
* ``keeper:<cell>`` both licons of the keeper gate removed, on every dynamic cell: LVS;
* ``swap:<cell>``   CI1 <-> IN2 labels on es_qmux_d3lci_1, A <-> G on es_aog_d3l_1: LVS, and the
                    protocol-aware logic bench (etchsizer.sim.dynamic) on the extracted swapped netlist
                    against the Verilog model;
* ``inner_cut``     the li1 bar carrying X between es_buf_1's stages removed: LVS;
* ``port_swap:<cell>`` two ports exchanged in the .subckt line of a copy of the rendered schematic (body
                    unchanged; A <-> B on es_nand2_1, CI1 <-> IN2 on es_qmux_d3lin_1), intact layout: LVS
                    alone, through the reference port order (cells.ports.reference_ports);
* ``w_past_hi/lo``  es_nand2_1's XMPA w scaled by 1 +/- 1.2 x the kit netgen setup's w tolerance, in a
                    schematic copy: LVS (a property error); ``w_inside_hi/lo`` at 1 +/- 0.5 x tolerance
                    must stay clean, so the tolerance shows from both sides;
* ``l_past_hi/lo``, ``l_inside_hi/lo``  the same on XMNA's l. The schematic damages of one cell share
                    one extraction of its intact layout (one job, one netgen run per copy);
* ``lef_pin_moved`` es_inv_1/A's li1 PORT RECT moved 0.37 um up, in a LEF copy: the LEF-vs-layout check;
* ``lib_halved``    es_inv_1's re-simulated delay point halved in a copy of the tt Liberty: the
                    re-simulation check and the regeneration compare (a fresh characterization of the
                    cell from its extraction, its cell block compared with the copy's).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import FIRST_COMPLETED, wait
from pathlib import Path

from ..char import liberty

import klayout.db as kdb

from ..signoff import arrays, rulecheck
from ..cells import library, schematic
from ..errors import EtchError
from ..parallel import fresh_process_pool
from ..tech.layers import gds
from ..tech.rules import RULES as R
from ..tech.template import H, SITE
from ..tech.pcells import mos_pitch
from ..cells.plan import edge_sd
from ..tools import BUILD, PROJECT
from ..cells.ports import reference_ports, subckt_ports
from .faults import halve_point

DAMAGE_DIR = BUILD / "damage"
REPORT_DIR = BUILD / "reports"
VIEWS_DIR = PROJECT / "views"
LIB_CORNER = "tt"
INV, BUF = "es_inv_1", "es_buf_1"
LEF_MOVE_UM = 0.37
SIZE_CELL = "es_nand2_1"                  # static cell of the size damages (and of the static port swap)
SIZE_DEVICE = {"w": "XMPA", "l": "XMNA"}  # one device's W, another's L (neither has a parallel partner)
SIZE_MARGIN = {"past": 1.2, "inside": 0.5}  # x the setup's tolerance: past must be caught, inside must pass
PORT_SWAPS = {"es_nand2_1": ("A", "B"), "es_qmux_d3lin_1": ("CI1", "IN2")}   # static, dynamic
SIZE_VARIANTS = tuple(f"{k}_{m}_{s}" for k in ("w", "l") for m in ("past", "inside") for s in ("hi", "lo"))


def dynamic_cells() -> list[str]:
    return library.names(drafts=True, dynamic=True)


def swaps() -> dict[str, tuple[str, str]]:
    """{dynamic cell: (pin, pin)}: the pin swaps of the campaign, from the families' records (LVS and the
    protocol's logic bench must both catch each)."""
    return {c: library.info(c).record.swap for c in dynamic_cells() if library.info(c).record.swap}


# ------------------------------------------------------------------------------------------------
# layout helpers (the same faults as tests/test_cells.py, for reuse there)
# ------------------------------------------------------------------------------------------------

def ctx(name: str) -> tuple[kdb.Layout, kdb.Cell]:
    """tap | cell | tap, flattened."""
    ly, top = arrays.between_taps(name)
    top.flatten(True)
    return ly, top


def write(ly: kdb.Layout, top: kdb.Cell, path: Path) -> Path:
    return library.write_gds(ly, top, path)


def li_box_near_rail(ly: kdb.Layout, top: kdb.Cell, gap_nm: int) -> None:
    """A floating li1 box ``gap_nm`` above the VGND li1 rail, in es_inv_1 right of its Y drain strap
    (in a ctx): li.3 and more from every other li1 of the cell and of the right tap."""
    x0 = R.t("tap_sites") * SITE            # the logic cell starts after the left tap
    y1 = H.rail_li + gap_nm
    x = x0 + inv_drain_x() + R.nm("licon.1") // 2 + R.nm("li.5o") + R.nm("li.3") + 50
    top.shapes(ly.layer(*gds("li1"))).insert(kdb.Box(x, y1, x + R.nm("li.1"), y1 + 400))


def inv_drain_x() -> int:
    """x of es_inv_1's Y drain column in the cell: one contacted gate pitch right of the outer S/D."""
    return edge_sd() + mos_pitch(R.device("sky130_fd_pr__nfet_01v8")["l_min"])


def cuts_in(top: kdb.Cell, layer: str, box: kdb.Box) -> list:
    li = top.layout().layer(*gds(layer))
    return [s for s in top.shapes(li).each() if box.contains(s.bbox().center())]


def inv_drain_cuts(top: kdb.Cell) -> list:
    """The two licons of es_inv_1's Y drain column on the N side (the compact kit's second S/D column)."""
    x = inv_drain_x()
    return cuts_in(top, "licon1", kdb.Box(x - 100, 0, x + 100, H.ndiff_top))


def _merged(ly: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    r = kdb.Region(top.begin_shapes_rec(ly.layer(*gds(name))))
    r.merge()
    return r


def keeper_gate_contacts(ly: kdb.Layout, top: kdb.Cell, output: str = "Z") -> list:
    """Licons of the keeper's gate: poly licons on a gate's poly inside the li1 of the output net.

    The output of a dynamic cell gates only its keeper, so this finds the keeper on every family
    (hvt pfet keeper of the N-block cells and the keeper of the P-block es_or2p_d3l_1 alike)."""
    labels = [s.text.trans.disp.to_p() for s in top.shapes(ly.layer(*gds("li1_label"))).each()
              if s.is_text() and s.text.string == output]
    li, poly, diff, mcon, m1 = (_merged(ly, top, n) for n in ("li1", "poly", "diff", "mcon", "met1"))
    out_li = kdb.Region([p for p in li.each() if any(p.inside(pt) for pt in labels)])
    # the output net's li1 may be in pieces joined through mcon and met1 (the pin need not sit on the
    # keeper's gate contact): follow li1 -> mcon -> met1 -> mcon -> li1 until nothing is added
    while True:
        grown = li.interacting(m1.interacting(mcon & out_li) & mcon) | out_li
        grown.merge()
        if grown.count() <= out_li.count():
            break
        out_li = grown
    gate_poly = poly.interacting(poly & diff)
    return [s for s in top.shapes(ly.layer(*gds("licon1"))).each()
            if kdb.Region(s.box).inside(gate_poly).count() and kdb.Region(s.box).inside(out_li).count()]


def buf_inner_bar(ly: kdb.Layout, top: kdb.Cell) -> list:
    """es_buf_1: the li1 bar that carries X from stage 1's drain column to stage 2's gate contact (in the
    contact's height, just right of the column)."""
    li = ly.layer(*gds("li1"))
    x_between = inv_drain_x() + SITE // 2
    probe = kdb.Box(x_between - 5, H.side_li_bottom + 50, x_between + 5, H.side_li_bottom + 60)
    return [s for s in top.shapes(li).each() if s.bbox().overlaps(probe)]


def swap_labels(ly: kdb.Layout, top: kdb.Cell, a: str, b: str) -> int:
    """Exchange li1 labels a and b; returns how many labels changed."""
    n = 0
    for s in top.shapes(ly.layer(*gds("li1_label"))).each():
        t = s.text
        if t.string in (a, b):
            s.text = kdb.Text({a: b, b: a}[t.string], t.trans)
            n += 1
    return n


def lvs(ly: kdb.Layout, top: kdb.Cell, name: str, wd: Path, extracted: dict | None = None) -> dict:
    """GDS -> Magic extraction (no RC) -> netgen against the rendered schematic.  ``extracted`` (a
    dict) receives Magic's result, for a simulation of the same extraction."""
    from ..signoff import magic, netgen
    wd = Path(wd)
    g = write(ly, top, wd / f"{name}.gds")
    sch = schematic.render(name, wd / "sch.spice")
    ref = reference_ports(name)
    ext = magic.extract(g, name, ref, wd / "x", rc=False)
    if extracted is not None:
        extracted.update(ext)
    return netgen.lvs(Path(ext["lvs"]), name, sch, name, wd / "l", reference=ref)


# ------------------------------------------------------------------------------------------------
# LEF and Liberty helpers (the same text surgery as tests/test_views.py and tests/test_char.py)
# ------------------------------------------------------------------------------------------------

def lef_rect(text: str, mac: str, pin: str, layer: str = "li1") -> str:
    """The RECT line of the first PORT RECT of mac/pin on ``layer``, as the LEF writes it."""
    from ..views import lef
    for lay, b in lef.parse_pins(text)[mac][pin]:
        if lay == layer:
            return f"RECT {b.left/1000:.3f} {b.bottom/1000:.3f} {b.right/1000:.3f} {b.top/1000:.3f} ;"
    raise ValueError(f"no {layer} RECT on {mac}/{pin}")


def replace_in_macro(text: str, mac: str, old: str, new: str) -> str:
    i = text.index(f"MACRO {mac}\n")
    j = text.index(old, i)
    return text[:j] + new + text[j + len(old):]


def move_rect(line: str, dx: float, dy: float) -> str:
    v = [float(t) for t in line.split()[1:5]]
    return f"RECT {v[0] + dx:.3f} {v[1] + dy:.3f} {v[2] + dx:.3f} {v[3] + dy:.3f} ;"


def cell_text(lib_text: str, cell: str) -> str:
    """The text of `cell ("<cell>") { ... }` in a Liberty."""
    from ..char import libparse
    g = libparse.parse(lib_text).one("cell", cell)
    s, e = g.span
    return lib_text[s:e]


def committed_lib(corner: str = LIB_CORNER) -> Path:
    return VIEWS_DIR / liberty.lib_filename(corner)


# ------------------------------------------------------------------------------------------------
# jobs: each returns {check name: {"flagged": bool, "message": str, ...}}; run in their own process
# ------------------------------------------------------------------------------------------------

DRC_BELOW_NM = 20


def job_ctx_drc(variant: str, wd: str) -> dict:
    """es_inv_1 between taps: intact, li1 box below li.3 ('below') or at exactly the kit minimum ('atmin')."""
    from ..signoff import klayout_drc, magic
    wd = Path(wd)
    ly, top = ctx(INV)
    kit_min = int(round(R.minimum("li.3") * 1000))
    if variant == "below":
        li_box_near_rail(ly, top, kit_min - DRC_BELOW_NM)
    elif variant == "atmin":
        li_box_near_rail(ly, top, kit_min)
    elif variant != "intact":
        raise ValueError(variant)
    g = write(ly, top, wd / "ctx.gds")
    m = magic.drc(g, top.name, wd / "magic")
    k = klayout_drc.drc(g, top.name, wd / "klayout")
    r = rulecheck.check_gds(g, top.name)
    m_li3 = {msg: n for msg, n in m["by_rule"].items() if "li.3" in msg}
    out = {
        "magic_drc": {"count": m["count"], "rule_hits": sum(m_li3.values()),
                      "message": "; ".join(f"{n} x {msg}" for msg, n in m_li3.items()) or m["verdict"]},
        "klayout_drc": {"count": k["count"], "rule_hits": k["by_rule"].get("li.3", 0),
                        "message": (f"li.3: {k['by_rule']['li.3']} item(s)" if k["by_rule"].get("li.3")
                                    else k["verdict"])},
        "relaxed": {"count": r["count"], "rule_hits": r["by_rule"].get("li.3", 0),
                    "message": (f"li.3: {r['by_rule']['li.3']} spacing(s) < {R['li.3']} um (relaxed table; "
                                f"kit minimum {R.minimum('li.3')} um)" if r["by_rule"].get("li.3") else r["verdict"])},
    }
    return out


def job_two_cuts(variant: str, wd: str) -> dict:
    ly, top = library.build_cell(INV)
    if variant == "one_of_two":
        cuts = inv_drain_cuts(top)
        if len(cuts) != 2:
            raise RuntimeError(f"{INV}: expected 2 licons on the Y drain column, found {len(cuts)}")
        top.shapes(ly.layer(*gds("licon1"))).erase(cuts[0])
    elif variant != "intact":
        raise ValueError(variant)
    r = rulecheck.check_layout(top)
    hits = r["by_rule"].get("two-cuts.licon1", 0)
    return {"two_cuts": {"count": r["count"], "rule_hits": hits,
                         "message": f"two-cuts.licon1: {hits} connection(s) through a single licon1" if hits
                         else r["verdict"]}}


def _damage_layout(variant: str, cell: str) -> tuple[kdb.Layout, kdb.Cell, str]:
    ly, top = library.build_cell(cell)
    lic = ly.layer(*gds("licon1"))
    if variant == "intact":
        return ly, top, "intact"
    if variant == "only_contact":
        cuts = inv_drain_cuts(top)
        if len(cuts) != 2:
            raise RuntimeError(f"{cell}: expected 2 licons on the Y drain column, found {len(cuts)}")
        for s in cuts:
            top.shapes(lic).erase(s)
        return ly, top, f"removed {len(cuts)} licons of the N-side Y drain"
    if variant == "keeper":
        cuts = keeper_gate_contacts(ly, top)
        if len(cuts) < 2:      # two per gate contact; a re-sized keeper with more fingers has more
            raise RuntimeError(f"{cell}: expected at least 2 keeper-gate licons, found {len(cuts)}")
        for s in cuts:
            top.shapes(lic).erase(s)
        return ly, top, f"removed {len(cuts)} keeper-gate licons"
    if variant == "swap":
        a, b = swaps()[cell]
        n = swap_labels(ly, top, a, b)
        if n < 2:
            raise RuntimeError(f"{cell}: labels {a}/{b}: only {n} found")
        return ly, top, f"exchanged labels {a} <-> {b}"
    if variant == "inner_cut":
        hit = buf_inner_bar(ly, top)
        if not hit:
            raise RuntimeError(f"{cell}: no li1 bar at the X probe")
        for s in hit:
            top.shapes(ly.layer(*gds("li1"))).erase(s)
        return ly, top, f"removed {len(hit)} li1 shape(s) of X"
    raise ValueError(variant)


def _lvs_message(r: dict) -> str:
    return "; ".join(r["problems"][:3]) or r["verdict"]


def job_lvs(variant: str, cell: str, sim: bool, wd: str) -> dict:
    """Extraction + netgen LVS of a damaged (or intact) layout; with ``sim`` also the dynamic logic bench
    on the same extraction against the Verilog model."""
    wd = Path(wd)
    ly, top, what = _damage_layout(variant, cell)
    ext: dict = {}
    r = lvs(ly, top, cell, wd, extracted=ext)
    out = {"lvs": {"flagged": not r["match"], "message": _lvs_message(r), "damage": what}}
    if sim:
        from ..sim import dynamic
        net = Path(ext["pex"])
        ports = subckt_ports(net, cell)
        try:
            s = dynamic.dynamic_logic_bench(net, cell, ports, "tt", wd / "sim")
        except Exception as e:       # a bench that cannot run is not a catch: reported as an error
            out["logic_sim"] = {"flagged": None, "message": f"bench error: {type(e).__name__}: {e}"}
        else:
            mism = s.get("mismatches") or []
            msg = f"{len(mism)} mismatch(es) with the Verilog model at tt"
            if mism:
                m0 = mism[0]
                msg += f", first: {m0.get('phase')} {m0.get('vector')} spice {m0.get('spice')} model {m0.get('verilog')}"
            if s.get("error"):
                msg += f"; {s['error']}"
            out["logic_sim"] = {"flagged": not s["passed"], "message": msg}
    return out


# ------------------------------------------------------------------------------------------------
# schematic damages: a copy of the rendered schematic against the intact layout, LVS alone
# ------------------------------------------------------------------------------------------------

def _card(text: str, device: str) -> tuple[int, list[str]]:
    lines = text.splitlines()
    hits = [i for i, ln in enumerate(lines) if ln.split()[:1] and ln.split()[0].lower() == device.lower()]
    if len(hits) != 1:
        raise RuntimeError(f"schematic has {len(hits)} cards named {device}, expected 1")
    return hits[0], lines


def size_change(text: str, variant: str) -> tuple[str, float, float, float]:
    """(device, old, new, tolerance) of a size variant ``<w|l>_<past|inside>_<hi|lo>`` on ``text``: the
    value scaled by 1 +/- margin x the netgen setup's tolerance for the card's device."""
    from ..signoff import netgen
    prop, margin, side = variant.split("_")
    dev = SIZE_DEVICE[prop]
    i, lines = _card(text, dev)
    toks = lines[i].split()
    model = next(x for x in toks if x.startswith("sky130_fd_pr__"))
    tol = netgen.mos_tolerance(model)[prop]
    old = float(next(x for x in toks if x.lower().startswith(prop + "="))[len(prop) + 1:])
    f = 1 + (1 if side == "hi" else -1) * SIZE_MARGIN[margin] * tol
    return dev, old, float(f"{old * f:.6g}"), tol


def damage_schematic(text: str, cell: str, variant: str) -> tuple[str, str]:
    """(damaged text, what changed) of a rendered schematic: ``intact``, ``port_swap`` (two ports exchanged in
    the .subckt line only) or a size variant (one w= or l= of one card)."""
    if variant == "intact":
        return text, "intact"
    lines = text.splitlines()
    if variant == "port_swap":
        a, b = PORT_SWAPS[cell]
        i = next(k for k, ln in enumerate(lines) if ln.split()[:2] == [".subckt", cell])
        toks = lines[i].split()
        if toks.count(a) != 1 or toks.count(b) != 1:
            raise RuntimeError(f"{cell}: .subckt line '{lines[i]}' does not list {a} and {b} once each")
        lines[i] = " ".join({a: b, b: a}.get(x, x) for x in toks)
        return "\n".join(lines) + "\n", f".subckt ports {a} <-> {b}"
    dev, old, new, tol = size_change(text, variant)
    prop = variant.split("_")[0]
    i, lines = _card(text, dev)
    toks = lines[i].split()
    toks = [f"{prop}={new:.6g}" if x.lower().startswith(prop + "=") else x for x in toks]
    lines[i] = " ".join(toks)
    rel = (new - old) / old
    return "\n".join(lines) + "\n", f"{dev} {prop} {old:g} -> {new:.6g} ({rel:+.2%}, setup tolerance {tol:g})"


def job_sch_lvs(cell: str, variants: tuple[str, ...], wd: str) -> dict:
    """One extraction of the intact layout (reference port order), then netgen against each schematic copy
    (``damage_schematic``). Returns {variant: {"lvs": {...}}}."""
    from ..signoff import magic, netgen
    wd = Path(wd)
    g = write(*library.build_cell(cell), wd / f"{cell}.gds")
    ref = reference_ports(cell)
    ext = magic.extract(g, cell, ref, wd / "x", rc=False)
    text = schematic.render(cell, wd / "sch.spice").read_text()
    out = {}
    for v in variants:
        damaged, what = damage_schematic(text, cell, v)
        if v != "intact" and damaged == text:
            raise RuntimeError(f"{cell}: damage {v} left the schematic unchanged")
        sch = wd / v / "sch.spice"
        sch.parent.mkdir(parents=True, exist_ok=True)
        sch.write_text(damaged)
        r = netgen.lvs(Path(ext["lvs"]), cell, sch, cell, wd / v / "l", reference=ref)
        msg = _lvs_message(r)
        if r["property_errors"]:
            msg += f" ({r['property_errors'][0]})"
        out[v] = {"lvs": {"flagged": not r["match"], "message": msg, "damage": what}}
    return out


def job_lef(variant: str, wd: str) -> dict:
    from ..views import lef, lefcheck
    wd = Path(wd)
    text = (VIEWS_DIR / lef.LEF_NAME).read_text()
    if variant == "moved":
        line = lef_rect(text, INV, "A", "li1")
        text = replace_in_macro(text, INV, line, move_rect(line, 0.0, LEF_MOVE_UM))
    elif variant != "intact":
        raise ValueError(variant)
    copy = wd / lef.LEF_NAME
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)
    # the cells the LEF holds (a cell added to cells/ after the views were written is another check's
    # business: `views` and tests/test_views.py compare the committed views with regenerated ones)
    layouts = {}
    for n in sorted(lef.parse_pins(text)):
        g = write(*library.build_cell(n), wd / "gds" / f"{n}.gds")
        layouts[n] = lefcheck.load_gds(g, n)
    probs = lefcheck.check(copy.read_text(), layouts)
    own = [x for x in probs if x.startswith(f"{INV}/A:")]
    others = [x for x in probs if x not in own]
    msg = "; ".join((own + others)[:2]) or "LEF agrees with the layout"
    if len(probs) > 2:
        msg += f" (+{len(probs) - 2} more)"
    # target_flagged: the damaged copy counts as caught only by a problem on the moved pin itself
    return {"lef_vs_layout": {"flagged": bool(probs), "target_flagged": bool(own), "message": msg}}


def job_extract(cell: str, wd: str) -> dict:
    """RC extraction of an intact cell, as `check` does it, into build/damage (for resim and regen)."""
    from ..signoff import magic
    wd = Path(wd)
    ly, c = library.build_cell(cell)
    g = write(ly, c, wd / f"{cell}.gds")
    has_dev = library.info(cell).record.has_devices
    ext = magic.extract(g, cell, reference_ports(cell), wd / "extract", rc=has_dev)
    return {"netlist": str(ext["rc"] or ext["pex"])}


def _netlists(net_dir: Path):
    def f(c: str) -> Path:
        for suffix in ("rc", "pex"):
            p = net_dir / c / "extract" / f"{c}.{suffix}.spice"
            if p.is_file():
                return p
        raise FileNotFoundError(f"no extraction of {c} under {net_dir}")
    return f


def _resim_row_msg(r: dict) -> str:
    return (f"{r['cell']} {r['related_pin']}->{r['output']} {r['table']}[{r['i']}][{r['j']}]: Liberty "
            f"{r['value']:.5g} ns vs re-simulated {r['sim_ns']:.5g} ns ({r['rel']:.0%}, tolerance {0.10:.0%})")


def job_resim(lib_path: str, net_dir: str, wd: str) -> dict:
    """The re-simulation check on the damage's target cell (INV), on the damaged or the intact copy of the
    Liberty. Every cell's seeded point is re-simulated by tests/test_char.py; the campaign only has to show
    that the halved point is caught and that the same point of the intact copy passes."""
    from ..char import resim
    r = resim.check(Path(lib_path), netlist_for=_netlists(Path(net_dir)), jobs=1, workdir=Path(wd), cells=[INV])
    bad = [x for x in r["rows"] if not x["passed"]]
    msg = "; ".join(_resim_row_msg(x) for x in bad) if bad else f"{len(r['rows'])} picked points within 10 %"
    if not r["rows"]:
        msg = "no timing arc picked"
    return {"resim": {"flagged": not r["passed"], "target_flagged": INV in [x["cell"] for x in bad],
                      "failed_cells": [x["cell"] for x in bad], "message": msg,
                      "rows": len(r["rows"])}}


def job_regen(cell: str, corner: str, net_dir: str, wd: str) -> dict:
    """Characterize `cell` afresh from the build/damage extraction; write a one-cell Liberty."""
    import tempfile
    from unittest import mock
    from ..char import engine, liberty, specs
    wd = Path(wd)
    net = _netlists(Path(net_dir))(cell)
    # the characterizer reads build/cells/<cell>/extract by default: point it at our own extraction
    with mock.patch.object(specs, "extracted_netlist", lambda name, extract=True: net):
        spec = specs.library_spec(cell, corner, wd / "vl")
    with tempfile.TemporaryDirectory(prefix=f"etchsizer-damage-{cell}-") as rd:
        res = engine.characterize(spec, corner, Path(rd))
    p = liberty.write([res], corner, wd / liberty.lib_filename(corner))
    return {"fresh_lib": str(p)}


# ------------------------------------------------------------------------------------------------
# the campaign
# ------------------------------------------------------------------------------------------------

def _job_key(fn: str, *args) -> tuple:
    return (fn, *args)


def plan() -> list[dict]:
    """Every damage: id, text, cell, and its checks [(check id, label, expect 'catch' | 'clean',
    damaged job key, undamaged job key)]."""
    ds = []
    drc_ctl = _job_key("ctx_drc", "intact")
    ds.append({"id": "drc_below", "cell": INV,
               "damage": f"li1 box {R.minimum('li.3') - DRC_BELOW_NM / 1000:.2f} um from the VGND rail "
                         f"(below the kit li.3 {R.minimum('li.3')} um)",
               "checks": [("magic_drc", "Magic DRC", "catch", _job_key("ctx_drc", "below"), drc_ctl),
                          ("klayout_drc", "kit KLayout DRC", "catch", _job_key("ctx_drc", "below"), drc_ctl)]})
    ds.append({"id": "relaxed_at_min", "cell": INV,
               "damage": f"li1 box at exactly the kit li.3 minimum {R.minimum('li.3')} um from the VGND rail",
               "checks": [("relaxed", "relaxed-rule check", "catch", _job_key("ctx_drc", "atmin"), drc_ctl),
                          ("magic_drc", "Magic DRC", "clean", _job_key("ctx_drc", "atmin"), drc_ctl),
                          ("klayout_drc", "kit KLayout DRC", "clean", _job_key("ctx_drc", "atmin"), drc_ctl)]})
    ds.append({"id": "only_contact", "cell": INV, "damage": "both (the only) licons of the N-side Y drain removed",
               "checks": [("lvs", "netgen LVS", "catch", _job_key("lvs", "only_contact", INV, False),
                           _job_key("lvs", "intact", INV, False))]})
    ds.append({"id": "one_of_two", "cell": INV, "damage": "one of the two licons of the N-side Y drain removed",
               "checks": [("two_cuts", "two-cut check", "catch", _job_key("two_cuts", "one_of_two"),
                           _job_key("two_cuts", "intact"))]})
    for c in dynamic_cells():
        sim = c in swaps()
        ds.append({"id": f"keeper:{c}", "cell": c, "damage": "both licons of the keeper gate removed",
                   "checks": [("lvs", "netgen LVS", "catch", _job_key("lvs", "keeper", c, False),
                               _job_key("lvs", "intact", c, sim))]})
    for c, (a, b) in swaps().items():
        ds.append({"id": f"swap:{c}", "cell": c, "damage": f"pins {a} and {b} exchanged (labels)",
                   "checks": [("lvs", "netgen LVS", "catch", _job_key("lvs", "swap", c, True),
                               _job_key("lvs", "intact", c, True)),
                              ("logic_sim", "logic bench vs Verilog model", "catch", _job_key("lvs", "swap", c, True),
                               _job_key("lvs", "intact", c, True))]})
    for c, (a, b) in PORT_SWAPS.items():
        ds.append({"id": f"port_swap:{c}", "cell": c,
                   "damage": f"ports {a} and {b} exchanged in the schematic's .subckt line (body unchanged)",
                   "checks": [("lvs", "netgen LVS", "catch", _job_key("sch_lvs", "port_swap", c),
                               _job_key("sch_lvs", "intact", c))]})
    with tempfile.TemporaryDirectory(prefix="etchsizer-plan-") as td:
        text = schematic.render(SIZE_CELL, Path(td) / f"{SIZE_CELL}.sch.spice").read_text()
    for v in SIZE_VARIANTS:
        dev, old, new, tol = size_change(text, v)
        prop, margin, _ = v.split("_")
        ds.append({"id": v, "cell": SIZE_CELL,
                   "damage": f"{dev} {prop} {old:g} -> {new:.6g} in the schematic ({(new - old) / old:+.2%}; "
                             f"{SIZE_MARGIN[margin]:g} x the setup's {prop} tolerance {tol:g})",
                   "checks": [("lvs", "netgen LVS", "catch" if margin == "past" else "clean",
                               _job_key("sch_lvs", v, SIZE_CELL), _job_key("sch_lvs", "intact", SIZE_CELL))]})
    ds.append({"id": "inner_cut", "cell": BUF, "damage": "li1 bar of the inner node X cut",
               "checks": [("lvs", "netgen LVS", "catch", _job_key("lvs", "inner_cut", BUF, False),
                           _job_key("lvs", "intact", BUF, False))]})
    ds.append({"id": "lef_pin_moved", "cell": INV, "damage": f"LEF RECT of pin A moved {LEF_MOVE_UM} um up",
               "checks": [("lef_vs_layout", "LEF-vs-layout check", "catch", _job_key("lef", "moved"),
                           _job_key("lef", "intact"))]})
    ds.append({"id": "lib_halved", "cell": INV, "damage": f"one delay value halved in the {LIB_CORNER} Liberty",
               "checks": [("resim", "re-simulation check", "catch", _job_key("resim", "halved"),
                           _job_key("resim", "intact")),
                          ("regen", "regeneration compare", "catch", _job_key("regen_cmp", "halved"),
                           _job_key("regen_cmp", "intact"))]})
    return ds


def _jobdir(key: tuple) -> Path:
    return DAMAGE_DIR / "_".join(str(k).replace(":", "_") for k in key)


def _in_fresh(folder: str, fn, *args) -> dict:
    """Run a job in the worker after emptying its own folder (the job's, not the campaign's: each job writes
    only its folder, see etchsizer.qa.runaudit)."""
    shutil.rmtree(folder, ignore_errors=True)
    return fn(*args)


def _submit(ex, key: tuple, ctx: dict):
    kind, *args = key
    wd = str(_jobdir(key))
    fresh = str(ctx["net_dir"] / args[0]) if kind == "extract" else wd
    if kind == "ctx_drc":
        return ex.submit(_in_fresh, fresh, job_ctx_drc, args[0], wd)
    if kind == "two_cuts":
        return ex.submit(_in_fresh, fresh, job_two_cuts, args[0], wd)
    if kind == "lvs":
        return ex.submit(_in_fresh, fresh, job_lvs, args[0], args[1], args[2], wd)
    if kind == "lef":
        return ex.submit(_in_fresh, fresh, job_lef, args[0], wd)
    if kind == "sch_lvs_all":
        return ex.submit(_in_fresh, fresh, job_sch_lvs, args[0], ctx["sch_variants"][args[0]], wd)
    if kind == "extract":
        return ex.submit(_in_fresh, fresh, job_extract, args[0], fresh)
    if kind == "resim":
        lib = ctx["lib_copy"][args[0]]
        return ex.submit(_in_fresh, fresh, job_resim, str(lib), str(ctx["net_dir"]), wd)
    if kind == "regen":
        return ex.submit(_in_fresh, fresh, job_regen, args[0], LIB_CORNER, str(ctx["net_dir"]), wd)
    raise ValueError(key)


def _prepare_liberty(ctx: dict) -> dict:
    """Copies of the committed Liberty (intact, and with the target cell's seeded resim point halved)."""
    from ..char import libparse, resim
    src = committed_lib()
    d = DAMAGE_DIR / "liberty"
    d.mkdir(parents=True, exist_ok=True)
    intact = d / "intact" / src.name
    intact.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(src, intact)
    picks = resim.pick_arcs(libparse.read(intact))
    p = next(x for x in picks if x["cell"] == INV)
    (d / "halved").mkdir(exist_ok=True)
    text, old, new = halve_point(intact.read_text(), p["cell"], p["output"], p["related_pin"], p["table"],
                                 p["i"], p["j"])
    halved = d / "halved" / src.name
    halved.write_text(text)
    p = dict(p, old=old, new=new)
    ctx["lib_copy"] = {"intact": intact, "halved": halved}
    ctx["lib_pick"] = p
    ctx["timing_cells"] = [INV]      # the resim check and the regeneration run on the target cell only
    return ctx


def _regen_compare(variant: str, ctx: dict, results: dict) -> dict:
    fresh = Path(results[("regen", INV)]["fresh_lib"]).read_text()
    copy = ctx["lib_copy"][variant].read_text()
    d = liberty.diff_lines(cell_text(copy, INV), cell_text(fresh, INV))
    msg = (f"cell {INV}: {len(d)} line(s) differ from a fresh characterization, first {d[0]}" if d
           else f"cell {INV} equals a fresh characterization")
    return {"regen": {"flagged": bool(d), "message": msg}}


def _verdict(check: str, expect: str, res: dict, undamaged: bool) -> tuple[bool, str]:
    """(flagged, message) of one check from its job result."""
    r = res[check]
    if "flagged" in r:
        # the damaged copy counts as caught only by its own damage where the job can tell (target_flagged)
        if not undamaged and expect == "catch" and "target_flagged" in r:
            return r["target_flagged"], r["message"]
        return r["flagged"], r["message"]
    # DRC-style: a damaged copy counts as flagged by the damage's own rule; the undamaged copy by any count
    if undamaged or expect == "clean":
        return r["count"] > 0, r["message"]
    return r["rule_hits"] > 0, r["message"]


def run(jobs: int = 2, only: list[str] | None = None, out=sys.stdout) -> dict:
    """Run the campaign (or the damages whose id is in ``only``); write the reports; return the summary."""
    t0 = time.perf_counter()
    os.environ["OMP_NUM_THREADS"] = "1"
    damages = [d for d in plan() if not only or d["id"] in only]
    if only and len(damages) != len(set(only)):
        known = [d["id"] for d in plan()]
        raise EtchError(f"unknown damage in {only}: use some of {', '.join(known)}")
    DAMAGE_DIR.mkdir(parents=True, exist_ok=True)
    keys = []
    for d in damages:
        for _, _, _, dk, uk in d["checks"]:
            for k in (dk, uk):
                if k not in keys:
                    keys.append(k)
    ctx: dict = {"net_dir": DAMAGE_DIR / "netlists"}
    # the schematic damages of one cell run as one job on one extraction of its intact layout
    sch_keys = [k for k in keys if k[0] == "sch_lvs"]
    ctx["sch_variants"] = {}
    for _, v, c in sch_keys:
        ctx["sch_variants"].setdefault(c, ())
        ctx["sch_variants"][c] += (v,)
    keys = [k for k in keys if k[0] != "sch_lvs"] + [("sch_lvs_all", c) for c in ctx["sch_variants"]]
    phase2, local = [], []
    if any(k[0] in ("resim", "regen_cmp") for k in keys):
        _prepare_liberty(ctx)
        phase1_extra = [("extract", c) for c in ctx["timing_cells"]]
        phase2 = [k for k in keys if k[0] == "resim"]
        if any(k[0] == "regen_cmp" for k in keys):
            phase2.append(("regen", INV))
        local = [k for k in keys if k[0] == "regen_cmp"]
    else:
        phase1_extra = []
    # the longest first: dynamic LVS (and their simulations), then the rest
    cost = {"lvs": 0, "extract": 1, "ctx_drc": 2, "sch_lvs_all": 3, "lef": 3, "two_cuts": 4}
    phase1 = phase1_extra + sorted([k for k in keys if k[0] in cost and k not in phase1_extra],
                                   key=lambda k: (cost[k[0]], not (len(k) > 3 and k[3])))
    results: dict = {}
    errors: dict = {}
    pending_extract = set(phase1_extra)
    print(f"damage campaign: {len(damages)} damages, {len(phase1) + len(phase2)} jobs on {jobs} processes",
          file=out, flush=True)
    with fresh_process_pool(jobs) as ex:
        # at most `jobs` in flight, so the long re-simulations (phase 2) start as soon as the extractions
        # they read are done instead of queueing behind every LVS job
        queue = list(phase1)
        futs: dict = {}
        submitted2 = False
        while queue or futs or (phase2 and not submitted2):
            if not submitted2 and not pending_extract and phase2:
                queue = list(phase2) + queue
                submitted2 = True
            while queue and len(futs) < jobs:
                k = queue.pop(0)
                futs[_submit(ex, k, ctx)] = k
            if not futs:
                break
            done, _ = wait(list(futs), return_when=FIRST_COMPLETED)
            for f in done:
                k = futs.pop(f)
                try:
                    results[k] = f.result()
                except Exception as e:
                    errors[k] = f"{type(e).__name__}: {e}"
                pending_extract.discard(k)
                print(f"    {' '.join(map(str, k))}: {'ERROR ' + errors[k] if k in errors else 'done'} "
                      f"({time.perf_counter() - t0:.0f} s)", file=out, flush=True)
    for k in local:
        try:
            results[k] = _regen_compare(k[1], ctx, results)
        except Exception as e:
            errors[k] = f"{type(e).__name__}: {e}"
    for _, v, c in sch_keys:
        group = ("sch_lvs_all", c)
        if group in errors:
            errors[("sch_lvs", v, c)] = errors[group]
        elif v in results.get(group, {}):
            results[("sch_lvs", v, c)] = results[group][v]
        else:
            errors[("sch_lvs", v, c)] = f"job {group} returned no result for {v}"

    rows = []
    for d in damages:
        checks = []
        for cid, label, expect, dk, uk in d["checks"]:
            c = {"check": cid, "label": label, "expect": expect}
            for side, key in (("damaged", dk), ("undamaged", uk)):
                if key in errors:
                    c[side] = {"flagged": None, "message": f"error: {errors[key]}"}
                else:
                    fl, msg = _verdict(cid, expect, results[key], side == "undamaged")
                    c[side] = {"flagged": fl, "message": msg}
            c["caught"] = c["damaged"]["flagged"] is True if expect == "catch" else c["damaged"]["flagged"] is False
            c["undamaged_passes"] = c["undamaged"]["flagged"] is False
            checks.append(c)
        rows.append({"id": d["id"], "damage": d["damage"], "cell": d["cell"], "checks": checks,
                     "caught": all(c["caught"] for c in checks),
                     "undamaged_passes": all(c["undamaged_passes"] for c in checks)})
    wall = time.perf_counter() - t0
    summary = {"rows": rows, "jobs": jobs, "wall_s": round(wall, 1),
               "not_caught": [r["id"] for r in rows if not r["caught"]],
               "undamaged_failing": [r["id"] for r in rows if not r["undamaged_passes"]],
               "errors": {" ".join(map(str, k)): v for k, v in errors.items()}}
    summary["passed"] = not summary["not_caught"] and not summary["undamaged_failing"] and not errors
    write_reports(summary)
    return summary


def _md_escape(s: str) -> str:
    return s.replace("|", "\\|").replace("\n", " ")


def table(summary: dict) -> str:
    lines = ["| damage | target cell | check | caught | message | undamaged copy |", "|---|---|---|---|---|---|"]
    for r in summary["rows"]:
        for c in r["checks"]:
            check = c["label"] + (" (must stay clean)" if c["expect"] == "clean" else "")
            caught = ("yes" if c["caught"] else "**NO**") if c["expect"] == "catch" else \
                ("clean" if c["caught"] else "**FLAGGED**")
            und = "passes" if c["undamaged_passes"] else f"**FAILS**: {c['undamaged']['message']}"
            lines.append(f"| {r['id']}: {_md_escape(r['damage'])} | {r['cell']} | {check} | {caught} | "
                         f"{_md_escape(c['damaged']['message'])[:300]} | {_md_escape(und)[:200]} |")
    return "\n".join(lines)


def write_reports(summary: dict) -> tuple[Path, Path]:
    REPORT_DIR.mkdir(parents=True, exist_ok=True)
    js, md = REPORT_DIR / "damage.json", REPORT_DIR / "damage.md"
    tmp = js.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(summary, indent=1, default=str))
    os.replace(tmp, js)
    head = [f"# Damage campaign ({len(summary['rows'])} damages, {summary['wall_s']} s on {summary['jobs']} processes)",
            "", "Each damage is planted by etchsizer/qa/damage.py on a copy under build/damage/; the same check is run "
            "on the undamaged copy.", ""]
    tail = ["", f"Not caught: {', '.join(summary['not_caught']) or 'none'}.",
            f"Check failing on the undamaged copy: {', '.join(summary['undamaged_failing']) or 'none'}."]
    if summary["errors"]:
        tail.append("Errors: " + "; ".join(f"{k}: {v}" for k, v in summary["errors"].items()))
    tmp = md.with_suffix(".md.tmp")
    tmp.write_text("\n".join(head + [table(summary)] + tail) + "\n")
    os.replace(tmp, md)
    return md, js
