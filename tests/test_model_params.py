import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_params  # noqa: E402
from bitstream import MeasurementError  # noqa: E402
from modulator_dc import model_agreement  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def step_response(tau=10e-9, slew=40e6, step=0.5, kick=-0.2, start=0.0, stop=300e-9, points=3001):
    """A kick the wrong way, a slew at a known rate, then an exponential tail with time constant tau."""
    times = [start + (stop - start) * k / (points - 1) for k in range(points)]
    sign = 1 if step > 0 else -1
    slewing = (abs(step - kick) - slew * tau) / slew
    values = []
    for t in times:
        elapsed = t - start
        if elapsed < 2e-9:
            value = kick * elapsed / 2e-9
        elif elapsed < 2e-9 + slewing:
            value = kick + sign * slew * (elapsed - 2e-9)
        else:
            value = step - sign * slew * tau * math.exp(-(elapsed - 2e-9 - slewing) / tau)
        values.append(value)
    return times, values


class Figures(unittest.TestCase):
    def test_printed_values(self):
        log = "p_ktc = 4.3e-11\nnoise\np_thermal = 5.2e-11\n  p_flicker =  1.05e-10\n"
        self.assertEqual(model_params.figures(log, ["p_ktc", "p_thermal", "p_flicker"]),
                         {"p_ktc": 4.3e-11, "p_thermal": 5.2e-11, "p_flicker": 1.05e-10})

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasurementError):
            model_params.figures("p_ktc = 4.3e-11\n", ["p_ktc", "p_thermal"])

    def test_garbled_figure_fails(self):
        with self.assertRaises(MeasurementError):
            model_params.figures("offset_mv = 0.1x\n", ["offset_mv"])

    def test_repeated_figure_fails(self):
        with self.assertRaises(MeasurementError):
            model_params.figures("offset_mv = 0.1\noffset_mv = 0.2\n", ["offset_mv"])


class Gains(unittest.TestCase):
    def test_mid_and_lesser_edge_in_both_orders(self):
        log = "gain_at_vod -1.6 68.0\ngain_at_vod 0 74.3\ngain_at_vod 1.6 71.0\n"
        self.assertEqual(model_params.amplifier_gains(model_params.gain_points(log)), (74.3, 68.0))
        log = "gain_at_vod -1.6 71.0\ngain_at_vod 0 74.3\ngain_at_vod 1.6 68.0\n"
        self.assertEqual(model_params.amplifier_gains(model_params.gain_points(log)), (74.3, 68.0))

    def test_missing_edge_fails(self):
        with self.assertRaises(MeasurementError):
            model_params.amplifier_gains(model_params.gain_points("gain_at_vod 0 74.3\ngain_at_vod 1.6 71\n"))

    def test_garbled_gain_fails(self):
        with self.assertRaises(MeasurementError):
            model_params.gain_points("gain_at_vod 0 nan\n")
        with self.assertRaises(MeasurementError):
            model_params.gain_points("gain_at_vod 0 7o.1\n")


