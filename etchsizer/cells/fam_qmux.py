"""2:1 AND-OR dynamic gates (Z = CI1&IN1 | CI2&IN2), the D3L forms: precharged by IN and precharged by CI.

Both are drawn on the compact kit (``Plan.tstrip``, side-extended gate contacts on two poly tracks in the
middle band, ``fam_misc.nblock_tail`` for the keeper, its Z contact and the output inverter); each generator's
docstring (``_in_plan``, ``_ci_plan``) gives its rows.  Plans (left to right; | = a contact column):
  qmux_d3lin: CI1 | B1 | IN1 | A1A2 under PRE | IN2 | B2 under keeper | CI2 | INV | X
  qmux_d3lci: IN1 | A1 | B1B2 under PRE, CI1 and CI2 at the core's sides (in line at nf 1) | IN2 | A2 | keeper | INV | X
The domino form es_qmux_dom_1 is in fam_qdom.py.
"""
from __future__ import annotations

import klayout.db as db

from ..errors import EtchError
from ..tech.pcells import mos_pitch
from ..tech.rules import RULES as R, nm
from ..tech.template import H, li_grid_x
from .fam_misc import _alt_from, _band_bar, _p_landing_y, n_join, nblock_tail, p_tracks
from .plan import L_MIN, Plan, edge_sd, n_devices, near, pin_reach, sd_x, two_pass
from .registry import Kit, Protocol, family
from .params import NBlock

QMUX_KIT = Kit("a22o_1", {"CI1": "A1", "IN1": "A2", "CI2": "B1", "IN2": "B2", "Z": "X"})

HALF_SD = R.nm("licon.1") // 2 + R.nm("licon.5c")      # S/D column centre to diffusion edge


def _nf(p: dict, key: str) -> int:
    v = p.get(key, 1)
    if int(v) != v or not 1 <= int(v) <= 3:
        raise EtchError(f"{key}={v}: use 1, 2 or 3 fingers")
    return int(v)


def sd_end(nf: int, j: str, o: str) -> list[str]:
    """nf+1 S/D nets alternating j/o, the last one j."""
    return [j if (nf - i) % 2 == 0 else o for i in range(nf + 1)]


def sd_start(nf: int, j: str, o: str) -> list[str]:
    return [j if i % 2 == 0 else o for i in range(nf + 1)]


@family("qmux_d3lin", params=NBlock, function="Z = (CI1&IN1) | (CI2&IN2)", kit=QMUX_KIT, synthesis=False,
        protocol=Protocol("N", {"IN1": 0, "IN2": 0}, {"IN1": 0, "IN2": 0}, wave=True, charge_share=[
            {"CI1": 1, "CI2": 1}, {}, {"IN1": 1, "IN2": 1}]))
@n_devices
def qmux_d3lin(name: str, p) -> tuple:
    """Compact kit (two poly tracks): CI1 | IN1 | core | IN2 | CI2 | keeper | inverter (``_in_plan``)."""
    nfd, nfp = _nf(p, "nf_pd"), _nf(p, "nf_pre")
    _nf(p, "nf_invn"), _nf(p, "nf_invp")
    return two_pass(name, lambda pl: _in_plan(pl, p, nfd, nfp))


