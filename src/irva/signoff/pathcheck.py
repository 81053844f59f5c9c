"""Whole-path check: OpenSTA's arrival through a chain of cells against ngspice.

A chain (`tests/cases/chain4.v` or `chain5.v`, wire capacitances in the SPEF beside
it) is timed by OpenSTA from the library under test, its input port to its output
port, for a rising and a falling input, with the SDC of the spec's `[path]` table
(`spec.toml`; a chain may set its own output load and says so); OpenSTA writes an
SDF, and a fresh OpenSTA run reads it back with no Warning or Error. ngspice then
simulates the same chain at transistor level: the kit's cells, the SPEF's wire
capacitances to ground, the same output load and an input ramp whose slew (between
the library's slew thresholds, derated) is the transition set in OpenSTA. The path
delay, 50 % input to 50 % output, is compared edge by edge.

The check reports; it does not judge: `check_chain` returns both delays and the
relative error, and `within_tolerance` says whether every edge is inside it.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import IrvaError
from ..numbers import finite_float
from ..kit import Corner, Kit, corner as make_corner, open_kit
from ..liberty_parse import floats, parse, read_header
from ..netlist import read_subckt
from .. import ngspice
from . import sta
from .gates import Verdict, each_gate, path_gate
from .spec import SPEC

REPO = Path(__file__).resolve().parents[3]
CASES = REPO / "tests" / "cases"
PATH = SPEC["path"]
TOLERANCE = PATH["tolerance"]
NS, PF, FF = 1e-9, 1e-12, 1e-15

# Chain field -> the spec's [path] key it defaults to
SPEC_KEYS = {"slew": "input_transition", "load": "load", "clock_period": "clock_period",
             "input_delay": "input_delay", "output_delay": "output_delay"}


@dataclass(frozen=True)
class Chain:
    """A chain design and how it is driven. The SDC values are the spec's; a chain
    that sets one itself names its spec key in `overrides`."""
    verilog: Path
    spef: Path
    top: str
    input: str
    output: str
    ties: tuple[tuple[str, int], ...]  # inputs held at 0 or 1
    slew: float = PATH["input_transition"]  # ns, at the library's slew thresholds
    load: float = PATH["load"]  # pF on the output port, besides its wire
    clock_period: float = PATH["clock_period"]  # ns, the virtual clock of the delays
    input_delay: float = PATH["input_delay"]  # ns
    output_delay: float = PATH["output_delay"]  # ns
    overrides: tuple[str, ...] = ()  # spec [path] keys this chain sets itself

    def __post_init__(self):
        differs = {key for name, key in SPEC_KEYS.items() if getattr(self, name) != PATH[key]}
        if differs != set(self.overrides):
            raise IrvaError(self.top, "pathcheck", f"values differing from the spec's [path]: "
                            f"{sorted(differs)}, overrides named: {sorted(self.overrides)}")


CHAIN4 = Chain(CASES / "chain4.v", CASES / "chain4.spef", "chain4", "a", "y",
               (("hi", 1), ("lo", 0)))
# buf_8 drives 0.3 pF: the load its eight-fold drive is for, inside its drive-scaled
# index_2 (0.001 to 2.4 pF), where the spec's 0.01 pF would sit in its first interval
CHAIN5 = Chain(CASES / "chain5.v", CASES / "chain5.spef", "chain5", "a", "y",
               (("hi", 1), ("lo", 0)), load=0.3, overrides=("load",))
CHAINS = (CHAIN4, CHAIN5)


# ---------------------------------------------------------------- design files

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]  # cell pin -> net


@dataclass
class Module:
    name: str
    inputs: list[str]
    outputs: list[str]
    instances: list[Instance] = field(default_factory=list)


_MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", re.S)
_DECL = re.compile(r"\b(input|output|wire)\s+([^;]*);")
_INST = re.compile(r"\b(\w+)\s+(\w+)\s*\(\s*(\.[^;]*)\)\s*;", re.S)
_CONN = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")


def read_verilog(path: Path, top: str) -> Module:
    """A flat structural netlist: scalar ports, wires, instances with named connections."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    for m in _MODULE.finditer(text):
        if m.group(1) != top:
            continue
        body = m.group(3)
        mod = Module(top, [], [])
        for kind, names in _DECL.findall(body):
            if kind != "wire":
                getattr(mod, kind + "s").extend(n.strip() for n in names.split(","))
        body = _DECL.sub("", body)
        for cell, name, conns in _INST.findall(body):
            mod.instances.append(Instance(name, cell, dict(_CONN.findall(conns))))
        return mod
    raise IrvaError(top, "pathcheck", f"no module {top} in {Path(path).name}")


