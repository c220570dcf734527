"""The lvt N devices (issue 33): the relaxed check's lvtn rules on planted layouts, the template's lvtn band,
the schematic's model substitution, LVS against the Vt, the lvt variants through sign-off and in the array."""
from __future__ import annotations

import klayout.db as db
import pytest

from etchsizer.signoff import rulecheck
from etchsizer.tech.layers import gds
from etchsizer.tech.rules import RULES as R

STEP = 5                      # nm: one grid step past a limit


# ---------------------------------------------------------------------------------------
# the relaxed check: each lvtn rule just inside (clean for that rule) and one grid step past it (flagged)
# ---------------------------------------------------------------------------------------
class Lay:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("T")

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.ly.layer(*gds(layer))).insert(db.Box(x1, y1, x2, y2))
        return self

    def fet(self, x, y, w=650, well="nsdm", implant="lvtn", enc=None):
        """A gate (l = 150) at x..x+150, y..y+w, with S/D 500 either side, in nsdm (N) or nwell (P); the implant
        (lvtn, hvtp) around the gate by ``enc`` when given."""
        self.box("diff", x - 500, y, x + 650, y + w).box("poly", x, y - 200, x + 150, y + w + 200)
        m = 300 if well == "nsdm" else 400
        self.box(well, x - 200 - m, y - m, x + 350 + m, y + w + m)
        if enc is not None:
            self.box(implant, x - enc, y - enc, x + 150 + enc, y + w + enc)
        return self

    def nfet(self, x, y, lvt_enc=None):
        return self.fet(x, y, enc=lvt_enc)

    def pfet(self, x, y, hvtp_enc=None):
        return self.fet(x, y, well="nwell", implant="hvtp", enc=hvtp_enc)

    def flags(self, rule):
        return rulecheck.check_layout(self.top)["by_rule"].get(rule, 0)


def n(rule):
    return R.nm(rule)


def lvtn_width(v):
    return Lay().box("lvtn", 0, 0, v, 2000)


def lvtn_space(v):
    return Lay().box("lvtn", 0, 0, 1000, 2000).box("lvtn", 1000 + v, 0, 2000 + v, 2000)


def lvtn_area(v):             # v: the box's height (nm) over a 500 nm width; the relaxed area at 550
    return Lay().box("lvtn", 0, 0, 500, v)


def gate_enclosure(v):
    t = Lay()
    t.nfet(0, 0)
    t.box("lvtn", -n("lvtn.4b"), -v, 150 + n("lvtn.4b"), 650 + n("lvtn.4b"))
    return t


def lvtn_to_gate(v):          # a non-lvt gate below an lvtn box
    t = Lay()
    t.nfet(0, 0)
    t.box("lvtn", -1000, 650 + v, 1150, 650 + v + 1000)
    return t


def lvtn_to_psd(v):           # P S/D (diff in nwell, no poly) beside lvtn
    return Lay().box("nwell", -1000, 0, 3000, 2000).box("diff", 0, 500, 600, 1100).box("lvtn", -1500, 500, -v, 1100)


def lvtn_to_hvtp(v):
    return Lay().box("lvtn", 0, 0, 1000, 1000).box("hvtp", 1000 + v, 0, 2000 + v, 1000)


def fet_to_fet(v):            # lvt gate above a non-lvt gate (gate-width direction), the lvtn edge in between
    t = Lay()
    t.nfet(0, 0)
    top = 650 + v
    t.nfet(0, top, lvt_enc=None)
    e = n("lvtn.4b")
    t.box("lvtn", -e, top - e, 150 + e, top + 650 + e)
    return t


def fet_to_fet_sd(v):         # lvt gate beside a non-lvt gate on one diffusion (S/D direction)
    t = Lay()
    t.nfet(0, 0)
    x = 150 + v
    t.box("diff", x - 500, 0, x + 650, 650)
    t.box("poly", x, -200, x + 150, 850)
    e = n("lvtn.4b")
    t.box("lvtn", x - e, -e, x + 150 + e, 650 + e)
    return t


def fet_to_hvt(v):            # lvt N gate below an hvt P gate
    t = Lay()
    e = n("lvtn.4b")
    t.nfet(0, 0, lvt_enc=e)
    t.pfet(0, 650 + v, hvtp_enc=n("hvtp.3"))
    return t


