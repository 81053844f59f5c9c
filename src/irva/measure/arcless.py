"""ngspice measurements of the cells without logic arcs (arcless.ArclessCell): leakage per
state, a tie's constant, and an antenna input's or a bus holder's pin capacitance and
pin-level internal power. Each is the definition Irva uses for the combinational cells
(characterize.py), run on the cell's own pins; the numbers leave as plain floats and
numpy tables in an `ArclessCharacterization`, and only liberty.py writes them.

- **Leakage** (decks/leakage.sp, the combinational cells' deck and options): per state
  of the held pins (an antenna's inputs, the bus holder's pin, each on a source at VDD or
  0 V; a tie's output left open; a filler or a decap has one state), the power the supply
  and the pins' sources deliver at the DC operating point found by Newton; the cell's
  leakage is their mean. A filler's is what the operating point of its empty subcircuit
  gives, 0 from ngspice like any other run's number.
- **A tie's constant**: the same operating point. Its output must sit within
  RAIL_MARGIN of VDD (function "1") or of ground ("0"), else the cell fails, its output's
  voltage named. The bus holder's loop is checked there too: in each held state its
  inner net must be the pin's complement within RAIL_MARGIN.
- **Pin capacitance of a bus holder** (decks/arcless_pin.sp): as for an input of a
  combinational cell, the charge the pin's source delivers from the start of its edge to
  its input-threshold (50 %) crossing, over the voltage it moved there, on a linear ramp
  whose slew (20-80 %, derated) is each of the passive template's, on the arcs' step rule
  (characterize.ARC_STEP and its retries); `capacitance` is the mean of rise and fall,
  each the mean over the slews, the ranges their min and max. The holder fights the edge
  until it flips, so its charge grows with the slew, and rise and fall differ.
- **Pin internal power of a bus holder** (decks/hidden.sp, run as hidden power is): the
  supplies' energy of the pin's edge, VDD*(Q_vdd + Q_vss)/2 less the end state's DC
  leakage over the window, from DC to DC (characterize.hidden_windows, back_at_dc, the
  slow-node rule), at the passive template's slews; the pin's source's own energy is not
  counted.
- **An antenna input** (decks/arcless_junction.sp): the same two quantities, from the
  charges its junctions hold at DC (quasi-static), since no transient of its edge can be
  run: the kit's dantenna model (darea: soft breakdown ibv 3.458e-7 A, nbv 48.9, and a
  transit time tt of 701 ns) draws 35 pA more the moment its junction passes -3*n*Vt
  (-77.8 mV at 25 C) into ngspice's reverse region, where alone the soft-breakdown
  current is added, and the transit time makes that a step of 24 aC in its charge;
  every ngspice 45 transient of a pin edge stalls there (reltol 1e-4: femtosecond steps,
  a 100 ps run of 4.4 million points; reltol 1e-3 and the defaults: the junction current
  chatters between -3.1 and +12 uA, the junction held there for as long as the run
  lasts). So at the pin's DC levels 0, the input threshold of either edge and VDD,
  ngspice's operating point gives every junction's charge (`show d : charge`: depletion
  and diffusion, as its transient would integrate them, the step included); a net holds
  the charges of the diodes whose anode it is, less those whose cathode it is. The pin's
  rise capacitance is the charge into it from 0 V to the input threshold over that
  voltage, its fall capacitance the charge out of it from VDD down to the threshold over
  the voltage moved: the slow ramp's limit of the transient definition (the junctions'
  series resistance lags them by about 0.2 ns: on a cell of the kit's dpantenna alone,
  which a transient steps through, a 60 ns ramp's charge agrees within 0.5 %), one value
  at every slew, the ranges that value. Its internal energy, the supplies' as above, is
  VDD*(Q_vdd + Q_vss)/2 over the full swing on the rising edge (what the power net holds
  more, out of VDD, and what the ground net holds less, into VSS) and its opposite on the
  falling one (the charge returns): the same at every slew, as the transient run from DC
  to DC gives it on the dpantenna cell at every slew within 0.5 %.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import ngspice
from ..arcless import ANTENNA, BUS_HOLD, TIE, ArclessCell
from ..characterize import (ARC_STEP, CELL_RECORD, HIDDEN_RETRIES, NS, PF, PJ, PW, PS, T_R, HiddenSetup,
                            HiddenTables, PinCapacitance, PinPowerGroup, StepRule, _thresholds,
                            characterize_hidden, check_kirchhoff, copy_ports, cost_now, input_ramp,
                            max_step, named_try, prepare_run_dir, slow_node_record, tries)
from ..errors import IrvaError
from ..kit import Corner, Header, Kit, open_kit
from ..logic import HiddenState
from ..netlist import Subckt, to_spice
from ..session import pool_size, run_pool

# A tie output drives gates alone, whose leakage (femtoamps) its on device carries with a
# drop of microvolts: at a DC point it sits at its rail. One further than this share of
# VDD from either rail is not held by the cell (a weak or fighting device, a floating net).
RAIL_MARGIN = 0.01
# An open output can sit at a rail without being driven (leakage alone sets a floating
# net): the constant must also hold against this pull to each rail in turn, 1.2 uA at
# 1.2 V, a thousand gates' leakage and far below what an on device carries.
TIE_PULL = 1e6  # ohm


@dataclass
class ArclessCharacterization:
    """What was measured of a cell without logic arcs (see the module's rules)."""
    arcless: ArclessCell
    corner: Corner
    header: Header
    area: float
    leakage: list[tuple[dict[str, int], float]]  # per state of the held pins, pW
    constants: dict[str, int] = field(default_factory=dict)  # tie output -> 0 | 1
    pin_caps: dict[str, PinCapacitance] = field(default_factory=dict)
    pin_power: list[PinPowerGroup] = field(default_factory=list)  # one per held pin
    scope: str = "full"  # or "leakage": the operating points alone
    charges: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)  # pin -> edge -> C per slew
    hidden_runs: list[HiddenTables] = field(default_factory=list)
    junctions: dict[str, "JunctionCharges"] = field(default_factory=dict)  # antenna: pin -> its charges

    @property
    def cell(self) -> str:
        return self.arcless.cell

    @property
    def cell_leakage_power(self) -> float:
        """Mean over the states, each equally likely."""
        return float(np.mean([v for _, v in self.leakage]))

    def when(self, state: dict[str, int]) -> str | None:
        return self.arcless.when(state)


