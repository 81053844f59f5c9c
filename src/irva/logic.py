"""From transistors to logic: channel-connected components, conduction functions,
the cell function, its timing arcs (related_pin, timing_sense, when) and leakage states.

Static CMOS only: every driven net has a pull-up conduction function PU (paths from
the power net) and a pull-down PD (paths to the ground net) with PU & PD never true
(no fight) and PU | PD always true (never floating); its value is then PU. No channel
path joins the power net to the ground net in any input state (no short of the rails).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

import networkx as nx
import sympy
from sympy.logic.boolalg import And, Not, Or, false, true
from sympy.logic.inference import satisfiable

from .errors import IrvaError
from .netlist import Subckt

POWER_NAMES = ("VDD", "VPWR", "VCC")
GROUND_NAMES = ("VSS", "VGND", "GND")


@dataclass
class Arc:
    """One timing() group: output `pin` timed from `related_pin` in side-input `state`."""
    pin: str
    related_pin: str
    timing_sense: str  # positive_unate | negative_unate | non_unate
    state: dict[str, int] | None  # side inputs held for this arc; None: the default arc
    when: str | None = None
    sdf_cond: str | None = None
    # states an unconditional default arc stands for (its tables: the worst of them)
    covers: list[dict[str, int]] = field(default_factory=list)


@dataclass
class HiddenState:
    """An edge of input `pin` that leaves every output still, in side-input `state`
    (over the inputs that decide whether any output is sensitised)."""
    pin: str
    state: dict[str, int]
    outputs: dict[str, int]  # the value each output holds meanwhile

    @property
    def when(self) -> str | None:
        return when_string(self.state) if self.state else None


@dataclass
class LeakageState:
    inputs: dict[str, int]
    outputs: dict[str, int]
    when: str


@dataclass
class CellLogic:
    cell: str
    inputs: list[str]
    outputs: list[str]
    power: str
    ground: str
    functions: dict[str, sympy.Basic]  # output -> expression over input symbols
    arcs: list[Arc]
    leakage_states: list[LeakageState]
    hidden: list[HiddenState] = field(default_factory=list)
    # per input pin, the internal nets whose value is a function of that pin alone: the
    # pin's input stage (nand2b's inverter of A_N, mux2's of S), whose energy an edge of
    # the pin costs whatever the other inputs are (see input_stage_pins)
    input_stages: dict[str, list[str]] = field(default_factory=dict)

    def input_stage_pins(self) -> list[str]:
        """The inputs whose edges pay for a stage of their own and have hidden states:
        their input stage's energy is written on the pin, not in their arcs. (A pin
        every edge of which moves an output, buf's A, keeps it in its arcs.)"""
        hidden = {h.pin for h in self.hidden}
        return [p for p in self.inputs if self.input_stages.get(p) and p in hidden]

    def function_string(self, out: str) -> str:
        return liberty_function(self.functions[out])

    def evaluate(self, out: str, assignment: dict[str, int]) -> int:
        expr = self.functions[out].subs({sympy.Symbol(k): bool(v) for k, v in assignment.items()})
        return int(bool(expr))


# ---------------------------------------------------------------- pins and supplies

def supplies(sub: Subckt) -> tuple[str, str]:
    """(power, ground): the pmos bulk net and the nmos bulk net, which must be ports;
    every pmos body on the power net and every nmos body on the ground net."""
    pb = {t.b for t in sub.devices if t.type == "pmos"}
    nb = {t.b for t in sub.devices if t.type == "nmos"}
    power = _one_supply(sub, pb, POWER_NAMES, "power")
    ground = _one_supply(sub, nb, GROUND_NAMES, "ground")
    if power == ground:
        raise IrvaError(sub.name, "logic", f"the pmos and the nmos bodies are on one net, {power}: "
                        "no power and ground rail can be told apart")
    for t in sub.devices:
        rail = power if t.type == "pmos" else ground
        if t.b != rail:
            # the switch model holds each body at its rail: a body elsewhere shifts the
            # device's threshold with the signal (or forward-biases its junctions)
            raise IrvaError(sub.name, "logic", f"device {t.name}: its bulk is on {t.b}, not on the "
                            f"{'power' if t.type == 'pmos' else 'ground'} rail {rail} as every "
                            f"{t.type} body of a static CMOS cell is")
    return power, ground


