"""The dynamic cells' tests, one registered function each (``@margin``), run by the suite of dynamic.py.

A test has a result function (after the suite's .tran: its figures and verdict) and, when it needs instances
of its own in the deck, a plan function (called while the deck is built, in the registry's order, which is
also the order of the results). The registry says which tests are judged against the output inverter's
switching point (the suite then runs the VM search), which runs a .tran of its own first (the 10 us hold), and
which is a keeper sweep with the tests its session needs (``dynamic.signoff_jobs``).
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from ..errors import EtchError, ToolError
from .protocol import _rested, protocol_steps
from .settings import (EVAL_NS, GLITCH_RAMP_PS, KEEPER_STRONG_L, KEEPER_STRONG_W, KEEPER_WEAK_L, KEEPER_WEAK_W,
                       LOGIC_CHUNK, REST_NS, SETUP_NS, SLEW_PS, WAVE_ROWS, Z_MOVE_FRAC)
from .waves import Wave, first_crossing, integral, phases, ps as _ps, window
from . import bench as _bench


@dataclass(frozen=True)
class MarginTest:
    name: str
    result: Callable                    # result(suite) -> dict, after the suite's .tran
    plan: Callable | None = None        # plan(suite): its instances in the deck
    needs_vm: bool = False              # judged against the output inverter's switching point
    own_tran: bool = False              # runs a .tran of its own, before the suite's
    timed: bool = False                 # its seconds are reported (the keeper sweeps)
    sweep: tuple | None = None          # a keeper sweep: the tests of the session of its own


TESTS: dict[str, MarginTest] = {}

NOT_APPLICABLE = "not applicable"


def not_applicable(reason: str) -> dict:
    """The result of a test that the cell's family record says does not apply: no verdict, never a pass.
    Without the record's reason it is a failure, not a not-applicable."""
    if not reason:
        return {"applicable": True, "passed": False,
                "reason": "the test was found not to apply, but the family record states no reason: give the "
                          "protocol a case (Protocol.charge_share) or its reason (Protocol.charge_share_na)"}
    return {"applicable": False, "status": NOT_APPLICABLE, "reason": reason}


def status(r) -> str:
    """One test result's status: "not applicable" (only from the family record), "pass" (``passed`` is True),
    else "FAIL" (a failed test, and a result without a verdict)."""
    if not isinstance(r, dict):
        return "FAIL"
    if r.get("applicable") is False:
        # only a record's not-applicable (status and reason, no verdict) is one; anything else is malformed
        ok = r.get("status") == NOT_APPLICABLE and r.get("reason") and "passed" not in r
        return NOT_APPLICABLE if ok else "FAIL"
    p = r.get("passed")
    return "pass" if p is True or (getattr(p, "dtype", None) == bool and bool(p)) else "FAIL"


def failure(r) -> str | None:
    """Why a result is not a pass (None for a pass or a not-applicable test)."""
    st = status(r)
    if st != "FAIL":
        return None
    if not isinstance(r, dict):
        return f"no result ({type(r).__name__})"
    if r.get("applicable") is False:
        return "marked not applicable without the family record's status and reason (or with a verdict)"
    if "passed" not in r:
        return r.get("error") or "gave no verdict"
    return r.get("error") or r.get("reason") or ""


def margin(name: str, *, plan: Callable | None = None, needs_vm: bool = False, own_tran: bool = False,
           timed: bool = False, sweep: tuple | None = None):
    """Register the decorated function as the result of dynamic test ``name``."""
    def deco(fn):
        TESTS[name] = MarginTest(name, fn, plan, needs_vm, own_tran, timed, sweep)
        return fn
    return deco


# --- logic ----------------------------------------------------------------------------------------

