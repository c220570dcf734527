"""Planted bugs as patches: a copy of the package with patches from tests/patches/ applied, run in a subprocess.

A planted bug is never a switch or mode of the product. A test that needs the product made wrong (the energy
recipe before issue 12, extraction that counts each coupling twice, ...) copies the package and what it reads
beside itself (``COPIED``: tools.PROJECT is the copy's parent folder) into a folder of its own, applies one or
more unified diffs from tests/patches/ with ``git apply`` (a patch that does not apply stops the test), and
runs a function in a subprocess whose PYTHONPATH is the copy; the subprocess checks that it imported the
copy's ``etchsizer`` and not the checkout's. Every patch says in its first lines, before the diff, that it is
a deliberate test bug (``HEADER``), and what it breaks.

    copy = planted.patched_copy(tmp_path / "old", "magic_count_twice.patch")
    result = planted.call(copy, some_module_level_function, arg, ...)   # JSON in, JSON out

``call(planted.ROOT, fn, ...)`` runs the checkout's own package the same way (the unpatched reference).
"""
from __future__ import annotations

import inspect
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent          # the checkout
PATCHES = Path(__file__).resolve().parent / "patches"
COPIED = ("etchsizer", "cells", "views")                # the package and the folders it reads beside itself
HEADER = "DELIBERATE TEST BUG"


class PatchError(AssertionError):
    """A patch that has no DELIBERATE TEST BUG header or does not apply to the copy (the test fails)."""


def patch_path(name: str | Path) -> Path:
    p = Path(name)
    if not p.is_absolute():
        p = PATCHES / p
    if not p.is_file():
        raise PatchError(f"patch {p} does not exist: write it under tests/patches/ or fix the name")
    return p


def header(patch: Path) -> list[str]:
    """The patch's comment lines: everything before its first ``diff``/``---`` line."""
    out = []
    for line in Path(patch).read_text().splitlines():
        if line.startswith(("diff ", "--- ")):
            return out
        out.append(line)
    raise PatchError(f"{patch} holds no diff (no 'diff' or '---' line): write a unified diff")


def check_header(patch: Path) -> None:
    head = header(patch)
    if not any(HEADER in line for line in head[:3]):
        raise PatchError(f"{patch}: its first lines do not say '{HEADER}: ...': add the line and what it breaks")


def copy_package(dest: Path, root: Path = ROOT) -> Path:
    """``COPIED`` of ``root`` into ``dest`` (a new folder), without byte code."""
    dest = Path(dest)
    if dest.exists():
        raise PatchError(f"{dest} exists: give each patched copy a new folder")
    dest.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(root / name, dest / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    return dest


def apply_patch(copy: Path, patch: str | Path) -> None:
    """``git apply`` the patch in ``copy`` (git looks for no repository above it); PatchError if it does not
    apply or has no DELIBERATE TEST BUG header."""
    p = patch_path(patch)
    check_header(p)
    copy = Path(copy).resolve()
    # git apply outside a repository patches the working folder; the ceiling keeps git from taking a
    # repository above the copy (a tmp folder inside a checkout) for its own
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(copy.parent))
    r = subprocess.run(["git", "apply", "--verbose", str(p)], cwd=copy, env=env, capture_output=True, text=True)
    if r.returncode != 0:
        raise PatchError(f"patch {p.name} does not apply to the copy in {copy}: {r.stderr.strip() or r.stdout.strip()}"
                         " (update the patch to the current source)")


def patched_copy(dest: Path, *patches: str | Path) -> Path:
    """A copy of the package in ``dest`` with ``patches`` applied in order (at least one)."""
    if not patches:
        raise PatchError("patched_copy needs at least one patch: use ROOT for the unpatched package")
    for p in patches:               # refuse a bad patch before copying anything
        check_header(patch_path(p))
    copy = copy_package(dest)
    for p in patches:
        apply_patch(copy, p)
    return copy


_RUNNER = r"""
import importlib.util, json, os, sys
from pathlib import Path
copy = Path(sys.argv[1]).resolve()
import etchsizer
got = Path(etchsizer.__file__).resolve()
if copy not in got.parents:
    raise SystemExit(f"planted: imported etchsizer from {got}, not from {copy}")
sys.path.append(str(Path(sys.argv[2]).parent))    # the module's siblings (tests/ holds no etchsizer)
spec = importlib.util.spec_from_file_location(sys.argv[3], sys.argv[2])
mod = importlib.util.module_from_spec(spec)
sys.modules[sys.argv[3]] = mod
spec.loader.exec_module(mod)
args = json.loads(Path(sys.argv[5]).read_text())
res = getattr(mod, sys.argv[4])(*args)
Path(sys.argv[6]).write_text(json.dumps({"etchsizer": str(got), "result": res}))
"""


def call(copy: Path, fn, *args, env: dict | None = None):
    """Run module-level ``fn(*args)`` (JSON arguments and result) in a subprocess that imports ``etchsizer``
    from ``copy`` (a patched copy, or ROOT), with this process's build folder (etchsizer.tools.BUILD) unless
    ``env`` sets ETCHSIZER_BUILD. ``fn``'s module is loaded from its file in the subprocess, so it must import
    etchsizer only at run time or at its top (either gives the copy's; its folder is on the child's path, after
    the copy). Raises RuntimeError with the child's
    output tail if it fails."""
    from etchsizer.tools import BUILD
    copy = Path(copy).resolve()
    if not (copy / "etchsizer" / "__init__.py").is_file():
        raise PatchError(f"{copy} holds no etchsizer package: make it with patched_copy")
    src = inspect.getsourcefile(fn)
    if src is None or fn.__qualname__ != fn.__name__:
        raise PatchError(f"{fn!r} is not a module-level function of a source file: define it at a module's top")
    if (Path(src).parent / "etchsizer").exists():
        raise PatchError(f"{src} lies beside an etchsizer package, which the subprocess would import: move {fn.__name__}")
    child_env = dict(os.environ)
    child_env.pop("PYTHONHOME", None)
    child_env["ETCHSIZER_BUILD"] = str(BUILD)
    child_env.update(env or {})
    child_env["PYTHONPATH"] = str(copy)       # the copy only: not the checkout (pytest's rootdir is not passed)
    with tempfile.TemporaryDirectory(prefix="etchsizer-planted-") as td:
        a, out = Path(td) / "args.json", Path(td) / "result.json"
        a.write_text(json.dumps(list(args)))
        modname = "_planted_" + Path(src).stem
        r = subprocess.run([sys.executable, "-c", _RUNNER, str(copy), src, modname, fn.__name__, str(a), str(out)],
                           cwd=td, env=child_env, capture_output=True, text=True)
        if r.returncode != 0 or not out.is_file():
            tail = "\n".join((r.stdout + r.stderr).strip().splitlines()[-15:])
            raise RuntimeError(f"{fn.__name__} in the copy {copy} failed (exit {r.returncode}):\n{tail}")
        got = json.loads(out.read_text())
    if copy not in Path(got["etchsizer"]).parents:
        raise PatchError(f"the subprocess imported etchsizer from {got['etchsizer']}, not from {copy}")
    return got["result"]
