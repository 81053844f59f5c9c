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

from irva.characterize import ENERGY_RECORD, characterize_cell
from irva.kit import corner, read_shipped_header
from irva.liberty import write_cell
from irva.liberty_parse import floats, parse
from irva.signoff import interpolation
from irva.signoff.gates import energy_balance_gate, worst_case_gate
from irva.signoff.liberty_check import check_file
from irva.signoff.shipped import (CLASSES, Pairing, compare_libraries, drive_findings, hidden_summary,
                                  kit_cells, leakage_by_cell, leakage_verdicts, medians, read_pair,
                                  report, scalar_rows, table_verdicts)
from irva.signoff.spec import SPEC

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
    text = merged_liberty.read_text().replace("timing_type : combinational;",
                                              "timing_type : combinational;\n  timing_label : x;", 1)
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    assert any("unknown attribute timing_label" in p for p in check_file(bad))


def test_strict_check_catches_max_capacitance_past_the_table(merged_liberty, tmp_path):
    text = re.sub(r"(max_capacitance : )([\d.]+);", lambda m: f"{m.group(1)}{float(m.group(2)) * 2:g};",
                  merged_liberty.read_text(), count=1)
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    assert any("max_capacitance" in p for p in check_file(bad))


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
    """Every shipped arc found with the same sense and the same index; the median
    |error| of each arc class within its bound over all points, for every cell on its
    own, and for every delay and slew table on its own."""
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


def test_load_index_is_the_kits_on_every_proving_cell(kit, merged_liberty):
    """Derived from the netlist's drive, the written indices equal the kit's own on
    every table of every kit cell; max_capacitance is the last load."""
    mine, ref = read_pair(merged_liberty, kit.shipped_liberty(TT))
    checked = 0
    for cell in kit_cells(mine, ref):
        for pin in (p for p in cell.sub("pin") if p.attr("direction") == "output"):
            theirs = ref.one("cell", cell.name).one("pin", pin.name).sub("timing")[0].one("cell_rise")
            for t in pin.sub("timing") + pin.sub("internal_power"):
                for g in t.groups:
                    assert _index(g, 1) == _index(theirs, 1), (cell.name, g.type)
                    assert _index(g, 2) == pytest.approx(_index(theirs, 2), rel=1e-9), (cell.name, g.type)
                    checked += 1
            assert float(pin.attr("max_capacitance")) == pytest.approx(_index(theirs, 2)[-1], rel=1e-9)
    assert checked > 100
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
            for p in with_hidden:
                whens = [g.attr("when") for g in groups[p]]
                assert whens.count(None) == 1 and len(whens) >= 2, (cell.name, p)
        if cell.name in NO_HIDDEN:
            assert not with_hidden, cell.name
    summary = "\n".join(hidden_summary(lib))
    assert re.search(r"sg13g2_xor2_1\s+none: every edge of A, B moves an output", summary)


def test_hidden_power_unconditional_is_the_worst(merged_liberty):
    lib = parse(merged_liberty.read_text())
    for cell in lib.sub("cell"):
        for pin in (p for p in cell.sub("pin") if p.attr("direction") == "input"):
            groups = pin.sub("internal_power")
            if not groups:
                continue
            default = next(g for g in groups if g.attr("when") is None)
            for kind in ("rise_power", "fall_power"):
                states = np.array([floats(g.one(kind).cattr("values")[0]) for g in groups if g.attr("when")])
                got = np.array(floats(default.one(kind).cattr("values")[0]))
                assert got == pytest.approx(states.max(axis=0), rel=1e-5), (cell.name, pin.name, kind)


# ---------------------------------------------------------------- 4: interpolation, energy

@pytest.fixture(scope="session")
def off_grid(kit, merged_liberty, extracted_liberty, extracted_netlist, proving_netlists, tmp_path_factory):
    runs = tmp_path_factory.mktemp("interpolation")
    plain = interpolation.check_library(merged_liberty, proving_netlists, runs / "plain")
    extracted = interpolation.check_library(extracted_liberty, extracted_netlist, runs / "extracted")
    text = (interpolation.report(plain, "OpenSTA interpolation of the plain-netlist library vs ngspice")
            + "\n" + interpolation.report(extracted, "OpenSTA interpolation of the extracted a21oi_1 "
                                          "library vs ngspice on the extracted netlist"))
    (REPORTS / "interpolation.txt").write_text(text)
    return plain + extracted


