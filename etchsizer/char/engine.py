"""The characterization engine: one cell at one corner in ONE ngspice session, models loaded once.

Deck (written once, loaded once):

* the kit's models for the corner, `.temp`, `.param vdd`;
* the cell's `.subckt` block (only that block, read from the netlist file where it lies);
* VPWR and VPB from their own sources (`vvpwr`, `vvpb`, both at vdd), VGND and VNB at 0;
* every input driven by `PWL(0 {lo_p} {t0} {lo_p} {t0+tr} {hi_p} {t1} {hi_p} {t1+tr} {lo_p})`:
  a side input has lo_p = hi_p = its value, the switching pin goes lo -> hi -> lo (two edges);
* every output loaded by `C {cl_o}`;
* a dynamic cell (spec.protocol set) gets a precharge phase in front of every input's PWL:
  `PWL(0 {pre_p} {tev} {pre_p} {tev+trp} {lo_p} {t0} ...)`: the DC point is the protocol's
  set-up state (rest inputs at rest, so the cell precharges; the free inputs already at their
  pre-edge levels, i.e. set up for as long as the operating point takes to settle, the worst
  case for the inner stack nodes); at tev the rest inputs move to their pre-edge levels, and the
  edge at t0 follows once the outputs have settled (calibrated like the edge gaps), and not
  before PRE_HOLD.  A static cell's deck is unchanged.

Sweeps change only `.param`s: `alterparam` + `reset` (no model reload), then `op` (leakage) or
`tran` (timing).  Conventions (the kit's hd Liberty header): a table's input transition is the
20-80 % time of a linear ramp, so the ramp lasts slew / 0.6 from rail to rail; delay is 50 % in
to 50 % out; output transition is the 20-80 % time (slew_derate 1).  All measurements are made
in Python from the ngspice vectors (sim/waves.py).

Per arc and table point: cell delay, output transition, internal energy and input pin charge.
* internal energy = vdd * (charge from VPWR and VPB over the edge's window, less the DC supply
  current of the post-edge input state x window) - 1/2 C_load vdd^2: the Liberty "split" model
  (switching power 1/2 C V^2 per output edge is added by the analysis tool), the same convention as
  the kit's tables (whose inv_1 fall_power goes negative at large loads). The window runs until the
  outputs are within ENERGY_SETTLE_TOL of their rail and the supply current has settled to that DC
  current (ENERGY_TAIL_FJ: what is left of the tail after the window is below it); a point whose
  current has not settled is re-run with a doubled gap. Doubling every window moves no energy entry
  by more than 1 % or 0.2 fJ (tests/test_char_energy.py);
* input pin capacitance = |charge into the pin over the edge's window| / vdd.
Leakage: `op` per input state, vdd x (current from VPWR + VPB).

Every arc's output must start its edge within 1 % of the opposite rail and end it within 1 % of
its own (a dynamic cell: precharged before an evaluate arc, evaluated before a precharge arc);
otherwise the point is re-run with doubled gaps, and a calibration run that fails is refused.
A group with no arc on the return edge ends at t1 (an evaluated input is not pulled back).

Time windows: the gap between the two edges (and after the second) is calibrated per arc
group from two long transients (fastest slew, smallest and largest load): settling times after
the input ramp ends, to 1 % and to ENERGY_SETTLE_TOL of the rail, each a + b * C_load; each point
then uses tr + 1.2 x (the ENERGY_SETTLE_TOL settling) + 20 ps, and a point whose outputs have not
settled within 1 % of the rail, or whose supply current has not settled (tail_settled), before the
next edge is re-run with a doubled gap.  Maximum time step: 1/40 of the longer of ramp and 1 %
settling time, within 0.25-10 ps (_tmax).

Side conditions: every sensitising side condition of an arc is simulated in the calibration
transients (fastest slew, smallest and largest load); only the worst (largest delay there) is swept
over the table (screen_sides); the screened-out ones are listed in the result ("screened").
"""
from __future__ import annotations

import hashlib
import os
import re
import time
from pathlib import Path

import numpy as np

from ..errors import EtchError, ToolError
from ..sim import session as _session
from ..sim.session import corner_header, corner_info
from ..sim import waves as M
from .model import Arc, CellSpec, all_states, when_string

