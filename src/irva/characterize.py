"""Arcs x grid -> delay, slew, energy, leakage and pin capacitance, all from ngspice.

Energy convention: over a transition window the cell moves charge Q_vdd out of its
power rail and Q_vss into its ground rail. The supply energy of the transition is
VDD*(Q_vdd + Q_vss)/2: over a full rise-and-fall cycle this is exactly the energy the
supply delivers, and it splits it evenly between the two edges. Of it, the load's
share is C_L*VDD^2/2 on either edge; the rest is the cell's internal energy
(`rise_power` / `fall_power`, in pF*V^2 = pJ).
"""
from __future__ import annotations

import itertools
import os
from dataclasses import dataclass, field
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from .errors import IrvaError
from .kit import Corner, Header, Kit, open_kit, read_shipped_header
from .logic import Arc, CellLogic, LeakageState, analyse, simulation_state
from .netlist import Subckt, read_subckt, to_spice
from . import ngspice

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
PS, PF, PJ, PW = 1e-12, 1e-12, 1e-12, 1e-12
NS = 1e-9

# transition window: the output must settle (within 0.5% of the rail) inside it
SETTLE_FIXED = 0.5 * NS
SETTLE_PER_PF = 40 * NS  # about 10 time constants of the weakest x1 stack per pF
SETTLE_TOLERANCE = 0.005


def max_step(ramp: float, load: float) -> float:
    """Largest transient step: 1/20 of the input ramp and 1/40 of the output edge
    (estimated from the load, or from a slow ramp), within 0.25 ps..5 ps. Against
    0.1 ps runs on a21oi_1 it keeps delay within 0.1 ps, transition within 0.1 % and
    internal energy within 0.5 %; a fixed 5 ps step was 10 % off in internal energy
    and 4 % off in the load's energy at 1.6 fF."""
    edge = max(3e3 * load + 10 * PS, 0.1 * ramp)  # about 3 ps per fF for an x1 output
    return min(5 * PS, max(0.25 * PS, min(ramp / 20, edge / 40)))


def pool_size() -> int:
    """Workers for ngspice runs: the cores this process may use (nproc)."""
    want = os.environ.get("IRVA_JOBS")
    return int(want) if want else len(os.sched_getaffinity(0))


@dataclass(frozen=True)
class ArcSetup:
    """Everything one arc transient needs; small and picklable for the pool."""
    kit: str
    corner: Corner
    netlist: str  # the cell as ngspice reads it
    cell: str
    ports: tuple[str, ...]
    power: str
    ground: str
    related_pin: str
    pin: str
    side: tuple[tuple[str, int], ...]  # full side-input assignment
    out_after_rise: str  # "rise" | "fall": the output edge when the input rises
    thresholds: tuple[float, float, float, float, float]  # in, out, slew lo, slew hi, derate


@dataclass
class EdgeResult:
    """One measured transition of the output."""
    out_edge: str  # rise | fall
    delay: float  # s
    transition: float  # s, at the library's slew thresholds, derated
    e_supply: float  # J
    e_load: float  # J, measured on the load
    e_internal: float  # J
    q_in: float  # C moved into the related pin


