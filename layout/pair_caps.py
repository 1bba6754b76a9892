# int1_sc mirror check

import sys
from collections import defaultdict

# Name each side's nets with their partners, P side first in table order
MIRROR = {
    "SUMP": "SUMN", "OUTP": "OUTN", "tp": "tn", "bp": "bn", "rtp": "rtn",
    "rbp": "rbn", "VINP": "VINN", "RESP": "RESN", "VREFP": "VREFN",
}
MIRROR.update({n: p for p, n in MIRROR.items()})
ORDER = ["SUMP", "OUTP", "bp", "tp", "rbp", "rtp", "VINP", "RESP", "VREFP"]
SIDED_P = set(ORDER)


def other(net):
    return MIRROR.get(net, net)


def read_caps(path):
    """Sum every capacitor of a flat netlist by its pair of nets, in fF."""
    caps = defaultdict(float)
    for line in open(path):
        fields = line.split()
        if len(fields) < 4 or fields[0][0] not in "Cc":
            continue
        a, b = fields[1], fields[2]
        if a != b:
            caps[frozenset((a, b))] += float(fields[3]) * 1e15
    return caps


def rank(net):
    return ORDER.index(net) if net in ORDER else len(ORDER)


def main(path):
    print(f"pair_caps: reading {path}", file=sys.stderr)
    caps = read_caps(path)

    # Collect each pair once, named from its P side, with its mirror
    rows = {}
    for pair in caps:
        mirrored = frozenset(other(net) for net in pair)
        if mirrored == pair:
            continue
        key = max(pair, mirrored, key=lambda nets: (len(nets & SIDED_P), sorted(nets)))
        rows[key] = (caps.get(key, 0.0), caps.get(frozenset(other(net) for net in key), 0.0))

    # Print the table, largest first, and count the misses
    misses = 0
    print("| P pair | N pair | P (fF) | N (fF) | N - P (fF) | within |")
    print("|---|---|---|---|---|---|")
    for pair, (p, n) in sorted(rows.items(), key=lambda item: -max(item[1])):
        a, b = sorted(pair, key=lambda net: (rank(net), net))
        limit = max(0.02 * max(p, n), 0.3)
        ok = abs(n - p) <= limit
        misses += not ok
        print(f"| {a}-{b} | {other(a)}-{other(b)} | {p:.2f} | {n:.2f} | {n - p:+.2f} | {'yes' if ok else 'NO'} |")
    print(f"{len(rows)} pairs, {misses} outside 2% or 0.3 fF")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/ext/int1_sc.spice"))
