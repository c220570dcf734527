"""Issue 6, first increment: the `allcells` block through ORFS on our own platform, signed off.

One flow run (module fixture, timed) feeds every test: Magic DRC drc(full) of the merged GDS is 0,
netgen LVS of the extraction against OpenROAD's powered netlist matches uniquely, OpenSTA reports a
path with our Liberty (tt and ss, routed SPEF), tap and fill cells are placed by the flow, and no kit
cell is in the block. Planted faults on copies of the merged GDS: a routed net cut must fail LVS, a
0.10 um met2 strip must fail DRC.
"""
from __future__ import annotations

import io
import re
import time
from pathlib import Path

import klayout.db as db
import pytest

from etchsizer.cells import library
from etchsizer.block import allcells, flow, platform
from etchsizer.errors import EtchError
from etchsizer.qa import faults
from etchsizer.signoff import magic


@pytest.fixture(scope="module")
def block():
    out = io.StringIO()
    t0 = time.perf_counter()
    rep = flow.run("allcells", threads=2, out=out)
    rep["wall_s"] = time.perf_counter() - t0
    rep["log"] = out.getvalue()
    print(rep["log"])
    print(f"allcells flow + sign-off: {rep['wall_s']:.1f} s wall")
    return rep


def test_flow_stages_are_timed(block):
    # speed is reported (each stage's seconds in the log and report.json), not asserted: see `make array`
    for st in flow.ORFS_STAGES + ("magic_drc", "magic_extract", "netgen_lvs", "sta_tt", "sta_ss"):
        assert st in block["seconds"], st
        assert re.search(rf"block allcells: (orfs )?{st}\s+[\d.]+ s", block["log"]), st


def test_route_used_the_fixed_seed(block):
    """ORFS called OpenROAD's detailed router with flow.OR_SEED and the iteration limit (its log has the command)."""
    logs = flow.block_dir("allcells") / "orfs" / "logs" / "etchsizer" / "allcells" / "base"
    text = (logs / "5_2_route.log").read_text(errors="replace")
    cmd = next((ln for ln in text.splitlines() if ln.startswith("detailed_route ")), "")
    assert f" -or_seed {flow.OR_SEED} " in f"{cmd} ", cmd or "no detailed_route command in 5_2_route.log"
    assert f" -droute_end_iter {flow.DETAILED_ROUTE_END_ITERATION} " in f"{cmd} ", cmd


def test_drc_zero(block):
    assert block["drc_count"] == 0, block["drc_by_rule"]


def test_lvs_match(block):
    assert block["lvs_match"], block["lvs_problems"]
    assert block["lvs_verdict"] == "Circuits match uniquely."


def test_sta_path(block):
    for corner in ("tt", "ss"):
        s = block["sta"][corner]
        assert s["spef"], "no routed SPEF read"
        assert s["startpoint"] and s["endpoint"]
        assert s["arrival_ns"] > 0
        assert "es_" in Path(s["report"]).read_text()  # the path goes through one of our cells
    assert block["sta"]["ss"]["arrival_ns"] >= block["sta"]["tt"]["arrival_ns"]


def test_every_planned_cell_placed_with_taps_and_fill(block):
    inst = block["instances"]
    for c in block["cells"]:
        assert inst.get(c, 0) >= 1, c
    assert any(inst.get(t, 0) >= 1 for t in library.names(roles=("tap",)))
    assert any(inst.get(f, 0) for f in library.names(roles=("fill",)))
    assert not [m for m in inst if not m.startswith(library.PREFIX)], "a master that is not ours"
    # no cell is left out: every logic cell of the library is in the block
    assert block["skipped"] == {} and "left out" not in block["log"]
    assert set(block["cells"]) == {c for c in library.names() if not library.info(c).record.physical_only}


def test_gds_has_no_kit_cell(block):
    ly = db.Layout()
    ly.read(block["gds"])
    names = [c.name for c in ly.each_cell()]
    assert not [n for n in names if n.startswith("sky130_fd_sc")]
    # routing landed on sky130 layers (met1..met5 drawing), not on 1/0..11/0
    top = ly.cell("allcells")
    routed = {f"{ly.get_info(li).layer}/{ly.get_info(li).datatype}" for li in ly.layer_indexes()
              if not top.shapes(li).is_empty()}
    assert {"68/20", "69/20"} <= routed, routed


def test_cut_net_fails_lvs(block, tmp_path):
    cut = faults.cut_net(Path(block["gds"]), "allcells", tmp_path / "cut.gds")
    ext = flow.extract(Path(cut["gds"]), "allcells", tmp_path)
    r = flow.lvs(ext, Path(block["cells_spice"]), Path(block["powered_netlist"]), "allcells", tmp_path)
    assert not r["match"], r


