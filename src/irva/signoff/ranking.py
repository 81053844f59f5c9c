"""Leakage states ranked, and explained by the stacking effect: the device-to-gate
procedure of Chaudhuri and Jha, "Ultra-low-leakage and high-performance logic circuit
design using multiparameter asymmetric FinFETs", section "FinFET logic gates" (leakage per
input state at 300 K, 348 K and 373 K), on the kit's cells at 25 C, 348 K and 373 K.

For each cell and temperature the input states are ranked by the ngspice leakage (the
reference, what the Liberty writes); the solver's operating point of the same state
explains each one:

- stack depth: every channel-connected stage has, in a state, one network that is off
  (its pull-up when the stage output is 0, its pull-down when it is 1). A leak path is a
  rail-to-output path of that network, known by the OFF devices on it (ON devices are
  wires); its current is the smallest channel current among them. The state's depth is
  the number of OFF devices on the dominant path: the path carrying the largest channel
  current, in the stage whose off network delivers the largest channel current to its
  output. `paths` counts the leak paths of that stage as deep as the dominant one and
  carrying at least half its current (a nand2 with both inputs high: depth 1, 2 paths).
- power split: every device's power Vd*Id + Vg*Ig + Vs*Is + Vb*Ib (their sum is the
  cell's leakage power, exactly) is split in three. Gate tunnelling: the gate current
  times the voltage across the oxide it crosses, Ig * (Vg - Vx), Vx being the channel
  terminal farther in voltage from the gate (the mean of drain and source when they are
  within `SPLIT` of each other). Channel: the drain-to-source current left when the
  gate current is taken out, Ich = ((Id + fd*Ig) - (Is + fs*Ig)) / 2, times Vd - Vs.
  Bulk (junctions, GIDL): the rest.
- the figure: Spearman's rank correlation of leakage with depth (ties averaged),
  negative when deeper stacks leak less; and the same for the channel power alone.
- exceptions: a state that leaks more than a state of smaller depth, explained against
  the strongest such state by the part of the split that adds most to the gap (gate
  tunnelling, junctions/GIDL or channel) and, whenever the channel power is out of order
  too, by the leak paths (another stage, parallel paths, a wider device, a stack node
  held by gate currents, other stages, else a weak stack).

`python -m irva.signoff.ranking` writes `reports/leakage_ranking.txt`.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx
import numpy as np

from ..kit import Kit, corner, open_kit
from ..leakage import CellLeakage, cell_leakage
from ..logic import CellLogic, LeakageState, analyse, channel_connected_components, channel_graph
from ..netlist import Mosfet, Subckt, read_subckt
from ..solver.dc import OperatingPoint
from ..solver.tables import TEMPS

REPO = Path(__file__).resolve().parents[3]
KIT_CELLS = ("sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_a221oi_1", "sg13g2_xor2_1",
             "sg13g2_mux2_1", "sg13g2_nand3_1", "sg13g2_nor4_1", "sg13g2_buf_8",
             "sg13g2_inv_1", "sg13g2_nand2_1")
OWN_CELLS = {"irva_maj3": REPO / "tests" / "cases" / "maj3.cdl"}
REPORT = REPO / "reports" / "leakage_ranking.txt"
PW = 1e-12
SPLIT = 0.05  # V: drain and source closer than this share the gate current equally
PARALLEL = 0.5  # a leak path counts as parallel to the dominant one from this share of its current
DIGITS = 2  # pW: leakage compared as printed (ties of symmetric states stay ties)


# ---------------------------------------------------------------- stages and paths

@dataclass
class Stage:
    """A channel-connected stage: its output net and, per rail, its rail-to-output paths."""
    net: str
    output: bool  # drives a pin of the cell
    paths: dict[str, list[tuple[Mosfet, ...]]]  # rail -> device paths, rail side first


def cell_stages(sub: Subckt, logic: CellLogic) -> list[Stage]:
    g = channel_graph(sub)
    gates = {t.g for t in sub.devices}
    out = []
    for comp in channel_connected_components(sub, logic.power, logic.ground):
        for net in sorted(comp & (gates | set(logic.outputs))):
            paths = {}
            for rail, other in ((logic.power, logic.ground), (logic.ground, logic.power)):
                h = g.copy()
                h.remove_node(other)
                paths[rail] = [tuple(h.edges[e]["device"] for e in p)
                               for p in nx.all_simple_edge_paths(h, rail, net)]
            out.append(Stage(net, net in logic.outputs, paths))
    return out


def is_on(t: Mosfet, v: dict[str, float], vdd: float) -> bool:
    """Every gate sits on a rail or a logic net: its side of mid-supply says."""
    return v[t.g] > vdd / 2 if t.type == "nmos" else v[t.g] < vdd / 2


# ---------------------------------------------------------------- the power split

@dataclass
class Split:
    """One device's (or a state's) leakage power split by mechanism, W; `ich` A."""
    gate: float
    channel: float
    bulk: float
    ich: float = 0.0

    @property
    def total(self) -> float:
        return self.gate + self.channel + self.bulk


def drain_part(t: Mosfet, v: dict[str, float]) -> float:
    """The part of the gate current that leaves by the drain (the rest by the source):
    all of it by the terminal farther in voltage from the gate, half when within SPLIT."""
    over_d, over_s = abs(v[t.g] - v[t.d]), abs(v[t.g] - v[t.s])
    return 0.5 if abs(over_d - over_s) < SPLIT else float(over_d > over_s)


def device_split(t: Mosfet, point: OperatingPoint) -> Split:
    v = point.voltages
    i_d, i_g, i_s, i_b = point.device_currents[t.name]
    vd, vg, vs, vb = v[t.d], v[t.g], v[t.s], v[t.b]
    f_d = drain_part(t, v)
    f_s = 1.0 - f_d
    gate = i_g * (vg - (f_d * vd + f_s * vs))
    ich = ((i_d + f_d * i_g) - (i_s + f_s * i_g)) / 2
    channel = ich * (vd - vs)
    total = vd * i_d + vg * i_g + vs * i_s + vb * i_b
    return Split(gate, channel, total - gate - channel, ich)


def power_split(sub: Subckt, point: OperatingPoint) -> Split:
    parts = [device_split(t, point) for t in sub.devices]
    return Split(sum(p.gate for p in parts), sum(p.channel for p in parts),
                 sum(p.bulk for p in parts))


def gate_share(sub: Subckt, point: OperatingPoint) -> float:
    """The share of the state's leakage power that crosses gate oxide."""
    return power_split(sub, point).gate / point.leakage_power


