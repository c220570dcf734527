"""Verilog views: behavioural models with specify path delays, and blackbox stubs.

``views/etchsizer.v``: for every library cell its own model (cells/<name>/<name>.v, logic kept
as written) plus a ``specify`` block.  Each path delay is a (min:typ:max) triplet per output edge,
``(A => Y) = (tt_rise:tt_rise:ss_rise, tt_fall:tt_fall:ss_fall)``, read from the committed Liberty
(views/etchsizer__tt_025C_1v80.lib typical and minimum, views/etchsizer__ss_100C_1v60.lib maximum)
at one stated point of each NLDM table: the table entry nearest to POINT_SLEW_NS input transition
and POINT_LOAD_PF output load, nearest on a log scale (the axes are geometric; the kit's hd tables use
the same index_1).  The header lists the entries used; each path names its entry and point.

``views/etchsizer_stub.v``: ``(* blackbox *)`` modules with the signal ports only, for Yosys and
OpenROAD.  OpenROAD 26Q2 reads it with no message, but a netlist linked after it has 0 instances
(the stub modules win over the LEF/Liberty masters and are empty): the header says so.  Both files are functions of the committed sources: no date line.

Which cells: the library's cells (library.names(), drafts excluded) that the committed tt Liberty
holds.  A library cell not characterized yet (a new cell before `make char`) stops the writer with an
EtchError naming it and the fix (a clear message, no traceback): no cell is left out silently.  A characterized cell whose Liberty arcs name a pin its
model lacks, or that has inputs and outputs but no arc, is refused: its specify block would be wrong.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from ..errors import EtchError
from . import VIEWS_DIR

VERILOG_NAME = "etchsizer.v"
STUB_NAME = "etchsizer_stub.v"
LIB_TT = "etchsizer__tt_025C_1v80.lib"
LIB_SS = "etchsizer__ss_100C_1v60.lib"
POINT_SLEW_NS = 0.05     # input transition of the stated table point (ns)
POINT_LOAD_PF = 0.005    # output load of the stated table point (pF)


def nearest_entry(table: dict, slew: float = POINT_SLEW_NS, load: float = POINT_LOAD_PF) -> dict:
    """The table entry nearest (slew, load) on a log scale (the NLDM axes are geometric): indices, the
    axis values there and the value (Liberty units)."""
    i1, i2 = table["index_1"], table["index_2"]
    i = min(range(len(i1)), key=lambda k: (abs(math.log(i1[k] / slew)), k))
    j = min(range(len(i2)), key=lambda k: (abs(math.log(i2[k] / load)), k))
    return {"i": i, "j": j, "slew": i1[i], "load": i2[j], "value": table["values"][i][j]}


def _lib(path: Path):
    from ..char import libparse
    if not Path(path).is_file():
        raise EtchError(f"Liberty {path} missing: run `make char` (python -m etchsizer char) first")
    return libparse.read(path)


def liberty_cells(path: Path) -> dict:
    return {c.name: c for c in _lib(path).find("cell")}


def arcs(cell) -> list[dict]:
    """Timing arcs of a parsed Liberty cell: output, related pin, sense and the nearest-entry delays.

    A dynamic cell has its evaluate and precharge arcs of one pin in two timing groups
    (combinational_rise, combinational_fall): they are merged into one path. A pin with one edge only
    (an input that only evaluates: the output never takes the other edge from it under the protocol)
    gets that edge's delay for both (``one_edge`` names it)."""
    out: dict[tuple, dict] = {}
    for p in cell.find("pin"):
        for t in p.find("timing"):
            key = (p.name, t.attr("related_pin"), t.attr("when"))
            a = out.setdefault(key, {"out": p.name, "in": t.attr("related_pin"), "sense": t.attr("timing_sense"),
                                     "when": t.attr("when")})
            for k in ("cell_rise", "cell_fall"):
                if t.find(k):
                    a[k] = nearest_entry(t.table(k))
    for a in out.values():
        for k, other in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")):
            if k not in a and other in a:
                a[k] = a[other]
                a["one_edge"] = other
    return list(out.values())


