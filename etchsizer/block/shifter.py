"""The 16-bit shift/rotate array of the paper (Data-Driven Dynamic Logic, the shifter section, Figures 11-15), in two
forms from one generator: ``shifter_d3l`` (es_qmux_d3lci_1, the paper's form 2) and ``shifter_dom``
(es_qmux_dom_1 with the clock, the paper's figure 13).

Ports: data ``d0..d15``, amount ``amt0..amt3`` (0-15), ``dir`` (0 = left, 1 = right), ``rot``
(0 = shift with zero fill, 1 = rotate), the precharge/evaluate clock ``pck`` (0 = precharge, 1 =
evaluate) and the result ``y0..y15``.

The array: five rows of 16 qmux cells, F = CI1&IN1 | CI2&IN2. Every row's IN1 is the bit in place and
IN2 a moved bit, so a row either passes its input or rotates it left:

* row 0 (the right-shift row): IN1 = d[i], IN2 = d[(i-1) mod 16], i.e. a left rotate by 1, used for right
  operations only; it also applies the zero fill, cell by cell;
* rows 1-4: IN1 = row[r-1][i], IN2 = row[r-1][(i - 2^(r-1)) mod 16], a left rotate by 1, 2, 4, 8.

A right rotate by k is a left rotate by 16 - k = 1 + (15 - k) = 1 + (~k & 15): row 0 rotates by 1 and
rows 1-4 take the bits of ~k. A left rotate by k skips row 0 and rows 1-4 take the bits of k. So rows 1-4
select with b_r = amt[r-1] XOR dir (CI2 = b_r, CI1 = !b_r; one control pair per row).

Zero fill is applied at the source, in row 0, where every bit is still at its input position j:
a left shift by k keeps d[j] when j + k <= 15, a right shift keeps d[j] when j >= k. With t_c = (k <= c):

* CI1 of row 0 cell i (passes d[i], left only):       !dir & (rot | t_(15-i))
* CI2 of row 0 cell i (passes d[(i-1) mod 16], right): dir & (rot | t_((i-1) mod 16))

t_15 = 1, so cell 0 needs no threshold (d0 always fits a left shift; d15 -> cell 0 always fits a right
one). The 15 terms K_c = rot | t_c are shared by the left and right halves.

Every CI goes through the static-to-dynamic interface es_ctlif (Z = A & pck), so every CI is 0 while pck
is 0: the D3L cells precharge (their precharge pfets are gated by CI1 and CI2) and the rows' outputs
fall to 0, which is what the next row's IN inputs need. Row 0's interfaces drive one qmux pin
(es_ctlif_1); rows 1-4's drive a row of 16 (es_ctlif_2, sized for that load). The domino form has the
same control and also pck on every qmux's CK (the foot). The control unit is static logic of our own
cells; every net with more than MAX_FANOUT loads is split over es_buf_2 buffers.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..cells import library
from ..errors import EtchError
from . import allcells

N = 16
ROWS = 5
FORMS = {"shifter_d3l": "es_qmux_d3lci_1", "shifter_dom": "es_qmux_dom_1"}
STATIC_DESIGN = "shifter_static"   # the static twin of the arrays (twin.py, twin_spice.py; issue 39)
CLOCK_PORT = "pck"
CLOCK_PERIOD_NS = 10.0
MAX_FANOUT = 8
UTILIZATION = 0.27      # core utilization of both forms (docs/decisions.md, issue 15: 0.30 stalled the D3L route)
PLACE_DENSITY = "0.40"
# lowest signal routing layer per form: the faster route of each (route times: docs/decisions.md)
MIN_ROUTING_LAYER = {"shifter_d3l": "met2", "shifter_dom": "met1"}
CTLIF_ROW0, CTLIF_ROW = "es_ctlif_1", "es_ctlif_2"


def golden(d: int, amount: int, right: int, rot: int) -> int:
    """The shifter's function: a 16-bit word shifted (zero fill) or rotated left or right by 0-15."""
    d &= 0xFFFF
    if not 0 <= amount < N:
        raise EtchError(f"shift amount {amount} is outside 0-15")
    if rot:
        k = (N - amount) % N if right else amount
        return ((d << k) | (d >> (N - k))) & 0xFFFF if k else d
    return (d >> amount) if right else (d << amount) & 0xFFFF


@dataclass
class Inst:
    cell: str
    name: str
    pins: dict  # pin -> net


