"""Strict Liberty checks that OpenSTA does not make (it accepts unknown attributes
silently): attribute names per group from the Liberty reference, table shapes and
index values against their templates, finite numbers, and `function` / `when`
expressions over the cell's own pins.

The cells without logic arcs are held to their kind: a filler (`is_filler_cell`) and a
decap (`is_decap_cell`) have no pin but their supplies, and are not both; an output whose
`function` is a constant (a tie: "1" or "0") has no timing or power group, one whose
function names an input has a timing group; an `inout` pin is a bus holder's
(`driver_type : bus_hold`, the only driver_type Irva writes) and carries no function, an
input's capacitance and its pin-level power groups; a cell none of whose outputs has a
function (a filler, a decap, an antenna diode, a bus holder) is `dont_use` and `dont_touch`,
since a tool must neither map logic onto it nor remove it as logic that drives nothing.
Boolean attributes read `true` or `false`."""
from __future__ import annotations

import itertools
import math
import re
from pathlib import Path

from ..grid import positions, template_points
from ..liberty_parse import Group, LibertySyntaxError, floats, parse

# Attribute names (simple and complex) each group may hold, from the Liberty reference;
# only the groups and attributes a combinational NLDM library uses.
ALLOWED = {
    "library": {
        "comment", "date", "revision", "delay_model", "capacitive_load_unit", "current_unit",
        "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit",
        "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
        "output_threshold_pct_rise", "slew_derate_from_library", "slew_lower_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "default_cell_leakage_power", "default_fanout_load",
        "default_inout_pin_cap", "default_input_pin_cap", "default_leakage_power_density",
        "default_max_transition", "default_output_pin_cap", "default_max_capacitance",
        "default_max_fanout", "nom_process", "nom_temperature", "nom_voltage",
        "default_operating_conditions", "voltage_map", "in_place_swap_mode",
        "default_wire_load", "default_wire_load_mode", "default_wire_load_selection",
        "default_wire_load_area", "default_wire_load_capacitance", "default_wire_load_resistance",
    },
    "operating_conditions": {"process", "temperature", "voltage"},
    "char_config": {"internal_power_calculation"},
    "lu_table_template": {"variable_1", "variable_2", "variable_3", "index_1", "index_2", "index_3"},
    "power_lut_template": {"variable_1", "variable_2", "index_1", "index_2"},
    "cell": {"area", "cell_footprint", "cell_leakage_power", "dont_use", "dont_touch", "is_filler_cell",
             "is_decap_cell"},
    "pg_pin": {"pg_type", "voltage_name"},
    "leakage_power": {"value", "when", "related_pg_pin"},
    "pin": {
        "direction", "function", "capacitance", "rise_capacitance", "fall_capacitance",
        "rise_capacitance_range", "fall_capacitance_range", "max_transition", "max_capacitance",
        "min_capacitance", "related_power_pin", "related_ground_pin", "driver_type",
    },
    "timing": {"related_pin", "timing_sense", "timing_type", "when", "sdf_cond"},
    "internal_power": {"related_pin", "related_pg_pin", "when"},
    "cell_rise": {"index_1", "index_2", "values"},
    "cell_fall": {"index_1", "index_2", "values"},
    "rise_transition": {"index_1", "index_2", "values"},
    "fall_transition": {"index_1", "index_2", "values"},
    "rise_power": {"index_1", "index_2", "values"},
    "fall_power": {"index_1", "index_2", "values"},
}
CHILDREN = {
    "library": {"operating_conditions", "char_config", "lu_table_template", "power_lut_template", "cell"},
    "cell": {"pg_pin", "leakage_power", "pin"},
    "pin": {"timing", "internal_power"},
    "timing": {"cell_rise", "cell_fall", "rise_transition", "fall_transition"},
    "internal_power": {"rise_power", "fall_power"},
}
TIMING_SENSES = {"positive_unate", "negative_unate", "non_unate"}
TIMING_TYPES = {"combinational"}
DELAY_TABLES = ("cell_rise", "cell_fall")  # the tables whose values may be below 0
DIRECTIONS = ("input", "output", "inout")
BOOLEANS = ("dont_use", "dont_touch", "is_filler_cell", "is_decap_cell")  # cell attributes: true or false
DRIVER_TYPES = {"bus_hold"}  # on an inout pin held by a feedback pair; Irva writes no other


class ExprError(ValueError):
    pass


