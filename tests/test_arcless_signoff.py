"""The sign-off of the cells without logic arcs: ties, the antenna diodes, decaps, fillers
and the bus holder, in the library of CI's sample of them (the Makefile's
CI_ARCLESS_CELLS, build/irva_arcless_tt_1p20V_25C.lib).

- strict reading (irva.signoff.liberty_check): their Liberty is clean, and what is wrong
  of a cell of their kind is refused, named;
- the shipped comparison and accept (irva.signoff.shipped, accept): each judged on what
  the kit ships for it (leakage per state, cell_leakage_power where it has one state,
  exactly 0 against a filler's 0, the pin-level power of A and SH as hidden power within
  spec.toml's [shipped.plain] bounds; pin capacitance compared and reported, not gated);
  each bound with a case just past it on either side;
- the independent check (irva.signoff.independent): every entry these cells carry against
  its own ngspice runs and the netlist's devices, a value of each entry type just past its
  tolerance on either side, doubled, rise and fall swapped, a range's min and max swapped,
  a logical entry flipped, an input removed;
- the planted faults of the kit's CDL (tests/faults/sg13g2_tiehi_mp1_gate_on_vdd.patch,
  sg13g2_antennanp_dd0_area_doubled.patch), caught by value."""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import built
from faultpatch import patched_copy
from irva.errors import IrvaError
from irva.kit import corner, open_kit
from irva.liberty_parse import Group, group_span, parse, table_values
from irva.netlist import read_subckt
from irva.signoff import accept, independent, kit_report, shipped
from irva.signoff.gates import zero_gate
from irva.signoff.liberty_check import check_text
from irva.signoff.spec import SPEC
from irva.signoff.sta import read_check_each

REPO = Path(__file__).resolve().parents[1]
TT = corner("tt", 1.2, 25)
BOUNDS = SPEC["shipped"]["plain"]
TOL = SPEC["independent"]
REPORTS = REPO / "reports"
# the ten, by kind
TIES = {"sg13g2_tiehi": ("L_HI", "1"), "sg13g2_tielo": ("L_LO", "0")}
FILLERS = ["sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8"]
DECAPS = ["sg13g2_decap_4", "sg13g2_decap_8"]
TEN = [*TIES, "sg13g2_antennanp", *DECAPS, *FILLERS, "sg13g2_sighold"]
STEPS = (0.01, 0.004)  # how far past (or inside) a limit a case sits, as a share of it


def _make_list(name: str) -> list[str]:
    """A list of cells as the Makefile sets it (IRVA_<NAME>, if set, stands in for it, with
    IRVA_ARCLESS_LIBERTY)."""
    if os.environ.get(f"IRVA_{name}"):
        return os.environ[f"IRVA_{name}"].split()
    text = (REPO / "Makefile").read_text()
    m = re.search(rf"^{name}\s*:?=((?:[^\n]*\\\n)*[^\n]*)$", text, re.M)
    assert m, f"Makefile sets no {name}"
    return m.group(1).replace("\\\n", " ").split()


def _library(env: str, relative: str) -> Path:
    path = os.environ.get(env)
    if path:
        if not Path(path).is_file():
            pytest.fail(f"{env} {path} is missing")
        return Path(path)
    return built(relative)


@pytest.fixture(scope="session")
def arcless_liberty() -> Path:
    """The library of CI's cells without logic arcs, as `make` wrote it (the cells that met
    the kit's tables: accept.py). IRVA_ARCLESS_LIBERTY, if set, points at another library."""
    return _library("IRVA_ARCLESS_LIBERTY", "irva_arcless_tt_1p20V_25C.lib")


@pytest.fixture(scope="session")
def every_arcless() -> Path:
    """Every cell of CI's sample, merged before accept judged them (build/every/):
    IRVA_EVERY_ARCLESS_LIBERTY, if set, points at another library."""
    return _library("IRVA_EVERY_ARCLESS_LIBERTY", "every/irva_arcless_tt_1p20V_25C.lib")


@pytest.fixture(scope="module")
def kit_lib() -> Group:
    return parse(open_kit().shipped_liberty(TT).read_text())


def _cell_text(text: str, cell: str) -> tuple[int, int]:
    """Where `cell`'s group lies in `text`."""
    return group_span(text, parse(text).one("cell", cell))


def _edit(text: str, cell: str, pattern: str, repl, count: int = 1) -> str:
    """`text` with `pattern` replaced (`count` times, each must match) inside `cell`'s group."""
    a, b = _cell_text(text, cell)
    body, n = re.subn(pattern, repl, text[a:b], count=count, flags=re.S)
    assert n == count, (cell, pattern, n)
    return text[:a] + body + text[b:]


def _set_attr(text: str, cell: str, name: str, value: str) -> str:
    return _edit(text, cell, rf"(\b{name} : )[^;]*;", lambda m: f"{m.group(1)}{value};")


def _add_attr(text: str, cell: str, line: str) -> str:
    """One simple attribute added to the cell's group, after its area."""
    return _edit(text, cell, r"(area : [^;]*;)", lambda m: f"{m.group(1)}\n    {line}")


def _drop_attr(text: str, cell: str, name: str) -> str:
    return _edit(text, cell, rf"\n\s*{name} : [^;]*;", "")


def _values_of(text: str, cell: str, pin: str, kind: str) -> list[float]:
    g = parse(text).one("cell", cell).one("pin", pin)
    (ip,) = g.sub("internal_power")
    return table_values(ip.one(kind))[0]


def _set_table(text: str, cell: str, kind: str, values: list[float]) -> str:
    """The cell's one `kind` table (rise_power, fall_power of its pin-level group) given
    `values`."""
    row = ", ".join(f"{v:.9g}" for v in values)
    return _edit(text, cell, rf"(\b{kind} \([^)]*\) \{{.*?values \()[^;]*(\);)",
                 lambda m: f'{m.group(1)}"{row}"{m.group(2)}')


def _write(tmp_path: Path, text: str, name: str = "garbled.lib") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------- strict reading

