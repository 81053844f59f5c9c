"""How much of an edge's energy lies past the window Irva ends it at.

Both rules take out of an edge's supply charge the DC (leakage) current of its end state,
the other copy's t=0 point, over the window (characterize.edge_charges).

Hidden power is measured from DC to DC (characterize.simulate_hidden): one run of
HIDDEN_LAST (10 ms) with steps of at most HIDDEN_TMAX (10 us), bounded within it by the
truncation error (HIDDEN_TOLERANCES: chgtol 1e-18, trtol 1); each edge's window ends at
the first of hidden_windows (the arc rule's first window W, then every half decade from
10 ns to 10 ms) at which every internal node of its copy is within HIDDEN_NODE_TOL (1 mV)
of the end state's DC point (the other copy's t=0 value) and the window's last fifth
draws under HIDDEN_TAIL (1 %) of the edge's charge beyond the DC leakage.
An arc's window ends at the first end of a ladder (ratio SETTLE_LADDER, sqrt 2) at which
the output is within SETTLE_TOLERANCE (0.1 %) of VDD of its rail, the load's remaining
charge (C_L times the output's distance from its rail) being added (characterize.load_rest).

Part 1, hidden power where a stack-internal node floats (a21oi_1 B1, nor4_1 C,
a221oi_1 B1) and two more states (a221oi_1 C1 with A1=A2=1, mux2_1 S with A0=A1=1), at
the fastest, the middle (index 3) and the slowest slew of the hidden-power index, 1 fF on
the output, both input edges:
- Irva: `simulate_hidden` as characterisation calls it, and the window T it ended at;
- at W: the same run's charges over the arc rule's first window W alone (the first
  candidate end of the run, read off its `edge_charges` call): what a short window gives;
- tol/10: `simulate_hidden` with its tolerances (characterize.HIDDEN_TOLERANCES) tenfold
  tighter (`tighten=10`);
- ref: `simulate_hidden` with reltol 1e-5 and chgtol 1e-19 (Irva's 1e-4 and 1e-18), the
  other tolerances as Irva's: that Irva's DC-to-DC energies are converged. Its charges
  over W are kept too.
Part 2, the internal energy of the arcs at the two slow, heavy points (nor4_1 B->Y at
1.263 ns, 0.18 pF; a221oi_1 C1->Y at 0.6408 ns, 0.3 pF), every full side-input state:
`simulate_arc` (Irva), one session (`_arc_session`) forced to 4W and 16W (the settle
test lifted), and `simulate_arc` with the settle tolerance tenfold tighter.

The window each edge ended at is read off the product's own calls: every call of
`characterize.edge_charges` names the window it takes the leakage over, and the last
one per copy in the run that settled the edge is the window the edge kept.

    IRVA_JOBS=2 .venv/bin/python bench/energy_window.py --out SCRATCH [--report reports/energy_window.txt]
        [--reuse]

SCRATCH keeps one folder per ngspice run and results.json; --reuse writes the report
from that file without simulating. At most IRVA_JOBS workers (2 unless set), one
ngspice run each at a time.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from contextlib import contextmanager
from dataclasses import replace
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "src"))
os.environ.setdefault("IRVA_JOBS", "2")

import irva.characterize as ch  # noqa: E402
from irva.session import run_pool  # noqa: E402
from irva.errors import IrvaError  # noqa: E402
from irva.kit import corner as make_corner, open_kit, read_shipped_header  # noqa: E402
from irva.logic import analyse, completions  # noqa: E402
from irva.netlist import read_subckt, to_spice  # noqa: E402

CORNER = make_corner("tt", 1.2, 25)
FJ = 1e-15
HIDDEN_CASES = [("sg13g2_a21oi_1", "B1", {"A1": 1, "A2": 1}),
                ("sg13g2_nor4_1", "C", {"A": 1, "B": 0, "D": 0}),
                ("sg13g2_a221oi_1", "B1", {"A1": 1, "A2": 1, "B2": 1, "C1": 0}),
                ("sg13g2_a221oi_1", "C1", {"A1": 1, "A2": 1, "B1": 0, "B2": 0}),
                ("sg13g2_mux2_1", "S", {"A0": 1, "A1": 1})]
HIDDEN_LOAD = 1e-15
# (cell, related pin, slew ns and load pF: grid points of the library's index)
ARC_POINTS = [("sg13g2_nor4_1", "B", 1.263, 0.18), ("sg13g2_a221oi_1", "C1", 0.6408, 0.3)]
MULTIPLES = (4, 16)
TIGHTEN = 10
# the reference: Irva's hidden-power run with reltol and chgtol tenfold tighter
REF_TOLERANCES = {**ch.HIDDEN_TOLERANCES, "reltol": 1e-5, "chgtol": 1e-19}
EDGES = ((1, "rise"), (2, "fall"))


# ---------------------------------------------------------------- the windows Irva takes

@contextmanager
def windows_taken(once: str):
    """Record, per call of `characterize.<once>` (one point's edges from its run), its
    result and the (copy, window) of every `edge_charges` call it made."""
    runs, calls = [], []
    q0, once0 = ch.edge_charges, getattr(ch, once)

    def charges(m, k, c, window):
        calls.append((k, window))
        return q0(m, k, c, window)

    def run_once(*args, **kwargs):
        start = len(calls)
        res = once0(*args, **kwargs)
        runs.append((res, calls[start:]))
        return res

    ch.edge_charges = charges
    setattr(ch, once, run_once)
    try:
        yield runs
    finally:
        ch.edge_charges = q0
        setattr(ch, once, once0)


@contextmanager
def charges_taken():
    """Record every `edge_charges` call: (copy, window, charge out of VDD, into VSS)."""
    calls = []
    q0 = ch.edge_charges

    def charges(m, k, c, window):
        q = q0(m, k, c, window)
        calls.append((k, window) + q)
        return q

    ch.edge_charges = charges
    try:
        yield calls
    finally:
        ch.edge_charges = q0


def hidden_taken(setup, slew: float, folder: Path, vdd: float) -> dict:
    """`simulate_hidden`, and per input edge the window it kept (its copy's last
    `edge_charges` call) and the energy of its first candidate end, W."""
    with charges_taken() as calls:
        got = ch.simulate_hidden(setup, slew, folder)
    out = {}
    for k, edge in EDGES:
        mine = [c for c in calls if c[0] == k]
        out[edge] = {"e": got[edge].e_supply, "T": mine[-1][1], "W": mine[0][1],
                     "at_W": vdd * (mine[0][2] + mine[0][3]) / 2}
    return out


def kept_windows(runs) -> dict[str, float]:
    """Per input edge, the window of the first run that settled it (what `settled` keeps)."""
    out = {}
    for k, edge in EDGES:
        for res, calls in runs:
            if not isinstance(res.get(edge), ch.NotBack):
                out[edge] = [w for kk, w in calls if kk == k][-1]
                break
    return out


def by_window(windows: dict[str, float]) -> dict[float, list[str]]:
    """The edges that share each window: one forced run serves them."""
    out: dict[float, list[str]] = {}
    for edge, w in windows.items():
        out.setdefault(w, []).append(edge)
    return out


# ---------------------------------------------------------------- hidden power

def hidden_case(kit, cell: str, pin: str, side: dict[str, int], run_dir: Path):
    sub = read_subckt(kit.cdl, cell)
    logic = analyse(sub)
    header = read_shipped_header(kit, CORNER)
    spice = run_dir / f"{cell}.spice"
    spice.write_text(to_spice(sub))
    state = next(f for h in logic.hidden if h.pin == pin for f in ch.full_hidden_states(logic, h)
                 if f.state == side)
    setup = ch.hidden_setup(kit, CORNER, header, sub, logic, spice, state, HIDDEN_LOAD,
                            min(ch.output_drives(kit, sub, logic).values()))
    return setup, header.passive_slews


# per kind of run, the fields it fills: field -> hidden_taken's key
HIDDEN_FIELDS = {"irva": {"irva": "e", "T": "T", "W": "W", "at_W": "at_W"},
                 "tight": {"tight": "e", "T_tight": "T"},
                 "ref": {"ref": "e", "T_ref": "T", "ref_at_W": "at_W"}}


def _hidden_job(job):
    """One kind of run of one case and slew: {edge: {field: value}}; a run that fails
    leaves its fields None and its message under "fail_<kind>"."""
    kind, key, setup, slew, folder = job
    run = Path(folder) / kind
    variant = {"irva": setup, "tight": replace(setup, tighten=TIGHTEN),
               "ref": replace(setup, tolerances=tuple(REF_TOLERANCES.items()))}[kind]
    try:
        got = hidden_taken(variant, slew, run, setup.corner.vdd)
    except IrvaError as err:
        why = failure(err, run)
        return kind, key, {e: {**dict.fromkeys(HIDDEN_FIELDS[kind]), f"fail_{kind}": why} for _, e in EDGES}
    return kind, key, {e: {f: r[k] for f, k in HIDDEN_FIELDS[kind].items()} for e, r in got.items()}


def failure(err: IrvaError, folder: Path) -> str:
    """What stopped a run: ngspice's own words where the transient gave up (the failed
    measurements that follow are its consequence), else the error, its folder left out."""
    log = folder / "ngspice.out"
    for line in (log.read_text().splitlines() if log.is_file() else []):
        small = re.search(r"Timestep too small; time = (\S+), .*node \"([^\"]+)\"", line)
        if small:
            return f"ngspice: timestep too small at {float(small[1]) / ch.NS:.3g} ns, node {small[2]}"
    return str(err).replace(str(folder), "").split(": ", 2)[-1]


# ---------------------------------------------------------------- arcs

def arc_setups(kit, cell: str, related: str, run_dir: Path):
    """arc_setup of every full side-input state of `related`'s arcs."""
    sub = read_subckt(kit.cdl, cell)
    logic = analyse(sub)
    spice = run_dir / f"{cell}.spice"
    spice.write_text(to_spice(sub))
    drive = ch.output_drives(kit, sub, logic)
    header = read_shipped_header(kit, CORNER)
    return [ch.arc_setup(kit, CORNER, header, sub, logic, spice, ch.full_state_arc(a, side), drive[a.pin])
            for a in logic.arcs if a.related_pin == related and a.state is not None
            for side in completions(a.state, logic.inputs, related)]


