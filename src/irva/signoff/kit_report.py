"""The kit's cells at one corner: what each cost, how it compares, and which go into the
kit library (`make kit`, `reports/kit_tt.txt`).

For every cell named, from its Liberty file (LIBERTY_DIR/<cell>__<corner>.lib) and its
run folder (RUNS/<cell>__<corner>):

- its record `cell.json`: CPU and wall seconds, workers, ngspice sessions, table points,
  the steps run again with another setting (retries) and the floating nodes whose
  energy was bounded rather than waited for (slow nodes). A record that is missing,
  unreadable, lacks a field, holds a field of the wrong kind or names another cell or
  corner fails the cell, and so does a slow node whose bound passes its tolerance (as
  characterize would have failed it). Where its table_points differ from the values
  the cell's Liberty holds, the report lists both;
- OpenSTA reads the cell's Liberty clean (`sta.read_check`);
- the shipped comparison (`shipped.py`): the median |ours / kit - 1| of each arc class
  (delay, slew, power, hidden) over the cell's points and of each delay and slew table
  alone, and of leakage over its states, within spec.toml's [shipped.plain] bounds;
  every group the kit ships paired, with its sense and the kit's index points; each
  class the kit ships for the cell compared (accept.needed_classes: a cell without logic
  arcs is judged on its leakage, and the antenna and the bus holder on their pin's hidden
  power too); its pin capacitance against the kit's, reported (no bound);
- the independent check (`independent.py`) at spec.toml's [independent] points: run
  once on a library of every cell that has a Liberty (in its own run folder), its
  findings read per cell; each entry type the cell has must be checked and within its
  tolerance (a cell's kind, and a tie's function, among them). Should that run fail,
  each cell is checked on its own, and a cell whose check fails fails;
- Yosys maps cmp4 with the kit library and proves it, and where the library holds both
  tie cells, tests/cases/ties.v with `hilomap` onto them.

A cell is in the kit library only if every one of these passes; else it is left out,
with the figure that missed. The kit library (the passing cells merged) and the report
are written either way; the exit status is 1 when a cell is left out or OpenSTA does
not read the kit library clean, 0 when every cell is in. A cell whose characterisation
failed in this run (an `irva: error:` line of the make log, or make's line of its failed
rule: a crash that printed a traceback) is left out, even where an earlier run's Liberty
is still there; a make log not given or missing is an error (exit 2), as is any other
check that cannot start.

    python -m irva.signoff.kit_report CELL... --liberty-dir build/cells --runs build/runs
        --shipped LIB --netlist CDL --independent-runs build/runs/kit_independent
        --out reports/kit_tt.txt --library build/irva_kit_tt_1p20V_25C.lib
        --make-log build/kit_cells.log [--corner tt_1p20V_25C] [--own CELL...]
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shlex
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .accept import NEEDED_CLASSES, compared, missed, needed_classes, shipped_items
from .gates import Verdict, clean_gate, each_gate
from .independent import check_library
from .shipped import capacitance_rows, per_cell_medians, stands_for
from .spec import SPEC
from .sta import read_check_each
from .yosys_check import TIES, library_cells, map_and_prove
from ..errors import IrvaError
from ..liberty import merge
from ..liberty_parse import Group, parse, table_values

REPO = Path(__file__).resolve().parents[3]
RECORD = "cell.json"
# the record's fields and their kinds (an int is a float too; a bool is neither)
RECORD_FIELDS = {"cell": str, "corner": str, "cpu_seconds": float, "wall_seconds": float, "workers": int,
                 "sessions": int, "table_points": int, "retries": list, "slow_nodes": list}
RETRY_FIELDS = {"step": str, "tries": int, "setting": str}
SLOW_FIELDS = {"step": str, "edge": str, "node": str, "off_mV": float, "capacitance_fF": float,
               "rest_fJ": float, "bound_fJ": float, "tolerance_fJ": float}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
CLASSES = ("delay", "slew", "power", "hidden")
# the independent check's entry types, as its report orders them, and their short names
ENTRIES = {"cell_rise": "c_rise", "cell_fall": "c_fall", "rise_transition": "t_rise",
           "fall_transition": "t_fall", "rise_power": "p_rise", "fall_power": "p_fall",
           "hidden rise_power": "h_rise", "hidden fall_power": "h_fall", "stage rise_power": "s_rise",
           "stage fall_power": "s_fall", "leakage_power": "leak",
           "cell_leakage_power": "c_leak", "capacitance": "cap", "timing_sense": "sense", "when": "when",
           "function": "func", "is_filler_cell": "fill", "is_decap_cell": "decap", "dont_use": "d_use",
           "dont_touch": "d_tch", "driver_type": "driver"}
LOGICAL = ("timing_sense", "when", "function", "is_filler_cell", "is_decap_cell", "dont_use", "dont_touch",
           "driver_type")


# ---------------------------------------------------------------- the record

def _kind_ok(value, kind) -> bool:
    if isinstance(value, bool):
        return False
    if kind is float:
        return isinstance(value, (int, float)) and bool(np.isfinite(value))
    return isinstance(value, kind)


def _fields(d, fields: dict, where: str) -> list[str]:
    if not isinstance(d, dict):
        return [f"{where} is not an object"]
    out = [f"{where} lacks {k}" for k in fields if k not in d]
    out += [f"{where}: {k} is {d[k]!r}, not {'a number' if t is float else t.__name__}"
            for k, t in fields.items() if k in d and not _kind_ok(d[k], t)]
    return out


def read_record(path: Path, cell: str, corner: str) -> tuple[dict | None, list[str]]:
    """A cell's record and what is wrong with it (nothing: it can be used)."""
    path = Path(path)
    if not path.is_file():
        return None, [f"no {RECORD} in its run folder"]
    try:
        record = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as e:
        return None, [f"{RECORD} unreadable: {e}"]
    problems = _fields(record, RECORD_FIELDS, RECORD)
    if problems:
        return None, problems
    if record["cell"] != cell:
        problems.append(f"{RECORD} names cell {record['cell']}")
    if record["corner"] != corner:
        problems.append(f"{RECORD} names corner {record['corner']}")
    for k in ("cpu_seconds", "wall_seconds", "sessions", "table_points"):
        if record[k] < 0:
            problems.append(f"{RECORD}: {k} is negative")
    if record["workers"] < 1:
        problems.append(f"{RECORD}: workers is {record['workers']}")
    for n, r in enumerate(record["retries"]):
        problems += _fields(r, RETRY_FIELDS, f"{RECORD} retries[{n}]")
    for n, s in enumerate(record["slow_nodes"]):
        problems += _fields(s, SLOW_FIELDS, f"{RECORD} slow_nodes[{n}]")
        if isinstance(s, dict) and s.get("edge") not in ("rise", "fall"):
            problems.append(f"{RECORD} slow_nodes[{n}]: edge {s.get('edge')!r} is not rise or fall")
    return (None if problems else record), problems


