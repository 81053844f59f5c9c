"""The specification, one test per item: each asserts the real figure or entry on what
`make` builds, or runs the command a library engineer would. An item not built or not
met yet is expected to fail, strictly, through its row of UNMET.md (conftest.py marks
it; nothing else may), and fails by measuring: the entry is absent, the command refuses,
the file is missing. Every bound is the spec's (`signoff/spec.toml`)."""
from __future__ import annotations

import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from irva import ngspice
from irva.session import pool_size, run_pool
from irva.kit import MOS_CORNERS, corner, open_kit
from irva.liberty_parse import Group, floats, parse, table_values
from irva.signoff import independent, sta
from irva.signoff.corners import common_points
from irva.signoff.gates import each_gate, median_gate, rms_gate, within_gate
from irva.signoff.liberty_check import check_file, truth_table
from irva.signoff.shipped import (CLASSES, compare_libraries, leakage_by_cell, leakage_verdicts, read_pair,
                                  table_verdicts)
from irva.signoff.spec import SPEC

from kitcells import kind, shipped_cells

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build"
CASES = REPO / "tests" / "cases"
IRVA = REPO / ".venv" / "bin" / "irva"
KIT_CELLS = ["sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_a221oi_1", "sg13g2_xor2_1", "sg13g2_mux2_1",
             "sg13g2_nand3_1", "sg13g2_nor4_1", "sg13g2_buf_8", "sg13g2_inv_1", "sg13g2_nand2_1"]
OWN_CELLS = {"irva_maj3": CASES / "maj3.cdl"}
PROVING = KIT_CELLS + list(OWN_CELLS)
TT = "tt_1p20V_25C"
CONDITIONS = SPEC["conditions"]
EDGES = ("rise", "fall")


def irva(*args) -> subprocess.CompletedProcess:
    return subprocess.run([str(IRVA), *map(str, args)], cwd=REPO, capture_output=True, text=True)


def said(run: subprocess.CompletedProcess) -> str:
    """The last line the command wrote to stderr (its error), or its exit status."""
    lines = run.stderr.strip().splitlines()
    return lines[-1] if lines else f"exit {run.returncode}"


def netlist(cell: str) -> Path:
    return OWN_CELLS.get(cell, open_kit().cdl)


def shipped_path(tag: str) -> Path:
    """The kit's library at a condition of the spec."""
    return open_kit().stdcell / "lib" / CONDITIONS[tag]["shipped"]


def cells_of(lib: Group) -> dict[str, Group]:
    return {c.name: c for c in lib.sub("cell")}


def index_point(table: Group, slew: float, load: float) -> tuple[int, int]:
    """The (index_1, index_2) position nearest to (slew ns, load pF)."""
    i1, i2 = floats(table.cattr("index_1")[0]), floats(table.cattr("index_2")[0])
    return int(np.argmin(np.abs(np.array(i1) - slew))), int(np.argmin(np.abs(np.array(i2) - load)))


# ================================================================ Irva's transient solver

SOLVER_CHECK = REPO / "reports" / "solver_vs_ngspice.txt"
SOLVER_LIBRARY = REPO / "reports" / "solver_library.txt"


def report_section(text: str, cell: str) -> list[str]:
    """The lines of a cell's section of a solver report: from the line that opens with
    `<cell>:` to the next blank line."""
    lines = text.splitlines()
    starts = [k for k, ln in enumerate(lines) if ln.startswith(f"{cell}:")]
    assert len(starts) == 1, f"{len(starts)} sections of {cell}"
    out = []
    for ln in lines[starts[0]:]:
        if not ln.strip():
            break
        out.append(ln)
    return out


def report_verdicts(text: str, cell: str, kinds: tuple[str, ...]) -> dict[str, str]:
    """Each kind's verdict line of the cell's section (`  <cell> <kind>: ...: ok|OVER`); a
    kind without exactly one such line fails, as does a report without a commit named."""
    first = text.splitlines()[0] if text.strip() else ""
    assert re.search(r"\bat \w{7,}\b", first), f"no commit named: {first}"
    section = report_section(text, cell)
    found = {}
    for kind in kinds:
        lines = [ln for ln in section if re.match(rf"^  {re.escape(cell)} {kind}: .*: (ok|OVER)$", ln)]
        assert len(lines) == 1, f"{cell}: {len(lines)} verdict lines of {kind}"
        found[kind] = lines[0]
    return found


def cell_kinds(cell: str) -> tuple[bool, bool]:
    """(whether the cell has hidden-power events, whether it has input pins)."""
    from irva.logic import analyse
    from irva.netlist import read_subckt
    logic = analyse(read_subckt(netlist(cell), cell))
    return bool(logic.hidden), bool(logic.inputs)


def solver_verdicts(cell: str, check_kinds: tuple[str, ...], library_kinds: tuple[str, ...]) -> list[str]:
    """The lines that miss: the cell in `make solver-check`'s report (the solver's transient
    against ngspice at unseen points) and in `make solver-library`'s (the library
    `irva characterize --engine solver` wrote against the ngspice path's, and kept by the
    shipped comparison; OpenSTA reads it clean)."""
    for report, made_by in ((SOLVER_CHECK, "solver-check"), (SOLVER_LIBRARY, "solver-library")):
        assert report.is_file(), f"not built: no `make {made_by}` has written {report.name}"
    check_text = SOLVER_CHECK.read_text()
    check = report_verdicts(check_text, cell, check_kinds)
    refused = refused_edges(check_text, cell)
    library_text = SOLVER_LIBRARY.read_text()
    library = report_verdicts(library_text, cell, library_kinds + ("shipped comparison",))
    read = [ln for ln in library_text.splitlines() if ln.startswith("OpenSTA reads")]
    assert len(read) == 1, "no OpenSTA line in reports/solver_library.txt"
    missed = [ln for ln in [*check.values(), *library.values(), read[0]] if not ln.endswith(": ok")]
    return missed + ([report_section(check_text, cell)[0]] if refused else [])


