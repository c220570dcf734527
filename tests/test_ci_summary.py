"""The CI summary (tests/conftest.py) counts a planted failure: a stage line and `1 passed, 1 failed`, and the
controller writes build/reports/ci_stages.json where the library report reads it. A run with a skipped,
xfailed or xpassed test fails (exit status 1) with a one-line message, with and without -n."""
import json
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).parent
CASES = HERE / "cases" / "ci_summary"


def _env(build: Path) -> dict:
    """The inner run's environment: a build folder of its own, none of this worker's xdist variables."""
    env = {k: v for k, v in os.environ.items() if not k.startswith(("PYTEST_XDIST", "PYTEST_CURRENT_TEST"))}
    env.pop("PYTEST_ADDOPTS", None)
    env["ETCHSIZER_BUILD"] = str(build)
    return env


def _inner(case: str, build: Path, *args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(CASES / case),
                           "--rootdir", str(HERE.parent), "--confcutdir", str(HERE), *args],
                          capture_output=True, text=True, cwd=HERE.parent, env=_env(build))


def test_summary_counts_a_planted_failure(tmp_path):
    r = _inner("planted_ci.py", tmp_path / "build")
    assert r.returncode == 1, r.stdout
    lines = r.stdout.splitlines()
    assert "1 passed, 1 failed" in lines, r.stdout
    stage = [l for l in lines if l.startswith("planted_ci ")]
    assert stage and "1 passed" in stage[0] and "1 failed" in stage[0], r.stdout
    # written into the run's own build folder, at the path the library report reads
    ci = json.loads((tmp_path / "build" / "reports" / "ci_stages.json").read_text())
    assert (ci["passed"], ci["failed"]) == (1, 1)
    where = subprocess.run([sys.executable, "-c", "from etchsizer import tools; print(tools.ci_stages_path())"],
                           capture_output=True, text=True, cwd=HERE.parent, env=_env(tmp_path / "build"), check=True)
    assert Path(where.stdout.strip()) == tmp_path / "build" / "reports" / "ci_stages.json"


def test_a_clean_run_passes(tmp_path):
    r = _inner("planted_ci.py", tmp_path / "build", "-k", "test_passes")
    assert r.returncode == 0, r.stdout
    assert "run FAILED" not in r.stdout


def test_a_skipped_test_fails_the_run(tmp_path):
    r = _inner("planted_skip.py", tmp_path / "build")
    assert r.returncode == 1, r.stdout
    msg = [l for l in r.stdout.splitlines() if l.startswith("etchsizer: run FAILED")]
    assert msg == ["etchsizer: run FAILED: 1 skipped: no test may be skipped or xfailed (parametrize a test only "
                   "where it applies)"], r.stdout


def test_a_skipped_test_fails_a_two_worker_run(tmp_path):
    # `make test` runs pytest -n 2: the controller sees the workers' skips
    r = _inner("planted_skip.py", tmp_path / "build", "-n", "2")
    assert r.returncode == 1, r.stdout
    assert sum(l.startswith("etchsizer: run FAILED: 1 skipped") for l in r.stdout.splitlines()) == 1, r.stdout


def test_xfail_and_xpass_fail_the_run(tmp_path):
    r = _inner("planted_xfail.py", tmp_path / "build")
    assert r.returncode == 1, r.stdout
    assert any(l.startswith("etchsizer: run FAILED: 1 xfailed, 1 xpassed") for l in r.stdout.splitlines()), r.stdout


# --- the cost model (issue 32): CPU seconds per stage, per cell, and the two-core projection ---------------

def _rows(**cpu):
    return [{"stage": k, "seconds": v / 2, "cpu_s": v} for k, v in cpu.items()]


def test_cost_model_scales_each_stage_by_its_kind():
    from etchsizer.report import cost
    m = cost.model(_rows(test_cells=520.0, test_dynamic=140.0, test_rules=30.0), cells=26, dynamic=7,
                   wall_s=400.0, cores=2)
    r = {x["stage"]: x for x in m["rows"]}
    assert r["test_cells"]["cpu_per_unit_s"] == 20.0 and r["test_cells"]["units"] == 26
    assert r["test_dynamic"]["cpu_per_unit_s"] == 20.0 and r["test_dynamic"]["units"] == 7
    assert r["test_rules"]["cpu_per_unit_s"] == 30.0 and r["test_rules"]["units"] == 1
    # at 100 cells: cells and dynamic grow by 100/26, a fixed stage not at all
    assert r["test_cells"]["cpu_at_target_s"] == round(520 * 100 / 26, 1)
    assert r["test_dynamic"]["cpu_at_target_s"] == round(140 * 100 / 26, 1)
    assert r["test_rules"]["cpu_at_target_s"] == 30.0
    # on two cores the run's own utilization divides: 690 cpu-s in 400 s on 2 cores is 0.8625
    assert m["utilization"] == round(690 / 800, 3) and m["utilization_measured"]
    then = 520 * 100 / 26 + 140 * 100 / 26 + 30
    assert m["projected_min"] == round(then / 2 / (690 / 800) / 60, 1)
    assert m["now_at_target_cores_min"] == round(400 / 60, 1)        # the run itself, back again
    text = "\n".join(cost.lines(m))
    assert "20.00 cpu-s per cell (x26)" in text and "at this run's utilization 0.86 on 2 cores" in text
    # on eight cores the utilization is not the two-core one: the projection is a bound below, and says so
    m8 = cost.model(_rows(test_cells=520.0, test_rules=30.0), cells=26, dynamic=7, wall_s=100.0, cores=8)
    assert not m8["utilization_measured"] and m8["projected_min"] == round((2000 + 30) / 2 / 60, 1)
    assert "a bound below" in "\n".join(cost.lines(m8))


