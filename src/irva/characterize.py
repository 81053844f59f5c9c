"""Arcs x grid -> delay, slew, energy, leakage and pin capacitance, all from ngspice.

Energy convention (README, "Energy"): over a transition window the cell moves charge
Q_vdd out of its power rail and Q_vss into its ground rail. The supply energy of the
transition is VDD*(Q_vdd + Q_vss)/2: over a full rise-and-fall cycle this is exactly the
energy the supply delivers, and it splits it evenly between the two edges. Of it, the
load's share is C_L*VDD^2/2 on either edge (`internal_power_calculation :
exclude_switching_on_rise_and_fall`); where the related pin drives an input stage of its
own (logic.CellLogic.input_stage_pins), that stage's energy, which every edge of the pin
costs, is the pin's (a pin-level group for the states in which the edge moves an
output) and is left out of the arc; the rest is the arc's internal energy (`rise_power` /
`fall_power`, in pF*V^2 = pJ). A group's power is the mean of the full side-input states
it stands for, each equally likely (its timing is their worst): OpenSTA averages an
output's groups of one related pin and adds an input's groups each weighted by the
probability of its `when`, so the pin-level groups of an input partition its states.
"""
from __future__ import annotations

import itertools
import json
import resource
import shutil
import time
from contextlib import contextmanager
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

import numpy as np

from .errors import IrvaError
from .kit import Corner, Header, Kit, open_kit, read_shipped_header
from .grid import UNIT_INVERTER, drive_strength, load_index, positions, unit_widths
from .arcless import recognise
from .logic import (Arc, CellLogic, HiddenState, LeakageState, analyse, completions, sdf_cond_string,
                    simulation_state, when_string)
from .netlist import Subckt, read_subckt, to_spice
from . import ngspice, refine
from .session import pool_size, run_pool

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
ENERGY_RECORD = "energy.json"  # in a cell's run folder: every edge's energies
REFINE_RECORD = "refine.json"  # in a cell's run folder: what refining each arc's index did
CELL_RECORD = "cell.json"  # in a cell's run folder: its cost, retries and slow-node cases
PS, PF, PJ, PW = 1e-12, 1e-12, 1e-12, 1e-12
NS = 1e-9

# transition window: the output must settle (within 0.1 % of the rail) inside it. The
# first window is a guess from the ramp and the load per unit of drive; a run whose
# output has not settled is run again with a window SETTLE_GROWTH times longer, at most
# SETTLE_RETRIES times; then it is an error. What the load still has to take at the
# window's end is counted (see edge_charges): with it, nor4_1 B->Y at 1.263 ns, 0.18 pF
# moves 0.08 % (rising output) and 0.76 % (falling) from 0.1 % to 0.01 % of VDD; without
# it, a window that ended at 0.5 % left out 0.65 fJ of 5.87 fJ.
SETTLE_FIXED = 0.5 * NS
SETTLE_PER_PF = 40 * NS  # about 10 time constants of a x1 two-stack per pF
SETTLE_TOLERANCE = 0.001
SETTLE_GROWTH = 4.0
SETTLE_RETRIES = 3
# Within a run the window ends at the first step of a ladder of this ratio at which the
# edge has settled, not at the run's end: where a stack node still creeps after the
# output has settled (a221oi_1 C1->Y, 0.3 pF: 0.024 fJ per doubling of the window), a
# tighter rule lengthens the window by a step, not by SETTLE_GROWTH.
SETTLE_LADDER = 2 ** 0.5
# Hidden power is measured from DC to DC: a stack node that the edge leaves floating
# drains sub-threshold, about 45 mV per fourfold time, for 10-30 us (and one left
# charged by leakage alone settles over 0.1-1 ms), so no short window holds its energy
# (nor4_1 C falling with A high: -0.07 fJ in a 0.6 ns window, 1.25 fJ from DC to DC;
# reports/energy_window.txt). The window ends at the first of hidden_windows() at which
# every internal node of the copy is within HIDDEN_NODE_TOL of the DC operating point
# of its end state and the window's last fifth draws under HIDDEN_TAIL of the edge's
# charge beyond the DC leakage.
HIDDEN_TAIL = 0.01
HIDDEN_NODE_TOL = 1e-3  # V
# s, the longest window and the run's length. Nearly every hidden edge of the proving set
# leaves a stack node floating (nand2_1 A with B low), back at DC only after 0.1-10 ms: one
# run of HIDDEN_LAST costs half of runs of 1 us, 100 us and 10 ms in turn, and moves no
# energy of seven such edges by more than 0.006 fJ (0.5 %)
HIDDEN_LAST = 10e-3
HIDDEN_TMAX = 10e-6  # s, the largest step (and a thousandth of a run, at least 10 ns); within
# it the step follows the truncation error
# chgtol a tenth of the arcs' (a step of up to HIDDEN_TMAX must still see the edge):
# reltol, abstol, vntol, gmin and chgtol ten times tighter move the energy of a21oi_1 B1,
# nor4_1 C and a221oi_1 B1 (floating nodes) by at most 0.012 fJ (1.5 %), and chgtol 1e-19
# alone by under 0.002 fJ; with a221oi_1 C1 and mux2_1 S they agree with a run of steps of
# at most 1 us, chgtol 1e-19 and reltol 1e-5 within 0.017 fJ (bench/energy_window.py).
# All five tightened together fail on mux2_1 S at 0.33 ns ("timestep too small").
HIDDEN_TOLERANCES = {"reltol": 1e-4, "abstol": 1e-14, "vntol": 1e-7, "gmin": 1e-15, "chgtol": 1e-18}
# A node slower than HIDDEN_LAST (and4_2 A falling with B and D low, C high: the node between
# the two lowest nmos, with both off, drains by sub-threshold leakage alone, 0.446 V at 3.16
# ms, 0.276 V at 10 ms, 0.223 V at DC) is not waited for: what it still moves is bounded from
# its distance and its capacitance, estimated from the run's own trend and counted
# (slow_node_rest), where the bound is within the independent check's hidden-power
# tolerance (spec.toml [independent] hidden_power and hidden_power_abs, pJ; a test holds
# them equal); else the cell fails. The capacitance is
# the node's at the end state's DC point, from an AC run at NODE_FREQUENCY (Hz): far above
# the leakage's corner (C/G, microseconds and more), far below an on device's (picoseconds).
NODE_FREQUENCY = 1e8
# A group stands for every full side-input state its `when` admits: its timing tables
# are the worst of them point by point, its power tables their mean (each state equally
# likely). Where they differ by more than these (a share of the worst or, for energies,
# an amount in pJ, whichever is larger), each state is also written as a `when` group of
# its own, so that STA can use the sharper numbers; spec.toml's [independent]
# tolerances, the check's, are the same figures.
SPLIT_TIMING = 0.005
SPLIT_POWER, SPLIT_POWER_ABS = 0.02, 5e-5
SPLIT_HIDDEN, SPLIT_HIDDEN_ABS = 0.02, 1e-4
SLOW_REST = (SPLIT_HIDDEN, SPLIT_HIDDEN_ABS)


# The arc and hidden-power transients' tolerances; a setup's `tighten` divides each.
# chgtol: ngspice's default 1e-14 C is eight times the charge of a 1 fF node at 1.2 V,
# which leaves the truncation-error control blind to a cell's nodes: a slow input's
# fast output edge (mux2_1 S->X at 2.507 ns, 1 fF) came out 3.3 % long in transition.
# With chgtol 1e-17 and trtol 1, over 36 points of six arcs (the grid's corners and
# middle) against runs at a twentieth of max_step: delay within 0.02 %, transition
# within 0.31 %, internal energy within 0.31 %, at the same CPU time (chgtol 1e-18:
# 0.25 % for 20 % more; half the step: 0.29 % for twice).
TRANSIENT_TOLERANCES = {"reltol": 1e-4, "abstol": 1e-14, "vntol": 1e-7, "gmin": 1e-15, "chgtol": 1e-17}


def transient_options(tighten: float = 1.0, tolerances: dict[str, float] = TRANSIENT_TOLERANCES,
                      method: str = "gear", trtol: float = 1.0) -> str:
    """The `.option` line's values of an arc or hidden-power transient."""
    tols = " ".join(f"{k}={v / tighten:.3g}" for k, v in tolerances.items())
    return f"{tols} trtol={trtol:g} method={method}"


def hidden_windows(first: float) -> list[float]:
    """The candidate ends of a hidden-power window (s from the input edge's start): the
    first window of an arc, then every half decade from 10 ns up to HIDDEN_LAST."""
    ladder = [1e-8 * 10 ** (k / 2) for k in range(round(2 * np.log10(HIDDEN_LAST / 1e-8)) + 1)]
    return [first] + [w for w in ladder if w > first * (1 + 1e-9)]


@dataclass(frozen=True)
class StepRule:
    """How an arc transient is stepped: its largest step is 1/`per_edge` of the output
    edge, within `floor`..`ceiling` (s), the edge estimated from the load per unit of
    drive or from the input ramp, whose share of the estimate is at most `ramp_edge` (s);
    within it each step follows the truncation error, under the `.option` tolerances
    (`tolerances`, `trtol`, integration `method`); its first step (`tran`'s tstep) is
    `first_step` times a twentieth of the input ramp, at most 1 ps."""
    per_edge: float
    floor: float
    ceiling: float
    ramp_edge: float = float("inf")
    tolerances: tuple[tuple[str, float], ...] = tuple(TRANSIENT_TOLERANCES.items())
    method: str = "gear"
    trtol: float = 1.0
    first_step: float = 1.0

    def options(self, tighten: float = 1.0) -> str:
        return transient_options(tighten, dict(self.tolerances), self.method, self.trtol)


# Measured on every arc of the proving set in every full state at the corners and middle of
# its grid against runs of 0.1 ps steps (bench/step_control.py, reports/step_control.txt).
ARC_STEP = StepRule(per_edge=40, floor=1 * PS, ceiling=1 * NS, ramp_edge=200 * PS)

# A point whose transient stops short of its end (ngspice: "timestep too small", as
# mux2_2 S->X did at 0.04611 ns, 78 fF, at the input ramp's first corner) runs again in
# its session from its DC point under each of these in turn (a change of its StepRule, or
# of its HiddenSetup), then it is an error naming the point. Chosen by measurement
# (bench/retry_settings.py, reports/retry_settings.txt): each candidate run as a first
# try on every arc state of the proving set, and4_2 and mux2_2 at the corners and middle
# of its grid (612 points) and every hidden-power state at the first and last slew (316).
# Three times the first step never stopped and stayed within 0.19 of the independent
# check's tolerances of the first try's values; a third of it, 0.18; a tenth stopped
# itself on 3 points (buf_8 at 2.4 pF), a hundredth on 99. Trapezoidal integration never
# stopped and does for the arcs (0.30), not for hidden power: over a 10 ms run of long
# steps it rings, and no hidden-power state's charge had settled at the run's end.
ARC_RETRIES = (("three times the first step", {"first_step": 3.0}),
               ("trapezoidal integration", {"method": "trap"}))
