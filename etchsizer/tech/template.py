"""The cell template: 3.33 um rows on our own SITE, rails, wells and implants at fixed heights.

Everything here is derived from the rule table's ``template`` section and rules, so that any two
cells abut (left/right, mirrored in X) and flipped rows share a rail.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import EtchError
from .pcells import Drawer, poly_contact_size
from .rules import RULES as R, nm

SITE = R.tnm("site_width")
HEIGHT = R.tnm("height")


@dataclass(frozen=True)
class Heights:
    """Fixed y positions of the template, nm (all derived from the rule table)."""
    ndiff_top: int
    pdiff_bottom: int
    well: int
    rail_li: int            # half height of the li1 rail
    rail_m1: int            # half height of the met1 rail
    nstrap_top: int         # top of the li1 over N contacts aligned to ndiff_top
    pstrap_bottom: int      # bottom of the li1 over P contacts aligned to pdiff_bottom
    pad_licon: int          # bottom of the lower licon of a gate contact
    pad_bottom: int         # bottom of the poly/li pad of a gate contact
    pad_top: int
    band_bottom: int        # middle li band where nets cross between N and P
    band_top: int
    ndiff_min_bottom: int   # lowest N diffusion bottom (poly endcap keeps half poly.2 to the edge)
    pdiff_max_top: int
    # the compact kit's side-extended gate contact (li1 wide at the sides, li.5o above and below)
    side_licon: int         # bottom of its lower licon
    side_li_bottom: int
    side_li_top: int
    side_pad_bottom: int    # its poly pad
    side_pad_top: int


def heights() -> Heights:
    ntop, pbot = R.tnm("ndiff_top"), R.tnm("pdiff_bottom")
    e5c, li5, lic = R.nm("licon.5c"), R.nm("li.5"), R.nm("licon.1")
    nstrap_top = ntop - e5c + li5
    pstrap_bot = pbot + e5c - li5
    pad_licon = ntop + R.nm("licon.14")
    _, pad_h = poly_contact_size(2)
    pad_bottom = pad_licon - R.nm("licon.8a")
    pad_top = pad_bottom + pad_h
    lowest = R.nm("poly.2") // 2 + R.nm("poly.8")
    lowest = -(-lowest // 5) * 5
    side_li_bottom = nstrap_top + R.nm("li.3")
    side_licon = side_li_bottom + R.nm("li.5o")
    side_top = side_licon + 2 * lic + R.nm("licon.2")
    return Heights(ntop, pbot, R.tnm("well_edge"), R.tnm("rail_li1_half"), R.tnm("rail_met1_half"),
                   nstrap_top, pstrap_bot, pad_licon, pad_bottom, pad_top,
                   nstrap_top + R.nm("li.3"), pstrap_bot - R.nm("li.3"),
                   lowest, HEIGHT - lowest,
                   side_licon, side_li_bottom, side_top + R.nm("li.5o"),
                   side_licon - R.nm("licon.8a"), side_top + R.nm("licon.8a"))


H = heights()


def check_template() -> None:
    """The rails must clear the lowest/highest li1 strap of two contacts."""
    rail_clear = H.rail_li + R.nm("li.3")
    two = 2 * R.nm("licon.1") + R.nm("licon.2")
    nstrap_bottom = H.ndiff_top - R.nm("licon.5c") - two - R.nm("li.5")
    if nstrap_bottom < rail_clear:
        raise EtchError("template: li1 over two N contacts comes within li.3 of the VGND rail: raise ndiff_top")
    if H.pad_top > H.pdiff_bottom - R.nm("licon.9") + R.nm("licon.8a"):
        raise EtchError("template: gate contact too close to P diffusion (licon.9): raise pdiff_bottom")
    # the side-extended contact: licon.9 and li.3 bind (rules.yaml side_contact_slack); licon.14, li.3 to the
    # P straps and poly.4 of its pad must hold too
    side_top = H.side_li_top - R.nm("li.5o")
    if side_top + R.nm("licon.9") > H.pdiff_bottom:
        raise EtchError("template: side gate contact too close to P diffusion (licon.9): raise pdiff_bottom")
    if H.side_licon - H.ndiff_top < R.nm("licon.14"):
        raise EtchError("template: side gate contact too close to N diffusion (licon.14): lower ndiff_top")
    if H.pstrap_bottom - H.side_li_top < R.nm("li.3"):
        raise EtchError("template: side gate contact li1 within li.3 of the P straps: raise pdiff_bottom")
    if H.side_pad_bottom - H.ndiff_top < R.nm("poly.4") or H.pdiff_bottom - H.side_pad_top < R.nm("poly.4"):
        raise EtchError("template: side gate contact poly within poly.4 of a diffusion: move the fixed heights")
    w_min = R.device("sky130_fd_pr__nfet_01v8")["w_min"]
    if H.ndiff_top - H.ndiff_min_bottom < nm(w_min):
        raise EtchError(f"template: no room for a {w_min} um N device")


check_template()


def _li_grid(axis: str, end: int) -> list[int]:
    """The li1 grid's points along `axis` ('x' or 'y') from its offset up to `end` (nm, exclusive)."""
    g = R.t("li1_grid")
    return list(range(nm(g[f"{axis}_offset"]), end, nm(g[f"{axis}_pitch"])))