def select(names: list[str] | None, tt: dict) -> list[str]:
    """The cells to write: ``names`` (default the library's); every one must be in the tt Liberty, or
    EtchError names those that are not."""
    from ..cells import library
    names = list(names) if names else library.names()
    missing = [n for n in names if n not in tt]
    if missing:
        why = {n: ("draft: true in cells/%s/params.yaml" % n if library.info(n).params.get("draft")
                   else "not characterized yet") for n in missing}
        raise EtchError(f"{', '.join(f'{n} ({why[n]})' for n in missing)} not in views/{LIB_TT}: "
                        "characterize it (make char) before writing the Verilog views")
    return names


def ns(v: float) -> str:
    """A delay in ns at the models' 1 ps precision."""
    return f"{v:.3f}"


def _model_body(name: str) -> str:
    from ..cells import library
    v = library.info(name).verilog
    if not v.is_file():
        raise EtchError(f"{name}: Verilog model {v} missing: write the cell's model")
    from ..cells.models import expand
    text = expand(v.read_text(), str(v))          # the shared include's macros written out: one module
    text = re.sub(r"^\s*`timescale[^\n]*\n", "", text, flags=re.M)
    if len(re.findall(r"^\s*module\b", text, re.M)) != 1 or "endmodule" not in text:
        raise EtchError(f"{v}: expected exactly one module: keep one cell per model file")
    return text.rstrip() + "\n"


def specify_block(name: str, tt: dict, ss: dict) -> str:
    """The specify block of one cell from its tt and ss Liberty cells ('' when it has no arcs)."""
    if name not in tt:
        return ""
    if name not in ss:
        raise EtchError(f"{name} is in {LIB_TT} but not in {LIB_SS}: characterize both corners (make char)")
    tarcs, sarcs = arcs(tt[name]), arcs(ss[name])
    from ..cells import library
    from ..cells.ports import model_ports
    ins, outs = model_ports(library.info(name).verilog, name)
    for a in tarcs + sarcs:
        if a["in"] not in ins or a["out"] not in outs:
            raise EtchError(f"{name}: Liberty arc {a['in']} -> {a['out']} names a pin the model "
                            f"cells/{name}/{name}.v lacks (inputs {ins}, outputs {outs}): recharacterize (make char)")
    skey = {(a["out"], a["in"], a["when"]): a for a in sarcs}
    lines = []
    for a in tarcs:
        b = skey.get((a["out"], a["in"], a["when"]))
        if b is None:
            raise EtchError(f"{name}: arc {a['in']} -> {a['out']} is at tt but not at ss: recharacterize")
        if "cell_rise" not in a or "cell_fall" not in a:
            continue
        r, f, sr, sf = a["cell_rise"], a["cell_fall"], b["cell_rise"], b["cell_fall"]
        lines.append(f"    // {a['in']} -> {a['out']} {a['sense']}: tt entry [{r['i']}][{r['j']}] "
                     f"({r['slew'] * 1e3:.1f} ps, {r['load'] * 1e3:.3f} fF), ss entry [{sr['i']}][{sr['j']}] "
                     f"({sr['slew'] * 1e3:.1f} ps, {sr['load'] * 1e3:.3f} fF)"
                     + (f"; only {a['one_edge']} is an arc (both edges take it)" if a.get("one_edge") else ""))
        cond = f"if ({_cond(a['when'])}) " if a["when"] else ""
        lines.append(f"    {cond}({a['in']} => {a['out']}) = ({ns(r['value'])}:{ns(r['value'])}:{ns(sr['value'])}, "
                     f"{ns(f['value'])}:{ns(f['value'])}:{ns(sf['value'])});")
    if not lines:
        if ins and outs:
            raise EtchError(f"{name} has inputs {ins} and outputs {outs} but no timing arc in views/{LIB_TT}: "
                            "recharacterize (make char)")
        return ""
    return "  specify\n" + "\n".join(lines) + "\n  endspecify\n"


