"""Which job of a parallel run wrote which path: an audit that fails when two jobs write one path.

``audit(cmd, roots)`` runs ``cmd`` with a Python audit hook (``sys.addaudithook``) in every Python process
the run starts: a ``sitecustomize.py`` put first on PYTHONPATH installs it in the command and in every
process it spawns (multiprocessing "spawn", pytest-xdist workers), and ``os.register_at_fork`` follows
forked pool workers. Each process logs, as JSON lines in a folder of its own:

* a file written: ``open`` for writing (builtins.open, os.open), the target of ``os.rename``/``os.replace``,
  ``os.link``/``os.symlink``, a file removed (``os.remove``);
* a folder claimed: the ``cwd`` of a ``subprocess.Popen`` (the tools write their outputs into their working
  folder: Magic, netgen, KLayout, ngspice -b, OpenSTA) and a folder removed (``shutil.rmtree``).

Nothing the hook fails to record is dropped: an exception in the hook, a path it cannot resolve or a log line
it cannot read is an audit error (``Audit.errors``; the hook logs it, or writes it to the process's stderr
after ``ERROR_MARK`` when it cannot log), and ``Audit.problems()`` / the command line fail on it.

Only paths under ``roots`` count (by default the run's build folder and the temp folder); ``__pycache__`` is
left out. A job is a child process of the run's driver (the one Python process at the top of the tree),
with everything below it; the driver's own threads are jobs of their own (a thread pool's workers, and the
main thread before and after a pool). When the command starts several Python processes at the top (a shell
running ``a & b``), each of them is a job. Two jobs share a path when both write one file, both claim one
folder, or one writes a file inside a folder the other claims or removes.

What it cannot see: files a tool writes outside its working folder without Python naming them (tools are
given absolute output paths inside their job's folder by our code, which the audit does not parse), and
writes from C inside a Python process (libngspice writes nothing but what its deck names, in the session's
folder).

``python -m etchsizer.qa.runaudit [--root DIR]... -- CMD...`` prints the jobs' shared paths (exit 1 if any).
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

LOG_ENV = "ETCHSIZER_AUDIT_LOG"
ERROR_MARK = "etchsizer-runaudit-error:"
EVENTS = ("open", "os.rename", "os.remove", "os.link", "os.symlink", "shutil.rmtree", "subprocess.Popen")
_WRITE_FLAGS = os.O_WRONLY | os.O_RDWR | os.O_CREAT | os.O_TRUNC | os.O_APPEND

SITECUSTOMIZE = '''\
# written by etchsizer.qa.runaudit: installs the write audit, then runs the sitecustomize this file hides
import os, sys
if os.environ.get("{env}"):
    from etchsizer.qa import runaudit
    runaudit.install(os.environ["{env}"])
def _next():
    import importlib.machinery, importlib.util
    here = os.path.dirname(os.path.abspath(__file__))
    paths = [os.path.abspath(p or ".") for p in sys.path]
    rest = sys.path[len(paths) - paths[::-1].index(here):] if here in paths else []
    spec = importlib.machinery.PathFinder.find_spec("sitecustomize", rest)
    if spec is None or spec.origin == os.path.abspath(__file__):
        return
    mod = importlib.util.module_from_spec(spec)
    sys.modules["sitecustomize"] = mod
    try:
        spec.loader.exec_module(mod)
    except ModuleNotFoundError as e:       # that one looks for another in turn and found none
        if e.name != "sitecustomize":
            raise
_next()
'''


def _path(p, dir_fd=None) -> str | None:
    """The absolute path of a path argument, relative to dir_fd when one is given (shutil.rmtree removes
    names relative to a folder's descriptor). None for a file descriptor (its path was logged when it was
    opened); a path that cannot be resolved raises (the hook records that as an audit error)."""
    if isinstance(p, int) or p is None:
        return None
    p = os.fsdecode(os.fspath(p))
    if isinstance(dir_fd, int) and dir_fd >= 0 and not os.path.isabs(p):
        try:
            return os.path.normpath(os.path.join(os.readlink(f"/proc/self/fd/{dir_fd}"), p))
        except OSError as e:
            raise OSError(f"cannot resolve {p!r} relative to descriptor {dir_fd}: {e}") from None
    return os.path.abspath(p)


def _ancestors(pid: int) -> list[int]:
    """The process's ancestors, nearest first (from /proc: a tool between two Python processes is skipped)."""
    out = []
    while pid > 1 and len(out) < 64:
        try:
            with open(f"/proc/{pid}/stat") as f:
                stat = f.read()
        except OSError:
            break
        pid = int(stat.rsplit(")", 1)[1].split()[1])
        out.append(pid)
    return out


