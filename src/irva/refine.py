"""Index refinement: where OpenSTA's bilinear interpolation of a table would miss
ngspice, Irva adds index points to it.

The kit's template is geometric but for its first intervals: its loads step by 1.67
from 23.4 fF (times the drive) to 300 fF, its slews by 1.8 to 2 from 0.0966 ns, but the
first load interval runs from a near-zero 1 fF to 23.4 fF (times the drive) and the
first slew interval from 0.0186 ns to 0.0966 ns. Across the first load interval the
delay of a slow input grows like a square root of the load, and across the first
slew interval a light load's output transition bends; bilinear interpolation there
missed ngspice by up to 3.4 times max(5 %, 2 ps) (reports/interpolation.txt). Every
kit index point stays a table point (so the comparison with the kit's tables, and any
tool that expects the kit's template, are unchanged); each table carries its own
`index_1` and `index_2`, and the template keeps the kit's name and values.

The rule, per arc (one related_pin -> pin: every full side-input state of it shares
one index, so that a group's table can be the worst of its states point by point):

1. An interval of either index is coarse when its last value is more than
   COARSE_RATIO times its first. It is probed with candidate lines: a whole row (a
   slew at every load of the index) or column (a load at every slew) at each point
   that divides it into as many parts as a geometric division would need to make
   each no coarser than COARSE_RATIO, the points evenly spaced in the index value to
   the power SPACING (a fourth root puts them closer to the interval's light end,
   where a square-root bend is sharpest; a part there may stay coarse, and is probed
   in the next round).
2. Where linear interpolation across the interval misses a candidate line's
   simulated value by more than max(REL * |value|, ABS), at any point of the line, in
   any of the four timing tables of any table that may be written (each state, and
   each group's worst of its states), every candidate line of the interval is
   inserted: its points are simulated like every table point, so an inserted line
   costs nothing more. An interval whose lines all meet the bound is settled.
3. The intervals the new lines make are probed the same way in the next round if they
   are still coarse. At most ROUNDS rounds insert lines; an interval still missing
   after them is an error naming the arc, the table and the point.

Intervals no coarser than COARSE_RATIO (the kit's interior ones) are not probed: on
every arc state of bench/interpolation_grid.py's set, bilinear interpolation of the
refined tables meets the bound at every point of a dense grid inside them, the
interior included (reports/interpolation_grid.txt). The interpolation check
(signoff/interpolation.py) draws its points off every index line.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from .errors import IrvaError

# The interpolation bound, spec.toml's [interpolation] (tests/test_spec.py holds them
# equal): |bilinear - ngspice| within max(REL * |ngspice|, ABS), delay and transition.
REL = 0.05
ABS = 0.002  # ns
INDEXES = ("refined", "kit")  # `irva characterize --index`: refined, or the kit's grid alone
COARSE_RATIO = 4.0  # an interval whose last value is more than this times its first is probed
SPACING = 0.25  # candidate lines are evenly spaced in the index value to this power
ROUNDS = 4  # rounds that insert lines; then an interval that still misses is an error
TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
AXES = ("index_1", "index_2")  # input slew (ns), load (pF)

Point = tuple[float, float]  # (slew ns, load pF)
Interval = tuple[str, float, float]  # (axis, first value, last value)


def candidate_lines(a: float, b: float) -> list[float]:
    """The candidate lines of interval [a, b]: none where it is not coarse, else the
    points dividing it into the fewest parts no coarser than COARSE_RATIO (were they
    geometric), evenly spaced in the value to the power SPACING, to 4 significant
    digits (so that the index Liberty writes is the point simulated)."""
    if not 0 < a < b:
        raise ValueError(f"interval [{a}, {b}] is not a positive increasing pair")
    if b <= COARSE_RATIO * a * (1 + 1e-9):
        return []
    parts = math.ceil(math.log(b / a) / math.log(COARSE_RATIO) - 1e-9)
    lo, hi = a ** SPACING, b ** SPACING
    return [float(f"{(lo + (hi - lo) * k / parts) ** (1 / SPACING):.4g}") for k in range(1, parts)]


def axis_position(index: list[float], x: float) -> tuple[int, float]:
    """The interval of `index` that interpolates `x`, and x's fraction along it; beyond
    either end the end interval extrapolates, as OpenSTA's table models do."""
    i = int(np.searchsorted(index, x, side="right")) - 1
    i = min(max(i, 0), len(index) - 2)
    return i, (x - index[i]) / (index[i + 1] - index[i])


def bilinear(index_1: list[float], index_2: list[float], values, x: float, y: float) -> float:
    """A two-axis table at (x, y) as OpenSTA interpolates it: linear in each axis."""
    i, tx = axis_position(index_1, x)
    j, ty = axis_position(index_2, y)
    v = np.asarray(values, dtype=float)
    return float((1 - tx) * (1 - ty) * v[i, j] + tx * (1 - ty) * v[i + 1, j]
                 + (1 - tx) * ty * v[i, j + 1] + tx * ty * v[i + 1, j + 1])


def linear(index: list[float], values, x: float) -> float:
    """A one-axis table at x, as OpenSTA interpolates it."""
    i, t = axis_position(index, x)
    return float((1 - t) * values[i] + t * values[i + 1])


def miss(interpolated: float, simulated: float) -> float:
    """|interpolated - simulated| in units of max(REL * |simulated|, ABS)."""
    return abs(interpolated - simulated) / max(REL * abs(simulated), ABS)


# A point's simulated timing by table name (ns): what refine reads of one state at one point.
Timing = dict[str, float]
# Simulates the points asked of each state, in run folders named by the tag:
# ({state: [points]}, tag) -> {state: {point: Timing}}.
Simulate = Callable[[dict[int, list[Point]], str], dict[int, dict[Point, Timing]]]


