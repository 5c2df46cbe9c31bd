from dataclasses import replace

import numpy as np
import pytest

from sonde import chain, density, loop

CAPACITORS = dict(C1=2e-12, C2=0.5e-12, Cs1=0.5e-12, Cr1=0.5e-12, Ci1=2e-12, Cs2=0.5e-12,
                  Cu2=62.5e-15, Cw2=62.5e-15, Ci2=1e-12, Co=0.5e-12)
FREQUENCY = np.logspace(0, 9, 181)
VT = chain.thermal_voltage(27.0)

# an ideal chain: infinite gain and bandwidth, silent blocks, dVbe = VT ln 10
IDEAL = chain.Parameters(
    temp_c=27.0, vref=0.9, period=1e-6, ratio=1024, dvbe=VT * np.log(10.0), current_ratio=10.0,
    sensor_white=0.0, sensor_flicker_density=(FREQUENCY, np.zeros_like(FREQUENCY)), capacitors=CAPACITORS,
    preamp_gain_dc=1e15, preamp_unity_hz=1e18, preamp_load_c=1e-12, preamp_input_c=0.0, preamp_noise=0.0,
    int1_gain_dc=1e15, int1_unity_hz=1e9, int1_noise=0.0, int2_gain_dc=1e15, comparator_offset=0.0,
)


def test_thermal_voltage():
    assert chain.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_dvbe_terms_split_and_sum():
    terms = chain.dvbe_terms(IDEAL)
    assert terms["ideal"] == pytest.approx(59.556e-3, rel=1e-4)
    assert terms["ratio_error"] == pytest.approx(0.0, abs=1e-12)
    assert terms["diodes"] == pytest.approx(0.0, abs=1e-12)

    # a ratio 1 % high raises dVbe by VT ln 1.01; the diodes' remainder holds what the run adds beyond it
    measured = replace(IDEAL, current_ratio=10.1, dvbe=VT * np.log(10.1) + 0.5e-3)
    terms = chain.dvbe_terms(measured)
    assert terms["ratio_error"] == pytest.approx(VT * np.log(1.01), rel=1e-9)
    assert terms["ratio_error"] > 0
    assert terms["diodes"] == pytest.approx(0.5e-3, rel=1e-6)
    assert chain.dvbe(measured) == pytest.approx(measured.dvbe, rel=1e-12)


def test_preamp_gain_ideal_is_twice_c1_over_c2():
    assert chain.preamp_gain(IDEAL) == pytest.approx(8.0, rel=1e-9)
    assert chain.preamp_gain(replace(IDEAL, capacitors=dict(CAPACITORS, C2=1e-12))) == pytest.approx(4.0, rel=1e-9)


def test_preamp_finite_gain_error():
    # beta = 0.5 / (2 + 0.5 + 0.5) = 1/6; A = 3000: gain 8 / (1 + 6 / 3000)
    finite = replace(IDEAL, preamp_gain_dc=3000.0, preamp_input_c=0.5e-12)
    assert chain.preamp_feedback(finite) == pytest.approx(1 / 6)
    assert chain.preamp_gain(finite) == pytest.approx(8.0 / 1.002, rel=1e-9)


def test_preamp_settling():
    # beta fu T = 1 / (2 pi): one time constant, gain 8 (1 - 1/e)
    beta = chain.preamp_feedback(IDEAL)
    slow = replace(IDEAL, preamp_unity_hz=1.0 / (2 * np.pi * beta * chain.amplify_time(IDEAL)))
    assert chain.preamp_settling_error(slow) == pytest.approx(np.exp(-1.0), rel=1e-9)
    assert chain.preamp_gain(slow) == pytest.approx(8.0 * (1 - np.exp(-1.0)), rel=1e-9)


def test_ktc_noise_of_c1():
    kt = chain.BOLTZMANN * 300.15
    terms = chain.noise_terms(IDEAL)
    assert terms["preamp_ktc"] == pytest.approx(kt / 2e-12, rel=1e-9)
    assert terms["int1_ktc"] == pytest.approx(4 * kt * 1e-12 / 0.25e-24 / 64, rel=1e-9)
    halved = chain.noise_terms(replace(IDEAL, capacitors=dict(CAPACITORS, C1=1e-12, C2=0.25e-12)))
    assert halved["preamp_ktc"] == pytest.approx(2 * terms["preamp_ktc"], rel=1e-9)


def test_ota_and_sensor_noise_terms():
    noisy = replace(IDEAL, preamp_noise=1e-16, preamp_unity_hz=20e6, preamp_input_c=0.5e-12, sensor_white=4e-9)
    terms = chain.noise_terms(noisy)
    assert terms["sensor"] == pytest.approx(2e-9)
    # storing: the output carries C1 + Cx + Co = 3 pF against the amplifying run's 1 + 0.5 pF
    expected = 1e-16 * 0.5 * np.pi * (20e6 * 6.0 / 64 + 20e6 * 0.5 / 4)
    assert terms["preamp_ota"] == pytest.approx(expected, rel=1e-9)


