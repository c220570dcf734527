"""Views (issue 5): LEF, SITE tech LEF, CDL; their checks, each proven by a planted fault.

- the committed views/ files equal regenerated ones;
- LEF vs layout: every LEF pin RECT on a pin shape of its net (fault: a RECT moved off its shape);
- the kit's KLayout LVS deck on every cell against the CDL, in two deck runs over the library (faults, in a run of
  their own: two pins swapped, a wrong width, a device in a fill cell; the batch equals the per-cell run);
- the kit-XOR check (proof: a flipped kit cell is found equal to its original);
- OpenROAD reads the sky130hs tech LEF + our SITE addendum + our cell LEF without a warning or error
  (fault: without the addendum it warns), and routes a small design of every cell with 0 violations.
"""
from __future__ import annotations

import difflib
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from etchsizer.cells.ports import model_ports, subckt_ports
from etchsizer.signoff import check, xor
from etchsizer.cells import library
from etchsizer.errors import EtchError
from etchsizer.tech.rules import RULES as R
from etchsizer.signoff import klayout_lvs
from etchsizer.views import VIEWS_DIR, cdl, lef, lefcheck, write_all
from etchsizer.tools import nproc

FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
HS_TLEF = FLOW / "platforms/sky130hs/lef/sky130_fd_sc_hs.tlef"
NAMES = library.names()


def _diff(a: str, b: str, name: str) -> str:
    return "".join(difflib.unified_diff(a.splitlines(True), b.splitlines(True), f"committed/{name}",
                                        f"regenerated/{name}", n=2))[:6000]


def _norm(text: str) -> str:
    """Only a date line would be normalised; the views carry none today."""
    return re.sub(r"(?im)^(\*|#).*\b(generated on|date)\b.*$", "<date>", text)


# -- committed == regenerated ----------------------------------------------------------------------

def test_committed_views_equal_regenerated(tmp_path):
    out = write_all(tmp_path)
    for key, p in out.items():
        committed = VIEWS_DIR / p.name
        assert committed.is_file(), f"{committed} missing: run `python -m etchsizer views` and commit views/"
        a, b = _norm(committed.read_text()), _norm(p.read_text())
        assert a == b, f"views/{p.name} is stale: run `python -m etchsizer views`\n{_diff(a, b, p.name)}"


def test_views_deterministic(tmp_path):
    a, b = write_all(tmp_path / "a"), write_all(tmp_path / "b")
    for k in a:
        assert a[k].read_bytes() == b[k].read_bytes()


def test_site_and_basenames():
    t = lef.site_lef()
    assert f"SITE {R.t('site_name')}" in t and "CLASS CORE ;" in t and "SYMMETRY Y ;" in t
    assert f"SIZE {R.t('site_width'):.3f} BY {R.t('height'):.3f} ;" in t and "SIZE 0.480 BY 3.330 ;" in t
    assert Path(lef.TLEF_NAME).stem != Path(lef.LEF_NAME).stem  # OpenROAD names a LEF library by basename


def test_lef_content():
    text = lef.library_lef()
    assert text.count("\nMACRO ") == len(NAMES)
    inv = lef.macro("es_inv_1")
    for s in ("CLASS CORE ;", "ORIGIN 0.000 0.000 ;", "FOREIGN es_inv_1 ;", "SYMMETRY X Y ;", "SITE etchsizer_site ;",
              "PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;", "PIN Y\n    DIRECTION OUTPUT ;",
              "PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n    PORT\n      LAYER met1 ;",
              "PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;", "PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;\n  END VPB",
              "PIN VNB\n    DIRECTION INOUT ;\n    USE GROUND ;\n  END VNB", "OBS\n      LAYER li1 ;"):
        assert s in inv, s
    assert "CLASS CORE WELLTAP ;" in lef.macro("es_tap")
    assert "CLASS CORE SPACER ;" in lef.macro("es_fill_1")
    # every number has 3 decimals
    for line in text.splitlines():
        if line.strip().startswith(("RECT", "SIZE", "ORIGIN")):
            assert all(re.fullmatch(r"-?\d+\.\d{3}", t) for t in line.replace(";", "").split()[1:] if t != "BY"), line


# -- CDL ---------------------------------------------------------------------------------------------

