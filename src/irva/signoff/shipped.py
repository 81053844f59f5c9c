"""Irva's tables against the kit's shipped tables (sign-off check 3).

Every timing and internal_power group the kit ships for a cell must be found in ours,
with the same timing_sense: it pairs with our group of the same pin, related_pin and
timing_type that stands for the same side-input states (those its `when` admits, all
for a group without one, in which the arc switches the output), the one whose `when`
is the same Boolean function first; a kit group no group of ours stands for the same
states as is an error naming it. The kit may write an arc that one state sensitises
both unconditional and with a `when` (a21o_2's A1->X `when "!B1"`), where Irva writes
it unconditional only: both of the kit's pair with it. Groups of ours the kit does not
ship (Irva splits some arcs into more states) are listed, not compared. Hidden power
(internal_power on an input pin) pairs the same way, its states those in which the
edge switches no output; where ours writes apart the states of one kit group (Irva
never writes a pin-level group that overlaps another), the kit's pairs with the mean of
ours over them (`mean_group`). Irva's input-stage group (the states in which the pin's
edge switches an output) has no kit counterpart and is listed. Every table point gives a relative error
(ours/shipped - 1); errors are grouped by arc class: delay (cell_rise, cell_fall),
slew (rise_transition, fall_transition), internal power (rise_power, fall_power of
arcs) and hidden power. The tables' index values are compared too: ours are derived
(the template's, scaled by the drive Irva finds in the netlist), the kit's are read
only here.

What cannot be compared fails, with an error naming the cell: a pin, a table or a
leakage state the kit ships that ours lacks, a table of ours the kit's group lacks,
tables over other axes, a table none of whose kit points lies in our index. A
timing_sense that differs from the kit's fails the command line's verdict
(`pairing_verdict`). A table whose index lacks some kit point is compared by
interpolating ours at the kit's points inside our index, and listed as a note.

The cells without logic arcs: a pin-level internal_power group of an input or an inout
pin (the antenna's A, the bus holder's SH) is hidden power, as every pin-level group is:
no edge of the pin moves an output (those cells have none). A cell of one input state
(no pin a source drives: a tie, a decap, a filler), for which the kit writes no
leakage_power group, is compared by its cell_leakage_power. Where the kit's leakage is
0 (the fillers) no relative error can be formed: ours must be within spec.toml's
absolute `leakage_zero` of it, 0, so exactly 0 (a cell without devices draws nothing).
Pin capacitance (capacitance, rise and fall, and their ranges) is compared and reported
(`scalar_rows`), not gated: spec.toml has no capacitance bound against the kit.
"""
from __future__ import annotations

import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .gates import Verdict, clean_gate, each_gate, leakage_gate, median_gate, zero_gate
from .liberty_check import parse_expr
from .spec import SPEC
from ..errors import IrvaError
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
    index_mismatch: list[str]  # tables whose index lacks a kit point: compared by interpolation


def pairing_verdict(pairing: Pairing) -> Verdict:
    """No shipped arc whose timing_sense differs from ours. Tables compared by
    interpolation (`index_mismatch`) and groups only ours has are notes, not failures."""
    return clean_gate(pairing.sense_mismatch, "timing_sense against the kit's")


def stands_for(cell: Group, pin: str, related: str, when: str | None, hidden: bool = False) -> frozenset:
    """The full side-input states (assignments of the inputs other than `related`, in
    pin order) a group of `cell` stands for: every one its `when` admits (every one,
    for a group without `when`) in which an edge of `related` switches `pin` or, for
    hidden power (`hidden`, `pin` the input itself), switches no output, as the cell's
    `function`s say. A `when` may name outputs where they do not move with the edge;
    one that holds on one side of the edge only, or names the related pin, is an error."""
    inputs = driven(cell)
    others = [n for n in inputs if n != related]
    functions = {p.name: parse_expr(p.attr("function"), set(inputs))
                 for p in cell.sub("pin") if p.attr("direction") == "output" and p.attr("function")}
    cond = parse_expr(when, set(others) | set(functions)) if when else None
    found = []
    for bits in itertools.product((False, True), repeat=len(others)):
        side = dict(zip(others, bits))
        ends = [{**side, related: r} for r in (False, True)]
        for env in ends:
            env.update({o: f(env) for o, f in functions.items()})
        switched = {o for o in functions if ends[0][o] != ends[1][o]}
        if cond is not None:
            holds = {cond(env) for env in ends}
            if len(holds) != 1:
                raise IrvaError(cell.name, "shipped", f"when {when!r} of {related}->{pin} holds on one "
                                "side of the edge only")
            if not holds.pop():
                continue
        if (not switched) if hidden else (pin in switched):
            found.append(bits)
    return frozenset(found)


