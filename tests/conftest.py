"""Shared pytest fixtures."""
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
