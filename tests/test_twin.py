"""Issue 39: the shifter's static twin and the arrays' idle power (fast; the ORFS runs are `make twin`).

* the RTL (etchsizer/block/rtl/shifter_static.v) against shifter.golden on 4,000 seeded vectors (iverilog),
  and a planted fault in a copy of it is caught;
* the hs menu: the mapping from Liberty functions (every kept hs cell has one of our static cells' functions);
  the models written from Liberty functions;
* the idle power refuses a negative figure (a planted current flowing back into the supply).
"""
from __future__ import annotations

import numpy as np
import pytest

from etchsizer.block import shifter, transient, twin
from etchsizer.errors import EtchError


def test_rtl_matches_golden(tmp_path):
    vecs = twin.vectors()
    assert len(vecs) == 4000 and vecs == twin.vectors()          # seeded: the same vectors every run
    r = twin.simulate([twin.RTL], tmp_path / "rtl", vecs)
    assert r["passed"] and r["vectors"] == 4000 and r["mismatches"] == 0, r


def test_rtl_fault_is_caught(tmp_path):
    bad = tmp_path / "shifter_static.v"
    text = twin.RTL.read_text()
    assert "(16'hFFFF >> amt)" in text
    bad.write_text(text.replace("(16'hFFFF >> amt)", "(16'hFFFF >> k)"))     # the right shift's mask off
    r = twin.simulate([bad], tmp_path / "bad")
    assert not r["passed"] and r["mismatches"] > 0


def test_truth_tables():
    assert twin.truth_table("(A&B)", ["A", "B"]) == 0b1000
    assert twin.truth_table("!(A|B)", ["A", "B"]) == 0b0001
    assert twin.truth_table("(A0&!S) | (A1&S)", ["A0", "A1", "S"]) == \
        sum(1 << r for r in range(8) if ((r >> 1) & 1 if (r >> 2) & 1 else r & 1))
    assert twin.truth_table("1", ["A"]) == 0b11
    with pytest.raises(EtchError, match="operator"):
        twin.verilog_expr("A B")


def test_hs_menu():
    m = twin.hs_menu()
    hs = twin.liberty_cells(twin.hs_libs()["tt"])
    ours = twin.liberty_cells(twin.platform.LIBS["tt"])
    assert set(m["keep"]) | set(m["dont_use"]) == set(hs) and not set(m["keep"]) & set(m["dont_use"])
    for base in ("nand2_1", "nor2_1", "and2_1", "or2_1", "inv_1", "buf_1", "mux2_1", "conb_1"):
        assert f"sky130_fd_sc_hs__{base}" in m["keep"]
    for base in ("nand3_1", "a21oi_1", "xor2_1", "mux2i_1", "nand2b_1", "dfxtp_1", "ebufn_1", "o21ai_1"):
        assert f"sky130_fd_sc_hs__{base}" in m["dont_use"]
    for c, ours_c in m["keep"].items():
        if ours_c != "physical":
            for o in ours_c.split():
                assert twin.signatures(hs[c]) & twin.signatures(ours[o]), (c, o)
    # ours: only the static menu (no dynamic cell, no clocked interface)
    assert "es_qmux_d3lci_1" in twin.our_dont_use() and "es_ctlif_2" in twin.our_dont_use()
    assert "es_nand2_1" in twin.our_static_menu() and "es_nand2_1" not in twin.our_dont_use()


def test_liberty_models(tmp_path):
    nl = tmp_path / "n.v"
    nl.write_text("module top (a, b, y);\n input a, b; output y;\n sky130_fd_sc_hs__nand2_1 u (.A(a), .B(b), .Y(y));\n"
                  "endmodule\n")
    text = twin.liberty_models(nl, twin.hs_libs()["tt"], tmp_path / "m.v").read_text()
    assert "module sky130_fd_sc_hs__nand2_1" in text and "assign Y = " in text


def _wave(i_late):
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 5e-9, -1e-6, i_late)        # ngspice: a drawn supply current is negative
    return t, i


def test_idle_power_positive():
    t, i = _wave(-0.2e-6)
    assert transient.idle_power(t, i, 5e-9, 10e-9, 1.8, "x") == pytest.approx(0.36e-6, rel=1e-6)


def test_idle_power_refuses_negative():
    t, i = _wave(+0.3e-6)                        # planted: current flowing back into the supply
    with pytest.raises(EtchError, match="idle power .* is negative"):
        transient.idle_power(t, i, 5e-9, 10e-9, 1.8, "shifter_d3l tt zeros_idle")


def test_static_deck(tmp_path):
    """The energy bench's deck: every input port driven, the inputs change only between vectors."""
    from etchsizer.block import twin_spice
    ports = [f"d[{i}]" for i in range(16)] + [f"amt[{i}]" for i in range(4)] + ["dir", "rot"] + \
        [f"y[{i}]" for i in range(16)] + ["VDD", "VSS"]
    vecs = transient.vector_list()[:3]
    text, saves = twin_spice.deck(tmp_path / "x.spice", "tt", vecs, ports, tmp_path / "o.data")
    assert "xtop d_0 " in text and " vdd 0 shifter_static" in text and saves[-1] == "i(vvdd)"
    with pytest.raises(EtchError, match="no port for"):
        twin_spice.deck(tmp_path / "x.spice", "tt", vecs, ports[1:], tmp_path / "o.data")
    assert shifter.golden(0xFFFF, 0, 0, 0) == 0xFFFF


