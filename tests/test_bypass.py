import pytest

import blockdeck


def run_bench(folder, stand_in, vdd=1.2):
    return blockdeck.run_bench(folder, "bypass.sp", stand_in, vdd)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_switch_of_4_kohm(tmp_path, vdd):
    result, figures = run_bench(tmp_path, "bypass_4k.spice", vdd)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["ron_kohm"] == pytest.approx(4.0, rel=1e-4)
    assert figures["closed_kohm"] == pytest.approx(11 * 4 / 15, rel=1e-4)
    assert figures["open_kohm"] == pytest.approx(11.0, rel=1e-4)
    # vg1 at +1 ua with the switch closed: vb's 0.7 v, the drops of the test current and the leakage
    vb = 0.7 + 360 * (1e-6 - 150e-9)
    assert figures["vg1_v"] == pytest.approx(vb + 11e3 * 4e3 / 15e3 * (1e-6 - 150e-9), abs=1e-6)


@pytest.mark.parametrize("stand_in", ["bypass_none.spice", "bypass_inverted.spice"])
def test_no_figure_without_a_closing_switch(tmp_path, stand_in):
    result, figures = run_bench(tmp_path, stand_in)
    assert "ron_kohm" not in figures
    assert "between vb and vg1" in result.stdout


def test_no_figure_without_the_dac(tmp_path):
    result, figures = run_bench(tmp_path, "dac_missing.spice")
    assert "ron_kohm" not in figures
