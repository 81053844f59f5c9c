"""Which pin-capacitance definition? Measure the candidates, compare with the kit, and
time the whole-path chain with each.

Every input-to-output arc of the study cells is simulated on the characterisation grid
(the kit template's 7 slews, its 7 loads scaled by the cell's drive) with
`decks/pincap.sp`: the arc transient of `decks/arc.sp` with the charge the input source
delivers integrated over several windows of each edge (both edges in one copy of the
cell, one after the other: characterize's convention when the committed report was
measured; it now runs each edge from DC on a copy of its own, which moves a pin-charge
sample by 1.1 % at most). A definition turns one window's
charge Q into C = |Q| / (the input's voltage change over the window); a pin's
rise_capacitance / fall_capacitance is the mean over all its arcs and grid points, its
ranges the min and max, as `characterize.pin_capacitances` reduces today's definition.

Then each definition's values replace the input-pin capacitances (capacitance,
rise_/fall_capacitance and their ranges) of sg13g2_inv_1, sg13g2_nand2_1 and
sg13g2_a21oi_1 in the committed sample library, and `pathcheck.check_chain` times
chain4 with each variant against ngspice, with the ranges and without them. Last, for
each driver -> receiver pair of chain4, `pathcheck.spice_chain` finds the linear load
that gives the driver the same delay as the real receiver (the delay-equivalent pin
capacitance), free of the delay tables' own interpolation error; the small Verilog and
SPEF files it needs are written into DIR.

    IRVA_JOBS=2 python bench/pin_capacitance.py --out DIR [--report reports/pin_capacitance.txt]
        [--extra sg13g2_a21oi_1=build/extracted/sg13g2_a21oi_1.pex.spice]

DIR keeps one folder per ngspice run and one results file per cell, so a second run
reuses the simulations already made. The kit's shipped Liberty is read only as the
reference the definitions are compared against.
"""
from __future__ import annotations

import argparse
import itertools
import json
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from irva import ngspice
from irva.characterize import (NS, PF, PS, SETTLE_GROWTH, SETTLE_RETRIES, SETTLE_TOLERANCE, Unsettled,
                               arc_setup, first_window, max_step)
from irva.session import run_pool
from irva.errors import IrvaError
from irva.grid import UNIT_INVERTER, drive_strength, load_index, unit_widths
from irva.kit import Kit, corner as make_corner, open_kit, read_shipped_header
from irva.logic import analyse
from irva.netlist import read_subckt, to_spice
from irva.signoff import pathcheck

REPO = Path(__file__).resolve().parents[1]
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1",
             "sg13g2_a221oi_1", "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_nand3_1",
             "sg13g2_nor4_1", "sg13g2_buf_8"]
MAJ3 = ("irva_maj3", REPO / "tests" / "cases" / "maj3.cdl")
CHAIN_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1"]
SAMPLE = REPO / "samples" / "irva_tt_1p20V_25C.lib"


@dataclass(frozen=True)
class Definition:
    name: str
    measure: str  # stem of the pincap.sp measure: <measure>_1 rise, <measure>_2 fall
    lo: float  # window start, fraction of the input edge (0 = edge start)
    hi: float  # window end; the input moves (hi - lo) * VDD in the window
    what: str


DEFINITIONS = [
    Definition("window", "qwin", 0.0, 1.0, "whole window, edge start to next edge, / VDD (Irva today)"),
    Definition("ramp", "qramp", 0.0, 1.0, "input ramp 0-100 % / VDD"),
    Definition("10-90", "q1090", 0.1, 0.9, "input 10 % to 90 % / 0.8 VDD"),
    Definition("20-80", "q2080", 0.2, 0.8, "input 20 % to 80 % (slew thresholds) / 0.6 VDD"),
    Definition("0-50", "q050", 0.0, 0.5, "first half, 0 to 50 %, doubled (/ 0.5 VDD)"),
    Definition("50-100", "q50100", 0.5, 1.0, "second half, 50 to 100 %, doubled"),
    Definition("0.5-80", "q0580", 0.005, 0.8, "0.5 % to 80 % / 0.795 VDD"),
]
# window-bound placeholders of pincap.sp: t<k>_<tag> = edge start + fraction * ramp
FRACTIONS = {"0": 0.0, "0p5": 0.005, "10": 0.1, "20": 0.2, "50": 0.5, "80": 0.8, "90": 0.9,
             "100": 1.0}


