import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FIGURES = ("code", "code_margin", "i_error_pct", "i_m1_ma")


def run_bench(folder, stand_in, base, pin, unit=5e-6):
    """The trim_range deck on a stand-in of the static top level, with no kit devices."""
    title, body = (ROOT / "benches" / "trim_range.sp").read_text().split("\n", 1)
    (folder / "include").mkdir()
    shutil.copy(CASES / stand_in, folder / "include" / "static_dut.inc")
    body = body.replace("$ROOT", str(ROOT))
    (folder / "run.sp").write_text(f"{title}\n.param base={base} pin={pin} unit={unit}\n{body}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            figures[name] = float(value)
    return result, figures


def expected_error(units, pin, unit=5e-6):
    return 100 * abs(16 * unit * units / (16 * pin) - 1)


def test_rejected_last_trial_sets_bit_0_again(tmp_path):
    # the need is 100.3 units over a base of 60: trials 41 and up are rejected, so the code is 40
    result, figures = run_bench(tmp_path, "trim_dut.inc", base=60, pin=501.5e-6)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["code"] == 40
    assert figures["code_margin"] == 23
    assert figures["i_m1_ma"] == pytest.approx(16 * 5e-3 * 100.5, abs=1e-6)
    assert figures["i_error_pct"] == pytest.approx(expected_error(100.5, 501.5e-6), abs=1e-4)
    assert figures["i_error_pct"] == pytest.approx(0.1994, abs=1e-3)


def test_error_below_the_target_is_printed_positive(tmp_path):
    # the need is 100.8 units, so the calibrated 100.5 units run 0.30 % low
    result, figures = run_bench(tmp_path, "trim_dut.inc", base=60, pin=504e-6)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["code"] == 40
    assert figures["i_error_pct"] == pytest.approx(expected_error(100.5, 504e-6), abs=1e-4)
    assert figures["i_error_pct"] == pytest.approx(0.2976, abs=1e-3)


@pytest.mark.parametrize("base, code, margin", [(95, 5, 5), (40, 60, 3)])
def test_margin_counts_from_the_nearer_rail(tmp_path, base, code, margin):
    result, figures = run_bench(tmp_path, "trim_dut.inc", base=base, pin=501.5e-6)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["code"] == code
    assert figures["code_margin"] == margin
    assert figures["i_error_pct"] == pytest.approx(expected_error(100.5, 501.5e-6), abs=1e-4)


def test_a_search_at_the_top_rail_keeps_its_error(tmp_path):
    # the full code gives 83 units against a need of 100.3, so the error stays untrimmed
    result, figures = run_bench(tmp_path, "trim_dut.inc", base=20, pin=501.5e-6)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figures["code"] == 63
    assert figures["code_margin"] == 0
    assert figures["i_error_pct"] == pytest.approx(expected_error(83.5, 501.5e-6), abs=1e-4)


def test_no_figure_without_a_pin_current(tmp_path):
    result, figures = run_bench(tmp_path, "trim_dut.inc", base=60, pin=0)
    assert "code_margin" not in figures and "i_error_pct" not in figures
    assert "the iref pin's current is not positive" in result.stdout


def test_no_figure_without_the_comparator(tmp_path):
    # ngspice only warns about the missing nodes, and the search would stop at code 0
    result, figures = run_bench(tmp_path, "trim_dut_no_comparator.inc", base=60, pin=501.5e-6)
    assert not figures
    assert result.returncode != 0
    assert "could not compare xtop.xcmp.pre_a" in result.stdout
