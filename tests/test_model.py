import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model  # noqa: E402
import spectrum  # noqa: E402
from bitstream import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CLOCK_HZ = 2.048e6
BAND_HZ = 8000.0


def ideal_loop(x, count):
    v1 = v2 = 0.0
    bits = []
    for _ in range(count):
        y = 1.0 if v2 >= 0 else -1.0
        bits.append(1 if y > 0 else 0)
        v1, v2 = v1 + (x - y) / 2, v2 + (v1 - y) / 2
    return bits


def mean(bits):
    return sum(2 * bit - 1 for bit in bits) / len(bits)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="model_test_"))
        self.addCleanup(shutil.rmtree, self.folder, True)

    def ideal(self, **changes):
        values = model.read_params(model.IDEAL)
        values.update(changes)
        return values

    def broken_file(self, edit):
        lines = model.IDEAL.read_text().split("\n")
        path = self.folder / "broken.params"
        path.write_text("\n".join(edit(lines)))
        return path


class Params(Folder):
    def test_ideal_file(self):
        values = model.read_params(model.IDEAL)
        self.assertEqual(sorted(values), sorted(model.NAMES))
        self.assertEqual(len(model.NAMES), 27)
        self.assertEqual(values["integ1_gain"], 0.5)
        self.assertEqual(values["integ2_window_ns"], 244.0)

    def test_round_trip(self):
        values = self.ideal(integ1_offset_mv=-1.25e-3, noise_flicker_inband_v2=1.44e-10)
        path = self.folder / "copy.params"
        model.write_params(path, values)
        self.assertEqual(model.read_params(path), values)

    def test_write_needs_every_name_once(self):
        values = self.ideal()
        del values["comp_offset_mv"]
        with self.assertRaises(MeasurementError):
            model.write_params(self.folder / "a.params", values)
        with self.assertRaises(MeasurementError):
            model.write_params(self.folder / "b.params", dict(self.ideal(), extra_v=1.0))
        with self.assertRaises(MeasurementError):
            model.write_params(self.folder / "c.params", self.ideal(ref_v=math.nan))

    def test_comments_and_spacing(self):
        path = self.broken_file(lambda lines: [line.replace(" = ", "=") + "   # note" if "=" in line else line
                                               for line in lines])
        self.assertEqual(model.read_params(path), model.read_params(model.IDEAL))


BROKEN = {
    "garbled": lambda lines: [line.replace("integ1_gain = 0.5", "integ1_gain = 0.5 V") for line in lines],
    "no value": lambda lines: [line.replace("ref_v = 1.0", "ref_v =") for line in lines],
    "not a number": lambda lines: [line.replace("band_hz = 8000", "band_hz = nan") for line in lines],
    "missing": lambda lines: [line for line in lines if not line.startswith("integ2_tau_ns")],
    "repeated": lambda lines: lines + ["comp_offset_mv = 1.0"],
    "unknown": lambda lines: lines + ["integ3_gain = 0.5"],
}


class BrokenParams(Folder):
    def test_reader_fails(self):
        for case, edit in BROKEN.items():
            with self.subTest(case=case):
                with self.assertRaises(MeasurementError):
                    model.read_params(self.broken_file(edit))
        with self.assertRaises(MeasurementError):
            model.read_params(self.folder / "absent.params")

    def test_model_fails(self):
        for case, edit in BROKEN.items():
            with self.subTest(case=case):
                with self.assertRaisesRegex(MeasurementError, "dsm2_model"):
                    model.run(self.broken_file(edit), self.folder / "run", 16)
        with self.assertRaisesRegex(MeasurementError, "dsm2_model"):
            model.run(self.folder / "absent.params", self.folder / "run", 16)

    def test_out_of_range_fails(self):
        for change in ({"integ1_slew_v_per_us": 0.0}, {"integ2_out_min_v": 200.0}, {"noise_ktc_inband_v2": -1e-12}):
            with self.subTest(change=change):
                with self.assertRaises(MeasurementError):
                    model.run(self.ideal(**change), self.folder / "run", 16)

    def test_garbled_plusarg_fails(self):
        with self.assertRaises(MeasurementError):
            model.run(model.IDEAL, self.folder / "run", 16, vin_v=math.inf)