def _worst_case(points) -> list:
    tol = SPEC["interpolation"]
    return [worst_case_gate([p.sta_delay for p in points], [p.spice_delay for p in points],
                            tol["rel"], tol["abs"], "delay"),
            worst_case_gate([p.sta_slew for p in points], [p.spice_slew for p in points],
                            tol["rel"], tol["abs"], "slew")]


def test_interpolation_within_tolerance(off_grid):
    """Worst case over the spec's off-grid points per arc and state, both edges: max(5 %, 2 ps)."""
    assert len({(p.cell, p.related_pin, p.when) for p in off_grid}) >= 50
    verdicts = _worst_case(off_grid)
    assert all(v.passed for v in verdicts), [v.text for v in verdicts]


def test_interpolation_above_first_load_interval(off_grid, merged_liberty):
    """The same check on the points above each table's second load (23.4 fF times the
    drive), where bilinear interpolation of the kit's grid holds (see UNMET.md for below)."""
    lib = parse(merged_liberty.read_text())
    second = {(p.cell, p.pin): interpolation._load_index(lib, p.cell, p.pin)[1] for p in off_grid}
    above = [p for p in off_grid if p.load >= second[(p.cell, p.pin)]]
    assert len(above) >= 450
    verdicts = _worst_case(above)
    assert all(v.passed for v in verdicts), [v.text for v in verdicts]


# ---------------------------------------------------------------- 6: planted faults

def test_fault_doubled_length_is_caught(kit, tmp_path):
    """One transistor's length doubled in the netlist (a21oi_1 MN0, the B1 pull-down):
    the library characterised from it, timed by OpenSTA, misses ngspice on the true
    netlist by more than the tolerance of check 4 on the B1 arcs (points above the
    first load interval, where the true library is within it)."""
    cdl = kit.cdl.read_text()
    cell = re.search(r"^\.SUBCKT sg13g2_a21oi_1 .*?^\.ENDS", cdl, re.M | re.S).group(0)
    faulty = re.sub(r"^(MN0 Y B1 VSS VSS sg13_lv_nmos .*?l=)130\.00n", r"\g<1>260.00n", cell, flags=re.M)
    assert faulty != cell
    netlist = tmp_path / "a21oi_long.cdl"
    netlist.write_text(faulty + "\n")
    ch = characterize_cell(netlist, "sg13g2_a21oi_1", TT, tmp_path / "runs", kit=kit)
    lib = write_cell(ch, tmp_path, kit.name)
    points = interpolation.check_library(lib, kit.cdl, tmp_path / "check", n=6)
    loads = read_shipped_header(kit, TT).loads
    misses = {}
    for p in points:
        if p.load >= loads[1]:
            key = f"{p.related_pin}->{p.pin} {p.when}"
            misses[key] = max(misses.get(key, 0.0), p.delay_miss, p.slew_miss)
    caught = {k for k, v in misses.items() if v > 1.0}
    assert caught, misses
    assert all(k.startswith("B1->Y") for k in caught), misses


def test_energy_balance_on_every_sampled_point(off_grid):
    """Supply energy = internal + load (measured on the load capacitor), off the grid."""
    v = energy_balance_gate([p.e_supply for p in off_grid], [p.e_internal for p in off_grid],
                            [p.e_load for p in off_grid], SPEC["energy"]["balance"])
    assert v.passed, v.text


def test_energy_balance_on_every_characterised_point(merged_liberty, extracted_liberty):
    """The same on every edge the characterisation ran, hidden power included (where the
    load's share is zero), read from each cell's energy record."""
    runs = REPO / "build" / "runs"
    cells = [c.name for c in parse(merged_liberty.read_text()).sub("cell")]
    records = [runs / f"{c}__{TT.tag}" / ENERGY_RECORD for c in cells]
    records.append(runs / f"sg13g2_a21oi_1__{TT.tag}_extracted" / ENERGY_RECORD)
    points = [p for r in records for p in json.loads(r.read_text())]
    assert sum("hidden" in p["point"] for p in points) >= 500
    v = energy_balance_gate([p["supply"] for p in points], [p["internal"] for p in points],
                            [p["load"] for p in points], SPEC["energy"]["balance"])
    assert v.passed, v.text


def test_strict_check_of_a_leakage_only_library(tmp_path):
    """A leakage-only library reads clean; one that carries a capacitance anyway, or a
    cell without leakage_power, does not."""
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
