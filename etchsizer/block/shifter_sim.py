"""Gate-level verification of a shifter netlist: iverilog runs the netlist (the generated one, or the
routed 6_final.v) with our cells' Verilog models (cells/<name>/<name>.v) against the Python golden
model (shifter.golden), following the precharge protocol:

  pck = 0 (precharge): the inputs take the vector's values; every CI falls to 0 and every row falls
  to 0;  pck = 1 (evaluate): the rows evaluate; y is compared with the golden word.

A vector fails on any mismatch or X on y; the run fails on any "PROTOCOL VIOLATION" a dynamic cell's
model prints. The vector set: every (amount, direction, type) with each of ``words`` data words.
"""
from __future__ import annotations

import random
import re
import subprocess
from pathlib import Path

from ..cells import library
from ..errors import EtchError
from ..tools import which
from . import shifter

HALF_NS = 5


def vectors(n_words: int = 64, seed: int = 1) -> list[tuple[int, int, int, int]]:
    """(d, amount, right, rot): every amount/direction/type with n_words words (0, FFFF, 1, 8000,
    alternating, then seeded random)."""
    rng = random.Random(seed)
    words = [0x0000, 0xFFFF, 0x0001, 0x8000, 0xAAAA, 0x5555]
    while len(words) < n_words:
        words.append(rng.getrandbits(16))
    return [(d, k, r, t) for d in words[:n_words] for t in (0, 1) for r in (0, 1) for k in range(shifter.N)]


def vector_file(vecs: list) -> str:
    """The vectors as hex lines: d amt dir rot expected (shifter.golden)."""
    return "".join(f"{d:04x} {k:x} {r:x} {t:x} {shifter.golden(d, k, r, t):04x}\n" for d, k, r, t in vecs)


def vector_loop(apply: str) -> str:
    """The testbenches' loop over vectors.hex: ``apply`` sets the inputs from vd, vk, vr, vt and waits, then
    y is compared with the expected word ve (the first ten mismatches printed)."""
    return f"""    f = $fopen("vectors.hex", "r"); n = 0; bad = 0;
    while (!$feof(f)) begin
      code = $fscanf(f, "%h %h %h %h %h\\n", vd, vk, vr, vt, ve);
      if (code == 5) begin
        {apply}
        if (y !== ve) begin
          bad = bad + 1;
          if (bad <= 10) $display("MISMATCH d=%h amt=%0d dir=%0d rot=%0d: y=%h expected %h", vd, vk, vr, vt, y, ve);
        end
        n = n + 1;
      end
    end
"""


def testbench(design: str, vecs: list) -> tuple[str, str]:
    """The testbench and its vector file (hex lines: d amt dir rot expected)."""
    mem = vector_file(vecs).rstrip("\n")
    ports = ", ".join([".pck(pck)"] + [f".d{i}(d[{i}])" for i in range(16)] + [f".amt{i}(amt[{i}])" for i in range(4)]
                      + [".dir(dir)", ".rot(rot)"] + [f".y{i}(y[{i}])" for i in range(16)])
    tb = f"""`timescale 1ns/1ps
module tb;
  reg pck = 1; reg [15:0] d = 0; reg [3:0] amt = 0; reg dir = 0, rot = 0;
  wire [15:0] y;
  reg [15:0] vd, ve; reg [3:0] vk, vr, vt;
  integer f, n, bad, code;
  {design} dut ({ports});
  initial begin
    // pck starts at 1 so that the first vector's precharge is an edge of pck
    #1;
{vector_loop(f"pck = 0; #{HALF_NS}; d = vd; amt = vk; dir = vr[0]; rot = vt[0]; #{HALF_NS}; pck = 1; #{HALF_NS};")}    pck = 0; #{HALF_NS};
    $display("VECTORS %0d MISMATCHES %0d", n, bad);
    $finish;
  end
endmodule
"""
    return tb, mem + "\n"


def cell_models(netlist: str) -> list[Path]:
    used = sorted(set(re.findall(r"^\s*(es_\w+)\s+\S+\s*\(", netlist, re.M)))
    return [library.info(c).verilog for c in used]


def run(design: str, netlist_v: Path, wd: Path, n_words: int = 64, seed: int = 1) -> dict:
    """Simulate ``netlist_v`` (module ``design``) on the vectors; returns counts and problems."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    vecs = vectors(n_words, seed)
    tb, mem = testbench(design, vecs)
    (wd / "tb.v").write_text(tb)
    (wd / "vectors.hex").write_text(mem)
    text = Path(netlist_v).read_text()
    models = cell_models(text)
    exe = wd / "tb.vvp"
    from ..cells.models import include_args
    r = subprocess.run([which("iverilog"), "-g2012", *include_args(), "-o", str(exe), str(wd / "tb.v"), str(netlist_v),
                        *map(str, models)], capture_output=True, text=True, cwd=wd)
    if r.returncode != 0:
        raise EtchError(f"iverilog failed on {netlist_v}: {(r.stderr or r.stdout).strip().splitlines()[0]}")
    s = subprocess.run([which("vvp"), "-n", str(exe)], capture_output=True, text=True, cwd=wd)
    out = s.stdout
    (wd / "vvp.log").write_text(out + s.stderr)
    m = re.search(r"VECTORS (\d+) MISMATCHES (\d+)", out)
    if not m:
        raise EtchError(f"the shifter testbench printed no summary: see {wd / 'vvp.log'}")
    violations = [ln for ln in out.splitlines() if "PROTOCOL VIOLATION" in ln]
    mism = [ln for ln in out.splitlines() if ln.startswith("MISMATCH")]
    n, bad = int(m.group(1)), int(m.group(2))
    return {"vectors": n, "expected_vectors": len(vecs), "mismatches": bad, "violations": len(violations),
            "first": (mism + violations)[:5],
            "passed": n == len(vecs) and bad == 0 and not violations}
