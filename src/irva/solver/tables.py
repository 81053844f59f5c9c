"""Device tables: what ngspice says one MOS geometry does, on a grid, for the solver.

For one geometry (model, w, l, ng; `m` only multiplies) at one MOS corner, one ngspice
session (`decks/device_tables.sp`, which `source`s one circuit per sweep,
`decks/device_{iv,slope,diagonal,caps}.sp`) sweeps the terminal currents Id, Ig, Is over a
bulk-referenced (Vg, Vd, Vs) grid at each temperature asked for (Ib = -(Id + Ig + Is)),
the channel's slope -dId/dVs at Vd = Vs from two copies with the source `DELTA` either
side of the drain (dId/dVd would hold the drain junction's and GIDL's conductance), and the
terminal capacitance matrix at the timing temperature (a low-frequency `.ac` per bias
point: the op-point capacitances do not match what ngspice simulates in the d and s
rows); the currents alone where no capacitance is wanted (the flavours' reference
devices). A pmos is swept in its mirror frame (every voltage and current negated), so
that both types share one grid: MARGIN_BELOW under 0 to MARGIN_ABOVE past the supply in
the device's own frame (a floating nmos stack node goes below 0, a pmos one past the
supply; `dc.CellCircuit` keeps each net inside the tables of the devices on it).

Tables are cached under `build/` by the hash of the deck that built them and of the model
files it reads: a second request builds nothing.
"""
from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import ngspice
from ..errors import IrvaError
from ..numbers import finite_float
from ..kit import Kit
from ..netlist import Mosfet, Subckt

DELTA = 1e-3  # V: the source offset of the two slope copies
ABSTOL = 1e-15  # A: the decks' abstol (why, in decks/device_iv.sp): a current below it is 0
GMIN = 1e-15  # S: the decks' gmin
CAP_FREQUENCY = 1e6  # Hz: C = imag(I) / (2 pi f) is flat to 4 digits from 1 Hz to 1 GHz
CAP_ROWS, CAP_COLUMNS = "dgsb", "dgs"
CAP_VECTORS = [f"i(vc{k}_{j})" for k in CAP_COLUMNS for j in CAP_ROWS]
CAP_FILE = "caps.txt"
FINE = 5  # the Vd = Vs tables are this much finer: GIDL and junctions are exponential
TIMING_TEMP = 25.0  # C: the kit's nominal temperature, where the capacitances are taken
TIMING_SUPPLY = 1.20  # V: the lv flavours' own supply, which `irva devices` builds for
TEMPS = (25.0, 74.85, 99.85)  # C: 298.15 K, 348 K and 373 K
# V: the grid reaches MARGIN_BELOW below 0 and MARGIN_ABOVE above the supply, in the device's
# own frame (a pmos's mirror frame). A floating nmos stack node coupled down through a falling
# gate goes below 0 (ngspice: -0.239 V on nand2_1's net1 at a 32 ps ramp), a pmos's above the
# supply; an output a fast input couples past its rail before it moves (o21ai_1's Y with
# A1 = 0 and B1 = 1, A2 rising at 18.6 ps into 1 fF, goes more than 0.2 V past the supply)
# lies on both kinds, within the nmos's MARGIN_ABOVE above the supply and the pmos's below
# 0. Each is a whole number of every flavour's spacings, so 0 and the supply stay grid points.
MARGIN_BELOW = 0.4
MARGIN_ABOVE = 0.4


@dataclass(frozen=True)
class Flavour:
    """A MOS flavour: its model pair's corner file, supply and grid."""
    corner_file: str
    supply: float  # V: the grid's top rail (a flavour's own is a grid point, as is 0)
    step: float  # V, the grid's spacing
    reference_l: float  # m: the kit's default (minimum) length, for Ion/Ioff per um
    cap_step: float  # V: the capacitance grid's spacing (C[d][s] bends sharply at Vd = Vs)

    @property
    def top(self) -> float:
        """The grid's last point: the first at or past the supply plus MARGIN_ABOVE."""
        return -MARGIN_BELOW + self.step * self._steps(self.step)

    @property
    def grid(self) -> np.ndarray:
        return self._grid(self.step, self._steps(self.step))

    @property
    def cap_grid(self) -> np.ndarray:
        """At its own spacing, to the first point at or past the currents' top."""
        return self._grid(self.cap_step, math.ceil((self.top + MARGIN_BELOW) / self.cap_step - 1e-9))

    @property
    def fine_grid(self) -> np.ndarray:
        """The Vd = Vs tables' grid: every `FINE`-th point is a point of `grid`."""
        return self._grid(self.step / FINE, FINE * self._steps(self.step))

    def _steps(self, step: float) -> int:
        return math.ceil((self.supply + MARGIN_BELOW + MARGIN_ABOVE) / step - 1e-9)

    @staticmethod
    def _grid(step: float, n: int) -> np.ndarray:
        """n steps of `step` from -MARGIN_BELOW (a whole number of steps below 0: 0 is a
        grid point, and so is the supply where it is a whole number of steps)."""
        below = MARGIN_BELOW / step
        if abs(below - round(below)) > 1e-9:
            raise ValueError(f"MARGIN_BELOW {MARGIN_BELOW:g} V is not a whole number of {step:g} V steps")
        return np.round(-MARGIN_BELOW + step * np.arange(n + 1), 6)

    def at(self, supply: float | None) -> "Flavour":
        """The flavour whose grid covers `supply`: its own where the supply is not above
        its own (the grid then reaches at least MARGIN_ABOVE past it), else one whose grid
        runs on at the same spacing to the supply plus MARGIN_ABOVE (1.65 V: to 1.85 V),
        from the same -MARGIN_BELOW."""
        if supply is None or supply <= self.supply + 1e-9:
            return self
        return replace(self, supply=round(float(supply), 6))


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


