#!/usr/bin/env python3
"""Results table for the README from a sign-off run"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# What each bench simulates, as the datasheet marks it
SOURCES = {
    "converter": "extracted core, schematic preamp",
    "converter.model_err_db": "model against extracted core, schematic preamp",
    "startup": "extracted core, schematic preamp",
    "isolation": "extracted core, schematic preamp",
    "comparator_check": "extracted",
    "outdrv_check": "extracted",
    "preamp_ac": "schematic, extracted int1_sc load",
    "preamp_noise": "schematic, extracted int1_sc load",
    "preamp_thd": "schematic",
    "preamp_offset": "schematic",
    "g1_headroom": "schematic",
    "g1_linearity": "schematic",
    "res_noise": "schematic",
    "stability": "schematic A1, extracted OTA",
    "model": "model",
    "decimator": "RTL in Icarus",
    "decimator_flow": "routed netlist",
}


def read_limits(paths):
    """Spec rows of the configurations, in their order, with their bounds and units."""
    rows = {}
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    if not rows:
        raise ValueError("no [[spec]] row in " + ", ".join(map(str, paths)))
    return rows


def read_pending(path):
    """Row names that the pending list holds open."""
    pending = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(None, 1)[0] if line.strip() else ""
        if key.count(":") == 2:
            pending.add(key.split(":")[2])
    return pending


def read_values(path):
    """Values of each row, keyed by where they were taken."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        for record in reader:
            value = float(record["value"])
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def number(value):
    """Four significant figures, without an exponent where the magnitude allows."""
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


def limit_text(spec):
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = "recorded"
    return f"{text} {unit}".strip()


def within(spec, value):
    """Whether one figure lies inside the row's bounds."""
    low, high = spec.get("min"), spec.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def status_of(name, spec, values, pending):
    """Pending, met, or a row outside its bounds that gates nothing (stretch)."""
    if name in pending:
        return "pending"
    if name not in values:
        return "no figure"
    if all(within(spec, value) for _, value, _ in values[name]):
        return "met"
    # signoff prints a stretch row and gates nothing, so only this table can say it missed
    if spec.get("stretch"):
        return "not met (stretch)"
    return "missed"


def source_of(spec, sources):
    """What the row's figure or its bench simulates."""
    if spec["figure"] in sources:
        return sources[spec["figure"]]
    bench = spec["figure"].split(".")[0]
    if bench not in sources:
        raise ValueError(f"row {spec['name']}: no source is known for bench {bench}")
    return sources[bench]


def table(limits, values, pending, sources=SOURCES):
    """Markdown table, one line per row, one column per corner."""
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Other runs | Source | Netlist | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|---|"]
    for name, spec in limits.items():
        cells = {corner: [] for corner in CORNERS}
        other, netlists = [], set()
        for where, value, netlist in values.get(name, []):
            netlists.add(netlist)
            corner = where.split(",")[0].strip()
            if corner in cells and (where == corner or "3sigma" in where or "sigma" in where):
                cells[corner].append(number(value))
            else:
                other.append(f"{where}: {number(value)}")
        row = [", ".join(cells[corner]) for corner in CORNERS]
        status = status_of(name, spec, values, pending)
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(row)
                     + f" | {'; '.join(other)} | {source_of(spec, sources)} | {', '.join(sorted(netlists))} | {status} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("pending", help="the pending list")
    parser.add_argument("limits", nargs="+", help="configuration files with [[spec]] rows")
    args = parser.parse_args()
    print(f"reading {args.values}", file=sys.stderr)
    print(table(read_limits(args.limits), read_values(args.values), read_pending(args.pending)))


if __name__ == "__main__":
    main()
