import math

import numpy as np
import pytest

from haltrim import ReductionError
from haltrim.tones import (available_power_dbm, power_dbm, tone_amplitude, tone_phasor,
                           transducer_gain_db, two_tone)

F1, F2, FNOTCH = 2.44e9, 5.2e9, 3.52e9

# the two-tone window must span whole periods of 20 MHz, since 2.42 GHz is not a multiple of 40 MHz
LOW, HIGH = 2.42e9, 2.46e9


def jittered_time(stop, step=1e-12, seed=11):
    steps = step * (0.5 + np.random.default_rng(seed).random(int(stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < stop]


def cosine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def test_tone_on_an_uneven_grid():
    time = jittered_time(60e-9)
    value = 0.3 + cosine(time, 0.25, F1, 0.4) + cosine(time, 0.1, F2, -1.2) + cosine(time, 0.05, FNOTCH)
    assert tone_amplitude(time, value, F1, 25e-9, 50e-9) == pytest.approx(0.25, rel=3e-4)
    assert tone_amplitude(time, value, F2, 25e-9, 50e-9) == pytest.approx(0.1, rel=3e-4)
    assert tone_amplitude(time, value, FNOTCH, 25e-9, 50e-9) == pytest.approx(0.05, rel=3e-4)


def test_tone_on_an_exact_grid():
    time = np.arange(2001) * 25e-9 / 2000
    value = cosine(time, 0.7, F1, 0.9) + cosine(time, 2.0, F2)
    phasor = tone_phasor(time, value, F1, 0.0, 25e-9, samples=2000)
    assert abs(phasor) == pytest.approx(0.7, abs=1e-12)
    assert np.angle(phasor) == pytest.approx(0.9, abs=1e-12)


def test_window_of_part_periods_fails():
    time = jittered_time(60e-9)
    with pytest.raises(ReductionError, match="not a whole number"):
        tone_amplitude(time, cosine(time, 1, F1), F1, 25e-9, 50.1e-9)
    with pytest.raises(ReductionError, match="60.5000 periods"):
        tone_amplitude(time, cosine(time, 1, LOW), LOW, 25e-9, 50e-9)


def test_window_outside_the_record_fails():
    time = jittered_time(40e-9)
    with pytest.raises(ReductionError, match="outside the record"):
        tone_amplitude(time, cosine(time, 1, F1), F1, 25e-9, 50e-9)


def test_waveform_length_mismatch_fails():
    time = jittered_time(60e-9)
    with pytest.raises(ReductionError, match="differ in length"):
        tone_amplitude(time, cosine(time, 1, F1)[:-1], F1, 25e-9, 50e-9)


def test_transducer_gain():
    time = jittered_time(60e-9)
    source = cosine(time, 0.1, F1) + cosine(time, 0.1, F2, 0.5)
    # a 12 dB gain at F1 and 3 dB loss at F2, each on top of the matched-load halving
    out = 0.5 * (cosine(time, 0.1 * 10 ** (12 / 20), F1, 2.0) + cosine(time, 0.1 * 10 ** (-3 / 20), F2, -0.7))
    assert transducer_gain_db(time, out, source, F1, 25e-9, 50e-9) == pytest.approx(12.0, abs=0.01)
    assert transducer_gain_db(time, out, source, F2, 25e-9, 50e-9) == pytest.approx(-3.0, abs=0.01)


def test_gain_without_a_source_tone_fails():
    time = jittered_time(60e-9)
    source = cosine(time, 0.1, F1)
    with pytest.raises(ReductionError, match="no tone at 5.2e\\+09"):
        transducer_gain_db(time, source, source, F2, 25e-9, 50e-9)


def test_power_units():
    assert power_dbm(math.sqrt(0.1)) == pytest.approx(0.0)
    assert available_power_dbm(math.sqrt(0.4)) == pytest.approx(0.0)


def pin_to_port_amplitude(pin_dbm):
    # EMF amplitude E gives E^2 / 400 ohm available; the port sees E / 2 when matched
    return math.sqrt(1e-3 * 10 ** (pin_dbm / 10) * 400) / 2


def two_tone_record(pin_dbm, response, seed=5):
    time = jittered_time(70e-9, seed=seed)
    port = pin_to_port_amplitude(pin_dbm)
    source = 2 * (cosine(time, port, LOW) + cosine(time, port, HIGH, 1.0))
    return time, response(time, source / 2), source


def test_cubic_amplifier_intercept():
    # y = g (x - c x^3) gives fundamentals g (A - 9/4 c A^3) and products g 3/4 c A^3
    gain, cubic, pin = 4.0, 42.16, -30.0
    time, out, source = two_tone_record(pin, lambda t, x: gain * (x - cubic * x ** 3))
    port = pin_to_port_amplitude(pin)
    expected = pin + 10 * math.log10((port - 2.25 * cubic * port ** 3) / (0.75 * cubic * port ** 3))
    result = two_tone(time, out, source, LOW, HIGH, 15e-9, 65e-9, pin)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(10 * math.log10(40 / (3 * cubic)), abs=0.1)


def synthetic_output(time, fundamentals, products):
    lower, upper = 2 * LOW - HIGH, 2 * HIGH - LOW
    return (cosine(time, fundamentals[0], LOW) + cosine(time, fundamentals[1], HIGH, 0.3)
            + cosine(time, products[0], lower, 1.1) + cosine(time, products[1], upper, -0.4))


@pytest.mark.parametrize("fundamentals", [(0.3, 0.4), (0.4, 0.3)])
@pytest.mark.parametrize("products", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_intercept_uses_the_weaker_tone_and_the_stronger_product(fundamentals, products):
    pin = -25.0
    time, out, source = two_tone_record(pin, lambda t, x: synthetic_output(t, fundamentals, products))
    result = two_tone(time, out, source, LOW, HIGH, 15e-9, 65e-9, pin)
    expected = pin + (power_dbm(0.3) - power_dbm(2e-3)) / 2
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert result["im3_dbm"] == pytest.approx(power_dbm(2e-3), abs=0.01)


def test_intercept_checks_the_source_level():
    time, out, source = two_tone_record(-25.0, lambda t, x: synthetic_output(t, (0.3, 0.3), (1e-3, 1e-3)))
    with pytest.raises(ReductionError, match="available, not -22 dBm"):
        two_tone(time, out, source, LOW, HIGH, 15e-9, 65e-9, -22.0)
