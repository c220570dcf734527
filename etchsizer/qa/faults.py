"""Damages that touch only copies of data, beside the damage campaign (damage.py imports them).

The product's modules keep no fault: a planted bug in the code is a patch under tests/patches/ that a test
applies to a copy of the package (tests/planted.py); a damage to data is one of these helpers, which read a
view or a layout and write a damaged copy, never the original:

* ``halve_point``: a Liberty text with one table value halved (the re-simulation check and the regeneration
  compare must catch it: the campaign's ``lib_halved``, tests/test_char.py);
* ``cut_net``: a block's merged GDS with its longest routed wire cut (LVS must fail: tests/test_block.py,
  tests/test_shifter.py).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from ..errors import EtchError
from ..tech.layers import gds as layer_of


def _timing(lib, cell: str, output: str, related_pin: str, table: str):
    """The one timing group of cell/output related to ``related_pin`` that holds ``table`` (a dynamic cell has
    two per pin, evaluate and precharge, each with its own tables)."""
    t = [t for t in lib.one("cell", cell).one("pin", output).find("timing")
         if t.attr("related_pin") == related_pin and t.find(table)]
    if len(t) != 1:
        raise EtchError(f"{cell}/{output}: {len(t)} timing groups related to {related_pin} hold {table}: "
                        "name a cell, output, related pin and table of the Liberty (resim.pick_arcs gives them)")
    return t[0]


def halve_point(text: str, cell: str, output: str, related_pin: str, table: str, i: int, j: int) -> tuple[str, float, float]:
    """``text`` with the one value [i][j] of cell/output/related_pin/table halved; only that number's
    characters change (in the writer's own number format), so a compare sees one changed line and
    nothing else.  Returns (text, old value, new value)."""
    from ..char import libparse, liberty
    lib = libparse.parse(text)
    va = [a for a in _timing(lib, cell, output, related_pin, table).one(table).attrs if a.name == "values"]
    if len(va) != 1:
        raise EtchError(f"{cell}/{output} {table}: {len(va)} values attributes: check the Liberty's {table} group")
    s, e = va[0].span
    seg = text[s:e]
    rows = list(re.finditer(r'"([^"]*)"', seg))
    row = rows[i]
    toks = list(re.finditer(r'[^,\s]+', row.group(1)))
    tok = toks[j]
    old = float(tok.group(0))
    new_s = liberty.num(old / 2.0)
    a = s + row.start(1) + tok.start()
    b = s + row.start(1) + tok.end()
    out = text[:a] + new_s + text[b:]
    got = _timing(libparse.parse(out), cell, output, related_pin, table).table(table)["values"][i][j]
    if abs(got - old / 2.0) > 1e-6 * abs(old):
        raise EtchError(f"halving {cell} {table}[{i}][{j}]: reads back {got}, wanted {old / 2.0}: "
                        "the Liberty writer's number format lost the value")
    return out, old, float(new_s)


def cut_net(gds: Path, design: str, out: Path, layer_name: str = "met2") -> dict:
    """A copy of the merged GDS of a block at ``out`` with the longest routed wire of ``layer_name`` (met2: only
    signal routing in the top cell; its GDS numbers from the layer map) cut across its middle by a 0.5 um gap
    (LVS must fail on it)."""
    layer = layer_of(layer_name)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(design)
    li = ly.find_layer(*layer)
    if top is None or li is None:
        raise EtchError(f"{gds}: no cell {design} or no layer {layer[0]}/{layer[1]}")
    reg = db.Region(top.shapes(li)).merged()
    best = max(reg.each(), key=lambda p: max(p.bbox().width(), p.bbox().height()), default=None)
    if best is None:
        raise EtchError(f"{gds}: no routing on layer {layer[0]}/{layer[1]} in {design} to cut")
    b = best.bbox()
    gap = 250
    c = b.center()
    if b.width() >= b.height():
        cut = db.Box(c.x - gap, b.bottom - 50, c.x + gap, b.top + 50)
    else:
        cut = db.Box(b.left - 50, c.y - gap, b.right + 50, c.y + gap)
    rest = db.Region(top.shapes(li)) - db.Region(cut)
    top.shapes(li).clear()
    top.shapes(li).insert(rest)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(out), opt)
    return {"gds": str(out), "cut_um": [round(v * ly.dbu, 3) for v in (cut.left, cut.bottom, cut.right, cut.top)],
            "wire_um": round(max(b.width(), b.height()) * ly.dbu, 3)}
