"""Short committed reports written from the measured JSON reports under build/reports."""
from __future__ import annotations

import json
from pathlib import Path

from ..cells import library
from ..sim.margins import status
from ..tools import BUILD, PROJECT


def dynamic_md(out: Path | None = None, before_rev: str | None = None) -> Path:
    """reports/dynamic_cells.md (and .json): every dynamic cell's extracted (RC) figures at tt and ss and its
    margin results, from build/reports/<cell>.json written by `python -m etchsizer check`; with
    ``before_rev``, that commit's committed figures beside them."""
    from . import before
    cells = library.names(drafts=True, dynamic=True)
    prev = before.figures(before_rev)["dynamic"] if before_rev else None
    data = {}
    lines = ["# Dynamic cells after extraction (RC), from `python -m etchsizer check`", "",
             "Load 5 fF, input ramps 50 ps (0-100 %). Delay: worst input 50 %-50 % to Z. Precharge: the last",
             "precharge input's 50 % to Z at 10 % (90 % for the P-block). Energy: one cycle (1 ns precharge +",
             "1 ns evaluate) with every input evaluating, VPWR+VPB charge incl. the load.", "",
             "| cell | area um2 (sites) | delay tt / ss ps | precharge tt / ss ps | energy tt / ss fJ | "
             "margins tt, ss, ff, hold ff100 | failures |",
             "|---|---|---|---|---|---|---|"]
    for n in cells:
        f = BUILD / "reports" / f"{n}.json"
        if not f.is_file():
            lines.append(f"| {n} | not checked | | | | | |")
            continue
        r = json.loads(f.read_text())
        st = r["stages"]

        def m(c, k):
            return (st.get(f"sim_{c}", {}).get("measure") or {}).get(k)

        def e(c):
            v = m(c, "energy_fj") or {}
            return v.get("evaluating")

        marg = ", ".join("pass" if st.get(k, {}).get("passed") else "FAIL"
                         for k in ("sim_tt", "sim_ss", "margins_ff", "hold_ff100"))
        data[n] = {"area_um2": r.get("area_um2"), "sites": r.get("sites"),
                   **{f"{k}_{c}_{u}": v for c in ("tt", "ss") for k, u, v in (
                       ("delay", "ps", m(c, "eval_delay_ps")), ("precharge", "ps", m(c, "precharge_z_ps")),
                       ("energy", "fj", e(c)))}}
        fails = "; ".join(st.get("dynamic", {}).get("failures", [])) or "none"
        lines.append(f"| {n} | {r.get('area_um2')} ({r.get('sites')}) | {m('tt', 'eval_delay_ps')} / "
                     f"{m('ss', 'eval_delay_ps')} | {m('tt', 'precharge_z_ps')} / {m('ss', 'precharge_z_ps')} | "
                     f"{e('tt')} / {e('ss')} | {marg} | {fails} |")
    lines += ["", "Margin figures at ss (figure / limit): glitch = the node's worst level (lowest for an N-block, highest for the P-block) / the inverter's switching point "
              "(V); five-row wave = row 5 precharged after row 1's inputs fall / the stated precharge phase (ps).", ""]
    for n in cells:
        f = BUILD / "reports" / f"{n}.json"
        if f.is_file():
            ss = json.loads(f.read_text())["stages"].get("sim_ss", {})
            g, w = ss.get("glitch") or {}, ss.get("wave") or {}
            # a test the family record rules out is named not applicable, never a pass; a missing one is FAIL
            extra = (f", wave {w.get('figure')} / {w.get('limit')} ps ({status(w)})" if w.get("figure") is not None
                     else f", wave {status(w)}")
            cs = ss.get("charge_share") or {}
            extra += f", charge sharing {status(cs)}"
            lines.append(f"- {n}: glitch {g.get('figure')} / {g.get('limit')} V ({status(g)}){extra}")
    lines += box_lines(cells, data)
    if prev is not None:
        lines += ["", f"## Before and after: this run beside commit {before_rev} (its committed dynamic_cells report)", "",
                  "| cell | sites before -> now | delay tt ps before -> now | precharge tt ps before -> now | "
                  "energy tt fJ before -> now |", "|---|---|---|---|---|"]
        for n, now in data.items():
            o = prev.get(n, {})
            lines.append(f"| {n} | {o.get('sites', '-')} -> {now['sites']} | " + " | ".join(
                f"{o.get(k, '-')} -> {now[k]}" for k in ("delay_tt_ps", "precharge_tt_ps", "energy_tt_fj")) + " |")
    out = out or PROJECT / "reports" / "dynamic_cells.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    for path, text in ((out, "\n".join(lines) + "\n"),
                       (out.with_suffix(".json"), json.dumps({"cells": data}, indent=1) + "\n")):
        tmp = path.with_suffix(path.suffix + ".tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return out


def box_lines(cells: list[str], data: dict) -> list[str]:
    """The sizing loop's box per cell (sizing/size.py ``spans``): each device group's per-finger width and
    finger counts, the total width of each finger count, and the longest run with no gap wider than the stated
    fraction, against the stated span (sim/settings.py); the keeper's width and length."""
    from ..sim.settings import SIZE_GAP_MAX, SIZE_SPAN_MIN
    from ..sizing import size
    lines = ["", "## The sizing loop's box (`sizing/size.py: variables`, `spans`)", "",
             f"Per device group: the per-finger width range (rule table and template), the finger counts, the total "
             f"width of each finger count, and the longest run of them with no gap over {SIZE_GAP_MAX:.0%} "
             f"(target: a span of at least 1:{SIZE_SPAN_MIN:g}). Groups are named by their size file keys "
             "(pd pull-down, pre precharge, foot, pu pull-up, keep keeper, invp/invn output inverter).", "",
             "| cell | group | w per finger um | fingers | total width um by finger count | longest run um | span |",
             "|---|---|---|---|---|---|---|"]
    for n in cells:
        rows = size.spans(n)
        data.setdefault(n, {})["box"] = rows
        for r in rows:
            isl = ", ".join(f"{a:g}-{b:g}" for a, b in r["islands"])
            lo, hi = r["longest"]
            extra = f"; l {r['l'][0]:g}-{r['l'][1]:g} um" if "l" in r else ""
            lines.append(f"| {n} | {r['group']} | {r['w'][0]:g}-{r['w'][1]:g}{extra} | {r['nf'][0]}-{r['nf'][1]} | "
                         f"{isl} | {lo:g}-{hi:g} | 1:{r['ratio']:.2f} |")
    return lines


if __name__ == "__main__":
    print(dynamic_md())
