"""The library's cells: every sign-off stage at zero, the abutment array, determinism, and planted
faults (each made by code on a copy) that every checker must catch."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from etchsizer.cells.ports import model_ports, reference_ports
from etchsizer.signoff import arrays, check, rulecheck
from etchsizer.qa import damage
from etchsizer.cells import library, schematic
from etchsizer.errors import EtchError
from etchsizer.tech.layers import gds
from etchsizer.tech.rules import RULES as R
from etchsizer.signoff import klayout_drc, magic, netgen
from etchsizer.tech.template import H, SITE


@pytest.fixture(scope="module")
def results():
    return {r["cell"]: r for r in check.check_all(library.names())}


def test_every_cell_signs_off(results):
    assert set(results) == set(library.names())
    for name, r in results.items():
        st = r["stages"]
        assert st["magic_drc"]["count"] == 0, (name, st["magic_drc"])
        assert st["klayout_drc"]["count"] == 0, (name, st["klayout_drc"])
        assert st["relaxed"]["count"] == 0, (name, st["relaxed"])
        assert st["lvs"]["passed"], (name, st["lvs"])
        for c in ("tt", "ss"):
            assert st[f"sim_{c}"]["passed"], (name, c, st[f"sim_{c}"])
            assert st[f"sim_{c}"]["model_loads"] == 1
        assert r["passed"]


def test_logic_cells_simulate_every_vector(results):
    """Every static logic cell is simulated on all 2^n input vectors of its model; every tie cell's outputs
    hold their level under the stated current (the role in each family's record says which applies)."""
    static = library.names(roles=("logic",), dynamic=False)
    ties = library.names(roles=("tie",))
    assert static and ties
    for name in static:
        ins, outs = model_ports(library.info(name).verilog, name)
        assert ins and outs
        assert results[name]["stages"]["sim_tt"]["vectors"] == 2 ** len(ins), name
    for name in ties:
        t = results[name]["stages"]["sim_ss"]["ties"]
        assert {x["output"] for x in t} == set(library.info(name).record.functions()) and all(x["passed"] for x in t)


def test_widths_are_whole_sites(results):
    for name, r in results.items():
        ly, c = library.build_cell(name)
        assert arrays.width(c) % SITE == 0
        assert c.bbox().height() == 3330 + 2 * H.rail_m1


def test_abutment_array_is_clean(tmp_path):
    from etchsizer.signoff import abutment
    r = abutment.check_abutment(workdir=tmp_path)
    assert r["instances"] > len(library.names()) ** 2
    assert (r["magic_drc"], r["klayout_drc"], r["relaxed"]) == (0, 0, 0), r["by_rule"]


def test_build_is_deterministic(tmp_path):
    for name in library.names():
        a = library.write_gds(*library.build_cell(name), tmp_path / "a.gds").read_bytes()
        b = library.write_gds(*library.build_cell(name), tmp_path / "b.gds").read_bytes()
        assert a == b


def test_unknown_cell_and_narrow_device_are_refused():
    with pytest.raises(EtchError, match="unknown cell 'es_nope'"):
        library.info("es_nope")
    with pytest.raises(EtchError, match="too narrow for two licons"):
        library.build_cell("es_inv_1", {"wn": 0.60})
    with pytest.raises(EtchError, match="below the kit minimum"):
        library.build_cell("es_inv_1", {"wn": 0.40})
    with pytest.raises(EtchError, match="does not fit the template"):
        library.build_cell("es_inv_1", {"wp": 1.4})


# --------------------------------------------------------------------------------------------
# planted faults
# --------------------------------------------------------------------------------------------

def _ctx(name: str):
    ly, top = arrays.between_taps(name)
    top.flatten(True)
    return ly, top


def _write(ly, top, path: Path) -> Path:
    return library.write_gds(ly, top, path)


def _li_box_near_rail(ly, top, gap_nm: int):
    """A floating li1 box ``gap_nm`` above the VGND li1 rail, right of the inverter's Y drain strap."""
    damage.li_box_near_rail(ly, top, gap_nm)


def test_spacing_at_exactly_the_kit_minimum_is_caught_by_our_check_only(tmp_path):
    ly, top = _ctx("es_inv_1")
    _li_box_near_rail(ly, top, int(round(R.minimum("li.3") * 1000)))
    g = _write(ly, top, tmp_path / "f.gds")
    assert magic.drc(g, top.name, tmp_path / "m")["count"] == 0
    assert klayout_drc.drc(g, top.name, tmp_path / "k")["count"] == 0
    r = rulecheck.check_gds(g, top.name)
    assert r["by_rule"].get("li.3", 0) >= 1, r


def test_spacing_below_the_kit_minimum_is_caught_by_magic_and_klayout(tmp_path):
    ly, top = _ctx("es_inv_1")
    _li_box_near_rail(ly, top, int(round(R.minimum("li.3") * 1000)) - 20)
    g = _write(ly, top, tmp_path / "f.gds")
    m = magic.drc(g, top.name, tmp_path / "m")
    k = klayout_drc.drc(g, top.name, tmp_path / "k")
    assert any("li.3" in msg for msg in m["by_rule"]), m["by_rule"]
    assert k["by_rule"].get("li.3", 0) >= 1, k["by_rule"]
    assert rulecheck.check_gds(g, top.name)["by_rule"].get("li.3", 0) >= 1


def _cuts_in(top, layer: str, box: kdb.Box) -> list:
    li = top.layout().layer(*gds(layer))
    return [s for s in top.shapes(li).each() if box.contains(s.bbox().center())]


def test_one_of_two_contacts_removed_is_caught_by_our_check(tmp_path):
    ly, top = library.build_cell("es_inv_1")
    # the Y drain column on the N side
    cuts = damage.inv_drain_cuts(top)
    assert len(cuts) == 2
    top.shapes(ly.layer(*gds("licon1"))).erase(cuts[0])
    assert rulecheck.check_layout(top)["by_rule"].get("two-cuts.licon1", 0) == 1
    # and the intact cell has none
    ly2, intact = library.build_cell("es_inv_1")
    assert rulecheck.check_layout(intact)["count"] == 0


def test_shared_diffusion_inner_node_is_no_contact_and_a_planted_single_licon_is_flagged():
    """es_nand2_1's inner series node n1 is shared diffusion between the A and B gates without a licon:
    our check sees no connection there (the intact cell is clean); one licon planted on it, with its li1,
    is a single-cut connection and is flagged."""
    ly, top = library.build_cell("es_nand2_1")
    L = lambda n: kdb.Region(top.begin_shapes_rec(ly.layer(*gds(n))))
    diff, poly, licon = L("diff"), L("poly"), L("licon1")
    ndiff = kdb.Region([p for p in diff.each() if p.bbox().top <= H.ndiff_top])
    nodes = sorted((p.bbox() for p in (ndiff - poly).each()), key=lambda b: b.left)
    assert len(nodes) == 3                                   # VGND, n1, Y
    inner = nodes[1]
    assert (licon & kdb.Region(inner)).is_empty()
    assert inner.width() < R.nm("licon.1") + 2 * R.nm("licon.11")   # no room for a contact at the rule
    assert rulecheck.check_layout(top)["count"] == 0
    c = inner.center()
    s = R.nm("licon.1")
    top.shapes(ly.layer(*gds("licon1"))).insert(kdb.Box(c.x - s // 2, c.y - s // 2, c.x + s // 2, c.y + s // 2))
    e = R.nm("li.5")
    top.shapes(ly.layer(*gds("li1"))).insert(kdb.Box(c.x - s // 2, c.y - s // 2 - e, c.x + s // 2, c.y + s // 2 + e))
    r = rulecheck.check_layout(top)["by_rule"]
    assert r.get("two-cuts.licon1", 0) == 1, r


def _lvs(ly, top, name: str, tmp: Path) -> dict:
    g = _write(ly, top, tmp / f"{name}.gds")
    sch = schematic.render(name, tmp / "sch.spice")
    ref = reference_ports(name)
    ext = magic.extract(g, name, ref, tmp / "x", rc=False)
    return netgen.lvs(Path(ext["lvs"]), name, sch, name, tmp / "l", reference=ref)


def test_only_contacts_of_a_node_removed_fails_lvs(tmp_path):
    ly, top = library.build_cell("es_inv_1")
    li = ly.layer(*gds("licon1"))
    for s in damage.inv_drain_cuts(top):
        top.shapes(li).erase(s)
    assert not _lvs(ly, top, "es_inv_1", tmp_path)["match"]


def test_inner_net_cut_fails_lvs(tmp_path):
    ly, top = library.build_cell("es_buf_1")
    # the li1 bar that carries X from stage 1's drain to stage 2's gate contact
    li = ly.layer(*gds("li1"))
    hit = damage.buf_inner_bar(ly, top)
    assert hit
    for s in hit:
        top.shapes(li).erase(s)
    assert _lvs(*library.build_cell("es_buf_1"), "es_buf_1", tmp_path / "ok")["match"]
    assert not _lvs(ly, top, "es_buf_1", tmp_path / "cut")["match"]


def test_met1_hop_cut_fails_lvs(tmp_path):
    """es_and2_1: the met1 bar that carries X from its N drain strap, under A's contact, to X's gate contact,
    removed; the landings and their mcons stay, so the layout is still clean by our rules."""
    from etchsizer.tech.template import HEIGHT
    ly, top = library.build_cell("es_and2_1")
    m1 = ly.layer(*gds("met1"))
    inner = [s for s in top.shapes(m1).each() if H.rail_m1 < s.bbox().bottom and s.bbox().top < HEIGHT - H.rail_m1]
    bar = max(inner, key=lambda s: s.bbox().width())
    b = bar.bbox()
    pins = {s.text.string: s.text.trans.disp.x for s in top.shapes(ly.layer(*gds("li1_label"))).each()}
    assert b.left < pins["A"] < b.right and b.top < H.side_li_bottom      # under A's contact, in the N region
    assert _lvs(*library.build_cell("es_and2_1"), "es_and2_1", tmp_path / "ok")["match"]
    top.shapes(m1).erase(bar)
    assert rulecheck.check_layout(top)["count"] == 0
    assert not _lvs(ly, top, "es_and2_1", tmp_path / "cut")["match"]


def test_an_outer_sd_without_licons_must_lie_on_a_contacted_one_of_its_net():
    """A strip's outer S/D may go without licons only on a neighbour strip's contacted S/D of the same net
    (es_and2_1's gate strips on the inverters' rail columns); alone, on another net's, or apart, it is refused."""
    from etchsizer.cells.plan import Plan
    from etchsizer.tech.pcells import mos_pitch
    half = mos_pitch(0.15) // 2
    x0 = 600 + half + R.nm("licon.1") // 2 + R.nm("licon.5c") + R.nm("poly.4") + 75 - half   # as es_and2_1
    refused = "has no licons and shares no diffusion with a contacted S/D"

    def inverter_plan():
        pl = Plan("t", 10)
        pl.cstrip("n", 600, ["X"], ["Y", "VGND"], 0.74)          # VGND contacted at 600 + 2 * half
        return pl

    def strip(pl, x, sd):
        pl.cstrip("n", x, ["A"], sd, 0.70, contacts=[False, True])
        pl.check_sd_nodes()
    strip(inverter_plan(), x0, ["VGND", "Z"])
    with pytest.raises(EtchError, match=refused):
        strip(Plan("t", 10), x0, ["VGND", "Z"])
    with pytest.raises(EtchError, match=refused):
        strip(inverter_plan(), x0, ["Y", "Z"])
    with pytest.raises(EtchError, match=refused):
        strip(inverter_plan(), x0 + 2 * half, ["VGND", "Z"])


def test_pin_tab_leaves_no_notch_in_its_own_net():
    """A pin's li1 tab must keep li.3 from its own net's li1 that it does not touch (es_and2_1's Y: a tab
    185 nm below the riser's jog, both joined through the strap, was a li.3 notch); a tab that touches the
    jog, or stops li.3 short of it, is fine."""
    from etchsizer.cells.pins import Router, _apart
    rt = Router(2880)
    for b in ((100, 845, 300, 2245), (100, 845, 650, 1045), (440, 305, 650, 1045)):   # riser, jog, strap
        rt.shapes.append(("Y", kdb.Box(*b)))
    sp = R.nm("li.3")
    assert not _apart(rt, "Y", kdb.Box(135, 450, 650, 660))
    assert not _apart(rt, "Y", kdb.Box(135, 845 - sp + 5 - 210, 650, 845 - sp + 5))
    assert _apart(rt, "Y", kdb.Box(135, 845 - sp - 210, 650, 845 - sp))
    assert _apart(rt, "Y", kdb.Box(135, 820, 650, 1030))
    rt.shapes.append(("A", kdb.Box(1000, 305, 1210, 1045)))        # other nets are the router's own check
    assert _apart(rt, "Y", kdb.Box(650, 450, 900, 660))


def test_swapped_pins_on_an_asymmetric_cell_fail_lvs(tmp_path):
    ly, top = library.build_cell("es_buf_1")
    lab = ly.layer(*gds("li1_label"))
    for s in top.shapes(lab).each():
        t = s.text
        s.text = kdb.Text({"A": "Y", "Y": "A"}.get(t.string, t.string), t.trans)
    assert not _lvs(ly, top, "es_buf_1", tmp_path)["match"]


def test_open_row_end_needs_the_nwell_overhang(tmp_path):
    """A compact cell at the open end of a block's row (nothing beyond it, as in the routed allcells block, issue
    15): its P diffusion is half difftap.3 from the edge, so the nwell must reach past the edge (the template's
    overhang). Cut back to the cell's edge, both Magic (difftap.8) and our relaxed check flag it."""
    from etchsizer.tech.template import HEIGHT, nwell_overhang
    assert nwell_overhang() == R.nm("difftap.8") - 150 > 0
    for cut, bad in ((False, False), (True, True)):
        ly, top = arrays.abutment_array(["es_inv_1"])      # its row-end rows: es_inv_1 | tap | es_inv_1
        inv = ly.cell("es_inv_1")
        w = arrays.width(inv)
        nw = ly.layer(*gds("nwell"))
        if cut:
            inv.shapes(nw).clear()
            inv.shapes(nw).insert(kdb.Box(0, H.well, w, HEIGHT))
        g = _write(ly, top, tmp_path / f"row_end_{cut}.gds")
        assert (magic.drc(g, top.name, tmp_path / f"m{cut}")["by_rule"].get(
            "N-well overlap of P-Diffusion < 0.18um (diff/tap.8)", 0) > 0) == bad
        assert ("difftap.8" in rulecheck.check_gds(g, top.name)["by_rule"]) == bad


def test_magic_sees_faults_inside_the_abutment_array(tmp_path):
    ly, top = arrays.abutment_array(["es_inv_1", "es_fill_1"])
    # a li1 box inside one placed cell's definition, 0.10 um from its VGND rail
    inv = ly.cell("es_inv_1")
    inv.shapes(ly.layer(*gds("li1"))).insert(kdb.Box(100, H.rail_li + 100, 400, H.rail_li + 500))
    g = _write(ly, top, tmp_path / "a.gds")
    assert magic.drc(g, top.name, tmp_path / "m")["count"] > 0
    assert klayout_drc.drc(g, top.name, tmp_path / "k")["count"] > 0


def test_tap_without_contacts_fails_its_connection_check(tmp_path):
    ly, top = library.build_cell("es_tap")
    li = ly.layer(*gds("licon1"))
    for s in list(top.shapes(li).each()):
        if s.bbox().center().y < H.well:
            top.shapes(li).erase(s)
    g = _write(ly, top, tmp_path / "t.gds")
    sch = schematic.render("es_tap", tmp_path / "sch.spice")
    ext = magic.extract(g, "es_tap", reference_ports("es_tap"), tmp_path / "x", rc=False)
    assert not check.lvs_no_devices("es_tap", sch, ext, reference=reference_ports("es_tap"))["match"]


def test_pcells_register_in_the_klayout_application(tmp_path):
    import subprocess
    from etchsizer.tools import PROJECT
    probe = tmp_path / "probe.py"
    probe.write_text(
        "import pya\n"
        "lib = pya.Library.library_by_name('etchsizer')\n"
        "ly = pya.Layout()\n"
        "c = ly.create_cell('mos', 'etchsizer', {'model': 'sky130_fd_pr__nfet_01v8', 'w': 0.74, 'nf': 2})\n"
        "print('PCELLS', sorted(lib.layout().pcell_names()), sum(c.shapes(l).size() for l in ly.layer_indexes()))\n")
    out = subprocess.run(["klayout", "-b", "-rm", str(PROJECT / "klayout" / "etchsizer_pcells.py"), "-r", str(probe)],
                         capture_output=True, text=True).stdout
    line = next(l for l in out.splitlines() if l.startswith("PCELLS"))
    assert "'mos'" in line and "'tap'" in line and "'via_stack'" in line
    assert int(line.split()[-1]) > 10


def test_cli_refuses_an_unknown_cell_in_one_line():
    import subprocess
    import sys
    r = subprocess.run([sys.executable, "-m", "etchsizer", "check", "es_nope"], capture_output=True, text=True)
    assert r.returncode == 2
    assert r.stderr.strip().count("\n") == 0 and "unknown cell 'es_nope'" in r.stderr


def test_dynamic_cells_are_in_the_library_and_pass_their_margin_tests(results):
    """The dynamic cells sign off like the static ones (above) and pass every margin test at every corner."""
    assert library.names(dynamic=True)
    for name in library.names(dynamic=True):
        st = results[name]["stages"]
        for key in ("sim_tt", "sim_ss", "margins_ff", "hold_ff100"):
            assert st[key]["passed"], (name, key, st[key].get("verdict"))
            assert st[key]["model_loads"] == 1
        assert st["sim_ss"]["measure"]["eval_delay_ps"] <= 250.0
        assert st["sim_ss"]["glitch"]["passed"] and st["margins_ff"]["glitch"]["passed"]


def _keeper_gate_contacts(ly, top):
    """Licons on the keeper's gate poly: the poly polygon that crosses diffusion under hvtp."""
    reg = {n: kdb.Region(top.begin_shapes_rec(ly.layer(*gds(n)))) for n in ("poly", "diff", "hvtp", "licon1")}
    for r in reg.values():
        r.merge()
    keeper_gate = reg["poly"] & reg["diff"] & reg["hvtp"]
    poly = reg["poly"].interacting(keeper_gate)
    lic = ly.layer(*gds("licon1"))
    return [s for s in top.shapes(lic).each() if poly.interacting(kdb.Region(s.box)).count()
            and kdb.Region(s.box).inside(poly).count()]


@pytest.mark.parametrize("name", [c for c in library.names(dynamic=True) if library.info(c).record.protocol.kind == "N"])
def test_keeper_gate_contacts_removed(name, tmp_path):
    ly, top = library.build_cell(name)
    cuts = _keeper_gate_contacts(ly, top)
    assert len(cuts) == 2
    lic = ly.layer(*gds("licon1"))
    top.shapes(lic).erase(cuts[0])                  # one of two: our check flags it
    assert rulecheck.check_layout(top)["by_rule"].get("two-cuts.licon1", 0) >= 1
    for s in _keeper_gate_contacts(ly, top):        # both: LVS fails
        top.shapes(lic).erase(s)
    assert not _lvs(ly, top, name, tmp_path)["match"]


@pytest.mark.parametrize("name,a,b", [(c, *library.info(c).record.swap) for c in library.names()
                                      if library.info(c).record.swap])
def test_swapped_inputs_fail_lvs(name, a, b, tmp_path):
    assert _lvs(*library.build_cell(name), name, tmp_path / "ok")["match"]
    ly, top = library.build_cell(name)
    lab = ly.layer(*gds("li1_label"))
    for s in top.shapes(lab).each():
        t = s.text
        s.text = kdb.Text({a: b, b: a}.get(t.string, t.string), t.trans)
    assert not _lvs(ly, top, name, tmp_path / "swap")["match"]


def _box_points(name: str) -> list[dict]:
    """Four points of the sizing loop's box (sizing/size.py): every size at its low end, every size at its high
    end, and the two mixes that alternate them (by the sizes' sorted names)."""
    from etchsizer.sizing import size
    vs = size.variables(name)
    pick = lambda v, hi: (int(v.hi) if v.integer else v.hi) if hi else (int(v.lo) if v.integer else v.lo)
    return [{v.name: pick(v, f(i)) for i, v in enumerate(vs)}
            for f in (lambda i: False, lambda i: True, lambda i: i % 2 == 1, lambda i: i % 2 == 0)]


@pytest.mark.parametrize("name", library.names(dynamic=True))
def test_compact_dynamic_cells_draw_across_the_sizing_box(name, tmp_path, monkeypatch):
    """The sizing loop draws these cells anywhere in its box (finger counts 1..3, widths from the rule table and
    the template, keeper length 0.5-2.0 um): at four points of it (``_box_points``: each finger count, the keeper
    length and each width at both ends) the cell draws, is clean in our relaxed check and in Magic DRC between
    taps, and matches its schematic (rendered with the same sizes) in LVS."""
    from etchsizer.sizing import size
    vs = {v.name: v for v in size.variables(name)}
    points = _box_points(name)
    for key, v in vs.items():
        assert {p[key] for p in points} == {v.lo, v.hi}, key
    orig = library.build_cell
    for i, over in enumerate(points):
        d = tmp_path / str(i)
        ly, top = orig(name, over)
        monkeypatch.setattr(library, "build_cell", lambda n, params=None: orig(n, over if n == name else params))
        cly, ctx = arrays.between_taps(name)
        monkeypatch.setattr(library, "build_cell", orig)
        ctx.flatten(True)
        assert rulecheck.check_layout(ctx)["count"] == 0, (over, rulecheck.check_layout(ctx)["by_rule"])
        cg = library.write_gds(cly, ctx, d / "ctx.gds")
        m = magic.drc(cg, ctx.name, d / "m")
        assert m["count"] == 0, (over, m["by_rule"])
        g = library.write_gds(ly, top, d / f"{name}.gds")
        sch = schematic.render(name, d / "sch.spice", over)
        ref = reference_ports(name)
        ext = magic.extract(g, name, ref, d / "x", rc=False)
        assert netgen.lvs(Path(ext["lvs"]), name, sch, name, d / "l", reference=ref)["match"], over


def test_an_outer_sd_without_contacts_must_share_its_diffusion():
    """draw_mos draws an outer S/D without contacts only for a shared S/D (``Plan.share``): a strip that has one
    with no neighbour's diffusion reaching into it is refused; the same strip sharing its S/D is drawn."""
    from etchsizer.cells.plan import Plan, edge_sd
    pl = Plan("es_t", 8)
    pl.tstrip("n", edge_sd() + SITE, ["A"], ["VGND", "Y"], 0.7, contacts=[False, True])
    with pytest.raises(EtchError, match="shares no diffusion"):
        pl.finish()
    pl = Plan("es_t", 8)
    a = pl.tstrip("n", edge_sd(), ["B"], ["Y", "VGND"], 0.74)
    b = pl.fit_tstrip("n", a.geom.sd_x[-1], ["A"], ["VGND", "Y"], 0.7, after=a)
    assert b.geom.straps[0] is None and b.geom.sd_x[0] - a.geom.sd_x[-1] == R.nm("poly.4")
    pl.finish()
