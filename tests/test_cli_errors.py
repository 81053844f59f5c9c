"""Every wrong argument a user can give `irva`, for each of its commands: a missing,
unreadable or misplaced file, a folder for a file and a file for a folder, an unknown
cell, corner or kit, a value out of bounds, and what argparse itself refuses. Each is
run as `irva` is run, a program: exit status 2, nothing on stdout, no traceback, the
last line of stderr `irva: error: <cell or ->: <step>: <what>` naming the path or the
name, and nothing written. Every refusal comes before any simulation or extraction: the
program runs with a PATH on which neither ngspice nor Magic is found, so a case that got
as far as either fails with another error."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import pytest

from irva.kit import open_kit

REPO = Path(__file__).resolve().parents[1]
IRVA = REPO / ".venv" / "bin" / "irva"
CASES = REPO / "tests" / "cases"
CELL = "sg13g2_inv_1"
LIB = "sg13g2_inv_1__tt_1p20V_25C.lib"  # the file `characterize` writes for CELL

# id -> (the arguments, the cell and step the error names, what its message says); each
# written with the places of `places` in braces
WALK = {
    # no command, or one Irva does not have
    "no-command": ("", "-", "arguments", "the following arguments are required: command"),
    "unknown-command": ("characterise", "-", "arguments", "invalid choice: 'characterise'"),
    # arcs
    "arcs-no-cell": ("arcs {maj3}", "-", "arguments", "the following arguments are required: --cell"),
    "arcs-no-netlist": ("arcs --cell irva_maj3", "-", "arguments",
                        "the following arguments are required: netlist"),
    "arcs-missing-netlist": ("arcs {missing} --cell irva_maj3", "irva_maj3", "netlist",
                             "no netlist file {missing}"),
    "arcs-unreadable-netlist": ("arcs {unreadable} --cell irva_maj3", "irva_maj3", "netlist",
                                "cannot read netlist file {unreadable}"),
    "arcs-netlist-is-a-folder": ("arcs {folder} --cell irva_maj3", "irva_maj3", "netlist",
                                 "netlist file {folder} is a folder, not a file"),
    "arcs-netlist-under-a-file": ("arcs {under} --cell irva_maj3", "irva_maj3", "netlist",
                                  "no netlist file {under}: {taken} is a file, not a folder"),
    "arcs-unknown-cell": ("arcs {maj3} --cell irva_maj4", "irva_maj4", "netlist",
                          "cell irva_maj4 is not in maj3.cdl"),
    # characterize
    "characterize-no-out": ("characterize {cdl} --cell {cell}", "-", "arguments",
                            "the following arguments are required: --out"),
    "characterize-missing-netlist": ("characterize {missing} --cell {cell} --out {out} --runs {runs}",
                                     "{cell}", "netlist", "no netlist file {missing}"),
    "characterize-unreadable-netlist": ("characterize {unreadable} --cell {cell} --out {out} --runs {runs}",
                                        "{cell}", "netlist", "cannot read netlist file {unreadable}"),
    "characterize-netlist-is-a-folder": ("characterize {folder} --cell {cell} --out {out} --runs {runs}",
                                         "{cell}", "netlist", "netlist file {folder} is a folder"),
    "characterize-unknown-cell": ("characterize {cdl} --cell sg13g2_inv_0 --out {out} --runs {runs}",
                                  "sg13g2_inv_0", "netlist", "cell sg13g2_inv_0 is not in sg13g2_stdcell.cdl"),
    "characterize-unknown-kit": ("characterize {cdl} --cell {cell} --kit nokit --out {out} --runs {runs}",
                                 "{cell}", "kit", "unknown kit 'nokit'"),
    "characterize-unknown-corner": ("characterize {cdl} --cell {cell} --corner xx --out {out} --runs {runs}",
                                    "{cell}", "kit", "unknown corner 'xx'"),
    "characterize-out-is-a-file": ("characterize {cdl} --cell {cell} --out {taken} --runs {runs}",
                                   "{cell}", "output", "--out {taken} is a file, not a folder"),
    "characterize-out-under-a-file": ("characterize {cdl} --cell {cell} --out {under} --runs {runs}",
                                      "{cell}", "output", "--out {under}: {taken} is a file, not a folder"),
    "characterize-liberty-file-is-a-folder": (
        "characterize {cdl} --cell {cell} --out {occupied} --runs {runs}", "{cell}", "output",
        "--out {occupied}/" + LIB + " is a folder, not a file"),
    "characterize-runs-is-a-file": ("characterize {cdl} --cell {cell} --out {out} --runs {taken}",
                                    "{cell}", "output", "--runs {taken} is a file, not a folder"),
    "characterize-runs-under-a-file": ("characterize {cdl} --cell {cell} --out {out} --runs {under}",
                                       "{cell}", "output", "--runs {under}: {taken} is a file, not a folder"),
    "characterize-area-not-positive": ("characterize {cdl} --cell {cell} --area -1 --out {out} --runs {runs}",
                                       "{cell}", "arguments", "--area -1: a cell's area must be positive"),
    "characterize-vdd-not-a-number": ("characterize {cdl} --cell {cell} --vdd 1.2V --out {out}", "-",
                                      "arguments", "argument --vdd: invalid float value: '1.2V'"),
    "characterize-unknown-scope": ("characterize {cdl} --cell {cell} --scope timing --out {out}", "-",
                                   "arguments", "argument --scope: invalid choice: 'timing'"),
    # devices
    "devices-no-cell": ("devices --cache {cache}", "-", "devices", "name at least one --cell"),
    "devices-missing-netlist": ("devices {missing} --cell {cell} --cache {cache}", "{cell}", "netlist",
                                "no netlist file {missing}"),
    "devices-netlist-is-a-folder": ("devices {folder} --cell {cell} --cache {cache}", "{cell}", "netlist",
                                    "netlist file {folder} is a folder"),
    "devices-unknown-cell": ("devices --cell {cell} --cell sg13g2_inv_0 --cache {cache}", "sg13g2_inv_0",
                             "netlist", "cell sg13g2_inv_0 is not in sg13g2_stdcell.cdl"),
    "devices-unknown-kit": ("devices --cell {cell} --kit nokit --cache {cache}", "{cell}", "kit",
                            "unknown kit 'nokit'"),
    "devices-unknown-corner": ("devices --cell {cell} --corner xx --cache {cache}", "{cell}", "kit",
                               "unknown corner 'xx'"),
    "devices-cache-is-a-file": ("devices --cell {cell} --cache {taken}", "{cell}", "output",
                                "--cache {taken} is a file, not a folder"),
    "devices-temp-not-a-number": ("devices --cell {cell} --temp hot", "-", "arguments",
                                  "argument --temp: invalid float value: 'hot'"),
    "devices-supply-past-the-models": ("devices --cell {cell} --vdd 1.66 --cache {cache}", "{cell}", "conditions",
                                       "supply 1.66 V is outside the models' range of 0 to 1.65 V"),
    # leakage
    "leakage-missing-netlist": ("leakage {missing} --cell {cell} --runs {runs}", "{cell}", "netlist",
                                "no netlist file {missing}"),
    "leakage-unreadable-netlist": ("leakage {unreadable} --cell {cell} --runs {runs}", "{cell}", "netlist",
                                   "cannot read netlist file {unreadable}"),
    "leakage-netlist-is-a-folder": ("leakage {folder} --cell {cell} --runs {runs}", "{cell}", "netlist",
                                    "netlist file {folder} is a folder"),
    "leakage-unknown-cell": ("leakage {cdl} --cell sg13g2_inv_0 --runs {runs}", "sg13g2_inv_0", "netlist",
                             "cell sg13g2_inv_0 is not in sg13g2_stdcell.cdl"),
    "leakage-unknown-kit": ("leakage {cdl} --cell {cell} --kit nokit --runs {runs}", "{cell}", "kit",
                            "unknown kit 'nokit'"),
    "leakage-unknown-corner": ("leakage {cdl} --cell {cell} --corner xx --runs {runs}", "{cell}", "kit",
                               "unknown corner 'xx'"),
    "leakage-runs-is-a-file": ("leakage {cdl} --cell {cell} --runs {taken}", "{cell}", "output",
                               "--runs {taken} is a file, not a folder"),
    "leakage-cache-is-a-file": ("leakage {cdl} --cell {cell} --engine solver --cache {taken}", "{cell}",
                                "output", "--cache {taken} is a file, not a folder"),
    "leakage-unknown-engine": ("leakage {cdl} --cell {cell} --engine spectre", "-", "arguments",
                               "argument --engine: invalid choice: 'spectre'"),
    # merge
    "merge-no-files": ("merge --out {out}/all.lib", "-", "arguments",
                       "the following arguments are required: files"),
    "merge-missing-file": ("merge {sample} {missing} --out {out}/all.lib", "-", "merge",
                           "no Liberty file {missing}"),
    "merge-unreadable-file": ("merge {unreadable} --out {out}/all.lib", "-", "merge",
                              "cannot read Liberty file {unreadable}"),
    "merge-file-is-a-folder": ("merge {folder} --out {out}/all.lib", "-", "merge",
                               "Liberty file {folder} is a folder, not a file"),
    "merge-file-not-liberty": ("merge {maj3} --out {out}/all.lib", "-", "merge",
                               "{maj3} is not a Liberty file"),
    "merge-out-is-a-folder": ("merge {sample} --out {folder}", "-", "output",
                              "--out {folder} is a folder, not a file"),
    "merge-out-under-a-file": ("merge {sample} --out {under}", "-", "output",
                               "--out {under}: {taken} is a file, not a folder"),
    # extract: only what is refused before Magic runs
    "extract-no-out": ("extract {cell}", "-", "arguments", "the following arguments are required: --out"),
    "extract-unknown-cell": ("extract sg13g2_inv_0 --out {out}", "sg13g2_inv_0", "extract",
                             "cell sg13g2_inv_0 is not in sg13g2_stdcell.cdl"),
    "extract-out-is-a-file": ("extract {cell} --out {taken}", "{cell}", "output",
                              "--out {taken} is a file, not a folder"),
    "extract-out-under-a-file": ("extract {cell} --out {under}", "{cell}", "output",
                                 "--out {under}: {taken} is a file, not a folder"),
}


def unreadable(path: Path) -> Path:
    """A file that exists and cannot be read: of mode 000, or, for root (whom a mode does
    not stop), a link to itself, which no one can open."""
    if os.geteuid() == 0:
        path.symlink_to(path.name)
    else:
        path.write_text("* not to be read\n")
        path.chmod(0)
    return path


def places(tmp_path: Path) -> dict[str, str]:
    """The files and folders the cases name, made in `tmp_path`."""
    taken = tmp_path / "taken"
    taken.write_text("kept\n")
    (tmp_path / "folder").mkdir()
    occupied = tmp_path / "occupied"
    (occupied / LIB).mkdir(parents=True)  # a folder where the Liberty file goes
    return {"cdl": str(open_kit().cdl), "maj3": str(CASES / "maj3.cdl"), "cell": CELL,
            "sample": str(REPO / "samples" / "irva_tt_1p20V_25C.lib"),
            "taken": str(taken), "folder": str(tmp_path / "folder"), "under": str(taken / "x"),
            "occupied": str(occupied), "missing": str(tmp_path / "missing"),
            "unreadable": str(unreadable(tmp_path / "unreadable")),
            "out": str(tmp_path / "out"), "runs": str(tmp_path / "runs"), "cache": str(tmp_path / "cache")}


def tree(folder: Path) -> dict[str, str | None]:
    """Every path under `folder`, with a readable file's text."""
    return {str(p.relative_to(folder)): p.read_text() if p.is_file() and os.access(p, os.R_OK) else None
            for p in sorted(folder.rglob("*"))}


@pytest.mark.parametrize("case", list(WALK))
def test_wrong_argument_is_refused(case, tmp_path):
    args, cell, step, what = WALK[case]
    at = places(tmp_path)
    cwd = tmp_path / "cwd"  # where the default folders (runs, build/devices) would go
    cwd.mkdir()
    before = tree(tmp_path)
    env = {**os.environ, "PATH": str(IRVA.parent)}  # no ngspice, no Magic
    run = subprocess.run([str(IRVA), *(a.format(**at) for a in args.split())], cwd=cwd, env=env,
                         capture_output=True, text=True)
    assert "Traceback" not in run.stderr, run.stderr
    assert run.returncode == 2, run.stderr
    assert run.stdout == ""
    last = run.stderr.strip().splitlines()[-1]
    m = re.fullmatch(rf"irva: error: {re.escape(cell.format(**at))}: {re.escape(step)}: (.+)", last)
    assert m, last
    assert what.format(**at) in m.group(1), last
    assert tree(tmp_path) == before  # nothing written, nothing kept changed
