"""The library Irva's own solver writes (`irva characterize --engine solver`) against the
one the ngspice path writes of the same cells, entry by entry.

Each entry type of a cell is paired by its place (pin, related pin, `when`, timing type,
table) and compared at every (index_1, index_2) point both tables hold, as spec.toml's
[solver] bounds hold the solver's transient against ngspice: delay and transition within
max(transient_rel, transient_abs), internal power (`rise_power`/`fall_power` of an output's
groups) and hidden power (an input's) within max(energy_rel, energy_abs), worst point;
`leakage_power` per state and `cell_leakage_power` within max(leakage_rel,
leakage_abs_current x VDD); each pin's `capacitance`, `rise_capacitance`,
`fall_capacitance` and their ranges within capacitance_rel. An entry one library holds
and the other lacks, or a table whose points the other's index shares none of, is an
error naming it, never a pass.

    python -m irva.signoff.solver_library SOLVER_LIB NGSPICE_LIB --report reports/solver_library.txt
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from ..errors import IrvaError
from ..liberty_parse import Group, parse
from .corners import common_points
from .gates import Verdict, within_gate
from .spec import SPEC

KINDS = ("delay", "transition", "power", "hidden", "leakage", "capacitance")
TABLE_KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
              "fall_transition": "transition"}
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")
STEP = "solver library"


def bounds(kind: str, vdd: float) -> tuple[float, float, str]:
    """spec.toml's (rel, abs, unit) for an entry kind: ns, pJ, pW, pF."""
    s = SPEC["solver"]
    if kind in ("delay", "transition"):
        return s["transient_rel"], s["transient_abs"], "ns"
    if kind in ("power", "hidden"):
        return s["energy_rel"], s["energy_abs"], "pJ"
    if kind == "leakage":
        return s["leakage_rel"], s["leakage_abs_current"] * vdd / 1e-12, "pW"
    return s["capacitance_rel"], 0.0, "pF"


def _key(pin: Group, group: Group) -> tuple:
    return (pin.name, group.type, group.attr("related_pin"), group.attr("when"), group.attr("timing_type"))


def tables(cell: Group) -> dict[tuple, tuple[str, Group]]:
    """Every timing and power table of the cell: key -> (kind, table)."""
    out = {}
    for pin in cell.sub("pin"):
        hidden = pin.attr("direction") in ("input", "inout")
        for group in pin.sub("timing") + pin.sub("internal_power"):
            for table in group.groups:
                if table.type not in TABLE_KIND and table.type not in ("rise_power", "fall_power"):
                    continue
                kind = TABLE_KIND.get(table.type, "hidden" if hidden else "power")
                key = _key(pin, group) + (table.type,)
                if key in out:
                    raise IrvaError(cell.name, STEP, f"two {table.type} tables at {key[:5]}")
                out[key] = (kind, table)
    return out


def at_common_points(a: Group, b: Group, cell: str, key: tuple) -> tuple[np.ndarray, np.ndarray]:
    """Two tables' values at every index point both hold (corners.common_points), flat."""
    try:
        x, y = common_points(a, b, STEP)
    except IrvaError as e:
        raise IrvaError(cell, STEP, f"{' '.join(str(k) for k in key if k)}: no index point in common "
                        f"({e.message})") from None
    return x.ravel(), y.ravel()


def leakages(cell: Group) -> dict[str | None, float]:
    """Each state's leakage_power by its `when`, and cell_leakage_power under None."""
    out = {}
    for g in cell.sub("leakage_power"):
        when = g.attr("when")
        if when in out or when is None:
            raise IrvaError(cell.name, STEP, f"leakage_power when {when!r} written twice or without when")
        out[when] = float(g.attr("value"))
    value = cell.attr("cell_leakage_power")
    if value is None:
        raise IrvaError(cell.name, STEP, "no cell_leakage_power")
    out[None] = float(value)
    return out


def capacitances(cell: Group) -> dict[tuple[str, str], list[float]]:
    """Each input pin's capacitance, rise and fall capacitance and their ranges."""
    out = {}
    for pin in cell.sub("pin"):
        if pin.attr("direction") not in ("input", "inout"):
            continue
        for name in CAPACITANCES:
            if pin.attr(name) is None:
                raise IrvaError(cell.name, STEP, f"pin {pin.name} has no {name}")
            out[(pin.name, name)] = [float(pin.attr(name))]
        for name in RANGES:
            got = pin.cattr(name)
            if not got:
                raise IrvaError(cell.name, STEP, f"pin {pin.name} has no {name}")
            out[(pin.name, name)] = [float(x) for x in got]
    return out


def _same_keys(ours: dict, theirs: dict, cell: str, what: str) -> None:
    only_ours, only_theirs = sorted(set(ours) - set(theirs), key=str), sorted(set(theirs) - set(ours), key=str)
    if only_ours or only_theirs:
        raise IrvaError(cell, STEP, f"{what} the solver's library holds alone: {only_ours or 'none'}; "
                        f"that the ngspice path's holds alone: {only_theirs or 'none'}")


