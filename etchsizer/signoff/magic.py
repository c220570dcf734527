"""Magic sign-off: full-style DRC and LVS / parasitic extraction of one top cell of a GDS file.

Every call runs ``magic -dnull -noconsole -rcfile <kit magicrc> script.tcl`` with cwd=workdir and keeps
Magic's output in workdir/<stage>.log. The Tcl scripts write their results to small files that we parse.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from ..errors import EtchError
from ..tools import magicrc, which
from ._run import run_stage, sandbox, tail

NO_TOP = "ETCHSIZER_NO_TOP"


def run_script(script: str, wd: Path, stage: str, out: Path) -> Path:
    """Run a Magic Tcl script (reproducibly) in ``wd`` as log ``<stage>.log``; ``out`` must then exist."""
    tcl = Path(wd) / f"{stage}.tcl"
    tcl.write_text(script)
    log_text, _ = run_stage([which("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), tcl.name],
                            Path(wd), stage, reproducible=True)
    if not Path(out).is_file():
        raise EtchError(f"Magic wrote no {Path(out).name} ({tail(log_text)}): see {wd}/{stage}.log")
    return Path(out)


def _tcl_path(p: Path) -> str:
    s = str(Path(p).resolve())
    if any(c in s for c in "{}\\"):
        raise EtchError(f"path {s} holds braces or backslashes that Magic's Tcl cannot take: move it to a plain path")
    return "{" + s + "}"


def _check_name(top: str) -> None:
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$.\-]*", top):
        raise EtchError(f"cell name '{top}' is not a plain identifier: rename the cell (letters, digits, _ $ . -)")


def _read_gds_tcl(gds: Path, top: str, marker: Path, relative: bool = False) -> str:
    """Tcl: read the GDS, stop with a marker file if the top cell is not in it, then load it.
    ``relative``: the paths are names in Magic's working folder (a sandbox), written as given."""
    q = (lambda p: "{" + str(p) + "}") if relative else _tcl_path
    return f"""
gds read {q(gds)}
if {{[lsearch -exact [cellname list allcells] {{{top}}}] < 0}} {{
    set f [open {q(marker)} w]
    puts $f "{NO_TOP} [join [cellname list allcells] {{ }}]"
    close $f
    quit -noprompt
}}
load {{{top}}}
select top cell
"""


