"""Writes the Liberty planted faults, tests/faults/liberty_*.patch, anew from the committed
samples (samples/*.lib).

Each fault is defined below by its target (the sample, cell, pin, group kind, related_pin,
`when`, tables or attribute) and its operation (a table doubled or halved, two tables
swapped, a group's tables set to the point-by-point min of its sibling `when` groups,
timing_sense flipped, a `when` moved, capacitive_load_unit changed, an index unscaled,
two groups merged into one); every number it writes is computed from the sample's own,
found with irva.liberty_parse. A patch opens with its two lines of text (what it breaks;
the test that applies it and what must catch it), and adds to the library a comment
`/* DELIBERATE TEST BUG: ... */`: after the `library (...) {` line, or, for a fault that
accept.py must leave out with its cell, after that cell's `cell (...) {` line. What the
first line says of the sample (a value quoted, the table of largest magnitude, the group
where two tables differ most, a group that holds the worst of its states) is checked
here before the patch is written.

The diff is unified, with paths a/samples/<lib> and b/samples/<lib>. Each hunk carries at
least 3 lines of context, more where its text would otherwise occur more than once in the
sample, and never a `date` line (a Liberty's date changes with every build): the hunk
that adds the comment after the `library` line, anchored at line 1, carries the one line
between the two. Each patch is checked before it is written: `git apply` (no fuzz)
applies it to a copy of the sample at the lines it names, the result is the library the
fault defines, and parsed it differs from the sample in the fault's groups alone; where
`make` has built the library (build/<lib>), the patch applies to a copy of that too.

    .venv/bin/python tests/liberty_faults.py

Not defined here: the faults of the kit's CDL and SPICE netlists, the decks, the sources
and the project's netlists.
"""
from __future__ import annotations

import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "src"))

from irva.liberty_parse import Group, floats, group_span, parse, table_values  # noqa: E402
from irva.signoff.spec import SPEC  # noqa: E402

FAULTS = REPO / "tests" / "faults"
MAIN = "irva_tt_1p20V_25C.lib"
DEV = "irva_dev_tt_1p20V_25C.lib"
CONTEXT = 3
LABEL = "Deliberate test bug: "
DATE = re.compile(r"^\s*date\s*:")

Getter = Callable[[Group], Group]


def num(x: float) -> str:
    """A number as the library writes it (irva.liberty)."""
    return f"{x:.6g}"


# ---------------------------------------------------------------- finding groups

def cell(lib: Group, name: str) -> Group:
    return lib.one("cell", name)


def timing(lib: Group, cname: str, pin: str, related: str, when: str | None = None) -> Group:
    """The one timing group of `cname`'s `pin` for `related` and `when` (None: without)."""
    found = [g for g in cell(lib, cname).one("pin", pin).sub("timing")
             if g.attr("related_pin") == related and g.attr("when") == when]
    assert len(found) == 1, (cname, pin, related, when, len(found))
    return found[0]


def pin_power(lib: Group, cname: str, pin: str, when: str) -> Group:
    """The one pin-level internal_power group of `cname`'s input `pin` with `when`."""
    found = [g for g in cell(lib, cname).one("pin", pin).sub("internal_power")
             if g.attr("when") == when and g.attr("related_pin") is None]
    assert len(found) == 1, (cname, pin, when, len(found))
    return found[0]


def leakage(lib: Group, cname: str, when: str) -> Group:
    found = [g for g in cell(lib, cname).sub("leakage_power") if g.attr("when") == when]
    assert len(found) == 1, (cname, when, len(found))
    return found[0]


def tables(g: Group, *kinds: str) -> list[Group]:
    """Every table (a group with values) under `g`, of `kinds` if given, in file order."""
    out = []
    for s in g.groups:
        if s.cattr("values") is None:
            out += tables(s, *kinds)
        elif not kinds or s.type in kinds:
            out.append(s)
    return out


def values(t: Group) -> np.ndarray:
    return np.array(table_values(t))


def largest_spread(a: np.ndarray, b: np.ndarray) -> float:
    """Largest |a/b - 1| over the points the independent check samples (spec.toml)."""
    points = SPEC["independent"]["points"]
    return max(abs(a[tuple(p)] / b[tuple(p)] - 1) for p in points)


# ---------------------------------------------------------------- a sample and its edits

@dataclass
class Sample:
    name: str
    text: str
    lines: list[str] = field(init=False)
    lib: Group = field(init=False)

    def __post_init__(self):
        self.lines = self.text.splitlines(keepends=True)
        self.lib = parse(self.text)

    def last_line(self, g: Group) -> int:
        """Index (from 0) of the line that closes `g`."""
        return self.text.count("\n", 0, group_span(self.text, g)[1] - 1)