# ---------------------------------------------------------------- stack depth

@dataclass
class LeakPath:
    stage: str
    rail: str
    off: tuple[str, ...]  # the OFF devices, rail side first
    current: float  # A: the smallest channel current among them
    width: float  # m: the narrowest of them (w * m)
    nodes: tuple[str, ...] = ()  # the stack nodes between its first and last OFF device
    out_current: float = 0.0  # A: the channel current of its device on the output


@dataclass
class StackDepth:
    depth: int
    paths: int  # leak paths of the dominant stage as deep as the dominant, >= PARALLEL of its current
    stage: str  # the dominant stage's output net
    output_stage: bool
    network: str  # "pu" or "pd": the off network of the dominant stage
    path: LeakPath  # the dominant one
    stage_current: dict[str, float] = field(default_factory=dict)  # A, each stage's off network
    min_depth: int = 0  # the least depth of any leak path of the dominant stage
    node_gate: float = 0.0  # A: gate current at the dominant path's stack nodes
    stage_depth: dict[str, int] = field(default_factory=dict)  # each stage's own (its dominant path's)


def leak_paths(stage: Stage, rail: str, point: OperatingPoint, vdd: float) -> list[LeakPath]:
    """The stage's leak paths through its off network from `rail`, merged by OFF devices."""
    found: dict[tuple[str, ...], LeakPath] = {}
    for path in stage.paths[rail]:
        off = [t for t in path if not is_on(t, point.voltages, vdd)]
        if not off:
            raise ValueError(f"{stage.net}: an ON path from {rail} in a state that leaves it off")
        key = tuple(t.name for t in off)
        if key not in found:
            current = min(abs(device_split(t, point).ich) for t in off)
            first, last = path.index(off[0]), path.index(off[-1])
            nets, at = [], rail
            for t in path:  # walk the path: the net each device leads to
                at = t.s if t.d == at else t.d
                nets.append(at)
            found[key] = LeakPath(stage.net, rail, key, current, min(t.w * t.m for t in off),
                                  tuple(nets[first:last]),
                                  abs(device_split(path[-1], point).ich))
    return list(found.values())


