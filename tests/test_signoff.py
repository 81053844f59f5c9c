"""Sign-off checks on the libraries `make` writes: strict reading (1), the shipped
tables (3), the drive-scaled grid, hidden power, OpenSTA's interpolation against
ngspice (4), the energy balance, and the planted faults of check 6 that these checks
must catch."""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pytest

from irva.characterize import ENERGY_RECORD, REFINE_RECORD, characterize_cell
from irva.errors import IrvaError
from irva.kit import corner, read_shipped_header
from irva.liberty import on_kit_grid, write_cell
from irva.liberty_parse import floats, parse, table_values
from irva.netlist import read_subckt
from irva.signoff import interpolation
from irva.signoff.gates import energy_balance_gate, worst_case_gate
from irva.signoff.liberty_check import check_file, check_text
from irva.signoff.shipped import (CLASSES, Pairing, at_kit_points, compare_cell, compare_libraries,
                                  drive_findings, hidden_summary, kit_cells, kit_points, leakage_by_cell,
                                  leakage_verdicts, medians, read_pair, report, scalar_rows, stands_for,
                                  table_verdicts)
from irva.signoff.spec import SPEC

from faultpatch import patched_copy, patched_module

REPO = Path(__file__).resolve().parents[1]
REPORTS = REPO / "reports"
TT = corner("tt", 1.20, 25)
PLAIN_BOUNDS = SPEC["shipped"]["plain"]
EXTRACTED_BOUNDS = SPEC["shipped"]["extracted"]
# the cells that must carry hidden power, and the one that has none
HIDDEN_CELLS = {"sg13g2_mux2_1": {"S", "A0", "A1"}, "sg13g2_a221oi_1": {"A1", "A2", "B1", "B2", "C1"},
                "sg13g2_a21oi_1": {"A1", "A2", "B1"}, "sg13g2_o21ai_1": {"A1", "A2", "B1"},
                "sg13g2_nand3_1": {"A", "B", "C"}, "sg13g2_nor4_1": {"A", "B", "C", "D"},
                "irva_maj3": {"A", "B", "C"}}
NO_HIDDEN = {"sg13g2_xor2_1", "sg13g2_inv_1", "sg13g2_buf_8"}


def _liberty_files() -> list[Path]:
    build = REPO / "build"
    return sorted(build.glob("*.lib")) + sorted(build.glob("cells*/*.lib"))


# ---------------------------------------------------------------- 1: strict reading

def test_every_written_liberty_is_strictly_clean(merged_liberty, extracted_liberty):
    files = _liberty_files()
    assert len(files) >= 6
    problems = [p for f in files for p in check_file(f)]
    assert not problems, "\n".join(problems)


def test_header_equals_shipped(kit, merged_liberty):
    """Units, thresholds and templates (names and index values) as the shipped typ header."""
    ours = parse(merged_liberty.read_text())
    shipped = read_shipped_header(kit, TT)
    for name, value in shipped.attributes.items():
        got = ours.cattr(name) if name == "capacitive_load_unit" else ours.attr(name)
        got = ", ".join(got) if isinstance(got, list) else got
        assert str(got).replace(" ", "") == value.replace(" ", ""), name
    names = []
    for g in ours.groups:
        if g.type in ("lu_table_template", "power_lut_template"):
            ref = shipped.templates[g.name]
            assert g.attributes == [(n, v, g.attributes[k][2]) for k, (n, v, _) in enumerate(ref.attributes)]
            assert [(n, a) for n, a, _ in g.complex] == [(n, a) for n, a, _ in ref.complex]
            names.append(g.name)
    assert sorted(names) == sorted([shipped.delay_template, shipped.power_template, shipped.passive_template])


def test_strict_check_catches_unknown_attribute(merged_liberty, tmp_path):
    """The merged library garbled (an attribute Liberty does not know added to its first
    timing group): the strict check names it."""
    text = merged_liberty.read_text().replace("timing_type : combinational;",
                                              "timing_type : combinational;\n  timing_label : x;", 1)
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    assert any("unknown attribute timing_label" in p for p in check_file(bad))


def test_strict_check_catches_max_capacitance_past_the_table(merged_liberty, tmp_path):
    """The merged library garbled (its first max_capacitance doubled, past the pin's
    tables): the strict check names it."""
    text = re.sub(r"(max_capacitance : )([\d.]+);", lambda m: f"{m.group(1)}{float(m.group(2)) * 2:g};",
                  merged_liberty.read_text(), count=1)
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    assert any("max_capacitance" in p for p in check_file(bad))


@pytest.mark.parametrize("table,clean", [("cell_rise", True), ("cell_fall", True),
                                         ("rise_transition", False), ("fall_transition", False)])
def test_strict_check_takes_a_negative_delay_never_a_negative_transition(table, clean, merged_liberty, tmp_path):
    """The first value of the first table of a kind set to -0.01 ns: a delay below 0 is a
    value a fast corner writes (the output crosses its threshold before a slow input
    crosses its own) and reads clean; a transition below 0 is named."""
    text = re.sub(rf"({table} \(\w+\) \{{(?:(?!values)[^}}])*values \( \\\s*\")([-\d.e]+)",
                  lambda m: m.group(1) + "-0.01", merged_liberty.read_text(), count=1)
    assert '"-0.01,' in text
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    found = [x for x in check_file(bad) if "-0.01 out of range" in x]
    assert (not found) == clean and all(table in x for x in found), found


def _first_cell_rise(text: str) -> tuple[int, int, str]:
    m = re.search(r"cell_rise \(\w+\) \{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);", text)
    return m.start(1), m.start(2), m.group(2)


