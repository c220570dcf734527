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
from ..tech.template import H, HEIGHT, SITE, draw_frame, li_grid_x, li_grid_y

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


class Router:
    """li1 shapes per net with a spacing check against other nets and the cell edges."""

    def __init__(self, width: int):
        self.width = width
        self.shapes: list[tuple[str, db.Box]] = []

    def conflicts(self, net: str, b: db.Box) -> list[str]:
        sp = R.nm("li.3")
        out = []
        grown = b.enlarged(sp - 1, sp - 1)
        for n, o in self.shapes:
            if n != net and grown.overlaps(o):
                out.append(n)
        half = -(-sp // 2)
        if b.left < half or b.right > self.width - half:
            # shapes at the side edges would come within li.3 of a neighbour's
            if not (net in RAILS and (b.bottom < H.rail_li or b.top > HEIGHT - H.rail_li)):
                out.append("<cell edge>")
        return out

    def add(self, net: str, b: db.Box, d: Drawer, check: bool = True) -> db.Box:
        if check:
            c = self.conflicts(net, b)
            if c:
                raise EtchError(f"li1 for net {net} at {b} comes within li.3 of {', '.join(sorted(set(c)))}: "
                                f"change the cell's column plan")
        self.shapes.append((net, b))
        d.box("li1", b.left, b.bottom, b.right, b.top)
        return b

    def net_boxes(self, net: str) -> list[db.Box]:
        return [b for n, b in self.shapes if n == net]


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
    from .plan import label_inner_nets
    label_inner_nets(d, rt.shapes, set(spec.pins) | RAILS)
    cell.flatten(True)
    return layout, cell


def add_pin(cell: str, net: str, rt: Router, d: Drawer, met1: list[tuple[str, db.Box]] | None = None) -> None:
    """Put a pin shape and label on ``net``'s li1 over a li1 grid point (adding a li1 tab if needed).

    ``met1``: the cell's met1 shapes (all nets, rails included).  When given, the pin goes only where a
    router's L1M1 via (``via_clear``) fits on it without coming within met1 spacing of any of them, so
    that the router can reach the pin from met1.  If no grid point of the net's li1 (or a horizontal
    tab to one) is free, the pin goes on the net's own li1 at a S/D or pad column (a half track of the
    li1 grid, on a met1 track), extending that column's li1 up or down to it if needed."""
    land = R.nm("ct.1") // 2 + R.nm("ct.4")          # a pin must hold an mcon landing around the point
    boxes = rt.net_boxes(net)
    if not boxes:
        raise EtchError(f"{cell}: pin {net} has no li1")
    gx, gy = li_grid_x(rt.width), li_grid_y()

    def free(x: int, y: int) -> bool:
        return met1 is None or via_clear(met1, x, y, land)
    # 1) a grid point already inside the net's li1
    for b in boxes:
        for y in gy:
            for x in gx:
                if b.left <= x - land and x + land <= b.right and b.bottom <= y - land and y + land <= b.top \
                        and free(x, y):
                    return _pin(d, net, x, y, land)
    # 2) a horizontal tab from a box to the nearest grid column
    best = None
    for b in boxes:
        for y in gy:
            if not (b.bottom <= y - land and y + land <= b.top):
                continue
            for x in gx:
                tab = db.Box(min(b.left, x - land), y - land, max(b.right, x + land), y + land)
                if not rt.conflicts(net, tab) and free(x, y):
                    cost = abs(x - b.center().x)
                    if best is None or cost < best[0]:
                        best = (cost, tab, x, y)
    # 3) only with met1: a column of the net's li1 (one pin wide) at a grid row, inside it or extended to it
    if best is None and met1 is not None:
        for b in boxes:
            if b.width() != 2 * land:
                continue
            x = b.center().x
            for y in gy:
                ext = db.Box(b.left, min(b.bottom, y - land), b.right, max(b.top, y + land))
                if free(x, y) and not rt.conflicts(net, ext):
                    cost = ext.height() - b.height()
                    if best is None or cost < best[0]:
                        best = (cost, ext, x, y)
    if best is None:
        why = " where a via from met1 clears the cell's met1" if met1 is not None else ""
        raise EtchError(f"{cell}: no li1 grid point reachable for pin {net}{why}: widen the cell or move the net")
    _, tab, x, y = best
    # a tab must also meet the li1 minimum width and area: it is 2*land tall
    if tab not in boxes:
        rt.add(net, tab, d)
    _pin(d, net, x, y, land)


def via_clear(met1: list[tuple[str, db.Box]], x: int, y: int, land: int) -> bool:
    """True if the router's li1-met1 via (an mcon with the kit's minimum met1 enclosures, either way
    round) fits somewhere on the pin square of half-size ``land`` around (x, y) with the minimum met1
    spacing to every met1 shape in ``met1`` (the cell's own met1 is an obstruction to the router,
    whatever its net)."""
    h = R.nm("ct.1") // 2
    e4, e5 = nm(R.minimum("m1.4")), nm(R.minimum("m1.5"))
    sp = nm(R.minimum("m1.2"))
    step = nm(R.grid)
    play = land - h
    for ax, ay in ((h + e5, h + e4), (h + e4, h + e5)):
        for dx in range(-play, play + 1, step):
            for dy in range(-play, play + 1, step):
                cx, cy = x + dx, y + dy
                a = db.Box(cx - ax - sp, cy - ay - sp, cx + ax + sp, cy + ay + sp)
                if not any(a.left < o.right and o.left < a.right and a.bottom < o.top and o.bottom < a.top
                           for _, o in met1):
                    return True
    return False


def _pin(d: Drawer, net: str, x: int, y: int, land: int) -> None:
    d.box("li1_pin", x - land, y - land, x + land, y + land)
    d.text("li1_label", net, x, y)


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    return ly
