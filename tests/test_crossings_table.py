import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "crossings"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def make_table(case):
    out = case / "crossings.rst"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "crossings_table.py"), str(out),
                             "--config", str(case / "crossings.toml"), "--run", str(case / "run")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result, out


def assert_fails(case, message):
    result, out = make_table(case)
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr
    assert not out.exists()


def cells(text, about):
    lines = text.splitlines()
    start = lines.index(f"   * - {about}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 4]]


def test_known_answer(case):
    result, out = make_table(case)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert cells(text, "S21 at 5.2 GHz after calibration") == ["at least 10 dB", "10.00 dB, met", "9.65 dB, missed"]
    assert cells(text, "noise figure at 2.44 GHz") == ["at most 5 dB", "5.00 dB, missed", "2.83 dB, met"]
    assert cells(text, "largest change of M1's current") == ["printed", "17.30 %, printed", "3.50 %, printed"]
    assert "- S21 at 5.2 GHz after calibration is 9.65 dB at ff_lowv, against a limit of at least 10 dB." in text
    assert "- noise figure at 2.44 GHz is 5.00 dB at ss_bcs, against a limit of at most 5 dB." in text
    assert text.count("against a limit") == 2
    assert "Every figure comes from the schematic" in text
    assert re.search(r"^Made by ``make crossings`` \(``signoff run \S+crossings.toml``, which ended SIGNOFF FAIL\) "
                     r"at commit [0-9a-f]{7,}( with uncommitted changes)?\.$", text, re.MULTILINE)


def test_every_row_met(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("9.651234", "10.2").replace("5.004", "4.99"))
    result, out = make_table(case)
    assert result.returncode == 0, result.stderr
    assert "Every row is met at every crossing." in out.read_text()


def test_missing_value(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "nf_2g44,ff_lowv" not in line))
    assert_fails(case, "no value for nf_2g44 at ff_lowv")


def test_garbled_value(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("9.651234", "9.65I234"))
    assert_fails(case, r"line 3: '9.65I234' is not a number")


def test_short_line(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("2.829389,dB,schematic", "2.829389,dB"))
    assert_fails(case, "line 5 has 4 fields")


def test_row_the_configuration_lacks(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "s11_5g2,ss_bcs,-11,dB,schematic\n")
    assert_fails(case, "row 's11_5g2' at 'ss_bcs'")


def test_missing_values_file(case):
    (case / "run" / "spec" / "values.csv").unlink()
    assert_fails(case, "values.csv is missing")


def test_missing_report(case):
    (case / "run" / "report.json").unlink()
    assert_fails(case, "report.json is missing")


def test_run_that_ended_in_error(case):
    report = case / "run" / "report.json"
    report.write_text(json.dumps({"name": "crossings", "verdict": "ERROR"}))
    assert_fails(case, "ended 'ERROR'")


def test_report_of_another_configuration(case):
    report = case / "run" / "report.json"
    report.write_text(json.dumps({"name": "lna", "verdict": "OPEN"}))
    assert_fails(case, "run of 'lna'")


def test_garbled_report(case):
    report = case / "run" / "report.json"
    report.write_text(report.read_text()[:40])
    assert_fails(case, "is not JSON")


def test_two_sided_limit_and_two_netlists(case):
    config = case / "crossings.toml"
    config.write_text(config.read_text() + """
[[spec]]
name = "comparator_offset"
figure = "comparator_offset.offset_pct"
min = -2
max = 2
unit = "%"
about = "trip point against the pin's current"
""")
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "comparator_offset,ss_bcs,-2.5,%,configured\n"
                      "comparator_offset,ff_lowv,1.5,%,configured\n")
    result, out = make_table(case)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert cells(text, "trip point against the pin's current") == ["from -2 to 2 %", "-2.50 %, missed", "1.50 %, met"]
    assert "The figures of ``comparator_offset`` come from the drawn block alone" in text
    assert "The figures of ``s21_5g2``, ``nf_2g44``, ``drift_current`` come from the schematic" in text
    assert "Every figure comes from" not in text


def restrict(case, row, corners):
    config = case / "crossings.toml"
    text = config.read_text()
    anchor = f'name = "{row}"\n'
    config.write_text(text.replace(anchor, anchor + f"corners = {corners}\n", 1))


def test_row_with_corners_of_its_own(case):
    # nf_2g44 runs at ff_lowv only, so its ss_bcs value may be absent and is shown as not run
    restrict(case, "nf_2g44", '["ff_lowv"]')
    values = case / "run" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "nf_2g44,ss_bcs" not in line))
    result, out = make_table(case)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert cells(text, "noise figure at 2.44 GHz") == ["at most 5 dB", "not run", "2.83 dB, met"]
    assert "noise figure at 2.44 GHz is" not in text


def test_row_with_corners_of_its_own_other_order(case):
    restrict(case, "s21_5g2", '["ss_bcs"]')
    values = case / "run" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "s21_5g2,ff_lowv" not in line))
    result, out = make_table(case)
    assert result.returncode == 0, result.stderr
    assert cells(out.read_text(), "S21 at 5.2 GHz after calibration") == ["at least 10 dB", "10.00 dB, met", "not run"]


def test_value_outside_a_rows_corners_fails(case):
    restrict(case, "nf_2g44", '["ff_lowv"]')
    assert_fails(case, r"is for row 'nf_2g44' at 'ss_bcs', which the configuration does not have")


def test_row_naming_an_unknown_corner_fails(case):
    restrict(case, "nf_2g44", '["ff_cold"]')
    assert_fails(case, "row nf_2g44 names ff_cold, which is no \\[\\[corner\\]\\] of it")
