"""Benches of the dynamic cells (domino, D3L N-block, D3L P-block) on libngspice.

Session policy: the same as bench.py (one ngspice session per process, the models loaded once).
``corner_suite()`` puts every requested test of one cell at one corner into ONE deck: one
instance of the cell per stimulus, each with its own supply source, all simulated by one
``.tran``; the output inverter's switching point comes from ``.op`` runs (bisection) on one
more instance whose dynamic node is forced by a source, in the same session; the keeper sweeps
re-run the ``.tran`` after ``alterparam``/``reset`` (the models are not re-read).

Keeper sweeps: ``param_keeper()`` rewrites the keeper's card in the subckt text handed to the deck
(the X card whose gate is Z: only the keeper has that) from ``w=0.7 l=1`` to ``w={wkeep} l={lkeep}``
and the deck defines ``.param wkeep=<nominal> lkeep=<nominal>``; the netlist file is not changed.
Every instance uses the same subckt, so a sweep point changes the keeper of all of them.  ``dynamic_signoff()`` runs the corners
in parallel processes (spawn), one session each.  Each public single test
(``dynamic_logic_bench``, ``measure``, ``glitch_test`` ...) is ``corner_suite`` with one test.

The protocol of a cell is its family record's ``protocol`` (cells/registry.py):

* kind "N": the dynamic node X precharges high (Z = 0) while every input of ``precharge`` has
  its value there; evaluate otherwise.  Inputs are inactive at 0 and switch 0 -> 1 to evaluate.
* kind "P" (P-block): the node Y is pre-discharged (Z = 1) while A = 1; inputs rest at 1 and
  fall to evaluate.
* ``rest``: the inputs that return to their rest value in every precharge; the other ("free")
  inputs take their next value during precharge (set-up), before the rest inputs leave rest.

Protocol sequence of the logic bench, per input vector v (binary order, inputs[0] = MSB):
  rest step  (REST_NS):  the rest inputs go to rest (the others keep the last vector's values);
  set-up step (SETUP_NS): the free inputs take v's values; Z sampled 1 ps before its end
                          ("precharge" sample);
  evaluate step (EVAL_NS): the rest inputs take v's values; Z sampled 1 ps before its end.
The Verilog model gets the same steps through bench.verilog_eval (it is stateful, so the
sequence matters) and must print no "PROTOCOL VIOLATION".

The internal node (X or Y) is probed as ``x<instance>.<node>``: a netlist must keep that net name
(the layout labels it; an RC-extracted netlist keeps the label on one of its sub-nodes).

Every transition is a linear ramp of SLEW_PS (0-100 %).  Delays are 50 %-50 %; precharge
time runs from the precharge input's 50 % point to X at 90 % VDD and Z at 10 % VDD.
"""
from __future__ import annotations

import os
import re
import time
from pathlib import Path

import numpy as np

from ..cells.registry import Protocol
from ..errors import EtchError, ToolError
from . import bench as _bench
from .waves import first_crossing, integral, window
from . import session as _session
from .session import corner_header, corner_info
from ..cells.ports import model_ports

SLEW_PS = 50.0
STEP_PS = _bench.TRAN_STEP_PS           # the fine step (print and maximum): the reference of the step study below
SUITE_STEP_PS, SUITE_MAX_STEP_PS = 10.0, 20.0   # print and maximum step of every .tran of the suites (main run
                                        # and keeper sweeps) and of the sizing loop. Step study on the RC extractions
                                        # of the seven cells at tt and ss against STEP_PS (5 ps), logic, measure,
                                        # glitch, charge sharing and wave: evaluation delay within 1.7 ps (0.91 %),
                                        # precharge within 0.9 ps, evaluating energy within 0.38 % (idle energy, at
                                        # most 0.47 fJ, within 0.09 fJ), glitch level within 1.1 mV, charge-sharing
                                        # level within 6.3 mV, five-row wave within 0.2 ps, the same logic and margin
                                        # verdicts; the main .tran 2.65-3.81x faster. test_dynamic::test_step_study
                                        # keeps es_qmux_d3lci_1 at ss checked.
# the matrix solver of the suites' decks (tens of RC-extracted instances): KLU. Measured on es_qmux_dom_1's tt
# deck (logic, measure, glitch, charge sharing; one core): an .op 0.72 s instead of 2.06 s, 2 ns of .tran at the
# suite step 8.2 s instead of 21.7 s (Sparse 1.3, the default)
SOLVER = ".options klu"
# the tests judged against the output inverter's switching point: a session runs the VM search (nine `op`
# runs, 8.4 s on es_qmux_d3lin_1's 51-instance tt deck) only when it has one of them (not the strong-keeper session)
VM_TESTS = ("glitch", "charge_share", "hold", "keeper_weak")
LOAD_FF = 5.0                           # output load of every bench (stated in each result)
REST_NS, SETUP_NS, EVAL_NS = 0.3, 0.6, 1.0   # logic bench steps
LOGIC_CHUNK = 3                         # vectors per logic instance (5.7 ns)
GLITCH_FRAC = 0.4                       # glitch amplitude, fraction of VDD (brief: >= 0.3; 0.3 x 100 ps does not
                                        # separate a cell without keeper from one with, see tests)
GLITCH_PS = 300.0                       # glitch width at full amplitude (plus a ramp each side)
GLITCH_RAMP_PS = 30.0
VM_RESOLUTION = 0.001                   # V
Z_MOVE_FRAC = 0.10                      # Z may move at most this fraction of VDD in a margin test
HOLD_US = 10.0                          # leakage hold time (ff100)
WAVE_ROWS = 5
WAVE_PHASE_NS = 1.5                     # the stated precharge phase of the five-row wave at ss
EVAL_LIMIT_SS_PS = 250.0                # stated evaluation-delay limit at ss (5 fF) for the keeper sweep
KEEPER_WEAK_L = (1.5, 2.0, 3.0, 4.0, 6.0)              # ff sweep (only values above the nominal l)
KEEPER_WEAK_W = (0.42, 0.55)                           # ff sweep (only values below the nominal w)
KEEPER_STRONG_L = (0.15, 0.25, 0.35, 0.5, 0.75)        # ss sweep (only values below the nominal l)
KEEPER_STRONG_W = (0.985, 1.5, 2.0)                    # ss sweep (only values above the nominal w)

DEFAULT_TESTS = {
    "tt": ("logic", "measure", "glitch", "charge_share"),
    "ss": ("logic", "measure", "glitch", "charge_share", "keeper_strong", "wave"),
    "ff": ("logic", "glitch", "charge_share", "keeper_weak"),
    "ff100": ("hold",),
}
ALL_TESTS = ("logic", "measure", "glitch", "charge_share", "wave", "keeper_weak", "keeper_strong", "hold")


# --- protocols ----------------------------------------------------------------------------------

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


# --- waveforms and the deck ---------------------------------------------------------------------

