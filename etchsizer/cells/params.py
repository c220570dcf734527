"""Typed cell parameters: one dataclass per family, read from cells/<name>/params.yaml.

``load(cls, data, source)`` refuses, in one line naming the key and the file, a key the family does not
have (a misspelt width would otherwise be ignored), a missing one and a value of the wrong type.  The size
fields are made with ``width()``, ``fingers()`` and ``keeper_length()``: their metadata is the sizing
loop's box (sizing/size.py reads it): a width from the two-licon minimum to what the template holds for
its device (rule table and template), a finger count and a keeper length within the stated ranges.
"""
from __future__ import annotations

import dataclasses
import typing
from dataclasses import dataclass, field

from ..errors import EtchError

SIZE = "size"              # metadata key of a size field: ("w", None, None) or (kind, lo, hi)
FINGERS = (1, 3)           # the sizing loop's finger counts
KEEPER_L = (0.5, 2.0)      # the sizing loop's keeper lengths (um)
SIZED = ("hand",)          # values of `sized`: 'hand' = the committed sizes were set by hand (unmet list)


def width(**kw):
    """A device width (um); the sizing loop's bounds come from the rule table and the template."""
    return field(metadata={SIZE: ("w", None, None)}, **kw)


def fingers(default: int | None = None, lo: int = FINGERS[0], hi: int = FINGERS[1]):
    """A finger count; the sizing loop moves it within [lo, hi]."""
    kw = {} if default is None else {"default": default}
    return field(metadata={SIZE: ("nf", lo, hi)}, **kw)


def keeper_length(lo: float = KEEPER_L[0], hi: float = KEEPER_L[1]):
    """The keeper's gate length (um); the sizing loop moves it within [lo, hi]."""
    return field(metadata={SIZE: ("l", lo, hi)})


@dataclass(frozen=True, kw_only=True)
class Params:
    """Keys every cell may have.  Generators read fields by name (``p["w_pd"]``, ``p.get("sites")``)."""
    family: str
    draft: bool = False                 # kept out of the library (views, Liberty, blocks) until it signs off
    sized: str | None = None            # 'hand': sizes set by hand, not the sizing loop's point
    char_template: str | None = None    # kit cell whose load index the characterization takes

    def __getitem__(self, key: str):
        try:
            return getattr(self, key)
        except AttributeError:
            raise KeyError(key) from None

    def get(self, key: str, default=None):
        v = getattr(self, key, None)
        return default if v is None else v

    @classmethod
    def size_fields(cls) -> dict[str, tuple]:
        """{field: (kind, lo, hi)} of the fields the sizing loop may move."""
        return {f.name: f.metadata[SIZE] for f in dataclasses.fields(cls) if SIZE in f.metadata}


def _type_ok(value, tp) -> bool:
    opts = typing.get_args(tp) if typing.get_origin(tp) in (typing.Union, getattr(__import__("types"), "UnionType", None)) else (tp,)
    for t in opts:
        if t is type(None) and value is None:
            return True
        if t is bool and isinstance(value, bool):
            return True
        if t is int and isinstance(value, int) and not isinstance(value, bool):
            return True
        if t is float and isinstance(value, (int, float)) and not isinstance(value, bool):
            return True
        if t is str and isinstance(value, str):
            return True
    return False


def load(cls: type, data: dict, source: str) -> Params:
    """``cls`` from ``data`` (a params.yaml's mapping); ``source`` names the file in the errors."""
    hints = typing.get_type_hints(cls)
    fields = {f.name: f for f in dataclasses.fields(cls)}
    fam = data.get("family")
    for k in data:
        if k not in fields:
            raise EtchError(f"{source}: unknown key '{k}' for family {fam} (its keys: {', '.join(fields)}): "
                            f"fix the name")
    for k, f in fields.items():
        if k not in data and f.default is dataclasses.MISSING and f.default_factory is dataclasses.MISSING:
            raise EtchError(f"{source}: key '{k}' missing (family {fam} needs it): add it")
        if k in data and not _type_ok(data[k], hints[k]):
            raise EtchError(f"{source}: key '{k}' is {data[k]!r}, not {hints[k]}: fix the value")
    if data.get("sized") is not None and data["sized"] not in SIZED:
        raise EtchError(f"{source}: sized: {data['sized']!r}: use one of {', '.join(SIZED)} or leave it out")
    return cls(**data)


# -- parameter sets shared by several families ------------------------------------------------------

@dataclass(frozen=True, kw_only=True)
class Inverter(Params):
    """An output inverter with its own finger counts (the dynamic cells' and hsinv's)."""
    w_invp: float = width()
    nf_invp: int = fingers()
    w_invn: float = width()
    nf_invn: int = fingers()


@dataclass(frozen=True, kw_only=True)
class Keeper(Inverter):
    """A dynamic cell's tail: the keeper (w_keep, l_keep; one finger) and the output inverter."""
    w_keep: float = width()
    l_keep: float = keeper_length()


@dataclass(frozen=True, kw_only=True)
class NBlock(Keeper):
    """An N-block D3L cell: pull-down (w_pd, nf_pd), precharge (w_pre, nf_pre), keeper, output inverter."""
    w_pd: float = width()
    nf_pd: int = fingers()
    pd_lvt: bool = False
    w_pre: float = width()
    nf_pre: int = fingers()


@dataclass(frozen=True, kw_only=True)
class Domino(NBlock):
    """An N-block domino cell: an NBlock with the clocked foot (w_foot, nf_foot)."""
    w_foot: float = width()
    nf_foot: int = fingers()
