"""Planted bugs as patches (tests/planted.py): every patch under tests/patches/ says that it is a deliberate
test bug, applies to a fresh copy of the package and is used by a test; a patch that does not apply, or has
no such header, stops the test; the patched code runs from the copy, never from the checkout."""
from __future__ import annotations

import difflib
from pathlib import Path

import pytest

import planted

PATCHES = sorted(planted.PATCHES.glob("*.patch"))
TESTS = Path(__file__).resolve().parent
MARK = "PLANTED_MARK = 'copy'  # DELIBERATE TEST BUG: a marker only this copy has\n"


def marker_patch(path: Path, header: str = "DELIBERATE TEST BUG: adds PLANTED_MARK to etchsizer/__init__.py\n",
                 stale: bool = False) -> Path:
    """A patch written against the current etchsizer/__init__.py that appends MARK; ``stale``: against a
    version of the file with its first line changed (so it does not apply)."""
    rel = "etchsizer/__init__.py"
    old = (planted.ROOT / rel).read_text().splitlines(keepends=True)
    if stale:
        old = ["# a line the file does not hold\n"] + old[1:]
    diff = difflib.unified_diff(old, old + [MARK], f"a/{rel}", f"b/{rel}", n=3)
    path.write_text(header + "".join(diff))
    return path


def whence() -> dict:
    """Where this process's etchsizer comes from, and whether it carries the marker (run by planted.call)."""
    import etchsizer
    return {"file": etchsizer.__file__, "mark": getattr(etchsizer, "PLANTED_MARK", None)}


def test_there_are_patches():
    assert {p.name for p in PATCHES} >= {"magic_count_twice.patch", "energy_old_recipe.patch",
                                         "energy_window_doubled.patch"}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_every_patch_says_so_applies_and_is_used(patch, tmp_path):
    head = planted.header(patch)
    assert any(planted.HEADER in line for line in head[:3]), head[:3]
    copy = planted.patched_copy(tmp_path / "pkg", patch.name)
    files = [ln[6:].strip() for ln in patch.read_text().splitlines() if ln.startswith("+++ b/")]
    assert files and all((copy / f).read_text() != (planted.ROOT / f).read_text() for f in files), files
    users = [t.name for t in TESTS.glob("test_*.py") if t.name != Path(__file__).name and patch.name in t.read_text()]
    assert users, f"{patch.name} is used by no test module"


def test_copy_runs_patched_code_not_the_checkout(tmp_path):
    copy = planted.patched_copy(tmp_path / "pkg", marker_patch(tmp_path / "mark.patch"))
    got = planted.call(copy, whence)
    assert Path(got["file"]).resolve().is_relative_to(copy.resolve()) and got["mark"] == "copy", got
    ref = planted.call(planted.ROOT, whence)
    assert Path(ref["file"]).resolve().is_relative_to(planted.ROOT) and ref["mark"] is None, ref
    # the checkout is untouched
    assert "PLANTED_MARK" not in (planted.ROOT / "etchsizer" / "__init__.py").read_text()


def test_a_patch_that_does_not_apply_fails(tmp_path):
    bad = marker_patch(tmp_path / "stale.patch", stale=True)
    with pytest.raises(planted.PatchError, match="does not apply"):
        planted.patched_copy(tmp_path / "pkg", bad)


def test_a_patch_without_the_header_is_refused(tmp_path):
    bad = marker_patch(tmp_path / "plain.patch", header="adds a marker\n")
    with pytest.raises(planted.PatchError, match="DELIBERATE TEST BUG"):
        planted.patched_copy(tmp_path / "pkg", bad)
    assert not (tmp_path / "pkg").exists()          # refused before anything was copied
    with pytest.raises(planted.PatchError, match="does not exist"):
        planted.patched_copy(tmp_path / "pkg2", "no_such.patch")


def test_a_failing_child_fails_the_call(tmp_path):
    with pytest.raises(RuntimeError, match="failed"):
        planted.call(planted.ROOT, fails)


def fails() -> None:
    raise ValueError("planted failure in the child")
