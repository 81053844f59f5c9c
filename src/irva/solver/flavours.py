"""Ion and Ioff of each MOS flavour, read from its device tables, and a short report.

Each flavour is taken at one reference geometry: w = 1 um, its minimum length (the
kit's schematic default, `Flavour.reference_l`), one finger. Both bias points are grid
points of the tables, so `DeviceModel.currents` returns the swept values there (to its
spline fit's tolerance); each figure is checked against a direct ngspice operating point
from a deck of its own.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit import Kit
from ..signoff import gates
from ..signoff.devices import direct_currents
from ..signoff.spec import SPEC
from .device import KELVIN, DeviceModel
from .tables import ABSTOL, FLAVOURS, TEMPS, DeviceTables, Geometry, _build_job

REFERENCE_W = 1e-6  # m
UM = 1e-6  # m: the figures are per um of width


def reference_geometry(model: str) -> Geometry:
    return Geometry(model, REFERENCE_W, FLAVOURS[model].reference_l, 1)


@dataclass(frozen=True)
class FlavourFigures:
    """One flavour at one temperature (C); currents in A per um of width."""
    model: str
    temp: float
    ion: float  # |Id| at |Vgs| = |Vds| = supply
    ioff: float  # |Id| at Vgs = 0, |Vds| = supply
    ig_on: float  # |Ig| at the Ion bias
    ig_off: float  # |Ig| at the Ioff bias
    ratio: float  # ion / ioff
    tables: DeviceTables = field(repr=False, compare=False)  # what the figures were read from


def bias_points(model: str) -> np.ndarray:
    """(Vg, Vd, Vs) of the Ion and Ioff biases, bulk at 0, in the real frame."""
    flavour, p = FLAVOURS[model], reference_geometry(model).polarity
    on = p * flavour.supply
    return np.array([[on, on, 0.0], [0.0, on, 0.0]])


def check_grid(tables: DeviceTables) -> None:
    """Both biases must be grid points: 0 and the supply on the table's grid."""
    supply = tables.geometry.flavour.supply
    for v in (0.0, supply):
        if not np.any(np.isclose(tables.grid, v, rtol=0, atol=1e-9)):
            raise ValueError(f"{tables.geometry.key}: {v:g} V is not on the table's grid")


def figures_at(tables: DeviceTables, temp: float) -> FlavourFigures:
    check_grid(tables)
    g = tables.geometry
    id_, ig, _ = DeviceModel(tables, temp).currents(*bias_points(g.model).T)
    width = g.w / UM
    ion, ioff = float(abs(id_[0])) / width, float(abs(id_[1])) / width
    return FlavourFigures(g.model, temp, ion, ioff, float(abs(ig[0])) / width,
                          float(abs(ig[1])) / width, ion / ioff, tables)


def reference_tables(kit: Kit, section: str, temps: tuple[float, ...],
                     cache: Path) -> dict[str, DeviceTables]:
    """The four reference tables, built in a pool where not cached; by model."""
    from ..session import run_pool

    # currents only: the figures need no capacitance
    jobs = [(kit.name, section, reference_geometry(m), tuple(temps), str(cache), False)
            for m in FLAVOURS]
    got = run_pool(_build_job, jobs)  # unordered
    return {t.geometry.model: t for t, _ in got}


def flavour_figures(kit: Kit, section: str = "mos_tt", temps: tuple[float, ...] = TEMPS,
                    cache: Path = Path("build/devices")) -> list[FlavourFigures]:
    """Every flavour at every temperature, in the order of `FLAVOURS` and `temps`."""
    tables = reference_tables(kit, section, temps, cache)
    return [figures_at(tables[m], t) for m in FLAVOURS for t in temps]


# ---------------------------------------------------------------- against direct ngspice

def figure_values(f: FlavourFigures) -> np.ndarray:
    """The figure's four currents, A per device: ion, ioff, ig_on, ig_off."""
    width = f.tables.geometry.w / UM
    return np.array([f.ion, f.ioff, f.ig_on, f.ig_off]) * width


def direct_values(kit: Kit, f: FlavourFigures, folder: Path) -> np.ndarray:
    """The same four currents from ngspice operating points (`decks/check_device.sp`)."""
    run = folder / f"{f.tables.geometry.key}_{f.temp:g}C"
    direct = direct_currents(kit, f.tables, f.temp, bias_points(f.model), run)
    return np.abs([direct[0, 0], direct[1, 0], direct[0, 1], direct[1, 1]])


