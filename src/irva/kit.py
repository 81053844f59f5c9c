"""The process kit: where its files are, its MOS corners, its `.spiceinit`, and the
shipped Liberty's header (units, thresholds, templates, index grids; never its tables)."""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import IrvaError
from .liberty_parse import Group, floats, read_header

KITS = {"ihp-sg13g2"}
DEFAULT_KIT = "ihp-sg13g2"

# corner name -> section of cornerMOSlv.lib
MOS_CORNERS = {"tt": "mos_tt", "ff": "mos_ff", "ss": "mos_ss", "sf": "mos_sf", "fs": "mos_fs"}
# corner name -> section of cornerDIO.lib, whose diodes a cell with diodes (an antenna
# cell) is simulated with. Its sections dio_tt, dio_ss and dio_ff differ only in the
# Schottky diode's parameters; the antenna diodes (dantenna, dpantenna of diodes.lib, which
# every section includes) are the same in each. The mixed MOS corners sf and fs have no
# diode section: they take the typical one, as the MOS corner's mean.
DIO_CORNERS = {"tt": "dio_tt", "ff": "dio_ff", "ss": "dio_ss", "sf": "dio_tt", "fs": "dio_tt"}
# the libraries the kit ships, by the condition each was characterised at (MOS corner,
# supply V, temperature C): a library of Irva's at one of them is compared with it
SHIPPED_LIBRARY = {
    ("tt", 1.20, 25.0): "sg13g2_stdcell_typ_1p20V_25C.lib",
    ("tt", 1.50, 25.0): "sg13g2_stdcell_typ_1p50V_25C.lib",
    ("ss", 1.08, 125.0): "sg13g2_stdcell_slow_1p08V_125C.lib",
    ("ss", 1.35, 125.0): "sg13g2_stdcell_slow_1p35V_125C.lib",
    ("ff", 1.32, -40.0): "sg13g2_stdcell_fast_1p32V_m40C.lib",
    ("ff", 1.65, -40.0): "sg13g2_stdcell_fast_1p65V_m40C.lib",
}
# the library whose header (units, thresholds, derate, templates) a library takes where
# the kit ships none at its condition: the kit's headers differ only in their conditions
# (nom_*, operating_conditions), which Irva writes from the corner's own
TYPICAL = ("tt", 1.20, 25.0)
# the lv models' safe-operating-area limits, each a voltage across two terminals
_SOA_LIMIT = re.compile(r"\b(V(?:GS|GD|GB|DS|DB|SB)_MAX)\s*=\s*([0-9.]+(?:[eE][+-]?\d+)?)")
ABSOLUTE_ZERO = -273.15  # C
# the corner file of each device flavour, whose header states the models' valid range:
# "Valid range for model:  L = (0.13 - 10)um" and the lines after it (W per finger)
CORNER_FILES = {"lv": "cornerMOSlv.lib", "hv": "cornerMOShv.lib"}
_RANGE_LINE = re.compile(r"^\*\s*(?:Valid range for model:)?\s*([LW])\s*=\s*\(\s*([0-9.]+)\s*-\s*"
                         r"([0-9.]+)\s*\)\s*um\s*(nmos|pmos)?\s*$")


@dataclass(frozen=True)
class Corner:
    process: str  # tt ff ss sf fs
    vdd: float
    temp: float

    @property
    def tag(self) -> str:
        """`tt_1p20V_25C`, the kit's way of naming a corner (74.85 C: `74p85C`)."""
        t = f"{self.temp:g}".replace("-", "m").replace(".", "p")
        return f"{self.process}_{self.vdd:.2f}".replace(".", "p") + f"V_{t}C"

    @property
    def mos_section(self) -> str:
        return MOS_CORNERS[self.process]

    @property
    def dio_section(self) -> str:
        return DIO_CORNERS[self.process]