def test_strict_check_catches_an_index_without_a_kit_point(merged_liberty, tmp_path):
    """A table's own index may hold more points than the template, never fewer: the merged
    library garbled so that a table's index_2 lost a drive-scaled kit load (and a column
    of values) is a problem; so is one garbled so that an index_2 is out of order."""
    text = merged_liberty.read_text()
    assert not check_text(text)
    _, at, index_2 = _first_cell_rise(text)
    loads = index_2.split(", ")
    kit_load = next(c for c in loads if abs(float(c) - 0.0234) < 1e-9)
    k = loads.index(kit_load)
    end = text.index(");", text.index("values", at))
    rows = re.findall(r'"([^"]*)"', text[text.index("values", at):end])
    cut = [", ".join(v for j, v in enumerate(r.split(", ")) if j != k) for r in rows]
    body = text[text.index("values", at):end]
    for r, c in zip(rows, cut):
        body = body.replace(f'"{r}"', f'"{c}"', 1)
    bad = (text[:at] + ", ".join(c for c in loads if c != kit_load) + text[at + len(index_2):text.index("values", at)]
           + body + text[end:])
    problems = check_text(bad)
    assert any("lacks a point of template" in p for p in problems), problems
    swapped = loads[:]
    swapped[1], swapped[2] = swapped[2], swapped[1]
    problems = check_text(text[:at] + ", ".join(swapped) + text[at + len(index_2):])
    assert any("does not increase" in p for p in problems), problems


def test_on_kit_grid_cuts_every_table_to_its_template(merged_liberty, tmp_path):
    """The view ABC maps with: every table at its template's points alone (loads scaled by
    the drive), the values the refined table holds there; the rest of the file as it was;
    strictly clean. A table whose index lacks a template point, or one naming an unknown
    template (the library garbled so), cannot be cut."""
    text = merged_liberty.read_text()
    view = on_kit_grid(text)
    assert not check_text(view)
    ours, cut = parse(text), parse(view)
    assert view[:view.index("cell (")] == text[:text.index("cell (")]
    template = floats(ours.one("lu_table_template", "TIMING_DELAY_7x7ds1").cattr("index_1")[0])
    tables = 0
    for cell in ours.sub("cell"):
        for pin in cell.sub("pin"):
            for g, h in zip(pin.groups, cut.one("cell", cell.name).one("pin", pin.name).groups):
                for t, u in zip(g.groups, h.groups):
                    assert (t.type, t.name) == (u.type, u.name)
                    i1, j1 = _index(t, 1), _index(u, 1)
                    rows = [i1.index(v) for v in j1]
                    if t.cattr("index_2") is None:
                        assert j1 == floats(ours.one("power_lut_template", t.name).cattr("index_1")[0])
                        assert table_values(u)[0] == [table_values(t)[0][k] for k in rows]
                        continue
                    i2, j2 = _index(t, 2), _index(u, 2)
                    assert j1 == template and len(j2) == 7 and j2[-1] == i2[-1]
                    cols = [i2.index(v) for v in j2]
                    assert table_values(u) == [[table_values(t)[r][c] for c in cols] for r in rows]
                    tables += 1
    assert tables > 400
    _, at, index_2 = _first_cell_rise(text)
    lacking = text[:at] + index_2.replace("0.0234", "0.0235", 1) + text[at + len(index_2):]
    with pytest.raises(IrvaError, match="lacks a point of its template"):
        on_kit_grid(lacking)
    unknown = text.replace("cell_rise (TIMING_DELAY_7x7ds1)", "cell_rise (TIMING_DELAY_9x9)", 1)
    with pytest.raises(IrvaError, match="names no template of the library: TIMING_DELAY_9x9"):
        on_kit_grid(unknown)


def test_shipped_comparison_at_the_kit_points():
    """A refined table is compared at the kit's index points (its values there); one that
    lacks a kit point, or has no index_2 where the kit's has one, is not compared."""
    def table(i1, i2, rows):
        body = f'index_1 ("{i1}"); ' + (f'index_2 ("{i2}"); ' if i2 else "")
        values = ", ".join('"' + ", ".join(map(str, r)) + '"' for r in rows)
        return parse(f"library (x) {{ cell_rise (t) {{ {body} values ({values}); }} }}").one("cell_rise")
    kit = table("1, 2", "10, 20", [[1, 2], [3, 4]])
    refined = table("1, 1.5, 2", "10, 15, 20", [[1, 9, 2], [9, 9, 9], [3, 9, 4]])
    where = kit_points(refined, kit)
    assert at_kit_points(refined, where).tolist() == [[1, 2], [3, 4]]
    assert kit_points(table("1, 1.5, 2", "10, 15, 21", [[0] * 3] * 3), kit) is None
    assert kit_points(table("1, 2", None, [[1, 2]]), kit) is None


def _pairing_cell(function: str, inputs: list[str], groups: list[tuple], hidden: list[tuple] = ()):
    """A cell of one output X: `groups` of (related_pin, when, scale) on X, each a timing
    group (cell_rise) and an internal_power group (rise_power) whose values are `scale`
    times 1, 2, 3, 4; `hidden` of (pin, when, scale), internal_power on an input."""
    def table(kind, scale, two=True):
        values = [scale * v for v in (1, 2, 3, 4)]
        if not two:
            return f'{kind} (t) {{ index_1 ("1, 2"); values ("{values[0]:g}, {values[1]:g}"); }}'
        return (f'{kind} (t) {{ index_1 ("1, 2"); index_2 ("10, 20"); '
                f'values ("{values[0]:g}, {values[1]:g}", "{values[2]:g}, {values[3]:g}"); }}')

    def when(w):
        return f'when : "{w}"; ' if w else ""
    pins = []
    for p in inputs:
        power = " ".join(f"internal_power () {{ {when(w)}{table('rise_power', k, False)} }}"
                         for q, w, k in hidden if q == p)
        pins.append(f"pin ({p}) {{ direction : input; {power} }}")
    arcs = " ".join(f'timing () {{ related_pin : "{r}"; {when(w)}timing_sense : positive_unate; '
                    f'timing_type : combinational; {table("cell_rise", k)} }} '
                    f'internal_power () {{ related_pin : "{r}"; {when(w)}{table("rise_power", k)} }}'
                    for r, w, k in groups)
    pins.append(f'pin (X) {{ direction : output; function : "{function}"; {arcs} }}')
    return parse(f"library (x) {{ cell (c) {{ {' '.join(pins)} }} }}").one("cell", "c")


