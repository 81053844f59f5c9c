"""`irva characterize --engine solver` (measure/solver.py): nand2_1's library by Irva's own
solver, read clean by OpenSTA, within the kit's tables as the ngspice path's libraries
are (signoff/accept.py, spec.toml's [shipped.plain]), and every entry against the ngspice
path's library of the same cell (signoff/solver_library.py, spec.toml's [solver] bounds);
a condition the solver's tables do not cover refused; a planted fault (the output edges
of an arc swapped) caught; the comparison's gates at their limits, either side, on a
library of its own."""
from __future__ import annotations

import copy
import subprocess
from pathlib import Path

import pytest

from conftest import built
from faultpatch import patched_module
from irva.errors import IrvaError
from irva.kit import corner, open_kit
from irva.liberty_parse import Group, floats, parse
from irva.signoff import accept, sta, solver_library
from irva.signoff.spec import SPEC

REPO = Path(__file__).resolve().parents[1]
IRVA = REPO / ".venv" / "bin" / "irva"
CELL = "sg13g2_nand2_1"
TT = "tt_1p20V_25C"
SAMPLE = REPO / "samples" / f"irva_{TT}.lib"


def characterize(cell: str, out: Path, *more) -> subprocess.CompletedProcess:
    return subprocess.run([str(IRVA), "characterize", str(open_kit().cdl), "--cell", cell, "--engine", "solver",
                           "--out", str(out), "--runs", str(out / "runs"), *map(str, more)],
                          cwd=REPO, capture_output=True, text=True)


@pytest.fixture(scope="module")
def solver_lib(tmp_path_factory) -> Path:
    """nand2_1 characterised by the solver, on the device tables `make devices` built."""
    out = tmp_path_factory.mktemp("solver_engine")
    run = characterize(CELL, out)
    assert run.returncode == 0, run.stderr.strip().splitlines()[-1:]
    return Path(run.stdout.split()[-1])


def test_solver_library_reads_clean_in_opensta(solver_lib):
    sta.read_check([solver_lib])


