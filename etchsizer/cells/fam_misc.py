"""Families and_d3l (general fingers), ctlif (static A & CK) and hsinv (skewed inverter), drawn on ``Plan``.

ctlif and hsinv are drawn with the compact kit (``Plan.cstrip``, ``side_pad``, ``join_across``; see their
docstrings); and_d3l and the helpers below keep the column model.

Shared helpers (usable by other family modules):

* ``inverter``             an inverter whose P and N strips may have different finger counts;
* ``keeper_and_inverter2`` the N-block tail: hvt keeper (gate Z) and the output inverter X -> Z;
* ``series_sd``            S/D and gate nets of a two-device series stack with grouped fingers;
* ``sites_needed``         the whole number of sites that holds everything drawn so far.

Column model (see plan.py): S/D column k at x = k * site, gate columns at k * site + site / 2.
Every gate is drawn reaching into the middle band (N gates up to the pad top, P gates down to the pad
bottom), so that a poly bar across the band (``gate_bar``) joins the gates of one net whether or not
an N and a P gate share the column.  Gate contacts sit in columns without S/D straps.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import EtchError
from ..tech.pcells import mos_pitch
from ..tech.rules import RULES as R, nm
from ..tech.template import H, SITE
from .plan import Plan, edge_sd, near, sd_x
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


def series_sd(nf: int, g_rail: str, g_out: str, rail: str, inner: str, out: str) -> tuple[list[str], list[str]]:
    """One strip for rail -g_rail- inner -g_out- out with nf fingers per device, fingers grouped per device.

    The g_rail fingers come first and end on an inner strap shared with the g_out fingers:
    nf=1 [rail inner out], nf=2 [inner rail inner out inner], nf=3 [rail inner rail inner out inner out].
    Returns (gates, sd); the shared inner strap is S/D index nf.  For nf >= 2 the inner straps must be
    joined by the caller (in met1 through the N or P region, ``join_m1``)."""
    a = [rail if (nf - i) % 2 else inner for i in range(nf + 1)]
    b = [inner if i % 2 == 0 else out for i in range(nf + 1)]
    return [g_rail] * nf + [g_out] * nf, a + b[1:]


def sites_needed(pl: Plan) -> int:
    """Whole sites holding every shape drawn so far with half a spacing to the right cell edge."""
    half = lambda r: _up(-(-R.nm(r) // 2), 5)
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


def _two_pass(name: str, draw) -> tuple:
    """draw(pl) places everything; the first pass measures the width, the second draws at that width."""
    pl = Plan(name, 80)
    draw(pl)
    pl2 = Plan(name, sites_needed(pl))
    draw(pl2)
    return pl2.finish()


def join_m1(pl: Plan, net: str, strip, ks: list[int]) -> None:
    """Join S/D straps ks of an N strip in met1 through the N region, above the VGND met1 rail.

    Each strap gets two mcons stacked vertically whose li1 stays inside the strap (so that li1 of other
    nets may pass in the band just above it) and whose met1 takes the wider enclosure (m1.5) at the
    sides and m1.4 at the ends; a met1 bar runs along the landings' bottom."""
    if len(ks) < 2:
        return
    if strip.side != "n":
        raise EtchError(f"{pl.name}: join_m1 is drawn for N strips only")
    s, sp, e_li = R.nm("ct.1"), R.nm("ct.2"), R.nm("ct.4")
    a, b = R.nm("m1.5"), R.nm("m1.4")
    y0 = _up(H.rail_m1 + R.nm("m1.2") + b, 5)             # lowest mcon keeping met1 clear of the VGND rail
    top = strip.geom.straps[ks[0]].top
    if y0 + 2 * s + sp + e_li > top:
        raise EtchError(f"{pl.name}: no room for two mcons on the {net} straps between the VGND rail and the "
                        f"strap top: a template change, report it")
    lands = []
    for k in ks:
        xc = strip.geom.sd_x[k]
        for i in range(2):
            y = y0 + i * (s + sp)
            pl.d.box("mcon", xc - s // 2, y, xc - s // 2 + s, y + s)
        pl.li(net, xc - s // 2 - e_li, y0 - e_li, xc - s // 2 + s + e_li, y0 + 2 * s + sp + e_li)
        lands.append(pl.m1(net, xc - s // 2 - a, y0 - b, xc - s // 2 + s + a, y0 + 2 * s + sp + b))
    y1 = lands[0].bottom
    pl.m1(net, lands[0].left, y1, lands[-1].right, y1 + R.nm("m1.1"))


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


# -- keeper and output inverter ------------------------------------------------------------------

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


# -- families ------------------------------------------------------------------------------------

@family("and2_d3l", params=NBlock, function="Z = (A&B)", kit=Kit("and2_1", {"A": "A", "B": "B", "Z": "X"}),
        synthesis=False, protocol=Protocol("N", {"A": 0}, {"A": 0}, charge_share=[{"B": 1}, {}, {"A": 1}]))
def and2_d3l(name: str, p) -> tuple:
    """Z = A & B (D3L).  Precharge pfet(s) (gate A) VPWR -> X; pull-down X -A- n1 -B- VGND with nf_pd
    fingers per device grouped in one strip (B fingers, shared n1, A fingers; n1 joined in met1);
    then the hvt keeper and the output inverter (``keeper_and_inverter2``).

    Columns: B contact 1 | pull-down from 2 | precharge above the A fingers | A contact | keeper | inverter.
    """
    nf = _nf(p, "nf_pd")
    nf_pre = _nf(p, "nf_pre")
    nfp, nfn = _nf(p, "nf_invp"), _nf(p, "nf_invn")
    if p.get("pd_lvt"):
        raise EtchError(f"{name}: pd_lvt: true is not supported by the template yet: set pd_lvt: false")

    def draw(pl: Plan) -> None:
        c0 = 2
        b = c0 + nf                                     # the shared n1 column
        gates, sd = series_sd(nf, "B", "A", "VGND", "n1", "X")
        ns = pl.strip("n", sd_x(c0), gates, sd, p["w_pd"], ext_top=_n_ext())
        pl.pad("B", sd_x(c0 - 1))
        pl.gate_bar("B", [sd_x(c0 - 1)] + ns.geom.gate_x[:nf])
        pre = pl.strip("p", sd_x(b), ["A"] * nf_pre, alt(nf_pre, "VPWR", "X"), p["w_pre"], ext_bottom=_p_ext())
        pa = max(c0 + 2 * nf, b + nf_pre) + 1
        pl.pad("A", sd_x(pa))
        pl.gate_bar("A", ns.geom.gate_x[nf:] + pre.geom.gate_x + [sd_x(pa)])
        xs = []
        for s, y in ((ns, H.band_top), (pre, H.band_bottom)):
            for k, net in enumerate(s.sd):
                if net == "X":
                    pl.to_band("X", s, k, y)
                    xs.append(s.geom.sd_x[k])
        _band_bar(pl, "X", xs)
        join_m1(pl, "n1", ns, [k for k, net in enumerate(sd) if net == "n1"])
        v = pl.li_m1("X", pre.geom.sd_x[1], _strap_mid(pre, 1))
        keeper_and_inverter2(pl, pa + 1, p["w_keep"], p["l_keep"], p["w_invp"], nfp, p["w_invn"], nfn,
                             x_from=v)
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