# ---------------------------------------------------------------- operating points

@dataclass
class OperatingPoint:
    """One state's DC operating point: the leakage (pW) and every node's voltage (V)."""
    state: dict[str, int]
    leakage: float
    voltages: dict[str, float]


def op_step(arcless: ArclessCell, state: dict[str, int]) -> str:
    """The step an operating point is named by in an error."""
    return f"leakage at {arcless.when(state)}" if state else "leakage"


def operating_points(kit: Kit, corner: Corner, sub: Subckt, arcless: ArclessCell, netlist: Path,
                     folder: Path) -> list[OperatingPoint]:
    """Every state's DC operating point, in one ngspice session (decks/leakage.sp)."""
    states = arcless.states()
    pins = {arcless.power: "vdd", arcless.ground: "vss"}
    sources = []
    for name in arcless.held_pins:
        pins[name] = f"in_{name}"
        sources.append(f"V{name} in_{name} 0 0")
    for p in sub.pins:
        pins.setdefault(p, f"out_{p}")
    points = []
    for k, state in enumerate(states):
        start, end = ngspice.point_lines(k)
        points.append(ngspice.render(
            "leakage_point.sp", point=k, state=arcless.when(state) or "the one state", point_start=start,
            point_end=end, input_values="\n".join(f"alter @v{n}[dc] = {corner.vdd * v:g}"
                                                  for n, v in state.items())))
    deck = ngspice.render("leakage.sp", cell=sub.name, mos_lib=kit.mos_lib, mos_section=corner.mos_section,
                          netlist=netlist, temp=corner.temp, vdd=corner.vdd, input_sources="\n".join(sources),
                          ports=" ".join(pins[p] for p in sub.pins), points="\n".join(points))
    steps = [op_step(arcless, s) for s in states]
    outs = ngspice.run_session(deck, folder, kit, sub.name, steps)
    return [operating_point(out, corner, sub.name, step, state, folder)
            for out, step, state in zip(outs, steps, states)]


