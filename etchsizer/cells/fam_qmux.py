"""2:1 AND-OR dynamic gates (Z = CI1&IN1 | CI2&IN2): D3L precharged by IN, D3L precharged by CI, and domino.

All three are drawn on the compact kit (``Plan.tstrip``, side-extended gate contacts on two poly tracks in the
middle band, ``fam_misc.nblock_tail`` for the keeper, its Z contact and the output inverter); each generator's
docstring (``_in_plan``, ``_ci_plan``, ``qmux_dom``) gives its rows.  Plans (left to right; | = a contact column):
  qmux_d3lin: CI1 | B1 | IN1 | A1A2 under PRE | IN2 | B2 under keeper | CI2 | INV | X
  qmux_d3lci: IN1 | A1 | B1B2 under PRE, CI1 and CI2 in line | IN2 | A2 | keeper | INV | X
  qmux_dom:   [IN1 fingers] | [CI1 fingers, foot, CI2 fingers] under PRE (over CK's contact) | [IN2 fingers]
              under the keeper | X | INV
"""
from __future__ import annotations

import klayout.db as db

from ..errors import EtchError
from ..tech.pcells import mos_pitch
from ..tech.rules import RULES as R, nm
from ..tech.template import H, SITE, li_grid_x, li_grid_y
from .fam_misc import _alt_from, _band_bar, _p_landing_y, n_join, nblock_tail, p_tracks
from .pins import router_stub, router_via_pads, via_clear
from .plan import L_MIN, Plan, edge_sd, n_devices, near, pin_reach, sd_x, two_pass
from .registry import Kit, Protocol, family
from .params import Domino, NBlock

QMUX_KIT = Kit("a22o_1", {"CI1": "A1", "IN1": "A2", "CI2": "B1", "IN2": "B2", "Z": "X"})

GATE_L = nm(R.device("sky130_fd_pr__nfet_01v8")["l_min"])   # the logic devices' gate length

# --- fixed heights derived from the rules ------------------------------------------------------
CUT, CUT_SP = R.nm("ct.1"), R.nm("ct.2")
STACK = 2 * CUT + CUT_SP                               # two mcons stacked
M1_END = R.nm("m1.5")
M1_W = R.nm("m1.1")
# landing (Plan.li_m1) y0 = bottom of the lower mcon; li1 = y0 - ct.4 .. y0 + STACK + ct.4
Y0_N = H.rail_m1 + R.nm("m1.2") + M1_END               # N landing: met1 keeps m1.2 from the VGND rail
YC_N = Y0_N + STACK // 2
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


@family("qmux_dom", params=Domino, function="Z = (CK&CI1&IN1) | (CK&CI2&IN2)", kit=QMUX_KIT, synthesis=False,
        clock=("CK",), protocol=Protocol("N", {"CK": 0}, {"CK": 0}, charge_share=[
            {"CK": 1, "CI1": 1, "CI2": 1}, {}, {"CK": 1}, {"CK": 1, "IN1": 1, "IN2": 1}]))