class Edits:
    """Line edits of one sample: (first, end, new lines), old lines [first, end) replaced."""

    def __init__(self, sample: Sample):
        self.s = sample
        self.blocks: list[tuple[int, int, list[str]]] = []

    def replace(self, i: int, line: str) -> None:
        self.blocks.append((i, i + 1, [line]))

    def insert_after(self, i: int, lines: list[str]) -> None:
        self.blocks.append((i + 1, i + 1, lines))

    def delete(self, first: int, last: int) -> None:
        self.blocks.append((first, last + 1, []))

    def attribute(self, g: Group, name: str, text: str) -> None:
        """`name : text;` in place of `g`'s own attribute `name` (on its own line)."""
        (line,) = [n for a, _, n in g.attributes if a == name]
        m = re.fullmatch(rf"(\s*){re.escape(name)} : .*;\n", self.s.lines[line - 1])
        assert m, self.s.lines[line - 1]
        self.replace(line - 1, f"{m[1]}{name} : {text};\n")

    def complex(self, g: Group, name: str, args: str) -> None:
        """`name (args);` in place of `g`'s own complex attribute `name` (on its own line)."""
        (line,) = [n for a, _, n in g.complex if a == name]
        m = re.fullmatch(rf"(\s*){re.escape(name)} \(.*\);\n", self.s.lines[line - 1])
        assert m, self.s.lines[line - 1]
        self.replace(line - 1, f"{m[1]}{name} ({args});\n")

    def rows(self, t: Group) -> list[int]:
        """The lines of table `t`'s values, one row each."""
        (line,) = [n for a, _, n in t.complex if a == "values"]
        assert self.s.lines[line - 1].strip() == "values ( \\", self.s.lines[line - 1]
        out, k = [], line
        while self.s.lines[k].lstrip().startswith('"'):
            out.append(k)
            k += 1
        assert self.s.lines[k].strip() == ");" and len(out) == len(table_values(t)), t.line
        return out

    def table(self, t: Group, new: np.ndarray) -> None:
        """Table `t`'s values written as `new` (the same shape), row by row."""
        assert new.shape == values(t).shape, (t.type, t.line)
        for k, row in zip(self.rows(t), new):
            m = re.fullmatch(r'(\s*)"[^"]*"(.*\n)', self.s.lines[k])
            self.replace(k, f'{m[1]}"{", ".join(num(v) for v in row)}"{m[2]}')

    def result(self) -> tuple[list[tuple[int, int, list[str]]], list[str]]:
        """The change blocks (no-op replacements dropped, touching ones joined) and the new lines."""
        old = self.s.lines
        blocks = sorted((b for b in self.blocks if not (b[1] - b[0] == 1 and b[2] == old[b[0]:b[1]])),
                        key=lambda b: (b[0], b[1]))
        joined: list[tuple[int, int, list[str]]] = []
        for b in blocks:
            if joined and b[0] < joined[-1][1]:
                raise ValueError(f"{self.s.name}: edits overlap at line {b[0] + 1}")
            if joined and b[0] == joined[-1][1]:
                joined[-1] = (joined[-1][0], b[1], joined[-1][2] + b[2])
            else:
                joined.append(b)
        new, at = [], 0
        for first, end, lines in joined:
            new += old[at:first] + lines
            at = end
        return joined, new + old[at:]


# ---------------------------------------------------------------- what a fault changes

@dataclass
class Planted:
    """What a fault's edits change, parsed: the groups of the sample (`old`) and of the
    patched library (`new`, found by getters), each alone or with everything under it,
    and a check of the patched library's values against the sample's."""
    old: list[tuple[Group, bool]]
    new: list[tuple[Getter, bool]]
    verify: Callable[[Group, Group], None]


def paths(lib: Group) -> list[tuple[tuple, Group]]:
    """Every group of `lib` with its path: per level (type, args, related_pin, when, rank
    among siblings alike in those)."""
    out: list[tuple[tuple, Group]] = []

    def walk(g: Group, path: tuple) -> None:
        out.append((path, g))
        seen: dict[tuple, int] = {}
        for s in g.groups:
            k = (s.type, tuple(s.args), s.attr("related_pin"), s.attr("when"))
            seen[k] = seen.get(k, -1) + 1
            walk(s, path + (k + (seen[k],),))
    walk(lib, (("library", tuple(lib.args)),))
    return out


def own(g: Group) -> tuple:
    """A group's own attributes and complex attributes, without their line numbers."""
    return tuple((n, v) for n, v, _ in g.attributes), tuple((n, tuple(v)) for n, v, _ in g.complex)


def path_of(lib: Group, target: Group) -> tuple:
    (found,) = [p for p, g in paths(lib) if g is target]
    return found


def check_changes(name: str, old: Group, new: Group, planted: Planted) -> None:
    """The parsed libraries differ in the planted groups alone, and in each of them."""
    a, b = ({p: own(g) for p, g in paths(x)} for x in (old, new))
    changed = {k for k in a.keys() | b.keys() if a.get(k) != b.get(k)}
    wanted = ([(path_of(old, g), sub) for g, sub in planted.old]
              + [(path_of(new, get(new)), sub) for get, sub in planted.new])

    def under(k, w):
        return k == w[0] or (w[1] and k[:len(w[0])] == w[0])
    stray = [k for k in changed if not any(under(k, w) for w in wanted)]
    assert not stray, f"{name}: changes outside its groups: {stray}"
    idle = [w for w in wanted if not any(under(k, w) for k in changed)]
    assert not idle, f"{name}: groups it does not change: {idle}"
    planted.verify(old, new)


# ---------------------------------------------------------------- operations

def scaled_tables(get: Callable[[Group], list[Group]], factor: float):
    """Every value of the tables `get` finds times `factor`."""
    def plant(s: Sample, e: Edits) -> Planted:
        found = get(s.lib)
        assert found
        for t in found:
            e.table(t, values(t) * factor)

        def verify(old, new):
            for was, now in zip(get(old), get(new)):
                assert np.allclose(values(now), factor * values(was), rtol=1e-5, atol=0), was.line
        return Planted([(t, False) for t in found], [], verify)
    return plant


def swapped_tables(get: Getter, a: str, b: str):
    """Tables `a` and `b` of the group `get` finds swapped (their values; their indices agree)."""
    def plant(s: Sample, e: Edits) -> Planted:
        g = get(s.lib)
        ta, tb = g.one(a), g.one(b)
        assert all(ta.cattr(i) == tb.cattr(i) for i in ("index_1", "index_2")), (a, b, g.line)
        assert values(ta).shape == values(tb).shape and not np.array_equal(values(ta), values(tb))
        e.table(ta, values(tb))
        e.table(tb, values(ta))

        def verify(old, new):
            was, now = get(old), get(new)
            assert table_values(now.one(a)) == table_values(was.one(b))
            assert table_values(now.one(b)) == table_values(was.one(a))
        return Planted([(ta, False), (tb, False)], [], verify)
    return plant


