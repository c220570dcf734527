"""The cell library: every cell's sources live in cells/<name>/ (params.yaml, schematic, Verilog model),
and in the folders of $ETCHSIZER_CELL_PATH; each cell's family record comes from registry.py.

``build_cell(name)`` is a pure function of the committed parameters: it returns a klayout.db
layout; ``write_gds`` writes it byte-for-byte deterministically.
"""
from __future__ import annotations

import re

import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import yaml

from ..errors import EtchError
from ..tools import PROJECT
from . import registry
from .params import Params, load as load_params
from .registry import Family

CELLS_DIR = PROJECT / "cells"
PREFIX = "es_"


@dataclass
class CellInfo:
    name: str
    dir: Path
    params: dict                  # params.yaml as written (the schematic's {placeholders} take it)
    typed: Params                 # the same, checked against the family's parameter dataclass
    record: Family                # the family's record (registry.py)

    @property
    def family(self) -> str:
        return self.params["family"]

    @property
    def schematic(self) -> Path:
        return self.dir / f"{self.name}.spice"

    @property
    def verilog(self) -> Path:
        return self.dir / f"{self.name}.v"


def _folders() -> list[Path]:
    """Cell source folders: cells/<name>/, then those of $ETCHSIZER_CELL_PATH's folders."""
    out = [p for p in sorted(CELLS_DIR.iterdir()) if (p / "params.yaml").is_file()]
    for extra in registry.cell_path():
        out += [p for p in sorted(extra.iterdir()) if (p / "params.yaml").is_file()]
    return out


def _raw(f: Path) -> dict:
    try:
        return yaml.safe_load(f.read_text()) or {}
    except yaml.YAMLError as e:
        raise EtchError(f"{f} is not valid YAML ({str(e).splitlines()[0]}): fix it") from None


def names(drafts: bool = False, *, dynamic: bool | None = None, roles: tuple[str, ...] | None = None) -> list[str]:
    """Cells of the library; ``draft: true`` in params.yaml keeps a cell out until its layout signs off.
    ``dynamic`` / ``roles`` select by the family's record (a precharged family; its role in a block)."""
    out = []
    for p in _folders():
        if not drafts and _raw(p / "params.yaml").get("draft"):
            continue
        if dynamic is not None or roles is not None:
            rec = info(p.name).record
            if dynamic is not None and rec.dynamic != dynamic:
                continue
            if roles is not None and rec.role not in roles:
                continue
        out.append(p.name)
    return out


def liberty_names() -> list[str]:
    """The library's cells that the committed Liberty files hold: every cell (static and dynamic)."""
    return names()


def info(name: str) -> CellInfo:
    d = next((p for p in _folders() if p.name == name), None)
    if d is None:
        raise EtchError(f"unknown cell '{name}': use one of {', '.join(names(drafts=True))}")
    f = d / "params.yaml"
    params = _raw(f)
    if "family" not in params:
        raise EtchError(f"{f} has no 'family': name its generator ({', '.join(sorted(registry.families()))})")
    try:
        rec = registry.get(params["family"])
    except EtchError as e:
        raise EtchError(f"{f}: {e}") from None
    return CellInfo(name, d, params, load_params(rec.params, params, str(f)), rec)


def build_cell(name: str, params: dict | None = None) -> tuple[db.Layout, db.Cell]:
    """Draw cell ``name`` (with its committed params, or ``params`` overriding them)."""
    from .cmos import CellSpec, build

    ci = info(name)
    p = ci.typed if not params else load_params(ci.record.params, {**ci.params, **params},
                                                 f"{ci.dir / 'params.yaml'} with {sorted(params)}")
    try:
        out = ci.record.draw(name, p)
        return build(out) if isinstance(out, CellSpec) else out
    except EtchError as e:
        if str(e).startswith(name):
            raise
        where = f"{ci.dir / 'params.yaml'}" + (f" with {sorted(params)}" if params else "")
        vals = {**ci.params, **(params or {})}
        keys = [k for k, v in vals.items() if isinstance(v, (int, float)) and not isinstance(v, bool)
                and re.search(rf"\b(w|l|nf)={re.escape(str(v))}(\b|\s)", str(e))]
        if keys:
            where += f", key {' or '.join(sorted(keys))}"
        raise EtchError(f"{name} ({where}): {e}") from None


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
