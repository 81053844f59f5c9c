"""Files and folders a command is given: an input is read, and an output place checked
before any work starts, with every refusal an IrvaError that names the path."""
from __future__ import annotations

import os
from pathlib import Path

from .errors import IrvaError


def _file_on_the_way(path: Path) -> Path | None:
    """The nearest existing ancestor of `path` when it is not a folder (`a/b` under a
    file `a`), else None."""
    for parent in path.parents:
        if os.path.lexists(parent):
            return None if os.path.isdir(parent) else parent
    return None


def read_input(path: str | Path, cell: str, step: str, what: str) -> str:
    """The text of the input file `path`, a `what` ("netlist file", "Liberty file")."""
    path = Path(path)
    if os.path.isdir(path):
        raise IrvaError(cell, step, f"{what} {path} is a folder, not a file")
    blocker = _file_on_the_way(path)
    if blocker is not None:
        raise IrvaError(cell, step, f"no {what} {path}: {blocker} is a file, not a folder")
    if not os.path.lexists(path):
        raise IrvaError(cell, step, f"no {what} {path}")
    try:
        return path.read_text(errors="replace")
    except OSError as e:
        raise IrvaError(cell, step, f"cannot read {what} {path}: {e.strerror}") from None


def _can_be_made(path: Path, cell: str, option: str) -> None:
    """`path` can be made or replaced: under no file, its nearest existing folder writable."""
    blocker = _file_on_the_way(path)
    if blocker is not None:
        raise IrvaError(cell, "output", f"{option} {path}: {blocker} is a file, not a folder")
    there = next((p for p in path.parents if os.path.isdir(p)), Path("."))
    if not os.access(there, os.W_OK | os.X_OK):
        raise IrvaError(cell, "output", f"{option} {path}: cannot write in {there}")


def folder_to_write(path: str | Path, cell: str, option: str) -> Path:
    """`path`, named by `option`, as a folder that is there or can be made (nothing is
    made here)."""
    path = Path(path)
    if os.path.lexists(path) and not os.path.isdir(path):
        raise IrvaError(cell, "output", f"{option} {path} is a file, not a folder")
    if os.path.isdir(path):
        if not os.access(path, os.W_OK | os.X_OK):
            raise IrvaError(cell, "output", f"{option} {path}: cannot write in it")
        return path
    _can_be_made(path, cell, option)
    return path


def file_to_write(path: str | Path, cell: str, option: str) -> Path:
    """`path`, named by `option`, as a file that can be written, replacing an older one."""
    path = Path(path)
    if os.path.isdir(path):
        raise IrvaError(cell, "output", f"{option} {path} is a folder, not a file")
    _can_be_made(path, cell, option)
    return path
