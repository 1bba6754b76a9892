"""Bitstream figures of the model bench"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import spectrum  # noqa: E402

LENGTH = 2 ** 16
BIN = 29


def tone(amplitude, bin_=BIN, length=LENGTH, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(length) / length + phase)


def test_read_bits(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0110\n")
    assert list(spectrum.read_bits(path)) == [-1, 1, 1, -1]


@pytest.mark.parametrize("text", ["01x0\n", "", "\n", "0 1 1\n", "0120"])
def test_read_bits_rejects_garbled(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_bits(path)


def test_read_bits_missing(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_bits(tmp_path / "none.txt")


def test_snr_of_known_noise():
    # White noise of sigma 1e-3 puts 512 / 32768 of its power in band
    rng = np.random.default_rng(1)
    stream = tone(0.5) + rng.normal(0, 1e-3, LENGTH)
    sndr, snr, level = spectrum.tone_figures(stream, BIN)
    expected = 10 * math.log10(0.125 / (1e-6 * 512 / 32768))
    print(f"SNR {snr:.2f} dB, expected {expected:.2f} dB, level {level:.3f} dBFS")
    assert snr == pytest.approx(expected, abs=1.0)
    # The harmonics' 20 bins hold noise too, which only SNDR counts
    assert snr - 0.3 < sndr <= snr
    assert level == pytest.approx(-6.02, abs=0.05)


def test_harmonic_counts_in_sndr_only():
    rng = np.random.default_rng(2)
    stream = tone(0.5) + tone(0.5e-3, 2 * BIN) + rng.normal(0, 1e-3, LENGTH)
    sndr, snr, _ = spectrum.tone_figures(stream, BIN)
    noise = 1e-6 * 512 / 32768
    expected_sndr = 10 * math.log10(0.125 / (noise + 0.125e-6))
    print(f"SNDR {sndr:.2f} dB, SNR {snr:.2f} dB")
    assert sndr == pytest.approx(expected_sndr, abs=1.0)
    assert snr - sndr > 5


def test_offset_leaks_into_no_bin():
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 1e-3, LENGTH)
    plain = spectrum.tone_figures(tone(0.5) + noise, BIN)[1]
    shifted = spectrum.tone_figures(tone(0.5) + noise + 0.05, BIN)[1]
    assert shifted == pytest.approx(plain, abs=0.01)


@pytest.mark.parametrize("bin_", [1, 600])
def test_tone_outside_band_fails(bin_):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_figures(tone(0.5, bin_), bin_)


def test_short_or_broken_stream_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_figures(tone(0.5, length=512), 3)
    broken = tone(0.5)
    broken[10] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_figures(broken, BIN)


def test_line_amplitude():
    rng = np.random.default_rng(4)
    time = np.arange(2 ** 17) / spectrum.SAMPLE_RATE
    stream = 0.01 * np.sin(2 * np.pi * 217 * time + 1.0) + 0.2 + rng.normal(0, 0.01, len(time))
    amplitude = spectrum.line_amplitude(stream, 217)
    print(f"line {amplitude:.5f}, expected 0.01")
    assert amplitude == pytest.approx(0.01, rel=0.02)


def test_line_amplitude_needs_cycles():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.line_amplitude(np.zeros(4096), 217)


def test_rejection():
    # 100 mVpp square: 63.66 mV fundamental; a line of 1e-3 of 0.4 V is 0.4 mV
    assert spectrum.rejection_db(0.1, 1e-3, 0.4) == pytest.approx(44.04, abs=0.01)
    assert spectrum.rejection_db(0.1, 2e-3, 0.4) == pytest.approx(38.02, abs=0.01)


@pytest.mark.parametrize("arguments", [(0.0, 1e-3, 0.4), (0.1, 0.0, 0.4), (0.1, 1e-3, 0.0)])
def test_rejection_rejects_bad_input(arguments):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.rejection_db(*arguments)


def test_peak_in_both_orders():
    assert spectrum.peak([-6.0, -3.0], [70.0, 72.0]) == (72.0, -3.0)
    assert spectrum.peak([-3.0, -6.0], [72.0, 70.0]) == (72.0, -3.0)
    assert spectrum.peak([-6.0, -3.0], [72.0, 70.0]) == (72.0, -6.0)


@pytest.mark.parametrize("values", [[70.0, None], [70.0, float("nan")], [70.0]])
def test_peak_needs_every_level(values):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peak([-6.0, -3.0], values)


def test_band_power_of_known_noise_and_harmonic():
    print("sine of 0.5, white noise of sigma 1e-3 and a second harmonic of 1e-3")
    rng = np.random.default_rng(3)
    sigma = 1e-3
    stream = tone(0.5) + tone(1e-3, 2 * BIN, phase=1.0) + rng.normal(0, sigma, LENGTH)
    noise, harmonics = spectrum.band_power(stream, BIN)
    expected_noise = sigma ** 2 * 512 / (LENGTH / 2) + 1e-3 ** 2 / 2
    print(f"noise {noise:.4e} against {expected_noise:.4e}, harmonics {harmonics:.4e} against 5e-7")
    assert noise == pytest.approx(expected_noise, rel=0.1)
    assert harmonics == pytest.approx(1e-3 ** 2 / 2, rel=0.1)


def test_band_power_rejects_bad_input():
    print("tone outside the band, short and non-finite streams")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.band_power(tone(0.5), 600)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.band_power(np.zeros(100), 5)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.band_power(np.full(LENGTH, np.nan), BIN)


@pytest.mark.parametrize("alone, reference, boost, expected", [
    (25.0, 9.0, 1.0, 4.0),
    # At ten times its amplitude a source of 3 adds 900
    (909.0, 9.0, 10.0, 3.0),
    (9.0, 25.0, 1.0, -4.0),
])
def test_share_in_both_orders(alone, reference, boost, expected):
    print(f"alone {alone}, reference {reference}, boost {boost}")
    assert spectrum.share(alone, reference, boost) == pytest.approx(expected)


@pytest.mark.parametrize("alone, reference, boost", [
    (float("nan"), 1.0, 1.0), (1.0, None, 1.0), (-1.0, 1.0, 1.0), (1.0, 1.0, 0.0), (1.0, float("inf"), 1.0)])
def test_share_rejects_garbled_input(alone, reference, boost):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.share(alone, reference, boost)
