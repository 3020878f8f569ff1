import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from haltrim import ReductionError, wrdata
from haltrim.noise import noise_figures
from haltrim.sparams import (determinant, edwards_sinsky_mu, least_k, read_sparams, rollett_k,
                             sparam_figures)
from haltrim.tones import transducer_gain_db

CASES = Path(__file__).parent / "cases"
PAD_DB = 10 * math.log10(2)


def run_deck(name, folder):
    shutil.copy(CASES / name, folder / name)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder


def test_pad_sparams_and_stability(tmp_path):
    run_deck("sp_pad.sp", tmp_path)
    frequency, s = read_sparams(tmp_path / "sp.dat")
    assert frequency[0] == 0.1e9 and frequency[-1] == 20e9
    s11, s12, s21, s22 = s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"]
    np.testing.assert_allclose(20 * np.log10(abs(s21)), -PAD_DB, atol=1e-6)
    np.testing.assert_allclose(rollett_k(s11, s12, s21, s22), 1.25, atol=1e-6)
    np.testing.assert_allclose(edwards_sinsky_mu(s11, s12, s21, s22), 2.0, atol=1e-6)
    np.testing.assert_allclose(abs(determinant(s11, s12, s21, s22)), 0.5, atol=1e-6)
    assert least_k(tmp_path / "sp.dat")[0] == pytest.approx(1.25, abs=1e-6)


def test_perfect_match_has_no_return_loss_in_db(tmp_path):
    run_deck("sp_pad.sp", tmp_path)
    with pytest.raises(ReductionError, match="s11 at 2.44e\\+09 Hz: zero magnitude"):
        sparam_figures(tmp_path)


def test_series_resistor(tmp_path):
    run_deck("sp_series.sp", tmp_path)
    figures = sparam_figures(tmp_path)
    for label in ("2g44", "5g2"):
        assert figures[f"s21_{label}_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-6)
        assert figures[f"s11_{label}_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
        assert figures[f"s22_{label}_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert least_k(tmp_path / "sp.dat", stop=6e9)[0] == pytest.approx(1.0, abs=1e-6)


def test_pad_noise_figure_at_290_k(tmp_path):
    run_deck("noise_pad_290k.sp", tmp_path)
    figures = noise_figures(tmp_path)
    assert figures["nf_2g44_db"] == pytest.approx(PAD_DB, abs=1e-4)
    assert figures["nf_5g2_db"] == pytest.approx(PAD_DB, abs=1e-4)


def test_pad_noise_figure_at_85_c(tmp_path):
    # F = 1 + (L - 1) T / T0 with L = 2 and the pad at 358.15 K
    run_deck("noise_pad_85c.sp", tmp_path)
    expected = 10 * math.log10(1 + 358.15 / 290)
    figures = noise_figures(tmp_path)
    assert figures["nf_2g44_db"] == pytest.approx(expected, abs=1e-4)
    assert figures["nf_5g2_db"] == pytest.approx(expected, abs=1e-4)


def test_pad_noise_figure_with_a_noiseless_source(tmp_path):
    run_deck("noise_pad_quiet_85c.sp", tmp_path)
    expected = 10 * math.log10(1 + 358.15 / 290)
    figures = noise_figures(tmp_path, source_included=False)
    assert figures["nf_2g44_db"] == pytest.approx(expected, abs=1e-4)
    assert figures["nf_5g2_db"] == pytest.approx(expected, abs=1e-4)


def test_pad_tone_gain(tmp_path):
    run_deck("tone_pad.sp", tmp_path)
    table = wrdata.read(tmp_path / "rf.dat", scale="time")
    for frequency in (2.44e9, 5.2e9, 3.52e9):
        gain = transducer_gain_db(table.scale, table.real("out"), table.real("src"), frequency, 25e-9, 50e-9)
        assert gain == pytest.approx(-PAD_DB, abs=1e-3)
