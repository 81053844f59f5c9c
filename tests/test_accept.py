"""A written library holds only the cells that meet the kit's tables (irva.signoff.accept):
a cell whose shipped comparison misses spec.toml's [shipped.*] bounds is left out and
named with its figures, every other cell is written byte for byte; the cells `make` leaves
out are failures of this file, listed in UNMET.md by name until they pass."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import built
from faultpatch import patched_copy
from irva.kit import corner
from irva.liberty_parse import group_span, parse
from irva.signoff import accept
from irva.signoff.spec import SPEC
from irva.signoff.sta import read_check_each

REPO = Path(__file__).resolve().parents[1]
TT = corner("tt", 1.2, 25)
BOUNDS = SPEC["shipped"]["plain"]


def _make_list(name: str) -> list[str]:
    """A list of cells as the Makefile sets it (`NAME := a b \\ c`)."""
    text = (REPO / "Makefile").read_text()
    m = re.search(rf"^{name}\s*:=((?:[^\n]*\\\n)*[^\n]*)$", text, re.M)
    assert m, f"Makefile sets no {name}"
    return m.group(1).replace("\\\n", " ").split()


# every library `make` writes through accept, and the cells it must hold
LIBRARIES = {
    "irva_tt_1p20V_25C.lib": _make_list("CELLS") + _make_list("OWN_CELLS"),
    "irva_extracted_tt_1p20V_25C.lib": _make_list("EXTRACTED"),
    "irva_dev_tt_1p20V_25C.lib": _make_list("CI_DEV_CELLS"),
    "irva_arcless_tt_1p20V_25C.lib": _make_list("CI_ARCLESS_CELLS"),
    # the corner sample at every other condition (sf and fs: written whole, the kit ships
    # no library there to judge them by)
    **{f"irva_sample_{tag}.lib": _make_list("CORNER_SAMPLE") for tag in _make_list("CORNERS")},
}


def _accept(every: Path, shipped: Path, tmp_path: Path, bounds: str = "plain"):
    out, left = tmp_path / "out" / "irva_tt_1p20V_25C.lib", tmp_path / "out" / "left_out.txt"
    out.parent.mkdir(exist_ok=True)
    run = subprocess.run([sys.executable, "-m", "irva.signoff.accept", str(every), "--shipped", str(shipped),
                          "--bounds", bounds, "--out", str(out), "--left-out", str(left)],
                         capture_output=True, text=True)
    return run, out, left


def _cells(path: Path) -> list[str]:
    return [c.name for c in parse(path.read_text()).sub("cell")]


def _without(text: str, cell: str) -> str:
    """`text` without `cell`'s group, cut by its own braces (independently of accept's cut)."""
    start = text.index(f"  cell ({cell}) {{")
    depth = 0
    for k in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[:start] + text[k + 2:]
    raise AssertionError(f"{cell} is not closed")


# ---------------------------------------------------------------- what make wrote

@pytest.mark.parametrize("library,cell", [(lib, c) for lib, cells in LIBRARIES.items() for c in cells])
def test_every_cell_is_in_its_library(library, cell):
    """Each cell of the set is in the library `make` wrote; a cell left out fails here,
    with the figures that missed, until it passes."""
    lib = built(library)
    left = REPO / "build" / "every" / f"{library}.left_out.txt"
    assert left.is_file(), f"{left} is missing: the library was not written by accept"
    assert cell in _cells(lib), left.read_text()


def test_every_written_library_is_its_every_cell_library_less_the_left_out():
    """The library written is the merged one with exactly the listed cells cut out."""
    for library in LIBRARIES:
        every = REPO / "build" / "every" / library
        text, written = built(f"every/{library}").read_text(), built(library).read_text()
        listed = re.findall(r"^(\S+):$", (REPO / "build" / "every" / f"{library}.left_out.txt").read_text(), re.M)
        for cell in listed:
            text = _without(text, cell)
        assert written == text, every


# ---------------------------------------------------------------- planted faults

@pytest.mark.parametrize("fault,cell,figure", [
    # ours twice what they were (within 5 % of the kit's): 90-100 % over on every delay point
    ("liberty_inv_1_delay_doubled", "sg13g2_inv_1", r"sg13g2_inv_1 delay: median \|error\| 9\d\.\d+ %"),
    # ours half what they were: 45-55 % under on every transition point
    ("liberty_nand2_1_slew_halved", "sg13g2_nand2_1", r"sg13g2_nand2_1 slew: median \|error\| (4[5-9]|5[0-4])\.\d+ %"),
])
def test_a_cell_that_misses_is_left_out_and_the_rest_written(fault, cell, figure, merged_liberty, kit, tmp_path):
    """The planted fault makes one cell miss the kit's tables, the other way each time:
    that cell is left out and named with its figure; the other cells are written byte for
    byte, and OpenSTA reads the library clean."""
    faulty = patched_copy(fault, tmp_path, source=merged_liberty)
    run, out, left = _accept(faulty, kit.shipped_liberty(TT), tmp_path)
    assert run.returncode == 0, run.stderr
    assert _cells(out) == [c for c in _cells(merged_liberty) if c != cell]
    assert out.read_text() == _without(faulty.read_text(), cell)
    said = left.read_text()
    assert re.search(rf"^{cell}:$", said, re.M) and re.search(figure, said), said
    assert re.findall(r"^(\S+):$", said, re.M) == [cell], said
    assert not read_check_each([out])[out]


# ---------------------------------------------------------------- each side of the bound

def _scaled(text: str, cell: str, kinds: tuple[str, ...], s: float) -> str:
    """`text` with every value of `cell`'s tables of `kinds` times `s`."""
    start = text.index(f"  cell ({cell}) {{")
    end = text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else len(text)
    body = text[start:end]

    def times(m):
        return m.group(1) + re.sub(r"-?\d+(?:\.\d+)?(?:e-?\d+)?",
                                   lambda x: f"{float(x.group(0)) * s:.6g}", m.group(2))
    kind = "|".join(kinds)
    body = re.sub(rf"((?:{kind}) \(\w+\) \{{(?:(?!values)[^}}])*values )(\([^;]*\);)", times, body)
    return text[:start] + body + text[end:]


