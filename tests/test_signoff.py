"""Sign-off wrappers on tiny hand-drawn layouts and hand-written netlists (Magic, KLayout, netgen).

The tools and the kit are required on this machine: nothing here is skipped when they are missing.
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb
import pytest

from etchsizer.cells import library, schematic
from etchsizer.cells.ports import header_ports, reference_ports, subckt_ports
from etchsizer.errors import EtchError
from etchsizer.signoff import klayout_drc, magic, netgen
from etchsizer.tools import kit_file


@lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """{'met1.drawing': (68, 20), ...} read from the kit's KLayout layer properties."""
    text = kit_file("libs.tech/klayout/tech/sky130A.lyp").read_text()
    return {m[1]: (int(m[2]), int(m[3]))
            for m in re.finditer(r"<name>\s*([\w.]+)\s+-\s+(\d+)/(\d+)\s*</name>", text)}


def test_lyp_layer_numbers():
    L = layers()
    assert L["met1.drawing"] == (68, 20) and L["li1.drawing"] == (67, 20) and L["li1.pin"] == (67, 16)
    assert L["mcon.drawing"] == (67, 44) and L["licon1.drawing"] == (66, 44)
    assert L["diff.drawing"] == (65, 20) and L["poly.drawing"] == (66, 20) and L["npc.drawing"] == (95, 20)
    assert L["nsdm.drawing"] == (93, 44) and L["psdm.drawing"] == (94, 20) and L["nwell.drawing"] == (64, 20)


class Drawing:
    def __init__(self, top: str):
        self.ly = kdb.Layout()
        self.ly.dbu = 0.001
        self.cell = self.ly.create_cell(top)

    def _layer(self, name: str | tuple[int, int]) -> int:
        ld = layers()[name] if isinstance(name, str) else name
        return self.ly.layer(*ld)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self._layer(name)).insert(kdb.DBox(x1, y1, x2, y2))

    def text(self, name, s, x, y):
        self.cell.shapes(self._layer(name)).insert(kdb.DText(s, x, y))

    def write(self, path: Path) -> Path:
        self.ly.write(str(path))
        return path


def two_met1(path: Path, gap: float) -> Path:
    d = Drawing("TWO_M1")
    d.box("met1.drawing", 0, 0, 0.5, 1.0)
    d.box("met1.drawing", 0.5 + gap, 0, 1.0 + gap, 1.0)
    return d.write(path)


