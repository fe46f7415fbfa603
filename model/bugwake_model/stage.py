from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import i0

from .detector import source_peak


@dataclass
class Stage:
    """The detecting stage at its lock point, with every figure taken from the block simulations of one corner."""

    ic0: float  # collector current at the lock point (A)
    beta: float  # collector over base current there
    slope_volts: float  # base volts per neper of collector current, n V_T with the base and emitter resistance
    feed_ohm: float  # base-bias network from the held bias to the base terminal
    base_gain: float  # base volts per volt of open-circuit source at the carrier
    ceiling_amps: float  # collector current where the stage saturates, (vdd - V_sat) / R_sh
    shunt_ohm: float  # R_sh from the drop at the lock point
    vdet_farads: float  # capacitance at vdet, from its impedance
    vdd: float


# RECTIFIED CURRENT
# The mean collector current of a voltage-driven junction rises by I0(v/slope). The extra base current that
# comes with it drops across the base-bias network and lowers the mean base voltage, so the two are solved
# together.
def rectified_current(stage, v_peak):
    bessel = stage.ic0 * float(i0(v_peak / stage.slope_volts))
    if bessel <= stage.ic0 * (1 + 1e-12):
        return stage.ic0

    def balance(current):
        drop = (current - stage.ic0) / stage.beta * stage.feed_ohm
        return current - bessel * np.exp(-drop / stage.slope_volts)

    return brentq(balance, stage.ic0, bessel, xtol=1e-15, rtol=1e-12)


def static_change(stage, p_dbm):
    """Settled detector current change at an input power, limited by the collector's ceiling."""
    v_peak = stage.base_gain * source_peak(p_dbm)
    return min(rectified_current(stage, v_peak), stage.ceiling_amps) - stage.ic0


# BURST
# vdet is R_sh with the node's capacitance. The collector takes what the base asks for until vdet reaches
# V_sat, and from then on only what R_sh passes.
def burst_change(stage, p_dbm, burst=30e-9, window=10e-9, rise=1e-9, step=2e-12):
    """Mean detector current change over the last window of a carrier burst that starts from idle."""
    if not 0 < window <= burst or rise >= burst:
        raise ValueError("the window must lie inside the burst, after its rise")
    v_peak = stage.base_gain * source_peak(p_dbm)
    wanted = rectified_current(stage, v_peak)
    v_sat = stage.vdd - stage.ceiling_amps * stage.shunt_ohm
    times = np.arange(0, burst, step) + step / 2
    vdet = stage.vdd - stage.ic0 * stage.shunt_ohm
    collector = np.empty_like(times)
    for index, time in enumerate(times):
        envelope = min(time / rise, 1.0)
        asked = stage.ic0 + (wanted - stage.ic0) * envelope ** 2 if envelope < 1 else wanted
        shunt = (stage.vdd - vdet) / stage.shunt_ohm
        if vdet <= v_sat and asked >= shunt:
            current = shunt
        else:
            current = asked
        vdet = max(vdet + (shunt - current) * step / stage.vdet_farads, v_sat)
        collector[index] = current
    last = times >= burst - window
    return float(np.mean(collector[last])) - stage.ic0


def change_error_db(model, transistors):
    """Magnitude of the ratio of two detector current changes in dB."""
    if model <= 0 or transistors <= 0:
        raise ValueError("both current changes must be positive")
    return float(abs(20 * np.log10(model / transistors)))