def test_kit_when_group_pairs_with_our_group_of_the_same_states():
    """a21o: A1 switches X in one side state only (A2 high, B1 low). The kit writes A1->X
    `when "!B1"` and unconditional, Irva unconditional only: both of the kit's pair with
    ours, each table compared, nothing of ours left unpaired; B1's three states pair
    by their `when`s, whatever their spelling."""
    a21o = "(A1*A2)+B1"
    ours = _pairing_cell(a21o, ["A1", "A2", "B1"], [
        ("A1", None, 1.0), ("B1", "(!A1 * !A2)", 1.0), ("B1", "(!A1 * A2)", 1.0), ("B1", None, 1.0)])
    kit = _pairing_cell(a21o, ["A1", "A2", "B1"], [
        ("A1", "!B1", 1.25), ("A1", None, 1.25), ("B1", "!A2&!A1", 0.8), ("B1", "A2&!A1", 0.8),
        ("B1", None, 0.8)])
    pairing = Pairing([], [], [])
    errors = compare_cell(ours, kit, pairing)
    a1 = [e for e in errors if e.related_pin == "A1"]
    assert len(a1) == 4 and {e.when for e in a1} == {None}  # 2 kit groups x (cell_rise, rise_power)
    assert all(np.allclose(e.errors, 1 / 1.25 - 1) for e in a1)
    b1 = [e for e in errors if e.related_pin == "B1"]
    assert {e.when for e in b1} == {"(!A1 * !A2)", "(!A1 * A2)", None}
    assert all(np.allclose(e.errors, 1 / 0.8 - 1) for e in b1)
    assert not pairing.only_ours and not pairing.sense_mismatch and not pairing.index_mismatch


def test_kit_hidden_group_of_several_states_pairs_with_our_unconditional_one():
    """nand3b_1: the kit lumps A_N's three still states into one `when`; Irva writes each
    state and the unconditional group, which stands for the same three: it pairs."""
    nand3b = "!(!A_N*B*C)"
    states = ["(!B * !C)", "(!B * C)", "(B * !C)"]
    ours = _pairing_cell(nand3b, ["A_N", "B", "C"], [("A_N", None, 1.0)],
                         [("A_N", w, 1.0) for w in states] + [("A_N", None, 2.0)])
    kit = _pairing_cell(nand3b, ["A_N", "B", "C"], [("A_N", None, 1.0)],
                        [("A_N", "(B * !C) + (!B)", 2.5), ("A_N", None, 2.5)])
    pairing = Pairing([], [], [])
    hidden = [e for e in compare_cell(ours, kit, pairing) if e.hidden]
    assert len(hidden) == 2 and {e.when for e in hidden} == {None}
    assert all(np.allclose(e.errors, 2.0 / 2.5 - 1) for e in hidden)
    assert len(pairing.only_ours) == 3  # our single states: the kit ships none of them


@pytest.mark.parametrize("related,when", [
    ("A1", "B1"),            # admits only states in which A1 does not switch X: none
    ("B1", "!A1"),           # two states, none of ours stands for exactly those
    ("A1", "!B1 & !A2"),     # admits one state, in which A1 does not switch X
])
def test_kit_when_group_that_pairs_with_nothing_is_named(related, when):
    a21o = "(A1*A2)+B1"
    ours = _pairing_cell(a21o, ["A1", "A2", "B1"], [
        ("A1", None, 1.0), ("B1", "(!A1 * !A2)", 1.0), ("B1", "(!A1 * A2)", 1.0), ("B1", "(A1 * !A2)", 1.0),
        ("B1", None, 1.0)])
    kit = _pairing_cell(a21o, ["A1", "A2", "B1"], [("A1", None, 1.0), (related, when, 1.0)])
    with pytest.raises(IrvaError, match=re.escape(f'ours has no c timing {related}->X when "{when}" that the '
                                                  "kit ships")):
        compare_cell(ours, kit)


# ---------------------------------------------------------------- 3: the shipped tables

def _against_shipped(kit, liberty: Path, bounds: dict, name: str, title: str):
    libs = read_pair(liberty, kit.shipped_liberty(TT))
    pairing = Pairing([], [], [])
    errors = compare_libraries(*libs, pairing)
    (REPORTS / name).write_text(report(errors, title, bounds, scalar_rows(*libs), pairing,
                                       hidden_summary(libs[0])))
    return libs, errors, pairing


@pytest.mark.parametrize("which,bounds,report_name", [
    ("plain", PLAIN_BOUNDS, "shipped_compare.txt"),
    ("extracted", EXTRACTED_BOUNDS, "shipped_compare_extracted.txt"),
])
def test_against_shipped_tables(kit, merged_liberty, extracted_liberty, which, bounds, report_name):
    """Every shipped arc found with the same sense and every point of its index; the
    median |error| of each arc class within its bound over the kit's index points, for
    every cell on its own, and for every delay and slew table on its own."""
    liberty = merged_liberty if which == "plain" else extracted_liberty
    title = (f"Irva ({which} netlists) vs the kit's sg13g2_stdcell_typ_1p20V_25C tables")
    libs, errors, pairing = _against_shipped(kit, liberty, bounds, report_name, title)
    assert not pairing.sense_mismatch, pairing.sense_mismatch
    assert not pairing.index_mismatch, pairing.index_mismatch
    assert {"delay", "slew", "power"} <= set(medians(errors))
    v = table_verdicts(errors, bounds)
    assert v.passed, v.text


@pytest.mark.parametrize("which,bounds", [("plain", PLAIN_BOUNDS), ("extracted", EXTRACTED_BOUNDS)])
def test_leakage_against_shipped(kit, merged_liberty, extracted_liberty, which, bounds):
    """leakage_power per state: the median over a cell's states within the bound."""
    liberty = merged_liberty if which == "plain" else extracted_liberty
    mine, ref = read_pair(liberty, kit.shipped_liberty(TT))
    pairs = leakage_by_cell(mine, ref)
    # every state the kit ships is one of ours (the kit leaves some of a221oi's out)
    for cell, (ours, _) in pairs.items():
        shipped = [g for g in ref.one("cell", cell).sub("leakage_power") if g.attr("when")]
        assert len(ours) == len(shipped), cell
    v = leakage_verdicts(pairs, bounds["leakage"])
    assert v.passed, v.text


