"""The values the sign-off checks actually use are the spec's (`signoff/spec.toml`):
the interpolation tolerance and draw, the path check's SDC, the shipped-table bounds,
and the limits, derate and corner written into the merged library."""
from __future__ import annotations

import inspect
import re
import subprocess
from pathlib import Path

import pytest

from irva import characterize
from irva.kit import MOS_CORNERS, corner
from irva.liberty_parse import Group, floats, parse
from irva import refine
from irva.signoff import interpolation, pathcheck
from irva.signoff.shipped import CLASSES
from irva.signoff.spec import SPEC

REPO = Path(__file__).resolve().parents[1]
# the parameter chain.tcl receives -> the spec's [path] key it must carry
CHAIN_PARAMS = {"slew": "input_transition", "load": "load", "clock_period": "clock_period",
                "input_delay": "input_delay", "output_delay": "output_delay"}
# SDC commands whose value must come in as a parameter, never a number in the script
SDC = ("create_clock", "set_input_delay", "set_output_delay", "set_input_transition", "set_load",
       "set_timing_derate")


def _defaults(module, name: str) -> dict[str, object]:
    """Every function of `module` with a parameter `name`: its default."""
    out = {}
    for fname, f in inspect.getmembers(module, inspect.isfunction):
        p = inspect.signature(f).parameters.get(name)
        if f.__module__ == module.__name__ and p is not None and p.default is not p.empty:
            out[fname] = p.default
    return out


# ---------------------------------------------------------------- the checks' own values

def test_interpolation_uses_the_spec():
    want = SPEC["interpolation"]
    assert (interpolation.REL_TOL, interpolation.ABS_TOL, interpolation.POINTS, interpolation.SEED) == \
        (want["rel"], want["abs"], want["points"], want["seed"])
    assert _defaults(interpolation, "n") == {"check_library": want["points"], "simulate": want["points"]}
    assert _defaults(interpolation, "seed") == {"check_library": want["seed"], "simulate": want["seed"]}


def test_index_refinement_uses_the_spec():
    """Refinement refines each index to the interpolation check's own bound."""
    want = SPEC["interpolation"]
    assert (refine.REL, refine.ABS) == (want["rel"], want["abs"])


def test_path_check_uses_the_spec():
    path = SPEC["path"]
    assert pathcheck.TOLERANCE == path["tolerance"]
    tolerances = _defaults(pathcheck, "tolerance")
    assert "check_chain" in tolerances
    assert all(v == path["tolerance"] for v in tolerances.values()), tolerances
    chains = getattr(pathcheck, "CHAINS", (pathcheck.CHAIN4,))
    assert pathcheck.CHAIN4 in chains
    for chain in chains:
        sent = dict(pathcheck._chain_params(Path("x.lib"), chain))
        own = set(getattr(chain, "overrides", ()))
        assert own <= set(CHAIN_PARAMS.values()), (chain.top, own)
        for param, key in CHAIN_PARAMS.items():
            assert param in sent, f"chain.tcl receives no {param}"
            if key not in own:
                assert sent[param] == path[key], (chain.top, param)
    # and chain.tcl sets its SDC from those parameters, not from numbers of its own
    for line in (REPO / "sta" / "chain.tcl").read_text().splitlines():
        words = line.split()
        if words and words[0] in SDC:
            literal = [w for w in words[1:] if re.fullmatch(r"-?[\d.]+(e-?\d+)?", w)]
            assert not literal, f"sta/chain.tcl: {line.strip()}"


def test_shipped_bounds_are_the_spec():
    import test_signoff

    for which, bounds in (("plain", test_signoff.PLAIN_BOUNDS), ("extracted", test_signoff.EXTRACTED_BOUNDS)):
        assert set(CLASSES) <= set(bounds), which
        assert {k: SPEC["shipped"][which][k] for k in bounds} == dict(bounds), which


def test_hidden_still_is_the_spec(merged_liberty):
    """A hidden edge's output must stay short of the library's lower slew threshold
    (characterize.simulate_hidden takes it from the header): the spec's value."""
    import inspect
    from irva.liberty_parse import parse

    assert "still = setup.thresholds[2]" in inspect.getsource(characterize._hidden_edges)
    lib = parse(merged_liberty.read_text())
    for edge in ("rise", "fall"):
        assert float(lib.attr(f"slew_lower_threshold_pct_{edge}")) / 100 == SPEC["hidden"]["still"]


def test_no_timing_derate_and_the_spec_has_none():
    """The checks set no timing derate (no script of sta/ says set_timing_derate), so the
    spec's must be 1: a spec that asked for one would hold the checks to what they do
    not apply."""
    d = SPEC["derate"]
    assert d["timing_derate_early"] == d["timing_derate_late"] == 1.0, d
    scripts = sorted((REPO / "sta").glob("*.tcl"))
    assert scripts
    for tcl in scripts:
        assert "set_timing_derate" not in tcl.read_text(), tcl.name


