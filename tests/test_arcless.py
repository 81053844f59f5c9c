"""The ten kit cells without logic arcs (ties, the antenna diodes, decaps, fillers and the
bus holder): recognised from the netlist alone (irva.arcless), their diodes read
(irva.netlist), measured with ngspice (irva.measure.arcless) and written (irva.liberty).

The measurements are checked by value against runs of this file's own: the kit's SPICE
cells in decks written here, each number found another way (a filler's empty operating
point, the diodes' reverse currents one by one, a finely stepped ramp's charge summed by
`meas integ`, a long transient's supply charges, the junctions' AC capacitance on a finer
grid). The written library is `make`'s sample of them (the Makefile's CI_ARCLESS_CELLS,
every cell merged before the shipped comparison judges it: build/every/)."""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import built
from irva import cli, ngspice
from irva.arcless import ANTENNA, BUS_HOLD, DECAP, FILLER, TIE, recognise
from irva.characterize import characterize_cell
from irva.errors import IrvaError
from irva.footprint import arcless_footprint
from irva.kit import corner, open_kit, read_shipped_header
from irva.liberty import write_cell
from irva.liberty_parse import floats, parse
from irva.logic import analyse
from irva.measure import arcless as measure
from irva.netlist import Diode, list_subckts, read_subckt, to_spice
from irva.signoff import liberty_check, sta

REPO = Path(__file__).resolve().parents[1]
TT = corner("tt", 1.2, 25)
VDD = TT.vdd
# the ten, their kind and signal pins as the kit's CDL gives them
TEN = {
    "sg13g2_tiehi": (TIE, {"L_HI": "output"}),
    "sg13g2_tielo": (TIE, {"L_LO": "output"}),
    "sg13g2_antennanp": (ANTENNA, {"A": "input"}),
    "sg13g2_decap_4": (DECAP, {}),
    "sg13g2_decap_8": (DECAP, {}),
    "sg13g2_fill_1": (FILLER, {}),
    "sg13g2_fill_2": (FILLER, {}),
    "sg13g2_fill_4": (FILLER, {}),
    "sg13g2_fill_8": (FILLER, {}),
    "sg13g2_sighold": (BUS_HOLD, {"SH": "inout"}),
}
# the kit's footprints of the ten (its Liberty's cell_footprint)
KIT_FOOTPRINTS = {"sg13g2_tiehi": "tiehi", "sg13g2_tielo": "tielo", "sg13g2_antennanp": "antennanp",
                  "sg13g2_decap_4": "decap", "sg13g2_decap_8": "decap", "sg13g2_fill_1": "fill",
                  "sg13g2_fill_2": "fill", "sg13g2_fill_4": "fill", "sg13g2_fill_8": "fill",
                  "sg13g2_sighold": "sighold"}
INV = ("MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n"
       "MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n\n")


def ci_arcless_cells() -> list[str]:
    text = (REPO / "Makefile").read_text()
    return re.search(r"^CI_ARCLESS_CELLS\s*:=\s*(.*)$", text, re.M).group(1).split()


@pytest.fixture(scope="module")
def kit():
    return open_kit()


@pytest.fixture(scope="module")
def header(kit):
    return read_shipped_header(kit, TT)


@pytest.fixture(scope="module")
def library():
    """The CI sample as Irva wrote it: every cell merged, before accept judges them."""
    return built("every/irva_arcless_tt_1p20V_25C.lib")


@pytest.fixture(scope="module")
def cells(library) -> dict:
    return {c.name: c for c in parse(library.read_text()).sub("cell")}


def cell_file(tmp_path: Path, text: str, name: str = "c.cdl") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def run_deck(kit, deck: str, folder: Path, cell: str) -> str:
    """A deck of this file's own, run by ngspice with the kit's .spiceinit."""
    return ngspice.run(deck, folder, kit, cell, "test deck")


def spice_header(kit, cell: str) -> str:
    """The models and the kit's own SPICE form of `cell` (not Irva's netlist)."""
    return (f"* {cell}, the kit's SPICE form\n.lib '{kit.mos_lib}' mos_tt\n"
            f".lib '{kit.dio_lib}' dio_tt\n.include '{kit.spice}'\n.temp 25\n")


# ---------------------------------------------------------------- recognition, no simulation

@pytest.mark.parametrize("form", ["cdl", "spice"])
def test_the_ten_are_recognised_in_either_form(kit, form):
    for cell, (kind, pins) in TEN.items():
        sub = read_subckt(getattr(kit, form), cell)
        kit.check_devices(sub)
        a = recognise(sub)
        assert a is not None, cell
        assert (a.kind, a.pins, a.power, a.ground) == (kind, pins, "VDD", "VSS"), cell
    sighold = recognise(read_subckt(getattr(kit, form), "sg13g2_sighold"))
    assert sighold.loop == ("SH", "net1") and sighold.held_pins == ["SH"]
    antenna = recognise(read_subckt(getattr(kit, form), "sg13g2_antennanp"))
    assert antenna.diode_models == ["dantenna", "dpantenna"]
    assert [m for _, m in antenna.diodes["A"]] == ["dantenna", "dpantenna"]


