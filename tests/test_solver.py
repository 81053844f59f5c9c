"""Irva's own device tables and DC solver: the tables against direct ngspice off their
grid, the cache, and leakage per state against ngspice at 298.15 K, 348 K and 373 K."""
from __future__ import annotations

import dataclasses
import json
import os
import subprocess
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from faultpatch import patched_module
from irva.errors import IrvaError
from irva.kit import corner, open_kit
from irva.leakage import cell_leakage
from irva.liberty_parse import parse
from irva.logic import analyse
from irva.netlist import read_subckt
from irva.signoff.devices import (check_capacitances, check_currents, direct_capacitances,
                                  leakage_gate, leakage_verdict, library_leakage, off_cap_grid_points,
                                  transient_capacitances)
from irva.solver.dc import operating_points
from irva.solver.device import DeviceModel
from irva.signoff.gates import misses
from irva.signoff.spec import SPEC
from irva.solver.flavours import check_grid, reference_geometry
from irva.solver.tables import (CAP_FREQUENCY, CAP_VECTORS, FLAVOURS, MARGIN_ABOVE, MARGIN_BELOW, TEMPS,
                               DeviceTables, cell_tables, device_tables, geometries, read_caps)

REPO = Path(__file__).resolve().parents[1]
CACHE = REPO / "build" / "devices"
IRVA = REPO / ".venv" / "bin" / "irva"
KIT_CELLS = ["sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_a221oi_1", "sg13g2_xor2_1",
             "sg13g2_mux2_1", "sg13g2_nand3_1", "sg13g2_nor4_1", "sg13g2_buf_8", "sg13g2_inv_1",
             "sg13g2_nand2_1"]
OWN_CELLS = {"irva_maj3": REPO / "tests" / "cases" / "maj3.cdl"}
CELLS = KIT_CELLS + list(OWN_CELLS)
LIBRARIES = {25.0: "irva_tt_1p20V_25C.lib", 74.85: "irva_tt_1p20V_74p85C_leakage.lib",
             99.85: "irva_tt_1p20V_99p85C_leakage.lib"}
VDD = 1.2


def netlist(cell: str) -> Path:
    return OWN_CELLS.get(cell, open_kit().cdl)


@lru_cache(maxsize=None)
def subckt(cell: str):
    return read_subckt(netlist(cell), cell)


@lru_cache(maxsize=None)
def tables():
    got, _ = cell_tables(open_kit(), "mos_tt", [subckt(c) for c in CELLS], cache=CACHE)
    return got


