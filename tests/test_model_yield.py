import math
import os
from pathlib import Path

import numpy as np
import pytest

from haltrim import ReductionError
from haltrim.model import Point, Row, ideal_code
from haltrim.model_yield import (Dac, document, gain_at, group_devices, instances, kit_sigmas, main, mos_sigma,
                                 rppd_sheet, rppd_sigma, search, summary)

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = {
    "nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9},
    "pmos": {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9},
    "rppd": {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01},
}
ZERO = ("m1", "replica", "diode", "reference", "copy", "offset", "base", "half") + tuple(f"bit{bit}" for bit in range(6))


def test_one_nmos_by_pelgrom():
    # 2 um x 0.5 um: 3.9 mV, 0.5 % and 2 nm / 0.5 um, 4 nm / 2 um; gm/ID 10 makes the threshold term 3.9 %
    sigma = mos_sigma([("sg13_lv_nmos", 2.0, 0.5, 1)], KIT, 10.0)
    assert sigma == pytest.approx(math.sqrt(0.039 ** 2 + 0.005 ** 2 + 0.004 ** 2 + 0.002 ** 2), rel=1e-9)


def test_four_instances_halve_the_sigma():
    one = mos_sigma([("sg13_lv_pmos", 2.5, 1.0, 1)], KIT, 10.0)
    assert mos_sigma([("sg13_lv_pmos", 2.5, 1.0, 1)] * 4, KIT, 10.0) == pytest.approx(one / 2, rel=1e-9)
    assert one == pytest.approx(math.sqrt((10 * 0.0022 / math.sqrt(2.5)) ** 2 + 0.0033 ** 2 / 2.5
                                          + 0.002 ** 2 + 0.0016 ** 2), rel=1e-9)


def test_rppd_in_series():
    # 1 um x 4 um: 0.75 % sheet, 0.005 um across 1 um, 0.0025 um along 4 um
    unit = math.sqrt(0.0075 ** 2 + 0.005 ** 2 + 0.0025 ** 2)
    assert rppd_sigma([("rppd", 1.0, 4.0, 1)], KIT) == pytest.approx(unit, rel=1e-9)
    assert rppd_sigma([("rppd", 1.0, 4.0, 1)] * 2, KIT) == pytest.approx(unit / math.sqrt(2), rel=1e-9)


def test_instances_read_sizes(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt c a b\nxm1 a b c c sg13_lv_pmos w=335u l=1u ng=134\n"
                    "xr a b vss rppd w=2u l=7.7u b=0 ; 1 kohm\nxl a b coil l=1n\n.ends c\n")
    assert instances(path) == {"xm1": ("sg13_lv_pmos", pytest.approx(335.0), pytest.approx(1.0), 134),
                               "xr": ("rppd", pytest.approx(2.0), pytest.approx(7.7), 1)}


def test_project_groups_have_their_sizes():
    groups = group_devices()
    assert len(groups["m1"]) == 16 and groups["m1"][0][1:3] == (pytest.approx(8.0), pytest.approx(0.25))
    assert len(groups["replica"]) == 4
    assert sum(width for _, width, _, _ in groups["base"]) / groups["bit0"][0][1] == pytest.approx(78)
    assert groups["half"][0][1] / groups["bit0"][0][1] == pytest.approx(0.5)


@pytest.mark.skipif(not (PDK / "ihp-sg13g2").is_dir(), reason="needs the kit")
def test_kit_constants():
    kit = kit_sigmas(PDK)
    assert kit["nmos"]["delvto"] == pytest.approx(0.0039)
    assert kit["pmos"]["delvto"] == pytest.approx(0.0022)
    assert kit["nmos"]["dl"] == pytest.approx(2e-9)
    assert kit["rppd"]["smm_rsh"] == pytest.approx(1.5)
    assert rppd_sheet(PDK, "wcs") > rppd_sheet(PDK, "typ") > rppd_sheet(PDK, "bcs")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ReductionError, match="cannot be read"):
        kit_sigmas(tmp_path)


# a DAC of 134 base units and a binary code, M1 at 50 uA a unit

