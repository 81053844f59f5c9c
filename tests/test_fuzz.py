"""Fuzz test of `irva arcs`: mutated copies of the kit's small combinational cells (a
fixed seed, a fixed count) each end either in a function whose truth table an ngspice
operating point of every input state confirms, or in one clear `irva: error:` line;
never in a traceback. And the checks on that check: a wrong function, a traceback and a
garbled ngspice output are each caught."""
from __future__ import annotations

import contextlib
import io
import json
import os
import re
import subprocess
import sys
import traceback
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import pytest
from mutants import KINDS, Mutant, cell_text, mutants
from truth_table import TruthTableRun, disagreements, read_voltages, simulate

from irva import cli
from irva.errors import IrvaError
from irva.kit import open_kit

REPO = Path(__file__).resolve().parents[1]
REPORT = REPO / "reports" / "fuzz_arcs.txt"
SEED = 20613
COUNT = 500  # mutants, an equal share of each kind
CLI_COUNT = 10  # of them also run through the installed `irva` command
CELLS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_and2_1",
         "sg13g2_nand3_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_a22oi_1", "sg13g2_xor2_1",
         "sg13g2_mux2_1")
_ERROR_LINE = re.compile(r"^irva: error: (\S+): ([^:]+): \S")


@dataclass
class ArcsOutcome:
    """How `irva arcs --json` ended on one netlist: "accepted" (exit 0 and JSON naming a
    function per output), "refused" (exit 2 and one `irva: error: <cell>: <step>:` line),
    "traceback" (an exception escaped `main`) or "unclear" (any other ending)."""
    status: str
    detail: str = ""  # the error line, the traceback or what was unclear
    step: str = ""  # of a refusal
    arcs: dict | None = None  # the JSON of an acceptance


@lru_cache(maxsize=None)
def kit_cells() -> dict[str, str]:
    """Each cell of CELLS: its CDL text from the kit."""
    cdl = open_kit().cdl.read_text()
    return {c: cell_text(cdl, c) for c in CELLS}


def fuzz_mutants() -> list[Mutant]:
    return mutants(kit_cells(), COUNT, SEED)


def judge(cell: str, status, stdout: str, stderr: str) -> ArcsOutcome:
    """The outcome of one `irva arcs --json` run from its exit status and output."""
    if status == 2:
        lines = stderr.splitlines()
        m = _ERROR_LINE.match(lines[0]) if len(lines) == 1 else None
        if m and m.group(1) == cell and not stdout:
            return ArcsOutcome("refused", lines[0], step=m.group(2))
        return ArcsOutcome("unclear", f"exit 2 without one `irva: error: {cell}: <step>:` line: "
                           f"stderr {stderr!r}, stdout {stdout[:200]!r}")
    if status == 0:
        try:
            data = json.loads(stdout)
        except json.JSONDecodeError:
            data = None
        if (isinstance(data, dict) and not stderr and isinstance(data.get("inputs"), list)
                and isinstance(data.get("outputs"), list) and data["outputs"]
                and isinstance(data.get("function"), dict) and set(data["function"]) == set(data["outputs"])):
            return ArcsOutcome("accepted", arcs=data)
        return ArcsOutcome("unclear", f"exit 0 without a function per output: stderr {stderr!r}, "
                           f"stdout {stdout[:200]!r}")
    return ArcsOutcome("unclear", f"exit {status!r}: stderr {stderr!r}")


def arcs_in_process(netlist: Path, cell: str) -> ArcsOutcome:
    """`irva arcs NETLIST --cell CELL --json` through `irva.cli.main`, its output captured;
    an exception out of `main` is a traceback."""
    out, err = io.StringIO(), io.StringIO()
    try:
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = cli.main(["arcs", str(netlist), "--cell", cell, "--json"])
    except SystemExit as e:  # argparse's own exit: the command's exit status
        status = e.code
    except Exception:
        return ArcsOutcome("traceback", traceback.format_exc())
    return judge(cell, status, out.getvalue(), err.getvalue())


