"""Irva's transient solver (solver/transient.py) against ngspice at (slew, load) points no
table sampled (signoff/solver_check.py): nand2_1, every arc, state and input edge at the
spec's points and seed, within spec.toml's [solver] bounds; a planted fault (half the
load's current) caught; the check's pieces on inputs of their own."""
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from faultpatch import patched_module
from irva.errors import IrvaError
from irva.kit import open_kit
from irva.logic import analyse
from irva.netlist import read_subckt
from irva.signoff import solver_check
from irva.signoff.spec import SPEC
from irva.solver.dc import FD_STEP, CellCircuit
from irva.solver.tables import geometries
from irva.solver.transient import ArcTransient, Thresholds, crossing

SPEC_SOLVER = SPEC["solver"]


def check(cell: str, folder: Path, n: int = SPEC_SOLVER["points"], hidden: bool = False) -> list:
    return solver_check.unseen_points(cell, open_kit().cdl, folder, n, SPEC_SOLVER["seed"], hidden=hidden)


def test_nand2_1_at_unseen_points(tmp_path):
    """Every arc of nand2_1 (A->Y with B high, B->Y with A high), both input edges, at the
    spec's 20 points: the solver's delay, transition and internal energy against ngspice's
    own deck of each point, worst case within max(5 %, 2 ps) and 5 % or 0.5 fJ."""
    points = check("sg13g2_nand2_1", tmp_path)
    assert len(points) == 2 * 2 * SPEC_SOLVER["points"]
    assert {(p.related_pin, p.edge) for p in points} == {(a, e) for a in "AB" for e in ("rise", "fall")}
    found = solver_check.verdicts(points)
    assert set(found) == {"delay", "transition", "energy"}
    assert all(v.passed for v in found.values()), [v.text for v in found.values()]


def test_nand2_1_hidden_events_at_unseen_points(tmp_path):
    """Every hidden-power event of nand2_1 (A with B low, B with A low), both input edges,
    at the spec's 20 slews, every output on the grid's smallest load: the solver's energy
    against ngspice's own deck of each, worst case within 5 % or 0.5 fJ; an edge the
    solver refuses fails."""
    found = solver_check.verdicts(check("sg13g2_nand2_1", tmp_path, hidden=True))
    assert found["hidden"].passed, found["hidden"].text


def test_fault_half_the_load_is_caught(tmp_path, monkeypatch):
    """The planted fault tests/faults/solver_transient_half_the_load.patch (the output net
    takes half its load's current): inv_1's delay and transition fall outside the bound."""
    module = patched_module("solver_transient_half_the_load", tmp_path, monkeypatch)
    monkeypatch.setattr(solver_check, "ArcTransient", module.ArcTransient)
    found = solver_check.verdicts(check("sg13g2_inv_1", tmp_path / "runs"))
    assert not found["delay"].passed and not found["transition"].passed, [v.text for v in found.values()]


# ---------------------------------------------------------------- the check's pieces

def test_points_are_off_every_index_point_and_inside_the_span():
    slews, loads = [0.0186, 0.0966, 0.174, 2.5074], [0.001, 0.0234, 0.3]
    drawn = solver_check.draw_points(200, 7, slews, loads)
    assert drawn == solver_check.draw_points(200, 7, slews, loads)  # a fixed seed draws the same
    for s, c in drawn:
        assert slews[0] <= s <= slews[-1] and loads[0] <= c <= loads[-1]
        assert min(abs(s / x - 1) for x in slews) > 0.01 and min(abs(c / x - 1) for x in loads) > 0.01


def test_ramp_is_the_slew_over_the_thresholds_span():
    assert Thresholds(0.5, 0.5, 0.2, 0.8, 1.0).ramp(0.3e-9) == pytest.approx(0.5e-9)
    assert Thresholds(0.5, 0.5, 0.1, 0.9, 0.5).ramp(0.4e-9) == pytest.approx(0.25e-9)


@pytest.mark.parametrize("up", [True, False])
def test_crossing_between_points_and_none(up):
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 1.2]) if up else np.array([1.2, 1.0, 0.2, 0.0])
    assert crossing(t, v, 0.6, up) == pytest.approx(1.5)
    with pytest.raises(IrvaError, match="no crossing"):
        crossing(t, v, 1.5 if up else -0.3, up)


