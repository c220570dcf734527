"""The shifter's static twin (issue 39): the arrays' function written as RTL (rtl/shifter_static.v), synthesized
by ORFS's own Yosys/ABC, placed, routed and signed off on three platforms:

* ``ours``: our platform (block/platform.py) with our static menu only: every library cell that is not
  dynamic, not physical-only and has no clock pin (DONT_USE_CELLS: the dynamic cells and the clocked
  interfaces es_ctlif_*);
* ``hs``: ORFS's stock sky130hs platform (the kit's sky130_fd_sc_hs cells), every cell allowed;
* ``hs_menu``: sky130hs restricted to the functions of our static menu: a hs cell is kept when the set of
  its outputs' Liberty functions equals that of one of our static cells, the inputs renamed in any order
  (truth tables compared over every permutation); cells with no function (tap, fill, decap, diode) are
  kept; sequential and three-state cells and every other function go into DONT_USE_CELLS.

Sign-off of each routed block: Magic DRC drc(full) of the merged GDS; netgen LVS (ours: against our cells'
schematics; hs: the kit on this machine holds no sky130_fd_sc_hs SPICE or CDL, so the cells' side is their
own extraction from the kit's GDS, which checks the routing and the instance connectivity only); gate-level
simulation of the routed netlist (6_final.v) against shifter.golden on seeded vectors (ours: our cells'
Verilog models; hs: models written from the hs Liberty functions); OpenSTA with the routed SPEF (ORFS's
OpenRCX) at tt and ss (hs: tt only, ORFS's sky130hs ships no ss Liberty); transistor-level energy per
operation: Magic's extraction with parasitic C in ngspice on the arrays' seeded vectors (transient.py).

The timing constraint: a virtual clock of the arrays' period (10 ns), input and output delays 0 (so an
arrival is the path's delay), the arrays' 5 fF on every output.

Everything goes to build/block/shifter_static_<platform>/ (report.json there).
"""
from __future__ import annotations

import itertools
import json
import random
import re
import shutil
import subprocess
import sys
import time
from functools import lru_cache
from pathlib import Path


from ..cells import library
from ..errors import EtchError
from ..signoff import magic as smagic
from ..signoff._run import run_stage, tail
from ..tools import BUILD, which
from . import allcells, flow, platform, shifter, shifter_sim

DESIGN = shifter.STATIC_DESIGN
RTL = Path(__file__).resolve().parent / "rtl" / f"{DESIGN}.v"
PLATFORMS = ("ours", "hs", "hs_menu")
PERIOD_NS = shifter.CLOCK_PERIOD_NS
LOAD_PF = 0.005
CORE_UTILIZATION = 30
PLACE_DENSITY = "0.40"
GATE_VECTORS = 4000
GATE_SEED = 39
HS = "sky130hs"


def hs_dir() -> Path:
    return platform.flow_home() / "platforms" / HS


def hs_libs() -> dict[str, Path]:
    """The hs Liberty files per corner (ORFS ships tt_025C_1v80 and tt_100C_1v80: tt only)."""
    return {"tt": hs_dir() / "lib" / "sky130_fd_sc_hs__tt_025C_1v80.lib"}


def block_name(plat: str) -> str:
    if plat not in PLATFORMS:
        raise EtchError(f"unknown platform '{plat}': use one of {', '.join(PLATFORMS)}")
    return f"{DESIGN}_{plat}"


# ---------------------------------------------------------------------------------------------- vectors

def vectors(n: int = GATE_VECTORS, seed: int = GATE_SEED) -> list[tuple[int, int, int, int]]:
    """(d, amount, right, rot): n seeded random vectors."""
    rng = random.Random(seed)
    return [(rng.getrandbits(16), rng.randrange(16), rng.randrange(2), rng.randrange(2)) for _ in range(n)]