def test_every_shipped_arc_found_on_every_kit_cell(kit, merged_liberty):
    """The eight kit cells of the proving set and the spine's two: every timing group the
    kit ships is in ours, with its sense (compare_libraries raises on a missing one)."""
    mine, ref = read_pair(merged_liberty, kit.shipped_liberty(TT))
    assert {c.name for c in kit_cells(mine, ref)} >= {
        "sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_a221oi_1", "sg13g2_xor2_1", "sg13g2_mux2_1",
        "sg13g2_nand3_1", "sg13g2_nor4_1", "sg13g2_buf_8", "sg13g2_inv_1", "sg13g2_nand2_1"}
    pairing = Pairing([], [], [])
    compare_libraries(mine, ref, pairing)
    assert not pairing.sense_mismatch


# ---------------------------------------------------------------- the drive-scaled grid

def _index(g, k: int) -> list[float]:
    return floats(g.cattr(f"index_{k}")[0])


def _holds(index: list[float], points: list[float]) -> bool:
    return all(any(abs(x - v) <= 1e-9 * v for x in index) for v in points)


def test_load_index_is_the_kits_on_every_proving_cell(kit, merged_liberty):
    """Derived from the netlist's drive, every written index holds every point of the
    kit's own on every table of every kit cell, and more in its first load and slew
    intervals (refine.py), its ends the kit's; max_capacitance is the last load."""
    mine, ref = read_pair(merged_liberty, kit.shipped_liberty(TT))
    checked = refined = 0
    for cell in kit_cells(mine, ref):
        for pin in (p for p in cell.sub("pin") if p.attr("direction") == "output"):
            theirs = ref.one("cell", cell.name).one("pin", pin.name).sub("timing")[0].one("cell_rise")
            for t in pin.sub("timing") + pin.sub("internal_power"):
                for g in t.groups:
                    for k in (1, 2):
                        assert _holds(_index(g, k), _index(theirs, k)), (cell.name, g.type, k)
                        assert _index(g, k)[0] == _index(theirs, k)[0], (cell.name, g.type, k)
                        assert _index(g, k)[-1] == pytest.approx(_index(theirs, k)[-1], rel=1e-9)
                    refined += len(_index(g, 2)) > len(_index(theirs, 2))
                    checked += 1
            assert float(pin.attr("max_capacitance")) == pytest.approx(_index(theirs, 2)[-1], rel=1e-9)
    assert checked > 100 and refined == checked
    buf8 = mine.one("cell", "sg13g2_buf_8").one("pin", "X")
    assert float(buf8.attr("max_capacitance")) == pytest.approx(2.4)


def test_drive_findings_report(kit):
    """The derived drive of every kit cell with timing tables against the kit's own
    scale: the proving cells agree; where the kit differs it is a finding on the kit,
    listed in reports/drive_scale.txt, not a failure."""
    rows = drive_findings(kit, TT)
    lines = ["Drive derived from the netlist (widest nmos and pmos leg on the output over the",
             "x1 inverter's) against the scale of the kit's own load index (last index_2 / 0.3 pF).",
             "", f"{'cell':22s} {'pin':5s} {'derived':>8s} {'kit':>8s}"]
    lines += [f"{r['cell']:22s} {r['pin']:5s} {r['derived']:8d} {r['kit']:8.4g}" for r in rows]
    differ = [r for r in rows if not r["agrees"]]
    lines += ["", f"{len(rows)} output pins of kit cells; the kit's scale differs from the derived "
              f"drive on {len(differ)} (findings on the kit):"]
    lines += [f"  {r['cell']} {r['pin']}: derived {r['derived']}, kit {r['kit']:.4g}"
              + ("" if r["first_load_agrees"] else ", and the kit's first load is not the template's")
              for r in differ]
    (REPORTS / "drive_scale.txt").write_text("\n".join(lines) + "\n")
    proving = {"sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_a221oi_1", "sg13g2_xor2_1", "sg13g2_mux2_1",
               "sg13g2_nand3_1", "sg13g2_nor4_1", "sg13g2_buf_8", "sg13g2_inv_1", "sg13g2_nand2_1"}
    assert all(r["agrees"] for r in rows if r["cell"] in proving)
    assert len(rows) >= 52 and len(rows) - len(differ) >= 60


# ---------------------------------------------------------------- hidden power

def test_hidden_power_where_the_function_has_it(merged_liberty):
    lib = parse(merged_liberty.read_text())
    for cell in lib.sub("cell"):
        groups = {p.name: p.sub("internal_power") for p in cell.sub("pin") if p.attr("direction") == "input"}
        with_hidden = {p for p, g in groups.items() if g}
        if cell.name in HIDDEN_CELLS:
            assert with_hidden == HIDDEN_CELLS[cell.name], cell.name
            for p in with_hidden:  # every group with `when`: OpenSTA adds each that holds
                assert None not in [g.attr("when") for g in groups[p]], (cell.name, p)
        if cell.name in NO_HIDDEN:
            assert not with_hidden, cell.name
    summary = "\n".join(hidden_summary(lib))
    assert re.search(r"sg13g2_xor2_1\s+none: every edge of A, B moves an output", summary)


def test_input_stage_group_is_the_mean_of_the_hidden_ones(merged_liberty):
    """mux2_1's S, the one input of the proving set that drives a stage of its own: besides
    its two hidden-power groups (A0 = A1) it carries the input stage's, `when` A0 != A1,
    the mean of the two; every other input with hidden power carries hidden groups alone."""
    lib = parse(merged_liberty.read_text())
    for cell in lib.sub("cell"):
        for pin in (p for p in cell.sub("pin") if p.attr("direction") == "input"):
            groups = {g.attr("when"): g for g in pin.sub("internal_power")}
            stage = [w for w in groups if not stands_for(cell, pin.name, pin.name, w, hidden=True)]
            if (cell.name, pin.name) != ("sg13g2_mux2_1", "S"):
                assert not stage, (cell.name, pin.name, stage)
                continue
            assert stage == ["(!A0 * A1) + (A0 * !A1)"]
            for kind in ("rise_power", "fall_power"):
                hidden = np.array([floats(groups[w].one(kind).cattr("values")[0])
                                   for w in ("(!A0 * !A1)", "(A0 * A1)")])
                got = np.array(floats(groups[stage[0]].one(kind).cattr("values")[0]))
                assert got == pytest.approx(hidden.mean(axis=0), rel=1e-5), kind
                assert not got == pytest.approx(hidden.max(axis=0), rel=1e-3), kind  # unequal states


