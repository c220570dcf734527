"""Developer loop for one cell: build, DRC (Magic full, KLayout deck) between taps, our relaxed check,
extraction and netgen LVS against the cell's schematic.  Prints one line per stage.

    PYTHONPATH=. .venv/bin/python scripts/devcheck.py es_and2_d3l_1 [--png]
"""
import sys
from pathlib import Path

from etchsizer.signoff import arrays, rulecheck
from etchsizer.cells import library, schematic
from etchsizer.cells.ports import reference_ports
from etchsizer.errors import EtchError
from etchsizer.signoff import klayout_drc, magic, netgen


def main(name: str, png: bool) -> int:
    wd = Path("build/dev") / name
    wd.mkdir(parents=True, exist_ok=True)
    try:
        ly, c = library.build_cell(name)
    except EtchError as e:
        print(f"{name}: build: {e}")
        return 1
    g = library.write_gds(ly, c, wd / f"{name}.gds")
    print(f"{name}: {arrays.width(c) // 480} sites")
    cly, ctop = arrays.between_taps(name)
    ctx = library.write_gds(cly, ctop, wd / "ctx.gds")
    m = magic.drc(ctx, ctop.name, wd / "magic")
    print(f"magic drc: {m['count']} {m['by_rule']}")
    k = klayout_drc.drc(ctx, ctop.name, wd / "klayout")
    print(f"klayout drc: {k['count']} {k['by_rule']}")
    r = rulecheck.check_gds(ctx, ctop.name)
    print(f"relaxed: {r['count']} {r['by_rule']} {r['items'][:5]}")
    sch = schematic.render(name, wd / "sch.spice")
    ref = reference_ports(name)
    ex = magic.extract(g, name, ref, wd / "extract", rc=False)
    lv = netgen.lvs(Path(ex["lvs"]), name, sch, name, wd / "lvs", reference=ref)
    print(f"lvs: {lv['match']} {lv['verdict']} {lv['problems'][:4]} (report {lv['report']})")
    if png:
        import subprocess
        script = wd / "png.py"
        script.write_text(
            "import pya\nlv = pya.LayoutView()\n"
            f"lv.load_layout('{g.resolve()}', 0)\n"
            "lv.load_layer_props('/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp')\n"
            f"lv.max_hier()\nlv.zoom_fit()\nlv.save_image('{(wd / (name + '.png')).resolve()}', 1600, 900)\n")
        subprocess.run(["klayout", "-zz", "-r", str(script)], check=False)
        print(f"png: {wd / (name + '.png')}")
    ok = m["count"] == 0 and k["count"] == 0 and r["count"] == 0 and lv["match"]
    print("ALL CLEAN" if ok else "NOT CLEAN")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], "--png" in sys.argv))
