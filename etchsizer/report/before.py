"""The figures of an earlier commit beside this run's: the committed reports of revision REV, read with git.

``make report REPORT_BEFORE=REV`` (``python -m etchsizer report --before REV``) puts every cell's sites, area,
delay and energy of REV's reports/library.json (and the dynamic cells' figures of its
reports/dynamic_cells.json, or of the table in its reports/dynamic_cells.md when it has no JSON) beside this
run's in reports/library.md and reports/dynamic_cells.md.  The kit's sky130_fd_sc_hs cell (our 3.33 um
template) is read from the platform's merged LEF under $FLOW_HOME.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
from pathlib import Path

from ..errors import EtchError
from ..tools import PROJECT

HS_LEF = "platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef"


def git_show(rev: str, path: str, repo: Path = PROJECT) -> str | None:
    """The text of ``path`` at ``rev`` of ``repo``; None when the file is not in that revision; an error when
    the revision is unknown (a shallow clone, a mistyped hash)."""
    r = subprocess.run(["git", "-C", str(repo), "rev-parse", "--verify", "--quiet", f"{rev}^{{commit}}"],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise EtchError(f"report --before {rev}: no such commit in {repo}: give a commit of this "
                        f"repository's history (a clone with its full history)")
    r = subprocess.run(["git", "-C", str(repo), "show", f"{rev}:{path}"], capture_output=True, text=True)
    return r.stdout if r.returncode == 0 else None


def _num(s: str) -> float | None:
    try:
        return float(s)
    except ValueError:
        return None


def parse_dynamic_md(text: str) -> dict:
    """The table of a reports/dynamic_cells.md: {cell: {area_um2, sites, delay_tt_ps, delay_ss_ps,
    precharge_tt_ps, precharge_ss_ps, energy_tt_fj, energy_ss_fj}}."""
    out = {}
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) < 5 or not cols[0].startswith("es_"):
            continue
        m = re.fullmatch(r"([0-9.]+) \((\d+)\)", cols[1])
        pairs = [[_num(v) for v in c.split(" / ")] for c in cols[2:5]]
        if not m or any(len(p) != 2 for p in pairs):
            continue
        (dt, ds), (pt, ps), (et, es) = pairs
        out[cols[0]] = {"area_um2": float(m.group(1)), "sites": int(m.group(2)), "delay_tt_ps": dt,
                        "delay_ss_ps": ds, "precharge_tt_ps": pt, "precharge_ss_ps": ps,
                        "energy_tt_fj": et, "energy_ss_fj": es}
    return out


def figures(rev: str, repo: Path = PROJECT) -> dict:
    """{"rev", "cells": {cell: {sites, area_um2, <corner>: {delay_ps, energy_fj}}}, "dynamic": {...}} of the
    committed reports at ``rev`` of ``repo``."""
    lib = git_show(rev, "reports/library.json", repo)
    if lib is None:
        raise EtchError(f"report --before {rev}: reports/library.json is not in that commit: give a commit "
                        f"that has the library report")
    d = json.loads(lib)
    cells = {}
    for n, c in d["cells"].items():
        e = {"sites": c.get("sites"), "area_um2": c.get("area_um2")}
        for corner, rows in d.get("bench", {}).items():
            if isinstance(rows, dict) and n in rows:
                e[corner] = {"delay_ps": rows[n].get("delay_ps"), "energy_fj": rows[n].get("energy_fj")}
        cells[n] = e
    dj = git_show(rev, "reports/dynamic_cells.json", repo)
    if dj is not None:
        dyn = json.loads(dj)["cells"]
    else:
        md = git_show(rev, "reports/dynamic_cells.md", repo)
        dyn = parse_dynamic_md(md) if md else {}
    short = subprocess.run(["git", "-C", str(repo), "rev-parse", "--short", rev], capture_output=True,
                           text=True).stdout.strip()
    return {"rev": short or rev, "cells": cells, "dynamic": dyn}


def hs_name(kit: str) -> str:
    return kit.replace("sky130_fd_sc_hd__", "sky130_fd_sc_hs__")


def hs_sizes() -> dict[str, tuple[float, float]]:
    """{cell: (width, height) um} of sky130_fd_sc_hs's merged LEF on the ORFS platform."""
    from ..views.datasheet import lef_sizes
    flow = os.environ.get("FLOW_HOME")
    lef = Path(flow) / HS_LEF if flow else None
    if lef is None or not lef.is_file():
        raise EtchError(f"sky130_fd_sc_hs LEF not found ({lef}): set FLOW_HOME to OpenROAD-flow-scripts' flow/")
    return lef_sizes([lef])


def hs_sites(kit: str, sizes: dict, site_um: float) -> int | None:
    """Sites of the sky130_fd_sc_hs cell of the same function and drive as the hd cell ``kit``."""
    s = sizes.get(hs_name(kit))
    return None if s is None else int(round(s[0] / site_um))
