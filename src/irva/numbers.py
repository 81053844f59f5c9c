"""Numbers read off a tool's printed text."""
from __future__ import annotations

import math


def finite_float(text: str) -> float | None:
    """The finite number `text` spells, or None (not a number, nan or inf): a printed
    line whose number is None is an unparsed line to its reader, never a zero."""
    try:
        x = float(text)
    except ValueError:
        return None
    return x if math.isfinite(x) else None