def test_verdicts_fail_on_one_point_past_and_name_it():
    """One point of many whose solver delay is just past max(5 %, 2 ps) of ngspice's, on
    either side: the delay verdict fails, the others pass; just inside, all pass."""
    def point(delay_solver, delay_ngspice):
        p = solver_check.CheckPoint("c", "Y", "A", {}, "rise", 1e-10, 1e-15)
        p.solver = {"delay": delay_solver, "transition": 1e-10, "energy": 1e-15}
        p.ngspice = {"delay": delay_ngspice, "transition": 1e-10, "energy": 1e-15}
        return p
    base = [point(1e-10, 1e-10) for _ in range(5)]
    for factor, ok in ((1.0501, False), (0.9499, False), (1.0499, True), (0.9501, True)):
        found = solver_check.verdicts(base + [point(1e-9 * factor, 1e-9)])
        assert found["delay"].passed == ok and found["transition"].passed and found["energy"].passed, factor


def test_verdicts_judge_a_hidden_event_on_its_energy_alone():
    """A hidden-power event's energy just past 5 % or 0.5 fJ of ngspice's, on either side:
    the hidden verdict fails and the arcs' pass; just inside, all pass. A hidden event has
    no delay or transition to judge."""
    def arc():
        p = solver_check.CheckPoint("c", "Y", "A", {}, "rise", 1e-10, 1e-15)
        p.solver = p.ngspice = {"delay": 1e-10, "transition": 1e-10, "energy": 1e-15}
        return p

    def hidden(e_solver, e_ngspice):
        p = solver_check.CheckPoint("c", "Y", "B", {"A": 0}, "fall", 1e-10, 1e-15, hidden=True)
        p.solver, p.ngspice = {"energy": e_solver}, {"energy": e_ngspice}
        return p
    assert hidden(1, 1).kinds() == ("hidden",)
    for e_ref in (1e-13, 1e-16):  # the 5 % side, the 0.5 fJ side
        tol = max(0.05 * e_ref, 0.5e-15)
        for delta, ok in ((1.01, False), (-1.01, False), (0.99, True), (-0.99, True)):
            found = solver_check.verdicts([arc(), hidden(e_ref + delta * tol, e_ref)])
            assert found["hidden"].passed == ok, (e_ref, delta)
            assert all(v.passed for k, v in found.items() if k != "hidden")


def test_each_net_keeps_its_own_devices_range():
    """nand2_1's nets on tables of a range that is not symmetric (-0.4 to 1.4 V in each
    device's frame; a pmos's, its bulk at VDD, -0.2 to 1.6 V): net1, between the two
    nmos, may go to -0.4 V; Y, on both, keeps the intersection, -0.2 to 1.4 V. The
    transient keeps each net's iterates 2 FD_STEP inside its own range, and the range an
    error names is that net's."""
    sub = read_subckt(open_kit().cdl, "sg13g2_nand2_1")
    models = {g: SimpleNamespace(lo=-0.4, hi=1.4, polarity=g.polarity) for g in geometries(sub)}
    circuit = CellCircuit(sub, analyse(sub), models, 1.2)
    assert circuit.unknown == ["Y", "net1"]
    assert circuit.net_limits("net1") == pytest.approx((-0.4, 1.4), abs=1e-12)
    assert circuit.net_limits("Y") == pytest.approx((-0.2, 1.4), abs=1e-12)
    assert circuit.net_limits("VSS") == pytest.approx((-0.4, 1.4), abs=1e-12)  # nmos alone
    assert circuit.net_limits("VDD") == pytest.approx((-0.2, 1.6), abs=1e-12)  # pmos alone
    arc = ArcTransient(circuit, "B", {"A": 0}, "Y", hidden=True)
    inset = 2 * FD_STEP
    assert arc.net_range("net1") == pytest.approx((-0.4 + inset, 1.4 - inset), abs=1e-12)
    assert arc.net_range("Y") == pytest.approx((-0.2 + inset, 1.4 - inset), abs=1e-12)
    lo, hi = arc._limits
    assert lo.shape == hi.shape == (len(circuit.unknown),)
    below = np.zeros((1, len(circuit.nets)))
    below[0, circuit.nets.index("net1")], below[0, circuit.nets.index("Y")] = -0.3, 0.6
    assert arc._near_edge(below) == set()  # -0.3 V is inside net1's range
    below[0, circuit.nets.index("Y")] = -0.195
    assert arc._near_edge(below) == {"Y"}  # within 10 mV of Y's own bottom
