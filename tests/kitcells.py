"""The kit's cells as the tests sort them: the kit, its shipped typ library, and what
that library says each cell is (a module the tests share, not a test)."""
from __future__ import annotations

from functools import lru_cache

from irva.kit import corner, open_kit
from irva.liberty_parse import parse

SEQUENTIAL_GROUPS = {"ff", "latch", "statetable"}


@lru_cache(maxsize=None)
def kit():
    return open_kit()


@lru_cache(maxsize=None)
def shipped_cells() -> dict:
    lib = parse(kit().shipped_liberty(corner("tt", 1.2, 25)).read_text())
    return {c.name: c for c in lib.sub("cell")}


def kind(cell: str) -> str:
    """What the shipped library says a cell is."""
    g = shipped_cells()[cell]
    pins = g.sub("pin")
    if {x.type for x in g.groups} & SEQUENTIAL_GROUPS:
        return "sequential"
    if any(p.attr("three_state") for p in pins):
        return "tristate"
    ins = [p for p in pins if p.attr("direction") == "input"]
    outs = [p for p in pins if p.attr("direction") == "output"]
    if ins and outs and all(p.attr("function") for p in outs):
        return "combinational"
    return "no logic"