def simulate_arc(setup: ArcSetup, slew: float, load: float, folder: Path) -> dict[str, EdgeResult]:
    """One transient, input rising then falling: {"rise": ..., "fall": ...} keyed by
    the input edge. `slew` in s at the library thresholds, `load` in F."""
    kit = open_kit(setup.kit)
    c = setup.corner
    th_in, th_out, lo, hi, derate = setup.thresholds
    ramp = slew * derate / (hi - lo)  # 0-100 % of a linear ramp
    window = 1.5 * ramp + SETTLE_FIXED + SETTLE_PER_PF * (load / PF)
    t_r = 50 * PS
    t_f = t_r + window
    t_end = t_f + window
    tmax = max_step(ramp, load)
    # ngspice 45 can fail with "timestep too small" on the very last step when the stop
    # time is a whole number of maximum steps; keep it a third of a step off
    t_stop = t_end + 20 * PS + tmax / 3
    pins = {setup.power: "vdd", setup.ground: "vss", setup.related_pin: "in", setup.pin: "out"}
    side_sources = []
    for name, value in setup.side:
        pins[name] = f"side_{name}"
        side_sources.append(f"V{name} side_{name} 0 {c.vdd * value:g}")
    for p in setup.ports:
        if p not in pins:
            raise IrvaError(setup.cell, "characterize", f"port {p} has no connection in the arc deck")
    out_after_fall = "fall" if setup.out_after_rise == "rise" else "rise"
    deck = ngspice.render(
        "arc.sp", cell=setup.cell, related_pin=setup.related_pin, pin=setup.pin,
        state=" ".join(f"{n}={v}" for n, v in setup.side) or "none",
        mos_lib=kit.mos_lib, mos_section=c.mos_section, netlist=setup.netlist, temp=c.temp,
        vdd=c.vdd, load=f"{load:.6e}", ramp=f"{ramp:.6e}", t_r=f"{t_r:.6e}", t_f=f"{t_f:.6e}",
        t_end=f"{t_end:.6e}", t_stop=f"{t_stop:.6e}", side_sources="\n".join(side_sources), v_start=0, v_mid=c.vdd,
        ports=" ".join(pins[p] for p in setup.ports), tstep=f"{min(ramp / 20, 1 * PS):.3e}",
        tmax=f"{tmax:.6e}", in_first="rise", in_second="fall",
        out_after_rise=setup.out_after_rise, out_after_fall=out_after_fall,
        v_in_th=c.vdd * th_in, v_out_th=c.vdd * th_out, v_slew_lo=c.vdd * lo,
        v_slew_hi=c.vdd * hi)
    step = f"characterize {setup.related_pin}->{setup.pin} slew={slew / NS:.4g}ns load={load / PF:.4g}pF"
    out = ngspice.run(deck, folder, kit, setup.cell, step)
    names = [f"{m}_{k}" for k in (1, 2) for m in
             ("delay", "tlo", "thi", "qvdd", "qvss", "qin", "eload", "vend")]
    m = ngspice.measures(out, names, setup.cell, step)
    results = {}
    for k, in_edge, out_edge in ((1, "rise", setup.out_after_rise), (2, "fall", out_after_fall)):
        final = c.vdd if out_edge == "rise" else 0.0
        if abs(m[f"vend_{k}"] - final) > SETTLE_TOLERANCE * c.vdd:
            raise IrvaError(setup.cell, step, f"output did not settle after input {in_edge} "
                            f"(v(out)={m[f'vend_{k}']:.4g} V at the window's end)")
        q_vdd, q_vss = -m[f"qvdd_{k}"], m[f"qvss_{k}"]
        e_supply = c.vdd * (q_vdd + q_vss) / 2
        e_switch = 0.5 * load * c.vdd ** 2
        transition = abs(m[f"thi_{k}"] - m[f"tlo_{k}"]) / derate
        results[in_edge] = EdgeResult(out_edge, m[f"delay_{k}"], transition, e_supply,
                                      abs(m[f"eload_{k}"]), e_supply - e_switch, -m[f"qin_{k}"])
    return results


def _arc_job(job):
    setup, i, j, slew, load, folder = job
    return i, j, simulate_arc(setup, slew, load, Path(folder))


def run_pool(fn, jobs: list) -> list:
    if not jobs:
        return []
    n = min(pool_size(), len(jobs))
    if n <= 1:
        return [fn(j) for j in jobs]
    with Pool(n) as pool:
        return list(pool.imap_unordered(fn, jobs))


@dataclass
class ArcTables:
    arc: Arc
    tables: dict[str, np.ndarray]  # cell_rise ... fall_power, rows = slews, cols = loads
    q_in: dict[str, np.ndarray] = field(default_factory=dict)  # by input edge, C