def operating_point(out: str, corner: Corner, cell: str, step: str, state: dict[str, int],
                    folder: Path) -> OperatingPoint:
    """One state's point from its `print all`: the power the supply and the held pins'
    sources deliver (a source at 0 V delivers none), which sums to no less than 0."""
    ngspice.check_output(out, folder, cell, step)
    if "transient op started" in out.lower():
        raise IrvaError(cell, step, f"no DC operating point by Newton in {folder} (ngspice fell back "
                        "to a transient op, whose currents are not the DC leakage)")
    values = ngspice.op_values(out)
    total, currents = 0.0, []
    for src, volts in [("vdd", corner.vdd), ("vss", 0.0)] + [(f"v{n.lower()}", corner.vdd * v)
                                                              for n, v in state.items()]:
        key = f"{src}#branch"
        if key not in values:
            raise IrvaError(cell, step, f"ngspice printed no current for {key}")
        currents.append(values[key])
        total += -volts * values[key]
    check_kirchhoff(currents, cell, step, folder)
    if total < 0:
        raise IrvaError(cell, step, f"leakage power {total:.3e} W is negative: the cell delivers power")
    voltages = {k: v for k, v in values.items() if not k.endswith("#branch")}
    return OperatingPoint(state, total / PW, voltages)


def rail_of(v: float, vdd: float) -> int | None:
    """1 or 0 where `v` is within RAIL_MARGIN of VDD or of ground, else None."""
    if abs(v - vdd) <= RAIL_MARGIN * vdd:
        return 1
    if abs(v) <= RAIL_MARGIN * vdd:
        return 0
    return None


def tie_constants(arcless: ArclessCell, point: OperatingPoint, vdd: float) -> dict[str, int]:
    """Each tie output's constant, from the one operating point (op_step's "leakage")."""
    out = {}
    for pin in arcless.pins:
        v = point.voltages.get(f"out_{pin}".lower())
        if v is None:
            raise IrvaError(arcless.cell, "tie constant", f"ngspice printed no voltage of output {pin}")
        level = rail_of(v, vdd)
        if level is None:
            raise IrvaError(arcless.cell, "tie constant", f"output {pin} at {v:.6g} V at the DC operating "
                            f"point, not within {RAIL_MARGIN:.0%} of VDD ({vdd:g} V) of either rail: "
                            "the cell holds it at no constant")
        out[pin] = level
    return out


def pulled_voltages(kit: Kit, corner: Corner, sub: Subckt, arcless: ArclessCell, netlist: Path,
                    folder: Path) -> list[dict[str, float]]:
    """Each tie output's DC voltage with every output pulled through TIE_PULL to ground,
    then to VDD (one session of decks/leakage.sp, a source `Vpull` at the pulls' far end)."""
    pins = {arcless.power: "vdd", arcless.ground: "vss"}
    for p in sub.pins:
        pins.setdefault(p, f"out_{p}")
    pulls = [f"Rpull_{p} out_{p} pull {TIE_PULL:g}" for p in arcless.pins] + ["Vpull pull 0 0"]
    points = []
    for k, level in enumerate((0.0, corner.vdd)):
        start, end = ngspice.point_lines(k)
        points.append(ngspice.render("leakage_point.sp", point=k, state=f"pulled to {level:g} V",
                                     point_start=start, point_end=end,
                                     input_values=f"alter @vpull[dc] = {level:g}"))
    deck = ngspice.render("leakage.sp", cell=sub.name, mos_lib=kit.mos_lib, mos_section=corner.mos_section,
                          netlist=netlist, temp=corner.temp, vdd=corner.vdd, input_sources="\n".join(pulls),
                          ports=" ".join(pins[p] for p in sub.pins), points="\n".join(points))
    steps = ["tie constant pulled to ground", "tie constant pulled to VDD"]
    outs = ngspice.run_session(deck, folder, kit, sub.name, steps)
    found = []
    for out, step in zip(outs, steps):
        ngspice.check_output(out, folder, sub.name, step)
        values = ngspice.op_values(out)
        missing = [p for p in arcless.pins if f"out_{p}".lower() not in values]
        if missing:
            raise IrvaError(sub.name, step, f"ngspice printed no voltage of output {missing[0]} ({folder})")
        found.append({p: values[f"out_{p}".lower()] for p in arcless.pins})
    return found


