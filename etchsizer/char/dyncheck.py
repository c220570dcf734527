"""Dynamic cells: the characterizer's evaluate arcs against the dynamic benches' own measurement.

For each dynamic cell in a characterization result (engine dicts, e.g. build/char/results_tt.json),
the evaluation-delay bench of etchsizer.sim.dynamic (``measure``: its own deck, its own protocol
sequence, one instance per case, 50 ps 0-100 % ramps, 5 fF, 50 %-50 %) runs on the SAME netlist
file (its SHA-256 must equal the one the characterizer recorded) at the same corner.  For the
bench's worst evaluating input and its vector, this reports:

* ``lib_nearest``: the Liberty table (worst over the sensitising side conditions) at the index point
  nearest 50 ps slew / 5 fF;
* ``arc_nearest``: the table of the arc with the bench's own side condition at that point;
* ``arc_at_bench``: that arc's table interpolated (bilinear, as an STA tool does) to the bench's
  conditions, 30 ps (20-80 % of a 50 ps ramp) and 5 fF;
* ``bench_ps`` and the relative difference of ``arc_at_bench`` to it.

python -m etchsizer.char.dyncheck [--corner tt] [--results FILE] [-j 3]
    -> build/reports/char_dynamic_check.{md,json}
"""
from __future__ import annotations

import argparse
import hashlib
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..errors import EtchError
from ..tools import BUILD

BENCH_RAMP_PS = 50.0          # sim.dynamic.SLEW_PS: 0-100 % ramp
BENCH_LOAD_FF = 5.0


def bench_slew_ns() -> float:
    from ..sim import dynamic
    return dynamic.SLEW_PS * 0.6 / 1000.0     # 20-80 % of a linear 0-100 % ramp


def nearest(index: list[float], x: float) -> int:
    return int(np.argmin([abs(v - x) for v in index]))


def interp2(slew_index, load_index, table, slew: float, load: float) -> float:
    """Bilinear interpolation in (slew, load) inside the table (clamped at its edges)."""
    t = np.asarray(table, float)
    si, li = np.asarray(slew_index, float), np.asarray(load_index, float)
    i = int(np.clip(np.searchsorted(si, slew) - 1, 0, len(si) - 2))
    j = int(np.clip(np.searchsorted(li, load) - 1, 0, len(li) - 2))
    u = float(np.clip((slew - si[i]) / (si[i + 1] - si[i]), 0, 1))
    v = float(np.clip((load - li[j]) / (li[j + 1] - li[j]), 0, 1))
    return float((1 - u) * (1 - v) * t[i, j] + u * (1 - v) * t[i + 1, j] + (1 - u) * v * t[i, j + 1]
                 + u * v * t[i + 1, j + 1])


def bench(result: dict, workdir: Path) -> dict:
    """The dynamic bench's measure on the characterized netlist (checked unchanged by its SHA-256)."""
    from ..sim import dynamic
    nl = Path(result["netlist"])
    sha = hashlib.sha256(nl.read_bytes()).hexdigest()
    if result.get("netlist_sha256") and sha != result["netlist_sha256"]:
        raise EtchError(f"{result['cell']}: {nl} changed since it was characterized: re-run the characterization")
    return dynamic.measure(nl, result["cell"], result["ports"], result["corner"], workdir)


def compare(result: dict, meas: dict) -> dict:
    """One row: the bench's worst evaluating input / vector against the characterizer's tables."""
    ev = meas["eval_delay"]
    pin = ev["worst_input"]
    if pin is None:
        raise EtchError(f"{result['cell']}: the bench measured no evaluation delay")
    case = max(ev["cases"][pin], key=lambda d: d["ps"] or -1)
    side = {k: v for k, v in case["vector"].items() if k != pin}
    arcs = [a for a in result["arcs"] if a["arc"]["pin"] == pin and a["arc"]["label"] == "evaluate"]
    same = [a for a in arcs if a["arc"]["side"] == side]
    screened = not same and any(side == d["side"] and d["pin"] == pin for d in result.get("screened", []))
    if not same and not screened:
        raise EtchError(f"{result['cell']}: no evaluate arc of {pin} with the bench's side condition {side}")
    # the bench's side condition screened out by the characterizer (engine.screen_sides): compare with the
    # arc it kept for that pin, the worst in its screening
    arc = same[0] if same else max(arcs, key=lambda a: float(np.max(a["delay"])))
    si, li = result["slew_index"], result["load_index"]
    i, j = nearest(si, 0.05), nearest(li, BENCH_LOAD_FF / 1000)
    lib = float(np.max([np.asarray(a["delay"])[i, j] for a in arcs]))
    at_bench = interp2(si, li, arc["delay"], bench_slew_ns(), BENCH_LOAD_FF / 1000) * 1000
    return {"cell": result["cell"], "corner": result["corner"], "pin": pin, "side": side,
            "edge": f"{arc['arc']['in_edge']}->{arc['arc']['out_edge']}",
            "point": {"slew_ns": si[i], "load_pf": li[j]},
            "lib_nearest_ps": round(lib * 1000, 1), "arc_nearest_ps": round(float(np.asarray(arc["delay"])[i, j]) * 1000, 1),
            "arc_at_bench_ps": round(at_bench, 1), "bench_ps": case["ps"],
            "rel_diff": round((at_bench - case["ps"]) / case["ps"], 4), "side_screened": screened,
            "bench_cases": ev["cases"], "netlist": result["netlist"]}


