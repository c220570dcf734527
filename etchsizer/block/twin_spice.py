"""Transistor-level energy per operation of a routed static twin (block/twin.py): Magic's extraction of the
merged GDS with parasitic C (transient.extract_pex, as for the arrays) in ngspice with the kit's models.

The vectors are the arrays' (transient.vector_list: the paper's two cases twice each, then the seeded random
ones), each held for one period of the arrays' cycle at that corner (2 x transient.HALF_NS): the inputs change
at the start of the period (RAMP_PS ramps) and y is sampled 50 ps before its end and compared with
shifter.golden. Runs of at most transient.CHUNK vectors; each run starts with one period of the vector
before its first (the DC operating point there), so every vector's transition is the one of the whole
sequence. Per vector: the energy drawn from VPWR over its period (the supply current integrated, x vdd) and
the settling time (the inputs' 50 % point to the last output crossing vdd/2). Energy per operation: the mean
over the seeded random vectors.
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from ..errors import EtchError
from ..sim.session import corner_info, models
from ..sim.waves import crossings, integral, window
from . import shifter, transient
from .shifter import STATIC_DESIGN as DESIGN

N = shifter.N


def _node(port: str) -> str:
    """A top-level node name for a bus port (d[3] -> d_3)."""
    return port.replace("[", "_").replace("]", "")


def _bits(v) -> dict[str, int]:
    d, a, r, t = v[:4]
    out = {f"d_{i}": (d >> i) & 1 for i in range(N)}
    out.update({f"amt_{i}": (a >> i) & 1 for i in range(4)}, dir=r, rot=t)
    return out


def deck(pex: Path, corner: str, vecs: list, top_ports: list[str], out_file: Path, options: str = "",
         tmax_ps: float = transient.TMAX_PS) -> tuple[str, list[str]]:
    _, temp, vdd = corner_info(corner)
    period = 2 * transient.HALF_NS[corner] * 1e-9
    ramp = transient.RAMP_PS * 1e-12
    bits = [_bits(v) for v in vecs]
    lines = [f"* {DESIGN} at {corner}: {len(vecs)} periods of {period * 1e9:g} ns (etchsizer/block/twin_spice.py)",
             *models(corner), f".temp {temp:g}", f".include {Path(pex).resolve()}", f"vvdd vdd 0 {vdd:g}"]
    for p in bits[0]:
        pts = [(0.0, vdd * bits[0][p])]
        for k in range(1, len(vecs)):
            if bits[k][p] != bits[k - 1][p]:
                pts += [(k * period, vdd * bits[k - 1][p]), (k * period + ramp, vdd * bits[k][p])]
        lines.append(f"v{p} {p} 0 {transient._pwl(pts)}")
    conn = []
    for p in top_ports:
        u = p.upper()
        conn.append("vdd" if u in ("VDD", "VPWR") else "0" if u in ("VSS", "VGND") else _node(p))
    missing = sorted((set(bits[0]) | {f"y_{i}" for i in range(N)}) - set(conn))
    if missing:
        raise EtchError(f"the extracted {DESIGN} has no port for {', '.join(missing)}")
    lines.append(f"xtop {' '.join(conn)} {DESIGN}")
    lines += [f"cy{i} y_{i} 0 5f" for i in range(N)]
    saves = [f"v(y_{i})" for i in range(N)] + ["i(vvdd)"]
    lines += [f".option klu {options}".rstrip(), ".control", "save " + " ".join(saves),
              f"tran 2p {len(vecs) * period:.6g} 0 {tmax_ps:g}p", f"wrdata {out_file.name} {' '.join(saves)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def analyse(w: dict, vecs: list, corner: str) -> list[dict]:
    """One row per vector after the run's first (the hold period)."""
    _, _, vdd = corner_info(corner)
    period = 2 * transient.HALF_NS[corner] * 1e-9
    ramp = transient.RAMP_PS * 1e-12
    t = w["t"]
    rows = []
    for k in range(1, len(vecs)):
        d, a, r, ro, tag = vecs[k]
        c0, c1 = k * period, (k + 1) * period
        sample = c1 - 50e-12
        y = sum(1 << i for i in range(N) if float(np.interp(sample, t, w[f"v(y_{i})"])) > vdd / 2)
        exp = shifter.golden(d, a, r, ro)
        last = None
        for i in range(N):
            tw, vw = window(t, w[f"v(y_{i})"], start=c0, stop=sample)
            for direction in ("rise", "fall"):
                c = crossings(tw, vw, vdd / 2, direction) if len(tw) > 1 else []
                if len(c):
                    last = max(last or 0.0, float(c[-1]))
        energy = float(-integral(t, w["i(vvdd)"], c0, c1, ends=False) * vdd) * 1e12
        rows.append({"tag": tag, "d": f"{d:04x}", "amount": a, "right": r, "rot": ro, "y": f"{y:04x}",
                     "expected": f"{exp:04x}", "match": y == exp, "energy_pj": energy,
                     "settle_ps": None if last is None else (last - c0 - ramp / 2) * 1e12})
    return rows


def _chunk(pex: Path, corner: str, vecs: list, top_ports: list[str], wd: Path, name: str):
    """One ngspice run (transient.solve: the arrays' solver retries)."""
    w, info = transient.solve(wd, name, lambda opts, tmax, out: deck(pex, corner, vecs, top_ports, out, opts, tmax))
    return analyse(w, vecs, corner), info


def run(gds: Path, corner: str, wd: Path, pex: Path | None = None) -> dict:
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    t0 = time.perf_counter()
    pex = pex or transient.extract_pex(gds, DESIGN, wd)
    t_ext = time.perf_counter() - t0
    top_ports = transient.subckts(transient._joined(pex.read_text()))[DESIGN]
    cw = wd / corner
    cw.mkdir(exist_ok=True)
    vecs = transient.vector_list()
    t1 = time.perf_counter()
    rows, runs = [], []
    for n, s in enumerate(range(1, len(vecs), transient.CHUNK)):
        r, info = _chunk(pex, corner, vecs[s - 1:s + transient.CHUNK], top_ports, cw, f"{DESIGN}_{corner}_{n}")
        rows += r
        runs.append(info)
    by_tag = {x["tag"]: x for x in rows}
    rand = [x["energy_pj"] for x in rows if x["tag"].startswith("random")]
    settles = [x["settle_ps"] for x in rows if x["settle_ps"] is not None]
    if not rand:
        raise EtchError(f"{DESIGN} {corner}: no random vector was simulated")
    return {"design": DESIGN, "corner": corner, "rows": rows, "runs": runs, "vectors": len(rows),
            "mismatches": sum(not x["match"] for x in rows), "period_ns": 2 * transient.HALF_NS[corner],
            "energy_op_pj": float(np.mean(rand)), "energy_zeros_pj": by_tag["zeros_steady"]["energy_pj"],
            "energy_ones_pj": by_tag["ones_steady"]["energy_pj"], "settle_ps_worst": max(settles) if settles else None,
            "seconds": {"extract": round(t_ext, 1), "simulate": round(time.perf_counter() - t1, 1)},
            "passed": bool(rows) and all(x["match"] for x in rows)}
