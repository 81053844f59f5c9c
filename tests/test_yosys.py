"""Sign-off check 2: Yosys maps small designs with the merged library alone,
and the mapped netlists are proven equivalent to their RTL. Which cells ABC chose
is reported (reports/yosys.txt), not required."""
import re
from pathlib import Path

import pytest

from irva.errors import IrvaError
from irva.signoff.yosys_check import designs_verdict, library_cells, map_and_prove, prove, report

CASES = Path(__file__).resolve().parent / "cases"
REPORT = Path(__file__).resolve().parents[1] / "reports" / "yosys.txt"
EXPECTED_CELLS = {
    "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_a221oi_1",
    "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_nand3_1", "sg13g2_nor4_1", "sg13g2_buf_8",
    "irva_maj3",
}
DESIGNS = ["cmp4", "add4", "csa4"]
# Pins of a cell whose swap changes its function, to plant a fault in a mapped netlist.
ASYMMETRIC_PINS = {"sg13g2_a21oi_1": ("A1", "B1"), "sg13g2_o21ai_1": ("A1", "B1"),
                   "sg13g2_a221oi_1": ("A1", "C1"), "sg13g2_mux2_1": ("A0", "S")}


@pytest.fixture(scope="module")
def mapped(merged_liberty, tmp_path_factory) -> dict:
    """Every design mapped and proven once (result, or the IrvaError it raised);
    writes reports/yosys.txt."""
    results = {}
    for top in DESIGNS:
        try:
            results[top] = map_and_prove(merged_liberty, CASES / f"{top}.v", top,
                                         tmp_path_factory.mktemp(top))
        except IrvaError as e:
            results[top] = e
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text(report(results, merged_liberty))
    return results


@pytest.mark.parametrize("top", DESIGNS)
def test_maps_and_proves(mapped, top):
    v = designs_verdict({top: mapped[top]}, EXPECTED_CELLS)
    assert v.passed, v.text
    assert mapped[top]["netlist"].is_file()


def test_library_has_the_eleven_cells(merged_liberty):
    assert library_cells(merged_liberty) == EXPECTED_CELLS


def test_wrong_cell_function_fails_the_proof(merged_liberty, tmp_path):
    """Map with a library whose nand2 claims to be a NOR (it maps and proves against
    itself); the mapped netlist proved against the true library is not equivalent."""
    text = merged_liberty.read_text()
    bad, n = re.subn(r'(function\s*:\s*)"!\(A\s*\*\s*B\)"', r'\1"!(A+B)"', text)
    if n != 1:
        bad, n = re.subn(r'(function\s*:\s*)"!\(A\s*&\s*B\)"', r'\1"!(A|B)"', text)
    assert n == 1, "could not find the nand2 function to doctor"
    bad_lib = tmp_path / "bad.lib"
    bad_lib.write_text(bad)
    mapped = map_and_prove(bad_lib, CASES / "cmp4.v", "cmp4", tmp_path / "out")
    assert "sg13g2_nand2_1" in mapped["cells"]
    with pytest.raises(IrvaError) as err:
        prove(merged_liberty, CASES / "cmp4.v", "cmp4", mapped["netlist"], tmp_path / "proof")
    assert err.value.step == "yosys"
    assert "NOT equivalent" in err.value.message


def _instance_to_swap(mapped) -> tuple[str, dict, str, str, str]:
    """(design, its result, cell, pin, pin): the first design mapped onto a cell of
    ASYMMETRIC_PINS."""
    for top in DESIGNS:
        result = mapped[top]
        if isinstance(result, IrvaError):
            continue
        for cell, pins in ASYMMETRIC_PINS.items():
            if cell in result["cells"]:
                return top, result, cell, *pins
    pytest.fail(f"no design was mapped onto any of {sorted(ASYMMETRIC_PINS)}")