def test_cdl_from_schematic(tmp_path):
    text = cdl.library_cdl()
    for n in NAMES:
        ports = subckt_ports(check.schematic.render(n, tmp_path / f"{n}.sp"), n)
        assert f".SUBCKT {n} {' '.join(ports)}\n" in text
    assert "MMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.74u L=0.15u m=1" in cdl.cell_cdl("es_inv_1")


def test_cdl_refuses_bad_cards():
    bad = ".subckt c A Y VPWR VGND VPB VNB\nXM Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 nf=2\n.ends\n"
    with pytest.raises(EtchError, match="w= and l="):
        cdl.spice_to_cdl(bad, "c")
    with pytest.raises(EtchError, match="X card"):
        cdl.spice_to_cdl(".subckt c A\nR1 A 0 1k\n.ends\n", "c")


# -- LEF vs layout -----------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def gds_layouts():
    return {n: lefcheck.load_gds(Path(check.build(n)["gds"]), n) for n in NAMES}


def test_lef_vs_layout(gds_layouts):
    assert lefcheck.check((VIEWS_DIR / lef.LEF_NAME).read_text(), gds_layouts) == []


def _first_rect(text: str, layer: str) -> tuple[str, str, str]:
    """(macro, pin, RECT line) of the first PORT RECT on ``layer``."""
    for mac, pins in lef.parse_pins(text).items():
        for pin, shapes in pins.items():
            for lay, b in shapes:
                if lay == layer:
                    line = f"RECT {b.left/1000:.3f} {b.bottom/1000:.3f} {b.right/1000:.3f} {b.top/1000:.3f} ;"
                    return mac, pin, line
    raise AssertionError(f"no {layer} pin RECT")


def _replace_in_macro(text: str, mac: str, old: str, new: str) -> str:
    i = text.index(f"MACRO {mac}\n")
    j = text.index(old, i)
    return text[:j] + new + text[j + len(old):]


def test_planted_lef_rect_moved_off_its_shape(gds_layouts):
    text = (VIEWS_DIR / lef.LEF_NAME).read_text()
    mac, pin, line = _first_rect(text, "li1")
    v = [float(t) for t in line.split()[1:5]]
    moved = f"RECT {v[0]:.3f} {v[1] + 0.37:.3f} {v[2]:.3f} {v[3] + 0.37:.3f} ;"
    probs = lefcheck.check(_replace_in_macro(text, mac, line, moved), gds_layouts)
    assert any(p.startswith(f"{mac}/{pin}: LEF RECT") and "lies off" in p for p in probs), probs
    # a rail port moved: met1 too
    mac, pin, line = _first_rect(text, "met1")
    v = [float(t) for t in line.split()[1:5]]
    moved = f"RECT {v[0] + 0.48:.3f} {v[1]:.3f} {v[2] + 0.48:.3f} {v[3]:.3f} ;"
    probs = lefcheck.check(_replace_in_macro(text, mac, line, moved), gds_layouts)
    assert any(p.startswith(f"{mac}/{pin}: LEF RECT") for p in probs), probs


def test_planted_lef_pins_renamed(gds_layouts):
    """A RECT that sits on another net's pin shape (pins swapped) is caught."""
    text = (VIEWS_DIR / lef.LEF_NAME).read_text()
    m = lef.macro("es_inv_1")
    swapped = m.replace("PIN A\n", "PIN @\n").replace("END A\n", "END @\n").replace("PIN Y\n", "PIN A\n") \
        .replace("END Y\n", "END A\n").replace("PIN @\n", "PIN Y\n").replace("END @\n", "END Y\n")
    probs = lefcheck.check(text.replace(m, swapped), gds_layouts)
    assert any("es_inv_1/A: LEF RECT" in p and "pin shapes of ['Y']" in p for p in probs), probs


# -- the kit's KLayout LVS ---------------------------------------------------------------------------

def _swap_nets(cdl_text: str, cell: str, a: str, b: str) -> str:
    """Swap nets a and b on the device cards of .SUBCKT cell (the pin list stays as it is)."""
    out, inside = [], False
    for line in cdl_text.splitlines():
        tok = line.split()
        if tok[:1] == [".SUBCKT"]:
            inside = tok[1] == cell
        elif tok[:1] == [".ENDS"]:
            inside = False
        elif inside and tok and tok[0].startswith("M"):
            tok = [tok[0]] + [{a: b, b: a}.get(t, t) for t in tok[1:5]] + tok[5:]
            line = " ".join(tok)
        out.append(line)
    return "\n".join(out) + "\n"


