"""Parameter extraction of the model bench"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import extract  # noqa: E402

CELLS = os.path.join(HERE, "cases", "model", "cells.spice")
UNIT = {(11.0, 11.0): 250e-15, (11.55, 11.55): 275e-15}


def cells_text():
    with open(CELLS) as handle:
        return handle.read()


def test_plate_capacitances():
    caps = extract.plate_capacitances(cells_text(), UNIT)
    expected = {"cs1": 515e-15, "ci1": 780e-15, "cs2": 250e-15, "cd2": 275e-15, "ci2": 750e-15}
    for name, value in expected.items():
        print(f"{name}: {caps[name] * 1e15:.2f} fF, expected {value * 1e15:.2f} fF")
        assert caps[name] == pytest.approx(value, rel=1e-9)


def test_tee():
    print("P side: Ca 260, Cb 250, Cc 500 fF, 10 fF to VSS, 5 fF to RMN twice, 1 fF from RTP to RBP")
    print("N side: Ca 250, Cb 250, Cc 500 fF, 10 fF to VSS, 5 fF to RMP twice")
    caps = extract.plate_capacitances(cells_text(), UNIT)
    cr_p, cr_n = 260 * 250 / 1030 + 1, 250 * 250 / 1020
    load_p, load_n = 250 * 780 / 1030, 250 * 770 / 1020
    print(f"cr: {caps['cr'] * 1e15:.4f} fF, cr_load: {caps['cr_load'] * 1e15:.4f} fF")
    assert caps["cr"] == pytest.approx((cr_p + cr_n) / 2 * 1e-15, rel=1e-9)
    assert caps["cr_load"] == pytest.approx((load_p + load_n) / 2 * 1e-15, rel=1e-9)


def test_tee_without_shunt_arm_fails():
    print("int1_sc with no Cc on the P side")
    text = "\n".join(line for line in cells_text().splitlines() if not line.startswith(("X15 ", "X16 ")))
    with pytest.raises(extract.ExtractError, match="vcmi"):
        extract.plate_capacitances(text, UNIT)


def test_views_and_sizes():
    text = cells_text()
    assert extract.cell_views(text) == {"int1_sc": "extracted layout", "int2_sc": "schematic"}
    assert extract.mim_sizes(text) == [(11.0, 11.0), (11.55, 11.55)]


def test_missing_cell_fails():
    text = cells_text().split("* int2_sc")[0]
    with pytest.raises(extract.ExtractError):
        extract.plate_capacitances(text, UNIT)


def test_missing_capacitor_fails():
    text = "\n".join(line for line in cells_text().splitlines() if not line.startswith(("X3 ", "X4 ")))
    with pytest.raises(extract.ExtractError):
        extract.plate_capacitances(text, UNIT)


def test_missing_dac_capacitor_fails():
    print("int2_sc without its DAC capacitor on the P side")
    text = "\n".join(line for line in cells_text().splitlines() if not line.startswith("XCDP1 "))
    with pytest.raises(extract.ExtractError, match="tdp"):
        extract.plate_capacitances(text, UNIT)


@pytest.mark.parametrize("line", ["X3 tp bp sky130_fd_pr__cap_mim_m3_1 l=11",
                                  "X3 tp bp sky130_fd_pr__cap_mim_m3_1 l=11 w=eleven",
                                  "X3 tp bp sky130_fd_pr__cap_mim_m3_1 l=11 w 11"])
def test_garbled_mim_fails(line):
    text = cells_text().replace("X3 tp bp sky130_fd_pr__cap_mim_m3_1 l=11 w=11", line)
    with pytest.raises(extract.ExtractError):
        extract.plate_capacitances(text, UNIT)


def test_figures():
    text = "junk\nvn_uvrms = 5.054774e+00\ndac_level = 4.000000e-01\n"
    assert extract.figures(text, ["vn_uvrms", "dac_level"]) == {"vn_uvrms": 5.054774, "dac_level": 0.4}


@pytest.mark.parametrize("text", ["vn_uvrms = 5.0\n", "vn_uvrms = 5.0\ndac_level = nan\n",
                                  "vn_uvrms = 5.0\ndac_level = abc\n",
                                  "vn_uvrms = 5.0\nvn_uvrms = 5.0\ndac_level = 0.4\n"])
def test_figures_missing_or_garbled(text):
    with pytest.raises(extract.ExtractError):
        extract.figures(text, ["vn_uvrms", "dac_level"])


def test_amplifier_noise_fit():
    frequency = np.logspace(np.log10(20), np.log10(20e3), 121)
    white, flicker = extract.fit_amplifier_noise(frequency, 8e-16 + 1.2e-12 / frequency)
    assert white == pytest.approx(8e-16, rel=1e-3)
    assert flicker == pytest.approx(1.2e-12, rel=1e-3)


def test_amplifier_noise_fit_rejects_bad_spectrum():
    with pytest.raises(extract.ExtractError):
        extract.fit_amplifier_noise([20, 200, 2000, 20000], [1e-15, 0, 1e-15, 1e-15])


def test_junction_noise_fit():
    frequency = np.logspace(np.log10(20), np.log10(20e3), 121)
    value = extract.fit_junction_noise(frequency, 2e-11 / frequency ** 2)
    assert value == pytest.approx(2e-11, rel=1e-3)


@pytest.mark.parametrize("k2, k3", [(-0.02, -0.5), (0.02, 0.5), (0.04, -0.25)])
def test_harmonic_coefficients(k2, k3):
    amplitude, gain = 0.05, 5.6
    angle = 2 * np.pi * np.arange(2560) / 2560
    x = amplitude * np.sin(angle + 0.7)
    samples = gain * (x + k2 * x ** 2 + k3 * x ** 3) + 1e-3 * np.arange(2560) / 2560
    found2, found3 = extract.harmonic_coefficients(samples, 1, amplitude)
    print(f"k2 {found2:.5f} of {k2}, k3 {found3:.5f} of {k3}")
    assert found2 == pytest.approx(k2, rel=0.02)
    assert found3 == pytest.approx(k3, rel=0.02)


def test_harmonic_coefficients_need_a_fundamental():
    with pytest.raises(extract.ExtractError):
        extract.harmonic_coefficients(np.zeros(2560), 1, 0.05)


def test_pole_frequency():
    frequency = np.logspace(2, 7, 101)
    gain = 5.6 / (1 + 1j * frequency / 300e3)
    assert extract.pole_frequency(frequency, gain) == pytest.approx(300e3, rel=0.01)


def test_pole_frequency_without_pole_fails():
    frequency = np.logspace(2, 7, 101)
    with pytest.raises(extract.ExtractError):
        extract.pole_frequency(frequency, np.full(len(frequency), 5.6))


def comparator(inputs, offset, hysteresis):
    """Decisions of a comparator whose threshold moves against its last decision."""
    decisions, last = [], 0
    for value in inputs:
        threshold = offset + (-0.5 if last else 0.5) * hysteresis
        last = int(value >= threshold)
        decisions.append(last)
    return decisions


@pytest.mark.parametrize("offset, hysteresis", [(0.35e-3, 0.2e-3), (-0.35e-3, 0.2e-3), (0.0, 0.0)])
def test_thresholds(offset, hysteresis):
    inputs = extract.staircase()
    found = extract.thresholds(inputs, comparator(inputs, offset, hysteresis))
    print(f"offset {found[0] * 1e6:.1f} uV, hysteresis {found[1] * 1e6:.1f} uV")
    assert found[0] == pytest.approx(offset, abs=0.05e-3)
    assert found[1] == pytest.approx(hysteresis, abs=0.1e-3)


def test_thresholds_outside_staircase_fail():
    inputs = extract.staircase()
    with pytest.raises(extract.ExtractError):
        extract.thresholds(inputs, comparator(inputs, 5e-3, 0.0))


def test_thresholds_flipping_twice_fail():
    inputs = extract.staircase()
    decisions = comparator(inputs, 0.0, 0.0)
    decisions[extract.STAIR_LEVELS - 1] = 0
    with pytest.raises(extract.ExtractError):
        extract.thresholds(inputs, decisions)


def test_thresholds_need_every_cycle():
    inputs = extract.staircase()
    with pytest.raises(extract.ExtractError):
        extract.thresholds(inputs, comparator(inputs, 0.0, 0.0)[:-1])


def test_comparator_decisions():
    text = "x\ndecision 0 -5.000000e-02 0\ndecision 1.000000e+00 1e-4 1.000000e+00\n"
    assert extract.comparator_decisions(text) == ([-0.05, 1e-4], [0, 1])


@pytest.mark.parametrize("text", ["", "decision 1 0.1 1\n", "decision 0 0.1\n", "decision 0 x 1\n"])
def test_comparator_decisions_garbled(text):
    with pytest.raises(extract.ExtractError):
        extract.comparator_decisions(text)


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    extract.write_params(path, {"cs1_ci1": 0.5022, "dac_level_v": 0.4}, "a test")
    assert path.read_text().splitlines()[0].startswith("# Generated by a test")
    assert extract.read_params(path) == {"cs1_ci1": 0.5022, "dac_level_v": 0.4}


@pytest.mark.parametrize("text", ["cs1_ci1\n", "cs1_ci1 half\n", "cs1_ci1 0.5 1\n"])
def test_params_garbled(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(extract.ExtractError):
        extract.read_params(path)


def test_compose_needs_each_edit():
    with pytest.raises(extract.ExtractError):
        extract.compose("comparator_small", "", "header.spice", "cells.spice", edits=[(r"^Vnothing .*$", "")])


def test_compose_replaces_the_staircase():
    inputs = extract.staircase()
    deck = extract.compose("comparator_small", ".control\n.endc\n", "header.spice", "cells.spice",
                           edits=[(r"^Vdiff diff 0 pwl\((?s:.*?)\)\n", extract.stair_source(inputs) + "\n")])
    assert "695.313n" not in deck
    assert deck.count("Vdiff diff 0 pwl(") == 1
    assert deck.splitlines()[1] == ".include header.spice"
    assert math.isclose(float(deck.split("Vdiff diff 0 pwl(0 ")[1].split()[0]), inputs[0])


def test_sampled_tone(tmp_path):
    # 1.5 ms of a 1 kHz tone with PH1E falling once a period
    period = 1 / 2.56e6
    time = np.arange(0, 1.5e-3, period / 8)
    clock = np.where((time % period) / period < 0.49, 1.8, 0.0)
    vdiff = 0.28 * np.sin(2 * np.pi * 1e3 * time)
    path = tmp_path / "preamp_thd.txt"
    np.savetxt(path, np.column_stack([time, vdiff, time, clock, time, 0 * time]))
    samples, cycles = extract.sampled_tone(str(path))
    assert cycles == 1
    assert len(samples) == 2560
    assert np.max(samples) == pytest.approx(0.28, rel=1e-3)


def test_sampled_tone_garbled(tmp_path):
    path = tmp_path / "preamp_thd.txt"
    path.write_text("0 1 0\n1 2 x\n")
    with pytest.raises(extract.ExtractError):
        extract.sampled_tone(str(path))
    with pytest.raises(extract.ExtractError):
        extract.sampled_tone(str(tmp_path / "none.txt"))


def test_views_with_a_title_line_between():
    print("the sign-off writes a title line between the view's line and the subcircuit")
    text = ("* The cells of bench converter\n* ota, extracted by the project\n* ota\n.subckt ota a b\n"
            "C1 a b 1f\n.ends ota\n* g1\n.subckt g1 a b\nR1 a b 1k\n.ends g1\n")
    assert extract.cell_views(text) == {"ota": "extracted layout", "g1": "schematic"}
    swapped = ("* g1\n.subckt g1 a b\nR1 a b 1k\n.ends g1\n* ota, extracted by the project\n* ota\n"
               ".subckt ota a b\nC1 a b 1f\n.ends ota\n")
    assert extract.cell_views(swapped) == {"g1": "schematic", "ota": "extracted layout"}


def fake_ngspice(tmp_path, monkeypatch, body):
    """An ngspice on PATH that runs the given shell lines on the deck in $2."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_started_run_returns_its_output(tmp_path, monkeypatch):
    print("a run started in the background gives its output once finished, and its deck and log stay")
    fake_ngspice(tmp_path, monkeypatch, 'sleep 0.2; echo "gain = 5.5"; cat "$2" | head -1')
    run = extract.Started("block", "* deck of block\n.end\n", str(tmp_path))
    output = run.finish()
    assert "gain = 5.5" in output and "* deck of block" in output
    assert (tmp_path / "block.sp").read_text().startswith("* deck of block")
    assert (tmp_path / "block.log").read_text() == output
    assert extract.figures(output, ["gain"]) == {"gain": 5.5}


def test_started_run_fails_on_exit_code_and_error_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "all well"; exit 3')
    with pytest.raises(extract.ExtractError, match="exited with 3"):
        extract.Started("block", "* deck\n", str(tmp_path)).finish()
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small'\n")
    with pytest.raises(extract.ExtractError, match="Timestep too small"):
        extract.run_ngspice("block", "* deck\n", str(tmp_path))


def test_started_run_stops_at_its_time_out(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 30")
    run = extract.Started("block", "* deck\n", str(tmp_path))
    with pytest.raises(subprocess.TimeoutExpired):
        run.finish(timeout=0.5)
    assert run.process.poll() is not None
