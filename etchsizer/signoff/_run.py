"""Run one external tool stage: cwd in the work folder, a timeout, output kept in <stage>.log."""
from __future__ import annotations

import subprocess
import time
from pathlib import Path

from ..errors import ToolError


def run_stage(cmd: list[str], workdir: Path, stage: str, timeout: float, stdin: str | None = None) -> tuple[str, float]:
    """Run cmd in workdir; write stdout+stderr to workdir/<stage>.log. Returns (output text, seconds)."""
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / f"{stage}.log"
    t0 = time.monotonic()
    try:
        proc = subprocess.run(cmd, cwd=workdir, input=stdin, capture_output=True, text=True,
                              timeout=timeout, errors="replace")
    except subprocess.TimeoutExpired as e:
        out = (e.stdout or b"").decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        log.write_text(out)
        raise ToolError(f"{cmd[0]} stage '{stage}' timed out after {timeout:.0f} s: see {log}, or raise the timeout") from None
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
