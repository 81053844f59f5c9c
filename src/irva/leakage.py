"""Leakage power per input state, by either engine: ngspice (the kit's model, what the
Liberty writes) or Irva's own DC solver on the device tables (the check)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .characterize import characterize_leakage
from .errors import IrvaError
from .paths import folder_to_write
from .kit import Corner, Kit
from .logic import CellLogic, LeakageState, analyse
from .netlist import Subckt, read_subckt, to_spice
from .solver.dc import OperatingPoint, operating_points
from .solver.device import DeviceModel
from .solver.tables import TEMPS, TIMING_SUPPLY, cell_tables

ENGINES = ("ngspice", "solver")
PW = 1e-12


@dataclass
class CellLeakage:
    cell: str
    temp: float  # C
    engine: str
    states: list[tuple[LeakageState, float]]  # pW
    points: list[OperatingPoint] | None = None  # the solver's, per state

    @property
    def cell_leakage_power(self) -> float:
        return sum(v for _, v in self.states) / len(self.states)

    def as_json(self) -> dict:
        return {"cell": self.cell, "temp": self.temp, "engine": self.engine,
                "states": [{"when": s.when, "leakage_power": v} for s, v in self.states],
                "cell_leakage_power": self.cell_leakage_power}


def solver_leakage(kit: Kit, corner: Corner, sub: Subckt, logic: CellLogic,
                   cache: Path) -> CellLeakage:
    if corner.temp in TEMPS and corner.vdd <= TIMING_SUPPLY:
        # the tables `irva devices` builds (and caches) for the transient, capacitances too
        tables, _ = cell_tables(kit, corner.mos_section, [sub], TEMPS, cache)
    else:  # another condition's: the currents at its temperature, on a grid over its supply
        tables, _ = cell_tables(kit, corner.mos_section, [sub], (corner.temp,), cache, caps=False,
                                supply=corner.vdd)
    models = {g: DeviceModel(t, corner.temp) for g, t in tables.items()}
    points = operating_points(sub, logic, models, corner.vdd)
    return CellLeakage(sub.name, corner.temp, "solver",
                       [(p.state, p.leakage_power / PW) for p in points], points)


def ngspice_leakage(kit: Kit, corner: Corner, sub: Subckt, logic: CellLogic,
                    runs: Path) -> CellLeakage:
    run_dir = folder_to_write((runs / f"{sub.name}__{corner.tag}__leakage").resolve(), sub.name, "run folder")
    run_dir.mkdir(parents=True, exist_ok=True)
    spice = run_dir / f"{sub.name}.spice"
    spice.write_text(to_spice(sub))
    return CellLeakage(sub.name, corner.temp, "ngspice",
                       characterize_leakage(kit, corner, sub, logic, spice, run_dir))


def cell_leakage(kit: Kit, corner: Corner, netlist: Path, cell: str, engine: str,
                 runs: Path = Path("build/runs"), cache: Path = Path("build/devices")) -> CellLeakage:
    if engine not in ENGINES:
        raise IrvaError(cell, "leakage", f"unknown engine {engine!r} (known: {', '.join(ENGINES)})")
    kit.check_conditions(corner, cell)
    sub = read_subckt(netlist, cell)
    kit.check_devices(sub)
    logic = analyse(sub)
    if engine == "solver":
        return solver_leakage(kit, corner, sub, logic, cache)
    return ngspice_leakage(kit, corner, sub, logic, runs)
