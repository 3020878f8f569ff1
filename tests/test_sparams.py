import math

import numpy as np
import pytest

from haltrim import ReductionError, wrdata
from haltrim.sparams import (BYPASS_CODES, STRESS_CODES, at_frequency, band_figures, edwards_sinsky_mu,
                             l3_figures, least_k, rollett_k, sparam_figures, stability_figures, state_name,
                             stress_figures, stress_name)

SWEEP = np.array([0.1, 1, 2, 5, 11, 12, 15, 20]) * 1e9


def write_sp(path, frequency, s11, s12, s21, s22):
    size = len(frequency)
    columns = {"frequency": np.asarray(frequency, dtype=float)}
    for name, value in (("s_1_1", s11), ("s_2_1", s21), ("s_1_2", s12), ("s_2_2", s22)):
        columns[name] = np.broadcast_to(np.asarray(value, dtype=complex), (size,)).copy()
    wrdata.write(path, columns)


def write_matched(path, coupling, frequency=SWEEP):
    # S11 = S22 = 0 and |S12 S21| = x give K = (1 + x^2) / (2 x) and mu = 1 / x
    coupling = np.broadcast_to(np.asarray(coupling, dtype=float), (len(frequency),))
    write_sp(path, frequency, 0, coupling / 2, 2 * np.exp(0.3j), 0)


def k_of(coupling):
    return (1 + coupling ** 2) / (2 * coupling)


def test_interpolation_is_linear_in_the_complex_value():
    frequency = [1e9, 2e9, 3e9]
    values = np.array([0, 1 + 1j, 3 - 1j])
    assert at_frequency(frequency, values, 2.44e9) == pytest.approx(1.88 + 0.12j)
    assert at_frequency(frequency, values, 2e9) == 1 + 1j
    assert at_frequency(frequency, values, 3e9) == 3 - 1j
    assert at_frequency(frequency, values, 1e9) == 0


@pytest.mark.parametrize("target", [0.5e9, 3.01e9])
def test_interpolation_outside_the_sweep_fails(target):
    with pytest.raises(ReductionError, match="outside the sweep"):
        at_frequency([1e9, 2e9, 3e9], np.zeros(3), target)


def test_matched_3db_attenuator():
    through = 1 / math.sqrt(2)
    assert rollett_k(0, through, through, 0) == pytest.approx(1.25, abs=1e-12)
    assert edwards_sinsky_mu(0, through, through, 0) == pytest.approx(2.0, abs=1e-12)


def test_unequal_ports():
    # with S22 = 0, mu = (1 - |S11|) / |S12 S21| = 2.5, where the port-swapped
    # form gives 1 / (|S11| + |S12 S21|) = 1.43
    s11, s12, s21, s22 = 0.5j, 0.1j, -2.0, 0.0
    assert rollett_k(s11, s12, s21, s22) == pytest.approx(1.975, abs=1e-12)
    assert edwards_sinsky_mu(s11, s12, s21, s22) == pytest.approx(2.5, abs=1e-12)


def test_potentially_unstable_two_port():
    s11, s12, s21, s22 = 0.9, 0.2, 3.0, 0.9
    assert rollett_k(s11, s12, s21, s22) == pytest.approx(-0.5759 / 1.2, abs=1e-12)
    assert edwards_sinsky_mu(s11, s12, s21, s22) == pytest.approx(0.19 / 1.311, abs=1e-12)


def test_unilateral_point_is_unconditionally_stable():
    assert rollett_k(0.3, 0, 2, 0.3) == np.inf


@pytest.mark.parametrize("worst_first", [True, False])
def test_least_k_picks_the_worse_frequency(tmp_path, worst_first):
    coupling = np.full(len(SWEEP), 0.5)
    worse, better = (1, 4) if worst_first else (4, 1)
    coupling[worse] = 0.8
    coupling[better] = 0.7
    path = tmp_path / "sp.dat"
    write_matched(path, coupling)
    k, frequency = least_k(path)
    assert k == pytest.approx(k_of(0.8), abs=1e-12)
    assert frequency == SWEEP[worse]


def test_least_k_ignores_points_above_the_band(tmp_path):
    coupling = np.full(len(SWEEP), 0.5)
    coupling[6] = 0.95
    path = tmp_path / "sp.dat"
    write_matched(path, coupling)
    assert least_k(path) == (pytest.approx(1.25, abs=1e-12), 0.1e9)
    assert least_k(path, stop=20e9)[1] == 15e9


