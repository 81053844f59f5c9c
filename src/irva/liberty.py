"""Liberty writer: one library file per cell and corner, and the merge of such files."""
from __future__ import annotations

import os
import re
from datetime import date
from pathlib import Path

import numpy as np

from .characterize import POWER_TABLES, TABLES, CellCharacterization
from .errors import IrvaError
from .footprint import arcless_footprint, cell_footprint
from .grid import positions, template_points
from .kit import Corner, Header
from .liberty_parse import Group, LibertySyntaxError, floats, parse
from .measure.arcless import ArclessCharacterization
from .paths import read_input

INDENT = "  "


def library_name(corner: Corner, scope: str = "full") -> str:
    return f"irva_{corner.tag}" + ("" if scope == "full" else f"_{scope}")


def cell_file_name(cell: str, corner: Corner, scope: str = "full") -> str:
    return f"{cell}__{corner.tag}" + ("" if scope == "full" else f"_{scope}") + ".lib"


def _num(x: float) -> str:
    return f"{x:.6g}"


def _row(values) -> str:
    return '"' + ", ".join(_num(v) for v in values) + '"'


def _table(kind: str, template: str, values: np.ndarray, ind: str, index_1: list[float],
           index_2: list[float] | None = None) -> list[str]:
    """A table group; a 1-D table (no `index_2`) is one row."""
    shape = (len(index_1), len(index_2)) if index_2 is not None else (len(index_1),)
    if values.shape != shape:
        raise ValueError(f"{kind}: table {values.shape} does not fit its indices {shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{kind}: table holds a value that is not finite")
    rows = [f"{ind}{INDENT}{INDENT}{_row(r)}" for r in (values if index_2 is not None else [values])]
    head = [f"{ind}{kind} ({template}) {{", f'{ind}{INDENT}index_1 ("{", ".join(_num(v) for v in index_1)}");']
    if index_2 is not None:
        head.append(f'{ind}{INDENT}index_2 ("{", ".join(_num(v) for v in index_2)}");')
    return (head + [f"{ind}{INDENT}values ( \\"]
            + [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
            + [f"{ind}{INDENT});", f"{ind}}}"])


def header_lines(header: Header, corner: Corner, name: str, kit: str,
                 scope: str = "full") -> list[str]:
    a = header.attributes
    i = INDENT
    only = "" if scope == "full" else (f"; {scope} only: no timing, internal power or "
                                        "capacitance at this corner")
    out = [f"library ({name}) {{",
           f'{i}comment : "Irva characterisation of {kit} cells from their netlists, ngspice, '
           f'{corner.mos_section}{only}";',
           f'{i}date : "{os.environ.get("IRVA_DATE", date.today().isoformat())}";',
           f'{i}revision : "irva";',
           f"{i}delay_model : {a['delay_model']};",
           f"{i}capacitive_load_unit ({a['capacitive_load_unit']});"]
    for key in ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit",
                "voltage_unit"):
        out.append(f'{i}{key} : "{a[key]}";')
    for key in ("input_threshold_pct_fall", "input_threshold_pct_rise",
                "output_threshold_pct_fall", "output_threshold_pct_rise",
                "slew_derate_from_library", "slew_lower_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "default_cell_leakage_power",
                "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
                "default_leakage_power_density", "default_max_transition",
                "default_output_pin_cap"):
        if key in a:
            out.append(f"{i}{key} : {a[key]};")
    out += [f"{i}nom_process : 1;",
            f"{i}nom_temperature : {_num(corner.temp)};",
            f"{i}nom_voltage : {_num(corner.vdd)};",
            f"{i}operating_conditions ({name}) {{",
            f"{i}{i}process : 1;",
            f"{i}{i}temperature : {_num(corner.temp)};",
            f"{i}{i}voltage : {_num(corner.vdd)};",
            f"{i}}}",
            f"{i}default_operating_conditions : {name};",
            f"{i}voltage_map (VDD, {_num(corner.vdd)});",
            f"{i}voltage_map (VSS, 0);"]
    if scope == "full":
        # the load's C*V^2/2 is out of rise_power and fall_power alike (characterize's
        # energy convention)
        out += [f"{i}char_config () {{", f"{i}{i}internal_power_calculation : exclude_switching_on_rise_and_fall;",
                f"{i}}}"]
    for tname in (header.delay_template, header.power_template, header.passive_template):
        t = header.templates[tname]
        out.append(f"{i}{t.type} ({tname}) {{")
        for n, v, _ in t.attributes:
            out.append(f"{i}{i}{n} : {v};")
        for n, args, _ in t.complex:
            out.append(f'{i}{i}{n} ("{", ".join(args)}");')
        out.append(f"{i}}}")
    return out


