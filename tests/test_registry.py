"""The family registry (issue 13): one record per family beside its generator, typed parameters, and the
package's shape (no import cycles, no family table outside the records, one README line per folder)."""
from __future__ import annotations

import ast
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from etchsizer.cells import library, params, registry
from etchsizer.errors import EtchError
from etchsizer.cells.ports import model_ports

ROOT = Path(__file__).resolve().parent.parent
PKG = ROOT / "etchsizer"
CELLS = library.names(drafts=True)


def _copy_cell(tmp_path: Path, name: str, edit) -> Path:
    """A copy of cells/<name>/ in a folder of $ETCHSIZER_CELL_PATH under a new name, params.yaml edited."""
    new = name.replace("es_", "es_t", 1)
    d = tmp_path / "more" / new
    d.mkdir(parents=True)
    src = library.CELLS_DIR / name
    for ext in ("spice", "v"):
        (d / f"{new}.{ext}").write_text((src / f"{name}.{ext}").read_text().replace(name, new))
    (d / "params.yaml").write_text(edit((src / "params.yaml").read_text()))
    return tmp_path / "more"


@pytest.mark.parametrize("cell", CELLS)
def test_every_cell_has_a_record_that_fits_its_sources(cell):
    ci = library.info(cell)
    rec = ci.record
    assert rec.role in registry.ROLES and isinstance(ci.typed, rec.params)
    assert rec.module.startswith("etchsizer.cells.")
    ins, outs = model_ports(ci.verilog, cell)
    assert set(rec.functions()) == set(outs), (rec.function, outs)
    assert set(rec.clock) <= set(ins) and set(rec.swap or ()) <= set(ins)
    if rec.dynamic:
        p = rec.protocol
        assert set(p.precharge) <= set(ins) and set(p.rest) <= set(ins)
        assert all(set(ph) <= set(ins) for ph in p.charge_share)
        assert bool(p.charge_share) != bool(p.charge_share_na)
        assert not rec.synthesis
    if rec.physical_only:
        assert not ins and not outs


@pytest.mark.parametrize("cell", library.names(dynamic=True))
def test_size_fields_are_the_schematic_sizes(cell):
    """The sizing loop's variables are the family's size fields (their metadata has the bounds); they are
    exactly the schematic's width, finger and keeper-length placeholders."""
    from etchsizer.sizing import size
    ci = library.info(cell)
    keys = set(re.findall(r"\{(\w+)\}", ci.schematic.read_text()))
    sized = {k for k in keys if re.match(r"(w|nf|l)_", k)}
    vs = {v.name: v for v in size.variables(cell)}
    assert set(vs) == sized == set(ci.record.params.size_fields())
    for k, v in vs.items():
        kind, lo, hi = ci.record.params.size_fields()[k]
        assert v.integer == (kind == "nf")
        if kind != "w":
            assert (v.lo, v.hi) == (lo, hi)
        assert v.lo <= ci.params[k] <= v.hi, (k, ci.params[k], v)


def test_a_misspelt_key_fails_at_load_in_one_line(tmp_path, monkeypatch):
    more = _copy_cell(tmp_path, "es_and2_d3l_1", lambda t: t.replace("w_keep:", "w_kep:"))
    monkeypatch.setenv(registry.CELL_PATH_ENV, str(more))
    with pytest.raises(EtchError) as e:
        library.info("es_tand2_d3l_1")
    msg = str(e.value)
    assert "\n" not in msg and "unknown key 'w_kep'" in msg and str(more / "es_tand2_d3l_1" / "params.yaml") in msg
    # and through the command line: exit 2, one line
    r = subprocess.run([sys.executable, "-m", "etchsizer", "build", "es_tand2_d3l_1"], capture_output=True, text=True,
                       cwd=ROOT, env={**os.environ, registry.CELL_PATH_ENV: str(more)})
    assert r.returncode == 2 and r.stderr.strip().count("\n") == 0 and "w_kep" in r.stderr, r.stderr


def test_missing_keys_wrong_types_and_unknown_families_are_refused(tmp_path, monkeypatch):
    cases = {"missing": (lambda t: re.sub(r"(?m)^w_keep:.*\n", "", t), "key 'w_keep' missing"),
             "type": (lambda t: t.replace("nf_pd: 2", "nf_pd: two"), "key 'nf_pd' is 'two'"),
             "float_fingers": (lambda t: t.replace("nf_pd: 2", "nf_pd: 2.5"), "key 'nf_pd' is 2.5"),
             "family": (lambda t: t.replace("family: and2_d3l", "family: and3_d3l"), "unknown family 'and3_d3l'"),
             "sized": (lambda t: t + "sized: loop\n", "sized: 'loop'")}
    for k, (edit, match) in cases.items():
        more = _copy_cell(tmp_path / k, "es_and2_d3l_1", edit)
        monkeypatch.setenv(registry.CELL_PATH_ENV, str(more))
        with pytest.raises(EtchError, match=re.escape(match)) as e:
            library.info("es_tand2_d3l_1")
        assert "\n" not in str(e.value) and "params.yaml" in str(e.value), k
    # overrides are checked as well (the sizing loop and the damage campaign pass them)
    monkeypatch.delenv(registry.CELL_PATH_ENV)
    with pytest.raises(EtchError, match="unknown key 'w_pdd'"):
        library.build_cell("es_and2_d3l_1", {"w_pdd": 0.8})


def test_a_family_declared_twice_is_refused():
    with pytest.raises(EtchError, match="family inv is declared twice"):
        @registry.family("inv", params=params.Params, kit=registry.Kit("inv_1"))
        def inv(name, p):     # noqa: F811
            return None


