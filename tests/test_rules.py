"""The relaxed rule table (etchsizer/data/rules.yaml) and the layer map (layers.yaml)
checked against the sky130A kit's own files.

* every rule's ``min`` is found, as a number, in the kit's KLayout deck or Magic tech file
  under that rule's name (or is on a short allow-list whose evidence is itself checked);
* relaxed = min + margin, and every rule that takes a margin has a positive one;
* the loader refuses bad tables with a one-line EtchError naming the problem;
* every layer in layers.yaml has the [layer, datatype] of its name in the kit's sky130A.lyp.

The kit is required: nothing here is skipped when it is missing.
"""
from __future__ import annotations

import os
import re
import xml.etree.ElementTree as ET
from functools import lru_cache
from pathlib import Path

import pytest
import yaml

from etchsizer.errors import EtchError
from etchsizer.tech.rules import KINDS_WITH_MARGIN, RULES, RULES_FILE, Rules
from etchsizer.tech.layers import LAYERS_FILE

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / "sky130A" / "libs.tech"
KLAYOUT_DECK = TECH / "klayout" / "drc" / "sky130A_mr.drc"
KLAYOUT_DECK_FULL = TECH / "klayout" / "drc" / "sky130A.lydrc"   # the kit's other deck (has hvtp.3)
MAGIC_TECH = TECH / "magic" / "sky130A.tech"
LYP = TECH / "klayout" / "tech" / "sky130A.lyp"


def kit_file(p: Path) -> Path:
    if not p.is_file():
        pytest.fail(f"kit file {p} is missing: set PDK_ROOT to the folder holding sky130A")
    return p


# ---------------------------------------------------------------------------------------
# Reading the kit's rule decks: rule name -> set of numbers (um, or um^2 for areas)
# ---------------------------------------------------------------------------------------
# Numbers are kept as integers in nm (nm^2 for areas would overflow nothing, but we only
# need exact comparison): a value v um is stored as round(v * 1e6) "micro-um" so that
# 0.0561 um^2, 0.125 um and 15 um all compare exactly.
def q(v: float) -> int:
    return int(round(float(v) * 1_000_000))


# Magic's rule names -> the KLayout deck's names (which the table uses).
MAGIC_ALIASES = [
    (re.compile(r"^diff/tap\.(.+)$"), r"difftap.\1"),
    (re.compile(r"^met1\.(.+)$"), r"m1.\1"),
    (re.compile(r"^met2\.(.+)$"), r"m2.\1"),
    (re.compile(r"^mcon\.(.+)$"), r"ct.\1"),
]


def magic_to_klayout(name: str) -> str:
    for pat, rep in MAGIC_ALIASES:
        if pat.match(name):
            return pat.sub(rep, name)
    return name


def normalise_expr(expr: str) -> str:
    """'licon.9 + psdm.5a' with names aliased and single spaces: the key of a compound rule."""
    parts = re.split(r"\s*([+\-*])\s*", expr.strip())
    return " ".join(magic_to_klayout(p) if i % 2 == 0 else p for i, p in enumerate(parts))


UM_IN_TEXT = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?)\s*um")


def _add(table: dict[str, set[int]], name: str, values) -> None:
    table.setdefault(name, set()).update(v for v in values if v != 0)


@lru_cache(maxsize=None)
def klayout_numbers() -> dict[str, frozenset[int]]:
    """Every `.output("name", ...)` statement of the KLayout deck: the numbers on its line.

    The deck splits some rules into sub-checks named with a one-letter suffix
    (`ct.1_a` min width of mcon, `via.1a_a` min width of via): those count for the rule too.
    Zero is never taken as evidence (it appears in ranges such as with_area(0..0.083)).
    """
    out: dict[str, set[int]] = {}
    lines = kit_file(KLAYOUT_DECK).read_text().splitlines() + kit_file(KLAYOUT_DECK_FULL).read_text().splitlines()
    for line in lines:
        code = line.split("#", 1)[0] if not line.lstrip().startswith("#") else ""
        m = re.search(r"\.output\(\s*[\"']([^\"']+)[\"']", code)
        if not m:
            continue
        name = m.group(1).strip()
        nums = {q(x) for x in re.findall(r"(?<![\w.])(\d+(?:\.\d+)?)", code)}
        # (the look-behind skips the digits of names such as poly.2 / m1.6); also take
        # every "<number>um" of the message text
        nums |= {q(x) for x in UM_IN_TEXT.findall(code)}
        _add(out, name, nums)
        sub = re.match(r"^(.+)_[a-z]$", name)
        if sub:
            _add(out, sub.group(1), nums)
    return {k: frozenset(v) for k, v in out.items()}


