#!/usr/bin/env python3
"""Loop coefficients of the modulator by difference equation"""

import argparse
import sys

import numpy as np

SAMPLE_RATE = 2.56e6
BAND = 20e3
FULL_SCALE = 0.4
CS1_CI1 = 0.5
CS2_CI2 = 0.25


def modulate(inputs, cr_ci1=0.0, cs1_ci1=CS1_CI1, cs2_ci2=CS2_CI2, start=(0.0, 0.0)):
    """Bits of the delaying two-integrator loop, states in volts as the circuit holds them."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) == 0 or not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be a non-empty vector of finite volts")
    int1, int2 = start
    bits = np.empty(len(inputs))
    for n, vin in enumerate(inputs):
        # Decide on int2 early in PH1
        bit = 1.0 if int2 >= 0 else -1.0
        bits[n] = bit
        dac = bit * FULL_SCALE

        # Transfer in PH2, each integrator from its held input
        int1, int2 = (int1 + cs1_ci1 * (vin - dac) - cr_ci1 * int2,
                      int2 + cs2_ci2 * (int1 - dac))
    return bits


def band_snr(signal, frequency_bin, band_bins):
    """Signal to in-band noise of a Hann-windowed record, in dB."""
    window = np.hanning(len(signal))
    power = np.abs(np.fft.rfft(signal * window)) ** 2
    tone = power[frequency_bin - 2:frequency_bin + 3].sum()
    noise = power[1:band_bins + 1].sum() - tone
    if noise <= 0:
        raise ValueError("no noise in band")
    return 10 * np.log10(tone / noise)


def sqnr(level_dbfs, cr_ci1, length=2 ** 15):
    band_bins = int(BAND / SAMPLE_RATE * length)
    frequency_bin = band_bins // 7 | 1
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    time = np.arange(length)
    inputs = amplitude * np.sin(2 * np.pi * frequency_bin * time / length)
    return band_snr(modulate(inputs, cr_ci1), frequency_bin, band_bins)


def notch_frequency(cr_ci1):
    """Frequency of the noise-transfer zeros: (z - 1)^2 + Cs2/Ci2 Cr/Ci1 = 0."""
    return np.sqrt(CS2_CI2 * cr_ci1) * SAMPLE_RATE / (2 * np.pi)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--length", type=int, default=2 ** 15)
    parser.add_argument("--chosen", type=float, default=2.5e-3, help="Cr/Ci1 of the design")
    arguments = parser.parse_args()
    levels = (-6.0, -4.0, -3.0)
    ratios = (0.0, 1.0e-3, 1.75e-3, 2.5e-3, 3.25e-3, 4.0e-3)

    # Sweep the resonator against input level
    print(f"SQNR in {BAND / 1e3:.0f} kHz, {arguments.length} samples, Hann window")
    print("Cr/Ci1    notch kHz  " + "  ".join(f"{level:+.0f} dBFS" for level in levels))
    table = {}
    for ratio in ratios:
        row = [sqnr(level, ratio, arguments.length) for level in levels]
        table[ratio] = row
        print(f"{ratio:8.2e}  {notch_frequency(ratio) / 1e3:8.1f}  " + "  ".join(f"{value:8.1f}" for value in row))

    # Report the design point against the plain loop
    chosen = [sqnr(level, arguments.chosen, arguments.length) for level in levels]
    plain = table[0.0]
    print(f"sqnr_plain_db = {max(plain):.1f}")
    print(f"sqnr_chosen_db = {max(chosen):.1f}")
    print(f"cr_ci1 = {arguments.chosen:.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
