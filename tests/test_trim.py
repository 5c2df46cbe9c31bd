import numpy as np
import pytest

from sonde.trim import residual, two_point_trim

TEMPS = np.array([-40, -25, -10, 0, 10, 25, 40, 55, 70, 85, 100, 115, 125], dtype=float)
SLOPE = 8 * 8.617333262e-5 * np.log(10) / 0.9  # density per kelvin


def test_linear_reading_has_no_residual():
    readings = SLOPE * (TEMPS + 273.15)
    error, worst = residual(TEMPS, readings)
    assert worst < 1e-9


def test_gain_and_offset_recover_the_line():
    readings = 0.3 + 2e-3 * TEMPS
    gain, offset = two_point_trim(TEMPS, readings)
    assert gain == pytest.approx(500.0)
    assert offset == pytest.approx(-150.0)


def test_curvature_gives_known_residual():
    # a parabola through the trim points: residual at -40 C is k * (-40) * (-140)
    k = 1e-5
    true = TEMPS + k * TEMPS * (TEMPS - 100)
    readings = SLOPE * (true + 273.15)
    error, worst = residual(TEMPS, readings)
    assert error[0] == pytest.approx(k * 40 * 140, rel=1e-6)
    assert worst == pytest.approx(k * 40 * 140, rel=1e-6)


def test_worst_in_both_orders():
    readings = SLOPE * (TEMPS + 273.15)
    cold = readings.copy()
    cold[0] += SLOPE * 0.3
    hot = readings.copy()
    hot[-1] -= SLOPE * 0.3
    both = readings.copy()
    both[0] += SLOPE * 0.1
    both[-1] -= SLOPE * 0.3
    assert residual(TEMPS, cold)[1] == pytest.approx(0.3, rel=1e-6)
    assert residual(TEMPS, hot)[1] == pytest.approx(0.3, rel=1e-6)
    assert residual(TEMPS, both)[1] == pytest.approx(0.3, rel=1e-6)
    flipped = readings.copy()
    flipped[0] += SLOPE * 0.3
    flipped[-1] -= SLOPE * 0.1
    assert residual(TEMPS, flipped)[1] == pytest.approx(0.3, rel=1e-6)


def test_missing_or_garbled_readings_fail():
    readings = SLOPE * (TEMPS + 273.15)
    with pytest.raises(ValueError):
        residual(TEMPS[TEMPS != 0], readings[TEMPS != 0])
    bad = readings.copy()
    bad[4] = np.nan
    with pytest.raises(ValueError):
        residual(TEMPS, bad)
    with pytest.raises(ValueError):
        residual(TEMPS, readings[:-1])