# ---------------------------------------------------------------- what the library says

@pytest.fixture(scope="module")
def merged(merged_liberty) -> Group:
    return parse(merged_liberty.read_text())


def _template(lib: Group, name: str) -> Group:
    found = [g for g in lib.groups if g.type in ("lu_table_template", "power_lut_template") and g.name == name]
    assert len(found) == 1, name
    return found[0]


def _last_index(g: Group, which: str) -> float | None:
    idx = g.cattr(which)
    return floats(idx[0])[-1] if idx else None


def test_max_transition_is_the_spec(merged):
    want = SPEC["limits"]["max_transition"]
    for cell in merged.sub("cell"):
        for pin in (p for p in cell.sub("pin") if p.attr("direction") == "input"):
            assert float(pin.attr("max_transition")) == pytest.approx(want, rel=1e-9), (cell.name, pin.name)
        # the last input slew of every timing table
        for pin in (p for p in cell.sub("pin") if p.attr("direction") == "output"):
            for t in (t for g in pin.sub("timing") for t in g.groups):
                last = _last_index(t, "index_1") or _last_index(_template(merged, t.name), "index_1")
                assert last == pytest.approx(want, rel=1e-9), (cell.name, pin.name, t.type)


def test_max_capacitance_is_the_spec_times_the_drive(merged):
    per_drive = SPEC["limits"]["max_capacitance_per_drive"]
    cells = merged.sub("cell")
    assert cells
    for cell in cells:
        for pin in (p for p in cell.sub("pin") if p.attr("direction") == "output"):
            tables = [t for g in pin.sub("timing") for t in g.groups]
            assert tables, (cell.name, pin.name)
            drives = set()
            for t in tables:
                base = _last_index(_template(merged, t.name), "index_2")
                assert base == pytest.approx(per_drive, rel=1e-9), t.name
                drive = (_last_index(t, "index_2") or base) / base
                assert drive == pytest.approx(round(drive), abs=1e-6) and round(drive) >= 1, \
                    (cell.name, t.type, drive)
                drives.add(round(drive))
            assert len(drives) == 1, (cell.name, drives)
            assert float(pin.attr("max_capacitance")) == pytest.approx(per_drive * drives.pop(), rel=1e-9), \
                (cell.name, pin.name)


def test_slew_derate_is_the_spec(merged, merged_liberty):
    want = SPEC["derate"]["slew_derate_from_library"]
    assert float(merged.attr("slew_derate_from_library")) == want
    assert pathcheck.thresholds(merged_liberty).derate == want  # what the path check drives with


def test_library_corner_is_in_the_corner_map(merged):
    named = set(re.findall(r"\bmos_\w+", merged.attr("comment") or ""))
    assert len(named) == 1, f"library comment names MOS corners {sorted(named)}"
    mos = named.pop()
    assert mos in SPEC["corners"], mos
    cond = merged.one("operating_conditions")
    short = re.fullmatch(r"irva_(\w+?)_\d+p\d+V_-?\d+C", cond.name)
    assert short and MOS_CORNERS[short.group(1)] == mos, cond.name
    # and the corner the checks characterise and simulate at
    assert corner("tt", 1.20, 25).mos_section == mos


def test_independent_window_is_characterize_s():
    """The independent check measures an edge's energy over the window characterize
    uses (the window is part of the energy's definition): the spec's copy of the rule
    equals characterize's own constants."""
    w = SPEC["independent"]["window"]
    assert w["fixed"] * 1e-9 == pytest.approx(characterize.SETTLE_FIXED)
    assert w["per_pf"] * 1e-9 == pytest.approx(characterize.SETTLE_PER_PF)
    assert w["settle"] == characterize.SETTLE_TOLERANCE
    assert w["tail"] == characterize.HIDDEN_TAIL
    assert w["hidden_node"] == characterize.HIDDEN_NODE_TOL
    assert w["hidden_last"] * 1e-3 == pytest.approx(characterize.HIDDEN_LAST)
    assert w["growth"] == characterize.SETTLE_GROWTH
    assert w["retries"] == characterize.SETTLE_RETRIES
    assert w["ladder"] == characterize.SETTLE_LADDER
    ramp, load, drive = 1e-9, 1e-13, 2
    assert characterize.first_window(ramp, load, drive) == pytest.approx(
        w["ramps"] * ramp + w["fixed"] * 1e-9 + w["per_pf"] * 1e-9 * load / drive / 1e-12)


