import math

import numpy as np

from bitstream import MeasurementError

# 4-term Blackman-Harris: its main lobe ends 4 bins from the centre and its sidelobes are at -92 dB
WINDOW_COEFFICIENTS = (0.35875, -0.48829, 0.14128, -0.01168)
LOBE_BINS = 4
MIN_BITS = 1024

# 0 dBFS is a full-scale sine of the ±1 bitstream, whose power is 1/2
FULL_SCALE_POWER = 0.5


def window(length):
    n = np.arange(length)
    return sum(a * np.cos(2 * np.pi * k * n / length) for k, a in enumerate(WINDOW_COEFFICIENTS))


def spectrum(bits):
    """Complex spectrum of a 0/1 bitstream taken as ±1, scaled so that a bin's power is |X|²."""
    if len(bits) < MIN_BITS:
        raise MeasurementError(f"{len(bits)} bits, at least {MIN_BITS} needed for a spectrum")
    levels = np.asarray(bits)
    if levels.ndim != 1 or not np.all((levels == 0) | (levels == 1)):
        raise MeasurementError("bits must be 0 or 1")
    weights = window(len(levels))
    transform = np.fft.rfft((2.0 * levels - 1.0) * weights)

    # one-sided power: a sine of amplitude A sums to A²/2 over its lobe, white noise of variance s²
    # gives 2 s² / N a bin
    return transform * math.sqrt(2.0 / (len(levels) * np.sum(weights ** 2)))


def power(bits):
    return np.abs(spectrum(bits)) ** 2


def bins(length, clock_hz, tone_hz, band_hz):
    """Bin of the tone and the last bin of the band, checked against the window's lobes."""
    if clock_hz <= 0 or band_hz <= 0 or 2 * band_hz > clock_hz:
        raise MeasurementError(f"band_hz {band_hz} and clock_hz {clock_hz} do not fit")
    band = int(math.floor(band_hz * length / clock_hz))
    tone = int(round(tone_hz * length / clock_hz))
    if not 2 * LOBE_BINS <= tone <= band - LOBE_BINS:
        raise MeasurementError(f"tone at {tone_hz} Hz is bin {tone}, outside bins {2 * LOBE_BINS} to "
                               f"{band - LOBE_BINS} of the band")
    return tone, band


def sndr_db(bits, clock_hz, tone_hz, band_hz):
    """SNDR of a tone in the band: its main lobe against every other bin above the DC lobe up to band_hz."""
    powers = power(bits)
    tone, band = bins(len(bits), clock_hz, tone_hz, band_hz)
    signal = np.sum(powers[tone - LOBE_BINS:tone + LOBE_BINS + 1])
    in_band = np.sum(powers[LOBE_BINS:band + 1])
    noise = in_band - signal
    if signal <= 0 or noise <= 0:
        raise MeasurementError(f"no {'signal' if signal <= 0 else 'noise'} in the band")
    return 10 * math.log10(signal / noise)


def largest_tone(powers, first, last):
    """Peak bin from first to last and the power of the main lobe around it."""
    if first > last or first < LOBE_BINS or last + LOBE_BINS >= len(powers):
        raise MeasurementError(f"bins {first} to {last} do not fit a spectrum of {len(powers)} bins")
    centre = first + int(np.argmax(powers[first:last + 1]))
    return centre, float(np.sum(powers[centre - LOBE_BINS:centre + LOBE_BINS + 1]))


def ref_tone_dbfs(bits_ripple, bits_clean, clock_hz, band_hz, tone_hz):
    """Largest in-band tone that the reference ripple adds, in dBFS.

    The clean run has the same input and seed without ripple. Its complex spectrum is subtracted bin by
    bin, because the ripple moves the bitstream's tones near fs/2 onto the signal's own harmonic bins,
    where the clean run has harmonics of its own. A run with a DC input instead would miss the
    sidebands that the sine puts near fs/2. The signal's own lobe is skipped, since a change there is
    a change of gain. Note that the two runs' quantization noise decorrelates, so the floor of the
    difference is about 3 dB above either run's floor.
    """
    if len(bits_ripple) != len(bits_clean):
        raise MeasurementError(f"runs of {len(bits_ripple)} and {len(bits_clean)} bits cannot be compared")
    difference = np.abs(spectrum(bits_ripple) - spectrum(bits_clean)) ** 2
    tone, band = bins(len(bits_ripple), clock_hz, tone_hz, band_hz)
    difference[tone - LOBE_BINS:tone + LOBE_BINS + 1] = 0.0
    _, largest = largest_tone(difference, 2 * LOBE_BINS, band - LOBE_BINS)
    if largest <= 0:
        return -math.inf
    return 10 * math.log10(largest / FULL_SCALE_POWER)


def dc_tone_dbfs(bits, clock_hz, band_hz):
    """Largest in-band tone of a run with a DC input, in dBFS, from twice the DC lobe up to band_hz."""
    powers = power(bits)
    band = int(math.floor(band_hz * len(bits) / clock_hz))
    if clock_hz <= 0 or band_hz <= 0 or 2 * band_hz > clock_hz or band < 3 * LOBE_BINS:
        raise MeasurementError(f"band_hz {band_hz} and clock_hz {clock_hz} do not fit")
    _, largest = largest_tone(powers, 2 * LOBE_BINS, band - LOBE_BINS)
    if largest <= 0:
        return -math.inf
    return 10 * math.log10(largest / FULL_SCALE_POWER)
