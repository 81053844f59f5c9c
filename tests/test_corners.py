"""Every condition of the specification: the corner sample's library at each, against the
kit's library of the same condition (sf and fs: against Irva's tt library), read by
OpenSTA, a chain timed at each against ngspice, Yosys with the slow library, and the
independent check at two conditions other than tt; one condition planted just past each
bound of the shipped comparison, either side, while the others pass."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from irva.errors import IrvaError
from irva.kit import open_kit
from irva.liberty_parse import parse
from irva.signoff import corners, independent
from irva.signoff.pathcheck import CHAIN4
from irva.signoff.spec import SPEC

from test_signoff import _group_end

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build"
TT = "tt_1p20V_25C"
CONDITIONS = [t for t in SPEC["conditions"] if t != TT]
SHIPPED = [t for t in CONDITIONS if "shipped" in SPEC["conditions"][t]]
SAMPLE = SPEC["corner_sample"]["cells"]
BOUNDS = SPEC["shipped"]["plain"]


def built(name: str) -> Path:
    path = BUILD / name
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make` first")
    return path


def sample(tag: str, every: bool = False) -> Path:
    return built(f"{'every/' if every else ''}irva_sample_{tag}.lib")


# ---------------------------------------------------------------- what make wrote

@pytest.fixture(scope="module")
def judged(tmp_path_factory):
    """corners.judge over the sample library of every condition, chain4 timed at each."""
    paths = [sample(t) for t in CONDITIONS]
    return corners.judge(paths, built(f"irva_{TT}.lib"), [CHAIN4], tmp_path_factory.mktemp("corners"))


def test_every_condition_meets_its_bounds(judged):
    """Each sample library reads clean (strictly and in OpenSTA), holds the whole corner
    sample, each kit cell within the shipped bounds against the kit's library of its
    condition, Yosys maps and proves with the slow ones, and chain4 timed by OpenSTA is
    within the path tolerance of ngspice at each condition."""
    tags, shipped, reads, skews, chains, verdict = judged
    assert tags == CONDITIONS
    assert set(shipped) == set(SHIPPED) and set(skews) == set(CONDITIONS) - set(SHIPPED)
    for tag in SHIPPED:
        assert set(shipped[tag]) == set(SAMPLE), tag
    assert {t for t in reads if t.endswith(" Yosys")} == {f"{t} Yosys" for t in CONDITIONS if t.startswith("ss_")}
    assert {t: set(c) for t, c in chains.items()} == {t: {"chain4"} for t in CONDITIONS}
    assert verdict.passed, verdict.text


def test_report_names_every_condition_and_its_verdict(judged):
    tags, shipped, reads, skews, chains, verdict = judged
    text = corners.report(tags, shipped, reads, skews, chains, verdict, "test", "HEAD")
    for tag in CONDITIONS:
        section = re.search(rf"^== {tag}: (.*?)(?=^== |^verdict)", text, re.M | re.S)
        assert section, tag
        body = section.group(0)
        assert "chain chain4:" in body and body.count(": ok") >= 2, body
        for cell in SAMPLE:
            assert cell in body, (tag, cell)
    assert text.rstrip().endswith(verdict.text)


def test_chain_at_a_condition_runs_ngspice_at_it(judged):
    """The chain's ngspice side runs at the library's condition: slower at ss 1.08 V
    125 C than at tt 1.50 V 25 C, faster at ff 1.65 V -40 C than at either."""
    chains = judged[4]
    delay = {t: sum(chains[t]["chain4"]["spice"].values()) for t in CONDITIONS}
    assert delay["ss_1p08V_125C"] > delay["tt_1p50V_25C"] > delay["ff_1p65V_m40C"], delay
    assert delay["ss_1p08V_125C"] > delay["ss_1p35V_125C"] and delay["ff_1p32V_m40C"] > delay["ff_1p65V_m40C"]


@pytest.mark.parametrize("tag", ["ss_1p08V_125C", "ff_1p32V_m40C"])
def test_independent_check_at_a_condition_other_than_tt(tag, tmp_path):
    """Every entry of nand2_1 (arcs with and without a side state, hidden power, leakage,
    capacitance) at a slow and a fast condition, against the independent check's own
    decks run at the library's condition."""
    checked = independent.check_library(sample(tag), [open_kit().cdl], tmp_path, ["sg13g2_nand2_1"])
    entries = {f.entry for f in checked.findings}
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
            "leakage_power"} <= entries, entries
    bad = [f for f in checked.findings if not f.ok]
    assert not bad, [str(f) for f in bad[:5]]


