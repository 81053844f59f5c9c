"""Ion and Ioff of each MOS flavour (`irva.solver.flavours`): against direct ngspice,
physically sane, the gate's limit both ways, and the committed report current."""
from pathlib import Path

import numpy as np
import pytest

from irva.signoff import gates
from irva.signoff.spec import SPEC
from irva.solver import flavours
from irva.solver.flavours import FLAVOURS, TEMPS

REPO = Path(__file__).resolve().parents[1]
CACHE = REPO / "build" / "devices"  # the repository's device-table cache, shared with `make`
REPORT = REPO / "reports" / "devices.txt"
SUPPLY_CLASSES = (("sg13_lv_nmos", "sg13_lv_pmos"), ("sg13_hv_nmos", "sg13_hv_pmos"))


@pytest.fixture(scope="module")
def figures(kit):
    return flavours.flavour_figures(kit, "mos_tt", TEMPS, CACHE)


@pytest.fixture(scope="module")
def verdict(kit, figures, tmp_path_factory):
    return flavours.check_flavour_figures(kit, figures, tmp_path_factory.mktemp("flavours"))


def at(figures, model, temp):
    return next(f for f in figures if f.model == model and f.temp == temp)


def test_every_flavour_and_temperature(figures):
    assert [(f.model, f.temp) for f in figures] == [(m, t) for m in FLAVOURS for t in TEMPS]


def test_biases_are_grid_points(figures):
    """0 and the supply (1.20 V lv, 3.30 V hv) lie on each table's grid, so the figures
    are the swept values: DeviceModel returns them within the device bound."""
    spec = SPEC["devices"]
    for f in figures:
        flavour = FLAVOURS[f.model]
        grid, supply = f.tables.grid, flavour.supply

        def at(axis, v):
            return int(np.flatnonzero(np.isclose(axis, v, rtol=0, atol=1e-9))[0])
        zero, u_rail = at(grid, 0.0), at(grid - grid[0], supply)
        on, off = at(grid, supply), at(grid, 0.0)
        t = f.tables.temp_index(f.temp)
        fwd = f.tables.forward[:, t]  # [terminal, vg, u, vs], mirror frame
        swept = np.abs([fwd[0, on, u_rail, zero], fwd[0, off, u_rail, zero],
                        fwd[1, on, u_rail, zero], fwd[1, off, u_rail, zero]])
        verdict = gates.within_gate(flavours.figure_values(f), swept, spec["current_rel"],
                                    spec["current_abs"], "A", f"{f.model} at {f.temp:g} C on the grid")
        assert verdict.passed, verdict.text


def test_figures_against_direct_ngspice(verdict):
    assert verdict.passed, verdict.text


def test_physics(figures):
    for m in FLAVOURS:
        cold = at(figures, m, TEMPS[0])
        assert cold.ion > 1000 * cold.ioff, f"{m}: Ion {cold.ion:.3g} vs Ioff {cold.ioff:.3g} A/um"
        ioff = [at(figures, m, t).ioff for t in sorted(TEMPS)]
        assert all(a < b for a, b in zip(ioff, ioff[1:])), f"{m}: Ioff over temperature {ioff}"
    for nmos, pmos in SUPPLY_CLASSES:
        for t in TEMPS:
            assert at(figures, pmos, t).ion < at(figures, nmos, t).ion, f"{pmos} vs {nmos} at {t:g} C"


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("which", ["ion", "ioff"], ids=["relative_bound", "absolute_bound"])
def test_gate_just_past_the_limit(figures, which, side):
    """A figure 1.01 x the tolerance past its reference fails, 0.99 x passes. Ion of
    sg13_lv_nmos at 25 C is judged by the relative bound, Ioff of sg13_hv_nmos at 25 C
    (under a pA) by the absolute one."""
    spec = SPEC["devices"]
    rel, abs_tol = spec["current_rel"], spec["current_abs"]
    model = "sg13_lv_nmos" if which == "ion" else "sg13_hv_nmos"
    reference = getattr(at(figures, model, TEMPS[0]), which)
    tolerance = max(rel * reference, abs_tol)
    assert (tolerance == abs_tol) == (which == "ioff")
    past = gates.within_gate(reference + side * 1.01 * tolerance, reference, rel, abs_tol, "A")
    inside = gates.within_gate(reference + side * 0.99 * tolerance, reference, rel, abs_tol, "A")
    assert not past.passed, past.text
    assert inside.passed, inside.text


def test_committed_report_is_current(figures, verdict):
    assert REPORT.read_text() == flavours.report(figures, verdict), \
        "reports/devices.txt is stale: write it again from flavours.report()"
