"""What is characterized: the arc model and the cell description the engine simulates.

An **Arc** is one input edge causing one output edge, with every other input held at a
given value (the side condition):

    Arc(pin="A", output="Y", in_edge="rise", out_edge="fall", side={},
        timing_sense="negative_unate", timing_type="combinational")

Static cells get their arcs from their function (``arcs_from_table``): for every input
pin and every assignment of the other inputs under which that pin decides the output
(a sensitising side condition), two arcs (input rise and input fall).  Each arc is
simulated under its own side condition; the Liberty writer merges the arcs of one
(output, related pin, timing_type, when) into one ``timing()`` group and records, per
table point, the worst (largest) value over the merged arcs.

Dynamic cells describe their arcs directly, e.g. for a D3L gate
    evaluate:  Arc("A", "Z", "rise", "rise", side={"B": 1}, timing_sense="positive_unate",
                   timing_type="combinational_rise", label="evaluate")
    precharge: Arc("A", "Z", "fall", "fall", side={"B": 1}, timing_sense="positive_unate",
                   timing_type="combinational_fall", label="precharge")
and a provider gives them (the family record's ``arcs=``; for every dynamic family providers.py's
``dynamic_cell``), generated from the cell's protocol
(``CellSpec.protocol``, see "the precharge protocol" below) with ``protocol_arcs``.
``CellSpec.check`` refuses, for every cell, a timing_sense or timing_type that contradicts the
arc's edges, and for a dynamic cell any arc that breaks its protocol (``check_protocol``).

Simulation grouping (see engine.py): arcs with the same related pin and side condition
share one transient per table point.  The pin is driven by a two-edge PWL: the first edge
is a rise if any arc of the group has in_edge "rise" (so an evaluate arc is measured on
the first edge and the precharge arc on the second), else a fall; the second edge is
simulated only if an arc is measured on it.  A static cell starts from the DC operating
point with the pin at its pre-edge level and the side inputs at their values.  A dynamic
cell starts from the DC point of its set-up state (rest inputs at rest, so it precharges;
free inputs at their pre-edge levels), then its rest inputs move to the pre-edge state; the
edge follows once Z has settled (and after at least engine.PRE_HOLD), and the engine checks that every arc's output starts at the opposite rail (a
precharged cell before an evaluate arc, an evaluated one before a precharge arc).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import EtchError

EDGES = ("rise", "fall")
SENSES = ("positive_unate", "negative_unate", "non_unate")


@dataclass(frozen=True)
class Arc:
    pin: str                     # related (switching) input pin
    output: str                  # measured output pin
    in_edge: str                 # "rise" | "fall"
    out_edge: str                # "rise" | "fall"
    side: tuple = ()             # ((pin, 0|1), ...) sorted; a dict is accepted and converted
    timing_sense: str = "non_unate"
    timing_type: str = "combinational"
    when: str | None = None      # Liberty 'when' of the timing group (None: unconditional, worst case)
    label: str = ""              # free text, e.g. "evaluate", "precharge"

    def __post_init__(self):
        side = self.side
        if isinstance(side, dict):
            side = tuple(sorted((str(k), int(v)) for k, v in side.items()))
        else:
            side = tuple(sorted((str(k), int(v)) for k, v in side))
        object.__setattr__(self, "side", side)
        if self.in_edge not in EDGES or self.out_edge not in EDGES:
            raise EtchError(f"arc {self.pin}->{self.output}: edges must be 'rise' or 'fall', "
                            f"got {self.in_edge!r}/{self.out_edge!r}")
        if self.timing_sense not in SENSES:
            raise EtchError(f"arc {self.pin}->{self.output}: timing_sense {self.timing_sense!r}: use one of {SENSES}")
        if any(v not in (0, 1) for _, v in side):
            raise EtchError(f"arc {self.pin}->{self.output}: side values must be 0 or 1: {side}")
        if self.pin in dict(side):
            raise EtchError(f"arc {self.pin}->{self.output}: the related pin cannot also be a side input")

    @property
    def side_dict(self) -> dict[str, int]:
        return dict(self.side)

    def key(self) -> str:
        s = ",".join(f"{k}={v}" for k, v in self.side)
        return f"{self.pin}:{self.in_edge}->{self.output}:{self.out_edge}[{s}]"

    def to_json(self) -> dict:
        return {"pin": self.pin, "output": self.output, "in_edge": self.in_edge, "out_edge": self.out_edge,
                "side": dict(self.side), "timing_sense": self.timing_sense, "timing_type": self.timing_type,
                "when": self.when, "label": self.label}


@dataclass
class CellSpec:
    """Everything the engine needs to characterize one cell at one corner (picklable)."""
    name: str
    netlist: Path                            # file holding `.subckt name ...`
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str | None]         # output -> Liberty function ("(!A)", "1", ...) or None
    arcs: list[Arc]
    slew_index: list[float]                  # ns, input transition (20-80 %)
    load_index: list[float]                  # pF
    area: float = 0.0                        # um2
    leakage_states: list[dict] | None = None # input states for leakage (None: all 2^n)
    pg_pins: list[str] = field(default_factory=lambda: ["VGND", "VNB", "VPB", "VPWR"])
    attributes: dict = field(default_factory=dict)   # extra cell-level Liberty attributes
    source: str = ""                         # where the netlist came from (for the record)
    protocol: dict | None = None             # dynamic cells: see Protocol below (None: static, DC start)

    def check(self):
        for a in self.arcs:
            check_arc_kind(a)
            if a.pin not in self.inputs:
                raise EtchError(f"{self.name}: arc pin {a.pin} is not an input {self.inputs}")
            if a.output not in self.outputs:
                raise EtchError(f"{self.name}: arc output {a.output} is not an output {self.outputs}")
            for k, _ in a.side:
                if k not in self.inputs:
                    raise EtchError(f"{self.name}: side input {k} of arc {a.key()} is not an input")
        if len(self.slew_index) < 2 or len(self.load_index) < 2:
            raise EtchError(f"{self.name}: give at least 2 slew and 2 load index values")
        if self.protocol is not None:
            check_protocol(self)


TIMING_TYPES = ("combinational", "combinational_rise", "combinational_fall")


def check_arc_kind(a: Arc) -> None:
    """timing_sense and timing_type must agree with the arc's edges (any cell, static or dynamic)."""
    if a.timing_sense == "positive_unate" and a.in_edge != a.out_edge:
        raise EtchError(f"arc {a.key()}: positive_unate, but the input {a.in_edge}s and the output {a.out_edge}s: "
                        "use negative_unate")
    if a.timing_sense == "negative_unate" and a.in_edge == a.out_edge:
        raise EtchError(f"arc {a.key()}: negative_unate, but input and output both {a.in_edge}: use positive_unate")
    if a.timing_type not in TIMING_TYPES:
        raise EtchError(f"arc {a.key()}: timing_type {a.timing_type!r}: use one of {TIMING_TYPES}")
    if a.timing_type != "combinational" and a.timing_type != f"combinational_{a.out_edge}":
        raise EtchError(f"arc {a.key()}: timing_type {a.timing_type} with an output that {a.out_edge}s: "
                        f"use combinational_{a.out_edge}")


