"""Issue 6: the 16-bit shift/rotate array in its two forms (D3L with es_qmux_d3lci_1, domino with
es_qmux_dom_1), from one generator.

* the golden model and the row/control mapping: every amount, direction and type on 64 words (4,096
  vectors) through the generated netlist with our cells' Verilog models (iverilog), both forms, no
  protocol violation; planted faults (a row's IN2 wired one bit off, a control pair swapped) are caught;
* both blocks through ORFS on our platform: Magic DRC drc(full) 0, netgen LVS "Circuits match uniquely"
  against OpenROAD's powered netlist, OpenSTA with our Liberty (pck the real clock, routed SPEF) at tt
  and ss, and the routed netlist (6_final.v) passes the same 4,096 gate-level vectors;
* planted faults on the routed D3L block: a routed net cut fails LVS.
"""
from __future__ import annotations

import io
import re
import time
from pathlib import Path

import pytest

from etchsizer.block import flow, shifter, shifter_sim
from etchsizer.errors import EtchError
from etchsizer.qa import faults

FORMS = tuple(shifter.FORMS)


def test_golden_model():
    g = shifter.golden
    assert g(0x0001, 3, 0, 0) == 0x0008            # left shift
    assert g(0x8001, 1, 0, 0) == 0x0002            # left shift: zero fill, bit 15 lost
    assert g(0x8001, 1, 1, 0) == 0x4000            # right shift
    assert g(0x8001, 1, 0, 1) == 0x0003            # left rotate
    assert g(0x8001, 1, 1, 1) == 0xC000            # right rotate
    assert g(0x1234, 0, 1, 1) == 0x1234 and g(0x1234, 0, 1, 0) == 0x1234
    assert g(0xFFFF, 15, 1, 0) == 0x0001 and g(0xFFFF, 15, 0, 0) == 0x8000
    for d in (0x1234, 0xBEEF):
        for k in range(16):
            assert g(g(d, k, 0, 1), k, 1, 1) == d      # rotate left then right is the identity
    with pytest.raises(EtchError, match="outside 0-15"):
        g(1, 16, 0, 0)


@pytest.mark.parametrize("design", FORMS)
def test_structure(design):
    b, ports = shifter.build(design)
    cells = [i.cell for i in b.insts]
    assert cells.count(shifter.FORMS[design]) == 80
    assert cells.count("es_ctlif_1") == 32 and cells.count("es_ctlif_2") == 8
    q = {i.name: i.pins for i in b.insts if i.cell == shifter.FORMS[design]}
    # rows 1-4: IN1 the bit in place, IN2 the bit 2^(r-1) to the right (a left rotate)
    for r in range(1, 5):
        for i in range(16):
            prev = f"r{r - 1}_{{}}"
            assert q[f"u_q{r}_{i}"]["IN1"] == prev.format(i)
            assert q[f"u_q{r}_{i}"]["IN2"] == prev.format((i - (1 << (r - 1))) % 16)
    assert q["u_q0_0"]["IN1"] == "d0" and q["u_q0_0"]["IN2"] == "d15"
    assert all(q[f"u_q4_{i}"]["Z"] == f"y{i}" for i in range(16))
    # every CI comes from an interface on pck
    ctl = {i.pins["Z"]: i for i in b.insts if i.cell.startswith("es_ctlif")}
    assert all(p["CI1"] in ctl and p["CI2"] in ctl for p in q.values())
    # pck reaches every interface (and every domino foot) through our es_buf_2 tree only
    tree = {shifter.CLOCK_PORT}
    bufs = [i for i in b.insts if i.cell == "es_buf_2"]
    while True:
        new = {i.pins["Y"] for i in bufs if i.pins["A"] in tree} - tree
        if not new:
            break
        tree |= new
    assert all(i.pins["CK"] in tree for i in ctl.values())
    if design == "shifter_dom":
        assert all(p["CK"] in tree for p in q.values())
    # no net but the interfaces' outputs has more than MAX_FANOUT loads
    loads = {}
    for i in b.insts:
        for pin, n in i.pins.items():
            if pin not in ("Y", "Z"):
                loads[n] = loads.get(n, 0) + 1
    assert max(v for n, v in loads.items() if n not in ctl) <= shifter.MAX_FANOUT
    # the flow's SDC times pck as a plain input (virtual clock); sign-off's declares the clock on its port
    assert "create_clock -name pck -period 10\n" in shifter.sdc(design, ports, ideal=False)
    assert "create_clock -name pck -period 10 [get_ports {pck}]" in shifter.sdc(design, ports, ideal=True)


