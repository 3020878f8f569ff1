import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
INCLUDE = REPO / "benches" / "include" / "cal_fsm_xspice.inc"
DECK = REPO / "tests" / "cases" / "cosim_sar.sp"
RAMP_DECK = REPO / "tests" / "cases" / "cosim_ramp.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
SOURCES = ["rtl/cal_fsm_cosim.sv", "rtl/cal_fsm.sv"]

COLUMNS = ["time", "clk", "rst_n", "cmp", "code5", "code4", "code3", "code2",
           "code1", "code0", "half", "cal_en", "strobe", "done", "bypass"]
OUTPUTS = ["code5", "code4", "code3", "code2", "code1", "code0", "half", "cal_en", "strobe", "done", "bypass"]
RAMP_COLUMNS = ["time", "vdd"] + OUTPUTS
CODE_BITS = ["code5", "code4", "code3", "code2", "code1", "code0"]
CAL_CYCLES = 33
RUN_LIMIT_S = 120.0
POLL_S = 0.1

# ngspice keeps going after the core fails to load, so its log is checked too
FATAL = re.compile(
    r"error|unable to open|cannot open|mismatched xspice|failed to load",
    re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH")
    return path


def compile_core(folder):
    require("iverilog")
    vvp = folder / "cal_fsm.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp), *SOURCES],
        cwd=REPO, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert vvp.is_file()
    return vvp


def make_root(folder, vvp_text=None, vvp_source=None):
    """Lay out a stand-in project root that $ROOT can point at."""
    # ngspice lowercases the whole .model line, sim_args path included
    if str(folder) != str(folder).lower():
        pytest.fail(f"{folder} has upper-case letters, which d_cosim cannot open")
    (folder / "build").mkdir(parents=True)
    (folder / "benches" / "include").mkdir(parents=True)
    if vvp_source is not None:
        shutil.copy(vvp_source, folder / "build" / "cal_fsm.vvp")
    elif vvp_text is not None:
        (folder / "build" / "cal_fsm.vvp").write_text(vvp_text)
    text = substitute_root(INCLUDE.read_text(), folder)
    (folder / "benches" / "include" / "cal_fsm_xspice.inc").write_text(text)
    return folder


def substitute_root(text, root):
    assert "$ROOT" in text
    text = text.replace("$ROOT", str(root))
    assert "$ROOT" not in text
    return text


def write_deck(folder, root, target, deck=DECK):
    text = substitute_root(deck.read_text(), root)
    if target is not None:
        text, count = re.subn(r"(?m)^\.param target=.*$",
                              f".param target={target}", text)
        assert count == 1, "deck has no target parameter"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)

    # the kit's start-up file loads its device models, which the output buffers need
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "set num_threads=1\n")
    return folder / "deck.sp"