@lru_cache(maxsize=None)
def library(temp: float):
    path = REPO / "build" / LIBRARIES[temp]
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make` first")
    return parse(path.read_text())


def solver_leakage(cell: str, temp: float, built=None, model=DeviceModel) -> dict[str, float]:
    """The solver's leakage_power per `when`, pW, on `built` tables (the proving set's
    unless given) through `model` (DeviceModel unless given: a planted fault hands its
    patched copy)."""
    sub = subckt(cell)
    built = built or tables()
    models = {g: model(built[g], temp) for g in geometries(sub)}
    return {p.state.when: p.leakage_power / 1e-12
            for p in operating_points(sub, analyse(sub), models, VDD)}


GEOMETRY_KEYS = sorted({g.key for c in CELLS for g in geometries(subckt(c))})


# ---------------------------------------------------------------- tables

def test_second_run_builds_nothing(tmp_path):
    """The cache: inv_1's two geometries built once, then found, not built again, every
    file untouched. The current tables alone (caps=False, a fifth of the cost): the same
    cache rule keeps the capacitance tables, which `make` builds and
    test_devices_command_finds_every_table_cached finds cached."""
    kit = open_kit()
    sub = subckt("sg13g2_inv_1")
    first, built = cell_tables(kit, "mos_tt", [sub], cache=tmp_path, caps=False)
    assert built == 2 == len(first)
    files = {p: p.stat().st_mtime_ns for p in tmp_path.glob("*.npz")}
    assert len(files) == 2
    again, built = cell_tables(kit, "mos_tt", [sub], cache=tmp_path, caps=False)
    assert built == 0
    assert {p: p.stat().st_mtime_ns for p in tmp_path.glob("*.npz")} == files
    assert not list((tmp_path / "runs").iterdir())  # no raw file is kept
    for g, t in again.items():
        assert np.array_equal(t.forward, first[g].forward)


def test_devices_command_finds_every_table_cached():
    """`make` built the proving set's tables: `irva devices` builds nothing more."""
    args = [str(IRVA), "devices", str(open_kit().cdl)] + [a for c in KIT_CELLS for a in ("--cell", c)]
    out = subprocess.run(args, cwd=REPO, capture_output=True, text=True, check=True).stdout
    assert out.strip().endswith(f"0 built, {out.count(chr(10)) - 1} from the cache (build/devices)"), out


def test_geometry_key_is_normalised():
    from irva.netlist import Mosfet
    from irva.solver.tables import geometry
    a = Mosfet("M1", "nmos", "d", "g", "s", "b", "sg13_lv_nmos", 300e-9, 0.13e-6)
    b = Mosfet("M2", "nmos", "d", "g", "s", "b", "sg13_lv_nmos", 0.3e-6 * (1 + 1e-15), 130.0e-9, m=4)
    assert geometry(a) == geometry(b) and geometry(a).key == "sg13_lv_nmos_w300n_l130n_ng1"


@pytest.mark.parametrize("temp", TEMPS)
@pytest.mark.parametrize("key", GEOMETRY_KEYS)
def test_table_currents_against_direct_ngspice(key, temp, tmp_path):
    t = next(x for g, x in tables().items() if g.key == key)
    verdict, _ = check_currents(open_kit(), t, temp, tmp_path)
    assert verdict.passed, verdict.text


@pytest.mark.parametrize("key", GEOMETRY_KEYS)
def test_table_capacitances_against_direct_ngspice(key, tmp_path):
    t = next(x for g, x in tables().items() if g.key == key)
    verdict, _ = check_capacitances(open_kit(), t, tmp_path)
    assert verdict.passed, verdict.text


@pytest.mark.parametrize("key", ["sg13_lv_nmos_w740n_l130n_ng1", "sg13_lv_pmos_w1120n_l130n_ng1",
                                 "sg13_lv_nmos_w5920n_l130n_ng8"])
def test_capacitance_by_ac_is_what_a_transient_moves(key, tmp_path):
    """The tables' (and the check's) `.ac` against the charge a transient step moves:
    the op-point capacitances would miss by 15 % in the d and s rows."""
    t = next(x for g, x in tables().items() if g.key == key)
    points = off_cap_grid_points(t, 4, 7)
    ac = direct_capacitances(open_kit(), t, points, tmp_path / "ac")
    for k, p in enumerate(points):
        moved = transient_capacitances(open_kit(), t, p, tmp_path / f"tran{k}")
        assert np.abs(moved - ac[k]).max() < 1e-3 * np.abs(ac[k]).max(), (p, moved, ac[k])


def test_unknown_temperature_is_refused():
    t = next(iter(tables().values()))
    with pytest.raises(Exception, match="no tables at 50 C"):
        DeviceModel(t, 50.0)


def test_caps_file_read_back_in_its_order(tmp_path):
    """Each point's 12 printed currents, column k then row j, give C[j][k] =
    -imag / (2 pi f) at that point's (vg, vd, vs)."""
    n = 2
    imag = np.arange(n ** 3 * len(CAP_VECTORS), dtype=float).reshape(n ** 3, -1) * 1e-12
    lines = [f"{v} = 0.0,{imag[p, k]:.12e}" for p in range(n ** 3) for k, v in enumerate(CAP_VECTORS)]
    (tmp_path / "caps.txt").write_text("\n".join(["Doing analysis", *lines, ""]))
    c = read_caps(tmp_path / "caps.txt", n, "geo")
    point = 5  # (vg, vd, vs) = (1, 0, 1): vs varies fastest
    for j, row in enumerate("dgsb"):
        for k, col in enumerate("dgs"):
            want = -imag[point, CAP_VECTORS.index(f"i(vc{col}_{row})")] / (2 * np.pi * CAP_FREQUENCY)
            assert c[j, k, 1, 0, 1] == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("damage", ["cut short", "out of order"])
def test_caps_file_damaged_is_an_error(tmp_path, damage):
    """A session that died mid-table, or printed out of order: an error naming the
    geometry, never a partial table."""
    lines = [f"{v} = 0.0,1e-9" for v in CAP_VECTORS] * 8
    lines = lines[:-1] if damage == "cut short" else lines[1:] + lines[:1]
    (tmp_path / "caps.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(IrvaError, match=r"geo: device tables: .* expected 8 points of 12"):
        read_caps(tmp_path / "caps.txt", 2, "geo")


@pytest.mark.parametrize("damage,named", [
    ("a value not a number", "line 8: '{v} = 0.0,garbled' is not a printed current"),
    ("a value missing", "line 8: '{v} = 0.0,' is not a printed current"),
    ("NaN", "line 8: '{v} = 0.0,nan' is not a printed current"),
    ("the file missing", "no currents printed (the file is missing)"),
])
def test_caps_file_garbled_is_an_error(tmp_path, damage, named):
    """Garbles its input (a stand-in for a caps file ngspice wrote garbled): one printed
    current's value not a number, missing or NaN, or no file at all: an error naming the
    geometry, the step and the line, never a table with a hole or a NaN in it."""
    lines = [f"{v} = 0.0,1e-9" for v in CAP_VECTORS] * 8
    path = tmp_path / "caps.txt"
    path.write_text("\n".join(["Doing analysis", *lines, ""]))
    assert read_caps(path, 2, "geo").shape == (4, 3, 2, 2, 2)  # untouched, it reads
    garbled = {"a value not a number": "garbled", "a value missing": "", "NaN": "nan"}
    if damage == "the file missing":
        path.unlink()
    else:
        lines[6] = f"{CAP_VECTORS[6]} = 0.0,{garbled[damage]}"
        path.write_text("\n".join(["Doing analysis", *lines, ""]))
    with pytest.raises(IrvaError) as e:
        read_caps(path, 2, "geo")
    assert (e.value.cell, e.value.step) == ("geo", "device tables"), e.value
    assert named.format(v=CAP_VECTORS[6]) in e.value.message, e.value.message


@pytest.mark.parametrize("damage,named", [
    ("a value not a number", "line {n}: 'i(vg) = garbled' is not a printed current"),
    ("NaN", "line {n}: 'i(vg) = nan' is not a printed current"),
    ("a line missing", "line {n}: i(vs) where point 1's i(vg) is due"),
    ("out of order", "line {n}: i(vs) where point 1's i(vg) is due"),
    ("the last line missing", "5 currents printed for 2 points"),
])
def test_printed_device_currents_garbled_is_an_error(tmp_path, monkeypatch, damage, named):
    """Garbles its input: the device check's direct run (two points of inv_1's nmos at
    25 C), its output garbled after ngspice wrote it (a stand-in for a garbled print):
    a current's value not a number or NaN, its line missing or out of order, or the last
    one missing: an error naming the geometry, the step and the line."""
    from irva.signoff import devices

    t = next(x for g, x in tables().items() if g.key == "sg13_lv_nmos_w740n_l130n_ng1")
    points = devices.off_grid_points(t, 2, 7)
    untouched = devices.direct_currents(open_kit(), t, 25.0, points, tmp_path / "clean")
    assert untouched.shape == (2, 3) and np.all(np.isfinite(untouched))
    real, at = devices.ngspice.run, {}

    def run(*args, **kw):
        lines = real(*args, **kw).splitlines()
        printed = [k for k, ln in enumerate(lines) if ln.lstrip().startswith("i(")]
        vg = printed[4]  # point 1's i(vg)
        at["n"] = vg + 1
        if damage in ("a value not a number", "NaN"):
            lines[vg] = "i(vg) = " + ("garbled" if damage != "NaN" else "nan")
        elif damage == "a line missing":
            del lines[vg]
        elif damage == "out of order":
            lines[vg], lines[printed[5]] = lines[printed[5]], lines[vg]
        else:
            del lines[printed[-1]]
        return "\n".join(lines) + "\n"
    monkeypatch.setattr(devices.ngspice, "run", run)
    with pytest.raises(IrvaError) as e:
        devices.direct_currents(open_kit(), t, 25.0, points, tmp_path / "garbled")
    assert (e.value.cell, e.value.step) == (t.geometry.key, "device check at 25 C"), e.value
    assert named.format(n=at["n"]) in e.value.message, e.value.message


def test_currents_only_tables_have_no_capacitance():
    """The flavours' reference tables hold currents only: asking them for a capacitance
    is an error, never a zero."""
    t = dataclasses.replace(next(iter(tables().values())), caps=None)
    with pytest.raises(IrvaError, match="currents only"):
        DeviceModel(t, 25.0).capacitances(0.6, 1.2, 0.0)


# ---------------------------------------------------------------- leakage

@pytest.mark.parametrize("temp", TEMPS)
@pytest.mark.parametrize("cell", CELLS)
def test_solver_leakage_against_ngspice(cell, temp):
    ngspice = library_leakage(library(temp), cell)
    ours = solver_leakage(cell, temp)
    assert set(ours) == set(ngspice)
    whens = sorted(ngspice)
    verdict = leakage_verdict({(cell, temp): ([ours[w] for w in whens], [ngspice[w] for w in whens])}, VDD)
    assert verdict.passed, verdict.text


# The fault's figures at 373 K, per cell: ours / ngspice of its lowest state and of its
# highest (every state lies in between: below 1, outside the bound)
COLD_RATIOS = {
    "solver_device_reads_25C_at_every_temperature": {
        "sg13g2_a21oi_1": (0.057, 0.128),
        "sg13g2_o21ai_1": (0.064, 0.205),
        "sg13g2_a221oi_1": (0.055, 0.225),
        "sg13g2_xor2_1": (0.065, 0.083),
        "sg13g2_mux2_1": (0.064, 0.083),
        "sg13g2_nand3_1": (0.056, 0.418),
        "sg13g2_nor4_1": (0.052, 0.304),
        "sg13g2_buf_8": (0.059, 0.065),
        "sg13g2_inv_1": (0.056, 0.074),
        "sg13g2_nand2_1": (0.056, 0.261),
        "irva_maj3": (0.069, 0.101),
    },
    "solver_tables_swept_at_27C": {
        "sg13g2_a21oi_1": (0.061, 0.133),
        "sg13g2_o21ai_1": (0.068, 0.210),
        "sg13g2_a221oi_1": (0.059, 0.229),
        "sg13g2_xor2_1": (0.069, 0.087),
        "sg13g2_mux2_1": (0.068, 0.088),
        "sg13g2_nand3_1": (0.061, 0.424),
        "sg13g2_nor4_1": (0.056, 0.309),
        "sg13g2_buf_8": (0.063, 0.069),
        "sg13g2_inv_1": (0.061, 0.078),
        "sg13g2_nand2_1": (0.061, 0.266),
        "irva_maj3": (0.073, 0.105),
    },
}
# the state least off, in units of the bound (max(5 %, 5 pA x VDD)): nand3_1 with every
# input low, the state whose leakage grows least with temperature
COLD_LEAST_MISS = {"solver_device_reads_25C_at_every_temperature": 11.64, "solver_tables_swept_at_27C": 11.52}


def cold_solve(patch: str, tmp_path: Path, monkeypatch) -> dict[str, dict[str, float]]:
    """{cell: {when: leakage_power, pW}} of every cell solved at 373 K with the planted
    fault `patch` in place: a copy of solver/device.py whose models read 25 C whatever
    they are asked for, or a copy of solver/tables.py whose sweeps run at 27 C (the
    tables it builds, currents only at 99.85 C, go to a cache of the test's own)."""
    module = patched_module(patch, tmp_path, monkeypatch)
    if patch == "solver_device_reads_25C_at_every_temperature":
        return {c: solver_leakage(c, 99.85, model=module.DeviceModel) for c in CELLS}
    built, count = module.cell_tables(open_kit(), "mos_tt", [subckt(c) for c in CELLS], temps=(99.85,),
                                      cache=tmp_path / "devices", caps=False)
    assert count == len(GEOMETRY_KEYS) and "option temp=27" in module.iv_sweep_lines(
        next(iter(built)), (99.85,))[0]
    ours = {g.key: g for c in CELLS for g in geometries(subckt(c))}  # the copy's Geometry is its own class
    built = {ours[g.key]: t for g, t in built.items()}
    return {c: solver_leakage(c, 99.85, built) for c in CELLS}


@pytest.mark.parametrize("patch", ["solver_device_reads_25C_at_every_temperature", "solver_tables_swept_at_27C"])
def test_fault_room_temperature_tables_into_373K_is_caught(patch, tmp_path, monkeypatch):
    """The specification's planted fault: room-temperature device tables in a 373 K
    solve (tests/faults/solver_device_reads_25C_at_every_temperature.patch, the proving
    set's own tables read at 25 C; tests/faults/solver_tables_swept_at_27C.patch, tables
    swept at 27 C and filed under 99.85 C). Cold devices leak less: every state of every
    cell lies below ngspice's leakage at 373 K and outside the bound, by the figures
    below."""
    cold = cold_solve(patch, tmp_path, monkeypatch)
    nearest = []
    for cell in CELLS:
        ngspice = library_leakage(library(99.85), cell)
        whens = sorted(ngspice)
        assert set(cold[cell]) == set(ngspice), cell
        ours = np.array([cold[cell][w] for w in whens])
        theirs = np.array([ngspice[w] for w in whens])
        verdict = leakage_gate(ours, theirs, VDD, cell)
        miss = misses(ours, theirs, SPEC["solver"]["leakage_rel"],
                      SPEC["solver"]["leakage_abs_current"] * VDD / 1e-12)
        ratio = ours / theirs
        assert not verdict.passed, verdict.text
        assert (ratio < 1).all(), (cell, dict(zip(whens, ratio)))  # the sense: too little leakage
        assert (miss > 1).all(), (cell, dict(zip(whens, miss)))  # every state outside the bound
        lo, hi = COLD_RATIOS[patch][cell]
        assert (ratio.min(), ratio.max()) == (pytest.approx(lo, abs=0.0015), pytest.approx(hi, abs=0.0015)), \
            (cell, dict(zip(whens, ratio)))
        k = int(miss.argmin())
        nearest.append((float(miss[k]), cell, whens[k]))
    assert min(nearest) == (pytest.approx(COLD_LEAST_MISS[patch], abs=0.02), "sg13g2_nand3_1", "!A&!B&!C&Y")


@pytest.mark.parametrize("engine", ["ngspice", "solver"])
@pytest.mark.parametrize("cell", CELLS)
def test_leakage_command_answers(cell, engine, tmp_path):
    args = [str(IRVA), "leakage", str(netlist(cell)), "--cell", cell, "--engine", engine,
            "--temp", "99.85", "--json", "--runs", str(tmp_path), "--cache", str(CACHE)]
    data = json.loads(subprocess.run(args, cwd=REPO, capture_output=True, text=True,
                                     check=True).stdout)
    assert (data["cell"], data["temp"], data["engine"]) == (cell, 99.85, engine)
    written = library_leakage(library(99.85), cell)
    got = {s["when"]: s["leakage_power"] for s in data["states"]}
    assert set(got) == set(written)
    assert data["cell_leakage_power"] == pytest.approx(np.mean(list(got.values())))
    if engine == "ngspice":  # the same deck that wrote the library
        assert got == pytest.approx(written, rel=1e-5)  # the library writes 6 digits


def test_hot_libraries_hold_leakage_only():
    for temp in TEMPS[1:]:
        lib = library(temp)
        assert float(lib.attr("nom_temperature")) == temp
        for cell in lib.sub("cell"):
            n_inputs = sum(p.attr("direction") == "input" for p in cell.sub("pin"))
            assert len(cell.sub("leakage_power")) == 2 ** n_inputs, cell.name
            assert not [g for p in cell.sub("pin") for g in p.groups if g.type in
                        ("timing", "internal_power")], cell.name


def test_leakage_grows_with_temperature():
    for cell in CELLS:
        means = [np.mean(list(library_leakage(library(t), cell).values())) for t in TEMPS]
        assert means[0] < means[1] < means[2], (cell, means)


# ---------------------------------------------------------------- every condition

CONDITIONS = {tag: c for tag, c in SPEC["conditions"].items() if tag != "tt_1p20V_25C"}
CORNER_SAMPLE = SPEC["corner_sample"]["cells"]


@lru_cache(maxsize=None)
def condition_tables(tag: str):
    """The corner sample's device tables at a condition: its MOS section, currents only at
    its temperature, on the grid that covers its supply."""
    c = CONDITIONS[tag]
    got, _ = cell_tables(open_kit(), corner(c["process"], c["vdd"], c["temp"]).mos_section,
                         [subckt(x) for x in CORNER_SAMPLE], (c["temp"],), CACHE, caps=False,
                         supply=c["vdd"])
    return got


@pytest.mark.parametrize("tag", CONDITIONS)
def test_solver_leakage_against_ngspice_at_every_condition(tag):
    """At every other condition, every state of every cell of the corner sample: the
    solver on that condition's tables against the leakage ngspice wrote into the
    condition's sample library (`make` builds it)."""
    c = CONDITIONS[tag]
    path = REPO / "build" / f"irva_sample_{tag}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make` first")
    lib, built = parse(path.read_text()), condition_tables(tag)
    pairs = {}
    for cell in CORNER_SAMPLE:
        sub = subckt(cell)
        models = {g: DeviceModel(built[g], c["temp"]) for g in geometries(sub)}
        ours = {p.state.when: p.leakage_power / 1e-12
                for p in operating_points(sub, analyse(sub), models, c["vdd"])}
        theirs = library_leakage(lib, cell)
        assert set(ours) == set(theirs), cell
        whens = sorted(theirs)
        pairs[(cell, c["temp"])] = ([ours[w] for w in whens], [theirs[w] for w in whens])
    verdict = leakage_verdict(pairs, c["vdd"])
    assert verdict.passed, verdict.text


