"""A strict Liberty reader: text -> groups, attributes and complex attributes.

Strict: any syntax error raises with a line number; the checker in `liberty_check`
then rejects attribute names the Liberty reference does not define for a group.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field


class LibertySyntaxError(ValueError):
    pass


@dataclass
class Group:
    type: str  # "library", "cell", "pin", "timing", ...
    args: list[str]
    line: int
    attributes: list[tuple[str, str, int]] = field(default_factory=list)  # simple: name : value ;
    complex: list[tuple[str, list[str], int]] = field(default_factory=list)  # name (a, b) ;
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def attr(self, name: str, default: str | None = None) -> str | None:
        for n, v, _ in self.attributes:
            if n == name:
                return v
        return default

    def cattr(self, name: str) -> list[str] | None:
        for n, v, _ in self.complex:
            if n == name:
                return v
        return None

    def sub(self, gtype: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.type == gtype and (name is None or g.name == name)]

    def one(self, gtype: str, name: str | None = None) -> "Group":
        found = self.sub(gtype, name)
        if len(found) != 1:
            raise KeyError(f"{len(found)} {gtype}({name or ''}) groups in {self.type}({self.name})")
        return found[0]


_TOKEN = re.compile(r"""
    (?P<ws>[ \t\r\f]+|\\\n|\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\.|\\\n)*")
  | (?P<punct>[{}();:,])
  | (?P<word>[^\s{}();:,"\\]+)
""", re.S | re.X)


def tokens(text: str):
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertySyntaxError(f"line {line}: unexpected character {text[pos]!r}")
        kind = m.lastgroup
        value = m.group(kind)
        if kind not in ("ws", "comment"):
            if kind == "string":
                value = value[1:-1].replace("\\\n", "")
            yield kind, value, line
        line += m.group(0).count("\n")
        pos = m.end()


def parse(text: str) -> Group:
    toks = list(tokens(text))
    pos = 0

    def peek(k=0):
        return toks[pos + k] if pos + k < len(toks) else (None, None, toks[-1][2] if toks else 0)

    def expect(value):
        nonlocal pos
        kind, v, line = peek()
        if v != value or kind not in ("punct",):
            raise LibertySyntaxError(f"line {line}: expected {value!r}, found {v!r}")
        pos += 1

    def arglist() -> list[str]:
        nonlocal pos
        expect("(")
        args = []
        while True:
            kind, v, line = peek()
            if v == ")" and kind == "punct":
                pos += 1
                return args
            if kind in ("word", "string"):
                args.append(v)
                pos += 1
                kind, v, line = peek()
                if v == "," and kind == "punct":
                    pos += 1
                elif not (v == ")" and kind == "punct"):
                    raise LibertySyntaxError(f"line {line}: expected ',' or ')', found {v!r}")
            else:
                raise LibertySyntaxError(f"line {line}: bad argument {v!r}")

    def statement(parent: Group):
        nonlocal pos
        kind, name, line = peek()
        if kind != "word":
            raise LibertySyntaxError(f"line {line}: expected a name, found {name!r}")
        pos += 1
        k2, v2, l2 = peek()
        if v2 == ":" and k2 == "punct":
            pos += 1
            kv, value, lv = peek()
            if kv not in ("word", "string"):
                raise LibertySyntaxError(f"line {lv}: attribute {name} has no value")
            pos += 1
            expect(";")
            parent.attributes.append((name, value, line))
        elif v2 == "(" and k2 == "punct":
            args = arglist()
            k3, v3, l3 = peek()
            if v3 == "{" and k3 == "punct":
                pos += 1
                g = Group(name, args, line)
                body(g)
                parent.groups.append(g)
            else:
                expect(";")
                parent.complex.append((name, args, line))
        else:
            raise LibertySyntaxError(f"line {l2}: after {name!r} expected ':' or '(', found {v2!r}")

    def body(g: Group):
        nonlocal pos
        while True:
            kind, v, line = peek()
            if kind is None:
                raise LibertySyntaxError(f"end of file inside {g.type}({g.name}) opened at line {g.line}")
            if v == "}" and kind == "punct":
                pos += 1
                return
            statement(g)

    root = Group("file", [], 0)
    while pos < len(toks):
        statement(root)
    libs = root.sub("library")
    if len(libs) != 1 or root.attributes or root.complex:
        raise LibertySyntaxError("a Liberty file holds exactly one library group")
    return libs[0]


def group_span(text: str, group: Group) -> tuple[int, int]:
    """Character span of `group` in the `text` it was parsed from: from the start of the
    line that opens it to its closing brace."""
    lines = text.splitlines(keepends=True)
    start = sum(len(x) for x in lines[: group.line - 1])
    depth = 0
    for k in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return start, k + 1
    raise LibertySyntaxError(f"line {group.line}: {group.type} group not closed")


def floats(text: str) -> list[float]:
    """A Liberty number list "0.1, 0.2" -> [0.1, 0.2]."""
    try:
        return [float(x) for x in text.replace(",", " ").split()]
    except ValueError as e:
        raise LibertySyntaxError(f"not a number list: {text!r}") from e


def table_values(group: Group) -> list[list[float]]:
    rows = group.cattr("values")
    if rows is None:
        raise LibertySyntaxError(f"line {group.line}: {group.type} has no values")
    return [floats(r) for r in rows]


def read_header(path) -> Group:
    """The shipped library's header only: everything before its first cell group."""
    from pathlib import Path
    text = Path(path).read_text()
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[: m.start()] + "}\n" if m else text
    return parse(head)
