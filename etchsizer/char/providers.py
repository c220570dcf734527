"""Arc providers for cell families whose arcs do not follow from a combinational function.

A provider gets the default CellSpec (netlist, pins, area, table indices and, if the Verilog model
evaluates to 0/1 on every input state, the function and its arcs) and the cell's params.yaml, and
returns the CellSpec to characterize.  specs.library_spec takes a family's provider from its record
(``arcs=``), and for every family with a precharge protocol ``dynamic_cell`` below.

The dynamic families (domino and D3L N-block gates, the D3L P-block OR) all take `dynamic_cell`.
Nothing in it is written per cell or depends on the sizes:

* the protocol (kind N/P, the precharge condition, the rest inputs) is the family record's, the one
  the dynamic benches use (cells/registry.py, ``protocol=``);
* the function that holds under the protocol is read from the cell's own stateful Verilog model,
  simulated (iverilog) on the protocol's rest / set-up / evaluate sequence for every input vector
  (sim.protocol.model_table); the model must print no PROTOCOL VIOLATION;
* the arcs follow from that function and protocol (model.protocol_arcs): every evaluate arc (an
  input moving in its active direction under every side condition that sensitises it; the Liberty
  records the worst over them) and every precharge arc (the input whose move makes the cell
  precharge, from every evaluated state), timing_sense from the edges, timing_type
  combinational_rise / combinational_fall (each arc drives only one edge of Z);
* each arc group's stimulus (rest state, set-up, pre-edge state, the measured edge or edges) is
  replayed on the Verilog model too (`check_stimulus`): the model must give the precharge value at
  rest, the opposite of each arc's output edge before it and the arc's value after it, with no
  PROTOCOL VIOLATION;
* leakage only in states whose dynamic node is driven (precharging or evaluated);
* the cell is dont_use: synthesis must not pick a gate that needs a precharge protocol.

Example of a hand-written provider (the form any other family can use), named in its record:

    from etchsizer.char.model import Arc

    def my_family_arcs(spec, params):
        spec.functions = {"Z": "(A&B)"}
        spec.arcs = [Arc("A", "Z", "rise", "rise", {"B": 1}, "positive_unate", "combinational_rise",
                         label="evaluate"), ...]
        return spec

    @family("my_family", ..., arcs=my_family_arcs)
"""
from __future__ import annotations

from pathlib import Path

from ..errors import EtchError
from .engine import arc_groups
from .model import (Arc, CellSpec, all_states, check_protocol, edge_states, is_precharging,  # noqa: F401
                    precharge_value, protocol_arcs, protocol_leakage_states, rest_state, sop)


def protocol_statement(p: dict, out: str = "Z") -> str:
    pc = " & ".join(f"{k}={v}" for k, v in p["precharge"].items())
    rest = ", ".join(f"{k}={v}" for k, v in p["rest"].items())
    if p["kind"] == "N":
        return (f"N-block: precharges while {pc} ({out}=0); inputs rest at 0 ({rest} in every precharge, the others "
                f"set up while it precharges) and only rise in evaluate")
    return (f"P-block: pre-discharges while {pc} ({out}=1); inputs rest at 1 ({rest}) and only fall in evaluate")


def protocol_of(cell: str, model_v: Path, inputs: list[str], outputs: list[str], workdir: Path) -> dict:
    """The cell's protocol (its family record's) with the function its Verilog model gives under it."""
    from ..sim import dynamic
    ds = dynamic.spec_of(cell)
    tab = dynamic.model_table(model_v, cell, ds, inputs, outputs, Path(workdir))
    viol = [m for m in tab["messages"] if "PROTOCOL VIOLATION" in m]
    if viol:
        raise EtchError(f"{cell}: the Verilog model reports a protocol violation on the protocol's own sequence: "
                        f"{viol[0]}")
    functions = {}
    for o in outputs:
        rows = []
        for v, r in zip(tab["vectors"], tab["eval"]):
            if r[o] not in (0, 1):
                raise EtchError(f"{cell}: the model gives {o}={r[o]} for {v} under the protocol")
            rows.append((v, r))
        functions[o] = sop(rows, inputs, o)
    p = {"kind": ds.kind, "precharge": dict(ds.precharge), "rest": dict(ds.rest), "function": functions,
         "node": ds.node}
    p["statement"] = protocol_statement(p, outputs[0] if outputs else "Z")
    return p


