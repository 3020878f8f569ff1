import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "spread"
LNA = CASE / "lna.csv"
CROSSINGS = CASE / "crossings.csv"

S21_2G44 = "spread s21_2g44: 6.12 dB (10.99 dB at ss_hot to 17.11 dB at ff_cold) over {} corners"


def spread(*paths):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "spread.py"), *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_known_answer():
    result = spread(LNA)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        S21_2G44.format(5),
        "spread s21_5g2: 3.09 dB (10.41 dB at ss_hot to 13.50 dB at ss_cold) over 5 corners",
        "worst s22: -11.99 dB at ss_hot (s22_2g44), -9.87 dB at ss_cold (s22_5g2)",
    ]


@pytest.mark.parametrize("paths", [(LNA, CROSSINGS), (CROSSINGS, LNA)])
def test_runs_are_pooled_in_either_order(paths):
    result = spread(*paths)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == [
        S21_2G44.format(8),
        "spread s21_5g2: 3.46 dB (10.05 dB at ss_bcs to 13.50 dB at ss_cold) over 8 corners",
    ]


def test_no_s22_line_without_s22_rows():
    result = spread(CROSSINGS)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 2
    assert "s22" not in result.stdout


@pytest.mark.parametrize("paths, message", [
    ((LNA, CASE / "none.csv"), "none.csv is missing"),
    ((CASE / "garbled.csv",), r"line 3: '1O.99012' is not a number"),
    ((LNA, LNA), "row s21_2g44 at tt is given twice"),
    ((CASE / "one_corner.csv",), "row s21_5g2 has 1 corner"),
    ((CASE / "no_s21_5g2.csv",), "no value of row s21_5g2"),
])
def test_bad_input_fails(paths, message):
    result = spread(*paths)
    assert result.returncode == 1
    assert message in result.stderr


def test_good_row_is_printed_before_a_missing_one_fails():
    result = spread(CASE / "no_s21_5g2.csv")
    assert result.returncode == 1
    assert result.stdout.startswith("spread s21_2g44: 4.49 dB (10.99 dB at ss_hot to 15.48 dB at tt) over 2 corners")
