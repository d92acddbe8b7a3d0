"""Measurements for trabrok's benches: raw files, settling, drift, loop."""

from .raw import RawError, read
from .settle import SettleError, edge_time, recovery_time
from .drift import DriftError, box_ppm, worst_box_ppm
from .loop import LoopError, first_pole, phase_margin, tian

__all__ = [
    "RawError", "read",
    "SettleError", "edge_time", "recovery_time",
    "DriftError", "box_ppm", "worst_box_ppm",
    "LoopError", "first_pole", "phase_margin", "tian",
]
