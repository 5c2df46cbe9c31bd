"""Plot of the integrators and the bitstream of one chain run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ["time", "v(xdut.xmodulator.o1p)", "v(xdut.xmodulator.o1n)", "v(xdut.xmodulator.o2p)",
           "v(xdut.xmodulator.o2n)", "v(bs)"]


def main(run_dir, png, label):
    path = f"{run_dir}/chain_integrators.dat"
    with open(path) as handle:
        header = handle.readline().split()
    if header != COLUMNS:
        raise SystemExit(f"{path}: columns {header}, expected {COLUMNS}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise SystemExit(f"{path}: garbled data")

    # show the last 100 us of the run
    time = data[:, 0]
    keep = time > time[-1] - 100e-6
    time_us = time[keep] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5))
    axes[0].plot(time_us, data[keep, 1] - data[keep, 2])
    axes[0].set_ylabel("int1 (V)")
    axes[1].plot(time_us, data[keep, 3] - data[keep, 4])
    axes[1].set_ylabel("int2 (V)")
    axes[2].plot(time_us, data[keep, 5])
    axes[2].set_ylabel("bs (V)")
    axes[2].set_xlabel("time (us)")
    figure.suptitle(f"whole chain, {label} (schematic)")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: chain_plot.py RUN_DIR PNG LABEL")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
