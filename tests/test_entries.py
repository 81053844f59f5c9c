"""Every Liberty entry type against a separate ngspice run (irva.signoff.independent):
the merged library agrees, and planted faults, each written into a copy of the
library, are caught by the entry type they break."""
from __future__ import annotations

import itertools
from pathlib import Path

import numpy as np
import pytest

from irva.kit import open_kit
from irva.liberty_parse import Group, parse, table_values
from irva.signoff import independent
from irva.signoff.independent import CellView, report
from irva.signoff.spec import SPEC

REPO = Path(__file__).resolve().parents[1]
REPORT = REPO / "reports" / "entries.txt"
TOL = SPEC["independent"]


def netlists() -> list[Path]:
    return [open_kit().cdl, REPO / "tests" / "cases" / "maj3.cdl"]


@pytest.fixture(scope="module")
def runs(merged_liberty, tmp_path_factory):
    """The clean library's check, once; its ngspice results are reused by the faults."""
    cache: dict = {}
    checked = independent.check_library(merged_liberty, netlists(), tmp_path_factory.mktemp("entries"),
                                        cache=cache)
    return checked, cache


def check_fault(text: str, cell: str, cache: dict, tmp_path: Path) -> list:
    bad = tmp_path / "fault.lib"
    bad.write_text(text)
    return independent.check_library(bad, netlists(), tmp_path / "runs", [cell], cache).findings


def caught(findings, entries: set[str], clean) -> list:
    """Failures of `entries` that the fault made: new, or further off than the clean
    library's same value by more than the tolerance."""
    before = {(f.cell, f.entry, f.where): f.error for f in clean.findings}
    return [f for f in findings if not f.ok and f.entry in entries
            and abs(f.error - before.get((f.cell, f.entry, f.where), -1.0)) > f.tolerance]


# ---------------------------------------------------------------- the written library

def test_every_entry_agrees_with_independent_runs(merged_liberty, runs):
    checked, _ = runs
    text = report(checked.findings, f"Every Liberty entry of {merged_liberty.name} against its own "
                  "ngspice run (irva.signoff.independent)", checked.runs)
    REPORT.write_text(text)
    cells = {g.name for g in parse(merged_liberty.read_text()).sub("cell")}
    v = independent.verdict(checked.findings, cells)
    assert v.passed, v.text


# ---------------------------------------------------------------- editing the Liberty text

