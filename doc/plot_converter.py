"""Bitstream and integrator outputs of a converter run"""
import argparse
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ("time", "dout", "outp", "outn", "mic", "int1p", "int1n", "int2p", "int2n", "y", "cmp")
PERIOD = 390.625e-9


def read_waves(path):
    """Columns of the converter's wave file, on one time scale."""
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: expected {len(COLUMNS)} columns")
    return {name: table[:, k] for k, name in enumerate(COLUMNS)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="converter_waves.txt of a converter run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--start", type=float, default=60e-6, help="first time shown, s")
    parser.add_argument("--cycles", type=int, default=12, help="clock cycles shown")
    parser.add_argument("--title", default="Converter at tt, extracted core")
    args = parser.parse_args()

    # Cut the window
    waves = read_waves(args.waves)
    keep = (waves["time"] >= args.start) & (waves["time"] <= args.start + args.cycles * PERIOD)
    if np.count_nonzero(keep) < 10:
        print(f"plot_converter: no samples between {args.start} s and {args.cycles} cycles later")
        return 1
    time_us = 1e6 * waves["time"][keep]

    # Draw the integrators over the bits
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5), dpi=100)
    axes[0].plot(time_us, 1e3 * (waves["int1p"] - waves["int1n"])[keep], color="tab:blue")
    axes[0].set_ylabel("int1, mV")
    axes[1].plot(time_us, 1e3 * (waves["int2p"] - waves["int2n"])[keep], color="tab:orange")
    axes[1].axhline(0, color="grey", linewidth=0.5)
    axes[1].set_ylabel("int2, mV")
    axes[2].plot(time_us, waves["y"][keep], color="tab:green", label="Y")
    axes[2].plot(time_us, waves["dout"][keep], color="tab:red", label="DOUT (board)")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time, us")
    axes[2].legend(loc="upper right", fontsize=8)
    axes[0].set_title(args.title, fontsize=10)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_converter: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
