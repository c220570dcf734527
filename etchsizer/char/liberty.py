"""The Liberty writer: engine results (one dict per cell) -> one sky130-style .lib per corner.

Deterministic: no date line; cells, pins and groups sorted; numbers with 7 significant digits.
Units: ns, pF, V, mA, kohm, nW; internal power tables in pJ (V x pF) per transition.

Merging (arc -> Liberty): arcs with the same (output, related pin, timing_type, when) make
one timing() group; per table point its cell_rise / rise_transition is the largest value over
the group's arcs whose output rises (likewise fall), i.e. the worst sensitising side
condition.  timing_sense is the arcs' common sense, or non_unate if they differ.  Internal
power: one internal_power() per (output, related pin, when), rise_power / fall_power the
largest energy over the arcs whose output rises / falls.  Pin capacitance: the mean, over
the pin's arcs and table points, of the charge drawn on that input edge / vdd.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from ..sim.session import corner_info

PG_TYPES = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
            "VPB": ("nwell", None), "VNB": ("pwell", None)}


def corner_label(corner: str) -> str:
    _, temp, vdd = corner_info(corner)
    t = f"n{abs(temp):02.0f}C" if temp < 0 else f"{temp:03.0f}C"
    return f"{corner}_{t}_{int(vdd)}v{round((vdd - int(vdd)) * 100):02d}"


def lib_name(corner: str, prefix: str = "etchsizer") -> str:
    return f"{prefix}_{corner_label(corner)}"


def lib_filename(corner: str, prefix: str = "etchsizer") -> str:
    return f"{prefix}__{corner_label(corner)}.lib"


def num(x: float) -> str:
    x = float(x)
    if x == 0 or abs(x) < 1e-15:
        return "0"
    return np.format_float_positional(x, precision=7, unique=False, fractional=False, trim="-")


def _list(xs) -> str:
    return '"' + ", ".join(num(x) for x in xs) + '"'


def _table(ind: list[str], kind: str, template: str, i1, i2, values) -> list[str]:
    pad = " " * 4
    out = [f'{ind}{kind} ("{template}") {{', f"{ind}{pad}index_1({_list(i1)});", f"{ind}{pad}index_2({_list(i2)});"]
    rows = [_list(r) for r in values]
    out.append(f"{ind}{pad}values(" + (", \\\n" + ind + pad + "       ").join(rows) + ");")
    out.append(f"{ind}}}")
    return out


def header(corner: str, prefix: str = "etchsizer", comment: str = "") -> list[str]:
    _, temp, vdd = corner_info(corner)
    lab = corner_label(corner)
    ln = lib_name(corner, prefix)
    h = [f'library ("{ln}") {{']
    if comment:
        h.append(f"    /* {comment} */")
    h += [
        '    technology("cmos");',
        '    delay_model : "table_lookup";',
        '    bus_naming_style : "%s[%d]";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    leakage_power_unit : "1nW";',
        '    capacitive_load_unit(1.0, "pf");',
        '    revision : 1.0;',
        '    default_cell_leakage_power : 0.0;',
        '    default_fanout_load : 1.0;',
        '    default_inout_pin_cap : 0.0;',
        '    default_input_pin_cap : 0.0;',
        '    default_output_pin_cap : 0.0;',
        '    default_leakage_power_density : 0.0;',
        f'    default_operating_conditions : "{lab}";',
        f'    operating_conditions ("{lab}") {{',
        f'        voltage : {num(vdd)};',
        '        process : 1.0;',
        f'        temperature : {num(temp)};',
        '        tree_type : "balanced_tree";',
        '    }',
        '    lu_table_template ("del_1_7_7") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1("1, 2, 3, 4, 5, 6, 7");',
        '        index_2("1, 2, 3, 4, 5, 6, 7");',
        '    }',
        '    power_lut_template ("power_outputs_1") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1("1, 2, 3, 4, 5, 6, 7");',
        '        index_2("1, 2, 3, 4, 5, 6, 7");',
        '    }',
        f'    voltage_map("VPWR", {num(vdd)});',
        f'    voltage_map("VPB", {num(vdd)});',
        '    voltage_map("VGND", 0.0);',
        '    voltage_map("VNB", 0.0);',
        '    input_threshold_pct_fall : 50.0;',
        '    input_threshold_pct_rise : 50.0;',
        '    output_threshold_pct_fall : 50.0;',
        '    output_threshold_pct_rise : 50.0;',
        '    slew_derate_from_library : 1.0;',
        '    slew_lower_threshold_pct_fall : 20.0;',
        '    slew_lower_threshold_pct_rise : 20.0;',
        '    slew_upper_threshold_pct_fall : 80.0;',
        '    slew_upper_threshold_pct_rise : 80.0;',
        '    nom_process : 1.0;',
        f'    nom_temperature : {num(temp)};',
        f'    nom_voltage : {num(vdd)};',
    ]
    return h


def _merge_max(arrs):
    return np.maximum.reduce([np.asarray(a, float) for a in arrs])


def cell_lines(r: dict) -> list[str]:
    I = " " * 4
    ind2, ind3, ind4, ind5 = I * 2, I * 3, I * 4, I * 5
    name = r["cell"]
    out = [f'{I}cell ("{name}") {{']
    leak = r["leakage"]
    for l in sorted(leak, key=lambda l: l["when"] or ""):
        if l["when"]:
            out += [f"{ind2}leakage_power () {{", f"{ind3}value : {num(l['nW'])};",
                    f'{ind3}when : "{l["when"]}";', f"{ind2}}}"]
    out.append(f"{ind2}area : {num(r['area'])};")
    out.append(f"{ind2}cell_leakage_power : {num(np.mean([l['nW'] for l in leak]) if leak else 0.0)};")
    for k, v in sorted((r.get("attributes") or {}).items()):
        out.append(f"{ind2}{k} : {v};")
    for pg in sorted(r["pg_pins"]):
        typ, bias = PG_TYPES[pg.upper()]
        out += [f'{ind2}pg_pin ("{pg}") {{', f'{ind3}pg_type : "{typ}";']
        if bias:
            out.append(f'{ind3}related_bias_pin : "{bias}";')
        else:
            out.append(f'{ind3}physical_connection : "device_layer";')
        out += [f'{ind3}voltage_name : "{pg}";', f"{ind2}}}"]
    arcs = r["arcs"]
    slew, load = r["slew_index"], r["load_index"]
    pins = sorted(r["inputs"] + r["outputs"])
    for p in pins:
        out.append(f'{ind2}pin ("{p}") {{')
        if p in r["inputs"]:
            caps = {}
            for e in ("rise", "fall"):
                vals = [float(np.mean(a["pin_cap"])) for a in arcs if a["arc"]["pin"] == p and a["arc"]["in_edge"] == e]
                if vals:
                    caps[e] = float(np.mean(vals))
            if caps:
                out.append(f"{ind3}capacitance : {num(np.mean(list(caps.values())))};")
            out.append(f'{ind3}direction : "input";')
            for e in ("fall", "rise"):
                if e in caps:
                    out.append(f"{ind3}{e}_capacitance : {num(caps[e])};")
            out.append(f"{ind3}max_transition : {num(slew[-1])};")
            out += [f'{ind3}related_ground_pin : "VGND";', f'{ind3}related_power_pin : "VPWR";']
        else:
            out.append(f'{ind3}direction : "output";')
            fn = (r.get("functions") or {}).get(p)
            if fn is not None:
                out.append(f'{ind3}function : "{fn}";')
            mine = [a for a in arcs if a["arc"]["output"] == p]
            # internal power per (related pin, when)
            pkeys = sorted({(a["arc"]["pin"], a["arc"]["when"] or "") for a in mine})
            for pin, when in pkeys:
                grp = [a for a in mine if a["arc"]["pin"] == pin and (a["arc"]["when"] or "") == when]
                out.append(f"{ind3}internal_power () {{")
                for e in ("fall", "rise"):
                    sel = [a["energy"] for a in grp if a["arc"]["out_edge"] == e]
                    if sel:
                        out += _table(ind4, f"{e}_power", "power_outputs_1", slew, load, _merge_max(sel))
                out.append(f'{ind4}related_pin : "{pin}";')
                if when:
                    out.append(f'{ind4}when : "{when}";')
                out.append(f"{ind3}}}")
            if mine:
                out.append(f"{ind3}max_capacitance : {num(load[-1])};")
            out += [f'{ind3}related_ground_pin : "VGND";', f'{ind3}related_power_pin : "VPWR";']
            tkeys = sorted({(a["arc"]["pin"], a["arc"]["timing_type"], a["arc"]["when"] or "") for a in mine})
            for pin, ttype, when in tkeys:
                grp = [a for a in mine if (a["arc"]["pin"], a["arc"]["timing_type"], a["arc"]["when"] or "")
                       == (pin, ttype, when)]
                senses = {a["arc"]["timing_sense"] for a in grp}
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                out.append(f"{ind3}timing () {{")
                for e in ("fall", "rise"):
                    sel = [a for a in grp if a["arc"]["out_edge"] == e]
                    if sel:
                        out += _table(ind4, f"cell_{e}", "del_1_7_7", slew, load, _merge_max([a["delay"] for a in sel]))
                for e in ("fall", "rise"):
                    sel = [a for a in grp if a["arc"]["out_edge"] == e]
                    if sel:
                        out += _table(ind4, f"{e}_transition", "del_1_7_7", slew, load,
                                      _merge_max([a["transition"] for a in sel]))
                out.append(f'{ind4}related_pin : "{pin}";')
                if when:
                    out += [f'{ind4}sdf_cond : "{when}";', f'{ind4}when : "{when}";']
                out += [f'{ind4}timing_sense : "{sense}";', f'{ind4}timing_type : "{ttype}";', f"{ind3}}}"]
        out.append(f"{ind2}}}")
    out.append(f"{I}}}")
    return out


def _wrap(text: str) -> str:
    import textwrap
    return "\n       ".join(textwrap.wrap(text, 104))


POWER_NOTE = _wrap(
    "Internal power (pJ per output edge), the sky130 convention: the supply energy drawn from VPWR and VPB over "
    "the edge's window, less the post-edge state's DC supply current over that window, less 1/2 C_load VDD^2 "
    "(the analysis tool adds 1/2 C_load VDD^2 per output edge as switching power). So rise_power holds the "
    "load's other half plus the cell's own energy, and fall_power goes negative at large loads (as the kit's "
    "inv_1 does). The window runs until the outputs are within 0.05 % of their rail and the supply current has "
    "settled to that DC current, so that a doubled window would move the entry by at most 1 % or 0.2 fJ; a point "
    "whose current has not settled is re-run once with a doubled window, and the entries still settling then "
    "are listed here, when there are any.")


UNCONVERGED = "Internal energy not converged"


def convergence_note(results: list[dict]) -> str:
    """The entries whose supply current still fell as 1/t after the longest window (engine 'unconverged'),
    per cell: how many, and how far a doubled window would move them ('' when every entry converged)."""
    parts = []
    for r in sorted(results, key=lambda r: r["cell"]):
        u = r.get("unconverged") or []
        if u:
            worst = max(u, key=lambda x: x["growth_fj"])
            rel = 100.0 * worst["growth_fj"] / worst["entry_fj"] if worst["entry_fj"] else float("inf")
            parts.append(f"{r['cell']}: {len(u)} entries, up to {worst['growth_fj']:.3g} fJ ({rel:.3g} % of the "
                         "entry)")
    if not parts:
        return ""
    return _wrap(f"{UNCONVERGED} (a stack's inner node still charging as 1/t after a doubled window; doubling it again "
                 "would move the entry by about): " + "; ".join(parts) + ".")


def dynamic_note(results: list[dict]) -> str:
    """The modelling of the dynamic cells among `results`, for the library header ('' if there are none)."""
    dyn = sorted((r for r in results if r.get("protocol")), key=lambda r: r["cell"])
    if not dyn:
        return ""
    lines = [
        "Dynamic cells (domino / D3L; dont_use): each timing arc is measured on the extracted netlist under the cell's "
        "precharge protocol. Every arc's transient starts from the DC operating point of the set-up state (the "
        "inputs that return to rest in every precharge at rest, so the cell precharges; the other inputs already at "
        "their pre-edge values), then the rest inputs move to the pre-edge state, which is held for at least 1.5 ns "
        "and until Z has settled (precharged before an evaluate arc, evaluated before a precharge arc; checked); an "
        "input that evaluated is not pulled back during evaluate. Evaluate arcs (timing_type combinational_rise, or combinational_fall for the P-block): an input "
        "moving in its active direction (rise; fall for the P-block) with the function false before and true after; "
        "every side condition that sensitises it is simulated and the table holds the worst. Precharge arcs "
        "(combinational_fall; combinational_rise for the P-block): the input whose move makes the cell precharge, from "
        "every evaluated state, worst case. timing_sense follows the edges (positive_unate). 'function' is the output "
        "at the end of evaluate when the protocol is kept (it does not describe a return of an input during "
        "evaluate); outside the protocol the cell holds state and an analysis tool that treats it as combinational is "
        "wrong. Leakage: only states whose dynamic node is driven (precharging or evaluated). Pin capacitance: from "
        "the measured edges only (evaluating edges; precharging edges where they are arcs).",
    ]
    for r in dyn:
        p = r["protocol"]
        fn = "; ".join(f"{o} = {f}" for o, f in sorted(p["function"].items()))
        lines.append(f"{r['cell']}: {p.get('statement', '')}; {fn}.")
    import textwrap
    return "\n       ".join(w for l in lines for w in textwrap.wrap(l, 104))


def write(results: list[dict], corner: str, path: Path, prefix: str = "etchsizer", comment: str = "") -> Path:
    """Write the Liberty of `results` (engine dicts of one corner) to `path`; returns the path."""
    for r in results:
        if r["corner"] != corner:
            raise ValueError(f"{r['cell']} was characterized at {r['corner']}, not {corner}")
    comment = (comment + "\n       " if comment else "") + POWER_NOTE
    conv = convergence_note(results)
    if conv:
        comment = comment + "\n       " + conv
    note = dynamic_note(results)
    if note:
        comment = comment + "\n       " + note
    lines = header(corner, prefix, comment)
    for r in sorted(results, key=lambda r: r["cell"]):
        lines.append("")
        lines += cell_lines(r)
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(path)
    return path


def normalise(text: str) -> str:
    """Liberty text with any date line blanked (our writer emits none; a kit-style one would differ)."""
    return re.sub(r'^\s*date\s*:.*$', "date : <normalised>;", text, flags=re.M)


def diff_lines(a: str, b: str) -> list[str]:
    """The lines where two Liberty texts differ after normalise(): the regeneration compare."""
    la, lb = normalise(a).splitlines(), normalise(b).splitlines()
    out = [f"line {i + 1}: {x.strip()!r} != {y.strip()!r}" for i, (x, y) in enumerate(zip(la, lb)) if x != y]
    if len(la) != len(lb):
        out.append(f"{len(la)} lines != {len(lb)} lines")
    return out