def group_span(text: str, group: Group) -> tuple[int, int]:
    """Character span of `group` in `text`, from its name to its closing brace."""
    lines = text.splitlines(keepends=True)
    start = sum(len(x) for x in lines[: group.line - 1])
    open_ = text.index("{", start)
    depth = 0
    for k in range(open_, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return start, k + 1
    raise ValueError(f"group at line {group.line} is not closed")


def with_values(text: str, table: Group, values: np.ndarray) -> str:
    """`text` with the values of `table` replaced."""
    a, b = group_span(text, table)
    body = text[a:b]
    v0 = body.index("values")
    v1 = body.index(");", v0) + 2
    rows = ", \\\n".join('"' + ", ".join(f"{x:.6g}" for x in row) + '"' for row in np.atleast_2d(values))
    return text[:a] + body[:v0] + f"values ( \\\n{rows} \\\n);" + body[v1:] + text[b:]


def with_attr(text: str, group: Group, name: str, old: str, new: str) -> str:
    a, b = group_span(text, group)
    body = text[a:b]
    line = next(x for x in body.splitlines() if x.strip().startswith(f"{name} :"))
    assert old in line
    return text[:a] + body.replace(line, line.replace(old, new, 1), 1) + text[b:]


def values_of(t: Group) -> np.ndarray:
    return np.array(table_values(t))


def checked_points(t: Group) -> list:
    if len(values_of(t)) == 1:
        return [(0, i) for i in TOL["hidden_points"]]
    return [tuple(p) for p in TOL["points"]]


def spread(a: np.ndarray, b: np.ndarray, t: Group) -> float:
    """Largest |a/b - 1| over the checked points."""
    return max(abs(a[p] / b[p] - 1) for p in checked_points(t))


# ---------------------------------------------------------------- the library's groups

def lib(merged_liberty) -> Group:
    return parse(merged_liberty.read_text())


def timing_groups(library: Group):
    for cell in library.sub("cell"):
        for pin in cell.sub("pin"):
            for g in pin.sub("timing"):
                yield cell, pin, g


def split_arcs(library: Group):
    """(cell, unconditional timing group, its `when` siblings)."""
    for cell, pin, g in timing_groups(library):
        if g.attr("when") is None:
            sib = [s for s in pin.sub("timing") if s.attr("related_pin") == g.attr("related_pin")
                   and s.attr("when")]
            if sib:
                yield cell, g, sib


def hidden_groups(library: Group):
    for cell in library.sub("cell"):
        for pin in cell.sub("pin"):
            if pin.attr("direction") == "input":
                for g in pin.sub("internal_power"):
                    yield cell, pin, g


# ---------------------------------------------------------------- planted faults

def test_fault_table_doubled(merged_liberty, runs, tmp_path):
    text = merged_liberty.read_text()
    cell, _, g = next(timing_groups(lib(merged_liberty)))
    t = g.one("cell_fall")
    found = check_fault(with_values(text, t, 2 * values_of(t)), cell.name, runs[1], tmp_path)
    assert caught(found, {"cell_fall"}, runs[0])


def test_fault_rise_fall_swapped(merged_liberty, runs, tmp_path):
    """cell_rise and cell_fall swapped in the group where they differ most."""
    text = merged_liberty.read_text()
    cell, _, g = max(timing_groups(lib(merged_liberty)), key=lambda x: spread(
        values_of(x[2].one("cell_rise")), values_of(x[2].one("cell_fall")), x[2].one("cell_rise")))
    rise, fall = g.one("cell_rise"), g.one("cell_fall")
    assert spread(values_of(rise), values_of(fall), rise) > 3 * TOL["delay"]
    text = with_values(with_values(text, rise, values_of(fall)), fall, values_of(rise))
    found = check_fault(text, cell.name, runs[1], tmp_path)
    assert caught(found, {"cell_rise"}, runs[0]) and caught(found, {"cell_fall"}, runs[0])


def test_fault_timing_sense_flipped(merged_liberty, runs, tmp_path):
    text = merged_liberty.read_text()
    cell, _, g = next(x for x in timing_groups(lib(merged_liberty))
                      if x[2].attr("timing_sense") == "negative_unate")
    text = with_attr(text, g, "timing_sense", "negative_unate", "positive_unate")
    assert caught(check_fault(text, cell.name, runs[1], tmp_path), {"timing_sense"}, runs[0])


def test_fault_unconditional_holds_the_min(merged_liberty, runs, tmp_path):
    """The unconditional group of the split arc whose states differ most holds the
    min of its states, table by table, instead of the max."""
    text = merged_liberty.read_text()

    def gap(arc):
        _, g, sib = arc
        return max(spread(np.max([values_of(s.one(t.type)) for s in sib], axis=0),
                          np.min([values_of(s.one(t.type)) for s in sib], axis=0), t)
                   for t in g.groups)
    cell, g, sib = max(split_arcs(lib(merged_liberty)), key=gap)
    assert gap((cell, g, sib)) > 3 * TOL["delay"]
    for t in g.groups:
        text = with_values(text, t, np.min([values_of(s.one(t.type)) for s in sib], axis=0))
    assert caught(check_fault(text, cell.name, runs[1], tmp_path), set(independent.TIMING_TABLES), runs[0])


def test_fault_leakage_doubled(merged_liberty, runs, tmp_path):
    text = merged_liberty.read_text()
    cell = lib(merged_liberty).sub("cell")[0]
    g = cell.sub("leakage_power")[0]
    v = g.attr("value")
    text = with_attr(text, g, "value", v, f"{2 * float(v):.6g}")
    assert caught(check_fault(text, cell.name, runs[1], tmp_path), {"leakage_power"}, runs[0])


def test_fault_pin_capacitance_halved(merged_liberty, runs, tmp_path):
    text = merged_liberty.read_text()
    cell = lib(merged_liberty).sub("cell")[0]
    pin = next(p for p in cell.sub("pin") if p.attr("direction") == "input")
    v = pin.attr("capacitance")
    text = with_attr(text, pin, "capacitance", v, f"{float(v) / 2:.6g}")
    assert caught(check_fault(text, cell.name, runs[1], tmp_path), {"capacitance"}, runs[0])


def test_fault_hidden_power_doubled(merged_liberty, runs, tmp_path):
    """The hidden-power table of largest magnitude, doubled."""
    text = merged_liberty.read_text()
    hidden = [(cell, t) for cell, _, g in hidden_groups(lib(merged_liberty)) for t in g.groups]
    assert hidden, "the library has no hidden power"
    cell, t = max(hidden, key=lambda x: np.abs(values_of(x[1])).max())
    found = check_fault(with_values(text, t, 2 * values_of(t)), cell.name, runs[1], tmp_path)
    assert caught(found, {f"hidden {t.type}"}, runs[0])


def test_fault_when_does_not_sensitise(merged_liberty, runs, tmp_path):
    """A timing group's `when` moved to a side state in which its input moves no output."""
    text = merged_liberty.read_text()
    library = lib(merged_liberty)
    for cell, pin, g in timing_groups(library):
        if not g.attr("when"):
            continue
        view = CellView.of(cell)
        related = g.attr("related_pin")
        names = sorted(independent.Expr(g.attr("when")).names)
        for bits in itertools.product((0, 1), repeat=len(names)):
            side = {n: 0 for n in view.inputs if n != related} | dict(zip(names, bits))
            if not view.sensitises(related, pin.name, side):
                when = "(" + " * ".join(n if b else f"!{n}" for n, b in zip(names, bits)) + ")"
                text = with_attr(text, g, "when", g.attr("when"), when)
                assert caught(check_fault(text, cell.name, runs[1], tmp_path), {"when"}, runs[0])
                return
    pytest.fail("no timing group whose when can be moved to a state that does not sensitise")


# ---------------------------------------------------------------- a group written from its best state

def mux2_groups(library: Group, pin: str, kind: str, related: str | None = None) -> tuple[Group, list[Group]]:
    """mux2_1's unconditional `kind` group on `pin` (of `related`), and its `when` siblings."""
    cell = library.one("cell", "sg13g2_mux2_1")
    groups = [g for g in cell.one("pin", pin).sub(kind)
              if related is None or g.attr("related_pin") == related]
    return next(g for g in groups if not g.attr("when")), [g for g in groups if g.attr("when")]


def best_of(siblings: list[Group], table: str) -> np.ndarray:
    return np.min([values_of(s.one(table)) for s in siblings], axis=0)


def test_fault_mux2_timing_group_from_its_best_state(merged_liberty, runs, tmp_path):
    """mux2_1 A0->X without `when` stands for both states of A1 (which decides nothing but
    moves the numbers: rise_transition 70 against 95 ps at the slowest input and lightest
    load). Its tables taken from the best state, point by point, instead of the worst:
    the check, which simulates every state the group admits, catches it by value."""
    text = merged_liberty.read_text()
    group, siblings = mux2_groups(lib(merged_liberty), "X", "timing", "A0")
    assert sorted(s.attr("when") for s in siblings) == ["(!A1 * !S)", "(A1 * !S)"]
    for t in group.groups:
        text = with_values(text, t, best_of(siblings, t.type))
    assert caught(check_fault(text, "sg13g2_mux2_1", runs[1], tmp_path), {"rise_transition"}, runs[0])


def test_fault_mux2_hidden_group_from_its_best_state(merged_liberty, runs, tmp_path):
    """mux2_1's hidden power of A0 written as one group `when "S"` (both states of A1)
    from its best state, A1 low (-0.4 fJ where A1 high draws +1.0 fJ): caught by value.
    The library splits the group by A1; the fault merges the two into the best one."""
    text = merged_liberty.read_text()
    _, siblings = mux2_groups(lib(merged_liberty), "A0", "internal_power")
    by_when = {s.attr("when"): s for s in siblings}
    assert set(by_when) == {"(!A1 * S)", "(A1 * S)"}
    low, high = by_when["(!A1 * S)"], by_when["(A1 * S)"]
    assert values_of(high.one("rise_power")).max() > values_of(low.one("rise_power")).max()
    assert high.line > low.line  # cut first, so that the edits of `low` shift nothing below
    a, b = group_span(text, high)
    text = text[:a] + text[b:]
    for t in low.groups:
        text = with_values(text, t, best_of(siblings, t.type))
    text = with_attr(text, low, "when", "(!A1 * S)", "S")
    assert caught(check_fault(text, "sg13g2_mux2_1", runs[1], tmp_path), {"hidden rise_power"}, runs[0])