def testbench(vecs: list) -> tuple[str, str]:
    """A static testbench of module shifter_static (ports d[15:0], amt[3:0], dir, rot, y[15:0]) and its
    vector file (hex lines: d amt dir rot expected): each vector is held 10 ns, then y is compared."""
    mem = shifter_sim.vector_file(vecs)
    tb = f"""`timescale 1ns/1ps
module tb;
  reg [15:0] d = 0; reg [3:0] amt = 0; reg dir = 0, rot = 0;
  wire [15:0] y;
  reg [15:0] vd, ve; reg [3:0] vk, vr, vt;
  integer f, n, bad, code;
  {DESIGN} dut (.d(d), .amt(amt), .dir(dir), .rot(rot), .y(y));
  initial begin
{shifter_sim.vector_loop("d = vd; amt = vk; dir = vr[0]; rot = vt[0]; #10;")}    $display("VECTORS %0d MISMATCHES %0d", n, bad);
    $finish;
  end
endmodule
"""
    return tb, mem


def simulate(sources: list[Path], wd: Path, vecs: list | None = None) -> dict:
    """iverilog: the testbench with ``sources`` (the RTL, or a netlist and its cell models) on ``vecs``."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    vecs = vectors() if vecs is None else vecs
    tb, mem = testbench(vecs)
    (wd / "tb.v").write_text(tb)
    (wd / "vectors.hex").write_text(mem)
    exe = wd / "tb.vvp"
    from ..cells.models import include_args
    r = subprocess.run([which("iverilog"), "-g2012", *include_args(), "-o", str(exe), str(wd / "tb.v"),
                        *map(str, sources)], capture_output=True, text=True, cwd=wd)
    if r.returncode != 0:
        raise EtchError(f"iverilog failed: {(r.stderr or r.stdout).strip().splitlines()[0]} (see {wd})")
    s = subprocess.run([which("vvp"), "-n", str(exe)], capture_output=True, text=True, cwd=wd)
    (wd / "vvp.log").write_text(s.stdout + s.stderr)
    m = re.search(r"VECTORS (\d+) MISMATCHES (\d+)", s.stdout)
    if not m:
        raise EtchError(f"the static testbench printed no summary: see {wd / 'vvp.log'}")
    n, bad = int(m.group(1)), int(m.group(2))
    first = [ln for ln in s.stdout.splitlines() if ln.startswith("MISMATCH")][:5]
    return {"vectors": n, "expected_vectors": len(vecs), "mismatches": bad, "first": first,
            "passed": n == len(vecs) and bad == 0}


# ---------------------------------------------------------------------------------------------- Liberty

def _starts(text: str, kind: str, start: int = 0, end: int | None = None) -> list[tuple[str, int]]:
    """(name, offset) of every ``kind ("name")`` group opening in text[start:end]."""
    pat = re.compile(r'^\s*' + kind + r'\s*\(\s*"?([^")]*)"?\s*\)\s*\{', re.M)
    return [(m.group(1), m.start()) for m in pat.finditer(text, start, len(text) if end is None else end)]


@lru_cache(maxsize=4)
def liberty_cells(lib: Path) -> dict[str, dict]:
    """cell -> {"area", "inputs", "outputs": {pin: function or None}, "sequential", "three_state"}.

    A cell's text runs to the next cell's opening, a pin's to the next pin's (a pin's own attributes come
    before its timing groups, which hold no direction or function): enough for these attributes of the
    kit's and our Liberty files without parsing their tables."""
    lib = Path(lib)
    if not lib.is_file():
        raise EtchError(f"Liberty file {lib} does not exist")
    text = lib.read_text(errors="replace")
    cells = _starts(text, "cell")
    out = {}
    for k, (name, c0) in enumerate(cells):
        c1 = cells[k + 1][1] if k + 1 < len(cells) else len(text)
        pins = _starts(text, "pin", c0, c1)
        head = text[c0:pins[0][1] if pins else c1]
        info = {}
        for j, (pin, p0) in enumerate(pins):
            body = text[p0:pins[j + 1][1] if j + 1 < len(pins) else c1]
            d = re.search(r"\bdirection\s*:\s*\"?(\w+)", body)
            f = re.search(r'\bfunction\s*:\s*"([^"]*)"', body)
            info[pin] = {"dir": d.group(1) if d else "", "function": f.group(1).strip() if f else None,
                         "three_state": bool(re.search(r"\bthree_state\s*:", body))}
        a = re.search(r"\barea\s*:\s*([\d.eE+-]+)", head)
        out[name] = {"area": float(a.group(1)) if a else 0.0,
                     "inputs": [p for p, v in info.items() if v["dir"] == "input"],
                     "outputs": {p: v["function"] for p, v in info.items() if v["dir"] == "output"},
                     "sequential": bool(re.search(r"^\s*(ff|latch|statetable|ff_bank|latch_bank)\s*\(",
                                                  text[c0:c1], re.M)),
                     "three_state": any(v["three_state"] for v in info.values())}
    return out


