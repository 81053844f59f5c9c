"""Irva: Liberty from standard-cell transistor netlists."""
from .errors import IrvaError

__all__ = ["IrvaError"]
