"""A planted two-worker run for tests/test_runfolders.py (never collected by `make test`): one test in the
blocks' group, one in the main group (tests/conftest.py), so `pytest -n 2 --dist loadgroup` runs them on two
workers. Both build the same cell, as the two groups' stages may, and each records its worker and build folder."""
import json
import os

import pytest


def _build_and_record(tag: str) -> None:
    from etchsizer.signoff import check
    from etchsizer import tools
    check.build("es_inv_1")
    (tools.BUILD / f"{tag}.json").write_text(json.dumps({"worker": os.environ.get("PYTEST_XDIST_WORKER"),
                                                          "pid": os.getpid(), "build": str(tools.BUILD)}))


@pytest.mark.xdist_group("flow")
def test_in_the_blocks_group():
    _build_and_record("blocks")


def test_in_the_main_group():
    _build_and_record("main")