def _subckt_block(cdl_text: str, cell: str) -> str:
    """The lines of .SUBCKT cell .. .ENDS cell of a CDL text."""
    m = re.search(rf"^\.SUBCKT {re.escape(cell)} .*?^\.ENDS {re.escape(cell)}\n", cdl_text, re.M | re.S)
    assert m, cell
    return m.group(0)


def _renamed(block: str, cell: str, new: str) -> str:
    return block.replace(f".SUBCKT {cell} ", f".SUBCKT {new} ", 1).replace(f".ENDS {cell}\n", f".ENDS {new}\n", 1)


def _renamed_gds(src: Path, new: str, dst: Path) -> Path:
    """A copy of a one-cell GDS whose cell is named ``new``."""
    ly = kdb.Layout()
    ly.read(str(src))
    ly.top_cell().name = new
    ly.write(str(dst))
    return dst


def _texts(gds: Path) -> list[str]:
    """Every label of a one-cell GDS."""
    ly = kdb.Layout()
    ly.read(str(gds))
    return [t.text_string for li in ly.layer_indexes() for t in ly.top_cell().shapes(li).each(kdb.Shapes.STexts)]


def _label_renamed(src: Path, new: str, label: str, to: str, dst: Path) -> Path:
    """A copy of a one-cell GDS (cell renamed ``new``) whose label ``label`` reads ``to``."""
    ly = kdb.Layout()
    ly.read(str(src))
    c = ly.top_cell()
    c.name = new
    hits = [(li, t) for li in ly.layer_indexes() for t in c.shapes(li).each(kdb.Shapes.STexts) if t.text_string == label]
    assert len(hits) == 1, (label, len(hits))
    li, t = hits[0]
    c.shapes(li).insert(kdb.Text(to, t.text_trans))
    c.shapes(li).erase(t)
    ly.write(str(dst))
    return dst


def _batch_job(args):
    key, gds, cdl_path, wd = args
    return key, klayout_lvs.lvs_batch({n: Path(g) for n, g in gds.items()}, Path(cdl_path), Path(wd))


@pytest.fixture(scope="module")
def lvs_results(tmp_path_factory):
    """Every cell against the committed CDL, in the batches klayout_lvs.plan makes of the library (cells with
    devices, device-less cells: one deck run each), and the planted faults in one more batch: each fault's
    subcircuit renamed <cell>__<fault> (its GDS copy renamed the same) beside the library's own subcircuits in
    one CDL, with two untouched cells (the faulted cell itself and another) in the same run. The runs go in
    parallel."""
    wd = tmp_path_factory.mktemp("klvs")
    lib_cdl = VIEWS_DIR / cdl.CDL_NAME
    text = lib_cdl.read_text()
    gds = {n: Path(check.build(n)["gds"]) for n in NAMES}
    faults = {}
    def io(n):
        return model_ports(library.info(n).verilog, n)
    # the first cell with devices, an input and an output
    cell = next(n for n in NAMES if klayout_lvs.cdl_devices(lib_cdl, n) and all(io(n)))
    ins, outs = io(cell)
    faults["swap_signal"] = (cell, _swap_nets(text, cell, ins[0], outs[0]))
    faults["swap_rails"] = (cell, _swap_nets(text, cell, "VPWR", "VGND"))
    faults["wrong_width"] = (cell, re.sub(rf"(\.SUBCKT {cell} .*?\nM\S+ (?:\S+ ){{5}})W=[\d.]+u", r"\g<1>W=3.33u",
                                          text, count=1, flags=re.S))
    fill = next(n for n in NAMES if library.info(n).record.role == "fill")
    faults["device_in_fill"] = (fill, text.replace(f".ENDS {fill}\n",
                                                   f"MX VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=1u L=0.15u m=1\n.ENDS {fill}\n"))
    other = next(n for n in NAMES if n != cell and klayout_lvs.cdl_devices(lib_cdl, n))
    fault_gds, blocks, fault_of = {c: gds[c] for c in (cell, other)}, [], {}
    for k, (c, t) in faults.items():
        assert t != text, k
        new = f"{c}__{k}"
        blocks.append(_renamed(_subckt_block(t, c), c, new))
        assert blocks[-1] != _renamed(_subckt_block(text, c), c, new), k
        fault_gds[new] = _renamed_gds(gds[c], new, wd / f"{new}.gds")
        fault_of[new] = k
    # a layout fault: the faulted cell's first label that names no schematic pin (an internal net), renamed;
    # alone, the cell gets a pin for that net (a failing one); in a batch the net has no pin
    pins = {p.upper() for p in subckt_ports(lib_cdl, cell)}
    lab = next(t for t in _texts(gds[cell]) if t.upper() not in pins)
    new = f"{cell}__label_renamed"
    blocks.append(_renamed(_subckt_block(text, cell), cell, new))
    fault_gds[new] = _label_renamed(gds[cell], new, lab, f"{lab}Q", wd / f"{new}.gds")
    fault_of[new] = "label_renamed"
    fault_cdl = wd / "faults.cdl"
    fault_cdl.write_text(text + "\n" + "\n".join(blocks))
    batches = klayout_lvs.plan(NAMES, lib_cdl, 2)
    jobs = [(("lib", i), {n: str(gds[n]) for n in b}, str(lib_cdl), str(wd / f"lib{i}")) for i, b in enumerate(batches)]
    jobs.append((("faults", 0), {n: str(g) for n, g in fault_gds.items()}, str(fault_cdl), str(wd / "faults")))
    t0 = time.perf_counter()
    with ProcessPoolExecutor(max_workers=min(len(jobs), nproc() or 1)) as ex:
        out = dict(ex.map(_batch_job, jobs))
    res = {"wall": time.perf_counter() - t0, "faulted_cell": cell, "fill": fill, "controls": (cell, other),
           "runs": len(jobs), "fault_cdl": fault_cdl, "fault_gds": fault_gds, "renamed_label": lab}
    for i in range(len(batches)):
        res.update({("cell", n): r for n, r in out[("lib", i)].items()})
    for n, r in out[("faults", 0)].items():
        res[("fault", fault_of[n]) if n in fault_of else ("control", n)] = r
    return res