def test_report_section():
    """The report's static-twin section from planted figures: each twin with its command, a twin not run says
    so, the hs twin's missing ss corner is named, and the ratios against the full-hs twin."""
    from etchsizer.block import report
    arr = {"d3l": {"design": "shifter_d3l", "command": "python -m etchsizer block shifter_d3l --spice tt,ss",
                   "cells": 218, "area_um2": 4338.0,
                   "corners": {"tt": {"evaluation_ns": 1.057, "precharge_ns": 0.7, "cycle_ns": 1.757,
                                      "energy_op_pj": 9.0, "sta_arrival_ns": 3.0}}}}
    sta = {"tt": {"worst": 1.82, "amt": 1.82, "d": 1.19, "dir": 1.5, "rot": 1.0, "worst_path": "amt[1] -> y[3]"}}
    hs = {"run": True, "design": "shifter_static_hs", "command": "python -m etchsizer block shifter_static --platform hs",
          "cells": 254, "area_um2": 2741.0, "drc": 0, "lvs": "Circuits match uniquely.", "lvs_cells_side": "x",
          "gate_vectors": 4000, "gate_passed": True, "passed": True, "sta": sta,
          "sta_note": "tt only: ORFS's sky130hs ships no ss Liberty", "spice": {"tt": {"energy_op_pj": 4.5}}}
    d = {"arrays": arr, "twins": {"hs": hs, "ours": {"run": False, "command": "python -m etchsizer block "
                                                     "shifter_static --platform ours"}}}
    text = "\n".join(report.twin_markdown(d))
    assert "| static twin, ours | not run |" in text and "--platform ours`" in text
    assert "| static twin, hs | 254 | 2741.0 | tt | 1.820 | 1.190 | 1.820 |" in text
    assert "| static twin, hs | 254 | 2741.0 | ss | tt only" in text
    assert "| shifter_d3l | 0.97 | 1.58 | 2.0 |" in text


def test_twin_config(tmp_path, monkeypatch):
    """The hs twin's config: ORFS's own synthesis from our RTL, the fixed routing seed, no DONT_USE on full hs,
    the KLayout tech file retargeted in the platform copy; the SDC's virtual clock with zero IO delays."""
    import re
    from etchsizer.block import flow
    monkeypatch.setattr(flow, "block_dir", lambda design: tmp_path / design)
    p = twin.prepare("hs")
    cfg = (p["dir"] / "design" / "config.mk").read_text()
    assert f"export VERILOG_FILES = {twin.RTL}" in cfg and "SYNTH_NETLIST_FILES" not in cfg
    assert re.search(rf"^export OR_SEED = {flow.OR_SEED}$", cfg, re.M)
    assert re.search(r"^export DONT_USE_CELLS = $", cfg, re.M) and "export PLATFORM = sky130hs" in cfg
    plat = (p["dir"] / "platform" / "config.mk").read_text()
    assert "sky130hd/sky130hd.lyt" in plat and "$(PLATFORM_DIR)/$(PLATFORM).lyt" not in plat
    sdc = (p["dir"] / "design" / "shifter_static.sdc").read_text()
    assert "create_clock -name vclk -period 10" in sdc and "set_input_delay 0 -clock vclk [all_inputs]" in sdc
    with pytest.raises(EtchError, match="unknown platform"):
        twin.block_name("nokit")


def test_array_power_takes_the_idle_runs(tmp_path, monkeypatch):
    """transient.run: the 10 MHz power's idle part comes from the idle runs (one per case, held to 100 ns), and
    a negative idle power from such a run stops it (planted)."""
    net = "\n".join([".subckt es_buf_2 VGND VPWR VPB VNB A Y", ".ends", ".subckt top VDD VSS pck y0",
                     "Xb0 VSS VDD VDD VSS pck n1 es_buf_2", ".ends"])
    pex = tmp_path / "top.pex.spice"
    pex.write_text(net + "\n")
    calls = []

    def fake(split, design, corner, vecs, ports, wd, name, hold_s=0.0, idle=(2e-7, 5e-7)):
        calls.append((name, hold_s))
        rows = [{"tag": v[4], "match": True, "eval_ps": 100.0, "precharge_ps": 50.0,
                 "energy_pj": {"logic": 1.0, "clock_buffers": 0.5}} for v in vecs[1:] if v[4] != "tail"]
        info = {"run": name}
        if hold_s:
            if idle is None:
                raise EtchError("top tt zeros_idle: idle power -1e-07 W is negative (planted)")
            info["idle_w"] = idle[0] if "zeros" in name else idle[1]
        return rows, info

    monkeypatch.setattr(transient, "_chunk", fake)
    r = transient.run(tmp_path / "x.gds", "top", "tt", tmp_path / "w", pex)
    hold = 1 / transient.F_PAPER_HZ - 2 * transient.HALF_NS["tt"] * 1e-9
    assert [h for _, h in calls if h] == [hold, hold] and r["idle_w"] == {"zeros": 2e-7, "ones": 5e-7}
    assert r["power_10mhz_zeros"]["idle_mw"] == pytest.approx(2e-7 * hold * transient.F_PAPER_HZ * 1e3)
    assert r["power_10mhz_ones"]["total_mw"] == pytest.approx((1.5e-12 * 1e7 + 5e-7 * hold * 1e7) * 1e3)
    monkeypatch.setattr(transient, "_chunk", lambda *a, **k: fake(*a, **k, idle=None))
    with pytest.raises(EtchError, match="negative"):
        transient.run(tmp_path / "x.gds", "top", "tt", tmp_path / "w2", pex)
