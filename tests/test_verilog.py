"""Verilog views (issue 5): views/etchsizer.v (models + specify from our Liberty) and views/etchsizer_stub.v.

- the committed files equal the regenerated ones;
- iverilog compiles the library with no message, and a testbench sees each output change at the input
  edge plus the Liberty delay (tt with -Ttyp, ss with -Tmax), not at 0; the checker is proven by
  planted faults: no -gspecify (zero delay), a changed delay in a copy, the other corner's expectation;
- cells not in the Liberty (drafts, new cells) are refused with a
  clear message; a Liberty arc naming a pin the model lacks is refused;
- Yosys reads the stub and resolves a netlist of our cells (fault: without the stub it fails), and
  reads etchsizer.v with no message; OpenROAD reads the stub with no error (fault: a broken copy
  errors) and links a netlist of our cells from the LEF and Liberty.
"""
from __future__ import annotations

import difflib
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from etchsizer.cells import library
from etchsizer.errors import EtchError
from etchsizer.views import VIEWS_DIR, lef
from etchsizer.views import verilog as vg

HERE = Path(__file__).parent
TB = HERE / "verilog" / "tb_specify.v"
FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
HS_TLEF = FLOW / "platforms/sky130hs/lef/sky130_fd_sc_hs.tlef"
TOL_NS = 0.0006          # the models carry delays at 1 ps precision (rounded): 0.5 ps + float slack


def _diff(a: str, b: str, name: str) -> str:
    return "".join(difflib.unified_diff(a.splitlines(True), b.splitlines(True), f"committed/{name}",
                                        f"regenerated/{name}", n=2))[:6000]


def _run(cmd, cwd) -> subprocess.CompletedProcess:
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)


# -- committed == regenerated ------------------------------------------------------------------------

def test_committed_verilog_equals_regenerated(tmp_path):
    out = vg.write_all(tmp_path)
    for p in out.values():
        committed = VIEWS_DIR / p.name
        assert committed.is_file(), f"{committed} missing: run `python -m etchsizer verilog`"
        a, b = committed.read_text(), p.read_text()
        assert a == b, f"views/{p.name} is stale: run `python -m etchsizer verilog`\n{_diff(a, b, p.name)}"


def test_verilog_cells_are_the_characterized_ones():
    tt = vg.liberty_cells(VIEWS_DIR / vg.LIB_TT)
    text = (VIEWS_DIR / vg.VERILOG_NAME).read_text()
    mods = re.findall(r"^module\s+(\w+)", text, re.M)
    assert mods == [n for n in library.names() if n in tt]
    stub = re.findall(r"^module\s+(\w+)", (VIEWS_DIR / vg.STUB_NAME).read_text(), re.M)
    assert stub == mods
    # every characterized cell with inputs and outputs has a specify block
    for n in mods:
        body = text[text.index(f"module {n} "):]
        body = body[:body.index("endmodule")]
        if vg.arcs(tt[n]):
            assert "specify" in body, n


# -- iverilog: the specify delays are applied ----------------------------------------------------------

def _expected(corner_lib: str) -> list[tuple[str, str, float]]:
    """(pin, value, time ns) of every output change the testbench makes, from the Liberty."""
    cells = vg.liberty_cells(VIEWS_DIR / corner_lib)

    def d(cell, inp, out, edge):
        a = next(a for a in vg.arcs(cells[cell]) if a["in"] == inp and a["out"] == out)
        v = a[f"cell_{edge}"]["value"]
        assert v > 0.01, f"{cell} {inp}->{out} {edge} delay {v} ns: not a real delay"
        return v
    return [("Y", "0", 10 + d("es_inv_1", "A", "Y", "fall")),
            ("Y", "1", 20 + d("es_inv_1", "A", "Y", "rise")),
            ("Z", "1", 30 + d("es_ctlif_1", "CK", "Z", "rise")),
            ("Z", "0", 40 + d("es_ctlif_1", "CK", "Z", "fall")),
            ("Z", "1", 45 + d("es_ctlif_1", "CK", "Z", "rise")),
            ("Z", "0", 50 + d("es_ctlif_1", "A", "Z", "fall")),
            ("Z", "1", 60 + d("es_ctlif_1", "A", "Z", "rise"))]


