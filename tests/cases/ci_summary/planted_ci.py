"""A planted run for the CI summary: one test passes, one fails (never collected by `make test`)."""


def test_passes():
    assert 1 + 1 == 2


def test_fails():
    assert 1 + 1 == 3
