"""CDL / SPICE / Magic-extracted subcircuit reader.

Reads one `.subckt` into a `Subckt`: its ports, the `*.PININFO` directions
when the CDL gives them, the MOS devices (type, d g s b, w l nf m and the
junction geometry when given), the diodes (CDL's `D` lines and the SPICE form's `X`
instances of the kit's diode subcircuits: anode, cathode, l w a p m) and the parasitic
`C` and `R` elements. A cell may hold no device at all (a filler).

A netlist that cannot be what it says is refused: a subcircuit defined twice in its
file, a port listed twice, an instance name given twice in the subcircuit (SPICE reads
these names case-insensitively), a channel width or length that is not positive, a
finger count or multiplier that is not a positive whole number, negative junction
geometry, a diode of a model the reader does not know, a diode's length or width that
is not positive, or its area or perimeter other than the model computes from them, a
number too large to be read.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import IrvaError
from .paths import read_input

# Models the reader knows, and the channel type each one is.
MOS_MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmos",
    "sg13_hv_pmos": "pmos",
}

# The kit's diode subcircuits (diodes.lib, loaded through cornerDIO.lib) the reader knows,
# and the net each one's body is: dantenna is an n+ diffusion in the p substrate (its
# anode is the substrate), dpantenna a p+ diffusion in the n-well (its cathode is the well).
DIODE_MODELS = {"dantenna": "anode", "dpantenna": "cathode"}
# Each computes its area and perimeter from l and w (DEV_A = l*w, DEV_P = 2*(l+w)) and
# reads no `a` or `p`: a netlist's a= and p= must be those, within this share (a CDL prints
# four digits), or the diode simulated is not the one the netlist states.
DIODE_GEOMETRY_TOLERANCE = 1e-3

SI_SUFFIXES = [  # longest first: "meg" before "m"
    ("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
    ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15),
    ("a", 1e-18),
]
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


@dataclass
class Mosfet:
    name: str
    type: str  # "nmos" | "pmos"
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float
    nf: int = 1
    m: int = 1
    params: dict = field(default_factory=dict)  # ad, as, pd, ps when given


@dataclass
class Diode:
    """A diode of the kit's: `model` one of DIODE_MODELS, `l` and `w` its drawn size (m),
    `area` and `perimeter` (m^2, m) what the netlist gives for them (None when it gives
    none; the model computes both from l and w), `m` diodes in parallel."""
    name: str
    anode: str
    cathode: str
    model: str
    l: float
    w: float
    area: float | None = None
    perimeter: float | None = None
    m: int = 1


@dataclass
class Capacitor:
    name: str
    a: str
    b: str
    value: float


@dataclass
class Resistor:
    name: str
    a: str
    b: str
    value: float


@dataclass
class Subckt:
    name: str
    pins: list[str]
    pininfo: dict[str, str]  # pin -> "I" | "O" | "B" from *.PININFO
    devices: list[Mosfet]
    capacitors: list[Capacitor]
    resistors: list[Resistor]
    source: str  # file it was read from
    diodes: list[Diode] = field(default_factory=list)

    def nets(self) -> set[str]:
        out = set(self.pins)
        for t in self.devices:
            out |= {t.d, t.g, t.s, t.b}
        for d in self.diodes:
            out |= {d.anode, d.cathode}
        return out


def parse_value(text: str, cell: str = "?") -> float:
    """SPICE number with SI suffix ("740.00n", "1.12u", "2.5meg", "3e-15")."""
    t = text.strip().strip("'\"")
    m = _NUMBER.match(t)
    if not m:
        raise IrvaError(cell, "netlist", f"cannot read the number {text!r}")
    suffix = m.group(2).lower()
    # no suffix, or a bare unit such as "F" or "ohm": a scale of 1
    scale = next((s for name, s in SI_SUFFIXES if suffix.startswith(name)), 1.0)
    value = float(m.group(1)) * scale
    if not math.isfinite(value):
        raise IrvaError(cell, "netlist", f"the number {text!r} is too large to be read")
    return value


def _logical_lines(text: str, cell: str = "?") -> list[tuple[int, str]]:
    """Join `+` continuations, drop comments; keep `*.PININFO`. -> (lineno, line)."""
    out: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.upper().startswith("*.PININFO"):
            out.append((no, line))
            continue
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        line = re.split(r"\s\$|^\$|;", line, maxsplit=1)[0].rstrip()  # `$` / `;` comments
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise IrvaError(cell, "netlist", f"line {no}: continuation with nothing before it")
            pno, prev = out[-1]
            out[-1] = (pno, prev + " " + line.lstrip()[1:])
        else:
            out.append((no, line))
    return out


def _split_params(tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    """Split `a b c w=1u l = 2u` into positional tokens and key=value params."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    pos, params = [], {}
    for tok in joined.split():
        if "=" in tok:
            k, v = tok.split("=", 1)
            params[k.lower()] = v
        else:
            pos.append(tok)
    return pos, params


