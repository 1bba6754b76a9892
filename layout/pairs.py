# OTA wiring capacitance by differential pair

import collections
import sys

PAIRS = [("OUTP", "OUTN"), ("INP", "INN"), ("fp", "fn"), ("SENSEP", "SENSEN"),
         ("pcp", "pcn"), ("rap", "ran"), ("rbp", "rbn")]
SHARED = ["VSS", "VDD", "PH1", "PH1B", "PH2", "PH2B", "cmc", "tail"]


def mismatch(p, n):
    return abs(p - n) > max(0.3, 0.03 * max(abs(p), abs(n)))


def main(path):
    # Sum the wiring capacitors of the extracted netlist, in fF
    cap = collections.defaultdict(float)
    for line in open(path):
        if line.startswith("C"):
            _, a, b, value = line.split()[:4]
            cap[a, b] += float(value) * 1e15
            cap[b, a] += float(value) * 1e15
    total = collections.defaultdict(float)
    for (a, _), value in cap.items():
        total[a] += value

    # Print each pair's total, its part to the shared nets and to each other
    failed = 0
    print(f"{'pair':16} {'part':6} {'P':>7} {'N':>7}")
    for p, n in PAIRS:
        rows = [("total", total[p], total[n])]
        rows += [(net, cap[p, net], cap[n, net]) for net in SHARED]
        rows.append(("mutual", cap[p, n], cap[n, p]))
        for part, cp, cn in rows:
            flag = "MISMATCH" if mismatch(cp, cn) else ""
            failed += bool(flag)
            print(f"{p + '/' + n:16} {part:6} {cp:7.3f} {cn:7.3f} {flag}")
    print(f"{failed} parts out of tolerance")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/ext/ota.spice"))
