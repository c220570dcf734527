"""Planted for tests/test_ci_summary.py: two tests that unmet_listed.yaml names as failing because of a listed
miss; one fails (a listed miss: the run passes), one passes (the run fails: its row is out of date)."""


def test_listed_and_failing():
    assert 2 + 2 == 5, "the planted miss"


def test_listed_but_passing():
    assert 2 + 2 == 4


def test_not_listed():
    assert True