class Wave:
    """Piecewise-linear source: levels (0/1 logic or volts) with ramps of `slew` seconds."""

    def __init__(self, v0: float):
        self.pts = [(0.0, v0)]

    @property
    def last(self) -> float:
        return self.pts[-1][1]

    def to(self, t: float, v: float, slew: float):
        if v == self.last:
            return
        t = max(t, self.pts[-1][0] + 1e-15)
        self.pts += [(t, self.last), (t + slew, v)]

    def pulse(self, t: float, v: float, width: float, ramp: float):
        base = self.last
        self.to(t, v, ramp)
        self.to(t + ramp + width, base, ramp)

    def pwl(self) -> str:
        return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in self.pts) + ")"


def _phases(inputs: list[str], phases: list[tuple[float, dict]], vdd: float, slew: float) -> tuple[dict, list[float]]:
    """Waves for a list of (duration s, full input dict); returns (waves, start time of each phase)."""
    waves = {i: Wave(phases[0][1][i] * vdd) for i in inputs}
    starts, t = [], 0.0
    for dur, vec in phases:
        starts.append(t)
        for i in inputs:
            waves[i].to(t, vec[i] * vdd, slew)
        t += dur
    starts.append(t)
    return waves, starts


class Deck:
    def __init__(self, cell: str, ports: list[str], inputs: list[str], outputs: list[str], vdd: float):
        self.cell, self.ports, self.inputs, self.outputs, self.vdd = cell, ports, inputs, outputs, vdd
        self.cards: list[str] = []
        self.ends: dict[str, float] = {}

    def add(self, prefix: str, waves: dict, end: float, load_ff: float = LOAD_FF, special: dict | None = None):
        """One instance `prefix`: inputs driven by `waves` (Wave, or a node name string), its own supply."""
        sp = {p: f"{prefix}_{p}".lower() for p in self.inputs + self.outputs}
        sp.update(special or {})
        cards, _ = _bench._instance(prefix, self.cell, self.ports, sp, f"vdd_{prefix}")
        self.cards += [f"Vdd_{prefix} vdd_{prefix} 0 {{vdd}}"] + cards
        for i, w in waves.items():
            if isinstance(w, Wave):
                self.cards.append(f"Vin_{prefix}_{i} {sp[i]} 0 {w.pwl()}")
        for o in self.outputs:
            if load_ff:
                self.cards.append(f"Cload_{prefix}_{o} {sp[o]} 0 {load_ff:g}f")
        self.ends[prefix] = end


def param_keeper(lines: list[str], output: str = "Z") -> tuple[list[str], list[tuple[float, float]]]:
    """Rewrite the keeper card(s) to w={wkeep} l={lkeep}: the X card(s) whose gate (second node,
    Magic's and our order d g s b) is the cell's output -- in these cells only the keeper has that.

    The gate may be a sub-node of the output (``Z.t1``) in an RC-extracted netlist.
    Returns the new lines and the nominal (w, l) um of each keeper found.  Magic's area/perimeter
    parameters (as=, ad=, ps=, pd=) of that card are left as they were.
    """
    out, found = [], []
    num = r"([0-9.]+(?:[eE][-+]?\d+)?)(u?)"
    for line in lines:
        toks = line.split()
        # an RC-extracted netlist names the gate's sub-node Z.t<k>: compare the net's own name
        if len(toks) > 5 and toks[0][:1].upper() == "X" and toks[2].split(".")[0].upper() == output.upper():
            mw = re.search(r"\bw\s*=\s*" + num, line, re.I)
            ml = re.search(r"\bl\s*=\s*" + num, line, re.I)
            if mw and ml:
                w, l = float(mw.group(1)), float(ml.group(1))
                if w < 1e-3:  # given in metres
                    w, l = w * 1e6, l * 1e6
                found.append((w, l))
                line = line[:mw.start()] + "w={wkeep}" + line[mw.end():]
                ml = re.search(r"\bl\s*=\s*" + num, line, re.I)
                line = line[:ml.start()] + "l={lkeep}" + line[ml.end():]
        out.append(line)
    return out, found


# --- measurement helpers (sim/waves.py) -------------------------------------------------------

def _ps(x):
    return None if x is None else round(x * 1e12, 1)


# --- the suite -----------------------------------------------------------------------------------

def corner_suite(subckt_file: Path, cell: str, ports: list[str], corner: str, workdir: Path, *,
                 tests=None, model_v: Path | None = None, spec: Spec | None = None, node: str | None = None,
                 load_ff: float = LOAD_FF, glitch_frac: float = GLITCH_FRAC, glitch_ps: float = GLITCH_PS,
                 wave_phase_ns: float = WAVE_PHASE_NS, hold_us: float = HOLD_US, eval_limit_ps: float = EVAL_LIMIT_SS_PS,
                 step_ps: tuple[float, float] | None = None, isolate: bool = True) -> dict:
    """Run `tests` (default DEFAULT_TESTS[corner]) of one dynamic cell at one corner in one session.

    Returns {"cell", "corner", "vdd", "temp", "vm", <test>: result..., "seconds", "model_loads"}.
    Tests that do not apply to the cell (wave on a non-qmux_d3lin cell, charge_share without a
    case) return {"applicable": False, "reason", "passed": True}.
    """
    tests = tuple(tests if tests is not None else DEFAULT_TESTS.get(corner, ()))
    for t in tests:
        if t not in ALL_TESTS:
            raise EtchError(f"unknown dynamic test '{t}': use some of {', '.join(ALL_TESTS)}")
    if model_v is None:
        from ..cells.library import info
        model_v = info(cell).verilog
    kw = dict(tests=tests, model_v=Path(model_v), spec=spec, node=node, load_ff=load_ff, glitch_frac=glitch_frac,
              glitch_ps=glitch_ps, wave_phase_ns=wave_phase_ns, hold_us=hold_us, eval_limit_ps=eval_limit_ps,
              step_ps=step_ps)
    if isolate:
        return _bench.run_isolated(corner_suite, Path(subckt_file), cell, list(ports), corner, Path(workdir), **kw)
    return _Suite(Path(subckt_file), cell, list(ports), corner, Path(workdir), **kw).run()