# ---------------------------------------------------------------- 4: interpolation, energy

@pytest.fixture(scope="session")
def off_grid(kit, merged_liberty, extracted_liberty, extracted_netlist, proving_netlists, tmp_path_factory):
    """The interpolation check on the refined plain and extracted libraries; the same
    points looked up in the kit's own tables (its 7x7 grid), a finding with no bound;
    and what refining the indices cost (reports/interpolation.txt)."""
    runs = tmp_path_factory.mktemp("interpolation")
    sims = interpolation.simulate(merged_liberty, proving_netlists, runs / "plain")
    plain = interpolation.compare(merged_liberty, sims)
    kit_grid = runs / "kit_grid.lib"  # what `--index kit` writes: the same runs at the kit's points
    kit_grid.write_text(on_kit_grid(merged_liberty.read_text()))
    unrefined = interpolation.compare(kit_grid, sims, tag="_kit_grid")
    kit_cells = [c for c in proving_netlists if c.startswith("sg13g2_")]
    shipped = interpolation.compare(kit.shipped_liberty(TT), sims, cells=kit_cells, tag="_kit",
                                    unconditional=True)
    extracted = interpolation.check_library(extracted_liberty, extracted_netlist, runs / "extracted")
    records = {c: json.loads((REPO / "build" / "runs" / f"{c}__{TT.tag}" / REFINE_RECORD).read_text())
               for c in proving_netlists}
    records["a21oi_1 extracted"] = json.loads(
        (REPO / "build" / "runs" / f"sg13g2_a21oi_1__{TT.tag}_extracted" / REFINE_RECORD).read_text())
    text = "\n".join([
        interpolation.report(plain, "OpenSTA interpolation of the plain-netlist library (refined index) "
                                    "vs ngspice"),
        interpolation.report(extracted, "OpenSTA interpolation of the extracted a21oi_1 library (refined "
                                        "index) vs ngspice on the extracted netlist"),
        interpolation.report(unrefined, "No bound: the same library on the kit's grid alone (its tables "
                                        "at the template's points, as `irva characterize --index kit` "
                                        "writes them), at the same points"),
        interpolation.report(shipped, "Finding on the kit's grid, no bound: OpenSTA on the kit's own "
                                      "sg13g2_stdcell_typ_1p20V_25C.lib at the same points, vs the same "
                                      "ngspice runs (the kit cells of the proving set; an arc whose `when` "
                                      "the kit has no group for, through its unconditional group against "
                                      "the worst of the arc's states)"),
        interpolation.refinement_report(records, "Index refinement: ngspice points of the kit's grid and "
                                                 "the points refinement added (build/runs/*/refine.json)")])
    (REPORTS / "interpolation.txt").write_text(text)
    return plain + extracted


def _worst_case(points) -> list:
    tol = SPEC["interpolation"]
    return [worst_case_gate([p.sta_delay for p in points], [p.spice_delay for p in points],
                            tol["rel"], tol["abs"], "delay"),
            worst_case_gate([p.sta_slew for p in points], [p.spice_slew for p in points],
                            tol["rel"], tol["abs"], "slew")]


def test_interpolation_within_tolerance(off_grid):
    """Worst case over the spec's off-grid points per arc and state, both edges: max(5 %, 2 ps),
    on the refined plain and extracted libraries."""
    assert len({(p.cell, p.related_pin, p.when) for p in off_grid}) >= 50
    verdicts = _worst_case(off_grid)
    assert all(v.passed for v in verdicts), [v.text for v in verdicts]


# ---------------------------------------------------------------- 6: planted faults

def test_fault_doubled_length_is_caught(kit, tmp_path):
    """One transistor's length doubled in the netlist (a21oi_1 MN0, the B1 pull-down: the
    deliberate test bug tests/faults/a21oi_1_mn0_length_doubled.patch, in a copy of the
    kit's CDL): the library characterised from it, timed by OpenSTA, misses ngspice on the
    true netlist by more than the tolerance of check 4 on the B1 arcs, and on no other."""
    netlist = patched_copy("a21oi_1_mn0_length_doubled", tmp_path, source=kit.cdl)
    length = {p: {d.name: d.l for d in read_subckt(p, "sg13g2_a21oi_1").devices} for p in (kit.cdl, netlist)}
    assert length[netlist] == {**length[kit.cdl], "MN0": pytest.approx(2 * length[kit.cdl]["MN0"])}
    ch = characterize_cell(netlist, "sg13g2_a21oi_1", TT, tmp_path / "runs", kit=kit)
    lib = write_cell(ch, tmp_path, kit.name)
    points = interpolation.check_library(lib, kit.cdl, tmp_path / "check", n=6)
    misses = {}
    for p in points:
        key = f"{p.related_pin}->{p.pin} {p.when}"
        misses[key] = max(misses.get(key, 0.0), p.delay_miss, p.slew_miss)
    caught = {k for k, v in misses.items() if v > 1.0}
    assert caught, misses
    assert all(k.startswith("B1->Y") for k in caught), misses


def split_intervals(kit_index: list[float], refined_index: list[float]) -> list[tuple[float, float]]:
    """The intervals of a kit index that refinement split: those holding a line it added."""
    added = [x for x in refined_index if not any(np.isclose(x, k, rtol=1e-9) for k in kit_index)]
    return [(a, b) for a, b in zip(kit_index, kit_index[1:]) if any(a < x < b for x in added)]


