"""Our own rule check (klayout.db): the relaxed table, and two cuts on every connection.

Flags (a) every width, spacing and enclosure below its relaxed value (a violation at or above the
kit minimum is legal for Magic and the kit's deck, not for our table; below the kit minimum it is
flagged too), (b) every connection made through a single licon, mcon or via, and (c) every lvtn rule of
the table (``_lvtn``): the layer's own width, spacing and area, its distances to gates, P S/D and hvtp, and
Magic's distances between lvt and other FETs.

Returns a dict {"count": n, "by_rule": {rule: n}, "items": [...first 50...], "verdict": "..."}.
"""
from __future__ import annotations

import time
from pathlib import Path

import klayout.db as db

from ..errors import EtchError
from ..tech.layers import gds
from ..tech.rules import RULES as R


def _region(top: db.Cell, name: str) -> db.Region:
    ly = top.layout()
    li = ly.find_layer(*gds(name))
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


def _dbu(ly: db.Layout, rule: str) -> int:
    return int(round(R[rule] / ly.dbu))


class _Report:
    def __init__(self):
        self.by_rule: dict[str, int] = {}
        self.items: list[dict] = []

    def add(self, rule: str, n: int, where: list | None = None, what: str = "") -> None:
        if n <= 0:
            return
        self.by_rule[rule] = self.by_rule.get(rule, 0) + n
        for w in (where or [])[: max(0, 50 - len(self.items))]:
            self.items.append({"rule": rule, "at": str(w), "what": what})


def _pairs(ep: db.EdgePairs) -> list:
    return [e.bbox() for e in ep.each()]


def check_layout(top: db.Cell) -> dict:
    """Run every check on the flat view of ``top``."""
    t0 = time.perf_counter()
    ly = top.layout()
    L = {n: _region(top, n) for n in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "nwell", "npc",
                                      "psdm", "lvtn", "hvtp")}
    rep = _Report()
    euc = db.Metrics.Euclidian

    def width(layer, rule, region=None):
        ep = (region if region is not None else L[layer]).width_check(_dbu(ly, rule), False, euc)
        rep.add(rule, ep.count(), _pairs(ep), f"{layer} width < {R[rule]}")

    def space(layer, rule, region=None):
        ep = (region if region is not None else L[layer]).space_check(_dbu(ly, rule), False, euc)
        rep.add(rule, ep.count(), _pairs(ep), f"{layer} spacing < {R[rule]}")

    def sep(a: db.Region, b: db.Region, rule, what):
        ep = a.separation_check(b, _dbu(ly, rule), False, euc)
        rep.add(rule, ep.count(), _pairs(ep), what)

    def encl(outer: db.Region, inner: db.Region, rule, what):
        ep = outer.enclosing_check(inner, _dbu(ly, rule), False, euc)
        rep.add(rule, ep.count(), _pairs(ep), what)
        # an inner shape not inside the outer layer at all
        outside = inner - outer
        rep.add(rule, outside.count(), [p.bbox() for p in outside.each()], what + " (not enclosed)")

    active = L["diff"] + L["tap"]
    gate = L["poly"] & L["diff"]
    licon_poly = L["licon1"] & L["poly"]
    licon_diff = L["licon1"] & active
    # widths
    width("diff", "difftap.1", active)
    width("li1", "li.1")
    width("met1", "m1.1")
    width("met2", "m2.1")
    width("nwell", "nwell.1")
    width("npc", "npc.1")
    # routing poly: poly off the diffusion that is not a gate's own continuation (a strip as wide as
    # the gate it extends); gate length is the device's l, checked by the PCell against the kit
    routing_poly = L["poly"] - L["poly"].interacting(gate).sized(0)
    width("poly", "poly.1a", routing_poly)
    # spacings
    space("diff", "difftap.3", active)
    space("poly", "poly.2")
    space("licon1", "licon.2")
    space("li1", "li.3")
    space("mcon", "ct.2")
    space("met1", "m1.2")
    space("via", "via.2")
    space("met2", "m2.2")
    space("npc", "npc.2")
    # poly.4: no poly within the relaxed distance of diffusion but a gate's own straight endcap
    d4 = _dbu(ly, "poly.4")
    endcaps = db.Region([db.Box(b.left, b.bottom - d4, b.right, b.top + d4) for b in (g.bbox() for g in gate.each())])
    near = (L["poly"] & (active.sized(d4) - active)) - endcaps
    rep.add("poly.4", near.count(), [p.bbox() for p in near.each()], "poly to diffusion spacing")
    sep(licon_diff, gate, "licon.11", "diff licon to gate spacing")
    sep(licon_poly, active, "licon.14", "poly licon to diffusion spacing")
    sep(licon_diff, L["npc"], "licon.4", "diff licon to npc spacing")
    # enclosures (all sides)
    encl(active, licon_diff, "licon.5a", "diff/tap enclosure of licon")
    encl(L["poly"], licon_poly, "licon.8", "poly enclosure of licon")
    encl(L["li1"], L["licon1"], "li.5o", "li1 enclosure of licon")
    encl(L["li1"], L["mcon"], "ct.4", "li1 enclosure of mcon")
    encl(L["met1"], L["mcon"], "m1.4", "met1 enclosure of mcon")
    encl(L["met1"], L["via"], "via.4a", "met1 enclosure of via")
    encl(L["met2"], L["via"], "m2.4", "met2 enclosure of via")
    encl(L["npc"], licon_poly, "licon.15", "npc enclosure of poly licon")
    # the nwell around P diffusion (e.g. a cell at the open end of a row, where no neighbour continues it)
    encl(L["nwell"], L["diff"] & L["psdm"], "difftap.8", "nwell enclosure of P-diffusion")
    # directional enclosures: on at least one pair of opposite sides
    _directional(rep, L["diff"], L["licon1"] & L["diff"], "licon.5c", ly)
    _directional(rep, L["tap"], L["licon1"] & L["tap"], "licon.7", ly)
    _directional(rep, L["poly"], licon_poly, "licon.8a", ly)
    _directional(rep, L["li1"], L["licon1"], "li.5", ly)
    _directional(rep, L["met1"], L["mcon"], "m1.5", ly)
    _directional(rep, L["met1"], L["via"], "via.5a", ly)
    _directional(rep, L["met2"], L["via"], "m2.5", ly)
    _lvtn(rep, L, gate, ly)
    # two cuts on every connection
    sd = L["diff"] - L["poly"]            # each S/D terminal is its own polygon
    _two_cuts(rep, "licon1", L["licon1"], [sd, L["tap"], L["poly"]], L["li1"])
    _two_cuts(rep, "mcon", L["mcon"], [L["li1"]], L["met1"])
    _two_cuts(rep, "via", L["via"], [L["met1"]], L["met2"])
    n = sum(rep.by_rule.values())
    verdict = "relaxed-rule check: clean" if n == 0 else f"relaxed-rule check: {n} violation(s) in {len(rep.by_rule)} rule(s)"
    return {"count": n, "by_rule": dict(sorted(rep.by_rule.items())), "items": rep.items, "verdict": verdict,
            "seconds": round(time.perf_counter() - t0, 3)}


