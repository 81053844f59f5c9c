"""The netlist reader: the kit's CDL and SPICE forms, Magic-extracted netlists, SI values,
continuation lines, comments, and the ngspice form written by `to_spice`."""
from pathlib import Path

import pytest

from irva.errors import IrvaError
from irva.netlist import list_subckts, parse_value, read_subckt, to_spice

CASES = Path(__file__).parent / "cases"



# ---------------------------------------------------------------- numbers

@pytest.mark.parametrize("text, value", [
    ("740.00n", 740e-9),
    ("1.12u", 1.12e-6),
    ("2meg", 2e6),
    ("2.5MEG", 2.5e6),
    ("3e-15", 3e-15),
    ("10f", 10e-15),
    ("45a", 45e-18),
    ("0.1406p", 0.1406e-12),
    ("1m", 1e-3),
    ("4.7k", 4.7e3),
    ("1g", 1e9),
    ("2t", 2e12),
    ("1mil", 25.4e-6),
    ("130.00N", 130e-9),
    ("0.13um", 0.13e-6),  # a unit after the scale letter
    ("10fF", 10e-15),
    ("12.5", 12.5),
    ("100", 100.0),
    (".5u", 0.5e-6),
    ("-2.5e3", -2500.0),
    ("1E-6", 1e-6),
    ("'1.5u'", 1.5e-6),
])
def test_parse_value(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "", "u1", "1 2", "1e999", "-1e400u", "1e300t"])
def test_parse_value_rejects(text):
    with pytest.raises(IrvaError) as e:
        parse_value(text, "cellx")
    assert e.value.cell == "cellx" and e.value.step == "netlist"
    assert "cellx" in str(e.value) and "netlist" in str(e.value)


# ---------------------------------------------------------------- our CDL case