def test_thin_metal_fails_drc(block, tmp_path):
    ly = db.Layout()
    ly.read(block["gds"])
    top = ly.cell("allcells")
    b = top.bbox()
    c = b.center()
    top.shapes(ly.layer(69, 20)).insert(db.Box(c.x - 2000, c.y, c.x + 2000, c.y + 100))
    bad = tmp_path / "thin.gds"
    ly.write(str(bad))
    r = magic.drc(bad, "allcells", tmp_path / "drc")
    assert r["count"] > 0, r


def test_missing_liberty_cell_is_named(tmp_path):
    lib = tmp_path / "partial.lib"
    lib.write_text('library (x) {\n  cell ("es_inv_1") {\n  }\n}\n')
    with pytest.raises(EtchError, match=r"es_buf_1 not in partial\.lib.*make views char"):
        allcells.plan([lib])
    nl = allcells.plan([lib], cells=["es_inv_1", "es_tap"])   # the cells asked for are all there
    assert nl.cells == ["es_inv_1"] and nl.skipped == {}
    assert "module allcells" in nl.verilog and "es_inv_1 u_inv_1" in nl.verilog
    empty = tmp_path / "empty.lib"
    empty.write_text("library (x) {\n}\n")
    with pytest.raises(EtchError, match="no cell is in both"):
        allcells.plan([empty])


SPEF_INV = """*SPEF "ieee 1481-1999"
*DESIGN "top"
*DATE "planted for tests/test_block.py"
*VENDOR "etchsizer"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a I
y O

*D_NET y 2.0
*CONN
*P y O
*I u1:Y O *D es_inv_1
*CAP
1 y 2.0
*RES
1 u1:Y y 10.0
*END
"""


def _sta_case(tmp_path):
    """A routed-results folder of a one-inverter block, as ORFS leaves it (netlist, SDC, SPEF)."""
    res = tmp_path / "res"
    res.mkdir()
    (res / "6_final.v").write_text("module top (a, y);\n  input a;\n  output y;\n  es_inv_1 u1 (.A(a), .Y(y));\n"
                                   "endmodule\n")
    (res / "6_final.sdc").write_text("create_clock -name ck -period 10\nset_input_delay 0 -clock ck [get_ports a]\n"
                                     "set_output_delay 0 -clock ck [get_ports y]\n")
    (res / "6_final.spef").write_text(SPEF_INV)
    return res


def test_sta_without_its_spef_fails(tmp_path):
    """Block STA reads the routed SPEF: without it (or with a garbled one) the stage fails with one line,
    never times the block without its wires. Planted in a folder of its own, no ORFS run."""
    res = _sta_case(tmp_path)
    lib = platform.LIBS["tt"]
    r = flow.sta(res, "top", lib, tmp_path / "ok", "tt")
    assert r["startpoint"] == "a" and r["endpoint"] == "y" and r["spef"] == str(res / "6_final.spef"), r
    assert "read_spef" in (tmp_path / "ok" / "sta_tt.tcl").read_text()
    (res / "6_final.spef").unlink()
    with pytest.raises(EtchError, match="routed SPEF .*6_final.spef is missing") as e:
        flow.sta(res, "top", lib, tmp_path / "nospef", "tt")
    assert "\n" not in str(e.value)
    (res / "6_final.spef").write_text("*SPEF garbled\n*D_NET\n")
    with pytest.raises(EtchError, match="OpenSTA .tt. of top stopped with an error|reported no path"):
        flow.sta(res, "top", lib, tmp_path / "garbled", "tt")


def test_final_def_without_components_fails(tmp_path):
    res = tmp_path / "res"
    res.mkdir()
    with pytest.raises(EtchError, match="final DEF .* is missing"):
        flow.instance_counts(res)
    comp = "COMPONENTS 2 ;\n    - u1 es_inv_1 + PLACED ( 0 0 ) N ;\n    - u2 es_tap + PLACED ( 480 0 ) N ;\nEND COMPONENTS\n"
    (res / "6_final.def").write_text("VERSION 5.8 ;\n" + comp + "END DESIGN\n")
    assert flow.instance_counts(res) == {"es_inv_1": 1, "es_tap": 1}
    (res / "6_final.def").write_text("VERSION 5.8 ;\nDIEAREA ( 0 0 ) ( 10 10 ) ;\n")        # truncated
    with pytest.raises(EtchError, match="no COMPONENTS"):
        flow.instance_counts(res)
    (res / "6_final.def").write_text("VERSION 5.8 ;\n" + comp.replace("COMPONENTS 2", "COMPONENTS 3"))
    with pytest.raises(EtchError, match="COMPONENTS says 3 but lists 2"):
        flow.instance_counts(res)


