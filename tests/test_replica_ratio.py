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


def run_bench(folder, stand_in, vdd=1.2):
    """The sign-off deck with kit models at tt and a stand-in for the replica."""
    title, body = (ROOT / "benches" / "replica_ratio.sp").read_text().split("\n", 1)
    header = [title, ".lib cornerMOSlv.lib mos_tt", f".param vdd={vdd}", ".temp 27", f".include {CASES / stand_in}"]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "set num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


@pytest.mark.parametrize("stand_in, current_ua", [("replica_sink_550u.spice", 550.0),
                                                  ("replica_sink_450u.spice", 450.0)])
def test_ten_percent_either_way(tmp_path, stand_in, current_ua):
    result, figures = run_bench(tmp_path, stand_in)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["i_m1_ma"] == pytest.approx(8.0, abs=0.01)
    assert figures["i_replica_ua"] == pytest.approx(current_ua, abs=0.01)
    expected = 100 * abs(16 * current_ua * 1e-3 / figures["i_m1_ma"] - 1)
    assert figures["ratio_error_pct"] == pytest.approx(expected, abs=1e-3)
    assert figures["ratio_error_pct"] == pytest.approx(10.0, abs=0.02)


def test_no_figure_without_8_ma(tmp_path):
    result, figures = run_bench(tmp_path, "replica_sink_450u.spice", vdd=0.5)
    assert "ratio_error_pct" not in figures
    assert "the vg1 search found no 8 ma" in result.stdout


def test_no_figure_without_the_replica(tmp_path):
    result, figures = run_bench(tmp_path, "replica_sink_none.spice")
    assert "ratio_error_pct" not in figures
