"""A cell's arcs, hidden power and leakage by Irva's own solver on the device tables
(`irva characterize --engine solver`): the measurements of characterize.py's ngspice
path, to the same definitions, so that the same Liberty is written from either.

- **Arcs** (solver/transient.py): every (slew, load) point of one full side-input state
  and input edge is one batch of the transient; a state is a job of the process pool.
  Delay and transition as the ngspice path measures them. The supply energy is
  VDD*(Q_vdd + Q_vss)/2 over the run, less the DC (leakage) currents' charge over it: the
  start state's for the stretch before the ramp, the end state's from the ramp's start
  to the run's end, as characterize.edge_charges takes the end state's over its window;
  plus the charge the load still takes after the run (characterize.load_rest). The
  related pin's charge up to its threshold crossing gives the pin capacitance.
- **Hidden power**: the transient of an edge that moves no output, every output loaded
  with the smallest load of the grid, run until every net of the cell is back within
  the transient's settling share of its DC end value (the energy is the internal
  nodes'); the same energy as above. An output that moves more than the lower slew
  threshold's share of the supply is an error, as it is on the ngspice path.
- **Leakage** (solver/dc.py): each state's DC operating point by Newton, the power the
  supply and the inputs deliver there.

The device tables are the cache's (`irva devices`, solver/tables.py), built there when
missing. The capacitance tables are taken at the timing temperature only, on the grid of
the lv flavours' own supply; a condition outside that is refused, naming the cell.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from ..characterize import (ArcSetup, EdgeResult, Engine, HiddenSetup, HiddenTables, PointResults,
                            POWER_TABLES, NS, PF, PJ, PW, load_rest)
from ..errors import IrvaError
from ..kit import Corner, Kit, open_kit
from ..logic import CellLogic, HiddenState, LeakageState
from ..netlist import Subckt
from ..session import run_pool
from ..solver.dc import CellCircuit, operating_points
from ..solver.device import DeviceModel
from ..solver.tables import TEMPS, TIMING_SUPPLY, TIMING_TEMP, cell_tables, device_tables, geometries
from ..solver.transient import START, ArcTransient, Thresholds

STEP = "solver"


@dataclass(frozen=True)
class SolverCell:
    """What a worker needs to build the cell's circuit on its device tables."""
    kit: str  # the kit's name
    corner: Corner
    sub: Subckt
    logic: CellLogic
    cache: str  # the device tables' folder


_CIRCUITS: dict[tuple, CellCircuit] = {}  # per worker: the circuits it has built


def check_condition(cell: str, corner: Corner) -> None:
    """The solver's tables hold capacitances at the timing temperature, on a grid up to
    the lv flavours' own supply: another condition is refused."""
    if corner.temp != TIMING_TEMP or corner.vdd > TIMING_SUPPLY:
        raise IrvaError(cell, STEP, f"the device tables' capacitances are taken at {TIMING_TEMP:g} C on a "
                        f"grid up to {TIMING_SUPPLY:g} V; {corner.vdd:g} V {corner.temp:g} C is not "
                        "characterised by the solver (use --engine ngspice)")


def build_tables(cell: SolverCell) -> None:
    """The tables of the cell's geometries into the cache, in a pool, where missing."""
    cell_tables(open_kit(cell.kit), cell.corner.mos_section, [cell.sub], TEMPS, Path(cell.cache))


def models(cell: SolverCell) -> dict:
    """The device models of the cell's geometries, each read from the cache (or built
    there, in this process, if missing)."""
    kit = open_kit(cell.kit)
    return {g: DeviceModel(device_tables(kit, cell.corner.mos_section, g, TEMPS, Path(cell.cache))[0],
                           cell.corner.temp) for g in geometries(cell.sub)}


def circuit(cell: SolverCell) -> CellCircuit:
    """The cell's circuit, built once per worker."""
    key = (cell.sub.name, cell.corner.tag, cell.cache)
    if key not in _CIRCUITS:
        _CIRCUITS[key] = CellCircuit(cell.sub, cell.logic, models(cell), cell.corner.vdd)
    return _CIRCUITS[key]


def start_leakage(tr: ArcTransient, rising: bool) -> tuple[float, float]:
    """(A out of the power rail, A into the ground rail) at the start state's DC point."""
    c = tr.c
    v = tr.dc(tr.fixed_at(np.zeros(1), np.ones(1), rising))
    i, _ = c.injections(v)
    return float(i[0, c.fixed.index(c.logic.power)]), -float(i[0, c.fixed.index(c.logic.ground)])


def supply_charges(r, start: tuple[float, float]) -> tuple[float, float]:
    """Charge out of VDD and into VSS over the run, less the DC currents' (see module)."""
    end = r.leakage
    return (r.q_vdd - start[0] * START - end[0] * (r.t_end - START),
            r.q_vss - start[1] * START - end[1] * (r.t_end - START))