HIDDEN_RETRIES = (("three times the first step", {"first_step": 3.0}),
                  ("a third of the first step", {"first_step": 0.3}))


def tries(first, retries=ARC_RETRIES) -> list[tuple[str, object]]:
    """A point's tries: `first` (an arc's StepRule, a hidden-power HiddenSetup), then each
    of `retries` applied to it."""
    return [("first", first)] + [(name, replace(first, **change)) for name, change in retries]


def max_step(ramp: float, load: float, drive: int = 1, rule: StepRule = ARC_STEP) -> float:
    """Largest transient step: 1/40 of the output edge, estimated from the load per unit
    of drive or from a slow ramp (a tenth of it, at most 200 ps), at least 1 ps; within it
    the step follows the truncation error (see TRANSIENT_TOLERANCES), which also resolves
    a fast input ramp (its corners are breakpoints). The landed rule (within 0.25..5 ps,
    the ramp's share unbounded) stepped a 0.3 pF load's settling tail at 5 ps; without
    the 5 ps bound the ramp's share must keep it, or a slow input's fast output edge
    moves by 0.12 % (inv_1, 2.507 ns, 1 fF). A step of 1/20 of the edge moves transitions
    by 0.3 %, `trtol` 7 by 1.4 %, reltol 3e-4 by 0.7 %; a floor of 1 ps (0.25 landed)
    moves the fastest edges at 1 fF by 0.3 %, within 0.1 ps (reports/step_control.txt)."""
    edge = max(3e3 * load / drive + 10 * PS, min(0.1 * ramp, rule.ramp_edge))  # ~3 ps per fF at x1
    return min(rule.ceiling, max(rule.floor, edge / rule.per_edge))


def first_window(ramp: float, load: float, drive: int) -> float:
    """The first guess of one edge's window (s)."""
    return 1.5 * ramp + SETTLE_FIXED + SETTLE_PER_PF * (load / drive / PF)


class Unsettled(IrvaError):
    """The output (or the supply charge) had not settled at the window's end."""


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
    drive: int = 1  # of the output pin, in x1 inverters
    settle: float = SETTLE_TOLERANCE  # the output's distance from its rail that ends a window
    tighten: float = 1.0  # the transient's tolerances divided by this
    step: StepRule = ARC_STEP

    @property
    def out_after_fall(self) -> str:
        return "fall" if self.out_after_rise == "rise" else "rise"


@dataclass
class EdgeResult:
    """One measured transition of the output."""
    out_edge: str  # rise | fall
    delay: float  # s
    transition: float  # s, at the library's slew thresholds, derated
    e_supply: float  # J
    e_load: float  # J, measured on the load
    e_internal: float  # J
    q_in: float  # C moved into the related pin up to its input threshold crossing
    tries: int = 1  # the transient's tries (1: it ran the first time; see ARC_RETRIES)


def edge_charges(m: dict[str, float], k: int, c: int, window: float) -> tuple[float, float]:
    """Charge out of VDD and into VSS over copy `k`'s window, less what the DC (leakage)
    currents of its end state move over the same window: leakage is its own entry, and
    an edge's energy must not grow with the window it is measured over. The end state of
    one copy is the start state of the other, whose first point is its DC operating
    point. (The currents at the window's end are no leakage: while the output is still
    0.5 % of VDD from its rail, a 0.18 pF load draws 0.4 uA, 2.8 fJ over 12.5 ns.) `c`:
    the window's candidate end (window_ends)."""
    j = 3 - k
    return (-(m[f"qvdd_{k}_{c}"] - m[f"i0vdd_{j}"] * window),
            m[f"qvss_{k}_{c}"] - m[f"i0vss_{j}"] * window)


def load_rest(out_edge: str, v_end: float, vdd: float, load: float) -> tuple[float, float]:
    """The charge the load still takes after the window, by rail (VDD, VSS): a rising
    output draws the rest of its charge from VDD, a falling one returns it into VSS."""
    return (load * (vdd - v_end), 0.0) if out_edge == "rise" else (0.0, load * v_end)


def window_ends(window: float, attempt: int) -> list[float]:
    """The candidate ends of one run's window (s from the input edge's start), shortest
    first, the run's `window` the last: the ladder's steps above the previous run's."""
    if attempt == 0:
        return [window]
    ends, w = [], window / SETTLE_GROWTH * SETTLE_LADDER
    while w < window * (1 - 1e-9):
        ends.append(w)
        w *= SETTLE_LADDER
    return ends + [window]


def arc_step(setup: ArcSetup, slew: float, load: float) -> str:
    """The step a point of an arc's table is named by in an error."""
    return f"characterize {setup.related_pin}->{setup.pin} slew={slew / NS:.4g}ns load={load / PF:.4g}pF"


def input_ramp(setup, slew: float) -> float:
    """The 0-100 % time (s) of the linear input ramp whose slew, at the library's
    thresholds and derated, is `slew`."""
    _, _, lo, hi, derate = setup.thresholds
    return slew * derate / (hi - lo)


def simulate_arc(setup: ArcSetup, slew: float, load: float, folder: Path) -> dict[str, EdgeResult]:
    """One point: {"rise": ..., "fall": ...} keyed by the input edge (see simulate_arc_table)."""
    return simulate_arc_table(setup, [(slew, load)], folder)[0]


def simulate_arc_table(setup: ArcSetup, points: list[tuple[float, float]],
                       folder: Path) -> list[dict[str, EdgeResult]]:
    """Every (slew, load) point of one arc in one side-input state, in one ngspice session:
    per point, the input rising and falling, {"rise": ..., "fall": ...} keyed by the input
    edge. `slew` in s at the library thresholds, `load` in F. A point whose output has not
    settled by its window's end runs again within the session, its window SETTLE_GROWTH
    times longer, SETTLE_RETRIES times at most; an edge keeps the first window it settles
    in (both edges run in one transient, each on its own copy of the cell, and an edge's
    energy is its window's)."""
    steps = [arc_step(setup, s, c) for s, c in points]
    windows = [first_window(input_ramp(setup, s), c, setup.drive) for s, c in points]
    return _arc_session(setup, points, steps, windows, folder)


def copy_ports(ports: tuple[str, ...], pins: dict[str, str], shared: set[str], k: int) -> str:
    """The node list of copy `k` of the cell: its own nodes, but the shared ones."""
    return " ".join(pins[p] if pins[p] in shared else f"{pins[p]}_{k}" for p in ports)


T_R = 50 * PS  # the input edge starts here; before it, each copy sits at its DC point
# an arc deck's integrators of charge (decks/arc.sp): the measure read off each, its node
INTEGRATORS = (("qvdd", "vdd"), ("qvss", "vss"), ("qin50", "in"))


def _arc_session(setup: ArcSetup, points: list[tuple[float, float]], steps: list[str],
                 windows: list[float], folder: Path) -> list[dict[str, EdgeResult]]:
    kit = open_kit(setup.kit)
    c = setup.corner
    pins = {setup.power: "vdd", setup.ground: "vss", setup.related_pin: "in", setup.pin: "out"}
    side_sources = []
    for name, value in setup.side:
        pins[name] = f"side_{name}"
        side_sources.append(f"V{name} side_{name} 0 {c.vdd * value:g}")
    for p in setup.ports:
        if p not in pins:
            raise IrvaError(setup.cell, steps[0], f"port {p} has no connection in the arc deck")
    shared = {f"side_{n}" for n, _ in setup.side}
    deck = ngspice.render(
        "arc.sp", cell=setup.cell, related_pin=setup.related_pin, pin=setup.pin,
        state=" ".join(f"{n}={v}" for n, v in setup.side) or "none",
        mos_lib=kit.mos_lib, mos_section=c.mos_section, netlist=setup.netlist, temp=c.temp,
        vdd=c.vdd, side_sources="\n".join(side_sources),
        ports_1=copy_ports(setup.ports, pins, shared, 1), ports_2=copy_ports(setup.ports, pins, shared, 2),
        out_after_rise=setup.out_after_rise, out_after_fall=setup.out_after_fall,
        options=setup.step.options(setup.tighten),
        points="\n".join(_arc_point(setup, k, slew, load, w) for k, ((slew, load), w)
                         in enumerate(zip(points, windows))))
    outs = ngspice.run_session(deck, folder, kit, setup.cell, steps)
    return [_arc_results(setup, out, folder, step, load, w)
            for out, step, (_, load), w in zip(outs, steps, points, windows)]


def copy_finals(setup: ArcSetup) -> tuple[float, float]:
    """Where each copy's output ends (V): copy 1's input rises, copy 2's falls."""
    vdd = setup.corner.vdd
    return (vdd, 0.0) if setup.out_after_rise == "rise" else (0.0, vdd)


def _arc_point(setup: ArcSetup, k: int, slew: float, load: float, window: float) -> str:
    """Point `k` of an arc session's `.control`: per try (see ARC_RETRIES), its first window
    (decks/arc_point.sp), and each longer one, run only while an output has not settled."""
    texts, options = [], []
    for _, rule in tries(setup.step):
        s = replace(setup, step=rule)
        attempts = [_arc_attempt(s, k, a, slew, load, window * SETTLE_GROWTH ** a)
                    for a in range(SETTLE_RETRIES + 1)]
        text = attempts[-1]
        for attempt in reversed(attempts[:-1]):
            text = f"{attempt}\nif unsettled\n{text}\nend"
        texts.append(text)
        options.append(rule.options(setup.tighten))
    return ngspice.tried_point(k, texts, options)


