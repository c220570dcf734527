"""The cells' behavioural Verilog models (cells/<name>/<name>.v) and the include they share.

The dynamic cells' models include ``cells/es_protocol.vh`` (the precharge protocol and its check, written
once as macros); every iverilog run of a model passes ``include_args()``.  ``expand`` writes a model out
as one self-contained module, the include's macros replaced by their text (comments kept), as the views
(views/etchsizer.v) hold it.
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from ..errors import EtchError
from ..tools import PROJECT

INCLUDE_DIR = PROJECT / "cells"
INCLUDE = INCLUDE_DIR / "es_protocol.vh"
_INCLUDE_LINE = re.compile(r'^\s*`include\s+"es_protocol\.vh"[^\n]*\n', re.M)
_CALL = re.compile(r"^[ \t]*`(\w+)\((.*)\)[ \t]*$", re.M)


def include_args() -> list[str]:
    """iverilog arguments that let a model find the include."""
    return ["-I", str(INCLUDE_DIR)]


@lru_cache(maxsize=None)
def macros(path: Path = INCLUDE) -> dict[str, tuple[list[str], list[str]]]:
    """{name: (parameters, body lines)} of the include's macros with parameters."""
    lines = Path(path).read_text().splitlines()
    out, i = {}, 0
    while i < len(lines):
        m = re.match(r"^`define\s+(\w+)\(([^)]*)\)\s*\\$", lines[i])
        i += 1
        if not m:
            continue
        body = []
        while i < len(lines):
            line = lines[i]
            i += 1
            if line.endswith("\\"):
                body.append(line[:-1].rstrip())
            else:
                body.append(line)
                break
        out[m.group(1)] = ([p.strip() for p in m.group(2).split(",")], body)
    return out


def _split_args(s: str) -> list[str]:
    """Macro arguments: commas inside (), [] and {} do not separate."""
    out, depth, cur = [], 0, ""
    for ch in s:
        if ch in "([{":
            depth += 1
        elif ch in ")]}":
            depth -= 1
        if ch == "," and depth == 0:
            out.append(cur.strip())
            cur = ""
        else:
            cur += ch
    out.append(cur.strip())
    return out


def expand(text: str, where: str = "model") -> str:
    """``text`` with the include line dropped and every macro of the include (called alone on its line)
    replaced by its body, parameters substituted and `"...`" strings made plain, recursively."""
    defs = macros()
    text = _INCLUDE_LINE.sub("", text)

    def sub(m: re.Match) -> str:
        name = m.group(1)
        if name not in defs:
            return m.group(0)
        params, body = defs[name]
        args = _split_args(m.group(2))
        if len(args) != len(params):
            raise EtchError(f"{where}: `{name} takes {len(params)} arguments ({', '.join(params)}), "
                            f"not {len(args)}: fix the call")
        val = dict(zip(params, args))
        out = "\n".join(body).replace('`"', '"')
        out = re.sub(r"\b(" + "|".join(map(re.escape, params)) + r")\b", lambda k: val[k.group(1)], out)
        return expand(out, where)

    return _CALL.sub(sub, text)