def driven(cell: Group) -> list[str]:
    """The pins a source outside the cell drives: its inputs and inout pins (a bus
    holder's), in pin order."""
    return [p.name for p in cell.sub("pin") if p.attr("direction") in ("input", "inout")]


def pair_groups(ours: Group, shipped: Group, pin: str, kind: str, hidden: bool
                ) -> list[tuple[Group, Group]]:
    """(ours, the kit's) for every `kind` group the kit ships on `pin`: the kit's group
    pairs with the group of ours of the same related_pin and timing_type that stands for
    the same side-input states (`stands_for`), the one with the same `when` (as a Boolean
    function) first; several of the kit's may pair with one of ours (the kit writes
    a21o_2's A1->X, which one state sensitises, both unconditional and `when "!B1"`).
    Raises IrvaError naming a kit group no group of ours stands for the same states as, or
    the pin where one library lacks it."""
    def key(g: Group):
        related = pin if hidden else g.attr("related_pin")
        ttype = g.attr("timing_type") or ("combinational" if g.type == "timing" else None)  # the default
        return (related, ttype, stands_for(ours, pin, related, g.attr("when"), hidden))

    def admits(g: Group):  # the input states its `when` holds in, outputs set by the functions
        return _leakage_minterms(ours, g.attr("when")) if g.attr("when") else None

    for lib, whose in ((ours, "ours"), (shipped, "the kit's")):
        if len(lib.sub("pin", pin)) != 1:
            raise IrvaError(ours.name, "shipped", f"{whose} cell has {len(lib.sub('pin', pin))} pins {pin}")
    mine = [(g, key(g), admits(g)) for g in ours.one("pin", pin).sub(kind)]
    out = []
    for ref in shipped.one("pin", pin).sub(kind):
        k, table = key(ref), admits(ref)
        same = [m for m in mine if m[1] == k]
        if not same and hidden:
            parts = [(g, st) for g, (rel, _, st), _ in mine if rel == k[0] and st and st <= k[2]]
            if parts and frozenset().union(*(st for _, st in parts)) == k[2]:
                out.append((mean_group([(g, len(st)) for g, st in parts]), ref))
                continue
        if not same:
            raise IrvaError(ours.name, "shipped", f"ours has no {_label(ours.name, pin, kind, ref)} that the "
                            "kit ships")
        out.append((next((g for g, _, t in same if t == table), same[0][0]), ref))
    return out


def mean_group(parts: list[tuple[Group, int]]) -> Group:
    """One group standing for the states of `parts` (our groups, each with the number of
    full states it stands for), its tables their mean weighted by those numbers: the kit
    writes one pin-level group over hidden states that ours writes apart (mux2's S,
    unconditional in the kit, `when "(A0 * A1)"` and `"(!A0 * !A1)"` in ours, which never
    write a pin-level group beside others that it overlaps)."""
    first = parts[0][0]
    weights = np.array([n for _, n in parts], dtype=float)
    tables = []
    for t in first.groups:
        idx = t.cattr("index_1")
        if any(g.one(t.type).cattr("index_1") != idx for g, _ in parts):
            raise IrvaError("-", "shipped", f"pin-level groups {[g.attr('when') for g, _ in parts]} differ "
                            f"in index: their mean cannot be taken")
        values = np.average([np.array(table_values(g.one(t.type))) for g, _ in parts], axis=0, weights=weights)
        rows = [", ".join(f"{v:.6g}" for v in row) for row in values]
        tables.append(Group(t.type, list(t.args), t.line, [], [("index_1", idx, t.line), ("values", rows, t.line)]))
    when = " + ".join(g.attr("when") for g, _ in parts)
    return Group("internal_power", [], first.line, [("when", when, first.line)], [], tables)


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


def interpolated_at_kit_points(table: Group, theirs: Group) -> tuple[np.ndarray, np.ndarray]:
    """Our table linearly interpolated (bilinearly, on two axes) at the kit's index points,
    and which of them lie inside our index on every axis (the others are not compared):
    for a table whose index lacks a kit point (the kit's nor2_2 tables are on the x1 loads,
    ours on its derived drive's, x2)."""
    from scipy.interpolate import RegularGridInterpolator

    axes = [k for k in ("index_1", "index_2") if table.cattr(k) is not None]
    ours = [np.array(floats(table.cattr(k)[0])) for k in axes]
    kit = [np.array(floats(theirs.cattr(k)[0])) for k in axes]
    values = np.array(table_values(table)).reshape([len(a) for a in ours])
    grid = np.array(np.meshgrid(*kit, indexing="ij"))  # axis, kit point...
    inside = np.all([(g >= a[0]) & (g <= a[-1]) for g, a in zip(grid, ours)], axis=0)
    at = np.moveaxis(grid, 0, -1)
    out = np.full(inside.shape, np.nan)
    out[inside] = RegularGridInterpolator(ours, values, method="linear")(at[inside])
    return out, inside