def test_the_library_is_strictly_clean_and_opensta_reads_it(arcless_liberty, every_arcless):
    """Every cell of CI's sample is characterised and merged, strictly clean; the library
    written holds those accept did not leave out; OpenSTA reads both without a word."""
    every = parse(every_arcless.read_text())
    assert sorted(c.name for c in every.sub("cell")) == sorted(_make_list("CI_ARCLESS_CELLS"))
    left = re.findall(r"^(\S+):$", Path(f"{every_arcless}.left_out.txt").read_text(), re.M)
    written = [c.name for c in parse(arcless_liberty.read_text()).sub("cell")]
    assert sorted(written + left) == sorted(_make_list("CI_ARCLESS_CELLS"))
    for lib in (every_arcless, arcless_liberty):
        assert check_text(lib.read_text(), lib.name) == []
        assert read_check_each([lib])[lib] == []


def test_the_library_has_the_kits_shapes(every_arcless, kit_lib):
    """What each cell carries is what the kit writes for it: the flags, the pins' directions
    and functions, driver_type, the leakage states (by their `when`), the pin capacitance
    and its ranges, and a pin-level internal_power of rise_power and fall_power over the
    passive template."""
    ours = parse(every_arcless.read_text())
    for cell in ours.sub("cell"):
        kit = kit_lib.one("cell", cell.name)
        for a in ("dont_use", "dont_touch", "is_filler_cell", "is_decap_cell"):
            assert cell.attr(a) == kit.attr(a), (cell.name, a)
        assert sorted(p.name for p in cell.sub("pin")) == sorted(p.name for p in kit.sub("pin")), cell.name
        assert {g.attr("when") for g in cell.sub("leakage_power")} == \
            {g.attr("when") for g in kit.sub("leakage_power")}, cell.name
        for pin in cell.sub("pin"):
            theirs = kit.one("pin", pin.name)
            assert pin.attr("direction").strip('"') == theirs.attr("direction").strip('"'), (cell.name, pin.name)
            assert pin.attr("function") == theirs.attr("function"), (cell.name, pin.name)
            if pin.attr("direction") == "output":
                continue
            assert pin.attr("driver_type") == theirs.attr("driver_type"), (cell.name, pin.name)
            for a in shipped.CAPACITANCES:
                assert float(pin.attr(a)) > 0, (cell.name, pin.name, a)
            for a in shipped.RANGES:
                lo, hi = map(float, pin.cattr(a))
                assert 0 < lo <= hi, (cell.name, pin.name, a)
            (ip,) = pin.sub("internal_power")
            assert ip.attr("when") is None and ip.attr("related_pin") is None
            assert sorted(t.type for t in ip.groups) == ["fall_power", "rise_power"]
            assert {t.name for t in ip.groups} == {"passive_POWER_7x1ds1"}


# each: (what is wrong, the cell, how the text is garbled, what the problem says)
WRONG = [
    ("is_filler_cell on a cell with a signal pin", "sg13g2_sighold",
     lambda t: _add_attr(t, "sg13g2_sighold", "is_filler_cell : true;"), "is_filler_cell on a cell with pins SH"),
    ("is_decap_cell on a cell with a signal pin", "sg13g2_antennanp",
     lambda t: _add_attr(t, "sg13g2_antennanp", "is_decap_cell : true;"), "is_decap_cell on a cell with pins A"),
    ("a filler that is a decap too", "sg13g2_fill_1",
     lambda t: _add_attr(t, "sg13g2_fill_1", "is_decap_cell : true;"), "is_filler_cell and is_decap_cell both"),
    ("a flag that is no boolean", "sg13g2_fill_1",
     lambda t: _set_attr(t, "sg13g2_fill_1", "is_filler_cell", "yes"), "is_filler_cell is 'yes'"),
    ("a function on the bus holder's inout pin", "sg13g2_sighold",
     lambda t: _edit(t, "sg13g2_sighold", r"(driver_type : bus_hold;)", r'\1 function : "SH";'),
     "inout SH has a function"),
    ("an inout pin without driver_type", "sg13g2_sighold",
     lambda t: _drop_attr(t, "sg13g2_sighold", "driver_type"), "inout SH has no driver_type bus_hold"),
    ("bus_hold on an input", "sg13g2_antennanp",
     lambda t: _edit(t, "sg13g2_antennanp", r"(direction : input;)", r"\1 driver_type : bus_hold;"),
     "input A has driver_type bus_hold"),
    ("another driver_type, the kit's open_drain on tiehi", "sg13g2_tiehi",
     lambda t: _edit(t, "sg13g2_tiehi", r"(direction : output;)", r"\1 driver_type : open_drain;"),
     "driver_type 'open_drain'"),
    ("a tie without function", "sg13g2_tiehi",
     lambda t: _drop_attr(t, "sg13g2_tiehi", "function"), "output L_HI has no function"),
    ("a timing group on a tie", "sg13g2_tiehi",
     lambda t: _edit(t, "sg13g2_tiehi", r"(direction : output;)",
                     r'\1 timing () { related_pin : "L_HI"; timing_type : combinational; }'),
     "constant function '1' has timing groups"),
    ("a filler that a tool may use", "sg13g2_fill_1",
     lambda t: _drop_attr(t, "sg13g2_fill_1", "dont_use"), "no output has a function, and dont_use is not true"),
    ("a decap that a tool may remove", "sg13g2_decap_4",
     lambda t: _set_attr(t, "sg13g2_decap_4", "dont_touch", "false"),
     "no output has a function, and dont_touch is not true"),
    ("an antenna input without its capacitance", "sg13g2_antennanp",
     lambda t: _drop_attr(t, "sg13g2_antennanp", "rise_capacitance"), "pin A rise_capacitance is not a number"),
    ("an inout direction misspelt", "sg13g2_sighold",
     lambda t: _set_attr(t, "sg13g2_sighold", "direction", "bidir"), "pin SH: direction 'bidir'"),
]


