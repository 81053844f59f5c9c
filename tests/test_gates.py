"""Every sign-off gate at its limit: a value just past it, on each side, fails; one
just inside passes. The bounds are the spec's, so a changed spec moves the cases."""
from __future__ import annotations

import numpy as np
import pytest

from irva.signoff.gates import (Verdict, clean_gate, each_gate, energy_balance_gate, leakage_gate,
                                median_gate, misses, path_gate, worst_case_gate)
from irva.signoff.spec import SPEC

# how far past (or inside) a limit a case sits, as a fraction of the limit
STEPS = [0.004, 0.01]
SHIPPED = [(which, kind) for which in ("plain", "extracted") for kind in ("delay", "slew", "power", "hidden")]
INTERP = SPEC["interpolation"]


def _judged(v: Verdict, passed: bool):
    assert isinstance(v, Verdict)
    assert v.passed is passed, v.text
    assert ("ok" if passed else "OVER") in v.text


# ---------------------------------------------------------------- median: delay, slew, power

def _around(m: float) -> np.ndarray:
    """Errors whose median |error| is |m|, with the sign of m, and the rest on either side."""
    s = np.sign(m) or 1.0
    return np.array([0.0, -0.01 * s, m, 3 * m, -0.9 * s])


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("which,kind", SHIPPED)
def test_median_gate_just_past_fails(which, kind, step):
    bound = SPEC["shipped"][which][kind]
    for sign in (+1, -1):
        _judged(median_gate(_around(sign * bound * (1 + step)), bound, kind), False)


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("which,kind", SHIPPED)
def test_median_gate_just_inside_passes(which, kind, step):
    bound = SPEC["shipped"][which][kind]
    for sign in (+1, -1):
        v = median_gate(_around(sign * bound * (1 - step)), bound, kind)
        _judged(v, True)
        assert v.figure == pytest.approx(bound * (1 - step))
        assert v.bound == bound


@pytest.mark.parametrize("which,kind", SHIPPED)
def test_median_gate_at_the_bound_passes_and_ignores_outliers(which, kind):
    """The bound is inclusive, and it bounds the median, not the worst point."""
    bound = SPEC["shipped"][which][kind]
    _judged(median_gate([bound, -bound, bound], bound, kind), True)
    _judged(median_gate([0.0, 0.0, 50 * bound], bound, kind), True)
    _judged(median_gate(np.full((7, 7), -bound * 1.01), bound, kind), False)  # a whole table


def test_median_gate_refuses_nothing_and_fails_nan():
    with pytest.raises(ValueError):
        median_gate([], SPEC["shipped"]["plain"]["delay"])
    _judged(median_gate([np.nan, 0.0, 0.0], SPEC["shipped"]["plain"]["delay"]), False)


# ---------------------------------------------------------------- leakage, per state

@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("which", ["plain", "extracted"])
def test_leakage_gate_each_side(which, step):
    bound = SPEC["shipped"][which]["leakage"]
    shipped = np.array([40.7, 79.5, 12.25, 150.0])  # pW, a cell's states
    for sign in (+1, -1):
        _judged(leakage_gate(shipped * (1 + sign * bound * (1 + step)), shipped, bound), False)
        _judged(leakage_gate(shipped * (1 + sign * bound * (1 - step)), shipped, bound), True)
    # the median over the states: one state far off alone does not fail the cell
    one_off = shipped.copy()
    one_off[0] *= 10
    _judged(leakage_gate(one_off, shipped, bound), True)
    _judged(leakage_gate(shipped, np.zeros_like(shipped), bound), False)



@pytest.mark.parametrize("value", [0.0, np.nan, np.inf])
@pytest.mark.parametrize("which", ["plain", "extracted"])
def test_leakage_gate_one_reference_of_zero_fails_naming_it(which, value):
    """One shipped state of zero leakage (or none that is a number) among states well
    inside: no relative error can be formed against it, so the gate fails, naming the
    state, though the median of the others is inside; the same states with that one
    a number pass."""
    bound = SPEC["shipped"][which]["leakage"]
    shipped = np.array([40.7, 79.5, 12.25, 150.0, 8.1])
    ours = shipped * (1 + 0.5 * bound)
    _judged(leakage_gate(ours, shipped, bound, "cell"), True)
    ref = shipped.copy()
    ref[2] = value
    v = leakage_gate(ours, ref, bound, "cell")
    _judged(v, False)
    assert v.figure == np.inf and "state 2" in v.text, v.text


