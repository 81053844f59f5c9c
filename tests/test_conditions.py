"""Conditions: the supplies and temperatures a library may be characterised at, and the
shipped library whose header it takes."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from irva.errors import IrvaError
from irva.kit import SHIPPED_LIBRARY, TYPICAL, Corner, Kit, corner, open_kit
from irva.liberty_parse import read_header


def test_shipped_libraries_are_at_their_conditions():
    """Each library of the table is in the kit, at the supply and temperature the table
    files it under (its own nom_voltage and nom_temperature), and the table holds every
    library the kit ships."""
    kit = open_kit()
    for (process, vdd, temp), name in SHIPPED_LIBRARY.items():
        head = read_header(kit.stdcell / "lib" / name)
        assert (float(head.attr("nom_voltage")), float(head.attr("nom_temperature"))) == (vdd, temp), name
    assert sorted(SHIPPED_LIBRARY.values()) == sorted(p.name for p in (kit.stdcell / "lib").glob("*.lib"))


@pytest.mark.parametrize("condition", sorted(SHIPPED_LIBRARY))
def test_header_of_a_shipped_condition_is_its_own_library(condition):
    kit = open_kit()
    assert kit.header_liberty(Corner(*condition)).name == SHIPPED_LIBRARY[condition]


@pytest.mark.parametrize("condition", [("tt", 1.0, 25.0), ("tt", 1.20, 74.85), ("tt", 1.08, 125.0),
                                       ("ss", 1.20, 25.0), ("sf", 1.20, 25.0), ("tt", 1.21, 25.0)])
def test_header_of_an_unshipped_condition_is_the_typical_library(condition):
    """A condition the kit ships no library at (other supply, temperature or MOS corner,
    even by 10 mV) takes the typical library's header."""
    kit = open_kit()
    assert kit.header_liberty(Corner(*condition)).name == SHIPPED_LIBRARY[TYPICAL]
    with pytest.raises(IrvaError, match="ships no library at"):
        kit.shipped_liberty(Corner(*condition))


def test_supply_range_is_the_models_and_the_kits():
    """Above 0 V, up to the kit's highest shipped supply (1.65 V), which lies above the
    lv models' own safe-operating-area limit (1.6 V)."""
    lo, hi, why = open_kit().supply_range()
    assert (lo, hi) == (0.0, 1.65)
    assert open_kit().soa_limit() == 1.6
    assert "VDS_MAX 1.6 V" in why and "1.65 V" in why


@pytest.mark.parametrize("vdd,ok", [(1.65, True), (1.6501, False), (1e-3, True), (0.0, False), (-1e-3, False),
                                    (float("nan"), False), (float("inf"), False)])
def test_supply_just_inside_and_past_the_range(vdd, ok):
    kit = open_kit()
    c = corner("tt", vdd, 25.0)
    if ok:
        kit.check_conditions(c, "sg13g2_inv_1")
        return
    with pytest.raises(IrvaError, match=r"sg13g2_inv_1: conditions: supply .* outside the models' range "
                                        r"of 0 to 1\.65 V"):
        kit.check_conditions(c, "sg13g2_inv_1")


@pytest.mark.parametrize("temp,ok", [(-273.14, True), (-273.15, False), (-300.0, False), (175.0, True),
                                     (float("nan"), False)])
def test_temperature_just_above_and_at_absolute_zero(temp, ok):
    kit = open_kit()
    c = corner("tt", 1.2, temp)
    if ok:
        kit.check_conditions(c, "sg13g2_inv_1")
        return
    with pytest.raises(IrvaError, match="sg13g2_inv_1: conditions: temperature"):
        kit.check_conditions(c, "sg13g2_inv_1")


def _kit_copy(tmp_path: Path, parm: str | None) -> Kit:
    """A kit whose lv models' parameter file is `parm` (None: removed)."""
    kit = open_kit()
    root = tmp_path / kit.name
    models = root / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    if parm is not None:
        (models / "sg13g2_moslv_parm.lib").write_text(parm)
    return Kit(kit.name, root)


def test_models_without_their_parameter_file_fail(tmp_path):
    with pytest.raises(IrvaError, match="sg13g2_moslv_parm.lib is not in the kit"):
        _kit_copy(tmp_path, None).supply_range()


def test_models_stating_no_limit_fail(tmp_path):
    text = (open_kit().models / "sg13g2_moslv_parm.lib").read_text()
    garbled = text.replace("_MAX", "_MAKS")
    with pytest.raises(IrvaError, match="states no VDS_MAX"):
        _kit_copy(tmp_path, garbled).supply_range()


