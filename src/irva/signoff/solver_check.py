"""Irva's transient solver against ngspice at (slew, load) points no table sampled.

For every arc of a cell in every full side-input state it stands for, both input edges,
`points` (slew, load) points drawn at a fixed seed, log-uniform over the kit's index
range (the slews of its delay template, the loads of the cell's drive-scaled index), none
within 1 % of an index point: the solver (`solver/transient.py`, on the device tables)
and ngspice on the kit's models (`decks/check_solver_arc.sp`, one deck per point, batch
mode, `.measure`) each give the delay, the transition and the supply energy of the edge
over the solver's run; the internal energy compared is that less the load's
(C_load VDD^2 / 2 where the output moved). Every hidden-power event (an input edge that
moves no output, in each full side-input state its group stands for) likewise, at the
same points' slews, every output on the grid's smallest load (`decks/check_solver_hidden.sp`),
its energy all internal. spec.toml's [solver] holds the bounds.

    python -m irva.signoff.solver_check CELL... [--netlist FILE] [--own CELL=NETLIST] --runs DIR [--report FILE]
"""
from __future__ import annotations

import argparse
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ngspice
from ..errors import IrvaError
from ..grid import UNIT_INVERTER, drive_strength, load_index, unit_widths
from ..kit import Corner, corner as make_corner, open_kit, read_shipped_header
from ..characterize import full_hidden_states
from ..logic import Arc, analyse, completions
from ..netlist import read_subckt, to_spice
from ..solver.dc import CellCircuit
from ..solver.device import DeviceModel
from ..solver.tables import TEMPS, TIMING_TEMP, cell_tables, geometries
from ..solver.transient import START, ArcTransient, Thresholds
from .gates import Verdict, within_gate
from .spec import SPEC

NS, PF = 1e-9, 1e-12
OPTIONS = "reltol=1e-4 abstol=1e-14 vntol=1e-7 gmin=1e-15 chgtol=1e-17 method=gear"
# ngspice's largest step: the ramp over TMAX_PER_RAMP and the run over TMAX_PER_RUN, the
# smaller; but never below the run over MAX_RUN_STEPS (a hidden event's internal node may
# take a hundred microseconds to reach its DC point after a 20 ps ramp)
TMAX_PER_RAMP = 100
TMAX_PER_RUN = 2000
MAX_RUN_STEPS = 20000
KINDS = ("delay", "transition", "energy", "hidden")  # the classes judged (hidden: hidden energy)
# per cell checked in this process: (the solver's CPU s, ngspice's CPU s (its runs and the
# pool's workers), point-edges), the cost of either side of the last check
COST: dict[str, tuple[float, float, int]] = {}
BINS = (0.0, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 1.0, np.inf)  # |miss| over the tolerance


@dataclass
class CheckPoint:
    cell: str
    pin: str  # the output (a hidden event: the first output, which holds still)
    related_pin: str
    side: dict[str, int]
    edge: str  # the related input's: rise or fall
    slew: float  # s
    load: float  # F
    solver: dict[str, float] = field(default_factory=dict)  # delay s, transition s, energy J
    ngspice: dict[str, float] = field(default_factory=dict)
    hidden: bool = False  # a hidden-power event: no output moves, energy is its only kind
    refused: str = ""  # the solver's error, where it could not run the point's edge

    @property
    def label(self) -> str:
        side = " ".join(f"{k}={v}" for k, v in self.side.items()) or "-"
        what = f"{self.related_pin} hidden" if self.hidden else f"{self.related_pin}->{self.pin}"
        return f"{self.cell} {what} [{side}] {self.edge} {self.slew / NS:.4g} ns {self.load / PF:.4g} pF"

    def kinds(self) -> tuple[str, ...]:
        return ("hidden",) if self.hidden else ("delay", "transition", "energy")

    def value(self, side: str, kind: str) -> float:
        """solver's or ngspice's figure of `kind` (hidden: the energy of a hidden event)."""
        return getattr(self, side)["energy" if kind == "hidden" else kind]