@pytest.mark.parametrize("what,cell,garble,said", WRONG, ids=[w[0] for w in WRONG])
def test_strict_check_refuses_what_is_wrong(what, cell, garble, said, every_arcless):
    """The library garbled in one cell: the strict check names that cell and the problem."""
    text = garble(every_arcless.read_text())
    problems = check_text(text, "garbled")
    assert any(f"cell {cell}" in p and said in p for p in problems), problems
    assert all(f"cell {cell}" in p for p in problems), problems


def test_strict_check_takes_a_tie_low(every_arcless):
    """tiehi written as a tie low ("0" on its output), a valid cell of the kind: clean (the
    independent check judges which constant is right)."""
    text = _set_attr(every_arcless.read_text(), "sg13g2_tiehi", "function", '"0"')
    assert check_text(text) == []


# ---------------------------------------------------------------- the shipped comparison and accept

def test_needed_classes_are_what_the_kit_ships(kit_lib):
    """accept judges each cell on the classes the kit ships for it: a tie, a decap or a
    filler none (its leakage alone), the antenna and the bus holder their pin's hidden
    power; a combinational cell delay, slew and power (NEEDED_CLASSES), and hidden where
    it has some."""
    want = {c: () for c in TEN}
    want["sg13g2_antennanp"] = want["sg13g2_sighold"] = ("hidden",)
    assert {c: accept.needed_classes(kit_lib.one("cell", c)) for c in TEN} == want
    assert accept.needed_classes(kit_lib.one("cell", "sg13g2_inv_1")) == accept.NEEDED_CLASSES
    assert accept.needed_classes(kit_lib.one("cell", "sg13g2_mux2_1")) == accept.NEEDED_CLASSES + ("hidden",)


def _judged(text: str, kit_lib: Group) -> dict:
    return accept.judge_library(parse(text), kit_lib, BOUNDS)


def test_against_the_kit(every_arcless, kit_lib):
    """Each cell compared with the kit on what it ships: its leakage states (or its
    cell_leakage_power), the pin-level power of A and SH as hidden power, and their pin
    capacitance, reported (reports/shipped_compare_arcless.txt); the gates each cell is
    judged by are those and no other (never a class the kit does not ship)."""
    mine, ref = parse(every_arcless.read_text()), kit_lib
    pairing = shipped.Pairing([], [], [])
    errors = shipped.compare_libraries(mine, ref, pairing)
    assert {(e.cell, e.pin, e.table) for e in errors} >= {
        ("sg13g2_sighold", "SH", "rise_power"), ("sg13g2_sighold", "SH", "fall_power")}
    assert {e.arc_class for e in errors} == {"hidden"}
    rows = shipped.scalar_rows(mine, ref)
    (REPORTS / "shipped_compare_arcless.txt").write_text(shipped.report(
        errors, "Irva vs the kit's typ tables, the cells without logic arcs of CI's sample (plain netlists)",
        BOUNDS, rows, pairing, shipped.hidden_summary(mine)))
    caps = {label for label, _, _ in rows if "capacitance" in label}
    for cell, pin in (("sg13g2_antennanp", "A"), ("sg13g2_sighold", "SH")):
        assert {f"{cell} {pin} {a}" for a in shipped.CAPACITANCES} | \
            {f"{cell} {pin} {a} {end}" for a in shipped.RANGES for end in ("min", "max")} <= caps
    gates = {c: set(items) for c, items in _judged(every_arcless.read_text(), kit_lib).items()}
    want = {"sg13g2_tiehi": {"pairing", "leakage"}, "sg13g2_decap_4": {"pairing", "leakage"},
            "sg13g2_fill_1": {"pairing", "leakage of zero"},
            "sg13g2_antennanp": {"pairing", "leakage", "shipped sg13g2_antennanp hidden"},
            "sg13g2_sighold": {"pairing", "leakage", "shipped sg13g2_sighold hidden"}}
    assert gates == {c: want[c] for c in gates}


def test_pin_capacitance_is_reported_not_gated(every_arcless, kit_lib):
    """spec.toml sets no capacitance bound against the kit: SH's capacitance ten times
    what it is moves the report's figure and no gate."""
    text = every_arcless.read_text()
    scaled = _edit(text, "sg13g2_sighold", r"(\n\s*capacitance : )([^;]*);",
                   lambda m: f"{m.group(1)}{float(m.group(2)) * 10:.6g};")
    before, after = (dict((k, (a, b)) for k, a, b in shipped.scalar_rows(parse(t), kit_lib)) for t in (text, scaled))
    key = "sg13g2_sighold SH capacitance"
    assert after[key][0] == pytest.approx(10 * before[key][0], rel=1e-5)
    judged = {c: accept.missed(items) for c, items in _judged(scaled, kit_lib).items()}
    assert judged == {c: accept.missed(items) for c, items in _judged(text, kit_lib).items()}


def _scaled_leakage(text: str, cell: str, s: float) -> str:
    """`cell`'s leakage (cell_leakage_power and every leakage_power value) times `s`."""
    def times(m):
        return f"{m.group(1)}{float(m.group(2)) * s:.9g};"
    a, b = _cell_text(text, cell)
    body = re.sub(r"(cell_leakage_power : )([^;]*);", times, text[a:b])
    body = re.sub(r"(\bvalue : )([^;]*);", times, body)
    return text[:a] + body + text[b:]


def _leakage_figure(text: str, kit_lib: Group, cell: str) -> float:
    items = _judged(text, kit_lib)[cell]
    return items["leakage"].figure


def _scale_to(ratios: np.ndarray, target: float, side: int) -> float:
    """The scale s of ours at which the median |s * ours / kit - 1| over points whose
    ours / kit are `ratios` is `target`, every point on the `side` of the kit's (above:
    s * ratio >= 1 at each; below: <= 1), where it is median(s * ratio) - 1 or
    1 - median(s * ratio)."""
    s = (1 + side * target) / float(np.median(ratios))
    assert (side * (s * ratios - 1) >= 0).all(), (ratios, target, side)
    return s