@dataclass
class PinCapacitance:
    pin: str
    rise_capacitance: float  # pF
    fall_capacitance: float
    rise_range: tuple[float, float]
    fall_range: tuple[float, float]

    @property
    def capacitance(self) -> float:
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass
class CellCharacterization:
    logic: CellLogic
    corner: Corner
    header: Header
    area: float
    slews: list[float]  # library time unit (ns)
    loads: list[float]  # library capacitance unit (pF)
    arcs: list[ArcTables]
    pin_caps: dict[str, PinCapacitance]
    leakage: list[tuple[LeakageState, float]]  # pW

    @property
    def cell_leakage_power(self) -> float:
        """Mean over the input states, each equally likely."""
        return float(np.mean([v for _, v in self.leakage]))


def arc_setup(kit: Kit, corner: Corner, header: Header, sub: Subckt, logic: CellLogic,
              netlist: Path, arc: Arc) -> ArcSetup:
    side = simulation_state(arc.state, logic.inputs, arc.related_pin)
    high = logic.evaluate(arc.pin, {**side, arc.related_pin: 1})
    low = logic.evaluate(arc.pin, {**side, arc.related_pin: 0})
    if high == low:
        raise IrvaError(sub.name, "characterize", f"state {side} does not sensitise "
                        f"{arc.related_pin}->{arc.pin}")
    th = (header.pct("input_threshold_pct_rise"), header.pct("output_threshold_pct_rise"),
          header.pct("slew_lower_threshold_pct_rise"), header.pct("slew_upper_threshold_pct_rise"),
          float(header.attributes["slew_derate_from_library"]))
    _same_thresholds(sub.name, header)
    return ArcSetup(kit.name, corner, str(netlist), sub.name, tuple(sub.pins), logic.power,
                    logic.ground, arc.related_pin, arc.pin, tuple(side.items()),
                    "rise" if high else "fall", th)


def _same_thresholds(cell: str, header: Header) -> None:
    for a in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
              "slew_upper_threshold_pct"):
        if header.attributes[a + "_rise"] != header.attributes[a + "_fall"]:
            raise IrvaError(cell, "characterize", f"{a}_rise differs from _fall; not supported")


def characterize_arcs(setups: list[tuple[Arc, ArcSetup]], slews_ns, loads_pf,
                      run_dir: Path) -> dict[int, ArcTables]:
    jobs = []
    for a, (arc, setup) in enumerate(setups):
        for (i, s), (j, c) in itertools.product(enumerate(slews_ns), enumerate(loads_pf)):
            jobs.append((setup, (a, i), j, s * NS, c * PF, str(run_dir / f"arc{a}_s{i}_c{j}")))
    shape = (len(slews_ns), len(loads_pf))
    out = {a: ArcTables(arc, {t: np.zeros(shape) for t in TABLES + POWER_TABLES},
                        {"rise": np.zeros(shape), "fall": np.zeros(shape)})
           for a, (arc, _) in enumerate(setups)}
    for (a, i), j, res in run_pool(_arc_job, jobs):
        t = out[a]
        for in_edge, r in res.items():
            t.tables[f"cell_{r.out_edge}"][i, j] = r.delay / NS
            t.tables[f"{r.out_edge}_transition"][i, j] = r.transition / NS
            t.tables[f"{r.out_edge}_power"][i, j] = r.e_internal / PJ
            t.q_in[in_edge][i, j] = r.q_in
    return out


def default_arc_tables(arc: Arc, states: list[ArcTables]) -> ArcTables:
    """The unconditional arc: the worst (largest) value of its states, point by point."""
    tables = {t: np.max([s.tables[t] for s in states], axis=0) for t in TABLES + POWER_TABLES}
    return ArcTables(arc, tables)


def pin_capacitances(logic: CellLogic, arcs: list[ArcTables], vdd: float) -> dict[str, PinCapacitance]:
    caps = {}
    for pin in logic.inputs:
        mine = [a for a in arcs if a.arc.related_pin == pin and a.q_in]
        if not mine:
            raise IrvaError(logic.cell, "characterize", f"no arc measured the capacitance of {pin}")
        rise = np.concatenate([a.q_in["rise"].ravel() for a in mine]) / vdd / PF
        fall = -np.concatenate([a.q_in["fall"].ravel() for a in mine]) / vdd / PF
        caps[pin] = PinCapacitance(pin, float(np.mean(rise)), float(np.mean(fall)),
                                   (float(rise.min()), float(rise.max())),
                                   (float(fall.min()), float(fall.max())))
    return caps


