"""One Magic DRC session and one run of the kit's KLayout deck over many cells' contexts (tap | cell | tap).

``compose`` writes one layout that holds every context, in one row, each context's bounding box ``GAP_UM``
from the next. Each context brings its own copies of its cells (tap, logic cell), placed in the batch's top
as they are in the context's top: the context's top is flattened one level into the batch's top, so that
every shape and every cell stands at the depth it has in the context's own run. (Magic's error boxes follow
the hierarchy: with each context one level deeper, an li.3 fault inside es_inv_1 gave 8 boxes instead of
the 4 of its own run, some repeated, some cut in two; one level flattened, 4 at every offset tried.) ``drc`` runs Magic DRC
(style drc(full), euclidean; the same script as magic.drc) and the kit deck (FEOL, BEOL, off-grid; the same
command as klayout_drc.drc) once on it, both tools at the same time, and gives every marker to the slot it
lies in: a slot is a context's bounding box grown by ``SLOT_MARGIN_UM``. A marker outside every slot, or
touching two, is an EtchError, never dropped. Each cell gets the dict that magic.drc / klayout_drc.drc return
for its context alone (count, by_rule, verdict, seconds, report).

The spacing: no rule of either deck relates two shapes further apart than ``REACH_UM`` (20 um). The largest
distances are Magic's rdl.6 (19.66 um, RDL to an unrelated pad, in drc(full)) and its latch-up reach for
LU.2 / LU.3 (a tap grown 14.915 um in the DRC CIF style); the kit deck's largest is 6.3 um (dnwell.3). Rules
that follow connected shapes (Magic's bloat-all, KLayout's interacting) cannot cross an empty gap.
tests/test_signoff.py reads both decks and checks every distance and grown layer against REACH_UM
(docs/decisions.md).
"""
from __future__ import annotations

import math
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ..errors import EtchError
from . import klayout_drc, magic
from ._run import run_stage, tail
from ..tools import magicrc, which

REACH_UM = 20.0                        # no rule of either deck looks further (module docstring)
GAP_UM = int(2 * REACH_UM)             # 40: between two contexts' bounding boxes
SLOT_MARGIN_UM = REACH_UM / 2          # 10: a slot is its context's box grown by this; slots stay 20 um apart
TOP = "etchsizer_batch_drc"


@dataclass(frozen=True)
class Context:
    cell: str
    gds: Path
    top: str


@dataclass(frozen=True)
class Slot:
    cell: str
    top: str
    box: tuple[float, float, float, float]     # the context's bounding box grown by SLOT_MARGIN_UM, um

    def holds(self, b) -> bool:
        return self.box[0] <= b[0] and self.box[1] <= b[1] and b[2] <= self.box[2] and b[3] <= self.box[3]

    def touches(self, b) -> bool:
        return b[0] <= self.box[2] and self.box[0] <= b[2] and b[1] <= self.box[3] and self.box[1] <= b[3]


def _contexts(contexts) -> list[Context]:
    out = [c if isinstance(c, Context) else Context(c[0], Path(c[1]), c[2]) for c in contexts]
    if not out:
        raise EtchError("batch DRC of no context: pass at least one (cell, ctx GDS, ctx top)")
    for key in ("cell", "top"):
        seen = [getattr(c, key) for c in out]
        dup = sorted({s for s in seen if seen.count(s) > 1})
        if dup:
            raise EtchError(f"batch DRC: {key} {' '.join(dup)} given twice: pass each context once")
    if TOP in [c.top for c in out]:
        raise EtchError(f"batch DRC: a context's top cell is named {TOP}, the batch's own top: rename it")
    return out


