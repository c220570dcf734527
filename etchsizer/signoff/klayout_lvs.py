"""A second LVS: the kit's KLayout deck (libs.tech/klayout/lvs/sky130.lvs) on a cell's GDS against the CDL.

How the deck is called (run_lvs.py looks for the deck in the wrong place, so it is run directly)::

    klayout -b -r sky130.lvs -rd input=<abs gds> -rd schematic=<abs cdl> -rd report=<abs .lvsdb>
            -rd target_netlist=<abs .cir> -rd thr=1 -rd lvs_sub=VNB [-rd schematic_simplify=true]

- Every path must be absolute: the deck resolves relative ones against the GDS's folder.
- lvs_sub=VNB names the substrate net VNB (the deck attaches our pwell label 64/59 only to the
  substrate of inductors and VPP capacitors).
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

lvs_batch runs the deck once over many cells (one layout holding them all under a top of its own, the CDL
plus a subcircuit for that top) and gives each cell the dict lvs() gives it; its docstring says how each
per-cell check is kept. The comparison database is read through LayoutVsSchematic.xref() only, while the
LayoutVsSchematic object is alive (reading the netlist through its netlist() corrupted the heap here:
docs/decisions.md).
"""
from __future__ import annotations

import math
import re
import time
from pathlib import Path

import klayout.db as kdb

from ..errors import EtchError
from ..tools import kit_file, which
from ._run import run_stage, tail

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"
SUBSTRATE = "VNB"          # lvs_sub: the name of the deck's global substrate net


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


def read_db(lvsdb: Path) -> kdb.LayoutVsSchematic:
    """The deck's comparison database; an absent or unreadable one, or one without a comparison, is an
    EtchError. Keep the returned object alive while anything read from its xref() is in use, and read only
    through xref(): objects taken from it must not outlive it (module docstring)."""
    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        raise EtchError(f"KLayout LVS report {lvsdb} does not exist: rerun the LVS (see klayout_lvs.log beside it)")
    l = kdb.LayoutVsSchematic()
    try:
        l.read(str(lvsdb))
    except RuntimeError as e:
        raise EtchError(f"KLayout LVS report {lvsdb} is unreadable ({str(e).splitlines()[0][:160]}): "
                        "rerun the LVS (see klayout_lvs.log beside it)") from None
    x = l.xref()
    if x is None or x.circuit_count() == 0:
        raise EtchError(f"KLayout LVS report {lvsdb} holds no comparison: rerun the LVS (see klayout_lvs.log beside it)")
    return l


def compare_db(lvsdb: Path, cell: str) -> tuple[list[str], int]:
    """Problems found in the deck's comparison database, and the layout's device count."""
    l = read_db(lvsdb)
    problems, devices, _ = compare_xref(l.xref(), cell)
    return problems, devices


def compare_xref(x, cell: str, nested: bool = False) -> tuple[list[str], int, bool]:
    """Problems of circuit ``cell`` in a cross-reference, the layout's device count, and the deck's own verdict
    on the circuit (every pair of that name has status Match).

    ``nested`` (batch runs, see lvs_batch): the cell is not the top of the run. Alone, the deck's simplify makes
    every named net of the top circuit a pin, and a pin without a schematic pin must match the schematic net
    of its name; nested, the cell's named nets without a pin are checked the same way."""
    problems, pairs, devices, deck_ok = [], 0, 0, True
    for cp in x.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if not ((a and a.name.upper() == cell.upper()) or (b and b.name.upper() == cell.upper())):
            continue
        pairs += 1
        if a is not None:
            devices = sum(1 for _ in a.each_device())
        if a is None or b is None:
            deck_ok = False
            problems.append(f"circuit {cell} missing on the {'layout' if a is None else 'schematic'} side")
            continue
        if cp.status() != kdb.NetlistCrossReference.Match:
            deck_ok = False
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
        if nested:
            for q in x.each_net_pair(cp):
                na, nb = q.first(), q.second()
                if na is not None and _named(na.name) and na.pin_count() == 0 and \
                        (nb is None or not _names_agree(na.name, nb.name)):
                    problems.append(f"layout pin {na.name} has no schematic pin or net of that name")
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
        deck_ok = False
        problems.append(f"no circuit {cell} compared (cell name differs between GDS and CDL?)")
    return problems, devices, deck_ok


