"""AND-OR dynamic gates (aog_d3l, aog_dom) and the P-block OR (or2p_d3l) in the compact kit with two poly tracks
(``Plan.tstrip``, ``Plan.track_pad``): widths in, layout out.

aog_d3l  Z = (A|B)&G, left to right (see its docstring), where it can be drawn (``_inv_first``):
         N  [G fingers] = [INVN]  (Z)  [A fingers] (A) [B fingers] (B)
         P  [precharge (G)] = [INVP] = hvt keeper
         else the pair-first plan, as aog_dom's without the foot:
         N  [A fingers][B fingers] (Z)  [G fingers] = [INVN]  (X)
         P                 hvt keeper = [precharge (G)] = [INVP]
aog_dom  Z = CK&(A|B)&G, the pair-first plan with G's contact before one strip of G and foot (CK) fingers, f's
         straps joined in band li1, CK's contact right of the strip, the precharge gated by CK, Z's bar dipping
         below the band pins' via stacks (``_dip_bar``).
Wiring of the pair-first plan: X on the P region's top met1 track (``p_tracks``), n1 in met1 through the N region
(``n_join``), Z's contact to the inverter's Z li1 by a met1 bar low in the band (``_z_bar_y``); the inverter-first
plan's: see ``_inv_first``.
or2p_d3l Z = A|B (inputs rest at 1), see its docstring.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from ..errors import EtchError
from ..tech.pcells import mos_pitch
from ..tech.rules import RULES as R, nm
from ..tech.template import H, SITE, li_grid_x, li_grid_y
from .fam_misc import _alt_from, _clear, _n_land_y, _two_pass as _two_pass_c, n_join, p_tracks
from .pins import router_via_pads
from .plan import L_MIN, Plan, edge_sd, n_devices, near, pad_m1_y, pin_reach, pin_tabs, side_contact, track
from .registry import Kit, Protocol, family
from .params import Domino, Keeper, NBlock, fingers, width


@dataclass(frozen=True, kw_only=True)
class PBlock(Keeper):
    """The P-block OR: pre-discharge nfet (w_pre), pull-up (w_pu, nf_pu), nfet keeper, output inverter."""
    w_pre: float = width()
    nf_pre: int = 1                       # the pre-discharge nfet has one finger
    w_pu: float = width()
    nf_pu: int = fingers()
    pd_lvt: bool = False                  # accepted only false: the P-block has no N pull-down (``or2p_d3l``)

KEEPER_P = "sky130_fd_pr__pfet_01v8_hvt"
STEP = nm(R.grid)
SEARCH = 40 * SITE          # how far a fit looks before giving up


def _up(x: int) -> int:
    return -(-x // STEP) * STEP


def _nf(p: dict, key: str, lo: int = 1, hi: int = 3) -> int:
    try:
        v = int(p.get(key, 1))
    except (TypeError, ValueError):
        raise EtchError(f"{key}={p.get(key)!r}: use a whole number of fingers {lo}..{hi}")
    if not lo <= v <= hi or v != p.get(key, 1):
        raise EtchError(f"{key}={p.get(key)}: use a whole number of fingers {lo}..{hi}")
    return v


def _alt(a: str, b: str, n: int, end: str | None = None, start: str | None = None) -> list[str]:
    """n+1 S/D nets alternating a/b, fixed by the first (start) or the last (end) one."""
    if start is not None:
        other = b if start == a else a
        return [start if i % 2 == 0 else other for i in range(n + 1)]
    other = b if end == a else a
    return [end if (n - i) % 2 == 0 else other for i in range(n + 1)]


def _band_bar(pl: Plan, net: str, xs: list[int]) -> None:
    if len(xs) > 1:
        half = R.nm("licon.1") // 2 + R.nm("li.5o")
        pl.li(net, min(xs) - half, H.band_bottom, max(xs) + half, H.band_top)


# -- helpers of aog_d3l and aog_dom ----------------------------------------------------------------------
def _contact_k(sd: list[str], net: str, inner_last: bool) -> int:
    """The S/D index of ``net`` over which a strip's contact goes: one with gates of the strip on both sides
    (the last such if ``inner_last``, else the first), else the outer one."""
    inner = [k for k, s in enumerate(sd) if s == net and 0 < k < len(sd) - 1]
    if inner:
        return inner[-1] if inner_last else inner[0]
    return max(k for k, s in enumerate(sd) if s == net) if inner_last else \
        min(k for k, s in enumerate(sd) if s == net)


def _pad_dry(pl: Plan, net: str, xc: int, extra: list, pin: bool) -> list | None:
    """The shapes ``Plan.track_pad`` would draw for a contact of ``net`` at x = xc (with its pin tab, the first that
    fits), or None if they do not keep their spacings to what is drawn and to the (layer, net, box) ``extra``."""
    sh = pl.track_pad_shapes(net, xc)
    want = [("poly", net, sh["poly"]), ("li1", net, sh["li"])] + [("poly", net, b) for b in sh["bars"]]
    tabs = pin_tabs(sh["li"], pl.width) if pin and not pin_reach(xc, pl.width) else [None]
    for t in tabs:
        w = want + ([("li1", net, t)] if t is not None else [])
        if pl.fits(w) and all(_clear(b, lay, n, extra) for lay, n, b in w if lay != "poly") and \
                all(_clear(b, lay, n, extra) for lay, n, b in w if lay == "poly"):
            return w
    return None


def _column_dry(pl: Plan, net: str, st: db.Box, extra: list, xs: list[int] | None = None) -> db.Box | None:
    """A li1 column of ``net`` (li.1 wide) from N strap ``st`` up to the top of the side contacts' li1, on the strap
    or up to 40 nm beside it (with a jog at the strap's top, as ``Plan.riser`` draws it), the one nearest the
    strap's middle that keeps its spacings to what is drawn and to ``extra``."""
    w = R.nm("li.1")
    mid = (st.left + st.right - w) // 2
    for x in xs if xs is not None else sorted(range(st.left - 40, st.right - w + 41, 5), key=lambda v: (abs(v - mid), v)):
        col = db.Box(x, H.nstrap_top - w, x + w, H.side_li_top)
        jog = db.Box(min(x, st.left), H.nstrap_top - w, max(x + w, st.right), H.nstrap_top)
        want = [("li1", net, col), ("li1", net, jog)]
        if pl.fits(want) and all(_clear(b, "li1", net, extra) for _, _, b in want):
            return col
    return None


def _parallel_pair(pl: Plan, p, x0: int, top: str = "X", inner: str = "n1") -> dict:
    """A fingers then B fingers, both ``top`` -> ``inner``, nf_pd each, from S/D x0:

        A [.. inner -A- top]  B [top -B- inner ..]   (B its mirror, its first S/D poly.4 right of A's last)

    B's first S/D shares A's last (uncontacted, ``Plan.share``), so that a li1 column of ``top`` fits between A's
    contact and B's.  Each contact (with its pin) stands over an ``inner`` strap with the net's gates on both sides
    (nf_pd >= 2), else over the outer one, or as near as the pin's tab and the columns allow; a li1 column rises
    from every ``top`` strap into the band (``_lift`` takes them on).  Returns {"a", "b", "cols": [columns]}."""
    n = _nf(p, "nf_pd")
    sda = _alt(inner, top, n, end=top)
    a = pl.tstrip("n", x0, ["A"] * n, sda, p["w_pd"])
    b = pl.fit_tstrip("n", a.geom.sd_x[-1] + R.nm("poly.4"), ["B"] * n, sda[::-1], p["w_pd"], after=a)
    ta = a.geom.sd_x[_contact_k(a.sd, inner, True)]
    tb = b.geom.sd_x[_contact_k(b.sd, inner, False)]
    straps = [s.geom.straps[k] for s in (a, b) for k, net in enumerate(s.sd) if net == top and s.geom.straps[k] is not None]
    pitch = mos_pitch(L_MIN)
    for ca in near(ta, ta - pitch // 2, ta + pitch // 2):
        sa = _pad_dry(pl, "A", ca, [], True)
        if sa is None:
            continue
        for cb in near(tb, tb - pitch // 2, tb + pitch // 2):
            sb = _pad_dry(pl, "B", cb, sa, True)
            if sb is None:
                continue
            cols, extra = [], sa + sb
            for st in straps:
                c = _column_dry(pl, top, st, extra)
                if c is None:
                    break
                cols.append((st, c))
                extra = extra + [("li1", top, c)]
            if len(cols) < len(straps):
                continue
            out = []
            for st, c in cols:
                pl.li(top, c.left, c.bottom, c.right, c.top)
                pl.li(top, min(c.left, st.left), H.nstrap_top - R.nm("li.1"), max(c.right, st.right), H.nstrap_top)
                out.append(c)
            pl.track_pad("A", [ca], pin=True)
            pl.track_pad("B", [cb], pin=True)
            return {"a": a, "b": b, "cols": out, "ca": ca, "cb": cb}
    raise EtchError(f"{pl.name}: no place for the A and B contacts and the {top} columns: widen the search")


def _lift(pl: Plan, net: str, col: db.Box, band: bool = False) -> db.Box:
    """Take a li1 column of ``net`` that ends in the band on to met1: up into the P region to a landing at the
    P-region landing height where it fits (unless ``band``), else a landing in the band (its li1 within 20 nm of
    the column's middle) with a met1 column up to the P region's top track.  Returns the met1 that reaches the top
    track."""
    tr = p_tracks()
    s, sp, e = R.nm("ct.1"), R.nm("ct.2"), R.nm("ct.4")
    h = 2 * s + sp
    xc = (col.left + col.right) // 2
    y0 = tr["land"] - h // 2
    y0 -= y0 % 5
    up = db.Box(col.left, col.top - 5, col.right, y0 + h + e)
    li = db.Box(xc - s // 2 - e, y0 - e, xc - s // 2 + s + e, y0 + h + e)
    m1 = db.Box(xc - s // 2 - R.nm("m1.4"), y0 - R.nm("m1.5"), xc - s // 2 + s + R.nm("m1.4"), y0 + h + R.nm("m1.5"))
    if not band and pl.fits([("li1", net, up), ("li1", net, li), ("met1", net, m1)]):
        pl.li(net, up.left, up.bottom, up.right, up.top)
        return pl.li_m1(net, xc, tr["land"])["met1"]
    ym = (H.band_bottom + H.band_top) // 2
    y0 = ym - h // 2
    y0 -= y0 % 5
    for x in sorted(range(xc - 20, xc + 21, 5), key=lambda v: (abs(v - xc), v)):
        li = db.Box(x - s // 2 - e, y0 - e, x - s // 2 + s + e, y0 + h + e)
        m1 = db.Box(x - s // 2 - R.nm("m1.4"), y0 - R.nm("m1.5"), x - s // 2 + s + R.nm("m1.4"), tr["top"][1])
        if pl.fits([("li1", net, li), ("met1", net, m1)]):
            lm = pl.li_m1(net, x, ym)["met1"]
            return pl.m1(net, lm.left, lm.bottom, lm.right, tr["top"][1])
    raise EtchError(f"{pl.name}: no met1 landing for the {net} column at {col}: widen the search")


def _land_m1(xc: int, yc: int) -> db.Box:
    """The met1 of ``Plan.li_m1`` at (xc, yc)."""
    s, h = R.nm("ct.1"), 2 * R.nm("ct.1") + R.nm("ct.2")
    y0 = yc - h // 2
    y0 -= y0 % 5
    return db.Box(xc - s // 2 - R.nm("m1.4"), y0 - R.nm("m1.5"), xc - s // 2 + s + R.nm("m1.4"), y0 + h + R.nm("m1.5"))


def _pad_m1_shapes(net: str, xc: int) -> list:
    """The li1 and met1 that ``Plan.pad_m1`` adds at a side contact at x = xc."""
    s, e = R.nm("ct.1"), R.nm("ct.4")
    h = 2 * s + R.nm("ct.2")
    y0 = pad_m1_y() - h // 2
    y0 -= y0 % 5
    return [("li1", net, db.Box(xc - s // 2 - e, y0 - e, xc - s // 2 + s + e, y0 + h + e)),
            ("met1", net, _land_m1(xc, pad_m1_y()))]


def _z_bar_y() -> tuple[int, int]:
    """y extent of Z's met1 bar across the band: m1.2 above the N region's met1 landings (``n_join``), so that the
    gate contacts it passes keep room above it for a router's via on their pins."""
    y1 = _up(_n_land_y()[1] - R.nm("ct.4") + R.nm("m1.4") + R.nm("m1.2"))
    return y1, y1 + R.nm("m1.1")


def _z_up_shapes(c: int, down: bool = True) -> list:
    """Z's contact at x = c taken on to met1: its li1 rising (as wide as a landing) over the keeper's gate to a landing
    low in the P region (``p_tracks()['low']``) and (``down``) a met1 column from there down to Z's bar
    (``_z_bar_y``)."""
    tr = p_tracks()
    s, sp, e = R.nm("ct.1"), R.nm("ct.2"), R.nm("ct.4")
    h = 2 * s + sp
    y0 = tr["low"] - h // 2
    y0 -= y0 % 5
    w = s + 2 * e
    hw = R.nm("m1.1") // 2
    return [("li1", "Z", db.Box(c - w // 2, H.side_li_top - 5, c + w // 2, y0 + h + e)),
            ("li1", "Z", db.Box(c - s // 2 - e, y0 - e, c - s // 2 + s + e, y0 + h + e)),
            ("met1", "Z", db.Box(c - s // 2 - R.nm("m1.4"), y0 - R.nm("m1.5"), c - s // 2 + s + R.nm("m1.4"),
                                 y0 + h + R.nm("m1.5"))),
            ("met1", "Z", db.Box(c - hw, _z_bar_y()[0], c + hw, y0))][:4 if down else 3]


def _draw_z_up(pl: Plan, c: int, down: bool = True) -> None:
    """Z's contact at x = c and its way on to met1 (``_z_up_shapes``), drawn."""
    pl.track_pad("Z", [c])
    for lay, net, bx in _z_up_shapes(c, down):
        (pl.li if lay == "li1" else pl.m1)(net, bx.left, bx.bottom, bx.right, bx.top)
    y0 = p_tracks()["low"] - (2 * R.nm("ct.1") + R.nm("ct.2")) // 2
    y0 -= y0 % 5
    s = R.nm("ct.1")
    for k in range(2):
        y = y0 + k * (s + R.nm("ct.2"))
        pl.d.box("mcon", c - s // 2, y, c - s // 2 + s, y + s)


def _keeper_z(pl: Plan, p, x_min: int, sd: list[str]) -> tuple:
    """The hvt keeper (gate Z, S/D ``sd``) at the first place from x_min where it fits with Z's contact in line with
    its gate (as far left as the gate allows) and that contact's way on to met1 (``_z_up_shapes``).  Returns
    (keeper, c_z)."""
    lk = p["l_keep"]
    kd = {"gates": ["Z"], "sd": sd, "w": p["w_keep"], "model": KEEPER_P, "l": lk,
          "contacts": [net in ("VPWR", "VGND") for net in sd]}
    x_min = _up(x_min)
    for x0 in range(x_min, x_min + SEARCH, STEP):
        dry = pl.tstrip_dry("p", x0, **kd)
        if not pl.tstrip_fits(dry):
            continue
        g = dry["geom"].gate_x[0]
        for c in range(_up(g - nm(lk) // 2), g + nm(lk) // 2 + 1, STEP):
            sh = side_contact(c)
            zs = [("poly", "Z", sh["poly"]), ("li1", "Z", sh["li"])] + _z_up_shapes(c)
            # the neighbour sharing the keeper's uncontacted S/D lands its met1 hvtp.3 + hvtp.4 beyond the gate at least
            gk = dry["geom"]
            reach = nm(lk) // 2 + R.nm("hvtp.3") + R.nm("hvtp.4") + nm(L_MIN) // 2 - mos_pitch(L_MIN) // 2
            own = dry["shapes"] + [("met1", net, _land_m1(g + (reach if k else -reach), p_tracks()["land"]))
                                   for k, net in enumerate(sd) if net not in ("VPWR", "VGND")]
            if pl.fits(zs) and all(_clear(b, lay, n, own) for lay, n, b in zs if lay != "poly"):
                keep = pl.tstrip("p", x0, **kd)
                _draw_z_up(pl, c)
                return keep, c
    raise EtchError(f"{pl.name}: no place for the keeper and its contact from x={x_min} nm: widen the search")


def _beside(pl: Plan, a, gates: list[str], sd: list[str], w: float):
    """A P strip right of strip ``a`` (whose last S/D, ``sd[0]``'s net, is uncontacted) at the first x where it fits,
    all its S/D contacted, its diffusion joined to a's (``Plan.bridge``): it carries the contact of the S/D they
    share."""
    x_min = _up(a.geom.sd_x[-1] + R.nm("poly.4"))
    for x0 in range(x_min, x_min + SEARCH, STEP):
        dry = pl.tstrip_dry(a.side, x0, gates, sd, w)
        if pl.tstrip_fits(dry, (a.geom.diff,)):
            s = pl.tstrip(a.side, x0, gates, sd, w)
            pl.bridge(a, s, always=True)
            return s
    raise EtchError(f"{pl.name}: no place for the strip {gates} beside {a.gates}: widen the search")


def _fit_to_band(pl: Plan, side: str, x_min: int, gates: list[str], sd: list[str], w: float, after, net: str):
    """``Plan.fit_tstrip`` whose ``net`` straps also reach into the band (``Plan.to_band``) where they fit."""
    x_min = _up(x_min)
    for x0 in range(x_min, x_min + SEARCH, STEP):
        contacts, merge = None, ()
        if after is not None:
            contacts = pl.share(after, x0, len(gates), w)
            if contacts is False:
                continue
            merge = (after.geom.diff,)
        dry = pl.tstrip_dry(side, x0, gates, sd, w, contacts=contacts)
        g = dry["geom"]
        band = [("li1", net, db.Box(b.left, b.top - 5, b.right, H.band_top) if side == "n" else
                 db.Box(b.left, H.band_bottom, b.right, b.bottom + 5))
                for b, n in zip(g.straps, sd) if n == net and b is not None]
        if pl.tstrip_fits(dry, merge) and pl.fits(band):
            st = pl.tstrip(side, x0, gates, sd, w, contacts=contacts)
            if after is not None:
                pl.bridge(after, st)
            return st
    raise EtchError(f"{pl.name}: no place for the {side.upper()} strip {gates} from x={x_min} nm: widen the search")


def _strips_sd(*strips) -> list[tuple]:
    """(strip, S/D index, x) of every contacted S/D of the strips (each strip once), left to right."""
    seen, out = set(), []
    for s in strips:
        if id(s) in seen:
            continue
        seen.add(id(s))
        out += [(s, k, s.geom.sd_x[k]) for k in range(len(s.sd)) if s.geom.straps[k] is not None]
    return sorted(out, key=lambda t: t[2])


def _pin_clear(pl: Plan, cands, xs: list[int]) -> list[int]:
    """The contact places of ``cands`` whose nearest li1 grid column (its pin's) keeps ``_dip_clear`` from every
    ``n_join`` landing at x in ``xs``."""
    gx = li_grid_x(pl.width)
    return [c for c in cands if all(abs(min(gx, key=lambda v: abs(v - c)) - x) >= _dip_clear() for x in xs)]


def _foot_contact(pl: Plan, gs, ft, n1: list[int], shift: int = 0) -> int:
    """CK's contact right of the strip of G and foot fingers (the first place from its last gate on): f's straps all
    join in band li1 (``_f_net``), so that no f met1 lies in the N region under the band pins (``_z_met1`` with
    ``dip``), and its pin keeps clear of n1's landings at x in ``n1`` (``_pin_clear``); ``shift`` (nm) further
    right.  Returns its x."""
    gx = ft.geom.gate_x
    return pl.track_pad("CK", _pin_clear(pl, range(_up(gx[-1]) + shift, gx[-1] + 4 * SITE, STEP), n1), pin=True)["x"]


def _f_net(pl: Plan, gs, ft) -> None:
    """f's straps take li1 columns joined by a bar across the band (over n1's straps, whose met1 is in the N region)."""
    sds = [(s, k, x) for s, k, x in _strips_sd(gs, ft) if s.sd[k] == "f"]
    if len(sds) < 2:
        return
    cols, last = [], max(x for _, _, x in sds)
    for s, k, x in sds:
        st = s.geom.straps[k]
        # the last column as far left as it goes: CK's contact comes after it
        c = _column_dry(pl, "f", st, [], list(range(st.left - 40, st.right - R.nm("li.1") + 41, 5)) if x == last else None)
        if c is None:
            raise EtchError(f"{pl.name}: no li1 column for f at x={x} nm: a generator bug")
        pl.li("f", c.left, c.bottom, c.right, c.top)
        pl.li("f", min(c.left, st.left), H.nstrap_top - R.nm("li.1"), max(c.right, st.right), H.nstrap_top)
        cols.append(c)
    pl.li("f", min(c.left for c in cols), H.side_li_bottom, max(c.right for c in cols), H.side_li_top)


def _tail(pl: Plan, p, pre, after_n, x_min: int) -> dict:
    """The output inverter X -> Z right of the dynamic stage: its N fingers (nf_invn, [VGND -X- Z ..]) sharing VGND
    with ``after_n`` where that strip ends on VGND, its P fingers ([VPWR -X- Z ..]) sharing VPWR with ``pre`` where
    that ends on VPWR (a strip that shares nothing ends on its rail on the right where its finger count allows);
    Z's straps into the band joined by one li1 bar; X's contact right of them (a met1 column up to the P region's
    top track).  Returns {"invn", "invp", "zx" (Z columns), "cx", "x_col" (met1)}."""
    nfn, nfp = _nf(p, "nf_invn"), _nf(p, "nf_invp")
    sn = after_n if after_n is not None and after_n.sd[-1] == "VGND" else None
    sp_ = pre if pre.sd[-1] == "VPWR" else None
    # a strip sharing nothing on its left ends on its rail where it can, so that X's contact comes nearer
    sdn = _alt("VGND", "Z", nfn, start="VGND") if sn is not None else _alt("VGND", "Z", nfn, end="VGND")
    sdp = _alt("VPWR", "Z", nfp, start="VPWR") if sp_ is not None else _alt("VPWR", "Z", nfp, end="VPWR")
    invn = _fit_to_band(pl, "n", max(x_min, after_n.geom.sd_x[-1] if after_n is not None else 0), ["X"] * nfn, sdn,
                        p["w_invn"], sn, "Z")
    invp = _fit_to_band(pl, "p", max(x_min, pre.geom.sd_x[-1]), ["X"] * nfp, sdp, p["w_invp"], sp_, "Z")
    zx = []
    for s in (invn, invp):
        for k, net in enumerate(s.sd):
            if net == "Z" and s.geom.straps[k] is not None:
                pl.to_band("Z", s, k)
                zx.append(s.geom.sd_x[k])
    _band_bar(pl, "Z", zx)
    half = R.nm("licon.1") // 2 + R.nm("li.5o")
    zr = max(zx) + half
    cx = pl.track_pad("X", range(_up(zr + R.nm("li.3") + R.nm("licon.1") // 2 + R.nm("li.5")), zr + 20 * SITE, STEP))["x"]
    lx = pl.pad_m1("X", cx)["met1"]
    col = pl.m1("X", lx.left, lx.bottom, lx.right, p_tracks()["top"][1])
    return {"invn": invn, "invp": invp, "zx": sorted(zx), "cx": cx, "x_col": col}


def _z_met1(pl: Plan, c_z: int, t: dict, dip: bool = False) -> None:
    """Z's contact (its met1 column down from the P region, ``_z_up_shapes``) to the inverter's Z: a met1 bar across
    the band at ``_z_bar_y`` to a landing on a Z column in the band (nearest the contact first), else to a landing
    on a Z strap of INVP low in the P region with a met1 column down to the bar.  ``dip``: the bar runs below a
    router's via stack on the band pins wherever the N region's met1 leaves room (``_dip_bar``)."""
    y1, y2 = _z_bar_y()
    hw = R.nm("m1.1") // 2

    def bar(x1: int, x2: int) -> None:
        if dip:
            _dip_bar(pl, "Z", x1, x2)
        else:
            pl.m1("Z", x1, y1, x2, y2)
    for x in sorted(t["zx"], key=lambda v: abs(v - c_z)):
        land = [("met1", "Z", _land_m1(x, pad_m1_y())),
                ("met1", "Z", db.Box(min(c_z, x) - hw, y1, max(c_z, x) + hw, y2))]
        if pl.fits(land):
            pl.li_m1("Z", x, pad_m1_y())
            bar(min(c_z, x) - hw, max(c_z, x) + hw)
            return
    low = p_tracks()["low"]
    ps = [t["invp"].geom.sd_x[k] for k, n in enumerate(t["invp"].sd) if n == "Z" and t["invp"].geom.straps[k] is not None]
    for x in sorted(ps, key=lambda v: abs(v - c_z)):
        lm = _land_m1(x, low)
        land = [("met1", "Z", lm), ("met1", "Z", db.Box(x - hw, y1, x + hw, lm.bottom + 5)),
                ("met1", "Z", db.Box(min(c_z, x) - hw, y1, max(c_z, x) + hw, y2))]
        if pl.fits(land):
            pl.li_m1("Z", x, low)
            bx = land[1][2]
            pl.m1("Z", bx.left, bx.bottom, bx.right, bx.top)
            bar(min(c_z, x) - hw, max(c_z, x) + hw)
            return
    raise EtchError(f"{pl.name}: no met1 path for Z from its contact to the inverter: widen the search")


def _dip_y() -> tuple[int, int]:
    """y extent of a met1 bar (m1.1 tall) whose top keeps the kit's met1 spacing below a router's via stack
    (``router_via_pads``, the lower of its two pads) at the band's pin row."""
    land = R.nm("ct.1") // 2 + R.nm("ct.4")
    yp = [y for y in li_grid_y() if H.side_li_bottom <= y - land and y + land <= H.side_li_top]
    if not yp:
        raise EtchError("template: no li1 grid row inside the side contacts' li1: report it")
    top = yp[0] - min(ay for _, ay in router_via_pads()) - nm(R.minimum("m1.2"))
    top -= top % 5
    return top - R.nm("m1.1"), top


def _dip_step() -> int:
    """How far the upper bar of ``_dip_bar`` reaches over the lower one: the step keeps m1.1 across its corners."""
    lo, hi, w = _dip_y(), _z_bar_y(), R.nm("m1.1")
    rise = lo[1] - hi[0]
    return _up(int(math.ceil(math.sqrt(max(w * w - rise * rise, 0)))) + 1)


def _dip_gap(dy: int) -> int:
    """The x gap (Euclidean m1.2, on the grid) a met1 shape dy below or above the lower bar of ``_dip_bar`` keeps."""
    sp = R.nm("m1.2")
    return _up(int(math.ceil(math.sqrt(sp * sp - dy * dy)))) if dy < sp else 0


def _dip_clear() -> int:
    """How far right of a band pin's grid x an ``n_join`` landing's centre stands at least, so that Z's bar
    (``_dip_bar``) is at its lower height under the whole of the router's via stack there (the wider pad, with
    the kit's met1 spacing)."""
    s, e = R.nm("ct.1"), R.nm("ct.4")
    land_top = _n_land_y()[1] - e + R.nm("m1.4")
    pad = max(ax for ax, _ in router_via_pads()) + nm(R.minimum("m1.2"))
    return pad + _dip_step() + _dip_gap(_dip_y()[0] - land_top) + s // 2 + R.nm("m1.5")


def _dip_bar(pl: Plan, net: str, x1: int, x2: int) -> None:
    """A met1 bar of ``net`` from x1 to x2 at ``_dip_y`` (clear of a router's via stack on the band pins) wherever
    it keeps m1.2 from the other nets' met1, at ``_z_bar_y`` (just above the N region's landings) elsewhere.  Where
    the two heights meet, the upper one reaches ``step`` over the lower so that the step keeps m1.1 across its
    corners (Euclidean); stretches of the lower one too short to keep m1.1 stay at the upper height."""
    lo, hi = _dip_y(), _z_bar_y()
    if lo[1] >= hi[1]:
        pl.m1(net, x1, hi[0], x2, hi[1])
        return
    sp, w, step = R.nm("m1.2"), R.nm("m1.1"), _dip_step()
    blocked = []
    for n, o in pl.shapes["met1"]:
        if n == net:
            continue
        dy = max(o.bottom - lo[1], lo[0] - o.top, 0)
        if dy >= sp:
            continue
        dx = _dip_gap(dy)
        if o.right + dx > x1 and o.left - dx < x2:
            blocked.append([o.left - dx, o.right + dx])
    short = 2 * step + w + 2 * STEP                 # the shortest stretch of the lower bar kept
    merged: list[list[int]] = []
    for a, b in sorted(blocked):
        if merged and a - merged[-1][1] < short:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    if merged and merged[0][0] - x1 < short:
        merged[0][0] = x1
    if merged and x2 - merged[-1][1] < short:
        merged[-1][1] = x2
    lows, x = [], x1
    for a, b in merged:
        if a > x:
            lows.append(db.Box(x, lo[0], a, lo[1]))
        x = max(x, b)
    if x < x2:
        lows.append(db.Box(x, lo[0], x2, lo[1]))
    highs = [db.Box(max(x1, a - step), hi[0], min(x2, b + step), hi[1]) for a, b in merged]
    want = [(("met1", net, b)) for b in lows + highs]
    if not pl.fits(want):
        pl.m1(net, x1, hi[0], x2, hi[1])
        return
    for _, _, b in want:
        pl.m1(net, b.left, b.bottom, b.right, b.top)


def _x_top(pl: Plan, lands: list[db.Box]) -> None:
    """X's met1 landings joined along the P region's top track; two X met1 shapes that come within m1.2 of each
    other side by side get the met1 between them filled (no notch narrower than m1.2)."""
    top = p_tracks()["top"]
    pl.m1("X", min(m.left for m in lands), top[0], max(m.right for m in lands), top[1])
    xs = [b for n, b in pl.shapes["met1"] if n == "X"]
    for a in xs:
        for b in xs:
            y1, y2 = max(a.bottom, b.bottom), min(a.top, b.top)
            if 0 < b.left - a.right < R.nm("m1.2") and y2 > y1:
                pl.m1("X", a.right, y1, b.left, y2)


def _p_lands(pl: Plan, net: str, strips) -> list[db.Box]:
    """Met1 landings (P-region landing height) on every contacted ``net`` strap of the P strips; two that come
    within m1.2 of each other (straps of one shared S/D) get the met1 between them filled."""
    ym = p_tracks()["land"]
    xs = sorted({s.geom.sd_x[k] for s in strips for k, n in enumerate(s.sd) if n == net and s.geom.straps[k] is not None})
    out = [pl.li_m1(net, x, ym)["met1"] for x in xs]
    for a, b in zip(out, out[1:]):
        if 0 < b.left - a.right < R.nm("m1.2"):
            pl.m1(net, a.right, max(a.bottom, b.bottom), b.left, min(a.top, b.top))
    return out


def _n_xs(net: str, strips) -> list[int]:
    return [s.geom.sd_x[k] for s in strips for k, n in enumerate(s.sd) if n == net and s.geom.straps[k] is not None]


def _inv_first(pl: Plan, p) -> None:
    """aog_d3l's narrower plan, for an odd nf_invn (INVN ends on Z) and nf_pd >= 2 (raises EtchError otherwise):

        P  [precharge (G)] = [INVP] = hvt keeper [VPWR -Z- X]
        N  [.. -G- VGND] = [VGND -X- Z]  (Z)  [A fingers .. n1] (A) [n1 .. B fingers ..] (B)
           G's contact     X's contact in line with INVN's last gate

    G's and X's contacts in line with their gates; Z's contact in line with the keeper's gate, joined to INVN's last
    Z strap by li1 along the top of the N straps (under X's contact); A's contact over A's last n1 strap right of
    the keeper, B's over an n1 strap between (or after) its own gates.  Z: INVN's inner Z straps rise to INVP's,
    INVP's Z straps and Z's contact on met1 low in the P region; X: X's contact along the band low in met1 to a
    landing on an A/B X column, X's S/D on the P region's top track; n1 in met1 through the N region."""
    n, m = _nf(p, "nf_pd"), _nf(p, "nf_pre")
    nfn, nfp = _nf(p, "nf_invn"), _nf(p, "nf_invp")
    if nfn % 2 == 0 or n < 2:
        raise EtchError(f"{pl.name}: the inverter-first plan needs an odd nf_invn and nf_pd >= 2")
    w, hw, tr = R.nm("li.1"), R.nm("m1.1") // 2, p_tracks()
    half = R.nm("licon.1") // 2 + R.nm("li.5")                 # a side contact's li1 half width
    x0 = edge_sd()
    gs = pl.tstrip("n", x0, ["G"] * n, _alt("n1", "VGND", n, end="VGND"), p["w_pd"])
    pre = pl.tstrip("p", x0, ["G"] * m, _alt("X", "VPWR", m, end="VPWR"), p["w_pre"])
    invp = pl.fit_tstrip("p", pre.geom.sd_x[-1], ["X"] * nfp, _alt("VPWR", "Z", nfp, start="VPWR"), p["w_invp"],
                         after=pre)
    invn = pl.fit_tstrip("n", gs.geom.sd_x[-1], ["X"] * nfn, _alt("VGND", "Z", nfn, start="VGND"), p["w_invn"],
                         after=gs)
    ig = pre.geom.gate_x[0]
    cg = pl.track_pad("G", near(ig, x0 - SITE, invp.geom.gate_x[0]), pin=True)["x"]
    # INVN's inner Z straps rise to INVP's nearest Z strap
    pz = [k for k, net in enumerate(invp.sd) if net == "Z" and invp.geom.straps[k] is not None]
    for k in range(1, len(invn.sd) - 1):
        if invn.sd[k] == "Z":
            kp = min(pz, key=lambda j: abs(invp.geom.sd_x[j] - invn.geom.sd_x[k]))
            st = invn.geom.straps[k]
            pl.riser("Z", invn, k, invp, kp, list(range(st.left - 40, st.right - w + 41, 5)))
    # X's contact at INVN's last gate or right of it, its met1 landing clear of INVP's Z landings (low in P)
    s_, e_ = R.nm("ct.1"), R.nm("ct.4")
    yl = tr["low"] - (2 * s_ + R.nm("ct.2")) // 2
    yl -= yl % 5
    zl = [sh for k in pz for sh in (("met1", "Z", _land_m1(invp.geom.sd_x[k], tr["low"])),
                                    ("li1", "Z", db.Box(invp.geom.sd_x[k] - s_ // 2 - e_, yl - e_,
                                                        invp.geom.sd_x[k] - s_ // 2 + s_ + e_,
                                                        yl + 2 * s_ + R.nm("ct.2") + e_)))]
    gl = invn.geom.gate_x[-1]
    cx = None
    for c in range(_up(gl - 40), gl + SITE, STEP):
        sx = _pad_dry(pl, "X", c, zl, False)
        if sx is None:
            continue
        pm = _pad_m1_shapes("X", c)
        if pl.fits(pm) and all(_clear(b, lay, "X", zl) for lay, _, b in pm):
            cx = c
            break
    if cx is None:
        raise EtchError(f"{pl.name}: no place for X's contact at INVN")
    pl.track_pad("X", [cx])
    lxm = pl.pad_m1("X", cx)["met1"]
    # the keeper (sharing INVP's last VPWR where it ends on one) and Z's contact in line with its gate
    lk = p["l_keep"]
    kd = {"gates": ["Z"], "sd": ["VPWR", "X"], "w": p["w_keep"], "model": KEEPER_P, "l": lk}
    shared = invp.sd[-1] == "VPWR"
    cz = keep = None
    x_k = _up(invp.geom.sd_x[-1] + (R.nm("poly.4") if shared else 0))
    for xk in range(x_k, x_k + SEARCH, STEP):
        contacts = pl.share(invp, xk, 1, p["w_keep"]) if shared else None
        if contacts is False:
            continue
        dry = pl.tstrip_dry("p", xk, contacts=contacts, **kd)
        if not pl.tstrip_fits(dry, (invp.geom.diff,) if shared else ()):
            continue
        g = dry["geom"]
        own = dry["shapes"] + [("met1", "X", _land_m1(g.sd_x[-1], tr["land"]))]
        for c in range(max(_up(g.gate_x[0] - nm(lk) // 2), _up(cx + 2 * half + R.nm("li.3"))), g.gate_x[0] + nm(lk) // 2 + 1, STEP):
            sh = side_contact(c)
            zs = [("poly", "Z", sh["poly"]), ("li1", "Z", sh["li"])] + _z_up_shapes(c, down=False)
            if pl.fits(zs) and all(_clear(b, lay, nn, own) for lay, nn, b in zs if lay != "poly"):
                cz = c
                break
        if cz is not None:
            keep = pl.tstrip("p", xk, contacts=contacts, **kd)
            if shared:
                pl.bridge(invp, keep, always=True)
            break
    if cz is None:
        raise EtchError(f"{pl.name}: no place for the keeper and Z's contact")
    _draw_z_up(pl, cz, down=False)
    # INVN's last (Z) strap to Z's contact: li1 along the top of the N straps, then up under the contact
    st = invn.geom.straps[-1]
    x1 = max(cz - half, cx + half + R.nm("li.3"))
    if x1 + w > cz + half:
        raise EtchError(f"{pl.name}: no room for Z's li1 between X's and Z's contacts")
    jog = [("li1", "Z", db.Box(min(st.left, x1), H.nstrap_top - w, max(st.right, x1 + w), H.nstrap_top)),
           ("li1", "Z", db.Box(x1, H.nstrap_top - 5, x1 + w, H.side_li_bottom + 5))]
    if not pl.fits(jog):
        raise EtchError(f"{pl.name}: no li1 from INVN's Z strap to Z's contact")
    for _, net, b in jog:
        pl.li(net, b.left, b.bottom, b.right, b.top)
    # Z on met1 low in the P region: INVP's Z straps and Z's contact
    zlm = [pl.li_m1("Z", invp.geom.sd_x[k], tr["low"])["met1"] for k in pz]
    zx = [invp.geom.sd_x[k] for k in pz] + [cz]
    pl.m1("Z", min(zx) - hw, tr["low"] - hw, max(zx) + hw, tr["low"] + hw)
    # A's fingers right of the keeper (A's contact over their last n1 strap), B's sharing that strap
    kr = keep.geom.gate_x[0] + nm(lk) // 2
    sda = _alt("X", "n1", n, end="n1")
    a = ca = None
    xa = _up(max(kr + half - R.nm("licon.1") // 2 + R.nm("licon.8") + R.nm("poly.2") - n * mos_pitch(L_MIN),
                 invn.geom.sd_x[-1]))
    for xa_ in range(xa, xa + SEARCH, STEP):
        dry = pl.tstrip_dry("n", xa_, ["A"] * n, sda, p["w_pd"])
        if not pl.tstrip_fits(dry):
            continue
        t = dry["geom"].sd_x[-1]
        c = next((c for c in near(t, t - 20, t + 20) if _pad_dry(pl, "A", c, dry["shapes"], True)), None)
        # and a li1 column on each of A's X straps
        if c is not None and all(_column_dry(pl, "X", b_, dry["shapes"] + _pad_dry(pl, "A", c, dry["shapes"], True))
                                 for b_, net in zip(dry["geom"].straps, sda) if net == "X" and b_ is not None):
            a, ca = pl.tstrip("n", xa_, ["A"] * n, sda, p["w_pd"]), c
            break
    if a is None:
        raise EtchError(f"{pl.name}: no place for the A fingers")
    pl.track_pad("A", [ca], pin=True)
    sdb = _alt("n1", "X", n, start="n1")
    b = pl.fit_tstrip("n", a.geom.sd_x[-1] + R.nm("poly.4"), ["B"] * n, sdb, p["w_pd"], after=a)
    kb = max(k for k in range(1, len(sdb)) if sdb[k] == "n1")
    tb = b.geom.sd_x[kb]
    # X: a li1 column on every A/B X strap (keeping most room from the A and B contacts' places); the one nearest
    # X's contact lands in the band and takes X's met1 along the band low (``_z_bar_y``) from X's contact
    xcols = []
    for s_ in (a, b):
        for k, net in enumerate(s_.sd):
            if net == "X" and s_.geom.straps[k] is not None:
                st2 = s_.geom.straps[k]
                xs_ = s_.geom.sd_x[k]
                lo = max([t + half for t in (ca, tb) if t < xs_], default=-10 ** 6)
                hi = min([t - half for t in (ca, tb) if t > xs_], default=10 ** 6)
                c = _column_dry(pl, "X", st2, [], sorted(range(st2.left - 40, st2.right - w + 41, 5),
                                                          key=lambda v: (-min(v - lo, hi - v - w), v)))
                if c is None:
                    raise EtchError(f"{pl.name}: no li1 column for an X strap of {s_.gates[0]}")
                pl.li("X", c.left, c.bottom, c.right, c.top)
                st2 = s_.geom.straps[k]
                pl.li("X", min(c.left, st2.left), H.nstrap_top - w, max(c.right, st2.right), H.nstrap_top)
                xcols.append(c)
    pl.track_pad("B", near(tb, tb - 40, tb + 40), pin=True)
    xcols.sort(key=lambda c: c.left)
    lands = [_lift(pl, "X", xcols[0], band=True)] + [_lift(pl, "X", c) for c in xcols[1:]]
    y1, y2 = _z_bar_y()
    xl = (xcols[0].left + xcols[0].right) // 2
    bar = db.Box(cx - hw, y1, xl + hw, y2)
    if not pl.fits([("met1", "X", bar)]):
        raise EtchError(f"{pl.name}: no met1 for X along the band")
    pl.m1("X", bar.left, bar.bottom, bar.right, bar.top)
    lands += _p_lands(pl, "X", (pre, keep))
    _x_top(pl, lands)
    n_join(pl, "n1", _n_xs("n1", (gs, a, b)))
    for pin in ("A", "B", "G", "Z"):
        pl.pin(pin)


def _two_plans(name: str, first, second) -> tuple:
    """The layout of plan ``first`` (a draw function, ``two_pass``) where it can be drawn, else of ``second``."""
    try:
        return _two_pass_c(name, first)
    except EtchError:
        return _two_pass_c(name, second)


# -- families --------------------------------------------------------------------------------------------
@family("aog_d3l", params=NBlock, function="Z = (A&G) | (B&G)", kit=Kit("o21a_1", {"A": "A1", "B": "A2", "G": "B1", "Z": "X"}),
        synthesis=False, swap=("A", "G"), protocol=Protocol("N", {"G": 0}, {"G": 0}, charge_share_na=(
            "A and B (the upper devices) conduct during evaluate only with G = 1, which makes the function true")))
@n_devices
def aog_d3l(name: str, p) -> tuple:
    """Z = (A|B)&G (D3L) in the compact kit with two poly tracks (``Plan.tstrip``, ``Plan.track_pad``), by the
    inverter-first plan (``_inv_first``) where it can be drawn (odd nf_invn, nf_pd >= 2 and room for its contacts):

        P  [precharge (G)] = [INVP] = hvt keeper [VPWR -Z- X]
        N  [.. -G- VGND] = [VGND -X- Z]  (Z)  [A fingers .. n1] (A) [n1 .. B fingers ..] (B)

    else by the pair-first plan:

        P                                   hvt keeper [VPWR -Z- X] = [X -G- VPWR ..] = [VPWR -X- Z ..]
        N  [.. n1 -A- X] [X -B- n1 ..]   (Z contact)   [.. n1 -G- VGND] = [VGND -X- Z ..]   (X contact)
           A, B contacts over n1 straps      under the keeper        G contact      Z li1 bar

    The pair-first plan: the nf_pd A fingers then the nf_pd B fingers from the left edge (``_parallel_pair``) with
    their contacts between their own gates and li1 columns from their X straps; the keeper with Z's contact in line
    with its gate (``_keeper_z``), its X S/D uncontacted; the G fingers (ending on VGND) right of that contact, the
    precharge fingers carrying the X S/D they share with the keeper, G's contact between them and the inverter
    (``_tail``: INVN sharing VGND with the G fingers, INVP VPWR with the precharge where the finger counts allow,
    Z's straps joined by a li1 bar in the band, X's contact on the right).  Z: the contact's li1 rises to a met1
    landing low in the P region, met1 down to a bar low in the band and along it to the inverter's Z
    (``_z_met1``); X: X's contact and every X S/D on the P region's top met1 track; n1 in met1 through the N
    region.
    """
    n, m = _nf(p, "nf_pd"), _nf(p, "nf_pre")

    def draw(pl: Plan) -> None:
        pitch = mos_pitch(L_MIN)
        ab = _parallel_pair(pl, p, edge_sd())
        lands = [_lift(pl, "X", ab["cols"][-1], band=True)]       # the column the keeper will stand over
        keep, cz = _keeper_z(pl, p, ab["b"].geom.sd_x[0], ["VPWR", "X"])
        gs = pl.fit_tstrip("n", cz, ["G"] * n, _alt("n1", "VGND", n, end="VGND"), p["w_pd"])
        pre = _beside(pl, keep, ["G"] * m, _alt("X", "VPWR", m, start="X"), p["w_pre"])
        gx = gs.geom.gate_x + pre.geom.gate_x
        n1 = _n_xs("n1", (ab["a"], ab["b"], gs))
        cg = pl.track_pad("G", _pin_clear(pl, near((min(gx) + max(gx)) // 2, cz, max(gx) + 4 * pitch), n1),
                          pin=True)["x"]
        t = _tail(pl, p, pre, gs, cg)
        n_join(pl, "n1", n1)                    # before Z's bar, which dips below the band pins where n1 leaves room
        _z_met1(pl, cz, t, dip=True)
        lands += [t["x_col"]] + [_lift(pl, "X", col) for col in ab["cols"][:-1]] + _p_lands(pl, "X", (keep, pre))
        _x_top(pl, lands)
        for pin in ("A", "B", "G", "Z"):
            pl.pin(pin)

    return _two_plans(name, lambda pl: _inv_first(pl, p), draw)


@family("aog_dom", params=Domino, function="Z = (CK&A&G) | (CK&B&G)", synthesis=False, clock=("CK",),
        kit=Kit("o211a_1", {"A": "A1", "B": "A2", "G": "B1", "CK": "C1", "Z": "X"}), protocol=Protocol(
            "N", {"CK": 0}, {"CK": 0}, charge_share=[{"CK": 1, "G": 1}, {}, {"CK": 1}, {"CK": 1, "A": 1, "B": 1}]))
@n_devices
def aog_dom(name: str, p) -> tuple:
    """Z = CK&(A|B)&G (domino) in the compact kit with two poly tracks (``Plan.tstrip``, ``Plan.track_pad``):

        P                       hvt keeper [VPWR -Z- X] = [X -CK- VPWR ..]          [.. Z -X- VPWR]
        N  [A fingers] [B fingers]  (Z)  (G)  [f -G- n1 -G- f -CK- VGND -CK- ..] (CK) = [VGND -X- Z ..]  (X)

    As aog_d3l up to the keeper (``_parallel_pair``, ``_keeper_z``); then G's contact, the nf_pd G fingers
    (n1 -> f) and the nf_foot foot fingers (f -> VGND) in one strip (two sharing f if their widths differ), the
    precharge fingers (CK) carrying the X S/D they share with the keeper, CK's contact right of the strip
    (``_foot_contact``), then the inverter (``_tail``).  f (``_f_net``): every strap takes a li1 column, joined by a
    bar across the band.  Z, X and n1 as in aog_d3l, but Z's met1 bar runs below the reach of a router's via stack
    on the band pins wherever n1's landings leave room (``_dip_bar``); G's and CK's pins keep ``_dip_clear`` from
    n1's landings (the G strip starts far enough right, the contacts' places are filtered, and a plan whose pins
    still fail moves the two contacts right a quarter site at a time).
    """
    n, m, k = _nf(p, "nf_pd"), _nf(p, "nf_pre"), _nf(p, "nf_foot")

    def draw(pl: Plan, shift: int) -> None:
        ab = _parallel_pair(pl, p, edge_sd())
        lands = [_lift(pl, "X", ab["cols"][-1], band=True)]       # the column the keeper will stand over
        keep, cz = _keeper_z(pl, p, ab["b"].geom.sd_x[0], ["VPWR", "X"])
        n1ab = _n_xs("n1", (ab["a"], ab["b"]))
        cg = pl.track_pad("G", _pin_clear(pl, range(_up(cz) + shift, cz + SEARCH, STEP), n1ab), pin=True)["x"]
        sdg, sdf = _alt("n1", "f", n, end="f"), _alt("f", "VGND", k, start="f")
        # the strip's first f strap takes a li1 column: it keeps li.3 from G's contact
        half = R.nm("licon.1") // 2 + R.nm("li.5")
        x_min = cg + (half + R.nm("li.3") + R.nm("li.1") // 2 if sdg[0] == "f" else 0)
        # n1's landings (``n_join``) keep out from under G's pin, so that Z's bar dips below its via stack there
        xg = min(li_grid_x(pl.width), key=lambda v: abs(v - cg))
        k1 = sdg.index("n1")
        x_min = max(x_min, xg + _dip_clear() - (k1 * mos_pitch(L_MIN) if k1 else 0))
        if nm(p["w_foot"]) == nm(p["w_pd"]):
            gs = ft = pl.fit_tstrip("n", x_min, ["G"] * n + ["CK"] * k, sdg + sdf[1:], p["w_pd"])
        else:
            gs = pl.fit_tstrip("n", x_min, ["G"] * n, sdg, p["w_pd"])
            ft = pl.fit_tstrip("n", gs.geom.sd_x[-1], ["CK"] * k, sdf, p["w_foot"], after=gs)
        gg = [x for x, g in zip(gs.geom.gate_x, gs.gates) if g == "G"]
        pl.poly("G", cg, track("n")[0], max(gg) + nm(L_MIN) // 2, track("n")[1])
        pre = _beside(pl, keep, ["CK"] * m, _alt("X", "VPWR", m, start="X"), p["w_pre"])
        _f_net(pl, gs, ft)
        cck = _foot_contact(pl, gs, ft, n1ab + _n_xs("n1", (gs,)), shift)
        t = _tail(pl, p, pre, ft, cck)
        n_join(pl, "n1", _n_xs("n1", (ab["a"], ab["b"], gs)))      # before Z's bar, which dips clear of it
        _z_met1(pl, cz, t, dip=True)
        lands += [t["x_col"]] + [_lift(pl, "X", col) for col in ab["cols"][:-1]] + _p_lands(pl, "X", (keep, pre))
        _x_top(pl, lands)
        for pin in ("A", "B", "G", "CK", "Z"):
            pl.pin(pin)

    # a pin whose via stack does not clear the cell's met1 (a landing or Z's bar next to it) moves G's and CK's
    # contacts right by a quarter site at a time
    for shift in range(0, SITE * 2 + 1, SITE // 4):
        try:
            return _two_pass_c(name, lambda pl: draw(pl, shift))
        except EtchError as e:
            err = e
    raise err


@family("or2p_d3l", params=PBlock, function="Z = (A) | (B)", kit=Kit("or2_1", {"A": "A", "B": "B", "Z": "X"}),
        synthesis=False, protocol=Protocol("P", {"A": 1}, {"A": 1, "B": 1}, node="Y", charge_share_na=(
            "P(B), next to Y, can conduct with P(A) off only while A = 1, when the pre-discharge nfet holds Y")))
def or2p_d3l(name: str, p) -> tuple:
    """Z = A|B, P-block, in the compact kit with two poly tracks (``Plan.tstrip``, ``Plan.track_pad``):

        P  [VPWR -Y- Z ..]                  [.. -A- p1] = [p1 -B- Y -B- p1 ..]
        N  [VGND -Y- Z ..] = [VGND -Z- Y] = [Y -A- VGND]
           Y contact | Z drains | Z contact |  A contact  |  B contact between Y columns

    The inverter from the left edge with Y's contact left of its Z drains (joined in band li1 and on to the
    keeper's contact); the nfet keeper sharing VGND with INVN and Y with the pre-discharge nfet; the nf_pu A
    fingers then the B fingers (sharing p1) with A's contact over the pre-discharge gate's and B's beside its Y
    straps.  Y: li1 columns from the B fingers' Y straps down to the N region, met1 along the N region to the
    pre-discharge's Y and to Y's contact; p1 on the P-region met1 track.
    """
    if p.get("pd_lvt"):
        raise EtchError(f"{name}: pd_lvt: true: a P-block cell has no N pull-down (it evaluates through its pfets; "
                        f"its nfets pre-discharge, keep and invert): set pd_lvt: false")
    n = _nf(p, "nf_pu")
    nfp, nfn = _nf(p, "nf_invp"), _nf(p, "nf_invn")
    if int(p.get("nf_pre", 1)) != 1:
        raise EtchError(f"nf_pre={p['nf_pre']}: the pre-discharge nfet has one finger here: use nf_pre: 1")
    lk = p["l_keep"]

    def draw(pl: Plan) -> None:
        x0, pitch = edge_sd(), mos_pitch(L_MIN)
        li3 = R.nm("li.3")
        invn = pl.tstrip("n", x0, ["Y"] * nfn, _alt_from(nfn, "VGND", "Z"), p["w_invn"])
        invp = pl.tstrip("p", edge_sd(), ["Y"] * nfp, _alt_from(nfp, "VPWR", "Z"), p["w_invp"])
        zx = []
        for s in (invn, invp):
            for k, net in enumerate(s.sd):
                if net == "Z":
                    pl.to_band("Z", s, k)
                    zx.append(s.geom.sd_x[k])
        _band_bar(pl, "Z", zx)
        zr = max(zx) + R.nm("licon.1") // 2 + R.nm("li.5o")
        cy = pl.track_pad("Y", near(x0, 0, x0 + pitch))["x"]
        # the keeper (VGND shared with INVN where it ends on VGND) and its contact in line with its gate, li1 from
        # the Z drains' bar to the contact in the contact's height
        kd = {"gates": ["Z"], "sd": ["VGND", "Y"], "w": p["w_keep"], "l": lk}
        shk = invn if invn.sd[-1] == "VGND" else None
        cz = None
        xk = invn.geom.sd_x[-1]
        for xk in range(xk, xk + 40 * SITE, 5):
            kc = pl.share(shk, xk, 1, p["w_keep"]) if shk is not None else None
            if kc is False:
                continue
            dry = pl.tstrip_dry("n", xk, contacts=kc, **kd)
            if not pl.tstrip_fits(dry, (shk.geom.diff,) if shk is not None else ()):
                continue
            # the contact's poly overlaps the gate by L_MIN / 2 at least
            g, half = dry["geom"].gate_x[0], nm(lk) // 2 + R.nm("licon.1") // 2 + R.nm("licon.8") - nm(L_MIN) // 2
            for c in range(g - half, g + half + 1, 5):
                sh = pl.track_pad_shapes("Z", c)
                want = [("poly", "Z", sh["poly"]), ("li1", "Z", sh["li"])]
                if sh["li"].left > zr:
                    want.append(("li1", "Z", db.Box(zr - 5, H.side_li_bottom, sh["li"].left + 5, H.side_li_top)))
                if pl.fits(want):
                    cz = c
                    break
            if cz is not None:
                break
        if cz is None:
            raise EtchError(f"{name}: no place for the keeper and its contact: widen the search")
        keep = pl.tstrip("n", xk, contacts=kc, **kd)
        if shk is not None:
            pl.bridge(shk, keep)
        sz = pl.track_pad("Z", [cz])
        if sz["li"].left > zr:
            pl.li("Z", zr - 5, H.side_li_bottom, sz["li"].left + 5, H.side_li_top)
        # the pre-discharge nfet sharing Y with the keeper; the A fingers (ending on p1) and their contact
        pre = pl.fit_tstrip("n", keep.geom.sd_x[-1], ["A"], ["Y", "VGND"], p["w_pre"], after=keep)
        sda = ["p1" if (n - i) % 2 == 0 else "VPWR" for i in range(n + 1)]
        ga = pl.fit_tstrip("p", max(invp.geom.sd_x[-1], cz - pitch // 2), ["A"] * n, sda, p["w_pu"],
                           after=invp if invp.sd[-1] == sda[0] else None)
        pl.track_pad("A", near(pre.geom.gate_x[0], 0, ga.geom.sd_x[-1] + 4 * pitch), pin=True)
        # the B fingers sharing p1, Y columns from their Y straps down to the N region (away from the fingers'
        # middle, so that B's contact fits between two of them), B's contact
        sdb = ["p1" if i % 2 == 0 else "Y" for i in range(n + 1)]
        w, yn = R.nm("li.1"), _n_land_y()
        cb = None
        for xb in range(ga.geom.sd_x[-1], ga.geom.sd_x[-1] + 40 * SITE, 5):
            cb_ = pl.share(ga, xb, n, p["w_pu"])
            if cb_ is False:
                continue
            dry = pl.tstrip_dry("p", xb, ["B"] * n, sdb, p["w_pu"], contacts=cb_)
            if not pl.tstrip_fits(dry, (ga.geom.diff,)):
                continue
            g = dry["geom"]
            mid = (g.gate_x[0] + g.gate_x[-1]) // 2
            cols = []
            for k, net in enumerate(sdb):
                if net == "Y":
                    b = g.straps[k]
                    xl = b.left if g.sd_x[k] <= mid else b.right - w
                    cols.append((xl, db.Box(xl, yn[1] - 5, xl + w, b.bottom + 5),
                                 db.Box(xl + w // 2 - yn[2], yn[0], xl + w // 2 + yn[2], yn[1])))
            ys = [("li1", "Y", c[1]) for c in cols] + [("li1", "Y", c[2]) for c in cols]
            if not pl.fits(ys):
                continue
            # B's contact: its li1 over a li1 grid column (its pin), clear of the Y columns
            hl = R.nm("licon.1") // 2 + R.nm("li.5") + li3
            for c in near(mid, g.gate_x[0] - pitch, g.gate_x[-1] + pitch):
                if not pin_reach(c, pl.width) or any(c - hl < xl + w and xl < c + hl for xl, _, _ in cols):
                    continue
                sh = side_contact(c)
                hb = db.Box(min(g.gate_x[0] - g.l // 2, sh["poly"].left), track("p")[0],
                            max(g.gate_x[-1] + g.l // 2, sh["poly"].right), track("p")[1])
                want = [("poly", "B", sh["poly"]), ("poly", "B", hb), ("li1", "B", sh["li"])]
                if pl.fits(want) and all(_clear(b, lay, "B", ys) for lay, _, b in want if lay == "li1"):
                    cb = c
                    break
            if cb is not None:
                break
        else:
            raise EtchError(f"{name}: no place for the B fingers: widen the search")
        gb = pl.tstrip("p", xb, ["B"] * n, sdb, p["w_pu"], contacts=cb_)
        pl.bridge(ga, gb)
        for xl, col, _ in cols:
            pl.li("Y", col.left, col.bottom, col.right, col.top)
        pl.track_pad("B", [cb])
        # Y in met1 along the N region: the columns, the pre-discharge's Y, Y's contact
        ky = [s.geom.sd_x[k] for s in (keep, pre) for k, net in enumerate(s.sd) if net == "Y" and s.geom.straps[k] is not None]
        lands = n_join(pl, "Y", sorted(set([c[0] + w // 2 for c in cols] + ky[:1])))
        ly = pl.pad_m1("Y", cy)["met1"]
        bar = min(m.bottom for m in lands)
        pl.m1("Y", ly.left, bar, ly.right, ly.top)
        pl.m1("Y", ly.left, bar, min(m.left for m in lands) + 5, bar + R.nm("m1.1"))
        # p1 along the P region
        ym, top = p_tracks()["land"], p_tracks()["top"]
        pl_ = [pl.li_m1("p1", s.geom.sd_x[k], ym)["met1"] for s in (ga, gb) for k, net in enumerate(s.sd)
               if net == "p1" and s.geom.straps[k] is not None]
        if len(pl_) > 1:
            pl.m1("p1", min(m.left for m in pl_), top[0], max(m.right for m in pl_), top[1])
            # landings on the two straps of a shared p1 S/D may come within m1.2: one met1 between them
            pl_.sort(key=lambda m: m.left)
            for a, b in zip(pl_, pl_[1:]):
                if 0 < b.left - a.right < R.nm("m1.2"):
                    pl.m1("p1", a.right, max(a.bottom, b.bottom), b.left, min(a.top, b.top))
        for pin in ("A", "B", "Z"):
            pl.pin(pin)

    return _two_pass_c(name, draw)
