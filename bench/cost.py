"""What characterisation costs: `irva characterize` on the proving set at one corner.

Each cell is characterised by the command line, one cell after the other, each with
the pool of `nproc` workers (IRVA_JOBS overrides), into SCRATCH/lib (Liberty) and
SCRATCH/runs (ngspice run folders). Per cell it prints the wall time, the CPU seconds
of the command and everything it started (user + sys), the ngspice runs (one
`ngspice.out` per run folder, re-runs with a longer window included), the table
points written (values of every cell_rise, rise_transition, ..., rise_power and
fall_power table of the cell, the unconditional tables included), and the ratios
runs/point and CPU-s/run. A benchmark, not a test.

With `--index both` each cell is characterised twice in turn, `--index kit` (the kit's
grid alone) and `--index refined` (the default), and a third line per cell gives the
refined one's CPU over the kit one's and the ngspice points index refinement added
(its refine.json: per arc, the points per state times the states).

    .venv/bin/python bench/cost.py SCRATCH [--cells CELL ...] [--index refined|kit|both]

The proving set is the Makefile's: CELLS from the kit's CDL, OWN_CELLS from
NETLIST_<cell> with --area AREA_<cell>.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "src"))

from irva.session import pool_size  # noqa: E402
from irva.kit import corner  # noqa: E402
from irva.liberty_parse import parse, table_values  # noqa: E402

TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"}
CORNER = corner("tt", 1.20, 25)


def makefile_vars() -> dict[str, str]:
    """`NAME := value` lines of the Makefile, which names the proving set: CELLS (kit
    cells), OWN_CELLS, and NETLIST_<cell> and AREA_<cell> for each own cell."""
    text = (REPO / "Makefile").read_text().replace("\\\n", " ")
    found = (re.match(r"^([A-Za-z_][\w]*)\s*:=\s*(.*)$", line) for line in text.splitlines())
    return {m.group(1): m.group(2).strip() for m in found if m}


def proving_set(make: dict[str, str]) -> list[tuple[str, Path, list[str]]]:
    """(cell, netlist, extra arguments) of every cell `make` characterises."""
    cells = [(c, kit_cdl(), []) for c in make["CELLS"].split()]
    for c in make.get("OWN_CELLS", "").split():
        extra = ["--area", make[f"AREA_{c}"]] if f"AREA_{c}" in make else []
        cells.append((c, REPO / make[f"NETLIST_{c}"], extra))
    return cells


def kit_cdl() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"


def irva_command() -> str:
    local = REPO / ".venv" / "bin" / "irva"
    return str(local) if local.is_file() else (shutil.which("irva") or "irva")


def has_area_option(irva: str) -> bool:
    help_text = subprocess.run([irva, "characterize", "--help"], capture_output=True, text=True).stdout
    return "--area" in help_text


def children_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def characterize(irva: str | list[str], netlist: Path, cell: str, scratch: Path, extra: list[str],
                 env: dict[str, str] | None = None) -> dict:
    """Run `irva characterize` on one cell; its cost and what it wrote."""
    run_dir = scratch / "runs" / f"{cell}__{CORNER.tag}"
    if "--index" in extra:  # each index its own folders, so that both sides' records stay
        scratch = scratch / extra[extra.index("--index") + 1]
        run_dir = scratch / "runs" / f"{cell}__{CORNER.tag}"
    if run_dir.exists():  # a fresh folder, so that only this run's ngspice.out are counted
        shutil.rmtree(run_dir)
    cmd = ([irva] if isinstance(irva, str) else list(irva)) + ["characterize", str(netlist), "--cell", cell, "--corner", CORNER.process,
           "--vdd", f"{CORNER.vdd:.2f}", "--temp", f"{CORNER.temp:g}",
           "--out", str(scratch / "lib"), "--runs", str(scratch / "runs"), *extra]
    cpu0, t0 = children_cpu(), time.perf_counter()
    proc = subprocess.run(cmd, capture_output=True, text=True, env=env)
    wall, cpu = time.perf_counter() - t0, children_cpu() - cpu0
    result = {"cell": cell, "wall": wall, "cpu": cpu, "runs": count_runs(run_dir),
              "points": None, "error": None, "added": added_points(run_dir)}
    if proc.returncode != 0:
        result["error"] = (proc.stderr.strip() or proc.stdout.strip())[-300:]
    else:
        result["points"] = table_points(Path(proc.stdout.strip().splitlines()[-1]), cell)
    return result


def added_points(run_dir: Path) -> int | None:
    """The ngspice points index refinement added (None: no refine record)."""
    record = run_dir / "refine.json"
    if not record.is_file():
        return None
    return sum(a["ngspice_points_added"] for a in json.loads(record.read_text()))


def count_runs(run_dir: Path) -> int:
    return sum(1 for _ in run_dir.rglob("ngspice.out")) if run_dir.is_dir() else 0


def table_points(liberty: Path, cell: str) -> int:
    """Values of every timing and power table of `cell` in a written Liberty file."""
    lib = parse(liberty.read_text())
    group = next(g for g in lib.groups if g.type == "cell" and g.name == cell)
    return _points(group)


def _points(group) -> int:
    own = sum(len(row) for row in table_values(group)) if group.type in TABLES else 0
    return own + sum(_points(g) for g in group.groups)


def ratio(a: float, b: float | None) -> str:
    return f"{a / b:.3f}" if b else "-"


def row(name: str, wall: float, cpu: float, runs: int, points: int | None) -> str:
    pts = f"{points:7d}" if points is not None else f"{'-':>7s}"
    return (f"{name:18s} {wall:9.1f} {cpu:9.1f} {runs:6d} {pts} {ratio(runs, points):>10s} "
            f"{ratio(cpu, runs):>9s} {ratio(cpu, wall):>8s}")


HEAD = (f"{'cell':18s} {'wall s':>9s} {'CPU s':>9s} {'runs':>6s} {'points':>7s} "
        f"{'runs/point':>10s} {'CPU-s/run':>9s} {'CPU/wall':>8s}")


def result_lines(r: dict) -> list[str]:
    lines = [row(r["cell"], r["wall"], r["cpu"], r["runs"], r["points"])]
    return lines + ([f"  failed: {r['error']}"] if r["error"] else [])


def total_line(results: list[dict]) -> str:
    ok = [r for r in results if not r["error"]]
    return row(f"total ({len(ok)} cells)", sum(r["wall"] for r in ok), sum(r["cpu"] for r in ok),
               sum(r["runs"] for r in ok), sum(r["points"] for r in ok))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("scratch", type=Path, help="folder for the written Liberty and the run folders")
    ap.add_argument("--cells", nargs="+", help="cells of the proving set to run (default: all)")
    ap.add_argument("--index", choices=("refined", "kit", "both"), default="refined",
                    help="the characterisation's index; both: kit then refined, side by side")
    args = ap.parse_args(argv)
    sides = ["kit", "refined"] if args.index == "both" else [args.index]
    cells = proving_set(makefile_vars())
    unknown = set(args.cells or []) - {c for c, _, _ in cells}
    if unknown:
        ap.error(f"not in the proving set (Makefile CELLS, OWN_CELLS): {sorted(unknown)}")
    scratch = args.scratch.resolve()
    scratch.mkdir(parents=True, exist_ok=True)
    irva = irva_command()
    jobs = (f"{pool_size()} (IRVA_JOBS)" if os.environ.get("IRVA_JOBS") else f"{pool_size()} (nproc)")
    print(f"irva characterize, corner {CORNER.tag}, pool of {jobs} workers")
    print(HEAD, "-" * len(HEAD), sep="\n", flush=True)
    results = []
    area_option = has_area_option(irva)
    for cell, netlist, extra in cells:
        if args.cells and cell not in args.cells:
            continue
        if netlist != kit_cdl() and not (extra and area_option):
            print(f"note: skipping {cell}: no area for it (`irva characterize --area`, Makefile AREA_{cell})")
            continue
        mine = []
        for side in sides:
            mine.append(characterize(irva, netlist, cell, scratch, extra + ["--index", side]))
            mine[-1]["side"] = side
            if len(sides) > 1:
                mine[-1]["cell"] = f"{cell} {side}"
            print("\n".join(result_lines(mine[-1])), flush=True)
        if len(mine) == 2 and not any(r["error"] for r in mine):
            print(f"  refined/kit CPU {mine[1]['cpu'] / mine[0]['cpu']:.2f}, "
                  f"ngspice points added {mine[1]['added']}", flush=True)
        results += mine
    print("-" * len(HEAD))
    for side in sides:
        print(total_line([r for r in results if r["side"] == side]) + (f"  ({side})" if len(sides) > 1 else ""))
    if len(sides) == 2:
        ok = [r for r in results if not r["error"]]
        cpu = {side: sum(r["cpu"] for r in ok if r["side"] == side) for side in sides}
        print(f"CPU refined / kit: {cpu['refined'] / cpu['kit']:.3f}; ngspice points added: "
              f"{sum(r['added'] or 0 for r in ok if r['side'] == 'refined')}")
    print(f"nproc: {len(os.sched_getaffinity(0))}, pool: {jobs}")
    return 1 if any(r["error"] for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
