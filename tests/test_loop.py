"""Tests of the loop difference equation"""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop  # noqa: E402


def test_bit_density_follows_dc_input():
    for volts in (0.1, -0.1):
        print(f"DC input {volts:+.2f} V")
        bits = loop.modulate(np.full(8000, volts), cr_ci1=2.5e-3)
        assert bits[1000:].mean() == pytest.approx(volts / loop.FULL_SCALE, abs=0.01)


def test_band_snr_of_known_noise():
    print("sine with white noise of known in-band share")
    length = 2 ** 14
    rng = np.random.default_rng(7)
    band_bins = 128
    frequency_bin = 31
    amplitude = 1.0
    sigma = 0.01
    signal = amplitude * np.sin(2 * np.pi * frequency_bin * np.arange(length) / length)
    signal = signal + rng.normal(0, sigma, length)
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * band_bins / (length / 2)))
    assert loop.band_snr(signal, frequency_bin, band_bins) == pytest.approx(expected, abs=0.5)


def test_resonator_raises_sqnr():
    print("SQNR at -4 dBFS with and without Cr")
    plain = loop.sqnr(-4, 0.0, 2 ** 14)
    resonator = loop.sqnr(-4, 2.5e-3, 2 ** 14)
    print(f"plain {plain:.1f} dB, resonator {resonator:.1f} dB")
    assert 66 < plain < 74
    assert resonator > plain + 1.5


def test_notch_frequency():
    print("zeros of the loop filter")
    assert loop.notch_frequency(2.5e-3) == pytest.approx(10.19e3, rel=0.01)


def test_garbled_input_fails():
    print("non-finite and empty inputs")
    with pytest.raises(ValueError):
        loop.modulate([0.1, float("nan")])
    with pytest.raises(ValueError):
        loop.modulate([])
    result = subprocess.run([sys.executable, loop.__file__, "--length", "many"], capture_output=True)
    assert result.returncode != 0