@dataclass
class Kit:
    name: str
    root: Path  # $PDK_ROOT/<kit>

    @property
    def stdcell(self) -> Path:
        return self.root / "libs.ref" / "sg13g2_stdcell"

    @property
    def cdl(self) -> Path:
        return self.stdcell / "cdl" / "sg13g2_stdcell.cdl"

    @property
    def spice(self) -> Path:
        return self.stdcell / "spice" / "sg13g2_stdcell.spice"

    @property
    def gds(self) -> Path:
        return self.stdcell / "gds" / "sg13g2_stdcell.gds"

    @property
    def lef(self) -> Path:
        return self.stdcell / "lef" / "sg13g2_stdcell.lef"

    @property
    def ngspice_dir(self) -> Path:
        return self.root / "libs.tech" / "ngspice"

    @property
    def models(self) -> Path:
        return self.ngspice_dir / "models"

    @property
    def mos_lib(self) -> Path:
        return self.models / "cornerMOSlv.lib"

    @property
    def dio_lib(self) -> Path:
        return self.models / "cornerDIO.lib"

    def diode_lib(self, corner: Corner) -> tuple[Path, str]:
        """The diode corner file and its section at `corner` (netlist.to_spice's `diode_lib`)."""
        return self.dio_lib, corner.dio_section

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

    @property
    def netgen_setup(self) -> Path:
        return self.root / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"

    def shipped_liberty(self, corner: Corner) -> Path:
        """The library the kit ships at exactly this condition; an error where it ships none."""
        key = _condition(corner)
        if key not in SHIPPED_LIBRARY:
            raise IrvaError("-", "kit", f"the kit ships no library at {corner.tag} (it ships "
                            + ", ".join(Corner(*k).tag for k in SHIPPED_LIBRARY) + ")")
        return self.stdcell / "lib" / SHIPPED_LIBRARY[key]

    def model_files(self, corner_file: str) -> list[Path]:
        """The files a deck that reads `corner_file` depends on: it, every file it
        includes (followed), the kit's .spiceinit and the OSDI binaries it loads."""
        todo, seen = [self.models / corner_file], []
        while todo:
            path = todo.pop(0)
            if path in seen:
                continue
            if not path.is_file():
                raise IrvaError("-", "kit", f"model file {path.name} is not in the kit")
            seen.append(path)
            # `.include FILE` and `.lib FILE SECTION`; a one-word `.lib SECTION` opens a section
            for name in re.findall(r"^\s*\.(?:include\s+['\"]?([\w.\-/]+)|lib\s+['\"]?([\w.\-/]+)['\"]?"
                                   r"\s+\w+)", path.read_text(errors="replace"), re.M | re.I):
                name = name[0] or name[1]
                todo.append(self.models / name)
        init = self.ngspice_dir / ".spiceinit"
        osdi = [self.ngspice_dir / "osdi" / n for n in
                re.findall(r"^\s*osdi\s+'[^']*/osdi/([\w.]+)'", init.read_text(), re.M)]
        return seen + [init] + osdi

    def header_liberty(self, corner: Corner) -> Path:
        """The shipped library whose header a library at `corner` takes: the kit's own at
        that condition, else its typical one (the conditions are the corner's, whichever)."""
        key = _condition(corner)
        return self.stdcell / "lib" / SHIPPED_LIBRARY[key if key in SHIPPED_LIBRARY else TYPICAL]

    def soa_limit(self) -> float:
        """The lowest safe-operating-area limit (V) the lv models state across any two
        terminals (VGS_MAX ... VSB_MAX of the cornerMOSlv models' parameter file)."""
        path = self.models / "sg13g2_moslv_parm.lib"
        if not path.is_file():
            raise IrvaError("-", "kit", f"model file {path.name} is not in the kit")
        limits = [float(v) for _, v in _SOA_LIMIT.findall(path.read_text(errors="replace"))]
        if not limits:
            raise IrvaError("-", "kit", f"{path.name} states no VDS_MAX or other safe-operating-area limit")
        return min(limits)

    def supply_range(self) -> tuple[float, float, str]:
        """The supplies the lv models are used at: above 0 V, up to the larger of their
        safe-operating-area limit and the highest supply the kit ships a library at (the
        kit's fast library at 1.65 V is 50 mV past the models' 1.6 V); with the reason."""
        soa, shipped = self.soa_limit(), max(v for _, v, _ in SHIPPED_LIBRARY)
        why = (f"the lv models' safe operating area, VDS_MAX {soa:g} V, widened to the highest supply "
               f"the kit ships a library at, {shipped:g} V" if shipped > soa else
               f"the lv models' safe operating area, VDS_MAX {soa:g} V")
        return 0.0, max(soa, shipped), why

    def valid_range(self, flavour: str, channel: str) -> dict[str, tuple[float, float]]:
        """{"L": (min, max), "W": (min, max)} in metres for one device flavour (lv, hv) and
        channel type, as the header of its corner file states them (W per finger)."""
        if flavour not in CORNER_FILES:
            raise IrvaError("-", "kit", f"no corner file of {flavour} devices (known: {', '.join(CORNER_FILES)})")
        path = self.models / CORNER_FILES[flavour]
        if not path.is_file():
            raise IrvaError("-", "kit", f"model file {path.name} is not in the kit")
        lines = path.read_text(errors="replace").splitlines()
        start = next((k for k, ln in enumerate(lines) if "Valid range for model:" in ln), None)
        found: dict[str, tuple[float, float]] = {}
        for ln in lines[start:] if start is not None else []:
            m = _RANGE_LINE.match(ln.strip())
            if not m:
                break
            if m.group(4) in (None, channel):
                found[m.group(1)] = (float(m.group(2)) * 1e-6, float(m.group(3)) * 1e-6)
        if set(found) != {"L", "W"}:
            raise IrvaError("-", "kit", f"{path.name} states no valid range of L and W for its "
                            f"{channel} models (a header line 'Valid range for model: L = (min - max)um')")
        return found

    def check_devices(self, sub) -> None:
        """Refuse a device whose channel length, or width per finger, lies outside the
        valid range its model's corner file states: the models were not fitted there.
        Diodes are not checked: diodes.lib and cornerDIO.lib state no valid range for the
        antenna diodes."""
        for t in sub.devices:
            flavour = t.model.split("_")[1]  # sg13_lv_nmos -> lv
            ranges = self.valid_range(flavour, t.type)
            for what, value, extra in (("L", t.l, f"l={t.l * 1e6:.6g}um"),
                                       ("W", t.w / t.nf, f"w={t.w * 1e6:.6g}um over {t.nf} "
                                                         f"finger{'s' if t.nf > 1 else ''}")):
                lo, hi = ranges[what]
                if not lo * (1 - 1e-9) <= value <= hi * (1 + 1e-9):
                    raise IrvaError(sub.name, "netlist", f"device {t.name}: {extra}: its {what} "
                                    f"{value * 1e6:.6g} um is outside the {t.model} models' valid range "
                                    f"of {lo * 1e6:g} to {hi * 1e6:g} um ({CORNER_FILES[flavour]})")

    def check_conditions(self, corner: Corner, cell: str) -> None:
        """Refuse a supply outside `supply_range` and a temperature below absolute zero,
        naming the cell: the models are not to be run there."""
        lo, hi, why = self.supply_range()
        if not (math.isfinite(corner.vdd) and lo < corner.vdd <= hi):
            raise IrvaError(cell, "conditions", f"supply {corner.vdd:g} V is outside the models' range "
                            f"of {lo:g} to {hi:g} V (above {lo:g} V, at most {hi:g} V: {why})")
        if not (math.isfinite(corner.temp) and corner.temp > ABSOLUTE_ZERO):
            raise IrvaError(cell, "conditions", f"temperature {corner.temp:g} C is not above absolute "
                            f"zero ({ABSOLUTE_ZERO:g} C)")

    def spiceinit(self) -> str:
        """The kit's .spiceinit with one thread per run."""
        src = self.ngspice_dir / ".spiceinit"
        if not src.is_file():
            raise IrvaError("-", "kit", f"the kit has no {src.name}")
        return src.read_text() + "\nset num_threads=1\n"

    def env(self) -> dict[str, str]:
        """Environment for tools run on this kit: PDK set here, whatever the shell says."""
        e = dict(os.environ)
        e["PDK_ROOT"] = str(self.root.parent)
        e["PDK"] = self.name
        return e

    def cell_area(self, cell: str) -> float:
        """Cell area in um^2 from the kit's LEF SIZE (the netlist carries none)."""
        text = self.lef.read_text()
        m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
        if not m:
            raise IrvaError(cell, "kit", "cell not in the kit's LEF")
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
        if not size:
            raise IrvaError(cell, "kit", "no SIZE in the kit's LEF")
        return round(float(size.group(1)) * float(size.group(2)), 6)


