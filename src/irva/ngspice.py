"""Run one ngspice deck in its own folder and read back its `.measure` results.

A run that exits non-zero, reports an error or a convergence failure, or leaves a
wanted measurement unmeasured raises `IrvaError`; no default value stands in.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path
from string import Template

from .errors import IrvaError
from .kit import Kit
from . import session

DECKS = Path(__file__).parent / "decks"

_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", re.M)
_BRANCH = re.compile(r"^\s*([\w.#:]+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", re.M)
_FAILURES = [
    re.compile(p, re.I | re.M) for p in (
        r"^\s*error\b", r"\bfailed!?\s*$", r"timestep too small", r"singular matrix",
        r"no convergence", r"gmin stepping failed", r"source stepping failed",
        r"could not find", r"unknown subckt", r"fatal", r"simulations?(\(s\))? aborted",
    )
]
# ngspice's own warnings open their line with "Warning" ("Warning: Dynamic gmin stepping
# failed" before the next way to the operating point is tried): such a line is no failure
# unless it holds one of _HARD, which end an analysis whatever the line opens with. The
# word elsewhere in a line (a node or a file named so) excuses nothing.
_WARNING = re.compile(r"^\s*warning\b", re.I)
_HARD = re.compile(r"error|timestep too small|aborted|fatal|doanalyses", re.I)


def render(template: str, **values) -> str:
    """Fill a deck template from `decks/`; a placeholder left unfilled is an error."""
    text = (DECKS / template).read_text()
    try:
        return Template(text).substitute(**{k: str(v) for k, v in values.items()})
    except KeyError as e:
        raise IrvaError(values.get("cell", "?"), "deck", f"{template}: no value for {e}") from e


def _prepare(folder: Path, deck: str, kit: Kit, files: dict[str, str] | None) -> None:
    """`folder` made fresh, with the deck, the kit's .spiceinit and `files` beside it."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)


def run(deck: str, folder: Path, kit: Kit, cell: str, step: str, check: bool = True,
        files: dict[str, str] | None = None) -> str:
    """Run `deck` in `folder` (made fresh) with the kit's .spiceinit and `files` (what the
    deck `source`s or includes, by name) beside it; return stdout. With `check` False a
    reported problem (a failed measurement, say) is left for the caller to `check`; a
    non-zero exit still raises."""
    _prepare(folder, deck, kit, files)
    try:
        proc = session.run(["ngspice", "-b", "deck.sp"], folder, kit.env())
    except FileNotFoundError as e:
        raise IrvaError(cell, step, "ngspice is not installed") from e
    out = proc.stdout + "\n" + proc.stderr
    (folder / "ngspice.out").write_text(out)
    if proc.returncode != 0:
        raise IrvaError(cell, step, f"ngspice exited {proc.returncode} in {folder}: "
                        f"{_first_problem(out) or out.strip()[-300:]}")
    if check:
        check_output(out, folder, cell, step)
    return out


# a session's `.control` echoes this before and after each of its points
POINT = "irva_point"
_POINT = re.compile(rf"^{POINT} (\d+) (start|end)\s*$", re.M)


def point_lines(k: int) -> tuple[str, str]:
    """The `echo` lines that open and close point `k` of a session."""
    return f"echo {POINT} {k} start", f"echo {POINT} {k} end"


# A point whose transient stops short of its end ("timestep too small") is run again
# within its session, from its DC point, under the next try's settings: the session
# echoes this line before each try after the first, and only the last try's output is
# the point's. Each transient of a try is followed by stop_check(t_stop).
TRY = "irva_try"
_TRY = re.compile(rf"^{TRY} (\d+) (\d+)\s*$", re.M)
_STOPPED = "irva_stopped"


def stop_check(t_stop: float) -> str:
    """`.control` lines after a `tran` to `t_stop` (the value its line says): note when it
    stopped short of it (ngspice goes on with the script after a failed transient, its
    plot cut where it stopped; with no plot at all, `time` is not there and the try
    counts as stopped too)."""
    return (f"if time[length(time)-1] ge {t_stop * (1 - 1e-6):.9e}\nelse\n"
            f"  set {_STOPPED} = 1\nend")


def tried_point(k: int, tries: list[str], options: list[str]) -> str:
    """Point `k`'s `.control` lines: `tries[0]`, and while a try stopped short, the next
    one, each under its own `.option` values (`options[r]`); then the first try's options
    again for the points that follow."""
    start, end = point_lines(k)
    inner = ""
    for r in reversed(range(1, len(tries))):
        inner = (f"if ${_STOPPED} eq 1\necho {TRY} {k} {r}\ndestroy all\nset {_STOPPED} = 0\n"
                 f"option {options[r]}\n{tries[r]}\n{inner}\noption {options[0]}\nend")
    return f"{start}\nset {_STOPPED} = 0\n{tries[0]}\n{inner}\ndestroy all\n{end}"


def last_try(segment: str) -> tuple[int, str]:
    """A point's output (run_session's segment) -> (its last try, that try's output)."""
    marks = list(_TRY.finditer(segment))
    if not marks:
        return 0, segment
    return int(marks[-1].group(2)), segment[marks[-1].end():]


