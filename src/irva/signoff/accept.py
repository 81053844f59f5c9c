"""A written library holds only the cells that meet the kit's tables.

Each kit cell of a library of every characterised cell is judged on its own by the
shipped comparison (`shipped.py`) against spec.toml's [shipped.plain] or
[shipped.extracted] bounds: the median |ours / kit - 1| of each arc class over the cell's
points and of each delay and slew table alone, leakage over the cell's states, every group
the kit ships paired with one of ours, with the kit's timing_sense. A cell that misses any
of them is left out of the library written, and the list names it with the figures that
missed; every other cell is written as it was, byte for byte.

A cell the kit does not ship (the project's own) has no table to compare with: it is
written, and the list says it was not compared. A cell without logic arcs is judged on
what the kit ships for it (`needed_classes`): a tie, a decap or a filler on its
cell_leakage_power alone (a filler's, which the kit writes 0, exactly 0), the antenna and
the bus holder on their leakage states and their pin's hidden power; their pin
capacitance is compared in the shipped report, with no bound (spec.toml sets none). The other accuracy gates (the worst
error at unseen points, timed paths, the independent check) are tests over the written
library, which fail CI when missed; `make kit` (kit_report.py) judges the kit's cells on
all of them.

    python -m irva.signoff.accept EVERY_CELL_LIB --shipped LIB --bounds plain|extracted
        --out LIBRARY --left-out LIST

Exit status 0 when the library is written (cells left out or not: the tests name them,
through UNMET.md), 2 when it cannot be judged or written (a comparison that crashed, not
one that refused a cell, included): the library an earlier run wrote is then kept.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .gates import Verdict, clean_gate, each_gate
from .liberty_check import ExprError
from .shipped import CLASSES, Pairing, compare_cell, leakage_items, leakage_pairs, table_items
from .spec import SPEC
from ..errors import IrvaError
from ..liberty import write_atomic
from ..liberty_parse import Group, LibertySyntaxError, group_span, parse

NEEDED_CLASSES = ("delay", "slew", "power")  # every combinational kit cell ships these


def needed_classes(kit_cell: Group) -> tuple[str, ...]:
    """The arc classes the kit ships for a cell, each of which must be compared: delay and
    slew where it has a timing group, power where an output has an internal_power group
    (NEEDED_CLASSES, for every combinational cell), hidden where an input or inout pin has
    one. A cell without logic arcs needs what it has: the antenna and the bus holder their
    pin's hidden power, a tie, a decap or a filler none (its leakage is its figure)."""
    out = set()
    for pin in kit_cell.sub("pin"):
        if pin.sub("timing"):
            out |= {"delay", "slew"}
        if pin.sub("internal_power"):
            out.add("hidden" if pin.attr("direction") in ("input", "inout") else "power")
    return tuple(k for k in CLASSES if k in out)


def refused(e: BaseException) -> bool:
    """Whether `e` is the shipped comparison's own refusal of a cell, not a crash: an
    IrvaError of shipped.py (a pin, a group or a table it cannot compare, a kit group no
    group of ours stands for) or an unreadable `when` or `function` (ExprError)."""
    return isinstance(e, (IrvaError, ExprError))


def compared(cell: Group, kit_cell: Group) -> tuple[list | None, tuple | None, list[str], list[str]]:
    """The shipped comparison of one cell: its table errors (None: not compared), its
    leakage (ours, the kit's) per paired state, the problems of the pairing (a kit group
    none of ours stands for, a timing_sense that differs) and notes (tables compared by
    interpolating ours at the kit's points). Any other exception is a crash, never a
    pairing problem: an IrvaError naming the cell, so that nothing is judged on it."""
    pairing, problems = Pairing([], [], []), []
    try:
        errors = compare_cell(cell, kit_cell, pairing)
        leakage = tuple(list(x) for x in zip(*[(a, b) for _, a, b in leakage_pairs(cell, kit_cell)])) or None
    except Exception as e:
        if not refused(e):
            raise IrvaError(cell.name, "accept", f"the shipped comparison crashed ({type(e).__name__}: "
                            f"{str(e).strip(chr(39))}): the cell cannot be judged") from e
        errors, leakage = None, None  # a kit group ours lacks, an unreadable `when`
        problems.append(str(e).strip("'\""))
    problems += [f"timing_sense differs: {x}" for x in pairing.sense_mismatch]
    return errors, leakage, problems, list(pairing.index_mismatch)


def shipped_items(cell: str, errors: list | None, leakage: tuple | None, problems: list[str],
                  bounds: dict, needed: tuple[str, ...] = NEEDED_CLASSES) -> dict[str, Verdict]:
    """Every gate of the shipped comparison of one cell, by name. A comparison that did
    not run, a class of `needed` (`needed_classes` of the kit's cell) the cell lacks, or no
    leakage state compared is a gate that fails. Leakage: the median over the states
    whose kit leakage is not 0, and |ours| at most spec.toml's leakage_zero where it is
    (`shipped.leakage_items`)."""
    items = {"pairing": clean_gate(problems, "shipped pairing")}
    if errors is None:
        items["shipped"] = clean_gate(["not compared"], "shipped tables")
    else:
        found = {e.arc_class for e in errors}
        missing = [k for k in needed if k not in found]
        if missing:
            items["shipped classes"] = clean_gate([f"no {k} table compared" for k in missing],
                                                  "shipped tables")
        for name, v in table_items(errors, bounds).items():
            if name not in CLASSES:  # the class over all cells: this cell's, named apart
                items[f"shipped {name}"] = v
    if not leakage or not leakage[0]:
        items["leakage"] = clean_gate(["no leakage state compared"], f"{cell} leakage")
    else:
        items.update(leakage_items(cell, *leakage, bounds))
    return items


