"""Every sign-off check over several items (cells, tables, states, geometries, chains,
files, designs, entry types, points) at its limit: one item just past it, on each side,
fails the whole while every other item sits comfortably inside; the same item just
inside passes. Synthetic inputs; the bounds are the spec's, so a changed spec moves the
cases. Only the OpenSTA read runs a tool (three small per-cell libraries)."""
from __future__ import annotations

import shutil

import numpy as np
import pytest

from irva.errors import IrvaError
from irva.signoff import independent, sta
from irva.signoff.devices import TERMINALS, capacitances_verdict, currents_verdict, leakage_verdict
from irva.signoff.gates import Verdict, energy_balance_gate, worst_case_gate
from irva.signoff.independent import ENTRY_ORDER, Finding, _rel, _tolerance, beyond_spread, outside_range
from irva.signoff.pathcheck import chains_verdict
from irva.signoff.shipped import CLASSES, TableError, leakage_verdicts, table_verdicts
from irva.signoff.spec import SPEC
from irva.signoff.yosys_check import designs_verdict
from irva.solver.tables import TEMPS

# how far past (or inside) a limit a case sits, as a fraction of the limit
STEPS = [0.004, 0.01]
SIDES = (+1, -1)
CELLS = ["cell_a", "cell_b", "cell_c", "cell_d"]
PLANTED = "cell_b"


def _judged(v: Verdict, passed: bool):
    assert isinstance(v, Verdict)
    assert v.passed is passed, v.text
    assert ("ok" if passed else "OVER") in v.text


def _cases(step: float):
    """(factor of the limit, passes): just past, just inside."""
    return ((1 + step, False), (1 - step, True))


def _fails_on(v: Verdict, item: str):
    """The whole fails, and on `item` alone."""
    _judged(v, False)
    failing = v.text.removesuffix(": OVER").split("; failing: ", 1)[1].split(" | ")
    assert len(failing) == 1 and failing[0].startswith(f"{item}:"), v.text


def _at_limit(v: Verdict, factor: float, passed: bool, item: str):
    """The planted item decides, at `factor` times its limit: past it, the whole fails
    on that item alone."""
    _judged(v, passed)
    assert v.figure == pytest.approx(factor), v.text
    if not passed:
        _fails_on(v, item)


def _tol(ref, rel: float, floor: float):
    return np.maximum(rel * np.abs(ref), floor)


# ---------------------------------------------------------------- the shipped tables

def _errors(m: float) -> np.ndarray:
    """A 7x7 table of errors of both signs whose median |error| is |m|."""
    return np.append(np.array([0.1, -0.2, 3.0, -2.0]).repeat(12) * m, m).reshape(7, 7)


def _tables(bounds: dict, plant=lambda cell, cls, table: None) -> list[TableError]:
    """Every cell with tables of every class, each at a fifth of its bound unless
    `plant` gives its median error."""
    out = []
    for n, cell in enumerate(CELLS):
        for cls, tables in CLASSES.items():
            hidden = cls == "hidden"
            for table in tables:
                m = plant(cell, cls, table)
                m = (-1) ** n * 0.2 * bounds[cls] if m is None else m
                out.append(TableError(cell, "A" if hidden else "Y", None if hidden else "A", None, table,
                                      _errors(m), hidden))
    return out