def _arc_job(job) -> tuple[int, list[tuple[float, float]], list[dict[str, EdgeResult]]]:
    cell, setup, a, points = job
    setup: ArcSetup
    vdd = setup.corner.vdd
    tr = ArcTransient(circuit(cell), setup.related_pin, dict(setup.side), setup.pin)
    th = Thresholds(*setup.thresholds)
    slews = np.array([s for s, _ in points]) * NS
    loads = np.array([c for _, c in points]) * PF
    out: list[dict[str, EdgeResult]] = [{} for _ in points]
    for in_edge, out_edge in (("rise", setup.out_after_rise), ("fall", setup.out_after_fall)):
        rising = in_edge == "rise"
        try:
            runs = tr.run(rising, slews, loads, th)
        except IrvaError as e:
            raise IrvaError(setup.cell, f"{STEP} {setup.related_pin}->{setup.pin} {dict(setup.side)} "
                            f"input {in_edge}", e.message) from None
        start = start_leakage(tr, rising)
        for k, r in enumerate(runs):
            if r.delay is None:
                raise IrvaError(setup.cell, f"{STEP} {setup.related_pin}->{setup.pin} input {in_edge} "
                                f"slew={points[k][0]:g}ns load={points[k][1]:g}pF", "the output did not move")
            q_vdd, q_vss = supply_charges(r, start)
            rest_vdd, rest_vss = load_rest(out_edge, r.v_out, vdd, r.load)
            e_supply = vdd * (q_vdd + rest_vdd + q_vss + rest_vss) / 2
            e_load = abs(r.load * (r.v_out ** 2 - r.v_out_start ** 2) / 2)
            out[k][in_edge] = EdgeResult(out_edge, r.delay, r.transition, e_supply, e_load,
                                         e_supply - r.load * vdd ** 2 / 2, r.q_in)
    return a, points, out


def arc_points(cell: SolverCell, setups: list[ArcSetup], asked: dict[int, list[tuple[float, float]]],
               run_dir: Path, tag: str = "") -> dict[int, PointResults]:
    """The asked (slew ns, load pF) points of each arc state (characterize.simulate_points'
    contract), one job of the pool per state."""
    jobs = [(cell, setups[a], a, points) for a, points in asked.items() if points]
    found: dict[int, PointResults] = {a: {} for a in asked}
    for a, points, results in run_pool(_arc_job, jobs):
        found[a].update(zip(points, results))
    return found


def _hidden_job(job) -> tuple[int, dict[str, np.ndarray], dict[str, np.ndarray]]:
    cell, setup, h, slews_ns = job
    setup: HiddenSetup
    vdd = setup.corner.vdd
    outputs = [o for o, _ in setup.outputs]
    tr = ArcTransient(circuit(cell), setup.related_pin, dict(setup.side), outputs[0], tuple(outputs),
                      hidden=True)
    th = Thresholds(*setup.thresholds)
    slews = np.array(slews_ns) * NS
    e_supply, e_load = {}, {}
    for in_edge in ("rise", "fall"):
        rising = in_edge == "rise"
        step = f"{STEP} hidden power {setup.related_pin} {dict(setup.side)} input {in_edge}"
        try:
            runs = tr.run(rising, slews, np.full(len(slews), setup.load), th)
        except IrvaError as e:
            raise IrvaError(setup.cell, step, e.message) from None
        start = start_leakage(tr, rising)
        e_supply[in_edge] = np.zeros(len(slews))
        e_load[in_edge] = np.zeros(len(slews))
        level = vdd * dict(setup.outputs)[outputs[0]]
        for k, r in enumerate(runs):
            moved = max(abs(r.v_out_min - level), abs(r.v_out_max - level))
            if moved > th.slew_lo * vdd:
                raise IrvaError(setup.cell, f"{step} slew={slews_ns[k]:g}ns", f"output {outputs[0]} moved "
                                f"{moved:.3g} V: not still")
            q_vdd, q_vss = supply_charges(r, start)
            e_supply[in_edge][k] = vdd * (q_vdd + q_vss) / 2
            e_load[in_edge][k] = r.load * (r.v_out ** 2 - r.v_out_start ** 2) / 2
    return h, e_supply, e_load


def hidden(cell: SolverCell, setups: list[tuple[HiddenState, HiddenSetup, list[float]]],
           run_dir: Path) -> list[HiddenTables]:
    """Every (full hidden state, its setup, its slews in ns) (characterize.characterize_hidden's
    contract), one job of the pool each."""
    for _, setup, _ in setups:
        if len(setup.outputs) != 1:
            raise IrvaError(setup.cell, f"{STEP} hidden power", f"{len(setup.outputs)} outputs: the "
                            "solver's transient follows one output's wave")
    jobs = [(cell, setup, h, slews) for h, (_, setup, slews) in enumerate(setups)]
    out = [HiddenTables(st.pin, st, {t: np.zeros(len(slews)) for t in POWER_TABLES}, list(slews))
           for st, _, slews in setups]
    for h, e_supply, e_load in run_pool(_hidden_job, jobs):
        out[h].e_supply, out[h].e_load = e_supply, e_load
        for in_edge in ("rise", "fall"):
            out[h].tables[f"{in_edge}_power"] = e_supply[in_edge] / PJ
    return out


def leakage(cell: SolverCell) -> list[tuple[LeakageState, float]]:
    """Every leakage state's power (pW) at its DC operating point by Newton."""
    points = operating_points(cell.sub, cell.logic, models(cell), cell.corner.vdd)
    return [(p.state, p.leakage_power / PW) for p in points]


def engine(kit: Kit, corner: Corner, sub: Subckt, logic: CellLogic, cache: Path) -> Engine:
    """The solver as characterize_cell's engine, its device tables built into `cache` first."""
    check_condition(sub.name, corner)
    cell = SolverCell(kit.name, corner, sub, logic, str(Path(cache).resolve()))
    build_tables(cell)  # what is missing, once, before the pool's workers read the cache
    return Engine("solver", partial(arc_points, cell), partial(hidden, cell),
                  lambda *_: leakage(cell))
