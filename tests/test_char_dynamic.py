"""Characterization of the dynamic cells (domino / D3L): providers, protocol stimulus, Liberty.

* no simulation: every dynamic family gets its protocol, its function under the protocol (read from
  its Verilog model, compared here with the circuits of issue 3 written out independently), evaluate
  and precharge arcs with the right edges, timing_sense and timing_type, and dont_use; the arc
  stimulus replays on the Verilog model with no protocol violation;
* planted faults refused before any simulation: a wrong timing_sense, a wrong timing_type, an
  unsensitised side input, a precharge arc from a state that is not evaluated, and a Verilog model
  whose evaluation disagrees with the arcs' stimulus;
* one cell (es_and2_d3l_1) at tt with a 2 x 2 table: the engine's tables, the Liberty (checked
  against the spec and read by OpenSTA with no error or warning, a path through the cell), and the
  evaluate arc against the dynamic bench on the same netlist; a netlist with its precharge device
  removed is refused by the engine (the precharge arc never starts from / returns to its level).
"""
from __future__ import annotations

import copy
import dataclasses
import pickle
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from etchsizer.cells import library, schematic  # noqa: E402
from etchsizer.char import dyncheck, libparse, liberty, providers, run, specs, sta  # noqa: E402
from etchsizer.char.engine import arc_groups  # noqa: E402
from etchsizer.char.model import Arc, all_states, check_protocol, eval_function  # noqa: E402
from etchsizer.errors import EtchError, ToolError  # noqa: E402

# every dynamic cell: its family record's protocol (kind, precharging inputs) and function, written in the
# record independently of the Verilog model that the provider reads
EXPECTED = {n: (r.protocol.kind, r.functions()["Z"], set(r.protocol.precharge))
            for n, r in ((c, library.info(c).record) for c in library.names(drafts=True, dynamic=True))}
CELL = "es_and2_d3l_1"


def same_function(f: str, g: str, inputs: list[str]) -> bool:
    return all(eval_function(f, s) == eval_function(g, s) for s in all_states(inputs))


@pytest.fixture(scope="module")
def dyn_specs():
    return {n: specs.library_spec(n, "tt") for n in EXPECTED}


def test_every_dynamic_cell_has_a_provider():
    """A family with a precharge protocol gets the protocol provider; one without gets none (its model's
    function gives the arcs)."""
    assert EXPECTED
    for n in library.names(drafts=True):
        rec = library.info(n).record
        assert (specs.arc_provider(rec) is providers.dynamic_cell) == rec.dynamic, n


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_provider_arcs(dyn_specs, name):
    s = dyn_specs[name]
    kind, fn, pre_pins = EXPECTED[name]
    assert s.protocol["kind"] == kind
    assert same_function(s.functions["Z"], fn, s.inputs), (s.functions, fn)
    assert s.attributes.get("dont_use") == "true"
    ev_out, pc_out = ("rise", "fall") if kind == "N" else ("fall", "rise")
    ev = [a for a in s.arcs if a.label == "evaluate"]
    pc = [a for a in s.arcs if a.label == "precharge"]
    assert ev and pc and len(ev) + len(pc) == len(s.arcs)
    for a in ev:
        assert a.out_edge == ev_out and a.in_edge == ev_out and a.timing_type == f"combinational_{ev_out}"
    for a in pc:
        assert a.out_edge == pc_out and a.timing_type == f"combinational_{pc_out}"
        assert a.pin in pre_pins
    assert all(a.timing_sense == "positive_unate" for a in s.arcs)
    # every arc: the function goes from the precharge value to the other (evaluate) or back (precharge),
    # its side condition sets every other input
    zpre = 0 if kind == "N" else 1
    for a in s.arcs:
        s0 = dict(a.side, **{a.pin: 0 if a.in_edge == "rise" else 1})
        s1 = dict(s0, **{a.pin: 1 - s0[a.pin]})
        assert set(s0) == set(s.inputs)
        f0, f1 = eval_function(fn, s0), eval_function(fn, s1)
        assert (f0, f1) == ((zpre, 1 - zpre) if a.label == "evaluate" else (1 - zpre, zpre)), a
    # every input that can evaluate has an evaluate arc; only the precharging inputs have precharge arcs
    assert {a.pin for a in ev} == set(s.inputs)
    assert {a.pin for a in pc} == pre_pins
    # every sensitising side condition is there (worst case): count them from the function here
    for pin in s.inputs:
        n = 0
        for st in all_states(s.inputs):
            if st[pin] == (0 if kind == "N" else 1):
                continue      # st = the state after the evaluating edge
            before = dict(st, **{pin: 1 - st[pin]})
            if eval_function(fn, st) != zpre and eval_function(fn, before) == zpre and \
                    not all(st[p] == (0 if kind == "N" else 1) for p in pre_pins):
                n += 1
        assert len([a for a in ev if a.pin == pin]) == n, (name, pin)


