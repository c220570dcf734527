"""How far a Liberty file's figures moved against another (per cell): pin capacitance, worst delay at the
smallest and at the largest load, and the largest internal energy at the smallest and largest load.

``python -m etchsizer.char.libdiff OLD.lib NEW.lib [OUT.md]`` prints a Markdown table (new / old per figure,
at the middle input transition of the tables).
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import libparse


def _mid(n: int) -> int:
    return n // 2


def figures(path: Path) -> dict[str, dict[str, float]]:
    """{cell: {cap, delay_min, delay_max, energy_min, energy_max}} (pF, ns, pJ) of one Liberty file."""
    lib = libparse.read(Path(path))
    out = {}
    for cell in lib.find("cell"):
        caps, dmin, dmax, emin, emax = [], [], [], [], []
        for pin in cell.find("pin"):
            if pin.attr("direction") == "input" and pin.attr("capacitance") is not None:
                caps.append(float(pin.attr("capacitance")))
            for group, kinds, lo, hi in (("timing", ("cell_rise", "cell_fall"), dmin, dmax),
                                         ("internal_power", ("rise_power", "fall_power"), emin, emax)):
                for g in pin.find(group):
                    for kind in kinds:
                        if g.find(kind):
                            tab = g.table(kind)
                            row = tab["values"][_mid(len(tab["index_1"]))]
                            lo.append(row[0])
                            hi.append(row[-1])
        f = {}
        if caps:
            f["cap"] = sum(caps) / len(caps)
        if dmin:
            f["delay_min"], f["delay_max"] = max(dmin), max(dmax)
        if emin:
            f["energy_min"], f["energy_max"] = max(emin), max(emax)
        out[cell.name] = f
    return out


def table(old: Path, new: Path) -> str:
    a, b = figures(old), figures(new)
    keys = ("cap", "delay_min", "delay_max", "energy_min", "energy_max")
    head = ("pin capacitance", "delay, smallest load", "delay, largest load", "internal energy, smallest load",
            "internal energy, largest load")
    L = [f"new / old, {Path(new).name} against {Path(old).name} (each figure at the tables' middle input "
         "transition; delay and energy: the largest over the cell's arcs; capacitance: the mean over its inputs)", "",
         "| cell | " + " | ".join(head) + " |", "|---|" + "---|" * len(head)]
    for c in sorted(set(a) & set(b)):
        cells = []
        for k in keys:
            x, y = a[c].get(k), b[c].get(k)
            cells.append("-" if x is None or y is None or x == 0 else f"{y / x:.3f}")
        L.append(f"| {c} | " + " | ".join(cells) + " |")
    return "\n".join(L) + "\n"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python -m etchsizer.char.libdiff OLD.lib NEW.lib [OUT.md]", file=sys.stderr)
        return 2
    t = table(Path(argv[0]), Path(argv[1]))
    if len(argv) == 3:
        Path(argv[2]).write_text(t)
    print(t, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
