import os
import re
from pathlib import Path

import pytest

from haltrim import ReductionError
from haltrim.model_yield import main as model_yield_main
from haltrim.trim_range import TITLE, main, place, read_run, read_sample, section, section_of, worst

CASES = Path(__file__).parent / "cases" / "trim_range"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMMAND = "signoff sim signoff/lna.toml trim_range --samples 3 --out run"


def write_log(path, code, margin, error):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = (CASES / "sample.log").read_text()
    path.write_text(text.replace("{code}", f"{code:.10e}").replace("{margin}", str(margin))
                    .replace("{error}", str(error)))


def write_run(folder, corners):
    """corners: corner to a list of (code, margin, error) by sample."""
    for corner, samples in corners.items():
        for number, (code, margin, error) in enumerate(samples, 1):
            write_log(folder / "spec" / "trim_range" / f"{corner}_sample_{number}" / "run.log", code, margin, error)


def test_one_sample_reads_its_figures(tmp_path):
    write_log(tmp_path / "run.log", 38, 25, 0.807728)
    sample = read_sample(tmp_path / "run.log", 4)
    assert (sample.number, sample.code, sample.margin) == (4, 38, 25)
    assert sample.error_pct == pytest.approx(0.807728, abs=1e-9)


def test_known_worst_per_corner(tmp_path):
    # ss_cold: sample 2 sits 18 codes from the top rail, sample 3 is 6.21 % off
    write_run(tmp_path, {"ss_cold": [(38, 25, 0.81), (45, 18, 2.5), (40, 23, 6.21)],
                         "ff_hot": [(12, 12, 3.23), (20, 20, 1.0), (9, 9, 0.4)]})
    runs = read_run(tmp_path, ["ss_cold", "ff_hot"], 3)
    nearest, largest = worst(runs["ss_cold"])
    assert (nearest.number, nearest.margin) == (2, 18)
    assert (largest.number, largest.error_pct) == (3, pytest.approx(6.21))
    nearest, largest = worst(runs["ff_hot"])
    assert (nearest.number, nearest.margin) == (3, 9)
    assert (largest.number, largest.error_pct) == (1, pytest.approx(3.23))

    text = section(runs, COMMAND, "commit abc1234", 2)
    rows = {line.split()[0]: re.split(r"\s{2,}", line) for line in text.splitlines() if line.startswith(("ss_", "ff_"))}
    assert rows["ss_cold"] == ["ss_cold", "38 to 45", "18 codes (sample 2)", "6.21 % (sample 3)", "18 codes, 2.50 %"]
    assert rows["ff_hot"] == ["ff_hot", "9 to 20", "9 codes (sample 3)", "3.23 % (sample 1)", "12 codes, 3.23 %"]
    assert "Worst of samples 1 to 2" in text
    assert f"``{COMMAND}`` at commit abc1234" in text
    assert "on 3 mismatch samples" in text


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(tmp_path, order):
    samples = [(30, 30, 1.5), (50, 13, 4.75), (58, 5, 2.0)][::order]
    write_run(tmp_path, {"ff_cold": samples})
    nearest, largest = worst(read_run(tmp_path, ["ff_cold"], 3)["ff_cold"])
    assert nearest.margin == 5 and nearest.code == 58
    assert largest.error_pct == pytest.approx(4.75) and largest.code == 50


def test_more_row_samples_than_the_run_fails(tmp_path):
    write_run(tmp_path, {"ss_cold": [(38, 25, 0.8), (40, 23, 1.0)]})
    with pytest.raises(ReductionError, match="first 3 samples"):
        section(read_run(tmp_path, ["ss_cold"], 2), COMMAND, "commit abc1234", 3)


def test_a_missing_sample_fails(tmp_path):
    write_run(tmp_path, {"ss_cold": [(38, 25, 0.8), (40, 23, 1.0)]})
    with pytest.raises(ReductionError, match="ss_cold_sample_3.*missing"):
        read_run(tmp_path, ["ss_cold"], 3)


def test_a_missing_corner_fails(tmp_path):
    write_run(tmp_path, {"ss_cold": [(38, 25, 0.8)]})
    with pytest.raises(ReductionError, match="ff_hot_sample_1.*missing"):
        read_run(tmp_path, ["ss_cold", "ff_hot"], 1)


def test_the_bench_error_fails(tmp_path):
    with pytest.raises(ReductionError, match="no comparator nodes"):
        read_sample(CASES / "no_nodes.log", 1)