def test_coefficients_from_capacitors():
    coefficients = chain.coefficients(replace(IDEAL, int1_gain_dc=1000.0, int2_gain_dc=500.0, comparator_offset=1e-3))
    assert coefficients.a1 == pytest.approx(0.25)
    assert coefficients.a2 == pytest.approx(0.5)
    assert coefficients.b2 == pytest.approx(0.5)
    assert coefficients.r1 == pytest.approx(1.0)
    assert coefficients.p1 == pytest.approx(1 - 0.25 / 1000)
    assert coefficients.p2 == pytest.approx(1 - 0.5 / 500)
    assert coefficients.offset == pytest.approx(1e-3)


def test_cr1_sets_the_density():
    # Cr1 at half of Cs1 doubles the density that balances the same input
    ideal = chain.expected_density(IDEAL)
    assert ideal == pytest.approx(8 * IDEAL.dvbe / 0.9)
    halved = replace(IDEAL, dvbe=IDEAL.dvbe / 2, capacitors=dict(CAPACITORS, Cr1=0.25e-12))
    assert chain.expected_density(halved) == pytest.approx(ideal, rel=1e-9)
    bits = chain.bitstream(halved, 20000)
    assert bits[1000:].mean() == pytest.approx(ideal, abs=2e-4)


def test_window_density_of_the_ideal_loop():
    bits = chain.bitstream(IDEAL, density.SETTLE_CYCLES + density.WINDOW_CYCLES)
    measured = density.weighted(bits)
    print(f"window density {measured:.6f} against {chain.expected_density(IDEAL):.6f}")
    assert measured == pytest.approx(chain.expected_density(IDEAL), abs=5e-4)


def test_leak_and_offset_keep_the_density_small_moves():
    leaky = replace(IDEAL, int1_gain_dc=3000.0, int2_gain_dc=3000.0, comparator_offset=2e-3)
    bits = chain.bitstream(leaky, 40000)
    assert bits[1000:].mean() == pytest.approx(chain.expected_density(IDEAL), abs=5e-4)


def test_loop_with_leak_and_offset_defaults_to_the_ideal_loop():
    v = np.full(5000, 0.5294 * 0.9)
    plain, _, _ = loop.simulate(v)
    same, _, _ = loop.simulate(v, coefficients=loop.Coefficients(p1=1.0, p2=1.0, offset=0.0, r1=1.0))
    assert np.array_equal(plain, same)


def test_resolution_scales_with_noise():
    quiet, quiet_white, _ = chain.resolution_k(IDEAL)
    noisy = replace(IDEAL, sensor_white=2 * (100e-6) ** 2)
    louder = replace(IDEAL, sensor_white=2 * (200e-6) ** 2)
    _, white1, _ = chain.resolution_k(noisy)
    _, white2, _ = chain.resolution_k(louder)
    print(f"white resolution: silent {1e3 * quiet_white:.2f}, 100 uV {1e3 * white1:.2f}, 200 uV {1e3 * white2:.2f} mK")
    # the silent loop's own pattern adds in quadrature
    noise1 = np.sqrt(white1**2 - quiet_white**2)
    noise2 = np.sqrt(white2**2 - quiet_white**2)
    assert quiet_white < 0.6 * white1
    assert noise2 / noise1 == pytest.approx(2.0, rel=0.1)

    # 100 uV a sample through sinc3 at R = 1024 (0.0232 of it), over 198 uV/K: some 12 mK, less the STF's loss
    assert 0.006 < noise1 < 0.013


def test_resolution_in_kelvin_follows_the_gain():
    noisy = replace(IDEAL, sensor_white=2 * (100e-6) ** 2)
    _, white, _ = chain.resolution_k(noisy)
    low_gain = replace(noisy, capacitors=dict(CAPACITORS, C2=1e-12), dvbe=2 * noisy.dvbe)
    _, white_low, _ = chain.resolution_k(low_gain)
    # same density, same noise at dVbe: the slope halves with the gain, and the noise in density with it
    assert white_low == pytest.approx(white, rel=0.2)
    assert chain.slope(low_gain) == pytest.approx(chain.slope(noisy) / 2, rel=1e-9)


def test_flicker_through_sinc3():
    # flat excess S: the sinc^6 window passes 0.275 / T of it (one-sided), less the band below 1 / (32 T)
    flat = replace(IDEAL, sensor_flicker_density=(FREQUENCY, np.full_like(FREQUENCY, 1e-14)))
    conversion = IDEAL.ratio * IDEAL.period
    passed = chain.flicker_rms(flat, 32) ** 2 / 1e-14 * conversion
    assert passed == pytest.approx(0.275 - 1 / 32, rel=0.05)
    with pytest.raises(ValueError):
        chain.flicker_rms(replace(IDEAL, sensor_flicker_density=(FREQUENCY[:5], np.zeros(5))), 32)


def test_conversions_give_the_density():
    mu = chain.conversions(IDEAL, 4, seed=None)
    assert mu.size == 4
    assert np.all(np.abs(mu - chain.expected_density(IDEAL)) < 1e-4)