def stimulus_sequence(spec: CellSpec, group: dict) -> tuple[list[dict], list[tuple[int, Arc, int]]]:
    """The input states the engine applies to one arc group, in order, and the expected output values:
    [(index of the state, arc, expected value of arc.output there)]."""
    pr = spec.protocol
    rs = rest_state(pr, spec.inputs)
    s0 = dict(group["side"], **{group["pin"]: 0 if group["first"] == "rise" else 1})
    setup = {p: (rs[p] if p in pr["rest"] else s0[p]) for p in spec.inputs}
    s1 = dict(s0, **{group["pin"]: 1 - s0[group["pin"]]})
    states = [rs, setup, s0, s1] + ([dict(s0)] if group["edges"] == 2 else [])
    zpre = precharge_value(pr)
    expect = []
    for a in group["arcs"]:
        k = 3 if a.in_edge == group["first"] else 4
        val = 1 if a.out_edge == "rise" else 0
        expect += [(0, a, zpre), (1, a, zpre), (k - 1, a, 1 - val), (k, a, val)]
    return states, expect


def check_stimulus(spec: CellSpec, model_v: Path, workdir: Path) -> dict:
    """Replay every arc group's stimulus on the Verilog model; EtchError on a wrong value or a violation."""
    from ..sim.bench import verilog_eval
    groups = arc_groups(spec.arcs)
    seq, checks = [], []
    for g in groups:
        states, expect = stimulus_sequence(spec, g)
        checks += [(len(seq) + k, a, v, g) for k, a, v in expect]
        seq += states
    msgs: list[str] = []
    rows = verilog_eval(Path(model_v), spec.name, spec.inputs, spec.outputs, seq, Path(workdir), messages=msgs)
    viol = [m for m in msgs if "PROTOCOL VIOLATION" in m]
    if viol:
        raise EtchError(f"{spec.name}: the characterization stimulus breaks the protocol (Verilog model): {viol[0]}")
    for k, a, v, g in checks:
        if rows[k][a.output] != v:
            raise EtchError(f"{spec.name}: arc {a.key()} ({a.label}): the Verilog model gives {a.output}="
                            f"{rows[k][a.output]} at {seq[k]}, the stimulus expects {v}")
    return {"groups": len(groups), "states": len(seq), "checks": len(checks)}


def dynamic_cell(spec: CellSpec, params: dict, workdir: Path | None = None) -> CellSpec:
    """The CellSpec of a domino / D3L cell: protocol, function, arcs, leakage states, dont_use."""
    from ..cells import library
    ci = library.info(spec.name)
    if len(spec.outputs) != 1:
        raise EtchError(f"{spec.name}: a dynamic cell has one output, not {spec.outputs}")
    if workdir is None:          # the (cell, tt) and (cell, ss) processes run at once: a folder of its own
        import tempfile
        with tempfile.TemporaryDirectory(prefix=f"etchsizer-dyn-{spec.name}-") as td:
            return dynamic_cell(spec, params, Path(td))
    wd = Path(workdir)
    pr = protocol_of(spec.name, ci.verilog, spec.inputs, spec.outputs, wd / "protocol")
    spec.protocol = pr
    spec.functions = dict(pr["function"])
    out = spec.outputs[0]
    spec.arcs = protocol_arcs(spec.inputs, out, pr)
    if not any(a.label == "evaluate" for a in spec.arcs) or not any(a.label == "precharge" for a in spec.arcs):
        raise EtchError(f"{spec.name}: the protocol gives no evaluate or no precharge arc: check its family's protocol")
    spec.leakage_states = protocol_leakage_states(spec.inputs, out, pr)
    spec.attributes = dict(spec.attributes, dont_use="true")
    check_protocol(spec)
    check_stimulus(spec, ci.verilog, wd / "stimulus")
    return spec

