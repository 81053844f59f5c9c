"""The kit report's verdict per cell (`signoff/kit_report.py`): a cell goes into the kit
library only with a usable record, a clean OpenSTA read, every shipped median within its
bound and every entry type of the independent check within its tolerance; a check that
did not run, or a section missing, leaves it out."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pytest

from irva.liberty_parse import parse
from irva.signoff import kit_report as kr
from irva.signoff.independent import Finding
from irva.signoff.shipped import TableError
from irva.signoff.spec import SPEC

BOUNDS = SPEC["shipped"]["plain"]
CORNER = "tt_1p20V_25C"
TABLE_OF = {"delay": "cell_rise", "slew": "rise_transition", "power": "rise_power", "hidden": "rise_power"}


def record(cell: str) -> dict:
    return {"cell": cell, "corner": CORNER, "cpu_seconds": 12.5, "wall_seconds": 7.0, "workers": 2,
            "sessions": 9, "table_points": 920,
            "retries": [{"step": "characterize A->Y", "tries": 2, "setting": "window x4"}],
            "slow_nodes": [{"step": "hidden power A", "edge": "fall", "node": "n1", "off_mV": 3.0,
                            "capacitance_fF": 0.5, "rest_fJ": 0.002, "bound_fJ": 0.004,
                            "tolerance_fJ": 0.1}]}


def findings(cell: str, error: float = 1e-4) -> list[Finding]:
    out = []
    for entry in kr.ENTRIES:
        if entry in kr.LOGICAL:
            out.append(Finding(cell, entry, "A->Y", "x", "x", 0.0, 0.0))
        else:
            out += [Finding(cell, entry, f"A->Y point {k}", 1.0, 1.0 + error, error, 0.005) for k in range(3)]
    return out


def cell_check(cell: str = "sg13g2_x_1", median: dict | None = None, sign: float = 1.0) -> kr.CellCheck:
    """A cell whose every check passes well inside: each shipped class's points all at
    |error| 5 % (or `median`'s), leakage 4 %, every independent entry at 0.01 %."""
    median = {"delay": 0.05, "slew": 0.05, "power": 0.05, "hidden": 0.05, "leakage": 0.04, **(median or {})}
    errors = []
    for k, table in TABLE_OF.items():
        values = np.full((3, 3) if k != "hidden" else (1, 3), sign * median[k])
        errors.append(TableError(cell, "Y" if k != "hidden" else "A", "A" if k != "hidden" else None, None,
                                 table, values, hidden=k == "hidden"))
    ours = [1.0 + sign * median["leakage"]] * 4
    return kr.CellCheck(cell, record=record(cell), sta=[], errors=errors, leakage=(ours, [1.0] * 4),
                        findings=findings(cell), needed_entries=tuple(kr.ENTRIES))


def test_a_cell_within_every_bound_is_in():
    c = cell_check()
    assert not kr.missed(kr.judge(c, BOUNDS))
    assert kr.cell_verdict(c, BOUNDS).passed


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["ours above the kit", "ours below the kit"])
@pytest.mark.parametrize("cls", ["delay", "slew", "power", "hidden", "leakage"])
def test_a_cell_just_past_a_shipped_bound_is_left_out(cls, sign):
    """Each class's median just past its bound fails, naming the class; just inside passes."""
    bound = BOUNDS[cls]
    inside = cell_check(median={cls: bound * (1 - 1e-3)}, sign=sign)
    assert not kr.missed(kr.judge(inside, BOUNDS)), kr.missed(kr.judge(inside, BOUNDS))
    past = cell_check(median={cls: bound * (1 + 1e-3)}, sign=sign)
    misses = kr.missed(kr.judge(past, BOUNDS))
    assert misses and all(f"{cls}" in m or "cell_rise" in m or "rise_transition" in m for m in misses), misses
    name = "sg13g2_x_1 leakage" if cls == "leakage" else f"sg13g2_x_1 {cls}: median |error|"
    assert any(m.startswith(name) and f"bound {bound * 100:g} %" in m for m in misses), misses