def verilog_expr(func: str) -> str:
    """A Liberty function as a Verilog expression of 1-bit nets (!, &, |, ^ and parentheses; refuses the
    rest: postfix ', juxtaposition, + and *, which no cell used here writes)."""
    if not re.fullmatch(r"[\w\s!&|^()\[\]]*", func) or re.search(r"[\w)]\s+[\w(!]", func):
        raise EtchError(f"Liberty function '{func}' uses an operator the model writer does not translate")
    return func.replace("!", "~")


def truth_table(func: str, inputs: list[str]) -> int:
    """The function's truth table over ``inputs`` (row r: input k = bit k of r) as a bit mask."""
    n = len(inputs)
    rows = 1 << n
    full = (1 << rows) - 1
    env = {}
    for k, p in enumerate(inputs):
        env[p] = sum(1 << r for r in range(rows) if (r >> k) & 1)
    expr = verilog_expr(func)
    expr = re.sub(r"\b([01])\b", lambda m: str(full) if m.group(1) == "1" else "0", expr)
    py = re.sub(r"[A-Za-z_][\w\[\]]*", lambda m: f"_v[{m.group(0)!r}]" if m.group(0) in env else m.group(0), expr)
    if re.search(r"[A-Za-z]", re.sub(r"_v\['[^']*'\]", "", py)):
        raise EtchError(f"Liberty function '{func}' names a pin outside {inputs}")
    return eval(py, {"__builtins__": {}}, {"_v": env}) & full   # only masks and & | ^ ~ ( ) are left


def signatures(cell: dict) -> frozenset | None:
    """The cell's output functions as truth tables under every order of its inputs (None: no function)."""
    funcs = [f for f in cell["outputs"].values() if f is not None]
    if not funcs:
        return None
    out = set()
    for perm in itertools.permutations(cell["inputs"]):
        out.add(tuple(sorted(truth_table(f, list(perm)) for f in funcs)) + (len(perm),))
    return frozenset(out)


def our_static_menu() -> list[str]:
    """Our static cells: not dynamic, not physical-only, no clock pin."""
    out = []
    for n in library.names():
        rec = library.info(n).record
        if rec.dynamic or rec.physical_only or rec.clock:
            continue
        out.append(n)
    return out


def our_dont_use() -> list[str]:
    menu = set(our_static_menu())
    return [n for n in library.names() if n not in menu and not library.info(n).record.physical_only]


def hs_menu(hs_lib: Path | None = None, our_lib: Path | None = None) -> dict:
    """{"keep": {hs cell: our counterpart or "physical"}, "dont_use": [hs cells]}: the mapping of the
    module's docstring, decided on the Liberty functions of both libraries."""
    hs = liberty_cells(hs_lib or hs_libs()["tt"])
    ours = liberty_cells(our_lib or platform.LIBS["tt"])
    menu = {}
    for n in our_static_menu():
        if n not in ours:
            raise EtchError(f"{n} is not in {our_lib or platform.LIBS['tt']}: run `make char`")
        s = signatures(ours[n])
        if s:
            menu[n] = s
    widest = max(len(ours[n]["inputs"]) for n in menu)
    keep, dont = {}, []
    for name, c in sorted(hs.items()):
        if c["sequential"] or c["three_state"] or len(c["inputs"]) > widest:
            dont.append(name)
            continue
        s = signatures(c)
        if s is None:
            keep[name] = "physical"
            continue
        match = [n for n, ms in menu.items() if s & ms]
        if match:
            keep[name] = " ".join(match)
        else:
            dont.append(name)
    return {"keep": keep, "dont_use": dont}


