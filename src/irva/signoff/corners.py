"""The libraries of every condition, each against the kit's library of the same condition.

A condition is a row of spec.toml's [conditions] (MOS corner, supply, temperature), named by
its tag in the library's file name (`irva_ss_1p08V_125C.lib`, `irva_sample_ss_1p08V_125C.lib`).
For each library:

- it reads strictly (liberty_check) and in OpenSTA, at its condition's supply and temperature;
- where the kit ships a library at the condition, each of its kit cells' shipped comparison
  against it (accept.judge_library: each arc class's median |ours / kit - 1| over the cell's
  points and each delay and slew table's alone, leakage over the cell's states, within
  spec.toml's [shipped.plain] bounds);
- where the kit ships none (sf, fs), each cell's tables against Irva's tt library at the
  same supply and temperature, median ratio per table class, stated with no bound (no
  reference holds one);
- chains timed by OpenSTA on the library against ngspice at the condition
  (pathcheck.check_chain, spec.toml's [path] tolerance).

    python -m irva.signoff.corners LIBRARY... --tt LIBRARY [--chain chain5 ...] --runs DIR
        --out REPORT

Exit status 0 when every verdict passes, 1 when one misses (the report names it), 2 when
a library cannot be judged (the report is then not written).
"""
from __future__ import annotations

import argparse
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import accept, sta
from .gates import Verdict, clean_gate, each_gate
from .liberty_check import check_file
from .pathcheck import CHAINS, Chain, check_chain
from .shipped import CLASSES
from .spec import SPEC
from ..errors import IrvaError
from ..kit import Corner, corner as make_corner, open_kit
from ..liberty import write_atomic
from ..liberty_parse import Group, floats, parse, table_values

CONDITIONS = SPEC["conditions"]
BOUNDS = SPEC["shipped"]["plain"]
TT = "tt_1p20V_25C"
TABLE_CLASSES = {"rise_transition": "rise", "fall_transition": "fall", "cell_rise": "rise",
                 "cell_fall": "fall"}


@dataclass
class ConditionLibrary:
    tag: str
    path: Path
    library: Group

    @property
    def corner(self) -> Corner:
        c = CONDITIONS[self.tag]
        return make_corner(c["process"], c["vdd"], c["temp"])

    @property
    def shipped(self) -> Path | None:
        name = CONDITIONS[self.tag].get("shipped")
        return open_kit().stdcell / "lib" / name if name else None


def condition_tag(path: Path) -> str:
    """The condition a library is at, from its file name: `irva[_<set>]_<tag>.lib`."""
    found = [t for t in CONDITIONS if re.fullmatch(rf"irva(?:_\w+?)?_{re.escape(t)}", path.stem)]
    if len(found) != 1:
        raise IrvaError("-", "corners", f"{path.name}: its name holds no condition of spec.toml's "
                        f"[conditions] ({', '.join(CONDITIONS)})")
    return found[0]


def read_condition_library(path: Path) -> ConditionLibrary:
    """The library, its tag, and its nom_voltage and nom_temperature checked against the tag's."""
    tag = condition_tag(path)
    try:
        lib = parse(path.read_text())
    except OSError as e:
        raise IrvaError("-", "corners", f"{path.name} cannot be read: {e.strerror}") from None
    c = CONDITIONS[tag]
    said = (lib.attr("nom_voltage"), lib.attr("nom_temperature"))
    try:
        nominal = tuple(float(x) for x in said)
    except (TypeError, ValueError):
        raise IrvaError(lib.name, "corners", f"{path.name}: nom_voltage and nom_temperature "
                        f"{said} are not numbers") from None
    if nominal != (c["vdd"], c["temp"]):
        raise IrvaError(lib.name, "corners", f"{path.name}: nom_voltage {nominal[0]:g} V and "
                        f"nom_temperature {nominal[1]:g} C are not its condition {tag}'s")
    return ConditionLibrary(tag, path, lib)


def read_verdict(cl: ConditionLibrary) -> Verdict:
    """The library strictly clean and read by OpenSTA without a warning."""
    problems = [f"liberty_check: {p}" for p in check_file(cl.path)]
    problems += [f"OpenSTA: {p}" for p in sta.read_check_each([cl.path])[cl.path]]
    return clean_gate(problems, f"{cl.tag} read")


