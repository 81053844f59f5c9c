"""OpenSTA sign-off checks: the library reads cleanly, OpenSTA's delays are sane, and
each chain timed by OpenSTA matches ngspice within the spec's path tolerance; planted
faults (patches under tests/faults, applied to a copy of the built library) must fail."""
import shutil
from pathlib import Path

import pytest
from faultpatch import patched_copy

from irva.signoff import sta
from irva.errors import IrvaError
from irva.liberty_parse import parse, table_values
from irva.signoff import pathcheck
from irva.signoff.pathcheck import CHAIN4, CHAIN5, CHAINS, check_arc, check_chain, read_spef_caps, report, write_report
from irva.signoff.spec import SPEC

TOLERANCE = SPEC["path"]["tolerance"]
REPORT = Path(__file__).resolve().parents[1] / "reports" / "path_check.txt"

CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1")
WHENS = ("(A1 * !A2)", "(!A1 * A2)", "(!A1 * !A2)")
# the arc the swap fault plants: used by the chain (u5: B1 with A1 = A2 = 0)
SWAP_ARC = ("sg13g2_a21oi_1", "B1", "(!A1 * !A2)")


# ---------------------------------------------------------------- planted faults: patches

def planted(name: str, merged: Path, tmp_path: Path) -> Path:
    """The copy of the built library with tests/faults/<name>.patch applied; its copy
    says what it is in a comment."""
    bad = patched_copy(name, tmp_path, source=merged)
    assert "/* DELIBERATE TEST BUG: " in bad.read_text().splitlines()[1]
    return bad


def _timing(lib_path: Path, cell: str, related_pin: str, when: str | None, pin: str = "Y"):
    """The one timing group of `cell`'s `pin` for `related_pin` and `when` (None: without)."""
    found = [t for t in parse(lib_path.read_text()).one("cell", cell).one("pin", pin).sub("timing")
             if t.attr("related_pin") == related_pin and t.attr("when") == when]
    assert len(found) == 1, (cell, related_pin, when, len(found))
    return found[0]


# ---------------------------------------------------------------- read checks

def test_read_check_merged(merged_liberty):
    run = sta.read_check([merged_liberty])
    assert run.returncode == 0 and not run.problems()


def test_read_check_cells(cell_liberty_dir):
    for cell in CELLS:
        libs = sorted(cell_liberty_dir.glob(f"{cell}__*.lib"))
        assert libs, f"no per-cell library for {cell}"
        for lib in libs:
            sta.read_check([lib])


def test_read_check_every_written_liberty(merged_liberty, extracted_liberty):
    build = merged_liberty.parent
    libs = sorted(build.glob("*.lib")) + sorted(build.glob("cells*/*.lib"))
    assert extracted_liberty in libs and len(libs) >= 6
    v = sta.read_verdict(sta.read_check_each(libs))
    assert v.passed, v.text


@pytest.mark.parametrize("chain", CHAINS, ids=lambda c: c.top)
def test_read_check_design(merged_liberty, chain):
    sta.read_check([merged_liberty], verilog=chain.verilog, spef=chain.spef, top=chain.top)


def test_a_script_runs_in_a_folder_named_relative(tmp_path, merged_liberty, monkeypatch):
    """A run folder given relative to the working directory (`make design-power`'s
    build/runs/...): OpenSTA runs inside it and still finds its parameters."""
    monkeypatch.chdir(tmp_path)
    run = sta.run_script("read_check.tcl", [("liberty", merged_liberty)], Path("runs") / "read")
    assert run.returncode == 0 and run.tagged("done"), run.output[-500:]
    assert (tmp_path / "runs" / "read" / "params.txt").is_file()


