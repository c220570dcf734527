"""The RC extraction counts each capacitance once (issue 12).

Magic's extresist adds every coupling capacitance of a net to that net's substrate capacitance as well, and
ext2spice keeps the coupling capacitor (Magic issue #550), so each coupling was counted twice. Per net, the
RC netlist's total capacitance (to the substrate, plus every coupling it takes part in) must equal the .ext
file's total within 1 %:
- on a planted layout of two parallel li1 wires (tests/cases writes none: the layout is drawn here), whose
  .ext holds one coupling and two substrate capacitances;
- on a real cell with resistor networks (es_mux2_1, its nets split into sub-nodes);
and Magic's netlist as written (the old recipe) must fail the same comparison. The product has no switch for
it: the old recipe is a deliberate test bug, tests/patches/magic_count_twice.patch, applied to a copy of the
package that extracts in a subprocess (tests/planted.py).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

from etchsizer.cells.ports import reference_ports
from etchsizer.signoff import check
from etchsizer.tech.layers import gds
from etchsizer.signoff import magic

import planted

TOL = 0.01
COUNT_TWICE = "magic_count_twice.patch"


def extract_rc(gds_file: str, top: str, ports: list[str] | None, workdir: str) -> dict:
    """magic.extract of the package this process imports (run in a patched copy by planted.call)."""
    from etchsizer.signoff import magic as m
    r = m.extract(Path(gds_file), top, ports, Path(workdir))
    return {k: str(v) if isinstance(v, Path) else v for k, v in r.items()}


@pytest.fixture(scope="module")
def count_twice(tmp_path_factory):
    """A copy of the package whose extraction keeps Magic's RC netlist as written (the patch fails here if it
    no longer applies)."""
    return planted.patched_copy(tmp_path_factory.mktemp("planted") / "pkg", COUNT_TWICE)


def rc_totals(rc: Path) -> dict[str, float]:
    """Per net (sub-nodes merged): the sum of every capacitor touching it, fF."""
    tot: dict[str, float] = {}
    for ln in rc.read_text().splitlines():
        m = re.match(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$", ln.strip())
        if not m:
            continue
        a, b, v = magic.net_of(m.group(1)), magic.net_of(m.group(2)), float(m.group(3))
        for n in {a, b}:
            tot[n] = tot.get(n, 0.0) + v
    return tot


def ext_totals(ext: Path) -> dict[str, float]:
    sub, nodes, caps = magic.ext_capacitance(ext)
    tot = dict(nodes)
    for (a, b), v in caps.items():
        for n in {a, b}:
            tot[n] = tot.get(n, 0.0) + v
    return tot


def mismatches(rc: Path, ext: Path) -> dict[str, tuple[float, float]]:
    r, e = rc_totals(rc), ext_totals(ext)
    sub = magic.ext_capacitance(ext)[0]
    return {n: (round(r.get(n, 0.0), 5), round(v, 5)) for n, v in e.items()
            if n != sub and v > 0.05 and abs(r.get(n, 0.0) - v) > TOL * v}


def two_wires(path: Path) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("wires")
    li, lab, pin = (ly.layer(*gds(k)) for k in ("li1", "li1_label", "li1_pin"))
    length, w, s = 20000, 170, 170
    for name, y in (("A", 0), ("B", w + s)):
        top.shapes(li).insert(db.Box(0, y, length, y + w))
        for x in (0, length - w):
            top.shapes(pin).insert(db.Box(x, y, x + w, y + w))
            top.shapes(lab).insert(db.Text(name, db.Trans(x + w // 2, y + w // 2)))
    ly.write(str(path))
    return path


@pytest.fixture(scope="module")
def wires(tmp_path_factory, count_twice):
    wd = tmp_path_factory.mktemp("wires")
    g = two_wires(wd / "wires.gds")
    new = magic.extract(g, "wires", None, wd / "new")
    old = planted.call(count_twice, extract_rc, str(g), "wires", None, str(wd / "old"))
    return wd, new, old


def test_two_wires_count_each_capacitance_once(wires):
    wd, new, old = wires
    ext = wd / "new" / "wires.ext"
    sub, nodes, caps = magic.ext_capacitance(ext)
    assert set(nodes) == {"A", "B"} and len(caps) == 1 and all(v > 0.1 for v in nodes.values())
    assert mismatches(Path(new["rc"]), ext) == {}
    # the old recipe: each net carries its coupling twice
    bad = mismatches(Path(old["rc"]), wd / "old" / "wires.ext")
    assert set(bad) == {"A", "B"}, bad
    c = next(iter(caps.values()))
    for n in ("A", "B"):
        assert abs(bad[n][0] - bad[n][1] - c) < 0.01, (n, bad[n], c)


@pytest.fixture(scope="module")
def mux(tmp_path_factory, count_twice):
    wd = tmp_path_factory.mktemp("mux")
    name = "es_mux2_1"
    b = check.build(name)
    ref = reference_ports(name)
    new = magic.extract(Path(b["gds"]), name, ref, wd / "new")
    old = planted.call(count_twice, extract_rc, str(b["gds"]), name, ref, str(wd / "old"))
    return wd, name, new, old


def test_cell_rc_netlist_counts_each_capacitance_once(mux):
    wd, name, new, old = mux
    assert new["rc_R"] > 10   # nets split into sub-nodes by extresist
    assert mismatches(Path(new["rc"]), wd / "new" / f"{name}.ext") == {}
    bad = mismatches(Path(old["rc"]), wd / "old" / f"{name}.ext")
    assert "Yb" in bad and bad["Yb"][0] > 1.3 * bad["Yb"][1], bad
    # the devices and resistors are unchanged; only substrate capacitors moved
    strip = lambda p: [l for l in Path(p).read_text().splitlines() if not l.startswith("C")]
    assert strip(new["rc"]) == strip(old["rc"])


def test_couplings_of_an_unnamed_split_node_are_restored(tmp_path):
    """An unnamed node that extresist splits (an uncontacted inner series node: ``a_126_57#`` -> ``a_126_57.t0``,
    ``.t1``) keeps no node of its name, and ext2spice drops its couplings (found on es_nand2_1, es_nor2_1 and
    es_mux2_1: Y and a rail 2 % short). Planted: the .ext's couplings of such a node, the netlist without them and
    with Magic's doubled substrate capacitance on the sub-nodes; the rewrite puts each coupling back once."""
    ext = tmp_path / "c.ext"
    ext.write_text("\n".join([
        'node "a_126_57#" 370 0 126 57 ndif', 'node "Y" 1035 61.5 219 90 li', 'node "VGND" 444 314.0 0 -48 m1',
        'substrate "VNB" 0 0 0 0 pw', 'cap "Y" "a_126_57#" 8.0', 'cap "VGND" "a_126_57#" 2.0', 'cap "Y" "VGND" 5.0']) + "\n")
    rc = tmp_path / "c.rc.spice"
    rc.write_text("\n".join([
        ".subckt c Y VGND VNB", "C0 Y VGND 0.005f", "C1 a_126_57.t0 VNB 0.005f", "C2 a_126_57.t1 VNB 0.005f",
        "C3 Y.t0 VNB 0.0695f", "C4 VGND VNB 0.321f", "R0 a_126_57.t0 a_126_57.t1 50", "R1 Y Y.t0 10",
        "X0 Y.t0 A a_126_57.t1 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15", ".ends"]) + "\n")
    factors = magic.count_capacitance_once(rc, ext)
    assert factors["a_126_57#"] == 0.0                  # its .ext substrate capacitance is 0: only couplings
    assert mismatches(rc, ext) == {}
    text = rc.read_text()
    assert "a_126_57.t0 0.008f" in text and "VGND a_126_57.t0 0.002f" in text
    assert len(re.findall(r"^C\S* Y VGND ", text, re.M)) == 1     # a coupling the netlist has is not added again
