"""The dynamic cells (issue 3) on their rendered schematics: protocol-aware logic against the Verilog
models, measurements, the margin tests, and a planted fault for every pass/fail test.

Every (cell, corner) runs as one isolated process with one ngspice session (one model load); all
jobs start from a thread pool of 8 so the model loads overlap.  ngspice, libngspice, iverilog and
the sky130A kit are required: nothing here skips.
"""
from __future__ import annotations

import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from etchsizer.cells.ports import model_ports, subckt_ports  # noqa: E402
from etchsizer.cells import library, schematic  # noqa: E402
from etchsizer.sim import bench as B  # noqa: E402
from etchsizer.sim import dynamic as D  # noqa: E402
from etchsizer.sim import margins as M  # noqa: E402
from etchsizer.sim import session as S  # noqa: E402

DYN = library.names(dynamic=True)                      # every precharged family's cells (their records)
DEVICES = library.names(roles=("logic", "tie", "diode"))   # every cell with transistors
CORNERS = ("ss", "ff", "tt", "ff100")   # longest first
CTL_LOADS = 16                          # ctlif load: this many es_qmux_d3lci_1 CI inputs
CTL_RATIO = 1.2                         # rise/fall within 20 % of each other
# template width limits (um per finger): two licons per terminal at the bottom, the template at the top
from etchsizer.tech.pcells import min_width_two_contacts  # noqa: E402
from etchsizer.sizing.size import _w_max  # noqa: E402
W_MIN = round(min_width_two_contacts(), 3)
N_W, P_W = (W_MIN, _w_max("sky130_fd_pr__nfet_01v8")), (W_MIN, _w_max("sky130_fd_pr__pfet_01v8"))


# --- planted faults (netlist edits of a rendered schematic) -------------------------------------

def _edit(src: Path, dst: Path, fn) -> Path:
    dst.write_text("\n".join(fn(src.read_text().splitlines())) + "\n")
    return dst


def no_keeper(lines):
    return [l for l in lines if not l.startswith("XMK ")]


def inner_caps(lines, c="10f"):
    """+c on n1 and n2 (keeper kept): more charge to share."""
    i = next(k for k, l in enumerate(lines) if l.startswith(".ends"))
    return lines[:i] + [f"CF1 n1 VGND {c}", f"CF2 n2 VGND {c}"] + lines[i:]


def weak_precharge(lines):
    return [l.replace("l=0.15", "l=0.5") if l.startswith(("XMP1 ", "XMP2 ")) else l for l in lines]


def miswired(lines):
    return [l.replace("XMA2 X IN2", "XMA2 X IN1") for l in lines]


def strong_keeper(lines):
    return [re.sub(r"\bl=[0-9.]+", "l=0.25", l) if l.startswith("XMK ") else l for l in lines]


@pytest.fixture(scope="module")
def sch(tmp_path_factory):
    wd = tmp_path_factory.mktemp("sch")
    out = {c: schematic.render(c, wd / f"{c}.spice") for c in DEVICES}
    out["d3lci_nokeep"] = _edit(out["es_qmux_d3lci_1"], wd / "d3lci_nokeep.spice", no_keeper)
    out["d3lin_nokeep"] = _edit(out["es_qmux_d3lin_1"], wd / "d3lin_nokeep.spice", no_keeper)
    out["or2p_nokeep"] = _edit(out["es_or2p_d3l_1"], wd / "or2p_nokeep.spice", no_keeper)
    out["d3lin_caps"] = _edit(out["es_qmux_d3lin_1"], wd / "d3lin_caps.spice", inner_caps)
    out["d3lin_weakpre"] = _edit(out["es_qmux_d3lin_1"], wd / "d3lin_weakpre.spice", weak_precharge)
    out["d3lin_miswired"] = _edit(out["es_qmux_d3lin_1"], wd / "d3lin_miswired.spice", miswired)
    out["or2p_strongkeep"] = _edit(out["es_or2p_d3l_1"], wd / "or2p_strongkeep.spice", strong_keeper)
    # ctlif candidates in one file: the two cells, and a planted unbalanced one (weak P in the inverter)
    txt = []
    for name, cell, prm in (("ctl1", "es_ctlif_1", None), ("ctl2", "es_ctlif_2", None),
                            ("ctlbad", "es_ctlif_1", {"nf_invp": 2})):
        f = schematic.render(cell, wd / f"{name}.spice", params=prm)
        txt.append(f.read_text().replace(f".subckt {cell} ", f".subckt {name} "))
    (wd / "ctl_all.spice").write_text("\n".join(txt))
    out["ctl_all"] = wd / "ctl_all.spice"
    return out