def min_of_siblings(get: Getter, siblings: Callable[[Group], list[Group]]):
    """Each table of the group `get` finds set to the point-by-point min of the same table
    of its `siblings` (where it held their max)."""
    def plant(s: Sample, e: Edits) -> Planted:
        g, sib = get(s.lib), siblings(s.lib)
        assert len(sib) > 1 and g.groups
        for t in g.groups:
            stack = np.array([values(x.one(t.type)) for x in sib])
            assert np.array_equal(values(t), stack.max(axis=0)), f"{t.type} is not the max of its states"
            e.table(t, stack.min(axis=0))

        def verify(old, new):
            for t in get(new).groups:
                low = np.min([values(x.one(t.type)) for x in siblings(old)], axis=0)
                assert np.array_equal(values(t), low), t.type
        return Planted([(t, False) for t in g.groups], [], verify)
    return plant


def set_attribute(get: Getter, name: str, was: str, now: str, quoted: bool = False):
    """Attribute `name` of the group `get` finds written `now` instead of `was`."""
    def plant(s: Sample, e: Edits) -> Planted:
        g = get(s.lib)
        assert g.attr(name) == was, (name, g.attr(name))
        e.attribute(g, name, f'"{now}"' if quoted else now)

        def verify(old, new):
            assert get(old).attr(name) == was and get(new).attr(name) == now
        return Planted([(g, False)], [], verify)
    return plant


def scaled_attribute(get: Getter, name: str, factor: float):
    """Attribute `name` (a number) of the group `get` finds times `factor`."""
    def plant(s: Sample, e: Edits) -> Planted:
        g = get(s.lib)
        e.attribute(g, name, num(float(g.attr(name)) * factor))

        def verify(old, new):
            assert float(get(new).attr(name)) == float(num(float(get(old).attr(name)) * factor))
        return Planted([(g, False)], [], verify)
    return plant


def moved_when(get_old: Getter, now: str, get_new: Getter):
    """The `when` of the group `get_old` finds moved to `now` (sdf_cond left as it is)."""
    def plant(s: Sample, e: Edits) -> Planted:
        g = get_old(s.lib)
        e.attribute(g, "when", f'"{now}"')

        def verify(old, new):
            was, is_ = get_old(old), get_new(new)
            assert is_.attr("when") == now
            assert [a[:2] for a in was.attributes if a[0] != "when"] == [a[:2] for a in is_.attributes if a[0] != "when"]
        return Planted([(g, True)], [(get_new, True)], verify)
    return plant


def library_complex(name: str, was: list[str], args: str, now: list[str]):
    """The library's complex attribute `name` written `(args)` instead of `was`."""
    def plant(s: Sample, e: Edits) -> Planted:
        assert s.lib.cattr(name) == was, s.lib.cattr(name)
        e.complex(s.lib, name, args)

        def verify(old, new):
            assert new.cattr(name) == now
        return Planted([(s.lib, False)], [], verify)
    return plant


def unscaled_index(cname: str, index: str, factor: float):
    """Every `index` of `cname`'s tables divided by `factor`."""
    def found(lib):
        return [t for t in tables(cell(lib, cname)) if t.cattr(index) is not None]

    def plant(s: Sample, e: Edits) -> Planted:
        ts = found(s.lib)
        assert ts
        for t in ts:
            e.complex(t, index, '"' + ", ".join(num(x / factor) for x in floats(t.cattr(index)[0])) + '"')

        def verify(old, new):
            for was, now in zip(found(old), found(new)):
                assert np.allclose(floats(now.cattr(index)[0]), np.array(floats(was.cattr(index)[0])) / factor,
                                   rtol=1e-5, atol=0)
        return Planted([(t, False) for t in ts], [], verify)
    return plant


def merged_from_best(cname: str, pin: str, whens: list[str], now: str):
    """The pin-level internal_power groups of `cname`'s `pin` with `whens` written as one
    group `when "now"`, in place of the first, holding their point-by-point min; the
    others removed."""
    def plant(s: Sample, e: Edits) -> Planted:
        groups = [pin_power(s.lib, cname, pin, w) for w in whens]
        first = groups[0]
        e.attribute(first, "when", f'"{now}"')
        for t in first.groups:
            e.table(t, np.min([values(g.one(t.type)) for g in groups], axis=0))
        for g in groups[1:]:
            e.delete(g.line - 1, s.last_line(g))

        def verify(old, new):
            merged = pin_power(new, cname, pin, now)
            for t in merged.groups:
                low = np.min([values(pin_power(old, cname, pin, w).one(t.type)) for w in whens], axis=0)
                assert np.array_equal(values(t), low), t.type
            was = [g.attr("when") for g in cell(old, cname).one("pin", pin).sub("internal_power")]
            is_ = [g.attr("when") for g in cell(new, cname).one("pin", pin).sub("internal_power")]
            assert is_ == [now if w == whens[0] else w for w in was if w not in whens[1:]], (was, is_)
        return Planted([(g, True) for g in groups], [(lambda lib: pin_power(lib, cname, pin, now), True)], verify)
    return plant


def unconditional_pin_groups(pins: list[tuple[str, str]]):
    """For each (cell, input pin): a pin-level internal_power group without `when` added
    after the pin's last one, holding the point-by-point max of the pin's hidden-power
    groups (those standing for states in which its edge moves no output), as Irva wrote
    it before beside the `when` groups."""
    from irva.signoff.shipped import stands_for

    def hidden(lib, cname, pin):
        c = cell(lib, cname)
        return [g for g in c.one("pin", pin).sub("internal_power") if stands_for(c, pin, pin, g.attr("when"), True)]

    def unconditional(lib, cname, pin):
        (g,) = [g for g in cell(lib, cname).one("pin", pin).sub("internal_power") if g.attr("when") is None]
        return g

    def plant(s: Sample, e: Edits) -> Planted:
        for cname, pin in pins:
            groups = cell(s.lib, cname).one("pin", pin).sub("internal_power")
            assert groups and all(g.attr("when") for g in groups), (cname, pin)
            model = hidden(s.lib, cname, pin)[0]
            first, last = model.line - 1, s.last_line(model)
            text = [ln for ln in s.lines[first:last + 1] if not re.match(r"\s*when : ", ln)]
            new = []
            for ln in text:
                new.append(ln)
            for t in model.groups:  # the max of the hidden groups, table by table
                high = np.max([values(g.one(t.type)) for g in hidden(s.lib, cname, pin)], axis=0)
                rows = [k - first for k in Edits(s).rows(t)]
                for k, row in zip(rows, high):
                    k -= sum(1 for ln in s.lines[first:first + k] if re.match(r"\s*when : ", ln))
                    m = re.fullmatch(r'(\s*)"[^"]*"(.*\n)', new[k])
                    new[k] = f'{m[1]}"{", ".join(num(v) for v in row)}"{m[2]}'
            e.insert_after(s.last_line(groups[-1]), new)

        def verify(old, new):
            for cname, pin in pins:
                g = unconditional(new, cname, pin)
                for t in g.groups:
                    high = np.max([values(h.one(t.type)) for h in hidden(old, cname, pin)], axis=0)
                    assert np.allclose(values(t), high, rtol=1e-5, atol=0), (cname, pin, t.type)
        return Planted([], [((lambda lib, c=c, p=p: unconditional(lib, c, p)), True) for c, p in pins], verify)
    return plant


