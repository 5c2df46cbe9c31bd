"""Figures of the chain bench, from the waveforms that the deck writes in its run folder."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from sonde import decimator_current  # noqa: E402
from sonde.density import (  # noqa: E402
    crossings,
    density_error,
    drift,
    quiet_instants,
    sample,
    temperature_c,
    worst_abs,
    wrong_decisions,
)

COLUMNS = ["time", "v(bs)", "v(e1)", "v(e2)", "v(vref)", "v(rstb)", "v(xdut.ph2a)", "i(vsupply)"]
INTEGRATOR_COLUMNS = ["time", "v(xdut.xmodulator.o1p)", "v(xdut.xmodulator.o1n)", "v(xdut.xmodulator.o2p)",
                      "v(xdut.xmodulator.o2n)", "v(bs)"]
# an int2 output this far from zero must be decided by its sign
DECISION_MARGIN = 5e-3


def load(path, columns=COLUMNS):
    with open(path) as handle:
        header = handle.readline().split()
    if header != columns:
        raise ValueError(f"{path}: columns {header}, expected {columns}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(columns) or data.shape[0] < 100:
        raise ValueError(f"{path}: too few rows or a garbled line")
    return {name: data[:, index] for index, name in enumerate(columns)}


def single_release(time, rstb, threshold):
    """The one rise of rstb; a second restart inside the run voids its window."""
    releases = crossings(time, rstb, threshold, rising=True)
    if releases.size == 0:
        raise ValueError("rstb never rises: no reset release")
    if releases.size > 1:
        times = ", ".join(f"{1e6 * t:.1f}" for t in releases)
        raise ValueError(f"rstb rises {releases.size} times (at {times} us): the chain restarted during the run")
    return releases[0]


def figures(wave, integrators, vdd, speed):
    time = wave["time"]
    threshold = vdd / 2
    release = single_release(time, wave["v(rstb)"], threshold)
    instants = quiet_instants(time, wave["v(xdut.ph2a)"], vdd)
    instants = instants[instants > release]
    bits = (sample(time, wave["v(bs)"], instants) > threshold).astype(int)
    dvbe = sample(time, wave["v(e2)"] - wave["v(e1)"], instants)
    vref = sample(time, wave["v(vref)"], instants)
    density, expected, error = density_error(bits, dvbe, vref)

    # emitters' drift over the 100 ns before each sampling instant of the window
    window = instants[32 : 32 + 256]
    moves = [np.abs(drift(time, wave[name], window)) for name in ("v(e1)", "v(e2)")]
    worst = worst_abs(*moves)
    median = float(np.median(np.concatenate(moves)))

    # int2 holds through ph1, a quarter period after ph2a falls; its decision is the next cycle's bit
    cycles = np.arange(32, 32 + 256)
    held_at = instants[cycles] + (instants[cycles + 1] - instants[cycles]) / 4
    held = sample(integrators["time"], integrators["v(xdut.xmodulator.o2p)"] - integrators["v(xdut.xmodulator.o2n)"], held_at)
    wrong, clear = wrong_decisions(held, bits[cycles + 1], DECISION_MARGIN)

    inside = (time >= window[0]) & (time <= window[-1])
    current = -np.trapezoid(wave["i(vsupply)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    analog = current * 1e6
    # the routed decimator's current at typical (flow/decimator_current.csv, from the flow bench)
    digital = decimator_current.read()[speed]
    return {
        "density": density,
        "density_expected": expected,
        "density_err_pct": error,
        "density_offset_pct": 100.0 * (density - expected),
        "temp_read_c": temperature_c(density, float(np.mean(vref))),
        "dvbe_mv": 1e3 * float(np.mean(dvbe[32 : 32 + 256])),
        "emitter_settle_uv": worst * 1e6,
        "emitter_settle_median_uv": median * 1e6,
        "comparator_wrong": wrong,
        "comparator_judged": clear,
        "idd_analog_ua": analog,
        "idd_digital_ua": digital,
        "idd_ua": analog + digital,
    }


def transient_cpu_s(log_path):
    """CPU seconds of the transient, from ngspice's rusage line in the deck's log."""
    with open(log_path) as handle:
        found = re.findall(r"^Transient analysis time = (\S+)$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{log_path}: {len(found)} transient time lines, expected one")
    return float(found[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    speed = int(round(float(os.environ["SIGNOFF_SPEED"])))
    wave = load(os.path.join(folder, "chain.dat"))
    integrators = load(os.path.join(folder, "chain_integrators.dat"), INTEGRATOR_COLUMNS)
    results = figures(wave, integrators, vdd, speed)
    results["tran_cpu_s"] = transient_cpu_s(os.path.join(folder, "run.log"))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
