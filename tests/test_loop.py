import numpy as np
import pytest

from sonde.loop import CHOSEN, Coefficients, density, simulate


@pytest.mark.parametrize("mu", [0.35, 0.4112, 0.4818, 0.5294, 0.6581, 0.7022, 0.75])
def test_chosen_loop_converts_within_1e4_and_inside_swing(mu):
    measured, swing1, swing2 = density(mu, cycles=40000)
    print(f"mu {mu}: density {measured:.6f}, int1 {swing1:.3f} V, int2 {swing2:.3f} V per side")
    assert abs(measured - mu) < 1e-4
    assert swing1 < 0.3
    assert swing2 < 0.3


def test_one_dac_into_int1_alone_is_unstable():
    # int2 without its own DAC: poles at |z| = sqrt(1 + k a1 a2) > 1
    measured, swing1, swing2 = density(0.5294, cycles=4000, coefficients=Coefficients(b2=0.0))
    assert swing1 > 0.3 or swing2 > 0.3 or abs(measured - 0.5294) > 1e-2


def test_capacitor_ratios():
    assert CHOSEN.capacitor_ratios() == {"Cs1/Ci1": 0.25, "Cs2/Ci2": 0.5, "Cr2/Ci2": 0.125}


def test_density_follows_input_sign():
    low, _, _ = density(0.4, cycles=4000)
    high, _, _ = density(0.6, cycles=4000)
    assert high - low == pytest.approx(0.2, abs=2e-3)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        simulate([0.4, float("nan")])
    with pytest.raises(ValueError):
        simulate([])