@pytest.mark.parametrize("value", [np.inf, -np.inf, np.nan])
def test_median_gate_one_error_not_a_number_fails_naming_it(value):
    """One point of a table whose error is no finite number (its reference zero) among
    points well inside fails the gate, naming the point by row and column, though the
    median is inside; the same table without it passes."""
    bound = SPEC["shipped"]["plain"]["delay"]
    table = np.full((7, 7), 0.5 * bound)
    _judged(median_gate(table, bound, "A->Y cell_rise"), True)
    table[1, 2] = value
    v = median_gate(table, bound, "A->Y cell_rise")
    _judged(v, False)
    assert v.figure == np.inf and "point (1, 2)" in v.text, v.text
    v = median_gate(list(table.ravel()), bound, "points")
    _judged(v, False)
    assert "point 9 " in v.text, v.text


# ---------------------------------------------------------------- worst case: interpolation

def _tolerance(ref: float) -> float:
    return max(INTERP["rel"] * abs(ref), INTERP["abs"])


# a reference where the relative term decides (10x the crossover) and one where the
# absolute term does (a tenth of it), for delay and for slew (ns)
BRANCHES = {
    "relative": 10 * INTERP["abs"] / INTERP["rel"],
    "absolute": 0.1 * INTERP["abs"] / INTERP["rel"],
}


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("kind", ["delay", "slew"])
@pytest.mark.parametrize("branch", sorted(BRANCHES))
def test_worst_case_gate_one_point_past_fails(branch, kind, step):
    ref = BRANCHES[branch]
    if branch == "relative":
        assert INTERP["rel"] * ref > INTERP["abs"]
    else:
        assert INTERP["rel"] * ref < INTERP["abs"]
    good_ref = np.array([ref, 2 * ref, 0.5 * ref])
    good = good_ref.copy()
    for sign in (+1, -1):
        measured = np.append(good, ref + sign * (1 + step) * _tolerance(ref))
        v = worst_case_gate(measured, np.append(good_ref, ref), INTERP["rel"], INTERP["abs"], kind)
        _judged(v, False)
        assert v.figure == pytest.approx(1 + step)


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("kind", ["delay", "slew"])
@pytest.mark.parametrize("branch", sorted(BRANCHES))
def test_worst_case_gate_every_point_inside_passes(branch, kind, step):
    ref = np.array([BRANCHES[branch], -BRANCHES[branch]])
    tol = np.array([_tolerance(r) for r in ref])
    for sign in (+1, -1):
        v = worst_case_gate(ref + sign * (1 - step) * tol, ref, INTERP["rel"], INTERP["abs"], kind)
        _judged(v, True)
        assert v.figure == pytest.approx(1 - step)
        assert v.bound == 1.0


def test_worst_case_gate_is_the_interpolation_points_miss():
    """The gate's miss is the one `interpolation.Point` reports for a point."""
    from irva.signoff.interpolation import Point

    for ref in BRANCHES.values():
        for sta in (ref * 1.07, ref - 0.0031, ref + 0.0005):
            assert misses([sta], [ref], INTERP["rel"], INTERP["abs"])[0] == pytest.approx(Point._miss(sta, ref))
    _judged(worst_case_gate([np.nan], [0.1], INTERP["rel"], INTERP["abs"]), False)


# ---------------------------------------------------------------- path, each edge

@pytest.mark.parametrize("step", STEPS)
def test_path_gate_each_edge_each_side(step):
    tol = SPEC["path"]["tolerance"]
    spice = np.array([0.25, 0.31])  # ns, rise and fall
    for edge in (0, 1):
        for sign in (+1, -1):
            sta = spice.copy()
            sta[edge] *= 1 + sign * tol * (1 + step)
            v = path_gate(sta, spice, tol)
            _judged(v, False)
            assert v.figure == pytest.approx(tol * (1 + step))
            sta = spice * (1 + sign * tol * (1 - step))
            _judged(path_gate(sta, spice, tol), True)


def test_path_gate_no_path_fails():
    tol = SPEC["path"]["tolerance"]
    _judged(path_gate([None, 0.31], [0.25, 0.31], tol), False)
    assert path_gate([None, 0.31], [0.25, 0.31], tol).figure == np.inf


# ---------------------------------------------------------------- energy balance

