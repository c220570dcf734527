"""The domino 2:1 AND-OR gate es_qmux_dom_1 (Z = CK & (CI1&IN1 | CI2&IN2)) on the column plan (``QPlan``).

Gate-contact pads stand in free columns, device strips between them, and every gate net reaches its pad by a
poly bar in the middle band:
  * N gates are extended up to a *low* bar (the bottom of the pad band), P gates down to a *high* bar
    (its top), so that an N-only gate net may pass under P gates of other nets and vice versa;
    a pad is the only place where the two levels meet.
  * A strip may hold two gate groups: the left group belongs to the pad on its left, the right
    group to the pad on its right.  Series devices meet in the strip on their shared node (the
    junction), e.g. [CI1 ... | IN1 ...] on n1.
Wiring (all spacing is checked by Plan.check):
  * band li1: a thin bar at the top of the band joins the S/D straps of one net within a segment;
  * N region met1: inner nodes (n1, n2, f) hop over a pad between two strips;
  * P region met1: Z from the keeper's gate contact to the inverter;
  * band met1: the dynamic node X runs the whole length (landings on band li1 and on the X contact).

Plan (columns left to right; | = a pad column):
  qmux_dom:   IN1 | A1 | CI1 | B1+foot | CK | foot+B2, PRE | CI2 | A2 | IN2 | keeper | X | INV

Issue 16 redrew the D3L forms and the aog cells on the compact kit; a compact es_qmux_dom_1 (19 sites) was drawn
too but is not used: OpenROAD found no access point on one of its band pins in the allcells block
(docs/decisions.md), so this column plan stays until that is solved.
"""
from __future__ import annotations


from ..errors import EtchError
from ..tech.pcells import mos_pitch
from ..tech.rules import RULES as R, nm
from ..tech.template import H, HEIGHT, SITE
from .plan import Plan, n_devices, sd_x
from .registry import Protocol, family
from .params import Domino

from .fam_qmux import QMUX_KIT, _nf, sd_end, sd_start  # noqa: E402 (shared with the D3L forms)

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
N_WIRE = (Y0_N - M1_END, Y0_N - M1_END + M1_W)
X_WIRE = (YC_BAND - M1_W // 2, YC_BAND - M1_W // 2 + M1_W)
HALF_SD = R.nm("licon.1") // 2 + R.nm("licon.5c")      # S/D column centre to diffusion edge
PAD_HALF = R.nm("licon.1") // 2 + R.nm("licon.8")      # pad poly half width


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

@family("qmux_dom", params=Domino, function="Z = (CK&CI1&IN1) | (CK&CI2&IN2)", kit=QMUX_KIT, synthesis=False,
        clock=("CK",), protocol=Protocol("N", {"CK": 0}, {"CK": 0}, charge_share=[
            {"CK": 1, "CI1": 1, "CI2": 1}, {}, {"CK": 1}, {"CK": 1, "IN1": 1, "IN2": 1}]))
@n_devices
def qmux_dom(name: str, p) -> tuple:
    """IN1 | A1 | CI1 | B1+foot | CK | foot+B2, PRE | CI2 | A2 | IN2 | keeper | X | INV."""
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

