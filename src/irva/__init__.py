"""Irva: Liberty from standard-cell transistor netlists."""
import os

# one thread per process, as for ngspice: the work is spread over a process pool, and a
# BLAS that threads every small solve only fights it for the cores
for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

from .errors import IrvaError  # noqa: E402

__all__ = ["IrvaError"]
