"""The specification's planted fault: one transistor dropped from the pull-down of sg13g2_o21ai_1.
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

CELL = "sg13g2_o21ai_1"
PINS = ["A1", "A2", "B1"]  # Y = !((A1 + A2) * B1)

# The pull-down is B1 in series with A1 || A2. Dropping a parallel leg leaves Y floating
# in the one state where only that leg conducted; dropping the series device leaves no
# pull-down at all, and the first floating state (inputs counted up) is A1=0, A2=1, B1=1.
EXPECTED = {  # device -> (what happened, the state named)
    "MN0": ("floats", {"A1": 0, "A2": 1, "B1": 1}),  # A2 leg
    "MN2": ("floats", {"A1": 1, "A2": 0, "B1": 1}),  # A1 leg
    "MN1": ("floats", {"A1": 0, "A2": 1, "B1": 1}),  # B1, series
}


def _subckt_text() -> str:
    cdl = open_kit().cdl.read_text()
    return re.search(rf"^\.SUBCKT {CELL} .*?^\.ENDS", cdl, re.M | re.S).group(0)


def _nmos_devices(text: str) -> list[str]:
    return [line.split()[0] for line in text.splitlines() if " sg13_lv_nmos " in line]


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
    assert sorted(_nmos_devices(_subckt_text())) == sorted(EXPECTED)


@pytest.mark.parametrize("device", sorted(EXPECTED))
def test_dropped_pull_down_device_is_caught(device, tmp_path):
    text = _subckt_text()
    kit_table = _truth_table(analyse(read_subckt(open_kit().cdl, CELL)))
    assert kit_table == {bits: int(not ((bits[0] or bits[1]) and bits[2])) for bits in kit_table}
    faulty = "\n".join(line for line in text.splitlines() if line.split()[:1] != [device])
    assert len(faulty.splitlines()) == len(text.splitlines()) - 1
    netlist = tmp_path / f"o21ai_without_{device}.cdl"
    netlist.write_text(faulty + "\n")

    what, found = _outcome(netlist)
    if what == "function":
        assert found != kit_table  # never the kit's function
    else:
        # the named state is one where the kit's cell pulls Y down
        assert set(found) == set(PINS)
        assert kit_table[tuple(found[p] for p in PINS)] == 0
    assert (what, found) == EXPECTED[device]
