"""The sizing loop: widths -> our layout -> Magic extraction -> ngspice -> widths, with a Pareto set.

One ``Sizer`` per (cell, corner) holds ONE ngspice session: it loads the models and the cell's
canonical netlist (canonical.py: the schematic's topology with every size, diffusion area and
net-to-net parasitic as a ``.param``) once, with the dynamic-cell benches of sim/dynamic.py around it
(evaluation delay, precharge time, energy per cycle; the keeper's glitch and charge-sharing margins).
Each candidate is drawn by our generators, extracted by Magic (C parasitics), checked by netgen LVS,
and applied with ``alterparam`` + ``reset``: the models are never re-read.

scipy's differential_evolution (seeded, with integrality for finger counts) moves the sizes; every
evaluated point is kept.  The Pareto set is taken over (evaluation delay, energy per cycle, area) of
the feasible points (both margins pass, every figure measured); the stated rule ``pareto.knee`` (the
smallest energy-delay-area product, each normalised by the set's minimum) picks the point that may
become the cell's committed size file.
"""
from __future__ import annotations

import json
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from . import canonical, pareto
from ..cells import library, schematic
from ..errors import EtchError
from ..tech.pcells import min_width_two_contacts
from ..tech.rules import RULES as R
from ..tech.template import H, HEIGHT, SITE
from ..tools import BUILD, PROJECT, nproc
from ..cells.ports import reference_ports
from ..sim import margins


def _cs_record(cs: dict) -> dict:
    """A point's charge-sharing record: the figure and its verdict, or the family record's not-applicable
    (status and reason, no verdict)."""
    if margins.status(cs) == margins.NOT_APPLICABLE:
        return {"figure": None, "limit": None, "applicable": False, "status": margins.NOT_APPLICABLE,
                "reason": cs["reason"]}
    return {"figure": cs.get("figure"), "limit": cs.get("limit"), "passed": margins.status(cs) == "pass",
            "applicable": True}


SIZE_TESTS = ("measure", "glitch", "charge_share")
PENALTY = 1e3


@dataclass
class Var:
    name: str
    lo: float
    hi: float
    integer: bool


def _w_max(model: str) -> float:
    dev = R.device(model)
    if dev["type"] == "n":
        if dev["implant"] == "lvtn":
            from ..cells.plan import lvt_width_max
            return lvt_width_max() / 1000
        return (H.ndiff_top - H.ndiff_min_bottom) / 1000
    if dev["implant"] == "hvtp":
        from ..cells.plan import hvtp_band
        return (hvtp_band()[1] - R.nm("hvtp.3") - H.pdiff_bottom) / 1000
    return (H.pdiff_max_top - H.pdiff_bottom) / 1000


def start_in_bounds(x: float, v: Var) -> float:
    """The size file's value as a start point inside [lo, hi] after scipy's scaling: scipy checks
    0 <= (x - (lo + hi) / 2) / (hi - lo) + 1/2 <= 1 in floating point, which a value equal to either bound can
    miss by one ulp (es_qmux_d3lin_1's w_invn = hi = 0.745 and es_qmux_dom_1's w_pre = lo = 0.7 were refused),
    so the start keeps 1e-12 of the range from both ends."""
    if v.hi <= v.lo:
        return v.lo
    f = min(max((x - v.lo) / (v.hi - v.lo), 1e-12), 1.0 - 1e-12)
    return v.lo + f * (v.hi - v.lo)


def variables(cell: str) -> list[Var]:
    """The sizes the loop moves: the size fields of the family's parameters (cells/params.py), each with the
    bounds of its metadata; a width from the two-licon minimum to what the template holds for every device
    of the schematic it sizes (rule table and template).  A size field that sizes no device of the
    schematic is refused."""
    can = canonical.build(cell)
    ci = library.info(cell)
    models: dict[str, list[str]] = {}
    for g in can.groups:
        for key in re.findall(r"\{(\w+)\}", g.params):
            models.setdefault(key, []).append(g.model)
    out: list[Var] = []
    wmin = round(min_width_two_contacts(), 3)
    for key, (kind, lo, hi) in sorted(ci.record.params.size_fields().items()):
        if key not in models:
            raise EtchError(f"{cell}: size {key} of family {ci.family} sizes no device of {ci.schematic.name}: "
                            f"use it in the schematic or drop its size metadata")
        if kind == "w":
            out.append(Var(key, wmin, min(_w_max(m) for m in models[key]), False))
        else:
            out.append(Var(key, lo, hi, kind == "nf"))
    if not out:
        raise EtchError(f"{cell}: no sizes to move (family {ci.family} has no size fields)")
    return out