def _one_supply(sub: Subckt, bulks: set[str], names: tuple[str, ...], what: str) -> str:
    named = [p for p in sub.pins if p.upper() in names]
    if len(bulks) == 1:
        net = next(iter(bulks))
    elif named:
        net = named[0]
    else:
        raise IrvaError(sub.name, "logic", f"cannot tell the {what} net (bulks: {sorted(bulks)})")
    if net not in sub.pins:
        raise IrvaError(sub.name, "logic", f"{what} net {net} is not a pin of the cell")
    return net


def pin_directions(sub: Subckt, power: str, ground: str) -> tuple[list[str], list[str]]:
    """Inputs and outputs in port order: from *.PININFO when given, else from the devices."""
    gates = {t.g for t in sub.devices}
    channel = {n for t in sub.devices for n in (t.d, t.s)}
    inputs, outputs = [], []
    for pin in sub.pins:
        if pin in (power, ground):
            continue
        info = sub.pininfo.get(pin)
        if info == "I" or (info is None and pin in gates and pin not in channel):
            if pin not in gates:
                raise IrvaError(sub.name, "logic", f"input pin {pin} drives no transistor gate")
            inputs.append(pin)
        elif info == "O" or (info is None and pin in channel):
            if pin not in channel:
                raise IrvaError(sub.name, "logic", f"output pin {pin} touches no transistor channel")
            outputs.append(pin)
        elif info == "B":
            raise IrvaError(sub.name, "logic", f"inout pin {pin} is not supported")
        else:
            raise IrvaError(sub.name, "logic", f"pin {pin} connects to no transistor")
    for pin, info in sub.pininfo.items():
        if info == "B" and pin not in (power, ground):
            raise IrvaError(sub.name, "logic", f"inout pin {pin} is not supported")
    if not inputs:
        raise IrvaError(sub.name, "logic", "the cell has no input pin")
    if not outputs:
        raise IrvaError(sub.name, "logic", "the cell has no output pin")
    return inputs, outputs


# ---------------------------------------------------------------- conduction functions

def channel_graph(sub: Subckt) -> nx.MultiGraph:
    """Nets joined by transistor channels; each edge carries its device."""
    g = nx.MultiGraph()
    for t in sub.devices:
        g.add_edge(t.d, t.s, key=t.name, device=t)
    return g


def channel_connected_components(sub: Subckt, power: str, ground: str) -> list[set[str]]:
    g = channel_graph(sub)
    g.remove_nodes_from([power, ground])
    return [set(c) for c in nx.connected_components(g)]


def _channel_paths(g: nx.MultiGraph, source: str, blocked: str | None,
                   net: str) -> list[tuple[list[tuple[str, str, str]], sympy.Basic]]:
    """Every simple channel path source->net (not through `blocked`), as its (net, net,
    device) steps in order and the AND of its devices' gate conditions."""
    h = g.copy()
    if blocked in h:
        h.remove_node(blocked)
    if source not in h or net not in h:
        return []
    paths = []
    for path in nx.all_simple_edge_paths(h, source, net):
        conds = []
        for u, v, key in path:
            t = h.edges[u, v, key]["device"]
            gate = sympy.Symbol(t.g)
            conds.append(gate if t.type == "nmos" else Not(gate))
        paths.append((path, And(*conds)))
    return paths


def _conduction(g: nx.MultiGraph, source: str, blocked: str, net: str) -> sympy.Basic:
    """OR over simple channel paths source->net (not through `blocked`) of AND of gate conditions."""
    return Or(*[cond for _, cond in _channel_paths(g, source, blocked, net)])


