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

The protocol of a cell is its family record's ``protocol`` (cells/registry.py; protocol.py has the
logic bench's sequence).  The tests are registered functions of margins.py; the deck is decks.py's; wave
measurements and stimuli are waves.py's; the stated settings and limits are settings.py's.

The internal node (X or Y) is probed as ``x<instance>.<node>``: a netlist must keep that net name
(the layout labels it; an RC-extracted netlist keeps the label on one of its sub-nodes).

Every transition is a linear ramp of SLEW_PS (0-100 %).  Delays are 50 %-50 %; precharge
time runs from the precharge input's 50 % point to X at 90 % VDD and Z at 10 % VDD.
"""
from __future__ import annotations

import os
import time
from pathlib import Path

import numpy as np

from ..cells.ports import model_ports
from ..errors import EtchError, ToolError
from . import bench as _bench
from . import session as _session
from .decks import Deck, param_keeper  # noqa: F401  (param_keeper: the keeper sweeps' card, used by tests)
from .margins import NOT_APPLICABLE, TESTS, failure, keeper_range, status
from .protocol import Spec, _full, _rested, is_precharge, model_table, spec_of  # noqa: F401
from .session import corner_header, corner_info
from .settings import (DEFAULT_TESTS, EVAL_LIMIT_SS_PS, GLITCH_FRAC, GLITCH_PS, HOLD_US, LOAD_FF,  # noqa: F401
                       SLEW_PS, SOLVER, STEP_PS, SUITE_MAX_STEP_PS, SUITE_STEP_PS, VM_RESOLUTION, WAVE_PHASE_NS)
from .waves import Wave, first_crossing, phases, ps as _ps

ALL_TESTS = tuple(TESTS)
VM_TESTS = tuple(n for n, t in TESTS.items() if t.needs_vm)      # a session runs the VM search only for these
SWEEP_TESTS = {n: t.sweep for n, t in TESTS.items() if t.sweep}  # a keeper sweep: the tests of its own session


# --- the suite -----------------------------------------------------------------------------------

def corner_suite(subckt_file: Path, cell: str, ports: list[str], corner: str, workdir: Path, *,
                 tests=None, model_v: Path | None = None, spec: Spec | None = None, node: str | None = None,
                 load_ff: float = LOAD_FF, glitch_frac: float = GLITCH_FRAC, glitch_ps: float = GLITCH_PS,
                 wave_phase_ns: float = WAVE_PHASE_NS, hold_us: float = HOLD_US, eval_limit_ps: float = EVAL_LIMIT_SS_PS,
                 step_ps: tuple[float, float] | None = None, isolate: bool = True) -> dict:
    """Run `tests` (default DEFAULT_TESTS[corner]) of one dynamic cell at one corner in one session.

    Returns {"cell", "corner", "vdd", "temp", "vm", <test>: result..., "seconds", "model_loads"}.
    Tests that the family record says do not apply to the cell (wave on a non-qmux_d3lin cell, charge_share
    with the record's charge_share_na) return {"applicable": False, "status": "not applicable", "reason"}
    and no "passed" key: never a pass.
    """
    tests = tuple(tests if tests is not None else DEFAULT_TESTS.get(corner, ()))
    for t in tests:
        if t not in TESTS:
            raise EtchError(f"unknown dynamic test '{t}': use some of {', '.join(TESTS)}")
    if model_v is None:
        from ..cells.library import info
        model_v = info(cell).verilog
    kw = dict(tests=tests, model_v=Path(model_v), spec=spec, node=node, load_ff=load_ff, glitch_frac=glitch_frac,
              glitch_ps=glitch_ps, wave_phase_ns=wave_phase_ns, hold_us=hold_us, eval_limit_ps=eval_limit_ps,
              step_ps=step_ps)
    if isolate:
        return _bench.run_isolated(corner_suite, Path(subckt_file), cell, list(ports), corner, Path(workdir), **kw)
    return Suite(Path(subckt_file), cell, list(ports), corner, Path(workdir), **kw).run()


class Suite:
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

    def seq(self, prefix, steps, end=None, load=None, extra=None):
        """Instance with phases `steps` [(duration s, partial/full dict)], preceded by a rested precharge of the first."""
        ph = [(p[0], self.full(p[1]) if len(p[1]) != len(self.inputs) else p[1]) for p in steps]
        first = (1e-9, _rested(self.spec, ph[0][1]))
        waves, starts = phases(self.inputs, [first] + ph, self.vdd, self.slew)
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
        for name, t in TESTS.items():          # the registry's order: the deck's instance order
            if name in self.tests and t.plan:
                t.plan(self)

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
            os.environ.setdefault("OMP_NUM_THREADS", "1")
        ng = _session.get_session(self.wd)
        if ng.model_loads:
            raise EtchError(f"this process's ngspice session already loaded the models: run the {self.cell} "
                            "dynamic benches with isolate=True (one deck per process)")
        self.ng = ng
        self.seconds["load"] = ng.load(deck)
        self.res["keeper"] = [{"w": w, "l": l} for w, l in self.keepers]
        if any(TESTS[t].needs_vm for t in self.tests):
            t0 = time.perf_counter()
            self.res["vm"] = self.switching_point()
            self.seconds["vm"] = time.perf_counter() - t0
        for name in [t for t in TESTS if t in self.tests and TESTS[t].own_tran]:
            self.res[name] = TESTS[name].result(self)
        short = [t for t in TESTS if t in self.tests and not TESTS[t].own_tran]
        if short:
            ends = [e for p, e in self.deck.ends.items() if not p.startswith("hd")]
            self.seconds["tran"] = self.tran(max(ends))
            for name in short:
                t0 = time.perf_counter()
                self.res[name] = self.result(name)
                if TESTS[name].timed:
                    self.seconds[name] = time.perf_counter() - t0
        self.seconds["total"] = time.perf_counter() - self.t_start
        self.res["seconds"] = {k: round(v, 3) for k, v in self.seconds.items()}
        self.res["model_loads"] = ng.model_loads
        return self.res

    def result(self, name: str) -> dict:
        """Test ``name``'s result on the last .tran (sizing/size.py re-runs the suite candidate by candidate)."""
        return TESTS[name].result(self)

    def tran(self, stop: float) -> float:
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

    def switching_point(self) -> dict:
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


def _suite_job(args):
    subckt_file, cell, ports, corner, workdir, kw = args
    return corner_suite(subckt_file, cell, ports, corner, workdir, isolate=False, **kw)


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
    "failures": [str], "not_applicable": [str], "passed": bool} (see summarize).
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
    expected: dict = {}      # the tests each corner must report: a sweep session reports its sweep only
    for c, ts in plan:
        sw = [t for t in ts if t in SWEEP_TESTS]
        expected.setdefault(c, []).extend(sw or ts)
    return summarize(res, expected)


