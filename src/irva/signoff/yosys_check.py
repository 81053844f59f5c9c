"""Sign-off check: Yosys maps a design onto a Liberty library alone and proves it.

`map_and_prove` runs `yosys/map.tcl` (in the repository root): it reads the
library, synthesises the RTL, maps it with `abc -liberty` so that only library
cells remain, writes the mapped netlist, then (`yosys/prove.tcl`) proves the
netlist equivalent to the RTL with a miter and a SAT proof, the cells being
modelled by the `function` attributes of the library. `prove` runs the proof
alone on a given netlist. A failed step raises `IrvaError(top, "yosys", ...)`.
`report` writes the results of several designs as text (reports/yosys.txt).
"""
from __future__ import annotations

import json
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

from ..errors import IrvaError
from ..liberty import on_kit_grid
from ..liberty_parse import LibertySyntaxError, parse
from .gates import Verdict, clean_gate, each_gate

SCRIPTS = Path(__file__).resolve().parents[3] / "yosys"

PROOF_METHOD = ("miter -equiv -flatten -make_assert (RTL vs. mapped netlist, cells "
                "modelled by their Liberty functions); sat -verify -prove-asserts -enable_undef")

_SAT_OK = "SAT proof finished - no model found: SUCCESS!"
_DONE = "IRVA: EQUIVALENT"


def library_cells(liberty: Path) -> set[str]:
    return set(library_areas(liberty))


def library_areas(liberty: Path) -> dict[str, float]:
    """Cell name -> `area` of every cell of a Liberty file."""
    lib = parse(Path(liberty).read_text())
    return {c.name: float(c.attr("area", "0")) for c in lib.groups if c.type == "cell"}


def abc_view(liberty: Path, out_dir: Path) -> Path:
    """The library ABC maps with: every table at its template's points alone
    (liberty.on_kit_grid), the values Irva wrote there; ABC's Liberty reader asserts
    that a table's own index is as long as its template's, and a refined one is longer."""
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"abc_{Path(liberty).name}"
    try:
        text = on_kit_grid(Path(liberty).read_text())
    except (IrvaError, LibertySyntaxError) as e:
        raise IrvaError(Path(liberty).name, "yosys", f"no view of it on the kit's grid for ABC: {e}") from e
    path.write_text(text)
    return path


# the kit's tie cells and their outputs, as `hilomap` takes them (map.tcl's IRVA_TIES)
TIES = ("sg13g2_tiehi", "L_HI", "sg13g2_tielo", "L_LO")


def map_and_prove(liberty: Path, rtl: Path, top: str, out_dir: Path,
                  ties: tuple[str, str, str, str] | None = None) -> dict:
    """Map `top` from `rtl` onto `liberty` and prove the result equivalent, the cells
    modelled by the same library's functions. With `ties` (TIES: the high cell and its
    pin, the low cell and its pin), `hilomap` drives every constant of the mapped
    netlist from a tie cell of the library, which must hold both.
    Returns cells used with counts, the proof result and any warning lines.
    """
    liberty, rtl, out_dir = _abs(liberty), _abs(rtl), _abs(out_dir)
    if ties is not None:
        cells = library_cells(liberty)
        lacking = [c for c in ties[::2] if c not in cells]
        if lacking:
            raise IrvaError(top, "yosys", f"no tie cell {', '.join(lacking)} in {liberty.name}: the constants "
                            "cannot be mapped")
    abc_liberty = abc_view(liberty, out_dir)
    text = _run("map.tcl", top, out_dir, [liberty, rtl, abc_liberty],
                IRVA_LIB=liberty, IRVA_ABC_LIB=abc_liberty, IRVA_RTL=rtl,
                IRVA_TOP=top, IRVA_OUT=out_dir, IRVA_TIES=" ".join(ties or ()))
    netlist = json.loads((out_dir / "mapped.json").read_text())
    cells = Counter(c["type"] for c in netlist["modules"][top]["cells"].values())
    areas = library_areas(liberty)
    foreign = sorted(set(cells) - set(areas))
    if foreign:
        raise IrvaError(top, "yosys", f"mapped netlist uses cells not in the library: {foreign}")
    return {
        "top": top,
        "cells": dict(sorted(cells.items())),
        "cell_count": sum(cells.values()),
        "area": sum(areas[c] * n for c, n in cells.items()),
        "proof": "pass",
        "proof_method": PROOF_METHOD,
        "warnings": _lines(text, r"^Warning:"),
        "abc_warnings": _lines(text, r"^ABC: Warnings?:"),
        "netlist": out_dir / "mapped.v",
        "log": out_dir / "yosys.log",
    }


