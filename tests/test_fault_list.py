"""The fixed list of planted faults (tests/faults/*.patch): each is labelled, names the test
that applies it, is applied by that test, and stands in the README's list; none leans on
a line that changes from run to run."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from faultpatch import FAULTS, LABEL

REPO = Path(__file__).resolve().parents[1]
PATCHES = sorted(FAULTS.glob("*.patch"))


def test_the_list_is_not_empty():
    assert len(PATCHES) >= 10, [p.name for p in PATCHES]
    assert not [p for p in FAULTS.iterdir() if p.suffix != ".patch"], "tests/faults holds patches alone"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_each_patch_is_labelled_and_applied_by_its_test(patch):
    lines = patch.read_text().splitlines()
    assert lines[0].startswith(LABEL), lines[0]
    m = re.match(r"Applied by (tests/test_\w+\.py)::(test_\w+) ", lines[1])
    assert m, f"{patch.name}: its second line names no test: {lines[1]}"
    test_file, test = REPO / m.group(1), m.group(2)
    assert test_file.is_file(), m.group(1)
    source = test_file.read_text()
    assert re.search(rf"^def {test}\(", source, re.M), f"{m.group(1)} has no {test}"
    assert patch.stem in source, f"{m.group(1)} never names {patch.stem}"
    assert re.search(r"^--- a/\S+$", patch.read_text(), re.M) and re.search(r"^@@ ", patch.read_text(), re.M)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_no_patch_leans_on_the_date(patch):
    """A Liberty's `date` changes every day: no hunk may hold it as context."""
    hunks = patch.read_text().split("\n@@ ")[1:]
    assert not [h for h in hunks if re.search(r"^[ -]\s*date : ", h, re.M)], patch.name


def test_the_readme_lists_every_patch():
    readme = (REPO / "README.md").read_text()
    listed = set(re.findall(r"`tests/faults/([\w.-]+\.patch)`", readme))
    assert listed == {p.name for p in PATCHES}, (sorted(listed ^ {p.name for p in PATCHES}))


@pytest.mark.parametrize("sample", sorted((REPO / "samples").glob("*.lib")), ids=lambda p: p.name)
def test_each_sample_is_what_make_wrote(sample):
    """A Liberty patch is written against a committed sample and applied to the library
    `make` built: each sample is that library, line for line but for its `date`."""
    from conftest import built

    def lines(path):
        return [ln for ln in path.read_text().splitlines() if not ln.strip().startswith("date :")]
    assert lines(sample) == lines(built(sample.name)), f"{sample.name} differs from build/: run `make samples`"