def _plan_logic(suite):
    """The vector sequence in chunks of LOGIC_CHUNK vectors, one instance each, all in parallel: every vector
    starts with a full precharge, so a chunk boundary changes nothing but the .tran length (all instances are
    simulated for the longest one)."""
    d, vdd = suite.deck, suite.vdd
    steps = protocol_steps(suite.spec, suite.inputs, suite.table["vectors"])
    durs = {"rest": REST_NS * 1e-9, "setup": SETUP_NS * 1e-9, "eval": EVAL_NS * 1e-9}
    chunks = []
    for c0 in range(0, len(steps), 3 * LOGIC_CHUNK):
        part = steps[c0:c0 + 3 * LOGIC_CHUNK]
        waves, starts = phases(suite.inputs, [(durs[k], v) for k, v in part], vdd, suite.slew)
        d.add(f"lg{c0 // 3}", waves, starts[-1], load_ff=suite.load_ff)
        chunks.append((f"lg{c0 // 3}", c0, starts))
    suite.plan["logic"] = (steps, chunks)


@margin("logic", plan=_plan_logic)
def logic(suite) -> dict:
    steps, chunks = suite.plan["logic"]
    spice = []
    for p, c0, starts in chunks:
        z = suite.vz(p)
        for k in range(len(starts) - 1):
            a = float(np.interp(starts[k + 1] - 1e-12, suite.t, z))
            spice.append({"Z": _bench._logic_level(a, suite.vdd), "analog": a})
    mism = []
    for k, (kind, vec) in enumerate(steps):
        if kind == "rest":
            continue
        sv, mv = spice[k]["Z"], suite.table["rows"][k]["Z"]
        if sv == "x" or mv == "x" or sv != mv:
            mism.append({"vector": vec, "phase": "precharge" if kind == "setup" else "evaluate",
                         "spice": sv, "verilog": mv, "analog": spice[k]["analog"]})
    viol = [m for m in suite.table["messages"] if "PROTOCOL VIOLATION" in m]
    return {"inputs": suite.inputs, "vectors": suite.table["vectors"], "steps": len(steps),
            "samples": 2 * len(suite.table["vectors"]), "mismatches": mism, "model_messages": suite.table["messages"],
            "passed": not mism and not viol,
            "protocol": f"in parallel instances of {LOGIC_CHUNK} vectors; per vector: rest {REST_NS} ns, set-up {SETUP_NS} ns (precharge sample), "
                        f"evaluate {EVAL_NS} ns (evaluate sample); slew {SLEW_PS:g} ps; load {suite.load_ff:g} fF"}


# --- measure ---------------------------------------------------------------------------------------

def _plan_measure(suite):
    s, vdd = suite.spec, suite.vdd
    m = suite.plan["measure"] = {"pre": {}, "eval": {}, "energy": {}, "cin": {}}
    vt = suite.v_all_active()
    if suite.z_eval(vt) == s.z_pre:
        raise EtchError(f"{suite.cell}: all inputs active does not evaluate: check the model")
    # precharge time: evaluate vt, then the precharge inputs return to rest, `r` last
    for n, r in enumerate(s.precharge):
        others = {i: (s.rest.get(i, vt[i]) if i != r else vt[i]) for i in suite.inputs}
        ph = [(1e-9, vt), (1.5e-9, vt), (0.3e-9, others), (2e-9, _rested(s, vt))]
        starts = suite.seq(f"pc{n}", ph)
        m["pre"][r] = (f"pc{n}", starts[4])
    # evaluation delay: input i the last to switch, for up to two vectors each
    for i in suite.inputs:
        cands = []
        for v in suite.table["vectors"]:
            if suite.is_pc(v) or suite.z_eval(v) == s.z_pre or v[i] != s.active:
                continue
            w = dict(v, **{i: s.inactive})
            if suite.is_pc(w) or suite.z_eval(w) == s.z_pre:
                cands.append((v, w))
        cands.sort(key=lambda c: sum(c[0][x] == s.active for x in suite.inputs))
        for k, (v, w) in enumerate(cands[:2]):
            p = f"ev_{i}_{k}".lower()
            starts = suite.seq(p, [(1e-9, w), (0.5e-9, w), (1.5e-9, v)])
            m["eval"].setdefault(i, []).append((p, starts[3], v))
    # energy per cycle: three cycles of precharge 1 ns + evaluate 1 ns, the third is integrated
    for name, v in (("evaluating", vt), ("idle", suite.v_idle())):
        ph = []
        for _ in range(3):
            ph += [(1e-9, _rested(s, v)), (1e-9, v)]
        starts = suite.seq(f"en_{name}", ph)
        m["energy"][name] = (f"en_{name}", starts[5], starts[7], v)
    # input capacitance: pin p ramps from inactive to active, the others at rest / inactive
    base = suite.full({})
    base.update({k: val for k, val in s.rest.items()})
    for i in suite.inputs:
        v0 = dict(base, **{i: s.inactive})
        v1 = dict(v0, **{i: s.active})
        p = f"ci_{i}".lower()
        starts = suite.seq(p, [(1e-9, v0), (1e-9, v1)])
        m["cin"][i] = (p, starts[2], v0)


