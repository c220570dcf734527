"""netgen LVS of a layout netlist (Magic ``ext2spice lvs``) against a schematic, with the kit setup file."""
from __future__ import annotations

import json
import re
from pathlib import Path

from ..errors import EtchError
from ..tools import netgen_setup, which
from ._run import run_stage, tail
from ..cells.ports import subckt_ports

UNIQUE = "Circuits match uniquely."
_BAD = ("failed pin matching", "Netlists do not match", "**Mismatch**", "(no matching pin)", "property errors")


def _final_verdict(report_text: str) -> str:
    """netgen's final verdict: the text after the last "Final result:" up to the next blank line, on one line."""
    lines = report_text.splitlines()
    for i in range(len(lines) - 1, -1, -1):
        if lines[i].strip().startswith("Final result:"):
            parts = [lines[i].split("Final result:", 1)[1].strip()]
            for nxt in lines[i + 1:]:
                if not nxt.strip():
                    if any(parts):
                        break
                    continue
                if nxt.strip() == ".":
                    break
                parts.append(nxt.strip())
            return " ".join(p for p in parts if p)
    return ""


_TOL = re.compile(r'^\s*property\s+"-circuit([12])\s+\$dev"\s+tolerance\s+(.+?)\s*$', re.M)


def setup_tolerances(setup: Path | None = None) -> dict[str, dict[str, float]]:
    """{device: {property: tolerance}} as the netgen setup file gives them: each ``set devices {}`` block's
    ``lappend devices ...`` names with the ``property "-circuitN $dev" tolerance {w 0.01} {l 0.01}`` of
    that block's loop. netgen flags a property when |a - b| > tolerance x (a + b) / 2 (measured: see
    docs/decisions.md). Refuses a block whose two circuits' tolerances differ, or an unparsed entry."""
    setup = Path(setup) if setup is not None else netgen_setup()
    if not setup.is_file():
        raise EtchError(f"netgen setup file {setup} does not exist: install the sky130A kit (PDK_ROOT)")
    out: dict[str, dict[str, float]] = {}
    for block in re.split(r"^\s*set\s+devices\s+\{\}\s*$", setup.read_text(errors="replace"), flags=re.M)[1:]:
        devs = [d for ln in re.findall(r"^\s*lappend\s+devices\s+(.+)$", block, re.M) for d in ln.split()]
        per: dict[str, dict[str, float]] = {}
        for circ, rest in _TOL.findall(block):
            pairs = re.findall(r"\{\s*(\w+)\s+([-+0-9.eE]+)\s*\}", rest)
            if not pairs or re.sub(r"\{\s*\w+\s+[-+0-9.eE]+\s*\}", "", rest).strip():
                raise EtchError(f"{setup}: tolerance entry '{rest}' not understood: read the kit's setup file")
            per.setdefault(circ, {}).update({k: float(v) for k, v in pairs})
        if not per:
            continue
        if len(set(map(lambda d: tuple(sorted(d.items())), per.values()))) != 1:
            raise EtchError(f"{setup}: circuit1 and circuit2 tolerances differ for {' '.join(devs[:3])}: "
                            "read the kit's setup file")
        for d in devs:
            out[d] = dict(next(iter(per.values())))
    return out


def mos_tolerance(device: str = "sky130_fd_pr__nfet_01v8", setup: Path | None = None) -> dict[str, float]:
    """{"w": tol, "l": tol} of a MOS device in the kit's netgen setup; refuses a device without both."""
    tol = setup_tolerances(setup).get(device)
    if not tol or "w" not in tol or "l" not in tol:
        raise EtchError(f"netgen setup {setup or netgen_setup()} gives no w and l tolerance for {device} "
                        f"(found {tol}): check the kit's sky130A_setup.tcl (PDK_ROOT) or the device name")
    return {"w": tol["w"], "l": tol["l"]}


def port_order_problem(schematic_ports: list[str], reference: list[str], cell: str) -> str | None:
    """One line naming a schematic ``.subckt`` port list that differs from the reference order, else None."""
    if [p.lower() for p in schematic_ports] == [p.lower() for p in reference]:
        return None
    return (f"schematic port order differs from the reference: .subckt {cell} {' '.join(schematic_ports)} "
            f"vs {' '.join(reference)} (Verilog model header, then VPWR VGND VPB VNB): fix the .subckt line")


