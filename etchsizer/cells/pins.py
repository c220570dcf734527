"""What every generator's cell shares: a new layout, li1 routing with a spacing check, pin shapes on the
li1 grid (reachable by a router's via), and labels on the inner nets (used by cmos.py and plan.py)."""
from __future__ import annotations

import klayout.db as db

from ..errors import EtchError
from ..tech.pcells import Drawer
from ..tech.rules import RULES as R, nm
from ..tech.template import H, HEIGHT, li_grid_x, li_grid_y

RAILS = ("VGND", "VPWR")


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


class Router:
    """li1 shapes per net with a spacing check against other nets and the cell edges."""

    def __init__(self, width: int):
        self.width = width
        self.shapes: list[tuple[str, db.Box]] = []

    def conflicts(self, net: str, b: db.Box) -> list[str]:
        sp = R.nm("li.3")
        out = []
        grown = b.enlarged(sp - 1, sp - 1)
        for n, o in self.shapes:
            if n != net and grown.overlaps(o):
                out.append(n)
        half = -(-sp // 2)
        if b.left < half or b.right > self.width - half:
            # shapes at the side edges would come within li.3 of a neighbour's
            if not (net in RAILS and (b.bottom < H.rail_li or b.top > HEIGHT - H.rail_li)):
                out.append("<cell edge>")
        return out

    def add(self, net: str, b: db.Box, d: Drawer, check: bool = True) -> db.Box:
        if check:
            c = self.conflicts(net, b)
            if c:
                raise EtchError(f"li1 for net {net} at {b} comes within li.3 of {', '.join(sorted(set(c)))}: "
                                f"change the cell's column plan")
        self.shapes.append((net, b))
        d.box("li1", b.left, b.bottom, b.right, b.top)
        return b

    def net_boxes(self, net: str) -> list[db.Box]:
        return [b for n, b in self.shapes if n == net]


def add_pin(cell: str, net: str, rt: Router, d: Drawer, met1: list[tuple[str, db.Box]] | None = None) -> None:
    """Put a pin shape and label on ``net``'s li1 over a li1 grid point (adding a li1 tab if needed).

    ``met1``: the cell's met1 shapes (all nets, rails included).  When given, the pin goes only where a
    router's via stack (``via_clear``) fits on it without coming within met1 spacing of any of them, so
    that the router can reach the pin from met1.  If no grid point of the net's li1 (or a horizontal
    tab to one) is free, the pin goes on the net's own li1 at a S/D or pad column (a half track of the
    li1 grid, on a met1 track), extending that column's li1 up or down to it if needed."""
    land = R.nm("ct.1") // 2 + R.nm("ct.4")          # a pin must hold an mcon landing around the point
    boxes = rt.net_boxes(net)
    if not boxes:
        raise EtchError(f"{cell}: pin {net} has no li1")
    gx, gy = li_grid_x(rt.width), li_grid_y()

    def free(x: int, y: int) -> bool:
        return met1 is None or via_clear(met1, x, y, land)
    # 1) a grid point already inside the net's li1
    for b in boxes:
        for y in gy:
            for x in gx:
                if b.left <= x - land and x + land <= b.right and b.bottom <= y - land and y + land <= b.top \
                        and free(x, y):
                    return _pin(d, net, x, y, land)
    # 2) a horizontal tab from a box to the nearest grid column
    best = None
    for b in boxes:
        for y in gy:
            if not (b.bottom <= y - land and y + land <= b.top):
                continue
            for x in gx:
                tab = db.Box(min(b.left, x - land), y - land, max(b.right, x + land), y + land)
                if not rt.conflicts(net, tab) and _apart(rt, net, tab) and free(x, y):
                    cost = abs(x - b.center().x)
                    if best is None or cost < best[0]:
                        best = (cost, tab, x, y)
    # 3) only with met1: a column of the net's li1 (one pin wide) at a grid row, inside it or extended to it
    if best is None and met1 is not None:
        for b in boxes:
            if b.width() != 2 * land:
                continue
            x = b.center().x
            for y in gy:
                ext = db.Box(b.left, min(b.bottom, y - land), b.right, max(b.top, y + land))
                if free(x, y) and not rt.conflicts(net, ext) and _apart(rt, net, ext):
                    cost = ext.height() - b.height()
                    if best is None or cost < best[0]:
                        best = (cost, ext, x, y)
    if best is None:
        why = " where a via from met1 clears the cell's met1" if met1 is not None else ""
        raise EtchError(f"{cell}: no li1 grid point reachable for pin {net}{why}: widen the cell or move the net")
    _, tab, x, y = best
    # a tab must also meet the li1 minimum width and area: it is 2*land tall
    if tab not in boxes:
        rt.add(net, tab, d)
    _pin(d, net, x, y, land)


def _apart(rt: Router, net: str, b: db.Box) -> bool:
    """True if li1 box b (a pin's tab or extension) adds no li.3 space or notch to its own net's li1: a tab
    that stops short of another shape of the net leaves a gap, or a notch where the two are joined
    elsewhere, narrower than li.3."""
    sp = R.nm("li.3")
    own = db.Region([o for o in rt.net_boxes(net)])
    with_b = (own + db.Region(b)).merged()
    return with_b.space_check(sp).count() <= own.merged().space_check(sp).count()


def router_via_pads() -> tuple[tuple[int, int], ...]:
    """Half sizes (x, y; nm) of the met1 a router puts on a li1 pin: the L1M1 via's pad (mcon, m1.5 / m1.4 at the
    kit's minimum) with an M1M2 via stacked on it (via.1a, via.5a / via.4a), since a block whose lowest routing
    layer is met2 goes up at once.  Per axis the larger of the two.  The M1M2 via is OpenROAD's default one for
    the platform's horizontal met1, long in x (via.5a across x): issue 16's allcells run left two met1 spacing
    faults 0.11 um from met1 0.27 um beside a pin's centre, where only the via turned round would have fitted."""
    h, hv = R.nm("ct.1") // 2, R.nm("via.1a") // 2
    wide = max(h + nm(R.minimum("m1.5")), hv + nm(R.minimum("via.5a")))
    narrow = max(h + nm(R.minimum("m1.4")), hv + nm(R.minimum("via.4a")))
    return ((wide, narrow),)


def _apart_by(b: db.Box, met1: list[tuple[str, db.Box]], sp: int) -> bool:
    """Every shape of ``met1`` at least ``sp`` from box ``b`` (Euclidean at the corners, as the router and the
    sign-off DRC measure)."""
    for _, o in met1:
        dx = max(o.left - b.right, b.left - o.right, 0)
        dy = max(o.bottom - b.top, b.bottom - o.top, 0)
        if dx * dx + dy * dy < sp * sp:
            return False
    return True


def _pad_clear(met1: list[tuple[str, db.Box]], cx: int, cy: int, pads, sp: int) -> bool:
    return any(_apart_by(db.Box(cx - ax, cy - ay, cx + ax, cy + ay), met1, sp) for ax, ay in pads)


def router_stub() -> tuple[int, int]:
    """(reach, half width) in nm of the met1 stub OpenROAD's pin access asks of a li1 pin besides the via: from the
    pin's centre out to ``router_stub`` (template) in one of the four directions, at the kit's minimum met1 width."""
    return R.tnm("router_stub"), nm(R.minimum("m1.1")) // 2


def _stub_clear(met1: list[tuple[str, db.Box]], cx: int, cy: int, sp: int) -> bool:
    reach, hw = router_stub()
    for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        ex, ey = cx + dx * reach, cy + dy * reach
        stub = db.Box(min(cx, ex), min(cy, ey), max(cx, ex), max(cy, ey)).enlarged(hw * abs(dy), hw * abs(dx))
        if _apart_by(stub, met1, sp):
            return True
    return False


def via_clear(met1: list[tuple[str, db.Box]], x: int, y: int, land: int) -> bool:
    """True if the router can reach the li1 pin square of half-size ``land`` centred on (x, y), where both routing
    tracks cross: its via stack (``router_via_pads``: an M1M2 via on the L1M1 via) at the centre keeps the kit's
    met1 spacing to every shape in ``met1`` (the cell's own met1 is an obstruction to the router, whatever its
    net), so that the router may go straight up to met2; and a met1 stub (``router_stub``) from the centre in one
    of the four directions keeps that spacing too, which OpenROAD's pin access asks of the via before it takes
    the pin.  Issue 16 (docs/decisions.md): two pins whose stack fitted only 20 nm off the centre, with met1 on
    every side, ended the allcells block with DRT-0073 "No access point"; six pins whose stack fitted only off the
    centre but with a met1 way out were reached in allcells, but made the dense shifter_dom block's detailed route
    crawl (134 violations left after five iterations); a pin whose stack fitted at the centre, boxed in by met1
    on three sides within the stub's reach and 0.535 um away on the fourth, had no access point.  ``land``: the
    mcon must fit on the pin."""
    if land < R.nm("ct.1") // 2:
        return False
    sp = nm(R.minimum("m1.2"))
    return _pad_clear(met1, x, y, router_via_pads(), sp) and _stub_clear(met1, x, y, sp)


def _pin(d: Drawer, net: str, x: int, y: int, land: int) -> None:
    d.box("li1_pin", x - land, y - land, x + land, y + land)
    d.text("li1_label", net, x, y)


def label_inner_nets(d: Drawer, li_shapes: list, skip: set) -> None:
    """A li1 text label (not a pin) on every inner net, so that the extracted netlists use the
    schematic's names (X, n1, ...) for them."""
    done = set()
    for net, b in li_shapes:
        if net in skip or net in done:
            continue
        done.add(net)
        c = b.center()
        d.text("li1_label", net, c.x, c.y)
