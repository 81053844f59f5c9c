"""Bad input: every error is an IrvaError that names the cell and the step, from the
library and through the command line (exit status 2, the error on stderr, nothing
written)."""
import subprocess
import sys
from pathlib import Path

import pytest

from irva import cli
from irva.errors import IrvaError
from irva.kit import corner, open_kit
from irva.logic import analyse
from irva.netlist import read_subckt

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
    ("DD1 VSS A dantenna m=1 w=780n l=780n\n", ("element DD1", "does not read")),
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
    f = netlist(tmp_path, ".SUBCKT irva_empty VDD VSS\nC0 VDD VSS 1f\n.ENDS\n")
    with raises("irva_empty", "netlist", "no transistors"):
        read_subckt(f, "irva_empty")


def test_continuation_with_nothing_before_it(tmp_path):
    f = netlist(tmp_path, "+ w=1u\n.SUBCKT irva_c Y A VDD VSS\n" + INV + ".ENDS\n")
    with raises("irva_c", "netlist", "line 1", "continuation"):
        read_subckt(f, "irva_c")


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
