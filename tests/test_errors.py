"""Bad input: every error is an IrvaError that names the cell and the step, from the
library and through the command line (exit status 2, the error on stderr, nothing
written)."""
import subprocess
import sys
from pathlib import Path

import pytest

from irva import cli
from irva.arcless import recognise
from irva.errors import IrvaError
from irva.kit import corner, open_kit
from irva.liberty import merge, write_atomic
from irva.logic import analyse
from irva.netlist import read_subckt
from irva.paths import file_to_write, folder_to_write

CASES = Path(__file__).parent / "cases"

INV = ("MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n"
       "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\n")


def raises(cell: str, step: str, *words: str):
    """Context: an IrvaError of `cell` at `step` whose text names both and has `words`."""
    class _Check:
        def __enter__(self):
            self.ctx = pytest.raises(IrvaError)
            self.info = self.ctx.__enter__()
            return self.info

        def __exit__(self, *exc):
            suppressed = self.ctx.__exit__(*exc)
            e = self.info.value
            assert (e.cell, e.step) == (cell, step), str(e)
            text = str(e)
            assert text.startswith(f"{cell}: {step}: ")
            assert text == f"{cell}: {step}: {e.message}"
            for w in words:
                assert w in e.message, (w, e.message)
            return suppressed
    return _Check()


def netlist(tmp_path, text: str, name: str = "bad.cdl") -> Path:
    f = tmp_path / name
    f.write_text(text)
    return f


# ---------------------------------------------------------------- the error itself

def test_irva_error_fields_and_text():
    e = IrvaError("sg13g2_inv_1", "netlist", "something is wrong")
    assert (e.cell, e.step, e.message) == ("sg13g2_inv_1", "netlist", "something is wrong")
    assert str(e) == "sg13g2_inv_1: netlist: something is wrong"


def test_irva_error_pickles():
    import pickle
    e = pickle.loads(pickle.dumps(IrvaError("c", "logic", "m")))
    assert isinstance(e, IrvaError) and (e.cell, e.step, e.message) == ("c", "logic", "m")


# ---------------------------------------------------------------- netlist step

def test_missing_ends_at_end_of_file():
    with raises("irva_open", "netlist", "missing .ENDS", "irva_open", "line 2"):
        read_subckt(CASES / "bad_no_ends.cdl", "irva_open")


def test_missing_ends_before_next_subckt():
    with raises("irva_open", "netlist", ".subckt inside irva_open", "missing .ENDS"):
        read_subckt(CASES / "bad_nested.cdl", "irva_open")


def test_cell_after_an_unclosed_one_still_reads():
    assert read_subckt(CASES / "bad_nested.cdl", "irva_next").pins == ["Y", "A", "VDD", "VSS"]


def test_unknown_model():
    with raises("irva_badmodel", "netlist", "MN0", "unknown model 'nch'", "sg13_lv_nmos"):
        read_subckt(CASES / "bad_model.cdl", "irva_badmodel")


def test_cell_not_in_file():
    with raises("irva_absent", "netlist", "irva_absent is not in maj3.cdl"):
        read_subckt(CASES / "maj3.cdl", "irva_absent")


def test_cell_not_in_kit_cdl():
    kit = open_kit()
    with raises("sg13g2_nand7_1", "netlist", "is not in sg13g2_stdcell.cdl"):
        read_subckt(kit.cdl, "sg13g2_nand7_1")


def test_cell_name_must_match_exactly():
    with raises("irva_maj", "netlist", "is not in"):
        read_subckt(CASES / "maj3.cdl", "irva_maj")


def test_no_netlist_file(tmp_path):
    with raises("irva_inv", "netlist", "no netlist file"):
        read_subckt(tmp_path / "missing.cdl", "irva_inv")


def test_pininfo_names_a_pin_absent_from_the_port_list():
    with raises("irva_pininfo", "netlist", "*.PININFO names Z", "not a port"):
        read_subckt(CASES / "bad_pininfo.cdl", "irva_pininfo")