def command(gds: Path, cdl: Path, report: Path, netlist: Path, threads: int, devices: bool) -> list[str]:
    """The deck's command line (module docstring); ``devices``: the CDL side has devices (simplify on both
    sides), else combine=true (no purge)."""
    mode = ["-rd", "schematic_simplify=true"] if devices else ["-rd", "combine=true"]
    return [which("klayout"), "-b", "-r", str(deck()), "-rd", f"input={gds}", "-rd", f"schematic={cdl}",
            "-rd", f"report={report}", "-rd", f"target_netlist={netlist}", "-rd", f"thr={threads}",
            "-rd", f"lvs_sub={SUBSTRATE}", *mode]


def _deck_ran(out: str, log: Path) -> bool:
    """The deck's closing line: True for a match, False for a mismatch; neither is an EtchError."""
    if MATCH_LINE in out:
        return True
    if MISMATCH_LINE in out:
        return False
    raise EtchError(f"KLayout LVS gave no verdict ({tail(out, 3)}): see {log}")


def _result(problems: list[str], devices: int, ndev: int, secs: float, report: Path) -> dict:
    if ndev == 0 and devices:
        problems.append(f"layout has {devices} device(s), the CDL none")
    match = not problems
    if match:
        verdict = "Netlists match" + (f" ({devices} devices, pin names agree)" if ndev else
                                      " (no devices on either side; the deck extracts no device-less nets)")
    else:
        verdict = "; ".join(problems[:4])
    return {"match": match, "verdict": verdict, "seconds": round(secs, 2), "problems": problems,
            "devices": devices, "report": report}


def lvs(gds: Path, cell: str, cdl: Path, workdir: Path, threads: int = 1) -> dict:
    """Run the kit's KLayout LVS deck on ``cell`` of ``gds`` against ``.SUBCKT cell`` of ``cdl``.

    Returns {"match": bool, "verdict": str, "seconds": float, "problems": [str], "devices": int,
    "report": Path}. match is True only when the deck says the netlists match, its database holds a
    matched circuit ``cell``, and every matched pin and named net has the same name on both sides.
    """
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
    t0 = time.monotonic()
    out, _ = run_stage(command(gds, cdl, report, netlist, threads, bool(ndev)), workdir, "klayout_lvs")
    secs = time.monotonic() - t0
    problems = [] if _deck_ran(out, workdir / "klayout_lvs.log") else ["deck: Netlists don't match"]
    if not report.exists():
        raise EtchError(f"KLayout LVS wrote no report: see {workdir / 'klayout_lvs.log'}")
    db_problems, devices = compare_db(report, cell)
    return _result(problems + db_problems, devices, ndev, secs, report)


# -- one run over many cells ---------------------------------------------------------------------------

BATCH_TOP = "etchsizer_batch_lvs"
GAP_UM = 20        # um between two cells' bounding boxes (lvs_batch's docstring)


def cdl_subckts(cdl: Path) -> dict[str, tuple[list[str], int]]:
    """{name: (pins, device cards)} of every ``.SUBCKT`` of a CDL, names as written."""
    out, cur = {}, None
    for line in re.sub(r"\n\+", " ", Path(cdl).read_text()).splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        k = tok[0].lower()
        if k == ".subckt" and len(tok) > 1:
            cur = tok[1]
            out[cur] = ([t for t in tok[2:] if "=" not in t], 0)
        elif k == ".ends":
            cur = None
        elif cur is not None and k[0] in "mx":
            out[cur] = (out[cur][0], out[cur][1] + 1)
    return out