def _arc_attempt(setup: ArcSetup, k: int, a: int, slew: float, load: float, window: float) -> str:
    """Window `a` of point `k`: its transient and measures, each named with the suffix _a<a>."""
    c = setup.corner
    th_in, th_out, lo, hi, _ = setup.thresholds
    ramp = input_ramp(setup, slew)
    tmax = max_step(ramp, load, setup.drive, setup.step)
    ends = window_ends(window, a)
    # ngspice 45 can fail with "timestep too small" on the very last step when the stop
    # time is a whole number of maximum steps; keep it a third of a step off
    t_stop = T_R + ends[-1] + 20 * PS + tmax / 3
    suffix, tol = f"_a{a}", setup.settle * c.vdd
    window_measures, unsettled = [], []
    for copy, final in zip((1, 2), copy_finals(setup)):
        window_measures += [f"meas tran {q}_{copy}_r{suffix} find v(sum_{node}_{copy}) at={T_R:.6e}"
                            for q, node in INTEGRATORS]
        for n, w in enumerate(ends):
            to = f"{T_R + w:.6e}"
            window_measures += [f"meas tran vend_{copy}_{n}{suffix} find v(out_{copy}) at={to}",
                                f"meas tran eload_{copy}_{n}{suffix} integ pload_{copy} from={T_R:.6e} to={to}"]
            window_measures += [f"meas tran {q}_{copy}_{n}{suffix} find v(sum_{node}_{copy}) at={to}"
                                for q, node in INTEGRATORS if q != "qin50"]
        unsettled.append("(" + " and ".join(f"(abs(vend_{copy}_{n}{suffix} - {final:g}) gt {tol:.6e})"
                                            for n in range(len(ends))) + ")")
    return ngspice.render(
        "arc_point.sp", point=k, attempt=a, a=suffix, slew=f"{slew / NS:.6g}", load_pf=f"{load / PF:.6g}",
        window=f"{ends[-1] / NS:.6g}", load=f"{load:.6e}", vdd=c.vdd, t_r=f"{T_R:.6e}",
        t_ramp_end=f"{T_R + ramp:.6e}", tstep=f"{min(ramp / 20, 1 * PS) * setup.step.first_step:.3e}",
        t_stop=f"{t_stop:.6e}", stop_check=ngspice.stop_check(float(f"{t_stop:.6e}")), tmax=f"{tmax:.6e}",
        out_after_rise=setup.out_after_rise, out_after_fall=setup.out_after_fall,
        v_in_th=c.vdd * th_in, v_out_th=c.vdd * th_out, v_slew_lo=c.vdd * lo, v_slew_hi=c.vdd * hi,
        t_in_1=f"{T_R + th_in * ramp:.6e}", t_in_2=f"{T_R + (1 - th_in) * ramp:.6e}",
        window_measures="\n".join(window_measures), settle=f"{tol:.4g}", growth=f"{SETTLE_GROWTH:g}",
        unsettled=" or ".join(unsettled))


def _arc_results(setup: ArcSetup, out: str, folder: Path, step: str, load: float,
                 window: float) -> dict[str, EdgeResult]:
    """One point's edges from its part of the session's output, its last try's: each copy
    from the first window, and the first end of it, at which its output has settled."""
    tried, out = ngspice.last_try(out)
    with named_try([name for name, _ in tries(setup.step)], tried):
        return _arc_edges(setup, out, folder, step, load, window, tried + 1)


@contextmanager
def named_try(names: list[str], tried: int):
    """An error of a point's last try (of `names`, see ARC_RETRIES) says which try it was."""
    try:
        yield
    except IrvaError as e:
        if not tried:
            raise
        raise IrvaError(e.cell, e.step, f"{e.message} (try {tried + 1} of {len(names)}, "
                        f"{names[tried]})") from None


def _arc_edges(setup: ArcSetup, out: str, folder: Path, step: str, load: float, window: float,
               tried: int) -> dict[str, EdgeResult]:
    """The edges of one try's output (see _arc_results)."""
    c = setup.corner
    derate = setup.thresholds[4]
    ngspice.check_output(out, folder, setup.cell, step, measures=False)
    found = ngspice.all_measures(out)
    ran = [a for a in range(SETTLE_RETRIES + 1) if f"vend_1_0_a{a}" in found]
    if ran != list(range(len(ran))) or not ran:
        raise IrvaError(setup.cell, step, f"ngspice in {folder} measured no window's end")
    ends = [window_ends(window * SETTLE_GROWTH ** a, a) for a in ran]
    kept, ignore = {}, []  # copy -> (window, end); measures of unsettled windows may fail
    for a in ran:
        for k, final in zip((1, 2), copy_finals(setup)):
            if k in kept:
                continue
            there = [n for n in range(len(ends[a]))
                     if abs(found[f"vend_{k}_{n}_a{a}"] - final) <= setup.settle * c.vdd]
            if there:
                kept[k] = (a, there[0])
            else:
                ignore.append(f"_{k}_a{a} ")
    if len(kept) < 2:
        k, a = min({1, 2} - set(kept)), ran[-1]
        v_end = found[f"vend_{k}_{len(ends[a]) - 1}_a{a}"]
        edge = "rise" if k == 1 else "fall"
        if len(ran) <= SETTLE_RETRIES:
            raise IrvaError(setup.cell, step, f"ngspice ran no longer window after input {edge}, though "
                            f"v(out)={v_end:.6g} V at the window's end is not within the settle tolerance")
        raise IrvaError(setup.cell, step, f"output did not settle after input {edge} (v(out)={v_end:.4g} V "
                        f"at the window's end), after {len(ran)} windows up to "
                        f"{window * SETTLE_GROWTH ** a / NS:.4g} ns")
    # a measurement of a window in which a copy had not settled may fail; nothing else may
    ngspice.check_output(out, folder, setup.cell, step, ignore=ignore)
    names = {}  # copy -> the names its edge reads, without the window's suffix
    for k, (a, n) in kept.items():
        names[k] = [f"{q}_{k}" for q in ("delay", "tlo", "thi", "qin50")]
        names[k] += [f"{q}_{k}_{n}" for q in ("qvdd", "qvss", "eload", "vend")]
        names[k] += [f"{q}_{k}_r" for q, _ in INTEGRATORS] + [f"{q}_{j}" for j in (1, 2) for q in ("i0vdd", "i0vss")]
    got = ngspice.measures(out, [f"{x}_a{kept[k][0]}" for k in names for x in names[k]], setup.cell, step)
    results = {}
    for k, in_edge, out_edge in ((1, "rise", setup.out_after_rise), (2, "fall", setup.out_after_fall)):
        a, n = kept[k]
        m = {x: got[f"{x}_a{a}"] for x in names[k]}
        for q, _ in INTEGRATORS:  # integrator values (pC) -> the charge moved since t_r (C)
            at = f"{q}_{k}" if q == "qin50" else f"{q}_{k}_{n}"
            m[at] = (m[at] - m[f"{q}_{k}_r"]) * 1e-12
        q_vdd, q_vss = edge_charges(m, k, n, ends[a][n])
        rest_vdd, rest_vss = load_rest(out_edge, m[f"vend_{k}_{n}"], c.vdd, load)
        e_supply = c.vdd * (q_vdd + rest_vdd + q_vss + rest_vss) / 2
        e_switch = 0.5 * load * c.vdd ** 2
        transition = abs(m[f"thi_{k}"] - m[f"tlo_{k}"]) / derate
        results[in_edge] = EdgeResult(out_edge, m[f"delay_{k}"], transition, e_supply,
                                      abs(m[f"eload_{k}_{n}"]), e_supply - e_switch, -m[f"qin50_{k}"],
                                      tried)
    return results


def _arc_job(job):
    setup, a, points, folder = job
    return a, points, simulate_arc_table(setup, [(s * NS, c * PF) for s, c in points], Path(folder))


@dataclass
class ArcTables:
    arc: Arc
    tables: dict[str, np.ndarray]  # cell_rise ... fall_power, rows = index_1, cols = index_2
    index_1: list[float]  # input slews (ns): the kit's, and any refine added
    index_2: list[float]  # loads (pF): the kit's scaled by the drive, and any refine added
    q_in: dict[str, np.ndarray] = field(default_factory=dict)  # by input edge, C
    e_supply: dict[str, np.ndarray] = field(default_factory=dict)  # by input edge, J
    e_load: dict[str, np.ndarray] = field(default_factory=dict)  # by input edge, J, on the load
    # by input edge, J per row (slew): the related pin's input-stage energy, left out of
    # the power tables (none: the pin has no input stage; see without_input_stage)
    e_pin: dict[str, np.ndarray] = field(default_factory=dict)
    # (slew ns, load pF, its tries) of each simulated point that took more than one try
    retried: list[tuple[float, float, int]] = field(default_factory=list)

    def grid(self, slews: list[float], loads: list[float]) -> tuple[list[int], list[int]]:
        """The rows and columns of these slews and loads (each must be an index point)."""
        return positions(self.index_1, slews), positions(self.index_2, loads)


@dataclass
class HiddenTables:
    """Hidden power of input `pin` in one full side-input state."""
    pin: str
    state: HiddenState
    tables: dict[str, np.ndarray]  # rise_power, fall_power over `slews` (pJ)
    slews: list[float] = field(default_factory=list)  # ns: the passive template's, and for
    # an input-stage pin every slew of its arcs' tables
    e_supply: dict[str, np.ndarray] = field(default_factory=dict)  # by input edge, J
    e_load: dict[str, np.ndarray] = field(default_factory=dict)
    # (input edge, slew index, its tries) of each point that took more than one try
    retried: list[tuple[str, int, int]] = field(default_factory=list)
    # (input edge, slew index, what the slow-node rule counted) of each edge it acted on
    slow: list[tuple[str, int, "SlowNodes"]] = field(default_factory=list)

    @property
    def when(self) -> str | None:
        return self.state.when


@dataclass
class PinPowerGroup:
    """A pin-level internal_power group as written: its `when`, the full side-input
    states (of the inputs other than `pin`) it stands for, and its tables, their mean.
    A hidden-power group stands for states in which the pin's edge moves no output; the
    input-stage group (`stage`) for those in which it moves one, where the arcs leave the
    stage's energy to the pin. A pin's groups never share a state: OpenSTA adds every
    group whose `when` holds."""
    pin: str
    when: str
    states: list[dict[str, int]]
    tables: dict[str, np.ndarray]  # rise_power, fall_power over `slews` (pJ)
    slews: list[float]  # ns
    stage: bool = False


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
    slews: list[float]  # the kit's index_1 (ns); an arc's own index may hold more
    loads: dict[str, list[float]]  # per output pin, the kit's index_2 scaled by the drive (pF)
    drive: dict[str, int]  # per output pin, in x1 inverters
    arcs: list[ArcTables]
    pin_caps: dict[str, PinCapacitance]
    leakage: list[tuple[LeakageState, float]]  # pW
    hidden: list[PinPowerGroup] = field(default_factory=list)  # the pin-level groups written
    scope: str = "full"  # or "leakage": only the leakage states were characterised
    # what was simulated: every arc and hidden edge in every full side-input state
    arc_runs: list[ArcTables] = field(default_factory=list)
    hidden_runs: list[HiddenTables] = field(default_factory=list)
    refined: list[dict] = field(default_factory=list)  # refine_record() per arc

    @property
    def cell(self) -> str:
        return self.logic.cell

    @property
    def cell_leakage_power(self) -> float:
        """Mean over the input states, each equally likely."""
        return float(np.mean([v for _, v in self.leakage]))

    def energy_points(self) -> list[dict]:
        """Every simulated edge's supply energy and what a power analysis adds up for it
        (J): the arc's internal energy as its state's table holds it, the related pin's
        input-stage energy (written on the pin), and the load's energy measured on its
        capacitor; a hidden edge's is all the pin's. `pair` names the edge pair (the same
        state and point, the input rising and falling). The record the energy-balance
        check reads."""
        out = []
        for at in self.arc_runs:
            a = at.arc
            for edge in at.e_supply:
                label = f"{a.related_pin}->{a.pin} {a.when or ''}".replace("  ", " ").strip()
                table = at.tables[f"{output_edge(a, edge)}_power"]
                for (i, j), supply in np.ndenumerate(at.e_supply[edge]):
                    pair = f"{label} slew {at.index_1[i]} load {at.index_2[j]}"
                    out.append({"point": f"{label} input {edge} slew {at.index_1[i]} load {at.index_2[j]}",
                                "pair": pair, "supply": supply, "internal": table[i, j] * PJ,
                                "pin": at.e_pin[edge][i] if at.e_pin else 0.0, "load": at.e_load[edge][i, j]})
        for ht in self.hidden_runs:
            for edge in ht.e_supply:
                for i, supply in enumerate(ht.e_supply[edge]):
                    pair = f"{ht.pin} hidden {ht.when} slew {ht.slews[i]}"
                    out.append({"point": f"{ht.pin} hidden {ht.when} input {edge} slew {ht.slews[i]}",
                                "pair": pair, "supply": supply, "internal": 0.0,
                                "pin": ht.tables[f"{edge}_power"][i] * PJ, "load": ht.e_load[edge][i]})
        return out


