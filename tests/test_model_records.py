import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model  # noqa: E402
import model_records  # noqa: E402


class Recovery(unittest.TestCase):
    def setUp(self):
        self.clean = [0] * 8192

    def flipped(self, count):
        return [1 - bit if k < count else bit for k, bit in enumerate(self.clean)]

    def test_known_recovery(self):
        # a window that starts 3 bits before the end of the flips holds weights 1, 2 and 3 of 16512:
        # 0.073% FS, inside the limit, where 4 flips give 0.121%
        for count in (1000, 3000):
            with self.subTest(count=count):
                self.assertEqual(model_records.recovery_cycles(self.flipped(count), self.clean, 0), count - 3)
                self.assertEqual(model_records.recovery_cycles(self.flipped(count), self.clean, 500), count - 503)

    def test_no_difference(self):
        self.assertEqual(model_records.recovery_cycles(self.clean, self.clean, 100), 0)

    def test_never_recovers(self):
        self.assertIsNone(model_records.recovery_cycles(self.flipped(len(self.clean) - 200), self.clean, 0))

    def test_filter_scale(self):
        self.assertAlmostEqual(model_records.filtered([1] * 300)[0], 1.0, places=12)
        self.assertAlmostEqual(model_records.filtered([0] * 300)[-1], -1.0, places=12)
        self.assertEqual(len(model_records.filtered([0] * 300)), 45)


class DcTransfer(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="model_records_"))
        self.addCleanup(shutil.rmtree, self.folder, True)

    def test_offset_shows_as_signed_error(self):
        for offset_mv, expected in ((20.0, 2.0), (-3.0, -0.3)):
            with self.subTest(offset_mv=offset_mv):
                values = model.read_params(model.IDEAL)
                values["integ1_offset_mv"] = offset_mv
                path = self.folder / "offset.params"
                model.write_params(path, values)
                row = model_records.dc_task("offset", path, self.folder / "run", 0.1)
                self.assertAlmostEqual(float(row["error_pct_fs"]), expected, delta=0.02)
                self.assertEqual(row["status"], "ok" if abs(expected) <= 0.6 else "error over 0.6% FS")

    def test_saturation_is_marked(self):
        row = model_records.dc_task("ideal", model.IDEAL, self.folder / "run", 1.0)
        self.assertEqual(row["status"], "saturated, every bit the same")

    def test_failed_run_is_a_row(self):
        row = model_records.dc_task("absent", self.folder / "absent.params", self.folder / "run", 0.1)
        self.assertTrue(row["status"].startswith("failed"))


if __name__ == "__main__":
    unittest.main()
