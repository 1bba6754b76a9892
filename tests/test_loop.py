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


def test_tone_bins_are_odd_and_nearest():
    print("tone bins of 1, 2.9 and 6.6 kHz in 2^16 samples")
    assert [loop.tone_bin(tone, 2 ** 16) for tone in loop.TONES_HZ] == [25, 75, 169]
    assert loop.tone_bin(1.6e3, 2 ** 16) == 41
    with pytest.raises(ValueError):
        loop.tone_bin(30e3, 2 ** 16)
    with pytest.raises(ValueError):
        loop.tone_bin(10.0, 2 ** 16)


@pytest.mark.parametrize("int2, cd2_ci2, second", [
    # int2 moves by 0.25 int1 less cd2_ci2 times the DAC level of 0.4 V
    (0.08, 0.25, 1.0),
    (0.08, 0.275, -1.0),
    (0.09, 0.275, 1.0),
    (0.09, 0.55, -1.0),
])
def test_int2_dac_coefficient_takes_one_step(int2, cd2_ci2, second):
    print(f"int2 {int2} V, int1 0.1 V, DAC coefficient {cd2_ci2}")
    bits = loop.modulate([0.0, 0.0], cd2_ci2=cd2_ci2, start=(0.1, int2))
    assert list(bits) == [1.0, second]


def test_int2_dac_defaults_to_the_input_coefficient():
    print("the DAC on Cs2 by default")
    inputs = 0.2 * np.sin(2 * np.pi * 29 * np.arange(4096) / 4096)
    assert np.array_equal(loop.modulate(inputs, 2.5e-3), loop.modulate(inputs, 2.5e-3, cd2_ci2=loop.CS2_CI2))
    with pytest.raises(ValueError):
        loop.modulate(inputs, 2.5e-3, cd2_ci2=-0.275)
    with pytest.raises(ValueError):
        loop.modulate(inputs, 2.5e-3, cd2_ci2=float("nan"))


def test_mean_sqnr_is_the_mean_of_its_tones():
    print("mean of two tones at -4 dBFS, 2^14 samples")
    tones = (1.0e3, 6.6e3)
    each = [loop.sqnr(-4, 2.5e-3, 2 ** 14, loop.tone_bin(tone, 2 ** 14), 1.1) for tone in tones]
    assert loop.mean_sqnr(-4, 2.5e-3, 1.1, 2 ** 14, tones) == pytest.approx(np.mean(each), abs=1e-9)
    with pytest.raises(ValueError):
        loop.mean_sqnr(-4, 2.5e-3, 1.1, 2 ** 14, ())


def test_dac_of_1p1_gains_at_minus_4_dbfs():
    print("three-tone means at -4 dBFS, 2^16 samples")
    table = loop.compare_dac2(2.5e-3, levels=(-4.0,))
    print(table)
    assert table[1.0][0] == pytest.approx(73.19, abs=0.02)
    assert table[1.1][0] == pytest.approx(73.94, abs=0.02)
    assert loop.dac2_gain_db(table, 0) == pytest.approx(0.75, abs=0.03)


def test_dac_gain_in_both_orders():
    print("gain of the chosen ratio over the base, either way round")
    assert loop.dac2_gain_db({1.0: [73.0], 1.1: [74.5]}, 0) == pytest.approx(1.5)
    assert loop.dac2_gain_db({1.0: [74.5], 1.1: [73.0]}, 0) == pytest.approx(-1.5)
    with pytest.raises(ValueError):
        loop.dac2_gain_db({1.0: [73.0]}, 0)


def test_main_prints_the_dac_comparison():
    print("make loop's script on short records")
    result = subprocess.run([sys.executable, loop.__file__, "--length", "4096", "--dac-length", "16384"],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    for name in ("three", "nine"):
        for figure in (f"sqnr_dac_1p0_m4_{name}_db", f"sqnr_dac_1p1_m4_{name}_db", f"dac_gain_m4_{name}_db"):
            assert f"{figure} = " in result.stdout