def _arc_job(job):
    kind, key, setup, slew, load, folder = job
    folder = Path(folder)
    if kind == "irva":
        with windows_taken("_arc_results") as runs:
            got = ch.simulate_arc(setup, slew, load, folder / "irva")
        windows = kept_windows(runs)
        out = {e: {"W": windows[e], "irva": got[e].e_internal} for e in got}
        lifted = replace(setup, settle=1.0)  # every window ends at its one given end
        for m in MULTIPLES:
            for w, edges in by_window({e: m * out[e]["W"] for e in out}).items():
                forced = ch._arc_session(lifted, [(slew, load)], [f"x{m}"], [w],
                                         folder / f"x{m}_{w / ch.NS:.4g}ns")[0]
                for e in edges:
                    out[e][f"x{m}"] = forced[e].e_internal
        return kind, key, out
    with windows_taken("_arc_results") as runs:
        got = ch.simulate_arc(replace(setup, settle=setup.settle / TIGHTEN), slew, load, folder / "tight")
    windows = kept_windows(runs)
    return kind, key, {e: {"W": windows[e], "tight": got[e].e_internal} for e in got}


# ---------------------------------------------------------------- report

def fj(x: float | None) -> str:
    return "   fail" if x is None else f"{x / FJ:7.3f}"