FAULTS = {  # name: (netlist key, cell, corner, tests)
    "d3lin_nokeep_ff": ("d3lin_nokeep", "es_qmux_d3lin_1", "ff", ("glitch", "charge_share", "keeper_weak")),
    # the glitch fault sits on d3lci: its inverter keeps the high skew of hsinv, while the sized d3lin's
    # lower switching point holds a 100 ps glitch even without a keeper (measured: the fault passed)
    "d3lci_nokeep_ff": ("d3lci_nokeep", "es_qmux_d3lci_1", "ff", ("glitch", "charge_share")),
    "or2p_nokeep_ff": ("or2p_nokeep", "es_or2p_d3l_1", "ff", ("glitch",)),
    "or2p_nokeep_ff100": ("or2p_nokeep", "es_or2p_d3l_1", "ff100", ("hold",)),
    "d3lin_caps_tt": ("d3lin_caps", "es_qmux_d3lin_1", "tt", ("charge_share",)),
    "d3lin_weakpre_ss": ("d3lin_weakpre", "es_qmux_d3lin_1", "ss", ("wave",)),
    "d3lin_miswired_tt": ("d3lin_miswired", "es_qmux_d3lin_1", "tt", ("logic",)),
    "or2p_strongkeep_ss": ("or2p_strongkeep", "es_or2p_d3l_1", "ss", ("measure", "keeper_strong")),
}
SIGNOFF = "es_and2_d3l_1"   # this cell goes through dynamic_signoff (its own pool of 4 processes)
CTL_LOAD = "es_qmux_d3lci_1"                 # the ctlif's load: CTL_LOADS of its CI inputs
STEP_CELL = "es_qmux_d3lci_1"
# the schematic benches run on the cells that carry the planted faults, the step study and the ctlif load, and
# on the signoff cell; every dynamic cell is signed off on its own RC extraction in test_cells.py
RUN = sorted({c for _, c, _, _ in FAULTS.values()} | {SIGNOFF, CTL_LOAD, STEP_CELL})


