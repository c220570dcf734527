"""The library report (issue 7) and the kit reference bench (issue 4): the parts that decide numbers."""
from __future__ import annotations

import re

import copy

import pytest

from etchsizer.report import kitref, library as libreport
from etchsizer.errors import EtchError


def _arc(pin, edge, d, e):
    t = [[0.0, 0.0], [0.0, d]]
    return {"arc": {"pin": pin, "out_edge": edge}, "key": f"{pin}:{edge}", "delay": t,
            "energy": [[0.0, 0.0], [0.0, e]]}


def test_point_takes_the_worst_arc_and_one_cycle_of_energy():
    r = {"slew_index": [0.01, 0.05], "load_index": [0.0005, 0.005],
         "arcs": [_arc("A", "rise", 0.100, 0.010), _arc("A", "fall", 0.080, 0.020),
                  _arc("B", "rise", 0.150, 0.500), _arc("B", "fall", 0.090, 0.030), _arc("B", "fall", 0.095, 0.040)]}
    p = libreport.point(r, 1.8)
    assert p["arc"] == "B:rise" and p["delay_ps"] == 150.0
    # the largest rise and fall energies over all arcs + C V^2 (5 fF x 1.8^2 = 16.2 fJ)
    assert p["energy_fj"] == pytest.approx(500 + 40 + 16.2)
    # a cell whose output has only one edge has no cycle energy
    r["arcs"] = [_arc("A", "rise", 0.1, 0.01)]
    assert libreport.point(r, 1.8)["energy_fj"] is None


def test_paper_ratios_are_recomputed_from_its_numbers(monkeypatch):
    from etchsizer.block import report
    p = libreport.paper()["paper"]
    assert p["qmux_area_dom_over_d3l"] == round(251.64 / 231.14, 2)
    assert p["power_dom_over_d3l_zeros"] == round(1.08 / 0.67, 2)
    assert p["evaluation_dom_over_d3l"] == round(2380 / 1843, 2)
    # planted: another number in the paper's table changes the ratio
    planted = copy.deepcopy(report.PAPER)
    planted["table3_ps"]["dom"]["evaluation"] = 1843
    monkeypatch.setattr(report, "PAPER", planted)
    assert libreport.paper()["paper"]["evaluation_dom_over_d3l"] == 1.0