@pytest.mark.parametrize("line, words", [
    ("MN0 Y A VSS sg13_lv_nmos w=1u l=0.13u\n", ("wants 4 nodes and a model",)),
    ("MN0 Y A VSS VSS sg13_lv_nmos l=0.13u\n", ("MN0", "no w=")),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1u\n", ("MN0", "no l=")),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1x2u l=0.13u\n", ("cannot read the number", "1x2u")),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u m=two\n", ("cannot read the number",)),
    ("C0 Y VSS\n", ("capacitor C0 without a value",)),
    ("R0 Y VSS\n", ("resistor R0 without a value",)),
    ("C0 Y VSS lots\n", ("cannot read the number", "lots")),
    ("Q0 Y A VSS npn\n", ("element Q0", "does not read")),
    ("DD1 VSS A dnwell m=1 w=780n l=780n\n", ("diode DD1", "unknown model 'dnwell'")),
])
def test_bad_element_lines(tmp_path, line, words):
    f = netlist(tmp_path, ".SUBCKT irva_c Y A VDD VSS\n" + INV + line + ".ENDS\n")
    with raises("irva_c", "netlist", *words):
        read_subckt(f, "irva_c")


def test_bad_element_line_number(tmp_path):
    f = netlist(tmp_path, ".SUBCKT irva_c Y A VDD VSS\n" + INV + "Q0 Y A VSS npn\n.ENDS\n")
    with raises("irva_c", "netlist", "line 4"):
        read_subckt(f, "irva_c")


def test_cell_without_transistors(tmp_path):
    """A cell without devices is read (a filler is one); one with a signal pin is no
    filler (arcless.recognise), and the logic refuses it."""
    f = netlist(tmp_path, ".SUBCKT irva_empty Y VDD VSS\nC0 Y VSS 1f\n.ENDS\n")
    sub = read_subckt(f, "irva_empty")
    assert sub.devices == [] and sub.diodes == []
    assert recognise(sub) is None
    with raises("irva_empty", "netlist", "no transistors"):
        analyse(sub)


def test_continuation_with_nothing_before_it(tmp_path):
    f = netlist(tmp_path, "+ w=1u\n.SUBCKT irva_c Y A VDD VSS\n" + INV + ".ENDS\n")
    with raises("irva_c", "netlist", "line 1", "continuation"):
        read_subckt(f, "irva_c")


# a MOS instance parameter one step past its limit: sizes must be positive, counts
# positive whole numbers, junction geometry not negative
@pytest.mark.parametrize("param, what", [
    ("w=0", "channel width must be positive"),
    ("w=-1u", "channel width must be positive"),
    ("l=0", "channel length must be positive"),
    ("l=-1a", "channel length must be positive"),
    ("ng=0", "number of gate fingers must be a positive whole number"),
    ("ng=-1", "number of gate fingers must be a positive whole number"),
    ("ng=1.5", "number of gate fingers must be a positive whole number"),
    ("nf=0", "number of gate fingers must be a positive whole number"),
    ("nf=2.5", "number of gate fingers must be a positive whole number"),
    ("m=0", "multiplier (devices in parallel) must be a positive whole number"),
    ("m=-1", "multiplier (devices in parallel) must be a positive whole number"),
    ("m=1.5", "multiplier (devices in parallel) must be a positive whole number"),
    ("ad=-1a", "drain junction area must not be negative"),
    ("as=-0.1p", "source junction area must not be negative"),
    ("pd=-1n", "drain junction perimeter must not be negative"),
    ("ps=-2u", "source junction perimeter must not be negative"),
])
def test_mos_parameter_past_its_limit(tmp_path, param, what):
    key = param.split("=")[0]
    sizes = {"w": "w=1u", "l": "l=0.13u"}
    sizes.pop(key, None)
    f = netlist(tmp_path, ".SUBCKT irva_c Y A VDD VSS\n"
                f"MN0 Y A VSS VSS sg13_lv_nmos {' '.join(sizes.values())} {param}\n"
                "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n")
    with raises("irva_c", "netlist", f"device MN0: {param}: the {what}"):
        read_subckt(f, "irva_c")


