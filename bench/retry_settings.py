"""Which settings a point that stopped should run again under: each candidate, run as a
first try, against the first try's own settings, and on the point that stopped.

Every arc of the proving set and of the CI's development-set cells (CI_DEV_CELLS of the
Makefile) in every full side-input state, at the first, middle and last slew by the
first, middle and last load of its table, is run by Irva's own session
(characterize.simulate_arc_table) under the first try's settings and under each
candidate (characterize.StepRule changed as the candidate says). Every hidden-power
state of the same cells runs at the first and last slew (simulate_hidden_table) the
same way. Per candidate it prints: whether the candidate itself ever needed another try,
and per quantity (delay, transition, internal energy, input charge, hidden energy) the
worst difference from the first try's settings over the points where both ran in one
try, in units of the independent check's tolerance (spec.toml [independent]), with the
point it is at (a point either side took more tries on, or whose session either side
ended in an error, is listed, not compared); and what each candidate gives on the point that stopped (mux2_2 S->X,
A0 high, A1 low, 0.04611 ns, 78 fF).

    .venv/bin/python bench/retry_settings.py SCRATCH [--report reports/retry_settings.txt]

A benchmark, not a test (tests/test_tries.py checks the chosen settings on three arcs).
"""
from __future__ import annotations

import argparse
import itertools
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "src"))
sys.path.insert(0, str(REPO / "bench"))

import irva.characterize as ch  # noqa: E402
import irva.ngspice as ngspice  # noqa: E402
from cost import CORNER, kit_cdl, makefile_vars, proving_set  # noqa: E402
from irva.kit import open_kit, read_shipped_header  # noqa: E402
from irva.logic import analyse, completions  # noqa: E402
from step_control import arc_setups  # noqa: E402
from irva.netlist import read_subckt, to_spice  # noqa: E402
from irva.errors import IrvaError  # noqa: E402
from irva.session import run_pool  # noqa: E402
from irva.signoff.spec import SPEC  # noqa: E402

TOL = SPEC["independent"]
# candidates: a change of the first try's StepRule (arcs) and HiddenSetup (hidden power)
CANDIDATES = {
    "a tenth of the first step": {"first_step": 0.1},
    "trapezoidal integration": {"method": "trap"},
    "a hundredth of the first step": {"first_step": 0.01},
    "a third of the first step": {"first_step": 0.3},
    "three times the first step": {"first_step": 3.0},
}
QUANTITIES = {  # name: (share, amount in its unit) of the independent check
    "delay": (TOL["delay"], 0.0), "transition": (TOL["transition"], 0.0),
    "internal energy": (TOL["power"], TOL["power_abs"] * 1e-12), "input charge": (TOL["capacitance"], 0.0),
    "hidden energy": (TOL["hidden_power"], TOL["hidden_power_abs"] * 1e-12),
}
STOPPED = ("sg13g2_mux2_2", "S", {"A0": 1, "A1": 0}, 0.04611, 0.078)


def cells() -> list[tuple[str, Path]]:
    make = makefile_vars()
    return [(c, n) for c, n, _ in proving_set(make)] + [(c, kit_cdl()) for c in make["CI_DEV_CELLS"].split()]


def setups(scratch: Path):
    """(label, arc setup, points) and (label, hidden setup, slews) of every cell."""
    kit = open_kit()
    header = read_shipped_header(kit, CORNER)
    arcs = [(label, setup, [(header.slews[i] * ch.NS, loads[j] * ch.PF)
                            for i, j in itertools.product((0, 3, 6), (0, 3, 6))])
            for label, setup, loads in arc_setups(scratch, cells())]
    hidden = []
    for cell, netlist in cells():
        sub = read_subckt(netlist, cell)
        logic = analyse(sub)
        spice = scratch / f"{cell}.spice"
        drive = ch.output_drives(kit, sub, logic)
        weakest = min(drive.values())
        for hs in logic.hidden:
            for h in ch.full_hidden_states(logic, hs):
                setup = ch.hidden_setup(kit, CORNER, header, sub, logic, spice, h, header.loads[0] * ch.PF, weakest)
                slews = [header.passive_slews[0] * ch.NS, header.passive_slews[-1] * ch.NS]
                hidden.append((f"{cell} {h.pin} hidden {h.when}", setup, slews))
    return arcs, hidden


SIMULATE = {"arc": ch.simulate_arc_table, "hidden": ch.simulate_hidden_table}


def _job(job):
    """One arc state's points, or one hidden-power state's slews, under one candidate; or
    the error its session ended with."""
    kind, label, setup, points, folder = job
    try:
        return label, points, SIMULATE[kind](setup, points, Path(folder))
    except IrvaError as e:
        return label, points, e


def run(name: str, change: dict, arcs, hidden, scratch: Path) -> dict:
    """Every point under one candidate ("first": the first try's settings alone):
    label -> list of (point, {edge: result}), or the error its session ended with."""
    folder = scratch / "runs" / name.replace(" ", "_")
    jobs = [("arc", label, replace(s, step=replace(s.step, **change)) if change else s, points,
             str(folder / f"a{k}")) for k, (label, s, points) in enumerate(arcs)]
    jobs += [("hidden", label, replace(s, **change) if change else s, slews, str(folder / f"h{k}"))
             for k, (label, s, slews) in enumerate(hidden)]
    return {label: res if isinstance(res, IrvaError) else list(zip(points, res))
            for label, points, res in run_pool(_job, jobs)}


