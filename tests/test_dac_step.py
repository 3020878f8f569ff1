import pytest

import blockdeck

UNITS = 156


def run_bench(folder, stand_in, vdd=1.2):
    return blockdeck.run_bench(folder, "dac_step.sp", stand_in, vdd)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_ideal_dac(tmp_path, vdd):
    result, figures = run_bench(tmp_path, "dac_ideal.spice", vdd)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["step_max_lsb"] == pytest.approx(1.0, abs=1e-5)
    assert figures["step_min_lsb"] == pytest.approx(1.0, abs=1e-5)
    # the half cell stays off and the reference diode's 500 ua stays out of the dac's supply
    assert figures["zero_code_iref"] == pytest.approx(134 / UNITS, abs=1e-5)
    assert figures["full_scale_iref"] == pytest.approx(197 / UNITS, abs=1e-5)


@pytest.mark.parametrize("stand_in", ["dac_first_step_doubled.spice", "dac_last_step_doubled.spice"])
def test_one_step_doubled(tmp_path, stand_in):
    result, figures = run_bench(tmp_path, stand_in)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    mean_step = 64 / 63
    assert figures["step_max_lsb"] == pytest.approx(2 / mean_step, abs=1e-5)
    assert figures["step_min_lsb"] == pytest.approx(1 / mean_step, abs=1e-5)
    assert figures["full_scale_iref"] == pytest.approx(198 / UNITS, abs=1e-5)


def test_falling_step(tmp_path):
    result, figures = run_bench(tmp_path, "dac_falling_step.spice")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    mean_step = 61 / 63
    assert figures["step_min_lsb"] == pytest.approx(-1 / mean_step, abs=1e-5)
    assert figures["step_max_lsb"] == pytest.approx(1 / mean_step, abs=1e-5)


def test_no_figure_without_a_rising_dac(tmp_path):
    result, figures = run_bench(tmp_path, "dac_flat.spice")
    assert not figures
    assert "does not rise from code 0 to code 63" in result.stdout


def test_no_figure_without_the_dac(tmp_path):
    result, figures = run_bench(tmp_path, "dac_missing.spice")
    assert not figures
