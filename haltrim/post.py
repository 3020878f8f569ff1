import argparse
import os
import sys
from contextlib import contextmanager
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

from haltrim import ReductionError, figure_lines, wrdata
from haltrim.bias_settling import settling_figures
from haltrim.drift import drift_figures
from haltrim.noise import noise_figures
from haltrim.settle import (code_from_bits, rising_edge, settle_time, value_at,
                            whole_cycles, window_mean)
from haltrim.loop import loop_figures
from haltrim.sparams import band_figures, l3_figures, sparam_figures, stability_figures, stress_figures
from haltrim.tones import transducer_gain_db, two_tone

RATIO = 16
TOLERANCE = 0.01
TAIL = 0.05
PRECAL_WINDOW = 100e-9
CODE_BITS = 6


@contextmanager
def _context(prefix):
    try:
        yield
    except ReductionError as error:
        raise ReductionError(f"{prefix}: {error}") from None


def calibration_figures(folder, release, period, until=None, drop=False):
    """Figures of the power-up calibration. With drop, VG1 - VB in the final state as well, from a
    record that holds vg1 and vb."""
    record = wrdata.read(Path(folder) / "cal.dat", scale="time")
    table = record
    if until is not None:
        kept = record.scale <= until
        if kept.sum() < 2:
            raise ReductionError(f"cal.dat has no samples before --until {until:g} s")
        table = wrdata.Table(record.path, {name: values[kept] for name, values in record.columns.items()})
    time = table.scale
    current = table.real("i_m1")
    reference = table.real("i_iref")
    supply = table.real("v_vdd")
    if not time[0] <= release - PRECAL_WINDOW or not release < time[-1]:
        raise ReductionError(f"cal.dat spans {time[0]:g} to {time[-1]:g} s, too short for release at {release:g} s")

    # done is compared with half the supply at every point, as the supply ramps
    done = table.real("done") - supply / 2
    if value_at(time, done, release) > 0:
        raise ReductionError("cal.dat: done is already high at reset release")
    with _context("cal.dat: done"):
        done_at = rising_edge(time, done, 0.0, after=release)

    # final state: the record's last 5 percent, and never less than two cycles after done
    window_start = max(done_at + 2 * period, time[-1] - TAIL * (time[-1] - time[0]))
    if window_start > time[-1] - period / 2:
        raise ReductionError(f"cal.dat ends {(time[-1] - done_at) * 1e9:.0f} ns after done, too soon to read the final state")
    with _context("cal.dat: i_m1"):
        final = window_mean(time, current, window_start, time[-1])
        settled = settle_time(time, current, final, TOLERANCE, enabled=done > 0, start=release)
        precal = abs(window_mean(time, current, release - PRECAL_WINDOW, release))
    with _context("cal.dat: i_iref"):
        target = RATIO * abs(window_mean(time, reference, done_at - period, done_at))
        precal_target = RATIO * abs(window_mean(time, reference, release - PRECAL_WINDOW, release))
        if target == 0 or precal_target == 0:
            raise ReductionError("the reference current is zero")

    power = window_mean(time, current * table.real("v_vdd_rf") + table.real("i_vdd") * supply, window_start, time[-1])
    if power <= 0:
        raise ReductionError(f"cal.dat: supply power {power * 1e3:.3g} mW is not positive (sign of i_vdd or i_m1?)")

    bits = [table.real(f"code{bit}")[-1] for bit in reversed(range(CODE_BITS))]
    with _context("cal.dat"):
        code = code_from_bits(bits, supply[-1])

    # the pin over the whole record, the supply ramp and the part past --until included
    lowest = float(record.real("iref_pin").min())

    figures = {
        "settle_cycles": whole_cycles(settled - release, period),
        "i_error_pct": 100 * abs(abs(final) / target - 1),
        "precal_error_pct": 100 * abs(precal / precal_target - 1),
        "power_mw": power * 1e3,
        "code": code,
        "code_margin": min(code, 2 ** CODE_BITS - 1 - code),
        "iref_min_v": lowest,
    }
    if drop:
        with _context("cal.dat: vg1 - vb"):
            difference = table.real("vg1") - table.real("vb")
            figures["vg1_vb_mv"] = 1e3 * window_mean(time, difference, window_start, time[-1])
    return figures


def vg1_figures(folder, release, period):
    table = wrdata.read(Path(folder) / "cal.dat", scale="time")
    with _context("VG1 settling"):
        return settling_figures(table, release, period)


def gain_figures(folder, start, stop, f1, f2, fnotch):
    table = wrdata.read(Path(folder) / "rf.dat", scale="time")
    time, out, source = table.scale, table.real("out"), table.real("src")
    with _context("rf.dat"):
        gains = [transducer_gain_db(time, out, source, frequency, start, stop) for frequency in (f1, f2, fnotch)]
    return {
        "gain_2g44_db": gains[0],
        "gain_5g2_db": gains[1],
        "gain_min_db": min(gains[:2]),
        "notch_rejection_db": min(gains[:2]) - gains[2],
    }