def _shipped_at_limit(which: str, cls: str, step: float, planted, item: str):
    """Ours above or below the kit's by just past, then just inside, the class's bound
    on the tables where `planted(cell, class, table)`; every other table inside."""
    bounds = SPEC["shipped"][which]
    assert table_verdicts(_tables(bounds), bounds).passed
    for sign in SIDES:
        for factor, passed in _cases(step):
            m = sign * bounds[cls] * factor
            v = table_verdicts(_tables(bounds, lambda c, k, t: m if planted(c, k, t) else None), bounds)
            _at_limit(v, factor, passed, item)


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("table", CLASSES["delay"] + CLASSES["slew"])
@pytest.mark.parametrize("which", ["plain", "extracted"])
def test_shipped_one_delay_or_slew_table(which, table, step):
    """One delay or slew table of one cell, ours above or below the kit's by just past
    its class's bound, fails on that table alone."""
    cls = next(k for k in ("delay", "slew") if table in CLASSES[k])
    _shipped_at_limit(which, cls, step, lambda c, k, t: (c, t) == (PLANTED, table), f"{PLANTED} A->Y {table}")


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("cls", ["power", "hidden"])
@pytest.mark.parametrize("which", ["plain", "extracted"])
def test_shipped_one_cells_power_or_hidden_class(which, cls, step):
    """The spec bounds internal power and hidden power as a median per cell and class
    (and per class over every point), not per table: one cell's whole class (its
    rise_power and fall_power tables), ours above or below the kit's by just past the
    bound, fails on that cell and class alone."""
    _shipped_at_limit(which, cls, step, lambda c, k, t: (c, k) == (PLANTED, cls), f"{PLANTED} {cls}")


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("which", ["plain", "extracted"])
def test_shipped_one_cells_leakage(which, step):
    """One cell's median leakage error over its states just past the bound, ours above
    or below the kit's, fails on that cell alone."""
    bound = SPEC["shipped"][which]["leakage"]
    shipped = np.array([40.7, 79.5, 12.25, 150.0, 8.1])  # pW, a cell's states
    spread = np.array([0.1, -0.2, 1.0, 3.0, -2.0])  # median |x| is 1
    for sign in SIDES:
        for factor, passed in _cases(step):
            pairs = {c: (shipped * (1 + (-1) ** n * 0.2 * bound * spread), shipped)
                     for n, c in enumerate(CELLS)}
            pairs[PLANTED] = (shipped * (1 + sign * bound * factor * spread), shipped)
            v = leakage_verdicts(pairs, bound)
            _at_limit(v, factor, passed, PLANTED)



@pytest.mark.parametrize("which", ["plain", "extracted"])
def test_shipped_one_state_of_zero_leakage_in_one_cell(which):
    """One shipped state of zero leakage in one cell, every cell's median well inside:
    the whole fails on that cell alone, naming the state."""
    bound = SPEC["shipped"][which]["leakage"]
    shipped = np.array([40.7, 79.5, 12.25, 150.0, 8.1])
    pairs = {c: (shipped * (1 + (-1) ** n * 0.2 * bound), shipped.copy()) for n, c in enumerate(CELLS)}
    assert leakage_verdicts(pairs, bound).passed
    pairs[PLANTED][1][3] = 0.0
    v = leakage_verdicts(pairs, bound)
    _fails_on(v, PLANTED)
    assert "state 3" in v.text, v.text


def test_shipped_one_point_not_a_number_in_one_table():
    """One point of one cell's delay table whose error is no number (its kit value
    zero), every table's median well inside: the whole fails, naming that table and the
    point, and no other table."""
    bounds = SPEC["shipped"]["plain"]
    tables = _tables(bounds)
    planted = next(t for t in tables if t.cell == PLANTED and t.table == "cell_rise")
    planted.errors[4, 5] = np.inf
    v = table_verdicts(tables, bounds)
    _judged(v, False)
    failing = v.text.removesuffix(": OVER").split("; failing: ", 1)[1].split(" | ")
    assert {f.split(":")[0] for f in failing} == {"delay", f"{PLANTED} delay", f"{PLANTED} A->Y cell_rise"}, failing
    assert any(f.startswith(f"{PLANTED} A->Y cell_rise") and "point (4, 5)" in f for f in failing), failing


# ---------------------------------------------------------------- solver leakage, device tables

VDD = 1.2
SOLVER = SPEC["solver"]
SOLVER_FLOOR = SOLVER["leakage_abs_current"] * VDD / 1e-12  # pW
# a state where the relative share decides (ten times the crossover) and one where the floor does
STATES = {"relative": 10 * SOLVER_FLOOR / SOLVER["leakage_rel"],
          "absolute": 0.1 * SOLVER_FLOOR / SOLVER["leakage_rel"]}


