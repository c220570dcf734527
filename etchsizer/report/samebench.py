"""The report's bench, the same for our cells and the kit's: the characterization engine (etchsizer.char.engine,
one session per (cell, corner)) on a table of input transitions SLEWS_NS and loads LOADS_PF, read at
(POINT_SLEW_NS, POINT_LOAD_PF); our cells on their own RC extraction, the kit's cell on its own GDS extracted by
the same Magic RC flow (char.kit.extract_kit). library.py (every cell) and routed.py (es_mux2_1 at a routed
block's load) both take it from here."""
from __future__ import annotations

import pickle
from dataclasses import replace
from pathlib import Path

CORNERS = ("tt", "ss")
SLEWS_NS = (0.01, 0.05)
LOADS_PF = (0.0005, 0.005)
POINT_SLEW_NS, POINT_LOAD_PF = 0.05, 0.005


def spec_file(kind: str, name: str, corner: str, wd: Path, loads=LOADS_PF) -> Path:
    """A pickled CellSpec on the bench's table (``loads``: the load index, default LOADS_PF): ``kind`` 'ours'
    (a library cell) or 'kit' (a kit cell, on our extraction of its GDS)."""
    from ..char import specs
    if kind == "ours":
        spec = specs.library_spec(name, corner, wd / "vl")
    else:
        from . import kitref
        spec = specs.kit_spec(name, corner, wd / "kit", netlist=kitref.extracted(name))
    spec = replace(spec, slew_index=list(SLEWS_NS), load_index=list(loads))
    f = wd / f"{kind}_{name}_{corner}.spec.pkl"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_bytes(pickle.dumps(spec))
    return f
