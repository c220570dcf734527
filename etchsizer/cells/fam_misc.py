"""Families and2_d3l, ctlif (static A & CK) and hsinv (skewed inverter), drawn on ``Plan`` with the compact kit
(``Plan.cstrip``, ``tstrip``, ``side_pad``, ``join_across``; see their docstrings).

Shared helpers (usable by other family modules):

* ``nblock_tail``          the compact N-block tail: hvt keeper (gate Z) and the output inverter X -> Z, with
                           room under the keeper for the caller's N devices (two poly tracks, ``Plan.tstrip``);
* ``n_join``               N straps of any strips joined in met1 through the N region;
* ``inverter``             an inverter whose P and N strips may have different finger counts (column model);
* ``keeper_and_inverter2`` the column model's N-block tail (hvt keeper and output inverter), for families
                           drawn in the column model (tests/cases/newfamily's OR3);
* ``series_sd``            S/D and gate nets of a two-device series stack with grouped fingers;
* ``sites_needed``         (from plan.py) the whole number of sites that holds everything drawn so far.

Column model (see plan.py): S/D column k at x = k * site, gate columns at k * site + site / 2.
Every gate is drawn reaching into the middle band (N gates up to the pad top, P gates down to the pad
bottom), so that a poly bar across the band (``gate_bar``) joins the gates of one net whether or not
an N and a P gate share the column.  Gate contacts sit in columns without S/D straps.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..errors import EtchError
from ..tech.pcells import mos_pitch
from ..tech.rules import RULES as R, nm
from ..tech.template import H, HEIGHT, SITE
from .plan import L_MIN, Plan, edge_sd, n_devices, near, sd_x, sites_needed, two_pass as _two_pass  # noqa: F401 (re-exported)
from .registry import Kit, Protocol, family
from .params import Inverter, NBlock, fingers, width


@dataclass(frozen=True, kw_only=True)
class CtlifParams(Inverter):
    """nand2 (w_nandn, nf_nandn; w_nandp, nf_nandp) and the inverter (w_invn, nf_invn; w_invp, nf_invp)."""
    w_nandn: float = width()
    nf_nandn: int = fingers()
    w_nandp: float = width()
    nf_nandp: int = fingers()

KEEPER = "sky130_fd_pr__pfet_01v8_hvt"


# -- small helpers -------------------------------------------------------------------------------

def _nf(p: dict, key: str) -> int:
    v = p.get(key, 1)
    try:
        ok = int(v) == v and int(v) >= 1
    except (TypeError, ValueError):
        ok = False
    if not ok:
        raise EtchError(f"{key}={v}: finger counts must be whole numbers >= 1 (the sizing loop uses 1..3)")
    return int(v)


def _up(v: int, q: int) -> int:
    return -(-v // q) * q


def _n_ext() -> int:
    """ext_top of N gates: up to the top of the pad band."""
    return H.pad_top - H.ndiff_top


def _p_ext() -> int:
    """ext_bottom of P gates: down to the bottom of the pad band."""
    return H.pdiff_bottom - H.pad_bottom


def _band_mid() -> int:
    return (H.band_bottom + H.band_top) // 2


def _strap_mid(s, k: int) -> int:
    b = s.geom.straps[k]
    return (b.bottom + b.top) // 2


def _li_half() -> int:
    """Half width of a li1 bar over a column (as wide as an S/D strap)."""
    return R.nm("licon.1") // 2 + R.nm("li.5o")


def alt(nf: int, first: str, second: str) -> list[str]:
    """S/D nets of nf fingers alternating first, second, first ..."""
    return [first if i % 2 == 0 else second for i in range(nf + 1)]


def _band_bar(pl: Plan, net: str, xs: list[int]) -> None:
    if len(set(xs)) > 1:
        h = _li_half()
        pl.li(net, min(xs) - h, H.band_bottom, max(xs) + h, H.band_top)


# -- inverter ------------------------------------------------------------------------------------

def inverter(pl: Plan, col: int, in_net: str, out_net: str, nfp: int, nfn: int, wp: float, wn: float,
             pad: str = "right", pmodel: str | None = None, nmodel: str | None = None) -> dict:
    """An inverter in_net -> out_net from S/D column ``col``: P strip [VPWR out VPWR ...] (nfp fingers) and
    N strip [VGND out VGND ...] (nfn fingers), both starting at ``col``; nfp and nfn may differ.

    Gate columns col+0.5 ... are shared where both strips have a finger; the gates meet a poly bar in the
    band that runs to the gate contact of in_net at ``col - 1`` (pad='left') or one column right of the
    longer strip (pad='right'), or none (pad=None: the caller contacts the gates).  The out straps go to
    the band and a li1 bar joins them.

    Returns {"p", "n": strips, "pad_x": contact x or None, "out_xs": x of the out columns,
    "gate_xs": every gate x, "end": last S/D column}.
    """
    if nfp < 1 or nfn < 1:
        raise EtchError(f"{pl.name}: inverter fingers nf_invp={nfp}, nf_invn={nfn}: use >= 1")
    x0 = sd_x(col)
    ps = pl.strip("p", x0, [in_net] * nfp, alt(nfp, "VPWR", out_net), wp, model=pmodel, ext_bottom=_p_ext())
    ns = pl.strip("n", x0, [in_net] * nfn, alt(nfn, "VGND", out_net), wn, model=nmodel, ext_top=_n_ext())
    out_xs = []
    for s, y in ((ps, H.band_bottom), (ns, H.band_top)):
        for k, net in enumerate(s.sd):
            if net == out_net:
                pl.to_band(out_net, s, k, y)
                out_xs.append(s.geom.sd_x[k])
    _band_bar(pl, out_net, out_xs)
    end = col + max(nfp, nfn)
    gate_xs = sorted(set(ps.geom.gate_x) | set(ns.geom.gate_x))
    pad_x = None
    if pad is not None:
        if pad == "right":
            pad_x = sd_x(end + 1)
        elif pad == "left":
            pad_x = sd_x(col - 1)
        else:
            raise EtchError(f"{pl.name}: inverter pad '{pad}': use 'left', 'right' or None")
        pl.pad(in_net, pad_x)
        pl.gate_bar(in_net, gate_xs + [pad_x])
    return {"p": ps, "n": ns, "pad_x": pad_x, "out_xs": sorted(set(out_xs)), "gate_xs": gate_xs, "end": end}


# -- keeper and output inverter (column model) ----------------------------------------------------

def keeper_and_inverter2(pl: Plan, k0: int, w_keep: float, l_keep: float, w_invp: float, nf_invp: int,
                         w_invn: float, nf_invn: int, x_net: str = "X", z_net: str = "Z",
                         x_from: dict | None = None) -> dict:
    """The tail of an N-block dynamic cell, from S/D column k0 rightwards.

    keeper    pfet_01v8_hvt (w_keep, l_keep) VPWR -> x_net, gate z_net, its z_net contact under its gate;
    inverter  x_net -> z_net, nf_invp P fingers and nf_invn N fingers (they may differ), its x_net gate
              contact one column right of the longer strip, with a li1-met1 landing (``x_landing``).
    z_net joins the keeper's contact and the inverter's drains in li1 through the middle band.

    x_net must reach the keeper's drain (P strap at column k0) and the inverter's contact in met1.  With
    ``x_from`` (a ``Plan.li_m1`` result on an x_net P strap left of k0, at P-strap mid height) this function
    draws that met1: a bar at x_from's height over a landing on the keeper drain to the inverter's landing.
    Nothing else may use met1 in the P region between them.  Without it the caller routes x_net.

    The column left of k0 must have no P diffusion within difftap.3 (leave one column free).
    Returns {"keeper", "inv" (see ``inverter``), "x_landing", "keeper_landing", "x_right"}.
    """
    xk = sd_x(k0)
    keep = pl.strip("p", xk, [z_net], [x_net, "VPWR"], w_keep, model=KEEPER, l=l_keep,
                    ext_bottom=H.pdiff_bottom - H.pad_top)
    gk = keep.geom.gate_x[0]
    pl.pad(z_net, gk)
    # the inverter's first P gate keeps hvtp.4 from the keeper's hvtp (which encloses the keeper's gate
    # by hvtp.3), and its diffusion keeps difftap.3 from the keeper's
    kgr = gk + nm(l_keep) // 2
    half_sd = R.nm("licon.1") // 2 + R.nm("licon.5c")
    xv_min = max(kgr + R.nm("hvtp.3") + R.nm("hvtp.4") + nm(R.device("sky130_fd_pr__pfet_01v8")["l_min"]) // 2 - SITE // 2,
                 xk + mos_pitch(l_keep) + 2 * half_sd + R.nm("difftap.3"))
    cv = -(-xv_min // SITE)
    inv = inverter(pl, cv, x_net, z_net, nf_invp, nf_invn, w_invp, w_invn, pad="right")
    h = _li_half()
    pl.li(z_net, gk - h, H.band_bottom, min(inv["out_xs"]) + h, H.band_top)
    xp = inv["pad_x"]
    land = pl.li_m1(x_net, xp, _band_mid())
    kl = pl.li_m1(x_net, xk, _strap_mid(keep, 0))
    if x_from is not None:
        m = x_from["met1"]
        ym = m.center().y
        hw = R.nm("m1.1") // 2
        pl.m1(x_net, m.left, ym - hw, land["met1"].right, ym + hw)
        pl.m1(x_net, land["met1"].left, land["met1"].bottom, land["met1"].right, ym + hw)
    return {"keeper": keep, "inv": inv, "x_landing": land, "keeper_landing": kl, "x_right": xp}


# -- the compact kit (issue 15): the N-block tail ---------------------------------------------------

def _strap_cols(b, w: int) -> list[int]:
    """Left edges of a li.1-wide column standing on strap b, from its left end."""
    return list(range(b.left, b.right - w + 1, 5))


def _alt_from(nf: int, first: str, second: str) -> list[str]:
    return [first if i % 2 == 0 else second for i in range(nf + 1)]


def _p_landing_y() -> int:
    """Centre height of a met1 landing on P straps (two stacked mcons, li1 inside the strap, met1 m1.2 below
    the VPWR rail): the P-region met1 track of the compact dynamic cells."""
    s, sp = R.nm("ct.1"), R.nm("ct.2")
    h = 2 * s + sp
    lo = H.pstrap_bottom + h // 2 + R.nm("ct.4")
    hi = HEIGHT - H.rail_m1 - R.nm("m1.2") - h // 2 - R.nm("m1.5")
    if lo > hi:
        raise EtchError("template: no room for a met1 landing on P straps: report it")
    return (lo + hi) // 2 // 5 * 5


def _n_land_y() -> tuple[int, int, int]:
    """(bottom, top, half width) of the li1 of an ``n_join`` landing."""
    s, sp, e_li = R.nm("ct.1"), R.nm("ct.2"), R.nm("ct.4")
    y0 = _up(H.rail_m1 + R.nm("m1.2") + R.nm("m1.4"), 5)
    return y0 - e_li, y0 + 2 * s + sp + e_li, s // 2 + e_li


def n_join(pl: Plan, net: str, xs: list[int]) -> list:
    """Join N straps at x in ``xs`` (any strips) in met1 through the N region, above the VGND rail: two stacked mcons
    per strap with li1 inside the strap and met1 m1.5 wide at the sides, a met1 bar along the landings' bottom."""
    if len(xs) < 2:
        return []
    s, sp, e_li = R.nm("ct.1"), R.nm("ct.2"), R.nm("ct.4")
    a, b = R.nm("m1.5"), R.nm("m1.4")
    y0 = _up(H.rail_m1 + R.nm("m1.2") + b, 5)
    if y0 + 2 * s + sp + e_li > H.nstrap_top:
        raise EtchError(f"{pl.name}: no room for two mcons on the {net} straps above the VGND rail: report it")
    lands = []
    for xc in sorted(xs):
        for i in range(2):
            y = y0 + i * (s + sp)
            pl.d.box("mcon", xc - s // 2, y, xc - s // 2 + s, y + s)
        pl.li(net, xc - s // 2 - e_li, y0 - e_li, xc - s // 2 + s + e_li, y0 + 2 * s + sp + e_li)
        lands.append(pl.m1(net, xc - s // 2 - a, y0 - b, xc - s // 2 + s + a, y0 + 2 * s + sp + b))
    y1 = lands[0].bottom
    pl.m1(net, lands[0].left, y1, lands[-1].right, y1 + R.nm("m1.1"))
    return lands


def p_tracks() -> dict:
    """Heights (nm) of the P-region met1 of the compact dynamic cells: 'land' the centre of landings on P straps
    (``_p_landing_y``), 'top' a bar m1.1 tall m1.2 below the VPWR rail (over those landings' tops), 'low' the
    centre of lower landings whose met1 ends m1.2 below that bar (their li1 may reach down into the band)."""
    w, sp = R.nm("m1.1"), R.nm("m1.2")
    top = HEIGHT - H.rail_m1 - sp
    h = 2 * R.nm("ct.1") + R.nm("ct.2")
    low = (top - w - sp - h // 2 - R.nm("m1.5")) // 5 * 5
    return {"land": _p_landing_y(), "top": (top - w, top), "low": low}


def _landing_m1(xc: int, yc: int) -> db.Box:
    """The met1 of ``Plan.li_m1`` at (xc, yc)."""
    s, h = R.nm("ct.1"), 2 * R.nm("ct.1") + R.nm("ct.2")
    y0 = yc - h // 2
    y0 -= y0 % 5
    return db.Box(xc - s // 2 - R.nm("m1.4"), y0 - R.nm("m1.5"), xc - s // 2 + s + R.nm("m1.4"), y0 + h + R.nm("m1.5"))


def _gap(a, b) -> float:
    """Euclidean distance between boxes a and b (0 where they touch or overlap)."""
    dx = max(b.left - a.right, a.left - b.right, 0)
    dy = max(b.bottom - a.top, a.bottom - b.top, 0)
    return (dx * dx + dy * dy) ** 0.5


def _clear(box, layer: str, net: str, shapes: list) -> bool:
    """``box`` keeps layer spacing from every shape of another net in (layer, net, box) ``shapes``."""
    sp = R.nm({"li1": "li.3", "met1": "m1.2", "poly": "poly.2"}[layer])
    for lay, n, o in shapes:
        if lay == layer and n != net:
            dx = max(o.left - box.right, box.left - o.right, 0)
            dy = max(o.bottom - box.top, box.bottom - o.top, 0)
            if dx * dx + dy * dy < sp * sp:
                return False
    return True


def nblock_tail(pl: Plan, p, pre, under=None, x_net: str = "X", z_net: str = "Z", x_left: bool = False,
                x_min: int | None = None, z_in_band: bool = False) -> dict:
    """The tail of a compact N-block dynamic cell, right of its dynamic stage (two poly tracks, ``Plan.tstrip``).

    keeper    pfet_01v8_hvt (p: w_keep, l_keep), S/D [x_net, VPWR], gate z_net: at the first place right of the
              precharge strip ``pre`` (whose last S/D is x_net: one diffusion with the keeper's, ``Plan.bridge``)
              keeping hvtp.4 to every standard-Vt P gate; z_net's contact in the band in line with its gate
              (N-free there), its li1 rising over the gate to a met1 landing low in the P region;
    under     ``under(pl, x)``: the caller draws N devices (and their contacts) right of the keeper's contact (at x),
              under the keeper and its hvtp gap; it returns its last N strip (INVN shares its VGND end) or None;
    inverter  x_net -> z_net (p: w_invn, nf_invn; w_invp, nf_invp), N and P strips from one x, INVN sharing
              VGND with ``under``'s strip and INVP VPWR with the keeper; z_net's drains joined in band li1
              (``to_band``) and in met1 low in the P region (``p_tracks()['low']``) to the keeper's contact;
              x_net's contact right of them with two stacked mcons and a met1 column up to the P region's top
              track (``p_tracks()['top']``).

    The caller joins x_net's S/D (precharge, pull-down) to that column: met1 landings on P straps
    (``p_tracks()['land']``) under a bar along the top track; met1 elsewhere in the P region must stay left of
    the keeper.  ``x_left``: x_net's contact stands left of the inverter instead, under the keeper's hvtp gap, with
    its met1 landing (``pad_m1``) below z_net's met1 and no column (x_col None); the caller joins that landing.
    With ``x_min`` the keeper may instead stand on its own diffusion from S/D x ``x_min`` on, when
    ``pre`` does not end on x_net: its x_net strap then gets a landing on that track too ("keeper_land", for the
    caller's bar; None when shared or when x_net's li1 already reaches the strap).  ``z_in_band`` (no ``under``):
    z_net's contact joins its drains' li1 bar along the band instead of rising to the P-region met1, so that
    it may stand anywhere along the keeper's gate.
    Returns {"keeper", "c_z", "under", "invn", "invp", "c_x", "x_col" (the column), "x_land" (the landing's met1),
    "keeper_land"}.
    """
    nfp, nfn = _nf(p, "nf_invp"), _nf(p, "nf_invn")
    lk = p["l_keep"]
    lkn = nm(lk)
    tr = p_tracks()
    kd = {"gates": [z_net], "sd": [x_net, "VPWR"], "w": p["w_keep"], "model": KEEPER, "l": lk}
    shared = pre.side == "p" and pre.sd[-1] == x_net
    if not shared and x_min is None:
        raise EtchError(f"{pl.name}: the keeper shares {x_net} with a P strip ending on {x_net}")
    w = R.nm("ct.1") + 2 * R.nm("ct.4")           # the li1 column is as wide as its landing's li1
    li_top = tr["low"] + (2 * R.nm("ct.1") + R.nm("ct.2")) // 2 + R.nm("ct.4")

    if z_in_band and under is not None:
        raise EtchError(f"{pl.name}: z_in_band leaves no room for devices under the keeper")

    def z_shapes(c: int) -> list:
        sh = pl.track_pad_shapes(z_net, c)
        if z_in_band:
            return [("poly", z_net, sh["poly"]), ("li1", z_net, sh["li"])]
        s, sp, e = R.nm("ct.1"), R.nm("ct.2"), R.nm("ct.4")
        y0 = tr["low"] - (2 * s + sp) // 2
        y0 -= y0 % 5
        return [("poly", z_net, sh["poly"]), ("li1", z_net, sh["li"]),
                ("li1", z_net, db.Box(c - w // 2, H.side_li_top - 5, c + w // 2, li_top)),
                ("li1", z_net, db.Box(c - s // 2 - e, y0 - e, c - s // 2 + s + e, y0 + 2 * s + sp + e)),
                ("met1", z_net, db.Box(c - s // 2 - R.nm("m1.4"), y0 - R.nm("m1.5"), c - s // 2 + s + R.nm("m1.4"),
                                       y0 + 2 * s + sp + R.nm("m1.5")))]
    # the keeper and its contact in line with its gate, whose li1 column and landing clear the keeper's straps
    cz = None
    start = pre.geom.sd_x[-1] if x_min is None else x_min
    for x0 in range(start, start + 40 * SITE, 5):
        kc = pl.share(pre, x0, 1, p["w_keep"]) if shared else None
        if kc is False:
            continue
        dry = pl.tstrip_dry("p", x0, contacts=kc, **kd)
        if not pl.tstrip_fits(dry, (pre.geom.diff,) if shared else ()):
            continue
        g = dry["geom"].gate_x[0]
        # a keeper on its own diffusion: a landing on its x_net strap, unless x_net's li1 already reaches it
        s0 = dry["geom"].straps[0]
        near_x = [] if shared else [b for n, b in pl.shapes["li1"] if n == x_net and _gap(b, s0) < R.nm("li.3")]
        land_k = not shared and not near_x
        own = dry["shapes"] + ([("met1", x_net, _landing_m1(x0, tr["land"]))] if land_k else [])
        for c in range(g - lkn // 2, g + lkn // 2 + 1, 5):
            zs = z_shapes(c)
            if pl.fits(zs) and all(_clear(b, lay, n, own) for lay, n, b in zs if lay != "poly"):
                cz = c
                break
        if cz is not None:
            break
    if cz is None:
        raise EtchError(f"{pl.name}: no place for the keeper and its contact: widen the search")
    keep = pl.tstrip("p", x0, contacts=kc, **kd)
    if shared:
        pl.bridge(pre, keep, always=True)
    lxk = pl.li_m1(x_net, x0, tr["land"])["met1"] if land_k else None
    for b in near_x:
        # x_net's li1 that comes near the keeper's strap: the gap between them closed up where they face
        s0 = keep.geom.straps[0]
        x1, x2 = max(b.left, s0.left), min(b.right, s0.right)
        y1, y2 = max(b.bottom, s0.bottom), min(b.top, s0.top)
        if x2 < x1 and y2 > y1:
            pl.li(x_net, x2, y1, x1, y2)
        elif y2 < y1 and x2 > x1:
            pl.li(x_net, x1, y2, x2, y1)
    zc = pl.track_pad(z_net, [cz])
    if not z_in_band:
        pl.li(z_net, cz - w // 2, H.side_li_top - 5, cz + w // 2, li_top)
        lzk = pl.li_m1(z_net, cz, tr["low"])["met1"]
    nstrip = under(pl, cz) if under is not None else None
    # the inverter: N and P strips from one S/D x
    sdn, sdp = _alt_from(nfn, "VGND", z_net), _alt_from(nfp, "VPWR", z_net)
    shn = nstrip is not None and nstrip.sd[-1] == "VGND"
    xs = max(keep.geom.sd_x[-1], nstrip.geom.sd_x[-1] if nstrip is not None else 0)
    for x in range(xs, xs + 40 * SITE, 5):
        cn = pl.share(nstrip, x, nfn, p["w_invn"]) if shn else None
        cp = pl.share(keep, x, nfp, p["w_invp"])
        if cn is False or cp is False:
            continue
        dn = pl.tstrip_dry("n", x, [x_net] * nfn, sdn, p["w_invn"], contacts=cn)
        dp = pl.tstrip_dry("p", x, [x_net] * nfp, sdp, p["w_invp"], contacts=cp)
        if pl.tstrip_fits(dn, (nstrip.geom.diff,) if shn else ()) and pl.tstrip_fits(dp, (keep.geom.diff,)):
            break
    else:
        raise EtchError(f"{pl.name}: no place for the output inverter: widen the search")
    invn = pl.tstrip("n", x, [x_net] * nfn, sdn, p["w_invn"], contacts=cn)
    invp = pl.tstrip("p", x, [x_net] * nfp, sdp, p["w_invp"], contacts=cp)
    if shn:
        pl.bridge(nstrip, invn)
    pl.bridge(keep, invp, always=True)
    # z_net: every drain into the band, one li1 bar across; met1 low in the P region to the keeper's contact
    zx = []
    for s in (invn, invp):
        for k, net in enumerate(s.sd):
            if net == z_net:
                pl.to_band(z_net, s, k)
                zx.append(s.geom.sd_x[k])
    _band_bar(pl, z_net, zx)
    if z_in_band:
        pl.li(z_net, zc["li"].right - 5, H.band_bottom, min(zx) - _li_half() + 5, H.band_top)
    else:
        zp = min(invp.geom.sd_x[k] for k, net in enumerate(invp.sd) if net == z_net)
        lzi = pl.li_m1(z_net, zp, tr["low"])["met1"]
        hw = R.nm("m1.1") // 2
        pl.m1(z_net, lzk.left, tr["low"] - hw, lzi.right, tr["low"] + hw)
    if x_left:
        # x_net's contact between the keeper's gate and the inverter's first gate, its landing under z_net's met1
        gx = min(invn.geom.gate_x[0], invp.geom.gate_x[0])
        cx = pl.track_pad(x_net, range(keep.geom.gate_x[0], gx + 1, 5))["x"]
        lx = pl.pad_m1(x_net, cx)["met1"]
        return {"keeper": keep, "c_z": cz, "under": nstrip, "invn": invn, "invp": invp, "c_x": cx, "x_col": None,
                "x_land": lx, "keeper_land": lxk}
    # x_net's contact right of z_net's drains, a met1 column up to the top track
    zr = max(zx) + _li_half()
    cx = pl.track_pad(x_net, range(_up(zr + R.nm("li.3") + R.nm("licon.1") // 2 + R.nm("li.5"), 5),
                                   zr + 20 * SITE, 5))["x"]
    lx = pl.pad_m1(x_net, cx)["met1"]
    col = pl.m1(x_net, lx.left, lx.bottom, lx.right, tr["top"][1])
    return {"keeper": keep, "c_z": cz, "under": nstrip, "invn": invn, "invp": invp, "c_x": cx, "x_col": col,
            "x_land": lx, "keeper_land": lxk}


# -- families ------------------------------------------------------------------------------------

@family("and2_d3l", params=NBlock, function="Z = (A&B)", kit=Kit("and2_1", {"A": "A", "B": "B", "Z": "X"}),
        synthesis=False, protocol=Protocol("N", {"A": 0}, {"A": 0}, charge_share=[{"B": 1}, {}, {"A": 1}]))
@n_devices
def and2_d3l(name: str, p) -> tuple:
    """Z = A & B (D3L) in the compact kit with two poly tracks (``Plan.tstrip``, ``Plan.track_pad``):

        P  [VPWR -A- X ..]  = hvt keeper [X -Z- VPWR] =  [VPWR -X- Z -X- ..]
        N  [n1 -A- X -A- n1 ..]   (keeper's contact)   [.. n1 -B- VGND] -X- Z ..

    The nf_pd A fingers from the left edge with X on odd columns, the nf_pre precharge fingers above them with
    their X on odd columns and last (li1 columns join the X straps of a column across the band); the A contact
    left of them; the B fingers (their last S/D VGND) under the keeper's hvtp gap with their contact beside them;
    ``nblock_tail`` draws the keeper, its contact, the inverter and the X contact.  n1 (both strips) in met1
    through the N region; X's P straps (precharge, keeper) and N-only columns on the P-region met1 track to the
    tail's X column.
    """
    nf, nfpre = _nf(p, "nf_pd"), _nf(p, "nf_pre")
    _nf(p, "nf_invp"), _nf(p, "nf_invn")

    def draw(pl: Plan) -> None:
        x0, pitch, w = edge_sd(), mos_pitch(L_MIN), R.nm("li.1")
        ym = _p_landing_y()
        na = pl.tstrip("n", x0, ["A"] * nf, _alt_from(nf, "n1", "X"), p["w_pd"])
        e = nfpre if nfpre % 2 else nfpre + 1
        s0 = e - nfpre
        pre = pl.tstrip("p", max(x0 + s0 * pitch, edge_sd()), ["A"] * nfpre,
                        ["X" if (s0 + k) % 2 else "VPWR" for k in range(nfpre + 1)], p["w_pre"])
        lands = []
        for k, net in enumerate(na.sd):
            if net != "X":
                continue
            xk = na.geom.sd_x[k]
            kp = [j for j, n in enumerate(pre.sd) if n == "X" and abs(pre.geom.sd_x[j] - xk) < pitch // 2]
            if kp:
                pl.riser("X", na, k, pre, kp[0], _strap_cols(na.geom.straps[k], w))
            else:
                # no precharge X above: a li1 column up to the P-region track
                b = na.geom.straps[k]
                pl.li("X", b.left, b.top - 5, b.left + w, ym)
                lands.append(pl.li_m1("X", b.left + w // 2, ym)["met1"])
        for j, net in enumerate(pre.sd):
            if net == "X":
                lands.append(pl.li_m1("X", pre.geom.sd_x[j], ym)["met1"])
        pl.track_pad("A", near(x0, 0, na.geom.sd_x[-1] + pitch), pin=True)

        def under(pl: Plan, cz: int):
            sdb = ["n1" if (nf - i) % 2 else "VGND" for i in range(nf + 1)]
            bs = pl.fit_tstrip("n", max(na.geom.sd_x[-1], cz - pitch // 2), ["B"] * nf, sdb, p["w_pd"])
            gx = bs.geom.gate_x
            pl.track_pad("B", near(gx[-1], gx[0] - pitch, gx[-1] + 10 * pitch), pin=True)
            return bs

        t = nblock_tail(pl, p, pre, under)
        top = p_tracks()["top"]
        pl.m1("X", min(m.left for m in lands), top[0], t["x_col"].right, top[1])
        n_join(pl, "n1", [s.geom.sd_x[k] for s in (na, t["under"]) for k, n in enumerate(s.sd) if n == "n1"])
        for pin in ("A", "B", "Z"):
            pl.pin(pin)

    return _two_pass(name, draw)


@family("ctlif", params=CtlifParams, function="Z = (A&CK)", kit=Kit("and2_{d}", {"A": "A", "CK": "B", "Z": "X"}),
        clock=("CK",), synthesis=False)
def ctlif(name: str, p) -> tuple:
    """Z = A & CK, static: nand2 (A, CK -> nz) and an inverter nz -> Z, in the compact kit.

    P: one strip VPWR -CK- nz -A- VPWR -nz- Z -nz- VPWR ... (the nand's P devices and nf_invp inverter
    fingers sharing the VPWR column; w_nandp = w_invp).  N: the series stack VGND -CK- ns -A- nz (ns
    uncontacted shared diffusion), a diffusion break, then the inverter Z -nz- VGND -nz- Z ... (nf_invn).
    Contacts: CK over the left column, A in line with its gates (between CK's and the first inverter gate),
    nz over the P strip's last (VPWR) column, so nf_invp is even.  Z's straps join across the band in li1
    (``Plan.join_across``).  nz joins in met1 along the N region: landings on the P nz strap (its column crosses
    the band between the CK and A contacts), on the N nz strap and under the nz contact.
    """
    from .static import _compact
    nfn, nfp = _nf(p, "nf_nandn"), _nf(p, "nf_nandp")
    nin, nip = _nf(p, "nf_invn"), _nf(p, "nf_invp")
    if nfn != 1 or nfp != 1:
        raise EtchError(f"{name}: nf_nandn = {nfn}, nf_nandp = {nfp}: the compact ctlif draws one nand finger per "
                        f"device (more fingers split the N stack, which the schematic does not describe)")
    if nip % 2:
        raise EtchError(f"{name}: nf_invp = {nip}: use an even count (nz's contact stands over the P strip's last "
                        f"column, which must be VPWR)")
    if p["w_nandp"] != p["w_invp"]:
        raise EtchError(f"{name}: w_nandp {p['w_nandp']} != w_invp {p['w_invp']}: the nand's P devices and the "
                        f"inverter's share one P strip: use one width")

    def plan(pl: Plan) -> None:
        x0 = edge_sd()
        ps = pl.cstrip("p", x0, ["CK", "A"] + ["nz"] * nip, ["VPWR", "nz"] + alt(nip, "VPWR", "Z"), p["w_invp"])
        nn = pl.cstrip("n", x0, ["CK", "A"], ["VGND", "ns", "nz"], p["w_nandn"], contacts=[True, False, True])
        half_sd = R.nm("licon.1") // 2 + R.nm("licon.5c")
        xi = _up(nn.geom.diff.right + R.nm("difftap.3") + half_sd, 5)
        ni = pl.cstrip("n", xi, ["nz"] * nin, alt(nin, "Z", "VGND"), p["w_invn"])
        pl.join_across("Z", ni, ps)
        pl.side_pad("CK", near(ps.geom.sd_x[0], 0, pl.width))
        xa = [x for x, g in zip(ps.geom.gate_x + nn.geom.gate_x, ps.gates + nn.gates) if g == "A"]
        pl.side_pad("A", near(sum(xa) // len(xa), 0, pl.width))
        # nz's contact: over the P strip's last column, or further right, so that a li1-met1 landing fits
        # under it (``li_m1_below``: a li.1 column li.3 clear of the N strips' straps)
        n_right = max(b.right for net, b in pl.shapes["li1"]
                      if net != "nz" and b.bottom < H.side_li_bottom and b.width() < pl.width)
        land_half, pad_half = R.nm("ct.1") // 2 + R.nm("ct.4"), R.nm("licon.1") // 2 + R.nm("li.5")
        lo = n_right + R.nm("li.3") + 2 * land_half - pad_half
        pad = pl.side_pad("nz", [x for x in near(ps.geom.sd_x[-1], 0, pl.width) if x >= lo])
        # nz in met1: the landing under nz's contact, one on the N nz strap, one on the P nz strap
        right = pl.li_m1_below("nz", pad)
        yc = right["met1"].center().y
        left = pl.li_m1("nz", nn.geom.sd_x[2], yc, wide_sides=True)
        top = pl.li_m1("nz", ps.geom.sd_x[1], _strap_mid(ps, 1))
        h = R.nm("m1.1") // 2
        xp = ps.geom.sd_x[1]
        lm = left["met1"]
        pl.m1("nz", xp - h, lm.bottom, xp + h, top["met1"].bottom + 5)     # up through the band
        pl.m1("nz", xp - h, lm.bottom, lm.right, lm.top)                    # no notch beside the N landing
        pl.m1("nz", xp - h, yc - h, right["met1"].right, yc + h)
    return _compact(name, p, plan, ["A", "CK", "Z"])


@family("hsinv", params=Inverter, function="Z = (!A)", kit=Kit("inv_1", {"A": "A", "Z": "Y"}), synthesis=False)
def hsinv(name: str, p) -> tuple:
    """Z = !A with nf_invp P fingers (w_invp) and nf_invn N fingers (w_invn), in the compact kit: both strips
    from the left edge, Z's straps joined across the band (``Plan.join_across``), A's contact by the search."""
    from .static import _compact, _pad_near
    nfp, nfn = _nf(p, "nf_invp"), _nf(p, "nf_invn")

    def plan(pl: Plan) -> None:
        ps = pl.cstrip("p", edge_sd(), ["A"] * nfp, alt(nfp, "VPWR", "Z"), p["w_invp"])
        n = pl.cstrip("n", edge_sd(), ["A"] * nfn, alt(nfn, "VGND", "Z"), p["w_invn"])
        pl.join_across("Z", n, ps, first="right")
        _pad_near(pl, "A")
    return _compact(name, p, plan, ["A", "Z"])
