"""Sign-off checks whose input is missing or garbled must fail, never pass.

Each test removes or garbles one input of a check (an entry of a written library, a
table of the kit's, a state) and asks that the check fail with a finding, a verdict or
an error that names the cell, the step and what is missing. The libraries are the
committed samples (samples/) and the kit's shipped Liberty; no test here runs ngspice
(the interpolation check's simulations are replaced by fixed numbers), and OpenSTA
runs only on the sample library."""
from __future__ import annotations

import copy
import itertools
from pathlib import Path

import numpy as np
import pytest

from irva.characterize import NS, PF, EdgeResult as ArcEdge
from irva.errors import IrvaError
from irva.kit import corner, open_kit
from irva.liberty_parse import Group, floats, parse, table_values
from irva.signoff import independent, interpolation, shipped, sta

REPO = Path(__file__).resolve().parents[1]
SAMPLE = REPO / "samples" / "irva_tt_1p20V_25C.lib"
TT = corner("tt", 1.2, 25)


@pytest.fixture(scope="module")
def sample() -> Group:
    return parse(SAMPLE.read_text())


@pytest.fixture(scope="module")
def kit_lib() -> Group:
    return parse(open_kit().shipped_liberty(TT).read_text())


def _cell(lib: Group, name: str) -> Group:
    """A deep copy of one cell, free to garble."""
    return copy.deepcopy(lib.one("cell", name))


def _drop(group: Group, name: str) -> None:
    """Remove a simple or complex attribute, or every subgroup of type `name`."""
    before = (len(group.attributes), len(group.complex), len(group.groups))
    group.attributes = [a for a in group.attributes if a[0] != name]
    group.complex = [a for a in group.complex if a[0] != name]
    group.groups = [g for g in group.groups if g.type != name]
    assert (len(group.attributes), len(group.complex), len(group.groups)) != before, name


# ---------------------------------------------------------------- the independent check

def _plan(lib: Group, cell: Group) -> tuple[independent.Plan, independent.Conditions]:
    return independent.plan_cell(independent.CellView.of(cell)), independent.Conditions.of(lib)


def _fake_edges(plan: independent.Plan, cond: independent.Conditions,
                still=lambda edge: False) -> dict:
    """Every edge the plan needs, as the cell's functions say it moves (no output moves
    where `still(edge)`), each input pin drawing its written pin capacitance."""
    view, out = plan.view, {}
    for e in independent._edges(plan):
        side = dict(e.side)
        up = e.in_edge == "rise"
        moved = {}
        for o in view.outputs:
            a = view.evaluate(o, {**side, e.related: int(not up)})
            b = view.evaluate(o, {**side, e.related: int(up)})
            moved[o] = None if a == b or still(e) else ("rise" if b > a else "fall")
        pin = view.pin(e.related)
        cap = float(pin.attr(f"{e.in_edge}_capacitance")) * cond.cap
        q = cap * cond.vdd * (cond.th_in if up else -(1 - cond.th_in))
        out[e] = independent.EdgeResult(moved, {o: cond.vdd if m else 0.0 for o, m in moved.items()},
                                        {o: 1e-11 for o, m in moved.items() if m},
                                        {o: 1e-11 for o, m in moved.items() if m}, 1e-15, q)
    return out


def _failed(findings, entry: str | None = None) -> list:
    return [f for f in findings if not f.ok and (entry is None or f.entry == entry)]