def judge_library(library: Group, shipped: Group, bounds: dict) -> dict[str, dict[str, Verdict] | None]:
    """Per cell of `library`: its shipped gates, or None where the kit ships no such cell."""
    kit = {c.name: c for c in shipped.sub("cell")}
    out = {}
    for cell in library.sub("cell"):
        if cell.name not in kit:
            out[cell.name] = None
            continue
        errors, leakage, problems, _ = compared(cell, kit[cell.name])
        out[cell.name] = shipped_items(cell.name, errors, leakage, problems, bounds,
                                       needed_classes(kit[cell.name]))
    return out


def missed(items: dict[str, Verdict]) -> list[str]:
    """The failing gates' texts: the figures that missed."""
    return [v.text.removesuffix(": OVER") for v in items.values() if not v.passed]


def without_cells(text: str, library: Group, names: set[str]) -> str:
    """`text` with the `cell (name) { ... }` groups of `names` cut out, every other byte kept."""
    cuts = []
    for cell in library.sub("cell"):
        if cell.name not in names:
            continue
        try:
            a, b = group_span(text, cell)
        except LibertySyntaxError as e:
            raise IrvaError(cell.name, "accept", str(e)) from None
        while b < len(text) and text[b] in " \t":
            b += 1
        if text[b:b + 1] == "\n":
            b += 1
        cuts.append((a, b))
    for a, b in sorted(cuts, reverse=True):
        text = text[:a] + text[b:]
    return text


def left_out_list(verdicts: dict[str, dict[str, Verdict] | None], bounds_name: str, library: str) -> str:
    out = [c for c, items in verdicts.items() if items is not None and missed(items)]
    lines = [f"Cells left out of {library}: their shipped comparison missed spec.toml's "
             f"[shipped.{bounds_name}] bounds", ""]
    for cell in out:
        lines.append(f"{cell}:")
        lines += [f"  {m}" for m in missed(verdicts[cell])]
    if not out:
        lines.append("none")
    own = [c for c, items in verdicts.items() if items is None]
    lines += ["", "Written without a comparison (the kit ships no such cell): " + (", ".join(own) or "none")]
    return "\n".join(lines) + "\n"


def accept(every: Path, shipped: Path, bounds_name: str, out: Path, left_out: Path) -> list[str]:
    """Write `out` from `every` without the cells that miss; the list to `left_out`.
    Returns the cells left out."""
    if bounds_name not in SPEC["shipped"]:
        raise IrvaError("-", "accept", f"no bounds [shipped.{bounds_name}] in spec.toml")
    bounds = SPEC["shipped"][bounds_name]
    texts = {}
    for what, path in (("library", every), ("the kit's library", shipped)):
        try:
            texts[what] = Path(path).read_text()
        except OSError as e:
            raise IrvaError("-", "accept", f"{what} {Path(path).name} cannot be read: {e.strerror}") from None
    try:
        library, kit = parse(texts["library"]), parse(texts["the kit's library"])
    except LibertySyntaxError as e:
        raise IrvaError("-", "accept", f"a library does not parse: {e}") from None
    if not library.sub("cell"):
        raise IrvaError(library.name, "accept", f"{Path(every).name} holds no cell")
    if not kit.sub("cell"):
        raise IrvaError(kit.name, "accept", f"{Path(shipped).name} holds no cell")
    verdicts = judge_library(library, kit, bounds)
    gone = [c for c, items in verdicts.items() if items is not None and missed(items)]
    if len(gone) == len(verdicts):
        raise IrvaError(library.name, "accept", "every cell missed the kit's tables: no library to write; "
                        + "; ".join(f"{c}: {missed(verdicts[c])[0]}" for c in gone))
    Path(left_out).parent.mkdir(parents=True, exist_ok=True)
    write_atomic(Path(left_out), left_out_list(verdicts, bounds_name, Path(out).name))
    written = without_cells(texts["library"], library, set(gone))
    parse(written)  # what is written reads back
    write_atomic(Path(out), written)
    return gone


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("every", type=Path, help="the library of every characterised cell")
    p.add_argument("--shipped", type=Path, required=True, help="the kit's Liberty of the same condition")
    p.add_argument("--bounds", required=True, help="plain or extracted: spec.toml's [shipped.*] table")
    p.add_argument("--out", type=Path, required=True, help="the library of the cells that meet them")
    p.add_argument("--left-out", type=Path, required=True, help="the list of the cells left out")
    a = p.parse_args(argv)
    try:
        gone = accept(a.every, a.shipped, a.bounds, a.out, a.left_out)
    except IrvaError as e:
        print(f"irva: error: {e}", file=sys.stderr)
        return 2
    print(f"{a.out}: written; left out: {', '.join(gone) or 'none'} (list: {a.left_out})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
