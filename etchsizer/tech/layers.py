"""The GDS layer map (one YAML file, checked against the kit's sky130A.lyp by the tests)."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import yaml

from ..errors import EtchError

LAYERS_FILE = Path(__file__).resolve().parent.parent / "data" / "layers.yaml"


@lru_cache(maxsize=None)
def layer_map() -> dict[str, tuple[int, int]]:
    data = yaml.safe_load(LAYERS_FILE.read_text())
    return {name: tuple(e["gds"]) for name, e in data.items()}


def gds(name: str) -> tuple[int, int]:
    try:
        return layer_map()[name]
    except KeyError:
        raise EtchError(f"layer '{name}' is not in {LAYERS_FILE.name}: add it with its kit name") from None


def lyp_names() -> dict[str, str]:
    data = yaml.safe_load(LAYERS_FILE.read_text())
    return {name: e["lyp"] for name, e in data.items()}