def judge_shipped(cl: ConditionLibrary, kit: Group) -> dict[str, dict[str, Verdict] | None]:
    """Each cell's shipped gates against the kit's library of the condition (None: a cell
    the kit does not ship)."""
    return accept.judge_library(cl.library, kit, BOUNDS)


def conditions_verdict(judged: dict[str, dict[str, dict[str, Verdict] | None]]) -> Verdict:
    """Every gate of every kit cell at every condition: {tag: {cell: {gate: Verdict}}}.
    A condition with no kit cell judged fails (nothing was compared)."""
    items = {}
    for tag, cells in judged.items():
        mine = {cell: each_gate(gates, f"{tag} {cell}") for cell, gates in cells.items() if gates is not None}
        items[tag] = each_gate(mine, tag) if mine else clean_gate(["no kit cell compared"], tag)
    return each_gate(items, "conditions")


def skew_ratios(cl: ConditionLibrary, tt: Group) -> dict[tuple[str, str], float]:
    """Per cell and table class (cell_rise ... fall_transition): the median over every
    point of every arc of ours / Irva's tt library's. The arcs are paired in the order
    each library writes them, which must agree (pin, related_pin, when)."""
    out = {}
    typ = {c.name: c for c in tt.sub("cell")}
    for cell in cl.library.sub("cell"):
        if cell.name not in typ:
            raise IrvaError(cell.name, "corners", f"not in the tt library {tt.name}")
        for pin in cell.sub("pin"):
            mine, theirs = pin.sub("timing"), typ[cell.name].one("pin", pin.name).sub("timing")
            keys = [(g.attr("related_pin"), g.attr("when")) for g in mine]
            if keys != [(g.attr("related_pin"), g.attr("when")) for g in theirs]:
                raise IrvaError(cell.name, "corners", f"pin {pin.name}: its arcs differ from the tt library's")
            for table in TABLE_CLASSES:
                ratios = [np.divide(*common_points(a.one(table), b.one(table)))
                          for a, b in zip(mine, theirs) if a.sub(table)]
                if ratios:
                    out[(cell.name, table)] = float(np.median(np.concatenate([r.ravel() for r in ratios])))
    return out


def common_points(a: Group, b: Group, step: str = "corners") -> tuple[np.ndarray, np.ndarray]:
    """Two tables' values at the index points both hold (each refined index holds the
    kit's template points, and refinement adds its own elsewhere at each condition), as
    [index_1, index_2] arrays; a table without index_2 (hidden power) is one column."""
    axes, shapes = [], ([], [])
    for k in (1, 2):
        ia, ib = (floats(t.cattr(f"index_{k}")[0]) if t.cattr(f"index_{k}") else [0.0] for t in (a, b))
        both = sorted(set(ia) & set(ib))
        if not both:
            raise IrvaError("-", step, f"{a.type}: index_{k} of the two tables share no point")
        axes.append(([ia.index(v) for v in both], [ib.index(v) for v in both]))
        shapes[0].append(len(ia))
        shapes[1].append(len(ib))
    va = np.asarray(table_values(a), float).reshape(shapes[0])
    vb = np.asarray(table_values(b), float).reshape(shapes[1])
    return va[np.ix_(axes[0][0], axes[1][0])], vb[np.ix_(axes[0][1], axes[1][1])]


def condition_cost(cl: ConditionLibrary, cell_runs: Path) -> tuple[float, int]:
    """(CPU s, table points) of characterising every cell of the library at its condition,
    summed from each cell's record (`<runs>/<cell>__<tag>/cell.json`: user + sys of irva
    and all it started). A cell without its record is an error: the cost is not known."""
    import json

    cpu, points = 0.0, 0
    for cell in cl.library.sub("cell"):
        record = cell_runs / f"{cell.name}__{cl.tag}" / "cell.json"
        try:
            data = json.loads(record.read_text())
            cpu, points = cpu + float(data["cpu_seconds"]), points + int(data["table_points"])
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise IrvaError(cell.name, "corners", f"no cost record {record} ({type(e).__name__})") from None
    return cpu, points