# --- the precharge protocol of a dynamic cell ----------------------------------------------
#
# spec.protocol = {
#   "kind": "N" | "P",          N: the dynamic node precharges high, Z = 0 while precharging, inputs rise to
#                               evaluate; P (P-block): the node is pre-discharged, Z = 1, inputs fall to evaluate
#   "precharge": {pin: level},  the cell precharges iff every pin here has its level
#   "rest": {pin: level},       pins returned to rest in every precharge; they leave rest last (evaluate);
#                               the other ("free") pins take their values while the cell precharges (set-up)
#   "function": {out: expr},    the function that holds under the protocol (Liberty syntax)
#   "statement": str,           the protocol in words (Liberty header)
# }
# Every arc is "evaluate" (an input moves in its active direction from a state where Z is at its
# precharge value; the cell evaluates to the other value) or "precharge" (an input moves so that the
# cell precharges, from an evaluated state).  The engine starts each arc group from the DC point of the
# set-up state (rest pins at rest: the cell precharges; free pins at their pre-edge levels), moves the
# rest pins to the pre-edge state, holds it, and only then applies the measured edge(s).

def inactive_level(protocol: dict) -> int:
    return 0 if protocol["kind"] == "N" else 1


def precharge_value(protocol: dict) -> int:
    """Z while precharging: 0 for an N-block cell, 1 for a P-block cell."""
    return 0 if protocol["kind"] == "N" else 1


