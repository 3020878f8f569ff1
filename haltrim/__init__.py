"""Reductions of the haltrim-lna benches' ngspice output."""
import math


class ReductionError(Exception):
    """A bench's output is missing, garbled or cannot give the figure asked for."""


def figure_lines(figures, format_value):
    """Lines of 'name = value' for signoff, refusing a value that is not finite."""
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ReductionError(f"{name} is not a finite number ({value})")
        lines.append(f"{name} = {format_value(name, value)}")
    return lines
