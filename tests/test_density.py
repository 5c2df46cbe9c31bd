import numpy as np
import pytest

from sonde.density import (
    SETTLE_CYCLES,
    WINDOW_CYCLES,
    crossings,
    density_error,
    drift,
    quiet_instants,
    sample,
    temperature_c,
    triangular_weights,
    weighted,
    worst_abs,
    wrong_decisions,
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


def kicked_emitter(quiet=0.7, kick=180e-6, edges=(0.9e-6, 1.9e-6), vdd=1.8):
    """An emitter that holds its quiet value until ph2a starts to fall, then takes the edge's kick."""
    t = np.linspace(0, 2.2e-6, 220001)
    ph2a = np.full(t.size, vdd)
    emitter = np.full(t.size, quiet)
    for start in edges:
        # a 0.2 ns fall, low for 400 ns
        since = t - start
        low = (since >= 0) & (since < 400e-9)
        ph2a[low] = np.clip(vdd * (1 - since[low] / 0.2e-9), 0.0, vdd)
        emitter += np.where(since >= 0, kick * np.exp(-np.clip(since, 0, None) / 50e-9), 0.0)
    return t, ph2a, emitter, vdd, edges


def test_quiet_instants_lead_each_falling_edge():
    t, ph2a, _, vdd, edges = kicked_emitter()
    instants = quiet_instants(t, ph2a, vdd)
    assert len(instants) == len(edges)
    for instant, edge in zip(instants, edges):
        assert edge - 6e-9 < instant < edge - 4e-9


def test_quiet_instants_read_the_quiet_emitter_where_mid_edge_does_not():
    t, ph2a, emitter, vdd, _ = kicked_emitter()
    quiet = sample(t, emitter, quiet_instants(t, ph2a, vdd))
    assert np.all(np.abs(quiet - 0.7) < 1e-9)
    # the edge's own 50 % point already carries the kick
    mid = sample(t, emitter, crossings(t, ph2a, vdd / 2, rising=False))
    assert np.all(mid - 0.7 > 100e-6)


def test_quiet_instants_refuse_a_lag():
    t, ph2a, _, vdd, _ = kicked_emitter()
    with pytest.raises(ValueError):
        quiet_instants(t, ph2a, vdd, lead=-5e-9)


def test_drift_of_a_ramp_and_of_a_flat_signal():
    t = np.linspace(0, 1e-6, 1001)
    ramp = 0.7 + 2.0 * t  # 2 V/s: 0.2 uV in 100 ns
    assert drift(t, ramp, [0.5e-6])[0] == pytest.approx(0.2e-6, rel=1e-6)
    assert drift(t, -ramp, [0.5e-6])[0] == pytest.approx(-0.2e-6, rel=1e-6)
    assert drift(t, np.full(t.size, 0.7), [0.5e-6])[0] == 0.0
    with pytest.raises(ValueError):
        drift(t, ramp, [0.05e-6])


def test_temperature_from_density():
    assert temperature_c(0.5294) == pytest.approx(27.0, abs=0.1)
    assert temperature_c(0.4112) == pytest.approx(-40.0, abs=0.1)
    assert temperature_c(0.7022) < temperature_c(0.7023)


def test_wrong_decisions_counts_only_clear_inputs_in_both_orders():
    held = np.array([0.2, -0.2, 0.001, -0.1, 0.05])
    bits = np.array([1, 0, 0, 1, 1])
    assert wrong_decisions(held, bits, 5e-3) == (1, 4)
    assert wrong_decisions(held[::-1], bits[::-1], 5e-3) == (1, 4)
    # a swapped sign turns every clear decision wrong
    assert wrong_decisions(-held, bits, 5e-3) == (3, 4)


def test_wrong_decisions_refuses_garbled_input():
    with pytest.raises(ValueError):
        wrong_decisions(np.array([0.1, 0.2]), np.array([1]), 5e-3)
    with pytest.raises(ValueError):
        wrong_decisions(np.array([0.1]), np.array([0.5]), 5e-3)
    with pytest.raises(ValueError):
        wrong_decisions(np.array([]), np.array([]), 5e-3)
