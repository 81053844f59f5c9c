"""What one geometry's device tables cost: one circuit per sweep against one circuit of
every copy, side by side in one run.

Irva's table build (`decks/device_tables.sp`) `source`s one circuit per sweep: the I-V
device alone, the two slope copies, the Vd = Vs copy, the three capacitance copies. The
other side is the same deck with those circuits merged into one, as the build was first
written: every `.dc` point and every `.ac` then evaluates all seven copies. Both run the
same sweeps in the same order and write the same files; the tables read from both must
agree. Per geometry it prints the CPU-seconds (user + sys of ngspice) of each side and
their ratio, and the largest difference between the two tables per kind. A benchmark,
not a test.

    .venv/bin/python bench/device_tables.py SCRATCH [--geometry KEY ...] [--temps 25 ...]

KEY is a geometry key as `irva devices` prints it (sg13_lv_nmos_w740n_l130n_ng1).
"""
from __future__ import annotations

import argparse
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "src"))

from irva import ngspice  # noqa: E402
from irva.kit import open_kit  # noqa: E402
from irva.solver import tables  # noqa: E402

SECTION = "mos_tt"
DEFAULT = ["sg13_lv_nmos_w740n_l130n_ng1", "sg13_lv_pmos_w1120n_l130n_ng1"]
KINDS = ("forward", "reverse", "slope", "diagonal", "caps")


def parse_key(key: str) -> tables.Geometry:
    m = re.fullmatch(r"(sg13_\w+?)_w([\d.]+)n_l([\d.]+)n_ng(\d+)", key)
    if not m:
        raise SystemExit(f"not a geometry key: {key}")
    g = tables.Geometry(m.group(1), float(m.group(2)) * 1e-9, float(m.group(3)) * 1e-9,
                        int(m.group(4)))
    if g.key != key:
        raise SystemExit(f"not a normalised geometry key: {key} (it is {g.key})")
    return g


def one_circuit(deck: tables.TableDeck) -> str:
    """The deck with every circuit merged into one: one title, one `.lib` and `.option`,
    every element line of every circuit; the control lines without `source`/`remcirc`."""
    head, elements = [], []
    for text in deck.circuits.values():
        for line in text.splitlines()[1:]:
            if line.lower().startswith((".lib", ".option")):
                if line not in head:
                    head.append(line)
            elif line and not line.startswith(("*", ".")):
                elements.append(line)
    control = deck.deck[deck.deck.index(".control"):]
    control = "\n".join(ln for ln in control.splitlines()
                        if not ln.strip().startswith(("source ", "remcirc")))
    return "\n".join(["* every copy in one circuit", *head, *elements, control]) + "\n"


def children_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def build(kit, g, text: str, circuits: dict[str, str], folder: Path,
          temps: tuple[float, ...]) -> tuple[float, float, tables.DeviceTables]:
    """Run one side; -> (CPU-s, wall s, its tables)."""
    cpu0, t0 = children_cpu(), time.perf_counter()
    ngspice.run(text, folder, kit, g.key, "benchmark", files=circuits)
    cpu, wall = children_cpu() - cpu0, time.perf_counter() - t0
    return cpu, wall, tables.read_tables(folder, g, SECTION, temps, True)


def largest_difference(a: tables.DeviceTables, b: tables.DeviceTables, kind: str) -> float:
    x, y = getattr(a, kind), getattr(b, kind)
    return float(np.max(np.abs(x - y)))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("scratch", type=Path, help="folder for the run folders")
    ap.add_argument("--geometry", nargs="+", default=DEFAULT, help="geometry keys")
    ap.add_argument("--temps", nargs="+", type=float, default=list(tables.TEMPS))
    args = ap.parse_args(argv)
    kit, temps = open_kit(), tuple(args.temps)
    head = f"{'geometry':32s} {'per sweep s':>11s} {'one circuit s':>13s} {'ratio':>6s}"
    print(f"device tables at {SECTION}, {', '.join(f'{t:g}' for t in temps)} C; CPU-seconds of ngspice")
    print(head, "-" * len(head), sep="\n", flush=True)
    totals = [0.0, 0.0]
    worst = {k: 0.0 for k in KINDS}
    for key in args.geometry:
        g = parse_key(key)
        deck = tables.table_deck(kit, SECTION, g, temps)
        split = build(kit, g, deck.deck, deck.circuits, args.scratch / f"{key}.split", temps)
        merged = build(kit, g, one_circuit(deck), {}, args.scratch / f"{key}.merged", temps)
        totals[0] += split[0]
        totals[1] += merged[0]
        for k in KINDS:
            worst[k] = max(worst[k], largest_difference(split[2], merged[2], k))
        print(f"{key:32s} {split[0]:11.1f} {merged[0]:13.1f} {merged[0] / split[0]:6.2f}", flush=True)
    print("-" * len(head))
    print(f"{'total':32s} {totals[0]:11.1f} {totals[1]:13.1f} {totals[1] / totals[0]:6.2f}")
    print("largest difference between the two sides' tables: "
          + ", ".join(f"{k} {v:.3g} {'F' if k == 'caps' else 'A/V' if k == 'slope' else 'A'}"
                      for k, v in worst.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