def _arc_group(at, group: str, attributes: list[str], tables, template: str) -> list[str]:
    """A timing() or internal_power() group of one arc, at pin-group depth; its tables
    carry the arc's own index (the kit's, and any points refine added)."""
    i3, i4 = INDENT * 3, INDENT * 4
    arc = at.arc
    out = [f"{i3}{group} () {{", f'{i4}related_pin : "{arc.related_pin}";']
    if arc.when and group == "timing":
        out.append(f'{i4}sdf_cond : "{arc.sdf_cond}";')
    out += [i4 + a for a in attributes]
    if arc.when:
        out.append(f'{i4}when : "{arc.when}";')
    for t in tables:
        out += _table(t, template, at.tables[t], i4, at.index_1, at.index_2)
    return out + [f"{i3}}}"]


def _pin_power_group(g, template: str) -> list[str]:
    """A pin-level internal_power() group (characterize.PinPowerGroup): hidden power of an
    input in some states, or its input stage's energy in the states its edge moves an
    output; its tables carry their own index (the passive template's slews, and for an
    input-stage pin its arcs' slews)."""
    i3, i4 = INDENT * 3, INDENT * 4
    out = [f"{i3}internal_power () {{", f"{i4}related_pg_pin : VDD;"]
    if g.when:
        out.append(f'{i4}when : "{g.when}";')
    for t in POWER_TABLES:
        out += _table(t, template, g.tables[t], i4, g.slews)
    return out + [f"{i3}}}"]


def cell_lines(ch: CellCharacterization) -> list[str]:
    lg, h = ch.logic, ch.header
    i1, i2, i3, i4 = (INDENT * k for k in (1, 2, 3, 4))
    out = [f"{i1}cell ({lg.cell}) {{",
           f"{i2}area : {_num(ch.area)};",
           f'{i2}cell_footprint : "{cell_footprint(lg)}";',
           f"{i2}cell_leakage_power : {_num(ch.cell_leakage_power)};",
           f"{i2}pg_pin (VDD) {{", f"{i3}pg_type : primary_power;", f"{i3}voltage_name : VDD;",
           f"{i2}}}",
           f"{i2}pg_pin (VSS) {{", f"{i3}pg_type : primary_ground;", f"{i3}voltage_name : VSS;",
           f"{i2}}}"]
    for state, value in ch.leakage:
        out += [f"{i2}leakage_power () {{", f"{i3}value : {_num(value)};",
                f'{i3}when : "{state.when}";', f"{i3}related_pg_pin : VDD;", f"{i2}}}"]
    for pin in lg.inputs:
        out += [f"{i2}pin ({pin}) {{", f"{i3}direction : input;",
                f"{i3}related_power_pin : VDD;", f"{i3}related_ground_pin : VSS;"]
        if ch.scope == "leakage":  # no transient was run: no capacitance, no limits
            out.append(f"{i2}}}")
            continue
        c = ch.pin_caps[pin]
        out += [f"{i3}max_transition : {_num(max(ch.slews))};",
                f"{i3}capacitance : {_num(c.capacitance)};",
                f"{i3}rise_capacitance : {_num(c.rise_capacitance)};",
                f"{i3}rise_capacitance_range ({_num(c.rise_range[0])}, {_num(c.rise_range[1])});",
                f"{i3}fall_capacitance : {_num(c.fall_capacitance)};",
                f"{i3}fall_capacitance_range ({_num(c.fall_range[0])}, {_num(c.fall_range[1])});"]
        for g in (g for g in ch.hidden if g.pin == pin):
            out += _pin_power_group(g, h.passive_template)
        out.append(f"{i2}}}")
    for pin in lg.outputs:
        out += [f"{i2}pin ({pin}) {{", f"{i3}direction : output;",
                f'{i3}function : "{lg.function_string(pin)}";',
                f"{i3}related_power_pin : VDD;", f"{i3}related_ground_pin : VSS;"]
        if ch.scope == "full":
            out += [f"{i3}min_capacitance : {_num(ch.loads[pin][0])};",
                    f"{i3}max_capacitance : {_num(ch.loads[pin][-1])};"]
        arcs = [a for a in ch.arcs if a.arc.pin == pin]
        for at in arcs:
            out += _arc_group(at, "timing", [f"timing_sense : {at.arc.timing_sense};",
                                             "timing_type : combinational;"], TABLES, h.delay_template)
        for at in arcs:
            out += _arc_group(at, "internal_power", ["related_pg_pin : VDD;"], POWER_TABLES,
                              h.power_template)
        out.append(f"{i2}}}")
    out.append(f"{i1}}}")
    return out


