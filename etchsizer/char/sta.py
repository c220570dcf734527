"""OpenSTA smoke run: read a Liberty, link a small structural netlist of our cells, report a path."""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from ..tools import which

CHAIN = """module chain (in, out);
  input in;
  output out;
  wire n1, n2;
  es_buf_1 u1 (.A(in), .Y(n1));
  es_inv_1 u2 (.A(n1), .Y(n2));
  es_buf_2 u3 (.A(n2), .Y(out));
endmodule
"""
PROBLEM = re.compile(r"\b(error|warning)\b", re.I)


def report_path(lib: Path, verilog: str = CHAIN, top: str = "chain", load_pf: float = 0.005,
                slew_ns: float = 0.05, from_port: str | None = None) -> dict:
    """Run `sta` on one Liberty; returns {rc, output, problems (error/warning lines), arrival_ns, path}.

    path: (instance, cell) of every cell output (Y or Z) on the reported path; `from_port` picks the
    path's start (default: the worst path)."""
    frm = f" -from [get_ports {from_port}]" if from_port else ""
    with tempfile.TemporaryDirectory(prefix="etchsizer-sta-") as wd:
        Path(wd, "top.v").write_text(verilog)
        Path(wd, "run.tcl").write_text(f"""read_liberty {Path(lib).resolve()}
read_verilog top.v
link_design {top}
create_clock -name vclk -period 10.0
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition {slew_ns} [all_inputs]
set_load {load_pf} [all_outputs]
report_checks{frm} -path_delay max -fields {{slew cap input_pins}} -digits 4
exit
""")
        r = subprocess.run([which("sta"), "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=wd,
                           capture_output=True, text=True)
    out = r.stdout + r.stderr
    m = re.search(r"^\s*([-0-9.]+)\s+data arrival time", out, re.M)
    path = re.findall(r"\s(u\d+)/[YZ] \((\w+)\)", out)
    return {"rc": r.returncode, "output": out, "problems": [l for l in out.splitlines() if PROBLEM.search(l)],
            "arrival_ns": float(m.group(1)) if m else None, "path": path}
