import numpy as np
import pytest

from sonde import blocks

PREAMP = """* preamp
XC1p1 xp ap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1p2 xp ap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1n1 xn an sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1n2 xn an sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2p xp outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2n xn outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XSa1n ap ph2 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
"""

MODULATOR = "\n".join(
    f"X{group}{side}{index} a b sky130_fd_pr__cap_mim_m3_1 w={w} l={w}"
    for group, w, count in (("Cs1", 10, 1), ("Cr1", 10, 1), ("Ci1", 20, 2), ("Cs2", 10, 1), ("Cu2", 3, 1),
                            ("Cw2", 3, 1), ("Ci2", 20, 1))
    for side in "pn"
    for index in range(1, count + 1)
)

UNIT = {(15.66, 15.66): 0.5e-12, (5.0, 5.0): 0.05e-12, (10.0, 10.0): 0.2e-12, (20.0, 20.0): 0.8e-12, (3.0, 3.0): 0.02e-12}


OTA = """XCo1 outp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCo2 outn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCc1 outp cmc sky130_fd_pr__cap_mim_m3_1 w=3 l=3
"""
CELLS = {"preamp": PREAMP, "modulator": MODULATOR, "ota": OTA}


def test_capacitors_sum_each_side_from_the_netlist():
    values = blocks.capacitances(CELLS, UNIT)
    print(values)
    assert values["C1"] == pytest.approx(1.0e-12)
    assert values["C2"] == pytest.approx(0.05e-12)
    assert values["Ci1"] == pytest.approx(1.6e-12)
    assert values["Ci2"] == pytest.approx(0.8e-12)
    assert values["Cu2"] == pytest.approx(0.02e-12)
    assert values["Co"] == pytest.approx(0.8e-12)
    assert blocks.geometries(CELLS) == sorted(UNIT)


def test_capacitor_unit_change_moves_only_its_group():
    bigger = dict(UNIT)
    bigger[(5.0, 5.0)] = 0.1e-12
    values = blocks.capacitances(CELLS, bigger)
    assert values["C2"] == pytest.approx(0.1e-12)
    assert values["C1"] == pytest.approx(1.0e-12)


def test_unequal_sides_fail():
    lopsided = PREAMP.replace("XC1n2 xn an", "* XC1n2 xn an")
    with pytest.raises(ValueError, match="sides differ"):
        blocks.capacitances(dict(CELLS, preamp=lopsided), UNIT)


def test_missing_group_fails():
    with pytest.raises(ValueError, match="no capacitor C2p"):
        blocks.capacitances(dict(CELLS, preamp=PREAMP.replace("XC2p", "XD2p")), UNIT)


def test_capacitor_without_size_fails():
    with pytest.raises(ValueError, match="without w and l"):
        blocks.capacitor_instances("XC1p1 xp ap sky130_fd_pr__cap_mim_m3_1 w=15.66\n")


def test_points_read_echoed_lines():
    text = "noise\nsensor 0.0603 4.04e-06 4.04e-05 0.8997\nmore\n"
    assert blocks.one_point(text, "sensor", 4) == pytest.approx([0.0603, 4.04e-06, 4.04e-05, 0.8997])


@pytest.mark.parametrize("text", [
    "nothing here\n",
    "sensor 0.0603 4.04e-06 4.04e-05\n",
    "sensor 0.0603 nan 4.04e-05 0.9\n",
    "sensor 0.0603 4.04e-06 4.04e-05 0.9\nsensor 0.0603 4.04e-06 4.04e-05 0.9\n",
])
def test_missing_or_garbled_points_fail(text):
    with pytest.raises(ValueError):
        blocks.one_point(text, "sensor", 4)


def test_garbled_spectrum_fails(tmp_path):
    good = tmp_path / "good.dat"
    frequency = np.logspace(0, 6, 30)
    np.savetxt(good, np.column_stack([frequency, 1e-8 * np.ones(30)]))
    f, density = blocks.spectrum(good)
    assert f.size == 30 and density[0] == pytest.approx(1e-8)
    bad = tmp_path / "bad.dat"
    np.savetxt(bad, np.column_stack([frequency, np.full(30, np.nan)]))
    with pytest.raises(ValueError):
        blocks.spectrum(bad)
    short = tmp_path / "short.dat"
    np.savetxt(short, np.column_stack([frequency[:3], np.ones(3)]))
    with pytest.raises(ValueError):
        blocks.spectrum(short)


def ramp(offset, band, steps=200, seed=3):
    """A ramp up and back down from -3 to 3 mV, decided 1 above offset, at random inside the band."""
    up = np.linspace(-3e-3, 3e-3, steps // 2)
    level = np.concatenate([up, up[::-1]])
    rng = np.random.default_rng(seed)
    bits = (level > offset).astype(int)
    inside = np.abs(level - offset) < band / 2
    bits[inside] = rng.integers(0, 2, inside.sum())
    return level, bits


@pytest.mark.parametrize("offset", [0.4e-3, -0.7e-3])
def test_comparator_offset_on_a_known_threshold(offset):
    level, bits = ramp(offset, 0.5e-3)
    measured, band = blocks.comparator_offset(level, bits)
    print(f"offset {offset * 1e6:.0f} uV: measured {measured * 1e6:.1f} uV, band {band * 1e6:.1f} uV")
    assert measured == pytest.approx(offset, abs=0.1e-3)
    assert band < 0.6e-3


def test_comparator_deciding_against_the_sign_fails():
    level, bits = ramp(0.0, 0.2e-3)
    with pytest.raises(ValueError):
        blocks.comparator_offset(level, 1 - bits)


def test_comparator_garbled_decisions_fail():
    level, bits = ramp(0.0, 0.2e-3)
    with pytest.raises(ValueError):
        blocks.comparator_offset(level, np.where(bits == 1, 2, 0))
    with pytest.raises(ValueError):
        blocks.comparator_offset(level[:-1], bits)


def write(path, frequency, values):
    np.savetxt(path, np.column_stack([frequency, values]))
    return path


def test_input_noise_divides_by_the_gain_at_each_frequency(tmp_path):
    # 20 nV/rtHz at the input through a gain of 1000 with a pole at 10 kHz
    frequency = np.logspace(3, 7, 41)
    gain = 1000 / np.sqrt(1 + (frequency / 1e4) ** 2)
    noise = write(tmp_path / "noise.dat", frequency, 20e-9 * gain)
    gains = write(tmp_path / "gain.dat", np.logspace(0, 9, 181), 1000 / np.sqrt(1 + (np.logspace(0, 9, 181) / 1e4) ** 2))
    assert blocks.input_noise(noise, gains) == pytest.approx((20e-9) ** 2, rel=1e-3)
    # a gain spectrum that stops short of the band fails
    short = write(tmp_path / "short.dat", np.logspace(0, 5, 51), np.full(51, 1000.0))
    with pytest.raises(ValueError):
        blocks.input_noise(noise, short)


def test_white_and_flicker_split(tmp_path):
    frequency = np.logspace(0, 7, 141)
    power = 1e-16 * (1 + 1e4 / frequency)
    path = write(tmp_path / "sensor.dat", frequency, np.sqrt(power))
    _, _, white, excess = blocks.white_and_flicker(path, 1e5)
    assert white == pytest.approx(1e-16, rel=0.1)
    at_10 = excess[np.argmin(np.abs(frequency - 10))]
    assert at_10 == pytest.approx(1e-13, rel=0.02)
    with pytest.raises(ValueError):
        blocks.white_and_flicker(write(tmp_path / "low.dat", frequency[:60], np.sqrt(power[:60])), 1e5)