def read_spef_caps(path: Path) -> dict[str, float]:
    """Total capacitance per net (F) from a SPEF's *D_NET lines; a SPEF with none (no
    wire capacitance at all) or a *D_NET line whose total is no number raises."""
    name = Path(path).name
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(FF|PF)\s*$", text, re.M)
    if not unit:
        raise IrvaError(name, "pathcheck", "no *C_UNIT in FF or PF")
    scale = float(unit.group(1)) * (FF if unit.group(2) == "FF" else PF)
    caps = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.M):
        m = re.fullmatch(r"\*D_NET\s+(\S+)\s+([\d.eE+-]+)\s*", line)
        try:
            caps[m.group(1)] = float(m.group(2)) * scale
        except (AttributeError, ValueError):
            raise IrvaError(name, "pathcheck", f"a *D_NET line without a net and its total "
                            f"capacitance: {line.strip()!r}") from None
    if not caps:
        raise IrvaError(name, "pathcheck", "no *D_NET section: the SPEF gives no net a wire capacitance")
    return caps


def design_nets(mod: Module) -> set[str]:
    """The nets of a design: its ports and every net an instance connects."""
    return set(mod.inputs) | set(mod.outputs) | {n for i in mod.instances for n in i.pins.values()}


def chain_wire_caps(chain: Chain, every_net: bool = True) -> dict[str, float]:
    """The chain's wire capacitance per net (F) from its SPEF, which must hold a *D_NET
    for every net of the design (OpenSTA reads them all), or with `every_net` False for
    every net the transistor-level deck puts a wire capacitance on (all but the input,
    driven by an ideal ramp, and the held inputs, by ideal sources): a net left out
    would be timed or simulated as if it had no wire at all. A *D_NET of a net the design
    lacks is refused too."""
    mod = read_verilog(chain.verilog, chain.top)
    caps = read_spef_caps(chain.spef)
    nets = design_nets(mod)
    foreign = sorted(set(caps) - nets)
    if foreign:  # a SPEF of another design, or of another version of this one
        raise IrvaError(chain.top, "pathcheck", f"{chain.spef.name} has a *D_NET for net"
                        f"{'s' if len(foreign) > 1 else ''} {', '.join(foreign)}, which "
                        f"{chain.verilog.name} does not have")
    if not every_net:
        nets -= {chain.input, *(p for p, _ in chain.ties)}
    missing = sorted(nets - set(caps))
    if missing:
        raise IrvaError(chain.top, "pathcheck", f"{chain.spef.name} has no *D_NET for net"
                        f"{'s' if len(missing) > 1 else ''} {', '.join(missing)} of {chain.verilog.name}")
    return caps


# ---------------------------------------------------------------- OpenSTA side

@dataclass
class StaPath:
    arrival: dict[str, float]  # input edge -> ns
    points: dict[str, list[tuple[str, str, float]]]  # input edge -> (pin, ^|v, ns)
    report: str


def _chain_params(liberty: Path, chain: Chain) -> list[tuple[str, object]]:
    params: list[tuple[str, object]] = [
        ("liberty", Path(liberty).resolve()), ("verilog", chain.verilog.resolve()), ("top", chain.top),
        ("input", chain.input), ("output", chain.output), ("slew", chain.slew), ("load", chain.load),
        ("clock_period", chain.clock_period), ("input_delay", chain.input_delay),
        ("output_delay", chain.output_delay)]
    params += [("tie", f"{p} {v}") for p, v in chain.ties]
    return params


_PATH_LINE = re.compile(r"irva-path (\S+) ([\^v]) (\S+)")
_ARRIVAL_LINE = re.compile(r"irva-arrival (rise|fall) (\S+)")


