"""`irva` command line."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .errors import IrvaError
from .paths import file_to_write, folder_to_write
from .refine import INDEXES
from .solver.tables import TEMPS, TIMING_SUPPLY


ARCLESS_NOTES = {
    "filler": "supply pins only, no device",
    "decap": "supply pins only, every gate on a rail",
    "antenna": "every signal pin reaches diodes alone",
    "tie": "no input pin; each output's constant from a DC operating point (irva characterize)",
    "bus_hold": "an inout pin held by a loop of two inverters",
}


def arcless_data(a) -> dict:
    """`irva arcs --json` of a cell without logic arcs (arcless.ArclessCell)."""
    return {
        "cell": a.cell, "kind": a.kind, "power": a.power, "ground": a.ground, "pins": a.pins,
        "inputs": [p for p, d in a.pins.items() if d == "input"],
        "outputs": [p for p, d in a.pins.items() if d == "output"],
        "inouts": [p for p, d in a.pins.items() if d == "inout"],
        "function": {}, "arcs": [], "hidden_power": [],
        "leakage_states": [a.when(s) for s in a.states() if a.when(s)],
        "diodes": {p: [{"name": n, "model": m} for n, m in ds] for p, ds in a.diodes.items()},
        "loop": list(a.loop),
    }


def print_arcless(data: dict) -> None:
    print(f"cell {data['cell']}")
    loop = " -> ".join(data["loop"] + data["loop"][:1])
    print(f"  kind {data['kind']}: {ARCLESS_NOTES[data['kind']]}" + (f" ({loop})" if loop else ""))
    for pin, direction in data["pins"].items():
        extra = ", driver_type bus_hold" if direction == "inout" else ""
        diodes = data["diodes"].get(pin)
        if diodes:
            extra += ", diodes " + ", ".join(f"{d['name']} ({d['model']})" for d in diodes)
        print(f"  pin {pin}: {direction}{extra}")
    for s in data["leakage_states"]:
        print(f"  leakage_power when \"{s}\"")


def cmd_arcs(args) -> int:
    from .arcless import recognise
    from .kit import open_kit
    from .logic import analyse
    from .netlist import read_subckt

    try:
        kit = open_kit(args.kit)
    except IrvaError as e:  # name the cell the command was for
        raise IrvaError(args.cell, e.step, e.message) from None
    sub = read_subckt(args.netlist, args.cell)
    kit.check_devices(sub)
    arcless = recognise(sub)
    if arcless is not None:
        data = arcless_data(arcless)
        if args.json:
            print(json.dumps(data, indent=2))
        else:
            print_arcless(data)
        return 0
    logic = analyse(sub)
    data = {
        "cell": logic.cell,
        "inputs": logic.inputs,
        "outputs": logic.outputs,
        "function": {o: logic.function_string(o) for o in logic.outputs},
        "arcs": [{"related_pin": a.related_pin, "pin": a.pin, "timing_sense": a.timing_sense,
                  "timing_type": "combinational", "when": a.when, "sdf_cond": a.sdf_cond,
                  "state": a.state} for a in logic.arcs],
        "leakage_states": [s.when for s in logic.leakage_states],
        "hidden_power": [{"pin": h.pin, "when": h.when} for h in logic.hidden],
    }
    if args.json:
        print(json.dumps(data, indent=2))
        return 0
    print(f"cell {logic.cell}")
    for o in logic.outputs:
        print(f"  pin {o}: function \"{data['function'][o]}\"")
    for a in data["arcs"]:
        when = f'when "{a["when"]}"' if a["when"] else "(unconditional)"
        print(f"  arc {a['related_pin']} -> {a['pin']}  {a['timing_sense']:15s} {when}")
    for h in data["hidden_power"]:
        print(f"  hidden power on {h['pin']} when \"{h['when']}\"")
    for s in data["leakage_states"]:
        print(f"  leakage_power when \"{s}\"")
    return 0


def cmd_characterize(args) -> int:
    from .characterize import characterize_cell
    from .kit import corner, open_kit
    from .liberty import cell_file_name, write_cell

    try:
        kit = open_kit(args.kit)
        c = corner(args.corner, args.vdd, args.temp)
    except IrvaError as e:  # name the cell the command was for
        raise IrvaError(args.cell, e.step, e.message) from None
    if args.area is not None and not args.area > 0:
        raise IrvaError(args.cell, "arguments", f"--area {args.area:g}: a cell's area must be positive")
    # every place the run writes, checked before a simulation starts
    folder_to_write(args.out, args.cell, "--out")
    if args.engine == "solver":
        folder_to_write(args.devices, args.cell, "--devices")
    file_to_write(Path(args.out) / cell_file_name(args.cell, c, args.scope), args.cell, "--out")
    scope = "" if args.scope == "full" else f"_{args.scope}"
    run_dir = folder_to_write(args.runs, args.cell, "--runs") / \
        f"{args.cell}__{c.tag}{scope}{args.run_suffix}"
    folder_to_write(run_dir, args.cell, "--runs")
    ch = characterize_cell(Path(args.netlist), args.cell, c, run_dir, kit=kit, area=args.area,
                           scope=args.scope, index=args.index, engine=args.engine,
                           devices=Path(args.devices))
    path = write_cell(ch, Path(args.out), kit.name)
    print(path)
    return 0


def cmd_devices(args) -> int:
    from .kit import corner, open_kit
    from .netlist import read_subckt
    from .solver.tables import cell_tables

    names = args.cell or []
    try:
        kit = open_kit(args.kit)
        c = corner(args.corner, args.vdd, 25.0)
        kit.check_conditions(c, ",".join(names) or "-")
    except IrvaError as e:
        raise IrvaError(",".join(names) or "-", e.step, e.message) from None
    section = c.mos_section
    netlist = Path(args.netlist) if args.netlist else kit.cdl
    if not names:
        raise IrvaError("-", "devices", "name at least one --cell")
    subs = [read_subckt(netlist, n) for n in names]
    for sub in subs:
        kit.check_devices(sub)
    folder_to_write(args.cache, ",".join(names), "--cache")
    tables, built = cell_tables(kit, section, subs, tuple(args.temp), Path(args.cache), supply=args.vdd)
    for g in sorted(tables, key=lambda g: g.key):
        print(g.key)
    print(f"{len(tables)} geometries, {built} built, {len(tables) - built} from the cache "
          f"({args.cache})")
    return 0


def cmd_leakage(args) -> int:
    from .kit import corner, open_kit
    from .leakage import cell_leakage

    try:
        kit = open_kit(args.kit)
        c = corner(args.corner, args.vdd, args.temp)
    except IrvaError as e:
        raise IrvaError(args.cell, e.step, e.message) from None
    if args.engine == "solver":
        folder_to_write(args.cache, args.cell, "--cache")
    else:
        folder_to_write(args.runs, args.cell, "--runs")
    result = cell_leakage(kit, c, Path(args.netlist), args.cell, args.engine, Path(args.runs),
                          Path(args.cache))
    if args.json:
        print(json.dumps(result.as_json(), indent=2))
        return 0
    print(f"cell {result.cell} at {c.tag}, {result.engine}")
    for state, value in result.states:
        print(f'  leakage_power {value:12.4f} pW  when "{state.when}"')
    print(f"  cell_leakage_power {result.cell_leakage_power:.4f} pW (mean over the states)")
    return 0


def cmd_merge(args) -> int:
    from .liberty import merge

    print(merge([Path(f) for f in args.files], file_to_write(args.out, "-", "--out")))
    return 0


def cmd_extract(args) -> int:
    from .layout import main_extract

    print(main_extract(args.cell, Path(args.out)))
    return 0


def _cell_at_corner(p: argparse.ArgumentParser) -> None:
    """The arguments of a command on one cell at one corner."""
    p.add_argument("netlist")
    p.add_argument("--cell", required=True)
    p.add_argument("--kit", default="ihp-sg13g2")
    p.add_argument("--corner", default="tt")
    p.add_argument("--vdd", type=float, default=1.20)
    p.add_argument("--temp", type=float, default=25.0)


class _Parser(argparse.ArgumentParser):
    """argparse, its refusals in Irva's form: `irva: error: -: arguments: ...`, exit 2."""

    def error(self, message: str):
        self.print_usage(sys.stderr)
        self.exit(2, f"irva: error: -: arguments: {message}\n")


