"""Issue 11, part 4: runs that repeat on any machine.

* every ngspice run (a libngspice session, an `ngspice -b` deck) runs ONE OpenMP thread, measured after a
  transient, beside a planted copy of the old behaviour (the kit's spinit as the bare `.spiceinit`,
  which measures 2 here even with OMP_NUM_THREADS=1);
* every ngspice run gets its `.spiceinit` from etchsizer/sim/spiceinit.py (no other writer, no other
  `ngspice -b` call);
* every block run carries ORFS's one seed variable, OR_SEED, with the fixed value of flow.OR_SEED;
* no verdict depends on wall-clock time: no time limit on a call (`timeout=`, a `timeout` parameter, a
  *TIMEOUT constant) and no assertion or comparison on a measured duration, in etchsizer/, tests/,
  scripts/ and conftest.py.
Each scanner is also run on a planted copy of the old code, which it must flag.
"""
from __future__ import annotations

import ast
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from etchsizer.block import flow, platform  # noqa: E402
from etchsizer.sim import session as S  # noqa: E402
from etchsizer.sim import spiceinit  # noqa: E402
from etchsizer.tools import spinit  # noqa: E402


# -- one OpenMP thread per ngspice run -------------------------------------------------------------------

# an inverter driving 5 fF through one pulse: a transient that sets up the circuit (where ngspice 45
# calls omp_set_num_threads) and loads the BSIM4 devices in OpenMP's parallel region
def _inverter_tran() -> list[str]:
    return ["* one thread"] + S.corner_header("tt") + [
        "Vdd vdd 0 {vdd}", "Vin a 0 pulse(0 {vdd} 0 50p 50p 1n 2n)",
        "X1 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=0.15",
        "X2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15",
        "C1 y 0 5f"]


# run in a fresh interpreter (libngspice is one per process): a session in argv[1], a transient, then
# OpenMP's thread count as libgomp (the one libngspice links) reports it in that process. argv[2] ==
# "bare" plants the old behaviour: the kit's spinit copied verbatim as the session's .spiceinit.
_SESSION_PROBE = r"""
import ctypes, sys
from pathlib import Path
from etchsizer.sim import session as S, spiceinit
from etchsizer.tools import spinit
if sys.argv[2] == "bare":
    spiceinit.spiceinit_text = lambda: spinit().read_text()
ng = S.get_session(Path(sys.argv[1]))
ng.load(%r + [".tran 5p 2n"])
ng.run()
print("POINTS", len(ng.vec("v(y)")))
print("OMP_MAX_THREADS", ctypes.CDLL("libgomp.so.1").omp_get_max_threads())
"""


def _session_threads(rundir: Path, mode: str) -> tuple[int, str]:
    env = {**os.environ, "OMP_NUM_THREADS": "1", "PYTHONPATH": str(ROOT)}
    p = subprocess.run([sys.executable, "-c", _SESSION_PROBE % (_inverter_tran(),), str(rundir), mode],
                       capture_output=True, text=True, env=env, cwd=ROOT)
    out = p.stdout + p.stderr
    m = re.search(r"^OMP_MAX_THREADS (\d+)$", p.stdout, re.M)
    assert p.returncode == 0 and m and re.search(r"^POINTS [1-9]\d*$", p.stdout, re.M), out
    return int(m.group(1)), (rundir / ".spiceinit").read_text()


def test_session_runs_one_openmp_thread(tmp_path):
    """After a transient in a libngspice session, OpenMP runs 1 thread; with the kit's bare spinit as the
    .spiceinit (the old session.py) the same probe measures 2, although OMP_NUM_THREADS=1."""
    with ThreadPoolExecutor(max_workers=2) as ex:
        ours, bare = ex.map(lambda m: _session_threads(tmp_path / m, m), ("ours", "bare"))
    assert ours[0] == 1, ours[1]
    assert bare[0] == 2, bare[1]        # the planted old behaviour is measured, not assumed
    assert ours[1] == spiceinit.spiceinit_text() and "set ngbehavior=hsa" in ours[1]


# `shell` in a deck runs `sh -c`; this walks up from that shell to the ngspice process and prints its
# thread count (the main thread plus OpenMP's workers; `ngspice -b` starts no other thread)
_THREADS_SH = r"""p=$$
while [ "$(cat /proc/$p/comm)" != ngspice ]; do p=$(cut -d' ' -f4 /proc/$p/stat); [ "$p" -gt 1 ] || exit 1; done
grep Threads /proc/$p/status
"""