def _leakage_job(job):
    kit_name, corner, netlist, cell, ports, power, ground, state, folder = job
    kit = open_kit(kit_name)
    pins = {power: "vdd", ground: "vss"}
    sources = []
    for name, value in state.inputs.items():
        pins[name] = f"in_{name}"
        sources.append(f"V{name} in_{name} 0 {corner.vdd * value:g}")
    for p in ports:
        pins.setdefault(p, f"out_{p}")
    deck = ngspice.render("leakage.sp", cell=cell, state=state.when, mos_lib=kit.mos_lib,
                          mos_section=corner.mos_section, netlist=netlist, temp=corner.temp,
                          vdd=corner.vdd, input_sources="\n".join(sources),
                          ports=" ".join(pins[p] for p in ports))
    step = f"leakage at {state.when}"
    out = ngspice.run(deck, Path(folder), kit, cell, step)
    values = ngspice.op_values(out)
    total = 0.0
    for src, volts in [("vdd", corner.vdd)] + [(f"v{n.lower()}", corner.vdd * v)
                                                  for n, v in state.inputs.items()]:
        key = f"{src}#branch"
        if key not in values:
            raise IrvaError(cell, step, f"ngspice printed no current for {key}")
        total += -volts * values[key]
    for o, v in state.outputs.items():
        got = values.get(f"out_{o}".lower())
        if got is None or abs(got - corner.vdd * v) > 0.05 * corner.vdd:
            raise IrvaError(cell, step, f"output {o} at {got} V, expected logic {v}")
    if total <= 0:
        raise IrvaError(cell, step, f"leakage power {total:.3e} W is not positive")
    return state, total / PW


def characterize_leakage(kit: Kit, corner: Corner, sub: Subckt, logic: CellLogic,
                         netlist: Path, run_dir: Path) -> list[tuple[LeakageState, float]]:
    jobs = [(kit.name, corner, str(netlist), sub.name, tuple(sub.pins), logic.power,
             logic.ground, st, str(run_dir / f"leak{k}")) for k, st in enumerate(logic.leakage_states)]
    got = dict((st.when, v) for st, v in run_pool(_leakage_job, jobs))
    return [(st, got[st.when]) for st in logic.leakage_states]


def characterize_cell(netlist_path: Path, cell: str, corner: Corner, run_dir: Path,
                      kit: Kit | None = None, area: float | None = None) -> CellCharacterization:
    kit = kit or open_kit()
    sub = read_subckt(netlist_path, cell)
    logic = analyse(sub)
    header = read_shipped_header(kit, corner)
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    spice = run_dir / f"{cell}.spice"
    spice.write_text(to_spice(sub))
    measured = [a for a in logic.arcs if a.state is not None]
    setups = [(a, arc_setup(kit, corner, header, sub, logic, spice, a)) for a in measured]
    tables = characterize_arcs(setups, header.slews, header.loads, run_dir)
    by_state = {id(a): tables[k] for k, (a, _) in enumerate(setups)}
    arcs = []
    for a in logic.arcs:
        if a.state is not None:
            arcs.append(by_state[id(a)])
        else:
            states = [by_state[id(b)] for b in measured
                      if b.related_pin == a.related_pin and b.pin == a.pin]
            arcs.append(default_arc_tables(a, states))
    leakage = characterize_leakage(kit, corner, sub, logic, spice, run_dir)
    return CellCharacterization(logic, corner, header, area if area is not None else kit.cell_area(cell),
                                header.slews, header.loads, arcs,
                                pin_capacitances(logic, [by_state[id(a)] for a in measured], corner.vdd),
                                leakage)