def stage_back_in_arcs(cname: str, related: str, out_pin: str):
    """`cname`'s arcs related_pin `related` with the input stage's energy (the pin's group
    for the states in which its edge moves `out_pin`) put back into their power tables: each
    output edge's table gets the stage energy of the input edge that makes it (by the
    group's timing_sense), at each row's slew; the stage's group stays."""
    from irva.signoff.shipped import stands_for

    def stage(lib):
        c = cell(lib, cname)
        (g,) = [g for g in c.one("pin", related).sub("internal_power")
                if not stands_for(c, related, related, g.attr("when"), True)]
        return g

    def arcs(lib):
        return [g for g in cell(lib, cname).one("pin", out_pin).sub("internal_power")
                if g.attr("related_pin") == related]

    def sense(lib, g):
        (t,) = [t for t in cell(lib, cname).one("pin", out_pin).sub("timing")
                if t.attr("related_pin") == related and t.attr("when") == g.attr("when")]
        return t.attr("timing_sense")

    def added(lib, g, t):
        st = stage(lib)
        in_edge = t.type.removesuffix("_power")
        if sense(lib, g) == "negative_unate":
            in_edge = "fall" if in_edge == "rise" else "rise"
        assert sense(lib, g) in ("positive_unate", "negative_unate"), sense(lib, g)
        slews = floats(st.one(f"{in_edge}_power").cattr("index_1")[0])
        energy = values(st.one(f"{in_edge}_power"))[0]
        rows = [slews.index(x) for x in floats(t.cattr("index_1")[0])]
        return values(t) + energy[rows][:, None]

    def plant(s: Sample, e: Edits) -> Planted:
        found = arcs(s.lib)
        assert found
        for g in found:
            for t in g.groups:
                e.table(t, added(s.lib, g, t))

        def verify(old, new):
            for was, now in zip(arcs(old), arcs(new)):
                for t in was.groups:
                    assert np.allclose(values(now.one(t.type)), added(old, was, t), rtol=1e-5, atol=0), t.type
        return Planted([(t, False) for g in found for t in g.groups], [], verify)
    return plant


def group_from_worst(get: Getter, siblings: Callable[[Group], list[Group]], kinds: tuple[str, ...]):
    """Tables `kinds` of the group `get` finds set to the point-by-point max of the same
    tables of its `siblings` (where it held their mean)."""
    def plant(s: Sample, e: Edits) -> Planted:
        g, sib = get(s.lib), siblings(s.lib)
        assert len(sib) > 1
        for k in kinds:
            stack = np.array([values(x.one(k)) for x in sib])
            assert np.allclose(values(g.one(k)), stack.mean(axis=0), rtol=1e-5, atol=1e-9), f"{k} is not the mean"
            e.table(g.one(k), stack.max(axis=0))

        def verify(old, new):
            for k in kinds:
                high = np.max([values(x.one(k)) for x in siblings(old)], axis=0)
                assert np.array_equal(values(get(new).one(k)), high), k
        return Planted([(g.one(k), False) for k in kinds], [], verify)
    return plant


# ---------------------------------------------------------------- what the first lines say of the sample

def hidden_tables(lib: Group) -> list[tuple[Group, Group, Group, Group]]:
    """(cell, pin, group, table) of every pin-level internal_power table of an input."""
    return [(c, p, g, t) for c in lib.sub("cell") for p in c.sub("pin") if p.attr("direction") == "input"
            for g in p.sub("internal_power") for t in g.groups]


def largest_hidden(lib: Group) -> tuple[str, str, str, str]:
    c, p, g, t = max(hidden_tables(lib), key=lambda x: np.abs(values(x[3])).max())
    return c.name, p.name, g.attr("when"), t.type


def rise_fall_differ_most(lib: Group) -> tuple[str, str, str, str | None]:
    """The timing group whose cell_rise and cell_fall differ most at the checked points."""
    c, p, g = max(((c, p, g) for c in lib.sub("cell") for p in c.sub("pin") for g in p.sub("timing")),
                  key=lambda x: largest_spread(values(x[2].one("cell_rise")), values(x[2].one("cell_fall"))))
    return c.name, p.name, g.attr("related_pin"), g.attr("when")


def whose_min(lib: Group, cname: str, pin: str, whens: list[str], kind: str) -> str:
    """Which of the groups `whens` holds the point-by-point min of table `kind`: its when,
    or 'mixed'."""
    stack = np.array([values(pin_power(lib, cname, pin, w).one(kind)) for w in whens])
    low = stack.min(axis=0)
    holders = [w for w, x in zip(whens, stack) if np.array_equal(x, low)]
    return holders[0] if holders else "mixed"


# ---------------------------------------------------------------- the faults

@dataclass
class Fault:
    name: str
    says: Callable[[Group], str] | str  # the first line, after the label
    applied: str  # the second line
    comment: str  # the comment's text in the patched library
    plant: Callable[[Sample, Edits], Planted]
    in_cell: str | None = None  # the comment after this cell's opening line (else the library's)
    sample: str = MAIN


