"""Our ORFS platform, generated at run time under build/: the sky130hs platform settings retargeted to
our SITE and our cells.

* tech LEF: sky130hs's tech LEF (layers, vias, rules) with our SITE appended, under a basename unlike
  the cell LEF's (OpenROAD names a LEF library after its basename and skips a second one of that name);
* tracks, pdn, setRC, fastroute, rcx rules and fill rules: sky130hs's files, copied as they are (ORFS
  sources several of them from PLATFORM_DIR by name);
* tapcell: sky130hs's call with our tap cell ``es_tap`` and a distance from our template's tap pitch;
* fill cells ``es_fill_8/4/2/1``; tie and buffer cells ours;
* cell LEF and Liberty: views/ as committed; cell GDS: drawn now by our own generator
  (``library.build_cell``), all cells in one file.

Nothing here is a kit cell: the sky130hs cell LEF, Liberty and GDS are not used.
"""
from __future__ import annotations

import math
import os
import re
import shutil
from pathlib import Path

import klayout.db as db

from ..cells import library
from ..errors import EtchError
from ..tech.rules import load as load_rules
from ..tools import PROJECT

TEMPLATES = Path(__file__).resolve().parent / "templates"
VIEWS = PROJECT / "views"
CELL_LEF = VIEWS / "etchsizer.lef"
SITE_LEF = VIEWS / "etchsizer_site.tlef"
LIBS = {"tt": VIEWS / "etchsizer__tt_025C_1v80.lib", "ss": VIEWS / "etchsizer__ss_100C_1v60.lib"}
# sky130hs files reused as they are (copied: ORFS sources some of them from PLATFORM_DIR by name)
HS_FILES = ("make_tracks.tcl", "pdn.tcl", "setRC.tcl", "fastroute.tcl", "rcx_patterns.rules", "fill.json",
            "cells_latch_hs.v", "cells_clkgate_hs.v")


def flow_home() -> Path:
    fh = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (fh / "Makefile").is_file() or not (fh / "platforms" / "sky130hs").is_dir():
        raise EtchError(f"OpenROAD-flow-scripts not found at {fh} (no Makefile or platforms/sky130hs): "
                        "set FLOW_HOME to ORFS's flow/ folder")
    return fh


def fill(template: str, **fields) -> str:
    """Fill @NAME@ fields of a committed template; refuse one left unfilled."""
    text = (TEMPLATES / template).read_text()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
    if left:
        raise EtchError(f"template {template}: fields {', '.join(left)} not filled (internal error)")
    return text


def liberty_cells(lib: Path) -> list[str]:
    if not lib.is_file():
        raise EtchError(f"Liberty file {lib} does not exist: run `make char` to write it")
    return re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', lib.read_text(errors="replace"), re.M)


def lef_macros(lef: Path = CELL_LEF) -> dict[str, dict]:
    """MACRO name -> {"w", "h", "class", "pins": {name: direction}, "ports": {pin: [(layer, rect)]},
    "obs": [(layer, rect)]} from our cell LEF (rects in um)."""
    if not lef.is_file():
        raise EtchError(f"cell LEF {lef} does not exist: run `make views` to write it")
    out: dict[str, dict] = {}
    cur = pin = None
    in_obs, layer = False, ""
    for line in lef.read_text().splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = out.setdefault(t[1], {"pins": {}, "ports": {}, "obs": [], "class": "", "w": 0.0, "h": 0.0})
            pin, in_obs = None, False
        elif cur is None:
            continue
        elif t[0] == "CLASS" and not pin:
            cur["class"] = " ".join(t[1:]).rstrip(" ;")
        elif t[0] == "SIZE":
            cur["w"], cur["h"] = float(t[1]), float(t[3])
        elif t[0] == "PIN":
            pin = t[1]
            cur["pins"][pin] = ""
            cur["ports"][pin] = []
        elif t[0] == "DIRECTION" and pin:
            cur["pins"][pin] = t[1]
        elif t[0] == "OBS":
            in_obs, pin = True, None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT":
            r = tuple(float(v) for v in t[1:5])
            if in_obs:
                cur["obs"].append((layer, r))
            elif pin:
                cur["ports"][pin].append((layer, r))
        elif t[0] == "END" and len(t) > 1:
            if t[1] == pin:
                pin = None
            elif in_obs and len(t) == 1:
                in_obs = False
    return out


