"""A point whose transient stops short is run again in its session under the next try's
settings (characterize.ARC_RETRIES, HIDDEN_RETRIES); where both run, the tries agree
within the independent check's tolerances; a point that stops under every try fails,
naming it (test_characterize.py)."""
from __future__ import annotations

from dataclasses import replace

import pytest

from irva import ngspice
from irva.characterize import (ARC_RETRIES, HIDDEN_RETRIES, NS, PF, PJ, arc_setup, full_state_arc,
                               output_drives, simulate_arc_table, simulate_hidden_table, tries)
from irva.logic import completions
from irva.signoff.spec import SPEC

from faultpatch import patched_folder
from test_characterize import SESSION_POINTS, _inv_setup

TOL = SPEC["independent"]


def _misses(got, ref) -> dict[str, float]:
    """Per quantity, |got / ref - 1| in units of the independent check's tolerance (an
    energy: of the larger of its share and its amount), over both input edges."""
    out = {}
    for edge in ("rise", "fall"):
        a, b = got[edge], ref[edge]
        for name, x, y, tol, floor in (
                ("delay", a.delay, b.delay, TOL["delay"], 0.0),
                ("transition", a.transition, b.transition, TOL["transition"], 0.0),
                ("internal energy", a.e_internal, b.e_internal, TOL["power"], TOL["power_abs"] * PJ),
                ("input charge", a.q_in, b.q_in, TOL["capacitance"], 0.0)):
            miss = abs(x - y) / max(tol * abs(y), floor)
            out[name] = max(out.get(name, 0.0), miss)
    return out


def _setups(kit, tmp_path, cell: str, related: str):
    from irva.kit import corner, read_shipped_header
    from irva.logic import analyse
    from irva.netlist import read_subckt, to_spice

    c = corner("tt", 1.2, 25)
    sub = read_subckt(kit.cdl, cell)
    logic = analyse(sub)
    spice = tmp_path / f"{cell}.spice"
    spice.write_text(to_spice(sub))
    header = read_shipped_header(kit, c)
    drive = output_drives(kit, sub, logic)
    full = [full_state_arc(a, side) for a in logic.arcs if a.state is not None and a.related_pin == related
            for side in completions(a.state, logic.inputs, a.related_pin)]
    return [arc_setup(kit, c, header, sub, logic, spice, a, drive[a.pin]) for a in full]


def test_a_point_that_stops_runs_again_and_agrees(kit, tmp_path, monkeypatch):
    """The second of three points stops in its first try (a largest step of 1e-30 s, the
    deliberate test bug tests/faults/arc_point_second_point_stops_first_try.patch:
    "timestep too small"): it runs again in the same session under the first retry's
    settings, and its values agree with an undisturbed run within the independent check's
    tolerances; the points around it take one try."""
    setup = _inv_setup(kit, tmp_path)
    ref = simulate_arc_table(setup, SESSION_POINTS, tmp_path / "ref")
    monkeypatch.setattr(ngspice, "DECKS", patched_folder("arc_point_second_point_stops_first_try", tmp_path))
    got = simulate_arc_table(setup, SESSION_POINTS, tmp_path / "run")
    assert [max(r.tries for r in p.values()) for p in got] == [1, 2, 1]
    log = (tmp_path / "run" / "ngspice.out").read_text()
    assert f"{ngspice.TRY} 1 1" in log and "imestep too small" in log
    for g, r in zip(got, ref):
        assert max(_misses(g, r).values()) <= 1.0


# points where a try's settings are compared with the first try's: the grid's corners and
# middle (ns, pF), on the lightest and the heaviest load of a x1 output
POINTS = [(0.0186, 0.001), (0.0186, 0.3), (2.5074, 0.001), (2.5074, 0.3), (0.3294, 0.06)]


@pytest.mark.parametrize("name", [name for name, _ in ARC_RETRIES])
@pytest.mark.parametrize("cell,related", [("sg13g2_inv_1", "A"), ("sg13g2_mux2_1", "S"),
                                          ("sg13g2_nor4_1", "A")])
