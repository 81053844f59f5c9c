"""CDL / SPICE / Magic-extracted subcircuit reader.

Reads one `.subckt` into a `Subckt`: its ports, the `*.PININFO` directions
when the CDL gives them, the MOS devices (type, d g s b, w l nf m and the
junction geometry when given) and the parasitic `C` and `R` elements.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import IrvaError

# Models the reader knows, and the channel type each one is.
MOS_MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmos",
    "sg13_hv_pmos": "pmos",
}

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

    def nets(self) -> set[str]:
        out = set(self.pins)
        for t in self.devices:
            out |= {t.d, t.g, t.s, t.b}
        return out


def parse_value(text: str, cell: str = "?") -> float:
    """SPICE number with SI suffix ("740.00n", "1.12u", "2.5meg", "3e-15")."""
    t = text.strip().strip("'\"")
    m = _NUMBER.match(t)
    if not m:
        raise IrvaError(cell, "netlist", f"cannot read the number {text!r}")
    value, suffix = float(m.group(1)), m.group(2).lower()
    for name, scale in SI_SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    return value  # no suffix, or a bare unit such as "F" or "ohm"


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


def _mosfet(cell: str, name: str, nodes: list[str], model: str, params: dict) -> Mosfet:
    if model.lower() not in MOS_MODELS:
        raise IrvaError(cell, "netlist", f"device {name}: unknown model {model!r} "
                        f"(known: {', '.join(sorted(MOS_MODELS))})")
    for key in ("w", "l"):
        if key not in params:
            raise IrvaError(cell, "netlist", f"device {name}: no {key}=")
    d, g, s, b = nodes
    geom = {k: parse_value(params[k], cell) for k in ("ad", "as", "pd", "ps") if k in params}
    nf = params.get("ng", params.get("nf", "1"))
    return Mosfet(name=name, type=MOS_MODELS[model.lower()], d=d, g=g, s=s, b=b,
                  model=model.lower(), w=parse_value(params["w"], cell),
                  l=parse_value(params["l"], cell), nf=int(round(parse_value(nf, cell))),
                  m=int(round(parse_value(params.get("m", "1"), cell))), params=geom)


def _element(cell: str, line: str, no: int, sub: dict) -> None:
    tokens = line.split()
    name = tokens[0]
    kind = name[0].upper()
    pos, params = _split_params(tokens[1:])
    if kind in "MX":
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


def read_subckt(path: str | Path, cell: str) -> Subckt:
    """Read subcircuit `cell` from a CDL, SPICE or Magic-extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise IrvaError(cell, "netlist", f"no netlist file {path}")
    lines = _logical_lines(path.read_text(errors="replace"), cell)
    sub = None
    for no, line in lines:
        head = line.split()[0].lower()
        if sub is None:
            if head == ".subckt" and len(line.split()) > 1 and line.split()[1] == cell:
                pins, _ = _split_params(line.split()[2:])
                sub = {"pins": pins, "pininfo": {}, "devices": [], "capacitors": [],
                       "resistors": [], "start": no}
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
    if sub is None:
        raise IrvaError(cell, "netlist", f"cell {cell} is not in {path.name}")
    raise IrvaError(cell, "netlist", f"missing .ENDS for {cell} (opened at line {sub['start']})")


def _finish(cell: str, path: Path, sub: dict) -> Subckt:
    if not sub["devices"]:
        raise IrvaError(cell, "netlist", "no transistors in the cell")
    for pin in sub["pininfo"]:
        if pin not in sub["pins"]:
            raise IrvaError(cell, "netlist", f"*.PININFO names {pin}, which is not a port")
    return Subckt(name=cell, pins=sub["pins"], pininfo=sub["pininfo"], devices=sub["devices"],
                  capacitors=sub["capacitors"], resistors=sub["resistors"], source=str(path))


def list_subckts(path: str | Path) -> list[str]:
    return [line.split()[1] for _, line in _logical_lines(Path(path).read_text(errors="replace"))
            if line.split()[0].lower() == ".subckt"]


def to_spice(sub: Subckt) -> str:
    """The cell as ngspice reads it: MOS devices as `X` instances of the kit's model
    subcircuits (CDL's `M` lines included), with the parasitic C and R kept."""
    lines = [f"* {sub.name} for ngspice, written by Irva from {Path(sub.source).name}",
             f".subckt {sub.name} {' '.join(sub.pins)}"]
    for t in sub.devices:
        name = t.name if t.name[0] in "Xx" else "X" + t.name
        geom = "".join(f" {k}={v:.6g}" for k, v in t.params.items())
        lines.append(f"{name} {t.d} {t.g} {t.s} {t.b} {t.model} w={t.w:.6g} l={t.l:.6g} "
                     f"ng={t.nf} m={t.m}{geom}")
    for c in sub.capacitors:
        lines.append(f"{c.name} {c.a} {c.b} {c.value:.6g}")
    for r in sub.resistors:
        lines.append(f"{r.name} {r.a} {r.b} {r.value:.6g}")
    lines += [".ends", ""]
    return "\n".join(lines)