def full_states(logic, arc: Arc) -> list[dict[str, int]]:
    """The full side-input states an arc stands for (its own, or those it covers), every
    input but the related pin given: a state the logic leaves partial (mux2_1's A0->X
    with S low, whatever A1) stands for each of its completions."""
    states = [arc.state] if arc.state is not None else (list(arc.covers) or [{}])
    return [dict(full) for s in states for full in completions(s, logic.inputs, arc.related_pin)]


def draw_points(n: int, seed: int, slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    """`n` (slew, load) points, log-uniform over the indices' spans, none within 1 % of an
    index point in either axis (units as given)."""
    rng = np.random.default_rng(seed)
    out = []
    while len(out) < n:
        s = float(np.exp(rng.uniform(np.log(slews[0]), np.log(slews[-1]))))
        c = float(np.exp(rng.uniform(np.log(loads[0]), np.log(loads[-1]))))
        if min(abs(s / x - 1) for x in slews) > 0.01 and min(abs(c / x - 1) for x in loads) > 0.01:
            out.append((s, c))
    return out


ARC_MEASURES = ["t_in", "t_out", "t_lo", "t_hi", "q_vdd", "q_vss"]
HIDDEN_MEASURES = ["t_in", "q_vdd", "q_vss"]


def ngspice_point(job) -> tuple[int, dict[str, float]]:
    """One point by ngspice (a pool's job): its measures."""
    k, deck, folder, cell, names = job
    kit = open_kit()
    out = ngspice.run(deck, Path(folder), kit, cell, "solver check")
    return k, ngspice.measures(out, names, cell, "solver check")


def _ports_and_sides(sub, logic, c: Corner, p: "CheckPoint") -> tuple[str, str]:
    """The instance's ports (the rails, `in` for the related pin, `out` for the arc's output,
    o_<pin> for any other output) and the side inputs' sources."""
    nets = {logic.power: "vdd", logic.ground: "vss", p.related_pin: "in"}
    if not p.hidden:
        nets[p.pin] = "out"
    sides = []
    for name, bit in p.side.items():
        nets[name] = f"s_{name}"
        sides.append(f"VS_{name} s_{name} 0 {c.vdd * bit:g}")
    return " ".join(nets.get(x, f"o_{x}") for x in sub.pins), "\n".join(sides)


def point_deck(kit, c: Corner, sub, spice: Path, p: CheckPoint, th: Thresholds, t_stop: float) -> str:
    """The check deck of one point (decks/check_solver_arc.sp)."""
    ramp = th.ramp(p.slew)
    rising = p.edge == "rise"
    logic = analyse(sub)
    ports, sides = _ports_and_sides(sub, logic, c, p)
    tmax = max(min(ramp / TMAX_PER_RAMP, t_stop / TMAX_PER_RUN), t_stop / MAX_RUN_STEPS)
    common = dict(
        cell=sub.name, related_pin=p.related_pin, in_edge=p.edge,
        state=" ".join(f"{k}={v}" for k, v in p.side.items()) or "none", slew=f"{p.slew:.6g}",
        load=f"{p.load:.6g}", mos_lib=kit.mos_lib, mos_section=c.mos_section, netlist=spice, temp=c.temp,
        options=OPTIONS, vdd=c.vdd, v_from=c.vdd * (0 if rising else 1), v_to=c.vdd * (1 if rising else 0),
        t0=f"{START:.6e}", t1=f"{START + ramp:.6e}", side_sources=sides, ports=ports,
        # the print step at tmax: at tmax / 10, ngspice found no initial timepoint on a hidden
        # edge ("Timestep too small", a21oi_1's A1 rising with A2 low and B1 high, 61 ps, a
        # 156 ps run) and on an arc (a21oi_1's B1 rising with A1 high and A2 low, 46 ps into
        # 4 fF, a 186 ps run: at 1e-16 s, on the ground source's current)
        tstep=f"{tmax:.4e}", t_stop=f"{t_stop:.6e}", tmax=f"{tmax:.4e}",
        v_in=f"{th.th_in * c.vdd:.6g}", in_dir="rise" if rising else "fall")
    if p.hidden:
        loads = "\n".join(f"CL_{o} o_{o} 0 {p.load:.6g}" for o in logic.outputs)
        return ngspice.render("check_solver_hidden.sp", loads=loads, **common)
    out_up = not rising if p.solver["inverting"] else rising
    return ngspice.render(
        "check_solver_arc.sp", v_out=f"{th.th_out * c.vdd:.6g}", v_lo=f"{th.slew_lo * c.vdd:.6g}",
        v_hi=f"{th.slew_hi * c.vdd:.6g}", out_dir="rise" if out_up else "fall", **common)


def unseen_points(cell: str, netlist: Path, folder: Path, n: int, seed: int,
                  c: Corner | None = None, cache: Path = Path("build/devices"),
                  hidden: bool = True) -> list[CheckPoint]:
    """Every arc, state and input edge of `cell` at `n` unseen points, by both; with
    `hidden`, every hidden-power event too. An event the solver refuses (IrvaError: a net
    past its tables, no convergence) stands as a refused point, which fails its verdict."""
    from ..session import run_pool

    c = c or make_corner("tt", 1.2, 25.0)
    if c.temp != TIMING_TEMP:
        raise IrvaError(cell, "solver check", f"the capacitance tables are taken at {TIMING_TEMP:g} C only")
    kit = open_kit()
    header = read_shipped_header(kit, c)
    th = Thresholds(header.pct("input_threshold_pct_rise"), header.pct("output_threshold_pct_rise"),
                    header.pct("slew_lower_threshold_pct_rise"), header.pct("slew_upper_threshold_pct_rise"),
                    float(header.attributes["slew_derate_from_library"]))
    sub = read_subckt(Path(netlist), cell)
    logic = analyse(sub)
    tables, _ = cell_tables(kit, c.mos_section, [sub], TEMPS, Path(cache))
    circuit = CellCircuit(sub, logic, {g: DeviceModel(tables[g], c.temp) for g in geometries(sub)}, c.vdd)
    unit = unit_widths(read_subckt(kit.cdl, UNIT_INVERTER))
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / f"{cell}.spice"
    spice.write_text(to_spice(sub))
    points, jobs = [], []
    solver_cpu = time.process_time()
    seen: set[tuple] = set()  # (related pin, pin, full side state) already drawn
    for arc in logic.arcs:
        loads = load_index(header.loads, drive_strength(sub, arc.pin, unit))
        drawn = draw_points(n, seed, header.slews, loads)
        slews, caps = np.array([s for s, _ in drawn]) * NS, np.array([x for _, x in drawn]) * PF
        for side in full_states(logic, arc):
            key = (arc.related_pin, arc.pin, tuple(sorted(side.items())))
            if key in seen:  # a non_unate arc covers states its unate arcs stand for
                continue
            seen.add(key)
            tr = ArcTransient(circuit, arc.related_pin, side, arc.pin)
            for edge in ("rise", "fall"):
                try:
                    runs = tr.run(edge == "rise", slews, caps, th)
                except IrvaError as e:
                    points.append(CheckPoint(cell, arc.pin, arc.related_pin, side, edge, slews[0], caps[0],
                                             refused=str(e)))
                    continue
                for r in runs:
                    p = CheckPoint(cell, arc.pin, arc.related_pin, side, edge, r.slew, r.load)
                    if r.delay is None:
                        raise IrvaError(cell, "solver check", f"{p.label}: the solver's output did not move")
                    inverting = (arc.timing_sense == "negative_unate") if arc.timing_sense != "non_unate" \
                        else _inverts(logic, arc, side)
                    p.solver = {"delay": r.delay, "transition": r.transition,
                                "energy": r.energy - r.load * c.vdd ** 2 / 2, "inverting": inverting,
                                "t_end": r.t_end}
                    k = len(points)
                    points.append(p)
                    jobs.append((k, point_deck(kit, c, sub, spice, p, th, r.t_end),
                                 str(folder / f"p{k:04d}"), cell, ARC_MEASURES))
    slews = np.array([s for s, _ in draw_points(n, seed, header.slews, header.loads)]) * NS
    for h in [h for hs in logic.hidden for h in full_hidden_states(logic, hs)] if hidden else []:
        tr = ArcTransient(circuit, h.pin, h.state, logic.outputs[0], tuple(logic.outputs), hidden=True)
        for edge in ("rise", "fall"):
            try:
                runs = tr.run(edge == "rise", slews, np.full(len(slews), header.loads[0] * PF), th)
            except IrvaError as e:
                points.append(CheckPoint(cell, logic.outputs[0], h.pin, h.state, edge, slews[0],
                                         header.loads[0] * PF, hidden=True, refused=str(e)))
                continue
            for r in runs:
                p = CheckPoint(cell, logic.outputs[0], h.pin, h.state, edge, r.slew, r.load, hidden=True)
                p.solver = {"energy": r.energy, "t_end": r.t_end}
                k = len(points)
                points.append(p)
                jobs.append((k, point_deck(kit, c, sub, spice, p, th, r.t_end),
                             str(folder / f"p{k:04d}"), cell, HIDDEN_MEASURES))
    solver_cpu = time.process_time() - solver_cpu
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = run_pool(ngspice_point, jobs)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    COST[cell] = (solver_cpu, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), len(points))
    for k, m in results:
        p = points[k]
        supply = c.vdd * (-m["q_vdd"] + m["q_vss"]) / 2
        if p.hidden:
            p.ngspice = {"energy": supply}
        else:
            p.ngspice = {"delay": m["t_out"] - m["t_in"], "transition": abs(m["t_hi"] - m["t_lo"]) / th.derate,
                         "energy": supply - p.load * c.vdd ** 2 / 2}
    return points