def _simulate(wd: Path, lib_v: Path, flags: list[str]) -> tuple[list[tuple[str, str, float]], str]:
    iv, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iv and vvp, "iverilog/vvp not on PATH"
    exe = wd / "tb.vvp"
    p = _run([iv, "-g2012", *flags, "-o", str(exe), str(TB), str(lib_v)], wd)
    assert p.returncode == 0, p.stdout + p.stderr
    r = _run([vvp, "-n", str(exe)], wd)
    assert r.returncode == 0, r.stdout + r.stderr
    ev = [(m[0], m[1], float(m[2])) for m in re.findall(r"^EV (\w) (\w) ([\d.]+)$", r.stdout, re.M)]
    return ev, p.stderr


def mismatches(events, expected) -> list[str]:
    """Differences between the simulated output changes and the expected ones (empty = agree)."""
    bad = []
    if len(events) != len(expected):
        bad.append(f"{len(events)} output changes, expected {len(expected)}: {events}")
    for e, x in zip(events, expected):
        if e[:2] != x[:2] or abs(e[2] - x[2]) > TOL_NS:
            bad.append(f"got {e[0]}={e[1]} at {e[2]:.4f} ns, expected {x[0]}={x[1]} at {x[2]:.4f} ns")
    return bad


@pytest.mark.parametrize("corner,flag,lib", [("tt", "-Ttyp", vg.LIB_TT), ("ss", "-Tmax", vg.LIB_SS)])
def test_iverilog_specify_delays(tmp_path, corner, flag, lib):
    ev, msgs = _simulate(tmp_path, VIEWS_DIR / vg.VERILOG_NAME, ["-gspecify", flag])
    assert msgs.strip() == "", msgs
    assert mismatches(ev, _expected(lib)) == []
    # not at 0: every change comes after its input edge
    assert all(t - round(t / 5) * 5 > 0.01 for _, _, t in ev), ev


def test_iverilog_planted_faults(tmp_path):
    exp = _expected(vg.LIB_TT)
    # no -gspecify: the paths are ignored, outputs change at the input edge: caught
    ev, _ = _simulate(tmp_path, VIEWS_DIR / vg.VERILOG_NAME, ["-Ttyp"])
    assert mismatches(ev, exp), ev
    assert any(abs(t - 10.0) < 1e-9 for _, _, t in ev)
    # the ss corner's delays against the tt expectation: caught
    ev, _ = _simulate(tmp_path, VIEWS_DIR / vg.VERILOG_NAME, ["-gspecify", "-Tmax"])
    assert mismatches(ev, exp)
    # a copy whose es_ctlif_1 A -> Z typical rise delay is halved: caught on that edge only
    text = (VIEWS_DIR / vg.VERILOG_NAME).read_text()
    m = re.search(r"(module es_ctlif_1 .*?\(A => Z\) = \()([\d.]+):([\d.]+):", text, re.S)
    half = f"{float(m.group(3)) / 2:.3f}"
    bad = tmp_path / "bad.v"
    bad.write_text(text[:m.start()] + m.group(1) + f"{m.group(2)}:{half}:" + text[m.end():])
    ev, _ = _simulate(tmp_path, bad, ["-gspecify", "-Ttyp"])
    mm = mismatches(ev, exp)
    assert len(mm) == 1 and "60." in mm[0], mm


def test_iverilog_compiles_library_quietly(tmp_path):
    p = _run(["iverilog", "-g2012", "-gspecify", "-Ttyp", "-o", str(tmp_path / "lib.vvp"),
              str(VIEWS_DIR / vg.VERILOG_NAME)], tmp_path)
    assert p.returncode == 0 and p.stdout + p.stderr == "", p.stdout + p.stderr


# -- cells not in the Liberty ---------------------------------------------------------------------------

def _views_copy(tmp_path: Path, edit=None) -> Path:
    d = tmp_path / "views"
    d.mkdir()
    for f in (vg.LIB_TT, vg.LIB_SS):
        t = (VIEWS_DIR / f).read_text()
        (d / f).write_text(edit(t) if edit else t)
    return d


