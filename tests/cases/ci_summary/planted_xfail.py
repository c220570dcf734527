"""A planted run for the no-skip rule (tests/conftest.py): one test xfails, one xpasses (never collected by
`make test`)."""
import pytest


@pytest.mark.xfail(reason="planted xfail")
def test_xfails():
    assert 1 + 1 == 3


@pytest.mark.xfail(reason="planted xpass")
def test_xpasses():
    assert 1 + 1 == 2