def iv_sweep_lines(g: Geometry, temps: tuple[float, ...], supply: float | None = None) -> list[str]:
    """Per temperature, two halves: forward (Vd = Vs + u) and reverse (Vs = Vd + u), u
    from 0 over the grid's whole span, each a nested `.dc` over the high terminal (inner)
    and Vg per value of the low one. Each `.dc` goes to its own binary raw file, and its
    plot is destroyed (plots that pile up slow every later analysis down)."""
    fl = g.flavour.at(supply)
    grid, p, step = fl.grid, g.polarity, fl.step
    span = grid[-1] - grid[0]
    gate = f"vg {_volts(p * grid[0])} {_volts(p * grid[-1])} {_volts(p * step)}"
    out = []
    for t, temp in enumerate(temps):
        out.append(f"option temp={temp:g}")
        for half, (low, high) in HALVES.items():
            for k, v in enumerate(grid):
                out += [f"alter {low} dc = {_volts(p * v)}",
                        f"dc {high} {_volts(p * v)} {_volts(p * (v + span))} {_volts(p * step)} {gate}",
                        f"write {half}_t{t}_{k}.raw i(vd) i(vg) i(vs)", "destroy all"]
    return out


def copy_sweep_lines(g: Geometry, temps: tuple[float, ...], source: str, gate: str,
                     step: float, name: str, vectors: str, supply: float | None = None) -> list[str]:
    """Per temperature, one nested `.dc` of a copy's `source` (inner) and `gate` over the
    bias span at `step`, written to `<name>_t<k>.raw`: the slope copies on the grid, the
    Vd = Vs copy on the finer one."""
    grid, p = g.flavour.at(supply).grid, g.polarity
    every = f"{_volts(p * grid[0])} {_volts(p * grid[-1])} {_volts(p * step)}"
    out = []
    for t, temp in enumerate(temps):
        out += [f"option temp={temp:g}", f"dc {source} {every} {gate} {every}",
                f"write {name}_t{t}.raw {vectors}", "destroy all"]
    return out


def cap_sweep_lines(g: Geometry, supply: float | None = None) -> list[str]:
    """At the timing temperature, every (Vg, Vd, Vs) of the capacitance grid: nested
    `foreach` loops that `alter` each copy's sources, one single-frequency `.ac` per
    point, its currents printed (12 digits) and appended to one text file, the plot
    destroyed (plots that pile up slow ngspice to a crawl; a raw file per point costs a
    quarter more than the print)."""
    p = g.polarity
    values = " ".join(f"{p * v:.6g}" for v in g.flavour.at(supply).cap_grid)
    lines = ["source device_caps.sp", f"option temp={TIMING_TEMP:g}"]
    for depth, t in enumerate("gds"):
        indent = "  " * depth
        lines.append(f"{indent}foreach v{t} {values}")
        lines += [f"{indent}  alter vc{k}_{t} dc = ($v{t})" for k in CAP_COLUMNS]
    indent = "  " * 3
    lines += [f"{indent}ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
              f"{indent}print {' '.join(CAP_VECTORS)} >> {CAP_FILE}", f"{indent}destroy"]
    lines += ["  " * d + "end" for d in (2, 1, 0)]
    return lines + ["remcirc"]


_PRINTED = re.compile(r"^(i\(vc[dgs]_[dgsb]\)) = (\S+),(\S+)$")
_CURRENT_LINE = re.compile(r"^\s*i\(", re.I)  # a line that opens as a printed current does