class _Suite:
    def __init__(self, subckt_file, cell, ports, corner, workdir, *, tests, model_v, spec, node, load_ff,
                 glitch_frac, glitch_ps, wave_phase_ns, hold_us, eval_limit_ps, step_ps=None):
        self.t_start = time.perf_counter()
        # (print, maximum) ps of every .tran of this suite
        self.step_ps = tuple(step_ps) if step_ps else (SUITE_STEP_PS, SUITE_MAX_STEP_PS)
        self.file, self.cell, self.ports, self.corner, self.wd = subckt_file, cell, ports, corner, workdir
        self.tests, self.model_v = tests, model_v
        self.spec = spec or spec_of(cell)
        self.node = (node or self.spec.node).lower()
        self.load_ff, self.gfrac, self.gps = load_ff, glitch_frac, glitch_ps
        self.wave_phase, self.hold_us = wave_phase_ns * 1e-9, hold_us
        self.eval_limit = eval_limit_ps
        _, self.temp, self.vdd = corner_info(corner)
        self.slew = SLEW_PS * 1e-12
        self.inputs, self.outputs = model_ports(model_v, cell)
        if self.outputs != ["Z"]:
            raise EtchError(f"{cell}: dynamic benches expect one output Z, the model has {self.outputs}")
        self.body, file_ports = _bench.read_subckt(subckt_file, cell)
        _bench._check_ports(ports, file_ports, cell)
        for p in self.inputs + self.outputs:
            if p not in ports:
                raise EtchError(f"'{p}' of the model is not a port of {cell} {ports}: fix the model or the netlist")
        self.body, self.keepers = param_keeper(self.body)
        self.wd.mkdir(parents=True, exist_ok=True)
        self.table = model_table(model_v, cell, self.spec, self.inputs, self.outputs, self.wd / f"vl_{corner}")
        self.deck = Deck(cell, ports, self.inputs, self.outputs, self.vdd)
        self.res: dict = {"cell": cell, "corner": corner, "vdd": self.vdd, "temp": self.temp, "load_ff": load_ff,
                          "netlist": str(subckt_file),
                          "tran_step_ps": list(self.step_ps)}
        self.seconds: dict = {}

    # -- vector helpers
    def full(self, partial):
        return _full(self.spec, self.inputs, partial)

    def z_eval(self, v) -> int | str:
        k = sum(v[i] << (len(self.inputs) - 1 - n) for n, i in enumerate(self.inputs))
        return self.table["eval"][k]["Z"]

    def is_pc(self, v):
        return is_precharge(self.spec, v)

    def held(self):
        """Evaluate vectors whose Z stays at the precharge value (X held by the keeper only)."""
        return [v for v in self.table["vectors"] if not self.is_pc(v) and self.z_eval(v) == self.spec.z_pre]

    def v_all_active(self):
        return self.full({i: self.spec.active for i in self.inputs})

    def v_idle(self):
        """An evaluate vector with the precharge inputs active and the others inactive (function false)."""
        v = self.full({k: 1 - val for k, val in self.spec.precharge.items()})
        if not self.is_pc(v) and self.z_eval(v) == self.spec.z_pre:
            return v
        h = self.held()
        if not h:
            raise EtchError(f"{self.cell}: no evaluate vector keeps Z at its precharge value")
        return max(h, key=lambda x: sum(x[i] == self.spec.active for i in self.inputs))

    def seq(self, prefix, phases, end=None, load=None, extra=None):
        """Instance with phases [(duration s, partial/full dict)], preceded by a rested precharge of the first."""
        ph = [(p[0], self.full(p[1]) if len(p[1]) != len(self.inputs) else p[1]) for p in phases]
        first = (1e-9, _rested(self.spec, ph[0][1]))
        waves, starts = _phases(self.inputs, [first] + ph, self.vdd, self.slew)
        if extra:
            extra(waves, starts)
        self.deck.add(prefix, waves, end if end is not None else starts[-1],
                      load_ff=self.load_ff if load is None else load)
        return starts

    # -- building
    def build(self):
        d, s, vdd = self.deck, self.spec, self.vdd
        self.plan: dict = {}
        # switching point of the output inverter: the node forced by a DC source
        d.add("vm", {i: Wave(s.inactive * vdd) for i in self.inputs}, 0.0)
        d.cards.append(f"Vforce_vm xvm.{self.node} 0 {vdd / 2:g}")
        if "logic" in self.tests:
            # the vector sequence in chunks of LOGIC_CHUNK vectors, one instance each, all in parallel:
            # every vector starts with a full precharge, so a chunk boundary changes nothing but the .tran
            # length (all instances are simulated for the longest one)
            steps = protocol_steps(s, self.inputs, self.table["vectors"])
            durs = {"rest": REST_NS * 1e-9, "setup": SETUP_NS * 1e-9, "eval": EVAL_NS * 1e-9}
            chunks = []
            for c0 in range(0, len(steps), 3 * LOGIC_CHUNK):
                part = steps[c0:c0 + 3 * LOGIC_CHUNK]
                waves, starts = _phases(self.inputs, [(durs[k], v) for k, v in part], vdd, self.slew)
                d.add(f"lg{c0 // 3}", waves, starts[-1], load_ff=self.load_ff)
                chunks.append((f"lg{c0 // 3}", c0, starts))
            self.plan["logic"] = (steps, chunks)
        if "measure" in self.tests:
            self._plan_measure()
        if "glitch" in self.tests:
            self._plan_glitch()
        if "charge_share" in self.tests and s.charge_share:
            ph = [(1e-9, p) for p in s.charge_share[:-1]] + [(2e-9, s.charge_share[-1])]
            starts = self.seq("cs", ph)
            self.plan["charge_share"] = (starts[-2], starts[-1])
        if "wave" in self.tests and s.wave:
            self._plan_wave()
        if "hold" in self.tests:
            self.plan["hold"] = []
            for n, v in enumerate(self.held()):
                starts = self.seq(f"hd{n}", [(self.hold_us * 1e-6 + 1e-9, v)])
                self.plan["hold"].append((f"hd{n}", v, starts[1] + self.slew, starts[-1]))

    def _plan_measure(self):
        s, vdd = self.spec, self.vdd
        m = self.plan["measure"] = {"pre": {}, "eval": {}, "energy": {}, "cin": {}}
        vt = self.v_all_active()
        if self.z_eval(vt) == s.z_pre:
            raise EtchError(f"{self.cell}: all inputs active does not evaluate: check the model")
        # precharge time: evaluate vt, then the precharge inputs return to rest, `r` last
        for n, r in enumerate(s.precharge):
            others = {i: (s.rest.get(i, vt[i]) if i != r else vt[i]) for i in self.inputs}
            ph = [(1e-9, vt), (1.5e-9, vt), (0.3e-9, others), (2e-9, _rested(s, vt))]
            starts = self.seq(f"pc{n}", ph)
            m["pre"][r] = (f"pc{n}", starts[4])
        # evaluation delay: input i the last to switch, for up to two vectors each
        for i in self.inputs:
            cands = []
            for v in self.table["vectors"]:
                if self.is_pc(v) or self.z_eval(v) == s.z_pre or v[i] != s.active:
                    continue
                w = dict(v, **{i: s.inactive})
                if self.is_pc(w) or self.z_eval(w) == s.z_pre:
                    cands.append((v, w))
            cands.sort(key=lambda c: sum(c[0][x] == s.active for x in self.inputs))
            for k, (v, w) in enumerate(cands[:2]):
                p = f"ev_{i}_{k}".lower()
                starts = self.seq(p, [(1e-9, w), (0.5e-9, w), (1.5e-9, v)])
                m["eval"].setdefault(i, []).append((p, starts[3], v))
        # energy per cycle: three cycles of precharge 1 ns + evaluate 1 ns, the third is integrated
        for name, v in (("evaluating", vt), ("idle", self.v_idle())):
            ph = []
            for _ in range(3):
                ph += [(1e-9, _rested(s, v)), (1e-9, v)]
            starts = self.seq(f"en_{name}", ph)
            m["energy"][name] = (f"en_{name}", starts[5], starts[7], v)
        # input capacitance: pin p ramps from inactive to active, the others at rest / inactive
        base = self.full({})
        base.update({k: val for k, val in s.rest.items()})
        for i in self.inputs:
            v0 = dict(base, **{i: s.inactive})
            v1 = dict(v0, **{i: s.active})
            p = f"ci_{i}".lower()
            starts = self.seq(p, [(1e-9, v0), (1e-9, v1)])
            m["cin"][i] = (p, starts[2], v0)

    def _plan_glitch(self):
        s, vdd = self.spec, self.vdd
        g = self.plan["glitch"] = []
        sign = 1 if s.kind == "N" else -1
        for i in self.inputs:
            cands = []
            for v in self.held():
                if v[i] != s.inactive:
                    continue
                w = dict(v, **{i: s.active})
                if not self.is_pc(w) and self.z_eval(w) != s.z_pre:
                    cands.append(v)
            for k, v in enumerate(cands[:2]):
                p = f"gl_{i}_{k}".lower()
                t_gl = {}

                def extra(waves, starts, i=i, t_gl=t_gl):
                    t0 = starts[1] + 0.8e-9
                    t_gl["t"] = t0
                    waves[i].pulse(t0, waves[i].last + sign * self.gfrac * vdd, self.gps * 1e-12,
                                   GLITCH_RAMP_PS * 1e-12)

                starts = self.seq(p, [(2.5e-9, v)], extra=extra)
                g.append((p, i, v, starts[1], starts[-1], t_gl["t"]))

    def _plan_wave(self):
        """Rows 1..5 of qmux_d3lin (+ row 6 as the load of row 5): row k's Z drives IN1 and IN2 of row k+1."""
        d, vdd = self.deck, self.vdd
        t_fall = 1e-9
        end = t_fall + self.wave_phase + 1e-9
        w = Wave(vdd)
        w.to(t_fall, 0.0, self.slew)
        d.cards.append("Vdd_wv vdd_wv 0 {vdd}")
        d.cards.append(f"Vin_wv w0_in w0_in_0 0")   # row 1 input current monitor
        d.cards.append(f"Vsrc_wv w0_in_0 0 {w.pwl()}")
        prev = "w0_in"
        for k in range(1, WAVE_ROWS + 2):
            sp = {"CI1": "vdd_wv", "CI2": "0", "IN1": prev, "IN2": prev, "Z": f"w{k}_z"}
            cards, _ = _bench._instance(f"w{k}", self.cell, self.ports, sp, "vdd_wv")
            d.cards += cards
            prev = f"w{k}_z"
        d.cards.append(f"Cload_wv {prev} 0 {self.load_ff:g}f")
        d.ends["wave"] = end
        self.plan["wave"] = (t_fall, end)

    # -- running
    def run(self) -> dict:
        self.build()
        deck = [f"* etchsizer dynamic benches {self.cell} {self.corner}"] + corner_header(self.corner) + [SOLVER]
        wk, lk = self.keepers[0] if self.keepers else (0.0, 0.0)
        deck += [f".param wkeep={wk:g} lkeep={lk:g}", f"* --- {self.file}"] + self.body + ["* ---"]
        deck += self.deck.cards + [".end"]
        (self.wd / f"{self.cell}_{self.corner}_dyn.spice").write_text("\n".join(deck) + "\n")
        if not _session.has_session():
            # libngspice is linked with OpenMP: one thread per session, the parallelism is across processes
            # (8 sessions x 8 threads on 8 cores measured 20-60x slower than one thread each)
            os.environ.setdefault("OMP_NUM_THREADS", "1")
        ng = _session.get_session(self.wd)
        if ng.model_loads:
            raise EtchError(f"this process's ngspice session already loaded the models: run the {self.cell} "
                            "dynamic benches with isolate=True (one deck per process)")
        self.ng = ng
        self.seconds["load"] = ng.load(deck)
        self.res["keeper"] = [{"w": w, "l": l} for w, l in self.keepers]
        if any(t in VM_TESTS for t in self.tests):
            t0 = time.perf_counter()
            self.res["vm"] = self._vm()
            self.seconds["vm"] = time.perf_counter() - t0
        if "hold" in self.tests:
            stop = max(self.deck.ends.values())
            self.seconds["tran_hold"] = ng.run(f"tran 1n {stop:.6g} 0 5n")
            self.res["hold"] = self._hold()
        short = [t for t in self.tests if t not in ("hold",)]
        if short:
            ends = [e for p, e in self.deck.ends.items() if not p.startswith("hd")]
            self.seconds["tran"] = self._tran(max(ends))
            if "logic" in self.tests:
                self.res["logic"] = self._logic()
            if "measure" in self.tests:
                self.res["measure"] = self._measure()
            if "glitch" in self.tests:
                self.res["glitch"] = self._glitch()
            if "charge_share" in self.tests:
                self.res["charge_share"] = self._charge_share()
            if "wave" in self.tests:
                self.res["wave"] = self._wave()
            if "keeper_weak" in self.tests:
                t0 = time.perf_counter()
                self.res["keeper_weak"] = self._keeper_weak()
                self.seconds["keeper_weak"] = time.perf_counter() - t0
            if "keeper_strong" in self.tests:
                t0 = time.perf_counter()
                self.res["keeper_strong"] = self._keeper_strong()
                self.seconds["keeper_strong"] = time.perf_counter() - t0
        self.seconds["total"] = time.perf_counter() - self.t_start
        self.res["seconds"] = {k: round(v, 3) for k, v in self.seconds.items()}
        self.res["model_loads"] = ng.model_loads
        return self.res

    def _tran(self, stop: float) -> float:
        step, mx = self.step_ps
        dt = self.ng.run(f"tran {step:g}p {stop:.6g} 0 {mx:g}p")
        self.plot = self.ng.cur_plot()
        self.t = self.ng.vec("time", self.plot)
        return dt

    def v(self, name: str) -> np.ndarray:
        return self.ng.vec(name, self.plot)

    def vz(self, prefix):
        return self.v(f"v({prefix}_z)")

    def vx(self, prefix):
        return self.v(f"v(x{prefix}.{self.node})")

    def _vm(self) -> dict:
        """V(Z) = V(node) on the forced node: a bracketing root search (Illinois regula falsi) with `op`,
        until the bracket is narrower than VM_RESOLUTION; its midpoint. f(v) = V(Z) - v falls with v (the
        node drives an inverter). About half the `op` runs of a bisection to the same bracket."""
        def f(v):
            self.ng.cmd(f"alter vforce_vm = {v:.6g}")
            self.ng.run("op")
            return float(self.ng.vec("v(vm_z)", self.ng.cur_plot())[0]) - v
        lo, hi = 0.0, self.vdd
        flo, fhi = f(lo), f(hi)
        n, side = 2, 0
        if not (flo > 0 > fhi):
            raise ToolError(f"{self.cell}: the output inverter does not switch between 0 and VDD on the forced node "
                            f"(V(Z) - V(node) = {flo:.3f} at 0, {fhi:.3f} at VDD): check the netlist")
        while hi - lo > VM_RESOLUTION:
            mid = hi - fhi * (hi - lo) / (fhi - flo)
            # keep the new point strictly inside and at least a resolution step from either end
            mid = min(max(mid, lo + VM_RESOLUTION / 2), hi - VM_RESOLUTION / 2)
            fm = f(mid)
            n += 1
            if n > 60:
                raise ToolError(f"{self.cell}: the switching-point search did not close to {VM_RESOLUTION} V in 60 runs")
            if fm > 0:
                lo, flo = mid, fm
                if side == -1:
                    fhi /= 2
                side = -1
            else:
                hi, fhi = mid, fm
                if side == 1:
                    flo /= 2
                side = 1
        vm = (lo + hi) / 2
        return {"v": vm, "frac": vm / self.vdd, "ops": n,
                "method": f"the dynamic node of one instance forced by a DC source (inputs at rest), bracketing root "
                          f"search (Illinois) with .op to a {VM_RESOLUTION * 1e3:g} mV bracket for V(Z) = V(node)"}

    # -- results
    def _logic(self) -> dict:
        steps, chunks = self.plan["logic"]
        spice = []
        for p, c0, starts in chunks:
            z = self.vz(p)
            for k in range(len(starts) - 1):
                a = float(np.interp(starts[k + 1] - 1e-12, self.t, z))
                spice.append({"Z": _bench._logic_level(a, self.vdd), "analog": a})
        mism = []
        for k, (kind, vec) in enumerate(steps):
            if kind == "rest":
                continue
            sv, mv = spice[k]["Z"], self.table["rows"][k]["Z"]
            if sv == "x" or mv == "x" or sv != mv:
                mism.append({"vector": vec, "phase": "precharge" if kind == "setup" else "evaluate",
                             "spice": sv, "verilog": mv, "analog": spice[k]["analog"]})
        viol = [m for m in self.table["messages"] if "PROTOCOL VIOLATION" in m]
        return {"inputs": self.inputs, "vectors": self.table["vectors"], "steps": len(steps),
                "samples": 2 * len(self.table["vectors"]), "mismatches": mism, "model_messages": self.table["messages"],
                "passed": not mism and not viol,
                "protocol": f"in parallel instances of {LOGIC_CHUNK} vectors; per vector: rest {REST_NS} ns, set-up {SETUP_NS} ns (precharge sample), "
                            f"evaluate {EVAL_NS} ns (evaluate sample); slew {SLEW_PS:g} ps; load {self.load_ff:g} fF"}

    def _measure(self) -> dict:
        s, vdd, t = self.spec, self.vdd, self.t
        m = self.plan["measure"]
        out: dict = {"load_ff": self.load_ff, "slew_ps": SLEW_PS}
        pre = {}
        for r, (p, t0) in m["pre"].items():
            tin = first_crossing(t, self.v(f"v({p}_{r.lower()})"), 0.5 * vdd, t0 - 1e-12)
            x_lvl, z_lvl = (0.9, 0.1) if s.kind == "N" else (0.1, 0.9)
            tx = first_crossing(t, self.vx(p), x_lvl * vdd, tin, rising=(s.kind == "N"))
            tz = first_crossing(t, self.vz(p), z_lvl * vdd, tin, rising=(s.kind == "P"))
            pre[r] = {"node_ps": _ps(None if tx is None else tx - tin), "z_ps": _ps(None if tz is None else tz - tin)}
        worst = lambda key: (None if any(v[key] is None for v in pre.values())
                             else max(v[key] for v in pre.values()))
        out["precharge"] = {"per_input": pre, "node_ps": worst("node_ps"), "z_ps": worst("z_ps"),
                            "definition": f"last precharge input's 50 % -> {s.node} at "
                                          f"{'90' if s.kind == 'N' else '10'} % and Z at "
                                          f"{'10' if s.kind == 'N' else '90'} % of VDD"}
        ev = {}
        for i, lst in m["eval"].items():
            ds = []
            for p, t0, v in lst:
                tin = first_crossing(t, self.v(f"v({p}_{i.lower()})"), 0.5 * vdd, t0 - 1e-12)
                tz = first_crossing(t, self.vz(p), 0.5 * vdd, tin, rising=(s.kind == "N"))
                ds.append({"vector": v, "ps": _ps(None if tz is None or tin is None else tz - tin)})
            ev[i] = ds
        allds = [(d["ps"], i) for i, ds in ev.items() for d in ds]
        worst_d = None if any(d is None for d, _ in allds) else max(allds) if allds else None
        out["eval_delay"] = {"per_input": {i: max((d["ps"] for d in ds), default=None, key=lambda x: x or 1e99)
                                           for i, ds in ev.items()},
                             "cases": ev, "worst_ps": worst_d[0] if worst_d else None,
                             "worst_input": worst_d[1] if worst_d else None}
        en = {}
        for name, (p, t0, t1, v) in m["energy"].items():
            i = self.v(f"vdd_{p}#branch")
            e = -vdd * integral(t, i, t0, t1)
            en[name] = {"fj": round(e * 1e15, 2), "vector": v}
        out["energy"] = dict(en, cycle_ns=2.0, activity=(
            "one cycle = precharge 1 ns (precharge inputs at rest) + evaluate 1 ns; 'evaluating': all inputs "
            "active, Z rises and falls once per cycle; 'idle': the precharge inputs toggle, the function stays false, "
            "Z stays at its precharge value. VPWR+VPB charge of the cell incl. its load, the third cycle; "
            "the input sources' energy is not counted"))
        cin = {}
        for i, (p, t0, v0) in m["cin"].items():
            q = integral(t, self.v(f"vin_{p}_{i.lower()}#branch"), t0 - 10e-12, t0 + 0.8e-9)
            cin[i] = round(abs(q) / vdd * 1e15, 3)
        out["cin_ff"] = cin
        out["cin_method"] = ("charge drawn by the pin's source over a 0-100 % ramp of 50 ps from inactive to active "
                             "(+0.8 ns), divided by VDD; other inputs at their rest / inactive values")
        return out

    def _margin(self, p, t0, t1):
        s, vdd = self.spec, self.vdd
        x = window(self.t, self.vx(p), start=t0, stop=t1)[1]
        z = window(self.t, self.vz(p), start=t0, stop=t1)[1]
        zref = s.z_pre * vdd
        x_worst = float(x.min()) if s.kind == "N" else float(x.max())
        return x_worst, float(np.max(np.abs(z - zref)))

    def _judge(self, cases, what):
        s, vdd = self.spec, self.vdd
        vm = self.res["vm"]["v"]
        if not cases:
            return {"applicable": False, "reason": f"no {what} case", "passed": True}
        if s.kind == "N":
            fig = min(c["node_v"] for c in cases)
            ok_node = fig > vm
        else:
            fig = max(c["node_v"] for c in cases)
            ok_node = fig < vm
        zm = max(c["z_move_v"] for c in cases)
        return {"figure": round(fig, 4), "limit": round(vm, 4),
                "figure_name": f"{'lowest' if s.kind == 'N' else 'highest'} {s.node} (V)",
                "limit_name": f"output inverter switching point VM (V), {s.node} must stay "
                              f"{'above' if s.kind == 'N' else 'below'}",
                "z_move": round(zm, 4), "z_limit": round(Z_MOVE_FRAC * vdd, 4),
                "passed": bool(ok_node and zm < Z_MOVE_FRAC * vdd), "cases": cases}

    def _glitch(self) -> dict:
        cases = []
        for p, i, v, t0, t1, tg in self.plan["glitch"]:
            xw, zm = self._margin(p, t0, t1)
            cases.append({"input": i, "vector": v, "node_v": round(xw, 4), "z_move_v": round(zm, 4)})
        r = self._judge(cases, "glitch")
        r["stimulus"] = (f"{self.gfrac:g} x VDD glitch towards the active level, {self.gps:g} ps at full amplitude "
                         f"plus {GLITCH_RAMP_PS:g} ps ramps, 0.8 ns into a 2.5 ns evaluate (judged over all of it) with the function false")
        return r

    def _charge_share(self) -> dict:
        if not self.spec.charge_share:
            return {"applicable": False, "reason": self.spec.charge_share_na, "passed": True}
        t0, t1 = self.plan["charge_share"]
        xw, zm = self._margin("cs", t0, t1)
        r = self._judge([{"phases": self.spec.charge_share, "node_v": round(xw, 4), "z_move_v": round(zm, 4)}],
                        "charge-sharing")
        r["stimulus"] = "phases of 1 ns (inputs not named are inactive); the last (2 ns) is judged"
        return r

    def _wave(self) -> dict:
        if not self.spec.wave:
            return {"applicable": False, "reason": "the five-row wave is a qmux_d3lin bench", "passed": True}
        t_fall, end = self.plan["wave"]
        vdd, t = self.vdd, self.t
        tin = first_crossing(t, self.v("v(w0_in)"), 0.5 * vdd, t_fall - 1e-12)
        rows = []
        for k in range(1, WAVE_ROWS + 1):
            tx = first_crossing(t, self.v(f"v(xw{k}.{self.node})"), 0.9 * vdd, tin, rising=True)
            tz = first_crossing(t, self.v(f"v(w{k}_z)"), 0.1 * vdd, tin, rising=False)
            rows.append({"row": k, "node_90_ps": _ps(None if tx is None else tx - tin),
                         "z_10_ps": _ps(None if tz is None else tz - tin)})
        last = rows[-1]
        fig = None if last["node_90_ps"] is None or last["z_10_ps"] is None else max(last["node_90_ps"], last["z_10_ps"])
        limit = round(self.wave_phase * 1e12, 1)
        return {"figure": fig, "limit": limit, "figure_name": "row 5 precharged (X at 90 % and Z at 10 %) after row 1's "
                "inputs fall (ps)", "limit_name": "the stated precharge phase (ps)", "rows": rows,
                "passed": bool(fig is not None and fig <= limit),
                "setup": "each row's Z drives IN1 and IN2 of the next row (a sixth row loads row 5); CI1 = 1, CI2 = 0; "
                         f"all rows evaluated (Z = 1) before row 1's IN1/IN2 fall with a {SLEW_PS:g} ps ramp"}

    def _hold(self) -> dict:
        cases = []
        plot = self.ng.cur_plot()
        t = self.ng.vec("time", plot)
        s, vdd = self.spec, self.vdd
        for p, v, t0, t1 in self.plan["hold"]:
            x = window(t, self.ng.vec(f"v(x{p}.{self.node})", plot), start=t0, stop=t1)[1]
            z = window(t, self.ng.vec(f"v({p}_z)", plot), start=t0, stop=t1)[1]
            xw = float(x.min()) if s.kind == "N" else float(x.max())
            cases.append({"vector": v, "node_v": round(xw, 4),
                          "node_end_v": round(float(x[-1]), 4),
                          "z_move_v": round(float(np.max(np.abs(z - s.z_pre * vdd))), 4)})
        r = self._judge(cases, "hold")
        r["stimulus"] = f"every evaluate vector with the function false, held {self.hold_us:g} us"
        return r

    # -- keeper sweeps
    def _set_keeper(self, w, l):
        self.ng.alterparam("wkeep", f"{w:g}")
        self.ng.alterparam("lkeep", f"{l:g}")
        self.ng.reset()

    def _keeper_weak(self) -> dict:
        """At this corner (ff): the weakest keeper that still passes the glitch and charge-sharing tests."""
        if not self.keepers:
            return {"applicable": True, "error": "no keeper device found (no X card gated by Z)", "passed": False}
        w0, l0 = self.keepers[0]
        ends = [e for p, e in self.deck.ends.items() if p.startswith(("gl_", "cs"))]
        stop = max(ends)

        def ok():
            self._tran(stop)
            g = self._glitch()
            c = self._charge_share()
            return bool(g["passed"] and c["passed"]), g.get("figure"), c.get("figure")

        def point(w, l):
            try:
                self._set_keeper(w, l)
                p, g, c = ok()
                return {"w": w, "l": l, "passed": p, "glitch_node_v": g, "cs_node_v": c}
            except ToolError as e:
                return {"w": w, "l": l, "error": str(e)[:200], "passed": False}

        pts = _walk(point, w0, l0, sorted(x for x in KEEPER_WEAK_L if x > l0),
                    sorted((x for x in KEEPER_WEAK_W if x < w0), reverse=True))
        self._set_keeper(w0, l0)
        l_ok = _run_edge([p for p in pts if p["w"] == w0], "l", up=True)
        w_ok = _run_edge([p for p in pts if p["l"] == l0], "w", up=False)
        nominal = pts[0]["passed"]
        ends = {"l_keep_max": l_ok is not None and l_ok == max(p["l"] for p in pts),
                "w_keep_min": w_ok is not None and w_ok == min(p["w"] for p in pts)}
        return {"figure": {"l_keep_max": l_ok, "w_keep_min": w_ok}, "limit": {"l_keep": l0, "w_keep": w0},
                "at_sweep_end": ends,
                "figure_name": "weakest keeper passing glitch + charge sharing here: longest l at the nominal w, "
                               "narrowest w at the nominal l (um; the sweep's points, not interpolated)",
                "limit_name": "the nominal keeper must pass", "points": pts, "passed": bool(nominal)}

    def _keeper_strong(self) -> dict:
        """At this corner (ss): the strongest keeper with which the worst evaluation delay stays within the limit."""
        if not self.keepers:
            return {"applicable": True, "error": "no keeper device found", "passed": False}
        if "measure" not in self.tests:
            return {"error": "keeper_strong needs the measure test in the same suite", "passed": False}
        w0, l0 = self.keepers[0]
        stop = max(e for p, e in self.deck.ends.items() if p.startswith("ev_"))

        def worst():
            self._tran(stop)
            return self._measure_eval_only()

        limit = self.eval_limit
        def point(w, l):
            try:
                self._set_keeper(w, l)
                d = worst()
                return {"w": w, "l": l, "worst_ps": d, "passed": d is not None and d <= limit}
            except ToolError as e:
                return {"w": w, "l": l, "error": str(e)[:200], "passed": False}

        pts = _walk(point, w0, l0, sorted((x for x in KEEPER_STRONG_L if x < l0), reverse=True),
                    sorted(x for x in KEEPER_STRONG_W if x > w0))
        self._set_keeper(w0, l0)
        l_ok = _run_edge([p for p in pts if p["w"] == w0], "l", up=False)
        w_ok = _run_edge([p for p in pts if p["l"] == l0], "w", up=True)
        ends = {"l_keep_min": l_ok is not None and l_ok == min(p["l"] for p in pts),
                "w_keep_max": w_ok is not None and w_ok == max(p["w"] for p in pts)}
        return {"figure": {"l_keep_min": l_ok, "w_keep_max": w_ok}, "limit": {"delay_ps": limit, "l_keep": l0, "w_keep": w0},
                "at_sweep_end": ends,
                "figure_name": "strongest keeper meeting the delay limit here: shortest l at the "
                "nominal w, widest w at the nominal l (um; sweep points)",
                "limit_name": f"worst evaluation delay (all inputs, {self.load_ff:g} fF) <= {limit:g} ps; the nominal "
                              "keeper must meet it",
                "points": pts, "passed": bool(pts[0]["passed"])}

    def _measure_eval_only(self):
        s, vdd, t = self.spec, self.vdd, self.t
        worst = 0.0
        for i, lst in self.plan["measure"]["eval"].items():
            for p, t0, v in lst:
                tin = first_crossing(t, self.v(f"v({p}_{i.lower()})"), 0.5 * vdd, t0 - 1e-12)
                tz = first_crossing(t, self.vz(p), 0.5 * vdd, tin, rising=(s.kind == "N"))
                if tz is None:
                    return None
                worst = max(worst, (tz - tin) * 1e12)
        return round(worst, 1)