def table_points(group: Group) -> int:
    """Values of every cell_rise ... fall_power table under a group (a cell: hidden power
    and the unconditional groups included, as bench/cost.py counts them)."""
    own = sum(len(row) for row in table_values(group)) if group.type in TABLES else 0
    return own + sum(table_points(g) for g in group.groups)


def liberty_points(cell: Group) -> dict[str, int]:
    """A cell's table values as the Liberty holds them: of every table, and of the
    output pins' alone (the arcs', hidden power left out)."""
    outputs = [p for p in cell.sub("pin") if p.attr("direction") == "output"]
    return {"every table": table_points(cell), "arcs": sum(table_points(p) for p in outputs)}


# ---------------------------------------------------------------- one cell's checks

@dataclass
class CellCheck:
    """What the checks found for one cell; `judge` decides."""
    cell: str
    record: dict | None = None
    record_problems: list[str] = field(default_factory=list)
    liberty_problems: list[str] = field(default_factory=list)  # missing, unreadable
    sta: list[str] | None = None  # OpenSTA's offending lines; None: not run
    errors: list | None = None  # shipped.TableError of the cell; None: not compared
    shipped_problems: list[str] = field(default_factory=list)  # pairing, sense
    shipped_notes: list[str] = field(default_factory=list)  # tables compared by interpolating ours
    leakage: tuple[list[float], list[float]] | None = None  # ours, the kit's, per state
    findings: list | None = None  # independent.Finding of the cell; None: not checked
    needed_entries: tuple[str, ...] = ()  # entry types the independent check must cover
    needed_classes: tuple[str, ...] = NEEDED_CLASSES  # arc classes the kit ships for it (accept.needed_classes)
    capacitance: list | None = None  # (label, ours, the kit's) per pin capacitance value: information
    independent_problems: list[str] = field(default_factory=list)  # its run failed
    points: dict[str, int] | None = None  # the Liberty's table values (`liberty_points`)


