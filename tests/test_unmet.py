"""The one list of unmet figures (etchsizer/data/unmet.yaml) and the release gate.

- the committed list passes its schema; every row names a measuring command and a date, or says `not built`;
- every row with a probe agrees with the committed files (a met probe or a different value fails), and every
  global probe that finds something unmet has its row;
- planted faults: each schema fault of tests/cases/unmet/bad_*.yaml is refused with a one-line message naming
  the row and the key; a stale row (met, or with another value than the files give) is reported;
- `python -m etchsizer unmet` prints the table and `unmet: N rows`, and exits 0;
- the release gate refuses the committed list and a planted row, refuses a dirty tree, and tags a clean tree
  with an empty list (a throwaway git repository, dry run and real).
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from etchsizer.qa import unmet
from etchsizer.errors import EtchError

HERE = Path(__file__).parent
CASES = HERE / "cases" / "unmet"
PROJECT = HERE.parent


def test_committed_list_passes_its_schema():
    rows = unmet.load()
    assert rows, "the list is empty: then `make release` may tag; keep this test in step"
    for r in rows:
        assert r.not_built or (r.command and r.date), r
    # the file is the one the docs name, and its ids are unique
    assert len({r.id for r in rows}) == len(rows)


def test_committed_list_agrees_with_the_committed_files():
    problems = unmet.check_consistent(unmet.load())
    assert problems == [], "\n".join(problems)


def test_every_global_probe_is_exercised():
    # each global probe runs and returns (met, text); a row carries every one that is unmet today
    rows = unmet.load()
    kinds = {r.probe.get("kind") for r in rows}
    for kind, p in unmet.PROBES.items():
        if p.is_global:
            met, text = p.fn()
            assert isinstance(met, bool) and text
            assert met or kind in kinds, kind


@pytest.mark.parametrize("case,match", [
    ("bad_no_command", r"bad_no_command.yaml row 1 \(no-command\): no 'command'"),
    ("bad_date", r"row 1 \(bad-date\): 'date' 'last week' is not YYYY-MM-DD"),
    ("bad_key", r"row 1 \(bad-key\): unknown key 'measurd'"),
    ("bad_duplicate", r"row 2 \(twice\): id 'twice' appears twice"),
    ("bad_missing", r"row 1 \(no-target\): 'target' is missing"),
    ("bad_probe", r"row 1 \(bad-probe\): probe .* has no known 'kind'"),
    ("bad_probe_args", r"row 1 \(bad-probe-args\): probe 'sites' takes cell, max"),
])
def test_schema_faults_are_refused(case, match):
    with pytest.raises(EtchError, match=match) as e:
        unmet.load(CASES / f"{case}.yaml")
    assert "\n" not in str(e.value)


def test_a_stale_row_is_reported():
    met = unmet.check_consistent(unmet.load(CASES / "stale_met.yaml"))
    assert any(p.startswith("row stale is met now (1 sites)") for p in met), met
    wrong = unmet.check_consistent(unmet.load(CASES / "stale_value.yaml"))
    assert any(p.startswith("row wrong-value says '9 sites'") for p in wrong), wrong


def test_a_global_probe_without_its_row_is_reported():
    # the empty list: every global probe that is unmet today must be named
    problems = unmet.check_consistent(unmet.load(CASES / "empty.yaml"))
    unmet_now = [k for k, p in unmet.PROBES.items() if p.is_global and not p.fn()[0]]
    assert unmet_now, "no global probe is unmet: this planted case needs one (e.g. a hand-sized cell)"
    for k in unmet_now:
        assert any(f"probe {k} finds" in p for p in problems), (k, problems)


def test_probe_sites_reads_the_lef():
    # the LEF's es_fill_8 is 8 sites (the fill cells' width is their name)
    assert unmet.run_probe({"kind": "sites", "cell": "es_fill_8", "max": 8}) == (True, "8 sites")
    assert unmet.run_probe({"kind": "sites", "cell": "es_fill_8", "max": 7}) == (False, "8 sites")
    assert unmet.run_probe({"kind": "sites", "cell": "es_nokit_1", "max": 7}) == (False, "not built")
    assert unmet.run_probe({"kind": "cell_built", "cell": "es_inv_1"}) == (True, "built")


def test_cli_prints_the_list():
    r = subprocess.run([sys.executable, "-m", "etchsizer", "unmet"], capture_output=True, text=True, cwd=PROJECT)
    assert r.returncode == 0, r.stderr
    n = len(unmet.load())
    assert r.stdout.splitlines()[-1] == f"unmet: {n} rows"
    assert len([l for l in r.stdout.splitlines() if l.split()[:1] and l.split()[0] in
                {x.id for x in unmet.load()}]) == n
    r = subprocess.run([sys.executable, "-m", "etchsizer", "unmet", "--file", str(CASES / "bad_key.yaml")],
                       capture_output=True, text=True, cwd=PROJECT)
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "measurd" in r.stderr


# -- the release gate ---------------------------------------------------------------------------------------

def _repo(tmp_path: Path) -> Path:
    repo = tmp_path / "repo"
    repo.mkdir()
    env = dict(GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t", GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@t")
    import os
    env = {**os.environ, **env}
    for cmd in (["init", "-q"], ["config", "user.name", "t"], ["config", "user.email", "t@t"]):
        subprocess.run(["git", "-C", str(repo), *cmd], check=True, env=env)
    (repo / "a.txt").write_text("a\n")
    subprocess.run(["git", "-C", str(repo), "add", "a.txt"], check=True, env=env)
    subprocess.run(["git", "-C", str(repo), "commit", "-q", "-m", "a"], check=True, env=env)
    return repo


def _tags(repo: Path) -> list[str]:
    return subprocess.run(["git", "-C", str(repo), "tag"], capture_output=True, text=True).stdout.split()


def test_release_refuses_while_the_list_has_rows(tmp_path):
    repo = _repo(tmp_path)
    with pytest.raises(EtchError, match=r"unmet list holds 1 rows \(planted-figure\)"):
        unmet.release("1.0.0", repo=repo, unmet_file=CASES / "planted_row.yaml")
    n = len(unmet.load())
    with pytest.raises(EtchError, match=rf"unmet list holds {n} rows"):
        unmet.release("1.0.0", repo=repo)
    assert _tags(repo) == []


def test_release_tags_a_clean_tree_with_an_empty_list(tmp_path):
    repo = _repo(tmp_path)
    msg = unmet.release("1.2.3", repo=repo, unmet_file=CASES / "empty.yaml", dry_run=True)
    assert msg.startswith("release: would tag ") and msg.endswith("as v1.2.3 (the list is empty and the tree is clean)")
    assert _tags(repo) == []
    assert unmet.release("1.2.3", repo=repo, unmet_file=CASES / "empty.yaml").startswith("release: tagged ")
    assert _tags(repo) == ["v1.2.3"]
    with pytest.raises(EtchError, match="tag v1.2.3 exists already"):
        unmet.release("1.2.3", repo=repo, unmet_file=CASES / "empty.yaml", dry_run=True)


def test_release_refuses_a_dirty_tree_and_a_bad_version(tmp_path):
    repo = _repo(tmp_path)
    (repo / "a.txt").write_text("changed\n")
    with pytest.raises(EtchError, match="uncommitted changes"):
        unmet.release("1.0.0", repo=repo, unmet_file=CASES / "empty.yaml", dry_run=True)
    with pytest.raises(EtchError, match="is not X.Y.Z"):
        unmet.release("1.0", repo=repo, unmet_file=CASES / "empty.yaml", dry_run=True)


def test_make_release_refuses_and_prints_the_rows():
    # the Makefile target as a user calls it, on this checkout: the list has rows, so it must refuse
    r = subprocess.run(["make", "-s", "release", "VERSION=9.9.9"], capture_output=True, text=True, cwd=PROJECT)
    assert r.returncode != 0
    assert "unmet list holds" in r.stderr and f"unmet: {len(unmet.load())} rows" in r.stdout
    assert "v9.9.9" not in _tags(PROJECT)


def test_every_case_file_is_yaml_with_rows():
    for f in CASES.glob("*.yaml"):
        assert "rows" in (yaml.safe_load(f.read_text()) or {}), f


def test_mux_routed_probe_reads_the_committed_report(tmp_path, monkeypatch):
    """The mux_routed_delay probe: met only when the report measured the routed load and every ratio passed;
    a ratio just past the mark (1.21 against 1.2) and a report without a routed block are unmet."""
    import json
    (tmp_path / "reports").mkdir()
    monkeypatch.setattr(unmet, "PROJECT", tmp_path)
    fn = unmet.PROBES["mux_routed_delay"].fn
    assert fn() == (False, unmet.NOT_BUILT)

    def report(ratio, load):
        d = {"mux_routed": {"routed_load": {"load_pf": load}, "passed": ratio <= 1.2,
                            "corners": {"tt": {"worst": {"ratio": ratio}}, "ss": {"worst": {"ratio": 0.5}}}}}
        (tmp_path / "reports" / "library.json").write_text(json.dumps(d))
    report(1.2, 0.02058)
    assert fn() == (True, "tt worst 1.20x, ss worst 0.50x (load 20.58 fF)")
    report(1.21, 0.02058)
    assert fn()[0] is False
    report(0.9, None)
    assert fn()[0] is False and "5 fF only" in fn()[1]