def _read_path(run: sta.StaRun, what: str, input_delay: float, chain: Chain) -> StaPath:
    """The arrivals OpenSTA printed, less the input delay: times from the input's edge.

    Each edge's `irva-path` lines come before its `irva-arrival` line. A line of either
    tag that does not parse, an edge's arrival missing or given twice, a path line
    after the last arrival, or a path that is not the chain's, point by point (`_path_gap`),
    is an error naming `what`."""
    if run.returncode != 0 or not run.tagged("done"):
        raise IrvaError(what, "pathcheck", "\n".join(run.problems() or run.output.strip().splitlines()[-5:]))
    arrival: dict[str, float | None] = {}
    points: dict[str, list] = {"rise": [], "fall": []}
    pending: list[tuple[str, str, float]] = []
    for ln in run.output.splitlines():
        if ln.startswith("irva-path"):
            m = _PATH_LINE.fullmatch(ln.rstrip())
            t = finite_float(m.group(3)) if m else None
            if t is None:
                raise IrvaError(what, "pathcheck", f"an irva-path line that is not <pin> <^|v> <seconds>: {ln!r}")
            pending.append((m.group(1), m.group(2), t / NS - input_delay))
        elif ln.startswith("irva-arrival"):
            m = _ARRIVAL_LINE.fullmatch(ln.rstrip())
            t = finite_float(m.group(2)) if m else None
            if m is None or (t is None and m.group(2) != "none"):
                raise IrvaError(what, "pathcheck", f"an irva-arrival line that is not <rise|fall> "
                                f"<seconds|none>: {ln!r}")
            edge = m.group(1)
            if edge in arrival:
                raise IrvaError(what, "pathcheck", f"OpenSTA gave two arrivals for input {edge}")
            if t is None and pending:
                raise IrvaError(what, "pathcheck", f"no path for input {edge}, but {len(pending)} points of one")
            arrival[edge] = None if t is None else t / NS - input_delay
            points[edge], pending = pending, []
    if pending:
        raise IrvaError(what, "pathcheck", f"{len(pending)} irva-path lines after the last irva-arrival line")
    if set(arrival) != {"rise", "fall"}:
        raise IrvaError(what, "pathcheck", f"OpenSTA gave arrivals for {sorted(arrival)}")
    mod = read_verilog(chain.verilog, chain.top)
    for e in ("rise", "fall"):
        if arrival[e] is not None:
            gap = _path_gap(points[e], arrival[e], mod, chain)
            if gap:
                raise IrvaError(what, "pathcheck", f"OpenSTA's path for input {e} is not one through "
                                f"{chain.verilog.name}: {gap}")
    return StaPath(arrival, points, run.output)


def _path_gap(points: list[tuple[str, str, float]], arrival: float, mod: Module, chain: Chain) -> str | None:
    """What keeps `points` from being a whole path of the design, or None: it must start
    at the chain's input port and end at its output port, at the arrival OpenSTA gave,
    and between them pass each cell it meets in at one of its pins and out at another,
    each pin on the net of the point before it, the times never going back."""
    if len(points) < 4:
        return f"{len(points)} points"
    pins = {f"{i.name}/{p}": (i.name, n) for i in mod.instances for p, n in i.pins.items()}
    first, last = points[0], points[-1]
    if first[0] != chain.input or last[0] != chain.output:
        return f"it runs from {first[0]} to {last[0]}, not from {chain.input} to {chain.output}"
    if not math.isclose(last[2], arrival, rel_tol=1e-9, abs_tol=1e-9):
        return f"its last point at {last[2]:.6g} ns, its arrival {arrival:.6g} ns"
    net = chain.input
    for k in range(1, len(points) - 1, 2):
        pin_in, pin_out = points[k][0], points[k + 1][0]
        if pin_in not in pins or pin_out not in pins:
            return f"{pin_in if pin_in not in pins else pin_out} is no pin of an instance"
        if pins[pin_in][1] != net:
            return f"{pin_in} is not on net {net}, where the point before it is"
        if pins[pin_in][0] != pins[pin_out][0] or pin_in == pin_out:
            return f"{pin_in} is followed by {pin_out}, not by another pin of its instance"
        net = pins[pin_out][1]
    if (len(points) - 2) % 2 or net != chain.output:
        return f"its last cell drives {net}, not the output {chain.output}, or a point is missing"
    if any(b[2] < a[2] for a, b in zip(points, points[1:])):
        return "its arrivals go back in time"
    return None


