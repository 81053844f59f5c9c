"""The pass/fail decisions of the sign-off checks, as small pure functions.

Each gate takes measured values and a bound read from the spec (`spec.SPEC`) by its
caller, and returns a `Verdict`. A gate never reads the spec itself and holds no
bound of its own, so a check and its test decide with the same function and the
same number. A figure that is not a number (a missing path, a zero reference) fails.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Verdict:
    passed: bool
    figure: float  # what was measured, in the unit of `bound`
    bound: float
    text: str  # one line, for a report or an assertion message


def _values(x, what: str) -> np.ndarray:
    """Floats from a number, a sequence or an array; None (nothing measured) is NaN."""
    a = np.asarray([np.nan if v is None else v for v in np.ravel(np.asarray(x, dtype=object))],
                   dtype=float)
    if a.size == 0:
        raise ValueError(f"{what}: nothing to judge")
    return a


def _verdict(figure: float, bound: float, text: str) -> Verdict:
    passed = bool(np.isfinite(figure) and figure <= bound)
    return Verdict(passed, figure, bound, f"{text}: {'ok' if passed else 'OVER'}")


def _not_finite(errors, e: np.ndarray, what: str) -> str:
    """The points of `e` (the values of `errors`, as given: a table keeps its rows and
    columns) that are no finite number, named; empty when there are none."""
    bad = np.flatnonzero(~np.isfinite(e))
    if bad.size == 0:
        return ""
    shape = np.shape(errors) if isinstance(errors, np.ndarray) and np.size(errors) == e.size else e.shape
    at = [str(tuple(int(i) for i in np.unravel_index(k, shape))) if len(shape) > 1 else str(int(k))
          for k in bad[:5]]
    more = f" and {bad.size - 5} more" if bad.size > 5 else ""
    return (f"{bad.size} of {e.size} {what} no finite number (a reference of zero, or a value "
            "that is not a number): "
            + ", ".join(f"point {a} {e[k]:g}" for a, k in zip(at, bad)) + more)


def median_gate(errors, bound: float, what: str = "median") -> Verdict:
    """Median |relative error| (errors as ours / reference - 1) within `bound`: the
    shipped-table comparison per arc class (delay, slew, power) and per table. A point
    whose error is no finite number (its reference zero or not a number) fails the gate,
    named, whatever the median of the others."""
    e = _values(errors, what)
    figure = float(np.median(np.abs(e)))
    text = f"{what}: median |error| {figure * 100:.2f} % over {e.size} points, bound {bound * 100:g} %"
    bad = _not_finite(errors, e, "errors are")
    if bad:
        figure = np.inf
        if e.size > 1:  # a single point's error is the median the text shows
            text += f"; {bad}"
    return _verdict(figure, bound, text)


def leakage_gate(ours, shipped, bound: float, what: str = "leakage") -> Verdict:
    """Median |ours / shipped - 1| over a cell's leakage states within `bound`. A
    shipped state of zero leakage or none that is a number fails the gate, named: no
    relative error can be formed against it."""
    mine, ref = _values(ours, what), _values(shipped, what)
    if mine.shape != ref.shape:
        raise ValueError(f"{what}: {mine.size} values against {ref.size} shipped")
    with np.errstate(divide="ignore", invalid="ignore"):
        v = median_gate(mine / ref - 1.0, bound, what)
    zero = [k for k, r in enumerate(ref) if not (np.isfinite(r) and r != 0)]
    if not zero:
        return v
    named = ", ".join(f"state {k} {ref[k]:g}" for k in zero)
    return _verdict(np.inf, bound, f"{v.text.removesuffix(': OVER')}; shipped leakage of zero or no "
                                   f"number at {named}")


def zero_gate(ours, bound: float, what: str = "of zero", at: list[str] | None = None) -> Verdict:
    """|ours| within an absolute `bound` where the reference is exactly 0 (a filler's
    leakage: no relative error can be formed against 0): the figure is the largest |ours|,
    in the unit of `bound`; a bound of 0 asks for exact equality. A value that is no
    number fails. `at` names each value (its state)."""
    mine = _values(ours, what)
    figure = float(np.inf if np.isnan(mine).any() else np.max(np.abs(mine)))
    kind = "exactly 0" if bound == 0 else f"|ours| at most {bound:g}"
    names = at if at is not None and len(at) == mine.size else [str(k) for k in range(mine.size)]
    return _verdict(figure, bound, f"{what}: reference 0, ours " + ", ".join(f"{v:g} at {n}" for n, v in
                                                                            zip(names, mine))
                    + f", wanted {kind}")


def misses(measured, reference, rel: float, abs_tol: float) -> np.ndarray:
    """|measured - reference| in units of the tolerance max(rel * |reference|, abs_tol):
    a point is within it when its miss is <= 1."""
    m, r = _values(measured, "measured"), _values(reference, "reference")
    if m.shape != r.shape:
        raise ValueError(f"{m.size} measured values against {r.size} references")
    return np.abs(m - r) / np.maximum(rel * np.abs(r), abs_tol)


def worst_case_gate(measured, reference, rel: float, abs_tol: float,
                    what: str = "worst case") -> Verdict:
    """Every point within max(rel * |reference|, abs_tol) of its reference: the
    interpolation check (OpenSTA measured against ngspice, delay or slew, ns).
    The figure is the worst point's miss; the bound is 1 (the tolerance itself)."""
    miss = misses(measured, reference, rel, abs_tol)
    figure = float(np.inf if np.isnan(miss).any() else miss.max())
    return _verdict(figure, 1.0, f"{what}: worst point {figure:.3g} x the tolerance "
                                 f"max({rel * 100:g} %, {abs_tol * 1000:g} ps) over {miss.size} points")


