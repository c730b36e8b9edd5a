import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import bitstream  # noqa: E402
import offset_split  # noqa: E402

CELLS = """.subckt bias ibias vbp vbcp vbn vbcn avdd avss
XM4 psrc vbp avdd avdd sg13_hv_pmos w=20u l=1u ng=2 m=1
.ends
.subckt ota1 inp inn outp outn vcm vbp vbcp vbn vbcn p1 p1b p2 p2b avdd avss
X0 tail inp foldn tail sg13_hv_pmos w=0.00024 l=1.5u ng=24 pre_layout=0
X3 foldp inn tail tail sg13_hv_pmos w=0.00024 l=1.5u ng=24 pre_layout=0
X4 avdd vbp srcp avdd sg13_hv_pmos w=0.000252 l=2u ng=24 pre_layout=0
X8 avdd vbp tail avdd sg13_hv_pmos w=0.00022 l=1u ng=22 pre_layout=0
X12 foldn vbn avss avss sg13_hv_nmos w=8e-05 l=2.8u ng=8 pre_layout=0
X2 avss cmc foldn avss sg13_hv_nmos w=6.4e-05 l=2.8u ng=8 pre_layout=0
X13 outp vbcn foldp avss sg13_hv_nmos w=0.00012 l=1u ng=24 pre_layout=0
X35 vbn p1 reftn avss sg13_hv_nmos w=1e-06 l=0.45u ng=1 pre_layout=0
X43 cmc p2 reftp avss sg13_hv_nmos w=1e-06 l=0.45u ng=1 pre_layout=0
XC1 cmc outp cap_cmim w=16.33e-6 l=16.33e-6
.ends
"""


def cleared(netlist):
    return [line.split()[0] for line in netlist.splitlines() if line.endswith("mm_ok=0")]


class Groups(unittest.TestCase):
    def test_each_device_of_ota1_in_its_group(self):
        expected = {"X0": "input", "X3": "input", "X4": "source", "X8": "tail", "X12": "fold", "X2": "cmfb",
                    "X13": "cascode", "X35": "other", "X43": "other"}
        for line in CELLS.splitlines():
            words = line.split()
            if words and words[0] in expected:
                self.assertEqual(offset_split.group_of(words), expected[words[0]], words[0])

    def test_isolate_keeps_only_the_group(self):
        netlist = offset_split.isolate(CELLS, "fold")
        self.assertEqual(sorted(cleared(netlist)), sorted(["XM4", "X0", "X3", "X4", "X8", "X2", "X13", "X35", "X43"]))

    def test_bias_mismatch_is_cleared_too(self):
        self.assertIn("XM4", cleared(offset_split.isolate(CELLS, "input")))

    def test_no_group_keeps_every_device(self):
        self.assertEqual(cleared(offset_split.isolate(CELLS, None)), [])

    def test_capacitor_is_left_alone(self):
        self.assertNotIn("XC1", cleared(offset_split.isolate(CELLS, "input")))

    def test_missing_group_fails(self):
        without_cmfb = "\n".join(line for line in CELLS.splitlines() if not line.startswith("X2 "))
        with self.assertRaises(bitstream.MeasurementError):
            offset_split.isolate(without_cmfb, "cmfb")


class Figures(unittest.TestCase):
    def test_three_sigma_about_the_mean(self):
        self.assertAlmostEqual(offset_split.three_sigma([1.0, 3.0, 1.0, 3.0]), 2.0 + 3.0)
        self.assertAlmostEqual(offset_split.three_sigma([-3.0, -1.0]), 2.0 + 3.0)

    def test_one_sample_fails(self):
        with self.assertRaises(bitstream.MeasurementError):
            offset_split.three_sigma([1.0])

    def test_read_offset(self):
        self.assertEqual(offset_split.read_offset("out_cm_v = 1.49\noffset_mv = -2.5e-01\n"), -0.25)

    def test_missing_or_garbled_offset_fails(self):
        for log in ("out_cm_v = 1.49\n", "offset_mv = nan-ish\n", "offset_mv = nan\n", "offset_mv = 1\noffset_mv = 2\n"):
            with self.assertRaises(bitstream.MeasurementError, msg=log):
                offset_split.read_offset(log)


if __name__ == "__main__":
    unittest.main()