def run_session(deck: str, folder: Path, kit: Kit, cell: str, steps: list[str]) -> list[str]:
    """Run a deck whose `.control` runs len(steps) points in one ngspice process, each
    between the lines of point_lines(k); return each point's output. ngspice writes all
    of it, its errors too, in order to its log (`-o`), so that what a point reports stays
    with that point. What the deck reports before its first point (a missing file, an
    unknown subckt) fails the first point; a session that exits non-zero or ends before
    every point has ended fails the point it was in: a table is never handed back in part."""
    _prepare(folder, deck, kit, None)
    log = folder / "ngspice.out"
    try:
        proc = session.run(["ngspice", "-b", "-o", log.name, "deck.sp"], folder, kit.env())
    except FileNotFoundError as e:
        raise IrvaError(cell, steps[0], "ngspice is not installed") from e
    out = log.read_text(errors="replace") if log.is_file() else ""
    out += proc.stdout + proc.stderr
    marks = {(int(m.group(1)), m.group(2)): m for m in _POINT.finditer(out)}
    if proc.returncode != 0:
        problem = _first_problem(out)
        at = out.find(problem) if problem else len(out)
        # the point the first problem lies in, else the last one that started
        current = max((k for (k, what), m in marks.items() if what == "start" and m.start() <= at), default=0)
        raise IrvaError(cell, steps[min(current, len(steps) - 1)],
                        f"ngspice exited {proc.returncode} in {folder}: {problem or out.strip()[-300:]}")
    first = marks.get((0, "start"))
    check_output(out[:first.start()] if first else out, folder, cell, steps[0])
    segments = []
    for k, step in enumerate(steps):
        if (k, "start") not in marks or (k, "end") not in marks:
            raise IrvaError(cell, step, f"the ngspice session in {folder} ended before this point did")
        segments.append(out[marks[(k, "start")].end():marks[(k, "end")].start()])
    return segments


def check_output(out: str, folder: Path, cell: str, step: str, ignore: list[str] = (),
                 measures: bool = True) -> None:
    """Raise on the first error, convergence failure or failed measurement reported,
    but a failed measurement whose line holds one of `ignore` (a caller that does not
    use those), or any failed measurement with `measures` False (a caller that reads
    some measurements before judging the others)."""
    problem = _first_problem(out, ignore, measures)
    if problem:
        raise IrvaError(cell, step, f"ngspice run in {folder}: {problem}")


# every pattern of _FAILURES holds one of these words: only a line with one is read
_WORDS = re.compile(r"error|fail|timestep|singular|convergence|could not find|unknown subckt|fatal|"
                    r"abort", re.I)


def _candidate_lines(out: str):
    """The lines of `out` that hold one of `_WORDS`, in order (a table build prints
    hundreds of thousands of lines, nearly all of them routine)."""
    last = -1
    for m in _WORDS.finditer(out):
        start = out.rfind("\n", 0, m.start()) + 1
        if start == last:
            continue
        last = start
        end = out.find("\n", m.start())
        yield out[start:] if end < 0 else out[start:end]


def _first_problem(out: str, ignore: list[str] = (), measures: bool = True) -> str | None:
    for line in _candidate_lines(out):
        if "meas" in line.lower() and (not measures or (ignore and any(i in line for i in ignore))):
            continue
        if any(p.search(line) for p in _FAILURES):
            if _WARNING.match(line) and not _HARD.search(line):
                continue
            return line.strip()
    return None


def all_measures(out: str) -> dict[str, float]:
    """Every `name = value` measurement printed in `out`, by lower-case name."""
    return {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(out)}


def measures(out: str, wanted: list[str], cell: str, step: str) -> dict[str, float]:
    found = all_measures(out)
    missing = [w for w in wanted if w.lower() not in found]
    if missing:
        raise IrvaError(cell, step, f"not measured: {', '.join(missing)}")
    return {w: found[w.lower()] for w in wanted}


def op_values(out: str) -> dict[str, float]:
    """`print all` after `op`: node voltages and source branch currents."""
    return {m.group(1).lower(): float(m.group(2)) for m in _BRANCH.finditer(out)}


def read_raw(path: Path) -> dict[str, "np.ndarray"]:
    """The first plot of an ngspice binary raw file (`set filetype=binary`, `write`):
    vector name -> values (complex for an `.ac` plot)."""
    plots = read_raw_plots(path)
    if not plots:
        raise IrvaError("-", "raw", f"{path}: not a binary raw file")
    return plots[0]


def read_raw_plots(path: Path) -> list[dict[str, "np.ndarray"]]:
    """Every plot of a binary raw file that `set appendwrite` grew, in order."""
    import numpy as np

    data = Path(path).read_bytes()
    plots, at = [], 0
    while True:
        mark = data.find(b"Binary:\n", at)
        if mark < 0:
            return plots
        lines = data[at:mark].decode(errors="replace").splitlines()
        head = {ln.split(":", 1)[0]: ln.split(":", 1)[1].strip() for ln in lines if ":" in ln}
        nvars, npoints = int(head["No. Variables"]), int(head["No. Points"])
        first = next(k for k, ln in enumerate(lines) if ln.startswith("Variables:")) + 1
        names = [ln.split()[1] for ln in lines[first:first + nvars]]
        dtype = np.complex128 if "complex" in head.get("Flags", "") else np.float64
        count = nvars * npoints
        if len(data) < mark + 8 + count * np.dtype(dtype).itemsize:
            raise IrvaError("-", "raw", f"{path}: cut short, expected {count} values")
        values = np.frombuffer(data, dtype=dtype, count=count, offset=mark + 8).reshape(npoints, nvars)
        plots.append({n: values[:, k] for k, n in enumerate(names)})
        at = mark + 8 + count * np.dtype(dtype).itemsize
