"""Irva's own solver: device tables that ngspice builds from the kit's model, and the
circuit solved on them (modified nodal analysis, Newton)."""