@pytest.mark.parametrize("design", FORMS)
def test_gate_level_generated(design, tmp_path):
    b, ports = shifter.build(design)
    v = tmp_path / f"{design}.v"
    v.write_text(shifter.verilog(design, b, ports))
    r = shifter_sim.run(design, v, tmp_path / "sim")
    assert r["vectors"] == r["expected_vectors"] >= 4096
    assert r["passed"], r["first"]


def test_gate_level_planted_faults(tmp_path):
    design = "shifter_d3l"
    b, ports = shifter.build(design)
    good = shifter.verilog(design, b, ports)
    # a row-2 cell's IN2 one bit off
    bad1 = good.replace(".IN2(r1_3)", ".IN2(r1_4)", 1)
    # row 3's control pair swapped (pass <-> rotate)
    ci1 = re.search(r"u_ci1_r3_0 \(\.A\((\w+)\)", good).group(1)
    ci2 = re.search(r"u_ci2_r3_0 \(\.A\((\w+)\)", good).group(1)
    bad2 = good.replace(f"u_ci1_r3_0 (.A({ci1})", f"u_ci1_r3_0 (.A({ci2})").replace(
        f"u_ci2_r3_0 (.A({ci2})", f"u_ci2_r3_0 (.A({ci1})")
    for k, text in enumerate((bad1, bad2)):
        assert text != good
        v = tmp_path / f"bad{k}.v"
        v.write_text(text)
        r = shifter_sim.run(design, v, tmp_path / f"sim{k}")
        assert not r["passed"] and r["mismatches"] > 0, k


@pytest.fixture(scope="module", params=FORMS)
def block(request):
    out = io.StringIO()
    t0 = time.perf_counter()
    rep = flow.run(request.param, threads=2, out=out)
    rep["wall_s"] = time.perf_counter() - t0
    rep["log"] = out.getvalue()
    print(rep["log"])
    return rep


def test_block_signoff(block):
    d = block["design"]
    assert block["drc_count"] == 0, block["drc_by_rule"]
    assert block["lvs_match"] and block["lvs_verdict"] == "Circuits match uniquely.", block["lvs_problems"]
    for corner in ("tt", "ss"):
        s = block["sta"][corner]
        assert s["spef"] and s["arrival_ns"] > 0
        assert "pck" in Path(s["report"]).read_text()   # the clock is real in sign-off STA
    assert block["sta"]["ss"]["arrival_ns"] >= block["sta"]["tt"]["arrival_ns"]
    assert block["instances"].get(shifter.FORMS[d]) == 80
    for st in flow.ORFS_STAGES + ("magic_drc", "magic_extract", "netgen_lvs", "gate_sim"):
        assert re.search(rf"block {d}: (orfs )?{st}\s+[\d.]+ s", block["log"]), st


def test_block_gate_level_routed(block):
    g = block["gate"]
    assert g["vectors"] >= 4096 and g["passed"], g


# one planted cut is enough (the LVS code is the same for both forms): the D3L block only, the same module
# fixture instance as the D3L block's other tests (no second flow run)
@pytest.mark.parametrize("block", ["shifter_d3l"], indirect=True)
def test_block_cut_net_fails_lvs(block, tmp_path):
    d = block["design"]
    assert d == "shifter_d3l"
    cut = faults.cut_net(Path(block["gds"]), d, tmp_path / "cut.gds")
    ext = flow.extract(Path(cut["gds"]), d, tmp_path)
    r = flow.lvs(ext, Path(block["cells_spice"]), Path(block["powered_netlist"]), d, tmp_path)
    assert not r["match"], r