def arcs_command(netlist: Path, cell: str) -> ArcsOutcome:
    """`irva arcs NETLIST --cell CELL --json` through the installed command; a traceback
    on its stderr is a traceback."""
    irva = Path(sys.executable).parent / "irva"
    if not irva.is_file():
        pytest.fail(f"the irva command is not installed beside {sys.executable}")
    p = subprocess.run([str(irva), "arcs", str(netlist), "--cell", cell, "--json"],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if "Traceback" in p.stderr:
        return ArcsOutcome("traceback", p.stderr)
    return judge(cell, p.returncode, p.stdout, p.stderr)


def write_netlist(folder: Path, mutant: Mutant) -> Path:
    """The mutant alone in a file of its own."""
    path = folder / f"{mutant.name}.cdl"
    path.write_text(mutant.text)
    return path


def ngspice_workers() -> int:
    return min(int(os.environ.get("IRVA_JOBS") or 2), 4)


def truth_table_run(mutant: Mutant, arcs: dict, runs: Path) -> TruthTableRun:
    return TruthTableRun(mutant.cell, mutant.text, tuple(arcs["inputs"]), tuple(arcs["outputs"]),
                         str(runs / mutant.name))


def repeats_a_pin(arcs: dict) -> bool:
    pins = arcs["inputs"] + arcs["outputs"]
    return len(set(pins)) != len(pins)


def confirm(accepted: list[tuple[Mutant, dict]], runs: Path) -> dict[str, str]:
    """Each accepted mutant's function against its ngspice truth table, the runs in a pool
    of processes: mutant name -> what failed (a disagreement, a failed run, an unreadable
    output, a pin listed twice). A mutant not named is confirmed."""
    failed = {m.name: f"a pin listed twice: inputs {arcs['inputs']}, outputs {arcs['outputs']}"
              for m, arcs in accepted if repeats_a_pin(arcs)}
    accepted = [(m, arcs) for m, arcs in accepted if m.name not in failed]
    with ProcessPoolExecutor(max_workers=ngspice_workers()) as pool:
        jobs = [(m, arcs, pool.submit(simulate, truth_table_run(m, arcs, runs))) for m, arcs in accepted]
        for m, arcs, job in jobs:
            try:
                voltages = job.result()
            except Exception as e:  # a failed run is a failure of this mutant, never a pass
                failed[m.name] = f"{type(e).__name__}: {e}"
                continue
            wrong = disagreements(arcs["function"], tuple(arcs["inputs"]), voltages)
            if wrong:
                failed[m.name] = f"ngspice disagrees with {arcs['function']}: " + "; ".join(wrong)
    return failed


def report(found: list[tuple[Mutant, ArcsOutcome]], unconfirmed: dict[str, str],
           short: dict[str, str]) -> str:
    """Counts per kind and outcome, refusals per step, then every failure with its mutant;
    each folder of `short` (folder -> its short name) written short, so that the text is
    the same on every run."""
    outcome = {m.name: ("unconfirmed" if m.name in unconfirmed else
                        "confirmed" if o.status == "accepted" else o.status) for m, o in found}
    columns = ("confirmed", "unconfirmed", "refused", "traceback", "unclear")
    counts = Counter((m.kind, outcome[m.name]) for m, _ in found)
    lines = [f"`irva arcs` on {len(found)} mutants of {len(CELLS)} kit cells (seed {SEED}): each "
             "confirmed by an ngspice", "operating point of every input state, or refused with an "
             "`irva: error:` line; never a traceback.", "",
             f"{'kind':16s}" + "".join(f"{c:>12s}" for c in columns) + f"{'total':>8s}"]
    for kind in KINDS + ("all",):
        row = [sum(n for (k, c), n in counts.items() if c == col and kind in (k, "all")) for col in columns]
        lines.append(f"{kind:16s}" + "".join(f"{n:12d}" for n in row) + f"{sum(row):8d}")
    steps = Counter(o.step for _, o in found if o.status == "refused")
    lines += ["", "refused at step: " + ", ".join(f"{s} {n}" for s, n in sorted(steps.items()))]
    failures = [(m, o) for m, o in found if outcome[m.name] in ("unconfirmed", "traceback", "unclear")]
    lines += ["", f"{len(failures)} failures" + (":" if failures else "")]
    for m, o in failures:
        what = unconfirmed.get(m.name) or o.detail.strip().splitlines()[-1]
        for folder, name in short.items():
            what = what.replace(folder, name)
        lines += [f"- {m.name} ({m.change}): {outcome[m.name]}: {what}",
                  *("    " + ln for ln in m.text.splitlines())]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the fuzz test

@pytest.fixture(scope="module")
def folders(tmp_path_factory) -> dict[str, Path]:
    """Where the mutants' netlists and their ngspice runs go."""
    return {"mutants": tmp_path_factory.mktemp("mutants", numbered=False),
            "runs": tmp_path_factory.mktemp("runs", numbered=False)}


@pytest.fixture(scope="module")
def arcs_outcomes(folders) -> list[tuple[Mutant, ArcsOutcome]]:
    """Every mutant, and then each kit cell as it is, through `irva arcs` in this process."""
    originals = [Mutant(COUNT + k, c, "original", "none", t) for k, (c, t) in enumerate(kit_cells().items())]
    return [(m, arcs_in_process(write_netlist(folders["mutants"], m), m.cell))
            for m in fuzz_mutants() + originals]


@pytest.fixture(scope="module")
def unconfirmed(arcs_outcomes, folders) -> dict[str, str]:
    """The accepted netlists whose function ngspice does not confirm: name -> why."""
    accepted = [(m, o.arcs) for m, o in arcs_outcomes if o.status == "accepted"]
    return confirm(accepted, folders["runs"])


def test_mutants_are_fixed():
    """The seed and the count fix the mutants: the same list twice, each kind an equal share."""
    first, second = fuzz_mutants(), fuzz_mutants()
    assert first == second and len(first) == COUNT >= 500
    assert Counter(m.kind for m in first) == {k: COUNT // len(KINDS) for k in KINDS}
    assert all(m.text != kit_cells()[m.cell] for m in first)


def test_arcs_accepts_or_refuses_every_mutant(arcs_outcomes):
    """No mutant ends in a traceback or an unclear ending; the kit's own cells are accepted."""
    bad = [f"{m.name} ({m.change}): {o.status}: {o.detail}" for m, o in arcs_outcomes
           if o.status not in ("accepted", "refused")]
    assert not bad, "\n".join(bad)
    assert all(o.status == "accepted" for m, o in arcs_outcomes if m.kind == "original")


def test_ngspice_confirms_every_accepted_function(arcs_outcomes, unconfirmed, folders):
    """Every function `irva arcs` gave, the kit's own cells' and the accepted mutants',
    agrees with ngspice at every input state (reports/fuzz_arcs.txt counts them all)."""
    mutated = [(m, o) for m, o in arcs_outcomes if m.kind != "original"]
    short = {str(f): name for name, f in folders.items()} | {str(open_kit().root.parent): "$PDK_ROOT"}
    text = report(mutated, unconfirmed, short)
    REPORT.write_text(text)
    assert not [m.name for m, _ in arcs_outcomes if m.kind == "original" and m.name in unconfirmed], \
        unconfirmed
    assert not unconfirmed, text


def test_command_prints_no_traceback(tmp_path):
    """A few mutants, every kind, through the installed `irva` command: each ends as its
    in-process run did, with JSON or one `irva: error:` line, never a traceback."""
    chosen = fuzz_mutants()[:CLI_COUNT]
    assert {m.kind for m in chosen} == set(KINDS)
    for m in chosen:
        path = write_netlist(tmp_path, m)
        command, in_process = arcs_command(path, m.cell), arcs_in_process(path, m.cell)
        assert command.status in ("accepted", "refused"), (m.name, m.change, command.detail)
        assert (command.status, command.detail, command.arcs) == \
            (in_process.status, in_process.detail, in_process.arcs), m.name


# ---------------------------------------------------------------- checks on the check

def test_wrong_function_is_caught_by_ngspice(tmp_path):
    """The inverter simulated once: "!A" is confirmed and a planted "A" is not, at both
    states, by value."""
    inv = kit_cells()["sg13g2_inv_1"]
    voltages = simulate(TruthTableRun("sg13g2_inv_1", inv, ("A",), ("Y",), str(tmp_path / "inv")))
    assert disagreements({"Y": "!A"}, ("A",), voltages) == []
    wrong = disagreements({"Y": "A"}, ("A",), voltages)
    assert len(wrong) == 2 and wrong[0].startswith("Y at A=0: 1.2 V"), wrong


def test_failed_ngspice_run_is_a_failure(tmp_path):
    """An accepted netlist whose ngspice run fails (here a model the kit lacks) is named
    among the unconfirmed, never passed."""
    inv = kit_cells()["sg13g2_inv_1"].replace("sg13_lv_pmos", "sg13_lv_pmos_absent")
    broken = Mutant(0, "sg13g2_inv_1", "original", "model absent", inv)
    arcs = {"inputs": ["A"], "outputs": ["Y"], "function": {"Y": "!A"}}
    failed = confirm([(broken, arcs)], tmp_path)
    assert list(failed) == [broken.name] and "IrvaError" in failed[broken.name], failed


def test_output_between_levels_is_no_level():
    """A voltage between the two margins agrees with neither 0 nor 1."""
    for function in ("A", "!A"):
        assert disagreements({"Y": function}, ("A",), {"s0_y": 0.6, "s1_y": 0.6}) != []


def test_traceback_is_counted_as_one(tmp_path, monkeypatch):
    """An exception other than IrvaError out of `main` is a traceback, not a clean error."""
    import irva.logic

    def broken(sub):
        raise ZeroDivisionError("planted")

    monkeypatch.setattr(irva.logic, "analyse", broken)
    path = write_netlist(tmp_path, Mutant(0, "sg13g2_inv_1", "original", "none",
                                          kit_cells()["sg13g2_inv_1"]))
    found = arcs_in_process(path, "sg13g2_inv_1")
    assert found.status == "traceback" and "ZeroDivisionError: planted" in found.detail


def test_clean_error_is_a_refusal(tmp_path):
    path = tmp_path / "none.cdl"
    path.write_text("* nothing\n")
    found = arcs_in_process(path, "sg13g2_inv_1")
    assert (found.status, found.step) == ("refused", "netlist"), found.detail


PRINTED = "v(s0_y) = 1.200000e+00\nv(s1_y) = 2.172178e-07\n"


@pytest.mark.parametrize("out", [
    "v(s0_y) = 1.200000e+00\n",  # a copy's voltage missing
    "v(s0_y) = 1.200000e+00\nv(s1_y) = 2.17x178e-07\n",  # a garbled number
    "v(s0_y) = 1.200000e+00\nv(s1_y) = nan\n",  # not finite
    "v(s0_y) = 1.200000e+00\nv(s1_y)\n",  # no number at all
    PRINTED + "v(s1_y) = 0\n",  # printed twice
    PRINTED + "v(s2_y) = 0\n",  # a node not wanted
    "",  # nothing printed
], ids=["missing", "garbled", "nan", "no_number", "twice", "unwanted", "empty"])
def test_garbled_ngspice_output_is_an_error(out):
    assert read_voltages(PRINTED, ["s0_y", "s1_y"], "c", "f") == {"s0_y": 1.2, "s1_y": 2.172178e-07}
    with pytest.raises(IrvaError):
        read_voltages(out, ["s0_y", "s1_y"], "c", "f")