@pytest.fixture(scope="module")
def runs(sch, tmp_path_factory):
    wd = tmp_path_factory.mktemp("dyn")
    ports = {c: subckt_ports(sch[c], c) for c in RUN}
    jobs = {}
    jobs["signoff"] = lambda: D.dynamic_signoff(sch[SIGNOFF], SIGNOFF, ports[SIGNOFF], wd / "signoff", corners=CORNERS)
    for corner in CORNERS:
        for c in RUN:
            if c != SIGNOFF:
                jobs[(c, corner)] = (lambda c=c, corner=corner:
                                     D.corner_suite(sch[c], c, ports[c], corner, wd / f"{c}_{corner}"))
    for name, (key, c, corner, tests) in FAULTS.items():
        jobs[name] = (lambda key=key, c=c, corner=corner, tests=tests, name=name:
                      D.corner_suite(sch[key], c, ports[c], corner, wd / name, tests=tests))
    # the step study: the suites' step (SUITE_STEP_PS / SUITE_MAX_STEP_PS) against the fine STEP_PS, and a
    # planted coarse step that the same bounds must catch
    for name, step in STEP_RUNS.items():
        jobs[name] = (lambda step=step, name=name:
                      D.corner_suite(sch[STEP_CELL], STEP_CELL, ports[STEP_CELL], "ss", wd / name,
                                     tests=("measure",), step_ps=step))
    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=8) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}

        def ctl(toggle, hold):
            cin = futs[(CTL_LOAD, "tt")].result()["measure"]["cin_ff"]["CI1"]
            cp = subckt_ports(sch["ctl_all"], "ctl1")
            cands = [(sch["ctl_all"], n, cp) for n in ("ctl1", "ctl2", "ctlbad")]
            return {"cin_ci": cin, "rows": D.static_transitions(cands, "tt", wd / f"ctl_{toggle}", toggle=toggle,
                                                                hold=hold, load_ff=CTL_LOADS * cin)}

        futs["ctl_A"] = ex.submit(ctl, "A", {"CK": 1})
        futs["ctl_CK"] = ex.submit(ctl, "CK", {"A": 1})
        out = {k: f.result() for k, f in futs.items()}
    for corner in CORNERS:
        out[(SIGNOFF, corner)] = out["signoff"]["corners"][corner]
    print(f"\n{len(out)} dynamic jobs in {time.perf_counter() - t0:.1f} s wall; results in {wd / 'results.json'}")
    (wd / "results.json").write_text(json.dumps({str(k): v for k, v in out.items()}, indent=1, default=str))
    for k, r in out.items():
        if isinstance(r, dict) and "seconds" in r:
            print(k, r["seconds"])
    return out


STEP_RUNS = {"step_fine": (D.STEP_PS, D.STEP_PS), "step_suite": None}
STEP_BOUNDS = {"eval_ps": 2.0, "precharge_ps": 2.0, "energy_rel": 0.005}


def _step_dev(fine: dict, other: dict) -> dict:
    a, b = fine["measure"], other["measure"]
    return {"eval_ps": abs(b["eval_delay"]["worst_ps"] - a["eval_delay"]["worst_ps"]),
            "precharge_ps": abs(b["precharge"]["z_ps"] - a["precharge"]["z_ps"]),
            "energy_rel": abs(b["energy"]["evaluating"]["fj"] / a["energy"]["evaluating"]["fj"] - 1)}


def test_step_study(runs):
    """The suites' .tran step (10 ps print, 20 ps maximum) gives the fine step's (5 ps) evaluation delay and
    precharge time within 2 ps and energy within 0.5 % (es_qmux_d3lci_1 at ss). Planted: the suite's result
    with its evaluation delay 3 ps later breaks the bound. (A coarse step alone does not: ngspice's truncation
    error control keeps its steps small on the edges; 50 / 150 ps moved these figures by 1.4 ps at most.)"""
    assert runs["step_suite"]["tran_step_ps"] == [D.SUITE_STEP_PS, D.SUITE_MAX_STEP_PS]
    dev = _step_dev(runs["step_fine"], runs["step_suite"])
    print("step study (suite vs 5 ps):", dev)
    assert all(dev[k] <= STEP_BOUNDS[k] for k in STEP_BOUNDS), dev
    planted = json.loads(json.dumps(runs["step_suite"]))
    planted["measure"]["eval_delay"]["worst_ps"] = runs["step_fine"]["measure"]["eval_delay"]["worst_ps"] + 3.0
    bad = _step_dev(runs["step_fine"], planted)
    assert bad["eval_ps"] > STEP_BOUNDS["eval_ps"], bad


def _cases(corners):
    return [(c, k) for c in RUN for k in corners]


