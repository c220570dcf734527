"""Static CMOS cells from a column description: strips of fingered devices, gate contacts, li1 routing.

A cell is a pure function of its parameters.  The description names, per diffusion strip, the gate
nets and the S/D nets of the N and P sides; the generator places our ``mos`` PCells, the gate
contacts (``poly_contact``) in free columns, and routes every net in li1:

* rail nets (VGND below, VPWR above) go straight to the li1 rail;
* a net with a strap on both sides, a gate contact, or several columns gets a horizontal li1
  bar in the middle band between the N and P straps;
* each signal pin gets a li1 shape over a point of the 0.48 x 0.37 li1 grid.

Columns: S/D columns lie at x = k * site, gates at x = k * site + site / 2 (the poly pitch of a
0.15 um gate is exactly one site with the relaxed rules; the generator checks it).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

import klayout.db as db

from ..errors import EtchError
from ..tech.pcells import Drawer, GeomOnly, draw_mos, draw_poly_contact, mos_pitch, place
from ..tech.rules import RULES as R, nm
from ..tech.template import H, HEIGHT, SITE, draw_frame
from .pins import Router, add_pin, label_inner_nets, new_layout

RAILS = {"VGND", "VPWR"}
L_MIN = R.device("sky130_fd_pr__nfet_01v8")["l_min"]   # gate length of the logic devices


@dataclass
class Strip:
    """One diffusion strip: gates (one per finger) and the nets of the S/D columns between them."""
    col: int                      # S/D column index of the first S/D (x = col * site)
    gates: list[str]              # gate net per finger
    nsd: list[str]                # N-side S/D nets, len(gates) + 1
    psd: list[str]                # P-side S/D nets
    wn: float
    wp: float
    nmodel: str = "sky130_fd_pr__nfet_01v8"
    pmodel: str = "sky130_fd_pr__pfet_01v8"
    l: float = L_MIN


@dataclass
class Pad:
    col: int                      # free column (x = col * site) for the gate contact
    net: str


@dataclass
class CellSpec:
    name: str
    sites: int
    strips: list[Strip]
    pads: list[Pad]
    pins: list[str]               # signal pins, in schematic order
    extra: dict = field(default_factory=dict)
    # cells whose nets must hop over gate contacts (in met1) are drawn on ``plan.Plan`` instead of
    # the column model: draw() returns (layout, cell) and strips/pads are left empty
    draw: Callable[[], tuple[db.Layout, db.Cell]] | None = None


def build(spec: CellSpec, layout: db.Layout | None = None) -> tuple[db.Layout, db.Cell]:
    """Draw ``spec`` with our PCells into a new (flat) cell; returns (layout, cell)."""
    if spec.draw is not None:
        if layout is not None:
            raise EtchError(f"{spec.name}: a plan-drawn cell makes its own layout")
        return spec.draw()
    if mos_pitch(L_MIN) != SITE:
        raise EtchError("rule table: a minimum-length gate's pitch (l + 2 licon.11 + licon.1) must equal the site width")
    layout = layout or new_layout()
    cell = layout.create_cell(spec.name)
    d = Drawer(layout, cell)
    width = draw_frame(d, spec.sites, "logic")
    rt = Router(width)
    # rails are li1 of VGND/VPWR
    rt.shapes.append(("VGND", db.Box(0, -H.rail_li, width, H.rail_li)))
    rt.shapes.append(("VPWR", db.Box(0, HEIGHT - H.rail_li, width, HEIGHT + H.rail_li)))
    straps: dict[tuple[str, int], dict] = {}   # (side, column) -> {"net", "box"}
    gates: list[tuple[int, str]] = []          # (x, net)
    for s in spec.strips:
        nf = len(s.gates)
        if len(s.nsd) != nf + 1 or len(s.psd) != nf + 1:
            raise EtchError(f"{spec.name}: a strip with {nf} gates needs {nf + 1} S/D nets on each side")
        x0 = s.col * SITE
        for side, w, model, sd in (("n", s.wn, s.nmodel, s.nsd), ("p", s.wp, s.pmodel, s.psd)):
            wn = nm(w)
            if side == "n":
                y0 = H.ndiff_top - wn
                if y0 < H.ndiff_min_bottom:
                    raise EtchError(f"{spec.name}: N width {w} um does not fit the template: use w <= "
                                    f"{(H.ndiff_top - H.ndiff_min_bottom) / 1000:.3f} um (or more fingers)")
                ext_b, ext_t, align = R.nm("poly.8"), H.pdiff_bottom - H.ndiff_top, "top"
            else:
                y0 = H.pdiff_bottom
                if y0 + wn > H.pdiff_max_top:
                    raise EtchError(f"{spec.name}: P width {w} um does not fit the template: use w <= "
                                    f"{(H.pdiff_max_top - H.pdiff_bottom) / 1000:.3f} um (or more fingers)")
                ext_b, ext_t, align = R.nm("poly.8"), R.nm("poly.8"), "bottom"
            params = {"model": model, "w": w, "l": s.l, "nf": nf, "ext_bottom": ext_b / 1000,
                      "ext_top": ext_t / 1000, "align": align, "wells": False}
            place(layout, cell, "mos", params, x0, y0)
            g = draw_mos(GeomOnly(), model, w, s.l, nf, x0, y0, ext_b, ext_t, align, wells=False)
            for k, x in enumerate(g.sd_x):
                key = (side, x)
                if key in straps and straps[key]["net"] != sd[k]:
                    raise EtchError(f"{spec.name}: column at x={x} has two nets on the {side} side")
                straps[key] = {"net": sd[k], "box": g.straps[k]}
                rt.shapes.append((sd[k], g.straps[k]))
        for k, gx in enumerate(g.gate_x):
            gates.append((gx, s.gates[k]))
    # threshold layers as row bands
    for s in spec.strips:
        for model in (s.nmodel, s.pmodel):
            imp = R.device(model)["implant"]
            if imp:
                raise EtchError(f"{spec.name}: {model} needs the {imp} band, which static cells do not draw yet: "
                                f"use the standard-Vt devices")
    # gate contacts and the poly that ties them to their gates
    for p in spec.pads:
        xc = p.col * SITE
        place(layout, cell, "poly_contact", {"cuts": 2}, xc, H.pad_licon)
        pad = draw_poly_contact(GeomOnly(), xc, H.pad_licon, 2)
        mine = [gx for gx, net in gates if net == p.net]
        if not mine:
            raise EtchError(f"{spec.name}: gate contact for {p.net} but no gate of that net")
        half_l = nm(L_MIN) // 2
        x1, x2 = min(mine + [xc]) - half_l, max(mine + [xc]) + half_l
        for gx, net in gates:
            if net != p.net and x1 - R.nm("poly.2") < gx < x2 + R.nm("poly.2"):
                raise EtchError(f"{spec.name}: the poly bar of {p.net} would pass gate {net}: move its contact")
        d.box("poly", x1, pad["poly"].bottom, x2, pad["poly"].top)
        rt.shapes.append((p.net, pad["li"]))
        d.box("npc", 0, pad["npc"].bottom, width, pad["npc"].top)
    # every gate: poly through the middle from N to P is part of the N device's ext_top
    # li1 routing
    nets = {st["net"] for st in straps.values()} | {p.net for p in spec.pads}
    for net in sorted(nets):
        cols_n = sorted(x for (side, x), st in straps.items() if side == "n" and st["net"] == net)
        cols_p = sorted(x for (side, x), st in straps.items() if side == "p" and st["net"] == net)
        if net == "VGND":
            for x in cols_n:
                b = straps[("n", x)]["box"]
                rt.add(net, db.Box(b.left, 0, b.right, b.top), d, check=False)
            if cols_p:
                raise EtchError(f"{spec.name}: VGND on a P S/D column")
            continue
        if net == "VPWR":
            for x in cols_p:
                b = straps[("p", x)]["box"]
                rt.add(net, db.Box(b.left, b.bottom, b.right, HEIGHT), d, check=False)
            if cols_n:
                raise EtchError(f"{spec.name}: VPWR on an N S/D column")
            continue
        pads = [pp.col * SITE for pp in spec.pads if pp.net == net]
        xs = sorted(set(cols_n + cols_p + pads))
        if len(xs) < 2 and not (cols_n and cols_p):
            continue
        half = R.nm("licon.1") // 2 + R.nm("li.5o")
        # the middle band: a net on both sides takes all of it; an N-only net its lower
        # li.1, a P-only (or gate-only) net its upper li.1, so one of each can pass
        if cols_n and cols_p:
            y1, y2 = H.band_bottom, H.band_top
        elif cols_n:
            y1, y2 = H.band_bottom, H.band_bottom + R.nm("li.1")
        else:
            y1, y2 = H.band_top - R.nm("li.1"), H.band_top
        for x in cols_n:
            b = straps[("n", x)]["box"]
            rt.add(net, db.Box(b.left, b.top - 5, b.right, y2), d, check=False)
        for x in cols_p:
            b = straps[("p", x)]["box"]
            rt.add(net, db.Box(b.left, y1, b.right, b.bottom + 5), d, check=False)
        rt.add(net, db.Box(xs[0] - half, y1, xs[-1] + half, y2), d, check=False)
    # check every li1 shape against the others (spacing between nets, cell edges)
    for i, (net, b) in enumerate(list(rt.shapes)):
        others = Router(width)
        others.shapes = rt.shapes[:i] + rt.shapes[i + 1:]
        c = [n for n in others.conflicts(net, b) if n != "<cell edge>" or net not in RAILS]
        if c:
            raise EtchError(f"{spec.name}: li1 of {net} at {b} comes within li.3 of {', '.join(sorted(set(c)))}: "
                            f"change the column plan")
    # pins on the li1 grid; inner nets get a plain label so extraction uses their names
    for net in spec.pins:
        add_pin(spec.name, net, rt, d)
    label_inner_nets(d, rt.shapes, set(spec.pins) | RAILS)
    cell.flatten(True)
    return layout, cell


