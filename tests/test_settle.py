import math

import numpy as np
import pytest

from haltrim import ReductionError
from haltrim.settle import (code_from_bits, rising_edge, settle_time, tail_mean, value_at,
                            whole_cycles, window_mean)

NS = 1e-9


def test_window_mean_of_a_ramp_on_an_uneven_grid():
    time = np.array([0.0, 0.1, 0.35, 0.4, 0.9, 1.0])
    assert window_mean(time, time, 0.0, 1.0) == pytest.approx(0.5, abs=1e-15)
    assert window_mean(time, time, 0.25, 0.75) == pytest.approx(0.5, abs=1e-15)
    assert window_mean(time, 3 * time + 1, 0.2, 0.3) == pytest.approx(1.75, abs=1e-15)


def test_window_mean_weights_by_time():
    # 1 for 0.9 s and 3 for 0.1 s, with a 1 ms step between them
    time = np.array([0.0, 0.8995, 0.9005, 1.0])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    assert window_mean(time, value, 0.0, 1.0) == pytest.approx(1.2, abs=1e-12)


def test_window_outside_the_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ReductionError, match="outside the record"):
        window_mean(time, time, -0.1, 0.5)
    with pytest.raises(ReductionError, match="empty"):
        window_mean(time, time, 0.5, 0.5)


def test_tail_mean_is_the_last_five_percent():
    time = np.linspace(0, 100, 1001)
    assert tail_mean(time, time) == pytest.approx(97.5, abs=1e-12)


def test_value_at_interpolates():
    assert value_at([0.0, 2.0], [1.0, 5.0], 0.5) == pytest.approx(2.0)
    with pytest.raises(ReductionError, match="outside"):
        value_at([0.0, 2.0], [1.0, 5.0], 2.5)


def test_rising_edge():
    time = np.arange(10.0)
    value = np.array([0, 0, 1, 1, 0, 0, 0, 0.25, 1.25, 1.25])
    assert rising_edge(time, value, 0.5) == pytest.approx(1.5)
    assert rising_edge(time, value, 0.5, after=3) == pytest.approx(7.25)
    with pytest.raises(ReductionError, match="never rises"):
        rising_edge(time, value, 0.5, after=8.5)


def test_falling_waveform_has_no_rising_edge():
    with pytest.raises(ReductionError, match="never rises"):
        rising_edge(np.arange(4.0), np.array([1.0, 0.8, 0.2, 0.0]), 0.5)


def approach(time, final=8e-3, start=5e-3, tau=100 * NS):
    return final - (final - start) * np.exp(-time / tau)


def test_exponential_settling():
    time = np.arange(0, 2001) * NS
    current = approach(time)
    # |8 - 5| exp(-t / tau) = 0.08 mA at t = tau ln(37.5) = 362.5 ns
    expected = math.ceil(100 * math.log(37.5)) * NS
    assert settle_time(time, current, 8e-3, 0.01) == pytest.approx(expected)


def test_settling_restarts_after_an_excursion():
    time = np.arange(0, 2001) * NS
    current = approach(time)
    bump = (time >= 700 * NS) & (time < 760 * NS)
    current[bump] *= 1.02
    assert settle_time(time, current, 8e-3, 0.01) == pytest.approx(760 * NS)


def test_settling_waits_for_enable():
    time = np.arange(0, 2001) * NS
    enabled = time >= 1200 * NS
    assert settle_time(time, approach(time), 8e-3, 0.01, enabled) == pytest.approx(1200 * NS)


def test_settling_counts_from_start():
    time = np.arange(0, 2001) * NS
    current = np.full(len(time), 8e-3)
    current[100:200] = 6e-3
    assert settle_time(time, current, 8e-3, 0.01) == pytest.approx(200 * NS)
    assert settle_time(time, current, 8e-3, 0.01, start=500 * NS) == pytest.approx(500 * NS)


def test_unsettled_end_fails():
    time = np.arange(0, 2001) * NS
    current = approach(time)
    current[-1] = 9e-3
    with pytest.raises(ReductionError, match="not settled at the end"):
        settle_time(time, current, 8e-3, 0.01)
    with pytest.raises(ReductionError, match="not settled at the end"):
        settle_time(time, approach(time), 8e-3, 0.01, time < 1500 * NS)


def test_whole_cycles_round_up():
    assert whole_cycles(2.42e-6, 100 * NS) == 25
    assert whole_cycles(2.0e-6, 100 * NS) == 20
    assert whole_cycles(30 * 100 * NS * (1 + 1e-12), 100 * NS) == 30
    assert whole_cycles(0.0, 100 * NS) == 0
    with pytest.raises(ReductionError):
        whole_cycles(1e-6, 0.0)


def test_code_bits_most_significant_first():
    assert code_from_bits([1.2, 0, 1.2, 1.2, 0, 1.2], 1.2) == 45
    assert code_from_bits([0, 0, 0, 0, 0, 1.1], 1.2) == 1
    assert code_from_bits([1.1, 0, 0, 0, 0, 0.05], 1.2) == 32


def test_code_bit_in_between_fails():
    with pytest.raises(ReductionError, match="code bit 3 sits at 0.600 V"):
        code_from_bits([1.2, 0, 0.6, 1.2, 0, 1.2], 1.2)
