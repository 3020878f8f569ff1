import numpy as np
import pytest

from haltrim import ReductionError, wrdata
from haltrim.touchstone import convert, main


def write_sp(path, frequency, s11, s21, s12, s22):
    columns = {"frequency": np.asarray(frequency, dtype=float)}
    for name, value in (("s_1_1", s11), ("s_2_1", s21), ("s_1_2", s12), ("s_2_2", s22)):
        columns[name] = np.asarray(value, dtype=complex)
    wrdata.write(path, columns)


def data_rows(path):
    return [line.split() for line in path.read_text().splitlines() if line and line[0] not in "!#"]


def test_columns_follow_the_touchstone_order(tmp_path):
    source = tmp_path / "sp.dat"
    write_sp(source, [2.44e9, 5.2e9], [0.1 - 0.2j, 0.3j], [3 + 1j, -2 - 2j], [0.01j, 0.02], [0.5, -0.4j])
    target = tmp_path / "tt.s2p"
    convert(source, target, "corner tt")

    text = target.read_text()
    assert text.startswith("! corner tt\n# HZ S RI R 50\n")
    rows = np.array(data_rows(target), dtype=float)
    assert rows.shape == (2, 9)
    assert rows[0] == pytest.approx([2.44e9, 0.1, -0.2, 3, 1, 0, 0.01, 0.5, 0])
    assert rows[1] == pytest.approx([5.2e9, 0, 0.3, -2, -2, 0.02, 0, 0, -0.4])


def test_one_point_is_refused(tmp_path):
    source = tmp_path / "sp.dat"
    write_sp(source, [2.44e9], [0], [1], [0], [0])
    with pytest.raises(ReductionError, match="1 frequency point"):
        convert(source, tmp_path / "x.s2p", "")


def test_missing_port_fails(tmp_path):
    source = tmp_path / "sp.dat"
    wrdata.write(source, {"frequency": np.array([1e9, 2e9]), "s_1_1": np.array([0j, 0j])})
    assert main([str(source), str(tmp_path / "x.s2p")]) == 1
    assert not (tmp_path / "x.s2p").exists()


def test_missing_source_fails(tmp_path):
    assert main([str(tmp_path / "none.dat"), str(tmp_path / "x.s2p")]) == 1