@pytest.fixture(scope="module")
def met1_pair(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("met1")
    return two_met1(tmp / "ok.gds", 0.14), two_met1(tmp / "bad.gds", 0.10), tmp


def test_magic_drc_met1_spacing(met1_pair):
    ok, bad, tmp = met1_pair
    r = magic.drc(ok, "TWO_M1", tmp / "magic_ok")
    assert r["count"] == 0, r
    assert "clean" in r["verdict"]
    r = magic.drc(bad, "TWO_M1", tmp / "magic_bad")
    assert r["count"] > 0, r
    assert any("met1.2" in m for m in r["by_rule"]), r["by_rule"]
    assert r["count"] == sum(r["by_rule"].values())
    assert (tmp / "magic_bad" / "magic_drc.log").exists()


def test_klayout_drc_met1_spacing(met1_pair):
    ok, bad, tmp = met1_pair
    r = klayout_drc.drc(ok, "TWO_M1", tmp / "kl_ok", threads=2)
    assert r["count"] == 0, r
    r = klayout_drc.drc(bad, "TWO_M1", tmp / "kl_bad", threads=2)
    assert r["count"] > 0, r
    assert "m1.2" in r["by_rule"], r["by_rule"]


def test_magic_drc_wrong_top_cell(met1_pair):
    ok, _, tmp = met1_pair
    with pytest.raises(EtchError, match="NOT_THERE"):
        magic.drc(ok, "NOT_THERE", tmp / "magic_wrong")


def test_klayout_drc_wrong_top_cell(met1_pair):
    ok, _, tmp = met1_pair
    with pytest.raises(EtchError, match="NOT_THERE"):
        klayout_drc.drc(ok, "NOT_THERE", tmp / "kl_wrong")


def test_magic_drc_result_empty_truncated_or_garbled_fails(met1_pair):
    """A clean run's result parses; the same file emptied, truncated or with a garbled line is an error
    naming the problem, never a clean 0."""
    ok, bad, tmp = met1_pair
    wd = tmp / "magic_garble"
    r = magic.drc(bad, "TWO_M1", wd)
    res, log = wd / "drc.result", wd / "magic_drc.log"
    good = res.read_text()
    assert magic.read_drc_result(res, log) == r["by_rule"] and r["count"] > 0
    lines = good.splitlines()
    planted = {
        "empty": ("", "is empty"),
        "no head": ("\n".join(lines[1:]) + "\n", "no head line"),
        "truncated": ("\n".join(lines[:-1]) + "\n", "truncated"),
        "head only": (lines[0] + "\n", "truncated"),
        "garbled line": ("\n".join(lines[:1] + ["3 met1.2 spacing without a tab"] + lines[2:]) + "\n", "line 2"),
        "no count": ("\n".join(lines[:1] + ["\tmet1.2"] + lines[2:]) + "\n", "line 2"),
        "rule lost": ("\n".join(lines[:1] + lines[2:]) + "\n", "end line says"),
    }
    for name, (text, msg) in planted.items():
        res.write_text(text)
        with pytest.raises(EtchError, match=msg) as e:
            magic.read_drc_result(res, log)
        assert "\n" not in str(e.value), name


def test_relaxed_check_of_nothing_fails(met1_pair, tmp_path):
    """Our relaxed-rule check on a missing GDS or an empty top cell is an error, not a clean 0."""
    from etchsizer.signoff import rulecheck
    ok, _, _ = met1_pair
    assert rulecheck.check_gds(ok, "TWO_M1")["count"] >= 0          # a layout with shapes is checked
    with pytest.raises(EtchError, match="does not exist"):
        rulecheck.check_gds(tmp_path / "none.gds", "TWO_M1")
    with pytest.raises(EtchError, match="holds no shapes"):
        rulecheck.check_gds(Drawing("TWO_M1").write(tmp_path / "empty.gds"), "TWO_M1")


def test_klayout_drc_report_missing_or_garbled_fails(met1_pair):
    _, bad, tmp = met1_pair
    wd = tmp / "kl_garble"
    r = klayout_drc.drc(bad, "TWO_M1", wd, threads=2)
    rep, log = Path(r["report"]), wd / "klayout_drc.log"
    assert klayout_drc.read_report(rep, "TWO_M1", log) == r["by_rule"]
    text = rep.read_text()
    for name, planted, msg in (("truncated", text[:len(text) // 2], "cannot be read"),
                               ("garbled", "not a report\n", "cannot be read"),
                               ("empty", "", "cannot be read"),
                               ("other top cell", text.replace("<top-cell>TWO_M1<", "<top-cell>OTHER<"), "OTHER")):
        f = wd / f"{name.replace(' ', '_')}.lyrdb"
        f.write_text(planted)
        with pytest.raises(EtchError, match=msg):
            klayout_drc.read_report(f, "TWO_M1", log)
    with pytest.raises(EtchError, match="is missing"):
        klayout_drc.read_report(wd / "none.lyrdb", "TWO_M1", log)


# ---------------------------------------------------------------- netgen

INV = """\
.subckt inv A Y VPWR VGND VNB VPB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""
# Series stack: A drives the top nfet (at Y), B the bottom one (at VGND).
NAND2 = """\
.subckt nand2 A B Y VPWR VGND VNB VPB
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""


def _write(tmp: Path, name: str, text: str) -> Path:
    p = tmp / name
    p.write_text(text)
    return p


def test_netgen_identical_match(tmp_path):
    lay = _write(tmp_path, "lay.spice", INV)
    sch = _write(tmp_path, "sch.spice", INV)
    r = netgen.lvs(lay, "inv", sch, "inv", tmp_path / "lvs")
    assert r["match"], r
    assert r["verdict"] == "Circuits match uniquely."
    assert r["report"].exists()


def test_netgen_same_file_twice(tmp_path):
    net = _write(tmp_path, "inv.spice", INV)
    assert netgen.lvs(net, "inv", net, "inv", tmp_path / "lvs")["match"]


def test_netgen_gate_drain_swap(tmp_path):
    lay = _write(tmp_path, "lay.spice", INV.replace("X0 Y A VGND", "X0 A Y VGND"))
    sch = _write(tmp_path, "sch.spice", INV)
    r = netgen.lvs(lay, "inv", sch, "inv", tmp_path / "lvs")
    assert not r["match"], r
    assert r["verdict"] != "Circuits match uniquely."


def test_netgen_property_error(tmp_path):
    # netgen's last line still reads "Circuits match uniquely." here; the wrapper must not accept it.
    lay = _write(tmp_path, "lay.spice", INV.replace("w=0.65", "w=0.42"))
    sch = _write(tmp_path, "sch.spice", INV)
    r = netgen.lvs(lay, "inv", sch, "inv", tmp_path / "lvs")
    assert not r["match"], r


def test_netgen_asymmetric_pin_swap(tmp_path):
    # Layout with A and B exchanged on the stack: same graph, so only pin matching can tell.
    swapped = NAND2.replace("X0 Y A n1", "X0 Y B n1").replace("X1 n1 B VGND", "X1 n1 A VGND")
    lay = _write(tmp_path, "lay.spice", swapped)
    sch = _write(tmp_path, "sch.spice", NAND2)
    r = netgen.lvs(lay, "nand2", sch, "nand2", tmp_path / "lvs")
    assert not r["match"], r
    assert "pin" in r["verdict"].lower()


def test_netgen_port_order_swap(tmp_path):
    # Same circuit, ports listed B A instead of A B: netgen matches by name, the wrapper checks order.
    lay = _write(tmp_path, "lay.spice", NAND2.replace(".subckt nand2 A B", ".subckt nand2 B A"))
    sch = _write(tmp_path, "sch.spice", NAND2)
    r = netgen.lvs(lay, "nand2", sch, "nand2", tmp_path / "lvs")
    assert not r["match"], r
    assert any("port order" in p for p in r["problems"])


def test_netgen_missing_cell(tmp_path):
    lay = _write(tmp_path, "lay.spice", INV)
    with pytest.raises(EtchError, match="nosuch"):
        netgen.lvs(lay, "nosuch", lay, "inv", tmp_path / "lvs")


def test_netgen_truncated_report_or_missing_json_fails(tmp_path, monkeypatch):
    """The verdict comes from netgen's report only: a report cut before its "Final result" fails even though
    netgen's own output (the log) says the circuits match; a missing or garbled JSON fails too."""
    lay = _write(tmp_path, "lay.spice", INV)
    sch = _write(tmp_path, "sch.spice", INV)
    real = netgen.run_stage

    def cut(tag):
        def run(cmd, wd, stage, **kw):
            out = real(cmd, wd, stage, **kw)
            rep = Path(cmd[-2])
            if tag == "report":
                text = rep.read_text()
                rep.write_text(text[:text.index("Final result")])
            elif tag == "json":
                rep.with_suffix(".json").unlink()
            elif tag == "garbled json":
                rep.with_suffix(".json").write_text(rep.with_suffix(".json").read_text()[:40])
            return out
        return run

    assert netgen.lvs(lay, "inv", sch, "inv", tmp_path / "ok")["match"]
    for tag, msg in (("report", "no 'Final result'"), ("json", "no JSON"), ("garbled json", "not valid JSON")):
        monkeypatch.setattr(netgen, "run_stage", cut(tag))
        r = netgen.lvs(lay, "inv", sch, "inv", tmp_path / tag.replace(" ", "_"))
        assert not r["match"] and any(msg in p for p in r["problems"]), (tag, r)
        if tag == "report":
            assert "Circuits match uniquely." in (tmp_path / "report" / "netgen_lvs.log").read_text()
    # the block flow's reader (report_problems): the same report, truncated, and with no JSON
    ok = tmp_path / "ok" / "inv.lvs.txt"
    assert netgen.report_problems(ok, ok.with_suffix(".json"), tmp_path / "log") == (netgen.UNIQUE, [])
    trunc = tmp_path / "trunc.lvs.txt"
    trunc.write_text(ok.read_text()[:ok.read_text().index("Final result")])
    v, probs = netgen.report_problems(trunc, tmp_path / "none.json", tmp_path / "log")
    assert v == "" and any("no 'Final result'" in p for p in probs) and any("no JSON" in p for p in probs)
    assert netgen.report_problems(tmp_path / "none.txt", ok.with_suffix(".json"), tmp_path / "log")[1]


# ---------------------------------------------------------------- a stage without a verdict

def test_stage_without_a_verdict_fails(tmp_path, monkeypatch):
    """check._finish: a stage without a ``passed`` key gave no verdict: the cell fails and the table says so."""
    from etchsizer.signoff import check
    monkeypatch.setattr(check, "BUILD", tmp_path)
    rep = {"cell": "planted", "stages": {"build": {"passed": True}, "magic_drc": {"count": 0, "passed": True},
                                         "lvs": {"match": True, "verdict": "Circuits match uniquely."}}}
    out = check._finish(rep, 0.0)
    assert out["passed"] is False
    assert out["stages"]["lvs"]["passed"] is False and "stage lvs gave no verdict" in out["stages"]["lvs"]["verdict"]
    assert (tmp_path / "reports" / "planted.json").is_file()
    assert check._col({"stages": {"sim_tt": {"vectors": 4}}}, "sim_tt") == "NO VERDICT"
    assert check._col({"stages": {"sim_tt": {"passed": 1}}}, "sim_tt") == "FAIL"     # not a boolean True
    assert check._col({"stages": {}}, "sim_tt") == "-"                                 # a stage not run (static cell)
    # every stage with its verdict passes; a report without stages does not
    rep = {"cell": "planted", "stages": {"build": {"passed": True}, "lvs": {"passed": True}}}
    assert check._finish(rep, 0.0)["passed"] is True
    assert check._finish({"cell": "planted", "stages": {}}, 0.0)["passed"] is False


# ---------------------------------------------------------------- extraction

W, L = 0.65, 0.15
NFET_SCH = f"""\
.subckt nfet1 G D S VNB
X0 D G S VNB sky130_fd_pr__nfet_01v8 w={W} l={L}
.ends
"""


def draw_nfet(path: Path) -> Path:
    """One nfet W=0.65 L=0.15: diff in nsdm, poly gate with a licon/npc/li1 pad, li1 on source and drain.

    Ports are text on the pin layers Magic reads as ports: li1.pin 67/16 and the pwell pin 122/16 (VNB).
    """
    d = Drawing("nfet1")
    d.box("diff.drawing", 0, 0, 1.08, W)
    d.box("nsdm.drawing", -0.125, -0.125, 1.205, W + 0.125)
    x0 = 0.465
    d.box("poly.drawing", x0, -0.13, x0 + L, 1.0)          # gate, 0.13 end cap
    d.box("poly.drawing", 0.405, 0.95, 0.675, 1.27)        # contact pad
    d.box("licon1.drawing", 0.455, 1.0, 0.625, 1.17)
    d.box("npc.drawing", 0.355, 0.9, 0.725, 1.37)
    d.box("li1.drawing", 0.455, 0.92, 0.625, 1.25)
    for x in (0.12, 0.79):                                  # source, drain contacts
        d.box("licon1.drawing", x, 0.24, x + 0.17, 0.41)
        d.box("li1.drawing", x, 0.16, x + 0.17, 0.49)
    for name, x, y in (("S", 0.205, 0.325), ("D", 0.875, 0.325), ("G", 0.54, 1.085)):
        d.text("li1.pin", name, x, y)
        d.box("li1.pin", x - 0.05, y - 0.05, x + 0.05, y + 0.05)
    d.text((122, 16), "VNB", 0.54, 0.325)
    d.box((122, 16), 0.49, 0.275, 0.59, 0.375)
    return d.write(path)


def _params(line: str) -> dict[str, float]:
    return {k: float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def test_extract_nfet(tmp_path):
    gds = draw_nfet(tmp_path / "nfet1.gds")
    sch = _write(tmp_path, "nfet1.sch.spice", NFET_SCH)
    r = magic.extract(gds, "nfet1", ["G", "D", "S", "VNB"], tmp_path / "ext")
    assert r["devices"] == 1
    text = r["lvs"].read_text()
    devs = [ln for ln in text.splitlines() if "sky130_fd_pr__nfet_01v8" in ln and ln[:1] in "XxMm"]
    assert len(devs) == 1, text
    p = _params(devs[0])
    assert p["w"] == pytest.approx(W, abs=0.01) and p["l"] == pytest.approx(L, abs=0.01), devs[0]
    assert "pfet" not in text
    # ports in the given order (readspice of the generated stub), not Magic's geometric order
    assert subckt_ports(r["lvs"], "nfet1") == ["G", "D", "S", "VNB"]
    for k in ("pex", "rc"):
        assert r[k].exists() and re.search(r"^\.subckt nfet1 G D S VNB$", r[k].read_text(), re.M)
    assert r["pex_C"] > 0 and r["rc_R"] > 0 and r["rc_C"] > 0
    lvs = netgen.lvs(r["lvs"], "nfet1", sch, "nfet1", tmp_path / "lvs")
    assert lvs["match"], lvs


def test_extract_wrong_top_cell(tmp_path):
    gds = draw_nfet(tmp_path / "nfet1.gds")
    with pytest.raises(EtchError, match="not in"):
        magic.extract(gds, "nfet2", None, tmp_path / "ext")


def test_extraction_is_reproducible_across_runs_and_folders(tmp_path, monkeypatch):
    """Magic runs without address randomisation (signoff._run.no_aslr), in a sandbox folder of fixed path
    length with a canonical environment: the same cell extracted twice, in folders of different path
    lengths, from another working folder and with a long variable added to our environment, gives the
    same RC netlist byte for byte (with randomisation, or with the environment passed through, the
    coupling-capacitance order in the .ext and extresist's last digits changed from run to run)."""
    import filecmp
    from etchsizer.cells import library
    name = "es_ctlif_1"
    ly, c = library.build_cell(name)
    gds = library.write_gds(ly, c, tmp_path / f"{name}.gds")
    ref = reference_ports(name)
    a = magic.extract(gds, name, ref, tmp_path / "a")
    monkeypatch.setenv("ETCHSIZER_TEST_PADDING", "x" * 777)
    monkeypatch.chdir(tmp_path)
    b = magic.extract(gds, name, ref, tmp_path / "a_much_longer_folder" / "b")
    assert a["rc_R"] > 0 and a["rc_C"] > 0
    assert filecmp.cmp(a["rc"], b["rc"], shallow=False)
    assert filecmp.cmp(tmp_path / "a" / f"{name}.res.ext", tmp_path / "a_much_longer_folder" / "b" / f"{name}.res.ext",
                       shallow=False)


def test_no_aslr_is_applied_to_the_child():
    """The child really runs with ADDR_NO_RANDOMIZE in its personality (read back from /proc), and a plain
    run does not: the check can fail."""
    import subprocess
    from etchsizer.signoff._run import ADDR_NO_RANDOMIZE, no_aslr
    read = ["python3", "-c", "import ctypes; print(ctypes.CDLL(None).personality(0xFFFFFFFF))"]
    on = int(subprocess.run(read, capture_output=True, text=True, preexec_fn=no_aslr).stdout)
    off = int(subprocess.run(read, capture_output=True, text=True).stdout)
    assert on & ADDR_NO_RANDOMIZE and not off & ADDR_NO_RANDOMIZE


def test_reproducible_stage_gets_the_canonical_environment(tmp_path, monkeypatch):
    """A reproducible stage's child sees canonical_env() only (not our variables); a plain stage sees ours."""
    from etchsizer.signoff._run import canonical_env, run_stage
    monkeypatch.setenv("ETCHSIZER_TEST_MARK", "planted")
    cmd = ["/usr/bin/env"]
    on, _ = run_stage(cmd, tmp_path, "env_on", reproducible=True)
    off, _ = run_stage(cmd, tmp_path, "env_off")
    got = dict(l.split("=", 1) for l in on.splitlines() if "=" in l)
    assert got == canonical_env(cmd[0])
    assert "ETCHSIZER_TEST_MARK=planted" in off and "ETCHSIZER_TEST_MARK" not in on


# ---------------------------------------------------------------- port order and size tolerance

@pytest.mark.parametrize("cell", library.names(drafts=True))
def test_schematic_subckt_line_is_the_reference_order(cell):
    """Every library schematic lists its ports in the reference order: the Verilog model's header, then
    VPWR VGND VPB VNB (logic, tie, tap and fill cells alike)."""
    ci = library.info(cell)
    ref = reference_ports(cell)
    assert ref[-4:] == ["VPWR", "VGND", "VPB", "VNB"]
    assert ref[:-4] == header_ports(ci.verilog, cell)
    assert subckt_ports(ci.schematic, cell) == ref


def test_reference_order_reads_the_header_in_order(tmp_path):
    v = _write(tmp_path, "m.v", "module m (output Q, input A,\n  input wire B, output reg R);\nendmodule\n")
    assert header_ports(v, "m") == ["Q", "A", "B", "R"]
    v = _write(tmp_path, "m2.v", "module m2 (A, B);\ninput A; output B;\nendmodule\n")
    with pytest.raises(EtchError, match="no direction"):
        header_ports(v, "m2")
    v = _write(tmp_path, "m3.v", "module m3 (input [1:0] A, output Y);\nendmodule\n")
    with pytest.raises(EtchError, match="bus port"):
        header_ports(v, "m3")


def test_reference_order_refuses_power_ports_in_the_model(tmp_path, monkeypatch):
    """A model whose header lists a power port would put it twice in the reference order: refused."""
    ci = library.info("es_inv_1")
    bad = _write(tmp_path, "es_inv_1.v", "module es_inv_1 (input A, output Y, inout VPWR);\nendmodule\n")
    monkeypatch.setattr(type(ci), "verilog", property(lambda self: bad))
    with pytest.raises(EtchError, match="power port"):
        reference_ports("es_inv_1")


def test_extract_refuses_a_schematic_path(tmp_path):
    gds = draw_nfet(tmp_path / "nfet1.gds")
    sch = _write(tmp_path, "nfet1.sch.spice", NFET_SCH)
    with pytest.raises(EtchError, match="list of port names"):
        magic.extract(gds, "nfet1", sch, tmp_path / "ext")
    with pytest.raises(EtchError, match="repeated"):
        magic.extract(gds, "nfet1", ["G", "D", "G", "VNB"], tmp_path / "ext")


@pytest.fixture(scope="module")
def nand2_layout(tmp_path_factory):
    wd = tmp_path_factory.mktemp("nand2")
    name = "es_nand2_1"
    g = library.write_gds(*library.build_cell(name), wd / f"{name}.gds")
    return wd, name, g


def test_stub_orders_the_extraction(nand2_layout):
    """Magic takes the subcircuit's port order from the generated stub (the reference order, or any other
    order given), in the LVS and the parasitic netlist alike."""
    wd, name, g = nand2_layout
    ref = reference_ports(name)
    r = magic.extract(g, name, ref, wd / "ref", rc=False)
    assert subckt_ports(r["lvs"], name) == ref and subckt_ports(r["pex"], name) == ref
    other = ["Y", "VNB", "B", "VPWR", "A", "VGND", "VPB"]
    r = magic.extract(g, name, other, wd / "other", rc=False)
    assert subckt_ports(r["lvs"], name) == other
    assert (wd / "other" / "ports.spice").read_text() == f".subckt {name} {' '.join(other)}\n.ends\n"


def test_port_swap_in_the_schematic_fails_lvs(nand2_layout):
    """A and B swapped in the schematic's .subckt line (body unchanged): LVS against the reference order
    fails with the port-order problem; an extraction ordered by that same schematic (the old flow) and
    netgen alone would match; the undamaged schematic passes."""
    wd, name, g = nand2_layout
    ref = reference_ports(name)
    sch = schematic.render(name, wd / "sch.spice")
    text = sch.read_text()
    head = f".subckt {name} A B Y "
    assert head in text
    bad = _write(wd, "swapped.spice", text.replace(head, f".subckt {name} B A Y "))
    ext = magic.extract(g, name, ref, wd / "x", rc=False)
    ok = netgen.lvs(Path(ext["lvs"]), name, sch, name, wd / "ok", reference=ref)
    assert ok["match"], ok
    r = netgen.lvs(Path(ext["lvs"]), name, bad, name, wd / "swap", reference=ref)
    assert not r["match"]
    assert r["problems"][0].startswith("schematic port order differs from the reference: "
                                       f".subckt {name} B A Y"), r["problems"]
    assert r["verdict"] == netgen.UNIQUE        # netgen pairs top-level pins by name: only the order check sees it
    blind = magic.extract(g, name, subckt_ports(bad, name), wd / "blind", rc=False)
    assert netgen.lvs(Path(blind["lvs"]), name, bad, name, wd / "blind_lvs")["match"]


def test_setup_tolerance_read_from_the_kit():
    tol = netgen.setup_tolerances()
    for dev in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"):
        assert tol[dev] == {"w": 0.01, "l": 0.01}, tol.get(dev)
    assert netgen.mos_tolerance("sky130_fd_pr__nfet_01v8") == {"w": 0.01, "l": 0.01}


def test_setup_tolerance_absent_or_unparsed_fails(tmp_path):
    from etchsizer.tools import netgen_setup
    text = netgen_setup().read_text()
    line = '\tproperty "-circuit1 $dev" tolerance {w 0.01} {l 0.01}\n'
    assert line in text
    gone = _write(tmp_path, "gone.tcl", text.replace(line, "").replace(line.replace("circuit1", "circuit2"), ""))
    with pytest.raises(EtchError, match="no w and l tolerance for sky130_fd_pr__nfet_01v8"):
        netgen.mos_tolerance("sky130_fd_pr__nfet_01v8", gone)
    odd = _write(tmp_path, "odd.tcl", text.replace(line, line.replace("{l 0.01}", "{l 0.01} lenient")))
    with pytest.raises(EtchError, match="not understood"):
        netgen.setup_tolerances(odd)
    with pytest.raises(EtchError, match="does not exist"):
        netgen.setup_tolerances(tmp_path / "none.tcl")


@pytest.mark.parametrize("prop", ["w", "l"])
def test_netgen_tolerance_from_both_sides(tmp_path, prop):
    """netgen flags a w or l when |a - b| > tol x (a + b) / 2 (docs/decisions.md): 1 +/- 1.2 tol is
    flagged, 1 +/- 0.5 tol passes, on the nfet of the hand-written inverter."""
    tol = netgen.mos_tolerance("sky130_fd_pr__nfet_01v8")[prop]
    base = {"w": 0.65, "l": 0.15}[prop]
    sch = _write(tmp_path, "sch.spice", INV)
    for k, f in (("past_hi", 1 + 1.2 * tol), ("past_lo", 1 - 1.2 * tol),
                 ("inside_hi", 1 + 0.5 * tol), ("inside_lo", 1 - 0.5 * tol)):
        lay = _write(tmp_path, f"{k}.spice", INV.replace("VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                                                         "VNB sky130_fd_pr__nfet_01v8 " + (
                                                             f"w={base * f:.6g} l=0.15" if prop == "w"
                                                             else f"w=0.65 l={base * f:.6g}")))
        assert lay.read_text() != sch.read_text()
        r = netgen.lvs(lay, "inv", sch, "inv", tmp_path / k)
        assert r["match"] is k.startswith("inside"), (k, r["problems"])


# ---------------------------------------------------------------- batch DRC (one session over many contexts)

def _magic_rule_reach_nm(tech: str) -> tuple[int, int]:
    """(largest distance of a rule in Magic's drc section, largest grow of a layer of its DRC CIF style), nm.
    A grown layer inherits the grow of the layers it is made from; bloat-all and close only follow connected
    shapes or enclosed holes (they cannot cross an empty gap) and add nothing."""
    lines = [ln.split("#")[0].rstrip() for ln in tech.splitlines()]
    start = next(i for i, ln in enumerate(lines) if re.fullmatch(r"\s*style\s+drc", ln))
    stop = next(i for i in range(start + 1, len(lines)) if re.match(r"\s*style\s", lines[i]))
    reach: dict[str, int] = {}
    cur = None
    for ln in lines[start + 1:stop]:
        t = ln.split()
        if not t:
            continue
        if t[0] == "templayer":
            cur = t[1]
            reach[cur] = max([reach.get(s, 0) for s in (t[2].split(",") if len(t) > 2 else [])] + [0])
        elif cur and t[0] in ("grow", "grow-min", "bridge"):
            reach[cur] += int(t[1])
        elif cur and t[0] in ("and", "and-not", "or"):
            reach[cur] = max([reach[cur]] + [reach.get(s, 0) for s in t[1].split(",")])
        elif cur and t[0] not in ("shrink", "bloat-all", "close", "mask-hints", "boundary"):
            raise AssertionError(f"Magic's DRC CIF style: operation {t[0]!r} not understood: {ln!r}")
    d0 = next(i for i, ln in enumerate(lines) if ln.strip() == "drc")
    d1 = next(i for i in range(d0 + 1, len(lines)) if lines[i].strip() == "end")
    dist = 0
    for ln in lines[d0 + 1:d1]:
        t = ln.replace("\\", " ").split('"')[0].split()
        if t and t[0] not in ("area", "scalefactor", "variants", "style", "cifstyle"):
            dist = max([dist] + [int(x) for x in t if re.fullmatch(r"\d+", x)])
    return dist, max(reach.values())


def _klayout_rule_reach_um(deck: str) -> float:
    """The largest distance argument of a measuring call of the kit deck (space, separation, width, ...,
    drc(space < d)); angles, grids and areas are not distances."""
    deck = "\n".join(ln for ln in deck.splitlines() if not ln.strip().startswith("#"))
    calls = r"space|separation|isolated|notch|width|enclosing|enclosed|overlap|sized|size|extended|length"
    nums = [float(m.group(2)) for m in re.finditer(rf"\.({calls})\(\s*([0-9.]+)", deck)]
    nums += [float(m.group(2)) for m in re.finditer(rf"\b({calls})\s*(?:<|>|<=|>=|==)\s*([0-9.]+)", deck)]
    return max(nums)


def test_batch_gap_exceeds_the_reach_of_every_rule_of_both_decks():
    """No rule of Magic's drc(full) or of the kit deck relates shapes further apart than batch.REACH_UM, and the
    batch leaves at least that between two contexts (docs/decisions.md)."""
    from etchsizer.signoff import batch
    from etchsizer.tools import klayout_deck
    dist, grow = _magic_rule_reach_nm(kit_file("libs.tech/magic/sky130A.tech").read_text())
    assert (dist, grow) == (19660, 14915)     # rdl.6; LU.2 / LU.3's tap reach (a kit update must be looked at)
    kl = _klayout_rule_reach_um(klayout_deck().read_text())
    assert kl == 6.3                          # dnwell.3
    assert max(dist / 1000, grow / 1000, kl) <= batch.REACH_UM
    assert batch.GAP_UM >= batch.REACH_UM and batch.GAP_UM - 2 * batch.SLOT_MARGIN_UM >= batch.REACH_UM


BATCH_CLEAN = ("es_nand2_1", "es_tie_1")
BATCH_DAMAGED = ("es_inv_1", "es_inv_1_inner")


@pytest.fixture(scope="module")
def batch_run(tmp_path_factory):
    """es_inv_1 between taps with an li1 box 20 nm below li.3 (qa/damage.py's drc_below, in the hierarchical
    context that check_all builds): drawn in the context's top, and (es_inv_1_inner) the same box drawn inside
    the logic cell; beside clean contexts. The batch once, and every context on its own."""
    from etchsizer.qa import damage
    from etchsizer.signoff import arrays, batch
    from etchsizer.tech.rules import RULES as R
    from etchsizer.tech.template import SITE
    tmp = tmp_path_factory.mktemp("batch")
    gap = int(round(R.minimum("li.3") * 1000)) - damage.DRC_BELOW_NM
    ctxs = []
    for label in (BATCH_CLEAN[0], *BATCH_DAMAGED, BATCH_CLEAN[1]):
        name = label.removesuffix("_inner")
        ly, top = arrays.between_taps(name, top=f"ctx_{label}")
        if label == BATCH_DAMAGED[0]:
            damage.li_box_near_rail(ly, top, gap)
        elif label == BATCH_DAMAGED[1]:
            box = ly.create_cell("planted_li")
            damage.li_box_near_rail(ly, box, gap)         # in the context's coordinates: move it into the cell
            for li in ly.layer_indexes():
                for sh in box.shapes(li).each():
                    ly.cell(name).shapes(li).insert(sh.box.moved(-R.t("tap_sites") * SITE, 0))
            ly.delete_cell(box.cell_index())
        ctxs.append((label, library.write_gds(ly, top, tmp / label / "ctx.gds"), top.name))
    res = batch.drc(ctxs, tmp / "batch")
    alone = {n: {"magic_drc": magic.drc(g, t, tmp / n / "magic"), "klayout_drc": klayout_drc.drc(g, t, tmp / n / "kl")}
             for n, g, t in ctxs}
    return res, alone, ctxs, tmp


def test_batch_flags_exactly_the_damaged_contexts_as_their_own_runs_do(batch_run):
    """Every context's count and rules in the batch equal its own run's, for Magic and the kit deck: the
    damaged ones (li.3 flagged), the clean ones (0)."""
    res, alone, ctxs, _ = batch_run
    assert set(res) == {n for n, _, _ in ctxs}
    for n in res:
        for k in ("magic_drc", "klayout_drc"):
            b, a = res[n][k], alone[n][k]
            assert "error" not in b, b
            assert (b["count"], b["by_rule"]) == (a["count"], a["by_rule"]), (n, k, b, a)
            assert set(b) >= {"count", "by_rule", "verdict", "seconds"} and b["batch"]["contexts"] == len(ctxs)
    for k, hit in (("magic_drc", lambda r: any("li.3" in m for m in r)), ("klayout_drc", lambda r: "li.3" in r)):
        for n in BATCH_DAMAGED:
            assert res[n][k]["count"] > 0 and hit(res[n][k]["by_rule"]), (n, res[n][k])
        assert all(res[n][k]["count"] == 0 for n in BATCH_CLEAN), k
    assert all("report" in res[n]["klayout_drc"] for n in res)


def test_batch_marker_outside_every_slot_or_across_two_fails(batch_run):
    """A Magic box or a KLayout item planted outside every slot (in a copy of the batch's results), and a
    marker touching two slots, are errors naming the marker, never dropped."""
    import klayout.db as kdb
    import klayout.rdb as rdb
    from etchsizer.signoff import batch
    _, _, ctxs, tmp = batch_run
    wd = tmp / "batch"
    _, _, slots = batch.compose(ctxs, tmp / "again.gds")
    far = slots[-1].box[2] + 5.0                       # um, right of the last slot
    lines = (wd / "drc.boxes").read_text().splitlines()
    scale = float(lines[1].split()[1])
    n_rules, n_boxes = map(int, lines[-1].split()[1:])
    x = int(round(far / scale))
    planted = lines[:-1] + ["RULE\t1\tplanted rule", f"BOX\t{x} 0 {x + 10} 10", f"DONE {n_rules + 1} {n_boxes + 1}"]
    (tmp / "far.boxes").write_text("\n".join(planted) + "\n")
    with pytest.raises(EtchError, match="outside every context's slot"):
        batch.magic_results(tmp / "far.boxes", wd / "magic_drc.log", slots, 1.0)
    db = rdb.ReportDatabase("drc")
    db.load(str(wd / f"{batch.TOP}.klayout_drc.lyrdb"))
    cat = db.create_category("planted")
    cell = next(c for c in db.each_cell() if c.name() == batch.TOP)
    db.create_item(cell.rdb_id(), cat.rdb_id()).add_value(kdb.DBox(far, 0, far + 0.1, 0.1))
    db.save(str(tmp / "far.lyrdb"))
    with pytest.raises(EtchError, match="outside every context's slot"):
        batch.klayout_results(tmp / "far.lyrdb", wd / "klayout_drc.log", slots, 1.0)
    a, b = slots[0].box, slots[1].box
    with pytest.raises(EtchError, match="spans the slots of"):
        batch.attribute([("m1.2", (a[2] - 1, 0, b[0] + 1, 1))], slots, "KLayout", "here")
    with pytest.raises(EtchError, match="outside every"):
        batch.attribute([("m1.2", (a[2] + 1, 0, b[0] - 1, 1))], slots, "KLayout", "here")   # between two slots
    with pytest.raises(EtchError, match="outside every"):
        batch.attribute([("m1.2", (a[0] + 1, a[1] - 1, a[0] + 2, a[1] + 1))], slots, "KLayout", "here")  # half out


def test_batch_report_missing_empty_or_garbled_fails(batch_run):
    """The batch's Magic result and KLayout report, missing, emptied, truncated or garbled (in copies), are
    errors naming the problem; so is a whole run whose deck cannot start."""
    from etchsizer.signoff import batch
    _, _, ctxs, tmp = batch_run
    wd = tmp / "batch"
    _, _, slots = batch.compose(ctxs, tmp / "again.gds")
    log = wd / "magic_drc.log"
    lines = (wd / "drc.boxes").read_text().splitlines()
    assert any(ln.startswith("BOX\t") for ln in lines)
    box = next(k for k, ln in enumerate(lines) if ln.startswith("BOX\t"))
    planted = {
        "empty": ("", "is empty"),
        "no head": ("\n".join(lines[1:]), "no head line"),
        "no scale": ("\n".join(lines[:1] + lines[2:]), "SCALE"),
        "truncated": ("\n".join(lines[:-1]), "truncated"),
        "garbled box": ("\n".join(lines[:box] + ["BOX\t1 2 3"] + lines[box + 1:]), f"line {box + 1}"),
        "box lost": ("\n".join(lines[:box] + lines[box + 1:]), "lacks|is not|end line"),
        "stray line": ("\n".join(lines[:2] + ["li.3 somewhere"] + lines[2:]), "line 3"),
    }
    for name, (text, msg) in planted.items():
        f = tmp / f"{name.replace(' ', '_')}.boxes"
        f.write_text(text + "\n" if text else "")
        with pytest.raises(EtchError, match=msg) as e:
            batch.magic_results(f, log, slots, 1.0)
        assert "\n" not in str(e.value), name
    rep = wd / f"{batch.TOP}.klayout_drc.lyrdb"
    text = rep.read_text()
    klog = wd / "klayout_drc.log"
    for name, bad, msg in (("truncated", text[:len(text) // 2], "cannot be read"), ("garbled", "not a report\n", "cannot be read"),
                           ("empty", "", "cannot be read"),
                           ("other top", text.replace(f"<top-cell>{batch.TOP}<", "<top-cell>OTHER<"), "OTHER")):
        f = tmp / f"{name.replace(' ', '_')}.lyrdb"
        f.write_text(bad)
        with pytest.raises(EtchError, match=msg):
            batch.klayout_results(f, klog, slots, 1.0)
    with pytest.raises(EtchError, match="is missing"):
        batch.klayout_results(tmp / "none.lyrdb", klog, slots, 1.0)


def test_batch_refuses_bad_contexts(batch_run, tmp_path):
    from etchsizer.signoff import batch
    _, _, ctxs, _ = batch_run
    with pytest.raises(EtchError, match="no context"):
        batch.compose([], tmp_path / "b.gds")
    with pytest.raises(EtchError, match="given twice"):
        batch.compose([ctxs[0], ctxs[0]], tmp_path / "b.gds")
    with pytest.raises(EtchError, match="does not exist"):
        batch.compose([("x", tmp_path / "none.gds", "ctx_x")], tmp_path / "b.gds")
    with pytest.raises(EtchError, match="NOT_THERE"):
        batch.compose([(ctxs[0][0], ctxs[0][1], "NOT_THERE")], tmp_path / "b.gds")


def test_check_all_fills_the_drc_stages_from_one_batch():
    """check_all runs the batch once over its cells' contexts; each report has the stage keys and DRC counts
    of check_cell's own runs, and its JSON file is written."""
    import io
    import json
    from etchsizer.signoff import check
    from etchsizer.tools import BUILD
    names = ["es_fill_1", "es_inv_1"]
    out = io.StringIO()
    rs = {r["cell"]: r for r in check.check_all(names, jobs=2, sims=False, out=out)}
    assert "batch DRC of 2 contexts" in out.getvalue() and (BUILD / "batch_drc" / "batch.gds").is_file()
    for n in names:
        own = check.check_cell(n, sims=False)
        r = rs[n]
        assert list(r["stages"]) == list(own["stages"]) == ["build", "magic_drc", "klayout_drc", "relaxed", "extract", "lvs"]
        for k in ("magic_drc", "klayout_drc"):
            assert r["stages"][k]["batch"]["contexts"] == 2 and "batch" not in own["stages"][k]
            assert (r["stages"][k]["count"], r["stages"][k]["by_rule"], r["stages"][k]["passed"]) == \
                (own["stages"][k]["count"], own["stages"][k]["by_rule"], own["stages"][k]["passed"])
        assert r["passed"] and own["passed"]
        assert json.loads((BUILD / "reports" / f"{n}.json").read_text())["stages"].keys() == r["stages"].keys()


def test_a_failed_batch_fails_the_cells_drc_stage():
    """A batch whose Magic run failed (its error, as batch.drc gives it) or that gave a cell no result fails
    that cell's stage and the cell; the other tool's result stays."""
    from etchsizer.signoff import check
    b = check.build("es_fill_1")
    clean = {"count": 0, "by_rule": {}, "verdict": "clean", "seconds": 0.1}
    r = check.check_cell("es_fill_1", sims=False, built=b,
                         drc={"magic_drc": {"error": "Magic batch DRC wrote no result: see x", "passed": False},
                              "klayout_drc": clean})
    assert r["passed"] is False and "wrote no result" in r["stages"]["magic_drc"]["error"]
    assert r["stages"]["klayout_drc"]["passed"] is True and r["stages"]["build"] == b
    r = check.check_cell("es_fill_1", sims=False, built=b, drc={"magic_drc": clean})
    assert r["passed"] is False and "no klayout_drc result" in r["stages"]["klayout_drc"]["error"]


def test_extraction_stage_gives_its_own_verdict(tmp_path):
    """check._ext judges the netlists it was handed: all there passes; a missing LVS netlist, or one asked for
    and not on disk, fails with a one-line verdict (never a pass taken from the call's return)."""
    from etchsizer.signoff import check
    files = {k: tmp_path / f"c.{k}.spice" for k in ("lvs", "pex", "rc")}
    for f in files.values():
        f.write_text(".subckt c A\n.ends\n")
    ok = check._ext(dict(files, devices=1))
    assert ok["passed"] and ok["verdict"] == "lvs, pex, rc netlists written"
    assert check._ext(dict(files, rc=None))["passed"]               # no RC asked for (a cell without devices)
    assert not check._ext(dict(files, lvs=None))["passed"]
    files["rc"].unlink()
    bad = check._ext(dict(files))
    assert not bad["passed"] and bad["verdict"] == "extraction wrote no rc netlist"
