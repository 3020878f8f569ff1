import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "flow"
SCRIPT = ROOT / "flow" / "figures.py"

spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def case(name):
    return (CASES / name).read_text()


def reversed_rows(text):
    # same rows, endpoint order turned round inside every group
    out, rows = [], []
    for line in text.splitlines():
        if "(MET)" in line or "(VIOLATED)" in line:
            rows.append(line)
            continue
        out.extend(reversed(rows))
        rows = []
        out.append(line)
    out.extend(reversed(rows))
    return "\n".join(out) + "\n"


def make_run(tmp_path, route_log="route_two.log", drc="route_drc_two.rpt", rules="rules.lyrdb"):
    run = tmp_path / "run"
    (run / "sta").mkdir(parents=True)
    for corner in ("slow", "fast"):
        shutil.copy(CASES / "slow_max.rpt", run / "sta" / f"{corner}_max.rpt")
        shutil.copy(CASES / "fast_min_violated.rpt", run / "sta" / f"{corner}_min.rpt")
        (run / "sta" / f"{corner}_check.rpt").write_text("")
    logs = run / "logs" / "ihp-sg13g2" / "cal_fsm" / "base"
    reports = run / "reports" / "ihp-sg13g2" / "cal_fsm" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route_log, logs / "5_2_route.log")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    if rules:
        shutil.copy(CASES / rules, reports / "6_drc.lyrdb")
    return run


# slacks

def test_worst_setup_slack_over_groups():
    assert figures.worst_slack(case("slow_max.rpt")) == pytest.approx(4.299)


def test_worst_hold_slack_keeps_its_sign():
    assert figures.worst_slack(case("fast_min_violated.rpt")) == pytest.approx(-0.072)


@pytest.mark.parametrize("name, worst", [("slow_max.rpt", 4.299), ("fast_min_violated.rpt", -0.072)])
def test_worst_slack_in_either_order(name, worst):
    assert figures.worst_slack(reversed_rows(case(name))) == pytest.approx(worst)


@pytest.mark.parametrize("name", ["garbled.rpt", "no_paths.rpt"])
def test_unreadable_timing_report_fails(name):
    with pytest.raises(figures.ReportError):
        figures.worst_slack(case(name))


def test_slack_against_its_verdict_fails():
    text = case("slow_max.rpt").replace("4.299 (MET)", "4.299 (VIOLATED)")
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text)


def test_header_without_rows_fails():
    text = "".join(case("slow_max.rpt").splitlines(keepends=True)[:5])
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text)


def test_check_setup_warning_fails():
    with pytest.raises(figures.ReportError):
        figures.check_setup_clean("Warning: There is 1 input port missing set_input_delay.\n")


# violations

def test_router_violations_known_answer():
    assert figures.router_violations(case("route_drc_two.rpt"), case("route_two.log")) == 2


def test_router_clean_route():
    assert figures.router_violations("", case("route_clean.log")) == 0


def test_router_report_and_log_disagree():
    with pytest.raises(figures.ReportError):
        figures.router_violations("", case("route_two.log"))


def test_router_log_without_count_fails():
    with pytest.raises(figures.ReportError):
        figures.router_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_router_report_garbled_fails():
    with pytest.raises(figures.ReportError):
        figures.router_violations("bbox = (1, 2) - (3, 4)\n", case("route_clean.log"))


def test_antenna_takes_the_last_check():
    assert figures.antenna_violations(case("route_two.log")) == 3
    assert figures.antenna_violations(case("route_clean.log")) == 0


def test_antenna_missing_fails():
    with pytest.raises(figures.ReportError):
        figures.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_layout_rules_skip_density_and_count_multiplicity():
    assert figures.layout_rule_violations(case("rules.lyrdb")) == 2


@pytest.mark.parametrize("text", ["", "<report-database>", "<other/>"])
def test_layout_rules_garbled_fails(text):
    with pytest.raises(figures.ReportError):
        figures.layout_rule_violations(text)


# the whole run folder

def test_figures_known_answer(tmp_path):
    values, sources = figures.figures(make_run(tmp_path))
    assert values["setup_slack_slow_ns"] == pytest.approx(4.299)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.072)
    assert sources == (2, 3, 2)
    assert values["route_violations"] == 7


def test_script_prints_figures(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, make_run(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "setup_slack_slow_ns = 4.299" in result.stdout
    assert "hold_slack_slow_ns = -0.072" in result.stdout
    assert "route_violations = 7" in result.stdout


@pytest.mark.parametrize("missing", ["sta/fast_min.rpt", "sta/slow_check.rpt",
                                     "reports/ihp-sg13g2/cal_fsm/base/6_drc.lyrdb",
                                     "logs/ihp-sg13g2/cal_fsm/base/5_2_route.log"])
def test_script_fails_on_a_missing_report(tmp_path, missing):
    run = make_run(tmp_path)
    (run / missing).unlink()
    result = subprocess.run([sys.executable, SCRIPT, run], capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "missing" in result.stderr