@pytest.mark.parametrize("value", [None, "0", "much"])
def test_independent_library_without_slew_derate_is_an_error(sample, value):
    """Garbles its input: the sample library without slew_derate_from_library (or with
    one that is no positive number): the input ramp of an index slew cannot be set, an
    error naming the library and the step, never a derate of 1."""
    lib = copy.deepcopy(sample)
    lib.groups = [g for g in lib.groups if g.type != "cell"]  # the header is all it reads
    _drop(lib, "slew_derate_from_library")
    if value is not None:
        lib.attributes.append(("slew_derate_from_library", value, 0))
    with pytest.raises(IrvaError) as e:
        independent.Conditions.of(lib)
    assert (e.value.cell, e.value.step) == ("-", "independent")
    assert lib.name in e.value.message and "slew_derate_from_library" in e.value.message, e.value.message
    assert independent.Conditions.of(sample).derate == 1.0  # as written, it reads


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_independent_missing_capacitance_range_fails(sample, edge):
    """inv_1's pin A without its {edge}_capacitance_range: a failed capacitance finding
    naming the cell, the pin and the range, not a range left unchecked."""
    cell = _cell(sample, "sg13g2_inv_1")
    _drop(cell.one("pin", "A"), f"{edge}_capacitance_range")
    plan, cond = _plan(sample, cell)
    findings = independent._check_capacitance(plan, cond, _fake_edges(plan, cond))
    bad = _failed(findings, "capacitance")
    assert bad, [f.line() for f in findings]
    assert all(f.cell == "sg13g2_inv_1" for f in bad)
    assert any(f"A {edge}_capacitance_range" in f.where and "missing" in str(f.written) for f in bad), \
        [f.line() for f in bad]


def test_independent_clean_capacitance_passes(sample):
    """The same check on the pin as written passes: the fake samples sit on its means."""
    cell = _cell(sample, "sg13g2_inv_1")
    plan, cond = _plan(sample, cell)
    findings = independent._check_capacitance(plan, cond, _fake_edges(plan, cond))
    assert findings and not _failed(findings), [f.line() for f in _failed(findings)]


def test_independent_missing_cell_leakage_power_fails(sample):
    """A cell without cell_leakage_power: a failed cell_leakage_power finding naming it."""
    cell = _cell(sample, "sg13g2_inv_1")
    _drop(cell, "cell_leakage_power")
    plan, cond = _plan(sample, cell)
    leakage = {}
    for g in cell.sub("leakage_power"):
        st = independent.Expr(g.attr("when")).single_state()
        state = tuple((n, st[n]) for n in plan.view.inputs)
        volts = {o: cond.vdd * plan.view.evaluate(o, dict(state)) for o in plan.view.outputs}
        leakage[state] = (float(g.attr("value")) * cond.leakage, volts)
    findings = independent._check_leakage(plan, cond, leakage)
    bad = _failed(findings, "cell_leakage_power")
    assert bad and bad[0].cell == "sg13g2_inv_1" and "missing" in str(bad[0].written), \
        [f.line() for f in findings]



def _leakage_runs(plan: independent.Plan, cond: independent.Conditions, per_state) -> dict:
    """A stand-in for the leakage deck's runs: every input state's power, `per_state(state)`
    in library units, the outputs at the levels the function gives."""
    view, out = plan.view, {}
    for bits in itertools.product((0, 1), repeat=len(view.inputs)):
        state = tuple(zip(view.inputs, bits))
        volts = {o: cond.vdd * view.evaluate(o, dict(state)) for o in view.outputs}
        out[state] = (per_state(state) * cond.leakage, volts)
    return out


def _inv_leakage(sample) -> tuple[Group, dict]:
    """inv_1 and its written leakage per state (library units)."""
    cell = _cell(sample, "sg13g2_inv_1")
    values = {independent.Expr(g.attr("when")).single_state()["A"]: float(g.attr("value"))
              for g in cell.sub("leakage_power")}
    return cell, values


@pytest.mark.parametrize("scale,ok", [(1.0, True), (1.5, False)])
def test_independent_leakage_without_when_is_compared_with_the_mean(sample, scale, ok):
    """Garbles its input: inv_1's leakage_power groups replaced by one without `when`
    holding the mean of its two states (or 1.5 times it). The group stands for every
    state: it is compared with their mean, as cell_leakage_power is, and passes or
    fails by its value, never dropped."""
    cell, values = _inv_leakage(sample)
    mean = sum(values.values()) / len(values)
    _drop(cell, "leakage_power")
    cell.groups.append(Group("leakage_power", [], 0, attributes=[("value", f"{mean * scale:.6g}", 0)]))
    plan, cond = _plan(sample, cell)
    findings = independent._check_leakage(plan, cond, _leakage_runs(plan, cond, lambda st: values[st[0][1]]))
    mine = [f for f in findings if f.entry == "leakage_power" and "without when" in f.where]
    assert len(mine) == 1 and mine[0].cell == "sg13g2_inv_1", [f.line() for f in findings]
    assert mine[0].measured == pytest.approx(mean, rel=1e-9) and mine[0].ok == ok, mine[0].line()