@margin("measure", plan=_plan_measure)
def measure(suite) -> dict:
    s, vdd, t = suite.spec, suite.vdd, suite.t
    m = suite.plan["measure"]
    out: dict = {"load_ff": suite.load_ff, "slew_ps": SLEW_PS}
    pre = {}
    for r, (p, t0) in m["pre"].items():
        tin = first_crossing(t, suite.v(f"v({p}_{r.lower()})"), 0.5 * vdd, t0 - 1e-12)
        x_lvl, z_lvl = (0.9, 0.1) if s.kind == "N" else (0.1, 0.9)
        tx = first_crossing(t, suite.vx(p), x_lvl * vdd, tin, rising=(s.kind == "N"))
        tz = first_crossing(t, suite.vz(p), z_lvl * vdd, tin, rising=(s.kind == "P"))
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
            tin = first_crossing(t, suite.v(f"v({p}_{i.lower()})"), 0.5 * vdd, t0 - 1e-12)
            tz = first_crossing(t, suite.vz(p), 0.5 * vdd, tin, rising=(s.kind == "N"))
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
        i = suite.v(f"vdd_{p}#branch")
        e = -vdd * integral(t, i, t0, t1)
        en[name] = {"fj": round(e * 1e15, 2), "vector": v}
    out["energy"] = dict(en, cycle_ns=2.0, activity=(
        "one cycle = precharge 1 ns (precharge inputs at rest) + evaluate 1 ns; 'evaluating': all inputs "
        "active, Z rises and falls once per cycle; 'idle': the precharge inputs toggle, the function stays false, "
        "Z stays at its precharge value. VPWR+VPB charge of the cell incl. its load, the third cycle; "
        "the input sources' energy is not counted"))
    cin = {}
    for i, (p, t0, v0) in m["cin"].items():
        q = integral(t, suite.v(f"vin_{p}_{i.lower()}#branch"), t0 - 10e-12, t0 + 0.8e-9)
        cin[i] = round(abs(q) / vdd * 1e15, 3)
    out["cin_ff"] = cin
    out["cin_method"] = ("charge drawn by the pin's source over a 0-100 % ramp of 50 ps from inactive to active "
                         "(+0.8 ns), divided by VDD; other inputs at their rest / inactive values")
    # the verdict of a measurement: every figure was measured (a figure the waveforms never gave fails)
    missing = [k for k, v in (("precharge node_ps", out["precharge"]["node_ps"]),
                              ("precharge z_ps", out["precharge"]["z_ps"]),
                              ("evaluation delay", worst_d[0] if worst_d else None)) if v is None]
    if not allds:
        missing.append("evaluation delay (no evaluation case)")
    missing += [f"energy {k}" for k, v in en.items() if v["fj"] != v["fj"]]
    out["passed"] = not missing
    if missing:
        out["reason"] = f"not measured: {', '.join(missing)} (the cell did not switch as the protocol says)"
    return out


# --- the keeper's margins ---------------------------------------------------------------------------

def _margin(suite, p, t0, t1):
    s, vdd = suite.spec, suite.vdd
    x = window(suite.t, suite.vx(p), start=t0, stop=t1)[1]
    z = window(suite.t, suite.vz(p), start=t0, stop=t1)[1]
    zref = s.z_pre * vdd
    x_worst = float(x.min()) if s.kind == "N" else float(x.max())
    return x_worst, float(np.max(np.abs(z - zref)))