# ---------------------------------------------------------------- simulation

def simulate(setup, slew: float, load: float, folder: Path) -> dict:
    """One pincap.sp transient: {definition: {"rise": C, "fall": C}} in F, and the
    output's 50 % crossing after each input edge as a fraction of the ramp."""
    th_in, th_out, lo, hi, derate = setup.thresholds
    ramp = slew * derate / (hi - lo)
    step = f"pincap {setup.related_pin}->{setup.pin} slew={slew / NS:.4g}ns load={load / PF:.4g}pF"

    window = first_window(ramp, load, setup.drive)
    for attempt in range(SETTLE_RETRIES + 1):  # both edges in one copy: they retry together
        where = folder if attempt == 0 else folder.with_name(f"{folder.name}_w{attempt}")
        try:
            return _simulate_once(setup, ramp, load, window, where, step)
        except Unsettled:
            window *= SETTLE_GROWTH
    raise IrvaError(setup.cell, step, f"did not settle in {SETTLE_RETRIES + 1} windows")


def _simulate_once(setup, ramp: float, load: float, window: float, folder: Path, step: str) -> dict:
    kit = open_kit(setup.kit)
    c = setup.corner
    t_r = 50 * PS
    t_f = t_r + window
    t_end = t_f + window
    tmax = max_step(ramp, load, setup.drive)
    t_stop = t_end + 20 * PS + tmax / 3  # a third of a step off a whole number of steps
    pins = {setup.power: "vdd", setup.ground: "vss", setup.related_pin: "in", setup.pin: "out"}
    side = []
    for name, value in setup.side:
        pins[name] = f"side_{name}"
        side.append(f"V{name} side_{name} 0 {c.vdd * value:g}")
    for p in setup.ports:
        if p not in pins:
            raise IrvaError(setup.cell, step, f"port {p} has no connection in the deck")
    times = {}
    for k, start, end in ((1, t_r, t_f), (2, t_f, t_end)):
        times.update({f"t{k}_{tag}": f"{start + f * ramp:.9e}" for tag, f in FRACTIONS.items()})
        times[f"t{k}_end"] = f"{end:.9e}"
    out_after_fall = "fall" if setup.out_after_rise == "rise" else "rise"
    deck = ngspice.render(
        "pincap.sp", cell=setup.cell, related_pin=setup.related_pin, pin=setup.pin,
        state=" ".join(f"{n}={v}" for n, v in setup.side) or "none",
        mos_lib=kit.mos_lib, mos_section=c.mos_section, netlist=setup.netlist, temp=c.temp,
        vdd=c.vdd, load=f"{load:.6e}", ramp=f"{ramp:.6e}", t_r=f"{t_r:.6e}", t_f=f"{t_f:.6e}",
        t_stop=f"{t_stop:.6e}", side_sources="\n".join(side),
        ports=" ".join(pins[p] for p in setup.ports), tstep=f"{min(ramp / 20, 1 * PS):.3e}",
        tmax=f"{tmax:.6e}", out_after_rise=setup.out_after_rise, out_after_fall=out_after_fall,
        v_out_th=c.vdd * setup.thresholds[1], **times)
    out = ngspice.run(deck, folder, kit, setup.cell, step)
    names = [f"{d.measure}_{k}" for d in DEFINITIONS for k in (1, 2)]
    names += [f"{m}_{k}" for m in ("tout", "vend") for k in (1, 2)]
    m = ngspice.measures(out, names, setup.cell, step)
    caps: dict[str, dict[str, float]] = {d.name: {} for d in DEFINITIONS}
    crossing = {}
    for k, edge, out_edge, start in ((1, "rise", setup.out_after_rise, t_r), (2, "fall", out_after_fall, t_f)):
        final = c.vdd if out_edge == "rise" else 0.0
        if abs(m[f"vend_{k}"] - final) > SETTLE_TOLERANCE * c.vdd:
            raise Unsettled(setup.cell, step, f"output did not settle after input {edge} "
                            f"(v(out)={m[f'vend_{k}']:.4g} V at the window's end)")
        sign = -1.0 if edge == "rise" else 1.0  # i(VIN) is negative while it charges the pin
        for d in DEFINITIONS:
            caps[d.name][edge] = sign * m[f"{d.measure}_{k}"] / ((d.hi - d.lo) * c.vdd)
        crossing[edge] = (m[f"tout_{k}"] - start) / ramp
    return {"caps": caps, "out50": crossing}