def net_functions(sub: Subckt, inputs: list[str], outputs: list[str], power: str,
                  ground: str) -> dict[str, sympy.Basic]:
    """Logic value of each component output (a net that is an output pin or drives a gate)
    as an expression over the input pins. Stack-internal nets carry no logic value."""
    g = channel_graph(sub)
    driven = {n for c in channel_connected_components(sub, power, ground) for n in c}
    logic_nets = driven & ({t.g for t in sub.devices} | set(outputs))
    raw: dict[str, sympy.Basic] = {}
    for net in sorted(logic_nets):
        pu = _conduction(g, power, ground, net)
        pd = _conduction(g, ground, power, net)
        raw[net] = (pu, pd)
    for t in sub.devices:
        if t.g not in driven and t.g not in inputs:
            if t.g in (power, ground):
                continue  # a tie device
            raise IrvaError(sub.name, "logic", f"gate net {t.g} of {t.name} is neither an input "
                            "pin nor driven inside the cell (a pin is missing)")
    # substitute internal gate nets by their own functions, in dependency order
    deps = nx.DiGraph()
    for net, (pu, pd) in raw.items():
        deps.add_node(net)
        for s in (pu | pd).free_symbols:
            if s.name in raw:
                deps.add_edge(s.name, net)
    if not nx.is_directed_acyclic_graph(deps):
        raise IrvaError(sub.name, "logic", "feedback between channel-connected components "
                        "(a sequential cell); not supported yet")
    consts = {sympy.Symbol(power): true, sympy.Symbol(ground): false}
    value: dict[str, sympy.Basic] = {}
    for net in nx.topological_sort(deps):
        pu, pd = raw[net]
        env = {sympy.Symbol(n): value[n] for n in value}
        env.update(consts)
        pu, pd = pu.subs(env), pd.subs(env)
        syms = sorted({s.name for s in (pu | pd).free_symbols})
        for bits in itertools.product((False, True), repeat=len(syms)):
            a = {sympy.Symbol(n): b for n, b in zip(syms, bits)}
            up, down = bool(pu.subs(a)), bool(pd.subs(a))
            state = ", ".join(f"{n}={int(b)}" for n, b in zip(syms, bits))
            if up and down:
                raise IrvaError(sub.name, "logic", f"net {net} is pulled both up and down at {state}")
            if not up and not down:
                raise IrvaError(sub.name, "logic", f"net {net} floats at {state} "
                                "(not static CMOS)")
        value[net] = sympy.simplify_logic(pu)
    return value


def _path_text(path: list[tuple[str, str, str]]) -> str:
    """"VDD -MN2- VSS": the nets of a channel path and the devices between them."""
    return path[0][0] + "".join(f" -{key}- {v}" for _, v, key in path)


def _states_text(cond: sympy.Basic, inputs: list[str]) -> str:
    """The input states where `cond` holds, as few terms as its minimal DNF has:
    "A=1, B=1" or "A=1 or B=0, C=1"."""
    dnf = sympy.simplify_logic(cond, form="dnf", force=True)
    terms = dnf.args if isinstance(dnf, Or) else (dnf,)
    out = []
    for term in terms:
        lits = term.args if isinstance(term, And) else (term,)
        bits = {(lit.args[0] if isinstance(lit, Not) else lit).name: int(not isinstance(lit, Not))
                for lit in lits}
        out.append(", ".join(f"{n}={bits[n]}" for n in inputs if n in bits))
    return " or ".join(out)


def check_rails(sub: Subckt, inputs: list[str], power: str, ground: str,
                nets: dict[str, sympy.Basic]) -> None:
    """Refuse a cell whose channels join the power and the ground net in some input
    state: a path of conducting devices from rail to rail (its gates inputs, rails or
    logic nets of known function). "In every state" when no input state separates them."""
    env = {sympy.Symbol(n): f for n, f in nets.items()}
    env.update({sympy.Symbol(power): true, sympy.Symbol(ground): false})
    paths = [(path, cond.subs(env)) for path, cond in _channel_paths(channel_graph(sub), power,
                                                                     None, ground)]
    shorted = Or(*[cond for _, cond in paths])
    state = satisfiable(shorted)
    if not state:
        return
    if not satisfiable(Not(shorted)):
        where = "in every state"
    else:
        where = "at " + _states_text(shorted, inputs)
    # a full input state where it happens, and the path that conducts there
    full = {sympy.Symbol(n): state.get(sympy.Symbol(n), False) for n in inputs}
    path = next(p for p, cond in paths if bool(cond.subs(full)))
    raise IrvaError(sub.name, "logic", f"the rails {power} and {ground} are shorted {where}: "
                    f"{_path_text(path)}")