def test_netlist_and_sdc_shape():
    nl = allcells.plan([platform.LIBS["tt"]], trial=True)
    logic = {c for c in library.names() if not library.info(c).record.physical_only}
    assert set(nl.cells) | set(nl.skipped) == logic
    assert allcells.CLOCK_PORT in nl.clocks  # the dynamic cells' CK pins share the clock port
    assert "create_clock -name ck" in nl.sdc
    for c in nl.cells:
        assert f" {c} u_{c[3:]} (" in nl.verilog


def test_unreachable_pin_is_found():
    pin = ("li1", (1.0, 1.0, 1.21, 1.21))
    free = {"pins": {"A": "INPUT"}, "ports": {"A": [pin]}, "obs": []}
    assert platform.unreachable_pins(free) == []
    over = dict(free, obs=[("met1", (0.0, 1.05, 3.0, 1.15))])  # internal met1 across the pin
    assert platform.unreachable_pins(over) == ["A"]
    near = dict(free, obs=[("met1", (0.0, 1.30, 3.0, 1.47))])  # 0.10 um above the lowest via pad: met1 spacing
    assert platform.unreachable_pins(near) == ["A"]
    clear = dict(free, obs=[("met1", (0.0, 1.60, 3.0, 1.77))])
    assert platform.unreachable_pins(clear) == []


def test_every_library_pin_is_reachable():
    """No li1 signal pin of the cell LEF lies under (or within met1 spacing of) the cell's own met1."""
    bad = {n: b for n, m in platform.lef_macros().items() if (b := platform.unreachable_pins(m))}
    assert bad == {}


def test_pin_placement_clears_met1():
    """pins.via_clear (the generators' pin placement) agrees with the block's reachability check.  Both take the
    router's via stack (an M1M2 via on the L1M1 via, pad 0.32 x 0.26 um, long in x as OpenROAD puts it) at the
    pin's centre and a met1 stub 0.14 um wide from the centre 0.49 um out in one direction (OpenROAD's pin access).
    Pin 1.0-1.21 um, centre 1.105: met1 above must start at 1.105 + 0.13 + 0.14 = 1.375, met1 below end at 0.835,
    met1 to the right start at 1.105 + 0.16 + 0.14 = 1.405, to the left end at 0.805: each limit just met and just
    missed.  A pin whose stack fits only off the centre (met1 0.145 um below a pin 0.21 um tall, the issue-16 faults
    es_qmux_d3lci_1 CI2 and es_qmux_d3lin_1 IN2, DRT-0073) is unreachable.  Boxed in at those limits on three
    sides, the pin needs the stub's way out on the fourth: met1 below must end at 1.105 - 0.49 - 0.14 = 0.475
    (es_qmux_dom_1's CI2 in issue 16, DRT-0073 with its stack clear).  A corner of met1 counts by its Euclidean
    distance to the stack's pad."""
    from etchsizer.cells.pins import via_clear
    from etchsizer.tech.rules import RULES as R
    land = R.nm("ct.1") // 2 + R.nm("ct.4")   # the pin square's half size (1.0 .. 1.21 um below)
    box3 = [(635, 0, 805, 3000), (1405, 0, 1575, 3000), (0, 1375, 3000, 1545)]   # W, E, N at their limits
    for obs, reachable in (([], True), ([(0, 1050, 3000, 1150)], False), ([(0, 1300, 3000, 1470)], False),
                           ([(0, 1370, 3000, 1540)], False), ([(0, 1375, 3000, 1545)], True),
                           ([(0, 670, 3000, 840)], False), ([(0, 665, 3000, 835)], True),
                           ([(1400, 0, 1570, 3000)], False), ([(1405, 0, 1575, 3000)], True),
                           ([(640, 0, 810, 3000)], False), ([(635, 0, 805, 3000)], True),
                           ([(0, 685, 3000, 855)], False), ([(0, 1600, 3000, 1770)], True),
                           (box3, True), (box3 + [(0, 305, 3000, 475)], True), (box3 + [(0, 310, 3000, 480)], False),
                           ([(1365, 1340, 1600, 1600)], True), ([(1345, 1320, 1600, 1600)], False)):
        assert via_clear([("X", db.Box(*o)) for o in obs], 1105, 1105, land) is reachable
        macro = {"pins": {"A": "INPUT"}, "ports": {"A": [("li1", (1.0, 1.0, 1.21, 1.21))]},
                 "obs": [("met1", tuple(v / 1000 for v in o)) for o in obs]}
        assert (platform.unreachable_pins(macro) == []) is reachable
