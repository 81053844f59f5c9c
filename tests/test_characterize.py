"""Failed ngspice runs raise an error naming the cell and the step, and nothing
already written is lost or overwritten with partial results."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from irva import cli, ngspice
from irva.characterize import max_step, simulate_arc
from irva.errors import IrvaError

CELL = "sg13g2_inv_1"


def _decks_with(tmp_path: Path, old: str, new: str) -> Path:
    decks = tmp_path / "decks"
    shutil.copytree(ngspice.DECKS, decks)
    text = (decks / "arc.sp").read_text()
    assert old in text
    (decks / "arc.sp").write_text(text.replace(old, new, 1))
    return decks


def _characterize_keeps_old_file(tmp_path, monkeypatch, capsys, decks: Path, cell_liberty_dir):
    out = tmp_path / "out"
    out.mkdir()
    old = cell_liberty_dir / f"{CELL}__tt_1p20V_25C.lib"
    shutil.copy(old, out / old.name)
    monkeypatch.setattr(ngspice, "DECKS", decks)
    from irva.kit import open_kit
    rc = cli.main(["characterize", str(open_kit().cdl), "--cell", CELL, "--out", str(out),
                   "--runs", str(tmp_path / "runs")])
    err = capsys.readouterr().err
    assert rc == 2
    assert err.startswith(f"irva: error: {CELL}: characterize ")
    assert (out / old.name).read_bytes() == old.read_bytes()
    assert sorted(p.name for p in out.iterdir()) == [old.name]
    return err


def test_unmeasured_value_raises(tmp_path, monkeypatch, capsys, cell_liberty_dir):
    """A threshold the output never crosses: the measurement fails, the run raises."""
    decks = _decks_with(tmp_path, "meas tran tlo_1 when v(out)=${v_slew_lo}",
                        "meas tran tlo_1 when v(out)=5")
    err = _characterize_keeps_old_file(tmp_path, monkeypatch, capsys, decks, cell_liberty_dir)
    assert "tlo_1" in err


def test_ngspice_error_raises(tmp_path, monkeypatch, capsys, cell_liberty_dir):
    """A deck ngspice cannot read: its error is reported with the run folder."""
    decks = _decks_with(tmp_path, ".include '${netlist}'", ".include '${netlist}.missing'")
    err = _characterize_keeps_old_file(tmp_path, monkeypatch, capsys, decks, cell_liberty_dir)
    assert "ngspice" in err


def test_unsettled_output_raises(kit, tmp_path):
    """A window too short for the load: the output has not settled, no value is written."""
    from irva.characterize import arc_setup
    from irva.kit import corner, read_shipped_header
    from irva.logic import analyse
    from irva.netlist import read_subckt, to_spice
    import irva.characterize as ch

    c = corner("tt", 1.2, 25)
    sub = read_subckt(kit.cdl, CELL)
    logic = analyse(sub)
    (tmp_path / "cell.spice").write_text(to_spice(sub))
    setup = arc_setup(kit, c, read_shipped_header(kit, c), sub, logic, tmp_path / "cell.spice", logic.arcs[0])
    orig = ch.SETTLE_PER_PF
    try:
        ch.SETTLE_PER_PF = 0.0
        with pytest.raises(IrvaError, match=rf"^{CELL}: characterize A->Y .*(did not settle|failed!)"):
            simulate_arc(setup, 0.0186e-9, 0.06e-12, tmp_path / "run")
    finally:
        ch.SETTLE_PER_PF = orig


def test_max_step_bounds():
    assert max_step(31e-12, 1e-15) == pytest.approx(0.325e-12, rel=1e-6)
    assert max_step(4.18e-9, 0.3e-12) == 5e-12
    assert max_step(1e-13, 1e-15) == 0.25e-12