def test_roles_and_protocols_select_cells():
    assert set(library.names(drafts=True, dynamic=True)) == {c for c in CELLS if library.info(c).record.dynamic}
    assert set(library.names(drafts=True, roles=("tap", "fill"))) == \
        {c for c in CELLS if library.info(c).record.physical_only}
    with pytest.raises(EtchError, match="role 'spacer'"):
        registry.family("x", params=params.Params, role="spacer", kit=registry.Kit("fill_1"))


# --- the package's shape ----------------------------------------------------------------------------------

def _modules() -> dict[str, Path]:
    out = {}
    for p in PKG.rglob("*.py"):
        parts = list(p.relative_to(ROOT).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts = parts[:-1]
        out[".".join(parts)] = p
    return out


def _imports(mod: str, path: Path, mods: dict) -> set[str]:
    pkg = mod if path.name == "__init__.py" else mod.rsplit(".", 1)[0]
    out = set()
    for n in ast.walk(ast.parse(path.read_text())):
        if isinstance(n, ast.ImportFrom):
            base = pkg.split(".")
            if n.level > 1:
                base = base[:len(base) - (n.level - 1)]
            a = (".".join(base) + (f".{n.module}" if n.module else "")) if n.level else (n.module or "")
            for al in n.names:
                out.add(f"{a}.{al.name}" if f"{a}.{al.name}" in mods else a)
        elif isinstance(n, ast.Import):
            out |= {al.name for al in n.names}
    return {o for o in out if o in mods and o != mod}


def _cycles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Strongly connected components of more than one module (Tarjan)."""
    index, low, stack, on, out, n = {}, {}, [], set(), [], [0]

    def visit(v):
        index[v] = low[v] = n[0]
        n[0] += 1
        stack.append(v)
        on.add(v)
        for w in graph[v]:
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = []
            while True:
                w = stack.pop()
                on.discard(w)
                comp.append(w)
                if w == v:
                    break
            if len(comp) > 1:
                out.append(sorted(comp))

    for v in sorted(graph):
        if v not in index:
            visit(v)
    return out


def test_no_import_cycles():
    """No two modules import each other, directly or through others (imports inside functions count)."""
    mods = _modules()
    graph = {m: _imports(m, p, mods) for m, p in mods.items()}
    assert _cycles(graph) == []
    planted = dict(graph, **{"etchsizer.cells.plan": graph["etchsizer.cells.plan"] | {"etchsizer.cells.cmos"},
                             "etchsizer.cells.cmos": graph["etchsizer.cells.cmos"] | {"etchsizer.cells.plan"}})
    assert ["etchsizer.cells.cmos", "etchsizer.cells.plan"] in _cycles(planted)


def _family_literals(tree: ast.AST, families: set[str]) -> list[int]:
    """Lines that compare a family with a family name (``fam == "inv"``, ``ci.family in ("tap", "fill")``) or
    keep a table keyed by family names (``{"inv": ...}``; roles such as "tap" and "fill" are the records'
    own words, allowed as keys)."""
    lines = []
    for n in ast.walk(tree):
        if isinstance(n, ast.Compare):
            sides = [n.left, *n.comparators]
            consts = []
            for side in sides:
                if isinstance(side, ast.Constant):
                    consts.append(side.value)
                elif isinstance(side, (ast.Tuple, ast.List, ast.Set)):
                    consts += [e.value for e in side.elts if isinstance(e, ast.Constant)]
            about_family = any("fam" in ast.unparse(side) for side in sides if not isinstance(side, ast.Constant))
            if about_family and any(isinstance(c, str) and c in families for c in consts):
                lines.append(n.lineno)
        elif isinstance(n, ast.Dict):
            keys = [k.value for k in n.keys if isinstance(k, ast.Constant)]
            if any(isinstance(k, str) and k in families - set(registry.ROLES) for k in keys):
                lines.append(n.lineno)
    return lines


def test_no_stage_keeps_a_table_of_families():
    """Outside cells/ no module compares a family name or keys a table by one: every stage reads the record."""
    fams = set(registry.families())
    found = {str(p.relative_to(ROOT)): ls for m, p in _modules().items()
             if not m.startswith("etchsizer.cells") and (ls := _family_literals(ast.parse(p.read_text()), fams))}
    assert found == {}
    planted = ast.parse('if ci.family in ("tap", "fill") or fam == "tie": pass\n'
                        'KIT = {"inv": ("inv_1", {})}\nif role == "tap": pass\n')
    assert sorted(_family_literals(planted, fams)) == [1, 1, 2]


def test_readme_layout_has_one_line_per_folder():
    text = (ROOT / "README.md").read_text()
    sec = text.split("## Layout of the sources", 1)[1].split("\n## ", 1)[0]
    folders = sorted(p.name for p in PKG.iterdir() if p.is_dir() and (p / "__init__.py").is_file())
    for f in folders:
        assert len([ln for ln in sec.splitlines() if ln.startswith(f"- `etchsizer/{f}/`")]) == 1, f
    top = sorted(p.stem for p in PKG.glob("*.py") if p.stem not in ("__init__", "__main__"))
    assert len(top) <= 5, top      # the pipeline lives in the folders; the top holds the CLI and shared helpers


def test_schematic_placeholders_are_parameters():
    """Every {key} of a schematic is a field of its family's parameters, or a model key (schematic.MODEL_KEYS)
    whose cell's family has the pd_lvt field it follows."""
    from etchsizer.cells.schematic import MODEL_KEYS
    for c in CELLS:
        ci = library.info(c)
        keys = set(re.findall(r"\{(\w+)\}", ci.schematic.read_text()))
        fields = {f.name for f in dataclasses.fields(ci.record.params)}
        assert keys - set(MODEL_KEYS) <= fields, c
        if keys & set(MODEL_KEYS):
            assert "pd_lvt" in fields, c