def sta_chain(liberty: Path, chain: Chain, folder: Path) -> tuple[StaPath, StaPath, list[str], list[str]]:
    """Time the chain with its SPEF and write an SDF; then time it again from the SDF
    alone. Returns both, and the Warning/Error lines of the SPEF run and of the SDF run."""
    sdf = folder / f"{chain.top}.sdf"
    run = sta.run_script("chain.tcl", _chain_params(liberty, chain)
                         + [("spef", chain.spef.resolve()), ("write_sdf", sdf.resolve())],
                         folder / "sta_spef")
    spef_path = _read_path(run, chain.top, chain.input_delay, chain)
    if not sdf.is_file():
        raise IrvaError(chain.top, "pathcheck", "OpenSTA wrote no SDF")
    back = sta.run_script("chain.tcl", _chain_params(liberty, chain) + [("sdf", sdf.resolve())],
                          folder / "sta_sdf")
    return spef_path, _read_path(back, f"{chain.top} (SDF)", chain.input_delay, chain), run.problems(), back.problems()


# ---------------------------------------------------------------- ngspice side

@dataclass
class Thresholds:
    v_in: float  # fraction of VDD
    v_out: float
    slew_lo: float
    slew_hi: float
    derate: float


def thresholds(liberty: Path) -> Thresholds:
    """The library's delay and slew thresholds and its slew_derate_from_library, which
    drive the transistor-level deck. Each must be written in the library's header: the
    Liberty reference's defaults are not taken for what a library meant."""
    name = Path(liberty).name
    a = {n: v for n, v, _ in read_header(liberty).attributes}

    def number(key):
        if key not in a:
            raise IrvaError(name, "pathcheck thresholds", f"the library has no {key}: the check "
                            "does not guess it")
        v = finite_float(str(a[key]).strip('"'))
        if v is None:
            raise IrvaError(name, "pathcheck thresholds", f"{key} is no number: {a[key]!r}")
        return v

    def pct(key):
        rise, fall = number(key + "_rise"), number(key + "_fall")
        if rise != fall:
            raise IrvaError(name, "pathcheck thresholds", f"{key}_rise differs from _fall")
        return rise / 100

    derate = number("slew_derate_from_library")
    if derate <= 0:
        raise IrvaError(name, "pathcheck thresholds", f"slew_derate_from_library {derate:g} is not positive")
    return Thresholds(pct("input_threshold_pct"), pct("output_threshold_pct"),
                      pct("slew_lower_threshold_pct"), pct("slew_upper_threshold_pct"), derate)


