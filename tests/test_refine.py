"""Index refinement (refine.py) on made-up tables: where its lines go, the bound it
refines to on each side and of each kind, the worst of a group's states, the count
limit; and OpenSTA's interpolation as refine computes it."""
from __future__ import annotations

import itertools

import numpy as np
import pytest

from irva import refine
from irva.errors import IrvaError
from irva.refine import ABS, REL, Arc, bilinear, candidate_lines, linear, miss

KIT_SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
KIT_LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


# ---------------------------------------------------------------- interpolation

def test_bilinear_off_the_grid_in_both_axes_and_in_the_last_interval():
    """A table whose corners all differ, at points off the grid in both axes: inside,
    in the last interval of each axis, and beyond each end (OpenSTA extrapolates the
    end interval); the hand-computed bilinear value."""
    x, y = [1.0, 2.0, 4.0], [10.0, 30.0, 35.0]
    v = np.array([[1.0, 2.0, 7.0], [3.0, 11.0, 13.0], [5.0, 17.0, 29.0]])

    def by_hand(i, j, xv, yv):
        tx = (xv - x[i]) / (x[i + 1] - x[i])
        ty = (yv - y[j]) / (y[j + 1] - y[j])
        return ((1 - tx) * (1 - ty) * v[i, j] + tx * (1 - ty) * v[i + 1, j]
                + (1 - tx) * ty * v[i, j + 1] + tx * ty * v[i + 1, j + 1])

    assert bilinear(x, y, v, 1.5, 20.0) == pytest.approx(by_hand(0, 0, 1.5, 20.0))
    assert bilinear(x, y, v, 3.1, 33.0) == pytest.approx(by_hand(1, 1, 3.1, 33.0))  # last in both
    assert bilinear(x, y, v, 3.1, 20.0) == pytest.approx(by_hand(1, 0, 3.1, 20.0))
    assert bilinear(x, y, v, 1.2, 34.0) == pytest.approx(by_hand(0, 1, 1.2, 34.0))
    assert bilinear(x, y, v, 5.0, 40.0) == pytest.approx(by_hand(1, 1, 5.0, 40.0))  # beyond the ends
    assert bilinear(x, y, v, 0.5, 5.0) == pytest.approx(by_hand(0, 0, 0.5, 5.0))
    for i, j in itertools.product(range(3), range(3)):  # at the grid, the table itself
        assert bilinear(x, y, v, x[i], y[j]) == pytest.approx(v[i, j])
    # swapping the axes is not the same table
    assert bilinear(y, x, v.T, 33.0, 3.1) == pytest.approx(by_hand(1, 1, 3.1, 33.0))
    assert bilinear(x, y, v.T, 3.1, 33.0) != pytest.approx(by_hand(1, 1, 3.1, 33.0))


def test_bilinear_is_exact_on_a_bilinear_surface():
    """f = a + b x + c y + d x y on the kit's non-uniform grid, off it everywhere."""
    def f(s, c):
        return 0.01 + 0.3 * s + 2.0 * c + 5.0 * s * c
    v = np.array([[f(s, c) for c in KIT_LOADS] for s in KIT_SLEWS])
    rng = np.random.default_rng(1)
    for s, c in zip(rng.uniform(0.0186, 2.5074, 50), rng.uniform(0.001, 0.3, 50)):
        assert bilinear(KIT_SLEWS, KIT_LOADS, v, s, c) == pytest.approx(f(s, c), rel=1e-12)


def test_linear_off_the_grid_and_in_the_last_interval():
    x, v = [1.0, 2.0, 4.0, 7.0], [3.0, 5.0, 4.0, 10.0]
    assert linear(x, v, 1.25) == pytest.approx(3.5)
    assert linear(x, v, 3.0) == pytest.approx(4.5)
    assert linear(x, v, 6.0) == pytest.approx(8.0)  # the last interval
    assert linear(x, v, 8.0) == pytest.approx(12.0)  # beyond it
    assert linear(x, v, 0.5) == pytest.approx(2.0)


def test_miss_is_relative_or_absolute_whichever_is_larger():
    assert miss(1.05, 1.0) == pytest.approx(1.0)  # 5 % of 1 ns
    assert miss(0.95, 1.0) == pytest.approx(1.0)
    assert miss(0.012, 0.010) == pytest.approx(1.0)  # 2 ps, above 5 % of 10 ps
    assert miss(0.008, 0.010) == pytest.approx(1.0)
    assert miss(0.0, 0.0) == 0.0


