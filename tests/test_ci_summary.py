"""The CI summary (tests/conftest.py) counts a planted failure: a stage line and `1 passed, 1 failed`."""
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).parent


def test_summary_counts_a_planted_failure(tmp_path):
    case = HERE / "cases" / "ci_summary" / "planted_ci.py"
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(case),
                        "--rootdir", str(HERE.parent), "--confcutdir", str(HERE)],
                       capture_output=True, text=True, cwd=HERE.parent)
    assert r.returncode == 1, r.stdout
    lines = r.stdout.splitlines()
    assert "1 passed, 1 failed" in lines, r.stdout
    stage = [l for l in lines if l.startswith("planted_ci ")]
    assert stage and "1 passed" in stage[0] and "1 failed" in stage[0], r.stdout
