"""A cell's delay beside the kit's nearest cell at the load it drives in a routed block (issue 15).

    python -m etchsizer report        (make report, after make array: the routed shifters)

* ``routed_load(cell)``: the largest load that any output of ``cell`` drives in the routed shifter blocks
  (build/block/<design>/, ``make array``): per net, the routed SPEF's wire capacitance (its *D_NET total)
  plus the input capacitance of every load pin from our Liberty (the largest of capacitance,
  rise_capacitance and fall_capacitance over the report's corners). OpenSTA's ``report_net`` on the same
  netlist, Liberty and SPEF must give the same total (``sta_cross_check``), so a SPEF that the parser
  misreads, or one that STA did not read, stops the report instead of passing a wrong load;
* ``delay_vs_kit(cell, pins, loads)``: the report's bench (the characterization engine, input transitions
  samebench.SLEWS_NS, read at samebench.POINT_SLEW_NS) at each load: per input pin and output edge the delay
  (worst over the side conditions), ours on our RC extraction and the kit's nearest cell on its own GDS
  extracted by the same Magic flow, and the ratio ours / kit's;
* ``judge(rows, limit)``: the pass mark: every ratio at every load and corner <= limit.

The parsers (``parse_spef``, ``parse_report_net``) and ``judge`` are pure, so that the tests feed them
planted files (tests/cases/routed_load/).
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from ..errors import EtchError
from ..tools import BUILD, PROJECT

CELL = "es_mux2_1"
PINS = ("A0", "A1")
LIMIT = 1.2
# STA prints capacitances with 5 digits (pF); the SPEF total and the Liberty pin caps are summed here
STA_TOL_PF = 2e-5


# ------------------------------------------------------------------ the load, from the routed SPEF

def _unescape(name: str) -> str:
    """A SPEF name as the netlist writes it: the escaping backslash dropped (``y\\[0\\]`` -> ``y[0]``)."""
    return re.sub(r"\\(.)", r"\1", name)


_C_UNITS = {"FF": 1e-3, "PF": 1.0, "NF": 1e3, "UF": 1e6}


def parse_spef(text: str) -> dict:
    """{net: {"cap_pf": total capacitance of the net's wire, "conns": [{"inst", "pin", "dir", "cell"}]}}.

    Reads the header's *C_UNIT, the *NAME_MAP, and of every *D_NET its total and its *CONN section
    (*I instance pins with direction and *D master, *P ports with cell None)."""
    scale, names, nets = None, {}, {}
    section, net = None, None
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "*C_UNIT":
            if len(t) < 3 or t[2].upper() not in _C_UNITS:
                raise EtchError(f"SPEF: unknown *C_UNIT {' '.join(t[1:])}")
            scale = float(t[1]) * _C_UNITS[t[2].upper()]
        elif t[0] == "*NAME_MAP":
            section = "map"
        elif t[0] == "*D_NET":
            if scale is None:
                raise EtchError("SPEF: a *D_NET before the *C_UNIT line")
            net = {"cap_pf": float(t[2]) * scale, "conns": []}
            nets[t[1]] = net
            section = "net"
        elif t[0] == "*CONN":
            section = "conn"
        elif t[0] == "*END":
            section, net = None, None
        elif section == "map" and t[0][1:].isdigit() and len(t) == 2:
            names[t[0]] = _unescape(t[1])
        elif section == "conn" and t[0] == "*I" and len(t) >= 3:
            inst, _, pin = t[1].rpartition(":")
            cell = t[t.index("*D") + 1] if "*D" in t[:-1] else None
            net["conns"].append({"inst": inst, "pin": pin, "dir": t[2], "cell": cell})
        elif section == "conn" and t[0] == "*P" and len(t) >= 3:
            net["conns"].append({"inst": None, "pin": t[1], "dir": t[2], "cell": None})
        elif t[0].startswith("*") and not t[0][1:].isdigit() and section in ("map", "conn"):
            section = None if section == "map" else "net"
    if not nets:
        raise EtchError("SPEF: no *D_NET section")
    name = lambda s: names.get(s, _unescape(s))
    for n in nets.values():
        for c in n["conns"]:
            if c["inst"] is not None:
                c["inst"] = name(c["inst"])
            else:
                c["pin"] = name(c["pin"])
    return {name(k): v for k, v in nets.items()}


def pin_cap(libs: list[Path], cell: str, pin: str) -> dict:
    """Input capacitance of cell/pin (pF) per output transition of the driver, {"rise", "fall"}: the
    Liberty's rise_ and fall_capacitance (else its capacitance), the largest over the files given."""
    from ..char import libparse
    out = {"rise": 0.0, "fall": 0.0}
    for lib in libs:
        p = libparse.cell_block(lib, cell).find("pin", pin)
        if len(p) != 1:
            raise EtchError(f"{lib}: {cell} has no pin {pin}")
        base = p[0].attr("capacitance")
        for k in out:
            v = p[0].attr(f"{k}_capacitance", base)
            if v is None:
                raise EtchError(f"{lib}: {cell}/{pin} has no capacitance")
            out[k] = max(out[k], float(v))
    return out


def driven_loads(nets: dict, cell: str, caps) -> list[dict]:
    """Every net driven by an output of ``cell``, the worst first: wire (the SPEF's total), pins (the larger
    of the rise and fall sums of ``caps(cell, pin)``, as OpenSTA's report_net takes them) and the total.
    A top-level port adds no pin capacitance (the block's SDC sets no load on it)."""
    rows = []
    for net, n in nets.items():
        drv = [c for c in n["conns"] if c["cell"] == cell and c["dir"] == "O"]
        if not drv:
            continue
        loads = [c for c in n["conns"] if c["dir"] == "I" and c["cell"] is not None]
        per = [caps(c["cell"], c["pin"]) for c in loads]
        pins = max(sum(p[k] for p in per) for k in ("rise", "fall")) if per else 0.0
        rows.append({"net": net, "driver": f"{drv[0]['inst']}/{drv[0]['pin']}", "wire_pf": n["cap_pf"],
                     "pins_pf": pins, "total_pf": n["cap_pf"] + pins,
                     "loads": [f"{c['inst']}/{c['pin']} ({c['cell']})" for c in loads]})
    return sorted(rows, key=lambda r: (-r["total_pf"], r["net"]))


# ------------------------------------------------------------------ the same nets through OpenSTA

def parse_report_net(text: str) -> dict:
    """OpenSTA ``report_net`` blocks -> {net: {"pins_pf", "wire_pf", "total_pf"}} (a "lo-hi" range: hi)."""
    def val(s: str) -> float:
        return max(float(v) for v in re.findall(r"[\d.]+(?:[eE][+-]?\d+)?", s))
    out = {}
    for m in re.finditer(r"^Net (\S+)\s*\n\s*Pin capacitance:\s*(\S+)\s*\n\s*Wire capacitance:\s*(\S+)\s*\n"
                         r"\s*Total capacitance:\s*(\S+)", text, re.M):
        out[m.group(1)] = {"pins_pf": val(m.group(2)), "wire_pf": val(m.group(3)), "total_pf": val(m.group(4))}
    return out


def sta_report_nets(netlist: Path, spef: Path, design: str, lib: Path, cell: str, wd: Path) -> str:
    """OpenSTA: report_net of every net driven by an output of ``cell`` in the routed netlist."""
    from ..signoff._run import run_stage
    from ..tools import which
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    rep = wd / f"{cell}_nets.rpt"
    tcl = wd / f"{cell}_nets.tcl"
    tcl.write_text(f"""
read_liberty {{{lib}}}
read_verilog {{{netlist}}}
link_design {design}
read_spef {{{spef}}}
set f [open {{{rep}}} w]
close $f
foreach c [get_cells * -filter "ref_name == {cell}"] {{
  foreach p [get_pins -of_objects $c -filter "direction == output"] {{
    report_net -digits 5 [get_full_name [get_nets -of_objects $p]] >> {{{rep}}}
  }}
}}
exit
""")
    log_text, _ = run_stage([which("sta"), "-no_init", "-no_splash", "-exit", str(tcl)], wd, f"sta_{cell}_nets")
    if not rep.is_file():
        raise EtchError(f"OpenSTA wrote no {rep}: see {wd}/sta_{cell}_nets.log")
    return rep.read_text()


def sta_cross_check(rows: list[dict], sta: dict, where: str) -> None:
    """Our SPEF + Liberty loads against OpenSTA's report_net of the same nets: the same nets, the same wire
    and total within STA's printed digits (the pins with the Liberty of STA's run)."""
    ours = {r["net"] for r in rows}
    if ours != set(sta):
        raise EtchError(f"{where}: the SPEF's nets ({', '.join(sorted(ours))}) are not OpenSTA's "
                        f"({', '.join(sorted(sta))})")
    for r in rows:
        s = sta[r["net"]]
        for k in ("wire_pf", "total_pf"):
            if abs(r[k] - s[k]) > STA_TOL_PF:
                raise EtchError(f"{where}: net {r['net']}: {k} {r[k]:.5f} pF from the SPEF and Liberty, "
                                f"{s[k]:.5f} pF from OpenSTA: the SPEF parse or STA's read is wrong")


def routed_load(cell: str = CELL, designs: tuple[str, ...] | None = None, corners=("tt", "ss")) -> dict:
    """The largest load that an output of ``cell`` drives in the routed shifter blocks that exist: per net
    the largest total over the corners' Liberty files, each corner's checked against OpenSTA's."""
    from ..block import flow, platform, shifter
    designs = designs or tuple(shifter.FORMS)
    per, missing = {}, []
    for d in designs:
        res = flow.results_dir(flow.block_dir(d), d)
        spef, v = res / "6_final.spef", res / "6_final.v"
        if not (spef.is_file() and v.is_file()):
            missing.append(d)
            continue
        nets = parse_spef(spef.read_text())
        worst: dict = {}
        for c in corners:
            lib = platform.LIBS[c]
            rows = driven_loads(nets, cell, lambda m, p: pin_cap([lib], m, p))
            text = sta_report_nets(v, spef, d, lib, cell, BUILD / "report" / "routed" / d / c)
            sta_cross_check(rows, parse_report_net(text), f"{d} at {c} ({spef})")
            for r in rows:
                if r["net"] not in worst or r["total_pf"] > worst[r["net"]]["total_pf"]:
                    worst[r["net"]] = {**r, "corner": c}
        if worst:
            top = max(worst.values(), key=lambda r: r["total_pf"])
            per[d] = {"spef": str(spef.relative_to(PROJECT) if PROJECT in spef.parents else spef),
                      "nets": len(worst), "worst": top}
    if not per:
        return {"cell": cell, "load_pf": None, "blocks": {}, "missing": missing}
    d, w = max(per.items(), key=lambda kv: kv[1]["worst"]["total_pf"])
    return {"cell": cell, "load_pf": round(w["worst"]["total_pf"], 6), "design": d, "net": w["worst"]["net"],
            "blocks": per, "missing": missing}


# ------------------------------------------------------------------ the delay on the report's bench

def arc_delays(r: dict, pins, slew_ns: float, loads_pf) -> dict:
    """{(pin, out_edge, load): delay ps}: worst over side conditions, from an engine result at ``slew_ns``."""
    i = list(r["slew_index"]).index(slew_ns)
    out: dict = {}
    for a in r["arcs"]:
        arc = a["arc"]
        if arc["pin"] not in pins:
            continue
        for L in loads_pf:
            j = list(r["load_index"]).index(L)
            k = (arc["pin"], arc["out_edge"], L)
            out[k] = max(out.get(k, 0.0), a["delay"][i][j] * 1e3)
    return out


def compare(ours: dict, kit: dict, pin_map: dict) -> list[dict]:
    """Rows of (pin, out edge, load): ours, the kit's (its pin by ``pin_map``) and the ratio."""
    rows = []
    for (pin, edge, L), d in sorted(ours.items(), key=lambda kv: (kv[0][2], kv[0][0], kv[0][1])):
        k = kit.get((pin_map.get(pin, pin), edge, L))
        if k is None:
            raise EtchError(f"the kit's cell has no arc {pin_map.get(pin, pin)} -> {edge} at {L} pF")
        rows.append({"pin": pin, "out_edge": edge, "load_pf": L, "ours_ps": round(d, 1), "kit_ps": round(k, 1),
                     "ratio": d / k})
    return rows


def judge(rows: list[dict], limit: float = LIMIT) -> dict:
    """Pass when every ratio <= limit; the worst row either way."""
    if not rows:
        raise EtchError("no delay rows to judge")
    worst = max(rows, key=lambda r: r["ratio"])
    return {"limit": limit, "passed": all(r["ratio"] <= limit for r in rows), "worst": worst}


def delay_vs_kit(cell: str, loads_pf: list[float], pins=PINS, corners=None, jobs: int | None = None,
                 out=sys.stdout) -> dict:
    """``cell`` and the kit's nearest cell on the report's bench read at ``loads_pf`` (the table's loads: the
    report's, samebench.LOADS_PF, and these): rows and the pass mark per corner."""
    from ..char import run
    from ..views.datasheet import kit_nearest
    from . import samebench as L
    corners = corners or L.CORNERS
    kit, pin_map = kit_nearest(cell)
    loads = sorted(set(loads_pf))
    table = sorted(set(L.LOADS_PF) | set(loads))
    wd = BUILD / "report" / "routed" / "bench"
    tasks = []
    for c in corners:
        tasks.append((str(L.spec_file("ours", cell, c, wd, loads=table)), cell, c))
        tasks.append((str(L.spec_file("kit", kit, c, wd, loads=table)), kit, c))
    res = run.run_tasks(tasks, jobs, out, workdir=wd)
    by = {(r["cell"], r["corner"]): r for r in res}
    kit_pins = tuple(pin_map.get(p, p) for p in pins)
    outp: dict = {"cell": cell, "kit": kit, "pins": list(pins), "slew_ns": L.POINT_SLEW_NS, "loads_pf": loads,
                  "corners": {}}
    for c in corners:
        rows = compare(arc_delays(by[cell, c], pins, L.POINT_SLEW_NS, loads),
                       arc_delays(by[kit, c], kit_pins, L.POINT_SLEW_NS, loads), pin_map)
        outp["corners"][c] = {"rows": rows, **judge(rows)}
    outp["passed"] = all(v["passed"] for v in outp["corners"].values())
    return outp


def collect(cell: str = CELL, jobs: int | None = None, out=sys.stdout) -> dict:
    """The routed load and the delay beside the kit at the report's point load and at that load."""
    from . import samebench as L
    load = routed_load(cell)
    loads = [L.POINT_LOAD_PF] + ([load["load_pf"]] if load["load_pf"] else [])
    d = delay_vs_kit(cell, loads, jobs=jobs, out=out)
    return {"routed_load": load, **d}


def markdown(d: dict) -> list[str]:
    ld = d["routed_load"]
    L = ["", f"## {d['cell']} A -> Y beside {d['kit']} at the routed load (issue 15)", ""]
    if ld["load_pf"] is None:
        L += [f"No routed shifter block in build/block ({', '.join(ld['missing'])}): run `make array` first; "
              "only the point load is measured.", ""]
    else:
        blocks = "; ".join(f"{k}: {v['nets']} nets, worst {v['worst']['net']} {v['worst']['total_pf'] * 1e3:.2f} fF "
                           f"(wire {v['worst']['wire_pf'] * 1e3:.2f}, pins {v['worst']['pins_pf'] * 1e3:.2f})"
                           for k, v in ld["blocks"].items())
        L += [f"The load: the largest that any {d['cell']} output drives in the routed shifters, the SPEF's wire "
              f"capacitance plus the load pins' from our Liberty (OpenSTA's report_net agrees): "
              f"{ld['load_pf'] * 1e3:.2f} fF ({ld['design']}, net {ld['net']}). {blocks}.", ""]
    L += [f"The report's bench (input transition {d['slew_ns']} ns), delay 50 %-50 % per input pin and output "
          f"edge, worst over the side conditions; pass mark: every ratio <= {LIMIT}.", "",
          "| corner | pin | output edge | load fF | ours ps | kit ps | ratio |", "|---|---|---|---|---|---|---|"]
    for c, v in d["corners"].items():
        for r in v["rows"]:
            L.append(f"| {c} | {r['pin']} | {r['out_edge']} | {r['load_pf'] * 1e3:.2f} | {r['ours_ps']} | "
                     f"{r['kit_ps']} | {r['ratio']:.3f} |")
    L += ["", "Worst ratio: " + "; ".join(f"{c}: {v['worst']['ratio']:.3f} ({v['worst']['pin']} {v['worst']['out_edge']} at "
                                          f"{v['worst']['load_pf'] * 1e3:.2f} fF), {'pass' if v['passed'] else 'FAIL'}"
                                          for c, v in d["corners"].items()), ""]
    return L


if __name__ == "__main__":
    # python -m etchsizer.report.routed [-j N]: this section alone (progress on stderr), as make report writes it
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=None)
    d = collect(jobs=ap.parse_args().jobs, out=sys.stderr)
    print("\n".join(markdown(d)))
    print(json.dumps(d, indent=1), file=sys.stderr)