def test_fault_refinement_settling_every_interval_is_caught(kit, tmp_path, monkeypatch):
    """The deliberate test bug tests/faults/refine_settles_every_interval.patch, applied to
    a copy of refine.py: refine() takes every interval it probes for settled, whatever its
    candidate lines miss, so it inserts none. inv_1 characterised with it keeps the kit's
    grid alone, and the interpolation check catches it where refinement would have split
    the grid, and nowhere else: the built inv_1's refine.json adds the slew line 0.04611 ns
    in [0.0186, 0.0966] ns and the load lines 0.003839 and 0.01049 pF in [0.001, 0.0234] pF;
    each check point that misses lies in one of those intervals (7 points, both edges,
    every one at a load in [0.001, 0.0234] pF, worst 3.40 x max(5 %, 2 ps) at 0.41 ns,
    8.48 fF), each outside them is within."""
    from irva import characterize

    monkeypatch.setattr(characterize, "refine",
                        patched_module("refine_settles_every_interval", tmp_path, monkeypatch))
    ch = characterize_cell(kit.cdl, "sg13g2_inv_1", TT, tmp_path / "runs", kit=kit)
    assert [len(a.index_2) for a in ch.arcs] == [7]
    (arc,) = ch.arcs
    (built,) = json.loads((REPO / "build" / "runs" / f"sg13g2_inv_1__{TT.tag}" / REFINE_RECORD).read_text())
    assert built["arc"] == "A->Y"
    split = {"slew": split_intervals(arc.index_1, built["index_1"]),
             "load": split_intervals(arc.index_2, built["index_2"])}
    assert split == {"slew": [(0.0186, 0.0966)], "load": [(0.001, 0.0234)]}, split
    points = interpolation.check_library(write_cell(ch, tmp_path, kit.name), kit.cdl, tmp_path / "check")

    def inside(p) -> bool:
        return (any(a < p.slew < b for a, b in split["slew"])
                or any(a < p.load < b for a, b in split["load"]))
    worst = {(p.slew, p.load, p.in_edge): max(p.delay_miss, p.slew_miss) for p in points}
    missed = {k: m for k, m in worst.items() if m > 1}
    where = {k: round(m, 3) for k, m in worst.items()}
    assert missed, where
    assert all(inside(p) for p in points if worst[(p.slew, p.load, p.in_edge)] > 1), where
    assert [p for p in points if not inside(p)], where  # points outside the intervals were checked
    assert len({(s, c) for s, c, _ in missed}) == 7, where
    assert all(0.001 < c < 0.0234 for _, c, _ in missed), where
    top = max(missed, key=missed.get)
    assert (top[0], top[1], missed[top]) == (pytest.approx(0.41035, rel=1e-3), pytest.approx(0.00848, rel=1e-3),
                                             pytest.approx(3.40, abs=0.05)), where


def test_energy_balance_on_every_sampled_point(off_grid):
    """Supply energy = internal + load (measured on the load capacitor), off the grid."""
    v = energy_balance_gate([p.e_supply for p in off_grid], [p.e_internal for p in off_grid],
                            [p.e_load for p in off_grid], SPEC["energy"]["balance"])
    assert v.passed, v.text


ENERGIES = ("supply", "internal", "pin", "load")  # J, every edge of an energy record
_ARC_EDGE = re.compile(r"^(?P<label>(?P<arc>\S+->\S+)(?: .+)?) input (?P<edge>rise|fall) slew (?P<slew>\S+) load (?P<load>\S+)$")
_HIDDEN_EDGE = re.compile(r"^(?P<pin>\S+) hidden (?P<when>.+) input (?P<edge>rise|fall) slew (?P<slew>\S+)$")


def _number(v) -> bool:
    """A finite real number, as JSON writes one (not a string, a bool, null or NaN)."""
    return isinstance(v, (int, float)) and not isinstance(v, bool) and np.isfinite(v)


def _key(x) -> str:
    return f"{float(x):.6g}"


def read_energy_records(records: dict[Path, "Group"]) -> list[dict]:
    """Every edge of the cells' energy records (each cell's run folder's energy.json,
    with the cell's Liberty group), its pair named by the run folder. What cannot be read
    fails the test, never a smaller balance: a record missing, not JSON, not a list of
    edges, or empty; an edge that is no object, or whose point or pair is not a string, or
    that lacks one of ENERGIES or holds one that is not a finite number, or whose point
    names no arc or hidden edge; an arc state without both edges at every point of its
    arc's index (the run folder's refine.json), or an arc without its states; a hidden
    state without both edges at every slew of its group in the Liberty."""
    problems, points = [], []
    for record, cell in records.items():
        where = f"{record.parent.name}/{record.name}"
        try:
            data = json.loads(record.read_text())
            refined = {a["arc"]: a for a in json.loads((record.parent / REFINE_RECORD).read_text())}
        except (OSError, ValueError, TypeError, KeyError) as e:
            problems.append(f"{where}: cannot be read ({type(e).__name__}: {e})")
            continue
        if not isinstance(data, list) or not data:
            problems.append(f"{where}: {'no list of edges' if not isinstance(data, list) else 'no edge'}")
            continue
        arcs: dict[str, dict[str, set]] = {}  # arc -> state label -> {(slew, load, edge)}
        hidden: dict[tuple[str, str], set] = {}  # (pin, when) -> {(slew, edge)}
        for k, e in enumerate(data):
            if not isinstance(e, dict):
                problems.append(f"{where} edge {k}: not an object: {e!r}")
                continue
            bad = [f for f in ("point", "pair") if not isinstance(e.get(f), str)]
            bad += [f for f in ENERGIES if not _number(e.get(f))]
            if bad:
                problems.append(f"{where} edge {k} ({e.get('point')!r}): {', '.join(bad)} missing or unreadable")
                continue
            if m := _ARC_EDGE.match(e["point"]):
                arcs.setdefault(m["arc"], {}).setdefault(m["label"], set()).add(
                    (_key(m["slew"]), _key(m["load"]), m["edge"]))
            elif m := _HIDDEN_EDGE.match(e["point"]):
                hidden.setdefault((m["pin"], m["when"]), set()).add((_key(m["slew"]), m["edge"]))
            else:
                problems.append(f"{where} edge {k}: {e['point']!r} names no arc or hidden edge")
                continue
            points.append({**e, "pair": f"{record.parent.name} {e['pair']}"})
        for name, arc in refined.items():
            grid = {(_key(s), _key(c), edge) for s in arc["index_1"] for c in arc["index_2"]
                    for edge in ("rise", "fall")}
            states = arcs.get(name, {})
            if len(states) != arc["states"]:
                problems.append(f"{where}: arc {name} has {len(states)} states, {arc['states']} in {REFINE_RECORD}")
            for label, got in states.items():
                if got != grid:
                    problems.append(f"{where}: {label}: {len(grid - got)} of its {len(grid)} edges missing, "
                                    f"{len(got - grid)} off its index")
        problems += [f"{where}: arc {a} not in {REFINE_RECORD}" for a in set(arcs) - set(refined)]
        for (pin, when), got in hidden.items():
            groups = [g for g in cell.one("pin", pin).sub("internal_power") if g.attr("when") == when]
            if len(groups) != 1:
                problems.append(f"{where}: {pin} hidden {when}: {len(groups)} groups in the Liberty")
                continue
            slews = floats(groups[0].one("rise_power").cattr("index_1")[0])
            if got != {(_key(x), edge) for x in slews for edge in ("rise", "fall")}:
                problems.append(f"{where}: {pin} hidden {when}: its edges are not both edges at each of "
                                f"the group's {len(slews)} slews")
    if problems:
        pytest.fail(f"energy records that cannot be read: {len(problems)} problems: " + "; ".join(problems[:10]))
    return points