def _worst_delay(text: str, kit_lib, cell: str) -> float:
    """The largest of `cell`'s delay gates, as a fraction of its bound: the class median
    over its delay points, and each delay table's alone."""
    lib = parse(text)
    errors, leakage, problems, _ = accept.compared(lib.one("cell", cell), kit_lib.one("cell", cell))
    items = accept.shipped_items(cell, errors, leakage, problems, BOUNDS)
    return max(v.figure / v.bound for k, v in items.items()
               if k.endswith(" delay") or k.endswith("cell_rise") or k.endswith("cell_fall"))


@pytest.mark.parametrize("side", [+1, -1], ids=["slower", "faster"])
def test_one_cell_just_past_the_bound_is_left_out_just_inside_written(side, merged_liberty, kit):
    """inv_1's delay tables scaled so that its worst delay median (of the class, or of a
    table alone) is 1.01 and 0.99 times the bound, ours above the kit's and below it, the
    other cells unchanged (all inside): past, inv_1 alone is left out; inside, nothing is."""
    kit_lib = parse(kit.shipped_liberty(TT).read_text())
    text = merged_liberty.read_text()
    found = {}
    for factor in (1.01, 0.99):
        lo, hi = (1.0, 3.0) if side > 0 else (0.3, 1.0)
        for _ in range(60):  # bisection on the scale, by count
            mid = (lo + hi) / 2
            w = _worst_delay(_scaled(text, "sg13g2_inv_1", ("cell_rise", "cell_fall"), mid), kit_lib, "sg13g2_inv_1")
            if (w < factor) == (side > 0):
                lo = mid
            else:
                hi = mid
        s = hi if side > 0 else lo  # the side of the target the figure lies on
        scaled = _scaled(text, "sg13g2_inv_1", ("cell_rise", "cell_fall"), s)
        w = _worst_delay(scaled, kit_lib, "sg13g2_inv_1")
        assert (w > 1) == (factor > 1) and abs(w / factor - 1) < 0.005, (factor, w)
        verdicts = accept.judge_library(parse(scaled), kit_lib, BOUNDS)
        found[factor] = [c for c, items in verdicts.items() if items and accept.missed(items)]
    assert found == {1.01: ["sg13g2_inv_1"], 0.99: []}, found


# ---------------------------------------------------------------- inputs it cannot judge

def test_a_kit_group_ours_lacks_leaves_the_cell_out(merged_liberty, kit, tmp_path):
    """inv_1 without its timing group (garbled input): the kit's group has no partner,
    so inv_1 is left out for its pairing, not passed."""
    text = merged_liberty.read_text()
    timing = parse(text).one("cell", "sg13g2_inv_1").one("pin", "Y").one("timing")
    a, b = group_span(text, timing)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:a] + text[b:])
    run, out, left = _accept(garbled, kit.shipped_liberty(TT), tmp_path)
    assert run.returncode == 0, run.stderr
    assert "sg13g2_inv_1" not in _cells(out)
    assert re.search(r"^sg13g2_inv_1:\n  .*shipped pairing", left.read_text(), re.M), left.read_text()


@pytest.mark.parametrize("what", ["library missing", "kit's library missing", "library garbled",
                                  "library of no cell", "bounds unknown"])