def _solver_leakage() -> dict:
    """Every cell at every temperature, its states within a third of the tolerance."""
    ref = np.array([STATES["relative"], STATES["absolute"], 310.0, 47.0])
    miss = 0.3 * _tol(ref, SOLVER["leakage_rel"], SOLVER_FLOOR) * np.array([1, -1, -1, 1])
    return {(c, t): (ref + (-1) ** n * miss, ref.copy()) for n, c in enumerate(CELLS) for t in TEMPS}


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("branch", sorted(STATES))
def test_solver_leakage_one_state(branch, step):
    """One state of one cell at one temperature, the solver above or below ngspice by
    just past the tolerance where its relative share decides, and where its floor does."""
    state = 0 if branch == "relative" else 1
    assert (SOLVER["leakage_rel"] * STATES[branch] > SOLVER_FLOOR) is (branch == "relative")
    assert leakage_verdict(_solver_leakage(), VDD).passed
    for sign in SIDES:
        for factor, passed in _cases(step):
            leakage = _solver_leakage()
            ours, ref = leakage[(PLANTED, TEMPS[1])]
            ours[state] = ref[state] + sign * factor * _tol(ref[state], SOLVER["leakage_rel"], SOLVER_FLOOR)
            v = leakage_verdict(leakage, VDD)
            _at_limit(v, factor, passed, f"{PLANTED} at {TEMPS[1]:g} C")


DEVICES = SPEC["devices"]
GEOMETRIES = ["sg13_lv_nmos_w740n_l130n_ng1", "sg13_lv_pmos_w1120n_l130n_ng1",
              "sg13_lv_nmos_w5920n_l130n_ng8"]
# Id, Ig, Is (A) at three points: where the relative share decides, where the floor
# does, and between
CURRENTS = np.array([[1e-5, 2e-9, -1e-5], [3e-13, -5e-14, -3e-13], [4e-7, 1e-11, -4e-7]])


def _inside(direct: np.ndarray, rel: float, floor: float) -> np.ndarray:
    """Within a third of the tolerance, either side by turns."""
    signs = np.where(np.arange(direct.size).reshape(direct.shape) % 2, -1.0, 1.0)
    return direct + 0.3 * signs * _tol(direct, rel, floor)


def _device_pairs(direct: np.ndarray, kind: str) -> dict:
    rel, floor = DEVICES[f"{kind}_rel"], DEVICES[f"{kind}_abs"]
    return {(g, t): (_inside(direct, rel, floor), direct.copy()) for g in GEOMETRIES for t in TEMPS}


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("point", [0, 1])
@pytest.mark.parametrize("terminal", TERMINALS)
def test_device_currents_one_terminal(terminal, point, step):
    """One terminal's current of one geometry at one temperature, the table above or
    below ngspice by just past the tolerance (relative at point 0, the floor at 1)."""
    rel, floor = DEVICES["current_rel"], DEVICES["current_abs"]
    col = TERMINALS.index(terminal)
    assert currents_verdict(_device_pairs(CURRENTS, "current")).passed
    for sign in SIDES:
        for factor, passed in _cases(step):
            pairs = _device_pairs(CURRENTS, "current")
            ours, direct = pairs[(GEOMETRIES[1], TEMPS[2])]
            ours[point, col] = direct[point, col] + sign * factor * _tol(direct[point, col], rel, floor)
            v = currents_verdict(pairs)
            _at_limit(v, factor, passed, f"{GEOMETRIES[1]} {terminal} at {TEMPS[2]:g} C")


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("entry", [(0, 1, 1), (3, 3, 0)])  # (point, row, column): Cgg, Cbd near 0
def test_device_capacitances_one_entry(entry, step):
    """One C[j][k] of one geometry, the table above or below the direct `.ac` by just
    past the tolerance."""
    rel, floor = DEVICES["cap_rel"], DEVICES["cap_abs"]
    caps = np.random.default_rng(7).uniform(-2e-16, 1e-15, size=(5, 4, 3))
    caps[3, 3, 0] = 1e-18  # the floor decides
    assert capacitances_verdict(_device_pairs(caps, "cap")).passed
    for sign in SIDES:
        for factor, passed in _cases(step):
            pairs = _device_pairs(caps, "cap")
            ours, direct = pairs[(GEOMETRIES[2], TEMPS[0])]
            ours[entry] = direct[entry] + sign * factor * _tol(direct[entry], rel, floor)
            v = capacitances_verdict(pairs)
            _at_limit(v, factor, passed, f"{GEOMETRIES[2]} at {TEMPS[0]:g} C")


