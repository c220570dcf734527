"""Independent re-simulation check of a Liberty file.

For every cell with timing tables one delay value is picked by a seeded rule (sha256 of
seed|cell|library name: the same pick on every run and machine), and re-simulated with code
that shares nothing with the characterizer's engine or table code:

* the Liberty is read back (libparse), the arc's side conditions are derived here from the
  pin's `function` (evaluated with Python's own boolean operators) and the timing_sense;
* every side condition of every pick is an instance of its own (the cell from its netlist, a DC source per
  side input, a single-edge PWL on the related pin, the load capacitor) in one deck per run of the ngspice
  *executable* (`ngspice -b`, its own load of the kit's whole `.lib` section; `jobs` runs, the instances
  spread over them by stop time), with the maximum step TRAN_MAX_STEP_PS;
* the delay comes from ngspice's own `.meas` (50 % of the input to the last 50 % crossing of
  the output), the slew convention from the Liberty header (ramp = slew / (upper - lower) %).

The worst (largest) delay over the side conditions must lie within `tol` (10 %) of the
table value.

A dynamic cell (``dont_use : true``) gets a precharge phase, derived here from the arc alone: the DC
point has every input at the output's level before the edge (all 0 before a rising output: an N-block
cell precharges, a P-block cell evaluates; all 1 before a falling one: an N-block cell evaluates, a
P-block cell pre-discharges), then the side inputs move to their values and are held PRE_HOLD_S before
the edge on the related pin (which, positive unate, already sits at its pre-edge level).
"""
from __future__ import annotations

import hashlib
import itertools
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..errors import EtchError, ToolError
from ..sim.spiceinit import run_batch
from ..tools import BUILD, spice_models
from . import libparse
from ..cells.ports import subckt_ports

TOL = 0.10
PRE_HOLD_S = 1.5e-9
PRE_RAMP_S = 50e-12
SEED = "etchsizer-resim-1"
_CACHE: dict[str, float] = {}


def _pick(seed: str, cell: str, lib: str, n: int) -> int:
    h = hashlib.sha256(f"{seed}|{cell}|{lib}".encode()).digest()
    return int.from_bytes(h[:8], "big") % n


def _py_function(expr: str) -> str:
    e = expr.replace("!", " not ").replace("&", " and ").replace("*", " and ").replace("|", " or ").replace("+", " or ")
    if "^" in e or "'" in e:
        raise EtchError(f"resim: function {expr!r} uses ^ or ': not supported by this checker")
    return e


def pick_arcs(lib: libparse.Group, seed: str = SEED) -> list[dict]:
    """One (cell, output, related pin, table, i, j) per cell that has timing tables."""
    picks = []
    for cell in sorted(lib.find("cell"), key=lambda c: c.name):
        cands = []
        for pin in sorted(cell.find("pin"), key=lambda p: p.name):
            for t in pin.find("timing"):
                kinds = [k for k in ("cell_rise", "cell_fall") if t.find(k)]
                if not kinds:
                    raise EtchError(f"resim: {lib.name}: {cell.name} pin {pin.name} has a timing group (related_pin "
                                    f"{t.attr('related_pin')}) without a cell_rise or cell_fall table: regenerate the Liberty")
                for kind in kinds:
                    t.table(kind)      # every delay table of the cell must be whole, not only the one picked
                    cands.append((pin, t, kind))
        dirs = {p.attr("direction") for p in cell.find("pin")}
        if not cands and {"input", "output"} <= dirs:
            # a cell with inputs and outputs has delay arcs; only tap, fill, tie and diode cells have none
            raise EtchError(f"resim: {lib.name}: {cell.name} has input and output pins but no timing table: "
                            "regenerate the Liberty (python -m etchsizer char)")
        if not cands:
            continue
        k = _pick(seed, cell.name, lib.name, len(cands))
        pin, t, kind = cands[k]
        tab = t.table(kind)
        ni, nj = len(tab["index_1"]), len(tab["index_2"])
        p = _pick(seed + "/point", cell.name, lib.name, ni * nj)
        i, j = divmod(p, nj)
        picks.append({"cell": cell.name, "output": pin.name, "related_pin": t.attr("related_pin"),
                      "timing_sense": t.attr("timing_sense"), "table": kind, "i": i, "j": j,
                      "slew": tab["index_1"][i], "load": tab["index_2"][j], "value": tab["values"][i][j],
                      "function": pin.attr("function"),
                      "dynamic": str(cell.attr("dont_use", "false")).strip('"').lower() == "true",
                      "inputs": sorted(p.name for p in cell.find("pin") if p.attr("direction") == "input")})
    return picks


