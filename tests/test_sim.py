"""Tests of the ngspice layer (etchsizer.sim) on hand-written cells in tests/cases/.

ngspice, libngspice, iverilog and the sky130A kit are required: nothing here skips.
Every bench runs isolated (a spawn subprocess with its own libngspice session, one
model load); they are started together from threads so the ~5 s model loads overlap.
One test (test_session_in_process) uses the pytest process's own session.
"""
from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from etchsizer.errors import EtchError  # noqa: E402
from etchsizer.tools import nproc  # noqa: E402
from etchsizer.sim import bench as B  # noqa: E402
from etchsizer.sim import session as S  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
INV = CASES / "inv.spice"
NAND = CASES / "nand2.spice"
TIE = CASES / "tie.spice"
MODELS = CASES / "models.v"
INV_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
NAND_PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
TIEHI_PORTS = ["VGND", "VNB", "VPB", "VPWR", "HI"]
TIELO_PORTS = ["VGND", "VNB", "VPB", "VPWR", "LO"]
FILL_PORTS = ["VGND", "VNB", "VPB", "VPWR"]
TIE_UA = 10.0        # a pfet/nfet tie of w=1.12/0.74 passes this at tt and ss; w=0.42/l=5 fails at 1 uA
KIT_TIE_UA = 100.0   # the kit's resistor tie conb_1 stays within 1 % at 1 mA
LEAK_NA = 1.0


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    wd = tmp_path_factory.mktemp("sim")
    from etchsizer.tools import kit_file
    kit_hd = kit_file("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    jobs = {
        "inv_tt": lambda: B.logic_bench(INV, "tinv", INV_PORTS, ["A"], ["Y"], "tt", workdir=wd / "inv_tt"),
        "inv_ss": lambda: B.logic_bench(INV, "tinv", INV_PORTS, ["A"], ["Y"], "ss", workdir=wd / "inv_ss"),
        "nand_tt": lambda: B.cell_benches(NAND, "tnand2", NAND_PORTS, "tt", wd / "nand_tt", inputs=["A", "B"],
                                          outputs=["Y"], leakage_limit_na=LEAK_NA, isolate=True),
        "tiehi_tt": lambda: B.dc_tie_test(TIE, "ttiehi", TIEHI_PORTS, "HI", 1, TIE_UA, "tt", wd / "tiehi_tt"),
        "tiehi_ss": lambda: B.dc_tie_test(TIE, "ttiehi", TIEHI_PORTS, "HI", 1, TIE_UA, "ss", wd / "tiehi_ss"),
        "tiehi_weak": lambda: B.dc_tie_test(TIE, "ttiehi_weak", TIEHI_PORTS, "HI", 1, TIE_UA, "tt", wd / "weak"),
        "tielo_ss": lambda: B.dc_tie_test(TIE, "ttielo", TIELO_PORTS, "LO", 0, TIE_UA, "ss", wd / "tielo_ss"),
        "conb_tt": lambda: B.cell_benches(kit_hd, "sky130_fd_sc_hd__conb_1", ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
                                          "tt", wd / "conb", logic=False,
                                          ties=[("HI", 1, KIT_TIE_UA), ("LO", 0, KIT_TIE_UA)], isolate=True),
        "fill_ss": lambda: B.dc_leakage_test(TIE, "tfill", FILL_PORTS, "ss", wd / "fill", LEAK_NA),
        "tap_ss": lambda: B.dc_leakage_test(TIE, "ttap", ["VGND", "VPWR"], "ss", wd / "tap", LEAK_NA),
        "fill_leaky": lambda: B.dc_leakage_test(TIE, "tfill_leaky", FILL_PORTS, "tt", wd / "leaky", LEAK_NA),
    }
    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=min(8, nproc())) as ex:   # `taskset` limits it on a shared machine
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        out = {k: f.result() for k, f in futs.items()}
    out["_wall"] = time.perf_counter() - t0
    for k, r in out.items():
        if k != "_wall":
            print(k, {n: round(v, 3) for n, v in r["seconds"].items()})
    print("wall for all", round(out["_wall"], 1), "s")
    return out


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_inverter_matches_model(runs, corner):
    b = runs[f"inv_{corner}"]
    vdd = S.CORNERS[corner][2]
    assert b["vdd"] == vdd
    assert b["vectors"] == [{"A": 0}, {"A": 1}]
    assert [r["Y"] for r in b["logic"]] == [1, 0]
    assert b["analog"][0]["Y"] > 0.95 * vdd and b["analog"][1]["Y"] < 0.05 * vdd
    assert b["model_loads"] == 1
    # waves are real vectors on a 5 ps grid at most
    assert b["time"][-1] == pytest.approx(2 * b["period_ns"] * 1e-9)
    assert len(b["time"]) >= 2 * b["period_ns"] * 1e3 / B.TRAN_STEP_PS
    rows = B.verilog_eval(MODELS, "tinv", ["A"], ["Y"], b["vectors"])
    assert rows == [{"Y": 1}, {"Y": 0}]
    assert B.compare(b, rows) == []


