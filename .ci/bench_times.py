#!/usr/bin/env python3
"""Run time of each bench in a sign-off run"""

import argparse
import os
import sys
from pathlib import Path


def bench_times(spec_folder):
    """Seconds of each run, from its command file to the last write of its log, grouped by bench."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise FileNotFoundError(f"no sign-off spec folder at {spec_folder}")
    times = {}
    for command in sorted(spec_folder.glob("*/*/run.log.cmd")):
        log = command.with_name("run.log")
        if not log.is_file():
            raise FileNotFoundError(f"{command.parent} has no run.log")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{command.parent}: log older than its command")
        times.setdefault(command.parent.parent.name, []).append(seconds)
    if not times:
        raise FileNotFoundError(f"no bench runs under {spec_folder}")
    return times


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", nargs="?", default="build/signoff/mic_frontend/spec")
    arguments = parser.parse_args()
    try:
        times = bench_times(arguments.spec_folder)
    except (OSError, ValueError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':16s} {'runs':>5s} {'longest min':>12s} {'total min':>10s}")
    for bench, seconds in sorted(times.items(), key=lambda item: -max(item[1])):
        print(f"{bench:16s} {len(seconds):5d} {max(seconds) / 60:12.2f} {sum(seconds) / 60:10.2f}")
    print(f"{'all':16s} {sum(map(len, times.values())):5d} {'':12s} {sum(map(sum, times.values())) / 60:10.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