def capacitance_matrix(imag: np.ndarray) -> np.ndarray:
    """C[j][k] = dQ_j/dV_k, F, [point, row d g s b, column d g s], from the imaginary
    parts of the source currents named as CAP_VECTORS (column k, then row j) at
    CAP_FREQUENCY, [point, 12]: the current into terminal j is minus its source's."""
    c = -np.asarray(imag) / (2 * np.pi * CAP_FREQUENCY)
    return c.reshape(-1, len(CAP_COLUMNS), len(CAP_ROWS)).transpose(0, 2, 1)


def read_caps(path: Path, n: int, key: str = "-") -> np.ndarray:
    """C[j][k] over the capacitance grid, F: [row d g s b, column d g s, vg, vd, vs]. A
    file missing, cut short or out of order (a session that died mid-table), or a line
    that opens as a printed current but is not one with two finite numbers (a garbled
    line), is an error naming the geometry, the step and the line."""
    if not path.is_file():
        raise IrvaError(key, "device tables", f"{path}: no currents printed (the file is missing)")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not _CURRENT_LINE.match(line):
            continue  # ngspice's own lines between the prints
        m = _PRINTED.match(line.strip())
        values = [finite_float(x) for x in m.groups()[1:]] if m else [None]
        if None in values:
            raise IrvaError(key, "device tables", f"{path} line {number}: {line.strip()[:80]!r} is not "
                            f"a printed current (a name of {', '.join(CAP_VECTORS[:2])}, ... and two finite numbers)")
        found.append((m.group(1), values[1]))
    if len(found) != n ** 3 * len(CAP_VECTORS) or any(
            name != CAP_VECTORS[k % len(CAP_VECTORS)] for k, (name, _) in enumerate(found)):
        raise IrvaError(key, "device tables", f"{path}: {len(found)} currents, expected "
                        f"{n ** 3} points of {len(CAP_VECTORS)}")
    imag = np.array([im for _, im in found]).reshape(n ** 3, len(CAP_VECTORS))
    c = capacitance_matrix(imag)  # [point (vg, vd, vs), row, column]
    return c.transpose(1, 2, 0).reshape(len(CAP_ROWS), len(CAP_COLUMNS), n, n, n).copy()


# the two halves of the bias cube: the terminal held (low) and the one swept above it
HALVES = {"forward": ("vs", "vd"), "reverse": ("vd", "vs")}

CAPS_CIRCUIT = "device_caps.sp"
CIRCUITS = ("device_iv.sp", "device_slope.sp", "device_diagonal.sp", CAPS_CIRCUIT)


@dataclass(frozen=True)
class TableDeck:
    """The control deck of one table build and the circuits it `source`s, by file name."""
    deck: str
    circuits: dict[str, str]


def table_deck(kit: Kit, section: str, g: Geometry, temps: tuple[float, ...],
               caps: bool = True, supply: float | None = None) -> TableDeck:
    """The build of `g`'s tables on the grid that covers `supply` (`Flavour.at`); without
    `caps`, the currents only."""
    fl = g.flavour.at(supply)
    values = dict(cell=g.key, model=g.model, geometry=g.spice, mos_section=section,
                  mos_lib=kit.models / g.flavour.corner_file,
                  delta_plus=f"{g.polarity * DELTA:g}", delta_minus=f"{-g.polarity * DELTA:g}",
                  abstol=f"{ABSTOL:g}", gmin=f"{GMIN:g}")
    circuits = {name: ngspice.render(name, **values) for name in CIRCUITS
                if caps or name != CAPS_CIRCUIT}
    deck = ngspice.render(
        "device_tables.sp", frame="Mirror frame: every value negated." if g.polarity < 0 else "",
        iv_sweeps="\n".join(iv_sweep_lines(g, temps, supply)),
        slope_sweeps="\n".join(copy_sweep_lines(g, temps, "vs2", "vg2", fl.step,
                                                 "slope", "i(vdp) i(vdm)", supply)),
        diagonal_sweeps="\n".join(copy_sweep_lines(g, temps, "vs4", "vg4", fl.step / FINE,
                                                    "diagonal", "i(ed4) i(vs4)", supply)),
        cap_sweeps="\n".join(cap_sweep_lines(g, supply)) if caps else "* currents only", **values)
    return TableDeck(deck, circuits)