def balance_terms(points: list[dict]) -> dict[str, list[float]]:
    """An energy record's edges: the supply's energy of each, and what a power analysis
    adds up for it, the arc's internal energy and the pin's (its input stage's, or hidden
    power), and the load's energy measured on its capacitor. Every edge pair (the input
    rising and falling in one state at one point) must hold both edges. The balance is
    held edge by edge, so it holds for each pair too; a hidden pair's rise and fall
    nearly cancel (+0.6 and -0.6 fJ), which leaves the pair's sum no scale of its own."""
    pairs: dict[str, int] = {}
    for p in points:
        pairs[p["pair"]] = pairs.get(p["pair"], 0) + 1
    odd = [k for k, n in pairs.items() if n != 2]
    assert not odd, odd[:3]
    return {"supply": [p["supply"] for p in points], "added": [p["internal"] + p["pin"] for p in points],
            "load": [p["load"] for p in points]}


def energy_records(merged_liberty: Path, dev_liberty: Path, extracted_liberty: Path,
                   runs: Path = REPO / "build" / "runs") -> dict[Path, "Group"]:
    """The energy record of every cell of the merged and development libraries, and the
    extracted a21oi_1's, each with its cell's Liberty group."""
    out = {}
    for lib, suffix in ((merged_liberty, ""), (dev_liberty, ""), (extracted_liberty, "_extracted")):
        for cell in parse(lib.read_text()).sub("cell"):
            if suffix and cell.name != "sg13g2_a21oi_1":
                continue
            out[runs / f"{cell.name}__{TT.tag}{suffix}" / ENERGY_RECORD] = cell
    return out


def test_energy_balance_on_every_characterised_point(merged_liberty, extracted_liberty, dev_liberty):
    """The same on every edge the characterisation ran, hidden power included (where the
    load's share is zero), read from each cell's energy record: the supply's energy is
    what OpenSTA adds up for it, the arc's table, the pin's group and the load, the input
    stages of the development set's nand2b_1, nor2b_2 and mux2_2 included."""
    points = read_energy_records(energy_records(merged_liberty, dev_liberty, extracted_liberty))
    assert sum("hidden" in p["point"] for p in points) >= 500
    assert sum(p["pin"] != 0 and "hidden" not in p["point"] for p in points) >= 500  # input stages
    terms = balance_terms(points)
    v = energy_balance_gate(terms["supply"], terms["added"], terms["load"], SPEC["energy"]["balance"])
    assert v.passed, v.text


@pytest.mark.parametrize("drop", ["pin", "internal"])
def test_energy_balance_without_a_term_fails(drop, dev_liberty):
    """The balance of nand2b_1's record with one term of what is added up left out (its
    input stage's energy, or the arcs'): it must fail."""
    points = json.loads((REPO / "build" / "runs" / f"sg13g2_nand2b_1__{TT.tag}" / ENERGY_RECORD).read_text())
    for p in points:
        p[drop] = 0.0
    terms = balance_terms(points)
    assert not energy_balance_gate(terms["supply"], terms["added"], terms["load"],
                                   SPEC["energy"]["balance"]).passed


