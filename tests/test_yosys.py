"""Sign-off check 2: Yosys maps small designs with the merged library alone,
and the mapped netlists are proven equivalent to their RTL. Which cells ABC chose
is reported (reports/yosys.txt), not required. Planted faults are patches under
tests/faults, applied to a copy of the built library or of a committed netlist."""
from pathlib import Path

import pytest

from faultpatch import patched_copy

from conftest import built
from irva.errors import IrvaError
from irva.liberty_parse import parse
from irva.signoff.spec import SPEC
from irva.signoff.yosys_check import TIES, designs_verdict, library_cells, map_and_prove, prove, report

CASES = Path(__file__).resolve().parent / "cases"
REPORT = Path(__file__).resolve().parents[1] / "reports" / "yosys.txt"
EXPECTED_CELLS = {
    "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_a221oi_1",
    "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_nand3_1", "sg13g2_nor4_1", "sg13g2_buf_8",
    "irva_maj3",
}
DESIGNS = ["cmp4", "add4", "csa4"]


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
    """liberty_nand2_function_nor.patch: a copy of the library whose nand2_1 claims to be
    a NOR. cmp4 maps with it (and proves against it); the mapped netlist proved against
    the true library is not equivalent."""
    bad_lib = patched_copy("liberty_nand2_function_nor", tmp_path, source=merged_liberty)
    assert "/* DELIBERATE TEST BUG: " in bad_lib.read_text().splitlines()[1]
    functions = {name: parse(path.read_text()).one("cell", "sg13g2_nand2_1").one("pin", "Y").attr("function")
                 for name, path in (("clean", merged_liberty), ("bad", bad_lib))}
    assert functions == {"clean": "!(A*B)", "bad": "!(A+B)"}, functions
    mapped = map_and_prove(bad_lib, CASES / "cmp4.v", "cmp4", tmp_path / "out")
    assert "sg13g2_nand2_1" in mapped["cells"]
    with pytest.raises(IrvaError) as err:
        prove(merged_liberty, CASES / "cmp4.v", "cmp4", mapped["netlist"], tmp_path / "proof")
    assert err.value.step == "yosys"
    assert "NOT equivalent" in err.value.message


def test_edited_netlist_fails_the_proof(merged_liberty, tmp_path):
    """netlist_a21oi_pair_pins_swapped.patch: a copy of tests/cases/a21oi_pair_cells.v with
    the nets on A1 and B1 of u2 (an a21oi_1, not symmetric in them) swapped. The committed
    netlist proves against its RTL; the copy does not."""
    good = CASES / "a21oi_pair_cells.v"
    bad = patched_copy("netlist_a21oi_pair_pins_swapped", tmp_path)
    assert bad.read_text().startswith("// DELIBERATE TEST BUG: ")
    u2 = [ln.strip() for ln in bad.read_text().splitlines() if " u2 (" in ln]
    assert u2 == ["sg13g2_a21oi_1 u2 (.A1(e), .A2(d), .B1(y), .Y(z));"], u2
    rtl = CASES / "a21oi_pair.v"
    # The committed netlist proves on its own ...
    assert prove(merged_liberty, rtl, "a21oi_pair", good, tmp_path / "p0")["proof"] == "pass"
    # ... and the edited copy does not.
    with pytest.raises(IrvaError) as err:
        prove(merged_liberty, rtl, "a21oi_pair", bad, tmp_path / "p1")
    assert "NOT equivalent" in err.value.message


def test_missing_rtl_is_an_irva_error(merged_liberty, tmp_path):
    with pytest.raises(IrvaError) as err:
        map_and_prove(merged_liberty, tmp_path / "nope.v", "nope", tmp_path)
    assert err.value.cell == "nope" and err.value.step == "yosys"


# ---------------------------------------------------------------- every library written

BUILD = Path(__file__).resolve().parents[1] / "build"
# every library `make` writes, and the small design each is checked on
CONDITIONS = [t for t in SPEC["conditions"] if t != "tt_1p20V_25C"]
LIBRARIES = ["irva_tt_1p20V_25C.lib", "irva_extracted_tt_1p20V_25C.lib", "irva_dev_tt_1p20V_25C.lib",
             "irva_tt_1p20V_74p85C_leakage.lib", "irva_tt_1p20V_99p85C_leakage.lib",
             "irva_arcless_tt_1p20V_25C.lib"] + [f"irva_sample_{t}.lib" for t in CONDITIONS]
# the libraries `make kit` and `make corners` write (not in CI): kit_report has Yosys map
# cmp4 with the kit library and prove it, signoff/corners.py the slow ones
KIT_LIBRARY = "irva_kit_tt_1p20V_25C.lib"
NOT_IN_CI = {KIT_LIBRARY} | {f"irva_{t}.lib" for t in CONDITIONS}
# a library without an inverter (ABC's mapper needs one) is proven on a netlist of its cells,
# a test case of the project's (tests/cases: the design's RTL and its netlist): the cells
# it uses, and the design
NO_INVERTER = {"irva_extracted_tt_1p20V_25C.lib": ({"sg13g2_a21oi_1": 2}, "a21oi_pair"),
               "irva_dev_tt_1p20V_25C.lib": ({"sg13g2_and4_2": 1, "sg13g2_mux2_2": 1, "sg13g2_nand2b_1": 1,
                                              "sg13g2_nor2b_2": 1}, "dev_cells"),
               # CI's cells without logic arcs: tiehi is the one with a function (the antenna,
               # the decap, the filler and the bus holder have no output to prove)
               "irva_arcless_tt_1p20V_25C.lib": ({"sg13g2_tiehi": 1}, "tie_high")}


