"""Magic extraction and Netgen LVS of kit cells (needs magic, netgen, ngspice and the kit)."""
from __future__ import annotations

import re
import shutil
import subprocess

import pytest

from irva import layout
from irva.errors import IrvaError
from irva.logic import analyse
from irva.netlist import read_subckt, to_spice

from faultpatch import patched_copy


A21OI = "sg13g2_a21oi_1"



@pytest.fixture(scope="module")
def pex(kit, tmp_path_factory):
    return layout.extract_parasitic(kit, A21OI, tmp_path_factory.mktemp("pex"))


def test_parasitic_extraction_a21oi(kit, pex):
    assert pex.name == f"{A21OI}.pex.spice"
    assert not list(pex.parent.glob(".*.work"))  # work folder gone after success
    sub = read_subckt(pex, A21OI)
    cdl = read_subckt(kit.cdl, A21OI)
    assert sub.pins == cdl.pins  # CDL port order
    assert len(sub.devices) == 6
    assert all(t.model in ("sg13_lv_nmos", "sg13_lv_pmos") for t in sub.devices)
    assert all(set(t.params) == {"ad", "as", "pd", "ps"} for t in sub.devices)
    assert sub.capacitors and all(c.value > 0 for c in sub.capacitors)
    assert 1e-16 < sum(c.value for c in sub.capacitors) < 1e-13
    logic = analyse(sub)
    assert logic.function_string("Y") == "!((A1*A2)+B1)"


@pytest.mark.parametrize("cell,function", [("sg13g2_inv_1", "!A"), ("sg13g2_nand2_1", "!(A*B)")])
def test_parasitic_extraction_function(kit, tmp_path, cell, function):
    sub = read_subckt(layout.extract_parasitic(kit, cell, tmp_path), cell)
    assert sub.capacitors
    assert analyse(sub).function_string("Y") == function


def test_extracted_netlist_simulates(kit, pex, tmp_path):
    sub = read_subckt(pex, A21OI)
    (tmp_path / "cell.sp").write_text(to_spice(sub))
    (tmp_path / ".spiceinit").write_text(kit.spiceinit())
    # Y = !((A1*A2)+B1): A1=A2=1, B1=0 -> Y low
    (tmp_path / "deck.sp").write_text("\n".join([
        "* extracted a21oi_1 operating point",
        ".lib cornerMOSlv.lib mos_tt",
        ".include cell.sp",
        "VDD vdd 0 1.2", "VA1 a1 0 1.2", "VA2 a2 0 1.2", "VB1 b1 0 0",
        f"X1 y a1 a2 b1 vdd 0 {A21OI}",
        ".control", "op", "print v(y)", ".endc", ".end", ""]))
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=kit.env(),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    m = re.search(r"v\(y\)\s*=\s*(\S+)", proc.stdout)
    assert m, proc.stdout
    assert float(m.group(1)) < 0.1


@pytest.mark.parametrize("cell", [A21OI, "sg13g2_inv_1", "sg13g2_nand2_1"])
def test_lvs_matches(kit, tmp_path, cell):
    net = layout.extract_lvs(kit, cell, tmp_path)
    assert net.name == f"{cell}.lvs.spice"
    text = net.read_text()
    assert not re.search(r"^C", text, re.M)  # no parasitics in the LVS netlist
    report = layout.lvs(kit, cell, net, tmp_path)
    assert report == tmp_path / f"{cell}.lvs.report"
    assert layout.lvs_verdict(report.read_text())[0]


def _netgen_found(message: str) -> dict:
    """What the error says Netgen found: {("net", net, "<class> <pin>"): (layout, CDL)}
    for each net whose device pins differ, {("property", device, prop): (CDL, layout)}
    for each property that differs. A message without `netgen found:` gives none."""
    found = {}
    for net, key, lay, ref in re.findall(
            r"net (\S+): (\S+ \S+) (\d+) in the layout, (\d+) in the CDL", message):
        found[("net", net, key)] = (int(lay), int(ref))
    for dev, prop, ref, lay in re.findall(
            r"(\S+ \S+) (\w+) (\S+) in the CDL, (\S+) in the layout \(", message):
        found[("property", dev, prop)] = (float(ref), float(lay))
    return found