SLEW_LO, SLEW_HI, DELAY_PCT = 20.0, 80.0, 50.0
RAMP_FULL = 100.0 / (SLEW_HI - SLEW_LO)   # rail-to-rail ramp time per unit of 20-80 % slew
SETTLE_TOL = 0.01                         # output within 1 % of its rail = settled
ENERGY_SETTLE_TOL = 0.0005                # the energy window: output within 0.05 % of its rail
ENERGY_TAIL_FJ = 0.2 / 2.41               # the energy of the window's last quarter, at most (fJ): see tail_settled
ENERGY_TAIL_REL = 0.01 / 2.41             # ... or at most this share of the edge's table entry
TAIL_GROWTH = 2.41                        # ln 2 / ln(4/3): a doubled window's growth of a 1/t tail, per last quarter
TAIL_TRIES = 1                            # doublings of the window for a supply current still settling
ENERGY_GAP = 3.0                          # the energy window: tr + ENERGY_GAP x its settling + 20 ps
T0 = 5e-12                                # first edge starts here (after the DC operating point)
CAL_GAP = {"tt": 20e-9, "ss": 40e-9}      # calibration gap (long enough for the slowest settling)
PRE_RAMP = 50e-12                         # dynamic cells: rail-to-rail ramp of the rest inputs' precharge-phase move
PRE_HOLD = 1.5e-9                         # dynamic cells: the pre-edge state is held at least this long (decisions.md)
POWER_HIGH = ("VPWR", "VPB")
POWER_LOW = ("VGND", "VNB")


# --- netlist ---------------------------------------------------------------------------

