"""Irva's tables against the kit's shipped tables (sign-off check 3).

Every timing and internal_power group the kit ships for a cell must be found in ours,
paired by (pin, related_pin, when), `when` compared as a Boolean function, not as
text, with the same timing_sense; groups of ours the kit does not ship (Irva splits
some arcs into more states) are listed, not compared. Hidden power (internal_power on
an input pin) is paired by (pin, when). Every table point gives a relative error
(ours/shipped - 1); errors are grouped by arc class: delay (cell_rise, cell_fall),
slew (rise_transition, fall_transition), internal power (rise_power, fall_power of
arcs) and hidden power. The tables' index values are compared too: ours are derived
(the template's, scaled by the drive Irva finds in the netlist), the kit's are read
only here.
"""
from __future__ import annotations

import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .gates import Verdict, each_gate, leakage_gate, median_gate
from .liberty_check import parse_expr, truth_table
from .spec import SPEC
from ..grid import positions
from ..liberty_parse import Group, floats, parse, table_values

CLASSES = {
    "delay": ("cell_rise", "cell_fall"),
    "slew": ("rise_transition", "fall_transition"),
    "power": ("rise_power", "fall_power"),
    "hidden": ("rise_power", "fall_power"),
}
HIST_EDGES = [-1.0, -0.5, -0.4, -0.3, -0.25, -0.2, -0.15, -0.1, -0.05, 0.0,
              0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 1.0, np.inf]


@dataclass
class TableError:
    cell: str
    pin: str
    related_pin: str
    when: str | None
    table: str  # cell_rise ...
    errors: np.ndarray  # relative, point by point
    hidden: bool = False  # hidden power of input `pin` (related_pin is None)

    @property
    def arc_class(self) -> str:
        if self.hidden:
            return "hidden"
        return next(k for k, v in CLASSES.items() if self.table in v)

    @property
    def label(self) -> str:
        w = f' when "{self.when}"' if self.when else ""
        if self.hidden:
            return f"{self.cell} {self.pin} hidden{w} {self.table}"
        return f"{self.cell} {self.related_pin}->{self.pin}{w} {self.table}"


@dataclass
class Pairing:
    """What pairing ours with the kit's groups found, besides the table errors."""
    sense_mismatch: list[str]  # shipped arcs whose timing_sense differs from ours
    only_ours: list[str]  # groups of ours the kit does not ship
    index_mismatch: list[str]  # tables whose index differs from the kit's


def _key(group: Group, inputs: list[str]):
    when = group.attr("when")
    return (group.attr("related_pin"), truth_table(when, inputs) if when else None)


def _label(cell: str, pin: str, kind: str, g: Group) -> str:
    w = f' when "{g.attr("when")}"' if g.attr("when") else ""
    return f"{cell} {kind} {g.attr('related_pin') or 'hidden'}->{pin}{w}"


def kit_points(mine: Group, theirs: Group) -> tuple[np.ndarray, ...] | None:
    """Where the kit's index points sit in ours, per axis: a refined table holds every
    kit index point and more. None when some kit point is not one of ours."""
    where = []
    for k in ("index_1", "index_2"):
        a, b = mine.cattr(k), theirs.cattr(k)
        if (a is None) != (b is None):
            return None
        if a is None:
            continue
        try:
            where.append(np.array(positions(floats(a[0]), floats(b[0]))))
        except ValueError:
            return None
    return tuple(where)


def at_kit_points(table: Group, where: tuple[np.ndarray, ...]) -> np.ndarray:
    """Our table's values at the kit's index points."""
    values = np.array(table_values(table))
    if len(where) == 1:
        return values.reshape(-1)[where[0]]
    return values[np.ix_(*where)]


