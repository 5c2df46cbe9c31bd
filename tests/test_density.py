import numpy as np
import pytest

from sonde.density import (
    SETTLE_CYCLES,
    WINDOW_CYCLES,
    crossings,
    density_error,
    sample,
    settle_residual,
    temperature_c,
    triangular_weights,
    weighted,
    worst_abs,
)

CYCLES = SETTLE_CYCLES + WINDOW_CYCLES


def pattern(density, cycles=CYCLES):
    """A first-order bitstream of the given density."""
    bits, acc = [], 0.0
    for _ in range(cycles):
        acc += density
        bit = 1 if acc >= 1 else 0
        acc -= bit
        bits.append(bit)
    return np.array(bits)


def test_weights_are_a_symmetric_triangle_summing_to_one():
    w = triangular_weights(256)
    assert w.sum() == pytest.approx(1.0)
    assert np.allclose(w, w[::-1])
    assert w[127] == w.max() and w[0] == w.min()
    assert w[127] / w[0] == pytest.approx(128)


@pytest.mark.parametrize("mu", [0.4112, 0.5294, 0.7022])
def test_known_density_reads_back(mu):
    measured, expected, err = density_error(pattern(mu), np.full(CYCLES, mu * 0.9 / 8), np.full(CYCLES, 0.9))
    assert expected == pytest.approx(mu, rel=1e-12)
    assert abs(measured - mu) < 0.005
    assert err < 0.5


def test_factor_of_two_in_gain_is_caught():
    mu = 0.5294
    _, _, err = density_error(pattern(mu), np.full(CYCLES, mu * 0.9 / 16), np.full(CYCLES, 0.9))
    assert err > 20


def test_swapped_sign_of_dvbe_is_caught():
    mu = 0.5294
    with pytest.raises(ValueError):
        density_error(pattern(mu), np.full(CYCLES, -mu * 0.9 / 8), np.full(CYCLES, -0.9))
    _, _, err = density_error(pattern(mu), np.full(CYCLES, -mu * 0.9 / 8), np.full(CYCLES, 0.9))
    assert err > 100


def test_window_starts_32_cycles_after_release():
    # ones only in the settling cycles: no weight there
    bits = np.zeros(CYCLES, dtype=int)
    bits[:SETTLE_CYCLES] = 1
    assert weighted(bits) == 0.0
    # a single one just inside each end carries the smallest weight, one cycle off carries none
    for index, expected in [(SETTLE_CYCLES, triangular_weights()[0]), (SETTLE_CYCLES - 1, 0.0), (CYCLES, 0.0)]:
        bits = np.zeros(CYCLES + 1, dtype=int)
        bits[index] = 1
        assert weighted(bits) == pytest.approx(expected)


def test_window_one_cycle_late_is_seen():
    # a step in dVbe at the window's first cycle: a window one cycle off reads another mean
    dvbe = np.where(np.arange(CYCLES + 1) < SETTLE_CYCLES + 1, 0.0, 1.0)
    assert weighted(dvbe) != pytest.approx(weighted(dvbe, settle=SETTLE_CYCLES + 1))


def test_worst_residual_in_both_orders():
    small = np.array([1e-7, -2e-7])
    large = np.array([-3e-6, 1e-7])
    assert worst_abs(small, large) == pytest.approx(3e-6)
    assert worst_abs(large, small) == pytest.approx(3e-6)
    with pytest.raises(ValueError):
        worst_abs(np.array([]), small)


def test_short_or_garbled_records_fail():
    with pytest.raises(ValueError):
        density_error(pattern(0.5, CYCLES - 1), np.full(CYCLES - 1, 0.06), np.full(CYCLES - 1, 0.9))
    dvbe = np.full(CYCLES, 0.06)
    dvbe[100] = np.nan
    with pytest.raises(ValueError):
        density_error(pattern(0.5), dvbe, np.full(CYCLES, 0.9))
    bits = pattern(0.5).astype(float)
    bits[50] = 0.5
    with pytest.raises(ValueError):
        density_error(bits, np.full(CYCLES, 0.06), np.full(CYCLES, 0.9))


def test_crossings_find_each_edge_once_in_its_direction():
    t = np.linspace(0, 10e-6, 10001)
    clock = np.where((t * 1e6) % 1 < 0.5, 1.8, 0.0)
    rise = crossings(t, clock, 0.9, rising=True)
    fall = crossings(t, clock, 0.9, rising=False)
    assert len(rise) == 10 and len(fall) == 10
    assert np.allclose(np.diff(rise), 1e-6, atol=2e-9)
    assert np.all(fall < rise)
    offset = (fall - 0.5e-6) / 1e-6
    assert np.allclose(offset, np.round(offset), atol=2e-3)


def test_sample_outside_record_fails():
    with pytest.raises(ValueError):
        sample([0, 1], [0, 1], [2])


@pytest.mark.parametrize("amplitude", [5e-6, -3e-6])
def test_settle_residual_of_exponential_tail(amplitude):
    tau = 50e-9
    t = np.linspace(0, 500e-9, 5001)
    v = 0.7 + amplitude * 20 * np.exp(-t / tau)
    end = 300e-9
    residual = settle_residual(t, v, [end], 25e-9)[0]
    assert residual == pytest.approx(amplitude * 20 * np.exp(-end / tau), rel=0.01)


def test_settle_residual_of_flat_signal_is_zero():
    t = np.linspace(0, 1e-6, 101)
    assert settle_residual(t, np.full(t.size, 0.7), [0.9e-6], 0.1e-6)[0] == 0.0


def test_temperature_from_density():
    assert temperature_c(0.5294) == pytest.approx(27.0, abs=0.1)
    assert temperature_c(0.4112) == pytest.approx(-40.0, abs=0.1)
    assert temperature_c(0.7022) < temperature_c(0.7023)