def cost_lines(costs: dict[str, tuple[float, int]]) -> list[str]:
    """CPU s and table points per condition, and CPU s per point against tt's."""
    base = costs[TT][0] / costs[TT][1] if TT in costs else None
    lines = ["Cost of characterising each library (cell.json of each cell: user + sys CPU s of irva "
             "and all it started; table points: values of its timing and power tables):",
             f"  {'condition':<16}{'CPU s':>10}{'points':>9}{'CPU ms/point':>14}{'vs tt':>8}"]
    for tag, (cpu, points) in costs.items():
        per = cpu / points
        lines.append(f"  {tag:<16}{cpu:10.0f}{points:9d}{per * 1e3:14.1f}"
                     + (f"{per / base:8.2f}" if base else f"{'-':>8}"))
    return lines + [""]


def report(tags: list[str], judged: dict, reads: dict[str, Verdict], skews: dict, chains: dict,
           verdict: Verdict, command: str, made_at: str, costs: dict | None = None) -> str:
    lines = [f"Irva's libraries at every condition against the kit's library of each: made by "
             f"`{command}` at commit {made_at}", "",
             "Bounds (spec.toml [shipped.plain]): median |ours / kit - 1| per cell and arc class "
             + ", ".join(f"{k} {BOUNDS[k] * 100:g} %" for k in (*CLASSES, "leakage"))
             + "; each delay and slew table alone as its class. Chains: OpenSTA on the library "
             f"against ngspice at the condition, within {SPEC['path']['tolerance'] * 100:g} % per edge.", ""]
    if costs:
        lines += cost_lines(costs)
    for tag in tags:
        c = CONDITIONS[tag]
        lines.append(f"== {tag}: {c['process']} {c['vdd']:.2f} V {c['temp']:g} C, "
                     + (f"against {c['shipped']}" if c.get("shipped") else "the kit ships no library here"))
        lines += [f"  {reads[key].text}" for key in (tag, f"{tag} Yosys") if key in reads]
        if tag in judged:
            lines.append(f"  {'cell':<18}" + "".join(f"{k:>9}" for k in (*CLASSES, "leakage")) + "  verdict")
            for cell, gates in judged[tag].items():
                if gates is None:
                    lines.append(f"  {cell:<18} not compared: the kit ships no such cell")
                    continue
                row = []
                for k in (*CLASSES, "leakage"):
                    g = gates.get("leakage" if k == "leakage" else f"shipped {cell} {k}")
                    row.append(f"{g.figure * 100:8.2f}%" if g is not None else f"{'-':>9}")
                ok = all(v.passed for v in gates.values())
                lines.append(f"  {cell:<18}" + "".join(row) + ("  ok" if ok else "  MISSED: "
                             + "; ".join(accept.missed(gates))))
        if tag in skews:
            lines.append("  median ratio to Irva's tt library at the index points both hold (no bound):")
            lines.append(f"  {'cell':<18}" + "".join(f"{t:>17}" for t in TABLE_CLASSES))
            for cell in dict.fromkeys(c for c, _ in skews[tag]):
                lines.append(f"  {cell:<18}" + "".join(
                    f"{skews[tag].get((cell, t), float('nan')):17.3f}" for t in TABLE_CLASSES))
        for name, result in sorted(chains.get(tag, {}).items()):
            e = result["error"]
            lines.append(f"  chain {name}: OpenSTA {result['sta']['rise']:.4f} / {result['sta']['fall']:.4f} ns, "
                         f"ngspice {result['spice']['rise']:.4f} / {result['spice']['fall']:.4f} ns (rise / fall "
                         f"input), error {e['rise'] * 100:+.2f} / {e['fall'] * 100:+.2f} %: "
                         + ("ok" if result["passed"] else "MISSED"))
        lines.append("")
    lines.append(f"verdict: {verdict.text}")
    return "\n".join(lines) + "\n"