@pytest.mark.parametrize("step", STEPS)
def test_energy_balance_gate_each_side(step):
    balance = SPEC["energy"]["balance"]
    supply = np.array([2.0e-15, 5.5e-15, 1.2e-14])  # J
    load = 0.4 * supply
    for point in range(supply.size):
        for sign in (+1, -1):
            internal = supply - load
            internal[point] += sign * balance * (1 + step) * supply[point]
            v = energy_balance_gate(supply, internal, load, balance)
            _judged(v, False)
            assert v.figure == pytest.approx(balance * (1 + step))
            internal = supply - load + sign * balance * (1 - step) * supply
            _judged(energy_balance_gate(supply, internal, load, balance), True)
    _judged(energy_balance_gate([0.0], [0.0], [0.0], balance), False)


# ---------------------------------------------------------------- the independent check's gates

def _finding(entry: str, written: float, measured: float, error: float, tolerance: float):
    from irva.signoff.independent import Finding
    return Finding("cell", entry, "where", written, measured, error, tolerance)


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("table,key", [("cell_rise", "delay"), ("fall_transition", "transition"),
                                       ("rise_power", "power")])
def test_independent_table_gate_each_side(table, key, step):
    """A written table value just past |written / independent - 1| on either side fails,
    just inside passes, at the spec's tolerance for its kind."""
    from irva.signoff.independent import _rel, _tolerance

    rel, floor = _tolerance(table)
    assert rel == SPEC["independent"][key]
    measured = 0.0731
    for sign in (+1, -1):
        for factor, passed in ((1 + step, False), (1 - step, True)):
            written = measured * (1 + sign * rel * factor)
            assert _finding(table, written, measured, _rel(written, measured, floor), rel).ok is passed


@pytest.mark.parametrize("step", STEPS)
def test_independent_hidden_power_gate_each_side_and_floor(step):
    """Hidden power: within 2 % or 0.1 fJ (spec.toml), each just past and just inside,
    on a value above and on one below 0.1 fJ / 2 %."""
    from irva.signoff.independent import HIDDEN_FLOOR, _rel

    rel, floor = SPEC["independent"]["hidden_power"], HIDDEN_FLOOR
    assert floor * rel == pytest.approx(SPEC["independent"]["hidden_power_abs"])
    for measured, scale in ((40 * floor, None), (floor / 10, floor)):
        for sign in (+1, -1):
            for factor, passed in ((1 + step, False), (1 - step, True)):
                off = rel * factor * (scale if scale else measured)
                written = measured + sign * off
                assert _finding("hidden rise_power", written, measured,
                                _rel(written, measured, floor), rel).ok is passed


@pytest.mark.parametrize("step", STEPS)
def test_independent_leakage_gate_each_side(step):
    from irva.signoff.independent import _rel

    tol, measured = SPEC["independent"]["leakage"], 123.4
    for sign in (+1, -1):
        for factor, passed in ((1 + step, False), (1 - step, True)):
            written = measured * (1 + sign * tol * factor)
            assert _finding("leakage_power", written, measured, _rel(written, measured), tol).ok is passed


@pytest.mark.parametrize("step", STEPS)
def test_independent_capacitance_gates_each_side(step):
    """A sample just outside the written range, below or above it, fails; a written
    mean just past the range's width from the samples' mean, either way, fails."""
    from irva.signoff.independent import beyond_spread, outside_range

    tol, lo, hi = SPEC["independent"]["capacitance"], 0.0027, 0.0031
    for factor, passed in ((1 + step, False), (1 - step, True)):
        below = lo / (1 + tol * factor)
        above = hi / (1 - tol * factor)
        for x in (below, above):
            assert _finding("capacitance", "range", x, outside_range(x, lo, hi), tol).ok is passed
        measured, spread = 0.0029, hi - lo
        for sign in (+1, -1):
            written = measured + sign * (spread + tol * factor * measured)
            assert _finding("capacitance", written, measured, beyond_spread(written, measured, spread),
                            tol).ok is passed


# ---------------------------------------------------------------- device tables and solver

