"""2:1 AND-OR dynamic gates (Z = CI1&IN1 | CI2&IN2): D3L precharged by IN, D3L precharged by CI, and domino.

The two D3L forms are drawn on the compact kit (``Plan.tstrip``, side-extended contacts on two poly
tracks, ``fam_misc.nblock_tail``): see ``_ci_plan`` and ``_in_plan`` for their rows.  The domino form is
drawn on one linear plan (``QPlan``): gate-contact pads in free columns, device strips between
them, and every gate net reaching its pad by a poly bar in the middle band:
  * N gates are extended up to a *low* bar (the bottom of the pad band), P gates down to a *high* bar
    (its top), so that an N-only gate net may pass under P gates of other nets and vice versa;
    a pad is the only place where the two levels meet.
  * A strip may hold two gate groups: the left group belongs to the pad on its left, the right
    group to the pad on its right.  Series devices meet in the strip on their shared node (the
    junction), e.g. [CI1 ... | IN1 ...] on n1.
Wiring (all spacing is checked by Plan.check):
  * band li1: a thin bar at the top of the band joins the S/D straps of one net within a segment;
  * N region met1: inner nodes (n1, n2, f) hop over a pad between two strips;
  * P region met1: the precharge stack node p1, and Z from the keeper's gate contact to the inverter;
  * band met1: the dynamic node X runs the whole length (landings on band li1 and on the X contact).

Plans (left to right; | = a contact column):
  qmux_d3lin: CI1 | B1 | IN1 | A1A2 under PRE | IN2 | B2 under keeper | CI2 | INV | X   (compact kit)
  qmux_d3lci: IN1 | A1 | B1B2 under PRE, CI1 and CI2 in line | IN2 | A2 | keeper | INV | X   (compact kit)
  qmux_dom:   IN1 | A1 | CI1 | B1+foot | CK | foot+B2, PRE | CI2 | A2 | IN2 | keeper | X | INV
"""
from __future__ import annotations


import klayout.db as db

from ..errors import EtchError
from ..tech.pcells import mos_pitch
from ..tech.rules import RULES as R, nm
from ..tech.template import H, HEIGHT, SITE, li_grid_x
from .fam_misc import _alt_from, _band_bar, _n_land_y, _p_landing_y, n_join, nblock_tail, p_tracks
from .plan import L_MIN, Plan, edge_sd, near, pin_reach, sd_x, two_pass
from .registry import Kit, Protocol, family
from .params import Domino, NBlock

QMUX_KIT = Kit("a22o_1", {"CI1": "A1", "IN1": "A2", "CI2": "B1", "IN2": "B2", "Z": "X"})

KEEPER = "sky130_fd_pr__pfet_01v8_hvt"
GATE_L = nm(R.device("sky130_fd_pr__nfet_01v8")["l_min"])   # the logic devices' gate length

