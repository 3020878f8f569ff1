import math

import numpy as np
import pytest

from haltrim import ReductionError, wrdata
from haltrim.noise import BOLTZMANN, T0, noise_factor, noise_figure_db, noise_figures

SOURCE_DENSITY = 4 * 1.380649e-23 * 290 * 50


def write_noise(folder, frequency, factor, resistance=50.0):
    density = np.sqrt(np.asarray(factor) * 4 * BOLTZMANN * T0 * resistance)
    wrdata.write(folder / "noise.dat", {"frequency": np.asarray(frequency, float), "inoise_spectrum": density})


def test_constants():
    assert BOLTZMANN == 1.380649e-23
    assert T0 == 290.0


def test_source_alone_is_0_db():
    assert noise_figure_db(math.sqrt(SOURCE_DENSITY)) == pytest.approx(0.0, abs=1e-12)


def test_doubled_noise_power_is_3_db():
    assert noise_figure_db(math.sqrt(2 * SOURCE_DENSITY)) == pytest.approx(3.0103, abs=1e-4)


def test_noiseless_source_adds_the_source_share():
    assert noise_factor(math.sqrt(SOURCE_DENSITY), source_included=False) == pytest.approx(2.0)
    assert noise_figure_db(math.sqrt(0.2 * SOURCE_DENSITY), source_included=False) == pytest.approx(
        10 * math.log10(1.2))


def test_source_resistance_is_a_parameter():
    density = math.sqrt(4 * 1.380649e-23 * 290 * 75 * 2)
    assert noise_factor(density, resistance=75) == pytest.approx(2.0)
    assert noise_factor(density, resistance=37.5) == pytest.approx(4.0)


def test_factor_below_one_fails():
    with pytest.raises(ReductionError, match="not noisy at 290 K"):
        noise_factor(math.sqrt(0.9 * SOURCE_DENSITY))


def test_negative_density_fails():
    with pytest.raises(ReductionError, match="non-negative"):
        noise_factor(np.array([1e-9, -1e-9]))


def test_figures_interpolate_the_noise_factor(tmp_path):
    write_noise(tmp_path, [2e9, 3e9, 5e9, 6e9], [2, 4, 3, 5])
    figures = noise_figures(tmp_path)
    assert figures["nf_2g44_db"] == pytest.approx(10 * math.log10(2.88), abs=1e-9)
    assert figures["nf_5g2_db"] == pytest.approx(10 * math.log10(3.4), abs=1e-9)


def test_figures_with_another_source_resistance(tmp_path):
    write_noise(tmp_path, [2e9, 6e9], [3, 3], resistance=100)
    assert noise_figures(tmp_path, resistance=100)["nf_5g2_db"] == pytest.approx(10 * math.log10(3))
    assert noise_figures(tmp_path)["nf_5g2_db"] == pytest.approx(10 * math.log10(6))


def test_band_outside_the_sweep(tmp_path):
    write_noise(tmp_path, [2.5e9, 6e9], [2, 2])
    with pytest.raises(ReductionError, match="noise.dat: 2.44e\\+09 Hz lies outside the sweep"):
        noise_figures(tmp_path)


def test_missing_file(tmp_path):
    with pytest.raises(ReductionError, match="noise.dat is missing"):
        noise_figures(tmp_path)


def test_missing_vector(tmp_path):
    wrdata.write(tmp_path / "noise.dat", {"frequency": [1e9, 6e9], "onoise_spectrum": [1e-9, 1e-9]})
    with pytest.raises(ReductionError, match="no vector inoise_spectrum"):
        noise_figures(tmp_path)