def at_kit_points(table: Group, where: tuple[np.ndarray, ...]) -> np.ndarray:
    """Our table's values at the kit's index points."""
    values = np.array(table_values(table))
    if len(where) == 1:
        return values.reshape(-1)[where[0]]
    return values[np.ix_(*where)]


def _same_kinds(ours: Group, g: Group, ref: Group, pin: str, kind: str) -> None:
    """The table kinds of a paired group are the same in ours and in the kit's, each
    once; anything else cannot be compared and is an error naming it."""
    mine, theirs = [t.type for t in g.groups], [t.type for t in ref.groups]
    what = _label(ours.name, pin, kind, ref)
    for k in dict.fromkeys(mine + theirs):
        if mine.count(k) != theirs.count(k) or mine.count(k) > 1:
            raise IrvaError(ours.name, "shipped", f"{what}: {k}: ours has {mine.count(k)}, the kit "
                            f"{theirs.count(k)}; the table cannot be compared")


def _axes(ours: Group, table: Group, theirs: Group, what: str) -> None:
    """Our table and the kit's over the same axes, each with values."""
    for k in ("index_1", "index_2"):
        if (table.cattr(k) is None) != (theirs.cattr(k) is None):
            only = "the kit" if table.cattr(k) is None else "ours"
            raise IrvaError(ours.name, "shipped", f"{what}: {k} in {only} only; tables over other axes "
                            "cannot be compared")
    for values, whose in ((table.cattr("values"), "ours"), (theirs.cattr("values"), "the kit")):
        if values is None:
            raise IrvaError(ours.name, "shipped", f"{what}: no values in {whose}")


def compare_cell(ours: Group, shipped: Group, pairing: Pairing | None = None) -> list[TableError]:
    """Table errors of every group the kit ships for this cell (`pair_groups`). Raises
    IrvaError when the kit ships a group no group of ours stands for the same states as,
    and for anything else of the kit's that cannot be compared (a pin, a kind
    of group or a table ours lacks, a table ours has and the kit's group lacks, tables
    over other axes or none of whose kit points lies in ours)."""
    pairing = pairing if pairing is not None else Pairing([], [], [])
    out = []
    mine = {p.name for p in ours.sub("pin")}
    for kit_pin in shipped.sub("pin"):
        if kit_pin.name not in mine and (kit_pin.sub("timing") or kit_pin.sub("internal_power")):
            raise IrvaError(ours.name, "shipped", f"the kit ships groups on pin {kit_pin.name}, which ours "
                            "lacks: they cannot be compared")
    for pin in ours.sub("pin"):
        hidden = pin.attr("direction") in ("input", "inout")  # pin-level groups: hidden power
        kinds = ("internal_power",) if hidden else ("timing", "internal_power")
        kit_pin = shipped.sub("pin", pin.name)
        others = {g.type for p in kit_pin for g in p.groups if g.type not in kinds}
        if others & {"timing", "internal_power"}:
            raise IrvaError(ours.name, "shipped", f"the kit ships {', '.join(sorted(others))} groups on "
                            f"{pin.attr('direction')} pin {pin.name}, which this comparison does not read")
        for kind in kinds:
            paired = pair_groups(ours, shipped, pin.name, kind, hidden)
            for g, ref in paired:
                if kind == "timing" and g.attr("timing_sense") != ref.attr("timing_sense"):
                    pairing.sense_mismatch.append(f"{_label(ours.name, pin.name, kind, ref)}: ours "
                                                  f"{g.attr('timing_sense')}, kit {ref.attr('timing_sense')}")
                _same_kinds(ours, g, ref, pin.name, kind)
                for table in g.groups:
                    theirs = ref.one(table.type)
                    _axes(ours, table, theirs, f"{_label(ours.name, pin.name, kind, g)} {table.type}")
                    where = kit_points(table, theirs)
                    kit_values = np.array(table_values(theirs))
                    if where is None:
                        values, inside = interpolated_at_kit_points(table, theirs)
                        kit_values = kit_values.reshape(inside.shape)
                        what = f"{_label(ours.name, pin.name, kind, g)} {table.type}"
                        if not inside.any():
                            raise IrvaError(ours.name, "shipped", f"{what}: no point of the kit's index lies "
                                            "inside ours; the table cannot be compared")
                        pairing.index_mismatch.append(f"{what}: ours interpolated at {int(inside.sum())} of the "
                                                      f"kit's {inside.size} points (the rest lie outside ours)")
                        errors = values[inside] / kit_values[inside] - 1.0
                    else:
                        errors = at_kit_points(table, where).reshape(kit_values.shape) / kit_values - 1.0
                    out.append(TableError(ours.name, pin.name, g.attr("related_pin"), g.attr("when"),
                                          table.type, errors, hidden))
            done = {id(g) for g, _ in paired}
            pairing.only_ours += [_label(ours.name, pin.name, kind, g) for g in pin.sub(kind)
                                  if id(g) not in done]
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


CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")


def capacitance_rows(cell: Group, kit_cell: Group) -> list[tuple[str, float, float]]:
    """Pin capacitance, ours against the kit's, of every pin a source drives (input or
    inout) where both write it: capacitance, rise and fall, and each range's ends (pF).
    Information: spec.toml has no bound for it."""
    rows = []
    for pin in (p for p in cell.sub("pin") if p.attr("direction") in ("input", "inout")):
        theirs = kit_cell.sub("pin", pin.name)
        if len(theirs) != 1:
            continue
        for a in CAPACITANCES:
            if pin.attr(a) is not None and theirs[0].attr(a) is not None:
                rows.append((f"{cell.name} {pin.name} {a}", float(pin.attr(a)), float(theirs[0].attr(a))))
        for a in RANGES:
            mine, kit = pin.cattr(a), theirs[0].cattr(a)
            if mine is not None and kit is not None and len(mine) == len(kit) == 2:
                rows += [(f"{cell.name} {pin.name} {a} {end}", float(x), float(y))
                         for end, x, y in zip(("min", "max"), mine, kit)]
    return rows


def scalar_rows(mine: Group, ref: Group) -> list[tuple[str, float, float]]:
    """Leakage and pin capacitance, ours against shipped: (label, ours, shipped)."""
    rows = []
    for cell in kit_cells(mine, ref):
        rc = ref.one("cell", cell.name)
        rows.append((f"{cell.name} cell_leakage_power", float(cell.attr("cell_leakage_power")),
                     float(rc.attr("cell_leakage_power"))))
        rows += [(f"{cell.name} leakage_power when {w}", a, b)
                 for w, a, b in leakage_pairs(cell, rc) if w != "cell_leakage_power"]
        rows += capacitance_rows(cell, rc)
    return rows