def test_exact_arcs_of_two_cells(dyn_specs):
    and2 = {(a.pin, a.in_edge, a.out_edge, a.side, a.label) for a in dyn_specs["es_and2_d3l_1"].arcs}
    assert and2 == {("A", "rise", "rise", (("B", 1),), "evaluate"), ("A", "fall", "fall", (("B", 1),), "precharge"),
                    ("B", "rise", "rise", (("A", 1),), "evaluate")}
    or2p = {(a.pin, a.in_edge, a.out_edge, a.side, a.label) for a in dyn_specs["es_or2p_d3l_1"].arcs}
    assert or2p == {("A", "fall", "fall", (("B", 0),), "evaluate"), ("A", "rise", "rise", (("B", 0),), "precharge"),
                    ("B", "fall", "fall", (("A", 0),), "evaluate")}
    # domino: CK evaluates (data set up while it precharges) and precharges, from all 7 true data states
    ck = [a for a in dyn_specs["es_qmux_dom_1"].arcs if a.pin == "CK"]
    assert sorted(a.label for a in ck) == ["evaluate"] * 7 + ["precharge"] * 7


def test_stimulus_groups_keep_the_protocol(dyn_specs):
    for name, s in dyn_specs.items():
        for g in arc_groups(s.arcs):
            states, _ = providers.stimulus_sequence(s, g)
            # an input that evaluated is never pulled back: a second edge only when a precharge arc is on it
            assert g["edges"] == (2 if any(a.in_edge != g["first"] for a in g["arcs"]) else 1)
            assert all(a.label == "precharge" for a in g["arcs"] if a.in_edge != g["first"]) or \
                all(a.label == "evaluate" for a in g["arcs"] if a.in_edge != g["first"])
            assert all(states[0][p] == (0 if s.protocol["kind"] == "N" else 1) for p in s.inputs)


def _planted(spec, arc):
    bad = copy.deepcopy(spec)
    bad.arcs = list(bad.arcs) + [arc]
    return bad


def test_planted_faults_refused_before_simulation(dyn_specs, tmp_path):
    s = dyn_specs[CELL]
    s.check()
    check_protocol(s)
    # wrong timing_sense
    with pytest.raises(EtchError, match="positive_unate"):
        _planted(s, Arc("B", "Z", "rise", "rise", {"A": 1}, "negative_unate", "combinational_rise",
                        label="evaluate")).check()
    # wrong timing_type for the precharge arc (it drives Z falling only)
    with pytest.raises(EtchError, match="timing_type"):
        _planted(s, Arc("A", "Z", "fall", "fall", {"B": 1}, "positive_unate", "combinational_rise",
                        label="precharge")).check()
    # unsensitised side input: A evaluating with B = 0
    with pytest.raises(EtchError, match="does not sensitise"):
        _planted(s, Arc("A", "Z", "rise", "rise", {"B": 0}, "positive_unate", "combinational_rise",
                        label="evaluate")).check()
    # precharge arc from a state that never evaluated
    with pytest.raises(EtchError, match="not evaluated"):
        _planted(s, Arc("A", "Z", "fall", "fall", {"B": 0}, "positive_unate", "combinational_fall",
                        label="precharge")).check()
    # evaluate arc of the P-block on a rising input
    p = dyn_specs["es_or2p_d3l_1"]
    with pytest.raises(EtchError, match="must fall"):
        _planted(p, Arc("B", "Z", "rise", "rise", {"A": 0}, "positive_unate", "combinational_rise",
                        label="evaluate")).check()
    # the stimulus replayed on a Verilog model that evaluates A | B instead of A & B
    model = library.info(CELL).verilog
    assert providers.check_stimulus(s, model, tmp_path / "good")["checks"] > 0
    wrong = tmp_path / "wrong.v"
    wrong.write_text(model.read_text().replace("~A, A & B)", "~A, A | B)"))     # the pull-down argument
    assert wrong.read_text() != model.read_text()
    with pytest.raises(EtchError, match="Verilog model gives Z"):
        providers.check_stimulus(s, wrong, tmp_path / "bad")


def _small(spec, netlist: Path | None = None):
    s = copy.deepcopy(spec)
    s.slew_index = [spec.slew_index[1], spec.slew_index[3]]      # 0.023 and 0.122 ns at tt
    s.load_index = [spec.load_index[2], spec.load_index[3]]      # 3.6 and 9.5 fF at tt
    if netlist is not None:
        s.netlist = netlist
    return s