def spice_chain(chain: Chain, th: Thresholds, corner: Corner, kit: Kit, folder: Path) -> dict:
    """Simulate the chain: path delay per input edge (ns) and per-net arrivals."""
    mod = read_verilog(chain.verilog, chain.top)
    caps = chain_wire_caps(chain, every_net=False)
    ties = dict(chain.ties)
    node = {chain.input: chain.input}
    node.update({p: f"tie_{p}" for p in ties})

    def net(n):
        return node.get(n, n)

    instances = []
    driven = []
    for inst in mod.instances:
        sub = read_subckt(kit.spice, inst.cell)
        nodes = []
        for p in sub.pins:
            if p.upper() == "VDD":
                nodes.append("vdd")
            elif p.upper() == "VSS":
                nodes.append("vss")
            elif p in inst.pins:
                nodes.append(net(inst.pins[p]))
            else:
                raise IrvaError(inst.name, "pathcheck", f"pin {p} of {inst.cell} not connected")
        instances.append(f"X{inst.name} {' '.join(nodes)} {inst.cell}")
        driven += [inst.pins[p] for p in sub.pins if p in inst.pins and p in _outputs(sub)]
    wire_caps = [f"CW_{n} {net(n)} 0 {c:.6e}" for n, c in caps.items() if n not in ties]
    tie_sources = [f"VTIE_{p} {net(p)} 0 {corner.vdd * v:g}" for p, v in ties.items()]
    ramp = chain.slew * NS * th.derate / (th.slew_hi - th.slew_lo)
    window = 3 * NS + 20 * ramp
    t_r, t_f = 0.1 * NS, 0.1 * NS + window
    t_stop = t_f + window
    v_in, v_out = th.v_in * corner.vdd, th.v_out * corner.vdd
    stage = []
    for n in driven:
        if n == chain.output:
            continue
        for e, t in (("rise", t_r), ("fall", t_f)):
            stage.append(f"meas tran at_{e}_{n} trig v({chain.input}) val={v_in:g} {e}=1 "
                         f"targ v({n}) val={v_out:g} cross=1 td={t:.6e}")
    deck = ngspice.render(
        "chain.sp", design=chain.top, input=chain.input, output=chain.output,
        slew_lo_pct=f"{th.slew_lo * 100:g}", slew_hi_pct=f"{th.slew_hi * 100:g}",
        mos_lib=kit.mos_lib, mos_section=corner.mos_section, cells=kit.spice, temp=corner.temp,
        vdd=corner.vdd, ramp=f"{ramp:.6e}", t_r=f"{t_r:.6e}", t_f=f"{t_f:.6e}",
        ties="\n".join(tie_sources), instances="\n".join(instances), wire_caps="\n".join(wire_caps),
        load=f"{chain.load * PF:.6e}", tstep=f"{min(ramp / 20, 1e-12):.3e}", t_stop=f"{t_stop:.6e}",
        tmax=f"{min(ramp / 10, 5e-12):.3e}", v_in_th=f"{v_in:g}", v_out_th=f"{v_out:g}",
        stage_measures="\n".join(stage))
    out = ngspice.run(deck, folder, kit, chain.top, "pathcheck ngspice")
    names = ["delay_rise", "delay_fall", "vend_rise", "vend_fall"]
    m = ngspice.measures(out, names, chain.top, "pathcheck ngspice")
    ends = sorted((m["vend_rise"], m["vend_fall"]))
    if ends[0] > 0.05 * corner.vdd or ends[1] < 0.95 * corner.vdd:
        raise IrvaError(chain.top, "pathcheck ngspice", f"output did not settle: {m['vend_rise']:.3g} V "
                        f"after the rise, {m['vend_fall']:.3g} V after the fall")
    found = {k.lower(): v for k, v in ngspice.measures(
        out, [s.split()[2] for s in stage], chain.top, "pathcheck ngspice").items()}
    nets = {e: {n: found[f"at_{e}_{n}".lower()] / NS for n in driven if n != chain.output}
            for e in ("rise", "fall")}
    for e in ("rise", "fall"):
        nets[e][chain.output] = m[f"delay_{e}"] / NS
    return {"delay": {e: m[f"delay_{e}"] / NS for e in ("rise", "fall")}, "nets": nets}


def _outputs(sub) -> set[str]:
    """A cell's output pins: the signal pins that are no transistor's gate."""
    gates = {m.g for m in sub.devices}
    return {p for p in sub.pins if p not in gates and p.upper() not in ("VDD", "VSS")}


# ---------------------------------------------------------------- the check