CASES = [  # rule, builder, the relaxed value of its argument (nm): at it the rule holds, one step below it fails
    ("lvtn.1a", lvtn_width, n("lvtn.1a")),
    ("lvtn.2", lvtn_space, n("lvtn.2")),
    ("lvtn.13", lvtn_area, int(round(R["lvtn.13"] * 1e6 / 500))),
    ("lvtn.4b", gate_enclosure, n("lvtn.4b")),
    ("lvtn.3a@klayout", lvtn_to_gate, n("lvtn.3a@klayout")),
    ("lvtn.3b@klayout", lvtn_to_psd, n("lvtn.3b@klayout")),
    ("lvtn.9@klayout", lvtn_to_hvtp, n("lvtn.9@klayout")),
    ("lvtn.3a", fet_to_fet, n("lvtn.3a")),
    ("lvtn.3b", fet_to_fet_sd, n("lvtn.3b")),
    ("lvtn.9", fet_to_hvt, n("lvtn.9")),
]


@pytest.mark.parametrize("rule,build,limit", CASES, ids=[c[0] for c in CASES])
def test_relaxed_lvtn_rule_each_side_of_its_limit(rule, build, limit):
    assert build(limit).flags(rule) == 0, f"{rule} flagged at its relaxed value {limit} nm"
    assert build(limit - STEP).flags(rule) >= 1, f"{rule} not flagged {STEP} nm past {limit} nm"


def test_every_lvtn_rule_of_the_table_is_planted():
    assert {c[0] for c in CASES} == {r for r in R.rules if r.startswith("lvtn.")}


def test_sd_rule_looks_only_along_the_sd_direction():
    """lvtn.3b (0.45) is Magic's edge rule out of a non-lvt FET's S/D edges: an lvt gate straight above one, at
    lvtn.3a (0.40) but under lvtn.3b, is no lvtn.3b error."""
    assert n("lvtn.3b") > n("lvtn.3a")
    t = fet_to_fet(n("lvtn.3a"))
    assert t.flags("lvtn.3b") == 0 and t.flags("lvtn.3a") == 0


# ---------------------------------------------------------------------------------------
# the template: the lvtn band, and pd_lvt where the template has no room for it
# ---------------------------------------------------------------------------------------
N_BLOCK = ["es_and2_d3l_1", "es_aog_d3l_1", "es_aog_dom_1", "es_qmux_d3lci_1", "es_qmux_d3lin_1", "es_qmux_dom_1"]


def test_lvtn_band_heights_keep_the_rules():
    from etchsizer.cells.plan import hvtp_band, lvt_width_max, lvtn_band
    from etchsizer.tech.template import H
    lo, hi = lvtn_band()
    assert 2 * lo >= n("lvtn.2")                                  # flipped rows' bands across the VGND rail
    assert hi - H.ndiff_top == n("lvtn.4b")
    assert hvtp_band()[0] - hi >= n("lvtn.9@klayout") and H.pdiff_bottom - hi >= n("lvtn.3b@klayout")
    assert lvt_width_max() == H.ndiff_top - lo - n("lvtn.4b")


@pytest.mark.parametrize("cell", N_BLOCK)
def test_pd_lvt_is_refused_with_the_template_figures(cell):
    """No lvt N finger fits under ndiff_top (docs/decisions.md, 2026-12-18): each N-block family says so in one
    line with the widths, not 'not supported'."""
    from etchsizer.cells import library
    from etchsizer.errors import EtchError
    with pytest.raises(EtchError) as ei:
        library.build_cell(cell, {"pd_lvt": True})
    msg = str(ei.value)
    assert "\n" not in msg and "no lvt N finger fits" in msg and "0.625" in msg and "0.700" in msg, msg
    assert "not supported" not in msg


def test_or2p_refuses_pd_lvt_with_its_reason():
    from etchsizer.cells import library
    from etchsizer.errors import EtchError
    library.build_cell("es_or2p_d3l_1", {"pd_lvt": False})
    with pytest.raises(EtchError, match="has no N pull-down"):
        library.build_cell("es_or2p_d3l_1", {"pd_lvt": True})


# ---------------------------------------------------------------------------------------
# schematics and the sizing loop's canonical netlist follow pd_lvt
# ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", N_BLOCK)
def test_schematic_n_model_follows_pd_lvt(cell, tmp_path):
    from etchsizer.cells import library, schematic
    cards = lambda t: [ln.split()[5] for ln in t.splitlines() if ln.startswith("X")]
    nom = cards(schematic.render(cell, tmp_path / "n.spice").read_text())
    lvt = cards(schematic.render(cell, tmp_path / "l.spice", {"pd_lvt": True}).read_text())
    n_nom = [m for m in nom if "nfet" in m]
    assert n_nom and set(n_nom) == {"sky130_fd_pr__nfet_01v8"}
    assert [m for m in lvt if "nfet" in m] == ["sky130_fd_pr__nfet_01v8_lvt"] * len(n_nom)
    assert [m for m in lvt if "pfet" in m] == [m for m in nom if "pfet" in m]       # P devices keep their Vt
    assert library.info(cell).params["pd_lvt"] is False