def _magic(script: str, workdir: Path, stage: str) -> tuple[str, float]:
    exe = which("magic")
    rc = magicrc()
    tcl = workdir / f"{stage}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    # without address randomisation: Magic's output order, and extresist's last digits, follow its addresses
    return run_stage([exe, "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name], workdir, stage,
                     reproducible=True)


def _check_top(marker: Path, gds: Path, top: str) -> None:
    if marker.exists():
        text = marker.read_text().strip()
        if text.startswith(NO_TOP):
            cells = text[len(NO_TOP):].split()
            cells = [c for c in cells if c != "(UNNAMED)"]
            if not cells:
                raise EtchError(f"Magic read no cells from {gds} (not a GDS file, or empty): "
                                f"check the file and {marker.parent}/*.log")
            raise EtchError(f"top cell '{top}' is not in {gds} (cells: {' '.join(cells[:8]) or 'none'}): "
                            "pass the name of a cell the GDS holds")


def _check_gds(gds: Path) -> Path:
    gds = Path(gds)
    if not gds.is_file():
        raise EtchError(f"GDS file {gds} does not exist: write the layout first or fix the path")
    return gds.resolve()


DRC_HEAD, DRC_DONE = "ETCHSIZER MAGIC DRC", "DONE"


def read_drc_result(result: Path, log: Path) -> dict[str, int]:
    """{rule message: error boxes} of a drc() result file: its head line, one "<boxes>TAB<message>" line per
    rule, and the closing "DONE <rules>" line. A missing head or end (an empty or truncated file), a line that
    is not of that form, or a rule count that differs from the lines read is an EtchError naming the line."""
    lines = Path(result).read_text(errors="replace").splitlines()
    where = f"see {log}"
    if not lines or lines[0].strip() != DRC_HEAD:
        raise EtchError(f"Magic DRC result {result} has no head line '{DRC_HEAD}' "
                        f"(first line: {lines[0][:80]!r}): {where}" if lines else
                        f"Magic DRC result {result} is empty (Magic stopped before writing it): {where}")
    m = re.fullmatch(r"DONE (\d+)", lines[-1].strip()) if len(lines) > 1 else None
    if not m:
        raise EtchError(f"Magic DRC result {result} is truncated (no closing '{DRC_DONE} <rules>' line; last line "
                        f"{lines[-1][:80]!r}): Magic stopped while writing it, {where}")
    by_rule: dict[str, int] = {}
    body = lines[1:-1]
    for k, line in enumerate(body, 2):
        parts = line.split("\t", 1)
        if len(parts) != 2 or not re.fullmatch(r"\d+", parts[0]) or not parts[1].strip():
            raise EtchError(f"Magic DRC result {result} line {k} is not '<boxes><TAB><rule>': {line[:80]!r}; {where}")
        msg = parts[1].strip()
        by_rule[msg] = by_rule.get(msg, 0) + int(parts[0])
    if int(m.group(1)) != len(body):
        raise EtchError(f"Magic DRC result {result} lists {len(body)} rules but its end line says {m.group(1)}: "
                        f"the file is garbled, {where}")
    return by_rule


# Magic's full-style DRC of the loaded cell, euclidean distances; leaves `drc listall why` in Tcl's $why
# (drc() and drc_boxes_script() both run it)
DRC_CHECK_TCL = """
drc euclidean on
drc style drc(full)
drc check
drc catchup
set why [drc listall why]
"""


def drc(gds: Path, top: str, workdir: Path) -> dict:
    """Magic DRC in style drc(full), euclidean distances, on cell ``top`` of ``gds``.

    Returns {"count": total error boxes, "by_rule": {message: boxes}, "verdict": one line, "seconds": float}.
    """
    gds = _check_gds(gds)
    _check_name(top)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    marker = workdir / "drc.notop"
    result = workdir / "drc.result"
    for p in (marker, result):
        p.unlink(missing_ok=True)
    script = _read_gds_tcl(gds, top, marker) + DRC_CHECK_TCL + f"""set f [open {_tcl_path(result)} w]
puts $f "{DRC_HEAD}"
set n 0
foreach {{msg boxes}} $why {{
    regsub -all {{[\\t\\n\\r]}} $msg {{ }} msg
    puts $f "[llength $boxes]\\t$msg"
    incr n
}}
puts $f "{DRC_DONE} $n"
close $f
"""
    out, secs = _magic(script, workdir, "magic_drc")
    _check_top(marker, gds, top)
    if not result.exists():
        raise EtchError(f"Magic DRC of {top} wrote no result ({tail(out)}): see {workdir / 'magic_drc.log'}")
    by_rule = read_drc_result(result, workdir / "magic_drc.log")
    count = sum(by_rule.values())
    if count == 0:
        verdict = f"Magic DRC drc(full) of {top}: clean (0 errors)"
    else:
        worst = max(by_rule, key=by_rule.get)
        verdict = (f"Magic DRC drc(full) of {top}: {count} errors in {len(by_rule)} rules, "
                   f"most: {by_rule[worst]} x {worst}")
    return {"count": count, "by_rule": by_rule, "verdict": verdict, "seconds": round(secs, 3)}


BOXES_HEAD = "ETCHSIZER MAGIC DRC BOXES"


def drc_boxes_script(gds: Path, top: str, marker: Path, result: Path) -> str:
    """Tcl of drc_boxes(): the same check as drc() (full style, euclidean), then every error box of
    ``drc listall why`` written to ``result``: the head line, ``SCALE <um per internal unit>`` (Magic's
    ``cif scale out``), per rule ``RULE<TAB><boxes><TAB><message>`` followed by one
    ``BOX<TAB><llx> <lly> <urx> <ury>`` line per box (internal units), and ``DONE <rules> <boxes>``."""
    return _read_gds_tcl(gds, top, marker) + DRC_CHECK_TCL + f"""set f [open {_tcl_path(result)} w]
puts $f "{BOXES_HEAD}"
puts $f "SCALE [cif scale out]"
set n 0
set nb 0
foreach {{msg boxes}} $why {{
    regsub -all {{[\\t\\n\\r]}} $msg {{ }} msg
    puts $f "RULE\\t[llength $boxes]\\t$msg"
    foreach b $boxes {{
        puts $f "BOX\\t[join $b {{ }}]"
        incr nb
    }}
    incr n
}}
puts $f "{DRC_DONE} $n $nb"
close $f
"""


def read_drc_boxes(result: Path, log: Path) -> list[tuple[str, tuple[float, float, float, float]]]:
    """[(rule message, (llx, lly, urx, ury) in um)] of a drc_boxes() result file. A missing head, scale or end
    line, a line of another form, a rule whose box lines differ from its count, or an end line whose counts
    differ from the lines read is an EtchError naming the line (never fewer errors)."""
    lines = Path(result).read_text(errors="replace").splitlines()
    where = f"see {log}"
    if not lines:
        raise EtchError(f"Magic DRC result {result} is empty (Magic stopped before writing it): {where}")
    if lines[0].strip() != BOXES_HEAD:
        raise EtchError(f"Magic DRC result {result} has no head line '{BOXES_HEAD}' (first line: "
                        f"{lines[0][:80]!r}): {where}")
    m = re.fullmatch(r"SCALE ([0-9.eE+-]+)", lines[1].strip()) if len(lines) > 1 else None
    try:
        scale = float(m.group(1)) if m else 0.0
    except ValueError:
        scale = 0.0
    if not scale > 0:
        raise EtchError(f"Magic DRC result {result} line 2 is not 'SCALE <um per unit>': "
                        f"{(lines[1] if len(lines) > 1 else '')[:80]!r}; {where}")
    end = re.fullmatch(r"DONE (\d+) (\d+)", lines[-1].strip()) if len(lines) > 2 else None
    if not end:
        raise EtchError(f"Magic DRC result {result} is truncated (no closing '{DRC_DONE} <rules> <boxes>' line; "
                        f"last line {lines[-1][:80]!r}): Magic stopped while writing it, {where}")
    out: list[tuple[str, tuple[float, float, float, float]]] = []
    rules, msg, left = 0, None, 0
    num = r"-?\d+(?:\.\d+)?"
    for k, line in enumerate(lines[2:-1], 3):
        r = re.fullmatch(r"RULE\t(\d+)\t(.*\S.*)", line)
        b = re.fullmatch(rf"BOX\t({num}) ({num}) ({num}) ({num})", line)
        if r and left == 0:
            rules, msg, left = rules + 1, r.group(2).strip(), int(r.group(1))
        elif b and left > 0:
            x1, y1, x2, y2 = (float(v) * scale for v in b.groups())
            out.append((msg, (x1, y1, x2, y2)))
            left -= 1
        else:
            want = f"one of {left} BOX lines of '{msg}'" if left else "a 'RULE<TAB><boxes><TAB><rule>' line"
            raise EtchError(f"Magic DRC result {result} line {k} is not {want}: {line[:80]!r}; {where}")
    if left:
        raise EtchError(f"Magic DRC result {result}: rule '{msg}' lacks {left} of its boxes: the file is garbled, "
                        f"{where}")
    if (int(end.group(1)), int(end.group(2))) != (rules, len(out)):
        raise EtchError(f"Magic DRC result {result} lists {rules} rules and {len(out)} boxes but its end line says "
                        f"{end.group(1)} and {end.group(2)}: the file is garbled, {where}")
    return out


_DEV_MODEL = re.compile(r"^\s*[XxMm]\S*\s.*?\b(sky130_fd_pr__\w+)")


def _netlist_stats(path: Path) -> dict:
    devices = r = c = 0
    for line in path.read_text().splitlines():
        s = line.lstrip()
        if not s or s[0] in "*+.":
            continue
        k = s[0].upper()
        if k in "XM" and _DEV_MODEL.match(s):
            devices += 1
        elif k == "R":
            r += 1
        elif k == "C":
            c += 1
    return {"devices": devices, "R": r, "C": c}


def canonical_order(path: Path) -> None:
    """Sort a netlist's element cards (devices, R, C) by their content and renumber them.

    Magic writes the same elements in a different order from run to run, and ngspice's results move
    in the 7th digit with the element order; sorted cards make every downstream number reproducible.
    Continuation lines ('+') stay with their card."""
    lines = Path(path).read_text().splitlines()
    out, block = [], []

    def flush():
        groups: dict[str, list[list[str]]] = {}
        for card in block:
            groups.setdefault(card[0][0].upper(), []).append(card)
        for kind in sorted(groups):
            cards = sorted(groups[kind], key=lambda c: (" ".join(c[0].split()[1:]), c[1:]))
            for k, c in enumerate(cards):
                first = c[0].split(None, 1)
                out.append(f"{kind}{k} {first[1] if len(first) > 1 else ''}".rstrip())
                out.extend(c[1:])
        block.clear()

    for ln in lines:
        t = ln.strip()
        if t[:1].upper() in ("X", "R", "C", "M") and not t.startswith("*"):
            block.append([ln])
        elif t.startswith("+") and block:
            block[-1].append(ln)
        else:
            flush()
            out.append(ln)
    flush()
    Path(path).write_text("\n".join(out) + "\n")


def _verify_netlist(path: Path, top: str, log_text: str, log: Path) -> None:
    if not path.exists():
        raise EtchError(f"Magic wrote no {path.name} ({tail(log_text)}): see {log}")
    if not re.search(rf"^\.subckt\s+{re.escape(top)}(\s|$)", path.read_text(), re.M | re.I):
        raise EtchError(f"{path.name} has no '.subckt {top}' ({tail(log_text)}): see {log}")


def port_stub(top: str, ports: list[str] | tuple[str, ...] | None) -> str | None:
    """The one-subcircuit SPICE stub ``.subckt <top> <ports>`` / ``.ends`` that Magic's ``readspice`` reads to
    order the extracted subcircuit's ports (None: no stub, Magic's geometric order). Refuses a path (the
    schematic under test must not set the order), an empty or repeated name, or a name SPICE cannot carry."""
    if ports is None:
        return None
    if isinstance(ports, (str, Path)):
        raise EtchError(f"extract of {top}: ports must be a list of port names, not {ports!r}: pass "
                        "cells.ports.reference_ports(cell) (the schematic under test must not set the order)")
    ports = list(ports)
    bad = [p for p in ports if not isinstance(p, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]<>.$]*", p)]
    if not ports or bad:
        raise EtchError(f"extract of {top}: port list {ports!r} is empty or holds names SPICE cannot carry "
                        f"({bad!r}): pass plain port names")
    dup = sorted({p for p in ports if [q.lower() for q in ports].count(p.lower()) > 1})
    if dup:
        raise EtchError(f"extract of {top}: port(s) {' '.join(dup)} repeated in {' '.join(ports)}: name each once")
    return f".subckt {top} {' '.join(ports)}\n.ends\n"


def extract(gds: Path, top: str, ports: list[str] | None, workdir: Path, rc: bool = True) -> dict:
    """Extract cell ``top`` of ``gds`` into three SPICE netlists in workdir.

    * ``<top>.lvs.spice``: devices only, for netgen (``ext2spice lvs``);
    * ``<top>.pex.spice``: devices + parasitic capacitances (cthresh 0.01 fF), ngspice format;
    * ``<top>.rc.spice``: devices + R and C from ``extresist``, every capacitance counted once
      (``count_capacitance_once``).

    If ``ports`` (a list of names, e.g. ``cells.ports.reference_ports(cell)``) is given, Magic's ``readspice``
    first reads a generated stub ``.subckt <top> <ports>`` / ``.ends`` so the subcircuit's ports come out in
    that order, never the order of the schematic under test; None leaves Magic's geometric order.
    Returns {"lvs", "pex", "rc": Path, "devices": int, "pex_C": int, "rc_R": int, "rc_C": int,
    "shorts", "seconds": float}.
    """
    gds = _check_gds(gds)
    _check_name(top)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    stub = port_stub(top, ports)
    want_rc = rc
    lvs, pex, rc = (workdir / f"{top}.{k}.spice" for k in ("lvs", "pex", "rc"))
    for p in (lvs, pex, rc, workdir / "extract.notop"):
        p.unlink(missing_ok=True)
    # Magic runs in a sandbox folder of fixed path length with relative file names and a canonical
    # environment (signoff._run): the same layout gives the same bytes in any folder, on any machine
    with sandbox("mx") as sb:
        shutil.copyfile(gds, sb / "in.gds")
        head = _read_gds_tcl(Path("in.gds"), top, Path("extract.notop"), relative=True)
        if stub is not None:
            (sb / "ports.spice").write_text(stub)
            head += "readspice ports.spice\n"
        names = {k: f"{top}.{k}.spice" for k in ("lvs", "pex", "rc")}

        # Stage 1: LVS netlist, then C-only parasitics from the same extraction.
        script = head + f"""
extract do local
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice -o {{{names['lvs']}}}
ext2spice cthresh 0.01
ext2spice rthresh 1
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o {{{names['pex']}}}
"""
        out1, s1 = _magic(script, sb, "magic_extract")
        _collect(sb, workdir)
        _check_top(workdir / "extract.notop", gds, top)
        log1 = workdir / "magic_extract.log"
        _verify_netlist(lvs, top, out1, log1)
        _verify_netlist(pex, top, out1, log1)
        canonical_order(lvs)
        canonical_order(pex)

        shorts = sorted({tuple(sorted(m)) for m in re.findall(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted', out1)})
        if not want_rc:
            st_lvs, st_pex = _netlist_stats(lvs), _netlist_stats(pex)
            return {"lvs": lvs, "pex": pex, "rc": None, "devices": st_lvs["devices"], "pex_C": st_pex["C"],
                    "rc_R": 0, "rc_C": 0, "shorts": shorts, "seconds": round(s1, 3)}

        # Stage 2: full RC with extresist.
        script = head + f"""
extract do local
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 1
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice extresist on
ext2spice -o {{{names['rc']}}}
"""
        out2, s2 = _magic(script, sb, "magic_rc")
        _collect(sb, workdir)
    _verify_netlist(rc, top, out2, workdir / "magic_rc.log")
    count_capacitance_once(rc, workdir / f"{top}.ext")
    canonical_order(rc)

    st_lvs, st_pex, st_rc = (_netlist_stats(p) for p in (lvs, pex, rc))
    return {"lvs": lvs, "pex": pex, "rc": rc,
            "devices": st_lvs["devices"], "pex_C": st_pex["C"], "rc_R": st_rc["R"], "rc_C": st_rc["C"],
            "shorts": shorts, "seconds": round(s1 + s2, 3)}


_CARD_C = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$")
_SPLIT = re.compile(r"^(.*)\.[nt]\d+$")     # extresist's sub-nodes of a net: <net>.n<k>, <net>.t<k>


def ext_capacitance(ext: Path) -> tuple[str, dict[str, float], dict[tuple[str, str], float]]:
    """(substrate net, {net: capacitance to substrate fF}, {(a, b): coupling fF}) of a flat .ext file."""
    sub, nodes, caps = "", {}, {}
    for ln in Path(ext).read_text().splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0] == "substrate":
            sub = t[1].strip('"')
        elif t[0] == "node":
            nodes[t[1].strip('"')] = float(t[3]) * 1e-3          # aF -> fF
        elif t[0] == "cap":
            a, b = t[1].strip('"'), t[2].strip('"')
            caps[(a, b)] = caps.get((a, b), 0.0) + float(t[3]) * 1e-3
    if not sub:
        raise EtchError(f"{ext} names no substrate net: re-extract the cell (Magic wrote an incomplete .ext)")
    return sub, nodes, caps


def net_of(node: str) -> str:
    m = _SPLIT.match(node)
    return m.group(1) if m else node


def count_capacitance_once(rc: Path, ext: Path) -> dict[str, float]:
    """Rewrite the substrate capacitors of an extresist netlist so that each net's sum equals its .ext value.

    Magic 8.3 (its issue #550) adds every coupling capacitance of a net to the net's substrate capacitance
    when extresist reads it back, and ext2spice keeps the coupling capacitor as well: each coupling is
    counted twice. The coupling capacitors are right; the substrate capacitors of the net's sub-nodes are
    scaled together to the .ext's substrate capacitance (their split over the sub-nodes is kept).
    An unnamed node that extresist splits (``a_352_413#`` -> ``a_352_413.t0`` ...; e.g. an uncontacted inner
    series node) keeps no node of its own name, and ext2spice drops its coupling capacitors: each coupling of
    the .ext that the netlist lacks is added back, on the node's first sub-node.
    Returns {net: factor applied}."""
    sub, nodes, caps = ext_capacitance(ext)
    lines = Path(rc).read_text().splitlines()
    base = lambda n: net_of(n)[:-1] if net_of(n).endswith("#") else net_of(n)
    ext_name = {base(n): n for n in nodes}
    groups: dict[str, list[int]] = {}
    have: set[frozenset] = set()
    names: set[str] = set()
    for k, ln in enumerate(lines):
        m = _CARD_C.match(ln.strip())
        if not m:
            continue
        a, b = m.group(2), m.group(3)
        names.update((a, b))
        if (a == sub) == (b == sub):
            have.add(frozenset((base(a), base(b))))
            continue
        net = ext_name.get(base(b if a == sub else a))
        if net in nodes:
            groups.setdefault(net, []).append(k)
    for ln in lines:        # every node of the netlist (devices' and resistors' terminals too)
        t = ln.split()
        if t and t[0][:1] in "RrXxMm" and not t[0].startswith("*"):
            names.update(x for x in t[1:] if "=" not in x)

    def node(n: str) -> str:
        b = base(n)
        if b in names:
            return b
        split = sorted(x for x in names if _SPLIT.match(x) and base(x) == b)
        if not split:
            raise EtchError(f"{rc.name}: the .ext's node {n} is in no card of the netlist: re-extract")
        return split[0]
    added = []
    for (a, b), v in sorted(caps.items()):
        if a == sub or b == sub or frozenset((base(a), base(b))) in have or v <= 0:
            continue
        have.add(frozenset((base(a), base(b))))
        both = sum(c for (x, y), c in caps.items() if frozenset((base(x), base(y))) == frozenset((base(a), base(b))))
        added.append(f"C_ext{len(added)} {node(a)} {node(b)} {both:.6g}f")
    factors = {}
    for net, idx in groups.items():
        total = sum(float(_CARD_C.match(lines[k].strip()).group(4)) for k in idx)
        if total <= 0:
            continue
        f = nodes[net] / total
        factors[net] = f
        for k in idx:
            name, a, b, v = _CARD_C.match(lines[k].strip()).groups()
            lines[k] = f"{name} {a} {b} {float(v) * f:.6g}f"
    if added:
        end = max(k for k, ln in enumerate(lines) if _CARD_C.match(ln.strip()))
        lines[end + 1:end + 1] = added
    Path(rc).write_text("\n".join(lines) + "\n")
    return factors


def _collect(sb: Path, workdir: Path) -> None:
    """Copy what a sandboxed Magic run wrote (netlists, .ext, logs, scripts, the port stub) into workdir
    (not the input GDS)."""
    for f in sb.iterdir():
        if f.is_file() and f.name != "in.gds":
            shutil.copyfile(f, workdir / f.name)