@n_devices
def qmux_dom(name: str, p) -> tuple:
    """Z = CK & (CI1&IN1 | CI2&IN2) in the compact kit with two poly tracks (``Plan.tstrip``, ``Plan.track_pad``):

        P                  [VPWR -CK- X]                 = hvt keeper [X -Z- VPWR] =  [VPWR -X- Z ..]
        N  [X -IN1- n1 ..] [.. n1 -CI1- f -CK- VGND -CK- f -CI2- n2 ..] [n2 -IN2- X ..]   .. -X- Z ..

    N strips: the IN1 fingers with X and n1 alternating; the CI1 fingers ending on f, the foot (w_foot) sharing that
    f (``fit_tstrip(after=...)``: one diffusion) and, after an even foot, the CI2 fingers sharing its last f (after
    an odd foot, which ends on VGND, they stand apart: one more diffusion break); the IN2 fingers with n2 and X
    alternating from n2, so that the IN2 contact stands over its first n2 and the keeper's gate (``nblock_tail``, which
    keeps it clear of that contact) may begin over the IN2 strip, its X risers left of the keeper's Z contact.  Each
    gate contact stands over an S/D of its group that stays in the N region (n1, VGND, n2), or beside a lone finger;
    the precharge above the CK contact.  n1 and n2 in met1 through the N region (``n_join``).
    f: the straps outside n1's and n2's spans land in the N region, a met1 bar along their bottom; a strap inside
    either span rises by li1 into a met1 landing in the band between two pins, joined over the band pins
    (``_f_over``): a met1 bar low in the P region, above the router's via stack on a band pin, and one met1 column
    down between two pins to a jog on an N landing of f; where a P-region X landing stands over that bar's span
    (the middle X strap of three precharge fingers), each band landing gets its own bar and column.
    X: the N straps rise by li1 columns to the P-region met1 track; the precharge's X straps: with an even finger
    count its first by li1 along the P region to the nearest IN1 X column on its left (where that fits; else a
    landing), with three fingers the middle one (between two VPWR straps) landed on the P-region track, the last,
    shared with the keeper (``fam_misc.nblock_tail``: keeper, its contact, inverter, from over the IN2 strip), by li1
    along the bridged diffusion to the keeper's X strap where that is contacted (else a landing); the landings' met1
    up to a bar along the top track.  The tail's X contact under the keeper's hvtp gap (``x_left``), joined by a met1
    bar under Z's met1 to the nearest X landing left of the Z contact (where it does not fit: right of the inverter
    with a met1 column to the top track).
    Where none of that fits (e.g. three precharge fingers with two or more pull-down fingers: the middle X landing
    leaves no column between the pins for f), the plan is tried again with the foot apart from the CI1 fingers,
    the CI2 fingers apart from the foot, or both (a diffusion break and 0.24 um more room, up to four times), which moves the
    CK contact and the precharge away from the CI1 or CI2 contact.
    """
    nfd, nfp, nff = _nf(p, "nf_pd"), _nf(p, "nf_pre"), _nf(p, "nf_foot")
    _nf(p, "nf_invn"), _nf(p, "nf_invp")
    pitch = mos_pitch(GATE_L / 1000)

    def draw(pl: Plan, x_left: bool, spread: tuple = (0, 0)) -> None:
        w, ym = R.nm("li.1"), _p_landing_y()
        s1 = pl.tstrip("n", edge_sd(), ["IN1"] * nfd, _alt_from(nfd, "X", "n1"), p["w_pd"])
        # the middle: the CI1 fingers ending on f, the foot (w_foot) sharing that f; after an even foot (ending on f)
        # the CI2 fingers share its last f, after an odd one (ending on VGND) they stand apart
        gap = 2 * HALF_SD + R.nm("difftap.3")
        sa = pl.fit_tstrip("n", s1.geom.sd_x[-1] + gap, ["CI1"] * nfd, sd_end(nfd, "f", "n1"), p["w_pd"])
        if spread[0]:
            sf = pl.fit_tstrip("n", sa.geom.sd_x[-1] + gap + spread[0], ["CK"] * nff, _alt_from(nff, "f", "VGND"),
                               p["w_foot"])
        else:
            sf = pl.fit_tstrip("n", sa.geom.sd_x[-1], ["CK"] * nff, _alt_from(nff, "f", "VGND"), p["w_foot"], after=sa)
        sdc, gc = sd_start(nfd, "f", "n2"), ["CI2"] * nfd
        if spread[1]:
            sc = pl.fit_tstrip("n", sf.geom.sd_x[-1] + gap + spread[1], gc, sdc, p["w_pd"])
        elif sf.sd[-1] == "f":
            sc = pl.fit_tstrip("n", sf.geom.sd_x[-1], gc, sdc, p["w_pd"], after=sf)
        else:
            sc = pl.fit_tstrip("n", sf.geom.sd_x[-1] + gap, gc, sdc, p["w_pd"])
        mid = [sa, sf, sc]
        # the IN2 strip (n2 first) where its contact over the first n2 holds a pin (``pin_reach``), else at its first
        # place
        sd3 = _alt_from(nfd, "n2", "X")
        x3 = mid[-1].geom.sd_x[-1] + gap
        for dx in range(0, SITE, 5):
            g = pl.tstrip_dry("n", x3 + dx, ["IN2"] * nfd, sd3, p["w_pd"])["geom"]
            if pin_reach(g.sd_x[0], pl.width):
                x3 += dx
                break
        s3 = pl.fit_tstrip("n", x3, ["IN2"] * nfd, sd3, p["w_pd"])
        # the precharge over the middle VGND of the foot, its last S/D X
        kv = [k for k, n in enumerate(sf.sd) if n == "VGND"]
        xck = sf.geom.sd_x[kv[len(kv) // 2]]
        psd = ["X" if (nfp - k) % 2 == 0 else "VPWR" for k in range(nfp + 1)]
        pre = pl.tstrip("p", xck - nfp * pitch // 2, ["CK"] * nfp, psd, p["w_pre"])

        def over(s, net: str, gate: str) -> list[int]:
            """x of the S/D of ``net`` in s next to gates of ``gate`` only (middle first), then nearby x."""
            ks = [k for k in range(len(s.sd)) if s.sd[k] == net and s.gates[max(k - 1, 0)] == gate == s.gates[min(k, len(s.gates) - 1)]]
            gx = [x for x, g in zip(s.geom.gate_x, s.gates) if g == gate]
            mid = (gx[0] + gx[-1]) // 2
            xs = sorted((s.geom.sd_x[k] for k in ks), key=lambda x: abs(x - mid))
            return xs + near(mid, gx[0] - 2 * pitch, gx[-1] + 2 * pitch)

        # X's N straps: li1 columns up to the P-region track (drawn before the contacts, which keep clear of them)
        lands, cols = [], []
        for s in (s1, s3):
            for k, net in enumerate(s.sd):
                if net != "X":
                    continue
                b = s.geom.straps[k]
                inner = [x for x, n in zip(s.geom.sd_x, s.sd) if n != "X"]
                far = min(inner, key=lambda v: abs(v - b.center().x))         # the contact's side: keep away
                for x in sorted(range(b.left, b.right - w + 1, 5), key=lambda v: -abs(v + w // 2 - far)):
                    col = db.Box(x, b.top - 5, x + w, ym)
                    if pl.fits([("li1", "X", col)]):
                        break
                else:
                    raise EtchError(f"{name}: no li1 column for X at x = {s.geom.sd_x[k]}")
                cols.append(pl.li("X", col.left, col.bottom, col.right, col.top))
                lm = pl.li_m1("X", col.center().x, ym)
                lands.append(lm["met1"])
                cols.append(lm["li"])
        # the precharge's X straps on the P-region track, but its last (shared with the keeper): li1 along the
        # bridged diffusion to the keeper's X strap where that is contacted (after the tail)
        # (its first, with an even finger count: li1 along the P region to the nearest X column on its left where
        # that fits, so that no met1 stands over the band pins)
        hw = R.nm("li.1") // 2
        for k, net in enumerate(psd[:-1]):
            if net == "X":
                b = pre.geom.straps[k]
                left = [c for c in cols if c.right < b.left and c.bottom <= ym - hw and ym + hw <= c.top]
                bar = db.Box(max(c.right for c in left) - 5, ym - hw, b.left + 5, ym + hw) if k == 0 and left \
                    else None
                if bar is not None and pl.fits([("li1", "X", bar)]):
                    pl.li("X", bar.left, bar.bottom, bar.right, bar.top)
                else:
                    lands.append(pl.li_m1("X", pre.geom.sd_x[k], ym)["met1"])
        # f: a strap inside the span of n1's or n2's N-region met1 (``n_join``) rises into a band landing, joined to
        # the others over the band pins after the tail (``_f_over``); the others land in the N region, a met1 bar
        # along their bottom between n1's and n2's
        nx = {net: [s.geom.sd_x[k] for s in (s1, *mid, s3) for k, n in enumerate(s.sd) if n == net]
              for net in ("n1", "n2")}
        f_in, f_out, seen = [], [], set()
        for s in mid:
            for k, net in enumerate(s.sd):
                b, x = s.geom.straps[k], s.geom.sd_x[k]
                if net != "f" or b is None or x in seen:
                    continue
                seen.add(x)
                if any(len(v) > 1 and min(v) < x < max(v) for v in nx.values()):
                    pl.li("f", b.left, b.top - 5, b.right, H.band_top)
                    f_in.append(pl.li_m1("f", b.center().x, (H.band_bottom + H.band_top) // 2)["met1"])
                else:
                    f_out.append(pl.li_m1("f", b.center().x, YC_N)["met1"])
        if len(f_out) > 1:
            pl.m1("f", f_out[0].left, f_out[0].bottom, f_out[-1].right, f_out[0].bottom + M1_W)
        # the gate contacts
        for net, s, inner in (("IN1", s1, "n1"), ("CI1", sa, "n1"), ("CK", sf, "VGND"), ("CI2", sc, "n2"),
                              ("IN2", s3, "n2")):
            pl.track_pad(net, over(s, inner, net), pin=True)
        for net, v in nx.items():
            n_join(pl, net, v)
        t = nblock_tail(pl, p, pre, x_left=x_left)
        a, b = pre.geom.straps[-1], t["keeper"].geom.straps[0]
        if b is None or a.right >= b.left:
            lands.append(pl.li_m1("X", pre.geom.sd_x[-1], ym)["met1"])
        elif not pl.fits([("li1", "X", db.Box(a.right - 5, max(a.bottom, b.bottom), b.left + 5, min(a.top, b.top)))]):
            raise EtchError(f"{name}: no li1 from the precharge's X to the keeper's")
        else:
            pl.li("X", a.right - 5, max(a.bottom, b.bottom), b.left + 5, min(a.top, b.top))
        # an X column that ends up beside an X strap of the tail (the keeper's drain) closer than li.3: fill the gap
        for c in cols:
            for net, b in list(pl.shapes["li1"]):
                gx = max(b.left - c.right, c.left - b.right)
                y1, y2 = max(b.bottom, c.bottom), min(b.top, c.top)
                if net == "X" and 0 < gx < R.nm("li.3") and y2 > y1:
                    pl.li("X", min(c.right, b.right), y1, max(c.left, b.left), y2)
        top = p_tracks()["top"]
        for m in lands:
            pl.m1("X", m.left, m.bottom, m.right, top[1])
        if t["x_col"] is None:
            # the tail's X contact under the keeper's hvtp gap: a met1 bar at its landing's middle, under Z's met1,
            # to the nearest X landing left of the keeper's Z contact
            lx, hw = t["x_land"], M1_W // 2
            m = max((m for m in lands if m.right < t["c_z"]), key=lambda b: b.right)
            yc = lx.center().y
            pl.m1("X", m.left, yc - hw, lx.right, yc + hw)
            pl.m1("X", m.left, yc - hw, m.right, m.bottom)
        right = t["x_col"].right if t["x_col"] is not None else max(m.right for m in lands)
        pl.m1("X", min(m.left for m in lands), top[0], right, top[1])
        if f_in:
            _f_over(pl, f_in, f_out, ("IN1", "CI1", "CK", "CI2", "IN2"))
        for pin in ("IN1", "CI1", "CK", "CI2", "IN2", "Z"):
            pl.pin(pin)

    # the X contact under the keeper's hvtp gap where it fits, else right of the inverter; then the same with the
    # foot and the CI2 fingers spread apart (``spread``: nm more than a diffusion break before the foot, before CI2)
    err = None
    for spread in [(0, 0)] + [(a * SITE // 2, b * SITE // 2) for n in range(1, 5) for a, b in ((n, 0), (0, n), (n, n))]:
        for x_left in (True, False):
            try:
                return two_pass(name, lambda pl: draw(pl, x_left, spread))
            except EtchError as e:
                err = err or e
    raise err



def _pins_reachable(pl: Plan, nets, extra: list) -> bool:
    """Does each of ``nets`` keep a li1 grid point inside its li1 where the router's via stack clears the cell's
    met1 with ``extra`` (``pins.via_clear``; ``add_pin`` looks there first)?"""
    met1 = pl.shapes["met1"] + [(n, b) for _, n, b in extra]
    land = R.nm("ct.1") // 2 + R.nm("ct.4")
    gx, gy = li_grid_x(pl.width), li_grid_y()
    for net in nets:
        if not any(b.left <= x - land and x + land <= b.right and b.bottom <= y - land and y + land <= b.top
                   and via_clear(met1, x, y, land)
                   for n, b in pl.shapes["li1"] if n == net for y in gy for x in gx):
            return False
    return True


def _f_over(pl: Plan, f_in: list, f_out: list, nets) -> None:
    """Join f's band landings (``f_in``) to its N landings (``f_out``, joined along the N region) over the band
    pins: a met1 bar in the P region's bottom, a column from each band landing up to it, and one column down
    from it between two pins to a jog on the nearest N landing's top.  The bar stands where it leaves the band
    pins below it the router's met1 stub upwards (``pins.router_stub`` from the highest band grid row, met1
    spacing), else just clear of the router's via stack there (``router_via_pads``).  The column's x: the first
    that keeps every spacing and every pin of ``nets`` reachable.  Where no bar over all the band landings fits
    (a P-region X landing of three precharge fingers stands over its span), each band landing gets its own bar
    and column, searched from the landing outwards."""
    w = M1_W
    sp = nm(R.minimum("m1.2"))
    ys = [y for y in li_grid_y() if H.band_bottom < y < H.band_top]
    ybs = [max(ys) + router_stub()[0] + sp,
           max(ys) + min(min(ay for _, ay in router_via_pads()), min(ax for ax, _ in router_via_pads())) + sp]
    ybs = [-(-y // 5) * 5 for y in ybs]

    def cross(lands: list, xs) -> bool:
        return any(cross_at(lands, xs, yb) for yb in ybs)

    def cross_at(lands: list, xs, yb: int) -> bool:
        ups = [("met1", "f", db.Box(m.left, m.bottom, m.right, yb + w)) for m in lands]
        lo, hi = min(m.left for m in lands), max(m.right for m in lands)
        for x in xs:
            o = min(f_out, key=lambda m: abs(m.center().x - x - w // 2))
            jog = db.Box(min(x, o.left), o.top - w, max(x + w, o.right), o.top)
            col = db.Box(x, jog.bottom, x + w, yb + w)
            bar = db.Box(min(lo, x), yb, max(hi, x + w), yb + w)
            sh = ups + [("met1", "f", b) for b in (jog, col, bar)]
            if pl.fits(sh) and _pins_reachable(pl, nets, sh):
                for _, _, b in sh:
                    pl.m1("f", b.left, b.bottom, b.right, b.top)
                return True
        return False

    lo, hi = min(m.left for m in f_in), max(m.right for m in f_in)
    if cross(f_in, range(lo, hi - w + 1, 5)):
        return
    reach = 4 * mos_pitch(GATE_L / 1000)
    for m in f_in:
        if not cross([m], sorted(range(m.left - reach, m.right + reach - w + 1, 5), key=lambda x: abs(x - m.left))):
            raise EtchError(f"{pl.name}: no met1 from f's band landings to its N landings that leaves the band pins "
                            "reachable")
