"""Preamp THD post script."""
import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "preamp_thd_post.py")
FS = 2.56e6
PERIOD = 1 / FS


def columns(time, vdiff, clock, vin=None):
    if vin is None:
        vin = 0.05 * np.sin(2 * np.pi * 1e3 * time)
    return np.column_stack([time, vdiff, time, clock, time, vin])


def write_case(folder, harmonics, amplitude=0.28, stop=1.5e-3, drift=0.0):
    # Sample the waveform finely around PH1E edges with a square PH1E
    time = np.arange(0, stop, PERIOD / 8)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.49, 1.8, 0.0)
    vdiff = amplitude * np.sin(2 * np.pi * 1e3 * time)
    for order, level_dbc in harmonics.items():
        vdiff += amplitude * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * 1e3 * order * time + 0.3)
    vin = 0.05 * np.sin(2 * np.pi * 1e3 * time) + 0.002 + drift * time
    np.savetxt(os.path.join(folder, "preamp_thd.txt"), columns(time, vdiff, clock, vin))


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figure(result, name="thd_dbc"):
    for line in result.stdout.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError("no %s printed" % name)


@pytest.mark.parametrize("levels, expected", [
    ({2: -60.0, 3: -80.0}, -59.957),
    ({2: -80.0, 3: -60.0}, -59.957),
    ({3: -70.0}, -70.0),
    ({5: -74.0}, -74.0),
])
def test_known_harmonics(tmp_path, levels, expected):
    write_case(tmp_path, levels)
    result = run(tmp_path)
    assert result.returncode == 0
    assert abs(figure(result) - expected) < 0.5


def test_sixth_harmonic_ignored(tmp_path):
    write_case(tmp_path, {6: -40.0, 3: -90.0})
    result = run(tmp_path)
    assert result.returncode == 0
    assert figure(result) < -85


def test_samples_on_falling_edge(tmp_path):
    # Add a large third harmonic only early in the PH1E-high half, which a rising-edge sampler would catch
    time = np.arange(0, 1.5e-3, PERIOD / 64)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.49, 1.8, 0.0)
    vdiff = 0.28 * np.sin(2 * np.pi * 1e3 * time)
    vdiff += np.where(phase < 0.3, 0.028 * np.sin(2 * np.pi * 3e3 * time), 0.0)
    np.savetxt(tmp_path / "preamp_thd.txt", columns(time, vdiff, clock))
    result = run(tmp_path)
    assert result.returncode == 0
    assert figure(result) < -80


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "preamp_thd.txt").write_text("time vdiff\n1.0 nan\nabc def\n")
    result = run(tmp_path)
    assert result.returncode != 0


def test_short_record_fails(tmp_path):
    write_case(tmp_path, {3: -70.0}, stop=0.8e-3)
    result = run(tmp_path)
    assert result.returncode != 0


def test_input_drift_is_not_distortion(tmp_path):
    print("a -80 dBc third harmonic on a slow 20 mV drift")
    time = np.arange(0, 1.5e-3, PERIOD / 8)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.49, 1.8, 0.0)
    vdiff = 0.28 * np.sin(2 * np.pi * 1e3 * time) + 0.28e-4 * np.sin(2 * np.pi * 3e3 * time)
    vdiff += 0.02 * time / 1.5e-3
    np.savetxt(tmp_path / "preamp_thd.txt", columns(time, vdiff, clock))
    result = run(tmp_path)
    assert result.returncode == 0
    assert abs(figure(result) + 80) < 0.5


@pytest.mark.parametrize("drift", [2.0, -2.0, 0.35, -35.0])
def test_input_drift_slope(tmp_path, drift):
    print("a %g V/s ramp under a 50 mV tone at the input" % drift)
    write_case(tmp_path, {3: -70.0}, drift=drift)
    result = run(tmp_path)
    assert result.returncode == 0
    assert abs(figure(result, "drift_v_per_s") - drift) < 0.01 * abs(drift)
    assert abs(figure(result) + 70) < 0.5


def test_tone_alone_has_no_drift(tmp_path):
    # A plain line fit over one cycle of a 50 mV tone would read about -95 V/s
    print("a 50 mV tone with no drift")
    write_case(tmp_path, {3: -70.0}, stop=1.25e-3)
    result = run(tmp_path)
    assert result.returncode == 0
    assert abs(figure(result, "drift_v_per_s")) < 1e-3


def test_missing_input_column_fails(tmp_path):
    print("a file without the vin column")
    time = np.arange(0, 1.5e-3, PERIOD / 8)
    clock = np.where((time % PERIOD) / PERIOD < 0.49, 1.8, 0.0)
    vdiff = 0.28 * np.sin(2 * np.pi * 1e3 * time)
    np.savetxt(tmp_path / "preamp_thd.txt", np.column_stack([time, vdiff, time, clock]))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "drift_v_per_s" not in result.stdout
    assert "thd_dbc" not in result.stdout
