import shutil
from pathlib import Path

import pytest

from haltrim import ReductionError
from haltrim.model import read_printed, render, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
INCLUDE = ROOT / "benches" / "include"
STATES = ["code", "live_code", "live_half", "live_enable", "reset_code", "reset_half", "reset_enable"]

pytestmark = pytest.mark.skipif(not shutil.which("ngspice"), reason="needs ngspice")


def search(folder, target, drop=None, before=None):
    text = render(CASES / "trim_search_stand_in.sp", TARGET=target, INCLUDE=INCLUDE)
    if before:
        text = text.replace("\ntrim_search\n", f"\n{before}\ntrim_search\n", 1)
    if drop:
        lines = text.splitlines()
        kept = [line for line in lines if not line.startswith(drop + " ")]
        assert len(kept) == len(lines) - 1
        text = "\n".join(kept) + "\n"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run_ngspice(folder, "search.sp", text)
    return read_printed(folder / "search.log", STATES)


# the stand-in starts with the half cell on and cal_en low, which would give 21 and 0 for 22.3;
# 22.3 also rejects 23 last, so bit 0 must be set low again
@pytest.mark.parametrize("target, code", [(37.7, 37), (22.3, 22), (70, 63), (0.2, 0)])
def test_search_lands_below_the_target(tmp_path, target, code):
    states = search(tmp_path, target)
    assert states["code"] == code
    assert states["live_code"] == pytest.approx(code, abs=1e-9)
    assert states["reset_code"] == pytest.approx(code, abs=1e-9)


def test_calibrated_state_survives_a_reset(tmp_path):
    states = search(tmp_path, 37.7)
    for when in ("live", "reset"):
        assert states[f"{when}_half"] == pytest.approx(1, abs=1e-9)
        assert states[f"{when}_enable"] == pytest.approx(0, abs=1e-9)


def test_search_after_an_analysis(tmp_path):
    assert search(tmp_path, 37.7, before="op")["live_code"] == pytest.approx(37, abs=1e-9)


def test_missing_preamp_node_fails(tmp_path):
    with pytest.raises(ReductionError, match="exit 1"):
        search(tmp_path, 22.3, drop="vref")
    assert "trim_search could not compare" in (tmp_path / "search.log").read_text()


def test_missing_logic_source_fails(tmp_path):
    with pytest.raises(ReductionError, match="no such device or model name ven"):
        search(tmp_path, 22.3, drop="ven")