def groups_for_dac():
    groups = {"base": [("p", 335.0, 1.0, 134)], "half": [("p", 1.25, 1.0, 1)]}
    groups.update({f"bit{bit}": [("p", 2.5 * 2 ** bit, 1.0, 1)] for bit in range(6)})
    return groups


def linear_table(per_unit=5e-5, reference=5e-4):
    bands = {"2g44": Point(0j, 1 + 0j, 3.0), "5g2": Point(0j, 1 + 0j, 3.0)}
    return {code: Row(code, per_unit * (134 + code + 0.5), reference, bands) for code in range(64)}


def errors(draws=1, **values):
    return {name: np.full(draws, values.get(name, 0.0)) for name in ZERO}


def test_search_without_mismatch_lands_on_the_ideal_code():
    table = linear_table(per_unit=8e-3 / (134 + 26.2))
    codes, currents = search(Dac(groups_for_dac(), table), 5e-4, errors())
    assert codes[0] == ideal_code(table) == 26
    assert currents[0] == pytest.approx(table[26].i_m1)


@pytest.mark.parametrize("term, sign", [("offset", +1), ("copy", +1), ("replica", -1), ("diode", +1)])
def test_each_term_moves_the_code_its_own_way(term, sign):
    table = linear_table(per_unit=8e-3 / (134 + 26.5))
    dac = Dac(groups_for_dac(), table)
    nominal, _ = search(dac, 5e-4, errors())
    moved, _ = search(dac, 5e-4, errors(**{term: 0.05}))
    assert np.sign(moved[0] - nominal[0]) == sign
    assert abs(moved[0] - nominal[0]) >= 5


def test_reference_diode_moves_dac_and_copy_together():
    table = linear_table(per_unit=8e-3 / (134 + 26.5))
    dac = Dac(groups_for_dac(), table)
    assert search(dac, 5e-4, errors(reference=0.05))[0][0] == search(dac, 5e-4, errors())[0][0]


def test_replica_error_moves_m1_by_its_share():
    # the replica reading 4 % high leaves M1 4 % low, to within half an LSB
    table = linear_table(per_unit=8e-3 / (134 + 26.5))
    _, currents = search(Dac(groups_for_dac(), table), 5e-4, errors(replica=0.04))
    assert currents[0] / 8e-3 == pytest.approx(1 / 1.04, abs=0.5 / 160)


def test_table_needs_every_code():
    table = linear_table()
    del table[40]
    with pytest.raises(ReductionError, match="every code"):
        Dac(groups_for_dac(), table)


def test_gain_interpolates_in_current():
    gains = gain_at([1.5, 2.5, 0.5], [1.0, 2.0, 3.0], [10.0, 12.0, 13.0])
    assert gains == pytest.approx([11.0, 12.5, 9.0])


@pytest.mark.parametrize("low_band_first", [True, False])
def test_summary_counts_each_failing_draw_once(low_band_first):
    low = np.array([11.0, 9.5, 12.0, 9.9])
    high = np.array([10.5, 9.0, 9.8, 11.0])
    gains = {"2g44": low, "5g2": high} if low_band_first else {"2g44": high, "5g2": low}
    line = summary({"codes": np.array([30, 31, 29, 30]), "error_pct": np.array([0.1, -0.2, 0.3, 0.0]),
                    "gains": gains})
    assert line["failures"] == 3
    assert line["yield_pct"] == pytest.approx(25.0)
    assert min(line["s21_2g44_least"], line["s21_5g2_least"]) == pytest.approx(9.0)


def test_document_names_the_run_of_its_core():
    text = document({}, {"tt": "run failed"}, "commit 1234abc")
    assert "Every run here was made at commit 1234abc, so the RF core (the lna_core schematic)" in text


def test_a_yield_run_needs_its_commit(tmp_path, capsys):
    with pytest.raises(SystemExit):
        main([str(tmp_path), str(tmp_path / "yield.rst")])
    assert "--run" in capsys.readouterr().err
    assert not (tmp_path / "yield.rst").exists()
