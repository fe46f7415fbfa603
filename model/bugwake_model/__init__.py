from .detector import (
    collector_current,
    current_change,
    dbm_to_watts,
    source_peak,
    square_law_change,
    thermal_voltage,
)
from .responsivity import error_db, predicted_responsivity, transimpedance

__all__ = [
    "collector_current",
    "current_change",
    "dbm_to_watts",
    "error_db",
    "predicted_responsivity",
    "source_peak",
    "square_law_change",
    "thermal_voltage",
    "transimpedance",
]