def test_canonical_netlist_names_the_n_model_of_pd_lvt(monkeypatch):
    from etchsizer.cells import library
    from etchsizer.sizing import canonical
    cell = "es_and2_d3l_1"
    assert {g.model for g in canonical.build(cell).groups if "nfet" in g.model} == {"sky130_fd_pr__nfet_01v8"}
    real = library.info

    def lvt_info(name):
        ci = real(name)
        ci.params = {**ci.params, "pd_lvt": True}
        return ci
    monkeypatch.setattr(canonical, "info", lvt_info)
    assert {g.model for g in canonical.build(cell).groups if "nfet" in g.model} == {"sky130_fd_pr__nfet_01v8_lvt"}


# ---------------------------------------------------------------------------------------
# LVS holds the Vt: the layout's lvtn against the schematic's model
# ---------------------------------------------------------------------------------------
def test_lvs_matches_the_vt_and_fails_a_vt_mismatch(tmp_path):
    """test_signoff's one-nfet layout, with and without an lvtn box around its gate (lvtn.4b), against its
    schematic with either model: netgen matches the same Vt and fails the other (both ways)."""
    from test_signoff import L, NFET_SCH, W, draw_nfet
    from etchsizer.signoff import magic, netgen
    nom = draw_nfet(tmp_path / "nom.gds")
    ly = db.Layout()
    ly.read(str(nom))
    top = ly.top_cell()
    e, x0 = R["lvtn.4b"], 0.465                              # the gate: x0..x0+L, 0..W
    top.shapes(ly.layer(*gds("lvtn"))).insert(db.DBox(x0 - e, -e, x0 + L + e, W + e))
    lvt = tmp_path / "lvt.gds"
    ly.write(str(lvt))
    assert rulecheck.check_layout(top)["by_rule"].get("lvtn.4b", 0) == 0
    sch = {}
    for vt, model in (("nom", "sky130_fd_pr__nfet_01v8"), ("lvt", "sky130_fd_pr__nfet_01v8_lvt")):
        sch[vt] = tmp_path / f"{vt}.sch.spice"
        sch[vt].write_text(NFET_SCH.replace("sky130_fd_pr__nfet_01v8 ", model + " "))
    for vt, g in (("nom", nom), ("lvt", lvt)):
        ext = magic.extract(g, "nfet1", ["G", "D", "S", "VNB"], tmp_path / f"x_{vt}", rc=False)
        text = ext["lvs"].read_text()
        assert ("nfet_01v8_lvt" in text) == (vt == "lvt"), text
        for svt in ("nom", "lvt"):
            r = netgen.lvs(ext["lvs"], "nfet1", sch[svt], "nfet1", tmp_path / f"l_{vt}_{svt}")
            assert r["match"] == (vt == svt), (vt, svt, r["verdict"])


# ---------------------------------------------------------------------------------------
# lvt variants in a run folder (the committed params untouched)
# ---------------------------------------------------------------------------------------
def test_lvt_variant_in_a_run_folder(tmp_path, monkeypatch):
    """variants.lvt_variant writes es_and2_d3l_lvt_1 for $ETCHSIZER_CELL_PATH: it is a cell of its own with
    pd_lvt: true and an lvt schematic; its build stage fails with the template's figures (nothing is signed off
    until the template has room, docs/decisions.md 2026-12-18)."""
    from etchsizer.cells import library, schematic, variants
    from etchsizer.cells.registry import CELL_PATH_ENV
    from etchsizer.errors import EtchError
    from etchsizer.signoff import check
    name = variants.lvt_variant("es_and2_d3l_1", tmp_path / "var")
    assert name == "es_and2_d3l_lvt_1"
    monkeypatch.setenv(CELL_PATH_ENV, str(tmp_path / "var"))
    ci = library.info(name)
    assert ci.typed.pd_lvt is True and library.info("es_and2_d3l_1").typed.pd_lvt is False
    text = schematic.render(name, tmp_path / "s.spice").read_text()
    assert f".subckt {name} " in text and "nfet_01v8_lvt" in text
    with pytest.raises(EtchError, match="no lvt N finger fits"):
        check.build(name)
    with pytest.raises(EtchError, match="has no pd_lvt"):
        variants.lvt_variant("es_inv_1", tmp_path / "var")