def test_wrong_model_is_caught(runs):
    b = runs["inv_tt"]
    rows = B.verilog_eval(MODELS, "tbuf_wrong", ["A"], ["Y"], b["vectors"])
    bad = B.compare(b, rows)
    assert len(bad) == 2 and {m["output"] for m in bad} == {"Y"}
    assert bad[0]["spice"] == 1 and bad[0]["verilog"] == 0


def test_nand2_logic_and_leakage_in_one_deck(runs):
    r = runs["nand_tt"]
    assert r["model_loads"] == 1
    lg = r["logic"]
    assert lg["vectors"] == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    rows = B.verilog_eval(MODELS, "tnand2", ["A", "B"], ["Y"], lg["vectors"])
    assert B.compare(lg, rows) == []
    assert [x["Y"] for x in lg["logic"]] == [1, 1, 1, 0]
    assert r["leakage"]["passed"] and abs(r["leakage"]["i_leak_na"]) < LEAK_NA
    assert "op" in r["seconds"] and "tran" in r["seconds"]


def test_tie_high_passes_at_tt_and_ss(runs):
    for k, vdd in (("tiehi_tt", 1.8), ("tiehi_ss", 1.6)):
        r = runs[k]
        assert r["passed"], r
        assert r["limit"] == pytest.approx(0.95 * vdd)
        assert r["v_out"] >= r["limit"]


def test_weak_tie_fails(runs):
    r = runs["tiehi_weak"]
    assert not r["passed"] and r["v_out"] < r["limit"]


def test_tie_low_passes(runs):
    r = runs["tielo_ss"]
    assert r["passed"] and r["v_out"] <= 0.05 * 1.6


def test_kit_conb_passes(runs):
    ties = runs["conb_tt"]["ties"]
    assert [t["passed"] for t in ties] == [True, True]
    assert ties[0]["v_out"] > 1.78 and ties[1]["v_out"] < 0.02


def test_leakage(runs):
    assert runs["fill_ss"]["passed"] and runs["tap_ss"]["passed"]
    assert abs(runs["fill_ss"]["i_leak_na"]) < 0.1
    r = runs["fill_leaky"]
    assert not r["passed"]
    assert r["i_leak"] == pytest.approx(1.8 / 100e3, rel=1e-3)


def test_bad_inputs_are_one_line_errors(tmp_path):
    with pytest.raises(EtchError, match="differs from .subckt"):
        B.cell_benches(INV, "tinv", ["Y", "A", "VGND", "VNB", "VPB", "VPWR"], "tt", tmp_path, inputs=["A"], outputs=["Y"])
    with pytest.raises(EtchError, match="no '.subckt nope'"):
        B.read_subckt(INV, "nope")
    with pytest.raises(EtchError, match="unknown corner"):
        S.models("xx")
    with pytest.raises(EtchError, match="not a port"):
        B.cell_benches(INV, "tinv", INV_PORTS, "tt", tmp_path, inputs=["B"], outputs=["Y"])
    for fn in (lambda: S.models("xx"), lambda: B.read_subckt(INV, "nope")):
        try:
            fn()
        except EtchError as e:
            assert "\n" not in str(e) and ":" in str(e)


