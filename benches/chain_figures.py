"""Figures of the chain bench, from the waveforms that the deck writes in its run folder."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from sonde.density import (  # noqa: E402
    crossings,
    density_error,
    sample,
    settle_residual,
    temperature_c,
    worst_abs,
)

# decimator's supply current, from the budget until the routed logic's power report replaces it
DIGITAL_BUDGET_UA = {1: 10.0, 0: 3.0}
COLUMNS = ["time", "v(bs)", "v(e1)", "v(e2)", "v(vref)", "v(rstb)", "v(xdut.ph2a)", "i(vsupply)"]


def load(path):
    with open(path) as handle:
        header = handle.readline().split()
    if header != COLUMNS:
        raise ValueError(f"{path}: columns {header}, expected {COLUMNS}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or data.shape[0] < 100:
        raise ValueError(f"{path}: too few rows or a garbled line")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def figures(wave, vdd, speed):
    time = wave["time"]
    threshold = vdd / 2
    releases = crossings(time, wave["v(rstb)"], threshold, rising=True)
    if releases.size == 0:
        raise ValueError("rstb never rises: no reset release")
    release = releases[-1]
    ends = crossings(time, wave["v(xdut.ph2a)"], threshold, rising=False)
    ends = ends[ends > release]
    bits = (sample(time, wave["v(bs)"], ends) > threshold).astype(int)
    dvbe = sample(time, wave["v(e2)"] - wave["v(e1)"], ends)
    vref = sample(time, wave["v(vref)"], ends)
    density, expected, error = density_error(bits, dvbe, vref)

    window = ends[32 : 32 + 256]
    half = (window[-1] - window[0]) / 255 / 2
    residual = worst_abs(
        settle_residual(time, wave["v(e1)"], window, half / 8),
        settle_residual(time, wave["v(e2)"], window, half / 8),
    )

    inside = (time >= window[0]) & (time <= window[-1])
    current = -np.trapezoid(wave["i(vsupply)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    analog = current * 1e6
    digital = DIGITAL_BUDGET_UA[speed]
    return {
        "density": density,
        "density_expected": expected,
        "density_err_pct": error,
        "temp_read_c": temperature_c(density, float(np.mean(vref))),
        "dvbe_mv": 1e3 * float(np.mean(dvbe[32 : 32 + 256])),
        "emitter_settle_uv": residual * 1e6,
        "idd_analog_ua": analog,
        "idd_digital_budget_ua": digital,
        "idd_ua": analog + digital,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    speed = int(round(float(os.environ["SIGNOFF_SPEED"])))
    for name, value in figures(load(os.path.join(folder, "chain.dat")), vdd, speed).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
