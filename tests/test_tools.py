"""The tools check names a missing kit in one line: `make tools` and the package both, with PDK=nokit (a kit
name that is not under $PDK_ROOT)."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent


def test_make_tools_names_the_missing_kit():
    env = {**os.environ, "PDK": "nokit"}
    r = subprocess.run(["make", "-s", "tools", "PDK=nokit"], capture_output=True, text=True, cwd=PROJECT, env=env)
    assert r.returncode != 0
    err = [l for l in r.stderr.splitlines() if l.startswith("etchsizer:")]
    assert len(err) == 1 and "nokit" in err[0] and "not found" in err[0] and "PDK_ROOT" in err[0], r.stderr
    # the same check on the real kit passes
    r = subprocess.run(["make", "-s", "tools"], capture_output=True, text=True, cwd=PROJECT)
    assert r.returncode == 0 and "found" in r.stdout, r.stderr


def test_package_names_the_missing_kit():
    env = {**os.environ, "PDK": "nokit"}
    code = "from etchsizer.cli import main; raise SystemExit(main(['check', 'es_inv_1']))"
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=PROJECT, env=env)
    assert r.returncode == 2, r.stdout + r.stderr
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("etchsizer: error: process kit ") and "nokit" in lines[0] \
        and "set PDK_ROOT" in lines[0], r.stderr