def test_corners_and_models_line():
    assert S.CORNERS["tt"] == ("tt", 25.0, 1.8)
    assert S.CORNERS["ss"] == ("ss", 100.0, 1.6)
    lines = S.models("ss")
    incs = [l.split(None, 1)[1] for l in lines if l.startswith(".include ")]
    assert any(i.endswith("continuous/parameters_fet_ss.spice") for i in incs)
    assert any(i.endswith(S.MODELS_MARK) for i in incs)
    assert all("/continuous/" in i and Path(i).is_file() for i in incs)
    assert ".param corner_factor=1" in lines and len(incs) == 9


def test_models_equal_the_whole_lib_section(tmp_path):
    """The decks' model lines (the kit's continuous models of the corner's `.lib` section) give the same
    waveforms, to every printed digit, as the whole `.lib` section with its legacy discrete models, for every
    device type our cells use and the lvt nfet, at every model corner we simulate (ngspice -b, one thread)."""
    import subprocess
    from etchsizer.sim.spiceinit import write_spiceinit
    from etchsizer.tools import spice_models
    write_spiceinit(tmp_path)
    body = ["X1 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=0.15",
            "X2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15",
            "X3 z y 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15",
            "X4 z y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5",
            "C1 z 0 5f", "Vd vdd 0 {vdd}", "Va a 0 pwl(0 0 100p 0 150p {vdd} 600p {vdd} 650p 0)"]
    for corner in ("tt", "ss", "ff"):
        _, temp, vdd = S.corner_info(corner)
        out = {}
        for kind, head in (("ours", S.models(corner)), ("lib", [f".lib {spice_models()} {corner}"])):
            f = tmp_path / f"{kind}_{corner}.txt"
            deck = [f"* {kind}"] + head + [f".temp {temp:g}", f".param vdd={vdd:g}"] + body + [
                ".control", "tran 1p 1n", f"wrdata {f} v(y) v(z) i(vd)", ".endc", ".end"]
            (tmp_path / f"{kind}_{corner}.sp").write_text("\n".join(deck) + "\n")
            r = subprocess.run(["ngspice", "-b", f"{kind}_{corner}.sp"], cwd=tmp_path, capture_output=True, text=True)
            assert r.returncode == 0 and f.is_file(), r.stdout[-2000:] + r.stderr[-2000:]
            out[kind] = f.read_text()
        assert len(out["ours"].splitlines()) > 500 and out["ours"] == out["lib"], corner
    # planted: another corner's parameters do change the waveforms (the comparison can fail)
    assert S.models("ss") != S.models("tt")