def judge(c: CellCheck, bounds: dict) -> dict[str, Verdict]:
    """Every gate of one cell, by name: the record, the Liberty, OpenSTA, each shipped
    median (per class, per delay and slew table, leakage), the pairing, each entry type
    of the independent check. A check that did not run is a gate that fails."""
    items = {"record": clean_gate(c.record_problems, RECORD)}
    if c.record is not None:  # characterize fails an edge whose bound passes its tolerance
        items["slow nodes"] = clean_gate(
            [f"{s['step']}: bound {s['bound_fJ']:g} fJ past the tolerance {s['tolerance_fJ']:g} fJ"
             for s in c.record["slow_nodes"] if not s["bound_fJ"] <= s["tolerance_fJ"]], "slow nodes")
    if c.liberty_problems:  # nothing else could be checked
        items["liberty"] = clean_gate(c.liberty_problems, "Liberty")
        return items
    items["OpenSTA"] = clean_gate(["not run"] if c.sta is None else c.sta, "OpenSTA read")
    items.update(shipped_items(c.cell, c.errors, c.leakage, c.shipped_problems, bounds, c.needed_classes))
    items.update(independent_items(c))
    return items


def independent_items(c: CellCheck) -> dict[str, Verdict]:
    """The independent check of one cell: one gate per entry type it has (each finding
    within its tolerance), one that fails for each needed type never checked, and one
    for a run that failed."""
    items = {}
    if c.independent_problems:
        items["independent run"] = clean_gate(c.independent_problems, "independent check")
    if c.findings is None:
        items.setdefault("independent run", clean_gate(["not run"], "independent check"))
        return items
    for entry in dict.fromkeys(tuple(c.needed_entries) + tuple(f.entry for f in c.findings)):
        mine = {f.line(): Verdict(f.ok, f.error, f.tolerance, f"{f.line()}: {'ok' if f.ok else 'OVER'}")
                for f in c.findings if f.entry == entry}
        items[f"independent {entry}"] = (each_gate(mine, f"independent {entry}") if mine
                                         else clean_gate(["never checked"], f"independent {entry}"))
    return items


def cell_verdict(c: CellCheck, bounds: dict) -> Verdict:
    return each_gate(judge(c, bounds), c.cell)


def needed_entries(cell: Group) -> tuple[str, ...]:
    """The independent check's entry types a cell must have findings of: every table
    kind it writes, hidden power where an input (or inout) pin carries a group of states in
    which its edge moves no output, an input stage's where it carries one of states in which
    its edge moves one, leakage_power where a source drives some pin (or the cell writes a
    group), cell_leakage_power, pin capacitance where a source drives some pin,
    timing_sense where it has a timing group, `when` (the leakage states have one), a
    constant output's function, and the cell's kind (is_filler_cell, is_decap_cell,
    dont_use, dont_touch, driver_type), which every cell has."""
    pins = cell.sub("pin")
    driven = [p for p in pins if p.attr("direction") in ("input", "inout")]
    out = ["cell_leakage_power", "when", "is_filler_cell", "is_decap_cell", "dont_use", "dont_touch",
           "driver_type"]
    if driven or cell.sub("leakage_power"):
        out.append("leakage_power")
    if driven:
        out.append("capacitance")
    if any(p.sub("timing") for p in pins):
        out.append("timing_sense")
    if any(p.attr("direction") == "output" and p.attr("function") is not None
           and not re.search(r"[A-Za-z_]", p.attr("function")) for p in pins):
        out.append("function")
    for pin in cell.sub("pin"):
        for g in pin.sub("internal_power") + pin.sub("timing"):
            kind = ""
            if pin.attr("direction") in ("input", "inout"):
                still = stands_for(cell, pin.name, pin.name, g.attr("when"), hidden=True)
                kind = "hidden " if still else "stage "
            out += [kind + t.type for t in g.groups if t.type in TABLES]
    return tuple(e for e in ENTRIES if e in out)


# ---------------------------------------------------------------- running the checks