def install(logdir: str) -> None:
    """Log this process's writes (and its forked children's) into logdir/<pid>.jsonl."""
    import threading
    state = {"pid": None, "fd": None, "busy": False}

    def emit(rec: dict) -> None:
        pid = os.getpid()
        if state["pid"] != pid:          # first record of this process, or a forked child
            state["busy"] = True
            try:
                state["fd"] = os.open(os.path.join(logdir, f"{pid}.jsonl"),
                                      os.O_WRONLY | os.O_CREAT | os.O_APPEND, 0o644)
            finally:
                state["busy"] = False
            state["pid"] = pid
            state["busy"] = True
            try:
                anc = _ancestors(pid)
            finally:
                state["busy"] = False
            os.write(state["fd"], (json.dumps({"pid": pid, "ancestors": anc, "start": True}) + "\n").encode())
        rec.update(pid=pid, thread=threading.current_thread().name)
        os.write(state["fd"], (json.dumps(rec) + "\n").encode())

    def hook(event: str, args: tuple) -> None:
        if event not in EVENTS or state["busy"]:
            return
        state["busy"] = True
        try:
            rec = None
            if event == "open":
                path, mode, flags = args
                if (mode is None and flags & _WRITE_FLAGS) or (isinstance(mode, str) and set(mode) & set("wax+")):
                    rec = {"file": _path(path)}
            elif event in ("os.rename", "os.link"):        # (src, dst, src_dir_fd, dst_dir_fd)
                rec = {"file": _path(args[1], args[3])}
            elif event == "os.symlink":                      # (src, dst, dir_fd)
                rec = {"file": _path(args[1], args[2])}
            elif event == "os.remove":                       # (path, dir_fd)
                rec = {"file": _path(args[0], args[1])}
            elif event == "shutil.rmtree":
                rec = {"folder": _path(args[0]), "why": "rmtree"}
            elif event == "subprocess.Popen":
                if args[2] is not None:
                    rec = {"folder": _path(args[2]), "why": f"cwd of {os.path.basename(str(args[0]))}"}
            if rec and (rec.get("file") or rec.get("folder")):
                state["busy"] = False
                emit(rec)
        except Exception as e:       # the audit must never break the run it watches, nor drop what it missed
            state["busy"] = False
            msg = f"{event}: {type(e).__name__}: {e}"[:400]
            try:
                emit({"error": msg})
            except Exception:
                try:
                    os.write(2, f"{ERROR_MARK} pid {os.getpid()}: {msg}\n".encode(errors="replace"))
                except Exception:
                    pass
        finally:
            state["busy"] = False

    os.register_at_fork(after_in_child=lambda: emit({"forked": True}))
    sys.addaudithook(hook)
    emit({"installed": True})


@dataclass
class Audit:
    returncode: int
    stdout: str
    stderr: str
    files: dict[str, set[str]] = field(default_factory=dict)     # path -> jobs that wrote it
    folders: dict[str, set[str]] = field(default_factory=dict)   # folder -> jobs that claimed it
    jobs: dict[str, list[int]] = field(default_factory=dict)     # job -> its processes
    driver: int | None = None
    errors: list[str] = field(default_factory=list)              # what the audit could not record or read

    def written_by(self, job: str) -> list[str]:
        return sorted(p for p, js in self.files.items() if job in js)

    def problems(self) -> list[str]:
        """Every reason the audit fails: its own errors (what it could not record), then the shared paths."""
        return [f"audit error: {e}" for e in self.errors] + self.shared()

    def shared(self) -> list[str]:
        """One line per path two jobs write (see the module docstring)."""
        out = []
        for p, js in sorted(self.files.items()):
            if len(js) > 1:
                out.append(f"{p}: written by {', '.join(sorted(js))}")
        for f, js in sorted(self.folders.items()):
            if len(js) > 1:
                out.append(f"{f}/: working folder of {', '.join(sorted(js))}")
            for p, pjs in self.files.items():
                if p.startswith(f + os.sep):
                    others = pjs - js
                    if others:
                        out.append(f"{p}: written by {', '.join(sorted(others))} inside {f}/, the folder of "
                                   f"{', '.join(sorted(js))}")
        return out


def _under(p: str, roots: list[str]) -> bool:
    return any(p == r or p.startswith(r + os.sep) for r in roots) and f"{os.sep}__pycache__{os.sep}" not in p