def check_pulled(arcless: ArclessCell, constants: dict[str, int], pulled: list[dict[str, float]],
                 vdd: float) -> None:
    """Each tie output keeps its constant's rail, within RAIL_MARGIN, pulled either way:
    else nothing drives it (an output that floats to a rail when left open)."""
    for pin, level in constants.items():
        got = [rail_of(v[pin], vdd) for v in pulled]
        if any(g != level for g in got):
            raise IrvaError(arcless.cell, "tie constant", f"output {pin} does not hold {level} against a "
                            f"{TIE_PULL:g} ohm pull: {pulled[0][pin]:.6g} V pulled to ground, "
                            f"{pulled[1][pin]:.6g} V pulled to VDD ({vdd:g} V): nothing drives it")


def check_holding(arcless: ArclessCell, points: list[OperatingPoint], vdd: float) -> None:
    """A bus holder's inner net is its pin's complement in each held state."""
    pin, net = arcless.loop
    for p in points:
        v = p.voltages.get(f"xdut.{net}".lower())
        if v is None:
            raise IrvaError(arcless.cell, op_step(arcless, p.state), f"ngspice printed no voltage of {net}")
        if rail_of(v, vdd) != 1 - p.state[pin]:
            raise IrvaError(arcless.cell, op_step(arcless, p.state), f"{net} at {v:.6g} V with {pin} held at "
                            f"{p.state[pin]}: the loop does not hold {pin} (its inverter does not invert)")


# ---------------------------------------------------------------- pin charge

@dataclass(frozen=True)
class PinSetup:
    """One pin's edges for its capacitance: `pin` driven by ramps, the other held pins
    at 0 V, the outputs open; small and picklable for the pool."""
    kit: str
    corner: Corner
    netlist: str
    cell: str
    ports: tuple[str, ...]
    power: str
    ground: str
    pin: str
    held: tuple[tuple[str, int], ...]
    thresholds: tuple[float, float, float, float, float]  # in, out, slew lo, slew hi, derate
    step: StepRule = ARC_STEP


def charge_step(setup: PinSetup, slew: float) -> str:
    return f"pin capacitance {setup.pin} slew={slew / NS:.4g}ns"


def simulate_pin_charges(setup: PinSetup, slews: list[float], folder: Path) -> dict[str, np.ndarray]:
    """The charge (C) into the pin from the start of its edge to its input-threshold
    crossing, per slew (s), by edge: {"rise": ..., "fall": ...}; one ngspice session."""
    kit = open_kit(setup.kit)
    c = setup.corner
    pins = {setup.power: "vdd", setup.ground: "vss", setup.pin: "in"}
    held = []
    for name, value in setup.held:
        pins[name] = f"held_{name}"
        held.append(f"V{name} held_{name} 0 {c.vdd * value:g}")
    shared = {f"held_{n}" for n, _ in setup.held}
    for p in setup.ports:
        pins.setdefault(p, f"out_{p}")
    steps = [charge_step(setup, s) for s in slews]
    tried = tries(setup.step)
    points = [ngspice.tried_point(k, [_charge_point(replace(setup, step=rule), k, s, name) for name, rule in tried],
                                  [rule.options() for _, rule in tried])
              for k, s in enumerate(slews)]
    deck = ngspice.render(
        "arcless_pin.sp", cell=setup.cell, pin=setup.pin,
        state=" ".join(f"{n}={v}" for n, v in setup.held) or "none", mos_lib=kit.mos_lib,
        mos_section=c.mos_section, netlist=setup.netlist, temp=c.temp, options=setup.step.options(),
        vdd=c.vdd, held_sources="\n".join(held), ports_1=copy_ports(setup.ports, pins, shared, 1),
        ports_2=copy_ports(setup.ports, pins, shared, 2), points="\n".join(points))
    outs = ngspice.run_session(deck, folder, kit, setup.cell, steps)
    out = {"rise": np.zeros(len(slews)), "fall": np.zeros(len(slews))}
    for k, (text, step) in enumerate(zip(outs, steps)):
        tried_k, text = ngspice.last_try(text)
        with named_try([name for name, _ in tried], tried_k):
            ngspice.check_output(text, folder, setup.cell, step)
            m = ngspice.measures(text, ["qin_1_r", "qin50_1", "qin_2_r", "qin50_2"], setup.cell, step)
        # the integrator holds minus the charge into the pin, in pC (decks/arcless_pin.sp)
        out["rise"][k] = -(m["qin50_1"] - m["qin_1_r"]) * 1e-12
        out["fall"][k] = -(m["qin50_2"] - m["qin_2_r"]) * 1e-12
    return out


