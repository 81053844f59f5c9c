"""Checks whose input is missing or garbled fail, naming what is missing, instead of
passing: Netgen's JSON result of an LVS, the list of unmet figures a release reads, an
output pin's max_capacitance, a SPEF's *D_NET sections, and ngspice's failure lines
that hold the word "warning"."""
from __future__ import annotations

import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from irva import layout, ngspice
from irva.errors import IrvaError
from irva.kit import corner, open_kit
from irva.signoff import pathcheck
from irva.signoff.liberty_check import check_text

REPO = Path(__file__).resolve().parents[1]
SAMPLES = REPO / "samples"


# ---------------------------------------------------------------- 1: LVS without its JSON result

INV = "sg13g2_inv_1"



@pytest.fixture(scope="module")
def inv_lvs_netlist(kit, tmp_path_factory):
    return layout.extract_lvs(kit, INV, tmp_path_factory.mktemp("lvs_netlist"))


def _spoil_json(how: str):
    """What is done to Netgen's lvs.json after Netgen wrote it."""
    def spoil(path: Path) -> None:
        assert path.is_file()  # Netgen wrote it: the test takes it away or spoils it
        if how == "missing":
            path.unlink()
        elif how == "cut short":
            text = path.read_text()
            path.write_text(text[:len(text) // 2])
        elif how == "not a list":
            path.write_text('{"name": ["%s", "%s"]}\n' % (INV, INV))
        elif how == "empty list":
            path.write_text("[]\n")
        elif how == "another cell":
            path.write_text(path.read_text().replace(INV, "sg13g2_nand2_1"))
        elif how == "unreadable":
            path.unlink()
            path.mkdir()  # a folder where the file should be: reading it fails
    return spoil


@pytest.mark.parametrize("how", ["missing", "cut short", "not a list", "empty list", "another cell",
                                 "unreadable"])
def test_lvs_without_a_readable_json_result_is_an_error(kit, inv_lvs_netlist, tmp_path, monkeypatch, how):
    """An LVS whose text report says the circuits match, but whose JSON result (which
    `lvs` reads for unmatched nets, devices and pins) is missing, unreadable or holds no
    comparison of the cell, raises naming the cell, the step and lvs.json; no report
    is put in place."""
    real = layout._tool

    def tool(cmd, work, env, cell, step, log):
        out = real(cmd, work, env, cell, step, log)
        if step == "lvs":
            _spoil_json(how)(work / "lvs.json")
        return out

    monkeypatch.setattr(layout, "_tool", tool)
    out = tmp_path / "out"
    with pytest.raises(IrvaError) as e:
        layout.lvs(kit, INV, inv_lvs_netlist, out)
    assert (e.value.cell, e.value.step) == (INV, "lvs")
    assert "lvs.json" in e.value.message, e.value.message
    assert not (out / f"{INV}.lvs.report").exists()


def test_lvs_with_its_json_result_still_matches(kit, inv_lvs_netlist, tmp_path):
    report = layout.lvs(kit, INV, inv_lvs_netlist, tmp_path / "out")
    assert report.is_file()


# ---------------------------------------------------------------- 2: the release's list of unmet figures

HEADER = ("# Unmet figures\n\nText.\n\n| test id | figure wanted | figure measured | why |\n"
          "|---|---|---|---|\n")


def _release_check(unmet: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "-s", "--no-print-directory", "release-check", f"UNMET={unmet}"],
                          cwd=REPO, capture_output=True, text=True)


def _said(run: subprocess.CompletedProcess) -> str:
    return run.stdout + run.stderr


def test_release_refused_without_the_list(tmp_path):
    missing = tmp_path / "UNMET.md"
    run = _release_check(missing)
    assert run.returncode != 0, _said(run)
    assert "release refused" in _said(run) and str(missing) in _said(run), _said(run)
    assert "integer expression expected" not in _said(run), _said(run)


def test_release_refused_when_the_list_cannot_be_read(tmp_path):
    folder = tmp_path / "UNMET.md"
    folder.mkdir()  # a folder in the file's place: it cannot be read as the list
    run = _release_check(folder)
    assert run.returncode != 0, _said(run)
    assert "release refused" in _said(run) and str(folder) in _said(run), _said(run)


@pytest.mark.parametrize("rows,count", [
    (["| tests/test_x.py::test_y | a | b | c |"], "1 row"),
    (["| `tests/test_x.py::test_y` | a | b | c |", "| tests/test_x.py::test_z[p] | a | b | c |"], "2 rows"),
    (["|tests/test_x.py::test_y|a|b|c|"], "1 row"),
])
def test_release_counts_every_row_naming_a_test(tmp_path, rows, count):
    unmet = tmp_path / "UNMET.md"
    unmet.write_text(HEADER + "\n".join(rows) + "\n")
    run = _release_check(unmet)
    assert run.returncode != 0, _said(run)
    assert f"holds {count} " in _said(run), _said(run)


@pytest.mark.parametrize("row", [
    "| tests/test_x.py::test_y | a | b |",  # a cell short
    "| test_x.py::test_y | a | b | c |",  # no tests/ folder
    "| something not built | a | b | c |",
    "| `tests/test_x.py` | a | b | c |",  # a file, no test
])
def test_release_refused_by_a_row_it_cannot_read(tmp_path, row):
    unmet = tmp_path / "UNMET.md"
    unmet.write_text(HEADER + row + "\n")
    run = _release_check(unmet)
    assert run.returncode != 0, _said(run)
    assert "release refused" in _said(run) and row in _said(run), _said(run)


def test_release_allowed_with_an_empty_table(tmp_path):
    unmet = tmp_path / "UNMET.md"
    unmet.write_text(HEADER)
    run = _release_check(unmet)
    assert run.returncode == 0, _said(run)


# ---------------------------------------------------------------- 3: an output pin without max_capacitance

def test_output_pin_without_max_capacitance_is_a_problem():
    text = (SAMPLES / "irva_tt_1p20V_25C.lib").read_text()
    assert not check_text(text, "sample")
    m = re.search(r"\n\s*max_capacitance : [\d.]+;", text)
    cell = re.findall(r"\bcell \((\w+)\)", text[:m.start()])[-1]
    pin = re.findall(r"\bpin \((\w+)\)", text[:m.start()])[-1]
    problems = check_text(text[:m.start()] + text[m.end():], "sample")
    assert any("max_capacitance" in p and f"cell {cell}" in p and f" {pin} " in p for p in problems), problems


def test_output_pin_with_a_max_capacitance_not_a_number_is_a_problem():
    text = (SAMPLES / "irva_tt_1p20V_25C.lib").read_text()
    bad = re.sub(r"max_capacitance : [\d.]+;", "max_capacitance : much;", text, count=1)
    problems = check_text(bad, "sample")
    assert any("max_capacitance" in p and "not a number" in p for p in problems), problems


def test_table_without_its_own_load_index_is_judged_on_the_templates():
    """buf_8's first table garbled: its own index_2 gone and its rows cut to the
    template's seven loads (0.001-0.3 pF), the shape of the template's: its last load is
    then the template's 0.3 pF, not the pin's max_capacitance of 2.4 pF, a problem."""
    text = (SAMPLES / "irva_tt_1p20V_25C.lib").read_text()
    start = text.index("cell (sg13g2_buf_8)")
    a = text.index("cell_rise (", start)
    b = text.index("}", a)
    table = text[a:b]
    cut = re.sub(r"\n\s*index_2 \([^)]*\);", "", table)
    cut = re.sub(r'"([^"]+)"', lambda m: '"' + ", ".join(m.group(1).split(", ")[:7]) + '"'
                 if m.group(1).count(",") == 9 else m.group(0), cut)
    rows = re.findall(r'"([^"]+)"', cut)
    assert len(rows) == 8 and all(len(r.split(", ")) == 7 for r in rows), cut  # index_1 and 7 rows
    problems = check_text(text[:a] + cut + text[b:], "sample")
    assert any("sg13g2_buf_8" in p and "max_capacitance 2.4 is not the last index_2 0.3" in p
               for p in problems), problems


@pytest.mark.parametrize("name", ["irva_tt_1p20V_99p85C_leakage.lib", "irva_tt_1p20V_74p85C_leakage.lib"])
def test_leakage_only_library_needs_no_max_capacitance(name):
    text = (SAMPLES / name).read_text()
    assert "direction : output;" in text and "max_capacitance" not in text
    assert not check_text(text, name)


# ---------------------------------------------------------------- 4: a SPEF without its *D_NET sections

def test_spef_without_any_d_net_is_an_error(tmp_path):
    text = pathcheck.CHAIN4.spef.read_text()
    spef = tmp_path / "nets_gone.spef"
    spef.write_text(text[:text.index("*D_NET")])
    with pytest.raises(IrvaError) as e:
        pathcheck.read_spef_caps(spef)
    assert spef.name in str(e.value) and "*D_NET" in e.value.message, str(e.value)


def _without_net(tmp_path: Path, net: str) -> pathcheck.Chain:
    text = pathcheck.CHAIN4.spef.read_text()
    start = text.index(f"*D_NET {net} ")
    end = text.index("*END", start) + len("*END\n")
    spef = tmp_path / f"without_{net}.spef"
    spef.write_text(text[:start] + text[end:])
    return dataclasses.replace(pathcheck.CHAIN4, spef=spef)


@pytest.mark.parametrize("every_net", [True, False])
def test_d_net_of_a_net_the_design_lacks_is_an_error(tmp_path, every_net):
    """chain4's SPEF garbled with a *D_NET for n99, a net chain4.v does not have (a SPEF of
    another design, or of another version of it): an error naming the net, not a wire
    capacitance quietly unused."""
    text = pathcheck.CHAIN4.spef.read_text()
    start = text.index("*D_NET n3 ")
    end = text.index("*END", start) + len("*END\n")
    spef = tmp_path / "with_n99.spef"
    spef.write_text(text[:end] + "\n" + text[start:end].replace("n3", "n99") + text[end:])
    chain = dataclasses.replace(pathcheck.CHAIN4, spef=spef)
    with pytest.raises(IrvaError) as e:
        pathcheck.chain_wire_caps(chain, every_net=every_net)
    assert e.value.cell == chain.top and "n99" in e.value.message, str(e.value)


@pytest.mark.parametrize("net", ["n3", "y"])
def test_simulated_net_without_a_d_net_is_an_error(tmp_path, net):
    """A net the transistor-level deck puts a wire on (a stage's output, the chain's
    output) with no *D_NET while the others have one: the deck is refused, naming the
    net and the SPEF, before any simulation."""
    chain = _without_net(tmp_path, net)
    th = pathcheck.Thresholds(0.5, 0.5, 0.2, 0.8, 1.0)
    folder = tmp_path / "ngspice"
    with pytest.raises(IrvaError) as e:
        pathcheck.spice_chain(chain, th, corner("tt", 1.2, 25), open_kit(), folder)
    assert e.value.step == "pathcheck" and net in e.value.message and chain.spef.name in e.value.message, \
        str(e.value)
    assert not (folder / "ngspice.out").exists()


@pytest.mark.parametrize("net", ["n3", "y", "hi", "a"])
def test_check_chain_refuses_a_net_without_a_d_net_before_opensta(tmp_path, net):
    """Every net of the design, the input and the held ones too (OpenSTA reads their
    wires), must have its *D_NET: the whole-path check refuses before either side runs
    (the library named here does not exist, so any run of OpenSTA would fail otherwise)."""
    chain = _without_net(tmp_path, net)
    with pytest.raises(IrvaError) as e:
        pathcheck.check_chain(tmp_path / "no_library.lib", tmp_path / "out", chain)
    assert e.value.step == "pathcheck" and chain.spef.name in e.value.message, str(e.value)
    assert re.search(rf"\bnet {net} of chain4\.v", e.value.message), e.value.message


# ---------------------------------------------------------------- 5: ngspice failures that say "warning"

STOPPED_AT_WARNING = """* a transient that stops short at a node named warning
B1 0 warning I = time > 1n ? (v(warning) > 0.5 ? -1 : 1) : 0
R1 warning 0 1k
.control
tran 1p 2n
echo irva_end
quit
.endc
.end
"""


def test_transient_stopped_short_at_a_node_named_warning_is_an_error(kit, tmp_path):
    """ngspice stops a transient ("doAnalyses: TRAN: Timestep too small ... trouble with
    node "warning"", then "tran simulation(s) aborted") and exits 0: the run raises."""
    with pytest.raises(IrvaError) as e:
        ngspice.run(STOPPED_AT_WARNING, tmp_path / "run", kit, "deck", "tran")
    assert (e.value.cell, e.value.step) == ("deck", "tran")
    assert re.search(r"timestep too small|aborted", e.value.message, re.I), e.value.message


@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-24: trouble with node "warning"',
    "Warning: doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-24",
    "tran simulation(s) aborted",
    "op simulation(s) aborted",
    "Warning: tran simulation(s) aborted",
    "Error: unknown subckt: x1 a b warning_cell",
    "Warning: Transient op failed, timestep too small",
    "Fatal error in the warning handler",
])
def test_failure_line_is_not_excused_by_warning(tmp_path, line):
    out = f"Circuit: * deck\n{line}\nNo. of Data Rows : 10\n"
    with pytest.raises(IrvaError) as e:
        ngspice.check_output(out, tmp_path, "cell", "step")
    assert line.strip() in e.value.message


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: source stepping failed",
    "Warning: Could not find the instance line for m1,",
])
def test_genuine_warning_is_not_an_error(tmp_path, line):
    out = f"Note: Starting dynamic gmin stepping\n{line}\nNote: Transient op finished successfully\n"
    ngspice.check_output(out, tmp_path, "cell", "step")