@pytest.mark.parametrize("cell", ["sg13g2_tiehi", "sg13g2_decap_4", "sg13g2_sighold"])
@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_leakage_just_past_the_bound_is_left_out(cell, side, every_arcless, kit_lib):
    """A cell's leakage scaled so that its median |ours / kit - 1| (over its states, or of
    its cell_leakage_power where it has one state) is just past spec.toml's leakage bound,
    ours above the kit's and below: that cell alone misses; just inside, it does not."""
    text = every_arcless.read_text()
    pairs = shipped.leakage_pairs(parse(text).one("cell", cell), kit_lib.one("cell", cell))
    ratios = np.array([a / b for _, a, b in pairs])
    bound = BOUNDS["leakage"]
    clean = {c: accept.missed(items) for c, items in _judged(text, kit_lib).items()}
    for step in STEPS:
        for factor, misses in ((1 + step, True), (1 - step, False)):
            garbled = _scaled_leakage(text, cell, _scale_to(ratios, factor * bound, side))
            assert _leakage_figure(garbled, kit_lib, cell) == pytest.approx(factor * bound, rel=1e-6)
            judged = {c: accept.missed(items) for c, items in _judged(garbled, kit_lib).items()}
            assert bool(judged[cell]) is misses, (factor, judged[cell])
            assert {c: v for c, v in judged.items() if c != cell} == {c: v for c, v in clean.items() if c != cell}


@pytest.mark.parametrize("value,misses", [("0", False), ("0.0", False), ("-0", False), ("1e-30", True),
                                          ("-1e-30", True), ("5e-324", True)])
def test_a_fillers_leakage_is_exactly_zero(value, misses, every_arcless, kit_lib):
    """The kit writes a filler's leakage as 0, against which no relative error can be formed:
    ours must be 0 exactly (spec.toml's leakage_zero, 0). The smallest number on either side
    of 0 misses; 0 written any way does not."""
    assert BOUNDS["leakage_zero"] == 0.0
    text = _set_attr(every_arcless.read_text(), "sg13g2_fill_1", "cell_leakage_power", value)
    items = _judged(text, kit_lib)["sg13g2_fill_1"]
    assert bool(accept.missed(items)) is misses, accept.missed(items)
    assert items["leakage of zero"].passed is not misses


def test_zero_gate_each_side():
    """The gate a value of ours against a reference of 0 is judged by: |ours| within an
    absolute bound, here 1 and 0 (exact); just past it on either side fails, at it passes."""
    for bound in (1.0, 0.0):
        past = bound * (1 + STEPS[0]) if bound else np.nextafter(0.0, 1.0)
        for sign in (+1, -1):
            assert not zero_gate([sign * past], bound).passed
            assert zero_gate([sign * bound * (1 - STEPS[0])], bound).passed
        assert zero_gate([0.0], bound).passed
        assert not zero_gate([float("nan")], bound).passed


def _hidden_figure(text: str, kit_lib: Group, cell: str) -> float:
    return _judged(text, kit_lib)[cell][f"shipped {cell} hidden"].figure


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_pin_power_just_past_the_bound_is_left_out(side, every_arcless, kit_lib):
    """SH's pin-level power (hidden power: no output moves) scaled, ours, so that its median
    |ours / kit - 1| is just past spec.toml's hidden bound, above the kit's and below: the
    bus holder alone misses; just inside, it does not."""
    cell, text = "sg13g2_sighold", every_arcless.read_text()
    rise, fall = (_values_of(text, cell, "SH", k) for k in ("rise_power", "fall_power"))
    errors = shipped.compare_cell(parse(text).one("cell", cell), kit_lib.one("cell", cell))
    ratios = np.concatenate([e.errors.ravel() + 1 for e in errors])
    assert ratios.size == 14 and {e.arc_class for e in errors} == {"hidden"}
    bound = BOUNDS["hidden"]
    for step in STEPS:
        for factor, misses in ((1 + step, True), (1 - step, False)):
            s = _scale_to(ratios, factor * bound, side)
            garbled = _set_table(_set_table(text, cell, "rise_power", [v * s for v in rise]), cell, "fall_power",
                                 [v * s for v in fall])
            assert _hidden_figure(garbled, kit_lib, cell) == pytest.approx(factor * bound, rel=1e-6)
            missed = accept.missed(_judged(garbled, kit_lib)[cell])
            assert bool(missed) is misses, (factor, missed)


# ---------------------------------------------------------------- the independent check

def _netlists() -> list[Path]:
    return [open_kit().cdl]


class Checked:
    """The built library's check, cell by cell (one that cannot run fails its own tests, not
    the others'), and the ngspice results (the cache) that serve the garbled copies, whose
    decks are the same."""

    def __init__(self, liberty: Path, folder: Path):
        self.cache: dict = {}
        self.by_cell: dict[str, independent.Checked | IrvaError] = {}
        for cell in (c.name for c in parse(liberty.read_text()).sub("cell")):
            try:
                self.by_cell[cell] = independent.check_library(liberty, _netlists(), folder, [cell],
                                                               self.cache)
            except IrvaError as e:
                self.by_cell[cell] = e

    def of(self, cell: str) -> independent.Checked:
        ch = self.by_cell[cell]
        if isinstance(ch, IrvaError):
            pytest.fail(f"the independent check of {cell} cannot run: {ch}")
        return ch


@pytest.fixture(scope="module")
def checked(every_arcless, tmp_path_factory) -> Checked:
    return Checked(every_arcless, tmp_path_factory.mktemp("arcless_entries"))


def _recheck(text: str, cell: str, checked, tmp_path: Path) -> list:
    """The independent check of `cell` in the library `text`, on the clean check's runs."""
    return independent.check_library(_write(tmp_path, text), _netlists(), tmp_path / "runs", [cell],
                                     checked.cache).findings