def _entries_used(names: list[str], tt: dict, ss: dict) -> str:
    used = set()
    for lib in (tt, ss):
        for n in names:
            if n in lib:
                for a in arcs(lib[n]):
                    for k in ("cell_rise", "cell_fall"):
                        if k in a:
                            used.add((a[k]["i"], a[k]["j"]))
    return ", ".join(f"index_1[{i}] index_2[{j}]" for i, j in sorted(used)) or "none (no arcs)"


def _cond(when: str) -> str:
    return when.replace("!", "~")


def _header(what: str, names: list[str]) -> str:
    return (f"// etchsizer {what}: generated by `python -m etchsizer verilog` (etchsizer/views/verilog.py); do not edit.\n"
            f"// Cells ({len(names)}): {' '.join(names)}\n")


def library_verilog(names: list[str] | None = None, views: Path | None = None) -> str:
    views = Path(views or VIEWS_DIR)
    tt, ss = liberty_cells(views / LIB_TT), liberty_cells(views / LIB_SS)
    names = select(names, tt)
    out = [_header("behavioural models with specify path delays", names),
           "// Behaviour: each cell's own model cells/<name>/<name>.v, logic unchanged.\n"
           f"// Path delays (ns, 1 ps precision): (min:typ:max) = (tt:tt:ss) per output edge, (rise, fall), from\n"
           f"//   typ, min: views/{LIB_TT}    max: views/{LIB_SS}\n"
           f"// Stated point: in every cell_rise / cell_fall table the entry nearest {POINT_SLEW_NS * 1e3:g} ps input\n"
           f"//   transition and {POINT_LOAD_PF * 1e3:g} fF load on a log scale (the axes are geometric; the kit's\n"
           f"//   sky130_fd_sc_hd tables share index_1 at each corner);\n"
           f"//   entries used here: {_entries_used(names, tt, ss)}; each path names its entry and point.\n"
           "// Simulate with the delays: iverilog -g2012 -gspecify -Ttyp (tt; -Tmax for ss, -Tmin = tt).\n",
           "`timescale 1ns/1ps\n"]
    for n in names:
        body = _model_body(n)
        spec = specify_block(n, tt, ss)
        if spec:
            k = body.rindex("endmodule")
            body = body[:k] + spec + body[k:]
        out.append("\n" + body)
    return "".join(out)


def library_stub(names: list[str] | None = None, views: Path | None = None) -> str:
    """Stubs of the same cells as library_verilog (the characterized ones)."""
    from ..cells import library
    from ..cells.ports import model_ports
    names = select(names, liberty_cells(Path(views or VIEWS_DIR) / LIB_TT))
    out = [_header("blackbox stubs (signal ports only)", names),
           "// For Yosys (read_verilog -lib) and OpenROAD: no behaviour, no power pins.\n"
           "// OpenROAD reads this file without error, but a netlist linked after it sees every one of our\n"
           "// cells as an empty Verilog module and loses its instances: in OpenROAD take the cells from\n"
           "// views/etchsizer.lef and the Liberty, and do not read this file before link_design.\n"]
    for n in names:
        ins, outs = model_ports(library.info(n).verilog, n)
        ports = ins + outs
        lines = [f"\n(* blackbox *)\nmodule {n} ({', '.join(ports)});"]
        lines += [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]
        lines.append("endmodule\n")
        out.append("\n".join(lines))
    return "".join(out)


def write_all(out_dir: Path | None = None, names: list[str] | None = None,
              views: Path | None = None) -> dict[str, Path]:
    """Write <out_dir>/etchsizer.v and <out_dir>/etchsizer_stub.v (default views/)."""
    from . import _write
    out_dir = Path(out_dir or VIEWS_DIR)
    v = library_verilog(names, views)
    st = library_stub(names, views)
    return {"verilog": _write(out_dir / VERILOG_NAME, v), "stub": _write(out_dir / STUB_NAME, st)}
