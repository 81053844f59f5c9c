"""Device tables: what ngspice says one MOS geometry does, on a grid, for the solver.

For one geometry (model, w, l, ng; `m` only multiplies) at one MOS corner, one ngspice
session (`decks/device_tables.sp`) sweeps the terminal currents Id, Ig, Is over a
bulk-referenced (Vg, Vd, Vs) grid at each temperature asked for (Ib = -(Id + Ig + Is)),
the channel's slope -dId/dVs at Vd = Vs from two copies with the source `DELTA` either
side of the drain (dId/dVd would hold the drain junction's and GIDL's conductance), and the
terminal capacitance matrix at the timing temperature (a low-frequency `.ac` per bias
point: the op-point capacitances do not match what ngspice simulates in the d and s rows). A pmos is swept in its mirror
frame (every voltage and current negated), so that both types share one grid.

Tables are cached under `build/` by the hash of the deck that built them and of the model
files it reads: a second request builds nothing.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from ..errors import IrvaError
from ..kit import Kit
from ..netlist import Mosfet, Subckt

DELTA = 1e-3  # V: the source offset of the two slope copies
CAP_FREQUENCY = 1e6  # Hz: C = imag(I) / (2 pi f) is flat to 4 digits from 1 Hz to 1 GHz
CAP_ROWS, CAP_COLUMNS = "dgsb", "dgs"
CAP_VECTORS = [f"i(vc{k}_{j})" for k in CAP_COLUMNS for j in CAP_ROWS]
FINE = 5  # the Vd = Vs tables are this much finer: GIDL and junctions are exponential
TIMING_TEMP = 25.0  # C: the kit's nominal temperature, where the capacitances are taken
TEMPS = (25.0, 74.85, 99.85)  # C: 298.15 K, 348 K and 373 K


@dataclass(frozen=True)
class Flavour:
    """A MOS flavour: its model pair's corner file, supply and grid."""
    corner_file: str
    supply: float  # V
    step: float  # V, the grid's spacing; the rails 0 and `supply` are grid points
    reference_l: float  # m: the kit's default (minimum) length, for Ion/Ioff per um
    cap_step: float  # V: the capacitance grid's spacing (C[d][s] bends sharply at Vd = Vs)

    @property
    def grid(self) -> np.ndarray:
        return self._grid(self.step)

    @property
    def cap_grid(self) -> np.ndarray:
        return self._grid(self.cap_step)

    @property
    def fine_grid(self) -> np.ndarray:
        """The Vd = Vs tables' grid: every `FINE`-th point is a point of `grid`."""
        return self._grid(self.step / FINE)

    def _grid(self, step: float) -> np.ndarray:
        n = int(round((self.supply + 0.4) / step))
        return np.round(-0.2 + step * np.arange(n + 1), 6)


FLAVOURS = {
    "sg13_lv_nmos": Flavour("cornerMOSlv.lib", 1.20, 0.05, 0.13e-6, 0.04),
    "sg13_lv_pmos": Flavour("cornerMOSlv.lib", 1.20, 0.05, 0.13e-6, 0.04),
    "sg13_hv_nmos": Flavour("cornerMOShv.lib", 3.30, 0.10, 0.45e-6, 0.10),
    "sg13_hv_pmos": Flavour("cornerMOShv.lib", 3.30, 0.10, 0.40e-6, 0.10),
}
POLARITY = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1, "sg13_hv_nmos": 1, "sg13_hv_pmos": -1}


def _si(value: float) -> str:
    """A length in the kit's SPICE spelling, one way only: 7.4e-07 -> 740n."""
    nano = round(value * 1e9, 3)
    return f"{nano:g}n"