def test_solver_library_within_the_shipped_bounds(solver_lib, kit):
    """The shipped comparison's gates (those that leave a cell out of a library `make`
    writes) on the solver's nand2_1: every arc class the kit ships, within."""
    shipped = parse((kit.stdcell / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text())
    found = accept.judge_library(parse(solver_lib.read_text()), shipped, SPEC["shipped"]["plain"])
    items = found[CELL]
    assert "pairing" in items and "shipped classes" not in items, sorted(items)
    assert all(v.passed for v in items.values()), [v.text for v in items.values() if not v.passed]


def test_solver_library_against_the_ngspice_path(solver_lib):
    """Every entry of the solver's nand2_1 against the ngspice path's (make's build/cells):
    delay, transition, internal and hidden power, leakage and pin capacitance within
    spec.toml's [solver] bounds at every index point both hold."""
    theirs = built(f"cells/{CELL}__{TT}.lib")
    found = solver_library.compare_libraries(parse(solver_lib.read_text()), parse(theirs.read_text()))
    kinds = found[CELL]
    assert set(kinds) == set(solver_library.KINDS), sorted(kinds)
    assert all(v.passed for v in kinds.values()), [v.text for v in kinds.values()]


def test_solver_outside_its_condition_is_refused(tmp_path):
    """1.50 V is past the grid the capacitance tables are taken on: refused, naming the cell
    and the step, and no library written."""
    run = characterize(CELL, tmp_path / "out", "--vdd", "1.5")
    assert run.returncode != 0
    last = run.stderr.strip().splitlines()[-1]
    assert CELL in last and "solver" in last and "1.5 V" in last, last
    assert not list((tmp_path / "out").glob("*.lib"))


def test_a_cell_without_logic_arcs_is_refused_by_the_solver(tmp_path):
    """tiehi has no logic arc: the solver does not measure it, and says so naming the cell;
    no library is written."""
    run = characterize("sg13g2_tiehi", tmp_path / "out")
    assert run.returncode != 0
    last = run.stderr.strip().splitlines()[-1]
    assert "sg13g2_tiehi" in last and "ngspice alone" in last, last
    assert not list((tmp_path / "out").glob("*.lib"))


def test_fault_swapped_output_edges_is_caught(tmp_path, monkeypatch):
    """The planted fault tests/faults/solver_engine_swapped_output_edges.patch (each arc's
    rising input measured as though its output made the other edge): inv_1's delay,
    transition and power fall outside the bounds against the ngspice path's inv_1."""
    from irva.characterize import characterize_cell
    from irva.liberty import write_cell
    import irva.measure.solver as engine_module

    module = patched_module("solver_engine_swapped_output_edges", tmp_path, monkeypatch)
    monkeypatch.setattr(engine_module, "engine", module.engine)
    monkeypatch.setenv("IRVA_JOBS", "1")  # the patched copy's jobs run in this process
    kit = open_kit()
    ch = characterize_cell(kit.cdl, "sg13g2_inv_1", corner("tt", 1.2, 25.0), tmp_path / "runs", kit=kit,
                           engine="solver")
    path = write_cell(ch, tmp_path / "out", kit.name)
    theirs = built(f"cells/sg13g2_inv_1__{TT}.lib")
    found = solver_library.compare_libraries(parse(path.read_text()), parse(theirs.read_text()))["sg13g2_inv_1"]
    assert not found["delay"].passed and not found["transition"].passed, [v.text for v in found.values()]


# ---------------------------------------------------------------- the comparison's gates

def sample_cell() -> Group:
    """nand2_1 of the committed sample library: timing, internal and hidden power, leakage
    and capacitances."""
    return parse(SAMPLE.read_text()).one("cell", CELL)


def table(cell: Group, kind: str) -> Group:
    """The first table of an entry kind of the cell."""
    for pin in cell.sub("pin"):
        hidden = pin.attr("direction") == "input"
        for group in pin.sub("timing") + pin.sub("internal_power"):
            for t in group.groups:
                k = solver_library.TABLE_KIND.get(t.type, "hidden" if hidden else "power") \
                    if t.type in (*solver_library.TABLE_KIND, "rise_power", "fall_power") else None
                if k == kind:
                    return t
    raise AssertionError(f"no {kind} table")


def rows_of(t: Group, name: str) -> list[str]:
    """A complex attribute's arguments (a table's `values` rows, its `index_1`)."""
    return next(rows for n, rows, _ in t.complex if n == name)


def put_rows(t: Group, name: str, rows: list[str] | None) -> None:
    """Replace a complex attribute's arguments; None removes the attribute."""
    k = next(i for i, (n, _, _) in enumerate(t.complex) if n == name)
    if rows is None:
        t.complex.pop(k)
    else:
        t.complex[k] = (name, rows, t.complex[k][2])


def set_point(t: Group, value: float) -> float:
    """Write `value` at the table's last point (the last row's last column); its old value."""
    rows = rows_of(t, "values")
    last = floats(rows[-1])
    old = last[-1]
    last[-1] = value
    put_rows(t, "values", rows[:-1] + [", ".join(repr(x) for x in last)])
    return old


def set_attr(g: Group, name: str, value: float) -> float:
    k = next(i for i, (n, _, _) in enumerate(g.attributes) if n == name)
    n, old, line = g.attributes[k]
    g.attributes[k] = (n, repr(value), line)
    return float(old)


def tolerance(kind: str, value: float) -> float:
    rel, tol, _ = solver_library.bounds(kind, 1.2)
    return max(rel * abs(value), tol)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("step", [0.99, 1.01])
@pytest.mark.parametrize("kind", ["delay", "transition", "power", "hidden", "leakage", "capacitance"])
def test_one_entry_just_past_its_bound_fails_the_rest_equal(kind, step, side):
    """One point of one entry kind moved by 0.99 or 1.01 of its tolerance, up or down, every
    other entry equal: its kind passes or fails accordingly, every other kind passes."""
    theirs = sample_cell()
    ours = copy.deepcopy(theirs)
    if kind in ("leakage", "capacitance"):
        g = ours if kind == "leakage" else ours.one("pin", "A")
        name = "cell_leakage_power" if kind == "leakage" else "capacitance"
        old = float(g.attr(name))
        set_attr(g, name, old + side * step * tolerance(kind, old))
    else:
        t = table(ours, kind)
        old = floats(t.cattr("values")[-1])[-1]
        set_point(t, old + side * step * tolerance(kind, old))
    found = solver_library.compare_cell(ours, theirs, 1.2)
    assert found[kind].passed == (step < 1), found[kind].text
    assert all(v.passed for k, v in found.items() if k != kind)


@pytest.mark.parametrize("order", ["solver_first", "ngspice_first"])
def test_the_worst_point_is_the_largest_miss_in_either_order(order):
    """Two points of one table off by unequal shares (0.3 and 0.8 of the tolerance): the
    figure is the larger, whichever library holds the moved values."""
    theirs = sample_cell()
    ours = copy.deepcopy(theirs)
    t = table(ours, "delay")
    rows = rows_of(t, "values")
    first, last = floats(rows[0]), floats(rows[-1])
    first[0] += 0.3 * tolerance("delay", first[0])
    last[-1] += 0.8 * tolerance("delay", last[-1])
    put_rows(t, "values", [", ".join(map(repr, first))] + rows[1:-1] + [", ".join(map(repr, last))])
    a, b = (ours, theirs) if order == "solver_first" else (theirs, ours)
    found = solver_library.compare_cell(a, b, 1.2)["delay"]
    # either library's value is the reference: its share is of the reference's tolerance
    assert 0.7 < found.figure <= 0.8 + 1e-9, found.text
    assert found.passed


def test_an_entry_one_library_lacks_is_an_error():
    theirs = sample_cell()
    ours = copy.deepcopy(theirs)
    pin = ours.one("pin", "Y")
    pin.groups = [g for g in pin.groups if g.type != "internal_power"]
    with pytest.raises(IrvaError, match="holds alone"):
        solver_library.compare_cell(ours, theirs, 1.2)
    with pytest.raises(IrvaError, match="holds alone"):
        solver_library.compare_cell(theirs, ours, 1.2)


def test_a_garbled_table_is_an_error():
    """A table whose values are cut short, and one without values: errors, never a pass."""
    theirs = sample_cell()
    ours = copy.deepcopy(theirs)
    t = table(ours, "transition")
    put_rows(t, "values", rows_of(t, "values")[:-1])
    with pytest.raises((IrvaError, ValueError)):
        solver_library.compare_cell(ours, theirs, 1.2)
    put_rows(t, "values", None)
    with pytest.raises((IrvaError, ValueError)):
        solver_library.compare_cell(ours, theirs, 1.2)


def test_no_common_index_point_is_an_error():
    theirs = sample_cell()
    ours = copy.deepcopy(theirs)
    t = table(ours, "delay")
    put_rows(t, "index_1", [", ".join(repr(x * 1.5 + 0.001) for x in floats(rows_of(t, "index_1")[0]))])
    with pytest.raises(IrvaError, match="no index point in common"):
        solver_library.compare_cell(ours, theirs, 1.2)


def test_a_missing_cell_fails_the_report(tmp_path):
    """A cell asked for that the solver's library lacks fails the run (exit 1) and stands
    in the report as not written; a library that does not parse exits 2."""
    lib = tmp_path / "one.lib"
    text = SAMPLE.read_text()
    lib.write_text(text)
    report = tmp_path / "r.txt"
    rc = solver_library.main([str(lib), str(SAMPLE), "--cells", CELL, "irva_nocell", "--report", str(report)])
    assert rc == 1
    assert "irva_nocell: not written by the solver" in report.read_text()
    lib.write_text(text[: len(text) // 2])
    assert solver_library.main([str(lib), str(SAMPLE)]) == 2
