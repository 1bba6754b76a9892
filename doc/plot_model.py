"""Model output spectrum and SNDR against input level"""
import argparse
import math
import os
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import bench  # noqa: E402
import spectrum  # noqa: E402


def sweep(folder):
    """SNDR and read level of each level run of a model bench folder."""
    rows = []
    for level in bench.LEVELS:
        path = os.path.join(folder, f"bits_level{level:+.0f}.txt")
        stream = spectrum.read_bits(path)
        sndr, _, read_level = spectrum.tone_figures(stream, bench.TONE_BIN)
        rows.append((level, read_level, sndr, stream))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the model bench at one corner")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Model")
    args = parser.parse_args()
    rows = sweep(args.folder)
    best = max(rows, key=lambda row: row[2])
    print(f"plot_model: peak SNDR {best[2]:.2f} dB at {best[0]:+.0f} dBFS")

    # Spectrum of the best level, in dB of full scale
    stream = best[3]
    window = np.hanning(len(stream))
    power = np.abs(np.fft.rfft((stream - stream.mean()) * window)) ** 2 / (np.sum(window) / 2) ** 2
    frequency = np.arange(len(power)) * spectrum.SAMPLE_RATE / len(stream)

    # Draw the sweep beside the spectrum
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    axes[0].plot([row[1] for row in rows], [row[2] for row in rows], "o-", color="tab:blue")
    axes[0].axhline(70, color="grey", linestyle="--", linewidth=0.8)
    axes[0].set_xlabel("input level, dBFS")
    axes[0].set_ylabel("SNDR in 20 kHz, dB")
    axes[1].semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), color="tab:blue", linewidth=0.5)
    axes[1].axvline(spectrum.BAND, color="grey", linestyle="--", linewidth=0.8)
    axes[1].set_xlim(100, spectrum.SAMPLE_RATE / 2)
    axes[1].set_ylim(-160, 0)
    axes[1].set_xlabel("frequency, Hz")
    axes[1].set_ylabel("dBFS, Hann window")
    axes[1].set_title(f"{best[0]:+.0f} dBFS, SNDR {best[2]:.1f} dB", fontsize=9)
    figure.suptitle(args.title, fontsize=10)
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_model: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