def _conditions(pick: dict) -> list[tuple[dict, str]]:
    """(side values, input edge) that make the output do the table's edge."""
    out_edge = "rise" if pick["table"] == "cell_rise" else "fall"
    rel, others = pick["related_pin"], [p for p in pick["inputs"] if p != pick["related_pin"]]
    f = _py_function(pick["function"])
    conds = []
    for vals in itertools.product((False, True), repeat=len(others)):
        side = dict(zip(others, vals))
        lo = bool(eval(f, {"__builtins__": {}}, dict(side, **{rel: False})))
        hi = bool(eval(f, {"__builtins__": {}}, dict(side, **{rel: True})))
        if lo == hi:
            continue
        # output follows the input (positive) when hi is True
        in_edge = out_edge if hi else ("fall" if out_edge == "rise" else "rise")
        if pick["timing_sense"] == "positive_unate" and not hi or pick["timing_sense"] == "negative_unate" and hi:
            continue
        conds.append(({k: int(v) for k, v in side.items()}, in_edge))
    return conds


# the re-simulation's own .tran (print step, maximum step), independent of the characterizer's (step study:
# docs/decisions.md)
TRAN_PRINT_PS, TRAN_MAX_STEP_PS = 0.1, 2.0


def _instance(k: int, pick: dict, side: dict, in_edge: str, ports: list[str], vdd: float, ramp: float,
              t0: float) -> list[str]:
    """The deck lines of one (pick, side condition): its own input and side sources, the cell, its load, and
    the .meas lines dly<k> (50 % of the input to the last 50 % crossing of the output); nodes prefixed i<k>_."""
    level0 = 0.0 if pick["table"] == "cell_rise" else vdd    # the output's level before the edge
    v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    out_dir = "RISE" if pick["table"] == "cell_rise" else "FALL"
    n = lambda x: f"i{k}_{x}"
    conn = []
    for p in ports:
        u = p.upper()
        conn.append({"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}.get(u) or
                    (n("in") if p == pick["related_pin"] else n("out") if p == pick["output"] else n(f"s_{p}")))
    lines = [f"* {k}: {pick['cell']} {pick['related_pin']}->{pick['output']} {pick['table']} {side} input {in_edge}",
             f"vin{k} {n('in')} 0 PWL(0 {v0:g} {t0:g} {v0:g} {t0 + ramp:.6g} {v1:g})"]
    for p in ports:
        if p in side and pick.get("dynamic"):
            lines.append(f"vs{k}_{p} {n(f's_{p}')} 0 PWL(0 {level0:g} 20p {level0:g} {20e-12 + PRE_RAMP_S:.6g} "
                         f"{vdd * side[p]:g})")
        elif p in side:
            lines.append(f"vs{k}_{p} {n(f's_{p}')} 0 {vdd * side[p]:g}")
        elif p.upper() not in ("VPWR", "VPB", "VGND", "VNB") and p not in (pick["related_pin"], pick["output"]):
            lines.append(f"cs{k}_{p} {n(f's_{p}')} 0 {pick['load']:g}p")   # another output: lightly loaded
    lines += [f"x{k} {' '.join(conn)} {pick['cell']}", f"cload{k} {n('out')} 0 {pick['load']:g}p",
              f".save v({n('in')}) v({n('out')})",
              f".meas tran tin{k} WHEN v({n('in')})={vdd / 2:g} {'RISE' if in_edge == 'rise' else 'FALL'}=1",
              f".meas tran tout{k} WHEN v({n('out')})={vdd / 2:g} {out_dir}=LAST",
              f".meas tran dly{k} PARAM='tout{k}-tin{k}'"]
    return lines


def simulate_all(picks: list[dict], netlist_for, model_corner: str, temp: float, vdd: float, slew_frac: float,
                 workdir: Path, decks: int = 1) -> list[dict]:
    """Every side condition of every pick, each a separate instance (its own sources and load) in ``decks``
    ngspice executable runs (each its own model load), each to its longest instance's stop time. Returns per
    pick {"conditions": [...], "sim_ns": worst}."""
    todo = []     # (pick index, side, in_edge, netlist, ports, ramp, t0, tstop, key)
    for i, pick in enumerate(picks):
        netlist = Path(netlist_for(pick["cell"]))
        ports = subckt_ports(netlist, pick["cell"])
        conds = _conditions(pick)
        if not conds:
            raise EtchError(f"resim: no side condition of {pick['cell']} makes {pick['output']} {pick['table']}")
        ramp = pick["slew"] * 1e-9 / slew_frac
        t0 = 20e-12 + (PRE_RAMP_S + PRE_HOLD_S if pick.get("dynamic") else 0.0)
        tstop = t0 + 4 * (ramp + abs(pick["value"]) * 1e-9) + 1e-9
        for side, in_edge in conds:
            key = hashlib.sha256("\n".join([model_corner, f"{temp:g}", f"{vdd:g}", str(netlist.resolve())] +
                                           _instance(0, pick, side, in_edge, ports, vdd, ramp, t0)).encode()).hexdigest()
            todo.append((i, side, in_edge, netlist, ports, ramp, t0, tstop, key))
    # the instances not simulated yet, by stop time: each deck runs to its longest instance's stop, so instances
    # of alike stop times share a deck (in order of stop time, then pick, cut into ``decks`` runs of alike size)
    run = sorted((t for t in todo if t[-1] not in _CACHE), key=lambda t: (t[7], t[0]))
    n = max(1, min(decks, len(run)))
    groups = [g for g in (run[len(run) * k // n:len(run) * (k + 1) // n] for k in range(n)) if g]

    def one(g: int, batch: list) -> None:
        wd = Path(workdir) / f"deck{g}"
        wd.mkdir(parents=True, exist_ok=True)
        nets = list(dict.fromkeys(t[3] for t in batch))
        deck = [f"* resim: {len(batch)} instances", f".lib {spice_models()} {model_corner}", f".temp {temp:g}"]
        deck += [f".include {n.resolve()}" for n in nets] + [f"vpwr vpwr 0 {vdd:g}"]
        for k, (i, side, in_edge, _, ports, ramp, t0, _, _) in enumerate(batch):
            deck += _instance(k, picks[i], side, in_edge, ports, vdd, ramp, t0)
        tstop = max(t[7] for t in batch)
        deck += [f".tran {TRAN_PRINT_PS:g}p {tstop:.6g} 0 {TRAN_MAX_STEP_PS:g}p", ".end"]
        (wd / "deck.spice").write_text("\n".join(deck) + "\n")
        r = run_batch(wd, "deck.spice")
        both = r.stdout + r.stderr
        for k, t in enumerate(batch):
            pick = picks[t[0]]
            m = re.search(rf"^\s*dly{k}\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)
            if not m and pick.get("dynamic") and re.search(rf"^\s*tin{k}\s*=\s*[-+0-9.eE]+", both, re.M) \
                    and re.search(rf"measure\s+tout{k}\s.*out of interval", both):
                # the input moved but the output never crossed 50 %: the protocol holds the dynamic node
                # under this side condition (e.g. CI2 = 1 keeps a D3L cell from precharging), so it does
                # not sensitise the arc
                _CACHE[t[-1]] = None
            elif not m:
                raise ToolError(f"resim: ngspice gave no delay for {pick['cell']} (instance {k} of {wd}/deck.spice): "
                                f"{(r.stderr.strip().splitlines() or ['?'])[-1]}")
            else:
                _CACHE[t[-1]] = float(m.group(1)) * 1e9

    with ThreadPoolExecutor(max_workers=max(1, len(groups))) as ex:
        list(ex.map(lambda a: one(*a), enumerate(groups)))
    out = []
    for i, pick in enumerate(picks):
        delays = [{"side": t[1], "in_edge": t[2], "delay_ns": _CACHE[t[-1]]} for t in todo if t[0] == i]
        measured = [d["delay_ns"] for d in delays if d["delay_ns"] is not None]
        if not measured:
            raise ToolError(f"resim: {pick['cell']} {pick['related_pin']} -> {pick['output']} {pick['table']}: the output "
                            "never crossed 50 % under any side condition: the Liberty has an arc the circuit does not")
        out.append({"conditions": delays, "sim_ns": max(measured)})
    return out


def simulate(pick: dict, netlist: Path, model_corner: str, temp: float, vdd: float, slew_frac: float,
             workdir: Path) -> dict:
    """One pick (every side condition) in one ngspice run."""
    return simulate_all([pick], lambda c: netlist, model_corner, temp, vdd, slew_frac, workdir)[0]


def model_corner_of(lib: libparse.Group) -> str:
    m = re.search(r"_(tt|ss|ff|sf|fs)_", lib.name + "_")
    if not m:
        raise EtchError(f"resim: cannot tell the model corner from library name {lib.name}")
    return m.group(1)


def check(lib_path: Path, netlist_for=None, seed: str = SEED, tol: float = TOL, jobs: int = 4,
          workdir: Path | None = None, cells: list[str] | None = None) -> dict:
    """Re-simulate one seeded table point per cell of `lib_path` (or of `cells` only) in ``jobs`` ngspice runs
    (simulate_all); passed if all are within tol."""
    lib = libparse.read(lib_path)
    netlist_for = netlist_for or (lambda c: BUILD / "cells" / c / "extract" / f"{c}.rc.spice")
    temp = float(lib.attr("nom_temperature"))
    vdd = float(lib.attr("nom_voltage"))
    lo = float(lib.attr("slew_lower_threshold_pct_rise"))
    hi = float(lib.attr("slew_upper_threshold_pct_rise"))
    derate = float(lib.attr("slew_derate_from_library", 1.0))
    slew_frac = (hi - lo) / 100.0 / derate
    corner = model_corner_of(lib)
    picks = pick_arcs(lib, seed)
    if cells is not None:
        unknown = sorted(set(cells) - {p["cell"] for p in picks})
        if unknown:
            raise EtchError(f"no timing arc of {', '.join(unknown)} in {lib_path}: check the cell names")
        picks = [p for p in picks if p["cell"] in cells]
    wd = Path(workdir or tempfile.mkdtemp(prefix="etchsizer-resim-"))
    sims = simulate_all(picks, netlist_for, corner, temp, vdd, slew_frac, wd / lib.name, decks=jobs)
    rows = []
    for p, s in zip(picks, sims):
        rel = abs(s["sim_ns"] - p["value"]) / abs(p["value"])
        rows.append(dict(p, sim_ns=s["sim_ns"], conditions=s["conditions"], rel=rel, passed=rel <= tol))
    all_cells = sorted(c.name for c in lib.find("cell"))
    return {"library": lib.name, "rows": rows,
            # cells without a timing arc (tap, fill, tie): their leakage is in the unmet list (liberty-every-entry-type)
            "no_arcs": [c for c in all_cells if c not in {p["cell"] for p in picks}],
            "passed": bool(rows) and all(r["passed"] for r in rows)}
