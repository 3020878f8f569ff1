import numpy as np
import pytest

from haltrim import ReductionError, wrdata
from haltrim.loop import least_conductance, loop_figures, loop_name, resonance_conductances

FREQUENCY = np.linspace(0.1e9, 40e9, 801)


def tank(conductance, resonance=22.5e9, capacitance=250e-15):
    omega = 2 * np.pi * FREQUENCY
    inductance = 1 / ((2 * np.pi * resonance) ** 2 * capacitance)
    return 1 / (conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def write_states(folder, conductance=5e-3, special=None):
    for code in range(64):
        for half in range(2):
            value = conductance
            if special and (code, half) in special:
                value = special[(code, half)]
            wrdata.write(folder / loop_name(code, half), {"frequency": FREQUENCY, "zd1": tank(value)})


def test_parallel_tank_gives_its_conductance():
    found = resonance_conductances(FREQUENCY, tank(2e-3))
    assert len(found) == 1
    conductance, at = found[0]
    assert conductance == pytest.approx(2e-3, rel=1e-3)
    assert at == pytest.approx(22.5e9, rel=2e-3)


def test_negative_conductance_keeps_its_sign():
    conductance, _ = least_conductance(FREQUENCY, tank(-2e-3))
    assert conductance == pytest.approx(-2e-3, rel=1e-3)


def test_no_resonance_falls_back_to_the_least_conductance():
    impedance = 1 / (np.full(FREQUENCY.shape, 4e-3) + 1j * 2 * np.pi * FREQUENCY * 1e-13)
    conductance, _ = least_conductance(FREQUENCY, impedance)
    assert conductance == pytest.approx(4e-3)


@pytest.mark.parametrize("first, second", [((0, 0), (63, 1)), ((63, 1), (0, 0))])
def test_worst_state_in_both_orders(tmp_path, first, second):
    write_states(tmp_path, special={first: 1e-3, second: -3e-3})
    figures = loop_figures(tmp_path)
    assert figures["loop_g_min_ms"] == pytest.approx(-3.0, rel=1e-3)
    assert (figures["loop_worst_code"], figures["loop_worst_half"]) == second


def test_missing_state_fails(tmp_path):
    write_states(tmp_path)
    (tmp_path / loop_name(17, 1)).unlink()
    with pytest.raises(ReductionError, match="loop_c17_h1"):
        loop_figures(tmp_path)


def test_short_sweep_fails(tmp_path):
    write_states(tmp_path)
    short = FREQUENCY[FREQUENCY < 20e9]
    wrdata.write(tmp_path / loop_name(5, 0), {"frequency": short, "zd1": tank(5e-3)[: len(short)]})
    with pytest.raises(ReductionError, match="short of"):
        loop_figures(tmp_path)


def test_garbled_state_fails(tmp_path):
    write_states(tmp_path)
    (tmp_path / loop_name(9, 0)).write_text(" frequency zd1 zd1\n 1e8 abc 2\n")
    with pytest.raises(ReductionError):
        loop_figures(tmp_path)