def _lvtn(rep: "_Report", L: dict, gate: db.Region, ly: db.Layout) -> None:
    """The lvtn rules: lvtn.1a, lvtn.2, lvtn.13 on the layer; lvtn.4b (enclosure of every gate it overlaps),
    and the KLayout deck's lvtn.3a (to a gate outside it), lvtn.3b (to P S/D, projection) and lvtn.9 (to hvtp);
    Magic's lvtn.3a (lvt FET to any other FET), lvtn.3b (the same in the S/D direction of the other FET: facing
    edges, as Magic's edge rule looks straight out of the S/D edges) and lvtn.9 (lvt FET to hvt pFET)."""
    lv = L["lvtn"]
    if lv.is_empty():
        return
    euc = db.Metrics.Euclidian
    d = lambda rule: _dbu(ly, rule)

    def add(rule, ep, what):
        rep.add(rule, ep.count(), _pairs(ep), what)

    add("lvtn.1a", lv.width_check(d("lvtn.1a"), False, euc), f"lvtn width < {R['lvtn.1a']}")
    add("lvtn.2", lv.space_check(d("lvtn.2"), False, euc), f"lvtn spacing < {R['lvtn.2']}")
    a = int(round(R["lvtn.13"] / ly.dbu ** 2))
    small = lv.with_area(0, a, False)
    rep.add("lvtn.13", small.count(), [p.bbox() for p in small.each()], f"lvtn area < {R['lvtn.13']}")
    lvt = gate.overlapping(lv)
    other = gate - lvt
    ep = lv.enclosing_check(lvt, d("lvtn.4b"), False, euc)
    add("lvtn.4b", ep, "lvtn enclosure of gate")
    part = lvt - lv
    rep.add("lvtn.4b", part.count(), [p.bbox() for p in part.each()], "gate partly outside lvtn")
    add("lvtn.3a@klayout", lv.separation_check(other, d("lvtn.3a@klayout"), False, euc), "lvtn to non-lvt gate")
    psd = (L["diff"] & L["nwell"]) - L["poly"]
    add("lvtn.3b@klayout", lv.separation_check(psd, d("lvtn.3b@klayout"), False, db.Metrics.Projection),
        "lvtn to P S/D")
    hv = L["hvtp"]
    add("lvtn.9@klayout", lv.separation_check(hv, d("lvtn.9@klayout"), False, euc), "lvtn to hvtp")
    both = lv & hv
    rep.add("lvtn.9@klayout", both.count(), [p.bbox() for p in both.each()], "lvtn over hvtp")
    add("lvtn.3a", lvt.separation_check(other, d("lvtn.3a"), False, euc), "lvt FET to non-lvt FET")
    # the other FETs' S/D edges: the gate edges inside the diffusion (its poly ends lie on the diffusion's edge)
    sd_edges = other.edges().inside_part(L["diff"])
    add("lvtn.3b", sd_edges.separation_check(lvt.edges(), d("lvtn.3b"), False, db.Metrics.Projection),
        "lvt FET to non-lvt FET in the S/D direction")
    add("lvtn.9", lvt.separation_check(gate & hv, d("lvtn.9"), False, euc), "lvt FET to hvt pFET")