# ---------------------------------------------------------------- whole paths

def _chains(tol: float) -> dict:
    spice = {"chain4": (0.25, 0.31), "chain5": (0.62, 0.55), "chain6": (1.4, 1.1)}
    return {top: ({"rise": r * (1 + 0.3 * tol), "fall": f * (1 - 0.3 * tol)}, {"rise": r, "fall": f})
            for top, (r, f) in spice.items()}


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_path_one_edge_of_one_chain(edge, step):
    """One edge of one chain, OpenSTA above or below ngspice by just past the tolerance."""
    tol = SPEC["path"]["tolerance"]
    assert chains_verdict(_chains(tol), tol).passed
    for sign in SIDES:
        for factor, passed in _cases(step):
            chains = _chains(tol)
            arrival, delay = chains["chain5"]
            arrival[edge] = delay[edge] * (1 + sign * tol * factor)
            v = chains_verdict(chains, tol)
            _at_limit(v, factor, passed, "chain5")
    chains = _chains(tol)
    chains["chain5"][0][edge] = None  # no path
    _fails_on(chains_verdict(chains, tol), "chain5")


# ---------------------------------------------------------------- OpenSTA reads each file

READ_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1")


def test_read_check_each_fails_on_one_file(cell_liberty_dir, tmp_path):
    """Garbled input, not a planted fault: three per-cell libraries, one of them garbled
    (a table row cut one value short of its index). OpenSTA warns on that file, and the
    verdict fails naming it alone; the clean three pass."""
    files = []
    for cell in READ_CELLS:
        files.append(tmp_path / f"{cell}.lib")
        shutil.copy(next(cell_liberty_dir.glob(f"{cell}__*.lib")), files[-1])
    _judged(sta.read_verdict(sta.read_check_each(files)), True)
    text = files[1].read_text()
    row = text.index('"', text.index("values", text.index("cell_rise")))
    bad = text[:row] + '"' + text[text.index(",", row) + 1:].lstrip()
    files[1].write_text(bad)
    found = sta.read_check_each(files)
    assert [len(lines) for lines in found.values()] == [0, 1, 0], found
    _fails_on(sta.read_verdict(found), str(files[1]))


# ---------------------------------------------------------------- Yosys over designs

