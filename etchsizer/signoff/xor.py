"""Kit-XOR check: no cell of ours equals a cell of sky130_fd_sc_hd or sky130_fd_sc_hs.

A cell "equals" a kit cell when, in one of the 8 orientations (4 rotations, each also mirrored) with
both cells' bounding boxes moved to the origin, the KLayout XOR of every compared layer is empty:
diffusion (diff 65/20 together with tap 65/44), poly 66/20, li1 67/20 and met1 68/20. The bounding box
is that of those layers. Only cells of equal bounding-box size can be equal, so the kit is indexed by
size and a pair is XORed only when the sizes (and each layer's area, which no orientation changes)
agree. Kit GDS files are read where they lie.

    python -c "from etchsizer.signoff import xor; print(xor.run())"
"""
from __future__ import annotations

import glob
import os
import time
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from ..cells import library
from ..errors import EtchError, ToolError
from ..tools import pdk_root

LAYERS = {"diffusion": ((65, 20), (65, 44)), "poly": ((66, 20),), "li1": ((67, 20),), "met1": ((68, 20),)}
ORIENTATIONS = [(rot, mir) for mir in (False, True) for rot in range(4)]


def orientation_name(rot: int, mirror: bool) -> str:
    """KLayout's name: r0 r90 r180 r270, m0 m45 m90 m135 (mirror at the x axis, then rotate)."""
    return db.Trans(rot, mirror, 0, 0).to_s().split()[0]


def kit_gds_files() -> list[Path]:
    hd = sorted(Path(p) for p in glob.glob(str(pdk_root() / "libs.ref/sky130_fd_sc_hd/gds/*.gds")))
    flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    hs = sorted(Path(p) for p in glob.glob(f"{flow}/platforms/sky130hs/gds/*.gds"))
    if not hd:
        raise ToolError(f"no sky130_fd_sc_hd GDS under {pdk_root()}/libs.ref/sky130_fd_sc_hd/gds: reinstall the kit")
    if not hs:
        raise ToolError(f"no sky130hs GDS under {flow}/platforms/sky130hs/gds: set FLOW_HOME to OpenROAD-flow-scripts' flow/")
    return hd + hs


@dataclass
class Shape:
    """A cell's compared layers, flat and merged, in nm, bounding box at the origin."""
    name: str
    regions: dict[str, db.Region]
    w: int
    h: int

    @property
    def areas(self) -> tuple[int, ...]:
        return tuple(self.regions[k].area() for k in LAYERS)


def shape_of(cell: db.Cell, name: str | None = None) -> Shape:
    ly = cell.layout()
    scale = ly.dbu / 0.001
    if abs(scale - round(scale)) > 1e-6 or round(scale) < 1:
        raise EtchError(f"{cell.name}: database unit {ly.dbu} um is not a whole number of nm")
    mag = db.ICplxTrans(round(scale))
    regs = {}
    for key, lds in LAYERS.items():
        r = db.Region()
        for ld in lds:
            li = ly.find_layer(*ld)
            if li is not None:
                r.insert(db.Region(cell.begin_shapes_rec(li)))
        regs[key] = r.transformed(mag).merged()
    box = db.Box()
    for r in regs.values():
        box += r.bbox()
    if box.empty():
        return Shape(name or cell.name, regs, 0, 0)
    move = db.Trans(-box.left, -box.bottom)
    return Shape(name or cell.name, {k: r.transformed(move) for k, r in regs.items()}, box.width(), box.height())


def oriented(s: Shape, rot: int, mirror: bool) -> Shape:
    t = db.Trans(rot, mirror, 0, 0)
    regs = {k: r.transformed(t) for k, r in s.regions.items()}
    box = db.Box()
    for r in regs.values():
        box += r.bbox()
    move = db.Trans(-box.left, -box.bottom)
    return Shape(s.name, {k: r.transformed(move) for k, r in regs.items()}, box.width(), box.height())


def equal(a: Shape, b: Shape) -> bool:
    if (a.w, a.h) != (b.w, b.h):
        return False
    return all((a.regions[k] ^ b.regions[k]).is_empty() for k in LAYERS)


class Kit:
    """Every cell of the kit libraries, indexed by bounding-box size; shapes computed when needed."""

    def __init__(self, files: list[Path] | None = None):
        self.files = files or kit_gds_files()
        self.layouts = []
        self.by_size: dict[tuple[int, int], list[db.Cell]] = {}
        self.count = 0
        for f in self.files:
            ly = db.Layout()
            ly.read(str(f))
            self.layouts.append(ly)
            scale = round(ly.dbu / 0.001)
            ids = [ly.find_layer(*ld) for lds in LAYERS.values() for ld in lds]
            for c in ly.each_cell():
                if not c.name.startswith("sky130_fd_sc_"):
                    continue
                box = db.Box()
                for li in ids:
                    if li is not None:
                        box += c.bbox_per_layer(li)      # hierarchical: includes subcells
                self.count += 1
                key = (box.width() * scale, box.height() * scale)
                self.by_size.setdefault(key, []).append(c)
        self._shapes: dict[str, Shape] = {}

    def shape(self, c: db.Cell) -> Shape:
        if c.name not in self._shapes:
            self._shapes[c.name] = shape_of(c)
        return self._shapes[c.name]

    def candidates(self, s: Shape) -> list[db.Cell]:
        keys = {(s.w, s.h), (s.h, s.w)}
        return [c for k in sorted(keys) for c in self.by_size.get(k, [])]

    def matches(self, s: Shape) -> tuple[list[dict], int]:
        """Kit cells equal to s, with the orientation of s that equals them; and the XORs done."""
        found, xors = [], 0
        for c in self.candidates(s):
            k = self.shape(c)
            if k.areas != s.areas:      # no orientation changes a layer's area
                continue
            for rot, mir in ORIENTATIONS:
                o = oriented(s, rot, mir)
                if (o.w, o.h) != (k.w, k.h):
                    continue
                xors += 1
                if equal(o, k):
                    found.append({"kit": c.name, "orientation": orientation_name(rot, mir)})
        return found, xors


@lru_cache(maxsize=1)
def kit() -> Kit:
    return Kit()


def check_cells(shapes: list[Shape], kit_lib: Kit | None = None) -> dict:
    t0 = time.perf_counter()
    k = kit_lib or kit()
    t_load = time.perf_counter() - t0
    rows, xors = [], 0
    for s in shapes:
        found, n = k.matches(s)
        xors += n
        rows.append({"cell": s.name, "size_nm": [s.w, s.h], "candidates": len(k.candidates(s)),
                     "equal_to": found})
    return {"passed": not any(r["equal_to"] for r in rows), "cells": rows, "kit_cells": k.count,
            "xors": xors, "seconds_kit_load": round(t_load, 2),
            "seconds": round(time.perf_counter() - t0, 2)}


def run(names: list[str] | None = None) -> dict:
    """The check on our cells (drawn now): passed is True when none equals a kit cell."""
    shapes = []
    keep = []
    for n in names or library.names():
        ly, c = library.build_cell(n)
        keep.append(ly)
        shapes.append(shape_of(c, n))
    return check_cells(shapes)