@dataclass(frozen=True)
class Geometry:
    """One device geometry, its numbers normalised: 300n and 300.0n and 0.3u are one key."""
    model: str
    w: float
    l: float
    ng: int
    junctions: tuple[tuple[str, float], ...] = ()  # ad, as, pd, ps when the netlist gives them

    @property
    def polarity(self) -> int:
        return POLARITY[self.model]

    @property
    def flavour(self) -> Flavour:
        return FLAVOURS[self.model]

    @property
    def key(self) -> str:
        extra = "".join(f"_{k}{v:.4g}" for k, v in self.junctions)
        return f"{self.model}_w{_si(self.w)}_l{_si(self.l)}_ng{self.ng}{extra}"

    @property
    def spice(self) -> str:
        extra = "".join(f" {k}={v:.6g}" for k, v in self.junctions)
        return f"w={_si(self.w)} l={_si(self.l)} ng={self.ng} m=1{extra}"


def geometry(t: Mosfet) -> Geometry:
    if t.model not in FLAVOURS:
        raise IrvaError("-", "devices", f"device {t.name}: no tables for model {t.model}")
    return Geometry(t.model, round(t.w, 12), round(t.l, 12), int(t.nf),
                    tuple(sorted((k, round(v, 24)) for k, v in t.params.items())))


def geometries(sub: Subckt) -> list[Geometry]:
    """Every distinct device geometry of a cell, in a fixed order."""
    return sorted({geometry(t) for t in sub.devices}, key=lambda g: g.key)


# ---------------------------------------------------------------- the deck

def _volts(v: float) -> str:
    return f"({v:.6g})"  # parenthesised: ngspice reads `-0.4 -0.35` as arithmetic


def iv_sweep_lines(g: Geometry, temps: tuple[float, ...]) -> list[str]:
    """Per temperature, two halves: forward (Vd = Vs + u) and reverse (Vs = Vd + u), u
    from 0 over the grid's whole span, each a nested `.dc` over the high terminal (inner)
    and Vg per value of the low one; then the slope copies over Vs and Vg, and the
    Vd = Vs copy on the finer grid. Each `.dc` goes to its own binary raw file, and its
    plot is destroyed (plots that pile up slow every later analysis down)."""
    grid, p, step = g.flavour.grid, g.polarity, g.flavour.step
    span = grid[-1] - grid[0]
    every = f"{_volts(p * grid[0])} {_volts(p * grid[-1])}"
    gate = f"vg {every} {_volts(p * step)}"
    out = []
    for t, temp in enumerate(temps):
        out.append(f"option temp={temp:g}")
        for half, (low, high) in HALVES.items():
            for k, v in enumerate(grid):
                out += [f"alter {low} dc = {_volts(p * v)}",
                        f"dc {high} {_volts(p * v)} {_volts(p * (v + span))} {_volts(p * step)} {gate}",
                        f"write {half}_t{t}_{k}.raw i(vd) i(vg) i(vs)", "destroy all"]
        out += [f"dc vs2 {every} {_volts(p * step)} vg2 {every} {_volts(p * step)}",
                f"write slope_t{t}.raw i(vdp) i(vdm)", "destroy all",
                f"dc vs4 {every} {_volts(p * step / FINE)} vg4 {every} {_volts(p * step / FINE)}",
                f"write diagonal_t{t}.raw i(ed4) i(vs4)", "destroy all"]
    return out


def cap_sweep_lines(g: Geometry) -> list[str]:
    """At the timing temperature, every (Vg, Vd, Vs) of the capacitance grid: nested
    `foreach` loops that `alter` each copy's sources, one single-frequency `.ac` per
    point, appended to one binary raw file (`destroy` after each: plots that pile up
    slow ngspice to a crawl)."""
    p = g.polarity
    values = " ".join(f"{p * v:.6g}" for v in g.flavour.cap_grid)
    lines = [f"option temp={TIMING_TEMP:g}", "set appendwrite"]
    for depth, t in enumerate("gds"):
        indent = "  " * depth
        lines.append(f"{indent}foreach v{t} {values}")
        lines += [f"{indent}  alter vc{k}_{t} dc = ($v{t})" for k in CAP_COLUMNS]
    indent = "  " * 3
    lines += [f"{indent}ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
              f"{indent}write caps.raw {' '.join(CAP_VECTORS)}", f"{indent}destroy"]
    lines += ["  " * d + "end" for d in (2, 1, 0)]
    return lines + ["unset appendwrite"]