def linearity_figures(folder, start, stop, f1, f2, pin_low, pin_high):
    if not pin_high > pin_low:
        raise ReductionError(f"--pin-hi-dbm {pin_high:g} must exceed --pin-lo-dbm {pin_low:g}")
    results = []
    for name, pin in (("lin_lo.dat", pin_low), ("lin_hi.dat", pin_high)):
        table = wrdata.read(Path(folder) / name, scale="time")
        with _context(name):
            results.append(two_tone(table.scale, table.real("out"), table.real("src"), f1, f2, start, stop, pin))
    low, high = results
    return {
        "iip3_2g44_dbm": low["iip3_dbm"],
        "iip3_hi_dbm": high["iip3_dbm"],
        "im3_slope": (high["im3_dbm"] - low["im3_dbm"]) / (pin_high - pin_low),
    }


def _sparam(args):
    figures = sparam_figures(args.dir)
    figures.update(band_figures(args.dir))
    figures.update(l3_figures(args.dir))
    return figures


def _stability(args):
    figures = stability_figures(args.dir)
    figures.update(stress_figures(args.dir))
    figures.update(loop_figures(args.dir))
    return figures


def _noise(args):
    return noise_figures(args.dir, args.source_resistance, not args.noiseless_source)


def _drift(args):
    return drift_figures(args.dir)


def _calibration(args):
    figures = calibration_figures(args.dir, args.release, args.period, args.until)
    figures.update(vg1_figures(args.dir, args.release, args.period))
    return figures


def _function(args):
    figures = calibration_figures(args.dir, args.release, args.period, args.until, drop=True)
    figures.update(vg1_figures(args.dir, args.release, args.period))
    figures.update(gain_figures(args.dir, args.tones_from, args.tones_to, args.f1, args.f2, args.fnotch))
    return figures


def _linearity(args):
    return linearity_figures(args.dir, args.tones_from, args.tones_to, args.f1, args.f2,
                             args.pin_lo_dbm, args.pin_hi_dbm)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def _parser():
    parser = _Parser(prog="python3 -m haltrim.post")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    def bench(name, action, summary):
        sub = benches.add_parser(name, help=summary)
        sub.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
        sub.set_defaults(action=action)
        return sub

    bench("sparam", _sparam, "S21, S11 and S22 at both bands from sp.dat")
    bench("stability", _stability, "K, mu and |D| over the DAC states, those with RB bypassed and the package stress states")
    bench("drift", _drift, "S21 and M1's current at the four supply and temperature corners, code frozen")
    noise = bench("noise", _noise, "noise figure at both bands from noise.dat")
    noise.add_argument("--source-resistance", type=float, default=50.0, metavar="OHM")
    noise.add_argument("--noiseless-source", action="store_true",
                       help="the source resistor was noiseless in .noise")

    calibration = bench("calibration", _calibration, "calibration figures from cal.dat")
    function = bench("function", _function, "calibration figures from cal.dat and gains from rf.dat")
    for sub in (calibration, function):
        sub.add_argument("--release", type=float, required=True, metavar="S", help="reset release time")
        sub.add_argument("--period", type=float, default=100e-9, metavar="S", help="clock period")
        sub.add_argument("--until", type=float, metavar="S", help="end of the calibration record (default: all)")
    function.add_argument("--f1", type=float, default=2.44e9, metavar="HZ")
    function.add_argument("--f2", type=float, default=5.2e9, metavar="HZ")
    function.add_argument("--fnotch", type=float, default=3.52e9, metavar="HZ")

    linearity = bench("linearity", _linearity, "IIP3 from lin_lo.dat and lin_hi.dat")
    linearity.add_argument("--f1", type=float, default=2.42e9, metavar="HZ")
    linearity.add_argument("--f2", type=float, default=2.46e9, metavar="HZ")
    linearity.add_argument("--pin-lo-dbm", type=float, required=True, metavar="DBM")
    linearity.add_argument("--pin-hi-dbm", type=float, required=True, metavar="DBM")

    for sub in (function, linearity):
        sub.add_argument("--tones-from", type=float, required=True, metavar="S")
        sub.add_argument("--tones-to", type=float, required=True, metavar="S")
    return parser


def format_figure(name, value):
    if isinstance(value, int):
        return str(value)

    # mu lies some 2e-5 above its limit of 1, so it keeps six significant figures with their trailing
    # zeros and is rounded down, because a value rounded up could print as the limit it misses
    if name in ("mu_min", "mu_stress_min"):
        exact = Decimal(repr(value))
        step = Decimal(1).scaleb(exact.adjusted() - 5)
        return format(exact.quantize(step, rounding=ROUND_FLOOR), "f")
    return f"{value:.7g}"


def main(argv=None):
    args = _parser().parse_args(argv)
    prefix = f"haltrim.post {args.bench}"
    if args.dir is None:
        args.dir = os.environ.get("SIGNOFF_DIR")
    if not args.dir:
        print(f"{prefix}: no run folder, set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    if not Path(args.dir).is_dir():
        print(f"{prefix}: run folder {args.dir} does not exist", file=sys.stderr)
        return 2

    try:
        lines = figure_lines(args.action(args), format_figure)
    except ReductionError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