def test_every_other_kit_cell_is_left_to_the_logic(kit):
    """No cell with arcs, sequential or three-state cell is taken for one without."""
    others = [c for c in list_subckts(kit.cdl) if c not in TEN]
    assert len(others) == 74
    assert all(recognise(read_subckt(kit.cdl, c)) is None for c in others)


def test_states_of_each_kind(kit):
    states = {c: recognise(read_subckt(kit.cdl, c)).states() for c in TEN}
    assert states["sg13g2_antennanp"] == [{"A": 0}, {"A": 1}]
    assert states["sg13g2_sighold"] == [{"SH": 0}, {"SH": 1}]
    assert all(states[c] == [{}] for c in TEN if TEN[c][0] in (TIE, DECAP, FILLER))


def test_a_filler_with_a_parasitic_capacitor_is_a_filler(tmp_path):
    f = cell_file(tmp_path, ".SUBCKT irva_fill VDD VSS\nC0 VDD VSS 0.1f\n.ENDS\n")
    assert recognise(read_subckt(f, "irva_fill")).kind == FILLER


def test_rails_of_a_cell_without_transistors_come_from_their_names(tmp_path):
    f = cell_file(tmp_path, ".SUBCKT irva_fill VPWR VGND\n.ENDS\n")
    a = recognise(read_subckt(f, "irva_fill"))
    assert (a.kind, a.power, a.ground) == (FILLER, "VPWR", "VGND")
    f = cell_file(tmp_path, ".SUBCKT irva_fill P G\n.ENDS\n", "unnamed.cdl")
    assert recognise(read_subckt(f, "irva_fill")) is None
    with pytest.raises(IrvaError, match="irva_fill: netlist: no transistors in the cell"):
        analyse(read_subckt(f, "irva_fill"))


def refused(path: Path, cell: str) -> IrvaError:
    """How `irva arcs` ends on a cell: recognition, then the logic, must refuse it."""
    sub = read_subckt(path, cell)
    with pytest.raises(IrvaError) as e:
        if recognise(sub) is None:
            analyse(sub)
    return e.value


# near misses: each is refused, by the recognition's own rule or by the logic's message
NEAR_MISSES = {
    "a decap with a gate on a signal pin": (
        ".SUBCKT c A VDD VSS\nMN0 VSS A VSS VSS sg13_lv_nmos w=420n l=1u\n"
        "MP0 VDD VSS VDD VDD sg13_lv_pmos w=1u l=1u\n.ENDS\n",
        "logic", "the cell has no output pin"),
    "a decap with a gate on a net of its own": (
        ".SUBCKT c VDD VSS\nMN0 VSS n1 VSS VSS sg13_lv_nmos w=420n l=1u\n"
        "MP0 n1 VSS VDD VDD sg13_lv_pmos w=1u l=1u\n.ENDS\n",
        "logic", "the cell has no input pin"),
    "a decap whose nmos joins the rails": (
        ".SUBCKT c VDD VSS\nMN0 VDD VDD VSS VSS sg13_lv_nmos w=420n l=1u\n.ENDS\n",
        "logic", "the rails VDD and VSS are shorted in every state: VDD -MN0- VSS"),
    "an antenna pin that also reaches a gate": (
        ".SUBCKT c Y A VDD VSS\n" + INV + "DD1 VSS A dantenna w=780n l=780n\n.ENDS\n",
        "logic", "diode DD1 (dantenna, VSS to A) in a cell with transistors"),
    "an antenna diode whose substrate is off the ground rail": (
        ".SUBCKT c A VDD VSS\nDD1 VDD A dantenna w=780n l=780n\n.ENDS\n",
        "logic", "diode DD1 (dantenna): its anode, the p substrate, is on VDD, not on the ground rail VSS"),
    "an antenna diode whose well is off the power rail": (
        ".SUBCKT c A VDD VSS\nDD0 A VSS dpantenna w=1.05u l=1.34u\n.ENDS\n",
        "logic", "diode DD0 (dpantenna): its cathode, the n-well, is on VSS, not on the power rail VDD"),
    "an antenna diode across the rails": (
        ".SUBCKT c A VDD VSS\nDD1 VSS VDD dantenna w=780n l=780n\nDD2 VSS A dantenna w=780n l=780n\n.ENDS\n",
        "logic", "diode DD1 (dantenna) joins VDD, which is no signal pin, to the ground rail"),
    "an inout pin read by one inverter, held by none": (
        ".SUBCKT c SH VDD VSS\n*.PININFO SH:B VDD:B VSS:B\n"
        "MN1 net1 SH VSS VSS sg13_lv_nmos w=300n l=130n\nMP1 net1 SH VDD VDD sg13_lv_pmos w=450n l=130n\n.ENDS\n",
        "logic", "inout pin SH is not supported"),
    "an inout pin held by one inverter from a net of its own": (
        ".SUBCKT c SH VDD VSS\n*.PININFO SH:B VDD:B VSS:B\n"
        "MN0 SH net1 VSS VSS sg13_lv_nmos w=300n l=700n\nMP0 SH net1 VDD VDD sg13_lv_pmos w=300n l=700n\n.ENDS\n",
        "logic", "inout pin SH is not supported"),
    "an inout pin held by a loop with a buffer in it": (
        ".SUBCKT c SH VDD VSS\n*.PININFO SH:B VDD:B VSS:B\n"
        "MN1 net1 SH VSS VSS sg13_lv_nmos w=300n l=130n\nMP1 net1 SH VDD VDD sg13_lv_pmos w=450n l=130n\n"
        "MN2 net2 net1 VSS VSS sg13_lv_nmos w=300n l=130n\nMP2 net2 net1 VDD VDD sg13_lv_pmos w=450n l=130n\n"
        "MN0 SH net2 VSS VSS sg13_lv_nmos w=300n l=700n\nMP0 SH net2 VDD VDD sg13_lv_pmos w=300n l=700n\n.ENDS\n",
        "logic", "inout pin SH is not supported"),
}


