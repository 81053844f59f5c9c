"""Which step control an arc transient needs: each rule against a 0.1 ps reference.

Every arc of the proving set in every full side-input state, at the points of its table
chosen by --points (`corners`: the first, middle and last slew by the first, middle and
last load; `grid`: all 49), is run by Irva's own session (characterize.simulate_arc_table)
under each step rule (characterize.StepRule: the largest step as a share of the output
edge within a floor and a ceiling, the `.option` tolerances and the integration method).
The reference `ref` bounds every step to 0.1 ps, with today's tolerances. Per rule it
prints the ngspice CPU seconds per point and, per table kind (delay, transition, internal
energy), the worst difference from the reference and from `today` (the rule as landed
before the session path: 1/40 of the edge within 0.25..5 ps, reltol 1e-4, chgtol 1e-17,
trtol 1, gear), each as a share and in units of the library bound (delay and transition:
max(0.1 %, 0.1 ps); energy: 0.5 %), with the point it is at. Every rule's charges come
from the deck's integrators (decks/arc.sp).

    .venv/bin/python bench/step_control.py SCRATCH [--points corners|grid] [--rules NAME ...]
        [--reuse] [--report reports/step_control.txt]

SCRATCH keeps one folder per session and one results file per rule (rule_NAME.json);
--reuse reads a rule's file instead of simulating it. A benchmark, not a test.
"""
from __future__ import annotations

import argparse
import itertools
import json
import resource
import shutil
import sys
from dataclasses import replace
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "src"))
sys.path.insert(0, str(REPO / "bench"))

import irva.characterize as ch  # noqa: E402
from irva.session import run_pool  # noqa: E402
import irva.ngspice as ngspice  # noqa: E402
from cost import CORNER, makefile_vars, proving_set  # noqa: E402
from irva.grid import load_index  # noqa: E402
from irva.kit import open_kit, read_shipped_header  # noqa: E402
from irva.logic import analyse, completions  # noqa: E402
from irva.netlist import read_subckt, to_spice  # noqa: E402

PS, FJ = 1e-12, 1e-15
def tolerances(**changed: float) -> tuple[tuple[str, float], ...]:
    return tuple({**ch.TRANSIENT_TOLERANCES, **changed}.items())


def rule(per_edge: float, floor_ps: float, ceiling_ps: float, ramp_edge_ps: float = float("inf"),
         **options) -> ch.StepRule:
    return ch.StepRule(per_edge, floor_ps * PS, ceiling_ps * PS, ramp_edge_ps * PS, **options)


RULES = {
    "ref": rule(1, 0.1, 0.1),
    "today": rule(40, 0.25, 5),  # as landed: 1/40 of the edge within 0.25..5 ps
    "no_ceil": rule(40, 0.25, 1000),
    "e30": rule(30, 0.25, 1000),
    "e20": rule(20, 0.25, 1000),
    "e10": rule(10, 0.25, 1000),
    "edge": rule(1, 0.25, 1000),
    "e40_f1": rule(40, 1, 1000),
    "r40": rule(40, 0.25, 1000, 200),
    "r40_f1": rule(40, 1, 1000, 200),
    "r30_f1": rule(30, 1, 1000, 150),
    "r20_f1": rule(20, 1, 1000, 100),
    "r40_f1_t7": rule(40, 1, 1000, 200, trtol=7),
    "r40_f1_trap": rule(40, 1, 1000, 200, method="trap"),
    "r40_f1_r3": rule(40, 1, 1000, 200, tolerances=tolerances(reltol=3e-4)),
}
KINDS = ("delay", "transition", "internal")
# the library bound a difference is counted in: a share, and an amount (s or J)
BOUND = {"delay": (1e-3, 0.1 * PS), "transition": (1e-3, 0.1 * PS), "internal": (5e-3, 0.0)}


def arc_setups(scratch: Path, cells: list[tuple[str, Path]] | None = None
               ) -> list[tuple[str, ch.ArcSetup, list[float]]]:
    """(label, setup, loads in pF) of every arc of `cells` ((cell, netlist); the proving
    set by default) in every full state."""
    kit = open_kit()
    header = read_shipped_header(kit, CORNER)
    out = []
    for cell, netlist in cells or [(c, n) for c, n, _ in proving_set(makefile_vars())]:
        sub = read_subckt(netlist, cell)
        logic = analyse(sub)
        spice = scratch / f"{cell}.spice"
        spice.write_text(to_spice(sub))
        drive = ch.output_drives(kit, sub, logic)
        for arc in (a for a in logic.arcs if a.state is not None):
            for side in completions(arc.state, logic.inputs, arc.related_pin):
                full = ch.full_state_arc(arc, side)
                setup = ch.arc_setup(kit, CORNER, header, sub, logic, spice, full, drive[arc.pin])
                label = f"{cell} {arc.related_pin}->{arc.pin} {full.when or ''}".strip()
                out.append((label, setup, load_index(header.loads, drive[arc.pin])))
    return out