def compare_cell(ours: Group, shipped: Group, pairing: Pairing | None = None) -> list[TableError]:
    """Table errors of every group the kit ships for this cell. Raises KeyError when
    the kit ships a group ours lacks."""
    pairing = pairing if pairing is not None else Pairing([], [], [])
    out = []
    inputs = [p.name for p in ours.sub("pin") if p.attr("direction") == "input"]
    for pin in ours.sub("pin"):
        ref_pin = shipped.one("pin", pin.name)
        hidden = pin.attr("direction") == "input"
        for kind in ("internal_power",) if hidden else ("timing", "internal_power"):
            mine = {_key(g, inputs): g for g in pin.sub(kind)}
            for ref in ref_pin.sub(kind):
                g = mine.pop(_key(ref, inputs), None)
                if g is None:
                    raise KeyError(f"{ours.name}: ours has no {_label(ours.name, pin.name, kind, ref)} "
                                   "that the kit ships")
                if kind == "timing" and g.attr("timing_sense") != ref.attr("timing_sense"):
                    pairing.sense_mismatch.append(f"{_label(ours.name, pin.name, kind, ref)}: ours "
                                                  f"{g.attr('timing_sense')}, kit {ref.attr('timing_sense')}")
                for table in g.groups:
                    theirs = ref.one(table.type)
                    where = kit_points(table, theirs)
                    if where is None:
                        pairing.index_mismatch.append(f"{_label(ours.name, pin.name, kind, g)} {table.type}")
                        continue
                    kit_values = np.array(table_values(theirs))
                    errors = at_kit_points(table, where).reshape(kit_values.shape) / kit_values - 1.0
                    out.append(TableError(ours.name, pin.name, g.attr("related_pin"), g.attr("when"),
                                          table.type, errors, hidden))
            pairing.only_ours += [_label(ours.name, pin.name, kind, g) for g in mine.values()]
    return out


def read_pair(ours: Path, shipped: Path) -> tuple[Group, Group]:
    return parse(Path(ours).read_text()), parse(Path(shipped).read_text())


def kit_cells(mine: Group, ref: Group) -> list[Group]:
    """Our cells the kit ships (a cell the project wrote itself has no reference)."""
    shipped = {c.name for c in ref.sub("cell")}
    return [c for c in mine.sub("cell") if c.name in shipped]


def compare_libraries(mine: Group, ref: Group, pairing: Pairing | None = None) -> list[TableError]:
    errors = []
    for cell in kit_cells(mine, ref):
        errors += compare_cell(cell, ref.one("cell", cell.name), pairing)
    return errors


def scalar_rows(mine: Group, ref: Group) -> list[tuple[str, float, float]]:
    """Leakage and input capacitance, ours against shipped: (label, ours, shipped)."""
    rows = []
    for cell in kit_cells(mine, ref):
        rc = ref.one("cell", cell.name)
        rows.append((f"{cell.name} cell_leakage_power", float(cell.attr("cell_leakage_power")),
                     float(rc.attr("cell_leakage_power"))))
        rows += [(f"{cell.name} leakage_power when {w}", a, b)
                 for w, a, b in leakage_pairs(cell, rc)]
        for pin in (p for p in cell.sub("pin") if p.attr("direction") == "input"):
            for a in ("rise_capacitance", "fall_capacitance"):
                rows.append((f"{cell.name} {pin.name} {a}", float(pin.attr(a)),
                             float(rc.one("pin", pin.name).attr(a))))
    return rows


def _leakage_minterms(cell: Group, when: str) -> frozenset:
    """The input states (outputs set by the cell's functions) where `when` holds."""
    inputs = [p.name for p in cell.sub("pin") if p.attr("direction") == "input"]
    outputs = {p.name: parse_expr(p.attr("function"), set(inputs))
               for p in cell.sub("pin") if p.attr("direction") == "output"}
    cond = parse_expr(when, set(inputs) | set(outputs))
    found = []
    for bits in itertools.product((False, True), repeat=len(inputs)):
        env = dict(zip(inputs, bits))
        env.update({o: f(env) for o, f in outputs.items()})
        if cond(env):
            found.append(bits)
    return frozenset(found)


def leakage_pairs(cell: Group, shipped: Group) -> list[tuple[str, float, float]]:
    """(when, ours, shipped) per leakage state the kit ships, states paired by the input
    states they hold in (an output literal adds nothing); a kit group that lumps several
    states is paired with the mean of ours over them."""
    ours = {_leakage_minterms(cell, g.attr("when")): float(g.attr("value"))
            for g in cell.sub("leakage_power")}
    single = {next(iter(k)): v for k, v in ours.items() if len(k) == 1}
    out = []
    for g in shipped.sub("leakage_power"):
        if not g.attr("when"):
            continue
        states = _leakage_minterms(cell, g.attr("when"))
        if states in ours:
            out.append((g.attr("when"), ours[states], float(g.attr("value"))))
        elif states and all(s in single for s in states):
            out.append((g.attr("when"), float(np.mean([single[s] for s in states])), float(g.attr("value"))))
    return out