@pytest.mark.parametrize("case", sorted(NEAR_MISSES))
def test_near_misses_are_refused(tmp_path, case):
    text, step, words = NEAR_MISSES[case]
    e = refused(cell_file(tmp_path, text), "c")
    assert (e.cell, e.step) == ("c", step), str(e)
    assert words in e.message, str(e)


def test_arcs_prints_the_kind_and_pins_of_each(kit, capsys):
    for cell, (kind, pins) in TEN.items():
        assert cli.main(["arcs", str(kit.cdl), "--cell", cell, "--json"]) == 0
        data = json.loads(capsys.readouterr().out)
        assert (data["cell"], data["kind"], data["pins"]) == (cell, kind, pins)
        assert data["arcs"] == [] and data["function"] == {}
        assert cli.main(["arcs", str(kit.cdl), "--cell", cell]) == 0
        out = capsys.readouterr().out
        assert out.startswith(f"cell {cell}\n  kind {kind}: ")
        assert all(f"  pin {p}: {d}" in out for p, d in pins.items())
    cli.main(["arcs", str(kit.cdl), "--cell", "sg13g2_sighold"])
    assert "(SH -> net1 -> SH)" in capsys.readouterr().out


# ---------------------------------------------------------------- diodes in the reader

def test_diodes_read_from_cdl_and_spice(kit):
    cdl = read_subckt(kit.cdl, "sg13g2_antennanp").diodes
    assert cdl == [Diode("DD1", "VSS", "A", "dantenna", pytest.approx(780e-9), pytest.approx(780e-9),
                         pytest.approx(0.6084e-12), pytest.approx(3.12e-6), 1),
                   Diode("DD0", "A", "VDD", "dpantenna", pytest.approx(1.34e-6), pytest.approx(1.05e-6),
                         pytest.approx(1.407e-12), pytest.approx(4.78e-6), 1)]
    spice = read_subckt(kit.spice, "sg13g2_antennanp").diodes
    assert [(d.anode, d.cathode, d.model, d.l, d.w, d.m) for d in spice] == \
        [(d.anode, d.cathode, d.model, d.l, d.w, d.m) for d in cdl]
    assert all(d.area is None and d.perimeter is None for d in spice)  # the SPICE form gives none
    assert read_subckt(kit.cdl, "sg13g2_antennanp").nets() == {"A", "VDD", "VSS"}


@pytest.mark.parametrize("line, words", [
    ("DD1 VSS A dnwell w=780n l=780n\n", "diode DD1: unknown model 'dnwell' (known: dantenna, dpantenna)"),
    ("DD1 VSS A dantenna w=780n\n", "diode DD1: no l="),
    ("DD1 VSS A dantenna w=0 l=780n\n", "diode DD1: w=0: the diode's width must be positive"),
    ("DD1 VSS A dantenna w=780n l=-1u\n", "diode DD1: l=-1u: the diode's length must be positive"),
    ("DD1 VSS A dantenna w=780n l=780n m=0\n", "device DD1: m=0: the multiplier (devices in parallel) must be"),
    ("DD1 VSS A dantenna w=780n l=780n a=-1p\n", "diode DD1: a=-1p: the diode's area must not be negative"),
    ("DD1 VSS A dantenna w=780n l=780n a=1p\n", "the dantenna model computes its area from l and w, l*w = 6.084e-13"),
    ("DD1 VSS A dantenna w=780n l=780n p=3u\n", "computes its perimeter from l and w, 2*(l+w) = 3.12e-06"),
    ("DD1 VSS dantenna w=780n l=780n\n", "line 3: DD1 wants 2 nodes and a model"),
    ("DD1 VSS A dantenna w=780n l=780n\nXDD1 VSS A dantenna w=780n l=780n\n",
     "instance name XDD1 given twice: line 3 and line 4 (ngspice reads the D diode DD1 as XDD1)"),
])
def test_bad_diodes_are_refused(tmp_path, line, words):
    f = cell_file(tmp_path, ".SUBCKT c A VDD VSS\n*.PININFO A:I VDD:B VSS:B\n" + line + ".ENDS\n")
    with pytest.raises(IrvaError) as e:
        read_subckt(f, "c")
    assert (e.value.cell, e.value.step) == ("c", "netlist") and words in e.value.message, str(e.value)


