"""Every Liberty entry type against a separate ngspice run (irva.signoff.independent):
the merged library agrees, and planted faults, each a patch under tests/faults applied
to a copy of the library `make` built, are caught by the entry type they break, by
value."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest
from faultpatch import patched_copy

from irva.kit import open_kit
from irva.liberty_parse import Group, group_span, parse, table_values
from irva.signoff import independent
from irva.signoff.independent import report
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


def check_fault(bad: Path, cell: str, cache: dict, tmp_path: Path) -> list:
    """The independent check of `cell` in the faulty copy `bad`."""
    return independent.check_library(bad, netlists(), tmp_path / "runs", [cell], cache).findings


def caught(findings, entries: set[str], clean) -> list:
    """Failures of `entries` that the fault made: new, or further off than the clean
    library's same value by more than the tolerance."""
    before = {(f.cell, f.entry, f.where): f.error for f in clean.findings}
    return [f for f in findings if not f.ok and f.entry in entries
            and abs(f.error - before.get((f.cell, f.entry, f.where), -1.0)) > f.tolerance]


def caught_at(findings, entries: set[str], clean, cell: str, where: str) -> list:
    """`caught`, each of them at the group the fault changed: `cell`, its `where` opening
    with `where`."""
    found = caught(findings, entries, clean)
    assert found, f"no {sorted(entries)} of {cell} caught"
    off = [f.line() for f in found if f.cell != cell or not f.where.startswith(where)]
    assert not off, off
    return found


# ---------------------------------------------------------------- the written library

def test_every_entry_agrees_with_independent_runs(merged_liberty, runs):
    checked, _ = runs
    text = report(checked.findings, f"Every Liberty entry of {merged_liberty.name} against its own "
                  "ngspice run (irva.signoff.independent)", checked.runs)
    REPORT.write_text(text)
    cells = {g.name for g in parse(merged_liberty.read_text()).sub("cell")}
    v = independent.verdict(checked.findings, cells)
    assert v.passed, v.text


# ---------------------------------------------------------------- the library's groups

def values_of(t: Group) -> np.ndarray:
    return np.array(table_values(t))


def checked_points(t: Group) -> list:
    if len(values_of(t)) == 1:
        return [(0, i) for i in TOL["hidden_points"]]
    return [tuple(p) for p in TOL["points"]]


def spread(a: np.ndarray, b: np.ndarray, t: Group) -> float:
    """Largest |a/b - 1| over the checked points."""
    return max(abs(a[p] / b[p] - 1) for p in checked_points(t))


def lib(path: Path) -> Group:
    return parse(path.read_text())


def timing(library: Group, cell: str, pin: str, related: str, when: str | None = None) -> Group:
    """The one timing group of `cell`'s `pin` for `related` (and `when`, None: without one)."""
    found = [g for g in library.one("cell", cell).one("pin", pin).sub("timing")
             if g.attr("related_pin") == related and g.attr("when") == when]
    assert len(found) == 1, (cell, pin, related, when, len(found))
    return found[0]


def hidden(library: Group, cell: str, pin: str, when: str) -> Group:
    """The one internal_power group of `cell`'s input `pin` with `when`."""
    found = [g for g in library.one("cell", cell).one("pin", pin).sub("internal_power")
             if g.attr("when") == when]
    assert len(found) == 1, (cell, pin, when, len(found))
    return found[0]


def cell_texts(path: Path) -> dict[str, str]:
    text = path.read_text()
    return {c.name: text[slice(*group_span(text, c))] for c in parse(text).sub("cell")}


def planted(name: str, merged_liberty: Path, tmp_path: Path, cell: str) -> tuple[Path, Group, Group]:
    """The copy of the built library with tests/faults/<name>.patch applied, and both
    libraries parsed (clean, faulty). The patch changes `cell` alone, and its copy says
    what it is in a comment."""
    bad = patched_copy(name, tmp_path, source=merged_liberty)
    assert "/* DELIBERATE TEST BUG: " in bad.read_text().splitlines()[1]
    clean, faulty = cell_texts(merged_liberty), cell_texts(bad)
    assert set(clean) == set(faulty)
    assert [c for c in clean if clean[c] != faulty[c]] == [cell]
    return bad, lib(merged_liberty), lib(bad)


