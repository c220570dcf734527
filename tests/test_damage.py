"""Issue 7's damage campaign (etchsizer.qa.damage): every planted fault is caught by the check named for it,
and the same check passes on the undamaged copy.

The whole campaign runs once (about a minute on 3 processes): DRC below the kit rule (Magic, KLayout),
at exactly the kit minimum (our relaxed check only), the only contact and one of two contacts removed
(LVS, two-cut check), the keeper gate's contacts on every dynamic cell (LVS), the pin swaps on qmux and
aog (LVS and the logic bench against the Verilog model), an inner node cut (LVS), a LEF pin moved
(LEF-vs-layout), a Liberty delay halved (re-simulation and regeneration compare), and on copies of the
rendered schematic against the intact layout (LVS alone): two ports swapped in the .subckt line of a static
and a dynamic cell, one device's W and another's L just past the kit netgen setup's tolerance (caught) and
just inside it (clean), above and below.
"""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

import pytest

from etchsizer.char import liberty

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from etchsizer.cells import library  # noqa: E402
from etchsizer.qa import damage  # noqa: E402
from etchsizer.errors import EtchError  # noqa: E402
from etchsizer.tools import nproc  # noqa: E402

# every check kind of the issue's list, and the damages that must each be planted
CHECK_KINDS = {"magic_drc", "klayout_drc", "relaxed", "lvs", "two_cuts", "logic_sim", "lef_vs_layout",
               "resim", "regen"}
FIXED_DAMAGES = {"drc_below", "relaxed_at_min", "only_contact", "one_of_two", "inner_cut", "lef_pin_moved",
                 "lib_halved", "swap:es_qmux_d3lci_1", "swap:es_aog_d3l_1",
                 "port_swap:es_nand2_1", "port_swap:es_qmux_d3lin_1"} | set(damage.SIZE_VARIANTS)


@pytest.fixture(scope="module")
def campaign():
    return damage.run(jobs=min(3, nproc() or 1))


def test_plan_covers_the_issue():
    ids = {d["id"] for d in damage.plan()}
    assert FIXED_DAMAGES <= ids
    dyn = damage.dynamic_cells()
    assert len(dyn) >= 7, dyn
    assert {f"keeper:{c}" for c in dyn} <= ids
    assert {c[0] for d in damage.plan() for c in d["checks"]} == CHECK_KINDS
    assert set(damage.SIZE_VARIANTS) == {f"{k}_{m}_{s}" for k in "wl" for m in ("past", "inside")
                                         for s in ("hi", "lo")}
    expect = {d["id"]: d["checks"][0][2] for d in damage.plan()}
    assert all(expect[v] == ("catch" if "_past_" in v else "clean") for v in damage.SIZE_VARIANTS)
    assert any(library.info(c).record.dynamic for c in damage.PORT_SWAPS)
    assert any(not library.info(c).record.dynamic for c in damage.PORT_SWAPS)


def test_schematic_damages_change_only_their_target(tmp_path):
    """A port swap changes the .subckt line only (the body, and so the circuit, is unchanged); a size damage
    changes one w= or l= of one card, by 1 +/- margin x the kit setup's tolerance."""
    from etchsizer.cells import schematic
    from etchsizer.signoff import netgen
    for cell, (a, b) in damage.PORT_SWAPS.items():
        text = schematic.render(cell, tmp_path / f"{cell}.spice").read_text()
        bad, _ = damage.damage_schematic(text, cell, "port_swap")
        d = [(x, y) for x, y in zip(text.splitlines(), bad.splitlines()) if x != y]
        assert len(d) == 1 and d[0][0].startswith(f".subckt {cell} ")
        assert d[0][1].split() == [{a: b, b: a}.get(x, x) for x in d[0][0].split()]
    text = schematic.render(damage.SIZE_CELL, tmp_path / "s.spice").read_text()
    for v in damage.SIZE_VARIANTS:
        prop, margin, side = v.split("_")
        bad, what = damage.damage_schematic(text, damage.SIZE_CELL, v)
        d = [(x.split(), y.split()) for x, y in zip(text.splitlines(), bad.splitlines()) if x != y]
        assert len(d) == 1 and d[0][0][0] == damage.SIZE_DEVICE[prop], (v, d)
        changed = [(x, y) for x, y in zip(*d[0]) if x != y]
        assert len(changed) == 1 and changed[0][0].startswith(prop + "="), changed
        old, new = (float(s.split("=")[1]) for s in changed[0])
        model = next(x for x in d[0][0] if x.startswith("sky130_fd_pr__"))
        tol = netgen.mos_tolerance(model)[prop]
        want = 1 + (1 if side == "hi" else -1) * damage.SIZE_MARGIN[margin] * tol
        assert new / old == pytest.approx(want, rel=1e-5), (v, old, new)