def magic_statements() -> list[str]:
    """The DRC section of the Magic tech file, one statement per item (continuations joined)."""
    text = kit_file(MAGIC_TECH).read_text()
    m = re.search(r"^drc\s*$(.*?)^end\s*$", text, re.M | re.S)
    assert m, f"no 'drc' section found in {MAGIC_TECH}"
    stmts, cur = [], ""
    for raw in m.group(1).splitlines():
        line = raw.rstrip()
        if not cur and line.lstrip().startswith("#"):
            continue
        if line.endswith("\\"):
            cur += line[:-1] + " "
            continue
        cur += line
        if cur.strip():
            stmts.append(cur.strip())
        cur = ""
    if cur.strip():
        stmts.append(cur.strip())
    return stmts


@lru_cache(maxsize=None)
def magic_numbers() -> dict[str, frozenset[int]]:
    """For each DRC statement whose message names a rule in parentheses: its values.

    Distances are in nm (scalefactor 10 with 10 nm lambda); in an `area` statement the
    first number is the area in nm^2.  Numbers written in the message as "<n>um" count too
    ("must be < 15.0um (LU.2)").  Zero is never taken as evidence (cifmaxwidth X 0 is an
    is-empty check, edge4way's 0 0 are unused corner fields).
    A compound name "(licon.9 + psdm.5a)" is stored under its whole normalised expression.
    """
    out: dict[str, set[int]] = {}
    for st in magic_statements():
        qm = re.search(r'"(.*?)(?:"|$)', st)
        if not qm:
            continue
        msg = qm.group(1)
        names = re.findall(r"\(([^()]*\d[^()]*)\)", msg)
        if not names:
            continue
        expr = names[-1].strip()
        head = st[: qm.start()].split()
        nums: set[int] = set()
        ints = [t for t in head[1:] if re.fullmatch(r"\d+", t)]
        if head and head[0] == "area" and ints:
            nums.add(q(int(ints[0]) / 1e6))  # nm^2 -> um^2
            ints = ints[1:]
        nums |= {q(int(t) / 1000) for t in ints}
        nums |= {q(x) for x in UM_IN_TEXT.findall(msg)}
        if re.search(r"\s[+\-*]\s", expr):
            _add(out, normalise_expr(expr), nums)
        else:
            _add(out, magic_to_klayout(expr), nums)
    return {k: frozenset(v) for k, v in out.items()}


DECKS = {"klayout": klayout_numbers, "magic": magic_numbers}


def deck_numbers(name: str) -> set[int]:
    """The numbers of rule ``name`` in both decks; a key ``NAME@klayout`` or ``NAME@magic`` (the table's form for
    a rule whose name the two decks give different meanings) takes rule NAME of that deck only."""
    if "@" in name:
        base, deck = name.split("@", 1)
        assert deck in DECKS, f"{name}: unknown deck '{deck}' (use {sorted(DECKS)})"
        return set(DECKS[deck]().get(base, ()))
    return set(klayout_numbers().get(name, ())) | set(magic_numbers().get(name, ()))


def compound_numbers(name: str, what: str) -> set[int]:
    """Numbers of a Magic compound rule (e.g. 'licon.9 + psdm.5a') that the table entry
    itself declares, by quoting the compound in parentheses in its `what` text, and whose
    first term is the entry's name."""
    found: set[int] = set()
    for expr in re.findall(r"\(([^()]*)\)", what):
        key = normalise_expr(expr)
        if key.split(" ")[0] == name and " " in key:
            found |= set(magic_numbers().get(key, ()))
    return found


# Table minima that are not a number under that rule's name in either deck.  Each entry
# states where the number comes from and carries a check of that evidence in the kit file.
def _magic_tech_text() -> str:
    return kit_file(MAGIC_TECH).read_text()


def _li5_directional_only() -> bool:
    # li.5 exists only as "surround <contact>/li *li... 80 directional": 0.08 on two
    # opposite sides, no minimum (0) on the other two; no absence_illegal surround for li.5
    st = [s for s in magic_statements() if "(li.5)" in s and s.startswith("surround")]
    return bool(st) and all(re.search(r"\s80\s+directional\s", s) for s in st)


