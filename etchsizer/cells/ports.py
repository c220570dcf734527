"""The one reader of a cell's ports: the .subckt line of a SPICE netlist (schematic, extraction, kit), the
module header of a Verilog model, and a library cell's reference port order.

The reference order (``reference_ports``) does not come from the schematic: it is the module header of the
cell's Verilog model (cells/<cell>/<cell>.v, in header order) followed by the power ports ``POWER`` in that
fixed order, for every role (logic, tie, tap, fill; a model without signal ports gives the power ports
alone). Magic's extraction takes its port order from it and LVS compares the schematic's ``.subckt`` line
with it, so a swap in the schematic's port list cannot hide behind an extraction ordered by the schematic."""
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


POWER = ("VPWR", "VGND", "VPB", "VNB")


def _module_header(model_v: Path, module: str) -> str:
    text = Path(model_v).read_text()
    m = re.search(rf"module\s+{re.escape(module)}\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise EtchError(f"{model_v} has no module {module}: write the cell's Verilog model")
    return m.group(1)


def header_ports(model_v: Path, module: str) -> list[str]:
    """Every port of ``module``'s ANSI header, inputs and outputs in the header's order."""
    head = _module_header(model_v, module)
    if "[" in head:
        raise EtchError(f"{model_v}: module {module} has a bus port ({head.strip()}): a cell's ports are "
                        "single bits, write one port per bit")
    out, seen_dir = [], False
    for tok in re.findall(r"\w+", head):
        if tok in ("input", "output", "inout"):
            seen_dir = True
        elif tok in ("wire", "reg", "logic"):
            continue
        elif seen_dir:
            out.append(tok)
        else:
            raise EtchError(f"{model_v}: port '{tok}' of module {module} has no direction: "
                            "write an ANSI header (input A, output Y)")
    return out


def reference_ports(cell: str) -> list[str]:
    """The library cell's reference port order: its Verilog model's header, then VPWR VGND VPB VNB.

    Independent of the schematic under test; every committed schematic's ``.subckt`` line equals it
    (tests/test_signoff.py)."""
    from .library import info
    ci = info(cell)
    if not ci.verilog.is_file():
        raise EtchError(f"{cell}: Verilog model {ci.verilog} missing: write it (the reference port order "
                        "is its module header)")
    sig = header_ports(ci.verilog, cell)
    clash = [p for p in sig if p.upper() in POWER]
    if clash:
        raise EtchError(f"{ci.verilog}: power port(s) {' '.join(clash)} in the module header: "
                        "leave VPWR VGND VPB VNB out of the model (they follow the signal ports)")
    return sig + list(POWER)


def model_ports(model_v: Path, module: str) -> tuple[list[str], list[str]]:
    """Inputs and outputs of ``module``, in port order (ANSI port list)."""
    ins, outs, cur = [], [], None
    for tok in re.findall(r"\w+", _module_header(model_v, module)):
        if tok in ("input", "output"):
            cur = tok
        elif tok in ("wire", "reg", "logic"):
            continue
        elif cur:
            (ins if cur == "input" else outs).append(tok)
    return ins, outs