def test_session_in_process(tmp_path):
    """The pytest process's own session: .spiceinit, sizes in um, one model load, alterparam/reset, plots."""
    ng = S.get_session(tmp_path / "run")
    assert (tmp_path / "run" / ".spiceinit").is_file()
    assert ng.cmd("echo $ngbehavior")[-1].strip() == "hsa"  # read from .spiceinit at ngSpice_Init
    with pytest.raises(EtchError, match="already initialised"):
        S.NgSpice(tmp_path / "other")
    deck = ["* session test"] + S.corner_header("tt") + [
        "Vdd vdd 0 {vdd}", "Vin a 0 0",
        "X1 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=0.15",
        "X2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15",
        ".op",
    ]
    ng.load(deck)
    assert ng.model_loads == 1
    ng.run()
    assert ng.cur_plot() == "op1" and "op1" in ng.plots()
    assert ng.vec("v(y)")[0] == pytest.approx(1.8, abs=1e-3)
    out = "\n".join(ng.cmd("show m.x1.msky130_fd_pr__nfet_01v8 : w l"))
    assert "7.4e-07" in out and "1.5e-07" in out  # w=0.74 simulates as 0.74 um
    ng.alterparam("vdd", 1.6)
    ng.reset()
    ng.run(bg=True)  # background thread, waited for
    assert ng.cur_plot() == "op2"
    assert ng.vec("v(y)")[0] == pytest.approx(1.6, abs=1e-3)
    assert ng.vec("v(y)", plot="op1")[0] == pytest.approx(1.8, abs=1e-3)
    assert ng.vec("op1.v(y)")[0] == pytest.approx(1.8, abs=1e-3)
    with pytest.raises(EtchError, match="no vector"):
        ng.vec("v(nonexistent)")
    with pytest.raises(EtchError, match="already loaded the sky130 models"):
        ng.load(deck)
    assert ng.model_loads == 1
    # a deck without models may still be loaded into the same session
    ng.load(["* plain", "V1 a 0 1", "R1 a 0 1k", ".op"])
    ng.run()
    assert ng.vec("v1#branch")[0] == pytest.approx(-1e-3)
    assert ng.model_loads == 1


def test_background_run_waits_for_a_late_thread():
    """run(bg=True) returns only after the background thread has ended, also when the thread starts late
    (a loaded machine): a fake library whose thread starts 50 ms after bg_run and ends 50 ms later.
    (Polling for the thread to appear returned after 1 ms here, with the old plot current.)"""
    import threading
    import time as _time
    ng = object.__new__(S.NgSpice)
    ng.stdout, ng.stderr, ng.exited, ng._bg_running = [], [], False, False
    ng._out_lock = threading.Lock()
    done = threading.Event()

    class FakeLib:
        def ngSpice_Command(self, cmd):
            assert cmd == b"bg_run"

            def thread():
                _time.sleep(0.05)
                ng._bg_running = True       # BGThreadRunning(false): started
                _time.sleep(0.05)
                done.set()
                ng._bg_running = False      # BGThreadRunning(true): ended
            threading.Thread(target=thread, daemon=True).start()
            return 0

        def ngSpice_running(self):
            return False

    ng._lib = FakeLib()
    ng.run(bg=True)
    assert done.is_set()


def test_waves_crossings_and_integrals():
    """sim/waves.py, the one set of wave measurements (benches, characterizer, blocks): crossings are
    interpolated, the first / last one is picked by direction, and an integral with interpolated ends is the
    exact area of the piecewise-linear wave while the samples-only rule keeps the points inside."""
    import numpy as np
    from etchsizer.sim import waves
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(waves.crossings(t, v, 0.5, "rise")) == [0.5, 2.5]
    assert list(waves.crossings(t, v, 0.5, "fall")) == [1.5, 3.5]
    assert waves.first_crossing(t, v, 0.5, 1.0) == 1.5
    assert waves.first_crossing(t, v, 0.5, 1.0, rising=True) == 2.5
    assert waves.first_crossing(t, v, 2.0, 0.0) is None
    assert waves.last_crossing(t, v, 0.5, "rise", 0.0, 4.0) == 2.5
    assert waves.last_crossing(t, v, 0.5, "rise", 3.0, 4.0, required=False) is None
    with pytest.raises(EtchError, match="no rise crossing"):
        waves.last_crossing(t, v, 0.5, "rise", 3.0, 4.0)
    assert waves.integral(t, v, 0.5, 1.5) == pytest.approx(0.75)          # 0.5..1 and 1..1.5 under the peak
    assert waves.integral(t, v, 0.5, 2.5, ends=False) == 0.5              # the points 1 and 2 only (exact: 1.0)
    assert waves.integral(t, v, 0.5, 2.5) == pytest.approx(1.0)
    assert waves.charge(t, v, 0.0, 2.0, baseline=0.5) == pytest.approx(0.0)
    with pytest.raises(EtchError, match="fewer than two time points"):
        waves.charge(t, v, 0.2, 0.8)