def refused_edges(text: str, cell: str) -> int:
    """How many edges the solver refused, from the head of the cell's section of the
    solver check's report (`<cell>: N point-edges run, K edge(s) refused by the solver`);
    a head that does not read so fails."""
    head = report_section(text, cell)[0]
    m = re.match(rf"^{re.escape(cell)}: \d+ point-edges run, (\d+) edge\(s\) refused by the solver$", head)
    assert m, f"the head of {cell}'s section does not read: {head}"
    return int(m.group(1))


@pytest.mark.parametrize("cell", PROVING)
def test_solver_transient_at_unseen_points(cell):
    """Delay and transition of every arc and state by the solver against ngspice at
    (slew, load) points no table sampled: worst case within max(5 %, 2 ps); and the cell's
    delay and transition tables by `irva characterize --engine solver` against the ngspice
    path's. Reads the reports of `make solver-check` and `make solver-library`, which run
    the proving set (CI runs nand2_1: tests/test_solver_transient.py, test_solver_engine.py)."""
    missed = solver_verdicts(cell, ("delay", "transition"), ("delay", "transition"))
    assert not missed, missed


@pytest.mark.parametrize("cell", PROVING)
def test_solver_energy_at_unseen_points(cell):
    """Internal energy of every arc and hidden energy of every event by the solver against
    ngspice at unseen points: within 5 % or 0.5 fJ per transition, worst case; and the
    library's internal and hidden power, leakage and pin capacitance against the ngspice
    path's."""
    hidden, _ = cell_kinds(cell)
    missed = solver_verdicts(cell, ("energy",) + (("hidden",) if hidden else ()),
                             ("power", "leakage", "capacitance") + (("hidden",) if hidden else ()))
    assert not missed, missed


SOLVER_SECTION = """{first}

sg13g2_inv_1: 40 point-edges run, 0 edge(s) refused by the solver
  sg13g2_inv_1 delay: worst point 0.05 x the tolerance max(5 %, 0.002 ns) over 40 points: ok
  sg13g2_inv_1 transition: worst point {t} x the tolerance max(5 %, 0.002 ns) over 40 points: {verdict}
  sg13g2_inv_1 energy: worst point 0.1 x the tolerance max(5 %, 0.0005 pJ) over 40 points: ok

"""


@pytest.mark.parametrize("verdict", ["ok", "OVER"])
def test_solver_report_verdicts_read_each_line(verdict):
    text = SOLVER_SECTION.format(first="check: `x` at abc1234, tree clean", t=0.2, verdict=verdict)
    found = report_verdicts(text, "sg13g2_inv_1", ("delay", "transition", "energy"))
    assert found["transition"].endswith(f": {verdict}")
    assert found["delay"].endswith(": ok")


@pytest.mark.parametrize("refused", [0, 1])
def test_solver_report_counts_refused_edges(refused):
    """An edge the solver refused is a miss of its cell, whatever its kinds' lines say."""
    text = SOLVER_SECTION.format(first="check: `x` at abc1234, tree clean", t=0.2, verdict="ok")
    text = text.replace("0 edge(s) refused", f"{refused} edge(s) refused")
    assert refused_edges(text, "sg13g2_inv_1") == refused
    garbled = text.replace("edge(s) refused by the solver", "edges refused")
    with pytest.raises(AssertionError):
        refused_edges(garbled, "sg13g2_inv_1")


@pytest.mark.parametrize("garble", ["no_commit", "no_line", "no_verdict", "no_section", "two_sections"])
def test_solver_report_missing_or_garbled_fails(garble):
    """A report without a commit named, a kind's line missing, a line with no verdict, the
    cell's section missing or given twice: each fails, never a pass."""
    text = SOLVER_SECTION.format(first="check: `x` at abc1234, tree clean", t=0.2, verdict="ok")
    if garble == "no_commit":
        text = text.replace(" at abc1234", "")
    elif garble == "no_line":
        text = "\n".join(ln for ln in text.splitlines() if "transition" not in ln)
    elif garble == "no_verdict":
        text = text.replace("40 points: ok\n  sg13g2_inv_1 energy", "40 points\n  sg13g2_inv_1 energy")
    elif garble == "no_section":
        text = text.replace("sg13g2_inv_1:", "sg13g2_inv_2:")
    else:
        text = text + text.split("\n", 1)[1]
    with pytest.raises(AssertionError):
        report_verdicts(text, "sg13g2_inv_1", ("delay", "transition", "energy"))


# ================================================================ three-state cells

EBUFN = "sg13g2_ebufn_2"


def test_three_state_cells_are_analysed():
    """`irva arcs` on each of the kit's six three-state cells gives the kit's function and
    three_state condition (as Boolean functions) and its timing groups: related pin,
    timing_type (combinational, three_state_enable, three_state_disable) and sense."""
    cells = [c for c in sorted(shipped_cells()) if kind(c) == "tristate"]
    assert len(cells) == 6
    for cell in cells:
        run = irva("arcs", open_kit().cdl, "--cell", cell, "--json")
        assert run.returncode == 0, f"irva arcs {cell}: {said(run)}"
        data = json.loads(run.stdout)
        theirs = shipped_cells()[cell]
        inputs = data["inputs"]
        for pin in (p for p in theirs.sub("pin") if p.attr("direction") == "output"):
            for attr in ("function", "three_state"):
                assert truth_table(data[attr][pin.name], inputs) == truth_table(pin.attr(attr), inputs), cell
            want = {(t.attr("related_pin"), t.attr("timing_type"), t.attr("timing_sense"))
                    for t in pin.sub("timing")}
            got = {(a["related_pin"], a["timing_type"], a["timing_sense"]) for a in data["arcs"]
                   if a["pin"] == pin.name}
            assert got == want, cell