def _judge(suite, cases, what):
    s, vdd = suite.spec, suite.vdd
    vm = suite.res["vm"]["v"]
    if not cases:
        # the test applies (glitch and hold apply to every dynamic cell; charge sharing when the record has phases)
        return {"applicable": True, "reason": f"no {what} case was found for {suite.cell}: the test applies, so "
                                              "this fails; check the model's vectors and the family's protocol",
                "cases": [], "passed": False}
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


def _plan_glitch(suite):
    s, vdd = suite.spec, suite.vdd
    g = suite.plan["glitch"] = []
    sign = 1 if s.kind == "N" else -1
    for i in suite.inputs:
        cands = []
        for v in suite.held():
            if v[i] != s.inactive:
                continue
            w = dict(v, **{i: s.active})
            if not suite.is_pc(w) and suite.z_eval(w) != s.z_pre:
                cands.append(v)
        for k, v in enumerate(cands[:2]):
            p = f"gl_{i}_{k}".lower()
            t_gl = {}

            def extra(waves, starts, i=i, t_gl=t_gl):
                t0 = starts[1] + 0.8e-9
                t_gl["t"] = t0
                waves[i].pulse(t0, waves[i].last + sign * suite.gfrac * vdd, suite.gps * 1e-12,
                               GLITCH_RAMP_PS * 1e-12)

            starts = suite.seq(p, [(2.5e-9, v)], extra=extra)
            g.append((p, i, v, starts[1], starts[-1], t_gl["t"]))


@margin("glitch", plan=_plan_glitch, needs_vm=True)
def glitch(suite) -> dict:
    cases = []
    for p, i, v, t0, t1, tg in suite.plan["glitch"]:
        xw, zm = _margin(suite, p, t0, t1)
        cases.append({"input": i, "vector": v, "node_v": round(xw, 4), "z_move_v": round(zm, 4)})
    r = _judge(suite, cases, "glitch")
    r["stimulus"] = (f"{suite.gfrac:g} x VDD glitch towards the active level, {suite.gps:g} ps at full amplitude "
                     f"plus {GLITCH_RAMP_PS:g} ps ramps, 0.8 ns into a 2.5 ns evaluate (judged over all of it) with the function false")
    return r


def _plan_charge_share(suite):
    s = suite.spec
    if not s.charge_share:
        return
    ph = [(1e-9, p) for p in s.charge_share[:-1]] + [(2e-9, s.charge_share[-1])]
    starts = suite.seq("cs", ph)
    suite.plan["charge_share"] = (starts[-2], starts[-1])


@margin("charge_share", plan=_plan_charge_share, needs_vm=True)
def charge_share(suite) -> dict:
    if not suite.spec.charge_share:
        return not_applicable(suite.spec.charge_share_na)
    t0, t1 = suite.plan["charge_share"]
    xw, zm = _margin(suite, "cs", t0, t1)
    r = _judge(suite, [{"phases": suite.spec.charge_share, "node_v": round(xw, 4), "z_move_v": round(zm, 4)}],
                    "charge-sharing")
    r["stimulus"] = "phases of 1 ns (inputs not named are inactive); the last (2 ns) is judged"
    return r


# --- the five-row precharge wave --------------------------------------------------------------------

def _plan_wave(suite):
    """Rows 1..5 of qmux_d3lin (+ row 6 as the load of row 5): row k's Z drives IN1 and IN2 of row k+1."""
    if not suite.spec.wave:
        return
    d, vdd = suite.deck, suite.vdd
    t_fall = 1e-9
    end = t_fall + suite.wave_phase + 1e-9
    w = Wave(vdd)
    w.to(t_fall, 0.0, suite.slew)
    d.cards.append("Vdd_wv vdd_wv 0 {vdd}")
    d.cards.append(f"Vin_wv w0_in w0_in_0 0")   # row 1 input current monitor
    d.cards.append(f"Vsrc_wv w0_in_0 0 {w.pwl()}")
    prev = "w0_in"
    for k in range(1, WAVE_ROWS + 2):
        sp = {"CI1": "vdd_wv", "CI2": "0", "IN1": prev, "IN2": prev, "Z": f"w{k}_z"}
        cards, _ = _bench._instance(f"w{k}", suite.cell, suite.ports, sp, "vdd_wv")
        d.cards += cards
        prev = f"w{k}_z"
    d.cards.append(f"Cload_wv {prev} 0 {suite.load_ff:g}f")
    d.ends["wave"] = end
    suite.plan["wave"] = (t_fall, end)