def test_each_retry_agrees_with_the_first_try_where_both_run(cell, related, name, kit, tmp_path):
    """Each retry's settings, run as a first try, against the first try's own, on every
    full state of the arc at the grid's corners and middle: every delay, transition,
    internal energy and input charge within the independent check's tolerances (a
    retried point may then stand in a table beside first tries)."""
    rule = dict(tries(_setups(kit, tmp_path, cell, related)[0].step))[name]
    worst = {}
    for k, setup in enumerate(_setups(kit, tmp_path, cell, related)):
        points = [(s * NS, c * PF * setup.drive) for s, c in POINTS]
        ref = simulate_arc_table(setup, points, tmp_path / f"first{k}")
        got = simulate_arc_table(replace(setup, step=rule), points, tmp_path / f"retry{k}")
        for g, r in zip(got, ref):
            assert max(x.tries for x in g.values()) == 1
            for q, miss in _misses(g, r).items():
                worst[q] = max(worst.get(q, 0.0), miss)
    assert max(worst.values()) <= 1.0, worst


def test_mux2_2_point_that_stopped_is_measured(kit, tmp_path):
    """The point that stopped a development-set cell: mux2_2 S->X with A0 high and A1 low, at
    0.04611 ns and 78 fF, stops at the input ramp's first corner ("timestep too small";
    the same slew at 1 fF and 23.4 fF ran). It takes a second try, and agrees with the
    point run under the other retry's settings (trapezoidal integration) within the
    independent check's tolerances."""
    setup = next(s for s in _setups(kit, tmp_path, "sg13g2_mux2_2", "S") if dict(s.side) == {"A0": 1, "A1": 0})
    point = [(0.04611 * NS, 0.078 * PF)]
    got = simulate_arc_table(setup, point, tmp_path / "run")[0]
    assert max(r.tries for r in got.values()) == 2
    assert "imestep too small" in (tmp_path / "run" / "ngspice.out").read_text()
    other = simulate_arc_table(replace(setup, step=dict(tries(setup.step))["trapezoidal integration"]), point,
                               tmp_path / "trap")[0]
    assert max(r.tries for r in other.values()) == 1
    assert max(_misses(got, other).values()) <= 1.0


def test_a_hidden_point_that_stops_runs_again_and_agrees(kit, tmp_path, monkeypatch):
    """A hidden-power point whose first try stops (a largest step of 1e-30 s, the deliberate
    test bug tests/faults/hidden_point_first_try_stops.patch) runs again under the first
    retry's settings; both edges' energies agree with an undisturbed run within the
    independent check's tolerance."""
    from test_characterize import _hidden_setup

    setup, slews = _hidden_setup(kit, tmp_path, "sg13g2_a21oi_1", "B1", {"A1": 1, "A2": 1})
    ref = simulate_hidden_table(setup, [slews[0] * NS], tmp_path / "ref")[0]
    monkeypatch.setattr(ngspice, "DECKS", patched_folder("hidden_point_first_try_stops", tmp_path))
    got = simulate_hidden_table(setup, [slews[0] * NS], tmp_path / "run")[0]
    for edge in ("rise", "fall"):
        assert got[edge].tries == 2
        assert abs(got[edge].e_supply - ref[edge].e_supply) <= max(
            TOL["hidden_power"] * abs(ref[edge].e_supply), TOL["hidden_power_abs"] * PJ)


@pytest.mark.parametrize("name,change", HIDDEN_RETRIES)
@pytest.mark.parametrize("cell,pin,side", [("sg13g2_o21ai_1", "B1", {"A1": 0, "A2": 0}),
                                           ("sg13g2_nor4_1", "C", {"A": 1, "B": 0, "D": 0}),
                                           ("sg13g2_mux2_1", "S", {"A0": 1, "A1": 1})])
def test_each_hidden_retry_agrees_with_the_first_try_where_both_run(cell, pin, side, name, change, kit,
                                                                    tmp_path):
    """Each hidden-power retry's settings, run as a first try, against the first try's own,
    at the first and the last slew, on states that leave a node floating: every energy
    within the independent check's hidden-power tolerance (trapezoidal integration, fine
    for the arcs, rings here: in no hidden-power state had its charge settled after 10 ms,
    reports/retry_settings.txt)."""
    from test_characterize import _hidden_setup

    setup, slews = _hidden_setup(kit, tmp_path, cell, pin, side)
    at = [slews[0] * NS, slews[-1] * NS]
    ref = simulate_hidden_table(setup, at, tmp_path / "first")
    got = simulate_hidden_table(replace(setup, **change), at, tmp_path / "retry")
    for g, r in zip(got, ref):
        for edge in ("rise", "fall"):
            assert g[edge].tries == r[edge].tries == 1
            assert abs(g[edge].e_supply - r[edge].e_supply) <= max(
                TOL["hidden_power"] * abs(r[edge].e_supply), TOL["hidden_power_abs"] * PJ)