def ebufn_z(lib: Group) -> Group:
    """sg13g2_ebufn_2's three-state output pin Z in a library."""
    cells = cells_of(lib)
    assert EBUFN in cells, f"{EBUFN} is not in library {lib.name}"
    z = cells[EBUFN].one("pin", "Z")
    assert z.attr("three_state"), f"{EBUFN} Z has no three_state"
    return z


def groups_by_type(z: Group) -> dict[tuple[str, str], Group]:
    """A pin's timing groups by (related_pin, timing_type)."""
    groups = {}
    for t in z.sub("timing"):
        assert (t.attr("related_pin"), t.attr("timing_type")) not in groups, "two groups of one arc"
        groups[(t.attr("related_pin"), t.attr("timing_type"))] = t
    return groups


def test_ebufn_2_enable_and_disable_arcs_against_the_kit(merged_liberty):
    """sg13g2_ebufn_2 in the merged library: Z three-state on the kit's condition; A->Z
    combinational, TE_B->Z three_state_enable and three_state_disable with the kit's sense
    and index; per timing_type the median |error| of delay and slew against the kit within
    the shipped comparison's bounds, and of internal power per related pin."""
    bounds = SPEC["shipped"]["plain"]
    zo, zt = ebufn_z(parse(merged_liberty.read_text())), shipped_cells()[EBUFN].one("pin", "Z")
    ours, theirs = groups_by_type(zo), groups_by_type(zt)
    assert truth_table(zo.attr("three_state"), ["A", "TE_B"]) == \
        truth_table(zt.attr("three_state"), ["A", "TE_B"])
    assert set(ours) == set(theirs)
    errors: dict[tuple[str, str], list] = {}
    for key, ref in theirs.items():
        assert ours[key].attr("timing_sense") == ref.attr("timing_sense"), key
        for table in ref.groups:
            mine = ours[key].one(table.type)
            for k in ("index_1", "index_2"):
                assert floats(mine.cattr(k)[0]) == pytest.approx(floats(table.cattr(k)[0]), rel=1e-6), \
                    (key, k)
            kind = next(c for c, tables in CLASSES.items() if table.type in tables)
            errors.setdefault((key[1], kind), []).append(
                np.ravel(np.array(table_values(mine)) / np.array(table_values(table)) - 1))
    for ref in zt.sub("internal_power"):
        mine = [g for g in zo.sub("internal_power") if g.attr("related_pin") == ref.attr("related_pin")]
        assert len(mine) == 1, ref.attr("related_pin")
        for table in ref.groups:
            errors.setdefault((ref.attr("related_pin"), "power"), []).append(
                np.ravel(np.array(table_values(mine[0].one(table.type))) / np.array(table_values(table)) - 1))
    assert {t for t, _ in errors} >= {"three_state_enable", "three_state_disable", "combinational"}
    v = each_gate({f"{t} {k}": median_gate(np.concatenate(e), bounds[k], f"{t} {k}")
                   for (t, k), e in errors.items()}, f"{EBUFN} against the kit")
    assert v.passed, v.text


def swapped_three_state(text: str, swap) -> str:
    """The library text with sg13g2_ebufn_2's TE_B->Z groups edited by `swap`."""
    start = text.index(f"cell ({EBUFN})")
    end = text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else len(text)
    edited = swap(text[start:end])
    assert edited != text[start:end], "the planted fault changed nothing"
    return text[:start] + edited + text[end:]


def enable_for_disable(cell: str) -> str:
    return (cell.replace("three_state_enable", "@@").replace("three_state_disable", "three_state_enable")
            .replace("@@", "three_state_disable"))


def z1_for_z0(cell: str) -> str:
    """cell_rise and cell_fall swapped in the three_state_enable group (Z1 for Z0)."""
    body = re.search(r"timing \(\) \{[^{}]*three_state_enable;.*?\n      \}", cell, re.S)
    assert body, "no three_state_enable group"
    swapped = (body.group(0).replace("cell_rise", "@@").replace("cell_fall", "cell_rise")
               .replace("@@", "cell_fall"))
    return cell.replace(body.group(0), swapped)


@pytest.mark.parametrize("fault", [enable_for_disable, z1_for_z0], ids=lambda f: f.__name__)
def test_three_state_fault_is_caught(fault, merged_liberty, tmp_path):
    """Planted faults in sg13g2_ebufn_2's enable and disable groups: the independent check
    catches each by value."""
    ebufn_z(parse(merged_liberty.read_text()))
    bad = tmp_path / "fault.lib"
    bad.write_text(swapped_three_state(merged_liberty.read_text(), fault))
    checked = independent.check_library(bad, [open_kit().cdl], tmp_path / "runs", [EBUFN])
    caught = [f for f in checked.findings if not f.ok and f.entry in ("cell_rise", "cell_fall")]
    assert caught, "the planted fault passed the independent check"


# ================================================================ MOS corners

SHIPPED_CONDITIONS = [t for t, c in CONDITIONS.items() if "shipped" in c and t != TT]
UNSHIPPED_CONDITIONS = [t for t, c in CONDITIONS.items() if "shipped" not in c]


def corner_library(tag: str) -> Path:
    """The sample library `make` writes at a condition: strictly clean, OpenSTA-clean, at
    the condition's supply and temperature, holding the spec's corner sample."""
    path = BUILD / f"irva_sample_{tag}.lib"
    assert path.is_file(), f"{path.name} is not written"
    assert not check_file(path)
    sta.read_check([path])
    lib, c = parse(path.read_text()), CONDITIONS[tag]
    assert (float(lib.attr("nom_voltage")), float(lib.attr("nom_temperature"))) == (c["vdd"], c["temp"])
    assert set(cells_of(lib)) >= set(SPEC["corner_sample"]["cells"])
    return path