def deck_hash(kit: Kit, deck: TableDeck, g: Geometry) -> str:
    """sha256 of the deck, of the circuits it reads and of every model file they read
    (corner file, what it includes, the OSDI binaries and the .spiceinit that loads them)."""
    h = hashlib.sha256(deck.deck.encode())
    for name in sorted(deck.circuits):
        h.update(name.encode())
        h.update(deck.circuits[name].encode())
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
    caps: np.ndarray | None  # F, dQ_row/dV_column: [row d g s b, column d g s, vg, vd, vs]
    # on the flavour's cap_grid, at TIMING_TEMP (C is unchanged by the mirror frame); None
    # where the currents alone were built
    supply: float | None = None  # V: the supply the grid was built to cover (None: the flavour's)

    @property
    def flavour(self) -> Flavour:
        """The geometry's flavour with the grids these tables were built on."""
        return self.geometry.flavour.at(self.supply)

    def temp_index(self, temp: float) -> int:
        hit = np.flatnonzero(np.isclose(self.temps, temp, atol=1e-6))
        if not hit.size:
            raise IrvaError("-", "devices", f"{self.geometry.key}: no tables at {temp:g} C "
                            f"(built at {', '.join(f'{t:g}' for t in self.temps)} C)")
        return int(hit[0])


def read_tables(folder: Path, g: Geometry, section: str, temps: tuple[float, ...],
                 caps: bool, supply: float | None = None) -> DeviceTables:
    fl = g.flavour.at(supply)
    grid, fine = fl.grid, fl.fine_grid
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
    c = read_caps(folder / CAP_FILE, fl.cap_grid.size, g.key) if caps else None
    return DeviceTables(g, section, grid, np.array(temps, float), halves["forward"],
                        halves["reverse"], slope, diagonal, c, None if fl is g.flavour else fl.supply)


def cache_path(cache: Path, g: Geometry, section: str, digest: str) -> Path:
    return cache / f"{g.key}__{section}__{digest[:16]}.npz"


def save(tables: DeviceTables, path: Path) -> None:
    """Write through a temporary name: a failed build never leaves a partial table."""
    tmp = path.with_name(f"{path.name}.{os.getpid()}.part")
    caps = {} if tables.caps is None else {"caps": tables.caps}
    if tables.supply is not None:
        caps["supply"] = np.array(tables.supply)
    with open(tmp, "wb") as f:
        np.savez_compressed(f, grid=tables.grid, temps=tables.temps, forward=tables.forward,
                            reverse=tables.reverse, slope=tables.slope, diagonal=tables.diagonal,
                            **caps)
    tmp.replace(path)


def load(path: Path, g: Geometry, section: str) -> DeviceTables:
    z = np.load(path)
    return DeviceTables(g, section, z["grid"], z["temps"], z["forward"], z["reverse"],
                        z["slope"], z["diagonal"], z["caps"] if "caps" in z else None,
                        float(z["supply"]) if "supply" in z else None)


def device_tables(kit: Kit, section: str, g: Geometry, temps: tuple[float, ...] = TEMPS,
                  cache: Path = Path("build/devices"), caps: bool = True,
                  supply: float | None = None) -> tuple[DeviceTables, bool]:
    """The tables of `g` at `section` on the grid that covers `supply`, from the cache or
    built now (without `caps`, the currents only); -> (tables, built)."""
    deck = table_deck(kit, section, g, tuple(temps), caps, supply)
    path = cache_path(cache, g, section, deck_hash(kit, deck, g))
    if path.is_file():
        return load(path, g, section), False
    folder = cache / "runs" / f"{path.stem}.{os.getpid()}"  # two builders never share one
    ngspice.run(deck.deck, folder, kit, g.key, f"device tables at {section}", files=deck.circuits)
    tables = read_tables(folder, g, section, tuple(temps), caps, supply)
    arrays = (tables.forward, tables.reverse, tables.slope, tables.diagonal, tables.caps)
    if not all(np.all(np.isfinite(a)) for a in arrays if a is not None):
        raise IrvaError(g.key, "device tables", f"non-finite current in {folder}")
    cache.mkdir(parents=True, exist_ok=True)
    save(tables, path)
    shutil.rmtree(folder)  # raw files are bulk: the table is what is kept
    return tables, True


def _build_job(job):
    kit_name, section, g, temps, cache, caps, *supply = job
    from ..kit import open_kit
    return device_tables(open_kit(kit_name), section, g, temps, Path(cache), caps, *supply)


def cell_tables(kit: Kit, section: str, subs: list[Subckt], temps: tuple[float, ...] = TEMPS,
                cache: Path = Path("build/devices"), caps: bool = True, supply: float | None = None
                ) -> tuple[dict[Geometry, DeviceTables], int]:
    """The tables of every geometry of `subs` on the grid that covers `supply` (without
    `caps`, the currents only), built in a pool where not cached; -> (tables by geometry,
    how many were built now)."""
    from ..session import run_pool

    wanted = sorted({g for sub in subs for g in geometries(sub)}, key=lambda g: g.key)
    got = run_pool(_build_job, [(kit.name, section, g, tuple(temps), str(cache), caps, supply)
                                for g in wanted])
    return {t.geometry: t for t, _ in got}, sum(built for _, built in got)
