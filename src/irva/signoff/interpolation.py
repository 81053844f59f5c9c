"""Sign-off check 4: OpenSTA's interpolation of the Liberty against direct ngspice.

For every measured arc (each `when` state, or the single state of an unsplit arc) of
every cell, points (input slew, load) off the table grid are drawn with a fixed seed;
ngspice simulates each point on the cell's netlist in every full side-input state the
arc stands for, OpenSTA interpolates the written Liberty (set_input_transition /
set_load / report_dcalc), and delay and output slew must agree within max(5 %, 2 ps)
at every point: the worst case, not the median. A group of several states is compared
with the worst of them (what it holds); a state written as a `when` group of its own
with that state alone. A group without `when` beside its arc's `when` groups is
compared at the points of the first of those groups, every state of every one of them
simulated there too: a unate one (a21oi_1's B1->Y) with the worst of them at each input
edge; a non_unate one (xor2's A->X: A rising moves X up in one state, down in the other)
at each output edge OpenSTA times, for either input edge, against the worst of every
state and input edge that moves the output that way (what the group's table holds).
A check that compares nothing fails.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from . import sta
from .gates import misses
from .spec import SPEC
from ..characterize import NS, PF, arc_setup, full_state_arc, output_drives, simulate_arc_table
from ..session import run_pool
from ..errors import IrvaError
from ..kit import corner as make_corner, open_kit, read_shipped_header
from ..liberty_parse import floats, parse
from ..logic import Arc, analyse, completions
from ..netlist import read_subckt, to_spice

REL_TOL = SPEC["interpolation"]["rel"]
ABS_TOL = SPEC["interpolation"]["abs"]  # ns
POINTS = SPEC["interpolation"]["points"]
SEED = SPEC["interpolation"]["seed"]
GRID_GAP = 0.02  # a drawn point is at least 2 % away from every grid value


@dataclass
class Point:
    cell: str
    related_pin: str
    pin: str
    when: str | None
    in_edge: str
    slew: float  # ns
    load: float  # pF
    spice_delay: float  # ns
    sta_delay: float
    spice_slew: float
    sta_slew: float
    e_supply: float  # J, from the ngspice run
    e_internal: float
    e_load: float  # measured on the load
    out_edge: str | None = None  # the output edge OpenSTA timed

    @staticmethod
    def _miss(sta_v: float, spice_v: float) -> float:
        """How far outside the tolerance: <= 1 is within it."""
        return float(misses([sta_v], [spice_v], REL_TOL, ABS_TOL)[0])

    @property
    def delay_miss(self) -> float:
        return self._miss(self.sta_delay, self.spice_delay)

    @property
    def slew_miss(self) -> float:
        return self._miss(self.sta_slew, self.spice_slew)


def off_grid_points(slews: list[float], loads: list[float], n: int, seed: int) -> list[tuple[float, float]]:
    """`n` (slew, load) points, log-uniform inside the grid, none near a grid line (the
    table's own index: the kit's points and those refinement added)."""
    rng = np.random.default_rng(seed)
    out = []
    for _ in range(1000 * n):  # a bound by count; never reached on a 7x7 grid
        s = float(np.exp(rng.uniform(np.log(slews[0]), np.log(slews[-1]))))
        c = float(np.exp(rng.uniform(np.log(loads[0]), np.log(loads[-1]))))
        if all(abs(s / g - 1) > GRID_GAP for g in slews) and all(abs(c / g - 1) > GRID_GAP for g in loads):
            out.append((round(s, 5), round(c, 5)))
        if len(out) == n:
            return out
    raise RuntimeError("could not draw off-grid points")


def _job(job):
    key, setup, points, folder = job
    return key, simulate_arc_table(setup, [(s * NS, c * PF) for s, c in points], Path(folder))


def _netlist(netlist: Path | dict[str, Path], cell: str) -> Path:
    """One netlist for every cell, or one per cell."""
    if isinstance(netlist, dict):
        return Path(netlist[cell])
    return Path(netlist)


def written_index(lib, cell: str, arc: Arc) -> tuple[list[float], list[float]]:
    """The index_1 and index_2 of the arc's written timing tables (every group of one
    related_pin -> pin shares them): the kit's drive-scaled grid and the points
    refinement added."""
    groups = [g for g in lib.one("cell", cell).one("pin", arc.pin).sub("timing")
              if g.attr("related_pin") == arc.related_pin]
    if not groups:
        raise IrvaError(cell, "interpolation", f"no timing group {arc.related_pin}->{arc.pin}")
    indexes = {(tuple(floats(t.cattr("index_1")[0])), tuple(floats(t.cattr("index_2")[0])))
               for g in groups for t in g.groups}
    if len(indexes) != 1:
        raise IrvaError(cell, "interpolation", f"the tables of {arc.related_pin}->{arc.pin} differ in index")
    index_1, index_2 = indexes.pop()
    return list(index_1), list(index_2)


@dataclass
class Simulated:
    """ngspice at the drawn points: per (cell, arc key) the arc, its full states and
    its points; per (cell, arc key, state, point) the run's edges. An arc key is the
    arc's number among the measured arcs, or "u<number>" for a non_unate group (its
    number among all the cell's arcs). `derived`: per (cell, related pin, pin) of every
    cell simulated, the `when` of every arc the netlist gives (None: a group without
    `when`) and of every full state of its measured arcs, selected or not: what a timing
    group of the library may be compared as."""
    arcs: dict[tuple[str, int | str], tuple[Arc, list[Arc], list[tuple[float, float]]]]
    sims: dict[tuple[str, int | str, int, int], dict]
    run_dir: Path
    derived: dict[tuple[str, str, str], set[str | None]] = field(default_factory=dict)


def simulate(liberty: Path, netlist: Path | dict[str, Path], run_dir: Path, n: int = POINTS,
             seed: int = SEED, cells: list[str] | None = None,
             points: list[tuple[float, float]] | None = None,
             select: Callable[[Arc], bool] | None = None) -> Simulated:
    """ngspice on `netlist`, every measured arc (or those `select` keeps) of every cell
    of `liberty` (or `cells`) in every full state, at `n` points per arc drawn off the
    index of its written tables, or at the given (slew ns, load pF) `points`."""
    kit = open_kit()
    corner = make_corner("tt", 1.2, 25)
    header = read_shipped_header(kit, corner)
    lib = parse(Path(liberty).read_text())
    names = [c.name for c in lib.sub("cell")]
    absent = [c for c in cells or [] if c not in names]
    if absent:
        raise IrvaError(" ".join(absent), "interpolation", f"not a cell of {Path(liberty).name}: "
                        "nothing to check")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    jobs, arcs, derived = [], {}, {}
    # (cell, key, state, point) of a group without `when` -> the same run of a `when` group's
    shared = {}
    for cell in names:
        if cells and cell not in cells:
            continue
        sub = read_subckt(_netlist(netlist, cell), cell)
        logic = analyse(sub)
        drive = output_drives(kit, sub, logic)
        spice = run_dir / f"{cell}.spice"
        spice.write_text(to_spice(sub))
        measured = {}  # arc number -> (arc, full states, points), selected or not
        for arc in logic.arcs:
            derived.setdefault((cell, arc.related_pin, arc.pin), set()).add(arc.when)
        for k, arc in enumerate(a for a in logic.arcs if a.state is not None):
            states = [full_state_arc(arc, side) for side in completions(arc.state, logic.inputs,
                                                                        arc.related_pin)]
            derived[(cell, arc.related_pin, arc.pin)].update(full.when for full in states)
            slews, loads = written_index(lib, cell, arc)
            measured[k] = (arc, states, points or off_grid_points(slews, loads, n, seed + k))
            if select and not select(arc):
                continue
            arcs[(cell, k)] = measured[k]
            for m, full in enumerate(states):
                setup = arc_setup(kit, corner, header, sub, logic, spice, full, drive[arc.pin])
                every = tuple(range(len(measured[k][2])))
                jobs.append(((cell, k, m, every), setup, measured[k][2], str(run_dir / f"{cell}_arc{k}_s{m}")))
        for u, arc in enumerate(logic.arcs):
            if arc.state is not None or (select and not select(arc)):
                continue  # below: a group without `when` over several arcs (non_unate or not)
            mine = [k for k, (a, _, _) in measured.items()
                    if (a.related_pin, a.pin) == (arc.related_pin, arc.pin)]
            if not mine:
                raise IrvaError(cell, "interpolation", f"the {arc.timing_sense} arc {arc.related_pin}->{arc.pin} "
                                "has no state of its own to be simulated in")
            # the points of its first `when` group (each other state simulated there too)
            pts = list(measured[mine[0]][2])
            key, states = f"u{u}", []
            for k in mine:
                for m_k, full in enumerate(measured[k][1]):
                    m = len(states)
                    states.append(full)
                    done = measured[k][2] if (cell, k) in arcs else []
                    shared.update({(cell, key, m, pts.index(p)): (cell, k, m_k, done.index(p))
                                   for p in done if p in pts})
                    todo = tuple(i for i, p in enumerate(pts) if p not in done)
                    if todo:
                        setup = arc_setup(kit, corner, header, sub, logic, spice, full, drive[arc.pin])
                        jobs.append(((cell, key, m, todo), setup, [pts[i] for i in todo],
                                     str(run_dir / f"{cell}_arc{key}_s{m}")))
            arcs[(cell, key)] = (arc, states, pts)
    sims = {(cell, key, m, p): res for (cell, key, m, ran), table in run_pool(_job, jobs)
            for p, res in zip(ran, table)}
    sims.update({at: sims[same] for at, same in shared.items()})
    return Simulated(arcs, sims, run_dir, derived)


def unmatched_groups(liberty: Path, simulated: Simulated, cells: list[str] | None = None,
                     unconditional: bool = False) -> list[str]:
    """Every timing group of the library's simulated cells (or `cells`) whose related
    pin, pin and `when` match no arc derived from the netlist (nor a full state of one):
    a group the comparison would pass over, never compared. With `unconditional`, a
    group without `when` is compared in place of the arcs the library has no group for."""
    done = sorted({cell for cell, _ in simulated.arcs if not cells or cell in cells})
    if not done:
        return []
    lib = parse(Path(liberty).read_text())
    out = []
    for name in done:
        if not any(key[0] == name for key in simulated.derived):
            raise IrvaError(name, "interpolation", "the arcs derived from its netlist are not known: the "
                            f"timing groups of {Path(liberty).name} cannot be matched with them")
        for pin in lib.one("cell", name).sub("pin"):
            for t in pin.sub("timing"):
                rel, when = t.attr("related_pin"), t.attr("when")
                ok = simulated.derived.get((name, rel, pin.name), set())
                if when not in ok and not (unconditional and when is None and ok):
                    out.append(f"{name}: timing group {rel}->{pin.name} "
                               + (f"when {when!r}" if when is not None else "without when")
                               + (" (its state is no arc's derived from the netlist)" if ok else
                                  " (the netlist gives no arc from that pin to that output)"))
    return out


def compare(liberty: Path, simulated: Simulated, cells: list[str] | None = None,
            tag: str = "", unconditional: bool = False) -> list[Point]:
    """OpenSTA on `liberty` at the simulated points, against ngspice: every simulated
    arc of every cell (or `cells`). With `unconditional`, an arc whose `when` the library
    has no group for is compared through its unconditional group, against the worst of
    its states (a library of other `when` groups: the kit's). A timing group of a
    compared cell that matches no arc derived from the netlist is an error naming it:
    it could not be compared."""
    unmatched = unmatched_groups(liberty, simulated, cells, unconditional)
    if unmatched:
        raise IrvaError(unmatched[0].split(":")[0], "interpolation",
                        f"{len(unmatched)} timing group(s) of {Path(liberty).name} match no arc derived "
                        "from the netlist and cannot be compared: " + "; ".join(unmatched))
    out = []
    for (cell, k), (arc, states, pts) in simulated.arcs.items():
        if cells and cell not in cells:
            continue
        stapts = [(e, s, c) for s, c in pts for e in ("rise", "fall")]
        got = sta.dcalc(liberty, cell, arc.related_pin, arc.pin, stapts,
                        simulated.run_dir / f"sta{tag}_{cell}_{k}")
        if arc.state is None and arc.timing_sense == "non_unate":
            out += _compare_non_unate(liberty, simulated, cell, k, stapts, got)
            continue
        if arc.state is None:  # a unate group without `when` over the arcs of its `when` groups
            out += _compare_unconditional(liberty, simulated, cell, k, stapts, got)
            continue
        for (e, s, c), by_when in zip(stapts, got):
            p = pts.index((s, c))
            # the group of the arc's own `when` holds the worst of its states; a state
            # split off into a `when` group of its own, that state
            groups = [(arc.when, list(range(len(states))))] if arc.when in by_when else []
            groups += [(full.when, [m]) for m, full in enumerate(states)
                       if full.when != arc.when and full.when in by_when]
            if not groups and unconditional and None in by_when:
                groups = [(None, list(range(len(states))))]
            if not groups:
                raise KeyError(f"{cell}: OpenSTA has no arc {arc.related_pin}->{arc.pin} when {arc.when}")
            for when, ms in groups:
                runs = [simulated.sims[(cell, k, m, p)][e] for m in ms]
                worst = max(runs, key=lambda r: r.delay)
                d = by_when[when]
                out.append(Point(cell, arc.related_pin, arc.pin, when, e, s, c,
                                 worst.delay / NS, d.delay, max(r.transition for r in runs) / NS, d.slew,
                                 worst.e_supply, worst.e_internal, worst.e_load, d.out_edge))
    if not out:
        raise IrvaError(" ".join(cells) if cells else "-", "interpolation",
                        f"nothing was compared: no simulated arc of {Path(liberty).name}"
                        + (" among these cells" if cells else ""))
    return out


def _compare_unconditional(liberty: Path, simulated: Simulated, cell: str, k: str, stapts, got) -> list[Point]:
    """A unate group without `when` beside its arc's `when` groups: at each point and input
    edge, against the worst run of every state of every one of them."""
    arc, states, pts = simulated.arcs[(cell, k)]
    out = []
    for (e, s, c), point in zip(stapts, got):
        if None not in point:
            raise IrvaError(cell, "interpolation", f"OpenSTA has no {arc.timing_sense} arc {arc.related_pin}->"
                            f"{arc.pin} without `when` in {Path(liberty).name}")
        p = pts.index((s, c))
        runs = [simulated.sims[(cell, k, m, p)][e] for m in range(len(states))]
        worst = max(runs, key=lambda r: r.delay)
        d = point[None]
        out.append(Point(cell, arc.related_pin, arc.pin, None, e, s, c,
                         worst.delay / NS, d.delay, max(r.transition for r in runs) / NS, d.slew,
                         worst.e_supply, worst.e_internal, worst.e_load, d.out_edge))
    return out


def _compare_non_unate(liberty: Path, simulated: Simulated, cell: str, k: str, stapts, got) -> list[Point]:
    """A non_unate group's points: each output edge OpenSTA times against the worst of
    the runs (every state, either input edge) that move the output that way."""
    arc, states, pts = simulated.arcs[(cell, k)]
    out = []
    for (e, s, c), point in zip(stapts, got):
        if arc.when not in point.non_unate:
            raise IrvaError(cell, "interpolation", f"OpenSTA has no non_unate arc {arc.related_pin}->{arc.pin}"
                            + (f" when {arc.when}" if arc.when else "") + f" in {Path(liberty).name}")
        p = pts.index((s, c))
        for out_edge, d in sorted(point.non_unate[arc.when].items()):
            runs = [r for m in range(len(states)) for r in simulated.sims[(cell, k, m, p)].values()
                    if r.out_edge == out_edge]
            if not runs:
                raise IrvaError(cell, "interpolation", f"no run of {arc.related_pin}->{arc.pin} moves "
                                f"{arc.pin} {out_edge} at slew {s} ns, load {c} pF")
            worst = max(runs, key=lambda r: r.delay)
            out.append(Point(cell, arc.related_pin, arc.pin, arc.when, e, s, c,
                             worst.delay / NS, d.delay, max(r.transition for r in runs) / NS, d.slew,
                             worst.e_supply, worst.e_internal, worst.e_load, out_edge))
    return out


def check_library(liberty: Path, netlist: Path | dict[str, Path], run_dir: Path, n: int = POINTS,
                  seed: int = SEED, cells: list[str] | None = None,
                  points: list[tuple[float, float]] | None = None,
                  select: Callable[[Arc], bool] | None = None) -> list[Point]:
    """OpenSTA on `liberty` against ngspice on `netlist` (see simulate and compare)."""
    return compare(liberty, simulate(liberty, netlist, run_dir, n, seed, cells, points, select))


def report(points: list[Point], title: str) -> str:
    worst_d = max(points, key=lambda p: p.delay_miss)
    worst_s = max(points, key=lambda p: p.slew_miss)
    bad = [p for p in points if p.delay_miss > 1 or p.slew_miss > 1]
    lines = [title, "",
             f"{len(points)} points (arc x input edge x off-grid slew/load), tolerance "
             f"max({REL_TOL*100:.0f} %, {ABS_TOL*1000:.0f} ps), worst case:",
             f"  delay: worst {worst_d.delay_miss:.2f} of the tolerance at {_where(worst_d)}: "
             f"OpenSTA {worst_d.sta_delay*1000:.2f} ps, ngspice {worst_d.spice_delay*1000:.2f} ps",
             f"  slew:  worst {worst_s.slew_miss:.2f} of the tolerance at {_where(worst_s)}: "
             f"OpenSTA {worst_s.sta_slew*1000:.2f} ps, ngspice {worst_s.spice_slew*1000:.2f} ps",
             f"  points outside the tolerance: {len(bad)}", "",
             "Per arc: worst |error| (delay %, slew %)"]
    arcs: dict = {}
    for p in points:
        arcs.setdefault((p.cell, p.related_pin, p.pin, p.when), []).append(p)
    for (cell, rel, pin, when), ps in arcs.items():
        w = f' when "{when}"' if when else ""
        de = max(abs(p.sta_delay / p.spice_delay - 1) for p in ps) * 100
        se = max(abs(p.sta_slew / p.spice_slew - 1) for p in ps) * 100
        dm = max(p.delay_miss for p in ps)
        sm = max(p.slew_miss for p in ps)
        lines.append(f"  {cell:16s} {rel}->{pin}{w:22s} delay {de:5.2f} % ({dm:.2f} of tol)  "
                     f"slew {se:5.2f} % ({sm:.2f} of tol)")
    return "\n".join(lines) + "\n"


def refinement_report(records: dict[str, list[dict]], title: str) -> str:
    """What index refinement cost, per cell, from each cell's refine record: the kit
    grid's points and the points refinement added (ngspice points: per arc, its points
    per state times its states), and each arc's index."""
    lines = [title, "", f"{'cell':16s} {'kit points':>10s} {'added':>7s} {'ratio':>6s}  arcs: index "
             f"(slews x loads), rounds, largest miss of a line not inserted"]
    total_kit = total_added = 0
    for cell, arcs in records.items():
        kit = sum(a["ngspice_points_grid"] for a in arcs)
        added = sum(a["ngspice_points_added"] for a in arcs)
        total_kit, total_added = total_kit + kit, total_added + added
        shapes = ", ".join(f"{a['arc']} {len(a['index_1'])}x{len(a['index_2'])} r{a['rounds']} "
                           f"{a['worst_settled']:.2f}" for a in arcs)
        lines.append(f"{cell:16s} {kit:10d} {added:7d} {added / kit:6.2f}  {shapes}")
    lines.append(f"{'total':16s} {total_kit:10d} {total_added:7d} {total_added / total_kit:6.2f}")
    return "\n".join(lines) + "\n"


def _where(p: Point) -> str:
    w = f' when "{p.when}"' if p.when else ""
    return f"{p.cell} {p.related_pin}->{p.pin}{w} input {p.in_edge}, slew {p.slew} ns, load {p.load} pF"


def main(argv=None) -> int:
    a = argparse.ArgumentParser(description=__doc__)
    a.add_argument("liberty")
    a.add_argument("netlist")
    a.add_argument("--runs", default="build/runs/interpolation")
    a.add_argument("--out")
    a.add_argument("--title", default="OpenSTA interpolation vs ngspice, off-grid points")
    args = a.parse_args(argv)
    points = check_library(Path(args.liberty), Path(args.netlist), Path(args.runs))
    if not points:
        print("FAILED: nothing was checked (no point compared)")
        return 1
    text = report(points, args.title)
    if args.out:
        Path(args.out).write_text(text)
    print(text)
    return 0 if points and all(p.delay_miss <= 1 and p.slew_miss <= 1 for p in points) else 1


if __name__ == "__main__":
    sys.exit(main())