def _one(findings, entry: str, where: str):
    found = [f for f in findings if f.entry == entry and f.where.startswith(where)]
    assert len(found) == 1, (entry, where, [f.line() for f in findings if f.entry == entry])
    return found[0]


def _failing(findings) -> list[str]:
    return [f"{f.cell} {f.entry} {f.where}" for f in findings if not f.ok]


def test_the_report_of_every_cell(every_arcless, checked):
    """reports/entries_arcless.txt: the worst error per entry type over the cells whose
    check ran, and those whose check could not run, with why."""
    ran = [c for c in checked.by_cell.values() if not isinstance(c, IrvaError)]
    text = independent.report([f for c in ran for f in c.findings],
                              f"Every Liberty entry of {every_arcless.name} against its own ngspice run "
                              "(irva.signoff.independent)", sum(c.runs for c in ran))
    failed = {cell: str(e) for cell, e in checked.by_cell.items() if isinstance(e, IrvaError)}
    text += "".join(f"\nCould not run: {cell}: {re.sub(r' [(]/[^)]*[)]', '', why)}\n" for cell, why in failed.items())
    (REPORTS / "entries_arcless.txt").write_text(text)
    assert ran


def test_every_entry_agrees_with_independent_runs(arcless_liberty, checked):
    """Every entry of every cell of the library written against this check's own runs and
    the netlist's devices, within spec.toml's [independent] tolerances (leakage,
    capacitance, hidden_power) or exactly (a filler's leakage of 0, the logical entries),
    every entry type each cell carries checked. (A cell accept left out is not delivered:
    its check stands in reports/entries_arcless.txt, and `make kit` judges it.)"""
    lib = parse(arcless_liberty.read_text())
    cells = [c.name for c in lib.sub("cell")]
    findings = [f for cell in cells for f in checked.of(cell).findings]
    needed = {e for c in lib.sub("cell") for e in kit_report.needed_entries(c)}
    v = independent.verdict(findings, cells, tuple(needed))
    assert v.passed, v.text
    for cell in cells:  # each cell's own entry types, every one checked
        mine = {f.entry for f in findings if f.cell == cell}
        assert set(kit_report.needed_entries(lib.one("cell", cell))) <= mine, cell
        if cell in TIES:
            assert "function" in mine
        if cell in FILLERS:
            fill = [f for f in findings if f.cell == cell and f.entry == "cell_leakage_power"]
            assert [(f.written, f.measured) for f in fill] == [(0.0, 0.0)], [f.line() for f in fill]


# each numeric entry: (cell, entry, where its finding opens, how the written value is set)
def _leakage_text(text: str, cell: str, when: str | None, value: float) -> str:
    """`cell`'s leakage_power of `when` (None: its cell_leakage_power) written as `value`."""
    if when is None:
        return _set_attr(text, cell, "cell_leakage_power", f"{value:.9g}")
    lib = parse(text)
    (g,) = [g for g in lib.one("cell", cell).sub("leakage_power") if g.attr("when") == when]
    a, b = group_span(text, g)
    return text[:a] + re.sub(r"(\bvalue : )[^;]*;", lambda m: f"{m.group(1)}{value:.9g};", text[a:b]) + text[b:]


def _power_text(text: str, cell: str, pin: str, kind: str, k: int, value: float) -> str:
    values = _values_of(text, cell, pin, kind)
    values[k] = value
    return _set_table(text, cell, kind, values)


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("case", ["leakage_power", "cell_leakage_power", "hidden rise_power",
                                  "hidden fall_power"])
def test_a_value_just_past_its_tolerance_fails(case, step, every_arcless, checked, tmp_path):
    """One value of one entry type written just past its tolerance of the independent one,
    above it and below: the check fails on that value alone; just inside, it passes
    (leakage: sighold when "SH", 2 %; cell_leakage_power: tiehi's one state, 2 %; pin
    power: SH at the fastest slew, 2 % of max(value, 5 fJ))."""
    text = every_arcless.read_text()
    ch = checked.of("sg13g2_tiehi" if case == "cell_leakage_power" else "sg13g2_sighold")
    if case == "leakage_power":
        f = _one(ch.findings, case, 'when "SH"')
        set_ = lambda t, v: _leakage_text(t, "sg13g2_sighold", "SH", v)  # noqa: E731
        scale, tol = abs(f.measured), TOL["leakage"]
    elif case == "cell_leakage_power":
        f = [x for x in ch.findings if x.cell == "sg13g2_tiehi" and x.entry == case][0]
        set_ = lambda t, v: _leakage_text(t, "sg13g2_tiehi", None, v)  # noqa: E731
        scale, tol = abs(f.measured), TOL["leakage"]
    else:
        kind = case.split()[1]
        f = [x for x in ch.findings if x.cell == "sg13g2_sighold" and x.entry == case and " slew 0.0186" in x.where][0]
        set_ = lambda t, v: _power_text(t, "sg13g2_sighold", "SH", kind, 0, v)  # noqa: E731
        scale, tol = max(abs(f.measured), independent.HIDDEN_FLOOR), TOL["hidden_power"]
    for sign in (+1, -1):
        for factor, ok in ((1 + step, False), (1 - step, True)):
            written = f.measured + sign * factor * tol * scale
            found = _recheck(set_(text, written), f.cell, checked, tmp_path)
            mine = [x for x in found if x.entry == f.entry and x.where == f.where]
            assert len(mine) == 1 and mine[0].ok is ok, (sign, factor, [x.line() for x in mine])
            assert mine[0].error == pytest.approx(factor * tol, rel=1e-4)
            assert [x for x in _failing(found)] == ([] if ok else [f"{f.cell} {f.entry} {f.where}"])