A21OI, MUX2 = "sg13g2_a21oi_1", "sg13g2_mux2_1"
INDEPENDENT = "caught by the independent check (irva.signoff.independent)"
PATH = "caught by the path check (irva.signoff.pathcheck)"
COPY = "to a copy of the built library"
B1_HELD = "(!A1 * !A2)"


def _pin_capacitance_says(lib: Group) -> str:
    was = float(cell(lib, A21OI).one("pin", "A1").attr("capacitance"))
    return (f"capacitance of {A21OI} input pin A1 halved ({num(was)} written as {num(was / 2)}).")


def _leakage_says(lib: Group) -> str:
    was = float(leakage(lib, A21OI, "!A1&!A2&!B1&Y").attr("value"))
    return f'leakage_power of {A21OI} when "!A1&!A2&!B1&Y" doubled (value {num(was)} written as {num(2 * was)}).'


def _hidden_doubled_says(lib: Group) -> str:
    assert largest_hidden(lib) == (MUX2, "S", "(A0 * A1)", "fall_power"), largest_hidden(lib)
    return (f'fall_power of {MUX2} input pin S, internal_power when "(A0 * A1)" (the hidden-power table of '
            "largest magnitude), doubled.")


def _rise_fall_says(lib: Group) -> str:
    assert rise_fall_differ_most(lib) == ("sg13g2_nor4_1", "Y", "A", None), rise_fall_differ_most(lib)
    return ("cell_rise and cell_fall of sg13g2_nor4_1 pin Y, timing group of related_pin A without when, "
            "swapped (the group where they differ most).")


def _buf8_says(lib: Group) -> str:
    found = {tuple(floats(t.cattr("index_2")[0])) for t in tables(cell(lib, "sg13g2_buf_8"))
             if t.cattr("index_2") is not None}
    assert len(found) == 1, "the tables of sg13g2_buf_8 share one index_2"
    (loads,) = found
    return (f"every index_2 of sg13g2_buf_8 divided by 8, its values kept: each value stands at an eighth of "
            f"the load it was measured at, the last ({num(loads[-1])} pF to {num(loads[-1] / 8)} pF) and the "
            f"first too ({num(loads[0])} pF to {num(loads[0] / 8)} pF, where an index unscaled by the drive "
            f"keeps {num(loads[0])} pF).")


MUX2_A0_STATES = ["(!A1 * S)", "(A1 * S)"]
A1_LEVEL = {"(!A1 * S)": "A1 low", "(A1 * S)": "A1 high"}


def _mux2_hidden_says(lib: Group) -> str:
    best = {k: whose_min(lib, MUX2, "A0", MUX2_A0_STATES, k) for k in ("rise_power", "fall_power")}
    assert "mixed" not in best.values(), best
    which = ", ".join(f"{k} that of {A1_LEVEL[w]}" for k, w in best.items())
    return (f'the hidden power of {MUX2} input pin A0 written as one internal_power group when "S" (both '
            f'states of A1) from its best state, point by point ({which}); the group when "(A1 * S)" removed.')


A21OI_B1_STATES = ["(!A1 * !A2)", "(!A1 * A2)", "(A1 * !A2)"]


def _a21oi_power_worst_says(lib: Group) -> str:
    sib = [arc_power(lib, A21OI, "Y", "B1", w) for w in A21OI_B1_STATES]
    spread = max(largest_spread(np.max([values(x.one(k)) for x in sib], axis=0),
                                np.mean([values(x.one(k)) for x in sib], axis=0)) for k in ("rise_power", "fall_power"))
    return (f"the internal_power group of {A21OI} pin Y, related_pin B1, without when (its three states) written "
            f"as the largest of its states, table by table, instead of their mean (up to {spread * 100:.0f} % more "
            "at the points the independent check samples).")


def arc_power(lib: Group, cname: str, pin: str, related: str, when: str | None = None) -> Group:
    """The one internal_power group of `cname`'s output `pin` for `related` and `when`."""
    found = [g for g in cell(lib, cname).one("pin", pin).sub("internal_power")
             if g.attr("related_pin") == related and g.attr("when") == when]
    assert len(found) == 1, (cname, pin, related, when, len(found))
    return found[0]


