"""The device tables against direct ngspice: operating points off the table's grid,
from a deck of their own (`decks/check_device.sp`), at a fixed seed."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .. import ngspice
from ..errors import IrvaError
from ..numbers import finite_float
from ..kit import Kit
from ..liberty_parse import Group
from ..solver.device import DeviceModel
from ..solver.tables import DeviceTables
from . import gates
from .spec import SPEC

_PRINTED = re.compile(r"^\s*i\((v[dgs])\)\s*=\s*(\S+)\s*$")
_CURRENT_LINE = re.compile(r"^\s*i\(", re.I)  # a line that opens as a printed current does
TERMINALS = ("Id", "Ig", "Is")
PRINTED = ("vd", "vg", "vs")  # the order each point prints its sources' currents in


def off_grid_points(tables: DeviceTables, count: int, seed: int,
                    grid: np.ndarray | None = None) -> np.ndarray:
    """`count` random (Vg, Vd, Vs) in the cube of `grid` (the currents' grid unless
    given), in the device's own frame, none on a grid plane (at least a tenth of a step
    from every one)."""
    rng = np.random.default_rng(seed)
    grid = tables.grid if grid is None else grid
    step = grid[1] - grid[0]
    cells = rng.integers(0, grid.size - 1, size=(count, 3))
    frac = rng.uniform(0.1, 0.9, size=(count, 3))
    return tables.geometry.polarity * (grid[0] + (cells + frac) * step)


def direct_currents(kit: Kit, tables: DeviceTables, temp: float, points: np.ndarray,
                    folder: Path) -> np.ndarray:
    """(Id, Ig, Is) into the device at each point, from ngspice operating points."""
    g = tables.geometry
    lines = []
    for vg, vd, vs in points:
        lines += [f"alter vg dc = ({vg:.9g})", f"alter vd dc = ({vd:.9g})",
                  f"alter vs dc = ({vs:.9g})", "op", "print i(vd) i(vg) i(vs)"]
    deck = ngspice.render("check_device.sp", cell=g.key, model=g.model, geometry=g.spice,
                          mos_lib=kit.models / g.flavour.corner_file, mos_section=tables.section,
                          temp=f"{temp:g}", points="\n".join(lines))
    step = f"device check at {temp:g} C"
    out = ngspice.run(deck, folder, kit, g.key, step)
    return -read_currents(out, len(points), g.key, step, folder)


def read_currents(out: str, count: int, key: str, step: str, folder: Path) -> np.ndarray:
    """The branch currents of i(vd), i(vg), i(vs) that ngspice printed at each of `count`
    points, [point, 3]. A line that opens as a printed current but holds no finite number
    (a garbled line), a current missing, one too many or out of its order is an error
    naming the geometry (`key`), the step and the line; never a current in the wrong
    place, never a NaN."""
    found = []
    for number, line in enumerate(out.splitlines(), 1):
        if not _CURRENT_LINE.match(line):
            continue  # ngspice's own lines between the prints
        m = _PRINTED.match(line)
        value = finite_float(m.group(2)) if m else None
        if value is None:
            raise IrvaError(key, step, f"ngspice's output in {folder} line {number}: {line.strip()[:80]!r} "
                            f"is not a printed current (i(vd), i(vg) or i(vs) = a finite number)")
        k = len(found)
        if m.group(1) != PRINTED[k % 3]:
            raise IrvaError(key, step, f"ngspice's output in {folder} line {number}: i({m.group(1)}) where "
                            f"point {k // 3}'s i({PRINTED[k % 3]}) is due (a current missing or out of order)")
        found.append(value)
    if len(found) != 3 * count:
        raise IrvaError(key, step, f"{len(found)} currents printed for {count} points (in {folder})")
    return np.array(found).reshape(count, 3)


def check_currents(kit: Kit, tables: DeviceTables, temp: float, folder: Path,
                   count: int | None = None) -> tuple[gates.Verdict, np.ndarray]:
    """Interpolated Id, Ig, Is against direct ngspice; -> (verdict, miss per point and
    terminal in units of the tolerance)."""
    spec = SPEC["devices"]
    points = off_grid_points(tables, count or spec["points"], spec["seed"])
    direct = direct_currents(kit, tables, temp, points, folder)
    ours = np.stack(DeviceModel(tables, temp).currents(*points.T), axis=1)
    miss = gates.misses(ours, direct, spec["current_rel"], spec["current_abs"]).reshape(ours.shape)
    return currents_verdict({(tables.geometry.key, temp): (ours, direct)}), miss


def _each_within(pairs: dict[str, tuple], kind: str, unit: str, what: str) -> gates.Verdict:
    """Every (ours, direct) pair within the spec's [devices] `kind`_rel or `kind`_abs."""
    spec = SPEC["devices"]
    return gates.each_gate({k: gates.within_gate(ours, direct, spec[f"{kind}_rel"], spec[f"{kind}_abs"],
                                                 unit, k) for k, (ours, direct) in pairs.items()}, what)


