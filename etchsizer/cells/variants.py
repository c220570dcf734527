"""Variants of a committed cell in a run folder, its committed sources untouched: ``lvt_variant`` writes
<folder>/<variant>/ (params.yaml with pd_lvt flipped to true, the schematic and Verilog model renamed) for
$ETCHSIZER_CELL_PATH, so that `check`, `array` and the sizing loop take the variant like any cell:

    ETCHSIZER_CELL_PATH=build/variants python -m etchsizer check es_and2_d3l_lvt_1 -j 2
"""
from __future__ import annotations

import re
from pathlib import Path

import yaml

from ..errors import EtchError
from .library import info


def variant_name(cell: str, tag: str) -> str:
    """es_and2_d3l_1 -> es_and2_d3l_<tag>_1 (the drive suffix stays last)."""
    m = re.fullmatch(r"(.+)_(\d+)", cell)
    if not m:
        raise EtchError(f"{cell}: a cell name ends in its drive (_1): cannot name its {tag} variant")
    return f"{m.group(1)}_{tag}_{m.group(2)}"


def lvt_variant(cell: str, folder: Path | str) -> str:
    """Write the pd_lvt: true variant of ``cell`` under ``folder``; returns its name."""
    ci = info(cell)
    if "pd_lvt" not in {f for f in ci.record.params.__dataclass_fields__}:
        raise EtchError(f"{cell}: family {ci.family} has no pd_lvt: no lvt variant")
    name = variant_name(cell, "lvt")
    d = Path(folder) / name
    d.mkdir(parents=True, exist_ok=True)
    p = dict(ci.params)
    p["pd_lvt"] = True
    (d / "params.yaml").write_text(f"# {cell} with pd_lvt: true (etchsizer/cells/variants.py)\n"
                                   + yaml.safe_dump(p, sort_keys=False))
    word = re.compile(rf"\b{re.escape(cell)}\b")
    for src, ext in ((ci.schematic, "spice"), (ci.verilog, "v")):
        (d / f"{name}.{ext}").write_text(word.sub(name, src.read_text()))
    return name
