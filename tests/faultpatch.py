"""The fixed list of planted faults: unified diffs under tests/faults, each applied by a
test to a copy (of a source file, a deck, a Liberty sample or a netlist), never to the
tree itself, and never chosen by a switch of the product.

A patch opens with lines of text before its diff; the first says `Deliberate test bug:`
and what it breaks, the next which test applies it and what must catch it. Its paths
are `a/<path>` and `b/<path>`: relative to the repository (src/irva/..., samples/...,
tests/cases/...), or, for the kit's own files, to $PDK_ROOT (ihp-sg13g2/libs.ref/...).
A source file it changes also gets a first line `# DELIBERATE TEST BUG` in its copy.

`git apply` applies it with no fuzz: a patch that no longer applies fails its test."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import types
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
FAULTS = REPO / "tests" / "faults"
LABEL = "Deliberate test bug:"


def fault_patch(name: str) -> Path:
    """The patch `name` (with or without .patch), checked for its label."""
    path = FAULTS / (name if name.endswith(".patch") else f"{name}.patch")
    if not path.is_file():
        pytest.fail(f"fault patch {path.name} is missing from tests/faults")
    first = path.read_text().splitlines()[:1]
    if not first or not first[0].startswith(LABEL):
        pytest.fail(f"fault patch {path.name} does not open with '{LABEL}'")
    return path


def targets(name: str) -> list[str]:
    """The paths the patch changes, as its `+++ b/` lines name them."""
    found = re.findall(r"^\+\+\+ b/(\S+)", fault_patch(name).read_text(), re.M)
    if not found:
        pytest.fail(f"fault patch {name} holds no diff")
    return found


def apply_fault(name: str, root: Path) -> None:
    """Apply the patch under `root`, where copies of its targets already lie."""
    done = subprocess.run(["git", "apply", "--verbose", str(fault_patch(name))], cwd=root,
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"fault patch {name} does not apply under {root}: {done.stderr.strip()}")


def patched_copy(name: str, tmp_path: Path, source: Path | None = None) -> Path:
    """A copy of the patch's one target with the patch applied, at tmp_path/faulty/<target>.

    `source` is the file copied (default: the target in the repository); a patch of
    samples/<library> applies to the library `make` built from the same sources, a patch of
    a kit file to that file under $PDK_ROOT."""
    (target,) = targets(name)
    src = source if source is not None else REPO / target
    root = tmp_path / "faulty"
    copy = root / target
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_bytes(src.read_bytes())
    apply_fault(name, root)
    if copy.read_bytes() == src.read_bytes():
        pytest.fail(f"fault patch {name} changed nothing in {target}")
    return copy


def patched_folder(name: str, tmp_path: Path) -> Path:
    """A copy of the folder of the patch's one target (the deck templates, say), the
    target patched and every other file as it is; the test hands the folder to whoever
    reads it (ngspice.DECKS)."""
    target = patched_copy(name, tmp_path)
    (path,) = targets(name)
    for other in (REPO / path).parent.iterdir():
        if other.is_file() and not (target.parent / other.name).exists():
            shutil.copy(other, target.parent / other.name)
    return target.parent


def patched_module(name: str, tmp_path: Path, monkeypatch) -> types.ModuleType:
    """The product module the patch changes, loaded from its patched copy as a module of
    its own (`irva.<module>_with_bug`); the test hands it to whoever calls it."""
    (target,) = targets(name)
    if not (target.startswith("src/irva/") and target.endswith(".py")):
        pytest.fail(f"fault patch {name} changes {target}, not a module of src/irva")
    source = patched_copy(name, tmp_path).read_text()
    if not source.startswith("# DELIBERATE TEST BUG"):
        pytest.fail(f"the copy of {target} patched by {name} does not open with '# DELIBERATE TEST BUG'")
    dotted = target[len("src/"):-len(".py")].replace("/", ".")
    module = types.ModuleType(f"{dotted}_with_bug")
    module.__package__ = dotted.rsplit(".", 1)[0]
    module.__file__ = str(tmp_path / "faulty" / target)
    monkeypatch.setitem(sys.modules, module.__name__, module)
    exec(compile(source, module.__file__, "exec"), module.__dict__)
    return module
