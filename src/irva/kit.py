"""The process kit: where its files are, its MOS corners, its `.spiceinit`, and the
shipped Liberty's header (units, thresholds, templates, index grids; never its tables)."""
from __future__ import annotations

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
# the shipped library whose tables a corner's library is compared with
SHIPPED_LIBRARY = {("tt", 1.20, 25.0): "sg13g2_stdcell_typ_1p20V_25C.lib"}
# the shipped library whose header a corner's library takes (units, grids, thresholds):
# by process and supply; the temperature is the corner's own
HEADER_LIBRARY = {("tt", 1.20): "sg13g2_stdcell_typ_1p20V_25C.lib"}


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
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

    @property
    def netgen_setup(self) -> Path:
        return self.root / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"

    def shipped_liberty(self, corner: Corner) -> Path:
        key = (corner.process, round(corner.vdd, 2), float(corner.temp))
        if key not in SHIPPED_LIBRARY:
            raise IrvaError("-", "kit", f"no shipped library header for corner {corner.tag}")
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
        key = (corner.process, round(corner.vdd, 2))
        if key not in HEADER_LIBRARY:
            raise IrvaError("-", "kit", f"no shipped library header for corner {corner.tag}")
        return self.stdcell / "lib" / HEADER_LIBRARY[key]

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
