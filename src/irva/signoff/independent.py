"""Sign-off check: every Liberty entry against its own, separate ngspice simulation.

The written Liberty is read back (`liberty_parse.parse`) and, at a few grid points
of each table, the cell is simulated again from its netlist with decks of this
check's own (`decks/check_edge.sp`, `check_edge_dut.sp`, `check_leakage.sp`,
`check_leakage_dut.sp`) and measured here, in numpy, from the waveforms ngspice
writes out: nothing of `characterize` or of `decks/arc.sp` is used.

- Every input edge is its own instance of the cell, with its own supplies, starting
  from the DC operating point. A group stands for every full side-input state its
  `when` admits (every state, for a group without `when`) in which its arc happens
  (for hidden power: in which the edge moves no output), as the Liberty `function`
  says; each of them is simulated, and the group's table must hold the worst
  (largest) of them. The load is the table's index_2 value; the input is a linear
  ramp whose 20-80 % time (the library's slew thresholds, `slew_derate_from_library`)
  is the index_1 value.
- delay: input 50 % to output 50 %; transition: output 20-80 %.
- energy (README, "Energy"): VDD*(Q_vdd + Q_vss)/2 over the edge, each charge less
  what the rail's DC current in the edge's end state (its leakage, the first point of
  the instance that starts there) moves over the same time, plus the charge the load
  still takes after the window (its capacitance times the output's distance from its
  rail), less the load's C*VDD^2/2 (none for hidden power, whose output stays still).
  The edge's window is part of that definition, since an internal node left floating
  settles over microseconds: spec.toml's [independent.window] sets it (grown until
  the outputs sit at their rails; for hidden power, from DC to DC: until every
  internal node is back at the end state's DC point and the supply charge has stopped
  flowing).
- leakage: power delivered by VDD and by the input sources in DC, per state;
  `cell_leakage_power` is the mean over the states, and a `leakage_power` without
  `when` the mean over the states no `when` names (every state, where it is alone; one
  beside a group for every state stands for none, a failed finding).
- pin capacitance (README): the charge the input source delivers from the start of
  its edge to its 50 % crossing over the half VDD it moved, on the arcs' runs
  (`pin_capacitance_samples` holds the definition); each sample must lie in the
  written range, and the written mean (over all 49 points) near the samples' mean.
- timing_sense: the output's direction against the input's in each state; a state in
  which no run saw the output move fails, naming it.
- `when`: a timing or internal_power group's `when` admits only states in which its
  input moves its output, and the simulations agree; a hidden power group's only
  states in which no output moves (with `when` or without, its runs' outputs stay
  still); the `when` states of a split arc are every state that sensitises it.

The cells without logic arcs (a tie, an antenna, a decap, a filler, a bus holder) are
judged on what they carry, by decks of this check's own and the netlist's devices:

- leakage per state (the antenna's A, the bus holder's SH held at either level) and
  `cell_leakage_power`, which stands for the one state of a cell no source drives (a
  tie, a decap, a filler); where the independent leakage is exactly 0 (a filler: no
  device, no current) the written one must be exactly 0, since no relative error can be
  formed against 0;
- the pin capacitance and its ranges of a pin no arc relates to (A, SH), from the
  charge of its pin-level power runs (the same definition as an input's, on its own
  edges) at every slew of its table, the slews the written value is the mean over: each
  mean and each range's ends compared by value (an input's range, a few fF wide, judges
  its mean; the bus holder's, which its fight with the edge makes tens of times wider,
  could not); and the pin-level internal power of A and SH as hidden power (no output
  moves), at every slew too. A cell of diodes alone (the antenna), whose edges no
  ngspice 45 transient steps through (the kit's dantenna charge steps by 24 aC where its
  current jumps into ngspice's reverse region), is measured at DC, the slow edge's limit
  of the same definitions (`JunctionDeck`): each junction's own charge (`@d[charge]` of
  the parts of the kit's diode subcircuit) at 0, the input threshold and VDD; the
  capacitance from the pin's charge, the power from the supplies' over the full swing,
  rising, and its opposite falling;
- a tie's `function` ("1" or "0"): the cell's own DC operating point with the output
  pulled to the other rail through spec.toml's [independent] tie_load (1 MOhm), once to
  each rail: the output is the constant it keeps within DC_LEVEL of its rail against
  both pulls; an output no conducting channel holds follows the pull and has no constant
  (an open output of a device that is off sits at the rail its leakage drifts it to);
- the logical entries, from the netlist's devices and pins (`kind_findings`):
  `is_filler_cell` exactly where the cell has no device and no pin but its supplies,
  `is_decap_cell` exactly where it has devices and no pin but its supplies, `dont_use`
  and `dont_touch` exactly where no output of the cell has a function (it has no output
  pin, or none its devices hold at a value), and `driver_type : bus_hold` exactly on the
  pins a feedback pair holds (the pin drives a stage whose output drives a stage back
  onto the pin).

What the check cannot judge fails, never passes: a pin capacitance range, a
`cell_leakage_power` or a table of a group missing, a table of a kind the check does
not know (a misspelt `cell_rize`, a `rise_constraint`) are failed findings naming the
cell, the group and what is missing; a library without `slew_derate_from_library`
is an error; a library or a `--cells` that leaves nothing to
check is an error, and a command line that compared nothing exits 1.

`check_library` returns one `Finding` per compared value; `report` summarises.
"""
from __future__ import annotations

import argparse
import itertools
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .gates import Verdict, clean_gate, each_gate
from .spec import SPEC
from .. import ngspice
from ..session import run_pool
from ..errors import IrvaError
from ..kit import MOS_CORNERS, open_kit
from ..liberty_parse import Group, floats, parse, table_values
from ..netlist import list_subckts, read_subckt, to_spice

TOL = SPEC["independent"]
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
KNOWN_TABLES = {"timing": TIMING_TABLES, "internal_power": POWER_TABLES}  # by group type
EDGES = ("rise", "fall")
WINDOW = SPEC["independent"]["window"]
MAX_POINTS = WINDOW["max_points"]  # time points an ngspice run of this check may take
# This check's numerics. chgtol 1e-18 and trtol 1 for the arcs: with ngspice's default
# chgtol (1e-14 C, more than a 1 fF node holds) the truncation-error control does not see
# a cell's nodes, and a slow input's fast output edge (mux2_1 S->X at 2.507 ns, 1 fF) came
# out 0.5 % long in transition against runs at a twentieth of the step; with these,
# 0.25 %. Against a quarter of the step (max_step) or trapezoidal integration, no delay or
# transition moved by more than 0.01 %, no energy by more than 0.02 % or 0.001 fJ, no pin
# charge by more than 0.15 %. Hidden power runs from DC to DC in one run of spec.toml's
# hidden_last (longer ones for a node slower than that), steps of up to a 2000th of the
# run (at least 5 ns), chgtol 1e-19 (a step that long must still see the edge).
ARC_OPTIONS = "reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15 chgtol=1e-18 trtol=1 method=gear"
HIDDEN_OPTIONS = "reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15 chgtol=1e-19 trtol=1 method=gear"
DC_LEVEL = 0.05  # in DC an output sits within this fraction of VDD of its logic level
TIE_LOAD = SPEC["independent"]["tie_load"]  # ohm: the pull a tie's output must hold its constant against
# the diode models' section of cornerDIO.lib for a MOS corner's (the antenna diodes are the
# same in every section; the mixed corners sf and fs have none and take the typical one)
DIO_SECTIONS = {"mos_tt": "dio_tt", "mos_ss": "dio_ss", "mos_ff": "dio_ff", "mos_sf": "dio_tt", "mos_fs": "dio_tt"}


# ---------------------------------------------------------------- Liberty's Boolean expressions

class Expr:
    """A Liberty `function` or `when`: ! ' * & (or a space) + | ^ and parentheses."""

    _TOK = re.compile(r"\s*(?:([A-Za-z_][\w\[\].]*)|([01])|(.))")

    def __init__(self, text: str):
        self.text = text
        self.toks = [m.group(1) or m.group(2) or m.group(3)
                     for m in self._TOK.finditer(text) if m.group(0).strip()]
        self.pos = 0
        self.tree = self._or()
        if self.pos != len(self.toks):
            raise ValueError(f"cannot read the expression {text!r}")
        self.names = sorted({t for t in self.toks if re.match(r"[A-Za-z_]", t)})

    def _peek(self):
        return self.toks[self.pos] if self.pos < len(self.toks) else None

    def _or(self):
        terms = [self._xor()]
        while self._peek() in ("+", "|"):
            self.pos += 1
            terms.append(self._xor())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def _xor(self):
        terms = [self._and()]
        while self._peek() == "^":
            self.pos += 1
            terms.append(self._and())
        return ("xor", terms) if len(terms) > 1 else terms[0]

    def _and(self):
        terms = [self._not()]
        while self._peek() is not None and self._peek() not in ("+", "|", "^", ")"):
            if self._peek() in ("*", "&"):
                self.pos += 1
            terms.append(self._not())
        return ("and", terms) if len(terms) > 1 else terms[0]

    def _not(self):
        if self._peek() == "!":
            self.pos += 1
            node = ("not", [self._not()])
        elif self._peek() == "(":
            self.pos += 1
            node = self._or()
            if self._peek() != ")":
                raise ValueError(f"unbalanced parentheses in {self.text!r}")
            self.pos += 1
        elif self._peek() is None or self._peek() in "*&+|^)'":
            raise ValueError(f"cannot read the expression {self.text!r}")
        else:
            tok = self._peek()
            self.pos += 1
            node = ("const", bool(int(tok))) if tok in ("0", "1") else ("var", tok)
        while self._peek() == "'":
            self.pos += 1
            node = ("not", [node])
        return node

    def __call__(self, env: dict[str, int]) -> bool:
        def ev(n):
            op, arg = n
            if op == "var":
                return bool(env[arg])
            if op == "const":
                return arg
            vals = [ev(a) for a in arg]
            if op == "not":
                return not vals[0]
            if op == "and":
                return all(vals)
            if op == "or":
                return any(vals)
            return sum(vals) % 2 == 1
        return ev(self.tree)

    def single_state(self) -> dict[str, int]:
        """The one assignment of its names that makes a `when` true (a product of
        literals); anything else is not one state."""
        found = [dict(zip(self.names, bits)) for bits in itertools.product((0, 1), repeat=len(self.names))
                 if self(dict(zip(self.names, bits)))]
        if len(found) != 1:
            raise ValueError(f"{self.text!r} is not a single state ({len(found)} assignments)")
        return found[0]


# ---------------------------------------------------------------- the library as written

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text: str, base: str) -> float:
    m = re.fullmatch(rf"\s*([\d.]+)\s*([fpnumk]?){base}\s*", text, re.I)
    if not m:
        raise ValueError(f"cannot read the unit {text!r} (of {base})")
    return float(m.group(1)) * _SI[m.group(2).lower()]