@pytest.mark.parametrize("tag", SHIPPED_CONDITIONS)
def test_corner_library_against_shipped(tag):
    """Each condition against the kit's library of the same process, supply and
    temperature, as the tt library against typ: the median |error| of each arc class, of
    each cell's, of each delay and slew table, and of each cell's leakage states within
    the shipped comparison's bounds."""
    bounds = SPEC["shipped"]["plain"]
    mine, ref = read_pair(corner_library(tag), shipped_path(tag))
    verdicts = [table_verdicts(compare_libraries(mine, ref), bounds),
                leakage_verdicts(leakage_by_cell(mine, ref), bounds["leakage"])]
    assert all(v.passed for v in verdicts), [v.text for v in verdicts]


SINGLE_STAGE = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1"]


@pytest.mark.parametrize("tag", UNSHIPPED_CONDITIONS)
def test_corner_library_without_shipped(tag):
    """No library is shipped at the skewed corners: against Irva's tt library at the same
    supply and temperature, sf (slow nmos, fast pmos) makes every falling output
    transition of the single-stage cells slower and every rising one faster, fs the
    reverse (median ratio over each table)."""
    ours = cells_of(parse(corner_library(tag).read_text()))
    typ = cells_of(parse((BUILD / f"irva_{TT}.lib").read_text()))
    slower = "fall" if CONDITIONS[tag]["process"] == "sf" else "rise"
    for cell in SINGLE_STAGE:
        pairs = zip(ours[cell].one("pin", "Y").sub("timing"), typ[cell].one("pin", "Y").sub("timing"))
        for mine, tt in pairs:
            for edge in EDGES:
                table = f"{edge}_transition"
                ratio = float(np.median(np.divide(*common_points(mine.one(table), tt.one(table)))))
                assert (ratio > 1) == (edge == slower), (cell, mine.attr("related_pin"), table, ratio)


# ================================================================ leakage response surface

SURFACE_SAMPLE = ["sg13g2_nand2_1", "sg13g2_a21oi_1"]


def surface_region() -> tuple[np.ndarray, np.ndarray]:
    """(centre, half-width) of the spec's region in (V, C): its ends are coded +-sqrt(2)."""
    s = SPEC["surface"]
    lo, hi = np.array([s["vdd"][0], s["temp"][0]]), np.array([s["vdd"][1], s["temp"][1]])
    return (lo + hi) / 2, (hi - lo) / 2


def check_points() -> list[tuple[float, float]]:
    """The spec's count of (V, C) points drawn at its seed inside the rotatable circle
    (coded radius below sqrt(2)), none within 0.1 (coded) of a design point."""
    s = SPEC["surface"]
    design = [(a, b) for a in (-1, 1) for b in (-1, 1)] + [(0, 0)] + \
             [(r * np.sqrt(2), 0) for r in (-1, 1)] + [(0, r * np.sqrt(2)) for r in (-1, 1)]
    rng, centre, half = np.random.default_rng(s["seed"]), *surface_region()
    out = []
    while len(out) < s["check_points"]:
        x = rng.uniform(-np.sqrt(2), np.sqrt(2), 2)
        if np.hypot(*x) < np.sqrt(2) and min(np.hypot(*(x - d)) for d in design) > 0.1:
            out.append(tuple(centre + half * x / np.sqrt(2)))
    return out


def surface_at(cell: str, process: str, vdd: float, temp: float, folder: Path) -> dict[str, float]:
    """The fitted surface's leakage_power per state (pW) at (vdd, temp), as `irva surface
    --at --json` prints it."""
    run = irva("surface", netlist(cell), "--cell", cell, "--corner", process, "--out", folder,
               "--at", vdd, temp, "--json")
    assert run.returncode == 0, f"irva surface: {said(run)}"
    data = json.loads(run.stdout)
    return {s["when"]: s["leakage_power"] for s in data["states"]}


def ngspice_leakage(merged: Path, cell: str, process: str, points, folder: Path) -> list[dict[str, float]]:
    """leakage_power per state (pW) at each (vdd, temp), by the independent check's own
    leakage deck."""
    lib = parse(merged.read_text())
    cond = independent.Conditions.of(lib)
    view = independent.CellView.of(lib.one("cell", cell))
    folder.mkdir(parents=True, exist_ok=True)
    base = independent.deck_base(open_kit().name, cond, view, netlist(cell), folder)
    whens = [g.attr("when") for g in view.group.sub("leakage_power")]
    states = tuple(tuple((n, independent.Expr(w).single_state()[n]) for n in view.inputs) for w in whens)
    decks = [independent.LeakageDeck(**{**base, "cond": replace(cond, vdd=v, temp=t,
                                                                mos_section=MOS_CORNERS[process])},
                                     inputs=tuple(view.inputs), states=states, folder=str(folder / f"p{k}"))
             for k, (v, t) in enumerate(points)]
    out = {}
    for deck, res, _ in run_pool(independent.run_leakage_deck, decks):
        out[deck.folder] = {w: p / 1e-12 for w, (p, _) in zip(whens, res)}
    return [out[d.folder] for d in decks]


def surface_verdict(cell: str, process: str, merged: Path, folder: Path):
    """The surface fitted at `process`, applied at tt, against tt ngspice at the check
    points: per state its RMS and its worst relative error within the spec's bounds."""
    s, points = SPEC["surface"], check_points()
    fitted = [surface_at(cell, process, v, t, folder / "surface") for v, t in points]
    reference = ngspice_leakage(merged, cell, "tt", points, folder / "ngspice")
    items = {}
    for when in reference[0]:
        ours, ref = [f[when] for f in fitted], [r[when] for r in reference]
        items[f"{when} RMS"] = rms_gate(np.array(ours) / ref - 1, s["rms"], f"{when} RMS")
        items[f"{when} worst"] = within_gate(ours, ref, s["worst"], 0.0, "pW", f"{when} worst")
    return each_gate(items, f"{cell} surface fitted at {process}")


