#!/usr/bin/env python3
"""Preamp THD from the sampled differential output."""
import os
import sys

import numpy as np

FS = 2.56e6
F0 = 1e3
START = 0.25e-3
HARMONICS = range(2, 6)
FITTED = 31


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6 or not np.all(np.isfinite(data)):
        raise ValueError("expected columns time, vdiff, time, ph1e, time, vin in %s" % path)
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def sample_times(time, clock):
    # Take each falling edge of PH1E at half its high level
    level = 0.5 * np.max(clock)
    above = clock > level
    idx = np.nonzero(above[:-1] & ~above[1:])[0]
    frac = (clock[idx] - level) / (clock[idx] - clock[idx + 1])
    return time[idx] + frac * (time[idx + 1] - time[idx])


def fit(samples, cycles):
    # Fit offset, a linear drift and each harmonic together: the input's DC
    # settles over seconds through the zero-biased diodes, and a plain DFT
    # would read that drift as harmonics
    index = np.arange(len(samples))
    angle = 2 * np.pi * cycles * index / len(samples)
    columns = [np.ones(len(samples)), index / len(samples)]
    for order in range(1, FITTED + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    return np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]


def drift_v_per_s(samples, cycles):
    # The drift column runs from 0 to 1 over the window, which lasts cycles / F0
    return fit(samples, cycles)[1] * F0 / cycles


def thd_dbc(samples, cycles=1):
    weights = fit(samples, cycles)
    amplitude = np.hypot(weights[2::2], weights[3::2])
    if amplitude[0] <= 0:
        raise ValueError("no fundamental")
    harmonics = amplitude[[order - 1 for order in HARMONICS]]
    return 20 * np.log10(np.sqrt(np.sum(harmonics ** 2)) / amplitude[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "preamp_thd.txt")
    print("reading %s" % path)
    time, vdiff, clock, vin = load(path)
    edges = sample_times(time, clock)
    edges = edges[edges >= START]
    per_cycle = int(round(FS / F0))
    cycles = len(edges) // per_cycle
    if cycles < 1:
        raise ValueError("only %d samples after %.1f ms, need %d" % (len(edges), START * 1e3, per_cycle))
    edges = edges[:cycles * per_cycle]
    samples = np.interp(edges, time, vdiff)
    print("%d samples over %d cycles of 1 kHz" % (len(samples), cycles))
    print("thd_dbc = %.3f" % thd_dbc(samples, cycles))
    print("drift_v_per_s = %.4g" % drift_v_per_s(np.interp(edges, time, vin), cycles))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print("preamp_thd_post: %s" % error, file=sys.stderr)
        sys.exit(1)