def subckt_block(netlist: Path, name: str) -> tuple[list[str], list[str]]:
    """The lines of `.subckt name ... .ends` (continuations joined) and its port list."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise EtchError(f"netlist {netlist} not found: extract the cell (python -m etchsizer check {name})")
    lines: list[str] = []
    for raw in netlist.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    out, ports, inside = [], None, False
    for line in lines:
        toks = line.split()
        low = [t.lower() for t in toks]
        if not inside and low[:1] == [".subckt"] and len(toks) > 1 and low[1] == name.lower():
            inside = True
            ports = [t for t in toks[2:] if "=" not in t]
        if inside:
            if low[:1] and low[0].startswith(".option") and "scale" in line.lower():
                raise EtchError(f"{netlist}: .option scale inside {name}: remove it (the kit models set scale)")
            out.append(line)
            if low[:1] == [".ends"]:
                break
    if ports is None or not out or not out[-1].lower().startswith(".ends"):
        raise EtchError(f"no complete '.subckt {name}' in {netlist}: check the cell name or re-extract")
    for line in out[1:-1]:
        toks = line.split()
        if toks and toks[0][0] in "xX":
            model = next((t for t in reversed(toks[1:]) if "=" not in t), "")
            if not model.lower().startswith("sky130_fd_pr__"):
                raise EtchError(f"{name}: instance {toks[0]} of {model}: only flat cells of sky130_fd_pr__ devices are "
                                "supported (flatten the netlist)")
    return out, ports


def has_devices(block: list[str]) -> bool:
    return any(l.split() and l.split()[0][0] in "xXmM" for l in block[1:-1])


def _node(kind: str, pin: str) -> str:
    return f"n_{kind}_{pin}".lower()


def _pname(kind: str, pin: str) -> str:
    return f"{kind}_{pin}".lower()


def build_deck(spec: CellSpec, corner: str, block: list[str], ports: list[str], devices: bool) -> list[str]:
    _, temp, vdd = corner_info(corner)
    up = [p.upper() for p in ports]
    for p in spec.inputs + spec.outputs:
        if p.upper() not in up:
            raise EtchError(f"{spec.name}: pin {p} is not a port of the netlist {ports}: re-extract the cell")
    deck = [f"* etchsizer char {spec.name} {corner}"]
    deck += corner_header(corner) if devices else [f".temp {temp:g}", f".param vdd={vdd:g}"]
    deck += block
    params = [f"tr={1e-10:.6g}", f"t0={T0:.6g}", f"t1={1e-9:.6g}"]
    params += [f"{_pname('lo', p)}=0 {_pname('hi', p)}=0" for p in spec.inputs]
    if spec.protocol is not None:
        params += [f"trp={PRE_RAMP:.6g}", f"tev={T0:.6g}"]
        params += [f"{_pname('pre', p)}=0" for p in spec.inputs]
    params += [f"{_pname('cl', o)}={spec.load_index[0] * 1e-12:.6g}" for o in spec.outputs]
    deck.append(".param " + " ".join(params))
    deck += ["vvpwr n_vpwr 0 {vdd}", "vvpb n_vpb 0 {vdd}"]
    for p in spec.inputs:
        lo, hi = "{" + _pname("lo", p) + "}", "{" + _pname("hi", p) + "}"
        head = ""
        if spec.protocol is not None:
            # precharge phase: the set-up state at the DC operating point, then (a rest pin) to the
            # pre-edge level at tev; a free pin's pre level is its pre-edge level already
            pre = "{" + _pname("pre", p) + "}"
            head = f" {{tev}} {pre} {{tev+trp}} {lo}"
            deck.append(f"vin_{p.lower()} {_node('in', p)} 0 PWL(0 {pre}{head} {{t0}} {lo} {{t0+tr}} {hi} "
                        f"{{t1}} {hi} {{t1+tr}} {lo})")
            continue
        deck.append(f"vin_{p.lower()} {_node('in', p)} 0 PWL(0 {lo} {{t0}} {lo} {{t0+tr}} {hi} {{t1}} {hi} "
                    f"{{t1+tr}} {lo})")
    nodes = []
    by_upper = {p.upper(): p for p in spec.inputs + spec.outputs}
    for p in ports:
        u = p.upper()
        if u == "VPWR":
            nodes.append("n_vpwr")
        elif u == "VPB":
            nodes.append("n_vpb")
        elif u in POWER_LOW:
            nodes.append("0")
        elif u in by_upper and by_upper[u] in spec.inputs:
            nodes.append(_node("in", by_upper[u]))
        elif u in by_upper:
            nodes.append(_node("out", by_upper[u]))
        else:
            raise EtchError(f"{spec.name}: port {p} is neither power, input nor output: name it in the Verilog model")
    deck.append(f"xdut {' '.join(nodes)} {spec.name}")
    for o in spec.outputs:
        deck.append(f"cl_{o.lower()} {_node('out', o)} 0 {{{_pname('cl', o)}}}")
    deck.append(".end")
    return deck


# --- groups -----------------------------------------------------------------------------

def arc_groups(arcs: list[Arc]) -> list[dict]:
    """Arcs sharing (pin, side) are measured in one transient: first edge rise if any arc rises; one edge
    only if no arc is measured on the return edge (never for a static cell: its arcs come in pairs)."""
    groups: dict[tuple, list[Arc]] = {}
    for a in arcs:
        groups.setdefault((a.pin, a.side), []).append(a)
    out = []
    for (pin, side), arcs_ in groups.items():
        first = "rise" if any(a.in_edge == "rise" for a in arcs_) else "fall"
        # the second (return) edge is simulated only if an arc is measured on it: a dynamic cell's input
        # that evaluated is not pulled back during evaluate (that would break its protocol)
        edges = 2 if any(a.in_edge != first for a in arcs_) else 1
        out.append({"pin": pin, "side": dict(side), "first": first, "arcs": arcs_, "edges": edges,
                    "outputs": sorted({a.output for a in arcs_})})
    return out


class _Runner:
    def __init__(self, ng, spec: CellSpec, vdd: float, temp: float):
        self.ng, self.spec, self.vdd, self.temp = ng, spec, vdd, temp
        self.sims = 0
        self.sim_seconds = 0.0
        self.retries = 0
        self.dc_current: dict[tuple, float] = {}

    def set(self, values: dict[str, float]):
        for k, v in values.items():
            self.ng.alterparam(k, f"{v:.9g}")
        self.ng.reset()

    def levels(self, state: dict[str, int], switching: str | None = None, first: str = "rise",
               pre: dict[str, int] | None = None) -> dict:
        """Input levels: side pins at `state`, the switching pin lo -> hi -> lo; with a precharge protocol
        also the pre-edge phase's start levels `pre` (default: `state`, i.e. no precharge phase)."""
        vals = {}
        for p in self.spec.inputs:
            if p == switching:
                lo, hi = (0.0, self.vdd) if first == "rise" else (self.vdd, 0.0)
            else:
                lo = hi = self.vdd * state.get(p, 0)
            vals[_pname("lo", p)] = lo
            vals[_pname("hi", p)] = hi
            if self.spec.protocol is not None:
                vals[_pname("pre", p)] = lo if pre is None else self.vdd * pre[p]
        return vals

    def op_leakage(self, state: dict) -> float:
        self.set(self.levels(state))
        t0 = time.perf_counter()
        self.ng.run("op")
        self.sim_seconds += time.perf_counter() - t0
        self.sims += 1
        plot = self.ng.cur_plot()
        i = -(float(self.ng.vec("vvpwr#branch", plot)[0]) + float(self.ng.vec("vvpb#branch", plot)[0]))
        self.ng.cmd("destroy all", check=False)
        self.dc_current[_state_key(state, self.spec.inputs)] = i
        return self.vdd * i * 1e9  # nW

    def supply_dc(self, state: dict) -> float:
        """DC supply current (A, from VPWR and VPB) with the inputs held at `state` (an `op`, cached)."""
        key = _state_key(state, self.spec.inputs)
        if key not in self.dc_current:
            self.op_leakage(state)
        return self.dc_current[key]

    def post_state(self, group: dict, on_first: bool) -> dict:
        """The input state after the group's first (or return) edge."""
        st = {p: int(v) for p, v in group["side"].items()}
        up = (group["first"] == "rise") == on_first
        st[group["pin"]] = 1 if up else 0
        return st

    def tail_settled(self, w: dict, group: dict, load_pf: float) -> bool:
        """Every edge window's supply current has settled to its post-edge DC current.

        The energy drawn above that current in the last quarter of the window's settling part (an integral, so
        the simulator's step-to-step ringing of the current cancels) must be at most ENERGY_TAIL_FJ, or
        ENERGY_TAIL_REL of the edge's table entry. A stack's inner node charging through a device in
        subthreshold draws a current falling as 1/t: the same energy in every last quarter, and a doubled window
        adds ln 2 / ln(4/3) = 2.41 times it; the two bounds are 0.2 fJ and 1 % divided by 2.41, so that such a
        tail moves its entry by at most 0.2 fJ or 1 % when the window is doubled (an exponential tail, less)."""
        t, vdd = w["time"], self.vdd
        edges = [(True, w["t0"], w["t1"])] + ([(False, w["t1"], w["tstop"])] if group.get("edges", 2) == 2 else [])
        for on_first, start, stop in edges:
            base = self.supply_dc(self.post_state(group, on_first))
            quarter = 0.25 * (stop - start - w["tr"])
            e_tail = abs(M.charge(t, w["ivdd"], stop - quarter, stop, baseline=base)) * vdd
            entry = M.charge(t, w["ivdd"], start, stop, baseline=base) * vdd - 0.5 * load_pf * 1e-12 * vdd * vdd
            if e_tail > max(ENERGY_TAIL_FJ * 1e-15, ENERGY_TAIL_REL * abs(entry)):
                self.tail_left = (e_tail * TAIL_GROWTH * 1e15, abs(entry) * 1e15)
                return False
        return True

    def tran(self, group: dict, slew: float, load_pf: float, gap: float, tmax: float,
             pre_gap: float | None = None) -> dict:
        """One transient (the group's one or two edges, after the precharge phase of a dynamic cell);
        returns the vectors needed (s, A)."""
        spec = self.spec
        tr = slew * 1e-9 * RAMP_FULL
        t0, pre, tev = T0, None, None
        if spec.protocol is not None:
            # set-up state at the DC point (rest pins at rest, free pins at their pre-edge levels); the rest
            # pins move at tev; the edge at t0
            tev = T0
            t0 = tev + PRE_RAMP + max(gap if pre_gap is None else pre_gap, PRE_HOLD)
            edge = self.levels(group["side"], group["pin"], group["first"])
            rest = spec.protocol["rest"]
            pre = {p: int(rest[p]) if p in rest else round(edge[_pname("lo", p)] / self.vdd) for p in spec.inputs}
        t1 = t0 + tr + gap
        tstop = t1 + tr + gap if group.get("edges", 2) == 2 else t1
        vals = self.levels(group["side"], group["pin"], group["first"], pre)
        vals.update(tr=tr, t0=t0, t1=t1)
        for o in spec.outputs:
            vals[_pname("cl", o)] = (load_pf if o in group["outputs"] else spec.load_index[0]) * 1e-12
        self.set(vals)
        step = min(tmax, tr / 4)
        t_start = time.perf_counter()
        self.ng.run(f"tran {step:.4g} {tstop:.6g} 0 {tmax:.4g}")
        self.sim_seconds += time.perf_counter() - t_start
        self.sims += 1
        plot = self.ng.cur_plot()
        w = {"time": self.ng.vec("time", plot),
             "ivdd": -(self.ng.vec("vvpwr#branch", plot) + self.ng.vec("vvpb#branch", plot)),
             "iin": -self.ng.vec(f"vin_{group['pin'].lower()}#branch", plot)}
        for o in group["outputs"]:
            w[o] = self.ng.vec(f"v({_node('out', o)})", plot)
        self.ng.cmd("destroy all", check=False)
        w.update(tr=tr, t0=t0, t1=t1, tstop=tstop, tev=tev)
        return w

    def windows(self, w: dict, group: dict) -> list[tuple[float, float, float]]:
        """(start, stop, ramp) of every input move: the precharge phase's, the first edge's, the return edge's."""
        out = [(w["tev"], w["t0"], PRE_RAMP)] if w.get("tev") is not None else []
        out.append((w["t0"], w["t1"], w["tr"]))
        if group.get("edges", 2) == 2:
            out.append((w["t1"], w["tstop"], w["tr"]))
        return out

    def settle_after(self, w: dict, group: dict, tol: float = SETTLE_TOL) -> float:
        """Longest time from a ramp's end to the outputs settling (within `tol` x vdd of the rail)."""
        worst = 0.0
        t = w["time"]
        for start, stop, ramp in self.windows(w, group):
            ramp_end = start + ramp
            for o in group["outputs"]:
                v = w[o]
                final = v[np.searchsorted(t, stop) - 1]
                tw, vw = M.window(t, v, start=start, stop=stop)
                bad = np.nonzero(np.abs(vw - final) > tol * self.vdd)[0]
                ts = tw[bad[-1] + 1] if len(bad) and bad[-1] + 1 < len(tw) else (tw[-1] if len(bad) else start)
                worst = max(worst, ts - ramp_end)
        return worst

    def settled(self, w: dict, group: dict) -> bool:
        """Every arc's output starts its edge at the opposite rail (for a dynamic cell: precharged before an
        evaluate arc, evaluated before a precharge arc) and ends it at its rail, within 1 % of vdd."""
        t = w["time"]
        for arc in group["arcs"]:
            on_first = arc.in_edge == group["first"]
            start, stop = (w["t0"], w["t1"]) if on_first else (w["t1"], w["tstop"])
            rail = self.vdd if arc.out_edge == "rise" else 0.0
            v_start = float(np.interp(start, t, w[arc.output]))
            v_end = float(np.interp(stop, t, w[arc.output]))
            if abs(v_end - rail) > SETTLE_TOL * self.vdd or abs(v_start - (self.vdd - rail)) > SETTLE_TOL * self.vdd:
                return False
        return True

    def measure(self, w: dict, group: dict, load_pf: float) -> dict[Arc, tuple]:
        t, vdd = w["time"], self.vdd
        out = {}
        for arc in group["arcs"]:
            on_first = arc.in_edge == group["first"]
            start, stop = (w["t0"], w["t1"]) if on_first else (w["t1"], w["tstop"])
            t_in = start + w["tr"] * DELAY_PCT / 100.0
            t_mid, trans = M.edge(t, w[arc.output], vdd, arc.out_edge, start, stop, SLEW_LO, SLEW_HI, DELAY_PCT)
            i_base = self.supply_dc(self.post_state(group, on_first))
            e_supply = vdd * M.charge(t, w["ivdd"], start, stop, baseline=i_base)
            e_int = e_supply - 0.5 * load_pf * 1e-12 * vdd * vdd
            q_in = M.charge(t, w["iin"], start, stop, baseline=float(np.interp(stop, t, w["iin"])))
            out[arc] = ((t_mid - t_in) * 1e9, trans * 1e9, e_int * 1e12, abs(q_in) / vdd * 1e12)
        return out