@pytest.mark.parametrize("name", NAMES)
def test_klayout_lvs_cell(lvs_results, name):
    r = lvs_results[("cell", name)]
    assert r["match"], f"{name}: {r['verdict']} (see {r['report']})"


def test_klayout_lvs_library_in_two_runs(lvs_results):
    """One deck run for the cells with devices, one for the device-less cells (the deck's two modes)."""
    runs = {}
    for n in NAMES:
        runs.setdefault(str(lvs_results[("cell", n)]["report"]), []).append(n)
    assert len(runs) == 2, runs
    for cells in runs.values():
        assert all(lvs_results[("cell", n)]["batch"]["cells"] == len(cells) for n in cells)
    assert lvs_results["runs"] == 3        # and the faults' run


def test_klayout_lvs_planted_pin_swap(lvs_results):
    """The deck alone says "Netlists match" for swapped pins (topology only); the wrapper's name check fails it."""
    for k in ("swap_signal", "swap_rails"):
        r = lvs_results[("fault", k)]
        assert not r["match"], f"{k} not caught: {r['verdict']}"
        assert any("is matched to schematic" in p for p in r["problems"]), r["problems"]


def test_klayout_lvs_planted_deck_faults(lvs_results):
    for k in ("wrong_width", "device_in_fill"):
        r = lvs_results[("fault", k)]
        assert not r["match"] and "deck: Netlists don't match" in r["problems"], (k, r["problems"])


def test_klayout_lvs_batch_fault_fails_its_cell_only(lvs_results):
    """In the faults' run, each fault fails its own renamed cell; the untouched cells of the same run (the
    faulted cell itself among them) pass, with the verdict they have in the library's run."""
    for c in lvs_results["controls"]:
        r = lvs_results[("control", c)]
        assert r["match"], (c, r["verdict"])
        assert r["batch"]["cells"] == 7 and r["report"] == lvs_results[("fault", "swap_signal")]["report"]
        lib = lvs_results[("cell", c)]
        assert (r["verdict"], r["problems"], r["devices"]) == (lib["verdict"], lib["problems"], lib["devices"])


def _same_verdict(a: dict, b: dict) -> bool:
    return (a["match"], a["verdict"], a["problems"], a["devices"]) == (b["match"], b["verdict"], b["problems"], b["devices"])