def test_every_damage_caught(campaign):
    assert not campaign["errors"], campaign["errors"]
    rows = {r["id"]: r for r in campaign["rows"]}
    assert set(rows) == {d["id"] for d in damage.plan()}
    escaped = [(r["id"], c["check"], c["damaged"]["message"]) for r in campaign["rows"] for c in r["checks"]
               if not c["caught"]]
    assert not escaped, escaped
    assert campaign["not_caught"] == [] and campaign["passed"]


def test_every_undamaged_copy_passes(campaign):
    failing = [(r["id"], c["check"], c["undamaged"]["message"]) for r in campaign["rows"] for c in r["checks"]
               if not c["undamaged_passes"]]
    assert not failing, failing


def test_caught_for_the_right_reason(campaign):
    rows = {r["id"]: {c["check"]: c for c in r["checks"]} for r in campaign["rows"]}
    assert "li.3" in rows["drc_below"]["magic_drc"]["damaged"]["message"]
    assert "li.3" in rows["drc_below"]["klayout_drc"]["damaged"]["message"]
    assert "li.3" in rows["relaxed_at_min"]["relaxed"]["damaged"]["message"]
    assert rows["relaxed_at_min"]["magic_drc"]["expect"] == "clean"
    assert "two-cuts.licon1" in rows["one_of_two"]["two_cuts"]["damaged"]["message"]
    assert rows["lef_pin_moved"]["lef_vs_layout"]["damaged"]["message"].startswith(f"{damage.INV}/A:")
    assert damage.INV in rows["lib_halved"]["resim"]["damaged"]["message"]
    # the halved copy differs from a fresh characterization in the one halved value only
    assert "1 line(s) differ" in rows["lib_halved"]["regen"]["damaged"]["message"]
    assert damage.swaps()
    for cell in damage.swaps():
        assert "mismatch" in rows[f"swap:{cell}"]["logic_sim"]["damaged"]["message"]
    for cell in damage.PORT_SWAPS:
        msg = rows[f"port_swap:{cell}"]["lvs"]["damaged"]["message"]
        assert msg.startswith("schematic port order differs from the reference"), msg
    for v in damage.SIZE_VARIANTS:
        c = rows[v]["lvs"]
        if "_past_" in v:
            assert "property" in c["damaged"]["message"] and f"{v[0]} circuit1" in c["damaged"]["message"], c
        else:
            assert c["expect"] == "clean" and c["damaged"]["message"] == "Circuits match uniquely.", c


def test_reports_written(campaign):
    js = json.loads((damage.REPORT_DIR / "damage.json").read_text())
    assert js["passed"] and len(js["rows"]) == len(campaign["rows"])
    md = (damage.REPORT_DIR / "damage.md").read_text()
    for r in campaign["rows"]:
        assert f"| {r['id']}:" in md and r["cell"] in md
    assert "Not caught: none." in md


# the verdict logic itself: a check that does not flag the damage is an escape, never a catch

def test_verdict_escape_and_failing_control():
    miss = {"lvs": {"flagged": False, "message": "Circuits match uniquely."}}
    assert damage._verdict("lvs", "catch", miss, undamaged=False) == (False, "Circuits match uniquely.")
    hit_elsewhere = {"lef_vs_layout": {"flagged": True, "target_flagged": False, "message": "es_buf_1/A: ..."}}
    assert damage._verdict("lef_vs_layout", "catch", hit_elsewhere, undamaged=False)[0] is False
    assert damage._verdict("lef_vs_layout", "catch", hit_elsewhere, undamaged=True)[0] is True
    other_rule = {"magic_drc": {"count": 3, "rule_hits": 0, "message": "3 x met1.2"}}
    assert damage._verdict("magic_drc", "catch", other_rule, undamaged=False)[0] is False
    assert damage._verdict("magic_drc", "catch", other_rule, undamaged=True)[0] is True


def test_halve_point_changes_one_number():
    src = damage.committed_lib().read_text()
    from etchsizer.char import libparse, resim
    p = next(x for x in resim.pick_arcs(libparse.parse(src)) if x["cell"] == damage.INV)
    out, old, new = damage.halve_point(src, p["cell"], p["output"], p["related_pin"], p["table"], p["i"], p["j"])
    d = liberty.diff_lines(src, out)
    assert len(d) == 1, d
    assert abs(new - old / 2) <= 1e-6 * old


def test_unknown_damage_refused():
    with pytest.raises(EtchError):
        damage.run(jobs=1, only=["no_such_damage"])
