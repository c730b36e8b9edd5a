import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
INCLUDE = ROOT / "benches" / "loop_gain.inc"
TOLERANCE_DEG = 0.1

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class DeckFailed(Exception):
    pass


def run_deck(deck, include=INCLUDE):
    """Run one case deck on one thread in a folder of its own and return its figures."""
    text = deck.read_text().replace("../../benches/loop_gain.inc", str(include))
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\n")
        Path(folder, deck.name).write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise DeckFailed(log)
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DeckFailed(line)
    return figures


def figure(figures, name):
    if name not in figures:
        raise DeckFailed(f"{name} not printed")
    return figures[name]


def two_pole_margin(gain, pole1, pole2):
    """Crossover and phase margin of gain / ((1 + s/pole1)(1 + s/pole2)), poles in Hz."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    crossover = low
    return crossover, 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))


def differential_case():
    gm1, r1, c1, r2, c2 = 1e-3, 1.5e6, 106.1e-12, 1e3, 106.1e-12
    cs, cf, cin = 3e-12, 6e-12, 9e-12
    beta = cf / (cf + cs + cin)
    return two_pole_margin(2 * gm1 * r1 * beta, 1 / (2 * math.pi * r1 * c1), 1 / (2 * math.pi * r2 * c2))


def common_mode_case():
    gm, rfold, cfold, r2, c2, cc, cg = 1e-3, 100e3, 1.592e-12, 1e3, 1.592e-12, 0.4e-12, 0.2e-12
    share = 2 * cc / (2 * cc + cg)
    return two_pole_margin(gm * rfold * share, 1 / (2 * math.pi * rfold * cfold), 1 / (2 * math.pi * r2 * c2))


def mutant(folder, old, new):
    text = INCLUDE.read_text()
    if old not in text:
        raise AssertionError(f"{old} not in {INCLUDE}")
    path = Path(folder, "loop_gain.inc")
    path.write_text(text.replace(old, new))
    return path


class KnownLoops(unittest.TestCase):
    def setUp(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not installed")

    def test_differential_two_pole(self):
        crossover, margin = differential_case()
        figures = run_deck(CASES / "loop_dm_two_pole.sp")
        self.assertAlmostEqual(figure(figures, "dm_pm_deg"), margin, delta=TOLERANCE_DEG)
        self.assertAlmostEqual(figure(figures, "fc_dm_hz") / crossover, 1, delta=1e-3)

    def test_common_mode_two_pole(self):
        crossover, margin = common_mode_case()
        figures = run_deck(CASES / "loop_cm_two_pole.sp")
        self.assertAlmostEqual(figure(figures, "cm_pm_deg"), margin, delta=TOLERANCE_DEG)
        self.assertAlmostEqual(figure(figures, "fc_cm_hz") / crossover, 1, delta=1e-3)

    def assert_caught(self, deck, name, margin, old, new):
        with tempfile.TemporaryDirectory() as folder:
            include = mutant(folder, old, new)
            try:
                measured = figure(run_deck(deck, include), name)
            except DeckFailed:
                return
        self.assertGreater(abs(measured - margin), 10 * TOLERANCE_DEG)

    def test_injection_without_factor_two_is_caught(self):
        self.assert_caught(CASES / "loop_dm_two_pole.sp", "dm_pm_deg", differential_case()[1],
                           "2*(iv*vi-vv*ii)", "(iv*vi-vv*ii)")

    def test_injection_with_swapped_sign_is_caught(self):
        self.assert_caught(CASES / "loop_dm_two_pole.sp", "dm_pm_deg", differential_case()[1],
                           "2*(iv*vi-vv*ii)", "2*(vv*ii-iv*vi)")

    def test_common_mode_with_swapped_sign_is_caught(self):
        self.assert_caught(CASES / "loop_cm_two_pole.sp", "cm_pm_deg", common_mode_case()[1],
                           "-vcmc/vtest", "vcmc/vtest")

    def test_common_mode_with_factor_two_is_caught(self):
        self.assert_caught(CASES / "loop_cm_two_pole.sp", "cm_pm_deg", common_mode_case()[1],
                           "-vcmc/vtest", "-2*vcmc/vtest")


class BadInput(unittest.TestCase):
    def test_garbled_deck_fails(self):
        with self.assertRaises(DeckFailed):
            figure(run_deck(CASES / "loop_garbled.sp"), "dm_pm_deg")

    def test_missing_include_fails(self):
        with self.assertRaises(DeckFailed):
            figure(run_deck(CASES / "loop_dm_two_pole.sp", ROOT / "benches" / "no_such_file.inc"), "dm_pm_deg")


if __name__ == "__main__":
    unittest.main()
