"""LEF against layout: every PORT RECT of the cell LEF lies on a pin shape of the same net in the GDS.

A li1 RECT must lie inside the layout's li1 pin shapes (67/16) that carry the pin's label (67/5) and on
li1 drawing (67/20); a met1 RECT (VPWR/VGND) inside the met1 pin shapes (68/16) labelled so (68/5) and
on met1 (68/20). Also: every layout pin shape is covered by its LEF pin, each MACRO's SIZE is the
prBoundary, and the LEF holds exactly the cells asked for.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from ..errors import EtchError
from . import lef as L

LAYER_OF = {"li1": ("li1_pin", "li1_label", "li1"), "met1": ("met1_pin", "met1_label", "met1")}


def _pin_regions(cell: db.Cell, lef_layer: str) -> tuple[dict[str, db.Region], db.Region]:
    pin_l, label_l, draw_l = LAYER_OF[lef_layer]
    return L._named_pins(cell, pin_l, label_l), L._region(cell, draw_l).merged()


def _sizes(text: str) -> dict[str, tuple[int, int]]:
    out, mac = {}, None
    for line in text.splitlines():
        tok = line.replace(";", " ").split()
        if tok[:1] == ["MACRO"]:
            mac = tok[1]
        elif tok[:1] == ["SIZE"] and mac:
            out[mac] = (round(float(tok[1]) * 1000), round(float(tok[3]) * 1000))
    return out


def load_gds(path: Path, name: str) -> db.Layout:
    ly = db.Layout()
    ly.read(str(path))
    if ly.cell(name) is None:
        raise EtchError(f"{path} has no cell {name}: rebuild it with `python -m etchsizer build {name}`")
    return ly


def check(lef_text: str, layouts: dict[str, db.Layout]) -> list[str]:
    """Problems (empty when the LEF agrees with the layouts). ``layouts``: cell name -> its layout."""
    pins = L.parse_pins(lef_text)
    sizes = _sizes(lef_text)
    problems = []
    cells = {n: ly.cell(n) for n, ly in layouts.items()}
    for name in sorted(set(pins) - set(cells)):
        problems.append(f"LEF has MACRO {name} which is not in the library")
    for name, cell in cells.items():
        if name not in pins:
            problems.append(f"{name}: no MACRO in the LEF")
            continue
        bnd = L._region(cell, "prboundary").bbox()
        if sizes.get(name) != (bnd.width(), bnd.height()):
            problems.append(f"{name}: LEF SIZE {sizes.get(name)} nm differs from the prBoundary {bnd}")
        regions = {lay: _pin_regions(cell, lay) for lay in LAYER_OF}
        for pin, shapes in pins[name].items():
            for layer, box in shapes:
                if layer not in LAYER_OF:
                    problems.append(f"{name}/{pin}: RECT on {layer}: pins are on li1 or met1")
                    continue
                named, drawn = regions[layer]
                r = db.Region(box)
                own = named.get(pin, db.Region())
                if not (r - own).is_empty():
                    others = [n for n, reg in named.items() if n != pin and not (r & reg).is_empty()]
                    where = f"on pin shapes of {others}" if others else "off every pin shape of that net"
                    problems.append(f"{name}/{pin}: LEF RECT {box} on {layer} lies {where}")
                elif not (r - drawn).is_empty():
                    problems.append(f"{name}/{pin}: LEF RECT {box} on {layer} is not on drawn {layer}")
        for layer in LAYER_OF:
            for pin, reg in regions[layer][0].items():
                have = db.Region()
                for lay, box in pins[name].get(pin, []):
                    if lay == layer:
                        have.insert(box)
                if not (reg - have).is_empty():
                    problems.append(f"{name}/{pin}: layout pin shape on {layer} not covered by the LEF pin")
    return problems


def check_files(lef_path: Path, gds_for: dict[str, Path]) -> list[str]:
    return check(Path(lef_path).read_text(), {n: load_gds(p, n) for n, p in gds_for.items()})