@pytest.mark.parametrize("logical", [False, True])
def test_an_independent_entry_past_its_tolerance_is_left_out(logical):
    c = cell_check()
    entry = "when" if logical else "hidden fall_power"
    for k, f in enumerate(c.findings):
        if f.entry == entry:
            c.findings[k] = Finding(f.cell, f.entry, f.where, f.written, f.measured,
                                    1.0 if logical else f.tolerance * (1 + 1e-3), f.tolerance)
            break
    misses = kr.missed(kr.judge(c, BOUNDS))
    assert len(misses) == 1 and misses[0].startswith(f"independent {entry}"), misses
    inside = cell_check()
    f = next(x for x in inside.findings if x.entry == "hidden fall_power")
    f.error = f.tolerance * (1 - 1e-3)
    assert not kr.missed(kr.judge(inside, BOUNDS))


def test_one_cell_failing_among_passing_ones():
    cells = [cell_check(f"sg13g2_c{k}_1") for k in range(5)]
    cells[3] = cell_check("sg13g2_c3_1", median={"power": BOUNDS["power"] * 1.001})
    verdicts = {c.cell: kr.cell_verdict(c, BOUNDS) for c in cells}
    assert [c for c, v in verdicts.items() if not v.passed] == ["sg13g2_c3_1"]
    text = kr.report(cells, BOUNDS, {"values": 0, "runs": 0, "whole": None}, "cmd", "abc1234, tree clean",
                     "kit.lib", ["irva_maj3"], CORNER)
    assert "5 cells, 4 in the kit library, 1 left out." in text
    rows = {}  # the first table's rows (the second is the independent check's)
    for ln in text.splitlines():
        if ln.startswith("sg13g2_c"):
            rows.setdefault(ln.split()[0], ln)
    assert rows["sg13g2_c3_1"].endswith("left out (1 miss)")
    assert all(rows[f"sg13g2_c{k}_1"].endswith("in") for k in (0, 1, 2, 4))
    left = text[text.index("Left out"):text.index("Retries")]
    assert "sg13g2_c3_1:" in left and "sg13g2_c3_1 power: median |error| 40.04 %" in left
    assert "sg13g2_c0_1" not in left
    assert "CPU seconds over the 5 cells with a record: 62.5" in text
    assert "irva_maj3" in text


def test_main_writes_the_passing_cells_and_exits_non_zero(cell_liberty_dir, tmp_path, monkeypatch):
    """One cell left out: the report and the kit library of the others are written, and
    the exit status says a cell is left out."""
    names = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1"]
    checks = [cell_check(n) for n in names]
    checks[1].sta = ["Warning: a stand-in"]  # a stand-in for a warning OpenSTA printed
    monkeypatch.setattr(kr, "check_cells", lambda *a, **k: (checks, {"values": 0, "runs": 0, "whole": None}))
    # two cells are too few for ABC to map cmp4 with (covered by the tests of yosys_problems)
    monkeypatch.setattr(kr, "yosys_problems", lambda library: [])
    out, lib = tmp_path / "kit.txt", tmp_path / "kit.lib"
    rc = kr.main(names + ["--liberty-dir", str(cell_liberty_dir), "--runs", str(tmp_path), "--shipped", "-",
                          "--netlist", "-", "--independent-runs", str(tmp_path), "--out", str(out),
                          "--library", str(lib)])
    assert rc == 1
    assert [c.name for c in parse(lib.read_text()).sub("cell")] == ["sg13g2_inv_1", "sg13g2_a21oi_1"]
    assert parse(lib.read_text()).name == f"irva_kit_{CORNER}"
    text = out.read_text()
    assert "OpenSTA read: 1 problems (Warning: a stand-in)" in text
    assert "OpenSTA reads it clean" in text
    assert str(tmp_path) not in text  # no path of the machine in a report
    checks[1].sta = []
    assert kr.main(names + ["--liberty-dir", str(cell_liberty_dir), "--runs", str(tmp_path), "--shipped", "-",
                            "--netlist", "-", "--independent-runs", str(tmp_path), "--out", str(out),
                            "--library", str(lib)]) == 0
    assert len(parse(lib.read_text()).sub("cell")) == 3