def check_cells(cells: list[str], liberty_dir: Path, runs: Path, corner: str, shipped: Path,
                netlists: list[Path], independent_runs: Path, make_log: Path | None = None
                ) -> tuple[list[CellCheck], dict]:
    """Every check of every cell; also what the independent run did (its runs and an
    error that ended it, if one did)."""
    ref = parse(Path(shipped).read_text())
    kit_cells = {c.name for c in ref.sub("cell")}
    reasons = characterisation_errors(make_log, cells, corner)
    checks, files = [], {}
    for name in cells:
        c = CellCheck(name)
        checks.append(c)
        c.record, c.record_problems = read_record(runs / f"{name}__{corner}" / RECORD, name, corner)
        lib = liberty_dir / f"{name}__{corner}.lib"
        if not lib.is_file() or name in reasons:  # a Liberty left by an earlier run is not this one's
            c.liberty_problems.append((f"no Liberty {_show(lib)}" if not lib.is_file() else
                                       f"{_show(lib)} is an earlier run's")
                                      + (f" ({reasons[name]})" if name in reasons else ""))
            continue
        try:
            group = parse(lib.read_text()).one("cell", name)
        except Exception as e:  # unreadable, or not the cell: judged, never skipped
            c.liberty_problems.append(f"{_show(lib)}: {str(e).strip(chr(39))}")
            continue
        files[name] = lib
        c.needed_entries = needed_entries(group)
        c.points = liberty_points(group)
        c.sta = read_check_each([lib])[lib]
        if name not in kit_cells:
            c.shipped_problems.append("the kit ships no such cell")
            continue
        c.needed_classes = needed_classes(ref.one("cell", name))
        c.capacitance = capacitance_rows(group, ref.one("cell", name))
        try:
            c.errors, c.leakage, problems, notes = compared(group, ref.one("cell", name))
        except IrvaError as e:  # the comparison crashed: the cell fails, naming it
            c.shipped_problems.append(_scrub(e.message))
            continue
        c.shipped_problems += problems
        c.shipped_notes += notes  # compared by interpolating ours at the kit's points
    run = run_independent(files, netlists, independent_runs, corner)
    for c in checks:
        if c.cell in files:
            c.findings = run["findings"].get(c.cell)
            if c.cell in run["errors"]:
                c.independent_problems.append(run["errors"][c.cell])
    return checks, run


def run_independent(files: dict[str, Path], netlists: list[Path], run_dir: Path, corner: str) -> dict:
    """The independent check, once over a library of every cell's Liberty; should that
    fail (a merge or a run that raised), each cell on its own, the runs done kept."""
    out = {"findings": {}, "errors": {}, "runs": 0, "whole": None, "values": 0}
    if not files:
        return out
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cache: dict = {}
    try:
        every = merge(list(files.values()), run_dir / f"every_cell__{corner}.lib", name=f"irva_kit_{corner}")
        checked = check_library(every, netlists, run_dir, cache=cache)
        out["runs"] = checked.runs
        for f in checked.findings:
            out["findings"].setdefault(f.cell, []).append(f)
        out["values"] = len(checked.findings)
        return out
    except Exception as e:
        out["whole"] = _scrub(f"{type(e).__name__}: {e}")
    for name, lib in files.items():
        try:
            checked = check_library(lib, netlists, run_dir, cells=[name], cache=cache)
        except Exception as e:
            out["errors"][name] = _scrub(f"{type(e).__name__}: {e}")
            continue
        out["runs"] += checked.runs
        out["values"] += len(checked.findings)
        out["findings"][name] = [f for f in checked.findings if f.cell == name]
    return out


_ERROR = re.compile(r"^irva: error: (\S+): (.*)$")
# make's record of a rule that failed (`make[1]: *** [Makefile:104: build/cells/x.lib] Error 2`,
# `... Killed`) or of a file it deleted after one, and of a run it stopped (`*** No rule ...`)
_MAKE_FAILED = re.compile(r"^g?make(?:\[\d+\])?: \*\*\* (.*)$")
_MAKE_TARGET = re.compile(r"^\[(?:[^\]]*?:\d+: )?([^\]]+)\] (.*)$")
_MAKE_DELETED = re.compile(r"^Deleting file '([^']+)'")


def _liberty_cell(target: str, cells: list[str], corner: str | None) -> str | None | bool:
    """The cell whose Liberty `target` is (`<cell>__<corner>.lib`); False for the Liberty
    of a cell not in `cells`; None for a target that is no cell's Liberty."""
    m = re.fullmatch(r"(.+?)__(.+)\.lib", Path(target).name)
    if not m or (corner is not None and m.group(2) != corner):
        return None
    return m.group(1) if m.group(1) in cells else False


