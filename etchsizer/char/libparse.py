"""A small Liberty reader: groups, simple and complex attributes, with character spans.

Enough for our own files, a cell block cut out of the kit's Liberty, and text surgery in the
tests (``Group.span``, ``Attr.span`` are offsets into the parsed text).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import EtchError

_TOK = re.compile(r'\s+|\\\n|/\*.*?\*/|//[^\n]*|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


@dataclass
class Attr:
    name: str
    values: list[str]          # simple: one value; complex: the argument list
    complex: bool
    span: tuple[int, int]

    @property
    def value(self) -> str:
        return self.values[0] if self.values else ""


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: list[Attr] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)
    span: tuple[int, int] = (0, 0)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def attr(self, name: str, default=None):
        for a in self.attrs:
            if a.name == name:
                return a.value if not a.complex else a.values
        return default

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        gs = self.find(kind, name)
        if len(gs) != 1:
            raise EtchError(f"expected one {kind}({name or ''}) in {self.kind}({self.name}), found {len(gs)}")
        return gs[0]

    def table(self, kind: str) -> dict:
        """A lookup table group as {index_1, index_2, values (list of rows)} of floats.

        A table without values, with an empty or non-numeric entry, or whose values do not fit its indices
        (2-D: one row of len(index_2) per index_1 entry; 1-D: one row of len(index_1)) is an EtchError: a
        judged table is never read as empty."""
        g = self.one(kind)
        where = f"{kind} in {self.kind}({self.name})" + (f" related_pin {self.attr('related_pin')}"
                                                         if self.attr("related_pin") else "")
        out = {}
        for a in g.attrs:
            if a.name in ("index_1", "index_2", "values"):
                try:
                    rows = [[float(x) for x in v.split(",") if x.strip()] for v in a.values]
                except ValueError:
                    raise EtchError(f"Liberty table {where}: {a.name} holds a non-number: fix or regenerate "
                                    "the Liberty file") from None
                if not rows or not all(rows):
                    raise EtchError(f"Liberty table {where}: {a.name} is empty: fix or regenerate the Liberty file")
                out[a.name] = rows if a.name == "values" else rows[0]
        if "values" not in out:
            raise EtchError(f"Liberty table {where} has no values: fix or regenerate the Liberty file")
        vals, i1, i2 = out["values"], out.get("index_1"), out.get("index_2")
        if i2 is not None and (i1 is None or len(vals) != len(i1) or any(len(r) != len(i2) for r in vals)):
            raise EtchError(f"Liberty table {where}: values ({len(vals)} rows of {[len(r) for r in vals][:3]}...) "
                            f"do not fit index_1 ({len(i1 or [])}) x index_2 ({len(i2)}): fix or regenerate the Liberty file")
        if i2 is None and i1 is not None and (len(vals) != 1 or len(vals[0]) != len(i1)):
            raise EtchError(f"Liberty table {where}: values do not fit index_1 ({len(i1)} entries): fix or "
                            "regenerate the Liberty file")
        return out


def _unq(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == '"' and s[-1] == '"' else s


def parse(text: str, offset: int = 0) -> Group:
    toks = []
    for m in _TOK.finditer(text):
        s = m.group(0)
        if s.isspace() or s == "\\\n" or s.startswith("/*") or s.startswith("//"):
            continue
        toks.append((s, m.start() + offset, m.end() + offset))
    pos = 0

    def take(expect=None):
        nonlocal pos
        if pos >= len(toks):
            raise EtchError("unexpected end of Liberty text")
        t = toks[pos]
        pos += 1
        if expect is not None and t[0] != expect:
            raise EtchError(f"Liberty syntax: expected {expect!r} at offset {t[1]}, got {t[0]!r}")
        return t

    def args():
        out, cur = [], []
        take("(")
        while toks[pos][0] != ")":
            t = take()
            if t[0] == ",":
                out.append(" ".join(cur))
                cur = []
            else:
                cur.append(_unq(t[0]))
        take(")")
        if cur:
            out.append(" ".join(cur))
        return out

    def body(g: Group):
        take("{")
        while toks[pos][0] != "}":
            name, start, _ = take()
            if toks[pos][0] == ":":
                take(":")
                vals = []
                while toks[pos][0] not in (";", "}"):
                    vals.append(_unq(take()[0]))
                end = toks[pos][2]
                if toks[pos][0] == ";":
                    take(";")
                g.attrs.append(Attr(name, [" ".join(vals)], False, (start, end)))
            elif toks[pos][0] == "(":
                a = args()
                if pos < len(toks) and toks[pos][0] == "{":
                    sub = Group(name, a)
                    body(sub)
                    sub.span = (start, toks[pos - 1][2])
                    g.groups.append(sub)
                else:
                    end = toks[pos][2] if pos < len(toks) else start
                    if pos < len(toks) and toks[pos][0] == ";":
                        take(";")
                    g.attrs.append(Attr(name, a, True, (start, end)))
            else:
                raise EtchError(f"Liberty syntax: unexpected {toks[pos][0]!r} after {name!r} at offset {start}")
        take("}")

    name, start, _ = take()
    g = Group(name, args())
    body(g)
    g.span = (start, toks[pos - 1][2])
    return g


def read(path: Path) -> Group:
    return parse(Path(path).read_text())


def cell_block(path: Path, cell: str, _cache: dict = {}) -> Group:
    """Parse only `cell ("<cell>") { ... }` of a (large) Liberty file."""
    key = (str(path), cell)
    if key in _cache:
        return _cache[key]
    text = _cache.get(str(path))
    if text is None:
        text = Path(path).read_text()
        _cache[str(path)] = text
    m = re.search(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not m:
        raise EtchError(f"cell {cell} not in {path}")
    depth, i = 0, m.end() - 1
    while True:
        ch = text[i]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                break
        i += 1
    g = parse(text[m.start():i + 1], offset=m.start())
    _cache[key] = g
    return g