def li_grid_x(width: int) -> list[int]:
    return _li_grid("x", width)


def li_grid_y() -> list[int]:
    return _li_grid("y", HEIGHT)


def nwell_overhang() -> int:
    """How far a logic cell's nwell reaches past its left and right edges: a P diffusion may come half of
    difftap.3 (rounded up to the grid) near the edge, so that two cells' diffusions keep difftap.3; at the open
    end of a block's row no neighbour continues the nwell, and difftap.8 must hold inside the cell's own."""
    return max(0, R.nm("difftap.8") - -(-R.nm("difftap.3") // 2 // 5) * 5)


def tap_implant_inset() -> int:
    """Height of the logic-implant strips along the rails of a tap cell."""
    return max(R.nm("psdm.2"), R.nm("nsdm.2"))


def draw_frame(d: Drawer, sites: int, kind: str = "logic", li_rails: bool = True) -> int:
    """Boundary, areaid, rails (met1, and li1 with mcons), nwell and implant bands.

    kind: 'logic' (nsdm below the well edge, psdm above), 'tap' (the reverse: P-tap below,
    N-tap above), 'fill' (as logic, without li1 rails).  Returns the width in nm.
    """
    if sites < 1 or int(sites) != sites:
        raise EtchError(f"cell width {sites} sites: use a whole number of sites >= 1")
    w = sites * SITE
    d.box("prboundary", 0, 0, w, HEIGHT)
    d.box("areaid_sc", 0, 0, w, HEIGHT)
    m1 = H.rail_m1
    for y, net in ((0, "VGND"), (HEIGHT, "VPWR")):
        d.box("met1", 0, y - m1, w, y + m1)
        d.box("met1_pin", 0, y - m1, w, y + m1)
        d.text("met1_label", net, w // 2, y)
        if li_rails:
            d.box("li1", 0, y - H.rail_li, w, y + H.rail_li)
            # one mcon per site centre; cells of >= 2 sites therefore have >= 2 on each rail
            s = R.nm("ct.1")
            for k in range(sites):
                xc = k * SITE + SITE // 2
                d.box("mcon", xc - s // 2, y - s // 2, xc - s // 2 + s, y - s // 2 + s)
    ov = nwell_overhang() if kind == "logic" else 0
    d.box("nwell", -ov, H.well, w + ov, HEIGHT)
    # body labels: VPB on the nwell, VNB on the substrate (pwell) below it
    d.box("nwell_pin", 0, H.well, w, HEIGHT)
    d.text("nwell_label", "VPB", w // 2, (H.well + HEIGHT) // 2)
    d.box("pwell_pin", 0, 0, w, H.well)
    d.text("pwell_label", "VNB", w // 2, H.well // 2)
    if kind in ("logic", "fill"):
        # fill cells carry the logic implant bands too, so that no two bands meet corner to corner
        d.box("nsdm", 0, 0, w, H.well)
        d.box("psdm", 0, H.well, w, HEIGHT)
    elif kind == "tap":
        # the tap's implant boundary sits psdm.1 below the logic cells' one, so that the
        # neighbours' nsdm merges with ours instead of touching it at a corner
        # and, at both rails, it carries the logic cells' implant (nsdm at VGND, psdm at VPWR) in a
        # strip one implant width tall, so that every cell meets the rails with the same implant
        split = H.well - R.nm("psdm.1")
        inset = tap_implant_inset()
        d.box("nsdm", 0, 0, w, inset)
        d.box("psdm", 0, inset, w, split)
        d.box("nsdm", 0, split, w, HEIGHT - inset)
        d.box("psdm", 0, HEIGHT - inset, w, HEIGHT)
    else:
        raise EtchError(f"frame kind '{kind}' unknown: use logic, tap or fill")
    return w