def _state_key(state: dict, inputs: list[str]) -> tuple:
    return tuple(int(state.get(p, 0)) for p in inputs)


def _tmax(tr: float, settle: float) -> float:
    """Maximum time step: 1/40 of the longer of the input ramp and the output's settling time. The ramp's
    corners are breakpoints of its PWL source, where ngspice cuts its step anyway; the step cap only has
    to resolve the slower of the two moves, which sets the measured edge (measured against the old rule,
    1/40 of the shorter, on es_qmux_d3lci_1 at tt: delay within 0.3 %, 2.3 x fewer seconds)."""
    return float(np.clip(max(tr, settle, 1e-12) / 40.0, 0.25e-12, 10e-12))


def screen_sides(cals: list) -> tuple[list, list[dict]]:
    """Side-condition screening: of the arc groups that measure the same arc (pin, edges, output) under
    different side conditions, only those that are the worst (the largest delay over the two calibration
    transients: fastest slew, smallest and largest load) for at least one of their arcs are swept over the
    table. Returns the kept (group, cal, delays) and the screened-out side conditions."""
    worst: dict[tuple, tuple[float, int]] = {}
    for k, (_, _, delays) in enumerate(cals):
        for arc, d in delays.items():
            key = (arc.pin, arc.in_edge, arc.output, arc.out_edge)
            if key not in worst or d > worst[key][0]:
                worst[key] = (d, k)
    keep = sorted({k for _, k in worst.values()})
    dropped = [{"pin": g["pin"], "side": g["side"], "arcs": [a.key() for a in g["arcs"]]}
               for k, (g, _, _) in enumerate(cals) if k not in keep]
    return [cals[k] for k in keep], dropped