# ---------------------------------------------------------------- the record

def _write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "cell.json"
    path.write_text(text)
    return path


def test_a_record_as_written_is_usable(tmp_path):
    rec, problems = kr.read_record(_write(tmp_path, json.dumps(record("sg13g2_x_1"))), "sg13g2_x_1", CORNER)
    assert rec is not None and not problems


def _broken(cell: str, how: str) -> str:
    r = record(cell)
    if how == "garbled":
        return json.dumps(r)[:-15]
    if how == "not an object":
        return json.dumps([r])
    if how.startswith("lacks "):
        del r[how.removeprefix("lacks ")]
    elif how == "workers a bool":
        r["workers"] = True
    elif how == "cpu_seconds a string":
        r["cpu_seconds"] = "12.5"
    elif how == "sessions a float":
        r["sessions"] = 9.5
    elif how == "another cell":
        r["cell"] = "sg13g2_y_1"
    elif how == "another corner":
        r["corner"] = "ss_1p08V_125C"
    elif how == "a retry lacks tries":
        del r["retries"][0]["tries"]
    elif how == "a slow node's edge":
        r["slow_nodes"][0]["edge"] = "up"
    elif how == "a slow node lacks bound_fJ":
        del r["slow_nodes"][0]["bound_fJ"]
    elif how == "negative CPU":
        r["cpu_seconds"] = -1.0
    return json.dumps(r)


BROKEN = (["garbled", "not an object", "workers a bool", "cpu_seconds a string", "sessions a float",
           "another cell", "another corner", "a retry lacks tries", "a slow node's edge",
           "a slow node lacks bound_fJ", "negative CPU"] + [f"lacks {k}" for k in kr.RECORD_FIELDS])


@pytest.mark.parametrize("how", BROKEN)
def test_a_garbled_or_incomplete_record_leaves_the_cell_out(how, tmp_path):
    """Garbled input, not a planted fault: a cell.json garbled, cut short or lacking a
    field (or a field of the wrong type, cell or corner) is refused, and the cell is left
    out naming its record."""
    rec, problems = kr.read_record(_write(tmp_path, _broken("sg13g2_x_1", how)), "sg13g2_x_1", CORNER)
    assert rec is None and problems
    c = cell_check()
    c.record, c.record_problems = rec, problems
    misses = kr.missed(kr.judge(c, BOUNDS))
    assert len(misses) == 1 and misses[0].startswith("cell.json: "), misses
    text = kr.report([c], BOUNDS, {"values": 0, "runs": 0, "whole": None}, "cmd", "abc", None, [], CORNER)
    assert "left out (1 miss)" in text and "cells without a usable record: 1" in text


def test_a_missing_record_leaves_the_cell_out(tmp_path):
    rec, problems = kr.read_record(tmp_path / "cell.json", "sg13g2_x_1", CORNER)
    assert rec is None and problems == ["no cell.json in its run folder"]


def test_table_points_count_every_table_value():
    lib = parse('library (x) { cell (c) { pin (A) { internal_power () { rise_power (p) { index_1 ("1, 2"); '
                'values ("1, 2"); } } } pin (Y) { timing () { cell_rise (t) { index_1 ("1, 2"); '
                'index_2 ("1, 2, 3"); values ("1, 2, 3", "4, 5, 6"); } } } } }')
    assert kr.table_points(lib.one("cell", "c")) == 8


# ---------------------------------------------------------------- a section missing