def test_uncharacterized_cell_is_an_error_not_left_out(tmp_path):
    # es_inv_2 renamed away in a Liberty copy: it is no longer characterized, and the writer refuses
    d = _views_copy(tmp_path, lambda t: t.replace('cell ("es_inv_2")', 'cell ("es_inv_2_gone")'))
    with pytest.raises(EtchError, match=r"es_inv_2 \(not characterized yet\) not in .*make char"):
        vg.library_verilog(views=d)
    with pytest.raises(EtchError, match=r"es_inv_2 "):
        vg.library_stub(views=d)
    with pytest.raises(EtchError, match=r"es_inv_2 "):
        vg.write_all(tmp_path / "out", views=d)
    assert not (tmp_path / "out" / vg.VERILOG_NAME).exists()   # nothing half-written
    # the committed Liberty holds every library cell: the committed views hold every cell's module
    text = (VIEWS_DIR / vg.VERILOG_NAME).read_text()
    assert sorted(re.findall(r"^module (\S+) ", text, re.M)) == sorted(library.names())


def test_uncharacterized_cell_by_name_is_a_clear_error(tmp_path):
    # every library cell is characterized: es_inv_2 is renamed away in a Liberty copy
    d = _views_copy(tmp_path, lambda t: t.replace('cell ("es_inv_2")', 'cell ("es_inv_2_gone")'))
    drafts = [n for n in library.names(drafts=True) if n not in vg.liberty_cells(d / vg.LIB_TT)]
    assert drafts == ["es_inv_2"]
    with pytest.raises(EtchError, match=rf"{drafts[0]}\b.*not in .*make char"):
        vg.library_verilog([drafts[0]], views=d)
    p = _run([str(Path(os.sys.executable)), "-m", "etchsizer", "verilog", drafts[0], "--out", str(tmp_path),
              "--views", str(d)], HERE.parent)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "etchsizer: error:" in p.stderr and drafts[0] in p.stderr and "Traceback" not in p.stderr
    assert not (tmp_path / vg.VERILOG_NAME).exists()


def test_arc_pin_not_in_model_refused(tmp_path):
    def edit(t):
        i = t.index('cell ("es_inv_1")')
        j = t.index('cell (', i + 5)
        return t[:i] + t[i:j].replace('related_pin : "A"', 'related_pin : "B"') + t[j:]
    d = _views_copy(tmp_path, edit)
    with pytest.raises(EtchError, match=r"es_inv_1: Liberty arc B -> Y names a pin the model"):
        vg.library_verilog(["es_inv_1"], views=d)


# -- Yosys and OpenROAD -----------------------------------------------------------------------------------

NETLIST = """module top (input a, input b, output y, output z);
  wire n1;
  es_inv_1 u1 (.A(a), .Y(n1));
  es_ctlif_1 u2 (.A(n1), .CK(b), .Z(y));
  es_buf_2 u3 (.A(n1), .Y(z));
endmodule
"""


def _yosys(script: str, wd: Path) -> subprocess.CompletedProcess:
    exe = shutil.which("yosys")
    assert exe, "yosys not on PATH"
    return _run([exe, "-p", script], wd)


def _bad(out: str) -> list[str]:
    return [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I)
            and not re.search(r"Found and reported 0 problems|0 warnings", ln)]


