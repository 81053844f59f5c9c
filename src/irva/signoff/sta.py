"""OpenSTA checks on a Liberty library: it reads cleanly, and the delays it computes.

Each check runs one Tcl script from the repository's `sta/` folder with
`sta -no_init -no_splash -exit`; the script reads its parameters from a small
`key value` file named by $IRVA_STA_PARAMS. OpenSTA prints warnings and errors on
stdout, so stdout and stderr are read together.

Times are in ns and capacitances in pF: every script sets OpenSTA's command units
to those, whatever the library's own units are.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Sequence

from ..errors import IrvaError
from ..numbers import finite_float
from ..liberty_parse import parse
from .gates import Verdict, clean_gate, each_gate

STA_SCRIPTS = Path(__file__).resolve().parents[3] / "sta"
STA_COMMAND = ["sta", "-no_init", "-no_splash", "-exit"]
_PROBLEM = re.compile(r"\b(Warning|Error)\b")


@dataclass
class StaRun:
    output: str  # stdout + stderr
    returncode: int
    folder: Path

    def problems(self) -> list[str]:
        """The lines that report a warning or an error."""
        return [ln.rstrip() for ln in self.output.splitlines() if _PROBLEM.search(ln)]

    def tagged(self, tag: str) -> list[list[str]]:
        """The `irva-<tag> ...` lines the script printed, split into words."""
        prefix = f"irva-{tag} "
        return [ln[len(prefix):].split() for ln in self.output.splitlines() if ln.startswith(prefix)]


def run_script(script: str, params: Sequence[tuple[str, object]], folder: Path) -> StaRun:
    """Run `sta/<script>` in `folder` with `params` (a list of (key, value) lines)."""
    path = STA_SCRIPTS / script
    folder = Path(folder).resolve()  # sta runs in it: a relative params path would not resolve
    if not path.is_file():
        raise IrvaError("-", "sta", f"no script {script} in the sta folder")
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for key, value in params:
        text = str(value)
        if "\n" in text:
            raise IrvaError("-", "sta", f"parameter {key} holds a newline")
        lines.append(f"{key} {text}")
    (folder / "params.txt").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, IRVA_STA_PARAMS=str(folder / "params.txt"))
    try:
        proc = subprocess.run(STA_COMMAND + [str(path)], cwd=folder, env=env,
                              capture_output=True, text=True)
    except FileNotFoundError as e:
        raise IrvaError("-", "sta", "OpenSTA (sta) is not installed") from e
    out = proc.stdout + ("\n" + proc.stderr if proc.stderr else "")
    (folder / f"{Path(script).stem}.out").write_text(out)
    return StaRun(out, proc.returncode, folder)


def _folder(out_dir: Path | None, name: str) -> tuple[Path, bool]:
    if out_dir is not None:
        return Path(out_dir) / name, False
    return Path(tempfile.mkdtemp(prefix=f"irva-sta-{name}-")), True


def _culprit(lines: list[str], files: list[Path], top: str | None) -> str:
    """The input file the first offending line names, else the top, else the first file."""
    for ln in lines:
        for f in files:
            if f.name in ln:
                return str(f)
    if top:
        return top
    return str(files[0]) if files else "-"


def read_check(liberty_files: Iterable[Path | str], verilog: Path | str | None = None,
               spef: Path | str | None = None, sdf: Path | str | None = None,
               top: str | None = None, out_dir: Path | None = None) -> StaRun:
    """OpenSTA reads every file: it must exit 0 and print no Warning or Error line.

    With `verilog`, the design is linked as `top`; SPEF and SDF need the design.
    Raises `IrvaError(<file or top>, "sta", <offending lines>)`."""
    libs = [Path(p) for p in liberty_files]
    if not libs:
        raise IrvaError("-", "sta", "read_check needs at least one liberty file")
    if (spef or sdf) and not verilog:
        raise IrvaError(top or "-", "sta", "SPEF and SDF need a verilog netlist to annotate")
    if verilog and not top:
        raise IrvaError(str(verilog), "sta", "a verilog netlist needs its top module name")
    files = libs + [Path(p) for p in (verilog, spef, sdf) if p]
    for f in files:
        if not f.is_file():
            raise IrvaError(str(f), "sta", "file not found")
    params: list[tuple[str, object]] = [("liberty", f.resolve()) for f in libs]
    if verilog:
        params += [("verilog", Path(verilog).resolve()), ("top", top)]
    if spef:
        params.append(("spef", Path(spef).resolve()))
    if sdf:
        params.append(("sdf", Path(sdf).resolve()))
    folder, temporary = _folder(out_dir, "read_check")
    try:
        run = run_script("read_check.tcl", params, folder)
    finally:
        if temporary:
            shutil.rmtree(folder, ignore_errors=True)
    bad = run.problems()
    if run.returncode != 0 or bad or not run.tagged("done"):
        lines = bad or [f"sta exited {run.returncode}"] + run.output.strip().splitlines()[-5:]
        raise IrvaError(_culprit(bad, files, top), "sta", "\n".join(lines))
    return run


def read_check_each(liberty_files: Iterable[Path | str]) -> dict[Path, list[str]]:
    """`read_check` on each Liberty file alone: its offending lines (none when clean)."""
    found = {}
    for f in map(Path, liberty_files):
        try:
            read_check([f])
            found[f] = []
        except IrvaError as e:
            found[f] = e.message.splitlines()
    return found


def read_verdict(found: dict[Path, list[str]]) -> Verdict:
    """Every file read clean (the result of `read_check_each`)."""
    return each_gate({str(f): clean_gate(lines, Path(f).name) for f, lines in found.items()},
                     "OpenSTA reads")


# ---------------------------------------------------------------- dcalc

@dataclass
class Dcalc:
    """One arc's numbers at one point, as OpenSTA's report_dcalc computed them (ns)."""
    in_edge: str  # rise | fall
    out_edge: str  # rise | fall
    delay: float
    slew: float


class DcalcPoint(dict):
    """One point's arcs, keyed by the timing group's `when` (None: unconditional): for a
    unate group its one arc; `non_unate` holds each non_unate group's two arcs for the
    point's input edge, by output edge ({"rise": Dcalc, "fall": Dcalc})."""

    def __init__(self):
        super().__init__()
        self.non_unate: dict[str | None, dict[str, Dcalc]] = {}