def test_independent_leakage_without_when_beside_every_state_fails(sample):
    """Garbles its input: a leakage_power group without `when` added beside inv_1's
    groups for both of its states stands for no state: a failed finding naming it."""
    cell, values = _inv_leakage(sample)
    cell.groups.append(Group("leakage_power", [], 0, attributes=[("value", "60", 0)]))
    plan, cond = _plan(sample, cell)
    findings = independent._check_leakage(plan, cond, _leakage_runs(plan, cond, lambda st: values[st[0][1]]))
    mine = [f for f in findings if f.entry == "leakage_power" and "without when" in f.where]
    assert mine and not mine[0].ok and "stands for none" in str(mine[0].measured), [f.line() for f in findings]


def test_independent_leakage_deck_measures_what_a_group_without_when_stands_for(sample, tmp_path):
    """Garbles its input: nand2_1 with its state A=1 B=1 written as a group without
    `when`: the leakage deck runs that state too, and the check compares the group."""
    cell = _cell(sample, "sg13g2_nand2_1")
    g = next(g for g in cell.sub("leakage_power") if g.attr("when") == "A&B&!Y")
    g.attributes = [a for a in g.attributes if a[0] != "when"]
    plan, cond = _plan(sample, cell)
    decks = independent.cell_decks(open_kit().name, cond, plan, open_kit().cdl, tmp_path,
                                   independent.delay_template_loads(sample))
    (deck,) = [d for d in decks if isinstance(d, independent.LeakageDeck)]
    assert (("A", 1), ("B", 1)) in deck.states and len(deck.states) == 4, deck.states
    findings = independent._check_leakage(plan, cond, _leakage_runs(plan, cond, lambda st: 159.057))
    mine = [f for f in findings if f.entry == "leakage_power" and "without when" in f.where]
    assert len(mine) == 1 and mine[0].ok, [f.line() for f in findings]


def test_independent_hidden_group_without_when_is_judged_still(sample):
    """Garbles its input: nand2_1's hidden-power group of A (`when` "!B") without its
    `when`, and runs in which A's edge at B=0 moves Y: the group's stillness is judged
    as a `when` group's is, a failed finding naming the pin, not energies compared as
    if Y had stayed still."""
    cell = _cell(sample, "sg13g2_nand2_1")
    (g,) = cell.one("pin", "A").sub("internal_power")
    g.attributes = [a for a in g.attributes if a[0] != "when"]
    plan, cond = _plan(sample, cell)
    edges = _fake_edges(plan, cond)
    for e, r in edges.items():
        if e.related == "A" and dict(e.side) == {"B": 0}:
            r.swing = {o: cond.vdd for o in r.swing}  # Y moves where the function says it stays
    findings = independent._check_hidden(plan, cond, edges)
    bad = [f for f in _failed(findings) if f.entry == "when" and f.where.startswith("A->(hidden)")]
    assert bad and "outputs move" in str(bad[0].measured), [f.line() for f in findings]
    assert not [f for f in findings if f.entry.startswith("hidden ") and f.where.startswith("A->")], \
        "energies compared of a group that moved"


def test_independent_no_edge_seen_is_a_failure_not_non_unate(sample):
    """xor2_1 A->X's unconditional group is written non_unate. Runs in which no edge of
    A moves X, in either state, must fail its timing_sense naming the arc and each
    state, not read as non_unate."""
    cell = _cell(sample, "sg13g2_xor2_1")
    plan, cond = _plan(sample, cell)
    edges = _fake_edges(plan, cond, still=lambda e: e.related == "A")
    findings = independent._check_arcs(plan, cond, edges)
    group = [f for f in findings if f.entry == "timing_sense" and f.where == "A->X"]
    assert group and group[0].written == "non_unate"
    assert not group[0].ok, group[0].line()
    assert "B=0" in str(group[0].measured) and "B=1" in str(group[0].measured), group[0].line()