def test_maj3_cdl_ports_pininfo_devices():
    sub = read_subckt(CASES / "maj3.cdl", "irva_maj3")
    assert sub.name == "irva_maj3"
    assert sub.pins == ["Y", "A", "B", "C", "VDD", "VSS"]
    assert sub.pininfo == {"A": "I", "B": "I", "C": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert [t.name for t in sub.devices] == [f"MN{i}" for i in range(5)] + \
        [f"MP{i}" for i in range(5)] + ["MN5", "MP5"]
    assert sum(t.type == "nmos" for t in sub.devices) == 6
    assert all(t.model == ("sg13_lv_" + t.type) for t in sub.devices)
    assert sub.capacitors == [] and sub.resistors == []
    assert sub.source.endswith("maj3.cdl")
    assert sub.nets() == {"Y", "A", "B", "C", "VDD", "VSS", "MB", "nx1", "nx2", "px1", "px2"}


def test_continuation_lines_and_dollar_comments():
    devs = {t.name: t for t in read_subckt(CASES / "maj3.cdl", "irva_maj3").devices}
    # MN1: l= on a `+` line followed by a `$` comment
    mn1 = devs["MN1"]
    assert (mn1.d, mn1.g, mn1.s, mn1.b) == ("nx1", "B", "VSS", "VSS")
    assert mn1.w == pytest.approx(740e-9) and mn1.l == pytest.approx(130e-9) and mn1.nf == 1
    # MN3: `$` comment after the last parameter
    assert devs["MN3"].w == pytest.approx(740e-9) and devs["MN3"].l == pytest.approx(130e-9)
    # MP5: parameters over two `+` lines, with spaces around `=`
    mp5 = devs["MP5"]
    assert (mp5.d, mp5.g, mp5.s, mp5.b, mp5.type) == ("Y", "MB", "VDD", "VDD", "pmos")
    assert mp5.m == 2 and mp5.nf == 2
    assert mp5.w == pytest.approx(1.12e-6) and mp5.l == pytest.approx(130e-9)


def test_ng_and_m_values():
    devs = {t.name: t for t in read_subckt(CASES / "maj3.cdl", "irva_maj3").devices}
    assert (devs["MN5"].nf, devs["MN5"].m) == (2, 1)
    assert (devs["MP5"].nf, devs["MP5"].m) == (2, 2)
    assert (devs["MN0"].nf, devs["MN0"].m) == (1, 1)
    assert devs["MN2"].w == pytest.approx(0.74e-6) and devs["MN2"].l == pytest.approx(0.13e-6)
    assert devs["MN0"].params == {}  # the CDL gives no junction geometry


def test_nf_is_read_like_ng(tmp_path):
    f = tmp_path / "nf.cdl"
    f.write_text(".SUBCKT c Y A VDD VSS\n"
                 "MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u nf=3 m=4\n"
                 "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n")
    devs = read_subckt(f, "c").devices
    assert (devs[0].nf, devs[0].m) == (3, 4)
    assert (devs[1].nf, devs[1].m) == (1, 1)  # defaults


def test_second_cell_in_same_file():
    sub = read_subckt(CASES / "maj3.cdl", "irva_inv")
    assert sub.pins == ["Y", "A", "VDD", "VSS"]
    assert [t.name for t in sub.devices] == ["MN0", "MP0"]
    assert list_subckts(CASES / "maj3.cdl") == ["irva_maj3", "irva_inv"]


# ---------------------------------------------------------------- what a netlist may say

def _inverter(tmp_path, nmos_params: str) -> Path:
    f = tmp_path / "inv.cdl"
    f.write_text(".SUBCKT c Y A VDD VSS\n"
                 f"MN0 Y A VSS VSS sg13_lv_nmos {nmos_params}\n"
                 "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n")
    return f


@pytest.mark.parametrize("params, field, value", [
    ("w=1e-12 l=0.13u", "w", 1e-12),  # the smallest positive sizes are the limit's own side
    ("w=1u l=1a", "l", 1e-18),
    ("w=1u l=0.13u m=1", "m", 1),
    ("w=1u l=0.13u ng=1", "nf", 1),
    ("w=1u l=0.13u ng=2.0", "nf", 2),  # a whole number written as a decimal
    ("w=1u l=0.13u nf=1e1", "nf", 10),
    ("w=1u l=0.13u m=3", "m", 3),
])
def test_sizes_and_counts_at_their_limits_are_read(tmp_path, params, field, value):
    t = read_subckt(_inverter(tmp_path, params), "c").devices[0]
    assert getattr(t, field) == pytest.approx(value, rel=1e-12)


def test_junction_geometry_of_zero_is_read(tmp_path):
    t = read_subckt(_inverter(tmp_path, "w=1u l=0.13u ad=0 as=0 pd=0 ps=0"), "c").devices[0]
    assert t.params == {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}


def test_instance_names_differing_in_more_than_case_are_read(tmp_path):
    f = tmp_path / "names.cdl"
    f.write_text(".SUBCKT c Y A VDD VSS\n"
                 "MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                 "MN00 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                 "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                 "C0 Y VSS 1f\nR0 Y Y2 1\n.ENDS\n")
    sub = read_subckt(f, "c")
    assert [t.name for t in sub.devices] == ["MN0", "MN00", "MP0"]
    assert [c.name for c in sub.capacitors] == ["C0"] and [r.name for r in sub.resistors] == ["R0"]


def test_one_name_in_two_cells_is_read(tmp_path):
    """An instance name is unique within its subcircuit, not within the file."""
    f = tmp_path / "two.cdl"
    f.write_text("".join(f".SUBCKT {c} Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                         "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n" for c in ("a", "b")))
    assert [t.name for t in read_subckt(f, "b").devices] == ["MN0", "MP0"]


def test_another_cell_defined_twice_does_not_stop_this_one(tmp_path):
    """Only the cell read must be defined once: another cell's second definition is that
    cell's error."""
    inv = ("Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
           "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n")
    f = tmp_path / "twice.cdl"
    f.write_text(f".SUBCKT other {inv}.SUBCKT other {inv}.SUBCKT mine {inv}")
    assert read_subckt(f, "mine").pins == ["Y", "A", "VDD", "VSS"]
    assert list_subckts(f) == ["other", "other", "mine"]


# ---------------------------------------------------------------- Magic-extracted form

def test_magic_extracted_form():
    sub = read_subckt(CASES / "nand2_magic.spice", "irva_nand2")
    assert sub.pins == ["A", "B", "Y", "VDD", "VSS"]
    assert sub.pininfo == {}
    devs = {t.name: t for t in sub.devices}
    assert list(devs) == ["X0", "X1", "X2", "X3"]
    x0 = devs["X0"]
    assert (x0.d, x0.g, x0.s, x0.b, x0.type) == ("Y", "A", "a_60_80#", "VSS", "nmos")
    assert x0.w == pytest.approx(0.74e-6) and x0.l == pytest.approx(0.13e-6)
    assert x0.params == pytest.approx({"ad": 0.1406e-12, "pd": 1.12e-6,
                                       "as": 0.2516e-12, "ps": 2.16e-6})
    x3 = devs["X3"]  # w/l on a continuation line
    assert x3.type == "pmos" and x3.w == pytest.approx(1.12e-6) and x3.l == pytest.approx(0.13e-6)
    assert set(x3.params) == {"ad", "pd", "as", "ps"}
    caps = {c.name: (c.a, c.b, c.value) for c in sub.capacitors}
    assert caps.keys() == {"C0", "C1", "C2", "C3"}
    assert caps["C0"][:2] == ("Y", "VSS") and caps["C0"][2] == pytest.approx(0.71e-15)
    assert caps["C1"][:2] == ("A", "B") and caps["C1"][2] == pytest.approx(0.12e-15)  # `$` comment
    assert caps["C2"][:2] == ("a_60_80#", "VSS") and caps["C2"][2] == pytest.approx(45e-18)
    assert caps["C3"][2] == pytest.approx(1.3e-16)
    assert [(r.name, r.a, r.b) for r in sub.resistors] == [("R0", "Y", "Y_probe")]
    assert sub.resistors[0].value == pytest.approx(12.5)


# ---------------------------------------------------------------- the kit's two forms

def _key(t):
    return (t.name[1:], t.type, t.d, t.g, t.s, t.b, t.model,
            round(t.w * 1e12), round(t.l * 1e12), t.nf, t.m)


def test_kit_cdl_a21oi_1(kit):
    sub = read_subckt(kit.cdl, "sg13g2_a21oi_1")
    assert sub.pins == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    assert sub.pininfo == {"A1": "I", "A2": "I", "B1": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert all(t.name[0] == "M" for t in sub.devices)
    devs = {t.name: t for t in sub.devices}
    assert devs["MN0"].w == pytest.approx(740e-9) and devs["MP0"].w == pytest.approx(1.12e-6)
    assert all(t.l == pytest.approx(130e-9) for t in sub.devices)


def test_kit_spice_a21oi_1_geometry(kit):
    sub = read_subckt(kit.spice, "sg13g2_a21oi_1")
    assert all(t.name[0] == "X" for t in sub.devices)
    devs = {t.name: t for t in sub.devices}
    assert devs["XN0"].params == pytest.approx({"ad": 2.516e-13, "as": 2.516e-13,
                                                "pd": 2.16e-06, "ps": 2.16e-06})
    assert devs["XP0"].params == pytest.approx({"ad": 3.808e-13, "as": 3.808e-13,
                                                "pd": 2.92e-06, "ps": 2.92e-06})
    assert sub.pininfo == {}  # the SPICE form carries no *.PININFO


def test_kit_cdl_and_spice_give_same_devices(kit):
    cdl = read_subckt(kit.cdl, "sg13g2_a21oi_1")
    spice = read_subckt(kit.spice, "sg13g2_a21oi_1")
    assert cdl.pins == spice.pins
    assert sorted(map(_key, cdl.devices)) == sorted(map(_key, spice.devices))
    assert len(cdl.devices) == 6


def test_kit_cdl_and_spice_same_devices_multi_finger(kit):
    cdl = read_subckt(kit.cdl, "sg13g2_a21oi_2")
    spice = read_subckt(kit.spice, "sg13g2_a21oi_2")
    assert sorted(map(_key, cdl.devices)) == sorted(map(_key, spice.devices))
    assert any(t.nf == 2 for t in cdl.devices)


def test_kit_files_hold_the_same_cells(kit):
    cdl, spice = list_subckts(kit.cdl), list_subckts(kit.spice)
    assert len(cdl) > 50 and set(cdl) == set(spice)


# ---------------------------------------------------------------- to_spice

def test_to_spice_turns_cdl_m_devices_into_x_instances(tmp_path, kit):
    sub = read_subckt(kit.cdl, "sg13g2_a21oi_1")
    text = to_spice(sub)
    body = [l for l in text.splitlines() if l and not l.startswith("*")]
    assert body[0] == ".subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS"
    assert body[-1] == ".ends"
    devices = body[1:-1]
    assert len(devices) == 6 and all(l.startswith("XM") for l in devices)
    assert not any(l.split()[0].startswith("M") for l in body)
    # read back: the same devices, now as X instances of the model subcircuits
    f = tmp_path / "a21oi.spice"
    f.write_text(text)
    again = read_subckt(f, "sg13g2_a21oi_1")
    assert again.pins == sub.pins
    assert sorted(map(_key, again.devices)) == sorted(
        ("M" + k[0],) + k[1:] for k in map(_key, sub.devices))


def test_to_spice_keeps_x_names_geometry_and_parasitics(tmp_path):
    sub = read_subckt(CASES / "nand2_magic.spice", "irva_nand2")
    text = to_spice(sub)
    f = tmp_path / "n.spice"
    f.write_text(text)
    again = read_subckt(f, "irva_nand2")
    assert [t.name for t in again.devices] == ["X0", "X1", "X2", "X3"]
    for a, b in zip(sub.devices, again.devices):
        assert _key(a) == _key(b)
        assert b.params == pytest.approx(a.params)
    assert [(c.name, c.a, c.b) for c in again.capacitors] == [(c.name, c.a, c.b) for c in sub.capacitors]
    assert [c.value for c in again.capacitors] == pytest.approx([c.value for c in sub.capacitors])
    assert [(r.name, r.a, r.b) for r in again.resistors] == [("R0", "Y", "Y_probe")]


@pytest.mark.parametrize("params, ok", [("w=1u l=0.13u ng=2 nf=2", True), ("w=1u l=0.13u ng=2 nf=3", False),
                                        ("w=1u l=0.13u ng=3 nf=2", False)])
def test_fingers_given_twice_must_agree(tmp_path, params, ok):
    f = _inverter(tmp_path, params)
    if ok:
        assert read_subckt(f, "c").devices[0].nf == 2
        return
    with pytest.raises(IrvaError, match=r"c: netlist: device MN0: ng=\d and nf=\d: two different numbers"):
        read_subckt(f, "c")


@pytest.mark.parametrize("first, second, why", [
    ("MN1", "XMN1", "ngspice reads the M device MN1 as XMN1"),
    ("XMN1", "MN1", "ngspice reads the M device MN1 as XMN1"),
    ("MN1", "mn1", "MN1 and mn1 are one name to SPICE"),
])
def test_names_that_are_one_instance_to_ngspice_are_refused(tmp_path, first, second, why):
    """`to_spice` writes an M device as X<name>: an X instance of that name beside it
    would be the same instance to ngspice."""
    f = tmp_path / "clash.cdl"
    f.write_text(".SUBCKT c Y A VDD VSS\n"
                 f"{first} Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                 f"{second} Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                 "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(IrvaError) as e:
        read_subckt(f, "c")
    assert f"instance name {second} given twice: line 2 and line 3 ({why})" in str(e.value)


def test_an_x_instance_of_another_name_is_read(tmp_path):
    f = tmp_path / "x.cdl"
    f.write_text(".SUBCKT c Y A VDD VSS\nMN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                 "XMN2 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nMP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ENDS\n")
    assert [t.name for t in read_subckt(f, "c").devices] == ["MN1", "XMN2", "MP0"]