# ---------------------------------------------------------------- planted faults

def test_fault_table_doubled(merged_liberty, runs, tmp_path):
    """liberty_table_doubled.patch: cell_fall of a21oi_1 A1->Y (no `when`) doubled; caught
    at that arc's cell_fall, about 100 % off."""
    cell = "sg13g2_a21oi_1"
    bad, clean, faulty = planted("liberty_table_doubled", merged_liberty, tmp_path, cell)
    was, now = (timing(x, cell, "Y", "A1").one("cell_fall") for x in (clean, faulty))
    assert values_of(now) == pytest.approx(2 * values_of(was), rel=1e-5)
    found = caught_at(check_fault(bad, cell, runs[1], tmp_path), {"cell_fall"}, runs[0], cell, "A1->Y slew")
    assert all(f.error == pytest.approx(1, abs=0.05) for f in found), [f.line() for f in found]


def test_fault_rise_fall_swapped(merged_liberty, runs, tmp_path):
    """liberty_rise_fall_swapped.patch: cell_rise and cell_fall swapped in nor4_1 A->Y (no
    `when`), the group where they differ most; caught at both tables of that arc."""
    cell = "sg13g2_nor4_1"
    bad, clean, faulty = planted("liberty_rise_fall_swapped", merged_liberty, tmp_path, cell)
    was, now = timing(clean, cell, "Y", "A"), timing(faulty, cell, "Y", "A")
    rise, fall = was.one("cell_rise"), was.one("cell_fall")
    assert spread(values_of(rise), values_of(fall), rise) > 3 * TOL["delay"]
    assert values_of(now.one("cell_rise")) == pytest.approx(values_of(fall), rel=1e-5)
    assert values_of(now.one("cell_fall")) == pytest.approx(values_of(rise), rel=1e-5)
    found = check_fault(bad, cell, runs[1], tmp_path)
    caught_at(found, {"cell_rise"}, runs[0], cell, "A->Y slew")
    caught_at(found, {"cell_fall"}, runs[0], cell, "A->Y slew")


def test_fault_timing_sense_flipped(merged_liberty, runs, tmp_path):
    """liberty_timing_sense_flipped.patch: a21oi_1 A1->Y (no `when`) positive_unate; caught
    at that arc's timing_sense."""
    cell = "sg13g2_a21oi_1"
    bad, clean, faulty = planted("liberty_timing_sense_flipped", merged_liberty, tmp_path, cell)
    assert timing(clean, cell, "Y", "A1").attr("timing_sense") == "negative_unate"
    assert timing(faulty, cell, "Y", "A1").attr("timing_sense") == "positive_unate"
    found = caught_at(check_fault(bad, cell, runs[1], tmp_path), {"timing_sense"}, runs[0], cell, "A1->Y")
    assert [(f.written, f.measured) for f in found] == [("positive_unate", "negative_unate")]


def test_fault_unconditional_holds_the_min(merged_liberty, runs, tmp_path):
    """liberty_unconditional_holds_the_min.patch: xor2_1 A->X without `when`, the split arc
    whose states (!B, B) differ most, holds the min of its states, table by table,
    instead of the max; caught at that arc's tables."""
    cell = "sg13g2_xor2_1"
    bad, clean, faulty = planted("liberty_unconditional_holds_the_min", merged_liberty, tmp_path, cell)
    g, now = timing(clean, cell, "X", "A"), timing(faulty, cell, "X", "A")
    sib = [timing(clean, cell, "X", "A", w) for w in ("!B", "B")]
    lows = {t.type: np.min([values_of(s.one(t.type)) for s in sib], axis=0) for t in g.groups}
    highs = {t.type: np.max([values_of(s.one(t.type)) for s in sib], axis=0) for t in g.groups}
    assert max(spread(highs[t.type], lows[t.type], t) for t in g.groups) > 3 * TOL["delay"]
    for t in now.groups:
        assert values_of(t) == pytest.approx(lows[t.type], rel=1e-5), t.type
    caught_at(check_fault(bad, cell, runs[1], tmp_path), set(independent.TIMING_TABLES), runs[0], cell,
              "A->X slew")