@pytest.mark.parametrize("cell_name,pin,related,kind,garbled", [
    ("sg13g2_inv_1", "Y", "A", "cell_rise", "cell_rize"),          # a misspelt timing table
    ("sg13g2_inv_1", "Y", "A", "cell_rise", "rise_constraint"),    # a kind the check does not know
    ("sg13g2_inv_1", "Y", "A", "rise_power", "rise_powr"),         # an arc's power table
    ("sg13g2_a21oi_1", "A1", None, "fall_power", "fall_powr"),     # a hidden power table
])
def test_independent_unknown_table_kind_fails(sample, cell_name, pin, related, kind, garbled):
    """A table of a kind the check does not know is a failed finding naming the cell,
    the group and the kind, and the table it replaced is reported missing."""
    cell = _cell(sample, cell_name)
    hidden = related is None
    groups = (cell.one("pin", pin).sub("internal_power") if hidden else
              [g for g in cell.one("pin", pin).groups if g.attr("related_pin") == related])
    target = next(t for g in groups for t in g.groups if t.type == kind)
    target.type = garbled
    plan, cond = _plan(sample, cell)
    edges = _fake_edges(plan, cond)
    findings = independent._check_arcs(plan, cond, edges) + independent._check_hidden(plan, cond, edges)
    named = [f for f in _failed(findings) if garbled in f.line()]
    assert named, "no failed finding names " + garbled
    assert named[0].cell == cell_name and (pin if hidden else f"{related}->{pin}") in named[0].where
    assert [f for f in _failed(findings) if f"{kind} missing" in f.line()], f"{kind} not reported missing"


def test_independent_nothing_checked_fails(tmp_path, monkeypatch):
    """--cells naming no cell of the library is an error, not zero findings and exit 0;
    and the command line fails when no value was compared."""
    with pytest.raises(IrvaError, match="no_such_cell"):
        independent.main([str(SAMPLE), str(open_kit().cdl), "--runs", str(tmp_path / "runs"),
                          "--cells", "no_such_cell"])
    monkeypatch.setattr(independent, "check_library", lambda *a, **k: independent.Checked([], 0))
    assert independent.main([str(SAMPLE), str(open_kit().cdl), "--runs", str(tmp_path / "runs")]) != 0


# ---------------------------------------------------------------- the interpolation check

def test_interpolation_nothing_checked_fails(tmp_path):
    """A check of no cell, or a comparison of no simulated arc, is an error, not zero
    points that pass."""
    with pytest.raises(IrvaError, match="no_such_cell"):
        interpolation.check_library(SAMPLE, open_kit().cdl, tmp_path / "a", cells=["no_such_cell"])
    with pytest.raises(IrvaError, match="nothing"):
        interpolation.compare(SAMPLE, interpolation.Simulated({}, {}, tmp_path / "b"))


def test_dcalc_reports_non_unate_groups(sample):
    """xor2_1 A->X's unconditional group is non_unate: OpenSTA's two arcs for each input
    edge come back (by output edge), each on the group's own tables at a grid point."""
    t = next(g for g in sample.one("cell", "sg13g2_xor2_1").one("pin", "X").sub("timing")
             if g.attr("related_pin") == "A" and g.attr("when") is None)
    assert t.attr("timing_sense") == "non_unate"
    i, j = 2, 3
    s, c = (floats(t.one("cell_rise").cattr(f"index_{n}")[0])[k] for n, k in ((1, i), (2, j)))
    got = sta.dcalc(SAMPLE, "sg13g2_xor2_1", "A", "X", [("rise", s, c), ("fall", s, c)])
    for point in got:
        both = point.non_unate[None]
        assert set(both) == {"rise", "fall"}
        assert both["rise"].delay == pytest.approx(table_values(t.one("cell_rise"))[i][j], rel=1e-4)
        assert both["fall"].delay == pytest.approx(table_values(t.one("cell_fall"))[i][j], rel=1e-4)
        assert both["rise"].slew == pytest.approx(table_values(t.one("rise_transition"))[i][j], rel=1e-4)


def _fake_delay(side: dict, in_edge: str, slew: float, load: float) -> float:
    """A made-up delay (s) that differs by state and input edge."""
    return 1e-11 * (1 + 2 * sum(side.values()) + 0.5 * (in_edge == "fall")) * (1 + slew / NS + load / PF)


