"""Cells without logic arcs, recognised from the netlist alone (no simulation): fillers,
decaps, antenna cells, tie cells and bus holders.

`recognise(sub)` gives an `ArclessCell`, or None for a cell that is none of them (for
logic.analyse, which finds its logic arcs or refuses it with its own message). The rules:

- **Rails**: the pmos and the nmos body nets (logic.supplies, which also holds every body
  on its rail) where the cell has transistors; else the pins named as a power net (VDD,
  VPWR, VCC) and a ground net (VSS, VGND, GND), logic's names, one of each.
- A cell with **supply pins only** is a **filler** when it holds no transistor and no
  diode (parasitic C and R may be there), a **decap** when it holds transistors whose
  every gate is on a rail and whose channels join the rails in no state (logic.check_rails:
  each device is a capacitor across the rails, never a path between them). A gate on a
  net of the cell's own is no decap's: the cell is left to logic.analyse.
- A pin that reaches **only diodes** is an **antenna** input; a cell without transistors
  whose every signal pin is one is an antenna cell. Each diode joins its pin to the rail
  its body is on: a dantenna (n+ diffusion in the p substrate) has its anode, the
  substrate, on the ground rail and its cathode on the pin; a dpantenna (p+ diffusion in
  the n-well) its cathode, the well, on the power rail and its anode on the pin. So each
  is reverse-biased at either level of the pin. A diode that joins anything else is
  refused, as a transistor body off its rail is.
- An **output that no input controls** (the cell has transistors and no input or inout
  pin, and every signal pin touches a transistor channel) is a **tie** candidate. Its
  constant is not found here: one DC operating point decides it (measure.arcless), which
  must hold it at a rail.
- An **inout pin held by a feedback loop of two inverters** (the pin drives an inverter,
  whose output drives a second inverter back onto the pin: SH -> net1 -> SH) is a **bus
  holder**. The devices whose channel touches the pin are the feedback inverter, the
  rest the forward one; each must be one channel-connected stage, static CMOS (never
  pulled both ways, never floating: logic.net_functions), inverting its one input, and
  join the rails in no state. A pin is inout by its `*.PININFO` (B), or without one when
  it is the cell's only signal pin and reaches both gates and channels.

Anything else is not an arcless cell: logic.analyse refuses it with its current message
(a decap with a gate on a net of its own: "the cell has no input pin"; an inout pin that
one inverter reads and none holds: "inout pin SH is not supported").
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field, replace

import sympy
from sympy.logic.boolalg import Not

from .errors import IrvaError
from .logic import (GROUND_NAMES, POWER_NAMES, channel_connected_components, check_rails,
                    leakage_when, net_functions, supplies)
from .netlist import DIODE_MODELS, Subckt

FILLER, DECAP, ANTENNA, TIE, BUS_HOLD = "filler", "decap", "antenna", "tie", "bus_hold"
KINDS = (FILLER, DECAP, ANTENNA, TIE, BUS_HOLD)


@dataclass
class ArclessCell:
    """A cell without logic arcs: its kind, its rails, and its signal pins with their
    Liberty direction (input, output, inout)."""
    cell: str
    kind: str  # one of KINDS
    power: str
    ground: str
    pins: dict[str, str] = field(default_factory=dict)  # signal pin -> direction
    diodes: dict[str, list[tuple[str, str]]] = field(default_factory=dict)  # antenna: pin -> (diode, model)
    loop: tuple[str, ...] = ()  # bus holder: the pin, then the net its forward inverter drives

    @property
    def held_pins(self) -> list[str]:
        """The pins a source holds while the cell is measured: antenna inputs and the bus
        holder's pin (a tie output is left open)."""
        return [p for p, d in self.pins.items() if d in ("input", "inout")]

    def states(self) -> list[dict[str, int]]:
        """Every level of the held pins ([{}] for a cell with none: one state)."""
        pins = self.held_pins
        return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]

    def when(self, state: dict[str, int]) -> str | None:
        """A state's `when` (None for the one state of a cell without held pins)."""
        return leakage_when(state) if state else None

    @property
    def diode_models(self) -> list[str]:
        return sorted({model for diodes in self.diodes.values() for _, model in diodes})


def recognise(sub: Subckt) -> ArclessCell | None:
    """The cell's kind if it has no logic arcs (see the module's rules), else None."""
    rails = _rails(sub)
    if rails is None:
        return None
    power, ground = rails
    signal = [p for p in sub.pins if p not in rails]
    if not signal:
        return _supply_only(sub, power, ground)
    if sub.diodes:
        return _antenna(sub, signal, power, ground)
    if not sub.devices:
        return None
    directions = {p: _direction(sub, p) for p in signal}
    if len(signal) == 1 and directions[signal[0]] == "inout":
        return _bus_holder(sub, signal[0], power, ground)
    if all(d == "output" for d in directions.values()):
        return ArclessCell(sub.name, TIE, power, ground, directions)
    return None


