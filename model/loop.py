#!/usr/bin/env python3
"""Loop coefficients of the modulator by difference equation"""

import argparse
import math
import sys

import numpy as np

SAMPLE_RATE = 2.56e6
BAND = 20e3
FULL_SCALE = 0.4
CS1_CI1 = 0.5
CS2_CI2 = 0.25
LEVELS = (-6.0, -4.0, -3.0)
TONES_HZ = (1.0e3, 2.9e3, 6.6e3)
WIDE_TONES_HZ = (1.0e3, 1.6e3, 2.3e3, 2.9e3, 3.8e3, 5.0e3, 6.6e3, 8.2e3, 10.5e3)
DAC2_RATIOS = (1.0, 1.1)


def modulate(inputs, cr_ci1=0.0, cs1_ci1=CS1_CI1, cs2_ci2=CS2_CI2, cd2_ci2=None, start=(0.0, 0.0)):
    """Bits of the delaying two-integrator loop, states in volts as the circuit holds them.
    cd2_ci2 is int2's DAC capacitor over Ci2, which defaults to the DAC on Cs2."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) == 0 or not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be a non-empty vector of finite volts")
    if cd2_ci2 is None:
        cd2_ci2 = cs2_ci2
    if not (math.isfinite(cd2_ci2) and cd2_ci2 > 0):
        raise ValueError("int2's DAC coefficient must be positive")
    int1, int2 = start
    bits = np.empty(len(inputs))
    for n, vin in enumerate(inputs):
        # Decide on int2 early in PH1
        bit = 1.0 if int2 >= 0 else -1.0
        bits[n] = bit
        dac = bit * FULL_SCALE

        # Transfer in PH2, each integrator from its held input
        int1, int2 = (int1 + cs1_ci1 * (vin - dac) - cr_ci1 * int2,
                      int2 + cs2_ci2 * int1 - cd2_ci2 * dac)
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


def tone_bin(frequency, length):
    """The odd bin nearest a frequency, so that the record holds no shorter period."""
    band_bins = int(BAND / SAMPLE_RATE * length)
    exact = frequency * length / SAMPLE_RATE
    below = int(math.floor(exact))
    below -= 1 - below % 2
    chosen = below if exact - below <= below + 2 - exact else below + 2
    if not 3 <= chosen <= band_bins - 3:
        raise ValueError(f"{frequency} Hz is not inside the band of a {length}-sample record")
    return chosen


def sqnr(level_dbfs, cr_ci1, length=2 ** 15, frequency_bin=None, dac2_ratio=1.0):
    """SQNR of one tone; dac2_ratio is int2's DAC coefficient over its input coefficient."""
    band_bins = int(BAND / SAMPLE_RATE * length)
    if frequency_bin is None:
        frequency_bin = band_bins // 7 | 1
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    time = np.arange(length)
    inputs = amplitude * np.sin(2 * np.pi * frequency_bin * time / length)
    bits = modulate(inputs, cr_ci1, cd2_ci2=dac2_ratio * CS2_CI2)
    return band_snr(bits, frequency_bin, band_bins)


def mean_sqnr(level_dbfs, cr_ci1, dac2_ratio, length=2 ** 16, tones=TONES_HZ):
    """Mean in dB of the SQNR over several tones, since one tone scatters by about 1 dB."""
    if not tones:
        raise ValueError("no tones to average")
    values = [sqnr(level_dbfs, cr_ci1, length, tone_bin(tone, length), dac2_ratio) for tone in tones]
    return float(np.mean(values))


def compare_dac2(cr_ci1, ratios=DAC2_RATIOS, levels=LEVELS, length=2 ** 16, tones=TONES_HZ):
    """Mean SQNR at each level for each ratio of int2's DAC coefficient to its input coefficient."""
    return {ratio: [mean_sqnr(level, cr_ci1, ratio, length, tones) for level in levels] for ratio in ratios}


def dac2_gain_db(table, level_index, base=1.0, chosen=1.1):
    """SQNR that the chosen ratio gains over the base ratio at one level."""
    if base not in table or chosen not in table:
        raise ValueError(f"the comparison lacks ratio {base} or {chosen}")
    return table[chosen][level_index] - table[base][level_index]


def notch_frequency(cr_ci1):
    """Frequency of the noise-transfer zeros: (z - 1)^2 + Cs2/Ci2 Cr/Ci1 = 0."""
    return np.sqrt(CS2_CI2 * cr_ci1) * SAMPLE_RATE / (2 * np.pi)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--length", type=int, default=2 ** 15)
    parser.add_argument("--chosen", type=float, default=2.5e-3, help="Cr/Ci1 of the design")
    parser.add_argument("--dac-length", type=int, default=2 ** 16, help="samples of the DAC comparison")
    arguments = parser.parse_args()
    levels = LEVELS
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

    # Compare int2's DAC coefficient at 1.0 and 1.1 times its input coefficient
    length = arguments.dac_length
    for name, tones in (("three", TONES_HZ), ("nine", WIDE_TONES_HZ)):
        hertz = ", ".join(f"{tone_bin(tone, length) * SAMPLE_RATE / length:.0f}" for tone in tones)
        print(f"int2 DAC over int2 input coefficient, Cr/Ci1 {arguments.chosen:.2e}, mean SQNR of {name} tones "
              f"({hertz} Hz), {length} samples, Hann window", flush=True)
        print("ratio  " + "  ".join(f"{level:+.0f} dBFS" for level in levels))
        table = compare_dac2(arguments.chosen, DAC2_RATIOS, levels, length, tones)
        for ratio, row in table.items():
            print(f"{ratio:5.2f}  " + "  ".join(f"{value:8.2f}" for value in row))
        where = levels.index(-4.0)
        print(f"sqnr_dac_1p0_m4_{name}_db = {table[1.0][where]:.2f}")
        print(f"sqnr_dac_1p1_m4_{name}_db = {table[1.1][where]:.2f}")
        print(f"dac_gain_m4_{name}_db = {dac2_gain_db(table, where):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
