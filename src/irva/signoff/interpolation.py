"""Sign-off check 4: OpenSTA's interpolation of the Liberty against direct ngspice.

For every measured arc (each `when` state, or the single state of an unsplit arc) of
every cell, points (input slew, load) off the table grid are drawn with a fixed seed;
ngspice simulates each point on the cell's netlist in every full side-input state the
arc stands for, OpenSTA interpolates the written Liberty (set_input_transition /
set_load / report_dcalc), and delay and output slew must agree within max(5 %, 2 ps)
at every point: the worst case, not the median. A group of several states is compared
with the worst of them (what it holds); a state written as a `when` group of its own
with that state alone.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from . import sta
from .gates import misses
from .spec import SPEC
from ..characterize import NS, PF, arc_setup, full_state_arc, output_drives, run_pool, simulate_arc_table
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
    """`n` (slew, load) points, log-uniform inside the grid, none near a grid line."""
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


def _load_index(lib, cell: str, pin: str) -> list[float]:
    """The written load index of `pin`'s timing tables (the drive-scaled one)."""
    t = lib.one("cell", cell).one("pin", pin).sub("timing")[0].one("cell_rise")
    return floats(t.cattr("index_2")[0])


def check_library(liberty: Path, netlist: Path | dict[str, Path], run_dir: Path, n: int = POINTS,
                  seed: int = SEED, cells: list[str] | None = None,
                  points: list[tuple[float, float]] | None = None,
                  select: Callable[[Arc], bool] | None = None) -> list[Point]:
    """OpenSTA on `liberty` against ngspice on `netlist`, every measured arc (or those
    `select` keeps) of every cell (or `cells`), at `n` drawn off-grid points per arc
    or at the given (slew ns, load pF) `points`."""
    kit = open_kit()
    corner = make_corner("tt", 1.2, 25)
    header = read_shipped_header(kit, corner)
    lib = parse(Path(liberty).read_text())
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    jobs, arcs = [], {}
    for cell in (c.name for c in lib.sub("cell")):
        if cells and cell not in cells:
            continue
        sub = read_subckt(_netlist(netlist, cell), cell)
        logic = analyse(sub)
        drive = output_drives(kit, sub, logic)
        spice = run_dir / f"{cell}.spice"
        spice.write_text(to_spice(sub))
        for k, arc in enumerate(a for a in logic.arcs if a.state is not None):
            if select and not select(arc):
                continue
            states = [full_state_arc(arc, side) for side in completions(arc.state, logic.inputs,
                                                                        arc.related_pin)]
            loads = _load_index(lib, cell, arc.pin)
            pts = points or off_grid_points(header.slews, loads, n, seed + k)
            arcs[(cell, k)] = (arc, states, pts)
            for m, full in enumerate(states):
                setup = arc_setup(kit, corner, header, sub, logic, spice, full, drive[arc.pin])
                jobs.append(((cell, k, m), setup, pts, str(run_dir / f"{cell}_arc{k}_s{m}")))
    sims = {(*key, p): res for key, table in run_pool(_job, jobs) for p, res in enumerate(table)}
    out = []
    for (cell, k), (arc, states, pts) in arcs.items():
        stapts = [(e, s, c) for s, c in pts for e in ("rise", "fall")]
        got = sta.dcalc(liberty, cell, arc.related_pin, arc.pin, stapts, run_dir / f"sta_{cell}_{k}")
        for (e, s, c), by_when in zip(stapts, got):
            p = pts.index((s, c))
            # the group of the arc's own `when` holds the worst of its states; a state
            # split off into a `when` group of its own, that state
            groups = [(arc.when, list(range(len(states))))] if arc.when in by_when else []
            groups += [(full.when, [m]) for m, full in enumerate(states)
                       if full.when != arc.when and full.when in by_when]
            if not groups:
                raise KeyError(f"{cell}: OpenSTA has no arc {arc.related_pin}->{arc.pin} when {arc.when}")
            for when, ms in groups:
                runs = [sims[(cell, k, m, p)][e] for m in ms]
                worst = max(runs, key=lambda r: r.delay)
                d = by_when[when]
                out.append(Point(cell, arc.related_pin, arc.pin, when, e, s, c,
                                 worst.delay / NS, d.delay, max(r.transition for r in runs) / NS, d.slew,
                                 worst.e_supply, worst.e_internal, worst.e_load))
    return out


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
    text = report(points, args.title)
    if args.out:
        Path(args.out).write_text(text)
    print(text)
    return 0 if all(p.delay_miss <= 1 and p.slew_miss <= 1 for p in points) else 1


if __name__ == "__main__":
    sys.exit(main())