@pytest.mark.parametrize("frequency", [SWEEP[1:], SWEEP[:4]])
def test_least_k_needs_the_whole_band(tmp_path, frequency):
    path = tmp_path / "sp.dat"
    write_matched(path, 0.5, frequency)
    with pytest.raises(ReductionError, match="does not cover"):
        least_k(path)


def write_states(folder, special=(), bypassed=(), stressed=()):
    plain = folder / "plain.dat"
    write_matched(plain, 0.5)
    text = plain.read_text()
    for code in range(64):
        for half in range(2):
            (folder / state_name(code, half)).write_text(text)
    for code in BYPASS_CODES:
        (folder / state_name(code, 0, bypass=True)).write_text(text)
    for code in STRESS_CODES:
        for half in range(2):
            (folder / stress_name(code, half)).write_text(text)
    plain.unlink()
    for (code, half), coupling in special:
        write_matched(folder / state_name(code, half), coupling)
    for code, coupling in bypassed:
        write_matched(folder / state_name(code, 0, bypass=True), coupling)
    for (code, half), coupling in stressed:
        write_matched(folder / stress_name(code, half), coupling)


def with_dip(index, coupling):
    values = np.full(len(SWEEP), 0.5)
    values[index] = coupling
    return values


@pytest.mark.parametrize("worst_first", [True, False])
def test_stability_picks_the_worst_state(tmp_path, worst_first):
    first, last = (0, 0), (63, 1)
    worst, other = (first, last) if worst_first else (last, first)
    write_states(tmp_path, [(worst, with_dip(4, 0.8)), (other, with_dip(2, 0.7))])
    figures = stability_figures(tmp_path)
    assert figures["k_min"] == pytest.approx(k_of(0.8), abs=1e-12)
    assert (figures["worst_code"], figures["worst_half"]) == worst
    assert figures["worst_freq_ghz"] == pytest.approx(11.0)


@pytest.mark.parametrize("worst_first", [True, False])
def test_stability_picks_the_worst_frequency(tmp_path, worst_first):
    coupling = np.full(len(SWEEP), 0.5)
    coupling[1], coupling[4] = (0.8, 0.7) if worst_first else (0.7, 0.8)
    write_states(tmp_path, [((37, 1), coupling)])
    figures = stability_figures(tmp_path)
    assert (figures["worst_code"], figures["worst_half"]) == (37, 1)
    assert figures["worst_freq_ghz"] == pytest.approx(1.0 if worst_first else 11.0)


@pytest.mark.parametrize("wide, narrow", [((5, 0), (6, 1)), ((6, 1), (5, 0))])
def test_stability_wide_band_mu_and_delta(tmp_path, wide, narrow):
    write_states(tmp_path, [(wide, with_dip(6, 0.95)), (narrow, with_dip(4, 0.6))])
    figures = stability_figures(tmp_path)
    assert figures["k_min"] == pytest.approx(k_of(0.6), abs=1e-12)
    assert figures["k_min_20g"] == pytest.approx(k_of(0.95), abs=1e-12)
    assert figures["mu_min"] == pytest.approx(1 / 0.95, abs=1e-12)
    assert figures["delta_max"] == pytest.approx(0.95, abs=1e-12)
    assert (figures["worst_code"], figures["worst_half"]) == narrow


def test_stability_ignores_mu_and_delta_beyond_20_ghz(tmp_path):
    sweep = np.append(SWEEP, [30e9, 40e9])
    coupling = np.full(len(sweep), 0.5)
    coupling[-1] = 0.99
    plain = tmp_path / "plain.dat"
    write_matched(plain, coupling, sweep)
    text = plain.read_text()
    for code in range(64):
        for half in range(2):
            (tmp_path / state_name(code, half)).write_text(text)
    for code in BYPASS_CODES:
        (tmp_path / state_name(code, 0, bypass=True)).write_text(text)
    plain.unlink()
    figures = stability_figures(tmp_path)
    assert figures["mu_min"] == pytest.approx(2.0, abs=1e-12)
    assert figures["delta_max"] == pytest.approx(0.5, abs=1e-12)


def test_stability_names_a_missing_state(tmp_path):
    write_states(tmp_path)
    (tmp_path / "stab_c17_h1.dat").unlink()
    with pytest.raises(ReductionError, match="1 of 128 stability states are missing: stab_c17_h1.dat"):
        stability_figures(tmp_path)


