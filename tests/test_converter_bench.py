"""Converter command bench: stimulus, model stream and agreement"""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import converter  # noqa: E402
import converter_post  # noqa: E402
import extract  # noqa: E402
import loop  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "converter.py")
CASES = os.path.join(HERE, "cases", "converter")
IDEAL = os.path.join(HERE, "cases", "model", "params.txt")
PERIOD = 390.625e-9
LEVEL_DBFS = -3.05


def deck():
    return extract.compose("converter", None, "header.spice", "cells.spice")


def timing():
    return converter.stimulus(deck())


def ideal_stream(level_dbfs, onset=27.67, cycles=320):
    """Decisions of the designed loop on a 10 kHz tone that starts at a given step."""
    steps = np.arange(cycles)
    amplitude = loop.FULL_SCALE * 10 ** (level_dbfs / 20)
    inputs = np.where(steps >= onset, amplitude * np.sin(2 * np.pi * 1e4 * (steps - onset) * PERIOD), 0.0)
    return loop.modulate(inputs, cr_ci1=2.5e-3, cd2_ci2=0.275)


def test_stimulus_of_the_deck():
    print("the converter deck's clock and tone")
    found = timing()
    assert found["period"] == pytest.approx(PERIOD)
    assert found["clock_delay"] == pytest.approx(3e-6)
    assert found["cycles"] == 320
    assert found["source_amplitude"] == pytest.approx(0.1795)
    assert found["frequency"] == pytest.approx(1e4)
    assert found["onset"] == pytest.approx(14e-6)


@pytest.mark.parametrize("edit", [
    (".param source_amplitude = 179.5m", "* amplitude removed"),
    (".param cycles = 320", ".param cycles = 200"),
    (".param period = 390.625n", ".param period = 390.625n\n.param period = 400n"),
    ("sin(0 {source_amplitude} 10k 14u)", "pulse(0 {source_amplitude} 14u)"),
    ("sin(0 {source_amplitude} 10k 14u)", "sin(0 {source_amplitude} ten 14u)"),
    ("sin(0 {source_amplitude} 10k 14u)", "sin(0 {source_amplitude} 12k 14u)"),
])
def test_garbled_stimulus_fails(edit):
    print(f"deck edited: {edit[0]!r} -> {edit[1]!r}")
    text = deck()
    assert edit[0] in text
    with pytest.raises(converter.BenchError):
        converter.stimulus(text.replace(edit[0], edit[1]))


def test_model_onset():
    print("tone at 14 us, clock from 3 us, preamp sampled 3 ns before the fall of CLK")
    assert converter.model_onset(timing()) == pytest.approx((14e-6 - 3e-6 - PERIOD / 2 + 3e-9) / PERIOD)
    assert converter.model_onset(timing()) == pytest.approx(27.6677, abs=1e-3)


def test_stream_is_read_one_cycle_late():
    print("a bit decided in a cycle is on DOUT at the next rise of CLK")
    decisions = np.where(np.arange(300) % 3 == 0, 1.0, -1.0)
    stream = converter.as_read(decisions)
    assert len(stream) == 300
    assert stream[0] == -1.0
    assert np.array_equal(stream[1:], decisions[:-1])


@pytest.mark.parametrize("decisions", [np.ones(100), np.where(np.arange(300) % 2, 1.0, 0.0), np.ones((300, 2))])
def test_short_or_garbled_stream_fails(decisions):
    print(f"stream of shape {np.shape(decisions)}")
    with pytest.raises(converter.BenchError):
        converter.as_read(decisions)


def test_level_of_the_designed_loop():
    print(f"designed loop at {LEVEL_DBFS} dBFS and 6.02 dB under it")
    level = converter.level_dbfs(converter.as_read(ideal_stream(LEVEL_DBFS)))
    half = converter.level_dbfs(converter.as_read(ideal_stream(LEVEL_DBFS - 20 * math.log10(2))))
    print(f"read {level:.3f} and {half:.3f} dBFS")
    assert level == pytest.approx(LEVEL_DBFS, abs=0.1)
    assert half == pytest.approx(LEVEL_DBFS - 6.02, abs=0.1)