def _job(job):
    key, setup, slew, load, folder = job
    return key, simulate(setup, slew, load, Path(folder))


@dataclass
class Study:
    name: str
    netlist: Path
    drive: int
    inputs: list[str]


def cell_jobs(kit: Kit, corner, header, unit, cell: str, netlist: Path, run_dir: Path,
              points: list[tuple[int, int]] | None):
    """The (key, setup, slew, load, folder) jobs of one cell: every measured arc x grid."""
    sub = read_subckt(netlist, cell)
    logic = analyse(sub)
    if len(logic.outputs) != 1:
        raise IrvaError(cell, "pincap", "one output expected")
    drive = drive_strength(sub, logic.outputs[0], unit)
    loads = load_index(header.loads, drive)
    folder = run_dir / cell
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / f"{cell}.spice"
    spice.write_text(to_spice(sub))
    jobs = []
    grid = points or list(itertools.product(range(len(header.slews)), range(len(loads))))
    for a, arc in enumerate(x for x in logic.arcs if x.state is not None):
        setup = replace(arc_setup(kit, corner, header, sub, logic, spice, arc), drive=drive)
        for i, j in grid:
            key = f"{arc.related_pin}|{a}|{i}|{j}"
            jobs.append((key, setup, header.slews[i] * NS, loads[j] * PF,
                         str(folder / f"arc{a}_s{i}_c{j}")))
    return Study(cell, netlist, drive, logic.inputs), jobs


def measure_cell(kit, corner, header, unit, cell, netlist, run_dir, points) -> dict:
    """Simulate one cell, or read its results file from an earlier run."""
    cache = run_dir / f"{cell}.json"
    study, jobs = cell_jobs(kit, corner, header, unit, cell, netlist, run_dir, points)
    if cache.is_file():
        data = json.loads(cache.read_text())
        if set(data["runs"]) == {j[0] for j in jobs}:
            return data
    runs = dict(run_pool(_job, jobs))
    data = {"cell": cell, "drive": study.drive, "inputs": study.inputs, "runs": runs}
    cache.write_text(json.dumps(data))
    return data


# ---------------------------------------------------------------- reduction

def pin_values(data: dict) -> dict[str, dict[str, dict]]:
    """{pin: {definition: {rise, fall, capacitance, rise_range, fall_range}}} in pF."""
    out = {}
    for pin in data["inputs"]:
        runs = [r for k, r in data["runs"].items() if k.split("|")[0] == pin]
        if not runs:
            raise IrvaError(data["cell"], "pincap", f"no arc measured {pin}")
        out[pin] = {}
        for d in DEFINITIONS:
            rise = np.array([r["caps"][d.name]["rise"] for r in runs]) / PF
            fall = np.array([r["caps"][d.name]["fall"] for r in runs]) / PF
            out[pin][d.name] = {"rise": float(rise.mean()), "fall": float(fall.mean()),
                                "capacitance": float((rise.mean() + fall.mean()) / 2),
                                "rise_range": (float(rise.min()), float(rise.max())),
                                "fall_range": (float(fall.min()), float(fall.max()))}
    return out


def kit_values(kit: Kit, corner, cells: list[str]) -> dict[str, dict[str, dict]]:
    """The shipped library's input-pin capacitances: the reference, read for comparison."""
    text = kit.shipped_liberty(corner).read_text()
    out = {}
    for cell in cells:
        m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M)
        if not m:
            raise IrvaError(cell, "pincap", "not in the shipped library")
        nxt = re.search(r"^\s*cell\s*\(", text[m.end():], re.M)
        body = text[m.start(): m.end() + (nxt.start() if nxt else len(text) - m.end())]
        out[cell] = _shipped_pins(body)
    return out


def _shipped_pins(body: str) -> dict[str, dict]:
    pins = {}
    for m in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
        block = _block(body, m.end() - 1)
        if not re.search(r'direction\s*:\s*"?input"?\s*;', block):
            continue

        def num(name):
            v = re.search(rf"\b{name}\s*:\s*([-\d.eE+]+)\s*;", block)
            return float(v.group(1))

        def rng(name):
            v = re.search(rf"\b{name}\s*\(\s*([-\d.eE+]+)\s*,\s*([-\d.eE+]+)\s*\)", block)
            return (float(v.group(1)), float(v.group(2)))

        pins[m.group(1)] = {"rise": num("rise_capacitance"), "fall": num("fall_capacitance"),
                            "capacitance": num("capacitance"),
                            "rise_range": rng("rise_capacitance_range"),
                            "fall_range": rng("fall_capacitance_range")}
    return pins