def is_precharging(protocol: dict, state: dict) -> bool:
    return all(int(state[k]) == int(v) for k, v in protocol["precharge"].items())


def rest_state(protocol: dict, inputs: list[str]) -> dict[str, int]:
    """The state every arc group starts from: rest pins at rest, free pins inactive."""
    return {p: int(protocol["rest"].get(p, inactive_level(protocol))) for p in inputs}


def edge_states(a: Arc) -> tuple[dict, dict]:
    """(state before, state after) the arc's input edge."""
    s0 = dict(a.side, **{a.pin: 0 if a.in_edge == "rise" else 1})
    return s0, dict(a.side, **{a.pin: 1 - s0[a.pin]})


def _protocol_arc_problem(protocol: dict, inputs: list[str], a: Arc) -> str | None:
    """Why `a` is not an arc of the protocol (None: it is)."""
    fn = protocol["function"].get(a.output)
    if fn is None:
        return f"the protocol gives no function for {a.output}"
    if sorted(list(dict(a.side)) + [a.pin]) != sorted(inputs):
        return f"its side condition must set every other input {sorted(set(inputs) - {a.pin})}"
    zpre = precharge_value(protocol)
    s0, s1 = edge_states(a)
    f0, f1 = eval_function(fn, s0), eval_function(fn, s1)
    active = "rise" if protocol["kind"] == "N" else "fall"
    ev_out = "rise" if zpre == 0 else "fall"
    pc_out = "fall" if zpre == 0 else "rise"
    if a.label == "evaluate":
        if a.in_edge != active:
            return f"an evaluating input must {active} ({protocol['kind']}-block: inputs only {active} in evaluate)"
        if is_precharging(protocol, s1):
            return f"the cell still precharges after the edge ({s1})"
        if f0 != zpre or f1 == zpre:
            return (f"the side condition does not sensitise it: {fn} is {f0} before and {f1} after the edge "
                    f"(needs {zpre} -> {1 - zpre})")
        if a.out_edge != ev_out:
            return f"evaluation makes {a.output} {ev_out}, not {a.out_edge}"
    elif a.label == "precharge":
        if is_precharging(protocol, s0):
            return f"the cell already precharges before the edge ({s0})"
        if not is_precharging(protocol, s1):
            return f"the edge does not make the cell precharge ({s1}; precharge needs {protocol['precharge']})"
        if f0 == zpre:
            return f"the cell is not evaluated before the edge ({fn} = {f0} at {s0}): nothing to precharge"
        if a.out_edge != pc_out:
            return f"precharge makes {a.output} {pc_out}, not {a.out_edge}"
    else:
        return f"label {a.label!r}: a dynamic arc is 'evaluate' or 'precharge'"
    if a.timing_type != f"combinational_{a.out_edge}":
        return f"timing_type must be combinational_{a.out_edge} (the arc drives only that edge)"
    return None


