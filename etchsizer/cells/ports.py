"""The one reader of a cell's ports: the .subckt line of a SPICE netlist (schematic, extraction, kit) and the
module header of a Verilog model."""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import EtchError


def subckt_ports(spice: Path | str, cell: str, *, missing_ok: bool = False) -> list[str] | None:
    """Port names of ``.subckt cell`` in a SPICE file (``+`` continuation lines joined, parameters
    ``k=v`` left out, names compared without case as SPICE does); None if absent and ``missing_ok``."""
    text = re.sub(r"\n\s*\+", " ", Path(spice).read_text(errors="replace"))
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            return [t for t in tok[2:] if "=" not in t]
    if missing_ok:
        return None
    raise EtchError(f"{spice} has no .subckt {cell}: fix the netlist (or the cell name)")


def model_ports(model_v: Path, module: str) -> tuple[list[str], list[str]]:
    """Inputs and outputs of ``module``, in port order (ANSI port list)."""
    text = Path(model_v).read_text()
    m = re.search(rf"module\s+{re.escape(module)}\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise EtchError(f"{model_v} has no module {module}: write the cell's Verilog model")
    ins, outs, cur = [], [], None
    for tok in re.findall(r"\w+", m.group(1)):
        if tok in ("input", "output"):
            cur = tok
        elif tok in ("wire", "reg", "logic"):
            continue
        elif cur:
            (ins if cur == "input" else outs).append(tok)
    return ins, outs