def creep(r: dict) -> float:
    """The largest move per fourfold window: W -> 4W, 4W -> 16W."""
    return max(abs(r["x4"] - r["irva"]), abs(r["x16"] - r["x4"]))


def short(cell: str) -> str:
    return cell.replace("sg13g2_", "")


def side_text(side: dict[str, int]) -> str:
    return "".join(side) + "=" + "".join(str(v) for v in side.values())


def measured(f, r: dict) -> bool:
    """Whether `f` has its values in row `r` (a failed run left some None)."""
    try:
        f(r)
    except TypeError:
        return False
    return True


def largest(rows, change, ref, ref_name, what, relative: bool = False) -> str:
    """The row of the largest |change|: fJ, and % of the row's `ref` value (`change` a
    share of `ref` if `relative`)."""
    rows = [(label, r) for label, r in rows if measured(change, r) and measured(ref, r)]
    label, r = max(rows, key=lambda x: abs(change(x[1])))
    d, base = abs(change(r)) * (abs(ref(r)) if relative else 1), ref(r)
    return f"{what:<36} {d / FJ:.3f} fJ, {100 * d / abs(base):5.1f} % of {ref_name} {base / FJ:.3f}: {label}"


def report(hidden: list, arcs: list) -> str:
    tols = ", ".join(ch.HIDDEN_TOLERANCES)
    lines = [
        "Irva energy window (bench/energy_window.py): how much of an edge's energy (fJ) lies past the",
        "window that ends it; tt 1.2 V 25 C. Leakage taken out: the end state's DC current (the other",
        "copy's t=0 point) times the window. Hidden power, from DC to DC: one 10 ms run, steps up to",
        "10 us within the truncation error (chgtol 1e-18, trtol 1); the window ends at the first of",
        "[W, then half decades 10 ns .. 10 ms] at which every internal node is within 1 mV of the end",
        "state's DC point and the last fifth draws under 1 % of the edge's charge beyond the leakage.",
        "W: the arcs' first window (1.5 ramp + 0.5 ns + 40 ns/pF). Arcs: the window ends at the first",
        "end of a ladder (ratio sqrt 2) where the output is within 0.1 % of VDD of its rail, C_L times",
        "that distance added. Edge: the input's.",
        "",
        "Part 1: hidden energy, 1 fF on the output. Irva: simulate_hidden, T the window it ended at;",
        f"tol/10: Irva with its {tols} tenfold tighter;",
        "ref: Irva's run with chgtol 1e-19, reltol 1e-5; at W:",
        "Irva's run, its charges over W alone (what a short window gives).",
        f"{'':<15}| {'input rise':^36} | {'input fall':^36}",
        f"{'slew ns   W ns':<15}| " + " | ".join(["   T us    Irva tol/10    ref   at W"] * 2),
    ]
    last = None
    for (cell, pin, side, slew), r in hidden:
        if (cell, pin) != last:
            lines.append(f"{short(cell)} {pin}, {side_text(side)}")
            last = (cell, pin)
        cols = []
        for e in ("rise", "fall"):
            x = r[e]
            mark = "*" if x["T"] is not None and {x["T_ref"], x["T_tight"]} - {x["T"], None} else " "
            t = "   fail" if x["T"] is None else f"{x['T'] * 1e6:7.4g}"
            cols.append(t + mark + "".join(fj(x[q]) for q in ("irva", "tight", "ref", "at_W")))
        w = r["rise"]["W"]
        lines.append(f"{slew:7.4f} {'' if w is None else f'{w / ch.NS:6.3f}':>6} | " + " | ".join(cols))
    other = {}
    for (cell, pin, _, _), r in hidden:
        for e in ("rise", "fall"):
            x = r[e]
            if x["T"] is not None and {x["T_ref"], x["T_tight"]} - {x["T"], None}:
                ts = "/".join("-" if t is None else f"{t * 1e6:.4g}" for t in (x["T_tight"], x["T_ref"]))
                other.setdefault(f"{short(cell)} {pin} {e} at {ts} us", None)
    lines.append("*: tol/10/ref ended at another window: " + (", ".join(other) or "none")
                 + "; fail: the run failed:")
    for (cell, pin, _, slew), r in hidden:
        for kind in HIDDEN_FIELDS:
            if f"fail_{kind}" in r["rise"]:
                name = {"tight": "tol/10"}.get(kind, kind)
                lines.append(f"  {name} {short(cell)} {pin} {slew:g} ns: {r['rise'][f'fail_{kind}']}")
    lines += ["", "Part 2: internal energy of the arcs at the slow, heavy points, every full side-input state",
              f"{'':<14} | {'input rise':^34} | {'input fall':^34}",
              f"{'side':<14} | " + " | ".join(["  W ns   Irva     4W    16W set/10"] * 2)]
    last = None
    for (cell, related, pin, slew, load, side), r in arcs:
        if (cell, related) != last:
            lines.append(f"{short(cell)} {related}->{pin}, {slew:g} ns, {load:g} pF")
            last = (cell, related)
        cols = [f"{r[e]['W'] / ch.NS:6.2f}" + "".join(f"{r[e][q] / FJ:7.3f}" for q in ("irva", "x4", "x16", "tight"))
                for e in ("rise", "fall")]
        lines.append(f"{side_text(side):<14} | " + " | ".join(cols))
    hrows = [(f"{short(cell)} {pin} {e} {slew:g} ns", r[e])
             for (cell, pin, _, slew), r in hidden for e in ("rise", "fall")]
    arows = [(f"{short(cell)} {rel}->{pin} {side_text(side)} {e}", r[e])
             for (cell, rel, pin, _, _, side), r in arcs for e in ("rise", "fall")]
    ref = lambda x: x["ref"]  # noqa: E731
    irva = lambda x: x["irva"]  # noqa: E731
    lines += ["", "Summary (% of the row's energy named; edge: input's)",
              largest(hrows, lambda x: x["tight"] - x["irva"], ref, "ref", "hidden, tol/10, largest change"),
              largest(hrows, lambda x: (x["tight"] - x["irva"]) / x["ref"], ref, "ref", "hidden, tol/10, largest share",
                      relative=True),
              largest(hrows, lambda x: x["irva"] - x["ref"], ref, "ref", "hidden, largest |Irva - ref|"),
              largest(hrows, lambda x: (x["irva"] - x["ref"]) / x["ref"], ref, "ref", "hidden, |Irva - ref|, largest share",
                      relative=True),
              largest(hrows, lambda x: x["at_W"] - x["irva"], irva, "Irva", "hidden, largest |at W - Irva|"),
              largest(hrows, lambda x: (x["at_W"] - x["irva"]) / x["irva"], irva, "Irva",
                      "hidden, |at W - Irva|, largest share", relative=True),
              largest(hrows, lambda x: x["at_W"] - x["ref_at_W"], ref, "ref", "hidden, at W: Irva's - ref's run"),
              largest(arows, creep, irva, "Irva", "arcs, largest creep per fourfold W"),
              largest(arows, lambda x: x["tight"] - x["irva"], irva, "Irva", "arcs, set/10, largest change")]
    return "\n".join(line.rstrip() for line in lines) + "\n"