def _inverts(logic, arc: Arc, side: dict[str, int]) -> bool:
    """Whether the output falls when the related input rises, in this side state."""
    return not logic.evaluate(arc.pin, {**side, arc.related_pin: 1})


UNITS = {"delay": NS, "transition": NS, "energy": PF, "hidden": PF}  # spec.toml's: ns and pJ


def bounds(kind: str) -> tuple[float, float]:
    """spec.toml's (rel, abs) bound of a kind, abs in its units (ns, pJ)."""
    spec = SPEC["solver"]
    if kind in ("energy", "hidden"):
        return spec["energy_rel"], spec["energy_abs"]
    return spec["transient_rel"], spec["transient_abs"]


def of_kind(points: list[CheckPoint], kind: str) -> list[CheckPoint]:
    """The points of `kind` that both sides ran."""
    return [p for p in points if kind in p.kinds() and not p.refused]


def refused(points: list[CheckPoint], kind: str) -> list[CheckPoint]:
    return [p for p in points if kind in p.kinds() and p.refused]


def verdicts(points: list[CheckPoint]) -> dict[str, Verdict]:
    """Per kind the points have: the solver against ngspice at each, worst case
    (spec.toml's bounds, in its units: ns and pJ)."""
    out = {}
    for k in KINDS:
        mine, lost = of_kind(points, k), refused(points, k)
        ran = None
        if mine:
            unit = UNITS[k]
            ran = within_gate([p.value("solver", k) / unit for p in mine],
                              [p.value("ngspice", k) / unit for p in mine], *bounds(k),
                              "pJ" if unit == PF else "ns", f"{points[0].cell} {k}")
        if lost:
            out[k] = Verdict(False, float("inf"), 1.0, f"{points[0].cell} {k}: the solver refused "
                             f"{len(lost)} edge(s), first {lost[0].label}: {lost[0].refused}"
                             + (f"; over the {len(mine)} it ran: {ran.text.rsplit(': ', 1)[0]}" if ran else "")
                             + ": OVER")
        elif ran:
            out[k] = ran
    return out