def _thresholds(cell: str, header: Header) -> tuple[float, float, float, float, float]:
    _same_thresholds(cell, header)
    return (header.pct("input_threshold_pct_rise"), header.pct("output_threshold_pct_rise"),
            header.pct("slew_lower_threshold_pct_rise"), header.pct("slew_upper_threshold_pct_rise"),
            float(header.attributes["slew_derate_from_library"]))


def output_edge(arc: Arc, in_edge: str) -> str:
    """The output's edge when the input of `arc` (in one full state: unate) moves `in_edge`."""
    if arc.timing_sense not in ("positive_unate", "negative_unate"):
        raise ValueError(f"{arc.related_pin}->{arc.pin} in {arc.state}: {arc.timing_sense}, not one state's sense")
    if arc.timing_sense == "positive_unate":
        return in_edge
    return "fall" if in_edge == "rise" else "rise"


def arc_setup(kit: Kit, corner: Corner, header: Header, sub: Subckt, logic: CellLogic,
              netlist: Path, arc: Arc, drive: int = 1) -> ArcSetup:
    side = simulation_state(arc.state, logic.inputs, arc.related_pin)
    high = logic.evaluate(arc.pin, {**side, arc.related_pin: 1})
    low = logic.evaluate(arc.pin, {**side, arc.related_pin: 0})
    if high == low:
        raise IrvaError(sub.name, "characterize", f"state {side} does not sensitise "
                        f"{arc.related_pin}->{arc.pin}")
    return ArcSetup(kit.name, corner, str(netlist), sub.name, tuple(sub.pins), logic.power,
                    logic.ground, arc.related_pin, arc.pin, tuple(side.items()),
                    "rise" if high else "fall", _thresholds(sub.name, header), drive)


def _same_thresholds(cell: str, header: Header) -> None:
    for a in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
              "slew_upper_threshold_pct"):
        if header.attributes[a + "_rise"] != header.attributes[a + "_fall"]:
            raise IrvaError(cell, "characterize", f"{a}_rise differs from _fall; not supported")


# one point of an arc state: {"rise": ..., "fall": ...} by input edge, keyed by (slew ns, load pF)
PointResults = dict[tuple[float, float], dict[str, EdgeResult]]


def simulate_points(setups: list[ArcSetup], asked: dict[int, list[tuple[float, float]]],
                    run_dir: Path, tag: str = "") -> dict[int, PointResults]:
    """The asked (slew ns, load pF) points of each arc state, one ngspice session per
    state (a job of the pool), in run folder arc<state><tag>."""
    jobs = [(setups[a], a, points, str(run_dir / f"arc{a}{tag}")) for a, points in asked.items() if points]
    out: dict[int, PointResults] = {a: {} for a in asked}
    for a, points, results in run_pool(_arc_job, jobs):
        out[a].update(zip(points, results))
    return out


def point_timing(res: dict[str, EdgeResult]) -> dict[str, float]:
    """A point's delays and transitions (ns) by table name."""
    out = {}
    for r in res.values():
        out[f"cell_{r.out_edge}"] = r.delay / NS
        out[f"{r.out_edge}_transition"] = r.transition / NS
    return out


def state_tables(arc: Arc, results: PointResults, slews: list[float], loads: list[float]) -> ArcTables:
    """One state's tables over the index (slews, loads), from its simulated points."""
    shape = (len(slews), len(loads))
    t = ArcTables(arc, {n: np.zeros(shape) for n in TABLES + POWER_TABLES}, list(slews), list(loads),
                  *({"rise": np.zeros(shape), "fall": np.zeros(shape)} for _ in range(3)))
    for (i, s), (j, c) in itertools.product(enumerate(slews), enumerate(loads)):
        for in_edge, r in results[(s, c)].items():
            t.tables[f"cell_{r.out_edge}"][i, j] = r.delay / NS
            t.tables[f"{r.out_edge}_transition"][i, j] = r.transition / NS
            t.tables[f"{r.out_edge}_power"][i, j] = r.e_internal / PJ
            t.q_in[in_edge][i, j] = r.q_in
            t.e_supply[in_edge][i, j] = r.e_supply
            t.e_load[in_edge][i, j] = r.e_load
    # every simulated point counts, a probe that refinement did not keep too
    t.retried = [(s, c, max(r.tries for r in res.values())) for (s, c), res in results.items()
                 if max(r.tries for r in res.values()) > 1]
    return t


def arc_groups(logic: CellLogic, full: list[Arc]) -> list[refine.Arc]:
    """Per related_pin -> pin, its full states (positions in `full`) and the sets of them
    a written table may be the worst of (see written_arcs): each state, each logic
    arc's states, all of them."""
    out = []
    for rel, pin in dict.fromkeys((a.related_pin, a.pin) for a in full):
        mine = [k for k, a in enumerate(full) if (a.related_pin, a.pin) == (rel, pin)]
        groups = [(k,) for k in mine]
        for a in (a for a in logic.arcs if (a.related_pin, a.pin) == (rel, pin)):
            groups.append(tuple(k for k in mine if stands_for(a, full[k])))
        groups.append(tuple(mine))
        out.append(refine.Arc(f"{rel}->{pin}", mine, list(dict.fromkeys(g for g in groups if g)), [], []))
    return out


def characterize_arcs(setups: list[tuple[Arc, ArcSetup]], slews_ns, loads_pf: dict[str, list[float]],
                      run_dir: Path, logic: CellLogic, index: str = "refined",
                      simulate_points=simulate_points) -> tuple[dict[int, ArcTables], list[refine.Arc]]:
    """Every arc state's tables: the kit's grid, one ngspice session per full side-input
    state (a job of the pool); then, with `index` "refined", the points refine.refine
    adds to each arc's index (each of its rounds in sessions of their own).
    `simulate_points`: the engine's (Engine.arc_points)."""
    runs = [s for _, s in setups]
    grid = {a: list(itertools.product(slews_ns, loads_pf[arc.pin])) for a, (arc, _) in enumerate(setups)}
    results = simulate_points(runs, grid, run_dir)
    arcs = arc_groups(logic, [arc for arc, _ in setups])
    for g in arcs:
        g.slews, g.loads = list(slews_ns), list(loads_pf[setups[g.states[0]][0].pin])
        g.grid_points = len(g.slews) * len(g.loads)
        g.sims = {k: {p: point_timing(r) for p, r in results[k].items()} for k in g.states}

    def simulate(asked, tag):
        got = simulate_points(runs, asked, run_dir, tag)
        for k, found in got.items():
            results[k].update(found)
        return {k: {p: point_timing(r) for p, r in found.items()} for k, found in got.items()}

    if index == "refined":
        refine.refine(logic.cell, arcs, simulate)
    index_of = {k: (g.slews, g.loads) for g in arcs for k in g.states}
    return {a: state_tables(arc, results[a], *index_of[a]) for a, (arc, _) in enumerate(setups)}, arcs


def worst_tables(states: list, names: tuple[str, ...]) -> dict[str, np.ndarray]:
    """The worst (largest) value of the states' tables, point by point."""
    return {t: np.max([s.tables[t] for s in states], axis=0) for t in names}


def mean_tables(states: list, names: tuple[str, ...]) -> dict[str, np.ndarray]:
    """The mean of the states' tables, point by point: each state equally likely."""
    return {t: np.mean([s.tables[t] for s in states], axis=0) for t in names}


def states_differ(states: list, names: tuple[str, ...], floors: dict[str, tuple[float, float]]) -> bool:
    """Whether the states' tables differ anywhere by more than `floors[table]`: a share
    of the worst, or an absolute amount, whichever is larger."""
    for t in names:
        stack = np.array([s.tables[t] for s in states])
        hi, lo = stack.max(axis=0), stack.min(axis=0)
        rel, amount = floors[t]
        if np.any(hi - lo > np.maximum(rel * np.abs(hi), amount)):
            return True
    return False


ARC_SPLIT = {**{t: (SPLIT_TIMING, 0.0) for t in TABLES},
             **{t: (SPLIT_POWER, SPLIT_POWER_ABS) for t in POWER_TABLES}}
HIDDEN_SPLIT = {t: (SPLIT_HIDDEN, SPLIT_HIDDEN_ABS) for t in POWER_TABLES}


def group_arc_tables(arc: Arc, states: list[ArcTables]) -> ArcTables:
    """`arc`'s group over its states (they share one index): its timing the worst (largest)
    of them point by point, its power their mean."""
    first = states[0]
    if any(s.index_1 != first.index_1 or s.index_2 != first.index_2 for s in states):
        raise ValueError(f"{arc.related_pin}->{arc.pin}: the states of a group differ in index")
    return ArcTables(arc, {**worst_tables(states, TABLES), **mean_tables(states, POWER_TABLES)},
                     first.index_1, first.index_2)


def full_state_arc(arc: Arc, side: dict[str, int]) -> Arc:
    """`arc` in one full side-input state, a `when` group of its own."""
    return Arc(arc.pin, arc.related_pin, arc.timing_sense, side, when_string(side),
               sdf_cond_string(side), covers=[side])


def stands_for(arc: Arc, full: Arc) -> bool:
    """Whether `arc`'s group stands for the full side-input state of `full` (an arc of
    the same pins): its state agrees on every input `arc` holds (none: unconditional)."""
    return all(full.state[n] == v for n, v in (arc.state or {}).items())


