"""Two-point trim of a reading that is linear in absolute temperature, and its residual."""

import numpy as np


def two_point_trim(temperatures, readings, low=0.0, high=100.0):
    """Gain and offset that map the readings at low and high exactly onto those temperatures."""
    temperatures = np.asarray(temperatures, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if temperatures.shape != readings.shape or temperatures.ndim != 1:
        raise ValueError("one reading for each temperature")
    if not np.all(np.isfinite(readings)):
        raise ValueError("a reading is not a number")
    points = []
    for target in (low, high):
        match = np.nonzero(np.isclose(temperatures, target))[0]
        if match.size != 1:
            raise ValueError(f"no single reading at the trim point {target} C")
        points.append(readings[match[0]])
    if points[1] == points[0]:
        raise ValueError("readings at the two trim points are equal")
    gain = (high - low) / (points[1] - points[0])
    offset = low - gain * points[0]
    return gain, offset


def residual(temperatures, readings, low=0.0, high=100.0):
    """Trimmed temperature less true temperature at each point, and the worst magnitude."""
    gain, offset = two_point_trim(temperatures, readings, low, high)
    error = gain * np.asarray(readings, dtype=float) + offset - np.asarray(temperatures, dtype=float)
    return error, float(np.abs(error).max())