def _garble(how: str, record: Path) -> str:
    """A copy of a21oi_1's energy record garbled (a stand-in for a damaged record), and
    what the refusal must name."""
    edges = json.loads(record.read_text())
    if how == "record missing":
        record.unlink()
        return "cannot be read (FileNotFoundError"
    if how == "cut short":
        text = record.read_text()
        record.write_text(text[:len(text) // 2])
        return "cannot be read (JSONDecodeError"
    if how == "empty":
        record.write_text("[]\n")
        return "no edge"
    if how == "edge pair missing":  # both edges of one point of B1->Y (!A1 * A2)
        pair = next(e["pair"] for e in edges if e["point"].startswith("B1->Y (!A1 * A2) input"))
        edges = [e for e in edges if e["pair"] != pair]
        want = "B1->Y (!A1 * A2): 2 of its 144 edges missing, 0 off its index"
    elif how == "hidden pair missing":
        pair = next(e["pair"] for e in edges if e["point"].startswith("A1 hidden (!A2 * B1) input"))
        edges = [e for e in edges if e["pair"] != pair]
        want = "A1 hidden (!A2 * B1): its edges are not both edges at each of the group's 7 slews"
    elif how == "field missing":
        del edges[5]["load"]
        want = "edge 5 ("
    elif how == "not a number":
        edges[5]["supply"] = str(edges[5]["supply"])
        want = "edge 5 ("
    elif how == "null":
        edges[5]["pin"] = None
        want = "edge 5 ("
    elif how == "NaN":
        edges[5]["internal"] = float("nan")
        want = "edge 5 ("
    record.write_text(json.dumps(edges))
    return want


@pytest.mark.parametrize("how", ["record missing", "cut short", "empty", "edge pair missing", "hidden pair missing",
                                 "field missing", "not a number", "null", "NaN"])
def test_energy_balance_refuses_a_garbled_record(how, merged_liberty, extracted_liberty, dev_liberty, tmp_path):
    """Garbles its input: the energy records of the balance above, copied, a21oi_1's
    garbled in the copy (removed, cut short, emptied, an edge pair taken out of an arc's
    grid or of a hidden group, a field removed, a field a string, null or NaN): reading
    them fails the test, naming the record and what is wrong; the copy untouched reads."""
    records = energy_records(merged_liberty, dev_liberty, extracted_liberty)
    copied = {}
    for record, cell in records.items():
        folder = tmp_path / record.parent.name
        folder.mkdir()
        for name in (ENERGY_RECORD, REFINE_RECORD):
            (folder / name).write_bytes((record.parent / name).read_bytes())
        copied[folder / ENERGY_RECORD] = cell
    assert len(read_energy_records(copied)) == sum(len(json.loads(r.read_text())) for r in records)
    garbled = tmp_path / f"sg13g2_a21oi_1__{TT.tag}" / ENERGY_RECORD
    want = _garble(how, garbled)
    with pytest.raises(pytest.fail.Exception) as e:
        read_energy_records(copied)
    message = str(e.value)
    assert f"sg13g2_a21oi_1__{TT.tag}/{ENERGY_RECORD}" in message and want in message, message


def test_strict_check_of_a_leakage_only_library(tmp_path):
    """A leakage-only library reads clean; garbled so that it carries a capacitance
    anyway, or a cell without leakage_power, it does not."""
    lib = REPO / "build" / "irva_tt_1p20V_99p85C_leakage.lib"
    text = lib.read_text()
    assert not check_file(lib)
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace("direction : input;", "direction : input;\n      capacitance : 0.002;", 1))
    assert any("carries capacitance" in p for p in check_file(bad))
    first = text.index("cell (")
    pins = re.compile(r"\n\s*pin \(").search(text, first).start()
    head = re.sub(r"\n\s*leakage_power \(\) \{[^}]*\}", "", text[first:pins])
    bad.write_text(text[:first] + head + text[pins:])
    assert any("without leakage_power" in p for p in check_file(bad))


def test_leakage_only_cell_of_one_state_needs_no_leakage_power(tmp_path):
    """A cell with no pin a source holds (a tie, a decap, a filler) has one state: in a
    leakage-only library its cell_leakage_power alone reads clean; the same cell with an
    input pin and no leakage_power does not."""
    text = (REPO / "build" / "irva_tt_1p20V_99p85C_leakage.lib").read_text()
    first = text.index("cell (")
    end = _group_end(text, first)
    cell = text[first:end]
    name = re.match(r"cell \((\S+)\)", cell).group(1)
    area = re.search(r"\n\s*area : [^;]+;", cell).group(0)
    total = re.search(r"\n\s*cell_leakage_power : [^;]+;", cell).group(0)
    one_state = f"cell ({name}) {{{area}{total}\n  }}"
    lib = tmp_path / "one_state.lib"
    lib.write_text(text[:first] + one_state + text[end:])
    assert not [p for p in check_file(lib) if name in p], check_file(lib)
    held = f"cell ({name}) {{{area}{total}\n    pin (A) {{\n      direction : input;\n    }}\n  }}"
    lib.write_text(text[:first] + held + text[end:])
    assert any(f"cell {name}: a leakage-only library's cell without leakage_power" in p for p in check_file(lib))


def _group_end(text: str, start: int) -> int:
    """The offset just past the group that opens at `start` (its braces balanced)."""
    depth = 0
    for k in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return k + 1
    raise AssertionError("unbalanced braces")


def _table(index_1, index_2, values) -> "Group":
    from irva.liberty_parse import parse

    rows = ", ".join('"' + ", ".join(f"{v:g}" for v in row) + '"' for row in values)
    text = (f'library (l) {{ cell (c) {{ pin (y) {{ timing () {{ cell_rise (t) {{\n'
            f'index_1 ("{", ".join(f"{x:g}" for x in index_1)}");\n'
            + (f'index_2 ("{", ".join(f"{x:g}" for x in index_2)}");\n' if index_2 else "")
            + f'values ({rows});\n}} }} }} }} }}\n')
    return parse(text).one("cell", "c").one("pin", "y").one("timing").one("cell_rise")


def test_interpolated_at_kit_points_off_the_grid_and_outside():
    """Our table (index 1, 2, 4 by 10, 20, 40; corners all differ) at the kit's points:
    bilinear off the grid in both axes, in the last interval of each, on a point of ours,
    and a kit point outside our index on either axis is not compared."""
    from irva.signoff.shipped import interpolated_at_kit_points

    ours = _table([1, 2, 4], [10, 20, 40], [[1, 2, 4], [3, 5, 11], [6, 9, 20]])
    kit = _table([0.5, 1.5, 3, 4], [15, 30, 40, 50], [[1] * 4] * 4)
    got, inside = interpolated_at_kit_points(ours, kit)
    assert inside.tolist() == [[False] * 4, [True, True, True, False], [True, True, True, False],
                               [True, True, True, False]]
    # (1.5, 15): between rows 1, 2 and columns 10, 20
    assert got[1][0] == pytest.approx(0.25 * (1 + 2 + 3 + 5))
    # (3, 30): last interval on both axes: rows 2..4 at half, columns 20..40 at half
    assert got[2][1] == pytest.approx(0.25 * (5 + 11 + 9 + 20))
    # (4, 40): a corner of ours
    assert got[3][2] == pytest.approx(20)
    # (3, 40) and (4, 15): on one axis's grid, off the other's
    assert got[2][2] == pytest.approx((11 + 20) / 2)
    assert got[3][0] == pytest.approx((6 + 9) / 2)
    one, inside1 = interpolated_at_kit_points(_table([1, 2, 4], None, [[1, 3, 9]]),
                                              _table([0.5, 3, 4, 5], None, [[1, 1, 1, 1]]))
    assert inside1.tolist() == [False, True, True, False]
    assert one[1] == pytest.approx(6) and one[2] == pytest.approx(9)