def stack_depth(sub: Subckt, logic: CellLogic, state: LeakageState, point: OperatingPoint,
                stages: list[Stage] | None = None) -> StackDepth:
    """The depth of the state's dominant leak path (see the module's docstring)."""
    if point.state.when != state.when:
        raise ValueError(f"{sub.name}: the operating point of {point.state.when}, not of {state.when}")
    stages = stages if stages is not None else cell_stages(sub, logic)
    vdd = point.voltages[logic.power]
    best, currents, paths_of, depths = None, {}, {}, {}
    for st in stages:
        high = point.voltages[st.net] > vdd / 2
        rail = logic.ground if high else logic.power  # the rail the output is NOT tied to
        paths = leak_paths(st, rail, point, vdd)
        last = {p[-1].name for p in st.paths[rail]}  # the devices on the output net
        currents[st.net] = sum(abs(device_split(t, point).ich) for t in sub.devices
                               if t.name in last)
        paths_of[st.net] = (rail, paths)
        depths[st.net] = len(max(paths, key=lambda p: (p.current, -len(p.off))).off)
        if best is None or currents[st.net] > currents[best.net]:
            best = st
    rail, paths = paths_of[best.net]
    top = max(paths, key=lambda p: (p.current, -len(p.off)))
    parallel = [p for p in paths if len(p.off) == len(top.off) and p.current >= PARALLEL * top.current]
    return StackDepth(len(top.off), len(parallel), best.net, best.output,
                      "pd" if rail == logic.ground else "pu", top, currents,
                      min(len(p.off) for p in paths), node_gate_current(sub, point, top), depths)


# ---------------------------------------------------------------- Spearman

def ranks(x) -> np.ndarray:
    """Ranks from 1, ties given the mean of the ranks they span."""
    x = np.asarray(x, float)
    order = np.argsort(x, kind="stable")
    r = np.empty(x.size)
    r[order] = np.arange(1, x.size + 1)
    for value in np.unique(x):
        tie = x == value
        r[tie] = r[tie].mean()
    return r


def spearman(x, y) -> float:
    """Spearman's rank correlation, ties averaged; nan when either side is constant."""
    rx, ry = ranks(x), ranks(y)
    dx, dy = rx - rx.mean(), ry - ry.mean()
    den = np.sqrt((dx * dx).sum() * (dy * dy).sum())
    return float((dx * dy).sum() / den) if den > 0 else float("nan")


# ---------------------------------------------------------------- one cell

@dataclass
class Row:
    state: LeakageState
    ngspice: float  # pW
    solver: float  # pW
    split: Split  # W, the solver's
    depth: StackDepth

    @property
    def leak(self) -> float:
        return round(self.ngspice, DIGITS)

    @property
    def gate(self) -> float:
        return self.split.gate / self.split.total


@dataclass
class Outlier:
    state: str
    depth: int
    beats: list[str]  # the shallower states it out-leaks
    rival: str  # the strongest of them, the one the reason is given against
    reason: str


@dataclass
class Ranked:
    temp: float
    rows: list[Row]  # highest leakage first
    rho: float  # leakage vs depth
    rho_channel: float  # channel power vs depth
    rho_stages: dict[str, float]  # per stage whose depth varies: its off network's current vs its depth
    worst: float  # max |solver/ngspice - 1|
    exceptions: list[Outlier]


