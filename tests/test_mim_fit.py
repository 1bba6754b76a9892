# MIM fit script tests
import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "mim_fit.py")
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import mim_fit  # noqa: E402

CARD = {"camimc": 2.0e-15, "cpmimc": 0.19e-15, "m3_dw": -0.025e-6, "tol_m3": 0.0}
SIZES = [(4, 4), (11, 11), (20, 20), (5, 20), (2.08, 2.08)]


def kit(root, camimc="2.00e-15", drop=None):
    """Write a small stand-in for the kit's card and tech file."""
    ngspice = root / "sky130A" / "libs.tech" / "ngspice"
    (ngspice / "r+c").mkdir(parents=True)
    lines = [f"+ camimc=  {camimc}  ; Units: farad/micrometer^2", "+ cpmimc = 0.19e-15 ; Units: farad/micrometer"]
    lines = [line for line in lines if drop is None or drop not in line]
    (ngspice / "r+c" / "res_typical__cap_typical__lin.spice").write_text(".param\n" + "\n".join(lines) + "\n")
    (ngspice / "r+c" / "res_typical__cap_typical.spice").write_text(".param\n+ tol_m3 = 0.0\n")
    (ngspice / "sky130_fd_pr__model__r+c.model.spice").write_text(".param\n+ m3_dw = -0.025u\n")
    magic = root / "sky130A" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    (magic / "sky130A.tech").write_text(
        " defaultoverlap     allm4 metal4 allm3 metal3 84.03\n"
        " defaultsideoverlap allm4 metal4 allm3 metal3 70.52\n"
        " defaultoverlap     allm4 metal4 allm3 metal3 57.6\n")
    return root


def netlist(w, l, cover, across, extra=(), reverse=False):
    """Write one extracted unit with a given capacitance across its plates, in fF."""
    name = f"mim_{str(w).replace('.', 'p')}_{str(l).replace('.', 'p')}_{cover}"
    nets = "BOT TOP" if reverse else "TOP BOT"
    lines = [f"* {name}, extracted by Magic", f".subckt {name} TOP BOT",
             f"X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l={l} w={w}",
             f"Cw0 {nets} {across * 1e-15:.6e}", "Cw1 BOT untied_substrate 4e-15"]
    lines += list(extra)
    lines.append(f".ends {name}")
    return name, "\n".join(lines) + "\n"


def units(folder, area, perimeter, constant, sizes=SIZES, cover=100, **options):
    """Write a set of units whose wiring follows given terms on the card's plate sides."""
    folder.mkdir(exist_ok=True)
    for w, l in sizes:
        wc, lc = w - 0.025, l - 0.025
        name, text = netlist(w, l, cover, area * wc * lc + perimeter * 2 * (wc + lc) + constant, **options)
        (folder / f"{name}.spice").write_text(text)
    return folder


def run(folder, pdk):
    return subprocess.run([sys.executable, SCRIPT, str(folder), "--pdk", str(pdk)], capture_output=True, text=True)


def test_card_value():
    print("card: an 11 um unit at typical is 249.242 fF, a 2.08 um one 10.01 fF")
    assert mim_fit.card_value(CARD, 11, 11) * 1e15 == pytest.approx(249.242, abs=1e-3)
    assert mim_fit.card_value(CARD, 2.08, 2.08) * 1e15 == pytest.approx(10.0078, abs=1e-3)


def test_numbers():
    print("numbers: plain, scaled and garbled")
    assert mim_fit.number("1.13661e-14", "x") == pytest.approx(1.13661e-14)
    assert mim_fit.number("1.30325f", "x") == pytest.approx(1.30325e-15)
    assert mim_fit.number("-0.025u", "x") == pytest.approx(-0.025e-6)
    with pytest.raises(mim_fit.InputError):
        mim_fit.number("1.3.2f", "x")


def test_known_terms(tmp_path):
    print("fit: wiring of 0.084 fF/um2 and 0.03 fF/um comes back on top of the card")
    pdk = kit(tmp_path / "pdk")
    result = run(units(tmp_path / "ext", 0.084, 0.03, 0.0), pdk)
    assert result.returncode == 0, result.stderr
    assert "| Area (fF/um2) | 2.0000 | 2.0840 | 0.0840 | 0.0840 |" in result.stdout
    assert "| Perimeter (fF/um) | 0.1900 | 0.2200 | 0.0300 | 0.0705 |" in result.stdout
    assert "| Constant (fF) | 0 | 0.000 | 0.000 | |" in result.stdout
    assert "Area term +4.20% and perimeter term +15.8% against the card" in result.stdout
    assert "| mim_11_11_100 | 11 | 11 | 100 | 249.24 |" in result.stdout


def test_node_order_and_other_nets(tmp_path):
    print("fit: a capacitor written BOT to TOP counts, one to another net does not")
    pdk = kit(tmp_path / "pdk")
    folder = units(tmp_path / "ext", 0.0, 0.05, 0.2, reverse=True, extra=["Cx TOP VSS 5e-15", "Cy VSS BOT 3e-15"])
    result = run(folder, pdk)
    assert result.returncode == 0, result.stderr
    assert "| Area (fF/um2) | 2.0000 | 2.0000 | 0.0000 |" in result.stdout
    assert "| Perimeter (fF/um) | 0.1900 | 0.2400 | 0.0500 |" in result.stdout
    assert "| Constant (fF) | 0 | 0.200 | 0.200 | |" in result.stdout