# ---------------------------------------------------------------- 5: a library without any cell group

def _without_cells(text: str) -> str:
    """The library's text with every cell group cut away: its header, templates and
    closing brace kept."""
    return text[:re.search(r"\n\s*cell \(", text).start()] + "\n}\n"


@pytest.mark.parametrize("name", ["irva_tt_1p20V_25C.lib", "irva_tt_1p20V_74p85C_leakage.lib"])
def test_library_without_any_cell_is_a_problem(name):
    """Garbles its input: a sample library with every cell group cut away (a writer that
    wrote no cell) is no clean library but a problem naming the library, for a full
    library and a leakage-only one alike."""
    text = (SAMPLES / name).read_text()
    assert not check_text(text, name)
    cut = _without_cells(text)
    assert "cell (" not in cut
    problems = check_text(cut, name)
    assert any(p.startswith(f"{name}:") and "no cell" in p for p in problems), problems


# ---------------------------------------------------------------- 6: the devices rule with more than one own cell

STAND_IN_IRVA = """#!/bin/bash
# a stand-in for `irva devices NETLIST --cell CELL...`: fails for the cell named in FAIL_CELL
for a in "$@"; do
  if [ "$a" = "$FAIL_CELL" ]; then echo "irva: error: $a: devices: stand-in failure" >&2; exit 2; fi
done
echo "devices of $*"
"""