@dataclass(frozen=True)
class Conditions:
    """Supply, temperature, MOS corner, thresholds and units of the written library."""
    vdd: float
    temp: float
    mos_section: str
    th_in: float
    th_out: float
    slew_lo: float
    slew_hi: float
    derate: float
    time: float  # s per library time unit
    cap: float  # F per capacitance unit
    energy: float  # J per internal-power unit (capacitance unit * voltage unit^2)
    leakage: float  # W per leakage_power_unit

    @staticmethod
    def of(lib: Group) -> "Conditions":
        a = lib.attr
        for x in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                  "slew_upper_threshold_pct"):
            if a(x + "_rise") != a(x + "_fall"):
                raise IrvaError("-", "independent", f"{x}_rise differs from _fall; not supported")
        m = re.fullmatch(r"\w+?_([a-z]{2})_\d+p\d+V_m?[\d.]+C", lib.name)
        if not m or m.group(1) not in MOS_CORNERS:
            raise IrvaError("-", "independent", f"library {lib.name}: no process corner in its name")
        raw = a("slew_derate_from_library")
        try:
            derate = float(raw)
        except (TypeError, ValueError):
            derate = float("nan")
        if not (np.isfinite(derate) and derate > 0):
            # no default: the ramp of an index slew is that slew times the derate
            raise IrvaError("-", "independent", f"library {lib.name}: slew_derate_from_library is "
                            + ("missing" if raw is None else f"{raw!r}, not a positive number")
                            + ": the input ramp of an index slew cannot be set")
        cap_value, cap_unit = lib.cattr("capacitive_load_unit")
        cap = float(cap_value) * _unit("1" + cap_unit, "f")
        volt = _unit(a("voltage_unit"), "v")
        return Conditions(
            vdd=float(a("nom_voltage")) * volt, temp=float(a("nom_temperature")),
            mos_section=MOS_CORNERS[m.group(1)],
            th_in=float(a("input_threshold_pct_rise")) / 100,
            th_out=float(a("output_threshold_pct_rise")) / 100,
            slew_lo=float(a("slew_lower_threshold_pct_rise")) / 100,
            slew_hi=float(a("slew_upper_threshold_pct_rise")) / 100,
            derate=derate,
            time=_unit(a("time_unit"), "s"), cap=cap, energy=cap * volt ** 2,
            leakage=_unit(a("leakage_power_unit"), "w"))


@dataclass
class CellView:
    """What the check needs of one written cell. `inputs` are the pins a source drives:
    the inputs and the inout pins (a bus holder's, `inouts`)."""
    group: Group
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, Expr]
    power: str
    ground: str
    inouts: list[str] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.group.name

    @staticmethod
    def of(cell: Group) -> "CellView":
        pins = cell.sub("pin")
        pg = {g.attr("pg_type"): g.name for g in cell.sub("pg_pin")}
        if "primary_power" not in pg or "primary_ground" not in pg:
            raise IrvaError(cell.name, "independent", "no primary power and ground pg_pin")
        outputs = [p.name for p in pins if p.attr("direction") == "output"]
        return CellView(cell, [p.name for p in pins if p.attr("direction") in ("input", "inout")], outputs,
                        {p.name: Expr(p.attr("function")) for p in pins if p.name in outputs},
                        pg["primary_power"], pg["primary_ground"],
                        [p.name for p in pins if p.attr("direction") == "inout"])

    def pin(self, name: str) -> Group:
        return self.group.one("pin", name)

    def evaluate(self, out: str, env: dict[str, int]) -> int:
        return int(self.functions[out](env))

    def sides(self, related: str) -> list[dict[str, int]]:
        """Every full assignment of the inputs other than `related`."""
        others = [n for n in self.inputs if n != related]
        return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]

    def sensitises(self, related: str, out: str, side: dict[str, int]) -> bool:
        return self.evaluate(out, {**side, related: 0}) != self.evaluate(out, {**side, related: 1})


# ---------------------------------------------------------------- the simulations

@dataclass(frozen=True)
class Edge:
    """One input edge of one instance: related pin, side inputs, slew and load (library units)."""
    related: str
    side: tuple[tuple[str, int], ...]
    in_edge: str
    slew: float
    load: float


@dataclass
class EdgeResult:
    moved: dict[str, str | None]  # output -> "rise" | "fall" | None (still)
    swing: dict[str, float]  # output -> largest departure from its start, V
    delay: dict[str, float]  # output -> s, outputs that moved
    transition: dict[str, float]  # output -> s
    e_supply: float  # J, with e_rest
    q_in: float  # C, into the input pin from the edge's start to its threshold crossing
    e_rest: float = 0.0  # J, of e_supply: the charge the loads still take after the window


@dataclass(frozen=True)
class CellDeck:
    """What every ngspice run of this check knows of its cell."""
    kit: str
    cond: Conditions
    cell: str
    netlist: str
    ports: tuple[str, ...]
    power: str
    ground: str
    outputs: tuple[str, ...]
    nodes: tuple[str, ...]  # internal


@dataclass(frozen=True)
class EdgeDeck(CellDeck):
    """One ngspice run: instances of one cell, each its own edge, same slew and load."""
    edges: tuple[Edge, ...]
    drive: int  # of the weakest output, in units of the template's loads
    hidden: bool  # the edges move no output
    folder: str


def max_step(ramp: float, load: float, drive: int) -> float:
    """Largest transient step of an arc: 1/20 of a rough output edge (2 ps + 2 ps per fF
    per unit of drive, or a tenth of the ramp if longer), between 0.25 ps and 2 ps;
    below it the step follows the truncation error (ARC_OPTIONS), which resolves the
    input ramp (its corners are breakpoints) and a fast output edge. Against 1/50 of
    the edge and of the ramp, down to 0.1 ps: no delay moved by more than 0.01 %, no
    transition or energy by more than 0.05 %, at a third of the
    CPU time at the fastest input."""
    edge = max(2e-12 + 2e-12 * load / 1e-15 / drive, 0.1 * ramp)
    return min(2e-12, max(0.25e-12, edge / 20))


def _ramp(deck: EdgeDeck, slew: float) -> float:
    """0-100 % time of the linear input ramp whose threshold-to-threshold time is the slew."""
    c = deck.cond
    return slew * c.time * c.derate / (c.slew_hi - c.slew_lo)


def first_window(deck: EdgeDeck) -> float:
    """The first guess of the edge's window (s), from the input edge's start."""
    c, e = deck.cond, deck.edges[0]
    return (WINDOW["ramps"] * _ramp(deck, e.slew) + WINDOW["fixed"] * 1e-9
            + WINDOW["per_pf"] * 1e-9 * e.load * c.cap / 1e-12 / deck.drive)


def edge_run(deck: EdgeDeck, window: float) -> tuple[float, float, float]:
    """(the input edge's start, the run's largest step, the run's end), s, of a run of
    `window` from the edge's start."""
    c = deck.cond
    t0 = 20e-12
    ramp = _ramp(deck, deck.edges[0].slew)
    tmax = hidden_tmax(window) if deck.hidden else max_step(ramp, deck.edges[0].load * c.cap, deck.drive)
    return t0, tmax, t0 + window + 2.3 * tmax  # the window's end inside the run, off a whole step


def render_edge_deck(deck: EdgeDeck, window: float) -> tuple[str, list[str], float]:
    kit = open_kit(deck.kit)
    c = deck.cond
    slew, load = deck.edges[0].slew, deck.edges[0].load
    ramp = _ramp(deck, slew)
    t0, tmax, t_stop = edge_run(deck, window)
    instances, vectors = [], []
    for k, e in enumerate(deck.edges):
        side = dict(e.side)
        ports, sources, loads = instance_wiring(deck, k)
        v_from, v_to = (0.0, c.vdd) if e.in_edge == "rise" else (c.vdd, 0.0)
        instances.append(ngspice.render(
            "check_edge_dut.sp", k=k, related_pin=e.related, in_edge=e.in_edge,
            state=" ".join(f"{n}={v}" for n, v in side.items()) or "none", vdd=c.vdd,
            v_from=v_from, v_to=v_to, t0=f"{t0:.6e}", t1=f"{t0 + ramp:.6e}",
            side_sources=sources, ports=ports, cell=deck.cell, loads=loads))
        vectors += [f"v(in_{k})", f"i(VDD_{k})", f"i(VSS_{k})", f"i(VIN_{k})"]
        vectors += [f"v(o{k}_{o})" for o in deck.outputs]
        if deck.hidden:
            vectors += [f"v(x{k}.{n})" for n in deck.nodes]
    text = ngspice.render(
        "check_edge.sp", cell=deck.cell, related_pin=deck.edges[0].related,
        what=f"slew {slew:g}, load {load:g}, {len(deck.edges)} edges", waves="waves.txt",
        mos_lib=kit.mos_lib, mos_section=c.mos_section, netlist=deck.netlist, temp=c.temp,
        instances="\n".join(instances),
        tstep=f"{min(tmax, 1e-12):.3e}", t_stop=f"{t_stop:.6e}", tmax=f"{tmax:.6e}",
        max_points=MAX_POINTS,
        options=HIDDEN_OPTIONS if deck.hidden else ARC_OPTIONS,
        vectors=" ".join(vectors))
    return text, vectors, t0


def instance_wiring(deck: EdgeDeck, k: int) -> tuple[str, str, str]:
    """Instance `k` of an edge deck: its node list in the cell's port order (supplies,
    input, side inputs and outputs its own), the sources holding its side inputs, and its
    outputs' load capacitors (the edge's load)."""
    c, e = deck.cond, deck.edges[k]
    nodes = {deck.power: f"vdd_{k}", deck.ground: f"vss_{k}", e.related: f"in_{k}"}
    sources, loads = [], []
    for n, v in e.side:
        nodes[n] = f"s{k}_{n}"
        sources.append(f"VS{k}_{n} s{k}_{n} 0 {c.vdd * v:g}")
    for o in deck.outputs:
        nodes[o] = f"o{k}_{o}"
        loads.append(f"CL{k}_{o} o{k}_{o} 0 {e.load * c.cap:.6e}")
    missing = [p for p in deck.ports if p not in nodes]
    if missing:
        raise IrvaError(deck.cell, "independent", f"ports {missing} are not pins of the Liberty cell")
    return " ".join(nodes[p] for p in deck.ports), "\n".join(sources), "\n".join(loads)


def _crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float) -> float | None:
    """First time after `after` where v crosses `level` going up (or down), linearly
    interpolated between the simulator's points."""
    d = v - level
    if not rising:
        d = -d
    k = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) & (t[1:] > after))[0]
    if not len(k):
        return None
    i = k[0]
    return float(t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i]))


def _integral(t: np.ndarray, i: np.ndarray) -> float:
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)


class Waves(dict):
    """Vectors by name, as ngspice names them: case does not matter."""

    def __getitem__(self, name: str) -> np.ndarray:
        return super().__getitem__(name.lower())

    def until(self, t_end: float) -> "Waves":
        """The waveforms up to `t_end`, the last point interpolated there."""
        t = super().__getitem__("time")
        n = int(np.searchsorted(t, t_end, side="right"))
        if n >= len(t):
            return self
        out = Waves()
        for name, v in self.items():
            out[name] = np.append(v[:n], np.interp(t_end, t, v) if name != "time" else t_end)
        return out


