"""One arc of a cell in time, on the device tables: many (slew, load) points at once.

The cell's nets are those of `dc.CellCircuit`: the rails and the inputs are fixed voltages
(the related input a linear ramp, the side inputs held), the other nets unknowns. Each
unknown net's Kirchhoff sum over a step from t to t + h, trapezoidal:

    (Q(t + h) - Q(t)) / h + (I(t + h) + I(t)) / 2 + C_load (v(t + h) - v(t)) / h = 0

I is what the devices draw at DC (the current tables). A device terminal's charge moves by
C(v_mid) dV over the step, C its small-signal capacitance matrix (the capacitance tables,
bulk-referenced: dQ_j = sum_k C[j][k] d(V_k - V_b)) at the step's midpoint; the bulk's is
minus the sum of the other three, so that each step conserves charge. (The d and s rows
of the matrix are no gradient of any charge function, so a charge table could not be
built from them; taken step by step the matrix is what ngspice integrates.)

Newton solves each step, its Jacobian by finite differences; the step follows a local
truncation error estimate (the third divided difference of every unknown net's voltage,
h^3 |v'''| / 12), never past the ramp's ends, and is halved where Newton does not
converge. Every point has its own time and step; all the points of one edge advance
together, a step each per round. Limits by count: steps per point, Newton iterations per
step, halvings per step.

The measurements are those of the ngspice path: delay from the related input's crossing
of its threshold to the output's of its own, transition between the slew thresholds
divided by the derate, and the supply energy VDD (Q_vdd + Q_vss) / 2 over the run: the
charge out of the power rail into the cell and out of the cell into the ground rail. A
run ends when the output has settled (`_settled`).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import IrvaError
from .dc import FD_STEP, CellCircuit

MAX_STEPS = 20000  # per point
MAX_NEWTON = 40  # iterations per step
MAX_HALVINGS = 12  # per step
NEWTON_TOL = 1e-9  # V: the largest move of Newton's last iteration
MAX_NEWTON_STEP = 0.2  # V: the largest move of a net in one Newton iteration
LTE_ABS = 1e-4  # V: the truncation error allowed per step, plus LTE_REL of the supply
LTE_REL = 1e-4
RAMP_STEPS = 20  # at least this many steps over the input ramp
START = 10e-12  # s: the ramp starts here, after a stretch at the DC point
SETTLE = 1e-3  # of the supply: how near its DC end value the output ends the run (`_settled`)


@dataclass(frozen=True)
class Thresholds:
    """The library's measurement thresholds, as fractions of the supply."""
    th_in: float
    th_out: float
    slew_lo: float
    slew_hi: float
    derate: float

    def ramp(self, slew: float) -> float:
        """The 0-100 % time of the linear input ramp whose derated slew is `slew` (s)."""
        return slew * self.derate / (self.slew_hi - self.slew_lo)


@dataclass
class EdgeResult:
    """One point of one input edge."""
    slew: float  # s
    load: float  # F
    delay: float | None  # s; None where the output did not move
    transition: float | None  # s
    energy: float  # J: VDD (Q_vdd + Q_vss) / 2 over the run
    t_end: float  # s: the run's end (the energy's window: 0 to it)
    steps: int
    q_vdd: float = 0.0  # C out of the power rail over the run
    q_vss: float = 0.0  # C into the ground rail over the run
    q_in: float = 0.0  # C into the related pin up to its threshold crossing
    leakage: tuple[float, float] = (0.0, 0.0)  # A out of the power rail and into the ground rail at the end's DC point
    v_out_start: float = 0.0  # V: the output at the start, at the run's end, and at the end's DC point
    v_out: float = 0.0
    v_out_end: float = 0.0
    v_out_min: float = 0.0  # V: the output's least and greatest value over the run
    v_out_max: float = 0.0


