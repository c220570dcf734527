"""Static cell families: widths in, CellSpec out (see cmos.py for the column model).

inv, buf, nand2, nor2, tie (one finger), and2 and or2 are drawn with the compact kit (``plan.Plan``: cstrip,
side_pad, riser); the two-finger tie still uses the column model (li1 only).  and2 and or2 carry X from its
drain straps to its gate contact in met1 around A's contact (``side_pad_m1``, ``strap_m1``, ``m1_join``).  mux2
has a net that must pass gate contacts, which li1 in the middle band cannot: it is drawn on ``plan.Plan`` (the
CellSpec carries a ``draw`` function) with that net in met1 along the band (landings on band li1 and on the gate
contact), and its P-stack node in met1 through the P region.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import EtchError
from ..tech.pcells import mos_pitch
from ..tech.rules import RULES as R, nm
from ..tech.template import H, SITE
from .cmos import CellSpec, Pad, Strip
from .fam_misc import _band_bar, _n_ext, _p_ext, _two_pass, inverter
from .fam_qmux import P_WIRE, X_WIRE, YC_BAND, YC_P
from .plan import L_MIN, Plan, edge_sd, near, sd_x
from .registry import Kit, family
from .params import Params, fingers, width


@dataclass(frozen=True, kw_only=True)
class Gate2Params(Params):
    """One N width and one P width for every device (nand2, nor2), an optional fixed width in sites."""
    wn: float = width()
    wp: float = width()
    sites: int | None = None


@dataclass(frozen=True, kw_only=True)
class InvParams(Gate2Params):
    nf: int = fingers(1)


@dataclass(frozen=True, kw_only=True)
class TieParams(InvParams):
    tie_current_ua: float                 # the current each output must source or sink within the stated drop


@dataclass(frozen=True, kw_only=True)
class Gate2InvParams(Params):
    """A two-input gate (wn1, wp1) and its output inverter (wn2, wp2)."""
    wn1: float = width()
    wp1: float = width()
    wn2: float = width()
    wp2: float = width()


@dataclass(frozen=True, kw_only=True)
class BufParams(Gate2InvParams):
    """Two inverter stages (wn1, wp1, nf1) and (wn2, wp2, nf2)."""
    nf1: int = fingers(1)
    nf2: int = fingers(1)
    sites: int | None = None


@dataclass(frozen=True, kw_only=True)
class Mux2Params(Params):
    wn_s: float = width()
    wp_s: float = width()
    wn_aoi: float = width()
    wp_aoi: float = width()
    wn_out: float = width()
    wp_out: float = width()


def _nf(p: dict, key: str = "nf") -> int:
    nf = p.get(key, 1)
    if int(nf) != nf or nf < 1:
        raise EtchError(f"{key}={nf}: fingers must be a whole number >= 1")
    return int(nf)


def _alt(nf: int, rail: str, out: str) -> list[str]:
    """S/D nets of an nf-finger inverter starting at the rail: rail, out, rail, out ..."""
    return [rail if k % 2 == 0 else out for k in range(nf + 1)]


# -- the compact kit (issue 14): one N and one P strip along an Euler path, side-extended gate contacts --

def _compact(name: str, p, plan, pins: list[str]) -> CellSpec:
    """A compact-kit cell: ``plan(pl)`` draws it; the width is measured (or the params' ``sites``)."""
    def draw():
        def full(pl):
            plan(pl)
            for pin in pins:
                pl.pin(pin)
        if p.get("sites"):
            pl = Plan(name, p["sites"])
            full(pl)
            return pl.finish()
        return _two_pass(name, full)
    return CellSpec(name, 0, [], [], pins, draw=draw)


def _on_strap(b, w: int, first: str = "right") -> list[int]:
    """Left edges of a li.1-wide column standing on strap b, from its right (or left) end."""
    xs = list(range(b.left, b.right - w + 1, 5))
    return xs[::-1] if first == "right" else xs


def _gates_of(pl, net: str) -> list[int]:
    return [x for s in pl.strips for x, n in zip(s.geom.gate_x, s.gates) if n == net]


def _pad_near(pl, net: str, link=None):
    xs = _gates_of(pl, net)
    return pl.side_pad(net, near(sum(xs) // len(xs), 0, pl.width), link)


def _cinv(pl, x0: int, a: str, y: str, nf: int, wn: float, wp: float) -> dict:
    """A compact inverter a -> y from S/D centre x0: y's columns rise across the band (beside the
    contact), a's contact found by the search (over a rail column, or in line with a gate)."""
    n = pl.cstrip("n", x0, [a] * nf, _alt(nf, "VGND", y), wn)
    ps = pl.cstrip("p", x0, [a] * nf, _alt(nf, "VPWR", y), wp)
    w = R.nm("li.1")
    cols = [pl.riser(y, n, k, ps, k, _on_strap(n.geom.straps[k], w)) for k, net in enumerate(n.sd) if net == y]
    return {"n": n, "p": ps, "risers": cols, "end": n.geom.sd_x[-1]}


@family("inv", params=InvParams, function="Y = (!A)", kit=Kit("inv_{d}", {"A": "A", "Y": "Y"}), load_index="inv_{d}")
def inv(name: str, p) -> CellSpec:
    """Z = !A.  nf fingers of (wn, wp) in the compact kit."""
    nf = _nf(p)

    def plan(pl):
        _cinv(pl, edge_sd(), "A", "Y", nf, p["wn"], p["wp"])
        _pad_near(pl, "A")
    return _compact(name, p, plan, ["A", "Y"])


@family("buf", params=BufParams, function="Y = (A)", kit=Kit("buf_{d}", {"A": "A", "Y": "X"}), load_index="buf_{d}")
def buf(name: str, p) -> CellSpec:
    """X = !A (stage 1, nf1), Y = !X (stage 2, nf2) in the compact kit, a diffusion break between; X's
    contact joins X's column by a li1 bar in the contact's height."""
    nf1, nf2 = _nf(p, "nf1"), _nf(p, "nf2")
    if nf1 % 2 == 0:
        raise EtchError(f"{name}: nf1 must be odd so that X ends next to stage 2")

    def plan(pl):
        s1 = _cinv(pl, edge_sd(), "A", "X", nf1, p["wn1"], p["wp1"])
        brk = 2 * (R.nm("licon.1") // 2 + R.nm("licon.5c")) + R.nm("difftap.3")
        _cinv(pl, s1["end"] + brk, "X", "Y", nf2, p["wn2"], p["wp2"])
        _pad_near(pl, "A")
        _pad_near(pl, "X", link=s1["risers"][-1])
    return _compact(name, p, plan, ["A", "Y"])


@family("tie", params=TieParams, role="tie", function="HI = 1; LO = 0", kit=Kit("conb_1", {"HI": "HI", "LO": "LO"}))
def tie(name: str, p) -> CellSpec:
    """HI and LO outputs.  A diode-connected nfet holds node a low, so the pfet (gate a) drives HI;
    a diode-connected pfet holds node b high, so the nfet (gate b) drives LO."""
    nf = _nf(p)
    if nf == 1:
        # compact kit: N a -a- VGND -b- LO, P HI -a- VPWR -b- b; each diode's contact stands on its strap
        def plan(pl):
            n = pl.cstrip("n", edge_sd(), ["a", "b"], ["a", "VGND", "LO"], p["wn"])
            ps = pl.cstrip("p", edge_sd(), ["a", "b"], ["HI", "VPWR", "b"], p["wp"])
            pl.side_pad("a", near(n.geom.sd_x[0], 0, pl.width), link=n.geom.straps[0])
            pl.side_pad("b", near(ps.geom.sd_x[2], 0, pl.width), link=ps.geom.straps[2])
        return _compact(name, p, plan, ["HI", "LO"])
    if nf == 2:
        s1 = Strip(col=2, gates=["a", "a"], nsd=["a", "VGND", "a"], psd=["HI", "VPWR", "HI"], wn=p["wn"], wp=p["wp"])
        s2 = Strip(col=6, gates=["b", "b"], nsd=["LO", "VGND", "LO"], psd=["b", "VPWR", "b"], wn=p["wn"], wp=p["wp"])
        return CellSpec(name, p.get("sites") or 9, [s1, s2], [Pad(1, "a"), Pad(5, "b")], ["HI", "LO"])
    raise EtchError(f"{name}: tie cells come with nf 1 or 2 (asked {nf})")


def _cgate2(name: str, p, series: str) -> CellSpec:
    """nand2 (series N) or nor2 (series P) in the compact kit: both strips A then B; the series side's
    inner node is shared diffusion without a contact; Y rises across the band at the parallel side's
    middle column and jogs at strap height to the series side's end column."""
    rail_s, rail_p = ("VGND", "VPWR") if series == "n" else ("VPWR", "VGND")

    def plan(pl):
        x0, w = edge_sd(), R.nm("li.1")
        inner = "n1" if series == "n" else "p1"
        ser = pl.cstrip(series, x0, ["A", "B"], [rail_s, inner, "Y"], p["wn"] if series == "n" else p["wp"],
                        contacts=[True, False, True])
        par_side = "p" if series == "n" else "n"
        par = pl.cstrip(par_side, x0, ["A", "B"], [rail_p, "Y", rail_p], p["wp"] if series == "n" else p["wn"])
        n, kn, ps, kp = (ser, 2, par, 1) if series == "n" else (par, 1, ser, 2)
        pl.riser("Y", n, kn, ps, kp, _on_strap(par.geom.straps[1], w))
        _pad_near(pl, "A")
        _pad_near(pl, "B")
    return _compact(name, p, plan, ["A", "B", "Y"])


@family("nand2", params=Gate2Params, function="Y = (!A) | (!B)", kit=Kit("nand2_{d}", {"A": "A", "B": "B", "Y": "Y"}),
        swap=("A", "B"))
def nand2(name: str, p) -> CellSpec:
    """Y = !(A & B).  N: VGND -A- n1 -B- Y in series (n1 uncontacted); P: VPWR -A- Y -B- VPWR in parallel."""
    return _cgate2(name, p, "n")


@family("nor2", params=Gate2Params, function="Y = (!A&!B)", kit=Kit("nor2_{d}", {"A": "A", "B": "B", "Y": "Y"}),
        swap=("A", "B"))
def nor2(name: str, p) -> CellSpec:
    """Y = !(A | B).  N: VGND -A- Y -B- VGND in parallel; P: VPWR -A- p1 -B- Y in series (p1 uncontacted)."""
    return _cgate2(name, p, "p")


# -- plan-drawn cells ------------------------------------------------------------------------------

def _m1_wire(pl, net: str, xs: list[int], yc: int, wire: tuple[int, int]) -> None:
    """``net`` in met1: a landing (li1 or gate contact below) at (x, yc) for every x in xs, and the
    wire at heights ``wire`` between the outermost ones."""
    for x in xs:
        pl.li_m1(net, x, yc)
    hw = (2 * R.nm("m1.4") + R.nm("ct.1")) // 2
    pl.m1(net, min(xs) - hw, wire[0], max(xs) + hw, wire[1])


def _gate2(pl, col: int, g1: str, g2: str, nsd: list[str], psd: list[str], wn: float, wp: float) -> tuple:
    """A two-gate N strip and P strip from S/D column col (gates g1, g2), g1's contact at col - 1 and
    g2's at col + 3; returns (n strip, p strip)."""
    ns = pl.strip("n", sd_x(col), [g1, g2], nsd, wn, ext_top=_n_ext())
    ps = pl.strip("p", sd_x(col), [g1, g2], psd, wp, ext_bottom=_p_ext())
    for net, xp, k in ((g1, sd_x(col - 1), 0), (g2, sd_x(col + 3), 1)):
        pl.pad(net, xp)
        pl.gate_bar(net, [xp, ns.geom.gate_x[k]])
    return ns, ps


def _to_band(pl, net: str, strips) -> list[int]:
    """Every S/D strap of ``net`` in strips into the band, and a full-band li1 bar joining them."""
    xs = []
    for s in strips:
        for k, n in enumerate(s.sd):
            if n == net:
                pl.to_band(net, s, k, H.band_top if s.side == "n" else H.band_bottom)
                xs.append(s.geom.sd_x[k])
    _band_bar(pl, net, xs)
    return sorted(set(xs))


def _cgate2_inv(name: str, p, series: str) -> CellSpec:
    """and2 (series N) or or2 (series P) in the compact kit: X = nand2/nor2(A, B) (wn1, wp1), Y = !X (wn2, wp2).

    Gates X, A, B line up.  Each side is the inverter strip [Y -X- rail] and the gate strip [rail -A- ... -B- ..]
    on one diffusion: the gate strip's rail S/D has no licons of its own and lies on the inverter's contacted one,
    the A gate poly.4 from the inverter's diffusion end, so that the two widths may differ (a step in the shared
    diffusion).  The inner node of the series side is contacted (a strap and nothing else), since an uncontacted
    one would bring B's gate within l + poly.2 of A's, too close for A's contact in line with its gate.  X's
    contact sits left of A's, Y's column across the band further left (the search over the X gate's x takes the
    first that fits, pins included); X's two drain straps and its contact are joined in met1 (``Plan.strap_m1``,
    ``Plan.side_pad_m1``, ``Plan.m1_join``): a column through X's contact, a bar through the N region to the N
    strap and one through the P region to the P strap, around A's contact."""
    rail = {"n": "VGND", "p": "VPWR"}
    inner = "n1" if series == "n" else "p1"
    half = mos_pitch(L_MIN) // 2
    # X gate to A gate: the inverter's outer S/D (half pitch and the diffusion end), poly.4, half a gate
    gap = half + R.nm("licon.1") // 2 + R.nm("licon.5c") + R.nm("poly.4") + nm(L_MIN) // 2
    right = gap - half + 4 * half + edge_sd()           # from the X gate to the cell's right edge, at least

    def plan(pl, g: int) -> None:
        st = {}
        for side in "np":
            inv = pl.cstrip(side, g - half, ["X"], ["Y", rail[side]], p[f"w{side}2"])
            sd = [rail[side], inner, "X"] if side == series else [rail[side], "X", rail[side]]
            gate = pl.cstrip(side, g + gap - half, ["A", "B"], sd, p[f"w{side}1"], contacts=[False, True, True])
            st[side] = (inv, gate)
        w = R.nm("li.1")
        _pad_near(pl, "A")
        xc = pl.side_pad_m1("X", [x for x in near(g, 0, pl.width) if x <= g])
        y0 = st["n"][0].geom.straps[0]
        pl.riser("Y", st["n"][0], 0, st["p"][0], 0, near(y0.left, 0, y0.right - w))
        _pad_near(pl, "B")
        for side in "np":
            gate = st[side][1]
            land = pl.strap_m1("X", gate, gate.sd.index("X"))
            pl.m1_join("X", [xc["met1"], land], land.center().y)

    def draw():
        lo = edge_sd() + half
        least = -(-(lo + right) // SITE)
        why = "the strips do not fit"
        for sites in [p["sites"]] if p.get("sites") else range(least, least + 4):
            for g in range(lo, sites * SITE - right + 1, 5):
                pl = Plan(name, sites)
                try:
                    plan(pl, g)
                    for pin in ("A", "B", "Y"):
                        pl.pin(pin)
                    return pl.finish()
                except EtchError as e:
                    why = str(e)
        raise EtchError(f"{name}: no compact plan found (last: {why})")
    return CellSpec(name, 0, [], [], ["A", "B", "Y"], draw=draw)


@family("and2", params=Gate2InvParams, function="Y = (A&B)", kit=Kit("and2_{d}", {"A": "A", "B": "B", "Y": "X"}))
def and2(name: str, p) -> CellSpec:
    """Y = A & B: nand2 (wn1, wp1) A, B -> X, then an inverter (wn2, wp2) X -> Y.
    N: Y -X- VGND -A- n1 -B- X; P: Y -X- VPWR -A- X -B- VPWR (the widths step at the rail S/D)."""
    return _cgate2_inv(name, p, "n")


@family("or2", params=Gate2InvParams, function="Y = (A) | (B)", kit=Kit("or2_{d}", {"A": "A", "B": "B", "Y": "X"}))
def or2(name: str, p) -> CellSpec:
    """Y = A | B: nor2 (wn1, wp1) A, B -> X, then an inverter (wn2, wp2) X -> Y.
    N: Y -X- VGND -A- X -B- VGND; P: Y -X- VPWR -A- p1 -B- X (the widths step at the rail S/D)."""
    return _cgate2_inv(name, p, "p")


@family("mux2", params=Mux2Params, function="Y = (A0&!S) | (A1&S)",
        kit=Kit("mux2_{d}", {"A0": "A0", "A1": "A1", "S": "S", "Y": "X"}), swap=("A0", "A1"))
def mux2(name: str, p) -> CellSpec:
    """Y = S ? A1 : A0.  SB = !S (wn_s, wp_s); an AOI22 Yb = !(A0 & SB | A1 & S) (wn_aoi, wp_aoi) in two
    strips; the output inverter Yb -> Y (wn_out, wp_out).

    AOI22: N stacks VGND -A0- n0 -SB- Yb and Yb -S- n1 -A1- VGND; P: (A0 | SB) VPWR -> pm in parallel,
    then (S | A1) pm -> Yb in parallel.
    Columns: A0 | aoi-left 2..4 | SB | inv S 6..7 (SB on its left, beside its contact) | S |
    aoi-right 9..11 | A1 | output inverter 13..14 | Yb.
    Yb joins in met1 along the band (over the SB, S and A1 contacts); pm in met1 through the P region.
    """
    def plan(pl):
        wn, wp = p["wn_aoi"], p["wp_aoi"]
        nl, pl_ = _gate2(pl, 2, "A0", "SB", ["VGND", "n0", "Yb"], ["VPWR", "pm", "VPWR"], wn, wp)
        nr, pr = _gate2(pl, 9, "S", "A1", ["Yb", "n1", "VGND"], ["Yb", "pm", "Yb"], wn, wp)
        # S -> SB, output on the left next to the SB contact (col 5); S's contact (col 8) also takes its gate
        ni = pl.strip("n", sd_x(6), ["S"], ["SB", "VGND"], p["wn_s"], ext_top=_n_ext())
        pi = pl.strip("p", sd_x(6), ["S"], ["SB", "VPWR"], p["wp_s"], ext_bottom=_p_ext())
        pl.gate_bar("S", [ni.geom.gate_x[0], sd_x(8)])
        _to_band(pl, "SB", [ni, pi])
        _band_bar(pl, "SB", [sd_x(5), sd_x(6)])
        _to_band(pl, "Yb", [nl, pl_])
        _to_band(pl, "Yb", [nr, pr])
        inv = inverter(pl, 13, "Yb", "Y", 1, 1, p["wp_out"], p["wn_out"], pad="right")
        _m1_wire(pl, "Yb", [sd_x(4), sd_x(9), inv["pad_x"]], YC_BAND, X_WIRE)
        _m1_wire(pl, "pm", [pl_.geom.sd_x[1], pr.geom.sd_x[1]], YC_P, P_WIRE)
        for pin in ("A0", "A1", "S", "Y"):
            pl.pin(pin)
    return CellSpec(name, 0, [], [], ["A0", "A1", "S", "Y"], draw=lambda: _two_pass(name, plan))

