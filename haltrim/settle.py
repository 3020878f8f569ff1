import numpy as np

from haltrim import ReductionError
from haltrim.tones import waveform


def value_at(time, value, at):
    time, value = waveform(time, value)
    if at < time[0] or at > time[-1]:
        raise ReductionError(f"{at:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, value))


def window_mean(time, value, start, stop):
    """Time-weighted mean of the piecewise-linear waveform over [start, stop]."""
    time, value = waveform(time, value)
    if not stop > start:
        raise ReductionError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise ReductionError(f"window {start:g} to {stop:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    area = np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)
    return float(area / (stop - start))


def tail_mean(time, value, fraction=0.05):
    time, value = waveform(time, value)
    if not 0 < fraction <= 1:
        raise ReductionError(f"tail fraction {fraction:g} is not in (0, 1]")
    stop = time[-1]
    return window_mean(time, value, stop - fraction * (stop - time[0]), stop)


def rising_edge(time, value, threshold=0.0, after=None):
    """First time after `after` at which the waveform rises through threshold."""
    time, value = waveform(time, value)
    above = value > threshold
    rises = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    if after is not None:
        rises = rises[time[rises] >= after]
    if len(rises) == 0:
        raise ReductionError("the waveform never rises through its threshold")
    index = rises[0]
    low, high = value[index - 1], value[index]
    weight = (threshold - low) / (high - low)
    return float(time[index - 1] + weight * (time[index] - time[index - 1]))


def settle_time(time, value, final, tolerance=0.01, enabled=None, start=None):
    """Time from which the waveform stays within tolerance * |final| of final.

    enabled, a boolean per sample, must hold as well. Only samples at or after
    start count. A waveform that is outside the band at its last sample raises.
    """
    time, value = waveform(time, value)
    if final == 0:
        raise ReductionError("a relative band around a final value of zero is empty")
    settled = np.abs(value - final) <= tolerance * abs(final)
    if enabled is not None:
        enabled = np.asarray(enabled, dtype=bool)
        if enabled.shape != settled.shape:
            raise ReductionError("the enable waveform differs in length")
        settled &= enabled

    considered = np.arange(len(time)) if start is None else np.nonzero(time >= start)[0]
    if len(considered) == 0:
        raise ReductionError(f"the record ends before {start:g} s")
    if not settled[-1]:
        raise ReductionError("the waveform is not settled at the end of the record")
    unsettled = considered[~settled[considered]]
    if len(unsettled) == 0:
        return float(time[considered[0]])
    return float(time[unsettled[-1] + 1])


def whole_cycles(duration, period):
    if period <= 0:
        raise ReductionError(f"clock period {period:g} s is not positive")
    if duration < 0:
        raise ReductionError(f"negative duration {duration:g} s")

    # a duration a rounding error above an exact count must not add a cycle
    return int(np.ceil(duration / period - 1e-9))


def code_from_bits(levels, supply, margin=0.2):
    """Code from bit voltages, most significant first, against half the supply."""
    if supply <= 0:
        raise ReductionError(f"supply {supply:g} V is not positive")
    code = 0
    for position, level in enumerate(levels):
        ratio = level / supply
        if abs(ratio - 0.5) < margin:
            raise ReductionError(
                f"code bit {len(levels) - 1 - position} sits at {level:.3f} V, neither high nor low")
        code = 2 * code + int(ratio > 0.5)
    return code