def liberty_models(netlist: Path, lib: Path, out: Path) -> Path:
    """Verilog models of every cell the netlist instantiates, from the Liberty functions (combinational
    cells; cells without an output are empty modules with their input pins)."""
    cells = liberty_cells(lib)
    used = sorted(set(re.findall(r"^\s*(sky130_\w+)\s+\S+\s*\(", Path(netlist).read_text(), re.M)))
    X = "1'bx"
    parts = [f"// models written by etchsizer/block/twin.py from {Path(lib).name} (functions only)"]
    for u in used:
        if u not in cells:
            raise EtchError(f"{u} (in {netlist}) is not in {lib}")
        c = cells[u]
        if c["sequential"] or c["three_state"]:
            raise EtchError(f"{u} is sequential or three-state: the function models do not cover it")
        ports = c["inputs"] + list(c["outputs"])
        body = [f"module {u} ({', '.join(ports)});"] + [f"  input {p};" for p in c["inputs"]]
        for p, f in c["outputs"].items():
            body.append(f"  output {p};")
            body.append(f"  assign {p} = {verilog_expr(f) if f else X};")
        parts.append("\n".join(body + ["endmodule"]))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n\n".join(parts) + "\n")
    return out


# ---------------------------------------------------------------------------------------------- flow

def sdc() -> str:
    """The combinational constraint (the module's docstring)."""
    return "\n".join([
        f"# {DESIGN}: generated by etchsizer/block/twin.py (a virtual clock of the arrays' period).",
        f"current_design {DESIGN}",
        f"create_clock -name vclk -period {PERIOD_NS:g}",
        "set_input_delay 0 -clock vclk [all_inputs]",
        "set_output_delay 0 -clock vclk [all_outputs]",
        f"set_load {LOAD_PF:g} [all_outputs]", ""])


def _hs_platform(pdir: Path) -> Path:
    """A copy of ORFS's sky130hs platform (links to its files) whose config uses a KLayout tech file laid out
    like sky130hd's (sky130hs.lyt's lefdef tags are ignored by KLayout 0.30: docs, toolchain notes)."""
    src, hd = hs_dir(), platform.flow_home() / "platforms" / "sky130hd" / "sky130hd.lyt"
    if pdir.exists():
        shutil.rmtree(pdir)
    pdir.mkdir(parents=True)
    for f in src.iterdir():
        if f.name != "config.mk":
            (pdir / f.name).symlink_to(f)
    text = (src / "config.mk").read_text()
    new, n = re.subn(r"^export KLAYOUT_TECH_FILE = .*$", f"export KLAYOUT_TECH_FILE = {hd}", text, flags=re.M)
    if n != 1:
        raise EtchError(f"{src}/config.mk: no single KLAYOUT_TECH_FILE line to retarget: check FLOW_HOME")
    (pdir / "config.mk").write_text("# etchsizer: ORFS's sky130hs config, KLAYOUT_TECH_FILE retargeted\n" + new)
    return pdir


def orfs_platform(plat: str) -> str:
    return "etchsizer" if plat == "ours" else HS


def prepare(plat: str) -> dict:
    """The platform and the design (SDC, config.mk) under build/block/shifter_static_<plat>/."""
    name = block_name(plat)
    bd = flow.block_dir(name)
    pdir, ddir = bd / "platform", bd / "design"
    ddir.mkdir(parents=True, exist_ok=True)
    menu = None
    if plat == "ours":
        platform.write(pdir, [platform.LIBS["tt"]])
        dont = our_dont_use()
        # our library has no antenna diode cell (GRT-0246): the arrays skip antenna repair too
        extra = "export SKIP_ANTENNA_REPAIR = 1"
    else:
        _hs_platform(pdir)
        menu = hs_menu() if plat == "hs_menu" else None
        dont = menu["dont_use"] if menu else []
        extra = ""
    (ddir / f"{DESIGN}.sdc").write_text(sdc())
    (ddir / "config.mk").write_text(platform.fill(
        "twin_config.mk", NICK=name, PLATFORM=orfs_platform(plat), PLATFORM_DIR=pdir.resolve(), RTL=RTL,
        SDC=(ddir / f"{DESIGN}.sdc").resolve(), CORE_UTILIZATION=CORE_UTILIZATION, CORE_MARGIN=allcells.CORE_MARGIN_UM, PLACE_DENSITY=PLACE_DENSITY,
        DONT_USE=" ".join(dont), OR_SEED=flow.OR_SEED,
        DETAILED_ROUTE_END_ITERATION=flow.DETAILED_ROUTE_END_ITERATION, EXTRA=extra))
    if menu:
        (ddir / "hs_menu.json").write_text(json.dumps(menu, indent=1) + "\n")
    return {"dir": bd, "name": name, "dont_use": dont, "menu": menu}


