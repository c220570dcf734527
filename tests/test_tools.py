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


def _cli(args: list[str]) -> subprocess.CompletedProcess:
    code = f"from etchsizer.cli import main; raise SystemExit(main({args!r}))"
    return subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=PROJECT)


def test_counts_below_one_are_refused_in_one_line_and_nothing_is_written():
    """Issue 38: `size --budget 0` (and -1, and a count that is not a number, and -j 0) stops before any work with
    one line naming the argument; the committed Pareto sets are untouched."""
    pareto = PROJECT / "reports" / "pareto"
    before = {f.name: f.read_bytes() for f in pareto.glob("*.json")}
    cases = [(["size", "es_and2_d3l_1", "--budget", "0", "-j", "1"], "--budget"),
             (["size", "es_and2_d3l_1", "--budget", "-1", "-j", "1"], "--budget"),
             (["size", "es_and2_d3l_1", "--budget", "two"], "--budget"),
             (["check", "es_inv_1", "-j", "0"], "-j"),
             (["block", "allcells", "--threads", "0"], "--threads"),
             (["bench-size", "--all-budget", "-1"], "--all-budget")]
    for args, name in cases:
        r = _cli(args)
        lines = r.stderr.strip().splitlines()
        assert r.returncode == 2 and len(lines) == 1 and name in lines[0] and ("count >= 1" in lines[0]), (args, r.stderr)
    assert {f.name: f.read_bytes() for f in pareto.glob("*.json")} == before


def test_size_writes_under_build_unless_told(tmp_path):
    """Issue 38: the sizing loop's Pareto file goes to the build folder by default; `make size` and `make
    size-apply` name reports/pareto."""
    code = ("from etchsizer.sizing import size; "
            "pt = {'index': 0, 'feasible': True, 'delay_ps': 1.0, 'energy_fj': 1.0, 'area_um2': 1.0}; "
            "print(size.write_report({'cell': 'es_and2_d3l_1', 'corner': 'tt', 'seed': 1, 'budget': 1, 'variables': [], "
            "'rule': 'knee', 'chosen': 0, 'calibration': None, 'model_loads': 1, 'wall_s': 0.0, 'points': [pt], "
            "'start': pt, 'pareto': [0]}))")
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=PROJECT,
                       env={**os.environ, "ETCHSIZER_BUILD": str(tmp_path)})
    assert r.returncode == 0, r.stderr
    assert Path(r.stdout.strip()) == tmp_path / "pareto" / "es_and2_d3l_1_tt.json"
    mk = (PROJECT / "Makefile").read_text()
    assert "PARETO_DIR ?= reports/pareto" in mk
    for target in ("size:", "size-apply:"):
        block = mk.split("\n" + target, 1)[1].split("\n\n", 1)[0]
        assert "--out $(PARETO_DIR)" in block, target


def test_a_size_out_of_range_names_cell_file_and_key():
    """Issue 38: a width below the kit minimum, a pfet too narrow for two licons and zero fingers: one error naming
    the cell, its params.yaml and the key, raised before KLayout runs the PCell (no PCell trace on stderr)."""
    code = ("from etchsizer.cells import library\n"
            "from etchsizer.errors import EtchError\n"
            "for o in ({'wn': 0.2}, {'wp': 0.5}, {'nf': 0}):\n"
            "    try:\n"
            "        library.build_cell('es_inv_1', o)\n"
            "    except EtchError as e:\n"
            "        print(e)\n")
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=PROJECT)
    assert r.returncode == 0 and "PCellDeclaration" not in r.stderr and "Traceback" not in r.stderr, r.stderr
    lines = r.stdout.strip().splitlines()
    assert len(lines) == 3, r.stdout
    for line, key in zip(lines, ("wn", "wp", "nf")):
        assert line.startswith("es_inv_1 (") and "cells/es_inv_1/params.yaml" in line and f"key {key}" in line, line