@pytest.mark.parametrize("bypass_worse", [True, False])
def test_stability_takes_in_the_bypassed_states(tmp_path, bypass_worse):
    plain, bypassed = (0.7, 0.8) if bypass_worse else (0.8, 0.7)
    write_states(tmp_path, special=[((20, 0), with_dip(3, plain))], bypassed=[(20, with_dip(3, bypassed))])
    figures = stability_figures(tmp_path)
    assert figures["k_min"] == pytest.approx(k_of(0.8), abs=1e-12)
    assert figures["mu_min"] == pytest.approx(1 / 0.8, abs=1e-12)
    assert (figures["worst_code"], figures["worst_half"], figures["worst_bypass"]) == (20, 0, int(bypass_worse))


def test_stability_names_a_missing_bypassed_state(tmp_path):
    write_states(tmp_path)
    (tmp_path / "stab_c44_h0_bypass.dat").unlink()
    with pytest.raises(ReductionError, match="1 of 16 states with RB bypassed are missing: stab_c44_h0_bypass.dat"):
        stability_figures(tmp_path)


def test_stability_ignores_the_stress_states(tmp_path):
    write_states(tmp_path, stressed=[((63, 1), with_dip(4, 0.9))])
    assert stability_figures(tmp_path)["k_min"] == pytest.approx(k_of(0.5), abs=1e-12)


@pytest.mark.parametrize("worst_first", [True, False])
def test_stress_picks_the_worst_state(tmp_path, worst_first):
    first, last = (0, 0), (63, 1)
    worst, other = (first, last) if worst_first else (last, first)
    write_states(tmp_path, special=[((8, 1), with_dip(4, 0.95))],
                 stressed=[(worst, with_dip(2, 0.8)), (other, with_dip(4, 0.7))])
    figures = stress_figures(tmp_path)
    assert figures["k_stress_min"] == pytest.approx(k_of(0.8), abs=1e-12)
    assert figures["mu_stress_min"] == pytest.approx(1 / 0.8, abs=1e-12)
    assert (figures["stress_worst_code"], figures["stress_worst_half"]) == worst
    assert figures["stress_worst_freq_ghz"] == pytest.approx(2.0)


def test_stress_runs_on_every_eighth_code_and_the_top_one():
    assert STRESS_CODES == (0, 8, 16, 24, 32, 40, 48, 56, 63)
    assert BYPASS_CODES == tuple(range(0, 64, 4))


def test_stress_names_a_missing_state(tmp_path):
    write_states(tmp_path)
    (tmp_path / "stress_c63_h1.dat").unlink()
    with pytest.raises(ReductionError, match="1 of 18 package stress states are missing: stress_c63_h1.dat"):
        stress_figures(tmp_path)


def test_stress_garbled_state(tmp_path):
    write_states(tmp_path)
    path = tmp_path / "stress_c16_h0.dat"
    path.write_text(path.read_text()[:-40] + "\n")
    with pytest.raises(ReductionError, match="stress_c16_h0.dat: line 9 has"):
        stress_figures(tmp_path)


def test_stability_with_no_states(tmp_path):
    with pytest.raises(ReductionError, match="128 of 128"):
        stability_figures(tmp_path)


def test_stability_empty_state(tmp_path):
    write_states(tmp_path)
    (tmp_path / "stab_c40_h0.dat").write_text("")
    with pytest.raises(ReductionError, match="stab_c40_h0.dat is empty"):
        stability_figures(tmp_path)


def test_stability_garbled_state(tmp_path):
    write_states(tmp_path)
    path = tmp_path / "stab_c09_h1.dat"
    path.write_text(path.read_text()[:-40] + "\n")
    with pytest.raises(ReductionError, match="stab_c09_h1.dat: line 9 has"):
        stability_figures(tmp_path)


def test_stability_short_sweep(tmp_path):
    write_states(tmp_path)
    write_matched(tmp_path / "stab_c63_h0.dat", 0.5, SWEEP[:4])
    with pytest.raises(ReductionError, match="stab_c63_h0.dat sweeps .* does not cover"):
        stability_figures(tmp_path)


def test_stability_missing_vector(tmp_path):
    write_states(tmp_path)
    wrdata.write(tmp_path / "stab_c02_h0.dat", {"frequency": SWEEP, "s_1_1": np.zeros(len(SWEEP), complex)})
    with pytest.raises(ReductionError, match="no vector s_1_2"):
        stability_figures(tmp_path)


