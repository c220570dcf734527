"""Tap and fill cells (no devices): the tap cell carries the N-tap (VPWR) and P-tap (VGND)."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..errors import EtchError
from ..tech.pcells import Drawer, draw_tap, place
from ..tech.rules import RULES as R
from ..tech.template import H, HEIGHT, SITE, draw_frame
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
    """P-tap near VGND and N-tap near VPWR, each with >= 2 licons, strapped in li1 to the rails."""
    sites = sites or R.t("tap_sites")
    layout = layout or new_layout()
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)
    w = draw_frame(d, sites, "tap")
    # implant band and, at a row end, the nwell edge are the cell edge
    enc = max(R.nm("psd.5a"), R.nm("difftap.10"))
    x1, x2 = enc, w - enc
    # tap rows sit just clear of the rail li1, inside their implant and well bands
    lic, e7 = R.nm("licon.1"), R.nm("licon.7")
    # inside the tap's implant (which stops short of the rails) by psd.5a
    from ..tech.template import tap_implant_inset
    yp = tap_implant_inset() + R.nm("psd.5a") + e7 + lic // 2
    # the nwell ends at the cell top: the N-tap keeps difftap.10 to it
    yn = HEIGHT - max(yp, R.nm("difftap.10") + lic // 2 + e7)
    if yp + lic // 2 + e7 > H.well - R.nm("difftap.11"):
        raise EtchError("tap cell: P-tap does not clear the nwell (difftap.11): move well_edge")
    if yn - lic // 2 - e7 < H.well + R.nm("difftap.10"):
        raise EtchError("tap cell: N-tap not enclosed by the nwell (difftap.10): move well_edge")
    for kind, yc, rail in (("p", yp, 0), ("n", yn, HEIGHT)):
        place(layout, cell, "tap", {"kind": kind, "length": (x2 - x1) / 1000, "implant": False}, x1, yc)
        t = draw_tap(_Geom(), kind, x1, x2, yc, implant=False)
        li = t["li"]
        if rail == 0:
            d.box("li1", li.left, 0, li.right, li.top)
        else:
            d.box("li1", li.left, li.bottom, li.right, HEIGHT)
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