def test_every_written_library_is_checked(merged_liberty):
    written = sorted(p.name for p in BUILD.glob("*.lib") if p.name not in NOT_IN_CI)
    assert written == sorted(LIBRARIES)


def has_inverter(liberty: Path) -> bool:
    """A cell of one input whose output is its complement: what ABC's `map` needs."""
    from irva.signoff.liberty_check import truth_table

    for cell in parse(liberty.read_text()).sub("cell"):
        ins = [p.name for p in cell.sub("pin") if p.attr("direction") == "input"]
        outs = [p for p in cell.sub("pin") if p.attr("direction") == "output"]
        if len(ins) == 1 and len(outs) == 1 and truth_table(outs[0].attr("function"), ins) == (True, False):
            return True
    return False


def without_function(liberty: Path) -> set[str]:
    """The cells none of whose outputs has a function (a filler, a decap, an antenna, a
    bus holder): nothing a netlist's proof could model."""
    return {c.name for c in parse(liberty.read_text()).sub("cell")
            if not any(p.attr("direction") == "output" and p.attr("function") for p in c.sub("pin"))}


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
        assert cells == set(used) | without_function(lib), cells
        results = {top: prove(lib, CASES / f"{top}.v", top, CASES / f"{top}_cells.v", tmp_path)
                   | {"cells": used, "cell_count": sum(used.values())}}
    v = designs_verdict(results, cells)
    assert v.passed, v.text


# ---------------------------------------------------------------- tie cells

@pytest.fixture(scope="module")
def tie_library(merged_liberty, tmp_path_factory) -> Path:
    """The proving set's library with both tie cells: tiehi as `make` built it (CI's cells
    without logic arcs), tielo characterised here (one DC operating point: it is not in
    CI's sample)."""
    from irva.characterize import characterize_cell
    from irva.kit import corner, open_kit
    from irva.liberty import merge, write_cell

    kit = open_kit()
    folder = tmp_path_factory.mktemp("ties")
    tielo = write_cell(characterize_cell(kit.cdl, "sg13g2_tielo", corner("tt", 1.2, 25), folder / "runs", kit),
                       folder, kit.name)
    tiehi = built("cells/sg13g2_tiehi__tt_1p20V_25C.lib")
    return merge([merged_liberty, tiehi, tielo], folder / "irva_ties_tt_1p20V_25C.lib")


def test_hilomap_drives_the_constants_from_tie_cells(tie_library, tmp_path):
    """tests/cases/ties.v (two outputs tied to 1 and 0, two gates with a constant input)
    mapped with the library and `hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo
    L_LO`: each constant output is driven by a tie cell, and the netlist is proven equal
    to the RTL, the tie cells modelled by their Liberty functions ("1", "0")."""
    functions = {c.name: c.one("pin", pin).attr("function") for c in parse(tie_library.read_text()).sub("cell")
                 for pin in ("L_HI", "L_LO") if c.sub("pin", pin)}
    assert functions == {"sg13g2_tiehi": "1", "sg13g2_tielo": "0"}, functions
    mapped = map_and_prove(tie_library, CASES / "ties.v", "ties", tmp_path, TIES)
    v = designs_verdict({"ties": mapped}, library_cells(tie_library))
    assert v.passed, v.text
    assert mapped["cells"].get("sg13g2_tiehi") == 1 and mapped["cells"].get("sg13g2_tielo") == 1, mapped["cells"]
    text = mapped["netlist"].read_text()
    assert "1'h" not in text and "1'b" not in text, text  # no constant left undriven by a cell


def test_a_gate_with_a_tie_on_its_input_proves(tie_library, tmp_path):
    """tests/cases/ties_cells.v, a netlist the project wrote: nand2_1's B and a21oi_1's B1 each driven
    by a tie cell of their own, the outputs tied too; proven equal to tests/cases/ties.v."""
    text = (CASES / "ties_cells.v").read_text()
    assert "sg13g2_nand2_1 u1 (.A(a), .B(high)" in text and ".B1(low)" in text
    assert prove(tie_library, CASES / "ties.v", "ties", CASES / "ties_cells.v", tmp_path)["proof"] == "pass"


def test_a_tie_of_the_wrong_constant_fails_the_proof(tie_library, tmp_path):
    """The library garbled (tiehi's function written "0"): the hand-written netlist is not
    equivalent to its RTL against it."""
    text = tie_library.read_text()
    garbled = tmp_path / "garbled.lib"
    at = text.index("cell (sg13g2_tiehi)")
    garbled.write_text(text[:at] + text[at:].replace('function : "1";', 'function : "0";', 1))
    with pytest.raises(IrvaError) as err:
        prove(garbled, CASES / "ties.v", "ties", CASES / "ties_cells.v", tmp_path / "proof")
    assert "NOT equivalent" in err.value.message


def test_hilomap_onto_a_library_without_tie_cells_is_an_error(merged_liberty, tmp_path):
    with pytest.raises(IrvaError, match="no tie cell sg13g2_tiehi, sg13g2_tielo"):
        map_and_prove(merged_liberty, CASES / "ties.v", "ties", tmp_path, TIES)
