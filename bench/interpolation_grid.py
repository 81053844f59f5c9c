"""OpenSTA's interpolation of a library against ngspice on a dense grid of arcs of the
proving set: the verification of index refinement's rule that intervals no coarser
than refine.COARSE_RATIO need no probing (refine.py).

For each arc (cell, related pin, `when`) of ARCS, every state its group admits is
simulated at a dense grid inside its written table: every slew of the table's
index_1 and its interval's probe point (the midpoint of square roots) and, in each
coarse interval of the kit's template, DENSE more points spaced evenly in the log;
the same for the loads of index_2; the points on the table's own index lines are
left out. OpenSTA interpolates the library at each point (report_dcalc), and delay
and output slew are compared with the worst of the states, in units of the
interpolation bound max(5 %, 2 ps). Per arc it prints the worst point over the whole
table and over the cells that lie between the kit's interior index points alone (no
refinement ever probes those), for the library and for its tables at the kit's points
alone (liberty.on_kit_grid: what `irva characterize --index kit` writes, the same runs).
A benchmark, not a test:

    .venv/bin/python bench/interpolation_grid.py LIBERTY SCRATCH [--report reports/interpolation_grid.txt]
"""
from __future__ import annotations

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "src"))

from irva import refine  # noqa: E402
from irva.grid import template_points  # noqa: E402
from irva.kit import corner, open_kit, read_shipped_header  # noqa: E402
from irva.liberty import on_kit_grid  # noqa: E402
from irva.liberty_parse import parse  # noqa: E402
from irva.logic import analyse  # noqa: E402
from irva.netlist import read_subckt  # noqa: E402
from irva.signoff import interpolation  # noqa: E402

TT = corner("tt", 1.20, 25)
DENSE = 6  # more points in each coarse kit interval
# (cell, related_pin, when of the group): one stage and two, stacks of one to four, x1 and
# x8 drives, and a group that is the worst of two states (mux2_1 A0->X)
ARCS = [("sg13g2_inv_1", "A", None), ("sg13g2_a21oi_1", "B1", "(!A1 * A2)"),
        ("sg13g2_a21oi_1", "A1", None), ("sg13g2_buf_8", "A", None), ("sg13g2_nor4_1", "D", None),
        ("sg13g2_nor4_1", "A", None), ("sg13g2_xor2_1", "B", "A"), ("sg13g2_nand2_1", "A", None),
        ("sg13g2_o21ai_1", "B1", "(A1 * A2)"), ("sg13g2_mux2_1", "A0", None),
        ("sg13g2_a221oi_1", "C1", "(!A1 * A2 * !B1 * B2)")]


def dense_axis(index: list[float], kit: list[float]) -> list[float]:
    """The index's probe points, and DENSE log-spaced points in each coarse kit interval,
    none on the index itself."""
    out = {((np.sqrt(a) + np.sqrt(b)) / 2) ** 2 for a, b in zip(index, index[1:])}
    for a, b in zip(kit, kit[1:]):
        if refine.candidate_lines(a, b):
            out |= set(np.geomspace(a, b, DENSE + 2)[1:-1].round(7))
    return sorted(x for x in out if all(abs(x / v - 1) > 1e-3 for v in index))


def kit_interior(x: float, kit: list[float]) -> bool:
    """Whether x lies in a kit interval that is not coarse."""
    i = int(np.searchsorted(kit, x, side="right")) - 1
    return 0 <= i < len(kit) - 1 and not refine.candidate_lines(kit[i], kit[i + 1])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("liberty", type=Path)
    ap.add_argument("scratch", type=Path)
    ap.add_argument("--report", type=Path)
    args = ap.parse_args(argv)
    kit = open_kit()
    header = read_shipped_header(kit, TT)
    lib = parse(args.liberty.read_text())
    lines = [f"OpenSTA interpolation of {args.liberty.name} vs ngspice on a dense grid "
             f"(bench/interpolation_grid.py), in units of max(5 %, 2 ps)", "",
             f"{'arc (library)':56s} {'points':>6s} {'worst':>6s} {'interior':>8s}  where (worst)"]
    worst_all = worst_interior = worst_kit = 0.0
    args.scratch.mkdir(parents=True, exist_ok=True)
    kit_grid = args.scratch / "kit_grid.lib"  # the same tables at the kit's points: `--index kit`
    kit_grid.write_text(on_kit_grid(args.liberty.read_text()))
    for cell, related, when in ARCS:
        logic = analyse(read_subckt(kit.cdl, cell))
        arc = next(a for a in logic.arcs if a.related_pin == related and a.when == when and a.state is not None)
        slews, loads = interpolation.written_index(lib, cell, arc)
        kit_loads = template_points(header.loads, loads, scaled=True)
        points = list(itertools.product(dense_axis(slews, header.slews), dense_axis(loads, kit_loads)))
        sims = interpolation.simulate(args.liberty, kit.cdl, args.scratch / cell, cells=[cell], points=points,
                                      select=lambda a: a.related_pin == related and a.when == when)
        name = f"{cell} {related}->{arc.pin}" + (f' when "{when}"' if when else "")
        for lib_path, label in ((args.liberty, ""), (kit_grid, " (kit grid)")):
            found = [p for p in interpolation.compare(lib_path, sims, tag=label.strip(" ()").replace(" ", "_"))
                     if p.when == when]
            miss = [(max(p.delay_miss, p.slew_miss), p) for p in found]
            inner = [m for m, p in miss
                     if kit_interior(p.slew, header.slews) and kit_interior(p.load, kit_loads)]
            w, at = max(miss, key=lambda x: x[0])
            if not label:
                worst_all, worst_interior = max(worst_all, w), max(worst_interior, max(inner, default=0.0))
            else:
                worst_kit = max(worst_kit, w)
            lines.append(f"{name + label:56s} {len(miss):6d} {w:6.2f} {max(inner, default=0.0):8.2f}  "
                         f"input {at.in_edge}, slew {at.slew:.4g} ns, load {at.load:.4g} pF")
    lines += ["", f"refined: worst over every point {worst_all:.2f}, over the kit's interior intervals "
                  f"{worst_interior:.2f}; on the kit's grid alone: worst {worst_kit:.2f} (1 is the bound)"]
    text = "\n".join(lines) + "\n"
    if args.report:
        args.report.write_text(text)
    print(text)
    return 0 if worst_all <= 1 else 1


if __name__ == "__main__":
    sys.exit(main())