def compose(contexts, path: Path) -> tuple[Path, str, list[Slot]]:
    """Write one GDS whose top cell ``TOP`` holds every context's top, flattened one level (its shapes and
    its cell instances), left to right, GAP_UM between their bounding boxes (offsets on whole um). Every
    context brings its own copy of each cell below its top (a name met twice gets KLayout's unique suffix),
    so no cell is shared by two contexts. Returns (GDS path, top name, slots in the order given)."""
    import klayout.db as kdb
    ctxs = _contexts(contexts)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    slots, x = [], 0
    um = 1000
    for c in ctxs:
        gds = Path(c.gds)
        if not gds.is_file():
            raise EtchError(f"batch DRC: context GDS {gds} of {c.cell} does not exist: build the cell first")
        src = kdb.Layout()
        src.read(str(gds))
        if abs(src.dbu - ly.dbu) > 1e-12:
            raise EtchError(f"batch DRC: {gds} has a database unit of {src.dbu} um, not {ly.dbu}: write it in nm")
        if not src.has_cell(c.top):
            names = sorted(k.name for k in src.each_cell())
            raise EtchError(f"batch DRC: top cell '{c.top}' is not in {gds} (cells: {' '.join(names[:8]) or 'none'}): "
                            "pass the name of a cell the GDS holds")
        cell = ly.create_cell(c.top)
        cell.copy_tree(src.cell(c.top))
        bb = cell.bbox()
        if bb.empty():
            raise EtchError(f"batch DRC: context {c.top} of {c.cell} in {gds} holds no shapes: rebuild the cell")
        dx = x - (bb.left // um) * um
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(dx, 0)))
        placed = bb.moved(dx, 0)
        m = SLOT_MARGIN_UM
        slots.append(Slot(c.cell, c.top, (placed.left / um - m, placed.bottom / um - m,
                                          placed.right / um + m, placed.top / um + m)))
        x = (math.ceil(placed.right / um) + GAP_UM) * um
    top.flatten(1, True)        # the contexts' tops into TOP: each cell at the depth of its own run
    names = [k.name for k in ly.each_cell()]
    if len(set(names)) != len(names):
        raise EtchError(f"batch DRC: the composed layout names a cell twice ({sorted(n for n in set(names) if names.count(n) > 1)[:4]}): "
                        "report this, the GDS would merge them")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path, TOP, slots


def attribute(markers, slots: list[Slot], tool: str, where: str) -> dict[str, dict[str, int]]:
    """{cell: {rule: markers}} of (rule, box um) markers: each lies in exactly one slot. A marker touching no
    slot or two slots, or not inside the slot it touches, is an EtchError naming it."""
    out = {s.cell: {} for s in slots}
    for rule, b in markers:
        hit = [s for s in slots if s.touches(b)]
        box = "(" + ", ".join(f"{v:.3f}" for v in b) + ") um"
        if len(hit) > 1:
            raise EtchError(f"{tool} batch DRC: a '{rule}' marker at {box} spans the slots of "
                            f"{' and '.join(s.cell for s in hit)}: the contexts interact; rerun per cell, see {where}")
        if not hit or not hit[0].holds(b):
            raise EtchError(f"{tool} batch DRC: a '{rule}' marker at {box} lies outside every context's slot: it "
                            f"belongs to no cell; rerun per cell, see {where}")
        d = out[hit[0].cell]
        d[rule] = d.get(rule, 0) + 1
    return out


def magic_results(result: Path, log: Path, slots: list[Slot], secs: float) -> dict[str, dict]:
    """Per cell, magic.drc's dict from a drc_boxes() result of the composed layout."""
    boxes = magic.read_drc_boxes(result, log)
    per = attribute(boxes, slots, "Magic", str(log))
    out = {}
    for s in slots:
        by_rule = per[s.cell]
        count = sum(by_rule.values())
        head = f"Magic DRC drc(full) of {s.top}"
        if count == 0:
            verdict = f"{head}: clean (0 errors)"
        else:
            worst = max(by_rule, key=by_rule.get)
            verdict = f"{head}: {count} errors in {len(by_rule)} rules, most: {by_rule[worst]} x {worst}"
        out[s.cell] = {"count": count, "by_rule": by_rule, "verdict": verdict + f" (one session, {len(slots)} contexts)",
                       "seconds": round(secs / len(slots), 3), "batch": {"contexts": len(slots), "seconds": round(secs, 3)}}
    return out


