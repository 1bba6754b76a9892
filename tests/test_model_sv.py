"""Real-number model in Icarus against the loop's difference equations"""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import extract  # noqa: E402
import loop  # noqa: E402
import spectrum  # noqa: E402

SOURCES = [os.path.join(ROOT, "model", "mic_frontend_model.sv"), os.path.join(ROOT, "model", "model_tb.sv")]
IDEAL = os.path.join(HERE, "cases", "model", "params.txt")
LENGTH = 2 ** 16
BIN = 29
FREQUENCY = BIN * 2.56e6 / LENGTH


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("model")
    params = folder / "params.txt"
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", f'-DMODEL_PARAMS="{params}"', "-o", str(binary)] + SOURCES, check=True)
    return folder, params, binary


def run(model, values, amplitude, cycles=LENGTH, settle=0, extra_lines=""):
    folder, params, binary = model
    extract.write_params(params, values, "a model test")
    if extra_lines:
        with open(params, "a") as handle:
            handle.write(extra_lines)
    bits = folder / "bits.txt"
    if bits.exists():
        bits.unlink()
    result = subprocess.run(["vvp", "-n", str(binary), f"+amplitude={amplitude}", f"+frequency={FREQUENCY}",
                             f"+cycles={cycles}", f"+settle={settle}", f"+out={bits}"],
                            capture_output=True, text=True, timeout=120)
    return result, bits


def ideal():
    return extract.read_params(IDEAL)


def dac2_ratio(values):
    return values["cd2_ci2"] / values["cs2_ci2"]


def mic_amplitude(level_dbfs, values):
    return values["dac_level_v"] * 10 ** (level_dbfs / 20) / values["preamp_gain"]


def test_ideal_model_follows_the_loop(model):
    values = ideal()
    amplitude = mic_amplitude(-6, values)
    result, bits = run(model, values, amplitude, cycles=4096)
    assert result.returncode == 0, result.stdout + result.stderr
    got = spectrum.read_bits(bits)
    time = np.arange(4096) / 2.56e6
    expected = loop.modulate(values["preamp_gain"] * amplitude * np.sin(2 * np.pi * FREQUENCY * time),
                             cr_ci1=values["cr_ci1"], cd2_ci2=values["cd2_ci2"])
    differ = np.nonzero(got != expected)[0]
    print(f"{len(differ)} of 4096 bits differ")
    assert len(differ) == 0

    # The DAC on Cs2 would give other bits, so the model reads cd2_ci2
    plain = loop.modulate(values["preamp_gain"] * amplitude * np.sin(2 * np.pi * FREQUENCY * time),
                          cr_ci1=values["cr_ci1"])
    assert np.count_nonzero(got != plain) > 100


def test_ideal_sqnr_matches_the_loop(model):
    values = ideal()
    result, bits = run(model, values, mic_amplitude(-4, values))
    assert result.returncode == 0
    _, snr, level = spectrum.tone_figures(spectrum.read_bits(bits), BIN)
    reference = loop.sqnr(-4, values["cr_ci1"], LENGTH, dac2_ratio=dac2_ratio(values))
    print(f"model {snr:.2f} dB at {level:.2f} dBFS, loop {reference:.2f} dB")
    assert level == pytest.approx(-4, abs=0.1)
    assert snr == pytest.approx(reference, abs=1.0)


@pytest.mark.parametrize("name, value, expected_uv", [
    # 1 mV per sample at the modulator input is 125 uV in band
    ("int1_noise_v2", 1e-6, 125.0),
    # White density at MIC that gives 125 uV in band after the gain of 5.62
    ("preamp_white_v2_hz", (125e-6 / 5.62) ** 2 / 19961, 125.0),
])
def test_noise_sources_at_their_size(model, name, value, expected_uv):
    values = dict(ideal(), noise_on=1.0)
    values[name] = value
    result, bits = run(model, values, mic_amplitude(-6, values), settle=1024)
    assert result.returncode == 0
    _, snr, _ = spectrum.tone_figures(spectrum.read_bits(bits), BIN)
    reference = loop.sqnr(-6, values["cr_ci1"], LENGTH, dac2_ratio=dac2_ratio(values))
    quantization = 0.2 / math.sqrt(2) / 10 ** (reference / 20)
    expected = 20 * math.log10(0.2 / math.sqrt(2) / math.hypot(expected_uv * 1e-6, quantization))
    print(f"{name}: SNR {snr:.2f} dB, expected {expected:.2f} dB")
    assert snr == pytest.approx(expected, abs=1.0)


def periodogram(stream):
    window = np.hanning(len(stream))
    return np.abs(np.fft.rfft((stream - stream.mean()) * window)) ** 2


def test_flicker_density_against_white(model):
    # Both densities go through the same gain, so their ratio in the stream is K / (f S)
    white = 1e-13
    flicker = 2e-10
    spectra = []
    for name, value in (("preamp_white_v2_hz", white), ("preamp_flicker_v2", flicker)):
        values = dict(ideal(), noise_on=1.0)
        values[name] = value
        result, bits = run(model, values, 0.0, settle=1024)
        assert result.returncode == 0
        spectra.append(periodogram(spectrum.read_bits(bits)))
    bins = np.arange(8, 400)
    frequency = bins * 2.56e6 / LENGTH
    measured = np.sum(spectra[1][bins]) / np.sum(spectra[0][bins])
    expected = np.sum(flicker / frequency) / (white * len(bins))
    print(f"flicker over white {measured:.2f}, expected {expected:.2f}")
    assert measured == pytest.approx(expected, rel=0.3)


def test_supply_square_reaches_the_stream(model):
    values = dict(ideal(), supply_vpp=0.1, supply_gain=-0.1)
    result, bits = run(model, values, 0.0, cycles=2 ** 17)
    assert result.returncode == 0
    line = spectrum.line_amplitude(spectrum.read_bits(bits), 217)
    # 10 mVpp square at the modulator input: fundamental 6.37 mV, 0.0159 of full scale
    print(f"line {line:.5f} of full scale")
    assert line == pytest.approx(4 / math.pi * 0.005 / 0.4, rel=0.05)


def test_missing_parameter_fails(model):
    values = ideal()
    del values["cr_ci1"]
    result, _ = run(model, values, 0.0, cycles=16)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "FATAL" in (result.stdout + result.stderr).upper()


def test_unknown_parameter_fails(model):
    result, _ = run(model, ideal(), 0.0, cycles=16, extra_lines="cs3_ci3 0.1\n")
    assert result.returncode != 0
    assert "FATAL" in (result.stdout + result.stderr).upper()


def test_value_missing_fails(model):
    result, _ = run(model, ideal(), 0.0, cycles=16, extra_lines="cs1_ci1\n")
    assert result.returncode != 0
    assert "FATAL" in (result.stdout + result.stderr).upper()


def test_duplicate_parameter_fails(model):
    values = ideal()
    del values["cr_ci1"]
    result, _ = run(model, values, 0.0, cycles=16, extra_lines="cs1_ci1 0.5\n")
    assert result.returncode != 0
    assert "FATAL" in (result.stdout + result.stderr).upper()
