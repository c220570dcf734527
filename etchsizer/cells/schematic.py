"""Hand-written schematics (cells/<name>/<name>.spice) rendered with the cell's size parameters and Vt.

``{key}`` takes the cell's parameter ``key`` as a number; ``{nfet}`` (``MODEL_KEYS``) takes the model of the
cell's N devices: nfet_01v8_lvt when its params say ``pd_lvt: true``, else nfet_01v8 (the template makes every N
device of an lvt cell lvt, ``plan._lvtn``)."""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import EtchError
from ..tech.rules import RULES as R
from .library import info

MODEL_KEYS = ("nfet",)


def models(params: dict) -> dict[str, str]:
    """The model names the schematic's model keys take for these params."""
    return {"nfet": R.n_model(bool(params.get("pd_lvt", False)))}


def substitute_models(text: str, params: dict) -> str:
    """Replace each model key ``{nfet}`` of a schematic's text (the numeric keys are left alone)."""
    m = models(params)
    return re.sub(r"\{(%s)\}" % "|".join(MODEL_KEYS), lambda g: m[g.group(1)], text)


def render(name: str, out: Path, params: dict | None = None) -> Path:
    """Replace every model key with its model and every other {key} with the cell's parameter; refuse an unknown
    key."""
    ci = info(name)
    p = dict(ci.params)
    if params:
        p.update(params)
    if not ci.schematic.is_file():
        raise EtchError(f"{name}: schematic {ci.schematic} missing: write it by hand (X cards to sky130_fd_pr devices)")
    text = substitute_models(ci.schematic.read_text(), p)

    def sub(m):
        k = m.group(1)
        if k not in p:
            raise EtchError(f"{ci.schematic}: parameter {{{k}}} is not in params.yaml: add it or fix the name")
        return f"{float(p[k]):g}"

    text = re.sub(r"\{(\w+)\}", sub, text)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