def test_yosys_reads_stub(tmp_path):
    (tmp_path / "top.v").write_text(NETLIST)
    p = _yosys(f"read_verilog -lib {VIEWS_DIR / vg.STUB_NAME}; read_verilog top.v; hierarchy -check -top top; stat",
               tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and _bad(out) == [], out
    for c in ("es_inv_1", "es_ctlif_1", "es_buf_2"):
        assert re.search(rf"^\s+1\s+.*{c}\s*$|^\s+{c}\s+1\s*$", out, re.M), out
    # fault: without the stub the netlist's cells are unknown and hierarchy -check fails
    p = _yosys("read_verilog top.v; hierarchy -check -top top", tmp_path)
    assert p.returncode != 0 and "is not part of the design" in p.stdout + p.stderr, p.stdout + p.stderr


def test_yosys_reads_models(tmp_path):
    p = _yosys(f"read_verilog {VIEWS_DIR / vg.VERILOG_NAME}; hierarchy -check", tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and _bad(out) == [], out
    mods = re.findall(r"^module\s+(\w+)", (VIEWS_DIR / vg.VERILOG_NAME).read_text(), re.M)
    for m in mods:
        assert f"Generating RTLIL representation for module `\\{m}'" in out, m


def _openroad(tcl: str, wd: Path) -> str:
    exe = shutil.which("openroad")
    assert exe, "openroad not on PATH"
    (wd / "run.tcl").write_text(tcl)
    p = _run([exe, "-no_init", "-exit", "run.tcl"], wd)
    return p.stdout + p.stderr


def _or_bad(out: str) -> list[str]:
    return [ln for ln in out.splitlines() if "[WARNING" in ln or "[ERROR" in ln or ln.startswith("Error")]


OR_READ = (f"read_lef {HS_TLEF}\nread_lef {VIEWS_DIR / lef.TLEF_NAME}\nread_lef {VIEWS_DIR / lef.LEF_NAME}\n"
           f"read_liberty {VIEWS_DIR / vg.LIB_TT}\n")


def test_openroad_reads_stub(tmp_path):
    assert HS_TLEF.is_file(), f"{HS_TLEF} missing: set FLOW_HOME"
    out = _openroad(OR_READ + f"read_verilog {VIEWS_DIR / vg.STUB_NAME}\nputs READ_DONE\n", tmp_path)
    assert _or_bad(out) == [] and "READ_DONE" in out, out
    # fault: a stub copy with a missing ';' is reported as an error
    bad = tmp_path / "bad_stub.v"
    bad.write_text((VIEWS_DIR / vg.STUB_NAME).read_text().replace("input A;", "input A", 1))
    out = _openroad(OR_READ + f"read_verilog {bad}\nputs READ_DONE\n", tmp_path)
    assert any("STA-0171" in ln for ln in _or_bad(out)), out


def test_openroad_links_netlist_of_our_cells(tmp_path):
    (tmp_path / "top.v").write_text(NETLIST)
    tcl = OR_READ + ("read_verilog top.v\nlink_design top\n"
                     "foreach i [[ord::get_db_block] getInsts] { puts \"INST [$i getName] [[$i getMaster] getName]\" }\n"
                     "report_checks -unconstrained -from a -to y -format full\n")
    out = _openroad(tcl, tmp_path)
    assert _or_bad(out) == [], out
    assert dict(re.findall(r"^INST (\S+) (\S+)$", out, re.M)) == {"u1": "es_inv_1", "u2": "es_ctlif_1",
                                                                  "u3": "es_buf_2"}, out
    assert re.search(r"data arrival time", out), out


# -- the precharge protocol check, written once (cells/es_protocol.vh) -----------------------------------

def test_protocol_check_is_written_once(tmp_path):
    """No model pastes the check: the include holds it once; each dynamic model written out (as the views
    hold it) has it once, for its own name; iverilog reads the models through the include, and with
    SYNTHESIS defined the check is gone."""
    from etchsizer.cells import models
    assert models.INCLUDE.read_text().count("$display(`\"PROTOCOL VIOLATION") == 1
    sources = {p: p.read_text() for p in library.CELLS_DIR.rglob("*.v")}
    assert [p for p, t in sources.items() if "$display" in t] == []
    dyn = library.names(dynamic=True)
    assert dyn
    for c in dyn:
        text = models.expand(library.info(c).verilog.read_text())
        assert "`include" not in text and "`ES_" not in text
        assert text.count(f"PROTOCOL VIOLATION {c} at") == 1
    iv = shutil.which("iverilog")
    files = [str(library.info(c).verilog) for c in dyn]
    ok = subprocess.run([iv, "-g2012", *models.include_args(), "-o", str(tmp_path / "a.vvp"), *files],
                        capture_output=True, text=True)
    assert ok.returncode == 0 and not ok.stderr.strip(), ok.stderr
    pre = subprocess.run([iv, "-g2012", "-E", "-DSYNTHESIS", *models.include_args(), "-o", str(tmp_path / "s.v"),
                          *files], capture_output=True, text=True)
    assert pre.returncode == 0 and "$display" not in (tmp_path / "s.v").read_text()
    # planted: a model without the include path does not compile; a call with a missing argument is refused
    bad = subprocess.run([iv, "-g2012", "-o", str(tmp_path / "b.vvp"), files[0]], capture_output=True, text=True)
    assert bad.returncode != 0
    with pytest.raises(EtchError, match="takes 4 arguments"):
        models.expand("    `ES_PROTOCOL_CHECK(es_x_1, {A, B})\n")
