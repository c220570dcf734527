"""The kit's nearest cells, measured by our own benches on their own layout.

A kit cell is used read-only as a reference, never as a starting point: its GDS is extracted where it
lies by the same Magic RC flow as our cells (``char.kit.extract_kit``), and the result is measured by
the same bench as the cell it is set beside.

* ``qmux_reference(corner)``: sky130_fd_sc_hd__a22o_1 (X = A1&A2 | B1&B2) through the dynamic cells'
  ``measure`` bench (sim/dynamic.py, the sizing loop's bench): a wrapper subcircuit of our own
  (build/kit/es_ref_a22o_1/) gives it the qmux pins (CI1 = A1, IN1 = A2, CI2 = B1, IN2 = B2, Z = X)
  and a plain Verilog model of the same function; the protocol is qmux_d3lin's (IN1 and IN2 at 0 in
  precharge), so its "precharge time" is the static gate's output falling when IN1 and IN2 fall, and
  its node is the AOI node (the gate of the output inverter, found in the netlist).
"""
from __future__ import annotations

from pathlib import Path

from ..errors import EtchError
from ..tools import BUILD
from ..cells.ports import subckt_ports

KIT = "sky130_fd_sc_hd__"
# our reference name -> (kit cell, the family whose protocol and pins (its record's kit pins) it takes,
# function of our pins)
QMUX_REF = ("es_ref_a22o_1", f"{KIT}a22o_1", "qmux_d3lin", "(CI1 & IN1) | (CI2 & IN2)")
PG = ("VGND", "VNB", "VPB", "VPWR")


def kit_dir(name: str) -> Path:
    return BUILD / "kit" / name


def extracted(kit_cell: str) -> Path:
    """The kit cell's RC netlist from our Magic flow (extracted once into build/kit/<cell>/)."""
    from ..char.kit import extract_kit
    rc = kit_dir(kit_cell) / kit_cell / f"{kit_cell}.rc.spice"
    if not rc.is_file():
        rc = extract_kit(kit_cell, kit_dir(kit_cell))
    return rc


def inverter_input(text: str, out: str) -> str:
    """The (sub-)node at the gate of the devices that drive `out`: a static cell's internal node."""
    gates = set()
    for line in text.splitlines():
        t = line.split()
        if len(t) > 5 and t[0][:1] in "xX" and out in (t[1].split(".")[0], t[3].split(".")[0]):
            gates.add(t[2])
    if not gates:
        raise EtchError(f"no device drives {out} in the netlist: is it the cell's output?")
    return sorted(gates)[0]


def wrapper(ref=QMUX_REF) -> tuple[Path, Path, list[str], str]:
    """Write the reference's wrapper netlist and Verilog model; returns (netlist, model, ports, node)."""
    from ..cells import registry
    name, kit_cell, family, function = ref
    pins = registry.get(family).kit.pins
    rc = extracted(kit_cell)
    text = rc.read_text()
    kports = subckt_ports(rc, kit_cell)
    back = {k: o for o, k in pins.items()}
    ours = sorted(o for o in pins) + list(PG)
    for p in kports:
        if p not in back and p not in PG:
            raise EtchError(f"{kit_cell} port {p} has no pin in the reference map: add it to the family's kit pins")
    node = "xa." + inverter_input(text, pins["Z"]).lower()
    d = kit_dir(name)
    d.mkdir(parents=True, exist_ok=True)
    net = d / f"{name}.spice"
    body = [f"* {name}: our wrapper of {kit_cell} (extracted by our Magic RC flow from the kit's GDS)",
            text.replace(".end\n", "\n") if text.rstrip().endswith(".end") else text,
            f".subckt {name} {' '.join(ours)}",
            f"xa {' '.join(back.get(p, p) for p in kports)} {kit_cell}",
            ".ends"]
    ins = [p for p in sorted(pins) if p != "Z"]
    model = d / f"{name}.v"
    model.write_text(f"// {name}: the function of {kit_cell} on qmux pins (reference for the benches)\n"
                     f"module {name} ({', '.join('input ' + i for i in ins)}, output Z);\n"
                     f"  assign Z = {function};\nendmodule\n")
    tmp = net.with_suffix(".tmp")
    tmp.write_text("\n".join(body) + "\n")
    tmp.replace(net)
    return net, model, ours, node


def qmux_reference(corner: str = "tt", workdir: Path | None = None) -> dict:
    """a22o_1 through the dynamic `measure` bench at `corner` (one session, in its own process)."""
    from ..sim import dynamic
    from ..cells import registry
    name, kit_cell, family, _ = QMUX_REF
    rec = registry.get(family)
    pins = rec.kit.pins
    net, model, ports, node = wrapper()
    wd = Path(workdir or kit_dir(name) / f"measure_{corner}")
    r = dynamic.corner_suite(net, name, ports, corner, wd, tests=("measure",), model_v=model,
                             spec=rec.protocol, node=node)
    r["kit_cell"], r["pins"], r["node"] = kit_cell, pins, node
    return r
