from pathlib import Path

import numpy as np

from haltrim import ReductionError, wrdata
from haltrim.sparams import BANDS, at_frequency, db

SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40, 85)
OPERATING = ("i_m1", "vg2", "vds_m1", "vgs_sink", "i_ref", "v_iref", "v_vdd")
CALIBRATED = "drift_cal.dat"

# the sink's diode at 500 uA falls by about 50 mV from -40 to 85 C; less than
# this means that the deck's temperature change did not reach the models
LEAST_VGS_FALL = 0.01
SUPPLY_TOLERANCE = 1e-3


def state_name(supply, celsius):
    return f"drift_{supply:.2f}v_{celsius}c.dat"


def label(supply, celsius):
    volts = f"{supply:.2f}".replace(".", "v")
    degrees = f"m{-celsius}" if celsius < 0 else f"{celsius}"
    return f"{volts}_{degrees}c"


def read_state(path):
    """S21 and S11 at both band centres and the operating point of one wrdata file of the drift deck."""
    path = Path(path)
    table = wrdata.read(path, scale="frequency")
    frequency = table.scale
    state = {}
    for port, name in (("s_2_1", "s21"), ("s_1_1", "s11")):
        values = table.complex(port)
        for target, band in BANDS:
            try:
                state[f"{name}_{band}_db"] = float(db(at_frequency(frequency, values, target)))
            except ReductionError as error:
                raise ReductionError(f"{path.name}: {name} at {target:g} Hz: {error}") from None

    # the deck repeats each operating-point value down its column
    for name in OPERATING:
        column = table.real(name)
        if np.ptp(column) > 1e-9 * max(abs(column[0]), 1.0):
            raise ReductionError(f"{path.name}: {name} is not one value down the sweep")
        state[name] = float(column[0])
    if state["i_m1"] <= 0:
        raise ReductionError(f"{path.name}: M1's current {state['i_m1']:g} A is not positive (sign of i(vddrf)?)")
    return state


def drift_figures(folder):
    folder = Path(folder)
    combinations = [(supply, celsius) for supply in SUPPLIES for celsius in TEMPERATURES]
    missing = [name for name in [CALIBRATED] + [state_name(*pair) for pair in combinations]
               if not (folder / name).is_file()]
    if missing:
        raise ReductionError(f"{len(missing)} of {len(combinations) + 1} drift states are missing: {' '.join(missing)}")

    calibrated = read_state(folder / CALIBRATED)
    states = {}
    for supply, celsius in combinations:
        state = read_state(folder / state_name(supply, celsius))
        if abs(state["v_vdd"] - supply) > SUPPLY_TOLERANCE:
            raise ReductionError(
                f"{state_name(supply, celsius)}: vdd is {state['v_vdd']:g} V where {supply:g} V is expected")
        states[supply, celsius] = state

    cold, hot = TEMPERATURES
    for supply in SUPPLIES:
        fall = states[supply, cold]["vgs_sink"] - states[supply, hot]["vgs_sink"]
        if fall < LEAST_VGS_FALL:
            raise ReductionError(
                f"the sink's vgs at {supply:g} V moves by {-fall * 1e3:.3g} mV from {cold} to {hot} C, "
                f"so the temperature did not change")

    s21_worst = None
    current_worst = None
    for (supply, celsius), state in states.items():
        for target, band in BANDS:
            value = state[f"s21_{band}_db"]
            if s21_worst is None or value < s21_worst[0]:
                s21_worst = (value, supply, celsius, target)
        change = state["i_m1"] / calibrated["i_m1"] - 1
        if current_worst is None or abs(change) > current_worst[0]:
            current_worst = (abs(change), supply, celsius)

    figures = {
        "s21_min_db": s21_worst[0],
        "s21_worst_vdd_v": s21_worst[1],
        "s21_worst_temp_c": s21_worst[2],
        "s21_worst_freq_ghz": s21_worst[3] / 1e9,
        "i_drift_pct": 100 * current_worst[0],
        "i_drift_worst_vdd_v": current_worst[1],
        "i_drift_worst_temp_c": current_worst[2],
        "s11_max_db": max(state[f"s11_{band}_db"] for state in states.values() for _, band in BANDS),
        "i_cal_ma": 1e3 * calibrated["i_m1"],
        "s21_2g44_db_cal": calibrated["s21_2g44_db"],
        "s21_5g2_db_cal": calibrated["s21_5g2_db"],
        "vg2_v_cal": calibrated["vg2"],
        "vds_m1_v_cal": calibrated["vds_m1"],
        "iref_ua_cal": 1e6 * calibrated["i_ref"],
        "v_iref_v_cal": calibrated["v_iref"],
    }
    for (supply, celsius), state in states.items():
        suffix = label(supply, celsius)
        figures[f"s21_2g44_db_{suffix}"] = state["s21_2g44_db"]
        figures[f"s21_5g2_db_{suffix}"] = state["s21_5g2_db"]
        figures[f"s11_2g44_db_{suffix}"] = state["s11_2g44_db"]
        figures[f"s11_5g2_db_{suffix}"] = state["s11_5g2_db"]
        figures[f"i_m1_ma_{suffix}"] = 1e3 * state["i_m1"]
        figures[f"i_change_pct_{suffix}"] = 100 * (state["i_m1"] / calibrated["i_m1"] - 1)
        figures[f"vg2_v_{suffix}"] = state["vg2"]
        figures[f"vds_m1_v_{suffix}"] = state["vds_m1"]
        figures[f"vgs_sink_v_{suffix}"] = state["vgs_sink"]
        figures[f"iref_ua_{suffix}"] = 1e6 * state["i_ref"]
        figures[f"v_iref_v_{suffix}"] = state["v_iref"]
    return figures