# --- cell sources -------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", DEVICES)
def test_cell_sources(cell, sch):
    ci = library.info(cell)
    assert ci.family and cell in library.names(drafts=True)   # draft: true until the lead's layout signs off
    ins, outs = model_ports(ci.verilog, cell)
    assert subckt_ports(sch[cell], cell) == ins + outs + ["VPWR", "VGND", "VPB", "VNB"]
    text = sch[cell].read_text()
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        model = line.split()[5]
        w = float(re.search(r"\bw=([0-9.]+)", line).group(1))
        l = float(re.search(r"\bl=([0-9.]+)", line).group(1))
        lo, hi = N_W if "nfet" in model else P_W
        keeper = line.startswith("XMK ")
        assert lo <= w <= hi, line
        assert (0.5 <= l <= 1.5) if keeper else l == 0.15, line
        if keeper:
            assert "m=" not in line   # one finger
    if ci.record.dynamic and ci.record.protocol.kind == "N":   # the N-block: standard-Vt pull-down, hvt keeper
        assert ci.typed.pd_lvt is False and "pfet_01v8_hvt" in text


def test_hsinv_has_the_nblock_inverter_skew():
    hs = library.info("es_hsinv_1").params
    # the sizing loop moves each cell's inverter: hsinv's skew (P over N drive width) is high (> 1) and
    # lies within the range the sized N-block cells use
    skew = lambda p: (p["w_invp"] * p["nf_invp"]) / (p["w_invn"] * p["nf_invn"])
    used = [skew(library.info(c).params) for c in DYN if library.info(c).record.protocol.kind == "N"]
    assert used
    assert skew(hs) > 1.2 and min(used) <= skew(hs) <= max(used), (skew(hs), used)


def test_param_keeper_rewrites_only_the_keeper(sch):
    lines, found = D.param_keeper(sch["es_qmux_dom_1"].read_text().splitlines())
    assert found == [(0.7, 1.0)]
    changed = [l for l in lines if "{wkeep}" in l]
    assert len(changed) == 1 and changed[0].startswith("XMK ") and "l={lkeep}" in changed[0]
    assert D.param_keeper(sch["d3lin_nokeep"].read_text().splitlines())[1] == []


# --- Verilog models: the protocol check -----------------------------------------------------------

@pytest.mark.parametrize("cell", DYN)
def test_model_protocol_check_fires(cell, tmp_path):
    """A legal sequence prints nothing; an input leaving its active level during evaluate is reported."""
    ci = library.info(cell)
    spec = ci.record.protocol
    ins, outs = model_ports(ci.verilog, cell)
    act = {i: spec.active for i in ins}
    legal = [D._rested(spec, act), act, D._rested(spec, act), act]
    msgs: list[str] = []
    rows = B.verilog_eval(ci.verilog, cell, ins, outs, legal, tmp_path / "ok", messages=msgs)
    assert msgs == []
    assert [r["Z"] for r in rows] == [spec.z_pre, 1 - spec.z_pre] * 2
    j = next(i for i in ins if i not in spec.precharge)
    bad = legal[:2] + [dict(act, **{j: spec.inactive})]
    msgs = []
    rows = B.verilog_eval(ci.verilog, cell, ins, outs, bad, tmp_path / "bad", messages=msgs)
    assert len(msgs) == 1 and msgs[0].startswith(f"PROTOCOL VIOLATION {cell}"), msgs
    assert rows[-1]["Z"] == 1 - spec.z_pre   # the evaluated output is kept (history), as in the circuit


# --- the SPICE benches ----------------------------------------------------------------------------

def test_one_session_and_model_load_per_job(runs):
    for k, r in runs.items():
        if isinstance(r, dict) and "model_loads" in r:
            assert r["model_loads"] == 1, k
    assert len([k for k in runs if isinstance(k, tuple)]) == len(RUN) * len(CORNERS)


@pytest.mark.parametrize("cell,corner", _cases(("tt", "ss", "ff")))
def test_logic_matches_model(runs, cell, corner):
    r = runs[(cell, corner)]["logic"]
    n = len(r["inputs"])
    assert r["samples"] == 2 ** (n + 1) and r["steps"] == 3 * 2 ** n
    assert r["model_messages"] == []
    assert r["mismatches"] == [] and r["passed"]