@margin("wave", plan=_plan_wave)
def wave(suite) -> dict:
    if not suite.spec.wave:
        return not_applicable("the five-row wave is a qmux_d3lin bench (the family record's protocol has no wave)")
    t_fall, end = suite.plan["wave"]
    vdd, t = suite.vdd, suite.t
    tin = first_crossing(t, suite.v("v(w0_in)"), 0.5 * vdd, t_fall - 1e-12)
    rows = []
    for k in range(1, WAVE_ROWS + 1):
        tx = first_crossing(t, suite.v(f"v(xw{k}.{suite.node})"), 0.9 * vdd, tin, rising=True)
        tz = first_crossing(t, suite.v(f"v(w{k}_z)"), 0.1 * vdd, tin, rising=False)
        rows.append({"row": k, "node_90_ps": _ps(None if tx is None else tx - tin),
                     "z_10_ps": _ps(None if tz is None else tz - tin)})
    last = rows[-1]
    fig = None if last["node_90_ps"] is None or last["z_10_ps"] is None else max(last["node_90_ps"], last["z_10_ps"])
    limit = round(suite.wave_phase * 1e12, 1)
    return {"figure": fig, "limit": limit, "figure_name": "row 5 precharged (X at 90 % and Z at 10 %) after row 1's "
            "inputs fall (ps)", "limit_name": "the stated precharge phase (ps)", "rows": rows,
            "passed": bool(fig is not None and fig <= limit),
            "setup": "each row's Z drives IN1 and IN2 of the next row (a sixth row loads row 5); CI1 = 1, CI2 = 0; "
                     f"all rows evaluated (Z = 1) before row 1's IN1/IN2 fall with a {SLEW_PS:g} ps ramp"}


# --- the leakage hold ---------------------------------------------------------------------------------

def _plan_hold(suite):
    suite.plan["hold"] = []
    for n, v in enumerate(suite.held()):
        starts = suite.seq(f"hd{n}", [(suite.hold_us * 1e-6 + 1e-9, v)])
        suite.plan["hold"].append((f"hd{n}", v, starts[1] + suite.slew, starts[-1]))


@margin("hold", plan=_plan_hold, needs_vm=True, own_tran=True)
def hold(suite) -> dict:
    stop = max(suite.deck.ends.values())
    suite.seconds["tran_hold"] = suite.ng.run(f"tran 1n {stop:.6g} 0 5n")
    cases = []
    plot = suite.ng.cur_plot()
    t = suite.ng.vec("time", plot)
    s, vdd = suite.spec, suite.vdd
    for p, v, t0, t1 in suite.plan["hold"]:
        x = window(t, suite.ng.vec(f"v(x{p}.{suite.node})", plot), start=t0, stop=t1)[1]
        z = window(t, suite.ng.vec(f"v({p}_z)", plot), start=t0, stop=t1)[1]
        xw = float(x.min()) if s.kind == "N" else float(x.max())
        cases.append({"vector": v, "node_v": round(xw, 4),
                      "node_end_v": round(float(x[-1]), 4),
                      "z_move_v": round(float(np.max(np.abs(z - s.z_pre * vdd))), 4)})
    r = _judge(suite, cases, "hold")
    r["stimulus"] = f"every evaluate vector with the function false, held {suite.hold_us:g} us"
    return r


# --- the keeper sweeps ----------------------------------------------------------------------------

def _set_keeper(suite, w, l):
    suite.ng.alterparam("wkeep", f"{w:g}")
    suite.ng.alterparam("lkeep", f"{l:g}")
    suite.ng.reset()


