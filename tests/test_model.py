import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from haltrim import ReductionError, wrdata
from haltrim.model import (COLUMNS, Point, Row, bits_of, build, codes_to_add, find_device, ideal_code,
                           missing_neighbour, model_deck, read_model, read_state, read_table,
                           s21_error_db, set_code, write_table)
from haltrim.noise import BOLTZMANN, T0

CASES = Path(__file__).parent / "cases"
SOURCE_DENSITY = 4 * BOLTZMANN * T0 * 50


def row(code, ratio, s21=(2.0 + 0j, -3.0 + 0j), reference=5e-4):
    bands = {"2g44": Point(-0.1 + 0.05j, s21[0], 3.0), "5g2": Point(0.2 - 0.15j, s21[1], 4.0)}
    return Row(code, ratio * reference, reference, bands)


def table_of(ratios, first=0):
    return {first + index: row(first + index, ratio) for index, ratio in enumerate(ratios)}


# table file

def test_reads_the_case_table():
    table = read_table(CASES / "model_table.txt")
    assert sorted(table) == [28, 29, 30, 31, 32]
    assert table[30].i_m1 == pytest.approx(8.02e-3)
    assert table[30].ratio == pytest.approx(16.04)
    assert table[30].bands["2g44"].s21 == pytest.approx(3.2 - 4.2j)
    assert table[30].bands["5g2"].s11 == pytest.approx(0.2 - 0.15j)
    assert table[31].bands["5g2"].nf_db == pytest.approx(2.93)


def test_written_table_reads_back(tmp_path):
    rows = [row(5, 15.9, (1.5 - 0.5j, -2 + 1j)), row(6, 16.2)]
    write_table(tmp_path / "t.txt", rows, "two codes")
    table = read_table(tmp_path / "t.txt")
    assert table[5].bands["2g44"].s21 == pytest.approx(1.5 - 0.5j, abs=1e-9)
    assert table[5].bands["5g2"].s21 == pytest.approx(-2 + 1j, abs=1e-9)
    assert table[6].ratio == pytest.approx(16.2)


def test_garbled_table_fails():
    with pytest.raises(ReductionError, match="line 4 has 9 values for 13 columns"):
        read_table(CASES / "model_table_garbled.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(ReductionError, match="missing"):
        read_table(tmp_path / "none.txt")


def _case_with(tmp_path, old, new):
    text = (CASES / "model_table.txt").read_text().replace(old, new, 1)
    path = tmp_path / "case.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize("old, new, message", [
    ("nf_db_5g2\n", "nf_5g2\n", "should name the columns"),
    ("30 8.02e-03", "30 8.02e-0x", "not a number"),
    ("30 8.02e-03", "30 nan", "not finite"),
    ("30 8.02e-03", "64 8.02e-03", "whole number from 0 to 63"),
    ("30 8.02e-03", "29.5 8.02e-03", "whole number"),
    ("30 8.02e-03", "29 8.02e-03", "does not follow code 29"),
    ("31 8.15e-03 5.0e-04 -0.10", "31 8.15e-03 5.0e-04 -1.10", r"\|S11\| at 2g44 is 1.101"),
    ("32 8.28e-03", "32 -8.28e-03", "currents must be positive"),
])
def test_faulty_rows_fail(tmp_path, old, new, message):
    with pytest.raises(ReductionError, match=message):
        read_table(_case_with(tmp_path, old, new))


def test_header_alone_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("# nothing run\n" + " ".join(COLUMNS) + "\n")
    with pytest.raises(ReductionError, match="no rows"):
        read_table(path)


# ideal search

def test_ideal_code_of_the_case():
    assert ideal_code(read_table(CASES / "model_table.txt")) == 30


@pytest.mark.parametrize("ratios, expected", [
    ([15.0, 15.9, 16.3, 17.0], 1),
    ([15.0, 15.7, 16.1, 17.0], 2),
])
def test_ideal_code_is_the_nearer_side(ratios, expected):
    assert ideal_code(table_of(ratios, first=10)) == 10 + expected


def test_ideal_code_tie_goes_low():
    assert ideal_code(table_of([15.9, 16.1])) == 0


def test_settled_code_needs_nothing():
    table = table_of([15.6, 15.9, 16.2, 16.5], first=20)
    assert missing_neighbour(table, ideal_code(table)) is None
    assert codes_to_add(table, ideal_code(table)) == []


def test_target_below_the_table_extends_down():
    # 0.1 a code, so the target is 6 codes below the lowest row
    table = table_of([16.6, 16.7, 16.8], first=30)
    code = ideal_code(table)
    assert code == 30
    assert missing_neighbour(table, code) == 29
    assert codes_to_add(table, code) == [23, 24, 25, 29]


def test_target_above_the_table_extends_up_to_the_rail():
    table = table_of([15.0, 15.1, 15.2], first=58)
    assert codes_to_add(table, ideal_code(table)) == [61, 62, 63]