def chosen(n: int, which: str) -> list[int]:
    return list(range(n)) if which == "grid" else sorted({0, n // 2, n - 1})


def _job(job):
    label, setup, points, folder = job
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    got = ch.simulate_arc_table(setup, points, Path(folder))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    values = [{edge: {"delay": r.delay, "transition": r.transition, "internal": r.e_internal}
               for edge, r in res.items()} for res in got]
    return label, cpu, values


def run_rule(name: str, rule: ch.StepRule, setups, slews, which: str, scratch: Path) -> dict:
    jobs = []
    for label, setup, loads in setups:
        idx = list(itertools.product(chosen(len(slews), which), chosen(len(loads), which)))
        points = [(slews[i] * ch.NS, loads[j] * ch.PF) for i, j in idx]
        folder = scratch / "runs" / name / label.replace(" ", "_").replace(">", "").replace("*", "")
        jobs.append((label, replace(setup, step=rule), points, str(folder)))
    results = {"rule": repr(rule), "cpu": 0.0, "points": 0, "values": {}}
    for (label, setup, loads), (_, _, points, _) in zip(setups, jobs):
        results["values"][label] = {"points": [[p[0] / ch.NS, p[1] / ch.PF] for p in points]}
    for label, cpu, values in run_pool(_job, jobs):
        results["cpu"] += cpu
        results["points"] += len(values)
        results["values"][label]["edges"] = values
    return results


def differences(got: dict, ref: dict) -> dict[str, tuple[float, float, str]]:
    """Per kind: the worst share, the worst in units of BOUND, and where the latter is."""
    worst = {k: (0.0, 0.0, "-") for k in KINDS}
    for label, arc in ref["values"].items():
        for point, a, b in zip(arc["points"], got["values"][label]["edges"], arc["edges"]):
            for edge, kind in itertools.product(b, KINDS):
                x, y = a[edge][kind], b[edge][kind]
                share = abs(x - y) / abs(y) if y else float("inf")
                rel, amount = BOUND[kind]
                units = abs(x - y) / max(rel * abs(y), amount)
                where = f"{label} input {edge} slew {point[0]:.4g} ns load {point[1]:.4g} pF"
                w = worst[kind]
                worst[kind] = (max(w[0], share), units, where) if units > w[1] else (max(w[0], share), w[1], w[2])
    return worst


def report(results: dict[str, dict], which: str) -> list[str]:
    lines = [f"Arc step control: every arc of the proving set in every full state, points: {which}",
             f"corner {CORNER.tag}; ref: every step at most 0.1 ps; units: of max(0.1 %, 0.1 ps) "
             "(delay, transition) and of 0.5 % (internal energy)", ""]
    head = f"{'rule':10s} {'CPU-s/point':>11s}  " + "  ".join(f"{k + ' vs ref':>22s}" for k in KINDS)
    head += "  " + "  ".join(f"{k + ' vs today':>22s}" for k in KINDS)
    lines += [head, "-" * len(head)]
    where = []
    for name, r in results.items():
        vs_ref = differences(r, results["ref"]) if "ref" in results and name != "ref" else None
        vs_today = differences(r, results["today"]) if "today" in results and name != "today" else None
        cells = [f"{name:10s} {r['cpu'] / r['points']:11.4f}"]
        for d in (vs_ref, vs_today):
            cells += [f"{d[k][0] * 100:9.3f} % {d[k][1]:6.2f} u" if d else f"{'-':>22s}" for k in KINDS]
        lines.append("  ".join(cells))
        for label, d in (("ref", vs_ref), ("today", vs_today)):
            if d:
                where += [f"{name} vs {label}, {k}: worst at {d[k][2]}" for k in KINDS]
    lines += ["", "rule definitions:"] + [f"  {n}: {r['rule']}" for n, r in results.items()]
    return lines + ["", "where the worst difference in units is:"] + [f"  {w}" for w in where]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("scratch", type=Path)
    ap.add_argument("--points", choices=("corners", "grid"), default="corners")
    ap.add_argument("--rules", nargs="+", default=list(RULES))
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--report", type=Path)
    args = ap.parse_args(argv)
    scratch = args.scratch.resolve()
    scratch.mkdir(parents=True, exist_ok=True)
    # the decks as they are now: a run of hours reads no template edited meanwhile
    shutil.rmtree(scratch / "decks", ignore_errors=True)
    ngspice.DECKS = Path(shutil.copytree(ngspice.DECKS, scratch / "decks"))
    setups = arc_setups(scratch)
    slews = read_shipped_header(open_kit(), CORNER).slews
    results = {}
    for name in args.rules:
        saved = scratch / f"rule_{name}_{args.points}.json"
        if args.reuse and saved.is_file():
            results[name] = json.loads(saved.read_text())
            continue
        results[name] = run_rule(name, RULES[name], setups, slews, args.points, scratch)
        saved.write_text(json.dumps(results[name]))
        print(f"{name}: {results[name]['cpu']:.1f} CPU-s over {results[name]['points']} points", flush=True)
    text = "\n".join(report(results, args.points)) + "\n"
    print(text)
    if args.report:
        args.report.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