def _charge_point(setup: PinSetup, k: int, slew: float, name: str) -> str:
    """One try of point `k` (decks/arcless_pin_point.sp): the ramps, a transient on the
    arcs' step rule with no load, to the ramp's end."""
    c = setup.corner
    th_in = setup.thresholds[0]
    ramp = input_ramp(setup, slew)
    tmax = max_step(ramp, 0.0, 1, setup.step)
    # off a whole number of steps, as in the arc deck
    t_stop = T_R + ramp + 20 * PS + tmax / 3
    return ngspice.render(
        "arcless_pin_point.sp", point=k, try_name=name, slew=f"{slew / NS:.6g}", vdd=c.vdd, t_r=f"{T_R:.6e}",
        t_ramp_end=f"{T_R + ramp:.6e}", tstep=f"{min(ramp / 20, 1 * PS) * setup.step.first_step:.3e}",
        t_stop=f"{t_stop:.6e}", stop_check=ngspice.stop_check(float(f"{t_stop:.6e}")), tmax=f"{tmax:.6e}",
        t_in_1=f"{T_R + th_in * ramp:.6e}", t_in_2=f"{T_R + (1 - th_in) * ramp:.6e}")


def _charge_job(job):
    setup, slews, folder = job
    return setup.pin, simulate_pin_charges(setup, slews, Path(folder))


def pin_capacitance(pin: str, charges: dict[str, np.ndarray], vdd: float, threshold: float) -> PinCapacitance:
    """The charge to the input-threshold crossing over the voltage the pin moved there (pF):
    rise and fall the mean over the slews, their ranges the min and max."""
    rise = charges["rise"] / (threshold * vdd) / PF
    fall = -charges["fall"] / ((1 - threshold) * vdd) / PF
    return PinCapacitance(pin, float(np.mean(rise)), float(np.mean(fall)),
                          (float(rise.min()), float(rise.max())), (float(fall.min()), float(fall.max())))


# ---------------------------------------------------------------- junction charges

@dataclass
class JunctionCharges:
    """An antenna pin's junction charges at DC: per level of the pin (V), the charge (C)
    into the pin, out of VDD and into VSS since the pin was at 0 V."""
    levels: np.ndarray
    q_in: np.ndarray
    q_vdd: np.ndarray
    q_vss: np.ndarray

    def at(self, level: float) -> tuple[float, float, float]:
        """(q_in, q_vdd, q_vss) at one of the levels."""
        k = int(np.argmin(np.abs(self.levels - level)))
        if not abs(self.levels[k] - level) <= 1e-9:
            raise ValueError(f"{level} V is not one of the junction run's levels")
        return float(self.q_in[k]), float(self.q_vdd[k]), float(self.q_vss[k])


def junction_levels(vdd: float, threshold: float) -> np.ndarray:
    """The pin's DC levels (V): 0, the input threshold of either edge, and VDD."""
    return np.array(sorted({0.0, threshold * vdd, (1 - threshold) * vdd, vdd}))