def _walk(point, w0, l0, ls, ws) -> list[dict]:
    """The nominal keeper, then outward along l (at w0) and along w (at l0) in walking order; each walk
    stops at its first failing point (the points beyond it cannot change the edge).  No walk when the
    nominal keeper fails."""
    pts = [point(w0, l0)]
    if not pts[0]["passed"]:
        return pts
    for axis in (("l", ls), ("w", ws)):
        for x in axis[1]:
            p = point(w0, x) if axis[0] == "l" else point(x, l0)
            pts.append(p)
            if not p["passed"]:
                break
    return pts


def _run_edge(pts: list[dict], key: str, up: bool):
    """Walking from the nominal point (first) in sweep order, the last value that still passes."""
    if not pts or not pts[0]["passed"]:
        return None
    best = pts[0][key]
    for p in sorted(pts[1:], key=lambda p: p[key], reverse=not up):
        if not p["passed"]:
            break
        best = p[key]
    return best


# --- public entry points -------------------------------------------------------------------------

def dynamic_logic_bench(subckt_file, cell, ports, corner, workdir, **kw) -> dict:
    """Protocol-aware functional test against the Verilog model: {mismatches, passed, ...}."""
    return corner_suite(subckt_file, cell, ports, corner, workdir, tests=("logic",), **kw)["logic"]