def _batch_threads(wd: Path) -> list[int]:
    """Threads of `ngspice -b` run through spiceinit.run_batch: before the transient, then after it."""
    wd.mkdir(parents=True)
    (wd / "threads.sh").write_text(_THREADS_SH)
    deck = _inverter_tran() + [".control", "shell sh threads.sh", "tran 5p 2n", "shell sh threads.sh",
                               ".endc", ".end"]
    (wd / "d.spice").write_text("\n".join(deck) + "\n")
    r = spiceinit.run_batch(wd, "d.spice")
    return [int(n) for n in re.findall(r"^Threads:\s+(\d+)", r.stdout, re.M)]


def test_batch_deck_runs_one_openmp_thread(tmp_path, monkeypatch):
    """`ngspice -b` through the project's deck path: 1 thread after the transient; the planted old
    .spiceinit (the kit's spinit alone) gives 2 (OMP_NUM_THREADS=1 in both)."""
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    ours = _batch_threads(tmp_path / "ours")
    assert (tmp_path / "ours" / ".spiceinit").read_text() == spiceinit.spiceinit_text()
    monkeypatch.setattr(spiceinit, "spiceinit_text", lambda: spinit().read_text())
    bare = _batch_threads(tmp_path / "bare")
    assert ours == [1, 1]
    assert bare == [1, 2]


def _ngspice_bypasses(src: str) -> list[str]:
    """Lines that write a .spiceinit, set num_threads or start the ngspice executable themselves."""
    pat = re.compile(r"""["']\.spiceinit["']|num_threads\s*=|which\(\s*["']ngspice["']\s*\)|"""
                     r"""\[\s*["']ngspice["']|copyfile\(\s*spinit\(""")
    return [ln.strip() for ln in src.splitlines() if pat.search(ln)]


def test_every_ngspice_run_takes_the_one_spiceinit():
    """Only etchsizer/sim/spiceinit.py writes a .spiceinit or starts `ngspice -b`; the old writers are flagged."""
    found = {str(p.relative_to(ROOT)): b for p in sorted((ROOT / "etchsizer").rglob("*.py"))
             if p.name != "spiceinit.py" and (b := _ngspice_bypasses(p.read_text()))}
    assert found == {}
    old = {  # the writers before this change (session.py, char/kit.py, char/resim.py, block/transient.py)
        "session": 'shutil.copyfile(spinit(), self.rundir / ".spiceinit")',
        "kit": 'Path(wd, ".spiceinit").write_text("set ngbehavior=hsa\\nset ng_nomodcheck\\n")',
        "resim": 'r = subprocess.run([which("ngspice"), "-b", "deck.spice"], cwd=wd, capture_output=True)',
        "engine": 'ng.cmd("set num_threads=1", check=False)',
    }
    assert {k: len(_ngspice_bypasses(v)) for k, v in old.items()} == dict.fromkeys(old, 1)


# -- a fixed OpenROAD seed ----------------------------------------------------------------------------------

def _config_seed(config: str) -> int | None:
    m = re.search(r"^export OR_SEED\s*=\s*(-?\d+)\s*$", config, re.M)
    return int(m.group(1)) if m else None


def test_block_config_carries_the_fixed_seed(tmp_path, monkeypatch):
    """Every block's config.mk exports OR_SEED = flow.OR_SEED (one fixed integer), the variable ORFS's
    detailed router reads; a config from the old template (no OR_SEED line) is caught."""
    assert isinstance(flow.OR_SEED, int) and flow.OR_SEED >= 0
    route = (platform.flow_home() / "scripts" / "detail_route.tcl").read_text()
    assert re.search(r"append_env_var additional_args OR_SEED -or_seed 1", route), "ORFS no longer reads OR_SEED"
    monkeypatch.setattr(flow, "block_dir", lambda design: tmp_path / design)
    for design in flow.BLOCKS:
        cfg = flow.prepare(design, out=None)["design"] / "config.mk"
        assert _config_seed(cfg.read_text()) == flow.OR_SEED, design
    # planted: the template as it was, without the seed line
    old = tmp_path / "old_templates"
    shutil.copytree(platform.TEMPLATES, old)
    mk = old / "design_config.mk"
    mk.write_text("".join(ln for ln in mk.read_text().splitlines(True) if "OR_SEED" not in ln))
    monkeypatch.setattr(platform, "TEMPLATES", old)
    cfg = flow.prepare("allcells", out=None)["design"] / "config.mk"
    assert _config_seed(cfg.read_text()) is None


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