class Clipping(unittest.TestCase):
    def sweep(self, limit, sign=1, offset=2e-6):
        """An amplifier of 80 dB that stops dead at the limit, under a gain -1 stage."""
        vod, vid = [], []
        for k in range(161):
            demand = sign * 0.02 * k
            out = max(-limit, min(limit, demand))
            vod.append(out)
            vid.append(offset + (out / 1e4 if abs(demand) <= limit else (demand - out) / 2 + out / 1e4))
        return vod, vid

    def test_limit_both_ways(self):
        self.assertAlmostEqual(model_params.clip_level(*self.sweep(2.1)), 2.1, delta=0.02)
        self.assertAlmostEqual(model_params.clip_level(*self.sweep(1.3, sign=-1)), -1.3, delta=0.02)

    def test_no_clipping_in_the_sweep_fails(self):
        with self.assertRaises(MeasurementError):
            model_params.clip_level(*self.sweep(5.0))

    def test_limits_must_bracket_zero(self):
        self.assertEqual(model_params.output_limits(2.1, -1.9), (2.1, -1.9))
        with self.assertRaises(MeasurementError):
            model_params.output_limits(-1.9, 2.1)

    def test_sweep_files(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "down.txt"
            path.write_text(" 0.0 1e-6\n-0.02 -0.019\n")
            self.assertEqual(model_params.read_sweep(path), ([0.0, -0.02], [1e-6, -0.019]))
            path.write_text("0.0 1e-6 3\n")
            with self.assertRaises(MeasurementError):
                model_params.read_sweep(path)
            path.write_text("")
            with self.assertRaises(MeasurementError):
                model_params.read_sweep(path)
        with self.assertRaises(MeasurementError):
            model_params.read_sweep(CASES / "no_such_file.txt")
        with self.assertRaises(MeasurementError):
            model_params.read_sweep(CASES / "wrdata_garbled.txt")


class ChargeGain(unittest.TestCase):
    def test_finite_gain_taken_out(self):
        a = 10 ** (60 / 20)
        g = 0.5
        step = g * a / (1 + a + g)
        self.assertAlmostEqual(model_params.charge_gain(step, 1.0, 60), g, places=9)
        self.assertAlmostEqual(model_params.charge_gain(-step / 2, -0.5, 60), g, places=9)

    def test_half_and_quarter_differ(self):
        self.assertAlmostEqual(model_params.charge_gain(0.25, 1.0, 200), 0.25, places=9)

    def test_wrong_sign_or_no_input_fails(self):
        with self.assertRaises(MeasurementError):
            model_params.charge_gain(-0.5, 1.0, 70)
        with self.assertRaises(MeasurementError):
            model_params.charge_gain(0.5, 0.0, 70)


class Dynamics(unittest.TestCase):
    def test_tau_of_a_known_tail(self):
        for tau in (5e-9, 12e-9):
            times, values = step_response(tau=tau)
            fitted = model_params.settling_tau(times, values, 0.0, times[-1], 0.5, 0.5)
            self.assertAlmostEqual(fitted / tau, 1.0, delta=0.01)

    def test_tau_of_a_falling_step(self):
        times, values = step_response(tau=8e-9, step=-0.5, kick=0.2)
        self.assertAlmostEqual(model_params.settling_tau(times, values, 0.0, times[-1], -0.5, -0.5) / 8e-9,
                               1.0, delta=0.01)

    def test_no_decay_fails(self):
        times = [k * 1e-9 for k in range(200)]
        values = [0.5 - 2.5e-4 * k for k in range(200)]
        with self.assertRaises(MeasurementError):
            model_params.settling_tau(times, values, 0.0, times[-1], 0.5, 0.5)
        with self.assertRaises(MeasurementError):
            model_params.settling_tau(times, [0.5] * 200, 0.0, times[-1], 0.5, 0.5)

    def test_slew_toward_the_step_only(self):
        for slew in (20e6, 50e6):
            times, values = step_response(slew=slew)
            self.assertAlmostEqual(model_params.slew_rate(times, values, 0.0, times[-1], 0.5) / slew, 1.0,
                                   delta=0.01)
        times, values = step_response(slew=30e6, step=-0.5, kick=0.2)
        self.assertAlmostEqual(model_params.slew_rate(times, values, 0.0, times[-1], -0.5) / 30e6, 1.0, delta=0.01)

    def test_output_moving_away_fails(self):
        times = [k * 1e-9 for k in range(100)]
        values = [-0.001 * k for k in range(100)]
        with self.assertRaises(MeasurementError):
            model_params.slew_rate(times, values, 0.0, times[-1], 0.5)

    def test_wrong_way_jump_both_directions(self):
        for step, kick in ((0.5, -0.2), (0.5, -0.4), (-0.5, 0.2)):
            times, values = step_response(step=step, kick=kick)
            found = model_params.wrong_way_jump(times, values, 0.0, times[-1], 0.0, step)
            self.assertAlmostEqual(found, abs(kick) / abs(step), delta=1e-6)

    def test_no_jump_is_zero_and_empty_window_fails(self):
        times, values = step_response(kick=0.0)
        self.assertEqual(model_params.wrong_way_jump(times, values, 0.0, times[-1], 0.0, 0.5), 0.0)
        with self.assertRaises(MeasurementError):
            model_params.wrong_way_jump(times, values, 1.0, 2.0, 0.0, 0.5)
        with self.assertRaises(MeasurementError):
            model_params.wrong_way_jump(times, values, 0.0, times[-1], 0.0, 0.0)

    def test_window(self):
        self.assertAlmostEqual(model_params.settling_window(330e-9, 104e-9), 226e-9)
        with self.assertRaises(MeasurementError):
            model_params.settling_window(104e-9, 330e-9)

    def test_crossings_by_edge(self):
        times = [0, 1, 2, 3, 4]
        values = [0, 2, 2, 0, 0]
        self.assertAlmostEqual(model_params.crossing(times, values, 1.0, True, 0), 0.5)
        self.assertAlmostEqual(model_params.crossing(times, values, 1.0, False, 0), 2.5)
        with self.assertRaises(MeasurementError):
            model_params.crossing(times, values, 1.0, True, 1.5)


class Bodies(unittest.TestCase):
    def test_amplifier_named_and_includes_resolved(self):
        text = model_params.body(model_params.DECKS / "amplifier.sp", "ota2")
        self.assertNotIn("AMPLIFIER", text)
        self.assertIn("avdd avss ota2\n", text)
        text = model_params.body(model_params.DECKS / "integrators.sp")
        self.assertIn(f".include {model_params.ROOT / 'benches' / 'solver.inc'}", text)
        self.assertNotIn(".include ../", text)

    def test_missing_body_fails(self):
        with self.assertRaises(MeasurementError):
            model_params.body(CASES / "no_such_deck.sp")
        with self.assertRaises(MeasurementError):
            model_params.body(model_params.DECKS / "integrators.sp", "ota1")


class Agreement(unittest.TestCase):
    def test_distance_in_percent_of_full_scale(self):
        self.assertAlmostEqual(model_agreement(0.051, 0.049), 0.2)
        self.assertAlmostEqual(model_agreement(0.049, 0.051), 0.2)
        self.assertAlmostEqual(model_agreement(-0.6, -0.59), 1.0)


if __name__ == "__main__":
    unittest.main()
