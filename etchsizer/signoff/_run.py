"""Run one external tool stage: cwd in the work folder, output kept in <stage>.log (no time limit: a
verdict never depends on wall-clock time; docs/decisions.md)."""
from __future__ import annotations

import subprocess
import time
from contextlib import contextmanager
from pathlib import Path

from ..errors import ToolError


ADDR_NO_RANDOMIZE = 0x0040000     # linux/personality.h


def no_aslr() -> None:
    """preexec_fn: run the child without address-space randomisation (as `setarch -R` does).

    Magic keeps nodes in tables ordered by address: with randomised addresses the order of the coupling
    capacitances in a .ext file, and so the last digit of extresist's values, change from run to run (and
    a Liberty characterized from them in its 7th digit). Without randomisation the same input gives the
    same bytes, in any folder (docs/decisions.md)."""
    import ctypes
    libc = ctypes.CDLL(None, use_errno=True)
    cur = libc.personality(0xFFFFFFFF)
    if cur == -1 or libc.personality(cur | ADDR_NO_RANDOMIZE) == -1:
        raise OSError(ctypes.get_errno(), "personality(ADDR_NO_RANDOMIZE) refused")


SANDBOX_PARENT = Path("/tmp")     # fixed: the sandbox's path length must not follow TMPDIR or the project


def canonical_env(exe: str) -> dict:
    """The environment of a reproducible run: the same strings on every machine and in every folder.

    Without address randomisation the heap still follows what the tool copies at start-up (Tcl copies
    the whole environment into its `env` array, and the working folder's path): a longer PATH or
    PYTEST_CURRENT_TEST moved Magic's later allocations, its hash-table order and extresist's last digit
    (docs/decisions.md)."""
    import os
    dirs = [str(Path(exe).resolve().parent), str(Path(exe).parent), "/usr/local/bin", "/usr/bin", "/bin"]
    path = ":".join(dict.fromkeys(dirs))
    from ..tools import pdk_root
    return {"PATH": path, "HOME": str(SANDBOX_PARENT), "LC_ALL": "C", "LANG": "C",
            "PDK_ROOT": str(pdk_root().parent), "PDK": pdk_root().name, "OMP_NUM_THREADS": "1",
            **({"LD_LIBRARY_PATH": os.environ["LD_LIBRARY_PATH"]} if "LD_LIBRARY_PATH" in os.environ else {})}


@contextmanager
def sandbox(tag: str = "mx"):
    """A fresh folder of fixed path length (/tmp/etchsizer-<tag>-XXXXXXXX), removed afterwards."""
    import shutil
    import tempfile
    d = Path(tempfile.mkdtemp(prefix=f"etchsizer-{tag}-", dir=SANDBOX_PARENT))
    try:
        yield d
    finally:
        shutil.rmtree(d, ignore_errors=True)


def run_stage(cmd: list[str], workdir: Path, stage: str, stdin: str | None = None,
              reproducible: bool = False) -> tuple[str, float]:
    """Run cmd in workdir; write stdout+stderr to workdir/<stage>.log. Returns (output text, seconds).
    ``reproducible``: run the tool without address-space randomisation (no_aslr) and in canonical_env();
    for byte-identical output also run it in a sandbox() folder with relative file names."""
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / f"{stage}.log"
    t0 = time.monotonic()
    try:
        proc = subprocess.run(cmd, cwd=workdir, input=stdin, capture_output=True, text=True,
                              errors="replace", preexec_fn=no_aslr if reproducible else None,
                              env=canonical_env(cmd[0]) if reproducible else None)
    except subprocess.SubprocessError as e:
        raise ToolError(f"cannot start {cmd[0]} without address randomisation ({e}): the sandbox forbids "
                        "personality(ADDR_NO_RANDOMIZE); allow it (as `setarch -R` needs)") from None
    except OSError as e:
        raise ToolError(f"cannot start {cmd[0]} ({e}): install it or fix PATH") from None
    secs = time.monotonic() - t0
    text = proc.stdout + ("\n--- stderr ---\n" + proc.stderr if proc.stderr else "")
    log.write_text(text)
    return text, secs


def tail(text: str, n: int = 6) -> str:
    """The last n non-empty lines of text, joined on one line."""
    lines = [ln.strip() for ln in text.splitlines() if ln.strip() and not ln.startswith("--- stderr")]
    return " | ".join(lines[-n:])