def check_protocol(spec: "CellSpec") -> None:
    """Refuse a dynamic CellSpec whose arcs, function or rest state break its precharge protocol."""
    pr = spec.protocol
    for k in ("kind", "precharge", "rest", "function"):
        if k not in pr:
            raise EtchError(f"{spec.name}: protocol has no '{k}'")
    if pr["kind"] not in ("N", "P"):
        raise EtchError(f"{spec.name}: protocol kind {pr['kind']!r}: use 'N' or 'P'")
    for k in list(pr["precharge"]) + list(pr["rest"]):
        if k not in spec.inputs:
            raise EtchError(f"{spec.name}: protocol pin {k} is not an input {spec.inputs}")
    zpre = precharge_value(pr)
    if any(pr["rest"].get(k) != v for k, v in pr["precharge"].items()):
        raise EtchError(f"{spec.name}: every precharge pin must return to its precharge level in every precharge "
                        f"(rest {pr['rest']}, precharge {pr['precharge']}): the set-up state must precharge")
    rs = rest_state(pr, spec.inputs)
    if not is_precharging(pr, rs):
        raise EtchError(f"{spec.name}: the rest state {rs} does not precharge the cell ({pr['precharge']})")
    for o, fn in pr["function"].items():
        if spec.functions.get(o) != fn:
            raise EtchError(f"{spec.name}: Liberty function of {o} {spec.functions.get(o)!r} is not the protocol's {fn!r}")
        for s in all_states(spec.inputs):
            if is_precharging(pr, s) and eval_function(fn, s) != zpre:
                raise EtchError(f"{spec.name}: {o} = {fn} is not {zpre} in the precharge state {s}")
    for a in spec.arcs:
        why = _protocol_arc_problem(pr, spec.inputs, a)
        if why:
            raise EtchError(f"{spec.name}: arc {a.key()} ({a.label or 'no label'}) breaks the precharge protocol: {why}")


def protocol_arcs(inputs: list[str], output: str, protocol: dict) -> list[Arc]:
    """Every evaluate and precharge arc of `output` under `protocol`, one per sensitising side condition."""
    arcs = []
    zpre = precharge_value(protocol)
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for vals in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vals))
            for label, in_edge in (("evaluate", "rise"), ("evaluate", "fall"),
                                   ("precharge", "rise"), ("precharge", "fall")):
                out_edge = ("rise" if zpre == 0 else "fall") if label == "evaluate" else ("fall" if zpre == 0 else "rise")
                sense = "positive_unate" if in_edge == out_edge else "negative_unate"
                a = Arc(pin, output, in_edge, out_edge, side, sense, f"combinational_{out_edge}", label=label)
                if _protocol_arc_problem(protocol, inputs, a) is None:
                    arcs.append(a)
    return arcs


def protocol_leakage_states(inputs: list[str], output: str, protocol: dict) -> list[dict]:
    """States whose dynamic node is driven (precharging, or evaluated); a held node (function false during
    evaluate, kept by the keeper alone) has no unique DC solution and is left out."""
    fn = protocol["function"][output]
    zpre = precharge_value(protocol)
    return [s for s in all_states(inputs) if is_precharging(protocol, s) or eval_function(fn, s) != zpre]


# --- function tables --------------------------------------------------------------------

def all_states(inputs: list[str]) -> list[dict[str, int]]:
    """All 2^n input states, binary counting with inputs[0] as MSB."""
    n = len(inputs)
    return [{p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)} for k in range(2 ** n)]


def function_table(model_v: Path, module: str, inputs: list[str], outputs: list[str],
                   workdir: Path | None = None) -> list[tuple[dict, dict]]:
    """Simulate the Verilog model with iverilog on all 2^n input states: [(state, outputs)]."""
    from ..sim.bench import verilog_eval
    states = all_states(inputs)
    rows = verilog_eval(Path(model_v), module, inputs, outputs, states, workdir)
    for s, r in zip(states, rows):
        for o in outputs:
            if r[o] not in (0, 1):
                raise EtchError(f"{module}: output {o} is {r[o]!r} for {s}: the static characterizer needs a "
                                "combinational 0/1 function (a stateful cell's family needs a provider)")
    return list(zip(states, rows))