def _drop(c: kr.CellCheck, what: str) -> None:
    if what == "OpenSTA not run":
        c.sta = None
    elif what == "OpenSTA warned":
        c.sta = ["Warning: sg13g2_x_1.lib line 3, unknown attribute"]
    elif what == "shipped not compared":
        c.errors = None
    elif what == "no power table compared":
        c.errors = [e for e in c.errors if e.arc_class != "power"]
    elif what == "a kit group unpaired":
        c.shipped_problems = ['sg13g2_x_1: ours has no sg13g2_x_1 timing A->Y when "!B" that the kit ships']
    elif what == "no leakage state":
        c.leakage = None
    elif what == "independent not run":
        c.findings = None
    elif what == "no leakage_power finding":
        c.findings = [f for f in c.findings if f.entry != "leakage_power"]
    elif what == "no hidden power finding":
        c.findings = [f for f in c.findings if not f.entry.startswith("hidden")]
    elif what == "independent run failed":
        c.findings, c.independent_problems = None, ["IrvaError: sg13g2_x_1: independent: no DC point"]
    elif what == "no Liberty":
        c.liberty_problems = ["no Liberty build/cells/sg13g2_x_1__tt_1p20V_25C.lib"]


SECTIONS = ["OpenSTA not run", "OpenSTA warned", "shipped not compared", "no power table compared",
            "a kit group unpaired", "no leakage state", "independent not run", "no leakage_power finding",
            "no hidden power finding", "independent run failed", "no Liberty"]


@pytest.mark.parametrize("what", SECTIONS)
def test_a_missing_section_leaves_the_cell_out(what):
    c = cell_check()
    _drop(c, what)
    assert not kr.cell_verdict(c, BOUNDS).passed
    assert kr.missed(kr.judge(c, BOUNDS))


def test_an_entry_the_cell_does_not_have_is_not_asked_for():
    """A buffer has no hidden power and no input stage of its pin's own: no hidden or
    stage finding is needed where the cell writes none (its needed entries come from its
    Liberty)."""
    lib = parse('library (x) { cell (b) { leakage_power () { when : "A"; value : 1; } '
                'pin (A) { direction : input; } pin (X) { direction : output; function : "A"; '
                'timing () { related_pin : "A"; cell_rise (t) { values ("1"); } '
                'cell_fall (t) { values ("1"); } '
                'rise_transition (t) { values ("1"); } fall_transition (t) { values ("1"); } } '
                'internal_power () { related_pin : "A"; rise_power (t) { values ("1"); } '
                'fall_power (t) { values ("1"); } } } } }')
    needed = kr.needed_entries(lib.one("cell", "b"))
    assert not any(e.startswith(("hidden", "stage")) for e in needed)
    assert set(needed) == set(kr.ENTRIES) - {"hidden rise_power", "hidden fall_power", "stage rise_power",
                                             "stage fall_power", "function"}
    c = cell_check()
    c.needed_entries = needed
    c.findings = [f for f in c.findings if not f.entry.startswith(("hidden", "stage"))]
    assert kr.cell_verdict(c, BOUNDS).passed


def test_a_slow_node_whose_bound_passes_its_tolerance_leaves_the_cell_out():
    """characterize writes a slow node's edge only with its bound within the tolerance:
    a record that shows one past it is a cell left out; at the tolerance it is in."""
    c = cell_check()
    node = c.record["slow_nodes"][0]
    node["bound_fJ"] = node["tolerance_fJ"]
    assert kr.cell_verdict(c, BOUNDS).passed
    node["bound_fJ"] = node["tolerance_fJ"] * (1 + 1e-3)
    misses = kr.missed(kr.judge(c, BOUNDS))
    assert len(misses) == 1 and misses[0].startswith("slow nodes: 1 problems (hidden power A: bound"), misses