@pytest.mark.parametrize("ports, words", [
    ("Y A A VDD VSS", "line 1: port A listed twice on the .SUBCKT line"),
    ("Y A VDD VSS y", "port y listed twice on the .SUBCKT line (Y and y are one net to SPICE)"),
])
def test_port_listed_twice(tmp_path, ports, words):
    f = netlist(tmp_path, f".SUBCKT irva_c {ports}\n" + INV + ".ENDS\n")
    with raises("irva_c", "netlist", words):
        read_subckt(f, "irva_c")


def test_duplicate_instance_names_both_lines():
    with raises("irva_dup_inv", "netlist", "instance name MP0 given twice: line 4 and line 5"):
        read_subckt(CASES / "bad_duplicate_instance.cdl", "irva_dup_inv")


@pytest.mark.parametrize("first, second, words", [
    ("MN5 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u", "mn5 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u",
     ("instance name mn5 given twice: line 4 and line 5", "MN5 and mn5 are one name to SPICE")),
    ("C0 Y VSS 1f", "C0 A VSS 1f", ("instance name C0 given twice: line 4 and line 5",)),
    ("R1 Y Y2 10", "r1 A A2 10", ("instance name r1 given twice", "R1 and r1")),
])
def test_duplicate_instance_names_of_any_element(tmp_path, first, second, words):
    f = netlist(tmp_path, ".SUBCKT irva_c Y A VDD VSS\n" + INV + f"{first}\n{second}\n.ENDS\n")
    with raises("irva_c", "netlist", *words):
        read_subckt(f, "irva_c")


def test_subckt_defined_twice_both_lines():
    with raises("irva_twice_inv", "netlist", "subcircuit irva_twice_inv is defined more than once",
                "line 2 and line 8"):
        read_subckt(CASES / "bad_duplicate_subckt.cdl", "irva_twice_inv")


def test_subckt_defined_twice_in_two_spellings(tmp_path):
    f = netlist(tmp_path, ".SUBCKT irva_c Y A VDD VSS\n" + INV + ".ENDS\n"
                ".subckt IRVA_C Y A VDD VSS\n" + INV + ".ends\n")
    for cell in ("irva_c", "IRVA_C"):
        with raises(cell, "netlist", "defined more than once", "line 1 and line 5",
                    "IRVA_C and irva_c are one name", "case-insensitively"):
            read_subckt(f, cell)


def test_subckt_defined_three_times(tmp_path):
    f = netlist(tmp_path, (".SUBCKT irva_c Y A VDD VSS\n" + INV + ".ENDS\n") * 3)
    with raises("irva_c", "netlist", "line 1, line 5 and line 9"):
        read_subckt(f, "irva_c")


def test_cell_asked_in_another_spelling(tmp_path):
    f = netlist(tmp_path, ".SUBCKT IRVA_C Y A VDD VSS\n" + INV + ".ENDS\n")
    with raises("irva_c", "netlist", "cell irva_c is not in bad.cdl", "it holds IRVA_C"):
        read_subckt(f, "irva_c")


# ---------------------------------------------------------------- netlist files

def test_netlist_that_is_a_folder(tmp_path):
    with raises("irva_c", "netlist", f"netlist file {tmp_path} is a folder, not a file"):
        read_subckt(tmp_path, "irva_c")


def test_netlist_under_a_file(tmp_path):
    f = netlist(tmp_path, "* a file, not a folder\n")
    with raises("irva_c", "netlist", f"no netlist file {f / 'inv.cdl'}", f"{f} is a file, not a folder"):
        read_subckt(f / "inv.cdl", "irva_c")


def test_netlist_that_cannot_be_read(tmp_path):
    # a link to itself: no user, root included, can open it
    loop = tmp_path / "loop.cdl"
    loop.symlink_to(loop.name)
    with raises("irva_c", "netlist", f"cannot read netlist file {loop}"):
        read_subckt(loop, "irva_c")