# What each MOS instance parameter is, for the error that refuses a value of it: the
# channel's size must be positive, a count a positive whole number, and the junction
# geometry (ngspice's default is 0) not negative.
SIZES = {"w": "channel width", "l": "channel length"}
COUNTS = {"ng": "number of gate fingers", "nf": "number of gate fingers",
          "m": "multiplier (devices in parallel)"}
JUNCTIONS = {"ad": "drain junction area", "as": "source junction area",
             "pd": "drain junction perimeter", "ps": "source junction perimeter"}


def _size(cell: str, device: str, key: str, text: str) -> float:
    value = parse_value(text, cell)
    if not value > 0:
        raise IrvaError(cell, "netlist", f"device {device}: {key}={text}: the {SIZES[key]} "
                        "must be positive")
    return value


def _count(cell: str, device: str, key: str, text: str) -> int:
    value = parse_value(text, cell)
    if not (value > 0 and value == int(value)):
        raise IrvaError(cell, "netlist", f"device {device}: {key}={text}: the {COUNTS[key]} "
                        "must be a positive whole number")
    return int(value)


def _junction(cell: str, device: str, key: str, text: str) -> float:
    value = parse_value(text, cell)
    if value < 0:
        raise IrvaError(cell, "netlist", f"device {device}: {key}={text}: the {JUNCTIONS[key]} "
                        "must not be negative")
    return value


def _mosfet(cell: str, name: str, nodes: list[str], model: str, params: dict) -> Mosfet:
    if model.lower() not in MOS_MODELS:
        raise IrvaError(cell, "netlist", f"device {name}: unknown model {model!r} "
                        f"(known: {', '.join(sorted(MOS_MODELS))})")
    for key in SIZES:
        if key not in params:
            raise IrvaError(cell, "netlist", f"device {name}: no {key}=")
    d, g, s, b = nodes
    size = {k: _size(cell, name, k, params[k]) for k in SIZES}
    count = {k: _count(cell, name, k, params[k]) for k in COUNTS if k in params}
    if count.get("ng", count.get("nf")) != count.get("nf", count.get("ng")):
        raise IrvaError(cell, "netlist", f"device {name}: ng={params['ng']} and nf={params['nf']}: "
                        "two different numbers of gate fingers")
    geom = {k: _junction(cell, name, k, params[k]) for k in JUNCTIONS if k in params}
    return Mosfet(name=name, type=MOS_MODELS[model.lower()], d=d, g=g, s=s, b=b,
                  model=model.lower(), w=size["w"], l=size["l"],
                  nf=count.get("ng", count.get("nf", 1)), m=count.get("m", 1), params=geom)


# elements `to_spice` writes as `X<name>`, instances of the kit's subcircuits
AS_X = "MmDd"


def _spice_name(name: str) -> str:
    """The instance name ngspice reads: `to_spice` writes an `M` device and a `D` diode as
    the `X` instance of the kit's model subcircuit, `X<name>`; SPICE names are
    case-insensitive."""
    return ("x" + name if name[0] in AS_X else name).lower()


def _unique_name(cell: str, name: str, no: int, names: dict[str, tuple[str, int]]) -> None:
    """An instance name is given once in a subcircuit, as ngspice reads it."""
    key = _spice_name(name)
    if key in names:
        first, at = names[key]
        if first == name:
            same = ""
        elif (first[0] in AS_X) != (name[0] in AS_X):
            m = first if first[0] in AS_X else name
            what = "M device" if m[0] in "Mm" else "D diode"
            same = f" (ngspice reads the {what} {m} as X{m})"
        else:
            same = f" ({first} and {name} are one name to SPICE)"
        raise IrvaError(cell, "netlist", f"instance name {name} given twice: line {at} and "
                        f"line {no}{same}")
    names[key] = (name, no)


