"""The one list of unmet figures: etchsizer/data/unmet.yaml.

Every figure the project states and does not meet yet, and every cell, row or fault of the brief that is not
built yet, is one row of the file. ``python -m etchsizer unmet`` prints it (CI prints it at the end of every
run), ``make release`` refuses while it holds a row.

A row (the schema, checked at load):

    id:       short unique name (lower case, digits, '-')
    issue:    the issue that states the figure (int)
    what:     what is missing (one line)
    target:   the figure or the thing to reach (one line)
    measured: the last measured value, or the words ``not built``
    command:  the command that measured it (required unless ``not built``)
    date:     the day it was measured, YYYY-MM-DD (required unless ``not built``)
    probe:    optional: a probe of PROBES with its arguments, ``{kind: ..., ...}``; the probe re-measures the
              row's figure from the committed files, and the tests require its value to equal ``measured``
              (a met probe means the row must go).
    tests:    optional: the pytest node ids (``tests/test_x.py::test_y``) of tests that fail because of this
              miss. tests/conftest.py runs them as usual; a listed test that fails is reported as a listed
              miss and does not fail the run, a listed test that passes fails it (take it off the row).

Some probes are global: they look at the whole library (a cell missing from a Liberty file, a dynamic cell
without a feasible Pareto set, a cell sized by hand, a cell offered to synthesis that is not for it). When a
global probe finds something unmet, the list must hold a row with that probe.
"""
from __future__ import annotations

import datetime as _dt
import json
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import yaml

from ..errors import EtchError
from ..tools import PROJECT

UNMET_FILE = PROJECT / "etchsizer" / "data" / "unmet.yaml"
NOT_BUILT = "not built"
KEYS_REQUIRED = ("id", "issue", "what", "target", "measured")
KEYS_ALLOWED = set(KEYS_REQUIRED) | {"command", "date", "probe", "tests"}
_ID = re.compile(r"^[a-z0-9][a-z0-9-]*$")


@dataclass(frozen=True)
class Row:
    id: str
    issue: int
    what: str
    target: str
    measured: str
    command: str = ""
    date: str = ""
    probe: dict = field(default_factory=dict)
    tests: tuple = ()

    @property
    def not_built(self) -> bool:
        return self.measured == NOT_BUILT