# ---------------------------------------------------------------- where the lines go

def test_candidate_lines_of_the_kit_grid():
    """The kit's first load interval (x1 and x8) and first slew interval are coarse; its
    other intervals are not."""
    assert candidate_lines(0.001, 0.0234) == [0.003839, 0.01049]
    assert candidate_lines(0.001, 0.1872) == pytest.approx([0.007867, 0.03047, 0.08365])
    assert candidate_lines(0.0186, 0.0966) == [0.04611]
    for a, b in itertools.chain(zip(KIT_SLEWS[1:], KIT_SLEWS[2:]), zip(KIT_LOADS[1:], KIT_LOADS[2:])):
        assert candidate_lines(a, b) == []
    with pytest.raises(ValueError):
        candidate_lines(0.0, 0.1)
    with pytest.raises(ValueError):
        candidate_lines(0.2, 0.1)


def test_candidate_lines_at_the_coarse_ratio():
    """An interval just past COARSE_RATIO gets a line, one at it none; just past its
    square, two."""
    r = refine.COARSE_RATIO
    assert candidate_lines(1.0, r) == []
    assert len(candidate_lines(1.0, r * 1.001)) == 1
    assert len(candidate_lines(1.0, r * r)) == 1
    assert len(candidate_lines(1.0, r * r * 1.001)) == 2
    lines = candidate_lines(1.0, r * 1.001)
    assert 1.0 < lines[0] < r * 1.001


# ---------------------------------------------------------------- refining a table

def _timing(value: float) -> dict[str, float]:
    return {name: value for name in refine.TIMING}


class Oracle:
    """A made-up characterisation: each state's value (ns) at (slew, load), every timing
    table alike; counts what refine asks."""

    def __init__(self, functions):
        self.functions = functions
        self.asked: list[tuple[str, dict]] = []

    def __call__(self, asked, tag):
        self.asked.append((tag, asked))
        return {k: {p: _timing(self.functions[k](*p)) for p in pts} for k, pts in asked.items()}

    def arc(self, groups=None, slews=KIT_SLEWS, loads=KIT_LOADS) -> Arc:
        states = list(self.functions)
        a = Arc("A->Y", states, groups or [(k,) for k in states] + [tuple(states)], list(slews), list(loads))
        a.sims = {k: {(s, c): _timing(self.functions[k](s, c)) for s in slews for c in loads} for k in states}
        return a


def test_a_square_root_in_the_load_gets_lines_where_it_bends():
    """A delay that grows like a square root of the load (slow inputs) and linearly in
    the slew: the first load interval gets its lines; the slew intervals, linear, are
    probed (the first one is coarse) but get none; every kit point stays."""
    oracle = Oracle({0: lambda s, c: 0.02 + 0.1 * s + 1.2 * np.sqrt(c)})
    arc = oracle.arc()
    refine.refine("cell", [arc], oracle)
    assert set(KIT_LOADS) < set(arc.loads) and arc.slews == KIT_SLEWS
    assert [c for c in arc.loads if c < 0.0234] == [0.001, 0.003839, 0.01049]
    assert ("index_1", 0.0186, 0.0966) in arc.settled
    assert arc.added == 2 * 7 + 7  # two columns, and the slew line probed at every kit load
    # the refined table meets the bound at every cell's midpoint
    v = np.array([[oracle.functions[0](s, c) for c in arc.loads] for s in arc.slews])
    for i, j in itertools.product(range(len(arc.slews) - 1), range(len(arc.loads) - 1)):
        s, c = np.mean(arc.slews[i:i + 2]), np.mean(arc.loads[j:j + 2])
        assert miss(bilinear(arc.slews, arc.loads, v, s, c), oracle.functions[0](s, c)) <= 1


def test_a_bilinear_surface_needs_no_line():
    oracle = Oracle({0: lambda s, c: 0.01 + 0.3 * s + 2.0 * c + 5.0 * s * c})
    arc = oracle.arc()
    refine.refine("cell", [arc], oracle)
    assert (arc.slews, arc.loads) == (KIT_SLEWS, KIT_LOADS)
    assert arc.rounds == 1 and arc.worst < 1e-9
    assert [tag for tag, _ in oracle.asked] == ["_r0"]  # one probing round, nothing to fill