def _within_cases(rel: float, floor: float, ref_big: float, step: float):
    """(measured, reference, passes) just past and just inside the tolerance
    max(rel * |ref|, floor): above and below a reference where rel decides, and where
    the floor decides."""
    out = []
    for ref in (ref_big, 0.1 * floor / rel):
        tol = max(rel * abs(ref), floor)
        for sign in (+1, -1):
            out.append((ref + sign * tol * (1 + step), ref, False))
            out.append((ref + sign * tol * (1 - step), ref, True))
    return out


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("kind", ["current", "cap"])
def test_device_table_gate_each_side(kind, step):
    from irva.signoff.gates import within_gate
    spec = SPEC["devices"]
    rel, floor = spec[f"{kind}_rel"], spec[f"{kind}_abs"]
    for measured, reference, passed in _within_cases(rel, floor, 1e4 * floor, step):
        _judged(within_gate([measured, reference], [reference, reference], rel, floor, "x"), passed)


@pytest.mark.parametrize("step", STEPS)
def test_solver_leakage_gate_each_side(step):
    from irva.signoff.devices import leakage_gate
    spec, vdd = SPEC["solver"], 1.2
    floor = spec["leakage_abs_current"] * vdd / 1e-12  # pW
    for measured, reference, passed in _within_cases(spec["leakage_rel"], floor, 900.0, step):
        _judged(leakage_gate([measured, 50.0], [reference, 50.0], vdd, "leakage"), passed)


# ---------------------------------------------------------------- over several items

@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("which,kind", SHIPPED)
def test_each_gate_one_item_at_its_limit(which, kind, step):
    """Items comfortably inside and one just past its bound, on either side: the whole
    fails, naming that item alone, its figure the item's over its bound; just inside
    passes."""
    bound = SPEC["shipped"][which][kind]
    inside = {f"cell{k}": median_gate(_around(0.3 * bound * (-1) ** k), bound, kind) for k in range(4)}
    for sign in (+1, -1):
        for factor, passed in ((1 + step, False), (1 - step, True)):
            one = median_gate(_around(sign * bound * factor), bound, kind)
            v = each_gate({**inside, "planted": one}, kind)
            _judged(v, passed)
            assert v.figure == pytest.approx(factor) and v.bound == 1.0
            assert passed or v.text.split("; failing: ")[1].startswith(f"planted: {kind}: median |error| "
                                                                      f"{bound * factor * 100:.2f} %")
            assert "cell" not in v.text.split("failing")[-1]


def test_each_gate_refuses_nothing_and_fails_nan():
    bound = SPEC["shipped"]["plain"]["delay"]
    with pytest.raises(ValueError):
        each_gate({}, "cells")
    items = {"a": median_gate([0.0], bound), "b": median_gate([np.nan], bound)}
    v = each_gate(items, "cells")
    _judged(v, False)
    assert v.figure == np.inf and v.text.endswith("failing: b: median: median |error| nan % over 1 points, "
                                                  "bound 25 %: OVER")


def test_clean_gate_fails_on_one_problem():
    _judged(clean_gate([], "read"), True)
    v = clean_gate(["Warning: x.lib line 3, syntax"], "read")
    _judged(v, False)
    assert v.figure == 1 and "x.lib line 3" in v.text
    _judged(each_gate({"a": clean_gate([], "a"), "b": v}, "reads"), False)


# ---------------------------------------------------------------- the specification's items

# (spec table, relative key, absolute floor key or None, unit): the within-gates of
# tests/test_specification.py, each at the spec's bound
WITHIN = [("independent", "delay", None, "ns"), ("independent", "transition", None, "ns"),
          ("independent", "power", None, "pJ"),
          ("independent", "power", "power_abs", "pJ"), ("independent", "hidden_power", "hidden_power_abs", "pJ"),
          ("energy_window", "change", "change_floor", "pJ"),
          ("solver", "transient_rel", "transient_abs", "ns"), ("solver", "energy_rel", "energy_abs", "pJ"),
          ("surface", "worst", None, "pW")]


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("table,rel,floor,unit", WITHIN)
def test_specification_within_gate_each_side(table, rel, floor, unit, step):
    from irva.signoff.gates import within_gate
    r, f = SPEC[table][rel], SPEC[table][floor] if floor else 0.0
    big = 1e4 * f if f else 1.0
    cases = _within_cases(r, f, big, step) if f else [
        (big + sign * r * big * factor, big, factor < 1)
        for sign in (+1, -1) for factor in (1 + step, 1 - step)]
    for measured, reference, passed in cases:
        _judged(within_gate([measured, reference], [reference, reference], r, f, unit), passed)