def test_partial_cover_is_listed_not_fitted(tmp_path):
    print("fit: a unit at 30% contact cover is listed and left out of the fit")
    pdk = kit(tmp_path / "pdk")
    folder = units(tmp_path / "ext", 0.084, 0.0, 0.0)
    name, text = netlist(11, 11, 30, 99.0)
    (folder / f"{name}.spice").write_text(text)
    result = run(folder, pdk)
    assert result.returncode == 0, result.stderr
    assert "| mim_11_11_30 | 11 | 11 | 30 | 249.24 | 99.000 |" in result.stdout
    assert "Fit over 5 cells with full contact cover" in result.stdout
    assert "| Area (fF/um2) | 2.0000 | 2.0840 | 0.0840 |" in result.stdout


def test_missing_folder_fails(tmp_path):
    print("input: a folder that does not exist, and one without netlists")
    pdk = kit(tmp_path / "pdk")
    result = run(tmp_path / "nowhere", pdk)
    assert result.returncode == 2
    assert "no extracted netlists" in result.stderr
    (tmp_path / "empty").mkdir()
    assert run(tmp_path / "empty", pdk).returncode == 2


def test_missing_card_fails(tmp_path):
    print("input: a card without its area term, and no kit at all")
    folder = units(tmp_path / "ext", 0.084, 0.03, 0.0)
    result = run(folder, kit(tmp_path / "pdk", drop="camimc"))
    assert result.returncode == 2
    assert "no camimc" in result.stderr
    assert run(folder, tmp_path / "nokit").returncode == 2


@pytest.mark.parametrize("fault", ["value", "two devices", "no subckt", "no size", "name", "sides"])
def test_garbled_netlist_fails(tmp_path, fault):
    print(f"input: a garbled netlist ({fault})")
    pdk = kit(tmp_path / "pdk")
    folder = units(tmp_path / "ext", 0.084, 0.03, 0.0)
    name, text = netlist(8, 8, 100, 1.0)
    if fault == "value":
        text = text.replace("Cw0 TOP BOT 1.000000e-15", "Cw0 TOP BOT one")
    elif fault == "two devices":
        text = text.replace(".ends", "X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=8 w=8\n.ends")
    elif fault == "no subckt":
        text = text.replace(".subckt", "*.subckt")
    elif fault == "no size":
        text = text.replace(" l=8 w=8", "")
    elif fault == "name":
        text = text.replace(f".subckt {name}", ".subckt mim_8_8")
    else:
        text = text.replace(f".subckt {name}", ".subckt mim_9_8_100")
    (folder / f"{name}.spice").write_text(text)
    result = run(folder, pdk)
    assert result.returncode == 2, result.stdout
    assert result.stderr.strip()


def test_too_few_sizes_fails(tmp_path):
    print("input: two sizes cannot separate area, perimeter and constant")
    pdk = kit(tmp_path / "pdk")
    result = run(units(tmp_path / "ext", 0.084, 0.03, 0.0, sizes=[(4, 4), (11, 11)]), pdk)
    assert result.returncode == 2
    assert "at least three different sizes" in result.stderr


def test_cell_groups(tmp_path):
    print("cell: sixteen units and one small capacitor, with wiring across each group")
    pdk = kit(tmp_path / "pdk")
    lines = [".subckt int1_sc VSS"]
    lines += [f"X{index} SUMP OUTP sky130_fd_pr__cap_mim_m3_1 l=11 w=11" for index in range(16)]
    lines += ["X16 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11",
              "X17 rtp rbp sky130_fd_pr__cap_mim_m3_1 l=2.08 w=2.08",
              "C0 SUMP OUTP 150e-15", "C1 OUTP SUMP 50e-15", "C2 rbp rtp 1.0f", "C3 rtp VSS 2e-15", ".ends"]
    path = tmp_path / "int1_sc.spice"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, SCRIPT, "--cell", str(path), "--pdk", str(pdk)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "| SUMP | OUTP | 16 x 11 by 11 um | 3987.88 | 200.000 | 5.02% |" in result.stdout
    assert "| rtp | rbp | 1 x 2.08 by 2.08 um | 10.01 | 1.000 | 9.99% |" in result.stdout
    assert "VSS | VSS" not in result.stdout


def test_cell_without_capacitors_fails(tmp_path):
    print("cell: a netlist without MIM devices, and one that is missing")
    pdk = kit(tmp_path / "pdk")
    path = tmp_path / "ota.spice"
    path.write_text(".subckt ota A B\nC0 A B 1e-15\n.ends\n")
    for target in (path, tmp_path / "nothing.spice"):
        result = subprocess.run([sys.executable, SCRIPT, "--cell", str(target), "--pdk", str(pdk)],
                                capture_output=True, text=True)
        assert result.returncode == 2
        assert result.stderr.strip()
