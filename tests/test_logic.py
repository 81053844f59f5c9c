"""The logic layer against the kit: for every combinational cell of the kit's CDL, the
function, the timing arcs and the leakage states that `logic.analyse` derives are checked
against the shipped typ Liberty and against the invariants of the specification:

- the function's truth table equals the shipped `function`'s;
- every shipped timing arc is found with the same timing_sense (`when`s compared as
  Boolean functions on the states where the related pin sensitises the output);
- the `when`s of each related pin partition its sensitising side-input states (an
  unsplit arc stands for its single state), with the unconditional default arc where
  an arc is split;
- the leakage states cover the input space exactly once.

Expectations are computed from the shipped Liberty's `function` (by truth table), not
from Irva's own expressions, so that the two are independent.
"""
from __future__ import annotations

import itertools
import re
from functools import lru_cache
from pathlib import Path

import pytest
import sympy

from irva.errors import IrvaError
from irva.kit import corner, open_kit
from irva.signoff.liberty_check import parse_expr
from irva.liberty_parse import parse
from irva.logic import (analyse, channel_connected_components, check_rails, net_functions,
                        pin_directions, supplies)
from irva.netlist import list_subckts, read_subckt
from kitcells import kind, kit, shipped_cells

CASES = Path(__file__).parent / "cases"
# the kit, its shipped library and what it says each cell is: tests/kitcells.py


CDL_CELLS = list_subckts(kit().cdl)
COMBINATIONAL = [c for c in CDL_CELLS if kind(c) == "combinational"]
OTHER = [c for c in CDL_CELLS if kind(c) != "combinational"]


@lru_cache(maxsize=None)
def logic_of(cell: str):
    return analyse(read_subckt(kit().cdl, cell))


# ---------------------------------------------------------------- Boolean functions

def states(names: list[str]):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def key(state: dict, names: list[str]) -> tuple:
    return tuple(state[n] for n in names)


def truth_set(expr: str, names: list[str]) -> frozenset:
    """The assignments to `names` (as tuples) where a Liberty expression is true."""
    f = parse_expr(expr, set(names))
    return frozenset(key(s, names) for s in states(names) if f(s))


def cube_set(cube: dict, names: list[str]) -> frozenset:
    """Assignments to `names` that agree with a partial assignment."""
    return frozenset(key(s, names) for s in states(names)
                     if all(s[n] == v for n, v in cube.items()))


def shipped_function(cell: str, out: str, inputs: list[str]):
    return parse_expr(shipped_cells()[cell].one("pin", out).attr("function"), set(inputs))


def sensitisation(f, inputs: list[str], x: str):
    """Side inputs of x (all other inputs) -> {side state tuple: sense in that state}."""
    side = [n for n in inputs if n != x]
    out = {}
    for s in states(side):
        v0, v1 = f({**s, x: 0}), f({**s, x: 1})
        if v0 != v1:
            out[key(s, side)] = "positive_unate" if v1 else "negative_unate"
    return side, out


def overall_sense(senses) -> str:
    senses = set(senses)
    return senses.pop() if len(senses) == 1 else "non_unate"


def arc_set(arc, side: list[str]) -> frozenset:
    """The side-input states an arc of ours stands for."""
    if arc.when is not None:
        return truth_set(arc.when, side)
    return cube_set(arc.state, side)


def sdf_state(text: str) -> dict:
    lits = re.findall(r"(\w+) == 1'b([01])", text)
    assert " && ".join(f"{n} == 1'b{v}" for n, v in lits) == text.strip("()"), text
    return {n: int(v) for n, v in lits}


# ---------------------------------------------------------------- the cell sets

def test_cell_classes():
    assert set(CDL_CELLS) == set(shipped_cells())
    must = ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nand3_1",
            "sg13g2_nand4_1", "sg13g2_nor2_1", "sg13g2_nor3_1", "sg13g2_nor4_1",
            "sg13g2_and2_1", "sg13g2_and4_1", "sg13g2_or2_1", "sg13g2_or4_1",
            "sg13g2_a21o_1", "sg13g2_a21oi_1", "sg13g2_a22oi_1", "sg13g2_a221oi_1",
            "sg13g2_o21ai_1", "sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_mux2_1",
            "sg13g2_mux4_1", "sg13g2_nand2b_1", "sg13g2_nor2b_1", "sg13g2_dlygate4sd3_1"]
    assert set(must) <= set(COMBINATIONAL)
    assert len(COMBINATIONAL) == 52
    assert "sg13g2_dfrbp_1" in OTHER and "sg13g2_tiehi" in OTHER


# ---------------------------------------------------------------- kit cells: invariants