def plan(cells: list[str], cdl: Path, jobs: int = 1) -> list[list[str]]:
    """Cells split into batches for lvs_batch: the cells whose CDL subcircuit has devices apart from the
    device-less ones (the two are run in different deck modes), then the largest batch halved until there
    are ``jobs`` batches or every batch holds one cell. A cell missing from the CDL is an EtchError."""
    subs = {k.upper(): v for k, v in cdl_subckts(cdl).items()}
    missing = [c for c in cells if c.upper() not in subs]
    if missing:
        raise EtchError(f"CDL {cdl} has no '.SUBCKT {missing[0]}': run `python -m etchsizer views` or fix the name")
    groups = [g for g in ([c for c in cells if subs[c.upper()][1]], [c for c in cells if not subs[c.upper()][1]]) if g]
    while len(groups) < jobs and max(len(g) for g in groups) > 1:
        g = max(groups, key=len)
        i = groups.index(g)
        groups[i:i + 1] = [g[:(len(g) + 1) // 2], g[(len(g) + 1) // 2:]]
    return groups


def compose(gds: dict[str, Path], cdl: Path, workdir: Path) -> tuple[Path, Path, bool]:
    """Write the batch's layout and schematic into ``workdir``: batch.gds, whose top ``BATCH_TOP`` holds one
    instance of every cell in a row (``GAP_UM`` between bounding boxes, offsets on whole um), and batch.cdl,
    the given CDL with a subcircuit ``BATCH_TOP`` that instantiates each cell once.

    Cells with devices (the deck simplifies both sides): each of the cell's labels that names a schematic pin
    (the substrate's aside: the deck's global net names it) is repeated in the top over the same point as
    ``b<k>_<pin>``, so the cell's net gets a pin as it does as the top of its own run, and the schematic top
    ties the instance's pins to nets of those names (the substrate's to the substrate net). Device-less cells
    (combine=true, no simplify): no label is repeated; run alone they get no pins either.
    Returns (GDS, CDL, whether the cells have devices)."""
    subs = {k.upper(): v for k, v in cdl_subckts(cdl).items()}
    names = list(gds)
    if not names:
        raise EtchError("batch LVS of no cell: pass at least one (cell, GDS)")
    for n in names:
        if n.upper() not in subs:
            raise EtchError(f"CDL {cdl} has no '.SUBCKT {n}': run `python -m etchsizer views` or fix the name")
        if n.upper() == BATCH_TOP.upper():
            raise EtchError(f"batch LVS: a cell is named {BATCH_TOP}, the batch's own top: rename it")
    if len({n.upper() for n in names}) != len(names):
        raise EtchError(f"batch LVS: a cell is given twice ({' '.join(names)}): pass each once")
    kinds = {bool(subs[n.upper()][1]) for n in names}
    if len(kinds) != 1:
        raise EtchError("batch LVS: cells with and without devices in one batch (the deck runs them in two "
                        "modes): split them with klayout_lvs.plan()")
    devices = kinds.pop()
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(BATCH_TOP)
    sch = [f".SUBCKT {BATCH_TOP}"]
    x, um = 0, 1000
    for k, n in enumerate(names):
        path = Path(gds[n])
        if not path.is_file():
            raise EtchError(f"GDS {path} does not exist: run `python -m etchsizer build {n}` first")
        src = kdb.Layout()
        src.read(str(path))
        if abs(src.dbu - ly.dbu) > 1e-12:
            raise EtchError(f"batch LVS: {path} has a database unit of {src.dbu} um, not {ly.dbu}: write it in nm")
        tops = [c.name for c in src.top_cells()]
        if tops != [n]:
            raise EtchError(f"batch LVS: {path} has top cell(s) {' '.join(tops) or 'none'}, not {n}: the GDS's "
                            "only top cell must carry the CDL subcircuit's name")
        if src.cells() != 1:
            raise EtchError(f"batch LVS: {n} in {path} has subcells: the batch takes flat cells; run lvs() on it")
        cell = ly.create_cell(n)
        cell.copy_tree(src.top_cell())
        bb = cell.bbox()
        if bb.empty():
            raise EtchError(f"batch LVS: {n} in {path} holds no shapes: rebuild the cell")
        t = kdb.Trans(x - (bb.left // um) * um, 0)
        top.insert(kdb.CellInstArray(cell.cell_index(), t))
        x = (math.ceil(bb.moved(t.disp.x, 0).right / um) + GAP_UM) * um
        pins = subs[n.upper()][0]
        by_upper = {p.upper(): p for p in pins}
        for li in ly.layer_indexes():
            for s in cell.shapes(li).each(kdb.Shapes.STexts):
                pin = by_upper.get(s.text_string.upper())
                if devices and pin is not None and pin.upper() != SUBSTRATE.upper():
                    top.shapes(li).insert(kdb.Text(f"b{k}_{pin}", t * s.text_trans))
        sch.append(f"X{k} " + " ".join(SUBSTRATE if p.upper() == SUBSTRATE.upper() else f"b{k}_{p}" for p in pins)
                   + f" {n}")
    sch.append(f".ENDS {BATCH_TOP}")
    workdir.mkdir(parents=True, exist_ok=True)
    gds_out, cdl_out = workdir / "batch.gds", workdir / "batch.cdl"
    ly.write(str(gds_out))
    text = Path(cdl).read_text()
    end = re.search(r"^\.END\s*$", text, re.M | re.I)
    body = "\n".join(sch) + "\n"
    text = text[:end.start()] + body + text[end.start():] if end else text.rstrip("\n") + "\n\n" + body
    cdl_out.write_text(text)
    return gds_out, cdl_out, devices


def batch_results(report: Path, out: str, log: Path, names: list[str], cdl: Path, secs: float) -> dict[str, dict]:
    """Per cell, lvs()'s dict read from a batch run's database. The deck's verdict on a cell is its own
    circuit pair's status (the closing line also covers the batch's top); the deck must have reached that line.
    A cell absent from the database fails (no circuit compared). The top must hold no device and no net that
    joins two cells (else the cells interact: an EtchError)."""
    _deck_ran(out, log)
    l = read_db(report)
    return _batch_read(l.xref(), report, log, names, cdl, secs)


def _batch_read(x, report: Path, log: Path, names: list[str], cdl: Path, secs: float) -> dict[str, dict]:
    tops = [cp.first() for cp in x.each_circuit_pair() if cp.first() and cp.first().name == BATCH_TOP]
    if len(tops) != 1:
        raise EtchError(f"KLayout batch LVS: {len(tops)} layout circuits {BATCH_TOP} in {report}: see {log}")
    topc = tops[0]
    ndevs = sum(1 for _ in topc.each_device())
    if ndevs:
        raise EtchError(f"KLayout batch LVS: {ndevs} device(s) formed between cells in the top: the cells interact; "
                        f"see {log}")
    for net in topc.each_net():
        if _names_agree(net.name, SUBSTRATE):
            continue
        joined = {sp.subcircuit().id() for sp in net.each_subcircuit_pin()}
        if len(joined) > 1:
            raise EtchError(f"KLayout batch LVS: net {net.expanded_name()} of the top joins {len(joined)} cells: "
                            f"the cells interact; see {log}")
    ndev = {k.upper(): v[1] for k, v in cdl_subckts(cdl).items()}
    res = {}
    for n in names:
        problems, devices, deck_ok = compare_xref(x, n, nested=True)
        r = _result(([] if deck_ok else ["deck: Netlists don't match"]) + problems, devices, ndev[n.upper()],
                    secs / len(names), report)
        r["batch"] = {"cells": len(names), "seconds": round(secs, 2), "log": str(log)}
        res[n] = r
    return res


def lvs_batch(gds: dict[str, Path], cdl: Path, workdir: Path, threads: int = 1) -> dict[str, dict]:
    """The kit's deck once over many cells: {cell: lvs()'s dict for that cell}, from one run on a layout that
    holds every cell under one top (compose), against ``cdl`` plus that top's subcircuit.

    The deck compares hierarchically, each layout cell against the schematic subcircuit of its name, and
    every per-cell check of lvs() is read from the run's database per circuit: the deck's own status of the
    cell's pair, the pin and net names, the device-less handling. What differs from a run of the cell alone,
    and how it is kept as strong: alone, the cell is the top and the deck's simplify makes each named net a
    pin; in a batch, a net gets a pin from the pin labels repeated in the top (compose), and each named net
    without a pin is checked as lvs() checks such a pin (compare_xref, nested): it must match the schematic
    net of its name. (A labelled net that touches no device is purged by the deck in both runs.) A GDS whose
    only top cell is not named as its key, or that has subcells, is refused.
    ``GAP_UM``: the deck joins only touching shapes and grows no layer (its device extractors extend edges by
    1 dbu); batch_results fails the run when the top holds a device or a net joining two cells."""
    workdir = Path(workdir).resolve()
    cdl = Path(cdl).resolve()
    if not cdl.is_file():
        raise EtchError(f"CDL {cdl} does not exist: run `python -m etchsizer views`")
    workdir.mkdir(parents=True, exist_ok=True)
    report, netlist = workdir / "batch.lvsdb", workdir / "batch.klayout.cir"
    for p in (report, netlist):
        p.unlink(missing_ok=True)
    g, c, devices = compose(gds, cdl, workdir)
    t0 = time.monotonic()
    out, _ = run_stage(command(g, c, report, netlist, threads, devices), workdir, "klayout_lvs")
    secs = time.monotonic() - t0
    log = workdir / "klayout_lvs.log"
    if not report.exists():
        _deck_ran(out, log)
        raise EtchError(f"KLayout batch LVS wrote no report: see {log}")
    return batch_results(report, out, log, list(gds), c, secs)
