"""Static cell families: widths in, CellSpec out (see cmos.py for the column model).

inv, buf, nand2, nor2, tie (one finger), and2, or2 and mux2 are drawn with the compact kit (``plan.Plan``:
cstrip, side_pad, riser); the two-finger tie still uses the column model (li1 only).  and2 and or2 carry X from
its drain straps to its gate contact in met1 around A's contact (``side_pad_m1``, ``strap_m1``, ``m1_join``);
mux2's two nets shared by the halves of its gate run in met1 through the N and P regions (``m1_straps``).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import EtchError
from ..tech.pcells import WIDE, mos_pitch
from ..tech.rules import RULES as R, nm
from ..tech.template import SITE
from .cmos import CellSpec, Pad, Strip
from .plan import L_MIN, Plan, edge_sd, near, two_pass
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
        return two_pass(name, full)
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
            return two_pass(name, lambda pl: plan(pl, gap))
        raise EtchError(f"{name}: no plan within a site's widening of the first break")
    return CellSpec(name, 0, [], [], ["A0", "A1", "S", "Y"], draw=draw)
