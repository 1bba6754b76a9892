#!/usr/bin/env python3
"""Bitstream fundamental against the preamp's sampled output"""

import argparse
import os
import sys

import numpy as np

FULL_SCALE = 0.4
SINC_LENGTH = 16
RECORD = 256
RESOLUTION = 1e-3
PREAMP_LEAD = 3e-9
COLUMNS = ("time", "dout", "outp", "outn", "mic", "int1p", "int1n", "int2p", "int2n", "y", "cmp")
DESIGN = {
    "int1_vin": 0.5,
    "int1_bit": -0.2,
    "int1_int2": -2.5e-3,
    "int2_int1": 0.25,
    "int2_bit": -0.11,
}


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
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def sinc3(bits):
    """Causal, non-decimating sinc3 of length 16 with unity gain at DC."""
    box = np.ones(SINC_LENGTH) / SINC_LENGTH
    taps = np.convolve(np.convolve(box, box), box)
    return np.convolve(bits, taps)[:len(bits)]


def sinc3_gain(cycles_per_record, length=RECORD):
    x = np.pi * cycles_per_record / length
    return abs(np.sin(SINC_LENGTH * x) / (SINC_LENGTH * np.sin(x))) ** 3


def tone(samples, cycles_per_record=1):
    """Complex amplitude of the bin holding the tone over the last record."""
    record = np.asarray(samples[-RECORD:], dtype=float)
    if len(record) != RECORD:
        raise WaveError(f"need {RECORD} samples, have {len(record)}")
    phase = np.exp(-2j * np.pi * cycles_per_record * np.arange(RECORD) / RECORD)
    return 2 / RECORD * np.sum(record * phase)


def lag_cycles(stream_tone, input_tone):
    """Delay of the stream behind its input, sinc3 delay removed, in cycles."""
    turn = np.angle(input_tone / stream_tone) / (2 * np.pi)
    lag = turn * RECORD - 3 * (SINC_LENGTH - 1) / 2
    return (lag + RECORD / 2) % RECORD - RECORD / 2


def strobes(time, cmp, starts, period, vdd):
    """First rise of CMP through mid-supply in each cycle's first half."""
    high = cmp > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:])
    share = (vdd / 2 - cmp[rises]) / (cmp[rises + 1] - cmp[rises])
    edges = time[rises] + share * (time[rises + 1] - time[rises])
    found = []
    for start in starts:
        inside = edges[(edges > start - 0.05 * period) & (edges < start + 0.45 * period)]
        if len(inside) == 0:
            raise WaveError(f"no strobe in the cycle starting at {start:.4e} s")
        found.append(inside[0])
    return np.array(found)


def fit(step, columns):
    """Least-squares coefficients of a step against columns, with an offset term."""
    matrix = np.column_stack(columns + [np.ones(len(step))])
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, step, rcond=None)
    if rank < matrix.shape[1]:
        raise WaveError("integrator fit is degenerate; the record does not excite every term")
    residual = step - matrix @ coefficients
    return coefficients[:-1], float(np.sqrt(np.mean(residual ** 2)))


def loop_figures(waves, starts, falls, period, vdd):
    """Decisions against int2's sign and the integrators' coefficients, per cycle."""
    time = waves["time"]
    record = starts[-RECORD:]
    held = falls[-RECORD:]

    # Read int2 at the strobe and the bit that the DAC uses in mid-PH2
    edges = strobes(time, waves["cmp"], record, period, vdd)
    int2_strobe = np.interp(edges, time, waves["int2p"] - waves["int2n"])
    bits = np.where(np.interp(record + 0.75 * period, time, waves["y"]) > vdd / 2, 1.0, -1.0)
    clear = np.abs(int2_strobe) >= RESOLUTION
    wrong = clear & (np.sign(int2_strobe) != bits)

    # Fit each integrator's step over one PH2 against the held states
    vin = np.interp(held, time, waves["outp"] - waves["outn"])
    int1 = np.interp(held, time, waves["int1p"] - waves["int1n"])
    int2 = np.interp(held, time, waves["int2p"] - waves["int2n"])
    first, first_rms = fit(np.diff(int1), [vin[:-1], bits[:-1], int2[:-1]])
    second, second_rms = fit(np.diff(int2), [int1[:-1], bits[:-1]])
    figures = {
        "wrong_decisions": int(np.count_nonzero(wrong)),
        "close_decisions": int(np.count_nonzero(~clear)),
        "int1_vin": first[0],
        "int1_bit": first[1],
        "int1_int2": first[2],
        "int2_int1": second[0],
        "int2_bit": second[1],
        "int1_fit_rms_mv": 1e3 * first_rms,
        "int2_fit_rms_mv": 1e3 * second_rms,
    }
    return figures


def measure(waves, period, clock_delay, cycles, vdd, preamp_lead):
    """Bits sampled at CLK rise, preamp sampled just ahead of CLK fall."""
    time = waves["time"]
    starts = clock_delay + period * np.arange(cycles)
    falls = starts + period / 2 - preamp_lead
    if time[-1] < starts[-1] or time[0] > starts[0]:
        raise WaveError(f"run covers {time[0]:.3e} to {time[-1]:.3e} s, cycles need {starts[-1]:.3e} s")

    dout = np.interp(starts, time, waves["dout"])
    bits = np.where(dout > vdd / 2, 1.0, -1.0)
    stream = sinc3(bits)
    output = np.interp(falls, time, waves["outp"] - waves["outn"])
    mic = np.interp(falls, time, waves["mic"])

    level = abs(tone(stream)) / sinc3_gain(1)
    expected = abs(tone(output)) / FULL_SCALE
    figures = {
        "level_dbfs": 20 * np.log10(level),
        "expected_dbfs": 20 * np.log10(expected),
        "err_db": 20 * np.log10(level / expected),
        "lag_cycles": lag_cycles(tone(stream), tone(output)),
        "gain_10k_db": 20 * np.log10(abs(tone(output)) / abs(tone(mic))),
        "mic_mvpp": 2e3 * abs(tone(mic)),
        "ones_share": float(np.mean(bits > 0)),
    }
    figures.update(loop_figures(waves, starts, falls, period, vdd))
    return figures


def figure_line(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if abs(value) < 0.01:
        return f"{name} = {value:.4e}"
    return f"{name} = {value:.4f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, default=390.625e-9)
    parser.add_argument("--clock-delay", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=320)
    parser.add_argument("--preamp-lead", type=float, default=PREAMP_LEAD)
    parser.add_argument("--file", default="converter_waves.txt")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = read_waves(os.path.join(folder, arguments.file))
        figures = measure(waves, arguments.period, arguments.clock_delay, arguments.cycles, vdd, arguments.preamp_lead)
    except (KeyError, ValueError) as error:
        print(f"converter_post: SIGNOFF_VDD missing or bad ({error})", file=sys.stderr)
        return 1
    except WaveError as error:
        print(f"converter_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