@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_pins_match_shipped(cell):
    lg = logic_of(cell)
    g = shipped_cells()[cell]
    assert set(lg.inputs) == {p.name for p in g.sub("pin") if p.attr("direction") == "input"}
    assert set(lg.outputs) == {p.name for p in g.sub("pin") if p.attr("direction") == "output"}
    assert (lg.power, lg.ground) == ("VDD", "VSS")


@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_function_matches_shipped(cell):
    lg = logic_of(cell)
    for out in lg.outputs:
        shipped = shipped_cells()[cell].one("pin", out).attr("function")
        ours = lg.function_string(out)
        assert truth_set(ours, lg.inputs) == truth_set(shipped, lg.inputs), (ours, shipped)
        # the sympy expression says the same as its Liberty string
        f = lambda s: lg.evaluate(out, s)  # noqa: E731
        assert frozenset(key(s, lg.inputs) for s in states(lg.inputs) if f(s)) == \
            truth_set(ours, lg.inputs)


@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_whens_partition_sensitising_states(cell):
    lg = logic_of(cell)
    for out in lg.outputs:
        f = shipped_function(cell, out, lg.inputs)
        for x in lg.inputs:
            side, sens = sensitisation(f, lg.inputs, x)
            arcs = [a for a in lg.arcs if a.pin == out and a.related_pin == x]
            if not sens:
                assert arcs == [], f"{x} does not sensitise {out}"
                continue
            conditional = [a for a in arcs if a.when is not None]
            default = [a for a in arcs if a.state is None]
            unsplit = [a for a in arcs if a.state is not None and a.when is None]
            everything = frozenset(sens)
            if unsplit:
                # one state only: one arc, no `when`, standing for it
                assert len(arcs) == 1 and len(unsplit) == 1, arcs
                a = unsplit[0]
                assert arc_set(a, side) == everything
                assert a.covers == [a.state]
                assert a.sdf_cond is None
                assert a.timing_sense == overall_sense(sens.values())
                continue
            assert len(conditional) >= 2 and len(default) == 1
            assert len(arcs) == len(conditional) + 1
            seen = set()
            for a in conditional:
                part = arc_set(a, side)
                assert part, f"when {a.when} holds in no state"
                assert part <= everything, f"when {a.when} outside the sensitising states"
                assert not (part & seen), f"when {a.when} overlaps another when of {x}"
                seen |= part
                # the sense of a conditional arc holds in every state of its when
                assert {sens[s] for s in part} == {a.timing_sense}, a.when
                assert a.state is not None and set(a.state) <= set(side)
                assert part == cube_set(a.state, side)
                assert sdf_state(a.sdf_cond) == a.state
            assert seen == everything, f"the whens of {x} miss states"
            d = default[0]
            assert d.when is None and d.sdf_cond is None
            assert d.timing_sense == overall_sense(sens.values())
            assert d.covers == [a.state for a in conditional]


@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_shipped_arcs_found_with_same_sense(cell):
    """Every shipped timing arc has its counterpart: an unconditional shipped arc an
    unconditional one of ours (default or unsplit) with the same sense; a conditional
    one, on the states where its `when` holds and its pin sensitises the output, the
    same sense in every one of those states, and those states within ours."""
    lg = logic_of(cell)
    for out in lg.outputs:
        f = shipped_function(cell, out, lg.inputs)
        ours = [a for a in lg.arcs if a.pin == out]
        timings = shipped_cells()[cell].one("pin", out).sub("timing")
        assert {t.attr("related_pin") for t in timings} == {a.related_pin for a in ours}
        for t in timings:
            x, sense, when = t.attr("related_pin"), t.attr("timing_sense"), t.attr("when")
            assert t.attr("timing_type") in (None, "combinational")
            side, sens = sensitisation(f, lg.inputs, x)
            mine = [a for a in ours if a.related_pin == x]
            if when is None:
                uncond = [a for a in mine if a.when is None]
                assert len(uncond) == 1
                assert uncond[0].timing_sense == sense, (x, sense)
                continue
            live = truth_set(when, side) & frozenset(sens)
            assert live, f"shipped when {when} of {x} holds in no sensitising state"
            assert {sens[s] for s in live} == {sense}, (x, when, sense)
            covered = frozenset().union(*(arc_set(a, side) for a in mine if a.state is not None))
            assert live <= covered