def characterize(spec: CellSpec, corner: str, rundir: Path | None = None) -> dict:
    """Characterize `spec` at `corner` in this process's (fresh) ngspice session.

    Returns a JSON-able dict: leakage per state (nW), and per arc the 2-D tables (slew x load)
    of delay and transition (ns), internal energy (pJ) and pin capacitance (pF).
    """
    spec.check()
    t_all = time.perf_counter()
    _, temp, vdd = corner_info(corner)
    # the netlist's hash as read now (the file may be re-extracted while this session sweeps)
    netlist_sha = hashlib.sha256(Path(spec.netlist).read_bytes()).hexdigest() if Path(spec.netlist).is_file() else None
    block, ports = subckt_block(spec.netlist, spec.name)
    devices = has_devices(block)
    deck = build_deck(spec, corner, block, ports, devices)
    if rundir is None:
        import tempfile
        rundir = Path(tempfile.mkdtemp(prefix=f"etchsizer-char-{spec.name}-{corner}-"))
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / f"{spec.name}_{corner}.spice").write_text("\n".join(deck) + "\n")
    ng = _session.get_session(rundir)
    if ng.model_loads:
        raise EtchError("this process's ngspice session already loaded the models: characterize each "
                        "(cell, corner) in its own process (etchsizer.char.run)")
    t_load = ng.load(deck)
    R = _Runner(ng, spec, vdd, temp)

    states = spec.leakage_states if spec.leakage_states is not None else all_states(spec.inputs)
    leakage = [{"state": s, "when": when_string(s, spec.inputs) if spec.inputs else None,
                "nW": R.op_leakage(s)} for s in states]

    ns, nl = len(spec.slew_index), len(spec.load_index)
    arcs_out = []
    c0, c1 = spec.load_index[0], spec.load_index[-1]
    cals = []
    for group in arc_groups(spec.arcs):
        # calibrate the settling time at the fastest slew, smallest and largest load; the same two
        # transients give each arc's delay there (the side-condition screening below)
        cal, delays = [], {}
        for c in (c0, c1):
            w = R.tran(group, spec.slew_index[0], c, CAL_GAP.get(corner, 40e-9), 10e-12)
            if not R.settled(w, group):
                raise ToolError(f"{spec.name} {corner}: arc group {group['pin']} {group['side']} does not start from its "
                                f"pre-edge level or does not settle within {CAL_GAP.get(corner, 40e-9) * 1e9:g} ns at "
                                f"{c} pF: check the arcs' side condition (and a dynamic cell's precharge)")
            cal.append((R.settle_after(w, group), R.settle_after(w, group, ENERGY_SETTLE_TOL)))
            for arc, vals in R.measure(w, group, c).items():
                delays[arc] = max(delays.get(arc, 0.0), vals[0])
        cals.append((group, cal, delays))
    kept, screened = screen_sides(cals)
    unconverged: list[dict] = []
    for group, cal, _ in kept:
        # settling (1 %: time step, precharge hold) and the energy window's settling (ENERGY_SETTLE_TOL),
        # each a + b * C_load from the two calibration loads
        b = max(cal[1][0] - cal[0][0], 0.0) / (c1 - c0)
        a = max(cal[0][0], 0.0)
        be = max(cal[1][1] - cal[0][1], 0.0) / (c1 - c0)
        ae = max(cal[0][1], 0.0)
        tables = {arc: [np.zeros((ns, nl)) for _ in range(4)] for arc in group["arcs"]}
        for i, s in enumerate(spec.slew_index):
            tr = s * 1e-9 * RAMP_FULL
            for j, c in enumerate(spec.load_index):
                settle = a + b * (c - c0)
                settle_e = max(ae + be * (c - c0), settle)
                gap = tr + ENERGY_GAP * settle_e + 20e-12
                pre_gap = 1.5 * settle + 20e-12     # after the precharge phase's last move (dynamic cells)
                tail_tries = 0
                for attempt in range(6):
                    w = R.tran(group, s, c, gap, _tmax(tr, settle), pre_gap)
                    if R.settled(w, group):
                        if R.tail_settled(w, group, c):
                            break
                        if tail_tries == TAIL_TRIES:
                            # a current still falling as 1/t after a doubled window: kept, and reported (unconverged)
                            growth, entry = R.tail_left
                            unconverged.append({"pin": group["pin"], "side": group["side"], "slew": s, "load": c,
                                                "growth_fj": round(growth, 3), "entry_fj": round(entry, 3)})
                            break
                        tail_tries += 1
                    R.retries += 1
                    gap *= 2
                    pre_gap *= 2
                else:
                    raise ToolError(f"{spec.name} {corner}: outputs or supply current of {group['pin']} {group['side']} "
                                    f"not settled at slew {s} ns, load {c} pF after 6 tries: check the cell's netlist")
                for arc, vals in R.measure(w, group, c).items():
                    for k in range(4):
                        tables[arc][k][i, j] = vals[k]
        for arc, (d, tt, e, pc) in tables.items():
            arcs_out.append({"arc": arc.to_json(), "key": arc.key(), "delay": d.tolist(), "transition": tt.tolist(),
                             "energy": e.tolist(), "pin_cap": pc.tolist()})
    return {"cell": spec.name, "corner": corner, "vdd": vdd, "temp": temp, "inputs": spec.inputs,
            "outputs": spec.outputs, "functions": spec.functions, "area": spec.area, "pg_pins": spec.pg_pins,
            "attributes": spec.attributes, "slew_index": list(spec.slew_index), "load_index": list(spec.load_index),
            "leakage": leakage, "arcs": arcs_out, "netlist": str(spec.netlist), "source": spec.source,
            "ports": ports, "devices": devices, "protocol": spec.protocol,
            "netlist_sha256": netlist_sha, "screened": screened, "unconverged": unconverged,
            "stats": {"sims": R.sims, "retries": R.retries, "model_loads": ng.model_loads,
                      "load_s": t_load, "sim_s": R.sim_seconds, "total_s": time.perf_counter() - t_all}}
