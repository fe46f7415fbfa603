import numpy as np
from scipy.special import i0

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def dbm_to_watts(p_dbm):
    return 1e-3 * 10 ** (p_dbm / 10)


def source_peak(p_dbm, r_source=50.0):
    """Open-circuit peak voltage of a source of r_source that makes p_dbm available."""
    return np.sqrt(8 * r_source * dbm_to_watts(p_dbm))


# LARGE SIGNAL
# A voltage-driven base-emitter junction multiplies its mean current by I0(v/V_T), the modified Bessel function,
# so the change is exact for an ideal exponential at any amplitude.
def current_change(ic0, v_peak, temp_c):
    return ic0 * (i0(v_peak / thermal_voltage(temp_c)) - 1)


# SQUARE LAW
def square_law_change(ic0, v_peak, temp_c):
    return ic0 * (v_peak / thermal_voltage(temp_c)) ** 2 / 4


# HELD BIAS TO CURRENT
# The collector current is exponential in the base bias, so we interpolate its logarithm.
def collector_current(v_bias, table_volts, table_amps):
    volts = np.asarray(table_volts, dtype=float)
    amps = np.asarray(table_amps, dtype=float)
    if volts.ndim != 1 or volts.shape != amps.shape or len(volts) < 2:
        raise ValueError("the bias table needs two columns of equal length")
    if np.any(np.diff(volts) <= 0) or np.any(amps <= 0):
        raise ValueError("the bias table must rise in voltage with positive currents")
    if not volts[0] <= v_bias <= volts[-1]:
        raise ValueError(f"held bias {v_bias:.4f} V lies outside the table")
    return float(np.exp(np.interp(v_bias, volts, np.log(amps))))