def klayout_results(report: Path, log: Path, slots: list[Slot], secs: float) -> dict[str, dict]:
    """Per cell, klayout_drc.drc's dict from the deck's report of the composed layout. An item lies in a cell,
    which its context may place more than once: it counts once (as in the context's own run), and every
    placement must lie in the same slot (a cell placed in two contexts' slots is an EtchError)."""
    markers = []
    for cat, boxes in klayout_drc.report_markers(report, TOP, log):
        cells = set()
        for b in boxes:
            per = attribute([(cat, (b.left, b.bottom, b.right, b.top))], slots, "KLayout", str(log))
            cells |= {c for c, d in per.items() if d}
        if len(cells) > 1:
            raise EtchError(f"KLayout batch DRC: one '{cat}' item lies in a cell placed in the slots of "
                            f"{' and '.join(sorted(cells))}: contexts share a cell; rerun per cell, see {log}")
        markers.append((cat, cells.pop()))
    out = {}
    for s in slots:
        by_rule: dict[str, int] = {}
        for cat, cell in markers:
            if cell == s.cell:
                by_rule[cat] = by_rule.get(cat, 0) + 1
        out[s.cell] = {"count": sum(by_rule.values()), "by_rule": by_rule,
                       "verdict": klayout_drc.verdict(s.top, by_rule) + f" (one run, {len(slots)} contexts)",
                       "seconds": round(secs / len(slots), 3), "report": report,
                       "batch": {"contexts": len(slots), "seconds": round(secs, 3)}}
    return out


def drc(contexts, workdir: Path, threads: int = 1) -> dict[str, dict]:
    """Magic DRC and the kit KLayout deck, once each, over every context of ``contexts`` ((cell, ctx GDS,
    ctx top) or Context): {cell: {"magic_drc": result, "klayout_drc": result}}, each result the dict of
    magic.drc / klayout_drc.drc for that context alone. When one tool's run fails (no report, a garbled one,
    a marker outside every slot), every cell's entry for that tool is {"error": message, "passed": False}."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    gds, top, slots = compose(contexts, workdir / "batch.gds")
    report = workdir / f"{top}.klayout_drc.lyrdb"
    result, marker = workdir / "drc.boxes", workdir / "drc.notop"
    for p in (report, result, marker):
        p.unlink(missing_ok=True)
    klog = workdir / "klayout_drc.log"
    # the deck runs in the background while Magic runs in this thread (no Python thread: run_stage's
    # preexec_fn is not safe beside threads)
    t0 = time.monotonic()
    with open(klog, "w") as lf:
        kproc = subprocess.Popen(klayout_drc.command(gds, top, report, threads), cwd=workdir, stdout=lf,
                                 stderr=subprocess.STDOUT, text=True)
        try:
            m_err, m_out = None, None
            try:
                tcl = workdir / "magic_drc.tcl"
                tcl.write_text(magic.drc_boxes_script(gds, top, marker, result) + "\nquit -noprompt\n")
                out, msecs = run_stage([which("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), tcl.name],
                                       workdir, "magic_drc", reproducible=True)
                magic._check_top(marker, gds, top)
                if not result.exists():
                    raise EtchError(f"Magic batch DRC wrote no result ({tail(out)}): see {workdir / 'magic_drc.log'}")
                m_out = magic_results(result, workdir / "magic_drc.log", slots, msecs)
            except EtchError as e:
                m_err = str(e)
        finally:
            kproc.wait()
    ksecs = time.monotonic() - t0      # the deck's wall time (until Magic ended, if Magic was the slower)
    k_err, k_out = None, None
    try:
        if kproc.returncode != 0:
            raise EtchError(f"KLayout batch DRC exited with status {kproc.returncode} "
                            f"({tail(klog.read_text(errors='replace'))}): see {klog}")
        if not report.exists():
            raise EtchError(f"KLayout batch DRC wrote no report {report.name} (exit {kproc.returncode}, "
                            f"{tail(klog.read_text(errors='replace'))}): see {klog}")
        k_out = klayout_results(report, klog, slots, ksecs)
    except EtchError as e:
        k_err = str(e)
    err = lambda msg: {"error": msg, "passed": False}
    return {s.cell: {"magic_drc": m_out[s.cell] if m_out else err(m_err),
                     "klayout_drc": k_out[s.cell] if k_out else err(k_err)} for s in slots}
