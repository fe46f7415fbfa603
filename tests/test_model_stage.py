import os
import sys

import numpy as np
import pytest
from scipy.special import i0

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from bugwake_model import (  # noqa: E402
    Stage,
    band_noise,
    beat_noise,
    burst_change,
    change_error_db,
    ook_snr_db,
    rectified_current,
    sensitivity,
    source_peak,
    static_change,
)

VT = 0.026


def stage(**changes):
    values = dict(ic0=20e-6, beta=1e12, slope_volts=VT, feed_ohm=0.0, base_gain=2.0, ceiling_amps=80e-6,
                  shunt_ohm=15e3, vdet_farads=1e-12, vdd=1.2)
    values.update(changes)
    return Stage(**values)


# RECTIFIED CURRENT
def test_rectified_current_is_bessel_without_feed_drop():
    assert rectified_current(stage(), 2 * VT) == pytest.approx(20e-6 * i0(2.0), rel=1e-9)


def test_feed_drop_lowers_the_rectified_current():
    plain = rectified_current(stage(), 2 * VT) - 20e-6
    dropped = rectified_current(stage(beta=100, feed_ohm=2e3), 2 * VT) - 20e-6
    # 25.6 uA more collector current is 0.256 uA of base current, 0.51 mV on 2 kOhm, 2% of the current.
    assert dropped < plain
    assert dropped == pytest.approx(plain - 20e-6 * i0(2.0) * (1 - np.exp(-0.512e-3 / VT)), rel=0.01)


def test_static_change_stops_at_the_ceiling():
    assert static_change(stage(), -70) == pytest.approx(20e-6 * (2 * source_peak(-70) / VT) ** 2 / 4, rel=1e-3)
    assert static_change(stage(), 0) == pytest.approx(60e-6)


# BURST
def test_small_burst_settles_to_the_static_change():
    assert burst_change(stage(), -50) == pytest.approx(static_change(stage(), -50), rel=1e-6)


def test_large_burst_sits_at_the_ceiling():
    assert burst_change(stage(), -10) == pytest.approx(60e-6, rel=1e-3)


def test_slow_vdet_holds_the_current_above_the_ceiling():
    # At -40 dBm the base asks for 21.2 uA against a ceiling of 21 uA. With 1 nF on vdet the collector node
    # takes 75 us to fall the 15 mV to V_sat, so the burst keeps what the base asks for.
    asked = static_change(stage(), -40)
    assert burst_change(stage(ceiling_amps=21e-6, vdet_farads=1e-9), -40) == pytest.approx(asked, rel=1e-3)
    assert burst_change(stage(ceiling_amps=21e-6, vdet_farads=1e-15), -40) == pytest.approx(1e-6, rel=1e-3)


def test_burst_window_must_lie_inside_the_burst():
    with pytest.raises(ValueError):
        burst_change(stage(), -30, burst=30e-9, window=40e-9)


def test_change_error_in_both_orders():
    assert change_error_db(2.0, 1.0) == pytest.approx(6.0206, rel=1e-4)
    assert change_error_db(1.0, 2.0) == pytest.approx(6.0206, rel=1e-4)
    with pytest.raises(ValueError):
        change_error_db(0.0, 1.0)


# NOISE
def test_band_noise_of_a_flat_density():
    freq = np.geomspace(1e3, 1e7, 81)
    assert band_noise(freq, np.full(81, 10e-12), 1e4, 1e6) == pytest.approx(10e-12 * np.sqrt(0.99e6), rel=1e-3)


def test_band_noise_follows_the_density():
    freq = np.geomspace(1e3, 1e7, 81)
    rising = 1e-12 * np.sqrt(freq / 1e3)
    # Density squared rises as f, so the power is (f2^2 - f1^2) / 2 / 1 kHz.
    assert band_noise(freq, rising, 1e4, 1e6) == pytest.approx(1e-12 * np.sqrt((1e12 - 1e8) / 2 / 1e3), rel=1e-3)


@pytest.mark.parametrize("freq, density, f_low", [
    ([1e3], [1e-12], 1e3),
    ([1e7, 1e3], [1e-12, 1e-12], 1e4),
    ([1e3, 1e7], [1e-12, np.nan], 1e4),
    ([1e4, 1e7], [1e-12, 1e-12], 1e3),
])
def test_bad_noise_spectrum_fails(freq, density, f_low):
    with pytest.raises(ValueError):
        band_noise(freq, density, f_low)


def test_beat_noise_rises_with_the_signal():
    at_50 = beat_noise(stage(), -50, 1e-9)
    v_peak = 2.0 * source_peak(-50)
    assert at_50 == pytest.approx(20e-6 * v_peak / (2 * VT ** 2) * np.sqrt(2 * 1e-18 * 1e6), rel=1e-9)
    assert beat_noise(stage(), -40, 1e-9) == pytest.approx(at_50 * np.sqrt(10), rel=1e-9)


# SENSITIVITY
def square_law_power(current, gain=2.0):
    v_peak = 2 * VT * np.sqrt(current / 20e-6)
    return 10 * np.log10((v_peak / gain) ** 2 / (8 * 50) / 1e-3)


# 12 dB of average signal power over noise power is a change of sqrt(2 * 10^1.2) = 5.636 sigma with equal ones
# and zeros. 20 log of change over sigma would put it at 3.98 sigma, 3 dB lower.
def test_snr_of_an_ook_change():
    assert ook_snr_db(np.sqrt(2 * 10 ** 1.2) * 7e-9, 7e-9) == pytest.approx(12.0, abs=1e-9)
    assert ook_snr_db(5.63 * 7e-9, 7e-9) == pytest.approx(12.0, abs=0.01)
    assert ook_snr_db(10 ** 0.6 * 7e-9, 7e-9) == pytest.approx(12.0 - 10 * np.log10(2), abs=1e-9)
    assert ook_snr_db(0.0, 7e-9) == -np.inf


@pytest.mark.parametrize("change, sigma", [(-1e-9, 7e-9), (1e-9, 0.0), (1e-9, -7e-9), (1e-9, np.nan)])
def test_snr_of_a_garbled_change_fails(change, sigma):
    with pytest.raises(ValueError):
        ook_snr_db(change, sigma)


def test_sensitivity_of_a_square_law_stage():
    noise = 10e-9
    noise_point, slicer_point, worst = sensitivity(stage(), noise, 0.0, 0.2e-6)
    assert static_change(stage(), noise_point) / noise == pytest.approx(5.636, rel=2e-3)
    assert noise_point == pytest.approx(square_law_power(noise * np.sqrt(2 * 10 ** 1.2)), abs=0.05)
    assert slicer_point == pytest.approx(square_law_power(0.2e-6), abs=0.05)
    assert worst == slicer_point


def test_sensitivity_takes_the_larger_power_in_both_orders():
    noise_point, slicer_point, worst = sensitivity(stage(), 100e-9, 0.0, 0.05e-6)
    assert noise_point > slicer_point
    assert worst == noise_point