def test_klayout_lvs_batch_equals_per_cell(lvs_results, tmp_path):
    """The batch gives the verdict lvs() gives on the cell alone: a cell with devices and labelled internal nets
    (pins when the cell runs alone, checked as such in the batch), a device-less cell, and the layout fault
    whose internal label is renamed (the same problems; their order may differ)."""
    lib_cdl = VIEWS_DIR / cdl.CDL_NAME
    faulted = lvs_results["faulted_cell"]
    def internal(n):
        pins = {p.upper() for p in subckt_ports(lib_cdl, n)}
        return [t for t in _texts(Path(check.build(n)["gds"])) if t.upper() not in pins]
    inner = next(n for n in NAMES if klayout_lvs.cdl_devices(lib_cdl, n) and internal(n))
    empty = next(n for n in NAMES if klayout_lvs.cdl_devices(lib_cdl, n) == 0)
    cells = [inner, empty]
    off = f"{faulted}__label_renamed"
    jobs = [(n, str(check.build(n)["gds"]), n, str(lib_cdl), str(tmp_path / n)) for n in cells]
    jobs.append((off, str(lvs_results["fault_gds"][off]), off, str(lvs_results["fault_cdl"]), str(tmp_path / off)))
    with ProcessPoolExecutor(max_workers=min(len(jobs), nproc() or 1)) as ex:
        alone = dict(ex.map(_lvs_job, jobs))
    for n in cells:
        a, b = alone[n], lvs_results[("cell", n)]
        assert _same_verdict(a, b), (n, a["verdict"], a["problems"], b["verdict"], b["problems"])
    a, b = alone[off], lvs_results[("fault", "label_renamed")]
    pin = f"layout pin {lvs_results['renamed_label']}Q has no schematic pin or net of that name"
    assert not a["match"] and pin in a["problems"], a["problems"]
    assert not b["match"] and sorted(b["problems"]) == sorted(a["problems"]), (a["problems"], b["problems"])
    assert b["devices"] == a["devices"]


def _lvs_job(args):
    key, gds, cell, cdl_path, wd = args
    return key, klayout_lvs.lvs(Path(gds), cell, Path(cdl_path), Path(wd))