# ---------------------------------------------------------------- inputs it cannot judge

def test_library_whose_name_holds_no_condition_is_refused(tmp_path):
    other = tmp_path / "irva_nokit_1p20V_25C.lib"
    other.write_text(sample("ss_1p08V_125C").read_text())
    with pytest.raises(IrvaError, match="holds no condition"):
        corners.read_condition_library(other)


def test_library_at_another_condition_than_its_name_is_refused(tmp_path):
    """A slow library named as the fast one: its nom_voltage and nom_temperature say
    otherwise, and it is refused, never compared with the wrong kit library."""
    wrong = tmp_path / "irva_sample_ff_1p32V_m40C.lib"
    wrong.write_text(sample("ss_1p08V_125C").read_text())
    with pytest.raises(IrvaError, match="not its condition ff_1p32V_m40C"):
        corners.read_condition_library(wrong)


def test_garbled_library_is_an_error(tmp_path):
    cut = tmp_path / "irva_sample_ss_1p08V_125C.lib"
    text = sample("ss_1p08V_125C").read_text()
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(Exception):
        corners.read_condition_library(cut)


def test_condition_with_no_kit_cell_fails():
    assert not corners.conditions_verdict({"ss_1p08V_125C": {"irva_maj3": None}}).passed


# ---------------------------------------------------------------- one condition past a bound

# each term of the shipped verdict: the tables it scales (in an output pin's groups or an
# input pin's), the gates whose worst figure it sets, and where it is planted: nand2_1 at
# ss 1.35 V 125 C, and, for hidden power, which no cell of the corner sample has in the
# kit's libraries, mux2_1's select pin at tt 1.20 V 25 C (the proving set's library)
TERMS = {
    "delay": (("cell_rise", "cell_fall"), "Y", (" delay", "cell_rise", "cell_fall"), "sg13g2_nand2_1", "ss_1p35V_125C"),
    "slew": (("rise_transition", "fall_transition"), "Y", (" slew", "rise_transition", "fall_transition"),
             "sg13g2_nand2_1", "ss_1p35V_125C"),
    "power": (("rise_power", "fall_power"), "Y", (" power",), "sg13g2_nand2_1", "ss_1p35V_125C"),
    "hidden": (("rise_power", "fall_power"), "S", (" hidden",), "sg13g2_mux2_1", TT),
    "leakage": ((), None, ("leakage",), "sg13g2_nand2_1", "ss_1p35V_125C"),
}