def load(path: Path | str = UNMET_FILE) -> list[Row]:
    """Read and check the list; a fault gives one line naming the row, the key and the fix."""
    path = Path(path)
    if not path.is_file():
        raise EtchError(f"unmet list {path} not found: restore etchsizer/data/unmet.yaml from git")
    try:
        doc = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise EtchError(f"{path} is not valid YAML ({str(e).splitlines()[0]}): fix it") from None
    if not isinstance(doc, dict) or set(doc) != {"rows"} or not isinstance(doc["rows"], list):
        raise EtchError(f"{path}: the file must be one mapping 'rows:' holding a list (empty list: 'rows: []')")
    rows, seen = [], set()
    for k, r in enumerate(doc["rows"], 1):
        where = f"{path.name} row {k}"
        if not isinstance(r, dict):
            raise EtchError(f"{where}: a row is a mapping of {', '.join(KEYS_REQUIRED)}: fix it")
        rid = r.get("id")
        where = f"{path.name} row {k} ({rid})" if rid else where
        bad = sorted(set(r) - KEYS_ALLOWED)
        if bad:
            raise EtchError(f"{where}: unknown key {bad[0]!r}: use only {', '.join(sorted(KEYS_ALLOWED))}")
        for key in KEYS_REQUIRED:
            if r.get(key) in (None, ""):
                raise EtchError(f"{where}: '{key}' is missing: every row has {', '.join(KEYS_REQUIRED)}")
        if not isinstance(rid, str) or not _ID.match(rid):
            raise EtchError(f"{where}: id {rid!r} is not lower-case words joined by '-': rename it")
        if rid in seen:
            raise EtchError(f"{where}: id {rid!r} appears twice: give each row its own id")
        seen.add(rid)
        if not isinstance(r["issue"], int) or isinstance(r["issue"], bool) or r["issue"] <= 0:
            raise EtchError(f"{where}: issue {r['issue']!r} is not an issue number: write the number alone")
        for key in ("what", "target", "measured", "command", "date"):
            if key in r and not isinstance(r[key], str):
                raise EtchError(f"{where}: '{key}' must be text (quote it): fix it")
            if key in r and "\n" in r[key].strip():
                raise EtchError(f"{where}: '{key}' must be one line: shorten it")
        if r["measured"] != NOT_BUILT:
            if not r.get("command"):
                raise EtchError(f"{where}: no 'command' that measured {r['measured']!r}: name it, or write "
                                f"measured: {NOT_BUILT}")
            try:
                _dt.date.fromisoformat(str(r.get("date", "")))
            except ValueError:
                raise EtchError(f"{where}: 'date' {r.get('date')!r} is not YYYY-MM-DD: give the day it was "
                                "measured") from None
        probe = r.get("probe") or {}
        if probe:
            if not isinstance(probe, dict) or probe.get("kind") not in PROBES:
                raise EtchError(f"{where}: probe {probe!r} has no known 'kind': use one of {', '.join(PROBES)}")
            need = PROBES[probe["kind"]].args
            if set(probe) - {"kind"} != set(need):
                raise EtchError(f"{where}: probe '{probe['kind']}' takes {', '.join(need) or 'no arguments'}: "
                                f"fix its arguments")
        tests = r.get("tests") or []
        if not isinstance(tests, list) or not all(isinstance(t, str) and re.fullmatch(r"tests/[\w/]*\w+\.py::\S+", t)
                                                  for t in tests):
            raise EtchError(f"{where}: 'tests' must be a list of node ids like tests/test_x.py::test_y: fix it")
        rows.append(Row(rid, r["issue"], r["what"].strip(), str(r["target"]).strip(), r["measured"].strip(),
                        str(r.get("command", "")).strip(), str(r.get("date", "")).strip(), dict(probe),
                        tuple(tests)))
    return rows


def listed_tests(path: Path | str = UNMET_FILE) -> dict[str, str]:
    """{pytest node id: row id} of every test a row of the list names as failing because of its miss."""
    out: dict[str, str] = {}
    for r in load(path):
        for t in r.tests:
            if t in out:
                raise EtchError(f"{path}: test {t} is named by rows {out[t]} and {r.id}: name it once")
            out[t] = r.id
    return out


def table(rows: list[Row]) -> str:
    """The list as a text table, ending with `unmet: N rows`."""
    out = []
    if rows:
        w_id = max(len(r.id) for r in rows)
        out.append(f"{'id':{w_id}s}  issue  target -> measured (command, date)")
        for r in rows:
            how = "" if r.not_built else f"  ({r.command}, {r.date})"
            out.append(f"{r.id:{w_id}s}  {r.issue:5d}  {r.what}: {r.target} -> {r.measured}{how}"
                       + (f"; failing tests: {', '.join(r.tests)}" if r.tests else ""))
    out.append(f"unmet: {len(rows)} rows")
    return "\n".join(out)


# --- probes: re-measure a row's figure from the committed files --------------------------------------------

@dataclass(frozen=True)
class Probe:
    fn: Callable[..., tuple[bool, str]]   # (met, measured text)
    args: tuple[str, ...] = ()
    is_global: bool = False               # looks at the whole library: unmet -> a row must exist


PROBES: dict[str, Probe] = {}


def probe(kind: str, args: tuple[str, ...] = (), is_global: bool = False):
    def deco(fn):
        PROBES[kind] = Probe(fn, args, is_global)
        return fn
    return deco


def run_probe(spec: dict) -> tuple[bool, str]:
    p = PROBES[spec["kind"]]
    return p.fn(**{a: spec[a] for a in p.args})


def _lef_sites() -> dict[str, int]:
    from ..tech import rules
    site = rules.load().t("site_width")
    lef = PROJECT / "views" / "etchsizer.lef"
    out, macro = {}, None
    for line in lef.read_text().splitlines():
        t = line.split()
        if t[:1] == ["MACRO"]:
            macro = t[1]
        elif t[:1] == ["SIZE"] and macro:
            out[macro] = round(float(t[1]) / site)
    return out


