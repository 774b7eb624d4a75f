"""Liberty text: a small reader (for the kit's files and ours) and the writer.

The writer is deterministic: fixed group and attribute order, no date, no host,
and every number rounded to a stated precision (PRECISION) before it is
written, so a re-run gives the same bytes.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from ..errors import SkerroError

# Decimal places written, per quantity (units as the kit's: ns, pF, pJ, pW, um^2).
PRECISION = {
    "time": 4,        # ns: 0.1 ps
    "cap": 5,         # pF: 0.01 fF
    "energy": 6,      # pJ: 0.001 fJ
    "leakage": 1,     # pW
    "area": 4,        # um^2
    "index": 5,       # table indices as the kit writes them (0.0186 .. 2.5074, 0.001 .. 0.3)
    "volt": 3,
    "temp": 1,
}
TRIMMED = {"index", "volt", "temp"}   # written without trailing zeros (0.0186, 1.2, 25)


def fmt(value: float, kind: str) -> str:
    if value is None or not math.isfinite(value):
        raise SkerroError(f"cannot write {value!r} as a Liberty {kind}")
    d = PRECISION[kind]
    s = f"{value:.{d}f}"
    if float(s) == 0.0:
        s = f"{0.0:.{d}f}"
    if kind in TRIMMED:
        s = s.rstrip("0").rstrip(".") if "." in s else s
    return s


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    args: list
    attrs: list = field(default_factory=list)      # (name, value-string) simple attributes
    complex: list = field(default_factory=list)    # (name, [args])
    groups: list = field(default_factory=list)

    def attr(self, name: str, default=None):
        for n, v in self.attrs:
            if n == name:
                return v
        return default

    def cattr(self, name: str):
        for n, a in self.complex:
            if n == name:
                return a
        return None

    def sub(self, kind: str, arg: str | None = None) -> list:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def one(self, kind: str, arg: str | None = None) -> "Group":
        s = self.sub(kind, arg)
        if len(s) != 1:
            raise SkerroError(f"Liberty: expected one {kind}({arg or ''}) in {self.kind}({','.join(self.args)}), found {len(s)}")
        return s[0]


_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def _tokens(text: str):
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise SkerroError(f"Liberty: cannot read near '{text[pos:pos + 40]}'")
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        tok = m.group(2) or m.group(3) or m.group(5)
        if tok:
            yield tok


def _unq(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == '"' and s[-1] == '"' else s


def parse(text: str) -> Group:
    """The library group of a Liberty text."""
    toks = list(_tokens(text))
    pos = 0

    def group_body(g: Group):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            name = t
            pos += 1
            if pos < len(toks) and toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] not in (";", "}"):
                    val.append(toks[pos])
                    pos += 1
                if toks[pos] == ";":
                    pos += 1
                g.attrs.append((name, _unq(" ".join(val))))
            elif pos < len(toks) and toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sg = Group(name, args)
                    group_body(sg)
                    g.groups.append(sg)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.complex.append((name, args))
            else:
                raise SkerroError(f"Liberty: unexpected '{toks[pos] if pos < len(toks) else 'EOF'}' after '{name}'")

    root = Group("root", [])
    group_body(root)
    libs = root.sub("library")
    if len(libs) != 1:
        raise SkerroError("Liberty: no library group")
    return libs[0]


def floats(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


def table(g: Group) -> list[list[float]]:
    """values(...) of a table group as rows (index_1) of columns (index_2)."""
    v = g.cattr("values")
    if v is None:
        raise SkerroError(f"Liberty: table {g.kind} has no values")
    return [floats(r) for r in v]


def indices(g: Group) -> tuple[list[float], list[float]]:
    i1 = g.cattr("index_1")
    i2 = g.cattr("index_2")
    return (floats(i1[0]) if i1 else [], floats(i2[0]) if i2 else [])


def timing_arcs(cell: Group, pin: str) -> list[Group]:
    return cell.one("pin", pin).sub("timing")


def arc(cell: Group, pin: str, related: str, timing_type: str | None = None) -> Group:
    hits = [t for t in timing_arcs(cell, pin) if t.attr("related_pin") == related
            and (timing_type is None or t.attr("timing_type", "combinational") == timing_type)]
    if len(hits) != 1:
        raise SkerroError(f"Liberty: {len(hits)} arcs {related}->{pin} in {cell.args[0]}")
    return hits[0]


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

class Writer:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def open(self, head: str):
        self.lines.append("  " * self.depth + head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.lines.append("  " * self.depth + "}")

    def attr(self, name: str, value: str, quote: bool = False):
        v = f'"{value}"' if quote else value
        self.lines.append("  " * self.depth + f"{name} : {v};")

    def cattr(self, name: str, *args: str):
        self.lines.append("  " * self.depth + f"{name} ({', '.join(args)});")

    def table(self, head: str, idx1: list[float], idx2: list[float] | None, rows, kind: str):
        self.open(head)
        self.cattr("index_1", '"' + ", ".join(fmt(x, "index") for x in idx1) + '"')
        if idx2 is not None:
            self.cattr("index_2", '"' + ", ".join(fmt(x, "index") for x in idx2) + '"')
        pad = "  " * self.depth
        self.lines.append(pad + "values ( \\")
        body = [pad + '  "' + ", ".join(fmt(v, kind) for v in r) + '"' for r in rows]
        self.lines.append(", \\\n".join(body) + " \\")
        self.lines.append(pad + ");")
        self.close()

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"