def histogram(points: list[CheckPoint], kind: str) -> str:
    """How many points miss by what share of the tolerance (bins of BINS)."""
    from .gates import misses
    mine = of_kind(points, kind)
    miss = misses([p.value("solver", kind) / UNITS[kind] for p in mine],
                  [p.value("ngspice", kind) / UNITS[kind] for p in mine], *bounds(kind))
    counts, _ = np.histogram(miss, bins=BINS)
    return "  ".join(f"[{a:g},{b:g}): {n}" for a, b, n in zip(BINS[:-1], BINS[1:], counts))


def misses_one(p: CheckPoint, kind: str) -> float:
    """|solver - ngspice| of one point over its tolerance."""
    from .gates import misses
    return float(misses([p.value("solver", kind) / UNITS[kind]], [p.value("ngspice", kind) / UNITS[kind]],
                        *bounds(kind))[0])


def worst_point(points: list[CheckPoint], kind: str) -> CheckPoint:
    """The point of `kind` that misses by the largest share of its tolerance."""
    return max(of_kind(points, kind), key=lambda p: misses_one(p, kind))


def report(by_cell: dict[str, list[CheckPoint]], command: str) -> str:
    lines = [f"Irva's transient solver against ngspice at unseen points: {command}",
             "Per cell: every arc and side state it stands for, both input edges, at spec.toml's "
             "[solver] points; |solver - ngspice| over the tolerance max(rel x ngspice, abs), "
             "counted per bin; CPU s of either side in this run.", ""]
    for cell, points in by_cell.items():
        v = verdicts(points)
        lost = [p for p in points if p.refused]
        lines.append(f"{cell}: {len(points) - len(lost)} point-edges run, {len(lost)} edge(s) refused by the solver")
        lines += [f"  refused: {p.label} (the edge's every point): {p.refused}" for p in lost]
        lines += [f"  {x.text}" for x in v.values()]
        lines += [f"  {kind} histogram: {histogram(points, kind)}" for kind in v if of_kind(points, kind)]
        if cell in COST:
            ours, theirs, n = COST[cell]
            lines.append(f"  CPU: solver {ours:.1f} s ({ours / n * 1e3:.0f} ms per point-edge), ngspice "
                         f"{theirs:.1f} s ({theirs / n * 1e3:.0f} ms, one deck per point); ngspice / solver "
                         f"{theirs / ours:.2f}")
        for kind in (k for k in v if of_kind(points, k)):
            worst = worst_point(points, kind)
            a, b = worst.value("solver", kind), worst.value("ngspice", kind)
            lines.append(f"  worst {kind}: {worst.label}: solver {a:.5g}, ngspice {b:.5g} "
                         f"({misses_one(worst, kind):.3f} of the tolerance)")
        lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("cells", nargs="+")
    p.add_argument("--netlist", type=Path, help="the cells' netlist (default: the kit's CDL)")
    p.add_argument("--own", action="append", default=[], metavar="CELL=NETLIST",
                   help="a cell of a netlist of its own (irva_maj3=tests/cases/maj3.cdl)")
    p.add_argument("--runs", type=Path, required=True)
    p.add_argument("--report", type=Path)
    args = p.parse_args(argv)
    spec = SPEC["solver"]
    by_cell = {}
    own = dict(x.split("=", 1) for x in args.own)
    try:
        for cell in args.cells:
            netlist = Path(own[cell]) if cell in own else (args.netlist or open_kit().cdl)
            by_cell[cell] = unseen_points(cell, netlist, args.runs / cell, spec["points"], spec["seed"])
    except IrvaError as e:
        print(f"irva solver check: {e}", file=sys.stderr)
        return 2
    from .kit_report import git_state
    text = report(by_cell, f"`python -m irva.signoff.solver_check {' '.join(argv or sys.argv[1:])}` at "
                  + git_state(args.report))
    if args.report:
        args.report.write_text(text)
    print(text)
    return 0 if all(v.passed for pts in by_cell.values() for v in verdicts(pts).values()) else 1


if __name__ == "__main__":
    sys.exit(main())
