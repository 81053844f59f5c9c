"""A cell's truth table from ngspice, to judge the function `irva arcs` gives: one copy
of the cell per input state in one deck (decks/check_truth_table.sp), one operating point,
each output's voltage read as a logic level with a margin (a module the tests share, not
a test)."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from irva import ngspice
from irva.errors import IrvaError
from irva.kit import corner, open_kit
from irva.numbers import finite_float
from irva.signoff.liberty_check import parse_expr

CORNER = corner("tt", 1.2, 25.0)
HIGH = 0.9  # an output at or above HIGH x VDD is a logic 1
LOW = 0.1  # at or below LOW x VDD a logic 0; in between, neither
MAX_INPUTS = 5  # 2^5 copies of the cell in one deck at most
POWER_PORTS = {"VDD"}
GROUND_PORTS = {"VSS"}
STEP = "truth table"
NETLIST = "cell.spice"  # the cell's file beside the deck
_PRINTED = re.compile(r"^\s*v\((\w+)\)\s*=\s*(\S+)\s*$")
_VOLTAGE_LINE = re.compile(r"^\s*v\(", re.I)  # a line that opens as a printed voltage does


@dataclass(frozen=True)
class TruthTableRun:
    """What one deck needs: the cell's CDL text, its pins as `irva arcs` gave them, and
    the folder to run in."""
    cell: str
    cdl: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    folder: str


def ngspice_netlist(cdl: str, cell: str) -> str:
    """The cell as ngspice reads it: its definition, from its .SUBCKT line to the first
    .ENDS (what a reader of this one cell reads; a line after it is another cell's or
    none), each CDL `M` device an `X` instance of the kit's model subcircuit."""
    lines = cdl.splitlines(keepends=True)
    start = next(k for k, ln in enumerate(lines) if ln.split()[:2] and ln.split()[0].upper() == ".SUBCKT"
                 and ln.split()[1:2] == [cell])
    end = next(k for k in range(start, len(lines)) if lines[k].split()[:1]
               and lines[k].split()[0].upper() == ".ENDS")
    return "".join("X" + ln if ln[:1] in "Mm" else ln for ln in lines[start:end + 1])


def ports(cdl: str, cell: str) -> list[str]:
    """The ports on the cell's .SUBCKT line, in order."""
    for line in cdl.splitlines():
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].upper() == ".SUBCKT" and tokens[1] == cell:
            return tokens[2:]
    raise ValueError(f"no .SUBCKT line of {cell}")


def states(inputs: tuple[str, ...]) -> list[dict[str, int]]:
    """Every input state, the first input the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def node(state: int, pin: str) -> str:
    """The net of `pin` in the copy of input state `state`, as ngspice prints it."""
    return f"s{state}_{pin}".lower()


def copy_lines(run: TruthTableRun, k: int, state: dict[str, int]) -> list[str]:
    """Input state `k`'s sources and its copy of the cell."""
    nets = []
    for p in ports(run.cdl, run.cell):
        if p.upper() in POWER_PORTS:
            nets.append("vdd")
        elif p.upper() in GROUND_PORTS:
            nets.append("vss")
        elif p in run.inputs or p in run.outputs:
            nets.append(node(k, p))
        else:
            raise ValueError(f"port {p} of {run.cell} is neither an input, an output nor a supply")
    sources = [f"V{k}_{p} {node(k, p)} 0 {CORNER.vdd * v:g}" for p, v in state.items()]
    return sources + [f"X{k} {' '.join(nets)} {run.cell}"]


def deck(run: TruthTableRun) -> str:
    """The deck: one copy per input state, one `op`, one `print` per copy's output."""
    if len(run.inputs) > MAX_INPUTS:
        raise ValueError(f"{run.cell}: {len(run.inputs)} inputs, more than {MAX_INPUTS}")
    copies, prints = [], []
    for k, state in enumerate(states(run.inputs)):
        copies += copy_lines(run, k, state)
        prints += [f"print v({node(k, o)})" for o in run.outputs]
    kit = open_kit()
    return ngspice.render("check_truth_table.sp", cell=run.cell, mos_lib=kit.mos_lib,
                          mos_section=CORNER.mos_section, netlist=NETLIST, temp=f"{CORNER.temp:g}",
                          vdd=f"{CORNER.vdd:g}", copies="\n".join(copies), prints="\n".join(prints))


def wanted_nodes(run: TruthTableRun) -> list[str]:
    return [node(k, o) for k in range(2 ** len(run.inputs)) for o in run.outputs]


def read_voltages(out: str, wanted: list[str], cell: str, folder: str) -> dict[str, float]:
    """The voltage ngspice printed for each of `wanted`. A line that opens as a printed
    voltage but holds no finite number, a node printed twice or not wanted, or a wanted
    node not printed is an error naming the cell: never a level left out."""
    found: dict[str, float] = {}
    for number, line in enumerate(out.splitlines(), 1):
        if not _VOLTAGE_LINE.match(line):
            continue
        m = _PRINTED.match(line)
        value = finite_float(m.group(2)) if m else None
        if value is None or m.group(1) not in wanted or m.group(1) in found:
            raise IrvaError(cell, STEP, f"ngspice's output in {folder} line {number}: "
                            f"{line.strip()[:80]!r} is not one wanted voltage printed once")
        found[m.group(1)] = value
    missing = [n for n in wanted if n not in found]
    if missing:
        raise IrvaError(cell, STEP, f"ngspice printed no voltage for {', '.join(missing)} (in {folder})")
    return found


def simulate(run: TruthTableRun) -> dict[str, float]:
    """Every copy's output voltages (node -> V) from one ngspice run in `run.folder`; a
    failed run is an IrvaError."""
    out = ngspice.run(deck(run), Path(run.folder), open_kit(), run.cell, STEP,
                      files={NETLIST: ngspice_netlist(run.cdl, run.cell)})
    return read_voltages(out, wanted_nodes(run), run.cell, run.folder)


def level(volts: float) -> int | None:
    """1 at or above HIGH x VDD, 0 at or below LOW x VDD, None in between."""
    if volts >= HIGH * CORNER.vdd:
        return 1
    if volts <= LOW * CORNER.vdd:
        return 0
    return None


def disagreements(functions: dict[str, str], inputs: tuple[str, ...],
                  voltages: dict[str, float]) -> list[str]:
    """Each (state, output) where the voltage is not the level the Liberty function gives,
    in words; none when ngspice confirms every function."""
    found = []
    for o, text in functions.items():
        f = parse_expr(text, set(inputs))
        for k, state in enumerate(states(inputs)):
            want = int(f({p: bool(v) for p, v in state.items()}))
            volts = voltages[node(k, o)]
            if level(volts) != want:
                where = " ".join(f"{p}={v}" for p, v in state.items())
                found.append(f"{o} at {where}: {volts:.4g} V, {text} gives {want}")
    return found