@pytest.mark.parametrize("step", STEPS)
def test_rms_gate_each_side(step):
    from irva.signoff.gates import rms_gate
    bound = SPEC["surface"]["rms"]
    shape = np.array([1.0, -1.0, 0.5, -0.2])
    unit = shape / np.sqrt(np.mean(shape ** 2))  # RMS 1
    for sign in (+1, -1):
        v = rms_gate(sign * unit * bound * (1 + step), bound, "state")
        _judged(v, False)
        assert v.figure == pytest.approx(bound * (1 + step))
        _judged(rms_gate(sign * unit * bound * (1 - step), bound, "state"), True)
    _judged(rms_gate([np.nan, 0.0], bound), False)


# ---------------------------------------------------------------- the check's hidden-power window

def _hidden_edge(node_off: float, tail_share: float):
    """A synthetic hidden edge (instance 0, input rising; instance 1, its partner, falling)
    over a 1 us window: 1 fC through VSS early in the window; through VDD a constant
    current beyond the leakage (the partner's first point) that draws `tail_share` of the
    edge's charge in the window's last fifth; the internal node `node_off` V from the
    partner's first point at the end."""
    from irva.signoff.independent import Conditions, Edge, EdgeDeck, Waves

    vdd, t0, span, q = 1.2, 20e-12, 1e-6, 1e-15
    cond = Conditions(vdd=vdd, temp=25.0, mos_section="mos_tt", th_in=0.5, th_out=0.5, slew_lo=0.2,
                      slew_hi=0.8, derate=1.0, time=1e-9, cap=1e-12, energy=1e-12, leakage=1e-12)
    edges = (Edge("A", (("B", 1),), "rise", 0.01, 0.001), Edge("A", (("B", 1),), "fall", 0.01, 0.001))
    deck = EdgeDeck("kit", cond, "cell", "cell.spice", ("A", "B", "Y", "VDD", "VSS"), "VDD", "VSS", ("Y",),
                    ("n1",), edges, 1, True, "run")
    t = np.concatenate([[0.0], t0 + np.linspace(0.0, span, 1001)])
    static = 3e-12
    # the last fifth's share of |tail| / (|all| + q) with a constant current c: (c/5) / (c + q)
    c = np.sign(tail_share) * abs(tail_share) * q / (0.2 - abs(tail_share)) / span
    bump = np.interp(t, [0, t0, t0 + 0.1 * span, t0 + 0.2 * span, 1], [0, 0, 2 * q / (0.2 * span), 0, 0])
    waves = Waves({"time": t, "v(in_0)": np.interp(t, [0, t0, t0 + 1e-11, 1], [0, 0, vdd, vdd]),
                   "v(in_1)": np.interp(t, [0, t0, t0 + 1e-11, 1], [vdd, vdd, 0, 0]),
                   "i(vdd_0)": -(static + np.where(t >= t0, c, 0.0)), "i(vdd_1)": np.full_like(t, -static),
                   "i(vss_0)": static + bump, "i(vss_1)": np.full_like(t, static),
                   "i(vin_0)": np.zeros_like(t), "i(vin_1)": np.zeros_like(t),
                   "v(o0_y)": np.full_like(t, vdd), "v(o1_y)": np.full_like(t, vdd),
                   "v(x0.n1)": np.interp(t, [0, t0, t0 + span], [0.2, 0.9, 0.5 + node_off]),
                   "v(x1.n1)": np.full_like(t, 0.5)})
    return deck, waves, t0, span


@pytest.mark.parametrize("step", STEPS)
def test_independent_hidden_window_limits_each_side(step):
    """The check's hidden edge is back at DC only with every internal node within
    hidden_node of the partner's first point, above or below, and the last fifth drawing
    under tail of the edge's charge beyond the leakage, either way (spec.toml)."""
    from irva.signoff.independent import measure_edge

    window = SPEC["independent"]["window"]
    node, tail = window["hidden_node"], window["tail"]
    for sign in (+1, -1):
        for off, share, settled in ((sign * node * (1 + step), 0.0, False),
                                    (sign * node * (1 - step), 0.0, True),
                                    (0.0, sign * tail * (1 + step), False),
                                    (0.0, sign * tail * (1 - step), True)):
            deck, waves, t0, span = _hidden_edge(off, share)
            result, ok = measure_edge(deck, 0, waves, t0, span)
            assert ok is settled, (off, share)
            q_vdd = np.sign(share) * abs(share) * 1e-15 / (0.2 - abs(share))
            assert result.e_supply == pytest.approx(1.2 * (q_vdd + 1e-15) / 2, rel=1e-9)