def test_states_split_where_the_check_would_tell_them_apart():
    """characterize writes a group's states as `when` groups of their own where they
    differ by more than the independent check's tolerances: the same figures."""
    tol = SPEC["independent"]
    assert characterize.SPLIT_TIMING == tol["delay"] == tol["transition"]
    assert (characterize.SPLIT_POWER, characterize.SPLIT_POWER_ABS) == (tol["power"], tol["power_abs"])
    assert (characterize.SPLIT_HIDDEN, characterize.SPLIT_HIDDEN_ABS) == (tol["hidden_power"],
                                                                           tol["hidden_power_abs"])


def test_slow_node_rest_is_bounded_by_the_checks_hidden_tolerance():
    """characterize counts what a node slower than its run still moves only where its
    bound is within the independent check's hidden-power tolerance: the same figures."""
    tol = SPEC["independent"]
    assert characterize.SLOW_REST == (tol["hidden_power"], tol["hidden_power_abs"])


def test_device_and_solver_checks_use_the_spec():
    """The device-table and solver gates state the spec's bounds: what they judge by."""
    from irva.signoff import devices
    from irva.signoff.gates import within_gate

    spec, solver = SPEC["devices"], SPEC["solver"]
    v = devices.leakage_gate([1.0], [1.0], 1.2, "x")
    assert f"max({solver['leakage_rel'] * 100:g} %, {solver['leakage_abs_current'] * 1.2e12:g} pW)" in v.text
    src = inspect.getsource(devices)
    for kind in ("current", "cap"):
        assert f'spec["{kind}_rel"], spec["{kind}_abs"]' in src
    assert 'spec["points"], spec["seed"]' in src
    assert within_gate([1.0], [1.0], spec["current_rel"], spec["current_abs"], "A").passed


def test_every_condition_pairs_a_mos_corner_with_a_parasitic_corner(kit):
    """The spec's conditions: each named as Irva names its corner, its MOS corner a section
    of the kit's cornerMOSlv.lib paired with a parasitic corner, its shipped library in
    the kit; and every MOS corner of the kit is paired."""
    text = (kit.models / "cornerMOSlv.lib").read_text()
    sections = set(re.findall(r"^\.lib\s+(mos_[a-z]{2})\s*$", text, re.M | re.I))
    assert set(SPEC["corners"]) == set(MOS_CORNERS.values()) == sections
    for tag, c in SPEC["conditions"].items():
        assert corner(c["process"], c["vdd"], c["temp"]).tag == tag
        assert MOS_CORNERS[c["process"]] in SPEC["corners"], tag
        if "shipped" in c:
            assert (kit.stdcell / "lib" / c["shipped"]).is_file(), c["shipped"]
    assert set(SPEC["corner_sample"]["cells"]) <= set(c.name for c in parse(
        (kit.stdcell / "lib" / SPEC["conditions"]["tt_1p20V_25C"]["shipped"]).read_text()).sub("cell"))


def _make_value(name: str) -> str:
    """A variable of the Makefile, as make expands it."""
    run = subprocess.run(["make", "-s", "--no-print-directory", "-f", "Makefile", "-f", "-", f"irva-print-{name}"],
                         cwd=REPO, input="irva-print-%: ; @echo '$($*)'\n", capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip()


def _make_commands(target: str) -> str:
    """What make would run to build `target` (forced: -n -B), its prerequisites aside."""
    run = subprocess.run(["make", "-s", "--no-print-directory", "-n", "-B", "-o", "build/every/" + Path(target).name,
                          target], cwd=REPO, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_conditions_are_the_kit_modules_and_makes(kit):
    """spec.toml's [conditions] is the kit module's table of shipped libraries (the
    conditions with one), and the Makefile builds every condition with its own corner,
    supply and temperature, judging each sample against the kit's library of the same
    condition (sf, fs: none); its corner sample is the spec's."""
    from irva.kit import SHIPPED_LIBRARY

    conditions = SPEC["conditions"]
    assert {(c["process"], c["vdd"], c["temp"]): c["shipped"] for c in conditions.values()
            if "shipped" in c} == SHIPPED_LIBRARY
    assert [_make_value("CORNER")] + _make_value("CORNERS").split() == list(conditions)
    assert _make_value("CORNER_SAMPLE").split() == SPEC["corner_sample"]["cells"]
    for tag, c in conditions.items():
        if tag == _make_value("CORNER"):
            continue
        line = _make_commands(f"build/cells/sg13g2_inv_1__{tag}.lib")
        args = re.search(r"--corner (\S+) --vdd (\S+) --temp (\S+)", line)
        assert args and (args.group(1), float(args.group(2)), float(args.group(3))) == \
            (c["process"], c["vdd"], c["temp"]), line
        accepted = _make_commands(f"build/irva_sample_{tag}.lib")
        shipped = re.search(r"--shipped (\S+)", accepted)
        assert (Path(shipped.group(1)).name if shipped else None) == c.get("shipped"), accepted
