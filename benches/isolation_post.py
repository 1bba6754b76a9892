#!/usr/bin/env python3
"""Isolation bench figures."""
import os
import sys

import numpy as np

CI_OVER_CS = 2.0
SETTLE_V = 1e-3
SETTLE_HOLD = 20e-9
READ_BEFORE_EDGE = 3e-9
SKIP_CYCLES = 1
EDGE_BAND = 0.05
FLOOR_LIMIT_UV = 3.0
COLUMNS = ("ph1e", "dout", "vdd", "vss", "o1p", "o1n", "dp", "dn", "xoutdrv.phd")


class BenchError(Exception):
    pass


def load(path):
    """Read one wrdata file into a dict of arrays keyed by net name."""
    if not os.path.isfile(path):
        raise BenchError("missing %s" % path)
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError("unreadable %s: %s" % (path, error))
    names = [name.lower().replace("v(", "").replace(")", "") for name in header]
    if not names or names[0] != "time" or data.shape[0] < 10 or data.shape[1] != len(names):
        raise BenchError("garbled %s" % path)
    waves = {name: data[:, index] for index, name in enumerate(names)}
    for name in COLUMNS:
        if name not in waves:
            raise BenchError("%s lacks %s" % (path, name))
    if not np.all(np.isfinite(data)) or np.any(np.diff(waves["time"]) < 0):
        raise BenchError("garbled %s" % path)
    return waves


def crossings(time, wave, level, direction):
    """Times where wave crosses level; direction +1 rising, -1 falling, 0 both."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in index:
        rising = above[i + 1]
        if direction > 0 and not rising or direction < 0 and rising:
            continue
        fraction = (level - wave[i]) / (wave[i + 1] - wave[i])
        result.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(result)


def logic_edges(time, wave, level, band):
    """Times where wave crosses level on its way from one side of level +/- band to the other.

    The pad's own LC rings on a slow output ramp, so the die node can cross the middle more than
    once within one transition. Such wiggles count once, at the first crossing; a swing that
    reaches across the band and back counts as two edges.
    """
    middle = crossings(time, wave, level, 0)
    side = np.where(wave > level + band, 1, np.where(wave < level - band, -1, 0))
    outside = np.nonzero(side)[0]
    turns = np.nonzero(side[outside[1:]] != side[outside[:-1]])[0]
    result = []
    for turn in turns:
        left, right = time[outside[turn]], time[outside[turn + 1]]
        inside = middle[(middle >= left) & (middle <= right)]
        result.append(inside[0])
    return np.array(result)


def edge_delays(sampling, driver):
    """Delay of each driver edge from its nearest falling sampling edge (negative if it leads)."""
    if len(sampling) == 0 or len(driver) == 0:
        raise BenchError("no sampling or driver edges")
    nearest = [sampling[np.argmin(np.abs(sampling - edge))] for edge in driver]
    return np.asarray(driver) - np.asarray(nearest)


def settle_margins(time, deviation, sampling, driver, limit=SETTLE_V, hold=SETTLE_HOLD):
    """For each driver edge, time from the settled rails to the next sampling edge.

    The rails count as settled from the first time after the edge at which they stay within
    limit of the quiet run for hold. Later excursions at clock edges are left out, because
    the driver's static level alone shifts those by a little.
    """
    margins = []
    for edge in driver:
        following = sampling[sampling > edge]
        if len(following) == 0:
            continue
        inside = time >= edge
        times, over = time[inside], deviation[inside] > limit
        settled = None
        for index in np.nonzero(np.concatenate([[True], over[:-1]]) & ~over)[0]:
            start = times[index]
            stop = np.searchsorted(times, start + hold)
            if stop < len(times) and not np.any(over[index:stop + 1]):
                settled = start
                break
        if settled is None:
            raise BenchError("rails never settle after the driver edge at %.1f ns" % (edge * 1e9))
        margins.append(following[0] - settled)
    if not margins:
        raise BenchError("no driver edge with a following sampling edge")
    return np.array(margins)


def single_edges(edges, sampling, period, name):
    """Fail where a cycle holds more than one edge of a net."""
    for start in sampling:
        count = np.count_nonzero((edges >= start) & (edges < start + period))
        if count > 1:
            raise BenchError("%s has %d edges in the cycle after %.1f ns" % (name, count, start * 1e9))


def clock_edges(run, sampling, period, level):
    """The flop's clock must rise exactly once in each cycle, in the half after the sampling edge."""
    rises = crossings(run["time"], run["xoutdrv.phd"], level, 1)
    for start in sampling:
        inside = np.count_nonzero((rises >= start) & (rises < start + 0.5 * period))
        if inside != 1:
            raise BenchError("PHD rises %d times after the sampling edge at %.1f ns" % (inside, start * 1e9))
    late = rises[rises >= sampling[0]]
    if len(late) != len(sampling):
        raise BenchError("PHD rises %d times for %d sampling edges" % (len(late), len(sampling)))
    return len(late)