@dataclass
class CellRanking:
    cell: str
    function: str
    stages: list[Stage]
    temps: list[Ranked]


def node_gate_current(sub: Subckt, point: OperatingPoint, path: LeakPath) -> float:
    """A: the gate current the path's stack nodes exchange with the devices on them
    (what leaves by a drain or source on a stack node), summed in magnitude per node."""
    total = 0.0
    for net in path.nodes:
        here = 0.0
        for t in sub.devices:
            if net not in (t.d, t.s):
                continue
            f_d = drain_part(t, point.voltages)
            ig = point.device_currents[t.name][1]
            here += ig * ((f_d if t.d == net else 0.0) + ((1 - f_d) if t.s == net else 0.0))
        total += abs(here)
    return total


def channel_reasons(s: Row, t: Row) -> list[str]:
    """Why s's channel power exceeds t's though its stack is deeper, from the paths."""
    ds, dt = s.depth, t.depth
    why = []
    if ds.stage != dt.stage:
        why.append(f"stage {ds.stage} vs stage {dt.stage}")
    if ds.paths > dt.paths:
        why.append(f"{ds.paths} parallel paths (vs {dt.paths})")
    if ds.path.width > dt.path.width * 1.01:
        why.append(f"wider {'/'.join(ds.path.off)} {ds.path.width * 1e6:.2f} um "
                   f"(vs {dt.path.width * 1e6:.2f})")
    if dt.node_gate > dt.path.out_current and dt.path.nodes:
        why.append(f"{t.state.when}'s stack node held by gate currents "
                   f"({dt.node_gate / PW:.1f} pA vs {dt.path.out_current / PW:.2f} pA to {dt.stage})")
    other_s = sum(ds.stage_current.values()) - ds.stage_current[ds.stage]
    other_t = sum(dt.stage_current.values()) - dt.stage_current[dt.stage]
    if other_s > 0.25 * ds.stage_current[ds.stage] and other_s > other_t:
        why.append(f"other stages {other_s / PW:.1f} pA")
    if not why:
        why.append(f"weak stack: {ds.path.out_current / PW:.1f} pA vs "
                   f"{dt.path.out_current / PW:.1f} pA (DIBL, body effect)")
    return why


def reason(s: Row, t: Row) -> str:
    """Why s, deeper than t, leaks more: the mechanism that adds most to the gap, and
    the paths' own reasons when the channel power is out of order too."""
    ps, pt = s.split, t.split
    gaps = {"gate": ps.gate - pt.gate, "bulk": ps.bulk - pt.bulk, "channel": ps.channel - pt.channel}
    main = max(gaps, key=gaps.get)
    parts = []
    if main == "gate":
        parts.append(f"gate tunnelling +{gaps['gate'] / PW:.1f} pW ({s.gate:.0%} vs {t.gate:.0%})")
    elif main == "bulk":
        parts.append(f"junctions/GIDL +{gaps['bulk'] / PW:.1f} pW")
    if gaps["channel"] > 0:
        parts.append(f"channel +{gaps['channel'] / PW:.1f} pW: " + ", ".join(channel_reasons(s, t)))
    return "; ".join(parts)


def exceptions(rows: list[Row]) -> list[Outlier]:
    """Each state that out-leaks a shallower one, explained against the strongest of those."""
    out = []
    for s in rows:
        beaten = [t for t in rows if t.depth.depth < s.depth.depth and t.leak < s.leak]
        if beaten:
            rival = max(beaten, key=lambda t: t.leak)
            out.append(Outlier(s.state.when, s.depth.depth, [t.state.when for t in beaten],
                                  rival.state.when, reason(s, rival)))
    return out