def test_to_spice_writes_diodes_as_instances_of_the_kit_subcircuits(kit, tmp_path):
    sub = read_subckt(kit.cdl, "sg13g2_antennanp")
    with pytest.raises(IrvaError, match="sg13g2_antennanp: netlist: diode DD1: the cell's diodes need"):
        to_spice(sub)
    text = to_spice(sub, kit.diode_lib(TT))
    lines = [ln for ln in text.splitlines() if ln and not ln.startswith("*")]
    assert lines == [f".lib '{kit.dio_lib}' dio_tt", ".subckt sg13g2_antennanp A VDD VSS",
                     "XDD1 VSS A dantenna l=7.8e-07 w=7.8e-07 m=1",
                     "XDD0 A VDD dpantenna l=1.34e-06 w=1.05e-06 m=1", ".ends"]
    again = read_subckt(cell_file(tmp_path, text, "a.spice"), "sg13g2_antennanp")
    assert [(d.name, d.anode, d.cathode, d.model, d.l, d.w, d.m) for d in again.diodes] == \
        [("X" + d.name, d.anode, d.cathode, d.model, d.l, d.w, d.m) for d in sub.diodes]
    # a cell without diodes is written as before, without the diode models
    assert ".lib" not in to_spice(read_subckt(kit.cdl, "sg13g2_inv_1"), kit.diode_lib(TT))


@pytest.mark.parametrize("process, section", [("tt", "dio_tt"), ("ss", "dio_ss"), ("ff", "dio_ff"),
                                              ("sf", "dio_tt"), ("fs", "dio_tt")])
def test_diode_corner_of_each_mos_corner(kit, process, section):
    assert kit.diode_lib(corner(process, 1.2, 25)) == (kit.dio_lib, section)
    assert re.search(rf"^\.LIB {section}\s*$", kit.dio_lib.read_text(), re.M | re.I)


def test_the_kit_dantenna_steps_its_current_at_minus_three_thermal_voltages(kit, tmp_path):
    """Why an antenna's pin is measured from its junctions' DC charges (measure.arcless):
    the kit's dantenna (darea) draws 35 pA more the moment it passes -3*n*Vt (-77.8 mV at
    25 C) into ngspice's reverse region, where alone its soft breakdown is added; with its
    701 ns transit time that is a step of 24 aC in its charge, which no transient gets past."""
    boundary = 3 * 1.009 * 1.380649e-23 * 298.15 / 1.602176634e-19  # 3*n*Vt of darea at 25 C, V
    deck = (spice_header(kit, "dantenna") + ".option reltol=1e-6 abstol=1e-18 gmin=1e-15\n"
            f"VA a 0 dc 0\nXD1 0 a dantenna l=780n w=780n\n.control\n"
            f"dc VA {boundary - 2e-4:.6f} {boundary + 2e-4:.6f} 1e-4\nprint i(VA)\n.endc\n.end\n")
    out = run_deck(kit, deck, tmp_path / "dc", "dantenna")
    current = [abs(float(v)) for v in re.findall(r"^\d+\s+\S+\s+(\S+)\s*$", out, re.M)]
    assert len(current) == 5
    assert max(current[:2]) < 1e-15 and min(current[3:]) > 3.4e-11  # fA before, 35 pA past -77.8 mV
    assert 7.009e-7 * (current[3] - current[1]) == pytest.approx(24.4e-18, rel=0.03)


# ---------------------------------------------------------------- measurements by value

def test_filler_leakage_is_ngspice_s_zero(kit, tmp_path):
    sub = read_subckt(kit.cdl, "sg13g2_fill_1")
    spice = cell_file(tmp_path, to_spice(sub, kit.diode_lib(TT)), "fill.spice")
    [point] = measure.operating_points(kit, TT, sub, recognise(sub), spice, tmp_path / "op")
    assert point.leakage == 0.0
    out = (tmp_path / "op" / "ngspice.out").read_text()
    assert re.search(r"^vdd#branch\s+=\s+0\.000000e\+00$", out, re.M)  # printed by ngspice, not assumed


def test_antenna_leakage_is_its_diodes_reverse_currents(kit, library, cells, tmp_path):
    """A high: the dantenna reverse-biased by VDD; A low: the dpantenna. Each diode alone
    at a direct operating point of its own, its reverse current times VDD."""
    deck = (spice_header(kit, "antenna diodes") + ".option reltol=1e-6 abstol=1e-18 gmin=1e-15\n"
            "VN n 0 1.2\nXN 0 n dantenna l=780n w=780n m=1\n"
            "VP p 0 1.2\nXP 0 p dpantenna l=1.34u w=1.05u m=1\n.control\nop\nprint all\n.endc\n.end\n")
    values = ngspice.op_values(run_deck(kit, deck, tmp_path / "diodes", "antenna diodes"))
    reverse = {"A": VDD * -values["vn#branch"], "!A": VDD * -values["vp#branch"]}  # W, each positive
    written = {g.attr("when"): float(g.attr("value")) for g in cells["sg13g2_antennanp"].sub("leakage_power")}
    assert set(written) == {"A", "!A"}
    for when, power in reverse.items():
        assert power > 0 and written[when] > 0
        assert written[when] == pytest.approx(power / 1e-12, rel=2e-3), when
    assert float(cells["sg13g2_antennanp"].attr("cell_leakage_power")) == \
        pytest.approx(np.mean(list(written.values())), rel=1e-5)


