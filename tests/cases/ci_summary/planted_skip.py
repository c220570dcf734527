"""A planted run for the no-skip rule (tests/conftest.py): one test passes, one is skipped (never collected by
`make test`)."""
import pytest


def test_passes():
    assert 1 + 1 == 2


def test_skipped():
    pytest.skip("planted skip")