FAULT_LIST = [
    Fault("liberty_a21oi_power_group_from_its_worst_state",
          _a21oi_power_worst_says,
          f"Applied by tests/test_entries.py::test_fault_power_group_from_its_worst_state {COPY}; {INDEPENDENT}, "
          "by its rise_power or fall_power values off the mean of the group's states by more than their tolerance.",
          f"{A21OI} Y internal_power related_pin B1 (no when) the worst of its states",
          group_from_worst(lambda lib: arc_power(lib, A21OI, "Y", "B1"),
                           lambda lib: [arc_power(lib, A21OI, "Y", "B1", w) for w in A21OI_B1_STATES],
                           ("rise_power", "fall_power"))),
    Fault("liberty_buf8_internal_power_doubled",
          "rise_power and fall_power of sg13g2_buf_8 pin X (its one internal_power group, related_pin A) doubled, "
          "every value.",
          "Applied by tests/test_design_power.py::test_buf8_internal_power_doubled_is_caught to a copy of the built "
          "library; caught by the design power check (irva.signoff.design_power) on chain5: OpenSTA's dynamic "
          "energy grows by buf_8's internal energy, past the tolerance above ngspice's, so the design fails.",
          "rise_power and fall_power of sg13g2_buf_8 pin X doubled",
          scaled_tables(lambda lib: tables(cell(lib, "sg13g2_buf_8").one("pin", "X"), "rise_power", "fall_power"), 2)),
    Fault("liberty_nand2b_1_stage_energy_in_its_arcs",
          "the internal_power groups of sg13g2_nand2b_1 pin Y, related_pin A_N, with the input stage's energy (A_N's "
          'group when "B") put back in, as Irva wrote them before: each output edge at the stage energy of the A_N '
          "edge that makes it, at each row's slew.",
          "Applied by tests/test_dev_set.py::test_fault_stage_energy_in_its_arcs to a copy of the built library; "
          f"{INDEPENDENT}, by the rise_power and fall_power values of A_N->Y off the independent runs less the "
          "input stage by more than their tolerance.",
          "sg13g2_nand2b_1 Y related_pin A_N power with its input stage's energy",
          stage_back_in_arcs("sg13g2_nand2b_1", "A_N", "Y"), sample=DEV),
    Fault("liberty_stage_pair_unconditional_pin_groups",
          "an internal_power group without when added to sg13g2_nand2b_1's input A_N and to sg13g2_nor2b_2's input "
          "B_N, each the largest of the pin's hidden-power groups, as Irva wrote it before beside the when groups.",
          "Applied by tests/test_design_power.py::test_unconditional_pin_groups_counted_twice_are_caught to a copy "
          "of the built library; caught by the design power check (irva.signoff.design_power) on stage_pair: "
          "OpenSTA adds the group on every edge of the pin, on top of the others, and its dynamic energy lies past "
          "the tolerance above ngspice's, so the design fails.",
          "sg13g2_nand2b_1 A_N and sg13g2_nor2b_2 B_N with an unconditional pin-level group",
          unconditional_pin_groups([("sg13g2_nand2b_1", "A_N"), ("sg13g2_nor2b_2", "B_N")]), sample=DEV),
    Fault("liberty_a21oi_held_timing_sense_flipped",
          f'timing_sense of {A21OI} pin Y, timing group of related_pin B1 when "{B1_HELD}", positive_unate '
          "instead of negative_unate.",
          f"Applied by tests/test_sta.py::test_fault_timing_sense_on_held_cell {COPY}; {PATH}, by check_arc: "
          "at the grid point where cell_rise and cell_fall differ most, OpenSTA times the output edge of the "
          "input's own, its delay off ngspice's by more than the path tolerance at each input edge "
          "(check_chain finds no path under the held inputs).",
          f"timing_sense of {A21OI} Y related_pin B1 when {B1_HELD} positive_unate",
          set_attribute(lambda lib: timing(lib, A21OI, "Y", "B1", B1_HELD), "timing_sense",
                        "negative_unate", "positive_unate")),
    Fault("liberty_a21oi_rise_fall_swapped",
          f'cell_rise and cell_fall of {A21OI} pin Y, timing group of related_pin B1 when "{B1_HELD}", swapped.',
          f"Applied by tests/test_sta.py::test_fault_swapped_rise_fall {COPY}; {PATH}, by check_arc: OpenSTA's "
          "delay at the grid point where rise and fall differ most off ngspice's by more than the path "
          "tolerance.",
          f"cell_rise and cell_fall of {A21OI} Y related_pin B1 when {B1_HELD} swapped",
          swapped_tables(lambda lib: timing(lib, A21OI, "Y", "B1", B1_HELD), "cell_rise", "cell_fall")),
    Fault("liberty_buf8_load_index_unscaled",
          _buf8_says,
          f"Applied by tests/test_sta.py::test_fault_unscaled_load_index {COPY}; {PATH}, by check_chain on "
          "chain5: the delay of its buf_8 stage (u5, into 0.312 pF, timed as into 8 times that) off ngspice's "
          "by more than the path tolerance, each stage before it within it.",
          "index_2 of sg13g2_buf_8 unscaled (an eighth of each load)",
          unscaled_index("sg13g2_buf_8", "index_2", 8)),
    Fault("liberty_capacitance_unit_ff",
          "capacitive_load_unit (1,ff) instead of (1, pf): OpenSTA reads every capacitance of the library "
          "1000 times too small, each pin capacitance and each load index (0.3 pF read as 0.3 fF), so a wire's "
          "capacitance (the SPEF's, in its own unit) and a port's load stand 1000 times farther along each index.",
          f"Applied by tests/test_sta.py::test_fault_capacitance_unit {COPY}; {PATH}, by check_chain on "
          "chain4: the delay of its first stage (sg13g2_inv_1, u1, into a 5 fF wire timed as into 5 pF) over "
          "100 times ngspice's, outside the path tolerance.",
          "capacitive_load_unit ff instead of pf",
          library_complex("capacitive_load_unit", ["1", "pf"], "1,ff", ["1", "ff"])),
    Fault("liberty_hidden_power_doubled",
          _hidden_doubled_says,
          f"Applied by tests/test_entries.py::test_fault_hidden_power_doubled {COPY}; {INDEPENDENT}, by its "
          "hidden fall_power values off by more than their tolerance.",
          f"hidden fall_power of {MUX2} S when (A0 * A1) doubled",
          scaled_tables(lambda lib: [pin_power(lib, MUX2, "S", "(A0 * A1)").one("fall_power")], 2)),
    Fault("liberty_inv_1_delay_doubled",
          "every cell_rise and cell_fall value of sg13g2_inv_1 doubled (ours +100 % against the kit's delay).",
          f"Applied by tests/test_accept.py::test_a_cell_that_misses_is_left_out_and_the_rest_written {COPY}; "
          "caught by accept.py: inv_1's delay median |error| near 100 %, past spec.toml's 25 %, so inv_1 is "
          "left out.",
          "every cell_rise and cell_fall value of sg13g2_inv_1 doubled",
          scaled_tables(lambda lib: tables(cell(lib, "sg13g2_inv_1"), "cell_rise", "cell_fall"), 2),
          in_cell="sg13g2_inv_1"),
    Fault("liberty_inv_timing_sense_flipped",
          "timing_sense of sg13g2_inv_1 pin Y, timing group of related_pin A, positive_unate instead of "
          "negative_unate.",
          f"Applied by tests/test_sta.py::test_fault_timing_sense {COPY}; {PATH}, by check_chain: OpenSTA times "
          "the wrong table, the chain's delay off ngspice's by more than the path tolerance.",
          "timing_sense of sg13g2_inv_1 Y related_pin A positive_unate",
          set_attribute(lambda lib: timing(lib, "sg13g2_inv_1", "Y", "A"), "timing_sense",
                        "negative_unate", "positive_unate")),
    Fault("liberty_leakage_doubled",
          _leakage_says,
          f"Applied by tests/test_entries.py::test_fault_leakage_doubled {COPY}; {INDEPENDENT}, by that "
          "state's leakage_power off by more than its tolerance.",
          f"leakage_power of {A21OI} when !A1&!A2&!B1&Y doubled",
          scaled_attribute(lambda lib: leakage(lib, A21OI, "!A1&!A2&!B1&Y"), "value", 2)),
    Fault("liberty_mux2_hidden_group_from_its_best_state",
          _mux2_hidden_says,
          f"Applied by tests/test_entries.py::test_fault_mux2_hidden_group_from_its_best_state {COPY}; "
          f"{INDEPENDENT}, by its hidden rise_power values off by more than their tolerance.",
          f"hidden power of {MUX2} A0 one group when S, from its best state",
          merged_from_best(MUX2, "A0", MUX2_A0_STATES, "S")),
    Fault("liberty_mux2_timing_group_from_its_best_state",
          f"the timing group of {MUX2} pin X, related_pin A0, without when (both states of A1) written from "
          "its best state, table by table, instead of its worst.",
          f"Applied by tests/test_entries.py::test_fault_mux2_timing_group_from_its_best_state {COPY}; "
          f"{INDEPENDENT}, by its rise_transition values off by more than their tolerance.",
          f"{MUX2} X related_pin A0 (no when) written from its best state",
          min_of_siblings(lambda lib: timing(lib, MUX2, "X", "A0"),
                          lambda lib: [timing(lib, MUX2, "X", "A0", w) for w in ("(!A1 * !S)", "(A1 * !S)")])),
    Fault("liberty_nand2_1_slew_halved",
          "every rise_transition and fall_transition value of sg13g2_nand2_1 halved (ours -50 % against the "
          "kit's slew).",
          f"Applied by tests/test_accept.py::test_a_cell_that_misses_is_left_out_and_the_rest_written {COPY}; "
          "caught by accept.py: nand2_1's slew median |error| near 50 %, past spec.toml's 25 %, so nand2_1 is "
          "left out.",
          "every rise_transition and fall_transition value of sg13g2_nand2_1 halved",
          scaled_tables(lambda lib: tables(cell(lib, "sg13g2_nand2_1"), "rise_transition", "fall_transition"),
                        0.5),
          in_cell="sg13g2_nand2_1"),
    Fault("liberty_nand2_function_nor",
          'function of sg13g2_nand2_1 pin Y written as a NOR, "!(A+B)" instead of "!(A*B)".',
          f"Applied by tests/test_yosys.py::test_wrong_cell_function_fails_the_proof {COPY}; caught by the "
          "equivalence proof (irva.signoff.yosys_check.prove against the true library: NOT equivalent).",
          "function of sg13g2_nand2_1 Y a NOR",
          set_attribute(lambda lib: cell(lib, "sg13g2_nand2_1").one("pin", "Y"), "function", "!(A*B)", "!(A+B)",
                        quoted=True)),
    Fault("liberty_pin_capacitance_halved",
          _pin_capacitance_says,
          f"Applied by tests/test_entries.py::test_fault_pin_capacitance_halved {COPY}; {INDEPENDENT}, by the "
          "pin's capacitance further from the independent mean than the width of its range.",
          f"capacitance of {A21OI} pin A1 halved",
          scaled_attribute(lambda lib: cell(lib, A21OI).one("pin", "A1"), "capacitance", 0.5)),
    Fault("liberty_rise_fall_swapped",
          _rise_fall_says,
          f"Applied by tests/test_entries.py::test_fault_rise_fall_swapped {COPY}; {INDEPENDENT}, by its "
          "cell_rise and its cell_fall values off by more than their tolerance.",
          "cell_rise and cell_fall of sg13g2_nor4_1 Y related_pin A (no when) swapped",
          swapped_tables(lambda lib: timing(lib, "sg13g2_nor4_1", "Y", "A"), "cell_rise", "cell_fall")),
    Fault("liberty_table_doubled",
          f"cell_fall of {A21OI} pin Y, timing group of related_pin A1 without when, doubled (every value twice "
          "the cell's delay).",
          f"Applied by tests/test_entries.py::test_fault_table_doubled {COPY}; {INDEPENDENT}, by its cell_fall "
          "values off by more than their tolerance.",
          f"cell_fall of {A21OI} Y related_pin A1 (no when) doubled",
          scaled_tables(lambda lib: [timing(lib, A21OI, "Y", "A1").one("cell_fall")], 2)),
    Fault("liberty_timing_sense_flipped",
          f"timing_sense of {A21OI} pin Y, timing group of related_pin A1 without when, positive_unate instead "
          "of negative_unate.",
          f"Applied by tests/test_entries.py::test_fault_timing_sense_flipped {COPY}; {INDEPENDENT}, by its "
          "timing_sense (positive_unate written, negative_unate found).",
          f"timing_sense of {A21OI} Y related_pin A1 (no when) positive_unate",
          set_attribute(lambda lib: timing(lib, A21OI, "Y", "A1"), "timing_sense", "negative_unate",
                        "positive_unate")),
    Fault("liberty_unconditional_holds_the_min",
          "the timing group of sg13g2_xor2_1 pin X, related_pin A, without when (both states of B) holds the min "
          "of its when groups (!B, B), table by table, instead of the max.",
          f"Applied by tests/test_entries.py::test_fault_unconditional_holds_the_min {COPY}; {INDEPENDENT}, by "
          "its delay and transition values off by more than their tolerance.",
          "sg13g2_xor2_1 X related_pin A (no when) holds the min of its states",
          min_of_siblings(lambda lib: timing(lib, "sg13g2_xor2_1", "X", "A"),
                          lambda lib: [timing(lib, "sg13g2_xor2_1", "X", "A", w) for w in ("!B", "B")])),
    Fault("liberty_when_does_not_sensitise",
          f'when of {A21OI} pin Y, timing group of related_pin B1 when "{B1_HELD}", moved to "(A1 * A2)", a '
          "state in which B1 moves no output.",
          f"Applied by tests/test_entries.py::test_fault_when_does_not_sensitise {COPY}; {INDEPENDENT}, by its "
          "when (a state that does not sensitise the arc).",
          f"when {B1_HELD} of {A21OI} Y related_pin B1 moved to (A1 * A2)",
          moved_when(lambda lib: timing(lib, A21OI, "Y", "B1", B1_HELD), "(A1 * A2)",
                     lambda lib: timing(lib, A21OI, "Y", "B1", "(A1 * A2)"))),
]