# --- fixed heights derived from the rules ------------------------------------------------------
POLY_W = R.nm("poly.1a")
LOW = (H.pad_bottom, H.pad_bottom + POLY_W)            # N gate nets' bar
HIGH = (H.pad_top - POLY_W, H.pad_top)                 # P gate nets' bar
N_EXT = LOW[1] - H.ndiff_top
P_EXT = H.pdiff_bottom - HIGH[0]
LI_W = R.nm("li.1")
BAR = (H.band_top - LI_W, H.band_top)                  # band li1 bar (thin, at the top of the band)
CUT, CUT_SP = R.nm("ct.1"), R.nm("ct.2")
STACK = 2 * CUT + CUT_SP                               # two mcons stacked
M1_END = R.nm("m1.5")
M1_W = R.nm("m1.1")
# landing (Plan.li_m1) y0 = bottom of the lower mcon; li1 = y0 - ct.4 .. y0 + STACK + ct.4
Y0_BAND = H.band_bottom + R.nm("ct.4")                 # band landing: li1 exactly fills the band
YC_BAND = Y0_BAND + STACK // 2
Y0_N = H.rail_m1 + R.nm("m1.2") + M1_END               # N landing: met1 keeps m1.2 from the VGND rail
YC_N = Y0_N + STACK // 2
# P landing: as low as keeps m1.2 from a band landing's met1 (so both may share a column)
Y0_P = Y0_BAND + STACK + M1_END + R.nm("m1.2") + M1_END
Y0_P = -(-Y0_P // 5) * 5
YC_P = Y0_P + STACK // 2
if Y0_P + STACK + M1_END > HEIGHT - H.rail_m1 - R.nm("m1.2"):
    raise EtchError("template: no room for a P-region met1 landing between the band and the VPWR rail")
P_WIRE = (YC_P - M1_W // 2, YC_P - M1_W // 2 + M1_W)
N_WIRE = (Y0_N - M1_END, Y0_N - M1_END + M1_W)
X_WIRE = (YC_BAND - M1_W // 2, YC_BAND - M1_W // 2 + M1_W)
HALF_SD = R.nm("licon.1") // 2 + R.nm("licon.5c")      # S/D column centre to diffusion edge
PAD_HALF = R.nm("licon.1") // 2 + R.nm("licon.8")      # pad poly half width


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


def _cols(x_nm: int) -> int:
    """Smallest S/D column at or right of x (nm)."""
    return -(-x_nm // SITE)


class QPlan:
    """A Plan with the linear-plan helpers of this module."""

    def __init__(self, name: str, sites: int):
        self.pl = Plan(name, sites)
        self.name = name
        self.pads: dict[str, int] = {}
        self.ngates: dict[str, list[int]] = {}
        self.pgates: dict[str, list[int]] = {}
        self.n_land: dict[int, str] = {}      # column x -> net of an N landing
        self.p_land: dict[int, str] = {}
        self.b_land: dict[int, str] = {}
        self.stubs: list[int] = []            # X columns joined to the trunk from a P landing

    # devices
    def nstrip(self, col: int, gates: list[str], sd: list[str], w: float):
        s = self.pl.strip("n", sd_x(col), gates, sd, w, ext_top=N_EXT)
        for g, x in zip(gates, s.geom.gate_x):
            self.ngates.setdefault(g, []).append(x)
        return s

    def pstrip(self, col: int, gates: list[str], sd: list[str], w: float):
        s = self.pl.strip("p", sd_x(col), gates, sd, w, ext_bottom=P_EXT)
        for g, x in zip(gates, s.geom.gate_x):
            self.pgates.setdefault(g, []).append(x)
        return s

    def pad(self, net: str, col: int) -> None:
        self.pl.pad(net, sd_x(col))
        self.pads[net] = sd_x(col)

    def bars(self) -> None:
        """Every pad's net: a low bar to its N gates, a high bar to its P gates."""
        half = GATE_L // 2
        for net, xp in self.pads.items():
            for gates, (y1, y2) in ((self.ngates.get(net), LOW), (self.pgates.get(net), HIGH)):
                if gates:
                    xs = gates + [xp]
                    self.pl.poly(net, min(xs) - half, y1, max(xs) + half, y2)

    # wiring
    def band(self, net: str, straps: list[tuple], land: int | None = None) -> None:
        """Join straps [(strip, k)] of net by li1 into the band (a thin bar at its top); optionally a
        band landing at column x ``land`` (the bar is extended to it)."""
        xs = []
        for s, k in straps:
            b = s.geom.straps[k]
            if s.side == "n":
                self.pl.li(net, b.left, b.top - 5, b.right, BAR[1])
            else:
                self.pl.li(net, b.left, BAR[0], b.right, b.bottom + 5)
            xs.append(b.center().x)
        if land is not None:
            xs.append(land)
        if len(xs) > 1:
            hw = LI_W // 2 + 5
            self.pl.li(net, min(xs) - hw, BAR[0], max(xs) + hw, BAR[1])
        if land is not None:
            self.land_band(net, land)

    def land_band(self, net: str, x: int) -> dict:
        self.b_land[x] = net
        return self.pl.li_m1(net, x, YC_BAND)

    def land_n(self, net: str, s, k: int) -> dict:
        x = s.geom.sd_x[k]
        self.n_land[x] = net
        return self.pl.li_m1(net, x, YC_N)

    def land_p(self, net: str, s, k: int, yc: int) -> dict:
        x = s.geom.sd_x[k]
        r = self.pl.li_m1(net, x, yc)
        self.p_land[x] = (net, r["met1"].bottom)
        return r

    def wire(self, net: str, x1: int, x2: int, ys: tuple[int, int]) -> None:
        hw = (2 * R.nm("m1.4") + CUT) // 2
        self.pl.m1(net, min(x1, x2) - hw, ys[0], max(x1, x2) + hw, ys[1])

    def join_n(self, net: str, straps: list[tuple]) -> list[int]:
        xs = []
        for s, k in straps:
            self.land_n(net, s, k)
            xs.append(s.geom.sd_x[k])
        if len(xs) > 1:
            self.wire(net, min(xs), max(xs), N_WIRE)
        return xs

    def join_p(self, net: str, straps: list[tuple], yc: int) -> list[int]:
        xs = []
        for s, k in straps:
            self.land_p(net, s, k, yc)
            xs.append(s.geom.sd_x[k])
        if len(xs) > 1:
            self.wire(net, min(xs), max(xs), (yc - M1_W // 2, yc - M1_W // 2 + M1_W))
        return xs

    def band_spot(self, net: str, cands: list[int]) -> int:
        """A column x among cands where a band landing of net meets no N/P landing of another net."""
        top = Y0_BAND + STACK + M1_END          # the band landing's met1 top
        for x in cands:
            pn, pb = self.p_land.get(x, (net, 0))
            if self.n_land.get(x, net) == net and (pn == net or pb - top >= R.nm("m1.2")):
                return x
        raise EtchError(f"{self.name}: no column for a band landing of {net}: a plan bug, report it")


def nparts(q: QPlan, col: int, parts: list[tuple]) -> tuple[dict, int]:
    """N gate groups [(gates, sd, w)] left to right from S/D column col, consecutive groups meeting
    on their junction S/D; groups of equal width share one strip, others are broken (one free
    column).  Returns ({net: [(strip, k)]}, the column after the last S/D)."""
    groups: list[list] = []
    for gates, sd, w in parts:
        if not gates:
            continue
        if groups and nm(groups[-1][2]) == nm(w):
            if groups[-1][1][-1] != sd[0]:
                raise EtchError(f"{q.name}: groups do not meet on one S/D net: a plan bug, report it")
            groups[-1][0] += gates
            groups[-1][1] += sd[1:]
        else:
            groups.append([list(gates), list(sd), w])
    straps: dict[str, list] = {}
    c = col
    for gates, sd, w in groups:
        st = q.nstrip(c, gates, sd, w)
        for k, net in enumerate(sd):
            straps.setdefault(net, []).append((st, k))
        c += len(sd) + 1
    return straps, c - 1


def _idx(sd: list[str], net: str) -> list[int]:
    return [i for i, n in enumerate(sd) if n == net]


def _strap_mid(s, k: int) -> int:
    b = s.geom.straps[k]
    return (b.bottom + b.top) // 2


# --- keeper and inverter -------------------------------------------------------------------------

def keeper_geometry(p: dict, k0: int) -> dict:
    """Where the keeper (X at S/D column k0, VPWR, gate Z) sits and what it leaves free to its right."""
    xk = sd_x(k0)
    lk = nm(p["l_keep"])
    pk = mos_pitch(p["l_keep"])
    gk = xk + pk // 2
    pad_sp = 2 * PAD_HALF + R.nm("poly.2")
    li_half = R.nm("licon.1") // 2 + R.nm("li.5o")
    dy = H.pstrap_bottom - H.pad_top
    li_sp = R.nm("li.3")
    dx_diag = int((li_sp * li_sp - dy * dy) ** 0.5) + 1 if dy < li_sp else 0
    xp_min = max(gk + pad_sp, gk + lk // 2 + R.nm("poly.2") + PAD_HALF, xk + pk + 2 * li_half + dx_diag)
    hvtp_right = gk + lk // 2 + R.nm("hvtp.3")
    p_min = max(xk + pk + 2 * HALF_SD + R.nm("difftap.3"),
                hvtp_right + R.nm("hvtp.4") + GATE_L // 2 - SITE // 2)
    return {"xk": xk, "gk": gk, "xp_col": _cols(xp_min), "p_col": _cols(p_min)}


def keeper(q: QPlan, p: dict, k0: int) -> dict:
    g = keeper_geometry(p, k0)
    pl = q.pl
    keep = pl.strip("p", g["xk"], ["Z"], ["X", "VPWR"], p["w_keep"], model=KEEPER, l=p["l_keep"],
                    ext_bottom=H.pdiff_bottom - H.pad_top)
    pl.pad("Z", g["gk"])
    # X: a P-region landing on the keeper drain and a met1 stub down to the X trunk (no li1 in the
    # band, so that the contact on its left keeps room for a pin tab)
    m1_half = (2 * R.nm("m1.4") + CUT) // 2
    xl = min(g["xk"], g["gk"] - 2 * m1_half - R.nm("m1.2"))   # keeps m1.2 from the Z landing
    q.p_land[xl] = ("X", Y0_P - M1_END)
    q.pl.li_m1("X", xl, YC_P)
    q.stubs.append(xl)
    g["strip"] = keep
    return g


def inverter(q: QPlan, p: dict, kg: dict, xcol: int, scol: int, n_sd: list[str] | None = None,
             n_gates: list[str] | None = None):
    """The output inverter right of the X contact (column xcol): P and N strips from column scol.
    n_sd/n_gates: the N strip when the inverter's N part is merged with another group."""
    nip, nin = _nf(p, "nf_invp"), _nf(p, "nf_invn")
    psd = sd_start(nip, "Z", "VPWR")
    ip = q.pstrip(scol, ["X"] * nip, psd, p["w_invp"])
    if n_sd is None:
        n_sd, n_gates = sd_start(nin, "Z", "VGND"), ["X"] * nin
    inn = q.nstrip(scol, n_gates, n_sd, p["w_invn"])
    q.pad("X", xcol)
    q.land_band("X", sd_x(xcol))
    # Z: the drains into the band, a bar; Z from the keeper's gate contact through the P region
    zs = [(ip, k) for k in _idx(psd, "Z")] + [(inn, k) for k in _idx(n_sd, "Z")]
    q.band("Z", zs)
    yc = YC_P
    q.land_p("Z", ip, 0, yc)
    gk = kg["gk"]
    li_half = R.nm("licon.1") // 2 + R.nm("li.5o")
    q.pl.li("Z", gk - li_half, H.pad_top - 5, gk + li_half, yc)
    q.pl.li_m1("Z", gk, yc)
    q.wire("Z", gk, ip.geom.sd_x[0], (yc - M1_W // 2, yc - M1_W // 2 + M1_W))
    return ip, inn


def n_start_col(gk: int) -> int:
    """First S/D column right of the keeper's gate contact at gk for an N strip."""
    li_half = R.nm("licon.1") // 2 + R.nm("li.5o")
    dy = H.pad_bottom + R.nm("licon.8a") - R.nm("li.5") - H.nstrap_top   # pad li1 bottom - strap top
    sp = R.nm("li.3")
    dx = int((sp * sp - dy * dy) ** 0.5) + 1 if dy < sp else 0
    x_sd = gk + 2 * li_half + dx
    x_gate = gk + PAD_HALF + R.nm("poly.2") + GATE_L // 2 - SITE // 2
    return _cols(max(x_sd, x_gate))


def tail_under(q: QPlan, p: dict, k0: int, gates: list[str], gsd: list[str], pad_net: str) -> tuple:
    """Keeper at k0, an N-only group (gates, gsd) under/after it with its pad on its right, then the
    inverter and the X contact at the right end.  Returns (group strip, width in sites)."""
    kg = keeper(q, p, k0)
    c = n_start_col(kg["gk"])
    g = q.nstrip(c, gates, gsd, p["w_pd"])
    cp = max(c + len(gsd), kg["xp_col"])
    q.pad(pad_net, cp)
    scol = max(cp + 1, kg["p_col"])
    nip, nin = _nf(p, "nf_invp"), _nf(p, "nf_invn")
    xcol = scol + max(nip, nin) + 1
    inverter(q, p, kg, xcol, scol)
    return g, xcol + 1


def _x_trunk(q: QPlan) -> None:
    xs = [x for x, n in q.b_land.items() if n == "X"] + q.stubs
    q.wire("X", min(xs), max(xs), X_WIRE)
    for x in q.stubs:
        q.pl.m1("X", x - M1_W // 2, X_WIRE[0], x - M1_W // 2 + M1_W, YC_P)


def _checks(p: dict) -> None:
    if p.get("pd_lvt"):
        raise EtchError("pd_lvt=true: lvt pull-down devices are not supported by the template yet: set pd_lvt: false")


def _two_pass(name: str, draw) -> tuple:
    """draw(q, variant) returns the number of sites it needs.  Both tails ("under": the last N-only
    group under the keeper; "after": before the keeper or after the inverter) are measured, drawn at
    their width and finished; the narrower one that passes the plan's checks wins (ties: "under")."""
    best, err = None, None
    for variant in ("under", "after"):
        try:
            sites = draw(QPlan(name, 80), variant)
            q = QPlan(name, sites)
            draw(q, variant)
            out = q.pl.finish()
        except EtchError as e:
            err = e
            continue
        if best is None or sites < best[0]:
            best = (sites, out)
    if best is None:
        raise err
    return best[1]


# --- families --------------------------------------------------------------------------------------

@family("qmux_d3lin", params=NBlock, function="Z = (CI1&IN1) | (CI2&IN2)", kit=QMUX_KIT, synthesis=False,
        protocol=Protocol("N", {"IN1": 0, "IN2": 0}, {"IN1": 0, "IN2": 0}, wave=True, charge_share=[
            {"CI1": 1, "CI2": 1}, {}, {"IN1": 1, "IN2": 1}]))
def qmux_d3lin(name: str, p) -> tuple:
    """Compact kit (two poly tracks): CI1 | IN1 | core | IN2 | CI2 | keeper | inverter (``_in_plan``)."""
    _checks(p)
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
    X: the core's X straps (N, and P but a shared end) reach a li1 bar along the band's bottom with one met1
    landing (two mcons side by side), met1 along the band's bottom to the tail's X contact; a shared end and
    the keeper land on the P-region track.  p1: met1 landings low in the P region joined along that track.
    n1 and n2 in met1 along the N region."""
    x0, pitch = edge_sd(), mos_pitch(L_MIN)
    c_sp = 2 * (R.nm("licon.1") // 2 + R.nm("li.5")) + R.nm("li.3")
    c_half = R.nm("licon.1") // 2 + R.nm("li.5")
    g_sp = c_half - R.nm("li.5") + R.nm("licon.8") + R.nm("poly.2") + nm(L_MIN) // 2
    brk = 2 * HALF_SD + R.nm("difftap.3")
    li3, w = R.nm("li.3"), R.nm("li.1")
    lo = p_tracks()["low"]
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
    # the bar takes X's met1 landing (two mcons side by side, met1 m1.2 above the N region's landings) in its height
    yr = _n_land_y()[1] - R.nm("ct.4") + R.nm("m1.4") + R.nm("m1.2") + R.nm("m1.4") + R.nm("ct.1") // 2
    yr = -(-yr // 5) * 5
    bar = (H.band_bottom, max(H.band_bottom + w, yr + R.nm("ct.1") // 2 + R.nm("ct.4")))
    xs = []
    for s, up in ((core, True), (pre, False)):
        for k, n in enumerate(s.sd):
            if n == "X" and not (shared and s is pre and k == len(sdp) - 1):
                b = s.geom.straps[k]
                pl.li("X", b.left, b.top - 5 if up else bar[0], b.right, bar[1] if up else b.bottom + 5)
                xs.append(b)
    pl.li("X", min(b.left for b in xs), bar[0], max(b.right for b in xs), bar[1])
    # p1: landings low in the P region, a met1 bar along that track
    p1 = [k for k, n in enumerate(sdp) if n == "p1"]
    if len(p1) > 1:
        ls = [pl.li_m1("p1", pre.geom.sd_x[k], lo)["met1"] for k in p1]
        pl.m1("p1", ls[0].left, lo - R.nm("m1.1") // 2, ls[-1].right, lo - R.nm("m1.1") // 2 + R.nm("m1.1"))
    first = min(core.geom.gate_x[0], pre.geom.gate_x[0])
    pl.track_pad("IN1", near(c1, c1, first), pin=True)
    # X's met1 landing on the bar: at the X strap farthest from p1's landings
    xm = (min(b.left for b in xs) + max(b.right for b in xs)) // 10 * 5
    xl = pl.li_m1_row("X", xm, yr)["met1"]
    # IN2's contact right of the core (under the precharge's X end when the keeper shares it), then the CI2
    # fingers: under the keeper with their contact beside them (shared X), or before the keeper with their
    # contact in the P gap
    c2 = max([core.geom.gate_x[-1] + g_sp] + ([] if shared else [pre.geom.gate_x[-1] + g_sp]) +
             [b.right + c_sp - c_half for b in _band_li(pl)])
    c2 = next(x for x in range(-(-c2 // 5) * 5, c2 + 2 * pitch, 5) if pin_reach(x, pl.width))
    last = max(core.geom.gate_x[-1], pre.geom.gate_x[-1])
    pl.track_pad("IN2", near(c2, c2, c2 + 4 * pitch), pin=True)
    lands = []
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
    pl.m1("X", xl.left, H.band_bottom, lx.right, H.band_bottom + R.nm("m1.1"))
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
def qmux_d3lci(name: str, p) -> tuple:
    """Compact kit (two poly tracks): IN1 | CI1 | core | CI2 | keeper over IN2 | inverter (``_ci_plan``)."""
    _checks(p)
    nfd, nfp = _nf(p, "nf_pd"), _nf(p, "nf_pre")
    _nf(p, "nf_invn"), _nf(p, "nf_invp")
    return two_pass(name, lambda pl: _ci_plan(pl, p, nfd, nfp))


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


def _ci_plan(pl: Plan, p, nfd: int, nfp: int) -> None:
    """es_qmux_d3lci on the compact kit, left to right::

        P           (free)        [p1 -CI1- V .. p1 -CI2- X .. p1/X]   (free)   keeper    INVP
        N  [n1 -IN1- X -IN1- n1]  [V -CI1- n1 .. V -CI2- n2 .. V]   [n2 -IN2- X -IN2- n2] (Z) INVN
           ^IN1                         ^CI1        ^CI2        ^IN2                            ^X

    The IN1 fingers from the left edge with their contact over the first n1; the pull-down core (CI1 fingers
    then CI2 fingers on V) under the precharge stack (CI1 fingers then CI2 fingers on p1); the IN2 fingers after
    it, their contact in the P gap before the keeper (``nblock_tail``: keeper on its own diffusion, its Z
    contact right of the IN2 fingers joined to the Z drains in band li1, the inverter, X's contact; a precharge
    ending on X shares it with the keeper).  With as many precharge as pull-down fingers
    the two strips stand column on column and each CI contact sits in line over its fingers' inner node (N n1
    or n2 under P V or X); otherwise each CI net's contact stands at the core's side (CI1 left, CI2 right), its
    N and P gates reaching it along the two tracks.  X straps of the IN fingers rise in li1 columns to the
    P-region met1 track, the precharge's and keeper's X straps land on it, a bar along the top track joins them
    to the tail's X column.  p1: li1 across the band (side contacts) or met1 landings low in the P region joined
    along the band's bottom (in-line contacts).  n1 and n2 in met1 along the N region (disjoint spans)."""
    x0, pitch = edge_sd(), mos_pitch(L_MIN)
    c_sp = 2 * (R.nm("licon.1") // 2 + R.nm("li.5")) + R.nm("li.3")      # contact-contact (li1)
    g_sp = R.nm("licon.1") // 2 + R.nm("licon.8") + R.nm("poly.2") + nm(L_MIN) // 2   # contact-gate (poly)
    brk = 2 * HALF_SD + R.nm("difftap.3")                                # S/D to S/D across a break
    ym = _p_landing_y()
    aligned = nfd == nfp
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
    """p1's P straps joined when in-line contacts stand in the band under the precharge: a met1 landing low in the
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
def qmux_dom(name: str, p) -> tuple:
    """IN1 | A1 | CI1 | B1+foot | CK | foot+B2, PRE | CI2 | A2 | IN2 | keeper | X | INV."""
    _checks(p)
    nfd, nfp, nff = _nf(p, "nf_pd"), _nf(p, "nf_pre"), _nf(p, "nf_foot")
    nin, nip = _nf(p, "nf_invn"), _nf(p, "nf_invp")
    fa = (nff + 1) // 2
    fb = nff - fa

    def draw(q: QPlan, variant: str) -> int:
        c_in1 = 1
        a1sd = sd_end(nfd, "n1", "X")
        a1 = q.nstrip(c_in1 + 1, ["IN1"] * nfd, a1sd, p["w_pd"])
        c_ci1 = c_in1 + nfd + 2
        s2 = c_ci1 + 1
        g1, e1 = nparts(q, s2, [(["CI1"] * nfd, sd_end(nfd, "f", "n1"), p["w_pd"]),
                                (["CK"] * fa, sd_start(fa, "f", "VGND"), p["w_foot"])])
        c_ck = e1
        s3 = c_ck + 1
        g2, e2 = nparts(q, s3, [(["CK"] * fb, sd_end(fb, "f", "VGND"), p["w_foot"]),
                                (["CI2"] * nfd, sd_start(nfd, "f", "n2"), p["w_pd"])])
        psd = sd_start(nfp, "X", "VPWR")
        pre = q.pstrip(s3, ["CK"] * nfp, psd, p["w_pre"])
        c_ci2 = max(e2, s3 + len(psd))
        a2sd = sd_start(nfd, "n2", "X")
        if variant == "under":
            c_in2 = None
        else:
            a2 = q.nstrip(c_ci2 + 1, ["IN2"] * nfd, a2sd, p["w_pd"])
            c_in2 = c_ci2 + nfd + 2
        for net, c in (("IN1", c_in1), ("CI1", c_ci1), ("CK", c_ck), ("CI2", c_ci2), ("IN2", c_in2)):
            if c is not None:
                q.pad(net, c)
        if variant == "under":
            a2, width = tail_under(q, p, c_ci2 + 1, ["IN2"] * nfd, a2sd, "IN2")
        else:
            kg = keeper(q, p, c_in2 + 1)
            xcol = max(kg["xp_col"], kg["p_col"] - 1)
            scol = xcol + 1
            inverter(q, p, kg, xcol, scol)
            width = max(scol + nip, scol + nin) + 1
        q.bars()
        q.join_n("n1", [(a1, k) for k in _idx(a1sd, "n1")] + g1["n1"])
        q.join_n("n2", g2["n2"] + [(a2, k) for k in _idx(a2sd, "n2")])
        # f: each segment's f straps in the band, one hop over the CK contact in the N region
        f1, f2 = g1["f"], g2["f"]
        q.band("f", f1)
        q.band("f", f2)
        q.join_n("f", [f1[-1], f2[0]])
        for s, sd in ((a1, a1sd), (a2, a2sd)):
            xs = [(s, k) for k in _idx(sd, "X")]
            q.band("X", xs, q.band_spot("X", [s.geom.sd_x[k] for _, k in xs]))
        # the precharge drain(s): P region met1, then a stub down to the X trunk
        yc = YC_P
        xs = q.join_p("X", [(pre, k) for k in _idx(psd, "X")], yc)
        q.stubs.append(xs[0])
        _x_trunk(q)
        for pin in ("IN1", "CI1", "CK", "CI2", "IN2", "Z"):
            q.pl.pin(pin)
        return width

    return _two_pass(name, draw)

