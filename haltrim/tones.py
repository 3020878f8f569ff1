import numpy as np

from haltrim import ReductionError

LOAD = 50.0

# slack on whole periods, in cycles of the tone
CYCLE_SLACK = 1e-3


def waveform(time, value):
    """Checked float arrays of one real transient waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if np.iscomplexobj(value):
        raise ReductionError("a transient waveform must be real")
    value = value.astype(float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ReductionError("time and waveform differ in length")
    if len(time) < 2:
        raise ReductionError("a waveform needs at least two points")
    if (np.diff(time) < 0).any():
        raise ReductionError("time runs backwards")
    return time, value


def _window(time, start, stop):
    if not stop > start:
        raise ReductionError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise ReductionError(f"window {start:g} to {stop:g} s is outside the record {time[0]:g} to {time[-1]:g} s")


def resample(time, value, start, stop, samples):
    """Uniform samples over [start, stop), stop itself left out as it repeats start."""
    time, value = waveform(time, value)
    _window(time, start, stop)
    grid = start + (stop - start) * np.arange(samples) / samples
    return grid, np.interp(grid, time, value)


def tone_phasor(time, value, frequency, start, stop, samples=None):
    """Peak phasor of one tone, by a single-frequency DFT over a window of whole periods."""
    time, value = waveform(time, value)
    _window(time, start, stop)
    if frequency <= 0:
        raise ReductionError(f"tone frequency {frequency:g} Hz is not positive")
    cycles = frequency * (stop - start)
    if cycles < 1 - CYCLE_SLACK or abs(cycles - round(cycles)) > CYCLE_SLACK:
        raise ReductionError(
            f"window {start:g} to {stop:g} s holds {cycles:.4f} periods of {frequency:g} Hz, not a whole number")

    if samples is None:
        native = int(np.count_nonzero((time >= start) & (time < stop)))
        samples = max(native, int(np.ceil(32 * cycles)))
    if samples < 4 * cycles:
        raise ReductionError(f"{samples} samples are too few for {cycles:.0f} periods")
    grid, sampled = resample(time, value, start, stop, samples)
    return 2 / samples * np.sum(sampled * np.exp(-2j * np.pi * frequency * (grid - start)))


def tone_amplitude(time, value, frequency, start, stop, samples=None):
    return float(abs(tone_phasor(time, value, frequency, start, stop, samples)))


def transducer_gain_db(time, out, source, frequency, start, stop):
    """20 log10(2 |OUT| / |SRC|), with SRC the EMF behind the source resistance."""
    emf = tone_amplitude(time, source, frequency, start, stop)

    # resampling leaks about 1e-4 of the other tones into every bin
    if emf <= 1e-3 * np.max(np.abs(source)):
        raise ReductionError(f"the source holds no tone at {frequency:g} Hz")
    response = tone_amplitude(time, out, frequency, start, stop)
    if response == 0:
        raise ReductionError(f"the output holds no tone at {frequency:g} Hz")
    return float(20 * np.log10(2 * response / emf))


def power_dbm(amplitude, resistance=LOAD):
    if amplitude <= 0:
        raise ReductionError("a tone of zero amplitude has no power in dBm")
    return float(10 * np.log10(amplitude ** 2 / (2 * resistance) / 1e-3))


def available_power_dbm(emf, resistance=LOAD):
    if emf <= 0:
        raise ReductionError("a source of zero EMF has no available power")
    return float(10 * np.log10(emf ** 2 / (8 * resistance) / 1e-3))


def two_tone(time, out, source, f1, f2, start, stop, pin_dbm, resistance=LOAD, pin_slack_db=0.1):
    """Third-order intercept from one two-tone record at available power pin_dbm per tone."""
    for frequency in (f1, f2):
        available = available_power_dbm(tone_amplitude(time, source, frequency, start, stop), resistance)
        if abs(available - pin_dbm) > pin_slack_db:
            raise ReductionError(
                f"the source tone at {frequency:g} Hz is {available:.2f} dBm available, not {pin_dbm:g} dBm")

    # the weaker fundamental against the stronger product, to stay on the safe side
    fundamental = min(power_dbm(tone_amplitude(time, out, frequency, start, stop), resistance)
                      for frequency in (f1, f2))
    products = [2 * f1 - f2, 2 * f2 - f1]
    if min(products) <= 0:
        raise ReductionError("the tones are too far apart for in-band third-order products")
    im3 = max(power_dbm(tone_amplitude(time, out, frequency, start, stop), resistance)
              for frequency in products)
    return {
        "iip3_dbm": pin_dbm + (fundamental - im3) / 2,
        "fundamental_dbm": fundamental,
        "im3_dbm": im3,
    }
