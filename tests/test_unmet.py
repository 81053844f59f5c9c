"""The list of unmet figures itself: every row of UNMET.md names a test that exists and is
expected to fail, strictly, through that row; every expected failure has its row; no test
is skipped or marked expected-to-fail outside the list; a release is refused while the list holds a row."""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import UNMET, row_of, unmet_rows

REPO = Path(__file__).resolve().parents[1]
TESTS = REPO / "tests"
# what would skip a test or mark its failure as expected other than through UNMET.md
BY_HAND = re.compile(r"pytest\.(skip|importorskip|xfail)\s*\(|mark\.(skip|skipif|xfail)\b|"
                     r"unittest\.skip")


@pytest.fixture(scope="module")
def marks(tmp_path_factory) -> dict[str, list[dict]]:
    """Every test pytest collects, with its xfail and skip marks (a collection of its own,
    whatever this run selected)."""
    out = tmp_path_factory.mktemp("marks") / "marks.json"
    run = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                          str(TESTS)], cwd=REPO, capture_output=True, text=True,
                         env=dict(os.environ, IRVA_XFAIL_MARKS=str(out)))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return json.loads(out.read_text())


def test_every_row_is_whole():
    rows = unmet_rows()
    table = [ln for ln in UNMET.read_text().splitlines() if ln.startswith("| `tests/")]
    assert len(table) == len(rows)
    for test, row in rows.items():
        assert re.fullmatch(r"tests/test_\w+\.py::test_\w+(\[[^\]]+\])?", test), test
        assert all(row[k] for k in ("wanted", "measured", "why")), test


def test_every_row_names_a_test_marked_through_it(marks):
    rows = unmet_rows()
    for test in rows:
        items = [i for i in marks if i == test or i.startswith(test + "[")]
        assert items, f"UNMET.md names {test}, which pytest does not collect"
        for i in items:
            xfail = [m for m in marks[i] if "strict" in m]
            assert len(xfail) == 1 and xfail[0]["strict"] is True, (i, marks[i])
            assert xfail[0]["raises"] == "AssertionError", (i, marks[i])
            assert xfail[0]["reason"].startswith(f"UNMET.md: wanted {rows[test]['wanted']}"), i


def test_every_expected_failure_has_its_row(marks):
    rows = unmet_rows()
    marked = [i for i, m in marks.items() if any("strict" in x for x in m)]
    without = [i for i in marked if row_of(i, rows) is None]
    assert not without, without


def test_nothing_is_skipped_or_marked_by_hand(marks):
    skipped = [i for i, m in marks.items() if any("skip" in x for x in m)]
    assert not skipped, skipped
    found = [f"{p.name}:{n}" for p in sorted(TESTS.glob("*.py")) if p.name != "conftest.py"
             for n, line in enumerate(p.read_text().splitlines(), 1)
             if BY_HAND.search(line) and p.name != Path(__file__).name]
    assert not found, found


def test_a_skip_fails_the_run(tmp_path):
    """A test that skips itself makes the run fail, with conftest.py's rules."""
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "conftest.py").write_text((TESTS / "conftest.py").read_text())
    body = "import pytest\n\ndef test_quiet():\n    pytest.skip('not today')\n"
    (tmp_path / "tests" / "test_quiet.py").write_text(body)
    (tmp_path / "UNMET.md").write_text("# Unmet figures\n")
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          "--rootdir", str(tmp_path), "-c", os.devnull, str(tmp_path / "tests")],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0 and "skipped (nothing may be)" in run.stdout, run.stdout[-800:]


def _release_check(unmet: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "-s", "--no-print-directory", "release-check", f"UNMET={unmet}"],
                          cwd=REPO, capture_output=True, text=True)


def test_release_is_refused_while_a_row_is_listed(tmp_path):
    header = "\n".join(UNMET.read_text().splitlines()[:2]) + "\n\n| test id | figure wanted | figure " \
             "measured | why |\n|---|---|---|---|\n"
    one_row = tmp_path / "one.md"
    one_row.write_text(header + "| `tests/test_x.py::test_y` | a | b | c |\n")
    empty = tmp_path / "empty.md"
    empty.write_text(header)
    refused = _release_check(one_row)
    assert refused.returncode != 0 and "1 row" in refused.stdout + refused.stderr, refused
    assert _release_check(empty).returncode == 0


def _listed_run(tmp_path: Path, body: str, unmet: str | None) -> subprocess.CompletedProcess:
    """pytest, with conftest.py's rules, on one test file `body` and UNMET.md `unmet`
    (None: no UNMET.md at all)."""
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "conftest.py").write_text((TESTS / "conftest.py").read_text())
    (tmp_path / "tests" / "test_listed.py").write_text(body)
    if unmet is not None:
        (tmp_path / "UNMET.md").write_text(unmet)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "--rootdir", str(tmp_path), "-c", os.devnull, str(tmp_path / "tests")],
                          cwd=tmp_path, capture_output=True, text=True)


ROW = ("| test id | figure wanted | figure measured | why |\n|---|---|---|---|\n"
       "| `tests/test_listed.py::test_listed` | a | b | c |\n")
HOW = {  # how a listed test ends, and whether that is its expected failure
    "its assertion fails": ("    assert 1 == 2\n", True),
    "it crashes": ("    raise RuntimeError('no such tool')\n", False),
    "it fails its set-up": ("    pytest.fail('build/x.lib is missing: run `make` first')\n", False),
    "a file it reads is missing": ("    open('no_such_report.txt').read()\n", False),
}


@pytest.mark.parametrize("how", HOW)
def test_only_the_measured_assertion_is_a_listed_failure(how, tmp_path):
    """A test listed in UNMET.md is expected to fail by its assertion only: a crash, a
    missing file or a failed set-up fails the run."""
    line, expected = HOW[how]
    run = _listed_run(tmp_path, f"import pytest\n\ndef test_listed():\n{line}", ROW)
    assert (run.returncode == 0) is expected, run.stdout[-800:]
    assert ("1 xfailed" in run.stdout) is expected, run.stdout[-800:]


@pytest.mark.parametrize("unmet", [None, ROW.replace("`tests/test_listed.py::test_listed`",
                                                     "tests/test_listed.py::test_listed"),
                                   ROW + "| `tests/test_listed.py::test_listed` | a | b |\n"],
                         ids=["missing", "no backticks", "three cells"])
def test_an_unreadable_list_fails_the_run(unmet, tmp_path):
    """UNMET.md missing, or a row that does not parse: the run fails, naming the list."""
    run = _listed_run(tmp_path, "def test_listed():\n    assert 1 == 2\n", unmet)
    assert run.returncode != 0 and "UNMET.md" in run.stdout + run.stderr, run.stdout[-800:]
