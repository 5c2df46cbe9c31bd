"""Post script of the reference's noise bench: vref's .noise spectrum through sinc3 (an estimate).

vref is sampled once a clock period by the DACs, so its spectrum is weighted by the decimator's response
at the run's speed, folding included. The spread is taken over the 32 conversions of the model's
resolution, so noise below 1 / (32 conversions) counts as drift, not as noise.
"""

import os
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))

from sonde import sinc3  # noqa: E402

CONVERSIONS = 32
PERIODS = {1: 1e-6, 0: 4e-6}  # speed -> clock period


def reference_noise(path, speed):
    """rms noise at vref through sinc3 at the speed's R and clock, and the R used."""
    if speed not in PERIODS:
        raise ValueError(f"speed must be 0 or 1, not {speed}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 2:
        raise ValueError(f"{path} holds no spectrum")
    ratio, period = sinc3.RATIOS[speed], PERIODS[speed]
    low = 1.0 / (CONVERSIONS * ratio * period)
    return sinc3.noise_rms(data[:, 0], data[:, 1], ratio, period, low), ratio


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    speed = int(round(float(os.environ["SIGNOFF_SPEED"])))
    try:
        rms, ratio = reference_noise(os.path.join(folder, "ref_noise.dat"), speed)
    except (OSError, ValueError) as error:
        sys.exit(f"ref_noise: {error}")
    print(f"ref_noise: vref through sinc3 at R = {ratio}, an estimate from .noise", flush=True)
    print(f"ref_noise_uv = {1e6 * rms:.3f}")


if __name__ == "__main__":
    main()