def values(r) -> dict[str, float]:
    if isinstance(r, ch.EdgeResult):
        return {"delay": r.delay, "transition": r.transition, "internal energy": r.e_internal,
                "input charge": r.q_in}
    return {"hidden energy": r.e_supply}


def where(label: str, point) -> str:
    at = f"{point[0] / ch.NS:.4g} ns, {point[1] / ch.PF:.4g} pF" if isinstance(point, tuple) \
        else f"{point / ch.NS:.4g} ns"
    return f"{label}, {at}"


def compare(got: dict, ref: dict) -> tuple[dict, int, list[str]]:
    """Per quantity (worst in units, where); the points compared; the points either side
    took more than one try on, and the sessions either side ended in an error (left out
    of the comparison), named with the side."""
    worst = {q: (0.0, "-") for q in QUANTITIES}
    compared, retried = 0, []
    for label, points in ref.items():
        failed = [(name, x) for name, x in (("the candidate", got[label]), ("the first try's", points))
                  if isinstance(x, IrvaError)]
        if failed:  # a session that ended in an error: none of its points is compared
            retried += [f"{label}: {name} failed: {x}" for name, x in failed]
            continue
        for (point, a), (_, b) in zip(got[label], points):
            sides = [name for name, x in (("the candidate", a), ("the first try's", b))
                     if max(r.tries for r in x.values()) > 1]
            if sides:
                retried.append(f"{where(label, point)} ({' and '.join(sides)} took more than one try)")
                continue
            compared += 1
            for edge in b:
                va, vb = values(a[edge]), values(b[edge])
                for q, y in vb.items():
                    share, amount = QUANTITIES[q]
                    units = abs(va[q] - y) / max(share * abs(y), amount) if (share * abs(y) or amount) else 0.0
                    if units > worst[q][0]:
                        worst[q] = (units, f"{where(label, point)}, input {edge}")
    return worst, compared, retried


def stopped_point(scratch: Path, change: dict) -> str:
    cell, related, side, slew, load = STOPPED
    kit = open_kit()
    header = read_shipped_header(kit, CORNER)
    sub = read_subckt(kit.cdl, cell)
    logic = analyse(sub)
    spice = scratch / f"{cell}.spice"
    drive = ch.output_drives(kit, sub, logic)
    full = next(ch.full_state_arc(a, s) for a in logic.arcs if a.state is not None and a.related_pin == related
                for s in completions(a.state, logic.inputs, related) if s == side)
    setup = ch.arc_setup(kit, CORNER, header, sub, logic, spice, full, drive[full.pin])
    if change:
        setup = replace(setup, step=replace(setup.step, **change))
    folder = scratch / "stopped" / (str(sorted(change.items())) if change else "first").replace(" ", "")
    got = ch.simulate_arc_table(setup, [(slew * ch.NS, load * ch.PF)], folder)[0]
    tried = max(r.tries for r in got.values())
    text = "; ".join(f"input {e}: delay {r.delay / ch.PS:.3f} ps, transition {r.transition / ch.PS:.3f} ps, "
                     f"internal {r.e_internal / 1e-15:.4f} fJ" for e, r in got.items())
    return f"{'ran in its first try' if tried == 1 else f'stopped, ran in try {tried}'}: {text}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("scratch", type=Path)
    ap.add_argument("--report", type=Path)
    a = ap.parse_args(argv)
    scratch = a.scratch.resolve()
    scratch.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(scratch / "decks", ignore_errors=True)
    ngspice.DECKS = Path(shutil.copytree(ngspice.DECKS, scratch / "decks"))
    arcs, hidden = setups(scratch)
    first = run("first", {}, arcs, hidden, scratch)
    commit = subprocess.run(["git", "-C", str(REPO), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", str(REPO), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    n_arc = sum(len(p) for _, _, p in arcs)
    n_hidden = sum(len(s) for _, _, s in hidden)
    lines = ["Retry settings: each candidate as a first try against the first try's settings",
             f"made by: .venv/bin/python bench/retry_settings.py SCRATCH --report reports/retry_settings.txt "
             f"at {commit}{' (with changes not committed)' if dirty else ''}",
             f"corner {CORNER.tag}; cells: {', '.join(c for c, _ in cells())}",
             f"{len(arcs)} arc states x 9 points ({n_arc}), {len(hidden)} hidden states x 2 slews ({n_hidden}); "
             "units: of the independent check's tolerance", "",
             f"the point that stopped ({STOPPED[0]} {STOPPED[1]}->X when A0 & !A1, {STOPPED[3]} ns, "
             f"{STOPPED[4] * 1e3:g} fF):", f"  first try's settings (with the retries): {stopped_point(scratch, {})}"]
    for name, change in CANDIDATES.items():
        lines.append(f"  {name} as the first try: {stopped_point(scratch, change)}")
    for name, change in CANDIDATES.items():
        got = run(name, change, arcs, hidden, scratch)
        worst, compared, retried = compare(got, first)
        lines += ["", f"{name} ({change}): {compared} points compared, {len(retried)} left out (more than one "
                  "try, or an error, on either side)"]
        lines += [f"  {q:16s} {u:9.3f}  at {at}" for q, (u, at) in worst.items()]
        lines += [f"  left out: {x}" for x in retried[:10]]
        lines += [f"  ... and {len(retried) - 10} more" for _ in [0] if len(retried) > 10]
    text = "\n".join(lines) + "\n"
    print(text)
    if a.report:
        a.report.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
