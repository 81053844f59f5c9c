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
from irva.solver.tables import (CAP_FREQUENCY, CAP_VECTORS, TEMPS, cell_tables,
                               device_tables, geometries, read_caps)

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


@lru_cache(maxsize=None)
def tables_at_27C():
    """Currents-only tables built at 27 C (300.15 K), a room temperature other flows take."""
    got, _ = cell_tables(open_kit(), "mos_tt", [subckt(c) for c in CELLS], temps=(27.0,), cache=CACHE,
                         caps=False)
    return got


def solver_leakage(cell: str, temp: float, table_temp: float | None = None,
                   built=None) -> dict[str, float]:
    """The solver's leakage_power per `when`, pW; `table_temp` feeds tables of another
    temperature (`built`, the proving set's unless given): a planted fault."""
    sub = subckt(cell)
    built = built or tables()
    models = {g: DeviceModel(built[g], table_temp if table_temp is not None else temp)
              for g in geometries(sub)}
    return {p.state.when: p.leakage_power / 1e-12
            for p in operating_points(sub, analyse(sub), models, VDD)}


GEOMETRY_KEYS = sorted({g.key for c in CELLS for g in geometries(subckt(c))})


# ---------------------------------------------------------------- tables

def test_second_run_builds_nothing(tmp_path):
    kit = open_kit()
    sub = subckt("sg13g2_inv_1")
    first, built = cell_tables(kit, "mos_tt", [sub], cache=tmp_path)
    assert built == 2 == len(first)
    files = {p: p.stat().st_mtime_ns for p in tmp_path.glob("*.npz")}
    assert len(files) == 2
    again, built = cell_tables(kit, "mos_tt", [sub], cache=tmp_path)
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


@pytest.mark.parametrize("table_temp", [25.0, 27.0])
@pytest.mark.parametrize("cell", CELLS)
def test_fault_room_temperature_tables_into_373K_is_caught(cell, table_temp):
    """The specification's planted fault: device tables built at 27 C (and the proving
    set's own, at 25 C) fed into a 373 K solve push leakage out of its bound. The fault lies
    in the arguments alone (solver_leakage hands the solver tables of another temperature);
    no product code is changed, so it takes no patch of tests/faults."""
    ngspice = library_leakage(library(99.85), cell)
    ours = solver_leakage(cell, 99.85, table_temp, tables_at_27C() if table_temp == 27.0 else None)
    whens = sorted(ngspice)
    verdict = leakage_gate([ours[w] for w in whens], [ngspice[w] for w in whens], VDD, cell)
    assert not verdict.passed, verdict.text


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
