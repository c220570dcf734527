"""Transistor-level simulation of a routed shifter block: ngspice on Magic's extraction of the merged
GDS with parasitic capacitance (every cell extracted once as a subcircuit with its own parasitics;
the routing's capacitance to substrate and between nets at the top), at tt and ss.

The sequence: cycles of period 2 x HALF_NS[corner]; pck = 0 for the first half (precharge: the inputs
take the cycle's vector 0.1 ns after pck falls), pck = 1 for the second (evaluate). The vectors: the
paper's two cases, each twice (d = 0000 and d = FFFF; amount 0, left, shift; the second cycle of each is
the steady one its energy is taken from), then RANDOM seeded random vectors, in ngspice runs of at most
CHUNK vectors, each run after a warm-up cycle of zeros and before a tail cycle (whose precharge edge
ends the last vector's precharge measurement).
Each cycle's y is sampled 50 ps before pck falls (1 above vdd/2) and compared with shifter.golden.

Measured (per vector, then the worst / the steady cycles):
* evaluation time: pck rising (50 %) to the last output rising through 50 % in that cycle;
* precharge time: pck falling (50 %) to the last output falling through 50 % (the last row has
  precharged);
* idle power: the supply power (VPWR and the pck tree's supply) averaged over the rest of the paper's 100 ns
  period after the evaluate half, in a run of its own per case (a warm-up cycle, the case twice, the second
  cycle's evaluate held to the end of the 100 ns period). A negative figure is refused (idle_power). The
  former measure, the last 0.5 ns of the 3 ns evaluate half, caught the D3L array's all-0 case before it had
  settled (a current flowing back into VPWR after pck rises) and gave a negative idle power (docs/decisions.md);
* energy per cycle from VPWR, split into the pck buffer tree (its es_buf_2 cells are given their own
  supply, vclk, found by connectivity from the pck port) and the rest (the logic);
* power at 10 MHz (the paper's table 1) = energy per cycle x 10 MHz + the idle power for the rest of
  the 100 ns period.
"""
from __future__ import annotations

import random
import re
import time
from pathlib import Path

import numpy as np

from ..errors import EtchError, ToolError
from ..sim.session import corner_info, models
from ..sim.spiceinit import run_batch
from ..sim.waves import integral, last_crossing
from ..signoff import magic as smagic
from ..signoff._run import tail
from . import shifter

HALF_NS = {"tt": 3.0, "ss": 5.0}
RANDOM = 16
SEED = 6
RAMP_PS = 50.0
TMAX_PS = 20          # maximum step; the edges are resolved by ngspice's truncation-error control
CHUNK = 4             # vectors per ngspice run (each run: a warm-up cycle, the vectors, a tail cycle)
TAIL = (0, 0, 0, 0, "tail")      # the cycle after a run's last vector, whose precharge it measures
# solver settings tried in turn when a run stops with "Timestep too small" (seen at ss, 1 of 21 cycles, in
# one long run of every vector; the same cycles pass in a short run)
SOLVERS = (("", TMAX_PS), ("method=gear", TMAX_PS), ("method=gear", 10))
F_PAPER_HZ = 10e6


def extract_pex(gds: Path, design: str, wd: Path) -> Path:
    """Magic: the block with its cells as subcircuits and parasitic C (ext2spice cthresh 0.01 fF)."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / f"{design}.pex.spice"
    out.unlink(missing_ok=True)
    script = f"""
