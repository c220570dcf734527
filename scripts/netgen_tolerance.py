"""Measure how netgen applies the kit setup's MOS tolerance: bisect the largest change of one w (or l) that
still matches, on one-nfet subcircuits, with the change in either netlist, upward and downward; then the
parallel merge (``w add``) of two fingers and of m=2.  Prints one line per case (docs/decisions.md).

    PYTHONPATH=. .venv/bin/python scripts/netgen_tolerance.py [workdir]
"""
import subprocess
import sys
import tempfile
from pathlib import Path

from etchsizer.tools import netgen_setup, which


def _net(devs: list[str]) -> str:
    body = "\n".join(f"X{i} D G S B sky130_fd_pr__nfet_01v8 {d}" for i, d in enumerate(devs))
    return f".subckt c D G S B\n{body}\n.ends\n"


def match(wd: Path, lay: list[str], sch: list[str]) -> bool:
    (wd / "l.spice").write_text(_net(lay))
    (wd / "s.spice").write_text(_net(sch))
    out = wd / "out.txt"
    out.unlink(missing_ok=True)
    subprocess.run([which("netgen"), "-batch", "lvs", f"{wd / 'l.spice'} c", f"{wd / 's.spice'} c",
                    str(netgen_setup()), str(out)], capture_output=True, text=True, check=True, cwd=wd)
    text = out.read_text()
    return "Circuits match uniquely." in text and "Property errors were found." not in text


def largest_passing(wd: Path, case) -> float:
    lo, hi = 0.0, 0.05
    if not match(wd, *case(lo)) or match(wd, *case(hi)):
        raise SystemExit("the bracket 0 .. 5 % does not hold the threshold")
    for _ in range(30):
        m = (lo + hi) / 2
        lo, hi = (m, hi) if match(wd, *case(m)) else (lo, m)
    return lo


def main(wd: Path) -> None:
    one = "w=1 l=0.15"
    cases = {
        "w in the schematic +x": lambda x: ([one], [f"w={1 + x:.9f} l=0.15"]),
        "w in the schematic -x": lambda x: ([one], [f"w={1 - x:.9f} l=0.15"]),
        "w in the layout +x": lambda x: ([f"w={1 + x:.9f} l=0.15"], [one]),
        "w in the layout -x": lambda x: ([f"w={1 - x:.9f} l=0.15"], [one]),
        "l in the schematic +x": lambda x: ([one], [f"w=1 l={0.15 * (1 + x):.9f}"]),
        "l in the schematic -x": lambda x: ([one], [f"w=1 l={0.15 * (1 - x):.9f}"]),
        "layout 2 x w=0.5, schematic w=1+x": lambda x: (["w=0.5 l=0.15"] * 2, [f"w={1 + x:.9f} l=0.15"]),
        "layout w=1, schematic w=0.5(1+x) m=2": lambda x: ([one], [f"w={0.5 * (1 + x):.9f} l=0.15 m=2"]),
        "layout 2 x w=0.5, schematic one of two w=0.5(1+x)":
            lambda x: (["w=0.5 l=0.15"] * 2, [f"w={0.5 * (1 + x):.9f} l=0.15", "w=0.5 l=0.15"]),
    }
    for name, case in cases.items():
        print(f"{name}: matches up to x = {largest_passing(wd, case):.7f}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) > 1:
        d = Path(sys.argv[1])
        d.mkdir(parents=True, exist_ok=True)
        main(d)
    else:
        with tempfile.TemporaryDirectory(prefix="netgen-tol-") as td:
            main(Path(td))
