import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import dsm2sim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / name).read_text()


class Failure(unittest.TestCase):
    def test_singular_warning_of_a_finished_run_passes(self):
        self.assertIsNone(dsm2sim.failure(log("ngspice_singular_warning.txt"), 0))

    def test_stalled_time_step_fails(self):
        self.assertIn("Timestep too small", dsm2sim.failure(log("ngspice_timestep.txt"), 0))

    def test_failed_operating_point_fails(self):
        self.assertIn("Error", dsm2sim.failure(log("ngspice_op_failed.txt"), 0))

    def test_exit_status_fails_a_clean_log(self):
        self.assertIn("exit 1", dsm2sim.failure(log("ngspice_singular_warning.txt"), 1))


class Deck(unittest.TestCase):
    def test_saves_the_node_expressions(self):
        run = dsm2sim.Run("/tmp/run", "header.spice", "cells.spice", {"vin": 0.05})
        deck = run.deck(1e-6, {"v1p": "v(xdut.v1p)", "bs": "v(bs)"}, False)
        self.assertIn("save v(xdut.v1p) v(bs)\n", deck)
        self.assertIn("wrdata v1p.txt v(xdut.v1p)\n", deck)
        self.assertNotIn(str(dsm2sim.RUNNING), deck)

    def test_running_start_includes_its_initial_conditions(self):
        run = dsm2sim.Run("/tmp/run", "header.spice", "cells.spice", {"vin": 0.05})
        self.assertIn(f".include {dsm2sim.RUNNING}\n", run.deck(1e-6, {"bs": "v(bs)"}, True))


if __name__ == "__main__":
    unittest.main()