# ---------------------------------------------------------------- Liberty strings

def liberty_function(expr: sympy.Basic) -> str:
    """Liberty `function`: of the DNF of f and !(DNF of !f), the one with fewer
    negations, then the shorter ("!(A*B)" for a NAND, "!A" for an inverter)."""
    direct = _lib(sympy.simplify_logic(expr, form="dnf"))
    inverse = "!(" + _lib(sympy.simplify_logic(Not(expr), form="dnf")) + ")"
    return min(direct, inverse, key=lambda s: (s.count("!"), len(s)))


def _lib(e: sympy.Basic, top: bool = True) -> str:
    if e is true:
        return "1"
    if e is false:
        return "0"
    if isinstance(e, sympy.Symbol):
        return e.name
    if isinstance(e, Not):
        inner = e.args[0]
        return "!" + (_lib(inner, False) if isinstance(inner, sympy.Symbol) else f"({_lib(inner)})")
    parts = sorted(_lib(a, False) for a in e.args)
    if isinstance(e, And):
        return "(" + "*".join(parts) + ")" if not top and len(parts) > 1 else "*".join(parts)
    if isinstance(e, Or):
        s = "+".join(parts)
        return s if top else f"({s})"
    raise ValueError(f"no Liberty form for {e}")


def when_string(state: dict[str, int]) -> str:
    """Liberty `when` as the kit writes it: "(A1 * !A2)"."""
    lits = [n if v else f"!{n}" for n, v in state.items()]
    return lits[0] if len(lits) == 1 else "(" + " * ".join(lits) + ")"


def sdf_cond_string(state: dict[str, int]) -> str:
    lits = [f"{n} == 1'b{v}" for n, v in state.items()]
    return lits[0] if len(lits) == 1 else "(" + " && ".join(lits) + ")"


def leakage_when(assign: dict[str, int]) -> str:
    return "&".join(n if v else f"!{n}" for n, v in assign.items())


# ---------------------------------------------------------------- arcs and states

def _sense(f1: sympy.Basic, f0: sympy.Basic, cond: dict) -> str:
    a = {sympy.Symbol(k): bool(v) for k, v in cond.items()}
    return "positive_unate" if bool(f1.subs(a)) else "negative_unate"


def find_arcs(cell: str, inputs: list[str], out: str, f: sympy.Basic) -> list[Arc]:
    arcs = []
    for x in inputs:
        sx = sympy.Symbol(x)
        f1, f0 = f.subs(sx, True), f.subs(sx, False)
        sens = sympy.simplify_logic(sympy.Xor(f1, f0))
        if sens is false:
            continue  # the output does not depend on x
        # the side inputs that matter: those that decide whether x sensitises the
        # output and, for a non-unate pin, those that decide the sense
        support = set(sens.free_symbols)
        rising = sympy.simplify_logic(sens & f1)  # x rising makes the output rise
        falling = sympy.simplify_logic(sens & f0)
        if rising is not false and falling is not false:
            support |= rising.free_symbols | falling.free_symbols
        side = sorted((s.name for s in support), key=inputs.index)
        states = []
        for bits in itertools.product((0, 1), repeat=len(side)):
            st = dict(zip(side, bits))
            if bool(sens.subs({sympy.Symbol(k): bool(v) for k, v in st.items()})):
                states.append(st)
        senses = {_sense(f1, f0, st) for st in states}
        overall = senses.pop() if len(senses) == 1 else "non_unate"
        if len(states) == 1:
            arcs.append(Arc(out, x, overall, states[0], covers=[states[0]]))
            continue
        for st in states:
            arcs.append(Arc(out, x, _sense(f1, f0, st), st, when=when_string(st),
                            sdf_cond=sdf_cond_string(st)))
        arcs.append(Arc(out, x, overall, None, covers=states))
    return arcs