def per_cell_medians(errors: list[TableError]) -> dict[tuple[str, str], float]:
    """Median |relative error| per cell and arc class."""
    groups: dict[tuple, list] = {}
    for e in errors:
        groups.setdefault((e.cell, e.arc_class), []).append(e.errors.ravel())
    return {k: float(np.median(np.abs(np.concatenate(v)))) for k, v in groups.items()}


def medians(errors: list[TableError]) -> dict[str, float]:
    """Median |relative error| per arc class over all points."""
    return {k: float(np.median(np.abs(np.concatenate([e.errors.ravel() for e in errors
                                                         if e.arc_class == k]))))
            for k in CLASSES if any(e.arc_class == k for e in errors)}


def per_arc_medians(errors: list[TableError]) -> dict[tuple, float]:
    """Median |relative error| per timing or power group and arc class."""
    groups: dict[tuple, list] = {}
    for e in errors:
        groups.setdefault((e.cell, e.related_pin, e.pin, e.when, e.arc_class), []).append(e.errors.ravel())
    return {k: float(np.median(np.abs(np.concatenate(v)))) for k, v in groups.items()}


def table_verdicts(errors: list[TableError], bounds: dict) -> Verdict:
    """The median |error| within its class's bound over all points of each arc class,
    over each cell's points of each class, and over each delay and slew table alone."""
    items = {}
    for k in CLASSES:
        mine = [e for e in errors if e.arc_class == k]
        if mine:
            items[k] = median_gate(np.concatenate([e.errors.ravel() for e in mine]), bounds[k], k)
        for cell in dict.fromkeys(e.cell for e in mine):
            items[f"{cell} {k}"] = median_gate(
                np.concatenate([e.errors.ravel() for e in mine if e.cell == cell]), bounds[k], f"{cell} {k}")
    for e in errors:
        if e.arc_class in ("delay", "slew"):
            items[e.label] = median_gate(e.errors, bounds[e.arc_class], e.label)
    return each_gate(items, "shipped tables")


def leakage_by_cell(mine: Group, ref: Group) -> dict[str, tuple[list[float], list[float]]]:
    """Per kit cell: ours and the kit's leakage_power of every state the kit ships, pW."""
    out = {}
    for cell in kit_cells(mine, ref):
        pairs = leakage_pairs(cell, ref.one("cell", cell.name))
        out[cell.name] = ([a for _, a, _ in pairs], [b for _, _, b in pairs])
    return out


def leakage_verdicts(pairs: dict[str, tuple[list[float], list[float]]], bound: float) -> Verdict:
    """Each cell's median |ours / shipped - 1| over its states within `bound`."""
    return each_gate({cell: leakage_gate(ours, shipped, bound, cell)
                      for cell, (ours, shipped) in pairs.items()}, "shipped leakage")


def histogram(values: np.ndarray, width: int = 50) -> list[str]:
    counts, _ = np.histogram(values, bins=HIST_EDGES)
    top = max(counts.max(), 1)
    lines = []
    for lo, hi, n in zip(HIST_EDGES, HIST_EDGES[1:], counts):
        label = f"[{lo*100:+5.0f}%, {hi*100:+5.0f}%)" if np.isfinite(hi) else f"[{lo*100:+5.0f}%,   inf)"
        lines.append(f"  {label} {n:5d} {'#' * int(round(width * n / top))}")
    return lines


def drive_findings(kit, corner) -> list[dict]:
    """For every output pin with timing tables of every kit cell: the drive Irva derives
    from the kit's CDL and the scale of the kit's own load index (its last index_2 over
    the template's), and whether they agree."""
    from ..characterize import unit_inverter
    from ..grid import drive_strength, load_index
    from ..kit import read_shipped_header
    from ..netlist import read_subckt

    header = read_shipped_header(kit, corner)
    unit = unit_inverter(kit)
    rows = []
    for cell in parse(kit.shipped_liberty(corner).read_text()).sub("cell"):
        for pin in cell.sub("pin"):
            timing = pin.sub("timing")
            if pin.attr("direction") != "output" or not timing:
                continue
            index = floats(timing[0].groups[0].cattr("index_2")[0])
            derived = drive_strength(read_subckt(kit.cdl, cell.name), pin.name, unit)
            scale = index[-1] / header.loads[-1]
            rows.append({"cell": cell.name, "pin": pin.name, "derived": derived, "kit": scale,
                         "agrees": bool(np.allclose(load_index(header.loads, derived), index, rtol=1e-6)),
                         "first_load_agrees": bool(np.isclose(index[0], header.loads[0]))})
    return rows


