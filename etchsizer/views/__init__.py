"""Library views generated from the cells' sources: LEF (tech addendum + cells) and CDL.

The committed files live under views/ at the repository top; ``write_all`` regenerates them.
"""
from __future__ import annotations

from pathlib import Path

from ..tools import PROJECT

VIEWS_DIR = PROJECT / "views"


def write_all(out_dir: Path | None = None, names: list[str] | None = None) -> dict[str, Path]:
    """Write views/etchsizer_site.tlef, views/etchsizer.lef and views/etchsizer.cdl (`python -m etchsizer views`
    also writes the geometry digests, views/digest/<cell>.txt: digest.py)."""
    from . import cdl, lef
    out_dir = Path(out_dir or VIEWS_DIR)
    out = {}
    out["tlef"] = _write(out_dir / lef.TLEF_NAME, lef.site_lef())
    out["lef"] = _write(out_dir / lef.LEF_NAME, lef.library_lef(names))
    out["cdl"] = _write(out_dir / cdl.CDL_NAME, cdl.library_cdl(names))
    return out


def _write(path: Path, text: str) -> Path:
    import os
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path