def _liberty_files() -> list[Path]:
    return sorted((PROJECT / "views").glob("etchsizer__*.lib"))


def _liberty_cells(path: Path) -> dict:
    """cell -> its group in one Liberty file (cells are at top level of the library group)."""
    from ..char import libparse
    lib = libparse.read(path)
    return {c.name: c for c in lib.find("cell")}


@probe("sites", ("cell", "max"))
def _p_sites(cell: str, max: int) -> tuple[bool, str]:
    n = _lef_sites().get(cell)
    if n is None:
        return False, NOT_BUILT
    return n <= int(max), f"{n} sites"


@probe("cell_built", ("cell",))
def _p_cell_built(cell: str) -> tuple[bool, str]:
    """A cell counts as built when it is in the library, the LEF and every committed Liberty file."""
    from ..cells import library
    if cell not in library.names():
        return False, NOT_BUILT
    missing = [p.name for p in _liberty_files() if cell not in _liberty_cells(p)]
    if cell not in _lef_sites():
        missing.append("etchsizer.lef")
    return not missing, ("in the library, not in " + ", ".join(missing)) if missing else "built"


@probe("liberty_corner", ("corner",))
def _p_liberty_corner(corner: str) -> tuple[bool, str]:
    return (PROJECT / "views" / f"etchsizer__{corner}.lib").is_file(), NOT_BUILT


@probe("liberty_complete", is_global=True)
def _p_liberty_complete() -> tuple[bool, str]:
    """Every library cell is in every committed Liberty file."""
    from ..cells import library
    missing = []
    for p in _liberty_files():
        have = _liberty_cells(p)
        missing += [f"{c} not in {p.name}" for c in library.liberty_names() if c not in have]
    return not missing, "; ".join(missing) or "complete"


def _dynamic_cells() -> list[str]:
    """The cells the sizing loop sizes (`make size`): the dynamic families' cells."""
    from ..cells import library
    return library.names(dynamic=True)


@probe("pareto_feasible", is_global=True)
def _p_pareto() -> tuple[bool, str]:
    """Every dynamic cell has a committed Pareto set with at least one feasible point."""
    cells = _dynamic_cells()
    have = []
    for c in cells:
        for f in sorted((PROJECT / "reports" / "pareto").glob(f"{c}_*.json")):
            d = json.loads(f.read_text())
            if d.get("pareto") and d.get("feasible", 0) > 0:
                have.append(c)
                break
    lacking = [c for c in cells if c not in have]
    return not lacking, f"{len(have)} of {len(cells)}; none for {', '.join(lacking)}" if lacking else \
        f"{len(have)} of {len(cells)}"


@probe("hand_sized", is_global=True)
def _p_hand_sized() -> tuple[bool, str]:
    """No cell's committed size was set by hand (params.yaml `sized: hand`)."""
    from ..cells import library
    hand = [c for c in library.names() if library.info(c).typed.sized == "hand"]
    return not hand, ", ".join(hand) or "none"


@probe("dont_use", is_global=True)
def _p_dont_use() -> tuple[bool, str]:
    """Every cell that is not for synthesis carries dont_use in the Liberty (its family record's synthesis=False)."""
    from ..cells import library
    lib = _liberty_files()[0]
    cells = _liberty_cells(lib)
    bad = []
    for c in library.names():
        if not library.info(c).record.synthesis and c in cells:
            if str(cells[c].attr("dont_use", "false")).strip('"').lower() != "true":
                bad.append(c)
    return not bad, ("no dont_use on " + ", ".join(bad)) if bad else "complete"


