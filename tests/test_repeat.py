"""Issue 11, part 4: runs that repeat on any machine.

* no verdict depends on wall-clock time: no time limit on a call (`timeout=`, a `timeout` parameter, a
  *TIMEOUT constant) and no assertion or comparison on a measured duration, in etchsizer/, tests/,
  scripts/ and conftest.py.
The scanner is also run on a planted copy of the old code, which it must flag.
"""
from __future__ import annotations

import ast
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


# -- no verdict depends on wall-clock time ------------------------------------------------------------------

_TIME_CALLS = {"perf_counter", "monotonic", "time", "process_time", "perf_counter_ns", "monotonic_ns", "time_ns"}
_DURATION = re.compile(r"^(secs?|seconds|elapsed|wall|walltime|duration|runtime|t_(load|sim|ext|all|start|run|total)"
                       r"|_?wall(_s)?|\w+_(secs?|seconds|elapsed|wall|duration)|(load|sim|total|process|bench|wall)_s)$",
                       re.I)


def _names_in(node: ast.AST) -> set[str]:
    out = set()
    for n in ast.walk(node):
        if isinstance(n, ast.Name):
            out.add(n.id)
        elif isinstance(n, ast.Attribute):
            out.add(n.attr)
        elif isinstance(n, ast.Subscript) and isinstance(n.slice, ast.Constant) and isinstance(n.slice.value, str):
            out.add(n.slice.value)
    return out


def _calls_clock(node: ast.AST) -> bool:
    return any(isinstance(n, ast.Call) and isinstance(n.func, ast.Attribute) and n.func.attr in _TIME_CALLS
               and isinstance(n.func.value, ast.Name) and n.func.value.id == "time" for n in ast.walk(node))


def wall_clock_verdicts(src: str) -> list[str]:
    """Time limits and duration checks in Python source: a `timeout=` keyword (subprocess or any call), a
    `timeout` parameter, a *TIMEOUT constant, signal.alarm, pytest's timeout mark, and an ordering
    comparison on a measured duration (a duration-named value or a time.* clock reading)."""
    found = []
    for n in ast.walk(ast.parse(src)):
        line = getattr(n, "lineno", 0)
        if isinstance(n, ast.Call):
            if any(k.arg and "timeout" in k.arg.lower() for k in n.keywords):
                found.append(f"{line}: timeout= keyword")
            if isinstance(n.func, ast.Attribute) and n.func.attr == "alarm":
                found.append(f"{line}: signal.alarm")
        elif isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
            a = n.args
            if any("timeout" in p.arg.lower() for p in a.posonlyargs + a.args + a.kwonlyargs):
                found.append(f"{line}: a timeout parameter")
        elif isinstance(n, (ast.Assign, ast.AnnAssign)):
            targets = n.targets if isinstance(n, ast.Assign) else [n.target]
            if any(isinstance(t, ast.Name) and "TIMEOUT" in t.id.upper() for t in targets):
                found.append(f"{line}: a timeout constant")
        elif isinstance(n, ast.Attribute) and n.attr == "timeout" and isinstance(n.value, ast.Attribute) \
                and n.value.attr == "mark":
            found.append(f"{line}: pytest timeout mark")
        elif isinstance(n, ast.Compare) and any(isinstance(o, (ast.Lt, ast.LtE, ast.Gt, ast.GtE)) for o in n.ops):
            sides = [n.left, *n.comparators]
            if any(_calls_clock(s) or any(_DURATION.match(x) for x in _names_in(s)) for s in sides):
                found.append(f"{line}: a comparison on a duration")
    return found


def test_no_verdict_depends_on_wall_clock_time():
    """No time limit and no duration check in etchsizer/, tests/ or scripts/; the old forms are each flagged."""
    files = [p for d in ("etchsizer", "tests", "scripts") for p in sorted((ROOT / d).rglob("*.py"))] + \
            [ROOT / "conftest.py"]
    found = {str(p.relative_to(ROOT)): f for p in files if (f := wall_clock_verdicts(p.read_text()))}
    assert found == {}, "remove the time limit (bound the run by a count) or move the duration into a bench"
    old = {  # each a line as it stood before this change
        "run_stage": "def run_stage(cmd, workdir, stage, timeout: float, stdin=None):\n    pass\n",
        "subprocess": "p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, timeout=ORFS_TIMEOUT)\n",
        "constant": "SIM_TIMEOUT = 1800.0\n",
        "session": "if timeout is not None and time.perf_counter() - t0 > 5:\n    pass\n",
        "xor": "assert secs < 30, f'kit XOR took {secs:.1f} s'\n",
        "load": "assert ng.model_loads == 1 and t_load > 0.5\n",
        "report": "assert block['seconds']['total'] < 600\n",
    }
    assert {k: bool(wall_clock_verdicts(v)) for k, v in old.items()} == dict.fromkeys(old, True)
    # values that are not durations stay allowed
    assert wall_clock_verdicts("assert r['eval_ps'] < 250.0\nassert len(points) >= 10\n") == []