def written_arcs(logic: CellLogic, runs: list[ArcTables]) -> list[ArcTables]:
    """The timing and internal_power groups to write from the runs of every full state:
    per arc of the logic, the group of its states (group_arc_tables), or, where they
    differ (ARC_SPLIT), one group per state; the unconditional group of an arc, over all
    its states, added where an arc of one `when`-less state was split."""
    def mine(arc):
        return [r for r in runs if r.arc.related_pin == arc.related_pin and r.arc.pin == arc.pin
                and stands_for(arc, r.arc)]
    out = []
    for a in logic.arcs:
        states = mine(a)
        if a.state is None:
            out.append(group_arc_tables(a, states))
        elif len(states) > 1 and states_differ(states, TABLES + POWER_TABLES, ARC_SPLIT):
            out += states
            if not a.when:  # the arc's only state: it had no unconditional group
                out.append(group_arc_tables(Arc(a.pin, a.related_pin, a.timing_sense, None,
                                                covers=[r.arc.state for r in states]), states))
        else:
            out.append(group_arc_tables(a, states))
    return out


def without_input_stage(run: ArcTables, stage: PinPowerGroup) -> ArcTables:
    """One arc state's tables with its related pin's input-stage energy (the pin's `stage`
    group, at each row's slew and the same input edge) taken out of its power tables."""
    rows = positions(stage.slews, run.index_1)
    tables = dict(run.tables)
    e_pin = {}
    for in_edge in ("rise", "fall"):
        energy = stage.tables[f"{in_edge}_power"][rows]  # pJ, per row
        out = f"{output_edge(run.arc, in_edge)}_power"
        tables[out] = run.tables[out] - energy[:, None]
        e_pin[in_edge] = energy * PJ
    return replace(run, tables=tables, e_pin=e_pin)


def pin_capacitances(logic: CellLogic, arcs: list[ArcTables], vdd: float, threshold: float,
                     slews: list[float], loads: dict[str, list[float]]) -> dict[str, PinCapacitance]:
    """The charge into the pin from the start of its edge to its input-threshold
    crossing, over the voltage it moved: the capacitance a delay calculator charges to
    the 50 % point (the kit's numbers follow it; see README). Mean over every measured
    arc state at the kit's grid points (`slews`, and the output's `loads`), so that the
    points a refined index adds do not weigh it; the ranges are their min and max."""
    caps = {}
    for pin in logic.inputs:
        mine = [a for a in arcs if a.arc.related_pin == pin and a.q_in]
        if not mine:
            raise IrvaError(logic.cell, "characterize", f"no arc measured the capacitance of {pin}")
        kit = [a.grid(slews, loads[a.arc.pin]) for a in mine]
        rise = np.concatenate([a.q_in["rise"][np.ix_(*g)].ravel() for a, g in zip(mine, kit)])
        fall = np.concatenate([a.q_in["fall"][np.ix_(*g)].ravel() for a, g in zip(mine, kit)])
        rise, fall = rise / (threshold * vdd) / PF, -fall / ((1 - threshold) * vdd) / PF
        caps[pin] = PinCapacitance(pin, float(np.mean(rise)), float(np.mean(fall)),
                                   (float(rise.min()), float(rise.max())),
                                   (float(fall.min()), float(fall.max())))
    return caps


# ---------------------------------------------------------------- hidden power

@dataclass(frozen=True)
class HiddenSetup:
    """One hidden-power transient: `related_pin` toggles, side inputs held, every
    output still at its value, each loaded with `load`."""
    kit: str
    corner: Corner
    netlist: str
    cell: str
    ports: tuple[str, ...]
    power: str
    ground: str
    related_pin: str
    side: tuple[tuple[str, int], ...]
    outputs: tuple[tuple[str, int], ...]
    thresholds: tuple[float, float, float, float, float]
    load: float  # F, on every output
    drive: int = 1
    tighten: float = 1.0  # the transient's tolerances divided by this
    nodes: tuple[str, ...] = ()  # the cell's internal nodes
    tolerances: tuple[tuple[str, float], ...] = tuple(HIDDEN_TOLERANCES.items())  # the transient's
    method: str = "gear"  # its integration method, and its first step's share (see HIDDEN_RETRIES)
    first_step: float = 1.0

    def options(self) -> str:
        return transient_options(self.tighten, dict(self.tolerances), self.method)


@dataclass
class SlowNodes:
    """An edge's internal nodes not back at the end state's DC point by the run's end, and
    what the rule made of them (see slow_node_rest)."""
    off: dict[str, float]  # V from the DC point, by node
    capacitance: dict[str, float]  # F, by node
    rest: float  # J, added to the edge's energy (of either sign)
    bound: float  # J, what is left lies within -bound..bound
    tolerance: float  # J, the bound's limit


@dataclass
class HiddenEdge:
    e_supply: float  # J, all of it internal: no load is charged
    e_load: float  # J, measured on the loads (zero but for a glitch)
    tries: int = 1  # the transient's tries (see HIDDEN_RETRIES)
    slow: SlowNodes | None = None  # the rest counted for nodes slower than the run


@dataclass
class NotBack:
    """An edge not back at DC by the run's end: its energy up to there, its internal
    nodes' distances from the DC point (V), and over the run's last interval (the last
    two ends of hidden_windows) the change of the edge's supply charge (out of VDD plus
    into VSS, less the DC leakage) per volt its farthest node moved (F)."""
    e_supply: float
    e_load: float
    off: dict[str, float]
    tries: int
    slope: float = 0.0


def hidden_setup(kit: Kit, corner: Corner, header: Header, sub: Subckt, logic: CellLogic,
                 netlist: Path, hidden: HiddenState, load: float, drive: int) -> HiddenSetup:
    side = simulation_state(hidden.state, logic.inputs, hidden.pin)
    for value in (0, 1):
        moved = [o for o in logic.outputs
                 if logic.evaluate(o, {**side, hidden.pin: value}) != hidden.outputs[o]]
        if moved:
            raise IrvaError(sub.name, "characterize", f"{hidden.pin}={value} at {side} moves {moved}: "
                            "not a hidden-power state")
    return HiddenSetup(kit.name, corner, str(netlist), sub.name, tuple(sub.pins), logic.power,
                       logic.ground, hidden.pin, tuple(side.items()), tuple(hidden.outputs.items()),
                       _thresholds(sub.name, header), load, drive,
                       nodes=tuple(sorted(sub.nets() - set(sub.pins))))


def back_at_dc(m: dict[str, float], k: int, c: int, window: float, nodes: int) -> tuple[bool, float]:
    """Whether copy `k`'s edge is back at DC at the window's candidate end `c`: each of its
    `nodes` internal nodes within HIDDEN_NODE_TOL of the end state's DC point (the other
    copy's first point), and the window's last fifth drawing under HIDDEN_TAIL of the
    edge's charge beyond the DC leakage. Also the farthest node's distance (V)."""
    j = 3 - k
    q_vdd, q_vss = edge_charges(m, k, c, window)
    tail = (abs(m[f"tvdd_{k}_{c}"] - m[f"i0vdd_{j}"] * window / 5)
            + abs(m[f"tvss_{k}_{c}"] - m[f"i0vss_{j}"] * window / 5))
    off = max((abs(m[f"v_{k}_{c}_{x}"] - m[f"v0_{j}_{x}"]) for x in range(nodes)), default=0.0)
    return off <= HIDDEN_NODE_TOL and tail <= HIDDEN_TAIL * (abs(q_vdd) + abs(q_vss)), off


def hidden_step(setup: HiddenSetup, slew: float) -> str:
    """The step a point of a hidden-power table is named by in an error."""
    return f"hidden power {setup.related_pin} slew={slew / NS:.4g}ns"


def simulate_hidden(setup: HiddenSetup, slew: float, folder: Path) -> dict[str, HiddenEdge]:
    """One slew: {"rise": ..., "fall": ...} keyed by the input edge (see simulate_hidden_table)."""
    return simulate_hidden_table(setup, [slew], folder)[0]


def simulate_hidden_table(setup: HiddenSetup, slews: list[float], folder: Path) -> list[dict[str, HiddenEdge]]:
    """Per slew, the input rising then falling, each edge from DC to DC (see
    hidden_windows): {"rise": ..., "fall": ...} keyed by the input edge; every slew in
    one ngspice session. An output is still while it stays short of the library's lower
    slew threshold away from its rail (a glitch that never reaches it is no transition:
    the fast input's Miller kick on a small load reaches several % of VDD). One run of
    HIDDEN_LAST per slew; an edge not back at DC by its end takes the rest its nodes
    still move (slow_node_rest), where that is within bounds, else it is an error."""
    ends = [hidden_windows(first_window(input_ramp(setup, s), setup.load, setup.drive)) for s in slews]
    steps = [hidden_step(setup, s) for s in slews]
    results = _hidden_session(setup, slews, steps, ends, folder)
    capacitances: dict[str, dict[str, float]] = {}  # by input edge: the end state's nodes
    out = []
    for res, step, e in zip(results, steps, ends):
        for in_edge, r in res.items():
            if isinstance(r, NotBack):
                if in_edge not in capacitances:
                    capacitances[in_edge] = node_capacitances(setup, in_edge, Path(f"{folder}_nodes_{in_edge}"))
                res[in_edge] = slow_edge(setup, step, in_edge, r, capacitances[in_edge], e[-1])
        out.append(res)
    return out


def farthest(off: dict[str, float]) -> str:
    """The node farthest from its DC point (`off`: V by node)."""
    return max(off, key=lambda x: abs(off[x]))


def slow_node_rest(off: dict[str, float], capacitance: dict[str, float], vdd: float,
                   e_supply: float, slope: float) -> SlowNodes:
    """What an edge's nodes still move after the run, as energy. A node x off its DC point
    by dV_x settles by moving C_x*|dV_x| of charge between its neighbours: the current it
    takes from the device above it falls below the DC leakage while the one it gives to
    the device below rises (or the other way round), and the plates that face it move
    with it. Each part is at most C_x*|dV_x|, so the rest of the edge's supply charge (out
    of VDD plus into VSS, less the DC leakage) lies within +-2*sum C_x*|dV_x|, its energy
    (VDD/2 of it, the arcs' convention) within +-`bound` = VDD*sum C_x*|dV_x|: its sign
    hangs on which device's current moves more. The rest counted is the run's own trend:
    `slope` (the supply charge per volt of the farthest node over the last interval) times
    that node's way back to DC. It must lie inside the bound, and the bound within the
    independent check's hidden-power tolerance (SLOW_REST: the larger of a share of the
    edge's energy and an amount), or nothing is written (slow_edge)."""
    bound = vdd * sum(capacitance[x] * abs(v) for x, v in off.items())
    far = farthest(off)
    rest = vdd * slope * -off[far] / 2
    rel, amount = SLOW_REST
    tolerance = max(rel * abs(e_supply + rest), amount * PJ)
    return SlowNodes(dict(off), {x: capacitance[x] for x in off}, rest, bound, tolerance)


