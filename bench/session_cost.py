"""One ngspice session per table against one ngspice run per point, side by side.

`old`: Irva at REV (by default the last commit that ran one ngspice process per table
point), unpacked by `git archive` into SCRATCH/old and run from there; `new`: this tree.
Each characterises the proving set (the Makefile's CELLS and OWN_CELLS, as bench/cost.py)
at one corner, every arc, hidden power and leakage, with the same pool (IRVA_JOBS
workers, nproc unless set), the two sides taking turns cell by cell so that whatever
else loads the machine falls on both alike. Per side it prints the wall time, the CPU
seconds of the command and of everything it started, the table points written and
CPU-s per point, and the ratio old/new; then, per table kind, the largest difference
between the two libraries, as a share and in units of the bound (delay and transition:
max(0.1 %, 0.1 ps); energies, capacitances and leakage: 0.5 %), with where it is. A
group written by one side alone is listed. A benchmark, not a test.

    IRVA_JOBS=2 .venv/bin/python bench/session_cost.py SCRATCH [--old REV] [--new DIR] [--cells CELL ...]
        [--reuse]
        [--report reports/session_cost.txt]

--reuse compares the libraries already in SCRATCH without characterising.
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "src"))
sys.path.insert(0, str(REPO / "bench"))

from cost import CORNER, characterize, makefile_vars, proving_set, ratio  # noqa: E402
from irva.characterize import pool_size  # noqa: E402
from irva.liberty_parse import Group, floats, parse, table_values  # noqa: E402
from irva.signoff.spec import SPEC  # noqa: E402

OLD = "cf3b73a"  # the last commit with one ngspice run per table point
TIME_TABLES = {"cell_rise": "delay", "cell_fall": "delay",
               "rise_transition": "transition", "fall_transition": "transition"}
ENERGY_TABLES = ("rise_power", "fall_power")
NUMBERS = ("capacitance", "rise_capacitance", "fall_capacitance", "value", "cell_leakage_power")
SESSION = SPEC["session"]
BOUND = {kind: (SESSION["time_share"], SESSION["time_abs"]) for kind in ("delay", "transition")}
OTHER_BOUND = (SESSION["other_share"], 0.0)  # energies, capacitances, leakage


def unpack(rev: str, where: Path) -> Path:
    """Irva at `rev` in `where` (made afresh from `git archive`)."""
    if where.exists():
        subprocess.run(["rm", "-rf", str(where)], check=True)
    where.mkdir(parents=True)
    archive = subprocess.run(["git", "-C", str(REPO), "archive", rev], capture_output=True, check=True)
    subprocess.run(["tar", "-x", "-C", str(where)], input=archive.stdout, check=True)
    return where


def command(tree: Path) -> tuple[list[str], dict[str, str]]:
    """How to run `irva` from `tree`, and with what environment."""
    return [sys.executable, "-m", "irva.cli"], {**os.environ, "PYTHONPATH": str(tree / "src")}


def new_label(tree: Path) -> str:
    """What `new` is, without naming a folder of this machine."""
    rev = subprocess.run(["git", "-C", str(REPO), "rev-parse", "--short", "HEAD"], capture_output=True,
                         text=True).stdout.strip()
    return f"this tree ({rev})" if tree == REPO else f"a copy of this tree's src ({rev})"


def walk(group: Group, inputs: set[tuple[str, str]], path: tuple = ()):
    """(path, kind, values) of every table and number of interest under `group`; `inputs`:
    the (cell, pin) of every input pin, whose energy tables are hidden power."""
    here = path + ((group.type, tuple(group.args), group.attr("when"), group.attr("related_pin")),)
    if group.type in TIME_TABLES:
        yield here, TIME_TABLES[group.type], [v for row in table_values(group) for v in row]
    elif group.type in ENERGY_TABLES:
        pin = next(p for p in here if p[0] == "pin")
        timing = any(p[0] == "internal_power" for p in here)
        cell = next(p[1][0] for p in here if p[0] == "cell")
        kind = "hidden power" if timing and (cell, pin[1][0]) in inputs else "internal power"
        yield here, kind, [v for row in table_values(group) for v in row]
    for name in NUMBERS:
        value = group.attr(name)
        if value is not None:
            yield here + ((name,),), "leakage" if name in ("value", "cell_leakage_power") else "capacitance", \
                floats(value)
    for g in group.groups:
        yield from walk(g, inputs, here)


def input_pins(lib: Group) -> set[tuple[str, str]]:
    return {(cell.name, pin.name) for cell in lib.sub("cell") for pin in cell.sub("pin")
            if pin.attr("direction") == "input"}


def compare(old: Group, new: Group) -> tuple[dict[str, tuple[float, float, str]], list[str]]:
    """Per kind: the worst share, the worst in units of the bound, and where; and the
    groups one side alone wrote."""
    inputs = input_pins(old)
    a = {p: (k, v) for p, k, v in walk(old, inputs)}
    b = {p: (k, v) for p, k, v in walk(new, inputs)}
    alone = [f"old only: {_where(p)}" for p in a if p not in b] + [f"new only: {_where(p)}" for p in b if p not in a]
    worst: dict[str, tuple[float, float, str]] = {}
    for p in a.keys() & b.keys():
        kind, x = a[p]
        y = b[p][1]
        rel, amount = BOUND.get(kind, OTHER_BOUND)
        for u, v in zip(x, y):
            share = abs(v - u) / abs(u) if u else (0.0 if v == u else float("inf"))
            units = abs(v - u) / max(rel * abs(u), amount) if max(rel * abs(u), amount) else 0.0
            w = worst.get(kind, (0.0, 0.0, "-"))
            worst[kind] = (max(w[0], share), units, _where(p)) if units > w[1] else (max(w[0], share), w[1], w[2])
    return worst, alone


def _where(path: tuple) -> str:
    parts = []
    for p in path[1:]:
        if len(p) == 1:
            parts.append(p[0])
            continue
        gtype, args, when, related = p
        label = f"{gtype}({','.join(args)})" if args else gtype
        label += f" related_pin {related}" if related else ""
        label += f" when {when}" if when else ""
        parts.append(label)
    return " / ".join(parts)


def side_line(name: str, rows: list[dict]) -> str:
    wall = sum(r["wall"] for r in rows)
    cpu = sum(r["cpu"] for r in rows)
    points = sum(r["points"] or 0 for r in rows)
    return f"{name:6s} {wall:9.1f} {cpu:9.1f} {points:7d} {cpu / points:12.4f}"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("scratch", type=Path)
    ap.add_argument("--old", default=OLD, help=f"the revision to run as `old` (default {OLD})")
    ap.add_argument("--new", type=Path, default=REPO, help="the tree to run as `new` (default: this one)")
    ap.add_argument("--cells", nargs="+")
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--report", type=Path, help="also write what is printed here")
    args = ap.parse_args(argv)
    scratch = args.scratch.resolve()
    cells = [c for c in proving_set(makefile_vars()) if not args.cells or c[0] in args.cells]
    sides = {"old": unpack(args.old, scratch / "old") if not args.reuse else scratch / "old",
             "new": args.new.resolve()}
    lines: list[str] = []

    def say(*text: str) -> None:
        lines.extend(text)
        print(*text, sep="\n", flush=True)

    jobs = f"{pool_size()} ({'IRVA_JOBS' if os.environ.get('IRVA_JOBS') else 'nproc'})"
    say(f"irva characterize, corner {CORNER.tag}, pool of {jobs} workers, nproc "
        f"{len(os.sched_getaffinity(0))}; old: {args.old}, new: {new_label(args.new.resolve())}")
    rows: dict[str, list[dict]] = {"old": [], "new": []}
    libs: dict[str, dict[str, Path]] = {"old": {}, "new": {}}
    for cell, netlist, extra in cells:
        for name, tree in sides.items():
            out = scratch / name
            if not args.reuse:
                cmd, env = command(tree)
                r = characterize(cmd, netlist, cell, out, extra, env)
                if r["error"]:
                    say(f"{name} {cell}: failed: {r['error']}")
                    return 1
                rows[name].append(r)
                say(f"{name:4s} {cell:18s} wall {r['wall']:7.1f} s  CPU {r['cpu']:8.1f} s  "
                    f"points {r['points']:6d}  CPU-s/point {r['cpu'] / r['points']:.4f}")
            libs[name][cell] = out / "lib" / f"{cell}__{CORNER.tag}.lib"
    if not args.reuse:
        head = f"{'side':6s} {'wall s':>9s} {'CPU s':>9s} {'points':>7s} {'CPU-s/point':>12s}"
        say("", head, "-" * len(head), side_line("old", rows["old"]), side_line("new", rows["new"]))
        per_point = [sum(r["cpu"] for r in rows[s]) / sum(r["points"] for r in rows[s]) for s in ("old", "new")]
        say(f"CPU-s per table point, old / new: {ratio(per_point[0], per_point[1])}",
            f"wall time, old / new: {ratio(sum(r['wall'] for r in rows['old']), sum(r['wall'] for r in rows['new']))}")
    say("", "largest difference, new against old, per kind (units: of max(0.1 %, 0.1 ps) for delay "
        "and transition, of 0.5 % for the rest)")
    total: dict[str, tuple[float, float, str]] = {}
    alone_all = []
    for cell in libs["old"]:
        worst, alone = compare(parse(libs["old"][cell].read_text()), parse(libs["new"][cell].read_text()))
        alone_all += alone
        for kind, w in worst.items():
            t = total.get(kind, (0.0, 0.0, "-"))
            total[kind] = (max(t[0], w[0]), w[1], w[2]) if w[1] > t[1] else (max(t[0], w[0]), t[1], t[2])
    say(*(f"  {kind:15s} {share * 100:8.4f} %  {units:6.3f} units  at {where}"
          for kind, (share, units, where) in sorted(total.items())))
    say(f"groups or numbers written by one side alone: {len(alone_all)}", *(f"  {x}" for x in alone_all[:20]))
    if args.report:
        args.report.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
