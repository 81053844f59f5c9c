"""A cell's table grid: the kit template's slews, and its loads scaled by the cell's
drive, the drive being derived from the netlist.

Drive rule: for an output pin, the devices whose channel touches it are grouped into
parallel legs (same type, same gate net, same far net; widths of a leg's devices and
fingers added, times m). The widest nmos leg over the x1 inverter's nmos width and the
widest pmos leg over its pmos width are the two strengths; the drive is the smaller,
rounded to the nearest whole number, at least 1. The load index is then the template's
`index_2` with every value but the first (the near-zero load) multiplied by the drive,
as the kit's own drive-scaled tables are; `max_capacitance` is its last value.
"""
from __future__ import annotations

from collections import defaultdict

from .errors import IrvaError
from .netlist import Subckt

UNIT_INVERTER = "sg13g2_inv_1"  # the kit's x1 inverter: the unit of drive


def leg_widths(sub: Subckt, output: str) -> dict[str, float]:
    """Widest parallel leg (m) per device type among the devices on `output`."""
    legs: dict[tuple, float] = defaultdict(float)
    for t in sub.devices:
        if output not in (t.d, t.s):
            continue
        far = t.s if t.d == output else t.d
        legs[(t.type, t.g, far)] += t.w * t.m
    widest = {}
    for (kind, _, _), w in legs.items():
        widest[kind] = max(widest.get(kind, 0.0), w)
    return widest


def unit_widths(unit: Subckt) -> dict[str, float]:
    """nmos and pmos width of the x1 inverter."""
    outs = [p for p in unit.pins if p not in {t.g for t in unit.devices}
            and p not in {t.b for t in unit.devices}]
    if len(outs) != 1:
        raise IrvaError(unit.name, "grid", "the x1 inverter must have one output")
    w = leg_widths(unit, outs[0])
    if set(w) != {"nmos", "pmos"}:
        raise IrvaError(unit.name, "grid", "the x1 inverter needs one nmos and one pmos on its output")
    return w


def drive_strength(sub: Subckt, output: str, unit: dict[str, float]) -> int:
    """The cell's drive on `output` in x1 inverters (see the module's rule)."""
    w = leg_widths(sub, output)
    if set(w) != {"nmos", "pmos"}:
        raise IrvaError(sub.name, "grid", f"output {output} is not driven by both an nmos and a pmos")
    ratio = min(w["nmos"] / unit["nmos"], w["pmos"] / unit["pmos"])
    return max(1, int(round(ratio)))


def load_index(template_loads: list[float], drive: float) -> list[float]:
    """The template's index_2 scaled by `drive`, its first (near-zero) load kept."""
    return [template_loads[0]] + [round(c * drive, 9) for c in template_loads[1:]]


def template_points(template: list[float], own: list[float], scaled: bool) -> list[float]:
    """The template's points as a table with its own index holds them: the template's
    values, or for a load index (`scaled`) scaled by the drive the table's last load
    shows (its last over the template's last)."""
    return load_index(template, own[-1] / template[-1]) if scaled else list(template)


def positions(index: list[float], points: list[float], rel: float = 1e-6) -> list[int]:
    """Where each of `points` sits in `index` (within `rel`, the 6 digits Liberty is
    written to); a point that is none of the index's values is a ValueError."""
    at = [min(range(len(index)), key=lambda k: abs(index[k] - v)) for v in points]
    missing = [v for k, v in zip(at, points) if abs(index[k] - v) > rel * abs(v)]
    if missing:
        raise ValueError(f"{missing} are not points of the index {index}")
    return at