def test_unknown_shifter_is_refused():
    with pytest.raises(EtchError, match="unknown shifter"):
        shifter.build("shifter_xyz")


# -- the transistor-level bench's own logic (block/transient.py), on hand-made inputs -----------------

def test_split_clock_supply_finds_the_pck_tree():
    from etchsizer.block import transient as T
    net = "\n".join([
        ".subckt es_buf_2 VGND VPWR VPB VNB A Y", "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15", ".ends",
        ".subckt top VDD VSS pck a y",
        "Xb0 VSS VDD VDD VSS pck n1 es_buf_2",      # pck -> n1
        "Xb1 VSS VDD VDD VSS n1 n2 es_buf_2",       # n1 -> n2 (second level)
        "Xb2 VSS VDD VDD VSS a y es_buf_2",         # not on the tree
        ".ends"])
    text, tree = T.split_clock_supply(net, "top")
    assert sorted(tree) == ["Xb0", "Xb1"]
    lines = text.splitlines()
    assert "Xb0 VSS vclk VDD VSS pck n1 es_buf_2" in lines and "Xb1 VSS vclk VDD VSS n1 n2 es_buf_2" in lines
    assert "Xb2 VSS VDD VDD VSS a y es_buf_2" in lines
    assert ".subckt top VDD VSS pck a y vclk" in lines
    # planted fault: without a buffer on pck the split refuses (no tree to measure)
    with pytest.raises(EtchError, match="no es_buf_2 on the pck net"):
        T.split_clock_supply(net.replace("pck n1", "a n1"), "top")


def test_analyse_synthetic_waves():
    """Ideal waveforms of two cycles: the analysis reads the right words, the evaluation and precharge
    times, and the energy; a wrong output bit is a mismatch."""
    import numpy as np
    from etchsizer.block import transient as T
    corner, vdd = "tt", 1.8
    half = T.HALF_NS[corner] * 1e-9
    vecs = [(0x1234, 3, 0, 0, "a"), (0x00F0, 4, 1, 1, "b"), (0, 0, 0, 0, "tail")]
    t = np.linspace(0, len(vecs) * 2 * half, 20001)
    w = {"t": t, "v(pck)": np.zeros_like(t), "i(vvdd)": np.full_like(t, -1e-3), "i(vvclk)": np.zeros_like(t)}
    ramp = T.RAMP_PS * 1e-12
    for i in range(16):
        w[f"v(y{i})"] = np.zeros_like(t)
    delay, pre = 400e-12, 150e-12
    for k, (d, a, r, ro, _) in enumerate(vecs):
        y = shifter.golden(d, a, r, ro)
        up = k * 2 * half + half + ramp / 2 + delay
        down = (k + 1) * 2 * half + ramp / 2 + pre
        for i in range(16):
            if (y >> i) & 1:
                w[f"v(y{i})"] += vdd * ((t >= up) & (t < down))
    rows = T.analyse(w, vecs, corner)
    assert [x["match"] for x in rows[:2]] == [True, True]
    assert rows[0]["eval_ps"] == pytest.approx(400, abs=2) and rows[0]["precharge_ps"] == pytest.approx(150, abs=2)
    assert rows[0]["energy_pj"]["logic"] == pytest.approx(1e-3 * 2 * half * vdd * 1e12, rel=1e-3)
    # planted fault: one output bit stuck at 0 in the second cycle
    assert shifter.golden(0x00F0, 4, 1, 1) & 1
    w["v(y0)"][(t > 2 * half) & (t < 4 * half)] = 0.0
    bad = T.analyse(w, vecs, corner)
    assert not bad[1]["match"] and bad[1]["y"] != bad[1]["expected"]
