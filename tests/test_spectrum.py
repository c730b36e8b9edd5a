import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import spectrum  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

CLOCK_HZ = 2.048e6
LENGTH = 2 ** 16

# a long record, so that the noise inside the tone's lobe moves the tone's power by under 0.1 dB
LONG = 2 ** 18


def dithered_bits(levels, seed=7):
    """One-bit quantization with uniform dither over ±1: the mean of a bit is the level, and the error is
    white with variance 1 - level²."""
    dither = np.random.default_rng(seed).uniform(-1.0, 1.0, len(levels))
    return [1 if level + d > 0 else 0 for level, d in zip(levels, dither)]


def tone(amplitude, hz, length=LENGTH):
    return amplitude * np.sin(2 * np.pi * hz * np.arange(length) / CLOCK_HZ)


def second_order_bits(levels):
    """The ideal loop of two delaying integrators with weights 1/2, whose in-band noise is near -91 dBFS."""
    v1 = v2 = 0.0
    bits = []
    for level in levels:
        y = 1.0 if v2 >= 0 else -1.0
        bits.append(1 if y > 0 else 0)
        v1, v2 = v1 + (level - y) / 2, v2 + (v1 - y) / 2
    return bits


class Sndr(unittest.TestCase):
    def expected(self, amplitude, band_hz):
        band = math.floor(band_hz * LONG / CLOCK_HZ)
        noise_bins = band + 1 - spectrum.LOBE_BINS - (2 * spectrum.LOBE_BINS + 1)
        noise = (1 - amplitude ** 2 / 2) * noise_bins * 2 / LONG
        return 10 * math.log10(amplitude ** 2 / 2 / noise)

    def test_tone_over_white_floor(self):
        for amplitude, band_hz in ((0.5, 256e3), (0.25, 128e3)):
            with self.subTest(amplitude=amplitude):
                bits = dithered_bits(tone(amplitude, 1000, LONG))
                found = spectrum.sndr_db(bits, CLOCK_HZ, 1000, band_hz)
                self.assertAlmostEqual(found, self.expected(amplitude, band_hz), delta=0.3)

    def test_wrong_tone_bin_is_noise(self):
        bits = dithered_bits(tone(0.5, 1000))
        self.assertLess(spectrum.sndr_db(bits, CLOCK_HZ, 3000, 256e3), -10)

    def test_tone_above_the_band_fails(self):
        bits = dithered_bits(tone(0.5, 1000))
        with self.assertRaises(MeasurementError):
            spectrum.sndr_db(bits, CLOCK_HZ, 9000, 8000)
        with self.assertRaises(MeasurementError):
            spectrum.sndr_db(bits, CLOCK_HZ, 31.25, 8000)

    def test_garbled_or_short_bits_fail(self):
        with self.assertRaises(MeasurementError):
            spectrum.sndr_db([0, 1, 2, 1] * (LENGTH // 4), CLOCK_HZ, 1000, 8000)
        with self.assertRaises(MeasurementError):
            spectrum.sndr_db([0, 1] * 100, CLOCK_HZ, 1000, 8000)
        with self.assertRaises(MeasurementError):
            spectrum.sndr_db([], CLOCK_HZ, 1000, 8000)

    def test_full_scale_power(self):
        powers = spectrum.power(dithered_bits(tone(1.0, 4000)))
        lobe = np.sum(powers[128 - 4:128 + 5])
        self.assertAlmostEqual(10 * math.log10(lobe / spectrum.FULL_SCALE_POWER), 0.0, delta=0.05)


class LargestTone(unittest.TestCase):
    def test_unequal_tones_both_orders(self):
        for first, second in ((1e-6, 4e-6), (4e-6, 1e-6)):
            with self.subTest(first=first, second=second):
                powers = np.full(300, 1e-12)
                powers[40], powers[41] = first, first / 2
                powers[120], powers[119] = second, second / 2
                centre, found = spectrum.largest_tone(powers, 8, 250)
                self.assertEqual(centre, 40 if first > second else 120)
                self.assertAlmostEqual(found, 1.5 * max(first, second) + 7e-12, delta=1e-13)

    def test_search_stays_in_its_bins(self):
        powers = np.full(300, 1e-12)
        powers[5] = 1.0
        powers[100] = 1e-6
        self.assertEqual(spectrum.largest_tone(powers, 8, 250)[0], 100)

    def test_empty_search_fails(self):
        with self.assertRaises(MeasurementError):
            spectrum.largest_tone(np.ones(100), 50, 40)
        with self.assertRaises(MeasurementError):
            spectrum.largest_tone(np.ones(100), 8, 97)


class ReferenceTone(unittest.TestCase):
    def runs(self, spurs):
        clean = tone(0.5, 1000)
        rippled = clean + sum(tone(amplitude, hz) for amplitude, hz in spurs)
        return second_order_bits(rippled), second_order_bits(clean)

    def test_largest_added_tone_both_orders(self):
        for spurs in (((0.01, 2000), (0.005, 5000)), ((0.005, 2000), (0.01, 5000))):
            with self.subTest(spurs=spurs):
                rippled, clean = self.runs(spurs)
                found = spectrum.ref_tone_dbfs(rippled, clean, CLOCK_HZ, 8000, 1000)
                self.assertAlmostEqual(found, -40.0, delta=0.1)

    def test_signal_lobe_is_skipped(self):
        rippled, clean = self.runs(((0.02, 1000), (0.001, 3000)))
        found = spectrum.ref_tone_dbfs(rippled, clean, CLOCK_HZ, 8000, 1000)
        self.assertAlmostEqual(found, -60.0, delta=0.2)

    def test_same_runs_give_no_tone(self):
        bits = second_order_bits(tone(0.5, 1000))
        self.assertEqual(spectrum.ref_tone_dbfs(bits, bits, CLOCK_HZ, 8000, 1000), -math.inf)

    def test_unequal_lengths_fail(self):
        bits = dithered_bits(tone(0.5, 1000))
        with self.assertRaises(MeasurementError):
            spectrum.ref_tone_dbfs(bits, bits[:-1024], CLOCK_HZ, 8000, 1000)



class DcTone(unittest.TestCase):
    def test_tone_level_both_orders(self):
        for spurs in (((0.01, 2000), (0.005, 5000)), ((0.005, 2000), (0.01, 5000))):
            with self.subTest(spurs=spurs):
                levels = 0.003 + sum(tone(amplitude, hz) for amplitude, hz in spurs)
                found = spectrum.dc_tone_dbfs(second_order_bits(levels), CLOCK_HZ, 8000)
                self.assertAlmostEqual(found, -40.0, delta=0.1)

    def test_factor_two(self):
        levels = 0.003 + tone(0.002, 3000)
        found = spectrum.dc_tone_dbfs(second_order_bits(levels), CLOCK_HZ, 8000)
        self.assertAlmostEqual(found, 20 * math.log10(0.002), delta=0.3)

    def test_dc_lobe_and_out_of_band_are_skipped(self):
        levels = 0.3 + tone(0.05, 20000) + tone(0.001, 4000)
        found = spectrum.dc_tone_dbfs(second_order_bits(levels), CLOCK_HZ, 8000)
        self.assertAlmostEqual(found, -60.0, delta=0.5)

    def test_garbled_or_short_bits_fail(self):
        for bits in ([0, 1] * 100, [0, 2] * 2048, []):
            with self.assertRaises(MeasurementError):
                spectrum.dc_tone_dbfs(bits, CLOCK_HZ, 8000)
        with self.assertRaises(MeasurementError):
            spectrum.dc_tone_dbfs([0, 1] * 4096, CLOCK_HZ, 2e6)


if __name__ == "__main__":
    unittest.main()