def measure(subckt_file, cell, ports, corner, workdir, **kw) -> dict:
    """Precharge time, evaluation delay, energy per cycle, input capacitance (see _measure)."""
    r = corner_suite(subckt_file, cell, ports, corner, workdir, tests=("measure",), **kw)
    return dict(r["measure"], corner=corner, vdd=r["vdd"])


def glitch_test(subckt_file, cell, ports, corner, workdir, **kw) -> dict:
    return corner_suite(subckt_file, cell, ports, corner, workdir, tests=("glitch",), **kw)["glitch"]


def charge_share_test(subckt_file, cell, ports, corner, workdir, **kw) -> dict:
    return corner_suite(subckt_file, cell, ports, corner, workdir, tests=("charge_share",), **kw)["charge_share"]


def precharge_wave(subckt_file, cell, ports, workdir, corner="ss", **kw) -> dict:
    return corner_suite(subckt_file, cell, ports, corner, workdir, tests=("wave",), **kw)["wave"]


def leakage_hold(subckt_file, cell, ports, workdir, corner="ff100", **kw) -> dict:
    return corner_suite(subckt_file, cell, ports, corner, workdir, tests=("hold",), **kw)["hold"]


def keeper_range(weak: dict, strong: dict) -> dict:
    """Combine keeper_weak (ff) and keeper_strong (ss) into the keeper's usable range."""
    if "error" in weak or "error" in strong:
        return {"error": weak.get("error") or strong.get("error"), "passed": False}
    fw, fs = weak["figure"], strong["figure"]
    return {"figure": {"l_keep": [fs["l_keep_min"], fw["l_keep_max"]], "w_keep": [fw["w_keep_min"], fs["w_keep_max"]]},
            "limit": {"l_keep": weak["limit"]["l_keep"], "w_keep": weak["limit"]["w_keep"]},
            "figure_name": "keeper range: [strongest meeting the ss delay limit, weakest passing ff glitch + charge "
                           "sharing] in l; [weakest, strongest] in w (um, sweep points)",
            "at_sweep_end": {**weak.get("at_sweep_end", {}), **strong.get("at_sweep_end", {})},
            "limit_name": "the nominal keeper lies inside both", "passed": bool(weak["passed"] and strong["passed"])}