def libs(plat: str) -> dict[str, Path]:
    return dict(platform.LIBS) if plat == "ours" else hs_libs()


STA_GROUPS = {"worst": "[all_inputs]", "amt": "[get_ports {amt[*]}]", "d": "[get_ports {d[*]}]",
              "dir": "[get_ports dir]", "rot": "[get_ports rot]"}


def sta(res: Path, lib: Path, wd: Path, corner: str) -> dict:
    """OpenSTA on the routed netlist with the routed SPEF: the worst path from each input group to y."""
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    spef = res / "6_final.spef"
    for f, what in ((Path(lib), "Liberty"), (res / "6_final.v", "routed netlist"), (res / "6_final.sdc", "SDC"),
                    (spef, "routed SPEF")):
        if not f.is_file():
            raise EtchError(f"STA ({corner}) of {DESIGN}: the {what} {f} is missing: rerun the block")
    reps = {g: wd / f"sta_{corner}_{g}.rpt" for g in STA_GROUPS}
    lines = [f"read_liberty {{{lib}}}", f"read_verilog {{{res / '6_final.v'}}}", f"link_design {DESIGN}",
             f"read_sdc {{{res / '6_final.sdc'}}}", f"read_spef {{{spef}}}"]
    for g, frm in STA_GROUPS.items():
        reps[g].unlink(missing_ok=True)
        lines.append(f"report_checks -path_delay max -from {frm} -to [all_outputs] -fields {{slew cap input_pins}} "
                     f"-digits 3 > {{{reps[g]}}}")
    lines.append("exit")
    tcl = wd / f"sta_{corner}.tcl"
    tcl.write_text("\n".join(lines) + "\n")
    log_text, secs = run_stage([which("sta"), "-no_init", "-no_splash", "-exit", str(tcl)], wd, f"sta_{corner}")
    errs = [ln.strip() for ln in log_text.splitlines() if ln.lstrip().startswith("Error")]
    if errs:
        raise EtchError(f"OpenSTA ({corner}) of {DESIGN} stopped with an error ({errs[0][:160]}): see {wd}")
    out = {"corner": corner, "liberty": str(lib), "spef": str(spef), "seconds": round(secs, 2)}
    for g, rep in reps.items():
        text = rep.read_text(errors="replace") if rep.is_file() else ""
        m = re.search(r"^Startpoint:\s*(\S+).*?^Endpoint:\s*(\S+).*?^\s*(-?[\d.]+)\s+data arrival time.*?"
                      r"^\s*(-?[\d.]+)\s+slack", text, re.M | re.S)
        if not m:
            raise EtchError(f"OpenSTA ({corner}) reported no path from {g} ({tail(log_text)}): see {rep}")
        out[g] = {"path": f"{m.group(1)} -> {m.group(2)}", "arrival_ns": float(m.group(3)),
                  "slack_ns": float(m.group(4)), "report": str(rep)}
    return out


def hs_cells_spice(layout_spice: Path, pwr_v: Path, out: Path) -> Path:
    """The cells' side of the hs LVS: every subcircuit of the block's extraction except the top, i.e. the kit's
    hs cells as Magic extracts them from the kit's GDS (no hs schematic is on this machine), and an empty
    subcircuit (its LEF pins) for each cell of the powered netlist that has no device and so no subcircuit in
    the extraction (tap and fill), as our platform's es_tap and es_fill schematics are empty."""
    text = Path(layout_spice).read_text()
    subs = re.findall(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I)
    blocks = [m.group(0) for m in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I)
              if m.group(1) != DESIGN]
    if not blocks or len(blocks) != len(subs) - 1:
        raise EtchError(f"{layout_spice}: expected the top {DESIGN} and its cells as subcircuits")
    have = set(subs)
    used = sorted(set(re.findall(r"^\s*(sky130_fd_sc_hs__\w+)\s+\S+\s*\(", Path(pwr_v).read_text(), re.M)) - have)
    macros = platform.lef_macros(hs_dir() / "lef" / "sky130_fd_sc_hs_merged.lef")
    for c in used:
        if c not in macros:
            raise EtchError(f"{c} (in {pwr_v}) is not in the hs LEF")
        blocks.append(f".subckt {c} {' '.join(macros[c]['pins'])}\n.ends\n")
    out.write_text("* hs cells as extracted by Magic from the kit's GDS (etchsizer/block/twin.py)\n" + "".join(blocks))
    return out


