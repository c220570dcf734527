"""Where the external tools and the process kit lie; a clear error when one is missing."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from .errors import ToolError

PROJECT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("ETCHSIZER_BUILD", PROJECT / "build"))


def ci_stages_path() -> Path:
    """The CI stage summary of the last test run: written by the pytest controller (tests/conftest.py), whose
    BUILD is the run's own (each xdist worker has build/test-<worker>, see conftest.py); read by the library
    report."""
    return BUILD / "reports" / "ci_stages.json"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    p = Path(root) / pdk
    if not (p / "libs.tech").is_dir():
        raise ToolError(f"process kit {p} not found: set PDK_ROOT to the folder holding {pdk} (e.g. /opt/pdk)")
    return p


def kit_file(rel: str) -> Path:
    p = pdk_root() / rel
    if not p.exists():
        raise ToolError(f"kit file {p} is missing: reinstall the {p.parts[-len(Path(rel).parts)-1]} kit or fix PDK_ROOT")
    return p


def nproc() -> int:
    """The processors this process may run on (like `nproc`: a taskset or cgroup limit counts; os.cpu_count()
    would give the machine's)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def which(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise ToolError(f"tool '{tool}' not found on PATH: install it or add its folder to PATH")
    return path


def magicrc() -> Path:
    return kit_file("libs.tech/magic/sky130A.magicrc")


def netgen_setup() -> Path:
    return kit_file("libs.tech/netgen/sky130A_setup.tcl")


def klayout_deck() -> Path:
    return kit_file("libs.tech/klayout/drc/sky130A_mr.drc")


def spice_models() -> Path:
    return kit_file("libs.tech/combined/sky130.lib.spice")


def spinit() -> Path:
    return kit_file("libs.tech/combined/spinit")