def check_chain(liberty: Path | str, out_dir: Path | str, chain: Chain = CHAIN4,
                corner: Corner | None = None, tolerance: float = TOLERANCE) -> dict:
    """Run both sides and compare. Returns
    {"library", "sta": {edge: ns}, "sta_sdf": {edge: ns}, "spice": {edge: ns},
     "error": {edge: (sta - spice) / spice}, "max_error", "tolerance",
     "within_tolerance", "spef_problems": [lines], "sdf_problems": [lines], "passed",
     "stages": {edge: [(pin, ^|v, sta ns, spice ns)]}}; the problems are the Warning and
    Error lines of the OpenSTA run with the SPEF and of the one reading the SDF back.
    Raises IrvaError when a tool fails or an input is missing or does not parse (the
    library's thresholds, OpenSTA's path lines); a wrong delay is reported, not raised.
    `stage_delays` gives each stage's own delay from the result."""
    liberty = Path(liberty)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    corner = corner or make_corner("tt", 1.2, 25)
    kit = open_kit()
    chain_wire_caps(chain)  # a SPEF that leaves a net out is refused before either side runs
    th = thresholds(liberty)  # and a library that does not say how its slews are measured
    spef_path, sdf_path, spef_problems, sdf_problems = sta_chain(liberty, chain, out_dir)
    sim = spice_chain(chain, th, corner, kit, out_dir / "ngspice")
    # no OpenSTA path for an edge (an arc disabled because it contradicts the held
    # inputs) counts as an infinite error
    error = {e: (float("inf") if spef_path.arrival[e] is None
                 else (spef_path.arrival[e] - sim["delay"][e]) / sim["delay"][e]) for e in ("rise", "fall")}
    mod = read_verilog(chain.verilog, chain.top)
    drivers = {}  # instance output pin -> its net
    for inst in mod.instances:
        for p in _outputs(read_subckt(kit.spice, inst.cell)):
            if p in inst.pins:
                drivers[f"{inst.name}/{p}"] = inst.pins[p]
    stages = {e: [(pin, rf, t, sim["nets"][e].get(drivers[pin]))
                  for pin, rf, t in spef_path.points[e] if pin in drivers] for e in ("rise", "fall")}
    max_error = max(abs(v) for v in error.values())
    verdict = chains_verdict({chain.top: (spef_path.arrival, sim["delay"])}, tolerance)
    result = {
        "library": liberty.name, "sta": spef_path.arrival, "sta_sdf": sdf_path.arrival,
        "spice": sim["delay"], "error": error, "max_error": max_error, "tolerance": tolerance,
        "within_tolerance": verdict.passed, "spef_problems": spef_problems,
        "sdf_problems": sdf_problems,
        "passed": verdict.passed and not spef_problems and not sdf_problems, "stages": stages,
        "slew": chain.slew, "load": chain.load, "design": chain.top,
        "clock_period": chain.clock_period, "input_delay": chain.input_delay,
        "output_delay": chain.output_delay, "overrides": chain.overrides,
    }
    return result


def stage_delays(result: dict) -> dict[str, list[tuple[str, str, float, float, float]]]:
    """Each stage's own delay in `check_chain`'s result, per input edge: (its output pin,
    ^|v, OpenSTA ns, ngspice ns, OpenSTA / ngspice - 1), the stage's output arrival less
    the one of the stage before it (the input's edge, 0, for the first). An edge without
    an OpenSTA path or a stage without an arrival on either side is an error."""
    out = {}
    for e in ("rise", "fall"):
        if result["sta"][e] is None or not result["stages"][e]:
            raise IrvaError(result["design"], "pathcheck stages", f"no OpenSTA path for input {e}")
        rows, before = [], (0.0, 0.0)
        for pin, rf, t_sta, t_spice in result["stages"][e]:
            if t_sta is None or t_spice is None:
                raise IrvaError(result["design"], "pathcheck stages", f"{pin} has no "
                                f"{'OpenSTA' if t_sta is None else 'ngspice'} arrival for input {e}")
            d_sta, d_spice = t_sta - before[0], t_spice - before[1]
            if d_spice <= 0:
                raise IrvaError(result["design"], "pathcheck stages", f"{pin}: ngspice's stage delay "
                                f"{d_spice:.6g} ns for input {e} is not positive")
            rows.append((pin, rf, d_sta, d_spice, d_sta / d_spice - 1))
            before = (t_sta, t_spice)
        out[e] = rows
    return out


def chains_verdict(chains: dict[str, tuple[dict[str, float | None], dict[str, float]]],
                   tolerance: float) -> Verdict:
    """Every edge of every chain within `tolerance`: {chain: ({edge: OpenSTA ns or None},
    {edge: ngspice ns})}."""
    items = {}
    for top, (arrival, delay) in chains.items():
        if set(arrival) != set(delay):
            raise ValueError(f"{top}: OpenSTA edges {sorted(arrival)}, ngspice edges {sorted(delay)}")
        items[top] = path_gate([arrival[e] for e in sorted(delay)], [delay[e] for e in sorted(delay)],
                               tolerance, top)
    return each_gate(items, "paths")