def report_problems(report: Path, jreport: Path, log: Path) -> tuple[str, list[str]]:
    """(verdict, problems) of a netgen report and its JSON: the verdict is the report's own "Final result"
    (a missing, empty or truncated report has none and fails), then any mismatch the report or the JSON
    names; a missing or unreadable JSON is a problem too."""
    report, jreport = Path(report), Path(jreport)
    if not report.is_file():
        return "", [f"netgen wrote no report {report.name}: see {log}"]
    text = report.read_text(errors="replace")
    verdict = _final_verdict(text)
    problems: list[str] = []
    if verdict != UNIQUE:
        problems.append(f"netgen verdict: {verdict}" if verdict else
                        f"netgen report {report.name} has no 'Final result' (empty or truncated): see {log}")
    for bad in _BAD:
        if bad.lower() in text.lower():
            problems.append(f"report says '{bad}'")
    if not jreport.is_file():
        return verdict, problems + [f"netgen wrote no JSON report {jreport.name}: see {log}"]
    try:
        data = json.loads(jreport.read_text())
    except json.JSONDecodeError:
        return verdict, problems + [f"{jreport.name} is not valid JSON (truncated or garbled): see {log}"]
    circs = data if isinstance(data, list) else [data]
    if not circs or not all(isinstance(c, dict) for c in circs):
        problems.append(f"{jreport.name} holds no circuit comparison: see {log}")
    for circ in circs:
        if not isinstance(circ, dict):
            continue
        name = (circ.get("name") or ["?"])[0]
        if circ.get("badnets") or circ.get("badelements"):
            problems.append(f"{name}: unmatched nets or devices")
        if circ.get("properties"):
            problems.append(f"{name}: device property (w/l) mismatches")
        if any("(no matching pin)" in str(p) for p in circ.get("pins") or []):
            problems.append(f"{name}: unmatched pins")
    return verdict, problems


def lvs(layout_spice: Path, layout_cell: str, schematic_spice: Path, schematic_cell: str, workdir: Path,
        reference: list[str] | None = None) -> dict:
    """Compare ``layout_cell`` of ``layout_spice`` with ``schematic_cell`` of ``schematic_spice``.

    match is True only when netgen's final verdict is exactly "Circuits match uniquely." (netgen prints
    that even with w/l property errors, then adds "Property errors were found."), no pin, net or property
    mismatch appears anywhere in its report or JSON, and both subcircuits list the same ports in the same
    order (a port-order difference would silently mis-wire the cell in a SPICE deck). With ``reference``
    (a library cell's independent port order, ``cells.ports.reference_ports``; pass the same list to
    ``magic.extract``) the schematic's ``.subckt`` line must also equal it: an extraction ordered by the
    schematic under test would copy a swap in that line, and netgen pairs top-level pins by name.
    Returns {"match": bool, "verdict": netgen's final line, "problems": [str], "report": Path,
    "json": Path, "property_errors": [netgen's w/l delta lines], "seconds": float}.
    """
    exe = which("netgen")
    setup = netgen_setup()
    layout_spice, schematic_spice = Path(layout_spice).resolve(), Path(schematic_spice).resolve()
    for f, c, what in ((layout_spice, layout_cell, "layout"), (schematic_spice, schematic_cell, "schematic")):
        if not f.is_file():
            raise EtchError(f"{what} netlist {f} does not exist: extract or write it first")
        if subckt_ports(f, c, missing_ok=True) is None:
            raise EtchError(f"{what} netlist {f} has no '.subckt {c}': pass the right cell name or netlist")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{layout_cell}.lvs.txt"
    jreport = report.with_suffix(".json")
    for p in (report, jreport):
        p.unlink(missing_ok=True)
    sch_arg = schematic_spice
    if sch_arg == layout_spice:  # netgen refuses to compare two cells of one netlist: read a copy
        sch_arg = workdir / f"{schematic_cell}.sch_copy.spice"
        sch_arg.write_text(schematic_spice.read_text(errors="replace"))
    cmd = [exe, "-batch", "lvs", f"{layout_spice} {layout_cell}", f"{sch_arg} {schematic_cell}",
           str(setup), str(report), "-json"]
    out, secs = run_stage(cmd, workdir, "netgen_lvs")
    if not report.exists():
        raise EtchError(f"netgen wrote no report ({tail(out)}): see {workdir / 'netgen_lvs.log'}")
    text = report.read_text(errors="replace")
    # the verdict from the report only: a truncated report is no match, whatever the log says
    verdict, problems = report_problems(report, jreport, workdir / "netgen_lvs.log")
    lp, sp = (subckt_ports(layout_spice, layout_cell, missing_ok=True),
              subckt_ports(schematic_spice, schematic_cell, missing_ok=True))
    if [p.lower() for p in lp] != [p.lower() for p in sp]:
        problems.append(f"port order differs: layout {' '.join(lp)} vs schematic {' '.join(sp)}")
    if reference is not None:
        problem = port_order_problem(sp, reference, schematic_cell)
        if problem:
            problems.insert(0, problem)
    return {"match": not problems, "verdict": verdict, "problems": problems, "report": report,
            "json": jreport, "property_errors": property_errors(text), "seconds": round(secs, 3)}


_PROP_ERR = re.compile(r"^\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([^,]+), cutoff=([^)]+)\)", re.M)


def property_errors(report_text: str) -> list[str]:
    """netgen's property-error lines, one string each: 'w circuit1 1 circuit2 1.02 delta 1.98% cutoff 1%'."""
    return [f"{k} circuit1 {a} circuit2 {b} delta {d} cutoff {c}" for k, a, b, d, c in _PROP_ERR.findall(report_text)]
