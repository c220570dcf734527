"""The `.spiceinit` of every ngspice run, libngspice sessions and `ngspice -b` decks alike: one place.

ngspice 45 sets OpenMP's thread count at circuit set-up from its variable `num_threads` (2 when it is
unset), so OMP_NUM_THREADS=1 alone leaves 2 threads, and the kit's spinit does not set it. Every run
folder gets the kit's spinit followed by `set num_threads=1` (measurements: docs/decisions.md).
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from ..tools import spinit, which

NUM_THREADS = 1


def spiceinit_text() -> str:
    """The kit's spinit, then one OpenMP thread per ngspice run."""
    return spinit().read_text().rstrip("\n") + f"\nset num_threads={NUM_THREADS}\n"


def write_spiceinit(folder: Path | str) -> Path:
    """Write `folder/.spiceinit` (read by ngspice from its working folder at start-up only)."""
    p = Path(folder) / ".spiceinit"
    p.write_text(spiceinit_text())
    return p


def run_batch(folder: Path | str, deck: str) -> subprocess.CompletedProcess:
    """`ngspice -b deck` in `folder` (the deck's file name there), with this module's `.spiceinit`."""
    write_spiceinit(folder)
    return subprocess.run([which("ngspice"), "-b", deck], cwd=folder, capture_output=True, text=True)