# ---------------------------------------------------------------- logic step

def test_gate_net_neither_pin_nor_driven():
    sub = read_subckt(CASES / "bad_gate_net.cdl", "irva_nopin")
    with raises("irva_nopin", "logic", "gate net B", "neither an input pin nor driven",
                "a pin is missing"):
        analyse(sub)


def test_input_pin_driving_no_gate(tmp_path):
    f = netlist(tmp_path, ".SUBCKT irva_c Y A B VDD VSS\n*.PININFO A:I B:I Y:O VDD:B VSS:B\n"
                + INV + ".ENDS\n")
    with raises("irva_c", "logic", "input pin B drives no transistor gate"):
        analyse(read_subckt(f, "irva_c"))


def test_pin_connected_to_nothing(tmp_path):
    f = netlist(tmp_path, ".SUBCKT irva_c Y A NC VDD VSS\n" + INV + ".ENDS\n")
    with raises("irva_c", "logic", "pin NC connects to no transistor"):
        analyse(read_subckt(f, "irva_c"))


def test_output_not_driven(tmp_path):
    f = netlist(tmp_path, ".SUBCKT irva_c Y Z A VDD VSS\n*.PININFO A:I Y:O Z:O VDD:B VSS:B\n"
                + INV + ".ENDS\n")
    with raises("irva_c", "logic", "output pin Z touches no transistor channel"):
        analyse(read_subckt(f, "irva_c"))


def test_fight_between_pull_up_and_pull_down(tmp_path):
    # the pmos is driven by the wrong polarity: both networks conduct at A=1
    f = netlist(tmp_path, ".SUBCKT irva_c Y A VDD VSS\n"
                "MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                "MN1 Y A VDD VSS sg13_lv_nmos w=1u l=0.13u\n"
                "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n")
    with raises("irva_c", "logic", "net Y is pulled both up and down", "A=1"):
        analyse(read_subckt(f, "irva_c"))