def test_logic_fault_is_caught(runs):
    r = runs["d3lin_miswired_tt"]["logic"]
    assert not r["passed"] and r["mismatches"]
    # IN2's pull-down gated by IN1: CI2&IN2 alone no longer evaluates
    assert any(m["vector"]["IN2"] == 1 and m["vector"]["CI2"] == 1 and m["vector"]["IN1"] == 0
               and m["phase"] == "evaluate" for m in r["mismatches"])


@pytest.mark.parametrize("cell", RUN)
def test_measure(runs, cell):
    tt, ss = runs[(cell, "tt")]["measure"], runs[(cell, "ss")]["measure"]
    print(cell, {c: {"pre": m["precharge"]["node_ps"], "pre_z": m["precharge"]["z_ps"],
                     "eval": m["eval_delay"]["worst_ps"], "worst": m["eval_delay"]["worst_input"],
                     "E": (m["energy"]["evaluating"]["fj"], m["energy"]["idle"]["fj"]), "cin": m["cin_ff"]}
                 for c, m in (("tt", tt), ("ss", ss))})
    for m in (tt, ss):
        assert m["load_ff"] == D.LOAD_FF
        assert 10 < m["precharge"]["node_ps"] < 1000 and 10 < m["precharge"]["z_ps"] < 1000
        assert all(0 < d < 1000 for d in m["eval_delay"]["per_input"].values())
        assert m["energy"]["evaluating"]["fj"] > 10 * max(m["energy"]["idle"]["fj"], 0.1)
        assert all(0.3 < c < 20 for c in m["cin_ff"].values())
    assert ss["eval_delay"]["worst_ps"] > tt["eval_delay"]["worst_ps"]
    # a precharge input of a D3L N-block cell (no clock) also gates a pfet: more capacitance than an input
    # that gates pull-down devices only
    rec = library.info(cell).record
    if rec.protocol.kind == "N" and not rec.clock:
        pre = [i for i in tt["cin_ff"] if i in rec.protocol.precharge]
        other = [i for i in tt["cin_ff"] if i not in rec.protocol.precharge]
        assert pre and min(tt["cin_ff"][i] for i in pre) > max(tt["cin_ff"][i] for i in other), tt["cin_ff"]


@pytest.mark.parametrize("cell,corner", _cases(("tt", "ss", "ff")))
def test_glitch_margin(runs, cell, corner):
    r = runs[(cell, corner)]
    g = r["glitch"]
    assert g["cases"] and g["passed"], g
    assert g["limit"] == pytest.approx(r["vm"]["v"], abs=1e-3)
    assert 0.3 * r["vdd"] < g["limit"] < 0.7 * r["vdd"]


def test_glitch_fails_without_keeper(runs):
    for k in ("d3lci_nokeep_ff", "or2p_nokeep_ff"):
        g = runs[k]["glitch"]
        assert not g["passed"], k
        assert g["z_move"] > g["z_limit"]


@pytest.mark.parametrize("cell,corner", _cases(("tt", "ss", "ff")))
def test_charge_share_margin(runs, cell, corner):
    c = runs[(cell, corner)]["charge_share"]
    if library.info(cell).record.protocol.charge_share_na:
        # not applicable by the family record: a reason, no verdict, never a pass
        assert c["applicable"] is False and c["reason"] and "passed" not in c, c
        assert M.status(c) == M.NOT_APPLICABLE
    else:
        assert c["passed"] and c["figure"] > c["limit"], c


def test_charge_share_fault_is_caught(runs):
    c = runs["d3lin_caps_tt"]["charge_share"]
    assert not c["passed"] and c["figure"] < c["limit"]


def test_five_row_precharge_wave(runs):
    waved = [c for c in RUN if library.info(c).record.protocol.wave]
    assert waved
    for c in waved:
        w = runs[(c, "ss")]["wave"]
        print("wave", c, w["rows"], w["figure"], w["limit"])
        assert w["passed"] and w["figure"] <= w["limit"] == D.WAVE_PHASE_NS * 1e3
        z = [r["z_10_ps"] for r in w["rows"]]
        assert len(z) == 5 and all(b > a for a, b in zip(z, z[1:]))
    for c in RUN:
        if c not in waved:
            w = runs[(c, "ss")]["wave"]
            assert w["applicable"] is False and "passed" not in w and M.status(w) == M.NOT_APPLICABLE