@pytest.fixture(scope="module")
def and2_tt(tmp_path_factory):
    wd = tmp_path_factory.mktemp("dyn_char")
    good = _small(specs.library_spec(CELL, "tt"))
    # planted fault: the schematic netlist without its precharge pfet (the cell can never precharge)
    sch = schematic.render(CELL, wd / "sch.spice")
    text = sch.read_text()
    nopre = wd / "nopre.spice"
    nopre.write_text("\n".join(l for l in text.splitlines() if not l.startswith("XMPRE")) + "\n")
    assert nopre.read_text() != text
    tasks = []
    full = specs.library_spec(CELL, "tt")
    for tag, s in (("good", good), ("sch", _small(full, sch)), ("nopre", _small(full, nopre))):
        f = wd / f"{tag}.pkl"
        f.write_bytes(pickle.dumps(s))
        tasks.append((str(f), CELL, "tt"))
    out = {}
    for (f, _, _), tag in zip(tasks, ("good", "sch", "nopre")):
        try:
            out[tag] = run.run_tasks([(f, CELL, "tt")], jobs=1, out=None, workdir=wd / tag)[0]
        except (ToolError, EtchError) as e:
            out[tag] = e
    return wd, good, out


def test_engine_tables_and_planted_netlist(and2_tt):
    wd, spec, out = and2_tt
    r = out["good"]
    assert not isinstance(r, Exception), r
    assert r["stats"]["model_loads"] == 1 and r["protocol"]["kind"] == "N"
    by = {a["key"]: a for a in r["arcs"]}
    ev = by["A:rise->Z:rise[B=1]"]["delay"]
    pc = by["A:fall->Z:fall[B=1]"]["delay"]
    evb = by["B:rise->Z:rise[A=1]"]["delay"]
    for t in (ev, pc, evb):
        assert all(0.02 < v < 1.0 for row in t for v in row), t
        assert t[0][1] > t[0][0] and t[1][1] > t[1][0]      # more load, more delay
    # control for the planted fault below: the same schematic netlist with its precharge device is accepted
    assert not isinstance(out["sch"], Exception), out["sch"]
    assert {a["key"] for a in out["sch"]["arcs"]} == set(by)
    # planted fault: without the precharge device the arcs cannot start from a precharged state
    assert isinstance(out["nopre"], ToolError), out["nopre"]
    assert "pre-edge level" in str(out["nopre"])


def test_liberty_and_sta(and2_tt, tmp_path):
    wd, spec, out = and2_tt
    lib = liberty.write([out["good"]], "tt", tmp_path / "dyn_tt.lib")
    text = lib.read_text()
    assert "precharge protocol" in text and "dont_use : true;" in text
    assert dyncheck.liberty_problems(lib, spec) == []
    g = libparse.read(lib)
    z = g.one("cell", CELL).one("pin", "Z")
    kinds = sorted((t.attr("related_pin"), t.attr("timing_type"), t.attr("timing_sense")) for t in z.find("timing"))
    assert kinds == [("A", "combinational_fall", "positive_unate"), ("A", "combinational_rise", "positive_unate"),
                     ("B", "combinational_rise", "positive_unate")]
    # planted faults in copies of the Liberty: a wrong timing_sense, a precharge group lost, no dont_use
    planted = [text.replace('timing_sense : "positive_unate"', 'timing_sense : "negative_unate"', 1),
               re.sub(r'timing_type : "combinational_fall"', 'timing_type : "combinational_rise"', text, count=1),
               text.replace("dont_use : true;", "")]
    for k, t in enumerate(planted):
        assert t != text
        bad = tmp_path / f"bad{k}.lib"
        bad.write_text(t)
        assert dyncheck.liberty_problems(bad, spec), k
    # OpenSTA: no error or warning, a path from B through the cell
    v = ("module top (a, b, z);\n  input a, b;\n  output z;\n"
         f"  {CELL} u1 (.A(a), .B(b), .Z(z));\nendmodule\n")
    r = sta.report_path(lib, v, "top", from_port="b")
    assert r["rc"] == 0 and not r["problems"], r["output"][-2000:]
    assert r["path"] == [("u1", CELL)] and r["arrival_ns"] and r["arrival_ns"] > 0, r["output"][-2000:]
    # ...and a Liberty that OpenSTA cannot read is reported (the check can fail)
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace('timing_type : "combinational_rise"', 'timing_type : "no_such_type"', 1))
    assert sta.report_path(broken, v, "top", from_port="b")["problems"]


def test_evaluate_arc_against_dynamic_bench(and2_tt):
    """The characterizer's B-evaluate arc, interpolated to the bench's 30 ps / 5 fF, against sim.dynamic's
    measure on the same extracted netlist (its own deck and protocol sequence): within 10 %."""
    wd, spec, out = and2_tt
    r = out["good"]
    meas = dyncheck.bench(r, wd / "bench")
    row = dyncheck.compare(r, meas)
    assert row["bench_ps"] and row["bench_ps"] > 0
    assert abs(row["rel_diff"]) < 0.10, row
    # planted fault: a table with its delays halved is caught by the same comparison
    halved = copy.deepcopy(r)
    for a in halved["arcs"]:
        a["delay"] = [[v / 2 for v in rowv] for rowv in a["delay"]]
    assert abs(dyncheck.compare(halved, meas)["rel_diff"]) > 0.10