def slow_edge(setup: HiddenSetup, step: str, in_edge: str, r: NotBack, capacitance: dict[str, float],
              run: float) -> HiddenEdge:
    """An edge not back at DC by the run's end (`run` s): its energy with the rest its
    nodes still move, if that is within bounds (slow_node_rest), else an error; an error
    too where every node is back but the edge's charge still flows (the run's last fifth
    over HIDDEN_TAIL), which no node's distance bounds."""
    far = farthest(r.off)
    if abs(r.off[far]) <= HIDDEN_NODE_TOL:  # no node is slow: the edge's charge itself has not settled
        raise IrvaError(setup.cell, step, f"input {in_edge}: not back at DC after {run * 1e3:g} ms: every node "
                        f"is within {HIDDEN_NODE_TOL * 1e3:g} mV of the end state's DC point, but the run's last "
                        f"fifth still draws over {HIDDEN_TAIL:.0%} of the edge's charge beyond the leakage")
    slow = slow_node_rest(r.off, capacitance, setup.corner.vdd, r.e_supply, r.slope)
    where = (f"input {in_edge}: not back at the end state's DC point after {run * 1e3:g} ms (node {far} "
             f"{r.off[far] * 1e3:.3g} mV from it, {capacitance[far] / 1e-15:.3g} fF)")
    if slow.bound > slow.tolerance:
        raise IrvaError(setup.cell, step, f"{where}: what it still moves, up to +-{slow.bound / 1e-15:.3g} fJ, "
                        f"is over the {slow.tolerance / 1e-15:.3g} fJ the hidden-power tolerance allows")
    if abs(slow.rest) > slow.bound:
        raise IrvaError(setup.cell, step, f"{where}: the run's trend gives a rest of {slow.rest / 1e-15:.3g} fJ, "
                        f"outside the +-{slow.bound / 1e-15:.3g} fJ its nodes can move")
    return HiddenEdge(r.e_supply + slow.rest, r.e_load, r.tries, slow)


def _hidden_session(setup: HiddenSetup, slews: list[float], steps: list[str], ends: list[list[float]],
                    folder: Path) -> list[dict[str, "HiddenEdge | NotBack"]]:
    kit = open_kit(setup.kit)
    c = setup.corner
    pins, side_sources, loads = _hidden_connections(setup, steps[0])
    shared = {f"side_{n}" for n, _ in setup.side}
    tried = tries(setup, HIDDEN_RETRIES)
    points = [ngspice.tried_point(k, [_hidden_point(x, k, s, e, name) for name, x in tried],
                                  [x.options() for _, x in tried])
              for k, (s, e) in enumerate(zip(slews, ends))]
    deck = ngspice.render(
        "hidden.sp", cell=setup.cell, related_pin=setup.related_pin,
        state=" ".join(f"{n}={v}" for n, v in setup.side) or "none",
        mos_lib=kit.mos_lib, mos_section=c.mos_section, netlist=setup.netlist, temp=c.temp,
        vdd=c.vdd, load=f"{setup.load:.6e}", side_sources="\n".join(side_sources),
        ports_1=copy_ports(setup.ports, pins, shared, 1), ports_2=copy_ports(setup.ports, pins, shared, 2),
        output_loads="\n".join(loads), options=setup.options(), points="\n".join(points))
    outs = ngspice.run_session(deck, folder, kit, setup.cell, steps)
    return [_hidden_results(setup, out, folder, step, e) for out, step, e in zip(outs, steps, ends)]


def _hidden_connections(setup: HiddenSetup, step: str) -> tuple[dict[str, str], list[str], list[str]]:
    """The hidden-power deck's node of each port (its copies' by copy_ports), the side
    inputs' sources and each copy's output loads, through 0 V sources."""
    c = setup.corner
    pins = {setup.power: "vdd", setup.ground: "vss", setup.related_pin: "in"}
    side_sources, loads = [], []
    for name, value in setup.side:
        pins[name] = f"side_{name}"
        side_sources.append(f"V{name} side_{name} 0 {c.vdd * value:g}")
    for name, _ in setup.outputs:
        pins[name] = f"out_{name}"
        for k in (1, 2):
            o = f"out_{name}_{k}"
            loads += [f"VLOAD_{name}_{k} {o} {o}c 0", f"CLOAD_{name}_{k} {o}c 0 'cl'"]
    for p in setup.ports:
        if p not in pins:
            raise IrvaError(setup.cell, step, f"port {p} has no connection in the hidden-power deck")
    return pins, side_sources, loads


def _hidden_point(setup: HiddenSetup, k: int, slew: float, ends: list[float], name: str = "first") -> str:
    """One try of point `k` of a hidden-power session's `.control` (decks/hidden_point.sp)."""
    c = setup.corner
    ramp = input_ramp(setup, slew)
    t_end = T_R + ends[-1]
    tmax = min(HIDDEN_TMAX, max(ends[-1] / 1000, 10e-9))
    t_stop = t_end + 20 * PS + tmax / 3  # off a whole number of steps, as in the arc deck
    measures, window_measures, node_measures = [], [], []
    for o, _ in setup.outputs:
        for copy in (1, 2):
            v = f"out_{o}_{copy}"
            measures += [f"let pload_{o}_{copy} = v({v})*i(VLOAD_{o}_{copy})",
                         f"meas tran vmin_{o}_{copy} min v({v}) from={T_R:.6e} to={t_end:.6e}",
                         f"meas tran vmax_{o}_{copy} max v({v}) from={T_R:.6e} to={t_end:.6e}"]
            window_measures += [f"meas tran eload_{o}_{copy}_{n} integ pload_{o}_{copy} from={T_R:.6e} "
                                f"to={T_R + w:.6e}" for n, w in enumerate(ends)]
    for copy in (1, 2):
        node_measures += [f"meas tran v0_{copy}_{x} find v(xdut_{copy}.{node}) at=0"
                          for x, node in enumerate(setup.nodes)]
        for n, w in enumerate(ends):
            to, tail = f"{T_R + w:.6e}", f"{T_R + 0.8 * w:.6e}"
            window_measures += [f"meas tran qvdd_{copy}_{n} integ i(VDD_{copy}) from={T_R:.6e} to={to}",
                                f"meas tran qvss_{copy}_{n} integ i(VSS_{copy}) from={T_R:.6e} to={to}",
                                f"meas tran tvdd_{copy}_{n} integ i(VDD_{copy}) from={tail} to={to}",
                                f"meas tran tvss_{copy}_{n} integ i(VSS_{copy}) from={tail} to={to}"]
            window_measures += [f"meas tran v_{copy}_{n}_{x} find v(xdut_{copy}.{node}) at={to}"
                                for x, node in enumerate(setup.nodes)]
    return ngspice.render(
        "hidden_point.sp", point=k, try_name=name, slew=f"{slew / NS:.6g}", vdd=c.vdd, t_r=f"{T_R:.6e}",
        t_ramp_end=f"{T_R + ramp:.6e}", tstep=f"{min(ramp / 20, 1 * PS) * setup.first_step:.3e}",
        t_stop=f"{t_stop:.6e}", stop_check=ngspice.stop_check(float(f"{t_stop:.6e}")), tmax=f"{tmax:.6e}",
        output_measures="\n".join(measures), node_measures="\n".join(node_measures),
        window_measures="\n".join(window_measures))


def _hidden_results(setup: HiddenSetup, out: str, folder: Path, step: str,
                    ends: list[float]) -> dict[str, "HiddenEdge | NotBack"]:
    """One slew's edges from its part of the session's output, its last try's."""
    tried, out = ngspice.last_try(out)
    with named_try([name for name, _ in tries(setup, HIDDEN_RETRIES)], tried):
        return _hidden_edges(setup, out, folder, step, ends, tried + 1)


def _hidden_edges(setup: HiddenSetup, out: str, folder: Path, step: str, ends: list[float],
                  tried: int) -> dict[str, "HiddenEdge | NotBack"]:
    c = setup.corner
    still = setup.thresholds[2]
    ngspice.check_output(out, folder, setup.cell, step)
    count = range(len(ends))
    names = [f"{m}_{k}" for k in (1, 2) for m in ("i0vdd", "i0vss")]
    names += [f"{m}_{k}_{n}" for k in (1, 2) for n in count for m in ("qvdd", "qvss", "tvdd", "tvss")]
    names += [f"v0_{k}_{x}" for k in (1, 2) for x in range(len(setup.nodes))]
    names += [f"v_{k}_{n}_{x}" for k in (1, 2) for n in count for x in range(len(setup.nodes))]
    names += [f"{m}_{o}_{k}" for o, _ in setup.outputs for k in (1, 2) for m in ("vmin", "vmax")]
    names += [f"eload_{o}_{k}_{n}" for o, _ in setup.outputs for k in (1, 2) for n in count]
    m = ngspice.measures(out, names, setup.cell, step)
    results = {}
    for k, in_edge in ((1, "rise"), (2, "fall")):
        for o, value in setup.outputs:
            level = c.vdd * value
            moved = max(abs(m[f"vmin_{o}_{k}"] - level), abs(m[f"vmax_{o}_{k}"] - level))
            if moved > still * c.vdd:
                raise IrvaError(setup.cell, step, f"output {o} moved {moved:.3g} V on input {in_edge}: "
                                "not still")
        for n, w in enumerate(ends):
            back, _ = back_at_dc(m, k, n, w, len(setup.nodes))
            if back or n == len(ends) - 1:
                q_vdd, q_vss = edge_charges(m, k, n, w)
                e_load = sum(m[f"eload_{o}_{k}_{n}"] for o, _ in setup.outputs)
                if back:
                    results[in_edge] = HiddenEdge(c.vdd * (q_vdd + q_vss) / 2, e_load, tried)
                else:
                    off = {node: m[f"v_{k}_{n}_{x}"] - m[f"v0_{3 - k}_{x}"] for x, node in enumerate(setup.nodes)}
                    results[in_edge] = NotBack(c.vdd * (q_vdd + q_vss) / 2, e_load, off, tried,
                                               trend(m, k, n, ends, setup.nodes, off))
                break
    return results


def trend(m: dict[str, float], k: int, n: int, ends: list[float], nodes: tuple[str, ...],
          off: dict[str, float]) -> float:
    """Copy `k`'s supply charge (out of VDD plus into VSS, less the DC leakage) per volt its
    farthest node moved, over the last interval of its run (ends n-1 to n) (F)."""
    far = farthest(off)
    x = nodes.index(far)
    charge = [sum(edge_charges(m, k, e, ends[e])) for e in (n - 1, n)]
    moved = m[f"v_{k}_{n}_{x}"] - m[f"v_{k}_{n - 1}_{x}"]
    return (charge[1] - charge[0]) / moved if moved else 0.0


