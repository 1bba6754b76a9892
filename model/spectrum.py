"""Bitstream figures: in-band SNDR and SNR, the level of a line"""

import math

import numpy as np

SAMPLE_RATE = 2.56e6
BAND = 20e3
HARMONICS = range(2, 6)
SIDE_BINS = 2


class SpectrumError(Exception):
    pass


def read_bits(path):
    """A stream of 0 and 1 characters as +1 and -1; anything else fails."""
    try:
        with open(path) as handle:
            text = handle.read().strip()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error}")
    if not text:
        raise SpectrumError(f"{path} holds no bits")
    if set(text) - {"0", "1"}:
        raise SpectrumError(f"{path} holds characters other than 0 and 1")
    return np.frombuffer(text.encode(), dtype=np.uint8).astype(float) * 2 - 97


def _power(stream):
    stream = np.asarray(stream, float)
    if stream.ndim != 1 or len(stream) < 1024 or not np.all(np.isfinite(stream)):
        raise SpectrumError("a stream of 1024 or more finite samples is needed")
    window = np.hanning(len(stream))
    return np.abs(np.fft.rfft((stream - stream.mean()) * window)) ** 2, np.sum(window)


def band_bins(length, sample_rate=SAMPLE_RATE, band=BAND):
    return int(band / sample_rate * length)


def tone_figures(stream, tone_bin, sample_rate=SAMPLE_RATE, band=BAND):
    """SNDR and SNR in band (dB) and the tone's level (dBFS) of a Hann-windowed stream.
    The mean is taken out first, so that an offset leaks into no bin, and the band runs
    from bin 1. SNR leaves the harmonics' bins out of the noise, SNDR keeps them."""
    power, gain = _power(stream)
    last = band_bins(len(stream), sample_rate, band)
    if not SIDE_BINS < tone_bin < last - SIDE_BINS:
        raise SpectrumError(f"tone bin {tone_bin} is not inside the band of {last} bins")
    in_band = np.zeros(len(power), bool)
    in_band[1:last + 1] = True
    tone = np.zeros(len(power), bool)
    tone[tone_bin - SIDE_BINS:tone_bin + SIDE_BINS + 1] = True
    harmonic = np.zeros(len(power), bool)
    for order in HARMONICS:
        centre = order * tone_bin
        if centre + SIDE_BINS <= last:
            harmonic[centre - SIDE_BINS:centre + SIDE_BINS + 1] = True
    signal = power[tone].sum()
    distortion_noise = power[in_band & ~tone].sum()
    noise = power[in_band & ~tone & ~harmonic].sum()
    if signal <= 0 or noise <= 0:
        raise SpectrumError("no signal or no noise in band")

    # A full-scale sine of amplitude 1 gives (gain / 2)^2 in its peak bin, and a Hann
    # window spreads 1.5 times that over its bins
    level = 10 * math.log10(signal / (1.5 * (gain / 2) ** 2))
    return 10 * math.log10(signal / distortion_noise), 10 * math.log10(signal / noise), level


def band_power(stream, tone_bin, sample_rate=SAMPLE_RATE, band=BAND):
    """Mean square in band, in full scale squared, of the noise and of the harmonics' bins.
    The noise counts every bin in band but the tone's, scaled up to the whole band."""
    power, gain = _power(stream)
    last = band_bins(len(stream), sample_rate, band)
    if not SIDE_BINS < tone_bin < last - SIDE_BINS:
        raise SpectrumError(f"tone bin {tone_bin} is not inside the band of {last} bins")
    noise_bins = np.zeros(len(power), bool)
    noise_bins[1:last + 1] = True
    noise_bins[tone_bin - SIDE_BINS:tone_bin + SIDE_BINS + 1] = False
    harmonic = np.zeros(len(power), bool)
    for order in HARMONICS:
        centre = order * tone_bin
        if centre + SIDE_BINS <= last:
            harmonic[centre - SIDE_BINS:centre + SIDE_BINS + 1] = True

    # A sine of amplitude 1 puts 1.5 (gain / 2)^2 into its bins and has a mean square of 1/2
    scale = 2 / (1.5 * gain ** 2)
    noise = power[noise_bins].sum() * scale * last / np.count_nonzero(noise_bins)
    return float(noise), float(power[harmonic].sum() * scale)


def share(alone, reference, boost=1.0):
    """Root of a run's mean square over a reference run's, for a source run at boost times its
    amplitude. It keeps the sign of the difference, so a share under the reference's scatter
    reads negative instead of zero."""
    values = (alone, reference, boost)
    if any(value is None or not math.isfinite(value) for value in values) or alone < 0 or reference < 0:
        raise SpectrumError("a share needs finite, non-negative mean squares")
    if boost <= 0:
        raise SpectrumError("the boost must be positive")
    difference = (alone - reference) / boost ** 2
    return math.copysign(math.sqrt(abs(difference)), difference)


def line_amplitude(stream, frequency, sample_rate=SAMPLE_RATE):
    """Amplitude of one line of a stream, from a Hann-weighted fit of a sine and a cosine."""
    stream = np.asarray(stream, float)
    if stream.ndim != 1 or len(stream) < 1024 or not np.all(np.isfinite(stream)):
        raise SpectrumError("a stream of 1024 or more finite samples is needed")
    cycles = frequency * len(stream) / sample_rate
    if cycles < 3:
        raise SpectrumError(f"the record holds only {cycles:.1f} cycles of {frequency} Hz")
    window = np.hanning(len(stream))
    angle = 2 * np.pi * frequency * np.arange(len(stream)) / sample_rate
    basis = np.column_stack([np.ones(len(stream)), np.cos(angle), np.sin(angle)])
    weights = np.linalg.lstsq(basis * window[:, None], stream * window, rcond=None)[0]
    return float(math.hypot(weights[1], weights[2]))


def square_fundamental(peak_to_peak):
    return 4 / math.pi * peak_to_peak / 2


def rejection_db(supply_pp, stream_amplitude, full_scale):
    """Supply rejection: the square wave's fundamental on the supply over the same line in the
    stream, in volts at the modulator input (stream amplitude times the full scale)."""
    if supply_pp <= 0 or full_scale <= 0:
        raise SpectrumError("supply swing and full scale must be positive")
    if stream_amplitude <= 0:
        raise SpectrumError("no line in the stream")
    return 20 * math.log10(square_fundamental(supply_pp) / (stream_amplitude * full_scale))


def peak(levels, values):
    """Largest value and its level; every level must have given a figure."""
    if not levels or len(levels) != len(values):
        raise SpectrumError("levels and figures differ in number")
    if any(value is None or not math.isfinite(value) for value in values):
        raise SpectrumError("a level gave no figure")
    best = max(range(len(values)), key=lambda k: values[k])
    return values[best], levels[best]
