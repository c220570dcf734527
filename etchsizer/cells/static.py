"""Static cell families: widths in, CellSpec out (see cmos.py for the column model)."""
from __future__ import annotations

from ..errors import EtchError
from .cmos import CellSpec, Pad, Strip


def _nf(p: dict, key: str = "nf") -> int:
    nf = p.get(key, 1)
    if int(nf) != nf or nf < 1:
        raise EtchError(f"{key}={nf}: fingers must be a whole number >= 1")
    return int(nf)


def _alt(nf: int, rail: str, out: str) -> list[str]:
    """S/D nets of an nf-finger inverter starting at the rail: rail, out, rail, out ..."""
    return [rail if k % 2 == 0 else out for k in range(nf + 1)]


def inv(name: str, p: dict) -> CellSpec:
    """Z = !A.  nf fingers of (wn, wp); gate contact left of the strip."""
    nf = _nf(p)
    strip = Strip(col=2, gates=["A"] * nf, nsd=_alt(nf, "VGND", "Y"), psd=_alt(nf, "VPWR", "Y"), wn=p["wn"], wp=p["wp"])
    sites = p.get("sites") or (nf + 3)
    return CellSpec(name, sites, [strip], [Pad(1, "A")], ["A", "Y"])


def buf(name: str, p: dict) -> CellSpec:
    """X = !A (stage 1, nf1), Y = !X (stage 2, nf2), a diffusion break between with X's gate contact."""
    nf1, nf2 = _nf(p, "nf1"), _nf(p, "nf2")
    s1 = Strip(col=2, gates=["A"] * nf1, nsd=_alt(nf1, "VGND", "X"), psd=_alt(nf1, "VPWR", "X"), wn=p["wn1"], wp=p["wp1"])
    if nf1 % 2 == 0:
        raise EtchError(f"{name}: nf1 must be odd so that X ends next to its gate contact")
    c2 = 2 + nf1 + 2
    s2 = Strip(col=c2, gates=["X"] * nf2, nsd=_alt(nf2, "VGND", "Y"), psd=_alt(nf2, "VPWR", "Y"), wn=p["wn2"], wp=p["wp2"])
    sites = p.get("sites") or (c2 + nf2 + 1)
    return CellSpec(name, sites, [s1, s2], [Pad(1, "A"), Pad(2 + nf1 + 1, "X")], ["A", "Y"])


def tie(name: str, p: dict) -> CellSpec:
    """HI and LO outputs.  A diode-connected nfet holds node a low, so the pfet (gate a) drives HI;
    a diode-connected pfet holds node b high, so the nfet (gate b) drives LO."""
    nf = _nf(p)
    if nf == 1:
        s1 = Strip(col=2, gates=["a"], nsd=["VGND", "a"], psd=["VPWR", "HI"], wn=p["wn"], wp=p["wp"])
        s2 = Strip(col=5, gates=["b"], nsd=["LO", "VGND"], psd=["b", "VPWR"], wn=p["wn"], wp=p["wp"])
        return CellSpec(name, p.get("sites") or 7, [s1, s2], [Pad(1, "a"), Pad(4, "b")], ["HI", "LO"])
    if nf == 2:
        s1 = Strip(col=2, gates=["a", "a"], nsd=["a", "VGND", "a"], psd=["HI", "VPWR", "HI"], wn=p["wn"], wp=p["wp"])
        s2 = Strip(col=6, gates=["b", "b"], nsd=["LO", "VGND", "LO"], psd=["b", "VPWR", "b"], wn=p["wn"], wp=p["wp"])
        return CellSpec(name, p.get("sites") or 9, [s1, s2], [Pad(1, "a"), Pad(5, "b")], ["HI", "LO"])
    raise EtchError(f"{name}: tie cells come with nf 1 or 2 (asked {nf})")


FAMILIES = {"inv": inv, "buf": buf, "tie": tie}