def _in_plan(pl: Plan, p, nfd: int, nfp: int) -> None:
    """es_qmux_d3lin on the compact kit, left to right::

        P          (free)          [V -IN1- p1 .. p1 -IN2- X ..]        (free)        keeper  INVP
        N  [n1 -CI1- V -CI1- n1]   [X -IN1- n1 .. X -IN2- n2 .. X]   [n2 -CI2- V ..]   (Z)   INVN
           ^CI1                  ^IN1                            ^IN2  ^CI2                    ^X

    The CI1 fingers from the left edge with their contact over the first n1; the pull-down core (IN1 fingers
    then IN2 fingers on X) under the precharge stack (IN1 fingers then IN2 fingers on p1), each IN net's contact
    at the core's side (IN1 left, IN2 right), its N and P gates reaching it along the two tracks; then
    ``nblock_tail`` and the inverter.  A precharge ending on X (odd finger count) shares it with the keeper, the
    CI2 fingers stand under the keeper with their contact beside them (as drawn above); otherwise the CI2
    fingers stand before the keeper (its own diffusion, Z joined in band li1) with their contact in the P gap.
    X: the core's X straps (N, and P but a shared end) reach a li1 bar along the band's bottom; the first P X
    strap among them, a shared end and the keeper land on the P-region track, under a met1 bar along the top
    track to the tail's X contact (no met1 runs along the band under the pins, ``pins.via_clear``).  With one
    precharge finger the shared end is the precharge's only X: its strap joins the li1 bar and IN2's contact
    stands right of it.  p1: met1 landings low in the P region, columns down to a met1 bar along the band's
    bottom (``_p1_low``).  n1 and n2 in met1 along the N region."""
    x0, pitch = edge_sd(), mos_pitch(L_MIN)
    c_sp = 2 * (R.nm("licon.1") // 2 + R.nm("li.5")) + R.nm("li.3")
    c_half = R.nm("licon.1") // 2 + R.nm("li.5")
    g_sp = c_half - R.nm("li.5") + R.nm("licon.8") + R.nm("poly.2") + nm(L_MIN) // 2
    brk = 2 * HALF_SD + R.nm("difftap.3")
    li3, w = R.nm("li.3"), R.nm("li.1")
    # CI1 fingers, their contact over the first n1
    sda = _alt_from(nfd, "n1", "VGND")
    ga = pl.tstrip("n", x0, ["CI1"] * nfd, sda, p["w_pd"])
    pl.track_pad("CI1", near(x0, 0, ga.geom.gate_x[0]), pin=True)
    # IN1's contact at the core's left; the core's X li1 and p1 landings keep clear of it
    c1 = ga.geom.gate_x[-1] + g_sp
    c1 = next(x for x in range(-(-c1 // 5) * 5, c1 + 2 * pitch, 5) if pin_reach(x, pl.width))
    clear = c1 + c_half + li3 + R.nm("licon.1") // 2 + R.nm("li.5o")   # a strap centre right of IN1's contact
    sdn = sd_end(nfd, "X", "n1") + sd_start(nfd, "X", "n2")[1:]
    sdp = sd_end(nfp, "p1", "VPWR") + sd_start(nfp, "p1", "X")[1:]
    kn = next(k for k, n in enumerate(sdn) if n == "X")
    core = pl.fit_tstrip("n", max(ga.geom.sd_x[-1] + brk, clear - kn * pitch, c1 - pitch // 2),
                         ["IN1"] * nfd + ["IN2"] * nfd, sdn, p["w_pd"])
    kp = next(k for k, n in enumerate(sdp) if n != "VPWR")
    pre = pl.fit_tstrip("p", max(c1 - pitch // 2, clear + R.nm("li.5") - kp * pitch),
                        ["IN1"] * nfp + ["IN2"] * nfp, sdp, p["w_pre"])
    # X: N straps up, P straps down to a li1 bar along the band's bottom (a precharge ending on X shares it
    # with the keeper instead, landed on the P-region track)
    shared = sdp[-1] == "X"
    # the core's X on a P strap (landed on the P-region track below); where the precharge's only X is the end
    # it shares with the keeper, that strap joins the core's X in band li1 instead (IN2's contact right of it)
    kx = [k for k, n in enumerate(sdp) if n == "X" and not (shared and k == len(sdp) - 1)]
    bar = (H.band_bottom, H.band_bottom + w)
    xs = []
    for s, up in ((core, True), (pre, False)):
        for k, n in enumerate(s.sd):
            if n == "X" and not (shared and kx and s is pre and k == len(sdp) - 1):
                b = s.geom.straps[k]
                pl.li("X", b.left, b.top - 5 if up else bar[0], b.right, bar[1] if up else b.bottom + 5)
                xs.append(b)
    pl.li("X", min(b.left for b in xs), bar[0], max(b.right for b in xs), bar[1])
    # p1: landings low in the P region, met1 columns down to a bar along the band's bottom
    _p1_low(pl, pre)
    first = min(core.geom.gate_x[0], pre.geom.gate_x[0])
    pl.track_pad("IN1", near(c1, c1, first), pin=True)
    # X's met1 landing on a P strap of the core's X (on the P-region track, under the top bar)
    lands = [pl.li_m1("X", pre.geom.sd_x[k], _p_landing_y())["met1"] for k in kx[:1]]
    # IN2's contact right of the core (under the precharge's X end when the keeper shares it), then the CI2
    # fingers: under the keeper with their contact beside them (shared X), or before the keeper with their
    # contact in the P gap
    c2 = max([core.geom.gate_x[-1] + g_sp] + ([] if shared else [pre.geom.gate_x[-1] + g_sp]) +
             [b.right + c_sp - c_half for b in _band_li(pl)])
    c2 = next(x for x in range(-(-c2 // 5) * 5, c2 + 2 * pitch, 5) if pin_reach(x, pl.width))
    last = max(core.geom.gate_x[-1], pre.geom.gate_x[-1])
    pl.track_pad("IN2", near(c2, c2, c2 + 4 * pitch), pin=True)
    if shared:
        lands.append(pl.li_m1("X", pre.geom.sd_x[-1], _p_landing_y())["met1"])
        gbl = []

        def under(pl: Plan, cz: int):
            sdu = sd_end(nfd, "VGND", "n2")
            gu = pl.fit_tstrip("n", max(core.geom.sd_x[-1] + brk, cz - pitch // 2), ["CI2"] * nfd, sdu, p["w_pd"])
            gx = gu.geom.gate_x
            pl.track_pad("CI2", near(gx[-1], gx[0] - pitch, gx[-1] + 10 * pitch), pin=True)
            gbl.append(gu)
            return gu

        t = nblock_tail(pl, p, pre, under)
        gb = gbl[0]
    else:
        sdb = sd_start(nfd, "n2", "VGND")
        c3 = max([last + g_sp] + [b.right + c_sp - c_half for b in _band_li(pl)])
        c3 = next(x for x in range(-(-c3 // 5) * 5, c3 + 2 * pitch, 5) if pin_reach(x, pl.width))
        gb = pl.fit_tstrip("n", max(core.geom.sd_x[-1] + brk, c3), ["CI2"] * nfd, sdb, p["w_pd"])
        pl.track_pad("CI2", near(c3, c3, gb.geom.gate_x[0]), pin=True)
        t = nblock_tail(pl, p, pre, None, x_min=pre.geom.sd_x[-1], z_in_band=True)
    lx = t["x_col"]
    if t["keeper_land"] is not None:
        lands.append(t["keeper_land"])
    if lands:
        top = p_tracks()["top"]
        pl.m1("X", min(m.left for m in lands), top[0], lx.right, top[1])
        for m in lands:
            pl.m1("X", m.left, m.bottom, m.right, top[1])
    for net, strips in (("n1", (ga, core)), ("n2", (core, gb))):
        n_join(pl, net, [s.geom.sd_x[k] for s in strips for k, n in enumerate(s.sd) if n == net])
    for pin in ("CI1", "IN1", "IN2", "CI2", "Z"):
        pl.pin(pin)


@family("qmux_d3lci", params=NBlock, function="Z = (CI1&IN1) | (CI2&IN2)", kit=QMUX_KIT, synthesis=False,
        swap=("CI1", "IN2"), protocol=Protocol("N", {"CI1": 0, "CI2": 0}, {"CI1": 0, "CI2": 0}, charge_share=[
            {"CI1": 1, "CI2": 1}, {}, {"CI2": 1}, {"CI2": 1, "IN1": 1}]))
@n_devices
def qmux_d3lci(name: str, p) -> tuple:
    """Compact kit (two poly tracks): IN1 | CI1 | core | CI2 | keeper over IN2 | inverter (``_ci_plan``)."""
    nfd, nfp = _nf(p, "nf_pd"), _nf(p, "nf_pre")
    _nf(p, "nf_invn"), _nf(p, "nf_invp")
    if nfd == nfp:
        try:
            return two_pass(name, lambda pl: _ci_plan(pl, p, nfd, nfp, aligned=True))
        except EtchError:
            pass    # e.g. a pin the router cannot reach (pins.via_clear): the contacts at the core's sides
    return two_pass(name, lambda pl: _ci_plan(pl, p, nfd, nfp, aligned=False))


def _x_riser(pl: Plan, s, k: int, side: str) -> db.Box:
    """A li1 column li.1 wide from N strap k of strip s (at its ``side`` edge, or the other if that does not
    fit) up to a met1 landing on the P-region track (``fam_misc._p_landing_y``), where no P strap is near."""
    b, w, ym = s.geom.straps[k], R.nm("li.1"), _p_landing_y()
    half = R.nm("ct.1") // 2 + R.nm("ct.4")
    for xl in ([b.right - w, b.left] if side == "right" else [b.left, b.right - w]):
        col = db.Box(xl, b.top - 5, xl + w, ym)
        land = db.Box(xl + w // 2 - half, ym - 300, xl + w // 2 + half, ym + 300)
        if pl.fits([("li1", "X", col), ("li1", "X", land)]):
            pl.li("X", col.left, col.bottom, col.right, col.top)
            return pl.li_m1("X", xl + w // 2, ym)["met1"]
    raise EtchError(f"{pl.name}: no li1 column from the X strap at x={s.geom.sd_x[k]} to the P region")


def _ci_plan(pl: Plan, p, nfd: int, nfp: int, aligned: bool) -> None:
    """es_qmux_d3lci on the compact kit, left to right::

        P           (free)        [p1 -CI1- V .. p1 -CI2- X .. p1/X]   (free)   keeper    INVP
        N  [n1 -IN1- X -IN1- n1]  [V -CI1- n1 .. V -CI2- n2 .. V]   [n2 -IN2- X -IN2- n2] (Z) INVN
           ^IN1                         ^CI1        ^CI2        ^IN2                            ^X

    The IN1 fingers from the left edge with their contact over the first n1; the pull-down core (CI1 fingers
    then CI2 fingers on V) under the precharge stack (CI1 fingers then CI2 fingers on p1); the IN2 fingers after
    it, their contact in the P gap before the keeper (``nblock_tail``: keeper on its own diffusion, its Z
    contact right of the IN2 fingers joined to the Z drains in band li1, the inverter, X's contact; a precharge
    ending on X shares it with the keeper).  ``aligned`` (as many precharge as pull-down fingers): the two
    strips stand column on column and each CI contact sits in line over its fingers' inner node (N n1 or n2 under
    P V or X); ``qmux_d3lci`` falls back to the other plan where that fails (at nf 2 the CI2 pin has met1 on
    every side, ``pins.via_clear``).  Otherwise each CI net's contact stands at the core's side (CI1 left, CI2
    right), its N and P gates reaching it along the two tracks.  X straps of the IN fingers rise in li1 columns to the
    P-region met1 track, the precharge's and keeper's X straps land on it, a bar along the top track joins them
    to the tail's X column.  p1: li1 across the band (side contacts) or met1 landings low in the P region joined
    along the band's bottom (in-line contacts).  n1 and n2 in met1 along the N region (disjoint spans)."""
    x0, pitch = edge_sd(), mos_pitch(L_MIN)
    c_sp = 2 * (R.nm("licon.1") // 2 + R.nm("li.5")) + R.nm("li.3")      # contact-contact (li1)
    g_sp = R.nm("licon.1") // 2 + R.nm("licon.8") + R.nm("poly.2") + nm(L_MIN) // 2   # contact-gate (poly)
    brk = 2 * HALF_SD + R.nm("difftap.3")                                # S/D to S/D across a break
    ym = _p_landing_y()
    # IN1 fingers, their contact over the first n1, X straps up to the P track
    sda = _alt_from(nfd, "n1", "X")
    ga = pl.tstrip("n", x0, ["IN1"] * nfd, sda, p["w_pd"])
    pl.track_pad("IN1", near(x0, 0, ga.geom.gate_x[0]), pin=True)
    lands = [_x_riser(pl, ga, k, "left") for k, n in enumerate(sda) if n == "X"]
    # the core: N pull-down (CI1 then CI2 on V) and the P precharge stack (CI1 then CI2 on p1)
    sdn = sd_end(nfd, "VGND", "n1") + sd_start(nfd, "VGND", "n2")[1:]
    sdp = sd_end(nfp, "p1", "VPWR") + sd_start(nfp, "p1", "X")[1:]
    gates_n, gates_p = ["CI1"] * nfd + ["CI2"] * nfd, ["CI1"] * nfp + ["CI2"] * nfp
    if aligned:
        # each CI net's contact over the inner node nearest the middle of its fingers (S/D k at k pitches), the
        # strips placed so that those columns hold li1 grid points for the pins
        cols = []
        for net, node, lo, hi in (("CI1", "n1", 0, nfd), ("CI2", "n2", nfd, 2 * nfd)):
            ks = [k for k in range(lo, hi + 1) if sdn[k] == node]
            cols.append((net, min(ks, key=lambda k: abs(2 * k - lo - hi))))
        xn = ga.geom.sd_x[-1] + brk
        gx = li_grid_x(pl.width)
        xn = next(x for x in range(xn, xn + 2 * pitch, 5) if all(x + k * pitch in gx for _, k in cols))
        core = pl.fit_tstrip("n", xn, gates_n, sdn, p["w_pd"])
        pre = pl.tstrip("p", core.geom.sd_x[0], gates_p, sdp, p["w_pre"])
        _p1_low(pl, pre)
        for net, k in cols:
            pl.track_pad(net, [core.geom.sd_x[k]], pin=True)
    else:
        c1 = max([ga.geom.gate_x[-1] + g_sp] + [b.right + c_sp - R.nm("licon.1") // 2 - R.nm("li.5")
                                                for b in _band_li(pl)])
        c1 = next(x for x in range(-(-c1 // 5) * 5, c1 + 2 * pitch, 5) if pin_reach(x, pl.width))
        core = pl.fit_tstrip("n", max(ga.geom.sd_x[-1] + brk, c1 - pitch // 2), gates_n, sdn, p["w_pd"])
        kp1 = sdp.index("p1")                  # p1's li1 column keeps li.3 from C1's contact
        xp = max(c1 - pitch // 2, c1 + c_sp - kp1 * pitch)
        pre = pl.fit_tstrip("p", xp, gates_p, sdp, p["w_pre"])
        p1 = [k for k, n in enumerate(sdp) if n == "p1"]
        if len(p1) > 1:
            for k in p1:
                pl.to_band("p1", pre, k)
            _band_bar(pl, "p1", [pre.geom.sd_x[k] for k in p1])
        first = min(core.geom.gate_x[0], pre.geom.gate_x[0])
        pl.track_pad("CI1", near(c1, c1, first + pitch), pin=True)
        last = max(core.geom.gate_x[-1], pre.geom.gate_x[-1])
        pl.track_pad("CI2", near(last, last - pitch, last + 10 * pitch), pin=True)
    lands += [pl.li_m1("X", pre.geom.sd_x[k], ym)["met1"] for k, n in enumerate(sdp) if n == "X"]
    # the IN2 fingers after the core, their contact on their left (in the P gap before the keeper)
    sdb = sd_start(nfd, "n2", "X")
    c2 = max(core.geom.gate_x[-1], pre.geom.gate_x[-1]) + g_sp
    c2 = max([c2] + [b.right + c_sp - R.nm("licon.1") // 2 - R.nm("li.5") for b in _band_li(pl)])
    c2 = next(x for x in range(-(-c2 // 5) * 5, c2 + 2 * pitch, 5) if pin_reach(x, pl.width))
    gb = pl.fit_tstrip("n", max(core.geom.sd_x[-1] + brk, c2), ["IN2"] * nfd, sdb, p["w_pd"])
    lands += [_x_riser(pl, gb, k, "right") for k, n in enumerate(sdb) if n == "X"]
    pl.track_pad("IN2", near(c2, c2, gb.geom.gate_x[0]), pin=True)
    t = nblock_tail(pl, p, pre, None, x_min=pre.geom.sd_x[-1], z_in_band=True)
    if t["keeper_land"] is not None:
        lands.append(t["keeper_land"])
    top = p_tracks()["top"]
    pl.m1("X", min(m.left for m in lands), top[0], t["x_col"].right, top[1])
    for m in lands:
        pl.m1("X", m.left, m.bottom, m.right, top[1])
    _close_li(pl, "X")
    for net, strips in (("n1", (ga, core)), ("n2", (core, gb))):
        n_join(pl, net, [s.geom.sd_x[k] for s in strips for k, n in enumerate(s.sd) if n == net])
    for pin in ("IN1", "CI1", "CI2", "IN2", "Z"):
        pl.pin(pin)


def _close_li(pl: Plan, net: str) -> None:
    """Close up the gaps narrower than li.3 between facing li1 shapes of ``net`` (a notch otherwise)."""
    sp = R.nm("li.3")
    boxes = [b for n, b in pl.shapes["li1"] if n == net]
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            x1, x2 = max(a.left, b.left), min(a.right, b.right)
            y1, y2 = max(a.bottom, b.bottom), min(a.top, b.top)
            if y2 > y1 and 0 < x1 - x2 < sp:
                pl.li(net, x2, y1, x1, y2)
            elif x2 > x1 and 0 < y1 - y2 < sp:
                pl.li(net, x1, y2, x2, y1)


def _band_li(pl: Plan) -> list:
    """li1 of inner nets drawn so far in the middle band or within li.3 of it."""
    return [b for net, b in pl.shapes["li1"] if net not in ("VGND", "VPWR") and b.top > H.band_bottom
            and b.bottom < H.band_top + R.nm("li.3")]


def _p1_low(pl: Plan, pre) -> None:
    """p1's P straps joined (d3lci's in-line contacts, d3lin's X over the top track): a met1 landing low in the
    P region on each (``p_tracks()['low']``, clear of the X bar above), a met1 column from each down into the band
    and a met1 bar along the band's bottom (below the pins of the contacts it passes)."""
    ks = [k for k, n in enumerate(pre.sd) if n == "p1"]
    if len(ks) < 2:
        return
    w = R.nm("m1.1")
    y1 = H.band_bottom
    lows = [pl.li_m1("p1", pre.geom.sd_x[k], p_tracks()["low"])["met1"] for k in ks]
    for m in lows:
        xc = m.center().x
        pl.m1("p1", xc - w // 2, y1, xc - w // 2 + w, m.bottom + 5)
    pl.m1("p1", lows[0].center().x - w // 2, y1, lows[-1].center().x - w // 2 + w, y1 + w)