def test_what_cannot_be_judged_is_an_error_and_keeps_the_old_library(what, merged_liberty, kit, tmp_path):
    """A missing or garbled input: exit 2, an error naming the step, and the library an
    earlier run wrote is kept."""
    every, shipped, bounds = merged_liberty, kit.shipped_liberty(TT), "plain"
    if what == "library missing":
        every = tmp_path / "none.lib"
    elif what == "kit's library missing":
        shipped = tmp_path / "none.lib"
    elif what == "library garbled":
        every = tmp_path / "garbled.lib"
        every.write_text(merged_liberty.read_text().replace("{", "", 3))
    elif what == "library of no cell":
        every = tmp_path / "empty.lib"
        text = merged_liberty.read_text()
        every.write_text(text[:text.index("  cell (")] + "}\n")
    else:
        bounds = "nokit"
    (tmp_path / "out").mkdir()
    earlier = tmp_path / "out" / "irva_tt_1p20V_25C.lib"
    earlier.write_text("an earlier run's library\n")
    run, out, left = _accept(every, shipped, tmp_path, bounds)
    assert run.returncode == 2 and run.stderr.startswith("irva: error: ") and ": accept: " in run.stderr, run
    assert out.read_text() == "an earlier run's library\n"


def test_every_cell_missing_writes_nothing(merged_liberty, kit, tmp_path):
    """Every kit cell's delay doubled and no own cell: an error, no library."""
    text = merged_liberty.read_text()
    text = _without(text, "irva_maj3")
    for cell in _cells(merged_liberty):
        if cell.startswith("sg13g2_"):
            text = _scaled(text, cell, ("cell_rise", "cell_fall"), 2.0)
    every = tmp_path / "all_slow.lib"
    every.write_text(text)
    run, out, _ = _accept(every, kit.shipped_liberty(TT), tmp_path)
    assert run.returncode == 2 and "every cell missed" in run.stderr, run
    assert not out.exists()


def test_own_cell_is_written_and_said_not_compared(merged_liberty, kit, tmp_path):
    run, out, left = _accept(merged_liberty, kit.shipped_liberty(TT), tmp_path)
    assert run.returncode == 0, run.stderr
    assert "irva_maj3" in _cells(out)
    assert "(the kit ships no such cell): irva_maj3" in left.read_text()


# ---------------------------------------------------------------- a comparison that crashed

def _crash_on(cell: str, error: Exception):
    """A stand-in for shipped.compare_cell that raises `error` on `cell` (a crash, not
    the comparison's refusal) and compares every other cell as it is."""
    real = accept.compare_cell

    def compare_cell(ours, shipped, pairing=None):
        if ours.name == cell:
            raise error
        return real(ours, shipped, pairing)
    return compare_cell


@pytest.mark.parametrize("error", [ZeroDivisionError("float division by zero"), KeyError("cell_rise"),
                                   ValueError("operands could not be broadcast"), TypeError("NoneType")])
def test_a_comparison_that_crashes_is_an_error_and_keeps_the_old_library(error, merged_liberty, kit,
                                                                         tmp_path, monkeypatch, capsys):
    """The shipped comparison of inv_1 crashes (an exception that is not its refusal of
    the cell, an IrvaError of shipped.py or an unreadable `when`: a KeyError, a ValueError,
    any other):
    exit 2 with a message naming the cell, the step and the exception; the library an
    earlier run wrote is kept and no list is written, never inv_1 left out as a miss."""
    monkeypatch.setattr(accept, "compare_cell", _crash_on("sg13g2_inv_1", error))
    out, left = tmp_path / "irva_tt_1p20V_25C.lib", tmp_path / "left_out.txt"
    out.write_text("an earlier run's library\n")
    rc = accept.main([str(merged_liberty), "--shipped", str(kit.shipped_liberty(TT)), "--bounds", "plain",
                      "--out", str(out), "--left-out", str(left)])
    err = capsys.readouterr().err
    assert rc == 2 and err.startswith("irva: error: sg13g2_inv_1: accept: ") and type(error).__name__ in err, err
    assert out.read_text() == "an earlier run's library\n" and not left.exists()


def test_the_comparisons_refusal_stays_a_pairing_problem(merged_liberty, kit, monkeypatch):
    """The refusals the comparison raises of a cell it cannot compare (an IrvaError of
    shipped.py, pair_groups' among them) stay pairing problems of that cell, not
    errors of the whole step."""
    from irva.errors import IrvaError
    from irva.signoff import shipped

    lib, kit_lib = parse(merged_liberty.read_text()), parse(kit.shipped_liberty(TT).read_text())
    ours, ref = lib.one("cell", "sg13g2_inv_1"), kit_lib.one("cell", "sg13g2_inv_1")
    # pair_groups' own refusal: ours without the Y pin's timing group the kit ships
    y = ours.one("pin", "Y")
    y.groups = [g for g in y.groups if g.type != "timing"]
    with pytest.raises(IrvaError, match="ours has no"):
        shipped.pair_groups(ours, ref, "Y", "timing", False)
    errors, leakage, problems, _ = accept.compared(ours, ref)
    assert errors is None and problems and "ours has no" in problems[0], problems
    refusal = IrvaError("sg13g2_inv_1", "shipped", "no such table")
    monkeypatch.setattr(accept, "compare_cell", _crash_on("sg13g2_inv_1", refusal))
    errors, leakage, problems, _ = accept.compared(ours, ref)
    assert errors is None and problems == [str(refusal)], problems