# What a cell without logic arcs is to a tool, by kind (arcless.KINDS): a filler or a
# decap is marked as one; every kind that drives no output by a function (filler, decap,
# antenna, bus holder) is kept out of synthesis and left as placed (dont_use,
# dont_touch); a tie cell is a cell a tool may use to tie a constant.
ARCLESS_MARKS = {"filler": ["is_filler_cell : true;"], "decap": ["is_decap_cell : true;"],
                 "antenna": [], "bus_hold": [], "tie": []}
KEPT_OUT = ("filler", "decap", "antenna", "bus_hold")


def arcless_cell_lines(ch: ArclessCharacterization) -> list[str]:
    """A cell without logic arcs (measure.arcless): area, footprint, its marks, leakage
    (a `leakage_power` per state where the held pins have states), and its pins: a tie
    output with its constant as `function`, an antenna input or a bus holder's inout pin
    (`driver_type : bus_hold`) with its capacitance and pin-level internal power."""
    a = ch.arcless
    i1, i2, i3 = (INDENT * k for k in (1, 2, 3))
    footprint = arcless_footprint(a.kind, ch.constants, a.diode_models)
    out = [f"{i1}cell ({a.cell}) {{", f"{i2}area : {_num(ch.area)};", f'{i2}cell_footprint : "{footprint}";',
           f"{i2}cell_leakage_power : {_num(ch.cell_leakage_power)};"]
    out += [i2 + m for m in ARCLESS_MARKS[a.kind]]
    if a.kind in KEPT_OUT:
        out += [f"{i2}dont_touch : true;", f"{i2}dont_use : true;"]
    out += [f"{i2}pg_pin (VDD) {{", f"{i3}pg_type : primary_power;", f"{i3}voltage_name : VDD;", f"{i2}}}",
            f"{i2}pg_pin (VSS) {{", f"{i3}pg_type : primary_ground;", f"{i3}voltage_name : VSS;", f"{i2}}}"]
    if len(ch.leakage) > 1:
        for state, value in ch.leakage:
            out += [f"{i2}leakage_power () {{", f"{i3}value : {_num(value)};",
                    f'{i3}when : "{ch.when(state)}";', f"{i3}related_pg_pin : VDD;", f"{i2}}}"]
    for pin, direction in a.pins.items():
        out += [f"{i2}pin ({pin}) {{", f"{i3}direction : {direction};"]
        if direction == "output":
            out.append(f'{i3}function : "{ch.constants[pin]}";')
        if direction == "inout":
            out.append(f"{i3}driver_type : bus_hold;")
        out += [f"{i3}related_power_pin : VDD;", f"{i3}related_ground_pin : VSS;"]
        if pin in ch.pin_caps:
            c = ch.pin_caps[pin]
            if direction == "input":
                out.append(f"{i3}max_transition : {_num(max(ch.header.passive_slews))};")
            out += [f"{i3}capacitance : {_num(c.capacitance)};",
                    f"{i3}rise_capacitance : {_num(c.rise_capacitance)};",
                    f"{i3}rise_capacitance_range ({_num(c.rise_range[0])}, {_num(c.rise_range[1])});",
                    f"{i3}fall_capacitance : {_num(c.fall_capacitance)};",
                    f"{i3}fall_capacitance_range ({_num(c.fall_range[0])}, {_num(c.fall_range[1])});"]
        for g in (g for g in ch.pin_power if g.pin == pin):
            out += _pin_power_group(g, ch.header.passive_template)
        out.append(f"{i2}}}")
    out.append(f"{i1}}}")
    return out


# A table as the writer lays it out (_table): its head, its own index, its values.
_TABLE = re.compile(r'^(?P<ind>[ \t]*)(?P<kind>\w+) \((?P<template>\w+)\) \{\n'
                    r'[ \t]*index_1 \("(?P<index_1>[^"]*)"\);\n'
                    r'(?:[ \t]*index_2 \("(?P<index_2>[^"]*)"\);\n)?'
                    r'[ \t]*values \( \\\n(?P<rows>(?:[ \t]*"[^"]*",? \\\n)+)[ \t]*\);\n'
                    r'(?P=ind)\}\n', re.M)


def _kit_positions(own: list[float], template: list[float], scaled: bool) -> list[int]:
    """Where the template's points sit in a table's own index (grid.template_points)."""
    try:
        return positions(own, template_points(template, own, scaled))
    except ValueError:
        raise IrvaError("-", "liberty", f"index {own} lacks a point of its template {template}") from None


