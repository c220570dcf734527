"""The cell library: every cell's sources live in cells/<name>/ (params.yaml, schematic, Verilog model).

``build_cell(name)`` is a pure function of the committed parameters: it returns a klayout.db
layout; ``write_gds`` writes it byte-for-byte deterministically.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import yaml

from ..errors import EtchError
from ..tools import PROJECT

CELLS_DIR = PROJECT / "cells"
PREFIX = "es_"


@dataclass
class CellInfo:
    name: str
    dir: Path
    params: dict

    @property
    def family(self) -> str:
        return self.params["family"]

    @property
    def schematic(self) -> Path:
        return self.dir / f"{self.name}.spice"

    @property
    def verilog(self) -> Path:
        return self.dir / f"{self.name}.v"


def names(drafts: bool = False) -> list[str]:
    """Cells of the library; ``draft: true`` in params.yaml keeps a cell out until its layout signs off."""
    out = []
    for p in sorted(CELLS_DIR.iterdir()):
        f = p / "params.yaml"
        if f.is_file() and (drafts or not (yaml.safe_load(f.read_text()) or {}).get("draft")):
            out.append(p.name)
    return out


def liberty_names() -> list[str]:
    """The library's cells that the committed Liberty files hold: every cell (static and dynamic)."""
    return names()


def info(name: str) -> CellInfo:
    d = CELLS_DIR / name
    f = d / "params.yaml"
    if not f.is_file():
        raise EtchError(f"unknown cell '{name}': use one of {', '.join(names(drafts=True))}")
    try:
        params = yaml.safe_load(f.read_text()) or {}
    except yaml.YAMLError as e:
        raise EtchError(f"{f} is not valid YAML ({str(e).splitlines()[0]}): fix it") from None
    if "family" not in params:
        raise EtchError(f"{f} has no 'family': name the generator (inv, buf, tie, tap, fill)")
    return CellInfo(name, d, params)


def build_cell(name: str, params: dict | None = None) -> tuple[db.Layout, db.Cell]:
    """Draw cell ``name`` (with its committed params, or ``params`` overriding them)."""
    from . import cmos, dynamic, special, static

    ci = info(name)
    p = dict(ci.params)
    if params:
        p.update(params)
    fam = p["family"]
    if fam == "tap":
        return special.tap_cell(name, p.get("sites"))
    if fam == "fill":
        return special.fill_cell(name, p["sites"])
    if fam in dynamic.FAMILIES:
        return dynamic.FAMILIES[fam](name, p)
    if fam not in static.FAMILIES:
        known = sorted(set(static.FAMILIES) | set(dynamic.FAMILIES) | {"tap", "fill"})
        raise EtchError(f"{name}: unknown family '{fam}': use one of {', '.join(known)}")
    spec = static.FAMILIES[fam](name, p)
    return cmos.build(spec)


def write_gds(layout: db.Layout, cell: db.Cell, path: Path) -> Path:
    """Write a deterministic GDS (fixed timestamps) atomically: a failed write leaves no half file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.add_cell(cell.cell_index())
    tmp = path.with_suffix(path.suffix + ".tmp")
    layout.write(str(tmp), opt)
    os.replace(tmp, path)
    return path