def test_edited_netlist_fails_the_proof(mapped, merged_liberty, tmp_path):
    """Take a mapped netlist, swap two inputs of one cell whose function is not
    symmetric in them (A1 and B1 of an a21oi, ...)."""
    top, ok, cell, p, q = _instance_to_swap(mapped)
    text = ok["netlist"].read_text()
    start = text.index(f"{cell} ")
    end = text.index(");", start)
    inst = text[start:end]
    net_p = re.search(rf"\.{p}\(([^()]*)\)", inst).group(1)
    net_q = re.search(rf"\.{q}\(([^()]*)\)", inst).group(1)
    assert net_p != net_q
    swapped = inst.replace(f".{p}({net_p})", "@P@").replace(f".{q}({net_q})", f".{q}({net_p})")
    swapped = swapped.replace("@P@", f".{p}({net_q})")
    bad = tmp_path / "bad.v"
    bad.write_text(text[:start] + swapped + text[end:])
    rtl = CASES / f"{top}.v"
    # The untouched netlist proves on its own ...
    assert prove(merged_liberty, rtl, top, ok["netlist"], tmp_path / "p0")["proof"] == "pass"
    # ... and the edited one does not.
    with pytest.raises(IrvaError) as err:
        prove(merged_liberty, rtl, top, bad, tmp_path / "p1")
    assert "NOT equivalent" in err.value.message


def test_missing_rtl_is_an_irva_error(merged_liberty, tmp_path):
    with pytest.raises(IrvaError) as err:
        map_and_prove(merged_liberty, tmp_path / "nope.v", "nope", tmp_path)
    assert err.value.cell == "nope" and err.value.step == "yosys"


# ---------------------------------------------------------------- every library written

BUILD = Path(__file__).resolve().parents[1] / "build"
# every library `make` writes, and the small design each is checked on
LIBRARIES = ["irva_tt_1p20V_25C.lib", "irva_extracted_tt_1p20V_25C.lib", "irva_dev_tt_1p20V_25C.lib",
             "irva_tt_1p20V_74p85C_leakage.lib", "irva_tt_1p20V_99p85C_leakage.lib"]
# the library `make kit` writes (not in CI): kit_report has Yosys map cmp4 with it and prove it
KIT_LIBRARY = "irva_kit_tt_1p20V_25C.lib"
# a library without an inverter (ABC's mapper needs one) is proven on a netlist of its cells,
# a test case of the project's (tests/cases: the design's RTL and its netlist): the cells
# it uses, and the design
NO_INVERTER = {"irva_extracted_tt_1p20V_25C.lib": ({"sg13g2_a21oi_1": 2}, "a21oi_pair"),
               "irva_dev_tt_1p20V_25C.lib": ({"sg13g2_and4_2": 1, "sg13g2_mux2_2": 1}, "and4_mux")}


def test_every_written_library_is_checked(merged_liberty):
    written = sorted(p.name for p in BUILD.glob("*.lib") if p.name != KIT_LIBRARY)
    assert written == sorted(LIBRARIES)


def has_inverter(liberty: Path) -> bool:
    """A cell of one input whose output is its complement: what ABC's `map` needs."""
    from irva.liberty_parse import parse
    from irva.signoff.liberty_check import truth_table

    for cell in parse(liberty.read_text()).sub("cell"):
        ins = [p.name for p in cell.sub("pin") if p.attr("direction") == "input"]
        outs = [p for p in cell.sub("pin") if p.attr("direction") == "output"]
        if len(ins) == 1 and len(outs) == 1 and truth_table(outs[0].attr("function"), ins) == (True, False):
            return True
    return False


@pytest.mark.parametrize("name", LIBRARIES)
def test_every_library_maps_a_small_design(name, merged_liberty, tmp_path):
    """Yosys maps cmp4 with each library written, alone, and proves it; a library without
    an inverter (the extracted one holds a21oi_1 alone), which ABC's mapper refuses ("The
    current library is not available"), proves a netlist written of its cells instead."""
    lib = BUILD / name
    cells = library_cells(lib)
    if has_inverter(lib):
        results = {"cmp4": map_and_prove(lib, CASES / "cmp4.v", "cmp4", tmp_path)}
    else:
        used, top = NO_INVERTER[name]
        assert cells == set(used), cells
        results = {top: prove(lib, CASES / f"{top}.v", top, CASES / f"{top}_cells.v", tmp_path)
                   | {"cells": used, "cell_count": sum(used.values())}}
    v = designs_verdict(results, cells)
    assert v.passed, v.text
