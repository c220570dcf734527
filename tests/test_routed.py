"""es_mux2_1 beside the kit's mux2_1 at the routed shifters' worst mux load (issue 15): the parts that decide
the numbers, on planted files (tests/cases/routed_load/: a SPEF written by hand, kept as planted.spef.txt
since the project commits no .spef, two Liberty files, OpenSTA's report_net output and the netlist that goes
with them)."""
from __future__ import annotations

from pathlib import Path

import pytest

from etchsizer.errors import EtchError
from etchsizer.report import routed

CASE = Path(__file__).resolve().parent / "cases" / "routed_load"
LIBS = {"tt": CASE / "tt.lib", "ss": CASE / "ss.lib"}


def _caps(corner):
    return lambda cell, pin: routed.pin_cap([LIBS[corner]], cell, pin)


def test_spef_is_read_with_its_unit_and_name_map():
    nets = routed.parse_spef((CASE / "planted.spef.txt").read_text())
    assert set(nets) == {"m_0", "m_1", "y[3]", "n_1"}
    assert nets["m_1"]["cap_pf"] == pytest.approx(0.00425)          # *C_UNIT 1 FF
    assert {(c["inst"], c["pin"], c["dir"], c["cell"]) for c in nets["m_1"]["conns"]} == {
        ("u_m_1", "Y", "O", "es_mux2_1"), ("u_ci1_r1_0", "A", "I", "es_ctlif_2"), ("u_n_0", "A", "I", "es_inv_1")}
    assert {"inst": None, "pin": "y[3]", "dir": "O", "cell": None} in nets["y[3]"]["conns"]
    with pytest.raises(EtchError, match="C_UNIT"):
        routed.parse_spef((CASE / "planted.spef.txt").read_text().replace("*C_UNIT 1 FF", "*C_UNIT 1 XF"))


def test_load_is_the_wire_and_the_larger_transition_sum_of_the_pins():
    nets = routed.parse_spef((CASE / "planted.spef.txt").read_text())
    rows = routed.driven_loads(nets, "es_mux2_1", _caps("tt"))
    assert [r["net"] for r in rows] == ["m_1", "m_0", "y[3]"]        # worst first; n_1 is an inverter's
    m1 = rows[0]
    # rise: 8.3 + 2.8 fF, fall: 8.1 + 2.8 fF (es_inv_1 has capacitance only): the rise sum
    assert m1["pins_pf"] == pytest.approx(0.0111) and m1["total_pf"] == pytest.approx(0.01535)
    # at ss the ctlif's fall capacitance is the larger: 8.6 + 2.9 fF
    assert routed.driven_loads(nets, "es_mux2_1", _caps("ss"))[0]["total_pf"] == pytest.approx(0.01575)
    # a top-level port adds its wire only
    assert rows[2]["pins_pf"] == 0.0 and rows[2]["total_pf"] == pytest.approx(0.003)


def test_report_net_is_read_at_the_top_of_its_ranges():
    sta = routed.parse_report_net((CASE / "report_net_tt.txt").read_text())
    assert sta["m_1"] == pytest.approx({"pins_pf": 0.0111, "wire_pf": 0.00425, "total_pf": 0.01535})
    assert sta["y[3]"]["total_pf"] == pytest.approx(0.003)


def test_our_load_must_agree_with_opensta():
    nets = routed.parse_spef((CASE / "planted.spef.txt").read_text())
    rows = routed.driven_loads(nets, "es_mux2_1", _caps("tt"))
    text = (CASE / "report_net_tt.txt").read_text()
    routed.sta_cross_check(rows, routed.parse_report_net(text), "planted")
    # a wire 0.1 fF off (a SPEF misread, or one STA did not read) stops the report
    bad = text.replace("Wire capacitance: 0.00425", "Wire capacitance: 0.00435")
    with pytest.raises(EtchError, match="m_1: wire_pf"):
        routed.sta_cross_check(rows, routed.parse_report_net(bad), "planted")
    # so does a net STA does not list
    with pytest.raises(EtchError, match="not OpenSTA's"):
        routed.sta_cross_check(rows, routed.parse_report_net(text.split("Net y[3]")[0]), "planted")
    # and the ss pins against STA's tt report
    with pytest.raises(EtchError, match="total_pf"):
        routed.sta_cross_check(routed.driven_loads(nets, "es_mux2_1", _caps("ss")), routed.parse_report_net(text),
                               "planted")


