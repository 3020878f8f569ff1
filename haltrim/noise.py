from pathlib import Path

import numpy as np

from haltrim import ReductionError, wrdata
from haltrim.sparams import BANDS, at_frequency

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(inoise, resistance=50.0, source_included=True):
    """Noise factor from .noise's input-referred spectrum (V/sqrt(Hz)) at the source EMF.

    With source_included the spectrum holds the source resistor's own noise at T0.
    Otherwise the source resistor was noiseless and only the added noise is in it.
    """
    inoise = np.asarray(inoise)
    if np.iscomplexobj(inoise) or (inoise < 0).any():
        raise ReductionError("inoise_spectrum must be a real, non-negative density")
    if resistance <= 0:
        raise ReductionError(f"source resistance {resistance:g} ohm is not positive")
    ratio = inoise ** 2 / (4 * BOLTZMANN * T0 * resistance)
    if not source_included:
        return 1 + ratio

    # below 1 only when the source resistor was colder than T0 or silent
    if (ratio < 1 - 1e-6).any():
        raise ReductionError(
            f"noise factor {ratio.min():.4f} is below 1, so the source resistor is not noisy at {T0:g} K")
    return ratio


def noise_figure_db(inoise, resistance=50.0, source_included=True):
    return 10 * np.log10(noise_factor(inoise, resistance, source_included))


def noise_figures(folder, resistance=50.0, source_included=True):
    path = Path(folder) / "noise.dat"
    table = wrdata.read(path, scale="frequency")
    factor = noise_factor(table.real("inoise_spectrum"), resistance, source_included)
    figures = {}
    for target, label in BANDS:
        try:
            value = at_frequency(table.scale, factor, target)
        except ReductionError as error:
            raise ReductionError(f"{path.name}: {error}") from None
        figures[f"nf_{label}_db"] = float(10 * np.log10(value))
    return figures