def parser() -> argparse.ArgumentParser:
    p = _Parser(prog="irva", description=__doc__)
    sub = p.add_subparsers(dest="command", required=True)

    a = sub.add_parser("arcs", help="function, arcs and leakage states, or the kind of a cell without "
                       "arcs; no simulation")
    a.add_argument("netlist")
    a.add_argument("--cell", required=True)
    a.add_argument("--kit", default="ihp-sg13g2", help="the kit whose models' valid range the devices must lie in")
    a.add_argument("--json", action="store_true")
    a.set_defaults(func=cmd_arcs)

    c = sub.add_parser("characterize", help="simulate a cell and write its Liberty")
    _cell_at_corner(c)
    c.add_argument("--out", required=True)
    c.add_argument("--area", type=float, help="cell area in um^2 (default: from the kit's LEF)")
    c.add_argument("--runs", default="runs", help="folder for the ngspice run folders")
    c.add_argument("--scope", choices=("full", "leakage"), default="full",
                   help="leakage: the leakage states only (no timing, power or capacitance)")
    c.add_argument("--index", choices=INDEXES, default="refined",
                   help="refined: index points added where bilinear interpolation misses ngspice "
                        "(the default); kit: the kit's grid alone, for a drop-in comparison")
    c.add_argument("--engine", choices=("ngspice", "solver"), default="ngspice",
                   help="ngspice (the default), or Irva's own solver on the device tables")
    c.add_argument("--devices", default="build/devices",
                   help="the device tables' folder, for --engine solver (built there if missing)")
    c.add_argument("--run-suffix", default="", help=argparse.SUPPRESS)
    c.set_defaults(func=cmd_characterize)

    d = sub.add_parser("devices", help="build (or find cached) the device tables of cells")
    d.add_argument("netlist", nargs="?", help="default: the kit's CDL")
    d.add_argument("--cell", action="append", help="a cell whose devices to tabulate (repeat)")
    d.add_argument("--kit", default="ihp-sg13g2")
    d.add_argument("--corner", default="tt")
    d.add_argument("--vdd", type=float, default=TIMING_SUPPLY,
                   help="the supply the tables' grid must cover, V (to it plus 0.2 V)")
    d.add_argument("--temp", type=float, nargs="+", default=list(TEMPS),
                   help="temperatures of the current tables, C (the capacitances: 25 C)")
    d.add_argument("--cache", default="build/devices")
    d.set_defaults(func=cmd_devices)

    k = sub.add_parser("leakage", help="leakage power per input state, by ngspice or the solver")
    _cell_at_corner(k)
    k.add_argument("--engine", choices=("ngspice", "solver"), default="ngspice")
    k.add_argument("--json", action="store_true")
    k.add_argument("--runs", default="build/runs", help="folder for the ngspice run folders")
    k.add_argument("--cache", default="build/devices", help="folder of the device tables")
    k.set_defaults(func=cmd_leakage)

    m = sub.add_parser("merge", help="merge per-cell Liberty files of one corner")
    m.add_argument("files", nargs="+")
    m.add_argument("--out", required=True)
    m.set_defaults(func=cmd_merge)

    e = sub.add_parser("extract", help="extract a cell's layout from the kit's GDS with Magic")
    e.add_argument("cell")
    e.add_argument("--out", required=True)
    e.set_defaults(func=cmd_extract)
    return p


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.func(args)
    except IrvaError as e:
        print(f"irva: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
