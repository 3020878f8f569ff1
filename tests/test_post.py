import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from haltrim import wrdata
from haltrim.post import format_figure
from sar_record import sar_columns

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.]+(e[-+][0-9]+)?)$")

NS = 1e-9
RELEASE = 1000 * NS
PERIOD = 100 * NS
F1, F2, FNOTCH = 2.44e9, 5.2e9, 3.52e9


def post(*args, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}

    # numpy's BLAS would start a spinning thread per core in every child
    environment.setdefault("OPENBLAS_NUM_THREADS", "1")
    environment.setdefault("OMP_NUM_THREADS", "1")
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "haltrim.post", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert re.search(message, lines[0]), lines[0]


def test_sparam_from_ngspice(tmp_path):
    shutil.copy(CASES / "sp_series.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "sp_series.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    figures = figures_of(post("sparam", folder=tmp_path))
    assert list(figures) == ["s21_2g44_db", "s21_5g2_db", "s11_2g44_db", "s11_5g2_db",
                             "s22_2g44_db", "s22_5g2_db", "s21_min_2g4_db", "s11_max_2g4_db",
                             "s21_min_5g_db", "s11_max_5g_db", "l3_gain_2g44_db", "l3_gain_5g2_db"]
    assert figures["s21_5g2_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-5)
    assert figures["s11_2g44_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-5)
    assert figures["s21_min_5g_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-5)

    # the second sweep has 25 ohm in series, so the first gains 20 log10((2/3) / 0.8)
    assert figures["l3_gain_5g2_db"] == pytest.approx(20 * math.log10((2 / 3) / 0.8), abs=1e-5)


def test_dir_option_overrides_the_environment(tmp_path):
    shutil.copy(CASES / "reduce_sp_flat.dat", tmp_path / "sp.dat")
    shutil.copy(CASES / "reduce_sp_flat.dat", tmp_path / "sp_l3short.dat")
    figures = figures_of(post("sparam", "--dir", str(tmp_path), folder=tmp_path / "elsewhere"))
    assert figures["s21_2g44_db"] == pytest.approx(20 * math.log10(2.5), abs=1e-6)


def test_no_run_folder():
    assert_fails(post("sparam"), "set SIGNOFF_DIR or give --dir")


def test_run_folder_that_does_not_exist(tmp_path):
    assert_fails(post("sparam", folder=tmp_path / "absent"), "does not exist")


def test_missing_file(tmp_path):
    assert_fails(post("sparam", folder=tmp_path), "sp.dat is missing")


def test_garbled_file(tmp_path):
    text = (CASES / "reduce_sp_flat.dat").read_text().replace("2.50000000e+00", "2.5O", 1)
    (tmp_path / "sp.dat").write_text(text)
    assert_fails(post("sparam", folder=tmp_path), "line 2: '2.5O' is not a number")


def test_unknown_bench():
    assert_fails(post("spice"), "invalid choice")


LOOP = {"frequency": np.linspace(0.1e9, 40e9, 5), "zd1": np.full(5, 50 + 0j)}


def test_stability(tmp_path):
    text = (CASES / "reduce_sp_flat.dat").read_text().replace("6.00000000e+09", "2.00000000e+10")
    for code in range(64):
        for half in range(2):
            (tmp_path / f"stab_c{code:02d}_h{half}.dat").write_text(text)
            wrdata.write(tmp_path / f"loop_c{code:02d}_h{half}.dat", LOOP)
    for code in range(0, 64, 4):
        (tmp_path / f"stab_c{code:02d}_h0_bypass.dat").write_text(text)
    for code in (0, 8, 16, 24, 32, 40, 48, 56, 63):
        for half in range(2):
            (tmp_path / f"stress_c{code:02d}_h{half}.dat").write_text(text)
    figures = figures_of(post("stability", folder=tmp_path))
    assert list(figures) == ["k_min", "k_min_20g", "mu_min", "delta_max", "worst_code", "worst_half",
                             "worst_bypass", "worst_freq_ghz", "k_stress_min", "mu_stress_min",
                             "stress_worst_code", "stress_worst_half", "stress_worst_freq_ghz",
                             "loop_g_min_ms", "loop_worst_code", "loop_worst_half", "loop_worst_freq_ghz"]
    assert figures["loop_g_min_ms"] == pytest.approx(20.0)
    # S11 = 0.2, S22 = 0.1, S21 = 2.5, S12 = 0.05 everywhere
    k = (1 - 0.04 - 0.01 + (0.02 - 0.125) ** 2) / (2 * 0.125)
    assert figures["k_min"] == pytest.approx(k, abs=1e-6)
    assert figures["mu_min"] == pytest.approx(0.96 / (abs(0.1 + 0.105 * 0.2) + 0.125), abs=1e-5)
    assert (figures["worst_code"], figures["worst_half"], figures["worst_freq_ghz"]) == (0, 0, 0.1)

    line = next(line for line in post("stability", folder=tmp_path).stdout.splitlines() if line.startswith("mu_min"))
    assert line == "mu_min = 3.90243"

    assert figures["k_stress_min"] == pytest.approx(k, abs=1e-6)

    (tmp_path / "stress_c56_h1.dat").unlink()
    assert_fails(post("stability", folder=tmp_path), "stress_c56_h1.dat")
    (tmp_path / "stab_c31_h0.dat").unlink()
    assert_fails(post("stability", folder=tmp_path), "stab_c31_h0.dat")


# six significant figures, trailing zeros kept, never rounded up onto the limit of 1
@pytest.mark.parametrize("value, text", [
    (1.0000237, "1.00002"),
    (1.0000299, "1.00002"),
    (1.0, "1.00000"),
    (0.99999996, "0.999999"),
    (3.9024390, "3.90243"),
])
def test_mu_printed_to_six_figures(value, text):
    assert format_figure("mu_min", value) == text
    assert format_figure("k_min", 1.0000237) == "1.000024"


def test_noise(tmp_path):
    density = math.sqrt(2 * 4 * 1.380649e-23 * 290 * 50)
    wrdata.write(tmp_path / "noise.dat", {"frequency": [1e9, 6e9], "inoise_spectrum": [density, density]})
    figures = figures_of(post("noise", folder=tmp_path))
    assert figures == pytest.approx({"nf_2g44_db": 3.0103, "nf_5g2_db": 3.0103}, abs=1e-4)
    figures = figures_of(post("noise", "--noiseless-source", "--source-resistance", "25", folder=tmp_path))
    assert figures["nf_5g2_db"] == pytest.approx(10 * math.log10(5), abs=1e-4)


RAMP_DIP = ((300, -0.25), (3600, 0.45), (4200, 0.35))


def write_cal(folder, dips=RAMP_DIP, done_at=3000, drop=(), vb_offset=0.8e-3):
    # 1 ns per sample, supply ramp over the first 500, release at sample 1000
    sample = np.arange(5001)
    after = sample > 1000
    current = np.where(after, 8.12e-3, 7.6e-3)
    current[(sample > 1000) & (sample < 2000)] = 6e-3
    current[(sample >= 2000) & (sample < 2900)] = 9e-3
    current[(sample >= 3300) & (sample < 3420)] = 8.3e-3
    pin = np.full(len(sample), 0.6)
    pin[2500] = 0.1
    for index, level in dips:
        pin[index] = level
    supply = np.minimum(sample / 500, 1.0) * 1.2
    columns = {
        "time": sample * NS,
        "i_m1": current,
        "i_vdd": np.full(len(sample), 2e-3),
        "v_vdd": supply,
        "v_vdd_rf": supply,
        "done": np.where(sample >= done_at, 1.2, 0.0),
        "iref_pin": pin,
        "i_iref": np.where(after, 0.505e-3, 0.5e-3),
    }
    # the search for 45, with VG1 settling at 87 ns on 5 mV a code
    search, _ = sar_columns(sample * NS, supply, RELEASE, 45.5, [87 * NS] * 6)
    columns.update(search)

    # vb sits vb_offset below vg1 after calibration, and 5 mV below it before
    columns["vb"] = search["vg1"] - np.where(sample > 3300, vb_offset, 5e-3)
    for name in drop:
        del columns[name]
    wrdata.write(folder / "cal.dat", columns)


CAL_FIGURES = {
    "settle_cycles": 25,
    "i_error_pct": 100 * (8.12 / 8.08 - 1),
    "precal_error_pct": 5.0,
    "power_mw": 12.144,
    "code": 45,
    "code_margin": 18,
    "iref_min_v": -0.25,
    "vg1_settle_half_lsb": 16 * math.exp(-398 / 87) * 2,
}


def cal_args(folder):
    return ["--dir", str(folder), "--release", str(RELEASE), "--period", str(PERIOD)]


SETTLE_FIGURES = [f"vg1_settle_bit{bit}_half_lsb" for bit in range(5, -1, -1)] + ["vg1_half_lsb_mv"]


def test_calibration(tmp_path):
    write_cal(tmp_path)
    figures = figures_of(post("calibration", *cal_args(tmp_path)))
    assert list(figures) == list(CAL_FIGURES) + SETTLE_FIGURES
    assert {name: figures[name] for name in CAL_FIGURES} == pytest.approx(CAL_FIGURES, abs=1e-6)
    assert figures["vg1_settle_bit4_half_lsb"] == figures["vg1_settle_half_lsb"]
    assert figures["vg1_half_lsb_mv"] == pytest.approx(2.5, rel=1e-6)


def test_calibration_without_strobe(tmp_path):
    write_cal(tmp_path, drop=("strobe",))
    assert_fails(post("calibration", *cal_args(tmp_path)), "VG1 settling: .*no vector strobe")


# the least pin voltage, wherever it falls: after done, during the search (0.1 V at 2500 ns), on the ramp
@pytest.mark.parametrize("dips, lowest", [
    (((300, 0.3), (3600, 0.45), (4200, -0.05)), -0.05),
    (((300, 0.3), (3600, -0.05), (4200, 0.45)), -0.05),
    (((300, 0.3), (3600, 0.45), (4200, 0.35)), 0.1),
    (((300, -0.25), (3600, 0.45), (4200, -0.05)), -0.25),
    (((300, -0.05), (3600, 0.45), (4200, -0.25)), -0.25),
])
def test_least_pin_voltage(tmp_path, dips, lowest):
    write_cal(tmp_path, dips)
    figures = figures_of(post("calibration", *cal_args(tmp_path)))
    assert figures["iref_min_v"] == pytest.approx(lowest, abs=1e-9)


def test_least_pin_voltage_past_until(tmp_path):
    write_cal(tmp_path, ((300, 0.3), (4900, -0.2)))
    figures = figures_of(post("calibration", *cal_args(tmp_path), "--until", "4.8e-6"))
    assert figures["iref_min_v"] == pytest.approx(-0.2, abs=1e-9)
    assert figures["i_error_pct"] == pytest.approx(CAL_FIGURES["i_error_pct"], abs=1e-6)


def test_settling_bound_by_done(tmp_path):
    write_cal(tmp_path, done_at=3500)
    assert figures_of(post("calibration", *cal_args(tmp_path)))["settle_cycles"] == 25
    write_cal(tmp_path, done_at=3600)
    assert figures_of(post("calibration", *cal_args(tmp_path)))["settle_cycles"] == 26


def test_done_high_at_release_fails(tmp_path):
    write_cal(tmp_path, done_at=0)
    assert_fails(post("calibration", *cal_args(tmp_path)), "already high at reset release")


def test_done_that_never_rises_fails(tmp_path):
    write_cal(tmp_path, done_at=6000)
    assert_fails(post("calibration", *cal_args(tmp_path)), "cal.dat: done: .* never rises")


def test_missing_cal_vector(tmp_path):
    write_cal(tmp_path, drop=("i_vdd",))
    assert_fails(post("calibration", *cal_args(tmp_path)), "no vector i_vdd")


def test_calibration_needs_release(tmp_path):
    write_cal(tmp_path)
    assert_fails(post("calibration", "--dir", str(tmp_path)), "--release")


def write_rf(folder, gains):
    steps = 1e-12 * (0.5 + np.random.default_rng(3).random(60000))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < 60 * NS]
    source = np.zeros(len(time))
    out = np.zeros(len(time))
    for (frequency, gain), phase in zip(zip((F1, F2, FNOTCH), gains), (0.0, 1.0, 2.0)):
        source += 0.1 * np.cos(2 * np.pi * frequency * time + phase)
        out += 0.05 * 10 ** (gain / 20) * np.cos(2 * np.pi * frequency * time + 2 * phase + 0.3)
    wrdata.write(folder / "rf.dat", {"time": time, "out": out, "src": source})


@pytest.mark.parametrize("gains", [(12.0, 10.0, -20.0), (10.0, 12.0, -20.0)])
def test_function(tmp_path, gains):
    write_cal(tmp_path)
    write_rf(tmp_path, gains)
    figures = figures_of(post("function", *cal_args(tmp_path), "--tones-from", "25e-9", "--tones-to", "50e-9"))
    # vg1 - vb comes with the final state, ahead of the settling figures
    names = [name for name in CAL_FIGURES if name != "vg1_settle_half_lsb"]
    assert list(figures) == names + ["vg1_vb_mv", "vg1_settle_half_lsb"] + SETTLE_FIGURES + [
        "gain_2g44_db", "gain_5g2_db", "gain_min_db", "notch_rejection_db"]
    assert figures["vg1_vb_mv"] == pytest.approx(0.8, abs=1e-9)
    assert figures["vg1_settle_half_lsb"] == pytest.approx(CAL_FIGURES["vg1_settle_half_lsb"], rel=1e-4)
    assert figures["gain_2g44_db"] == pytest.approx(gains[0], abs=0.01)
    assert figures["gain_5g2_db"] == pytest.approx(gains[1], abs=0.01)
    assert figures["gain_min_db"] == pytest.approx(10.0, abs=0.01)
    assert figures["notch_rejection_db"] == pytest.approx(30.0, abs=0.01)
    assert figures["code"] == 45


@pytest.mark.parametrize("offset", [1.5e-3, -0.4e-3])
def test_vg1_above_and_below_vb(tmp_path, offset):
    write_cal(tmp_path, vb_offset=offset)
    write_rf(tmp_path, (12.0, 10.0, -20.0))
    figures = figures_of(post("function", *cal_args(tmp_path), "--tones-from", "25e-9", "--tones-to", "50e-9"))
    assert figures["vg1_vb_mv"] == pytest.approx(offset * 1e3, abs=1e-9)


def test_function_without_vb_fails(tmp_path):
    write_cal(tmp_path, drop=("vb",))
    write_rf(tmp_path, (12.0, 10.0, -20.0))
    result = post("function", *cal_args(tmp_path), "--tones-from", "25e-9", "--tones-to", "50e-9")
    assert_fails(result, "vg1 - vb: .*no vector vb")


def test_function_without_rf_record(tmp_path):
    write_cal(tmp_path)
    result = post("function", *cal_args(tmp_path), "--tones-from", "25e-9", "--tones-to", "50e-9")
    assert_fails(result, "rf.dat is missing")


def test_function_window_of_part_periods(tmp_path):
    write_cal(tmp_path)
    write_rf(tmp_path, (12.0, 10.0, -20.0))
    result = post("function", *cal_args(tmp_path), "--tones-from", "25e-9", "--tones-to", "45e-9")
    assert_fails(result, "not a whole number")


def write_two_tone(path, pin_dbm, cubic=42.16, gain=4.0):
    steps = 1e-12 * (0.5 + np.random.default_rng(9).random(70000))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < 70 * NS]
    port = math.sqrt(1e-3 * 10 ** (pin_dbm / 10) * 400) / 2
    source = 2 * port * (np.cos(2 * np.pi * 2.42e9 * time) + np.cos(2 * np.pi * 2.46e9 * time + 0.7))
    x = source / 2
    wrdata.write(path, {"time": time, "out": gain * (x - cubic * x ** 3), "src": source})
    return port


def test_linearity(tmp_path):
    cubic = 42.16
    expected = []
    for name, pin in (("lin_lo.dat", -30.0), ("lin_hi.dat", -20.0)):
        port = write_two_tone(tmp_path / name, pin, cubic)
        expected.append(pin + 10 * math.log10((port - 2.25 * cubic * port ** 3) / (0.75 * cubic * port ** 3)))
    args = ["--tones-from", "15e-9", "--tones-to", "65e-9", "--pin-lo-dbm", "-30", "--pin-hi-dbm", "-20"]
    figures = figures_of(post("linearity", *args, folder=tmp_path))
    assert list(figures) == ["iip3_2g44_dbm", "iip3_hi_dbm", "im3_slope"]
    assert figures["iip3_2g44_dbm"] == pytest.approx(expected[0], abs=0.01)
    assert figures["iip3_hi_dbm"] == pytest.approx(expected[1], abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.002)

    args[-3:] = ["-20", "--pin-hi-dbm", "-30"]
    assert_fails(post("linearity", *args, folder=tmp_path), "must exceed")


def test_linearity_missing_level(tmp_path):
    write_two_tone(tmp_path / "lin_lo.dat", -30.0)
    args = ["--tones-from", "15e-9", "--tones-to", "65e-9", "--pin-lo-dbm", "-30", "--pin-hi-dbm", "-20"]
    assert_fails(post("linearity", *args, folder=tmp_path), "lin_hi.dat is missing")


def test_calibration_until_cuts_the_record(tmp_path):
    write_cal(tmp_path)
    table = wrdata.read(tmp_path / "cal.dat", scale="time")
    stop = table.scale[-1]
    whole = figures_of(post("calibration", *cal_args(tmp_path)))
    cut = figures_of(post("calibration", *cal_args(tmp_path), "--until", str(stop)))
    assert cut == pytest.approx(whole, abs=1e-9)
    assert_fails(post("calibration", *cal_args(tmp_path), "--until", str(table.scale[0] / 2 - 1)), "--until")


def test_final_state_is_read_after_done(tmp_path):
    # the last 5 percent starts at 4750 ns, before done settles; the window must start two cycles after done
    write_cal(tmp_path, done_at=4700)
    table = wrdata.read(tmp_path / "cal.dat", scale="time")
    columns = dict(table.columns)
    sample = np.arange(len(table))
    columns["i_m1"] = np.where((sample >= 4700) & (sample < 4890), 9e-3, columns["i_m1"])
    wrdata.write(tmp_path / "cal.dat", columns)
    figures = figures_of(post("calibration", *cal_args(tmp_path)))
    assert figures["i_error_pct"] == pytest.approx(100 * (8.12 / 8.08 - 1), abs=1e-6)


def test_record_ending_at_done_fails(tmp_path):
    write_cal(tmp_path, done_at=4950)
    assert_fails(post("calibration", *cal_args(tmp_path)), "too soon")