@pytest.mark.parametrize("value,ok", [("0", True), ("-0", True), ("1e-30", False), ("-1e-30", False)])
def test_a_fillers_leakage_against_its_independent_zero(value, ok, every_arcless, checked, tmp_path):
    """A filler has no device: its independent leakage is exactly 0, against which no
    relative error can be formed; written 0 (any way) agrees, the smallest number on
    either side does not."""
    text = _set_attr(every_arcless.read_text(), "sg13g2_fill_1", "cell_leakage_power", value)
    found = _recheck(text, "sg13g2_fill_1", checked, tmp_path)
    f = [x for x in found if x.entry == "cell_leakage_power"]
    assert len(f) == 1 and f[0].measured == 0.0 and f[0].ok is ok, [x.line() for x in f]


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("name", ["fall_capacitance", "fall_capacitance_range max", "hidden rise_power"])
def test_an_antenna_value_just_past_its_tolerance_fails(name, step, every_arcless, checked, tmp_path):
    """The antenna's pin, measured at DC from its junctions' charges (no edge of it can be
    run): its fall capacitance, a range's end and its power written just past their
    tolerance of the independent value, above and below, fail; just inside, they pass."""
    cell, text = "sg13g2_antennanp", every_arcless.read_text()
    findings = checked.of(cell).findings
    for sign in (+1, -1):
        for factor, ok in ((1 + step, False), (1 - step, True)):
            if name.startswith("hidden"):
                f = [x for x in findings if x.entry == name and " slew 0.0186 " in x.where][0]
                written = f.measured + sign * factor * TOL["hidden_power"] * max(abs(f.measured),
                                                                               independent.HIDDEN_FLOOR)
                garbled = _power_text(text, cell, "A", "rise_power", 0, written)
                mine = [x for x in _recheck(garbled, cell, checked, tmp_path)
                        if x.entry == f.entry and x.where == f.where]
            else:
                f = _caps(findings, "A")[name]
                written = f.measured * (1 + sign * factor * TOL["capacitance"])
                if name.endswith("max"):  # the range is one value (a slow edge's): both its ends move
                    garbled = _edit(text, cell, r"(fall_capacitance_range \()[^)]*\)",
                                    lambda m: f"{m.group(1)}{written:.9g}, {written:.9g})")
                else:
                    garbled = _edit(text, cell, r"(\n\s*fall_capacitance : )[^;]*;",
                                    lambda m: f"{m.group(1)}{written:.9g};")
                mine = [_caps(_recheck(garbled, cell, checked, tmp_path), "A")[name]]
            assert len(mine) == 1 and mine[0].ok is ok, (sign, factor, [x.line() for x in mine])


def _caps(findings, pin: str) -> dict:
    """The capacitance findings of `pin`, by what they judge ("rise_capacitance",
    "rise_capacitance_range min", ...)."""
    out = {}
    for f in findings:
        if f.entry == "capacitance" and f.where.startswith(f"{pin} "):
            words = f.where.split()
            out[" ".join(words[1:3]) if words[2:3] in (["min"], ["max"]) else words[1]] = f
    return out


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("name", ["rise_capacitance", "fall_capacitance", "capacitance",
                                  "rise_capacitance_range min", "rise_capacitance_range max",
                                  "fall_capacitance_range min", "fall_capacitance_range max"])
def test_a_capacitance_just_past_its_tolerance_fails(name, step, every_arcless, checked, tmp_path):
    """SH's capacitance, rise, fall and each range's ends (a pin no arc relates to, sampled
    at each slew of its table) written just past spec.toml's capacitance tolerance of the
    independent value (the samples' mean, their least, their largest), above and below:
    it fails; just inside, it passes."""
    ch = checked.of("sg13g2_sighold")
    text = every_arcless.read_text()
    f = _caps([x for x in ch.findings if x.cell == "sg13g2_sighold"], "SH")[name]
    tol = TOL["capacitance"]
    for sign in (+1, -1):
        for factor, ok in ((1 + step, False), (1 - step, True)):
            written = f.measured * (1 + sign * factor * tol)
            if name.endswith(("min", "max")):
                attr, end = name.split()
                lo, hi = map(float, parse(text).one("cell", "sg13g2_sighold").one("pin", "SH").cattr(attr))
                lo, hi = (written, hi) if end == "min" else (lo, written)
                garbled = _edit(text, "sg13g2_sighold", rf"({attr} \()[^)]*\)",
                                lambda m: f"{m.group(1)}{lo:.9g}, {hi:.9g})")
            else:
                garbled = _edit(text, "sg13g2_sighold", rf"(\n\s*{name} : )[^;]*;",
                                lambda m: f"{m.group(1)}{written:.9g};")
            found = _recheck(garbled, "sg13g2_sighold", checked, tmp_path)
            mine = _caps(found, "SH")[name]
            assert mine.ok is ok and mine.error == pytest.approx(factor * tol, rel=1e-4), (sign, factor, mine.line())
            assert _failing(found) == ([] if ok else [f"sg13g2_sighold capacitance {mine.where}"])


def _swapped(text: str, cell: str, a: str, b: str) -> str:
    """The values of two simple attributes of `cell` swapped."""
    lib = parse(text).one("cell", cell)
    (pin,) = [p for p in lib.sub("pin") if p.attr("direction") != "output"]
    va, vb = pin.attr(a), pin.attr(b)
    text = _edit(text, cell, rf"(\n\s*{a} : )[^;]*;", lambda m: f"{m.group(1)}@@B@@;")
    text = _edit(text, cell, rf"(\n\s*{b} : )[^;]*;", lambda m: f"{m.group(1)}{va};")
    return text.replace("@@B@@", vb)