def parse_expr(text: str, names: set[str]):
    """A Liberty Boolean expression -> function(dict name->bool) -> bool.
    Operators: ! and postfix ', * & or juxtaposition for AND, + | for OR, ^ for XOR."""
    toks = re.findall(r"[A-Za-z_][\w\[\]\.]*|[01]|[!'*&+|^()]|\S", text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary():
        t = peek()
        if t is None:
            raise ExprError(f"{text!r}: ends too soon")
        if t == "!":
            take()
            f = primary()
            return postfix(lambda env, f=f: not f(env))
        if t == "(":
            take()
            f = orexpr()
            if take() != ")":
                raise ExprError(f"{text!r}: missing ')'")
            return postfix(f)
        if t in ("0", "1"):
            take()
            return postfix(lambda env, v=(t == "1"): v)
        if re.match(r"[A-Za-z_]", t):
            take()
            if t not in names:
                raise ExprError(f"{text!r}: {t} is not a pin of the cell")
            return postfix(lambda env, n=t: bool(env[n]))
        raise ExprError(f"{text!r}: unexpected {t!r}")

    def postfix(f):
        while peek() == "'":
            take()
            f = (lambda g: lambda env: not g(env))(f)
        return f

    def andexpr():
        f = primary()
        while peek() in ("*", "&") or (peek() is not None and (peek() in ("!", "(", "0", "1")
                                                               or re.match(r"[A-Za-z_]", peek()))):
            if peek() in ("*", "&"):
                take()
            g = primary()
            f = (lambda a, b: lambda env: a(env) and b(env))(f, g)
        return f

    def xorexpr():
        f = andexpr()
        while peek() == "^":
            take()
            g = andexpr()
            f = (lambda a, b: lambda env: a(env) != b(env))(f, g)
        return f

    def orexpr():
        f = xorexpr()
        while peek() in ("+", "|"):
            take()
            g = xorexpr()
            f = (lambda a, b: lambda env: a(env) or b(env))(f, g)
        return f

    f = orexpr()
    if pos != len(toks):
        raise ExprError(f"{text!r}: unexpected {toks[pos]!r}")
    return f


def truth_table(text: str, inputs: list[str]) -> tuple[bool, ...]:
    f = parse_expr(text, set(inputs))
    return tuple(f(dict(zip(inputs, bits))) for bits in itertools.product((False, True), repeat=len(inputs)))


def check_text(text: str, where: str = "") -> list[str]:
    """Problems found in a Liberty text; empty when it is clean."""
    try:
        lib = parse(text)
    except LibertySyntaxError as e:
        return [f"{where}: syntax: {e}"]
    problems: list[str] = []
    _names(lib, problems, where)
    templates = {g.name: g for g in lib.groups if g.type in ("lu_table_template", "power_lut_template")}
    for t in templates.values():
        for k in (1, 2) if t.attr("variable_2") is not None else (1,):
            idx = t.cattr(f"index_{k}")
            if idx is None or not _increasing(idx[0]):
                problems.append(f"{where}: template {t.name}: index_{k} missing or not increasing")
    # the writer marks a library of leakage_power alone (`--scope leakage`) in its comment:
    # its pins carry no capacitance, and it must carry no timing or power table either
    leakage_only = "leakage only" in (lib.attr("comment") or "")
    if not lib.sub("cell"):
        # nothing to check is no clean library: a writer that wrote no cell failed
        problems.append(f"{where}: library {lib.name} holds no cell group")
    for cell in lib.sub("cell"):
        if leakage_only:
            _check_leakage_cell(cell, problems, f"{where}: cell {cell.name}")
        else:
            _check_cell(cell, templates, problems, f"{where}: cell {cell.name}")
    return problems


def _check_leakage_cell(cell: Group, problems: list[str], where: str) -> None:
    pins = {p.name: p for p in cell.sub("pin")}
    _number(cell.attr("area"), "area", problems, where, positive=True)
    _number(cell.attr("cell_leakage_power"), "cell_leakage_power", problems, where)
    # a state per level of the pins a source holds (inputs, a bus holder's inout pin); a
    # cell with none (a tie, a decap, a filler) has one state, its cell_leakage_power
    held = [n for n, p in pins.items() if p.attr("direction") in ("input", "inout")]
    if held and not cell.sub("leakage_power"):
        problems.append(f"{where}: a leakage-only library's cell without leakage_power")
    for lk in cell.sub("leakage_power"):
        _number(lk.attr("value"), "leakage_power value", problems, where)
        _expr(lk.attr("when"), set(pins), problems, f"{where}: leakage_power")
    for n, p in pins.items():
        extra = [g.type for g in p.groups] + [a for a in ("capacitance", "max_capacitance")
                                              if p.attr(a) is not None]
        if extra:
            problems.append(f"{where}: pin {n} of a leakage-only library carries {', '.join(extra)}")


def check_file(path: str | Path) -> list[str]:
    return check_text(Path(path).read_text(), Path(path).name)


def _names(g: Group, problems: list[str], where: str) -> None:
    allowed = ALLOWED.get(g.type)
    if allowed is None:
        problems.append(f"{where}: line {g.line}: group {g.type} is not one Irva writes")
        return
    for name, _, line in g.attributes + [(n, a, l) for n, a, l in g.complex]:
        if name not in allowed:
            problems.append(f"{where}: line {line}: {g.type} has unknown attribute {name}")
    seen = set()
    for name, _, line in g.attributes:
        if name in seen:
            problems.append(f"{where}: line {line}: {g.type} repeats attribute {name}")
        seen.add(name)
    for sub in g.groups:
        if sub.type not in CHILDREN.get(g.type, set()):
            problems.append(f"{where}: line {sub.line}: {sub.type} may not sit in {g.type}")
        else:
            _names(sub, problems, where)


def _increasing(text: str) -> bool:
    try:
        v = floats(text)
    except LibertySyntaxError:
        return False
    return len(v) > 0 and all(b > a for a, b in zip(v, v[1:]))


def _number(text, what, problems, where, positive=False) -> float | None:
    try:
        v = float(text)
    except (TypeError, ValueError):
        problems.append(f"{where}: {what} is not a number: {text!r}")
        return None
    if not math.isfinite(v) or v < 0 or (positive and v == 0):
        problems.append(f"{where}: {what} = {v} is out of range")
    return v


def _check_cell(cell: Group, templates: dict, problems: list[str], where: str) -> None:
    pins = {p.name: p for p in cell.sub("pin")}
    inputs = [n for n, p in pins.items() if p.attr("direction") == "input"]
    inouts = [n for n, p in pins.items() if p.attr("direction") == "inout"]
    driven = inputs + inouts  # the pins a source outside the cell drives
    for n, p in pins.items():
        if p.attr("direction") not in DIRECTIONS:
            problems.append(f"{where}: pin {n}: direction {p.attr('direction')!r}")
    _number(cell.attr("area"), "area", problems, where, positive=True)
    _number(cell.attr("cell_leakage_power"), "cell_leakage_power", problems, where)
    _kind(cell, pins, problems, where)
    pg = {g.name for g in cell.sub("pg_pin")}
    for lk in cell.sub("leakage_power"):
        _number(lk.attr("value"), "leakage_power value", problems, where)
        _expr(lk.attr("when"), set(pins), problems, f"{where}: leakage_power")
    for n in driven:
        p = pins[n]
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            _number(p.attr(a), f"pin {n} {a}", problems, where, positive=True)
        if p.sub("timing"):
            problems.append(f"{where}: {p.attr('direction')} {n} has a timing group")
        for ip in p.sub("internal_power"):  # hidden power: no related_pin, 1-D tables
            w = f"{where}: pin {n} hidden internal_power when {ip.attr('when')}"
            if ip.attr("related_pin") is not None:
                problems.append(f"{w}: related_pin on an {p.attr('direction')}'s internal_power")
            if ip.attr("related_pg_pin") is not None and ip.attr("related_pg_pin") not in pg:
                problems.append(f"{w}: related_pg_pin is not a pg_pin")
            _expr(ip.attr("when"), set(driven) - {n}, problems, w)
            if {g.type for g in ip.groups} != {"rise_power", "fall_power"}:
                problems.append(f"{w}: tables {sorted(g.type for g in ip.groups)}")
            for g in ip.groups:
                tmpl = templates.get(g.name)
                if tmpl is not None and tmpl.attr("variable_2") is not None:
                    problems.append(f"{w} {g.type}: template {g.name} is not 1-D")
                _table(g, templates, problems, f"{w} {g.type}", allow_negative=True)
        _disjoint_pin_groups(n, p.sub("internal_power"), [x for x in driven if x != n], problems, where)
    for n, p in pins.items():
        for a in ("related_power_pin", "related_ground_pin"):
            if p.attr(a) is not None and p.attr(a) not in pg:
                problems.append(f"{where}: pin {n}: {a} {p.attr(a)} is not a pg_pin")
        _driver_type(n, p, problems, where)
        if p.attr("direction") == "inout" and p.attr("function") is not None:
            problems.append(f"{where}: inout {n} has a function {p.attr('function')!r}: a bus holder's pin is "
                            "driven from outside, the cell only holds it")
        if p.attr("direction") != "output":
            continue
        if p.attr("function") is None:
            problems.append(f"{where}: output {n} has no function")
            constant = False
        else:
            _expr(p.attr("function"), set(inputs), problems, f"{where}: pin {n} function")
            constant = _constant(p.attr("function"))
        if constant:  # a tie: nothing switches it, so it has no table and no load to end one at
            extra = sorted({g.type for g in p.groups})
            if extra:
                problems.append(f"{where}: output {n} of the constant function {p.attr('function')!r} has "
                                f"{' and '.join(extra)} groups: no edge of any pin moves it")
            if p.attr("max_capacitance") is not None:
                _number(p.attr("max_capacitance"), f"pin {n} max_capacitance", problems, where, positive=True)
            continue
        if p.attr("function") is not None and not p.sub("timing"):
            problems.append(f"{where}: output {n} of function {p.attr('function')!r} has no timing group")
        # the load a tool may put on the output: without it, nothing says where the
        # tables end (the check of the tables' last load against it could not be made)
        if p.attr("max_capacitance") is None:
            problems.append(f"{where}: output {n} has no max_capacitance")
        else:
            _number(p.attr("max_capacitance"), f"pin {n} max_capacitance", problems, where, positive=True)
        for t in p.sub("timing"):
            w = f"{where}: pin {n} timing from {t.attr('related_pin')}"
            if t.attr("related_pin") not in inputs:
                problems.append(f"{w}: related_pin is not an input")
            if t.attr("timing_sense") not in TIMING_SENSES:
                problems.append(f"{w}: timing_sense {t.attr('timing_sense')!r}")
            if t.attr("timing_type") not in TIMING_TYPES:
                problems.append(f"{w}: timing_type {t.attr('timing_type')!r}")
            if (t.attr("when") is None) != (t.attr("sdf_cond") is None):
                problems.append(f"{w}: when and sdf_cond come together")
            _expr(t.attr("when"), set(inputs), problems, w)
            kinds = {g.type for g in t.groups}
            if kinds != {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}:
                problems.append(f"{w}: tables {sorted(kinds)}")
            for g in t.groups:
                # a delay may be below 0: a slow input edge at a light load on a fast corner
                # (ff 1.65 V -40 C, sf) lets the output cross its threshold before the input
                # crosses its own; a transition never is
                _table(g, templates, problems, f"{w} {g.type}", allow_negative=g.type in DELAY_TABLES)
                _within_max_capacitance(g, p, templates, problems, f"{w} {g.type}")
        for ip in p.sub("internal_power"):
            w = f"{where}: pin {n} internal_power from {ip.attr('related_pin')}"
            if ip.attr("related_pin") not in inputs:
                problems.append(f"{w}: related_pin is not an input")
            if ip.attr("related_pg_pin") is not None and ip.attr("related_pg_pin") not in pg:
                problems.append(f"{w}: related_pg_pin is not a pg_pin")
            _expr(ip.attr("when"), set(inputs), problems, w)
            for g in ip.groups:
                _table(g, templates, problems, f"{w} {g.type}", allow_negative=True)


def _constant(function: str) -> bool:
    """Whether a `function` names no pin: a constant ("1", "0", "!0" ...)."""
    return not re.search(r"[A-Za-z_]", function)


def _kind(cell: Group, pins: dict[str, Group], problems: list[str], where: str) -> None:
    """The cell attributes of the cells without logic arcs: booleans read true or false; a
    filler or a decap has no pin but its supplies (pg_pin), and is not both; a cell none
    of whose outputs has a function is dont_use and dont_touch."""
    flags = {}
    for a in BOOLEANS:
        v = cell.attr(a)
        if v is not None and v not in ("true", "false"):
            problems.append(f"{where}: {a} is {v!r}, not true or false")
        flags[a] = v == "true"
    for a, what in (("is_filler_cell", "a filler"), ("is_decap_cell", "a decap")):
        if flags[a] and pins:
            problems.append(f"{where}: {a} on a cell with pins {', '.join(pins)}: {what} has no pin but its "
                            "supplies")
    if flags["is_filler_cell"] and flags["is_decap_cell"]:
        problems.append(f"{where}: is_filler_cell and is_decap_cell both true: a filler holds no device, a "
                        "decap does")
    if not any(p.attr("direction") == "output" and p.attr("function") is not None for p in pins.values()):
        for a in ("dont_use", "dont_touch"):
            if not flags[a]:
                problems.append(f"{where}: no output has a function, and {a} is not true: a tool would "
                                + ("map logic onto a cell that has none" if a == "dont_use" else
                                   "remove it as logic that drives nothing"))


def _driver_type(name: str, pin: Group, problems: list[str], where: str) -> None:
    """driver_type bus_hold on an inout pin, and an inout pin only with it: Irva writes an
    inout pin for a bus holder alone, and no other driver_type."""
    kind, direction = pin.attr("driver_type"), pin.attr("direction")
    if kind is not None and kind not in DRIVER_TYPES:
        problems.append(f"{where}: pin {name}: driver_type {kind!r} (Irva writes bus_hold alone)")
    elif kind is not None and direction != "inout":
        problems.append(f"{where}: {direction} {name} has driver_type {kind}: a bus holder's pin is inout")
    if direction == "inout" and kind is None:
        problems.append(f"{where}: inout {name} has no driver_type bus_hold: Irva writes an inout pin for a "
                        "bus holder alone")


def _disjoint_pin_groups(pin: str, groups: list[Group], others: list[str], problems: list[str],
                         where: str) -> None:
    """An input's internal_power groups share no side-input state: OpenSTA adds every one
    whose `when` holds (one without `when` always) to each edge of the pin, so two that
    hold together count the same edge twice."""
    if len(groups) < 2:
        return
    whens = [g.attr("when") for g in groups]
    if None in whens:
        problems.append(f"{where}: pin {pin}: an internal_power group without when beside "
                        f"{len(groups) - 1} others: its states are counted twice")
        return
    try:
        exprs = [parse_expr(w, set(others)) for w in whens]
    except ExprError:
        return  # reported by _expr
    for bits in itertools.product((False, True), repeat=len(others)):
        env = dict(zip(others, bits))
        held = [w for w, e in zip(whens, exprs) if e(env)]
        if len(held) > 1:
            state = " ".join(f"{k}={int(v)}" for k, v in env.items())
            problems.append(f"{where}: pin {pin}: internal_power groups {', '.join(repr(w) for w in held)} "
                            f"both hold at {state}: that edge is counted twice")
            return


def _within_max_capacitance(g: Group, pin: Group, templates: dict, problems: list[str], where: str) -> None:
    """max_capacitance must be the table's last load, so nothing is extrapolated: its own
    index_2, or else its template's (a pin without a max_capacitance, or with one that is
    no number, is reported by _check_cell; a table of no load axis has no last load)."""
    own, cap = g.cattr("index_2"), pin.attr("max_capacitance")
    if own is None and g.name in templates:
        own = templates[g.name].cattr("index_2")
    if own is None or cap is None:
        return
    try:
        value = float(cap)
    except ValueError:
        return
    if abs(floats(own[0])[-1] - value) > 1e-9 * max(1.0, value):
        problems.append(f"{where}: max_capacitance {cap} is not the last index_2 {floats(own[0])[-1]:g}")


def _expr(text, names, problems, where):
    if text is None:
        return
    try:
        parse_expr(text, names)
    except ExprError as e:
        problems.append(f"{where}: {e}")


def _table(g: Group, templates: dict, problems: list[str], where: str, allow_negative=False) -> None:
    """Shape against the table's own index, or else the template's. An own index must
    increase and hold every point of the template's (index_2 as scaled by the drive,
    its first, near-zero load kept): a refined table adds points, never drops one."""
    t = templates.get(g.name)
    if t is None:
        problems.append(f"{where}: template {g.name!r} is not defined")
        return
    idx = []
    for k in (1, 2):
        own = g.cattr(f"index_{k}")
        tmpl = t.cattr(f"index_{k}")
        if tmpl is None:
            if own is not None:
                problems.append(f"{where}: index_{k} on a template without it")
            continue
        tmpl = floats(tmpl[0])
        if own is None:
            idx.append(len(tmpl))
            continue
        mine = floats(own[0])
        if not _increasing(own[0]) or min(mine) < 0:
            problems.append(f"{where}: index_{k} does not increase from 0 or more")
        try:
            positions(mine, template_points(tmpl, mine, scaled=k == 2))
        except ValueError:
            problems.append(f"{where}: index_{k} lacks a point of template {g.name}")
        idx.append(len(mine))
    rows = g.cattr("values")
    if rows is None:
        problems.append(f"{where}: no values")
        return
    try:
        vals = [floats(r) for r in rows]
    except LibertySyntaxError as e:
        problems.append(f"{where}: {e}")
        return
    shape = (idx[0], idx[1]) if len(idx) == 2 else (1, idx[0])
    if len(vals) != shape[0] or any(len(r) != shape[1] for r in vals):
        problems.append(f"{where}: values are not {shape[0]}x{shape[1]}")
    for r in vals:
        for v in r:
            if not math.isfinite(v) or (v < 0 and not allow_negative):
                problems.append(f"{where}: value {v} out of range")
                return
