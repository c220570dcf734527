"""Dynamic and interface cell families: the registry of the family modules.

Each module etchsizer/cells/fam_*.py exports ``FAMILIES = {family: fn}``, where fn(name, params)
draws the cell with the Plan primitives (plan.py) and returns (layout, cell):

* fam_qmux.py: qmux_dom, qmux_d3lin, qmux_d3lci (the shifter's 2:1 AND-OR in domino and D3L);
* fam_aog.py: aog_dom, aog_d3l ((A|B)&G) and or2p_d3l (the P-block OR);
* fam_misc.py: and2_d3l, ctlif (the static-to-dynamic interface) and hsinv (high-skew inverter),
  and the shared inverter / keeper helpers.
"""
from __future__ import annotations

import importlib
import pkgutil
from pathlib import Path

FAMILIES: dict = {}


def _collect() -> None:
    for m in sorted(pkgutil.iter_modules([str(Path(__file__).parent)]), key=lambda m: m.name):
        if m.name.startswith("fam_"):
            mod = importlib.import_module(f"{__package__}.{m.name}")
            FAMILIES.update(getattr(mod, "FAMILIES", {}))


_collect()