def currents_verdict(currents: dict[tuple[str, float], tuple[np.ndarray, np.ndarray]]) -> gates.Verdict:
    """Interpolated against direct currents (A; columns Id, Ig, Is) per geometry and
    temperature: every terminal's current at every point within the tolerance."""
    return _each_within({f"{g} {name} at {temp:g} C": (np.asarray(ours)[:, k], np.asarray(direct)[:, k])
                         for (g, temp), (ours, direct) in currents.items()
                         for k, name in enumerate(TERMINALS)}, "current", "A", "device currents")


def capacitances_verdict(caps: dict[tuple[str, float], tuple[np.ndarray, np.ndarray]]) -> gates.Verdict:
    """Interpolated against direct C[j][k] (F) per geometry and temperature."""
    return _each_within({f"{g} at {temp:g} C": pair for (g, temp), pair in caps.items()},
                        "cap", "F", "device capacitances")


def leakage_gate(solver_pw, ngspice_pw, vdd: float, what: str) -> gates.Verdict:
    """Solver against ngspice, leakage_power per state (pW): within the spec's share or
    its current bound times VDD."""
    spec = SPEC["solver"]
    return gates.within_gate(solver_pw, ngspice_pw, spec["leakage_rel"],
                             spec["leakage_abs_current"] * vdd / 1e-12, "pW", what)


def leakage_verdict(leakage: dict[tuple[str, float], tuple[list[float], list[float]]],
                    vdd: float) -> gates.Verdict:
    """Solver against ngspice leakage_power (pW) of every state of every cell at every
    temperature: {(cell, temp): (solver, ngspice)}."""
    return gates.each_gate({f"{cell} at {temp:g} C": leakage_gate(ours, theirs, vdd, f"{cell} at {temp:g} C")
                            for (cell, temp), (ours, theirs) in leakage.items()}, "solver leakage")


def library_leakage(lib: Group, cell: str) -> dict[str, float]:
    """A library cell's leakage_power per `when`, pW."""
    if (lib.attr("leakage_power_unit") or "").strip('"') != "1pW":
        raise IrvaError(cell, "solver check", f"library {lib.name}: leakage_power_unit is not 1pW")
    groups = [g for g in lib.sub("cell") if g.name == cell]
    if not groups:
        raise IrvaError(cell, "solver check", f"not in library {lib.name}")
    return {g.attr("when"): float(g.attr("value")) for g in groups[0].sub("leakage_power")}


# ---------------------------------------------------------------- capacitances

CAP_VECTORS = [f"i(vk{k}_{j})" for k in "dgs" for j in "dgsb"]


def off_cap_grid_points(tables: DeviceTables, count: int, seed: int) -> np.ndarray:
    """As `off_grid_points`, on the capacitance grid."""
    return off_grid_points(tables, count, seed, tables.flavour.cap_grid)