def hidden_summary(mine: Group) -> list[str]:
    """Per cell: its hidden-power groups, or why it has none."""
    lines = []
    for cell in mine.sub("cell"):
        groups = [(p.name, g.attr("when")) for p in cell.sub("pin") if p.attr("direction") == "input"
                  for g in p.sub("internal_power")]
        if not groups:
            inputs = ", ".join(p.name for p in cell.sub("pin") if p.attr("direction") == "input")
            lines.append(f"  {cell.name:16s} none: every edge of {inputs} moves an output in every "
                         "state, so no edge is hidden")
            continue
        per_pin: dict[str, int] = {}
        for pin, when in groups:
            if when:
                per_pin[pin] = per_pin.get(pin, 0) + 1
        lines.append(f"  {cell.name:16s} " + ", ".join(f"{p}: {n} states" for p, n in per_pin.items())
                     + " (+ one unconditional group per pin)")
    return lines


def report(errors: list[TableError], title: str, bounds: dict[str, float],
           scalars: list[tuple[str, float, float]] = (), pairing: Pairing | None = None,
           hidden: list[str] = ()) -> str:
    lines = [title, "", "Median |error| per arc class (ours / shipped - 1, all table points):"]
    med = medians(errors)
    for k, v in med.items():
        verdict = "ok" if v <= bounds[k] else "OVER"
        lines.append(f"  {k:6s} {v*100:6.2f} %  (bound {bounds[k]*100:.0f} %)  {verdict}")
    lines += ["", "Median |error| per cell and arc class (%):",
              f"  {'cell':16s} " + " ".join(f"{k:>7s}" for k in CLASSES)]
    cells = per_cell_medians(errors)
    for cell in dict.fromkeys(e.cell for e in errors):
        row = [f"{cells[(cell, k)] * 100:7.2f}" if (cell, k) in cells else f"{'-':>7s}" for k in CLASSES]
        lines.append(f"  {cell:16s} " + " ".join(row))
    for k in med:
        vals = np.concatenate([e.errors.ravel() for e in errors if e.arc_class == k])
        lines += ["", f"Histogram, {k} ({len(vals)} points, signed error):"] + histogram(vals)
    lines += ["", "Median |error| per arc and class:"]
    for (cell, rel, pin, when, cls), v in per_arc_medians(errors).items():
        w = f' when "{when}"' if when else ""
        arc = f"{pin} hidden" if cls == "hidden" else f"{rel}->{pin}"
        lines.append(f"  {cell:16s} {arc}{w:24s} {cls:6s} {v*100:6.2f} %")
    if pairing is not None:
        lines += ["", f"Shipped arcs whose timing_sense differs from ours: {len(pairing.sense_mismatch)}"]
        lines += [f"  {x}" for x in pairing.sense_mismatch]
        lines += [f"Tables whose index differs from the kit's: {len(pairing.index_mismatch)}"]
        lines += [f"  {x}" for x in pairing.index_mismatch]
        lines += [f"Groups of ours the kit does not ship (not compared): {len(pairing.only_ours)}"]
        lines += [f"  {x}" for x in pairing.only_ours]
    if hidden:
        lines += ["", "Hidden power per cell:"] + list(hidden)
    if scalars:
        lines += ["", f"Leakage (pW; bound {bounds.get('leakage', float('nan')) * 100:.0f} % median over a "
                  "cell's states) and input capacitance (pF, information):"]
        for label, mine, theirs in scalars:
            lines.append(f"  {label:48s} {mine:10.5g} {theirs:10.5g}  {(mine / theirs - 1)*100:+7.2f} %")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("ours")
    p.add_argument("shipped")
    p.add_argument("--title", default="Irva vs the kit's shipped tables")
    p.add_argument("--netlists", choices=sorted(SPEC["shipped"]), default="plain",
                   help="which bounds of the spec: plain or extracted netlists")
    p.add_argument("--out")
    a = p.parse_args(argv)
    bounds = SPEC["shipped"][a.netlists]
    libs = read_pair(Path(a.ours), Path(a.shipped))
    pairing = Pairing([], [], [])
    errors = compare_libraries(*libs, pairing)
    text = report(errors, a.title, bounds, scalar_rows(*libs), pairing, hidden_summary(libs[0]))
    if a.out:
        Path(a.out).write_text(text)
    print(text)
    verdicts = [table_verdicts(errors, bounds), leakage_verdicts(leakage_by_cell(*libs), bounds["leakage"])]
    print("\n".join(v.text for v in verdicts))
    return 0 if all(v.passed for v in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
