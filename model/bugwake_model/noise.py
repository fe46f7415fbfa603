import numpy as np
from scipy.optimize import brentq

from .detector import source_peak
from .stage import static_change

SNR_DB = 12.0
BAND = 1e6


def band_noise(freq, density, f_low, f_high=BAND):
    """RMS of a one-sided noise density between two frequencies, by the trapezoidal rule on a log grid."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise ValueError("the noise spectrum needs two columns of equal length")
    if np.any(np.diff(freq) <= 0) or np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the noise spectrum must rise in frequency with finite, positive densities")
    if f_low < freq[0] or f_high > freq[-1] or f_low >= f_high:
        raise ValueError(f"the band {f_low:g} to {f_high:g} Hz lies outside the spectrum")
    grid = np.geomspace(f_low, f_high, 2000)
    power = np.interp(np.log(grid), np.log(freq), density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


# BEAT NOISE
# RF noise at the base around the carrier mixes with the carrier in the square law. Its in-phase part reaches
# baseband with twice the one-sided density, so the current noise over the band is ic0 A / (2 slope^2)
# times sqrt(2 S B).
def beat_noise(stage, p_dbm, base_density, band=BAND):
    v_peak = stage.base_gain * source_peak(p_dbm)
    return stage.ic0 * v_peak / (2 * stage.slope_volts ** 2) * np.sqrt(2 * base_density ** 2 * band)


# SNR
# The SNR is the average signal power over the noise power. With equal ones and zeros a current change of dic
# carries dic^2 / 2, so 12 dB asks for a change of sqrt(2 * 10^1.2) = 5.63 sigma.
def ook_snr_db(change, sigma):
    if change < 0 or not sigma > 0:
        raise ValueError("the current change must not be negative and the noise must be positive")
    if change == 0:
        return -np.inf
    return float(10 * np.log10(change ** 2 / 2 / sigma ** 2))


def snr_db(stage, p_dbm, baseband_noise, base_density, band=BAND):
    signal = static_change(stage, p_dbm)
    noise = np.hypot(baseband_noise, beat_noise(stage, p_dbm, base_density, band))
    return ook_snr_db(signal, noise)


def power_for(function, target, low=-110.0, high=-10.0):
    """Input power in dBm at which a rising function of power reaches target."""
    below, above = function(low) - target, function(high) - target
    if below > 0 or above < 0:
        raise ValueError(f"the target is not reached between {low} and {high} dBm")
    return brentq(lambda p_dbm: function(p_dbm) - target, low, high, xtol=1e-4)


def sensitivity(stage, baseband_noise, base_density, threshold, band=BAND, snr_target=SNR_DB):
    """Input power for the SNR target in the band, for the slicer threshold, and the larger of the two."""
    noise_point = power_for(lambda p: snr_db(stage, p, baseband_noise, base_density, band), snr_target)
    slicer_point = power_for(lambda p: static_change(stage, p), threshold)
    return noise_point, slicer_point, max(noise_point, slicer_point)