def _ct4_covered_only() -> bool:
    # KLayout ct.4 is "mconnotace.not(li)" (mcon must be covered by li: enclosure 0) and
    # Magic makes mcon and li coincide ("exact_overlap mcon/li"); no positive number.
    kl = kit_file(KLAYOUT_DECK).read_text()
    return ('mconnotace.not(li).output("ct.4"' in kl
            and re.search(r"^\s*exact_overlap\s+mcon/li\s*$", _magic_tech_text(), re.M) is not None)


ALLOWED = {
    "li.5o": (0.0, "li.5 is only a 'directional' surround of 80 nm in Magic (two opposite sides); "
                   "the other sides have no minimum: 0",
              _li5_directional_only),
    "ct.4": (0.0, "KLayout ct.4 only requires mcon covered by li (mconnotace.not(li)); Magic "
                  "draws them coincident ('exact_overlap mcon/li'): enclosure 0",
             _ct4_covered_only),
}


def test_decks_parse():
    """The deck readers find the rules we know are there (guards against a parser that
    silently finds nothing)."""
    kl, mg = klayout_numbers(), magic_numbers()
    assert q(0.21) in kl["poly.2"] and q(0.21) in mg["poly.2"]
    assert q(0.27) in mg["difftap.3"]            # diff/tap.3
    assert q(0.0561) in mg["li.6"] and q(0.0561) in kl["li.6"]
    assert q(15.0) in mg["LU.2"]                  # message text "< 15.0um (LU.2)"
    assert q(0.235) in mg["licon.9 + psdm.5a"]    # compound, over a continuation line
    assert q(0.03) in mg["via.5a - via.4a"]
    assert q(0.17) in kl["ct.1"]                  # via ct.1_a
    assert "poly.2" not in ALLOWED


def test_minima_match_the_kit():
    rules = RULES.rules
    missing, stale = [], []
    for name, r in sorted(rules.items()):
        want = q(r.minimum)
        if name in ALLOWED:
            value, why, evidence = ALLOWED[name]
            assert q(value) == want, f"{name}: table min {r.minimum} but allow-list says {value} ({why})"
            assert evidence(), f"{name}: the allow-list evidence is no longer in the kit ({why})"
            if want in deck_numbers(name) | compound_numbers(name, r.what):
                stale.append(name)
            continue
        if want in deck_numbers(name) or want in compound_numbers(name, r.what):
            continue
        found = sorted(v / 1e6 for v in deck_numbers(name))
        missing.append(f"{name}: table min {r.minimum}, decks have {found or 'no such rule'}")
    assert not missing, "minima not found in the kit's rule decks:\n  " + "\n  ".join(missing)
    assert not stale, f"allow-listed rules now found in the decks, drop them from ALLOWED: {stale}"
    assert set(ALLOWED) <= set(rules), f"allow-list names rules not in the table: {set(ALLOWED) - set(rules)}"


# Every lvtn rule of the two decks, by the table key that stands for it, or the reason it does not apply.
LVTN_ROWS = {
    ("klayout", "lvtn.1"): "lvtn.1a", ("klayout", "lvtn.1a"): "lvtn.1a", ("klayout", "lvtn.2"): "lvtn.2",
    ("klayout", "lvtn.3a"): "lvtn.3a@klayout", ("klayout", "lvtn.3b"): "lvtn.3b@klayout",
    ("klayout", "lvtn.4b"): "lvtn.4b", ("klayout", "lvtn.9"): "lvtn.9@klayout", ("klayout", "lvtn.13"): "lvtn.13",
    ("klayout", "lvtn.12"): None,          # lvtn to nwell inside areaid.ce (SRAM core): we draw no areaid.ce
    ("magic", "lvtn.10 + lvtn.4b"): None,  # nwell overlap of an MV varactor: we draw no varactor
    ("magic", "lvtn.3a"): "lvtn.3a", ("magic", "lvtn.3b"): "lvtn.3b", ("magic", "lvtn.9"): "lvtn.9",
}


