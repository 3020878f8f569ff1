from pathlib import Path

import numpy as np

from haltrim import ReductionError, wrdata

PORTS = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
BANDS = ((2.44e9, "2g44"), (5.2e9, "5g2"))
EDGES = ((2.400e9, 2.4835e9, "2g4"), (5.15e9, 5.35e9, "5g"))
BAND_POINTS = 41
CODES = 64
HALVES = 2

# the search visits these codes with RB bypassed (the trials of bits 5 to 2), and the package
# stress runs on every eighth code and the top one
BYPASS_CODES = tuple(range(0, CODES, 4))
STRESS_CODES = tuple(range(0, CODES, 8)) + (CODES - 1,)

# relative slack on band edges, for rounding in the written frequencies
EDGE = 1e-6


def at_frequency(frequency, values, target):
    """Value at target, interpolated linearly between the two nearest points."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if len(frequency) == 0:
        raise ReductionError("empty sweep")
    if (np.diff(frequency) <= 0).any():
        raise ReductionError("the frequency sweep is not strictly increasing")
    low, high = frequency[0], frequency[-1]
    if target < low * (1 - EDGE) or target > high * (1 + EDGE):
        raise ReductionError(f"{target:g} Hz lies outside the sweep {low:g} to {high:g} Hz")
    if target <= low:
        return values[0]
    if target >= high:
        return values[-1]
    upper = int(np.searchsorted(frequency, target))
    if frequency[upper] == target:
        return values[upper]
    lower = upper - 1
    weight = (target - frequency[lower]) / (frequency[upper] - frequency[lower])
    return values[lower] + weight * (values[upper] - values[lower])


def db(value):
    magnitude = np.abs(value)
    if np.any(magnitude == 0):
        raise ReductionError("zero magnitude has no value in dB")
    return 20 * np.log10(magnitude)


def determinant(s11, s12, s21, s22):
    return s11 * s22 - s12 * s21


def rollett_k(s11, s12, s21, s22):
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = determinant(s11, s12, s21, s22)
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    coupling = 2 * abs(s12 * s21)

    # a unilateral point has K = +inf, which is kept, while 0/0 is refused below
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / coupling
    if np.isnan(k).any():
        raise ReductionError("K is undefined where S12 S21 and the numerator are both zero")
    return k


def edwards_sinsky_mu(s11, s12, s21, s22):
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = determinant(s11, s12, s21, s22)
    denominator = abs(s22 - delta * np.conj(s11)) + abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - abs(s11) ** 2) / denominator
    if np.isnan(mu).any():
        raise ReductionError("mu is undefined where its numerator and denominator are both zero")
    return mu


def read_sparams(path):
    table = wrdata.read(path, scale="frequency")
    frequency = table.scale
    if len(frequency) > 1 and (np.diff(frequency) <= 0).any():
        raise ReductionError(f"{Path(path).name}: the frequency sweep is not strictly increasing")
    return frequency, {name: table.complex(name) for name in PORTS}


def _require_span(path, frequency, start, stop):
    if frequency[0] > start * (1 + EDGE) or frequency[-1] < stop * (1 - EDGE):
        raise ReductionError(
            f"{Path(path).name} sweeps {frequency[0]:g} to {frequency[-1]:g} Hz, "
            f"which does not cover {start:g} to {stop:g} Hz")


def _in_band(path, frequency, start, stop):
    band = (frequency >= start * (1 - EDGE)) & (frequency <= stop * (1 + EDGE))
    if not band.any():
        raise ReductionError(f"{Path(path).name} has no point from {start:g} to {stop:g} Hz")
    return band


def least_k(path, start=0.1e9, stop=12e9):
    """Least Rollett K of one S-parameter file between start and stop, and its frequency."""
    frequency, s = read_sparams(path)
    _require_span(path, frequency, start, stop)
    band = _in_band(path, frequency, start, stop)
    k = rollett_k(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])[band]
    index = int(np.argmin(k))
    return float(k[index]), float(frequency[band][index])


def centre_figures(frequency, s, path="sp.dat"):
    """S21, S11 and S22 in dB at both band centres, from the arrays that read_sparams gives."""
    figures = {}
    for port, name in (("s_2_1", "s21"), ("s_1_1", "s11"), ("s_2_2", "s22")):
        for target, label in BANDS:
            try:
                figures[f"{name}_{label}_db"] = float(db(at_frequency(frequency, s[port], target)))
            except ReductionError as error:
                raise ReductionError(f"{Path(path).name}: {name} at {target:g} Hz: {error}") from None
    return figures


def sparam_figures(folder):
    path = Path(folder) / "sp.dat"
    frequency, s = read_sparams(path)
    return centre_figures(frequency, s, path)


def band_figures(folder):
    """Least S21 and greatest S11 over each WLAN band, from sp.dat."""
    path = Path(folder) / "sp.dat"
    frequency, s = read_sparams(path)
    return edge_figures(frequency, s, path)


def edge_figures(frequency, s, path="sp.dat"):
    """Least S21 and greatest S11 over each WLAN band, from the arrays that read_sparams gives."""
    figures = {}
    for start, stop, label in EDGES:
        _require_span(path, frequency, start, stop)
        points = np.linspace(start, stop, BAND_POINTS)
        inside = frequency[(frequency > start) & (frequency < stop)]
        points = np.union1d(points, inside)
        gain = db(np.array([at_frequency(frequency, s["s_2_1"], f) for f in points]))
        reflection = db(np.array([at_frequency(frequency, s["s_1_1"], f) for f in points]))
        figures[f"s21_min_{label}_db"] = float(gain.min())
        figures[f"s11_max_{label}_db"] = float(reflection.max())
    return figures


def l3_figures(folder):
    """S21 gained from L3: sp.dat less sp_l3short.dat, L3 shorted at the same operating point."""
    folder = Path(folder)
    with_coil = sparam_figures(folder)
    frequency, s = read_sparams(folder / "sp_l3short.dat")
    figures = {}
    for target, label in BANDS:
        try:
            shorted = float(db(at_frequency(frequency, s["s_2_1"], target)))
        except ReductionError as error:
            raise ReductionError(f"sp_l3short.dat: s21 at {target:g} Hz: {error}") from None
        figures[f"l3_gain_{label}_db"] = with_coil[f"s21_{label}_db"] - shorted
    return figures


def state_name(code, half, bypass=False):
    return f"stab_c{code:02d}_h{half}{'_bypass' if bypass else ''}.dat"


def stress_name(code, half):
    return f"stress_c{code:02d}_h{half}.dat"


def _require_states(folder, names, what):
    missing = [name for name in names if not (folder / name).is_file()]
    if missing:
        shown = " ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise ReductionError(f"{len(missing)} of {len(names)} {what} are missing: {shown}")


def _worst_states(folder, states, start, stop, wide_stop):
    """Least K over start to stop, and least mu and largest |D| up to wide_stop, over the states,
    each a (name, label) pair."""
    worst = None
    k_wide = np.inf
    mu_min = np.inf
    delta_max = 0.0
    for name, label in states:
        path = folder / name
        frequency, s = read_sparams(path)
        _require_span(path, frequency, start, wide_stop)
        k = rollett_k(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])

        band = _in_band(path, frequency, start, stop)
        index = int(np.argmin(np.where(band, k, np.inf)))
        if worst is None or k[index] < worst[0]:
            worst = (float(k[index]), label, float(frequency[index]))

        # the sweep runs on to 40 GHz for the loop figures, so mu and delta stop at wide_stop
        wide = _in_band(path, frequency, start, wide_stop)
        k_wide = min(k_wide, float(k[wide].min()))
        mu = edwards_sinsky_mu(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])
        mu_min = min(mu_min, float(mu[wide].min()))
        delta = abs(determinant(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"]))
        delta_max = max(delta_max, float(delta[wide].max()))
    return worst, k_wide, mu_min, delta_max


def stability_figures(folder, start=0.1e9, stop=12e9, wide_stop=20e9):
    folder = Path(folder)
    states = [(state_name(code, half), (code, half, 0)) for code in range(CODES) for half in range(HALVES)]
    _require_states(folder, [name for name, _ in states], "stability states")
    bypassed = [(state_name(code, 0, bypass=True), (code, 0, 1)) for code in BYPASS_CODES]
    _require_states(folder, [name for name, _ in bypassed], "states with RB bypassed")

    worst, k_wide, mu_min, delta_max = _worst_states(folder, states + bypassed, start, stop, wide_stop)
    code, half, bypass = worst[1]
    return {
        "k_min": worst[0],
        "k_min_20g": k_wide,
        "mu_min": mu_min,
        "delta_max": delta_max,
        "worst_code": code,
        "worst_half": half,
        "worst_bypass": bypass,
        "worst_freq_ghz": worst[2] / 1e9,
    }


def stress_figures(folder, start=0.1e9, stop=12e9, wide_stop=20e9):
    """The same figures over the package stress states."""
    folder = Path(folder)
    states = [(stress_name(code, half), (code, half)) for code in STRESS_CODES for half in range(HALVES)]
    _require_states(folder, [name for name, _ in states], "package stress states")

    worst, _, mu_min, _ = _worst_states(folder, states, start, stop, wide_stop)
    return {
        "k_stress_min": worst[0],
        "mu_stress_min": mu_min,
        "stress_worst_code": worst[1][0],
        "stress_worst_half": worst[1][1],
        "stress_worst_freq_ghz": worst[2] / 1e9,
    }
