"""The leakage ranking (`irva.signoff.ranking`): stack depth on cells whose answer is
known from their topology, the power split, Spearman's rank correlation, and the committed report
against a fresh run."""
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import spearmanr

from irva.kit import corner, open_kit
from irva.leakage import cell_leakage
from irva.logic import analyse
from irva.netlist import read_subckt
from irva.signoff import ranking

REPO = Path(__file__).resolve().parents[1]


@lru_cache(maxsize=None)
def solved(cell: str, temp: float = 25.0):
    """(sub, logic, {when: operating point}) from the solver, the kit's netlist."""
    kit = open_kit()
    sub = read_subckt(kit.cdl, cell)
    got = cell_leakage(kit, corner("tt", 1.2, temp), kit.cdl, cell, "solver",
                       REPO / "build" / "runs", REPO / "build" / "devices")
    return sub, analyse(sub), {p.state.when: p for p in got.points}


def depth(cell: str, when: str) -> ranking.StackDepth:
    sub, logic, points = solved(cell)
    p = points[when]
    return ranking.stack_depth(sub, logic, p.state, p)


# ---------------------------------------------------------------- stack depth

@pytest.mark.parametrize("when, network", [("A&!Y", "pu"), ("!A&Y", "pd")])
def test_inverter_depth_one_either_state(when, network):
    d = depth("sg13g2_inv_1", when)
    assert (d.depth, d.paths, d.network, d.stage, d.output_stage) == (1, 1, network, "Y", True)


def test_nand2_both_low_leaks_through_its_two_stack():
    d = depth("sg13g2_nand2_1", "!A&!B&Y")
    assert (d.depth, d.paths, d.network) == (2, 1, "pd")
    assert set(d.path.off) == {"MN0", "MN1"}


def test_nand2_both_high_leaks_through_two_parallel_pmos():
    d = depth("sg13g2_nand2_1", "A&B&!Y")
    assert (d.depth, d.paths, d.network) == (1, 2, "pu")


@pytest.mark.parametrize("when, off", [("!A&B&Y", "MN0"), ("A&!B&Y", "MN1")])
def test_nand2_one_input_low_one_off_device(when, off):
    d = depth("sg13g2_nand2_1", when)
    assert (d.depth, d.paths, d.path.off) == (1, 1, (off,))


def test_nor4_all_low_four_parallel_nmos():
    """All inputs low: the pull-up (a 4-stack) conducts; the off network is the pull-down,
    four nmos in parallel."""
    d = depth("sg13g2_nor4_1", "!A&!B&!C&!D&Y")
    assert (d.depth, d.paths, d.network) == (1, 4, "pd")


def test_nor4_all_high_four_stack():
    d = depth("sg13g2_nor4_1", "A&B&C&D&!Y")
    assert (d.depth, d.paths, d.network) == (4, 1, "pu")
    assert d.path.off == ("MP0", "MP1", "MP2", "MP3")  # from VDD down to Y


def test_nor4_one_input_high_one_off_pmos():
    d = depth("sg13g2_nor4_1", "A&!B&!C&!D&!Y")
    assert (d.depth, d.paths, d.path.off) == (1, 1, ("MP0",))


def test_a21oi_parallel_pair_under_a_series_device():
    """A1 A2 B1 high: the pull-up (A1 || A2) then B1, all off: depth 2 on two paths."""
    d = depth("sg13g2_a21oi_1", "A1&A2&B1&!Y")
    assert (d.depth, d.paths, d.network) == (2, 2, "pu")


def test_buffer_has_an_internal_stage():
    sub, logic, _ = solved("sg13g2_buf_8")
    stages = {s.net: s.output for s in ranking.cell_stages(sub, logic)}
    assert stages == {"net1": False, "X": True}
    d = depth("sg13g2_buf_8", "!A&!X")
    assert set(d.stage_current) == {"net1", "X"} and d.depth == 1


# ---------------------------------------------------------------- the power split

@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor4_1"])
def test_split_adds_up_to_the_leakage(cell):
    sub, _, points = solved(cell)
    for p in points.values():
        s = ranking.power_split(sub, p)
        assert s.total == pytest.approx(p.leakage_power, rel=1e-9)
        assert min(s.gate, s.channel) > 0


def test_inverter_gate_tunnelling_about_half_at_25C():
    """A measured figure: gate tunnelling is about half of inv_1's leakage at 25 C
    (the input-low state; with the input high the pmos leaks more and the share is lower)."""
    sub, _, points = solved("sg13g2_inv_1")
    low, high = (ranking.gate_share(sub, points[w]) for w in ("!A&Y", "A&!Y"))
    assert 0.45 < low < 0.60
    assert 0.25 < high < low


# ---------------------------------------------------------------- Spearman

def test_spearman_monotone_and_reversed():
    assert ranking.spearman([1, 2, 3, 4], [10, 20, 35, 90]) == pytest.approx(1.0)
    assert ranking.spearman([1, 2, 3, 4], [9, 7, 5, 1]) == pytest.approx(-1.0)


def test_ranks_average_ties():
    assert ranking.ranks([10, 20, 20, 30]).tolist() == [1.0, 2.5, 2.5, 4.0]
    assert ranking.ranks([3, 3, 3]).tolist() == [2.0, 2.0, 2.0]


def test_spearman_with_ties_worked_out():
    # ranks x: 1 2.5 2.5 4, y: 1 2 3 4; deviations -1.5 0 0 1.5 and -1.5 -.5 .5 1.5
    # rho = 4.5 / sqrt(4.5 * 5)
    assert ranking.spearman([1, 2, 2, 3], [1, 2, 3, 4]) == pytest.approx(4.5 / np.sqrt(22.5))


def test_spearman_leakage_against_depth_worked_out():
    # nand2-like: leakage 159 65 47 38 at depth 1 1 2 1: ranks 4 3 2 1 and 2 2 4 2
    # deviations 1.5 .5 -.5 -1.5 and -.5 -.5 1.5 -.5: sum of products -1, sums of squares 5 and 3
    assert ranking.spearman([159, 65, 47, 38], [1, 1, 2, 1]) == pytest.approx(-1 / np.sqrt(15))


def test_spearman_agrees_with_scipy_on_tied_data():
    rng = np.random.default_rng(7)
    for _ in range(20):
        x, y = rng.integers(0, 4, 12), rng.integers(0, 5, 12)
        if len(set(x)) > 1 and len(set(y)) > 1:
            assert ranking.spearman(x, y) == pytest.approx(spearmanr(x, y)[0])


def test_spearman_constant_side_is_undefined():
    assert np.isnan(ranking.spearman([1, 2, 3], [1, 1, 1]))


# ---------------------------------------------------------------- the committed report

def test_committed_report_is_current():
    kit = open_kit()
    fresh = ranking.report(ranking.measure(kit, ranking.all_cells(kit), ranking.TEMPS,
                                           REPO / "build" / "runs", REPO / "build" / "devices"))
    committed = (REPO / "reports" / "leakage_ranking.txt").read_text()
    assert fresh == committed, "reports/leakage_ranking.txt is stale: run python -m irva.signoff.ranking"
