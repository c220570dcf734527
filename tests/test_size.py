"""The sizing loop: a short seeded run is reproducible, its Pareto set is non-dominated, and every
candidate ran in one ngspice session (one model load)."""
from __future__ import annotations

import pytest

from etchsizer import pareto, size


@pytest.fixture(scope="module")
def runs():
    # the same seed twice, in two processes (one ngspice session each)
    return size.size_many(["es_and2_d3l_1", "es_and2_d3l_1"], "tt", budget=6, seed=7, jobs=2)


def test_loop_is_reproducible(runs):
    a, b = runs
    strip = lambda r: [{k: v for k, v in p.items() if k != "seconds"} for p in r["points"]]
    assert len(a["points"]) == 6
    assert strip(a) == strip(b)
    assert a["pareto"] == b["pareto"] and a["chosen"] == b["chosen"]


def test_one_model_load_per_session(runs):
    assert all(r["model_loads"] == 1 for r in runs)


def test_pareto_set_is_non_dominated(runs):
    r = runs[0]
    pts = {p["index"]: p for p in r["points"]}
    front = [pts[i] for i in r["pareto"]]
    feas = [p for p in r["points"] if p.get("feasible")]
    assert front, "no feasible point"
    for p in front:
        assert p["feasible"]
        assert not any(pareto.dominates(q, p) for q in feas)
    # every feasible point off the front is dominated by one on it
    for q in feas:
        if q["index"] not in r["pareto"]:
            assert any(pareto.dominates(p, q) or all(p[k] == q[k] for k in pareto.OBJECTIVES) for p in front)
    assert r["chosen"] in r["pareto"]


def test_pareto_helpers_catch_a_dominated_point():
    a = {"index": 0, "feasible": True, "delay_ps": 10, "energy_fj": 5, "area_um2": 3}
    b = {"index": 1, "feasible": True, "delay_ps": 11, "energy_fj": 5, "area_um2": 3}
    c = {"index": 2, "feasible": False, "delay_ps": 1, "energy_fj": 1, "area_um2": 1}
    assert pareto.front([a, b, c]) == [a]
    assert pareto.knee([a]) is a


def test_variables_respect_the_template():
    vs = {v.name: v for v in size.variables("es_qmux_d3lin_1")}
    assert vs["nf_pd"].integer and (vs["nf_pd"].lo, vs["nf_pd"].hi) == (1, 3)
    assert vs["w_pd"].lo >= 0.70 and vs["w_pd"].hi <= 0.745
    assert vs["w_keep"].hi <= 0.865
