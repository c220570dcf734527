"""Static cell families: widths in, CellSpec out (see cmos.py for the column model).

inv, buf, nand2, nor2, mux2 and tie (one finger) are drawn with the compact kit (``plan.Plan``: cstrip,
side_pad, riser; mux2 also m1_straps, its two nets shared by the halves of its gate in met1 through the N and
P regions); the two-finger tie still uses the column model (li1 only).  and2 and or2 have a net that must pass
a gate contact, which li1 in the middle band cannot: they are drawn on ``plan.Plan`` (the CellSpec carries a
``draw`` function) with that net in met1 along the band (landings on band li1 and on the gate contact).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import EtchError
from ..tech.pcells import WIDE
from ..tech.rules import RULES as R
from ..tech.template import H, SITE
from .cmos import CellSpec, Pad, Strip
from .fam_misc import _band_bar, _n_ext, _p_ext, _two_pass, inverter
from .fam_qmux import X_WIRE, YC_BAND
from .plan import Plan, edge_sd, near, sd_x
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
    """The gate and the S inverter (wn_aoi, wp_aoi: one strip each side), the output inverter (wn_out, wp_out)."""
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


def _gate2_inv(name: str, p: dict, nsd: list[str], psd: list[str]) -> CellSpec:
    """Y = !X with X a two-input gate of A, B (S/D nets nsd, psd of X's strips).
    Columns: A contact 1 | gate 2..4 | B contact 5 | inverter 6..7 | X contact 8; X joins its
    contact in met1 along the band, over the B contact."""
    def plan(pl):
        ns, ps = _gate2(pl, 2, "A", "B", nsd, psd, p["wn1"], p["wp1"])
        xs = _to_band(pl, "X", [ns, ps])
        inv = inverter(pl, 6, "X", "Y", 1, 1, p["wp2"], p["wn2"], pad="right")
        _m1_wire(pl, "X", [max(xs), inv["pad_x"]], YC_BAND, X_WIRE)
        for pin in ("A", "B", "Y"):
            pl.pin(pin)
    return CellSpec(name, 0, [], [], ["A", "B", "Y"], draw=lambda: _two_pass(name, plan))


@family("and2", params=Gate2InvParams, function="Y = (A&B)", kit=Kit("and2_{d}", {"A": "A", "B": "B", "Y": "X"}))
def and2(name: str, p) -> CellSpec:
    """Y = A & B: nand2 (wn1, wp1) A, B -> X, then an inverter (wn2, wp2) X -> Y."""
    return _gate2_inv(name, p, ["VGND", "n1", "X"], ["VPWR", "X", "VPWR"])


@family("or2", params=Gate2InvParams, function="Y = (A) | (B)", kit=Kit("or2_{d}", {"A": "A", "B": "B", "Y": "X"}))
def or2(name: str, p) -> CellSpec:
    """Y = A | B: nor2 (wn1, wp1) A, B -> X, then an inverter (wn2, wp2) X -> Y."""
    return _gate2_inv(name, p, ["VGND", "X", "VGND"], ["VPWR", "p1", "X"])


@family("mux2", params=Mux2Params, function="Y = (A0&!S) | (A1&S)",
        kit=Kit("mux2_{d}", {"A0": "A0", "A1": "A1", "S": "S", "Y": "X"}), swap=("A0", "A1"))
def mux2(name: str, p) -> CellSpec:
    """Y = S ? A1 : A0 in the compact kit: SB = !S, Yb = !(S ? A1 : A0), Y = !Yb.

    Yb's pull-up is two P stacks, VPWR -S- p0 -A0- Yb and VPWR -SB- p1 -A1- Yb; its pull-down their dual,
    (A0 | S) from VGND to nm in parallel, then (SB | A1) from nm to Yb in parallel.  The S inverter (wn_aoi,
    wp_aoi) sits between the two halves of the gate, so that one contact takes both S gates (over the rail
    column they share) and SB's contact stands beside SB's column:

        N  Y -Yb- VGND | VGND -A0- nm -S- VGND -S- SB | nm -SB- Yb -A1- nm
        P  Y -Yb- VPWR | Yb -A0- p0 -S- VPWR -S- SB   | VPWR -SB- p1 -A1- Yb

    p0 and p1 are uncontacted (at the contacted pitch of the N nodes across).  Yb's contact joins the first
    half's P Yb strap by a stub; the second half's Yb rises from its N strap to its P strap; the two halves'
    Yb (P region) and nm (N region) are joined in met1.  S's contact lies between two li1 grid columns: a tab
    to one (``pin_tab``) is drawn before SB's riser, which then stands clear of it.  The first break is
    widened by the small search until Yb's stub clears the output inverter's VPWR strap and A0's contact.
    """
    w = R.nm("li.1")

    def plan(pl, gap: int):
        x0 = edge_sd()
        brk = 2 * (R.nm("licon.1") // 2 + R.nm("licon.5c")) + R.nm("difftap.3")
        on = pl.cstrip("n", x0, ["Yb"], ["Y", "VGND"], p["wn_out"])
        op = pl.cstrip("p", x0, ["Yb"], ["Y", "VPWR"], p["wp_out"])
        xl = on.geom.sd_x[-1] + brk + gap
        nl = pl.cstrip("n", xl, ["A0", "S", "S"], ["VGND", "nm", "VGND", "SB"], p["wn_aoi"])
        pf = pl.cstrip("p", xl, ["A0", "S", "S"], ["Yb", "p0", "VPWR", "SB"], p["wp_aoi"],
                       contacts=[True, WIDE, True, True])
        xr = nl.geom.sd_x[-1] + brk
        nr = pl.cstrip("n", xr, ["SB", "A1"], ["nm", "Yb", "nm"], p["wn_aoi"])
        pr = pl.cstrip("p", xr, ["SB", "A1"], ["VPWR", "p1", "Yb"], p["wp_aoi"], contacts=[True, WIDE, True])
        pl.riser("Y", on, 0, op, 0, _on_strap(on.geom.straps[0], w, "left"))
        pl.riser("Yb", nr, 1, pr, 2, _on_strap(nr.geom.straps[1], w, "left"))
        pl.pin_tab("S", _pad_near(pl, "S")["li"])
        b = nl.geom.straps[3]
        sb = pl.riser("SB", nl, 3, pf, 3, list(range(b.left, b.right + brk, 5)))
        vp = op.geom.straps[1]
        stub = pl.riser("Yb", None, 0, pf, 0, list(range(vp.right + R.nm("li.3"), pf.geom.straps[0].right, 5)))
        _pad_near(pl, "Yb", link=stub)
        _pad_near(pl, "A0")
        _pad_near(pl, "SB", link=sb)
        _pad_near(pl, "A1")
        pl.m1_straps("nm", [nl.geom.straps[1], nr.geom.straps[0], nr.geom.straps[2]])
        pl.m1_straps("Yb", [pf.geom.straps[0], pr.geom.straps[2]])
        for pin in ("A0", "A1", "S", "Y"):
            pl.pin(pin)

    def draw():
        for gap in range(0, SITE, 5):
            try:
                trial = Plan(name, 80)
                plan(trial, gap)
                trial.check()
            except EtchError:
                continue
            return _two_pass(name, lambda pl: plan(pl, gap))
        raise EtchError(f"{name}: no plan within a site's widening of the first break")
    return CellSpec(name, 0, [], [], ["A0", "A1", "S", "Y"], draw=draw)