# `show d : charge`: blocks of a "device" row of instance names and a "charge" row of values
_SHOW_ROW = re.compile(r"^\s*(device|charge)\s+(.*\S)\s*$", re.M)


def diode_charges(out: str, cell: str, step: str) -> dict[str, float]:
    """Each diode instance's charge (C, on its anode) from `show d : charge`, by its
    ngspice name (d.xdut.xdd1.d1): each device row followed by its charge row."""
    rows = _SHOW_ROW.findall(out)
    found: dict[str, float] = {}
    for (kind, names), (kind2, values) in zip(rows[::2], rows[1::2]):
        names, values = names.split(), values.split()
        if kind != "device" or kind2 != "charge" or len(names) != len(values):
            raise IrvaError(cell, step, f"ngspice's `show d : charge` is not rows of devices and charges: "
                            f"{kind} {' '.join(names)} / {kind2} {' '.join(values)}")
        for n, v in zip(names, values):
            found[n.lower()] = float(v)
    if len(rows) % 2:
        raise IrvaError(cell, step, "ngspice's `show d : charge` ends in a row without its pair")
    return found


def node_charges(sub: Subckt, charges: dict[str, float], cell: str, step: str) -> dict[str, float]:
    """The charge each net of the cell holds on its junctions (C): a diode's charge (its
    junctions' in the kit's subcircuit, each between its anode and cathode, summed) on its
    anode, its opposite on its cathode. Every junction of the cell is one of a diode's."""
    held: dict[str, float] = {}
    used = set()
    for d in sub.diodes:
        prefix = f"d.xdut.{(d.name if d.name[0] in 'Xx' else 'X' + d.name).lower()}."
        mine = [n for n in charges if n.startswith(prefix)]
        if not mine:
            raise IrvaError(cell, step, f"ngspice showed no junction of diode {d.name}")
        q = sum(charges[n] for n in mine)
        used.update(mine)
        held[d.anode] = held.get(d.anode, 0.0) + q
        held[d.cathode] = held.get(d.cathode, 0.0) - q
    stray = [n for n in charges if n.startswith("d.xdut.") and n not in used]
    if stray:
        raise IrvaError(cell, step, f"junctions of no diode of the netlist: {', '.join(stray)}")
    return held


def simulate_junction_charges(setup: PinSetup, sub: Subckt, folder: Path) -> JunctionCharges:
    """One ngspice session: at each DC level of the pin its operating point and every
    junction's charge (decks/arcless_junction.sp); what each source delivered from 0 V on:
    into the pin the charge its net holds more, out of VDD what the power net holds more,
    into VSS what the ground net holds less."""
    kit = open_kit(setup.kit)
    c = setup.corner
    levels = junction_levels(c.vdd, setup.thresholds[0])
    pins = {setup.power: "vdd", setup.ground: "vss", setup.pin: "in"}
    held = []
    for name, value in setup.held:
        pins[name] = f"held_{name}"
        held.append(f"V{name} held_{name} 0 {c.vdd * value:g}")
    for p in setup.ports:
        pins.setdefault(p, f"out_{p}")
    points, steps = [], []
    for k, v in enumerate(levels):
        start, end = ngspice.point_lines(k)
        points += [start, ngspice.render("arcless_junction_point.sp", point=k, pin=setup.pin, v=f"{v:.9g}"), end]
        steps.append(f"junction charge {setup.pin} at {v:.4g} V")
    deck = ngspice.render(
        "arcless_junction.sp", cell=setup.cell, pin=setup.pin,
        state=" ".join(f"{n}={v}" for n, v in setup.held) or "none", mos_lib=kit.mos_lib,
        mos_section=c.mos_section, netlist=setup.netlist, temp=c.temp, vdd=c.vdd,
        held_sources="\n".join(held), ports=" ".join(pins[p] for p in setup.ports), points="\n".join(points))
    outs = ngspice.run_session(deck, folder, kit, setup.cell, steps)
    stored = []
    for out, step in zip(outs, steps):
        ngspice.check_output(out, folder, setup.cell, step)
        stored.append(node_charges(sub, diode_charges(out, setup.cell, step), setup.cell, step))
    net = lambda k, n: stored[k].get(n, 0.0) - stored[0].get(n, 0.0)  # noqa: E731
    q_in = np.array([net(k, setup.pin) for k in range(len(levels))])
    q_vdd = np.array([net(k, setup.power) for k in range(len(levels))])
    q_vss = np.array([-net(k, setup.ground) for k in range(len(levels))])
    if not np.all(np.diff(q_in) > 0):
        raise IrvaError(setup.cell, steps[-1], f"the pin's junctions hold {q_in} C at {levels} V: a charge that "
                        "does not grow with the pin's voltage")
    return JunctionCharges(levels, q_in, q_vdd, q_vss)


