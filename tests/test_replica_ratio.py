import pytest

import blockdeck


def run_bench(folder, stand_in, vdd=1.2):
    return blockdeck.run_bench(folder, "replica_ratio.sp", stand_in, vdd)


@pytest.mark.parametrize("stand_in, current_ua", [("replica_sink_550u.spice", 550.0),
                                                  ("replica_sink_450u.spice", 450.0)])
def test_ten_percent_either_way(tmp_path, stand_in, current_ua):
    result, figures = run_bench(tmp_path, stand_in)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["i_m1_ma"] == pytest.approx(8.0, abs=0.01)
    assert figures["i_replica_ua"] == pytest.approx(current_ua, abs=0.01)
    expected = 100 * abs(16 * current_ua * 1e-3 / figures["i_m1_ma"] - 1)
    assert figures["ratio_error_pct"] == pytest.approx(expected, abs=1e-3)
    assert figures["ratio_error_pct"] == pytest.approx(10.0, abs=0.02)


def test_no_figure_without_8_ma(tmp_path):
    result, figures = run_bench(tmp_path, "replica_sink_450u.spice", vdd=0.5)
    assert "ratio_error_pct" not in figures
    assert "the vg1 search found no 8 ma" in result.stdout


def test_no_figure_without_the_replica(tmp_path):
    result, figures = run_bench(tmp_path, "replica_sink_none.spice")
    assert "ratio_error_pct" not in figures
