import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
RUNNER = REPO / "tb" / "run.py"
RTL = REPO / "rtl" / "cal_fsm.sv"
CASES = REPO / "tests" / "cases"
FAULT = REPO / "tests" / "faults" / "fsm_sense.patch"
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)


def run(folder, *options, env=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    command = [sys.executable, str(RUNNER)]
    if folder is not None:
        command.append(str(folder))
    result = subprocess.run(command + list(options), cwd=REPO, env=env,
                            capture_output=True, text=True, timeout=300)
    figures = {name: int(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


def edited_rtl(folder, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "cal_fsm.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_rtl_passes(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result, figures = run(None, env=env)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert result.stdout.splitlines()[-2:] == ["failures = 0", "unknown_outputs = 0"]
    assert "longest 34 cycles from reset release to done" in result.stdout
    assert (tmp_path / "run" / "vvp.log").is_file()


def test_planted_sense_fault_fails(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl" / "cal_fsm.sv")
    subprocess.run(["git", "apply", str(FAULT)], cwd=copy, check=True)
    assert "if (!cmp)" in (copy / "rtl" / "cal_fsm.sv").read_text()

    result, figures = run(tmp_path / "run", "--rtl", str(copy / "rtl" / "cal_fsm.sv"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["failures"] > 0
    assert re.search(r"failure: case \d+ \(target .* mA, ideal code \d+\): final code \d+", result.stdout)


def test_slow_search_fails(tmp_path):
    copy = edited_rtl(tmp_path / "copy", "parameter int WAIT = 3", "parameter int WAIT = 5")
    result, figures = run(tmp_path / "run", "--rtl", str(copy))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["failures"] > 0
    assert "done 46 cycles after reset release, limit 40" in result.stdout


@pytest.mark.parametrize("line", ["      strobe   <= 1'b0;\n", "      done     <= 1'b0;\n",
                                  "      bypass   <= 1'b1;\n"])
def test_output_without_reset_is_unknown(tmp_path, line):
    copy = edited_rtl(tmp_path / "copy", line, "")
    result, figures = run(tmp_path / "run", "--rtl", str(copy))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["unknown_outputs"] > 0
    assert "unknown output at 150.0 ns (rising clock edge)" in result.stdout


# the bypass opened a bit early, a bit late, or never
@pytest.mark.parametrize("position, message", [
    ("3'd3", "bypass 0 with the trial of bit 2 at edge 18, not 1"),
    ("3'd1", "bypass 1 with the trial of bit 1 at edge 23, not 0"),
    ("3'd7", "bypass 1 at done, not 1 0 0 0"),
])
def test_bypass_out_of_turn_fails(tmp_path, position, message):
    copy = edited_rtl(tmp_path / "copy", "position == 3'd2) bypass", f"position == {position}) bypass")
    result, figures = run(tmp_path / "run", "--rtl", str(copy))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["failures"] > 0
    assert message in result.stdout


def test_missing_rtl_fails(tmp_path):
    result, figures = run(tmp_path / "run", "--rtl", str(tmp_path / "cal_fsm.sv"))
    assert result.returncode != 0
    assert figures == {}
    assert "does not exist" in result.stderr


def test_garbled_rtl_fails(tmp_path):
    copy = edited_rtl(tmp_path / "copy", "endmodule", "")
    result, figures = run(tmp_path / "run", "--rtl", str(copy))
    assert result.returncode != 0
    assert figures == {}
    assert "iverilog exited" in result.stderr


def test_cycle_limit_fails(tmp_path):
    result, figures = run(tmp_path / "run", "--cycle-limit", "100")
    assert result.returncode != 0
    assert figures == {}
    assert "limit of 100 clock cycles" in result.stdout


@pytest.mark.parametrize("bench, message", [
    ("logic_one_figure_tb.sv", "printed no unknown_outputs line"),
    ("logic_no_finish_tb.sv", "never reached $finish"),
])
def test_unfinished_bench_fails(tmp_path, bench, message):
    result, figures = run(tmp_path / "run", "--bench", str(CASES / bench))
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


def test_no_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result, _ = run(None, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
