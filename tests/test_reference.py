import importlib.util
import os

import numpy as np
import pytest

from sonde import sinc3

HERE = os.path.dirname(os.path.abspath(__file__))


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(HERE, "..", "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ref_noise = load("ref_noise")
residual_internal = load("residual_internal")

PERIOD = 4e-6
RATIO = 2048


def sinc3_weights(ratio):
    box = np.ones(ratio) / ratio
    return np.convolve(np.convolve(box, box), box)


def white(level, top=1.0, points=400001):
    frequency = np.linspace(0.0, top / PERIOD, points)
    frequency[0] = 1e-3
    return frequency, np.full(points, level)


def test_power_gain_is_one_at_dc_and_at_the_sampling_rate():
    gain = sinc3.power_gain(np.array([0.0, 1.0 / PERIOD, 2.0 / PERIOD]), RATIO, PERIOD)
    assert gain == pytest.approx([1.0, 1.0, 1.0])


def test_power_gain_has_its_first_zero_at_one_conversion():
    assert sinc3.power_gain(1.0 / (RATIO * PERIOD), RATIO, PERIOD) < 1e-20
    # at half a conversion's rate the gain is (2 / pi)^6 for a large R
    assert sinc3.power_gain(0.5 / (RATIO * PERIOD), RATIO, PERIOD) == pytest.approx((2 / np.pi) ** 6, rel=1e-3)


def test_white_noise_reads_as_the_weights_sum_of_squares():
    # one period of the folded spectrum holds the sampled noise: variance = S / T * sum(h^2) for S in V^2/Hz
    level = 1e-6
    frequency, density = white(level)
    expected = level * np.sqrt(np.sum(sinc3_weights(RATIO) ** 2) / PERIOD)
    assert sinc3.noise_rms(frequency, density, RATIO, PERIOD, 1e-3) == pytest.approx(expected, rel=2e-3)


def test_double_density_reads_double_and_folding_counts():
    frequency, density = white(1e-6, top=2.0)
    one = sinc3.noise_rms(frequency, density, RATIO, PERIOD, 1e-3)
    assert sinc3.noise_rms(frequency, 2 * density, RATIO, PERIOD, 1e-3) == pytest.approx(2 * one, rel=1e-9)
    below, _ = white(1e-6)
    half = sinc3.noise_rms(below, np.full(below.size, 1e-6), RATIO, PERIOD, 1e-3)
    assert one == pytest.approx(np.sqrt(2) * half, rel=2e-3)


@pytest.mark.parametrize(
    "frequency, density, low",
    [
        (np.array([1.0, 10.0, 3e5]), np.array([1.0, np.nan, 1.0]), 1.0),
        (np.array([3e5, 10.0, 1.0]), np.array([1.0, 1.0, 1.0]), 1.0),
        (np.array([1.0, 10.0, 1e3]), np.array([1.0, 1.0, 1.0]), 1.0),
        (np.array([1.0, 10.0, 3e5]), np.array([1.0, 1.0, 1.0]), 0.1),
        (np.array([1.0, 3e5]), np.array([1.0, 1.0, 1.0]), 1.0),
    ],
)
def test_garbled_spectra_fail(frequency, density, low):
    with pytest.raises(ValueError):
        sinc3.noise_rms(frequency, density, RATIO, PERIOD, low)


def test_reference_noise_reads_its_file(tmp_path):
    frequency, density = white(1e-6, points=200001)
    path = tmp_path / "ref_noise.dat"
    np.savetxt(path, np.column_stack([frequency, density]))
    rms, ratio = ref_noise.reference_noise(path, 0)
    assert ratio == 2048
    low = 1.0 / (ref_noise.CONVERSIONS * 2048 * PERIOD)
    assert rms == pytest.approx(sinc3.noise_rms(frequency, density, 2048, PERIOD, low), rel=1e-9)
    with pytest.raises(ValueError):
        ref_noise.reference_noise(path, 2)
    with pytest.raises(OSError):
        ref_noise.reference_noise(tmp_path / "missing.dat", 0)
    (tmp_path / "empty.dat").write_text("1.0 2.0\n")
    with pytest.raises(ValueError):
        ref_noise.reference_noise(tmp_path / "empty.dat", 0)


TEMPERATURES = residual_internal.TEMPERATURES
DVBE_PER_K = 8.617333262e-5 * np.log(10)


def points_for(code, drift=0.0, vref=0.9):
    out = {}
    for t in TEMPERATURES:
        out[(code, float(t))] = (DVBE_PER_K * (t + 273.15), vref * (1 + drift * (t - 27)))
    return out


def test_straight_reference_leaves_no_residual():
    error, worst = residual_internal.reading_residual(points_for(5), 5)
    assert worst < 1e-9


def test_linear_drift_leaves_its_parabola():
    # a drift a reads as about -a (T - 0)(T - 100) after the trim at 0 and 100 C
    drift = 20e-6
    error, worst = residual_internal.reading_residual(points_for(5, drift), 5)
    assert error[0] == pytest.approx(-drift * 40 * 140, rel=0.05)
    assert worst == pytest.approx(abs(error[0]), rel=1e-9)
    error_up, _ = residual_internal.reading_residual(points_for(5, -drift), 5)
    assert error_up[0] == pytest.approx(drift * 40 * 140, rel=0.05)


def test_missing_temperature_or_bad_vref_fails():
    points = points_for(5)
    del points[(5, 125.0)]
    with pytest.raises(ValueError):
        residual_internal.reading_residual(points, 5)
    points = points_for(5, vref=-0.9)
    with pytest.raises(ValueError):
        residual_internal.reading_residual(points, 5)


def test_nearest_code_in_both_orders():
    rising = {code: 0.86 + 0.0025 * code for code in range(32)}
    assert residual_internal.nearest_code(rising) == 16
    falling = {code: 0.94 - 0.0025 * code for code in range(32)}
    assert residual_internal.nearest_code(falling) == 16
    # a tie goes to the lower code
    tie = {code: 0.9 + abs(code - 10.5) * 0.001 for code in range(32)}
    assert residual_internal.nearest_code(tie) == 10


def test_incomplete_search_fails():
    search = {code: 0.9 for code in range(31)}
    with pytest.raises(ValueError):
        residual_internal.nearest_code(search)
    search = {code: 0.9 for code in range(32)}
    search[7] = float("nan")
    with pytest.raises(ValueError):
        residual_internal.nearest_code(search)


def test_parse_reads_the_log_and_refuses_a_short_one():
    lines = [f"code {code} {0.86 + 0.0025 * code}" for code in range(32)]
    lines.append("trimmed 16")
    lines += [f"point 16 {t} {DVBE_PER_K * (t + 273.15)} 0.9" for t in TEMPERATURES]
    search, chosen, points = residual_internal.parse("\n".join(lines) + "\n")
    assert chosen == 16 and len(search) == 32
    assert points[(16, -40.0)][1] == 0.9
    with pytest.raises(ValueError):
        residual_internal.parse("\n".join(lines[5:]) + "\n")
