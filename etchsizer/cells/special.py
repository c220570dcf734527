"""Tap and fill cells (no devices): the tap cell carries the N-tap (VPWR) and P-tap (VGND)."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..errors import EtchError
from ..tech.pcells import Drawer, draw_tap, draw_tap_column, place
from ..tech.rules import RULES as R
from ..tech.template import H, HEIGHT, draw_frame
from .params import Params
from .pins import new_layout
from .registry import Kit, family


@dataclass(frozen=True, kw_only=True)
class TapParams(Params):
    sites: int | None = None              # default: the rule table's tap_sites


@dataclass(frozen=True, kw_only=True)
class FillParams(Params):
    sites: int


@family("tap", params=TapParams, role="tap", kit=Kit("tapvpwrvgnd_1"))
def tap(name: str, p: TapParams):
    return tap_cell(name, p.sites)


@family("fill", params=FillParams, role="fill", kit=Kit("fill_{s}"))
def fill(name: str, p: FillParams):
    return fill_cell(name, p.sites)


def tap_cell(name: str, sites: int | None = None, layout: db.Layout | None = None):
    """P-tap near VGND and N-tap near VPWR, each with >= 2 licons, strapped in li1 to the rails.

    The P-tap is a row (licons along x) psd.5a inside the cell edges: the implant band is the cell's, and
    a neighbour's diffusion keeps psd.5a on its side.  The N-tap is a column (licons along y) difftap.10
    inside the cell edges, since at a row end the nwell ends at the tap's edge."""
    sites = sites or R.t("tap_sites")
    layout = layout or new_layout()
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)
    w = draw_frame(d, sites, "tap")
    lic, e7 = R.nm("licon.1"), R.nm("licon.7")
    from ..tech.template import tap_implant_inset
    inset = tap_implant_inset()
    # P-tap row: inside the tap's P implant (above the VGND strip) by psd.5a
    x1, x2 = R.nm("psd.5a"), w - R.nm("psd.5a")
    yp = inset + R.nm("psd.5a") + e7 + lic // 2
    if yp + lic // 2 + e7 > H.well - R.nm("difftap.11"):
        raise EtchError("tap cell: P-tap does not clear the nwell (difftap.11): move well_edge")
    place(layout, cell, "tap", {"kind": "p", "length": (x2 - x1) / 1000, "implant": False}, x1, yp)
    t = draw_tap(_Geom(), "p", x1, x2, yp, implant=False)
    d.box("li1", t["li"].left, 0, t["li"].right, t["li"].top)
    # N-tap column: difftap.10 inside the nwell (at the cell's sides and above the well edge), psd.5a inside
    # the N implant (below the VPWR strip); centred in the cell
    xc = w // 2
    if xc - lic // 2 - R.nm("licon.5a") < R.nm("difftap.10"):
        raise EtchError(f"tap cell: {sites} sites are too narrow for an N-tap column inside the nwell (difftap.10)")
    y1 = -(-max(H.well + R.nm("difftap.10"), H.well - R.nm("psdm.1") + R.nm("psd.5a")) // 5) * 5
    y2 = HEIGHT - inset - R.nm("psd.5a")
    place(layout, cell, "tap", {"kind": "n", "length": (y2 - y1) / 1000, "implant": False, "vertical": True}, xc, y1)
    t = draw_tap_column(_Geom(), "n", xc, y1, y2)
    d.box("li1", t["li"].left, t["li"].bottom, t["li"].right, HEIGHT)
    cell.flatten(True)
    return layout, cell


class _Geom(Drawer):
    def __init__(self):
        self._idx = {}

    def box(self, layer, x1, y1, x2, y2):
        return db.Box(x1, y1, x2, y2)


def fill_cell(name: str, sites: int, layout: db.Layout | None = None):
    """Rails on met1 and the nwell band only (no li1 rail: a 1-site cell has room for one mcon)."""
    layout = layout or new_layout()
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)
    draw_frame(d, sites, "fill", li_rails=False)
    return layout, cell