@dataclass
class Builder:
    """A structural netlist of library cells, with constant folding for the control logic."""
    insts: list = field(default_factory=list)
    count: dict = field(default_factory=dict)
    memo: dict = field(default_factory=dict)

    def gate(self, cell: str, prefix: str, out_pin: str, out_net: str | None = None, **ins) -> str:
        i = self.count.get(prefix, 0)
        self.count[prefix] = i + 1
        net = out_net or f"{prefix}_{i}"
        self.insts.append(Inst(cell, f"u_{prefix}_{i}", {**ins, out_pin: net}))
        return net

    # constants are the Python ints 0 and 1; nets are strings
    def inv(self, a):
        if a in (0, 1):
            return 1 - a
        key = ("inv", a)
        if key not in self.memo:
            self.memo[key] = self.gate("es_inv_1", "n", "Y", A=a)
        return self.memo[key]

    def and2(self, a, b):
        if 0 in (a, b):
            return 0
        if a == 1:
            return b
        if b == 1:
            return a
        key = ("and", *sorted((a, b)))
        if key not in self.memo:
            self.memo[key] = self.gate("es_and2_1", "a", "Y", A=a, B=b)
        return self.memo[key]

    def or2(self, a, b):
        if 1 in (a, b):
            return 1
        if a == 0:
            return b
        if b == 0:
            return a
        key = ("or", *sorted((a, b)))
        if key not in self.memo:
            self.memo[key] = self.gate("es_or2_1", "o", "Y", A=a, B=b)
        return self.memo[key]

    def mux2(self, s, a0, a1):
        key = ("mux", s, a0, a1)
        if key not in self.memo:
            self.memo[key] = self.gate("es_mux2_1", "m", "Y", A0=a0, A1=a1, S=s)
        return self.memo[key]

    def le_const(self, bits: list, c: int):
        """(k <= c) for the unsigned number k of ``bits`` (LSB first) and a constant c >= 0."""
        if c >= (1 << len(bits)) - 1:
            return 1
        top, rest = bits[-1], bits[:-1]
        low = c & ((1 << len(rest)) - 1)
        sub = self.le_const(rest, low) if rest else 1
        if (c >> len(rest)) & 1:      # c's top bit is 1: k <= c when k's top bit is 0 or the rest is <= c
            return self.or2(self.inv(top), sub)
        return self.and2(self.inv(top), sub)

    def buffer_fanout(self, protect: set[str]) -> int:
        """Split every net with more than MAX_FANOUT input loads over es_buf_2 buffers (a tree where
        needed). Clock nets in ``protect`` are left to CTS. Returns the number of buffers added."""
        added = 0
        while True:
            loads: dict[str, list] = {}
            for inst in self.insts:
                for pin, net in inst.pins.items():
                    if pin in ("Y", "Z"):
                        continue
                    loads.setdefault(net, []).append((inst, pin))
            big = {n: l for n, l in loads.items() if len(l) > MAX_FANOUT and n not in protect}
            if not big:
                return added
            for net, ls in sorted(big.items()):
                groups = [ls[i:i + MAX_FANOUT] for i in range(0, len(ls), MAX_FANOUT)]
                for g in groups:
                    b = self.gate("es_buf_2", f"fb_{_safe(net)}", "Y", A=net)
                    added += 1
                    for inst, pin in g:
                        inst.pins[pin] = b


def _safe(net: str) -> str:
    return net.replace("[", "_").replace("]", "")


def build(design: str) -> tuple[Builder, dict]:
    """The shifter's instances and its port lists."""
    if design not in FORMS:
        raise EtchError(f"unknown shifter '{design}': use one of {', '.join(FORMS)}")
    qmux = FORMS[design]
    b = Builder()
    d = [f"d{i}" for i in range(N)]
    amt = [f"amt{i}" for i in range(4)]
    y = [f"y{i}" for i in range(N)]
    ndir = b.inv("dir")
    # zero-fill thresholds K_c = rot | (amt <= c), c = 0..14 (K_15 = 1)
    K = [b.or2("rot", b.le_const(amt, c)) for c in range(N)]
    ci = {}  # (row, i) -> (CI1 net, CI2 net)
    for i in range(N):
        left = b.and2(ndir, K[N - 1 - i])
        right = b.and2("dir", K[(i - 1) % N])
        ci[0, i] = (b.gate(CTLIF_ROW0, "cl", "Z", A=left, CK=CLOCK_PORT),
                    b.gate(CTLIF_ROW0, "cr", "Z", A=right, CK=CLOCK_PORT))
    for r in range(1, ROWS):
        a = amt[r - 1]
        na = b.inv(a)
        sel = b.mux2("dir", a, na)       # b_r = amt XOR dir: rotate this row
        nsel = b.mux2("dir", na, a)      # !b_r: pass
        c1 = b.gate(CTLIF_ROW, f"ci1_r{r}", "Z", A=nsel, CK=CLOCK_PORT)
        c2 = b.gate(CTLIF_ROW, f"ci2_r{r}", "Z", A=sel, CK=CLOCK_PORT)
        for i in range(N):
            ci[r, i] = (c1, c2)
    prev = d
    for r in range(ROWS):
        step = 1 if r == 0 else 1 << (r - 1)
        cur = []
        for i in range(N):
            pins = {"CI1": ci[r, i][0], "IN1": prev[i], "CI2": ci[r, i][1], "IN2": prev[(i - step) % N]}
            if qmux == "es_qmux_dom_1":
                pins = {"CK": CLOCK_PORT, **pins}
            out = y[i] if r == ROWS - 1 else f"r{r}_{i}"
            b.insts.append(Inst(qmux, f"u_q{r}_{i}", {**pins, "Z": out}))
            cur.append(out)
        prev = cur
    # the interfaces drive their rows themselves (es_ctlif_2 is sized for 16 qmux inputs); pck gets our
    # own buffer tree (the paper's clock buffers; see sdc() for why CTS does not build it)
    b.buffer_fanout({n for pair in ci.values() for n in pair})
    ports = {"inputs": [CLOCK_PORT] + d + amt + ["dir", "rot"], "outputs": y, "clocks": [CLOCK_PORT]}
    return b, ports