def junction_capacitance(pin: str, q: JunctionCharges, vdd: float, threshold: float) -> PinCapacitance:
    """Rise: the charge from 0 V to the input threshold over that voltage; fall: from VDD
    down to it over the voltage moved (pF); one value at every slew."""
    rise = q.at(threshold * vdd)[0] / (threshold * vdd) / PF
    fall = (q.at(vdd)[0] - q.at((1 - threshold) * vdd)[0]) / ((1 - threshold) * vdd) / PF
    return PinCapacitance(pin, rise, fall, (rise, rise), (fall, fall))


def junction_power(pin: str, q: JunctionCharges, vdd: float, slews: list[float]) -> PinPowerGroup:
    """The supplies' energy of the pin's full swing, VDD*(Q_vdd + Q_vss)/2, rising; the
    falling edge returns it (pJ, the same at each slew)."""
    _, q_vdd, q_vss = q.at(vdd)
    energy = vdd * (q_vdd + q_vss) / 2 / PJ
    return PinPowerGroup(pin, None, [{}], {"rise_power": np.full(len(slews), energy),
                                          "fall_power": np.full(len(slews), -energy)}, list(slews))


def _junction_job(job):
    setup, sub, folder = job
    return setup.pin, simulate_junction_charges(setup, sub, Path(folder))


# ---------------------------------------------------------------- the cell

def pin_setup(kit: Kit, corner: Corner, header: Header, sub: Subckt, arcless: ArclessCell, netlist: Path,
              pin: str) -> PinSetup:
    held = tuple((p, 0) for p in arcless.held_pins if p != pin)
    return PinSetup(kit.name, corner, str(netlist), sub.name, tuple(sub.pins), arcless.power, arcless.ground,
                    pin, held, _thresholds(sub.name, header))


def pin_power_setup(kit: Kit, corner: Corner, header: Header, sub: Subckt, arcless: ArclessCell,
                    netlist: Path, pin: str) -> HiddenSetup:
    """The pin's edges as a hidden-power run (characterize.HiddenSetup): the other held pins
    at 0 V, no output loaded, the cell's internal nets watched back to DC."""
    held = tuple((p, 0) for p in arcless.held_pins if p != pin)
    return HiddenSetup(kit.name, corner, str(netlist), sub.name, tuple(sub.pins), arcless.power,
                       arcless.ground, pin, held, (), _thresholds(sub.name, header), 0.0, 1,
                       nodes=tuple(sorted(sub.nets() - set(sub.pins))))


def characterize_arcless(kit: Kit, corner: Corner, header: Header, sub: Subckt, arcless: ArclessCell,
                         run_dir: Path, area: float, scope: str = "full") -> ArclessCharacterization:
    """Everything a cell without logic arcs is written with; with `scope` "leakage" its
    operating points alone (leakage, a tie's constant)."""
    run_dir = prepare_run_dir(run_dir)
    started = cost_now()
    spice = run_dir / f"{sub.name}.spice"
    spice.write_text(to_spice(sub, kit.diode_lib(corner)))
    points = operating_points(kit, corner, sub, arcless, spice, run_dir / "leakage")
    constants = tie_constants(arcless, points[0], corner.vdd) if arcless.kind == TIE else {}
    if arcless.kind == TIE:
        check_pulled(arcless, constants, pulled_voltages(kit, corner, sub, arcless, spice, run_dir / "tie_pull"),
                     corner.vdd)
    if arcless.kind == BUS_HOLD:
        check_holding(arcless, points, corner.vdd)
    ch = ArclessCharacterization(arcless, corner, header, area, [(p.state, p.leakage) for p in points],
                                 constants, scope=scope)
    if scope == "full" and arcless.kind == ANTENNA:
        measure_junctions(kit, corner, header, sub, arcless, spice, run_dir, ch)
    if scope == "full" and arcless.kind == BUS_HOLD:
        measure_pin_edges(kit, corner, header, sub, arcless, spice, run_dir, ch)
    (run_dir / CELL_RECORD).write_text(json.dumps(cell_record(ch, run_dir, started), indent=1))
    return ch