def test_every_kit_lvtn_rule_has_a_row():
    """Each lvtn rule either deck names has its table row (whose minimum test_minima_match_the_kit checks), or is
    listed above as not applying; a rule the kit adds is caught here."""
    found = {(deck, n) for deck, f in DECKS.items() for n in f() if n.startswith("lvtn.")}
    assert found == set(LVTN_ROWS), f"kit lvtn rules changed: {sorted(found ^ set(LVTN_ROWS))}"
    for (deck, n), key in LVTN_ROWS.items():
        if key is not None:
            assert key in RULES.rules, f"{deck} {n}: no table row {key}"
            assert RULES.rule(key).minimum * 1e6 in {float(v) for v in DECKS[deck]()[n]}, (deck, n, key)


def test_deck_qualified_key_reads_one_deck():
    """lvtn.3a is 0.36 in Magic (FET to FET) and 0.18 in the KLayout deck (lvtn to gate): each key finds only
    its own deck's number."""
    assert q(0.36) in deck_numbers("lvtn.3a") and q(0.18) in deck_numbers("lvtn.3a")
    assert q(0.18) in deck_numbers("lvtn.3a@klayout") and q(0.36) not in deck_numbers("lvtn.3a@klayout")
    assert q(0.36) in deck_numbers("lvtn.3a@magic") and q(0.18) not in deck_numbers("lvtn.3a@magic")


# ---------------------------------------------------------------------------------------
# relaxed values and margins
# ---------------------------------------------------------------------------------------
def test_relaxed_is_min_plus_margin():
    raw = yaml.safe_load(RULES_FILE.read_text())["rules"]
    assert set(raw) == set(RULES.rules)
    for name, e in raw.items():
        r = RULES.rule(name)
        assert r.minimum == pytest.approx(float(e["min"]))
        assert r.margin == pytest.approx(float(e["margin"]))
        if r.kind == "maximum":
            assert RULES[name] == pytest.approx(r.minimum - r.margin), name
            assert RULES[name] < r.minimum, name
        else:
            assert RULES[name] == pytest.approx(r.minimum + r.margin), name
        assert RULES.nm(name) == round(RULES[name] * 1000)


def test_margins_positive():
    for name, r in RULES.rules.items():
        if r.kind in KINDS_WITH_MARGIN:
            assert r.margin > 0, f"{name} ({r.kind}) has margin {r.margin}"
            assert RULES[name] > r.minimum, name
        elif r.kind == "exact":
            assert r.margin == 0, name
            assert RULES[name] == r.minimum, name


def test_template_honours_the_table():
    # the real table loads (so its template passes the loader's own checks)
    rs = Rules.load(RULES_FILE)
    t = rs.t
    assert t("well_edge") - t("ndiff_top") >= rs["difftap.9"]
    assert t("pdiff_bottom") - t("well_edge") >= rs["difftap.8"]


# ---------------------------------------------------------------------------------------
# bad tables are refused
# ---------------------------------------------------------------------------------------
def real_table() -> dict:
    return yaml.safe_load(RULES_FILE.read_text())


def write(tmp_path: Path, data, name="rules.yaml") -> Path:
    p = tmp_path / name
    p.write_text(data if isinstance(data, str) else yaml.safe_dump(data, sort_keys=False))
    return p


def refused(path: Path, *fragments: str) -> str:
    with pytest.raises(EtchError) as ei:
        Rules.load(path)
    msg = str(ei.value)
    assert "\n" not in msg, f"error message is not one line: {msg!r}"
    for f in fragments:
        assert f in msg, f"{f!r} not in error message {msg!r}"
    return msg


def test_real_table_copy_loads(tmp_path):
    """The base of the bad-table tests is itself accepted (so each refusal is due to its fault)."""
    rs = Rules.load(write(tmp_path, real_table()))
    assert rs["poly.2"] == RULES["poly.2"]


def test_negative_margin_refused(tmp_path):
    d = real_table()
    d["rules"]["poly.2"]["margin"] = -0.01
    refused(write(tmp_path, d), "poly.2", "margin")


def test_zero_margin_on_spacing_refused(tmp_path):
    d = real_table()
    d["rules"]["m1.2"]["margin"] = 0.0
    refused(write(tmp_path, d), "m1.2", "spacing")


def test_unknown_field_refused(tmp_path):
    d = real_table()
    d["rules"]["li.1"]["maxx"] = 1.0
    refused(write(tmp_path, d), "li.1", "maxx")


def test_unknown_kind_refused(tmp_path):
    d = real_table()
    d["rules"]["li.3"]["kind"] = "spacin"
    refused(write(tmp_path, d), "li.3", "spacin")


def test_missing_rules_section_refused(tmp_path):
    d = real_table()
    del d["rules"]
    refused(write(tmp_path, d), "'rules:'")