def _fake_pool(simulated: list[tuple]):
    """A stand-in for the ngspice pool: each job's table from `_fake_delay`, each run
    noted in `simulated` as (related pin, side state, slew, load)."""
    def pool(fn, jobs):
        out = []
        for key, setup, points, folder in jobs:
            side = dict(setup.side)
            table = []
            for s, c in points:  # ns, pF
                simulated.append((setup.related_pin, tuple(setup.side), s, c))
                d = {e: _fake_delay(side, e, s * NS, c * PF) for e in ("rise", "fall")}
                table.append({e: ArcEdge(o, d[e], 2 * d[e], 1e-15, 5e-16, 5e-16, 1e-16)
                              for e, o in (("rise", setup.out_after_rise), ("fall", setup.out_after_fall))})
            out.append((key, table))
        return out
    return pool


def test_interpolation_compares_non_unate_groups(tmp_path, monkeypatch):
    """The interpolation check of xor2_1 compares its non_unate groups (A->X, B->X, no
    `when`) too: at the points of the arc's `when` groups, each output edge against the
    worst of every state that moves the output that way; each state simulated once at
    each point."""
    simulated: list[tuple] = []
    monkeypatch.setattr(interpolation, "run_pool", _fake_pool(simulated))
    n = 2
    points = interpolation.check_library(SAMPLE, open_kit().cdl, tmp_path, n=n, cells=["sg13g2_xor2_1"])
    assert len(simulated) == len(set(simulated)), "a state simulated twice at one point"
    for related, other in (("A", "B"), ("B", "A")):
        mine = [p for p in points if p.related_pin == related and p.when is None]
        first = next(p.when for p in points if p.related_pin == related and p.when)
        # the points of the first `when` group, each input edge, each output edge
        assert len(mine) == n * 2 * 2, len(mine)
        assert {(p.slew, p.load) for p in mine} == {(p.slew, p.load) for p in points
                                                    if p.related_pin == related and p.when == first}
        assert {(p.in_edge, p.out_edge) for p in mine} == set(itertools.product(("rise", "fall"), repeat=2))
        for p in mine:
            # positive unate when the other input is 0: the output edge follows the input's
            worst = max(_fake_delay({other: v}, e, p.slew * NS, p.load * PF)
                        for v in (0, 1) for e in ("rise", "fall")
                        if (e == p.out_edge) == (v == 0))
            assert p.spice_delay == pytest.approx(worst / NS, rel=1e-9), p
        # both states at the first group's points
        assert {(p.slew, ((other, v),)) for p in mine for v in (0, 1)} <= {
            (s, side) for r, side, s, _ in simulated if r == related}