def _leakage_minterms(cell: Group, when: str) -> frozenset:
    """The input states (outputs set by the cell's functions) where `when` holds; the
    inputs are the pins a source drives (`driven`: an inout pin too)."""
    inputs = driven(cell)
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
    states is paired with the mean of ours over them. A kit state that pairs with none
    of ours is an error naming the cell and the state. A cell of one input state (no
    pin a source drives: a tie, a decap, a filler) for which the kit writes no
    leakage_power with `when` pairs its cell_leakage_power ("cell_leakage_power", ours,
    the kit's): the mean of its one state is that state."""
    if not driven(cell) and not any(g.attr("when") for g in shipped.sub("leakage_power")):
        return [("cell_leakage_power", _leakage_value(cell), _leakage_value(shipped))]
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
        else:
            why = ("it holds in no input state" if not states else
                   f"ours has no leakage_power state for {len([s for s in states if s not in single])} of "
                   f"the {len(states)} input states it holds in")
            raise IrvaError(cell.name, "shipped leakage", f"the kit's leakage_power when \"{g.attr('when')}\" "
                            f"pairs with no state of ours: {why}")
    return out


def _leakage_value(cell: Group) -> float:
    """A cell's cell_leakage_power; missing or no number is the comparison's refusal."""
    try:
        return float(cell.attr("cell_leakage_power"))
    except (TypeError, ValueError):
        raise IrvaError(cell.name, "shipped leakage", f"cell_leakage_power is "
                        f"{cell.attr('cell_leakage_power')!r}, not a number") from None


def leakage_items(cell: str, ours: list[float], kit: list[float], bounds: dict,
                  what: str | None = None) -> dict[str, Verdict]:
    """The leakage gates of one cell, by name: the median |ours / kit - 1| over the
    states whose kit leakage is not 0 ("leakage", bound `bounds["leakage"]`, its text
    opening with `what`, "<cell> leakage" where not given), and where the kit's is 0 (a
    filler), |ours| within `bounds["leakage_zero"]` ("leakage of zero")."""
    zero = [k for k, v in enumerate(kit) if v == 0]
    rest = [k for k in range(len(kit)) if k not in zero]
    items = {}
    if rest:
        items["leakage"] = leakage_gate([ours[k] for k in rest], [kit[k] for k in rest], bounds["leakage"],
                                        what or f"{cell} leakage")
    if zero:
        items["leakage of zero"] = zero_gate([ours[k] for k in zero], bounds["leakage_zero"],
                                             f"{cell} leakage of zero", [f"state {k}" for k in zero])
    return items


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


def table_items(errors: list[TableError], bounds: dict) -> dict[str, Verdict]:
    """The median |error| within its class's bound over all points of each arc class,
    over each cell's points of each class, and over each delay and slew table alone:
    one gate each, by name."""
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
    return items


def table_verdicts(errors: list[TableError], bounds: dict) -> Verdict:
    """Every gate of `table_items` passes."""
    return each_gate(table_items(errors, bounds), "shipped tables")


def leakage_by_cell(mine: Group, ref: Group) -> dict[str, tuple[list[float], list[float]]]:
    """Per kit cell: ours and the kit's leakage_power of every state the kit ships, pW."""
    out = {}
    for cell in kit_cells(mine, ref):
        pairs = leakage_pairs(cell, ref.one("cell", cell.name))
        out[cell.name] = ([a for _, a, _ in pairs], [b for _, _, b in pairs])
    return out


def leakage_verdicts(pairs: dict[str, tuple[list[float], list[float]]], bound: float,
                     zero: float = SPEC["shipped"]["plain"]["leakage_zero"]) -> Verdict:
    """Each cell's median |ours / shipped - 1| over its states within `bound`; where the
    kit's leakage is 0, |ours| within `zero` (`leakage_items`)."""
    items = {}
    for cell, (ours, shipped) in pairs.items():
        mine = leakage_items(cell, ours, shipped, {"leakage": bound, "leakage_zero": zero}, cell)
        items[cell] = mine["leakage"] if list(mine) == ["leakage"] else each_gate(mine, cell)
    return each_gate(items, "shipped leakage")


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
    """Per cell: its pin-level internal_power groups (hidden power, and an input stage's
    energy on the edges that move an output), or why it has none."""
    lines = []
    for cell in mine.sub("cell"):
        inputs = [p for p in cell.sub("pin") if p.attr("direction") in ("input", "inout")]
        if not inputs:
            lines.append(f"  {cell.name:16s} none: no pin a source drives")
            continue
        if not any(p.sub("internal_power") for p in inputs):
            names = ", ".join(p.name for p in inputs)
            lines.append(f"  {cell.name:16s} none: every edge of {names} moves an output in every "
                         "state, so no edge is hidden")
            continue
        parts = []
        for p in (p for p in inputs if p.sub("internal_power")):
            n_hidden = sum(1 for g in p.sub("internal_power")
                           if stands_for(cell, p.name, p.name, g.attr("when"), hidden=True))
            stage = len(p.sub("internal_power")) - n_hidden
            parts.append(f"{p.name}: {n_hidden} hidden" + (f" + {stage} input stage" if stage else ""))
        lines.append(f"  {cell.name:16s} " + ", ".join(parts))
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
        lines += [f"Tables whose index lacks a point of the kit's, compared by interpolating ours at the kit's "
                  f"points inside our index: {len(pairing.index_mismatch)}"]
        lines += [f"  {x}" for x in pairing.index_mismatch]
        lines += [f"Groups of ours the kit does not ship (not compared): {len(pairing.only_ours)}"]
        lines += [f"  {x}" for x in pairing.only_ours]
    if hidden:
        lines += ["", "Hidden power per cell:"] + list(hidden)
    if scalars:
        lines += ["", f"Leakage (pW; bound {bounds.get('leakage', float('nan')) * 100:.0f} % median over a "
                  "cell's states; against a kit leakage of 0, ours exactly 0) and pin capacitance (pF, "
                  "information: spec.toml has no bound for it):"]
        for label, mine, theirs in scalars:
            off = f"{(mine / theirs - 1)*100:+7.2f} %" if theirs else ("  exact" if mine == 0 else "  not 0")
            lines.append(f"  {label:48s} {mine:10.5g} {theirs:10.5g}  {off}")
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
    verdicts = [table_verdicts(errors, bounds), leakage_verdicts(leakage_by_cell(*libs), bounds["leakage"]),
                pairing_verdict(pairing)]
    print("\n".join(v.text for v in verdicts))
    return 0 if all(v.passed for v in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
