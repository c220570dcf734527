"""A new family touches its own folder only (issue 13): a D3L OR3 whose three sources (params.yaml, schematic,
Verilog model) and one decorated generator lie in a temporary folder named by $ETCHSIZER_CELL_PATH, nothing
else, is built, signed off (DRC, relaxed rules, LVS, the protocol's logic bench on its RC extraction),
characterized (a 2x2 table at tt, its protocol's arcs, dont_use), written into the views (LEF, CDL, Verilog)
and instantiated by the allcells netlist, with no edit anywhere else.  Without the variable it is in none of
them."""
from __future__ import annotations

import pickle
import shutil
from pathlib import Path

import pytest

from etchsizer.cells import library, registry
from etchsizer.cells.ports import subckt_ports
from etchsizer.char import libparse, liberty, run, specs
from etchsizer.errors import EtchError
from etchsizer.signoff import check
from etchsizer.sim import dynamic
from etchsizer.views import VIEWS_DIR, cdl, lef, verilog

CASE = Path(__file__).parent / "cases" / "newfamily"
CELL = "es_or3_d3l_1"


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    d = tmp_path_factory.mktemp("more_cells")
    for p in CASE.iterdir():
        (shutil.copytree if p.is_dir() else shutil.copy)(p, d / p.name)
    assert sorted(x.name for x in d.iterdir()) == [CELL, "or3_d3l.py"]
    assert sorted(x.name for x in (d / CELL).iterdir()) == [f"{CELL}.spice", f"{CELL}.v", "params.yaml"]
    mp = pytest.MonkeyPatch()
    mp.setenv(registry.CELL_PATH_ENV, str(d))
    yield d
    mp.undo()


@pytest.fixture(scope="module")
def signed_off(folder):
    return check.check_cell(CELL, sims=False)


@pytest.fixture(scope="module")
def char_tt(folder, signed_off, tmp_path_factory):
    """The cell's spec from its record (the protocol's provider), on a 2x2 table, in a characterization
    task of its own process (which finds the family through the same variable)."""
    wd = tmp_path_factory.mktemp("or3_char")
    full = specs.library_spec(CELL, "tt")
    full.slew_index = [full.slew_index[1], full.slew_index[3]]
    full.load_index = [full.load_index[2], full.load_index[3]]
    f = wd / "spec.pkl"
    f.write_bytes(pickle.dumps(full))
    r = run.run_tasks([(str(f), CELL, "tt")], jobs=1, out=None, workdir=wd / "run")[0]
    lib = liberty.write([r], "tt", wd / liberty.lib_filename("tt"))
    return full, r, lib


def test_build_picks_it_up(folder):
    assert CELL in library.names()
    rec = library.info(CELL).record
    assert rec.name == "or3_d3l" and rec.dynamic and rec.module.startswith("etchsizer_cellpath_")
    ly, c = library.build_cell(CELL)
    assert c.name == CELL and c.bbox().width() > 0


def test_check_picks_it_up(folder, signed_off, tmp_path):
    st = signed_off["stages"]
    assert (st["magic_drc"]["count"], st["klayout_drc"]["count"], st["relaxed"]["count"]) == (0, 0, 0), st
    assert st["lvs"]["match"], st["lvs"]
    # the protocol (from the record) drives the logic bench on the RC extraction, against the model
    net = Path(st["extract"]["rc"])
    r = dynamic.dynamic_logic_bench(net, CELL, subckt_ports(net, CELL), "tt", tmp_path / "logic")
    assert r["passed"] and r["mismatches"] == [] and r["model_messages"] == [], r
    assert r["samples"] == 2 ** (3 + 1)


def test_char_picks_it_up(folder, char_tt):
    spec, r, lib = char_tt
    assert spec.protocol["kind"] == "N" and spec.attributes.get("dont_use") == "true"
    assert {a.label for a in spec.arcs} == {"evaluate", "precharge"}
    ev = [a for a in r["arcs"] if a["key"].startswith("A:rise->Z:rise")]
    assert ev and all(len(a["delay"]) == 2 and len(a["delay"][0]) == 2 for a in r["arcs"])
    assert all(0.01 < v < 1.0 for row in ev[0]["delay"] for v in row), ev[0]["delay"]
    z = libparse.read(lib).one("cell", CELL).one("pin", "Z")
    assert z.attr("function").strip('"') == "(A) | (B) | (C)"


def test_views_and_allcells_pick_it_up(folder, char_tt, tmp_path):
    _, _, lib = char_tt
    text = lef.library_lef()
    assert f"MACRO {CELL}\n" in text and "MACRO es_inv_1\n" in text
    assert f".subckt {CELL} a b c z" in cdl.library_cdl().lower()
    body = verilog._model_body(CELL)
    assert "`ES_NBLOCK" not in body and f"PROTOCOL VIOLATION {CELL} at" in body
    assert f"module {CELL} (A, B, C, Z);" in verilog.library_stub([CELL], views=lib.parent)
    # allcells: the committed tt Liberty with this cell's group, and a LEF with every cell
    from etchsizer.block import allcells
    committed = (VIEWS_DIR / liberty.lib_filename("tt")).read_text()
    group = lib.read_text()
    group = group[group.index(f'    cell ("{CELL}")'):group.rindex("}")]
    merged = tmp_path / liberty.lib_filename("tt")
    merged.write_text(committed[:committed.rindex("}")] + group + "}\n")
    (tmp_path / "cells.lef").write_text(text)
    nl = allcells.plan([merged], lef=tmp_path / "cells.lef")
    assert CELL in nl.cells and set(library.names(roles=("logic", "tie"))) <= set(nl.cells)
    assert f"  {CELL} u_or3_d3l_1 (.A(or3_d3l_1_a), .B(or3_d3l_1_b), .C(or3_d3l_1_c), .Z(or3_d3l_1_z));" \
        in nl.verilog


def test_without_the_folder_it_is_nowhere(folder, monkeypatch):
    monkeypatch.delenv(registry.CELL_PATH_ENV)
    assert CELL not in library.names(drafts=True)
    with pytest.raises(EtchError, match=f"unknown cell '{CELL}'"):
        library.info(CELL)
    assert f"MACRO {CELL}" not in (VIEWS_DIR / lef.LEF_NAME).read_text()
