"""Datasheets (issue 5): build/datasheets/<cell>.md, <cell>.png (layout, pins labelled), <cell>_delay.png.

Every number on a sheet is checked against the file it comes from (the committed Liberty and LEF, the
cell's params, the kit's Liberty and LEF, a report); pictures are read back (size, pin-label pixels,
one colour per plotted series).  Checkers are proven by planted faults: pins without labels, a report
with a failing test, a Liberty copy without the cell.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from etchsizer.cells.ports import model_ports
from etchsizer.cells import library
from etchsizer.char import libparse
from etchsizer.char.model import all_states, eval_function
from etchsizer.tools import pdk_root
from etchsizer.views import VIEWS_DIR, datasheet as ds
from etchsizer.views import verilog as vg

PROJECT = Path(__file__).resolve().parent.parent


def _pixels(png: Path) -> tuple[int, int, dict[int, int]]:
    import klayout.lay as lay
    pb = lay.PixelBuffer.read_png(str(png))
    counts: dict[int, int] = {}
    for y in range(pb.height()):
        for x in range(pb.width()):
            c = pb.pixel(x, y) & 0xffffff
            counts[c] = counts.get(c, 0) + 1
    return pb.width(), pb.height(), counts


def _row(md: str, first: str) -> list[str]:
    """Cells of the first Markdown table row whose first cell is ``first``."""
    for ln in md.splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if ln.startswith("|") and cells[0] == first:
            return cells
    raise AssertionError(f"no table row starting with {first!r}")


@pytest.fixture(scope="module")
def inv_sheet(tmp_path_factory):
    out = tmp_path_factory.mktemp("ds")
    return out, ds.write("es_inv_1", out, reports=out / "no_reports")


def test_files_written(inv_sheet):
    out, r = inv_sheet
    assert r["md"] == out / "es_inv_1.md" and r["md"].is_file()
    assert r["png"] == out / "es_inv_1.png" and r["plot"] == out / "es_inv_1_delay.png"
    md = r["md"].read_text()
    assert "![layout](es_inv_1.png)" in md and "![delay versus load](es_inv_1_delay.png)" in md
    assert r["characterized"] is True
    for p in (r["png"], r["plot"]):
        assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_function_pins_size_from_liberty_and_lef(inv_sheet):
    _, r = inv_sheet
    md = r["md"].read_text()
    tt = vg.liberty_cells(VIEWS_DIR / vg.LIB_TT)["es_inv_1"]
    ss = vg.liberty_cells(VIEWS_DIR / vg.LIB_SS)["es_inv_1"]
    assert f"- Y = `{tt.one('pin', 'Y').attr('function')}`" in md
    row = _row(md, "A")
    assert row[1] == "input"
    assert row[2] == ds.ff(float(tt.one("pin", "A").attr("capacitance")))
    assert row[3] == ds.ff(float(ss.one("pin", "A").attr("capacitance")))
    w, h = ds.lef_sizes([VIEWS_DIR / ds.LEF_NAME])["es_inv_1"]
    assert f"LEF SIZE {w:.3f} x {h:.3f} um = {w * h:.4f} um2" in md
    assert f"Liberty area: {tt.attr('area')} um2" in md


def test_transistors_from_params(inv_sheet):
    _, r = inv_sheet
    md = r["md"].read_text()
    p = yaml.safe_load((PROJECT / "cells/es_inv_1/params.yaml").read_text())
    n, pp = _row(md, "XMN"), _row(md, "XMP")
    assert n[1] == "sky130_fd_pr__nfet_01v8" and float(n[6]) == p["wn"] and n[3] == "A" and n[2] == "Y"
    assert pp[1] == "sky130_fd_pr__pfet_01v8" and float(pp[6]) == p["wp"]


def test_delays_energies_at_both_corners(inv_sheet):
    _, r = inv_sheet
    md = r["md"].read_text()
    for c, lib in (("tt", vg.LIB_TT), ("ss", vg.LIB_SS)):
        cell = vg.liberty_cells(VIEWS_DIR / lib)["es_inv_1"]
        a = vg.arcs(cell)[0]
        row = _row(md, c)
        assert row[1] == "A -> Y" and row[2] == "negative_unate"
        assert row[4] == ds.ps(a["cell_rise"]["value"]) and row[5] == ds.ps(a["cell_fall"]["value"])
        t = cell.one("pin", "Y").one("timing")
        assert row[6] == ds.ps(vg.nearest_entry(t.table("rise_transition"))["value"])
        ip = cell.one("pin", "Y").one("internal_power")
        assert row[8] == ds.fj(vg.nearest_entry(ip.table("rise_power"))["value"])
        assert row[9] == ds.fj(vg.nearest_entry(ip.table("fall_power"))["value"])
    # tt and ss differ (the ss corner is slower): the two rows are not one copied
    assert float(_row(md, "ss")[4]) > float(_row(md, "tt")[4])


def test_kit_cell_beside(inv_sheet):
    _, r = inv_sheet
    md = r["md"].read_text()
    kit = libparse.cell_block(pdk_root() / ds.KIT_LIB, "sky130_fd_sc_hd__inv_1")
    k = vg.arcs(kit)[0]
    row = _row(md, "A -> Y")
    assert row[1].startswith("A -> Y") and row[3] == ds.ps(k["cell_rise"]["value"])
    assert row[4] == ds.ps(k["cell_fall"]["value"])
    assert "**sky130_fd_sc_hd__inv_1**, area 3.7536 um2 (LEF SIZE 1.380 x 2.720)" in md


def test_no_margin_report(inv_sheet):
    _, r = inv_sheet
    assert "Margin tests: not run (no build/reports/es_inv_1.json" in r["md"].read_text()


def test_layout_png_has_pin_labels(inv_sheet, tmp_path, monkeypatch):
    _, r = inv_sheet
    w, h, px = _pixels(r["png"])
    assert w == 1200 and h > 1200          # a 3.33 um tall, 1.92 um wide cell
    labelled = px.get(0x000000, 0)
    assert labelled > 1000, labelled       # pin names are drawn in black
    # fault: the same picture with the pins taken away has (almost) no black
    from etchsizer.views import lef
    real = lef.geometry

    def no_pins(*a, **k):
        g = real(*a, **k)
        g.pins.clear()
        return g
    monkeypatch.setattr(lef, "geometry", no_pins)
    bare = ds.layout_png("es_inv_1", tmp_path / "bare.png")
    assert _pixels(bare)[2].get(0x000000, 0) < labelled / 10


def test_delay_plot_has_every_series(inv_sheet):
    _, r = inv_sheet
    w, h, px = _pixels(r["plot"])
    assert w == 1000
    for key, col in ds._COLORS.items():
        assert px.get(col, 0) > 200, (key, px.get(col, 0))
    # a cell without timing arcs has no plot
    assert ds.delay_plot_png("es_tie_1", r["plot"].parent / "tie.png") is None


def test_uncharacterized_cell(tmp_path, capsys):
    """A Liberty copy without es_inv_2 (as for a new cell before `make char`): a sheet, no crash."""
    views = tmp_path / "views"
    shutil.copytree(VIEWS_DIR, views)
    for f in (vg.LIB_TT, vg.LIB_SS):
        (views / f).write_text((VIEWS_DIR / f).read_text().replace('cell ("es_inv_2")', 'cell ("es_inv_2_gone")'))
    shutil.copy(VIEWS_DIR / ds.LEF_NAME, views / ds.LEF_NAME)
    r = ds.write("es_inv_2", tmp_path / "out", views=views, reports=tmp_path)
    err = capsys.readouterr().err
    assert "es_inv_2 is not in views/etchsizer__tt_025C_1v80.lib (run `make char`)" in err
    md = r["md"].read_text()
    assert r["characterized"] is False and r["plot"] is None and r["png"].is_file()
    assert "**Not characterized**" in md and "_delay.png" not in md
    assert _row(md, "A")[2] == "not characterized"
    assert _row(md, "A -> Y")[5] == "not characterized"     # the kit's arc stays beside it
    assert "sky130_fd_sc_hd__inv_2" in md


def test_uncharacterized_cell_with_margin_report(tmp_path, capsys):
    """A qmux form not in the committed Liberty: a22o_1 beside it, transistors and layout size, the report's
    margin tests."""
    reports = tmp_path / "reports"
    reports.mkdir()
    rep = {"cell": "es_qmux_dom_1", "passed": False, "stages": {
        "lvs": {"passed": True, "verdict": "Circuits match uniquely."},
        "sim_tt": {"glitch": {"figure": 1.6632, "limit": 0.8908, "passed": True, "z_move": 0.0105, "z_limit": 0.18},
                   "measure": {"eval_delay_ps": 176.3, "precharge_z_ps": 374.4,
                               "energy_fj": {"evaluating": 134.11, "idle": 0.0}, "cin_ff": {"CK": 5.419},
                               "load_ff": 5.0, "passed": True, "status": "pass"}, "passed": True, "verdict": "pass"},
        "sim_ss": {"wave": {"applicable": False, "status": "not applicable",
                            "reason": "the five-row wave is a qmux_d3lin bench"},
                   "keeper_strong": {"figure": {"l_keep_min": None, "w_keep_max": None},
                                     "limit": {"delay_ps": 250.0, "l_keep": 1.0, "w_keep": 0.7}, "passed": False},
                   "passed": False}}}
    (reports / "es_qmux_dom_1.json").write_text(json.dumps(rep))
    # every library cell is characterized: es_qmux_dom_1 is renamed away in a copy of the Liberty files
    views = tmp_path / "views"
    shutil.copytree(VIEWS_DIR, views)
    for f in (vg.LIB_TT, vg.LIB_SS):
        (views / f).write_text((VIEWS_DIR / f).read_text().replace('cell ("es_qmux_dom_1")', 'cell ("es_qmux_gone")'))
    r = ds.write("es_qmux_dom_1", tmp_path / "out", views=views, reports=reports)
    assert "es_qmux_dom_1 is not in views/etchsizer__tt_025C_1v80.lib" in capsys.readouterr().err
    md = r["md"].read_text()
    assert "(draft: not yet in the library)" not in md and "**Not characterized**" in md
    assert "**sky130_fd_sc_hd__a22o_1**, area 8.7584 um2" in md
    assert _row(md, "CI1 -> Z")[1].startswith("A1 -> X")
    from etchsizer.views import lef
    b = lef.geometry("es_qmux_dom_1").size
    w, h = b.width() / 1000, b.height() / 1000
    assert h == pytest.approx(3.33) and w > 3
    assert f"LEF SIZE {w:.3f} x {h:.3f} um = {w * h:.4f} um2" in md   # in the LEF now
    assert _row(md, "XMK")[1] == "sky130_fd_pr__pfet_01v8_hvt"
    assert _row(md, "tt")[1:3] == ["176.3", "374.4"]
    g = next(ln for ln in md.splitlines() if ln.startswith("| sim_tt | glitch"))
    assert "| pass | 1.6632 (Z moves 0.0105) | 0.8908 (Z 0.18) |" in g
    k = next(ln for ln in md.splitlines() if ln.startswith("| sim_ss | keeper_strong"))
    assert "| FAIL | l_keep_min none passes, w_keep_max none passes |" in k
    assert "| sim_ss | wave | not applicable | - | the five-row wave is a qmux_d3lin bench |" in md
    assert "| sim_tt | measure | pass |" in md
    assert "overall **FAIL**" in md
    # fault: the same report with the glitch test failing shows FAIL on that row
    rep["stages"]["sim_tt"]["glitch"]["passed"] = False
    (reports / "es_qmux_dom_1.json").write_text(json.dumps(rep))
    md2 = ds.markdown("es_qmux_dom_1", reports=reports)
    assert next(ln for ln in md2.splitlines() if ln.startswith("| sim_tt | glitch")).split("|")[3].strip() == "FAIL"
    # faults: a not-applicable with a verdict (the old form, "passed": True) and a test without a verdict are
    # FAIL rows, never "pass" or "not applicable"
    rep["stages"]["sim_ss"]["wave"] = {"applicable": False, "reason": "x", "passed": True}
    rep["stages"]["sim_tt"]["measure"].pop("passed")
    (reports / "es_qmux_dom_1.json").write_text(json.dumps(rep))
    md3 = ds.markdown("es_qmux_dom_1", reports=reports)
    assert next(ln for ln in md3.splitlines() if ln.startswith("| sim_ss | wave")).split("|")[3].strip() == "FAIL"
    assert next(ln for ln in md3.splitlines() if ln.startswith("| sim_tt | measure")).split("|")[3].strip() == "FAIL"


def test_kit_nearest_every_cell():
    kit_lib = libparse.read(pdk_root() / ds.KIT_LIB)
    kit_pins = {c.name: {p.name for p in c.find("pin")} for c in kit_lib.find("cell")}
    kit_functions = {c.name: {p.name: p.attr("function").strip('"') for p in c.find("pin") if p.attr("function")}
                     for c in kit_lib.find("cell")}
    compared = 0
    kit_sizes = ds.lef_sizes([pdk_root() / p for p in ds.KIT_LEFS])
    for n in library.names(drafts=True):
        kc, pins = ds.kit_nearest(n)
        assert kc in kit_sizes, (n, kc)
        ins, outs = model_ports(library.info(n).verilog, n)
        assert set(pins) <= set(ins + outs), (n, pins)
        if kc in kit_pins:
            assert set(pins.values()) <= kit_pins[kc], (n, kc, pins)
        # a pin without a kit counterpart is a clock the kit cell lacks (domino qmux beside a22o_1)
        assert set(ins + outs) - set(pins) <= set(library.info(n).record.clock), (n, pins)
        if set(pins) == set(ins + outs) and outs:       # every pin mapped: the kit cell computes our function
            for o, ours in library.info(n).record.functions().items():
                theirs = kit_functions[kc][pins[o]]
                back = {k: p for p, k in pins.items()}
                theirs = re.sub(r"[A-Za-z_]\w*", lambda m: back.get(m.group(0), m.group(0)), theirs)
                assert all(eval_function(ours, s) == eval_function(theirs, s) for s in all_states(ins)), (n, o)
                compared += 1
    assert compared > 0
    assert ds.kit_nearest("es_inv_2")[0] == "sky130_fd_sc_hd__inv_2"
    assert ds.kit_nearest("es_fill_8")[0] == "sky130_fd_sc_hd__fill_8"


def test_cli_datasheets(tmp_path):
    p = subprocess.run([sys.executable, "-m", "etchsizer", "datasheets", "es_buf_1", "es_qmux_d3lin_1",
                        "--out", str(tmp_path)], cwd=PROJECT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "is not in views/" not in p.stderr and "Traceback" not in p.stderr    # both are characterized
    for f in ("es_buf_1.md", "es_buf_1.png", "es_buf_1_delay.png", "es_qmux_d3lin_1.md", "es_qmux_d3lin_1.png",
              "es_qmux_d3lin_1_delay.png"):
        assert (tmp_path / f).is_file(), f


def _one_edge_rows_ok(md: str, cell_arcs: list[dict]) -> list[str]:
    """The rows of the kit comparison that show a figure for the edge a one-edge arc does not have."""
    bad = []
    for a in cell_arcs:
        if not a.get("one_edge"):
            continue
        try:
            row = _row(md, f"{a['in']} -> {a['out']}")
        except AssertionError:
            continue
        missing = {"cell_rise": 5, "cell_fall": 6}[a["one_edge"]]
        if row[missing] != "-":
            bad.append(f"{a['in']} -> {a['out']}: {row[5]} | {row[6]}")
    return bad


def test_one_edge_arc_shows_one_figure_and_a_dash(tmp_path):
    """Issue 38: a dynamic cell's arc with one edge (es_and2_d3l_1's inputs only evaluate: Z rises) shows that
    edge's figure and a dash under the kit comparison, never the rise repeated as fall; planted: a sheet that
    repeats it must fail the check."""
    sheet = ds.write("es_and2_d3l_1", tmp_path, reports=tmp_path / "no_reports")
    md = sheet["md"].read_text()
    lib = libparse.cell_block(VIEWS_DIR / vg.LIB_TT, "es_and2_d3l_1")
    one = [a for a in vg.arcs(lib) if a.get("one_edge")]
    assert one, "es_and2_d3l_1 has no one-edge arc in the tt Liberty"
    rows = [_row(md, f"{a['in']} -> {a['out']}") for a in one]
    assert all("-" in (r[5], r[6]) and r[5] != r[6] for r in rows), rows
    assert _one_edge_rows_ok(md, one) == []
    planted = md
    for r in rows:
        fig = r[5] if r[6] == "-" else r[6]
        planted = planted.replace("| " + " | ".join(r) + " |", "| " + " | ".join(r[:5] + [fig, fig]) + " |")
    assert planted != md and len(_one_edge_rows_ok(planted, one)) == len(one)


def test_dynamic_sheet_states_protocol_and_dont_use(inv_sheet, tmp_path):
    """Issue 38: a dynamic cell's sheet states its precharge protocol (from the family record) and dont_use
    (from the Liberty); a static cell's says it is available to synthesis and has no protocol section."""
    md = ds.markdown("es_qmux_d3lci_1")
    pr = library.info("es_qmux_d3lci_1").record.protocol
    sect = md.split("## Precharge protocol", 1)[1].split("##", 1)[0]
    assert all(f"{k} = {v}" in sect for k, v in pr.precharge.items()) and "precharged high (Z = 0)" in sect
    assert "Synthesis: dont_use" in md
    inv = inv_sheet[1]["md"].read_text()
    assert "## Precharge protocol" not in inv and "Synthesis: available to synthesis" in inv