def _diode(cell: str, name: str, nodes: list[str], model: str, params: dict) -> Diode:
    """A diode of the kit's (DIODE_MODELS): l and w positive, m a positive whole number, a
    and p (when given) not negative and what the model computes from l and w."""
    if model.lower() not in DIODE_MODELS:
        raise IrvaError(cell, "netlist", f"diode {name}: unknown model {model!r} "
                        f"(known: {', '.join(sorted(DIODE_MODELS))})")
    for key in ("l", "w"):
        if key not in params:
            raise IrvaError(cell, "netlist", f"diode {name}: no {key}=")
    size = {k: parse_value(params[k], cell) for k in ("l", "w")}
    for key, value in size.items():
        if not value > 0:
            raise IrvaError(cell, "netlist", f"diode {name}: {key}={params[key]}: the diode's "
                            f"{'length' if key == 'l' else 'width'} must be positive")
    m = _count(cell, name, "m", params["m"]) if "m" in params else 1
    model_geometry = {"a": ("area", size["l"] * size["w"], "l*w"),
                      "p": ("perimeter", 2 * (size["l"] + size["w"]), "2*(l+w)")}
    given = {}
    for key, (what, computed, rule) in model_geometry.items():
        if key not in params:
            continue
        value = parse_value(params[key], cell)
        if value < 0:
            raise IrvaError(cell, "netlist", f"diode {name}: {key}={params[key]}: the diode's {what} "
                            "must not be negative")
        if abs(value - computed) > DIODE_GEOMETRY_TOLERANCE * computed:
            raise IrvaError(cell, "netlist", f"diode {name}: {key}={params[key]}: the {model} model "
                            f"computes its {what} from l and w, {rule} = {computed:.6g}, and reads no {key}=")
        given[key] = value
    anode, cathode = nodes
    return Diode(name, anode, cathode, model.lower(), size["l"], size["w"], given.get("a"),
                 given.get("p"), m)


def _element(cell: str, line: str, no: int, sub: dict) -> None:
    tokens = line.split()
    name = tokens[0]
    kind = name[0].upper()
    pos, params = _split_params(tokens[1:])
    if kind == "D" or (kind == "X" and len(pos) == 3 and pos[2].lower() in DIODE_MODELS):
        if len(pos) != 3:
            raise IrvaError(cell, "netlist", f"line {no}: {name} wants 2 nodes and a model, "
                            f"got {' '.join(pos)!r}")
        sub["diodes"].append(_diode(cell, name, pos[:2], pos[2], params))
    elif kind in "MX":
        if len(pos) != 5:
            raise IrvaError(cell, "netlist", f"line {no}: {name} wants 4 nodes and a model, "
                            f"got {' '.join(pos)!r}")
        sub["devices"].append(_mosfet(cell, name, pos[:4], pos[4], params))
    elif kind == "C":
        if len(pos) < 3:
            raise IrvaError(cell, "netlist", f"line {no}: capacitor {name} without a value")
        sub["capacitors"].append(Capacitor(name, pos[0], pos[1], parse_value(pos[2], cell)))
    elif kind == "R":
        if len(pos) < 3:
            raise IrvaError(cell, "netlist", f"line {no}: resistor {name} without a value")
        sub["resistors"].append(Resistor(name, pos[0], pos[1], parse_value(pos[2], cell)))
    else:
        raise IrvaError(cell, "netlist", f"line {no}: element {name} of a kind Irva does not read")
    _unique_name(cell, name, no, sub["names"])


def read_subckt(path: str | Path, cell: str) -> Subckt:
    """Read subcircuit `cell` from a CDL, SPICE or Magic-extracted netlist."""
    path = Path(path)
    lines = _logical_lines(read_input(path, cell, "netlist", "netlist file"), cell)
    start = _definition(cell, path, lines)
    sub = None
    for no, line in lines:
        head = line.split()[0].lower()
        if sub is None:
            if no == start:
                sub = {"pins": _ports(cell, line, no), "pininfo": {}, "devices": [], "diodes": [],
                       "capacitors": [], "resistors": [], "names": {}, "start": no}
            continue
        if line.upper().startswith("*.PININFO"):
            for item in line.split()[1:]:
                pin, _, direction = item.partition(":")
                sub["pininfo"][pin] = direction.upper()
        elif head == ".ends":
            return _finish(cell, path, sub)
        elif head == ".subckt":
            raise IrvaError(cell, "netlist", f"line {no}: .subckt inside {cell} "
                            f"(missing .ENDS after line {sub['start']})")
        elif head.startswith("."):
            continue  # .param and friends inside a cell carry nothing Irva needs
        else:
            _element(cell, line, no, sub)
    raise IrvaError(cell, "netlist", f"missing .ENDS for {cell} (opened at line {start})")


