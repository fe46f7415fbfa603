from .detector import (
    collector_current,
    current_change,
    dbm_to_watts,
    source_peak,
    square_law_change,
    thermal_voltage,
)
from .noise import band_noise, beat_noise, ook_snr_db, power_for, sensitivity, snr_db
from .responsivity import error_db, predicted_responsivity, transimpedance
from .stage import Stage, burst_change, change_error_db, rectified_current, static_change

__all__ = [
    "Stage",
    "band_noise",
    "beat_noise",
    "burst_change",
    "change_error_db",
    "collector_current",
    "current_change",
    "dbm_to_watts",
    "error_db",
    "ook_snr_db",
    "power_for",
    "predicted_responsivity",
    "rectified_current",
    "sensitivity",
    "snr_db",
    "source_peak",
    "square_law_change",
    "static_change",
    "thermal_voltage",
    "transimpedance",
]