@pytest.mark.parametrize("patch,device,field,changed,found", [
    # wrong gate: topology differs; Netgen finds an nmos gate on A1 in the CDL that the
    # layout has on B1 (A1: 1 in the layout, 2 in the CDL; B1: 1 and 0)
    ("a21oi_1_mn0_gate_on_a1", "MN0", "g", "A1",
     {("net", "A1", "sg13_lv_nmos gate"): (1, 2), ("net", "B1", "sg13_lv_nmos gate"): (1, 0)}),
    # a property differs: MP2 (Netgen's P2) 2.24 um wide in the CDL, 1.12 um in the layout
    ("a21oi_1_mp2_width_doubled", "MP2", "w", 2.24e-6,
     {("property", "sg13_lv_pmos P2", "w"): (2.24e-6, 1.12e-6)}),
])
def test_lvs_mismatch_raises(kit, tmp_path, patch, device, field, changed, found):
    """The layout against a21oi_1's CDL with one device changed (a deliberate test bug of
    tests/faults, in a copy of the kit's CDL): LVS fails, its error carries what Netgen
    found (the net on the changed gate, or the width against the layout's), and it
    writes no report."""
    net = layout.extract_lvs(kit, A21OI, tmp_path)
    cdl = patched_copy(patch, tmp_path, source=kit.cdl)
    devices = {p: {d.name: d for d in read_subckt(p, A21OI).devices} for p in (kit.cdl, cdl)}
    assert {n for n, d in devices[cdl].items() if d != devices[kit.cdl][n]} == {device}
    assert getattr(devices[cdl][device], field) == (pytest.approx(changed) if field == "w" else changed)
    with pytest.raises(IrvaError) as e:
        layout.lvs(kit, A21OI, net, tmp_path / "out", cdl=cdl)
    assert e.value.cell == A21OI and e.value.step == "lvs"
    assert "layout does not match the CDL" in e.value.message, e.value.message
    got = _netgen_found(e.value.message)
    assert got == {k: pytest.approx(v) for k, v in found.items()}, e.value.message
    assert not (tmp_path / "out" / f"{A21OI}.lvs.report").exists()


def test_lvs_against_another_cell_raises(kit, tmp_path):
    """The a21oi_1 layout netlist garbled into nand2_1's (renamed so) does not match
    nand2_1's CDL."""
    net = layout.extract_lvs(kit, A21OI, tmp_path)
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(net.read_text().replace(A21OI, "sg13g2_nand2_1"))
    with pytest.raises(IrvaError) as e:
        layout.lvs(kit, "sg13g2_nand2_1", renamed, tmp_path / "out")
    assert e.value.step == "lvs"


def test_missing_cell_raises(kit, tmp_path):
    with pytest.raises(IrvaError) as e:
        layout.extract_parasitic(kit, "sg13g2_no_such_cell", tmp_path)
    assert e.value.step == "extract" and "not in the GDS" in e.value.message
    assert not (tmp_path / "sg13g2_no_such_cell.pex.spice").exists()


@pytest.mark.parametrize("text,ok", [
    ("Final result: \nCircuits match uniquely.\n.\n", True),
    ("Final result: Circuits match uniquely.\n", True),
    ("Final result: \nNetlists do not match.\n", False),
    ("Final result: \nTop level cell failed pin matching.\n", False),
    ("Final result: \nCircuits match uniquely with property errors.\n", False),
    ("Final result: Circuits match uniquely.\nFinal result: Netlists do not match.\n", False),
    ("Final result: Circuits match uniquely.\nProperty errors were found.\n", False),
    ("LVS Done.\n", False),
])
def test_lvs_verdict(text, ok):
    assert layout.lvs_verdict(text)[0] is ok


def test_main_extract(kit, tmp_path):
    path = layout.main_extract("sg13g2_inv_1", tmp_path)
    assert path == tmp_path / "sg13g2_inv_1.pex.spice"
    assert (tmp_path / "sg13g2_inv_1.lvs.report").is_file()