def test_off_grid_relaxed_refused(tmp_path):
    d = real_table()
    d["rules"]["poly.2"]["margin"] = 0.032  # 0.21 + 0.032 = 0.242
    refused(write(tmp_path, d), "poly.2", "0.242", "grid")


def test_invalid_yaml_refused(tmp_path):
    p = write(tmp_path, "grid: 0.005\nrules:\n  poly.2: {kind: spacing, min: 0.21, margin: [0.03\n")
    refused(p, str(p), "not valid YAML")


def test_margin_on_exact_rule_refused(tmp_path):
    d = real_table()
    d["rules"]["licon.1"]["margin"] = 0.01
    refused(write(tmp_path, d), "licon.1", "exact")


def test_template_breaking_its_rules_refused(tmp_path):
    d = real_table()
    # N-diffusion top only 0.2 um below the nwell edge: breaks difftap.9 (0.34 + margin)
    d["template"]["well_edge"] = round(d["template"]["ndiff_top"] + 0.2, 3)
    refused(write(tmp_path, d), "template", "difftap.9")


@pytest.mark.parametrize("dy", [0.005, -0.005])
def test_side_contact_slack_is_stated_exactly(tmp_path, dy):
    """The side-extended gate contact binds li.3 and licon.9 together (slack 0): a P diffusion moved
    5 nm either way opens or closes that slack, and the table's stated slack no longer holds."""
    d = real_table()
    d["template"]["pdiff_bottom"] = round(d["template"]["pdiff_bottom"] + dy, 3)
    refused(write(tmp_path, d), "template", "side_contact_slack")


def test_unknown_rule_name_refused():
    with pytest.raises(EtchError) as ei:
        RULES["no.such"]
    assert "no.such" in str(ei.value)
    assert "\n" not in str(ei.value)


# ---------------------------------------------------------------------------------------
# layer map vs the kit's sky130A.lyp
# ---------------------------------------------------------------------------------------
def lyp_layers(lyp: Path) -> dict[str, set[tuple[int, int]]]:
    """'li1.drawing' -> {(67, 20)}, from each <properties> block's <name> and <source>.

    A few generic names (e.g. 'boundary') appear more than once with different layers:
    they are kept as sets, and the comparison refuses to use an ambiguous name.
    """
    out: dict[str, set[tuple[int, int]]] = {}
    for props in ET.parse(lyp).getroot().iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        if not name or not src:
            continue
        m = re.fullmatch(r"\s*(\d+)/(\d+)(?:@\d+)?\s*", src)
        if not m:
            continue
        out.setdefault(name.split(" - ")[0].strip(), set()).add((int(m.group(1)), int(m.group(2))))
    return out


def layer_map_mismatches(layers_yaml: Path, lyp: Path) -> list[str]:
    kit = lyp_layers(lyp)
    data = yaml.safe_load(layers_yaml.read_text())
    bad = []
    for name, e in data.items():
        ours = tuple(e["gds"])
        kl = kit.get(e["lyp"])
        if not kl:
            bad.append(f"{name}: lyp name {e['lyp']} is not in {lyp.name}")
        elif len(kl) != 1:
            bad.append(f"{name}: lyp name {e['lyp']} is ambiguous in {lyp.name}: {sorted(kl)}")
        elif kl != {ours}:
            bad.append(f"{name}: {list(ours)} but {lyp.name} has {e['lyp']} = {list(next(iter(kl)))}")
    return bad


def test_lyp_parses():
    kit = lyp_layers(kit_file(LYP))
    assert kit["li1.drawing"] == {(67, 20)}
    assert len(kit) > 100


def test_layer_map_matches_kit_lyp():
    assert layer_map_mismatches(LAYERS_FILE, kit_file(LYP)) == []


def test_layer_map_check_catches_a_planted_fault(tmp_path):
    text = LAYERS_FILE.read_text()
    faulty, n = re.subn(r"^(li1:\s*\{gds: \[67, )20\]", r"\g<1>21]", text, flags=re.M)
    assert n == 1, "could not plant the fault: the li1 line of layers.yaml changed shape"
    p = tmp_path / "layers.yaml"
    p.write_text(faulty)
    bad = layer_map_mismatches(p, kit_file(LYP))
    assert len(bad) == 1 and bad[0].startswith("li1:") and "67, 21" in bad[0], bad