def timed_call(times: dict, key: str, fn, name: str, out):
    """fn(), its seconds recorded in times[key] and printed."""
    t0 = time.perf_counter()
    r = fn()
    times[key] = round(time.perf_counter() - t0, 1)
    flow._say(out, f"block {name}: {key:<14} {times[key]:7.1f} s")
    return r


def signoff(plat: str, res: Path, wd: Path, times: dict, out=sys.stdout) -> dict:
    gds = res / "6_final.gds"
    if not gds.is_file():
        raise EtchError(f"ORFS wrote no {gds}")
    name = block_name(plat)

    def timed(key, fn):
        return timed_call(times, key, fn, name, out)

    drc = timed("magic_drc", lambda: smagic.drc(gds, DESIGN, wd / "drc"))
    flow._say(out, f"block {name}: {drc['verdict']}")
    pwr = timed("powered_netlist", lambda: flow.powered_netlist(res, DESIGN, wd / "lvs"))
    ext = timed("magic_extract", lambda: flow.extract(gds, DESIGN, wd / "lvs"))
    if plat == "ours":
        cs = flow.cell_schematics(library.names(), wd / "lvs")
        lvs_note = "our cells' schematics"
    else:
        cs = hs_cells_spice(ext, pwr, wd / "lvs" / "hs_cells.spice")
        lvs_note = ("the hs cells' own Magic extraction (no sky130_fd_sc_hs SPICE/CDL on this machine), tap and "
                    "fill empty: routing and instance connectivity only")
    lv = timed("netgen_lvs", lambda: flow.lvs(ext, cs, pwr, DESIGN, wd / "lvs"))
    lv["cells_side"] = lvs_note
    flow._say(out, f"block {name}: LVS {lv['verdict'] or 'no verdict'} (cells: {lvs_note})"
              + ("" if lv["match"] else f" ({'; '.join(lv['problems'])})"))
    netlist = res / "6_final.v"
    if plat == "ours":
        from . import shifter_sim
        models = shifter_sim.cell_models(netlist.read_text())
        model_note = "our cells' Verilog models"
    else:
        models = [liberty_models(netlist, hs_libs()["tt"], wd / "gate" / "hs_models.v")]
        model_note = "models from the hs Liberty functions"
    gate = timed("gate_sim", lambda: simulate([netlist, *models], wd / "gate"))
    gate["models"] = model_note
    flow._say(out, f"block {name}: gate-level (routed netlist, {model_note}): {gate['vectors']} vectors, "
              f"{gate['mismatches']} mismatches")
    stas = {}
    for corner, lib in libs(plat).items():
        r = timed(f"sta_{corner}", lambda: sta(res, lib, wd / "sta", corner))
        stas[corner] = r
        flow._say(out, f"block {name}: STA {corner} (routed SPEF): worst {r['worst']['arrival_ns']:.3f} ns "
                  f"({r['worst']['path']}), amt {r['amt']['arrival_ns']:.3f} ns, d {r['d']['arrival_ns']:.3f} ns")
    return {"drc": drc, "lvs": lv, "gate": gate, "sta": stas, "gds": str(gds)}


