"""Functional and DC test benches for one cell on libngspice, and a Verilog reference.

Session policy (libngspice is a per-process singleton, see session.py):

* All benches of one cell at one corner go into ONE deck: a logic instance driven
  by PWL sources, one instance per DC tie test, one instance for the leakage test,
  each with its own supply source.  The deck is loaded once (one model load),
  then `op` gives the DC results and one `.tran` gives the logic results.
  `cell_benches()` is that entry point.
* `logic_bench`, `dc_tie_test` and `dc_leakage_test` are thin wrappers over
  `cell_benches`.  By default (isolate=True) each runs in a fresh "spawn"
  subprocess holding its own session, so a caller may call any number of them
  in one process and nothing piles up; the price is one model load (plus ~0.3 s
  of interpreter start) per call.  With isolate=False the bench runs in this
  process's session, which must not have loaded the models yet (a second model
  load is refused: it piles models up).
* Parallel cells/corners: one process each (multiprocessing), one call to
  `cell_benches` each.

Logic vectors are applied in binary counting order: vector k sets input i to
bit (n-1-i) of k, so inputs[0] is the most significant bit.  Inputs switch at
k*period with a linear ramp of `slew_ps` (0-100 %); each output is sampled 1 ps
before the end of its period.  Logic value: 1 above 0.8*vdd, 0 below 0.2*vdd,
else 'x'.

The model load dominates every bench (docs/decisions.md, "Lab notes moved out of the code"): put all
benches of a cell and corner in one `cell_benches` call, and run cells/corners in parallel processes.
"""
from __future__ import annotations

import subprocess
import time
from pathlib import Path

import numpy as np

from ..errors import EtchError, ToolError
from ..parallel import fresh_process_pool
from ..tools import which
from . import session as _session
from .session import corner_header, corner_info
from ..cells.ports import subckt_ports

POWER_HIGH = ("VPWR", "VPB")
POWER_LOW = ("VGND", "VNB")
HI_FRAC, LO_FRAC = 0.8, 0.2
TIE_TOL = 0.05
TRAN_STEP_PS = 5.0  # print step and maximum internal step (within 0.1 % of 1 ps on delays)
OPEN_R = "1e12"  # ports neither driven nor measured go to ground through this


# --- netlist helpers ---------------------------------------------------------------

def read_subckt(subckt_file: Path, cell: str) -> tuple[list[str], list[str]]:
    """Lines of `subckt_file` fit to include in a deck (no .end), and the port order of `cell`."""
    subckt_file = Path(subckt_file)
    if not subckt_file.is_file():
        raise EtchError(f"subcircuit file {subckt_file} not found: extract the cell first")
    raw = subckt_file.read_text().splitlines()
    keep = []
    for line in raw:
        s = line.strip().lower()
        if s == ".end" or s.startswith(".end ") :
            continue
        if s.startswith(".option") and "scale" in s:
            raise EtchError(f"{subckt_file} sets '{line.strip()}': write device sizes in um without "
                            ".option scale (the kit's models set scale=1u)")
        keep.append(line)
    ports = subckt_ports(subckt_file, cell, missing_ok=True)
    if ports is None:
        raise EtchError(f"no '.subckt {cell}' in {subckt_file}: check the cell name or re-extract")
    return keep, ports


def _check_ports(ports: list[str], file_ports: list[str], cell: str):
    if [p.upper() for p in ports] != [p.upper() for p in file_ports]:
        raise EtchError(f"port list {ports} differs from .subckt {cell} {file_ports}: pass the subckt's port order")


def _node(prefix: str, port: str) -> str:
    return f"{prefix}_{port}".lower()


def _instance(prefix: str, cell: str, ports: list[str], special: dict[str, str], supply: str) -> tuple[list[str], list[str]]:
    """X card for one instance; power ports to `supply`/0, ports in `special` to the given node,
    the rest to a node tied to ground through OPEN_R. Returns (cards, open-port nodes)."""
    nodes, extra = [], []
    for p in ports:
        up = p.upper()
        if p in special:
            nodes.append(special[p])
        elif up in POWER_HIGH:
            nodes.append(supply)
        elif up in POWER_LOW:
            nodes.append("0")
        else:
            n = _node(prefix, p)
            nodes.append(n)
            extra.append(f"R{prefix}_{p} {n} 0 {OPEN_R}")
    return [f"X{prefix} {' '.join(nodes)} {cell}"] + extra, extra


def _vectors(inputs: list[str]) -> list[dict[str, int]]:
    n = len(inputs)
    return [{name: (k >> (n - 1 - i)) & 1 for i, name in enumerate(inputs)} for k in range(2 ** n)]