def test_check_cells_on_a_built_cell_and_one_without_a_liberty(kit, cell_liberty_dir, tmp_path):
    """The checks themselves on inv_1 as `make` built it (its own record written here):
    OpenSTA clean, within the shipped bounds, every entry type it has within the
    independent check's tolerance: in. A cell whose characterisation left no Liberty is
    out, with the reason the make log gives; so is one whose characterisation failed in
    this run though an earlier run's Liberty is there."""
    from irva.kit import corner

    name = "sg13g2_inv_1"
    runs = tmp_path / "runs"
    (runs / f"{name}__{CORNER}").mkdir(parents=True)
    rec = record(name)
    rec["table_points"] = kr.table_points(
        parse((cell_liberty_dir / f"{name}__{CORNER}.lib").read_text()).one("cell", name))
    (runs / f"{name}__{CORNER}" / "cell.json").write_text(json.dumps(rec))
    log = tmp_path / "make.log"
    log.write_text("irva: error: sg13g2_gone_1: netlist: cell sg13g2_gone_1 is not in the CDL\n"
                   "irva: error: sg13g2_nand2_1: characterize A->Y: a stand-in's failure\n")
    checks, run = kr.check_cells([name, "sg13g2_gone_1", "sg13g2_nand2_1"], cell_liberty_dir, runs,
                                 CORNER, kit.shipped_liberty(corner("tt", 1.20, 25)), [kit.cdl],
                                 tmp_path / "ind", log)
    inv, gone, stale = checks
    miss = kr.missed(kr.judge(stale, BOUNDS))[-1]
    assert miss.startswith("Liberty: 1 problems (") and miss.endswith(
        "sg13g2_nand2_1__tt_1p20V_25C.lib is an earlier run's (characterisation failed: characterize A->Y: "
        "a stand-in's failure))"), miss
    assert kr.cell_verdict(inv, BOUNDS).passed, kr.missed(kr.judge(inv, BOUNDS))
    assert inv.sta == [] and {e.arc_class for e in inv.errors} == {"delay", "slew", "power"}
    assert set(kr.worst_entries(inv)) == set(inv.needed_entries) and run["whole"] is None
    misses = kr.missed(kr.judge(gone, BOUNDS))
    assert any("characterisation failed: netlist: cell sg13g2_gone_1 is not in the CDL" in m for m in misses)


def test_yosys_problems_none_on_a_library_that_maps(merged_liberty):
    """The proving set's library: Yosys maps cmp4 with it and proves it, no problem."""
    assert kr.yosys_problems(merged_liberty) == []


def test_yosys_problems_on_a_garbled_or_missing_library(merged_liberty, tmp_path):
    """Garbled input, not a planted fault: a library cut short cannot be read, and a
    missing one cannot be mapped: each is a problem, named as Yosys's, never a pass. (A
    wrong `function` maps and proves against itself: test_yosys.py's wrong-function
    fault, tests/faults/liberty_nand2_function_nor.patch, proves against the true
    library.)"""
    text = merged_liberty.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: len(text) // 2])
    assert [p for p in kr.yosys_problems(cut) if p.startswith("Yosys: ")]
    assert [p for p in kr.yosys_problems(tmp_path / "none.lib") if p.startswith("Yosys: ")]


# ---------------------------------------------------------------- the make log of the cells' rules

# a stand-in for the kit rule: its sub-make's line as the Makefile writes it, over rules
# that end as a characterisation can (a clean run, an `irva: error:` line, a traceback
# and nothing else, a process killed)
STAND_IN = """SHELL := /bin/bash
.DELETE_ON_ERROR:
build/cells/%__tt_1p20V_25C.lib: prerequisite
\t@case $* in \\
\t  *_error_1) echo "irva: error: $*: characterize A->Y: transient stopped" >&2; exit 2;; \\
\t  *_crash_1) python3 -c 'raise ValueError("no such table")';; \\
\t  *_killed_1) kill -9 $$$$;; \\
\tesac
\ttouch $@
prerequisite:
\t@$(PREREQUISITE)
kit-cells: $(foreach c,$(CELLS),build/cells/$(c)__tt_1p20V_25C.lib)
kit:
\t@mkdir -p build/cells
\t@set -o pipefail; $(MAKE) --no-print-directory -k kit-cells 2>&1 | tee build/kit_cells.log; \\
\t  echo $$? > build/kit_cells.status
"""


def _stand_in_kit(tmp_path: Path, cells: list[str], prerequisite: str = "true") -> Path:
    """The stand-in kit rule run over `cells`: its log (the status beside it)."""
    import os
    import subprocess

    (tmp_path / "Makefile").write_text(STAND_IN)
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    subprocess.run(["make", "--no-print-directory", "kit", f"CELLS={' '.join(cells)}",
                    f"PREREQUISITE={prerequisite}"], cwd=tmp_path, capture_output=True, text=True, env=env)
    return tmp_path / "build" / "kit_cells.log"