@pytest.mark.parametrize("cell", SURFACE_SAMPLE)
def test_leakage_surface_off_the_design(cell, merged_liberty, tmp_path):
    """The per-state response surface (central composite rotatable design in supply and
    temperature) against ngspice off the design inside the rotatable circle: per state
    RMS within 5 % and worst within 10 %; at 1.20 V 25 C it gives `irva leakage`'s states."""
    s = SPEC["surface"]
    v = surface_verdict(cell, "tt", merged_liberty, tmp_path)
    assert v.passed, v.text
    at = surface_at(cell, "tt", 1.20, 25.0, tmp_path / "surface")
    run = irva("leakage", netlist(cell), "--cell", cell, "--json", "--runs", tmp_path / "runs")
    assert run.returncode == 0, said(run)
    direct = {x["when"]: x["leakage_power"] for x in json.loads(run.stdout)["states"]}
    assert at == pytest.approx(direct, rel=s["worst"])


def test_fault_ff_surface_applied_as_tt_is_caught(merged_liberty, tmp_path):
    """A planted fault: the surface fitted at mos_ff, applied as tt, fails the check."""
    v = surface_verdict(SURFACE_SAMPLE[0], "ff", merged_liberty, tmp_path)
    assert not v.passed, v.text


# ================================================================ one ngspice session per arc

def test_one_ngspice_session_per_arc_state(merged_liberty):
    """Every (slew, load) point of the kit's grid of an arc and state runs in one ngspice
    session: no cell's characterisation starts more such sessions (one ngspice.out each in
    the run folders `make` leaves) than it writes timing and hidden-power groups, plus one
    for its leakage; and each round of index refinement adds at most two sessions per arc
    state (its candidate lines, and the points where an inserted row and column cross;
    run folders arc<n>_r<round>[x]). The figure it stands for, CPU-seconds per table point,
    is bench/session_cost.py's (test_session_cost_against_one_run_per_point)."""
    over = {}
    for cell in parse(merged_liberty.read_text()).sub("cell"):
        pins = cell.sub("pin")
        groups = sum(len(p.sub("timing")) for p in pins) + 1 + \
            sum(len(p.sub("internal_power")) for p in pins if p.attr("direction") == "input")
        runs = BUILD / "runs" / f"{cell.name}__{TT}"
        found = [p.parent.relative_to(runs).parts[0] for p in runs.rglob("ngspice.out")]
        refining = [f for f in found if re.fullmatch(r"arc\d+_r\d+x?", f)]
        sessions = len(found) - len(refining)
        assert sessions, f"no run folders of {cell.name}"
        if sessions > groups:
            over[cell.name] = f"{sessions} sessions for {groups} groups"
        rounds = {r["arc"]: r for r in json.loads((runs / "refine.json").read_text())}
        allowed = 2 * sum(r["rounds"] * r["states"] for r in rounds.values())
        if len(refining) > allowed:
            over[cell.name] = f"{len(refining)} refinement sessions, over {allowed}"
    assert not over, "; ".join(f"{k}: {v}" for k, v in over.items())


SESSION_COST = REPO / "reports" / "session_cost.txt"


SESSION_KINDS = ("delay", "transition", "internal power", "hidden power", "leakage", "capacitance")


def session_cost_misses(text: str) -> list[str]:
    """What a session-cost report (bench/session_cost.py) misses of spec.toml's [session]:
    a cell of the proving set not run by either side, CPU-s per table point less than
    cpu_ratio times lower, a kind not compared or past its bound (1 in the report's units),
    a group written by one side alone."""
    out = [f"{side} {cell} not run" for cell in PROVING for side in ("old", "new")
           if not re.search(rf"^{side}\s+{cell}\s", text, re.M)]
    cpu = float(re.search(r"CPU-s per table point, old / new: ([\d.]+)", text).group(1))
    if cpu < SPEC["session"]["cpu_ratio"]:
        out.append(f"CPU-s per point {cpu:.3f} times lower (wanted {SPEC['session']['cpu_ratio']})")
    units = {m.group(1): float(m.group(2))
             for m in re.finditer(r"^  (\w[\w ]*?)\s+[\d.]+ %\s+([\d.]+) units", text, re.M)}
    out += [f"{k}: not compared" for k in SESSION_KINDS if k not in units]
    out += [f"{k}: {u:.3f} of the bound" for k, u in units.items() if u > 1]
    if "written by one side alone: 0" not in text:
        out.append("a group written by one side alone")
    return out


def test_session_cost_against_one_run_per_point():
    """The benchmark that runs one ngspice run per table point (the old path) and one
    session per arc and state side by side on the proving set (bench/session_cost.py,
    its report reports/session_cost.txt): CPU-seconds per table point at least
    [session] cpu_ratio times lower, every value of every kind within the spec's share
    of the old path's (in the report's units, 1 is the bound), no group written by one
    side alone, every cell of the proving set run. Speed is a benchmark figure, never a
    timed test: this reads the benchmark's report, whose first line names the commits it
    ran (the row in UNMET.md names the command and the commit that wrote it)."""
    text = SESSION_COST.read_text()
    assert re.search(r"old: \w{7,}, new: .*\(\w{7,}\)", text.splitlines()[0]), text.splitlines()[0]
    misses = session_cost_misses(text)
    assert not misses, "; ".join(misses)


SOLVER_COST = REPO / "reports" / "solver_cost.txt"