def test_fault_leakage_doubled(merged_liberty, runs, tmp_path):
    """liberty_leakage_doubled.patch: a21oi_1's leakage_power in its first state doubled;
    caught at that state, about 100 % off."""
    cell, when = "sg13g2_a21oi_1", "!A1&!A2&!B1&Y"
    bad, clean, faulty = planted("liberty_leakage_doubled", merged_liberty, tmp_path, cell)
    was, now = (next(g for g in x.one("cell", cell).sub("leakage_power") if g.attr("when") == when)
                for x in (clean, faulty))
    assert float(now.attr("value")) == pytest.approx(2 * float(was.attr("value")), rel=1e-5)
    found = caught_at(check_fault(bad, cell, runs[1], tmp_path), {"leakage_power"}, runs[0], cell,
                      f'when "{when}"')
    assert [round(f.error, 1) for f in found] == [1.0], [f.line() for f in found]


def test_fault_pin_capacitance_halved(merged_liberty, runs, tmp_path):
    """liberty_pin_capacitance_halved.patch: a21oi_1's A1 capacitance halved; caught at
    that pin's capacitance."""
    cell = "sg13g2_a21oi_1"
    bad, clean, faulty = planted("liberty_pin_capacitance_halved", merged_liberty, tmp_path, cell)
    was, now = (float(x.one("cell", cell).one("pin", "A1").attr("capacitance")) for x in (clean, faulty))
    assert now == pytest.approx(was / 2, rel=1e-5)
    caught_at(check_fault(bad, cell, runs[1], tmp_path), {"capacitance"}, runs[0], cell, "A1 capacitance")


def test_fault_hidden_power_doubled(merged_liberty, runs, tmp_path):
    """liberty_hidden_power_doubled.patch: the hidden-power table of largest magnitude,
    mux2_1 S's fall_power when "(A0 * A1)", doubled; caught at that table."""
    cell = "sg13g2_mux2_1"
    bad, clean, faulty = planted("liberty_hidden_power_doubled", merged_liberty, tmp_path, cell)
    was, now = (hidden(x, cell, "S", "(A0 * A1)").one("fall_power") for x in (clean, faulty))
    biggest = max(np.abs(values_of(t)).max() for c in clean.sub("cell") for p in c.sub("pin")
                  if p.attr("direction") == "input" for g in p.sub("internal_power") for t in g.groups)
    assert np.abs(values_of(was)).max() == biggest
    assert values_of(now) == pytest.approx(2 * values_of(was), rel=1e-5)
    caught_at(check_fault(bad, cell, runs[1], tmp_path), {"hidden fall_power"}, runs[0], cell,
              'S->(hidden) when "(A0 * A1)"')


def test_fault_when_does_not_sensitise(merged_liberty, runs, tmp_path):
    """liberty_when_does_not_sensitise.patch: a21oi_1 B1->Y's `when` "(!A1 * !A2)" moved to
    "(A1 * A2)", a side state in which B1 moves no output; caught at that `when` (and at
    the side states B1->Y's groups cover)."""
    cell = "sg13g2_a21oi_1"
    bad, clean, faulty = planted("liberty_when_does_not_sensitise", merged_liberty, tmp_path, cell)
    view = independent.CellView.of(faulty.one("cell", cell))
    assert not view.sensitises("B1", "Y", {"A1": 1, "A2": 1})
    timing(clean, cell, "Y", "B1", "(!A1 * !A2)")
    timing(faulty, cell, "Y", "B1", "(A1 * A2)")
    found = caught_at(check_fault(bad, cell, runs[1], tmp_path), {"when"}, runs[0], cell, "B1->Y")
    assert 'B1->Y when "(A1 * A2)"' in {f.where for f in found}, [f.line() for f in found]


# ---------------------------------------------------------------- a group written from its best state

def best_of(siblings: list[Group], table: str) -> np.ndarray:
    return np.min([values_of(s.one(table)) for s in siblings], axis=0)


