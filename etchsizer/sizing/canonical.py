"""The canonical netlist of a cell: its hand-written schematic topology with every width, finger
count, diffusion area/perimeter and every net-to-net parasitic capacitance as an ngspice ``.param``.

One ngspice session loads it once (models loaded once); each new layout candidate is then applied
with ``alterparam`` + ``reset`` instead of re-sourcing a deck, which piles models up.

* Fingers: a schematic card ``w={w_pd} ... m={nf_pd}`` becomes ``w={w_pd*nf_pd} nf={nf_pd}``: ngspice
  does not re-evaluate an instance's ``m`` after ``alterparam``, while BSIM4's ``nf`` splits the total
  width into fingers exactly (docs/decisions.md).
* Diffusion: ad/as/pd/ps of a device group are the sums over its extracted fingers, matched by
  model and terminal nets (the layout labels inner nets with the schematic's names).
* Parasitics: one capacitor per unordered pair of the schematic's nets, value ``{cp_a__b}`` (0 when
  the extraction has none), so that every candidate fits the same circuit.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import EtchError
from ..cells.library import info
from ..cells.schematic import substitute_models

CARD = re.compile(r"^(X\S+)\s+(.*?)\s+(sky130_fd_pr__\w+)\s+(.*)$")


@dataclass
class Group:
    name: str            # instance name in the schematic (XMA1)
    nets: list[str]      # d g s b
    model: str
    params: str          # the rest of the card (w=... l=... m=...)
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0
    fingers: int = 0


@dataclass
class Canonical:
    cell: str
    ports: list[str]
    nets: list[str]
    groups: list[Group]
    text: str                                   # the subckt with {param} expressions
    pairs: list[tuple[str, str]] = field(default_factory=list)


def _pname(s: str) -> str:
    """A parameter-safe, lower-case name (ngspice keeps .param names in lower case)."""
    return re.sub(r"\W", "_", s).lower()


def cap_param(a: str, b: str) -> str:
    a, b = sorted((a, b))
    return f"cp_{_pname(a)}__{_pname(b)}"


def build(cell: str) -> Canonical:
    """Read cells/<cell>/<cell>.spice (its N model as its params' pd_lvt says) and make the canonical subckt
    (size parameters unset)."""
    ci = info(cell)
    lines = substitute_models(ci.schematic.read_text(), ci.params).splitlines()
    ports, groups, body = None, [], []
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            ports = t[2:]
            continue
        if t[0].lower() == ".ends":
            continue
        m = CARD.match(ln.strip())
        if not m:
            raise EtchError(f"{ci.schematic}: card '{ln.strip()}' is not an X card to a sky130_fd_pr device")
        name, nets, model, prm = m.group(1), m.group(2).split(), m.group(3), m.group(4)
        if len(nets) != 4:
            raise EtchError(f"{ci.schematic}: {name} needs 4 terminals (d g s b)")
        groups.append(Group(name, nets, model, prm))
    if ports is None:
        raise EtchError(f"{ci.schematic}: no .subckt line")
    nets = list(dict.fromkeys(ports + [n for g in groups for n in g.nets]))
    out = [f".subckt {cell} {' '.join(ports)}"]
    for g in groups:
        prm = g.params
        mw = re.search(r"\bw=\{(\w+)\}", prm)
        mm = re.search(r"\bm=\{(\w+)\}", prm)
        if mm:
            if not mw:
                raise EtchError(f"{ci.schematic}: {g.name} has m={{...}} but no w={{...}}")
            prm = re.sub(r"\bw=\{(\w+)\}", f"w={{{mw.group(1)}*{mm.group(1)}}}", prm)
            prm = re.sub(r"\bm=\{(\w+)\}", f"nf={{{mm.group(1)}}}", prm)
        k = _pname(g.name)
        prm += f" ad={{ad_{k}}} as={{as_{k}}} pd={{pd_{k}}} ps={{ps_{k}}}"
        out.append(f"{g.name} {' '.join(g.nets)} {g.model} {prm}")
    pairs = list(itertools.combinations(sorted(nets), 2))
    for a, b in pairs:
        out.append(f"C{cap_param(a, b)[3:]} {a} {b} {{{cap_param(a, b)}}}")
    out.append(".ends")
    return Canonical(cell, ports, nets, groups, "\n".join(out) + "\n", pairs)


DEV = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$")
CAP = re.compile(r"^C\S+\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)([fpna]?)F?\s*$", re.I)
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}


def parameters(can: Canonical, params: dict, pex: Path) -> dict[str, float]:
    """Every .param value of the canonical circuit for one candidate: sizes from ``params``, diffusion
    and parasitics from the extracted C netlist ``pex`` (Magic's, with the schematic's net names)."""
    vals: dict[str, float] = {}
    for k, v in params.items():
        if isinstance(v, (int, float)) and not isinstance(v, bool):
            vals[k] = float(v)
    for g in can.groups:
        g.ad = g.as_ = g.pd = g.ps = 0.0
        g.fingers = 0
    text = Path(pex).read_text()
    unknown = []
    for ln in text.splitlines():
        m = DEV.match(ln.strip())
        if m:
            d, gt, s, b, model, rest = m.groups()
            kv = dict(re.findall(r"(\w+)=([\d.eE+-]+)", rest))
            grp = _match(can.groups, model, d, gt, s, b)
            if grp is None:
                unknown.append(ln.strip())
                continue
            swap = grp.nets[0] == s and grp.nets[2] == d and d != s
            grp.ad += float(kv.get("as" if swap else "ad", 0))
            grp.as_ += float(kv.get("ad" if swap else "as", 0))
            grp.pd += float(kv.get("ps" if swap else "pd", 0))
            grp.ps += float(kv.get("pd" if swap else "ps", 0))
            grp.fingers += 1
            continue
    if unknown:
        raise EtchError(f"{can.cell}: extracted device(s) match no schematic device ({unknown[0]}): run LVS")
    for g in can.groups:
        if g.fingers == 0:
            raise EtchError(f"{can.cell}: schematic device {g.name} not found in the extraction: run LVS")
        k = _pname(g.name)
        vals.update({f"ad_{k}": g.ad, f"as_{k}": g.as_, f"pd_{k}": g.pd, f"ps_{k}": g.ps})
    caps = {cap_param(a, b): 0.0 for a, b in can.pairs}
    for ln in text.splitlines():
        m = CAP.match(ln.strip())
        if m:
            a, b, v, u = m.groups()
            if a == b:
                continue
            key = cap_param(a, b)
            if key not in caps:
                raise EtchError(f"{can.cell}: parasitic on net(s) {a}/{b} not in the schematic: label inner nets")
            caps[key] += float(v) * UNIT[u.lower()] / 1e-15
    for k, v in caps.items():
        vals[k] = v * 1e-15
    return vals


def _match(groups: list[Group], model: str, d: str, g: str, s: str, b: str) -> Group | None:
    """The schematic device this extracted finger belongs to; among identical cards (one per finger in
    the schematic) the one with the fewest fingers so far."""
    hits = [grp for grp in groups
            if grp.model == model and grp.nets[1] == g and grp.nets[3] == b and {grp.nets[0], grp.nets[2]} == {d, s}]
    return min(hits, key=lambda grp: grp.fingers) if hits else None
