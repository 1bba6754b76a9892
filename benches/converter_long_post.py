#!/usr/bin/env python3
"""In-band SNDR of a long transistor bitstream, and the drift of MIC and the preamp's output over
its record"""

import argparse
import os
import sys

import numpy as np

SAMPLE_RATE = 2.56e6
BAND = 20e3
TONE = 10e3
RECORD = 4096
COLUMNS = ("time", "dout")
INPUT_COLUMNS = ("time", "mic", "vinp", "vinn")
HARMONICS = 3


class WaveError(Exception):
    pass


def read_columns(path, columns):
    try:
        with open(path) as stream:
            header = stream.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: cannot read ({error})")
    if len(header) != len(columns) or header[0] != "time" or data.shape[1] != len(columns):
        raise WaveError(f"{path}: expected columns {' '.join(columns)}, found {' '.join(header)}")
    if data.shape[0] < 100 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: too short, non-finite or unsorted")
    return data


def read_waves(path):
    data = read_columns(path, COLUMNS)
    return data[:, 0], data[:, 1]


def drift(time, wave, start, stop):
    """Mean and slope of a wave over [start, stop], fitted beside the tone and its first
    harmonics, so that the tone does not leak into either: mean in V, slope in V/s, and the
    tone's peak-to-peak amplitude in V."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 100:
        raise WaveError(f"fewer than 100 points between {start:.6g} and {stop:.6g} s")
    t = time[inside] - (start + stop) / 2
    columns = [np.ones_like(t), t]
    for harmonic in range(1, HARMONICS + 1):
        phase = 2 * np.pi * TONE * harmonic * time[inside]
        columns += [np.sin(phase), np.cos(phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), wave[inside], rcond=None)
    return fit[0], fit[1], 2 * np.hypot(fit[2], fit[3])


def cycles_in(time, period, clock_delay):
    """Rises of CLK within the run."""
    return int(np.floor((time[-1] - clock_delay) / period)) + 1


def record_length(text):
    """A record length that holds whole periods of the tone and at least eight of them, so that
    the tone lies clear of the band's lowest bins."""
    try:
        record = int(text)
    except ValueError:
        raise WaveError(f"record length {text!r} is not a whole number")
    period = SAMPLE_RATE / TONE
    if record < 8 * period or record % period:
        raise WaveError(f"a record of {record} bits does not hold whole tone periods of {period:g} bits, "
                        "eight or more")
    return record


def bits_at(time, dout, period, clock_delay, vdd, record=RECORD):
    """Bits read at each CLK rise over the last record."""
    cycles = cycles_in(time, period, clock_delay)
    if cycles < record:
        raise WaveError(f"run holds {cycles} cycles, the record needs {record}")
    starts = clock_delay + period * np.arange(cycles - record, cycles)
    return np.where(np.interp(starts, time, dout) > vdd / 2, 1.0, -1.0)


def sndr(bits, lowest=1):
    """Tone against all other in-band power of a Hann-windowed record, in dB, counting the band
    from bin lowest. Bin 1 (625 Hz in 4096 bits) lies in the window's main lobe about DC, so it
    also gathers a drift or wander below the band; from bin 2 up nothing under 625 Hz reaches."""
    tone_bin = int(round(TONE / SAMPLE_RATE * len(bits)))
    band_bins = int(BAND / SAMPLE_RATE * len(bits))
    if not 1 <= lowest < tone_bin - 2:
        raise WaveError(f"the band cannot start at bin {lowest}")
    window = np.hanning(len(bits))
    power = np.abs(np.fft.rfft((bits - np.mean(bits)) * window)) ** 2
    tone = power[tone_bin - 2:tone_bin + 3].sum()
    noise = power[lowest:band_bins + 1].sum() - tone
    if noise <= 0 or tone <= 0:
        raise WaveError("no tone or no noise in band")
    level = np.sqrt(tone / 1.5) * 2 / np.sum(window)
    return 10 * np.log10(tone / noise), 20 * np.log10(level)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, default=1 / SAMPLE_RATE)
    parser.add_argument("--clock-delay", type=float, required=True)
    parser.add_argument("--file", default="converter_long_waves.txt")
    parser.add_argument("--input", default="converter_long_input.txt")
    parser.add_argument("--record", default=str(RECORD),
                        help="bits in the record, ending at the run's last CLK rise; shorter than "
                        f"{RECORD} only to read a run that ended early")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"converter_long_post: reading {arguments.file}", file=sys.stderr)
        record = record_length(arguments.record)
        time, dout = read_waves(os.path.join(folder, arguments.file))
        bits = bits_at(time, dout, arguments.period, arguments.clock_delay, vdd, record)
        sndr_db, level_dbfs = sndr(bits)
        above_db, _ = sndr(bits, lowest=2)

        # MIC and the preamp's differential output over the same record
        print(f"converter_long_post: reading {arguments.input}", file=sys.stderr)
        data = read_columns(os.path.join(folder, arguments.input), INPUT_COLUMNS)
        cycles = cycles_in(time, arguments.period, arguments.clock_delay)
        start = arguments.clock_delay + arguments.period * (cycles - record)
        mic = drift(data[:, 0], data[:, 1], start, data[-1, 0])
        preamp = drift(data[:, 0], data[:, 2] - data[:, 3], start, data[-1, 0])
    except (KeyError, ValueError) as error:
        print(f"converter_long_post: SIGNOFF_VDD missing or bad ({error})", file=sys.stderr)
        return 1
    except WaveError as error:
        print(f"converter_long_post: {error}", file=sys.stderr)
        return 1
    print(f"long_sndr_db = {sndr_db:.2f}")
    print(f"long_sndr_above_1k_db = {above_db:.2f}")
    print(f"long_level_dbfs = {level_dbfs:.2f}")
    print(f"long_bits = {len(bits)}")
    print(f"mic_mvpp = {mic[2] * 1e3:.3f}")
    print(f"mic_mean_mv = {mic[0] * 1e3:.4f}")
    print(f"mic_drift_v_per_s = {mic[1]:.4g}")
    print(f"preamp_offset_mv = {preamp[0] * 1e3:.4f}")
    print(f"preamp_drift_v_per_s = {preamp[1]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
