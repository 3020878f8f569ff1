from pathlib import Path

import numpy as np

from haltrim import ReductionError, wrdata
from haltrim.sparams import CODES, HALVES


def loop_name(code, half):
    return f"loop_c{code:02d}_h{half}.dat"


def resonance_conductances(frequency, impedance):
    """Conductance and frequency at each zero crossing of the driving-point susceptance."""
    if np.any(impedance == 0):
        raise ReductionError("the driving-point impedance is exactly zero somewhere")
    admittance = 1 / impedance
    susceptance = admittance.imag
    found = []
    for index in np.nonzero(np.sign(susceptance[:-1]) * np.sign(susceptance[1:]) < 0)[0]:
        share = susceptance[index] / (susceptance[index] - susceptance[index + 1])
        conductance = admittance.real[index] + share * (admittance.real[index + 1] - admittance.real[index])
        at = frequency[index] + share * (frequency[index + 1] - frequency[index])
        found.append((float(conductance), float(at)))
    return found


def least_conductance(frequency, impedance):
    """Least conductance at a parallel resonance; with no resonance, the least conductance of the sweep."""
    found = resonance_conductances(frequency, impedance)
    if found:
        return min(found)
    conductance = (1 / impedance).real
    index = int(np.argmin(conductance))
    return float(conductance[index]), float(frequency[index])


def loop_figures(folder, stop=40e9):
    folder = Path(folder)
    states = [(code, half) for code in range(CODES) for half in range(HALVES)]
    missing = [loop_name(code, half) for code, half in states if not (folder / loop_name(code, half)).is_file()]
    if missing:
        shown = " ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise ReductionError(f"{len(missing)} of {len(states)} loop states are missing: {shown}")

    worst = None
    for code, half in states:
        path = folder / loop_name(code, half)
        table = wrdata.read(path, scale="frequency")
        frequency = table.scale
        if frequency[-1] < stop * 0.999:
            raise ReductionError(f"{path.name} ends at {frequency[-1]:g} Hz, short of {stop:g} Hz")
        conductance, at = least_conductance(frequency, table.complex("zd1"))
        if worst is None or conductance < worst[0]:
            worst = (conductance, code, half, at)

    return {
        "loop_g_min_ms": worst[0] * 1e3,
        "loop_worst_code": worst[1],
        "loop_worst_half": worst[2],
        "loop_worst_freq_ghz": worst[3] / 1e9,
    }