EXPECTED = {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1", "irva_maj3"}


def _designs() -> dict:
    return {top: {"proof": "pass", "cell_count": 3, "cells": {"sg13g2_inv_1": 1, "irva_maj3": 2},
                  "warnings": []}
            for top in ("cmp4", "add4", "csa4")}


@pytest.mark.parametrize("fault", ["raised", "warning", "foreign cell"])
def test_yosys_one_design_of_three(fault):
    """One design raised, printed one warning, or used a cell outside the expected ones:
    the verdict fails on it alone; the three clean designs pass."""
    _judged(designs_verdict(_designs(), EXPECTED), True)
    results = _designs()
    if fault == "raised":
        results["add4"] = IrvaError("add4", "yosys", "mapped netlist is NOT equivalent to the RTL")
    elif fault == "warning":
        results["add4"]["warnings"] = ["Warning: Replacing memory \\m with list of registers."]
    else:
        results["add4"]["cells"]["sg13g2_buf_8"] = 1
    _fails_on(designs_verdict(results, EXPECTED), "add4")


# ---------------------------------------------------------------- the independent check's entries

TOL = SPEC["independent"]
NUMERIC = ENTRY_ORDER[:ENTRY_ORDER.index("capacitance")]
# a written value for each numeric entry (library units) and, apart, hidden power
# below its floor
MEASURED = {"cell_rise": 0.0731, "cell_fall": 0.0512, "rise_transition": 0.094, "fall_transition": 0.061,
            "rise_power": 0.0021, "fall_power": 0.0018, "hidden rise_power": 0.0009,
            "hidden fall_power": 0.0011, "leakage_power": 123.4, "cell_leakage_power": 98.7}
HIDDEN_SMALL = independent.HIDDEN_FLOOR / 10
CAP = {"lo": 0.0027, "hi": 0.0031, "mean": 0.0029}


def _bound(entry: str) -> tuple[float, float]:
    """(tolerance, floor) the check gives an entry."""
    if entry.startswith("hidden "):
        return TOL["hidden_power"], independent.HIDDEN_FLOOR
    if entry.endswith("leakage_power"):
        return TOL["leakage"], 0.0
    return _tolerance(entry)


def _numeric(cell: str, entry: str, written: float, measured: float) -> Finding:
    tol, floor = _bound(entry)
    return Finding(cell, entry, "A->Y", written, measured, _rel(written, measured, floor), tol)


def _range(cell: str, x: float) -> Finding:
    return Finding(cell, "capacitance", "A rise_capacitance_range", f"({CAP['lo']}, {CAP['hi']})", x,
                   outside_range(x, CAP["lo"], CAP["hi"]), TOL["capacitance"], "rise")


def _mean(cell: str, written: float) -> Finding:
    return Finding(cell, "capacitance", "A capacitance", written, CAP["mean"],
                   beyond_spread(written, CAP["mean"], CAP["hi"] - CAP["lo"]), TOL["capacitance"])


def _findings(plant: Finding | None = None) -> list[Finding]:
    """Every entry type of two cells, each a third of its tolerance off; `plant` takes
    the place of cell_b's finding of its entry (and where)."""
    out = []
    for n, cell in enumerate(("cell_a", PLANTED)):
        for entry, m in MEASURED.items():
            tol, floor = _bound(entry)
            out.append(_numeric(cell, entry, m + (-1) ** n * 0.3 * tol * max(m, floor), m))
        out += [_range(cell, CAP["lo"] * (1 + 0.3 * TOL["capacitance"])),
                _mean(cell, CAP["mean"] + 0.5 * (CAP["hi"] - CAP["lo"])),
                independent._logical(cell, "timing_sense", "A->Y", "negative_unate", "negative_unate", True),
                independent._logical(cell, "when", 'A->Y when "B"', "B", "sensitises", True)]
    if plant is not None:
        key = (plant.cell, plant.entry, plant.where)
        out = [plant if (f.cell, f.entry, f.where) == key else f for f in out]
    return out


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("entry", NUMERIC + ("hidden rise_power below the floor",
                                             "hidden fall_power below the floor"))
def test_independent_one_numeric_entry(entry, step):
    """One value of one entry type of one cell, written above or below the independent
    one by just past its tolerance (for hidden power apart below its floor, where the
    floor's share decides), fails on that entry type alone."""
    name = entry.removesuffix(" below the floor")
    measured = HIDDEN_SMALL if name != entry else MEASURED[name]
    tol, floor = _bound(name)
    assert set(NUMERIC) == set(MEASURED)
    for sign in SIDES:
        for factor, passed in _cases(step):
            written = measured + sign * factor * tol * max(measured, floor)
            v = independent.verdict(_findings(_numeric(PLANTED, name, written, measured)),
                                    ["cell_a", PLANTED])
            _at_limit(v, factor, passed, name)


@pytest.mark.parametrize("step", STEPS)
def test_independent_one_capacitance(step):
    """A sample just outside the written range, below or above it, and a written mean
    beyond the range's width from the samples' mean, above or below it, fail."""
    tol = TOL["capacitance"]
    for factor, passed in _cases(step):
        planted = [_range(PLANTED, CAP["lo"] / (1 + tol * factor)),
                   _range(PLANTED, CAP["hi"] / (1 - tol * factor))]
        planted += [_mean(PLANTED, CAP["mean"] + sign * (CAP["hi"] - CAP["lo"] + tol * factor * CAP["mean"]))
                    for sign in SIDES]
        for f in planted:
            v = independent.verdict(_findings(f), ["cell_a", PLANTED])
            _at_limit(v, factor, passed, "capacitance")


def test_independent_every_entry_and_cell_checked():
    """The full set passes; an entry type never checked, a cell without findings, a
    finding of a cell the library lacks, or a logical finding that disagrees fails."""
    cells = ["cell_a", PLANTED]
    _judged(independent.verdict(_findings(), cells), True)
    for entry in ENTRY_ORDER:
        _fails_on(independent.verdict([f for f in _findings() if f.entry != entry], cells), entry)
    _fails_on(independent.verdict(_findings(), cells + ["cell_c"]), "cell_c")
    _fails_on(independent.verdict(_findings(), cells[:1]), PLANTED)
    wrong = independent._logical(PLANTED, "timing_sense", "A->Y", "negative_unate", "positive_unate", False)
    _fails_on(independent.verdict(_findings(wrong), cells), "timing_sense")


# ---------------------------------------------------------------- energy balance over points

BALANCE = SPEC["energy"]["balance"]


def _energies() -> dict[str, tuple[np.ndarray, np.ndarray, np.ndarray]]:
    """Points of each kind (J): supply, internal, load, each within a third of the
    balance. An arc's load takes C*VDD^2/2 on either edge; a hidden edge's none."""
    supply = np.array([2.0e-15, 5.5e-15, 1.2e-14, 8.0e-16, 3.3e-14])
    load = {"arc rise": 0.4 * supply, "arc fall": 0.55 * supply, "hidden": np.zeros_like(supply)}
    off = 0.3 * BALANCE * supply * np.array([1, -1, 1, -1, 1])
    return {k: (supply.copy(), supply - l + off, l) for k, l in load.items()}


def _balance(points: dict) -> Verdict:
    return energy_balance_gate(*(np.concatenate([p[k] for p in points.values()]) for k in range(3)), BALANCE)


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("kind", ["arc rise", "arc fall", "hidden"])
def test_energy_balance_one_point(kind, step):
    """One point of one kind, internal energy above or below supply less load by just
    past the balance, fails; just inside passes."""
    assert _balance(_energies()).passed
    for sign in SIDES:
        for factor, passed in _cases(step):
            points = _energies()
            supply, internal, load = points[kind]
            internal[3] = supply[3] - load[3] + sign * factor * BALANCE * supply[3]
            v = _balance(points)
            _judged(v, passed)
            assert v.figure == pytest.approx(BALANCE * factor)


# ---------------------------------------------------------------- interpolation over arcs

INTERP = SPEC["interpolation"]
# a reference where the relative share decides and one where the absolute term does (ns)
REFS = {"relative": 10 * INTERP["abs"] / INTERP["rel"], "absolute": 0.1 * INTERP["abs"] / INTERP["rel"]}


def _arcs() -> dict:
    """Twelve arcs, each with points for an input rise and an input fall: (kind, edge) ->
    (OpenSTA, ngspice) ns, each within a third of the tolerance."""
    rng = np.random.default_rng(INTERP["seed"])
    out = {}
    for kind in ("delay", "slew"):
        for edge in ("rise", "fall"):
            spice = rng.uniform(0.005, 1.5, size=(12, INTERP["points"]))
            spice[4, 7], spice[4, 8] = REFS["relative"], REFS["absolute"]
            out[(kind, edge)] = (_inside(spice, INTERP["rel"], INTERP["abs"]), spice)
    return out


def _worst(arcs: dict, kind: str) -> Verdict:
    """As the interpolation check judges: every point of every arc and edge at once."""
    sta_ns, spice_ns = zip(*(arcs[(kind, e)] for e in ("rise", "fall")))
    return worst_case_gate(np.concatenate(sta_ns, axis=None), np.concatenate(spice_ns, axis=None),
                           INTERP["rel"], INTERP["abs"], kind)


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("branch", sorted(REFS))
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind", ["delay", "slew"])
def test_interpolation_one_point_of_one_arc(kind, edge, branch, step):
    """One point of one arc (input rise or fall), OpenSTA above or below ngspice by just
    past max(rel, abs), fails among twelve arcs inside; just inside passes."""
    point = (4, 7 if branch == "relative" else 8)
    assert _worst(_arcs(), kind).passed
    for sign in SIDES:
        for factor, passed in _cases(step):
            arcs = _arcs()
            sta_ns, spice_ns = arcs[(kind, edge)]
            tol = _tol(spice_ns[point], INTERP["rel"], INTERP["abs"])
            sta_ns[point] = spice_ns[point] + sign * factor * tol
            v = _worst(arcs, kind)
            _judged(v, passed)
            assert v.figure == pytest.approx(factor)