def read_caps(path: Path, n: int) -> np.ndarray:
    """C[j][k] over the capacitance grid, F: [row d g s b, column d g s, vg, vd, vs]."""
    plots = ngspice.read_raw_plots(path)
    if len(plots) != n ** 3:
        raise IrvaError("-", "device tables", f"{path}: {len(plots)} points, expected {n ** 3}")
    freq = np.array([p["frequency"][0].real for p in plots])
    current = np.array([[-p[v][0] for v in CAP_VECTORS] for p in plots])  # into the terminal
    c = current.imag / (2 * np.pi * freq[:, None])  # [point, column * 4 + row]
    c = c.T.reshape(len(CAP_COLUMNS), len(CAP_ROWS), n, n, n)
    return c.transpose(1, 0, 2, 3, 4).copy()


# the two halves of the bias cube: the terminal held (low) and the one swept above it
HALVES = {"forward": ("vs", "vd"), "reverse": ("vd", "vs")}


def table_deck(kit: Kit, section: str, g: Geometry, temps: tuple[float, ...]) -> str:
    frame = "Mirror frame: every value negated." if g.polarity < 0 else ""
    return ngspice.render(
        "device_tables.sp", cell=g.key, model=g.model, geometry=g.spice, frame=frame,
        mos_lib=kit.models / g.flavour.corner_file, mos_section=section,
        delta_plus=f"{g.polarity * DELTA:g}", delta_minus=f"{-g.polarity * DELTA:g}",
        cap_sweeps="\n".join(cap_sweep_lines(g)),
        iv_sweeps="\n".join(iv_sweep_lines(g, temps)))


def deck_hash(kit: Kit, deck: str, g: Geometry) -> str:
    """sha256 of the deck and of every model file it reads (corner file, what it includes,
    the OSDI binaries and the .spiceinit that loads them)."""
    h = hashlib.sha256(deck.encode())
    for path in kit.model_files(g.flavour.corner_file):
        h.update(path.name.encode())
        h.update(path.read_bytes())
    return h.hexdigest()


# ---------------------------------------------------------------- build and cache

@dataclass
class DeviceTables:
    """The tables of one geometry at one corner, in the mirror frame of its polarity."""
    geometry: Geometry
    section: str
    grid: np.ndarray  # V
    temps: np.ndarray  # C
    forward: np.ndarray  # A, Id Ig Is at Vd = Vs + u: [terminal, temp, vg, u, vs]
    reverse: np.ndarray  # A, Id Ig Is at Vs = Vd + u: [terminal, temp, vg, u, vd]
    slope: np.ndarray  # A/V, -dId/dVs at Vd = Vs: the channel's dI/dVds, [temp, vg, v]
    diagonal: np.ndarray  # A, Id and Is at Vd = Vs, fine grid: [terminal, temp, vg, v]
    caps: np.ndarray  # F, dQ_row/dV_column: [row d g s b, column d g s, vg, vd, vs] on
    # the flavour's cap_grid, at TIMING_TEMP (C is unchanged by the mirror frame)

    def temp_index(self, temp: float) -> int:
        hit = np.flatnonzero(np.isclose(self.temps, temp, atol=1e-6))
        if not hit.size:
            raise IrvaError("-", "devices", f"{self.geometry.key}: no tables at {temp:g} C "
                            f"(built at {', '.join(f'{t:g}' for t in self.temps)} C)")
        return int(hit[0])