gds read {smagic._tcl_path(gds)}
load {design} -dereference
select top cell
extract do local
extract do capacitance
extract do coupling
extract unique
extract all
ext2spice hierarchy on
ext2spice scale off
ext2spice cthresh 0.01
ext2spice rthresh 0
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o {smagic._tcl_path(out)}
quit -noprompt
"""
    return smagic.run_script(script, wd, "magic_pex", out)


def _joined(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckts(lines: list[str]) -> dict[str, list[str]]:
    """name -> port list of every .subckt in the netlist."""
    out = {}
    for ln in lines:
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            out[t[1]] = [x for x in t[2:] if "=" not in x]
    return out


def split_clock_supply(text: str, design: str, clock_port: str = shifter.CLOCK_PORT) -> tuple[str, list[str]]:
    """Give the pck buffer tree (es_buf_2 instances of the top cell whose A is pck or another tree
    buffer's Y) its own VPWR node ``vclk``. Returns the new netlist and the tree's instance names."""
    lines = _joined(text)
    ports = subckts(lines)
    if design not in ports:
        raise EtchError(f"no .subckt {design} in the extracted netlist")
    buf_ports = ports.get("es_buf_2")
    top_ports = ports[design]
    start = next(i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", design])
    end = next(i for i in range(start, len(lines)) if lines[i].split()[:1] == [".ends"])
    insts = {}
    for i in range(start + 1, end):
        t = lines[i].split()
        if t and t[0][0] in "xX" and t[-1] == "es_buf_2" and buf_ports:
            insts[i] = dict(zip(buf_ports, t[1:-1]))
    tree, frontier = [], {clock_port}
    while True:
        new = [i for i, c in insts.items() if i not in tree and c["A"] in frontier]
        if not new:
            break
        tree += new
        frontier |= {insts[i]["Y"] for i in new}
    if not tree:
        raise EtchError(f"{design}: no es_buf_2 on the {clock_port} net in the extraction (is the buffer tree there?)")
    names = []
    for i in tree:
        t = lines[i].split()
        conn = dict(insts[i], VPWR="vclk")
        lines[i] = " ".join([t[0]] + [conn[p] for p in buf_ports] + [t[-1]])
        names.append(t[0])
    lines[start] = " ".join(lines[start].split() + ["vclk"])
    del top_ports
    return "\n".join(lines) + "\n", names


def vector_list(seed: int = SEED, n_random: int = RANDOM) -> list[tuple[int, int, int, int, str]]:
    """(d, amount, right, rot, tag): warm-up, the paper's two cases twice each, then seeded random."""
    rng = random.Random(seed)
    v = [(0, 0, 0, 0, "warmup"), (0, 0, 0, 0, "zeros"), (0, 0, 0, 0, "zeros_steady"),
         (0xFFFF, 0, 0, 0, "ones"), (0xFFFF, 0, 0, 0, "ones_steady")]
    for k in range(n_random):
        v.append((rng.getrandbits(16), rng.randrange(16), rng.randrange(2), rng.randrange(2), f"random{k}"))
    return v


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def deck(pex: Path, design: str, corner: str, vecs: list, top_ports: list[str], out_file: Path,
         options: str = "", tmax_ps: float = TMAX_PS, hold_s: float = 0.0) -> tuple[str, list[str]]:
    """``hold_s``: the last cycle's evaluate half is held that much longer (the idle runs)."""
    _, temp, vdd = corner_info(corner)
    half = HALF_NS[corner] * 1e-9
    ramp = RAMP_PS * 1e-12
    period = 2 * half
    n = len(vecs)
    tstop = n * period + hold_s
    # pck: 0 in the first half of each cycle
    pck = [(0.0, 0.0)]
    for k in range(n):
        t = k * period + half
        pck += [(t, 0.0), (t + ramp, vdd), (t + half, vdd), (t + half + ramp, 0.0)]
    if hold_s:
        pck = pck[:-1]      # the last cycle keeps pck = 1 (PWL holds its last value)
    bits = {}
    for k, (d, a, r, t, _) in enumerate(vecs):
        vals = {f"d{i}": (d >> i) & 1 for i in range(16)}
        vals.update({f"amt{i}": (a >> i) & 1 for i in range(4)}, dir=r, rot=t)
        for p, b in vals.items():
            bits.setdefault(p, []).append(b)
    lines = [f"* {design} at {corner}: {n} cycles of {period * 1e9:g} ns (etchsizer/block/transient.py)",
             *models(corner), f".temp {temp:g}", f".include {Path(pex).resolve()}",
             f"vvdd vdd 0 {vdd:g}", f"vvclk vclk 0 {vdd:g}", f"vpck pck 0 {_pwl(pck)}"]
    for p, bl in bits.items():
        pts = [(0.0, vdd * bl[0])]
        for k in range(1, n):
            if bl[k] != bl[k - 1]:
                t = k * period + 0.1e-9
                pts += [(t, vdd * bl[k - 1]), (t + ramp, vdd * bl[k])]
        lines.append(f"v{p} {p} 0 {_pwl(pts)}")
    conn = []
    for p in top_ports:
        u = p.upper()
        conn.append("vdd" if u in ("VDD", "VPWR") else "0" if u in ("VSS", "VGND") else p)
    lines.append(f"xtop {' '.join(conn)} {design}")
    for i in range(16):
        lines.append(f"cy{i} y{i} 0 5f")
    saves = ["time", "v(pck)"] + [f"v(y{i})" for i in range(16)] + ["i(vvdd)", "i(vvclk)"]
    # KLU: the block's matrix (about 1,500 devices and 6,000 coupling capacitors) solves 2-3 x faster
    lines += [f".option klu {options}".rstrip(), ".control",
              # keep only these vectors (every node of the block in memory would take gigabytes)
              "save " + " ".join(x for x in saves if x != "time"),
              f"tran 2p {tstop:.6g} 0 {tmax_ps:g}p",
              f"wrdata {out_file.name} {' '.join(saves[1:])}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """wrdata writes (x, y) column pairs, one per vector."""
    a = np.loadtxt(path)
    return {n: a[:, 2 * k + 1] for k, n in enumerate(names)} | {"t": a[:, 0]}


def analyse(w: dict, vecs: list, corner: str) -> dict:
    _, _, vdd = corner_info(corner)
    half = HALF_NS[corner] * 1e-9
    period = 2 * half
    ramp = RAMP_PS * 1e-12
    t = w["t"]
    rows = []
    for k, (d, a, r, ro, tag) in enumerate(vecs):
        c0 = k * period
        t_rise = c0 + half + ramp / 2
        t_fall = c0 + period + ramp / 2
        sample = c0 + period - 50e-12
        y = 0
        for i in range(16):
            if float(np.interp(sample, t, w[f"v(y{i})"])) > vdd / 2:
                y |= 1 << i
        exp = shifter.golden(d, a, r, ro)
        ev = [last_crossing(t, w[f"v(y{i})"], vdd / 2, "rise", t_rise, sample, required=False)
              for i in range(16) if (exp >> i) & 1]
        ev = [x for x in ev if x is not None]
        pre = None
        if k + 1 < len(vecs) and exp:
            ends = [last_crossing(t, w[f"v(y{i})"], vdd / 2, "fall", t_fall - ramp / 2, t_fall + half, required=False)
                    for i in range(16) if (exp >> i) & 1]
            ends = [x for x in ends if x is not None]
            pre = (max(ends) - t_fall) * 1e12 if len(ends) == bin(exp).count("1") else None
        e = {}
        for src, key in (("i(vvdd)", "logic"), ("i(vvclk)", "clock_buffers")):
            e[key] = float(-integral(t, w[src], c0, c0 + period, ends=False) * vdd) * 1e12   # pJ
        rows.append({"tag": tag, "d": f"{d:04x}", "amount": a, "right": r, "rot": ro, "y": f"{y:04x}",
                     "expected": f"{exp:04x}", "match": y == exp,
                     "eval_ps": (max(ev) - t_rise) * 1e12 if ev and len(ev) == bin(exp).count("1") else None,
                     "precharge_ps": pre, "energy_pj": e})
    return rows


def idle_power(t, i_supply, start: float, stop: float, vdd: float, what: str) -> float:
    """The supply power (W) averaged over [start, stop] (``i_supply``: the supplies' summed ngspice current,
    negative when drawn). Refuses a negative figure: a circuit at rest draws its leakage from the supply."""
    tw = t[(t >= start) & (t <= stop)]
    if len(tw) < 2:
        raise EtchError(f"{what}: fewer than two time points in the idle window: lengthen the run")
    p = -integral(t, i_supply, start, stop, ends=False) / (tw[-1] - tw[0]) * vdd
    if p < 0:
        raise EtchError(f"{what}: idle power {p:.3g} W is negative (current flows back into the supply): "
                        "the window is not at rest or the measurement is wrong")
    return float(p)


def solve(wd: Path, name: str, write_deck) -> tuple[dict, dict]:
    """One ngspice run of the deck that ``write_deck(options, tmax_ps, out_file)`` gives (its text and its saved
    vectors). A run that stops with "Timestep too small" is repeated with the next solver setting of SOLVERS (the same
    circuit and stimulus); returns the waves and the run's info (the setting used)."""
    out = wd / f"{name}.data"
    for k, (opts, tmax) in enumerate(SOLVERS):
        out.unlink(missing_ok=True)
        d, saves = write_deck(opts, tmax, out)
        (wd / f"{name}.spice").write_text(d)
        t0 = time.perf_counter()
        r = run_batch(wd, f"{name}.spice")
        log = r.stdout + r.stderr
        (wd / f"{name}.log").write_text(log)
        if out.is_file() and "Timestep too small" not in log:
            return read_wrdata(out, [x for x in saves if x != "time"]), {
                "run": name, "solver": f"{opts} tmax={tmax}p".strip(), "tries": k + 1,
                "seconds": round(time.perf_counter() - t0, 1)}
        if "Timestep too small" not in log:
            raise ToolError(f"ngspice wrote no {out.name} ({tail(log)}): see {wd}/{name}.log")
    raise ToolError(f"ngspice: timestep too small in {name} with every solver setting ({SOLVERS}): see {wd}/{name}.log")


def _chunk(split: Path, design: str, corner: str, vecs: list, top_ports: list[str], wd: Path, name: str,
           hold_s: float = 0.0):
    """One ngspice run of ``vecs`` (a warm-up cycle first, a tail cycle last, neither reported), through
    solve(). With ``hold_s`` (an idle run: no tail cycle) the last cycle's evaluate is held that much longer
    and the run's info carries the idle power over the hold."""
    w, info = solve(wd, name, lambda opts, tmax, out: deck(split, design, corner, vecs, top_ports, out, opts, tmax,
                                                          hold_s))
    rows = [x for x in analyse(w, vecs, corner) if x["tag"] not in (vecs[0][4], TAIL[4])]
    if hold_s:
        end = len(vecs) * 2 * HALF_NS[corner] * 1e-9
        info["idle_w"] = idle_power(w["t"], w["i(vvdd)"] + w["i(vvclk)"], end, end + hold_s,
                                    corner_info(corner)[2], f"{design} {corner} {vecs[-1][4]}")
    return rows, info


def run(gds: Path, design: str, corner: str, wd: Path, pex: Path | None = None) -> dict:
    """Extract (unless ``pex`` is given), simulate, analyse. Returns the rows and the summary."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    t0 = time.perf_counter()
    pex = pex or extract_pex(gds, design, wd)
    t_ext = time.perf_counter() - t0
    text, tree = split_clock_supply(pex.read_text(), design)
    wd = wd / corner        # each corner's decks, logs and data apart (corners run in parallel)
    wd.mkdir(exist_ok=True)
    split = wd / f"{design}.pex.split.spice"
    split.write_text(text)
    top_ports = subckts(_joined(text))[design]
    vecs = vector_list()
    groups = [vecs[1:5]] + [vecs[i:i + CHUNK] for i in range(5, len(vecs), CHUNK)]
    t1 = time.perf_counter()
    rows, runs = [], []
    for n, g in enumerate(groups):
        r, info = _chunk(split, design, corner, [vecs[0]] + g + [TAIL], top_ports, wd, f"{design}_{corner}_{n}")
        rows += r
        runs.append(info)
    # idle: the rest of the paper's 100 ns period after each case's steady cycle, in runs of their own
    hold = 1 / F_PAPER_HZ - 2 * HALF_NS[corner] * 1e-9
    idle = {}
    for case in ("zeros", "ones"):
        v = next(x for x in vecs if x[4] == case)
        _, info = _chunk(split, design, corner, [vecs[0], v, (*v[:4], f"{case}_idle")], top_ports, wd,
                         f"{design}_{corner}_idle_{case}", hold_s=hold)
        idle[case] = info["idle_w"]
        runs.append(info)
    t_sim = time.perf_counter() - t1
    checked = rows
    steady = {x["tag"]: x for x in rows}
    evals = [x["eval_ps"] for x in checked if x["eval_ps"] is not None]
    pres = [x["precharge_ps"] for x in checked if x["precharge_ps"] is not None]

    def power(row, idle_w):
        e = row["energy_pj"]["logic"] + row["energy_pj"]["clock_buffers"]
        return {"logic_mw": (row["energy_pj"]["logic"] * 1e-12 * F_PAPER_HZ) * 1e3,
                "clock_buffers_mw": (row["energy_pj"]["clock_buffers"] * 1e-12 * F_PAPER_HZ) * 1e3,
                "idle_mw": idle_w * hold * F_PAPER_HZ * 1e3,
                "total_mw": (e * 1e-12 * F_PAPER_HZ + idle_w * hold * F_PAPER_HZ) * 1e3}

    return {"design": design, "corner": corner, "rows": rows, "clock_tree": tree,
            "vectors": len(checked), "mismatches": sum(not x["match"] for x in checked),
            "eval_ps_worst": max(evals) if evals else None, "precharge_ps_worst": max(pres) if pres else None,
            "energy_zeros_pj": steady["zeros_steady"]["energy_pj"], "energy_ones_pj": steady["ones_steady"]["energy_pj"],
            "power_10mhz_zeros": power(steady["zeros_steady"], idle["zeros"]),
            "power_10mhz_ones": power(steady["ones_steady"], idle["ones"]), "idle_w": idle,
            "half_period_ns": HALF_NS[corner], "seconds": {"extract": round(t_ext, 1), "simulate": round(t_sim, 1)}, "runs": runs,
            "passed": bool(checked) and all(x["match"] for x in checked)}   # no row checked is no pass
