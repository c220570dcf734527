"""A placement-and-wiring plan for one cell: the primitives every cell family draws with.

A family function (widths in) creates a ``Plan``, places device strips (our ``mos`` PCell) on the N
and P sides, gate contacts (our ``poly_contact`` PCell) in free columns, and wires nets in poly,
li1 and met1 (two mcons per li1-met1 connection).  Every shape is recorded with its net, so that
``finish()`` can check spacing between different nets on each layer against the relaxed rule table
before any tool runs, and give an error naming the nets and the place.

Geometry (nm):
* S/D column k is at x = k * site, gate column k at x = k * site + site / 2 (for l = 0.15 um);
* N diffusions hang from the template's ndiff_top, P diffusions stand on pdiff_bottom;
* gate contacts are two licons stacked vertically in the middle band (template ``pad_*``);
* nets crossing between N and P, and horizontal li1 links, run in the middle band.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass

import klayout.db as db

from ..errors import EtchError
from ..tech.pcells import (Drawer, GeomOnly, MosGeom, contact_code, draw_cut_row, draw_mos, draw_poly_contact,
                           min_width_two_contacts, place)
from ..tech.rules import RULES as R, nm
from ..tech.template import H, HEIGHT, SITE, draw_frame, li_grid_x, li_grid_y
from .pins import Router, add_pin, label_inner_nets, new_layout

RAILS = ("VGND", "VPWR")
SPACING = {"li1": "li.3", "met1": "m1.2", "poly": "poly.2"}
L_MIN = R.device("sky130_fd_pr__nfet_01v8")["l_min"]   # gate length of the logic devices
N_NOM, N_LVT = R.n_model(False), R.n_model(True)
_N_MODEL = [N_NOM]            # the default model of N strips while a family draws (``n_devices``)


def n_devices(fn):
    """Decorate a family's draw function: while it draws, the N strips of every Plan take nfet_01v8_lvt when
    the cell's params say ``pd_lvt: true`` (every N device of the cell: one lvtn band, ``lvtn_band``), else
    nfet_01v8."""
    @functools.wraps(fn)
    def draw(name: str, p):
        if p.get("pd_lvt"):
            lvt_room(name)
        old = _N_MODEL[0]
        _N_MODEL[0] = N_LVT if p.get("pd_lvt") else N_NOM
        try:
            return fn(name, p)
        finally:
            _N_MODEL[0] = old
    return draw


def _n_default(side: str) -> str:
    return _N_MODEL[0] if side == "n" else "sky130_fd_pr__pfet_01v8"


def edge_sd() -> int:
    """The compact kit's outer S/D centre from the cell edge: half of difftap.3 (to a neighbour's
    diffusion) plus the diffusion end (licon.1 / 2 + licon.5c)."""
    return -(-R.nm("difftap.3") // 2 // 5) * 5 + R.nm("licon.1") // 2 + R.nm("licon.5c")


def near(x: int, lo: int, hi: int) -> list[int]:
    """Every 5 nm position in [lo, hi], nearest to x first (the search order of pads and risers)."""
    return sorted(range(lo - lo % 5, hi + 1, 5), key=lambda v: (abs(v - x), v))


def sd_x(k: float) -> int:
    return int(round(k * SITE))


def gate_x(k: float) -> int:
    return int(round(k * SITE)) + SITE // 2


@dataclass
class Strip:
    side: str
    geom: MosGeom
    gates: list[str]
    sd: list[str]
    model: str
    w: float


class Plan:
    def __init__(self, name: str, sites: int):
        self.name = name
        self.layout = new_layout()
        self.cell = self.layout.create_cell(name)
        self.d = Drawer(self.layout, self.cell)
        self.width = draw_frame(self.d, sites, "logic")
        self.shapes: dict[str, list[tuple[str, db.Box]]] = {"li1": [], "met1": [], "poly": []}
        self.shapes["li1"] += [("VGND", db.Box(0, -H.rail_li, self.width, H.rail_li)),
                               ("VPWR", db.Box(0, HEIGHT - H.rail_li, self.width, HEIGHT + H.rail_li))]
        self.shapes["met1"] += [("VGND", db.Box(0, -H.rail_m1, self.width, H.rail_m1)),
                                ("VPWR", db.Box(0, HEIGHT - H.rail_m1, self.width, HEIGHT + H.rail_m1))]
        self.strips: list[Strip] = []
        self.diffs: list[db.Box] = []
        self.pins: list[str] = []
        self.hvtp: list[db.Box] = []
        self.npc = False
        self.npc_side = False

    # -- devices ------------------------------------------------------------
    def strip(self, side: str, x0: int, gates: list[str], sd: list[str], w: float,
              model: str | None = None, l: float | None = None, ext_top: int | None = None,
              ext_bottom: int | None = None, contacts: list | None = None) -> Strip:
        """A fingered device strip.  x0: first S/D centre (nm).  N strips hang from ndiff_top and their
        gates extend up by ``ext_top`` (default: poly.8); P strips stand on pdiff_bottom and their gates
        extend down by ``ext_bottom``."""
        if len(sd) != len(gates) + 1:
            raise EtchError(f"{self.name}: a strip with {len(gates)} gates needs {len(gates) + 1} S/D nets")
        model = model or _n_default(side)
        dev = R.device(model)
        l = dev["l_min"] if l is None else l
        if dev["type"] != side:
            raise EtchError(f"{self.name}: {model} is not an {side}-device")
        W = nm(w)
        endcap = R.nm("poly.8")
        if side == "n":
            y0, align = H.ndiff_top - W, "top"
            bottom = H.ndiff_min_bottom if dev["implant"] != "lvtn" else lvtn_band()[0] + R.nm("lvtn.4b")
            if y0 < bottom:
                raise EtchError(f"{self.name}: N width {w} um ({model}) does not fit the template: use w <= "
                                f"{(H.ndiff_top - bottom) / 1000:.3f} um (or more fingers)")
            eb, et = endcap, ext_top if ext_top is not None else endcap
        else:
            y0, align = H.pdiff_bottom, "bottom"
            top_max = H.pdiff_max_top if dev["implant"] != "hvtp" else hvtp_band()[1] - R.nm("hvtp.3")
            if y0 + W > top_max:
                raise EtchError(f"{self.name}: P width {w} um ({model}) does not fit the template: use w <= "
                                f"{(top_max - H.pdiff_bottom) / 1000:.3f} um (or more fingers)")
            eb, et = ext_bottom if ext_bottom is not None else endcap, endcap
        nf = len(gates)
        params = {"model": model, "w": w, "l": l, "nf": nf, "ext_bottom": eb / 1000, "ext_top": et / 1000,
                  "align": align, "wells": False}
        if contacts is not None:
            params["contacts"] = "".join(contact_code(c) for c in contacts)
        place(self.layout, self.cell, "mos", params, x0, y0)
        g = draw_mos(GeomOnly(), model, w, l, nf, x0, y0, eb, et, align, contacts=contacts, wells=False)
        for k, net in enumerate(sd):
            if g.straps[k] is not None:
                self.shapes["li1"].append((net, g.straps[k]))
        for k, net in enumerate(gates):
            gx = g.gate_x[k]
            self.shapes["poly"].append((net, db.Box(gx - g.l // 2, g.gate_y[0], gx + g.l // 2, g.gate_y[1])))
        self.diffs.append(g.diff)
        if dev["implant"] == "hvtp":
            e = R.nm("hvtp.3")
            lo, hi = hvtp_band()
            for gx in g.gate_x:
                self.hvtp.append(db.Box(gx - g.l // 2 - e, lo, gx + g.l // 2 + e, hi))
        s = Strip(side, g, list(gates), list(sd), model, w)
        self.strips.append(s)
        # rail S/D terminals go straight to their rail
        for k, net in enumerate(sd):
            b = g.straps[k]
            if b is None:
                if net in RAILS and k not in (0, nf):
                    raise EtchError(f"{self.name}: rail {net} on an uncontacted S/D terminal")
                continue
            if net == "VGND":
                if side != "n":
                    raise EtchError(f"{self.name}: VGND on a P S/D terminal")
                self.li(net, b.left, 0, b.right, b.top)
            elif net == "VPWR":
                if side != "p":
                    raise EtchError(f"{self.name}: VPWR on an N S/D terminal")
                self.li(net, b.left, b.bottom, b.right, HEIGHT)
        return s

    def pad(self, net: str, xc: int) -> dict:
        """A two-licon gate contact at x = xc in the middle band."""
        place(self.layout, self.cell, "poly_contact", {"cuts": 2}, xc, H.pad_licon)
        p = draw_poly_contact(GeomOnly(), xc, H.pad_licon, 2)
        self.shapes["poly"].append((net, p["poly"]))
        self.shapes["li1"].append((net, p["li"]))
        self.npc = True
        return p

    # -- the compact kit (issue 14) ---------------------------------------------
    def cstrip(self, side: str, x0: int, gates: list[str], sd: list[str], w: float,
               contacts: list | None = None, model: str | None = None) -> Strip:
        """A strip of the compact kit: its gates run through the middle band to the far edge of the
        side-extended contacts' poly, so that a gate, its N/P partner and a contact in line with it merge."""
        if side == "n":
            return self.strip("n", x0, gates, sd, w, model=model, ext_top=H.side_pad_top - H.ndiff_top,
                              contacts=contacts)
        return self.strip("p", x0, gates, sd, w, model=model, ext_bottom=H.pdiff_bottom - H.side_pad_bottom,
                          contacts=contacts)

    def side_pad_shapes(self, net: str, xc: int) -> dict:
        """The shapes a side-extended gate contact at x = xc would add, with the poly bar to every gate of
        ``net`` drawn so far (a gate within the bar's span of another net is a conflict of the bar)."""
        p = draw_poly_contact(GeomOnly(), xc, H.side_licon, 2, side=True)
        mine = [x for s in self.strips for x, n in zip(s.geom.gate_x, s.gates) if n == net]
        half = nm(L_MIN) // 2
        x1, x2 = min(mine + [xc]) - half, max(mine + [xc]) + half
        bar = db.Box(min(x1, p["poly"].left), H.side_pad_bottom, max(x2, p["poly"].right), H.side_pad_top)
        return {"poly": p["poly"], "li": p["li"], "bar": bar}

    def fits(self, shapes: list[tuple[str, str, db.Box]]) -> bool:
        """Would these (layer, net, box) shapes keep every spacing to the others and the cell edges?"""
        for layer, net, b in shapes:
            if self.conflicts(layer, net, b):
                return False
            if layer == "poly":
                half = -(-R.nm("poly.2") // 2)
                if b.left < half or b.right > self.width - half:
                    return False
        return True

    def side_pad(self, net: str, candidates: list[int], link: db.Box | None = None) -> dict:
        """The compact kit's small search: the first x of ``candidates`` (nearest first) where a
        side-extended contact of ``net``, its poly bar to the net's gates and, if ``link`` is given, a li1
        bar in the contact's height from ``link`` to the contact, all keep their spacings.  Draws it."""
        for xc in candidates:
            sh = self.side_pad_shapes(net, xc)
            want = [("poly", net, sh["poly"]), ("poly", net, sh["bar"]), ("li1", net, sh["li"])]
            lb = None
            if link is not None:
                li = sh["li"]
                if link.top <= H.side_li_bottom or link.bottom >= H.side_li_top:
                    # a strap below or above: li1 straight up or down to the contact, inside its width
                    if link.left < li.left or link.right > li.right:
                        continue
                    if link.top <= H.side_li_bottom:
                        lb = db.Box(link.left, link.top - 5, link.right, li.bottom + 5)
                    else:
                        lb = db.Box(link.left, li.top - 5, link.right, link.bottom + 5)
                else:
                    # a column beside it: a bar in the contact's height
                    lb = db.Box(min(link.left, li.left), li.bottom, max(link.right, li.right), li.top)
                want.append(("li1", net, lb))
            if self.fits(want):
                place(self.layout, self.cell, "poly_contact", {"cuts": 2, "side": True}, xc, H.side_licon)
                self.shapes["poly"].append((net, sh["poly"]))
                self.shapes["li1"].append((net, sh["li"]))
                self.poly(net, sh["bar"].left, sh["bar"].bottom, sh["bar"].right, sh["bar"].top)
                if lb is not None:
                    self.li(net, lb.left, lb.bottom, lb.right, lb.top)
                self.npc_side = True
                return sh
        raise EtchError(f"{self.name}: no place for the gate contact of {net} in {self.width / 1000:.2f} um: "
                        f"widen the cell")

    def riser(self, net: str, n: "Strip | None", kn: int, p: "Strip | None", kp: int,
              candidates: list[int]) -> db.Box:
        """li1 of ``net`` from N strap kn to P strap kp across the middle band: a column li.1 wide at the
        first x of ``candidates`` (its left edge) that fits, with a jog at strap height to each strap it
        does not stand on.  With ``n`` (or ``p``) None the column starts at the bottom (top) of the
        side-extended contacts' li1 and reaches the other side's strap only: a stub that a gate contact of
        ``net`` beside it joins (``side_pad(link=...)``).  Returns the column."""
        w = R.nm("li.1")
        if n is None and p is None:
            raise EtchError(f"{self.name}: a riser of {net} needs a strap on at least one side")
        bn = n.geom.straps[kn] if n is not None else None
        bp = p.geom.straps[kp] if p is not None else None
        for x in candidates:
            col = db.Box(x, H.nstrap_top - w if bn else H.side_li_bottom, x + w,
                         H.pstrap_bottom + w if bp else H.side_li_top)
            want = [col]
            if bn:
                want.append(db.Box(min(x, bn.left), H.nstrap_top - w, max(x + w, bn.right), H.nstrap_top))
            if bp:
                want.append(db.Box(min(x, bp.left), H.pstrap_bottom, max(x + w, bp.right), H.pstrap_bottom + w))
            if self.fits([("li1", net, b) for b in want]):
                for b in want:
                    self.li(net, b.left, b.bottom, b.right, b.top)
                return col
        raise EtchError(f"{self.name}: no column for {net} across the band: widen the cell")

    def li_m1_row(self, net: str, xc: int, yc: int) -> dict:
        """Two mcons side by side centred at (xc, yc) with their li1 and met1 landings (m1.5 at the row's
        ends): where a landing may not be taller than a side-extended contact's li1."""
        g = draw_cut_row(GeomOnly(), "mcon", xc, yc, 2, horizontal=True)
        for c in g["cuts"]:
            self.d.box("mcon", c.left, c.bottom, c.right, c.top)
        li, m = g["li1"], g["met1"]
        return {"li": self.li(net, li.left, li.bottom, li.right, li.top),
                "met1": self.m1(net, m.left, m.bottom, m.right, m.top)}

    def side_pad_m1(self, net: str, candidates: list[int]) -> dict:
        """A side-extended gate contact of ``net`` that takes a met1 landing (``pad_m1``: two stacked mcons on
        li1 grown up from the contact's li1 bottom, which is too short for them), at the first x of
        ``candidates`` where the contact and the grown li1 fit.  Returns the contact's shapes (``side_pad``) and
        the landing's met1 (``met1``)."""
        s, e = R.nm("ct.1"), R.nm("ct.4")
        top = 2 * pad_m1_y() - H.side_li_bottom
        for xc in candidates:
            grow = db.Box(xc - s // 2 - e, H.side_li_bottom, xc - s // 2 + s + e, top)
            if not self.fits([("li1", net, grow)]):
                continue
            try:
                sh = self.side_pad(net, [xc])
            except EtchError:
                continue
            return {**sh, "met1": self.pad_m1(net, xc)["met1"]}
        raise EtchError(f"{self.name}: no place for the gate contact of {net} with a met1 landing in "
                        f"{self.width / 1000:.2f} um: widen the cell")

    def strap_m1(self, net: str, s: "Strip", k: int) -> db.Box:
        """Two stacked mcons on S/D strap k of strip s, inside the strap at its band end, with a met1 landing
        that keeps m1.2 from the rail (m1.5 at the sides where the ends would not).  Returns the met1."""
        b = s.geom.straps[k]
        c, e = R.nm("ct.1"), R.nm("ct.4")
        h = 2 * c + R.nm("ct.2")
        y0 = b.top - e - h if s.side == "n" else b.bottom + e
        if y0 - e < b.bottom or y0 + h + e > b.top:
            raise EtchError(f"{self.name}: strap {k} of {net} too short for two stacked mcons")
        clear = H.rail_m1 + R.nm("m1.2")
        for wide in (False, True):
            end = R.nm("m1.4") if wide else R.nm("m1.5")
            if y0 - end >= clear and y0 + h + end <= HEIGHT - clear:
                return self.li_m1(net, b.center().x, y0 + h // 2, wide_sides=wide)["met1"]
        raise EtchError(f"{self.name}: no met1 landing on strap {k} of {net} clear of the rail")

    def m1_join(self, net: str, lands: list[db.Box], track: int) -> None:
        """Join the met1 landings ``lands`` of ``net``: a met1 column from each landing to the track at
        height ``track`` (its centre), and a met1 bar along the track."""
        h = R.nm("m1.1") // 2
        for m in lands:
            self.m1(net, m.left, min(m.bottom, track - h), m.right, max(m.top, track + h))
        self.m1(net, min(m.left for m in lands), track - h, max(m.right for m in lands), track + h)

    def join_across(self, net: str, n: "Strip", p: "Strip", first: str = "left") -> list[db.Box]:
        """Join ``net``'s S/D straps of N strip n and P strip p across the middle band: each N strap of the
        net rises (``riser``) to the nearest P strap of the net not yet taken, standing on either strap
        (``first``: the end of a strap tried first, "left" or "right"); a strap left without a partner (or
        whose riser finds no column) gets a li1 column (li.1 wide) into the band; one li1 bar the band's
        height joins the columns (as tall as a side contact, so it blocks no more, and it holds a pin).  For strips whose finger counts differ (an inverter with a strong
        P).  Returns the columns, left to right."""
        w = R.nm("li.1")

        def on(b: db.Box) -> list[int]:
            xs = list(range(b.left, b.right - w + 1, 5))
            return xs if first == "left" else xs[::-1]

        def column(s: "Strip", k: int) -> db.Box:
            b = s.geom.straps[k]
            for x in on(b):
                col = (db.Box(x, b.top - w, x + w, H.band_bottom + w) if s.side == "n"
                       else db.Box(x, H.band_bottom, x + w, b.bottom + w))
                if self.fits([("li1", net, col)]):
                    return self.li(net, col.left, col.bottom, col.right, col.top)
            raise EtchError(f"{self.name}: no li1 column for {net} from its {s.side.upper()} strap at "
                            f"x = {s.geom.sd_x[k]} into the band: widen the cell")
        nk = [k for k, s in enumerate(n.sd) if s == net]
        pk = [k for k, s in enumerate(p.sd) if s == net]
        if not nk or not pk:
            raise EtchError(f"{self.name}: {net} needs an N and a P strap to join across the band")
        cols, paired = [], set()
        for k in nk:
            free = [j for j in pk if j not in paired]
            kp = min(free, key=lambda j: (abs(p.geom.sd_x[j] - n.geom.sd_x[k]), j)) if free else None
            if kp is not None:
                try:
                    cols.append(self.riser(net, n, k, p, kp, on(p.geom.straps[kp]) + on(n.geom.straps[k])))
                    paired.add(kp)
                    continue
                except EtchError:
                    pass
            cols.append(column(n, k))
        cols += [column(p, kp) for kp in pk if kp not in paired]
        cols.sort(key=lambda c: c.left)
        if len(cols) > 1:
            bar = db.Box(cols[0].left, H.band_bottom, cols[-1].right, H.band_top)
            if not self.fits([("li1", net, bar)]):
                raise EtchError(f"{self.name}: no li1 bar for {net} along the band at {bar}: change the plan")
            self.li(net, bar.left, bar.bottom, bar.right, bar.top)
        return cols

    def li_m1_below(self, net: str, pad: dict) -> dict:
        """A li1-met1 landing (``li_m1``: two mcons stacked, met1's wide enclosure at the sides) in the N
        region under the side-extended contact ``pad`` of ``net`` (a ``side_pad`` result), joined to the
        contact's li1 by a li1 column inside its width: where the contact's li1 cannot hold the mcons and a
        ``li_m1_row`` does not fit beside it.  The landing is the lowest whose met1 keeps m1.2 from the VGND
        rail; its li1 must stay under the N straps' top (li.3 below the contact); the column is the one
        nearest the contact's right end that fits."""
        s, sp, e_li = R.nm("ct.1"), R.nm("ct.2"), R.nm("ct.4")
        a, b = R.nm("m1.5"), R.nm("m1.4")
        y0 = -(-(H.rail_m1 + R.nm("m1.2") + b) // 5) * 5
        if y0 + 2 * s + sp + e_li > H.nstrap_top:
            raise EtchError(f"{self.name}: no room for two mcons between the VGND rail and the N straps' top: "
                            f"a template change, report it")
        li, half = pad["li"], s // 2 + e_li
        for xc in range(li.right - half, li.left + half - 1, -5):
            col = db.Box(xc - half, y0 - e_li, xc + half, li.bottom + 5)
            m1 = db.Box(xc - s // 2 - a, y0 - b, xc + s // 2 + a, y0 + 2 * s + sp + b)
            if self.fits([("li1", net, col), ("met1", net, m1)]):
                self.li(net, col.left, col.bottom, col.right, col.top)
                return self.li_m1(net, xc, y0 + (2 * s + sp) // 2, wide_sides=True)
        raise EtchError(f"{self.name}: no li1-met1 landing for {net} under its contact at {li}: widen the cell")
    def pin_tab(self, net: str, b: db.Box) -> db.Box:
        """A li1 tab from ``b`` (li1 of ``net``, e.g. a side contact between two li1 grid columns) to the
        nearest li1 grid point at a grid row inside ``b`` that fits (``pin_tabs``), drawn now so that later
        searches keep clear of the pin that ``pins.add_pin`` will put there.  Returns the tab."""
        for tab in pin_tabs(b, self.width):
            if self.fits([("li1", net, tab)]):
                return self.li(net, tab.left, tab.bottom, tab.right, tab.top)
        raise EtchError(f"{self.name}: no li1 grid point for a pin of {net} beside {b}: widen the cell")

    def m1_straps(self, net: str, straps: list[db.Box]) -> list[db.Box]:
        """Join li1 straps of ``net`` on one side (all N or all P) in met1 through that side's region, away
        from the band: two mcons stacked in each strap as near the rail as met1 keeps m1.2 from the rail's
        met1 (met1 with m1.5 at the sides, m1.4 at the ends), and a met1 bar m1.1 tall along the landings'
        rail end.  Returns the landings."""
        s, sp, e_li = R.nm("ct.1"), R.nm("ct.2"), R.nm("ct.4")
        a, b = R.nm("m1.5"), R.nm("m1.4")
        stack = 2 * s + sp
        sides = {"n" if st.top <= H.well else "p" for st in straps}
        if len(straps) < 2 or len(sides) != 1:
            raise EtchError(f"{self.name}: m1_straps joins two or more straps of one side ({net})")
        if sides == {"n"}:
            y0 = -(-(H.rail_m1 + R.nm("m1.2") + b) // 5) * 5
        else:
            y0 = (HEIGHT - H.rail_m1 - R.nm("m1.2") - b - stack) // 5 * 5
        lands = []
        for st in sorted(straps, key=lambda q: q.left):
            xc = (st.left + st.right) // 2
            xc -= xc % 5
            for i in range(2):
                y = y0 + i * (s + sp)
                self.d.box("mcon", xc - s // 2, y, xc - s // 2 + s, y + s)
            self.li(net, xc - s // 2 - e_li, y0 - e_li, xc - s // 2 + s + e_li, y0 + stack + e_li)
            lands.append(self.m1(net, xc - s // 2 - a, y0 - b, xc - s // 2 + s + a, y0 + stack + b))
        h = R.nm("m1.1")
        yb = lands[0].bottom if sides == {"n"} else lands[0].top - h
        self.m1(net, lands[0].left, yb, lands[-1].right, yb + h)
        return lands

    # -- the compact kit's two poly tracks (issue 15) -------------------------------------------
    # N gates end on the low track, P gates start on the high one (``tstrip``); a gate contact spans both and
    # joins each net's gates along its own track (``track_pad``).  So an N gate and a P gate of different nets
    # may stand in one column, and N devices may sit under a P device's gate (and the reverse) as long as no
    # gate contact of another net comes within poly.2.
    def tstrip_dry(self, side: str, x0: int, gates: list[str], sd: list[str], w: float, model: str | None = None,
                   l: float | None = None, contacts: list[bool] | None = None) -> dict:
        """What ``tstrip`` would record at first S/D centre x0, nothing drawn: {'geom', 'shapes' [(layer, net,
        box)], 'diff', 'hvtp' (boxes of an hvt strip), 'pgates' (gate boxes of a standard-Vt P strip)}."""
        model = model or _n_default(side)
        dev = R.device(model)
        l = dev["l_min"] if l is None else l
        endcap = R.nm("poly.8")
        if side == "n":
            y0, align, eb, et = H.ndiff_top - nm(w), "top", endcap, track_ext("n")
        else:
            y0, align, eb, et = H.pdiff_bottom, "bottom", track_ext("p"), endcap
        g = draw_mos(GeomOnly(), model, w, l, len(gates), x0, y0, eb, et, align, contacts=contacts, wells=False)
        shapes = []
        for k, net in enumerate(sd):
            b = g.straps[k]
            if b is None:
                continue
            shapes.append(("li1", net, b))
            if net == "VGND":
                shapes.append(("li1", net, db.Box(b.left, 0, b.right, b.top)))
            elif net == "VPWR":
                shapes.append(("li1", net, db.Box(b.left, b.bottom, b.right, HEIGHT)))
        boxes = [db.Box(gx - g.l // 2, g.gate_y[0], gx + g.l // 2, g.gate_y[1]) for gx in g.gate_x]
        shapes += [("poly", net, b) for net, b in zip(gates, boxes)]
        hv, pg = [], []
        if side == "p" and dev["implant"] == "hvtp":
            e = R.nm("hvtp.3")
            hv = [db.Box(gx - g.l // 2 - e, 0, gx + g.l // 2 + e, 1) for gx in g.gate_x]
        elif side == "p":
            pg = boxes
        return {"geom": g, "shapes": shapes, "diff": g.diff, "hvtp": hv, "pgates": pg}

    def tstrip_fits(self, dry: dict, merge: tuple = ()) -> bool:
        """Would a ``tstrip_dry`` strip keep its spacings (``fits``), difftap.3 to every diffusion but those in
        ``merge`` (diffusion boxes it may share an S/D with), and hvtp.4 between hvtp and standard-Vt P gates?
        Its diffusion keeps half difftap.3 to the cell's sides (at a row end the logic cell's nwell reaches past
        its side by ``template.nwell_overhang``, so difftap.8 holds there too)."""
        if not self.fits(dry["shapes"]):
            return False
        d3, e4 = R.nm("difftap.3"), R.nm("hvtp.4")
        edge = -(-d3 // 2)
        if dry["diff"].left < edge or dry["diff"].right > self.width - edge:
            return False
        for o in self.diffs:
            if any(o == m for m in merge):
                continue
            if _box_dist(dry["diff"], o) < d3:
                return False
        std = [db.Box(gx - s.geom.l // 2, 0, gx + s.geom.l // 2, 1) for s in self.strips
               if s.side == "p" and R.device(s.model)["implant"] != "hvtp" for gx in s.geom.gate_x]
        return all(_xgap(h, g) >= e4 for h in dry["hvtp"] for g in std) and \
            all(_xgap(h, g) >= e4 for h in self.hvtp for g in dry["pgates"])

    def tstrip(self, side: str, x0: int, gates: list[str], sd: list[str], w: float, model: str | None = None,
               l: float | None = None, contacts: list[bool] | None = None) -> Strip:
        """A strip whose gates reach their own poly track in the band (``track``)."""
        if side == "n":
            return self.strip("n", x0, gates, sd, w, model=model, l=l, ext_top=track_ext("n"), contacts=contacts)
        return self.strip("p", x0, gates, sd, w, model=model, l=l, ext_bottom=track_ext("p"), contacts=contacts)

    def fit_tstrip(self, side: str, x_min: int, gates: list[str], sd: list[str], w: float,
                   model: str | None = None, l: float | None = None, after: Strip | None = None,
                   span: int = 40 * SITE) -> Strip:
        """The strip at the first x0 >= x_min (5 nm steps) where it fits (``tstrip_fits``), drawn.  ``after``: a
        strip of this side left of it whose last S/D net is this strip's first: the two share that S/D (``share``)."""
        x_min = -(-x_min // 5) * 5
        for x0 in range(x_min, x_min + span, 5):
            contacts = None
            merge = ()
            if after is not None:
                contacts = self.share(after, x0, len(gates), w)
                if contacts is False:
                    continue
                merge = (after.geom.diff,)
            dry = self.tstrip_dry(side, x0, gates, sd, w, model, l, contacts)
            if self.tstrip_fits(dry, merge):
                s = self.tstrip(side, x0, gates, sd, w, model, l, contacts)
                if after is not None:
                    self.bridge(after, s)
                return s
        raise EtchError(f"{self.name}: no place for the {side.upper()} strip {gates} from x={x_min} nm: widen the search")

    def share(self, a: Strip, x0: int, nf: int, w: float):
        """How a strip of nf fingers (width w) whose first S/D centre is x0 shares its first S/D with strip a's last
        (same side, same net; one diffusion, ``bridge``): the S/D contacts of the new strip (None: all), or False
        where it may not stand.  At a's S/D centre with a's width: the two straps coincide.  From poly.4 right
        of it (a gate's endcap off a wider diffusion's end) until licon.1 + licon.2 right: the new S/D without
        contacts (a's strap serves both).  Further right: both contacted."""
        last = a.geom.sd_x[-1]
        if x0 == last and nm(w) == nm(a.w):
            return None
        if x0 < last + R.nm("poly.4"):
            return False
        if x0 < last + R.nm("licon.1") + R.nm("licon.2"):
            return [False] + [True] * nf
        return None

    def bridge(self, a: Strip, b: Strip, always: bool = False) -> db.Box | None:
        """Join the S/D that strip a (left) and strip b share (one side, a's last S/D net = b's first): diffusion
        across the gap where they come within difftap.3 without touching (``always``: whatever the gap), as tall as
        the shorter one on the side's fixed edge (N diffusions hang from ndiff_top, P stand on pdiff_bottom), and
        li1 between their straps where those come within li.3."""
        if a.side != b.side or a.sd[-1] != b.sd[0]:
            raise EtchError(f"{self.name}: no bridge between {a.sd[-1]} and {b.sd[0]} S/D")
        sa, sb = a.geom.straps[-1], b.geom.straps[0]
        if sa is not None and sb is not None and 0 < sb.left - sa.right < R.nm("li.3"):
            net = a.sd[-1]
            y1 = 0 if net == "VGND" else max(sa.bottom, sb.bottom)
            y2 = HEIGHT if net == "VPWR" else min(sa.top, sb.top)
            self.li(net, sa.right, y1, sb.left, y2)
        da, dbx = a.geom.diff, b.geom.diff
        gap = dbx.left - da.right
        if gap <= 0 or (gap >= R.nm("difftap.3") and not always):
            return None
        if a.side == "n":
            y1, y2 = max(da.bottom, dbx.bottom), H.ndiff_top
        else:
            y1, y2 = H.pdiff_bottom, min(da.top, dbx.top)
        box = self.d.box("diff", da.right, y1, dbx.left, y2)
        self.diffs.append(box)
        return box

    def track_pad_shapes(self, net: str, xc: int) -> dict:
        """A side-extended contact of ``net`` at x = xc and its bars: along the low track to the net's N gates,
        along the high track to its P gates (each only where the net has gates on that side)."""
        p = side_contact(xc)
        bars = []
        for side in ("n", "p"):
            gs = [(gx, s.geom.l) for s in self.strips if s.side == side for gx, n in zip(s.geom.gate_x, s.gates)
                  if n == net]
            if gs:
                y1, y2 = track(side)
                bars.append(db.Box(min([gx - gl // 2 for gx, gl in gs] + [p["poly"].left]), y1,
                                   max([gx + gl // 2 for gx, gl in gs] + [p["poly"].right]), y2))
        return {"poly": p["poly"], "li": p["li"], "bars": bars, "x": xc}

    def track_pad(self, net: str, candidates, pin: bool = False) -> dict:
        """The first x of ``candidates`` where a side-extended contact of ``net`` and its track bars
        (``track_pad_shapes``) keep every spacing; drawn.  ``pin``: the contact carries the net's pin, so its li1
        must hold a li1 grid point (``pin_reach``) or reach one by a tab in the contact's height (``pin_tabs``,
        the first that fits, drawn with it)."""
        for xc in candidates:
            sh = self.track_pad_shapes(net, xc)
            want = [("poly", net, sh["poly"]), ("li1", net, sh["li"])] + [("poly", net, b) for b in sh["bars"]]
            tabs = pin_tabs(sh["li"], self.width) if pin and not pin_reach(xc, self.width) else [None]
            tab = next((t for t in tabs if self.fits(want + ([("li1", net, t)] if t is not None else []))), False)
            if tab is not False:
                place(self.layout, self.cell, "poly_contact", {"cuts": 2, "side": True}, xc, H.side_licon)
                self.shapes["poly"].append((net, sh["poly"]))
                self.shapes["li1"].append((net, sh["li"]))
                for b in sh["bars"]:
                    self.poly(net, b.left, b.bottom, b.right, b.top)
                if tab is not None:
                    self.li(net, tab.left, tab.bottom, tab.right, tab.top)
                self.npc_side = True
                return sh
        raise EtchError(f"{self.name}: no place for the gate contact of {net}: widen the search")

    def pad_m1(self, net: str, xc: int) -> dict:
        """Two stacked mcons on a side-extended contact at x = xc: their li1 (600 tall) grows the contact's up to
        li.3 below the P straps, met1 with m1.5 above and below (``li_m1``)."""
        return self.li_m1(net, xc, pad_m1_y())


    # -- wiring ---------------------------------------------------------------
    def poly(self, net: str, x1: int, y1: int, x2: int, y2: int) -> db.Box:
        b = self.d.box("poly", x1, y1, x2, y2)
        self.shapes["poly"].append((net, b))
        return b

    def gate_bar(self, net: str, xs: list[int]) -> db.Box:
        """Poly across the pad band joining gate columns and pads of ``net`` at the x positions given."""
        half = nm(L_MIN) // 2
        y1, y2 = H.pad_bottom, H.pad_top
        return self.poly(net, min(xs) - half, y1, max(xs) + half, y2)

    def gate_link(self, net: str, x: int, l: float | None = None) -> db.Box:
        """Poly from the N gate top to the P gate bottom at column x (one gate net through the middle)."""
        half = nm(L_MIN if l is None else l) // 2
        return self.poly(net, x - half, H.ndiff_top, x + half, H.pdiff_bottom)

    def li(self, net: str, x1: int, y1: int, x2: int, y2: int) -> db.Box:
        b = self.d.box("li1", x1, y1, x2, y2)
        self.shapes["li1"].append((net, b))
        return b

    def m1(self, net: str, x1: int, y1: int, x2: int, y2: int) -> db.Box:
        b = self.d.box("met1", x1, y1, x2, y2)
        self.shapes["met1"].append((net, b))
        return b

    def li_m1(self, net: str, xc: int, yc: int, wide_sides: bool = False) -> dict:
        """Two mcons stacked vertically at (xc, yc) with their li1 and met1 landings; met1's larger
        enclosure (m1.5) goes above and below, or at the sides with ``wide_sides``."""
        s, sp = R.nm("ct.1"), R.nm("ct.2")
        h = 2 * s + sp
        y0 = yc - h // 2
        y0 -= y0 % 5
        for k in range(2):
            y = y0 + k * (s + sp)
            self.d.box("mcon", xc - s // 2, y, xc - s // 2 + s, y + s)
        e_li = R.nm("ct.4")
        li = self.li(net, xc - s // 2 - e_li, y0 - e_li, xc - s // 2 + s + e_li, y0 + h + e_li)
        a, b = R.nm("m1.4"), R.nm("m1.5")
        if wide_sides:
            a, b = b, a
        m1 = self.m1(net, xc - s // 2 - a, y0 - b, xc - s // 2 + s + a, y0 + h + b)
        return {"li": li, "met1": m1}

    def strap(self, s: Strip, k: int) -> db.Box:
        return s.geom.straps[k]

    def to_band(self, net: str, s: Strip, k: int, y: int | None = None) -> db.Box:
        """Extend S/D strap k of strip s into the middle band (to y, default the band's far edge)."""
        b = s.geom.straps[k]
        if s.side == "n":
            return self.li(net, b.left, b.top - 5, b.right, y if y is not None else H.band_top)
        return self.li(net, b.left, y if y is not None else H.band_bottom, b.right, b.bottom + 5)

    def pin(self, net: str) -> None:
        self.pins.append(net)

    # -- checks and output ------------------------------------------------------
    def conflicts(self, layer: str, net: str, b: db.Box, exclude: int | None = None) -> list[str]:
        sp = _spacing(layer)
        grown = b.enlarged(sp - 1, sp - 1)
        out = []
        for i, (n, o) in enumerate(self.shapes[layer]):
            if i != exclude and n != net and grown.overlaps(o):
                # corners: Euclidean distance
                dx = max(o.left - b.right, b.left - o.right, 0)
                dy = max(o.bottom - b.top, b.bottom - o.top, 0)
                if dx * dx + dy * dy < sp * sp:
                    out.append(f"{n} at {o}")
        if layer != "poly" and net not in RAILS:
            half = -(-sp // 2)
            if b.left < half or b.right > self.width - half:
                out.append("the cell edge")
        return out

    def check(self) -> None:
        for layer in self.shapes:
            for i, (net, b) in enumerate(self.shapes[layer]):
                c = self.conflicts(layer, net, b, exclude=i)
                if c:
                    raise EtchError(f"{self.name}: {layer} of {net} at {b} is within {SPACING[layer]} of "
                                    f"{c[0]}: change the plan")
        # off-gate poly keeps poly.4 from every diffusion
        d4 = R.nm("poly.4")
        for net, b in self.shapes["poly"]:
            for dfb in self.diffs:
                if b.overlaps(dfb) or b.touches(dfb):
                    continue
                dx = max(dfb.left - b.right, b.left - dfb.right, 0)
                dy = max(dfb.bottom - b.top, b.bottom - dfb.top, 0)
                if dx * dx + dy * dy < d4 * d4:
                    raise EtchError(f"{self.name}: poly of {net} at {b} within poly.4 of diffusion {dfb}")
        self.check_sd_nodes()

    def check_sd_nodes(self) -> None:
        """Every S/D terminal without licons lies, on its side's diffusion less the gates, in one node with a
        contacted S/D of its own net (an outer one shares a neighbour's contacted S/D: ``share``, ``bridge``,
        an inner one is a series node and has no contacted S/D in its node at all), and no node holds contacted
        S/D of two nets."""
        gates = db.Region([db.Box(gx - s.geom.l // 2, s.geom.diff.bottom, gx + s.geom.l // 2, s.geom.diff.top)
                           for s in self.strips for gx in s.geom.gate_x])
        nodes = (db.Region(self.diffs) - gates).merged()
        polys = list(nodes.each())

        def node(s: Strip, k: int):
            pt = db.Point(s.geom.sd_x[k], s.geom.diff.center().y)
            return next((i for i, q in enumerate(polys) if q.inside(pt)), None)
        where: dict[int, set] = {}
        for s in self.strips:
            for k, net in enumerate(s.sd):
                if s.geom.straps[k] is not None:
                    where.setdefault(node(s, k), set()).add(net)
        for i, nets in where.items():
            if len(nets) > 1:
                raise EtchError(f"{self.name}: one diffusion node holds contacted S/D of {', '.join(sorted(nets))}: "
                                f"a generator bug")
        for s in self.strips:
            for k, net in enumerate(s.sd):
                if s.geom.straps[k] is None and 0 < k < len(s.sd) - 1:
                    continue                     # a series node (False) or a wide uncontacted one (WIDE)
                if s.geom.straps[k] is None and net not in where.get(node(s, k), set()):
                    raise EtchError(f"{self.name}: the {s.side.upper()} S/D of {net} at x={s.geom.sd_x[k]} has no "
                                    f"licons and shares no diffusion with a contacted S/D of {net}: contact it or "
                                    f"overlap a neighbour's")

    def finish(self) -> tuple[db.Layout, db.Cell]:
        self.check()
        if self.npc:
            self.d.box("npc", 0, H.pad_licon - R.nm("licon.15"), self.width,
                       H.pad_licon + 2 * R.nm("licon.1") + R.nm("licon.2") + R.nm("licon.15"))
        if self.npc_side:
            if self.npc:
                raise EtchError(f"{self.name}: both kinds of gate contact in one cell: use one kit")
            e = R.nm("licon.15")
            self.d.box("npc", 0, H.side_licon - e, self.width, H.side_li_top - R.nm("li.5o") + e)
        if self.hvtp:
            _hvtp_band(self.d, self.hvtp, self.width, self.strips, self.name)
        _lvtn(self.d, self.width, self.strips, self.name)
        rt = Router(self.width)
        rt.shapes = list(self.shapes["li1"])
        for net in self.pins:
            add_pin(self.name, net, rt, self.d, self.shapes["met1"])
        label_inner_nets(self.d, self.shapes["li1"], set(self.pins) | set(RAILS))
        self.cell.flatten(True)
        return self.layout, self.cell


def hvtp_band() -> tuple[int, int]:
    """Fixed heights of the hvtp band: from hvtp.3 below the P diffusions to half hvtp.2 below the
    cell top, so that flipped rows' bands keep hvtp.2 between them."""
    lo = H.pdiff_bottom - R.nm("hvtp.3")
    hi = HEIGHT - (-(-R.nm("hvtp.2") // 2 // 5) * 5)
    if lo < H.well:
        raise EtchError("template: hvtp band would cross the well edge: raise pdiff_bottom")
    return lo, hi


def _half(rule: str) -> int:
    """Half a relaxed spacing, rounded up onto the 5 nm grid."""
    return -(-R.nm(rule) // 2 // 5) * 5


def lvtn_band() -> tuple[int, int]:
    """Fixed heights of an lvt cell's lvtn band: from half lvtn.2 above the cell bottom (flipped rows' bands keep
    lvtn.2 across the VGND rail; so an lvt N diffusion starts lvtn.4b above that) to lvtn.4b above the N
    diffusions.  Its top keeps the KLayout deck's lvtn.9 (hvtp band), lvtn.3b (P S/D) and lvtn.3a (P gates);
    the P gates keep Magic's lvtn.3a and lvtn.9 from the N gates."""
    lo, hi = _half("lvtn.2"), H.ndiff_top + R.nm("lvtn.4b")
    need = [(hvtp_band()[0] - hi, "lvtn.9@klayout"), (H.pdiff_bottom - hi, "lvtn.3b@klayout"),
            (H.pdiff_bottom - hi, "lvtn.3a@klayout"), (H.pdiff_bottom - H.ndiff_top, "lvtn.9"),
            (H.pdiff_bottom - H.ndiff_top, "lvtn.3a"), (hi - lo, "lvtn.1a")]
    for d, rule in need:
        if d < R.nm(rule):
            raise EtchError(f"template: the lvtn band breaks {rule} ({d} nm < {R.nm(rule)} nm): move the fixed heights")
    return lo, hi


def lvt_width_max() -> int:
    """The widest lvt N finger (nm): its diffusion hangs from ndiff_top and its gate keeps lvtn.4b inside the
    lvtn band, which starts half lvtn.2 above the cell bottom."""
    return H.ndiff_top - lvtn_band()[0] - R.nm("lvtn.4b")


def lvt_room(name: str) -> None:
    """Refuse an lvt cell when no lvt N finger fits: the widest the lvtn band allows (``lvt_width_max``) is
    narrower than two licons per terminal need (``min_width_two_contacts``)."""
    wmax, wmin = lvt_width_max(), nm(min_width_two_contacts())
    if wmax < wmin:
        raise EtchError(f"{name}: pd_lvt: true: no lvt N finger fits the template: the lvtn band (half lvtn.2 above "
                        f"the cell bottom, lvtn.4b around the gate) leaves w <= {wmax / 1000:.3f} um under ndiff_top "
                        f"{H.ndiff_top / 1000:.3f} um, two licons per terminal need w >= {wmin / 1000:.3f} um: "
                        f"ndiff_top must rise to {(lvtn_band()[0] + R.nm('lvtn.4b') + wmin) / 1000:.3f} um")


def _lvtn(d: Drawer, width: int, strips: list[Strip], name: str) -> None:
    """An lvt cell's lvtn band: half lvtn.2 inside both sides, at ``lvtn_band``'s heights, over every N device
    (all of them lvt: a standard-Vt N device beside lvt ones is refused)."""
    n = [s for s in strips if s.side == "n"]
    lvt = [s for s in n if R.device(s.model)["implant"] == "lvtn"]
    if not lvt:
        return
    if len(lvt) != len(n):
        std = next(s for s in n if s not in lvt)
        raise EtchError(f"{name}: a standard-Vt N strip {std.gates} at {std.geom.diff} in an lvt cell: every N "
                        f"device of the cell is lvt (one lvtn band)")
    half = _half("lvtn.2")
    lo, hi = lvtn_band()
    if width - 2 * half < R.nm("lvtn.1a"):
        raise EtchError(f"{name}: {width} nm is too narrow for an lvtn band (lvtn.1a): widen the cell")
    d.box("lvtn", half, lo, width - half, hi)


def track(side: str) -> tuple[int, int]:
    """y extent of the compact kit's poly track of a side in the middle band (poly.1a tall): 'n' at the bottom of
    the side-extended contact's poly, 'p' at its top; the two keep poly.2 between them."""
    w = R.nm("poly.1a")
    lo, hi = (H.side_pad_bottom, H.side_pad_bottom + w), (H.side_pad_top - w, H.side_pad_top)
    if hi[0] - lo[1] < R.nm("poly.2"):
        raise EtchError("template: the two poly tracks of the middle band come within poly.2: report it")
    return lo if side == "n" else hi


def track_ext(side: str) -> int:
    """Gate extension beyond the diffusion to the far edge of the side's own track."""
    return track("n")[1] - H.ndiff_top if side == "n" else H.pdiff_bottom - track("p")[0]


@functools.lru_cache(maxsize=None)
def _side_contact0() -> tuple[db.Box, db.Box]:
    p = draw_poly_contact(GeomOnly(), 0, H.side_licon, 2, side=True)
    return p["poly"], p["li"]


def side_contact(xc: int) -> dict:
    """The poly and li1 boxes of a side-extended gate contact at x = xc (``draw_poly_contact`` side=True)."""
    poly, li = _side_contact0()
    t = db.Trans(xc, 0)
    return {"poly": poly.transformed(t), "li": li.transformed(t)}


@functools.lru_cache(maxsize=None)
def _spacing(layer: str) -> int:
    return R.nm(SPACING[layer])


def pin_reach(xc: int, width: int) -> bool:
    """Does a side-extended contact at x = xc hold a pin, i.e. a li1 grid column with a landing (ct.1 / 2 + ct.4
    either side) inside its li1?"""
    off, pitch, reach = _pin_grid()
    n = len(range(off, width, pitch))
    if n == 0:
        return False
    k = min(max(round((xc - off) / pitch), 0), n - 1)
    return abs(xc - off - k * pitch) <= reach


def pin_tabs(b: db.Box, width: int) -> list[db.Box]:
    """The li1 tabs from li1 ``b`` (a side-extended contact's) to a li1 grid point at a grid row inside ``b``'s
    height, a pin landing (ct.1 / 2 + ct.4) around the point, nearest column first (then left, then lower)."""
    land = R.nm("ct.1") // 2 + R.nm("ct.4")
    pts = [(x, y) for y in li_grid_y() if b.bottom <= y - land and y + land <= b.top for x in li_grid_x(width)]
    return [db.Box(min(b.left, x - land), y - land, max(b.right, x + land), y + land)
            for x, y in sorted(pts, key=lambda q: (abs(q[0] - b.center().x), q))]


@functools.lru_cache(maxsize=None)
def _pin_grid() -> tuple[int, int, int]:
    gx = li_grid_x(3 * SITE)
    reach = R.nm("licon.1") // 2 + R.nm("li.5") - R.nm("ct.1") // 2 - R.nm("ct.4")
    return gx[0], gx[1] - gx[0], reach


def pad_m1_y() -> int:
    """Centre height of two stacked mcons on a side-extended contact: their li1 (two mcons, ct.2, ct.4) starts at
    the contact's li1 bottom and must end li.3 below the P straps."""
    h = 2 * R.nm("ct.1") + R.nm("ct.2") + 2 * R.nm("ct.4")
    if H.side_li_bottom + h > H.pstrap_bottom - R.nm("li.3"):
        raise EtchError("template: no room for two stacked mcons on a side-extended contact: report it")
    return H.side_li_bottom + h // 2


def _box_dist(a: db.Box, b: db.Box) -> float:
    dx = max(b.left - a.right, a.left - b.right, 0)
    dy = max(b.bottom - a.top, a.bottom - b.top, 0)
    return (dx * dx + dy * dy) ** 0.5


def _xgap(a: db.Box, b: db.Box) -> int:
    return max(b.left - a.right, a.left - b.right, 0)


def _hvtp_band(d: Drawer, boxes: list[db.Box], width: int, strips: list[Strip], name: str) -> None:
    half = -(-R.nm("hvtp.2") // 2 // 5) * 5
    reg = db.Region()
    for b in boxes:
        reg.insert(db.Box(max(b.left, half), b.bottom, min(b.right, width - half), b.top))
    reg.merge()
    # no standard-Vt P gate within hvtp.4 of the band
    e = R.nm("hvtp.4")
    for s in strips:
        if s.side == "p" and R.device(s.model)["implant"] != "hvtp":
            gates = db.Region([db.Box(gx - s.geom.l // 2, s.geom.diff.bottom, gx + s.geom.l // 2, s.geom.diff.top)
                               for gx in s.geom.gate_x])
            if not (reg & gates.sized(e - 1)).is_empty():
                raise EtchError(f"{name}: the hvtp band comes within hvtp.4 of a standard-Vt pfet at {s.geom.diff}: "
                                f"move the keeper")
    for p in reg.each():
        b = p.bbox()
        d.box("hvtp", b.left, b.bottom, b.right, b.top)


def sites_needed(pl: Plan) -> int:
    """Whole sites holding every shape drawn so far with half a spacing to the right cell edge."""
    def half(r: str) -> int:
        h = -(-R.nm(r) // 2)              # half the rule, rounded up
        return -(-h // 5) * 5             # onto the 5 nm grid
    need = 0
    for layer, rule in (("poly", "poly.2"), ("li1", "li.3"), ("met1", "m1.2")):
        for net, b in pl.shapes[layer]:
            if net in ("VGND", "VPWR") and b.width() >= SITE:
                continue                          # rails
            need = max(need, b.right + half(rule))
    for dfb in pl.diffs:
        need = max(need, dfb.right + half("difftap.3"))
    for hb in pl.hvtp:
        need = max(need, hb.right + half("hvtp.2"))
    return -(-need // SITE)


def two_pass(name: str, draw) -> tuple:
    """draw(pl) places everything; the first pass measures the width, the second draws at that width."""
    pl = Plan(name, 80)
    draw(pl)
    pl2 = Plan(name, sites_needed(pl))
    draw(pl2)
    return pl2.finish()