def test_tie_constants_from_an_operating_point(kit, cells, tmp_path):
    """tiehi's L_HI and tielo's L_LO at their rails at a direct operating point of the
    kit's cells, the outputs open; written as function "1" and "0"."""
    deck = (spice_header(kit, "ties") + ".option reltol=1e-5 abstol=1e-15 gmin=1e-15\n"
            "VDD vdd 0 1.2\nVSS vss 0 0\nXHI hi vdd vss sg13g2_tiehi\nXLO lo vdd vss sg13g2_tielo\n"
            ".control\nop\nprint all\n.endc\n.end\n")
    values = ngspice.op_values(run_deck(kit, deck, tmp_path / "ties", "ties"))
    assert values["hi"] == pytest.approx(VDD, abs=1e-4) and values["lo"] == pytest.approx(0, abs=1e-4)
    pin = cells["sg13g2_tiehi"].sub("pin")[0]
    assert (pin.name, pin.attr("direction"), pin.attr("function")) == ("L_HI", "output", "1")
    sub = read_subckt(kit.cdl, "sg13g2_tielo")
    spice = cell_file(tmp_path, to_spice(sub), "tielo.spice")
    [point] = measure.operating_points(kit, TT, sub, recognise(sub), spice, tmp_path / "op")
    assert measure.tie_constants(recognise(sub), point, VDD) == {"L_LO": 0}
    assert point.voltages["out_l_lo"] == pytest.approx(values["lo"], abs=1e-6)


def test_a_tie_output_off_its_rails_is_refused(kit, tmp_path):
    """Structurally a tie (no input), but both devices on: the output sits between the
    rails at the operating point, which names it."""
    f = cell_file(tmp_path, ".SUBCKT irva_tiemid L VDD VSS\n*.PININFO L:O VDD:B VSS:B\n"
                  "MP0 L VSS VDD VDD sg13_lv_pmos w=1u l=130n\nMN0 L VDD VSS VSS sg13_lv_nmos w=1u l=130n\n.ENDS\n")
    assert recognise(read_subckt(f, "irva_tiemid")).kind == TIE
    with pytest.raises(IrvaError) as e:
        characterize_cell(f, "irva_tiemid", TT, tmp_path / "runs", kit=kit, area=1.0)
    assert (e.value.cell, e.value.step) == ("irva_tiemid", "tie constant")
    v = float(re.search(r"output L at (\S+) V", e.value.message).group(1))
    assert 0.05 * VDD < v < 0.95 * VDD, e.value.message
    assert "not within 1% of VDD (1.2 V) of either rail" in e.value.message


def test_a_tie_whose_output_nothing_drives_is_refused(kit, tmp_path):
    """tests/faults/sg13g2_tiehi_mp1_gate_on_vdd.patch (MP1's gate on VDD: nothing pulls
    L_HI up): left open the output drifts to VDD on leakage, but pulled to ground through
    TIE_PULL it follows the pull, so the characterisation refuses the cell by those two
    voltages."""
    from faultpatch import patched_copy
    faulty = patched_copy("sg13g2_tiehi_mp1_gate_on_vdd", tmp_path, source=kit.cdl)
    with pytest.raises(IrvaError) as e:
        characterize_cell(faulty, "sg13g2_tiehi", TT, tmp_path / "runs", kit=kit, area=1.0)
    assert (e.value.cell, e.value.step) == ("sg13g2_tiehi", "tie constant")
    m = re.search(r"output L_HI does not hold 1 against a 1e\+06 ohm pull: (\S+) V pulled to ground, "
                  r"(\S+) V pulled to VDD", e.value.message)
    assert m, e.value.message
    assert float(m.group(1)) < 0.01 * VDD and float(m.group(2)) > 0.99 * VDD, e.value.message


@pytest.mark.parametrize("pulled, ok", [
    ([0.99 * VDD * 1.00001, VDD], True), ([0.99 * VDD * 0.99999, VDD], False),  # pulled down, at the margin
    ([VDD, VDD * 1.00999], True), ([VDD, VDD * 1.01001], False),                 # above VDD, at the margin
])
def test_a_tie_pulled_just_inside_and_past_its_margin(pulled, ok):
    """tiehi's L_HI pulled to ground, then to VDD: each voltage within RAIL_MARGIN of VDD
    holds the constant; one just past it, on either side, does not."""
    tie = recognise(read_subckt(open_kit().cdl, "sg13g2_tiehi"))
    volts = [{"L_HI": v} for v in pulled]
    if ok:
        measure.check_pulled(tie, {"L_HI": 1}, volts, VDD)
        return
    with pytest.raises(IrvaError, match="does not hold 1"):
        measure.check_pulled(tie, {"L_HI": 1}, volts, VDD)


def test_tie_outputs_hold_their_constants_pulled_either_way(kit, tmp_path):
    """The kit's tiehi and tielo pulled to each rail through TIE_PULL stay at their own
    rail, by an ngspice run of the product's pulled deck."""
    for cell, pin, level in (("sg13g2_tiehi", "L_HI", VDD), ("sg13g2_tielo", "L_LO", 0.0)):
        sub = read_subckt(kit.cdl, cell)
        spice = cell_file(tmp_path, to_spice(sub), f"{cell}.spice")
        pulled = measure.pulled_voltages(kit, TT, sub, recognise(sub), spice, tmp_path / cell)
        assert [v[pin] for v in pulled] == [pytest.approx(level, abs=0.01 * VDD)] * 2, (cell, pulled)