@margin("keeper_weak", needs_vm=True, timed=True, sweep=("glitch", "charge_share", "keeper_weak"))
def keeper_weak(suite) -> dict:
    """At this corner (ff): the weakest keeper that still passes the glitch and charge-sharing tests."""
    if not suite.keepers:
        return {"applicable": True, "error": "no keeper device found (no X card gated by Z)", "passed": False}
    w0, l0 = suite.keepers[0]
    ends = [e for p, e in suite.deck.ends.items() if p.startswith(("gl_", "cs"))]
    stop = max(ends)

    def ok():
        suite.tran(stop)
        g = glitch(suite)
        c = charge_share(suite)
        # charge sharing counts only where the family record says it applies; a not-applicable test is no pass
        return (status(g) == "pass" and status(c) in ("pass", NOT_APPLICABLE)), g.get("figure"), c.get("figure")

    def point(w, l):
        try:
            _set_keeper(suite, w, l)
            p, g, c = ok()
            return {"w": w, "l": l, "passed": p, "glitch_node_v": g, "cs_node_v": c}
        except ToolError as e:
            return {"w": w, "l": l, "error": str(e)[:200], "passed": False}

    pts = _walk(point, w0, l0, sorted(x for x in KEEPER_WEAK_L if x > l0),
                sorted((x for x in KEEPER_WEAK_W if x < w0), reverse=True))
    _set_keeper(suite, w0, l0)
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


@margin("keeper_strong", timed=True, sweep=("measure", "keeper_strong"))
def keeper_strong(suite) -> dict:
    """At this corner (ss): the strongest keeper with which the worst evaluation delay stays within the limit."""
    if not suite.keepers:
        return {"applicable": True, "error": "no keeper device found", "passed": False}
    if "measure" not in suite.tests:
        return {"error": "keeper_strong needs the measure test in the same suite", "passed": False}
    w0, l0 = suite.keepers[0]
    stop = max(e for p, e in suite.deck.ends.items() if p.startswith("ev_"))

    def worst():
        suite.tran(stop)
        return _eval_worst(suite)

    limit = suite.eval_limit
    def point(w, l):
        try:
            _set_keeper(suite, w, l)
            d = worst()
            return {"w": w, "l": l, "worst_ps": d, "passed": d is not None and d <= limit}
        except ToolError as e:
            return {"w": w, "l": l, "error": str(e)[:200], "passed": False}

    pts = _walk(point, w0, l0, sorted((x for x in KEEPER_STRONG_L if x < l0), reverse=True),
                sorted(x for x in KEEPER_STRONG_W if x > w0))
    _set_keeper(suite, w0, l0)
    l_ok = _run_edge([p for p in pts if p["w"] == w0], "l", up=False)
    w_ok = _run_edge([p for p in pts if p["l"] == l0], "w", up=True)
    ends = {"l_keep_min": l_ok is not None and l_ok == min(p["l"] for p in pts),
            "w_keep_max": w_ok is not None and w_ok == max(p["w"] for p in pts)}
    return {"figure": {"l_keep_min": l_ok, "w_keep_max": w_ok}, "limit": {"delay_ps": limit, "l_keep": l0, "w_keep": w0},
            "at_sweep_end": ends,
            "figure_name": "strongest keeper meeting the delay limit here: shortest l at the "
            "nominal w, widest w at the nominal l (um; sweep points)",
            "limit_name": f"worst evaluation delay (all inputs, {suite.load_ff:g} fF) <= {limit:g} ps; the nominal "
                          "keeper must meet it",
            "points": pts, "passed": bool(pts[0]["passed"])}


def _eval_worst(suite):
    s, vdd, t = suite.spec, suite.vdd, suite.t
    worst = 0.0
    for i, lst in suite.plan["measure"]["eval"].items():
        for p, t0, v in lst:
            tin = first_crossing(t, suite.v(f"v({p}_{i.lower()})"), 0.5 * vdd, t0 - 1e-12)
            tz = first_crossing(t, suite.vz(p), 0.5 * vdd, tin, rising=(s.kind == "N"))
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
