"""Dynamic cell families (N-block D3L/domino gates, the P-block OR): widths in, layout out.

Common parts of an N-block cell, left to right after its pull-down section:
  keeper   pfet_01v8_hvt VPWR -> X, gate Z (long channel), its Z gate contact under its gate;
  inverter X -> Z (N and P strips sharing the gate column), its X gate contact right of Z.
X runs in met1 from the pull-down/precharge drain to the keeper and to the inverter's gate contact.
"""
from __future__ import annotations

from ..errors import EtchError
from ..rules import RULES as R, nm
from ..template import H, HEIGHT, SITE
from ..pcells import mos_pitch
from .plan import Plan, gate_x, sd_x

KEEPER = "sky130_fd_pr__pfet_01v8_hvt"


def _one(p: dict, key: str) -> None:
    if int(p.get(key, 1)) != 1:
        raise EtchError(f"{key}={p[key]}: fingered series stacks are not supported yet: use {key}: 1 and a wider w")


def _sites_for(x_right: int) -> int:
    """Whole sites holding everything up to x_right plus half a poly space."""
    need = x_right + R.nm("poly.2") // 2
    return -(-need // SITE)


def keeper_and_inverter(pl: Plan, p: dict, k0: int, x_net: str = "X", z_net: str = "Z") -> int:
    """Keeper (P, hvt, gate Z) from S/D column k0 (X) and the output inverter after it.

    Returns the rightmost x (nm) used.  Needs the caller to route X in met1 to ``x_landing``.
    """
    xk = sd_x(k0)
    lk = p["l_keep"]
    pk = mos_pitch(lk)
    keep = pl.strip("p", xk, [z_net], [x_net, "VPWR"], p["w_keep"], model=KEEPER, l=lk,
                    ext_bottom=H.pdiff_bottom - H.pad_top)
    gk = keep.geom.gate_x[0]
    pl.pad(z_net, gk)
    # the inverter's first P gate keeps hvtp.4 from the keeper's hvtp (which encloses the keeper's
    # gate by hvtp.3), and its diffusion keeps difftap.3 from the keeper's
    kgr = gk + nm(lk) // 2
    half_sd = R.nm("licon.1") // 2 + R.nm("licon.5c")
    xv_min = max(kgr + R.nm("hvtp.3") + R.nm("hvtp.4") + nm(0.15) // 2 - SITE // 2,
                 xk + pk + 2 * half_sd + R.nm("difftap.3"))
    xv = -(-xv_min // SITE) * SITE
    nfi_p, nfi_n = int(p["nf_invp"]), int(p["nf_invn"])
    if nfi_p != nfi_n:
        raise EtchError(f"nf_invp={nfi_p} and nf_invn={nfi_n}: the output inverter's N and P share gate columns, "
                        f"make them equal")
    nf = nfi_p
    alt_p = ["VPWR" if i % 2 == 0 else z_net for i in range(nf + 1)]
    alt_n = ["VGND" if i % 2 == 0 else z_net for i in range(nf + 1)]
    ip = pl.strip("p", xv, [x_net] * nf, alt_p, p["w_invp"])
    inn = pl.strip("n", xv, [x_net] * nf, alt_n, p["w_invn"], ext_top=H.pdiff_bottom - H.ndiff_top)
    for gx in ip.geom.gate_x:
        pl.gate_link(x_net, gx)
    # Z: drains cross the middle; a li1 bar joins them and the keeper's gate contact
    z_cols = [i for i, n in enumerate(alt_p) if n == z_net]
    for i in z_cols:
        pl.to_band(z_net, ip, i, H.band_bottom)
        pl.to_band(z_net, inn, i, H.band_top)
    half = R.nm("licon.1") // 2 + R.nm("li.5o")
    xs = [ip.geom.sd_x[i] for i in z_cols]
    pl.li(z_net, gk - half, H.band_bottom, max(xs) + half, H.band_top)
    # the inverter's X contact: a free column after the strips, if nf is odd the last S/D is Z
    last = ip.geom.sd_x[-1]
    if alt_p[-1] == z_net:
        xp = last + SITE
    else:
        raise EtchError(f"{pl.name}: nf_invp must be odd so that the X contact sits next to a Z column")
    pl.pad(x_net, xp)
    pl.gate_bar(x_net, ip.geom.gate_x + [xp])
    pl.x_landing = pl.li_m1(x_net, xp, (H.pad_bottom + H.pad_top) // 2)
    return xp + 155


def and2_d3l(name: str, p: dict) -> tuple:
    """Z = A & B.  Precharge pfet (gate A) VPWR -> X; pull-down X -A- n1 -B- VGND; keeper; inverter."""
    _one(p, "nf_pd")
    _one(p, "nf_pre")
    # a first pass measures the width, the second draws the cell at that width
    for sites in (40, None):
        pl = Plan(name, sites or pl_sites)
        pl.pad("B", sd_x(1))
        ns = pl.strip("n", sd_x(2), ["B", "A"], ["VGND", "n1", "X"], p["w_pd"], ext_top=H.pad_top - H.ndiff_top)
        pl.gate_bar("B", [sd_x(1), ns.geom.gate_x[0]])
        pre = pl.strip("p", sd_x(3), ["A"], ["VPWR", "X"], p["w_pre"])
        pl.gate_link("A", ns.geom.gate_x[1])
        pl.pad("A", sd_x(5))
        pl.gate_bar("A", [ns.geom.gate_x[1], sd_x(5)])
        pl.to_band("X", ns, 2, H.band_top)
        pl.to_band("X", pre, 1, H.band_bottom)
        x_right = keeper_and_inverter(pl, p, 6)
        # X in met1: from the precharge drain (P side, column 4) to the keeper drain and the inverter contact
        y = (H.pdiff_bottom + HEIGHT) // 2
        v1 = pl.li_m1("X", sd_x(4), _strap_mid(pre, 1))
        v2 = pl.li_m1("X", sd_x(6), _strap_mid(pl.strips[2], 0))
        xl = pl.x_landing
        ym = v1["met1"].center().y
        pl.m1("X", v1["met1"].left, ym - 85, xl["met1"].right, ym + 85)
        pl.m1("X", xl["met1"].left, xl["met1"].bottom, xl["met1"].right, ym + 85)
        for pin in ("A", "B", "Z"):
            pl.pin(pin)
        pl_sites = _sites_for(x_right)
        if sites is None:
            return pl.finish()


def _strap_mid(s, k: int) -> int:
    b = s.geom.straps[k]
    return (b.bottom + b.top) // 2


FAMILIES = {"and2_d3l": and2_d3l}


def _collect() -> None:
    """Family modules etchsizer/cells/fam_*.py each export FAMILIES; merge them here."""
    import importlib
    import pkgutil
    from pathlib import Path
    for m in pkgutil.iter_modules([str(Path(__file__).parent)]):
        if m.name.startswith("fam_"):
            mod = importlib.import_module(f"{__package__}.{m.name}")
            FAMILIES.update(getattr(mod, "FAMILIES", {}))


_collect()