def test_floating_net(tmp_path):
    f = netlist(tmp_path, ".SUBCKT irva_c Y A B VDD VSS\n"
                "MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                "MP0 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n")
    with raises("irva_c", "logic", "net Y floats", "not static CMOS"):
        analyse(read_subckt(f, "irva_c"))


def test_no_supply_pin(tmp_path):
    f = netlist(tmp_path, ".SUBCKT irva_c Y A VSS\n" + INV + ".ENDS\n")
    with raises("irva_c", "logic", "power net VDD is not a pin"):
        analyse(read_subckt(f, "irva_c"))


def test_feedback_is_refused_as_sequential(tmp_path):
    # two cross-coupled inverters behind an input inverter: a loop between components
    f = netlist(tmp_path, ".SUBCKT irva_loop Q A VDD VSS\n"
                "MN0 n1 A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                "MP0 n1 A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                "MN1 Q n2 VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                "MP1 Q n2 VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                "MN2 n2 Q VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                "MP2 n2 Q VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                "MN3 n2 n1 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with raises("irva_loop", "logic", "feedback", "sequential"):
        analyse(read_subckt(f, "irva_loop"))


def test_rails_shorted_in_every_state():
    sub = read_subckt(CASES / "bad_rails_shorted.cdl", "irva_short_inv")
    with raises("irva_short_inv", "logic", "the rails VDD and VSS are shorted in every state: "
                "VDD -MN2- VSS"):
        analyse(sub)


def test_rails_shorted_in_one_state(tmp_path):
    # two nmos in series from VDD to VSS: they conduct together only at A=1, B=1
    f = netlist(tmp_path, ".SUBCKT irva_c Y A B VDD VSS\n*.PININFO A:I B:I Y:O VDD:B VSS:B\n"
                + INV + "MN2 VDD A n1 VSS sg13_lv_nmos w=1u l=0.13u\n"
                "MN3 n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with raises("irva_c", "logic", "shorted at A=1, B=1: VDD -MN2- n1 -MN3- VSS"):
        analyse(read_subckt(f, "irva_c"))


def test_rails_shorted_through_an_always_on_pmos(tmp_path):
    # a pmos whose gate is tied to VSS is always on: the short is wherever the nmos is
    f = netlist(tmp_path, ".SUBCKT irva_c Y A VDD VSS\n" + INV
                + "MP2 n1 VSS VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                "MN2 n1 A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with raises("irva_c", "logic", "shorted at A=1: VDD -MP2- n1 -MN2- VSS"):
        analyse(read_subckt(f, "irva_c"))


def test_rails_shorted_through_a_gate_driven_inside_the_cell(tmp_path):
    # MN2's gate is the inverter's output Y = !A: the path conducts at A=0, B=1
    f = netlist(tmp_path, ".SUBCKT irva_c Y A B VDD VSS\n*.PININFO A:I B:I Y:O VDD:B VSS:B\n"
                + INV + "MN2 VDD Y n1 VSS sg13_lv_nmos w=1u l=0.13u\n"
                "MN3 n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with raises("irva_c", "logic", "shorted at A=0, B=1: VDD -MN2- n1 -MN3- VSS"):
        analyse(read_subckt(f, "irva_c"))


def test_rails_shorted_in_two_terms(tmp_path):
    # two legs from VDD to VSS: MN2 (A) alone, and MN3 (B) in series with MN4 (C)
    f = netlist(tmp_path, ".SUBCKT irva_c Y A B C VDD VSS\n*.PININFO A:I B:I C:I Y:O VDD:B VSS:B\n"
                + INV + "MN2 VDD A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                "MN3 VDD B n1 VSS sg13_lv_nmos w=1u l=0.13u\n"
                "MN4 n1 C VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with raises("irva_c", "logic", "shorted at A=1 or B=1, C=1: "):
        analyse(read_subckt(f, "irva_c"))


# ---------------------------------------------------------------- kit step

def test_unknown_kit():
    with raises("-", "kit", "unknown kit 'nokit'", "ihp-sg13g2"):
        open_kit("nokit")


def test_pdk_root_not_set(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with raises("-", "kit", "PDK_ROOT is not set"):
        open_kit()


def test_kit_not_installed(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with raises("-", "kit", "not installed"):
        open_kit()


def test_unknown_corner():
    with raises("-", "kit", "unknown corner 'xx'"):
        corner("xx", 1.2, 25)


# ---------------------------------------------------------------- output step

def test_folder_to_write_makes_nothing(tmp_path):
    assert folder_to_write(tmp_path / "a" / "b", "c", "--out") == tmp_path / "a" / "b"
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name, words", [
    ("taken", "--out {p} is a file, not a folder"),
    ("taken/sub", "--out {p}: {t} is a file, not a folder"),
])
def test_folder_to_write_refuses_a_file_and_a_path_under_one(tmp_path, name, words):
    (tmp_path / "taken").write_text("kept\n")
    p, t = tmp_path / name, tmp_path / "taken"
    with raises("c", "output", words.format(p=p, t=t)):
        folder_to_write(p, "c", "--out")
    assert t.read_text() == "kept\n"


def test_file_to_write_refuses_a_folder_and_a_path_under_a_file(tmp_path):
    (tmp_path / "taken").write_text("kept\n")
    with raises("-", "output", f"--out {tmp_path} is a folder, not a file"):
        file_to_write(tmp_path, "-", "--out")
    with raises("-", "output", f"--out {tmp_path / 'taken' / 'x.lib'}: {tmp_path / 'taken'} is a file"):
        file_to_write(tmp_path / "taken" / "x.lib", "-", "--out")
    assert file_to_write(tmp_path / "taken", "-", "--out") == tmp_path / "taken"  # replaced later


def test_write_that_fails_leaves_no_partial_file(tmp_path):
    target = tmp_path / "x.lib"
    target.mkdir()  # a folder where the file goes: the last step, the rename, fails
    with raises("c", "output", f"cannot write {target}"):
        write_atomic(target, "library (x) { }\n", "c")
    assert list(tmp_path.iterdir()) == [target]


def test_merge_input_missing(tmp_path):
    with raises("-", "merge", f"no Liberty file {tmp_path / 'none.lib'}"):
        merge([tmp_path / "none.lib"], tmp_path / "out.lib")
    assert list(tmp_path.iterdir()) == []


def test_merge_input_that_is_not_liberty(tmp_path):
    f = netlist(tmp_path, ".SUBCKT irva_c Y A VDD VSS\n" + INV + ".ENDS\n", "cells.lib")
    with raises("-", "merge", f"{f} is not a Liberty file: line 1"):
        merge([f], tmp_path / "out.lib")
    assert list(tmp_path.iterdir()) == [f]


# ---------------------------------------------------------------- through the CLI

def run_cli(capsys, *argv):
    code = cli.main(list(argv))
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("path, cell, step, words", [
    (CASES / "bad_no_ends.cdl", "irva_open", "netlist", "missing .ENDS"),
    (CASES / "bad_model.cdl", "irva_badmodel", "netlist", "unknown model 'nch'"),
    (CASES / "maj3.cdl", "irva_absent", "netlist", "is not in maj3.cdl"),
    (CASES / "bad_pininfo.cdl", "irva_pininfo", "netlist", "*.PININFO names Z"),
    (CASES / "bad_gate_net.cdl", "irva_nopin", "logic", "gate net B"),
])
def test_cli_arcs_bad_input(capsys, path, cell, step, words):
    code, out, err = run_cli(capsys, "arcs", str(path), "--cell", cell)
    assert code == 2
    assert out == ""
    assert err.startswith(f"irva: error: {cell}: {step}: ")
    assert words in err and err.count("\n") == 1


def test_cli_arcs_sequential_kit_cell(capsys):
    code, out, err = run_cli(capsys, "arcs", str(open_kit().cdl), "--cell", "sg13g2_dfrbp_1")
    assert code == 2 and out == ""
    assert err.startswith("irva: error: sg13g2_dfrbp_1: logic: ") and "sequential" in err


def test_cli_arcs_good_input(capsys):
    code, out, err = run_cli(capsys, "arcs", str(CASES / "maj3.cdl"), "--cell", "irva_maj3")
    assert code == 0 and err == ""
    assert out.startswith("cell irva_maj3\n")
    assert 'when "(!B * C)"' in out


def test_cli_characterize_unknown_kit_writes_nothing(capsys, tmp_path):
    out_dir, runs = tmp_path / "out", tmp_path / "runs"
    out_dir.mkdir()
    code, out, err = run_cli(capsys, "characterize", str(CASES / "maj3.cdl"), "--cell",
                             "irva_maj3", "--kit", "nokit", "--out", str(out_dir),
                             "--runs", str(runs))
    assert code == 2 and out == ""
    assert err.startswith("irva: error: irva_maj3: kit: ")
    assert "unknown kit 'nokit'" in err
    assert list(out_dir.iterdir()) == []
    assert not runs.exists()


def test_cli_characterize_bad_corner(capsys, tmp_path):
    out_dir = tmp_path / "out"
    out_dir.mkdir()
    code, out, err = run_cli(capsys, "characterize", str(CASES / "maj3.cdl"), "--cell",
                             "irva_maj3", "--corner", "xx", "--out", str(out_dir),
                             "--runs", str(tmp_path / "runs"))
    assert code == 2 and err.startswith("irva: error: irva_maj3: kit: unknown corner 'xx'")
    assert list(out_dir.iterdir()) == []


def test_cli_exit_status_from_a_process():
    """The real exit status and stderr of `irva`, run as a program."""
    p = subprocess.run([sys.executable, "-m", "irva.cli", "arcs", str(CASES / "bad_model.cdl"),
                        "--cell", "irva_badmodel"], capture_output=True, text=True)
    assert p.returncode == 2, p.stderr
    assert p.stdout == ""
    assert p.stderr.startswith("irva: error: irva_badmodel: netlist: ")
    assert "unknown model 'nch'" in p.stderr