def simulation_state(arc_state: dict[str, int], inputs: list[str], related: str) -> dict[str, int]:
    """One full side-input assignment of a state: inputs outside the `when` held at 0."""
    return {n: arc_state.get(n, 0) for n in inputs if n != related}


def completions(state: dict[str, int], inputs: list[str], related: str) -> list[dict[str, int]]:
    """Every full assignment of the inputs other than `related` that agrees with `state`:
    the side-input states a group with `state` stands for (an input outside the support
    decides no sensitisation, but it still moves the numbers: mux2's other data input)."""
    free = [n for n in inputs if n != related and n not in state]
    out = []
    for bits in itertools.product((0, 1), repeat=len(free)):
        full = {**state, **dict(zip(free, bits))}
        out.append({n: full[n] for n in inputs if n != related})
    return out


def hidden_states(inputs: list[str], outputs: list[str], functions: dict) -> list[HiddenState]:
    """Every (input, side-input state) whose edge moves no output, found from the
    functions: the states over the support of "some output is sensitised" where none is."""
    found = []
    for x in inputs:
        sx = sympy.Symbol(x)
        sens = sympy.simplify_logic(Or(*[sympy.Xor(functions[o].subs(sx, True),
                                                   functions[o].subs(sx, False)) for o in outputs]))
        if sens is true:
            continue  # every edge of x moves an output
        side = sorted((s.name for s in sens.free_symbols), key=inputs.index)
        for bits in itertools.product((0, 1), repeat=len(side)):
            st = dict(zip(side, bits))
            env = {sympy.Symbol(k): bool(v) for k, v in st.items()}
            if bool(sens.subs(env)):
                continue
            held = {**{n: 0 for n in inputs if n != x}, **st}
            outs = {o: int(bool(functions[o].subs({sympy.Symbol(k): bool(v) for k, v in held.items()})))
                    for o in outputs}
            found.append(HiddenState(x, st, outs))
    return found


def leakage_states(inputs: list[str], outputs: list[str], functions: dict) -> list[LeakageState]:
    states = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        assign = dict(zip(inputs, bits))
        env = {sympy.Symbol(k): bool(v) for k, v in assign.items()}
        outs = {o: int(bool(functions[o].subs(env))) for o in outputs}
        states.append(LeakageState(assign, outs, leakage_when({**assign, **outs})))
    return states


def input_stages(inputs: list[str], outputs: list[str], nets: dict[str, sympy.Basic]) -> dict[str, list[str]]:
    """Per input, the internal logic nets (no output pin) whose function is of that input
    alone."""
    out: dict[str, list[str]] = {}
    for net, f in sorted(nets.items()):
        names = {s.name for s in f.free_symbols}
        if net not in outputs and len(names) == 1 and names <= set(inputs):
            out.setdefault(names.pop(), []).append(net)
    return out


def analyse(sub: Subckt) -> CellLogic:
    if not sub.devices:
        raise IrvaError(sub.name, "netlist", "no transistors in the cell")
    if sub.diodes:
        # diodes are read in antenna cells (arcless.recognise), whose pins reach diodes alone
        d = sub.diodes[0]
        raise IrvaError(sub.name, "logic", f"diode {d.name} ({d.model}, {d.anode} to {d.cathode}) in a "
                        "cell with transistors: Irva characterises diodes only in an antenna cell, "
                        "whose pins reach diodes alone")
    power, ground = supplies(sub)
    inputs, outputs = pin_directions(sub, power, ground)
    nets = net_functions(sub, inputs, outputs, power, ground)
    check_rails(sub, inputs, power, ground, nets)
    functions = {}
    for out in outputs:
        if out not in nets:
            raise IrvaError(sub.name, "logic", f"output {out} is not driven")
        functions[out] = nets[out]
    arcs = [a for out in outputs for a in find_arcs(sub.name, inputs, out, functions[out])]
    return CellLogic(sub.name, inputs, outputs, power, ground, functions, arcs,
                     leakage_states(inputs, outputs, functions),
                     hidden_states(inputs, outputs, functions), input_stages(inputs, outputs, nets))