def pin_ramp(kit, header, cell: str, pin: str, slew_ns: float, edge: str, folder: Path,
             t_end: float | None = None, steps: int = 1000) -> dict[str, float]:
    """A direct transient of this file's own: the kit's cell with `pin` driven by one
    linear ramp from DC, steps of at most 1/`steps` of the ramp; the charge into the pin
    to its 50 % crossing, and the supplies' charges (out of VDD, into VSS) over the run,
    each summed by `meas integ`, less the end state's DC currents over it."""
    ramp = slew_ns * 1e-9 * float(header.attributes["slew_derate_from_library"]) / \
        (header.pct("slew_upper_threshold_pct_rise") - header.pct("slew_lower_threshold_pct_rise"))
    v0, v1 = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    t0, t_end = 50e-12, t_end or (50e-12 + 1.2 * ramp)
    deck = (spice_header(kit, cell) + ".option reltol=1e-5 abstol=1e-15 vntol=1e-8 gmin=1e-15 method=gear\n"
            f"VDD vdd 0 1.2\nVSS vss 0 0\nVIN p 0 pwl(0 {v0} {t0:.6e} {v0} {t0 + ramp:.6e} {v1})\n"
            f"XDUT p vdd vss {cell}\n.control\ntran {ramp / steps:.4e} {t_end:.6e} 0 {ramp / steps:.4e}\n"
            f"meas tran qin integ i(VIN) from={t0:.6e} to={t0 + ramp / 2:.6e}\n"
            f"meas tran qvdd integ i(VDD) from={t0:.6e} to={t_end:.6e}\n"
            f"meas tran qvss integ i(VSS) from={t0:.6e} to={t_end:.6e}\n"
            f"meas tran ivdd_end find i(VDD) at={t_end:.6e}\nmeas tran ivss_end find i(VSS) at={t_end:.6e}\n"
            ".endc\n.end\n")
    m = ngspice.measures(run_deck(kit, deck, folder, cell), ["qin", "qvdd", "qvss", "ivdd_end", "ivss_end"],
                         cell, "test ramp")
    window = t_end - t0
    # charge into the pin; out of VDD and into VSS, less the end state's DC currents
    return {"q_in": -m["qin"], "q_vdd": -(m["qvdd"] - m["ivdd_end"] * window),
            "q_vss": m["qvss"] - m["ivss_end"] * window}


def test_bus_holder_pin_capacitance_from_a_direct_ramp(kit, header, cells, tmp_path):
    """The range of each edge's capacitance runs from the fastest slew's (the holder has
    no time to fight) to the slowest's: each the charge to the 50 % crossing of a finely
    stepped ramp of this file's own, over VDD/2."""
    pin = cells["sg13g2_sighold"].sub("pin")[0]
    slews = header.passive_slews
    for edge in ("rise", "fall"):
        lo, hi = (float(x) for x in pin.cattr(f"{edge}_capacitance_range"))
        sign = 1 if edge == "rise" else -1
        for slew, written in ((slews[0], lo), (slews[-1], hi)):
            q = pin_ramp(kit, header, "sg13g2_sighold", "SH", slew, edge, tmp_path / f"{edge}{slew}")["q_in"]
            assert sign * q / (VDD / 2) / 1e-12 == pytest.approx(written, rel=0.01), (edge, slew)
        mean = float(pin.attr(f"{edge}_capacitance"))
        assert lo < mean < hi
    assert float(pin.attr("capacitance")) == pytest.approx(
        (float(pin.attr("rise_capacitance")) + float(pin.attr("fall_capacitance"))) / 2, rel=1e-5)


def test_bus_holder_pin_power_from_a_direct_transient(kit, header, cells, tmp_path):
    """SH's internal_power at one slew: the supplies' energy VDD*(Q_vdd + Q_vss)/2 of a
    transient of this file's own from DC, 20 ns past the ramp, less the end state's DC
    currents, within the independent check's hidden-power tolerance (2 % or 0.1 fJ)."""
    group = cells["sg13g2_sighold"].sub("pin")[0].sub("internal_power")[0]
    slews = header.passive_slews
    k = 3
    for edge in ("rise", "fall"):
        table = group.sub(f"{edge}_power")[0]
        assert floats(table.cattr("index_1")[0]) == slews
        written = floats(table.cattr("values")[0])[k] * 1e-12
        q = pin_ramp(kit, header, "sg13g2_sighold", "SH", slews[k], edge, tmp_path / edge, t_end=20.5e-9,
                     steps=100)
        energy = VDD * (q["q_vdd"] + q["q_vss"]) / 2
        assert energy > 0 and abs(written - energy) <= max(0.02 * energy, 1e-16), (edge, written, energy)


def junction_deck(kit, body: str) -> str:
    """The kit's two antenna diodes, A between them, in a deck of this file's own."""
    return (spice_header(kit, "antenna junctions") + ".option reltol=1e-5 abstol=1e-15 gmin=1e-15\n"
            "VA a 0 dc 0 ac 1\nVN vss 0 0\nVP vdd 0 1.2\nXN vss a dantenna l=780n w=780n m=1\n"
            f"XP a vdd dpantenna l=1.34u w=1.05u m=1\n.control\n{body}\n.endc\n.end\n")