# ---------------------------------------------------------------- one arc

def check_arc(liberty: Path | str, cell: str, related_pin: str, pin: str,
              points: list[tuple[float, float]], when: str | None, out_dir: Path | str,
              tolerance: float = TOLERANCE) -> dict:
    """OpenSTA's delay and slew for one arc against ngspice on the kit's transistor
    netlist, at (input slew ns, load pF) points, both input edges: the interpolation
    check (`interpolation.check_library`) narrowed to one arc. `when` as the library
    spells it, or None for the group without `when`. Returns {"rows": [{edge, slew, load,
    sta_delay, spice_delay, delay_error, sta_slew, spice_slew, slew_error, sta_out_edge}],
    "max_error", "within_tolerance"}; sta_out_edge is the output edge OpenSTA timed.

    Before either tool runs, the input is checked: `when` must be one of the arc's states
    in the cell's netlist and a group of the library's, and each point's slew and load
    numbers inside the index of the arc's written tables (no extrapolation is checked)."""
    from . import interpolation
    from ..logic import analyse

    step = "check_arc"
    liberty = Path(liberty)
    kit = open_kit()
    arcs = [a for a in analyse(read_subckt(kit.cdl, cell)).arcs if (a.related_pin, a.pin) == (related_pin, pin)]
    if not arcs:
        raise IrvaError(cell, step, f"the netlist has no arc {related_pin}->{pin}")
    want = sta.normalise_when(when) if when else None
    states = {sta.normalise_when(a.when) if a.when else None for a in arcs}
    if want not in states:
        raise IrvaError(cell, step, f"when {when!r} is no state of the arc {related_pin}->{pin}: its "
                        f"states are {sorted(states, key=str)}")
    lib = parse(liberty.read_text())
    cells = [c for c in lib.sub("cell") if c.name == cell]
    groups = [g for c in cells for p in c.sub("pin") if p.name == pin for g in p.sub("timing")
              if g.attr("related_pin") == related_pin
              and (sta.normalise_when(g.attr("when")) if g.attr("when") else None) == want]
    if len(groups) != 1:
        raise IrvaError(cell, step, f"{liberty.name} has {len(groups)} timing groups {related_pin}->{pin} "
                        f"when {when!r}")
    index = [sorted({x for t in groups[0].groups if t.cattr(f"index_{n}") for x in floats(t.cattr(f"index_{n}")[0])})
             for n in (1, 2)]
    if not points:
        raise IrvaError(cell, step, "no point to check")
    for point in points:
        if len(point) != 2 or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                      and math.isfinite(v) for v in point):
            raise IrvaError(cell, step, f"a point that is not (slew ns, load pF) numbers: {point!r}")
        for v, axis, what in ((point[0], index[0], "slew"), (point[1], index[1], "load")):
            if not axis or not axis[0] <= v <= axis[-1]:
                raise IrvaError(cell, step, f"{what} {v:g} outside the index of {related_pin}->{pin}"
                                + (f" ({axis[0]:g} to {axis[-1]:g})" if axis else " (none written)"))
    found = interpolation.check_library(
        liberty, kit.cdl, Path(out_dir), cells=[cell], points=[tuple(p) for p in points],
        select=lambda a: (a.related_pin, a.pin) == (related_pin, pin)
        and (sta.normalise_when(a.when) if a.when else None) == want)
    if {(p.related_pin, p.when) for p in found} != {(related_pin, when)}:
        raise IrvaError(cell, step, f"no single measurable arc {related_pin}->{pin} when {when}")
    rows = [{"edge": p.in_edge, "slew": p.slew, "load": p.load, "sta_delay": p.sta_delay,
             "spice_delay": p.spice_delay, "delay_error": p.sta_delay / p.spice_delay - 1,
             "sta_slew": p.sta_slew, "spice_slew": p.spice_slew,
             "slew_error": p.sta_slew / p.spice_slew - 1, "sta_out_edge": p.out_edge} for p in found]
    max_error = max(abs(r["delay_error"]) for r in rows)
    return {"rows": rows, "max_error": max_error, "tolerance": tolerance,
            "within_tolerance": max_error <= tolerance}