class ArcTransient:
    """The cell with `related` driven and the side inputs held at `side`, output `out`."""

    def __init__(self, circuit: CellCircuit, related: str, side: dict[str, int], out: str,
                 loaded: tuple[str, ...] = (), hidden: bool = False):
        """`loaded`: the nets the load hangs on (default `out`). `hidden`: an edge that
        moves no output (hidden power): the run ends when every net has settled, not the
        output alone, since the energy is the internal nodes'."""
        self.c = circuit
        self.vdd = circuit.vdd
        self.related = circuit.nets.index(related)
        self.out = circuit.nets.index(out)
        self.loaded = [circuit.nets.index(n) for n in (loaded or (out,))]
        self.n_fixed = len(circuit.fixed)
        self.unknown = np.arange(self.n_fixed, len(circuit.nets))
        self.hidden = hidden
        self._incidences: dict[bytes, np.ndarray] = {}
        # each unknown net's own range [unknown], inset so that the probes' steps stay inside too
        lo, hi = (x[self.unknown] for x in circuit.limits)
        self._limits = (lo + 2 * FD_STEP, hi - 2 * FD_STEP)
        self._at_edge: list[str | None] = []  # per point of the last step: a net on the tables' edge
        if min(self.out, *self.loaded) < self.n_fixed:
            raise IrvaError(circuit.sub.name, "solver transient", f"output {out} is a fixed net")
        held = {circuit.logic.power: 1.0, circuit.logic.ground: 0.0, **{k: float(v) for k, v in side.items()}}
        missing = [n for n in circuit.fixed if n != related and n not in held]
        if missing:
            raise IrvaError(circuit.sub.name, "solver transient", f"inputs {missing} are neither the "
                            "related pin nor held")
        self.held = np.array([self.vdd * held.get(n, 0.0) for n in circuit.fixed])

    # ---------------------------------------------------------------- the circuit's equations

    def fixed_at(self, t: np.ndarray, ramp: np.ndarray, rising: bool) -> np.ndarray:
        """The fixed nets' voltages [point, fixed] at times t [point]."""
        x = np.clip((t - START) / ramp, 0.0, 1.0)
        v = np.repeat(self.held[None, :], len(t), axis=0)
        v[:, self.related] = self.vdd * (x if rising else 1.0 - x)
        return v

    def charges(self, v0: np.ndarray, v1: np.ndarray) -> np.ndarray:
        """The charge each net gives the devices over a step from v0 to v1 [..., net] (C)."""
        out = np.zeros(v1.shape)
        c = self.c
        mid = (v0 + v1) / 2
        for model, devs in c.groups:
            term_mid = mid[..., c.terminals[devs]]  # [..., device, d g s b]
            d_term = v1[..., c.terminals[devs]] - v0[..., c.terminals[devs]]
            bulk = term_mid[..., 3]
            cap = model.capacitances(term_mid[..., 1] - bulk, term_mid[..., 0] - bulk,
                                     term_mid[..., 2] - bulk)  # [..., device, row dgsb, col dgs]
            dv = np.stack([d_term[..., 0] - d_term[..., 3], d_term[..., 1] - d_term[..., 3],
                           d_term[..., 2] - d_term[..., 3]], -1)  # columns d g s
            dq = np.einsum("...jk,...k->...j", cap, dv)  # rows d g s b
            dq[..., 3] = -dq[..., :3].sum(-1)  # the bulk's: charge conserved per step
            dq *= c.multiplier[devs][:, None]
            out += dq.reshape(dq.shape[:-2] + (-1,)) @ self._incidence(devs)
        return out

    def _incidence(self, devs: np.ndarray) -> np.ndarray:
        """[device * terminal, net]: 1 where that terminal of that device sits on the net."""
        key = devs.tobytes()
        if key not in self._incidences:
            terms = self.c.terminals[devs].reshape(-1)
            m = np.zeros((len(terms), len(self.c.nets)))
            m[np.arange(len(terms)), terms] = 1.0
            self._incidences[key] = m
        return self._incidences[key]

    def residual(self, v0, v1, i0, h, load) -> tuple[np.ndarray, np.ndarray]:
        """The unknown nets' Kirchhoff sums [..., unknown] (A), and the DC currents at v1."""
        i1, _ = self.c.injections(v1)
        r = self.charges(v0, v1) / h[..., None] + (i0 + i1) / 2
        for net in self.loaded:
            r[..., net] += load * (v1[..., net] - v0[..., net]) / h
        return r[..., self.unknown], i1

    # ---------------------------------------------------------------- solving

    def dc(self, fixed: np.ndarray) -> np.ndarray:
        """The DC point of every point [point, net] with the fixed nets at `fixed`."""
        v = np.full((len(fixed), len(self.c.nets)), self.vdd / 2)
        v[:, :self.n_fixed] = fixed
        probe = self._probe()
        for _ in range(MAX_NEWTON * 5):
            f, _ = self.c.injections(v[:, None, :] + probe[None])
            r = f[:, 0, self.unknown]
            jac = (f[:, 1:, self.unknown] - f[:, :1, self.unknown]) / FD_STEP
            step = self._newton_step(jac, r)
            v[:, self.unknown] = np.clip(v[:, self.unknown] + step, *self._limits)
            if np.abs(step).max() < NEWTON_TOL:
                return v
        raise IrvaError(self.c.sub.name, "solver transient", "no DC operating point by Newton")

    def _probe(self) -> np.ndarray:
        probe = np.zeros((len(self.unknown) + 1, len(self.c.nets)))
        probe[1 + np.arange(len(self.unknown)), self.unknown] = FD_STEP
        return probe

    @staticmethod
    def _newton_step(jac: np.ndarray, r: np.ndarray) -> np.ndarray:
        step = -np.linalg.solve(np.swapaxes(jac, -1, -2), r[..., None])[..., 0]
        largest = np.abs(step).max(axis=-1, keepdims=True)
        return step * np.minimum(1.0, MAX_NEWTON_STEP / np.maximum(largest, 1e-300))

    def step(self, v0, i0, h, fixed1, load) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """One trapezoidal step of every point: (v1 [point, net], i1, converged [point])."""
        v1 = v0.copy()
        v1[:, :self.n_fixed] = fixed1
        probe = self._probe()
        done = np.zeros(len(v0), bool)
        for _ in range(MAX_NEWTON):
            todo = ~done
            if not todo.any():
                break
            vv = v1[todo][:, None, :] + probe[None]
            r, _ = self.residual(v0[todo][:, None, :], vv, i0[todo][:, None, :], h[todo][:, None],
                                 load[todo][:, None])
            jac = (r[:, 1:] - r[:, :1]) / FD_STEP
            s = self._newton_step(jac, r[:, 0])
            rows = np.flatnonzero(todo)
            # an iterate stays inside the tables (a step that needs more does not converge,
            # and is halved)
            v1[rows[:, None], self.unknown[None, :]] = np.clip(v1[rows[:, None], self.unknown[None, :]] + s,
                                                               *self._limits)
            done[rows[np.abs(s).max(axis=1) < NEWTON_TOL]] = True
        # a solution on the tables' edge is none: the net would go past it
        lo, hi = self._limits
        u = v1[:, self.unknown]
        at = (u <= lo + 1e-9) | (u >= hi - 1e-9)  # [point, unknown]
        edge = at.any(axis=1)
        self._at_edge = [self.c.nets[self.unknown[int(np.argmax(at[k]))]] if edge[k] else None
                         for k in range(len(v1))]
        i1, _ = self.c.injections(v1)
        return v1, i1, done & ~edge

    # ---------------------------------------------------------------- one edge

    def run(self, rising: bool, slews: np.ndarray, loads: np.ndarray, th: Thresholds) -> list[EdgeResult]:
        """Every (slew s, load F) point of the related input's `rising` (or falling) edge."""
        slews, loads = np.asarray(slews, float), np.asarray(loads, float)
        n = len(slews)
        ramp = np.array([th.ramp(s) for s in slews])
        t_in = START + (th.th_in if rising else 1 - th.th_in) * ramp
        t = np.zeros(n)
        v = self.dc(self.fixed_at(t, ramp, rising))
        v_end = self.dc(self.fixed_at(np.full(n, np.inf), ramp, rising))
        i, _ = self.c.injections(v)
        i_end, _ = self.c.injections(v_end)
        h = np.minimum(START, ramp / RAMP_STEPS)
        # the last three accepted steps of every point (time, voltages), for the truncation
        # error and the settling test; and the output's wave, for the measurements
        last_t = np.full((n, 3), np.nan)
        last_v = np.full((n, 3, len(self.c.nets)), np.nan)
        last_t[:, -1], last_v[:, -1] = 0.0, v
        waves = [[(0.0, v[p, self.out])] for p in range(n)]
        pw, gd = self.c.fixed.index(self.c.logic.power), self.c.fixed.index(self.c.logic.ground)
        q = np.zeros((n, 3))  # out of the power rail, into the ground rail, into the related pin by t_in
        steps = np.zeros(n, int)
        running = np.ones(n, bool)
        tol = LTE_ABS + LTE_REL * self.vdd
        while running.any():
            a = np.flatnonzero(running)
            if (steps[a] >= MAX_STEPS).any():
                near = sorted(self._near_edge(v[a]))
                raise IrvaError(self.c.sub.name, "solver transient", f"no end in {MAX_STEPS} steps"
                                + (f"; net {', '.join(near)} within 10 mV of its device tables' range"
                                   if near else ""))
            hh = h[a].copy()
            # never step across the ramp's ends (the input's corners) or its threshold crossing
            for edge in (START, t_in[a], START + ramp[a]):
                cross = (t[a] < edge - 1e-18) & (t[a] + hh > edge)
                hh = np.where(cross, edge - t[a], hh)
            hh = np.minimum(hh, np.where(t[a] < START + ramp[a], ramp[a] / RAMP_STEPS, np.inf))
            accepted = np.zeros(len(a), bool)
            for _ in range(MAX_HALVINGS):
                todo = np.flatnonzero(~accepted)
                rows = a[todo]
                t1 = t[rows] + hh[todo]
                v1, i1, ok = self.step(v[rows], i[rows], hh[todo], self.fixed_at(t1, ramp[rows], rising),
                                       loads[rows])
                err = self._lte(last_t[rows], last_v[rows], t1, v1)
                good = ok & (err <= tol)
                g, k = rows[good], np.flatnonzero(good)
                if len(g):
                    hs = hh[todo][k]
                    dq = self.charges(v[g], v1[k])
                    flow = hs[:, None] * (i[g] + i1[k]) / 2 + dq  # out of each net into the devices
                    q[g, 0] += flow[:, pw]
                    q[g, 1] -= flow[:, gd]
                    q[g, 2] += np.where(t[g] < t_in[g] - 1e-18, flow[:, self.related], 0.0)
                    t[g] += hs
                    v[g], i[g] = v1[k], i1[k]
                    last_t[g] = np.concatenate([last_t[g, 1:], t[g, None]], 1)
                    last_v[g] = np.concatenate([last_v[g, 1:], v1[k, None]], 1)
                    for p_, tp, vp in zip(g, t[g], v1[k, self.out]):
                        waves[p_].append((tp, vp))
                    steps[g] += 1
                    # the next step from the truncation error: h (tol / err)^(1/3), at most doubled
                    e = err[k]
                    grow = np.where(e == 0, 2.0, np.minimum(2.0, 0.9 * (tol / np.maximum(e, 1e-300)) ** (1 / 3)))
                    h[g] = hs * np.maximum(grow, 0.5)
                accepted[todo[good]] = True
                if accepted.all():
                    break
                hh[todo[~good]] /= 2
            else:
                nets = sorted({x for x in self._at_edge if x} | self._near_edge(v[rows]))
                if nets:
                    spans = {x: "{:.3g} to {:.3g} V".format(*self.net_range(x)) for x in nets}
                    ranges = "; ".join(f"{x}: {r}" for x, r in spans.items()) if len(nets) > 1 else spans[nets[0]]
                    raise IrvaError(self.c.sub.name, "solver transient", f"net {', '.join(nets)} goes past the "
                                    f"device tables' range ({ranges}) at {t[rows][0] * 1e12:.4g} ps; a step halved "
                                    f"{MAX_HALVINGS} times does not keep it inside")
                raise IrvaError(self.c.sub.name, "solver transient", f"a step halved {MAX_HALVINGS} times "
                                "without Newton converging within the truncation error")
            running[a[self._settled(last_t[a], last_v[a], ramp[a], v_end[a])]] = False
        return [self._measure(waves[p], slews[p], loads[p], rising, th, q[p], steps[p], t_in[p],
                              i_end[p, [pw, gd]], v[p, self.out], v_end[p, self.out])
                for p in range(n)]

    def net_range(self, net: str) -> tuple[float, float]:
        """The range an unknown net's iterates are kept in (V): its tables' range, inset by
        the probes' steps."""
        k = int(np.flatnonzero(self.unknown == self.c.nets.index(net))[0])
        return float(self._limits[0][k]), float(self._limits[1][k])

    def _near_edge(self, v: np.ndarray) -> set[str]:
        """The unknown nets within 10 mV of their tables' edge at any of the points [point, net]."""
        lo, hi = self._limits
        u = v[:, self.unknown]
        near = ((u <= lo + 0.01) | (u >= hi - 0.01)).any(axis=0)
        return {self.c.nets[self.unknown[k]] for k in np.flatnonzero(near)}

    def _settled(self, last_t, last_v, ramp, v_end) -> np.ndarray:
        """Past the ramp, the output within SETTLE of its DC end value and still: at its last
        step's rate it would move less than SETTLE of the supply over a time as long as the
        run so far. (A stack node may creep on subthreshold current for microseconds, its
        voltage logarithmic in time; it holds a fraction of a femtojoule, and the check
        compares both sides over the same run.) A hidden edge's run also waits for every
        net to come within SETTLE of its DC end value: its energy is theirs."""
        nets = self.unknown if self.hidden else [self.out]
        t0, t1 = last_t[:, -2], last_t[:, -1]
        v0, v1 = last_v[:, -2, self.out], last_v[:, -1, self.out]
        near = np.abs(last_v[:, -1][:, nets] - v_end[:, nets]).max(axis=1) <= SETTLE * self.vdd
        with np.errstate(invalid="ignore", divide="ignore"):
            still = np.abs(v1 - v0) / (t1 - t0) * (t1 - START) < SETTLE * self.vdd
        return (t1 > START + ramp) & near & still

    def _lte(self, last_t, last_v, t1, v1) -> np.ndarray:
        """h^3 |v'''| / 12 of each point's step, the largest over the unknown nets, from the
        third divided difference of the last three accepted points and the new one; 0 while
        fewer than three are accepted."""
        ts = np.concatenate([last_t, t1[:, None]], 1)  # [point, 4]
        vs = np.concatenate([last_v, v1[:, None]], 1)[:, :, self.unknown]  # [point, 4, unknown]
        with np.errstate(invalid="ignore", divide="ignore"):
            d1 = np.diff(vs, axis=1) / np.diff(ts, axis=1)[:, :, None]
            d2 = np.diff(d1, axis=1) / (ts[:, 2:] - ts[:, :-2])[:, :, None]
            d3 = (d2[:, 1] - d2[:, 0]) / (ts[:, 3] - ts[:, 0])[:, None]
        h = t1 - last_t[:, -1]
        err = np.abs(d3).max(axis=1) * 6 * h ** 3 / 12
        return np.where(np.isnan(last_t).any(axis=1), 0.0, err)

    def _measure(self, wave, slew, load, rising, th: Thresholds, q, steps, t_in, i_end, v_out,
                 v_out_end) -> EdgeResult:
        t = np.array([x for x, _ in wave])
        vo = np.array([x for _, x in wave])
        up = vo[-1] > vo[0]
        moved = abs(vo[-1] - vo[0]) > 0.5 * self.vdd
        delay = transition = None
        if moved:
            t50, tlo, thi = (crossing(t, vo, f * self.vdd, up) for f in (th.th_out, th.slew_lo, th.slew_hi))
            delay, transition = t50 - t_in, abs(thi - tlo) / th.derate
        return EdgeResult(slew, load, delay, transition, self.vdd * (q[0] + q[1]) / 2, float(t[-1]), int(steps),
                          float(q[0]), float(q[1]), float(q[2]), (float(i_end[0]), -float(i_end[1])),
                          float(vo[0]), float(v_out), float(v_out_end), float(vo.min()), float(vo.max()))


def crossing(t: np.ndarray, v: np.ndarray, level: float, up: bool) -> float:
    """The first time `v` crosses `level` going up (or down), linear between points."""
    above = v >= level if up else v <= level
    k = int(np.argmax(above))
    if not above[k] or k == 0:
        raise IrvaError("-", "solver transient", f"no crossing of {level:.4g} V")
    return float(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