def test_refine_simulates_no_point_twice_and_fills_crossings():
    """A bend in both axes' first intervals: a new row and new columns cross at points
    neither line ran; those are run, and nothing is run twice."""
    f = {0: lambda s, c: 0.02 + 1.0 * np.sqrt(s) + 1.2 * np.sqrt(c)}
    oracle = Oracle(f)
    arc = oracle.arc()
    refine.refine("cell", [arc], oracle)
    assert arc.slews[1] == 0.04611 and arc.loads[1:3] == [0.003839, 0.01049]
    seen = [p for _, asked in oracle.asked for p in asked[0]]
    assert len(seen) == len(set(seen))
    assert set(itertools.product(arc.slews, arc.loads)) <= set(arc.sims[0])
    assert arc.added == len(seen)


def _one_interval_arc(value_at_line: float, ends: float, states=None) -> tuple[Arc, Oracle]:
    """A table flat at `ends` but for a bump to `value_at_line` at the first load
    interval's candidate lines (ns)."""
    lines = set(candidate_lines(KIT_LOADS[0], KIT_LOADS[1]))
    oracle = Oracle(states or {0: lambda s, c: value_at_line if c in lines else ends})
    return oracle.arc(slews=KIT_SLEWS[1:]), oracle


def _at_line(ends: float, kind: str, side: int, factor: float) -> float:
    """The value at the line that misses the interpolated `ends` by `factor` times the
    bound, which is of the simulated value: max(REL * |value|, ABS)."""
    if kind == "relative":
        return ends / (1 - side * factor * REL)
    return ends + side * factor * ABS


@pytest.mark.parametrize("ends,kind", [(1.0, "relative"), (0.01, "absolute")])
@pytest.mark.parametrize("side", [+1, -1])
def test_a_line_just_past_the_bound_is_inserted_just_inside_it_settles(ends, kind, side):
    """The bound max(REL, ABS) at a line, relative (1 ns: 5 %) and absolute (10 ps: 2 ps),
    the simulated value above and below the interpolated one."""
    lines = candidate_lines(KIT_LOADS[0], KIT_LOADS[1])
    for factor, inserted in ((1.01, True), (0.99, False)):
        value = _at_line(ends, kind, side, factor)
        assert miss(ends, value) == pytest.approx(factor)
        arc, oracle = _one_interval_arc(value, ends)
        refine.refine("cell", [arc], oracle, rounds=1)
        assert (lines[0] in arc.loads) == inserted, (kind, side, factor)
        assert (("index_2", KIT_LOADS[0], KIT_LOADS[1]) in arc.settled) != inserted


@pytest.mark.parametrize("where", [1, -1])
def test_the_line_that_misses_at_one_point_alone_inserts(where):
    """Every point of a line counts: only its first (or only its last) slew's point misses."""
    lines = set(candidate_lines(KIT_LOADS[0], KIT_LOADS[1]))
    oracle = Oracle({0: lambda s, c: 2.0 if (c in lines and s == KIT_SLEWS[where]) else 1.0})
    arc = oracle.arc(slews=KIT_SLEWS[1:])
    refine.refine("cell", [arc], oracle)
    assert set(lines) < set(arc.loads)


@pytest.mark.parametrize("which", [0, 1])
def test_one_of_an_intervals_lines_missing_inserts_them_all(which):
    """The first load interval has two candidate lines: either one missing alone inserts both."""
    lines = candidate_lines(KIT_LOADS[0], KIT_LOADS[1])
    oracle = Oracle({0: lambda s, c: 2.0 if c == lines[which] else 1.0})
    arc = oracle.arc(slews=KIT_SLEWS[1:])
    refine.refine("cell", [arc], oracle)
    assert set(lines) < set(arc.loads)


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_the_worst_settled_miss_is_the_largest(order):
    """The miss refine reports of the lines it settled is the largest of them: two
    intervals (the first load and the first slew interval) settle at 0.3 and 0.7 of the
    bound, in either order."""
    load_line, slew_line = candidate_lines(KIT_LOADS[0], KIT_LOADS[1]), candidate_lines(KIT_SLEWS[0], KIT_SLEWS[1])

    def f(s, c):
        if c in load_line:
            return _at_line(1.0, "relative", 1, order[0])
        if s in slew_line:
            return _at_line(1.0, "relative", 1, order[1])
        return 1.0
    oracle = Oracle({0: f})
    arc = oracle.arc()
    refine.refine("cell", [arc], oracle)
    assert (arc.slews, arc.loads) == (KIT_SLEWS, KIT_LOADS)
    assert arc.worst == pytest.approx(0.7, rel=1e-6)