def _block(text: str, brace: int) -> str:
    """The text of the {...} group whose opening brace is at `brace`."""
    depth = 0
    for k in range(brace, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return text[brace: k + 1]
    raise ValueError("unbalanced braces")


def errors_vs_kit(ours: dict, ref: dict) -> dict[str, dict]:
    """Per definition: relative errors ours / kit - 1 over every kit pin, for rise,
    fall and capacitance, and the range spreads."""
    out = {}
    for d in DEFINITIONS:
        e = {"rise": [], "fall": [], "capacitance": [], "spread": [], "kit_spread": [],
             "asym": [], "kit_asym": []}
        for cell, pins in ref.items():
            for pin, k in pins.items():
                o = ours[cell][pin][d.name]
                for q in ("rise", "fall", "capacitance"):
                    e[q].append(o[q] / k[q] - 1)
                for q in ("rise", "fall"):
                    e["spread"].append((o[q + "_range"][1] - o[q + "_range"][0]) / o[q])
                    e["kit_spread"].append((k[q + "_range"][1] - k[q + "_range"][0]) / k[q])
                e["asym"].append(o["rise"] / o["fall"] - 1)
                e["kit_asym"].append(k["rise"] / k["fall"] - 1)
        out[d.name] = e
    return out


def summary(values: list[float]) -> tuple[float, float, float]:
    """(median |e|, signed e of the largest |e|, signed median e)."""
    a = np.array(values)
    return float(np.median(np.abs(a))), float(a[np.argmax(np.abs(a))]), float(np.median(a))


# ---------------------------------------------------------------- the chain

def variant_library(sample: str, values: dict[str, dict[str, dict]], definition: str,
                    ranges: bool = True) -> str:
    """The sample library with the chain cells' input-pin capacitances replaced; with
    `ranges` False the *_capacitance_range attributes are left out, so that OpenSTA
    takes rise_/fall_capacitance for both its min and max analyses (with a range, its
    max analysis takes the range's maximum)."""
    text = sample
    for cell in CHAIN_CELLS:
        m = re.search(rf"^\s*cell\s*\(\s*{re.escape(cell)}\s*\)\s*\{{", text, re.M)
        if not m:
            raise IrvaError(cell, "pincap", "not in the sample library")
        body = _block(text, m.end() - 1)
        new = body
        for pin, defs in values[cell].items():
            v = defs[definition]
            pm = re.search(rf"\bpin\s*\(\s*{re.escape(pin)}\s*\)\s*\{{", new)
            block = _block(new, pm.end() - 1)
            fixed = block
            for attr, val in (("capacitance", v["capacitance"]), ("rise_capacitance", v["rise"]),
                              ("fall_capacitance", v["fall"])):
                fixed, n = re.subn(rf"(\b{attr}\s*:\s*)[-\d.eE+]+;", rf"\g<1>{val:.6g};", fixed)
                if n != 1:
                    raise IrvaError(cell, "pincap", f"pin {pin}: {n} {attr} attributes")
            for attr in ("rise", "fall"):
                lo, hi = v[attr + "_range"]
                if ranges:
                    fixed, n = re.subn(rf"(\b{attr}_capacitance_range\s*)\([^)]*\)",
                                       rf"\g<1>({lo:.6g}, {hi:.6g})", fixed)
                else:
                    fixed, n = re.subn(rf"\n[ \t]*{attr}_capacitance_range\s*\([^)]*\)\s*;", "", fixed)
                if n != 1:
                    raise IrvaError(cell, "pincap", f"pin {pin}: {n} {attr}_capacitance_range")
            new = new[:pm.end() - 1] + fixed + new[pm.end() - 1 + len(block):]
        start = m.end() - 1
        text = text[:start] + new + text[start + len(body):]
    return text


def chain_errors(values: dict, out: Path) -> dict[str, dict]:
    """check_chain on the sample library and on each definition's variant, with its
    ranges and without: {name: {"ranges"|"no_ranges": {error, sta, spice, stages}}}."""
    sample = SAMPLE.read_text()
    results: dict[str, dict] = {}
    variants = [("sample", None, True)] + [(d.name, d.name, r) for d in DEFINITIONS for r in (True, False)]
    for name, definition, ranges in variants:
        safe = re.sub(r"[^\w]", "_", name) + ("" if ranges else "_no_ranges")
        lib = out / "chain" / f"{safe}.lib"
        lib.parent.mkdir(parents=True, exist_ok=True)
        lib.write_text(sample if definition is None else variant_library(sample, values, definition, ranges))
        r = pathcheck.check_chain(lib, out / "chain" / safe)
        results.setdefault(name, {})["ranges" if ranges else "no_ranges"] = {
            "error": r["error"], "sta": r["sta"], "spice": r["spice"], "stages": r["stages"]}
    return results


# ---------------------------------------------------------------- delay-equivalent load

C_SWEEP = [1.0 + 0.5 * k for k in range(13)]  # fF, the linear loads tried: 1 to 7 fF


def chain_pairs(chain: pathcheck.Chain = pathcheck.CHAIN4) -> list[dict]:
    """Each driver -> receiver pair along the chain: the driver's instance with its path
    input on the chain's input port and its output on net `n`, the receiver's instance
    on `n` with its output on net `o`; wire capacitances (fF) from the chain's SPEF."""
    mod = pathcheck.read_verilog(chain.verilog, chain.top)
    caps = pathcheck.read_spef_caps(chain.spef)
    cdl = open_kit().cdl
    net = chain.input
    stages = []
    for inst in mod.instances:
        pin_in = next(p for p, n in inst.pins.items() if n == net)
        pin_out = analyse(read_subckt(cdl, inst.cell)).outputs[0]
        stages.append((inst, pin_in, pin_out))
        net = inst.pins[pin_out]
    pairs = []
    for (d, d_in, d_out), (r, r_in, r_out) in zip(stages, stages[1:]):
        pairs.append({"net": d.pins[d_out], "driver": d, "d_in": d_in, "d_out": d_out,
                      "receiver": r, "r_in": r_in, "r_out": r_out,
                      "wire_n": caps[d.pins[d_out]] / pathcheck.FF,
                      "wire_o": caps[r.pins[r_out]] / pathcheck.FF})
    return pairs


def _instance(inst, rename: dict[str, str]) -> str:
    conns = ", ".join(f".{p}({rename.get(p, n)})" for p, n in inst.pins.items())
    return f"  {inst.cell} {inst.name} ({conns});"


def _design(folder: Path, top: str, instances: list[str], output: str, caps: dict[str, float],
            load_ff: float, chain: pathcheck.Chain) -> pathcheck.Chain:
    """A small Verilog netlist and a lumped SPEF for pathcheck.spice_chain."""
    ports = [chain.input] + [p for p, _ in chain.ties] + [output]
    v = folder / f"{top}.v"
    v.write_text(f"module {top} ({', '.join(ports)});\n"
                 + "".join(f"  input {p};\n" for p in ports[:-1]) + f"  output {output};\n"
                 + "".join(f"  wire {n};\n" for n in caps if n != output)
                 + "\n".join(instances) + "\nendmodule\n")
    spef = folder / f"{top}.spef"
    spef.write_text("*C_UNIT 1 FF\n" + "".join(f"*D_NET {n} {c:g}\n" for n, c in caps.items()))
    return pathcheck.Chain(v, spef, top, chain.input, output, chain.ties, load=load_ff * 1e-3,
                           overrides=("load",))


def _spice_job(job):
    key, chain, th, corner, folder = job
    return key, pathcheck.spice_chain(chain, th, corner, open_kit(), Path(folder))


def delay_equivalent(out: Path, corner) -> list[dict]:
    """For each driver -> receiver pair of chain4, the linear load (beside the wire)
    that gives the driver the same 50 %-50 % delay in ngspice as the real receiver, per
    receiver input edge: the pin capacitance a delay calculator should see. The driver's
    input is the chain's ramp (the spec's input transition); the receiver drives its own
    wire only."""
    chain = pathcheck.CHAIN4
    th = pathcheck.thresholds(SAMPLE)
    folder = out / "delay_equivalent"
    folder.mkdir(parents=True, exist_ok=True)
    jobs, pairs = [], chain_pairs(chain)
    for k, pr in enumerate(pairs):
        d = _instance(pr["driver"], {pr["d_in"]: chain.input, pr["d_out"]: "n"})
        r = _instance(pr["receiver"], {pr["r_in"]: "n", pr["r_out"]: "o"})
        real = _design(folder, f"pair{k}_real", [d, r], "o", {"n": pr["wire_n"], "o": pr["wire_o"]}, 0.0, chain)
        jobs.append(((k, "real"), real, th, corner, str(folder / f"pair{k}_real")))
        for c in C_SWEEP:
            lin = _design(folder, f"pair{k}_c{int(c * 10)}", [d], "n", {"n": pr["wire_n"]}, c, chain)
            jobs.append(((k, c), lin, th, corner, str(folder / f"pair{k}_c{int(c * 10)}")))
    got = dict(run_pool(_spice_job, jobs))
    results = []
    for k, pr in enumerate(pairs):
        real = got[(k, "real")]["nets"]
        for in_edge in ("rise", "fall"):
            delays = np.array([got[(k, c)]["delay"][in_edge] for c in C_SWEEP])
            target = real[in_edge]["n"]
            if np.any(np.diff(delays) <= 0) or not delays[0] <= target <= delays[-1]:
                raise IrvaError(pr["receiver"].cell, "pincap", f"delay {target:.4g} ns outside the "
                                f"linear-load sweep {delays[0]:.4g}..{delays[-1]:.4g} ns")
            # every stage of chain4 inverts: the receiver's input moves opposite to the chain input
            edge = "fall" if in_edge == "rise" else "rise"
            results.append({"cell": pr["receiver"].cell, "pin": pr["r_in"], "edge": edge,
                            "driver": pr["driver"].cell, "c_eq": float(np.interp(target, delays, C_SWEEP))})
    return results


def errors_vs_equivalent(ours: dict, eq: list[dict]) -> dict[str, list[float]]:
    return {d.name: [ours[e["cell"]][e["pin"]][d.name][e["edge"]] * 1e3 / e["c_eq"] - 1 for e in eq]
            for d in DEFINITIONS}


def stage_errors(result: dict) -> list[float]:
    """Per stage of a check_chain result, both edges: OpenSTA's stage delay / ngspice's - 1."""
    out = []
    for e in ("rise", "fall"):
        prev_sta = prev_sim = 0.0
        for _, _, t, s in result["stages"][e]:
            out.append((t - prev_sta) / (s - prev_sim) - 1)
            prev_sta, prev_sim = t, s
    return out


# ---------------------------------------------------------------- report

def shape(errs: dict, name: str) -> dict[str, float]:
    """How well a definition follows the kit up to one common factor: the spread of
    log(ours/kit) over the pins' rise and fall values, the correlation of the rise/fall
    asymmetry, and the median range width (max - min) / mean, ours over the kit's."""
    e = errs[name]
    logs = np.log1p(np.array(e["rise"] + e["fall"]))
    return {"factor": float(np.exp(logs.mean())), "scatter": float(logs.std()),
            "asym": float(np.corrcoef(e["asym"], e["kit_asym"])[0, 1]),
            "range": float(np.median(e["spread"]) / np.median(e["kit_spread"]))}


def report(ours: dict, ref: dict, errs: dict, eq: list[dict], chain: dict, extra: dict,
           points_note: str) -> str:
    pct = lambda x: f"{x * 100:+5.1f}%"  # noqa: E731
    eq_errs = errors_vs_equivalent(ours, eq)
    kit_best = min(DEFINITIONS, key=lambda d: shape(errs, d.name)["scatter"]).name
    eq_best = min(DEFINITIONS, key=lambda d: summary(eq_errs[d.name])[0]).name
    chain_best = min(DEFINITIONS, key=lambda d: max(abs(v) for v in chain[d.name]["ranges"]["error"].values())).name
    sh = shape(errs, kit_best)
    lines = [
        "Irva pin-capacitance study: which definition?  (bench/pin_capacitance.py)",
        "",
        f"The kit follows: {kit_best} (scatter {sh['scatter'] * 100:.1f} % around a factor {sh['factor']:.3f},",
        f"  rise/fall asymmetry correlation {sh['asym']:+.2f}, range width {sh['range']:.2f} of the kit's).",
        f"Closest to the delay-equivalent load: {eq_best}.",
        f"Smallest chain path error (with ranges): {chain_best}; the path error is a sum of stage",
        "  errors of both signs (see stage rms), so a larger pin capacitance can hide an",
        "  interpolation error of the delay tables instead of removing a pin-capacitance error.",
        "",
    ]
    if kit_best == eq_best:
        em, ew, _ = summary(eq_errs[kit_best])
        cm, cw, cb = summary(errs[kit_best]["capacitance"])
        cr = chain[kit_best]["ranges"]["error"]
        lines += [
            f"Recommendation: {kit_best}, the definition the kit follows and the one a delay",
            f"  calculator needs: {em * 100:.1f} % median, {ew * 100:+.1f} % worst from the delay-equivalent",
            f"  load; {cm * 100:.1f} % median ({cb * 100:+.1f} % bias, worst {cw * 100:+.1f} %) from the kit on",
            "  schematic netlists, the bias being about the wiring capacitance an extracted netlist",
            "  adds (see the extracted a21oi_1 below); chain4 then "
            f"{cr['rise'] * 100:+.1f} % rise, {cr['fall'] * 100:+.1f} % fall.",
            "",
        ]
    lines += [
        "            | kit: capacitance      shape          | delay-eq      | chain, ranges  no ranges     stage",
        "definition  | median worst   bias   factor scatter | median worst  | rise   fall    rise   fall   rms",
    ]
    for d in DEFINITIONS:
        cm, cw, cb = summary(errs[d.name]["capacitance"])
        sd = shape(errs, d.name)
        em, ew, _ = summary(eq_errs[d.name])
        cr, cn = chain[d.name]["ranges"], chain[d.name]["no_ranges"]
        rms = float(np.sqrt(np.mean(np.square(stage_errors(cr)))))
        lines.append(f"{d.name:<11} | {cm * 100:5.1f}% {pct(cw)} {pct(cb)}  {sd['factor']:5.3f}  {sd['scatter'] * 100:4.1f}%  |"
                     f" {em * 100:5.1f}% {pct(ew)} | {pct(cr['error']['rise'])} {pct(cr['error']['fall'])}"
                     f"  {pct(cn['error']['rise'])} {pct(cn['error']['fall'])}  {rms * 100:4.1f}%")
    s = chain["sample"]["ranges"]["error"]
    lines += [f"(sample library as committed: chain {pct(s['rise'])} rise, {pct(s['fall'])} fall)", ""]
    lines.append("definitions:")
    lines += [f"  {d.name:<8} {d.what}" for d in DEFINITIONS]
    lines += [
        "",
        "Each definition: charge the input source delivers over a window of each input edge",
        "of the arc transient (decks/pincap.sp, the linear ramp of arc.sp) / the input's",
        f"voltage change over it; per pin the mean over all its arcs and {points_note}",
        "(loads scaled by the cell's drive), ranges min..max: characterize.pin_capacitances'",
        "reduction. Errors are ours / reference - 1.",
        "- kit: the shipped typ library, 27 input pins of 10 cells (capacitance: 27 values);",
        "  shape: the 54 rise/fall values, factor = geometric mean of ours/kit, scatter = std",
        "  of log(ours/kit) around it.",
        "- delay-eq: for the 5 driver -> receiver pairs of chain4, both edges (10 values), the",
        "  linear load that gives the driver the same 50-50 % delay in ngspice as the real",
        "  receiver (driver input: a 0.1 ns ramp; loads swept 1-7 fF beside the wire).",
        "- chain: check_chain on chain4 (OpenSTA -path_delay max vs ngspice), the sample library",
        "  with inv_1/nand2_1/a21oi_1 pin capacitances replaced; with the ranges (OpenSTA's max",
        "  analysis then takes the range maximum) and without them (rise_/fall_capacitance",
        "  only). stage rms: the 12 stage delays of the with-ranges run.",
        "",
    ]
    for title, values in [("capacitance per pin (fF)", ours)] + [(f"{c} from {n}", v) for c, (n, v) in extra.items()]:
        lines.append(f"{title}:")
        lines.append(f"  {'':<20} " + " ".join(f"{d.name:>7}" for d in DEFINITIONS) + "  |   kit")
        for cell, pins in values.items():
            for pin, v in pins.items():
                k = ref.get(cell, {}).get(pin)
                row = " ".join(f"{v[d.name]['capacitance'] * 1e3:7.3f}" for d in DEFINITIONS)
                lines.append(f"  {cell:<16} {pin:<3} {row}  | " + (f"{k['capacitance'] * 1e3:6.3f}" if k else "     -"))
        lines.append("")
    lines.append(f"{kit_best} per pin (fF): rise_capacitance (range), fall_capacitance (range) | the kit's")

    def rf(v):
        return (f"{v['rise'] * 1e3:5.3f} ({v['rise_range'][0] * 1e3:5.3f}-{v['rise_range'][1] * 1e3:5.3f})  "
                f"{v['fall'] * 1e3:5.3f} ({v['fall_range'][0] * 1e3:5.3f}-{v['fall_range'][1] * 1e3:5.3f})")
    for cell, pins in ours.items():
        for pin, v in pins.items():
            k = ref.get(cell, {}).get(pin)
            lines.append(f"  {cell:<16} {pin:<3} {rf(v[kit_best])} | " + (rf(k) if k else "-"))
    lines.append("")
    lines.append("delay-equivalent load (fF) and each definition's value for that pin and edge:")
    lines.append(f"  {'receiver':<20} {'edge':<5} {'driver':<15} {'C_eq':>6} " + " ".join(f"{d.name:>7}" for d in DEFINITIONS))
    for e in eq:
        row = " ".join(f"{ours[e['cell']][e['pin']][d.name][e['edge']] * 1e3:7.3f}" for d in DEFINITIONS)
        lines.append(f"  {e['cell'] + ' ' + e['pin']:<20} {e['edge']:<5} {e['driver']:<15} {e['c_eq']:6.3f} {row}")
    lines.append("")
    return "\n".join(lines)


# ---------------------------------------------------------------- main

GRID_SUBSETS = {"full": None, "corners": [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, required=True, help="scratch folder for runs and results")
    ap.add_argument("--report", type=Path, default=REPO / "reports" / "pin_capacitance.txt")
    ap.add_argument("--grid", choices=sorted(GRID_SUBSETS), default="full")
    ap.add_argument("--cells", nargs="*", help="a subset of the study cells")
    ap.add_argument("--extra", nargs="*", default=[], metavar="CELL=NETLIST",
                    help="a kit cell from another netlist (e.g. Magic-extracted), reported apart")
    ap.add_argument("--no-chain", action="store_true")
    args = ap.parse_args(argv)
    kit = open_kit()
    corner = make_corner("tt", 1.2, 25)
    header = read_shipped_header(kit, corner)
    unit = unit_widths(read_subckt(kit.cdl, UNIT_INVERTER))
    out = args.out.resolve()
    run_dir = out / args.grid
    run_dir.mkdir(parents=True, exist_ok=True)
    points = GRID_SUBSETS[args.grid]
    cells = [(c, kit.cdl) for c in KIT_CELLS] + [MAJ3]
    if args.cells:
        cells = [c for c in cells if c[0] in args.cells]
    ours = {}
    for cell, netlist in cells:
        data = measure_cell(kit, corner, header, unit, cell, netlist, run_dir, points)
        ours[cell] = pin_values(data)
        print(f"{cell}: drive {data['drive']}, {len(data['runs'])} runs", flush=True)
    extra = {}
    for item in args.extra:
        cell, netlist = item.split("=", 1)
        data = measure_cell(kit, corner, header, unit, cell, Path(netlist).resolve(),
                            run_dir / "extra", points)
        extra[cell] = (Path(netlist).name, {cell: pin_values(data)})
    ref = kit_values(kit, corner, [c for c, _ in cells if c in KIT_CELLS] + list(extra))
    errs = errors_vs_kit(ours, {c: p for c, p in ref.items() if c in ours})
    (out / f"values_{args.grid}.json").write_text(json.dumps(
        {"ours": ours, "kit": ref, "extra": extra}, indent=1))
    if args.no_chain:
        for d in DEFINITIONS:
            print(d.name, summary(errs[d.name]["capacitance"]), shape(errs, d.name))
        return 0
    chain = chain_errors(ours, out)
    eq = delay_equivalent(out, corner)
    (out / f"chain_{args.grid}.json").write_text(json.dumps({"chain": chain, "delay_equivalent": eq}, indent=1))
    n = len(header.slews) * len(header.loads) if points is None else len(points)
    text = report(ours, ref, errs, eq, chain, extra, f"{n} grid points")
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