def _suite_job(args):
    subckt_file, cell, ports, corner, workdir, kw = args
    return corner_suite(subckt_file, cell, ports, corner, workdir, isolate=False, **kw)


SWEEP_TESTS = {"keeper_strong": ("measure", "keeper_strong"),
               "keeper_weak": ("glitch", "charge_share", "keeper_weak")}


def signoff_jobs(corners, tests: dict | None = None) -> list[tuple[str, tuple[str, ...]]]:
    """The sessions of a sign-off: per corner, its tests without the keeper sweeps, and each keeper sweep in
    a session of its own whose deck holds only the instances that sweep needs (SWEEP_TESTS): a sweep
    point re-runs the whole deck, so the small deck makes each point several times cheaper."""
    jobs = []
    for c in corners:
        ts = tuple((tests or {}).get(c, DEFAULT_TESTS.get(c, ())))
        main = tuple(t for t in ts if t not in SWEEP_TESTS)
        if main:
            jobs.append((c, main))
        jobs += [(c, SWEEP_TESTS[t]) for t in ts if t in SWEEP_TESTS]
    return jobs


def dynamic_signoff(subckt_file, cell, ports, workdir, corners=("tt", "ss", "ff", "ff100"), jobs: int | None = None,
                    **kw) -> dict:
    """Every dynamic test of one cell: one spawn process (one session) per job of signoff_jobs(), in parallel.

    Returns {"corners": {corner: corner_suite result, the keeper sweeps merged in}, "keeper_range": ...,
    "failures": [str], "passed": bool}.
    """
    from ..parallel import fresh_process_pool
    workdir = Path(workdir)
    plan = signoff_jobs(corners)
    args = [(Path(subckt_file), cell, list(ports), c, workdir / f"dyn_{c}" / "_".join(ts), dict(kw, tests=ts))
            for c, ts in plan]
    # one task per worker process: a process holds one ngspice session and loads the models once
    with fresh_process_pool(jobs or len(plan)) as ex:
        outs = list(ex.map(_suite_job, args))
    res: dict = {}
    for (c, ts), r in zip(plan, outs):
        sweep = next((t for t in ts if t in SWEEP_TESTS), None)
        if sweep is None:
            res[c] = r
            continue
        base = res.setdefault(c, {k: r[k] for k in ("cell", "corner", "vdd", "temp", "load_ff", "netlist", "vm",
                                                    "tran_step_ps") if k in r})
        base[sweep] = dict(r[sweep], session={"tests": list(ts), "vm": r.get("vm"), "seconds": r["seconds"],
                                             "model_loads": r["model_loads"]})
        base.setdefault("seconds", {})[f"{sweep}_session"] = r["seconds"]["total"]
    return summarize(res)