def node_capacitances(setup: HiddenSetup, in_edge: str, folder: Path) -> dict[str, float]:
    """Each internal node's capacitance (F) at the DC point of the state an input edge of
    `setup` ends in (decks/node_capacitance.sp), one ngspice session."""
    kit = open_kit(setup.kit)
    c = setup.corner
    step = f"hidden power {setup.related_pin} node capacitance after input {in_edge}"
    end = {**dict(setup.side), setup.related_pin: 1 if in_edge == "rise" else 0}
    sources = [f"V{n} in_{n} 0 {c.vdd * v:g}" for n, v in end.items()]
    pins = {setup.power: "vdd", setup.ground: "vss", **{n: f"in_{n}" for n in end}}
    loads = [f"CLOAD_{o} out_{o} 0 {setup.load:.6e}" for o, _ in setup.outputs]
    pins.update({o: f"out_{o}" for o, _ in setup.outputs})
    probes = [f"IPROBE_{x} 0 xdut.{node} dc 0 ac 0" for x, node in enumerate(setup.nodes)]
    points = []
    for x, node in enumerate(setup.nodes):
        start, stop = ngspice.point_lines(x)
        points += [start, ngspice.render("node_capacitance_point.sp", point=x, node=node,
                                         probe=f"iprobe_{x}", freq=f"{NODE_FREQUENCY:g}"), "destroy all", stop]
    deck = ngspice.render(
        "node_capacitance.sp", cell=setup.cell, state=" ".join(f"{n}={v}" for n, v in end.items()),
        freq=f"{NODE_FREQUENCY:g}", mos_lib=kit.mos_lib, mos_section=c.mos_section, netlist=setup.netlist,
        temp=c.temp, options=setup.options(), vdd=c.vdd, input_sources="\n".join(sources),
        ports=" ".join(pins[p] for p in setup.ports), output_loads="\n".join(loads),
        probes="\n".join(probes), points="\n".join(points))
    outs = ngspice.run_session(deck, folder, kit, setup.cell, [f"{step}: {n}" for n in setup.nodes])
    got = {}
    for x, (node, out) in enumerate(zip(setup.nodes, outs)):
        ngspice.check_output(out, folder, setup.cell, f"{step}: {node}")
        value = ngspice.measures(out, [f"cnode_{x}"], setup.cell, f"{step}: {node}")[f"cnode_{x}"]
        if not value > 0:
            raise IrvaError(setup.cell, f"{step}: {node}", f"capacitance {value:.3g} F is not positive")
        got[node] = value
    return got


def _hidden_job(job):
    setup, h, slews, folder = job
    return h, simulate_hidden_table(setup, slews, Path(folder))


def characterize_hidden(setups: list[tuple[HiddenState, HiddenSetup, list[float]]],
                        run_dir: Path) -> list[HiddenTables]:
    """Every (full hidden state, its setup, its slews in ns): one ngspice session each."""
    jobs = [(setup, h, [s * NS for s in slews_ns], str(run_dir / f"hidden{h}"))
            for h, (_, setup, slews_ns) in enumerate(setups)]
    out = [HiddenTables(st.pin, st, {t: np.zeros(len(slews)) for t in POWER_TABLES}, list(slews),
                        {"rise": np.zeros(len(slews)), "fall": np.zeros(len(slews))},
                        {"rise": np.zeros(len(slews)), "fall": np.zeros(len(slews))})
           for st, _, slews in setups]
    for h, results in run_pool(_hidden_job, jobs):
        for i, res in enumerate(results):
            for in_edge, r in res.items():
                out[h].tables[f"{in_edge}_power"][i] = r.e_supply / PJ
                out[h].e_supply[in_edge][i] = r.e_supply
                out[h].e_load[in_edge][i] = r.e_load
                if r.tries > 1:
                    out[h].retried.append((in_edge, i, r.tries))
                if r.slow is not None:
                    out[h].slow.append((in_edge, i, r.slow))
    return out


def full_hidden_states(logic: CellLogic, hidden: HiddenState) -> list[HiddenState]:
    """`hidden` in each full side-input state it stands for, with the outputs' values there."""
    return [HiddenState(hidden.pin, side, {o: logic.evaluate(o, {**side, hidden.pin: 0})
                                           for o in logic.outputs})
            for side in completions(hidden.state, logic.inputs, hidden.pin)]


def hidden_group(pin: str, when: str, runs: list[HiddenTables]) -> PinPowerGroup:
    """A hidden-power group over `runs` (full states of one pin, on one index): their mean."""
    if any(r.slews != runs[0].slews for r in runs):
        raise ValueError(f"{pin} when {when}: the states of a group differ in index")
    return PinPowerGroup(pin, when, [r.state.state for r in runs], mean_tables(runs, POWER_TABLES),
                         runs[0].slews)


def stage_group(logic: CellLogic, pin: str, runs: list[HiddenTables]) -> PinPowerGroup:
    """The input-stage group of `pin`: for the side-input states in which its edge moves
    an output (the `when` of the states over the hidden states' support that are not
    hidden), the energy its input stage costs, which the arcs of `pin` leave out. An
    edge that moves no output spends it too and little else (nand2b's A_N with B low
    switches the inverter alone), so it is taken as the mean hidden energy of the pin's
    full hidden states (`runs`), as the kit takes its own."""
    hidden = [h for h in logic.hidden if h.pin == pin]
    support = list(hidden[0].state)
    moving = [dict(zip(support, bits)) for bits in itertools.product((0, 1), repeat=len(support))
              if dict(zip(support, bits)) not in [h.state for h in hidden]]
    if not moving:
        raise IrvaError(logic.cell, "characterize", f"{pin} has an input stage but no edge of it moves "
                        "an output")
    when = " + ".join(when_string(m) for m in moving)
    states = [full for m in moving for full in completions(m, logic.inputs, pin)]
    mean = hidden_group(pin, when, runs)
    return replace(mean, states=states, stage=True)


def written_hidden(logic: CellLogic, runs: list[HiddenTables]) -> list[PinPowerGroup]:
    """The pin-level groups to write, per input pin: per hidden state of the logic the mean
    of its full states, or one group per full state where they differ (HIDDEN_SPLIT); for
    an input-stage pin (CellLogic.input_stage_pins) its input-stage group (stage_group)
    too. No group without `when`: it would count the states of the others again."""
    out = []
    for pin in logic.inputs:
        mine = [r for r in runs if r.pin == pin]
        for h in (h for h in logic.hidden if h.pin == pin):
            states = [r for r in mine if all(r.state.state[n] == v for n, v in h.state.items())]
            if len(states) > 1 and states_differ(states, POWER_TABLES, HIDDEN_SPLIT):
                out += [hidden_group(pin, r.when, [r]) for r in states]
            else:
                out.append(hidden_group(pin, h.when, states))
        if pin in logic.input_stage_pins():
            out.append(stage_group(logic, pin, mine))
    return out


# ---------------------------------------------------------------- leakage

# What leaves by VSS came in by VDD and the inputs: a leakage run's source currents sum to 0
# within this share of the largest (9e-6 at most over the 52 combinational kit cells' states:
# the six digits `print all` gives).
KCL_TOLERANCE = 1e-4


def check_kirchhoff(currents: list[float], cell: str, step: str, folder: Path) -> None:
    """A DC point's source currents must sum to 0 within KCL_TOLERANCE of the largest."""
    if abs(sum(currents)) > KCL_TOLERANCE * max(abs(i) for i in currents):
        raise IrvaError(cell, step, f"the sources' currents sum to {sum(currents):.3e} A, not 0, "
                        f"in {folder}")


def _leakage_session(job) -> list[tuple[LeakageState, float]]:
    """Every leakage state of a cell in one ngspice session (decks/leakage.sp)."""
    kit_name, corner, netlist, cell, ports, power, ground, states, folder = job
    kit = open_kit(kit_name)
    pins = {power: "vdd", ground: "vss"}
    sources = []
    for name, value in states[0].inputs.items():
        pins[name] = f"in_{name}"
        sources.append(f"V{name} in_{name} 0 {corner.vdd * value:g}")
    for p in ports:
        pins.setdefault(p, f"out_{p}")
    points = []
    for k, state in enumerate(states):
        start, end = ngspice.point_lines(k)
        points.append(ngspice.render(
            "leakage_point.sp", point=k, state=state.when, point_start=start, point_end=end,
            input_values="\n".join(f"alter @v{n}[dc] = {corner.vdd * v:g}" for n, v in state.inputs.items())))
    deck = ngspice.render("leakage.sp", cell=cell, mos_lib=kit.mos_lib,
                          mos_section=corner.mos_section, netlist=netlist, temp=corner.temp,
                          vdd=corner.vdd, input_sources="\n".join(sources),
                          ports=" ".join(pins[p] for p in ports), points="\n".join(points))
    steps = [f"leakage at {state.when}" for state in states]
    outs = ngspice.run_session(deck, Path(folder), kit, cell, steps)
    return [(state, leakage_power(out, corner, cell, step, state, Path(folder)))
            for out, step, state in zip(outs, steps, states)]


def leakage_power(out: str, corner: Corner, cell: str, step: str, state: LeakageState,
                  folder: Path) -> float:
    """One state's leakage power (pW) from its operating point's `print all`."""
    ngspice.check_output(out, folder, cell, step)
    if "transient op started" in out.lower():
        raise IrvaError(cell, step, f"no DC operating point by Newton in {folder} (ngspice fell back "
                        "to a transient op, whose currents are not the DC leakage)")
    values = ngspice.op_values(out)
    total = 0.0
    currents = []
    for src, volts in [("vdd", corner.vdd), ("vss", 0.0)] + [(f"v{n.lower()}", corner.vdd * v)
                                                              for n, v in state.inputs.items()]:
        key = f"{src}#branch"
        if key not in values:
            raise IrvaError(cell, step, f"ngspice printed no current for {key}")
        currents.append(values[key])
        total += -volts * values[key]
    check_kirchhoff(currents, cell, step, folder)
    for o, v in state.outputs.items():
        got = values.get(f"out_{o}".lower())
        if got is None or abs(got - corner.vdd * v) > 0.05 * corner.vdd:
            raise IrvaError(cell, step, f"output {o} at {got} V, expected logic {v}")
    if total <= 0:
        raise IrvaError(cell, step, f"leakage power {total:.3e} W is not positive")
    return total / PW