# ---------------------------------------------------------------- main

def measure(kit, out: Path) -> dict:
    """Every run of both parts: {"hidden": [[(cell, pin, side, slew ns), {edge: {...}}]],
    "arcs": [[(cell, related, pin, slew ns, load pF, side), {edge: {...}}]]}, energies in J,
    windows in s."""
    hidden_keys, jobs = [], []
    for h, (cell, pin, side) in enumerate(HIDDEN_CASES):
        setup, slews = hidden_case(kit, cell, pin, side, out)
        for i in (0, 3, len(slews) - 1):
            hidden_keys.append((cell, pin, side, slews[i]))
            for kind in ("irva", "tight", "ref"):
                jobs.append((kind, len(hidden_keys) - 1, setup, slews[i] * ch.NS, str(out / f"hidden{h}_s{i}")))
    hidden = [{"rise": {}, "fall": {}} for _ in hidden_keys]
    for kind, key, res in run_pool(_hidden_job, jobs):
        for e, v in res.items():
            hidden[key][e].update(v)
        print(f"hidden {hidden_keys[key][0]} {hidden_keys[key][1]} {hidden_keys[key][3]} ns: {kind} done",
              flush=True)

    arc_keys, jobs = [], []
    for p, (cell, related, slew, load) in enumerate(ARC_POINTS):
        for s, setup in enumerate(arc_setups(kit, cell, related, out)):
            arc_keys.append((cell, related, setup.pin, slew, load, dict(setup.side)))
            for kind in ("irva", "tight"):
                jobs.append((kind, len(arc_keys) - 1, setup, slew * ch.NS, load * ch.PF,
                             str(out / f"arc{p}_state{s}")))
    arcs = [{"rise": {}, "fall": {}} for _ in arc_keys]
    for kind, key, res in run_pool(_arc_job, jobs):
        for e, v in res.items():
            arcs[key][e].update({("W_tight" if q == "W" and kind == "tight" else q): x for q, x in v.items()})
        print(f"arc {arc_keys[key][0]} {side_text(arc_keys[key][5])}: {kind} done", flush=True)
    return {"hidden": [list(x) for x in zip(hidden_keys, hidden)], "arcs": [list(x) for x in zip(arc_keys, arcs)]}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, required=True, help="scratch folder for runs and results")
    ap.add_argument("--report", type=Path, default=REPO / "reports" / "energy_window.txt")
    ap.add_argument("--reuse", action="store_true", help="write the report from SCRATCH/results.json")
    args = ap.parse_args(argv)
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    record = out / "results.json"
    if args.reuse and record.is_file():
        data = json.loads(record.read_text())
    else:
        data = json.loads(json.dumps(measure(open_kit(), out)))
        record.write_text(json.dumps(data, indent=1))
    text = report([(tuple(k), r) for k, r in data["hidden"]], [(tuple(k), r) for k, r in data["arcs"]])
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