def cell_area(res: Path, plat: str) -> tuple[dict[str, int], float]:
    """Logic instances (no tap, fill, decap) and their std-cell area from the LEF sizes."""
    counts = flow.instance_counts(res)
    if plat == "ours":
        sizes = {m: v["w"] * v["h"] for m, v in platform.lef_macros().items()}
    else:
        sizes = {m: v["w"] * v["h"] for m, v in platform.lef_macros(hs_dir() / "lef" / "sky130_fd_sc_hs_merged.lef").items()}
    physical = ("es_fill", "es_tap", "sky130_fd_sc_hs__fill", "sky130_fd_sc_hs__tap", "sky130_fd_sc_hs__decap")
    logic = {m: n for m, n in counts.items() if not m.startswith(physical)}
    missing = [m for m in logic if m not in sizes]
    if missing:
        raise EtchError(f"no LEF size for {', '.join(missing)}")
    return logic, round(sum(sizes[m] * n for m, n in logic.items()), 4)


def run(plat: str, threads: int = 2, spice_corners: list[str] | None = None, out=sys.stdout) -> dict:
    """The static twin on ``plat``: ORFS from the RTL to the merged GDS, then the sign-off; writes
    build/block/shifter_static_<plat>/report.json."""
    t_all = time.perf_counter()
    times: dict[str, float] = {}
    t0 = time.perf_counter()
    prep = prepare(plat)
    name, bd = prep["name"], prep["dir"]
    times["prepare"] = round(time.perf_counter() - t0, 1)
    flow._say(out, f"block {name}: prepare        {times['prepare']:7.1f} s ({len(prep['dont_use'])} cells dont_use)")
    times.update(flow.run_orfs(bd, name, threads, out, plat=orfs_platform(plat)))
    res = flow.results_dir(bd, name, orfs_platform(plat))
    so = signoff(plat, res, bd / "signoff", times, out)
    sp = {}
    if spice_corners:
        # one extraction, then one ngspice process per corner, in parallel (as flow.spice does for the arrays)
        from concurrent.futures import ThreadPoolExecutor
        from . import transient, twin_spice
        wd = bd / "signoff" / "spice"
        pex = timed_call(times, "magic_pex", lambda: transient.extract_pex(Path(so["gds"]), DESIGN, wd), name, out)
        with ThreadPoolExecutor(max_workers=len(spice_corners)) as ex:
            sp = timed_call(times, "spice", lambda: dict(zip(spice_corners, ex.map(
                lambda c: twin_spice.run(Path(so["gds"]), c, wd, pex), spice_corners))), name, out)
        for c, r in sp.items():
            flow._say(out, f"block {name}: ngspice {c}: {r['vectors']} vectors, {r['mismatches']} mismatches, "
                      f"energy per operation {r['energy_op_pj']:.3f} pJ (mean of the seeded random vectors)")
    logic, area = cell_area(res, plat)
    times["total"] = round(time.perf_counter() - t_all, 1)
    cmd = f"python -m etchsizer block {DESIGN} --platform {plat}" + (
        f" --spice {','.join(spice_corners)}" if spice_corners else "")
    rep = {"design": name, "platform": plat, "command": cmd, "instances": logic, "cells": sum(logic.values()),
           "area_um2": area, "dont_use": prep["dont_use"], "hs_menu": prep["menu"],
           "drc_count": so["drc"]["count"], "drc_by_rule": so["drc"]["by_rule"],
           "lvs_match": so["lvs"]["match"], "lvs_verdict": so["lvs"]["verdict"], "lvs_problems": so["lvs"]["problems"],
           "lvs_cells_side": so["lvs"]["cells_side"], "gate": so["gate"], "sta": so["sta"],
           "sta_note": None if plat == "ours" else "tt only: ORFS's sky130hs ships no ss Liberty",
           "spice": sp or None, "seconds": times, "gds": so["gds"], "results": str(res), "threads": threads}
    (bd / "report.json").write_text(json.dumps(rep, indent=1, default=str))
    flow._say(out, f"block {name}: {rep['cells']} cells, {area:.1f} um2; DRC {rep['drc_count']}, LVS "
              f"{'match' if rep['lvs_match'] else 'MISMATCH'}, gate {'pass' if so['gate']['passed'] else 'FAIL'}; "
              f"total {times['total']:.1f} s -> {bd / 'report.json'}")
    return rep


def passed(rep: dict) -> bool:
    """Every stage of the report passed (a failing stage is a failure)."""
    ok = rep["drc_count"] == 0 and rep["lvs_match"] and rep["gate"]["passed"]
    return ok and all(s["passed"] for s in (rep["spice"] or {}).values())
