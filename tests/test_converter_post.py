"""Tests of the converter measurement"""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import converter_post  # noqa: E402
import loop  # noqa: E402

PERIOD = 390.625e-9
DELAY = 20e-9
CYCLES = 320
VDD = 1.8
AMPLITUDE = 0.4 * 10 ** (-3.05 / 20)
SCRIPT = os.path.join(HERE, "..", "benches", "converter_post.py")


def ideal_waves(preamp_scale=1.0, start=(0.0, 0.0), phase=0.3, invert=False, driver_lag=6e-9):
    """Waveforms of an ideal loop: bits put out after each sampling edge."""
    falls = DELAY + PERIOD * np.arange(CYCLES) + PERIOD / 2
    inputs = AMPLITUDE * np.sin(2 * np.pi * 1e4 * falls + phase)
    bits = loop.modulate(inputs, 2.5e-3, start=start)
    if invert:
        bits = -bits
    time = np.arange(0, DELAY + PERIOD * (CYCLES + 1), 0.5e-9)
    index = np.clip(np.searchsorted(falls + driver_lag, time) - 1, 0, CYCLES - 1)
    level = np.where(np.searchsorted(falls + driver_lag, time) == 0, -1.0, bits[index])
    output = preamp_scale * AMPLITUDE * np.sin(2 * np.pi * 1e4 * time + phase)
    return {
        "time": time,
        "dout": VDD / 2 * (1 + level),
        "outp": 0.9 + output / 2,
        "outn": 0.9 - output / 2,
        "mic": 0.05 * np.sin(2 * np.pi * 1e4 * time + phase),
    }


def measure(waves):
    return converter_post.measure(waves, PERIOD, DELAY, CYCLES, VDD, 3e-9)


def test_ideal_loop_reads_zero_error():
    print("ideal loop at -3.05 dBFS")
    figures = measure(ideal_waves())
    assert figures["err_db"] == pytest.approx(0, abs=0.05)
    assert figures["mic_mvpp"] == pytest.approx(100, rel=0.01)
    assert 0 <= figures["lag_cycles"] <= 3


def test_known_gain_errors():
    print("preamp samples 0.5 dB low, and halved")
    assert measure(ideal_waves(10 ** (-0.5 / 20)))["err_db"] == pytest.approx(0.5, abs=0.05)
    assert measure(ideal_waves(0.5))["err_db"] == pytest.approx(6.02, abs=0.05)


def test_spread_over_start_states():
    print("20 start states of the loop")
    rng = np.random.default_rng(11)
    errors = [measure(ideal_waves(start=(rng.uniform(-0.2, 0.2), rng.uniform(-0.1, 0.1)),
                                  phase=rng.uniform(0, 2 * np.pi)))["err_db"] for _ in range(20)]
    assert np.ptp(errors) < 0.02


def test_inverted_stream_shows_in_lag():
    print("an inverted driver moves the lag by half a record")
    lag = measure(ideal_waves(invert=True))["lag_cycles"]
    assert abs(lag) > 100


def write(folder, waves, header=" ".join(converter_post.COLUMNS)):
    path = os.path.join(folder, "converter_waves.txt")
    with open(path, "w") as stream:
        stream.write(header + "\n")
        np.savetxt(stream, np.column_stack([waves[name] for name in converter_post.COLUMNS]))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, SCRIPT, "--clock-delay", str(DELAY)],
                          capture_output=True, text=True, env=env)


def test_script_prints_figures(tmp_path):
    print("script on a written file")
    write(tmp_path, ideal_waves())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["err_db"]) == pytest.approx(0, abs=0.05)


def test_missing_file_fails(tmp_path):
    print("no waveform file")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    print("wrong columns, then text in the data")
    write(tmp_path, ideal_waves(), header="time dout outp")
    assert run_script(tmp_path).returncode != 0
    (tmp_path / "converter_waves.txt").write_text("time dout outp outn mic\n1 2 3 x 5\n")
    assert run_script(tmp_path).returncode != 0


def test_short_run_fails(tmp_path):
    print("a run that stops early")
    waves = ideal_waves()
    keep = waves["time"] < 60e-6
    write(tmp_path, {name: values[keep] for name, values in waves.items()})
    assert run_script(tmp_path).returncode != 0
