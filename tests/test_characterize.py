"""Failed ngspice runs raise an error naming the cell and the step, and nothing
already written is lost or overwritten with partial results."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from irva import cli, ngspice
from irva.characterize import ARC_STEP, max_step, simulate_arc, simulate_arc_table
from irva.errors import IrvaError
from irva.signoff.spec import SPEC

from faultpatch import patched_folder

CELL = "sg13g2_inv_1"


def _characterize_keeps_old_file(tmp_path, monkeypatch, capsys, decks: Path, cell_liberty_dir):
    out = tmp_path / "out"
    out.mkdir()
    old = cell_liberty_dir / f"{CELL}__tt_1p20V_25C.lib"
    shutil.copy(old, out / old.name)
    monkeypatch.setattr(ngspice, "DECKS", decks)
    from irva.kit import open_kit
    rc = cli.main(["characterize", str(open_kit().cdl), "--cell", CELL, "--out", str(out),
                   "--runs", str(tmp_path / "runs")])
    err = capsys.readouterr().err
    assert rc == 2
    assert err.startswith(f"irva: error: {CELL}: characterize ")
    assert (out / old.name).read_bytes() == old.read_bytes()
    assert sorted(p.name for p in out.iterdir()) == [old.name]
    return err


def test_unmeasured_value_raises(tmp_path, monkeypatch, capsys, cell_liberty_dir):
    """A threshold the output never crosses (the deliberate test bug
    tests/faults/arc_point_unmeasured_threshold.patch): the measurement fails, the run
    raises."""
    decks = patched_folder("arc_point_unmeasured_threshold", tmp_path)
    err = _characterize_keeps_old_file(tmp_path, monkeypatch, capsys, decks, cell_liberty_dir)
    assert "tlo_1" in err


def test_ngspice_error_raises(tmp_path, monkeypatch, capsys, cell_liberty_dir):
    """A deck ngspice cannot read (the deliberate test bug
    tests/faults/arc_includes_a_missing_netlist.patch): the error names the cell, the step
    (the first point of inv_1's first arc, where the session fails), the run folder and
    the file ngspice could not read, in ngspice's own words; the library already
    written is kept (_characterize_keeps_old_file)."""
    decks = patched_folder("arc_includes_a_missing_netlist", tmp_path)
    err = _characterize_keeps_old_file(tmp_path, monkeypatch, capsys, decks, cell_liberty_dir)
    run = tmp_path / "runs" / f"{CELL}__tt_1p20V_25C"
    m = re.match(rf"irva: error: {CELL}: (characterize A->Y slew=\S+ load=\S+): "
                 rf"ngspice exited (\d+) in (\S+): Error: Could not find include file (\S+)\s*$", err)
    assert m, err
    step, status, folder, missing = m.groups()
    assert step == "characterize A->Y slew=0.0186ns load=0.001pF", err
    assert int(status) != 0 and Path(folder) == run / "arc0", err
    # the file the patched deck names, not there; the netlist it should have read is
    assert Path(missing) == run / f"{CELL}.spice.missing" and not Path(missing).exists(), err
    assert (run / f"{CELL}.spice").is_file()


def _inv_setup(kit, tmp_path, cell=CELL, arc_index=0):
    from irva.characterize import arc_setup, output_drives
    from irva.kit import corner, read_shipped_header
    from irva.logic import analyse
    from irva.netlist import read_subckt, to_spice

    c = corner("tt", 1.2, 25)
    sub = read_subckt(kit.cdl, cell)
    logic = analyse(sub)
    (tmp_path / "cell.spice").write_text(to_spice(sub))
    arc = [a for a in logic.arcs if a.state is not None][arc_index]
    return arc_setup(kit, c, read_shipped_header(kit, c), sub, logic, tmp_path / "cell.spice", arc,
                     output_drives(kit, sub, logic)[arc.pin])


def test_unsettled_output_raises(kit, tmp_path, monkeypatch):
    """A window too short for the load and no retry left (the deliberate test bug
    tests/faults/characterize_window_too_short.patch, in a copy of characterize.py): the
    output has not settled, no value is written."""
    from faultpatch import patched_module

    ch = patched_module("characterize_window_too_short", tmp_path, monkeypatch)
    assert (ch.SETTLE_FIXED, ch.SETTLE_PER_PF, ch.SETTLE_RETRIES) == (0.0, 0.0, 1)
    setup = _inv_setup(kit, tmp_path)
    with pytest.raises(IrvaError, match=rf"^{CELL}: characterize A->Y .*did not settle.*after 2 windows"):
        ch.simulate_arc(setup, 0.0186e-9, 0.06e-12, tmp_path / "run")


def test_window_grows_until_the_output_settles(kit, tmp_path, monkeypatch):
    """nor4_1 A->Y, fast input, 39 fF: the first window is too short for four series
    pmos (the output is at 99.4 % of VDD at its end); a longer one settles, and its
    numbers equal a reference run whose first window was long enough (SETTLE_FIXED set
    to 8 ns for that run: a setting of the reference, not a planted fault)."""
    import irva.characterize as ch

    setup = _inv_setup(kit, tmp_path, "sg13g2_nor4_1")
    got = simulate_arc(setup, 0.0186e-9, 0.039e-12, tmp_path / "run")
    assert "vend_1_0_a1" in (tmp_path / "run" / "ngspice.out").read_text()  # a second window ran
    monkeypatch.setattr(ch, "SETTLE_FIXED", 8e-9)
    ref = simulate_arc(setup, 0.0186e-9, 0.039e-12, tmp_path / "ref")
    assert "vend_1_0_a1" not in (tmp_path / "ref" / "ngspice.out").read_text()
    for edge in ("rise", "fall"):
        assert got[edge].delay == pytest.approx(ref[edge].delay, rel=2e-3)
        assert got[edge].transition == pytest.approx(ref[edge].transition, rel=2e-3)
        # the static current is taken out: the energy does not grow with the window
        assert got[edge].e_internal == pytest.approx(ref[edge].e_internal, rel=0.02)


# ---------------------------------------------------------------- one ngspice session per table

# inv_1 A->Y: the heaviest point first, so that anything one point left behind would show
# in the next
SESSION_POINTS = [(2.0e-9, 0.3e-12), (0.0186e-9, 1e-15), (0.3e-9, 0.06e-12)]


def test_a_table_in_one_session_equals_each_point_alone(kit, tmp_path):
    """Three points of a table in one session give, to the last digit ngspice prints,
    what each gives in a session of its own: each point's `alter`s and transient from
    its own DC point leave nothing behind for the next."""
    setup = _inv_setup(kit, tmp_path)
    table = simulate_arc_table(setup, SESSION_POINTS, tmp_path / "table")
    assert len(list((tmp_path / "table").glob("ngspice.out"))) == 1
    for k, (slew, load) in enumerate(SESSION_POINTS):
        assert simulate_arc(setup, slew, load, tmp_path / f"alone{k}") == table[k]


# a fault patch of the arc deck's point (tests/faults) that hits the second point alone
# (point 1), and what the error must then say
PLANTED_POINTS = {
    # every try's largest step 1e-30 s: "timestep too small" each time; no table, though the
    # points around it ran
    "failed": ("arc_point_second_point_stops_every_try",
               r"ngspice run in .*[Tt]imestep too small.* \(try 3 of 3, trapezoidal integration\)$"),
    # ngspice leaves the session (`quit`, exit status 0): never the first point's values alone
    "ended": ("arc_point_session_quits_at_second_point", "the ngspice session in .* ended before this point did"),
}


@pytest.mark.parametrize("fault", PLANTED_POINTS)
def test_a_point_that_fails_fails_the_table_naming_its_step(fault, kit, tmp_path, monkeypatch):
    """A transient that fails under every try, or a session that ends, at the second of
    three points (the deliberate test bugs of PLANTED_POINTS): an error naming that point's
    slew and load, what happened and the last try, and no table."""
    patch, said = PLANTED_POINTS[fault]
    setup = _inv_setup(kit, tmp_path)
    monkeypatch.setattr(ngspice, "DECKS", patched_folder(patch, tmp_path))
    with pytest.raises(IrvaError, match=rf"^{CELL}: characterize A->Y slew=0.0186ns load=0.001pF: {said}"):
        simulate_arc_table(setup, SESSION_POINTS, tmp_path / "run")


P = ngspice.POINT
# what a stand-in `ngspice` writes to its log, and how it ends
STAND_IN = {
    # killed by a signal after the first point ended
    "killed": (f"{P} 0 start\\ndelay_1 = 1e-11\\n{P} 0 end\\n{P} 1 start\\n", "kill -9 $$",
               "ngspice exited -9"),
    # every point ended, the second one's transient failed, exit status 1
    "exit 1": (f"{P} 0 start\\n{P} 0 end\\n{P} 1 start\\ndoAnalyses: TRAN:  Timestep too small\\n"
               f"{P} 1 end\\n{P} 2 start\\n{P} 2 end\\n", "exit 1", "ngspice exited 1 .*Timestep too small"),
}


@pytest.mark.parametrize("how", STAND_IN)
def test_a_session_that_dies_is_an_error_naming_its_point(how, kit, tmp_path, monkeypatch):
    """ngspice ends with a non-zero status (a script on PATH stands in for ngspice: it
    writes a log, then ends so): an error naming the point the log's first problem lies
    in, or the point it was in, and the exit status, never the last point's name for an
    earlier point's failure."""
    log, end, said = STAND_IN[how]
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\nprintf '{log}' > \"$3\"\n{end}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    setup = _inv_setup(kit, tmp_path)
    with pytest.raises(IrvaError, match=rf"^{CELL}: characterize A->Y slew=0.0186ns load=0.001pF: {said}"):
        simulate_arc_table(setup, SESSION_POINTS, tmp_path / "run")


def test_only_the_unsettled_points_run_again(kit, tmp_path):
    """nor4_1 A->Y, fast input: at 39 fF the first window is too short, at 1 fF it is
    not; within the one session, only the point that did not settle runs a second
    window."""
    from irva.ngspice import all_measures

    setup = _inv_setup(kit, tmp_path, "sg13g2_nor4_1")
    simulate_arc_table(setup, [(0.0186e-9, 1e-15), (0.0186e-9, 0.039e-12)], tmp_path / "run")
    assert [p.parent.name for p in tmp_path.glob("run*/ngspice.out")] == ["run"]
    log = (tmp_path / "run" / "ngspice.out").read_text()
    light, heavy = (log.split(f"{ngspice.POINT} {k} start")[1].split(f"{ngspice.POINT} {k} end")[0]
                    for k in (0, 1))
    assert "vend_1_0_a0" in all_measures(light) and "vend_1_0_a1" not in all_measures(light)
    assert "vend_1_0_a1" in all_measures(heavy) and "vend_1_0_a2" not in all_measures(heavy)


def test_max_step_bounds():
    """1/40 of the output edge, at least 1 ps; a slow ramp's share of the edge at most
    200 ps (5 ps steps through a 4.18 ns ramp at 1 fF), the load's unbounded (a 0.91 ns
    edge at 0.3 pF: 22.75 ps; half that at twice the drive)."""
    assert max_step(31e-12, 1e-15) == 1e-12
    assert max_step(31e-12, 20e-15) == pytest.approx(1.75e-12, rel=1e-6)
    assert max_step(4.18e-9, 1e-15) == pytest.approx(5e-12, rel=1e-6)
    assert max_step(4.18e-9, 0.3e-12) == pytest.approx(22.75e-12, rel=1e-6)
    assert max_step(4.18e-9, 0.3e-12, 2) == pytest.approx(11.5e-12, rel=1e-6)


def test_internal_energy_does_not_hang_on_the_step(kit, tmp_path):
    """inv_1 A->Y at 0.3294 ns and 0.3 pF, where the internal energy is under 1 % of the
    supply's: a largest step a quarter of the rule's (5.7 ps, not 22.75) moves it by under
    0.1 %. (A sum of the supply current's samples moved it 1.5 % between steps of 5 and
    22.75 ps; the deck's integrators take the charge as the transient integrates it.)"""
    from dataclasses import replace

    setup = _inv_setup(kit, tmp_path)
    fine = replace(setup, step=replace(ARC_STEP, per_edge=4 * ARC_STEP.per_edge, floor=ARC_STEP.floor / 4))
    got = simulate_arc(setup, 0.3294e-9, 0.3e-12, tmp_path / "rule")
    ref = simulate_arc(fine, 0.3294e-9, 0.3e-12, tmp_path / "fine")
    for edge in ("rise", "fall"):
        assert got[edge].e_internal < 0.01 * got[edge].e_supply
        assert got[edge].e_internal == pytest.approx(ref[edge].e_internal, rel=1e-3)


def test_leakage_without_newton_convergence_raises(kit, tmp_path, monkeypatch):
    """irva_maj3 with A, B high and C low at reltol 1e-6 and abstol 1e-18 (a branch
    current that cannot settle that finely): Newton fails and ngspice falls back to a
    transient op, whose nA of capacitor current are no leakage: an error, not a value. The
    tolerances are the deliberate test bug tests/faults/leakage_tolerances_too_tight.patch,
    in a copy of the leakage deck."""
    from irva.characterize import characterize_leakage
    from irva.kit import corner
    from irva.logic import analyse
    from irva.netlist import read_subckt, to_spice

    monkeypatch.setattr(ngspice, "DECKS", patched_folder("leakage_tolerances_too_tight", tmp_path))
    cases = Path(__file__).parent / "cases"
    sub = read_subckt(cases / "maj3.cdl", "irva_maj3")
    (tmp_path / "maj3.spice").write_text(to_spice(sub))
    with pytest.raises(IrvaError, match=r"^irva_maj3: leakage at .*transient op"):
        characterize_leakage(kit, corner("tt", 1.2, 25), sub, analyse(sub), tmp_path / "maj3.spice",
                             tmp_path / "runs")


# ---------------------------------------------------------------- an edge's energy and its window

def _state_setups(kit, tmp_path, cell: str, related: str):
    """arc_setup of every full side-input state of `related`'s arcs."""
    from irva.characterize import arc_setup, full_state_arc, output_drives
    from irva.kit import corner, read_shipped_header
    from irva.logic import analyse, completions
    from irva.netlist import read_subckt, to_spice

    c = corner("tt", 1.2, 25)
    sub = read_subckt(kit.cdl, cell)
    logic = analyse(sub)
    spice = tmp_path / "cell.spice"
    spice.write_text(to_spice(sub))
    drive = output_drives(kit, sub, logic)
    header = read_shipped_header(kit, c)
    return [arc_setup(kit, c, header, sub, logic, spice, full_state_arc(a, side), drive[a.pin])
            for a in logic.arcs if a.related_pin == related and a.state is not None
            for side in completions(a.state, logic.inputs, related)]


def _both_settles(job):
    """One state at one point, at the settle tolerance and at a tenth of it."""
    from dataclasses import replace

    setup, slew, load, folder = job
    tight = replace(setup, settle=setup.settle / SPEC["energy_window"]["tighten"])
    return (setup, simulate_arc(setup, slew, load, Path(folder) / "as_written"),
            simulate_arc(tight, slew, load, Path(folder) / "tight"))


# the slow, heavy points where a window that ended early lost the charging tail
TAIL_POINTS = [("sg13g2_nor4_1", "B", 1.263e-9, 0.18e-12), ("sg13g2_a221oi_1", "C1", 0.641e-9, 0.3e-12)]


@pytest.mark.parametrize("cell,related,slew,load", TAIL_POINTS, ids=lambda x: str(x))
def test_internal_energy_holds_when_the_window_settles_tighter(cell, related, slew, load, kit, tmp_path):
    """Every state of the arc at a slow, heavy point: a settle tolerance ten times tighter
    moves no edge's internal energy by more than 1 % or 0.05 fJ (spec.toml's
    [energy_window]), nor its delay or transition by more than the check's tolerance."""
    from irva.characterize import PJ
    from irva.session import run_pool
    from irva.signoff.gates import each_gate, within_gate

    spec, tol = SPEC["energy_window"], SPEC["independent"]
    jobs = [(s, slew, load, str(tmp_path / f"state{k}"))
            for k, s in enumerate(_state_setups(kit, tmp_path, cell, related))]
    items = {}
    for setup, got, tight in run_pool(_both_settles, jobs):
        for edge in ("rise", "fall"):
            what = f"{related}->{setup.pin} {dict(setup.side)} input {edge}"
            items[f"{what} energy"] = within_gate(got[edge].e_internal / PJ, tight[edge].e_internal / PJ,
                                                  spec["change"], spec["change_floor"], "pJ", what)
            items[f"{what} delay"] = within_gate(got[edge].delay, tight[edge].delay, tol["delay"], 0.0, "s")
            items[f"{what} transition"] = within_gate(got[edge].transition, tight[edge].transition,
                                                      tol["transition"], 0.0, "s")
    v = each_gate(items, f"{cell} settle tolerance tenfold")
    assert v.passed, v.text


def _hidden_setup(kit, tmp_path, cell: str, pin: str, side: dict[str, int]):
    from irva.characterize import PF, full_hidden_states, hidden_setup, output_drives
    from irva.kit import corner, read_shipped_header
    from irva.logic import analyse
    from irva.netlist import read_subckt, to_spice

    c = corner("tt", 1.2, 25)
    sub = read_subckt(kit.cdl, cell)
    logic = analyse(sub)
    spice = tmp_path / "cell.spice"
    spice.write_text(to_spice(sub))
    header = read_shipped_header(kit, c)
    state = next(f for h in logic.hidden if h.pin == pin
                 for f in full_hidden_states(logic, h) if f.state == side)
    return hidden_setup(kit, c, header, sub, logic, spice, state, header.loads[0] * PF,
                        min(output_drives(kit, sub, logic).values())), header.passive_slews


def _both_tolerances(job):
    from dataclasses import replace
    from irva.characterize import simulate_hidden

    setup, slew, folder = job
    tight = replace(setup, tighten=SPEC["energy_window"]["tighten"])
    return (setup, slew, simulate_hidden(setup, slew, Path(folder) / "as_written"),
            simulate_hidden(tight, slew, Path(folder) / "tight"))


# hidden edges whose stack node floats before the edge (held by off devices only)
FLOATING = [("sg13g2_a21oi_1", "B1", {"A1": 1, "A2": 1}),
            ("sg13g2_nor4_1", "C", {"A": 1, "B": 0, "D": 0}),
            ("sg13g2_a221oi_1", "B1", {"A1": 1, "A2": 1, "B2": 1, "C1": 0})]


@pytest.mark.parametrize("cell,pin,side", FLOATING, ids=lambda x: str(x))
def test_hidden_energy_holds_when_the_solver_tolerances_are_tightened(cell, pin, side, kit, tmp_path):
    """A node that floats before the edge starts at the DC operating point of the state
    the cell sits in; reltol, abstol, vntol, gmin and chgtol ten times tighter move neither edge's
    hidden energy by more than 1 % or 0.05 fJ, at the fastest, a middle and the slowest
    input slew (spec.toml's [energy_window])."""
    from irva.characterize import NS, PJ
    from irva.session import run_pool
    from irva.signoff.gates import each_gate, within_gate

    spec = SPEC["energy_window"]
    setup, slews = _hidden_setup(kit, tmp_path, cell, pin, side)
    jobs = [(setup, slews[i] * NS, str(tmp_path / f"s{i}")) for i in (0, 3, len(slews) - 1)]
    items = {}
    for setup, slew, got, tight in run_pool(_both_tolerances, jobs):
        for edge in ("rise", "fall"):
            what = f"{pin} {side} input {edge} slew {slew / NS:g} ns"
            items[what] = within_gate(got[edge].e_supply / PJ, tight[edge].e_supply / PJ, spec["change"],
                                      spec["change_floor"], "pJ", what)
    v = each_gate(items, f"{cell} hidden power, tolerances tenfold")
    assert v.passed, v.text


def test_leakage_runs_before_any_transient(kit, tmp_path, monkeypatch):
    """Leakage is the cheapest step and runs first: a cell whose DC operating point
    cannot be found fails before any transient is run. characterize_leakage is replaced by
    a stand-in for a leakage run that finds no operating point; the arcs' and hidden
    power's steps by stand-ins that note that they ran."""
    import irva.characterize as ch
    from irva.kit import corner

    ran = []

    def no_operating_point(*args, **kwargs):
        raise IrvaError(CELL, "leakage at !A&Y", "no DC operating point by Newton")

    monkeypatch.setattr(ch, "characterize_leakage", no_operating_point)
    monkeypatch.setattr(ch, "characterize_arcs", lambda *a, **k: ran.append("arcs"))
    monkeypatch.setattr(ch, "characterize_hidden", lambda *a, **k: ran.append("hidden"))
    with pytest.raises(IrvaError, match=rf"^{CELL}: leakage at"):
        ch.characterize_cell(kit.cdl, CELL, corner("tt", 1.2, 25), tmp_path / "runs", kit)
    assert not ran


@pytest.mark.parametrize("unsettled", ["rise", "fall"])
def test_hidden_edge_not_back_at_dc_is_an_error(unsettled, kit, tmp_path, monkeypatch):
    """One edge back at DC, the other not by the run's end, a node 0.5 V from its DC point
    with 10 fF: what it still moves (up to 6 fJ) is far over the hidden-power tolerance, so
    it is an error naming the cell, the step, the node and the figures, never the settled
    edge alone. _hidden_session stands in for the ngspice session (it hands back those two
    edges), node_capacitances for the AC probe (10 fF)."""
    import irva.characterize as ch

    setup, slews = _hidden_setup(kit, tmp_path, "sg13g2_a21oi_1", "B1", {"A1": 1, "A2": 1})
    step = f"hidden power B1 slew={slews[0]:.4g}ns"

    def session(setup, slews, steps, ends, folder):
        return [{e: ch.NotBack(1e-15, 0.0, {"net1": 0.5}, 1) if e == unsettled else ch.HiddenEdge(1e-15, 0.0)
                 for e in ("rise", "fall")}]

    monkeypatch.setattr(ch, "_hidden_session", session)
    monkeypatch.setattr(ch, "node_capacitances", lambda setup, edge, folder: {"net1": 10e-15})
    with pytest.raises(IrvaError, match=rf"^sg13g2_a21oi_1: {step}: input {unsettled}: not back at the end state's "
                       r"DC point after 10 ms \(node net1 500 mV from it, 10 fF\): what it still moves, up to "
                       r"\+-6 fJ, is over the 0.1 fJ"):
        ch.simulate_hidden(setup, slews[0] * ch.NS, tmp_path / "run")


def test_and4_2_slow_node_is_bounded_and_counted(kit, tmp_path):
    """The finding: and4_2 A falling with B and D low, C high. The node between the two
    lowest nmos (both off) drains by leakage alone and is 52.6 mV from its DC point after
    10 ms. Its capacitance at the end state's DC point, about 1.26 fF, bounds what it still
    moves within +-0.08 fJ, inside the 0.1 fJ tolerance; the run's last interval (3.16 to
    10 ms) says the rest is negative (the current into the node from the device above it
    falls more than the one out of it rises), about -0.027 fJ, and that is added; the
    rising edge, back at DC, takes no rest."""
    import irva.characterize as ch

    setup, slews = _hidden_setup(kit, tmp_path, "sg13g2_and4_2", "A", {"B": 0, "C": 1, "D": 0})
    got = ch.simulate_hidden(setup, slews[0] * ch.NS, tmp_path / "run")
    assert got["rise"].slow is None
    slow = got["fall"].slow
    far = max(slow.off, key=lambda x: abs(slow.off[x]))
    assert slow.off[far] == pytest.approx(0.0526, abs=0.002)
    assert slow.capacitance[far] == pytest.approx(1.26e-15, rel=0.05)
    assert slow.bound == pytest.approx(1.2 * sum(slow.capacitance[x] * abs(v) for x, v in slow.off.items()))
    assert slow.rest == pytest.approx(-0.027e-15, abs=0.01e-15)
    assert 0.07e-15 < slow.bound <= slow.tolerance == pytest.approx(0.1e-15)


def test_node_capacitance_of_a_known_node(kit, tmp_path):
    """The AC probe against a capacitance known by construction: nand2_1 with a 5 fF
    capacitor added from its stack node to ground measures 5 fF more at that node, and
    the same at the other nodes, within 1 %."""
    import irva.characterize as ch

    setup, _ = _hidden_setup(kit, tmp_path, "sg13g2_nand2_1", "A", {"B": 0})
    plain = ch.node_capacitances(setup, "fall", tmp_path / "plain")
    text = (tmp_path / "cell.spice").read_text()
    stack = next(n for n in setup.nodes)
    at = text.lower().index(".ends")
    (tmp_path / "added.spice").write_text(text[:at] + f"CADDED {stack} VSS 5e-15\n" + text[at:])
    from dataclasses import replace
    added = ch.node_capacitances(replace(setup, netlist=str(tmp_path / "added.spice")), "fall", tmp_path / "added")
    assert added[stack] - plain[stack] == pytest.approx(5e-15, rel=0.01)
    assert all(added[n] == pytest.approx(plain[n], rel=0.01) for n in setup.nodes if n != stack)


# ---------------------------------------------------------------- the product's own limits, at each side

STEPS = [0.004, 0.01]  # how far past (or inside) a limit a case sits, as a share of it


def _kirchhoff_currents(share: float, sign: int) -> list[float]:
    """VDD's and VSS's currents whose sum is `share` of the larger, of sign `sign`."""
    d = share * 1e-9 / (1 - share) if sign > 0 else share * 1e-9
    return [-1e-9, 1e-9 + sign * d]


@pytest.mark.parametrize("step", STEPS)
def test_leakage_kirchhoff_limit_each_side(step, tmp_path):
    from irva.characterize import KCL_TOLERANCE, check_kirchhoff

    for sign in (+1, -1):
        with pytest.raises(IrvaError, match=r"^c: leakage at s: the sources' currents sum to"):
            check_kirchhoff(_kirchhoff_currents(KCL_TOLERANCE * (1 + step), sign), "c", "leakage at s",
                            tmp_path)
        check_kirchhoff(_kirchhoff_currents(KCL_TOLERANCE * (1 - step), sign), "c", "leakage at s", tmp_path)


def _hidden_measures(node_off: float, tail: float) -> dict[str, float]:
    """Copy 1's measures at one candidate end of a 1 us window: 1 fC out of VDD and 1 fC
    into VSS beyond 2 pA of leakage, two internal nodes, the second `node_off` V from the
    end state's DC point, and `tail` C beyond the leakage in VDD's last fifth."""
    w = 1e-6
    return {"qvdd_1_0": -1e-15 - 2e-12 * w, "qvss_1_0": 1e-15 + 2e-12 * w,
            "i0vdd_2": -2e-12, "i0vss_2": 2e-12,
            "tvdd_1_0": -2e-12 * w / 5 + tail, "tvss_1_0": 2e-12 * w / 5,
            "v0_2_0": 0.3, "v_1_0_0": 0.3, "v0_2_1": 0.7, "v_1_0_1": 0.7 + node_off}


@pytest.mark.parametrize("step", STEPS)
def test_hidden_back_at_dc_limits_each_side(step):
    """A node HIDDEN_NODE_TOL away, above or below its DC point, and a last fifth drawing
    HIDDEN_TAIL of the edge's charge, either way: just past is not back at DC, just inside is."""
    from irva.characterize import HIDDEN_NODE_TOL, HIDDEN_TAIL, back_at_dc

    tail = HIDDEN_TAIL * 2e-15
    for sign in (+1, -1):
        assert not back_at_dc(_hidden_measures(sign * HIDDEN_NODE_TOL * (1 + step), 0.0), 1, 0, 1e-6, 2)[0]
        assert back_at_dc(_hidden_measures(sign * HIDDEN_NODE_TOL * (1 - step), 0.0), 1, 0, 1e-6, 2)[0]
        assert not back_at_dc(_hidden_measures(0.0, sign * tail * (1 + step)), 1, 0, 1e-6, 2)[0]
        assert back_at_dc(_hidden_measures(0.0, sign * tail * (1 - step)), 1, 0, 1e-6, 2)[0]


def _two_states(table: str, worst: float, other: float):
    from types import SimpleNamespace

    a, b = np.full((7, 7), worst), np.full((7, 7), worst)
    b[6, 0] = other
    return [SimpleNamespace(tables={table: a}), SimpleNamespace(tables={table: b})]


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("table,worst", [("cell_rise", 0.1), ("fall_transition", 0.5),
                                         ("rise_power", 1e-2), ("rise_power", 1e-3),
                                         ("hidden fall_power", 1e-2), ("hidden fall_power", -1e-3)])
def test_states_split_at_the_limit_each_side(table, worst, step):
    """Two states of a group are written as `when` groups of their own where one point
    differs by more than the share (timing) or the larger of the share and the amount
    (energies, above and below the amount's value); either state the worse."""
    from irva.characterize import ARC_SPLIT, HIDDEN_SPLIT, states_differ

    hidden = table.startswith("hidden ")
    name = table.removeprefix("hidden ")
    rel, amount = (HIDDEN_SPLIT if hidden else ARC_SPLIT)[name]
    limit = max(rel * abs(worst), amount)
    floors = HIDDEN_SPLIT if hidden else ARC_SPLIT
    for past, split in ((1 + step, True), (1 - step, False)):
        states = _two_states(name, worst, worst - limit * past)
        for order in (states, states[::-1]):
            assert states_differ(order, (name,), floors) is split, (table, worst, past)


def test_index_kit_writes_the_kits_grid_alone(kit, tmp_path, cell_liberty_dir):
    """`--index kit` writes every table on the kit's grid alone; the default (the sample
    `make` wrote) holds every kit point and more, with the same values at the kit's
    points (the same runs), and the same pin capacitance (over the kit's points)."""
    from irva.liberty_parse import floats, parse, table_values

    out = tmp_path / "out"
    rc = cli.main(["characterize", str(kit.cdl), "--cell", CELL, "--index", "kit", "--out", str(out),
                   "--runs", str(tmp_path / "runs")])
    assert rc == 0
    plain = parse((out / f"{CELL}__tt_1p20V_25C.lib").read_text()).one("cell", CELL)
    refined = parse((cell_liberty_dir / f"{CELL}__tt_1p20V_25C.lib").read_text()).one("cell", CELL)
    header = parse((out / f"{CELL}__tt_1p20V_25C.lib").read_text()).one("lu_table_template", "TIMING_DELAY_7x7ds1")
    for name in ("cell_rise", "fall_transition", "rise_power"):
        group = "timing" if not name.endswith("power") else "internal_power"
        mine = plain.one("pin", "Y").sub(group)[0].one(name)
        theirs = refined.one("pin", "Y").sub(group)[0].one(name)
        i1, i2 = floats(mine.cattr("index_1")[0]), floats(mine.cattr("index_2")[0])
        assert (i1, i2) == (floats(header.cattr("index_1")[0]), floats(header.cattr("index_2")[0]))
        r1, r2 = floats(theirs.cattr("index_1")[0]), floats(theirs.cattr("index_2")[0])
        assert len(r1) * len(r2) > len(i1) * len(i2) and set(i1) <= set(r1) and set(i2) <= set(r2)
        at = np.ix_([r1.index(v) for v in i1], [r2.index(v) for v in i2])
        assert np.array(table_values(theirs))[at] == pytest.approx(np.array(table_values(mine)), rel=1e-6)
    for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert plain.one("pin", "A").attr(attr) == refined.one("pin", "A").attr(attr)


def test_index_must_be_known(kit, tmp_path, capsys):
    with pytest.raises(SystemExit) as e:
        cli.main(["characterize", str(kit.cdl), "--cell", CELL, "--index", "dense", "--out", str(tmp_path)])
    assert e.value.code == 2 and "--index" in capsys.readouterr().err
    from irva.characterize import characterize_cell
    from irva.kit import corner
    with pytest.raises(IrvaError, match=rf"^{CELL}: characterize: unknown index 'dense'"):
        characterize_cell(kit.cdl, CELL, corner("tt", 1.2, 25), tmp_path / "runs", kit, index="dense")


def test_arc_tables_find_the_kits_points_or_refuse():
    """ArcTables.grid: the rows and columns of given index points; a value that is no
    point of the index is an error (the pin capacitance averages over the kit's points)."""
    from irva.characterize import ArcTables

    t = ArcTables(None, {}, [0.1, 0.15, 0.2], [1.0, 2.0, 3.0, 4.0])
    assert t.grid([0.1, 0.2], [1.0, 4.0]) == ([0, 2], [0, 3])
    with pytest.raises(ValueError, match="are not points of the index"):
        t.grid([0.1, 0.2], [1.0, 3.5])
    with pytest.raises(ValueError, match="are not points of the index"):
        t.grid([0.12], [1.0])


def _slow(vdd: float, e_supply: float, bound: float, sign: int, nodes: int = 3, slope: float = 0.0):
    """A NotBack edge whose nodes' bound is `bound` (J) at `vdd`: the last node carries all
    of it (1 fF, off its DC point by bound/(vdd*1 fF) V of sign `sign`), the others are back;
    its trend `slope` (F)."""
    from irva.characterize import NotBack

    off = {f"n{x}": 0.0 for x in range(nodes - 1)}
    off[f"n{nodes - 1}"] = sign * bound / (vdd * 1e-15)
    return NotBack(e_supply, 0.0, off, 1, slope), {n: 1e-15 for n in off}


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("term,e_supply", [("amount", 1e-15), ("amount", -1e-15), ("share", 20e-15),
                                           ("share", -20e-15)])
def test_slow_node_rule_limit_each_side(term, e_supply, step, kit, tmp_path):
    """The slow-node rule's bound just past the hidden-power tolerance is an error, just
    inside it is counted, with the tolerance's amount (0.1 fJ) and its share (2 % of the
    edge's energy) as the term that decides, an edge of either sign, and the node above or
    below its DC point; one node of three carries it."""
    import irva.characterize as ch

    setup, slews = _hidden_setup(kit, tmp_path, "sg13g2_a21oi_1", "B1", {"A1": 1, "A2": 1})
    rel, amount = ch.SLOW_REST
    limit = amount * ch.PJ if term == "amount" else rel * abs(e_supply)
    assert limit == max(rel * abs(e_supply), amount * ch.PJ)
    for sign in (+1, -1):
        for side, factor in (("past", 1 + step), ("inside", 1 - step)):
            r, caps = _slow(1.2, e_supply, limit * factor, sign)
            if side == "past":
                with pytest.raises(IrvaError, match=r"^sg13g2_a21oi_1: s: input fall: not back .*node n2 .* is over"):
                    ch.slow_edge(setup, "s", "fall", r, caps, 10e-3)
            else:
                got = ch.slow_edge(setup, "s", "fall", r, caps, 10e-3)
                assert got.slow.bound == pytest.approx(limit * factor)
                assert got.e_supply == e_supply  # no trend, no rest


@pytest.mark.parametrize("step", STEPS)
def test_slow_node_rest_inside_its_bound_each_side(step, kit, tmp_path):
    """The rest the run's trend gives (its slope times the node's way back, VDD/2 of it)
    must lie within +-bound: a slope of 2*C*(1+step) puts it just past, of either sign, and
    is an error; 2*C*(1-step) just inside is counted, with its sign (a node above its DC
    point with a positive slope gives back energy: a negative rest)."""
    import irva.characterize as ch

    setup, _ = _hidden_setup(kit, tmp_path, "sg13g2_a21oi_1", "B1", {"A1": 1, "A2": 1})
    bound = 0.05e-15  # J, inside the 0.1 fJ tolerance
    for sign in (+1, -1):
        for slope_sign in (+1, -1):
            r, caps = _slow(1.2, 1e-15, bound, sign, slope=slope_sign * 2e-15 * (1 + step))
            with pytest.raises(IrvaError, match=r"the run's trend gives a rest of .* outside the \+-0.05 fJ"):
                ch.slow_edge(setup, "s", "fall", r, caps, 10e-3)
            r, caps = _slow(1.2, 1e-15, bound, sign, slope=slope_sign * 2e-15 * (1 - step))
            got = ch.slow_edge(setup, "s", "fall", r, caps, 10e-3)
            assert got.slow.rest == pytest.approx(-sign * slope_sign * bound * (1 - step))
            assert got.e_supply == pytest.approx(1e-15 + got.slow.rest)


@pytest.mark.parametrize("off", [{"n0": 0.1, "n1": -0.3}, {"n0": -0.3, "n1": 0.1}])
def test_slow_node_error_names_the_farthest_node(off, kit, tmp_path):
    """Two nodes off their DC point by unequal amounts, either way round and of either
    sign: the error names the farther one and its distance, and the bound sums both."""
    import irva.characterize as ch

    setup, _ = _hidden_setup(kit, tmp_path, "sg13g2_a21oi_1", "B1", {"A1": 1, "A2": 1})
    far = max(off, key=lambda n: abs(off[n]))
    with pytest.raises(IrvaError, match=rf"node {far} -300 mV from it, 10 fF\): what it still moves, up to \+-4.8 fJ"):
        ch.slow_edge(setup, "s", "rise", ch.NotBack(1e-15, 0.0, off, 1), {"n0": 10e-15, "n1": 10e-15}, 10e-3)



@pytest.mark.parametrize("off", [0.0, 0.999e-3, -0.999e-3])
def test_hidden_edge_whose_charge_still_flows_is_an_error(off, kit, tmp_path):
    """An edge not back at DC though every node is within HIDDEN_NODE_TOL of its DC point
    (its last fifth drew over HIDDEN_TAIL of its charge: trapezoidal integration ringing
    over a 10 ms run did so on a21oi_1 A1): no node's distance bounds what still flows, so
    it is an error saying so, never a rest from the trend (which divides by the node's
    last move, here next to nothing)."""
    import irva.characterize as ch

    setup, _ = _hidden_setup(kit, tmp_path, "sg13g2_a21oi_1", "B1", {"A1": 1, "A2": 1})
    r = ch.NotBack(1e-15, 0.0, {"n0": 0.0, "n1": off}, 1, slope=1e-9)
    with pytest.raises(IrvaError, match=r"^sg13g2_a21oi_1: s: input rise: not back at DC after 10 ms: every node "
                       r"is within 1 mV .* still draws over 1% of the edge's charge"):
        ch.slow_edge(setup, "s", "rise", r, {"n0": 1e-15, "n1": 1e-15}, 10e-3)