def path_gate(sta, spice, tolerance: float, what: str = "path") -> Verdict:
    """|sta / spice - 1| within `tolerance` on every edge: the whole-path check. An edge
    OpenSTA found no path for (None) has an infinite error."""
    s, ref = _values(sta, what), _values(spice, what)
    if s.shape != ref.shape:
        raise ValueError(f"{what}: {s.size} OpenSTA delays against {ref.size} ngspice delays")
    with np.errstate(divide="ignore", invalid="ignore"):
        err = np.abs(s / ref - 1.0)
    figure = float(np.inf if np.isnan(err).any() else err.max())
    return _verdict(figure, tolerance, f"{what}: largest |OpenSTA / ngspice - 1| "
                                       f"{figure * 100:.2f} % over {err.size} edges, "
                                       f"bound {tolerance * 100:g} %")


def energy_balance_gate(supply, internal, load, balance: float,
                        what: str = "energy balance") -> Verdict:
    """|supply - (internal + load)| / |supply| within `balance` at every sampled point."""
    e_s, e_i, e_l = (_values(v, what) for v in (supply, internal, load))
    if not e_s.shape == e_i.shape == e_l.shape:
        raise ValueError(f"{what}: {e_s.size} supply, {e_i.size} internal, {e_l.size} load energies")
    with np.errstate(divide="ignore", invalid="ignore"):
        err = np.abs(e_s - (e_i + e_l)) / np.abs(e_s)
    figure = float(np.inf if np.isnan(err).any() else err.max())
    return _verdict(figure, balance, f"{what}: worst point {figure * 100:.3f} % over "
                                     f"{err.size} points, bound {balance * 100:g} %")


def within_gate(measured, reference, rel: float, abs_tol: float, unit: str,
                what: str = "within") -> Verdict:
    """Every point within max(rel * |reference|, abs_tol), `abs_tol` in `unit` (the
    device tables against direct ngspice, the solver's leakage against ngspice's).
    The figure is the worst point's miss; the bound is 1 (the tolerance itself)."""
    miss = misses(measured, reference, rel, abs_tol)
    figure = float(np.inf if np.isnan(miss).any() else miss.max())
    return _verdict(figure, 1.0, f"{what}: worst point {figure:.3g} x the tolerance "
                                 f"max({rel * 100:g} %, {abs_tol:g} {unit}) over {miss.size} points")


def rms_gate(errors, bound: float, what: str = "RMS") -> Verdict:
    """The root mean square of relative errors (ours / reference - 1) within `bound`:
    the leakage surface per state over its check points."""
    e = _values(errors, what)
    figure = float(np.sqrt(np.mean(e ** 2)))
    return _verdict(figure, bound, f"{what}: RMS error {figure * 100:.2f} % over {e.size} points, "
                                   f"bound {bound * 100:g} %")


def clean_gate(problems: list[str], what: str) -> Verdict:
    """No problem at all (a Warning or Error line, a step that raised, a cell outside
    the expected ones): the figure is the number of problems, the bound 0."""
    lines = "; ".join(" ".join(p.split()) for p in problems)
    return _verdict(float(len(problems)), 0.0, f"{what}: {len(problems)} problems"
                                               + (f" ({lines})" if lines else ""))


def _ratio(v: Verdict) -> float:
    """An item's figure over its bound, 1 at the limit; over a zero bound, 0 or infinite."""
    if v.bound == 0:
        r = 0.0 if v.figure <= 0 else np.inf
    else:
        with np.errstate(divide="ignore", invalid="ignore"):
            r = np.float64(v.figure) / v.bound
    return float(np.inf if np.isnan(r) else r)


def _named(key: str, v: Verdict) -> str:
    text = v.text.removesuffix(": OVER")
    return text if text.startswith(key) else f"{key}: {text}"


def each_gate(items: dict[str, Verdict], what: str) -> Verdict:
    """Every item passes: a check over several cells, tables, files or designs fails on
    one. The figure is the worst item's figure over its bound (so the bound is 1); the
    text names the items that fail, each with its own text."""
    if not items:
        raise ValueError(f"{what}: nothing to judge")
    ratios = {k: _ratio(v) for k, v in items.items()}
    worst = max(ratios, key=ratios.get)
    over = [_named(k, v) for k, v in items.items() if not v.passed]
    text = (f"{what}: worst {worst}, {ratios[worst]:.4g} x its bound, over {len(items)} items"
            + (f"; failing: {' | '.join(over)}" if over else ""))
    return Verdict(not over, ratios[worst], 1.0, f"{text}: {'OVER' if over else 'ok'}")