class _Locator:
    """Which polygon of a list holds a point: polygons binned by their boxes on a coarse grid, so a
    large layout (the abutment array) is checked in linear time, not cuts x polygons."""
    BIN = 2000  # dbu

    def __init__(self, polys: list):
        self.polys = polys
        self.bins: dict[tuple[int, int], list[int]] = {}
        for i, p in enumerate(polys):
            b = p.bbox()
            for bx in range(b.left // self.BIN, b.right // self.BIN + 1):
                for by in range(b.bottom // self.BIN, b.top // self.BIN + 1):
                    self.bins.setdefault((bx, by), []).append(i)

    def find(self, pt: db.Point, need_p1: db.Point | None = None) -> int | None:
        for i in self.bins.get((pt.x // self.BIN, pt.y // self.BIN), ()):
            p = self.polys[i]
            if p.bbox().contains(need_p1 if need_p1 is not None else pt) and p.inside(pt):
                return i
        return None


def _directional(rep: _Report, outer: db.Region, cuts: db.Region, rule: str, ly: db.Layout) -> None:
    need = _dbu(ly, rule)
    bad = []
    polys = list(outer.each())
    loc = _Locator(polys)
    for c in cuts.each():
        cb = c.bbox()
        ok = False
        i = loc.find(cb.center(), cb.p1)
        for p in ([polys[i]] if i is not None else []):
            # distance to the outer polygon's boundary on each side of the cut
            left = _free(p, cb, -1, 0, need)
            right = _free(p, cb, 1, 0, need)
            down = _free(p, cb, 0, -1, need)
            up = _free(p, cb, 0, 1, need)
            ok = (left and right) or (down and up)
            break
        if not ok:
            bad.append(cb)
    rep.add(rule, len(bad), bad, f"enclosure < {R[rule]} on both opposite sides")


def _free(p: db.Polygon, cb: db.Box, dx: int, dy: int, need: int) -> bool:
    """Is the band of width ``need`` beside side (dx, dy) of the cut inside polygon p?"""
    if dx < 0:
        band = db.Box(cb.left - need, cb.bottom, cb.left, cb.top)
    elif dx > 0:
        band = db.Box(cb.right, cb.bottom, cb.right + need, cb.top)
    elif dy < 0:
        band = db.Box(cb.left, cb.bottom - need, cb.right, cb.bottom)
    else:
        band = db.Box(cb.left, cb.top, cb.right, cb.top + need)
    r = db.Region(band) - db.Region(p)
    return r.is_empty()


def _two_cuts(rep: _Report, name: str, cuts: db.Region, lowers: list[db.Region], upper: db.Region) -> None:
    """Group cuts by (lower polygon, upper polygon); a group of one is a single-cut connection."""
    cut_list = list(cuts.each())
    groups: dict[tuple, list] = {}
    up_loc = _Locator(list(upper.each()))
    for li_idx, lower in enumerate(lowers):
        lo_loc = _Locator(list(lower.each()))
        for c in cut_list:
            cb = c.bbox()
            lo = lo_loc.find(cb.center())
            if lo is None:
                continue
            up = up_loc.find(cb.center())
            if up is None:
                continue
            groups.setdefault((li_idx, lo, up), []).append(cb)
    single = [g[0] for g in groups.values() if len(g) < 2]
    rep.add(f"two-cuts.{name}", len(single), single, f"connection through a single {name}")


def check_gds(gds_path: Path, top: str) -> dict:
    if not Path(gds_path).is_file():
        raise EtchError(f"GDS file {gds_path} does not exist: write the layout first or fix the path")
    ly = db.Layout()
    ly.read(str(gds_path))
    c = ly.cell(top)
    if c is None:
        raise EtchError(f"{gds_path} has no cell '{top}': check the cell name")
    if c.bbox().empty():       # nothing to check is no clean result
        raise EtchError(f"cell '{top}' of {gds_path} holds no shapes: the layout was not written; rebuild it")
    return check_layout(c)