def test_interpolation_compares_unate_groups_without_when(tmp_path, monkeypatch):
    """a21oi_1 B1->Y is written as a `when` group per state and one without `when` (the
    worst of the three): the interpolation check compares that one too, each point and
    input edge against the worst state's run there."""
    monkeypatch.setattr(interpolation, "run_pool", _fake_pool([]))
    n = 2
    points = interpolation.check_library(SAMPLE, open_kit().cdl, tmp_path, n=n, cells=["sg13g2_a21oi_1"])
    mine = [p for p in points if p.related_pin == "B1" and p.when is None]
    whens = [p for p in points if p.related_pin == "B1" and p.when]
    assert len(whens) == 3 * n * 2  # three `when` groups, n points each, each input edge
    # at the points of the first of them, each input edge
    first = [p for p in whens if p.when == whens[0].when]
    assert sorted((p.slew, p.load, p.in_edge) for p in mine) == sorted((p.slew, p.load, p.in_edge) for p in first)
    states = [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    for p in mine:
        worst = max(_fake_delay(side, p.in_edge, p.slew * NS, p.load * PF) for side in states)
        assert p.spice_delay == pytest.approx(worst / NS, rel=1e-9), p



def _group_span(text: str, at: int) -> tuple[int, int]:
    """The span of the group whose header is the last `timing () {` before `at`."""
    start = text.rindex("timing () {", 0, at)
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            return start, i


def test_interpolation_group_matching_no_derived_arc_is_an_error(tmp_path, monkeypatch):
    """Garbles its input: a21oi_1's first B1->Y group copied with `when` "(A1 * A2)", a
    state in which B1 moves no output and no arc derived from the netlist holds: the
    interpolation check cannot compare that group, an error naming the cell, the group
    and its `when`, never a group passed over."""
    monkeypatch.setattr(interpolation, "run_pool", _fake_pool([]))
    text = SAMPLE.read_text()
    cell = text.index("cell (sg13g2_a21oi_1)")
    a, b = _group_span(text, text.index('related_pin : "B1";', cell))
    group = text[a:b]
    assert 'when : "(!A1 * !A2)";' in group
    extra = (group.replace('when : "(!A1 * !A2)";', 'when : "(A1 * A2)";')
             .replace("(A1 == 1'b0 && A2 == 1'b0)", "(A1 == 1'b1 && A2 == 1'b1)"))
    lib = tmp_path / "extra_group.lib"
    lib.write_text(text[:b] + "\n      " + extra + text[b:])
    with pytest.raises(IrvaError) as e:
        interpolation.check_library(lib, open_kit().cdl, tmp_path / "runs", n=1, cells=["sg13g2_a21oi_1"])
    assert (e.value.cell, e.value.step) == ("sg13g2_a21oi_1", "interpolation")
    assert "B1->Y when '(A1 * A2)'" in e.value.message, e.value.message


def _one_point(sense: str, delays: list[float], transitions: list[float]):
    """A group without `when` over two states, one point, the states' runs as given:
    (Simulated, what OpenSTA reported there). The output falls on a rising input."""
    from types import SimpleNamespace

    arc = SimpleNamespace(related_pin="A", pin="Y", when=None, state=None, timing_sense=sense)
    pt = (0.1, 0.01)
    sims = {("c", "u0", m, 0): {"rise": ArcEdge("fall", d * NS, tr * NS, 3e-15, 1e-15, 2e-15, 0.0)}
            for m, (d, tr) in enumerate(zip(delays, transitions))}
    sim = interpolation.Simulated({("c", "u0"): (arc, ["s0", "s1"], [pt])}, sims, Path("."))
    got = sta.DcalcPoint()
    dc = sta.Dcalc("rise", "fall", 0.3, 0.2)
    if sense == "non_unate":
        got.non_unate[None] = {"fall": dc}
    else:
        got[None] = dc
    return sim, [("rise", *pt)], [got]


@pytest.mark.parametrize("sense", ["negative_unate", "non_unate"])
@pytest.mark.parametrize("order", [(0.2, 0.3), (0.3, 0.2)], ids=["slow last", "slow first"])
def test_group_without_when_holds_the_worst_state_either_order(sense, order):
    """Two states of unequal delay and transition, in both orders: the point compares
    OpenSTA with the slower state's delay and the larger transition, never the smaller."""
    sim, stapts, got = _one_point(sense, list(order), [order[1], order[0]])
    compare = (interpolation._compare_non_unate if sense == "non_unate"
               else interpolation._compare_unconditional)
    (p,) = compare(Path("x.lib"), sim, "c", "u0", stapts, got)
    assert p.spice_delay == pytest.approx(0.3) and p.spice_slew == pytest.approx(0.3), p
    assert p.sta_delay == 0.3 and p.out_edge == "fall"


# ---------------------------------------------------------------- the shipped comparison

def _tables(cell: Group, pin: str, related: str, kind: str = "timing") -> Group:
    return next(g for g in cell.one("pin", pin).sub(kind) if g.attr("related_pin") == related)


def test_shipped_clean_cell_compares(sample, kit_lib):
    ours, ref = _cell(sample, "sg13g2_inv_1"), kit_lib.one("cell", "sg13g2_inv_1")
    errors = shipped.compare_cell(ours, ref)
    assert {e.table for e in errors} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                         "rise_power", "fall_power"}
    assert len(shipped.leakage_pairs(ours, ref)) == 2


