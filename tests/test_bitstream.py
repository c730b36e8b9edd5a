import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import bitstream  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 488.28125e-9


def ideal_loop(x, count):
    """Bits of the two delaying integrators with weights 1/2 and a sign quantizer."""
    v1 = v2 = 0.0
    bits = []
    for _ in range(count):
        y = 1.0 if v2 >= 0 else -1.0
        bits.append(1 if y > 0 else 0)
        v1, v2 = v1 + (x - y) / 2, v2 + (v1 - y) / 2
    return bits


def write_wave(path, bits, supply=1.2, delay=30e-9, edge=1e-9):
    """A bitstream that changes a delay after each clock edge, as the output buffer gives it."""
    lines = [f"0 {supply * bits[0]}"]
    for k, bit in enumerate(bits[1:], 1):
        start = k * PERIOD + delay
        lines.append(f"{start} {supply * bits[k - 1]}")
        lines.append(f"{start + edge} {supply * bit}")
    lines.append(f"{len(bits) * PERIOD} {supply * bits[-1]}")
    path.write_text("\n".join(lines) + "\n")


class Weights(unittest.TestCase):
    def test_triangle(self):
        weights = bitstream.sinc2_weights()
        self.assertEqual(len(weights), 256)
        self.assertAlmostEqual(sum(weights), 1.0, places=12)
        self.assertAlmostEqual(weights[0], 1 / 16512, places=15)
        self.assertAlmostEqual(weights[127], 128 / 16512, places=15)
        self.assertAlmostEqual(weights[128], 128 / 16512, places=15)
        self.assertAlmostEqual(weights[255], 1 / 16512, places=15)
        self.assertEqual(weights, weights[::-1])

    def test_odd_length_fails(self):
        with self.assertRaises(MeasurementError):
            bitstream.sinc2_weights(255)


class Mean(unittest.TestCase):
    def test_rails(self):
        self.assertAlmostEqual(bitstream.sinc2_mean([1] * 288), 1.0, places=12)
        self.assertAlmostEqual(bitstream.sinc2_mean([0] * 288), -1.0, places=12)

    def test_ideal_loop_tracks_both_signs(self):
        for x in (0.3, -0.3, 0.05, 0.7, -0.6):
            with self.subTest(x=x):
                self.assertAlmostEqual(bitstream.sinc2_mean(ideal_loop(x, 288)), x, delta=0.002)

    def test_settling_bits_are_skipped(self):
        bits = [1] * 32 + [1, 0] * 128
        self.assertAlmostEqual(bitstream.sinc2_mean(bits), 0.0, delta=1 / 16512 + 1e-12)

    def test_window_position(self):
        bits = [0] * 288
        bits[32 + 128] = 1
        self.assertAlmostEqual(bitstream.sinc2_mean(bits), -1 + 2 * 128 / 16512, places=12)
        bits = [0] * 288
        bits[32 + 255] = 1
        self.assertAlmostEqual(bitstream.sinc2_mean(bits), -1 + 2 / 16512, places=12)

    def test_short_or_garbled_bits_fail(self):
        with self.assertRaises(MeasurementError):
            bitstream.sinc2_mean([1, 0] * 100)
        with self.assertRaises(MeasurementError):
            bitstream.sinc2_mean([1, 2] * 144)


class Error(unittest.TestCase):
    def test_known_answers(self):
        self.assertAlmostEqual(bitstream.error_pct_fs(0.705, 0.7), 0.5, places=9)
        self.assertAlmostEqual(bitstream.error_pct_fs(0.695, 0.7), 0.5, places=9)
        self.assertAlmostEqual(bitstream.error_pct_fs(-0.6, 0.6), 120.0, places=9)
        self.assertAlmostEqual(bitstream.error_pct_fs(0.025, 0.05), 2.5, places=9)


class Sampling(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_samples_at_mid_cycle(self):
        bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1]
        path = self.folder / "bs.txt"
        write_wave(path, bits)
        times, values = bitstream.read_wrdata(path)
        found = bitstream.sample_bits(times, values, PERIOD / 2, PERIOD, len(bits), 1.2)
        self.assertEqual(found, bits)
        early = bitstream.sample_bits(times, values, PERIOD + 10e-9, PERIOD, len(bits) - 1, 1.2)
        self.assertEqual(early, bits[:-1])

    def test_level_between_rails_fails(self):
        path = self.folder / "bs.txt"
        path.write_text("0 0.6\n1e-6 0.6\n")
        times, values = bitstream.read_wrdata(path)
        with self.assertRaises(MeasurementError):
            bitstream.sample_bits(times, values, 0.5e-6, PERIOD, 1, 1.2)

    def test_sample_outside_run_fails(self):
        path = self.folder / "bs.txt"
        write_wave(path, [1, 0, 1])
        times, values = bitstream.read_wrdata(path)
        with self.assertRaises(MeasurementError):
            bitstream.sample_bits(times, values, PERIOD / 2, PERIOD, 4, 1.2)

    def test_supply_scales_threshold(self):
        path = self.folder / "bs.txt"
        path.write_text("0 1.0\n1e-6 1.0\n")
        times, values = bitstream.read_wrdata(path)
        self.assertEqual(bitstream.sample_bits(times, values, 0.5e-6, PERIOD, 1, 1.2), [1])
        with self.assertRaises(MeasurementError):
            bitstream.sample_bits(times, values, 0.5e-6, PERIOD, 1, 3.3)


class Files(unittest.TestCase):
    def test_bad_files_fail(self):
        for name in ("wrdata_garbled.txt", "wrdata_backwards.txt", "wrdata_three_columns.txt",
                     "wrdata_empty.txt", "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(MeasurementError):
                bitstream.read_wrdata(CASES / name)


if __name__ == "__main__":
    unittest.main()