@pytest.mark.parametrize("margin, error, message", [
    (25, "nan", "not finite"),
    (25, "0.8x", "not a number"),
    (24, 0.8, "does not belong to code"),
    (25, -0.8, "negative"),
])
def test_garbled_figures_fail(tmp_path, margin, error, message):
    write_log(tmp_path / "run.log", 38, margin, error)
    with pytest.raises(ReductionError, match=message):
        read_sample(tmp_path / "run.log", 1)


def test_a_figure_left_out_or_printed_twice_fails(tmp_path):
    write_log(tmp_path / "run.log", 38, 25, 0.8)
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("i_error_pct = 0.8\n", ""))
    with pytest.raises(ReductionError, match="has no i_error_pct"):
        read_sample(tmp_path / "run.log", 1)
    (tmp_path / "run.log").write_text(text + "code_margin = 25\n")
    with pytest.raises(ReductionError, match="code_margin twice"):
        read_sample(tmp_path / "run.log", 1)


def test_section_goes_ahead_of_the_random_terms_and_is_replaced(tmp_path):
    page = (CASES / "page.rst").read_text()
    write_run(tmp_path, {"ss_cold": [(38, 25, 0.81)]})
    first = section(read_run(tmp_path, ["ss_cold"], 1), COMMAND, "commit abc1234", 1)
    text = place(page, first)
    assert text.index("Results") < text.index(TITLE) < text.index("Random terms")
    assert section_of(text) == first
    assert text.replace(first + "\n", "") == page

    write_run(tmp_path, {"ss_cold": [(44, 19, 3.5)]})
    second = section(read_run(tmp_path, ["ss_cold"], 1), COMMAND, "commit def5678", 1)
    again = place(text, second)
    assert section_of(again) == second
    assert again.count(TITLE) == 1
    assert again.replace(second + "\n", "") == page


def test_main_writes_the_section(tmp_path, capsys):
    write_run(tmp_path / "run", {"ss_cold": [(38, 25, 0.81), (45, 18, 2.5)]})
    output = tmp_path / "page.rst"
    output.write_text((CASES / "page.rst").read_text())
    assert main([str(tmp_path / "run"), str(output), "--corners", "ss_cold", "--samples", "2", "--first", "1",
                 "--command", COMMAND, "--run", "commit abc1234"]) == 0
    assert "18 codes (sample 2)" in section_of(output.read_text())
    assert "least code margin 18 (sample 2), largest current error 2.50 % (sample 2)" in capsys.readouterr().out


def test_main_fails_and_leaves_the_page_on_a_missing_sample(tmp_path, capsys):
    write_run(tmp_path / "run", {"ss_cold": [(38, 25, 0.81)]})
    output = tmp_path / "page.rst"
    page = (CASES / "page.rst").read_text()
    output.write_text(page)
    assert main([str(tmp_path / "run"), str(output), "--corners", "ss_cold", "--samples", "2", "--first", "1",
                 "--command", COMMAND, "--run", "commit abc1234"]) == 1
    assert output.read_text() == page
    assert "ss_cold_sample_2" in capsys.readouterr().err


def test_main_fails_without_the_page(tmp_path):
    write_run(tmp_path / "run", {"ss_cold": [(38, 25, 0.81)]})
    assert main([str(tmp_path / "run"), str(tmp_path / "absent.rst"), "--corners", "ss_cold", "--samples", "1",
                 "--first", "1", "--command", COMMAND, "--run", "commit abc1234"]) == 1


@pytest.mark.skipif(not (PDK / "ihp-sg13g2").is_dir(), reason="needs the kit")
def test_the_yield_page_keeps_the_section(tmp_path):
    write_run(tmp_path / "run", {"ss_cold": [(38, 25, 0.81)]})
    kept = section(read_run(tmp_path / "run", ["ss_cold"], 1), COMMAND, "commit abc1234", 1)
    output = tmp_path / "model_yield.rst"
    output.write_text(place((CASES / "page.rst").read_text(), kept))

    # no model runs, so every corner fails, and the page is still written
    assert model_yield_main([str(tmp_path / "none"), str(output), "--corners", "tt", "--run", "commit abc1234"]) == 1
    text = output.read_text()
    assert "run failed" in text
    assert section_of(text) == kept
    assert text.index("Results") < text.index(TITLE) < text.index("Random terms")