# Shipped conditional arcs that are no single arc of ours: the shipped `when` groups
# several of our (finer) side-input states; the sense agrees in all of them
# (test_shipped_arcs_found_with_same_sense). Reported, not bent to.
COARSER_SHIPPED_WHENS = {
    ("sg13g2_mux4_1", "S0", "(!A2 * A3 * S1)"), ("sg13g2_mux4_1", "S0", "(!A0 * A1 * !S1)"),
    ("sg13g2_mux4_1", "S0", "(A2 * !A3 * S1)"), ("sg13g2_mux4_1", "S0", "(A0 * !A1 * !S1)"),
    ("sg13g2_mux4_1", "S1", "(!A1 * A3 * S0)"), ("sg13g2_mux4_1", "S1", "(!A0 * A2 * !S0)"),
    ("sg13g2_mux4_1", "S1", "(A1 * !A3 * S0)"), ("sg13g2_mux4_1", "S1", "(A0 * !A2 * !S0)"),
}


def test_shipped_whens_that_are_one_arc_of_ours():
    """Where a shipped `when` (on the sensitising states) is exactly one arc of ours,
    and the list of those where it is not."""
    coarser = set()
    for cell in COMBINATIONAL:
        lg = logic_of(cell)
        for out in lg.outputs:
            f = shipped_function(cell, out, lg.inputs)
            for t in shipped_cells()[cell].one("pin", out).sub("timing"):
                x, when = t.attr("related_pin"), t.attr("when")
                if when is None:
                    continue
                side, sens = sensitisation(f, lg.inputs, x)
                live = truth_set(when, side) & frozenset(sens)
                mine = [a for a in lg.arcs if a.pin == out and a.related_pin == x
                        and a.state is not None]
                match = [a for a in mine if arc_set(a, side) == live]
                if not match:
                    coarser.add((cell, x, when))
                else:
                    assert match[0].timing_sense == t.attr("timing_sense")
    assert coarser == COARSER_SHIPPED_WHENS


@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_leakage_states_cover_inputs_once(cell):
    lg = logic_of(cell)
    fs = {o: shipped_function(cell, o, lg.inputs) for o in lg.outputs}
    names = set(lg.inputs) | set(lg.outputs)
    whens = [parse_expr(s.when, names) for s in lg.leakage_states]
    assert len(lg.leakage_states) == 2 ** len(lg.inputs)
    for s in lg.leakage_states:
        assert set(s.inputs) == set(lg.inputs)
        assert s.outputs == {o: int(fs[o](s.inputs)) for o in lg.outputs}
    for s in states(lg.inputs):
        env = {**s, **{o: int(fs[o](s)) for o in lg.outputs}}
        assert sum(bool(w(env)) for w in whens) == 1, s
        assert sum(ls.inputs == s for ls in lg.leakage_states) == 1
    # the shipped library's leakage_power groups also cover the inputs once (the kit
    # writes them over the inputs, some with the output too, and merges a few states:
    # nor3 "B&C", the last of a221oi), so each of our states lies in exactly one of them
    shipped = [parse_expr(g.attr("when"), names)
               for g in shipped_cells()[cell].sub("leakage_power") if g.attr("when")]
    if shipped:
        for ls in lg.leakage_states:
            env = {**ls.inputs, **ls.outputs}
            assert sum(bool(w(env)) for w in shipped) == 1, ls.when


# ---------------------------------------------------------------- kit cells: known answers

def _arcs(lg):
    return [(a.related_pin, a.timing_sense, a.when) for a in lg.arcs]


def test_inv_1():
    lg = logic_of("sg13g2_inv_1")
    assert lg.inputs == ["A"] and lg.outputs == ["Y"]
    assert lg.function_string("Y") == "!A"
    assert _arcs(lg) == [("A", "negative_unate", None)]
    assert [s.when for s in lg.leakage_states] == ["!A&Y", "A&!Y"]


def test_nand2_1():
    lg = logic_of("sg13g2_nand2_1")
    assert lg.function_string("Y") == "!(A*B)"
    assert _arcs(lg) == [("A", "negative_unate", None), ("B", "negative_unate", None)]
    assert [a.state for a in lg.arcs] == [{"B": 1}, {"A": 1}]


def test_a21oi_1():
    lg = logic_of("sg13g2_a21oi_1")
    assert lg.inputs == ["A1", "A2", "B1"] and lg.outputs == ["Y"]
    assert _arcs(lg) == [
        ("A1", "negative_unate", None), ("A2", "negative_unate", None),
        ("B1", "negative_unate", "(!A1 * !A2)"), ("B1", "negative_unate", "(!A1 * A2)"),
        ("B1", "negative_unate", "(A1 * !A2)"), ("B1", "negative_unate", None)]
    assert lg.arcs[0].state == {"A2": 1, "B1": 0}
    assert lg.arcs[2].sdf_cond == "(A1 == 1'b0 && A2 == 1'b0)"