def characterisation_errors(log: Path | None, cells: list[str], corner: str | None = None) -> dict[str, str]:
    """Why each cell whose characterisation failed in this run failed, from the log of
    the cells' make rules (`make kit` writes build/kit_cells.log): its `irva: error:
    <cell>: ...` line, else make's `*** [<cell's Liberty>] Error N` (or `Killed`) line of
    its rule (a crash that printed a traceback and no `irva: error:` line). A failure
    make records outside every cell's rule (a prerequisite's, a missing rule) fails
    every cell, and so does a non-zero exit status the kit rule wrote beside the log
    (LOG with the suffix .status) where the log names no failed rule: which Liberty is
    this run's cannot then be told. A log that is not given, missing or unreadable, or
    a status that is not a number, is an error: nothing could say that a Liberty found
    is this run's."""
    if log is None:
        raise IrvaError("-", "kit report", "no make log given: whether each cell's characterisation "
                        "failed in this run cannot be told")
    log = Path(log)
    try:
        text = log.read_text(errors="replace")
    except OSError as e:
        raise IrvaError("-", "kit report", f"make log {_show(log)} cannot be read "
                        f"({type(e).__name__}): whether each cell's characterisation failed in this run "
                        "cannot be told") from None
    found: dict[str, str] = {}
    made: dict[str, str] = {}  # make's own line of a cell's failed rule
    general: list[str] = []  # make's failures outside every cell's rule
    for line in text.splitlines():
        line = line.strip()
        m = _ERROR.match(line)
        if m:
            if m.group(1) in cells:
                found.setdefault(m.group(1), _scrub(f"characterisation failed: {m.group(2)}"))
            continue
        m = _MAKE_FAILED.match(line)
        if not m:
            continue
        what = m.group(1)
        t = _MAKE_TARGET.match(what) or _MAKE_DELETED.match(what)
        cell = _liberty_cell(t.group(1), cells, corner) if t else None
        if cell is False:
            continue  # another cell's rule, not judged here
        if cell is None:
            general.append(line)
        elif t.re is _MAKE_TARGET:
            made.setdefault(cell, f"characterisation failed: make: {t.group(2)} "
                                  "(no irva: error: line: it crashed or was stopped)")
        else:
            made.setdefault(cell, f"characterisation failed: make deleted {Path(t.group(1)).name}")
    for cell, reason in made.items():
        found.setdefault(cell, _scrub(reason))
    status = log.with_suffix(".status")
    code = 0
    if status.exists():
        try:
            code = int(status.read_text().strip())
        except (OSError, ValueError):
            raise IrvaError("-", "kit report", f"the cells' make status {_show(status)} is not a number: "
                            "whether each cell's characterisation failed cannot be told") from None
    if general or (code != 0 and not found):
        why = (f"make failed outside the cells' rules: {general[0]}" if general else
               f"make exited {code} (the kit rule's {status.name}) and its log names no failed rule")
        for cell in cells:
            found.setdefault(cell, _scrub(f"characterisation failed: {why}; which Liberty is this run's "
                                          "cannot be told"))
    return found


# ---------------------------------------------------------------- the report

def _scrub(text: str) -> str:
    """A text with no path of this machine: the repository's own relative, the kit's
    under $PDK_ROOT, any other folder left out."""
    text = str(text).replace(str(REPO) + "/", "")
    pdk = os.environ.get("PDK_ROOT")
    if pdk:
        text = text.replace(pdk.rstrip("/") + "/", "$PDK_ROOT/")
    return re.sub(r"(?<![\w$~.\-])/(?:[^\s/'\"()]+/)+", ".../", text)


def _show(path: Path | str) -> str:
    return _scrub(str(Path(path) if Path(path).is_absolute() else Path.cwd() / path))


def _pct(x: float | None, width: int = 6, digits: int = 2) -> str:
    return f"{x * 100:{width}.{digits}f}" if x is not None and np.isfinite(x) else f"{'-':>{width}s}"


