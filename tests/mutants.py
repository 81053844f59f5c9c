"""Mutated copies of a cell's CDL text, each changed in one place: a device line dropped,
a line duplicated, a terminal's net renamed, a w/l/m/ng value garbled, or a token garbled
(a terminal dropped or added, the model swapped, the .SUBCKT or .ENDS line broken). Drawn
from a seeded random.Random, so a seed and a count give the same mutants every time
(a module the tests share, not a test)."""
from __future__ import annotations

import random
import re
from dataclasses import dataclass

KINDS = ("drop_device", "duplicate_line", "rename_net", "garble_number", "garble_token")

NEW_NET = "new_net"  # a net no kit cell has
EXTRA_PORT = "EXTRA"  # a port no kit cell has
SCALES = (0.5, 2.0, 10.0, 0.1, 1e3, 1e-3)
# text that is no number, or none a float holds (1e999)
NOT_NUMBERS = ("abc", "1.2.3u", "1e999", "", "u1", "--740n", "nan", "0x1p3")
NUMBER_GARBLES = ("scale", "negate", "zero", "not_a_number", "drop_suffix")
TOKEN_GARBLES = ("drop_terminal", "add_terminal", "swap_model", "break_subckt", "break_ends")
PARAM = re.compile(r"^(w|l|m|ng)=(.*)$", re.I)
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
SWAPPED_MODEL = {"sg13_lv_nmos": "sg13_lv_pmos", "sg13_lv_pmos": "sg13_lv_nmos"}


@dataclass(frozen=True)
class Mutant:
    number: int
    cell: str
    kind: str
    change: str  # what was changed, in words
    text: str  # the mutated cell alone: .SUBCKT to .ENDS

    @property
    def name(self) -> str:
        return f"{self.number:03d}_{self.cell}_{self.kind}"


def cell_text(cdl: str, cell: str) -> str:
    """The lines of `cell` in a CDL text, its .SUBCKT line to its .ENDS line."""
    lines = cdl.splitlines()
    start = next(k for k, ln in enumerate(lines)
                 if ln.split()[:2] and ln.split()[0].upper() == ".SUBCKT" and ln.split()[1:2] == [cell])
    end = next(k for k in range(start, len(lines)) if lines[k].split()[:1] == [".ENDS"])
    return "\n".join(lines[start:end + 1]) + "\n"


def is_device(line: str) -> bool:
    return line[:1] in "Mm"


def device_lines(lines: list[str]) -> list[int]:
    return [k for k, ln in enumerate(lines) if is_device(ln)]


def nets(lines: list[str]) -> list[str]:
    """Every net of the cell: its ports and its devices' terminals, in order of appearance."""
    found = lines[0].split()[2:]
    for k in device_lines(lines):
        found += lines[k].split()[1:5]
    return list(dict.fromkeys(found))


def drop_device(lines: list[str], rng: random.Random) -> tuple[list[str], str]:
    k = rng.choice(device_lines(lines))
    return lines[:k] + lines[k + 1:], f"device line {lines[k]!r} dropped"


def duplicate_line(lines: list[str], rng: random.Random) -> tuple[list[str], str]:
    k = rng.randrange(len(lines))
    return lines[:k + 1] + lines[k:], f"line {lines[k]!r} duplicated"


def rename_net(lines: list[str], rng: random.Random) -> tuple[list[str], str]:
    """One terminal of one device moved to another net of the cell or to a new net."""
    k = rng.choice(device_lines(lines))
    tokens = lines[k].split()
    t = rng.randrange(1, 5)
    others = [n for n in nets(lines) if n != tokens[t]]
    new = rng.choice(others) if rng.random() < 0.5 else NEW_NET
    old, tokens[t] = tokens[t], new
    terminal = "dgsb"[t - 1]
    return _replace(lines, k, " ".join(tokens)), f"{tokens[0]} {terminal} {old} -> {new}"


def has_suffix(value: str) -> bool:
    """Whether a number is written with an SI suffix ("740.00n")."""
    m = VALUE.match(value)
    return bool(m and m.group(2))