def test_fault_mux2_timing_group_from_its_best_state(merged_liberty, runs, tmp_path):
    """mux2_1 A0->X without `when` stands for both states of A1 (which decides nothing but
    moves the numbers: rise_transition 70 against 95 ps at the slowest input and lightest
    load). liberty_mux2_timing_group_from_its_best_state.patch takes its tables from the
    best state, point by point, instead of the worst: the check, which simulates every
    state the group admits, catches it by value."""
    cell = "sg13g2_mux2_1"
    bad, clean, faulty = planted("liberty_mux2_timing_group_from_its_best_state", merged_liberty, tmp_path, cell)
    siblings = [timing(clean, cell, "X", "A0", w) for w in ("(!A1 * !S)", "(A1 * !S)")]
    for t in timing(faulty, cell, "X", "A0").groups:
        assert values_of(t) == pytest.approx(best_of(siblings, t.type), rel=1e-5), t.type
    caught_at(check_fault(bad, cell, runs[1], tmp_path), {"rise_transition"}, runs[0], cell, "A0->X slew")


def test_fault_mux2_hidden_group_from_its_best_state(merged_liberty, runs, tmp_path):
    """liberty_mux2_hidden_group_from_its_best_state.patch: mux2_1's hidden power of A0
    written as one group `when "S"` (both states of A1) from the lesser of its two states,
    table by table: with A1 low an edge of A0 draws -0.24 fJ rising and +0.72 fJ falling,
    with A1 high +0.67 and -0.21 fJ, so the fault writes -0.24 and -0.21 fJ. Caught by
    value. The library splits the group by A1; the fault merges the two."""
    cell = "sg13g2_mux2_1"
    bad, clean, faulty = planted("liberty_mux2_hidden_group_from_its_best_state", merged_liberty, tmp_path,
                                 cell)
    low, high = hidden(clean, cell, "A0", "(!A1 * S)"), hidden(clean, cell, "A0", "(A1 * S)")
    assert values_of(high.one("rise_power")).max() > values_of(low.one("rise_power")).max()
    merged = hidden(faulty, cell, "A0", "S")
    whens = {x: [g.attr("when") for g in lib_.one("cell", cell).one("pin", "A0").sub("internal_power")
                 if g.attr("when")] for x, lib_ in (("clean", clean), ("faulty", faulty))}
    assert whens == {"clean": ["(!A1 * S)", "(A1 * S)"], "faulty": ["S"]}, whens
    for t in merged.groups:
        assert values_of(t) == pytest.approx(best_of([low, high], t.type), rel=1e-5), t.type
    caught_at(check_fault(bad, cell, runs[1], tmp_path), {"hidden rise_power"}, runs[0], cell,
              'A0->(hidden) when "S"')


def test_fault_power_group_from_its_worst_state(merged_liberty, runs, tmp_path):
    """liberty_a21oi_power_group_from_its_worst_state.patch: a21oi_1 B1->Y's internal_power
    group without `when` stands for its three states and holds their mean; the patch
    writes the largest of them instead (the old rule, which OpenSTA's mean of the arc's
    groups then counts high). The check, which simulates every state the group admits,
    catches it by value at that group's power tables."""
    cell = "sg13g2_a21oi_1"
    bad, clean, faulty = planted("liberty_a21oi_power_group_from_its_worst_state", merged_liberty, tmp_path, cell)

    def power(lib, when=None):
        return next(g for g in lib.one("cell", cell).one("pin", "Y").sub("internal_power")
                    if g.attr("related_pin") == "B1" and g.attr("when") == when)
    states = [power(clean, w) for w in ("(!A1 * !A2)", "(!A1 * A2)", "(A1 * !A2)")]
    for t in ("rise_power", "fall_power"):
        stack = np.array([values_of(g.one(t)) for g in states])
        assert values_of(power(clean).one(t)) == pytest.approx(stack.mean(axis=0), rel=1e-5)
        assert values_of(power(faulty).one(t)) == pytest.approx(stack.max(axis=0), rel=1e-5)
    found = caught_at(check_fault(bad, cell, runs[1], tmp_path), {"rise_power", "fall_power"}, runs[0], cell,
                      "B1->Y slew")
    assert all("mean of 3 states" in f.where for f in found), [f.line() for f in found]