def test_a_failure_without_an_irva_error_line_fails_its_cell(tmp_path):
    """A characterisation that crashed with a traceback, or was killed, prints no `irva:
    error:` line: make's line of its failed rule fails the cell, naming why; the cell
    that failed with an `irva: error:` line keeps that line's reason, and the clean one
    passes."""
    cells = ["sg13g2_ok_1", "sg13g2_error_1", "sg13g2_crash_1", "sg13g2_killed_1"]
    log = _stand_in_kit(tmp_path, cells)
    assert "Traceback" in log.read_text() and (tmp_path / "build" / "kit_cells.status").read_text().strip() != "0"
    reasons = kr.characterisation_errors(log, cells, CORNER)
    assert set(reasons) == set(cells[1:]), reasons
    assert reasons["sg13g2_error_1"] == "characterisation failed: characterize A->Y: transient stopped"
    assert reasons["sg13g2_crash_1"].startswith("characterisation failed: make: Error 1"), reasons
    assert reasons["sg13g2_killed_1"].startswith("characterisation failed: make: Killed"), reasons


def test_a_crashed_characterisation_leaves_an_earlier_liberty_out(kit, cell_liberty_dir, tmp_path):
    """inv_1's Liberty is there (an earlier run's), but this run's characterisation of it
    crashed with a traceback and no `irva: error:` line: the cell is left out, its
    Liberty named as an earlier run's, with make's reason."""
    from irva.kit import corner

    name = "sg13g2_inv_1"
    log = tmp_path / "kit_cells.log"
    log.write_text("Traceback (most recent call last):\n  File \"x.py\", line 1, in <module>\n"
                   "ValueError: no such table\n"
                   f"make[1]: *** [Makefile:104: build/cells/{name}__{CORNER}.lib] Error 1\n"
                   "make[1]: Target 'kit-cells' not remade because of errors.\n")
    (check,), run = kr.check_cells([name], cell_liberty_dir, tmp_path / "runs", CORNER,
                                   kit.shipped_liberty(corner("tt", 1.20, 25)), [kit.cdl], tmp_path / "ind", log)
    assert not kr.cell_verdict(check, BOUNDS).passed
    assert check.liberty_problems and check.liberty_problems[0].endswith(
        f"{name}__{CORNER}.lib is an earlier run's (characterisation failed: make: Error 1 "
        "(no irva: error: line: it crashed or was stopped))"), check.liberty_problems


def test_a_failure_outside_the_cells_rules_fails_every_cell(tmp_path):
    """A prerequisite of every cell's rule failed (no cell was characterised in this
    run): every cell fails, naming make's line, though no rule of a cell failed."""
    cells = ["sg13g2_ok_1", "sg13g2_ok_2"]
    log = _stand_in_kit(tmp_path, cells, prerequisite="false")
    reasons = kr.characterisation_errors(log, cells, CORNER)
    assert set(reasons) == set(cells), reasons
    assert all("make failed outside the cells' rules" in r and "prerequisite" in r for r in reasons.values())


def test_a_clean_make_log_fails_no_cell(tmp_path):
    cells = ["sg13g2_ok_1", "sg13g2_ok_2"]
    log = _stand_in_kit(tmp_path, cells)
    assert (tmp_path / "build" / "kit_cells.status").read_text().strip() == "0"
    assert kr.characterisation_errors(log, cells, CORNER) == {}


def test_make_log_missing_or_not_given_is_an_error(kit, tmp_path):
    """Garbles its input: the make log is not there (or not named): whether each cell's
    characterisation failed in this run cannot be told, an error naming the log, never
    no failure."""
    from irva.errors import IrvaError
    from irva.kit import corner

    gone = tmp_path / "kit_cells.log"
    for log in (gone, None):
        with pytest.raises(IrvaError) as e:
            kr.characterisation_errors(log, ["sg13g2_inv_1"], CORNER)
        assert (e.value.cell, e.value.step) == ("-", "kit report") and "make log" in e.value.message
    with pytest.raises(IrvaError, match="make log"):
        kr.check_cells(["sg13g2_inv_1"], tmp_path, tmp_path / "runs", CORNER,
                       kit.shipped_liberty(corner("tt", 1.20, 25)), [kit.cdl], tmp_path / "ind", gone)


