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


GAINS = dict(converter_post.DESIGN)
STROBE_DELAY = 7e-9
LEAD = 3e-9


def loop_states(inputs, gains, start):
    """Held states and bits of the delaying loop, cycle by cycle."""
    int1, int2 = start
    states = np.empty((len(inputs), 3))
    for n, vin in enumerate(inputs):
        bit = 1.0 if int2 >= 0 else -1.0
        states[n] = int1, int2, bit
        int1, int2 = (int1 + gains["int1_vin"] * vin + gains["int1_bit"] * bit + gains["int1_int2"] * int2,
                      int2 + gains["int2_int1"] * int1 + gains["int2_bit"] * bit)
    return states


def ideal_waves(preamp_scale=1.0, start=(0.0, 0.0), phase=0.3, invert=False, driver_lag=6e-9,
                gains=GAINS, flips=()):
    """Waveforms of an ideal loop: states change in PH2, bits put out after each sampling edge."""
    starts = DELAY + PERIOD * np.arange(CYCLES)
    falls = starts + PERIOD / 2
    inputs = AMPLITUDE * np.sin(2 * np.pi * 1e4 * (falls - LEAD) + phase)
    states = loop_states(inputs, gains, start)
    bits = -states[:, 2] if invert else states[:, 2]
    time = np.arange(0, DELAY + PERIOD * (CYCLES + 1), 0.5e-9)

    # Driver output after each sampling edge
    index = np.clip(np.searchsorted(falls + driver_lag, time) - 1, 0, CYCLES - 1)
    level = np.where(np.searchsorted(falls + driver_lag, time) == 0, -1.0, bits[index])

    # Integrators step in mid-PH2, Y follows each strobe
    cycle = np.clip(np.searchsorted(starts - PERIOD / 4, time) - 1, 0, CYCLES - 1)
    decided = np.clip(np.searchsorted(starts + STROBE_DELAY + 2e-9, time) - 1, 0, CYCLES - 1)
    y = np.where(states[decided, 2] > 0, 1.0, 0.0)
    for k in flips:
        y[decided == k] = 1 - y[decided == k]
    into = np.mod(time - DELAY, PERIOD)
    cmp = np.clip((into - STROBE_DELAY) / 1e-9 + 0.5, 0, 1) * np.clip((PERIOD / 2 - 2e-9 - into) / 1e-9, 0, 1)
    output = preamp_scale * AMPLITUDE * np.sin(2 * np.pi * 1e4 * time + phase)
    return {
        "time": time,
        "dout": VDD / 2 * (1 + level),
        "outp": 0.9 + output / 2,
        "outn": 0.9 - output / 2,
        "mic": 0.05 * np.sin(2 * np.pi * 1e4 * time + phase),
        "int1p": 0.9 + states[cycle, 0] / 2,
        "int1n": 0.9 - states[cycle, 0] / 2,
        "int2p": 0.9 + states[cycle, 1] / 2,
        "int2n": 0.9 - states[cycle, 1] / 2,
        "y": VDD * y,
        "cmp": VDD * cmp,
    }, states


def measure(waves):
    if isinstance(waves, tuple):
        waves = waves[0]
    return converter_post.measure(waves, PERIOD, DELAY, CYCLES, VDD, LEAD)


def test_ideal_loop_reads_zero_error():
    print("ideal loop at -3.05 dBFS")
    figures = measure(ideal_waves())
    assert figures["err_db"] == pytest.approx(0, abs=0.05)
    assert figures["mic_mvpp"] == pytest.approx(100, rel=0.01)
    # The ideal loop lags 3.19 cycles with int2's DAC at 1.1 Cs2, inside the converter_lag window
    assert 0 <= figures["lag_cycles"] <= 4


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
    write(tmp_path, ideal_waves()[0])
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
    write(tmp_path, ideal_waves()[0], header="time dout outp")
    assert run_script(tmp_path).returncode != 0
    header = " ".join(converter_post.COLUMNS)
    (tmp_path / "converter_waves.txt").write_text(header + "\n1 2 3 x 5 6 7 8 9 10 11\n")
    assert run_script(tmp_path).returncode != 0


def test_short_run_fails(tmp_path):
    print("a run that stops early")
    waves = ideal_waves()[0]
    keep = waves["time"] < 60e-6
    write(tmp_path, {name: values[keep] for name, values in waves.items()})
    assert run_script(tmp_path).returncode != 0


def test_fit_reads_design_coefficients():
    print("fit on the ideal loop")
    figures = measure(ideal_waves())
    for name, value in converter_post.DESIGN.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name
    assert figures["wrong_decisions"] == 0
    assert figures["int1_fit_rms_mv"] < 1e-3


def test_fit_sees_halved_second_integrator():
    print("int2 at half its gain")
    gains = dict(GAINS, int2_int1=0.125, int2_bit=-0.05)
    figures = measure(ideal_waves(gains=gains))
    assert figures["int2_int1"] == pytest.approx(0.125, rel=1e-3)
    assert figures["int2_bit"] == pytest.approx(-0.05, rel=1e-3)
    assert figures["int1_vin"] == pytest.approx(0.5, rel=1e-3)


def test_fit_sees_resonator_sign():
    print("resonator of the wrong sign")
    gains = dict(GAINS, int1_int2=2.5e-3)
    assert measure(ideal_waves(gains=gains))["int1_int2"] == pytest.approx(2.5e-3, rel=1e-2)


def test_known_wrong_decisions():
    print("four bits flipped against clear int2 values, one against a tiny one")
    _, states = ideal_waves()
    first = CYCLES - converter_post.RECORD
    clear = [k for k in range(first, CYCLES) if abs(states[k, 1]) > 5e-3]
    tiny = [k for k in range(first, CYCLES) if abs(states[k, 1]) < converter_post.RESOLUTION]
    figures = measure(ideal_waves(flips=clear[10:14] + tiny[:1])[0])
    assert figures["wrong_decisions"] == 4
    assert figures["close_decisions"] == len(tiny)


def test_inverted_comparator_counts_every_clear_cycle():
    print("Y of the wrong sign")
    waves, states = ideal_waves()
    waves["y"] = VDD - waves["y"]
    figures = measure(waves)
    record = states[-converter_post.RECORD:, 1]
    assert figures["wrong_decisions"] == np.count_nonzero(np.abs(record) >= converter_post.RESOLUTION)
    assert figures["int1_bit"] > 0


def test_missing_strobe_fails(tmp_path):
    print("CMP stays low for one cycle")
    waves = ideal_waves()[0]
    cycle = np.floor((waves["time"] - DELAY) / PERIOD)
    waves["cmp"][cycle == CYCLES - 20] = 0
    write(tmp_path, waves)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "strobe" in result.stderr


def test_bit_changed_after_the_driver_counts():
    print("Y flips at the end of PH1 in one cycle, so the DAC uses the other bit")
    waves, states = ideal_waves()
    first = CYCLES - converter_post.RECORD
    cycle = [k for k in range(first, CYCLES) if abs(states[k, 1]) > 5e-3][20]
    start = DELAY + PERIOD * cycle
    late = (waves["time"] > start + PERIOD / 2 + 5e-9) & (waves["time"] < start + PERIOD)
    waves["y"][late] = VDD - waves["y"][late]
    assert measure(waves)["wrong_decisions"] == 1
