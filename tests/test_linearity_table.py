import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from linearity_table import TableError, main, read_figures  # noqa: E402

LINE = "linearity ss_hot: iip3_2g44_dbm=-6.25, iip3_hi_dbm=-5.5, im3_slope=2.97, code=31"


def test_figures_are_read_with_their_signs():
    figures = read_figures("noise\n" + LINE + "\nrow iip3 ...\n", "ss_hot")
    assert figures["iip3_2g44_dbm"] == -6.25
    assert figures["iip3_hi_dbm"] == -5.5
    assert figures["im3_slope"] == 2.97


def test_another_corner_is_not_taken():
    with pytest.raises(TableError, match="0 lines"):
        read_figures(LINE, "tt")


@pytest.mark.parametrize("text, message", [
    ("linearity tt: iip3_2g44_dbm=-6.2, im3_slope=3", "no iip3_hi_dbm"),
    ("linearity tt: iip3_2g44_dbm=-6.2, iip3_hi_dbm=nan?, im3_slope=3", "not a number"),
    ("linearity tt: iip3_2g44_dbm -6.2", "unparsed"),
])
def test_garbled_lines_fail(text, message):
    with pytest.raises(TableError, match=message):
        read_figures(text, "tt")


def test_table_keeps_a_failed_corner_and_exits_non_zero(tmp_path):
    good = tmp_path / "ss_hot.log"
    good.write_text(LINE + "\n")
    target = tmp_path / "linearity.rst"
    status = main([str(target), f"ss_hot={good}", f"tt={tmp_path / 'missing.log'}", "--command", "make linearity-corners", "--run", "commit abc1234"])
    text = target.read_text()
    assert status == 1
    assert "- -6.2\n" in text and "- -5.5\n" in text
    assert "run failed" in text and "make linearity-corners" in text and "commit abc1234" in text


def test_a_corner_below_the_aim_is_written_as_such(tmp_path):
    log = tmp_path / "ss_cold.log"
    log.write_text("linearity ss_cold: iip3_2g44_dbm=-12.5, iip3_hi_dbm=-12, im3_slope=3.1\n")
    target = tmp_path / "linearity.rst"
    assert main([str(target), f"ss_cold={log}", "--command", "x", "--run", "y"]) == 0
    assert "below the stretch aim" in target.read_text()