def liberty_problems(lib, spec) -> list[str]:
    """What in a Liberty file's cell (path or libparse Group of the library) disagrees with a dynamic CellSpec:
    dont_use, the protocol's function, and per output the set of timing groups: (related pin, timing_type)
    -> timing_sense and the delay/transition tables of the arcs' output edges, values positive."""
    from . import libparse
    from .model import all_states, eval_function
    g = libparse.read(Path(lib)) if isinstance(lib, (str, Path)) else lib
    cells = g.find("cell", spec.name)
    if len(cells) != 1:
        return [f"{spec.name}: {len(cells)} cell groups"]
    c = cells[0]
    bad = []
    if str(c.attr("dont_use", "")).lower() != "true":
        bad.append(f"{spec.name}: not dont_use")
    for o in spec.outputs:
        pin = c.find("pin", o)
        if len(pin) != 1:
            bad.append(f"{spec.name}: no pin {o}")
            continue
        pin = pin[0]
        fn, want = pin.attr("function"), spec.protocol["function"][o]
        if fn is None or any(eval_function(fn, s) != eval_function(want, s) for s in all_states(spec.inputs)):
            bad.append(f"{spec.name}/{o}: function {fn!r} is not the protocol's {want!r}")
        expect: dict = {}
        for a in spec.arcs:
            if a.output == o:
                e = expect.setdefault((a.pin, a.timing_type), {"sense": set(), "edges": set()})
                e["sense"].add(a.timing_sense)
                e["edges"].add(a.out_edge)
        got = {}
        for t in pin.find("timing"):
            key = (t.attr("related_pin"), t.attr("timing_type", "combinational"))
            if key in got:
                bad.append(f"{spec.name}/{o}: two timing groups {key}")
            got[key] = t
        for key in sorted(set(expect) | set(got)):
            if key not in got:
                bad.append(f"{spec.name}/{o}: missing timing group {key}")
                continue
            if key not in expect:
                bad.append(f"{spec.name}/{o}: unexpected timing group {key}")
                continue
            t, e = got[key], expect[key]
            sense = e["sense"].pop() if len(e["sense"]) == 1 else "non_unate"
            if t.attr("timing_sense") != sense:
                bad.append(f"{spec.name}/{o} {key}: timing_sense {t.attr('timing_sense')} (arcs: {sense})")
            for edge in ("rise", "fall"):
                for kind in (f"cell_{edge}", f"{edge}_transition"):
                    has = bool(t.find(kind))
                    if has != (edge in e["edges"]):
                        bad.append(f"{spec.name}/{o} {key}: {kind} {'present' if has else 'missing'}")
                    elif has:
                        try:
                            vals = np.asarray(t.table(kind)["values"], float)
                        except EtchError as err:      # a table without values (or garbled) is a problem, not a pass
                            bad.append(f"{spec.name}/{o} {key}: {err}")
                            continue
                        if not np.all(np.isfinite(vals)) or np.any(vals <= 0):
                            bad.append(f"{spec.name}/{o} {key}: {kind} has values <= 0")
    return bad


def run(results: list[dict], jobs: int = 3, workdir: Path | None = None, out=sys.stdout) -> list[dict]:
    wd = Path(workdir or BUILD / "char" / "dyncheck")
    dyn = [r for r in results if r.get("protocol")]
    if not dyn:
        raise EtchError("no dynamic cell in the results: characterize one first (python -m etchsizer char es_and2_d3l_1)")

    def one(r):
        t0 = time.perf_counter()
        row = compare(r, bench(r, wd / f"{r['cell']}_{r['corner']}"))
        row["bench_s"] = round(time.perf_counter() - t0, 1)
        if out is not None:
            print(f"{row['cell']} {row['corner']}: {row['pin']} {row['side']}: table {row['arc_at_bench_ps']} ps "
                  f"(at 30 ps / 5 fF), bench {row['bench_ps']} ps", file=out, flush=True)
        return row
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:   # each bench runs in its own spawn process
        return list(ex.map(one, dyn))


def markdown(rows: list[dict]) -> str:
    lines = ["# Dynamic cells: characterizer vs the dynamic bench (same extracted netlist)", "",
             "Evaluate arc = the bench's worst evaluating input with its vector. 'nearest' = the table point nearest "
             "50 ps / 5 fF; 'Liberty' = the merged table (worst side condition); 'arc' = the arc with the bench's "
             "side condition; 'at bench' = that arc interpolated to the bench's 30 ps (20-80 % of its 50 ps ramp) "
             "and 5 fF.", "",
             "| cell | corner | input, side | nearest point (ns, pF) | Liberty ps | arc ps | arc at bench ps | bench ps | diff |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        side = ",".join(f"{k}={v}" for k, v in sorted(r["side"].items()))
        lines.append(f"| {r['cell']} | {r['corner']} | {r['pin']} {r['edge']} [{side}] | "
                     f"{r['point']['slew_ns']:g}, {r['point']['load_pf']:g} | {r['lib_nearest_ps']} | "
                     f"{r['arc_nearest_ps']} | {r['arc_at_bench_ps']} | {r['bench_ps']} | {100 * r['rel_diff']:+.1f} % |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m etchsizer.char.dyncheck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--results", default=None, help="engine results JSON (default build/char/results_<corner>.json)")
    ap.add_argument("-j", "--jobs", type=int, default=3)
    args = ap.parse_args(argv)
    res = json.loads(Path(args.results or BUILD / "char" / f"results_{args.corner}.json").read_text())
    rows = run(res, args.jobs)
    rep = BUILD / "reports"
    rep.mkdir(parents=True, exist_ok=True)
    (rep / f"char_dynamic_check_{args.corner}.json").write_text(json.dumps(rows, indent=1, default=str))
    (rep / f"char_dynamic_check_{args.corner}.md").write_text(markdown(rows))
    print(markdown(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
