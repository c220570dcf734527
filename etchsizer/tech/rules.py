"""The relaxed rule table: sky130A minimum + per-rule margin, loaded from one YAML file.

Every PCell and cell generator reads its numbers from here (``RULES["poly.2"]`` is the
relaxed value in um).  The loader refuses a bad table with a one-line error.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import yaml

from ..errors import EtchError

DATA = Path(__file__).resolve().parent.parent / "data"
RULES_FILE = DATA / "rules.yaml"
KINDS_WITH_MARGIN = {"width", "spacing", "enclosure", "extension", "area"}
KINDS = KINDS_WITH_MARGIN | {"exact", "maximum"}


@dataclass(frozen=True)
class Rule:
    name: str
    kind: str
    minimum: float
    margin: float
    what: str

    @property
    def relaxed(self) -> float:
        if self.kind == "maximum":
            return round(self.minimum - self.margin, 6)
        return round(self.minimum + self.margin, 6)


def nm(um: float) -> int:
    """um -> integer nm (the layout database unit)."""
    return int(round(um * 1000))


class Rules:
    """The loaded table. ``rules[name]`` -> relaxed value (um); ``rules.nm(name)`` -> nm."""

    def __init__(self, rules: dict[str, Rule], template: dict, devices: dict, grid: float, source: Path):
        self.rules = rules
        self.template = template
        self.devices = devices
        self.grid = grid
        self.source = source

    # -- access ---------------------------------------------------------
    def rule(self, name: str) -> Rule:
        try:
            return self.rules[name]
        except KeyError:
            raise EtchError(f"rule '{name}' is not in {self.source.name}: add it to the table (with its kit minimum and a margin)") from None

    def __getitem__(self, name: str) -> float:
        return self.rule(name).relaxed

    def nm(self, name: str) -> int:
        return nm(self[name])

    def minimum(self, name: str) -> float:
        return self.rule(name).minimum

    def t(self, key: str):
        """A template value (um), by key."""
        try:
            return self.template[key]
        except KeyError:
            raise EtchError(f"template key '{key}' is missing from {self.source.name}: add it under 'template:'") from None

    def tnm(self, key: str) -> int:
        return nm(self.t(key))

    def device(self, model: str) -> dict:
        try:
            return self.devices[model]
        except KeyError:
            known = ", ".join(sorted(self.devices))
            raise EtchError(f"unknown device '{model}': use one of {known}") from None

    def n_model(self, lvt: bool) -> str:
        """The table's N logic device of standard Vt (no implant) or, with ``lvt``, the lvtn one."""
        want = "lvtn" if lvt else None
        found = [m for m, d in sorted(self.devices.items()) if d.get("type") == "n" and d.get("implant") == want]
        if len(found) != 1:
            raise EtchError(f"{self.source.name}: devices: want one N device with implant {want}, found {found}")
        return found[0]

    # -- loading --------------------------------------------------------
    @classmethod
    def load(cls, path: Path | str = RULES_FILE) -> "Rules":
        path = Path(path)
        try:
            data = yaml.safe_load(path.read_text())
        except FileNotFoundError:
            raise EtchError(f"rule table {path} not found: restore etchsizer/data/rules.yaml") from None
        except yaml.YAMLError as e:
            raise EtchError(f"rule table {path} is not valid YAML ({str(e).splitlines()[0]}): fix its syntax") from None
        if not isinstance(data, dict) or "rules" not in data or "template" not in data:
            raise EtchError(f"rule table {path} must have 'rules:' and 'template:' sections")
        grid = float(data.get("grid", 0.005))
        rules: dict[str, Rule] = {}
        for name, entry in data["rules"].items():
            if not isinstance(entry, dict):
                raise EtchError(f"rule '{name}' in {path.name} must be a mapping with kind, min, margin")
            unknown = set(entry) - {"kind", "min", "margin", "what"}
            if unknown:
                raise EtchError(f"rule '{name}' in {path.name} has unknown field(s) {sorted(unknown)}: use kind, min, margin, what")
            kind = entry.get("kind")
            if kind not in KINDS:
                raise EtchError(f"rule '{name}' has unknown kind '{kind}': use one of {sorted(KINDS)}")
            try:
                mn, mg = float(entry["min"]), float(entry["margin"])
            except (KeyError, TypeError, ValueError):
                raise EtchError(f"rule '{name}' needs numeric 'min' and 'margin'") from None
            if mn < 0:
                raise EtchError(f"rule '{name}' has a negative minimum {mn}: use the kit's published value")
            if kind == "exact":
                if mg != 0:
                    raise EtchError(f"rule '{name}' is an exact cut size and takes no margin (has {mg}): set margin: 0")
            elif mg <= 0:
                raise EtchError(f"rule '{name}' has margin {mg}: every {kind} rule needs a positive margin")
            r = Rule(name, kind, mn, mg, str(entry.get("what", "")))
            if kind != "area" and abs(r.relaxed / grid - round(r.relaxed / grid)) > 1e-6:
                raise EtchError(f"rule '{name}' relaxed value {r.relaxed} is off the {grid} um grid: change its margin")
            rules[name] = r
        rs = cls(rules, dict(data["template"]), dict(data.get("devices", {})), grid, path)
        rs._check_template()
        return rs

    def _check_template(self) -> None:
        """The fixed template heights must honour the relaxed rules they stand for."""
        t = self.t
        need = [
            (t("well_edge") - t("ndiff_top") >= self["difftap.9"], "well_edge - ndiff_top >= difftap.9"),
            (t("pdiff_bottom") - t("well_edge") >= self["difftap.8"], "pdiff_bottom - well_edge >= difftap.8"),
            (t("pdiff_bottom") - t("ndiff_top") >= self["licon.14"] + 2 * self["licon.1"] + self["licon.2"] + self["licon.9"],
             "pdiff_bottom - ndiff_top fits a two-licon gate contact (licon.14 + 2 licon.1 + licon.2 + licon.9)"),
            (t("well_edge") - t("ndiff_top") >= self["psd.5a"], "nsdm encloses N-diffusion"),
            (t("pdiff_bottom") - t("well_edge") >= self["psd.5a"], "psdm encloses P-diffusion"),
            (t("tap_pitch_sites") * t("site_width") / 2 <= self["LU.2"],
             "every diffusion between two taps lies within LU.2 (relaxed) of one: tap_pitch_sites * site_width / 2 <= LU.2"),
        ]
        # the compact kit's side-extended gate contact: li.3 from the N straps and licon.9 from the P diffusion
        nstrap_top = t("ndiff_top") - self["licon.5c"] + self["li.5"]
        licon_top = nstrap_top + self["li.3"] + self["li.5o"] + 2 * self["licon.1"] + self["licon.2"]
        slack = round(t("pdiff_bottom") - licon_top - self["licon.9"], 6)
        need.append((abs(slack - t("side_contact_slack")) < 1e-9,
                     f"side contact: pdiff_bottom - (N strap top + li.3 + li.5o + 2 licon.1 + licon.2) - licon.9 = "
                     f"side_contact_slack (computed {slack})"))
        for ok, what in need:
            if not ok:
                raise EtchError(f"template in {self.source.name} breaks '{what}': move the fixed heights")


@lru_cache(maxsize=None)
def load(path: str | None = None) -> Rules:
    return Rules.load(path or RULES_FILE)


RULES = load()
