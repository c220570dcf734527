"""The family registry: one record per cell family, declared with ``@family(...)`` on its generator.

Every stage reads a cell's record (``library.info(cell).record``) instead of keeping a table of families:
the role in a block (``logic``, ``tap``, ``fill``, ``tie``, ``diode``), the function, the precharge
protocol of a dynamic family, the kit's nearest cell, the pins on the block's clock, the damage campaign's
pin swap, whether synthesis may use it, and the typed parameters (``params``: a dataclass whose fields
carry the sizing loop's bounds, see params.py).

Records are found by discovery: ``families()`` imports every module of this package and every ``*.py`` in
the folders of ``$ETCHSIZER_CELL_PATH`` (more cells: each folder holds cell source folders and the
generators that draw them), so a new family is one decorated generator beside its cells' sources.
"""
from __future__ import annotations

import hashlib
import importlib
import importlib.util
import os
import pkgutil
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from ..errors import EtchError

ROLES = ("logic", "tap", "fill", "tie", "diode")
PHYSICAL_ONLY = ("tap", "fill")        # placed by the flow (tapcell, filler), never instantiated by a netlist
CELL_PATH_ENV = "ETCHSIZER_CELL_PATH"


@dataclass(frozen=True)
class Protocol:
    """The precharge protocol of a dynamic family (the benches, the characterizer and the models use it).

    kind "N": the dynamic node precharges high (Z = 0) while every input of ``precharge`` has its value
    there; inputs rest at 0 and rise to evaluate.  kind "P": the node is pre-discharged (Z = 1); inputs rest
    at 1 and fall to evaluate.  ``rest``: the inputs returned to these values in every precharge (the other
    inputs take their next value while the cell precharges)."""
    kind: str
    precharge: dict
    rest: dict
    node: str = "X"                       # the dynamic node (a label in the layout)
    charge_share: list = field(default_factory=list)   # phases (partial input dicts; missing = inactive)
    charge_share_na: str = ""             # why there is no charge-sharing case
    wave: bool = False                    # the five-row precharge wave applies

    def __post_init__(self):
        if self.kind not in ("N", "P"):
            raise EtchError(f"protocol kind '{self.kind}': use 'N' or 'P'")

    @property
    def inactive(self) -> int:
        return 0 if self.kind == "N" else 1

    @property
    def active(self) -> int:
        return 1 - self.inactive

    @property
    def z_pre(self) -> int:
        return 0 if self.kind == "N" else 1


@dataclass(frozen=True)
class Kit:
    """The kit's nearest cell: a sky130_fd_sc_hd base name (``{d}`` takes the cell's drive, ``{s}`` its
    sites) and our pin -> the kit's pin."""
    cell: str
    pins: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Family:
    name: str
    draw: Callable                        # draw(cell name, typed params) -> (layout, cell) or a cmos.CellSpec
    params: type                          # the family's parameter dataclass (params.py)
    role: str                             # logic, tap, fill, tie, diode
    function: str                         # each output's Liberty function: "Z = (A&B)"; "; " between outputs
    kit: Kit
    protocol: Protocol | None = None      # set for a dynamic (precharged) family
    clock: tuple = ()                     # input pins that go on the block's clock port
    swap: tuple | None = None             # two pins whose exchange LVS (and for a dynamic cell its logic bench) catches
    synthesis: bool = True                # False: dont_use for synthesis
    load_index: str = "inv_1"             # kit cell whose Liberty load index the characterization takes ({d}: drive)
    arcs: Callable | None = None          # arcs(spec, params) -> CellSpec, when the model's function does not give them
    module: str = ""

    @property
    def dynamic(self) -> bool:
        return self.protocol is not None

    @property
    def physical_only(self) -> bool:
        return self.role in PHYSICAL_ONLY

    @property
    def has_devices(self) -> bool:
        return self.role not in PHYSICAL_ONLY

    def functions(self) -> dict[str, str]:
        """{output: Liberty function} from ``function``."""
        out = {}
        for part in filter(None, (s.strip() for s in self.function.split(";"))):
            pin, _, expr = part.partition("=")
            out[pin.strip()] = expr.strip()
        return out


_FAMILIES: dict[str, Family] = {}
_LOADED: dict[str, bool] = {}


def family(name: str, *, params: type, role: str = "logic", function: str = "", kit: Kit | tuple,
           protocol: Protocol | None = None, clock: tuple = (), swap: tuple | None = None, synthesis: bool = True,
           load_index: str = "inv_1", arcs: Callable | None = None):
    """Register the decorated generator as family ``name`` with its record."""
    if role not in ROLES:
        raise EtchError(f"family {name}: role '{role}': use one of {', '.join(ROLES)}")
    if not isinstance(kit, Kit):
        kit = Kit(*kit)

    def deco(fn):
        old = _FAMILIES.get(name)
        if old is not None and old.module != fn.__module__:
            raise EtchError(f"family {name} is declared twice ({old.module} and {fn.__module__}): rename one")
        _FAMILIES[name] = Family(name, fn, params, role, function, kit, protocol, tuple(clock),
                                 tuple(swap) if swap else None, synthesis, load_index, arcs, fn.__module__)
        return fn
    return deco


def cell_path() -> list[Path]:
    """The folders of more cells named by $ETCHSIZER_CELL_PATH (os.pathsep between them)."""
    return [Path(p) for p in os.environ.get(CELL_PATH_ENV, "").split(os.pathsep) if p]


def _load_folder(folder: Path) -> None:
    tag = hashlib.sha256(str(folder.resolve()).encode()).hexdigest()[:10]
    for f in sorted(folder.glob("*.py")):
        mod = f"etchsizer_cellpath_{tag}_{f.stem}"
        if mod in sys.modules:
            continue
        spec = importlib.util.spec_from_file_location(mod, f)
        m = importlib.util.module_from_spec(spec)
        sys.modules[mod] = m
        spec.loader.exec_module(m)


def families() -> dict[str, Family]:
    """Every registered family (discovered on first use, and again for each new $ETCHSIZER_CELL_PATH folder)."""
    if "package" not in _LOADED:
        for m in sorted(pkgutil.iter_modules([str(Path(__file__).parent)]), key=lambda m: m.name):
            importlib.import_module(f"{__package__}.{m.name}")
        _LOADED["package"] = True
    for folder in cell_path():
        key = str(folder.resolve())
        if key not in _LOADED:
            if not folder.is_dir():
                raise EtchError(f"{CELL_PATH_ENV}: {folder} is not a folder: fix the variable")
            _load_folder(folder)
            _LOADED[key] = True
    return dict(_FAMILIES)


def get(name: str) -> Family:
    fams = families()
    if name not in fams:
        raise EtchError(f"unknown family '{name}': use one of {', '.join(sorted(fams))}")
    return fams[name]
