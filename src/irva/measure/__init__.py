"""Measurement procedures: each takes a cell's recognition to ngspice jobs and back to
plain numbers (arcless.py: the cells without logic arcs). Only liberty.py writes text."""