def garble_number(lines: list[str], rng: random.Random) -> tuple[list[str], str]:
    """One w, l, m or ng value of one device scaled, negated, zeroed, replaced by text
    that is not a number, or stripped of its SI suffix."""
    how = rng.choice(NUMBER_GARBLES)
    choices = [(k, t) for k in device_lines(lines) for t, tok in enumerate(lines[k].split())
               if PARAM.match(tok) and (how != "drop_suffix" or has_suffix(PARAM.match(tok).group(2)))]
    k, t = rng.choice(choices)
    tokens = lines[k].split()
    key, value = PARAM.match(tokens[t]).groups()
    number, suffix = VALUE.match(value).groups()
    if how == "scale":
        new = f"{float(number) * rng.choice(SCALES):g}{suffix}"
    elif how == "negate":
        new = f"-{value}"
    elif how == "zero":
        new = "0"
    elif how == "not_a_number":
        new = rng.choice(NOT_NUMBERS)
    else:
        new = number
    tokens[t] = f"{key}={new}"
    return _replace(lines, k, " ".join(tokens)), f"{tokens[0]} {key}={value} -> {key}={new} ({how})"


def garble_token(lines: list[str], rng: random.Random) -> tuple[list[str], str]:
    how = rng.choice(TOKEN_GARBLES)
    if how == "break_subckt":
        return _break_subckt(lines, rng)
    if how == "break_ends":
        return _break_ends(lines, rng)
    k = rng.choice(device_lines(lines))
    tokens = lines[k].split()
    if how == "drop_terminal":
        t = rng.randrange(1, 5)
        change = f"{tokens[0]} terminal {tokens[t]} dropped"
        del tokens[t]
    elif how == "add_terminal":
        t = rng.randrange(1, 6)
        net = rng.choice(nets(lines) + [NEW_NET])
        tokens.insert(t, net)
        change = f"{tokens[0]} terminal {net} added at {t}"
    else:
        model = tokens[5]
        tokens[5] = SWAPPED_MODEL.get(model.lower(), model + "x")
        change = f"{tokens[0]} model {model} -> {tokens[5]}"
    return _replace(lines, k, " ".join(tokens)), change


def _break_subckt(lines: list[str], rng: random.Random) -> tuple[list[str], str]:
    tokens = lines[0].split()
    how = rng.choice(("drop_port", "repeat_port", "add_port", "misspell", "drop_name", "lower_case"))
    if how == "drop_port":
        t = rng.randrange(2, len(tokens))
        del tokens[t]
    elif how == "repeat_port":
        t = rng.randrange(2, len(tokens))
        tokens.insert(rng.randrange(2, len(tokens) + 1), tokens[t])
    elif how == "add_port":
        tokens.insert(rng.randrange(2, len(tokens) + 1), EXTRA_PORT)
    elif how == "misspell":
        tokens[0] = ".SUBCK"
    elif how == "drop_name":
        del tokens[1]
    else:
        tokens[0] = ".subckt"
    new = " ".join(tokens)
    return _replace(lines, 0, new), f".SUBCKT line {lines[0]!r} -> {new!r} ({how})"


def _break_ends(lines: list[str], rng: random.Random) -> tuple[list[str], str]:
    how = rng.choice(("drop", "misspell", "lower_case"))
    if how == "drop":
        return lines[:-1], ".ENDS line dropped"
    new = ".END" if how == "misspell" else ".ends"
    return lines[:-1] + [new], f".ENDS line -> {new!r}"


def _replace(lines: list[str], k: int, line: str) -> list[str]:
    return lines[:k] + [line] + lines[k + 1:]


MUTATIONS = {"drop_device": drop_device, "duplicate_line": duplicate_line, "rename_net": rename_net,
             "garble_number": garble_number, "garble_token": garble_token}


def mutants(texts: dict[str, str], count: int, seed: int) -> list[Mutant]:
    """`count` mutants of the cells `texts` (cell -> its CDL text), the kinds in turn (an
    equal share each), the cell and the change drawn from random.Random(seed)."""
    rng = random.Random(seed)
    cells = sorted(texts)
    out = []
    for n in range(count):
        kind = KINDS[n % len(KINDS)]
        cell = rng.choice(cells)
        lines, change = MUTATIONS[kind](texts[cell].splitlines(), rng)
        out.append(Mutant(n, cell, kind, change, "\n".join(lines) + "\n"))
    return out
