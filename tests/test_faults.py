"""The specification's planted fault: one transistor dropped from the pull-down of sg13g2_o21ai_1,
each a deliberate test bug in a copy of the kit's CDL (tests/faults/o21ai_1_without_<device>.patch).
For each of its nmos devices, the netlist without it must never give the kit's function:
`analyse` either derives another function or refuses the cell (step "logic") naming the
input state where the output floats. No simulation."""
from __future__ import annotations

import itertools
import re

import pytest

from irva.errors import IrvaError
from irva.kit import open_kit
from irva.logic import analyse
from irva.netlist import read_subckt

from faultpatch import fault_patch, patched_copy

CELL = "sg13g2_o21ai_1"
PINS = ["A1", "A2", "B1"]  # Y = !((A1 + A2) * B1)

# The pull-down is B1 in series with A1 || A2. Dropping a parallel leg leaves Y floating
# in the one state where only that leg conducted; dropping the series device leaves no
# pull-down at all, and the first floating state (inputs counted up) is A1=0, A2=1, B1=1.
EXPECTED = {  # fault patch -> (the device it drops, what happened, the state named)
    "o21ai_1_without_mn0": ("MN0", "floats", {"A1": 0, "A2": 1, "B1": 1}),  # A2 leg
    "o21ai_1_without_mn2": ("MN2", "floats", {"A1": 1, "A2": 0, "B1": 1}),  # A1 leg
    "o21ai_1_without_mn1": ("MN1", "floats", {"A1": 0, "A2": 1, "B1": 1}),  # B1, series
}


def _subckt_text(cdl) -> str:
    return re.search(rf"^\.SUBCKT {CELL} .*?^\.ENDS", cdl.read_text(), re.M | re.S).group(0)


def _nmos_devices(text: str) -> list[str]:
    return [line.split()[0] for line in text.splitlines() if " sg13_lv_nmos " in line]


def _dropped(patch: str) -> list[str]:
    """The device lines the patch takes out (its `-` lines), by device name."""
    return [line[1:].split()[0] for line in fault_patch(patch).read_text().splitlines()
            if line.startswith("-") and not line.startswith("---")]


def _truth_table(lg) -> dict[tuple[int, ...], int]:
    return {bits: lg.evaluate("Y", dict(zip(PINS, bits)))
            for bits in itertools.product((0, 1), repeat=len(PINS))}


def _outcome(netlist) -> tuple[str, object]:
    """("function", truth table) if analyse derives one, ("floats", state) if it refuses."""
    try:
        lg = analyse(read_subckt(netlist, CELL))
    except IrvaError as e:
        assert (e.cell, e.step) == (CELL, "logic"), str(e)
        m = re.search(r"net Y floats at ((?:\w+=[01](?:, )?)+)", e.message)
        assert m, e.message
        return "floats", {k: int(v) for k, v in (kv.split("=") for kv in m.group(1).split(", "))}
    return "function", _truth_table(lg)


def test_every_pull_down_device_is_planted():
    """Every nmos of the kit's o21ai_1 has its patch, and each patch drops that one line."""
    assert sorted(_nmos_devices(_subckt_text(open_kit().cdl))) == sorted(d for d, _, _ in EXPECTED.values())
    for patch, (device, _, _) in EXPECTED.items():
        assert _dropped(patch) == [device], patch


@pytest.mark.parametrize("patch", sorted(EXPECTED))
def test_dropped_pull_down_device_is_caught(patch, tmp_path):
    kit_cdl = open_kit().cdl
    text = _subckt_text(kit_cdl)
    kit_table = _truth_table(analyse(read_subckt(kit_cdl, CELL)))
    assert kit_table == {bits: int(not ((bits[0] or bits[1]) and bits[2])) for bits in kit_table}
    netlist = patched_copy(patch, tmp_path, source=kit_cdl)
    device = EXPECTED[patch][0]
    faulty = _subckt_text(netlist)
    assert faulty.splitlines() == [line for line in text.splitlines() if line.split()[:1] != [device]]
    assert len(faulty.splitlines()) == len(text.splitlines()) - 1

    what, found = _outcome(netlist)
    if what == "function":
        assert found != kit_table  # never the kit's function
    else:
        # the named state is one where the kit's cell pulls Y down
        assert set(found) == set(PINS)
        assert kit_table[tuple(found[p] for p in PINS)] == 0
    assert (what, found) == EXPECTED[patch][1:]