def _times(values: str, s: float) -> str:
    return re.sub(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?", lambda x: f"{float(x.group(0)) * s:.6g}", values)


def scaled(text: str, cell: str, term: str, s: float) -> str:
    """`text` with `cell`'s tables of `term` (in its pin's groups) times `s`, or, for
    leakage, each leakage_power value and cell_leakage_power."""
    start = text.index(f"  cell ({cell}) {{")
    end = _group_end(text, start)
    body = text[start:end]
    kinds, pin = TERMS[term][:2]
    if term == "leakage":
        body = re.sub(r"(cell_leakage_power : )([^;]+)", lambda m: m.group(1) + _times(m.group(2), s), body)
        body = re.sub(r"(leakage_power \(\) \{[^}]*?value : )([^;]+)", lambda m: m.group(1) + _times(m.group(2), s),
                      body)
    else:
        a = body.index(f"pin ({pin}) {{")
        b = _group_end(body, a)
        kind = "|".join(kinds)
        pin_body = re.sub(rf"((?:{kind}) \(\w+\) \{{(?:(?!values)[^}}])*values )(\([^;]*\);)",
                          lambda m: m.group(1) + _times(m.group(2), s), body[a:b])
        body = body[:a] + pin_body + body[b:]
    return text[:start] + body + text[end:]


def worst(gates: dict, term: str) -> float:
    """The largest figure / bound of the gates that `term` sets."""
    ends = TERMS[term][2]
    return max(v.figure / v.bound for k, v in gates.items() if any(k.endswith(e) for e in ends))


@pytest.fixture(scope="module")
def every_shipped():
    """The every-cell library of each condition the kit ships one at (the proving set's
    at tt, the corner sample's at the others), with the kit's."""
    kit = open_kit()
    return {t: ((built(f"every/irva_{TT}.lib") if t == TT else sample(t, every=True)).read_text(),
                parse((kit.stdcell / "lib" / SPEC["conditions"][t]["shipped"]).read_text()))
            for t in [TT] + SHIPPED}


def judged_with(every_shipped, tag: str, text: str) -> dict:
    out = {}
    for t, (own, kit) in every_shipped.items():
        lib = parse(text if t == tag else own)
        out[t] = {c: g for c, g in corners.accept.judge_library(lib, kit, BOUNDS).items()}
    return out


@pytest.mark.parametrize("side", [+1, -1], ids=["over", "under"])
@pytest.mark.parametrize("term", TERMS)
def test_one_condition_just_past_a_bound_fails_alone(term, side, every_shipped):
    """One cell at one condition (TERMS) with its tables of one term scaled so that the
    worst of that term's gates is 1.01 and 0.99 times its bound, ours above the kit's and
    below it, every other cell and condition as built (all inside): past, the verdict over
    the conditions fails on that condition and cell alone; inside, it passes."""
    PLANTED_CELL, PLANTED_AT = TERMS[term][3:]
    own, kit = every_shipped[PLANTED_AT]
    kit_cell = kit.one("cell", PLANTED_CELL)

    def figure(s: float) -> float:
        lib = parse(scaled(own, PLANTED_CELL, term, s))
        errors, leakage, problems, _ = corners.accept.compared(lib.one("cell", PLANTED_CELL), kit_cell)
        return worst(corners.accept.shipped_items(PLANTED_CELL, errors, leakage, problems, BOUNDS), term)

    found = {}
    for factor in (1.01, 0.99):
        lo, hi = (1.0, 3.0) if side > 0 else (0.3, 1.0)
        for _ in range(60):  # bisection on the scale, by count
            mid = (lo + hi) / 2
            if (figure(mid) < factor) == (side > 0):
                lo = mid
            else:
                hi = mid
        s = hi if side > 0 else lo
        w = figure(s)
        assert (w > 1) == (factor > 1) and abs(w / factor - 1) < 0.005, (factor, w)
        judged = judged_with(every_shipped, PLANTED_AT, scaled(own, PLANTED_CELL, term, s))
        failing = [(t, c) for t, cells in judged.items() for c, gates in cells.items()
                   if gates and not all(v.passed for v in gates.values())]
        found[factor] = (corners.conditions_verdict(judged).passed, failing)
    assert found == {1.01: (False, [(PLANTED_AT, PLANTED_CELL)]), 0.99: (True, [])}, found


def test_the_sample_as_built_passes(every_shipped):
    """Without a plant, every condition passes: the planted cases fail by their plant."""
    verdict = corners.conditions_verdict(judged_with(every_shipped, "", ""))
    assert verdict.passed, verdict.text


# ---------------------------------------------------------------- the committed report

REPORT = REPO / "reports" / "shipped_compare_corners.txt"


def test_committed_report_holds_every_condition_within_its_bounds():
    """reports/shipped_compare_corners.txt, which `make corners` writes: its first line
    names the command and the commit; a section per condition of the spec, each library
    read clean, each kit cell of the proving set within its bounds, chain4 and chain5
    within the path tolerance, the cost of each condition stated; the verdict ok."""
    text = REPORT.read_text()
    first = text.splitlines()[0]
    assert re.search(r"made by `python -m irva\.signoff\.corners .*` at commit [0-9a-f]{7,}", first), first
    costs = re.findall(r"^  (\w+_\d+p\d+V_m?\d+C)\s+(\d+)\s+(\d+)\s+([\d.]+)\s+([\d.]+)$", text, re.M)
    assert [c[0] for c in costs] == list(SPEC["conditions"]), costs
    for tag in SPEC["conditions"]:
        section = re.search(rf"^== {tag}: (.*?)(?=^== |^verdict)", text, re.M | re.S)
        assert section, f"no section for {tag}"
        body = section.group(0)
        assert re.search(rf"^  {tag} read: 0 problems: ok$", body, re.M), tag
        for chain in ("chain4", "chain5"):
            assert re.search(rf"^  chain {chain}: .*: ok$", body, re.M), (tag, chain)
        if "shipped" in SPEC["conditions"][tag]:
            rows = re.findall(r"^  (sg13g2_\w+)\s+(?:[\d.]+%|-)\s.*  (ok|MISSED.*)$", body, re.M)
            assert len(rows) == 10 and all(v == "ok" for _, v in rows), (tag, rows)
    assert re.search(r"^verdict: corners: .*: ok$", text, re.M)


def test_cost_without_a_cell_record_is_an_error(tmp_path):
    """The cost of a condition is summed from its cells' records; one missing is an error
    naming the cell, never a cost of 0."""
    cl = corners.read_condition_library(sample("ss_1p08V_125C"))
    with pytest.raises(IrvaError, match="no cost record"):
        corners.condition_cost(cl, tmp_path)
