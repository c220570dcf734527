"""A geometry digest per cell: for each GDS layer of the drawn cell, the merged shapes' count, area and a hash of
their coordinates, and the same for the text labels. `python -m etchsizer views` writes views/digest/<cell>.txt
(committed beside the LEF); ``compare`` rebuilds the cells and names each cell and layer whose geometry moved, so
that a change meant to move no shape shows it by these files staying as they are.
"""
from __future__ import annotations

import hashlib
from pathlib import Path

import klayout.db as db

from ..errors import EtchError
from ..tech.layers import layer_map
from . import VIEWS_DIR

DIGEST_DIR = "digest"
HEADER = "# layer gds count area_um2 sha256/16 (merged shapes; 'text' rows: the labels)"


def _names() -> dict[tuple[int, int], str]:
    return {v: k for k, v in layer_map().items()}


def _hash(items: list[str]) -> str:
    return hashlib.sha256("\n".join(items).encode()).hexdigest()[:16]


def digest_lines(layout: db.Layout, cell: db.Cell) -> list[str]:
    """One row per layer with shapes (sorted by GDS number): merged polygons and, apart, the text labels."""
    names = _names()
    dbu = layout.dbu
    rows = []
    for li in sorted(layout.layer_indexes(), key=lambda i: (layout.get_info(i).layer, layout.get_info(i).datatype)):
        info = layout.get_info(li)
        key = (info.layer, info.datatype)
        name = names.get(key)
        reg = db.Region(cell.begin_shapes_rec(li)).merged()
        texts = sorted(f"{it.shape().text.string}@{it.trans() * it.shape().text.trans}"
                       for it in cell.begin_shapes_rec(li) if it.shape().is_text())
        if reg.is_empty() and not texts:
            continue
        if name is None:
            raise EtchError(f"{cell.name}: GDS layer {key[0]}/{key[1]} is not in the layer map (data/layers.yaml): "
                            f"add it or stop drawing it")
        if not reg.is_empty():
            polys = sorted(str(p) for p in reg.each())
            area = reg.area() * dbu * dbu
            rows.append(f"{name} {key[0]}/{key[1]} {len(polys)} {area:.6f} {_hash(polys)}")
        if texts:
            rows.append(f"{name}.text {key[0]}/{key[1]} {len(texts)} 0 {_hash(texts)}")
    return rows


def cell_digest(name: str) -> list[str]:
    from ..cells import library
    ly, c = library.build_cell(name)
    return digest_lines(ly, c)


def write_all(out_dir: Path | None = None, names: list[str] | None = None) -> Path:
    """views/digest/<cell>.txt for every cell (or ``names``); each file replaced atomically."""
    from ..cells import library
    from . import _write
    d = Path(out_dir or VIEWS_DIR) / DIGEST_DIR
    for n in names or library.names():
        _write(d / f"{n}.txt", "\n".join([f"# {n}", HEADER] + cell_digest(n)) + "\n")
    return d


def read(path: Path) -> dict[str, str]:
    """{layer: its row} of a committed digest file; a row that does not parse is an error."""
    out = {}
    for k, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line or line.startswith("#"):
            continue
        f = line.split()
        if len(f) != 5:
            raise EtchError(f"{path}:{k}: not a digest row ({line!r}): regenerate it with `python -m etchsizer views`")
        out[f[0]] = line
    if not out:
        raise EtchError(f"{path}: no digest rows: regenerate it with `python -m etchsizer views`")
    return out


def compare(names: list[str] | None = None, views_dir: Path | None = None) -> list[str]:
    """Rebuild each cell and compare with its committed digest: one line per cell and layer that differs (a layer
    added, gone, or moved), and one per cell without a digest file. Empty: no shape moved."""
    from ..cells import library
    d = Path(views_dir or VIEWS_DIR) / DIGEST_DIR
    out = []
    for n in names or library.names():
        f = d / f"{n}.txt"
        if not f.is_file():
            out.append(f"{n}: no committed digest ({f}): run `python -m etchsizer views`")
            continue
        old = read(f)
        new = {r.split()[0]: r for r in cell_digest(n)}
        for layer in sorted(set(old) | set(new)):
            a, b = old.get(layer), new.get(layer)
            if a != b:
                out.append(f"{n} {layer}: committed {a.split()[2:] if a else 'none'} -> built "
                           f"{b.split()[2:] if b else 'none'}")
    return out
