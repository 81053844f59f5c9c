"""From the kit's layout: Magic extraction of a cell and Netgen LVS against its CDL.

`extract_parasitic` writes a C-only extracted netlist for simulation (`.subckt` ports in
the CDL's order, one `X ... sg13_lv_*` device per finger with ad/as/pd/ps, `C` elements);
`extract_lvs` writes a device-only netlist for `lvs`, which compares it with the CDL cell.
Each step runs its tool in a work folder beside the output and moves the result into
place only when the step succeeded; a failure raises `IrvaError` naming the cell.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from .errors import IrvaError
from .kit import Kit, open_kit
from .netlist import list_subckts
from .paths import folder_to_write

SCRIPTS = Path(__file__).parent / "layout"

_ERROR = re.compile(r"^IRVA-ERROR:\s*(.*)$", re.M)


def _work_dir(out_dir: Path, cell: str, step: str) -> Path:
    work = out_dir / f".{cell}.{step}.work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    return work


def _tool(cmd: list[str], work: Path, env: dict[str, str], cell: str, step: str,
          log: str) -> str:
    """Run a tool in `work` with no input; return its output, also kept in `work/log`."""
    try:
        proc = subprocess.run(cmd, cwd=work, env=env, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, errors="replace")
    except FileNotFoundError as e:
        raise IrvaError(cell, step, f"{cmd[0]} is not installed") from e
    out = proc.stdout + "\n" + proc.stderr
    (work / log).write_text(out)
    if proc.returncode != 0:
        raise IrvaError(cell, step, f"{cmd[0]} exited {proc.returncode}; log in {work / log}")
    return out


def _magic(kit: Kit, cell: str, script: str, out_dir: Path, out_name: str, tag: str,
           extra_env: dict[str, str] | None = None) -> Path:
    """Run a Magic script on `cell`; move its SPICE output to `out_dir/out_name`."""
    if not kit.gds.is_file():
        raise IrvaError(cell, "extract", f"the kit has no {kit.gds.name}")
    if not kit.cdl.is_file():
        raise IrvaError(cell, "extract", f"the kit has no {kit.cdl.name}")
    if not kit.magicrc.is_file():
        raise IrvaError(cell, "extract", f"the kit has no {kit.magicrc.name}")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    work = _work_dir(out_dir, cell, tag)
    partial = work / out_name
    env = kit.env()
    env.update(IRVA_GDS=str(kit.gds), IRVA_CDL=str(kit.cdl), IRVA_CELL=cell,
               IRVA_OUT=str(partial), **(extra_env or {}))
    out = _tool(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc),
                 str(SCRIPTS / script)], work, env, cell, "extract", "magic.log")
    err = _ERROR.search(out)
    if err:
        raise IrvaError(cell, "extract", f"magic: {err.group(1).strip()}")
    if "IRVA-DONE" not in out:
        raise IrvaError(cell, "extract", f"magic stopped before the end of {script}; "
                        f"log in {work / 'magic.log'}")
    if not partial.is_file() or not _has_subckt(partial, cell):
        raise IrvaError(cell, "extract", f"magic wrote no .subckt {cell}; "
                        f"log in {work / 'magic.log'}")
    final = out_dir / out_name
    os.replace(partial, final)
    shutil.rmtree(work, ignore_errors=True)
    return final


def _has_subckt(path: Path, cell: str) -> bool:
    pat = re.compile(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", re.I | re.M)
    return bool(pat.search(path.read_text(errors="replace")))


def extract_parasitic(kit: Kit, cell: str, out_dir: str | Path, coupling: bool = False) -> Path:
    """C-only extraction of `cell` from the kit's GDS -> `out_dir/<cell>.pex.spice`.

    Ports follow the CDL's order; each finger is one `X` device with ad/as/pd/ps.
    With `coupling` False (the default) the C elements are each net's capacitance to
    the substrate (area and perimeter); True adds net-to-net coupling capacitance.
    """
    return _magic(kit, cell, "extract_parasitic.tcl", Path(out_dir), f"{cell}.pex.spice",
                  "pex", {"IRVA_COUPLING": "1" if coupling else "0"})


def extract_lvs(kit: Kit, cell: str, out_dir: str | Path) -> Path:
    """Device-only extraction of `cell` for LVS -> `out_dir/<cell>.lvs.spice`."""
    return _magic(kit, cell, "extract_lvs.tcl", Path(out_dir), f"{cell}.lvs.spice", "lvs-extract")


# ---------------------------------------------------------------- LVS

_FINAL = re.compile(r"^Final result:\s*\n?\s*(.+?)\s*$", re.M)
# anywhere in a report: a mismatch, whatever the final line says
_BAD = [re.compile(p, re.I | re.M) for p in (
    r"^.*\bdo not match\b.*$", r"^.*\bproperty errors\b.*$", r"^.*failed pin matching.*$",
    r"^.*\bmismatch\b.*$", r"^.*\bunmatched\b.*$",
)]


def lvs_verdict(report: str) -> tuple[bool, str]:
    """(match, why) from a Netgen report: every `Final result` must say the circuits
    match uniquely, and nothing in the report may name a mismatch, a pin-matching
    failure or property errors (Netgen ends `Circuits match uniquely.` then
    `Property errors were found.` when only device sizes differ)."""
    finals = [m.group(1).strip().rstrip(".") for m in _FINAL.finditer(report)]
    if not finals:
        return False, "netgen gave no final result"
    for text in finals:
        if "match uniquely" not in text.lower():
            return False, text
    for pat in _BAD:
        m = pat.search(report)
        if m:
            return False, m.group(0).strip().rstrip(".")
    return True, finals[-1]


def _read_json(path: Path, cell: str) -> list[dict]:
    """Netgen's JSON result: it must be there and hold Netgen's comparison of `cell`;
    one missing, unreadable or without that comparison raises, for the check could not
    be made."""
    what = f"netgen's JSON result {path.name}"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise IrvaError(cell, "lvs", f"{what} is missing (in {path.parent})") from None
    except (OSError, UnicodeDecodeError) as e:
        raise IrvaError(cell, "lvs", f"{what} cannot be read: {e}") from None
    except ValueError as e:
        raise IrvaError(cell, "lvs", f"{what} is not JSON ({e}; in {path.parent})") from None
    if not isinstance(data, list) or not all(isinstance(entry, dict) for entry in data):
        raise IrvaError(cell, "lvs", f"{what} is not a list of comparisons (in {path.parent})")
    if not any(isinstance(entry.get("name"), list) and cell in entry["name"] for entry in data):
        raise IrvaError(cell, "lvs", f"{what} holds no comparison of {cell} (in {path.parent})")
    return data


def _fanout(side) -> dict[str, dict[str, int]]:
    """One side of a Netgen net fragment: net -> {"<class> <pin>": count}."""
    nets: dict[str, dict[str, int]] = {}
    for net, pins in side:
        counts = nets.setdefault(str(net), {})
        for dev_class, pin, count in pins:
            key = f"{dev_class} {pin}"
            counts[key] = counts.get(key, 0) + int(count)
    return nets


def _json_findings(data: list[dict], path: Path, cell: str) -> list[str]:
    """What Netgen's JSON result says differs, circuit 1 being the layout and circuit 2
    the CDL: per net of a mismatched fragment, the device pins whose count differs
    (`A1: sg13_lv_nmos gate 1 in the layout, 2 in the CDL`); per device pair, the
    properties that differ (`sg13_lv_pmos P2 w 2.24e-6 in the CDL, 1.12e-6 in the
    layout (sg13_lv_pmos 1003)`); unmatched devices; unequal net counts and pins. A
    part it cannot read raises: the check could not be made."""
    found: list[str] = []
    try:
        for entry in data:
            for fragment in entry.get("badnets") or []:
                ours, theirs = (_fanout(side) for side in fragment)
                for net in sorted(set(ours) | set(theirs)):
                    a, b = ours.get(net, {}), theirs.get(net, {})
                    for key in sorted(set(a) | set(b)):
                        if a.get(key, 0) != b.get(key, 0):
                            found.append(f"net {net}: {key} {a.get(key, 0)} in the layout, "
                                         f"{b.get(key, 0)} in the CDL")
            for pair in entry.get("properties") or []:
                (dev_l, props_l), (dev_c, props_c) = pair
                lay, ref = dict(props_l), dict(props_c)
                for prop in sorted(set(lay) | set(ref)):
                    if lay.get(prop) != ref.get(prop):
                        found.append(f"{str(dev_c).replace(':', ' ')} {prop} {ref.get(prop, 'none')} "
                                     f"in the CDL, {lay.get(prop, 'none')} in the layout "
                                     f"({str(dev_l).replace(':', ' ')})")
            for element in entry.get("badelements") or []:
                found.append(f"unmatched devices {json.dumps(element)}")
            nets = entry.get("nets")
            if nets and len(nets) == 2 and nets[0] != nets[1]:
                found.append(f"{nets[0]} nets in the layout, {nets[1]} in the CDL")
            pins = entry.get("pins")
            if pins and len(pins) == 2 and sorted(pins[0]) != sorted(pins[1]):
                found.append(f"pins {', '.join(map(str, pins[0]))} in the layout, "
                             f"{', '.join(map(str, pins[1]))} in the CDL")
    except (TypeError, ValueError, AttributeError) as e:
        raise IrvaError(cell, "lvs", f"netgen's JSON result {path.name} holds a part that "
                        f"cannot be read ({e}; in {path.parent})") from None
    return found


def lvs(kit: Kit, cell: str, layout_netlist: str | Path, out_dir: str | Path,
        cdl: str | Path | None = None) -> Path:
    """Netgen LVS of `layout_netlist` against the `cell` of the kit's CDL (or `cdl`).

    Returns `out_dir/<cell>.lvs.report` when the circuits match uniquely; raises
    `IrvaError(cell, "lvs", ...)` otherwise (the report is then left in the work folder).
    """
    layout_netlist = Path(layout_netlist).resolve()
    cdl = Path(cdl).resolve() if cdl else kit.cdl
    setup = kit.netgen_setup
    for path, what in ((layout_netlist, "layout netlist"), (cdl, "CDL"), (setup, "netgen setup")):
        if not path.is_file():
            raise IrvaError(cell, "lvs", f"no {what} {path.name}")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    work = _work_dir(out_dir, cell, "lvs")
    _tool(["netgen", "-batch", "lvs", f"{layout_netlist} {cell}", f"{cdl} {cell}",
                 str(setup), "lvs.report", "-json"], work, kit.env(), cell, "lvs", "netgen.log")
    report = work / "lvs.report"
    if not report.is_file():
        raise IrvaError(cell, "lvs", f"netgen wrote no report; log in {work / 'netgen.log'}")
    text = report.read_text(errors="replace")
    ok, why = lvs_verdict(text)
    found = _json_findings(_read_json(work / "lvs.json", cell), work / "lvs.json", cell)
    if found and ok:
        ok, why = False, "netgen's JSON result shows differences"
    if not ok:
        what = f"; netgen found: {'; '.join(found)}" if found else ""
        raise IrvaError(cell, "lvs", f"layout does not match the CDL: {why}{what} "
                        f"(report in {report})")
    final = out_dir / f"{cell}.lvs.report"
    os.replace(report, final)
    shutil.rmtree(work, ignore_errors=True)
    return final


# ---------------------------------------------------------------- CLI entry

def known_cell(kit: Kit, cell: str) -> None:
    """Refuse a cell the kit's CDL does not define, before Magic runs."""
    if not kit.cdl.is_file():
        raise IrvaError(cell, "extract", f"the kit has no {kit.cdl.name}")
    if cell not in list_subckts(kit.cdl):
        raise IrvaError(cell, "extract", f"cell {cell} is not in {kit.cdl.name}")


def main_extract(cell: str, out_dir: str | Path, kit_name: str | None = None) -> Path:
    """`irva extract CELL --out DIR`: LVS-check the cell's layout against the CDL, then
    write its parasitic netlist `DIR/<cell>.pex.spice` (also `<cell>.lvs.spice` and
    `<cell>.lvs.report`). Returns the parasitic netlist's path."""
    try:
        kit = open_kit(kit_name) if kit_name else open_kit()
    except IrvaError as e:  # name the cell the command was for
        raise IrvaError(cell, e.step, e.message) from None
    known_cell(kit, cell)
    out_dir = folder_to_write(out_dir, cell, "--out")
    lvs(kit, cell, extract_lvs(kit, cell, out_dir), out_dir)
    return extract_parasitic(kit, cell, out_dir)