def _devices_rule(tmp_path: Path, own: list[str], fail: str) -> tuple[subprocess.CompletedProcess, Path]:
    """The Makefile's devices rule run with a stand-in for irva (nothing of the solver
    runs), its target and its venv in `tmp_path`, the project's own cells `own`, one
    command of which (`fail`) fails."""
    import os

    irva = tmp_path / "irva"
    irva.write_text(STAND_IN_IRVA)
    irva.chmod(0o755)
    venv = tmp_path / "venv"
    venv.mkdir()
    (venv / ".installed").touch()  # newer than pyproject.toml: nothing is installed
    target = tmp_path / "devices" / "proving_set.txt"
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    env["FAIL_CELL"] = fail
    args = ["make", "--no-print-directory", "-f", str(REPO / "Makefile"), str(target), f"DEVICES={target}",
            f"VENV={venv}", f"IRVA={irva}", "CDL=kit.cdl", f"OWN_CELLS={' '.join(own)}"]
    args += [f"NETLIST_{c}=tests/cases/{c}.cdl" for c in own]
    return subprocess.run(args, cwd=REPO, env=env, capture_output=True, text=True), target


@pytest.mark.parametrize("fail", ["own_a", "own_b", "sg13g2_inv_1"])
def test_devices_rule_fails_on_any_command_that_fails(tmp_path, fail):
    """Garbles its input: a stand-in irva that fails for one cell, the first or the last
    of two own cells or one of the proving set's: the rule fails and writes no device
    list, whichever it is (an earlier failure is not masked by a later success)."""
    run, target = _devices_rule(tmp_path, ["own_a", "own_b"], fail)
    assert run.returncode != 0, run.stdout + run.stderr
    assert "stand-in failure" in run.stderr and not target.exists(), run.stdout + run.stderr


def test_devices_rule_writes_every_cell_when_none_fails(tmp_path):
    run, target = _devices_rule(tmp_path, ["own_a", "own_b"], "none")
    assert run.returncode == 0, run.stdout + run.stderr
    lines = target.read_text().splitlines()
    assert len(lines) == 3 and lines[1].endswith("--cell own_a") and lines[2].endswith("--cell own_b"), lines
