# Mirror check of a cell's wiring capacitance

import sys
from collections import defaultdict

# Name each cell's P nets with their N partners in table order, and its tolerance
CELLS = {
    "int1_sc": {
        "pairs": [("SUMP", "SUMN"), ("OUTP", "OUTN"), ("bp", "bn"), ("tp", "tn"), ("rbp", "rbn"),
                  ("rmp", "rmn"), ("rtp", "rtn"), ("VINP", "VINN"), ("RESP", "RESN"), ("VREFP", "VREFN")],
        "share": 0.02, "floor": 0.3, "totals": False,
    },
    "ota": {
        "pairs": [("OUTP", "OUTN"), ("INP", "INN"), ("fp", "fn"), ("SENSEP", "SENSEN"), ("pcp", "pcn"),
                  ("rap", "ran"), ("rbp", "rbn"), ("srp", "srn")],
        "share": 0.03, "floor": 0.3, "totals": True,
    },
    "comparator": {
        "pairs": [("outp", "outn"), ("di1", "di2"), ("setb", "rstb"), ("Y", "YB"), ("INP", "INN"),
                  ("xgatep_a_113_47", "xgaten_a_113_47"), ("xset_a_113_47", "xrst_a_113_47")],
        "share": 0.03, "floor": 0.05, "totals": True,
    },
}


def read_caps(path):
    """Sum every capacitor of a flat netlist by its pair of nets, in fF, and name its cell."""
    caps = defaultdict(float)
    cell = None
    for line in open(path):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cell = fields[1]
        if len(fields) < 4 or fields[0][0] not in "Cc":
            continue
        a, b = fields[1], fields[2]
        if a != b:
            caps[frozenset((a, b))] += float(fields[3]) * 1e15
    return caps, cell


def main(path):
    print(f"pair_caps: reading {path}", file=sys.stderr)
    caps, cell = read_caps(path)
    if cell not in CELLS:
        print(f"pair_caps: no mirror map for cell {cell}", file=sys.stderr)
        return 2
    config = CELLS[cell]
    mirror = dict(config["pairs"])
    mirror.update({n: p for p, n in config["pairs"]})
    order = [p for p, _ in config["pairs"]]
    sided_p = set(order)

    def other(net):
        return mirror.get(net, net)

    def rank(net):
        return order.index(net) if net in order else len(order)

    # Collect each pair once, named from its P side, with its mirror
    rows = {}
    for pair in caps:
        mirrored = frozenset(other(net) for net in pair)
        if mirrored == pair:
            continue
        key = max(pair, mirrored, key=lambda nets: (len(nets & sided_p), sorted(nets)))
        rows[key] = (caps.get(key, 0.0), caps.get(frozenset(other(net) for net in key), 0.0))
    rows = sorted(rows.items(), key=lambda item: -max(item[1]))

    # Put each P net's total ahead of its parts
    if config["totals"]:
        totals = defaultdict(float)
        for pair, value in caps.items():
            for net in pair:
                totals[net] += value
        rows = [(frozenset((p, "total")), (totals[p], totals[n])) for p, n in config["pairs"]] + rows

    # Print the table and count the misses
    misses = 0
    print("| P pair | N pair | P (fF) | N (fF) | N - P (fF) | within |")
    print("|---|---|---|---|---|---|")
    for pair, (p, n) in rows:
        a, b = sorted(pair, key=lambda net: (net == "total", rank(net), net))
        limit = max(config["share"] * max(p, n), config["floor"])
        ok = abs(n - p) <= limit
        misses += not ok
        print(f"| {a}-{b} | {other(a)}-{other(b)} | {p:.2f} | {n:.2f} | {n - p:+.2f} | {'yes' if ok else 'NO'} |")
    print(f"{len(rows)} pairs, {misses} outside {config['share']:.0%} or {config['floor']} fF")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/ext/int1_sc.spice"))
