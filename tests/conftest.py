"""Shared pytest fixtures, and the rules of the list of unmet figures."""
import json
import os
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def merged_liberty() -> Path:
    """The merged Liberty library built by `make`.

    IRVA_MERGED_LIBERTY, if set, points at another library to use instead
    (for development before the build exists).
    """
    env = os.environ.get("IRVA_MERGED_LIBERTY")
    path = Path(env) if env else REPO / "build" / "irva_tt_1p20V_25C.lib"
    if not path.is_file():
        pytest.fail(f"merged Liberty library {path} is missing: run `make` first")
    return path


@pytest.fixture(scope="session")
def cell_liberty_dir() -> Path:
    """The folder of per-cell libraries built by `make` (<cell>__<corner>.lib).

    IRVA_CELL_LIBERTY_DIR, if set, points at another folder to use instead.
    """
    env = os.environ.get("IRVA_CELL_LIBERTY_DIR")
    path = Path(env) if env else REPO / "build" / "cells"
    if not path.is_dir() or not any(path.glob("*__*.lib")):
        pytest.fail(f"per-cell Liberty folder {path} is missing or empty: run `make` first")
    return path


# ---------------------------------------------------------------- the list of unmet figures

UNMET = REPO / "UNMET.md"


def unmet_rows() -> dict[str, dict]:
    """Rows of UNMET.md's table: test id -> {wanted, measured, why}."""
    if not UNMET.is_file():
        raise pytest.UsageError(f"{UNMET.name} is missing: the list of unmet figures must exist, "
                                "empty or not")
    rows = {}
    for n, line in enumerate(UNMET.read_text().splitlines(), 1):
        if not line.startswith("|") or line.startswith("| test id ") or set(line) <= set("|-: "):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        test = cells[0].strip("`")
        if len(cells) != 4 or not cells[0].startswith("`tests/") or not cells[0].endswith("`"):
            raise pytest.UsageError(f"{UNMET.name} line {n}: not a row of four cells whose first is "
                                    f"a `tests/...` id: {line[:120]}")
        if test in rows:
            raise pytest.UsageError(f"{UNMET.name} line {n}: {test} has a row already")
        rows[test] = {"wanted": cells[1], "measured": cells[2], "why": cells[3]}
    return rows


def row_of(nodeid: str, rows: dict) -> str | None:
    """The row that names a test: its own id, or its function's for every parameter."""
    if nodeid in rows:
        return nodeid
    base = nodeid.split("[", 1)[0]
    return base if base in rows else None


def pytest_collection_modifyitems(config, items):
    """A test is expected to fail only through a row of UNMET.md, and strictly: when it
    passes, the row must go. A row names a test, or a parametrized test for every one of
    its parameters."""
    rows = unmet_rows()
    ids = {item.nodeid for item in items}
    for item in items:
        row = row_of(item.nodeid, rows)
        if row:
            r = rows[row]
            # only the measured assertion is the expected failure: a crash, a missing tool or
            # file (pytest.fail) or a failed set-up is a failure of the run
            item.add_marker(pytest.mark.xfail(strict=True, raises=AssertionError,
                                              reason=f"UNMET.md: wanted {r['wanted']}, "
                                              f"measured {r['measured']}"))
    stale = [r for r in rows if r not in ids and not any(i.startswith(r + "[") for i in ids)]
    full_run = not config.args or config.args == [str(REPO / "tests")] or config.args == ["tests"]
    if stale and full_run:
        raise pytest.UsageError(f"UNMET.md names tests that do not exist: {stale}")
    marks = os.environ.get("IRVA_XFAIL_MARKS")
    if marks:  # for the test of the list itself: what every collected test is marked
        Path(marks).write_text(json.dumps({
            item.nodeid: [{"strict": m.kwargs.get("strict"), "reason": m.kwargs.get("reason", ""),
                           "raises": getattr(m.kwargs.get("raises"), "__name__", None)}
                          for m in item.iter_markers("xfail")]
            + [{"skip": m.name} for m in item.iter_markers() if m.name in ("skip", "skipif")]
            for item in items}))


SKIPPED: list[str] = []


def pytest_runtest_logreport(report):
    """Nothing is skipped: a skip is a failure of the run (an expected failure is not)."""
    if report.skipped and not hasattr(report, "wasxfail"):
        SKIPPED.append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    if SKIPPED and exitstatus == 0:
        session.exitstatus = 1


def pytest_terminal_summary(terminalreporter):
    if SKIPPED:
        terminalreporter.write_line(f"FAILED: {len(SKIPPED)} tests skipped (nothing may be): "
                                    + ", ".join(SKIPPED), red=True)


def built(relative: str) -> Path:
    """A file `make` writes under build/; a test that needs it fails while it is missing."""
    path = REPO / "build" / relative
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make` first")
    return path


@pytest.fixture(scope="session")
def extracted_liberty() -> Path:
    return built("irva_extracted_tt_1p20V_25C.lib")


@pytest.fixture(scope="session")
def extracted_netlist() -> Path:
    return built("extracted/sg13g2_a21oi_1.pex.spice")


@pytest.fixture(scope="session")
def dev_liberty() -> Path:
    """The library of CI's development-set cells (the Makefile's CI_DEV_CELLS)."""
    return built("irva_dev_tt_1p20V_25C.lib")


@pytest.fixture(scope="session")
def kit():
    from irva.kit import open_kit
    return open_kit()


@pytest.fixture(scope="session")
def proving_netlists(kit, merged_liberty) -> dict:
    """The netlist of every cell of the merged library: the kit's CDL for kit cells,
    tests/cases/ for the cells the project wrote itself."""
    from irva.liberty_parse import parse
    own = {"irva_maj3": REPO / "tests" / "cases" / "maj3.cdl"}
    return {c.name: own.get(c.name, kit.cdl) for c in parse(merged_liberty.read_text()).sub("cell")}
