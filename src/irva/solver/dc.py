"""DC operating point of a cell on its device tables: modified nodal analysis with Newton
iteration, every input state solved at once, and from it the leakage power.

The rails and the inputs are fixed voltages (the sources of MNA, eliminated); the other
nets are unknowns whose Kirchhoff current sums must vanish. The Jacobian is taken by
finite differences on the tables' interpolants. Newton stops when no voltage moves more
than `V_TOLERANCE`: an on device turns microvolts into nanoamps, so the solution must be
exact to about 1e-12 V. Limits by count of iterations only.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import IrvaError
from ..logic import CellLogic, LeakageState
from ..netlist import Subckt
from .device import DeviceModel
from .tables import Geometry, geometry

MAX_ITERATIONS = 200
V_TOLERANCE = 1e-12  # V
MAX_STEP = 0.1  # V: the largest move of a net in one Newton step
FD_STEP = 1e-7  # V: the finite-difference step of the Jacobian


@dataclass
class OperatingPoint:
    state: LeakageState
    voltages: dict[str, float]  # V, every net
    leakage_power: float  # W: what the supply and the input drivers deliver
    supply_currents: dict[str, float]  # A, into the cell from each fixed net
    device_currents: dict[str, tuple[float, float, float, float]]  # A: Id Ig Is Ib per device
    iterations: int


class CellCircuit:
    """A cell's devices on their models, the nets numbered: fixed first, then unknown."""

    def __init__(self, sub: Subckt, logic: CellLogic, models: dict[Geometry, DeviceModel],
                 vdd: float):
        self.sub, self.logic, self.vdd = sub, logic, vdd
        self.fixed = [logic.power, logic.ground] + list(logic.inputs)
        nets = sorted(sub.nets() - set(self.fixed))
        self.unknown = nets
        self.nets = self.fixed + nets
        index = {n: k for k, n in enumerate(self.nets)}
        self.terminals = np.array([[index[t.d], index[t.g], index[t.s], index[t.b]]
                                   for t in sub.devices])
        self.multiplier = np.array([t.m for t in sub.devices], float)
        self.groups: list[tuple[DeviceModel, np.ndarray]] = []  # a model and its devices
        keys = [geometry(t) for t in sub.devices]
        for g in sorted(set(keys), key=lambda g: g.key):
            if g not in models:
                raise IrvaError(sub.name, "solver", f"no tables for {g.key}")
            self.groups.append((models[g], np.array([k for k, x in enumerate(keys) if x == g])))
        # each net stays inside the table of every device terminal on it: an nmos's bulk sits
        # at 0 V, a pmos's at the supply, and its mirror-frame table covers lo..hi from it (a
        # net on nmos alone may go MARGIN_BELOW under 0, one on pmos alone as far over the
        # supply); a net on no device keeps the range every table covers
        ends = [(m.lo, m.hi) if m.polarity > 0 else (vdd - m.hi, vdd - m.lo) for m, _ in self.groups]
        common = (max(lo for lo, _ in ends), min(hi for _, hi in ends))
        lo, hi = np.full(len(self.nets), -np.inf), np.full(len(self.nets), np.inf)
        for (model_lo, model_hi), (_, devs) in zip(ends, self.groups):
            on = np.unique(self.terminals[devs])
            lo[on] = np.maximum(lo[on], model_lo)
            hi[on] = np.minimum(hi[on], model_hi)
        alone = np.isinf(lo)
        lo[alone], hi[alone] = common
        empty = [n for k, n in enumerate(self.nets) if n in self.unknown and lo[k] >= hi[k]]
        if empty:
            raise IrvaError(sub.name, "solver", f"net {', '.join(empty)}: its devices' tables share no "
                            f"voltage at a {vdd:g} V supply")
        # [net] each, V: the lowest and highest voltage of each net
        self.limits: tuple[np.ndarray, np.ndarray] = (lo, hi)

    def net_limits(self, net: str) -> tuple[float, float]:
        """(lowest, highest) voltage the net may take, V."""
        k = self.nets.index(net)
        return float(self.limits[0][k]), float(self.limits[1][k])

    def fixed_voltages(self, state: LeakageState) -> np.ndarray:
        return np.array([self.vdd, 0.0] + [self.vdd * state.inputs[i] for i in self.logic.inputs])

    def injections(self, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """Current into the devices from each net, [..., net], for net voltages
        [..., net]; and each device's terminal currents, [..., device, d g s b]."""
        out = np.zeros(v.shape)
        each = np.zeros(v.shape[:-1] + (len(self.multiplier), 4))
        for model, devs in self.groups:
            term = v[..., self.terminals[devs]]  # [..., device, d g s b]
            bulk = term[..., 3]
            i_d, i_g, i_s = model.currents(term[..., 1] - bulk, term[..., 0] - bulk,
                                           term[..., 2] - bulk)
            m = self.multiplier[devs]
            i_d, i_g, i_s = i_d * m, i_g * m, i_s * m
            i_b = -(i_d + i_g + i_s)
            for col, cur in enumerate((i_d, i_g, i_s, i_b)):
                each[..., devs, col] = cur
                for k, net in enumerate(self.terminals[devs, col]):
                    out[..., net] += cur[..., k]
        return out, each

    def initial_guess(self, state: LeakageState) -> np.ndarray:
        """Switch level: a net joined to a rail through on devices starts at that rail,
        a logic net at its logic value; the rest at half the supply."""
        value = {self.logic.power: 1, self.logic.ground: 0, **state.inputs}
        for _ in range(len(self.sub.devices) + 1):
            parent = {n: n for n in self.nets}

            def root(n):
                while parent[n] != n:
                    n = parent[n]
                return n
            for t in self.sub.devices:
                if t.g in value and value[t.g] == (1 if t.type == "nmos" else 0):
                    parent[root(t.d)] = root(t.s)
            known = {root(n): b for n, b in value.items() if n in (self.logic.power, self.logic.ground)}
            grown = {n: known[root(n)] for n in self.nets if root(n) in known}
            if all(n in value for n in grown):
                break
            value.update(grown)
        return np.array([self.vdd * value[n] if n in value else self.vdd / 2 for n in self.nets])

    def solve(self, states: list[LeakageState]) -> tuple[np.ndarray, int]:
        """Net voltages [state, net] of every state; -> (voltages, iterations)."""
        n_fixed, n = len(self.fixed), len(self.nets)
        v = np.array([self.initial_guess(s) for s in states])
        v[:, :n_fixed] = [self.fixed_voltages(s) for s in states]
        unknown = np.arange(n_fixed, n)
        probe = np.zeros((len(unknown) + 1, n))
        probe[1 + np.arange(len(unknown)), unknown] = FD_STEP
        for iteration in range(1, MAX_ITERATIONS + 1):
            f, _ = self.injections(v[:, None, :] + probe[None])  # [state, probe, net]
            residual = f[:, 0, unknown]
            jac = (f[:, 1:, unknown] - f[:, :1, unknown]) / FD_STEP  # [state, column, row]
            step = -np.linalg.solve(np.swapaxes(jac, 1, 2), residual[..., None])[..., 0]
            largest = np.abs(step).max(axis=1, keepdims=True)
            step *= np.minimum(1.0, MAX_STEP / np.maximum(largest, 1e-300))
            v[:, unknown] = np.clip(v[:, unknown] + step, self.limits[0][unknown], self.limits[1][unknown])
            if np.abs(step).max() < V_TOLERANCE:
                return v, iteration
        raise IrvaError(self.sub.name, "solver", f"Newton did not converge in {MAX_ITERATIONS} "
                        f"iterations (largest step {np.abs(step).max():.3g} V)")


def operating_points(sub: Subckt, logic: CellLogic, models: dict[Geometry, DeviceModel],
                     vdd: float) -> list[OperatingPoint]:
    """The DC operating point and the leakage power of every leakage state of the cell."""
    circuit = CellCircuit(sub, logic, models, vdd)
    states = logic.leakage_states
    v, iterations = circuit.solve(states)
    f, each = circuit.injections(v)
    out = []
    for k, state in enumerate(states):
        supply = {net: float(f[k, j]) for j, net in enumerate(circuit.fixed)}
        power = float(sum(v[k, j] * f[k, j] for j in range(len(circuit.fixed))))
        for o, bit in state.outputs.items():
            got = v[k, circuit.nets.index(o)]
            if abs(got - vdd * bit) > 0.05 * vdd:
                raise IrvaError(sub.name, f"solver at {state.when}",
                                f"output {o} at {got:.3f} V, expected logic {bit}")
        if power <= 0:
            raise IrvaError(sub.name, f"solver at {state.when}",
                            f"leakage power {power:.3e} W is not positive")
        currents = {t.name: tuple(map(float, each[k, j])) for j, t in enumerate(sub.devices)}
        out.append(OperatingPoint(state, dict(zip(circuit.nets, map(float, v[k]))), power, supply,
                                  currents, iterations))
    return out