def read_waves(path: Path, vectors: list[str]) -> Waves:
    """`wrdata` output with one time column, in the order of `vectors`."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(vectors) + 1:
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(vectors)} vectors")
    return Waves({"time": data[:, 0], **{v.lower(): data[:, k + 1] for k, v in enumerate(vectors)}})


def partner(deck: EdgeDeck, k: int) -> int:
    """The instance whose start state is instance `k`'s end state: the other input edge
    in the same side state."""
    e = deck.edges[k]
    for p, f in enumerate(deck.edges):
        if f.related == e.related and f.side == e.side and f.in_edge != e.in_edge:
            return p
    raise IrvaError(deck.cell, "independent", f"edge {e} has no instance of the opposite edge in its "
                    "deck, whose DC point gives its end state's leakage")


def measure_edge(deck: EdgeDeck, k: int, waves: Waves, t0: float,
                 window: float) -> tuple[EdgeResult, bool]:
    """One instance's edge from the waveforms over `window` from `t0`; the flag says
    whether it had settled by then."""
    c, e = deck.cond, deck.edges[k]
    p = partner(deck, k)
    static_vdd, static_vss = -waves[f"i(vdd_{p})"][0], waves[f"i(vss_{p})"][0]
    w = waves.until(t0 + window)
    t = w["time"]
    rising_in = e.in_edge == "rise"
    t_in = _crossing(t, w[f"v(in_{k})"], c.th_in * c.vdd, rising_in, 0.0)
    if t_in is None:
        raise IrvaError(deck.cell, "independent", f"input of instance {k} never crossed its threshold")
    moved, swing, delay, transition = {}, {}, {}, {}
    settled = True
    rest_vdd = rest_vss = 0.0
    load = e.load * c.cap
    for o in deck.outputs:
        v = w[f"v(o{k}_{o})"]
        start, end = v[0], v[-1]
        swing[o] = float(np.max(np.abs(v - start)))
        if abs(end - start) < 0.5 * c.vdd:
            moved[o] = None
            continue
        up = end > start
        moved[o] = "rise" if up else "fall"
        if up:
            rest_vdd += load * (c.vdd - end)
        else:
            rest_vss += load * end
        if abs(end - (c.vdd if up else 0.0)) > WINDOW["settle"] * c.vdd:
            settled = False
            continue
        t50 = _crossing(t, v, c.th_out * c.vdd, up, t0)
        tlo = _crossing(t, v, c.slew_lo * c.vdd, up, t0)
        thi = _crossing(t, v, c.slew_hi * c.vdd, up, t0)
        if None in (t50, tlo, thi):
            raise IrvaError(deck.cell, "independent", f"output {o} of instance {k} has no crossing")
        delay[o] = t50 - t_in
        transition[o] = abs(thi - tlo) / c.derate
    q_vdd, tail_vdd = edge_charge(t, -w[f"i(vdd_{k})"], t0, static_vdd)
    q_vss, tail_vss = edge_charge(t, w[f"i(vss_{k})"], t0, static_vss)
    hidden = not any(moved.values())
    if hidden:
        # from DC to DC: every internal node back at the end state's DC point (the partner's
        # first point), and the last fifth drawing under its share beyond the leakage
        off = max((abs(w[f"v(x{k}.{n})"][-1] - waves[f"v(x{p}.{n})"][0]) for n in deck.nodes), default=0.0)
        if off > WINDOW["hidden_node"] or abs(tail_vdd) + abs(tail_vss) > WINDOW["tail"] * (abs(q_vdd)
                                                                                             + abs(q_vss)):
            settled = False
    t_i, i_in = _from(t, w[f"i(vin_{k})"], t0)
    before = t_i <= t_in
    q_th = _integral(np.append(t_i[before], t_in), np.append(i_in[before], np.interp(t_in, t_i, i_in)))
    e_rest = c.vdd * (rest_vdd + rest_vss) / 2
    return (EdgeResult(moved, swing, delay, transition, c.vdd * (q_vdd + q_vss) / 2 + e_rest, -q_th, e_rest),
            settled)


def reached_end(waves: Waves, t_stop: float, cell: str, step: str, folder: str) -> None:
    """A run must reach its end: ngspice stops one after MAX_POINTS time points (the deck's
    `stop after`), and a run stopped short of its end is an error naming where it stopped
    (a node the simulator cannot step past takes ever shorter steps), never a result."""
    t = waves["time"]
    if t[-1] < t_stop * (1 - 1e-6):
        raise IrvaError(cell, step, f"ngspice stopped after {len(t)} time points (spec.toml [independent."
                        f"window] max_points {MAX_POINTS}) at {t[-1]:.6g} s, short of the run's end at "
                        f"{t_stop:.6g} s ({folder})")


def _from(t: np.ndarray, y: np.ndarray, t0: float) -> tuple[np.ndarray, np.ndarray]:
    keep = t >= t0
    return t[keep], y[keep]


def edge_charge(t: np.ndarray, i: np.ndarray, t0: float, static: float) -> tuple[float, float]:
    """Charge a rail moves over the edge (from t0 to the end), less what its `static`
    current in the end state (its DC leakage) moves over the same time: leakage is an
    entry of its own. Also that static-free charge over the window's last fifth, to tell
    whether the edge has settled."""
    t, i = _from(t, i, t0)
    total = _integral(t, i - static)
    t_tail = t[-1] - (t[-1] - t[0]) / 5
    tail = _integral(*_from(t, i - static, t_tail))
    return total, tail


def hidden_tmax(length: float) -> float:
    """Largest step of a hidden-power run of `length` s: a 2000th of it, at least 5 ns (5 us
    in a run of hidden_last, 10 ms; 0.5 ms in one of 1 s, where only a node that drains by
    leakage alone still moves)."""
    return max(length / 2000, 5e-9)


def run_edge_deck(deck: EdgeDeck) -> tuple[EdgeDeck, list[EdgeResult], int]:
    """Run one deck. Each edge is measured over the first of the windows first_window *
    ladder^m in which it has settled; while an edge has not settled in the longest
    window simulated, the deck runs again, growth times longer, a bounded number of
    times. Hidden power: from DC to DC, on the first window and every half decade up to
    spec.toml's hidden_last; while an edge is not back at DC, a run hidden_growth times
    longer, hidden_retries times at most (a node that drains by leakage alone takes up to
    0.1 s: this check waits for it, where characterize bounds what it still moves)."""
    kit = open_kit(deck.kit)
    first = first_window(deck)
    if deck.hidden:
        last = WINDOW["hidden_last"] * 1e-3
        lengths = [last * WINDOW["hidden_growth"] ** n for n in range(WINDOW["hidden_retries"] + 1)]
        decades = (1e-8 * 10 ** (m / 2) for m in range(round(2 * np.log10(lengths[-1] / 1e-8)) + 1))
        ends = [first] + [w for w in decades if w > first * (1 + 1e-9)]
    else:
        lengths = [first * WINDOW["growth"] ** n for n in range(WINDOW["retries"] + 1)]
        ends = [first * WINDOW["ladder"] ** m for m in
                range(round(np.log(lengths[-1] / first) / np.log(WINDOW["ladder"])) + 1)]
    results: list[EdgeResult | None] = [None] * len(deck.edges)
    step = f"independent {deck.edges[0].related} slew={deck.edges[0].slew:g} load={deck.edges[0].load:g}"
    for run, simulated in enumerate(lengths, 1):
        text, vectors, t0 = render_edge_deck(deck, simulated)
        ngspice.run(text, Path(deck.folder), kit, deck.cell, step)
        waves = read_waves(Path(deck.folder) / "waves.txt", vectors)
        reached_end(waves, float(f"{edge_run(deck, simulated)[2]:.6e}"), deck.cell, step, deck.folder)
        for k in (k for k, r in enumerate(results) if r is None):
            for window in (w for w in ends if w <= simulated * (1 + 1e-9)):
                r, ok = measure_edge(deck, k, waves, t0, window)
                if ok:
                    results[k] = r
                    break
        if all(results):
            return deck, results, run
    raise IrvaError(deck.cell, step, f"an edge had not settled after {lengths[-1]:.3g} s ({deck.folder})")


@dataclass(frozen=True)
class LeakageDeck(CellDeck):
    """One ngspice run: the DC operating point of one cell in each input state, and for a
    tie's outputs (`pulls`: output, rail 0 or 1) one more instance each, that output
    pulled to the rail through TIE_LOAD (the other outputs open)."""
    inputs: tuple[str, ...]
    states: tuple[tuple[tuple[str, int], ...], ...]  # full input assignments
    folder: str
    pulls: tuple[tuple[str, int], ...] = ()


def run_leakage_deck(deck: LeakageDeck) -> tuple[LeakageDeck, list[tuple[float, dict[str, float]]], int]:
    """Per state: (power drawn from VDD and the input sources in W, output voltages); then
    per pull of `pulls` the same of its instance (power with the pull's, output voltages)."""
    kit = open_kit(deck.kit)
    c = deck.cond
    instances, vectors = [], []
    pulled = [((), pull) for pull in deck.pulls]
    for k, (st, pull) in enumerate([(st, None) for st in deck.states] + pulled):
        nodes = {deck.power: f"vdd_{k}", deck.ground: f"vss_{k}"}
        sources = []
        for n, v in st:
            nodes[n] = f"i{k}_{n}"
            sources.append(f"VI{k}_{n} i{k}_{n} 0 {c.vdd * v:g}")
        if pull is not None:  # the output to the rail through the tie load
            sources.append(f"RT{k} o{k}_{pull[0]} {'vdd' if pull[1] else 'vss'}_{k} {TIE_LOAD:g}")
        for o in deck.outputs:
            nodes[o] = f"o{k}_{o}"
        missing = [p for p in deck.ports if p not in nodes]
        if missing:
            raise IrvaError(deck.cell, "independent", f"ports {missing} are not pins of the Liberty cell")
        instances.append(ngspice.render(
            "check_leakage_dut.sp", k=k, state=" ".join(f"{n}={v}" for n, v in st), vdd=c.vdd,
            input_sources="\n".join(sources), ports=" ".join(nodes[p] for p in deck.ports),
            cell=deck.cell))
        vectors += [f"i(VDD_{k})"] + [f"i(VI{k}_{n})" for n, _ in st] + [f"v(o{k}_{o})" for o in deck.outputs]
    text = ngspice.render("check_leakage.sp", cell=deck.cell, mos_lib=kit.mos_lib,
                          mos_section=c.mos_section, netlist=deck.netlist, temp=c.temp,
                          instances="\n".join(instances), values="values.txt",
                          vectors=" ".join(vectors))
    log = ngspice.run(text, Path(deck.folder), kit, deck.cell, "independent leakage")
    if "source stepping failed" in log.lower():
        # ngspice then falls back on a "transient op", whose currents are not DC
        raise IrvaError(deck.cell, "independent leakage", f"no DC operating point in {deck.folder}")
    w = read_waves(Path(deck.folder) / "values.txt", vectors)
    out = []
    for k, st in enumerate(list(deck.states) + [() for _ in deck.pulls]):
        p = -c.vdd * w[f"i(vdd_{k})"][0] - sum(c.vdd * v * w[f"i(vi{k}_{n})"][0] for n, v in st)
        out.append((float(p), {o: float(w[f"v(o{k}_{o})"][0]) for o in deck.outputs}))
    return deck, out, 1


@dataclass(frozen=True)
class JunctionDeck(CellDeck):
    """One ngspice run of a cell of diodes alone (an antenna): its DC operating points, one
    instance per level of `pin` (the other driven pins at 0 V), and at each the charge
    every diode junction holds, the model's own state (`@d...[charge]` of the parts of the
    kit's diode subcircuit, `diode_parts`)."""
    pin: str
    others: tuple[str, ...]
    levels: tuple[float, ...]  # V
    diodes: tuple[tuple[str, str, str, str], ...]  # (instance, anode net, cathode net, model)
    folder: str


def diode_parts(kit: str, model: str) -> list[tuple[str, int, int]]:
    """The diodes of the kit's subcircuit `model` (diodes.lib): (name, the port its anode
    is on, the port its cathode is on), ports counted from 0."""
    text = (open_kit(kit).models / "diodes.lib").read_text(errors="replace")
    m = re.search(rf"^\.subckt\s+{re.escape(model)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise IrvaError("-", "independent", f"no subcircuit {model} in the kit's diodes.lib")
    ports = m.group(1).split()
    parts = []
    for line in m.group(2).splitlines():
        words = line.split()
        if words and words[0][0] in "Dd":
            if words[1] not in ports or words[2] not in ports:
                raise IrvaError("-", "independent", f"{model}: diode {words[0]} on a net of its own: its charge "
                                "cannot be told from the subcircuit's ports")
            parts.append((words[0].lower(), ports.index(words[1]), ports.index(words[2])))
    if not parts:
        raise IrvaError("-", "independent", f"{model}: no diode in its subcircuit")
    return parts


def run_junction_deck(deck: JunctionDeck) -> tuple[JunctionDeck, list[dict[str, float]], int]:
    """Per level: the charge (C) each node of the cell took from the state at the first
    level: into the pin, into the power net, into the ground net."""
    kit = open_kit(deck.kit)
    c = deck.cond
    instances, vectors, parts = [], [], {}
    for k, v in enumerate(deck.levels):
        nodes = {deck.power: f"vdd_{k}", deck.ground: f"vss_{k}", deck.pin: f"i{k}_{deck.pin}"}
        sources = [f"VI{k}_{deck.pin} i{k}_{deck.pin} 0 {v:.9g}"]
        for n in deck.others:
            nodes[n] = f"i{k}_{n}"
            sources.append(f"VI{k}_{n} i{k}_{n} 0 0")
        missing = [p for p in deck.ports if p not in nodes]
        if missing:
            raise IrvaError(deck.cell, "independent", f"ports {missing} are not pins of the Liberty cell")
        instances.append(ngspice.render(
            "check_leakage_dut.sp", k=k, state=f"{deck.pin}={v:g} V", vdd=c.vdd, input_sources="\n".join(sources),
            ports=" ".join(nodes[p] for p in deck.ports), cell=deck.cell))
        for name, anode, cathode, model in deck.diodes:
            if model not in parts:
                parts[model] = diode_parts(deck.kit, model)
            for part, a, b in parts[model]:
                vectors.append(f"@d.x{k}.{name.lower()}.{part}[charge]")
    text = ngspice.render("check_leakage.sp", cell=deck.cell, mos_lib=kit.mos_lib,
                          mos_section=c.mos_section, netlist=deck.netlist, temp=c.temp,
                          instances="\n".join(instances), values="values.txt", vectors=" ".join(vectors))
    log = ngspice.run(text, Path(deck.folder), kit, deck.cell, "independent junction charge")
    if "source stepping failed" in log.lower():
        raise IrvaError(deck.cell, "independent junction charge", f"no DC operating point in {deck.folder}")
    w = read_waves(Path(deck.folder) / "values.txt", vectors)
    into = []
    for k in range(len(deck.levels)):
        q = {deck.pin: 0.0, deck.power: 0.0, deck.ground: 0.0}
        for name, anode, cathode, model in deck.diodes:
            ends = (anode, cathode)
            for part, a, b in parts[model]:
                charge = float(w[f"@d.x{k}.{name.lower()}.{part}[charge]"][0])
                # a junction's charge sits on its anode, its opposite on its cathode
                for node, sign in ((ends[a], 1.0), (ends[b], -1.0)):
                    if node in q:
                        q[node] += sign * charge
        into.append(q)
    return deck, [{n: q[n] - into[0][n] for n in q} for q in into], 1


def junction_levels(cond: Conditions) -> tuple[float, ...]:
    """The pin levels (V) a junction pin's charges are read at: 0, the input threshold on
    either edge, VDD."""
    return tuple(sorted({0.0, cond.th_in * cond.vdd, (1 - cond.th_in) * cond.vdd, cond.vdd}))


def _run_job(job):
    if isinstance(job, JunctionDeck):
        return run_junction_deck(job)
    return run_edge_deck(job) if isinstance(job, EdgeDeck) else run_leakage_deck(job)


# ---------------------------------------------------------------- findings

@dataclass
class Finding:
    """One written value against the independent one; `error` is relative (a logical
    check: 0 agrees, 1 does not), within `tolerance` passes."""
    cell: str
    entry: str  # cell_rise ... hidden rise_power, leakage_power, capacitance, timing_sense, when
    where: str
    written: float | str
    measured: float | str
    error: float
    tolerance: float
    in_edge: str | None = None  # the input edge the independent value comes from

    @property
    def ok(self) -> bool:
        return self.error <= self.tolerance

    def line(self) -> str:
        w = f"{self.written:.6g}" if isinstance(self.written, float) else str(self.written)
        m = f"{self.measured:.6g}" if isinstance(self.measured, float) else str(self.measured)
        e = f" (input {self.in_edge})" if self.in_edge else ""
        return (f"{self.cell} {self.entry} {self.where}{e}: written {w}, independent {m}, "
                f"error {self.error:.4g} (tolerance {self.tolerance:g})")


def _rel(written: float, measured: float, floor: float = 0.0) -> float:
    return abs(written - measured) / max(abs(measured), floor)


def outside_range(x: float, lo: float, hi: float) -> float:
    """How far a sample lies outside the written range [lo, hi], relative to itself."""
    return max(lo - x, x - hi, 0.0) / x


def beyond_spread(written: float, measured: float, spread: float) -> float:
    """A written mean against the samples' mean: the difference beyond the range's
    width, relative to the samples' mean."""
    return max(0.0, abs(written - measured) - spread) / measured


def _logical(cell: str, entry: str, where: str, written, measured, agree: bool) -> Finding:
    return Finding(cell, entry, where, written, measured, 0.0 if agree else 1.0, 0.0)


# an energy is within its share or an absolute amount: |written - independent| against
# max(|independent|, floor) with floor = amount / share
POWER_FLOOR = TOL["power_abs"] / TOL["power"]
HIDDEN_FLOOR = TOL["hidden_power_abs"] / TOL["hidden_power"]


def _tolerance(table: str) -> tuple[float, float]:
    """(relative, floor in library units: see POWER_FLOOR) for a table kind."""
    if table.startswith("cell_"):
        return TOL["delay"], 0.0
    if table.endswith("_transition"):
        return TOL["transition"], 0.0
    return TOL["power"], POWER_FLOOR


def _where(related: str, pin: str, when: str | None, extra: str = "") -> str:
    w = f' when "{when}"' if when else ""
    return f"{related}->{pin}{w}{extra}"


# ---------------------------------------------------------------- what to simulate

@dataclass
class Plan:
    """The groups of one cell, with the states each stands for and the points checked."""
    view: CellView
    arcs: list[tuple[str, str, str | None, list[dict[str, int]], list[Group]]] = field(default_factory=list)
    # (pin, related, when, states, [timing and internal_power groups with this key])
    hidden: list[tuple[str, str | None, list[dict[str, int]], Group]] = field(default_factory=list)
    # (pin, when, the pin's states in which its edge moves an output, group): the input
    # stage's energy of a pin that drives a stage of its own (`stage_pins`)
    stages: list[tuple[str, str, list[dict[str, int]], Group]] = field(default_factory=list)
    stage_pins: tuple[str, ...] = ()  # inputs driving a stage of their own, with still states
    findings: list[Finding] = field(default_factory=list)  # found before any simulation
    grid: bool = False  # every point of every table, not spec.toml's points alone
    junction_pins: tuple[str, ...] = ()  # a diode cell's pins: measured at DC (`JunctionDeck`)


def _index(group: Group, n: int) -> list[float] | None:
    idx = group.cattr(f"index_{n}")
    return floats(idx[0]) if idx else None


def timing_points(table: Group, grid: bool = False) -> list[tuple[int, int]]:
    """The (index_1, index_2) positions checked: spec.toml's, or with `grid` all."""
    if grid:
        return list(itertools.product(range(len(_index(table, 1))), range(len(_index(table, 2)))))
    return [tuple(p) for p in TOL["points"]]


def hidden_points(table: Group, grid: bool = False) -> list[int]:
    return list(range(len(_index(table, 1)))) if grid else list(TOL["hidden_points"])


def admitted_states(view: CellView, pin: str, related: str, when: str | None,
                    still: bool) -> list[dict[str, int]]:
    """Every full side-input state a group stands for: each its `when` admits (each, for
    a group without one) in which its arc happens (`related` moves `pin`) or, for hidden
    power (`still`), in which the edge moves no output. Its timing tables must hold the
    worst of them, its power tables their mean (each state equally likely): a group
    means all of them, not the one its writer simulated."""
    expr = Expr(when) if when else None
    stray = sorted(set(expr.names) - (set(view.inputs) - {related})) if expr else []
    if stray:
        raise IrvaError(view.name, "independent", f"when {when!r} of {related} names {stray}")
    out = []
    for side in view.sides(related):
        if expr and not expr(side):
            continue
        moves = [o for o in view.outputs if view.sensitises(related, o, side)]
        if (not moves) if still else (pin in moves):
            out.append(side)
    return out


def _coverage(view: CellView, pin: str, related: str, whens: list[str], still: bool) -> Finding:
    """The `when`s of a split group are exactly the states the function says: each
    sensitising side assignment (or, for hidden power, each still one) satisfies one."""
    def wanted(s):
        hit = any(view.sensitises(related, o, s) for o in ([pin] if not still else view.outputs))
        return hit != still
    exprs = [Expr(w) if w else (lambda s: True) for w in whens]  # no `when`: every state
    bad = [s for s in view.sides(related) if wanted(s) != any(e(s) for e in exprs)]
    kind = "hidden power " if still else ""
    return _logical(view.name, "when", _where(related, pin, None, f" {kind}states"),
                    f"{len(whens)} when groups", f"{len(bad)} side states wrongly covered", not bad)


def plan_cell(view: CellView, grid: bool = False, stage_pins: tuple[str, ...] | list[str] = ()) -> Plan:
    plan = Plan(view, grid=grid)
    for out in view.outputs:
        groups: dict[tuple[str, str | None], list[Group]] = {}
        for g in view.pin(out).sub("timing") + view.pin(out).sub("internal_power"):
            groups.setdefault((g.attr("related_pin"), g.attr("when")), []).append(g)
        for (related, when), gs in groups.items():
            siblings = {w: None for (r, w) in groups if r == related}
            if when is None and any(siblings):
                plan.findings.append(_coverage(view, out, related, [w for w in siblings if w], False))
            plan.arcs.append((out, related, when, admitted_states(view, out, related, when, False), gs))
    plan.stage_pins = tuple(stage_pins)
    for p in view.inputs:
        groups = view.pin(p).sub("internal_power")
        plan.findings += _pin_groups_apart(view, p, groups)
        still, moving = [], []
        for g in groups:
            when = g.attr("when")
            moves = moving_states(view, p, when) if when else []
            if moves and not admitted_states(view, p, p, when, True):
                moving.append(g)
                plan.stages.append((p, when, moves, g))
            else:
                still.append(g)
                plan.hidden.append((p, when, admitted_states(view, p, p, when, True), g))
        if still or any(not any(view.sensitises(p, o, s) for o in view.outputs) for s in view.sides(p)):
            # every state in which the edge moves no output is in one hidden-power group
            plan.findings.append(_coverage(view, p, p, [g.attr("when") for g in still], True))
        plan.findings += _stage_coverage(view, p, moving, p in stage_pins)
    return plan


def moving_states(view: CellView, pin: str, when: str | None) -> list[dict[str, int]]:
    """The full side-input states `when` admits (all, without one) in which an edge of
    input `pin` moves some output."""
    expr = Expr(when) if when else None
    return [s for s in view.sides(pin) if (expr is None or expr(s))
            and any(view.sensitises(pin, o, s) for o in view.outputs)]


def _pin_groups_apart(view: CellView, pin: str, groups: list[Group]) -> list[Finding]:
    """An input's internal_power groups share no side-input state: OpenSTA adds each group
    whose `when` holds (a group without `when` always) to every edge of the pin."""
    if len(groups) < 2:
        return []
    exprs = [Expr(g.attr("when")) if g.attr("when") else None for g in groups]
    shared = [s for s in view.sides(pin) if sum(1 for e in exprs if e is None or e(s)) > 1]
    return [_logical(view.name, "when", _where(pin, "(pin)", None, " internal_power groups"),
                     f"{len(groups)} groups", f"{len(shared)} side states in more than one", not shared)]


def _stage_coverage(view: CellView, pin: str, moving: list[Group], stage: bool) -> list[Finding]:
    """A pin that drives an input stage of its own (and has still states) carries one
    group for the states in which its edge moves an output, admitting every one of them;
    any other pin, none."""
    where = _where(pin, "(pin)", None, " input-stage group")
    if not stage:
        return [_logical(view.name, "when", where, f"{len(moving)} groups", "no input stage of its own",
                         not moving)]
    wanted = moving_states(view, pin, None)
    if len(moving) != 1:
        return [_logical(view.name, "when", where, f"{len(moving)} groups", "one, for an input stage", False)]
    admitted = [s for s in view.sides(pin) if Expr(moving[0].attr("when"))(s)]
    return [_logical(view.name, "when", where, moving[0].attr("when"),
                     f"{len(admitted)} admitted states of {len(wanted)} that move an output",
                     admitted == wanted)]


def input_stage_pins(view: CellView, netlist: Path) -> list[str]:
    """The inputs that drive a stage of their own (a channel-connected group of devices
    every gate of which is the pin, with no output pin on it: nand2b's inverter of A_N)
    and whose edge moves no output in some state: their arcs leave that stage's energy
    to the pin (README, "Energy"). Read from the netlist's devices, apart from the
    product's logic."""
    stages = stages_of(read_subckt(netlist, view.name), {view.power, view.ground})
    out = []
    for pin in view.inputs:
        own = any(gates == {pin} and not (nets & set(view.outputs)) for nets, gates in stages)
        still = any(not any(view.sensitises(pin, o, s) for o in view.outputs) for s in view.sides(pin))
        # and in some state its edge moves an output, whose arcs leave the stage to the pin (a
        # bus holder's pin drives its forward inverter, and the cell has no output to move)
        moves = any(view.sensitises(pin, o, s) for o in view.outputs for s in view.sides(pin))
        if own and still and moves:
            out.append(pin)
    return out


# ---------------------------------------------------------------- the check

def find_netlist(cell: str, netlists: list[Path]) -> Path:
    for n in netlists:
        if cell in list_subckts(n):
            return Path(n)
    raise IrvaError(cell, "independent", "the cell is in none of the netlists given")


@dataclass
class Checked:
    findings: list[Finding]
    runs: int  # ngspice runs made (a deck run again with a longer window counts twice)


def _cache_key(deck):
    """A deck with its netlist's text for its path and no folder: the same key means
    the same simulation."""
    return replace(deck, folder="", netlist=Path(deck.netlist).read_text())


def check_library(liberty: Path, netlists: list[Path], run_dir: Path,
                  cells: list[str] | None = None, cache: dict | None = None, grid: bool = False) -> Checked:
    """Every entry of every cell (or of `cells`) of `liberty` against independent runs.
    `cache`, if given, keeps every deck's results across calls: a deck already in it is
    not run again (a check of a second library reuses the first one's runs)."""
    kit = open_kit()
    lib = parse(Path(liberty).read_text())
    cond = Conditions.of(lib)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    cache = {} if cache is None else cache
    plans, decks = {}, []
    names = [cg.name for cg in lib.sub("cell")]
    absent = [c for c in cells or [] if c not in names]
    if absent:
        raise IrvaError(" ".join(absent), "independent", f"not a cell of {Path(liberty).name}: nothing "
                        "to check")
    if not names:
        raise IrvaError("-", "independent", f"{Path(liberty).name} holds no cell: nothing to check")
    subs = {}
    for cg in lib.sub("cell"):
        if cells and cg.name not in cells:
            continue
        view = CellView.of(cg)
        netlist = find_netlist(view.name, netlists)
        plan = plan_cell(view, grid, input_stage_pins(view, netlist))
        plans[view.name] = plan
        subs[view.name] = read_subckt(netlist, view.name)
        if subs[view.name].diodes and not subs[view.name].devices:
            plan.junction_pins = tuple(view.inputs)
        decks += cell_decks(kit.name, cond, plan, netlist, run_dir, delay_template_loads(lib))
    todo = [d for d in decks if _cache_key(d) not in cache]
    runs = 0
    for deck, res, n in run_pool(_run_job, todo):
        cache[_cache_key(deck)] = res
        runs += n
    results: dict[str, dict] = {c: {"edges": {}, "leakage": {}, "pulls": {}, "junctions": {}} for c in plans}
    for deck in decks:
        res = cache[_cache_key(deck)]
        if isinstance(deck, JunctionDeck):
            results[deck.cell]["junctions"][deck.pin] = dict(zip(deck.levels, res))
        elif isinstance(deck, EdgeDeck):
            results[deck.cell]["edges"].update(zip(deck.edges, res))
        else:
            results[deck.cell]["leakage"].update(zip(deck.states, res))
            results[deck.cell]["pulls"].update(zip(deck.pulls, res[len(deck.states):]))
    findings = []
    for name, plan in plans.items():
        findings += plan.findings
        findings += _check_arcs(plan, cond, results[name]["edges"])
        findings += _check_hidden(plan, cond, results[name]["edges"], results[name]["junctions"])
        findings += _check_stages(plan, cond, results[name]["edges"])
        findings += _check_capacitance(plan, cond, results[name]["edges"], results[name]["junctions"])
        findings += _check_leakage(plan, cond, results[name]["leakage"])
        findings += _check_ties(plan, cond, results[name]["pulls"])
        findings += kind_findings(plan.view, subs[name], cond, results[name]["pulls"])
    return Checked(findings, runs)


def output_drive(view: CellView, out: str, template_loads: list[float]) -> int:
    """An output's drive as its tables show it: their last load over the template's."""
    last = {_index(t, 2)[-1] for g in view.pin(out).sub("timing") for t in g.groups}
    if len(last) != 1:
        raise IrvaError(view.name, "independent", f"the tables of {out} end at loads {sorted(last)}")
    return max(1, round(last.pop() / template_loads[-1]))


def deck_base(kit: str, cond: Conditions, view: CellView, netlist: Path, run_dir: Path) -> dict:
    """What every deck of a cell shares (`CellDeck`'s fields), its netlist written as SPICE
    into `run_dir`."""
    sub = read_subckt(netlist, view.name)
    spice = run_dir / f"{view.name}.spice"
    # a cell with diodes (an antenna) loads the kit's diode models, in their section for the
    # library's MOS corner
    diodes = (open_kit(kit).models / "cornerDIO.lib", DIO_SECTIONS[cond.mos_section]) if sub.diodes else None
    spice.write_text(to_spice(sub, diodes))
    return dict(kit=kit, cond=cond, cell=view.name, netlist=str(spice), ports=tuple(sub.pins),
                power=view.power, ground=view.ground, outputs=tuple(view.outputs),
                nodes=tuple(sorted(sub.nets() - set(sub.pins))))


def cell_decks(kit: str, cond: Conditions, plan: Plan, netlist: Path, run_dir: Path,
               template_loads: list[float]) -> list:
    """The ngspice runs one cell needs: one per (input pin, slew, load) holding every
    edge and state at that point, and one for the leakage of every written state."""
    view = plan.view
    base = deck_base(kit, cond, view, netlist, run_dir)
    # hidden edges apart: their window grows with their own settling rule
    by_point: dict[tuple, list[Edge]] = {}
    for edge, kind in _edges(plan).items():
        if edge.related in plan.junction_pins:
            continue  # a diode's edge cannot be stepped through: its charges at DC instead
        by_point.setdefault((edge.related, edge.slew, edge.load, kind), []).append(edge)
    # no output with tables (an antenna, a bus holder): no load to scale, drive 1
    drive = min((output_drive(view, o, template_loads) for o in view.outputs if view.pin(o).sub("timing")),
                default=1)
    decks = [EdgeDeck(**base, edges=tuple(edges), drive=drive, hidden=key[3] == "hidden",
                      folder=str(run_dir / f"{view.name}_e{n}"))
             for n, (key, edges) in enumerate(by_point.items())]
    states = []
    for g in view.group.sub("leakage_power"):
        if g.attr("when") is None:
            continue
        named = Expr(g.attr("when")).single_state()
        states.append(tuple((n, named[n]) for n in view.inputs))
    if any(g.attr("when") is None for g in view.group.sub("leakage_power")) or not view.inputs:
        # what a group without `when` stands for; a cell no source drives has one state,
        # which its cell_leakage_power stands for
        states += unnamed_leakage_states(view)
    sub = read_subckt(netlist, view.name)
    diodes = tuple(((d.name if d.name[0] in "Xx" else "X" + d.name), d.anode, d.cathode, d.model)
                   for d in sub.diodes)
    decks += [JunctionDeck(**base, pin=p, others=tuple(q for q in view.inputs if q != p),
                           levels=junction_levels(cond), diodes=diodes,
                           folder=str(run_dir / f"{view.name}_junction_{p}")) for p in plan.junction_pins]
    decks.append(LeakageDeck(**base, inputs=tuple(view.inputs), states=tuple(dict.fromkeys(states)),
                             folder=str(run_dir / f"{view.name}_leakage"),
                             pulls=tuple((o, rail) for o in constant_outputs(view) for rail in (0, 1))))
    return decks


def constant_outputs(view: CellView) -> list[str]:
    """The outputs whose written function names no pin (a tie's "1" or "0")."""
    return [o for o in view.outputs if not view.functions[o].names]


def delay_template_loads(lib: Group) -> list[float]:
    """index_2 of the library's delay template (the x1 loads)."""
    found = [floats(g.cattr("index_2")[0]) for g in lib.sub("lu_table_template")
             if g.attr("variable_2") == "total_output_net_capacitance"]
    if len(found) != 1:
        raise IrvaError(lib.name, "independent", "expected one delay template over the load")
    return found[0]


def _edges(plan: Plan) -> dict[Edge, str]:
    """Every edge the plan's groups need, once: "arc" or "hidden". An input-stage pin's
    still edges run at the slews of its own group and of its arcs' power tables too: its
    stage's energy is taken out of theirs."""
    out = {}

    def still_edges(pin, states, s):
        for st in states:
            for e in EDGES:
                out.setdefault(Edge(pin, tuple(st.items()), e, s, hidden_load(plan.view)), "hidden")

    for pin, related, when, states, groups in plan.arcs:
        for g in groups:
            for t in (t for t in g.groups if t.type in KNOWN_TABLES[g.type]):
                for i, j in timing_points(t, plan.grid):
                    s, c = _index(t, 1)[i], _index(t, 2)[j]
                    for st in states:
                        for e in EDGES:
                            out[Edge(related, tuple(st.items()), e, s, c)] = "arc"
                    if g.type == "internal_power" and related in plan.stage_pins:
                        still_edges(related, still_states(plan.view, related), s)
    for pin, when, states, g in plan.hidden:
        for t in (t for t in g.groups if t.type in POWER_TABLES):
            for i in hidden_points(t, plan.grid or pin in arcless_pins(plan)):
                still_edges(pin, states, _index(t, 1)[i])
    for pin, when, states, g in plan.stages:
        for t in (t for t in g.groups if t.type in POWER_TABLES):
            for i in hidden_points(t, plan.grid):
                still_edges(pin, still_states(plan.view, pin), _index(t, 1)[i])
    return out


def arcless_pins(plan: Plan) -> list[str]:
    """The pins a source drives that no arc relates to (an antenna's input, a bus holder's
    pin): their capacitance is the mean over their pin-level power table's slews, each of
    which this check runs (not spec.toml's hidden_points alone), and is compared by value."""
    related = {r for _, r, _, _, _ in plan.arcs}
    return [p for p in plan.view.inputs if p not in related and any(q == p for q, _, _, _ in plan.hidden)]


def still_states(view: CellView, pin: str) -> list[dict[str, int]]:
    """Every full side-input state in which an edge of `pin` moves no output."""
    return admitted_states(view, pin, pin, None, True)


def hidden_load(view: CellView) -> float:
    """The load on every output while an input's hidden edge runs: the smallest load
    of the cell's timing tables (the output is still, so the load hardly matters); 0 on a
    cell without outputs (an antenna, a bus holder), which has no load to put."""
    if not view.outputs:
        return 0.0
    loads = [min(_index(t, 2)) for o in view.outputs for g in view.pin(o).sub("timing")
             for t in g.groups if _index(t, 2)]
    if not loads:
        raise IrvaError(view.name, "independent", "no timing table gives a load")
    return min(loads)


def _table_at(t: Group, i: int, j: int | None = None) -> float:
    v = table_values(t)
    return v[i][j] if j is not None else v[0][i]


def _check_arcs(plan: Plan, cond: Conditions, edges: dict[Edge, EdgeResult]) -> list[Finding]:
    view, out = plan.view, []
    for pin, related, when, states, groups in plan.arcs:
        # sense and `when`, from every simulated point of every state
        dirs = {}
        for e, r in edges.items():
            if e.related == related and dict(e.side) in states:
                dirs.setdefault(e.side, set()).add((e.in_edge, r.moved[pin]))
        for g in groups:
            out += _check_kinds(view.name, _where(related, pin, when), g, KNOWN_TABLES[g.type])
            if g.type == "timing":
                out += _check_sense(view, pin, related, when, g, dirs, states)
        if when:
            f = _when_finding(view, pin, related, when, states, False)
            moves = f.ok and all(m is not None for d in dirs.values() for _, m in d)
            out.append(f if not f.ok else _logical(view.name, "when", _where(related, pin, when), when,
                                                   "sensitises" if moves else "output still", moves))
            if not moves:
                continue
        for g in groups:
            for t in (t for t in g.groups if t.type in KNOWN_TABLES[g.type]):
                out += _check_table(view, cond, pin, related, when, states, t, edges, plan.grid,
                                    related in plan.stage_pins)
    return out


def stage_energy(view: CellView, edges: dict[Edge, EdgeResult], pin: str, in_edge: str, slew: float) -> float:
    """The energy (J) of `pin`'s input stage on one edge: the mean over the pin's still
    states of their edge's energy, from DC to DC, at `slew` (an edge that moves no output
    switches the input stage and little else)."""
    load = hidden_load(view)
    return float(np.mean([edges[Edge(pin, tuple(st.items()), in_edge, slew, load)].e_supply
                          for st in still_states(view, pin)]))


def _when_finding(view: CellView, pin: str, related: str, when: str, states: list[dict[str, int]],
                  still: bool) -> Finding:
    """A `when` admits at least one state, and only states, in which its arc happens (or,
    for hidden power, its edge moves no output)."""
    admitted = [s for s in view.sides(related) if Expr(when)(s)]
    what = "hidden power " if still else ""
    where = _where(related, "(hidden)" if still else pin, when)
    return _logical(view.name, "when", where, when,
                    f"{len(states)} of {len(admitted)} admitted states are {what}states of the group",
                    bool(states) and len(states) == len(admitted))


def _state_text(state: dict[str, int]) -> str:
    return " ".join(f"{n}={v}" for n, v in state.items()) or "its only state (no side input)"


def _check_sense(view, pin, related, when, g, dirs, states) -> list[Finding]:
    """The sense the runs show: in each of the group's states, the output's edge against
    the input's (rise with rise: positive). A state in which no run saw the output move
    is a failure naming it, not a sense."""
    written = g.attr("timing_sense")
    where = _where(related, pin, when)
    senses, unseen = set(), []
    for st in states:
        seen = {"positive_unate" if moved == in_edge else "negative_unate"
                for in_edge, moved in dirs.get(tuple(st.items()), ()) if moved}
        if not seen:
            unseen.append(_state_text(st))
        senses |= seen
    if unseen or not states:
        what = "; ".join(unseen) if unseen else "no state of the group"
        return [_logical(view.name, "timing_sense", where, written,
                         f"no run saw {pin} move on an edge of {related} in {what}", False)]
    got = senses.pop() if len(senses) == 1 else "non_unate"
    return [_logical(view.name, "timing_sense", where, written, got, written == got)]


def _check_kinds(cell: str, where: str, g: Group, known: tuple[str, ...]) -> list[Finding]:
    """A group holds every table of its kind (`known`) and no other: a table this check
    does not know (a misspelt one, a constraint) or one missing fails, naming the group
    and the table."""
    out = []
    what = f"{where} {g.type}"
    kinds = [t.type for t in g.groups]
    for k in kinds:
        if k not in known:
            out.append(_logical(cell, "tables", what, k, f"not a table of a {g.type} group this check "
                                f"knows ({', '.join(known)}): left unchecked", False))
    for k in known:
        if kinds.count(k) != 1:
            out.append(_logical(cell, "tables", what, f"{k} missing" if k not in kinds else f"{k} twice",
                                f"one {k} table", False))
    return out


def _check_table(view, cond, pin, related, when, states, t: Group, edges, grid: bool,
                 stage: bool = False) -> list[Finding]:
    """A timing or internal_power table at the checked points: the value of its state,
    or for a group of several states the worst of them (timing) or their mean (power).
    With `stage` (the related pin drives an input stage of its own), each state's energy
    less the stage's: the mean of the pin's still edges' energy at that slew, same input
    edge (`stage_energy`)."""
    out = []
    out_edge = "rise" if t.type in ("cell_rise", "rise_transition", "rise_power") else "fall"
    rel, floor = _tolerance(t.type)
    power = t.type.endswith("_power")
    for i, j in timing_points(t, grid):
        s, c = _index(t, 1)[i], _index(t, 2)[j]
        values = []
        for st in states:
            for e in EDGES:
                r = edges[Edge(related, tuple(st.items()), e, s, c)]
                if r.moved[pin] != out_edge:
                    continue
                if t.type.startswith("cell_"):
                    values.append((r.delay[pin] / cond.time, e))
                elif t.type.endswith("_transition"):
                    values.append((r.transition[pin] / cond.time, e))
                else:
                    e_load = 0.5 * c * cond.cap * cond.vdd ** 2
                    e_stage = stage_energy(view, edges, related, e, s) if stage else 0.0
                    values.append(((r.e_supply - e_load - e_stage) / cond.energy, e))
        if not values:
            out.append(_logical(view.name, t.type, _where(related, pin, when), "a table",
                                f"no state moves {pin} {out_edge}", False))
            continue
        if power:
            measured = float(np.mean([v for v, _ in values]))
            in_edge = values[0][1] if len({e for _, e in values}) == 1 else "rise and fall"
        else:
            measured, in_edge = max(values)
        written = _table_at(t, i, j)
        many = f" ({'mean' if power else 'worst'} of {len(states)} states)" if len(states) > 1 else ""
        extra = f" slew {s:g} load {c:g}" + (" less the input stage" if stage and power else "") + many
        out.append(Finding(view.name, t.type, _where(related, pin, when, extra), written, measured,
                           _rel(written, measured, floor), rel, in_edge))
    return out


def _check_hidden(plan: Plan, cond: Conditions, edges: dict[Edge, EdgeResult],
                  junctions: dict | None = None) -> list[Finding]:
    view, out = plan.view, []
    load = hidden_load(view) if plan.hidden else None
    for pin, when, states, g in plan.hidden:
        out += _check_kinds(view.name, _where(pin, "(hidden)", when), g, POWER_TABLES)
        if pin in plan.junction_pins:
            out += _junction_power(plan, cond, pin, when, g, (junctions or {}).get(pin))
            continue
        if when:
            f = _when_finding(view, pin, pin, when, states, True)
            if not f.ok:
                out.append(f)
                continue
        if not states:
            out.append(_logical(view.name, "when", _where(pin, "(hidden)", None), "a hidden power group",
                                "no state in which the edge moves no output", False))
            continue
        runs = [r for e, r in edges.items() if e.related == pin and e.load == load
                and dict(e.side) in states]
        swing = max((r.swing[o] for r in runs for o in view.outputs), default=0.0)
        still = swing < SPEC["hidden"]["still"] * cond.vdd
        # every hidden-power group, with `when` or without, holds edges that move no output
        out.append(_logical(view.name, "when", _where(pin, "(hidden)", when),
                            when if when else f"without when ({len(states)} still states)",
                            f"outputs move {swing:.3g} V" if not still else "outputs still", still))
        if not still:
            continue
        for t in (t for t in g.groups if t.type in POWER_TABLES):
            in_edge = "rise" if t.type == "rise_power" else "fall"
            for i in hidden_points(t, plan.grid or pin in arcless_pins(plan)):
                s = _index(t, 1)[i]
                measured = float(np.mean([edges[Edge(pin, tuple(st.items()), in_edge, s, load)].e_supply
                                          for st in states])) / cond.energy
                written = _table_at(t, i)
                extra = f" slew {s:g}" + (f" (mean of {len(states)} states)" if len(states) > 1 else "")
                out.append(Finding(view.name, f"hidden {t.type}", _where(pin, "(hidden)", when, extra),
                                   written, measured,
                                   _rel(written, measured, HIDDEN_FLOOR), TOL["hidden_power"],
                                   in_edge))
    return out


def _junction_power(plan: Plan, cond: Conditions, pin: str, when: str | None, g: Group,
                    charges: dict | None) -> list[Finding]:
    """A diode pin's power (no edge of it can be run): the supplies' energy of its swing
    at DC, VDD * (Q_vdd + Q_vss) / 2 from 0 V to VDD, Q_vdd the charge out of the power
    net, Q_vss into the ground net, on its rising edge, and its opposite on its falling
    edge (the charge returns); the same at every slew of the group's tables."""
    view = plan.view
    if charges is None:
        return [_logical(view.name, "hidden rise_power", _where(pin, "(hidden)", when), "a table",
                         "no junction charges measured", False)]
    q = charges[cond.vdd]
    rise = cond.vdd * (q[view.power] - q[view.ground]) / 2 / cond.energy
    out = []
    for t in (t for t in g.groups if t.type in POWER_TABLES):
        in_edge = "rise" if t.type == "rise_power" else "fall"
        measured = rise if in_edge == "rise" else -rise
        for i in range(len(_index(t, 1))):
            written = _table_at(t, i)
            out.append(Finding(view.name, f"hidden {t.type}", _where(pin, "(hidden)", when,
                                                                     f" slew {_index(t, 1)[i]:g} (at DC)"),
                               written, measured, _rel(written, measured, HIDDEN_FLOOR), TOL["hidden_power"],
                               in_edge))
    return out


def _check_stages(plan: Plan, cond: Conditions, edges: dict[Edge, EdgeResult]) -> list[Finding]:
    """An input stage's group against its pin's still edges (`stage_energy`): the energy
    its arcs leave to it."""
    view, out = plan.view, []
    for pin, when, states, g in plan.stages:
        out += _check_kinds(view.name, _where(pin, "(input stage)", when), g, POWER_TABLES)
        if pin not in plan.stage_pins:
            continue  # a failed finding of the plan already (_stage_coverage)
        for t in (t for t in g.groups if t.type in POWER_TABLES):
            in_edge = "rise" if t.type == "rise_power" else "fall"
            for i in hidden_points(t, plan.grid):
                s = _index(t, 1)[i]
                measured = stage_energy(view, edges, pin, in_edge, s) / cond.energy
                written = _table_at(t, i)
                extra = f" slew {s:g} (mean of {len(still_states(view, pin))} still states)"
                out.append(Finding(view.name, f"stage {t.type}", _where(pin, "(input stage)", when, extra),
                                   written, measured, _rel(written, measured, HIDDEN_FLOOR),
                                   TOL["hidden_power"], in_edge))
    return out


def pin_capacitance_samples(plan: Plan, cond: Conditions, edges: dict[Edge, EdgeResult],
                            pin: str) -> dict[str, list[float]]:
    """The README's pin capacitance, in library units, by input edge: the charge the
    input source delivers from the start of its edge to its input-threshold crossing,
    over the voltage it has moved by then, on every timing arc run of `pin` (hidden-
    power runs left out)."""
    arc_states = {tuple(st.items()) for _, related, _, states, _ in plan.arcs if related == pin
                  for st in states}
    if not arc_states:
        # a pin no arc relates to (an antenna's input, a bus holder's pin): the runs of its
        # pin-level power groups, the same charge on its own edges
        arc_states = {tuple(st.items()) for p, _, states, _ in plan.hidden if p == pin for st in states}
    samples = {"rise": [], "fall": []}
    for e, r in edges.items():
        if e.related == pin and e.side in arc_states:
            moved = cond.th_in if e.in_edge == "rise" else -(1 - cond.th_in)
            samples[e.in_edge].append(r.q_in / (moved * cond.vdd) / cond.cap)
    return samples


def _check_capacitance(plan: Plan, cond: Conditions, edges: dict[Edge, EdgeResult],
                       junctions: dict | None = None) -> list[Finding]:
    """Each independent sample must lie in the written range (of its input edge), and
    each written mean, over every grid point, may differ from the mean of the samples,
    over the checked points only, by no more than the width of the range both lie in."""
    view, out, tol = plan.view, [], TOL["capacitance"]
    for p in view.inputs:
        g = view.pin(p)
        if p in plan.junction_pins:
            charges = (junctions or {}).get(p)
            if charges is None:
                out.append(_logical(view.name, "capacitance", p, "a value", "no junction charges measured", False))
                continue
            sam = junction_capacitance(cond, charges, p)
            out += _arcless_capacitance(view, p, sam, "at DC")
            continue
        sam = pin_capacitance_samples(plan, cond, edges, p)
        if not sam["rise"] or not sam["fall"]:
            out.append(_logical(view.name, "capacitance", p, "a value", "no arc run of the pin", False))
            continue
        if p in arcless_pins(plan):
            out += _arcless_capacitance(view, p, sam)
            continue
        ranges = {}
        for e in EDGES:
            name = f"{e}_capacitance_range"
            lo_hi = _written_range(g, name)
            if isinstance(lo_hi, str):
                out.append(_logical(view.name, "capacitance", f"{p} {name}", lo_hi,
                                    f"{min(sam[e]):.6g}..{max(sam[e]):.6g}: no range to hold them", False))
                continue
            lo, hi = ranges[e] = lo_hi
            worst = max(outside_range(x, lo, hi) for x in sam[e])
            out.append(Finding(view.name, "capacitance", f"{p} {name}",
                               f"({lo:.6g}, {hi:.6g})", f"{min(sam[e]):.6g}..{max(sam[e]):.6g}",
                               worst, tol, e))
        mean = {e: float(np.mean(v)) for e, v in sam.items()}
        for name, measured, in_edge, edges_of in (
                ("capacitance", (mean["rise"] + mean["fall"]) / 2, None, EDGES),
                ("rise_capacitance", mean["rise"], "rise", ("rise",)),
                ("fall_capacitance", mean["fall"], "fall", ("fall",))):
            text = g.attr(name)
            try:
                written = float(text)
            except (TypeError, ValueError):
                out.append(_logical(view.name, "capacitance", f"{p} {name}",
                                    "missing" if text is None else f"unreadable {text!r}", measured, False))
                continue
            lacking = [f"{e}_capacitance_range" for e in edges_of if e not in ranges]
            if lacking:  # no width to judge the mean by
                out.append(_logical(view.name, "capacitance", f"{p} {name}", written,
                                    f"{measured:.6g}, with no {' or '.join(lacking)} to judge it by", False))
                continue
            lo, hi = min(ranges[e][0] for e in edges_of), max(ranges[e][1] for e in edges_of)
            spread = hi - lo
            out.append(Finding(view.name, "capacitance", f"{p} {name} (range {spread:.3g} wide)",
                               written, measured, beyond_spread(written, measured, spread), tol, in_edge))
    return out


def junction_capacitance(cond: Conditions, charges: dict, pin: str) -> dict[str, list[float]]:
    """A diode pin's capacitance (library units) from its charges at DC, the slow edge's
    limit of the definition: rising, the charge into it from 0 V to the input threshold
    over that voltage; falling, from VDD down to it over the voltage moved."""
    lo, hi = cond.th_in * cond.vdd, (1 - cond.th_in) * cond.vdd
    rise = charges[lo][pin] / lo / cond.cap
    fall = (charges[cond.vdd][pin] - charges[hi][pin]) / (cond.vdd - hi) / cond.cap
    return {"rise": [rise], "fall": [fall]}


def _arcless_capacitance(view: CellView, p: str, sam: dict[str, list[float]],
                         how: str | None = None) -> list[Finding]:
    """A pin no arc relates to, sampled at every slew of its pin-level power table (the
    slews its capacitance is the mean over): rise_capacitance and fall_capacitance against
    the mean of their samples, capacitance against the mean of the two, each range's min
    and max against the smallest and the largest sample, each within spec.toml's
    capacitance tolerance."""
    g, out, tol = view.pin(p), [], TOL["capacitance"]
    mean = {e: float(np.mean(v)) for e, v in sam.items()}
    for name, measured, in_edge in (("capacitance", (mean["rise"] + mean["fall"]) / 2, None),
                                    ("rise_capacitance", mean["rise"], "rise"),
                                    ("fall_capacitance", mean["fall"], "fall")):
        text = g.attr(name)
        n = len(sam[in_edge or "rise"])
        where = f"{p} {name} ({how or f'mean of {n} slews'})"
        try:
            written = float(text)
        except (TypeError, ValueError):
            out.append(_logical(view.name, "capacitance", where, "missing" if text is None else
                                f"unreadable {text!r}", measured, False))
            continue
        out.append(Finding(view.name, "capacitance", where, written, measured, _rel(written, measured), tol,
                           in_edge))
    for e in EDGES:
        name = f"{e}_capacitance_range"
        lo_hi = _written_range(g, name)
        if isinstance(lo_hi, str):
            out.append(_logical(view.name, "capacitance", f"{p} {name}", lo_hi,
                                f"{min(sam[e]):.6g}..{max(sam[e]):.6g}: no range to hold them", False))
            continue
        for end, written, measured in (("min", lo_hi[0], min(sam[e])), ("max", lo_hi[1], max(sam[e]))):
            out.append(Finding(view.name, "capacitance", f"{p} {name} {end}", written, measured,
                               _rel(written, measured), tol, e))
    return out


def _written_range(pin: Group, name: str) -> tuple[float, float] | str:
    """A pin's (lo, hi) capacitance range, or what is wrong with it: missing, not two
    numbers, or lo above hi."""
    raw = pin.cattr(name)
    if raw is None:
        return "missing"
    try:
        lo, hi = (float(x) for x in raw)
    except ValueError:
        return f"unreadable {raw}"
    if not (np.isfinite(lo) and np.isfinite(hi) and lo <= hi):
        return f"not a range ({lo:g}, {hi:g})"
    return lo, hi


def unnamed_leakage_states(view: CellView) -> list[tuple[tuple[str, int], ...]]:
    """The input states no leakage_power group's `when` names: those a group without
    `when` stands for (every state, where it is the only group), as OpenSTA reads it
    (the states no `when` covers take its value, else cell_leakage_power's, as the
    Liberty reference gives them)."""
    named = set()
    for g in view.group.sub("leakage_power"):
        if g.attr("when") is not None:
            st = Expr(g.attr("when")).single_state()
            named.add(tuple((n, st[n]) for n in view.inputs))
    return [st for st in (tuple(zip(view.inputs, b))
                          for b in itertools.product((0, 1), repeat=len(view.inputs))) if st not in named]


def _check_leakage(plan: Plan, cond: Conditions, leakage: dict) -> list[Finding]:
    view, out, tol = plan.view, [], TOL["leakage"]
    groups = [g for g in view.group.sub("leakage_power") if g.attr("when")]
    # a cell no source drives (a tie, a decap, a filler) has one state: cell_leakage_power
    # stands for it, and no leakage_power group need name it
    one = not view.inputs and not view.group.sub("leakage_power") and () in leakage
    # a group without `when`: the mean of the states no `when` group names (all of them,
    # where it is alone), as cell_leakage_power is the mean of all; one beside a group
    # for every state stands for no state and cannot be compared
    rest = unnamed_leakage_states(view)
    for g in view.group.sub("leakage_power"):
        if g.attr("when") is not None:
            continue
        where = f"without when ({len(rest)} states no when names)"
        unmeasured = [st for st in rest if st not in leakage]
        if not rest or unmeasured:
            out.append(_logical(view.name, "leakage_power", where, g.attr("value"),
                                "every state has a group of its own: it stands for none" if not rest else
                                f"state {_state_text(dict(unmeasured[0]))} not measured", False))
            continue
        try:
            written = float(g.attr("value"))
        except (TypeError, ValueError):
            out.append(_logical(view.name, "leakage_power", where, g.attr("value"), "not a number", False))
            continue
        mean = float(np.mean([leakage[st][0] for st in rest])) / cond.leakage
        out.append(Finding(view.name, "leakage_power", where + ", their mean", written, mean,
                           leakage_error(written, mean), tol))
    measured = []
    for g in groups:
        when = g.attr("when")
        named = Expr(when).single_state()
        st = tuple((n, named[n]) for n in view.inputs)
        power, volts = leakage[st]
        expect = {o: view.evaluate(o, dict(st)) for o in view.outputs}
        wrong = [o for o in view.outputs
                 if (o in named and named[o] != expect[o])
                 or abs(volts[o] - cond.vdd * expect[o]) > DC_LEVEL * cond.vdd]
        out.append(_logical(view.name, "when", f"leakage_power when \"{when}\"", when,
                            f"outputs {volts}", not wrong))
        value = power / cond.leakage
        measured.append(value)
        written = float(g.attr("value"))
        out.append(Finding(view.name, "leakage_power", f'when "{when}"', written, value,
                           leakage_error(written, value), tol))
    every = {tuple(s.items()) for s in (dict(zip(view.inputs, b)) for b in
                                         itertools.product((0, 1), repeat=len(view.inputs)))}
    named = {tuple((n, Expr(g.attr("when")).single_state()[n]) for n in view.inputs) for g in groups}
    if one:
        measured.append(leakage[()][0] / cond.leakage)
        named = {()}  # cell_leakage_power's
    out.append(_logical(view.name, "when", "leakage_power states",
                        "cell_leakage_power, the one state" if one else f"{len(named)} states",
                        f"{len(every)} input states", named == every))
    text = view.group.attr("cell_leakage_power")
    if text is None or not measured:
        out.append(_logical(view.name, "cell_leakage_power", "mean of the states",
                            "missing" if text is None else text,
                            f"mean of {len(measured)} leakage_power states", False))
        return out
    written = float(text)
    m = float(np.mean(measured))
    out.append(Finding(view.name, "cell_leakage_power", "its one state" if one else "mean of the states",
                       written, m, leakage_error(written, m), tol))
    return out


def leakage_error(written: float, measured: float) -> float:
    """|written / independent - 1|; against an independent leakage of exactly 0 (a cell
    without devices, a filler) no relative error can be formed: 0 where the written one is
    exactly 0 too, else infinite (exact equality)."""
    if measured == 0:
        return 0.0 if written == 0 else float("inf")
    return _rel(written, measured)


# ---------------------------------------------------------------- ties and the cell's kind

def tie_constant(pulled_down: float, pulled_up: float, vdd: float) -> int | None:
    """The constant an output holds from its DC points pulled to ground and to VDD through
    TIE_LOAD: 1 where it stays within DC_LEVEL of VDD against both, 0 within DC_LEVEL of
    ground against both, else None (it follows the pull: no channel holds it)."""
    high = [v >= (1 - DC_LEVEL) * vdd for v in (pulled_down, pulled_up)]
    low = [v <= DC_LEVEL * vdd for v in (pulled_down, pulled_up)]
    return 1 if all(high) else 0 if all(low) else None


def _check_ties(plan: Plan, cond: Conditions, pulls: dict) -> list[Finding]:
    """Each constant output's written function against the constant the cell holds it at
    (`tie_constant`), from this check's own DC points."""
    view, out = plan.view, []
    for o in constant_outputs(view):
        written = view.functions[o].text
        if (o, 0) not in pulls or (o, 1) not in pulls:
            out.append(_logical(view.name, "function", o, written, "not measured", False))
            continue
        down, up = pulls[(o, 0)][1][o], pulls[(o, 1)][1][o]
        found = tie_constant(down, up, cond.vdd)
        measured = (str(found) if found is not None else "no constant: it follows the pull") + \
            f" ({down:.6g} V pulled to ground, {up:.6g} V to VDD through {TIE_LOAD:g} ohm)"
        out.append(_logical(view.name, "function", o, written, measured,
                            found is not None and int(view.functions[o]({})) == found))
    return out


def stages_of(sub, rails: set[str]) -> list[tuple[set[str], set[str]]]:
    """The channel-connected stages of a netlist's transistors: (the nets their channels
    join, rails left out; the nets on their gates)."""
    parent = {}

    def root(n):
        while parent.setdefault(n, n) != n:
            n = parent[n]
        return n

    for t in sub.devices:
        ends = [n for n in (t.d, t.s) if n not in rails]
        for n in ends:
            root(n)
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])
    stages: dict[str, tuple[set[str], set[str]]] = {}
    for n in list(parent):
        stages.setdefault(root(n), (set(), set()))[0].add(n)
    for t in sub.devices:
        net = next((n for n in (t.d, t.s) if n not in rails), None)
        if net is not None:
            stages[root(net)][1].add(t.g)
    return list(stages.values())