def test_cost_model_refuses_what_it_cannot_scale(tmp_path):
    import pytest
    from etchsizer.errors import EtchError
    from etchsizer.report import cost
    with pytest.raises(EtchError, match="has no scale"):
        cost.model(_rows(test_nope=1.0), cells=26, dynamic=7, wall_s=10.0, cores=2)
    with pytest.raises(EtchError, match="has no CPU seconds"):
        cost.model([{"stage": "test_cells", "seconds": 1.0}], cells=26, dynamic=7, wall_s=10.0, cores=2)
    with pytest.raises(EtchError, match="dynamic"):
        cost.model(_rows(test_cells=1.0), cells=26, dynamic=30, wall_s=10.0, cores=2)
    with pytest.raises(EtchError, match="wall"):
        cost.model(_rows(test_cells=1.0), cells=26, dynamic=7, wall_s=0.0, cores=2)
    with pytest.raises(EtchError, match="does not exist"):
        cost.from_file(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"stages": [')
    with pytest.raises(EtchError, match="not valid JSON"):
        cost.from_file(bad)
    old = tmp_path / "old.json"
    old.write_text(json.dumps({"stages": _rows(test_cells=1.0), "wall_s": 1.0, "nproc": 2}))
    with pytest.raises(EtchError, match="has no 'cells'"):
        cost.from_file(old)


def test_every_test_module_has_a_stage_label_and_a_scale():
    import conftest as tc    # tests/conftest.py
    from etchsizer.report import cost
    mods = sorted(p.stem for p in HERE.glob("test_*.py"))
    assert [m for m in mods if m not in cost.SCALE] == []
    assert [m for m in mods if m not in tc.STAGES] == []


def test_a_run_prints_its_cost_model(tmp_path):
    """An inner run of one module of tests/ prints the model and records it; a run of planted cases alone says
    it makes none; a stage of tests/ without a scale fails the run (planted: the module copied under a new
    name into tests/ is not possible without changing the tree, so the model's refusal is tested above)."""
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(HERE / "test_tools.py")],
                       capture_output=True, text=True, cwd=HERE.parent, env=_env(tmp_path / "build"))
    assert r.returncode == 0, r.stdout
    assert any(l.startswith("  test_tools ") and "cpu-s per run (x1)" in l for l in r.stdout.splitlines()), r.stdout
    assert "cost model: projected 2-core wall:" in r.stdout
    ci = json.loads((tmp_path / "build" / "reports" / "ci_stages.json").read_text())
    assert ci["cells"] > 0 and ci["stages"][0]["cpu_s"] >= 0
    p = _inner("planted_ci.py", tmp_path / "b2", "-k", "test_passes")
    assert p.returncode == 0 and "cost model: not made" in p.stdout, p.stdout


def _listed_env(build: Path) -> dict:
    return {**_env(build), "ETCHSIZER_UNMET_FILE": str(CASES / "unmet_listed.yaml")}


def test_a_listed_miss_does_not_fail_the_run_and_is_printed(tmp_path):
    """A test an unmet row names as failing: reported as a listed miss with its row and message, the run passes
    (with and without -n); it still runs and still fails inside."""
    for extra in ([], ["-n", "2"]):
        r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                            str(CASES / "planted_listed.py"), "-k", "failing or not_listed", "--rootdir", str(HERE.parent),
                            "--confcutdir", str(HERE), *extra],
                           capture_output=True, text=True, cwd=HERE.parent, env=_listed_env(tmp_path / "b"))
        assert r.returncode == 0, r.stdout
        lines = r.stdout.splitlines()
        assert any(l.startswith("listed misses (1:") for l in lines), r.stdout
        assert any("planted_listed.py::test_listed_and_failing (planted-failing:" in l and "the planted miss" in l
                   for l in lines), r.stdout
        ci = json.loads((tmp_path / "b" / "reports" / "ci_stages.json").read_text())
        assert len(ci["listed_misses"]) == 1 and ci["failed"] == 0


def test_a_listed_test_that_passes_fails_the_run(tmp_path):
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        str(CASES / "planted_listed.py"), "-k", "but_passing", "--rootdir", str(HERE.parent),
                        "--confcutdir", str(HERE)],
                       capture_output=True, text=True, cwd=HERE.parent, env=_listed_env(tmp_path / "b"))
    assert r.returncode == 1 and "unmet row planted-passing lists it as failing" in r.stdout, r.stdout


def test_every_listed_test_exists():
    """Each node id the unmet list names is a test function of tests/."""
    from etchsizer.qa import unmet
    for node, row in unmet.listed_tests().items():
        path, name = node.split("::", 1)
        src = (HERE.parent / path).read_text()
        assert f"def {name.split('[')[0]}(" in src, (row, node)