def sampled(run, times, name):
    return np.interp(times, run["time"], run[name])


def cycle_steps(run, read_times):
    """Change of int1's differential output over each cycle, read late in PH1."""
    output = sampled(run, read_times, "o1p") - sampled(run, read_times, "o1n")
    return np.diff(output)


def dac_bits(run, times, level):
    return np.concatenate([sampled(run, times, "dp") > level, sampled(run, times, "dn") > level])


def figures(toggle, quiet, floor):
    """Edge delay, settle margin, charge difference and floor from the three runs."""
    level = 0.5 * np.median(toggle["vdd"] - toggle["vss"])
    sampling = crossings(toggle["time"], toggle["ph1e"], level, -1)
    driver = logic_edges(toggle["time"], toggle["dout"], level, EDGE_BAND * 2 * level)
    if len(sampling) < SKIP_CYCLES + 3:
        raise BenchError("too few sampling edges (%d)" % len(sampling))

    # Skip output movement during the supply ramp, before the clock runs
    period = np.median(np.diff(sampling))
    driver = driver[driver > sampling[0] - 0.5 * period]
    delays = edge_delays(sampling, driver)
    single_edges(driver, sampling, period, "DOUT")
    clock_rises = clock_edges(toggle, sampling, period, level)

    # The flop may start in either state, so the quiet driver can still settle in the first cycle
    held = crossings(quiet["time"], quiet["dout"], level, 0)
    if np.any(held > sampling[SKIP_CYCLES] - 0.5 * period):
        raise BenchError("DOUT moves in the quiet run")

    deviation = np.maximum(
        np.abs(toggle["vdd"] - np.interp(toggle["time"], quiet["time"], quiet["vdd"])),
        np.abs(toggle["vss"] - np.interp(toggle["time"], quiet["time"], quiet["vss"])))
    margins = settle_margins(toggle["time"], deviation, sampling, driver)

    read_times = sampling[SKIP_CYCLES:] - READ_BEFORE_EDGE
    dac_times = sampling[SKIP_CYCLES:-1] + 0.25 * period
    reference = dac_bits(toggle, dac_times, level)
    for name, run in (("quiet", quiet), ("floor", floor)):
        if not np.array_equal(dac_bits(run, dac_times, level), reference):
            raise BenchError("DAC sequence of the %s run differs from the toggling run" % name)

    steps = cycle_steps(toggle, read_times)
    charge = CI_OVER_CS * np.max(np.abs(steps - cycle_steps(quiet, read_times))) * 1e6
    numerical = CI_OVER_CS * np.max(np.abs(cycle_steps(quiet, read_times) - cycle_steps(floor, read_times))) * 1e6
    return {
        "edge_delay_ns": np.min(delays) * 1e9,
        "settle_margin_ns": np.min(margins) * 1e9,
        "charge_diff_uv": charge,
        "floor_uv": numerical,
        "driver_edges": len(driver),
        "clock_edges": clock_rises,
        "compared_cycles": len(steps),
    }


def injected_charge():
    """Charge the deck put into the floor run (SIGNOFF_INJECT_CHARGE, in C), or 0."""
    text = os.environ.get("SIGNOFF_INJECT_CHARGE", "0")
    try:
        charge = float(text)
    except ValueError:
        raise BenchError("unreadable SIGNOFF_INJECT_CHARGE %r" % text)
    if not np.isfinite(charge) or charge < 0:
        raise BenchError("bad SIGNOFF_INJECT_CHARGE %r" % text)
    return charge


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print("isolation_post: reading toggling, quiet and floor runs in %s" % folder)
    try:
        charge = injected_charge()
        runs = [load(os.path.join(folder, "isolation_%s.txt" % name)) for name in ("toggle", "quiet", "floor")]
        result = figures(*runs)
    except BenchError as error:
        print("isolation_post: %s" % error)
        return 1

    # A scale check reads the injected charge where the floor would be
    if charge > 0:
        print("isolation_post: %.3g C injected into the floor run" % charge)
        print("scale_uv = %.6g" % result["floor_uv"])
        return 0
    for name, value in result.items():
        print("%s = %.6g" % (name, value))
    if result["floor_uv"] > FLOOR_LIMIT_UV:
        print("isolation_post: numerical floor %.3g uV exceeds %.1f uV" % (result["floor_uv"], FLOOR_LIMIT_UV))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
