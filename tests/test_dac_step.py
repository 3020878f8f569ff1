import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
UNITS = 156


def run_bench(folder, stand_in, vdd=1.2):
    """The sign-off deck with kit models at tt and a stand-in for the dac."""
    title, body = (ROOT / "benches" / "dac_step.sp").read_text().split("\n", 1)
    header = [title, ".lib cornerMOSlv.lib mos_tt", f".param vdd={vdd}", ".temp 27", f".include {CASES / stand_in}"]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "set num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_ideal_dac(tmp_path, vdd):
    result, figures = run_bench(tmp_path, "dac_ideal.spice", vdd)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["step_max_lsb"] == pytest.approx(1.0, abs=1e-5)
    assert figures["step_min_lsb"] == pytest.approx(1.0, abs=1e-5)
    # the half cell stays off and the reference diode's 500 ua stays out of the dac's supply
    assert figures["zero_code_iref"] == pytest.approx(134 / UNITS, abs=1e-5)
    assert figures["full_scale_iref"] == pytest.approx(197 / UNITS, abs=1e-5)


@pytest.mark.parametrize("stand_in", ["dac_first_step_doubled.spice", "dac_last_step_doubled.spice"])
def test_one_step_doubled(tmp_path, stand_in):
    result, figures = run_bench(tmp_path, stand_in)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    mean_step = 64 / 63
    assert figures["step_max_lsb"] == pytest.approx(2 / mean_step, abs=1e-5)
    assert figures["step_min_lsb"] == pytest.approx(1 / mean_step, abs=1e-5)
    assert figures["full_scale_iref"] == pytest.approx(198 / UNITS, abs=1e-5)


def test_falling_step(tmp_path):
    result, figures = run_bench(tmp_path, "dac_falling_step.spice")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    mean_step = 61 / 63
    assert figures["step_min_lsb"] == pytest.approx(-1 / mean_step, abs=1e-5)
    assert figures["step_max_lsb"] == pytest.approx(1 / mean_step, abs=1e-5)


def test_no_figure_without_a_rising_dac(tmp_path):
    result, figures = run_bench(tmp_path, "dac_flat.spice")
    assert not figures
    assert "does not rise from code 0 to code 63" in result.stdout


def test_no_figure_without_the_dac(tmp_path):
    result, figures = run_bench(tmp_path, "dac_missing.spice")
    assert not figures