def runs(islands: list[tuple[float, float]], gap: float) -> list[tuple[float, float]]:
    """The total-width intervals of a device group, merged where the next one starts no more than ``gap``
    (a fraction) above the end of the previous: the stretches the loop can move through without a jump."""
    out: list[tuple[float, float]] = []
    for lo, hi in sorted(islands):
        if out and lo <= out[-1][1] * (1 + gap) + 1e-12:
            out[-1] = (out[-1][0], max(out[-1][1], hi))
        else:
            out.append((lo, hi))
    return out


def spans(cell: str) -> list[dict]:
    """What the loop's box lets each device group's total width do: per width field w_X with its finger count
    nf_X (a loop variable, or the size file's value when the family does not size it), the interval of each
    finger count, the runs of them with gaps of at most ``SIZE_GAP_MAX`` and the longest run's ratio; the
    keeper's width and length as the free variables they are."""
    from ..sim.settings import SIZE_GAP_MAX
    vs = {v.name: v for v in variables(cell)}
    params = library.info(cell).params
    out = []
    for name, v in sorted(vs.items()):
        if not name.startswith("w_"):
            continue
        key = "nf_" + name[2:]
        if key in vs:
            nfs = list(range(int(vs[key].lo), int(vs[key].hi) + 1))
        else:
            nfs = [int(params.get(key, 1))]
        isl = [(round(n * v.lo, 4), round(n * v.hi, 4)) for n in nfs]
        rs = runs(isl, SIZE_GAP_MAX)
        best = max(rs, key=lambda r: r[1] / r[0])
        rec = {"group": name[2:], "w": (v.lo, v.hi), "nf": (nfs[0], nfs[-1]), "islands": isl, "runs": rs,
               "longest": best, "ratio": round(best[1] / best[0], 3)}
        if name == "w_keep" and "l_keep" in vs:
            rec["l"] = (vs["l_keep"].lo, vs["l_keep"].hi)
        out.append(rec)
    return out


def to_params(cell: str, vs: list[Var], x) -> dict:
    p = dict(library.info(cell).params)
    for v, xv in zip(vs, x):
        if v.integer:
            p[v.name] = int(round(float(xv)))
        elif v.name.startswith("l_"):
            p[v.name] = round(float(xv), 2)          # a gate centre must stay on the 5 nm grid
        else:
            p[v.name] = round(round(float(xv) / R.grid) * R.grid, 3)
    return p


