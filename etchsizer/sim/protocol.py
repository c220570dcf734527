"""A dynamic cell's precharge protocol (its family record's ``protocol``) and the logic bench's sequence.

kind "N": the dynamic node X precharges high (Z = 0) while every input of ``precharge`` has its value there;
evaluate otherwise; inputs are inactive at 0 and switch 0 -> 1 to evaluate.  kind "P" (P-block): the node Y
is pre-discharged (Z = 1) while A = 1; inputs rest at 1 and fall to evaluate.  ``rest``: the inputs that
return to their rest value in every precharge; the other ("free") inputs take their next value during
precharge (set-up), before the rest inputs leave rest.

The logic bench's steps, per input vector v (binary order, inputs[0] = MSB): rest (the rest inputs go to
rest, the others keep the last vector's values); set-up (the free inputs take v's values; Z sampled at the
end: "precharge"); evaluate (the rest inputs take v's values; Z sampled at the end).  The Verilog model gets
the same steps through bench.verilog_eval (it is stateful) and must print no "PROTOCOL VIOLATION".
"""
from __future__ import annotations

from pathlib import Path

from ..cells.registry import Protocol
from ..errors import EtchError
from . import bench as _bench

Spec = Protocol     # a dynamic family's precharge protocol: its record's ``protocol`` (cells/registry.py)


def spec_of(cell: str) -> Protocol:
    from ..cells import library
    ci = library.info(cell)
    if not ci.record.dynamic:
        raise EtchError(f"{cell}: family '{ci.family}' is not a dynamic family (its record has no protocol): "
                        f"use one of {', '.join(library.names(drafts=True, dynamic=True))}")
    return ci.record.protocol


def _full(spec: Spec, inputs: list[str], partial: dict) -> dict:
    return {i: int(partial.get(i, spec.inactive)) for i in inputs}


def is_precharge(spec: Spec, v: dict) -> bool:
    return all(v[k] == val for k, val in spec.precharge.items())


def _rested(spec: Spec, v: dict) -> dict:
    return {i: spec.rest.get(i, x) for i, x in v.items()}


def protocol_steps(spec: Spec, inputs: list[str], vectors: list[dict]) -> list[tuple[str, dict]]:
    """The logic bench's steps: (kind, full input dict) with kind in rest, setup, eval."""
    steps, prev = [], None
    for v in vectors:
        setup = _rested(spec, v)
        rest = _rested(spec, prev) if prev is not None else setup
        steps += [("rest", rest), ("setup", setup), ("eval", dict(v))]
        prev = v
    return steps


def model_table(model_v: Path, cell: str, spec: Spec, inputs: list[str], outputs: list[str], workdir: Path) -> dict:
    """The Verilog model on the protocol sequence of every vector: Z in evaluate and in precharge."""
    vectors = _bench._vectors(inputs)
    steps = protocol_steps(spec, inputs, vectors)
    msgs: list[str] = []
    rows = _bench.verilog_eval(model_v, cell, inputs, outputs, [s[1] for s in steps], workdir, messages=msgs)
    return {"vectors": vectors, "steps": steps, "rows": rows, "messages": msgs,
            "eval": [rows[3 * k + 2] for k in range(len(vectors))],
            "pre": [rows[3 * k + 1] for k in range(len(vectors))]}