@pytest.mark.parametrize("bumped", [0, 1])
def test_a_group_is_refined_as_the_worst_of_its_states(bumped):
    """A group's table is the worst (largest) of its states: one state bumps at the lines
    and lies above the other, which is flat and lower. Judged as the group's worst
    table (no single state is written), the bump must insert the lines; the least of the
    states would show none. Either state may be the bumped one."""
    lines = set(candidate_lines(KIT_LOADS[0], KIT_LOADS[1]))
    high = lambda s, c: 1.2 if c in lines else 1.0  # noqa: E731
    low = lambda s, c: 0.5  # noqa: E731
    oracle = Oracle({bumped: high, 1 - bumped: low})
    arc = oracle.arc(groups=[(0, 1)], slews=KIT_SLEWS[1:])
    refine.refine("cell", [arc], oracle)
    assert lines < set(arc.loads)
    # the lower state bumping below the higher one is hidden in the worst
    oracle = Oracle({bumped: lambda s, c: 1.0, 1 - bumped: lambda s, c: 0.9 if c in lines else 0.5})
    arc = oracle.arc(groups=[(0, 1)], slews=KIT_SLEWS[1:])
    refine.refine("cell", [arc], oracle)
    assert not lines & set(arc.loads)


def test_value_is_the_worst_of_the_states_in_either_order():
    oracle = Oracle({0: lambda s, c: 1.0, 1: lambda s, c: 2.0})
    arc = oracle.arc()
    p = (KIT_SLEWS[0], KIT_LOADS[0])
    assert arc.value((0, 1), "cell_rise", p) == arc.value((1, 0), "cell_rise", p) == 2.0


def test_an_interval_still_missing_at_the_count_limit_is_an_error():
    """A bend no number of lines resolves (a step just above the lightest load, across an
    interval so coarse that each round's first part is coarse again): after the rounds,
    an error naming the cell, the arc, the table and the point."""
    oracle = Oracle({0: lambda s, c: 0.02 if c == 1e-6 else 1.0})
    arc = oracle.arc(slews=[1.0, 1.5], loads=[1e-6, 1.0])
    with pytest.raises(IrvaError) as e:
        refine.refine("sg13g2_x", [arc], oracle, rounds=2)
    assert e.value.cell == "sg13g2_x" and e.value.step == "refine A->Y"
    assert "after 2 rounds" in e.value.message and "of states" in e.value.message
    assert "slew" in e.value.message and "load" in e.value.message


def test_every_arc_of_a_cell_is_refined_in_the_same_rounds():
    """Two arcs: their probes go to one simulate call per round."""
    oracle = Oracle({0: lambda s, c: 0.02 + np.sqrt(c), 1: lambda s, c: 0.01 + s + c})
    a = Arc("A->Y", [0], [(0,)], list(KIT_SLEWS), list(KIT_LOADS))
    b = Arc("B->Y", [1], [(1,)], list(KIT_SLEWS), list(KIT_LOADS))
    for arc, k in ((a, 0), (b, 1)):
        arc.sims = {k: {(s, c): _timing(oracle.functions[k](s, c)) for s in KIT_SLEWS for c in KIT_LOADS}}
    refine.refine("cell", [a, b], oracle)
    assert set(oracle.asked[0][1]) == {0, 1}
    assert len(a.loads) > len(b.loads) == len(KIT_LOADS)


@pytest.mark.parametrize("garble", ["missing", "nan"])
def test_a_line_point_missing_or_not_a_number_is_an_error(garble):
    """A candidate line's point that the simulation did not return, or returned as NaN,
    cannot be judged: an error naming the arc and the point, never a settled interval."""
    lines = candidate_lines(KIT_LOADS[0], KIT_LOADS[1])
    oracle = Oracle({0: lambda s, c: 1.0})

    def simulate(asked, tag):
        got = oracle(asked, tag)
        point = (KIT_SLEWS[2], lines[0])
        if garble == "missing":
            del got[0][point]
        else:
            got[0][point] = {name: float("nan") for name in refine.TIMING}
        return got
    arc = oracle.arc()
    with pytest.raises(IrvaError) as e:
        refine.refine("sg13g2_x", [arc], simulate)
    assert (e.value.cell, e.value.step) == ("sg13g2_x", "refine A->Y")
    assert "state 0" in e.value.message and "load 0.003839 pF" in e.value.message
    assert ("index_2", KIT_LOADS[0], KIT_LOADS[1]) not in arc.settled