def rank_temp(sub: Subckt, logic: CellLogic, stages: list[Stage], ng: CellLeakage,
              sol: CellLeakage) -> Ranked:
    rows = []
    for (state, p_ng), (_, p_sol), point in zip(ng.states, sol.states, sol.points):
        rows.append(Row(state, p_ng, p_sol, power_split(sub, point),
                        stack_depth(sub, logic, state, point, stages)))
    rows.sort(key=lambda r: -r.leak)
    depth = [r.depth.depth for r in rows]
    per_stage = {}
    for st in stages:
        d = [r.depth.stage_depth[st.net] for r in rows]
        if len(set(d)) > 1:
            per_stage[st.net] = spearman([r.depth.stage_current[st.net] for r in rows], d)
    return Ranked(ng.temp, rows, spearman([r.leak for r in rows], depth),
                  spearman([r.split.channel for r in rows], depth), per_stage,
                  max(abs(r.solver / r.ngspice - 1) for r in rows), exceptions(rows))


def rank_cell(sub: Subckt, logic: CellLogic, ngspice: list[CellLeakage],
              solver: list[CellLeakage]) -> CellRanking:
    stages = cell_stages(sub, logic)
    return CellRanking(sub.name, "; ".join(f"{o} = {logic.function_string(o)}" for o in logic.outputs),
                       stages, [rank_temp(sub, logic, stages, n, s) for n, s in zip(ngspice, solver)])


def measure(kit: Kit, cells: dict[str, Path], temps=TEMPS, runs: Path = Path("build/runs"),
            cache: Path = Path("build/devices")) -> list[CellRanking]:
    out = []
    for cell, netlist in cells.items():
        sub = read_subckt(netlist, cell)
        logic = analyse(sub)
        ngs, sols = [], []
        for temp in temps:
            c = corner("tt", 1.2, temp)
            ngs.append(cell_leakage(kit, c, netlist, cell, "ngspice", runs, cache))
            sols.append(cell_leakage(kit, c, netlist, cell, "solver", runs, cache))
        out.append(rank_cell(sub, logic, ngs, sols))
    return out


# ---------------------------------------------------------------- the report

def _rho(x: float) -> str:
    return "  n/a" if np.isnan(x) else f"{x:+.2f}"


def _depth(d: StackDepth) -> str:
    s = f"{d.depth}{d.network}"
    if d.paths > 1:
        s += f"x{d.paths}"
    if not d.output_stage:
        s += "*"
    return s


def competition_ranks(rows: list[Row]) -> dict[str, int]:
    """Rank 1 the highest; equal leakage, equal rank (1, 1, 3)."""
    return {r.state.when: 1 + sum(x.leak > r.leak for x in rows) for r in rows}


BLOCK = " | rk  ngspice   solver gate  depth"


def cell_block(c: CellRanking) -> list[str]:
    temps = c.temps
    first = temps[0]
    rank = {t.temp: competition_ranks(t.rows) for t in temps}
    by = {t.temp: {r.state.when: r for r in t.rows} for t in temps}
    width = max([len("state")] + [len(r.state.when) for r in first.rows])
    stages = ", ".join(s.net + ("" if s.output else "*") for s in c.stages)
    out = [f"{c.cell}  {c.function}  (stages: {stages})",
           " " * width + "".join(f" | {f'{t.temp:g} C':^{len(BLOCK) - 3}}" for t in temps),
           f"{'state':<{width}}" + BLOCK * len(temps)]
    for r in first.rows:
        line = f"{r.state.when:<{width}}"
        for t in temps:
            x = by[t.temp][r.state.when]
            line += (f" | {rank[t.temp][r.state.when]:>2} {x.ngspice:8.2f} {x.solver:8.2f}"
                     f" {x.gate:4.0%} {_depth(x.depth):>6}")
        out.append(line)
    if len({r.depth.depth for t in temps for r in t.rows}) > 1:
        out.append("  rho(leakage, depth) " + " ".join(_rho(t.rho) for t in temps)
                   + "   rho(channel power, depth) " + " ".join(_rho(t.rho_channel) for t in temps))
    else:
        out.append(f"  rho n/a: depth {first.rows[0].depth.depth} in every state")
    staged = [s.net for s in c.stages if any(s.net in t.rho_stages for t in temps)]
    if len(c.stages) > 1 and staged:
        out.append("  per stage, rho(its off network's current, its depth): " + "; ".join(
            f"{n} " + " ".join(_rho(t.rho_stages.get(n, float("nan"))) for t in temps) for n in staged))
    out.append("  worst |solver/ngspice - 1| " + " ".join(f"{t.worst:.2%}" for t in temps))
    for t in temps:
        for e in t.exceptions:
            more = f" and {len(e.beats) - 1} more" if len(e.beats) > 1 else ""
            out.append(f"  {t.temp:g} C: {e.state} (depth {e.depth}) > {e.rival}{more}: {e.reason}")
    return [line.rstrip() for line in out]