REPORT_TITLE = "Irva whole-path check: "


def report(result: dict) -> str:
    """A short text report of `check_chain`'s result."""
    own = f" (the chain's own: {', '.join(result['overrides'])})" if result["overrides"] else ""
    lines = [
        f"{REPORT_TITLE}{result['design']} with {result['library']}",
        f"input transition {result['slew']:g} ns, output load {result['load']:g} pF (+ wire), "
        f"tolerance {result['tolerance'] * 100:g} %",
        f"virtual clock {result['clock_period']:g} ns, input delay {result['input_delay']:g} ns, "
        f"output delay {result['output_delay']:g} ns; delays below are from the input's edge{own}",
        "",
        f"{'input':<6} {'OpenSTA ns':>11} {'from SDF ns':>12} {'ngspice ns':>11} {'error':>8}",
    ]
    def ns(v, width):
        return f"{v:{width}.5f}" if v is not None else f"{'no path':>{width}}"

    for e in ("rise", "fall"):
        lines.append(f"{e:<6} {ns(result['sta'][e], 11)} {ns(result['sta_sdf'][e], 12)} "
                     f"{result['spice'][e]:11.5f} {result['error'][e] * 100:7.2f}%")
    lines += ["", "arrival per stage output (ns): OpenSTA / ngspice"]
    for e in ("rise", "fall"):
        lines.append(f"  input {e}:")
        for pin, rf, t, s in result["stages"][e]:
            sim = f"{s:.5f}" if s is not None else "-"
            lines.append(f"    {pin:<8} {rf}  {t:.5f} / {sim}")
    lines += ["", "OpenSTA with the SPEF: " + _problems(result["spef_problems"]),
              "SDF read back: " + _problems(result["sdf_problems"]),
              f"result: {'PASS' if result['passed'] else 'FAIL'} "
              f"(largest error {result['max_error'] * 100:.2f} %)", ""]
    return "\n".join(lines)


def _problems(lines: list[str]) -> str:
    """`clean`, or the lines, each file named by its name alone."""
    return "; ".join(re.sub(r"(?<![\w.])/\S*/([^/\s,:]+)", r"\1", ln) for ln in lines) or "clean"


def merged_sections(path: Path, title: str, new: dict[str, str], order: list[str]) -> str:
    """A report of one section per design (each opening with `title` and the design's
    name): the sections of the file `path` has, those in `new` replaced or added, in
    `order` (others after, by name); a line `gate: ...` after a section is not kept."""
    old = path.read_text() if path.is_file() else ""
    sections = {}
    for part in re.split(rf"^(?={re.escape(title)})", old, flags=re.M):
        m = re.match(rf"{re.escape(title)}(\S+)", part)
        if m:
            sections[m.group(1)] = re.split(r"^gate: ", part, flags=re.M)[0].rstrip("\n") + "\n"
    sections.update(new)
    names = sorted(sections, key=lambda d: (order.index(d) if d in order else len(order), d))
    return "\n".join(sections[d] for d in names)


def write_report(path: Path | str, result: dict) -> str:
    """Put `result`'s report into the report file `path`, one section per chain: the
    chain's earlier section is replaced, the others kept, in the order of CHAINS.
    Returns the section written."""
    path = Path(path)
    text = report(result)
    merged = merged_sections(path, REPORT_TITLE, {result["design"]: text}, [c.top for c in CHAINS])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(merged)
    return text


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m irva.signoff.pathcheck", description=__doc__.splitlines()[0])
    ap.add_argument("liberty", type=Path)
    ap.add_argument("--chain", choices=[c.top for c in CHAINS], action="append",
                    help="the chain to check (repeatable); every chain when not given")
    ap.add_argument("--out", type=Path, default=Path("build/pathcheck"))
    ap.add_argument("--report", type=Path, default=Path("reports/path_check.txt"))
    args = ap.parse_args(argv)
    passed = True
    for chain in CHAINS:
        if args.chain and chain.top not in args.chain:
            continue
        result = check_chain(args.liberty, args.out / chain.top, chain)
        sys.stdout.write(write_report(args.report, result) + "\n")
        passed = passed and result["passed"]
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