def test_inverter_input_is_the_gate_of_the_output_stage():
    text = "\n".join(["X0 X.t0 a_27_297.t5 VPWR.t2 VPB.t1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
                      "X1 X.t1 a_27_297.t4 VGND.t2 VNB.t3 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                      "X2 a_27_297.t1 B1.t0 a_109_47.t1 VNB.t1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"])
    assert kitref.inverter_input(text, "X") == "a_27_297.t4"
    with pytest.raises(EtchError, match="no device drives"):
        kitref.inverter_input(text, "Y")


def _mux_routed(load_pf):
    """A planted report/routed.collect result: one row at the point load and one at ``load_pf``."""
    rows = [{"pin": "A0", "out_edge": "rise", "load_pf": 0.005, "ours_ps": 150.0, "kit_ps": 155.0, "ratio": 150 / 155}]
    if load_pf:
        rows.append({"pin": "A0", "out_edge": "rise", "load_pf": load_pf, "ours_ps": 260.0, "kit_ps": 200.0, "ratio": 1.3})
    worst = max(rows, key=lambda r: r["ratio"])
    blocks = {"shifter_d3l": {"spef": "x.spef", "nets": 8, "worst": {"net": "m_6", "total_pf": load_pf, "wire_pf": 0.007,
                                                                    "pins_pf": load_pf - 0.007}}} if load_pf else {}
    ld = {"cell": "es_mux2_1", "load_pf": load_pf, "design": "shifter_d3l", "net": "m_6", "blocks": blocks,
          "missing": [] if load_pf else ["shifter_d3l", "shifter_dom"]}
    return {"routed_load": ld, "cell": "es_mux2_1", "kit": "sky130_fd_sc_hd__mux2_1", "pins": ["A0", "A1"],
            "slew_ns": 0.05, "loads_pf": [0.005] + ([load_pf] if load_pf else []),
            "corners": {"tt": {"rows": rows, "limit": 1.2, "passed": worst["ratio"] <= 1.2, "worst": worst}}}


def test_markdown_states_every_section():
    cell = {"area_um2": 10.0, "sites": 2, "transistors": 4, "magic_drc": "0", "klayout_drc": "0", "relaxed": "0",
            "lvs": "match", "sim_tt": "pass", "sim_ss": "pass", "margins_ff": "-", "hold_ff100": "-",
            "kit": "sky130_fd_sc_hd__inv_1", "kit_area_um2": 3.75}
    pt = {"delay_ps": 20.0, "arc": "A:fall", "energy_fj": 5.0}
    d = {"cells": {"es_inv_1": cell}, "point": {"slew_ns": 0.05, "load_pf": 0.005},
         "bench": {"sessions": 4, "sims": 40, "wall_s": 1.0, "tt": {"es_inv_1": pt, "sky130_fd_sc_hd__inv_1": dict(pt, delay_ps=10.0)},
                   "ss": {}},
         "qmux": {"tt": {"es_qmux_d3lin_1": {"precharge_ps": 1.0, "eval_ps": 2.0, "energy_fj": 3.0, "energy_idle_fj": 0.5,
                                             "load_ff": 5.0, "slew_ps": 50.0}}},
         "paper": libreport.paper(), "ci": None, "wall_s": 2.0, "mux_routed": _mux_routed(0.0157)}
    d["cells"]["es_qmux_d3lin_1"] = dict(cell, kit="sky130_fd_sc_hd__a22o_1")
    md = libreport.markdown(d)
    for head in ("## Cells", "## Delay and energy beside the kit", "## es_mux2_1 A -> Y beside sky130_fd_sc_hd__mux2_1",
                 "## The qmux forms", "## The paper's ratios", "## CI stage times"):
        assert head in md
    # both loads, both cells and the ratio; the routed load and where it was found; the verdict
    assert "| tt | A0 | rise | 5.00 | 150.0 | 155.0 | 0.968 |" in md and "| tt | A0 | rise | 15.70 | 260.0 | 200.0 | 1.300 |" in md
    assert "15.70 fF (shifter_d3l, net m_6)" in md and "tt: 1.300 (A0 rise at 15.70 fF), FAIL" in md
    # without a routed shifter the report says so and measures the point load only
    md = libreport.markdown(dict(d, mux_routed=_mux_routed(None)))
    assert "No routed shifter block in build/block (shifter_d3l, shifter_dom)" in md
    assert "| tt | A0 | rise | 5.00 | 150.0 | 155.0 | 0.968 |" in md and "tt: 0.968 (A0 rise at 5.00 fF), pass" in md
    assert "| es_inv_1 | A:fall | 20.0 | 5.00 | inv_1 | A:fall | 10.0 | 5.00 | 2.00 | 1.00 |" in md
    assert "| es_inv_1 | 10.0 (2) | 4 |" in md and "| 2.67 |" in md    # area ratio 10 / 3.75
    assert "run `make test` before `make report`" in md


PERSIAN_DIGITS = str.maketrans("۰۱۲۳۴۵۶۷۸۹", "0123456789")


def _seed_document(title: str) -> list[str]:
    """The lines of the reference document titled ``title``: ../shared/seeds/INDEX.md names its file."""
    from etchsizer.tools import PROJECT
    seeds = PROJECT.parent / "shared" / "seeds"
    index = (seeds / "INDEX.md").read_text(encoding="utf-8", errors="replace")
    parts = re.split(r"^## ", index, flags=re.M)
    part = [p for p in parts[1:] if p.startswith(title)]
    assert len(part) == 1, f"INDEX.md has no (or more than one) section titled {title!r}"
    m = re.search(r"^- file: `([^`]+)`", part[0], re.M)
    assert m, f"INDEX.md's section {title!r} names no file"
    return (seeds / m.group(1)).read_text(encoding="utf-8", errors="replace").splitlines()


def _table(lines: list[str], k: int) -> list[float]:
    """The numbers of table ``k``: its rows (the tab-separated lines after its caption, جدول k:),
    Persian digits read as ASCII and '/' as the decimal point (as the paper prints them)."""
    cap = f"جدول {str(k).translate(str.maketrans('0123456789', '۰۱۲۳۴۵۶۷۸۹'))}:"
    starts = [i for i, ln in enumerate(lines) if ln.strip().startswith(cap)]
    assert len(starts) == 1, f"table {k}'s caption {cap!r} found {len(starts)} times"
    body = []
    for ln in lines[starts[0] + 1:]:      # its rows: the first run of tab-separated lines after the caption
        if "\t" in ln:
            body.append(ln)
        elif body and ln.strip():
            break
        elif ln.strip().startswith(("جدول", "شکل", "#")):
            break
    text = " ".join(body).translate(PERSIAN_DIGITS)
    return [float(x.replace("/", ".")) for x in re.findall(r"(?<![\w$^{])\d+(?:/\d+)?(?![\w}])", text)]


def _leaves(d) -> list[float]:
    return [x for v in d.values() for x in (_leaves(v) if isinstance(v, dict) else [v])]


def test_paper_is_cited_by_title_and_its_tables_hold_its_numbers():
    """The paper is cited by its title and its tables (never a file name or a line): every number of
    block.report.PAPER stands in the table its entry cites, found by the table's caption in the document that
    ../shared/seeds/INDEX.md names; the process the reports state stands in the section they cite."""
    from etchsizer.block import report as blockreport
    from etchsizer.tools import PROJECT
    lines = _seed_document(blockreport.PAPER_TITLE)
    assert set(blockreport.PAPER_TABLES) == set(blockreport.PAPER)
    for key, k in blockreport.PAPER_TABLES.items():
        nums = _table(lines, k)
        missing = [v for v in _leaves(blockreport.PAPER[key]) if v != 0 and v not in nums]
        assert not missing, f"PAPER[{key!r}] cites table {k}, which does not hold {missing} (it holds {nums})"
    # planted: a number not in the table it cites is found out (Table 3's 418 ps read as 481)
    assert 481.0 not in _table(lines, 3) and 418.0 in _table(lines, 3)
    # the process, in the section cited (the abstract: چکیده)
    assert blockreport.PAPER_PROCESS_WHERE == "Abstract"
    h = [i for i, ln in enumerate(lines) if ln.strip() == "### چکیده"]
    assert len(h) == 1
    nxt = next(i for i in range(h[0] + 1, len(lines)) if lines[i].startswith("#"))
    abstract = " ".join(lines[h[0]:nxt])
    assert "CMOS 5V, 0.6" in abstract and blockreport.PAPER_PROCESS == "0.6 um 5 V CMOS"
    md = (PROJECT / "reports" / "library.md").read_text()
    cite = (f"{blockreport.PAPER_TITLE}, Tables 1-3; its chip is {blockreport.PAPER_PROCESS}, "
            f"{blockreport.PAPER_PROCESS_WHERE}")
    assert cite in md, "the library report does not cite the paper by its title, tables and section"
    assert "0.18 um" not in md
    qm = {"precharge_ps": 1.0, "eval_ps": 2.0, "energy_fj": 3.0, "energy_idle_fj": 0.5, "load_ff": 5.0, "slew_ps": 50.0}
    d = {"cells": {}, "point": {"slew_ns": 0.05, "load_pf": 0.005},
         "bench": {"sessions": 0, "sims": 0, "wall_s": 0.0, "tt": {}, "ss": {}},
         "qmux": {"tt": {"es_qmux_d3lin_1": qm}}, "paper": libreport.paper(), "ci": None, "wall_s": 0.0,
         "mux_routed": _mux_routed(None)}
    assert cite in libreport.markdown(d)   # the generator writes the same words


def test_no_source_cites_the_seeds_by_file_or_line():
    """No source, report or doc of ours names a seed file (INDEX.md, the index, may be named): cite by title and
    section. A line number alone cannot be told from other numbers; the citation test above pins the one citation
    the reports make."""
    from etchsizer.tools import PROJECT
    seeds = PROJECT.parent / "shared" / "seeds"
    names = [p.name for p in seeds.iterdir() if p.name != "INDEX.md"]
    assert names
    bad = []
    roots = [PROJECT / d for d in ("etchsizer", "reports", "docs", "tests", "cells")] + [PROJECT / "README.md"]
    for root in roots:
        for f in ([root] if root.is_file() else sorted(root.rglob("*"))):
            if not f.is_file() or f.suffix not in (".py", ".md", ".yaml", ".json", ".txt", ".v", ".spice"):
                continue
            text = f.read_text(errors="replace")
            for n in names:
                if n in text:
                    bad.append(f"{f.relative_to(PROJECT)}: {n}")
            if re.search(r"shared" r"/seeds/(?!INDEX\.md)[^\s,;)`]+", text):
                bad.append(f"{f.relative_to(PROJECT)}: a path into shared/seeds")
    assert not bad, bad


def test_libdiff_reports_each_figure_as_new_over_old(tmp_path):
    """reports/char_moves.md's tool: a file against itself gives 1.000 everywhere; a planted halving of one
    cell's input capacitances gives 0.500 in that cell's capacitance column only."""
    import re
    from etchsizer.char import libdiff
    from etchsizer.tools import PROJECT
    lib = PROJECT / "views" / "etchsizer__tt_025C_1v80.lib"
    same = libdiff.table(lib, lib)
    rows = [l for l in same.splitlines() if l.startswith("| es_inv_1 |")]
    assert rows == ["| es_inv_1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |"]
    text = lib.read_text()
    i = text.index('cell ("es_inv_1")')
    j = text.index('cell ("es_inv_2")')
    cell = re.sub(r"(\bcapacitance : )([0-9.eE+-]+);", lambda m: f"{m.group(1)}{float(m.group(2)) / 2!r};", text[i:j])
    planted = tmp_path / "planted.lib"
    planted.write_text(text[:i] + cell + text[j:])
    t = libdiff.table(lib, planted)
    assert "| es_inv_1 | 0.500 | 1.000 | 1.000 | 1.000 | 1.000 |" in t.splitlines()
    assert "| es_inv_2 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |" in t.splitlines()


def _repo_with_reports(tmp_path, files: dict) -> tuple:
    """A throwaway git repository whose one commit holds ``files`` (path: text); returns (repo, commit)."""
    import subprocess
    repo = tmp_path / "repo"
    for path, text in files.items():
        (repo / path).parent.mkdir(parents=True, exist_ok=True)
        (repo / path).write_text(text)
    git = lambda *a: subprocess.run(["git", "-C", str(repo), *a], capture_output=True, text=True, check=True)
    git("init", "-q")
    git("add", "-A")
    git("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "planted reports")
    return repo, git("rev-parse", "HEAD").stdout.strip()


def test_before_and_after_sets_a_commits_figures_beside_this_runs(tmp_path):
    """reports/library.md's before/after section: the figures of an earlier commit (its committed
    library.json and dynamic_cells.md, read with git; planted in a throwaway repository) beside this run's and
    the kit's, and the hs sites of the kit cell."""
    import json
    from etchsizer.report import before
    lib = {"cells": {"es_and2_1": {"sites": 9, "area_um2": 14.3856}},
           "bench": {"tt": {"es_and2_1": {"delay_ps": 127.9, "energy_fj": 43.56}}, "wall_s": 1.0}}
    dyn = ("| cell | area um2 (sites) | delay tt / ss ps | precharge tt / ss ps | energy tt / ss fJ | m | f |\n"
           "|---|---|---|---|---|---|---|\n"
           "| es_and2_d3l_1 | 27.1728 (17) | 101.8 / 141.5 | 187.8 / 265.9 | 70.84 / 56.61 | pass | none |\n")
    repo, rev = _repo_with_reports(tmp_path, {"reports/library.json": json.dumps(lib),
                                              "reports/dynamic_cells.md": dyn})
    prev = before.figures(rev, repo)
    assert prev["cells"]["es_and2_1"]["sites"] == 9 and prev["cells"]["es_and2_1"]["tt"]["delay_ps"] == 127.9
    assert prev["dynamic"]["es_and2_d3l_1"]["sites"] == 17           # from its dynamic_cells.md table
    assert prev["dynamic"]["es_and2_d3l_1"]["energy_tt_fj"] == 70.84
    hs = before.hs_sizes()
    assert before.hs_sites("sky130_fd_sc_hd__and2_1", hs, 0.48) == 5
    assert before.hs_sites("sky130_fd_sc_hd__mux2_1", hs, 0.48) == 9
    assert before.hs_sites("sky130_fd_sc_hd__nokit_1", hs, 0.48) is None
    cell = {"area_um2": 9.5904, "sites": 6, "kit": "sky130_fd_sc_hd__and2_1", "kit_hs_sites": 5}
    d = {"cells": {"es_and2_1": cell}, "before": prev,
         "bench": {"tt": {"es_and2_1": {"delay_ps": 100.0, "energy_fj": 40.0},
                          "sky130_fd_sc_hd__and2_1": {"delay_ps": 169.8, "energy_fj": 35.87}}}}
    md = "\n".join(libreport.before_after(d))
    assert "| es_and2_1 | 9 -> 6 | 5 | 127.9 -> 100.0 | 43.56 -> 40.00 | and2_1 | 169.8 | 35.87 |" in md
    assert libreport.before_after(dict(d, before=None)) == []
    with pytest.raises(EtchError, match=r"no such commit.*full history") as e:
        before.figures("0000000000000000000000000000000000000000", repo)
    assert "\n" not in str(e.value)
    empty, rev2 = _repo_with_reports(tmp_path / "e", {"README": "no reports\n"})
    with pytest.raises(EtchError, match="reports/library.json is not in that commit"):
        before.figures(rev2, empty)


def test_dynamic_md_table_is_read_back():
    from etchsizer.report import before
    text = ("| cell | area um2 (sites) | delay tt / ss ps | precharge tt / ss ps | energy tt / ss fJ | m | f |\n"
            "|---|---|---|---|---|---|---|\n"
            "| es_x_1 | 27.1728 (17) | 101.8 / 141.5 | 187.8 / 265.9 | 70.84 / 56.61 | pass | none |\n"
            "| es_y_1 | not checked | | | | | |\n")
    assert before.parse_dynamic_md(text) == {"es_x_1": {
        "area_um2": 27.1728, "sites": 17, "delay_tt_ps": 101.8, "delay_ss_ps": 141.5, "precharge_tt_ps": 187.8,
        "precharge_ss_ps": 265.9, "energy_tt_fj": 70.84, "energy_ss_fj": 56.61}}
