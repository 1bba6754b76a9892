# Pair capacitance script tests
import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "pairs.py")


def run(tmp_path, text):
    path = tmp_path / "ota.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def balanced():
    lines = ["* ota, extracted", ".subckt ota VDD VSS OUTP OUTN"]
    for index, (p, n) in enumerate([("OUTP", "OUTN"), ("INP", "INN"), ("fp", "fn"), ("SENSEP", "SENSEN"),
                                    ("pcp", "pcn"), ("rap", "ran"), ("rbp", "rbn")]):
        lines.append("Cw%dp %s VSS 2e-15" % (index, p))
        lines.append("Cw%dn VSS %s 2e-15" % (index, n))
    lines.append(".ends")
    return lines


def test_balanced_pairs_pass(tmp_path):
    print("every pair with 2 fF to VSS on both sides")
    result = run(tmp_path, "\n".join(balanced()) + "\n")
    assert result.returncode == 0
    assert "0 parts out of tolerance" in result.stdout
    assert "OUTP/OUTN        total    2.000   2.000" in result.stdout


def test_unequal_pair_fails_in_both_orders(tmp_path):
    for extra in ("OUTP", "OUTN"):
        print("1 fF more from %s to VDD" % extra)
        result = run(tmp_path, "\n".join(balanced() + ["Cx %s VDD 1e-15" % extra]) + "\n")
        assert result.returncode == 1
        assert "2 parts out of tolerance" in result.stdout


def test_missing_netlist_fails(tmp_path):
    print("no netlist")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode != 0


def test_garbled_capacitor_fails(tmp_path):
    print("a capacitor line without a value")
    result = run(tmp_path, "\n".join(balanced() + ["Cx OUTP VDD"]) + "\n")
    assert result.returncode != 0