def characterize_leakage(kit: Kit, corner: Corner, sub: Subckt, logic: CellLogic,
                         netlist: Path, run_dir: Path) -> list[tuple[LeakageState, float]]:
    """Every leakage state of the cell, in one ngspice session (a few ms of CPU each)."""
    return _leakage_session((kit.name, corner, str(netlist), sub.name, tuple(sub.pins), logic.power,
                             logic.ground, list(logic.leakage_states), str(run_dir / "leakage")))


def unit_inverter(kit: Kit) -> dict[str, float]:
    """nmos and pmos width of the kit's x1 inverter: the unit of drive."""
    return unit_widths(read_subckt(kit.cdl, UNIT_INVERTER))


def output_drives(kit: Kit, sub: Subckt, logic: CellLogic) -> dict[str, int]:
    """Each output pin's drive, against the kit's x1 inverter."""
    unit = unit_inverter(kit)
    return {o: drive_strength(sub, o, unit) for o in logic.outputs}


SCOPES = ("full", "leakage")


@dataclass(frozen=True)
class Engine:
    """What measures a cell: its arc states' points (simulate_points' contract), its hidden
    states (characterize_hidden's) and its leakage states (characterize_leakage's)."""
    name: str
    arc_points: Callable
    hidden: Callable
    leakage: Callable


ENGINES = ("ngspice", "solver")


def ngspice_engine() -> Engine:
    """ngspice as characterize_cell's engine: this module's own steps, as it holds them
    when the cell is characterised."""
    return Engine("ngspice", simulate_points, characterize_hidden, characterize_leakage)


def prepare_run_dir(run_dir: Path) -> Path:
    """The cell's run folder, made empty: it holds this run's sessions alone (the record
    counts them)."""
    run_dir = run_dir.resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


def characterize_cell(netlist_path: Path, cell: str, corner: Corner, run_dir: Path,
                      kit: Kit | None = None, area: float | None = None,
                      scope: str = "full", index: str = "refined", engine: str = "ngspice",
                      devices: Path = Path("build/devices")):
    """Everything of the cell at `corner`; with `scope` "leakage", its leakage states only
    (a library of leakage_power alone, for a temperature whose timing is not needed).
    `index` "refined" adds index points where interpolation needs them (refine.py);
    "kit" keeps the kit's grid alone. A cell without logic arcs (arcless.recognise: a
    filler, decap, antenna, tie or bus holder) is measured by measure.arcless and comes
    back as its ArclessCharacterization; any other as a CellCharacterization. `engine`
    "ngspice" runs every measurement in ngspice; "solver" on Irva's own solver
    (measure/solver.py) on the device tables in `devices`, built there if missing."""
    if index not in refine.INDEXES:
        raise IrvaError(cell, "characterize", f"unknown index {index!r} (known: {', '.join(refine.INDEXES)})")
    if scope not in SCOPES:
        raise IrvaError(cell, "characterize", f"unknown scope {scope!r} (known: {', '.join(SCOPES)})")
    if engine not in ENGINES:
        raise IrvaError(cell, "characterize", f"unknown engine {engine!r} (known: {', '.join(ENGINES)})")
    kit = kit or open_kit()
    kit.check_conditions(corner, cell)
    sub = read_subckt(netlist_path, cell)
    kit.check_devices(sub)
    arcless = recognise(sub)
    if arcless is not None:
        if engine != "ngspice":
            raise IrvaError(cell, "characterize", f"a cell without logic arcs ({arcless.kind}) is measured by "
                            "ngspice alone")
        # imported here: measure.arcless builds on this module's procedures
        from .measure.arcless import characterize_arcless
        header = read_shipped_header(kit, corner)
        return characterize_arcless(kit, corner, header, sub, arcless, run_dir,
                                    kit.cell_area(cell) if area is None else area, scope)
    logic = analyse(sub)
    header = read_shipped_header(kit, corner)
    measures = ngspice_engine()
    if engine == "solver":
        from .measure.solver import engine as solver_engine  # it builds on this module's types
        measures = solver_engine(kit, corner, sub, logic, devices)
    if area is None:
        area = kit.cell_area(cell)
    drive = output_drives(kit, sub, logic)
    loads = {o: load_index(header.loads, d) for o, d in drive.items()}
    run_dir = prepare_run_dir(run_dir)
    started = cost_now()
    spice = run_dir / f"{cell}.spice"
    spice.write_text(to_spice(sub))
    # leakage first: the cheapest step, so a cell whose DC point cannot be found fails in seconds
    leakage = measures.leakage(kit, corner, sub, logic, spice, run_dir)
    if scope == "leakage":
        return CellCharacterization(logic, corner, header, area, header.slews, loads, drive, [], {},
                                    leakage, [], scope)
    full = [full_state_arc(a, side) for a in logic.arcs if a.state is not None
            for side in completions(a.state, logic.inputs, a.related_pin)]
    setups = [(a, arc_setup(kit, corner, header, sub, logic, spice, a, drive[a.pin])) for a in full]
    tables, refined = characterize_arcs(setups, header.slews, loads, run_dir, logic, index,
                                        measures.arc_points)
    runs = list(tables.values())
    hidden_runs = characterize_cell_hidden(kit, corner, header, sub, logic, spice, drive, run_dir,
                                           hidden_slews(logic, header, runs), measures.hidden)
    hidden = written_hidden(logic, hidden_runs)
    stages = {g.pin: g for g in hidden if g.stage}
    runs = [without_input_stage(r, stages[r.arc.related_pin]) if r.arc.related_pin in stages else r
            for r in runs]
    ch = CellCharacterization(logic, corner, header, area, header.slews, loads, drive,
                              written_arcs(logic, runs),
                              pin_capacitances(logic, runs, corner.vdd,
                                               header.pct("input_threshold_pct_rise"), header.slews, loads),
                              leakage, hidden, scope, runs, hidden_runs,
                              [refine_record(g) for g in refined])
    (run_dir / ENERGY_RECORD).write_text(json.dumps(ch.energy_points(), indent=0))
    (run_dir / REFINE_RECORD).write_text(json.dumps(ch.refined, indent=1))
    (run_dir / CELL_RECORD).write_text(json.dumps({**cell_record(ch, run_dir, started),
                                                   "engine": measures.name}, indent=1))
    return ch


def cost_now() -> tuple[float, float]:
    """(CPU seconds of this process and of every process it started and reaped, user and
    system; a monotonic clock's seconds). The pool's workers are reaped when each pool
    ends, and each worker reaps its ngspice runs, so their CPU is in the children's."""
    me, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + children.ru_utime + children.ru_stime, time.monotonic()


def cell_record(ch: CellCharacterization, run_dir: Path, started: tuple[float, float]) -> dict:
    """What characterising the cell cost and what it needed: CPU and wall seconds, the
    workers, the ngspice sessions (run folders holding an ngspice.out), the values of its
    written timing and power tables (hidden power's too), every point that took more than one try, every edge
    the slow-node rule acted on, with its figures."""
    cpu, wall = cost_now()
    retries = [{"step": f"{a.arc.related_pin}->{a.arc.pin} {a.arc.when or ''} "
                        f"slew={s:g}ns load={c:g}pF".replace("  ", " "),
                "tries": n, "setting": ARC_RETRIES[n - 2][0]}
               for a in ch.arc_runs for s, c, n in a.retried]
    retries += [{"step": f"hidden power {h.pin} {h.when} input {e} slew={h.slews[i]:g}ns",
                 "tries": n, "setting": HIDDEN_RETRIES[n - 2][0]} for h in ch.hidden_runs for e, i, n in h.retried]
    slow = [slow_node_record(f"hidden power {h.pin} {h.when} input {e} slew={h.slews[i]:g}ns", e, s)
            for h in ch.hidden_runs for e, i, s in h.slow]
    points = sum(a.tables[n].size for a in ch.arcs for n in TABLES + POWER_TABLES if n in a.tables)
    points += sum(h.tables[n].size for h in ch.hidden for n in POWER_TABLES)
    return {"cell": ch.logic.cell, "corner": ch.corner.tag, "cpu_seconds": round(cpu - started[0], 2),
            "wall_seconds": round(wall - started[1], 2), "workers": pool_size(),
            "sessions": len(list(run_dir.glob("**/ngspice.out"))), "table_points": points,
            "retries": retries, "slow_nodes": slow}


def slow_node_record(step: str, edge: str, s: "SlowNodes") -> dict:
    """One edge the slow-node rule acted on, as cell.json records it: the node farthest
    from its DC value, how far, its capacitance, the rest the rule added and its bound."""
    node = farthest(s.off)
    return {"step": step, "edge": edge, "node": node, "off_mV": round(abs(s.off[node]) * 1e3, 4),
            "capacitance_fF": round(s.capacitance[node] / 1e-15, 4), "rest_fJ": round(s.rest / 1e-15, 5),
            "bound_fJ": round(s.bound / 1e-15, 5), "tolerance_fJ": round(s.tolerance / 1e-15, 5)}


def refine_record(arc: refine.Arc) -> dict:
    """What refining one arc's index did: its index, the ngspice points of the kit's grid
    and those refinement simulated beyond it (per state, and over its states), the
    rounds that probed, and the largest miss of a candidate line it did not insert (in
    units of the bound)."""
    n = len(arc.states)
    return {"arc": arc.name, "states": n, "index_1": arc.slews, "index_2": arc.loads,
            "added_points": arc.added, "grid_points": arc.grid_points,
            "ngspice_points_added": arc.added * n, "ngspice_points_grid": arc.grid_points * n,
            "rounds": arc.rounds, "worst_settled": round(arc.worst, 4)}


def hidden_slews(logic: CellLogic, header: Header, runs: list[ArcTables]) -> dict[str, list[float]]:
    """The slews (ns) each input's hidden power is simulated at: the passive template's,
    and for an input-stage pin every slew of its arcs' tables too (refine may add some),
    since its input-stage energy is taken out of each of their rows."""
    out = {}
    for pin in logic.inputs:
        slews = set(header.passive_slews)
        if pin in logic.input_stage_pins():
            slews |= {s for r in runs if r.arc.related_pin == pin for s in r.index_1}
        out[pin] = sorted(slews)
    return out


def characterize_cell_hidden(kit: Kit, corner: Corner, header: Header, sub: Subckt, logic: CellLogic,
                             spice: Path, drive: dict[str, int], run_dir: Path,
                             slews: dict[str, list[float]],
                             characterize_hidden=characterize_hidden) -> list[HiddenTables]:
    """Hidden power of every full side-input state of every hidden state, at its pin's
    `slews` (ns). The outputs carry the smallest load of the grid. `characterize_hidden`:
    the engine's (Engine.hidden)."""
    weakest = min(drive.values())
    setups = [(h, hidden_setup(kit, corner, header, sub, logic, spice, h, header.loads[0] * PF, weakest),
               slews[h.pin])
              for hs in logic.hidden for h in full_hidden_states(logic, hs)]
    return characterize_hidden(setups, run_dir)