def on_kit_grid(text: str) -> str:
    """The library with every table cut to its template's points (a load index as scaled
    by the drive): for a reader that wants a table's own index as long as its
    template's, as ABC's does (its Liberty reader asserts it). Header, templates and
    every other line are left as they are."""
    lib = parse(text)
    templates = {g.name: g for t in ("lu_table_template", "power_lut_template") for g in lib.sub(t)}

    def cut(m: re.Match) -> str:
        t = templates.get(m["template"])
        if t is None:
            raise IrvaError("-", "liberty", f"table {m['kind']} names no template of the library: {m['template']}")
        index_1 = floats(m["index_1"])
        rows = np.array([floats(r) for r in re.findall(r'"([^"]*)"', m["rows"])])
        i1 = _kit_positions(index_1, floats(t.cattr("index_1")[0]), False)
        if m["index_2"] is None:
            return "\n".join(_table(m["kind"], m["template"], rows[0][i1], m["ind"],
                                     [index_1[k] for k in i1])) + "\n"
        index_2 = floats(m["index_2"])
        i2 = _kit_positions(index_2, floats(t.cattr("index_2")[0]), True)
        return "\n".join(_table(m["kind"], m["template"], rows[np.ix_(i1, i2)], m["ind"],
                                 [index_1[k] for k in i1], [index_2[k] for k in i2])) + "\n"

    out = _TABLE.sub(cut, text)
    parse(out)
    return out


def write_atomic(path: Path, text: str, cell: str = "-") -> None:
    """Write through a temporary name: a failed step never leaves a partial file."""
    tmp = path.with_name(path.name + ".partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp.write_text(text)
        os.replace(tmp, path)
    except OSError as e:
        if os.path.isfile(tmp):
            tmp.unlink()
        raise IrvaError(cell, "output", f"cannot write {path}: {e.strerror}") from None


def cell_library(ch: CellCharacterization | ArclessCharacterization, kit: str) -> str:
    lines = header_lines(ch.header, ch.corner, library_name(ch.corner, ch.scope), kit, ch.scope)
    lines += (arcless_cell_lines(ch) if isinstance(ch, ArclessCharacterization) else cell_lines(ch)) + ["}", ""]
    text = "\n".join(lines)
    parse(text)  # the writer's own output must read back
    return text


def write_cell(ch: CellCharacterization | ArclessCharacterization, out_dir: Path, kit: str) -> Path:
    path = Path(out_dir) / cell_file_name(ch.cell, ch.corner, ch.scope)
    write_atomic(path, cell_library(ch, kit), ch.cell)
    return path


def merge(files: list[Path], out: Path, name: str | None = None) -> Path:
    """One library of the cells of several per-cell files of the same corner: the first
    file's header, every file's cell groups. Headers must agree. The library is named
    `name`, by default after its file (irva_dev_tt_1p20V_25C.lib: irva_dev_tt_1p20V_25C),
    so that a tool reading several of them (OpenSTA refuses two libraries of one name)
    tells them apart."""
    if not files:
        raise IrvaError("-", "merge", "no Liberty files to merge")
    texts = [read_input(f, "-", "merge", "Liberty file") for f in files]
    heads, cells = [], []
    for f, text in zip(files, texts):
        lib = _library(Path(f), text)
        start = _first_cell_offset(text)
        head = text[:start]
        if heads and _normal_header(head) != _normal_header(heads[0]):
            raise IrvaError(lib.name, "merge", f"{Path(f).name}: header differs from {Path(files[0]).name}")
        heads.append(head)
        body_end = text.rstrip().rfind("}")
        cells.append(text[start:body_end].rstrip() + "\n")
        for c in lib.sub("cell"):
            if any(f"cell ({c.name})" in prev for prev in cells[:-1]):
                raise IrvaError(c.name, "merge", "cell appears in two files")
    head = heads[0]
    name = name or Path(out).name.removesuffix(".lib")
    first = parse(texts[0]).name
    if name != first:
        head = head.replace(f"library ({first})", f"library ({name})", 1).replace(
            f"operating_conditions ({first})", f"operating_conditions ({name})").replace(
            f"default_operating_conditions : {first};", f"default_operating_conditions : {name};")
    text = head + "".join(cells) + "}\n"
    parse(text)
    write_atomic(out, text)
    return out


def _library(path: Path, text: str) -> Group:
    """The library of a file to merge; an error naming the file where it is none."""
    try:
        return parse(text)
    except LibertySyntaxError as e:
        raise IrvaError("-", "merge", f"{path} is not a Liberty file: {e}") from None


def _first_cell_offset(text: str) -> int:
    import re
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    if not m:
        raise IrvaError("-", "merge", "a Liberty file without a cell")
    return m.start()


def _normal_header(head: str) -> str:
    return "\n".join(l for l in head.splitlines() if "date :" not in l and not l.startswith("library"))
