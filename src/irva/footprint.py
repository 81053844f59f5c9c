"""`cell_footprint`: a name for a cell's function, derived from the function and its pins.

Cells of equal function (the same function over the same pin names) get the same name;
where the kit's footprint naming has a name for the function, the name is made by the
same rule. Each output is named on its own (see `output_footprint`); a cell with several
outputs joins their names with "_", outputs in name order.
"""
from __future__ import annotations

import itertools

import sympy
from sympy.logic.boolalg import And, Not, Or

from .logic import CellLogic

ACTIVE_LOW = "_N"  # a pin named *_N is active low (nand2b's A_N)


def cell_footprint(logic: CellLogic) -> str:
    """The footprint of the cell: its outputs' names, in output-name order, joined by "_"."""
    return "_".join(output_footprint(logic.functions[out], logic.inputs)
                    for out in sorted(logic.outputs))


def output_footprint(function: sympy.Basic, inputs: list[str]) -> str:
    """The name of one output's function over the cell's input pins.

    A name is given only when the function depends on every input pin; a pin named
    *_N is read as the complement of an active-high input. In this order:

    - one input: `buf` (follows it) or `inv`;
    - xor<n> / xnor<n>: the parity of all inputs (n >= 2), or its complement;
    - mux<2^k>: k select pins found by role (each of their 2^k states passes a
      different one of the other 2^k pins through, uninverted);
    - with h the positive-unate one of f and !f (inverting when h = !f), from the
      minimal SOP / POS of h (sympy.simplify_logic), when its terms share no pin:
      one product of n pins: and<n> / nand<n>; n single pins: or<n> / nor<n>;
      else products of sizes s1 >= s2 >= ...: a<s1><s2>...o / ...oi (a21oi, a221oi);
      else sums of those sizes: o<s1><s2>...a / ...ai (o21ai);
    - maj<n>: the non-inverting symmetric threshold function "at least (n+1)/2 of
      n inputs" for odd n >= 3.

    Inverted (*_N) inputs are named only in the and/or family, one "b" each
    (nand2b, nor2b); otherwise, and for anything not recognised, the name is
    `f<n>_<hex>`: n the number of input pins and hex the truth table over the pins
    sorted by name, the first pin the most significant bit of the row number and
    row r bit r of the number, written with 2^n / 4 hex digits (at least one).
    """
    pins = sorted(inputs)
    fallback = _fallback(function, pins)
    if {s.name for s in function.free_symbols} != set(pins):
        return fallback
    low = [p for p in pins if p.endswith(ACTIVE_LOW)]
    f = function.xreplace({sympy.Symbol(p): Not(sympy.Symbol(p)) for p in low})
    table = _truth_table(f, pins)
    name, family = _recognise(f, pins, table)
    if name is None or (low and family != "andor"):
        return fallback
    return name + "b" * len(low)