def summarize(res: dict, expected: dict | None = None) -> dict:
    """The verdict of a sign-off's corner results: every test result (a registered test's key) is a pass, a
    failure or not applicable (from the family record only; never counted as a pass). A result without a
    verdict fails, and so does a test of ``expected`` ({corner: tests}) that gave no result at all.
    passed: every applicable test passed, and at least one test applied."""
    fails, na = [], []
    applicable = 0
    for c in sorted(set(res) | set(expected or {})):
        r = res.get(c)
        if not isinstance(r, dict):
            fails.append(f"corner {c}: no result")
            continue
        for k in (expected or {}).get(c, ()):
            if k not in r:
                fails.append(f"{k} at {c}: no result")
        for k, v in r.items():
            if k not in TESTS:
                continue
            st = status(v)
            if st == NOT_APPLICABLE:
                na.append(f"{k} at {c}: not applicable ({v.get('reason')})")
                continue
            applicable += 1
            if st != "pass":
                why = failure(v)
                if not why and isinstance(v, dict):
                    why = (f"figure {v.get('figure')} vs limit {v.get('limit')}"
                           + (f", Z moved {v['z_move']} V (limit {v['z_limit']})" if "z_move" in v else "")
                           + (f", {len(v['mismatches'])} mismatch(es)" if v.get("mismatches") else ""))
                fails.append(f"{k} at {c}: {why}")
    if not applicable:
        fails.append("no applicable dynamic test gave a result")
    out = {"corners": res, "failures": fails, "not_applicable": na}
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