def read_logs(logdir: Path, roots: list[Path], errors: list[str] | None = None) -> tuple[dict, dict, dict, int | None]:
    """(files, folders, jobs, driver) of the logs; every line that is not a record, and every error the
    hook logged, is appended to ``errors`` (never skipped)."""
    errors = [] if errors is None else errors
    rts = [os.path.realpath(str(r)) for r in roots] + [os.path.abspath(str(r)) for r in roots]
    ancestors: dict[int, list[int]] = {}
    recs = []
    for f in sorted(Path(logdir).glob("*.jsonl")):
        for n, line in enumerate(f.read_text(errors="replace").splitlines(), 1):
            try:
                r = json.loads(line)
                if not isinstance(r, dict) or not isinstance(r.get("pid"), int):
                    raise ValueError("no pid")
                if r.get("start") and not isinstance(r.get("ancestors"), list):
                    raise ValueError("no ancestors")
            except ValueError:          # JSONDecodeError is one
                errors.append(f"{f.name} line {n} is not an audit record: {line[:120]!r}")
                continue
            if "error" in r:
                errors.append(f"process {r['pid']}: {r['error']}")
            elif r.get("start"):
                ancestors[r["pid"]] = r["ancestors"]
            else:
                recs.append(r)
    # parent: the nearest ancestor that is a Python process of the run (tools in between are skipped)
    parent = {p: next(a for a in anc if a in ancestors) for p, anc in ancestors.items()
              if any(a in ancestors for a in anc)}
    tops = sorted(p for p in ancestors if p not in parent)
    driver = tops[0] if len(tops) == 1 else None

    def top_of(pid: int) -> int:
        while pid in parent:
            pid = parent[pid]
        return pid

    def job_of(pid: int, thread: str) -> str:
        if driver is None:
            return f"process {top_of(pid)}"
        if pid == driver:
            return f"driver thread {thread}"
        while parent.get(pid) != driver:
            pid = parent[pid]
        return f"process {pid}"

    files: dict[str, set[str]] = {}
    folders: dict[str, set[str]] = {}
    jobs: dict[str, list[int]] = {}
    for r in recs:
        job = job_of(r["pid"], r.get("thread", "?"))
        jobs.setdefault(job, [])
        if r["pid"] not in jobs[job]:
            jobs[job].append(r["pid"])
        for key, table in (("file", files), ("folder", folders)):
            p = r.get(key)
            if p and _under(p, rts):
                table.setdefault(p, set()).add(job)
    return files, folders, jobs, driver


def audit(cmd: list[str], roots: list[Path] | None = None, env: dict | None = None,
          cwd: Path | None = None) -> Audit:
    """Run cmd with the write audit; roots default to $ETCHSIZER_BUILD (of env) and the temp folder."""
    env = dict(os.environ if env is None else env)
    with tempfile.TemporaryDirectory(prefix="etchsizer-audit-") as td:
        site = Path(td) / "site"
        logs = Path(td) / "logs"
        site.mkdir()
        logs.mkdir()
        (site / "sitecustomize.py").write_text(SITECUSTOMIZE.format(env=LOG_ENV))
        project = str(Path(__file__).resolve().parents[2])
        env["PYTHONPATH"] = os.pathsep.join([str(site), project] + [p for p in env.get("PYTHONPATH", "").split(os.pathsep) if p])
        env[LOG_ENV] = str(logs)
        if roots is None:
            from ..tools import PROJECT
            roots = [Path(env.get("ETCHSIZER_BUILD") or PROJECT / "build"), Path(tempfile.gettempdir())]
        p = subprocess.run(cmd, env=env, cwd=cwd, capture_output=True, text=True)
        errors: list[str] = []
        files, folders, jobs, driver = read_logs(logs, [Path(r) for r in roots], errors)
    errors += [ln.split(ERROR_MARK, 1)[1].strip() for ln in (p.stderr or "").splitlines() if ERROR_MARK in ln]
    if not jobs:
        raise RuntimeError(f"the audit logged nothing for {cmd[:3]}: is the command a Python process? "
                           f"(stderr: {p.stderr[-400:]})")
    return Audit(p.returncode, p.stdout, p.stderr, files, folders, jobs, driver, errors)


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m etchsizer.qa.runaudit",
                                 description="run a command; list the paths that two of its jobs write")
    ap.add_argument("--root", action="append", help="count paths under this folder (default: the build folder "
                                                     "and the temp folder); repeat for more")
    ap.add_argument("cmd", nargs=argparse.REMAINDER)
    a = ap.parse_args(argv)
    cmd = a.cmd[1:] if a.cmd[:1] == ["--"] else a.cmd
    if not cmd:
        ap.error("give the command after --")
    r = audit(cmd, [Path(x) for x in a.root] if a.root else None)
    sys.stdout.write(r.stdout)
    sys.stderr.write(r.stderr)
    print(f"runaudit: {len(r.jobs)} jobs, {len(r.files)} files and {len(r.folders)} working folders written "
          f"under the roots; command exit {r.returncode}")
    for e in r.errors:
        print(f"runaudit: ERROR: {e}")
    bad = r.shared()
    for line in bad:
        print(f"runaudit: SHARED: {line}")
    if not bad:
        print("runaudit: no path is written by two jobs")
    if r.errors:
        print(f"runaudit: {len(r.errors)} audit error(s): the audit is incomplete, so it fails")
        return 1
    return 1 if bad or r.returncode else 0


if __name__ == "__main__":
    sys.exit(main())
