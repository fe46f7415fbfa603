import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from bugwake_model import (  # noqa: E402
    collector_current,
    current_change,
    error_db,
    predicted_responsivity,
    source_peak,
    square_law_change,
    thermal_voltage,
    transimpedance,
)


def test_thermal_voltage_at_room_temperature():
    assert thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-3)


def test_source_peak_of_minus_30_dbm():
    # 1 uW into a matched 50 ohm load is 10 mV peak, so the open-circuit source is 20 mV.
    assert source_peak(-30) == pytest.approx(20e-3, rel=1e-6)


def test_square_law_matches_bessel_for_small_signal():
    vt = thermal_voltage(27)
    assert current_change(20e-6, 0.05 * vt, 27) == pytest.approx(square_law_change(20e-6, 0.05 * vt, 27), rel=1e-3)
    assert square_law_change(20e-6, vt, 27) == pytest.approx(5e-6)


def test_bessel_rises_faster_than_square_law():
    vt = thermal_voltage(27)
    assert current_change(20e-6, 2 * vt, 27) == pytest.approx(20e-6 * (2.2795853 - 1), rel=1e-6)


def test_collector_current_interpolates_exponential():
    volts = np.linspace(0.6, 0.9, 7)
    amps = 1e-6 * np.exp((volts - 0.6) / 0.026)
    assert collector_current(0.75, volts, amps) == pytest.approx(1e-6 * np.exp(0.15 / 0.026), rel=1e-9)


@pytest.mark.parametrize("volts, amps", [
    ([0.7], [1e-6]),
    ([0.8, 0.7], [2e-6, 1e-6]),
    ([0.7, 0.8], [1e-6, -1e-6]),
])
def test_bad_bias_table_fails(volts, amps):
    with pytest.raises(ValueError):
        collector_current(0.75, volts, amps)


def test_bias_outside_table_fails():
    with pytest.raises(ValueError):
        collector_current(1.0, [0.6, 0.9], [1e-6, 1e-3])


def test_prediction_of_a_known_stage():
    vt = thermal_voltage(27)
    table = ([0.6, 0.9], [1e-6, 1e-3])
    v_bias = 0.6 + 0.3 * np.log(19.5) / np.log(1000)
    base_gain = vt / source_peak(-30)
    # 19.5 uA held plus 0.5 uA of pedestal and v_be = V_T give 5 uA for 1 uW.
    assert predicted_responsivity(v_bias, table, 0.5e-6, base_gain, 27) == pytest.approx(5.0, rel=1e-6)


def test_prediction_grows_with_base_gain_squared():
    table = ([0.6, 0.9], [1e-6, 1e-3])
    low = predicted_responsivity(0.75, table, 0.0, 0.5, 27)
    high = predicted_responsivity(0.75, table, 0.0, 1.0, 27)
    assert high / low == pytest.approx(4.0)


def test_transimpedance_of_a_step():
    assert transimpedance(-20e-3, 50e-9) == pytest.approx(-400e3)
    with pytest.raises(ValueError):
        transimpedance(1e-3, 0.0)


def test_error_db_is_symmetric():
    assert error_db(2.0, 1.0) == pytest.approx(6.0206, rel=1e-4)
    assert error_db(1.0, 2.0) == pytest.approx(6.0206, rel=1e-4)


def test_error_db_refuses_non_positive():
    with pytest.raises(ValueError):
        error_db(0.0, 1.0)
    with pytest.raises(ValueError):
        error_db(1.0, -1.0)
