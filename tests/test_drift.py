import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from haltrim import ReductionError, wrdata
from haltrim.drift import drift_figures, state_name

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 0.04e9 * np.arange(1, 301)
VGS_SINK = {-40: 0.304, 85: 0.252}

# (supply, temperature): S21 at 2.44 and 5.2 GHz in dB, M1's current in mA
SPREAD = {
    (1.08, -40): (13.5, 11.2, 7.36),
    (1.08, 85): (12.8, 10.4, 8.48),
    (1.32, -40): (15.0, 12.9, 8.16),
    (1.32, 85): (14.2, 11.6, 7.84),
}
SWAPPED = {
    (1.08, -40): (13.5, 11.2, 7.52),
    (1.08, 85): (12.8, 10.6, 8.16),
    (1.32, -40): (10.3, 12.9, 7.84),
    (1.32, 85): (14.2, 11.6, 8.64),
}


def write_state(path, s21_db, current_ma, supply, vgs_sink, s11_db=(-20.0, -12.0)):
    # both band centres are points of the sweep, and each band holds one level
    upper = FREQUENCY > 3.8e9
    phase = np.exp(1j * FREQUENCY / 1e9)
    s21 = np.where(upper, 10 ** (s21_db[1] / 20), 10 ** (s21_db[0] / 20)) * phase
    s11 = np.where(upper, 10 ** (s11_db[1] / 20), 10 ** (s11_db[0] / 20)) * np.conj(phase)
    flat = np.ones(len(FREQUENCY))
    wrdata.write(path, {
        "frequency": FREQUENCY,
        "s_1_1": s11,
        "s_2_1": s21,
        "i_m1": current_ma * 1e-3 * flat,
        "vg2": 0.95 * supply * flat,
        "vds_m1": (supply - 0.7) * flat,
        "vgs_sink": vgs_sink * flat,
        "i_ref": (500e-6 + 0.1e-3 * (supply - 1.2)) * flat,
        "v_iref": (supply - 0.55) * flat,
        "v_vdd": supply * flat,
    })


def write_run(folder, spread=SPREAD):
    write_state(folder / "drift_cal.dat", (14.0, 12.0), 8.0, 1.2, 0.277)
    for (supply, celsius), (low, high, current) in spread.items():
        s11 = (-20.0, -9.5) if (supply, celsius) == (1.32, 85) else (-20.0, -12.0)
        write_state(folder / state_name(supply, celsius), (low, high), current, supply, VGS_SINK[celsius], s11)


def test_state_names():
    assert state_name(1.08, -40) == "drift_1.08v_-40c.dat"
    assert state_name(1.32, 85) == "drift_1.32v_85c.dat"


def test_known_answer(tmp_path):
    write_run(tmp_path)
    figures = drift_figures(tmp_path)
    assert figures["s21_min_db"] == pytest.approx(10.4, abs=1e-9)
    assert (figures["s21_worst_vdd_v"], figures["s21_worst_temp_c"], figures["s21_worst_freq_ghz"]) == (1.08, 85, 5.2)
    assert figures["i_drift_pct"] == pytest.approx(8.0, abs=1e-9)
    assert (figures["i_drift_worst_vdd_v"], figures["i_drift_worst_temp_c"]) == (1.08, -40)
    assert figures["i_cal_ma"] == pytest.approx(8.0, abs=1e-12)
    assert figures["s11_max_db"] == pytest.approx(-9.5, abs=1e-9)
    assert figures["s21_2g44_db_cal"] == pytest.approx(14.0, abs=1e-9)
    assert figures["s21_5g2_db_cal"] == pytest.approx(12.0, abs=1e-9)
    assert figures["s21_2g44_db_1v32_m40c"] == pytest.approx(15.0, abs=1e-9)
    assert figures["s21_5g2_db_1v08_m40c"] == pytest.approx(11.2, abs=1e-9)
    assert figures["i_m1_ma_1v08_85c"] == pytest.approx(8.48, abs=1e-9)
    assert figures["i_change_pct_1v08_85c"] == pytest.approx(6.0, abs=1e-9)
    assert figures["i_change_pct_1v32_85c"] == pytest.approx(-2.0, abs=1e-9)
    assert figures["vg2_v_1v32_85c"] == pytest.approx(1.254, abs=1e-9)
    assert figures["vds_m1_v_1v08_m40c"] == pytest.approx(0.38, abs=1e-9)
    assert figures["vgs_sink_v_1v32_m40c"] == pytest.approx(0.304, abs=1e-9)
    assert figures["iref_ua_1v08_85c"] == pytest.approx(488.0, abs=1e-6)
    assert figures["v_iref_v_1v32_m40c"] == pytest.approx(0.77, abs=1e-9)
    assert figures["iref_ua_cal"] == pytest.approx(500.0, abs=1e-6)