def test_wave_fault_is_caught(runs):
    w = runs["d3lin_weakpre_ss"]["wave"]
    assert not w["passed"]


@pytest.mark.parametrize("cell", RUN)
def test_keeper_range(runs, cell):
    weak, strong = runs[(cell, "ff")]["keeper_weak"], runs[(cell, "ss")]["keeper_strong"]
    rng = D.keeper_range(weak, strong)
    print(cell, rng["figure"], rng["limit"])
    assert weak["passed"] and strong["passed"] and rng["passed"]
    l0 = library.info(cell).params["l_keep"]
    assert rng["limit"]["l_keep"] == l0
    assert rng["figure"]["l_keep"][0] <= l0 <= rng["figure"]["l_keep"][1]
    assert all("worst_ps" in p for p in strong["points"] if "error" not in p)


def test_keeper_range_faults_are_caught(runs):
    assert not runs["d3lin_nokeep_ff"]["keeper_weak"]["passed"]
    s = runs["or2p_strongkeep_ss"]["keeper_strong"]
    assert not s["passed"] and s["points"][0]["l"] == 0.25
    assert s["points"][0]["worst_ps"] is None or s["points"][0]["worst_ps"] > s["limit"]["delay_ps"]
    # within the nominal sweeps, points on both sides of the limit exist (the P-block at ss)
    pts = runs[("es_or2p_d3l_1", "ss")]["keeper_strong"]["points"]
    assert any(p["passed"] for p in pts) and any(not p["passed"] for p in pts)


@pytest.mark.parametrize("cell", RUN)
def test_leakage_hold(runs, cell):
    h = runs[(cell, "ff100")]["hold"]
    assert h["cases"] and h["passed"], h
    assert runs[(cell, "ff100")]["temp"] == 100.0 and S.CORNERS["ff100"] == ("ff", 100.0, 1.95)


def test_hold_fails_without_keeper(runs):
    h = runs["or2p_nokeep_ff100"]["hold"]
    assert not h["passed"] and h["figure"] > h["limit"]


def test_signoff_and_summarize(runs):
    ok = runs["signoff"]
    assert set(ok["corners"]) == set(CORNERS)
    assert ok["passed"] and ok["failures"] == [] and ok["keeper_range"]["passed"]
    assert {k for k, v in ok["corners"]["ss"].items() if isinstance(v, dict) and "passed" in v} == \
        {"logic", "measure", "glitch", "charge_share", "keeper_strong"}
    # the wave does not apply to es_and2_d3l_1 (its record): listed as not applicable, not as a pass
    assert M.status(ok["corners"]["ss"]["wave"]) == M.NOT_APPLICABLE
    assert any(n.startswith("wave at ss: not applicable") for n in ok["not_applicable"])
    bad = D.summarize({"ff": runs["d3lci_nokeep_ff"]})
    assert not bad["passed"] and any(f.startswith("glitch at ff") for f in bad["failures"])


# --- the static driver ------------------------------------------------------------------------------

def test_ctlif_rise_fall_balanced(runs):
    for key in ("ctl_A", "ctl_CK"):
        r = runs[key]
        rows = {x["cell"]: x for x in r["rows"]}
        print(key, "load", round(CTL_LOADS * r["cin_ci"], 2), "fF", {k: (v["rise_ps"], v["fall_ps"], v["ratio"])
                                                                    for k, v in rows.items()})
        assert rows["ctl1"]["ratio"] <= CTL_RATIO and rows["ctl2"]["ratio"] <= CTL_RATIO
        assert rows["ctlbad"]["ratio"] > CTL_RATIO          # the planted unbalanced sizing fails
        assert rows["ctl2"]["tpd_rise_ps"] < rows["ctl1"]["tpd_rise_ps"]   # _2 is the stronger drive
        assert rows["ctl2"]["tpd_fall_ps"] < rows["ctl1"]["tpd_fall_ps"]


