import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import figures_table as figures  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


class FiguresTableTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        (self.path / name).write_text(text)
        return self.path / name

    def test_worst_of_a_max_row_in_both_orders(self):
        spec = {"name": "err", "figure": "modulator_dc.err_pct_fs", "max": 1}
        low, high = ("err", "tt vin=0.05", 0.01, "% FS", "x"), ("err", "ss_cold vin=0.7", 0.03, "% FS", "x")
        self.assertEqual(figures.worst(spec, [low, high]), high)
        self.assertEqual(figures.worst(spec, [high, low]), high)

    def test_worst_of_a_min_row_in_both_orders(self):
        spec = {"name": "gain", "figure": "ota1_ac.gain_min_db", "min": 60}
        low, high = ("gain", "ss_hot", 61.0, "dB", "x"), ("gain", "tt", 72.0, "dB", "x")
        self.assertEqual(figures.worst(spec, [low, high]), low)
        self.assertEqual(figures.worst(spec, [high, low]), low)

    def test_worst_of_a_negative_max_row(self):
        spec = {"name": "tones", "figure": "model_sndr.ref_tone_dbfs", "max": -90}
        low, high = ("tones", "tt", -87.4, "dBFS", "x"), ("tones", "ss_hot", -84.6, "dBFS", "x")
        self.assertEqual(figures.worst(spec, [low, high]), high)
        self.assertEqual(figures.worst(spec, [high, low]), high)

    def test_worst_of_a_three_sigma_row_counts_magnitude(self):
        spec = {"name": "offset", "figure": "ota1_offset.offset_mv", "max": 5, "statistic": "3sigma"}
        low, high = ("offset", "tt", -4.8, "mV", "x"), ("offset", "tt", 4.5, "mV", "x")
        self.assertEqual(figures.worst(spec, [low, high]), low)
        self.assertEqual(figures.worst(spec, [high, low]), low)

    def test_extracted_cells_are_read_from_the_run(self):
        folder = self.path / "spec" / "ota1_ac" / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench ota1_ac\n* ota1, extracted by the project\n"
                                            "* ota1\n.subckt ota1 a b\n* bias\n.subckt bias c\n")
        folder = self.path / "spec" / "comp_offset" / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench comp_offset\n* comp, extracted by Magic\n"
                                            ".subckt comp a b\n")
        cells = figures.extracted_cells([self.path / "spec"])
        self.assertEqual(cells, {"ota1_ac": ({"ota1"}, {"bias"}), "comp_offset": ({"comp"}, set())})
        spec = {"name": "gain", "figure": "ota1_ac.gain_min_db", "min": 60}
        self.assertEqual(figures.source_text(spec, cells), "extracted ota1; schematic bias")
        spec = {"name": "offset", "figure": "comp_offset.offset_mv", "max": 8}
        self.assertEqual(figures.source_text(spec, cells), "extracted")
        spec = {"name": "gap", "figure": "clkgen_timing.gap_min_ns", "min": 5}
        self.assertEqual(figures.source_text(spec, cells), "schematic")

    def test_table_marks_unmet_and_not_run(self):
        specs = [{"name": "gain", "figure": "ota1_ac.gain_min_db", "min": 60, "unit": "dB"},
                 {"name": "sndr", "figure": "model_sndr.sndr_db", "min": 78, "unit": "dB"},
                 {"name": "lost", "figure": "x.y", "max": 1}]
        values = [("gain", "ss_hot", 59.5, "dB", "extracted"), ("sndr", "tt", 80.0, "dB", "extracted")]
        lines = figures.table(specs, values)
        self.assertEqual(lines[0][2], "59.5")
        self.assertEqual(lines[0][-1], "unmet")
        self.assertTrue(lines[1][5].startswith("model"))
        self.assertEqual(lines[2][2], "not run")

    def test_values_are_read(self):
        path = self.write("values.csv", HEADER + "gain,tt,70.1,dB,schematic\n")
        self.assertEqual(figures.read_values(path), [("gain", "tt", 70.1, "dB", "schematic")])

    def test_garbled_values_fail(self):
        for text in ("gain,tt,70.1\n", HEADER + "gain,tt,seventy,dB,schematic\n", HEADER + "gain,tt,1,dB\n"):
            path = self.write("values.csv", text)
            with self.assertRaises(figures.TableError):
                figures.read_values(path)

    def test_missing_values_fail(self):
        with self.assertRaises(figures.TableError):
            figures.read_values(self.path / "none.csv")

    def test_readme_without_markers_fails(self):
        path = self.write("README.md", "# title\n")
        with self.assertRaises(figures.TableError):
            figures.replace_in_readme(path, "table")

    def test_readme_table_is_replaced(self):
        path = self.write("README.md", f"a\n{figures.README_BEGIN}\nold\n{figures.README_END}\nb\n")
        figures.replace_in_readme(path, f"{figures.README_BEGIN}\nnew\n{figures.README_END}")
        self.assertEqual(path.read_text(), f"a\n{figures.README_BEGIN}\nnew\n{figures.README_END}\nb\n")


if __name__ == "__main__":
    unittest.main()