def shipped_medians(c: CellCheck) -> dict[str, float]:
    """Median |ours / kit - 1| per class over the cell's points, and over its leakage states."""
    out = {k: v for (_, k), v in per_cell_medians(c.errors or []).items()}
    if c.leakage and c.leakage[0]:
        ours, kit = np.array(c.leakage[0]), np.array(c.leakage[1])
        if (kit != 0).any():  # the states the kit's leakage is not 0 in (a filler's is 0)
            out["leakage"] = float(np.median(np.abs(ours[kit != 0] / kit[kit != 0] - 1)))
        else:  # against 0: exact, or not at all
            out["leakage"] = 0.0 if (ours == 0).all() else float("inf")
    if c.capacitance:
        out["cap"] = float(np.median([abs(a / b - 1) for _, a, b in c.capacitance]))
    return out


def worst_entries(c: CellCheck) -> dict[str, tuple[float, bool]]:
    """The independent check's worst |written / independent - 1| per entry type, and
    whether every value of the type is within its tolerance."""
    out = {}
    for f in c.findings or []:
        err, ok = out.get(f.entry, (0.0, True))
        out[f.entry] = (max(err, f.error), ok and f.ok)
    return out


# the design Yosys maps with the kit library and proves against its RTL (as it does with
# every library `make` writes, tests/test_yosys.py), and where the library holds both tie
# cells, the design of constants whose tie cells `hilomap` places
YOSYS_DESIGN = REPO / "tests" / "cases" / "cmp4.v"
TIES_DESIGN = REPO / "tests" / "cases" / "ties.v"


def yosys_problems(library: Path) -> list[str]:
    """Yosys maps YOSYS_DESIGN with `library` alone and proves the netlist equivalent to
    its RTL, and, where the library holds both tie cells (yosys_check.TIES), TIES_DESIGN
    with `hilomap` onto them: what went wrong (nothing: it did)."""
    designs = [(YOSYS_DESIGN, None)]
    try:
        if set(TIES[::2]) <= library_cells(Path(library)):
            designs.append((TIES_DESIGN, TIES))
    except Exception:  # unreadable: map_and_prove names it below
        pass
    problems = []
    for design, ties in designs:
        with tempfile.TemporaryDirectory() as folder:
            try:
                result = map_and_prove(Path(library), design, design.stem, Path(folder), ties)
            except (IrvaError, OSError) as e:  # a library that cannot be read or found
                problems.append(f"Yosys: {e}")
                continue
        if result.get("proof") != "pass":
            problems.append(f"Yosys: the proof of {design.stem} did not pass")
    return problems