def run_ngspice(folder, record="cosim_sar.dat", columns=COLUMNS):
    """Run deck.sp in folder and return its waveforms by column name."""
    require("ngspice")
    env = dict(os.environ, HOME=str(folder), PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    log_path = folder / "ngspice.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
            stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

    # a missing vvp leaves ngspice hanging, so the log is watched while it runs
    status = None
    for _ in range(int(RUN_LIMIT_S / POLL_S)):
        status = process.poll()
        if status is not None:
            break
        if FATAL.search(log_path.read_text(errors="replace")):
            break
        time.sleep(POLL_S)
    if status is None:
        process.kill()
        process.wait()

    log = log_path.read_text(errors="replace")
    fatal = FATAL.search(log)
    if status is None:
        reason = fatal.group(0) if fatal else "time limit"
        raise SimulationError(f"ngspice stopped ({reason}):\n{log[-3000:]}")
    if status != 0:
        raise SimulationError(f"ngspice returned {status}:\n{log[-3000:]}")
    if fatal:
        raise SimulationError(f"ngspice log reports '{fatal.group(0)}':\n"
                              f"{log[-3000:]}")
    return read_waveforms(folder / record, columns)


def read_waveforms(path, columns=COLUMNS):
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    expected = ["time"] + [f"v({name})" for name in columns[1:]]
    if header != expected:
        raise SimulationError(f"unexpected columns {header}")
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != len(columns) or len(data) < 100:
        raise SimulationError(f"unexpected data shape {data.shape}")
    return {name: data[:, index] for index, name in enumerate(columns)}


def crossings(time_axis, values, level, rising):
    above = values > level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    result = []
    for index in steps:
        t0, t1 = time_axis[index], time_axis[index + 1]
        v0, v1 = values[index], values[index + 1]
        result.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(result)


def level_at(waves, name, moment, vdd):
    return bool(np.interp(moment, waves["time"], waves[name]) > vdd / 2)


def code_at(waves, moment, vdd):
    value = 0
    for bit in CODE_BITS:
        value = 2 * value + int(level_at(waves, bit, moment, vdd))
    return value


def supply(waves):
    return float(np.max(waves["clk"]))


def timing(waves):
    vdd = supply(waves)
    t = waves["time"]
    release = crossings(t, waves["rst_n"], vdd / 2, True)
    assert len(release) == 1
    clock = crossings(t, waves["clk"], vdd / 2, True)
    period = float(np.median(np.diff(clock)))
    first_edge = clock[clock > release[0]][0]
    done = crossings(t, waves["done"], vdd / 2, True)
    assert len(done) == 1, f"done rose {len(done)} times"
    return vdd, period, release[0], first_edge, done[0]


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    vvp = compile_core(folder)
    return make_root(folder / "root", vvp_source=vvp)


@pytest.fixture(scope="module", params=[0.5, 37.3, 62.5, 63.5])
def calibration(request, root, tmp_path_factory):
    target = request.param
    folder = tmp_path_factory.mktemp(f"target_{target}")
    write_deck(folder, root, target)
    return target, run_ngspice(folder)


def test_model_card():
    lines = INCLUDE.read_text().splitlines()
    cards = [line for line in lines if re.match(r"\.model\s+\S+\s+d_cosim", line)]
    assert len(cards) == 1
    assert 'simulation="ivlng"' in cards[0]
    assert 'sim_args=["$ROOT/build/cal_fsm.vvp"]' in cards[0]
    following = lines[lines.index(cards[0]) + 1]
    assert not following.startswith("+")


def test_final_code(calibration):
    target, waves = calibration
    vdd, period, _, _, done = timing(waves)
    expected = int(np.floor(target))
    assert code_at(waves, done + period / 2, vdd) == expected
    assert code_at(waves, waves["time"][-1], vdd) == expected


def test_done_after_33_cycles(calibration):
    _, waves = calibration
    _, period, _, first_edge, done = timing(waves)
    assert period == pytest.approx(100e-9, rel=1e-3)
    cycles = (done - first_edge) / period
    assert cycles == pytest.approx(CAL_CYCLES, abs=0.05)


def test_reset_state(calibration):
    _, waves = calibration
    vdd, period, release, _, _ = timing(waves)
    for moment in np.linspace(period / 10, release - period / 10, 5):
        assert code_at(waves, moment, vdd) == 0b100000
        assert not level_at(waves, "half", moment, vdd)
        assert level_at(waves, "cal_en", moment, vdd)
        assert not level_at(waves, "strobe", moment, vdd)
        assert not level_at(waves, "done", moment, vdd)
        assert level_at(waves, "bypass", moment, vdd)


def test_half_and_cal_en(calibration):
    _, waves = calibration
    vdd, _, release, _, done = timing(waves)
    t = waves["time"]
    during = (t > release) & (t < done - 2e-9)
    after = t > done + 2e-9
    assert np.count_nonzero(after) > 10
    assert np.all(waves["half"][during] < vdd / 2)
    assert np.all(waves["cal_en"][during] > vdd / 2)
    assert np.all(waves["half"][after] > vdd / 2)
    assert np.all(waves["cal_en"][after] < vdd / 2)
    assert np.all(waves["done"][after] > vdd / 2)


def test_strobe_pulses(calibration):
    _, waves = calibration
    vdd, period, _, first_edge, done = timing(waves)
    t = waves["time"]
    rises = crossings(t, waves["strobe"], vdd / 2, True)
    falls = crossings(t, waves["strobe"], vdd / 2, False)
    assert len(rises) == 6
    assert len(falls) == 6
    assert np.all(falls > rises)
    widths = (falls - rises) / period
    assert widths == pytest.approx(np.ones(6), abs=0.05)
    # one strobe per bit, five cycles apart, the last one just before done
    starts = (rises - first_edge) / period
    assert starts == pytest.approx(6 + 5 * np.arange(6), abs=0.05)
    assert (done - falls[-1]) / period == pytest.approx(1, abs=0.05)


def test_bypass_opens_with_the_trial_of_bit_1(calibration):
    _, waves = calibration
    vdd, period, release, first_edge, done = timing(waves)
    t = waves["time"]
    falls = crossings(t, waves["bypass"], vdd / 2, False)
    rises = crossings(t, waves["bypass"], vdd / 2, True)
    assert len(falls) == 1
    assert np.all(rises < release)
    # the edge after the fourth strobe, which sets bit 1's trial
    assert (falls[0] - first_edge) / period == pytest.approx(6 + 5 * 3 + 1, abs=0.05)
    assert np.all(waves["bypass"][(t > release) & (t < falls[0] - 2e-9)] > vdd / 2)
    assert np.all(waves["bypass"][t > falls[0] + 2e-9] < vdd / 2)
    assert done > falls[0]


def test_outputs_follow_the_ramping_rail(root, tmp_path):
    write_deck(tmp_path, root, None, RAMP_DECK)
    waves = run_ngspice(tmp_path, "cosim_ramp.dat", RAMP_COLUMNS)
    rail = waves["vdd"]
    for name in OUTPUTS:
        assert np.max(waves[name] - rail) < 5e-3, f"{name} exceeds the rail"

    # the reset state holds code5, cal_en and bypass high, at the rail once it has ramped
    end = waves["time"] > 0.6e-6
    for name in OUTPUTS:
        expected = rail[end] if name in ("code5", "cal_en", "bypass") else 0 * rail[end]
        assert waves[name][end] == pytest.approx(expected, abs=5e-3), name


def test_garbled_core_fails(tmp_path):
    folder = make_root(tmp_path / "root",
                       vvp_text="#! /usr/bin/vvp\nnot a compiled design\n")
    write_deck(tmp_path / "run", folder, 37.3)
    with pytest.raises(SimulationError):
        run_ngspice(tmp_path / "run")


def test_missing_core_fails(tmp_path):
    folder = make_root(tmp_path / "root")
    write_deck(tmp_path / "run", folder, 37.3)
    with pytest.raises(SimulationError):
        run_ngspice(tmp_path / "run")
