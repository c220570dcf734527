"""KLayout DRC with the kit's deck sky130A_mr.drc (FEOL, BEOL and off-grid checks)."""
from __future__ import annotations

from pathlib import Path

from ..errors import EtchError
from ..tools import klayout_deck, which
from ._run import run_stage, tail


def read_report(report: Path, top: str, log: Path) -> dict[str, int]:
    """{category: items} of the deck's .lyrdb report. A missing, empty, truncated or garbled report, one for
    another top cell, or an item without its category is an EtchError (never a clean result)."""
    import klayout.rdb as rdb
    report = Path(report)
    if not report.is_file():
        raise EtchError(f"KLayout DRC report {report} is missing: see {log}")
    db = rdb.ReportDatabase("drc")
    try:
        db.load(str(report))
    except RuntimeError as e:
        msg = str(e).split(" in ReportDatabase.load")[0]
        raise EtchError(f"KLayout DRC report {report} cannot be read ({msg}): it is empty, truncated or "
                        f"garbled; rerun the deck, see {log}") from None
    if db.top_cell_name != top:
        raise EtchError(f"KLayout DRC report {report} is for top cell '{db.top_cell_name}', not '{top}': "
                        f"rerun the deck on {top}, see {log}")
    by_rule: dict[str, int] = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        if cat is None:
            raise EtchError(f"KLayout DRC report {report} has an item without a category: the report is garbled, "
                            f"see {log}")
        by_rule[cat.name()] = by_rule.get(cat.name(), 0) + 1
    return by_rule


def command(gds: Path, top: str, report: Path, threads: int = 1) -> list[str]:
    """The kit deck's command line on cell ``top`` of ``gds`` (FEOL, BEOL and off-grid checks), writing ``report``."""
    return [which("klayout"), "-b", "-r", str(klayout_deck()),
            "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
            "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
            "-rd", "floating_met=false", "-rd", "seal=false", "-rd", f"thr={int(threads)}"]


def check_top(gds: Path, top: str) -> Path:
    """The resolved path of ``gds`` after checking that it exists and holds cell ``top`` (the deck's
    source($input, $top_cell) would take any cell)."""
    import klayout.db as kdb
    gds = Path(gds)
    if not gds.is_file():
        raise EtchError(f"GDS file {gds} does not exist: write the layout first or fix the path")
    gds = gds.resolve()
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        names = sorted(c.name for c in ly.each_cell())
        raise EtchError(f"top cell '{top}' is not in {gds} (cells: {' '.join(names[:8]) or 'none'}): "
                        "pass the name of a cell the GDS holds")
    return gds


def verdict(top: str, by_rule: dict[str, int]) -> str:
    count = sum(by_rule.values())
    if count == 0:
        return f"KLayout DRC (sky130A_mr.drc) of {top}: clean (0 errors)"
    worst = max(by_rule, key=by_rule.get)
    return (f"KLayout DRC (sky130A_mr.drc) of {top}: {count} errors in {len(by_rule)} rules, "
            f"most: {by_rule[worst]} x {worst}")


def drc(gds: Path, top: str, workdir: Path, threads: int = 1) -> dict:
    """Run the kit deck on cell ``top`` of ``gds``; count report items per category.

    Returns {"count": int, "by_rule": {category: n}, "seconds": float, "verdict": one line, "report": Path}.
    """
    gds = check_top(gds, top)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{top}.klayout_drc.lyrdb"
    report.unlink(missing_ok=True)
    out, secs = run_stage(command(gds, top, report, threads), workdir, "klayout_drc")
    if not report.exists():
        raise EtchError(f"KLayout DRC wrote no report {report.name} ({tail(out)}): "
                        f"see {workdir / 'klayout_drc.log'}")
    by_rule = read_report(report, top, workdir / "klayout_drc.log")
    return {"count": sum(by_rule.values()), "by_rule": by_rule, "seconds": round(secs, 3),
            "verdict": verdict(top, by_rule), "report": report}


def report_markers(report: Path, top: str, log: Path) -> list[tuple[str, list]]:
    """Every item of the deck's .lyrdb report as (category, [DBox of the item in ``top``'s coordinates, um,
    one per placement of the cell the item lies in]).

    The report is read as read_report() reads it (the same refusals); an item without geometry, or in a cell
    that no chain of references places in ``top``, is an EtchError."""
    import klayout.db as kdb
    import klayout.rdb as rdb
    read_report(report, top, log)
    db = rdb.ReportDatabase("drc")
    db.load(str(report))
    cells = {c.rdb_id(): c for c in db.each_cell()}

    def placements(cid: int, seen: tuple = ()) -> list:
        c = cells.get(cid)
        if c is None:
            raise EtchError(f"KLayout DRC report {report} has an item in an unknown cell (id {cid}): the report is "
                            f"garbled, see {log}")
        if c.name() == top:
            return [kdb.DCplxTrans()]
        if cid in seen:
            raise EtchError(f"KLayout DRC report {report}: cell {c.name()} references itself: the report is "
                            f"garbled, see {log}")
        out = []
        for ref in c.each_reference():
            out += [t * ref.trans for t in placements(ref.parent_cell_id, seen + (cid,))]
        if not out:
            raise EtchError(f"KLayout DRC report {report}: cell {c.name()} has markers but no reference into "
                            f"{top}: the marker cannot be placed, see {log}")
        return out

    markers = []
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        box = kdb.DBox()
        for v in item.each_value():
            for test, get in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge", "edge"),
                              ("is_edge_pair", "edge_pair"), ("is_path", "path"), ("is_text", "text")):
                if getattr(v, test)():
                    g = getattr(v, get)()
                    box += g.bbox() if hasattr(g, "bbox") else kdb.DBox(g.position(), g.position())
        if box.empty():
            raise EtchError(f"KLayout DRC report {report}: a {cat} item has no geometry: it cannot be placed in a "
                            f"context, see {log}")
        markers.append((cat, [box.transformed(t) for t in placements(item.cell_id())]))
    return markers
