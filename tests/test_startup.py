import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import startup  # noqa: E402
from startup import CLOCK_PERIOD  # noqa: E402

RAMP_END = 2e-6
STOP = RAMP_END + 64 * CLOCK_PERIOD


def settling(after_cycles, offset=0.3, points=4000):
    """Common mode at offset volts off vcm until a number of cycles after the ramp, then on it."""
    times = [STOP * k / (points - 1) for k in range(points)]
    edge = RAMP_END + after_cycles * CLOCK_PERIOD
    plus = [1.5 + offset + 0.4 if time < edge else 1.9 for time in times]
    minus = [1.5 + offset - 0.4 if time < edge else 1.1 for time in times]
    return times, plus, minus


def waves(first, second):
    times, v1p, v1n = settling(first)
    _, v2p, v2n = settling(second)
    return {"v1p": (times, v1p), "v1n": (times, v1n), "v2p": (times, v2p), "v2n": (times, v2n)}


class Settle(unittest.TestCase):
    def test_worst_of_both_integrators_in_either_order(self):
        self.assertEqual(startup.settle_cycles(waves(5, 9), RAMP_END, STOP), 9)
        self.assertEqual(startup.settle_cycles(waves(9, 5), RAMP_END, STOP), 9)

    def test_settled_during_ramp_is_zero_not_negative(self):
        self.assertEqual(startup.settle_cycles(waves(-2, -3), RAMP_END, STOP), 0)

    def test_never_settled(self):
        self.assertEqual(startup.settle_cycles(waves(5, 80), RAMP_END, STOP), 65)

    def test_differential_swing_is_not_common_mode(self):
        times, plus, minus = settling(-1)
        quiet = {"v1p": (times, plus), "v1n": (times, minus), "v2p": (times, plus), "v2n": (times, minus)}
        self.assertEqual(startup.settle_cycles(quiet, RAMP_END, STOP), 0)

    def test_edge_glitches_do_not_count(self):
        times = sorted({STOP * k / 3999 for k in range(4000)} | {
            startup.FIRST_EDGE + k * CLOCK_PERIOD / 2 + offset for k in range(140) for offset in (-1e-12, 0, 2e-9, 10e-9, 12e-9)})
        spike = [any(0 <= time - startup.FIRST_EDGE - k * CLOCK_PERIOD / 2 < 10e-9 for k in range(140))
                 for time in times]
        plus = [2.2 if high else 1.9 for high in spike]
        minus = [1.4 if high else 1.1 for high in spike]
        glitching = {"v1p": (times, plus), "v1n": (times, minus), "v2p": (times, plus), "v2n": (times, minus)}
        self.assertEqual(startup.settle_cycles(glitching, RAMP_END, STOP), 0)

    def test_one_late_excursion_counts(self):
        times, plus, minus = settling(-1)
        late = RAMP_END + 20.4 * CLOCK_PERIOD
        plus = [value + (0.2 if abs(time - late) < 0.3 * CLOCK_PERIOD else 0) for time, value in zip(times, plus)]
        lone = {"v1p": (times, plus), "v1n": (times, minus), "v2p": settling(-1)[0:2], "v2n": (times, minus)}
        self.assertEqual(startup.settle_cycles(lone, RAMP_END, STOP), 21)

    def test_mismatched_time_points_fail(self):
        broken = waves(5, 9)
        broken["v2n"] = (broken["v2n"][0][:-1], broken["v2n"][1][:-1])
        with self.assertRaises(startup.bitstream.MeasurementError):
            startup.settle_cycles(broken, RAMP_END, STOP)


class Toggles(unittest.TestCase):
    def test_counts(self):
        self.assertEqual(startup.toggles([0, 1, 0, 1]), 3)
        self.assertEqual(startup.toggles([1, 1, 1, 1]), 0)
        self.assertEqual(startup.toggles([0, 0, 1, 1, 0]), 2)


if __name__ == "__main__":
    unittest.main()
