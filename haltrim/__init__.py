"""Reductions of the haltrim-lna benches' ngspice output."""


class ReductionError(Exception):
    """A bench's output is missing, garbled or cannot give the figure asked for."""