def simulate(testbench, folder, params, *plusargs):
    image = folder / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CASES / testbench), str(model.SOURCES[1])],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-N", str(image), f"+params={params}", *plusargs], cwd=folder,
                          capture_output=True, text=True, check=True)
    return done.stdout


class Integrator(Folder):
    """One integrating phase against the finite-gain and settling formulas, with numbers worked by hand."""

    def next_values(self, cases, **changes):
        params = self.folder / "tb.params"
        model.write_params(params, self.ideal(**changes))
        (self.folder / "cases.txt").write_text("".join(f"{k} {v!r} {u!r}\n" for k, v, u in cases))
        output = simulate("integrate_tb.sv", self.folder, params, "+cases=cases.txt")
        found = [float(line.split()[2]) for line in output.splitlines() if line.startswith("next ")]
        self.assertEqual(len(found), len(cases))
        return found

    def test_settling(self):
        changes = dict(integ1_ota_gain_mid_db=40.0, integ1_ota_gain_edge_db=20.0, integ1_tau_ns=10.0,
                       integ1_slew_v_per_us=10.0, integ1_window_ns=30.0, integ1_out_max_v=1.7,
                       integ1_out_min_v=-1.65)
        cases = [(0, 0.0, 0.02), (0, 0.0, 0.4), (0, 0.0, -1.0), (0, 1.6, 0.0), (0, -1.6, 0.0),
                 (0, 1.65, 0.5), (0, -1.6, -0.5)]
        found = self.next_values(cases, **changes)

        # A = 100 at zero output: target 0.5 * 100 / 101.5 * u, slewing above 0.1 V, 0.3 V at most
        target = 0.5 * 100 / 101.5 * 0.02
        self.assertAlmostEqual(found[0], target * (1 - math.exp(-3)), places=12)
        target = 0.5 * 100 / 101.5 * 0.4
        slewing = target / 0.01 - 10
        self.assertAlmostEqual(found[1], target - 0.1 * math.exp(-(30 - slewing) / 10), places=12)
        self.assertAlmostEqual(found[2], -0.3, places=12)

        # A = 10 at either edge: the leak pulls the output back toward zero
        for value, v in zip(found[3:5], (1.6, -1.6)):
            target = 11 / 11.5 * v
            self.assertAlmostEqual(value, target - (target - v) * math.exp(-3), places=12)

        # clipping, unequal on the two sides
        self.assertEqual(found[5], 1.7)
        self.assertEqual(found[6], -1.65)

    def test_wrong_way_jump(self):
        changes = dict(integ1_tau_ns=10.0, integ1_slew_v_per_us=10.0, integ1_window_ns=30.0,
                       integ1_jump_ratio=0.5)
        found = self.next_values([(0, 0.0, 0.02), (0, 0.0, 0.4), (0, 0.0, -1.0)], **changes)

        # the amplifier travels 1.5 times the step: linear, slewing for 20 ns, slewing through the window
        self.assertAlmostEqual(found[0], 0.01 - 0.015 * math.exp(-3), places=9)
        self.assertAlmostEqual(found[1], 0.2 - 0.1 * math.exp(-1), places=9)
        self.assertAlmostEqual(found[2], 0.25 - 0.3, places=9)

    def test_full_settling_and_second_integrator(self):
        found = self.next_values([(1, 0.3, 0.2), (0, 0.3, 0.2)], integ2_gain=0.25, integ2_ota_gain_mid_db=60.0,
                                 integ2_ota_gain_edge_db=60.0)
        self.assertAlmostEqual(found[0], 1001 / 1001.25 * 0.3 + 0.25 * 1000 / 1001.25 * 0.2, places=12)
        self.assertAlmostEqual(found[1], 0.4, places=9)


