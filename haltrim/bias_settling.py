import math

import numpy as np

from haltrim import ReductionError
from haltrim.settle import code_from_bits
from haltrim.tones import waveform

CODE_BITS = 6

# VG1 is read this long before strobe rises, so that the latch's kick through the replica is not
# taken for settling
GUARD = 2e-9

# a window that moves less than this fraction of half an LSB is settled as far as the record shows
FLOOR = 0.01

# ngspice leaves about 9 uV of solver noise on VG1 once it barely moves, so a step between two
# samples tells nothing below twice that
NOISE = 20e-6


def rising_edges(time, value, after):
    """Every instant after `after` at which value rises through zero."""
    time, value = waveform(time, value)
    above = value > 0
    rises = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    rises = rises[time[rises] > after]
    low, high = value[rises - 1], value[rises]
    return time[rises - 1] + (0 - low) / (high - low) * (time[rises] - time[rises - 1])


def remaining_error(first, second, third, floor=0.0):
    """Distance of the third of three equally spaced samples of a single-pole settling from its
    final value, by extrapolation of the geometric decay of the two steps between them.

    Returns the signed estimate and a bound on its size that is never below floor, since the record
    cannot tell a smaller error. A window whose steps lie within floor, or whose last step does
    after a decay, is settled to within floor and has an estimate of zero.
    """
    if not all(math.isfinite(sample) for sample in (first, second, third)):
        raise ReductionError(f"samples {first}, {second} and {third} are not all finite")
    early, late = second - first, third - second
    if max(abs(early), abs(late)) <= floor:
        return 0.0, floor
    ratio = late / early if early != 0 else math.inf
    if 0 < ratio < 1:
        estimate = late * ratio / (ratio - 1)
        return estimate, max(abs(estimate), floor)

    # a decay whose last step is lost in the noise
    if abs(late) <= floor:
        return 0.0, floor
    raise ReductionError(
        f"steps of {early:.3g} and {late:.3g} over the window are no decay (ratio {ratio:.3g})")


def _levels_hold(time, levels, supply, start, stop):
    inside = (time >= start) & (time <= stop)
    for level in levels:
        side = level[inside] > supply[inside] / 2
        if side.any() and not side.all():
            return False
    return True


def _lsb_slopes(codes, values):
    # VG1 against the code is close to a square-root law, so a parabola through the six trials
    # gives the step of one code near each of them
    codes = np.asarray(codes, dtype=float)
    curve = np.polyfit(codes, values, 2)
    slopes = np.polyval(np.polyder(curve), codes)
    if not ((slopes > 0).all() or (slopes < 0).all()):
        raise ReductionError("VG1 does not move one way with the code over the trials")
    return np.abs(slopes)


def trial_settling(time, strobe, vg1, bits, supply, release, period):
    """Remaining error of VG1 at each bit's comparison, in halves of an LSB of VG1.

    bits holds the six code lines, most significant first. Returns one entry per bit from
    bit 5 down, with the trial code, the remaining error and the half LSB in volts.
    """
    time, strobe = waveform(time, strobe)
    _, vg1 = waveform(time, vg1)
    _, supply = waveform(time, supply)
    levels = [waveform(time, level)[1] for level in bits]
    if len(levels) != CODE_BITS:
        raise ReductionError(f"{len(levels)} code lines where the search has {CODE_BITS}")
    if period <= 0:
        raise ReductionError(f"clock period {period:g} s is not positive")

    # one strobe a bit, the latch deciding as it rises
    strobes = rising_edges(time, strobe - supply / 2, release)
    if len(strobes) != CODE_BITS:
        raise ReductionError(
            f"strobe rises {len(strobes)} times after reset release, where the search has {CODE_BITS} bits")

    trials = []
    for position, rise in enumerate(strobes):
        bit = CODE_BITS - 1 - position
        instants = rise - GUARD - period * np.array([2.0, 1.0, 0.0])
        if instants[0] < time[0]:
            raise ReductionError(f"the record starts after the window of bit {bit}")
        if position > 0 and instants[0] <= strobes[position - 1] + period:
            raise ReductionError(f"the window of bit {bit} starts before its trial was set")
        if not _levels_hold(time, levels, supply, instants[0], instants[2]):
            raise ReductionError(f"the code changes inside the window of bit {bit}")
        moment = instants[2]
        code = code_from_bits([np.interp(moment, time, level) for level in levels],
                              float(np.interp(moment, time, supply)))
        if (code >> bit) & 1 != 1 or code & ((1 << bit) - 1) != 0:
            raise ReductionError(f"code {code:06b} at strobe {position + 1} is no trial of bit {bit}")
        samples = np.interp(instants, time, vg1)
        trials.append({"bit": bit, "code": code, "samples": samples})

    # half an LSB from the raw values first, only to set the floor
    codes = [trial["code"] for trial in trials]
    rough = _lsb_slopes(codes, [trial["samples"][2] for trial in trials]) / 2
    for trial, half_lsb in zip(trials, rough):
        trial["remaining"], trial["bound"] = remaining_error(*trial["samples"], max(FLOOR * half_lsb, NOISE))
        trial["settled"] = trial["samples"][2] - trial["remaining"]

    for trial, slope in zip(trials, _lsb_slopes(codes, [trial["settled"] for trial in trials])):
        trial["half_lsb"] = slope / 2
        trial["error_half_lsb"] = trial["bound"] / trial["half_lsb"]
    return trials


def settling_figures(table, release, period):
    """VG1's worst remaining error over the bits and each bit's, from a cal.dat table."""
    bits = [table.real(f"code{bit}") for bit in reversed(range(CODE_BITS))]
    trials = trial_settling(table.scale, table.real("strobe"), table.real("vg1"), bits,
                            table.real("v_vdd"), release, period)
    figures = {"vg1_settle_half_lsb": max(trial["error_half_lsb"] for trial in trials)}
    for trial in trials:
        figures[f"vg1_settle_bit{trial['bit']}_half_lsb"] = trial["error_half_lsb"]
    figures["vg1_half_lsb_mv"] = trials[-1]["half_lsb"] * 1e3
    return figures