def held_by_feedback(sub, pin: str, rails: set[str]) -> bool:
    """Whether a feedback pair holds `pin`: it drives a stage (is one of its gates) whose
    channels join a net that drives a stage (one of its gates) whose channels join the pin."""
    stages = stages_of(sub, rails)
    inner = {n for nets, gates in stages if pin in gates for n in nets if n != pin}
    return any(pin in nets and gates & inner for nets, gates in stages)


def netlist_outputs(sub, rails: set[str]) -> list[str]:
    """The netlist's output pins: those its *.PININFO calls O; without one, the signal pins
    on a transistor channel and on no gate."""
    signal = [p for p in sub.pins if p not in rails]
    if sub.pininfo:
        return [p for p in signal if sub.pininfo.get(p) == "O"]
    return [p for p in signal if any(p in (t.d, t.s) for t in sub.devices)
            and not any(p == t.g for t in sub.devices)]


def kind_findings(view: CellView, sub, cond: Conditions, pulls: dict) -> list[Finding]:
    """The cell's kind as written against its netlist: is_filler_cell where it has no
    device (transistor or diode) and no pin but its supplies, is_decap_cell where it has
    devices and no pin but its supplies, dont_use and dont_touch where no output has a
    function (no output pin, or none that its devices hold at a value: a tie's by
    `tie_constant`), driver_type bus_hold on exactly the pins a feedback pair holds."""
    rails = {view.power, view.ground}
    attr = view.group.attr
    signal = [p for p in sub.pins if p not in rails]
    devices = len(sub.devices) + len(sub.diodes)
    what = f"{devices} devices, signal pins {', '.join(signal) or 'none'}"
    out = [_logical(view.name, "is_filler_cell", "the cell", attr("is_filler_cell") or "absent", what,
                    (attr("is_filler_cell") == "true") == (not devices and not signal)),
           _logical(view.name, "is_decap_cell", "the cell", attr("is_decap_cell") or "absent", what,
                    (attr("is_decap_cell") == "true") == (bool(devices) and not signal))]
    outputs = netlist_outputs(sub, rails)
    held = {}
    for o in outputs:  # a constant output has a function where the cell holds it
        if o in view.outputs and o in constant_outputs(view) and (o, 0) in pulls and (o, 1) in pulls:
            held[o] = tie_constant(pulls[(o, 0)][1][o], pulls[(o, 1)][1][o], cond.vdd) is not None
        else:
            held[o] = True
    none = not any(held.values())
    found = ("no output" if not outputs else "no output held at a value" if none else
             f"outputs {', '.join(o for o in outputs if held[o])} with a function")
    for a in ("dont_use", "dont_touch"):
        out.append(_logical(view.name, a, "the cell", attr(a) or "absent", found, (attr(a) == "true") == none))
    written = sorted(p.name for p in view.group.sub("pin") if p.attr("driver_type") == "bus_hold")
    kinds = sorted({p.attr("driver_type") for p in view.group.sub("pin")} - {None, "bus_hold"})
    found = sorted(p for p in signal if held_by_feedback(sub, p, rails))
    out.append(_logical(view.name, "driver_type", "bus_hold pins",
                        ", ".join(written) or "none" + (f" (and driver_type {', '.join(kinds)})" if kinds else ""),
                        ", ".join(found) or "none held by a feedback pair", written == found and not kinds))
    return out