def test_bits_most_significant_first():
    assert bits_of(18) == [0, 1, 0, 0, 1, 0]
    assert bits_of(63) == [1] * 6
    with pytest.raises(ReductionError, match="outside 0 to 63"):
        bits_of(64)


def test_code_sets_the_static_top_levels_sources():
    assert set_code(18, 1, 0) == [
        "alter vc5 dc = 0", "alter vc4 dc = supply", "alter vc3 dc = 0", "alter vc2 dc = 0",
        "alter vc1 dc = supply", "alter vc0 dc = 0", "alter vhf dc = supply", "alter ven dc = 0"]
    with pytest.raises(ReductionError, match="outside 0 to 63"):
        set_code(-1, 1, 0)


def test_rails_settle():
    assert missing_neighbour(table_of([16.5, 16.6]), 0) is None
    assert missing_neighbour(table_of([15.0, 15.1], first=62), 63) is None


# figures

def test_s21_error_is_the_distance_in_db():
    assert s21_error_db(12.5, 11.0) == pytest.approx(1.5)
    assert s21_error_db(11.0, 12.5) == pytest.approx(1.5)
    assert s21_error_db(-0.5, 0.5) == pytest.approx(1.0)


def test_state_from_the_source_emf(tmp_path):
    frequency = np.array([2.44e9, 3.82e9, 5.2e9])
    vin = np.array([0.45 + 0.025j, 0.5, 0.6 - 0.075j])
    vout = np.array([1.0 - 1.5j, 0.0, -1.5 + 0.5j])
    inoise = np.sqrt(np.array([1.0, 2.0, 3.0]) * SOURCE_DENSITY)
    wrdata.write(tmp_path / "state.dat", {"frequency": frequency, "vin": vin, "vout": vout, "inoise": inoise,
                                           "i_m1": np.full(3, 8e-3), "i_ref": np.full(3, 5e-4)})
    i_m1, i_ref, bands = read_state(tmp_path / "state.dat", with_noise=True)
    assert (i_m1, i_ref) == (pytest.approx(8e-3), pytest.approx(5e-4))
    assert bands["2g44"].s11 == pytest.approx(-0.1 + 0.05j)
    assert bands["2g44"].s21 == pytest.approx(2.0 - 3.0j)
    assert bands["5g2"].s21 == pytest.approx(-3.0 + 1.0j)
    assert bands["2g44"].nf_db == pytest.approx(10 * math.log10(2.0))
    assert bands["5g2"].nf_db == pytest.approx(10 * math.log10(4.0))


def test_state_with_a_drifting_current_fails(tmp_path):
    wrdata.write(tmp_path / "state.dat", {"frequency": np.array([2.44e9, 5.2e9]), "vin": np.full(2, 0.5 + 0j),
                                           "vout": np.full(2, 1 + 0j), "i_m1": np.array([8e-3, 9e-3]),
                                           "i_ref": np.full(2, 5e-4)})
    with pytest.raises(ReductionError, match="i_m1 is not one value"):
        read_state(tmp_path / "state.dat", with_noise=False)


NETLIST = """\
.subckt replica irep vg1 vg2 en_n vdd vss
X1 dc vg2 dr vss sg13_lv_nmos w=6.4u l=0.13u
X7 dr vg1 sr vss sg13_lv_nmos w=2u l=0.25u
.ends replica
.subckt comparator irep iref cal_en strobe cmp vdd vss
X3 dr vg1 sr vss sg13_lv_nmos w=2u l=0.25u
X12 irep iref vdd vdd sg13_lv_pmos w=2.5u l=1u
.ends comparator
"""


def test_devices_are_found_by_their_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert find_device(path, "replica", "nmos", "dr", "vg1") == "x7"
    assert find_device(path, "comparator", "pmos", "irep", "iref") == "x12"
    assert find_device(path, "comparator", "nmos", "irep", "iref") is None


# the Verilog-A model in ngspice

@pytest.mark.skipif(not (shutil.which("openvaf") and shutil.which("ngspice")), reason="needs openvaf and ngspice")
def test_model_gives_back_its_table(tmp_path):
    osdi = build(tmp_path / "haltrim_lna.osdi")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    rows = [row(7, 16.0, (2.0 - 3.0j, -3.5 + 1.0j)), row(8, 16.1, (0.3 + 4.0j, 1.2 - 0.4j))]
    (tmp_path / "model.sp").write_text(model_deck(rows))
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    results = read_model(tmp_path, rows)
    for given in rows:
        for label in ("2g44", "5g2"):
            point, expected = results[given.code][label], given.bands[label]
            assert point.s21 == pytest.approx(expected.s21, abs=1e-6)
            assert point.s11 == pytest.approx(expected.s11, abs=1e-6)
            assert point.nf_db == pytest.approx(expected.nf_db, abs=1e-4)