_EDGE = {"^": "rise", "v": "fall"}


def normalise_when(expr: str) -> str:
    """A `when` expression in one spelling: no blanks, `&` as `*`, `|` as `+`, no
    parentheses around the whole, none at all in a conjunction of literals
    ("((A2*B1)*!B2)*!C1", as OpenSTA prints a state, is "A2*B1*!B2*!C1")."""
    s = re.sub(r"\s+", "", expr).replace("&", "*").replace("|", "+")
    if not re.search(r"[+^]|!\(", s):  # a conjunction of literals: OpenSTA nests it in pairs
        return s.replace("(", "").replace(")", "")
    while s.startswith("(") and s.endswith(")") and _balanced(s[1:-1]):
        s = s[1:-1]
    return s


def _balanced(s: str) -> bool:
    depth = 0
    for ch in s:
        depth += ch == "("
        depth -= ch == ")"
        if depth < 0:
            return False
    return depth == 0


def _cell_ports(liberty: Path, cell: str) -> tuple[list[str], list[str], list[str | None]]:
    """Inputs, outputs of `cell`, and the `when` strings of its timing groups, as
    the library spells them."""
    lib = parse(Path(liberty).read_text())
    groups = lib.sub("cell", cell)
    if len(groups) != 1:
        raise IrvaError(cell, "dcalc", f"{len(groups)} cells named {cell} in {Path(liberty).name}")
    inputs, outputs, whens = [], [], []
    for pin in groups[0].sub("pin"):
        direction = (pin.attr("direction") or "").strip('"')
        (outputs if direction == "output" else inputs).append(pin.name)
        for t in pin.sub("timing"):
            whens.append(t.attr("when"))
    return inputs, outputs, whens


