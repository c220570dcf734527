"""The dynamic benches' deck: one instance of the cell per stimulus, each with its own supply and load, and
the keeper's card made a parameter for the sweeps."""
from __future__ import annotations

import re

from . import bench as _bench
from .settings import LOAD_FF
from .waves import Wave


class Deck:
    def __init__(self, cell: str, ports: list[str], inputs: list[str], outputs: list[str], vdd: float):
        self.cell, self.ports, self.inputs, self.outputs, self.vdd = cell, ports, inputs, outputs, vdd
        self.cards: list[str] = []
        self.ends: dict[str, float] = {}

    def add(self, prefix: str, waves: dict, end: float, load_ff: float = LOAD_FF, special: dict | None = None):
        """One instance `prefix`: inputs driven by `waves` (Wave, or a node name string), its own supply."""
        sp = {p: f"{prefix}_{p}".lower() for p in self.inputs + self.outputs}
        sp.update(special or {})
        cards, _ = _bench._instance(prefix, self.cell, self.ports, sp, f"vdd_{prefix}")
        self.cards += [f"Vdd_{prefix} vdd_{prefix} 0 {{vdd}}"] + cards
        for i, w in waves.items():
            if isinstance(w, Wave):
                self.cards.append(f"Vin_{prefix}_{i} {sp[i]} 0 {w.pwl()}")
        for o in self.outputs:
            if load_ff:
                self.cards.append(f"Cload_{prefix}_{o} {sp[o]} 0 {load_ff:g}f")
        self.ends[prefix] = end


def param_keeper(lines: list[str], output: str = "Z") -> tuple[list[str], list[tuple[float, float]]]:
    """Rewrite the keeper card(s) to w={wkeep} l={lkeep}: the X card(s) whose gate (second node,
    Magic's and our order d g s b) is the cell's output -- in these cells only the keeper has that.

    The gate may be a sub-node of the output (``Z.t1``) in an RC-extracted netlist.
    Returns the new lines and the nominal (w, l) um of each keeper found.  Magic's area/perimeter
    parameters (as=, ad=, ps=, pd=) of that card are left as they were.
    """
    out, found = [], []
    num = r"([0-9.]+(?:[eE][-+]?\d+)?)(u?)"
    for line in lines:
        toks = line.split()
        # an RC-extracted netlist names the gate's sub-node Z.t<k>: compare the net's own name
        if len(toks) > 5 and toks[0][:1].upper() == "X" and toks[2].split(".")[0].upper() == output.upper():
            mw = re.search(r"\bw\s*=\s*" + num, line, re.I)
            ml = re.search(r"\bl\s*=\s*" + num, line, re.I)
            if mw and ml:
                w, l = float(mw.group(1)), float(ml.group(1))
                if w < 1e-3:  # given in metres
                    w, l = w * 1e6, l * 1e6
                found.append((w, l))
                line = line[:mw.start()] + "w={wkeep}" + line[mw.end():]
                ml = re.search(r"\bl\s*=\s*" + num, line, re.I)
                line = line[:ml.start()] + "l={lkeep}" + line[ml.end():]
        out.append(line)
    return out, found