def open_kit(name: str = DEFAULT_KIT) -> Kit:
    if name not in KITS:
        raise IrvaError("-", "kit", f"unknown kit {name!r} (known: {', '.join(sorted(KITS))})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise IrvaError("-", "kit", "PDK_ROOT is not set")
    path = Path(root) / name
    if not (path / "libs.tech" / "ngspice").is_dir():
        raise IrvaError("-", "kit", f"kit {name} is not installed under PDK_ROOT")
    return Kit(name, path)


def _condition(corner: Corner) -> tuple[str, float, float]:
    """A corner as a key of SHIPPED_LIBRARY (the supply to 10 mV, as the kit names them)."""
    return corner.process, round(corner.vdd, 2), float(corner.temp)


def corner(process: str, vdd: float, temp: float) -> Corner:
    if process not in MOS_CORNERS:
        raise IrvaError("-", "kit", f"unknown corner {process!r} (known: {', '.join(MOS_CORNERS)})")
    return Corner(process, float(vdd), float(temp))


@dataclass
class Header:
    """What Irva takes from the shipped library: its header, read, never its tables."""
    attributes: dict[str, str]  # units, thresholds, defaults, nom_*
    templates: dict[str, Group]  # lu_table_template / power_lut_template by name
    delay_template: str
    power_template: str
    passive_template: str  # hidden power: input transition only

    def index(self, template: str, n: int) -> list[float]:
        return floats(self.templates[template].cattr(f"index_{n}")[0])

    @property
    def slews(self) -> list[float]:
        return self.index(self.delay_template, 1)

    @property
    def loads(self) -> list[float]:
        return self.index(self.delay_template, 2)

    @property
    def passive_slews(self) -> list[float]:
        return self.index(self.passive_template, 1)

    def pct(self, name: str) -> float:
        return float(self.attributes[name]) / 100.0


HEADER_ATTRIBUTES = [
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_derate_from_library", "default_fanout_load",
    "default_inout_pin_cap", "default_input_pin_cap", "default_output_pin_cap",
    "default_max_transition", "default_leakage_power_density", "default_cell_leakage_power",
]


def read_shipped_header(kit: Kit, corner: Corner) -> Header:
    path = kit.header_liberty(corner)
    if not path.is_file():
        raise IrvaError("-", "kit", f"shipped library {path.name} not in the kit")
    lib = read_header(path)
    attrs = {n: v for n, v, _ in lib.attributes if n in HEADER_ATTRIBUTES}
    cap = lib.cattr("capacitive_load_unit")
    attrs["capacitive_load_unit"] = ", ".join(cap)
    templates = {g.name: g for g in lib.groups if g.type in ("lu_table_template", "power_lut_template")}
    delay = [n for n, g in templates.items() if g.type == "lu_table_template"
             and g.attr("variable_1") == "input_net_transition"
             and g.attr("variable_2") == "total_output_net_capacitance"]
    power = [n for n, g in templates.items() if g.type == "power_lut_template"
             and g.attr("variable_2") == "total_output_net_capacitance"]
    passive = [n for n, g in templates.items() if g.type == "power_lut_template"
               and g.attr("variable_1") == "input_transition_time" and g.attr("variable_2") is None]
    if len(delay) != 1 or len(power) != 1 or len(passive) != 1:
        raise IrvaError("-", "kit", f"{path.name}: expected one delay, one power and one passive "
                        "power template")
    return Header(attrs, templates, delay[0], power[0], passive[0])
