"""Plot of the on-chip reference from a residual_internal run: Vref and the reading's residual."""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, "model")
from sonde.trim import residual  # noqa: E402


def read_points(path):
    """(dVbe, Vref) by code and temperature from the bench's ngspice log."""
    points = {}
    with open(path) as handle:
        for match in re.finditer(r"^point (\S+) (\S+) (\S+) (\S+)$", handle.read(), re.MULTILINE):
            code, temp = int(float(match.group(1))), float(match.group(2))
            points.setdefault(code, []).append((temp, float(match.group(3)), float(match.group(4))))
    if not points:
        raise ValueError(f"{path} holds no points")
    return {code: np.array(sorted(rows)) for code, rows in points.items()}


def main():
    log, output, label = sys.argv[1:4]
    print(f"reference_plot: reading {log}", flush=True)
    points = read_points(log)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for code, rows in sorted(points.items()):
        temps, dvbe, vref = rows.T
        error, worst = residual(temps, 8 * dvbe / vref)
        top.plot(temps, 1e3 * vref, marker="o", label=f"code {code}")
        bottom.plot(temps, error, marker="o", label=f"code {code}, worst {worst:.3f} C")
    top.set_ylabel("Vref (mV)")
    top.set_title(f"On-chip reference, {label}")
    top.legend(fontsize=8)
    bottom.axhline(0.5, color="grey", linestyle="--")
    bottom.axhline(-0.5, color="grey", linestyle="--")
    bottom.set_xlabel("Temperature (C)")
    bottom.set_ylabel("Residual of 8 dVbe / Vref (C)")
    bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"reference_plot: wrote {output}", flush=True)


if __name__ == "__main__":
    main()
