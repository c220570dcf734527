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
