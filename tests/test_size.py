"""The sizing loop: a short seeded run is reproducible, its Pareto set is non-dominated, and every
candidate ran in one ngspice session (one model load)."""
from __future__ import annotations

import pytest

from etchsizer.sizing import pareto, size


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


def _judge_only(delay_limit, wave_limit, cal):
    from etchsizer.sizing import size
    s = object.__new__(size.Sizer)
    s.corner, s.delay_limit, s.wave_limit, s.calibration = "ss", delay_limit, wave_limit, cal
    return s


def _pt(delay, wave=None):
    pt = {"delay_ps": delay, "precharge_ps": 300.0, "energy_fj": 70.0,
          "glitch": {"passed": True}, "charge_share": {"passed": True}}
    if wave is not None:
        pt["wave"] = {"figure": wave}
    return pt


def test_calibrated_limits_judge_the_lumped_figures():
    s = _judge_only(250.0, 1500.0, {"delay_ratio": 0.75, "wave_ratio": 0.8})
    assert s._limits() == (187.5, 1200.0)
    ok, slow, slow_wave = _pt(180.0, 1100.0), _pt(200.0, 1100.0), _pt(180.0, 1300.0)
    for p in (ok, slow, slow_wave):
        s._judge(p)
    assert ok["feasible"] and ok["violation"] == 0
    # 200 ps passes the sign-off limit unscaled, but not the lumped one: the calibration must bite
    assert not slow["feasible"] and "187.5" in slow["reason"] and slow["violation"] > 0
    assert not slow_wave["feasible"] and "wave" in slow_wave["reason"]
    # without a calibration the same point would pass: the scaling is what catches it
    s.calibration = None
    s._judge(slow)
    assert slow["feasible"]


def test_not_applicable_charge_sharing_is_no_pass_but_no_fault():
    """A point of a cell whose record rules charge sharing out is judged on its other figures; its record says
    not applicable (no verdict). A margin result without a verdict, or an n/a carrying one, is infeasible."""
    from etchsizer.sim import margins
    from etchsizer.sizing import size
    s = _judge_only(250.0, None, None)
    rec = size._cs_record(margins.not_applicable("the record's reason"))
    assert rec["status"] == margins.NOT_APPLICABLE and "passed" not in rec
    ok = dict(_pt(180.0), charge_share=rec)
    s._judge(ok)
    assert ok["feasible"], ok
    for name, cs, g in (("cs without verdict", {"figure": 1.0}, {"passed": True}),
                        ("old n/a form", {"applicable": False, "passed": True}, {"passed": True}),
                        ("glitch without verdict", rec, {"figure": 1.0})):
        pt = dict(_pt(180.0), charge_share=cs, glitch=g)
        s._judge(pt)
        assert not pt["feasible"] and "margin fails" in pt["reason"], name


def test_ss_run_calibrates_against_the_rc_extraction(tmp_path):
    from etchsizer.sizing import size
    # in its own process (one Sizer, one model load per process), as `size` runs it
    (r,) = size.size_many(["es_and2_d3l_1"], "ss", budget=3, seed=1, jobs=1, fixed=("w_keep", "l_keep"))
    cal = r["calibration"]
    assert cal["rc_delay_ps"] > 0 and cal["lumped_delay_ps"] == r["start"]["delay_ps"]
    assert 0.3 < cal["delay_ratio"] < 1.2
    assert abs(cal["delay_limit_lumped_ps"] - 250.0 * cal["delay_ratio"]) < 0.1
    assert len(r["points"]) == 3


def test_every_start_point_is_accepted_by_scipy():
    """The size file of every dynamic cell is a valid x0 for differential_evolution (scipy refuses a start a
    ulp outside its scaled bounds); planted: es_qmux_dom_1's raw size-file values, one of them exactly on a
    bound, are refused, so the check can fail."""
    import pytest
    from scipy.optimize import differential_evolution
    from etchsizer.cells import library
    from etchsizer.sizing import size

    def solve(vs, x0):
        differential_evolution(lambda x: 0.0, [(v.lo, v.hi) for v in vs], integrality=[v.integer for v in vs],
                               x0=x0, maxiter=1, popsize=1, polish=False, seed=1)

    cells = library.names(dynamic=True)
    assert cells
    for c in cells:
        vs = size.variables(c)
        solve(vs, [size.start_in_bounds(float(library.info(c).params[v.name]), v) for v in vs])
    vs = size.variables("es_qmux_dom_1")
    with pytest.raises(ValueError, match="x0"):
        solve(vs, [float(library.info("es_qmux_dom_1").params[v.name]) for v in vs])


def test_runs_merge_finger_counts_only_across_small_gaps():
    """``size.runs``: total-width intervals merge where the next starts within the stated gap of the previous
    end, in either input order; just past the gap they stay apart."""
    from etchsizer.sim.settings import SIZE_GAP_MAX
    isl = [(0.7, 0.985), (1.4, 1.97), (2.1, 2.955)]
    for order in (isl, list(reversed(isl))):
        assert size.runs(order, SIZE_GAP_MAX) == [(0.7, 0.985), (1.4, 2.955)]
    end = 1.0
    inside, past = end * (1 + SIZE_GAP_MAX) - 1e-6, end * (1 + SIZE_GAP_MAX) + 1e-6
    assert size.runs([(0.5, end), (inside, 2.0)], SIZE_GAP_MAX) == [(0.5, 2.0)]
    assert size.runs([(0.5, end), (past, 2.0)], SIZE_GAP_MAX) == [(0.5, end), (past, 2.0)]


def test_spans_report_the_longest_run(monkeypatch):
    """``size.spans`` reports the run with the greatest ratio, whichever finger count comes first: two planted
    boxes whose runs are a short one (1:1.06) and a long one (1:2.11) in both orders."""
    V = size.Var
    for vs in ([V("nf_pd", 1, 3, True), V("w_pd", 0.7, 0.985, False)],
               [V("w_pd", 0.7, 0.985, False), V("nf_pd", 1, 3, True)]):
        monkeypatch.setattr(size, "variables", lambda cell, vs=vs: vs)
        (r,) = size.spans("es_qmux_d3lci_1")
        assert r["longest"] == (1.4, 2.955) and r["ratio"] == round(2.955 / 1.4, 3)
    monkeypatch.setattr(size, "variables", lambda cell: [V("w_pd", 0.7, 0.745, False), V("nf_pd", 1, 3, True)])
    (r,) = size.spans("es_qmux_d3lci_1")
    assert r["ratio"] == round(0.745 / 0.7, 3) and len(r["runs"]) == 3