def test_make_status_without_a_failed_rule_in_the_log_fails_every_cell(tmp_path):
    """Garbles its input: the log cut to its rules' commands while the kit rule's status says
    make failed: no cell's failure is named, so every cell fails, naming the status; a
    status that is no number is an error."""
    from irva.errors import IrvaError

    cells = ["sg13g2_ok_1", "sg13g2_error_1"]
    log = _stand_in_kit(tmp_path, cells)
    log.write_text("".join(ln + "\n" for ln in log.read_text().splitlines() if ln.startswith("touch ")))
    reasons = kr.characterisation_errors(log, cells, CORNER)
    assert set(reasons) == set(cells) and all("make exited 2" in r for r in reasons.values()), reasons
    log.with_suffix(".status").write_text("\n")
    with pytest.raises(IrvaError, match="status"):
        kr.characterisation_errors(log, cells, CORNER)


def test_main_without_its_make_log_exits_2_and_leaves_no_kit_library(kit, cell_liberty_dir, tmp_path, capsys):
    """Garbles its input: the command line names a make log that is not there: exit 2
    with an error naming the log, no report judged and no kit library left from an
    earlier run."""
    from irva.kit import corner

    lib = tmp_path / "kit.lib"
    lib.write_text("an earlier run's kit library\n")
    rc = kr.main(["sg13g2_inv_1", "--liberty-dir", str(cell_liberty_dir), "--runs", str(tmp_path),
                  "--shipped", str(kit.shipped_liberty(corner("tt", 1.20, 25))), "--netlist", str(kit.cdl),
                  "--independent-runs", str(tmp_path / "ind"), "--out", str(tmp_path / "kit.txt"),
                  "--library", str(lib), "--make-log", str(tmp_path / "kit_cells.log")])
    err = capsys.readouterr().err
    assert rc == 2 and err.startswith("irva: error: -: kit report: make log ") and "kit_cells.log" in err, err
    assert not lib.exists() and not (tmp_path / "kit.txt").exists()


def test_a_cell_without_arcs_is_judged_on_what_the_kit_ships():
    """A filler: no arc class is asked of it (accept.needed_classes of the kit's cell, none),
    its leakage against the kit's 0 exactly 0; ours 1e-30 pW misses. An antenna whose pin
    power was not compared misses on the class the kit ships for it (hidden)."""
    findings = [Finding("sg13g2_fill_1", e, "the cell", "x", "x", 0.0, 0.0)
                for e in ("when", "is_filler_cell", "is_decap_cell", "dont_use", "dont_touch", "driver_type")]
    findings.append(Finding("sg13g2_fill_1", "cell_leakage_power", "its one state", 0.0, 0.0, 0.0, 0.02))
    needed = tuple(f.entry for f in findings)
    fill = kr.CellCheck("sg13g2_fill_1", record=record("sg13g2_fill_1"), sta=[], errors=[],
                        leakage=([0.0], [0.0]), findings=findings, needed_entries=needed, needed_classes=())
    assert not kr.missed(kr.judge(fill, BOUNDS)), kr.missed(kr.judge(fill, BOUNDS))
    fill.leakage = ([1e-30], [0.0])
    misses = kr.missed(kr.judge(fill, BOUNDS))
    assert len(misses) == 1 and misses[0].startswith("sg13g2_fill_1 leakage of zero"), misses
    antenna = kr.CellCheck("sg13g2_antennanp", record=record("sg13g2_antennanp"), sta=[], errors=[],
                           leakage=([4.4, 4.3], [4.32, 4.32]), findings=findings, needed_entries=needed,
                           needed_classes=("hidden",))
    misses = kr.missed(kr.judge(antenna, BOUNDS))
    assert misses == ["shipped tables: 1 problems (no hidden table compared)"], misses