def arcs_from_table(table: list[tuple[dict, dict]], inputs: list[str], outputs: list[str]) -> list[Arc]:
    """Every sensitised arc of a combinational function (two per pin, output and side condition)."""
    f = {tuple(s[p] for p in inputs): r for s, r in table}
    arcs = []
    for o in outputs:
        for pin in inputs:
            others = [p for p in inputs if p != pin]
            for vals in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, vals))
                def out(v):
                    st = dict(side, **{pin: v})
                    return f[tuple(st[p] for p in inputs)][o]
                lo, hi = out(0), out(1)
                if lo == hi:
                    continue
                if hi == 1:   # positive unate under this side condition
                    arcs += [Arc(pin, o, "rise", "rise", side, "positive_unate"),
                             Arc(pin, o, "fall", "fall", side, "positive_unate")]
                else:
                    arcs += [Arc(pin, o, "rise", "fall", side, "negative_unate"),
                             Arc(pin, o, "fall", "rise", side, "negative_unate")]
    return arcs


def _qm_primes(ones: set[int], n: int) -> list[tuple[int, int]]:
    """Prime implicants as (value, mask) with mask bits = don't care (Quine-McCluskey)."""
    terms = {(m, 0) for m in ones}
    primes = set()
    while terms:
        used, nxt = set(), set()
        tl = sorted(terms)
        for a, b in itertools.combinations(tl, 2):
            if a[1] != b[1]:
                continue
            d = a[0] ^ b[0]
            if d and not d & (d - 1):
                nxt.add((a[0] & ~d, a[1] | d))
                used.update((a, b))
        primes |= terms - used
        terms = nxt
    return sorted(primes)


def sop(table: list[tuple[dict, dict]], inputs: list[str], output: str) -> str:
    """A minimal-ish sum of products in Liberty syntax: '(!A)', '(A1&A2) | (B1&B2)', '1', '0'."""
    n = len(inputs)
    ones = {sum(s[p] << (n - 1 - i) for i, p in enumerate(inputs)) for s, r in table if r[output] == 1}
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    primes = _qm_primes(ones, n)
    cover: list[tuple[int, int]] = []
    left = set(ones)

    def covers(p, m):
        return (m & ~p[1]) == p[0]
    # essential primes first, then greedy (largest cover, then order) until all minterms are covered
    for m in sorted(ones):
        ps = [p for p in primes if covers(p, m)]
        if len(ps) == 1 and ps[0] not in cover:
            cover.append(ps[0])
    left -= {m for m in ones for p in cover if covers(p, m)}
    while left:
        best = max(primes, key=lambda p: (sum(covers(p, m) for m in left), -primes.index(p)))
        cover.append(best)
        left -= {m for m in left if covers(best, m)}

    def lit(i, p):
        bit = 1 << (n - 1 - i)
        if p[1] & bit:
            return None
        return inputs[i] if p[0] & bit else f"!{inputs[i]}"
    terms = []
    for p in sorted(cover, key=lambda p: [-(p[0] >> (n - 1 - i) & 1) for i in range(n)] + [p[1]]):
        lits = [l for l in (lit(i, p) for i in range(n)) if l]
        terms.append("(" + "&".join(lits) + ")")
    return " | ".join(terms)


def when_string(state: dict[str, int], inputs: list[str]) -> str:
    return "&".join(p if state[p] else f"!{p}" for p in inputs)


def eval_function(expr: str, state: dict[str, int]) -> int:
    """Evaluate a Liberty function string (! ' & * | + ^ parentheses, 0/1) on a state."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]|\s+", expr)
    if "".join(toks) != expr:
        raise EtchError(f"cannot parse Liberty function {expr!r}")
    toks = [t for t in toks if not t.isspace()]
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary():
        t = take()
        if t == "!":
            v = 1 - primary()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise EtchError(f"unbalanced parentheses in {expr!r}")
        elif t in ("0", "1"):
            v = int(t)
        else:
            if t not in state:
                raise EtchError(f"function {expr!r} uses {t}, not an input {sorted(state)}")
            v = int(state[t])
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx():
        v = primary()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            v &= primary()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v
    v = orx()
    if pos != len(toks):
        raise EtchError(f"trailing tokens in Liberty function {expr!r}")
    return v
