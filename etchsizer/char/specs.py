"""CellSpecs for the library's cells and for the kit's cells (accuracy runs).

Table indices: the kit's hd Liberty of the same corner, read where it lies at run time.
Slew index: that of sky130_fd_sc_hd__inv_1; load index: that of the kit cell of the same
family and drive (es_inv_2 -> sky130_fd_sc_hd__inv_2, es_buf_1 -> buf_1), else inv_1, or the
cell's params.yaml `char_template: <kit cell>`.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import EtchError
from ..tools import BUILD, kit_file
from . import libparse
from .model import CellSpec, arcs_from_table, function_table, sop
from ..cells.ports import model_ports, subckt_ports

KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_LIB = {"tt": "sky130_fd_sc_hd__tt_025C_1v80", "ss": "sky130_fd_sc_hd__ss_100C_1v60"}
PG_PINS = ("VGND", "VNB", "VPB", "VPWR")


def kit_lib(corner: str) -> Path:
    if corner not in KIT_LIB:
        raise EtchError(f"no kit hd Liberty for corner {corner}: use one of {', '.join(KIT_LIB)}")
    return kit_file(f"libs.ref/sky130_fd_sc_hd/lib/{KIT_LIB[corner]}.lib")


def kit_spice() -> Path:
    return kit_file("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def kit_indices(kit_cell: str, corner: str) -> tuple[list[float], list[float]]:
    """index_1 (slew, ns) and index_2 (load, pF) of the first timing table of a kit cell."""
    g = libparse.cell_block(kit_lib(corner), kit_cell)
    for pin in g.find("pin"):
        for t in pin.find("timing"):
            for kind in ("cell_rise", "cell_fall"):
                if t.find(kind):
                    tab = t.table(kind)
                    return tab["index_1"], tab["index_2"]
    raise EtchError(f"kit cell {kit_cell} has no timing table")


def template_for(name: str, load_index: str, params: dict) -> str:
    """The kit cell whose load index a cell takes: params.yaml's char_template, else its family record's
    ``load_index`` ({d}: the cell's drive)."""
    if params.get("char_template"):
        return params["char_template"]
    m = re.search(r"_(\d+)$", name)
    return KIT_PREFIX + load_index.format(d=m.group(1) if m else "1")


def indices(name: str, load_index: str, params: dict, corner: str) -> tuple[list[float], list[float]]:
    slew, _ = kit_indices(f"{KIT_PREFIX}inv_1", corner)
    _, load = kit_indices(template_for(name, load_index, params), corner)
    return slew, load


def arc_provider(rec):
    """The family's arc provider: its record's ``arcs``, else for a precharged family providers.dynamic_cell."""
    if rec.arcs is not None:
        return rec.arcs
    if rec.dynamic:
        from .providers import dynamic_cell
        return dynamic_cell
    return None


def extracted_netlist(name: str, extract: bool = True) -> Path:
    """build/cells/<name>/extract/<name>.rc.spice (or .pex.spice for cells without devices)."""
    d = BUILD / "cells" / name / "extract"
    for suffix in ("rc", "pex"):
        p = d / f"{name}.{suffix}.spice"
        if p.is_file():
            return p
    if not extract:
        raise EtchError(f"no extracted netlist for {name} in {d}: run python -m etchsizer check {name}")
    from ..signoff import check
    rep = check.check_cell(name, sims=False)
    ext = rep["stages"].get("extract", {})
    if "error" in ext:
        raise EtchError(f"extraction of {name} failed: {ext['error']}")
    return extracted_netlist(name, extract=False)


def cell_area(name: str) -> float:
    """um2 from the drawn cell's prBoundary width and the row height."""
    from ..signoff import arrays
    from ..cells import library
    from ..tech.template import HEIGHT
    _, c = library.build_cell(name)
    return round(arrays.width(c) * HEIGHT / 1e6, 4)


def library_spec(name: str, corner: str, workdir: Path | None = None) -> CellSpec:
    """The CellSpec of a library cell at `corner` (function and arcs from its Verilog model)."""
    from ..signoff import check
    from ..cells import library
    ci = library.info(name)
    netlist = extracted_netlist(name)
    ins, outs = model_ports(ci.verilog, name)
    provider = arc_provider(ci.record)
    wd = Path(workdir) if workdir else BUILD / "char" / name / "vl"
    try:
        table = function_table(ci.verilog, name, ins, outs, wd) if outs else []
    except EtchError:
        if provider is None:
            raise
        table = None          # a stateful model: the family's provider gives the arcs
    functions = {o: sop(table, ins, o) if table is not None else None for o in outs}
    arcs = arcs_from_table(table, ins, outs) if table and ins and outs else []
    slew, load = indices(name, ci.record.load_index, ci.params, corner)
    sch_ports = subckt_ports(ci.schematic, name)
    spec = CellSpec(name=name, netlist=netlist, inputs=ins, outputs=outs, functions=functions, arcs=arcs,
                    slew_index=slew, load_index=load, area=cell_area(name),
                    pg_pins=sorted(p for p in sch_ports if p.upper() in PG_PINS),
                    source=str(netlist.relative_to(BUILD.parent)) if BUILD.parent in netlist.parents else str(netlist))
    if provider is not None:
        spec = provider(spec, ci.params)
    spec.check()
    return spec


def kit_spec(cell: str, corner: str, workdir: Path, netlist: Path | None = None) -> CellSpec:
    """A kit hd cell from the kit's SPICE netlist (or `netlist`, e.g. our Magic extraction of the kit's GDS),
    function from the kit's Verilog, the kit's own indices."""
    from ..sim.bench import verilog_eval  # noqa: F401  (function_table uses it)
    from .engine import subckt_block
    netlist = Path(netlist) if netlist else kit_spice()
    _, ports = subckt_block(netlist, cell)
    g = libparse.cell_block(kit_lib(corner), cell)
    ins = [p.name for p in g.find("pin") if p.attr("direction") == "input"]
    outs = [p.name for p in g.find("pin") if p.attr("direction") == "output"]
    vdir = kit_file("libs.ref/sky130_fd_sc_hd/verilog")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    wrapper = workdir / "kit_models.v"
    wrapper.write_text("`define FUNCTIONAL\n`define UNIT_DELAY\n"
                       f'`include "{vdir}/primitives.v"\n`include "{vdir}/sky130_fd_sc_hd.v"\n')
    table = function_table(wrapper, cell, ins, outs, workdir / "vl")
    slew, load = kit_indices(cell, corner)
    return CellSpec(name=cell, netlist=netlist, inputs=ins, outputs=outs,
                    functions={o: sop(table, ins, o) for o in outs}, arcs=arcs_from_table(table, ins, outs),
                    slew_index=slew, load_index=load, area=float(g.attr("area")),
                    pg_pins=sorted(p for p in ports if p.upper() in PG_PINS), source=str(netlist))