def measure_junctions(kit: Kit, corner: Corner, header: Header, sub: Subckt, arcless: ArclessCell,
                      spice: Path, run_dir: Path, ch: ArclessCharacterization) -> None:
    """An antenna's pins: capacitance and internal power from their junction charges."""
    threshold = header.pct("input_threshold_pct_rise")
    jobs = [(pin_setup(kit, corner, header, sub, arcless, spice, pin), sub, str(run_dir / f"junction_{pin}"))
            for pin in arcless.held_pins]
    for pin, q in sorted(run_pool(_junction_job, jobs), key=lambda r: arcless.held_pins.index(r[0])):
        ch.junctions[pin] = q
        ch.pin_caps[pin] = junction_capacitance(pin, q, corner.vdd, threshold)
        ch.pin_power.append(junction_power(pin, q, corner.vdd, header.passive_slews))


def measure_pin_edges(kit: Kit, corner: Corner, header: Header, sub: Subckt, arcless: ArclessCell,
                      spice: Path, run_dir: Path, ch: ArclessCharacterization) -> None:
    """A bus holder's pin: capacitance from its edges' charge to the input threshold,
    internal power from their supplies' energy, DC to DC."""
    slews = header.passive_slews
    threshold = header.pct("input_threshold_pct_rise")
    jobs = [(pin_setup(kit, corner, header, sub, arcless, spice, pin), [s * NS for s in slews],
             str(run_dir / f"pin_{pin}")) for pin in arcless.held_pins]
    for pin, charges in run_pool(_charge_job, jobs):
        ch.charges[pin] = charges
        ch.pin_caps[pin] = pin_capacitance(pin, charges, corner.vdd, threshold)
    setups = [(HiddenState(pin, {}, {}), pin_power_setup(kit, corner, header, sub, arcless, spice, pin), slews)
              for pin in arcless.held_pins]
    ch.hidden_runs = characterize_hidden(setups, run_dir)
    ch.pin_power = [PinPowerGroup(r.pin, None, [{}], r.tables, r.slews) for r in ch.hidden_runs]


def cell_record(ch: ArclessCharacterization, run_dir: Path, started: tuple[float, float]) -> dict:
    """What characterising the cell cost, as characterize.cell_record writes it for a cell
    with arcs: CPU and wall seconds, workers, ngspice sessions, table values written, and
    the points that needed a retry or the slow-node rule (hidden-power runs)."""
    cpu, wall = cost_now()
    retries = [{"step": f"pin power {h.pin} input {e} slew={h.slews[i]:g}ns", "tries": n,
                "setting": HIDDEN_RETRIES[n - 2][0]} for h in ch.hidden_runs for e, i, n in h.retried]
    slow = [slow_node_record(f"pin power {h.pin} input {e} slew={h.slews[i]:g}ns", e, s)
            for h in ch.hidden_runs for e, i, s in h.slow]
    points = sum(g.tables[t].size for g in ch.pin_power for t in g.tables)
    return {"cell": ch.cell, "kind": ch.arcless.kind, "corner": ch.corner.tag,
            "cpu_seconds": round(cpu - started[0], 2), "wall_seconds": round(wall - started[1], 2),
            "workers": pool_size(), "sessions": len(list(run_dir.glob("**/ngspice.out"))),
            "table_points": points, "retries": retries, "slow_nodes": slow}
