import numpy as np

from .detector import collector_current, dbm_to_watts, source_peak, square_law_change


def predicted_responsivity(v_bias, bias_table, pedestal, base_gain, temp_c, pin_dbm=-30.0, r_source=50.0):
    """Detector current change per watt of available carrier power, from test-mode readings alone.

    The held bias gives the test-mode detector current, and the pedestal that the loop removed while tracking is
    added back. base_gain is the base-emitter voltage per volt of open-circuit source at the carrier, from the
    block's AC simulation at the same corner.
    """
    ic0 = collector_current(v_bias, *bias_table) + pedestal
    v_be = base_gain * source_peak(pin_dbm, r_source)
    return square_law_change(ic0, v_be, temp_c) / dbm_to_watts(pin_dbm)


def transimpedance(step_volts, step_amps):
    """Baseband volts per ampere of detector current, from an injected step."""
    if step_amps == 0:
        raise ValueError("the injected step is zero")
    return step_volts / step_amps


def error_db(predicted, measured):
    """Magnitude of the ratio of two responsivities in dB."""
    if predicted <= 0 or measured <= 0:
        raise ValueError("both responsivities must be positive")
    return float(abs(20 * np.log10(predicted / measured)))