def test_solver_cost_against_ngspice():
    """The benchmark of Irva's transient solver against the ngspice path, side by side on
    the proving set (bench/solver_cost.py, its report reports/solver_cost.txt, whose first
    line names the command and the commit that ran it): CPU-seconds per table point at
    least [solver] cpu_ratio times below the ngspice path's. Speed is a benchmark figure,
    never a timed test: this reads the benchmark's report."""
    assert SOLVER_COST.is_file(), "not built: no bench/solver_cost.py has written reports/solver_cost.txt"
    text = SOLVER_COST.read_text()
    assert re.search(r"\bat \w{7,}\b", text.splitlines()[0]), f"no commit named: {text.splitlines()[0]}"
    m = re.search(r"^CPU-s per table point, ngspice / solver: ([\d.]+)$", text, re.M)
    assert m, "no ratio line in reports/solver_cost.txt"
    assert float(m.group(1)) >= SPEC["solver"]["cpu_ratio"], m.group(0)


def _session_report(ratio: float, units: dict[str, float]) -> str:
    """A session-cost report of the proving set with the given ratio and units per kind."""
    rows = [f"{side:4s} {cell:18s} wall 1.0 s  CPU 1.0 s  points 1  CPU-s/point 1.0"
            for cell in PROVING for side in ("old", "new")]
    kinds = [f"  {k:15s}   0.0100 %   {u:.3f} units  at somewhere" for k, u in units.items()]
    return "\n".join(rows + [f"CPU-s per table point, old / new: {ratio:.3f}", ""] + kinds
                      + ["groups or numbers written by one side alone: 0"]) + "\n"


@pytest.mark.parametrize("step", [0.004, 0.01])
@pytest.mark.parametrize("term", ("cpu",) + SESSION_KINDS)
def test_session_cost_gate_just_past_each_term(term, step):
    """Each term of the session-cost gate alone just past its limit (the ratio just under
    cpu_ratio, or one kind just over 1 of its bound, the rest at 0.5) fails the report;
    each just inside passes it."""
    ratio = SPEC["session"]["cpu_ratio"]
    inside = {k: 0.5 for k in SESSION_KINDS}
    assert not session_cost_misses(_session_report(ratio * (1 + step), inside))
    if term == "cpu":
        assert session_cost_misses(_session_report(ratio * (1 - step), inside))
        assert not session_cost_misses(_session_report(ratio, inside))
    else:
        assert session_cost_misses(_session_report(ratio * 2, {**inside, term: 1 + step}))
        assert not session_cost_misses(_session_report(ratio * 2, {**inside, term: 1 - step}))


def test_session_cost_gate_one_cell_missing():
    """A report in which one cell of the proving set was not run by one side fails."""
    text = _session_report(SPEC["session"]["cpu_ratio"] * 2, {k: 0.5 for k in SESSION_KINDS})
    dropped = "\n".join(ln for ln in text.splitlines() if not ln.startswith(f"new  {PROVING[3]} "))
    assert session_cost_misses(dropped) == [f"new {PROVING[3]} not run"]


# ================================================================ bad input

LYING_NETLISTS = {  # case -> (file, cell, words the error must name)
    "duplicate_instance": ("bad_duplicate_instance.cdl", "irva_dup_inv", ["MP0", "line 4", "line 5"]),
    "negative_width": ("bad_param_w_neg.cdl", "irva_bad_inv", ["MN0", "w"]),
    "zero_length": ("bad_param_l_zero.cdl", "irva_bad_inv", ["MN0", "l"]),
    "zero_fingers": ("bad_param_ng_zero.cdl", "irva_bad_inv", ["MN0", "ng"]),
    "zero_multiplier": ("bad_param_m_zero.cdl", "irva_bad_inv", ["MN0", "m"]),
    "duplicate_subckt": ("bad_duplicate_subckt.cdl", "irva_twice_inv", ["line 2", "line 8"]),
    "rails_shorted": ("bad_rails_shorted.cdl", "irva_short_inv", ["MN2", "VDD", "VSS"]),
}


def refused(run: subprocess.CompletedProcess, cell: str, steps: str) -> str:
    """The error line of a command that must refuse: exit 2, no traceback, the cell and
    the step named. Returns its message."""
    assert "Traceback" not in run.stderr, f"a traceback: {said(run)}"
    assert run.returncode == 2, f"exit {run.returncode}: {said(run)}"
    m = re.fullmatch(rf"irva: error: {re.escape(cell)}: ({steps}): (.+)", said(run))
    assert m, said(run)
    return m.group(2)


@pytest.mark.parametrize("case", sorted(LYING_NETLISTS))
def test_netlist_that_lies_is_refused(case):
    """A netlist that lies (tests/cases/bad_*.cdl) is refused by `irva arcs`, naming the
    cell, the step and the offending device, parameter or lines."""
    name, cell, words = LYING_NETLISTS[case]
    message = refused(irva("arcs", CASES / name, "--cell", cell), cell, "netlist|logic")
    missing = [w for w in words if not re.search(rf"\b{re.escape(w)}\b", message)]
    assert not missing, f"{message!r} does not name {missing}"


# conditions the kit ships no library at: the argument's supply and temperature, the
# typ header's units, thresholds and templates
UNSHIPPED_CONDITIONS = [("1.0", "25", "tt_1p00V_25C"), ("1.08", "125", "tt_1p08V_125C"),
                        ("1.2", "74.85", "tt_1p20V_74p85C")]


@pytest.mark.parametrize("vdd,temp,tag", UNSHIPPED_CONDITIONS)
def test_supply_inside_the_models_range_characterises(vdd, temp, tag, tmp_path):
    """A condition the kit ships no library at: characterised, the header's units,
    thresholds, derate and templates the kit's typ ones, the conditions the arguments',
    read clean by OpenSTA."""
    run = irva("characterize", open_kit().cdl, "--cell", "sg13g2_inv_1", "--vdd", vdd, "--temp", temp,
               "--out", tmp_path, "--runs", tmp_path / "runs")
    assert run.returncode == 0, said(run)
    path = tmp_path / f"sg13g2_inv_1__{tag}.lib"
    lib = parse(path.read_text())
    assert (float(lib.attr("nom_voltage")), float(lib.attr("nom_temperature"))) == (float(vdd), float(temp))
    conditions = lib.one("operating_conditions", f"irva_{tag}")
    assert (float(conditions.attr("voltage")), float(conditions.attr("temperature"))) == (float(vdd), float(temp))
    typ = parse(open_kit().shipped_liberty(corner("tt", 1.20, 25.0)).read_text())
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "slew_derate_from_library",
                "input_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_upper_threshold_pct_fall"):
        assert lib.attr(key) == typ.attr(key), key
    templates = {g.name: (g.cattr("index_1"), g.cattr("index_2")) for g in typ.groups
                 if g.type in ("lu_table_template", "power_lut_template")}
    ours = {g.name: (g.cattr("index_1"), g.cattr("index_2")) for g in lib.groups
            if g.type in ("lu_table_template", "power_lut_template")}
    assert ours and ours == {name: templates.get(name) for name in ours}  # the typ ones it uses
    assert not check_file(path)
    sta.read_check([path])