def test_antenna_pin_capacitance_and_power_from_the_junction_charges(kit, cells, tmp_path):
    """A's capacitance and power against the charges the kit's two diodes hold at
    operating points of this file's own (each junction's charge printed by name): rise
    the charge into A from 0 to VDD/2 over VDD/2, fall from VDD down to VDD/2; the
    energy VDD/2 times the supplies' charges over the swing, returned on the fall."""
    junctions = [f"@d.x{d}.d{k}[charge]" for d in ("n", "p") for k in (1, 2, 3)]
    body = "\n".join(f"alter VA dc = {v}\nop\nprint " + " ".join(junctions) for v in (0, 0.6, 1.2))
    out = run_deck(kit, junction_deck(kit, body), tmp_path / "q", "antenna junctions")
    values = [float(v) for v in re.findall(r"^@d\.x[np]\.d\d\[charge\]\s*=\s*(\S+)$", out, re.M)]
    assert len(values) == 18
    q = np.array(values).reshape(3, 2, 3).sum(axis=2)  # per level: dantenna, dpantenna (anode side)
    on_a = q[:, 1] - q[:, 0]  # A is dpantenna's anode and dantenna's cathode
    pin = cells["sg13g2_antennanp"].sub("pin")[0]
    assert float(pin.attr("rise_capacitance")) == pytest.approx((on_a[1] - on_a[0]) / 0.6 / 1e-12, rel=1e-4)
    assert float(pin.attr("fall_capacitance")) == pytest.approx((on_a[2] - on_a[1]) / 0.6 / 1e-12, rel=1e-4)
    # out of VDD: what the power net (dpantenna's cathode) holds more; into VSS: what the
    # ground net (dantenna's anode) holds less
    energy = VDD / 2 * (-(q[2, 1] - q[0, 1]) - (q[2, 0] - q[0, 0]))
    table = pin.sub("internal_power")[0]
    rise, fall = (floats(table.sub(t)[0].cattr("values")[0]) for t in ("rise_power", "fall_power"))
    assert rise == pytest.approx([energy / 1e-12] * 7, rel=1e-4) and fall == pytest.approx([-energy / 1e-12] * 7,
                                                                                           rel=1e-4)
    assert energy < 0  # rising, A gives the well's junction back more charge than the substrate's takes


def test_a_small_signal_sum_misses_the_dantenna_s_charge_step_alone(kit, cells, tmp_path):
    """The junctions' AC capacitance summed over a fine grid gives A's fall capacitance
    (0.6 to 1.2 V: no step there), and its rise capacitance short by the dantenna's step
    at -77.8 mV (tt times its 35 pA) over 0.6 V: why the charges are read, not summed."""
    levels = np.linspace(0, VDD, 193)
    body = "\n".join(f"alter VA dc = {v:.6f}\nac lin 1 1e6 1e6\nlet c_{k} = -imag(i(VA))/(2*pi*1e6)\n"
                     f"print c_{k}\ndestroy all" for k, v in enumerate(levels))
    m = ngspice.all_measures(run_deck(kit, junction_deck(kit, body), tmp_path / "ac", "antenna junctions"))
    c = np.array([m[f"c_{k}"] for k in range(len(levels))])
    half = len(levels) // 2
    rise = np.trapezoid(c[:half + 1], levels[:half + 1]) / 0.6 / 1e-12
    fall = np.trapezoid(c[half:], levels[half:]) / 0.6 / 1e-12
    pin = cells["sg13g2_antennanp"].sub("pin")[0]
    assert float(pin.attr("fall_capacitance")) == pytest.approx(fall, rel=2e-3)
    step = (float(pin.attr("rise_capacitance")) - rise) * 1e-12 * 0.6
    assert step == pytest.approx(24.4e-18, rel=0.05)


def test_junction_charges_are_a_slow_ramp_s(kit, header, tmp_path):
    """The antenna's definition against the transient one where a transient runs: a cell
    of the kit's dpantenna alone (no dantenna, no stall). The junction charges give the
    charge of a ramp slow against its series resistance's lag (60 ns) to its 50 % crossing,
    and the supplies' energy of a pin edge from DC to DC, within 0.5 %."""
    f = cell_file(tmp_path, ".SUBCKT irva_antp A VDD VSS\n*.PININFO A:I VDD:B VSS:B\n"
                  "DD0 A VDD dpantenna m=1 w=1.05u l=1.34u a=1.407p p=4.78u\n.ENDS\n")
    sub = read_subckt(f, "irva_antp")
    a = recognise(sub)
    spice = cell_file(tmp_path, to_spice(sub, kit.diode_lib(TT)), "antp.spice")
    setup = measure.pin_setup(kit, TT, header, sub, a, spice, "A")
    q = measure.simulate_junction_charges(setup, sub, tmp_path / "junction")
    cap = measure.junction_capacitance("A", q, VDD, 0.5)
    power = measure.junction_power("A", q, VDD, [60.0])
    edges = measure.simulate_pin_charges(setup, [60e-9], tmp_path / "ramp")
    assert edges["rise"][0] / (VDD / 2) / 1e-12 == pytest.approx(cap.rise_capacitance, rel=5e-3)
    assert -edges["fall"][0] / (VDD / 2) / 1e-12 == pytest.approx(cap.fall_capacitance, rel=5e-3)
    hidden = measure.pin_power_setup(kit, TT, header, sub, a, spice, "A")
    from irva.characterize import simulate_hidden_table
    [edge] = simulate_hidden_table(hidden, [header.passive_slews[3] * 1e-9], tmp_path / "hidden")
    assert edge["rise"].e_supply / 1e-12 == pytest.approx(power.tables["rise_power"][0], rel=5e-3)
    assert edge["fall"].e_supply / 1e-12 == pytest.approx(power.tables["fall_power"][0], rel=5e-3)