def direct_capacitances(kit: Kit, tables: DeviceTables, points: np.ndarray,
                        folder: Path) -> np.ndarray:
    """C[j][k] at each point, [point, row d g s b, column d g s], by a direct `.ac`."""
    from ..solver.tables import CAP_FREQUENCY, TIMING_TEMP, capacitance_matrix

    g = tables.geometry
    lines = []
    for p in points:
        for t, v in zip("gds", p):
            lines += [f"alter vk{k}_{t} dc = ({v:.9g})" for k in "dgs"]
        lines += [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                  f"write points.raw {' '.join(CAP_VECTORS)}", "destroy"]
    deck = ngspice.render("check_device_caps.sp", cell=g.key, model=g.model, geometry=g.spice,
                          mos_lib=kit.models / g.flavour.corner_file, mos_section=tables.section,
                          temp=f"{TIMING_TEMP:g}", points="\n".join(lines))
    ngspice.run(deck, folder, kit, g.key, "capacitance check")
    plots = ngspice.read_raw_plots(folder / "points.raw")
    if len(plots) != len(points):
        raise IrvaError(g.key, "capacitance check", f"{len(plots)} points for {len(points)}")
    if any(p["frequency"][0].real != CAP_FREQUENCY for p in plots):
        raise IrvaError(g.key, "capacitance check", f"an .ac not at {CAP_FREQUENCY:g} Hz")
    return capacitance_matrix([[p[v][0].imag for v in CAP_VECTORS] for p in plots])


def check_capacitances(kit: Kit, tables: DeviceTables, folder: Path,
                       count: int | None = None) -> tuple[gates.Verdict, np.ndarray]:
    """Interpolated C[j][k] against a direct `.ac` off the grid; -> (verdict, miss
    [point, row, column] in units of the tolerance)."""
    from ..solver.tables import TIMING_TEMP

    spec = SPEC["devices"]
    points = off_cap_grid_points(tables, count or spec["points"], spec["seed"])
    direct = direct_capacitances(kit, tables, points, folder)
    ours = DeviceModel(tables, TIMING_TEMP).capacitances(*points.T)
    miss = gates.misses(ours, direct, spec["cap_rel"], spec["cap_abs"]).reshape(ours.shape)
    return capacitances_verdict({(tables.geometry.key, TIMING_TEMP): (ours, direct)}), miss


def transient_capacitances(kit: Kit, tables: DeviceTables, point, folder: Path,
                           dv: float = 0.01, ramp: float = 10e-12, hold: float = 20e-12,
                           steps: int = 40) -> np.ndarray:
    """C[j][k] at one point from a transient (`decks/check_device_charge.sp`): terminal k
    steps up by dv and back, the others held; the charge into terminal j over the up
    window less that over the down window, over 2 dv. The conduction charge is the same
    in both windows and cancels."""
    from ..solver.tables import TIMING_TEMP

    g = tables.geometry
    vg, vd, vs = point
    deck = ngspice.render("check_device_charge.sp", cell=g.key, model=g.model, geometry=g.spice,
                          mos_lib=kit.models / g.flavour.corner_file, mos_section=tables.section,
                          vg=f"{vg:.9g}", vd=f"{vd:.9g}", vs=f"{vs:.9g}", dv=f"{dv:g}",
                          tr=f"{ramp:g}", th=f"{hold:g}", tstep=f"{ramp / steps:g}",
                          tstop=f"{3 * hold + 2 * ramp:g}", temp=f"{TIMING_TEMP:g}")
    ngspice.run(deck, folder, kit, g.key, "capacitance by transient")
    raw = ngspice.read_raw(folder / "check.raw")
    t = raw["time"]
    names = [f"i(vk{k}_{j})" for k in "dgs" for j in "dgsb"]
    w0, w1, w2 = hold / 2, hold + ramp + hold / 2, 2 * (hold + ramp) + hold / 2
    c = np.empty((4, 3))
    for n, name in enumerate(names):
        i = -raw[name]  # into the terminal
        c[n % 4, n // 4] = (_charge(t, i, w0, w1) - _charge(t, i, w1, w2)) / (2 * dv)
    return c


def _charge(t: np.ndarray, i: np.ndarray, a: float, b: float) -> float:
    """Trapezoid integral of i over [a, b], the ends interpolated."""
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    ii = np.concatenate(([np.interp(a, t, i)], i[inside], [np.interp(b, t, i)]))
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))