def test_shipped_kit_table_ours_lacks_fails(sample, kit_lib):
    """Our inv_1 A->Y timing group without cell_rise: the kit's cell_rise cannot be
    compared, an error naming the cell, the group and the table."""
    ours = _cell(sample, "sg13g2_inv_1")
    _drop(_tables(ours, "Y", "A"), "cell_rise")
    with pytest.raises(IrvaError, match=r"cell_rise") as e:
        shipped.compare_cell(ours, kit_lib.one("cell", "sg13g2_inv_1"))
    assert e.value.cell == "sg13g2_inv_1" and "A->Y" in e.value.message


def test_shipped_table_the_kit_lacks_fails(sample, kit_lib):
    """The kit's inv_1 A->Y timing group without cell_fall: ours has nothing to be
    compared with, an error naming the cell and the table."""
    ours, ref = _cell(sample, "sg13g2_inv_1"), _cell(kit_lib, "sg13g2_inv_1")
    _drop(_tables(ref, "Y", "A"), "cell_fall")
    with pytest.raises(IrvaError, match=r"cell_fall") as e:
        shipped.compare_cell(ours, ref)
    assert e.value.cell == "sg13g2_inv_1"


def test_shipped_table_of_other_axes_fails(sample, kit_lib):
    """Our cell_rise without index_2 (a table over one axis against the kit's two): an
    error naming the cell and the table, not a crash or a drop."""
    ours = _cell(sample, "sg13g2_inv_1")
    _drop(_tables(ours, "Y", "A").one("cell_rise"), "index_2")
    with pytest.raises(IrvaError, match=r"cell_rise.*index_2") as e:
        shipped.compare_cell(ours, kit_lib.one("cell", "sg13g2_inv_1"))
    assert e.value.cell == "sg13g2_inv_1"


def test_shipped_kit_pin_ours_lacks_fails(sample, kit_lib):
    """Our inv_1 without its output pin: the kit's groups on Y cannot be compared."""
    ours = _cell(sample, "sg13g2_inv_1")
    ours.groups = [g for g in ours.groups if not (g.type == "pin" and g.name == "Y")]
    with pytest.raises(IrvaError, match=r"\bY\b") as e:
        shipped.compare_cell(ours, kit_lib.one("cell", "sg13g2_inv_1"))
    assert e.value.cell == "sg13g2_inv_1"


def test_shipped_unpaired_kit_leakage_state_fails(sample, kit_lib):
    """Our inv_1 without its leakage state A=0: the kit's `!A&Y` pairs with nothing of
    ours, an error naming the cell and the state, not a state left out."""
    ours = _cell(sample, "sg13g2_inv_1")
    ours.groups = [g for g in ours.groups
                   if not (g.type == "leakage_power" and g.attr("when") in ("!A", "!A&Y"))]
    assert len(ours.sub("leakage_power")) == 1
    with pytest.raises(IrvaError, match=r"!A&Y") as e:
        shipped.leakage_pairs(ours, kit_lib.one("cell", "sg13g2_inv_1"))
    assert e.value.cell == "sg13g2_inv_1"


def test_shipped_verdict_fails_on_a_sense_mismatch(tmp_path, capsys):
    """The command line's verdict: the sample library passes; the same with inv_1 A->Y
    written positive_unate fails, naming the arc."""
    kit_path = str(open_kit().shipped_liberty(TT))
    assert shipped.main([str(SAMPLE), kit_path]) == 0
    text = SAMPLE.read_text()
    start = text.index("cell (sg13g2_inv_1)")
    at = text.index("timing_sense : negative_unate;", start)
    flipped = tmp_path / "flipped.lib"
    old = "timing_sense : negative_unate;"
    flipped.write_text(text[:at] + "timing_sense : positive_unate;" + text[at + len(old):])
    capsys.readouterr()
    assert shipped.main([str(flipped), kit_path]) != 0
    out = capsys.readouterr().out
    assert "timing_sense" in out and "sg13g2_inv_1 timing A->Y" in out


def test_shipped_pairing_verdict():
    """Sense mismatches fail the pairing's verdict; index mismatches (compared by
    interpolation) and groups only ours has are notes."""
    assert shipped.pairing_verdict(shipped.Pairing([], ["x"], ["y"])).passed
    mismatch = "c timing A->Y: ours positive_unate, kit negative_unate"
    v = shipped.pairing_verdict(shipped.Pairing([mismatch], [], []))
    assert not v.passed and "A->Y" in v.text