def band_power(samples, low_hz, high_hz, segment=4096):
    """Power of the bins from low_hz up to high_hz, averaged over Hann-windowed segments because one
    record of noise scatters by tens of percent, and the band that those bins cover."""
    segments = np.reshape(samples[:len(samples) // segment * segment], (-1, segment))
    weights = np.hanning(segment)
    powers = np.mean(np.abs(np.fft.rfft(segments * weights, axis=1)) ** 2, axis=0) * 2 / (segment * np.sum(weights ** 2))
    frequencies = np.fft.rfftfreq(segment, 1 / CLOCK_HZ)
    chosen = (frequencies >= low_hz) & (frequencies <= high_hz)
    spacing = frequencies[1]
    return float(np.sum(powers[chosen])), frequencies[chosen][0] - spacing / 2, frequencies[chosen][-1] + spacing / 2


def one_over_f(low_hz, high_hz):
    return math.log(high_hz / low_hz) / math.log(8000 / 31.25)


class Noise(unittest.TestCase):
    SAMPLES = 2 ** 17

    @classmethod
    def samples(cls, folder, **changes):
        values = model.read_params(model.IDEAL)
        values.update(changes)
        params = folder / "noise.params"
        model.write_params(params, values)
        simulate("noise_tb.sv", folder, params, f"+samples={cls.SAMPLES}", "+out=noise.txt")
        samples = np.loadtxt(folder / "noise.txt")
        if len(samples) != cls.SAMPLES:
            raise MeasurementError(f"noise_tb wrote {len(samples)} samples")
        return samples

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="model_noise_"))
        cls.white = cls.samples(cls.folder, noise_ktc_inband_v2=2e-10, noise_thermal_inband_v2=1e-10)
        cls.flicker = cls.samples(cls.folder, noise_flicker_inband_v2=1.44e-10)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, True)

    def test_white(self):
        self.assertAlmostEqual(np.var(self.white) / (3e-10 * 1.024e6 / 8000), 1.0, delta=0.02)
        found, low, high = band_power(self.white, 1000.0, 8000.0)
        self.assertAlmostEqual(found / (3e-10 * (high - low) / 8000), 1.0, delta=0.2)

    def test_flicker(self):
        found, low, high = band_power(self.flicker, 1000.0, 8000.0)
        self.assertAlmostEqual(found / (1.44e-10 * one_over_f(low, high)), 1.0, delta=0.12)

    def test_flicker_density(self):
        # an octave low in the band against one at its top: white noise would give 1/4, 1/f² 4
        low_octave, first, second = band_power(self.flicker, 1000.0, 2000.0)
        high_octave, third, fourth = band_power(self.flicker, 4000.0, 8000.0)
        expected = one_over_f(first, second) / one_over_f(third, fourth)
        self.assertAlmostEqual(low_octave / high_octave / expected, 1.0, delta=0.4)


