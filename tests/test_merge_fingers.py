import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from merge_fingers import NetlistError, merge  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_fingers.py"
HEAD = ["* cell, extracted by Magic", ".subckt cell a b g vdd vss"]
TAIL = [".ends cell"]


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def parameters(words):
    """Parameters of a device line, with areas in p and lengths in u."""
    values = dict(word.split("=", 1) for word in words[6:])
    return {key: (float(value) * 1e12 if key in ("ad", "as") else
                  float(value) * 1e6 if key in ("pd", "ps", "w") else value)
            for key, value in values.items()}


class MergeFingers(unittest.TestCase):
    def test_fingers_either_way_round(self):
        forward = "X0 a g b vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u"
        backward = "X1 b g a vss sg13_hv_nmos ad=5p pd=6u as=11p ps=12u w=5u l=1u"
        # node a holds 1p + 11p and node b 3p + 5p, whichever finger comes first
        for lines, drain_area, source_area in (([forward, backward], 12, 8),
                                               ([backward, forward], 8, 12)):
            with self.subTest(first=lines[0][:2]):
                (device,) = devices(merge(HEAD + lines + TAIL))
                values = parameters(device)
                self.assertAlmostEqual(values["ad"], drain_area)
                self.assertAlmostEqual(values["as"], source_area)
                self.assertAlmostEqual(values["pd"] + values["ps"], 24)
                self.assertAlmostEqual(values["w"], 10)
                self.assertEqual(values["ng"], "2")
                self.assertEqual(values["l"], "1u")

    def test_same_orientation_keeps_areas_apart(self):
        lines = HEAD + [
            "X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=5u l=1u",
            "X1 a g b vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=5u l=1u",
        ] + TAIL
        (device,) = devices(merge(lines))
        values = parameters(device)
        self.assertAlmostEqual(values["ad"], 2)
        self.assertAlmostEqual(values["as"], 6)
        self.assertAlmostEqual(values["pd"], 8)
        self.assertAlmostEqual(values["ps"], 16)

    def test_shorted_dummy_dropped_and_others_kept(self):
        lines = HEAD + [
            "X0 vss vss vss vss sg13_hv_nmos w=5u l=1u",
            "X1 vss g vss vss sg13_hv_nmos w=5u l=1u",
            "X2 a g b vss sg13_hv_nmos w=5u l=2u",
            "X3 a g b vss sg13_hv_nmos w=5u l=1u",
            "X4 a vdd b vss sg13_hv_nmos w=5u l=1u",
            "X5 a g b vdd sg13_hv_pmos w=5u l=1u",
            "C0 a b 1e-15",
        ] + TAIL
        merged = merge(lines)
        self.assertEqual([words[0] for words in devices(merged)], ["X1", "X2", "X3", "X4", "X5"])
        self.assertIn("C0 a b 1e-15", merged)
        self.assertEqual(merged[-1], ".ends cell")

    def test_garbled_lines_fail(self):
        for line in ("X0 a g b vss sg13_hv_nmos l=1u", "X0 a g b vss sg13_hv_nmos w=5u l=1u bare",
                     "X0 a g b vss sg13_hv_nmos w=five l=1u ad=1q"):
            with self.subTest(line=line):
                with self.assertRaises(NetlistError):
                    merge(HEAD + [line, line] + TAIL)

    def test_device_after_ends_fails(self):
        with self.assertRaises(NetlistError):
            merge(HEAD + TAIL + ["X0 a g b vss sg13_hv_nmos w=5u l=1u"])

    def test_missing_and_continued_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "out.spice")
            done = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "none.spice"), target],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            source = os.path.join(folder, "in.spice")
            Path(source).write_text("\n".join(HEAD + ["X0 a g b vss sg13_hv_nmos w=5u", "+ l=1u"] + TAIL))
            done = subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse(os.path.exists(target))


if __name__ == "__main__":
    unittest.main()