@pytest.mark.parametrize("vdd", ["5", "1.66", "0", "-1"])
def test_supply_outside_the_models_range_is_refused(vdd, tmp_path):
    """An error naming the cell, its step and the models' range of supply (above its
    first voltage, at most its second; the argument outside it), exit 2."""
    message = refused(irva("characterize", open_kit().cdl, "--cell", "sg13g2_inv_1", "--vdd", vdd,
                           "--out", tmp_path, "--runs", tmp_path / "runs"), "sg13g2_inv_1", r"\w+")
    m = re.search(r"outside the models' range of ([\d.]+) to ([\d.]+) V", message)
    assert m, message
    assert not float(m.group(1)) < float(vdd) <= float(m.group(2)), message


def test_out_naming_a_file_is_refused(tmp_path):
    """`--out` naming an existing file: an error naming the cell and the output step; the
    file is kept as it was."""
    existing = tmp_path / "taken"
    existing.write_text("kept\n")
    refused(irva("characterize", open_kit().cdl, "--cell", "sg13g2_inv_1", "--scope", "leakage",
                 "--out", existing, "--runs", tmp_path / "runs"), "sg13g2_inv_1", "output")
    assert existing.read_text() == "kept\n"


# ================================================================ every state a group admits

def admitted_sides(view, related: str, pin: str | None, when: str | None) -> list[dict[str, int]]:
    """Every side-input state a group stands for: those its `when` admits in which its arc
    happens (the related pin moves `pin`), or, for hidden power (`pin` None), in which the
    edge moves no output."""
    out = []
    for side in view.sides(related):
        if when and not independent.Expr(when)(side):
            continue
        moves = [o for o in view.outputs if view.sensitises(related, o, side)]
        if (pin in moves) if pin else not moves:
            out.append(side)
    return out


def edge_deck(lib_path: Path, cell: str, related: str, sides, slew: float, load: float,
              hidden: bool, folder: Path) -> independent.EdgeDeck:
    """One independent deck: each side state and input edge its own copy of the cell,
    from its DC operating point (the copy of one edge starts in the other's end state)."""
    lib = parse(lib_path.read_text())
    view = independent.CellView.of(lib.one("cell", cell))
    folder.mkdir(parents=True, exist_ok=True)
    loads = independent.delay_template_loads(lib)
    states = "_".join(f"{k}{v}" for s in sides for k, v in s.items())
    return independent.EdgeDeck(
        **independent.deck_base(open_kit().name, independent.Conditions.of(lib), view, netlist(cell), folder),
        edges=tuple(independent.Edge(related, tuple(s.items()), e, slew, load)
                    for s in sides for e in EDGES),
        drive=min(independent.output_drive(view, o, loads) for o in view.outputs), hidden=hidden,
        folder=str(folder / f"{related}_{slew:g}_{load:g}_{states}"))


ADMITTED_ARCS = [("sg13g2_mux2_1", "A0", "X"), ("sg13g2_mux2_1", "A1", "X")]
ADMITTED_POINTS = [(0, 0), (3, 3), (-1, 0)]


@pytest.mark.parametrize("cell,related,pin", ADMITTED_ARCS, ids=lambda x: x)
def test_timing_group_is_the_worst_of_its_states(cell, related, pin, merged_liberty, tmp_path):
    """A timing group's delay and transition are the worst of every state it admits
    (mux2_1 A0->X and A1->X, unconditional: the other data input decides nothing but
    moves the numbers), each state its own independent run from DC: within 0.5 %."""
    tol = SPEC["independent"]
    lib = parse(merged_liberty.read_text())
    view = independent.CellView.of(lib.one("cell", cell))
    group = next(g for g in view.pin(pin).sub("timing") if g.attr("related_pin") == related)
    sides = admitted_sides(view, related, pin, group.attr("when"))
    table = group.one("cell_rise")
    i1, i2 = floats(table.cattr("index_1")[0]), floats(table.cattr("index_2")[0])
    decks = [edge_deck(merged_liberty, cell, related, sides, i1[i], i2[j], False, tmp_path)
             for i, j in ADMITTED_POINTS]
    cond = independent.Conditions.of(lib)
    items = {}
    for deck, results, _ in run_pool(independent.run_edge_deck, decks):
        i, j = i1.index(deck.edges[0].slew), i2.index(deck.edges[0].load)
        for key, names in (("delay", ("cell_rise", "cell_fall")),
                           ("transition", ("rise_transition", "fall_transition"))):
            for out_edge, name in zip(EDGES, names):
                worst = max(getattr(r, key)[pin] for r in results if r.moved[pin] == out_edge) / cond.time
                what = f"{name} ({i}, {j}) against the worst of {len(sides)} states"
                items[what] = within_gate(table_values(group.one(name))[i][j], worst, tol[key], 0.0, "ns",
                                          what)
    v = each_gate(items, f"{cell} {related}->{pin}")
    assert v.passed, v.text