def git_state(out: Path | None = None) -> str:
    """The commit the report is made at, and whether the tree differs from it (the report
    `out` itself, which this run writes, aside)."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "no git commit found"
    mine = Path(out).resolve().relative_to(REPO).as_posix() if out and Path(out).resolve().is_relative_to(REPO) \
        else None
    changed = [ln for ln in git("status", "--porcelain").stdout.splitlines() if ln.strip() and ln[3:] != mine]
    return head.stdout.strip() + (f", tree dirty ({len(changed)} files changed or untracked)" if changed
                                  else ", tree clean")


def report(checks: list[CellCheck], bounds: dict, run: dict, command: str, made_at: str,
           library: str | None, own: list[str], corner: str, library_problems: list[str] = ()) -> str:
    verdicts = {c.cell: judge(c, bounds) for c in checks}
    passed = [c.cell for c in checks if not missed(verdicts[c.cell])]
    width = max([len(c.cell) for c in checks] + [4])
    lines = [f"The kit's cells at {corner}: cost, the kit's tables, OpenSTA, the independent check", "",
             f"{len(checks)} cells, {len(passed)} in the kit library, {len(checks) - len(passed)} left out.",
             f"medians: |ours / kit - 1| per class (%), over the kit's index points (leakage: over the "
             f"cell's states; a filler's against the kit's 0: 0.00 where ours is exactly 0); bounds (spec.toml "
             "[shipped.plain]): " + ", ".join(f"{k} {bounds[k] * 100:g} %" for k in CLASSES + ("leakage",))
             + "; cap: the pin capacitance's (capacitance, rise, fall, the ranges' ends), information, "
             "no bound.",
             "CPU s: user + sys of irva and all it started; wall s (workers); sessions: ngspice sessions; "
             "points: values of the cell_rise .. fall_power tables (cell.json).", ""]
    head = (f"{'cell':{width}s} {'CPU s':>8s} {'wall s (w)':>12s} {'sess':>5s} {'points':>7s} "
            f"{'OpenSTA':>8s} "
            + " ".join(f"{k:>7s}" for k in CLASSES + ("leakage", "cap"))
            + f" {'retry':>5s} {'slow':>4s}  verdict")
    lines += [head, "-" * len(head)]
    for c in checks:
        r, med = c.record, shipped_medians(c)
        cost = (f"{r['cpu_seconds']:8.1f} {r['wall_seconds']:8.1f} ({r['workers']:d}) {r['sessions']:5d} "
                f"{r['table_points']:7d}" if r else f"{'-':>8s} {'-':>12s} {'-':>5s} {'-':>7s}")
        sta = "-" if c.sta is None else ("clean" if not c.sta else f"{len(c.sta)} bad")
        meds = f"{sta:>8s} " + " ".join(_pct(med.get(k), 7) for k in CLASSES + ("leakage", "cap"))
        retries = f"{len(r['retries']):5d} {len(r['slow_nodes']):4d}" if r else f"{'-':>5s} {'-':>4s}"
        fail = missed(verdicts[c.cell])
        verdict = "in" if not fail else f"left out ({len(fail)} miss{'es' if len(fail) > 1 else ''})"
        lines.append(f"{c.cell:{width}s} {cost} {meds} {retries}  {verdict}")
    lines += ["", "The independent check: worst |written / independent - 1| per entry type (%; the logical "
              "ones, timing_sense, `when`, a tie's function and the cell's kind: ok or BAD; -: the cell has no "
              "such entry; none: it has, and none was checked)",
              "tolerances: " + ", ".join(f"{e} {SPEC['independent'][k] * 100:g} %" for e, k in (
                  ("delay", "delay"), ("transition", "transition"), ("power", "power"),
                  ("hidden", "hidden_power"), ("leakage", "leakage"), ("capacitance", "capacitance")))
              + " (power and hidden power: or 0.05 / 0.1 fJ, see spec.toml)", ""]
    head = f"{'cell':{width}s} " + " ".join(f"{s:>6s}" for s in ENTRIES.values()) + "  verdict"
    lines += [head, "-" * len(head)]
    for c in checks:
        worst, row = worst_entries(c), []
        ind = [v for k, v in verdicts[c.cell].items() if k.startswith("independent")]
        for e in ENTRIES:
            if e in worst:
                err, ok = worst[e]
                row.append((f"{'ok' if ok else 'BAD':>6s}" if e in LOGICAL
                            else _pct(err, 6, 3) + ("" if ok else "!")))
            else:
                row.append(f"{'none' if e in c.needed_entries else '-':>6s}")
        lines.append(f"{c.cell:{width}s} " + " ".join(f"{x:>6s}" for x in row) + "  "
                     + ("not checked" if not ind else "ok" if all(v.passed for v in ind) else "OVER"))
    lines += ["", "Left out, and the figures that missed:"]
    out = [c for c in checks if c.cell not in passed]
    for c in out:
        lines.append(f"  {c.cell}:")
        lines += [f"    {_scrub(m)}" for m in missed(verdicts[c.cell])]
    if not out:
        lines.append("  none")
    records = [c.record for c in checks if c.record]
    notes = [(c.cell, x) for c in checks for x in c.shipped_notes]
    lines += ["", "Tables whose index lacks a point of the kit's (the kit's load index of nor2_2 is its x1 "
              "cells', ours its derived drive's, x2), compared by interpolating ours linearly at the kit's "
              "points inside our index:"]
    lines += [f"  {x}" for _, x in notes] or ["  none"]
    lines += ["", "Retries (steps run again with another setting), from cell.json:"]
    retries = [(c.cell, x) for c in checks if c.record for x in c.record["retries"]]
    lines += [f"  {cell}: {x['step']}: {x['tries']} tries, {x['setting']}"
              for cell, x in retries] or ["  none"]
    lines += ["", "Slow nodes (a floating node's energy bounded, not waited for), from cell.json:"]
    slow = [(c.cell, x) for c in checks if c.record for x in c.record["slow_nodes"]]
    lines += [f"  {cell}: {x['step']}, input {x['edge']}, node {x['node']}: {x['off_mV']:g} mV off, "
              f"{x['capacitance_fF']:g} fF, rest {x['rest_fJ']:g} fJ, bound {x['bound_fJ']:g} fJ, "
              f"tolerance {x['tolerance_fJ']:g} fJ" for cell, x in slow] or ["  none"]
    differ = [(c.cell, c.record["table_points"], c.points) for c in checks
              if c.record and c.points and c.record["table_points"] != c.points["every table"]]
    lines += ["", "cell.json's table_points against the values of the cell's Liberty (every cell_rise .. "
              "fall_power table; in brackets the output pins' alone, hidden power left out):"]
    lines += [f"  {cell}: record {n}, Liberty {p['every table']} ({p['arcs']})" for cell, n, p in differ] \
        or ["  every record agrees"]
    lines += ["", "Totals:",
              f"  CPU seconds over the {len(records)} cells with a record: "
              f"{sum(r['cpu_seconds'] for r in records):.1f}",
              f"  wall seconds, summed over them: {sum(r['wall_seconds'] for r in records):.1f}",
              f"  ngspice sessions: {sum(r['sessions'] for r in records)}; table points: "
              f"{sum(r['table_points'] for r in records)}",
              f"  cells without a usable record: {len(checks) - len(records)}",
              f"  the independent check: {run['values']} values compared, {run['runs']} ngspice runs"
              + (f"; its run over every cell failed ({_scrub(run['whole'])}), so each cell was checked on "
                 "its own" if run["whole"] else ""),
              "", "Kit library: " + (f"{library}, the {len(passed)} cells marked in; "
                                     + (f"OpenSTA's read and Yosys's map found problems: "
                                        f"{'; '.join(library_problems)}" if library_problems
                                        else "OpenSTA reads it clean, and Yosys maps cmp4 (and, with its tie "
                                        "cells, ties by hilomap) with it and proves each netlist equivalent to "
                                        "its RTL") if library else
                                     "not written: " + ("; ".join(library_problems) or "no cell passed"))]
    if own:
        lines.append(f"  not in it: {', '.join(own)}, the project's own cell{'s' if len(own) > 1 else ''} "
                     "(the kit ships no tables to compare with; it is in the proving-set library)")
    lines += ["", f"Made by: {command}", f"at commit {made_at}"]
    return "\n".join(_scrub(ln) for ln in lines) + "\n"


# ---------------------------------------------------------------- main

def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("cells", nargs="+")
    p.add_argument("--liberty-dir", type=Path, required=True)
    p.add_argument("--runs", type=Path, required=True, help="the cells' run folders")
    p.add_argument("--corner", default="tt_1p20V_25C")
    p.add_argument("--shipped", type=Path, required=True, help="the kit's Liberty of the corner")
    p.add_argument("--netlist", type=Path, action="append", required=True)
    p.add_argument("--independent-runs", type=Path, required=True)
    p.add_argument("--out", type=Path, required=True)
    p.add_argument("--library", type=Path, required=True, help="the kit library of the passing cells")
    p.add_argument("--make-log", type=Path,
                   help="the log of the cells' make rules (their errors); without it the check fails")
    p.add_argument("--own", nargs="*", default=[], help="the project's own cells, not in this library")
    a = p.parse_args(argv)
    bounds = SPEC["shipped"]["plain"]
    made_at = git_state(a.out)
    args = [x for x in (argv if argv is not None else sys.argv[1:]) if x not in a.cells]
    command = (f"python -m irva.signoff.kit_report <the {len(a.cells)} cells above> "
               + " ".join(shlex.quote(_show(x) if os.sep in x else x) for x in args))
    if a.library.exists():
        a.library.unlink()  # no stale library of an earlier run, whatever this one ends in
    try:
        checks, run = check_cells(a.cells, a.liberty_dir, a.runs, a.corner, a.shipped, a.netlist,
                                  a.independent_runs, a.make_log)
    except IrvaError as e:
        print(f"irva: error: {_scrub(str(e))}", file=sys.stderr)
        return 2
    passed = [c for c in checks if cell_verdict(c, bounds).passed]
    library, library_problems = None, []
    if passed:
        try:
            merge([a.liberty_dir / f"{c.cell}__{a.corner}.lib" for c in passed], a.library,
                  name=f"irva_kit_{a.corner}")
            library = _show(a.library)
            library_problems = read_check_each([a.library])[a.library] + yosys_problems(a.library)
        except Exception as e:
            library_problems = [f"not written: {e}"]
    text = report(checks, bounds, run, command, made_at, library, a.own, a.corner, library_problems)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(text)
    return 0 if len(passed) == len(checks) and not library_problems else 1


if __name__ == "__main__":
    sys.exit(main())
