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


def drc(gds: Path, top: str, workdir: Path, threads: int = 1) -> dict:
    """Run the kit deck on cell ``top`` of ``gds``; count report items per category.

    Returns {"count": int, "by_rule": {category: n}, "seconds": float, "verdict": one line, "report": Path}.
    """
    import klayout.db as kdb

    exe = which("klayout")
    deck = klayout_deck()
    gds = Path(gds)
    if not gds.is_file():
        raise EtchError(f"GDS file {gds} does not exist: write the layout first or fix the path")
    gds = gds.resolve()
    # The deck's source($input, $top_cell) would take any cell; check the name ourselves.
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        names = sorted(c.name for c in ly.each_cell())
        raise EtchError(f"top cell '{top}' is not in {gds} (cells: {' '.join(names[:8]) or 'none'}): "
                        "pass the name of a cell the GDS holds")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{top}.klayout_drc.lyrdb"
    report.unlink(missing_ok=True)
    cmd = [exe, "-b", "-r", str(deck),
           "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
           "-rd", "floating_met=false", "-rd", "seal=false", "-rd", f"thr={int(threads)}"]
    out, secs = run_stage(cmd, workdir, "klayout_drc")
    if not report.exists():
        raise EtchError(f"KLayout DRC wrote no report {report.name} ({tail(out)}): "
                        f"see {workdir / 'klayout_drc.log'}")
    by_rule = read_report(report, top, workdir / "klayout_drc.log")
    count = sum(by_rule.values())
    if count == 0:
        verdict = f"KLayout DRC (sky130A_mr.drc) of {top}: clean (0 errors)"
    else:
        worst = max(by_rule, key=by_rule.get)
        verdict = (f"KLayout DRC (sky130A_mr.drc) of {top}: {count} errors in {len(by_rule)} rules, "
                   f"most: {by_rule[worst]} x {worst}")
    return {"count": count, "by_rule": by_rule, "seconds": round(secs, 3), "verdict": verdict, "report": report}