def test_sparam_figures_interpolate(tmp_path):
    frequency = [2.4e9, 2.5e9, 5.1e9, 5.3e9]
    s21 = [3, 3j, 2, 4]
    s11 = [0.1, 0.1, -0.2j, 0.2]
    s22 = [0.5, 0.3, 0.3, 0.3]
    write_sp(tmp_path / "sp.dat", frequency, s11, 0.01, s21, s22)
    figures = sparam_figures(tmp_path)
    assert figures["s21_2g44_db"] == pytest.approx(20 * math.log10(math.hypot(1.8, 1.2)), abs=1e-9)
    assert figures["s21_5g2_db"] == pytest.approx(20 * math.log10(3), abs=1e-9)
    assert figures["s11_2g44_db"] == pytest.approx(-20, abs=1e-9)
    assert figures["s11_5g2_db"] == pytest.approx(20 * math.log10(math.hypot(0.1, 0.1)), abs=1e-9)
    assert figures["s22_2g44_db"] == pytest.approx(20 * math.log10(0.42), abs=1e-9)
    assert figures["s22_5g2_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-9)


def test_sparam_band_outside_the_sweep(tmp_path):
    write_sp(tmp_path / "sp.dat", [1e9, 5e9], 0.1, 0.01, 3, 0.1)
    with pytest.raises(ReductionError, match="5.2e\\+09 Hz lies outside the sweep"):
        sparam_figures(tmp_path)


def test_sparam_needs_complex_columns(tmp_path):
    columns = {"frequency": [1e9, 6e9]}
    for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2"):
        columns[name] = np.array([0.1, 0.1])
    wrdata.write(tmp_path / "sp.dat", columns)
    with pytest.raises(ReductionError, match="one column where a complex vector"):
        sparam_figures(tmp_path)


BAND_SWEEP = np.linspace(2.3e9, 5.5e9, 321)


@pytest.mark.parametrize("rising", [True, False])
def test_band_edges_find_the_worst_point_at_either_end(tmp_path, rising):
    ghz = BAND_SWEEP / 1e9
    shape = ghz if rising else 8 - ghz
    write_sp(tmp_path / "sp.dat", BAND_SWEEP, 0.1 * shape, 0.01, shape, 0.2)
    figures = band_figures(tmp_path)
    low, high = (2.4, 5.15) if rising else (2.4835, 5.35)
    worst_low, worst_high = (2.4835, 5.35) if rising else (2.4, 5.15)
    assert figures["s21_min_2g4_db"] == pytest.approx(20 * math.log10(low if rising else 8 - low), abs=1e-9)
    assert figures["s21_min_5g_db"] == pytest.approx(20 * math.log10(high if rising else 8 - high), abs=1e-9)
    reflection = (lambda f: 0.1 * f) if rising else (lambda f: 0.1 * (8 - f))
    assert figures["s11_max_2g4_db"] == pytest.approx(20 * math.log10(reflection(worst_low)), abs=1e-9)
    assert figures["s11_max_5g_db"] == pytest.approx(20 * math.log10(reflection(worst_high)), abs=1e-9)


def test_band_edges_find_a_dip_inside_the_band(tmp_path):
    gain = np.where(np.isclose(BAND_SWEEP, 5.25e9), 0.5, 2.0)
    write_sp(tmp_path / "sp.dat", BAND_SWEEP, 0.1, 0.01, gain, 0.2)
    assert band_figures(tmp_path)["s21_min_5g_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_band_edges_need_the_whole_band(tmp_path):
    sweep = np.linspace(2.3e9, 5.3e9, 301)
    write_sp(tmp_path / "sp.dat", sweep, 0.1, 0.01, 2.0, 0.2)
    with pytest.raises(ReductionError, match="does not cover"):
        band_figures(tmp_path)


@pytest.mark.parametrize("with_coil, shorted", [(4.0, 2.0), (2.0, 4.0)])
def test_l3_gain_has_the_sign_of_the_difference(tmp_path, with_coil, shorted):
    write_sp(tmp_path / "sp.dat", BAND_SWEEP, 0.1j, 0.01, with_coil, 0.2)
    write_sp(tmp_path / "sp_l3short.dat", BAND_SWEEP, 0.1j, 0.01, shorted, 0.2)
    figures = l3_figures(tmp_path)
    expected = 20 * math.log10(with_coil / shorted)
    assert figures["l3_gain_2g44_db"] == pytest.approx(expected, abs=1e-9)
    assert figures["l3_gain_5g2_db"] == pytest.approx(expected, abs=1e-9)


def test_l3_gain_needs_the_shorted_run(tmp_path):
    write_sp(tmp_path / "sp.dat", BAND_SWEEP, 0.1j, 0.01, 4.0, 0.2)
    with pytest.raises(ReductionError, match="sp_l3short.dat"):
        l3_figures(tmp_path)