# ---------------------------------------------------------------- report

ENTRY_ORDER = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
               "fall_power", "hidden rise_power", "hidden fall_power", "leakage_power",
               "cell_leakage_power", "capacitance", "timing_sense", "when")
# the logical entries of a cell's kind (every cell has them) and a tie's constant
KIND_ENTRIES = ("is_filler_cell", "is_decap_cell", "dont_use", "dont_touch", "driver_type")
REPORT_ORDER = ENTRY_ORDER + ("function",) + KIND_ENTRIES


def verdict(findings: list[Finding], cells, needed=None) -> Verdict:
    """Every finding within its tolerance, every entry type of `needed` (ENTRY_ORDER, where
    not given: a library of combinational cells) checked, and every one of `cells` (and no
    other cell) found."""
    items = {}
    needed = ENTRY_ORDER if needed is None else tuple(needed)
    for entry in dict.fromkeys(needed + tuple(f.entry for f in findings)):
        mine = {f.line(): Verdict(f.ok, f.error, f.tolerance, f"{f.line()}: {'ok' if f.ok else 'OVER'}")
                for f in findings if f.entry == entry}
        items[entry] = each_gate(mine, entry) if mine else clean_gate(["never checked"], entry)
    found, cells = {f.cell for f in findings}, set(cells)
    for cell in sorted(cells | found):
        items[cell] = clean_gate((["no finding"] if cell not in found else [])
                                 + (["not in the library"] if cell not in cells else []), cell)
    return each_gate(items, "independent check")