@dataclass
class Arc:
    """One related_pin -> pin: the full side-input states it is simulated in, and the
    tables that may be written of it, each the worst of a set of its states."""
    name: str  # "A->Y", for errors and reports
    states: list[int]  # the Simulate keys of its states
    groups: list[tuple[int, ...]]  # the states each writable table is the worst of
    slews: list[float]  # index_1, ns
    loads: list[float]  # index_2, pF
    sims: dict[int, dict[Point, Timing]] = field(default_factory=dict)
    settled: set[Interval] = field(default_factory=set)  # coarse intervals whose lines met the bound
    grid_points: int = 0  # points of the kit's grid, per state (set before refining)
    added: int = 0  # points simulated beyond the kit's grid, per state
    rounds: int = 0  # rounds that probed
    worst: float = 0.0  # the largest miss at a candidate line that was not inserted

    def index(self, axis: str) -> list[float]:
        return self.slews if axis == "index_1" else self.loads

    def line_points(self, axis: str, value: float) -> list[Point]:
        """A whole row (axis index_1: a slew at every load) or column."""
        if axis == "index_1":
            return [(value, c) for c in self.loads]
        return [(s, value) for s in self.slews]

    def value(self, group: tuple[int, ...], name: str, point: Point) -> float:
        """The group's table `name` at a simulated point: the worst of its states. A
        point not simulated, or a value that is not a number, is an error."""
        found = []
        for s in group:
            v = self.sims[s].get(point, {}).get(name)
            if v is None or not math.isfinite(v):
                raise ValueError(f"state {s} has {'no' if v is None else 'no finite'} {name} at slew "
                                 f"{point[0]:.4g} ns, load {point[1]:.4g} pF")
            found.append(v)
        return max(found)

    def coarse(self) -> list[tuple[Interval, list[float]]]:
        """The coarse intervals not settled yet, with their candidate lines."""
        out = []
        for axis in AXES:
            x = self.index(axis)
            for a, b in zip(x, x[1:]):
                lines = candidate_lines(a, b)
                if lines and (axis, a, b) not in self.settled:
                    out.append(((axis, a, b), lines))
        return out

    def missing(self, points: list[Point]) -> dict[int, list[Point]]:
        """The points not simulated yet, per state."""
        out = {s: [p for p in dict.fromkeys(points) if p not in self.sims[s]] for s in self.states}
        return {s: ps for s, ps in out.items() if ps}


def line_miss(arc: Arc, interval: Interval, value: float) -> tuple[float, str]:
    """The largest miss of linear interpolation across `interval` at its candidate line
    `value`, over the line's points and every writable table, and where."""
    axis, a, b = interval
    worst, where = 0.0, ""
    for point, group, name in itertools.product(arc.line_points(axis, value), arc.groups, TIMING):
        ends = [(a, point[1]), (b, point[1])] if axis == "index_1" else [(point[0], a), (point[0], b)]
        m = miss(linear([a, b], [arc.value(group, name, e) for e in ends], value),
                 arc.value(group, name, point))
        if m > worst:
            worst = m
            where = f"{name} of states {list(group)} at slew {point[0]:.4g} ns, load {point[1]:.4g} pF"
    return worst, where


def _simulate(arcs: list[Arc], asked: list[dict[int, list[Point]]], simulate: Simulate, tag: str) -> None:
    """Simulate what each arc asks, every arc's states at once; count the points."""
    flat, owner = {}, {}
    for a, (arc, want) in enumerate(zip(arcs, asked)):
        for s, pts in want.items():
            flat[s], owner[s] = pts, a
        if want:
            arc.added += max(len(p) for p in want.values())
    if not flat:
        return
    for s, got in simulate(flat, tag).items():
        arcs[owner[s]].sims[s].update(got)


def refine(cell: str, arcs: list[Arc], simulate: Simulate, rounds: int = ROUNDS) -> None:
    """Refine every arc's index (see the module's rule). Each arc's `sims` must hold its
    kit grid already; its `slews` and `loads` grow in place."""
    for r in range(rounds + 1):
        todo = {id(a): a.coarse() for a in arcs}
        live = [a for a in arcs if todo[id(a)]]
        if not live:
            return
        asked = [a.missing([p for (axis, _, _), lines in todo[id(a)] for v in lines
                            for p in a.line_points(axis, v)]) for a in live]
        _simulate(live, asked, simulate, f"_r{r}")
        grow = {}
        for a in live:
            a.rounds = r + 1
            new = {axis: set() for axis in AXES}
            for interval, lines in todo[id(a)]:
                try:
                    found = [line_miss(a, interval, v) for v in lines]
                except ValueError as e:
                    raise IrvaError(cell, f"refine {a.name}", str(e)) from None
                m, where = max(found)
                if m <= 1:
                    a.settled.add(interval)
                    a.worst = max(a.worst, m)
                elif r == rounds:
                    raise IrvaError(cell, f"refine {a.name}",
                                    f"{where}: linear interpolation across {interval[0]} "
                                    f"[{interval[1]:.4g}, {interval[2]:.4g}] still misses it by {m:.2f} x "
                                    f"max({REL * 100:g} %, {ABS * 1000:g} ps) after {rounds} rounds "
                                    f"of index refinement")
                else:
                    new[interval[0]].update(lines)
            grow[id(a)] = (sorted(set(a.slews) | new["index_1"]), sorted(set(a.loads) | new["index_2"]))
        # an inserted row and an inserted column of one round cross at a point not run yet
        _simulate(live, [a.missing(list(itertools.product(*grow[id(a)]))) for a in live], simulate, f"_r{r}x")
        for a in live:
            a.slews, a.loads = grow[id(a)]
