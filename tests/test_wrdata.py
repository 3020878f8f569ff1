import numpy as np
import pytest

from haltrim import ReductionError, wrdata

# the layout that ngspice 45 writes for one real and one complex vector
NGSPICE_LAYOUT = """\
 frequency       inoise_spectrum s_2_1           s_2_1          
 1.00000000e+09  1.26552451e-09  7.07106781e-01 -1.00000000e-01 
 2.00000000e+09  1.36552451e-09  6.07106781e-01  2.50000000e-01 
"""


def write_text(tmp_path, text, name="sp.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_complex_vector_takes_two_columns(tmp_path):
    table = wrdata.read(write_text(tmp_path, NGSPICE_LAYOUT))
    assert table.names == ["frequency", "inoise_spectrum", "s_2_1"]
    assert table.scale_name == "frequency"
    np.testing.assert_array_equal(table.scale, [1e9, 2e9])
    np.testing.assert_array_equal(table.real("inoise_spectrum"), [1.26552451e-09, 1.36552451e-09])
    np.testing.assert_array_equal(table.complex("s_2_1"), [0.707106781 - 0.1j, 0.607106781 + 0.25j])


def test_names_are_case_blind(tmp_path):
    table = wrdata.read(write_text(tmp_path, NGSPICE_LAYOUT))
    assert "S_2_1" in table
    np.testing.assert_array_equal(table["S_2_1"], table["s_2_1"])


def test_round_trip(tmp_path):
    path = tmp_path / "round.dat"
    time = np.linspace(0, 1e-9, 7)
    values = np.exp(1j * time * 1e9) * 3.3
    wrdata.write(path, {"time": time, "out": np.cos(time * 2e9), "z": values})
    table = wrdata.read(path, scale="time")
    np.testing.assert_array_equal(table.scale, time)
    np.testing.assert_array_equal(table.real("out"), np.cos(time * 2e9))
    np.testing.assert_array_equal(table.complex("z"), values)


def test_missing_file(tmp_path):
    with pytest.raises(ReductionError, match="missing"):
        wrdata.read(tmp_path / "sp.dat")


def test_empty_file(tmp_path):
    with pytest.raises(ReductionError, match="empty"):
        wrdata.read(write_text(tmp_path, "\n  \n"))


def test_header_without_data(tmp_path):
    with pytest.raises(ReductionError, match="no data"):
        wrdata.read(write_text(tmp_path, NGSPICE_LAYOUT.splitlines()[0] + "\n"))


def test_data_without_header(tmp_path):
    body = "".join(NGSPICE_LAYOUT.splitlines(keepends=True)[1:])
    with pytest.raises(ReductionError, match="no header"):
        wrdata.read(write_text(tmp_path, body))


def test_missing_column(tmp_path):
    table = wrdata.read(write_text(tmp_path, NGSPICE_LAYOUT))
    with pytest.raises(ReductionError, match="no vector s_1_1"):
        table.complex("s_1_1")


def test_truncated_line(tmp_path):
    lines = NGSPICE_LAYOUT.splitlines()
    lines[2] = lines[2][:40]
    with pytest.raises(ReductionError, match="line 3 has 3 values where the header names 4"):
        wrdata.read(write_text(tmp_path, "\n".join(lines) + "\n"))


def test_truncated_last_line_alone(tmp_path):
    text = NGSPICE_LAYOUT + " 3.00000000e+09  1.0e-09\n"
    with pytest.raises(ReductionError, match="line 4 has 2 values"):
        wrdata.read(write_text(tmp_path, text))


def test_every_row_short(tmp_path):
    lines = [line[:48] for line in NGSPICE_LAYOUT.splitlines()]
    lines[0] = NGSPICE_LAYOUT.splitlines()[0]
    with pytest.raises(ReductionError, match="line 2 has 3 values"):
        wrdata.read(write_text(tmp_path, "\n".join(lines) + "\n"))


def test_non_number(tmp_path):
    text = NGSPICE_LAYOUT.replace("6.07106781e-01", "6.07106781e-0x")
    with pytest.raises(ReductionError, match="line 3: '6.07106781e-0x' is not a number"):
        wrdata.read(write_text(tmp_path, text))


@pytest.mark.parametrize("token", ["nan", "-nan", "inf", "-inf"])
def test_non_finite(tmp_path, token):
    text = NGSPICE_LAYOUT.replace("1.36552451e-09", token)
    with pytest.raises(ReductionError, match="line 3 holds a value that is not finite"):
        wrdata.read(write_text(tmp_path, text))


def test_written_without_singlescale(tmp_path):
    text = (" frequency s_1_1 s_1_1 frequency s_2_1 s_2_1\n"
            " 1e9 0.1 0.0 1e9 0.7 0.0\n")
    with pytest.raises(ReductionError, match="more than once"):
        wrdata.read(write_text(tmp_path, text))


def test_wrong_scale(tmp_path):
    with pytest.raises(ReductionError, match="first column is frequency where time is expected"):
        wrdata.read(write_text(tmp_path, NGSPICE_LAYOUT), scale="time")


def test_scale_running_backwards(tmp_path):
    text = NGSPICE_LAYOUT.replace(" 2.00000000e+09", " 0.50000000e+09")
    with pytest.raises(ReductionError, match="falls"):
        wrdata.read(write_text(tmp_path, text))


def test_real_and_complex_are_told_apart(tmp_path):
    table = wrdata.read(write_text(tmp_path, NGSPICE_LAYOUT))
    with pytest.raises(ReductionError, match="one column"):
        table.complex("inoise_spectrum")
    with pytest.raises(ReductionError, match="is complex"):
        table.real("s_2_1")


def test_binary_garbage(tmp_path):
    path = tmp_path / "sp.dat"
    path.write_bytes(b"\x00\xff\xfe garbage")
    with pytest.raises(ReductionError, match="not a text file"):
        wrdata.read(path)