def unreachable_pins(macro: dict) -> list[str]:
    """Signal pins on li1 that the router cannot reach by ``pins.via_clear``'s model (the via stack to met2 at the
    pin square's centre keeping the met1 spacing to the cell's met1 obstructions): OpenROAD routes no li1, so such
    a pin ends the flow with DRT-0073 "No access point", or leaves the detailed router met1 faults beside it."""
    import klayout.db as kdb
    from ..cells.pins import via_clear
    um = lambda v: int(round(v * 1000))
    obs = [("obs", kdb.Box(*(um(v) for v in r))) for lay, r in macro["obs"] if lay == "met1"]
    bad = []
    for pin, ports in macro["ports"].items():
        if macro["pins"].get(pin) not in ("INPUT", "OUTPUT"):
            continue
        if any(lay == "met1" for lay, _ in ports):
            continue
        ok = False
        for lay, (x0, y0, x1, y1) in ports:
            if lay == "li1" and not ok:
                land = min(um(x1) - um(x0), um(y1) - um(y0)) // 2
                ok = via_clear(obs, (um(x0) + um(x1)) // 2, (um(y0) + um(y1)) // 2, land)
        if not ok:
            bad.append(pin)
    return bad


def tap_distance() -> float:
    """tapcell -distance: OpenROAD puts a row's taps 2 x distance apart (checkerboard), so the logic
    between two taps is 2 x distance - tap width; keep that within the template's tap pitch."""
    t = load_rules().template
    site, tap_sites, pitch_sites = float(t["site_width"]), int(t["tap_sites"]), int(t["tap_pitch_sites"])
    return math.floor((pitch_sites + tap_sites) * site / 2 * 100) / 100


def write_cells_gds(path: Path) -> Path:
    """Every cell of the library, drawn by our generator, in one GDS (our cells are flat)."""
    out = db.Layout()
    out.dbu = 0.001
    for name in library.names():
        ly, c = library.build_cell(name)
        if abs(ly.dbu - out.dbu) > 1e-12:
            raise EtchError(f"{name}: dbu {ly.dbu} differs from 0.001: fix the generator")
        if out.has_cell(name):
            raise EtchError(f"two cells named {name}: fix the library")
        nc = out.create_cell(name)
        nc.copy_tree(c)
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    tmp = path.with_suffix(".tmp")
    out.write(str(tmp), opt)
    os.replace(tmp, path)
    return path


def write(pdir: Path, libs: list[Path]) -> Path:
    """Write the platform into ``pdir``; return it."""
    fh = flow_home()
    hs, hd = fh / "platforms" / "sky130hs", fh / "platforms" / "sky130hd"
    for f in (SITE_LEF, CELL_LEF, hd / "sky130hd.lyt"):
        if not f.is_file():
            raise EtchError(f"{f} is missing: run `make views` (ours) or check FLOW_HOME (ORFS's)")
    pdir = Path(pdir)
    (pdir / "lef").mkdir(parents=True, exist_ok=True)
    tech = (hs / "lef" / "sky130_fd_sc_hs.tlef").read_text()
    site = SITE_LEF.read_text()
    m = re.search(r"^SITE\s+(\w+).*?^END\s+\1\s*$", site, re.M | re.S)
    if not m:
        raise EtchError(f"{SITE_LEF} has no SITE block: run `make views`")
    site_name = m.group(1)
    body = tech.rstrip()
    if not body.endswith("END LIBRARY"):
        raise EtchError(f"{hs}/lef/sky130_fd_sc_hs.tlef does not end with END LIBRARY: check FLOW_HOME")
    body = body[: -len("END LIBRARY")].rstrip()
    (pdir / "lef" / "etchsizer_tech.tlef").write_text(
        body + "\n\n# etchsizer: our SITE (views/etchsizer_site.tlef)\n" + m.group(0) + "\n\nEND LIBRARY\n")
    for f in HS_FILES:
        shutil.copyfile(hs / f, pdir / f)
    (pdir / "tapcell.tcl").write_text(fill("tapcell.tcl", TAP_DISTANCE=f"{tap_distance():g}"))
    (pdir / "config.mk").write_text(fill("platform_config.mk", CELL_LEF=CELL_LEF, SITE=site_name,
                                         LIB_FILES=" ".join(str(p) for p in libs), HD=hd))
    write_cells_gds(pdir / "gds" / "etchsizer_cells.gds")
    return pdir
