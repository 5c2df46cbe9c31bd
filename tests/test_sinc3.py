import numpy as np
import pytest

from sonde.loop import simulate
from sonde.sinc3 import codes, density, outputs, shift


@pytest.mark.parametrize("ratio", [1024, 2048])
def test_constant_ones_fill_the_window_from_the_third_conversion(ratio):
    y = outputs(np.ones(5 * ratio, dtype=int), ratio)
    assert y[2:].tolist() == [ratio**3] * 3
    # the first two see part of the window only
    assert 0 < y[0] < y[1] < ratio**3


@pytest.mark.parametrize("ratio", [1024, 2048])
def test_all_ones_saturates_below_two_to_the_24(ratio):
    assert codes(np.ones(4 * ratio, dtype=int), ratio).tolist() == [(1 << 24) - 1] * 2


@pytest.mark.parametrize("ratio, expected", [(1024, 6), (2048, 9)])
def test_shift_scales_r_cubed_to_24_bits(ratio, expected):
    assert shift(ratio) == expected


def test_other_ratio_is_refused():
    with pytest.raises(ValueError):
        shift(512)


@pytest.mark.parametrize("mu", [0.4112, 0.5294, 0.7022])
@pytest.mark.parametrize("ratio", [1024, 2048])
def test_modulator_bitstream_reads_its_density(mu, ratio):
    bits, _, _ = simulate(np.full(6 * ratio, mu * 0.9))
    measured = density(codes(bits, ratio))
    assert np.all(np.abs(measured - mu) < 2e-5)


def test_a_single_one_is_weighted_by_the_sinc3_triangle():
    # one 1 at position p of the third conversion's window: its weight is the triple convolution of boxes
    ratio = 1024
    bits = np.zeros(3 * ratio, dtype=int)
    bits[ratio + 7] = 1
    box = np.ones(ratio, dtype=np.int64)
    kernel = np.convolve(np.convolve(box, box), box)
    assert outputs(bits, ratio)[2] == kernel[3 * ratio - 1 - (ratio + 7)]


def test_swapped_bits_read_one_minus_the_density():
    bits, _, _ = simulate(np.full(5 * 2048, 0.4112 * 0.9))
    assert density(codes(1 - bits, 2048)) == pytest.approx(1 - density(codes(bits, 2048)), abs=1e-6)


@pytest.mark.parametrize("bad", [[0, 1, 2], [[0, 1], [1, 0]], []])
def test_garbled_or_short_input_fails(bad):
    with pytest.raises(ValueError):
        outputs(np.array(bad), 1024)