def prove(liberty: Path, rtl: Path, top: str, netlist: Path, out_dir: Path) -> dict:
    """Prove an existing gate-level `netlist` of `top` equivalent to `rtl`."""
    liberty, rtl, netlist, out_dir = _abs(liberty), _abs(rtl), _abs(netlist), _abs(out_dir)
    text = _run("prove.tcl", top, out_dir, [liberty, rtl, netlist],
                IRVA_LIB=liberty, IRVA_RTL=rtl, IRVA_TOP=top, IRVA_NETLIST=netlist)
    return {"top": top, "proof": "pass", "proof_method": PROOF_METHOD,
            "warnings": _lines(text, r"^Warning:"), "log": out_dir / "yosys.log"}


def report(results: dict[str, dict | IrvaError], liberty: Path) -> str:
    """Text report of `map_and_prove` results (or the error it raised) per design."""
    cells = sorted(library_cells(liberty))
    lines = [f"Irva Yosys check: designs mapped onto {Path(liberty).name} alone "
             "(abc -liberty on its tables at the template points, yosys/abc.script), proven equal to their RTL",
             f"library: {len(cells)} cells: {', '.join(cells)}",
             f"proof: {PROOF_METHOD}", "",
             f"{'design':8s} {'cells':>5s} {'area':>9s}  proof"]
    for top, r in results.items():
        if isinstance(r, IrvaError):
            lines.append(f"{top:8s} {'-':>5s} {'-':>9s}  FAIL: {_no_path(r.message)}")
        else:
            lines.append(f"{top:8s} {r['cell_count']:5d} {r['area']:9.4f}  {r['proof']}")
    chosen = set()
    for top, r in results.items():
        if isinstance(r, IrvaError):
            continue
        chosen |= set(r["cells"])
        lines += ["", f"{top}: cells ABC chose"]
        lines += [f"  {c:18s} {n:4d}" for c, n in sorted(r["cells"].items(), key=lambda x: (-x[1], x[0]))]
    lines += ["", "library cells ABC chose in no design: "
              + (", ".join(c for c in cells if c not in chosen) or "none")]
    return "\n".join(lines) + "\n"


def problems(result: dict | IrvaError, cells: set[str]) -> list[str]:
    """What is wrong with one design's `map_and_prove` result: the error it raised, a
    failed proof, no cell at all, a warning, a cell outside `cells`."""
    if isinstance(result, IrvaError):
        return [_no_path(result.message)]
    return ([] if result["proof"] == "pass" else [f"proof {result['proof']}"]) \
        + ([] if result["cell_count"] > 0 else ["no cell mapped"]) + result["warnings"] \
        + [f"cell {c} outside the expected ones" for c in sorted(set(result["cells"]) - set(cells))]


def designs_verdict(results: dict[str, dict | IrvaError], cells: set[str]) -> Verdict:
    """Every design mapped onto `cells` alone, proven, with no warning."""
    return each_gate({top: clean_gate(problems(r, cells), top) for top, r in results.items()},
                     "Yosys designs")


def _no_path(message: str) -> str:
    return re.sub(r"\s*\(log: [^)]*\)", "", message)


def _abs(p) -> Path:
    return Path(p).resolve()


def _run(script: str, top: str, out_dir: Path, inputs: list[Path], **env_vars) -> str:
    """Run one Yosys Tcl script in `out_dir`; return its log, or raise on failure."""
    script_path = SCRIPTS / script
    for p in [script_path, *inputs]:
        if not p.is_file():
            raise IrvaError(top, "yosys", f"missing file {p}")
    out_dir.mkdir(parents=True, exist_ok=True)
    log = out_dir / "yosys.log"
    # abc can hang with a long TMPDIR, so keep its temporary files short-pathed.
    env = dict(os.environ, TMPDIR="/tmp", **{k: str(v) for k, v in env_vars.items()})
    try:
        proc = subprocess.run(["yosys", "-q", "-l", str(log), "-c", str(script_path)],
                              cwd=out_dir, env=env, capture_output=True, text=True)
    except FileNotFoundError as e:
        raise IrvaError(top, "yosys", "yosys is not installed") from e
    text = (log.read_text() if log.exists() else "") + "\n" + proc.stdout + "\n" + proc.stderr
    if proc.returncode != 0:
        raise IrvaError(top, "yosys", _failure(text, proc.returncode, log))
    if _SAT_OK not in text or _DONE not in text:
        raise IrvaError(top, "yosys", f"yosys exited 0 but the proof did not report success (log: {log})")
    return text


def _lines(text: str, pattern: str) -> list[str]:
    rx = re.compile(pattern)
    return sorted({ln.strip() for ln in text.splitlines() if rx.match(ln)})


def _failure(text: str, rc: int, log: Path) -> str:
    if "proof did fail" in text or "model found: FAIL" in text:
        return f"mapped netlist is NOT equivalent to the RTL (SAT found a counterexample; log: {log})"
    if "Assertion failed: selection is not empty" in text:
        return f"cells outside the library remain after mapping (log: {log})"
    errors = [ln.strip() for ln in text.splitlines() if ln.startswith("ERROR:")]
    return f"yosys exited {rc}: {errors[0] if errors else text.strip()[-300:]} (log: {log})"