def _chain_job(job) -> tuple[str, str, dict]:
    """One chain timed at one condition, OpenSTA against ngspice (a pool's job)."""
    path, folder, top, tag = job
    chain = next(c for c in CHAINS if c.top == top)
    c = CONDITIONS[tag]
    return tag, top, check_chain(Path(path), Path(folder), chain, make_corner(c["process"], c["vdd"], c["temp"]))


def chain_verdict(tag: str, result: dict) -> Verdict:
    return Verdict(result["passed"], result["max_error"], result["tolerance"],
                   f"{tag} {result['design']}: worst edge {result['max_error'] * 100:.2f} %, bound "
                   f"{result['tolerance'] * 100:g} %, OpenSTA problems "
                   f"{len(result['spef_problems']) + len(result['sdf_problems'])}: "
                   + ("ok" if result["passed"] else "OVER"))


def yosys_verdict(cl: ConditionLibrary) -> Verdict:
    """Yosys maps a design with the library alone and proves it equivalent to its RTL."""
    from .kit_report import yosys_problems
    return clean_gate(yosys_problems(cl.path), f"{cl.tag} Yosys")


def judge(paths: list[Path], tt_path: Path, chains: list[Chain], runs: Path
          ) -> tuple[list[str], dict, dict, dict, dict, Verdict]:
    """Every library judged: (tags, shipped gates by tag, read verdicts and Yosys's (the
    slow libraries') by tag, skew ratios by tag, chain results by tag, the verdict over
    all of them). The chains run in a pool, one ngspice run each."""
    from ..session import run_pool

    libs = [read_condition_library(p) for p in paths]
    tags = [cl.tag for cl in libs]
    if len(set(tags)) != len(tags):
        raise IrvaError("-", "corners", f"two libraries at one condition: {tags}")
    tt = parse(Path(tt_path).read_text())
    judged, reads, skews, chained = {}, {}, {}, {}
    items = {}
    for cl in libs:
        reads[cl.tag] = read_verdict(cl)
        items[f"{cl.tag} read"] = reads[cl.tag]
        if cl.corner.process == "ss":
            items[f"{cl.tag} Yosys"] = reads[f"{cl.tag} Yosys"] = yosys_verdict(cl)
        if cl.shipped is not None:
            judged[cl.tag] = judge_shipped(cl, parse(cl.shipped.read_text()))
        else:
            skews[cl.tag] = skew_ratios(cl, tt)
    jobs = [(str(cl.path), str(runs / cl.tag / chain.top), chain.top, cl.tag) for cl in libs for chain in chains]
    for tag, top, result in run_pool(_chain_job, jobs):
        chained.setdefault(tag, {})[top] = result
    for tag in tags:
        for top in sorted(chained.get(tag, {})):
            items[f"{tag} {top}"] = chain_verdict(tag, chained[tag][top])
    if judged:
        items["shipped"] = conditions_verdict(judged)
    return tags, judged, reads, skews, chained, each_gate(items, "corners")


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("libraries", nargs="+", type=Path)
    p.add_argument("--tt", type=Path, required=True, help="Irva's tt 1.20 V 25 C library (sf, fs against it)")
    p.add_argument("--chain", action="append", default=[], choices=[c.top for c in CHAINS])
    p.add_argument("--runs", type=Path, required=True, help="folder for the chains' runs")
    p.add_argument("--out", type=Path, required=True, help="the report")
    p.add_argument("--cell-runs", type=Path, help="the characterisation's run folders (cell.json): "
                   "the cost of each library, stated in the report")
    args = p.parse_args(argv)
    from .kit_report import git_state
    chains = [c for c in CHAINS if c.top in args.chain]
    try:
        tags, judged, reads, skews, chained, verdict = judge(args.libraries, args.tt, chains, args.runs)
        costs = ({tag: condition_cost(read_condition_library(p), args.cell_runs)
                  for tag, p in zip(tags, args.libraries)} if args.cell_runs else None)
    except IrvaError as e:
        print(f"irva corners: {e}", file=sys.stderr)
        return 2
    command = "python -m irva.signoff.corners " + " ".join(shlex.quote(a) for a in (argv or sys.argv[1:]))
    text = report(tags, judged, reads, skews, chained, verdict, command, git_state(args.out), costs)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(args.out, text)
    print(text, end="")
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
