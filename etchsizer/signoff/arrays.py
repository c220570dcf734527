"""Placement contexts for sign-off: a cell between tap cells, and the abutment array.

The abutment array places every cell next to every other cell and itself (mirrored in X, too),
with a second row flipped to share the rail, and tap cells at the table's pitch.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..cells import library
from ..tech.rules import RULES as R
from ..tech.template import HEIGHT, SITE


def _lib_layout(names: list[str]) -> tuple[db.Layout, dict[str, db.Cell]]:
    ly = db.Layout()
    ly.dbu = 0.001
    cells = {}
    for n in names:
        src_ly, src = library.build_cell(n)
        c = ly.create_cell(n)
        c.copy_tree(src)
        cells[n] = c
    return ly, cells


def width(c: db.Cell) -> int:
    ly = c.layout()
    return c.bbox_per_layer(ly.layer(235, 4)).width()


def tap_pitch_sites() -> int:
    """Most logic sites between two tap cells (the rule table's, checked against LU.2 on load)."""
    return int(R.t("tap_pitch_sites"))


def between_taps(cell: str, top: str | None = None) -> tuple[db.Layout, db.Cell]:
    """tap | cell | tap in one row."""
    tap = library.info("es_tap").name
    ly, cells = _lib_layout(sorted({cell, tap}))
    topc = ly.create_cell(top or f"ctx_{cell}")
    x = 0
    for n in (tap, cell, tap):
        topc.insert(db.CellInstArray(cells[n].cell_index(), db.Trans(x, 0)))
        x += width(cells[n])
    return ly, topc


def abutment_array(names: list[str], top: str = "abut_array") -> tuple[db.Layout, db.Cell]:
    """Every ordered pair (a, b), b also mirrored in X, in rows; the next row flipped to share a rail.

    Then every cell at the open ends of a row, as a placer leaves it at the end of a block's row with
    nothing beyond it (no tap, no filler): a row ``cell | tap | cell`` per cell, and one with both mirrored,
    each followed by a row of fillers with a tap at either end (so that a cell wider than the tap distance
    keeps LU.2/LU.3 at its open end)."""
    tap, fill = "es_tap", "es_fill_1"
    ly, cells = _lib_layout(sorted(set(names) | {tap, fill}))
    logic = [n for n in names if n != tap]
    seq: list[tuple[str, bool]] = []
    for a in logic:
        for b in logic:
            seq += [(a, False), (b, False), (b, True)]
    pitch = tap_pitch_sites() * SITE
    topc = ly.create_cell(top)
    row, x, since_tap = 0, 0, None
    rows: list[list[tuple[str, bool]]] = [[]]
    # split into rows of at most ~ 60 um, each row starting and ending with a tap
    limit = 60000
    cur_w = 0
    for item in seq:
        w = width(cells[item[0]])
        if cur_w + w > limit and rows[-1]:
            rows.append([])
            cur_w = 0
        rows[-1].append(item)
        cur_w += w
    rows_placed: list[list[tuple[str, bool]]] = []
    for items in rows:
        placed = [(tap, False)]
        run = 0
        for item in items:
            w = width(cells[item[0]])
            if run + w > pitch:
                placed.append((tap, False))
                run = 0
            placed.append(item)
            run += w
        placed.append((tap, False))
        rows_placed.append(placed)
    # the row ends: a cell's left side at the left end, its right side at the right end (mirrored: the reverse)
    tw = width(cells[tap])
    for n in logic:
        for mirror in (False, True):
            rows_placed.append([(n, mirror), (tap, False), (n, mirror)])
            rows_placed.append([(tap, False)] + [(fill, False)] * ((2 * width(cells[n]) - tw) // width(cells[fill]))
                               + [(tap, False)])
    for r, placed in enumerate(rows_placed):
        flip = r % 2 == 1
        y = (r + 1) * HEIGHT if flip else r * HEIGHT
        x = 0
        for name, mirror in placed:
            c = cells[name]
            w = width(c)
            # mirror in X about the cell's own centre line: place at x + w
            if flip:
                t = db.Trans(db.Trans.M0 if not mirror else db.Trans.R180, db.Vector(x + (w if mirror else 0), y))
            else:
                t = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, db.Vector(x + (w if mirror else 0), y))
            topc.insert(db.CellInstArray(c.cell_index(), t))
            x += w
    return ly, topc


def write(ly: db.Layout, top: db.Cell, path: Path) -> Path:
    return library.write_gds(ly, top, path)
