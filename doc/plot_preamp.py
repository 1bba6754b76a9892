"""Preamp gain and input-referred noise density against frequency"""
import argparse
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

NAMES = ("frequency", "gain_db", "density_amp_nv", "density_all_nv")


def read_curves(path):
    """Named columns of the preamp_noise deck's curve file."""
    with open(path) as handle:
        header = handle.readline().split()
    if tuple(header) != NAMES:
        raise ValueError(f"{path}: header {header} is not {list(NAMES)}")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[0] < 10:
        raise ValueError(f"{path}: only {table.shape[0]} rows")
    return {name: table[:, k] for k, name in enumerate(NAMES)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", help="preamp_noise_curves.txt of a preamp_noise run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Preamp at tt, schematic, capsule and PH1 load")
    args = parser.parse_args()
    curves = read_curves(args.curves)

    # Draw the gain above the densities
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=100)
    axes[0].semilogx(curves["frequency"], curves["gain_db"], color="tab:blue")
    axes[0].axhline(14, color="grey", linestyle="--", linewidth=0.8)
    axes[0].axhline(16, color="grey", linestyle="--", linewidth=0.8)
    axes[0].set_ylim(13, 17)
    axes[0].set_ylabel("gain MIC to output, dB")
    axes[0].set_title(args.title, fontsize=10)
    axes[1].loglog(curves["frequency"], curves["density_all_nv"], color="tab:red", label="with the clamp junctions")
    axes[1].loglog(curves["frequency"], curves["density_amp_nv"], color="tab:blue", label="amplifier alone")
    axes[1].set_ylabel("input noise, nV/rtHz")
    axes[1].set_xlabel("frequency, Hz")
    axes[1].legend(loc="upper right", fontsize=8)
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_preamp: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