def test_worst_in_the_other_order(tmp_path):
    write_run(tmp_path, SWAPPED)
    figures = drift_figures(tmp_path)
    assert figures["s21_min_db"] == pytest.approx(10.3, abs=1e-9)
    assert (figures["s21_worst_vdd_v"], figures["s21_worst_temp_c"], figures["s21_worst_freq_ghz"]) == (1.32, -40, 2.44)
    assert figures["i_drift_pct"] == pytest.approx(8.0, abs=1e-9)
    assert (figures["i_drift_worst_vdd_v"], figures["i_drift_worst_temp_c"]) == (1.32, 85)


def test_missing_combination(tmp_path):
    write_run(tmp_path)
    (tmp_path / "drift_1.32v_-40c.dat").unlink()
    with pytest.raises(ReductionError, match=r"1 of 5 drift states are missing: drift_1.32v_-40c.dat"):
        drift_figures(tmp_path)


def test_missing_calibrated_state(tmp_path):
    write_run(tmp_path)
    (tmp_path / "drift_cal.dat").unlink()
    with pytest.raises(ReductionError, match="drift_cal.dat"):
        drift_figures(tmp_path)


def test_garbled_file(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "drift_1.08v_85c.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ReductionError, match="drift_1.08v_85c.dat: line 6"):
        drift_figures(tmp_path)


def test_sweep_short_of_the_upper_band(tmp_path):
    write_run(tmp_path)
    table = wrdata.read(tmp_path / "drift_1.08v_85c.dat", scale="frequency")
    kept = table.scale < 5e9
    wrdata.write(table.path, {name: values[kept] for name, values in table.columns.items()})
    with pytest.raises(ReductionError, match="drift_1.08v_85c.dat: s21 at 5.2e\\+09 Hz"):
        drift_figures(tmp_path)


def test_temperature_that_did_not_change(tmp_path):
    write_run(tmp_path)
    write_state(tmp_path / "drift_1.32v_85c.dat", (14.2, 11.6), 7.84, 1.32, VGS_SINK[-40])
    with pytest.raises(ReductionError, match="at 1.32 V .* temperature did not change"):
        drift_figures(tmp_path)


def test_supply_that_does_not_match_the_name(tmp_path):
    write_run(tmp_path)
    write_state(tmp_path / "drift_1.08v_-40c.dat", (13.5, 11.2), 7.36, 1.2, VGS_SINK[-40])
    with pytest.raises(ReductionError, match="vdd is 1.2 V where 1.08 V is expected"):
        drift_figures(tmp_path)


def test_reversed_current_sign(tmp_path):
    write_run(tmp_path)
    write_state(tmp_path / "drift_cal.dat", (14.0, 12.0), -8.0, 1.2, 0.277)
    with pytest.raises(ReductionError, match="not positive"):
        drift_figures(tmp_path)


def run_post(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.setdefault("OPENBLAS_NUM_THREADS", "1")
    return subprocess.run([sys.executable, "-m", "haltrim.post", "drift", "--dir", str(folder)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_post_prints_every_figure(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.match(r"^[a-z0-9_]+ = -?[0-9.]+(e[-+][0-9]+)?$", line) for line in lines), lines
    assert lines[0] == "s21_min_db = 10.4"
    assert "i_drift_pct = 8" in lines
    assert len(lines) == 15 + 4 * 11


def test_post_fails_on_a_missing_combination(tmp_path):
    write_run(tmp_path)
    (tmp_path / "drift_1.08v_85c.dat").unlink()
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "drift_1.08v_85c.dat" in result.stderr