def test_level_of_an_idle_stream_fails():
    print("an idle tone of period 2 holds no 10 kHz")
    with pytest.raises(converter.BenchError):
        converter.level_dbfs(np.where(np.arange(320) % 2, 1.0, -1.0))


def test_agreement_sign():
    print("a model 0.5 dB above the transistors reads +0.5 dB, and the other way round")
    assert converter.model_err_db(-2.55, -3.05) == pytest.approx(0.5)
    assert converter.model_err_db(-3.55, -3.05) == pytest.approx(-0.5)


def test_preamp_gain_at_its_pole():
    print("model preamp of 5.62 V/V with its pole at the tone")
    params = {"preamp_gain": 5.62, "preamp_pole_hz": 1e4, "sample_rate_hz": 2.56e6}
    assert converter.preamp_gain_db(params, 1e4) == pytest.approx(20 * math.log10(5.62) - 3.01, abs=0.05)
    params["preamp_pole_hz"] = 1e9
    assert converter.preamp_gain_db(params, 1e4) == pytest.approx(20 * math.log10(5.62), abs=1e-3)


def test_printed_figures_of_the_transient():
    print("figures that the deck prints, read from an ngspice log")
    with open(os.path.join(CASES, "transient.log")) as handle:
        found = extract.figures(handle.read(), converter.PRINTED)
    assert found == {"tran_points": 231223.0, "idd_ua": pytest.approx(542.4237112),
                     "int1_peak_mv": pytest.approx(342.504702), "int2_peak_mv": pytest.approx(120.205)}


def test_measures_of_the_transient():
    print("meas results of the deck, read from an ngspice log")
    with open(os.path.join(CASES, "transient.log")) as handle:
        found = converter.measures(handle.read(), converter.MEASURED)
    assert found == {"idd_avg": pytest.approx(-5.424237112e-4), "peak_o1p": pytest.approx(0.171252351),
                     "peak_o1n": pytest.approx(0.1690183224), "peak_o2p": pytest.approx(0.0601025),
                     "peak_o2n": pytest.approx(0.059302)}


@pytest.mark.parametrize("edit", [("peak_o2n            =", "* peak_o2n ="),
                                  ("=  1.690183224e-01 at", "=  0.16x at"),
                                  ("=  -5.424237112e-04 from", "=  nan from")])
def test_missing_or_garbled_measure_fails(edit):
    print(f"log edited: {edit[0]!r} -> {edit[1]!r}")
    with open(os.path.join(CASES, "transient.log")) as handle:
        text = handle.read()
    assert edit[0] in text
    with pytest.raises(converter.BenchError):
        converter.measures(text.replace(edit[0], edit[1]), converter.MEASURED)


@pytest.mark.parametrize("name", ["transient_no_idd.log", "transient_nan.log"])
def test_missing_or_garbled_figure_fails(name):
    print(f"log {name}")
    with open(os.path.join(CASES, name)) as handle:
        with pytest.raises(extract.ExtractError):
            extract.figures(handle.read(), converter.PRINTED)


def test_fails_outside_signoff():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


def test_fails_on_a_missing_netlist(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
               SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "err_db" not in result.stdout
    assert not os.path.exists(tmp_path / "converter.sp")


def test_model_on_the_converter_input(tmp_path):
    print("the model in Icarus, ideal loop, tone from step 27.67 and from past the run")
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    params = extract.read_params(IDEAL)
    model = bench.Model(str(tmp_path))
    amplitude = params["dac_level_v"] * 10 ** (LEVEL_DBFS / 20) / params["preamp_gain"]
    stream = model.run(params, "tone", amplitude, 1e4, cycles=320, settle=0, onset=27.67)
    level = converter.level_dbfs(converter.as_read(stream))
    print(f"read {level:.3f} dBFS")
    assert level == pytest.approx(LEVEL_DBFS, abs=0.1)

    # The designed loop in Python on the same input makes the same bits
    assert np.array_equal(stream, ideal_stream(LEVEL_DBFS, onset=27.67))

    # A tone that starts after the run leaves the idle pattern alone
    idle = model.run(params, "late", amplitude, 1e4, cycles=320, settle=0, onset=400)
    line = abs(converter_post.tone(converter_post.sinc3(converter.as_read(idle))))
    print(f"idle stream's 10 kHz line {line:.2e}")
    assert line < 10 ** (-40 / 20)