# ---------------------------------------------------------------- the diff

def occurrences(lines: list[str], run: list[str]) -> int:
    n = len(run)
    return sum(1 for i in range(len(lines) - n + 1) if lines[i] == run[0] and lines[i:i + n] == run)


def hunks(old: list[str], blocks: list[tuple[int, int, list[str]]]) -> list[str]:
    """Unified-diff hunks of `blocks`: each with CONTEXT lines either side or more, until
    its old text occurs once in `old`; never a date line, never past the file's ends."""
    dates = [i for i, ln in enumerate(old) if DATE.match(ln)]

    def low(b):  # the first line a hunk around b may hold
        return max([d + 1 for d in dates if d < b[0]], default=0)

    def high(b):  # one past the last
        return min([d for d in dates if d >= b[1]], default=len(old))
    for b in blocks:
        assert not any(b[0] <= d < b[1] for d in dates), "a fault changes a date line"
    ctx = [CONTEXT] * len(blocks)
    while True:
        spans = [(max(low(b), b[0] - c), min(high(b), b[1] + c)) for b, c in zip(blocks, ctx)]
        groups: list[list[int]] = []
        for k, (s, e) in enumerate(spans):
            if groups and s <= max(spans[j][1] for j in groups[-1]):
                groups[-1].append(k)
            else:
                groups.append([k])
        grown = False
        for g in groups:
            s, e = spans[g[0]][0], max(spans[k][1] for k in g)
            if occurrences(old, old[s:e]) > 1:
                if all(spans[k] == (low(blocks[k]), high(blocks[k])) for k in g):
                    raise ValueError(f"no context makes the hunk at line {s + 1} unique")
                for k in g:
                    ctx[k] += 1
                grown = True
        if not grown:
            break
    out, shift = [], 0
    for g in groups:
        s, e = spans[g[0]][0], max(spans[k][1] for k in g)
        body, at, delta = [], s, 0
        for k in g:
            first, end, new = blocks[k]
            body += [" " + ln for ln in old[at:first]] + ["-" + ln for ln in old[first:end]] + ["+" + ln for ln in new]
            delta += len(new) - (end - first)
            at = end
        body += [" " + ln for ln in old[at:e]]
        assert all(ln.endswith("\n") for ln in body)
        out.append(f"@@ -{s + 1},{e - s} +{s + 1 + shift},{e - s + delta} @@\n" + "".join(body))
        shift += delta
    return out