def plan(design: str, libs: list, trial: bool = False) -> allcells.Netlist:
    """The shifter's Verilog and SDC as an allcells.Netlist (the same flow takes both)."""
    from . import platform
    b, ports = build(design)
    macros = platform.lef_macros()
    in_libs = [set(platform.liberty_cells(p)) for p in libs]
    used = sorted({i.cell for i in b.insts})
    for c in used:
        library.info(c)
        if c not in macros:
            raise EtchError(f"{design}: {c} is not in views/etchsizer.lef: run `make views`")
        missing = [p.name for p, s in zip(libs, in_libs) if c not in s]
        if missing and not trial:
            raise EtchError(f"{design}: {c} is not in {', '.join(missing)}: run `make char` (or use --trial to "
                            "place and route it without timing)")
    nl = allcells.Netlist(design, used, inputs=ports["inputs"], outputs=ports["outputs"], clocks=ports["clocks"])
    nl.area_um2 = sum(macros[i.cell]["w"] * macros[i.cell]["h"] for i in b.insts)
    nl.verilog = verilog(design, b, ports)
    nl.sdc = sdc(design, ports, ideal=False)

    return nl


def sdc(design: str, ports: dict, ideal: bool) -> str:
    """The constraints. pck is the clock of the interfaces (and the domino feet).

    For the flow (``ideal=False``) pck is a plain input timed against a virtual clock: TritonCTS takes
    every cell on a clock net that is not a register for a clock gate and rebuilds the nets behind it,
    here the CI nets that the sized es_ctlif cells drive (ODB-0370 on the dont_touch qmux pins). The
    netlist carries its own es_buf_2 tree on pck instead. For sign-off STA (``ideal=True``) pck is the
    real clock on its port, propagated through that tree."""
    src = f"[get_ports {{{CLOCK_PORT}}}]" if ideal else ""
    data = ports["inputs"][1:] if ideal else ports["inputs"]
    return "\n".join([
        f"# {design}: generated by etchsizer/block/shifter.py ({'sign-off STA' if ideal else 'the flow'}).",
        f"current_design {design}",
        "# pck: the precharge (0) / evaluate (1) clock of the interfaces (and the domino feet)",
        f"create_clock -name pck -period {CLOCK_PERIOD_NS:g} {src}".rstrip(),
        f"set_input_delay {CLOCK_PERIOD_NS * 0.2:g} -clock pck [get_ports {{{' '.join(data)}}}]",
        f"set_output_delay {CLOCK_PERIOD_NS * 0.2:g} -clock pck [get_ports {{{' '.join(ports['outputs'])}}}]",
        "set_load 0.005 [all_outputs]", ""])


def verilog(design: str, b: Builder, ports: dict) -> str:
    lines = [f"// {design}: 16-bit shift/rotate array, {FORMS[design]} rows (etchsizer/block/shifter.py).",
             "// Generated; do not edit. Mapping: see the module's docstring.", "",
             f"module {design} ({', '.join(ports['inputs'] + ports['outputs'])});"]
    lines += [f"  input {p};" for p in ports["inputs"]]
    lines += [f"  output {p};" for p in ports["outputs"]]
    nets = sorted({n for i in b.insts for n in i.pins.values()} - set(ports["inputs"]) - set(ports["outputs"]))
    lines += [f"  wire {n};" for n in nets]
    for i in b.insts:
        lines.append(f"  {i.cell} {i.name} ({', '.join(f'.{p}({n})' for p, n in i.pins.items())});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
