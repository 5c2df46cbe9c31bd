"""Plot of the model bench's noise estimates at one point."""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from sonde import blocks  # noqa: E402

TERMS = ["sensor", "preamp_ktc", "preamp_ota", "int1_ktc", "int1_ota"]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: model_plot.py RUN_FOLDER OUTPUT.png TITLE")
    folder, output, title = sys.argv[1:]
    with open(os.path.join(folder, "command.log")) as handle:
        log = handle.read()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    missing = [f"noise_{term}_uv" for term in TERMS if f"noise_{term}_uv" not in figures]
    if missing:
        sys.exit(f"{folder}: no {', '.join(missing)} in command.log")
    frequency, density = blocks.spectrum(os.path.join(folder, "sensor_noise.dat"))
    print(f"plot: {len(frequency)} points of the sensor's spectrum, {len(TERMS)} noise terms")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    left.loglog(frequency, 1e9 * density)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("V(e2) - V(e1) (nV/rtHz)")
    left.set_title("sensor, .noise (estimate)")
    left.grid(True, which="both", alpha=0.3)

    values = [float(figures[f"noise_{term}_uv"]) for term in TERMS]
    right.barh(TERMS[::-1], values[::-1])
    right.set_xlabel("per sample, at dVbe (uV rms)")
    right.set_title(f"noise terms, total {float(figures['noise_total_uv']):.0f} uV (estimate)")
    right.grid(True, axis="x", alpha=0.3)

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    main()