def summarize(res: dict) -> dict:
    fails = []
    for c, r in res.items():
        for k, v in r.items():
            if isinstance(v, dict) and "passed" in v and not v["passed"]:
                fails.append(f"{k} at {c}: " + (v.get("error") or f"figure {v.get('figure')} vs limit {v.get('limit')}"
                                                + (f", Z moved {v['z_move']} V (limit {v['z_limit']})" if "z_move" in v else "")
                                                + (f", {len(v['mismatches'])} mismatch(es)" if v.get("mismatches") else "")))
    out = {"corners": res, "failures": fails}
    if "ff" in res and "ss" in res and "keeper_weak" in res["ff"] and "keeper_strong" in res["ss"]:
        out["keeper_range"] = keeper_range(res["ff"]["keeper_weak"], res["ss"]["keeper_strong"])
    out["passed"] = not fails
    return out


# --- static drivers of the dynamic cells (ctlif, hsinv) ---------------------------------------------

def static_transitions(cands: list[tuple[Path, str, list[str]]], corner: str, workdir: Path, *, toggle: str,
                       hold: dict, output: str = "Z", load_ff: float, isolate: bool = True) -> list[dict]:
    """Rise and fall of `output` for each candidate (subckt file, cell, ports), all in ONE session.

    `toggle` rises at 1 ns and falls at 3 ns (SLEW_PS ramps) with the inputs of `hold` at their levels.
    Returns per candidate {cell, rise_ps, fall_ps (20-80 %), tpd_rise_ps, tpd_fall_ps (50-50 %), ratio
    (max/min of rise and fall)}.  Candidate subckts must have distinct names.
    """
    if isolate:
        return _bench.run_isolated(static_transitions, [(Path(f), c, list(p)) for f, c, p in cands], corner,
                                   Path(workdir), toggle=toggle, hold=hold, output=output, load_ff=load_ff)
    _, temp, vdd = corner_info(corner)
    slew = SLEW_PS * 1e-12
    deck = [f"* etchsizer static transitions {corner}"] + corner_header(corner)
    seen = set()
    for f, cell, ports in cands:
        body, fp = _bench.read_subckt(f, cell)
        _bench._check_ports(ports, fp, cell)
        if f not in seen:
            deck += body
            seen.add(f)
    w = Wave(0.0)
    w.to(1e-9, vdd, slew)
    w.to(3e-9, 0.0, slew)
    for k, (f, cell, ports) in enumerate(cands):
        sp = {toggle: "tg", output: f"s{k}_out"}
        sp.update({i: ("vhi" if v else "0") for i, v in hold.items()})
        cards, _ = _bench._instance(f"s{k}", cell, ports, sp, f"vdd_s{k}")
        deck += [f"Vdd_s{k} vdd_s{k} 0 {{vdd}}"] + cards + [f"Cload_s{k} s{k}_out 0 {load_ff:g}f"]
    deck += ["Vhi vhi 0 {vdd}", f"Vtg tg 0 {w.pwl()}", ".end"]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"static_{corner}.spice").write_text("\n".join(deck) + "\n")
    if not _session.has_session():
        os.environ.setdefault("OMP_NUM_THREADS", "1")
    ng = _session.get_session(workdir)
    ng.load(deck)
    ng.run(f"tran {STEP_PS:g}p 5n 0 {STEP_PS:g}p")
    plot = ng.cur_plot()
    t = ng.vec("time", plot)
    tin = ng.vec("v(tg)", plot)
    out = []
    for k, (f, cell, ports) in enumerate(cands):
        y = ng.vec(f"v(s{k}_out)", plot)
        r = {"cell": cell, "corner": corner, "load_ff": load_ff, "toggle": toggle, "hold": hold}
        for edge, t0 in (("a", 1e-9), ("b", 3e-9)):
            ti = first_crossing(t, tin, 0.5 * vdd, t0 - 1e-12)
            t50 = first_crossing(t, y, 0.5 * vdd, ti)
            rising = y[np.searchsorted(t, t0 + 1.5e-9)] > 0.5 * vdd
            t20 = first_crossing(t, y, 0.2 * vdd, t0 - 1e-12, rising=rising)
            t80 = first_crossing(t, y, 0.8 * vdd, t0 - 1e-12, rising=rising)
            tr = None if t20 is None or t80 is None else abs(t80 - t20)
            key = "rise" if rising else "fall"
            r[f"{key}_ps"] = _ps(tr)
            r[f"tpd_{key}_ps"] = _ps(None if t50 is None or ti is None else t50 - ti)
        rf = [r.get("rise_ps"), r.get("fall_ps")]
        r["ratio"] = None if None in rf else round(max(rf) / min(rf), 3)
        out.append(r)
    return out
