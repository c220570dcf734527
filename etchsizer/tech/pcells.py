"""Our own device PCells for sky130A, drawn with klayout.db from the relaxed rule table.

Each device is a pure function of its parameters (``draw_mos``, ``draw_tap``,
``draw_poly_contact``, ``draw_via_stack``) and is also wrapped as a real KLayout PCell
(PCellDeclarationHelper) in the registered library ``etchsizer`` so that it opens in the
KLayout GUI.  Every connection gets at least two cuts; a device too narrow for two
contacts is refused with a clear error.

All coordinates are integer nm (dbu 0.001 um).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..errors import EtchError
from .layers import gds
from .rules import RULES as R, nm

DBU = 0.001


class Drawer:
    """Adds boxes on named layers to one cell."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self._idx: dict[str, int] = {}

    def li(self, name: str) -> int:
        if name not in self._idx:
            self._idx[name] = self.layout.layer(*gds(name))
        return self._idx[name]

    def box(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> db.Box:
        if x2 <= x1 or y2 <= y1:
            raise EtchError(f"empty {layer} box ({x1},{y1})-({x2},{y2}): a generator bug, report it")
        for v in (x1, y1, x2, y2):
            if v % 5:
                raise EtchError(f"{layer} box ({x1},{y1})-({x2},{y2}) is off the 5 nm grid: a generator bug, report it")
        b = db.Box(x1, y1, x2, y2)
        self.cell.shapes(self.li(layer)).insert(b)
        return b

    def text(self, layer: str, label: str, x: int, y: int) -> None:
        self.cell.shapes(self.li(layer)).insert(db.Text(label, db.Trans(x, y)))


class GeomOnly(Drawer):
    """A Drawer that draws nothing: returns the boxes a drawing function would draw."""

    def __init__(self):
        self._idx = {}

    def box(self, layer, x1, y1, x2, y2):
        return db.Box(x1, y1, x2, y2)

    def text(self, layer, label, x, y):
        pass


def snap(v: float | int) -> int:
    """Round down to the 5 nm manufacturing grid."""
    return int(v) // 5 * 5


def cut_positions(lo: int, hi: int, size: int, space: int, enclosure: int, minimum: int = 2, what: str = "") -> list[int]:
    """Lower edges of as many cuts as fit in [lo, hi] with the enclosure at both ends, centred.

    Raises EtchError if fewer than ``minimum`` fit.
    """
    room = hi - lo - 2 * enclosure
    n = (room - size) // (size + space) + 1 if room >= size else 0
    if n < minimum:
        need = minimum * size + (minimum - 1) * space + 2 * enclosure
        raise EtchError(f"{what or 'shape'} is {(hi - lo) / 1000:.3f} um, too small for {minimum} contacts: "
                        f"make it at least {need / 1000:.3f} um")
    used = n * size + (n - 1) * space
    start = snap(lo + enclosure + (room - used) // 2)
    return [start + k * (size + space) for k in range(n)]


# ----------------------------------------------------------------------------
# MOS device
# ----------------------------------------------------------------------------

@dataclass
class MosGeom:
    """Where a drawn device's terminals lie (nm)."""
    sd_x: list[int]                      # S/D column centres
    gate_x: list[int]                    # gate centres
    diff: db.Box
    straps: list[db.Box]                 # li1 strap over each S/D column (None if not contacted)
    gate_y: tuple[int, int]              # poly extent of the gates
    pitch: int
    l: int
    extra: dict = field(default_factory=dict)


def mos_pitch(l: float) -> int:
    """Gate pitch of a fingered device: gate + two licon-to-gate spacings + one licon."""
    return nm(l) + 2 * R.nm("licon.11") + R.nm("licon.1")


def min_width_two_contacts() -> float:
    return (2 * R.nm("licon.1") + R.nm("licon.2") + 2 * R.nm("licon.5c")) / 1000


def check_device(model: str, w: float, l: float, nf: int) -> dict:
    dev = R.device(model)
    if l < dev["l_min"] - 1e-9:
        raise EtchError(f"{model}: l={l} um is below the kit minimum {dev['l_min']} um: use l >= {dev['l_min']}")
    if w < dev["w_min"] - 1e-9:
        raise EtchError(f"{model}: w={w} um is below the kit minimum {dev['w_min']} um: use w >= {dev['w_min']}")
    wmin2 = min_width_two_contacts()
    if w < wmin2 - 1e-9:
        raise EtchError(f"{model}: w={w} um is too narrow for two licons per terminal: use w >= {wmin2:.3f} um "
                        f"(or a longer, wider keeper)")
    if nf < 1 or int(nf) != nf:
        raise EtchError(f"{model}: fingers nf={nf} must be a whole number >= 1")
    for v, what in ((w, "w"), (l, "l")):
        if nm(v) % 5:
            raise EtchError(f"{model}: {what}={v} um is off the 5 nm grid: round it to 0.005 um")
    if (mos_pitch(l) // 2) % 5:
        raise EtchError(f"{model}: l={l} um puts the gate centre off the 5 nm grid: use l in steps of 0.01 um")
    return dev


# a terminal of ``draw_mos(contacts=...)``: uncontacted, but at the contacted pitch (an inner series node
# across from a contacted node of the other side's strip, whose gates it must line up with)
WIDE = "wide"
_CONTACT_CODES = {"1": True, "0": False, "w": WIDE}


def contact_code(c) -> str:
    """One terminal of ``contacts`` as the mos PCell's parameter character (1, 0 or w)."""
    if c is True or c is False:
        return "1" if c else "0"
    if c == WIDE:
        return "w"
    raise EtchError(f"S/D terminal {c!r}: use True, False or WIDE")


def draw_mos(d: Drawer, model: str, w: float, l: float, nf: int, x0: int = 0, y0: int = 0,
             ext_bottom: int | None = None, ext_top: int | None = None,
             contact_align: str = "center", contacts: list | None = None,
             wells: bool = True) -> MosGeom:
    """A fingered MOS device: diffusion, gates, two or more licons on every S/D with a li1 strap.

    x0 is the centre of the first S/D column, y0 the bottom of the diffusion.  ``contacts`` (one flag per
    S/D): an inner S/D without contacts is a series node at the gate spacing (l + poly.2); an outer one keeps
    the contacted geometry and must share its diffusion with a neighbour's contacted S/D of its net (the
    caller's job: ``Plan.fit_tstrip``).  Gates extend
    ``ext_bottom``/``ext_top`` beyond the diffusion (at least poly.8).  ``wells`` also draws the
    implant, nwell and threshold layers around the device (for a standalone device; cell
    generators draw those as row bands).  ``contacts``: per S/D terminal True (contacted), False
    (uncontacted, gates l + poly.2 apart) or WIDE (uncontacted at the contacted pitch).
    """
    dev = check_device(model, w, l, nf)
    W, L = nm(w), nm(l)
    pitch = mos_pitch(l)
    lic, e5c = R.nm("licon.1"), R.nm("licon.5c")
    endcap = R.nm("poly.8")
    ext_bottom = endcap if ext_bottom is None else ext_bottom
    ext_top = endcap if ext_top is None else ext_top
    if ext_bottom < endcap or ext_top < endcap:
        raise EtchError(f"{model}: gate extension below poly.8 ({endcap / 1000} um): a generator bug, report it")
    half_sd = lic // 2 + e5c                       # outer S/D: licon half + enclosure
    contacts = [True] * (nf + 1) if contacts is None else list(contacts)
    if len(contacts) != nf + 1 or any(c is not True and c is not False and c != WIDE for c in contacts) or \
            contacts[0] == WIDE or contacts[-1] == WIDE:
        raise EtchError(f"{model}: contacts must name all {nf + 1} S/D terminals (True, False or WIDE; WIDE inner "
                        "only)")
    # an outer S/D without licons is the caller's to share with a neighbour's contacted one (Plan.strip checks)
    # an uncontacted inner S/D (a series node made by shared diffusion) takes the gate spacing only
    tight = nm(l) + R.nm("poly.2")
    gate_x = [x0 + pitch // 2]
    for k in range(1, nf):
        gate_x.append(gate_x[-1] + (tight if contacts[k] is False else pitch))
    sd_x = [x0] + [(gate_x[k - 1] + gate_x[k]) // 2 for k in range(1, nf)] + [gate_x[-1] + pitch // 2]
    diff = d.box("diff", x0 - half_sd, y0, sd_x[-1] + half_sd, y0 + W)
    for gx in gate_x:
        d.box("poly", gx - L // 2, y0 - ext_bottom, gx + L // 2, y0 + W + ext_top)
    # contacts: along y, aligned to one edge or centred
    step = lic + R.nm("licon.2")
    n = (W - 2 * e5c - lic) // step + 1
    if n < 2:
        raise EtchError(f"{model}: w={w} too narrow for two licons: use w >= {min_width_two_contacts():.3f} um")
    used = n * lic + (n - 1) * R.nm("licon.2")
    if contact_align == "top":
        ybot = y0 + W - e5c - used
    elif contact_align == "bottom":
        ybot = y0 + e5c
    else:
        ybot = snap(y0 + (W - used) // 2)
    ys = [ybot + k * step for k in range(n)]
    li_side, li_end = R.nm("li.5o"), R.nm("li.5")
    straps = []
    for k, x in enumerate(sd_x):
        if contacts[k] is not True:
            straps.append(None)
            continue
        for y in ys:
            d.box("licon1", x - lic // 2, y, x + lic // 2, y + lic)
        straps.append(d.box("li1", x - lic // 2 - li_side, ys[0] - li_end, x + lic // 2 + li_side, ys[-1] + lic + li_end))
    if wells:
        enc = R.nm("psd.5a")
        d.box("nsdm" if dev["type"] == "n" else "psdm", diff.left - enc, diff.bottom - enc, diff.right + enc, diff.top + enc)
        if dev["type"] == "p":
            enc_w = R.nm("difftap.8")
            d.box("nwell", diff.left - enc_w, diff.bottom - enc_w, diff.right + enc_w, diff.top + enc_w)
        if dev["implant"]:
            enc_v = R.nm("hvtp.4") if dev["implant"] == "hvtp" else R.nm("lvtn.3a")
            d.box(dev["implant"], diff.left - enc_v, diff.bottom - enc_v, diff.right + enc_v, diff.top + enc_v)
    return MosGeom(sd_x, gate_x, diff, straps, (y0 - ext_bottom, y0 + W + ext_top), pitch, L)


# ----------------------------------------------------------------------------
# Poly (gate) contact: two licons stacked vertically, poly pad, li1 pad
# ----------------------------------------------------------------------------

def poly_contact_size(n: int = 2) -> tuple[int, int]:
    """(width, height) in nm of the poly pad of an n-licon vertical gate contact."""
    lic = R.nm("licon.1")
    h = n * lic + (n - 1) * R.nm("licon.2") + 2 * R.nm("licon.8a")
    wdt = lic + 2 * R.nm("licon.8")
    return wdt, h


def draw_poly_contact(d: Drawer, xc: int, y_licon: int, n: int = 2, npc: bool = True, side: bool = False) -> dict:
    """A gate contact: ``n`` (>= 2) licons stacked at x=xc from y=y_licon up, with poly and li1 pads.

    ``side``: the compact kit's contact, whose li1 takes li.5 left and right of the licons and li.5o above
    and below (so it is short enough to sit between the N and P straps of any column)."""
    if n < 2:
        raise EtchError(f"a gate contact needs at least two licons (asked for {n}): use n >= 2")
    lic, sp = R.nm("licon.1"), R.nm("licon.2")
    ys = [y_licon + k * (lic + sp) for k in range(n)]
    for y in ys:
        d.box("licon1", xc - lic // 2, y, xc + lic // 2, y + lic)
    top = ys[-1] + lic
    e8, e8a = R.nm("licon.8"), R.nm("licon.8a")
    poly = d.box("poly", xc - lic // 2 - e8, y_licon - e8a, xc + lic // 2 + e8, top + e8a)
    ex, ey = (R.nm("li.5"), R.nm("li.5o")) if side else (R.nm("li.5o"), R.nm("li.5"))
    li = d.box("li1", xc - lic // 2 - ex, y_licon - ey, xc + lic // 2 + ex, top + ey)
    out = {"poly": poly, "li": li, "licons": ys}
    if npc:
        e = R.nm("licon.15")
        out["npc"] = d.box("npc", xc - lic // 2 - e, y_licon - e, xc + lic // 2 + e, top + e)
    return out


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

def draw_tap(d: Drawer, kind: str, x1: int, x2: int, yc: int, implant: bool = True) -> dict:
    """A row of tap diffusion (kind 'n': N-tap for VPWR in nwell, 'p': P-tap for VGND), >= 2 licons along x."""
    if kind not in ("n", "p"):
        raise EtchError(f"tap kind '{kind}' unknown: use 'n' (N-tap) or 'p' (P-tap)")
    lic = R.nm("licon.1")
    e7 = R.nm("licon.7")
    xs = cut_positions(x1, x2, lic, R.nm("licon.2"), R.nm("licon.5a"), what="tap")
    y1 = yc - lic // 2 - e7
    y1 = snap(y1)
    ylic = y1 + e7
    y2 = ylic + lic + e7
    tap = d.box("tap", x1, y1, x2, y2)
    for x in xs:
        d.box("licon1", x, ylic, x + lic, ylic + lic)
    li = d.box("li1", xs[0] - R.nm("li.5"), ylic - R.nm("li.5o"), xs[-1] + lic + R.nm("li.5"), ylic + lic + R.nm("li.5o"))
    if implant:
        enc = R.nm("psd.5a")
        d.box("nsdm" if kind == "n" else "psdm", x1 - enc, y1 - enc, x2 + enc, y2 + enc)
        if kind == "n":
            enc_w = R.nm("difftap.10")
            d.box("nwell", x1 - enc_w, y1 - enc_w, x2 + enc_w, y2 + enc_w)
    return {"tap": tap, "li": li, "licons": xs}


def draw_tap_column(d: Drawer, kind: str, xc: int, y1: int, y2: int) -> dict:
    """A column of tap diffusion centred at x = xc from y1 to y2: >= 2 licons stacked along y, licon.7 at
    the ends and licon.5a at the sides (as narrow as a tap with two contacts gets), a li1 strap over them."""
    if kind not in ("n", "p"):
        raise EtchError(f"tap kind '{kind}' unknown: use 'n' (N-tap) or 'p' (P-tap)")
    lic, e5a = R.nm("licon.1"), R.nm("licon.5a")
    ys = cut_positions(y1, y2, lic, R.nm("licon.2"), R.nm("licon.7"), what="tap column")
    x1 = xc - lic // 2 - e5a
    tap = d.box("tap", x1, y1, x1 + lic + 2 * e5a, y2)
    for y in ys:
        d.box("licon1", xc - lic // 2, y, xc - lic // 2 + lic, y + lic)
    li = d.box("li1", xc - lic // 2 - R.nm("li.5o"), ys[0] - R.nm("li.5"), xc - lic // 2 + lic + R.nm("li.5o"),
               ys[-1] + lic + R.nm("li.5"))
    return {"tap": tap, "li": li, "licons": ys}


# ----------------------------------------------------------------------------
# Cut arrays and via stacks (li1 -> met1 -> met2)
# ----------------------------------------------------------------------------

CUTS = {
    # cut layer: (size rule, space rule, lower metal, lower enclosure (all, two opposite), upper metal, upper enclosure)
    "mcon": ("ct.1", "ct.2", "li1", ("ct.4", "ct.4"), "met1", ("m1.4", "m1.5")),
    "via": ("via.1a", "via.2", "met1", ("via.4a", "via.5a"), "met2", ("m2.4", "m2.5")),
}


def draw_cut_row(d: Drawer, cut: str, xc: int, yc: int, n: int = 2, horizontal: bool = True) -> dict:
    """``n`` (>= 2) cuts of ``cut`` in a row centred at (xc, yc), with both metals enclosing them."""
    if n < 2:
        raise EtchError(f"a {cut} connection needs at least two cuts (asked for {n}): use n >= 2")
    if cut not in CUTS:
        raise EtchError(f"cut layer '{cut}' unknown: use one of {sorted(CUTS)}")
    size_r, space_r, low, (low_a, low_b), up, (up_a, up_b) = CUTS[cut]
    s, sp = R.nm(size_r), R.nm(space_r)
    length = n * s + (n - 1) * sp
    boxes = []
    for k in range(n):
        off = -length // 2 + k * (s + sp)
        off = snap(off) if off >= 0 else -snap(-off)
        if horizontal:
            boxes.append(d.box(cut, xc + off, yc - s // 2, xc + off + s, yc - s // 2 + s))
        else:
            boxes.append(d.box(cut, xc - s // 2, yc + off, xc - s // 2 + s, yc + off + s))
    bb = db.Box()
    for b in boxes:
        bb += b
    out = {"cuts": boxes}
    for metal, ea, eb in ((low, low_a, low_b), (up, up_a, up_b)):
        a, b2 = R.nm(ea), R.nm(eb)
        # the larger enclosure along the row's ends, the smaller across
        if horizontal:
            out[metal] = d.box(metal, bb.left - b2, bb.bottom - a, bb.right + b2, bb.top + a)
        else:
            out[metal] = d.box(metal, bb.left - a, bb.bottom - b2, bb.right + a, bb.top + b2)
    return out


def draw_via_stack(d: Drawer, xc: int, yc: int, top: str = "met2", n: int = 2) -> dict:
    """li1 -> met1 (mcon) and, if top is met2, met1 -> met2 (via), each with ``n`` cuts."""
    if top not in ("met1", "met2"):
        raise EtchError(f"via stack top '{top}' unknown: use met1 or met2")
    out = {"mcon": draw_cut_row(d, "mcon", xc, yc, n)}
    if top == "met2":
        out["via"] = draw_cut_row(d, "via", xc, yc, n)
    return out


# ----------------------------------------------------------------------------
# KLayout PCell wrappers, registered in library "etchsizer"
# ----------------------------------------------------------------------------

MODELS = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


class MosPCell(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("model", self.TypeString, "Device", default=MODELS[0],
                   choices=[(m, m) for m in MODELS])
        self.param("w", self.TypeDouble, "Width per finger (um)", default=0.74)
        self.param("l", self.TypeDouble, "Length (um)", default=R.device(MODELS[0])["l_min"])
        self.param("nf", self.TypeInt, "Fingers", default=1)
        self._extra()

    def _extra(self):
        endcap = R["poly.8"]
        self.param("ext_bottom", self.TypeDouble, "Gate extension below (um)", default=endcap)
        self.param("ext_top", self.TypeDouble, "Gate extension above (um)", default=endcap)
        self.param("align", self.TypeString, "Contacts aligned", default="center",
                   choices=[("centre", "center"), ("top", "top"), ("bottom", "bottom")])
        self.param("wells", self.TypeBoolean, "Draw implant and well", default=True)
        self.param("contacts", self.TypeString, "Contacted S/D (1/0/w per terminal; empty: all)", default="")

    def display_text_impl(self):
        return f"{self.model} w={self.w} l={self.l} nf={self.nf}"

    def produce_impl(self):
        draw_mos(Drawer(self.layout, self.cell), self.model, self.w, self.l, self.nf,
                 ext_bottom=nm(self.ext_bottom), ext_top=nm(self.ext_top), contact_align=self.align,
                 contacts=[_CONTACT_CODES[c] for c in self.contacts] if self.contacts else None, wells=self.wells)


class KeeperPCell(MosPCell):
    """A narrow long-channel hvt pfet keeper (weak by length, still two contacts per terminal)."""

    def __init__(self):
        db.PCellDeclarationHelper.__init__(self)
        self.param("model", self.TypeString, "Device", default="sky130_fd_pr__pfet_01v8_hvt",
                   choices=[(m, m) for m in MODELS])
        self.param("w", self.TypeDouble, "Width (um)", default=round(min_width_two_contacts(), 3))
        self.param("l", self.TypeDouble, "Length (um)", default=1.0)
        self.param("nf", self.TypeInt, "Fingers", default=1)
        self._extra()


class TapPCell(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Tap", default="p", choices=[("P-tap (VGND)", "p"), ("N-tap (VPWR)", "n")])
        self.param("length", self.TypeDouble, "Length (um)", default=0.66)
        self.param("implant", self.TypeBoolean, "Draw implant and well", default=True)
        self.param("vertical", self.TypeBoolean, "Licons stacked along y (a tap column, no implant)", default=False)

    def produce_impl(self):
        if self.vertical:
            draw_tap_column(Drawer(self.layout, self.cell), self.kind, 0, 0, nm(self.length))
        else:
            draw_tap(Drawer(self.layout, self.cell), self.kind, 0, nm(self.length), 0, implant=self.implant)


class ViaStackPCell(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("top", self.TypeString, "Top metal", default="met2", choices=[("met1", "met1"), ("met2", "met2")])
        self.param("cuts", self.TypeInt, "Cuts per level", default=2)

    def produce_impl(self):
        draw_via_stack(Drawer(self.layout, self.cell), 0, 0, self.top, self.cuts)


class PolyContactPCell(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("cuts", self.TypeInt, "Licons", default=2)
        self.param("side", self.TypeBoolean, "li1 extended at the sides (compact kit)", default=False)

    def produce_impl(self):
        draw_poly_contact(Drawer(self.layout, self.cell), 0, 0, self.cuts, side=self.side)


class EtchsizerLibrary(db.Library):
    def __init__(self):
        self.description = "etchsizer sky130A device PCells"
        for name, cls in (("mos", MosPCell), ("keeper", KeeperPCell), ("tap", TapPCell),
                          ("via_stack", ViaStackPCell), ("poly_contact", PolyContactPCell)):
            self.layout().register_pcell(name, cls())
        self.register("etchsizer")


_LIB = None


def library() -> db.Library:
    """Register (once) and return the ``etchsizer`` PCell library."""
    global _LIB
    if _LIB is None:
        _LIB = db.Library.library_by_name("etchsizer") or EtchsizerLibrary()
    return _LIB


def place(layout: db.Layout, cell: db.Cell, pcell: str, params: dict, x: int = 0, y: int = 0) -> db.Instance:
    """Instantiate one of our PCells (by name) in ``cell`` at (x, y) nm."""
    lib = library()
    decl = lib.layout().pcell_declaration(pcell)
    if decl is None:
        raise EtchError(f"PCell '{pcell}' is not in library etchsizer: use mos, keeper, tap, via_stack or poly_contact")
    if {"model", "w", "l", "nf"} <= set(params):
        # the device's own checks before KLayout runs the PCell (whose errors come wrapped in its trace)
        check_device(params["model"], params["w"], params["l"], params["nf"])
    pid = layout.add_pcell_variant(lib, decl.id(), params)
    return cell.insert(db.CellInstArray(pid, db.Trans(x, y)))
