# Mirror check script tests
import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "pair_caps.py")

INT1_PAIRS = [("SUMP", "SUMN"), ("OUTP", "OUTN"), ("bp", "bn"), ("tp", "tn"), ("rbp", "rbn"),
              ("rmp", "rmn"), ("rtp", "rtn"), ("VINP", "VINN"), ("RESP", "RESN"), ("VREFP", "VREFN")]
COMPARATOR_PAIRS = [("outp", "outn"), ("di1", "di2"), ("setb", "rstb"), ("Y", "YB"), ("INP", "INN"),
                    ("xgatep_a_113_47", "xgaten_a_113_47"), ("xset_a_113_47", "xrst_a_113_47")]
OTA_PAIRS = [("OUTP", "OUTN"), ("INP", "INN"), ("fp", "fn"), ("SENSEP", "SENSEN"), ("pcp", "pcn"),
             ("rap", "ran"), ("rbp", "rbn"), ("srp", "srn")]


def netlist(cell, pairs, extra=()):
    lines = [f"* {cell}, extracted", f".subckt {cell} VDD VSS"]
    for index, (p, n) in enumerate(pairs):
        lines.append(f"Cw{index}p {p} VSS 2e-15")
        lines.append(f"Cw{index}n VSS {n} 2e-15")
    lines += list(extra)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run(tmp_path, cell, text):
    path = tmp_path / f"{cell}.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_int1_balanced_pairs_pass(tmp_path):
    print("int1_sc: every pair with 2 fF to VSS on both sides")
    result = run(tmp_path, "int1_sc", netlist("int1_sc", INT1_PAIRS))
    assert result.returncode == 0
    assert "| SUMP-VSS | SUMN-VSS | 2.00 | 2.00 | +0.00 | yes |" in result.stdout
    assert "10 pairs, 0 outside 2% or 0.3 fF" in result.stdout
    assert "total" not in result.stdout


def test_int1_keeps_its_floor(tmp_path):
    print("int1_sc: 0.2 fF more from SUMN to VDD is within 0.3 fF")
    result = run(tmp_path, "int1_sc", netlist("int1_sc", INT1_PAIRS, ["Cx SUMN VDD 0.2e-15"]))
    assert result.returncode == 0
    print("int1_sc: 0.4 fF more is not")
    result = run(tmp_path, "int1_sc", netlist("int1_sc", INT1_PAIRS, ["Cx SUMN VDD 0.4e-15"]))
    assert result.returncode == 1
    assert "| SUMP-VDD | SUMN-VDD | 0.00 | 0.40 | +0.40 | NO |" in result.stdout


def test_comparator_lists_totals(tmp_path):
    print("comparator: every pair with 2 fF to VSS on both sides")
    result = run(tmp_path, "comparator", netlist("comparator", COMPARATOR_PAIRS))
    assert result.returncode == 0
    assert "| outp-total | outn-total | 2.00 | 2.00 | +0.00 | yes |" in result.stdout
    assert "14 pairs, 0 outside 3% or 0.05 fF" in result.stdout


def test_comparator_unequal_pair_fails_in_both_orders(tmp_path):
    for net in ("Y", "YB"):
        print(f"comparator: 0.1 fF more from {net} to CMP")
        result = run(tmp_path, "comparator", netlist("comparator", COMPARATOR_PAIRS, [f"Cx CMP {net} 0.1e-15"]))
        assert result.returncode == 1
        assert "2 outside 3% or 0.05 fF" in result.stdout


def test_comparator_cross_pair_is_mirrored(tmp_path):
    print("comparator: outp to YB against outn to Y")
    extra = ["Cx1 outp YB 0.2e-15", "Cx2 Y outn 0.2e-15"]
    result = run(tmp_path, "comparator", netlist("comparator", COMPARATOR_PAIRS, extra))
    assert result.returncode == 0
    assert "| outp-YB | outn-Y | 0.20 | 0.20 | +0.00 | yes |" in result.stdout


def test_ota_totals_and_floor(tmp_path):
    print("ota: balanced pairs pass, 0.4 fF more from INN to VSS fails in both orders")
    result = run(tmp_path, "ota", netlist("ota", OTA_PAIRS))
    assert result.returncode == 0
    assert "| INP-total | INN-total | 2.00 | 2.00 |" in result.stdout
    for net in ("INP", "INN"):
        result = run(tmp_path, "ota", netlist("ota", OTA_PAIRS, [f"Cx {net} VSS 0.4e-15"]))
        assert result.returncode == 1


def test_ota_degeneration_pair(tmp_path):
    print("ota: a fold net coupled to its own sink's source on one side only fails in both orders")
    for p, n in (("fp", "srp"), ("fn", "srn")):
        result = run(tmp_path, "ota", netlist("ota", OTA_PAIRS, [f"Cx {p} {n} 1e-15"]))
        assert result.returncode == 1
    result = run(tmp_path, "ota", netlist("ota", OTA_PAIRS, ["Cx fp srp 1e-15", "Cy fn srn 1e-15"]))
    assert result.returncode == 0
    assert "| fp-srp | fn-srn | 1.00 | 1.00 | +0.00 | yes |" in result.stdout


def test_unknown_cell_fails(tmp_path):
    print("a cell without a mirror map")
    result = run(tmp_path, "outdrv", netlist("outdrv", [("OUTP", "OUTN")]))
    assert result.returncode != 0
    assert "no mirror map for cell outdrv" in result.stderr
