#!/usr/bin/env python3
"""Phase margins from loop-gain files"""

import glob
import os
import re
import sys

import numpy as np

AMPLIFIERS = ("a1", "ota1", "ota2")
NAME = re.compile(r"^loop_(?P<amp>[a-z0-9]+)_(?P<mode>dm|cm)(?:_(?P<phase>ph[12]))?\.txt$")


class LoopError(Exception):
    pass


def read_loop(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"{path}: cannot read ({error})")
    if data.shape[0] < 10 or data.shape[1] < 3:
        raise LoopError(f"{path}: expected frequency, real, imaginary columns over 10 or more points")
    frequency = data[:, 0]
    gain = data[:, 1] + 1j * data[:, 2]
    if not np.all(np.isfinite(gain)) or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: non-finite gain or unsorted frequencies")
    return frequency, gain


def phase_margin(frequency, gain):
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # Reject a loop gain of the wrong sign or too small to close
    if abs(phase[0]) > 90:
        raise LoopError(f"low-frequency phase {phase[0]:.1f} deg: loop gain has the wrong sign")
    if magnitude[0] <= 1:
        raise LoopError("loop gain is below 1 at the lowest frequency")

    # Take every downward unity crossing, keep the worst
    margins = []
    for k in np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]:
        a, b = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
        share = a / (a - b)
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    if not margins:
        raise LoopError("loop gain never falls through 1")
    return min(margins)


def margins_in(folder):
    """Worst margin of each amplifier and mode, and the errors met on the way."""
    found = {}
    errors = []
    for path in sorted(glob.glob(os.path.join(folder, "loop_*.txt"))):
        name = os.path.basename(path)
        match = NAME.match(name)
        if not match:
            errors.append(f"{name}: unexpected file name")
            continue
        key = (match["amp"], match["mode"])
        try:
            loop = read_loop(path)
        except LoopError as error:
            errors.append(str(error))
            continue

        # A loop with no margin leaves its figure out, so that its row alone fails
        try:
            margin = phase_margin(*loop)
        except LoopError as error:
            print(f"{name}: no phase margin: {error}", file=sys.stderr)
            found[key] = None
            continue
        print(f"{name}: {margin:.2f} deg", file=sys.stderr)
        if key not in found or (found[key] is not None and margin < found[key]):
            found[key] = margin
    return found, errors


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    found, errors = margins_in(folder)
    for amp in AMPLIFIERS:
        for mode in ("dm", "cm"):
            if (amp, mode) not in found:
                errors.append(f"no loop-gain file for {amp}_{mode} in {folder}")
    if errors:
        for error in errors:
            print(f"stability_post: {error}", file=sys.stderr)
        return 1

    for amp in AMPLIFIERS:
        for mode, figure in (("dm", f"{amp}_pm_deg"), ("cm", f"{amp}_cm_pm_deg")):
            if found[(amp, mode)] is not None:
                print(f"{figure} = {found[(amp, mode)]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