def worst_by_entry(findings: list[Finding]) -> dict[str, Finding]:
    worst: dict[str, Finding] = {}
    for f in findings:
        if f.entry not in worst or f.error / max(f.tolerance, 1e-30) > \
                worst[f.entry].error / max(worst[f.entry].tolerance, 1e-30):
            worst[f.entry] = f
    return worst


def report(findings: list[Finding], title: str, runs: int | None = None) -> str:
    """Worst error per entry type, and apart for the values measured on a rising and
    on a falling input edge."""
    worst = worst_by_entry(findings)
    bad = [f for f in findings if not f.ok]
    lines = [title, "",
             f"{len(findings)} values compared, {len(bad)} outside their tolerance"
             + (f"; {runs} ngspice runs" if runs is not None else ""),
             "error: |written / independent - 1| (the capacitance means of an input with arcs: beyond "
             "the written range's width); input rise / input fall: the worst over values measured on a "
             "rising / a falling input edge", "",
             f"{'entry':20s} {'n':>5s} {'tolerance':>10s} {'worst error':>12s} "
             f"{'input rise':>11s} {'input fall':>11s}  worst at"]
    for entry in sorted(worst, key=lambda e: REPORT_ORDER.index(e) if e in REPORT_ORDER else 99):
        f = worst[entry]
        mine = [x for x in findings if x.entry == entry]
        by_edge = []
        for e in EDGES:
            errs = [x.error for x in mine if x.in_edge == e]
            by_edge.append(f"{max(errs) * 100:.3f} %" if errs and f.tolerance > 0 else "-")
        err = f"{f.error * 100:.3f} %" if f.tolerance > 0 else ("agrees" if f.ok else "DISAGREES")
        tol = f"{f.tolerance * 100:g} %" if f.tolerance > 0 else "exact"
        lines.append(f"{entry:20s} {len(mine):5d} {tol:>10s} {err:>12s} {by_edge[0]:>11s} "
                     f"{by_edge[1]:>11s}  {f.cell} {f.where}")
    if bad:
        lines += ["", "Outside the tolerance:"] + ["  " + f.line() for f in bad]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    a = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    a.add_argument("liberty")
    a.add_argument("netlists", nargs="+")
    a.add_argument("--runs", default="build/runs/independent")
    a.add_argument("--cells", nargs="*")
    a.add_argument("--out")
    a.add_argument("--grid", action="store_true", help="every point of every table")
    args = a.parse_args(argv)
    checked = check_library(Path(args.liberty), [Path(n) for n in args.netlists], Path(args.runs),
                            args.cells, grid=args.grid)
    findings = checked.findings
    text = report(findings, f"Independent ngspice check of {Path(args.liberty).name}", checked.runs)
    if not findings:
        text += "FAILED: nothing was checked (no value compared)\n"
    if args.out:
        Path(args.out).write_text(text)
    print(text)
    return 0 if findings and all(f.ok for f in findings) else 1


if __name__ == "__main__":
    sys.exit(main())