# --- verdicts from nothing (no simulation: the result functions and summarize on planted results) ------------

class _FakeSuite:
    """What margins._judge and the n/a tests read of a suite: the cell, its protocol and the switching point."""
    def __init__(self, cell="es_and2_d3l_1", **proto):
        from dataclasses import replace
        self.cell = cell
        self.spec = replace(library.info(cell).record.protocol, **proto)
        self.vdd = 1.8
        self.res = {"vm": {"v": 0.9}}


def test_margin_test_with_no_case_fails():
    """glitch and hold apply to every dynamic cell: finding no case is a failure with its reason, not a pass."""
    for what in ("glitch", "hold"):
        r = M._judge(_FakeSuite(), [], what)
        assert r["passed"] is False and r["applicable"] is True and f"no {what} case" in r["reason"], r
        assert M.status(r) == "FAIL" and "no glitch case" in M.failure(M._judge(_FakeSuite(), [], "glitch"))
    bad = D.summarize({"ff100": {"hold": M._judge(_FakeSuite(), [], "hold")}})
    assert not bad["passed"] and bad["failures"][0].startswith("hold at ff100: no hold case")


def test_not_applicable_comes_from_the_record_and_is_never_a_pass():
    # the record says why (aog_d3l's charge_share_na): not applicable, no verdict
    s = _FakeSuite("es_aog_d3l_1")
    na = M.charge_share(s)
    assert na == {"applicable": False, "status": M.NOT_APPLICABLE, "reason": s.spec.charge_share_na}
    assert M.wave(s)["status"] == M.NOT_APPLICABLE and "passed" not in M.wave(s)
    # planted: a record with neither a charge-sharing case nor a reason: the test fails
    r = M.charge_share(_FakeSuite("es_aog_d3l_1", charge_share=[], charge_share_na=""))
    assert r["passed"] is False and M.status(r) == "FAIL"
    ok = {"passed": True, "figure": 1.5, "limit": 0.9}
    # n/a beside a pass: the corner passes and the n/a is listed as such, never among the passes
    out = D.summarize({"tt": {"glitch": ok, "charge_share": na}})
    assert out["passed"] and out["failures"] == [] and out["not_applicable"][0].startswith("charge_share at tt: not applicable")
    # only n/a tests: no verdict, a failure
    out = D.summarize({"tt": {"charge_share": na}})
    assert not out["passed"] and out["failures"] == ["no applicable dynamic test gave a result"]
    # planted: the old form ("applicable": False with "passed": True) and an n/a without a reason fail
    for bad in ({"applicable": False, "reason": "x", "passed": True}, {"applicable": False, "status": M.NOT_APPLICABLE}):
        out = D.summarize({"tt": {"glitch": ok, "charge_share": bad}})
        assert not out["passed"] and out["failures"][0].startswith("charge_share at tt: marked not applicable"), out


def test_a_test_without_a_verdict_fails():
    ok = {"passed": True, "figure": 1.5, "limit": 0.9}
    out = D.summarize({"tt": {"glitch": ok, "measure": {"eval_delay": {}}}})
    assert not out["passed"] and out["failures"] == ["measure at tt: gave no verdict"]
    # a test the sign-off asked for that gave no result
    out = D.summarize({"tt": {"glitch": ok}}, expected={"tt": ["glitch", "logic"], "ss": ["logic"]})
    assert not out["passed"] and set(out["failures"]) == {"logic at tt: no result", "corner ss: no result"}
    # a verdict that is not a boolean True is no pass
    out = D.summarize({"tt": {"glitch": dict(ok, passed="yes")}})
    assert not out["passed"]