class Sizer:
    """One cell at one corner, one ngspice session (one process)."""

    def __init__(self, cell: str, corner: str = "tt", workdir: Path | None = None, fixed: tuple = ()):
        from ..sim import dynamic, session
        from ..signoff import magic
        self.cell, self.corner = cell, corner
        self.info = library.info(cell)
        if not self.info.record.dynamic:
            raise EtchError(f"{cell} is not a dynamic cell (family {self.info.family}): size the dynamic cells")
        self.wd = Path(workdir or BUILD / "size" / f"{cell}_{corner}")
        self.wd.mkdir(parents=True, exist_ok=True)
        self.can = canonical.build(cell)
        allv = variables(cell)
        bad = sorted(set(fixed) - {v.name for v in allv})
        if bad:
            raise EtchError(f"{cell}: --fixed {' '.join(bad)}: not a size of this cell (its sizes: "
                            f"{' '.join(v.name for v in allv)})")
        self.vars = [v for v in allv if v.name not in fixed]
        spec = dynamic.spec_of(cell)
        # the stated limits of the sign-off (sim/dynamic.py) are constraints of the loop at their corner:
        # the evaluation-delay limit at ss (so the nominal keeper lies inside the keeper range) and, for
        # qmux_d3lin, the five-row precharge wave at ss
        self.delay_limit = dynamic.EVAL_LIMIT_SS_PS if corner == "ss" else None
        self.wave_limit = dynamic.WAVE_PHASE_NS * 1e3 if corner == "ss" and spec.wave else None
        # the loop's netlist is lumped (C only, see canonical.py); sign-off runs on the RC extraction.
        # calibrate() scales the limits by the ratio lumped/RC measured on the start layout.
        self.calibration: dict | None = None
        tests = SIZE_TESTS + (("wave",) if self.wave_limit else ())
        self.points: list[dict] = []
        self.cache: dict[tuple, dict] = {}
        # the first layout: its extraction gives the default values of every parameter
        base = dict(self.info.params)
        t = self._draw_extract(base)
        vals = t["vals"]
        canon = self.wd / f"{cell}.canonical.spice"
        canon.write_text(self.can.text)
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        self.suite = dynamic.Suite(canon, cell, self.can.ports, corner, self.wd / "bench", tests=tests,
                                    model_v=self.info.verilog, spec=None, node=None, load_ff=dynamic.LOAD_FF,
                                    glitch_frac=dynamic.GLITCH_FRAC, glitch_ps=dynamic.GLITCH_PS,
                                    wave_phase_ns=dynamic.WAVE_PHASE_NS, hold_us=dynamic.HOLD_US,
                                    eval_limit_ps=None)
        s = self.suite
        s.build()
        from ..sim.session import corner_header
        deck = [f"* etchsizer sizing {cell} {corner}"] + corner_header(corner) + [dynamic.SOLVER]
        deck += [f".param {k}={v:.6g}" for k, v in sorted(vals.items())]
        deck += [".param wkeep=0 lkeep=0"] + s.body + s.deck.cards + [".end"]
        (self.wd / f"{cell}_{corner}_size.spice").write_text("\n".join(deck) + "\n")
        self.ng = session.get_session(self.wd)
        if self.ng.model_loads:
            raise EtchError("this process already loaded the models: run one Sizer per process")
        s.ng = self.ng
        self.t_load = self.ng.load(deck)
        self.param_names = set(vals)

    # -- one candidate -------------------------------------------------------------------------
    def _draw_extract(self, params: dict) -> dict:
        from ..signoff import magic, netgen
        t0 = time.perf_counter()
        ly, c = library.build_cell(self.cell, params)
        from ..signoff.arrays import width
        area = width(c) * HEIGHT / 1e6
        gds = library.write_gds(ly, c, self.wd / "cand.gds")
        t1 = time.perf_counter()
        sch = schematic.render(self.cell, self.wd / "cand.sch.spice", params)
        ref = reference_ports(self.cell)
        ex = magic.extract(gds, self.cell, ref, self.wd / "extract", rc=False)
        lv = netgen.lvs(Path(ex["lvs"]), self.cell, sch, self.cell, self.wd / "lvs", reference=ref)
        if not lv["match"]:
            raise EtchError(f"{self.cell}: candidate {params} fails LVS ({lv['verdict']}): a generator bug")
        vals = canonical.parameters(self.can, params, Path(ex["pex"]))
        t2 = time.perf_counter()
        return {"vals": vals, "area": area, "draw_s": t1 - t0, "extract_s": t2 - t1}

    def evaluate(self, params: dict) -> dict:
        key = tuple(params[v.name] for v in self.vars)
        if key in self.cache:
            return self.cache[key]
        pt = {"index": len(self.points), "params": {v.name: params[v.name] for v in self.vars}}
        try:
            de = self._draw_extract(params)
        except EtchError as e:
            pt.update(feasible=False, reason=f"layout: {e}")
            self.points.append(pt)
            self.cache[key] = pt
            return pt
        t0 = time.perf_counter()
        for k, v in de["vals"].items():
            if k in self.param_names:
                self.ng.alterparam(k, v)
        self.ng.reset()
        s = self.suite
        s.res = {}
        s.res["vm"] = s.switching_point()
        stop = max(e for p, e in s.deck.ends.items())
        s.tran(stop)
        m, g, cs = s.result("measure"), s.result("glitch"), s.result("charge_share")
        wv = s.result("wave") if "wave" in s.tests else None
        sim_s = time.perf_counter() - t0
        delay = m["eval_delay"]["worst_ps"]
        pre = m["precharge"]["z_ps"]
        en = m["energy"].get("evaluating", {}).get("fj")
        pt.update({"area_um2": round(de["area"], 4), "delay_ps": delay, "precharge_ps": pre, "energy_fj": en,
                   "energy_idle_fj": m["energy"].get("idle", {}).get("fj"),
                   "glitch": {"figure": g.get("figure"), "limit": g.get("limit"), "z_move": g.get("z_move"),
                              "passed": margins.status(g) == "pass"},
                   "charge_share": _cs_record(cs),
                   "seconds": {"draw": round(de["draw_s"], 3), "extract": round(de["extract_s"], 3),
                               "simulate": round(sim_s, 3)}})
        if wv is not None:
            pt["wave"] = {"figure": wv.get("figure"), "limit": wv.get("limit"), "passed": margins.status(wv) == "pass"}
        self._judge(pt)
        self.points.append(pt)
        self.cache[key] = pt
        return pt

    def _limits(self) -> tuple[float | None, float | None]:
        """The loop's limits on the lumped netlist: sign-off's limits times the calibration ratios."""
        c = self.calibration or {}
        d = None if self.delay_limit is None else self.delay_limit * c.get("delay_ratio", 1.0)
        w = None if self.wave_limit is None else self.wave_limit * c.get("wave_ratio", 1.0)
        return d, w

    def _judge(self, pt: dict) -> None:
        if "delay_ps" not in pt:
            return
        delay, pre, en = pt["delay_ps"], pt["precharge_ps"], pt["energy_fj"]
        g, cs = pt["glitch"], pt["charge_share"]
        d_lim, w_lim = self._limits()
        reasons = []
        if None in (delay, pre, en):
            reasons.append("a figure was not measured (the cell did not switch)")
        if margins.status(g) != "pass":
            reasons.append("glitch margin fails")
        if margins.status(cs) not in ("pass", margins.NOT_APPLICABLE):   # n/a: the family record's, not a pass
            reasons.append("charge-sharing margin fails")
        if d_lim is not None and delay is not None and delay > d_lim:
            reasons.append(f"evaluation delay {delay} ps above the {self.corner} limit {d_lim:.1f} ps (lumped)")
        wv = pt.get("wave")
        if wv is not None:
            f = wv.get("figure")
            if f is None or (w_lim is not None and f > w_lim):
                reasons.append(f"five-row precharge wave {f} ps above {w_lim:.1f} ps (lumped)")
        # how far outside the limits (relative), so the optimizer is led back from an infeasible region
        viol = 0.0
        if d_lim is not None and delay is not None:
            viol += max(0.0, delay / d_lim - 1)
        if wv is not None and w_lim is not None and wv.get("figure") is not None:
            viol += max(0.0, wv["figure"] / w_lim - 1)
        pt["violation"] = round(viol, 4) if reasons else 0.0
        pt["feasible"] = not reasons
        pt.pop("reason", None)
        if reasons:
            pt["reason"] = "; ".join(reasons)

    def calibrate(self, start: dict) -> dict | None:
        """At ss: run sign-off's own measure (and wave) benches on the RC extraction of the start
        layout, in a child process, and keep the ratios lumped/RC of the evaluation delay and wave."""
        if self.delay_limit is None and self.wave_limit is None:
            return None
        from ..signoff import magic
        from ..sim import dynamic
        t0 = time.perf_counter()
        wd = self.wd / "calibrate"
        ly, c = library.build_cell(self.cell, dict(self.info.params))
        gds = library.write_gds(ly, c, wd / f"{self.cell}.gds")
        ref = reference_ports(self.cell)
        ex = magic.extract(gds, self.cell, ref, wd / "extract", rc=True)
        tests = ("measure",) + (("wave",) if self.wave_limit else ())
        r = dynamic.corner_suite(Path(ex["rc"]), self.cell, ref, self.corner,
                                 wd / "bench", tests=tests)
        cal = {"rc_delay_ps": r["measure"]["eval_delay"]["worst_ps"], "lumped_delay_ps": start.get("delay_ps")}
        if None in cal.values():
            raise EtchError(f"{self.cell}: calibration failed (the start layout did not evaluate at {self.corner})")
        cal["delay_ratio"] = round(cal["lumped_delay_ps"] / cal["rc_delay_ps"], 4)
        if self.wave_limit:
            cal["rc_wave_ps"] = r["wave"]["figure"]
            cal["lumped_wave_ps"] = (start.get("wave") or {}).get("figure")
            if None in (cal["rc_wave_ps"], cal["lumped_wave_ps"]):
                raise EtchError(f"{self.cell}: calibration failed (the start layout's wave did not finish)")
            cal["wave_ratio"] = round(cal["lumped_wave_ps"] / cal["rc_wave_ps"], 4)
        self.calibration = cal
        d, w = self._limits()
        cal["delay_limit_lumped_ps"] = None if d is None else round(d, 1)
        cal["wave_limit_lumped_ps"] = None if w is None else round(w, 1)
        cal["seconds"] = round(time.perf_counter() - t0, 1)
        cal["method"] = ("the loop simulates a lumped-C netlist; sign-off simulates the RC extraction. The start "
                         "layout is run both ways at this corner and the sign-off limits are scaled by lumped/RC; "
                         "the chosen point is then signed off on its own RC extraction (make check)")
        for p in self.points:
            self._judge(p)
        return cal

    # -- the loop --------------------------------------------------------------------------------
    def run(self, budget: int = 40, seed: int = 1, out=sys.stdout) -> dict:
        from scipy.optimize import differential_evolution
        t_start = time.perf_counter()
        start = self.evaluate(dict(self.info.params))
        cal = self.calibrate(start)
        if cal:
            print(f"  {self.cell} {self.corner}: calibration lumped/RC delay {cal['delay_ratio']}"
                  + (f", wave {cal['wave_ratio']}" if "wave_ratio" in cal else "")
                  + f": loop limits {cal['delay_limit_lumped_ps']} ps"
                  + (f", wave {cal['wave_limit_lumped_ps']} ps" if cal.get("wave_limit_lumped_ps") else ""),
                  file=out, flush=True)
        ref = start if start.get("feasible") else None
        bounds = [(v.lo, v.hi) for v in self.vars]
        integ = [v.integer for v in self.vars]

        class Budget(Exception):
            pass

        def objective(x):
            if len(self.points) >= budget:
                raise Budget()
            p = to_params(self.cell, self.vars, x)
            pt = self.evaluate(p)
            n = len(self.points)
            tag = "ok" if pt.get("feasible") else f"infeasible ({pt.get('reason')})"
            print(f"  {self.cell} {self.corner}: candidate {n}/{budget} delay {pt.get('delay_ps')} ps, "
                  f"energy {pt.get('energy_fj')} fJ, area {pt.get('area_um2')} um2, {tag}, "
                  f"elapsed {time.perf_counter() - t_start:.0f} s", file=out, flush=True)
            if not pt.get("feasible"):
                return PENALTY * (1 + pt.get("violation", 1.0))
            r = ref or pt
            return float(np.prod([pt[k] / r[k] for k in pareto.OBJECTIVES]))

        # the size file is in the first population (x0), so a feasible start is never lost
        x0 = [start_in_bounds(float(self.info.params[v.name]), v) for v in self.vars]
        try:
            differential_evolution(objective, bounds, integrality=integ, seed=seed, maxiter=1000, x0=x0,
                                   popsize=max(2, -(-budget // (4 * len(self.vars)))), polish=False,
                                   init="sobol" if len(self.vars) > 1 else "latinhypercube", tol=0)
        except Budget:
            pass
        front = pareto.front(self.points)
        chosen = pareto.knee(front) if front else None
        return {"cell": self.cell, "corner": self.corner, "seed": seed, "budget": budget,
                "variables": [v.__dict__ for v in self.vars], "start": start, "points": self.points,
                "pareto": [p["index"] for p in front], "chosen": chosen["index"] if chosen else None,
                "rule": "knee: smallest product of delay, energy and area, each normalised by the set's minimum",
                "calibration": self.calibration, "model_loads": self.ng.model_loads, "model_load_s": round(self.t_load, 3),
                "wall_s": round(time.perf_counter() - t_start, 3)}


def size_cell(cell: str, corner: str = "tt", budget: int = 40, seed: int = 1, workdir: Path | None = None,
              quiet: bool = False, fixed: tuple = ()) -> dict:
    """Run the loop in THIS process (one session); use ``size_many`` to run cells in parallel."""
    out = open(os.devnull, "w") if quiet else sys.stdout
    return Sizer(cell, corner, workdir, fixed=fixed).run(budget, seed, out=out)


def _job(args):
    cell, corner, budget, seed, k, fixed = args
    # a folder per job: two runs of the same cell (e.g. the reproducibility test) never share files
    return size_cell(cell, corner, budget, seed, workdir=BUILD / "size" / f"{cell}_{corner}_s{seed}_{k}",
                     fixed=fixed)


def size_many(cells: list[str], corner: str, budget: int, seed: int, jobs: int | None = None,
              fixed: tuple = ()) -> list[dict]:
    from ..parallel import fresh_process_pool
    jobs = min(jobs or nproc() or 1, len(cells))
    # a fresh process per cell: a Sizer loads the models once and refuses a second load in its process
    with fresh_process_pool(jobs) as ex:
        return list(ex.map(_job, [(c, corner, budget, seed, k, tuple(fixed)) for k, c in enumerate(cells)]))


def write_report(res: dict, out_dir: Path | str | None = None) -> Path:
    """<out_dir>/<cell>_<corner>.json (default build/pareto; the committed sets are published to reports/pareto by
    `make size`, which names that folder): small, the Pareto points in full, the rest
    summarised; written to a temporary file and renamed, so a failed write leaves the old file."""
    pts = {p["index"]: p for p in res["points"]}
    keep = {k: res.get(k) for k in ("cell", "corner", "seed", "budget", "variables", "rule", "chosen",
                                    "calibration", "model_loads", "wall_s")}
    keep["evaluated"] = len(res["points"])
    keep["feasible"] = sum(1 for p in res["points"] if p.get("feasible"))
    keep["start"] = res["start"]
    keep["pareto"] = [pts[i] for i in res["pareto"]]
    out = Path(out_dir or BUILD / "pareto") / f"{res['cell']}_{res['corner']}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(keep, indent=1, default=str) + "\n")
    os.replace(tmp, out)
    return out


def apply_chosen(res: dict) -> Path | None:
    """Write the chosen point's sizes into cells/<cell>/params.yaml (keeping its other keys)."""
    if res["chosen"] is None:
        return None
    ch = next(p for p in res["points"] if p["index"] == res["chosen"])
    ci = library.info(res["cell"])
    p = dict(ci.params)
    p.update(ch["params"])
    p.pop("sized", None)   # the loop's point: no longer set by hand (etchsizer/qa/unmet.py, probe hand_sized)
    f = ci.dir / "params.yaml"
    tmp = f.with_suffix(".yaml.tmp")
    tmp.write_text(yaml.safe_dump(p, sort_keys=False))
    os.replace(tmp, f)
    return f


def bench(cell: str = "es_qmux_d3lin_1", candidates: int = 10, seed: int = 1, jobs: int | None = None,
          all_budget: int = 0) -> dict:
    """`make bench-size`: per-candidate seconds (draw, extract, simulate) of one cell in one session,
    candidates per minute per core, model loads; with all_budget > 0 also the wall time of a full
    sizing of every dynamic cell at nproc.  Prints its figures; asserts nothing."""
    import statistics
    t0 = time.perf_counter()
    r = size_many([cell], "tt", candidates, seed, jobs=1)[0]
    wall = time.perf_counter() - t0
    secs = [p["seconds"] for p in r["points"] if "seconds" in p]
    med = {k: statistics.median(s[k] for s in secs) for k in ("draw", "extract", "simulate")}
    per = sum(med.values())
    print(f"{cell}: {len(r['points'])} candidates in one ngspice session, model loads {r['model_loads']} "
          f"(model load {r['model_load_s']:.1f} s)")
    print(f"seconds per candidate (median): draw {med['draw']:.3f}, extract {med['extract']:.3f}, "
          f"simulate {med['simulate']:.3f}, total {per:.3f}")
    print(f"candidates per minute per core: {60 / per:.1f}; loop wall {r['wall_s']:.1f} s, process wall {wall:.1f} s")
    out = {"cell": cell, "median": med, "per_candidate_s": per, "model_loads": r["model_loads"]}
    if all_budget:
        from ..sim import dynamic
        cells = library.names(drafts=True, dynamic=True)
        t1 = time.perf_counter()
        size_many(cells, "tt", all_budget, seed, jobs=jobs)
        w = time.perf_counter() - t1
        print(f"full sizing of {len(cells)} dynamic cells, {all_budget} candidates each, at "
              f"{jobs or nproc()} processes: {w:.0f} s wall")
        out["all_wall_s"] = w
    return out