def _pwl(values: list[int], vdd: float, period: float, slew: float) -> str:
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = k * period
            pts += [(t, values[k - 1] * vdd), (t + slew, values[k] * vdd)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def _logic_level(v: float, vdd: float):
    if v > HI_FRAC * vdd:
        return 1
    if v < LO_FRAC * vdd:
        return 0
    return "x"


# --- the one-deck bench ---------------------------------------------------------------

def cell_benches(subckt_file: Path, cell: str, ports: list[str], corner: str, workdir: Path, *,
                 inputs: list[str] | None = None, outputs: list[str] | None = None,
                 logic: bool = True, ties: list[tuple[str, int, float]] = (),
                 leakage_limit_na: float | None = None, load_ff: float = 5.0,
                 period_ns: float = 2.0, slew_ps: float = 50.0, isolate: bool = False) -> dict:
    """All benches of one cell at one corner in one deck and one model load.

    ties: (output, level 0|1, current_ua) per DC tie test.  leakage_limit_na: run the
    leakage test with that limit.  logic: run the logic bench (needs outputs).
    Returns {"logic": dict|None, "ties": [dict], "leakage": dict|None, "seconds": {...}}.
    """
    kwargs = dict(inputs=inputs, outputs=outputs, logic=logic, ties=list(ties),
                  leakage_limit_na=leakage_limit_na, load_ff=load_ff, period_ns=period_ns, slew_ps=slew_ps)
    if isolate:
        return run_isolated(cell_benches, Path(subckt_file), cell, list(ports), corner, Path(workdir), **kwargs)
    return _cell_benches(Path(subckt_file), cell, list(ports), corner, Path(workdir), **kwargs)


def _cell_benches(subckt_file, cell, ports, corner, workdir, *, inputs, outputs, logic, ties,
                  leakage_limit_na, load_ff, period_ns, slew_ps) -> dict:
    t_start = time.perf_counter()
    _, temp, vdd = corner_info(corner)
    inputs, outputs = list(inputs or []), list(outputs or [])
    body, file_ports = read_subckt(subckt_file, cell)
    _check_ports(ports, file_ports, cell)
    for p in inputs + outputs + [t[0] for t in ties]:
        if p not in ports:
            raise EtchError(f"'{p}' is not a port of {cell} {ports}: fix the input/output names")
    if logic and not outputs:
        raise EtchError(f"logic bench of {cell} needs outputs: pass outputs=[...] or logic=False")

    deck = [f"* etchsizer benches {cell} {corner}"] + corner_header(corner)
    deck += [f"* --- {subckt_file}"] + body + ["* ---"]

    period, slew = period_ns * 1e-9, slew_ps * 1e-12
    vectors = _vectors(inputs) if logic else []
    if logic:
        special = {p: _node("l", p) for p in inputs + outputs}
        deck.append("Vdd_l vdd_l 0 {vdd}")
        cards, _ = _instance("l", cell, ports, special, "vdd_l")
        deck += cards
        for name in inputs:
            deck.append(f"Vin_{name} {_node('l', name)} 0 " + _pwl([v[name] for v in vectors], vdd, period, slew))
        for name in outputs:
            deck.append(f"Cload_{name} {_node('l', name)} 0 {load_ff:g}f")
    for j, (out, level, cur_ua) in enumerate(ties):
        if level not in (0, 1):
            raise EtchError(f"tie level {level!r} for {cell}.{out}: use 0 or 1")
        pre = f"t{j}"
        deck.append(f"Vdd_{pre} vdd_{pre} 0 {{vdd}}")
        cards, _ = _instance(pre, cell, ports, {out: _node(pre, out)}, f"vdd_{pre}")
        deck += cards
        n = _node(pre, out)
        # I n+ n-: current leaves n+ through the source.  level 1: cell sources; level 0: cell sinks.
        deck.append(f"I{pre} {n} 0 {cur_ua:g}u" if level == 1 else f"I{pre} 0 {n} {cur_ua:g}u")
    leak_ports = []
    if leakage_limit_na is not None:
        special = {}
        for p in ports:
            up = p.upper()
            if up in POWER_HIGH:
                special[p] = f"k_{up.lower()}"
                if up not in leak_ports:
                    leak_ports.append(up)
            elif p in inputs:
                special[p] = "0"
        cards, _ = _instance("k", cell, ports, special, "vdd_k")
        deck += cards
        for up in leak_ports:
            deck.append(f"V{up.lower()}_k k_{up.lower()} 0 {{vdd}}")
    n_steps_stop = (len(vectors) or 1) * period
    deck += [".end"]

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{cell}_{corner}.spice").write_text("\n".join(deck) + "\n")

    ng = _session.get_session(workdir)
    if ng.model_loads:
        raise EtchError(f"this process's ngspice session already loaded the models: run the {cell} benches "
                        "with isolate=True or in a new process (one deck per process)")
    t_load = ng.load(deck)
    seconds = {"load": t_load}

    result = {"cell": cell, "corner": corner, "vdd": vdd, "temp": temp, "logic": None, "ties": [],
              "leakage": None, "deck": str(workdir / f"{cell}_{corner}.spice")}
    if ties or leakage_limit_na is not None:
        seconds["op"] = ng.run("op")
        plot = ng.cur_plot()
        for j, (out, level, cur_ua) in enumerate(ties):
            v = float(ng.vec(f"v({_node(f't{j}', out)})", plot)[0])
            limit = (1 - TIE_TOL) * vdd if level == 1 else TIE_TOL * vdd
            passed = v >= limit if level == 1 else v <= limit
            result["ties"].append({"output": out, "level": level, "current_ua": cur_ua,
                                   "v_out": v, "limit": limit, "passed": bool(passed)})
        if leakage_limit_na is not None:
            parts = {}
            for up in leak_ports:
                # branch current flows + to - through the source; supplying current makes it negative
                parts[up] = -float(ng.vec(f"v{up.lower()}_k#branch", plot)[0]) * 1e9
            i_leak = sum(parts.values())
            result["leakage"] = {"i_leak": i_leak * 1e-9, "i_leak_na": i_leak, "parts_na": parts,
                                 "limit": leakage_limit_na * 1e-9, "limit_na": leakage_limit_na,
                                 "passed": bool(abs(i_leak) <= leakage_limit_na)}
    if logic:
        stop = n_steps_stop
        seconds["tran"] = ng.run(f"tran {TRAN_STEP_PS:g}p {stop:.6g} 0 {TRAN_STEP_PS:g}p")
        plot = ng.cur_plot()
        t = ng.vec("time", plot)
        waves = {name: ng.vec(f"v({_node('l', name)})", plot) for name in inputs + outputs}
        sample_t = np.array([(k + 1) * period - 1e-12 for k in range(len(vectors))])
        analog = {name: np.interp(sample_t, t, waves[name]) for name in outputs}
        rows_a = [{o: float(analog[o][k]) for o in outputs} for k in range(len(vectors))]
        rows_l = [{o: _logic_level(rows_a[k][o], vdd) for o in outputs} for k in range(len(vectors))]
        result["logic"] = {"inputs": inputs, "outputs": outputs, "order": "binary, inputs[0] = MSB",
                           "vectors": vectors, "logic": rows_l, "analog": rows_a, "sample_t": sample_t.tolist(),
                           "period_ns": period_ns, "slew_ps": slew_ps, "load_ff": load_ff,
                           "time": t, "waves": waves}
    seconds["total"] = time.perf_counter() - t_start
    result["seconds"] = seconds
    result["model_loads"] = ng.model_loads
    return result


def run_isolated(func, *args, **kwargs):
    """Run func(*args, **kwargs) in a fresh 'spawn' subprocess (its own ngspice session) and return its result."""
    kwargs = dict(kwargs, isolate=False)
    t0 = time.perf_counter()
    with fresh_process_pool(1) as ex:
        res = ex.submit(func, *args, **kwargs).result()
    if isinstance(res, dict) and "seconds" in res:
        res["seconds"]["isolated_total"] = time.perf_counter() - t0
    return res


# --- public single benches ---------------------------------------------------------------

def logic_bench(subckt_file: Path, cell: str, ports: list[str], inputs: list[str], outputs: list[str],
                corner: str, load_ff: float = 5.0, period_ns: float = 2.0, slew_ps: float = 50.0,
                workdir: Path = None, *, isolate: bool = True) -> dict:
    """Drive all 2^n input vectors (binary order) through the cell in one .tran; sample outputs.

    Returns {vectors, logic, analog, time, waves, seconds, ...}: logic[k][out] in {0, 1, 'x'}.
    """
    if workdir is None:
        raise EtchError("logic_bench needs workdir: pass a folder under build/ or a tmp folder")
    r = cell_benches(subckt_file, cell, ports, corner, workdir, inputs=inputs, outputs=outputs,
                     load_ff=load_ff, period_ns=period_ns, slew_ps=slew_ps, isolate=isolate)
    out = dict(r["logic"])
    out.update(cell=cell, corner=corner, vdd=r["vdd"], seconds=r["seconds"], model_loads=r["model_loads"])
    return out


def dc_tie_test(subckt_file: Path, cell: str, ports: list[str], output: str, level: int, current_ua: float,
                corner: str, workdir: Path, *, isolate: bool = True) -> dict:
    """Output within 5 % of its rail while sourcing (level 1) or sinking (level 0) current_ua.

    Returns {v_out, limit, passed, seconds, ...}; other non-power ports go to ground through 1 Tohm.
    """
    r = cell_benches(subckt_file, cell, ports, corner, workdir, logic=False,
                     ties=[(output, level, current_ua)], isolate=isolate)
    out = dict(r["ties"][0])
    out.update(cell=cell, corner=corner, vdd=r["vdd"], seconds=r["seconds"])
    return out


def dc_leakage_test(subckt_file: Path, cell: str, ports: list[str], corner: str, workdir: Path,
                    limit_na: float, inputs: list[str] | None = None, *, isolate: bool = True) -> dict:
    """DC current drawn from VPWR (+VPB) with `inputs` at 0 V; others through 1 Tohm to ground.

    Returns {i_leak (A), i_leak_na, limit (A), limit_na, passed, parts_na, seconds}.
    """
    r = cell_benches(subckt_file, cell, ports, corner, workdir, inputs=inputs, logic=False,
                     leakage_limit_na=limit_na, isolate=isolate)
    out = dict(r["leakage"])
    out.update(cell=cell, corner=corner, vdd=r["vdd"], seconds=r["seconds"])
    return out


# --- Verilog reference ---------------------------------------------------------------

def verilog_eval(model_v: Path, module: str, inputs: list[str], outputs: list[str],
                 vectors: list[dict[str, int]], workdir: Path | None = None,
                 messages: list[str] | None = None) -> list[dict]:
    """Simulate the behavioural model with iverilog/vvp on `vectors`; outputs per vector (0, 1 or 'x').

    Vectors are applied in order, 1 ns apart, in one simulation: a stateful model (a dynamic cell)
    sees the sequence.  Only the listed inputs/outputs are connected (by name); other module ports
    stay open.  `messages`, if given, receives every other line the model printed (e.g. a protocol
    check's "PROTOCOL VIOLATION ...").
    """
    model_v = Path(model_v).resolve()
    if not model_v.is_file():
        raise EtchError(f"Verilog model {model_v} not found: write it or fix the path")
    iverilog, vvp = which("iverilog"), which("vvp")
    import tempfile
    tmp = Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix="etchsizer-vl-"))
    tmp.mkdir(parents=True, exist_ok=True)
    tb = ["`timescale 1ns/1ps", "module etchsizer_tb;"]
    tb += [f"  reg {i};" for i in inputs] + [f"  wire {o};" for o in outputs]
    conns = ", ".join(f".{p}({p})" for p in list(inputs) + list(outputs))
    tb += [f"  {module} dut ({conns});", "  initial begin"]
    for v in vectors:
        tb += ["    " + " ".join(f"{i} = 1'b{int(v[i])};" for i in inputs) if inputs else "    ;", "    #1;"]
        tb.append('    $display("VEC ' + " ".join("%b" for _ in outputs) + '"' +
                  "".join(f", {o}" for o in outputs) + ");")
    tb += ["    $finish;", "  end", "endmodule"]
    tbf = tmp / f"tb_{module}.v"
    tbf.write_text("\n".join(tb) + "\n")
    exe = tmp / f"tb_{module}.vvp"
    from ..cells.models import include_args
    r = subprocess.run([iverilog, "-g2012", *include_args(), "-o", str(exe), str(tbf), str(model_v)],
                       capture_output=True, text=True)
    if r.returncode:
        first = (r.stderr.strip().splitlines() or ["?"])[0]
        raise ToolError(f"iverilog failed on {model_v.name}: {first}: fix the model or the port names")
    r = subprocess.run([vvp, "-n", str(exe)], capture_output=True, text=True)
    if r.returncode:
        raise ToolError(f"vvp failed on {exe.name}: {(r.stderr.strip().splitlines() or ['?'])[0]}: check the model")
    rows = []
    for line in r.stdout.splitlines():
        if line.startswith("VEC"):
            vals = line.split()[1:]
            rows.append({o: (int(v) if v in ("0", "1") else "x") for o, v in zip(outputs, vals)})
        elif messages is not None and line.strip() and "$finish" not in line:
            messages.append(line.strip())
    if len(rows) != len(vectors):
        raise ToolError(f"vvp printed {len(rows)} result rows for {len(vectors)} vectors: check the model {model_v.name}")
    return rows


def compare(bench: dict, model_rows: list[dict], outputs: list[str] | None = None) -> list[dict]:
    """Mismatches between the SPICE logic values (bench from logic_bench) and the Verilog rows.

    An 'x' on either side is a mismatch.  Returns [{vector, output, spice, verilog, analog}].
    """
    outputs = outputs or bench["outputs"]
    if len(model_rows) != len(bench["vectors"]):
        raise EtchError(f"{len(model_rows)} model rows for {len(bench['vectors'])} vectors: evaluate the model on bench['vectors']")
    bad = []
    for k, vec in enumerate(bench["vectors"]):
        for o in outputs:
            s, m = bench["logic"][k][o], model_rows[k][o]
            if s == "x" or m == "x" or s != m:
                bad.append({"vector": dict(vec), "output": o, "spice": s, "verilog": m,
                            "analog": bench["analog"][k][o]})
    return bad