class Loop(Folder):
    def test_ideal_loop_bits(self):
        for x in (0.123, -0.456, 0.0):
            with self.subTest(x=x):
                self.assertEqual(model.run(model.IDEAL, self.folder, 2000, vin_v=x), ideal_loop(x, 2000))

    def test_first_decision_after_reset_is_positive(self):
        self.assertEqual(model.run(model.IDEAL, self.folder, 1, vin_v=-0.9), [1])

    def test_ideal_sqnr(self):
        bits = model.run(model.IDEAL, self.folder, 256 + 2 ** 16, tone_v=0.5, tone_hz=1000.0)[256:]
        self.assertAlmostEqual(spectrum.sndr_db(bits, CLOCK_HZ, 1000.0, BAND_HZ), 85.0, delta=1.5)

    def test_offset_and_reference(self):
        cases = [({"integ1_offset_mv": 20.0}, 0.12), ({"integ1_offset_mv": -20.0}, 0.08),
                 ({"ref_v": 0.5}, 0.2), ({"integ2_offset_mv": 20.0, "comp_offset_mv": -30.0}, 0.1)]
        for changes, expected in cases:
            with self.subTest(changes=changes):
                bits = model.run(self.ideal(**changes), self.folder, 2 ** 14, vin_v=0.1)
                self.assertAlmostEqual(mean(bits), expected, delta=0.001)

    def test_noise_lowers_sndr_by_its_power(self):
        # one record's noise estimate scatters by about ±1 dB, so four seeds are averaged
        clean = model.run(model.IDEAL, self.folder, 256 + 2 ** 16, tone_v=0.5, tone_hz=1000.0)[256:]
        quantization = 0.125 / 10 ** (spectrum.sndr_db(clean, CLOCK_HZ, 1000.0, BAND_HZ) / 10)
        noise = []
        for seed in range(1, 5):
            noisy = model.run(self.ideal(noise_thermal_inband_v2=2e-9), self.folder, 256 + 2 ** 16, tone_v=0.5,
                              tone_hz=1000.0, seed=seed)[256:]
            noise.append(0.125 / 10 ** (spectrum.sndr_db(noisy, CLOCK_HZ, 1000.0, BAND_HZ) / 10))
        expected = quantization + 2e-9 * (256 - 12) / 256
        self.assertAlmostEqual(10 * math.log10(np.mean(noise) / expected), 0.0, delta=0.6)

    def test_seed_changes_noise_only(self):
        values = self.ideal(noise_thermal_inband_v2=1e-8)
        first = model.run(values, self.folder, 4000, vin_v=0.2, seed=5)
        self.assertEqual(model.run(values, self.folder, 4000, vin_v=0.2, seed=5), first)
        self.assertNotEqual(model.run(values, self.folder, 4000, vin_v=0.2, seed=6), first)

    def test_slew_limit_stops_tracking(self):
        # v1 moves 0.1 V a cycle at most, so equal steps up and down hold the mean at zero
        bits = model.run(self.ideal(integ1_tau_ns=10.0, integ1_slew_v_per_us=1.0, integ1_window_ns=100.0),
                         self.folder, 4096, vin_v=0.5)
        self.assertAlmostEqual(mean(bits), 0.0, delta=0.002)

    def test_overload_input_comes_first(self):
        bits = model.run(model.IDEAL, self.folder, 3000, vin_v=0.2, overload_cycles=1000, overload_v=-0.5)
        self.assertAlmostEqual(mean(bits[200:1000]), -0.5, delta=0.005)
        self.assertAlmostEqual(mean(bits[1200:3000]), 0.2, delta=0.005)

    def test_ripple_moves_the_bits(self):
        clean = model.run(model.IDEAL, self.folder, 4000, vin_v=0.2)
        self.assertNotEqual(model.run(model.IDEAL, self.folder, 4000, vin_v=0.2, ripple_v=1e-3), clean)


class Verilator(Folder):
    def test_same_bits_as_icarus(self):
        values = self.ideal(noise_ktc_inband_v2=5.4e-11, noise_thermal_inband_v2=8.1e-11,
                            noise_flicker_inband_v2=1.44e-10, integ1_tau_ns=15.0, integ1_slew_v_per_us=50.0,
                            integ1_jump_ratio=0.9)
        params = self.folder / "noisy.params"
        model.write_params(params, values)
        build = self.folder / "verilator"
        done = subprocess.run(["verilator", "--binary", "--timing", "-Wall", "-Mdir", str(build),
                               "--top-module", "model_top", *map(str, model.SOURCES)],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        bits = model.run(params, self.folder / "verilator_run", 3000, tone_v=0.5, tone_hz=1000, seed=9,
                         image=build / "Vmodel_top")
        self.assertEqual(bits, model.run(params, self.folder / "icarus", 3000, tone_v=0.5, tone_hz=1000, seed=9))

    def test_unknown_simulator_fails(self):
        with self.assertRaises(MeasurementError):
            model.compile_model(self.folder, "nosim")


if __name__ == "__main__":
    unittest.main()
