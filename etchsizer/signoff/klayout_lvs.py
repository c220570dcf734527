"""A second LVS: the kit's KLayout deck (libs.tech/klayout/lvs/sky130.lvs) on a cell's GDS against the CDL.

How the deck is called (run_lvs.py looks for the deck in the wrong place, so it is run directly)::

    klayout -b -r sky130.lvs -rd input=<abs gds> -rd schematic=<abs cdl> -rd report=<abs .lvsdb>
            -rd target_netlist=<abs .cir> -rd thr=1 -rd lvs_sub=VNB [-rd schematic_simplify=true]

- Every path must be absolute: the deck resolves relative ones against the GDS's folder.
- lvs_sub=VNB names the substrate net VNB (our pwell label 64/59 is not one the deck attaches).
- schematic_simplify=true lets the deck combine the schematic's parallel fingers as it does the
  layout's (the layout side is always simplified); without it a 2-finger cell never matches.
- A cell with no devices (tap, fill): the deck's simplify purges device-less circuits on both sides,
  so we call it with combine=true (no purge) instead; it then keeps the schematic's pins but the
  extracted layout has no nets at all (the deck keeps no net that touches no device). What it still
  proves is that the layout has no device either; the tie-offs are checked by Magic (check.lvs_no_devices).

The deck matches nets by topology only: it says "Netlists match" for a CDL with two pins swapped
(A and Y of an inverter, or VPWR and VGND). So the wrapper reads the comparison database
(klayout.db.LayoutVsSchematic) and also requires every matched pin and named net pair to carry the same
name on both sides, and every schematic pin to be paired.
"""
from __future__ import annotations

import re
import time
from pathlib import Path

import klayout.db as kdb

from ..errors import EtchError
from ..tools import kit_file, which
from ._run import run_stage, tail

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"


def deck() -> Path:
    return kit_file("libs.tech/klayout/lvs/sky130.lvs")


def cdl_devices(cdl: Path, cell: str) -> int | None:
    """Number of device cards in ``.SUBCKT cell`` of a CDL, or None when the cell is absent."""
    n, inside, seen = 0, False, False
    for line in re.sub(r"\n\+", " ", Path(cdl).read_text()).splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        k = tok[0].lower()
        if k == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            seen = seen or inside
        elif k == ".ends":
            inside = False
        elif inside and k[0] in "mx":
            n += 1
    return n if seen else None


def _named(n: str | None) -> str | None:
    """A net's given name, or None for a name the extractor made up ($3)."""
    return None if not n or n.startswith("$") else n


def _names_agree(a, b) -> bool:
    return a is not None and b is not None and a.upper() == b.upper()


def compare_db(lvsdb: Path, cell: str) -> tuple[list[str], int]:
    """Problems found in the deck's comparison database, and the layout's device count."""
    l = kdb.LayoutVsSchematic()
    l.read(str(lvsdb))
    x = l.xref()
    problems, pairs, devices = [], 0, 0
    for cp in x.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if not ((a and a.name.upper() == cell.upper()) or (b and b.name.upper() == cell.upper())):
            continue
        pairs += 1
        if a is not None:
            devices = sum(1 for _ in a.each_device())
        if a is None or b is None:
            problems.append(f"circuit {cell} missing on the {'layout' if a is None else 'schematic'} side")
            continue
        if cp.status() != kdb.NetlistCrossReference.Match:
            problems.append(f"circuit {cell}: {cp.status()}")
        for pp in x.each_pin_pair(cp):
            pa, pb = pp.first(), pp.second()
            if pb is None:
                # a labelled internal net becomes a layout pin: fine if it matches the same-named net
                nb = x.other_net_for(a.net_for_pin(pa))
                if nb is None or not _names_agree(pa.name(), nb.name):
                    problems.append(f"layout pin {pa.name()} has no schematic pin or net of that name")
            elif pa is None:
                if devices:
                    problems.append(f"schematic pin {pb.name()} has no layout pin")
            elif not _names_agree(pa.name(), pb.name()):
                problems.append(f"layout pin {pa.name()} is matched to schematic pin {pb.name()}")
        for np_ in x.each_net_pair(cp):
            na, nb = np_.first(), np_.second()
            if na is None and nb is not None and not devices:
                continue    # device-less layout: the deck extracts no nets
            if na is None or nb is None:
                problems.append(f"net {na.expanded_name() if na else nb.expanded_name()} unmatched")
                continue
            an, bn = _named(na.name), _named(nb.name)
            if an and bn and not _names_agree(an, bn):
                problems.append(f"layout net {an} is matched to schematic net {bn}")
    if pairs == 0:
        problems.append(f"no circuit {cell} compared (cell name differs between GDS and CDL?)")
    return problems, devices


def lvs(gds: Path, cell: str, cdl: Path, workdir: Path, threads: int = 1) -> dict:
    """Run the kit's KLayout LVS deck on ``cell`` of ``gds`` against ``.SUBCKT cell`` of ``cdl``.

    Returns {"match": bool, "verdict": str, "seconds": float, "problems": [str], "devices": int,
    "report": Path}. match is True only when the deck says the netlists match, its database holds a
    matched circuit ``cell``, and every matched pin and named net has the same name on both sides.
    """
    exe = which("klayout")
    gds, cdl, workdir = Path(gds).resolve(), Path(cdl).resolve(), Path(workdir).resolve()
    if not gds.is_file():
        raise EtchError(f"GDS {gds} does not exist: run `python -m etchsizer build {cell}` first")
    ndev = cdl_devices(cdl, cell) if cdl.is_file() else None
    if ndev is None:
        raise EtchError(f"CDL {cdl} has no '.SUBCKT {cell}': run `python -m etchsizer views` or fix the name")
    workdir.mkdir(parents=True, exist_ok=True)
    report, netlist = workdir / f"{cell}.lvsdb", workdir / f"{cell}.klayout.cir"
    for p in (report, netlist):
        p.unlink(missing_ok=True)
    mode = ["-rd", "schematic_simplify=true"] if ndev else ["-rd", "combine=true"]
    cmd = [exe, "-b", "-r", str(deck()), "-rd", f"input={gds}", "-rd", f"schematic={cdl}",
           "-rd", f"report={report}", "-rd", f"target_netlist={netlist}", "-rd", f"thr={threads}",
           "-rd", "lvs_sub=VNB", *mode]
    t0 = time.monotonic()
    out, _ = run_stage(cmd, workdir, "klayout_lvs")
    secs = time.monotonic() - t0
    if MATCH_LINE in out:
        verdict = "Netlists match"
    elif MISMATCH_LINE in out:
        verdict = "Netlists don't match"
    else:
        raise EtchError(f"KLayout LVS gave no verdict ({tail(out, 3)}): see {workdir / 'klayout_lvs.log'}")
    problems = [] if verdict == "Netlists match" else ["deck: Netlists don't match"]
    if not report.exists():
        raise EtchError(f"KLayout LVS wrote no report: see {workdir / 'klayout_lvs.log'}")
    db_problems, devices = compare_db(report, cell)
    problems += db_problems
    if ndev == 0 and devices:
        problems.append(f"layout has {devices} device(s), the CDL none")
    match = not problems
    if match:
        verdict += f" ({devices} devices, pin names agree)" if ndev else \
            " (no devices on either side; the deck extracts no device-less nets)"
    else:
        verdict = "; ".join(problems[:4])
    return {"match": match, "verdict": verdict, "seconds": round(secs, 2), "problems": problems,
            "devices": devices, "report": report}