def _recognise(f: sympy.Basic, pins: list[str], table: dict) -> tuple[str | None, str | None]:
    """(name, family) of f over `pins`, f depending on every pin; (None, None) if none."""
    n = len(pins)
    if n == 1:
        return ("buf" if table[(1,)] else "inv"), "single"
    parity = {row: sum(row) % 2 for row in table}
    if table == parity:
        return f"xor{n}", "parity"
    if all(table[row] != parity[row] for row in table):
        return f"xnor{n}", "parity"
    mux = _mux(pins, table)
    if mux:
        return mux, "mux"
    h, inverting = _positive(f)
    if h is None:
        return None, None
    sop = sympy.simplify_logic(h, form="dnf", force=True)
    products = _terms(sop, Or)
    if _disjoint(products, And):
        sizes = sorted((_size(t, And) for t in products), reverse=True)
        if len(sizes) == 1:
            return ("nand" if inverting else "and") + str(n), "andor"
        if max(sizes) == 1:
            return ("nor" if inverting else "or") + str(n), "andor"
        return "a" + "".join(map(str, sizes)) + ("oi" if inverting else "o"), "aoi"
    pos = sympy.simplify_logic(h, form="cnf", force=True)
    sums = _terms(pos, And)
    if _disjoint(sums, Or):
        sizes = sorted((_size(t, Or) for t in sums), reverse=True)
        return "o" + "".join(map(str, sizes)) + ("ai" if inverting else "a"), "aoi"
    if not inverting and n % 2 == 1 and n >= 3 and \
            all(table[row] == int(sum(row) >= (n + 1) // 2) for row in table):
        return f"maj{n}", "threshold"
    return None, None


def _truth_table(f: sympy.Basic, pins: list[str]) -> dict[tuple[int, ...], int]:
    """Row (bits of `pins`, first pin first) -> value of f."""
    syms = [sympy.Symbol(p) for p in pins]
    return {bits: int(bool(f.xreplace({s: sympy.true if b else sympy.false
                                      for s, b in zip(syms, bits)})))
            for bits in itertools.product((0, 1), repeat=len(pins))}


def _fallback(f: sympy.Basic, pins: list[str]) -> str:
    n = len(pins)
    table = _truth_table(f, pins)
    number = sum(1 << r for r, bits in enumerate(sorted(table)) if table[bits])
    digits = max(1, (1 << n) // 4)
    return f"f{n}_{number:0{digits}x}"


def _mux(pins: list[str], table: dict) -> str | None:
    """mux<2^k> if k of the pins select, in each of their states, a different other pin."""
    n = len(pins)
    k = next((k for k in range(1, n) if k + 2 ** k == n), None)
    if k is None:
        return None
    for select in itertools.combinations(range(n), k):
        data = [i for i in range(n) if i not in select]
        chosen = set()
        for state in itertools.product((0, 1), repeat=k):
            rows = [row for row in table if all(row[s] == b for s, b in zip(select, state))]
            passed = [d for d in data if all(table[row] == row[d] for row in rows)]
            if len(passed) != 1 or passed[0] in chosen:
                break
            chosen.add(passed[0])
        else:
            return f"mux{2 ** k}"
    return None


def _positive(f: sympy.Basic) -> tuple[sympy.Basic | None, bool]:
    """(h, inverting): h = f or !f, whichever has a minimal SOP of uncomplemented pins."""
    for h, inverting in ((f, False), (Not(f), True)):
        sop = sympy.simplify_logic(h, form="dnf", force=True)
        if not any(isinstance(a, Not) for a in sympy.preorder_traversal(sop)):
            return h, inverting
    return None, False


def _terms(e: sympy.Basic, outer: type) -> list[sympy.Basic]:
    return list(e.args) if isinstance(e, outer) else [e]


def _size(term: sympy.Basic, inner: type) -> int:
    return len(term.args) if isinstance(term, inner) else 1


def _disjoint(terms: list[sympy.Basic], inner: type) -> bool:
    """No pin in two terms (every term a Symbol or an `inner` of Symbols)."""
    seen: set = set()
    for t in terms:
        syms = set(t.args) if isinstance(t, inner) else {t}
        if not all(isinstance(s, sympy.Symbol) for s in syms) or syms & seen:
            return False
        seen |= syms
    return True


# ---------------------------------------------------------------- cells without logic arcs

# The footprint of each kind of cell without logic arcs (arcless.ArclessCell), the kit's
# names: fillers share "fill", decaps "decap", bus holders "sighold" (the kit's signal
# holder); a tie cell is named by its constant, "tiehi" or "tielo"; an antenna cell
# "antenna" and a letter per kind of diode on its pins, n for an n+ diffusion in the
# substrate (dantenna), p for a p+ one in the n-well (dpantenna), in that order:
# "antennanp" for a pin with both.
ARCLESS_FOOTPRINTS = {"filler": "fill", "decap": "decap", "bus_hold": "sighold"}
DIODE_LETTERS = {"dantenna": "n", "dpantenna": "p"}


def arcless_footprint(kind: str, constants: dict[str, int] | None = None,
                      diode_models: list[str] | None = None) -> str:
    """The footprint of a cell without logic arcs: by its kind; a tie cell's by the
    constants of its outputs (each "hi" or "lo", in output-name order), an antenna
    cell's by the kinds of its diodes."""
    if kind == "tie":
        return "tie" + "".join("hi" if constants[o] else "lo" for o in sorted(constants))
    if kind == "antenna":
        models = set(diode_models or [])
        return "antenna" + "".join(letter for model, letter in DIODE_LETTERS.items() if model in models)
    return ARCLESS_FOOTPRINTS[kind]