def test_xor2_1_is_split_with_a_non_unate_default():
    lg = logic_of("sg13g2_xor2_1")
    assert _arcs(lg) == [("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
                         ("A", "non_unate", None), ("B", "positive_unate", "!A"),
                         ("B", "negative_unate", "A"), ("B", "non_unate", None)]


def test_cdl_and_spice_forms_give_the_same_logic():
    for cell in ("sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1"):
        a = logic_of(cell)
        b = analyse(read_subckt(kit().spice, cell))
        assert (a.inputs, a.outputs) == (b.inputs, b.outputs)
        assert [a.function_string(o) for o in a.outputs] == [b.function_string(o) for o in b.outputs]
        assert _arcs(a) == _arcs(b)
        assert [s.when for s in a.leakage_states] == [s.when for s in b.leakage_states]


# ---------------------------------------------------------------- no short between the rails

def _rails_quiet(netlist: Path, cell: str) -> None:
    sub = read_subckt(netlist, cell)
    power, ground = supplies(sub)
    inputs, outputs = pin_directions(sub, power, ground)
    check_rails(sub, inputs, power, ground, net_functions(sub, inputs, outputs, power, ground))


@pytest.mark.parametrize("form", ["cdl", "spice"])
def test_no_kit_cell_shorts_its_rails(form):
    """In every combinational cell of the kit, in either form, no input state joins VDD
    to VSS through conducting channels."""
    netlist = getattr(kit(), form)
    for cell in COMBINATIONAL:
        _rails_quiet(netlist, cell)


def test_inverter_rails_quiet_and_function_kept():
    _rails_quiet(kit().cdl, "sg13g2_inv_1")
    assert logic_of("sg13g2_inv_1").function_string("Y") == "!A"


def test_series_devices_never_on_together_do_not_short(tmp_path):
    """A leg from VDD to VSS gated by A and by the cell's own !A (its net Y) is never on
    in any state: accepted, the function kept."""
    f = tmp_path / "legs.cdl"
    f.write_text(".SUBCKT irva_c Y A VDD VSS\n"
                 "MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                 "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                 "MN2 VDD A n1 VSS sg13_lv_nmos w=1u l=0.13u\n"
                 "MN3 n1 Y VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    lg = analyse(read_subckt(f, "irva_c"))
    assert lg.function_string("Y") == "!A"


# ---------------------------------------------------------------- kit cells without logic

# logic.analyse refuses them all; the ten without logic arcs (ties, antenna, decaps, fillers,
# the bus holder) are arcless.recognise's instead (tests/test_arcless.py)
EXPECTED_REFUSAL = {  # kind or cell -> (step, words in the message)
    "sequential": ("logic", "sequential"),
    "tristate": ("logic", "floats"),
    "sg13g2_antennanp": ("netlist", "no transistors"),
    "sg13g2_sighold": ("logic", "inout pin SH"),
    "sg13g2_tiehi": ("logic", "no input pin"),
    "sg13g2_tielo": ("logic", "no input pin"),
    "sg13g2_decap_4": ("logic", "no input pin"),
    "sg13g2_decap_8": ("logic", "no input pin"),
    "sg13g2_fill_1": ("netlist", "no transistors"),
    "sg13g2_fill_2": ("netlist", "no transistors"),
    "sg13g2_fill_4": ("netlist", "no transistors"),
    "sg13g2_fill_8": ("netlist", "no transistors"),
}


@pytest.mark.parametrize("cell", OTHER)
def test_cells_without_combinational_logic_are_refused(cell):
    step, words = EXPECTED_REFUSAL.get(cell) or EXPECTED_REFUSAL[kind(cell)]
    with pytest.raises(IrvaError) as e:
        analyse(read_subckt(kit().cdl, cell))
    assert (e.value.cell, e.value.step) == (cell, step)
    assert str(e.value).startswith(f"{cell}: {step}: ")
    assert words in e.value.message


def test_dfrbp_1_is_refused_as_sequential():
    sub = read_subckt(kit().cdl, "sg13g2_dfrbp_1")
    with pytest.raises(IrvaError) as e:
        analyse(sub)
    assert e.value.cell == "sg13g2_dfrbp_1" and e.value.step == "logic"
    assert "sequential" in str(e.value) and "sg13g2_dfrbp_1" in str(e.value)


def test_other_cells_are_what_the_table_says():
    kinds = {kind(c) for c in OTHER}
    assert kinds == {"sequential", "tristate", "no logic"}
    for c in OTHER:
        assert c in EXPECTED_REFUSAL or kind(c) in ("sequential", "tristate")


# ---------------------------------------------------------------- our own cases

def maj(s):
    return int(s["A"] + s["B"] + s["C"] >= 2)


def test_maj3_components_and_conduction():
    sub = read_subckt(CASES / "maj3.cdl", "irva_maj3")
    assert supplies(sub) == ("VDD", "VSS")
    comps = sorted(map(sorted, channel_connected_components(sub, "VDD", "VSS")))
    assert comps == [["MB", "nx1", "nx2", "px1", "px2"], ["Y"]]
    values = net_functions(sub, ["A", "B", "C"], ["Y"], "VDD", "VSS")
    assert set(values) == {"MB", "Y"}  # stack-internal nets carry no logic value
    for s in states(["A", "B", "C"]):
        env = {sympy.Symbol(n): bool(v) for n, v in s.items()}
        assert bool(values["MB"].subs(env)) == (not maj(s))
        assert bool(values["Y"].subs(env)) == bool(maj(s))


def test_maj3_function_arcs_leakage():
    lg = analyse(read_subckt(CASES / "maj3.cdl", "irva_maj3"))
    assert lg.cell == "irva_maj3"
    assert lg.inputs == ["A", "B", "C"] and lg.outputs == ["Y"]
    assert truth_set(lg.function_string("Y"), lg.inputs) == \
        truth_set("A*B + A*C + B*C", lg.inputs)
    assert _arcs(lg) == [
        ("A", "positive_unate", "(!B * C)"), ("A", "positive_unate", "(B * !C)"),
        ("A", "positive_unate", None),
        ("B", "positive_unate", "(!A * C)"), ("B", "positive_unate", "(A * !C)"),
        ("B", "positive_unate", None),
        ("C", "positive_unate", "(!A * B)"), ("C", "positive_unate", "(A * !B)"),
        ("C", "positive_unate", None)]
    assert lg.arcs[2].covers == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert lg.arcs[0].sdf_cond == "(B == 1'b0 && C == 1'b1)"
    assert len(lg.leakage_states) == 8
    assert [s.outputs["Y"] for s in lg.leakage_states] == [maj(s) for s in states(lg.inputs)]
    assert lg.leakage_states[3].when == "!A&B&C&Y"


def test_magic_extracted_nand2_same_logic_as_kit_nand2():
    lg = analyse(read_subckt(CASES / "nand2_magic.spice", "irva_nand2"))
    kit_lg = logic_of("sg13g2_nand2_1")
    assert lg.inputs == ["A", "B"] and lg.outputs == ["Y"]
    assert lg.function_string("Y") == kit_lg.function_string("Y")
    assert _arcs(lg) == _arcs(kit_lg)


# ---------------------------------------------------------------- bodies at their rails

@pytest.mark.parametrize("device, line, rail", [
    ("MN0", "MN0 Y A VSS n1 sg13_lv_nmos w=1u l=0.13u", "ground rail VSS"),
    ("MP0", "MP0 Y A VDD n1 sg13_lv_pmos w=1u l=0.13u", "power rail VDD"),
    ("MN0", "MN0 Y A VSS A sg13_lv_nmos w=1u l=0.13u", "ground rail VSS"),
    ("MN0", "MN0 Y A VSS VDD sg13_lv_nmos w=1u l=0.13u", "ground rail VSS"),
])
def test_a_body_off_its_rail_is_refused(tmp_path, device, line, rail):
    """Every nmos body on the ground net and every pmos body on the power net: one device
    of a cell with its body elsewhere (a signal net, the other rail) is named."""
    lines = {"MN0": "MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u",
             "MN1": "MN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u",
             "MP0": "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u",
             "MP1": "MP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u"}
    lines[device] = line
    f = tmp_path / "body.cdl"
    f.write_text(".SUBCKT irva_c Y A VDD VSS n1\n" + "\n".join(lines.values()) + "\n.ENDS\n")
    with pytest.raises(IrvaError) as e:
        analyse(read_subckt(f, "irva_c"))
    assert (e.value.step, e.value.cell) == ("logic", "irva_c")
    assert f"device {device}: its bulk is on" in e.value.message and rail in e.value.message


def test_every_body_on_one_rail_is_refused(tmp_path):
    """The pmos body on the ground net, the only pmos: power and ground are one net."""
    f = tmp_path / "body.cdl"
    f.write_text(".SUBCKT irva_c Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                 "MP0 Y A VDD VSS sg13_lv_pmos w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(IrvaError, match="irva_c: logic: the pmos and the nmos bodies are on one net, VSS"):
        analyse(read_subckt(f, "irva_c"))