GARBLED = {
    # what is written wrong: (cell, how, the entry that must catch it)
    "leakage doubled": ("sg13g2_sighold", lambda t: _scaled_leakage(t, "sg13g2_sighold", 2.0),
                        {"leakage_power", "cell_leakage_power"}),
    "cell_leakage_power doubled": ("sg13g2_decap_4", lambda t: _scaled_leakage(t, "sg13g2_decap_4", 2.0),
                                   {"cell_leakage_power"}),
    "cell_leakage_power halved": ("sg13g2_tiehi", lambda t: _scaled_leakage(t, "sg13g2_tiehi", 0.5),
                                  {"cell_leakage_power"}),
    "capacitance doubled": ("sg13g2_sighold", lambda t: _edit(
        t, "sg13g2_sighold", r"(\n\s*(?:rise_|fall_)?capacitance : )([^;]*);",
        lambda m: f"{m.group(1)}{2 * float(m.group(2)):.9g};", count=3), {"capacitance"}),
    "rise and fall capacitance swapped": ("sg13g2_sighold",
                                          lambda t: _swapped(t, "sg13g2_sighold", "rise_capacitance",
                                                             "fall_capacitance"), {"capacitance"}),
    "a range's min and max swapped": ("sg13g2_sighold", lambda t: _edit(
        t, "sg13g2_sighold", r"(rise_capacitance_range \()([^,]*), ([^)]*)\)",
        lambda m: f"{m.group(1)}{m.group(3)}, {m.group(2)})"), {"capacitance"}),
    "pin power doubled": ("sg13g2_sighold", lambda t: _set_table(
        _set_table(t, "sg13g2_sighold", "rise_power", [2 * v for v in _values_of(t, "sg13g2_sighold", "SH",
                                                                                  "rise_power")]),
        "sg13g2_sighold", "fall_power", [2 * v for v in _values_of(t, "sg13g2_sighold", "SH", "fall_power")]),
        {"hidden rise_power", "hidden fall_power"}),
    "rise and fall power swapped": ("sg13g2_sighold", lambda t: _set_table(
        _set_table(t, "sg13g2_sighold", "rise_power", _values_of(t, "sg13g2_sighold", "SH", "fall_power")),
        "sg13g2_sighold", "fall_power", _values_of(t, "sg13g2_sighold", "SH", "rise_power")),
        {"hidden rise_power", "hidden fall_power"}),
    "a tie's constant flipped": ("sg13g2_tiehi", lambda t: _set_attr(t, "sg13g2_tiehi", "function", '"0"'),
                                 {"function"}),
    "is_filler_cell on a decap": ("sg13g2_decap_4", lambda t: _add_attr(t, "sg13g2_decap_4",
                                                                        "is_filler_cell : true;"),
                                  {"is_filler_cell"}),
    "a decap without is_decap_cell": ("sg13g2_decap_4", lambda t: _drop_attr(t, "sg13g2_decap_4",
                                                                             "is_decap_cell"),
                                      {"is_decap_cell"}),
    "is_decap_cell on a filler": ("sg13g2_fill_1", lambda t: _add_attr(t, "sg13g2_fill_1",
                                                                       "is_decap_cell : true;"),
                                  {"is_decap_cell"}),
    "a filler without is_filler_cell": ("sg13g2_fill_1", lambda t: _drop_attr(t, "sg13g2_fill_1",
                                                                              "is_filler_cell"),
                                        {"is_filler_cell"}),
    "a bus holder a tool may use": ("sg13g2_sighold", lambda t: _drop_attr(t, "sg13g2_sighold", "dont_use"),
                                    {"dont_use"}),
    "dont_use on a tie": ("sg13g2_tiehi", lambda t: _add_attr(t, "sg13g2_tiehi", "dont_use : true;"),
                          {"dont_use"}),
    "dont_touch on a tie": ("sg13g2_tiehi", lambda t: _add_attr(t, "sg13g2_tiehi", "dont_touch : true;"),
                            {"dont_touch"}),
    "a bus holder's pin without bus_hold": ("sg13g2_sighold", lambda t: _drop_attr(t, "sg13g2_sighold",
                                                                                    "driver_type"),
                                            {"driver_type"}),
    # inputs removed: what the check cannot judge fails
    "a filler's cell_leakage_power missing": ("sg13g2_fill_1", lambda t: _drop_attr(t, "sg13g2_fill_1",
                                                                                    "cell_leakage_power"),
                                              {"cell_leakage_power"}),
    "a range missing": ("sg13g2_sighold", lambda t: _edit(t, "sg13g2_sighold",
                                                          r"\n\s*fall_capacitance_range \([^)]*\);", ""),
                        {"capacitance"}),
    "the pin power's fall_power missing": ("sg13g2_sighold", lambda t: _edit(
        t, "sg13g2_sighold", r"\n\s*fall_power \([^)]*\) \{[^}]*\}", ""), {"tables"}),
}


@pytest.mark.parametrize("what", GARBLED)
def test_a_garbled_entry_is_caught(what, every_arcless, checked, tmp_path):
    """Each entry written wrong (doubled, halved, rise and fall swapped, a range's min and
    max swapped, a logical entry flipped, an entry removed): the check fails on that cell,
    by the entry type written wrong."""
    cell, garble, entries = GARBLED[what]
    found = _recheck(garble(every_arcless.read_text()), cell, checked, tmp_path)
    bad = [f for f in found if not f.ok]
    assert bad and {f.entry for f in bad} <= entries | {"when"} and {f.entry for f in bad} & entries, \
        [f.line() for f in bad]


def test_a_cell_in_no_netlist_is_an_error(every_arcless, tmp_path):
    """The netlist holds no such cell: the check refuses, naming it."""
    other = tmp_path / "other.cdl"
    other.write_text(".SUBCKT sg13g2_other A VDD VSS\n.ENDS\n")
    with pytest.raises(IrvaError, match="in none of the netlists"):
        independent.check_library(every_arcless, [other], tmp_path / "runs", ["sg13g2_tiehi"])


# ---------------------------------------------------------------- the check's own limits

@pytest.mark.parametrize("step", STEPS)
def test_tie_constant_each_side(step):
    """A tie's constant: its output within DC_LEVEL of VDD (of ground) against a pull to
    either rail; just past that on either side there is no constant."""
    vdd, level = 1.2, independent.DC_LEVEL
    high, low = (1 - level) * vdd, level * vdd
    for inside, past, want in ((high * (1 + step * level), high * (1 - step * level), 1),
                               (low * (1 - step), low * (1 + step), 0)):
        assert independent.tie_constant(inside, inside, vdd) == want
        for v in ((past, inside), (inside, past), (past, past)):
            assert independent.tie_constant(*v, vdd) is None, v