@probe("energy_converged", is_global=True)
def _p_energy_converged() -> tuple[bool, str]:
    """No committed Liberty file names internal-energy entries that did not converge (char/liberty.py)."""
    from ..char.liberty import UNCONVERGED
    parts = []
    for p in _liberty_files():
        text = p.read_text()
        k = text.find(UNCONVERGED)
        if k < 0:
            continue
        ends = [e for e in (text.find("*/", k), text.find("Dynamic cells (domino", k)) if e > 0]
        end = min(ends)
        note = " ".join(l.strip() for l in text[k:end].splitlines())
        body = note.split("): ", 1)[1].rstrip(". ") if "): " in note else note
        parts.append(f"{p.stem.split('__')[-1]}: {body}")
    return not parts, " | ".join(parts) or "converged"


@probe("mux_routed_delay", is_global=True)
def _p_mux_routed_delay() -> tuple[bool, str]:
    """The committed library report's es_mux2_1 section (report/routed.py): measured at the routed shifters'
    worst mux load, and every ratio to the kit's mux2_1 within its pass mark."""
    f = PROJECT / "reports" / "library.json"
    d = json.loads(f.read_text()).get("mux_routed") if f.is_file() else None
    if not d:
        return False, NOT_BUILT
    if d["routed_load"]["load_pf"] is None:
        return False, "measured at 5 fF only: no routed shifter block when the report ran"
    worst = {c: v["worst"]["ratio"] for c, v in d["corners"].items()}
    text = ", ".join(f"{c} worst {r:.2f}x" for c, r in worst.items())
    return d["passed"], f"{text} (load {d['routed_load']['load_pf'] * 1e3:.2f} fF)"


def check_consistent(rows: list[Row]) -> list[str]:
    """What disagrees between the list and the committed files (empty when consistent)."""
    problems = []
    probed = {r.probe["kind"] for r in rows if r.probe}
    for r in rows:
        if not r.probe:
            continue
        met, value = run_probe(r.probe)
        if met:
            problems.append(f"row {r.id} is met now ({value}): remove it from the list")
        elif value != r.measured:
            problems.append(f"row {r.id} says {r.measured!r}, the committed files give {value!r}: update it")
    for kind, p in PROBES.items():
        if p.is_global and kind not in probed:
            met, value = p.fn()
            if not met:
                problems.append(f"probe {kind} finds {value!r} and no row of the list holds it: add a row "
                                f"with probe {{kind: {kind}}}")
    return problems


# --- the release gate ----------------------------------------------------------------------------------------

_VERSION = re.compile(r"^\d+\.\d+\.\d+$")


def release(version: str, *, repo: Path = PROJECT, unmet_file: Path = UNMET_FILE, dry_run: bool = False) -> str:
    """Tag v<version> when the tree is clean and the list is empty; otherwise raise EtchError."""
    if not _VERSION.match(version or ""):
        raise EtchError(f"release: version {version!r} is not X.Y.Z: run make release VERSION=1.2.3")
    rows = load(unmet_file)
    if rows:
        raise EtchError(f"release: the unmet list holds {len(rows)} rows ({', '.join(r.id for r in rows[:5])}"
                        f"{', ...' if len(rows) > 5 else ''}): meet them first (python -m etchsizer unmet)")

    def git(*a: str) -> subprocess.CompletedProcess:
        return subprocess.run(["git", "-C", str(repo), *a], capture_output=True, text=True)

    st = git("status", "--porcelain")
    if st.returncode != 0:
        raise EtchError(f"release: {repo} is not a git work tree ({st.stderr.strip()}): run it in a clone")
    if st.stdout.strip():
        raise EtchError(f"release: the work tree has uncommitted changes "
                        f"({st.stdout.splitlines()[0].strip()} ...): commit or stash them first")
    tag = f"v{version}"
    if git("rev-parse", "-q", "--verify", f"refs/tags/{tag}").returncode == 0:
        raise EtchError(f"release: tag {tag} exists already: choose a new version")
    head = git("rev-parse", "--short", "HEAD").stdout.strip()
    if dry_run:
        return f"release: would tag {head} as {tag} (the list is empty and the tree is clean)"
    t = git("tag", "-a", tag, "-m", f"etchsizer {version}")
    if t.returncode != 0:
        raise EtchError(f"release: git tag failed ({t.stderr.strip()}): fix the repository and run it again")
    return f"release: tagged {head} as {tag}"
