"""Hand-written schematics (cells/<name>/<name>.spice) rendered with the cell's size parameters."""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import EtchError
from .library import info


def render(name: str, out: Path, params: dict | None = None) -> Path:
    """Replace every {key} with the cell's parameter; refuse an unknown key."""
    ci = info(name)
    p = dict(ci.params)
    if params:
        p.update(params)
    if not ci.schematic.is_file():
        raise EtchError(f"{name}: schematic {ci.schematic} missing: write it by hand (X cards to sky130_fd_pr devices)")
    text = ci.schematic.read_text()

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