def test_klayout_lvs_batch_report_missing_or_garbled(lvs_results, tmp_path):
    """A missing, garbled or verdict-less run is an EtchError; a cell the report does not hold fails."""
    r = lvs_results[("cell", "es_inv_1")]
    report, log = Path(r["report"]), Path(r["batch"]["log"])
    out, wd = log.read_text(), report.parent
    batch_cdl = wd / "batch.cdl"
    names = [n for n in NAMES if lvs_results[("cell", n)]["report"] == r["report"]]
    again = klayout_lvs.batch_results(report, out, log, names, batch_cdl, 1.0)
    assert all(again[n]["match"] for n in names)
    with pytest.raises(EtchError, match="does not exist"):
        klayout_lvs.batch_results(tmp_path / "none.lvsdb", out, log, names, batch_cdl, 1.0)
    for i, garble in enumerate((report.read_text()[: len(report.read_text()) // 2], "#%lvsdb-klayout\nJ(\n", "")):
        bad = tmp_path / f"garbled{i}.lvsdb"
        bad.write_text(garble)
        with pytest.raises(EtchError, match="unreadable|holds no comparison"):
            klayout_lvs.batch_results(bad, out, log, names, batch_cdl, 1.0)
    with pytest.raises(EtchError, match="gave no verdict"):
        klayout_lvs.batch_results(report, out.replace(klayout_lvs.MATCH_LINE, "").replace(klayout_lvs.MISMATCH_LINE, ""),
                                  log, names, batch_cdl, 1.0)
    # a cell of the CDL that this run did not place
    absent = next(n for n in NAMES if n not in names)
    got = klayout_lvs.batch_results(report, out, log, names + [absent], batch_cdl, 1.0)[absent]
    assert not got["match"] and any(absent in p for p in got["problems"]), got


def test_klayout_lvs_batch_refuses_bad_input(tmp_path):
    lib_cdl = VIEWS_DIR / cdl.CDL_NAME
    g = {n: Path(check.build(n)["gds"]) for n in ("es_inv_1", "es_tap")}
    with pytest.raises(EtchError, match="with and without devices"):
        klayout_lvs.compose(g, lib_cdl, tmp_path / "a")
    with pytest.raises(EtchError, match="not es_buf_1"):
        klayout_lvs.compose({"es_buf_1": g["es_inv_1"]}, lib_cdl, tmp_path / "b")
    with pytest.raises(EtchError, match="no '.SUBCKT es_nope'"):
        klayout_lvs.plan(["es_inv_1", "es_nope"], lib_cdl, 2)
    assert klayout_lvs.plan(["es_inv_1", "es_tap", "es_buf_1", "es_nand2_1"], lib_cdl, 1) == \
        [["es_inv_1", "es_buf_1", "es_nand2_1"], ["es_tap"]]
    assert klayout_lvs.plan(["es_inv_1", "es_tap", "es_buf_1", "es_nand2_1"], lib_cdl, 3) == \
        [["es_inv_1", "es_buf_1"], ["es_nand2_1"], ["es_tap"]]



def test_klayout_lvs_batch_cells_that_touch_fail(tmp_path):
    """A composed batch whose copy has a met1 strip in the top across two cells' ground rails: the run is an
    EtchError (a net of the top joins two cells), not a verdict per cell."""
    from etchsizer.signoff._run import run_stage
    from etchsizer.tech.layers import gds as layer
    lib_cdl = VIEWS_DIR / cdl.CDL_NAME
    g = {n: Path(check.build(n)["gds"]) for n in ("es_inv_1", "es_buf_1")}
    gds_path, cdl_path, devices = klayout_lvs.compose(g, lib_cdl, tmp_path)
    ly = kdb.Layout()
    ly.read(str(gds_path))
    top = ly.cell(klayout_lvs.BATCH_TOP)
    bb = top.bbox()
    top.shapes(ly.layer(*layer("met1"))).insert(kdb.Box(bb.left, -50, bb.right, 50))   # the rails lie on y = 0
    bridged = tmp_path / "bridged.gds"
    ly.write(str(bridged))
    report, netlist = tmp_path / "bridged.lvsdb", tmp_path / "bridged.cir"
    out, secs = run_stage(klayout_lvs.command(bridged, cdl_path, report, netlist, 1, devices), tmp_path, "klayout_lvs")
    with pytest.raises(EtchError, match="joins 2 cells: the cells interact"):
        klayout_lvs.batch_results(report, out, tmp_path / "klayout_lvs.log", list(g), cdl_path, secs)


# -- kit XOR -----------------------------------------------------------------------------------------

def test_kit_xor_our_cells():
    # its time is printed by `make bench` (benchmark.py), not asserted here
    r = xor.run()
    assert r["kit_cells"] > 700
    assert r["passed"], [c for c in r["cells"] if c["equal_to"]]


def _kit_cell(name: str) -> kdb.Cell:
    for ly in xor.kit().layouts:
        c = ly.cell(name)
        if c is not None:
            return c
    raise AssertionError(name)


@pytest.mark.parametrize("kit_name", ["sky130_fd_sc_hs__inv_1", "sky130_fd_sc_hd__nand2_1"])
def test_kit_xor_finds_flipped_kit_cell(kit_name):
    s = xor.shape_of(_kit_cell(kit_name), "probe")
    for rot, mir in [(0, True), (2, False), (1, True)]:
        probe = xor.oriented(s, rot, mir)
        r = xor.check_cells([probe])
        assert not r["passed"]
        assert kit_name in [m["kit"] for m in r["cells"][0]["equal_to"]], r


def test_kit_xor_planted_poly_moved():
    """A kit cell with one poly shape moved by 5 nm has candidates and XORs, but equals nothing."""
    s = xor.oriented(xor.shape_of(_kit_cell("sky130_fd_sc_hs__nand2_1"), "probe"), 0, True)
    poly = list(s.regions["poly"].each())
    moved = kdb.Region(poly[1:])
    moved.insert(poly[0].moved(0, 5))
    s.regions["poly"] = moved.merged()
    r = xor.check_cells([s])
    assert r["cells"][0]["candidates"] > 0
    assert r["passed"], r


# -- OpenROAD ----------------------------------------------------------------------------------------

def _openroad(tcl: str, wd: Path) -> str:
    exe = shutil.which("openroad")
    assert exe, "openroad not on PATH"
    (wd / "run.tcl").write_text(tcl)
    p = subprocess.run([exe, "-no_init", "-exit", "run.tcl"], cwd=wd, capture_output=True, text=True)
    return p.stdout + p.stderr


def _bad_lines(out: str) -> list[str]:
    return [ln for ln in out.splitlines() if "[WARNING" in ln or "[ERROR" in ln or ln.startswith("Error")]


READ = f"read_lef {HS_TLEF}\nread_lef {VIEWS_DIR / lef.TLEF_NAME}\nread_lef {VIEWS_DIR / lef.LEF_NAME}\n"


def test_openroad_reads_views(tmp_path):
    assert HS_TLEF.is_file(), f"{HS_TLEF} missing: set FLOW_HOME"
    out = _openroad(READ + "set db [ord::get_db]\n"
                    "foreach m [[$db findLib etchsizer] getMasters] { puts \"MASTER [$m getName] [[$m getSite] getName]\" }\n",
                    tmp_path)
    assert _bad_lines(out) == [], out
    masters = dict(re.findall(r"^MASTER (\S+) (\S+)$", out, re.M))
    assert sorted(masters) == sorted(NAMES), out
    assert set(masters.values()) == {"etchsizer_site"}


def test_openroad_planted_missing_site(tmp_path):
    """Without the SITE addendum OpenROAD warns (ODB-0186): the no-warning assertion sees it."""
    out = _openroad(f"read_lef {HS_TLEF}\nread_lef {VIEWS_DIR / lef.LEF_NAME}\n", tmp_path)
    assert any("ODB-0186" in ln for ln in _bad_lines(out)), out


def _route_design() -> tuple[str, list[tuple[str, str]]]:
    """A netlist with one instance of every cell; every input driven from a top port, every output to one."""
    ports, insts = [], []
    for i, n in enumerate(NAMES):
        ins, outs = model_ports(library.info(n).verilog, n)
        conns = []
        for p in ins:
            ports.append(("input", f"i{i}_{p}"))
            conns.append(f".{p}(i{i}_{p})")
        for p in outs:
            ports.append(("output", f"o{i}_{p}"))
            conns.append(f".{p}(o{i}_{p})")
        insts.append((n, f"u{i}", ", ".join(conns)))
    v = ["module top (" + ", ".join(f"{d} {p}" for d, p in ports) + ");"]
    v += [f"  {n} {u} ({c});" for n, u, c in insts]
    v.append("endmodule\n")
    return "\n".join(v), [(n, u) for n, u, _ in insts]


def _route(tmp_path: Path, cell_lef: Path) -> str:
    verilog, insts = _route_design()
    (tmp_path / "top.v").write_text(verilog)
    x, y, row, place = 0.96, 3.33, 0, []
    for n, u in insts:
        w = lef.geometry(n).size.width() / 1000
        if x + w > 22.5:            # wrap before a cell would leave the 23.52 um core row
            x, row = 0.96, row + 1
            y += 3.33
        place.append(f"place_inst -name {u} -location {{{x:.3f} {y:.3f}}} -orient {'R0' if row % 2 == 0 else 'MX'} -status PLACED")
        x += w + 0.96
    h = (row + 3) * 3.33
    tcl = f"read_lef {HS_TLEF}\nread_lef {VIEWS_DIR / lef.TLEF_NAME}\nread_lef {cell_lef}\n" + f"""read_verilog top.v
link_design top
initialize_floorplan -site etchsizer_site -die_area {{0 0 24 {h:.2f}}} -core_area {{0 3.33 23.52 {h - 3.33:.2f}}}
source {FLOW / 'platforms/sky130hs/make_tracks.tcl'}
place_pins -hor_layers met3 -ver_layers met2
{chr(10).join(place)}
add_global_connection -net VDD -pin_pattern {{^VPWR$|^VPB$}} -power
add_global_connection -net VSS -pin_pattern {{^VGND$|^VNB$}} -ground
global_connect
check_placement
set_routing_layers -signal met1-met5
global_route
detailed_route -verbose 1
puts "DRVS [detailed_route_num_drvs]"
"""
    return _openroad(tcl, tmp_path)


def test_openroad_routes_every_cell(tmp_path):
    """Pin access and detailed routing of one instance of each cell: 0 violations."""
    out = _route(tmp_path, VIEWS_DIR / lef.LEF_NAME)
    assert re.search(r"^DRVS 0$", out, re.M), out[-4000:]
    assert "Complete pin access" in out or "DRT-0166" in out, out[-4000:]
    assert not [ln for ln in out.splitlines() if "[ERROR" in ln], out[-4000:]


def test_openroad_route_planted_blocked_pin(tmp_path):
    """A LEF copy whose inverter has a met1 obstruction over its whole inside: its pins have no access."""
    text = (VIEWS_DIR / lef.LEF_NAME).read_text()
    m = lef.macro("es_inv_1")
    w = lef.geometry("es_inv_1").size.width() / 1000
    blocked = m.replace("  OBS\n", f"  OBS\n      LAYER met1 ;\n        RECT 0.000 0.400 {w:.3f} 2.930 ;\n")
    bad = tmp_path / "blocked.lef"
    bad.write_text(text.replace(m, blocked))
    out = _route(tmp_path, bad)
    routed = re.search(r"^DRVS 0$", out, re.M) and not [ln for ln in out.splitlines() if "[ERROR" in ln]
    assert not routed, out[-3000:]


def test_lef_planted_unlabelled_and_missing_pin():
    """The LEF writer refuses a pin shape without its label, and a schematic port without a pin shape."""
    from etchsizer.tech.layers import gds
    ly, c = library.build_cell("es_inv_1")
    labels = c.shapes(ly.find_layer(*gds("li1_label")))
    for s in [s for s in labels.each() if s.is_text() and s.text.string == "A"]:
        labels.erase(s)
    with pytest.raises(EtchError, match="carries labels none"):
        lef.geometry("es_inv_1", ly, c)
    ly, c = library.build_cell("es_inv_1")
    pins = c.shapes(ly.find_layer(*gds("li1_pin")))
    lab = c.shapes(ly.find_layer(*gds("li1_label")))
    a = next(s for s in lab.each() if s.text.string == "A")
    for s in [s for s in pins.each() if s.box.contains(a.text.trans.disp.to_p())]:
        pins.erase(s)
    lab.erase(a)
    with pytest.raises(EtchError, match=r"ports \['A'\] have no pin shape"):
        lef.macro("es_inv_1", lef.geometry("es_inv_1", ly, c))


# --- the geometry digest per cell (issue 34): views/digest/<cell>.txt -----------------------------------------

def test_geometry_digest_matches_every_committed_cell():
    """Every cell rebuilt from its sources has the committed digest: a change that moves a shape names the cell
    and layer here (regenerate with `python -m etchsizer views` when the move is meant)."""
    from etchsizer.views import digest
    assert digest.compare() == []


def test_geometry_digest_names_the_cell_and_layer_that_moved(tmp_path):
    """Planted: one met1 shape of es_inv_1 moved by one grid step, a layer added, a file removed and a file
    garbled; each is named, and the untouched layers are not."""
    from etchsizer.views import digest
    ly, c = library.build_cell("es_inv_1")
    before = {r.split()[0]: r for r in digest.digest_lines(ly, c)}
    from etchsizer.tech.layers import gds
    met1 = ly.find_layer(*gds("met1"))
    shape = next(iter(c.shapes(met1).each()))
    shape.transform(kdb.Trans(5, 0))
    after = {r.split()[0]: r for r in digest.digest_lines(ly, c)}
    moved = sorted(k for k in set(before) | set(after) if before.get(k) != after.get(k))
    assert moved == ["met1"], moved
    # the files: a copy of the committed digests with es_inv_1's met1 row from the moved shape
    d = tmp_path / digest.DIGEST_DIR
    shutil.copytree(digest.VIEWS_DIR / digest.DIGEST_DIR, d)
    f = d / "es_inv_1.txt"
    f.write_text(f.read_text().replace(before["met1"], after["met1"]))
    (d / "es_inv_2.txt").unlink()
    out = digest.compare(["es_inv_1", "es_inv_2", "es_nand2_1"], views_dir=tmp_path)
    assert len(out) == 2 and out[0].startswith("es_inv_1 met1: committed") and out[1].startswith("es_inv_2: no committed digest"), out
    f.write_text("# es_inv_1\nmet1 68/20 two\n")
    with pytest.raises(EtchError, match="not a digest row"):
        digest.compare(["es_inv_1"], views_dir=tmp_path)
    f.write_text("# es_inv_1\n")
    with pytest.raises(EtchError, match="no digest rows"):
        digest.compare(["es_inv_1"], views_dir=tmp_path)
