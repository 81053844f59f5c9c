"""One device's terminal currents at any bias, interpolated on its tables.

The drain current is split into what flows at Vd = Vs (junction, gate and GIDL share:
no channel current flows there) and the channel current I_ch. Below threshold
I_ch = I_F * (1 - exp(-Vds/Ut)) with I_F exponential in Vg and Vs, so
J = I_ch / (1 - exp(-Vds/Ut)) is smooth and positive; its logarithm is interpolated by
cubic splines, which follow an exponential and a power law alike. Drain-induced barrier
lowering goes with |Vds|, a kink at Vd = Vs that no spline follows, so forward (Vd > Vs)
and reverse (Vd < Vs) are separate tables over (Vg, |Vds|, the lower terminal), with
d and s swapped in the reverse one. At Vd = Vs, J is the limit -Ut * dId/dVs, from the
slope copies. What flows at Vd = Vs into drain and source (junctions, gate share, GIDL) is
a finer table of its own, multilinear; the gate current is a cubic spline per half too.
Ib = -(Id + Ig + Is).
"""
from __future__ import annotations

import numpy as np
from scipy.interpolate import NdBSpline, RegularGridInterpolator, make_interp_spline

from ..errors import IrvaError
from .tables import DeviceTables

K_OVER_Q = 8.617333262e-5  # V/K
KELVIN = 273.15
J_FLOOR = 1e-300  # A: only keeps log() finite; reverse-mode J is as small as 1e-50 A


def thermal_voltage(temp: float) -> float:
    return K_OVER_Q * (temp + KELVIN)


class _Scaled:
    """A table interpolated on its grid, values scaled to order one first: "cubic" is the
    not-a-knot tensor-product spline, fitted by a direct solve one axis at a time (exact
    at the grid points; scipy's RegularGridInterpolator fits it iteratively, to an
    absolute tolerance that returns 0 for values in amperes), "linear" multilinear.
    `values` may hold several tables on the same grid in trailing axes, each scaled on
    its own; one evaluation then gives all of them, [..., tables]."""

    def __init__(self, axes, values, method):
        values = np.asarray(values, float)
        scale = np.max(np.abs(values.reshape(values.shape[:len(axes)] + (-1,))), axis=tuple(range(len(axes))))
        scale = np.where(scale > 0, scale, 1.0).reshape(values.shape[len(axes):])
        self.scale = float(scale) if scale.ndim == 0 else scale
        v = values / self.scale
        if method == "cubic":
            c = v
            for ax, x in enumerate(axes):
                spline = make_interp_spline(x, c, k=3, axis=ax)
                c = np.moveaxis(spline.c, 0, ax)
                if ax == 0:
                    knots = [spline.t]
                else:
                    knots.append(spline.t)
            self.f = NdBSpline(tuple(knots), c, 3)
        else:
            self.f = RegularGridInterpolator(axes, v, method=method)

    def __call__(self, pts):
        return self.f(pts) * self.scale


class _Bilinear:
    """A table on a uniform grid in two axes, interpolated bilinearly: what
    RegularGridInterpolator's "linear" gives, by index arithmetic (it searches the axes
    for every point, a third of the solver's time on small batches)."""

    def __init__(self, axes, values):
        self.x0 = np.array([a[0] for a in axes], float)
        self.dx = np.array([(a[-1] - a[0]) / (len(a) - 1) for a in axes], float)
        for a, d in zip(axes, self.dx):
            if not np.allclose(np.diff(a), d, rtol=1e-9, atol=0):
                raise IrvaError("-", "solver", "a bilinear table's grid is not uniform")
        self.n = np.array([len(a) for a in axes])
        self.values = np.asarray(values, float)

    def __call__(self, pts):
        u = (pts - self.x0) / self.dx
        k = np.clip(np.floor(u).astype(int), 0, self.n - 2)
        f = u - k
        i, j = k[..., 0], k[..., 1]
        fi, fj = f[..., 0], f[..., 1]
        v = self.values
        return ((v[i, j] * (1 - fj) + v[i, j + 1] * fj) * (1 - fi)
                + (v[i + 1, j] * (1 - fj) + v[i + 1, j + 1] * fj) * fi)


