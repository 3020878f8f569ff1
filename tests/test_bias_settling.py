import math

import numpy as np
import pytest

from haltrim import ReductionError, wrdata
from haltrim.bias_settling import remaining_error, settling_figures, trial_settling
from sar_record import NS, PERIOD, sar_columns

RELEASE = 1000 * NS
TIME = np.arange(5001) * NS
SUPPLY = np.full(len(TIME), 1.2)
STEP = 5e-3
BITS = [f"code{bit}" for bit in reversed(range(6))]


def settle(columns, supply=SUPPLY, release=RELEASE, period=PERIOD):
    return trial_settling(TIME, columns["strobe"], columns["vg1"], [columns[name] for name in BITS],
                          supply, release, period)


def test_three_point_extrapolation():
    # 1 - exp(-t / tau) at t = tau, 2 tau and 3 tau, final value 1
    samples = [1 - math.exp(-n) for n in (1, 2, 3)]
    assert remaining_error(*samples) == pytest.approx(-math.exp(-3), rel=1e-12)
    assert remaining_error(*[2 - value for value in samples]) == pytest.approx(math.exp(-3), rel=1e-12)


def test_window_below_the_floor_is_settled():
    assert remaining_error(0.6, 0.6 + 2e-6, 0.6 + 3e-6, floor=1e-5) == pytest.approx(1e-6)


@pytest.mark.parametrize("samples", [(0.5, 0.501, 0.503), (0.5, 0.501, 0.499), (0.5, 0.5, 0.501)])
def test_no_decay_fails(samples):
    with pytest.raises(ReductionError):
        remaining_error(*samples)


def test_single_pole_of_87_ns():
    # bit 4 steps by 16 codes and keeps exp(-398 / 87) of it 2 ns before its strobe
    columns, remaining = sar_columns(TIME, SUPPLY, RELEASE, 45.3, [87 * NS] * 6, step=STEP)
    trials = settle(columns)
    assert [trial["bit"] for trial in trials] == [5, 4, 3, 2, 1, 0]
    assert [trial["code"] for trial in trials] == [32, 48, 40, 44, 46, 45]
    assert trials[1]["error_half_lsb"] == pytest.approx(16 * math.exp(-398 / 87) * 2, rel=1e-3)
    for trial, exact in zip(trials, remaining):
        assert trial["half_lsb"] == pytest.approx(STEP / 2, rel=1e-6)
        assert trial["remaining"] == pytest.approx(exact, rel=1e-6, abs=1e-9)
        assert trial["error_half_lsb"] == pytest.approx(abs(exact) / (STEP / 2), rel=1e-6, abs=1e-6)


# the slow trial first on bit 4, then on bit 0
@pytest.mark.parametrize("taus, worst_bit", [
    ([40, 120, 40, 40, 40, 40], 4),
    ([40, 40, 40, 40, 40, 200], 0),
])
def test_worst_bit_in_both_orders(tmp_path, taus, worst_bit):
    columns, remaining = sar_columns(TIME, SUPPLY, RELEASE, 20.6, [tau * NS for tau in taus], step=STEP)
    columns = {"time": TIME, "v_vdd": SUPPLY, **columns}
    wrdata.write(tmp_path / "cal.dat", columns)
    figures = settling_figures(wrdata.read(tmp_path / "cal.dat", scale="time"), RELEASE, PERIOD)
    expected = [abs(value) / (STEP / 2) for value in remaining]
    assert figures["vg1_settle_half_lsb"] == pytest.approx(max(expected), rel=1e-5)
    assert figures[f"vg1_settle_bit{worst_bit}_half_lsb"] == figures["vg1_settle_half_lsb"]
    assert [figures[f"vg1_settle_bit{bit}_half_lsb"] for bit in range(5, -1, -1)] == pytest.approx(
        expected, rel=1e-5, abs=1e-6)
    assert figures["vg1_half_lsb_mv"] == pytest.approx(2.5, rel=1e-6)


def test_falling_vg1_with_the_code():
    columns, remaining = sar_columns(TIME, SUPPLY, RELEASE, 45.3, [87 * NS] * 6, start=1.0, step=-STEP)
    trials = settle(columns)
    assert trials[1]["error_half_lsb"] == pytest.approx(abs(remaining[1]) / (STEP / 2), rel=1e-6)


def test_five_strobes_fail():
    columns, _ = sar_columns(TIME, SUPPLY, RELEASE, 45.3, [87 * NS] * 6)
    columns["strobe"][TIME > 4000 * NS] = 0
    with pytest.raises(ReductionError, match="5 times"):
        settle(columns)


def test_code_that_is_no_trial_fails():
    columns, _ = sar_columns(TIME, SUPPLY, RELEASE, 45.3, [87 * NS] * 6)
    columns["code0"] = SUPPLY.copy()
    with pytest.raises(ReductionError, match="no trial of bit"):
        settle(columns)


def test_code_change_inside_the_window_fails():
    columns, _ = sar_columns(TIME, SUPPLY, RELEASE, 45.3, [87 * NS] * 6)
    columns["code2"][(TIME > 2450 * NS) & (TIME < 2470 * NS)] = 1.2
    with pytest.raises(ReductionError, match="changes inside the window"):
        settle(columns)


def test_ringing_vg1_fails():
    columns, _ = sar_columns(TIME, SUPPLY, RELEASE, 45.3, [87 * NS] * 6)
    columns["vg1"] = columns["vg1"] + 1e-3 * np.cos(2 * np.pi * TIME / (200 * NS))
    with pytest.raises(ReductionError, match="no decay"):
        settle(columns)


def test_vg1_that_ignores_the_code_fails():
    columns, _ = sar_columns(TIME, SUPPLY, RELEASE, 45.3, [87 * NS] * 6, step=0)
    with pytest.raises(ReductionError):
        settle(columns)


def test_record_without_vg1_fails(tmp_path):
    columns, _ = sar_columns(TIME, SUPPLY, RELEASE, 45.3, [87 * NS] * 6)
    del columns["vg1"]
    wrdata.write(tmp_path / "cal.dat", {"time": TIME, "v_vdd": SUPPLY, **columns})
    with pytest.raises(ReductionError, match="no vector vg1"):
        settling_figures(wrdata.read(tmp_path / "cal.dat", scale="time"), RELEASE, PERIOD)