def check_flavour_figures(kit: Kit, figures: list[FlavourFigures], folder: Path) -> gates.Verdict:
    """Every figure within the spec's device-current bound of direct ngspice."""
    spec = SPEC["devices"]
    ours = np.concatenate([figure_values(f) for f in figures])
    direct = np.concatenate([direct_values(kit, f, folder) for f in figures])
    return gates.within_gate(ours, direct, spec["current_rel"], spec["current_abs"], "A",
                             "Ion, Ioff and gate currents against direct ngspice")


# ---------------------------------------------------------------- report

def _row(f: FlavourFigures) -> str:
    return (f"{f.model:<14}{f.temp + KELVIN:>7.2f} K{f.temp:>7.2f} C{f.ion * 1e6:>10.2f}"
            f"{f.ioff * 1e12:>12.4g}{f.ratio:>11.3g}{f.ig_on * 1e12:>12.4f}{f.ig_off * 1e12:>12.4f}")


def _at(figures: list[FlavourFigures], model: str, temp: float) -> FlavourFigures:
    return next(f for f in figures if f.model == model and f.temp == temp)


def _temperature_note(figures: list[FlavourFigures], models: list[str], cold: float, hot: float) -> str:
    def change(m: str, what: str) -> float:
        return getattr(_at(figures, m, hot), what) / getattr(_at(figures, m, cold), what)

    ioff = ", ".join(f"{m} x{change(m, 'ioff'):.3g}" for m in models)
    ion = ", ".join(f"{m} {(1 - change(m, 'ion')) * 100:.3g} %" for m in models)
    ratio = ", ".join(f"{m} /{1 / change(m, 'ratio'):.3g}" for m in models)
    return (f"From {cold + KELVIN:.2f} K to {hot + KELVIN:.2f} K, Ioff grows {ioff};\n"
            f"Ion falls {ion}; Ion/Ioff falls {ratio}.")


def _gate_note(figures: list[FlavourFigures], models: list[str], temp: float) -> str:
    """The gate current as a share of Ioff: at the off bias (the off device's own gate)
    and at the on bias (an on device's gate leaks beside an off one, in a cell)."""
    def off_on(f: FlavourFigures) -> str:
        _, ioff, ig_on, ig_off = figure_values(f)  # A per device
        # a current below what the tables resolve is numerical noise, not a current
        return " / ".join("0 %" if ig < ABSTOL else f"{ig / ioff * 100:.3g} %"
                          for ig in (ig_off, ig_on))

    at = [_at(figures, m, temp) for m in models]
    shares = ", ".join(f"{f.model} {off_on(f)}" for f in at)
    return (f"Ig as a share of Ioff at {temp + KELVIN:.2f} K, at the off bias / the on bias "
            f"(0: under the tables' {ABSTOL:g} A):\n{shares}.")


def report(figures: list[FlavourFigures], verdict: gates.Verdict) -> str:
    models = list(dict.fromkeys(f.model for f in figures))
    temps = sorted({f.temp for f in figures})
    lengths = ", ".join(f"{m} {FLAVOURS[m].reference_l * 1e6:.2f} um" for m in models)
    supplies = ", ".join(dict.fromkeys(f"{FLAVOURS[m].supply:.2f} V ({FLAVOURS[m].corner_file})"
                                       for m in models))
    spec = SPEC["devices"]
    head = [
        f"Ion and Ioff of each MOS flavour at {figures[0].tables.section}, per um of width, "
        f"read from the device tables.",
        "Ion: |Id| at |Vgs| = |Vds| = supply; Ioff: |Id| at Vgs = 0, |Vds| = supply; source and "
        "bulk at 0;",
        f"Ig: |gate current| at those two biases. Supply: {supplies}.",
        f"Reference geometry: w = {REFERENCE_W * 1e6:g} um, ng = 1, l = the flavour's minimum: "
        f"{lengths}.",
        f"Every number is also checked against a direct ngspice operating point: worst miss "
        f"{verdict.figure:.3g} x max({spec['current_rel'] * 100:g} %, {spec['current_abs']:g} A), "
        f"{'pass' if verdict.passed else 'FAIL'}.",
    ]
    table = [f"{'flavour':<14}{'T':>9}{'':>9}{'Ion':>10}{'Ioff':>12}{'Ion/Ioff':>11}"
             f"{'Ig on':>12}{'Ig off':>12}",
             f"{'':<14}{'':>9}{'':>9}{'uA/um':>10}{'pA/um':>12}{'':>11}{'pA/um':>12}{'pA/um':>12}"]
    table += [_row(f) for f in figures]
    notes = [_temperature_note(figures, models, temps[0], temps[-1]),
             _gate_note(figures, models, temps[0])]
    return "\n".join(head + [""] + table + [""] + notes) + "\n"