def test_a_run_stopped_short_of_its_end_is_an_error():
    """A run must reach its end (ngspice stops it after spec.toml's max_points): one whose
    last point lies a step short fails, naming where; one that reaches it passes."""
    t_stop = 1e-8
    ends = independent.Waves({"time": np.linspace(0, t_stop, 11)})
    independent.reached_end(ends, t_stop, "cell", "step", "folder")
    short = independent.Waves({"time": np.linspace(0, t_stop * 0.9, 10)})
    with pytest.raises(IrvaError, match="stopped after 10 time points"):
        independent.reached_end(short, t_stop, "cell", "step", "folder")
    # and the check's deck asks ngspice to stop after that many points
    assert "stop after ${max_points}" in (REPO / "src" / "irva" / "decks" / "check_edge.sp").read_text()
    assert independent.MAX_POINTS == SPEC["independent"]["window"]["max_points"]


def test_leakage_error_against_zero_is_exact():
    assert independent.leakage_error(0.0, 0.0) == 0.0 and independent.leakage_error(-0.0, 0.0) == 0.0
    assert math.isinf(independent.leakage_error(1e-300, 0.0)) and math.isinf(independent.leakage_error(-1e-300, 0.0))
    assert independent.leakage_error(1.02, 1.0) == pytest.approx(0.02)


def test_held_pins_of_the_kits_cells():
    """Of every cell of the kit's CDL, a feedback pair holds sighold's SH alone (its flip-
    flops and latches hold nets of their own, never a pin)."""
    from irva.netlist import list_subckts
    kit = open_kit()
    held = {}
    for name in list_subckts(kit.cdl):
        sub = read_subckt(kit.cdl, name)
        pins = [p for p in sub.pins if p not in ("VDD", "VSS") and independent.held_by_feedback(sub, p, {"VDD", "VSS"})]
        if pins:
            held[name] = pins
    assert held == {"sg13g2_sighold": ["SH"]}


# ---------------------------------------------------------------- planted faults in the kit's CDL

def test_fault_tiehi_mp1_gate_on_vdd_is_caught(arcless_liberty, tmp_path):
    """tests/faults/sg13g2_tiehi_mp1_gate_on_vdd.patch, in a copy of the kit's CDL: tiehi's
    MP1, its output's pull-up, has its gate on VDD, so nothing holds L_HI (left open it
    sits at VDD, where the off device's leakage drifts it). The independent check of the
    library's tiehi against that netlist finds no constant: pulled to ground through the
    tie load, the output follows."""
    kit = open_kit()
    faulty = patched_copy("sg13g2_tiehi_mp1_gate_on_vdd", tmp_path, source=kit.cdl)
    gates = {p: {d.name: d.g for d in read_subckt(p, "sg13g2_tiehi").devices} for p in (kit.cdl, faulty)}
    assert gates[faulty] == {**gates[kit.cdl], "MP1": "VDD"} and gates[kit.cdl]["MP1"] == "net3"
    found = independent.check_library(arcless_liberty, [faulty], tmp_path / "runs", ["sg13g2_tiehi"]).findings
    (f,) = [x for x in found if x.entry == "function"]
    assert not f.ok and f.written == "1" and f.measured.startswith("no constant: it follows the pull"), f.line()
    down = float(re.search(r"\(([-\d.e]+) V pulled to ground", f.measured).group(1))
    assert down < independent.DC_LEVEL * 1.2, f.line()
    # the rest it breaks: with no output held, the cell has no function, so dont_use and
    # dont_touch are wanted; and its leakage is another cell's
    assert {x.entry for x in found if not x.ok} <= {"function", "dont_use", "dont_touch", "cell_leakage_power"}


def test_fault_antennanp_dd0_area_doubled_is_caught(every_arcless, checked, tmp_path):
    """tests/faults/sg13g2_antennanp_dd0_area_doubled.patch, in a copy of the kit's CDL:
    antennanp's DD0 (the dpantenna from A to VDD) twice as wide, so twice the junction its
    model computes from l and w. The independent check of the library's antennanp against
    that netlist finds A's capacitance outside what is written, by more than its
    tolerance."""
    kit = open_kit()
    faulty = patched_copy("sg13g2_antennanp_dd0_area_doubled", tmp_path, source=kit.cdl)
    size = {p: {d.name: (d.l, d.w) for d in read_subckt(p, "sg13g2_antennanp").diodes} for p in (kit.cdl, faulty)}
    assert size[faulty]["DD1"] == size[kit.cdl]["DD1"]
    (l0, w0), (l1, w1) = size[kit.cdl]["DD0"], size[faulty]["DD0"]
    assert l1 == l0 and w1 == pytest.approx(2 * w0) and l1 * w1 == pytest.approx(2 * l0 * w0)
    found = independent.check_library(every_arcless, [faulty], tmp_path / "runs", ["sg13g2_antennanp"]).findings
    caps, clean = _caps(found, "A"), _caps(checked.of("sg13g2_antennanp").findings, "A")
    # caught by what the fault breaks: each of A's capacitance values further off than the
    # clean netlist's same value by more than the tolerance, and outside it
    moved = {k: f for k, f in caps.items() if not f.ok and f.error - clean[k].error > f.tolerance}
    assert set(moved) == set(caps), ([f.line() for f in caps.values()], [f.line() for f in clean.values()])
    assert all(f.measured > clean[k].measured for k, f in caps.items())
    assert caps["capacitance"].measured / clean["capacitance"].measured > 1.5, caps["capacitance"].line()
    # and the pin's power with it (the charge the supplies' junctions take): nothing else
    power = [f for f in found if f.entry.startswith("hidden ")]
    assert power and all(not f.ok for f in power), [f.line() for f in power]
    assert {f.entry for f in found if not f.ok} == {"capacitance", "hidden rise_power", "hidden fall_power"}