def test_the_lowest_limit_stated_is_the_models(tmp_path):
    """One limit below the others (VGS_MAX 1.5 V in one model): the lowest is taken, and
    the range still reaches the kit's shipped 1.65 V."""
    text = (open_kit().models / "sg13g2_moslv_parm.lib").read_text()
    k = _kit_copy(tmp_path, text.replace("VGS_MAX = 1.6", "VGS_MAX = 1.5", 1))
    assert k.soa_limit() == 1.5
    assert k.supply_range()[1] == 1.65


def test_a_limit_above_every_shipped_supply_is_the_range(tmp_path):
    """Every limit at 2.0 V, above the kit's 1.65 V: the range reaches 2.0 V, the reason
    the models' alone."""
    text = (open_kit().models / "sg13g2_moslv_parm.lib").read_text()
    k = _kit_copy(tmp_path, text.replace("_MAX = 1.6", "_MAX = 2.0"))
    lo, hi, why = k.supply_range()
    assert (lo, hi) == (0.0, 2.0) and "widened" not in why


# ---------------------------------------------------------------- devices in the models' range

def _cell(tmp_path: Path, model: str, w: str, l: str, ng: int = 1):
    from irva.netlist import read_subckt
    f = tmp_path / "c.cdl"
    other = "sg13_lv_pmos" if "nmos" in model else "sg13_lv_nmos"
    f.write_text(".SUBCKT c Y A VDD VSS\n"
                 f"M1 Y A {'VSS VSS' if 'nmos' in model else 'VDD VDD'} {model} w={w} l={l} ng={ng}\n"
                 f"M2 Y A {'VDD VDD' if 'nmos' in model else 'VSS VSS'} {other} w=1u l=0.13u\n.ENDS\n")
    return read_subckt(f, "c")


@pytest.mark.parametrize("model, w, l, ng, ok", [
    ("sg13_lv_nmos", "1u", "0.13u", 1, True),
    ("sg13_lv_nmos", "1u", "0.1299u", 1, False),   # L just under 0.13 um
    ("sg13_lv_pmos", "1u", "10u", 1, True),
    ("sg13_lv_pmos", "1u", "10.001u", 1, False),    # L just over 10 um
    ("sg13_lv_nmos", "0.15u", "0.13u", 1, True),
    ("sg13_lv_nmos", "0.1499u", "0.13u", 1, False),  # W per finger just under 0.15 um
    ("sg13_lv_nmos", "20u", "0.13u", 2, True),       # 10 um per finger
    ("sg13_lv_nmos", "20.01u", "0.13u", 2, False),   # just over 10 um per finger
    ("sg13_lv_nmos", "1.12u", "0.13u", 1000, False),  # 1.12 nm per finger
    ("sg13_lv_nmos", "0.74u", "130.00", 1, False),   # a length written without its suffix: 130 m
    ("sg13_hv_nmos", "1u", "0.45u", 1, True),
    ("sg13_hv_nmos", "1u", "0.44u", 1, False),       # hv nmos from 0.45 um
    ("sg13_hv_pmos", "1u", "0.40u", 1, True),        # hv pmos from 0.40 um
    ("sg13_hv_pmos", "1u", "0.39u", 1, False),
])
def test_device_just_inside_and_past_the_models_valid_range(tmp_path, model, w, l, ng, ok):
    sub = _cell(tmp_path, model, w, l, ng)
    if ok:
        open_kit().check_devices(sub)
        return
    with pytest.raises(IrvaError, match=rf"c: netlist: device M1: .* outside the {model} models' valid range"):
        open_kit().check_devices(sub)


def test_corner_file_without_a_valid_range_fails(tmp_path):
    kit = open_kit()
    text = (kit.models / "cornerMOSlv.lib").read_text().replace("Valid range for model", "Range")
    k = _kit_copy(tmp_path, "")
    (k.models / "cornerMOSlv.lib").write_text(text)
    with pytest.raises(IrvaError, match="states no valid range of L and W"):
        k.valid_range("lv", "nmos")


def test_corner_file_missing_fails(tmp_path):
    with pytest.raises(IrvaError, match="cornerMOSlv.lib is not in the kit"):
        _kit_copy(tmp_path, "").valid_range("lv", "nmos")


def test_arcs_refuses_a_device_outside_the_range(tmp_path):
    """`irva arcs` checks the devices against the kit's models before the logic."""
    import subprocess
    f = tmp_path / "c.cdl"
    f.write_text(".SUBCKT c Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=13n\n"
                 "MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ENDS\n")
    irva = Path(__file__).resolve().parents[1] / ".venv" / "bin" / "irva"
    run = subprocess.run([str(irva), "arcs", str(f), "--cell", "c"], capture_output=True, text=True)
    assert run.returncode == 2 and "Traceback" not in run.stderr, run.stderr
    assert run.stderr.strip().splitlines()[-1].startswith(
        "irva: error: c: netlist: device MN0: l=0.013um: its L 0.013 um is outside the sg13_lv_nmos")