def _one_instance_verilog(cell: str, inputs: list[str], outputs: list[str]) -> str:
    ports = inputs + outputs
    lines = [f"module irva_{cell} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in inputs] + [f"  output {p};" for p in outputs]
    conns = ", ".join(f".{p}({p})" for p in ports)
    lines += [f"  {cell} u0 ({conns});", "endmodule", ""]
    return "\n".join(lines)


_ARC_LINE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$")
_ANY_ARC_LINE = re.compile(r"^\S+ \S+ -> \S+ \S+\s*$")
_VALUE = re.compile(r"^(Delay|Slew) = (.*?)\s*$")


def parse_report_dcalc(text: str, related_pin: str, pin: str, cell: str = "-",
                       step: str = "dcalc") -> list[list[Dcalc]]:
    """report_dcalc output -> per timing edge (a `Library:` block), its arcs.

    Each arc line (`B1 ^ -> Y v`) is followed by one `Delay = <number>` and one
    `Slew = <number>` line before the next arc or block. An arc line of other pins or of
    a transition other than ^ or v (a tri-state arc's `TE_B v -> Z Z1`), a
    Delay or Slew line outside an arc, given twice for one arc or whose value is no
    number, and an arc without both, are errors naming `cell` and `step`: a line
    missing or garbled never moves one arc's number onto another."""
    edges: list[list[Dcalc]] = []
    current: Dcalc | None = None

    def complete(arc: Dcalc | None) -> None:
        if arc is not None and (arc.delay != arc.delay or arc.slew != arc.slew):  # nan: not printed
            raise IrvaError(cell, step, f"report_dcalc printed no {'Delay' if arc.delay != arc.delay else 'Slew'} "
                            f"for input {arc.in_edge} to output {arc.out_edge}")

    for line in text.splitlines():
        if line.startswith("Library:"):
            complete(current)
            edges.append([])
            current = None
            continue
        m = _ARC_LINE.match(line)
        if m:
            if not edges:
                raise IrvaError(cell, step, f"report_dcalc arc line outside an edge: {line}")
            if (m.group(1), m.group(3)) != (related_pin, pin):
                raise IrvaError(cell, step, f"unexpected arc in report_dcalc: {line}")
            complete(current)
            current = Dcalc(_EDGE[m.group(2)], _EDGE[m.group(4)], float("nan"), float("nan"))
            edges[-1].append(current)
            continue
        if _ANY_ARC_LINE.match(line):
            raise IrvaError(cell, step, f"report_dcalc arc {line.strip()!r}: a transition other than ^ or v "
                            "(a tri-state arc's) is not read")
        m = _VALUE.match(line)
        if m:
            if current is None:
                raise IrvaError(cell, step, f"report_dcalc {m.group(1)} line outside an arc: {line.strip()!r}")
            value = finite_float(m.group(2))
            if value is None:
                raise IrvaError(cell, step, f"report_dcalc {m.group(1)} that is no number: {line.strip()!r}")
            attr = m.group(1).lower()
            if getattr(current, attr) == getattr(current, attr):  # not nan: printed already
                raise IrvaError(cell, step, f"two report_dcalc {m.group(1)} lines for input {current.in_edge} "
                                f"to output {current.out_edge}: an arc line is missing")
            setattr(current, attr, value)
    complete(current)
    return edges


def dcalc(liberty: Path | str, cell: str, related_pin: str, pin: str,
          points: Sequence[tuple[str, float, float]],
          out_dir: Path | None = None) -> list[DcalcPoint]:
    """For each (input edge, input slew ns, load pF) point, the delay and output slew
    OpenSTA computes from `liberty` for `related_pin` -> `pin` of `cell`.

    One sta run for all points. The result has one dict per point (a `DcalcPoint`),
    keyed by the timing group's `when` as the library spells it (None for an
    unconditional group); a non_unate group, which times both output edges, is in its
    `non_unate`, by `when` and output edge.
    The slew set on the input port is the slew OpenSTA looks the tables up with
    (`input_net_transition`); with the kit's 20-80 % thresholds and
    slew_derate_from_library 1 it is the library's index value itself."""
    liberty = Path(liberty)
    inputs, outputs, whens = _cell_ports(liberty, cell)
    if related_pin not in inputs or pin not in outputs:
        raise IrvaError(cell, "dcalc", f"no arc {related_pin} -> {pin}: inputs {inputs}, outputs {outputs}")
    spelling = {normalise_when(w): w for w in whens if w}
    for edge, slew, load in points:
        if edge not in ("rise", "fall"):
            raise IrvaError(cell, "dcalc", f"input edge {edge!r} is not rise or fall")
        if not (slew >= 0 and load >= 0):
            raise IrvaError(cell, "dcalc", f"bad point slew={slew} load={load}")
    folder, temporary = _folder(out_dir, f"dcalc_{cell}_{related_pin}_{pin}")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "one.v"
        netlist.write_text(_one_instance_verilog(cell, inputs, outputs))
        params: list[tuple[str, object]] = [
            ("liberty", liberty.resolve()), ("verilog", netlist.resolve()), ("top", f"irva_{cell}"),
            ("instance", "u0"), ("from", related_pin), ("to", pin)]
        params += [("point", f"{e} {s:.9g} {c:.9g}") for e, s, c in points]
        run = run_script("dcalc.tcl", params, folder)
    finally:
        if temporary:
            shutil.rmtree(folder, ignore_errors=True)
    step = f"dcalc {related_pin}->{pin}"
    if run.returncode != 0 or not run.tagged("done"):
        raise IrvaError(cell, step, "\n".join(run.problems() or run.output.strip().splitlines()[-5:]))
    # split the output at the point markers
    chunks = re.split(r"^irva-point .*$", run.output, flags=re.M)[1:]
    if len(chunks) != len(points):
        raise IrvaError(cell, step, f"{len(chunks)} point reports for {len(points)} points")
    results = []
    for (edge, slew, load), chunk in zip(points, chunks):
        conds = [ln[len("irva-edge"):].strip() for ln in chunk.splitlines() if ln.startswith("irva-edge")]
        if "" in conds:
            raise IrvaError(cell, step, "an irva-edge line without its condition")
        edges = parse_report_dcalc(chunk, related_pin, pin, cell, step)
        if len(conds) != len(edges):
            raise IrvaError(cell, step, f"{len(conds)} timing edges but {len(edges)} report_dcalc blocks")
        point = DcalcPoint()
        for cond, arcs in zip(conds, edges):
            key = None if cond == "-" else spelling.get(normalise_when(cond), cond)
            mine = [a for a in arcs if a.in_edge == edge]
            both = len(mine) == 2 and {a.out_edge for a in mine} == {"rise", "fall"}
            if len(mine) != 1 and not both:
                raise IrvaError(cell, step, f"{len(mine)} arcs for input {edge} when {key}")
            for a in mine:
                if a.delay != a.delay or a.slew != a.slew:  # nan: not printed
                    raise IrvaError(cell, step, f"report_dcalc printed no delay or slew for input {edge} "
                                    f"to output {a.out_edge} when {key}")
            if key in point or key in point.non_unate:
                raise IrvaError(cell, step, f"two timing groups with when {key}")
            if both:  # a non_unate group times both output edges
                point.non_unate[key] = {a.out_edge: a for a in mine}
            else:
                point[key] = mine[0]
        if not point and not point.non_unate:
            raise IrvaError(cell, step, f"OpenSTA found no arc {related_pin} -> {pin}")
        results.append(point)
    return results