def test_read_check_raises_on_warning(tmp_path, merged_liberty):
    # an unknown cell in the netlist: OpenSTA links it with a warning
    v = tmp_path / "bad.v"
    v.write_text("module bad (a, y);\n  input a;\n  output y;\n"
                 "  sg13g2_no_such_cell u0 (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(IrvaError) as e:
        sta.read_check([merged_liberty], verilog=v, top="bad")
    assert e.value.step == "sta"
    assert "Warning" in e.value.message or "Error" in e.value.message


def test_read_check_raises_on_syntax_error(tmp_path, merged_liberty):
    """Garbled input, not a planted fault: a copy of the library with its first three
    opening braces removed is refused, naming the file."""
    bad = tmp_path / "broken.lib"
    bad.write_text(merged_liberty.read_text().replace("{", "", 3))
    with pytest.raises(IrvaError) as e:
        sta.read_check([bad])
    assert e.value.cell == str(bad)


# ---------------------------------------------------------------- dcalc

def _tables(lib_path: Path, cell: str, related_pin: str, pin: str = "Y"):
    lib = parse(lib_path.read_text())
    out = {}
    for t in lib.one("cell", cell).one("pin", pin).sub("timing"):
        if t.attr("related_pin") == related_pin:
            out[t.attr("when")] = {g.type: (g, table_values(g)) for g in t.groups}
    return out


def _index(group, n):
    return [float(x) for x in group.cattr(f"index_{n}")[0].replace(",", " ").split()]


def test_dcalc_on_grid_equals_table(merged_liberty):
    """On a grid point OpenSTA's delay and slew are the table's values."""
    tables = _tables(merged_liberty, "sg13g2_inv_1", "A")[None]
    group, rise = tables["cell_rise"]
    slews, loads = _index(group, 1), _index(group, 2)
    i, j = 2, 3
    got = sta.dcalc(merged_liberty, "sg13g2_inv_1", "A", "Y",
                    [("fall", slews[i], loads[j]), ("rise", slews[i], loads[j])])
    assert set(got[0]) == {None}
    fall_in, rise_in = got[0][None], got[1][None]
    assert fall_in.out_edge == "rise" and rise_in.out_edge == "fall"
    assert fall_in.delay == pytest.approx(rise[i][j], rel=1e-4)
    assert fall_in.slew == pytest.approx(tables["rise_transition"][1][i][j], rel=1e-4)
    assert rise_in.delay == pytest.approx(tables["cell_fall"][1][i][j], rel=1e-4)
    assert rise_in.slew == pytest.approx(tables["fall_transition"][1][i][j], rel=1e-4)


def test_dcalc_split_by_when(merged_liberty):
    """a21oi B1->Y: one value per `when`, None for the unconditional group."""
    tables = _tables(merged_liberty, "sg13g2_a21oi_1", "B1")
    assert set(tables) == set(WHENS) | {None}
    group, _ = tables[None]["cell_rise"]
    s, c = _index(group, 1)[3], _index(group, 2)[2]
    got = sta.dcalc(merged_liberty, "sg13g2_a21oi_1", "B1", "Y", [("rise", s, c), ("fall", s, c)])
    for k, (edge, out_table) in enumerate((("rise", "cell_fall"), ("fall", "cell_rise"))):
        assert set(got[k]) == set(tables)
        for when, t in tables.items():
            assert got[k][when].delay == pytest.approx(t[out_table][1][3][2], rel=1e-4), (edge, when)


def test_dcalc_sane(merged_liberty):
    points = [(e, s, c) for e in ("rise", "fall") for s, c in ((0.02, 0.002), (0.1, 0.01), (0.5, 0.05), (1.0, 0.2))]
    for cell, pins in (("sg13g2_inv_1", ("A",)), ("sg13g2_nand2_1", ("A", "B")),
                       ("sg13g2_a21oi_1", ("A1", "A2", "B1"))):
        for rp in pins:
            got = sta.dcalc(merged_liberty, cell, rp, "Y", points)
            assert len(got) == len(points)
            for (edge, s, c), point in zip(points, got):
                for when, d in point.items():
                    assert d.in_edge == edge and d.out_edge != edge  # all inverting
                    assert 0.001 < d.delay < 5 and 0.001 < d.slew < 5, (cell, rp, when, edge, s, c, d)
            # monotonic in load at fixed slew
            for k in range(1, 4):
                for e0 in (0, 4):
                    a, b = got[e0 + k - 1], got[e0 + k]
                    for when in a:
                        assert b[when].delay > a[when].delay and b[when].slew > a[when].slew


# ---------------------------------------------------------------- whole path

@pytest.fixture(scope="module", params=CHAINS, ids=lambda c: c.top)
def chain_run(request, merged_liberty, tmp_path_factory):
    """One check_chain run per chain, shared by the tests below: (chain, result, folder)."""
    chain = request.param
    folder = tmp_path_factory.mktemp(chain.top)
    return chain, check_chain(merged_liberty, folder, chain), folder


def test_chain_within_tolerance(chain_run):
    chain, result, _ = chain_run
    text = write_report(REPORT, result)
    assert result["tolerance"] == TOLERANCE
    assert not result["spef_problems"], result["spef_problems"]
    assert not result["sdf_problems"], result["sdf_problems"]
    assert result["sta_sdf"]["rise"] == pytest.approx(result["sta"]["rise"], rel=1e-3)
    assert result["sta_sdf"]["fall"] == pytest.approx(result["sta"]["fall"], rel=1e-3)
    assert result["within_tolerance"], text
    assert result["passed"]


def test_sdf_reads_back(merged_liberty, chain_run):
    chain, result, folder = chain_run
    assert not result["sdf_problems"]
    sta.read_check([merged_liberty], verilog=chain.verilog, sdf=folder / f"{chain.top}.sdf", top=chain.top)


# each stage's output edge for a rising input, as the held inputs make the cells act:
# chain4 inverts at every stage; in chain5 xor2 with B=1 inverts, mux2 through S with
# A0=0, A1=1 follows S, a221oi and nor4 invert, buf_8 follows
STAGE_EDGES = {
    "chain4": [("u1/Y", "v"), ("u2/Y", "^"), ("u3/Y", "v"),
               ("u4/Y", "^"), ("u5/Y", "v"), ("u6/Y", "^")],
    "chain5": [("u1/X", "v"), ("u2/X", "v"), ("u3/Y", "^"), ("u4/Y", "v"), ("u5/X", "v")],
}


def test_chain_senses_follow_the_held_inputs(chain_run):
    """OpenSTA's path takes, stage by stage, the sense the held inputs give (a non-unate
    pin's sense decided by a tied input), for both input edges."""
    chain, result, _ = chain_run
    flip = {"^": "v", "v": "^"}
    want = {"rise": STAGE_EDGES[chain.top], "fall": [(pin, flip[rf]) for pin, rf in STAGE_EDGES[chain.top]]}
    for e in ("rise", "fall"):
        assert [(pin, rf) for pin, rf, _, _ in result["stages"][e]] == want[e], e


# ---------------------------------------------------------------- planted faults

def _most_different_point(lib_path: Path, cell: str, related_pin: str, when: str):
    """The grid point (i, j, slew ns, load pF) of the group where its cell_rise and cell_fall
    differ most, away from the smallest slew and load; its two tables; how far they differ."""
    t = _tables(lib_path, cell, related_pin)[when]
    rise, fall = t["cell_rise"][1], t["cell_fall"][1]
    slews, loads = _index(t["cell_rise"][0], 1), _index(t["cell_rise"][0], 2)
    i, j = max(((i, j) for i in range(1, len(slews)) for j in range(1, len(loads))),
               key=lambda ij: abs(rise[ij[0]][ij[1]] - fall[ij[0]][ij[1]]) / min(rise[ij[0]][ij[1]], fall[ij[0]][ij[1]]))
    differ = abs(rise[i][j] - fall[i][j]) / min(rise[i][j], fall[i][j])
    return i, j, slews[i], loads[j], rise, fall, differ


def test_fault_swapped_rise_fall(merged_liberty, tmp_path):
    """liberty_a21oi_rise_fall_swapped.patch: cell_rise <-> cell_fall on a21oi_1 B1->Y when
    "(!A1 * !A2)", an arc where they differ by more than the tolerance: the arc check
    (OpenSTA's dcalc against ngspice) reports a delay outside tolerance."""
    cell, rp, when = SWAP_ARC
    i, j, slew, load, rise, fall, differ = _most_different_point(merged_liberty, cell, rp, when)
    assert differ > TOLERANCE, "the planted fault needs an arc whose rise and fall differ"
    bad = planted("liberty_a21oi_rise_fall_swapped", merged_liberty, tmp_path)
    swapped = _tables(bad, cell, rp)[when]
    assert swapped["cell_rise"][1] == fall and swapped["cell_fall"][1] == rise
    sta.read_check([bad])  # still a valid library
    result = check_arc(bad, cell, rp, "Y", [(slew, load)], when, tmp_path / "arc")
    assert not result["within_tolerance"]
    assert result["max_error"] > TOLERANCE
    # and the chain check still runs to the end and reports its numbers
    chain = check_chain(bad, tmp_path / "chain")
    assert chain["sta"]["rise"] is not None and chain["sta"]["fall"] is not None


def test_fault_capacitance_unit(merged_liberty, tmp_path):
    """liberty_capacitance_unit_ff.patch: capacitive_load_unit (1,ff). OpenSTA reads every
    capacitance of the library in fF, 1000 times too small: a load index of c pF is read as
    c fF (report_dcalc on inv_1 gives the table's value at c pF for a load of c/1000 pF).
    A wire's capacitance, from the SPEF in its own unit, then stands 1000 times farther
    along each index: chain4's first stage (inv_1, u1, into net n1's 5 fF wire and nand2_1's
    pin, that one read 1000 times too small as well) is timed as the correct library times
    inv_1 into 5 pF (the pin adds under 0.1 %), past the end of its index (0.3 pF).

    Caught on that stage, by its value: both arrivals there, and OpenSTA's stage delay over
    100 times ngspice's at each input edge (11.018 ns against 0.06738 ns for a rising input,
    13.827 ns against 0.07219 ns for a falling one: +16252 % and +19055 %), outside the path
    tolerance (10 %), where the correct library's is within it (+1.0 %, -0.1 %). Every stage
    is touched by the fault, and every one is over the tolerance the same way. Runs OpenSTA
    (report_dcalc; the chain with the SPEF and from the SDF) and ngspice (the chain)."""
    assert parse(merged_liberty.read_text()).cattr("capacitive_load_unit") == ["1", "pf"]
    bad = planted("liberty_capacitance_unit_ff", merged_liberty, tmp_path)
    assert parse(bad.read_text()).cattr("capacitive_load_unit") == ["1", "ff"]
    # the index is read 1000 times too small: its last load, 0.3 pF, as 0.3 fF
    t = _tables(merged_liberty, "sg13g2_inv_1", "A")[None]
    slews, loads = _index(t["cell_fall"][0], 1), _index(t["cell_fall"][0], 2)
    (point,) = sta.dcalc(bad, "sg13g2_inv_1", "A", "Y", [("rise", slews[2], loads[-1] / 1000)])
    assert point[None].delay == pytest.approx(t["cell_fall"][1][2][-1], rel=1e-4)

    correct = pathcheck.stage_delays(check_chain(merged_liberty, tmp_path / "correct"))
    result = check_chain(bad, tmp_path / "chain")
    stages = pathcheck.stage_delays(result)  # raises where an arrival is missing
    wire = read_spef_caps(CHAIN4.spef)["n1"] / 1e-12  # pF
    assert wire == pytest.approx(0.005)
    for e in ("rise", "fall"):
        assert result["sta"][e] is not None and result["spice"][e] > 0
        pin, _, sta_ns, spice_ns, error = stages[e][0]
        assert pin == "u1/Y" and correct[e][0][0] == pin
        assert abs(correct[e][0][4]) <= TOLERANCE, correct[e][0]
        # what the correct library gives inv_1 into its wire read 1000 times larger
        (into,) = sta.dcalc(merged_liberty, "sg13g2_inv_1", "A", "Y", [(e, CHAIN4.slew, wire * 1000)])
        assert sta_ns == pytest.approx(into[None].delay, rel=1e-3), (e, sta_ns, into[None].delay)
        assert 0.05 < spice_ns < 0.1, (e, spice_ns)
        assert error > 100 > TOLERANCE, (e, sta_ns, spice_ns)  # OpenSTA's over 100 times ngspice's
        assert all(row[4] > TOLERANCE for row in stages[e]), stages[e]
    assert not result["within_tolerance"]


def test_fault_timing_sense(merged_liberty, tmp_path):
    """liberty_inv_timing_sense_flipped.patch: negative_unate -> positive_unate on inv_1
    A->Y (u1 and u4 of the chain): OpenSTA times the wrong table, the chain check reports
    a delay outside tolerance."""
    assert _timing(merged_liberty, "sg13g2_inv_1", "A", None).attr("timing_sense") == "negative_unate"
    bad = planted("liberty_inv_timing_sense_flipped", merged_liberty, tmp_path)
    assert _timing(bad, "sg13g2_inv_1", "A", None).attr("timing_sense") == "positive_unate"
    result = check_chain(bad, tmp_path / "chain")
    assert result["sta"]["rise"] is not None and result["sta"]["fall"] is not None
    assert not result["within_tolerance"]
    assert result["max_error"] > TOLERANCE


def test_fault_timing_sense_on_held_cell(merged_liberty, tmp_path):
    """liberty_a21oi_held_timing_sense_flipped.patch: the same fault on a21oi_1 B1->Y when
    "(!A1 * !A2)". Caught by a value, the arc check (OpenSTA's report_dcalc against ngspice
    on the kit's netlist) at the grid point where that group's cell_rise and cell_fall
    differ most (slew 0.04611 ns, load 0.3 pF: 1.30063 ns against 0.689056 ns): with the
    flipped sense OpenSTA times B1 rising as Y rising, from cell_rise, where ngspice sees Y
    fall, and the other way round; its delay is +88.8 % off ngspice's for a rising input
    and -47.0 % for a falling one, outside the path tolerance (10 %). The chain check,
    which holds the side inputs, also shows it: OpenSTA disables the arc that contradicts
    the function under them, so there is no path (the check reports it, it does not crash).
    Runs OpenSTA (report_dcalc; the chain) and ngspice (the arc at one point; the chain)."""
    cell, rp, when = SWAP_ARC
    assert _timing(merged_liberty, cell, rp, when).attr("timing_sense") == "negative_unate"
    bad = planted("liberty_a21oi_held_timing_sense_flipped", merged_liberty, tmp_path)
    assert _timing(bad, cell, rp, when).attr("timing_sense") == "positive_unate"
    sta.read_check([bad])  # still a valid library
    i, j, slew, load, cell_rise, cell_fall, differ = _most_different_point(merged_liberty, cell, rp, when)
    assert differ > TOLERANCE
    result = check_arc(bad, cell, rp, "Y", [(slew, load)], when, tmp_path / "arc")
    rows = {r["edge"]: r for r in result["rows"]}
    assert sorted(rows) == ["fall", "rise"] and len(result["rows"]) == 2
    table = {"rise": cell_rise[i][j], "fall": cell_fall[i][j]}
    for e, truly in (("rise", "fall"), ("fall", "rise")):
        r = rows[e]
        assert r["sta_out_edge"] == e  # the flipped sense: the output edge of the input's own
        assert r["sta_delay"] == pytest.approx(table[e], rel=1e-4)  # the table of that edge
        assert r["spice_delay"] == pytest.approx(table[truly], rel=0.01)  # ngspice: the true edge
        assert abs(r["delay_error"]) > TOLERANCE, r
    assert rows["rise"]["delay_error"] > 0.5 and rows["fall"]["delay_error"] < -0.3, rows
    assert not result["within_tolerance"] and result["max_error"] > TOLERANCE
    chain = check_chain(bad, tmp_path / "chain")
    assert None in chain["sta"].values()
    assert "no path" in report(chain)


def test_fault_unscaled_load_index(merged_liberty, tmp_path):
    """liberty_buf8_load_index_unscaled.patch: every index_2 of buf_8's tables divided by 8
    (the first load too, 0.001 to 0.000125 pF; the last 2.4 to 0.3 pF), its values kept:
    each value stands at an eighth of the load it was measured at, so OpenSTA gives buf_8 at
    a load c what the correct library gives at 8c (report_dcalc, both). In chain5, buf_8
    (u5) drives 0.312 pF (0.3 pF set on the output, 12 fF of wire), timed as into 2.5 pF.

    Caught on that stage, by its value: both arrivals there, and OpenSTA's stage delay over
    3 times ngspice's at each input edge (0.7721 ns against 0.1837 ns for a rising input,
    1.0050 ns against 0.2746 ns for a falling one: +320.4 % and +266.0 %), outside the path
    tolerance (10 %), where the correct library's is within it (-5.8 %, -7.7 %), while each
    stage before it, which the fault does not touch (buf_8's pin capacitance is kept), is
    within it (at most 5.9 %). Runs OpenSTA (report_dcalc; the chain with the SPEF and from
    the SDF) and ngspice (the chain)."""
    bad = planted("liberty_buf8_load_index_unscaled", merged_liberty, tmp_path)

    def loads(path: Path) -> list[list[float]]:
        cell = parse(path.read_text()).one("cell", "sg13g2_buf_8")
        return [_index(t, 2) for p in cell.sub("pin") for g in p.sub("timing") + p.sub("internal_power")
                for t in g.groups if t.cattr("index_2")]
    scaled, unscaled = loads(merged_liberty), loads(bad)
    assert scaled and max(max(x) for x in scaled) == pytest.approx(2.4)
    assert unscaled == [pytest.approx([c / 8 for c in x], rel=1e-5) for x in scaled]
    assert min(min(x) for x in unscaled) == pytest.approx(0.000125)  # the first load divided too
    sta.read_check([bad])  # still a valid library
    load = CHAIN5.load + read_spef_caps(CHAIN5.spef)["y"] / 1e-12  # pF on u5's output
    assert load == pytest.approx(0.312)
    for e in ("rise", "fall"):
        (faulty,) = sta.dcalc(bad, "sg13g2_buf_8", "A", "X", [(e, 0.1, load)])
        (eight,) = sta.dcalc(merged_liberty, "sg13g2_buf_8", "A", "X", [(e, 0.1, 8 * load)])
        assert faulty[None].delay == pytest.approx(eight[None].delay, rel=1e-4)

    correct = pathcheck.stage_delays(check_chain(merged_liberty, tmp_path / "correct", CHAIN5))
    result = check_chain(bad, tmp_path / "chain", CHAIN5)
    stages = pathcheck.stage_delays(result)  # raises where an arrival is missing
    for e in ("rise", "fall"):
        assert result["sta"][e] is not None and result["spice"][e] > 0
        *before, (pin, _, sta_ns, spice_ns, error) = stages[e]
        assert pin == "u5/X" and correct[e][-1][0] == pin
        assert abs(correct[e][-1][4]) <= TOLERANCE, correct[e][-1]
        assert [row[0] for row in before] == ["u1/X", "u2/X", "u3/Y", "u4/Y"]
        assert all(abs(row[4]) <= TOLERANCE for row in before), before
        assert error > 2 > TOLERANCE, (e, sta_ns, spice_ns)  # OpenSTA's over 3 times ngspice's
    assert not result["within_tolerance"]


# ---------------------------------------------------------------- input the check cannot read

def test_a_library_without_slew_derate_is_an_error(merged_liberty, tmp_path):
    """Garbled input, not a planted fault: a copy of the merged library with its
    slew_derate_from_library line removed. The Liberty reference's default is 1.0, but the
    check does not guess what a library meant (the project's libraries always write it):
    the thresholds and the whole-path check raise, naming the copy and the step, before
    either tool runs."""
    text = merged_liberty.read_text()
    lines = [ln for ln in text.splitlines(keepends=True) if ln.strip().startswith("slew_derate_from_library")]
    assert len(lines) == 1, lines
    bad = tmp_path / "no_derate.lib"
    bad.write_text(text.replace(lines[0], "", 1))
    for run in (lambda: pathcheck.thresholds(bad), lambda: check_chain(bad, tmp_path / "chain")):
        with pytest.raises(IrvaError, match="slew_derate_from_library") as e:
            run()
        assert (e.value.cell, e.value.step) == ("no_derate.lib", "pathcheck thresholds")
    assert not (tmp_path / "chain" / "sta_spef").exists() and not (tmp_path / "chain" / "ngspice").exists()


def _garbled_scripts(tmp_path: Path, monkeypatch, script: str, old: str, new: str) -> None:
    """A copy of the sta folder whose `script` has `old` (one line) replaced by `new`,
    used in place of the repository's."""
    folder = tmp_path / "sta_scripts"
    shutil.copytree(sta.STA_SCRIPTS, folder)
    path = folder / script
    assert path.read_text().count(old) == 1, old
    path.write_text(path.read_text().replace(old, new))
    monkeypatch.setattr(sta, "STA_SCRIPTS", folder)


PATH_LINE = '    puts "irva-path [get_full_name [$p pin]] [$p edge] [$p arrival]"\n'
ARRIVAL_LINE = '  puts "irva-arrival $edge [$end data_arrival_time]"\n'


def _without(pin: str) -> str:
    return f'    if {{[get_full_name [$p pin]] ne "{pin}"}} {{\n  {PATH_LINE}    }}\n'


GARBLED_PATH = {  # how -> (line of chain.tcl, its garbled stand-in, what the error says)
    "a stage's path line missing": (PATH_LINE, _without("u3/Y"), "not one through chain4.v: u3/A1 is followed by u4/A"),
    "the output's path line missing": (PATH_LINE, _without("y"), "not one through chain4.v: it runs from a to u6/Y"),
    "the input's path line missing": (PATH_LINE, _without("a"), "not one through chain4.v: it runs from u1/A to y"),
    "a path line's time unparsed": (PATH_LINE, PATH_LINE.replace('arrival]"', 'arrival] s"'),
                                    "an irva-path line that is not"),
    "a path line's time no number": (PATH_LINE, PATH_LINE.replace("[$p arrival]", "t[$p arrival]"),
                                     "an irva-path line that is not"),
    "an arrival line missing": (ARRIVAL_LINE, '  if {$edge eq "rise"} {\n' + ARRIVAL_LINE + "  }\n",
                                "irva-path lines after the last irva-arrival line"),
    "an arrival unparsed": (ARRIVAL_LINE, ARRIVAL_LINE.replace('time]"', 'time] ns"'),
                            "an irva-arrival line that is not"),
    "an arrival given twice": (ARRIVAL_LINE, ARRIVAL_LINE + ARRIVAL_LINE, "two arrivals for input rise"),
}


@pytest.mark.parametrize("how", sorted(GARBLED_PATH))
def test_a_garbled_path_report_is_an_error(how, merged_liberty, tmp_path, monkeypatch):
    """Garbled input, not a planted fault: a copy of the sta folder whose chain.tcl drops,
    garbles or repeats a line of the path it prints (`irva-path`, `irva-arrival`). The
    whole-path check on chain4 ends with an error naming the design and its step, never a
    report with a stage or an edge left out; ngspice is not run."""
    old, new, said = GARBLED_PATH[how]
    _garbled_scripts(tmp_path, monkeypatch, "chain.tcl", old, new)
    with pytest.raises(IrvaError, match=said) as e:
        check_chain(merged_liberty, tmp_path / "chain", CHAIN4)
    assert (e.value.cell, e.value.step) == ("chain4", "pathcheck")
    assert not (tmp_path / "chain" / "ngspice").exists()


DCALC_LINE = "  report_dcalc -from $inst/$from -to $inst/$to -digits 6\n"


def _dcalc_edited(pattern: str, replacement: str) -> str:
    """dcalc.tcl's report_dcalc line, its output caught and edited by a Tcl regsub."""
    return ("  sta::redirect_string_begin\n" + DCALC_LINE
            + f"  puts -nonewline [regsub -all -line {{{pattern}}} [sta::redirect_string_end] {{{replacement}}}]\n")


GARBLED_DCALC = {  # how -> (report_dcalc's output edited: pattern, replacement; what the error says)
    "an arc line missing": (r"^A v -> Y \^\n", "", "an arc line is missing"),
    "a Delay value garbled": (r"^(Delay = \S+)$", r"\1e", "report_dcalc Delay that is no number"),
    "a Slew line missing": (r"^Slew = \S+\n", "", "printed no Slew"),
    "the Library line missing": (r"^Library: .*\n", "", "arc line outside an edge"),
}


@pytest.mark.parametrize("how", sorted(GARBLED_DCALC))
def test_a_garbled_dcalc_report_is_an_error(how, merged_liberty, tmp_path, monkeypatch):
    """Garbled input, not a planted fault: a copy of the sta folder whose dcalc.tcl drops or
    garbles a line of report_dcalc's output. The arc check (check_arc on inv_1 A->Y at one
    grid point; ngspice runs the point, OpenSTA's report is read after it) ends with an
    error naming the cell and its step, never a delay read off another arc's line; so does
    report_dcalc's reader alone, for a rising input only, where the arc line missing would
    have given the rising arc the falling one's numbers."""
    pattern, replacement, said = GARBLED_DCALC[how]
    _garbled_scripts(tmp_path, monkeypatch, "dcalc.tcl", DCALC_LINE, _dcalc_edited(pattern, replacement))
    t = _tables(merged_liberty, "sg13g2_inv_1", "A")[None]
    slew, load = _index(t["cell_fall"][0], 1)[2], _index(t["cell_fall"][0], 2)[3]
    with pytest.raises(IrvaError, match=said) as e:
        sta.dcalc(merged_liberty, "sg13g2_inv_1", "A", "Y", [("rise", slew, load)])
    assert (e.value.cell, e.value.step) == ("sg13g2_inv_1", "dcalc A->Y")
    with pytest.raises(IrvaError, match=said) as e:
        check_arc(merged_liberty, "sg13g2_inv_1", "A", "Y", [(slew, load)], None, tmp_path / "arc")
    assert (e.value.cell, e.value.step) == ("sg13g2_inv_1", "dcalc A->Y")


BAD_ARC_INPUT = {  # how -> (changes to a good call, what the error says)
    "a when that is no state of the arc": ({"when": "(A1 * A2)"}, "is no state of the arc B1->Y"),
    "a when of a pin the cell lacks": ({"when": "(!C1)"}, "is no state of the arc B1->Y"),
    "a slew that is no number": ({"points": [("0.1", 0.01)]}, "not \\(slew ns, load pF\\) numbers"),
    "a load that is nan": ({"points": [(0.1, float("nan"))]}, "not \\(slew ns, load pF\\) numbers"),
    "a point of one number": ({"points": [(0.1,)]}, "not \\(slew ns, load pF\\) numbers"),
    "a slew past the index": ({"points": [(10.0, 0.01)]}, "slew 10 outside the index"),
    "a load past the index": ({"points": [(0.1, 5.0)]}, "load 5 outside the index"),
    "a load under the index": ({"points": [(0.1, 0.0)]}, "load 0 outside the index"),
    "no point": ({"points": []}, "no point"),
}


@pytest.mark.parametrize("how", sorted(BAD_ARC_INPUT))
def test_check_arc_refuses_input_it_cannot_check(how, merged_liberty, tmp_path):
    """Garbled input, not a planted fault: check_arc on a21oi_1 B1->Y when "(!A1 * !A2)" at
    (0.1 ns, 0.01 pF), one argument changed: a `when` that is no state of the arc, a slew or
    load that is no number, or outside the index of the arc's written tables (where OpenSTA
    would extrapolate). It raises, naming the cell and check_arc, before either tool runs."""
    changes, said = BAD_ARC_INPUT[how]
    args = {"when": "(!A1 * !A2)", "points": [(0.1, 0.01)], **changes}
    with pytest.raises(IrvaError, match=said) as e:
        check_arc(merged_liberty, "sg13g2_a21oi_1", "B1", "Y", args["points"], args["when"], tmp_path / "arc")
    assert (e.value.cell, e.value.step) == ("sg13g2_a21oi_1", "check_arc")
    assert not (tmp_path / "arc").exists()