def test_routed_load_is_the_worst_over_blocks_and_corners(monkeypatch, tmp_path):
    import shutil
    from etchsizer.block import flow, platform
    res = tmp_path / "shifter_d3l_results"           # the routed block's results folder, as the flow leaves it
    shutil.copytree(CASE, res)
    (res / "planted.spef.txt").rename(res / "6_final.spef")
    monkeypatch.setattr(flow, "results_dir", lambda bd, d: res if d == "shifter_d3l" else tmp_path / d)
    monkeypatch.setattr(platform, "LIBS", LIBS)
    seen = []

    def sta(v, spef, design, lib, cell, wd):
        seen.append((design, Path(lib).stem))
        return (CASE / f"report_net_{Path(lib).stem}.txt").read_text()
    monkeypatch.setattr(routed, "sta_report_nets", sta)
    r = routed.routed_load("es_mux2_1", ("shifter_d3l", "shifter_dom"))
    assert r["load_pf"] == pytest.approx(0.01575) and r["design"] == "shifter_d3l" and r["net"] == "m_1"
    assert r["blocks"]["shifter_d3l"]["worst"]["corner"] == "ss" and r["missing"] == ["shifter_dom"]
    assert seen == [("shifter_d3l", "tt"), ("shifter_d3l", "ss")]
    # no routed block at all: no load, and the report says which are missing
    monkeypatch.setattr(flow, "results_dir", lambda bd, d: tmp_path / d)
    assert routed.routed_load("es_mux2_1", ("shifter_d3l",)) == {"cell": "es_mux2_1", "load_pf": None, "blocks": {},
                                                                   "missing": ["shifter_d3l"]}


def _result(pin_out, delays):
    """An engine result with a 2 x 2 table per arc: delays[(pin, edge, side)] at slew 0.05 ns, loads 5 / 20 fF."""
    arcs = []
    for (pin, edge, side), (d5, d20) in delays.items():
        arcs.append({"arc": {"pin": pin, "out_edge": edge, "output": pin_out, "side": side},
                     "delay": [[0.0, 0.0], [d5, d20]]})
    return {"slew_index": [0.01, 0.05], "load_index": [0.005, 0.02], "arcs": arcs}


def test_ratio_past_the_limit_fails():
    ours = _result("Y", {("A0", "rise", "S=0"): (0.150, 0.240), ("A0", "rise", "S=0,A1=1"): (0.155, 0.260),
                         ("A0", "fall", "S=0"): (0.100, 0.200), ("S", "fall", "A0=1"): (0.900, 0.900)})
    kit = _result("X", {("A0", "rise", "S=0"): (0.140, 0.210), ("A0", "fall", "S=0"): (0.100, 0.170)})
    o = routed.arc_delays(ours, ("A0",), 0.05, [0.005, 0.02])
    assert o[("A0", "rise", 0.005)] == pytest.approx(155.0)         # worst over the side conditions; S not taken
    rows = routed.compare(o, routed.arc_delays(kit, ("A0",), 0.05, [0.005, 0.02]), {"Y": "X"})
    by = {(r["pin"], r["out_edge"], r["load_pf"]): r["ratio"] for r in rows}
    assert by == pytest.approx({("A0", "fall", 0.005): 1.0, ("A0", "rise", 0.005): 155 / 140,
                                ("A0", "fall", 0.02): 200 / 170, ("A0", "rise", 0.02): 260 / 210})
    j = routed.judge(rows)
    assert not j["passed"] and j["worst"]["load_pf"] == 0.02 and j["worst"]["out_edge"] == "rise"   # 260 / 210 = 1.24
    assert routed.judge([r for r in rows if r["out_edge"] == "fall"])["passed"]            # 200 / 170 = 1.18
    assert routed.judge([dict(rows[0], ratio=1.2)])["passed"]                             # the limit itself passes
    assert not routed.judge([dict(rows[0], ratio=1.201)])["passed"]
    with pytest.raises(EtchError, match="no arc"):
        routed.compare(o, {}, {"Y": "X"})
