"""Issue 7's damage campaign (etchsizer.qa.damage): every planted fault is caught by the check named for it,
and the same check passes on the undamaged copy.

The whole campaign runs once (about a minute on 3 processes): DRC below the kit rule (Magic, KLayout),
at exactly the kit minimum (our relaxed check only), the only contact and one of two contacts removed
(LVS, two-cut check), the keeper gate's contacts on every dynamic cell (LVS), the pin swaps on qmux and
aog (LVS and the logic bench against the Verilog model), an inner node cut (LVS), a LEF pin moved
(LEF-vs-layout), a Liberty delay halved (re-simulation and regeneration compare).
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

from etchsizer.qa import damage  # noqa: E402
from etchsizer.errors import EtchError  # noqa: E402
from etchsizer.tools import nproc  # noqa: E402

# every check kind of the issue's list, and the damages that must each be planted
CHECK_KINDS = {"magic_drc", "klayout_drc", "relaxed", "lvs", "two_cuts", "logic_sim", "lef_vs_layout",
               "resim", "regen"}
FIXED_DAMAGES = {"drc_below", "relaxed_at_min", "only_contact", "one_of_two", "inner_cut", "lef_pin_moved",
                 "lib_halved", "swap:es_qmux_d3lci_1", "swap:es_aog_d3l_1"}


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
