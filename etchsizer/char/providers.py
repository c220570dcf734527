"""Arc providers for cell families whose arcs do not follow from a combinational function.

The characterizer's worker processes import this module (through specs.library_spec), so a
provider registered here is seen in every (cell, corner) process.  A provider gets the
default CellSpec (netlist, pins, area, table indices and, if the Verilog model evaluates to
0/1 on every input state, the function and its arcs) and the cell's params.yaml, and returns
the CellSpec to characterize.  Example for a D3L AND2 (Z = A & B, precharged with inputs at 0):

    from .model import Arc, register

    def d3l_and2(spec, params):
        spec.functions = {"Z": "(A&B)"}
        spec.arcs = [
            Arc("A", "Z", "rise", "rise", {"B": 1}, "positive_unate", "combinational_rise", label="evaluate"),
            Arc("A", "Z", "fall", "fall", {"B": 1}, "positive_unate", "combinational_fall", label="precharge"),
            Arc("B", "Z", "rise", "rise", {"A": 1}, "positive_unate", "combinational_rise", label="evaluate"),
            Arc("B", "Z", "fall", "fall", {"A": 1}, "positive_unate", "combinational_fall", label="precharge"),
        ]
        spec.leakage_states = [{"A": 0, "B": 0}, {"A": 1, "B": 1}]
        return spec

    register("and2_d3l", d3l_and2)

No family is registered yet: the static cells need none.
"""
from __future__ import annotations

from .model import Arc, register  # noqa: F401  (re-exported for providers written here)
