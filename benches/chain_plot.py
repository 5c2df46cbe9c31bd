"""Plot of the integrators and the bitstream of one chain run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from chain_figures import INTEGRATOR_COLUMNS, load  # noqa: E402


def main(run_dir, png, label):
    wave = load(f"{run_dir}/chain_integrators.dat", INTEGRATOR_COLUMNS)
    int1 = wave["v(xdut.xmodulator.o1p)"] - wave["v(xdut.xmodulator.o1n)"]
    int2 = wave["v(xdut.xmodulator.o2p)"] - wave["v(xdut.xmodulator.o2n)"]

    # show the last 100 us of the run
    time = wave["time"]
    keep = time > time[-1] - 100e-6
    time_us = time[keep] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5))
    axes[0].plot(time_us, int1[keep])
    axes[0].set_ylabel("int1 (V)")
    axes[1].plot(time_us, int2[keep])
    axes[1].set_ylabel("int2 (V)")
    axes[2].plot(time_us, wave["v(bs)"][keep])
    axes[2].set_ylabel("bs (V)")
    axes[2].set_xlabel("time (us)")
    figure.suptitle(f"whole chain, {label} (schematic, drawn core extracted)")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: chain_plot.py RUN_DIR PNG LABEL")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
