# Makes the etchsizer package importable from the checkout when pytest runs, and gives every pytest-xdist
# worker a build folder of its own: <build>/test-<worker id> (gw0, gw1, ...), where <build> is
# $ETCHSIZER_BUILD or <project>/build. etchsizer.tools reads ETCHSIZER_BUILD once, when it is first imported,
# so the worker's folder is set here, at configure time, before collection imports any test module (the
# conftest files import no etchsizer module at their top). The controller (and a run without -n) keeps
# <build>: it runs no test there, and writes <build>/reports/ci_stages.json (tests/conftest.py).
import os
import sys
from pathlib import Path

BASE = Path(os.environ.get("ETCHSIZER_BUILD") or Path(__file__).resolve().parent / "build")


def worker_build(workerid: str) -> Path:
    return BASE / f"test-{workerid}"


def pytest_configure(config):
    workerid = getattr(config, "workerinput", {}).get("workerid")   # set by xdist in a worker only
    if not workerid:
        return
    folder = worker_build(workerid)
    tools = sys.modules.get("etchsizer.tools")
    if tools is not None and tools.BUILD != folder:
        import pytest
        raise pytest.UsageError(f"etchsizer.tools was imported before conftest.py set worker {workerid}'s build "
                                f"folder {folder} (it holds {tools.BUILD}): import etchsizer only in test modules")
    os.environ["ETCHSIZER_BUILD"] = str(folder)