class _Half:
    """Forward or reverse: the currents over (Vg, u, v), u = |Vds| and v the lower of
    Vd and Vs; `sign` is +1 forward (I_ch = +J * den) and -1 reverse."""

    def __init__(self, grid, cur, inc_d, j0, ut, sign):
        n = grid.size
        u = grid - grid[0]
        den = -np.expm1(-u / ut)
        v_d = grid[None, :] + (u[:, None] if sign > 0 else 0.0)  # the drain's voltage [u, v]
        v_d = np.broadcast_to(np.clip(v_d, grid[0], grid[-1]), (n, n))
        inc = inc_d(np.stack([np.broadcast_to(grid[:, None, None], (n, n, n)),
                              np.broadcast_to(v_d[None], (n, n, n))], -1))
        with np.errstate(divide="ignore", invalid="ignore"):
            j = sign * (cur[0] - inc) / den[None, :, None]
        j[:, 0, :] = j0
        axes = (grid, u, grid)
        self.sign, self.ut = sign, ut
        # log J and the gate current on one spline (two tables, one evaluation)
        self.both = _Scaled(axes, np.stack([np.log(np.maximum(np.abs(j), J_FLOOR)), cur[1]], -1), "cubic")

    def channel_and_gate(self, pts) -> tuple[np.ndarray, np.ndarray]:
        """(I_ch, Ig) at the points [..., (Vg, u, v)]."""
        f = self.both(pts)
        return self.sign * -np.expm1(-pts[..., 1] / self.ut) * np.exp(f[..., 0]), f[..., 1]


class DeviceModel:
    """Currents of one geometry at one temperature (C); voltages relative to its bulk."""

    def __init__(self, tables: DeviceTables, temp: float):
        t = tables.temp_index(temp)
        self.tables, self.temp = tables, temp
        self.polarity = tables.geometry.polarity
        self.ut = thermal_voltage(temp)
        grid = tables.grid
        self.lo, self.hi = grid[0], grid[-1]
        fine = (tables.flavour.fine_grid,) * 2
        self._inc_d = _Bilinear(fine, tables.diagonal[0, t])  # [vg, v] at Vd = Vs = v
        self._inc_s = _Bilinear(fine, tables.diagonal[1, t])
        j0 = self.ut * tables.slope[t]
        self._forward = _Half(grid, tables.forward[:, t], self._inc_d, j0, self.ut, +1)
        self._reverse = _Half(grid, tables.reverse[:, t], self._inc_d, j0, self.ut, -1)
        self._caps = None  # built when first asked for

    def capacitances(self, vg, vd, vs) -> np.ndarray:
        """C[j][k] = dQ_j/dV_k (F), [..., row d g s b, column d g s], for bulk-referenced
        terminal voltages, at the tables' timing temperature."""
        if self._caps is None:
            t = self.tables
            if t.caps is None:
                raise IrvaError(t.geometry.key, "solver", "its tables hold currents only")
            axes = (t.flavour.cap_grid,) * 3
            # the twelve entries on one spline: [vg, vd, vs, row * 3 + column]
            self._caps = _Scaled(axes, np.moveaxis(np.asarray(t.caps, float).reshape((12,) + t.caps.shape[2:]),
                                                   0, -1), "cubic")
        p = self.polarity
        pts = np.stack(np.broadcast_arrays(*(p * np.asarray(v, float) for v in (vg, vd, vs))), -1)
        if not all(self.inside(p * pts[..., k]) for k in range(3)):
            raise IrvaError(self.tables.geometry.key, "solver",
                            f"bias outside the table ({self.lo:g} to {self.hi:g} V)")
        return self._caps(pts).reshape(pts.shape[:-1] + (4, 3))

    def inside(self, v: np.ndarray) -> bool:
        w = self.polarity * np.asarray(v)
        return bool(np.all((w >= self.lo - 1e-12) & (w <= self.hi + 1e-12)))

    def currents(self, vg, vd, vs) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """(Id, Ig, Is) into the device, A, for bulk-referenced terminal voltages."""
        p = self.polarity
        g, d, s = (p * np.atleast_1d(np.asarray(v, float)) for v in (vg, vd, vs))
        if not all(self.inside(p * v) for v in (g, d, s)):
            raise IrvaError(self.tables.geometry.key, "solver",
                            f"bias outside the table ({self.lo:g} to {self.hi:g} V)")
        g, d, s = np.broadcast_arrays(g, d, s)
        fwd = d >= s
        ich, ig = np.empty(g.shape), np.empty(g.shape)
        for half, mask, low in ((self._forward, fwd, s), (self._reverse, ~fwd, d)):
            if mask.any():
                pts = np.stack([g[mask], np.abs(d - s)[mask], low[mask]], axis=-1)
                ich[mask], ig[mask] = half.channel_and_gate(pts)
        id_ = ich + self._inc_d(np.stack([g, d], -1))
        is_ = -ich + self._inc_s(np.stack([g, s], -1))
        return p * id_, p * ig, p * is_
