"""Irva's transient solver against the ngspice path, side by side: CPU-seconds per table point.

For each cell (by default the proving set, as bench/cost.py), every full side-input state
of every arc at the kit's grid (its delay template's slews, the cell's drive-scaled loads),
both input edges, at tt 1.20 V 25 C:

- ngspice: the path `irva characterize` takes (characterize.simulate_points, one ngspice
  session per state, on the pool), its CPU the pool's and ngspice's (RUSAGE_CHILDREN);
- solver: solver.transient.ArcTransient, all of a state's points as one batch per input
  edge, in this process (its process_time), on the device tables of build/devices (made
  first, outside the count, as `make devices` makes them).

A table point is one (slew, load) of one state, both edges. Per cell it prints either
side's CPU-s and CPU-s per table point, their ratio, and how far the solver's delay,
transition and internal energy lie from ngspice's at those points, worst case in units
of spec.toml's [solver] bounds; then the ratio over all cells, in the line
`CPU-s per table point, ngspice / solver: R` that tests/test_specification.py reads.
BLAS runs one thread (OPENBLAS_NUM_THREADS, OMP_NUM_THREADS), as ngspice does. A
benchmark, not a test.

    .venv/bin/python bench/solver_cost.py SCRATCH [--cells CELL ...] [--report reports/solver_cost.txt]
"""
from __future__ import annotations

import os

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

import argparse  # noqa: E402
import itertools  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "src"))
sys.path.insert(0, str(REPO / "bench"))

from cost import CORNER, children_cpu, makefile_vars, proving_set  # noqa: E402
from irva.characterize import (NS, PF, PJ, arc_setup, full_state_arc, output_drives,  # noqa: E402
                               simulate_points)
from irva.grid import load_index  # noqa: E402
from irva.kit import open_kit, read_shipped_header  # noqa: E402
from irva.logic import analyse, completions  # noqa: E402
from irva.netlist import read_subckt, to_spice  # noqa: E402
from irva.signoff.gates import misses  # noqa: E402
from irva.signoff.solver_check import bounds  # noqa: E402
from irva.solver.dc import CellCircuit  # noqa: E402
from irva.solver.device import DeviceModel  # noqa: E402
from irva.solver.tables import TEMPS, cell_tables, geometries  # noqa: E402
from irva.solver.transient import ArcTransient, Thresholds  # noqa: E402



def one_cell(cell: str, netlist: Path, scratch: Path) -> dict:
    """Both sides on every arc state of `cell` at the kit's grid: CPU and worst misses."""
    kit = open_kit()
    header = read_shipped_header(kit, CORNER)
    sub = read_subckt(netlist, cell)
    logic = analyse(sub)
    drive = output_drives(kit, sub, logic)
    loads = {o: load_index(header.loads, d) for o, d in drive.items()}
    run_dir = scratch / cell
    run_dir.mkdir(parents=True, exist_ok=True)
    spice = run_dir / f"{cell}.spice"
    spice.write_text(to_spice(sub))
    full = [full_state_arc(a, side) for a in logic.arcs if a.state is not None
            for side in completions(a.state, logic.inputs, a.related_pin)]
    setups = [arc_setup(kit, CORNER, header, sub, logic, spice, a, drive[a.pin]) for a in full]
    grid = {k: list(itertools.product(header.slews, loads[a.pin])) for k, a in enumerate(full)}
    points = sum(len(g) for g in grid.values())

    before = children_cpu()
    by_ngspice = simulate_points(setups, grid, run_dir)
    ngspice_cpu = children_cpu() - before

    tables, _ = cell_tables(kit, CORNER.mos_section, [sub], TEMPS, REPO / "build" / "devices")
    th = Thresholds(*setups[0].thresholds)
    started = time.process_time()
    circuit = CellCircuit(sub, logic, {g: DeviceModel(tables[g], CORNER.temp) for g in geometries(sub)},
                          CORNER.vdd)
    by_solver = {}
    for k, a in enumerate(full):
        slews = np.array([s for s, _ in grid[k]]) * NS
        caps = np.array([c for _, c in grid[k]]) * PF
        tr = ArcTransient(circuit, a.related_pin, dict(a.state), a.pin)
        by_solver[k] = {edge: tr.run(edge == "rise", slews, caps, th) for edge in ("rise", "fall")}
    solver_cpu = time.process_time() - started

    worst = {"delay": 0.0, "transition": 0.0, "energy": 0.0}
    for k in by_solver:
        for edge, results in by_solver[k].items():
            for (s, c), r in zip(grid[k], results):
                ref = by_ngspice[k][(s, c)][edge]
                pairs = {"delay": (r.delay / NS, ref.delay / NS),
                         "transition": (r.transition / NS, ref.transition / NS),
                         "energy": ((r.energy - r.load * CORNER.vdd ** 2 / 2) / PJ, ref.e_internal / PJ)}
                for kind, (ours, theirs) in pairs.items():
                    worst[kind] = max(worst[kind], float(misses([ours], [theirs], *bounds(kind))[0]))
    return {"cell": cell, "points": points, "ngspice": ngspice_cpu, "solver": solver_cpu, "worst": worst}


def report(rows: list[dict], command: str) -> str:
    lines = [f"Irva's transient solver against the ngspice path, CPU-s per table point: {command}",
             "Every full arc state at the kit's grid, both input edges, tt 1.20 V 25 C; worst |solver - ngspice| "
             "over spec.toml's [solver] bound at those points (delay, transition, internal energy).", "",
             f"{'cell':18} {'points':>6} {'ngspice s':>10} {'solver s':>9} {'ngspice/pt':>10} {'solver/pt':>9} "
             f"{'ratio':>6}  worst delay transition energy"]
    for r in rows:
        w = r["worst"]
        lines.append(f"{r['cell']:18} {r['points']:6d} {r['ngspice']:10.1f} {r['solver']:9.1f} "
                     f"{r['ngspice'] / r['points']:10.3f} {r['solver'] / r['points']:9.3f} "
                     f"{r['ngspice'] / r['solver']:6.2f}  {w['delay']:.3f} {w['transition']:.3f} {w['energy']:.3f}")
    points = sum(r["points"] for r in rows)
    ngspice, solver = sum(r["ngspice"] for r in rows), sum(r["solver"] for r in rows)
    lines += ["", f"CPU-s per table point, ngspice: {ngspice / points:.4f}",
              f"CPU-s per table point, solver: {solver / points:.4f}",
              f"CPU-s per table point, ngspice / solver: {ngspice / solver:.3f}"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("scratch", type=Path)
    p.add_argument("--cells", nargs="*")
    p.add_argument("--report", type=Path)
    args = p.parse_args(argv)
    cells = [(c, n) for c, n, _ in proving_set(makefile_vars()) if not args.cells or c in args.cells]
    rows = []
    for cell, netlist in cells:
        rows.append(one_cell(cell, netlist, args.scratch.resolve()))
        r = rows[-1]
        print(f"{cell}: ngspice {r['ngspice']:.1f} s, solver {r['solver']:.1f} s, {r['points']} points", flush=True)
    from irva.signoff.kit_report import git_state
    text = report(rows, f"`.venv/bin/python bench/solver_cost.py {' '.join(argv or sys.argv[1:])}` at "
                  + git_state(args.report))
    if args.report:
        args.report.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
