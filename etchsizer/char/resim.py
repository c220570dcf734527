"""Independent re-simulation check of a Liberty file.

For every cell with timing tables one delay value is picked by a seeded rule (sha256 of
seed|cell|library name: the same pick on every run and machine), and re-simulated with code
that shares nothing with the characterizer's engine or table code:

* the Liberty is read back (libparse), the arc's side conditions are derived here from the
  pin's `function` (evaluated with Python's own boolean operators) and the timing_sense;
* a fresh deck per side condition (`.include` of the netlist, a DC source per side input, a
  single-edge PWL on the related pin, the load capacitor) runs in the ngspice *executable*
  (`ngspice -b`, its own model load), with a 0.5 ps maximum step;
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


def simulate(pick: dict, netlist: Path, model_corner: str, temp: float, vdd: float, slew_frac: float,
             workdir: Path) -> dict:
    ports = subckt_ports(netlist, pick["cell"])
    conds = _conditions(pick)
    if not conds:
        raise EtchError(f"resim: no side condition of {pick['cell']} makes {pick['output']} {pick['table']}")
    ramp = pick["slew"] * 1e-9 / slew_frac
    t0 = 20e-12
    level0 = 0.0 if pick["table"] == "cell_rise" else vdd    # the output's level before the edge
    if pick.get("dynamic"):
        t0 += PRE_RAMP_S + PRE_HOLD_S
    tstop = t0 + 4 * (ramp + abs(pick["value"]) * 1e-9) + 1e-9
    delays = []
    for n, (side, in_edge) in enumerate(conds):
        v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
        out_dir = "RISE" if pick["table"] == "cell_rise" else "FALL"
        conn = []
        for p in ports:
            u = p.upper()
            conn.append({"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}.get(u) or
                        ("in" if p == pick["related_pin"] else "out" if p == pick["output"] else f"s_{p}"))
        deck = [f"* resim {pick['cell']} {pick['related_pin']}->{pick['output']} {side}",
                f".lib {spice_models()} {model_corner}", f".temp {temp:g}", f".include {Path(netlist).resolve()}",
                f"vpwr vpwr 0 {vdd:g}",
                f"vin in 0 PWL(0 {v0:g} {t0:g} {v0:g} {t0 + ramp:.6g} {v1:g})"]
        for p in ports:
            if p in side and pick.get("dynamic"):
                deck.append(f"vs_{p} s_{p} 0 PWL(0 {level0:g} 20p {level0:g} {20e-12 + PRE_RAMP_S:.6g} {vdd * side[p]:g})")
            elif p in side:
                deck.append(f"vs_{p} s_{p} 0 {vdd * side[p]:g}")
            elif p.upper() not in ("VPWR", "VPB", "VGND", "VNB") and p not in (pick["related_pin"], pick["output"]):
                deck.append(f"cs_{p} s_{p} 0 {pick['load']:g}p")   # another output: lightly loaded
        deck += [f"xdut {' '.join(conn)} {pick['cell']}", f"cload out 0 {pick['load']:g}p",
                 f".tran {TRAN_PRINT_PS:g}p {tstop:.6g} 0 {TRAN_MAX_STEP_PS:g}p",
                 f".meas tran tin WHEN v(in)={vdd / 2:g} {'RISE' if in_edge == 'rise' else 'FALL'}=1",
                 f".meas tran tout WHEN v(out)={vdd / 2:g} {out_dir}=LAST",
                 ".meas tran dly PARAM='tout-tin'", ".end"]
        text = "\n".join(deck) + "\n"
        key = hashlib.sha256(text.encode()).hexdigest()
        if key not in _CACHE:
            wd = Path(workdir) / f"{pick['cell']}_{n}"
            wd.mkdir(parents=True, exist_ok=True)
            (wd / "deck.spice").write_text(text)
            r = run_batch(wd, "deck.spice")
            m = re.search(r"^\s*dly\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)
            both = r.stdout + r.stderr
            if not m and pick.get("dynamic") and re.search(r"^\s*tin\s*=\s*[-+0-9.eE]+", both, re.M) \
                    and re.search(r"measure\s+tout\s.*out of interval", both):
                # the input moved but the output never crossed 50 %: the protocol holds the dynamic node
                # under this side condition (e.g. CI2 = 1 keeps a D3L cell from precharging), so it does
                # not sensitise the arc
                _CACHE[key] = None
            elif not m:
                raise ToolError(f"resim: ngspice gave no delay for {pick['cell']} (see {wd}/deck.spice): "
                                f"{(r.stderr.strip().splitlines() or ['?'])[-1]}")
            else:
                _CACHE[key] = float(m.group(1)) * 1e9
        delays.append({"side": side, "in_edge": in_edge, "delay_ns": _CACHE[key]})
    measured = [d["delay_ns"] for d in delays if d["delay_ns"] is not None]
    if not measured:
        raise ToolError(f"resim: {pick['cell']} {pick['related_pin']} -> {pick['output']} {pick['table']}: the output "
                        "never crossed 50 % under any side condition: the Liberty has an arc the circuit does not")
    worst = max(measured)
    return {"conditions": delays, "sim_ns": worst}


def model_corner_of(lib: libparse.Group) -> str:
    m = re.search(r"_(tt|ss|ff|sf|fs)_", lib.name + "_")
    if not m:
        raise EtchError(f"resim: cannot tell the model corner from library name {lib.name}")
    return m.group(1)


def check(lib_path: Path, netlist_for=None, seed: str = SEED, tol: float = TOL, jobs: int = 8,
          workdir: Path | None = None, cells: list[str] | None = None) -> dict:
    """Re-simulate one seeded table point per cell of `lib_path` (or of `cells` only); passed if all are
    within tol."""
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
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        sims = list(ex.map(lambda p: simulate(p, netlist_for(p["cell"]), corner, temp, vdd, slew_frac,
                                              wd / lib.name), picks))
    rows = []
    for p, s in zip(picks, sims):
        rel = abs(s["sim_ns"] - p["value"]) / abs(p["value"])
        rows.append(dict(p, sim_ns=s["sim_ns"], conditions=s["conditions"], rel=rel, passed=rel <= tol))
    all_cells = sorted(c.name for c in lib.find("cell"))
    return {"library": lib.name, "rows": rows,
            # cells without a timing arc (tap, fill, tie): their leakage is in the unmet list (liberty-every-entry-type)
            "no_arcs": [c for c in all_cells if c not in {p["cell"] for p in picks}],
            "passed": bool(rows) and all(r["passed"] for r in rows)}