def _rails(sub: Subckt) -> tuple[str, str] | None:
    """(power, ground): the body nets where the cell has transistors, else the pins named
    as rails; None where no two such pins are found."""
    if sub.devices:
        return supplies(sub)
    power = [p for p in sub.pins if p.upper() in POWER_NAMES]
    ground = [p for p in sub.pins if p.upper() in GROUND_NAMES]
    if len(power) != 1 or len(ground) != 1:
        return None
    return power[0], ground[0]


def _direction(sub: Subckt, pin: str) -> str | None:
    """A signal pin's direction: from *.PININFO (I, O, B) where given; else input if it
    reaches gates only, inout if it reaches gates and channels, output if channels only."""
    info = {"I": "input", "O": "output", "B": "inout"}.get(sub.pininfo.get(pin, ""))
    if info:
        return info
    gate = any(t.g == pin for t in sub.devices)
    channel = any(pin in (t.d, t.s) for t in sub.devices)
    return {(True, False): "input", (True, True): "inout", (False, True): "output"}.get((gate, channel))


def _supply_only(sub: Subckt, power: str, ground: str) -> ArclessCell | None:
    """A filler (no device) or a decap (every gate on a rail, the rails never joined)."""
    if sub.diodes:
        return None
    if not sub.devices:
        return ArclessCell(sub.name, FILLER, power, ground)
    if any(t.g not in (power, ground) for t in sub.devices):
        return None
    check_rails(sub, [], power, ground, {})
    return ArclessCell(sub.name, DECAP, power, ground)


def _antenna(sub: Subckt, signal: list[str], power: str, ground: str) -> ArclessCell | None:
    """An antenna cell: no transistor, every signal pin on diodes alone, each diode from
    its pin to the rail its body is on."""
    if sub.devices:
        return None  # logic.analyse refuses diodes beside transistors
    diodes: dict[str, list[tuple[str, str]]] = {}
    for d in sub.diodes:
        body = DIODE_MODELS[d.model]  # "anode" (in the substrate) or "cathode" (in the well)
        rail, rail_name = (ground, "ground") if body == "anode" else (power, "power")
        on_body, other = (d.anode, d.cathode) if body == "anode" else (d.cathode, d.anode)
        region = "the p substrate" if body == "anode" else "the n-well"
        if on_body != rail:
            raise IrvaError(sub.name, "logic", f"diode {d.name} ({d.model}): its {body}, {region}, is on "
                            f"{on_body}, not on the {rail_name} rail {rail}")
        if other not in signal:
            raise IrvaError(sub.name, "logic", f"diode {d.name} ({d.model}) joins {other}, which is no "
                            f"signal pin, to the {rail_name} rail: an antenna diode sits on a pin")
        diodes.setdefault(other, []).append((d.name, d.model))
    if set(diodes) != set(signal):
        return None  # a signal pin on no diode and no transistor
    return ArclessCell(sub.name, ANTENNA, power, ground, {p: "input" for p in signal},
                       {p: diodes[p] for p in signal})


def _bus_holder(sub: Subckt, pin: str, power: str, ground: str) -> ArclessCell | None:
    """A bus holder: `pin` -> forward inverter -> net -> feedback inverter -> `pin`."""
    back = [t for t in sub.devices if pin in (t.d, t.s)]
    forward = [t for t in sub.devices if pin not in (t.d, t.s)]
    gates = {t.g for t in back}
    if not back or not forward or len(gates) != 1:
        return None
    net = gates.pop()
    if net in (pin, power, ground) or net in sub.pins:
        return None
    if not (_inverts(sub, forward, pin, net, power, ground) and _inverts(sub, back, net, pin, power, ground)):
        return None
    return ArclessCell(sub.name, BUS_HOLD, power, ground, {pin: "inout"}, loop=(pin, net))


def _inverts(sub: Subckt, devices: list, source: str, net: str, power: str, ground: str) -> bool:
    """Whether `devices` are one static CMOS stage that drives `net` to !`source` and
    nothing else, joining the rails in no state."""
    stage = replace(sub, devices=devices, diodes=[])
    components = channel_connected_components(stage, power, ground)
    if len(components) != 1 or net not in components[0] or source in components[0]:
        return False
    try:
        values = net_functions(stage, [source], [net], power, ground)
        check_rails(stage, [source], power, ground, values)
    except IrvaError:
        return False  # a fight, a floating net, a gate from nowhere: not an inverter
    return set(values) == {net} and sympy.simplify_logic(values[net]) == Not(sympy.Symbol(source))