# ---------------------------------------------------------------- the written library

def test_the_ci_sample_is_one_of_each_kind(cells):
    assert ci_arcless_cells() == ["sg13g2_tiehi", "sg13g2_antennanp", "sg13g2_decap_4", "sg13g2_fill_1",
                                  "sg13g2_sighold"]
    assert list(cells) == ci_arcless_cells()
    assert {TEN[c][0] for c in cells} == {TIE, ANTENNA, DECAP, FILLER, BUS_HOLD}


def test_every_entry_of_each_kind_is_written(kit, cells):
    for name, cell in cells.items():
        kind, pins = TEN[name]
        assert float(cell.attr("area")) == pytest.approx(kit.cell_area(name)), name
        assert cell.attr("cell_footprint") == KIT_FOOTPRINTS[name]
        assert cell.attr("is_filler_cell") == ("true" if kind == FILLER else None)
        assert cell.attr("is_decap_cell") == ("true" if kind == DECAP else None)
        kept_out = "true" if kind != TIE else None
        assert (cell.attr("dont_touch"), cell.attr("dont_use")) == (kept_out, kept_out), name
        assert {p.name: p.attr("direction") for p in cell.sub("pin")} == pins
        leakage = cell.sub("leakage_power")
        if len(recognise(read_subckt(kit.cdl, name)).states()) == 2:
            assert sorted(g.attr("when") for g in leakage) == sorted(
                ["!" + next(iter(pins)), next(iter(pins))])
            assert float(cell.attr("cell_leakage_power")) == pytest.approx(
                np.mean([float(g.attr("value")) for g in leakage]), rel=1e-5)
        else:
            assert leakage == [] and float(cell.attr("cell_leakage_power")) >= 0
    assert float(cells["sg13g2_fill_1"].attr("cell_leakage_power")) == 0
    assert float(cells["sg13g2_decap_4"].attr("cell_leakage_power")) > 0
    assert cells["sg13g2_tiehi"].sub("pin")[0].attr("function") == "1"
    for name in ("sg13g2_antennanp", "sg13g2_sighold"):
        pin = cells[name].sub("pin")[0]
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert float(pin.attr(a)) > 0, (name, a)
        for a in ("rise_capacitance_range", "fall_capacitance_range"):
            lo, hi = (float(x) for x in pin.cattr(a))
            assert 0 < lo <= hi
        [group] = pin.sub("internal_power")
        assert group.attr("when") is None and group.attr("related_pg_pin") == "VDD"
        assert sorted(t.type for t in group.groups) == ["fall_power", "rise_power"]
        assert all(t.name == "passive_POWER_7x1ds1" for t in group.groups)
    assert cells["sg13g2_sighold"].sub("pin")[0].attr("driver_type") == "bus_hold"
    assert cells["sg13g2_antennanp"].sub("pin")[0].attr("max_transition") == "2.5074"


def test_opensta_and_the_strict_check_read_it_clean(library):
    sta.read_check([library])
    assert liberty_check.check_file(library) == []


def test_leakage_scope_writes_leakage_alone(kit, tmp_path):
    for cell in ("sg13g2_sighold", "sg13g2_tielo"):
        ch = characterize_cell(kit.cdl, cell, TT, tmp_path / "runs" / cell, kit=kit, scope="leakage")
        path = write_cell(ch, tmp_path / "out", kit.name)
        assert path.name == f"{cell}__tt_1p20V_25C_leakage.lib"
        [g] = parse(path.read_text()).sub("cell")
        pin = g.sub("pin")[0]
        assert pin.attr("capacitance") is None and pin.sub("internal_power") == []
        sta.read_check([path])
    assert pin.attr("function") == "0" and g.attr("cell_footprint") == "tielo"
    assert g.sub("leakage_power") == [] and float(g.attr("cell_leakage_power")) > 0


def test_footprints_follow_the_kit_s_names():
    assert arcless_footprint(FILLER) == "fill" and arcless_footprint(DECAP) == "decap"
    assert arcless_footprint(BUS_HOLD) == "sighold"
    assert arcless_footprint(TIE, {"L_HI": 1}) == "tiehi" and arcless_footprint(TIE, {"L_LO": 0}) == "tielo"
    assert arcless_footprint(ANTENNA, diode_models=["dpantenna", "dantenna"]) == "antennanp"
    assert arcless_footprint(ANTENNA, diode_models=["dpantenna"]) == "antennap"
