#!/usr/bin/env python3
"""Run time of each bench in a sign-off run"""

import argparse
import os
import sys
from pathlib import Path

# Printed by ngspice when a deck's control section has run to its end
END_MARK = "Simulation executed from .control section"


def bench_times(spec_folder):
    """Seconds of each run and whether ngspice ended it (None for a command), from its command file to the last write of its log."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise FileNotFoundError(f"no sign-off spec folder at {spec_folder}")
    times = {}
    # A deck writes run.log and a command bench command.log, each beside the command that started it
    commands = sorted(spec_folder.glob("*/*/run.log.cmd")) + sorted(spec_folder.glob("*/*/command.log.cmd"))
    for command in commands:
        log = command.with_suffix("")
        if not log.is_file():
            raise FileNotFoundError(f"{command.parent} has no {log.name}")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{command.parent}: log older than its command")
        # A command bench runs no ngspice of its own at the top, so its end can't be read from its log
        if "ngspice" in command.read_text(errors="replace"):
            finished = END_MARK in log.read_text(errors="replace")
        else:
            finished = None
        times.setdefault(command.parent.parent.name, []).append((seconds, finished))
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
    # Runs that ngspice did not end were stopped by the ceiling or failed, so their time is a lower bound
    print(f"{'bench':16s} {'runs':>5s} {'unfinished':>10s} {'longest min':>12s} {'total min':>10s}")
    # A command bench prints a dash, because its log does not say whether it ended
    rows = sorted(times.items(), key=lambda item: -max(seconds for seconds, _ in item[1]))
    for bench, runs in rows:
        seconds = [value for value, _ in runs]
        if any(finished is None for _, finished in runs):
            unfinished = "-"
        else:
            unfinished = str(sum(not finished for _, finished in runs))
        print(f"{bench:16s} {len(runs):5d} {unfinished:>10s} {max(seconds) / 60:12.2f} {sum(seconds) / 60:10.2f}")
    total = sum(value for runs in times.values() for value, _ in runs)
    print(f"{'all':16s} {sum(map(len, times.values())):5d} {'':10s} {'':12s} {total / 60:10.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