def comment_line(fault: Fault, s: Sample, e: Edits) -> None:
    """The comment that says what the patched library is: after its cell's opening line or
    the library's, indented as that group's attributes."""
    if fault.in_cell:
        at = cell(s.lib, fault.in_cell).line - 1
    else:
        at = s.lib.line - 1
        assert at == 0 and s.lines[0].startswith("library ("), s.lines[0]
    indent = re.match(r"\s*", s.lines[at])[0] + "  "
    e.insert_after(at, [f"{indent}/* DELIBERATE TEST BUG: {fault.comment} */\n"])


def applied(patch: str, name: str, text: str) -> str:
    """`text` as samples/<name> with the patch applied by `git apply` (no fuzz), which must
    find every hunk at the line it names."""
    with tempfile.TemporaryDirectory() as tmp:
        target = Path(tmp) / "samples" / name
        target.parent.mkdir()
        target.write_text(text)
        (Path(tmp) / "fault.patch").write_text(patch)
        done = subprocess.run(["git", "apply", "--verbose", "fault.patch"], cwd=tmp, capture_output=True, text=True)
        if done.returncode != 0:
            raise ValueError(f"does not apply: {done.stderr.strip()}")
        if re.search(r"offset|fuzz", done.stderr):
            raise ValueError(f"applies away from its lines: {done.stderr.strip()}")
        return target.read_text()


def write(fault: Fault) -> Path:
    s = Sample(fault.sample, (REPO / "samples" / fault.sample).read_text())
    e = Edits(s)
    planted = fault.plant(s, e)
    comment_line(fault, s, e)
    blocks, new = e.result()
    says = fault.says(s.lib) if callable(fault.says) else fault.says
    path = f"samples/{fault.sample}"
    patch = (f"{LABEL}{says}\n{fault.applied}\n\n--- a/{path}\n+++ b/{path}\n" + "".join(hunks(s.lines, blocks)))
    patched = applied(patch, fault.sample, s.text)
    assert patched == "".join(new), f"{fault.name}: git apply wrote another library"
    assert f"/* DELIBERATE TEST BUG: {fault.comment} */" in patched
    if not fault.in_cell:
        assert patched.splitlines()[1].strip().startswith("/* DELIBERATE TEST BUG: ")
    check_changes(fault.name, s.lib, parse(patched), planted)
    built = REPO / "build" / fault.sample
    if built.is_file():
        def undated(text: str) -> list[str]:
            return [ln for ln in text.splitlines() if not DATE.match(ln)]
        if undated(built.read_text()) != undated(s.text):
            raise SystemExit(f"build/{fault.sample} differs from samples/{fault.sample}: run `make samples`")
        from_build = applied(patch, fault.sample, built.read_text())
        assert undated(from_build) == undated(patched), f"{fault.name}: build/{fault.sample} patched differs"
    out = FAULTS / f"{fault.name}.patch"
    out.write_text(patch)
    return out


def main() -> int:
    for fault in FAULT_LIST:
        out = write(fault)
        print(f"{out.relative_to(REPO)}: {out.read_text().count(chr(10) + '@@ ')} hunks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
