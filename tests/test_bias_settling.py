import math

import numpy as np
import pytest

from haltrim import ReductionError, wrdata
from haltrim.bias_settling import FLOOR, NOISE, remaining_error, settling_figures, trial_settling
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
    assert remaining_error(*samples) == pytest.approx((-math.exp(-3), math.exp(-3)), rel=1e-12)
    assert remaining_error(*[2 - value for value in samples]) == pytest.approx(
        (math.exp(-3), math.exp(-3)), rel=1e-12)


def test_decay_below_the_floor_reads_the_floor():
    # 0.6 + 10 mV exp(-t / 40 ns) at 200, 300 and 400 ns keeps 0.45 uV, below a floor of 20 uV
    samples = [0.6 + 10e-3 * math.exp(-n / 40) for n in (200, 300, 400)]
    estimate, bound = remaining_error(*samples, floor=20e-6)
    assert estimate == pytest.approx(10e-3 * math.exp(-10), rel=1e-5)
    assert bound == 20e-6


# solver noise of 9 uV either way on a settled level, and a decay whose last step is lost in it
@pytest.mark.parametrize("samples", [
    (0.6, 0.6 + 9e-6, 0.6 - 9e-6),
    (0.6, 0.6 - 9e-6, 0.6 + 9e-6),
    (0.6, 0.6 + 2e-6, 0.6 + 3e-6),
    (0.6 - 60e-6, 0.6, 0.6 - 8e-6),
])
def test_noise_window_is_settled_to_the_floor(samples):
    assert remaining_error(*samples, floor=NOISE) == (0.0, NOISE)


@pytest.mark.parametrize("samples, floor", [
    ((0.5, 0.501, 0.503), 0.0),
    ((0.5, 0.501, 0.499), 0.0),
    ((0.5, 0.5, 0.501), 0.0),
    ((0.6, 0.6 + 5e-6, 0.6 + 45e-6), NOISE),
    ((0.6, 0.6 + 40e-6, 0.6 - 30e-6), NOISE),
    ((0.6, 0.6 - 30e-6, 0.6 - 70e-6), NOISE),
])
def test_no_decay_fails(samples, floor):
    with pytest.raises(ReductionError, match="no decay"):
        remaining_error(*samples, floor=floor)


@pytest.mark.parametrize("samples", [(0.6, math.nan, 0.6), (0.6, 0.6, math.inf), (math.nan, 0.6, 0.6)])
def test_garbled_samples_fail(samples):
    with pytest.raises(ReductionError, match="not all finite"):
        remaining_error(*samples, floor=NOISE)


def read_floor(value):
    # the floor is a share of half an LSB taken from the unsettled samples, so it is not exact
    return value == pytest.approx(FLOOR, rel=0.1)


def test_single_pole_of_87_ns():
    # bit 4 steps by 16 codes and keeps exp(-398 / 87) of it 2 ns before its strobe
    columns, remaining = sar_columns(TIME, SUPPLY, RELEASE, 45.3, [87 * NS] * 6, step=STEP)
    trials = settle(columns)
    assert [trial["bit"] for trial in trials] == [5, 4, 3, 2, 1, 0]
    assert [trial["code"] for trial in trials] == [32, 48, 40, 44, 46, 45]
    assert trials[1]["error_half_lsb"] == pytest.approx(16 * math.exp(-398 / 87) * 2, rel=1e-3)
    assert read_floor(trials[0]["error_half_lsb"])
    for trial, exact in zip(trials, remaining):
        assert trial["half_lsb"] == pytest.approx(STEP / 2, rel=1e-6)
        assert trial["remaining"] == pytest.approx(exact, rel=1e-6, abs=1e-9)
    for trial, exact in zip(trials[1:], remaining[1:]):
        assert trial["error_half_lsb"] == pytest.approx(abs(exact) / (STEP / 2), rel=1e-6)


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
    for bit, exact in zip(range(5, -1, -1), expected):
        figure = figures[f"vg1_settle_bit{bit}_half_lsb"]
        assert read_floor(figure) if exact < FLOOR else figure == pytest.approx(exact, rel=1e-5)
    assert figures["vg1_half_lsb_mv"] == pytest.approx(2.5, rel=1e-6)


def test_falling_vg1_with_the_code():
    columns, remaining = sar_columns(TIME, SUPPLY, RELEASE, 45.3, [87 * NS] * 6, start=1.0, step=-STEP)
    trials = settle(columns)
    assert trials[1]["error_half_lsb"] == pytest.approx(abs(remaining[1]) / (STEP / 2), rel=1e-6)


def test_bypass_then_rb_with_solver_noise():
    # bits 5 to 2 at 49 ns with the bypass closed, bits 1 and 0 at 144 ns through rb, a half LSB of
    # 0.5 mV, and 9 uV of noise on every sample, whose fast windows read the noise floor
    step = 1e-3
    taus = [49 * NS] * 4 + [144 * NS] * 2
    columns, remaining = sar_columns(TIME, SUPPLY, RELEASE, 45.3, taus, step=step)
    noise = np.random.default_rng(7).uniform(-9e-6, 9e-6, len(TIME))
    floor = NOISE / (step / 2)
    for vg1, accuracy in ((columns["vg1"], 1e-3), (columns["vg1"] + noise, 0.35)):
        trials = settle({**columns, "vg1": vg1})
        assert [trial["error_half_lsb"] for trial in trials[:4]] == pytest.approx([floor] * 4, rel=0.02)
        # bit 1 steps by two codes and keeps exp(-398 / 144) of it, bit 0 starts from what bit 1 left
        assert trials[4]["error_half_lsb"] == pytest.approx(4 * math.exp(-398 / 144), rel=accuracy)
        assert trials[5]["error_half_lsb"] == pytest.approx(abs(remaining[5]) / (step / 2), rel=accuracy)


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
