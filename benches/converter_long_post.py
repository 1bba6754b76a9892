#!/usr/bin/env python3
"""In-band SNDR of a long transistor bitstream"""

import argparse
import os
import sys

import numpy as np

SAMPLE_RATE = 2.56e6
BAND = 20e3
TONE = 10e3
RECORD = 4096
COLUMNS = ("time", "dout")


class WaveError(Exception):
    pass


def read_waves(path):
    try:
        with open(path) as stream:
            header = stream.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: cannot read ({error})")
    if len(header) != len(COLUMNS) or header[0] != "time" or data.shape[1] != len(COLUMNS):
        raise WaveError(f"{path}: expected columns {' '.join(COLUMNS)}, found {' '.join(header)}")
    if data.shape[0] < 100 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: too short, non-finite or unsorted")
    return data[:, 0], data[:, 1]


def bits_at(time, dout, period, clock_delay, vdd):
    """Bits read at each CLK rise over the last record."""
    cycles = int(np.floor((time[-1] - clock_delay) / period)) + 1
    if cycles < RECORD:
        raise WaveError(f"run holds {cycles} cycles, the record needs {RECORD}")
    starts = clock_delay + period * np.arange(cycles - RECORD, cycles)
    return np.where(np.interp(starts, time, dout) > vdd / 2, 1.0, -1.0)


def sndr(bits):
    """Tone against all other in-band power of a Hann-windowed record, in dB."""
    tone_bin = int(round(TONE / SAMPLE_RATE * len(bits)))
    band_bins = int(BAND / SAMPLE_RATE * len(bits))
    window = np.hanning(len(bits))
    power = np.abs(np.fft.rfft((bits - np.mean(bits)) * window)) ** 2
    tone = power[tone_bin - 2:tone_bin + 3].sum()
    noise = power[1:band_bins + 1].sum() - tone
    if noise <= 0 or tone <= 0:
        raise WaveError("no tone or no noise in band")
    level = np.sqrt(tone / 1.5) * 2 / np.sum(window)
    return 10 * np.log10(tone / noise), 20 * np.log10(level)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, default=1 / SAMPLE_RATE)
    parser.add_argument("--clock-delay", type=float, required=True)
    parser.add_argument("--file", default="converter_long_waves.txt")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"converter_long_post: reading {arguments.file}", file=sys.stderr)
        time, dout = read_waves(os.path.join(folder, arguments.file))
        bits = bits_at(time, dout, arguments.period, arguments.clock_delay, vdd)
        sndr_db, level_dbfs = sndr(bits)
    except (KeyError, ValueError) as error:
        print(f"converter_long_post: SIGNOFF_VDD missing or bad ({error})", file=sys.stderr)
        return 1
    except WaveError as error:
        print(f"converter_long_post: {error}", file=sys.stderr)
        return 1
    print(f"long_sndr_db = {sndr_db:.2f}")
    print(f"long_level_dbfs = {level_dbfs:.2f}")
    print(f"long_bits = {len(bits)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