def test_grid_covers_every_supply():
    """The lv grid reaches 0.4 V below 0 and 0.4 V past the supply at 0.05 V: at 1.20 V
    (and below) the flavour's own, -0.4 to 1.6 V; past it, on to the first grid point at
    or past the supply plus 0.4 V, its finer and capacitance grids as far."""
    own = FLAVOURS["sg13_lv_nmos"]
    assert own.at(None) is own and own.at(1.08) is own and own.at(1.2) is own
    assert (own.grid[0], own.grid[-1], own.grid.size) == (-0.4, 1.6, 41)
    for supply, top in ((1.2001, 1.65), (1.32, 1.75), (1.35, 1.75), (1.5, 1.9), (1.65, 2.05)):
        f = own.at(supply)
        assert (f.grid[0], f.grid[-1]) == (-0.4, pytest.approx(top)), supply
        assert np.allclose(np.diff(f.grid), 0.05)
        assert f.fine_grid[-1] == pytest.approx(top) and f.fine_grid[::5] == pytest.approx(f.grid)
        assert f.cap_grid[0] == -0.4 and f.cap_grid[-1] >= top - 1e-9 and f.cap_grid[-2] < top
        assert f.grid[-1] >= supply + 0.4 - 1e-9


@pytest.mark.parametrize("model", FLAVOURS)
def test_grid_holds_zero_the_supply_and_both_margins(model):
    """Every flavour's grids (currents, the finer Vd = Vs one, capacitances) start
    MARGIN_BELOW (0.4 V) below 0 and hold 0, the supply and the supply plus MARGIN_ABOVE
    (0.4 V) as points, at the flavour's spacings; so does the grid for a 1.65 V supply
    (`Flavour.at`: the lv flavours' runs on to 2.05 V; its capacitance grid, at 0.04 V,
    holds 0 and runs past 2.05 V), and the flavour's reference device passes
    flavours.check_grid."""
    assert (MARGIN_BELOW, MARGIN_ABOVE) == (0.4, 0.4)
    own = FLAVOURS[model]
    for f in (own, own.at(1.65)):
        ends = [0.0, -0.4, f.supply, round(f.supply + 0.4, 6)]
        for name, step in {"grid": f.step, "fine_grid": f.step / 5, "cap_grid": f.cap_step}.items():
            grid = getattr(f, name)
            assert grid[0] == -0.4 and np.allclose(np.diff(grid), step, rtol=0, atol=1e-9), (model, name)
            on_spacing = f is own or name != "cap_grid"
            for v in ends if on_spacing else ends[:2]:
                assert np.any(grid == v), (model, f.supply, name, v)
        assert f.grid[-1] == round(f.supply + 0.4, 6), (model, f.supply)
    if model.startswith("sg13_lv"):
        assert own.at(1.65).supply == 1.65 and own.at(1.65).grid[-1] == 2.05
        assert own.at(1.65).cap_grid[-1] >= 2.05
    reference = reference_geometry(model)
    check_grid(DeviceTables(reference, "mos_tt", reference.flavour.grid, np.array(TEMPS), *(None,) * 5))


def test_tables_of_another_supply_refuse_its_bias():
    """The flavour's own tables (to 1.6 V) at a 1.65 V supply: the solver refuses the
    bias outside them rather than extrapolate (a check that cannot run fails)."""
    sub = subckt("sg13g2_inv_1")
    models = {g: DeviceModel(tables()[g], 25.0) for g in geometries(sub)}
    with pytest.raises(IrvaError, match="bias outside the table"):
        operating_points(sub, analyse(sub), models, 1.65)
