"""Model parameters read from block runs and from the netlist's capacitors."""

import re

import numpy as np

CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# the model's capacitors, each a group of instances named X<group><index> in one cell
GROUPS = {
    "C1": ("preamp", "C1p", "C1n"),
    "C2": ("preamp", "C2p", "C2n"),
    "Cs1": ("modulator", "Cs1p", "Cs1n"),
    "Cr1": ("modulator", "Cr1p", "Cr1n"),
    "Ci1": ("modulator", "Ci1p", "Ci1n"),
    "Cs2": ("modulator", "Cs2p", "Cs2n"),
    "Cu2": ("modulator", "Cu2p", "Cu2n"),
    "Cw2": ("modulator", "Cw2p", "Cw2n"),
    "Ci2": ("modulator", "Ci2p", "Ci2n"),
    "Co": ("ota", "Co1", "Co2"),
}


def capacitor_instances(text):
    """Every MIM capacitor in a cell's netlist: (group, width, length).

    The group is the instance name less its X and less the index of a unit after its side (XC1p3: C1p).
    """
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("X") or CAPACITOR not in fields:
            continue
        size = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        if "w" not in size or "l" not in size:
            raise ValueError(f"capacitor without w and l: {line.strip()}")
        group = re.sub(r"(?<=[pn])\d+$", "", fields[0][1:])
        found.append((group, float(size["w"]), float(size["l"])))
    return found


def geometries(cells):
    """Distinct (w, l) of the model's capacitors, from {cell: netlist text}."""
    sizes = set()
    for cell, *_ in GROUPS.values():
        sizes.update((w, l) for _, w, l in capacitor_instances(cells[cell]))
    return sorted(sizes)


def capacitances(cells, unit):
    """Each group's capacitance per side, given unit[(w, l)] in farads from the corner's kit model.

    Both sides must agree within 0.1 %, and each group must have instances.
    """
    values = {}
    for name, (cell, plus, minus) in GROUPS.items():
        instances = capacitor_instances(cells[cell])
        sides = []
        for side in (plus, minus):
            members = [unit[(w, l)] for group, w, l in instances if group == side]
            if not members:
                raise ValueError(f"no capacitor {side} in {cell}")
            sides.append(sum(members))
        if abs(sides[0] - sides[1]) > 1e-3 * max(sides):
            raise ValueError(f"{name}: sides differ ({sides[0]:.4g} and {sides[1]:.4g} F)")
        values[name] = 0.5 * (sides[0] + sides[1])
    return values


def points(text, tag, count):
    """The numbers of each line 'tag v1 v2 ...' that a deck echoed; each must have count of them."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != count + 1:
                raise ValueError(f"'{line.strip()}': expected {count} numbers after {tag}")
            values = [float(field) for field in fields[1:]]
            if not all(np.isfinite(values)):
                raise ValueError(f"'{line.strip()}': a value is not a number")
            rows.append(values)
    if not rows:
        raise ValueError(f"no '{tag}' line in the run's output")
    return rows


def one_point(text, tag, count):
    rows = points(text, tag, count)
    if len(rows) != 1:
        raise ValueError(f"{len(rows)} '{tag}' lines, expected one")
    return rows[0]


def spectrum(path):
    """Frequency and noise density (V/sqrt(Hz)) from a two-column wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 10:
        raise ValueError(f"{path}: too few points")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: garbled spectrum")
    return frequency, density


def comparator_offset(level, decisions):
    """Offset and the width of the band of uncertain decisions, from a slow ramp up and back down.

    In each sweep the band runs from the lowest input decided 1 to the highest decided 0 (a StrongARM
    that regenerates within a few solver steps decides near zero either way). The offset is the middle
    of both sweeps' bands. Each sweep must start and end on decisions of the input's sign.
    """
    level = np.asarray(level, dtype=float)
    decisions = np.asarray(decisions)
    if level.shape != decisions.shape or level.size < 8 or not np.isin(decisions, (0, 1)).all():
        raise ValueError("one decision for each input level")
    if not np.all(np.isfinite(level)):
        raise ValueError("an input level is not a number")
    top = int(np.argmax(level))
    middles, widths = [], []
    for part in (slice(0, top + 1), slice(top, None)):
        values, bits = level[part], decisions[part]
        if values.size < 4:
            raise ValueError("a sweep holds too few decisions")
        low, high = np.argmin(values), np.argmax(values)
        if bits[low] != 0 or bits[high] != 1:
            raise ValueError("a sweep's ends are decided against the input's sign")
        lowest_one = values[bits == 1].min()
        highest_zero = values[bits == 0].max()
        middles.append(0.5 * (lowest_one + highest_zero))
        widths.append(abs(highest_zero - lowest_one))
    return 0.5 * (middles[0] + middles[1]), max(widths)


def white_and_flicker(path, corner_hz):
    """A noise spectrum's frequencies and power (V^2/Hz), its white level (median from corner_hz to ten
    times it), and its excess over white."""
    frequency, noise = spectrum(path)
    power = noise**2
    band = (frequency >= corner_hz) & (frequency <= 10 * corner_hz)
    if np.count_nonzero(band) < 3:
        raise ValueError(f"{path}: too few points from {corner_hz:g} Hz to ten times it")
    white = float(np.median(power[band]))
    return frequency, power, white, np.clip(power - white, 0.0, None)


def input_noise(noise_path, gain_path, low=100e3, high=1e6):
    """An amplifier's white input noise (V^2/Hz): each frequency's output noise over the gain there,
    median from low to high."""
    frequency, output = spectrum(noise_path)
    gain_frequency, gain = spectrum(gain_path)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 3 or gain_frequency[0] > low or gain_frequency[-1] < high:
        raise ValueError(f"{noise_path}: the spectra do not cover {low:g} to {high:g} Hz")
    if np.any(gain <= 0):
        raise ValueError(f"{gain_path}: a gain that is not positive")
    at = np.exp(np.interp(np.log(frequency[band]), np.log(gain_frequency), np.log(gain)))
    return float(np.median((output[band] / at) ** 2))
