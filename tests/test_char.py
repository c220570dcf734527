"""Characterization (etchsizer.char) and the Liberty views.

* the library is re-characterized at tt and ss (one ngspice session per (cell, corner), in
  parallel) and the Liberty files must equal the committed views/ (date lines normalised);
* an independent re-simulation (ngspice executable, .meas) of one seeded table point per cell
  agrees within 10 %, and a copy with that delay halved fails;
* OpenSTA reads both files and reports the path of buf -> inv -> buf with no error or warning;
* every comparison is shown to catch a planted fault.
"""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from etchsizer.cells import library  # noqa: E402
from etchsizer.errors import EtchError  # noqa: E402
from etchsizer.char import liberty, libparse, resim, run, sta  # noqa: E402
from etchsizer.char.model import Arc, arcs_from_table, all_states, eval_function, sop  # noqa: E402

VIEWS = ROOT / "views"
CORNERS = ("tt", "ss")


from etchsizer.char.liberty import diff_lines  # noqa: E402
from etchsizer.qa import faults  # noqa: E402


@pytest.fixture(scope="module")
def regen(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    r = run.characterize_library(library.liberty_names(), corners=CORNERS, views=out, out=None)
    return out, r


def test_function_arcs_and_sop():
    inputs = ["A1", "A2", "B1", "B2"]
    f = "(A1&A2) | (B1&B2)"
    table = [(s, {"X": eval_function(f, s)}) for s in all_states(inputs)]
    assert sop(table, inputs, "X") == f
    arcs = arcs_from_table(table, inputs, ["X"])
    # each pin: its partner at 1 and the other pair not both 1 (3 side conditions), rise and fall
    assert len(arcs) == 4 * 3 * 2
    assert all(a.timing_sense == "positive_unate" and a.in_edge == a.out_edge for a in arcs)
    assert Arc("A1", "X", "rise", "rise", {"A2": 1, "B1": 0, "B2": 1}, "positive_unate") in arcs
    # planted fault: a wrong function gives other arcs and another SOP
    bad = [(s, {"X": eval_function("(A1&A2) | B1", s)}) for s in all_states(inputs)]
    assert sop(bad, inputs, "X") != f and len(arcs_from_table(bad, inputs, ["X"])) != len(arcs)
    inv = [({"A": 0}, {"Y": 1}), ({"A": 1}, {"Y": 0})]
    assert sop(inv, ["A"], "Y") == "(!A)"
    assert {(a.in_edge, a.out_edge, a.timing_sense) for a in arcs_from_table(inv, ["A"], ["Y"])} == \
        {("rise", "fall", "negative_unate"), ("fall", "rise", "negative_unate")}


def test_regenerated_equals_committed(regen):
    out, r = regen
    for c in CORNERS:
        name = liberty.lib_filename(c)
        committed = (VIEWS / name).read_text()
        fresh = (out / name).read_text()
        assert not diff_lines(committed, fresh), f"{name} differs from a fresh run: run `make char`"
        # planted fault: one changed digit is caught
        planted = committed.replace("values(\"", "values(\"9", 1)
        assert diff_lines(committed, planted)
        # a date line is normalised away
        dated = committed.replace("    technology", '    date : "today";\n    technology', 1)
        dated2 = committed.replace("    technology", '    date : "tomorrow";\n    technology', 1)
        assert not diff_lines(dated, dated2)
    # one model load per (cell, corner) session with devices; none without
    for res in r["results"]:
        assert res["stats"]["model_loads"] == (1 if res["devices"] else 0), res["cell"]
    assert r["tasks"] == len(library.liberty_names()) * len(CORNERS)


def _cut(text: str, group, what=None) -> str:
    """The Liberty text without ``group`` (a libparse Group) or without its attribute ``what``."""
    if what is None:
        a, b = group.span
    else:
        a, b = next(x for x in group.attrs if x.name == what).span
    return text[:a] + text[b:]


def test_liberty_without_its_table_fails(tmp_path):
    """Planted in copies of the committed Liberty: a delay table without values, a timing group without its delay
    tables, a logic cell without timing. Where a table is judged (the re-simulation's pick, libdiff, the
    dynamic cells' check) each is an error or a listed problem, never a skipped cell."""
    from etchsizer.char import dyncheck, libdiff, specs
    src = VIEWS / liberty.lib_filename("tt")
    text = src.read_text()
    lib = libparse.parse(text)
    inv = lib.one("cell", "es_inv_1").one("pin", "Y").find("timing")[0]
    dyn = [t for t in lib.one("cell", "es_and2_d3l_1").one("pin", "Z").find("timing") if t.find("cell_rise")][0]
    planted = {
        "no values": _cut(text, inv.one("cell_rise"), "values"),
        "no delay tables": _cut(_cut(text, inv.one("cell_rise")), inv.one("cell_fall")),
        "no timing": _cut(text, inv),                 # es_inv_1's one timing group
        "values short": text[:inv.one("cell_rise").span[0]] + text[inv.one("cell_rise").span[0]:].replace(
            'values("', 'values("0.1, ', 1),          # one entry too many in the first row
    }
    # the committed file is whole: every check reads it
    assert {p["cell"] for p in resim.pick_arcs(lib)} >= {"es_inv_1", "es_and2_d3l_1"}
    assert libdiff.figures(src)["es_inv_1"]["delay_min"] > 0
    for name, t in planted.items():
        assert t != text, name
        f = tmp_path / f"{name.replace(' ', '_')}.lib"
        f.write_text(t)
        with pytest.raises(EtchError, match="es_inv_1|cell_rise") as e:
            resim.pick_arcs(libparse.read(f))
        assert "\n" not in str(e.value), name
        with pytest.raises(EtchError):
            resim.check(f, jobs=1, workdir=tmp_path / "resim")      # refused before any simulation
        if name in ("no values", "values short"):
            with pytest.raises(EtchError, match="cell_rise"):
                libdiff.figures(f)
    # the dynamic cells' check lists a table without values as a problem
    spec = specs.library_spec("es_and2_d3l_1", "tt")
    assert dyncheck.liberty_problems(src, spec) == []
    f = tmp_path / "dyn_no_values.lib"
    f.write_text(_cut(text, dyn.one("cell_rise"), "values"))
    probs = dyncheck.liberty_problems(f, spec)
    assert any("cell_rise" in p and "no values" in p for p in probs), probs


def test_resim_check_and_planted_halving(regen, tmp_path):
    out, _ = regen
    for c in CORNERS:
        lib = out / liberty.lib_filename(c)
        ok = resim.check(lib, workdir=tmp_path / c)
        assert ok["rows"], "no timing arc was picked"
        timing_cells = {x.name for x in libparse.read(lib).find("cell")
                        if any(p.find("timing") for p in x.find("pin"))}
        assert {r["cell"] for r in ok["rows"]} == timing_cells
        assert ok["passed"], [(r["cell"], r["table"], r["value"], r["sim_ns"]) for r in ok["rows"] if not r["passed"]]
        # the seeded pick is the same on a second read
        assert [(p["cell"], p["table"], p["i"], p["j"]) for p in resim.pick_arcs(libparse.read(lib))] == \
               [(r["cell"], r["table"], r["i"], r["j"]) for r in ok["rows"]]
        # planted: the picked value halved in a copy is caught on that cell, for one static and one dynamic
        # cell (the check's two code paths: DC start, precharge phase); every other cell's picked value is
        # unchanged in the copy (so the check above, which passed, covers them)
        picked = {(p["cell"], p["table"]): p["value"] for p in resim.pick_arcs(libparse.read(lib))}
        dyn = [r for r in ok["rows"] if library.info(r["cell"]).record.dynamic]
        static = [r for r in ok["rows"] if not library.info(r["cell"]).record.dynamic]
        assert dyn and static
        for row in (static[0], dyn[0]):
            text, _, _ = faults.halve_point(lib.read_text(), row["cell"], row["output"], row["related_pin"],
                                            row["table"], row["i"], row["j"])
            bad = tmp_path / f"half_{c}_{row['cell']}.lib"
            bad.write_text(text)
            seen = {(p["cell"], p["table"]): p["value"] for p in resim.pick_arcs(libparse.read(bad))}
            assert {k for k in picked if seen[k] != picked[k]} == {(row["cell"], row["table"])}
            r2 = resim.check(bad, workdir=tmp_path / c, cells=[row["cell"]])
            assert not r2["passed"] and [r["cell"] for r in r2["rows"]] == [row["cell"]]


def test_halving_changes_one_number_of_the_picked_group():
    """faults.halve_point on the committed Liberty: for every cell's seeded pick (a dynamic cell has two timing
    groups per input, evaluate and precharge: the one holding the picked table), one line changes and the
    picked value reads back halved."""
    for c in CORNERS:
        src = (VIEWS / liberty.lib_filename(c)).read_text()
        for p in resim.pick_arcs(libparse.parse(src)):
            out, old, new = faults.halve_point(src, p["cell"], p["output"], p["related_pin"], p["table"], p["i"], p["j"])
            assert len(diff_lines(src, out)) == 1, (c, p["cell"])
            seen = {(q["cell"], q["table"]): q["value"] for q in resim.pick_arcs(libparse.parse(out))}
            assert seen[(p["cell"], p["table"])] == pytest.approx(old / 2, rel=1e-6) and new == pytest.approx(old / 2, rel=1e-6)


def test_opensta_reads_both(regen, tmp_path):
    out, _ = regen
    for c in CORNERS:
        for lib in (VIEWS / liberty.lib_filename(c), out / liberty.lib_filename(c)):
            r = sta.report_path(lib)
            assert r["rc"] == 0 and not r["problems"], r["output"][-2000:]
            assert r["path"] == [("u1", "es_buf_1"), ("u2", "es_inv_1"), ("u3", "es_buf_2")], r["output"][-2000:]
            assert r["arrival_ns"] and r["arrival_ns"] > 0
        # planted fault: a library without es_inv_1 gives a warning that is caught
        text = (VIEWS / liberty.lib_filename(c)).read_text().replace('cell ("es_inv_1")', 'cell ("es_inv_x")')
        bad = tmp_path / f"noinv_{c}.lib"
        bad.write_text(text)
        r = sta.report_path(bad)
        assert r["problems"]


def test_dynamic_arc_description_and_writer():
    """The arc model carries evaluate/precharge arcs; the writer makes one timing group per timing_type."""
    from etchsizer.char.engine import arc_groups
    ev = Arc("A", "Z", "rise", "rise", {"B": 1}, "positive_unate", "combinational_rise", label="evaluate")
    pre = Arc("A", "Z", "fall", "fall", {"B": 1}, "positive_unate", "combinational_fall", label="precharge")
    groups = arc_groups([pre, ev])
    assert len(groups) == 1 and groups[0]["first"] == "rise" and set(groups[0]["arcs"]) == {ev, pre}
    with pytest.raises(Exception):
        Arc("A", "Z", "up", "rise")          # planted fault: a bad edge name is refused
    n = 7
    tab = [[0.1 * (i + 1) + 0.01 * j for j in range(n)] for i in range(n)]
    res = {"cell": "es_x", "corner": "tt", "inputs": ["A", "B"], "outputs": ["Z"], "functions": {"Z": "(A&B)"},
           "area": 1.0, "pg_pins": ["VGND", "VNB", "VPB", "VPWR"], "attributes": {},
           "slew_index": [0.01 * 2 ** k for k in range(n)], "load_index": [0.001 * 2 ** k for k in range(n)],
           "leakage": [{"state": {"A": 0, "B": 0}, "when": "!A&!B", "nW": 0.1}],
           "arcs": [{"arc": a.to_json(), "key": a.key(), "delay": tab, "transition": tab, "energy": tab,
                     "pin_cap": tab} for a in (ev, pre)]}
    g = libparse.parse("\n".join(liberty.header("tt") + liberty.cell_lines(res) + ["}"]))
    ts = g.one("cell", "es_x").one("pin", "Z").find("timing")
    assert sorted(t.attr("timing_type") for t in ts) == ["combinational_fall", "combinational_rise"]
    rise = next(t for t in ts if t.attr("timing_type") == "combinational_rise")
    assert rise.find("cell_rise") and not rise.find("cell_fall")
    assert rise.table("cell_rise")["values"][2][3] == pytest.approx(tab[2][3])
