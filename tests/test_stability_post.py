"""Tests of the phase-margin script"""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stability_post  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "stability_post.py")


def two_pole(gain_dc, pole1, pole2, frequency):
    s = 1j * frequency
    return gain_dc / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(gain_dc, pole1, pole2):
    grid = np.logspace(0, 12, 400001)
    magnitude = np.abs(two_pole(gain_dc, pole1, pole2, grid))
    crossing = grid[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))


def write(folder, name, frequency, gain):
    np.savetxt(os.path.join(folder, name), np.column_stack([frequency, gain.real, gain.imag]))


FREQUENCY = np.logspace(0, 10, 401)


def test_two_pole_margin_matches_closed_form():
    print("two-pole loop: 60 dB, poles at 1 kHz and 1 MHz")
    gain = two_pole(1000, 1e3, 1e6, FREQUENCY)
    margin = stability_post.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(exact_margin(1000, 1e3, 1e6), abs=0.5)
    assert 40 < margin < 60


def test_doubled_gain_reads_lower_margin():
    print("doubling the loop gain must lower the margin by several degrees")
    low = stability_post.phase_margin(FREQUENCY, two_pole(1000, 1e3, 1e6, FREQUENCY))
    high = stability_post.phase_margin(FREQUENCY, two_pole(2000, 1e3, 1e6, FREQUENCY))
    assert low - high > 5


def test_wrong_sign_fails():
    print("a negated loop gain must be refused")
    with pytest.raises(stability_post.LoopError):
        stability_post.phase_margin(FREQUENCY, -two_pole(1000, 1e3, 1e7, FREQUENCY))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)


def write_all(folder, ota1_phases):
    for amp in ("a1", "ota2"):
        for mode in ("dm", "cm"):
            write(folder, f"loop_{amp}_{mode}.txt", FREQUENCY, two_pole(1000, 1e3, 1e7, FREQUENCY))
    for phase, pole2 in ota1_phases:
        for mode in ("dm", "cm"):
            write(folder, f"loop_ota1_{mode}_{phase}.txt", FREQUENCY, two_pole(1000, 1e3, pole2, FREQUENCY))


@pytest.mark.parametrize("order", [("ph1", "ph2"), ("ph2", "ph1")])
def test_worst_phase_is_kept_in_both_orders(tmp_path, order):
    print(f"worse margin in {order[0]}")
    write_all(tmp_path, [(order[0], 3e6), (order[1], 3e7)])
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ota1_pm_deg"]) == pytest.approx(exact_margin(1000, 1e3, 3e6), abs=0.5)
    assert float(figures["ota1_cm_pm_deg"]) == pytest.approx(exact_margin(1000, 1e3, 3e6), abs=0.5)


def test_missing_file_fails(tmp_path):
    print("no ota2 files")
    write_all(tmp_path, [("ph1", 1e7)])
    for mode in ("dm", "cm"):
        os.remove(tmp_path / f"loop_ota2_{mode}.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ota2" in result.stderr


def test_garbled_file_fails(tmp_path):
    print("a file of text")
    write_all(tmp_path, [("ph1", 1e7)])
    (tmp_path / "loop_a1_cm.txt").write_text("frequency real imaginary\nnot numbers here\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_loop_without_margin_leaves_its_figure_out(tmp_path):
    print("a1 common-mode loop of the wrong sign")
    write_all(tmp_path, [("ph1", 1e7)])
    write(tmp_path, "loop_a1_cm.txt", FREQUENCY, -two_pole(1000, 1e3, 1e6, FREQUENCY))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert "a1_cm_pm_deg" not in figures
    assert "a1_pm_deg" in figures
    assert "wrong sign" in result.stderr
