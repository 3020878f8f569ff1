import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from haltrim import ReductionError, wrdata
from haltrim.tune import (CORE, PORT_OHMS, STRESS, TUNABLE, Merit, Part, Run, coil_impedance,
                          committed_size, corner_figures, full_core, load_run, merit, open_core,
                          parse_sizes, read_admittance, read_core, rounded, search, split_nodes, spice_number,
                          tunable_elements, two_port, worst)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
Z0 = 50.0
SMALL = {"xcin": (10e-6, 30e-6), "xl1": (1e-9, 3e-9), "xld": (1e-9, 3e-9), "xr3": (0.5e-6, 2e-6),
         "xcout": (10e-6, 30e-6)}


def series_s21(impedance):
    return 2 * Z0 / (2 * Z0 + impedance)


def empty_run(parts, frequency, area=1.5e-3, edge=4e-11, series=None, ports=("rfin", "rfout"), internal=()):
    rest = np.zeros((len(frequency), len(ports), len(ports)), dtype=complex)
    return Run(Path("."), "test", 28, tuple(ports), tuple(internal), tuple(parts), area, edge,
               series or {}, {}, {}, np.asarray(frequency, dtype=float), {"cal": rest, "top": rest})


# numbers and netlist

@pytest.mark.parametrize("text, value", [("2.53n", 2.53e-9), ("71u", 71e-6), ("1meg", 1e6), ("10m", 1e-2),
                                         ("50pF", 50e-12), ("1e-9", 1e-9), ("0.051n", 0.051e-9)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


def test_garbled_number_fails():
    with pytest.raises(ReductionError, match="is not a number"):
        spice_number("n2")


def test_core_splits_ports_from_inner_nodes():
    core = read_core(CASES / "tune_core.spice")
    elements = tunable_elements(core, SMALL, {"lw": 2.0})
    assert [element.name for element in elements] == ["xcin", "xl1", "xld", "xr3", "xcout", "lw"]
    assert committed_size(core.elements["xr3"]) == pytest.approx(1e-6)
    ports, internal = split_nodes(core, elements)
    assert ports == ["rfin", "rfout", "vg1", "vdd_rf", "d1", "nr", "vss"]
    assert internal == ["nin"]


def test_open_core_drops_the_tunable_lines_and_full_core_keeps_them():
    core = read_core(CASES / "tune_core.spice")
    elements = tunable_elements(core, SMALL, {})
    ports, _ = split_nodes(core, elements)
    opened = open_core(core, elements, ports)
    assert "xl1" not in opened and "+ l=1u" not in opened and "xm1 d1" in opened and "xc5 nr" in opened
    assert opened.count("vtune_port") == len(ports) and opened.count("rtune_port") == len(ports)
    assert opened.index("vtune_port1") < opened.index(".ends")
    full = full_core(core, ports)
    assert "xl1 nin vg1 coil l=2n" in full and "etune_nr tune_at_nr 0 nr 0 1" in full
    assert "vtune_port2 rfout 0 dc 0 portnum 2 z0 50" in full


def test_oblong_capacitor_is_refused():
    core = read_core(CASES / "tune_core.spice")
    with pytest.raises(ReductionError, match="only a square cap_cmim"):
        tunable_elements(core, {"xc5": (1e-6, 1e-4)}, {})


def test_size_outside_its_bounds_is_refused():
    core = read_core(CASES / "tune_core.spice")
    with pytest.raises(ReductionError, match="xl1 is 2e-09 in lna_core, outside its bounds"):
        tunable_elements(core, {"xl1": (3e-9, 4e-9)}, {})


def test_the_table_names_elements_of_the_committed_core():
    core = read_core(CORE)
    elements = tunable_elements(core)
    assert [element.name for element in elements] == [*TUNABLE, *STRESS]
    ports, _ = split_nodes(core, elements)
    assert ports[:2] == ["rfin", "rfout"]


# network

def test_series_lc_at_and_off_resonance():
    run = load_run(CASES / "tune_series")
    assert run.ports == ("rfin", "rfout") and run.internal == ("mid",)
    inductance = 1e-9
    resonance = 2 * math.pi * 2.44e9
    capacitance = 1 / (resonance ** 2 * inductance)
    s = two_port(run, "cal", {"c1": capacitance})
    at = list(run.frequency).index(2.44e9)
    assert s["s_2_1"][at] == pytest.approx(1, abs=1e-9)
    assert abs(s["s_1_1"][at]) < 1e-9

    off = list(run.frequency).index(5.2e9)
    omega = 2 * math.pi * 5.2e9
    expected = series_s21(1j * omega * inductance + 1 / (1j * omega * capacitance))
    assert s["s_2_1"][off] == pytest.approx(expected, abs=1e-12)
    assert s["s_1_2"][off] == pytest.approx(expected, abs=1e-12)
    assert s["s_1_1"][off] == pytest.approx(1 - expected, abs=1e-12)
    assert abs(expected) == pytest.approx(0.9690, abs=1e-4)


def test_shunt_capacitor_with_its_series_resistance():
    frequency = [0.1e9, 2.44e9, 12e9]
    side = 20e-6
    part = Part("xc5", "cap_cmim", ("rfout", "0"), side)
    run = empty_run([part, Part("l1", "l", ("rfin", "rfout"), 1e-15)], frequency, series={"xc5": 0.055})
    capacitance = 1.5e-3 * side ** 2 + 4e-11 * 4 * side
    omega = 2 * math.pi * np.array(frequency)
    shunt = 1 / (0.055 + 1 / (1j * omega * capacitance))
    series = 1j * omega * 1e-15
    expected = 2 / (2 + series * shunt + series / Z0 + shunt * Z0)
    s = two_port(run, "cal", {})
    np.testing.assert_allclose(s["s_2_1"], expected, atol=1e-9)


def test_coil_follows_its_q_of_ten():
    omega = np.array([1.5331e10, 3.2673e10])
    z = coil_impedance(1e-9, omega)
    np.testing.assert_allclose(omega * 1e-9 / z.real, [10.0, 10.0], rtol=0.06)
    assert coil_impedance(1e-9, np.array([0.0]))[0] == pytest.approx(1.0435, abs=1e-4)


def test_coil_agrees_with_ngspice(tmp_path):
    deck = tmp_path / "coil.sp"
    deck.write_text(f"""coil between two ports
.include {ROOT / 'cells' / 'coil.spice'}
vp1 a 0 dc 0 ac 1 portnum 1 z0 50
vp2 b 0 dc 0 ac 0 portnum 2 z0 50
xl a b coil l=2.57n
.control
set wr_singlescale
set wr_vecnames
sp lin 3 2.44e9 5.2e9
wrdata sp.dat s_2_1
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-1000:]
    table = wrdata.read(tmp_path / "sp.dat", scale="frequency")
    run = empty_run([Part("xl", "coil", ("rfin", "rfout"), 2.57e-9)], table.scale)
    np.testing.assert_allclose(two_port(run, "cal", {})["s_2_1"], table.complex("s_2_1"), atol=1e-8)


def test_port_resistance_is_taken_out(tmp_path):
    rest = np.array([[0.02 + 0.01j, -0.005], [-0.005, 16 - 3j]])
    measured = np.linalg.inv(np.linalg.inv(rest) + PORT_OHMS * np.eye(2))
    frequency = np.array([1e9, 2e9])
    paths = []
    for column in range(2):
        path = tmp_path / f"drive_{column + 1}.dat"
        wrdata.write(path, {"frequency": frequency,
                            "y_1": np.full(2, measured[0, column]), "y_2": np.full(2, measured[1, column])})
        paths.append(path)
    sweep, matrix = read_admittance(paths)
    np.testing.assert_allclose(matrix[0], rest, rtol=1e-9)
    np.testing.assert_allclose(sweep, frequency)


def test_floating_inner_node_fails():
    run = empty_run([Part("c1", "c", ("rfin", "rfout"), 1e-12)], [1e9, 2e9], internal=("lost",))
    with pytest.raises(ReductionError, match="floats"):
        two_port(run, "cal", {})


# worst over the corners

def figures(s21, s11, k):
    return {"s21_2g44_db": s21, "s21_5g2_db": s21 + 1, "s21_min_5g_db": s21 + 0.5,
            "s11_2g44_db": s11, "s11_5g2_db": s11 - 2, "s11_max_2g4_db": s11 + 1, "s11_max_5g_db": s11 - 1,
            "k_cal": k, "k_top": k - 0.2}


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_worst_is_picked_over_unequal_corners_in_either_order(order):
    results = {"ss_hot": figures(10.2, -14.0, 1.9), "ff_cold": figures(11.5, -11.0, 1.3)}
    picked = worst({corner: results[corner] for corner in order})
    assert picked["s21_2g44_db"] == (10.2, "ss_hot")
    assert picked["s21_min_5g_db"] == (10.7, "ss_hot")
    assert picked["s11_2g44_db"] == (-11.0, "ff_cold")
    assert picked["s11_5g2_db"] == (-13.0, "ff_cold")
    assert picked["k_top"][1] == "ff_cold" and picked["k_top"][0] == pytest.approx(1.1)


def test_worst_of_nothing_fails():
    with pytest.raises(ReductionError, match="no corner"):
        worst({})


@pytest.mark.parametrize("swap", [False, True])
def test_merit_puts_the_limits_before_the_gain(swap):
    feasible = merit(worst({"a": figures(10.1, -10.5, 1.5)}), -10.0, 1.0)
    louder = merit(worst({"a": figures(12.0, -9.5, 1.5)}), -10.0, 1.0)
    assert feasible.shortfall == 0 and louder.shortfall == pytest.approx(0.5)
    first, second = (louder, feasible) if swap else (feasible, louder)
    assert first.beats(second) != swap
    assert Merit(0, 11.0).beats(Merit(0, 10.0)) and not Merit(0, 10.0).beats(Merit(0, 11.0))


def test_search_finds_the_resonance_between_the_bands():
    # a series lc: the best least S21 at 2.44 and 5.2 GHz and over 5.15 to 5.35 GHz comes where
    # the reactances at 2.44 and 5.35 GHz are equal and opposite
    frequency = np.linspace(0.1e9, 12e9, 240)
    inductance, capacitance = 1e-9, 1e-12
    parts = [Part("l1", "l", ("rfin", "mid"), inductance), Part("c1", "c", ("mid", "rfout"), capacitance)]
    run = empty_run(parts, frequency, internal=("mid",))
    sizes, evaluations = search([run], {"c1": (0.5e-12, 5e-12)}, -10.0, 0.0, least_step=1e-4)
    low, high = 2 * math.pi * 2.44e9, 2 * math.pi * 5.35e9
    expected = (1 / low + 1 / high) / (inductance * (low + high))
    assert sizes["c1"] == pytest.approx(expected, rel=2e-3)
    assert evaluations > 10
    assert "l1" not in sizes


def test_equal_bounds_hold_an_element():
    frequency = np.linspace(0.1e9, 12e9, 240)
    parts = [Part("l1", "l", ("rfin", "mid"), 1e-9), Part("c1", "c", ("mid", "rfout"), 1e-12)]
    run = empty_run(parts, frequency, internal=("mid",))
    sizes, evaluations = search([run], {"c1": (1e-12, 1e-12)}, -10.0, 0.0)
    assert sizes == {"c1": 1e-12} and evaluations == 1


def test_sizes_for_a_what_if():
    run = load_run(CASES / "tune_series")
    sizes = parse_sizes(["c1=2.2p", "l1=1.5n"], [run])
    assert sizes == {"c1": pytest.approx(2.2e-12), "l1": pytest.approx(1.5e-9)}
    with pytest.raises(ReductionError, match="xl9 is not stamped"):
        parse_sizes(["xl9=1n"], [run])


def test_rounding_follows_the_netlist():
    assert rounded(Part("x", "coil", ("a", "b"), 0), 2.5314e-9) == pytest.approx(2.531e-9)
    assert rounded(Part("x", "cap_cmim", ("a", "b"), 0), 16.4567e-6) == pytest.approx(16.46e-6)


# run folders

def test_missing_drive_file_fails(tmp_path):
    folder = tmp_path / "tune_series"
    shutil.copytree(CASES / "tune_series", folder)
    (folder / "open_top_2.dat").unlink()
    with pytest.raises(ReductionError, match="open_top_2.dat is missing"):
        load_run(folder)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ReductionError, match="tune.json is missing"):
        load_run(tmp_path)


def test_garbled_drive_file_fails():
    with pytest.raises(ReductionError, match="open_cal_2.dat: line 4 has 4 values where the header names 5"):
        load_run(CASES / "tune_garbled")


def test_garbled_record_fails(tmp_path):
    folder = tmp_path / "tune_series"
    shutil.copytree(CASES / "tune_series", folder)
    record = folder / "tune.json"
    record.write_text(record.read_text().replace('"code": 28,', '"code": "28",', 1))
    with pytest.raises(ReductionError, match="code is not a int"):
        load_run(folder)
    record.write_text(record.read_text()[:40])
    with pytest.raises(ReductionError, match="not readable JSON"):
        load_run(folder)


def test_figures_of_a_run_without_stress():
    run = load_run(CASES / "tune_series")
    result = corner_figures(run, {})
    assert result["s21_2g44_db"] == pytest.approx(20 * math.log10(abs(series_s21(
        1j * 2 * math.pi * 2.44e9 * 1e-9 + 1 / (1j * 2 * math.pi * 2.44e9 * 4.25e-12)))), abs=1e-9)
    # a lossless reciprocal two-port has K = 1 at every frequency
    assert result["k_cal"] == pytest.approx(1, abs=1e-9)