HEADER = """\
Leakage states ranked, and explained by stack depth: tt, 1.20 V, at 25 C, 74.85 C (348 K)
and 99.85 C (373 K). Written by `python -m irva.signoff.ranking`; tests/test_ranking.py
checks that it is current.

ngspice: the state's leakage power, pW: the reference, what the Liberty writes. rk: its
  rank, 1 the highest, ties ranked equal; rows in the order of 25 C. solver: Irva's DC
  solver on the device tables, same state, pW; its operating point explains the state.
gate: the share of the state's leakage power that crosses gate oxide: the sum over the
  devices of Ig * (V(gate) - V(x)), x the drain or the source, whichever is farther in
  voltage from the gate (their mean within 50 mV). The rest is channel power (subthreshold,
  Ich * Vds with the gate current taken out of Id and Is) and bulk power (junctions, GIDL).
depth: OFF devices in series on the dominant leak path, the one carrying the most channel
  current in the stage whose off network (pull-up when its output is 0, pull-down when 1)
  delivers the most channel current to its output. pu/pd: that network. xN: N parallel
  paths as deep carrying at least half as much. *: that stage is not the output stage.
rho: Spearman rank correlation (ties averaged) of leakage with depth, and of the channel
  power alone with depth; negative: deeper stacks leak less. n/a: depth never varies.
Exception: a state leaking more than a state of smaller depth, explained against the
  strongest such state by the mechanism adding most to the gap, and by the leak paths
  whenever the channel power is out of order too.
"""


def summary(cells: list[CellRanking]) -> list[str]:
    temps = [f"{t.temp:g}" for t in cells[0].temps]
    width = max(len(c.cell) for c in cells)
    cols = " ".join(f"{t:>5}" for t in temps)
    out = [f"{'cell':<{width}}   rho(leakage, depth)   rho(channel, depth)   exceptions"
           "            worst |solver/ngspice - 1|",
           f"{'':<{width}}   {cols}   {cols}   {cols}   " + " ".join(f"{t:>6}" for t in temps)]
    for c in cells:
        out.append(f"{c.cell:<{width}}   " + " ".join(f"{_rho(t.rho):>5}" for t in c.temps)
                   + "   " + " ".join(f"{_rho(t.rho_channel):>5}" for t in c.temps)
                   + "   " + " ".join(f"{len(t.exceptions):>5}" for t in c.temps)
                   + "   " + " ".join(f"{t.worst:>6.2%}" for t in c.temps))
    return out


def report(cells: list[CellRanking]) -> str:
    lines = HEADER.splitlines() + [""] + summary(cells) + [""]
    for c in cells:
        lines += cell_block(c) + [""]
    return "\n".join(lines).rstrip() + "\n"


def all_cells(kit: Kit) -> dict[str, Path]:
    return {**{c: kit.cdl for c in KIT_CELLS}, **OWN_CELLS}


def main(argv: list[str] | None = None) -> int:
    a = argparse.ArgumentParser(prog="python -m irva.signoff.ranking",
                                description=__doc__.splitlines()[0])
    a.add_argument("--out", type=Path, default=REPORT)
    a.add_argument("--runs", type=Path, default=Path("build/runs"))
    a.add_argument("--cache", type=Path, default=Path("build/devices"))
    args = a.parse_args(argv)
    kit = open_kit()
    text = report(measure(kit, all_cells(kit), TEMPS, args.runs, args.cache))
    args.out.write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
