"""Sign-off of the abutment array: every cell beside every other and itself, mirrored, rows flipped."""
from __future__ import annotations

import json
import time
from pathlib import Path

from . import arrays, rulecheck
from ..cells import library
from . import klayout_drc, magic
from ..tools import BUILD, nproc


def check_abutment(names: list[str] | None = None, workdir: Path | None = None) -> dict:
    t0 = time.perf_counter()
    names = names or library.names()
    wd = Path(workdir or BUILD / "array")
    wd.mkdir(parents=True, exist_ok=True)
    ly, top = arrays.abutment_array(names)
    gds = arrays.write(ly, top, wd / "abut_array.gds")
    m = magic.drc(gds, top.name, wd / "magic")
    k = klayout_drc.drc(gds, top.name, wd / "klayout", threads=nproc() or 1)
    r = rulecheck.check_gds(gds, top.name)
    rep = {"cells": names, "instances": top.child_instances(),
           "magic_drc": m["count"], "klayout_drc": k["count"], "relaxed": r["count"],
           "by_rule": {"magic": m["by_rule"], "klayout": k["by_rule"], "relaxed": r["by_rule"]},
           "seconds": {"magic": m["seconds"], "klayout": k["seconds"], "relaxed": r["seconds"],
                       "total": round(time.perf_counter() - t0, 3)}}
    rep["passed"] = rep["magic_drc"] == 0 and rep["klayout_drc"] == 0 and rep["relaxed"] == 0
    out = BUILD / "reports" / "abut_array.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rep, indent=1))
    return rep
