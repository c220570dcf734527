"""A D3L OR3 (Z = A | B | C): a family of its own, outside the package (tests/test_newfamily.py).

Columns: A pad | N [X -A- VGND -B- X] under P [VPWR -A- p1 -B- p2] | B pad | N [VGND -C- X] under P [p2 -C- X] |
C pad | keeper and output inverter.  X: li1 through the band over the first strip, met1 along the band to the
second strip's X column, met1 in the P region to the keeper and the inverter; p2: li1 in the P region.
"""
from dataclasses import dataclass

from etchsizer.cells import params
from etchsizer.cells.fam_misc import _band_bar, _n_ext, _p_ext, _strap_mid, keeper_and_inverter2, sites_needed
from etchsizer.cells.plan import Plan, sd_x
from etchsizer.cells.registry import Kit, Protocol, family
from etchsizer.tech.rules import RULES as R
from etchsizer.tech.template import H


@dataclass(frozen=True, kw_only=True)
class Or3Params(params.Keeper):
    w_pd: float = params.width()
    w_pre: float = params.width()


@family("or3_d3l", params=Or3Params, function="Z = (A) | (B) | (C)", synthesis=False,
        kit=Kit("or3_1", {"A": "A", "B": "B", "C": "C", "Z": "X"}),
        protocol=Protocol("N", {"A": 0, "B": 0, "C": 0}, {"A": 0, "B": 0, "C": 0},
                          charge_share_na="every pull-down device joins X to VGND directly: no inner node"))
def or3_d3l(name: str, p: Or3Params):
    def draw(pl: Plan) -> None:
        n1 = pl.strip("n", sd_x(2), ["A", "B"], ["X", "VGND", "X"], p.w_pd, ext_top=_n_ext())
        p1 = pl.strip("p", sd_x(2), ["A", "B"], ["VPWR", "p1", "p2"], p.w_pre, ext_bottom=_p_ext())
        n2 = pl.strip("n", sd_x(6), ["C"], ["VGND", "X"], p.w_pd, ext_top=_n_ext())
        p2 = pl.strip("p", sd_x(6), ["C"], ["p2", "X"], p.w_pre, ext_bottom=_p_ext())
        for net, pad, k in (("A", 1, 0), ("B", 5, 1)):
            pl.pad(net, sd_x(pad))
            pl.gate_bar(net, [sd_x(pad), n1.geom.gate_x[k]])
        pl.pad("C", sd_x(8))
        pl.gate_bar("C", [n2.geom.gate_x[0], sd_x(8)])
        # X over the first strip: both N straps into the band and a bar
        for k in (0, 2):
            pl.to_band("X", n1, k, H.band_top)
        _band_bar(pl, "X", [n1.geom.sd_x[0], n1.geom.sd_x[2]])
        # X at the second strip's column 7, N and P
        pl.to_band("X", n2, 1, H.band_top)
        pl.to_band("X", p2, 1, H.band_bottom)
        # p2: li1 in the P region from the first strip's column 4 to the second's column 6
        h = R.nm("licon.1") // 2 + R.nm("li.5o")
        y = _strap_mid(p1, 2)
        pl.li("p2", p1.geom.sd_x[2] - h, y - h, p2.geom.sd_x[0] + h, y + h)
        # X in met1 along the band from the first strip to column 7, and from there in the P region on
        a = pl.li_m1("X", n1.geom.sd_x[2], (H.band_bottom + H.band_top) // 2)
        b = pl.li_m1("X", p2.geom.sd_x[1], (H.band_bottom + H.band_top) // 2)
        pl.m1("X", a["met1"].left, a["met1"].bottom, b["met1"].right, a["met1"].top)
        v = pl.li_m1("X", p2.geom.sd_x[1], _strap_mid(p2, 1))
        pl.m1("X", b["met1"].left, b["met1"].bottom, b["met1"].right, v["met1"].top)
        keeper_and_inverter2(pl, 9, p.w_keep, p.l_keep, p.w_invp, p.nf_invp, p.w_invn, p.nf_invn, x_from=v)
        for pin in ("A", "B", "C", "Z"):
            pl.pin(pin)

    pl = Plan(name, 80)
    draw(pl)
    pl2 = Plan(name, sites_needed(pl))
    draw(pl2)
    return pl2.finish()