def _ports(cell: str, line: str, no: int) -> list[str]:
    """The ports of a `.subckt` line, each listed once (SPICE reads net names
    case-insensitively)."""
    pins, _ = _split_params(line.split()[2:])
    seen: dict[str, str] = {}
    for pin in pins:
        if pin.lower() in seen:
            first = seen[pin.lower()]
            same = "" if first == pin else f" ({first} and {pin} are one net to SPICE)"
            raise IrvaError(cell, "netlist", f"line {no}: port {pin} listed twice on the "
                            f".SUBCKT line{same}")
        seen[pin.lower()] = pin
    return pins


def _definitions(lines: list[tuple[int, str]]) -> list[tuple[int, str]]:
    """(line, name) of every `.subckt` of a file."""
    return [(no, line.split()[1]) for no, line in lines
            if line.split()[0].lower() == ".subckt" and len(line.split()) > 1]


def _definition(cell: str, path: Path, lines: list[tuple[int, str]]) -> int:
    """The line of the one `.subckt` of `cell`, spelt as given. SPICE reads subcircuit
    names case-insensitively, so `.SUBCKT X` and `.subckt x` define one subcircuit: a
    second definition in any spelling is refused."""
    same = [(no, name) for no, name in _definitions(lines) if name.lower() == cell.lower()]
    spellings = sorted({name for _, name in same})
    if cell not in spellings:
        other = f" (it holds {', '.join(spellings)}: give the name as the file spells it)" \
            if spellings else ""
        raise IrvaError(cell, "netlist", f"cell {cell} is not in {path.name}{other}")
    if len(same) > 1:
        where = ", ".join(f"line {no}" for no, _ in same[:-1]) + f" and line {same[-1][0]}"
        case = f" ({' and '.join(spellings)} are one name: SPICE reads subcircuit names " \
            "case-insensitively)" if len(spellings) > 1 else ""
        raise IrvaError(cell, "netlist", f"subcircuit {cell} is defined more than once in "
                        f"{path.name}: {where}{case}")
    return same[0][0]


def _finish(cell: str, path: Path, sub: dict) -> Subckt:
    for pin in sub["pininfo"]:
        if pin not in sub["pins"]:
            raise IrvaError(cell, "netlist", f"*.PININFO names {pin}, which is not a port")
    return Subckt(name=cell, pins=sub["pins"], pininfo=sub["pininfo"], devices=sub["devices"],
                  capacitors=sub["capacitors"], resistors=sub["resistors"], source=str(path),
                  diodes=sub["diodes"])


def list_subckts(path: str | Path) -> list[str]:
    return [name for _, name in _definitions(_logical_lines(Path(path).read_text(errors="replace")))]


def to_spice(sub: Subckt, diode_lib: tuple[str | Path, str] | None = None) -> str:
    """The cell as ngspice reads it: MOS devices as `X` instances of the kit's model
    subcircuits (CDL's `M` lines included), diodes as `X` instances of the kit's diode
    subcircuits with their l, w and m (the subcircuit computes area and perimeter from l and
    w), with the parasitic C and R kept. A cell with diodes needs `diode_lib`, the kit's
    diode corner file and its section: its `.lib` line comes first, so that every deck
    that includes the cell loads the diode models."""
    if sub.diodes and diode_lib is None:
        raise IrvaError(sub.name, "netlist", f"diode {sub.diodes[0].name}: the cell's diodes need the "
                        "kit's diode models (no diode corner given)")
    lines = [f"* {sub.name} for ngspice, written by Irva from {Path(sub.source).name}"]
    if sub.diodes:
        lines.append(f".lib '{diode_lib[0]}' {diode_lib[1]}")
    lines.append(f".subckt {sub.name} {' '.join(sub.pins)}")
    for t in sub.devices:
        name = t.name if t.name[0] in "Xx" else "X" + t.name
        geom = "".join(f" {k}={v:.6g}" for k, v in t.params.items())
        lines.append(f"{name} {t.d} {t.g} {t.s} {t.b} {t.model} w={t.w:.6g} l={t.l:.6g} "
                     f"ng={t.nf} m={t.m}{geom}")
    for d in sub.diodes:
        name = d.name if d.name[0] in "Xx" else "X" + d.name
        lines.append(f"{name} {d.anode} {d.cathode} {d.model} l={d.l:.6g} w={d.w:.6g} m={d.m}")
    for c in sub.capacitors:
        lines.append(f"{c.name} {c.a} {c.b} {c.value:.6g}")
    for r in sub.resistors:
        lines.append(f"{r.name} {r.a} {r.b} {r.value:.6g}")
    lines += [".ends", ""]
    return "\n".join(lines)