def compare_cell(solver: Group, ngspice: Group, vdd: float) -> dict[str, Verdict]:
    """Per entry kind, the solver's cell against the ngspice path's, worst point."""
    cell = solver.name
    values: dict[str, tuple[list[float], list[float]]] = {k: ([], []) for k in KINDS}
    ours, theirs = tables(solver), tables(ngspice)
    _same_keys(ours, theirs, cell, "tables")
    for key, (kind, table) in ours.items():
        x, y = at_common_points(table, theirs[key][1], cell, key)
        values[kind][0].extend(x)
        values[kind][1].extend(y)
    la, lb = leakages(solver), leakages(ngspice)
    _same_keys(la, lb, cell, "leakage states")
    for when in la:
        values["leakage"][0].append(la[when])
        values["leakage"][1].append(lb[when])
    ca, cb = capacitances(solver), capacitances(ngspice)
    _same_keys(ca, cb, cell, "capacitances")
    for key in ca:
        if len(ca[key]) != len(cb[key]):
            raise IrvaError(cell, STEP, f"pin {key[0]} {key[1]}: {ca[key]} against {cb[key]}")
        values["capacitance"][0].extend(ca[key])
        values["capacitance"][1].extend(cb[key])
    out = {}
    for kind, (x, y) in values.items():
        if x:
            rel, tol, unit = bounds(kind, vdd)
            out[kind] = within_gate(x, y, rel, tol, unit, f"{cell} {kind}")
    return out


def compare_libraries(solver: Group, ngspice: Group) -> dict[str, dict[str, Verdict]]:
    """Every cell of the solver's library against the ngspice path's of the same name."""
    vdd = float(solver.attr("nom_voltage"))
    theirs = {c.name: c for c in ngspice.sub("cell")}
    out = {}
    for cell in solver.sub("cell"):
        if cell.name not in theirs:
            raise IrvaError(cell.name, STEP, "the ngspice path's library has no such cell")
        out[cell.name] = compare_cell(cell, theirs[cell.name], vdd)
    if not out:
        raise IrvaError("-", STEP, "the solver's library holds no cell")
    return out


def kept_verdicts(accepted: Group, left_out: str, wanted: list[str]) -> dict[str, Verdict]:
    """Per cell asked for, whether the library of the cells that meet the kit's tables
    (signoff/accept.py) kept it; a cell left out names the figures it missed."""
    kept = {c.name for c in accepted.sub("cell")}
    out = {}
    for cell in wanted:
        why = [ln.strip() for ln in left_out.splitlines() if ln.strip().startswith(cell)]
        ok = cell in kept
        out[cell] = Verdict(ok, 0.0 if ok else 1.0, 0.0, f"{cell} shipped comparison: "
                            + ("kept: ok" if ok else f"left out ({'; '.join(why) or 'not written'}): OVER"))
    return out


def report(found: dict[str, dict[str, Verdict]], wanted: list[str], command: str,
           kept: dict[str, Verdict] | None = None, read: Verdict | None = None) -> str:
    lines = [f"The solver's library against the ngspice path's: {command}",
             "Every entry of each cell at every index point both tables hold; spec.toml's [solver] "
             "bounds, worst point. The kit-compared library keeps a cell that meets spec.toml's "
             "[shipped.plain] bounds (signoff/accept.py).", ""]
    if read is not None:
        lines += [read.text, ""]
    for cell in wanted:
        if cell not in found:
            lines.append(f"{cell}: not written by the solver")
            continue
        lines.append(f"{cell}:")
        lines += [f"  {v.text}" for v in found[cell].values()]
        if kept is not None:
            lines.append(f"  {kept[cell].text}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("solver", type=Path, help="the library the solver wrote")
    p.add_argument("ngspice", type=Path, help="the ngspice path's library of the same cells")
    p.add_argument("--cells", nargs="*", default=None, help="the cells the solver was asked for "
                   "(default: the solver library's); one it did not write fails")
    p.add_argument("--accepted", type=Path, help="the library of the cells that meet the kit's tables "
                   "(signoff/accept.py; its list of those left out beside the solver's library, "
                   "SOLVER_LIB.left_out.txt); OpenSTA reads it")
    p.add_argument("--report", type=Path)
    args = p.parse_args(argv)
    kept = read = None
    try:
        solver, ngspice = parse(args.solver.read_text()), parse(args.ngspice.read_text())
        found = compare_libraries(solver, ngspice)
        wanted = args.cells if args.cells else list(found)
        if args.accepted:
            from . import sta
            left_out = Path(f"{args.solver}.left_out.txt").read_text()
            kept = kept_verdicts(parse(args.accepted.read_text()), left_out, wanted)
            read = sta.read_verdict(sta.read_check_each([args.accepted]))
    except (IrvaError, OSError, ValueError) as e:
        print(f"irva solver library: {e}", file=sys.stderr)
        return 2
    from .kit_report import git_state
    text = report(found, wanted, f"`python -m irva.signoff.solver_library {' '.join(argv or sys.argv[1:])}` at "
                  + git_state(args.report), kept, read)
    if args.report:
        args.report.write_text(text)
    print(text, end="")
    ok = all(c in found for c in wanted) and all(v.passed for c in found.values() for v in c.values())
    ok = ok and (kept is None or all(v.passed for v in kept.values())) and (read is None or read.passed)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