def _read_tables(folder: Path, g: Geometry, section: str, temps: tuple[float, ...]) -> DeviceTables:
    grid, fine = g.flavour.grid, g.flavour.fine_grid
    n, m, p = grid.size, fine.size, g.polarity
    halves = {h: np.zeros((3, len(temps), n, n, n)) for h in HALVES}
    slope = np.zeros((len(temps), n, n))
    diagonal = np.zeros((2, len(temps), m, m))
    for t in range(len(temps)):
        for half, cur in halves.items():
            for k in range(n):
                raw = ngspice.read_raw(folder / f"{half}_t{t}_{k}.raw")
                for j, name in enumerate(("i(vd)", "i(vg)", "i(vs)")):
                    # rows: Vg (outer sweep), columns: u (inner). The current into the
                    # device is minus its source's branch current; the mirror frame negates it
                    cur[j, t, :, :, k] = -p * raw[name].reshape(n, n)
        raw = ngspice.read_raw(folder / f"slope_t{t}.raw")
        plus, minus = (-p * raw[x].reshape(n, n) for x in ("i(vdp)", "i(vdm)"))
        slope[t] = -(plus - minus) / (2 * DELTA)  # -dId/dVs, [vg, v]
        raw = ngspice.read_raw(folder / f"diagonal_t{t}.raw")
        diagonal[:, t] = [-p * raw[x].reshape(m, m) for x in ("i(ed4)", "i(vs4)")]
    caps = read_caps(folder / "caps.raw", g.flavour.cap_grid.size)
    return DeviceTables(g, section, grid, np.array(temps, float), halves["forward"],
                        halves["reverse"], slope, diagonal, caps)


def cache_path(cache: Path, g: Geometry, section: str, digest: str) -> Path:
    return cache / f"{g.key}__{section}__{digest[:16]}.npz"


def save(tables: DeviceTables, path: Path) -> None:
    """Write through a temporary name: a failed build never leaves a partial table."""
    tmp = path.with_name(f"{path.name}.{os.getpid()}.part")
    with open(tmp, "wb") as f:
        np.savez_compressed(f, grid=tables.grid, temps=tables.temps, forward=tables.forward,
                            reverse=tables.reverse, slope=tables.slope, diagonal=tables.diagonal,
                            caps=tables.caps)
    tmp.replace(path)


def load(path: Path, g: Geometry, section: str) -> DeviceTables:
    z = np.load(path)
    return DeviceTables(g, section, z["grid"], z["temps"], z["forward"], z["reverse"],
                        z["slope"], z["diagonal"], z["caps"])


def device_tables(kit: Kit, section: str, g: Geometry, temps: tuple[float, ...] = TEMPS,
                  cache: Path = Path("build/devices")) -> tuple[DeviceTables, bool]:
    """The tables of `g` at `section`, from the cache or built now; -> (tables, built)."""
    deck = table_deck(kit, section, g, tuple(temps))
    path = cache_path(cache, g, section, deck_hash(kit, deck, g))
    if path.is_file():
        return load(path, g, section), False
    folder = cache / "runs" / f"{path.stem}.{os.getpid()}"  # two builders never share one
    ngspice.run(deck, folder, kit, g.key, f"device tables at {section}")
    tables = _read_tables(folder, g, section, tuple(temps))
    if not all(np.all(np.isfinite(a)) for a in (tables.forward, tables.reverse, tables.caps)):
        raise IrvaError(g.key, "device tables", f"non-finite current in {folder}")
    cache.mkdir(parents=True, exist_ok=True)
    save(tables, path)
    shutil.rmtree(folder)  # raw files are bulk: the table is what is kept
    return tables, True


def _build_job(job):
    kit_name, section, g, temps, cache = job
    from ..kit import open_kit
    return device_tables(open_kit(kit_name), section, g, temps, Path(cache))


def cell_tables(kit: Kit, section: str, subs: list[Subckt], temps: tuple[float, ...] = TEMPS,
                cache: Path = Path("build/devices")) -> tuple[dict[Geometry, DeviceTables], int]:
    """The tables of every geometry of `subs`, built in a pool where not cached;
    -> (tables by geometry, how many were built now)."""
    from ..characterize import run_pool

    wanted = sorted({g for sub in subs for g in geometries(sub)}, key=lambda g: g.key)
    got = run_pool(_build_job, [(kit.name, section, g, tuple(temps), str(cache)) for g in wanted])
    return {t.geometry: t for t, _ in got}, sum(built for _, built in got)