@pytest.mark.parametrize("pin", ["S", "A0", "A1"])
def test_pin_group_is_the_mean_of_its_states(pin, merged_liberty, tmp_path):
    """Every pin-level group of mux2_1's pin is the mean of every state it stands for,
    each state its own independent run from DC: a hidden-power group's, the states its
    `when` admits in which the edge moves no output (A0 when S: A1 low and A1 high); S's
    input-stage group's (`when` A0 != A1, where S moves X), the states in which S moves no
    output (the stage's energy is taken from them): within 2 % or 0.1 fJ."""
    tol, cell = SPEC["independent"], "sg13g2_mux2_1"
    lib = parse(merged_liberty.read_text())
    cond = independent.Conditions.of(lib)
    view = independent.CellView.of(lib.one("cell", cell))
    load = independent.hidden_load(view)
    items = {}
    for n, g in enumerate(view.pin(pin).sub("internal_power")):
        sides = admitted_sides(view, pin, None, g.attr("when")) or admitted_sides(view, pin, None, None)
        slews = floats(g.one("rise_power").cattr("index_1")[0])
        decks = [edge_deck(merged_liberty, cell, pin, sides, slews[i], load, True, tmp_path / f"group{n}")
                 for i in SPEC["independent"]["hidden_points"]]
        for deck, results, _ in run_pool(independent.run_edge_deck, decks):
            i = slews.index(deck.edges[0].slew)
            for in_edge in EDGES:
                mean = np.mean([r.e_supply for e, r in zip(deck.edges, results)
                                if e.in_edge == in_edge]) / cond.energy
                what = (f"{pin} when {g.attr('when') or '(any)'} {in_edge}_power slew {slews[i]:g} against "
                        f"the mean of {len(sides)} states")
                items[what] = within_gate(table_values(g.one(f"{in_edge}_power"))[0][i], mean,
                                          tol["hidden_power"], tol["hidden_power_abs"], "pJ", what)
    v = each_gate(items, f"{cell} {pin} hidden power")
    assert v.passed, v.text


def settled_energy(deck: independent.EdgeDeck) -> list[independent.EdgeResult]:
    """Each edge of the deck over a window long enough that every output ends within the
    spec's share of VDD of its rail (the first of the check's windows, grown by its
    factor, within its count of retries and three more)."""
    kit, c, settle = open_kit(deck.kit), deck.cond, SPEC["admitted_states"]["settle"]
    growth, retries = SPEC["independent"]["window"]["growth"], SPEC["independent"]["window"]["retries"]
    for n in range(retries + 4):
        window = independent.first_window(deck) * growth ** n
        text, vectors, t0 = independent.render_edge_deck(deck, window)
        ngspice.run(text, Path(deck.folder), kit, deck.cell, "settled reference")
        waves = independent.read_waves(Path(deck.folder) / "waves.txt", vectors).until(t0 + window)
        ends = [waves[f"v(o{k}_{o})"][-1] for k in range(len(deck.edges)) for o in deck.outputs]
        if all(min(v, c.vdd - v) < settle * c.vdd for v in ends):
            return [independent.measure_edge(deck, k, waves, t0, window)[0] for k in range(len(deck.edges))]
    raise AssertionError(f"{deck.cell}: outputs not within {settle} of VDD after {n + 1} windows")


CHARGING_TAIL = [("sg13g2_nor4_1", "B", "Y", 1.263, 0.18), ("sg13g2_a221oi_1", "C1", "Y", 0.641, 0.3)]


@pytest.mark.parametrize("cell,related,pin,slew,load", CHARGING_TAIL, ids=lambda x: str(x))
def test_internal_energy_keeps_its_charging_tail(cell, related, pin, slew, load, merged_liberty, tmp_path):
    """rise_power at a slow, heavy point (the mean of the group's states) against a deck
    that lets every output settle to 1e-4 of VDD: within 2 %."""
    tol = SPEC["independent"]
    lib = parse(merged_liberty.read_text())
    cond = independent.Conditions.of(lib)
    view = independent.CellView.of(lib.one("cell", cell))
    group = next(g for g in view.pin(pin).sub("internal_power")
                 if g.attr("related_pin") == related and not g.attr("when"))
    table = group.one("rise_power")
    i, j = index_point(table, slew, load)
    s, c = floats(table.cattr("index_1")[0])[i], floats(table.cattr("index_2")[0])[j]
    decks = [edge_deck(merged_liberty, cell, related, [side], s, c, False, tmp_path)
             for side in admitted_sides(view, related, pin, None)]
    e_load = 0.5 * c * cond.cap * cond.vdd ** 2
    # what the window measured alone: the settled reference counts no charge after it
    mean = np.mean([(r.e_supply - r.e_rest - e_load) / cond.energy
                    for results in run_pool(settled_energy, decks) for r in results if r.moved[pin] == "rise"])
    v = within_gate(table_values(table)[i][j], mean, tol["power"], 0.0, "pJ",
                    f"{cell} {related}->{pin} rise_power at {s:g} ns, {c:g} pF against the settled "
                    "states' mean")
    assert v.passed, v.text


def test_leakage_by_newton_on_every_combinational_kit_cell(tmp_path):
    """leakage_power of every state of all 52 combinational kit cells at tt 1.20 V 25 C by
    Newton (a transient-op fallback is an error, never a value): `irva characterize
    --scope leakage` succeeds on each."""
    cells = [c for c in sorted(shipped_cells()) if kind(c) == "combinational"]
    assert len(cells) == 52
    cdl = open_kit().cdl

    def leakage(cell):
        return cell, irva("characterize", cdl, "--cell", cell, "--scope", "leakage", "--out", tmp_path,
                          "--runs", tmp_path / "runs")

    with ThreadPoolExecutor(pool_size()) as pool:
        for cell, run in pool.map(leakage, cells):
            if run.returncode:
                pool.shutdown(cancel_futures=True)
                pytest.fail(f"{cell}: {said(run)}")
